Sirdo datasheet
===============

Sirdo is a D-PHY-style dual-mode transmitter slice in SKY130 at 1.8 V. A data lane sends 1.0 Gb/s beside a forwarded 500 MHz DDR clock lane. Each lane's two pins carry LP states from the 1.2 V rail and a 200 mV differential HS burst from the 0.4 V rail. The HS driver is a segmented NMOS-over-NMOS source-series-terminated driver with res_generic_po legs, an always-on base of 64% of the nominal conductance and a 5-bit binary trim.

Every figure below names the run that made it. One block is drawn, the segmented driver with its last pre-driver stage (section Drawn driver). Every bench that includes it (lane, model, driver, clock path, clock entry, handover) simulates its extraction, and those figures are marked "extracted driver". The other blocks are their schematics (kit models, junction areas and estimated wire loads), and figures of benches without the driver are marked "schematic". Channel figures come from the Python channel model, and budget figures from the peak-distortion model.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd / vddlp / vddhs
     - temperature
     - resistors and capacitors
   * - tt
     - tt
     - 1.80 / 1.20 / 0.40 V
     - 25 C
     - typical
   * - ss
     - ss
     - 1.71 / 1.14 / 0.38 V
     - 85 C
     - high
   * - ff
     - ff
     - 1.89 / 1.26 / 0.42 V
     - -40 C
     - low

Pins and ports
--------------

The slice has two views. ``sirdo_tx`` (``circuits/sirdo_tx.sp``) is the analog top with the pins, rails and the logic-level controls. ``sirdo_logic`` (``rtl/sirdo_logic.sv``) is the synthesisable logic that drives those controls, on the byte clock ck125 and, for the serializer, ck250. The calibration's replica and comparator (``cal_replica``, ``cal_comparator``) sit beside the data lane and reach the logic through ``strobe``, ``step``, the trial codes and ``decision``. Logic-level inputs of ``sirdo_tx`` are 1.8 V CMOS on vdd.

.. list-table:: sirdo_tx
   :header-rows: 1

   * - port
     - direction
     - level
     - function
   * - dp, dn
     - out
     - LP 0 / 1.2 V, HS 0.1 to 0.3 V
     - data lane pins, 200 fF of pad and ESD each
   * - cp, cn
     - out
     - as dp, dn
     - clock lane pins
   * - d3 to d0
     - in
     - vdd
     - nibble from serializer_8to4, d0 leaves first
   * - ck250, ck500i, ck500q
     - in
     - vdd
     - serializer and mux clocks, ck500q 90 degrees after ck500i
   * - hs_en_d, lp_dp, lp_dn, lp_oe_d
     - in
     - vdd
     - data lane HS enable and LP state
   * - group_en_d2 to group_en_d0, load_en_d
     - in
     - vdd
     - data lane driver groups and handover load
   * - pu_code_d4 to 0, pd_code_d4 to 0
     - in
     - vdd
     - data lane driver codes, gated by the drive stepper
   * - load_pu_b_d4 to 0, load_pd_b_d4 to 0
     - in
     - vdd
     - data lane handover load codes, active low
   * - clock_run, hs_en_c, lp_cp, lp_cn, lp_oe_c
     - in
     - vdd
     - clock lane run, HS enable and LP state
   * - group_en_c2 to 0, load_en_c, pu_code_c, pd_code_c, load_pu_b_c, load_pd_b_c
     - in
     - vdd
     - clock lane groups, load and codes, as for the data lane
   * - dly_code2 to dly_code0
     - in
     - vdd
     - clock lane clock_delay code (register CLOCK_DELAY)
   * - iref
     - in
     - 20 uA into the pin
     - reference current of the LP slew bias
   * - vdd
     - supply
     - 1.8 V +-5%
     - logic, clocks, pre-drivers, gate drive
   * - vddlp
     - supply
     - 1.2 V +-5%
     - LP drivers
   * - vddhs
     - supply
     - 0.4 V +-5%
     - HS drivers and handover loads
   * - vss
     - supply
     - 0 V
     - ground of every block

.. list-table:: calibration pins
   :header-rows: 1

   * - port
     - direction
     - function
   * - zq_pd
     - analog
     - external 600 ohm (0.1%) to vddhs, the pull-down replica's reference
   * - zq_pu
     - analog
     - external 600 ohm (0.1%) to vss, the pull-up replica's reference
   * - strobe, step[1:0], trial_pu_code[4:0], trial_pd_code[4:0]
     - from the logic
     - comparator clock, calibration step, replica codes of the search
   * - decision
     - to the logic
     - comparator output

Both resistors are needed. With zq_pu open every calibration fails and keeps its codes.

.. list-table:: sirdo_logic
   :header-rows: 1

   * - port
     - direction
     - function
   * - ck125, ck250, rst_n
     - in
     - byte clock, serializer clock, reset (active low)
   * - continuous, stepping
     - in
     - static mode pins, changed only in reset: continuous clock lane, stepped handover
   * - address[4:0], write_data[7:0], write, read_data[7:0]
     - bus
     - register bus on ck125 (section Registers)
   * - tx_request, tx_valid, tx_byte[7:0], tx_ready, prbs_enable
     - bytes
     - burst request and payload, or the PRBS7 generator as payload
   * - check_en, check_byte[7:0], prbs_locked, bits_checked[15:0], error_count[15:0]
     - checker
     - PRBS7 checker. check_en marks the received bytes to take in. The checker locks on the first marked byte whose bits follow from the seven bits before it, and checks every marked byte from there until reset.
   * - decision, strobe, step[1:0], trial_pu_code[4:0], trial_pd_code[4:0]
     - calibration
     - to and from the replica and comparator
   * - nibble[3:0], data_*, clock_*, clock_delay[2:0]
     - out
     - the controls of sirdo_tx, one to one

Modes
-----

Each lane idles in LP-11. A data burst is LP-01, LP-00, HS-0 (HS-zero), the sync byte 0xB8, the payload, the trail and LP-11 again, with every interval set by a register in byte clocks (section Registers) and measured at the pins in section Pin intervals. The clock lane enters HS before the data lane (T_CLK-PRE) and leaves after it (T_CLK-POST). With ``continuous`` low the clock lane makes its own LP entry and exit around every burst. With ``continuous`` high it enters once, on the first request after reset, and stays in HS (section Calibration in use).

With ``stepping`` high the driver's segments turn on in three groups over HS-zero while the handover load lets go of matching groups, and the reverse at exit (section Handover). With ``stepping`` low every group turns on together and no load is used.

The calibration runs in each LP-11 long enough for it, while CAL_CONTROL bit 0 is set, and each lane takes the new codes only in its own LP-11.

Lane
----

