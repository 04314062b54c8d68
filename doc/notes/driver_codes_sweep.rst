Driver code sweep ran out of memory
===================================

What failed
-----------

The first version of benches/driver_codes.tcl wrote one deck with 64 sst_driver instances, one for each half and code, and solved a single operating point. At tt the ngspice run grew to 5.4 GB and had not finished after 9 minutes, so it was stopped.

Cause
-----

Every kit transistor instance carries its own copy of the binned model cards. One sst_driver instance costs about 100 MB and 1 s to set up, and eight cost 700 MB and 15 s, with or without the unit multiplier. The cost grows faster than the instance count.

Fix
---

The deck holds two instances, one measuring each half, and steps the code with ``alter`` on the code-bit sources, with one operating point for each code. The high level of a code bit is taken from the node vdd, so it follows the corner supply. A sweep of all 32 codes now takes 4 to 6 s at tt, ss and ff. Because the same instance is used for every code, a mismatch sample stays the same across the sweep.
