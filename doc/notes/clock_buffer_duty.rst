Duty error of clock_buffer
==========================

What failed
-----------

The first clock_buffer had an input inverter, a pass gate and an output inverter for the true output, three inverters for the complement, and a cross-coupled pair on the two inner nodes. All pfets were twice their nfets. With 20 fF on each output and a 50 ohm clock with 50 ps edges, the true output was high for 1061 ps of each 2 ns at tt, a duty error of 3%. With every pfet at 2.8 times its nfet the error was still 21 ps at tt, 3 ps at ss and 35 ps at ff.

Cause
-----

The rising output edge went through two nfet-driven transitions and one pfet-driven one, and the falling edge the reverse. The difference between pfet and nfet strength therefore did not cancel, and it moves between corners (the pfet is relatively weaker at ff and -40 C).

Fix
---

The true output now comes through two inverters with about the same fanout, so each edge has one nfet and one pfet transition. The complement comes through a pass gate and one inverter, and a cross-coupled pair on the outputs holds the two crossings together. Sizes were chosen from a bounded grid of 64 points at tt, ss and ff. With the lane loads (ser4to2, mux2to1 and 6 fF of wire per clock net), the ck500 buffer has a duty error of 2.2 to 4.8 ps and a skew of at most 3.4 ps.

Runs: scratch transient decks of clock_buffer at tt, ss and ff, first with 20 fF loads and then with the lane loads (schematic, estimated wire loads).
