Logic timing at the slow corner
===============================

Design
------

``rtl/sirdo_logic.sv`` is the synthesisable top of the logic. It holds register_block, impedance_calibration, prbs7 and prbs7_check, both sequencers, a drive_stepper for each lane and serializer_8to4, wired as in the lane's co-simulation wrapper. ck125 clocks everything but serializer_8to4, which runs on the falling edge of ck250.

At ss_n40C_1v60 a full adder of the kit takes about 1.0 ns from carry to carry and a half adder 0.45 ns, and the stock flow maps every adder onto a ripple of these cells. An 8-bit sum therefore costs most of a byte clock, and a path through two of them does not fit. The first synthesis of the whole logic had four blocks with such paths:

- prbs7_check summed its errors bit by bit inside the eight-step checking loop and added the sum to a 16-bit count compared with 0xFFF7, all in one clock (16.9 ns at ss_n40C_1v60).
- lane_sequencer formed each interval's end from the settings in every clock: the count plus one, the zero length plus the time-out, then the comparison and the next state.
- clock_sequencer did the same, with the count plus two for the trail's last clock.
- impedance_calibration's 13-bit age counter rippled through all of its bits.

We restructured these blocks so that no adder lies between a state register and the next state, and so that wide sums have a clock of their own:

- Both sequencers keep the elapsed clocks of the state, the present one included, in a register held at 512, where they kept the count from 0. Each state ends when the elapsed clocks reach its setting. Since elapsed is at least 1, a setting of 0 ends after one clock like a setting of 1, so the floor of one clock needs no logic. The prepare length (and in clock_sequencer the trail's length less one) is registered a clock after the timing shadow. It is first used in LP-00, at least a clock after the last LP-11 clock in which the shadow can change.
- lane_sequencer's time-out counts the clocks spent in HS-zero beyond its length and compares them with the setting, so the sum of the two is never formed.
- prbs7_check tests for lock on the received window itself, which until lock is what the reference holds. A predicted bit then depends on at most two bits predicted before it, and no chain runs through all eight steps. The bits checked and the bits in error are registered, summed at the next clock (the errors in a tree, the checked bits from where their run starts) and added to the counts at the clock after that. The 16-bit add takes each upper nibble's increment by the carry into it and holds at 16'hFFFF when the sum would carry out of bit 15.
- impedance_calibration's age steps its upper half when the lower half wraps, and the wrap is registered a clock ahead.

The sequencer intervals are unchanged at the pins. A counter that starts from 1 in place of 0 ends each state on the same clock, and the sums that moved out of the path are used no earlier than before. The checker's counts now take in a byte two clocks after the clock that takes the byte, where they took it on that clock. With the counts registered only once before the add, the path from check_byte through the lock test and the 8-bit error sum still missed by 2.95 ns at ss_n40C_1v60, so the bits are registered before they are summed. The counts also hold at 16'hFFFF only once a sum would pass it. Before, any count above 0xFFF7 went to 0xFFFF at its next checked byte. Nothing in the lane or the benches reads prbs7_check. ``tests/rtl/tb_prbs.sv`` waits the two clocks, and it has a case for the latency (121, 129 and 137 bits on the three clocks after a clean burst) and one for saturation (65529 bits and 65528 errors after 8192 bytes of an inverted stream, then 16'hFFFF for both).

Yosys's own Verilog reader, which the stock flow uses, stopped at a ``return`` in impedance_calibration. Both of its functions now assign their result to the function's name.

Timing check
------------

``make logic-timing`` runs ``flow/logic_timing.sh``. It synthesises sirdo_logic with Yosys as the stock flow does (``flow/logic_synth.tcl``): the RTL is read with read_verilog and flattened, adders go to the platform's full and half adders, flip-flops and gates are mapped against sky130_fd_sc_hd__tt_025C_1v80 without the platform's dont-use cells, and abc gets the first clock period of the SDC as the flow passes it. OpenSTA then times the netlist with ideal clocks and ``flow/sirdo_logic.sdc`` at each library:

- ck125 at 8 ns and ck250 at 4 ns, phase aligned, with 0.1 ns of uncertainty
- every input and output 1.6 ns from ck125, and 5 fF on every output
- the nibble against the ck250 fall, from the nibble budget below
- a derate of 0.95 early and 1.05 late on cells and nets

The script prints the cell and flip-flop counts, the worst setup and hold slack at each library, the worst setup slack of each block and the worst setup path at each ss library. A missing tool or library, a latch, an unconstrained path or a missing report line fails it, and so does a negative slack. Nothing is repaired, buffered or placed, so high-fanout nets such as rst_n carry no buffers yet.

The specification's slow end is 1.71 V at 85 C and at -40 C, and the kit has no sky130_fd_sc_hd Liberty between those temperatures at 1.71 V. The check's slow libraries are ss_100C_1v60 and ss_n40C_1v60, both slower than that end. At 1.60 V the cold library is the slower one for this logic. ff_n40C_1v95 is the fast library.

Results
-------

Both columns come from ``flow/logic_timing.sh`` and ``flow/sirdo_logic.sdc`` of commit 68b8f17, run on the RTL of commit f44acf5 (before) and of commit 68b8f17 (after). Slack is in ns.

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

Nibble budget
-------------

The nibble leaves serializer_8to4 on a ck250 fall, and ser4to2's masters take it on the ck500i fall 1 ns later. The retime bench applies the logic's delay to the clocks of the co-simulated serializer. Its masters' setup slack falls one for one with that delay:

============== ======= ============= ===== ==================
nibble delay   corner  setup (ps)    hold  bits out of order
============== ======= ============= ===== ==================
0.35 ns        tt      646.3         263.2 0
0.70 ns        ss      307.4         366.9 0
0.84 ns        ss      167.5         246.9 14 of 88
============== ======= ============= ===== ==================

The tt run is ours, with the bench of commit 68b8f17. The 0.70 ns row is CI's run of commit 44d6e84, whose ss deck is the one the bench now writes. The 0.84 ns row is our run of the same bench with the budget set to 0.84 ns. At 0.84 ns the setup row still reads above its 150 ps, but the masters missed the high nibble, because the slack leaves out the latch's own setup time. The latest delay at which ser4to2 is shown to work at ss is therefore 0.70 ns, and the limit lies between 0.70 and 0.84 ns.

``flow/sirdo_logic.sdc`` sets ``nibble_budget_ns`` to 0.70, and its output delay on the nibble is the period less the budget, against the ck250 fall. With the clock uncertainty the flow must bring the nibble out by 0.60 ns. ``benches/retime.tcl`` reads the same line and delays the nibble by it at the slow process, and it fails without the line. At tt and ff it keeps the dfrtp_1 figures of 350 and 200 ps.

The logic cannot meet this budget. Its nibble flop (dfrtn_1 into 5 fF) gives 0.862 ns at ss_n40C_1v60 and 0.799 ns at ss_100C_1v60 with the late derate, before any clock tree, port buffer or route. No flip-flop of the library reaches 0.60 ns there. The fastest give 0.62 ns at ss_100C_1v60 and 0.67 ns at ss_n40C_1v60 from their tables at 5 fF, before the derate. ser4to2 does not take the nibble at a delay the flow can meet, and closing that needs a change to where the nibble is retimed, which is not made here.

Runs: ``make logic-timing`` (Yosys 0.69, OpenSTA 3.1.0), ``bash tests/rtl/run.sh``, ``tclsh benches/logic.tcl``, and ``signoff sim signoff/sirdo.toml retime --corner tt`` and ``--corner ss``, all on the schematic where a circuit is simulated.