The lane run carries LP-11, LP-01, LP-00, HS-zero, the sync byte, 18 bytes of PRBS7, 16 ones and 16 zeros, the trail and LP-11 through the package, the 20 cm flex channel and the receiver model. Both lanes and every block of the data path are transistors. The sequencers, drive steppers, PRBS7 and serializer_8to4 are the RTL, co-simulated in ngspice through the wrapper ``benches/lane_logic.sv``. It starts the continuous clock lane in HS with the bench's codes, as sirdo_logic's continuous clock lane runs after its entry, which spares the deck about 400 ns, and ``tests/rtl/tb_lane_wrapper.sv`` holds it equal to sirdo_logic at every output that the transistors see, clock for clock through the burst, with the top calibrated to the same codes. The driver codes are those that impedance_calibration finds in Icarus on the transistor replica's table at the corner, and the clock lane's clock_delay is at the model's pick. The eye is measured over the 144 PRBS7 bits only, so no error rate is claimed from it. ngspice's devices are silent in transient, so these runs hold no random noise or jitter.

The lane deck runs on ngspice's default solver with a 1e12 ohm shunt on every node, a 15 ps maximum step, ``xtrtol=10`` and bench clocks with tanh-shaped edges. The kit's body network is off in this deck: each of its 903 transistors gets rbodymod = 0 as an instance parameter, which takes the deck from 6,673 to 3,964 equations at tt, and the bench reads the setting back from ngspice after the run. This is a simulation setting of the lane deck alone. Every block bench and the model's block decks keep the kit's full model. Against the same deck with the body network, run side by side at tt and ff, every bit was decided alike at all 623 clock crossings, the clock offsets and duty errors moved by 0.4 ps at most, the model's eye error by 0.08 points, every other figure of the table below by 0.7% at most, and the receiver's clock crossings through HS by 1.3 ps at most. At ss the deck with the body network did not finish within the bench's 110 minutes beside the other runs. Against CI's run of commit 44d6e84 as this datasheet printed it, every ss figure agreed to its last printed digit except the clock offsets and duty errors, which moved by 0.7 ps at most, and the model's eye error, 0.6 against 0.4% (design note Lane run time).

