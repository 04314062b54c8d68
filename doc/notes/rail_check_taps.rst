Rail check tap mismatch
=======================

What failed
-----------

The rail check compares vddhs/4 (tap1 of the reference divider) with a tap of vdd. That tap was one 1 by 807 um poly over one 1 by 40 um, about vdd/21.2. At vdd 1.89 V with vddhs 0.38 V, both inside the specification, the nominal margin at the comparator was 5.8 mV. A DC Monte Carlo of cal_replica (200 copies, step 0, tt) put its spread at 1.67 mV at 1 sigma, and the driver bench at ss_vdd_high_hs_low (2 samples) read 3.9 and 6.2 mV at the strobe. Against the comparator's 3 mV at 3 sigma and its mean of up to 1.5 mV at 85 C, about 1.3% of parts would reject a good rail there. A failed calibration keeps code 12, which at ss puts 40 units in each half where 52 to 53 give 50 ohm, so about 66 ohm.

Cause
-----

The kit gives res_generic_po a mismatch of 12% over the root of its area in um2. The 40 um2 bottom resistor alone gives 1.9% at 1 sigma, and the tap moves by nearly all of it. The divider's 1280 um2 units give 0.34% each.

Fix
---

The vdd tap is now built from the reference divider's unit (8 by 160 um, same orientation): 10.5 units above the tap and half a unit below it, each half unit being two units in parallel. That is about vdd/22, which crosses vddhs/4 with vddhs at 0.306 V (vdd 1.71 V) to 0.339 V (vdd 1.89 V). A tap of vdd moves the threshold by 10% over the vdd range, so no ratio keeps both 0.35 V at vdd 1.71 V and a margin for 0.38 V at vdd 1.89 V. The good rail was given the margin.

The string draws 129 to 212 uA from vdd, so a PMOS (4 by 5 um) switches it on in the rail check step only. Its resistance is about 1.5% of the string above the tap and lowers the tap by 1.2 to 1.4 mV. Note that the string stays on while a calibration holds in its rail check step outside LP-11.

Margin at the comparator, DC Monte Carlo of 200 copies of cal_replica at tt, without the comparator's offset (ss and ff within 0.2 mV of tt):

============================= ================ ================ ================ ================
vdd, vddhs                    before, mean     before, 3 sigma  after, mean      after, 3 sigma
============================= ================ ================ ================ ================
1.89 V, 0.38 V (least pass)   5.83 mV          0.83 mV          10.37 mV         9.30 mV
1.71 V, 0.42 V (most pass)    24.32 mV         19.78 mV         28.56 mV         27.46 mV
1.71 V, 0.10 V (low rail)     -55.67 mV        -51.15 mV        -51.45 mV        -50.83 mV
1.89 V, 0.10 V (low rail)     -64.16 mV        -59.16 mV        -59.64 mV        -58.96 mV
============================= ================ ================ ================ ================

The 3 sigma columns are the mean less 3 sigma for a good rail and the mean plus 3 sigma for the low rail. The spread fell from 1.67 to 0.36 mV at 1 sigma. With the comparator's offset added (1.5 mV mean, 1 mV at 1 sigma), a good rail now needs 4.7 mV at 3 sigma and has 10.3 to 10.5 mV (ss to ff). The low rail of the driver bench is rejected by more than 45 mV. Any rail below about 0.29 V is rejected and any above about 0.36 V passes, whatever the offset and mismatch.

================================ ============= =============
current from vdd                 before        after
================================ ============= =============
idle, tt, 1.8 V                  41.8 uA       3 nA
rail check step, tt, 1.8 V       41.8 uA       166 uA
rail check step, all corners     40 to 54 uA   129 to 212 uA
================================ ============= =============

The rail check step lasts about 7 byte clocks of a calibration that repeats about every 312, so the string takes about 4 uA on average at tt, against 42 uA before. Its poly takes 17,900 um2 (14 units) against about 850 um2 before.

In the driver bench at ss_vdd_high_hs_low the difference between sense and vref was within 0.15 mV of its final value 25 ns after the rail check step began, about 20 ns before the strobe.

The driver bench at tt, ss and ff (10 samples each) was run with the earlier tap and with the new one. Every calibration passed in both. 5, 7 and 5 of the 10 samples at tt, ss and ff took a code one step away in one half or both, and each half stayed within 48.99 to 50.55, 48.82 to 51.52 and 48.52 to 52.04 ohm, against 48.91 to 50.52, 48.82 to 51.36 and 48.36 to 51.33 ohm before. The replica's nodes at the strobes of the pull-down and pull-up steps were the same in both runs within 0.02 mV. Every changed code came from a decision taken within 1.02 mV of balance, decided one way before and the other way after, which is within the comparator's offset. The comparator's decision near balance therefore depends on what it saw earlier, and the rail check step is part of that history.

Runs: DC Monte Carlo decks of cal_replica before and after, 20 seeds of 10 copies at tt, ss and ff (not kept). ``signoff sim benches/crossed_corners.toml driver --corner ss_vdd_high_hs_low,ff_vdd_high_hs_low --samples 2`` before the change, and after it (commit 1c745d8) the same with 10 samples, the two vdd-low corners with 10 samples and ``signoff sim signoff/sirdo.toml driver --corner tt,ss,ff`` (10 samples) before and after, all with the extracted driver. The model bench at tt, whose calibration runs in Icarus on the replica's DC table, still took codes 12 and 12 and gave an eye of 102.2 mV. The margins at the strobe were read from the bench's calibration waveforms with a probe script (not kept). Results are in the design note Crossed corners.
