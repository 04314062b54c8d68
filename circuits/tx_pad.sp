.subckt tx_pad pad vdd vss

* ESD DIODES
Xesd_n vss pad sky130_fd_pr__diode_pw2nd_05v5 area=80 perim=36 ; 8 x 10 um, about 97 fF at 0.2 V
Xesd_p pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=40 ; 10 x 10 um, about 53 fF with 1.6 V reverse

* PAD METAL
* Estimated capacitance of the bond pad and its route to the drivers, schematic only.
Cw_pad pad vss 50f

.ends tx_pad
