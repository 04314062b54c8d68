.subckt mux2to1 even odd ck ckb out vdd vss

* EVEN TRISTATE, ON WHILE CK HIGH
* The clock devices sit next to the output node, so the select edge sets the delay.
Xe_pd e_pm even vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; p/n ratio sets the duty-cycle distortion
Xe_pc y ckb e_pm vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; as the data device
Xe_nc y ck e_nm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the output inverter in about 40 ps
Xe_nd e_nm even vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the clock device

* ODD TRISTATE, ON WHILE CK LOW
Xo_pd o_pm odd vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; mirror of the even side
Xo_pc y ck o_pm vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; mirror of the even side
Xo_nc y ckb o_nm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; mirror of the even side
Xo_nd o_nm odd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; mirror of the even side

* OUTPUT
Xout_p out y vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the pre-driver input, about 10 fF
Xout_n out y vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the pre-driver input, about 10 fF

* WIRE LOAD
* Estimated routing capacitance, schematic only.
Cw_y y vss 1f
Cw_out out vss 3f
.ends mux2to1
