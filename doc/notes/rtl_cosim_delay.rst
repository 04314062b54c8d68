Output delay of d_cosim
=======================

What failed
-----------

In the first ngspice run of lane_logic every output changed 1.09 ns after the clock edge that launched it. The nibble then changes 3.09 ns after the byte clock edge rather than 2 ns, which puts it on the ck500 falling edge where ser4to2 captures it.

Before the first input event (about 50 ps) every dac_bridge output is 0 V, whatever the reset values.

Cause
-----

The d_cosim model has a `delay` parameter (output delay) that defaults to 1 ns.

Fix
---

The check deck sets `delay=1p` on the d_cosim model. With it the outputs follow the clock by 0.08 ns (adc_bridge, the 50 ohm source with 10 fF and the 100 ps dac_bridge edge), and the nibble leaves at 298.09 ns for a sync byte launched at 296 ns. A lane deck must set the same parameter.

Nothing in the logic can set the outputs at the operating point, because d_cosim is not evaluated there. The LP drivers will start from LP-00 and reach LP-11 one LP edge later. With LP-01 at 64 ns and edges of equal speed that leaves about 64 ns of LP-11 at the pins, an estimate since this run has no transistors.

Run: ngspice d_cosim deck with lane_logic.vvp, tt, 620 ns transient.
