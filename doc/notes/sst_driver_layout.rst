Drawn sst_driver
================

The segmented driver of one pin and its last pre-driver stage are drawn by ``layout/sst_driver.tcl`` in Magic from the kit's device generators, and ``make layout`` writes ``build/layout/sst_driver.gds`` and the extracted netlist beside it. ``make layout-png`` draws ``doc/sst_driver_layout.png`` from that GDS with KLayout's Python module.

Floorplan
---------

One unit is drawn once and stepped 59 times at a 3.2 um pitch for each half. A unit holds a leg (NMOS and a 1.09 by 30 um res_generic_po) with its NAND2 and inverter, and its devices drop straight onto horizontal metal2 tracks in four bands:

- band A above the p-row: vdd, the NAND output and the leg gate
- band B between the rows: up (down in the pull-down half), the code bit or group enable, and the NAND output
- band C below the n-row: vss, the NAND's series node, the NAND output and the leg gate
- band D above the leg: the node between the NMOS and the poly

The tracks of a group run over that group's units only, so every group's internal nets are single nets as in the schematic, where each group is one instance with m and mult. A metal3 jumper in the group's first units joins the tracks of the NAND output and of the leg gate across the bands, and a metal3 riser takes the code bit or enable to the cell's edge. The groups sit in the order of the schematic from the left: group_en0 (6), group_en1 (15), group_en2 (7), then the trim bits 4 to 0 (16, 8, 4, 2, 1).

The pull-up row sits above the pad strap and the pull-down row is the same row flipped below it, so the poly legs of both halves land on one metal1 strip. The strip goes up to the pad strap through a stack of several cuts a level in every unit. The pad strap, the vddhs strap over the pull-up legs and the vss strap over the pull-down legs are each a 4 or 3.6 um metal4 strap under a 5 or 6 um metal5 strap, joined by a row of via4 cuts along the whole length. Each leg's supply side (the pull-up drain, the pull-down source) goes straight up to its strap through its own stack, so no supply track runs in band D. vdd and the logic's vss have metal4 straps over bands A and C that meet metal3 verticals at the left edge.

Pins for the codes and the enables are metal3 risers at the top edge, the pull-down codes at the bottom edge, and up and down are metal3 risers from the middle unit of the row (unit 29), so the farthest NAND input is half a row from its pin. pad, vddhs and the pull-down legs' vss are labelled on metal5 at both ends of the row, as two labels of the same port, and vdd and vss are also labelled on metal4 at the left edge. The level above must join both ends of pad, vddhs and vss, because the strap figures below assume it.

Every unit has its own substrate tap row between the leg and the n-row and its own n-tap row in the well, tied by local interconnect to the NAND's source, so no diffusion is more than about 3.5 um from a tap. A shorted dummy poly leg stands at each end of each row, so the end units see the same poly neighbours as the others. No guard ring is drawn around the cell, and the lane floorplan decides any ring between this cell and its neighbours.

The cell is 201 by 92 um (18,529 um2 in ``signoff run signoff/sst_driver.toml``), the same as before the straps were redrawn.

Straps
------

In the first drawing the straps were metal4 alone and fed from the left edge only, the pull-down legs' vss reached its port through a 1.6 um metal3 strip about 70 um long, and every leg reached its strap through one cut a level. Neither the schematic nor the capacitance-only extraction sees that resistance. ``driver_straps`` measures it on the GDS.

For each half the 40 legs of code 12 with the three enables on each draw an equal share of the current, split evenly over the leg's contacts to metal1. The ports of the net are held together at 0 V, and the figure is the power lost in the net's metal and vias over the current squared, which for equal shares is the mean drop from the ports to the legs per ampere. The supply part runs from the vddhs (pull-up) or vss (pull-down) ports to the legs' supply-side contacts, the pad part from the pad ports to the contacts at the legs' poly feet, and each half's figure is their sum. The networks cover metal1 to metal5 and via1 to via4 of each net, grown from its labels, with the sheet and cut resistances of the kit's Magic extraction rules (0.125 ohm per square for metal1 and metal2, 0.047 for metal3 and metal4, 0.029 for metal5, and 4.5, 3.41, 3.41 and 0.38 ohm a cut of via1 to via4). The legs' own contacts below metal1 and the poly heads are left to the previous section. The row is at most 0.5 ohm a half (1% of 50 ohm) at tt. The bench also checks that the GDS has as many legs in each group as the extracted netlist.

KLayout's resistance extractor builds the networks, not Magic's ``extresist``. We tried ``extresist`` on these nets first, and it put each leg's node at the device terminal, so 64 to 94 ohm of poly, licon and local interconnect per leg (first drawing, pad port to poly ends) would have hidden the straps.

========================== ======================== ==================
figure at tt (ohm)         first drawing (f1773e8)  straps redrawn
========================== ======================== ==================
pull-up half, vddhs part   1.005                    0.108
pull-up half, pad part     0.747                    0.100
pull-up half               1.752                    0.208
pull-down half, vss part   3.405                    0.124
pull-down half, pad part   0.747                    0.100
pull-down half             4.151                    0.224
========================== ======================== ==================

The first drawing's figures confirm the estimate of about 2 ohm in series with the pull-up half and 4 ohm with the pull-down half, so the 50.28 and 50.37 ohm of the code sweep at tt were about 52.0 and 54.5 ohm with the straps. Most of the pull-down figure was the metal3 strip. With the straps redrawn the halves are 0.21 and 0.22 ohm. Fed from the left end alone, the redrawn straps give 0.52 and 0.53 ohm (scratch run of the same programs with the right-hand labels left out), which is why both ends must be joined.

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

