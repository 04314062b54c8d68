Hold margin in ser4to2
======================

What failed
-----------

A first ser4to2 latch with every device near minimum size (clocked inverter 0.42/0.84 um, output inverter 0.42/0.84 um, L = 0.15 um) was simulated alone with 50 ohm clocks and a mux2to1 load. Its clock-to-output delay was 96 to 121 ps at ff, 142 to 157 ps at tt and 194 to 212 ps at ss.

In ser4to2 the data at every latch after the first, and at both mux inputs, changes on the clock edge that closes that latch, one latch delay later. The hold slack of a stage is therefore the delay of the stage before it, and at ff that is below the 150 ps required.

Cause
-----

The retiming uses only ck500 and ck250, whose edges coincide every nanosecond, so nothing but gate delay separates a latch closing from its data changing.

Fix
---

The output inverter of every latch is long-channel, so the delay is added where it is needed and setup, which has about 1 ns, pays for it. With L = 0.5 um (pfet 1.26 um, nfet 0.42 um) benches/retime.tcl gave a worst hold of 164.2 ps at ff (odd delay latch), which was too close. With L = 0.6 um (pfet 1.5 um, nfet 0.42 um) the worst hold is 191.9 ps at ff, and the worst setup is 305.2 ps at ss, at the masters, set by the 700 ps flop delay of the logic.

Runs: a scratch transient deck of one latch at tt, ss and ff, then benches/retime.tcl at tt, ss and ff (schematic, estimated wire loads).
