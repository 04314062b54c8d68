Handover steps with the extracted driver
========================================

What was seen
-------------

With the extracted sst_driver in place of its schematic, the handover bench's steps rose from 22 to 26% of the plain driver's at entry and 9 to 15% at exit (CI's run of commit c2fd9b3) to 23 to 29% and 14 to 20% (CI's run of commit 44d6e84). Between those two commits only the driver changed in the bench's path. The rows are met with room, but the rise had not been explained.

Runs
----

We ran the bench of commit b4ee438 (codes from impedance_calibration) at tt, ss and ff twice: with the extracted driver of the layout of commit f1773e8 (``signoff sim signoff/sirdo.toml handover``), and with a scratch copy of that configuration whose sst_driver is the schematic of commit c2fd9b3 with its estimated wire loads. Both found the same codes at each corner (12/12, 25/24 and 3/3), and the schematic runs gave again the steps that the design note Handover load and stepped driver turn-on records for commit 3ca469f.

.. list-table::
   :header-rows: 1

   * - figure, schematic / extracted
     - tt
     - ss
     - ff
   * - entry step with the technique (mA)
     - 1.087 / 1.221
     - 0.914 / 1.006
     - 1.269 / 1.445
   * - entry step of the plain driver (mA)
     - 4.498 / 4.589
     - 4.204 / 4.296
     - 4.885 / 4.968
   * - entry step (%)
     - 24.2 / 26.6
     - 21.7 / 23.4
     - 26.0 / 29.1
   * - exit step with the technique (mA)
     - 0.207 / 0.322
     - 0.278 / 0.421
     - 0.365 / 0.401
   * - exit step of the plain driver (mA)
     - 2.311 / 2.294
     - 2.123 / 2.099
     - 2.520 / 2.498
   * - exit step (%)
     - 9.0 / 14.0
     - 13.1 / 20.1
     - 14.5 / 16.1
   * - load current against the driver's (%)
     - -2.8 / -2.7
     - -12.6 / -12.4
     - +3.0 / +3.4

The plain driver's steps moved by 2.2% at most. The steps with the technique rose by 10 to 14% at entry and by 10 to 55% at exit, so the ratios rose through their numerators. The load's current against the driver's did not move.

Cause
-----

For each corner and driver we ran the technique's deck once more with a 0 V source in the driver's and in the load's vddhs feed, and saved the pre-driver outputs and the gates of the first group's legs. Times are from the start of the 100 ps control edge, to vdd/2.

.. list-table::
   :header-rows: 1

   * - figure, schematic / extracted
     - tt
     - ss
     - ff
   * - pre-driver output ``down`` at HS-0 (ps)
     - 381 / 405
     - 464 / 491
     - 318 / 333
   * - driver's group 0 leg gate on at HS-0 (ps)
     - 468 / 560
     - 580 / 695
     - 380 / 448
   * - load's group 0 gate off at HS-0 (ps)
     - 94 / 101
     - 102 / 108
     - 85 / 88
   * - driver's group 0 leg gate off at the release (ps)
     - 168 / 250
     - 197 / 306
     - 144 / 207
   * - load's group 0 gate on at the release (ps)
     - 106 / 109
     - 117 / 121
     - 102 / 104
   * - charge missing at HS-0 before the driver conducts (fC)
     - 167 / 207
     - 140 / 175
     - 181 / 229
   * - charge beyond the settled current, 0.6 ns from the release (fC)
     - 46 / 137
     - -61 / 86
     - 149 / 242

The drawn driver's gate-drive nets carry the wiring's capacitance, most of it to vdd. On group 0 the NAND output holds about 25 fF and the leg gate 18 fF against 1.8 and 3.0 fF estimated, and ``up`` and ``down`` hold 80 fF against 25 fF. Its legs therefore switch 68 to 115 ps later at HS-0 and 63 to 109 ps later at the release. handover_load is still its schematic and switches within 7 ps of where it did, because its group enables only see the driver's enable wiring.

- At HS-0 the load lets go of group 0 0.3 to 0.6 ns before the driver's group 0 conducts, with either driver, because the driver turns on through the pre-driver's HS enable. The extracted driver widens that gap by 64 to 109 ps. The package current dips lower before the channel's charge lifts it (1.39 against 1.50 mA at tt), and that deeper dip is 0.11 mA of the entry step's rise of 0.13 mA at tt.
- At the release the load's groups 0 and 1 come on before the driver's go off. The extracted driver lengthens the overlap by 60 to 105 ps (from 63 to 141 ps at tt), so the package current peaks at 2.15 mA instead of 2.01 mA at tt.

Two checks on the extracted netlist confirm this.

- With every capacitor on the driver's gate-drive nets removed (``up``, ``down`` and each group's NAND output, NAND stack node and leg gate) and the pad and leg capacitance kept, the steps were 23.0 / 8.1% at tt, 21.0 / 12.9% at ss and 25.0 / 13.9% at ff, at or below the schematic's.
- At tt, with the load's group enables and trim bits taken from copies of their sources delayed by 85 ps, the steps were 24.9 / 7.2%, where the same copies without delay gave 26.7 / 15.7% (they take the load's inverters off the driver's enable nets, so they differ a little from the bench's 26.6 / 14.0%). A delay of 0.2 ns gave 21.8 / 17.5% and 0.4 ns gave 17.4 / 44.2%. The entry wants the load to let go as late as the driver's pre-driver path, and the exit wants it to come on no earlier than the driver's legs go off, which one delay cannot serve.

So the rise comes from the timing of the driver's legs against the load's, and not from the driver's current, the load's current or the plain driver's reference step.

What follows
------------

No circuit was changed. The step rows keep at least 19 points of margin against their 50% at every locked and crossed corner (datasheet, section Crossed corners). The delay runs point to a load that lets go later at HS-0 than it comes on at the release, which was neither built nor run. The load's timing must be checked against the extracted driver whenever the driver's layout changes.
