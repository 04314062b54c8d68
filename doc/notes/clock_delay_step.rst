Steps of clock_delay
====================

What failed
-----------

The first clock_delay was one inverter (0.42/1.2 um) driving one node loaded by MIM capacitors of 1, 2 and 4 units (1.41 um squares) through nfet switches. Its steps were 29.5 ps for the rising edge and 26.6 ps for the falling edge at tt, and 52 ps and 39 ps at ss, so the clock duty changed with the code. A version with two loaded nodes in series and 1 um MIM units balanced the edges (13.7 and 14.0 ps a step at tt) but its steps were 22 ps at ss and 8 ps at ff.

Cause
-----

The slow ramp on a loaded node crosses the next inverter's threshold at a time that depends on where that threshold sits, and it sits off mid-rail by a different amount at each corner. A small MIM capacitor also spreads by 24 to 33% between tt and the ss and ff corners, because the corner edge bias is a large part of a 1 um side.

Fix
---

Two loaded stages are placed in series, so the node of one rises while the node of the other falls and their errors cancel. The loads are nfet gate capacitors with the switch on the ground side, which spread less over the corners than the small MIM capacitors. The gate capacitors charge more on a falling node than on a rising one, and the second stage's driver sees a slow ramp, so the second node's capacitors are shorter (L = 1.15 um against 1.75 um) to even out the rising and falling steps.

With a clock_buffer and its lane load behind it, code 7 now adds 104.7 ps (rising edge) and 102.5 ps (falling edge) at tt, 133.3 and 126.0 ps at ss, and 83.1 and 84.5 ps at ff. Every code is later than the one below it at all three corners.

Runs: scratch transient decks of clock_delay at tt, ss and ff, every code (schematic, estimated wire loads).