Figures from the lane bench in ``make release`` on commit 70f3a73 (extracted driver, rail clamps and the kit's ESD cells on the pads, data lane clock_delay at code 1, body network off), with the data lane's trail at 9 byte clocks. The lane figures of CI's run of commit 913b902, before the clamps and the new range of clock_delay, differed from these by 0.5 mV of eye height and 0.07 pJ/bit at most. The eye height is the lowest one less the highest zero at the forwarded clock's crossings, and the width is the window around the clock that no data crossing enters. Clock offsets are the earliest and latest edge against the centred eye. Each energy figure counts both lanes, the clock buffers and the idle LP drivers on all three rails. The energy row of the specification is the PRBS figure. The whole burst holds the LP entry and exit, the handover load's ramps, the sync, the slow pattern and the trail as well, and the clock lane runs HS through all of it.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - bit errors / bits checked
     - 0 / at least 127
     - 0 / 176
     - 0 / 176
     - 0 / 176
   * - far-end amplitude, slow pattern, ones and zeros (mV)
     - 140 to 270
     - 171.5, 169.6
     - 163.6, 160.9
     - 180.5, 179.5
   * - HS common mode (mV)
     - 170 to 230
     - 202.1, 201.9
     - 192.8, 192.7
     - 212.1, 212.0
   * - eye height at the clock's crossings, both edges (mV)
     - at least 70
     - 151.5
     - 145.6
     - 159.0
   * - eye height at rising, falling clock edges alone (mV)
     - 
     - 171.1, 176.5
     - 164.6, 169.0
     - 179.2, 185.5
   * - eye width against the clock (UI)
     - at least 0.6
     - 0.850
     - 0.844
     - 0.857
   * - eye height and width at the data's own centre (mV, UI)
     - 
     - 143.1, 0.851
     - 135.0, 0.845
     - 152.7, 0.857
   * - clock edge from eye centre, rising (ps)
     - -100 to 100
     - 17.5, 25.5
     - 28.0, 38.1
     - 9.9, 16.4
   * - clock edge from eye centre, falling (ps)
     - -100 to 100
     - 20.7, 28.4
     - 28.0, 38.2
     - 15.0, 21.9
   * - clock duty error at the receiver pins, least and most (ps)
     - -15 to 15
     - -0.7, 7.4
     - -4.8, 5.0
     - 1.1, 9.2
   * - vddhs ripple, LP-01 command to 10 ns after LP-11 (mV)
     - at most 40
     - 9.8
     - 10.7
     - 10.0
   * - vddhs ripple over the PRBS bits (mV)
     - 
     - 9.8
     - 10.0
     - 9.7
   * - vdd ripple below 700 MHz, whole burst (mV)
     - at most 15 (own)
     - 10.7
     - 11.0
     - 10.9
   * - energy over the PRBS bits, per PRBS bit (pJ)
     - at most 20 at tt (stretch 10)
     - 9.90
     - 10.56
     - 9.50
   * - energy of the whole burst, LP-01 command to LP-11 (nJ)
     - 
     - 4.34
     - 4.62
     - 4.19
   * - the same per payload bit (pJ)
     - 
     - 24.7
     - 26.2
     - 23.8
   * - power in LP-11 before the burst (mW)
     - 
     - 6.34
     - 6.71
     - 6.19
   * - energy over the PRBS bits on vdd / vddlp / vddhs (pJ/bit)
     - 
     - 8.48 / -0.00 / 1.43
     - 9.27 / -0.00 / 1.29
     - 7.95 / -0.00 / 1.56
   * - energy over the PRBS bits, data lane / clock lane / LP bias and decoupling / rail clamps (pJ/bit)
     - 
     - 3.57 / 6.27 / 0.07 / -0.000
     - 3.75 / 6.75 / 0.06 / 0.000
     - 3.48 / 5.96 / 0.07 / -0.000
   * - power in LP-11, data lane / clock lane (mW)
     - 
     - 0.69 / 5.61
     - 0.60 / 6.11
     - 0.78 / 5.34
   * - die vss against board ground, start / LP entry / HS turn-on / payload / exit (mV peak to peak)
     - 
     - 59 / 12 / 61 / 12 / 63
     - 90 / 12 / 95 / 10 / 95
     - 43 / 15 / 43 / 16 / 61
   * - model eye over the same bits, against the transistors (%)
     - -20 to 20
     - 1.0
     - 0.7
     - 1.2
   * - model clock against the lane's from the same centre, worse edge (ps)
     - 
     - +3.6
     - +5.4
     - -4.2
   * - driver codes, pull-up / pull-down
     - 
     - 12 / 12
     - 25 / 24
     - 3 / 3
   * - clock lane clock_delay code, from the model
     - 
     - 4
     - 4
     - 4

The clock reaches the receiver 9 to 38 ps after the centre of the eye folded at the data's own centre. The model, folded the same way over the same bits at the same code, puts its clock within 4.2 ps of the middle of the lane's range at every corner (the row above, positive when the model's clock is later). Both are late against the folded centre because the model picks the code with the most worst-case margin, and the worst-case eye's centre lies after the folded one. The offsets are within their limit. Code 7 was the last of the range, so the data lane's clock_delay now runs at code 1 instead of 4, and the model picks code 4 at every corner. The lane bench at that pick (``signoff sim`` at commit 70f37af) meets every row, with the eye within 0.3 mV, the clock offsets within 3.3 ps and the energy within 0.8% of the table above (design note Range of clock_delay).

The drawn driver came in with commit 44d6e84. In CI's run of that commit, against CI's run of commit c2fd9b3, where the driver was its schematic with estimated wire loads, the eye heights moved by 0.2 to 0.4% and the widths by 0.4% at most. The energy rose from 6.80, 7.06 and 6.66 to 10.00, 10.66 and 9.58 pJ per PRBS bit at tt, ss and ff, the power in LP-11, where the clock lane already runs, from 4.47 to 4.76 mW to 6.14 to 6.82 mW, and vdd ripple from 6.7 to 6.8 mV to 10.8 to 11.1 mV. The drawn driver's gate-drive nets carry about 0.8 pF more wiring a pin than the estimates, and they switch with the data (design note Drawn sst_driver). With the straps redrawn, up and down fed from the middle of the row, the rail check's tap switched off outside its step and the low-threshold LP pull-up, CI's run of commit 913b902 gives 9.97, 10.63 and 9.56 pJ per PRBS bit, so the energy row of 20 pJ/bit is met and its stretch goal of 10 pJ/bit is met at tt by 0.3%.

The energy by rail and by part comes from a 0 V source in each of sirdo_tx's instance supply pins, in a copy of sirdo_tx that the bench writes at run time (design note Lane energy by part and die ground bounce). The parts add up to the supplies within 1e-6%. The clock lane takes 63% of the PRBS energy at tt and 87% of the power in LP-11, where it runs HS alone, and 88% of its energy is drawn from vdd by its clock buffers, mux, pre-driver and the driver's gate drive. vddlp carries no energy over the PRBS bits, because every LP driver holds still.

Die vss moves against board ground by about 60 mV peak to peak at tt, and up to 95 mV at ss, at each mode change of the lane: the clock lane's start, the HS turn-on and the exit. Die vdd and vddhs move with it, so the rails against die vss move by 5 to 11 mV only (the ripple rows). The steps are 0.3 ns ringing events on the byte clock edges where the logic changes the drive groups, takes the last group off or releases the pins to LP. About 0.5 to 0.6 pC enters the die in each event through the control and code inputs, whose sources in the bench are the co-simulated logic on board ground through 100 ohm with 100 ps edges, and returns through the four supply leads (1 nH and 0.3 ohm each). The handover's own rail current steps reach the leads only as 1 to 2 mA within 2 ns. On a chip the logic sits on die vss and its edges do not cross the package, so these figures are an upper bound for the bench's package. They are not limited by a row. Through the payload die vss stays within 11 to 17 mV.

The eyes in ``eye_tt.png``, ``eye_ss.png`` and ``eye_ff.png`` are from the lanes of ``make release`` on commit 70f3a73, copied by ``make plots``. It marks the clock's rising and falling crossings and labels the eye at those crossings beside the eye folded at the data's own centre. ``make lane`` writes it anew from a sign-off simulation at tt.

Model
-----

The peak-distortion model (``model.rst``) builds the budget at each corner from block decks that the ``model`` bench runs at that corner. The figures are from the model bench in ``make release`` on commit 70f3a73 (block decks with the extracted driver, the data lane's clock_delay at code 1). Eye height and width are worst cases over any bit pattern at the forwarded clock's crossings, with each bit boundary launched at its own direction's time, the clock's crosstalk and the rail ripple included, and the eye open only where both its top and its bottom clear 0 V. The clock is built from its step responses over 2000 periods and sliced at 0 V. The timing margin is an estimate for an error rate of 1e-12 with 15 ps rms random jitter, counting every bit as a transition.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - eye height (mV)
     - at least 70
     - 102.7
     - 98.6
     - 107.4
   * - eye width (UI)
     - at least 0.6
     - 0.775
     - 0.757
     - 0.779
   * - timing margin at 1e-12 (UI)
     - at least 0.4 (stretch)
     - 0.564
     - 0.546
     - 0.568
   * - clock_delay code picked
     - 
     - 4
     - 4
     - 4
   * - clock against the worst-case eye's centre at that code (ps)
     - 
     - 0.1
     - 9.3
     - -5.0
   * - clock duty error at the receiver, high time less 1 ns (ps)
     - 
     - 7.4
     - 8.9
     - 13.0

The model picks code 4 at tt, ss and ff, with three codes above it and four below, and its margin falls on both sides of the pick (design note Range of clock_delay). With the data lane at code 4, in CI's run of commit 913b902, it picked code 7, the last, with the margin still rising there. The bathtub at tt is ``bathtub_tt.png``, drawn by the same run. Before the clock was sliced at 0 V and the eye taken at 0 V with direction-dependent launches (CI's run of commit 44d6e84), the model gave 105.3, 101.3 and 110.1 mV, 0.787, 0.784 and 0.794 UI and margins of 0.576, 0.573 and 0.583 UI (design review RV-5 and RV-6).

Pin intervals
-------------

Measured at the transmitter pins in the lane runs of the section Lane (``make release`` on commit 70f3a73, body network off), with LP edges taken at their 450 mV crossings and HS-0 at 100 mV. The first group of the stepped driver drives HS-0 below 100 mV, so HS-0 is seen from the second group, two byte clocks later, and T_HS-PREPARE is 16 ns longer than the sequencer's count alone would give. The register block's ceiling on DATA_PREPARE follows that (section Registers). serializer_8to4 launches each nibble pair half a ck250 period ahead of ser4to2 (section Retiming), so the data leaves the pins 2 ns later against the LP and HS controls than in runs before commit f1458f8: T_HS-TRAIL, which ends on HS disable, is 2 ns shorter and prepare plus HS-zero, which ends on the sync's first edge, 2 ns longer.

.. list-table::
   :header-rows: 1

   * - interval
     - minimum (maximum)
     - tt
     - ss
     - ff
   * - LP-01 (ns)
     - 50
     - 55.5
     - 55.1
     - 55.6
   * - T_HS-PREPARE (ns)
     - 44 (91)
     - 72.3
     - 67.9
     - 76.4
   * - prepare plus HS-zero (ns)
     - 155
     - 167.0
     - 162.9
     - 170.9
   * - T_HS-TRAIL, 9 trail clocks (ns)
     - 64
     - 73.3
     - 66.6
     - 73.5

The data lane's trail is 9 byte clocks (sequencer reset and register floor). With 8, CI's run of commit dca91b4 read T_HS-TRAIL at 67.3, 60.6 and 67.5 ns: the stepped driver's last trail clock runs without group 2, and at ss its level was read as the end of HS (design note Data lane trail with the stepped driver).

The clock lane's intervals come from the ``clock_entry`` bench, which runs the clock lane alone through entry and exit with clock_sequencer and its drive stepper in d_cosim, into lumped 50 ohm lines and the receiver model (``make release`` on commit 70f3a73, extracted driver). The logic's byte clock is the bench clock moved late by the flop delay in the analog domain, because delays in the co-simulation's bridges made ngspice step back past events that Icarus had taken (design review TB-1). The retimed clock_run edge is measured against the clock lane's own ck500, and its figures move by up to 40 ps between runs that differ only in their time points, so the hold at ff is closer to its limit than the bench resolves (``clock_retime_resolution`` in the pending list).

.. list-table::
   :header-rows: 1

   * - interval
     - minimum (maximum)
     - tt
     - ss
     - ff
   * - LP-01 (ns)
     - 50
     - 56.0
     - 56.0
     - 56.0
   * - T_CLK-PREPARE (ns)
     - 38 (95)
     - 63.5
     - 58.8
     - 67.6
   * - prepare plus HS-0 (ns)
     - 300
     - 314.4
     - 309.6
     - 318.5
   * - T_CLK-TRAIL (ns)
     - 60
     - 62.2
     - 62.2
     - 62.2
   * - retimed clock_run, hold / setup to the clock edge (ps)
     - at least 150
     - 205 / 765
     - 277 / 685
     - 161 / 803

LP edges and T_HS-EXIT come from the ``lp_edges`` bench: all four LP drivers from one lp_bias into 30 pF and tx_pad on every pin, with lane_sequencer and clock_sequencer in d_cosim at their reset timings (``signoff sim signoff/sirdo.toml lp_edges`` at tt, ss and ff on commit 5694d09, schematic, with the kit's ESD cells on the pads). The ESD cells removed a sawtooth of about 20 uA that the plain diodes put on the DC sweep of the pad, so the smallest output resistance rose from 139.4 to 202.6 ohm at tt (design note Rail clamps and pad diodes). Edges run 15 to 85% of vddlp, the output resistance is the smallest dV/dI of a half over the swing, and T_HS-EXIT runs from both pins above 880 mV after a burst to the P pin below 450 mV on the next LP-01. The bench has no HS driver, so each exit rise starts from 0 V rather than from the HS levels and its T_HS-EXIT is slightly short. The LP pull-up is a low-threshold PMOS, because a standard one rose in 53.4 ns at ss and -40 C with vddlp at 1.14 V (design review RV-9).

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - LP rise / fall, slowest pin (ns)
     - 10 to 25
     - 16.8 / 17.7
     - 21.5 / 22.2
     - 13.0 / 14.3
   * - LP output resistance, pull-up / pull-down (ohm)
     - at least 110
     - 251.2 / 202.6
     - 323.0 / 273.0
     - 192.1 / 147.8
   * - T_HS-EXIT with EXIT of 13 byte clocks, data lane / clock lane (ns)
     - at least 100
     - 116.5 / 116.4
     - 116.3 / 116.3
     - 115.9 / 115.8

Crossed corners
---------------

The locked corners pair slow transistors with hot, low supply and high resistors, and fast ones with cold, high supply and low resistors. Each block's shortest bench was also run once, outside CI, at four crossings that the specification's ranges allow (``benches/crossed_corners.toml``, ``make crossed``): slow and cold, fast and hot at low supply, and the passives against the transistors. Every locked corner also moves vdd and vddhs the same way, so four more corners move them apart (``make crossed-supplies``).

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd / vddlp / vddhs
     - temperature
     - resistors and capacitors
   * - ss_cold
     - ss
     - 1.71 / 1.14 / 0.38 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.71 / 1.14 / 0.38 V
     - 85 C
     - low
   * - ss_rc_low
     - ss
     - 1.71 / 1.14 / 0.38 V
     - 85 C
     - low
   * - ff_rc_high
     - ff
     - 1.89 / 1.26 / 0.42 V
     - -40 C
     - high
   * - ss_vdd_high_hs_low
     - ss
     - 1.89 / 1.20 / 0.38 V
     - 85 C
     - high
   * - ff_vdd_high_hs_low
     - ff
     - 1.89 / 1.20 / 0.38 V
     - -40 C
     - low
   * - ss_vdd_low_hs_high
     - ss
     - 1.71 / 1.20 / 0.42 V
     - 85 C
     - high
   * - ff_vdd_low_hs_high
     - ff
     - 1.71 / 1.20 / 0.42 V
     - -40 C
     - low

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - driver codes, pull-up / pull-down, nominal
     - 
     - 16 / 15
     - 11 / 11
     - 16 / 16
     - 10 / 10
   * - driver impedance after calibration, each half (ohm)
     - 43 to 57
     - 48.7 to 51.2 (10)
     - 48.2 to 51.1 (10)
     - 49.0 to 50.5 (2)
     - 49.8 to 50.5 (2)
   * - comparator offset, mean +- 3 sigma (mV)
     - -3 to 3
     - -1.12 to 2.12 (10)
     - -1.21 to 4.21 (10)
     - 0.3, 1.3 (2)
     - 0.3, 1.1 (2)
   * - comparator offset, mean (mV)
     - -1 to 1
     - 0.50
     - 1.50
     - 
     - 
   * - slowest comparator decision (ns)
     - at most 4 (own)
     - 5.94 (10)
     - 2.07 (10)
     - 2.64 (2)
     - 1.84 (2)
   * - retiming setup / hold slack, least (ps)
     - at least 150
     - 297 / 337
     - 665 / 250
     - 306 / 367
     - 739 / 192
   * - clock path duty error at the pins, nominal (ps)
     - -15 to 15
     - 5.8
     - -1.0
     - 1.3
     - 5.0
   * - clock path duty error, two mismatch samples (ps)
     - 
     - 0.6 to 17.0
     - -7.2 to 8.5
     - -6.9 to 15.9
     - 1.5 to 10.9
   * - handover entry / exit step, % of a plain driver's
     - at most 50
     - 24.7 / 10.7
     - 24.0 / 8.5
     - 24.9 / 12.1
     - 22.7 / 8.3
   * - handover load against the driver (%)
     - -20 to 20
     - -7.0
     - -0.7
     - -4.3
     - -1.7
   * - handover load ramp, on / off (ns)
     - at least 20
     - 33.1 / 36.8
     - 30.9 / 31.1
     - 34.0 / 35.3
     - 29.6 / 39.2
   * - model eye height / width (mV, UI)
     - at least 70 / 0.6
     - 101.5 / 0.788
     - 99.2 / 0.799
     - 101.0 / 0.790
     - 108.6 / 0.798
   * - model timing margin at 1e-12 (UI)
     - at least 0.4
     - 0.577
     - 0.588
     - 0.579
     - 0.587
   * - clock entry: LP-01, T_CLK-PREPARE, prepare plus zero, T_CLK-TRAIL (ns)
     - 50, 38 to 95, 300, 60
     - 56.0, 57.4, 308.2, 62.3
     - 56.0, 68.9, 320.0, 62.0
     - 56.0, 63.6, 314.4, 62.2
     - 56.0, 63.7, 314.5, 62.2
   * - clock entry: retimed clock_run hold / setup (ps)
     - at least 150
     - 276 / 663
     - 197 / 788
     - 279 / 682
     - 161 / 827
   * - LP rise / fall, slowest pin (ns)
     - 10 to 25
     - 21.7 / 17.8
     - 16.8 / 17.9
     - 20.7 / 20.9
     - 13.8 / 16.2
   * - LP output resistance, pull-up / pull-down (ohm)
     - at least 110
     - 163.0 / 197.1
     - 166.6 / 216.1
     - 176.6 / 241.2
     - 140.8 / 160.6
   * - T_HS-EXIT, data lane / clock lane (ns)
     - at least 100
     - 114.2 / 114.1
     - 111.4 / 111.4
     - 110.6 / 110.6
     - 121.0 / 121.0

The count of mismatch samples is in parentheses. The driver, comparator, retiming, clock path, handover and model figures are from ``make crossed`` without clock_entry on commit 3ca469f (nominal and two samples each), with the driver and comparator run again with 10 samples at ss_cold and ff_hot_low. The clock entry figures are from ``signoff sim benches/crossed_corners.toml clock_entry`` on commit 614c4d2 (nominal), and at ss_cold on commit b9e568f, with the low-threshold LP pull-up, where LP-11 is back by 687 ns. The LP edge figures are from ``signoff sim benches/crossed_corners.toml lp_edges`` on commit 1595abb (nominal). All on the schematic but the driver, which is extracted since commit 44d6e84. The model picked clock_delay code 7 at every crossing.

Every block works at every crossing. The comparator misses its offset rows at ff_hot_low and its decision time at ss_cold, although the driver bench still calibrates every sample within 48.2 to 51.2 ohm there. The forwarded clock's duty error stays within 6 ps in the nominal runs, but two mismatch samples reach 17.0 ps at ss_cold and 15.9 ps at ss_rc_low. One mismatch sample of the model bench at ss_cold did not finish within the bench's 15 minutes. These stand in the pending list, and the design note Crossed corners gives what failed and what was mended.

Supplies moved apart
~~~~~~~~~~~~~~~~~~~~

vdd high against vddhs low sets the rail check's least margin, and vdd low against vddhs high its largest. The driver figures are from ``signoff sim benches/crossed_corners.toml driver`` on commit 1c745d8 with 10 mismatch samples at each corner, the handover figures from the handover bench on commit b4ee438 and the LP figures from the LP edge bench on commit 1595abb, all nominal but the driver. The driver and handover benches simulate the extracted driver of the first drawing (layout of commit f1773e8). The rail margin is vddhs/4 less the vdd tap at the comparator's strobe in the rail check step, read from the driver bench's waveforms with a probe script that is not kept.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss_vdd_high_hs_low
     - ff_vdd_high_hs_low
     - ss_vdd_low_hs_high
     - ff_vdd_low_hs_high
   * - driver codes, pull-down / pull-up (10)
     - 1 to 30
     - 22 to 23 / 21 to 23
     - 2 to 4 / 2 to 3
     - 24 to 25 / 25 to 27
     - 3 to 4 / 4 to 5
   * - driver impedance after calibration, each half (ohm) (10)
     - 43 to 57
     - 48.39 to 50.88
     - 48.50 to 52.02
     - 49.04 to 50.93
     - 49.37 to 51.72
   * - rail check margin at the comparator (mV) (10)
     - 
     - 10.05 to 10.93
     - 10.25 to 11.13
     - 28.19 to 29.16
     - 28.40 to 29.38
   * - calibration fails, good rail / rail of 0.10 V (10)
     - 0 / every one
     - 0 / 10
     - 0 / 10
     - 0 / 10
     - 0 / 10
   * - handover entry / exit step, % of a plain driver's
     - at most 50
     - 23.9 / 17.6
     - 29.7 / 17.8
     - 23.0 / 20.1
     - 30.2 / 13.6
   * - handover load against the driver (%)
     - -20 to 20
     - -8.2
     - +2.5
     - -13.6
     - +2.6
   * - handover load ramp, on / off (ns)
     - at least 20
     - 38.1 / 51.6
     - 20.9 / 25.5
     - 41.3 / 47.4
     - 24.5 / 26.7
   * - LP rise / fall, slowest pin (ns)
     - 10 to 25
     - 20.2 / 21.2
     - 13.7 / 13.8
     - 20.2 / 22.6
     - 13.7 / 15.1
   * - LP output resistance, pull-up / pull-down (ohm)
     - at least 110
     - 205.6 / 241.1
     - 134.2 / 148.0
     - 205.6 / 236.8
     - 134.2 / 158.1
   * - T_HS-EXIT, data lane / clock lane (ns)
     - at least 100
     - 117.8 / 117.8
     - 113.9 / 113.9
     - 120.2 / 120.2
     - 115.5 / 115.4

Every row is met at every supply pairing. A good rail keeps at least 10.05 mV at the comparator over 20 samples, against 4.7 mV of comparator offset and tap mismatch at 3 sigma (design note Rail check tap mismatch), and the rail of 0.10 V fails every calibration. The handover load's ramp at ff_vdd_high_hs_low is 0.9 ns above its 20 ns floor.

Rail clamps and ESD
-------------------

Each rail (vdd, vddlp, vddhs) has one RC-triggered clamp with a 6.02 mm NMOS shunt, and each pin has the kit's ESD diode cells to vss and to vdd, sized for 2 kV HBM (100 pF, 1.5 kohm) within the pad's 200 fF (design note Rail clamps and pad diodes). The supplies must ramp no faster than 10 us from 0 V. Figures from the clamp bench at each corner on commit 8cf81f5 (schematic).

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - pad capacitance at 0.2 V (fF)
     - at most 200
     - 172.0
     - 190.9
     - 151.7
   * - clamp power at 85 C on the corner's rails, three clamps (uW)
     - 
     - 1.64
     - 0.19
     - 18.6
   * - the same per bit at 1 Gb/s (pJ)
     - at most 0.1 (own)
     - 0.0016
     - 0.0002
     - 0.0186
   * - peak shunt current through power-up, the rail check's vddhs step and 10 mA load steps (uA)
     - at most 100 (own)
     - 0.017
     - 0.25
     - 0.0006
   * - HBM, largest reverse junction voltage, every pin and rail, both polarities (V)
     - at most 9.0
     - 3.78
     - 3.73
     - 3.79
   * - HBM, largest voltage across a MIM capacitor (V)
     - at most 5.0
     - 1.71
     - 1.73
     - 1.68
   * - HBM, largest gate voltage (V)
     - at most 1.95 (own)
     - 3.78
     - 3.73
     - 3.79

The gate limit is the highest gate voltage that the kit states, since it states no oxide breakdown figure, and it is missed at every corner (``sirdo:spec:clamp_hbm_oxide`` in the pending list, with its analysis). The kit's models carry no thermal or second-breakdown limit, so the current capacity of the diode stripes and shunts is not shown (``esd_current_capacity`` in the pending list). The clamp's power at 85 C is at most 0.019 pJ/bit, under 0.2% of the lane's energy. The lane runs include the clamps, so their current at the lane's own temperature is counted in the lane's energy, in the part ``clamp``.

Handover
--------

The driver's segments turn on at HS-0 in three groups over 24 ns while the handover load, which held the driver's vddhs current through LP-00, lets go of matching groups. At exit the last group leaves one byte clock before the release and the load takes back the rest, then ramps down (``notes/handover_ramp.rst``). Both lanes do this.

The ``handover`` bench runs a data-lane slice on transistors (pre-driver, two sst_driver, handover_load, LP drivers, lp_bias, pads, package, rail decoupling, and a lumped ladder of the flex line's data pair into the receiver model) twice: with the technique, and as a plain driver with all groups following hs_en and no load. The timing is the lane sequencer's at its reset values, from PWL sources through 100 ohm. A step is the largest change of the vddhs package current within 2 ns. Levels are the far-end differential.

Figures from the handover bench in ``make release`` on commit 70f3a73 (extracted driver, rail clamps, ESD cells on the pads), with the trim and load gating in drive_stepper and the logic's levels on die vss. The driver codes are those that impedance_calibration finds in Icarus on the transistor replica's table at the corner, as in the lane, and they equal the DC pick of the earlier bench at every corner run. With the schematic driver and its estimated wire loads (CI's run of commit c2fd9b3) the steps were 22 to 26% at entry and 9 to 15% at exit, and with the extracted driver they are 24 to 29% and 15 to 21%, while the plain driver's own steps moved by 2.2% at most. The drawn gate-drive wiring makes the driver's legs switch 68 to 115 ps later at HS-0 and 63 to 109 ps later at the release, against a handover load that is still a schematic and moves by 7 ps at most. The load therefore lets go further ahead of the driver at HS-0 and overlaps it longer at the release. One delay of the load's enables cannot serve both edges, so the circuit was left as it is (design note Handover steps with the extracted driver).

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - driver codes, pull-up / pull-down
     - 
     - 12 / 12
     - 25 / 24
     - 3 / 3
   * - entry step, with / without the technique (mA)
     - 
     - 1.23 / 4.63
     - 1.02 / 4.34
     - 1.45 / 5.02
   * - entry step, with against without (%)
     - at most 50
     - 26.5
     - 23.5
     - 28.8
   * - exit step, with / without the technique (mA)
     - 
     - 0.33 / 2.31
     - 0.42 / 2.11
     - 0.38 / 2.55
   * - exit step, with against without (%)
     - at most 50
     - 14.1
     - 19.8
     - 15.1
   * - vddhs ripple over the entry, with / without (mV)
     - 
     - 4.8 / 11.4
     - 5.6 / 11.5
     - 5.6 / 11.4
   * - vddhs ripple over the exit, with / without (mV)
     - 
     - 5.1 / 6.6
     - 4.9 / 6.6
     - 5.9 / 6.6
   * - settled HS-0 current of the driver (mA)
     - 
     - 1.892
     - 1.802
     - 1.996
   * - load current against the driver's (%)
     - -20 to 20
     - -2.5
     - -11.8
     - +1.9
   * - load ramp, 10 to 90%, on / off (ns)
     - at least 20
     - 33 / 36
     - 40 / 47
     - 22 / 26
   * - charge a plain driver draws at HS-0 beyond its settled current (pC)
     - 
     - 2.86
     - 2.44
     - 3.27
   * - far-end level: first step, all groups, last trail clock (mV)
     - 
     - 52 / 189 / 130
     - 39 / 180 / 104
     - 68 / 200 / 160

The technique reduces the current step at the handover and does not remove it. The step that remains at entry is the channel charging to its HS levels through the first group. The first step drives HS-0 at under 100 mV, so the lane's near-end detector dates the start of HS-0 from the second step, two byte clocks later. At ss the load is 12.6% short of the driver at HS-0, partly because its ramp is not complete 88 ns into LP-00. The lane and clock entry benches keep the logic's levels on board ground, because with unity sources onto die vss the lane deck failed its operating point at ff (design note Handover load and stepped driver turn-on).

Registers
---------

The register block sits on a simple bus at the byte clock. Timing registers count byte clocks of 8 ns, are clamped to their range and flagged when written outside it, and reach the sequencers in LP-11 once TIMING_LOAD is set. The ranges were derived from the lane's pin intervals, and the reasons for each bound are in the design note Register block. ``tests/rtl/tb_registers.sv``, run by the logic bench, checks every range, flag and sum.

.. list-table::
   :header-rows: 1

   * - address
     - name
     - reset
     - range
     - meaning
   * - 0x00
     - DATA_LPX
     - 7
     - 7 to 255
     - LP-01, and LP-11 before it
   * - 0x01
     - DATA_PREPARE
     - 11
     - 11 to 12
     - LP-00 up to HS enable, the break clock included
   * - 0x02
     - DATA_ZERO
     - 13
     - 12 to 255, sum at least 24
     - HS-zero before the sync byte
   * - 0x03
     - DATA_TRAIL
     - 9
     - 9 to 255
     - Trail bytes after the payload
   * - 0x04
     - DATA_EXIT
     - 13
     - 13 to 255
     - LP-11 after a burst
   * - 0x05
     - DATA_TIMEOUT
     - 32
     - 0 to 255
     - HS-zero beyond DATA_ZERO waiting for a byte, then the trail
   * - 0x06
     - CLOCK_LPX
     - 7
     - 7 to 255
     - As DATA_LPX, on the clock lane
   * - 0x07
     - CLOCK_PREPARE
     - 10
     - 10 to 13
     - LP-00 up to HS enable on the clock lane
   * - 0x08
     - CLOCK_ZERO
     - 33
     - 30 to 255, sum at least 43
     - HS-0 before the clock runs
   * - 0x09
     - CLOCK_PRE
     - 1
     - 1 to 255
     - Clock running before the data lane may start
   * - 0x0A
     - CLOCK_POST
     - 14
     - 14 to 255
     - Clock running after the data lane drops HS
   * - 0x0B
     - CLOCK_TRAIL
     - 8
     - 8 to 255
     - HS-0 after the clock stops
   * - 0x0C
     - CLOCK_EXIT
     - 13
     - 13 to 255
     - As DATA_EXIT, on the clock lane
   * - 0x0D
     - TIMING_LOAD
     - 0
     - bit 0
     - Set: the sequencers take the set in their next LP-11
   * - 0x0E
     - DATA_CLAMPED
     - 0
     - read only
     - Bits 0 to 4: LPX, PREPARE, ZERO, TRAIL, EXIT clamped
   * - 0x0F
     - CLOCK_CLAMPED
     - 0
     - read only
     - Bits 0 to 6: LPX, PREPARE, ZERO, PRE, POST, TRAIL, EXIT clamped
   * - 0x10
     - CLOCK_DELAY
     - 4
     - bits 2 to 0
     - clock_delay code of the clock lane
   * - 0x11
     - CAL_CONTROL
     - 1
     - bit 0
     - Calibration enabled
   * - 0x12
     - CAL_STATUS
     - 0
     - read only
     - Bit 0: fail flag of the last calibration, bit 1: calibration busy
   * - 0x13
     - CAL_PU_CODE
     - set by the loop
     - read only
     - Committed pull-up code
   * - 0x14
     - CAL_PD_CODE
     - set by the loop
     - read only
     - Committed pull-down code

Calibration in use
~~~~~~~~~~~~~~~~~~

The loop decides and commits codes while the data lane is in LP-11. Each lane's drive stepper holds its own copy and takes the committed codes only in its own lane's LP-11, so no driver's legs or load see a code change in HS. A burst clock lane takes new codes in its next LP-11.

In continuous mode the clock lane starts in LP-11 after reset. On its first request (tx_request, or a data burst) it makes the normal entry (LP-01, LP-00, HS-0 and T_CLK-PRE) and then stays in HS until reset. Its drivers take the codes of that LP-11 and keep them, and later calibrations reach only the data lane. Calibration is enabled from reset, so software waits for the first calibration to end (CAL_STATUS bit 1 low) before the first request. A request before then leaves the clock lane on the reset code 12 until the next reset, and the lane's calibration picks codes 3/3 at ff and 25/24 at ss.

A continuous clock lane therefore does not follow the die's temperature. ``make driver-drift`` calibrates the tt process at -40 and at 85 C and measures the drivers at both temperatures with each set of codes (driver bench, extracted driver, 10 mismatch samples, commit 6635c29, outside CI). Every calibration passed, with codes 8 to 9 at -40 C and 15 to 17 at 85 C.

================== ================== ==================
codes found at     used at -40 C      used at 85 C
================== ================== ==================
-40 C              48.9 to 50.8 ohm   59.1 to 61.7 ohm
85 C               40.3 to 42.5 ohm   48.7 to 51.1 ohm
================== ================== ==================

Kept over the whole range, the codes leave 43 to 57 ohm by up to 4.7 ohm. The halves move by 0.068 to 0.084 ohm per degree, so from the middle of the band a continuous clock lane stays within 43 to 57 ohm while the die moves less than about 80 C from its temperature at the entry (a straight line through the tt figures above, not a run at each temperature). Where the die moves more, run the clock lane in burst mode, whose drivers recalibrate in every LP-11, or reset the lane. This stands in the pending list as ``continuous_clock_drift``.

Logic timing
------------

The logic's top, sirdo_logic, holds both sequencers and drive steppers, impedance_calibration, prbs7 and its checker, register_block and serializer_8to4. The ``flow`` bench takes it through the kit's stock OpenROAD flow (``flow/config.mk``, platform sky130hd, Yosys with slang, synthesis mapped onto ss_n40C_1v60, CORNERS = slow fast on ss_n40C_1v60 and ff_n40C_1v95, hold and setup margins of 0.1 ns) on one core, and times the routed design with its extracted SPEF in OpenROAD, one library at a time, with ``flow/sirdo_logic.sdc``: ck125 at 8 ns, ck250 at 4 ns, 0.1 ns of uncertainty, ports 1.6 ns from ck125 at the mean clock arrival of the registers, the nibble budget of 2.00 ns against the ck250 edge after each pair's launch, and a derate of 0.95 early and 1.05 late. The kit has no Liberty at the specification's slow end of 1.71 V, and both 1.60 V ss libraries are slower than it. The routed netlist then runs the reset test and the logic bench's top-level cases in Icarus with the kit's functional cell models and unit delay.

Figures from ``signoff sim signoff/sirdo.toml flow`` on commit bddfcd0 (routed layout, extracted wiring): 3,397 cells with fill and tap cells left out, 29,378 um2 of cells in a core of 57,695 um2 (50.9% utilisation), 0 detailed route and 0 antenna violations, 0 failures and 0 unknown outputs of the routed netlist in Icarus. The bench took 11.9 CPU minutes. The routed layout (metal1 to metal4 and local interconnect) is in ``doc/logic_routed.png``, made by ``make logic-png``.

.. list-table::
   :header-rows: 1

   * - library
     - worst setup slack (ns)
     - worst hold slack (ns)
   * - ss_n40C_1v60
     - 0.185
     - 0.725
   * - ss_100C_1v60
     - 0.237
     - 0.664
   * - ff_n40C_1v95
     - 1.390
     - 0.151

The paths nearest their limits are the byte's crossing from ck125 into serializer_8to4's ck250 fall registers, which the flow serves with a short clock branch for the eight byte_out registers, and the register read path. The design note Routed logic through the stock flow gives the runs that led here. ``make logic-timing`` still synthesises and times the netlist before placement with ideal clocks, as a quick check.

Retiming
--------

The ``retime`` bench runs serializer_8to4 in d_cosim into the transistor ser4to2, mux2to1 and clock buffers, with 0xB8 and a walking one. serializer_8to4 launches each pair of the nibble half a ck250 period before ser4to2 selects it: byte bits 1:0 and 5:4 on nibble[3:2] from the ck250 fall, bits 3:2 and 7:6 on nibble[1:0] from the rise. The bench delays the logic's outputs by 350 ps at tt, by the nibble budget of 2.00 ns in ``flow/sirdo_logic.sdc`` at ss and by 200 ps at ff. Slack is the distance from the data's last change to the capturing or closing clock edge at vdd/2. The latches' own setup and hold times are not subtracted.

Figures from the retime bench in CI's run of commit 913b902 (schematic, the bench holds no driver), the worst over the five latches and the two mux inputs. With the budget at ss the bench kept every bit in order up to 2.70 ns of nibble delay and lost 24 of 88 bits at 2.80 ns (design note Logic timing at the slow corner).

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - setup slack (ps)
     - at least 150
     - 661.1
     - 544.2
     - 739.3
   * - hold slack (ps)
     - at least 150
     - 263.2
     - 366.9
     - 192.4
   * - bits out of order
     - 0
     - 0
     - 0
     - 0

The retiming bench clocks ser4to2 through clock buffers alone. In the lane both data lane clocks also pass a clock_delay at code 1, which delays them equally.

Drawn driver
------------

The segmented driver of one pin with its last pre-driver stage (``sst_driver``) is the one drawn block. ``layout/sst_driver.tcl`` draws it in Magic from the kit's device generators, and every bench that includes sst_driver simulates its extraction: capacitance only, with parallel devices merged and each poly leg's body capacitance added (design note Drawn sst_driver). ``signoff run signoff/sst_driver.toml`` finds no DRC error and an LVS match. The plot is ``sst_driver_layout.png``.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - size
     - 201 by 92 um (18,529 um2)
   * - units a half
     - 59 at a 3.2 um pitch, plus a shorted dummy leg at each end
   * - pins
     - up, the enables and the pull-up codes on metal3 at the top edge, up in the middle of the row; down and the pull-down codes on metal3 at the bottom edge, down in the middle; pad, vddhs and the pull-down legs' vss on metal5 at both the left and the right edge; vdd and the logic's vss on metal4 at the left edge
   * - straps
     - pad on 4 um of metal4 under 6 um of metal5, vddhs and the pull-down legs' vss each on 3.6 um of metal4 under 5 um of metal5, along the whole row

Figures of the ``driver_codes`` bench (each half at its working point, the code nearest 50 ohm) from the extracted layout, and of the ``driver_straps`` bench from the GDS, in CI's ``signoff run signoff/sst_driver.toml`` on commit 913b902. The impedances equal the schematic's to the last printed digit.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - pull-up impedance at the code nearest 50 ohm (ohm)
     - 48.5 to 51.5
     - 50.28
     - 49.79
     - 49.52
   * - pull-down impedance at the code nearest 50 ohm (ohm)
     - 48.5 to 51.5
     - 50.37
     - 50.39
     - 50.13
   * - pull-up / pull-down code
     - 1 to 30
     - 12 / 12
     - 25 / 24
     - 3 / 3
   * - straps in series with the pull-up / pull-down half, code 12 (ohm)
     - at most 0.5 at tt (own)
     - 0.208 / 0.224
     - 
     - 

The strap figure is the resistance of the pad strap and of the half's supply strap (vddhs or the legs' vss) from the pins to the legs, with the 40 legs of code 12 each drawing an equal share, from KLayout's resistance extraction of the GDS with the kit's sheet and cut resistances. It takes the pins at both ends of each strap as one node. The lane's wiring must therefore join pad, vddhs and vss at both ends of the row, because from the left end alone the halves see 0.52 and 0.53 ohm. The first drawing, with metal4 straps fed from the left only and the pull-down legs' vss through a 70 um metal3 strip, gave 1.75 and 4.15 ohm, so its 50.28 and 50.37 ohm at tt were about 52.0 and 54.5 ohm in silicon (design review RV-8).

The poly heads and contacts of each leg add about 110 ohm to a unit in silicon, which no simulation counts. With that added the codes move to 14/14, 28/27 and 4/5 (design review LY-3).

Channel
-------

The channel is four coupled conductors (cp, cn, dp, dn, with cn beside dp) of 20 cm, from ``model/channel.py``. The figures are from the model. The dielectric is causal (wideband Debye form, tan delta 0.02 at 500 MHz). The ngspice ladder of 40 sections matches the model's SDD21 within 0.15 dB, its far-end crosstalk within 0.31 dB and its near-end crosstalk within 0.44 dB to 2 GHz (``tests/test_channel.py``).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - SDD21 at 500 MHz
     - -6.0 dB
   * - far-end crosstalk, clock pair into data pair, 500 MHz
     - -30.0 dB
   * - differential impedance (lossless)
     - 99.9 ohm
   * - delay (lossless)
     - 1.20 ns

The loss and crosstalk are plotted in ``channel_loss.png``.

Plots
-----

================================ ==============================================================================
plot                             source
================================ ==============================================================================
``channel_loss.png``             channel model (``make channel``)
``eye_tt.png`` (ss, ff alike)    lane bench, ``make release`` on commit 70f3a73, extracted driver
``bathtub_tt.png``               model bench, ``make release`` on commit 70f3a73, estimate with 15 ps rms jitter
``calibration_tt.png``           driver bench, first mismatch sample at tt (``make calibration``)
``handover_tt.png``              handover bench at tt, stepped handover against a plain driver, ``make release`` on commit 70f3a73
``sst_driver_layout.png``        the drawn driver's GDS (``make layout-png``)
``logic_routed.png``             sirdo_logic routed by the stock OpenROAD flow (``make logic-png``)
================================ ==============================================================================

Release
-------

``make release`` runs ``signoff run --release`` on ``signoff/sirdo.toml`` and ``signoff/sst_driver.toml``. On commit db60d25, before the rail clamps, both ended SIGNOFF PASS (a clean clone, 7 jobs). On commit 70f3a73, with the rail clamps and the pads' ESD cells, sst_driver ended SIGNOFF PASS and sirdo SIGNOFF FAIL on two items:

- The LP edge bench at ss stopped, because the ESD cells' leakage at 85 C held the undriven pins at 1.33 V at the operating point and the measurement looked for a first rise from reset. The measurement now takes a pin that starts above 85% of vddlp as settled, and the bench meets every row at tt, ss and ff on commit 5694d09.
- ``clamp_hbm_oxide``, an own row, is missed at every corner (section Rail clamps and ESD). It stands in the pending list with its analysis and has no record of three attempts, so the release bars do not let it stand.

No release is cut. The blocker is the gate oxide row of the rail clamps, which needs an oxide breakdown figure for the kit or a driver whose pad-side devices are protected by a secondary stage. Every locked row of the specification is met at tt, ss and ff in that run but the LP edge rows at ss, which were measured again as above.
