LP driver sizing
================

Slow rise into 30 pF
--------------------

The first lp_driver had a 30 um pull-up, a 3.5 um pull-down and 5 uA on each gate ramp. The edge bench at tt (30 pF and tx_pad on the pin, schematic) gave a 15 to 85% rise of 26.8 ns, above the 25 ns limit, and a fall of 20.9 ns.

The pull-up alone was near 250 ohm at 1.2 V of gate drive, so the RC part of the edge was already 13 ns and the ramp of the large gate added the rest. We widened the pull-up to 50 um and the pull-down to 5 um, doubled the pull-up ramp current to 10 uA and put a 76 fF MIM capacitor on the pull-down gate. The same bench then gave 14.6 to 18.8 ns rise and 13.7 to 22.6 ns fall over tt, ss and ff. At ss with -40 C and a 1.14 V rail that pull-up rose in 53 ns, and it was replaced by a low-threshold device (note LP pull-up gate drive when slow, cold and low).

Model bin failure at ff
-----------------------

A 6 um pull-down drawn as two 3 um fingers stopped the ff run (-40 C) before the transient. The nfet_01v8 bin that covers 3 um fingers at L = 0.15 um reports a negative u0 and pclm at that temperature, and ngspice aborts. The pull-down uses 2.5 um fingers, which fall in a bin that runs at every corner.
