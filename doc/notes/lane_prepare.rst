T_HS-PREPARE at the pins
========================

What failed
-----------

The first transistor lane runs at tt and ss met every row but left LP-00 too short at the data lane's pins. T_HS-PREPARE measured 40.3 ns at tt and 35.3 ns at ss against the 44 ns minimum, and prepare plus zero 148.7 ns and 143.9 ns against 155 ns. LP-01 (55.3 ns) and the trail (67.5 ns) were met.

Cause
-----

The sequencer's reset counts assumed that an LP edge crosses mid-rail 7 to 21 ns after its byte clock. The transistor LP driver ramps its pull-down gate from 0 V before it conducts, so its falling edge crosses 450 mV 30 to 37 ns after the byte clock. LP-00 starts on such a falling edge and ends on an HS edge, so it lost that difference. LP-01 lies between two falling edges of identical drivers and was not affected.

Fix
---

The data lane's T_HS-PREPARE reset count went from 9 to 11 byte clocks, which gives about 56 ns at tt and 51 ns at ss with the same edges, and prepare plus zero about 165 ns and 160 ns. The clock lane's T_CLK-PREPARE count went from 8 to 10 clocks on the same grounds, to be measured by the clock entry bench. The lane now prints all four intervals, and the project's own rows hold them to their minimums.

Runs: lane at tt, ss and ff on transistors before the change (tclsh benches/lane.tcl, schematic), and the sign-off lane runs after it.
