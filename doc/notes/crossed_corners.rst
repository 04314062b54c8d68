Crossed corners
===============

The locked corners pair slow transistors with 85 C, low supply and high resistors, and fast ones with -40 C, high supply and low resistors. The specification's ranges also allow the other pairings, so each block's shortest bench was run once at four crossings (``benches/crossed_corners.toml``): ss at -40 C with low supply and high resistors (ss_cold), ff at 85 C with low supply and low resistors (ff_hot_low), ss at 85 C with low supply and low resistors (ss_rc_low), and ff at -40 C with high supply and high resistors (ff_rc_high). The benches were retime, clock_path, handover, driver, comparator and model with the nominal run and two mismatch samples each (``make crossed`` without clock_entry, commit 3ca469f), then the comparator and driver with 10 samples at ss_cold and ff_hot_low, and clock_entry nominal at all four. All on the schematic.

What failed
-----------

- The clock entry bench stopped at once at every crossed corner. It chose the logic's flop delay by the corner's name, which only tt, ss and ff have. Once mended, it ended its 700 ns run at ss_cold with the clock pins still rising to LP-11 (0.70 V at 690 ns against the 880 mV at which LP-11 is read).
- The comparator missed its rows. At ff_hot_low the mean of the farthest trip point over 10 samples was 1.5 mV (limit 1 mV) and its 3 sigma bound 4.2 mV (limit 3 mV). At ss_cold the slowest decision within 0.1 mV of the trip point took up to 5.94 ns (limit 4 ns), 6 of the 20 samples over 4 ns. The driver bench with 10 samples at the same two corners still found every code with the fail flag low and put every half within 48.2 to 51.2 ohm.
- The model bench's data step deck did not finish within the bench's 15 minutes for mismatch sample 1 at ss_cold. The nominal run and sample 2 finished in the usual time.
- The clock path's duty error, nominal within 6 ps at every crossing, reached 17.0 ps at ss_cold and 15.9 ps at ss_rc_low in the two mismatch samples (budget 15 ps either way). The clock_path row judges the nominal run only, and the locked corners have no mismatch run of this bench either.

Cause
-----

- The flop delays of the retiming bench had already been keyed by process. The clock entry bench kept its own copy keyed by corner.
- The comparator's preamplifier runs its PMOS pair near weak inversion from a 12 uA reference at 0.1 V input. At 85 C and 1.71 V its cascodes and pair have the least headroom, and at -40 C the PMOS threshold rises and the latch's regeneration slows. Neither was analysed further here.
- The data step deck at ss_cold, sample 1, was not examined.
- The duty error of the forwarded clock path was sized on nominal runs.

Fix
---

- The clock entry bench now chooses the flop delay by the corner's process, as the retiming bench does, and runs to 730 ns. Its rows were then met at every crossing: T_CLK-PREPARE 57.2 to 68.9 ns, prepare plus zero at least 308.0 ns, and the retimed clock_run at least 161 ps from the clock edge (datasheet, section Crossed corners).
- The comparator's offset at ff_hot_low, its decision time at ss_cold, the model deck at ss_cold and the clock path's duty error under mismatch are not mended. They stand in ``signoff/pending`` under crossed_comparator, crossed_model_ss_cold and clock_duty_mismatch.
- The locked corners stay as they are.

Supplies moved apart
--------------------

Every locked corner, and the four crossings above, moves vdd and vddhs the same way. Four more corners put them at opposite ends of their ranges with vddlp at 1.2 V: ss at 85 C and ff at -40 C, each with vdd 1.89 V and vddhs 0.38 V (ss_vdd_high_hs_low, ff_vdd_high_hs_low) and with vdd 1.71 V and vddhs 0.42 V (ss_vdd_low_hs_high, ff_vdd_low_hs_high). vdd high against vddhs low gives the rail check its smallest margin (design note Rail check tap mismatch). ``make crossed-supplies`` runs the driver bench with 10 mismatch samples and the handover bench at all four, outside CI.

The driver bench was run at the four corners with 10 samples each, on the rail check tap of commit 1c745d8 (``signoff sim benches/crossed_corners.toml driver --corner ss_vdd_high_hs_low,ff_vdd_high_hs_low --samples 10``, and the same for the two vdd-low corners), with the extracted driver and the replica and comparator on the schematic. Every sample passed its rail check and found both codes with the fail flag low, and the calibration at vddhs 0.10 V raised the flag in every sample. Every half lay within 48.39 to 52.02 ohm, and the mean replica error was within -0.17 to 0.18% at each corner. The handover bench was not run at these corners for this section.

