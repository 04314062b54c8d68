Duty-cycle distortion of mux2to1
================================

What failed
-----------

The first mux2to1 had both tristate stacks with nfets of 0.84 um and pfets of 1.68 um. Driven by a 50 ohm clock pair with 50 ps edges and with even tied high and odd low, its output was high for 1024.5 ps of each 2 ns at tt, 25.7 ps at ss and 22.6 ps at ff, against a limit of 10 ps.

Cause
-----

The output falls through the pfet stack of the tristate and the nfet of the output inverter. The two-pfet stack at twice the nfet width was too weak, so the falling output edge came about 24 ps after the rising one.

Fix
---

The pfets of both tristates are 2.4 um. With the same clocks the high time is within 2.6 ps (tt), 3.5 ps (ss) and 5.3 ps (ff) of 1 ns.

Runs: scratch transient decks of mux2to1 at tt, ss and ff (schematic, estimated wire loads).