The schematic column is the schematic as it stood before the drawing, with its estimated wire loads and poly capacitance (commit c8ec15d). The first drawing is the layout up to commit f1773e8 and the last column the layout with the straps redrawn. The impedance is that of the code sweep's code nearest 50 ohm. Edges and pad capacitance come from ``benches/driver_edges.tcl``, one pin toggled at 500 MHz through its last stage into 50 ohm to vddhs/2 and 200 fF, and a second pin with every leg off under a 500 MHz AC source.

======================================= ===================== ================ ================
figure at tt                            schematic (c8ec15d)   first drawing    straps redrawn
======================================= ===================== ================ ================
pull-up impedance, code 12 (ohm)        50.28                 50.28            50.28
pull-down impedance, code 12 (ohm)      50.37                 50.37            50.37
pad capacitance, every leg off (fF)     712                   841              863
pad rise, 20 to 80% (ps)                38.7                  51.5             51.9
pad fall, 80 to 20% (ps)                26.7                  37.8             38.1
lane eye height at the clock (mV)       150.9                 151.2            151.3
lane eye width against the clock (UI)   0.850                 0.847            0.849
lane energy, PRBS bits (pJ/bit)         6.80                  10.00            9.97
lane power in LP-11 (mW)                4.69                  6.52             6.48
======================================= ===================== ================ ================

The schematic's lane figures are CI's run of commit c2fd9b3, the first drawing's CI's run of commit 44d6e84 (energy and LP-11 power from commit b00e795), and the last column's ``signoff sim signoff/sirdo.toml lane --corner tt`` on commit c5b7eb2, which met every lane row at tt. Impedance, pad capacitance and edges of the first drawing and of the redrawn straps are ``signoff sim signoff/sst_driver.toml`` runs of ``driver_codes`` and ``driver_edges`` at tt on each layout. The impedance is a DC figure and the devices are the same, so it does not move. The other moves over 5% have one cause, wiring that the estimates put too low:

- Magic gives the pad 78 fF of wiring (the metal1 strip under the legs' feet, the 4 um metal4 strap and a via stack a unit) against 20 fF estimated, and the nodes between each leg's NMOS and its poly 84 to 93 fF a half against 59 fF. Seen through the poly, those add about 130 fF at the pad, and the pad's time constant (25 ohm with the 200 fF load) grows by 14%, about 4.5 ps of each edge.
- The leg gates carry 171 to 172 fF of wiring a half against 30 fF estimated, and the NAND outputs 242 fF against 18 fF, because each group's inner nets run as tracks over all its units in two or three bands and are joined by a jumper. The last stage's inverters are small, so the legs turn on more slowly and the pad edges slow by another 7 to 8 ps.

The same gate-drive wiring switches with the data, so in the first drawing the lane's energy rose from 6.80 to 10.00 pJ per PRBS bit at tt (9.58 to 10.66 over the corners, against 6.66 to 7.06), its power in LP-11, where the clock lane runs, from 4.69 to 6.52 mW, and vdd ripple from 6.7 to 10.8 mV. The eye did not move by more than 0.4%. The redrawn straps add 22 fF to the pad (the metal5 strap and the wider stacks), which slows each edge by 0.4 ps.

Gate-drive wiring
-----------------

The wiring of the nets that switch with the data, summed over Magic's capacitors on each net of a half in the extracted netlist (pull-up / pull-down):

=============================== ====================== ======================
wiring a half (fF)              first drawing          straps redrawn
=============================== ====================== ======================
up / down                       80.3 / 80.1            81.0 / 80.8
NAND outputs                    242.2 / 241.6          240.8 / 240.3
leg gates                       170.7 / 172.0          166.7 / 167.6
NAND series nodes               85.8 / 85.8            85.9 / 85.9
=============================== ====================== ======================

Long tracks are a small part of it. With the NAND output's band A and band C tracks taken out of the first drawing (a scratch copy whose split nets were summed, not kept), the NAND outputs of both halves lost 62 fF of 484, so two of the three tracks carry about 31 fF a half. The rest is inside the units, about 3.5 fF a unit, most of it to vdd (101 fF a half): the p-drains' metal1 runs beside the vdd source stripes and over the well. Joining the NAND output inside every unit, with one track a group, made it worse (design note Gate-drive joins in every unit), so the group tracks stay. Band A's leg-gate track moved 0.2 um down and its NAND-output track 0.25 um up, away from the vdd track between them, which took 4 fF a half off the leg gates and 1.4 fF off the NAND outputs. The middle feed of up and down halves the longest run from the pin and leaves their wiring within 1%. In the lane at tt the energy fell from 10.00 to 9.97 pJ per PRBS bit (first drawing 10.0015) and the LP-11 power from 6.52 to 6.48 mW, so the stretch goal of 10 pJ per bit is met by 0.3%, with most of the gate-drive wiring still in place. A tighter unit pitch was not tried, because the 3.2 um pitch holds the unit's metal3 columns (supply stacks, the code and enable risers and the group jumpers) at their spacing, and it would only shorten the tracks.

The bare schematic, with neither estimates nor poly capacitance, gives 25.4 and 15.6 ps and 159 fF. With the straps redrawn the extracted rises are 41.7 to 61.8 ps and the falls 31.2 to 45.7 ps over the corners (``driver_edges`` at tt, ss and ff), a twentieth of the unit interval or less.
