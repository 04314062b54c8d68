Gate-drive joins in every unit
==============================

The drawn driver's NAND output meets three bands in every unit: its n-drain in band C, its p-drains in band A and the inverter's gate in band B. The first drawing ran a track for each band over the group's units and joined the three once a group with a metal3 jumper, so we tried one track a group in band B, with each unit's three pieces joined by its own metal3 riser and short metal2 stubs.

The extracted NAND-output wiring rose from 242.2 to 262.8 fF a half (241.6 to 262.2 in the pull-down half), the leg gates from 170.7 to 176.6 fF and up from 80.3 to 84.4 fF (``make layout`` on the scratch version, capacitors summed by net). The two tracks that went away had carried only about 31 fF a half, while 59 risers of 6.5 um each cross band C's tracks, the row's well and the vdd strap's edge, and sit beside the neighbouring riser columns.

The per-unit joins were taken out again. The group tracks and jumpers stay as first drawn, with band A's tracks moved apart from the vdd track (design note Drawn sst_driver, section Gate-drive wiring).
