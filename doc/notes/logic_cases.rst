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
     - LPX 7, PREPARE 11, ZERO 13, TRAIL 9, EXIT 12
     - LPX 8, PREPARE 12, ZERO 12, TRAIL 10, EXIT 13
     - 8th clock of HS-zero
   * - loaded in the trail
     - as above with TRAIL 12
     - as above with TRAIL 9
     - 8th clock of the trail

Both sets are within the register block's ranges. Each case checks at the outputs that the load landed in zero bytes of HS with ``timing_load`` high. It then checks, in byte clocks, that the running burst keeps the old set in every interval (LP-01, LP-00, both break clocks, HS-zero, sync and payload, trail and flush), that the LP-11 after it lasts 13 clocks (the larger of the new LPX and EXIT), and that the next burst runs on the new set. The sequencer takes the set in the first clock of LP-11, so the LP-11 after the running burst already counts the new EXIT.

The clock sequencer copies its set under the same LP-11 condition, but these cases change only the data lane's timings. No case loads a clock lane set while the clock lane is out of LP-11.

Planted slips
-------------

Each slip is a patch in ``tests/slips/``. We applied each one with ``git apply`` to a copy of the tree and ran ``bash tests/rtl/run.sh`` (Icarus Verilog 13.0). The same tree without a patch gives 622 passed, 0 failed, and ``tclsh benches/logic.tcl`` prints failures = 0.

.. list-table::
   :header-rows: 1

   * - patch
     - fault
     - result
   * - ``trail_bit0.patch``
     - trail level from bit 0 of the last byte
     - 614 passed, 8 failed. Every trail case fails both its trail check and its bit check, with 80 of 80 bits wrong.
   * - ``timing_load_any_state.patch``
     - set copied in any state
     - 619 passed, 3 failed. Loaded in HS-zero, the running burst has 12 zero bytes and 10 trail clocks plus the flush. Loaded in the trail, it has 9 trail clocks plus the flush where the old set gives 12.

With the second slip, HS-zero of 12 clocks makes prepare plus zero 23 clocks, 152.2 ns at ss against the minimum of 155 ns (Register block, section Register map). Every failing check belongs to the new cases. Before these cases, both patched trees gave 534 passed, 0 failed. ``tclsh benches/logic.tcl`` on the patched trees prints failures = 8 and failures = 3.
