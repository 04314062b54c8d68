Design review
=============

The plan was reviewed twice before design work, by reading it against the specification and working concrete cases through it by hand. The tables keep each failing case, its severity, the fix taken into the design and the test or run that covers it. Where the covering part is not built yet, the column says so and names the part, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - With aligned clocks the ser4to2 outputs change on ck250 edges, which are also the edges where a retiming latch on ck500i would close. A wrong capture swaps bit pairs, so 0xB8 leaves as 00101110 and the sync is never found. serializer_8to4 has the same race with ck125.
     - blocks the PRBS rows
     - ser4to2 captures on ck500i falling edges, 1 ns from any change, and delays odd by a latch transparent while ck500i is high. serializer_8to4 loads on ck250 falling edges.
     - ``retime`` bench (ser4to2, mux2to1, clock_buffer with serializer_8to4 in d_cosim) holds setup and hold slack at each latch and the mux inputs to at least 150 ps and the bit order to zero errors at tt, ss and ff. The lane finds the sync at every corner.
   * - DR-2
     - A free-running nibble select on ck250 sends the high nibble first when reset is released on the other ck250 edge.
     - risks the PRBS rows
     - The nibble select of serializer_8to4 comes from the byte domain.
     - Icarus bench ``tests/rtl/tb_serializer.sv`` releases reset on each ck250 edge and checks the bit order of 0xB8 and a walking one. ``make lane-late-reset`` runs the transistor lane at tt with reset released at 14 ns, before the ck250 edge where ck125 rises, where the lane bench releases it at 10 ns, before the edge where ck125 falls. Its run on commit 0afb604 (KLU, schematic) found the sync at 318.856 ns, as the lane bench's own run does, and decided 176 bits without error, with every lane row met: eye 150.8 mV against 150.7 mV with the early release in CI's run of commit dca91b4, and the clock 18.7 to 26.5 ps after the eye's centre against 18.6 to 26.6 ps. It cost 47 CPU minutes and runs outside CI.
   * - DR-3
     - 16 bytes of PRBS7 seeding the checker from received data checks only 120 or 121 bits, short of 127.
     - blocks prbs_bits
     - 18 bytes of PRBS7 compared with the bytes sent, counted after the sync.
     - The lane prints bits_checked. ``tests/test_measure.py`` counts a planted single-bit error in a copy of a waveform.
   * - DR-4
     - Segments weighted by code make Z go as 1/code, 6 to 8% a step, so a sign-only search can stop a whole step off.
     - blocks driver_impedance
     - Always-on base of 64% plus a 5-bit binary trim of 2.26% a step, search rounded to the nearest code.
     - ``benches/driver_codes.tcl`` prints the largest step of the code sweep at each corner, 3.57% between codes 0 and 1. The driver bench prints the step to the next code on either side of the code that the calibration found: 2.5 to 2.7% at tt, 1.9 to 2.1% at ss and 3.1 to 3.4% at ff, so the 3% target is missed at ff (``driver_code_step`` in the pending list). On the extracted driver in CI's run of commit 44d6e84 the step at ff is 3.2 to 3.6%. With 10 mismatch samples at each corner every half lies within 48.5 to 51.7 ohm (driver bench through ``signoff sim``, schematic).
   * - DR-5
     - A replica balanced at vddhs/2 runs its legs at twice the driver's voltage, so non-linearity and body effect bias the pull-up 3 to 6% high.
     - risks driver_impedance and hs_common_mode
     - Each half is trimmed at its own working point (pull-down at vddhs/4, pull-up at 3/4 vddhs).
     - The driver bench holds each half of both pins at vddhs/4 or 3/4 vddhs, where it carries about 2 mA, and compares the replica held at the same levels. The mean replica error over 10 samples is -0.08 and +0.07% at tt, -0.16 and -0.02% at ss, -0.20 and -0.03% at ff (pull-down and pull-up), each within the 1% of its own rows. Single samples differ by up to 1.2% through mismatch.
   * - DR-6
     - Duty error, mux DCD, channel dispersion and supply noise put the clock 113 to 173 ps from the eye centre.
     - blocks clock_offset
     - Duty error at most 0.5%, mux DCD at most 10 ps, dummy ser4to2 load on the ck500q buffer, clock_delay set from the model, vdd ripple at most 15 mV.
     - The lane prints rising and falling clock offsets apart at each corner. The clocking cell runs showed that clock_delay's own insertion delay (148 to 256 ps) had no match in the data lane, so the data lane's clocks now pass a clock_delay fixed at code 4 (code 1 since RV-17). The ``model`` bench picks the clock lane's code from the block decks at each corner, and the ``lane`` bench runs with it. In CI's run of commit dca91b4 the pick is code 7 at every corner, the last of the range, and the lane puts the clock 10 to 37 ps after the eye's centre where the model puts it 9 ps before to 2 ps after, so the model's clock timing is 20 to 35 ps from the transistors' (``model_clock_timing`` in the pending list). The duty error at the receiver pins is -6.1 to 10.4 ps against its 15 ps row. A data lane clock_delay at code 2 moved the model's pick to code 6 at tt. It was taken back after a lane run that put the clock 33 to 57 ps late, but that run's deck had read the data lane at code 2 while its model decks had the data lane at code 4, so it showed neither state.
   * - DR-7
     - The eye height budget assumed 45% loss and 10 mV crosstalk; the channel gives 55 to 60% closure and 20 to 29 mV crosstalk at the sampling instant.
     - degrades margin
     - Budget 110 mV at ss, with loss and crosstalk taken from pulse responses.
     - The lane measures the eye at the clock's crossings at each corner with crosstalk on: 150.7, 144.6 and 158.9 mV at tt, ss and ff in CI's run of commit dca91b4. The model takes the crosstalk from the clock step deck at the clock's crossings: 12.7 and -17.8 mV at tt, which close its eye by their difference. Its worst-case eye is 105.5, 100.8 and 109.3 mV in the same runs, and 99.2 to 108.6 mV at the crossed corners. ``tests/test_model_budget.py`` checks that crosstalk of opposite signs at the two edges closes the eye by twice its size and of one sign does not.
   * - DR-8
     - Shared ground turns vdd ripple into bounce on the 0.4 V rail's own 1 nH and 100 pF loop.
     - risks vddhs_ripple
     - vddhs budget is its own 10 mV plus 1.3 times vdd ripple, vdd ripple at most 15 mV, both resonances damped and an octave apart.
     - The lane measures vddhs against on-die vss over the whole burst, exit included, and vdd below 700 MHz with its own row of 15 mV: 8.7 and 6.7 mV at tt, 8.9 and 6.7 mV at ss, 9.0 and 6.8 mV at ff (CI's lane runs of commit dca91b4, schematic). The model's supply response includes the vdd current of both lanes.
   * - DR-9
     - With vddhs low or missing the ratio still balances and no flag is raised.
     - risks driver_impedance
     - Rail check before the search (vddhs/4 against a poly tap of vdd, passing above about 0.34 V), confirmations one code out on each side of the crossing, fail flag and retry.
     - The driver bench runs one calibration with vddhs at 0.10 V before the real one, and its row holds the fail flag at 1 for every sample at every corner. The logic bench opens and shorts each half's external resistor and drops vddhs to 25% around a behavioural replica, and each case ends with the fail flag and the old codes. The Icarus bench ``tests/rtl/tb_calibration.sv`` covers a low rail, a random comparator and codes at both ends of the range.
   * - DR-10
     - res_generic_po moves 11.7% from -40 to 85 C, so codes found cold and used hot leave the limits.
     - risks driver_impedance in use
     - Calibration repeats in every long LP-11 and commits new codes only in LP.
     - The logic bench warms a behavioural replica from -40 to 85 C and the codes follow within one step. ``make driver-drift`` (outside CI) calibrates the tt process at -40 and 85 C on transistors and measures the drivers at both temperatures with each set of codes. Results in ``doc/calibration.rst``.
   * - DR-11
     - Registers clamp only minimums, so T_HS-PREPARE can exceed 91 ns and prepare plus zero can fall below 155 ns.
     - degrades margin
     - Clamp and flag above the maximum too and enforce the sums.
     - ``tests/rtl/tb_registers.sv``, run by the logic bench, writes 0, each end of the range, one past each end and 255 to every timing register and checks the intervals, read-back and flags, and breaks both sums. The ranges and their reasons are in the design note Register block. With the stepped drivers HS-0 is seen at the pins from the second group, so the ceilings of DATA_PREPARE and CLOCK_PREPARE fell to 12 and 13 (72.8 and 75.2 ns at tt and ff with 11 in CI's lane runs of commit dca91b4, 64.0 and 66.6 ns with 10 in the clock entry bench). The planted logic fault raises the data ceiling by one clock and the logic bench counts it.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - status
   * - SR-1
     - The clock lane's mux inputs are tied 1 and 0 and ck500q never stops, so the clock lane cannot hold HS-0 for prepare plus zero or for T_CLK-TRAIL.
     - blocks clock lane entry and exit
     - The mux's even input comes from a clock_run output of clock_sequencer, retimed to the falling edge of the clock lane's clock. clock_entry contains the mux and pre-driver.
     - clock_retime captures clock_run on the falling edge of the clock lane's ck500 and feeds the mux's even input. The ``clock_entry`` bench runs the clock lane through entry and exit with clock_sequencer in d_cosim at every corner and holds T_CLK-PREPARE, prepare plus zero, T_CLK-TRAIL and the retimed edge's margins to the clock to their rows.
   * - SR-2
     - The pull-up replica balances against an on-die poly resistor whose sheet resistance moves about 15% over the resistor corners, so the pull-up spans about 41 to 60 ohm.
     - blocks driver_impedance
     - The pull-up replica is calibrated over a second external 600 ohm precision resistor to vss, still against 3/4 vddhs.
     - The case held. A DC run of a 1 by 10 um res_generic_po with the kit's resistor corners at 25 C (plain deck, not kept) gave 510 ohm typical, +18% high and -15% low. cal_replica balances the pull-up over its own external 600 ohm resistor on pin zq_pu, and the driver bench meets 43 to 57 ohm at every corner with it.
   * - SR-3
     - With a continuous HS clock the lanes are never both in LP, so codes found at one temperature are never committed.
     - risks driver_impedance in use
     - Codes are committed whenever the data lane is in LP-11, whatever the clock lane's state. The always-on base legs keep the clock running through the change.
     - The case held. A DC run of a 5/0.15 um nfet_01v8 at 50 mV with its gate at 1.8 V (typical models, plain deck, not kept) gave 122 ohm at -40 C and 185 ohm at 85 C, +51%. The logic bench's drift case runs the clock lane in continuous HS while the data lane sends bursts with short LP-11 gaps, and every commit falls in the data lane's LP-11. Overturned for the drivers by RV-15: the loop still commits in the data lane's LP-11, and each lane's drivers take the codes only in their own LP-11, so a continuous clock lane keeps the codes of its entry.
   * - SR-4
     - Comparator noise near balance makes 5 of 5 confirmation fail often on a correct code.
     - risks the fail flag
     - Confirm one code further out on each side of the crossing, so every decision has a full step of margin.
     - impedance_calibration confirms at trial codes c - 1 and c + 2 around the crossing c, both a full code from it. The logic bench runs 200 calibrations with 0.4 mV rms of seeded comparator noise and each half's nearest trial 0.2 mV from balance, and prints the false fails (0). A copy of the loop that confirms at the two codes of the crossing gave 141 of 200 (scratch run, not kept). ``tests/rtl/tb_calibration.sv`` answers at random within a quarter code of the crossing and every calibration still passes.

Lane review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - status
   * - LR-1
     - The lane hit the bench's 100 minute time-out at about 96 CPU minutes in CI beside other jobs, where a quiet machine took 48 to 50. Every Newton iteration evaluates every transistor, LP phases took 8.5 to 9.5 iterations a point, ``tran 10p`` capped every step at 10 ps, and die vss rang at 12 GHz on the undamped rail leads.
     - blocks CI
     - The package leads keep 1 nH and 0.3 ohm to 1 GHz and lose their Q above a few GHz through 50 ohm and 0.5 pF across each lead, and each signal pin has its own lead. The lane runs on the default solver with a 1e12 ohm shunt, a 15 ps maximum step settled against a 5 ps run, ``xtrtol=10``, and bench clocks with smooth edges that put no breakpoints in the run. The trim-bit and load gating moved from transistors into drive_stepper. The kit's body network is off on the lane deck's 903 transistors (rbodymod = 0 per instance, read back after the run), a setting of that deck alone. See the design note Lane run time.
     - The lane bench fails a run whose operating point fell back to a transient one. An A/B of the whole lane at tt against the landed settings decided every bit alike with every figure within 2%. The smooth clocks and ``xtrtol=10`` cut the iterations of the lane's first 60 ns at tt from 68,038 to 41,059, and a whole-lane run at tt moved no figure by more than 1.4% against CI's run of commit dca91b4. The run time is an own target of 15 CPU minutes a corner, not met (61, 67 and 66 CPU minutes at tt, ss and ff in CI's run of commit c2fd9b3, 76 minutes and 285 CPU minutes for all of CI; 63, 76 and 67 CPU minutes with the extracted driver in CI's run of commit 44d6e84, 88 minutes and 313 CPU minutes for all of CI), and stands in the pending list as lane_runtime. With the body network off in the lane deck the lane benches took 59, 71 and 63 CPU minutes at tt, ss and ff against 95, a time-out and 100 with it, side by side on one machine, with every bit decided alike and the clock crossings within 1.3 ps through HS, and 57, 69 and 63 CPU minutes in CI's run of commit 91fdd6a, 79 minutes and 285 CPU minutes for all of CI.
   * - LR-2
     - The handover load left a current step at HS-0 (3.47 mA peak against 1.98 mA settled, 3.90 mA without the load), because the channel's common mode charges at HS-0. The load let go late, drew 26% more than the driver at ff, lifted its rail to 2.1 V, did nothing at exit, and the clock lane had none.
     - degrades vddhs_ripple
     - The driver's segments turn on in three groups over 24 ns of HS-zero and the load hands over group by group, both at entry and exit, on both lanes. drive_stepper gates the codes. The load's rail is a poly RC onto MIM. See the design note Handover load and stepped driver turn-on.
     - The ``handover`` bench runs a data-lane slice with the technique and without it at every corner. The largest vddhs current change within 2 ns is 22 to 26% of the plain driver's at entry and 9 to 15% at exit, the load is within -12.6 to +3.0% of the driver, and its ramp takes at least 22 ns (rows handover_entry_step, handover_exit_step, handover_load_current and handover_load_ramp, commit 3ca469f).
   * - LR-3
     - The forwarded clock's duty error builds up along the path. At tt the clock path gave -38 ps of high time against 1 ns at the pins (high minus low -75 ps), mostly from the pre-driver's phase splitter (-57 ps on its true branch, -12 ps on its complement) and the mux output under its real load (-7 ps, 106 ps rise against 51 ps fall). Budget 15 ps.
     - blocks the clock edge budget
     - The splitter's true phase is a transmission gate of the inverter's size with a balanced cross-coupled pair, and the mux's output inverter keeps the p/n ratio of its tristate stacks. See the design notes Duty error of the forwarded clock and Duty-cycle distortion of mux2to1.
     - The ``clock_path`` bench holds the duty error at the pins to 15 ps either way and the up/down overlap of each pin to 20 ps at every corner. The lane prints the duty error at the receiver pins, held by its own row (pending until the lane runs).
   * - LR-4
     - The trim was centred for an additive spread, but the corners scale the leg by a ratio (1.316 at ss, 1/1.313 at ff), so ss needed 57.9 of the 59 units and a slow sample with mismatch ran out of code.
     - risks driver_impedance
     - The unit was made about 8% stronger so that 50 ohm falls near the geometric centre of the range: code 12 at tt, 24 to 25 at ss and 3 at ff. See the design note Driver trim range at ss.
     - The ``driver`` bench prints both codes of every mismatch sample at every corner (rows driver_pu_code and driver_pd_code), and none is at 0 or 31 in 10 samples.
   * - LR-5
     - lp_bias and the MIM groups used m without mult, so a mismatch run drew one device for a group of units.
     - risks every mismatch figure
     - Every grouped instance that stands for N units carries m=N and mult=N.
     - Every instance of ``circuits/`` with m was read for its mult: only the kit's poly-to-substrate parasitic capacitors, which carry no mismatch, have m without mult.
   * - LR-6
     - vdd ripple below 700 MHz was not measured, the vddhs window ended with the payload and missed the exit, and the energy divided a payload holding 32 slow-pattern bits by 176 bits.
     - hides vddhs_ripple and energy
     - Both rails are read from the LP-01 command to the return to LP-11, vdd through a 700 MHz low-pass with its own row of 15 mV, and the energy per bit is taken over the PRBS bits alone beside the whole burst's energy. See the design note Lane rail and energy windows.
     - The lane prints vddhs and vdd ripple over the whole burst and over the PRBS bits, energy_pj_per_bit, burst_energy_nj and lp11_power_mw at every corner. ``tests/test_measure.py`` checks the windows and the filter on signals with known answers.
   * - LR-7
     - prbs7_check seeded itself from the first seven bits, so a lane stuck at 0 locked and passed.
     - hides a dead lane
     - The checker locks only on a non-zero seed.
     - ``tests/rtl/tb_prbs.sv`` runs a clean stream, stuck at 0, stuck at 1, a slipped bit and a flip during lock. See the design note PRBS7 checker on a dead lane.
   * - LR-8
     - The eye height was taken at the data's own centre while the bits are decided at the forwarded clock's crossings. A synthetic lane with the clock 95 ps late printed 180 mV where the height at the clock is 146 mV.
     - hides clock_offset in the eye
     - The eye height is taken at the clock's crossings (the worst edge) and the width against the clock, and the centred eye is kept as a figure of its own. The model does the same. See the design note Lane eye at the clock.
     - ``tests/test_measure.py`` holds the 95 ps case and eyes with unequal edges in both orders. The lane and the model print both eyes at every corner.
   * - LR-9
     - The channel reference took a constant loss tangent with a frequency-independent capacitance, which is not causal and gave a 5.2 mV precursor 200 ps before the flight time. The pulse test and the model took that curve as their reference.
     - risks the model and the eye
     - The flex model takes a causal wideband Debye (Djordjevic-Sarkar) dielectric, and the ladder was fitted again to it. A vector fit of the channel was tried and not kept. See the design note Flex ladder cost and accuracy.
     - ``tests/test_channel.py`` checks that the reference is causal and that a constant loss tangent fails the same check, and holds the ladder's SDD21, far-end and near-end crosstalk to the model to 2 GHz.
   * - LR-10
     - With check_en high over idle bytes, prbs7_check seeded on the zeros and counted half of a clean burst as errors.
     - false PRBS errors
     - Lock needs a received byte that follows from its seed.
     - ``tests/rtl/tb_prbs.sv``, second-burst cases.

Layout review
-------------

The drawn sst_driver was read for the risks that its layout adds to the schematic. The floorplan and the extraction are described in the design note Drawn sst_driver.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - LY-1
     - The pad and vddhs straps carry the whole HS current of the pin to its edge. At 0.4 V into 100 ohm differential with 50 ohm a half, a pin carries 2 mA while it drives. The kit's technology LEF allows 2.8 mA/um average on metal1 and metal2, 6.8 mA/um on metal4, 0.29 mA a via1 and 0.48 mA a via2 or via3 at 90 C.
     - risks the pin's life
     - The pad runs on a 4 um metal4 strap with a 6 um metal5 strap over it, above a 1.3 um metal1 strip, and vddhs and the pull-down legs' vss on 3.6 um metal4 straps with 5 um metal5 over them. Each strap has a pin at both ends, and every leg and every unit's pad strip reach it through stacks of several cuts a level (RV-8). A unit's leg carries about 50 uA.
     - Hand count from the drawn widths of the first drawing: 0.5 mA/um in the pad strap and 0.6 mA/um in the vddhs strap at the pin edge, one via a unit at about 50 uA. The redrawn straps are wider and fed from both ends, so these are upper bounds. No simulation of current density was run.
   * - LY-2
     - The trim groups are contiguous blocks along a 190 um row. A gradient of sheet resistance across the row moves a group's weight against the others and breaks the binary steps, which mismatch runs do not model.
     - risks driver_impedance and the code step
     - One unit stepped at one pitch, the groups' tracks cut only at group edges, a shorted dummy leg at each end of each row, and the trim bits next to each other from the middle of the row to its right end.
     - The driver bench's code step on the extracted driver (driver_code_step stays in the pending list at ff). Gradients are not simulated.
   * - LY-3
     - The poly head and three licon contacts at each end of a leg add about 110 ohm to a 2.0 kohm unit at tt, which neither the kit's res_generic_po model nor a capacitance-only extraction counts. In silicon the codes move up by 1 to 3 and ss loses half of its range above.
     - risks driver_impedance at ss in silicon
     - The generator's head was shortened from 1.985 to 0.2 um to the contact centre, which leaves the contacts' resistance as most of it.
     - ``benches/driver_codes.tcl`` on a copy of the extracted netlist with each leg 2.36 um longer: codes 14/14, 28/27 and 4/5 at tt, ss and ff against 12/12, 25/24 and 3/3, all inside 1 to 30 (scratch run, not kept).
   * - LY-4
     - signoff's extraction lists every unit's devices, 944 transistors a pin, and the lane would run with about four times its transistors. Merged with Magic's defaults, a node's whole junction area went to one device and was then multiplied by the merge count, which put 1480 fF on the pad.
     - blocks the extracted lane
     - The layout script writes the project's own extraction: capacitance only, flat, parallel devices merged with ``mult`` for their mismatch, junction areas shared out (``ext2spice -d``), and each leg's body capacitance added, which the kit's resistor model lacks.
     - signoff's pex check matches that netlist with the schematic. ``benches/driver_codes.tcl`` gives the same impedance and codes on it as on the schematic at every corner. ``benches/driver_edges.tcl`` gives 841 fF on the pad at tt. See the comparison table in the design note Drawn sst_driver.
   * - LY-5
     - The group tracks that join the NAND outputs and the leg gates of a group run in two or three bands over all its units, about 0.8 pF of wiring a pin against 0.15 pF estimated. The last stage's inverters see more load than the 3 fF a leg that they were sized for, and the wiring switches with the data.
     - degrades the edges and the energy
     - Kept, with up and down fed from the middle of the row and band A's tracks moved away from the vdd track (RV-11). The edges stay far inside the UI. Two of the three NAND-output tracks of a group carry only about 31 fF a half, and the rest of the wiring lies inside the units, so tracks that stop at each unit's own joins made it worse (design note Gate-drive joins in every unit).
     - ``benches/driver_edges.tcl`` at tt, schematic with estimated loads against the extraction (design note Drawn sst_driver). CI's lane of commit 44d6e84: eye within 0.4% of the schematic's, energy 10.00, 10.66 and 9.58 pJ/bit at tt, ss and ff against 6.80, 7.06 and 6.66, vdd ripple 10.8 to 11.1 mV against its own 15 mV. The lane at tt on the redrawn layout (commit c5b7eb2): 9.97 pJ/bit.

Review of the trained lane
--------------------------

The trained lane with the drawn driver was read for faults in the logic and the model (RV-1 to RV-7), with short scratch runs: a synthesis of the logic with OpenSTA, the logic bench and ``tests/rtl`` with single slips planted in a copy, and synthetic signals through the model's own functions. A slip that a test now catches is kept as a patch in ``tests/slips``, and ``make slips`` applies each one to a copy of the tree and fails unless its test fails. The same lane was then read for faults in its circuits and layout (RV-8 to RV-13), by hand counts from the drawn widths and the kit's files, DC runs and short transients of single blocks.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - RV-1
     - Setup missed at the slow corner by several nanoseconds. The whole logic synthesised as the stock flow does, with ideal clocks, 0.1 ns uncertainty, ports 1.6 ns from ck125 and a 5% derate, gave -9.37 ns at sky130_fd_sc_hd ss_n40C_1v60 and -7.80 ns at ss_100C_1v60. prbs7_check's error count took 16.9 ns (its eight-step bit loop, the 16-bit adders and the compare against 0xFFF7), and both sequencers formed each interval's end with an adder in front of the next state.
     - blocks the flow's setup_slack row
     - Both sequencers count elapsed clocks in a register held at 512 and compare it with the settings, with the prepare length registered a clock after the timing shadow and the time-out counted beyond HS-zero. prbs7_check tests lock on the received window, registers the checked and error bits, sums them a clock later and adds them the clock after, saturating on the adder's carry. impedance_calibration's age counter registers its wrap. See the design note Logic timing at the slow corner.
     - ``make logic-timing`` (Yosys and OpenSTA, not in CI) at ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95, which now gives worst setup slacks of +0.374, +0.497 and +0.493 ns and hold slacks of +0.669, +0.643 and +0.134 ns (commit f1458f8), where the logic before these changes gave -9.37, -7.80 and +0.35 ns. ``tests/rtl/tb_prbs.sv`` checks the counts' two-clock latency and saturation, with the slips ``prbs_count_wraps`` and ``prbs_counts_one_clock``. The flow bench's setup_slack and hold_slack rows are not built yet (``flow`` in the pending list).
   * - RV-2
     - A trail taken from bit 0 of the last byte instead of bit 7 passed the logic bench and ``tests/rtl``, because every payload checked ended on a byte whose bit 0 equals its bit 7.
     - risks the trail row
     - None needed in the logic, which takes bit 7. ``tests/rtl/tb_sequencer.sv`` sends bursts ending on 80 01, 01 80, 01 and 80 and compares every trail bit through the flush with the inverse of the last bit it offered.
     - ``bash tests/rtl/run.sh``, slip ``trail_bit0`` (8 checks fail). See the design note Trail level and timing loads in the logic benches.
   * - RV-3
     - With the timing shadow loaded in any state, a legal set (PREPARE 12, ZERO 12) loaded during HS-zero cut LP-00 plus HS-zero from 24 to 23 byte clocks, about 152 ns at ss against 155 ns, and nothing failed. The clock sequencer's shadow had the same hole: a set loaded in the clock's HS-zero ended it after 30 clocks instead of 33.
     - risks the prepare plus zero rows
     - None needed in the logic, which loads in LP-11 only. ``tests/rtl/tb_registers.sv`` loads sets through the register bus during the data lane's HS-zero and trail and during the clock lane's HS-zero, T_CLK-PRE, run, T_CLK-POST and trail, and checks in byte clocks that the running burst keeps its old set in every interval and the next burst runs on the new one.
     - ``bash tests/rtl/run.sh``, slips ``timing_load_any_state`` (3 checks fail) and ``clock_timing_load_any_state`` (12 checks fail).
   * - RV-4
     - The nibble left serializer_8to4 on a ck250 fall and ser4to2's masters took (d0, d1) on the ck500i fall 1 ns later. The retime bench assumed 700 ps of flop delay at ss, and a sweep of it lost 14 of 88 bits at 0.84 ns, while the synthesised nibble flop alone takes 0.80 to 0.86 ns at the 1.60 V ss libraries before any clock tree or route. With that budget in the SDC the nibble ports missed setup by 0.26 ns.
     - blocks the flow's setup_slack row, risks the bit order
     - Each pair is launched a ck250 half-period before ser4to2 selects it: byte bits 1:0 and 5:4 on nibble[3:2] from the ck250 fall, bits 3:2 and 7:6 on nibble[1:0] from the rise, so every pair has 3 ns to the masters and 1 ns of hold. The data leaves 2 UI later against the LP and HS controls, which takes 2 ns from T_HS-TRAIL and adds 2 ns to prepare plus zero. The SDC times nibble[3:2] against the ck250 rise and nibble[1:0] against the fall from one ``nibble_budget_ns`` line (2.00 ns), which the retime bench reads and applies at the slow process.
     - ``tests/rtl/tb_serializer.sv`` checks each port's launch edge, the 3 ns before each capture, the bit order and reset on each ck250 edge, with slips ``serializer_rise_pair_on_fall`` and ``serializer_pairs_swapped``. The retime bench at ss kept every bit in order up to 2.70 ns and lost 24 of 88 at 2.80 ns. ``make logic-timing`` gives the nibble ports 1.038 ns of setup slack at ss_n40C_1v60. The lane's trail and prepare plus zero: in CI's run of commit b00e795 the lane read T_HS-TRAIL at 73.3, 66.6 and 73.5 ns at tt, ss and ff against 64 ns, and prepare plus HS-zero at 167.6, 164.2 and 169.8 ns against 155 ns, with no bit error.
   * - RV-5
     - The model's clock at the receiver carried about a third of its duty error. It was sliced at its own mean instead of 0 V, and its two-period grid left out the next period's launches. With a -28.4 ps fall skew the model gave -11.8 ps of high-time error against -31.9 ps from a direct superposition, and at tt it read -15.5 ps where the superposition gives +7.2 ps.
     - moves the clock_delay pick and the model-to-lane comparison
     - The clock wave is built from the clock step's settled low level, one pulse a period over 2000 periods, and sliced at 0 V. The model prints ``clock_duty_error_ps`` at the code in use. See the model note, section on the clock at the receiver.
     - ``tests/test_model_budget.py`` against a direct superposition with a ±28.4 ps fall skew, slip ``clock_half_mean``. The model at tt (``signoff sim``, model bench of commit 9f71854) still picks code 7. ``lane_report --model`` now folds the model's own data over the lane's PRBS bits and prints its clock from the same centre as the lane's (``tests/test_clock_compare.py``, slips ``clock_compare_swapped_edges`` and ``clock_compare_error_sign``). In CI's run of commit b00e795 the model's clock lies -2.5, +4.9 and -3.6 ps from the middle of the lane's range at tt, ss and ff, where the earlier comparison, from the model's worst-case eye centre, read a gap of 13 to 36 ps. The planted fault of the pre-driver leaves the modelled clock between 0 and +99 mV, so it never crosses 0 V. The model then takes the eye as the worst over every sampling instant instead of stopping (``test_eye_without_a_clock_is_the_worst_instant``, slip ``clock_missing_best_instant``). The same fault leaves the data step without swing, and since commit 067fb26 fall_delay times no edge of such a step (``test_fall_delay_of_a_step_without_swing_is_zero``). CI's run of commit b00e795 stopped on it at tt and so missed the fault. With the fix the fault's model runs printed -316, -297 and -338 mV at tt, ss and ff (``signoff run --only faults``, stopped before its reference run ended), and CI's run of commit e597899 caught the fault, with -315.4, -296.8 and -337.5 mV.
   * - RV-6
     - The model opened its eye wherever top minus bottom was positive, with no 0 V level, averaged each boundary's rising and falling launch, and cut its sampling offsets at ±0.5 UI, so its width and timing margin read high.
     - flatters model_eye_width and the timing margin
     - The eye is open only where min(top, -bottom) > 0, every boundary is launched at its own direction's time with the worst pattern found by a two-state search bit by bit, and the offsets run ±1 UI. Taking the worse cursor bit by bit was tried and is not a bound (95.4 mV against 95.0 mV at tt).
     - ``tests/test_model_budget.py`` with closed-form single-pole steps whose falls lead or lag by 33 ps, checked against all 256 patterns of a short history. Slips ``eye_no_threshold``, ``eye_symmetric_launch`` and ``eye_half_ui_offsets``. Width at tt 0.787 to 0.776 UI, timing margin 0.576 to 0.565 UI (model bench of commit 9f71854).
   * - RV-7
     - No test of the model's own figures caught a factor of 2. Four slips applied together (ripple closure doubled, supply timing doubled, half the clock's mean subtracted, the model's eye error halved) left all 123 tests of ``test_model_budget.py`` and ``test_measure.py`` passing.
     - lets a wrong model figure land
     - Known-answer tests of the ripple closure, supply_timing, build, step_responses, read_path, read_rails, payload_ripple and ``lane_report --model`` (8 mV of vddhs ripple on 0.4 V closes the height by exactly 1%, a model 10% above the lane prints +10.0). They found that a step deck with its pair swapped still built a model, and fall_delay now fails on it.
     - ``tests/test_model_figures.py``, ``tests/test_lane_report.py`` and ``tests/test_model_step_polarity.py``, with 14 slips listed in the design note Model figure tests.
   * - RV-8
     - The drawn driver's straps were metal4 alone, fed from the left edge only, with one cut a level at each leg, and the pull-down legs' vss reached its port through a 1.6 um metal3 strip about 70 um long. No simulation and no replica saw that resistance. Measured on the GDS with the legs of code 12 and the enables drawing equal shares, it was 1.75 ohm in series with the pull-up half and 4.15 ohm with the pull-down half, so the simulated 50.28 and 50.37 ohm at tt were about 52.0 and 54.5 ohm in silicon.
     - risks driver_impedance in silicon
     - Pad, vddhs and the pull-down legs' vss run on metal4 with metal5 over it along the whole row, each with a pin at both ends, and every leg and every unit's pad strip reach the straps through stacks of several cuts a level. The figure holds with both ends of each strap joined by the wiring above the cell, which the lane's floorplan must provide (from the left end alone 0.52 and 0.53 ohm). See the design note Drawn sst_driver, section Straps.
     - ``driver_straps`` in ``signoff/sst_driver.toml``: KLayout's resistance extractor on the GDS with the kit's sheet and cut resistances, rows ``pull_up_straps`` and ``pull_down_straps`` at most 0.5 ohm at tt. 0.208 and 0.224 ohm on commit c5b7eb2, against 1.752 and 4.151 ohm on the first drawing. ``tests/test_straps.py`` holds the network solve and the GDS reader to known ladders.
   * - RV-9
     - The LP pull-up (pfet_01v8, 50 um) has its gate pulled only to vss, so its drive is vddlp. At ss, -40 C and vddlp 1.14 V its threshold of 0.95 V leaves 0.19 V of overdrive. The LP edge bench there gave a rise of 53.4 ns into 30 pF against 10 to 25 ns, and T_HS-EXIT of 74.2 ns with the data lane's reset EXIT of 12 (98.6 ns on the clock lane with 15) against 100 ns.
     - misses the LP edge budget and T_HS-EXIT when slow and cold
     - The pull-up is a pfet_01v8_lvt of 40/0.35 um with a 36 ohm poly leg in its own drain, which keeps it above 110 ohm at ff without slowing the fall, and the gate ramp and pull-down are unchanged. Both sequencers reset EXIT to 13 byte clocks, and the register block's floor on DATA_EXIT and CLOCK_EXIT is 13, taken from the worst exit of the LP edge bench (110.6 ns at ss_rc_low, where 12 gives 102.6 ns). The clock lane's exit is now measured at its own pins, which closes the earlier open reset of 15 (design note LP pull-up gate drive when slow, cold and low).
     - The ``lp_edges`` bench (all four LP drivers from one lp_bias into 30 pF and tx_pad, both sequencers in d_cosim, schematic) with rows for the rise and fall (10 to 25 ns), the output resistance (at least 110 ohm) and T_HS-EXIT of each lane (at least 100 ns) at tt, ss and ff, and in ``make crossed``. On commit 91939e6 at tt, ss, ff and the eight crossed corners: rise 12.9 to 21.7 ns (21.7 at ss_cold), fall 13.8 to 22.6 ns, at least 129.4 ohm, T_HS-EXIT at least 110.6 ns. ``tests/test_lp_edges.py`` holds the edge and exit measurements to known answers. ``tests/rtl`` checks the new reset values and floors.
   * - RV-10
     - At vdd 1.89 V with vddhs 0.38 V, both inside their ranges, the rail check's taps were 95.0 mV (vddhs/4) against 89.2 mV (the vdd tap). The tap's bottom resistor was one 1 by 40 um poly, and a DC Monte Carlo of cal_replica put the margin's spread at 1.67 mV at 1 sigma. With the comparator's offset about 1.3% of parts would reject a good rail, and a failed calibration keeps code 12, about 66 ohm at ss.
     - risks driver_calibration_fail and driver_impedance
     - The vdd tap is built from the reference divider's 8 by 160 um unit, 10.5 units over half a unit (about vdd/22), and a PMOS switches the string on in the rail check step only, so vdd no longer carries its 42 uA outside it. A good rail now has 10.4 mV at the comparator with a spread of 0.36 mV at 1 sigma. The pass point is vddhs 0.306 V at vdd 1.71 V to 0.339 V at 1.89 V, below the 0.35 V of the plan, because a tap of vdd moves by 10% over the vdd range and no ratio gives both 0.35 V at vdd 1.71 V and the margin at 1.89 V. See the design note Rail check tap mismatch.
     - ``make crossed-supplies`` (outside CI): the driver bench at ss_vdd_high_hs_low and ff_vdd_high_hs_low with 10 mismatch samples on commit 1c745d8 passed every rail check with 10.05 to 11.13 mV of margin, raised the fail flag on every low-rail calibration and put every half within 48.39 to 52.02 ohm (design note Crossed corners, section Supplies moved apart).
   * - RV-11
     - With the extracted driver the lane's energy rose from 6.80 to 10.00 pJ per PRBS bit at tt (stretch goal 10) and its LP-11 power from 4.69 to 6.52 mW, because the drawn gate-drive nets carry about 0.8 pF a pin more than the estimates and the clock lane switches them at 1 Gb/s.
     - misses energy_stretch
     - up and down enter from the middle of the row and band A's tracks sit further from the vdd track. The finding's cause was only partly right: the long group tracks carry about 31 fF of the 242 fF of NAND-output wiring a half, and most of the rest lies inside each unit, about 3.5 fF a unit, mostly to vdd. Joining the NAND output in every unit raised it to 263 fF and was taken out again (design note Gate-drive joins in every unit). The rail check's tap, which drew 42 uA from vdd all the time, is now switched (RV-10). The lane bench prints the energy by rail and by lane.
     - ``signoff sim signoff/sirdo.toml lane --corner tt`` on commit c5b7eb2: 9.97 pJ per PRBS bit and 6.48 mW in LP-11, every lane row met. CI's run of commit 913b902 gave 9.97, 10.63 and 9.56 pJ per PRBS bit at tt, ss and ff.
   * - RV-12
     - The handover bench took its driver codes from the DC pick while the lane takes impedance_calibration's, and its steps rose from 22 to 26% at entry and 9 to 15% at exit with the schematic driver to 23 to 29% and 14 to 20% with the extracted one, with no cause found.
     - risks the handover rows
     - The bench takes its codes from the lane's own calibration step (impedance_calibration in Icarus on the transistor replica's table). They equal the DC pick's at every corner run. The rise comes from the numerators: the drawn gate-drive wiring makes the driver's legs switch 68 to 115 ps later at HS-0 and 63 to 109 ps later at the release, while the handover load, a schematic, moves by 7 ps at most. The load therefore lets go further ahead of the driver at HS-0 and overlaps it longer at the release. No circuit was changed, because one delay of the load's enables cannot serve both edges (design note Handover steps with the extracted driver).
     - ``signoff sim signoff/sirdo.toml handover`` at tt, ss and ff on commit b4ee438 (layout of commit f1773e8): codes 12/12, 25/24 and 3/3, steps 26.6/14.0, 23.4/20.1 and 29.1/16.1%, with the schematic driver 24.2/9.0, 21.7/13.1 and 26.0/14.5%, the plain driver's steps within 2.2% of each other. With the gate-drive capacitors taken out of the extracted netlist the steps fall to 23.0/8.1, 21.0/12.9 and 25.0/13.9% (scratch runs, not kept).
   * - RV-13
     - Every locked corner moves vdd and vddhs the same way, so vdd high against vddhs low, which sets the rail check's least margin, and vdd low against vddhs high were never run.
     - leaves the rail check and the handover unseen at allowed supplies
     - Four crossed corners move them apart: ss at 85 C and ff at -40 C, each with vdd 1.89 V and vddhs 0.38 V and with vdd 1.71 V and vddhs 0.42 V (vddlp 1.2 V). ``make crossed-supplies`` runs the driver bench (10 samples) and the handover bench at them, outside CI.
     - Driver bench on commit 1c745d8, 10 samples at each corner: every calibration passed, 48.39 to 52.02 ohm, rail margin 10.05 to 29.38 mV. Handover bench on commit b4ee438: every row met, entry 23.0 to 30.2%, exit 13.6 to 20.1%, load -13.6 to +2.6%, ramps at least 20.9 ns (datasheet, section Crossed corners).

Bench checks
~~~~~~~~~~~~

Work on the LP edge bench found one fault in the benches' shared code while the findings above were repaired.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - TB-1
     - The benches' ngspice log check ended its ``Error|ERROR`` pattern with ``\b``, which in Tcl's regular expressions is a backspace, so no ``Error:`` line of ngspice ever failed a bench. With the pattern fixed, the clock entry bench failed at tt, ss and ff on 21, 23 and 19 d_cosim time reversals, where ngspice stepped back by up to 89 ps past an event that Icarus had already taken, on the byte clock edges that switch LP-01, LP-00, the drive groups and clock_run.
     - hides simulator errors in every bench
     - The pattern ends in ``\y``, in its own ``bench::check_log``, which also fails on a missing or empty log. The clock entry bench moves the logic's byte clock late by the flop delay in the analog domain and gives the adc_bridge 1 ps, as the lane and the LP edge bench do, so the logic's outputs keep their timing against ck500 (design note ngspice error check of the benches).
     - ``tests/test_bench_env.py`` with a fake ngspice, slip ``log_check_backspace``. ``signoff sim signoff/sirdo.toml clock_entry`` at tt, ss and ff on commit 625cbe9: no error line, hold / setup 207 / 781, 280 / 651 and 160 / 819 ps. Every other bench at tt on that commit, and every log of CI's run of commit 913b902 but clock_entry's, holds no error line.

The same review found that model/budget.py and model/rails.py imported each other. The burst's launch times, payload bits and edges moved to model/burst.py, which both import, and ``tests/test_model_imports.py`` fails on an import circle in model/. model/ also holds the readers of bench output beside the link model. We left them there, because the model reads its own block decks through model.measure and model.responses, so a package of readers would still be imported by the model. The lane's eye plot now marks the clock's sampling instants and labels the eye at the clock's crossings beside the data-centred one.

Review of the logic's top
-------------------------

The logic and model changes of RV-1 to RV-7 were read again with the RTL of sirdo_logic, the top that synthesis and the flow build, and the Icarus benches were run on it. Two findings came from that reading, a third from the fix of the second, and three more from the routed design (FL-1 to FL-3, design note Routed logic through the stock flow).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - RV-14
     - No bench or test instantiated sirdo_logic. The logic bench, ``tests/rtl`` and the lane's wrapper each wired register_block, the sequencers, impedance_calibration and the drive steppers themselves, so the interconnect that is synthesised and routed was never simulated, and RV-15 lay in it.
     - hides faults of the top
     - The reset test, the register cases and the logic bench's calibration, drift and code cases drive sirdo_logic through its own ports only (register bus, decision from the behavioural replica, byte interface). ``tests/rtl/tb_lane_wrapper.sv`` ties the lane's wrapper to the calibrated top. ``benches/logic.tcl --netlist`` runs the same benches on a netlist of the kit's cells (design note Logic benches on sirdo_logic). Each other bench's wrapper has a test in ``tests/rtl`` against the top, which the logic bench runs (same note, section The other benches' wrappers).
     - The logic bench on commit bec5be4: 0 failures and 0 unknown outputs on the RTL and on the netlist of ``make logic-timing``. ``fault_logic`` is caught through the top's ports (12 failures in a patched copy). The wrapper equals the top at every one of 61 pins for 200 clocks through the burst and two exits with codes 3/3, 25/24 and 12/12, and a one-line scratch change to the top made 8 of 800 samples differ at each pair. The clock entry, LP edge, driver, retime and model wrappers are each held equal to sirdo_logic clock for clock by an Icarus test in ``tests/rtl``, with 0 of 1,290 samples differing on commit 84d2718, and a one-line scratch change to each wrapper made 10 to 106 samples differ. The LP edge wrapper is tied lane by lane, because its two lanes run in an order that the top never makes (its data lane does not wait for the clock lane's RUN), and the bench measures each lane's LP pins alone.
   * - RV-15
     - With a continuous clock lane, stepped drivers, CAL_CONTROL set and a replica crossing at code 19, clock_pu_code went from 12 to 19, all five bits, 470 ns after reset with clock_hs_en high, every group on and clock_run high, and again at each later commit, 12 times in HS over 6000 clocks; with a burst clock lane 8 times, at commits while the clock lane ran between two data bursts or was in T_CLK-POST. The loop commits in the data lane's LP-11, and both steppers passed the codes straight through (SR-3).
     - risks driver_impedance and the HS signal
     - Each drive_stepper holds its own codes and takes the committed ones only at a clock that ends in its own lane's LP-11. sirdo_logic decodes each lane's LP-11 from that lane's own outputs (design note Calibrated codes at the clock lane's drivers).
     - Four code cases of the logic bench on sirdo_logic (continuous and burst clock lane, stepped and plain drivers, the crossing moved after every commit over 6000 clocks) count 0 code changes in HS on commit bec5be4, against 12, 12, 8 and 10 on commit 6635c29. Planted fault ``fault_clock_codes`` (the clock lane's stepper on the data lane's LP-11) is caught by 11 checks.
   * - RV-15, continuous clock
     - With the fix as asked, a continuous clock lane, which went to HS on the first clock after reset, would never see LP-11 and would keep the reset code 12 until the next reset, where the lane's calibration picks 3/3 at ff and 25/24 at ss. The finding's consequence, that such a lane keeps the codes of its last LP, assumed an LP that it never had.
     - blocks driver_impedance on a continuous clock lane
     - A continuous clock lane starts in LP-11 like a burst lane, makes the normal entry on its first request and then stays in HS until reset, so it takes the codes of that LP-11. Software lets the first calibration end before the request. The lane's wrapper alone keeps the old start in HS (clock_sequencer's RUN_FROM_RESET, drive_stepper's reset codes), and the wrapper test above ties it to the top. The codes then do not follow temperature: 59.1 to 61.7 ohm at 85 C with codes found at -40 C, and 40.3 to 42.5 ohm at -40 C with codes found at 85 C (``make driver-drift``, tt, 10 samples, extracted driver, commit 6635c29), stated in the datasheet and kept in the pending list as ``continuous_clock_drift``.
     - ``tests/rtl/tb_sequencer.sv``: a continuous lane stays in LP-11 until a one-clock request, makes the entry of 7, 9, 1, 33 and 1 clocks and stays in RUN for 600 clocks with the request toggling. The logic bench's drift case keeps the clock lane on its entry codes from -40 to 85 C. The lane bench at tt on commit bec5be4 gave the figures of CI's run of commit 913b902 (eye 151.29 mV, 0.849 UI, 9.97 pJ per PRBS bit, T_HS-PREPARE 72.7 ns, T_HS-TRAIL 73.3 ns).
   * - FL-1
     - Routed, the reset's recovery at serializer_8to4's ck250 fall registers missed by 0.152 ns at both slow libraries: rst_n is timed 1.6 ns after the byte clock and those registers release on the ck250 fall 2 ns after it.
     - blocks setup_slack
     - A ck250 rise register releases the fall registers half a ck250 period before their first edge. Reset still asserts at once, and the registers hold the same zeros through the extra rise.
     - ``make rtl-test`` and the logic bench pass unchanged. The flow bench on commit bddfcd0 meets the recovery at every library.
   * - FL-2
     - ck125's tree (about 430 registers) arrives about 0.8 ns after ck250's at ss_n40C_1v60, and the byte's crossing into serializer_8to4 has 2 ns from the ck125 rise to the ck250 fall: -0.28 ns routed. Delaying ck250 would spend the 0.70 ns that the nibble budget leaves to its tree.
     - blocks setup_slack
     - ``flow/post_cts.tcl`` moves the eight byte_out registers onto a short branch from the ck125 port, sized after a first repair while the crossing keeps 0.3 ns more slack than the paths into them, which the later repairs shorten.
     - Flow bench on commit bddfcd0 (one core): worst setup +0.185 ns at ss_n40C_1v60, +0.237 at ss_100C_1v60, +1.390 at ff_n40C_1v95.
   * - FL-3
     - Mapped by Yosys onto the platform's tt library, the register read path kept four-high stacks (a2111oi_1, a311oi_1) with 0.9 to 1.0 ns slews at -40 C and 1.60 V, and read_data missed by 0.184 ns after the resizer.
     - blocks setup_slack
     - ``flow/run.sh`` gives the slow library as LIB_FILES on the make command line, since the platform's setting overrides a design configuration. Every later step reads the slow and fast libraries through CORNERS.
     - The read path meets with 0.25 ns or more at ss_n40C_1v60 in runs 5 to 7 of the design note.

