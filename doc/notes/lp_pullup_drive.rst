LP pull-up gate drive when slow, cold and low
=============================================

The LP driver's pull-up is a PMOS whose gate ramps down to vss, so its gate drive is vddlp and nothing more. The LP edge bench (``benches/lp_edges.tcl``) runs the product's lp_driver and lp_bias with their tx_pad into 30 pF on every pin. Both lanes' LP drivers are fed from one lp_bias (20 uA reference) and driven by lane_sequencer and clock_sequencer in d_cosim at their reset timings, with outputs that change 1 ps after each byte clock edge, as in the lane. The sequencers run one burst each and then request the next, so every pin falls on an entry, rises on the exit and the P pins fall again on the next LP-01. The HS drivers are left out. The bench prints:

- the 15 to 85% rise of each pin on its exit and the 85 to 15% fall on its first LP fall, both of vddlp
- the output resistance of each half, taken as the smallest dV/dI over the swing from 0 V to vddlp with one driver's pad forced by a source
- T_HS-EXIT of each lane, from both pins above 880 mV after the burst to the P pin below 450 mV on the next LP-01

Without the HS driver the pins start their exit rise from the 0 V of LP-00 rather than from the HS levels (100 to 300 mV), so the 880 mV crossing comes a little later than in the lane and the bench's T_HS-EXIT is slightly short. The figures are judged by rows for the LP driver's budget (edges 10 to 25 ns, output resistance at least 110 ohm) and for T_HS-EXIT (at least 100 ns). Reset is held for the first 100 ns, so every pin has settled in LP-11 before the first entry. The clock entry bench's flop delays of 200 to 700 ps would move both ends of T_HS-EXIT alike, and with them the co-simulation reported time reversals at the ff corners, where ngspice stepped back past an event that Icarus had already taken. One corner costs 7 to 20 CPU seconds.

What failed
-----------

The design review found the pull-up slow at ss, -40 C and 1.14 V (RV-9). The LP edge bench on the previous driver (a 50 um pfet_01v8 at L = 0.15 um behind the shared 48 ohm pad resistor) confirmed it at the crossed corner ss_cold:

- the pull-up gave 0.73 mA into 0 V and 1.2 kohm at mid-swing, against 2.31 mA and 356 ohm at tt
- the rise took 53.4 ns against 25 ns, and T_HS-EXIT of the data lane with its reset of 12 byte clocks came to 74.2 ns against 100 ns
- the clock lane's exit reset of 15 gave 98.6 ns

Cause
-----

