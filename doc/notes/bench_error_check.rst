ngspice error check of the benches
==================================

What failed
-----------

bench::ngspice looked for error lines in each ngspice log with ``^\s*(Error|ERROR)\b``. In Tcl's regular expressions ``\b`` is a backspace and the word boundary is ``\y``, so a line such as ``Error: ...`` never matched. Only an aborted run, a transient operating point, a non-zero exit and a missing output could fail a bench.

With ``\y`` in its place the clock entry bench failed at tt, ss and ff. Its logs held lines of the form ``Error: time reversal (1.20389e-07->1.203614681e-07) in Icarus Shim VPI!``, and among them warnings ``XSPICE time is behind vtime`` from the same d_cosim instance (in parentheses below). No other bench had an error line at tt.

=========================== ======== ======== ======== ===============================
bench                       tt       ss       ff       lines
=========================== ======== ======== ======== ===============================
clock_entry                 21 (8)   23 (11)  19 (8)   time reversal (behind vtime)
retime                      0        0        0
lp_edges                    0                          since commit 91939e6
clock_path                  0
comparator, 10 samples      0
driver, 10 samples          0
logic                       0
handover                    0
model, ngspice decks only   0
driver_codes, driver_edges  0
driver_straps               0
=========================== ======== ======== ======== ===============================

Cause
-----

The bench gave the logic's flops their clock-to-output delay (350 ps at tt, 700 ps at ss, 200 ps at ff) as the rise and fall delay of the adc_bridge that feeds ck125 to d_cosim. Icarus then took each byte clock edge at a time point away from any analog edge, where ngspice takes long steps, and when ngspice rejected such a step and went back, Icarus had already passed the new time and reported the reversal. Every reversal lay 230 to 270 ps (ff), 380 to 390 ps (tt) or 730 to 770 ps (ss) after a rising ck125 crossing, that is on the delayed edge, and ngspice went back by 26 ps on average and by 89 ps at most. The reversals fell on the byte clock edges that switch LP-01, LP-00, the drive groups and clock_run.

The retiming bench puts the nibble delay in its adc_bridge too, but its logs were clean at tt, ss and ff.

Fix
---

- The error pattern uses ``\y``. The log check is its own procedure, bench::check_log, which also fails on a log that is missing or empty.
- The clock entry bench makes the logic's byte clock late in the analog domain. Its source is the bench clock with every edge moved by the flop delay, and the adc_bridge adds 1 ps, as in the lane and the LP edge bench. The logic's outputs still change one flop delay after each ck125 edge, so clock_run keeps its timing against the clock lane's ck500 and the retiming rows measure the same capture. Reset and the request reach the logic 1 ps after their ramps rather than one flop delay later. Both lie between rising byte clock edges, so no flop takes them on a different edge.

Results
-------

Each cell gives the bench with the delay in the adc_bridge and then the fixed bench. Hold and setup are the retimed clock_run rows. The figures are from the clock entry bench with the extracted driver.

====== ========= ============= ============= =================== ============= ============= =============
corner reversals LP-01 (ns)    prepare (ns)  prepare + zero (ns) trail (ns)    hold (ps)     setup (ps)
====== ========= ============= ============= =================== ============= ============= =============
tt     21 / 0    56.00 / 56.01 64.09 / 64.15 315.00 / 315.01     62.11 / 62.13 208.0 / 207.2 752.7 / 780.5
ss     23 / 0    56.02 / 56.09 60.38 / 60.36 311.19 / 311.08     62.21 / 62.18 281.1 / 280.3 691.9 / 651.5
ff     19 / 0    56.00 / 55.97 66.53 / 66.50 317.43 / 317.42     62.18 / 62.15 157.7 / 159.5 796.1 / 818.5
====== ========= ============= ============= =================== ============= ============= =============

The hold figure moved by 1.8 ps at most and the setup figure by 22 to 40 ps. The retimed clock_run edges moved by up to 28 ps, together with the ck500 falls that launch them. The crossings of ck500, which no logic output drives, differ between the two runs by 9 to 12 ps in the median and by up to 74 ps, and by up to 50 ps already in the first 100 ns. The time points differ between the runs, and on a ck500 edge they lie about 40 ps apart. The retiming figures of this bench are therefore good to a few tens of picoseconds, and the hold margin at ff (7.7 and 9.5 ps above its 150 ps minimum) is smaller than that.

The fixed bench took 16,521, 14,520 and 17,406 output points at tt, ss and ff, 2 to 3% fewer than before, and 167 to 205 CPU seconds against 219 to 248 on a loaded machine.

Runs: ``signoff sim signoff/sirdo.toml BENCH --corner tt`` for every bench but the lane (retime and clock_entry also at ss and ff), and driver_codes, driver_edges and driver_straps of signoff/sst_driver.toml at tt. Every log in their run folders was searched with grep for ``^\s*(Error|ERROR)\b``, where ``\b`` is a word boundary. The model bench ran its ngspice decks and then stopped at its bathtub plot, because the copy of the tree that it ran in had no Python packages. The fixed clock entry bench ran at tt, ss and ff with the fixed check, and with ``signoff sim benches/crossed_corners.toml clock_entry`` at ss_cold, ff_hot_low, ss_rc_low and ff_rc_high. The lane was not run, and no other bench was run at the crossed corners.

Crossed corners
---------------

At ss_cold and ff_rc_high the fixed bench had no error line and met every row, with retime hold and setup of 274.2 / 670.5 ps at ss_cold and 161.1 / 832.0 ps at ff_rc_high. At ff_hot_low it met every row (195.5 / 781.0 ps) with no error line, but d_cosim warned once that ngspice's time was behind its own, by 0.8 ps at 64.24 ns, 1 ps after a late byte clock edge. The 1 ps bridge delay therefore makes a step back past a logic event rare rather than impossible.

At ss_rc_low the bench stops at 0.12 ps on a time step too small in the package's vss lead, and ngspice prints ``tran simulation(s) aborted``. The bench with the delay in the adc_bridge stops at the same time on the same node, so this failure comes before any logic event and is not caused by the fix. The check failed it before and after the fix.
