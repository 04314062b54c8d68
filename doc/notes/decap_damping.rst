Rail decap damping
==================

The first rail_decap cell had 80% of its 118 pF behind the 4 ohm poly resistor. The .ac impedance run from the die rail, with 1 nH and 0.3 ohm of package, gave a peak of 2.91 ohm at 224 MHz for five cells at ff, a Q of 2.11 against sqrt(L/C) of 1.38 ohm. The other rails and corners were between 1.65 and 1.94.

The cell is instantiated N times, so the damping resistance falls as 1/N while sqrt(L/C) falls only as 1/sqrt(N). The 4 ohm value is therefore too high for one cell and too low for five, and ff (low poly and low MIM) is the worst case for five. We moved the split to 85% damped (10 direct units, 55 damped). The same run then gave a largest Q of 1.98 (vdd, five cells, ff).