The table gives the codes, the impedance of each half of each pin (ohm) after calibration, the fail flag at the corner's vddhs and at 0.10 V, and the rail check's decision with its margin at the comparator (sense less vref at the strobe, mV, read from the bench's waveforms). The margin does not include the comparator's own offset.

==================== ====== ==== ==== ====== ====== ====== ====== ==== ======== ========== ======
corner               sample pd   pu   P up   P down N up   N down fail low rail rail check margin
==================== ====== ==== ==== ====== ====== ====== ====== ==== ======== ========== ======
ss_vdd_high_hs_low   1      23   21   50.34  49.78  50.17  49.81  0    1        pass       10.05
ss_vdd_high_hs_low   2      23   21   50.58  49.71  50.25  49.66  0    1        pass       10.61
ss_vdd_high_hs_low   3      22   22   49.41  50.87  49.36  50.87  0    1        pass       10.39
ss_vdd_high_hs_low   4      23   22   49.50  49.75  49.42  49.90  0    1        pass       10.08
ss_vdd_high_hs_low   5      22   23   48.47  50.76  48.39  50.88  0    1        pass       10.37
ss_vdd_high_hs_low   6      23   21   50.55  49.53  50.48  49.86  0    1        pass       10.24
ss_vdd_high_hs_low   7      22   22   49.55  50.71  49.28  50.86  0    1        pass       10.93
ss_vdd_high_hs_low   8      22   22   49.37  50.72  49.46  50.57  0    1        pass       10.05
ss_vdd_high_hs_low   9      23   21   50.42  49.73  50.41  49.63  0    1        pass       10.07
ss_vdd_high_hs_low   10     23   21   50.30  49.72  50.46  49.72  0    1        pass       10.09
ff_vdd_high_hs_low   1      3    2    50.54  50.05  50.51  49.98  0    1        pass       10.25
ff_vdd_high_hs_low   2      3    2    50.75  50.17  50.50  49.88  0    1        pass       10.82
ff_vdd_high_hs_low   3      3    3    49.07  50.23  48.83  50.17  0    1        pass       10.59
ff_vdd_high_hs_low   4      3    3    49.12  50.05  48.85  50.33  0    1        pass       10.29
ff_vdd_high_hs_low   5      3    3    48.98  50.15  48.94  50.23  0    1        pass       10.57
ff_vdd_high_hs_low   6      3    2    50.68  49.96  50.55  50.17  0    1        pass       10.45
ff_vdd_high_hs_low   7      2    2    50.57  51.56  50.43  52.02  0    1        pass       11.13
ff_vdd_high_hs_low   8      3    3    48.74  50.17  49.01  49.91  0    1        pass       10.25
ff_vdd_high_hs_low   9      4    2    50.71  48.54  50.63  48.50  0    1        pass       10.27
ff_vdd_high_hs_low   10     3    2    50.56  50.20  50.65  50.06  0    1        pass       10.29
ss_vdd_low_hs_high   1      25   25   50.92  49.58  50.72  49.48  0    1        pass       28.19
ss_vdd_low_hs_high   2      25   26   50.16  49.50  49.98  49.38  0    1        pass       28.83
ss_vdd_low_hs_high   3      24   27   49.05  50.60  49.07  50.64  0    1        pass       28.61
ss_vdd_low_hs_high   4      24   26   50.05  50.47  49.93  50.55  0    1        pass       28.25
ss_vdd_low_hs_high   5      24   27   49.17  50.43  49.04  50.49  0    1        pass       28.57
ss_vdd_low_hs_high   6      25   26   50.25  49.24  49.98  49.52  0    1        pass       28.34
ss_vdd_low_hs_high   7      24   26   50.16  50.37  49.92  50.58  0    1        pass       29.16
ss_vdd_low_hs_high   8      24   27   49.07  50.37  49.15  50.35  0    1        pass       28.21
ss_vdd_low_hs_high   9      25   26   50.07  49.53  49.85  49.46  0    1        pass       28.24
ss_vdd_low_hs_high   10     25   25   50.78  49.49  50.93  49.48  0    1        pass       28.25
ff_vdd_low_hs_high   1      4    4    51.18  49.82  50.98  49.91  0    1        pass       28.40
ff_vdd_low_hs_high   2      4    5    49.75  49.87  49.37  49.65  0    1        pass       29.04
ff_vdd_low_hs_high   3      4    5    49.74  50.02  49.50  49.96  0    1        pass       28.82
ff_vdd_low_hs_high   4      4    5    49.80  49.67  49.45  50.13  0    1        pass       28.46
ff_vdd_low_hs_high   5      4    5    49.67  49.95  49.56  50.08  0    1        pass       28.79
ff_vdd_low_hs_high   6      4    5    49.61  49.77  49.63  50.01  0    1        pass       28.55
ff_vdd_low_hs_high   7      3    5    49.60  51.30  49.44  51.72  0    1        pass       29.38
ff_vdd_low_hs_high   8      4    5    49.52  49.98  49.73  49.60  0    1        pass       28.42
ff_vdd_low_hs_high   9      4    5    49.65  49.88  49.64  49.83  0    1        pass       28.45
ff_vdd_low_hs_high   10     4    4    51.02  49.94  51.17  49.94  0    1        pass       28.46
==================== ====== ==== ==== ====== ====== ====== ====== ==== ======== ========== ======

At ff_vdd_high_hs_low, sample 7 took pull-down code 2, the lowest code that leaves room for the low confirmation, and its pull-downs read 51.6 and 52.0 ohm, the highest of these runs. At ss_vdd_low_hs_high the pull-up code reached 27 of 30. The same two driver runs at the vdd-high corners with the earlier tap (2 samples) read a rail check margin of 3.9 and 6.2 mV.
