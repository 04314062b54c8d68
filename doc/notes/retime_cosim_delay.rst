Retiming bench bit order
========================

What failed
-----------

The first runs of benches/retime.tcl at tt, ss and ff reported 14 order errors out of 88 bits at every corner, while every latch still showed more than 150 ps of setup and hold slack.

Cause
-----

The d_cosim model was left at its default output delay of 1 ns. With the 350 ps flop delay added in the adc_bridge, the nibble reached ser4to2 about 1.44 ns after the ck250 falling edge (23.46 ns against an edge at 22.03 ns in the tt run), past the ck500 falling edge at 23.1 ns that should capture d0 and d1. The pair was then taken from the wrong nibble on some captures. The slack figures could not show it, because the data was stable around each edge, only one cycle late.

Fix
---

The d_cosim model in the bench sets `delay=1p`, so the only logic delay is the flop clock-to-output given in the adc_bridge. The nibble now changes 0.44 ns after the ck250 edge at tt and the runs at tt, ss and ff report no order errors. A bench with the two mux inputs swapped reports 22 order errors, so the count does detect a wrong order.

Runs: benches/retime.tcl at tt, ss and ff, with a netlist of the four clocking cells (schematic, estimated wire loads).
