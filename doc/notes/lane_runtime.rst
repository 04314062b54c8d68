Lane run time
=============

What failed
-----------

The first whole transistor lane ran at about 6 CPU seconds per simulated nanosecond, so a 600 ns run would have taken about an hour at each corner.

Cause
-----

Two settings of ngspice, measured on the first 5 ns of the lane deck at tt with `rusage`:

- The XSPICE bridges and the co-simulation make ngspice cut trtol from 7 to 1 for the whole deck. That doubled the time points (1073 against 582).
Gear integration, a larger print step and a looser reltol did not help. KLU factored the matrix of about 5900 equations in less than half the time of the default solver over the first 5 ns, but in the whole runs its operating point failed at tt and ss, ngspice fell back to a transient operating point, and those runs took over an hour against 48 minutes with the default solver. The lane keeps the default solver. LP states remain about three times as slow to simulate as HS, because the whole lane converges in more iterations a time point while the LP drivers ramp.

Fix
---

The lane deck sets `option xtrtol=7`. The bridges and the co-simulation still set their own breakpoints. A whole lane run took 48 to 50 minutes at each corner with the three corners in parallel (runs at commit 2a9b787), so CI takes about an hour, over its 30 minute aim.
