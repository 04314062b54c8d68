Lane energy by part and die ground bounce
=========================================

The lane bench printed one energy figure for the whole slice, the sum of the three bench supplies over the PRBS bits. It now also splits that energy by rail and by part, and it reads die vss against board ground in named windows of the burst.

Energy split
------------

Both lanes, the LP bias and the rail decoupling share the die rails inside sirdo_tx, so a lane's current cannot be read at the bench's supplies. The bench reads ``circuits/sirdo_tx.sp`` and writes a copy into its run folder in which a 0 V source sits between each die net (vdd, vddlp, vddhs, vss) and each instance's pin on it. Every other word of the cell is unchanged and the copy keeps the name sirdo_tx, so the instance paths, the body network settings and the subcircuits below are those of the product's deck. An instance that belongs to no part, or a device of sirdo_tx outside its instances, stops the bench.

A part is charged its own pins' current at its rail's bench voltage, so its share of the package leads' loss is in its figure and the parts of a rail add up to that rail's source. The bench's 20 uA reference is drawn from vdd into lp_bias and is counted with lp_bias. lane_report fails when the parts of any rail, or all parts together, miss the supplies' energy by more than 0.1% of the whole. The bench's clocks and the logic outputs into the die are not supplies of the slice and are in none of the energy figures, as before.

.. list-table::
   :header-rows: 1

   * - part
     - instances
   * - data_lane
     - xdata
   * - clock_lane
     - xclock
   * - lp_bias
     - xbias and the bench's reference current
   * - decap
     - the eight rail_decap cells

Figures from ``signoff sim signoff/sirdo.toml lane --corner tt`` on commit dcb0715 (extracted driver, body network off):

.. list-table::
   :header-rows: 1

   * - figure
     - vdd
     - vddlp
     - vddhs
     - all rails
   * - energy over the PRBS bits, data lane (pJ/bit)
     - 2.922
     - 0.000
     - 0.697
     - 3.619
   * - clock lane
     - 5.583
     - 0.000
     - 0.735
     - 6.317
   * - lp_bias
     -
     -
     -
     - 0.071
   * - decap
     -
     -
     -
     - -0.005
   * - every part
     - 8.572
     - -0.001
     - 1.431
     - 10.002
   * - power in LP-11 before the burst, data lane (mW)
     -
     -
     -
     - 0.804
   * - clock lane
     -
     -
     -
     - 5.653
   * - lp_bias
     -
     -
     -
     - 0.071
   * - decap
     -
     -
     -
     - -0.007

