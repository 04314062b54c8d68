Driver trim range at ss
=======================

What failed
-----------

The code sweep of benches/driver_codes.tcl at ss picked code 30 for the pull-up and 29 for the pull-down, one or two codes below the top of the range. Calibration flags a code that ends at 31 as a failure, so a mismatch sample one code worse than nominal would be flagged. The same sweep gives a largest step of 3.57% between codes 0 and 1 at every corner, above the 3% aimed for.

====== ======= ======= ============ ============ ===========
corner pu code pd code Z pull-up    Z pull-down  step max
====== ======= ======= ============ ============ ===========
tt     16      16      50.05 ohm    50.06 ohm    3.571%
ss     30      29      49.94 ohm    50.38 ohm    3.571%
ff     6       6       49.33 ohm    49.87 ohm    3.572%
====== ======= ======= ============ ============ ===========

Cause
-----

The corners spread the leg resistance by a ratio, about 1.31 times up at ss and 1.31 times down at ff against tt. The poly alone rises by about 25% at ss (high sheet resistance, narrower lines and 85 C), and the NMOS share by about 50%. The trim spans 28 to 59 units about a nominal of 44, that is 1.34 times up and 1.57 times down, so ss sits near the top while ff keeps 6 codes in hand. The step between codes is one unit over the units in use, 1/28 at code 0, so it exceeds 3% below about code 4 whatever the unit.

Fix
---

None is applied, because code 16 at tt and the 64% base are set by the design review. The poly share of each leg is already 70%, and raising it to 85% would move ss down by only about one code while doubling the NMOS width. Setting the unit so that about code 14 gives 50 ohm at tt would centre the range, leaving about 4 codes at each end.