Review of the trained lane, the handover bench and the rails
------------------------------------------------------------

The trained lane was read again with the model's margin at each clock_delay code, CI's logs of the handover bench were compared between runs, and the slice was checked for the rail protection that an integrator needs (RC-1).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - RV-16
     - The handover bench at ss stopped once on "Timestep too small" at 195.1 ns (``load_pd_b0_src``), and the same deck ran to its end alone. Magic's extraction order is not fixed: four runs of ``make layout`` on commit 174ecd5 gave four netlists of the driver, with the same devices and capacitors in other orders and one to three sums differing in their last digit.
     - voids the handover rows at random
     - The layout flow sorts the ``cap`` lines of every ``.ext`` file before ext2spice and the netlist's capacitors after it. The stop came from tx_pad's ESD diodes. The kit's default ``rs_int`` left each diode an inner node behind about 1e-11 ohm, whose rounding error reached the pins as microamperes that changed from point to point, so Newton failed at random while the pins rose to LP-11, and the capacitor order only moved the rounding. Both diodes take ``rs_int`` = 0, as the kit's own ESD diodes do (design note Extraction order and the handover bench's stop).
     - ``tests/test_layout_extraction.py`` extracts twice and requires equal bytes (it failed 3 times in 3 on the flow of commit 174ecd5). ``tests/test_tx_pad.py`` requires under 1 nA into a pad at rest (1.5 to 28 uA before). ``signoff sim signoff/sirdo.toml handover`` at tt, ss and ff on commit f1b0ea5: every row met, steps 26.7 / 14.7, 23.6 / 20.4 and 29.1 / 15.2%, and the deck with the technique rejected 50, 46 and 52 points against 1,929, 91 and 142, with no step under 5 ps after 146 ns against 0.047, 0.78 and 0.24 ps.
   * - RV-17
     - The model picked clock_delay code 7, the last of the range, at tt, ss and ff, and its worst-case margin still rose through code 7 (286 to 391 ps over codes 0 to 7 at tt), so training had no room to follow the eye. The data lane's two clock_delay instances were fixed at code 4, chosen before the model existed, and the worst-case eye's centre lies about three codes later than equal delays in both lanes. Extended beyond code 7 with the fitted step, the margin peaks near code 7.1 at tt, 6.7 at ss and 7.5 at ff.
     - risks clock_offset
     - Both of the data lane's clock_delay instances are tied at code 1, which takes about three codes off the data lane's clocks and keeps the two paths the same cell. The model's path deck reads that code from data_lane and runs the clock lane's delay at it as the reference, and stops on two different codes or a pin off the rails (design note Range of clock_delay).
     - The model bench of commit 70f37af picks code 4 at tt, ss and ff, with margins of 334 to 391 ps at tt, 322 to 376 at ss and 340 to 387 at ff, falling on both sides of the pick, so three codes lie above it and four below. The register's reset code 4 equals the pick. The lane bench at that pick (commit 70f37af, extracted driver) meets every row at the three corners: 0 errors in 176 bits, eye 151.3, 145.5 and 159.3 mV, width 0.850, 0.843 and 0.856 UI, clock offsets 9.6 to 38.7 ps, duty error -4.9 to 9.3 ps and 9.91 pJ/bit at tt. ``tests/test_model_decks.py`` and ``test_clock_pick_counts_from_the_reference_code``.
   * - RC-1
     - The slice had no ESD clamp on any rail. tx_pad had two small junction diodes (36 and 40 um perimeter) with no stated current, and the LP driver's drains sat on the pad behind 48 ohm.
     - blocks integration
     - An RC-triggered ``rail_clamp`` on each of vdd, vddlp and vddhs in ``sirdo_tx``, and the kit's ESD diode cells in tx_pad, sized for 2 kV HBM within the 200 fF pad budget (design note Rail clamps and pad diodes).
     - The ``clamp`` bench at tt, ss and ff on commit 8cf81f5: pad capacitance 152 to 191 fF, shunt current under 1 uA through the rail edges, leakage at 85 C at most 0.019 pJ/bit, junction and MIM margins of at least 5.2 and 3.2 V in every zap. The gate oxide margin to 1.95 V is -1.78 to -1.84 V and stands in the pending list as ``sirdo:spec:clamp_hbm_oxide`` with its analysis.
