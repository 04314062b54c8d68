Logic timing at the slow corner
===============================

Design
------

``rtl/sirdo_logic.sv`` is the synthesisable top of the logic. It holds register_block, impedance_calibration, prbs7 and prbs7_check, both sequencers, a drive_stepper for each lane and serializer_8to4, wired as in the lane's co-simulation wrapper. ck125 clocks everything but serializer_8to4, which runs on both edges of ck250.

At ss_n40C_1v60 a full adder of the kit takes about 1.0 ns from carry to carry and a half adder 0.45 ns, and the stock flow maps every adder onto a ripple of these cells. An 8-bit sum therefore costs most of a byte clock, and a path through two of them does not fit. The first synthesis of the whole logic had four blocks with such paths:

- prbs7_check summed its errors bit by bit inside the eight-step checking loop and added the sum to a 16-bit count compared with 0xFFF7, all in one clock (16.9 ns at ss_n40C_1v60).
- lane_sequencer formed each interval's end from the settings in every clock: the count plus one, the zero length plus the time-out, then the comparison and the next state.
- clock_sequencer did the same, with the count plus two for the trail's last clock.
- impedance_calibration's 13-bit age counter rippled through all of its bits.

We restructured these blocks so that no adder lies between a state register and the next state, and so that wide sums have a clock of their own:

- Both sequencers keep the elapsed clocks of the state, the present one included, in a register held at 512, where they kept the count from 0. Each state ends when the elapsed clocks reach its setting. Since elapsed is at least 1, a setting of 0 ends after one clock like a setting of 1, so the floor of one clock needs no logic. The prepare length (and in clock_sequencer the trail's length less one) is registered a clock after the timing shadow. It is first used in LP-00, at least a clock after the last LP-11 clock in which the shadow can change.
- lane_sequencer's time-out counts the clocks spent in HS-zero beyond its length and compares them with the setting, so the sum of the two is never formed.
- prbs7_check tests a byte for lock on the received bits alone and, once locked, predicts from its free-running reference alone. A predicted bit then depends on at most two bits predicted before it, and no chain runs through all eight steps. A byte's checked flag and its bits in error are registered, summed at the next clock (the errors in a tree) and added to the counts at the clock after that. The 16-bit add takes each upper nibble's increment by the carry into it and holds at 16'hFFFF when the sum would carry out of bit 15.
- impedance_calibration's age steps its upper half when the lower half wraps, and the wrap is registered a clock ahead.

The sequencer intervals are unchanged at the pins. A counter that starts from 1 in place of 0 ends each state on the same clock, and the sums that moved out of the path are used no earlier than before. The checker's counts now take in a byte two clocks after the clock that takes the byte, where they took it on that clock. With the counts registered only once before the add, the path from check_byte through the lock test and the 8-bit error sum still missed by 2.95 ns at ss_n40C_1v60, so the bits are registered before they are summed. The counts also hold at 16'hFFFF only once a sum would pass it. Before, any count above 0xFFF7 went to 0xFFFF at its next checked byte. Nothing in the lane or the benches reads prbs7_check. ``tests/rtl/tb_prbs.sv`` waits the two clocks, and it has a case for the latency (120, 128 and 136 bits on the three clocks after a clean burst) and one for saturation (65528 bits and 65520 errors after 8192 bytes of a stream inverted from its third byte, then 16'hFFFF for each).

Yosys's own Verilog reader, which the stock flow uses, stopped at a ``return`` in impedance_calibration. Both of its functions now assign their result to the function's name.

Timing check
------------

``make logic-timing`` runs ``flow/logic_timing.sh``. It synthesises sirdo_logic with Yosys as the stock flow does (``flow/logic_synth.tcl``): the RTL is read with read_verilog and flattened, adders go to the platform's full and half adders, flip-flops and gates are mapped against sky130_fd_sc_hd__tt_025C_1v80 without the platform's dont-use cells, and abc gets the first clock period of the SDC as the flow passes it. OpenSTA then times the netlist with ideal clocks and ``flow/sirdo_logic.sdc`` at each library:

- ck125 at 8 ns and ck250 at 4 ns, phase aligned, with 0.1 ns of uncertainty
- every input and output 1.6 ns from ck125, and 5 fF on every output
- each nibble pair against the ck250 edge that selects it in ser4to2, from the nibble budget below
- a derate of 0.95 early and 1.05 late on cells and nets

The script prints the cell and flip-flop counts, the worst setup and hold slack at each library, the worst setup slack of each block and the worst setup path at each ss library. A missing tool or library, a latch, an unconstrained path or a missing report line fails it, and so does a negative slack. Nothing is repaired, buffered or placed, so high-fanout nets such as rst_n carry no buffers yet.

The specification's slow end is 1.71 V at 85 C and at -40 C, and the kit has no sky130_fd_sc_hd Liberty between those temperatures at 1.71 V. The check's slow libraries are ss_100C_1v60 and ss_n40C_1v60, both slower than that end. At 1.60 V the cold library is the slower one for this logic. ff_n40C_1v95 is the fast library.

Results
-------

Both columns come from ``flow/logic_timing.sh`` and ``flow/sirdo_logic.sdc`` of commit 923ecb7, run on the RTL of commit 14b3e11 (before) and of commit 923ecb7 (after). Slack is in ns.

============== ============ =========== ============ ===========
library        setup before setup after hold before  hold after
============== ============ =========== ============ ===========
ss_n40C_1v60   -9.372       -0.262      0.563        0.563
ss_100C_1v60   -7.796       -0.199      0.531        0.531
ff_n40C_1v95   0.346        0.346       0.092        0.092
============== ============ =========== ============ ===========

The netlist grew from 2,175 cells and 376 flip-flops to 2,243 cells and 433 flip-flops, and holds no latch. Worst setup slack of each block at ss_n40C_1v60 (ns):

=============== ====== =====
block           before after
=============== ====== =====
prbs_checker    -9.372 0.374
data_lane       -4.874 1.632
clock_lane      -0.935 1.308
calibration     0.289  0.699
serializer      0.420  0.414
registers       1.354  1.735
nibble ports    -0.262 -0.262
=============== ====== =====

The nibble ports are the one negative slack after the changes, at both ss libraries. Inside the logic the worst paths at ss_n40C_1v60 are the checker's 16-bit add (0.374 ns) and the byte's path into serializer_8to4 (0.414 ns), which has 2 ns from the ck125 rise to the ck250 fall by design. At ss_100C_1v60 the worst inside the logic is that serializer path (0.499 ns). Hold is set by the nibble's minimum output delay at every library. abc's choices move the slack of a block by a few hundred picoseconds from one netlist to the next, so these figures hold for this netlist only.

The sequencers were also run against their previous versions in an Icarus testbench of our own, not kept, with random requests, valid bytes and timing sets (settings 0, 1, 2, 255 and small values): 1.3 million byte clocks, every state, time-outs and the saturated count, without one output differing. The checker's new loop gave the old one's reference, lock and counts for every seed and byte, with the seed full or not yet full (65,536 cases), the new 16-bit add gave the plain sum held at 16'hFFFF for every count and byte sum (1,048,576 cases), and both checkers gave the same lock and counts, two clocks apart, over 100,000 byte clocks of random, clean and corrupted PRBS7. The lane, clock entry and driver co-simulation wrappers gave identical outputs with the old and the new RTL over two bursts and a calibration, and so did the model bench's calibration on a replica table of our own. The synthesised netlist matched the RTL over 60,000 byte clocks of random traffic with the kit's functional cell models.

Nibble timing
-------------

ser4to2 passes (d0, d1) to its masters while ck250 is low and (d2, d3) while it is high, and the masters close on each ck500i fall, 1 ns after each ck250 edge. serializer_8to4 launches each pair on the ck250 edge before the one that selects it, so a pair has 3 ns from its launch to the masters and is launched 1 ns after the masters took the port's previous pair:

============ ========== ================ =========== =======================
port         byte bits  launched on      selected on taken by the masters
============ ========== ================ =========== =======================
nibble[3:2]  1:0        ck250 fall, +2   rise, +4    +5 ns
nibble[1:0]  3:2        ck250 rise, +4   fall, +6    +7 ns
nibble[3:2]  5:4        ck250 fall, +6   rise, +8    +9 ns
nibble[1:0]  7:6        ck250 rise, +8   fall, +10   +11 ns
============ ========== ================ =========== =======================

Times are from the ck125 rise that launches the byte. The byte is taken on the ck250 fall 2 ns after that rise, with the ck125 level at that fall as the select, as before. The rise-launched pair comes from a register loaded on the fall, so nothing on the rise reads the byte. Byte bit k still leaves the pins at UI k, LSB first, 6 ns after the byte's launch where it was 4 ns, so the data lane's bits are 2 UI later against the sequencer's LP and HS controls.

We changed to this because the previous serializer_8to4 launched the whole nibble on the ck250 fall, which left (d0, d1) 1 ns from launch to capture. At ss the retime bench kept every bit in order with 0.70 ns of nibble delay and lost 14 of 88 at 0.84 ns, while the synthesised nibble flop (dfrtn_1 into 5 fF) alone took 0.862 ns at ss_n40C_1v60 and 0.799 ns at ss_100C_1v60 with the late derate, before any clock tree, port buffer or route. With the budget of 0.70 ns the nibble ports had -0.262 and -0.199 ns of setup slack at the two ss libraries (commit 923ecb7, table above).

The retime bench delays the clocks of the co-simulated serializer by the nibble delay. With the pairs launched early the masters' data node settles at the select edge until the delay passes 2 ns, and beyond that their setup slack falls one for one:

============ ====== =================== ================ =============== =================
nibble delay corner masters' setup (ps) worst setup (ps) worst hold (ps) bits out of order
============ ====== =================== ================ =============== =================
0.35 ns      tt     971.0               661.1            263.2           0
0.70 ns      ss     957.9               544.2            366.9           0
2.00 ns      ss     957.9               544.2            366.9           0
2.40 ns      ss     607.3               543.4            366.9           0
2.60 ns      ss     407.2               407.2            366.9           0
2.70 ns      ss     307.3               307.3            366.8           0
2.80 ns      ss     206.5               3.9              18.6            24 of 88
2.90 ns      ss     106.2               106.2            317.8           24 of 88
============ ====== =================== ================ =============== =================

The 0.35 and 2.00 ns rows are ``signoff sim signoff/sirdo.toml retime --corner tt`` and ``--corner ss`` on commit f1458f8. The other ss rows are the same bench and RTL with only the budget line of ``flow/sirdo_logic.sdc`` changed. Before the change the bench gave 646.3 ps of setup and 263.2 ps of hold at tt (our run of commit c5eda1b), and 307.4 and 366.9 ps at ss with 0.70 ns (CI's run of commit 44d6e84), both with the masters' setup as the worst. At 2.80 ns the masters still read 206.5 ps because the slack leaves out the latch's own setup time, and the odd slave falls to 3.9 ps of setup and 18.6 ps of hold. ser4to2 is shown to take the pairs at ss with 2.70 ns and fails at 2.80 ns, so the limit lies between the two, 2 ns later than before.

``flow/sirdo_logic.sdc`` sets ``nibble_budget_ns`` to 2.00, which leaves 0.70 ns of the 2.70 ns to the logic's ck250 tree, and a pair that meets it is on its port by its select edge. nibble[3:2] has a maximum output delay of 2.0 ns less the budget against the ck250 rise, and nibble[1:0] the same against the fall. Both have a minimum output delay of -1.0 ns, so the hold check asks only that a pair does not arrive before the masters take the port's previous pair, 1 ns after the earlier edge. ``benches/retime.tcl`` reads the same line, delays the nibble by it at the slow process and fails without it. At tt and ff it keeps the dfrtp_1 figures of 350 and 200 ps.

``make logic-timing`` on commit f1458f8 (``flow/logic_timing.sh`` and ``flow/sirdo_logic.sdc`` of that commit), against commit 923ecb7 with its own script and SDC. Slack is in ns:

============== ============ =========== ============ =========== =================== ==================
library        setup before setup after hold before  hold after  nibble setup after  nibble hold after
============== ============ =========== ============ =========== =================== ==================
ss_n40C_1v60   -0.262       0.374       0.563        0.669       1.038               1.523
ss_100C_1v60   -0.199       0.497       0.531        0.643       1.101               1.499
ff_n40C_1v95   0.346        0.493       0.092        0.134       1.646               1.089
============== ============ =========== ============ =========== =================== ==================

No setup or hold slack is negative. The nibble columns are the worst of the four ports, read by OpenSTA from the same netlist and SDC. The worst setup path is the checker's 16-bit add at ss_n40C_1v60 (0.374 ns) and the byte's path into serializer_8to4 at ss_100C_1v60 (0.497 ns). The worst hold is now inside the checker at ff_n40C_1v95 (0.134 ns), where it was the nibble's minimum output delay. The path from the fall-launched register to the rise-launched pair has 0.821 ns of setup slack at ss_n40C_1v60. The netlist has 2,207 cells and 435 flip-flops (two more than before) and no latch.

``tests/rtl/tb_serializer.sv`` takes the selected pair 1 ns after every ck250 edge, as ser4to2 does. It checks that nibble[3:2] changes only on ck250 falls and nibble[1:0] only on rises, that every pair taken was launched 3 ns earlier, that each byte's four pairs are on their ports from 5 ns after its launch, and the order of 0xB8 and a walking one, with reset released on each of the four ck250 edges of a byte clock. The planted slips ``serializer_rise_pair_on_fall`` and ``serializer_pairs_swapped`` fail it. With the previous serializer_8to4 the retime bench at tt reads 24 bits out of order, so its bit-order check sees a shift of 2 UI.

Lane intervals
--------------

The lane was not run with this change. The sequencer's LP and HS controls keep their byte clocks, so the intervals that end on data move by the 2 ns:

- T_HS-TRAIL is read from the last data crossing to the end of HS, so it should lose 2 ns, to about 73.3, 66.6 and 73.5 ns at tt, ss and ff against 64 ns (75.3, 68.6 and 75.5 ns on commit fbcb5fc).
- Prepare plus HS-zero is read to the start of the sync byte, so it should gain 2 ns, to about 167.6, 164.2 and 169.8 ns against 155 ns.
- T_HS-PREPARE, LP-01 and the clock lane's intervals end on LP or HS controls and do not move. T_CLK-POST starts at the end of the data lane's trail, which does not move.
- The data keeps its phase against the forwarded clock, because 2 UI is a whole ck500i period.

The byte of the last TRAIL clock is on the pins from 6 to 14 ns after its launch, so it has left them 2 ns before BREAK_OUT disables HS, where it was 4 ns, and the FLUSH byte behind it carries the same trail value. The zero byte loaded with BREAK_OUT reaches the pins 6 ns after HS is disabled, where it was 4 ns. No sequencer change is needed, and the closest limit is T_HS-TRAIL at ss, with about 2.6 ns to spare.

Runs: ``make logic-timing`` (Yosys 0.69, OpenSTA 3.1.0), ``bash tests/rtl/run.sh``, ``tclsh benches/logic.tcl``, and ``signoff sim signoff/sirdo.toml retime --corner tt`` and ``--corner ss``, all on the schematic where a circuit is simulated.
