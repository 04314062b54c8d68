Drawn sst_driver
================

The segmented driver of one pin and its last pre-driver stage are drawn by ``layout/sst_driver.tcl`` in Magic from the kit's device generators, and ``make layout`` writes ``build/layout/sst_driver.gds`` and the extracted netlist beside it. ``make layout-png`` draws ``doc/sst_driver_layout.png`` from that GDS with KLayout's Python module.

Floorplan
---------

One unit is drawn once and stepped 59 times at a 3.2 um pitch for each half. A unit holds a leg (NMOS and a 1.09 by 30 um res_generic_po) with its NAND2 and inverter, and its devices drop straight onto horizontal metal2 tracks in four bands:

- band A above the p-row: vdd, the NAND output and the leg gate
- band B between the rows: up (down in the pull-down half), the code bit or group enable, and the NAND output
- band C below the n-row: vss, the NAND's series node, the NAND output and the leg gate
- band D above the leg: vddhs (vss) and the node between the NMOS and the poly

The tracks of a group run over that group's units only, so every group's internal nets are single nets as in the schematic, where each group is one instance with m and mult. A metal3 jumper in the group's first units joins the tracks of the NAND output and of the leg gate across the bands, and a metal3 riser takes the code bit or enable to the cell's edge. The groups sit in the order of the schematic from the left: group_en0 (6), group_en1 (15), group_en2 (7), then the trim bits 4 to 0 (16, 8, 4, 2, 1).

The pull-up row sits above the pad strap and the pull-down row is the same row flipped below it, so the poly legs of both halves land on one metal1 strip. The strip goes to a 4 um metal4 pad strap through a via stack at every unit. vddhs has a 3.6 um metal4 strap over the pull-up legs, and vdd and vss have metal4 straps over bands A and C that meet metal3 verticals at the left edge. Pins for up, the codes and the enables are metal3 risers at the top edge, down and the pull-down codes at the bottom edge, and pad, vddhs, vdd and vss are metal4 at the left edge.

Every unit has its own substrate tap row between the leg and the n-row and its own n-tap row in the well, tied by local interconnect to the NAND's source, so no diffusion is more than about 3.5 um from a tap. A shorted dummy poly leg stands at each end of each row, so the end units see the same poly neighbours as the others. No guard ring is drawn around the cell, and the lane floorplan decides any ring between this cell and its neighbours.

The cell is 201 by 92 um (18,529 um2 in ``signoff run signoff/sst_driver.toml``).

Extraction
----------

signoff's own extraction writes one device for every unit, 944 transistors for one pin where the schematic has 112 grouped instances. The lane holds four pins, so it would have run with about four times the transistors that it has now, against a lane that already takes 61 to 67 CPU minutes a corner. The configurations therefore name the project's own extraction (``extracted``), which the layout script makes with Magic on the same layout: capacitance only, flat, with parallel transistors merged (``ext2spice merge aggressive``) and each node's junction area shared out over its devices (``ext2spice -d``). Each group's inner nets carry a label with the schematic's name, so the netlist uses the schematic's net names. signoff checks that this netlist matches the schematic and holds at least half of Magic's capacitance. The script then edits what Magic writes:

- ``mult`` equal to the merge count on every merged transistor, so that the kit draws a group's mismatch as that of its units
- the legs' resistors merged into one instance a group, with ``m`` and ``mult``, and the shorted dummies left out (their capacitance stays)
- the field-oxide capacitance of every poly leg's body, half at each end, by the formula that the kit gives its own poly resistors (1.06e-4 F/m2 over the width less 0.056 um and the length plus 2.08 um), because the kit's res_generic_po model has none and Magic leaves a device's own capacitance to its model
- capacitors of 0 F dropped

The resistors are merged because of the lane's operating point. With the 118 legs as single resistors, five of six runs of the lane deck at tt converged to an operating point with the four pins at -0.594 V and 1.23 mA out of vddhs, where the grouped schematic gives 0 V. About 2 mA then enters the die with no path out, so that point is false, and each of those transients stopped within 63 ps with a time step too small at the die's vss lead. The sixth run, signoff's own lane at tt, started from the right point but stopped at 65 ns with the same message after 28 CPU minutes. The six netlists differed only in capacitors of 0 F, net names, the dummies and the order of the band A tracks. With the resistors grouped the operating point was right in all four runs, and the three that ran the lane's first 100 ns took 595 to 603 CPU seconds, against 588 for the schematic with its estimated loads (scratch copies of that lane deck, run side by side, not kept).

