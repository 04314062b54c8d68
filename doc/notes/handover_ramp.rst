Handover load ramp
==================

What failed
-----------

In the first transient of the pre-driver, the two sst_driver instances and handover_load at tt, handover_load drew 0.01 mA after 50 ns of LP-00 instead of 2 mA. Its ramp rail rose to 0.7 V within 15 ns and then stayed there.

Cause
-----

The header that charges the ramp rail was a PMOS of 0.42/2 um, which gives about 5 uA. The unit inverters that feed the leg gates have their PMOS source on the ramp rail and their well on vdd, so they begin to pass the rail only once it exceeds their threshold, which body effect raises to about 0.8 V. Below that the rail charges nothing, and above it the whole gate load of 118 legs (about 300 fF) hangs on 5 uA.

Fix
---

The header length was cut to 0.8 um. Standalone runs of handover_load with en held for 80 ns and the corner's own codes gave:

====== ====== ========== ============ ============ ============
corner codes  current    10-90% ramp  90% reached  turn-off 50%
====== ====== ========== ============ ============ ============
tt     16/16  1.98 mA    22.7 ns      45.3 ns      335 ps
ss     30/29  1.54 mA    30.8 ns      68.5 ns      426 ps
ff     6/6    2.32 mA    13.3 ns      27.6 ns      254 ps
====== ====== ========== ============ ============ ============

Times are from the en edge. The driver itself draws 2.0, 1.9 and 2.1 mA at tt, ss and ff.

Open points
-----------

- The rise is still delayed by the inverter threshold, so at ss the load reaches 90% only after 68 ns, later than the 44 ns minimum of T_HS-PREPARE. If LP-00 is that short at ss, the driver's turn-on still steps the rail current by about 20%.
- At ff the ramp is 13 ns, short of the 20 ns aimed for. The ramp comes from a PMOS current and the gate capacitance, so it varies by about 2.3 times between ff and ss. No header length meets both ends.
- At ss the current is 19% below the driver's, because the 100 ohm poly stand-in for the termination is about 23% high there while the legs are trimmed to 50 ohm.
