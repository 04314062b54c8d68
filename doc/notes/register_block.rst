Register block
==============

The register block holds the timings of both sequencers, the clock_delay code and the calibration control, on a simple bus at the byte clock. A write takes effect at the clock edge where ``write`` is high. ``read_data`` follows ``address`` without a clock. Every timing register counts byte clocks of 8 ns and stores the value written. What the sequencers see, and what a read returns, is that value after the clamps below.

Loading a set
-------------

The sequencers keep their own copy of the timings and take a new set only in LP-11, and only while ``timing_load`` is high. A write to any timing register clears TIMING_LOAD, and software sets it again once the whole set is written. A burst that starts in between runs on the old set, so no burst ever runs on a half-written one. After reset TIMING_LOAD is clear and the sequencers run on their own reset timings, which equal the register reset values. The logic bench checks that the two agree.

Clamps
------

Each timing is clamped to its range and flagged when the value written lies outside it. T_HS-ZERO and T_CLK-ZERO are then raised, if needed, so that prepare plus zero meets its minimum, and the sum flag is set. The flags are not sticky. They show whether the stored set is being clamped now.

We derived every range from the transistor lane at the pins, with the reset timings LPX 7, PREPARE 11, ZERO 13 and TRAIL 8 (CI's sign-off lane runs of commit 7884c31, schematic). An interval that starts on an LP edge and ends on an HS edge loses the LP driver's delay, so the offsets differ by corner:

- LP-01 measured 55.2, 55.3 and 55.4 ns at tt, ss and ff, so 8 LPX less 0.8 ns.
- T_HS-PREPARE measured 56.5, 51.6 and 60.2 ns, so 8 PREPARE less 31.5, 36.4 and 27.8 ns. Since the stepped driver, the first group drives HS-0 below the 100 mV at which the lane reads the pins, so HS-0 is seen from the second group, two byte clocks later: CI's lane runs of commit dca91b4 gave 72.8 ns at tt and 75.2 ns at ff, 8 PREPARE less 15.2 and 12.8 ns. The upper bound follows these.
- Prepare plus zero measured 164.9, 160.2 and 168.5 ns, so 8 (PREPARE + ZERO) less 27.1, 31.8 and 23.5 ns.
- T_HS-TRAIL measured 67.6, 67.4 and 67.7 ns, so 8 TRAIL plus 3.4 to 3.7 ns.

T_HS-EXIT is not measured by the lane, which sends one burst. Since the LP pull-up became a low-threshold device it is measured by the LP edge bench (``benches/lp_edges.tcl``) at both lanes' pins, and EXIT is 13 (design note LP pull-up gate drive). The figures below are those of the earlier pull-up, from which EXIT 12 was taken. Plain ngspice decks of data_lane with lp_bias, its LP drivers held in LP-00 and then taken through the break and LP-11 into 24.2 pF a pin (20 cm of 50 ohm line and the far-end pad, lumped) gave the LP rise to 880 mV 19.8, 22.2 and 18.0 ns after its byte clock at tt, ss and ff (schematic, decks not kept). The LP-01 fall to 450 mV came 33.2, 38.4 and 28.5 ns after its clock, within a nanosecond of the lane's own LP edges. The rise started from 0 V, where the pins after a burst sit near 0.2 V, so the rise is a little pessimistic. T_HS-EXIT is then 8 EXIT plus 13.4, 16.2 and 10.5 ns.

Each bound keeps at least 3 ns from its limit at the worst corner. The clock entry bench measures T_CLK-PREPARE at the clock lane's pins (64.0 ns at tt and 66.6 ns at ff with 10), and its upper bound follows that. The clock lane's other ranges take the data lane's LP edge delays, and its prepare plus zero takes the larger offset of an LP edge (36.4 ns). T_CLK-POST counts from the clock after the data lane drops HS, and T_CLK-PRE of 8 UI needs one clock because the data lane then takes a clock and an LP edge to leave LP-11.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 6 16 7 10 61

   * - address
     - name
     - reset
     - range
     - meaning and reason for the range
   * - 0x00
     - DATA_LPX
     - 7
     - 7 to 255
     - LP-01, and LP-11 before it. 7 gives 55.2 ns against 50 ns; 6 gives 47.2 ns.
   * - 0x01
     - DATA_PREPARE
     - 11
     - 11 to 12
     - LP-00 up to HS enable, the break clock included. 11 gives 51.6 ns at ss against 44 ns (10 gives 43.6 ns). With the stepped driver, HS-0 is seen at the pins from the second group: 11 gives 72.8 ns at tt and 75.2 ns at ff (CI's lane runs of commit dca91b4), so 12 gives 83.2 ns at ff against 91 ns (13 gives 91.2 ns).
   * - 0x02
     - DATA_ZERO
     - 13
     - 12 to 255, sum at least 24
     - HS-zero before the sync byte. PREPARE plus ZERO of 24 gives 160.2 ns at ss against 155 ns (23 gives 152.2 ns). The floor of 12 is 24 less the largest PREPARE.
   * - 0x03
     - DATA_TRAIL
     - 9
     - 9 to 255
     - Trail bytes after the payload. 8 gave 67.3 ns at tt but 60.6 ns at ss against 64 ns (CI's lane at commit dca91b4), because the stepped driver's last trail clock runs without group 2 and at ss is read as the end of HS. 9 adds 8 ns.
   * - 0x04
     - DATA_EXIT
     - 13
     - 13 to 255
     - LP-11 after a burst. 13 gives at least 110.6 ns at the pins (ss_rc_low, LP edge bench), and 12 only 102.6 ns there, inside the 3 ns kept for an LP edge.
   * - 0x05
     - DATA_TIMEOUT
     - 32
     - 0 to 255
     - HS-zero beyond DATA_ZERO waiting for a byte, then the trail. It adds to DATA_ZERO, so it is longer than any setting of it.
   * - 0x06
     - CLOCK_LPX
     - 7
     - 7 to 255
     - As DATA_LPX, on the clock lane.
   * - 0x07
     - CLOCK_PREPARE
     - 10
     - 10 to 13
     - 10 gives 43.6 ns against 38 ns (9 gives 35.6 ns). At the clock lane's pins with its stepped driver, 10 gives 64.0 ns at tt and 66.6 ns at ff (clock entry bench), so 13 gives 90.6 ns at ff against 95 ns (14 gives 98.6 ns).
   * - 0x08
     - CLOCK_ZERO
     - 33
     - 30 to 255, sum at least 43
     - HS-0 before the clock runs. A sum of 43 gives 307.6 ns against 300 ns (42 gives 299.6 ns). The floor of 30 is 43 less the largest CLOCK_PREPARE.
   * - 0x09
     - CLOCK_PRE
     - 1
     - 1 to 255
     - Clock running before the data lane may start. One clock meets 8 UI.
   * - 0x0A
     - CLOCK_POST
     - 14
     - 14 to 255
     - Clock running after the data lane drops HS. 14 gives 120 ns against 112 ns; 13 gives 112 ns exactly.
   * - 0x0B
     - CLOCK_TRAIL
     - 8
     - 8 to 255
     - HS-0 after the clock stops. 8 gives about 64 ns against 60 ns.
   * - 0x0C
     - CLOCK_EXIT
     - 13
     - 13 to 255
     - As DATA_EXIT, measured at the clock lane's own LP pins by the LP edge bench, within 0.2 ns of the data lane's.
   * - 0x0D
     - TIMING_LOAD
     - 0
     - bit 0
     - Set: the sequencers take the set in their next LP-11. Cleared by any write to 0x00 to 0x0C.
   * - 0x0E
     - DATA_CLAMPED
     - 0
     - read only
     - Bits 0 to 4: LPX, PREPARE, ZERO, TRAIL, EXIT clamped. Bit 5: ZERO raised to meet the sum.
   * - 0x0F
     - CLOCK_CLAMPED
     - 0
     - read only
     - Bits 0 to 6: LPX, PREPARE, ZERO, PRE, POST, TRAIL, EXIT clamped. Bit 7: ZERO raised to meet the sum.
   * - 0x10
     - CLOCK_DELAY
     - 4
     - bits 2 to 0
     - clock_delay code, about 15 ps a step, applied at once.
   * - 0x11
     - CAL_CONTROL
     - 1
     - bit 0
     - Calibration enabled.
   * - 0x12
     - CAL_STATUS
     - 0
     - read only
     - Bit 0: fail flag. Bit 1: a calibration is under way.
   * - 0x13
     - CAL_PU_CODE
     - loop
     - read only
     - Committed pull-up code.
   * - 0x14
     - CAL_PD_CODE
     - loop
     - read only
     - Committed pull-down code.

Other addresses read 0 and ignore writes.

Tests
-----

``tests/rtl/tb_registers.sv`` drives both sequencers from the register block. It writes 0, one below the range, both ends, one above and 255 to every timing register in turn, loads the set, and measures every interval of two data bursts and a clock lane entry, exit and re-entry in byte clocks, together with the read-back and both flag registers. Further cases break each sum, start bursts on a half-written set, and run the time-out with no payload at ZERO of 13 and 255 and time-outs of 0, 32 and 255. The last of these holds HS-zero for 510 clocks, so the sequencer's count does not wrap before the longest setting ends.