The first extraction left out ``-d``. Magic then gave each node's whole junction area to one device, and a merged device multiplies its area by the merge count, so the junctions were counted up to 16 times. The pad's capacitance with every leg off came out at 1480 fF and the 20 to 80% edges at 134 and 117 ps (``driver_edges`` bench at tt), against 841 fF and 52 and 38 ps with the areas shared out. A lane run had been started on that netlist and was stopped when the pad figure came in.

What the extraction does not see
--------------------------------

Each leg's poly has a head of 0.115 um from the resistor body to three licon contacts at each end (the generator's default of 1.985 um was shortened, and DRC passes). At tt that is about 5 ohm of poly and 48 ohm of contacts (145 ohm a contact in the kit's parameters) at each end, so about 110 ohm a unit, 5.5% of its 2.0 kohm. Neither the kit's res_generic_po model nor a capacitance-only extraction counts it. A run of ``benches/driver_codes.tcl`` on the extracted netlist with every leg lengthened by the equivalent 2.36 um (scratch copy of the netlist, not kept) moved the codes found from 12/12 to 14/14 at tt, from 25/24 to 28/27 at ss and from 3/3 to 4/5 at ff (pull-up/pull-down), so in silicon ss keeps 2 to 3 codes of range above it instead of 6 to 7. Calibration still finds every code inside 1 to 30.

Schematic and extraction at tt
------------------------------

The schematic column is the schematic as it stood before the drawing, with its estimated wire loads and poly capacitance (commit c8ec15d). The impedance is that of the code sweep's code nearest 50 ohm. Edges and pad capacitance come from ``benches/driver_edges.tcl``, one pin toggled at 500 MHz through its last stage into 50 ohm to vddhs/2 and 200 fF, and a second pin with every leg off under a 500 MHz AC source.

======================================= ===================== ============ =============
figure at tt                            schematic (c8ec15d)   extracted    change
======================================= ===================== ============ =============
pull-up impedance, code 12 (ohm)        50.28                 50.28        0%
pull-down impedance, code 12 (ohm)      50.37                 50.37        0%
pad capacitance, every leg off (fF)     712                   841          +18%
pad rise, 20 to 80% (ps)                38.7                  51.5         +33%
pad fall, 80 to 20% (ps)                26.7                  37.8         +41%
lane eye height at the clock (mV)       150.9                 151.2        +0.2%
lane eye width against the clock (UI)   0.850                 0.847        -0.4%
======================================= ===================== ============ =============

The schematic's lane figures are CI's run of commit c2fd9b3 and the extracted ones CI's run of commit 44d6e84. The impedance is a DC figure and the devices are the same, so it does not move. The other moves over 5% have one cause, wiring that the estimates put too low:

- Magic gives the pad 78 fF of wiring (the metal1 strip under the legs' feet, the 4 um metal4 strap and a via stack a unit) against 20 fF estimated, and the nodes between each leg's NMOS and its poly 84 to 93 fF a half against 59 fF. Seen through the poly, those add about 130 fF at the pad, and the pad's time constant (25 ohm with the 200 fF load) grows by 14%, about 4.5 ps of each edge.
- The leg gates carry 171 to 172 fF of wiring a half against 30 fF estimated, and the NAND outputs 242 fF against 18 fF, because each group's inner nets run as tracks over all its units in two or three bands and are joined by a jumper. The last stage's inverters are small, so the legs turn on more slowly and the pad edges slow by another 7 to 8 ps.

The same gate-drive wiring switches with the data, so the lane's energy rose from 6.80 to 10.00 pJ per PRBS bit at tt (9.58 to 10.66 over the corners, against 6.66 to 7.06), its power in LP-11, where the clock lane runs, from 4.69 to 6.52 mW, and vdd ripple from 6.7 to 10.8 mV. The eye did not move by more than 0.4%. Fewer bands for the NAND output and the leg gate, or tracks of a group that stop at each unit's own jumper, would take most of that wiring back (not tried).

The bare schematic, with neither estimates nor poly capacitance, gives 25.4 and 15.6 ps and 159 fF. The extracted edges are 41 to 61 ps over the corners (``driver_edges`` at tt, ss and ff), a twentieth of the unit interval.
