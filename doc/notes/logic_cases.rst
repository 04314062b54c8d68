Trail level and timing loads in the logic benches
=================================================

The data lane holds the inverse of the last bit sent through the trail bytes and the flush clock after them. Bytes leave LSB first, so that bit is bit 7 of the last payload byte. The sequencers copy a loaded timing set only in LP-11, so a burst that is running when software loads a set finishes on the old one, and the new set applies from the LP-11 after it.

Before these cases, every payload in the logic benches ended on a byte whose bit 0 equals its bit 7 (00, 40, 30, 5A or A5), and no set was ever loaded outside LP-11. A sequencer that took the trail level from bit 0, or that copied a loaded set in any state, passed every bench.

Trail level
-----------

``tests/rtl/tb_sequencer.sv`` sends four bursts at the reset timings with the clock lane continuous. Each goes through the same burst checks as the other cases. In addition, every bit from the byte after the last payload byte to the end of HS (9 trail clocks and the flush clock, 80 bits) is compared with the inverse of bit 7 of the byte the testbench offered, not of the byte read back from ``byte_out``.

.. list-table::
   :header-rows: 1

   * - payload
     - last bit sent
     - trail level
   * - 80 01
     - 0
     - 1 (FF)
   * - 01 80
     - 1
     - 0 (00)
   * - 01
     - 0
     - 1 (FF)
   * - 80
     - 1
     - 0 (00)

In the two-byte payloads, bit 7 of the first byte differs from bit 7 of the last one, so a trail taken from the wrong byte is also seen.

Timing set loaded during a burst
--------------------------------

``tests/rtl/tb_registers.sv`` loads the set through the register block's bus in the same way as software: it writes the changed data lane timings, one a clock, and then sets TIMING_LOAD. The request stays high over two data bursts. The old set is loaded in LP-11 after reset.

.. list-table::
   :header-rows: 1

   * - case
     - old set
     - new set
     - TIMING_LOAD first high
   * - loaded in HS-zero
     - LPX 7, PREPARE 11, ZERO 13, TRAIL 9, EXIT 13
     - LPX 8, PREPARE 12, ZERO 12, TRAIL 10, EXIT 14
     - 8th clock of HS-zero
   * - loaded in the trail
     - as above with TRAIL 12
     - as above with TRAIL 9
     - 8th clock of the trail

Both sets are within the register block's ranges. Each case checks at the outputs that the load landed in zero bytes of HS with ``timing_load`` high. It then checks, in byte clocks, that the running burst keeps the old set in every interval (LP-01, LP-00, both break clocks, HS-zero, sync and payload, trail and flush), that the LP-11 after it lasts 14 clocks (the larger of the new LPX and EXIT), and that the next burst runs on the new set. The sequencer takes the set in the first clock of LP-11, so the LP-11 after the running burst already counts the new EXIT.

These cases change only the data lane's timings.

Clock lane set loaded during a clock burst
------------------------------------------

The clock sequencer copies its set under the same LP-11 condition. Five cases in ``tests/rtl/tb_registers.sv`` load a clock lane set through the bus while the clock lane is in HS. After reset the old set is loaded in LP-11. The request is dropped once the first data burst has started, so the clock lane leaves HS after that burst, and it is raised again at the clock lane's break out for a second clock burst around the second data burst. The seven changed clock timings and TIMING_LOAD are written one a clock. Every write and the first clock with ``timing_load`` high fall in the same interval of the running clock burst, with clocks of that interval still to run.

.. list-table::
   :header-rows: 1

   * - set
     - LPX
     - PREPARE
     - ZERO
     - PRE
     - POST
     - TRAIL
     - EXIT
   * - old
     - 7
     - 10
     - 33
     - 16
     - 24
     - 20
     - 15
   * - new
     - 8
     - 13
     - 30
     - 1
     - 14
     - 8
     - 13

Both sets are within the register block's ranges. The new set is shorter in every interval that can still run after a load, so a set taken early shows as a short interval.

.. list-table::
   :header-rows: 1

   * - case
     - TIMING_LOAD first high
   * - loaded in HS-zero
     - 10th of 33 clocks of HS-zero
   * - loaded in T_CLK-PRE
     - 10th of 16 clocks of T_CLK-PRE
   * - loaded during a data burst
     - 29th of 46 clocks with the clock running and ready, the data lane in HS
   * - loaded in T_CLK-POST
     - 10th of 24 clocks of T_CLK-POST
   * - loaded in the clock trail
     - 10th of 20 clocks of the trail

Each case checks at the clock sequencer's outputs, in byte clocks, that the running clock burst keeps the old set in every interval (LP-01, LP-00, both break clocks, HS-zero, T_CLK-PRE, T_CLK-POST and the trail), that the LP-11 after it lasts 13 clocks (the larger of the new LPX and EXIT), and that the next clock burst runs on the new set.

Planted slips
-------------

Each slip is a patch in ``tests/slips/``. We applied each one with ``git apply`` to a copy of the tree and ran ``bash tests/rtl/run.sh`` (Icarus Verilog 13.0). The same tree without a patch gives 682 passed, 0 failed, and ``tclsh benches/logic.tcl`` prints failures = 0.

.. list-table::
   :header-rows: 1

   * - patch
     - fault
     - result
   * - ``trail_bit0.patch``
     - trail level from bit 0 of the last byte
     - 674 passed, 8 failed. Every trail case fails both its trail check and its bit check, with 80 of 80 bits wrong.
   * - ``timing_load_any_state.patch``
     - data lane set copied in any state
     - 679 passed, 3 failed. Loaded in HS-zero, the running burst has 12 zero bytes and 10 trail clocks plus the flush. Loaded in the trail, it has 9 trail clocks plus the flush where the old set gives 12.
   * - ``clock_timing_load_any_state.patch``
     - clock lane set copied in any state
     - 670 passed, 12 failed. Each clock case fails on every interval from its load on. Loaded in HS-zero, the running burst has HS-zero 30, T_CLK-PRE 1, T_CLK-POST 14 and a trail of 8. Loaded in T_CLK-PRE it has T_CLK-PRE 11, loaded before the trail it has T_CLK-POST 14 and a trail of 8, and loaded in the trail it has a trail of 11.

With the data lane slip, HS-zero of 12 clocks makes prepare plus zero 23 clocks, 152.2 ns at ss against the minimum of 155 ns (Register block, section Register map). With the clock lane slip, the old PREPARE 10 and the new ZERO 30 make prepare plus zero 40 clocks. With the 36.4 ns offset of an LP edge at ss (Register block, section Clamps) that is an estimated 283.6 ns against the minimum of 300 ns. The other shortened clock intervals stay at or above their own minimums, but the burst then runs on a mix of two sets. Every failing check belongs to the new cases. Before the trail and data lane cases, the first two patched trees gave 534 passed, 0 failed, and before the clock lane cases the third gave 622 passed, 0 failed. ``tclsh benches/logic.tcl`` on the patched trees prints failures = 8, 3 and 12.