The parts add up to the supplies within 2e-7% over the PRBS bits, because every node between a bench source and a part's pin is linear. ``energy_pj_per_bit`` read 10.0021, as the sum. The clock lane takes 63% of the PRBS energy and 87% of the power in LP-11, where it already runs HS, and 88% of its PRBS energy is on vdd. The stretch goal of 10 pJ/bit is therefore best approached through the clock lane's vdd (clock path, pre-driver and the drawn driver's gate-drive nets). vddlp carries nothing measurable in HS. The decoupling's share is the change of its stored charge over the window and is near zero.

The probes add 54 equations to the deck (4,018 against 3,964), and the bench writes 41 columns of waves in place of 14 (32 MB at tt). The run took 253,752 Newton iterations and 1,353 s of transient, against 256,705 iterations in CI's tt lane of commit e597899, so the probes and the saved vectors add nothing measurable to its cost. Every figure that the bench printed before, energy_pj_per_bit and the eye included, came out as in the datasheet's tt column to its printed digits.

Die ground bounce
-----------------

die vss is read against board ground, peak to peak, in five windows that follow each other:

.. list-table::
   :header-rows: 1

   * - figure
     - from
     - to
     - tt (mV)
   * - ``vss_bounce_start_mv``
     - hs_en_c rising
     - the data lane's LP-01 command
     - 58.2
   * - ``vss_bounce_entry_mv``
     - the LP-01 command
     - hs_en_d rising
     - 11.9
   * - ``vss_bounce_turn_on_mv``
     - hs_en_d rising
     - the sync's start at the pins
     - 59.8
   * - ``vss_bounce_payload_mv``
     - the sync's start
     - the last payload edge at the pins
     - 12.8
   * - ``vss_bounce_exit_mv``
     - the last payload edge
     - 10 ns after the return to LP-11
     - 62.6

In the lane run the clock sequencer holds HS from reset, so hs_en_c and the clock lane's group 0 rise with the logic's first event at 0.05 ns, and groups 1 and 2 follow at 24 and 32 ns. The first window holds that whole turn-on. The first version of the bench took the clock lane's LP-01 command from lp_cp, which never goes high in this run, and lp01_command returned a 1 mV glitch at 32.05 ns for it. The bench now saves hs_en_c in place of lp_cp and lp_cn, and a control that never reaches half of hs_en_d's high level stops the report.

Cause
-----

The large steps are short events on the ck125 edges where the logic changes the drive groups or the HS and LP controls: the clock lane's group steps at 24 and 32 ns, the data lane's at 224 and 232 ns, its last group off at 568 ns and the release at 576 ns. Each rings for about 0.3 ns. In the four largest, die vdd and die vddhs move with die vss by 59 to 65 mV peak to peak, while vdd and vddhs against die vss move by 5 to 11 mV, so the whole die moves against board ground.

From the saved lead currents, 0.47 to 0.61 pC enters the die in each event through neither a supply lead nor a signal pin, positive where the controls rise and negative where they fall, with peaks of 4.6 to 7.1 mA within about 100 ps. This is the bench's logic outputs. They stand on board ground and reach the die's control and gated code inputs through 100 ohm with 100 ps edges (the group 2 enable and every code bit that follows it). Their gate charge returns to board ground through the four supply leads in parallel, each 1 nH and 0.3 ohm, and the leads ring against the die's capacitance. The rails' own current steps at the handover are carried by the on-die decoupling and reach the supply leads as changes of 1 to 2 mA within 2 ns. In the payload die vss stays within 12.8 mV, with its largest peaks on the ck250 edges, where the logic's nibble outputs change.

The injected current is the sum of the supply leads' and signal leads' currents with its sign turned, and it holds the current of the leads' damping branches as well, which the bench does not save. In the product the logic sits on the die, so its edges do not cross the package and the steps above overstate what an integrator will see from it. The bench's logic levels stay on board ground because unity sources onto die vss failed the operating point at ff and stopped the run at tt. A run with the logic on die vss, which would measure the bounce without it, was not made.

Tests
-----

``energy_split`` and ``window_swings`` in model/measure.py are tested in ``tests/test_measure.py``, and the lane's new figures in ``tests/test_lane_report.py`` on the synthetic lane, whose parts draw fixed currents from 1.8, 1.2 and 0.4 V (6 mW in the burst, two thirds of it outside). The known answers are 3.24, 0.90 and 1.86 pJ/bit by rail and 2.92, 1.94, 0.93 and 0.21 pJ/bit by part, a decap that gives back 0.5 mA on vdd at -45 pJ over 50 ns, a current ramp from 0 to 4 mA on 1.2 V over 100 ns at 240 pJ, and bumps of 6, 9, 12, 4 and 15 mV on die vss, one in each window, with 30 mV bumps outside the windows that must not be read. The peak to peak is checked with a rise before a dip and the other way round. A source current that no part draws or that is twice the parts', a part's current turned over, a missing or non-finite column and a clock enable that never rises must stop the report. The slips ``energy_split_one_voltage`` (every rail taken at vdd's voltage) and ``energy_split_vdd_twice`` (each part's vdd share added twice) are caught by ``tests/test_lane_report.py`` and ``tests/test_measure.py``.

The lane deck does not include ``circuits/sirdo_tx.sp`` as it stands but a probed copy of sirdo_tx, which ``bench::probe_supplies`` in benches/bench_env.tcl writes into the run folder at run time because ngspice 45 ignores ``.probe I(inst,pin)`` on instances inside a subcircuit. ``tests/test_bench_env.py`` shows on the product's file that the copy, with each inserted source shorted, has exactly the port list and the instance lines of sirdo_tx and that every inserted source is a 0 V source from a die net to its own instance's node, and the slip ``probe_supplies_swapped_nodes`` (a decap's vddhs and vss swapped) is caught by it.