At ss and -40 C the threshold of pfet_01v8 is 0.95 V (0.75 V at tt, 25 C, operating point of the bench's header), which leaves 0.19 V of overdrive from a 1.14 V rail. The pull-up then works as a weak current source over most of the swing. A wider standard device was not tried on the bench. Its current spreads by about 4 to 1 between ss_cold and ff (0.73 and 2.95 mA into 0 V), and at 50 um it already had only 115 ohm at ff, so we estimate that a width which doubles its current at ss_cold leaves well under 110 ohm at ff.

Fix
---

- The pull-up is a pfet_01v8_lvt of 40 um at L = 0.35 um, the shortest that the low-threshold device allows. Its threshold at ss and -40 C is 0.60 V, and its current into 0 V spreads by about 2.1 to 1 between ss_cold and ff (1.65 and 3.54 mA).
- A 36 ohm res_generic_po leg sits in the pull-up's own drain, ahead of the shared 48 ohm pad resistor, so the pull-up's resistance at ff stays near 130 ohm while the pull-down path, its fall and every LP-00 crossing are as before.
- The gate ramp is unchanged (10 uA from lp_bias), and no device draws current in a static state. With its gate at vdd the off pull-up sees 0.6 V of reverse gate drive.
- T_HS-EXIT is 8 EXIT plus 6.6 to 17.0 ns with the new driver, so both sequencers and the register block reset it to 13 byte clocks, which is also the register block's floor for both lanes. 12 would give 102.6 ns at ss_rc_low, less than the 3 ns kept from every limit. The clock lane's exit is now measured at its own pins and equals the data lane's within 0.2 ns.

Results
-------

Each cell gives the previous driver, with exit resets of 12 (data) and 15 (clock), and then the new one with 13 for both (LP edge bench of commit 91939e6). Rise and fall are the slowest of the four pins, and the resistance is that of each half. All figures are from the schematic. The previous driver was run with the clock entry bench's flop delays in the logic, which moved no figure of the new driver by more than 0.1 ns.

=================== ============= ============= =============== ================= ================= =================
corner              rise (ns)     fall (ns)     pull-up (ohm)   pull-down (ohm)   data exit (ns)    clock exit (ns)
=================== ============= ============= =============== ================= ================= =================
tt                  16.6 / 17.0   17.9 / 17.9   144.2 / 139.4   201.7 / 201.7     107.6 / 115.9     131.7 / 115.9
ss                  18.8 / 21.6   22.3 / 22.2   165.1 / 213.5   236.8 / 236.8     110.1 / 116.1     134.2 / 116.0
ff                  14.5 / 12.9   14.3 / 14.3   115.1 / 129.4   148.0 / 148.0     106.0 / 115.9     130.0 / 115.9
ss_cold             53.4 / 21.7   17.8 / 17.8   185.1 / 163.0   197.1 / 197.1     74.2 / 114.2      98.6 / 114.1
ff_hot_low          12.9 / 16.8   17.9 / 17.9   124.6 / 166.6   216.1 / 216.1     106.9 / 111.4     130.9 / 111.4
ss_rc_low           18.5 / 20.7   20.9 / 20.9   142.2 / 176.6   241.2 / 241.2     104.3 / 110.6     128.3 / 110.6
ff_rc_high          15.0 / 13.8   16.2 / 16.2   124.0 / 140.8   160.6 / 160.6     111.4 / 121.0     135.5 / 121.0
ss_vdd_high_hs_low  16.3 / 20.2   21.2 / 21.2   153.6 / 205.6   241.1 / 241.1     112.9 / 117.8     136.9 / 117.8
ff_vdd_high_hs_low  17.8 / 13.7   13.8 / 13.8   127.4 / 134.2   148.0 / 148.0     101.7 / 113.9     125.7 / 113.9
ss_vdd_low_hs_high  16.3 / 20.2   22.6 / 22.6   153.6 / 205.6   236.8 / 236.8     115.2 / 120.2     139.2 / 120.2
ff_vdd_low_hs_high  17.8 / 13.7   15.1 / 15.1   127.4 / 134.2   158.1 / 158.1     103.3 / 115.5     127.3 / 115.4
=================== ============= ============= =============== ================= ================= =================

Two mismatch samples at ss_cold, ss_rc_low and ff gave rises of 13.0 to 22.0 ns, falls of 14.3 to 21.2 ns, no half below 127.3 ohm and no T_HS-EXIT below 110.2 ns.

The clock entry bench with the new driver (circuits of commit b9e568f, extracted sst_driver) met all of its rows:

======== ================== ======================= ================== ======================
corner   T_CLK-PREPARE (ns) prepare plus zero (ns)  T_CLK-TRAIL (ns)   LP-11 back at (ns)
======== ================== ======================= ================== ======================
tt       64.1               315.0                   62.1               682
ss       60.4               311.1                   62.2               687
ff       66.5               317.4                   62.2               679
ss_cold  57.4               308.2                   62.3               686
======== ================== ======================= ================== ======================

LP-01 was 56.0 ns and the retimed clock_run at least 157 ps from the clock edge at each of them. The previous driver put LP-11 back at about 705 ns at ss_cold.

The lane at tt and ss with the new driver (``signoff sim signoff/sirdo.toml lane`` on the circuits and logic of commit b9e568f, extracted sst_driver, body network off) sent 176 bits with 0 errors at both, and its pin intervals moved by 0.2 ns at most against CI's run of commit b00e795:

====== ============ ================== ======================= ================== =================== ==================
corner LP-01 (ns)   T_HS-PREPARE (ns)  prepare plus zero (ns)  T_HS-TRAIL (ns)    energy (pJ/bit)     LP-11 back at (ns)
====== ============ ================== ======================= ================== =================== ==================
tt     55.7         72.9               167.6                   73.3               10.00               600.8
ss     55.3         69.4               164.4                   66.6               10.66               604.8
====== ============ ================== ======================= ================== =================== ==================

The lane's rail windows end 10 ns after LP-11, inside its 625 ns run at both. Its power in LP-11 before the burst read 6.51 mW at tt (6.52 before) and 6.98 mW at ss (6.82 before). That figure averages from the pins' 880 mV crossing to the LP-01 command, so the slower ss rise leaves more of the pins' charging inside it. The static vddlp current of one driver in LP-11 is unchanged (1.15 uA at ss and 6.96 uA at ff_hot_low, operating points of both drivers), and the off pull-up leaks 1.3 pA at ss and 23 pA at ff_hot_low, so no standing current was added. With its output off the driver leaks at most 0.12 nA into or out of the pad.

Runs: ``signoff sim signoff/sirdo.toml lp_edges --corner tt,ss,ff`` and ``signoff sim benches/crossed_corners.toml lp_edges`` at the eight crossed corners, on the previous driver and on the new one with the same bench (ss_cold, ss_rc_low and ff also with ``--samples 2`` on the new one), ``signoff sim signoff/sirdo.toml clock_entry --corner tt,ss,ff`` and ``signoff sim benches/crossed_corners.toml clock_entry --corner ss_cold`` on the new one, and ``signoff sim signoff/sirdo.toml lane`` and ``handover`` at tt and ss on the new one. The lane's figures were printed by ``model.lane_report`` from each run's waves, because the bench's own call of it found no matplotlib outside the project's Python environment. The handover bench, which also holds lp_driver, gave the same steps as CI's run of commit 44d6e84 at tt and ss (entry 26.6 and 23.5%, exit 14.2 and 20.0% of a plain driver's). The clock path bench was not run again.
