.subckt clock_buffer in out outb vdd vss

* TRUE PATH
* Two inverters with the same fanout, so their rise and fall errors cancel in the duty.
Xa_n node_a in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; fanout of about 3 into the output stage
Xa_p node_a in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; equal rise and fall
Xout_n out node_a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives the serialiser and mux clocks and wire, about 20 fF
Xout_p out node_a vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; equal rise and fall

* COMPLEMENT PATH
* A pass gate stands in for the first inverter, so both paths have one stage's delay
* before the output inverter.
Xpass_n node_b vdd in vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; delay matched to the first inverter
Xpass_p node_b vss in vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; delay matched to the first inverter
Xoutb_n outb node_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the true output
Xoutb_p outb node_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; as the true output

* CROSS-COUPLED PAIR
Xx_n out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; a quarter of the output stage, pulls the crossings together
Xx_p out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; a quarter of the output stage
Xxb_n outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; a quarter of the output stage
Xxb_p outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; a quarter of the output stage

* WIRE LOAD
* Estimated routing capacitance, schematic only. The routing to the loads is in the
* lane netlists.
Cw_a node_a vss 1f
Cw_b node_b vss 1f
.ends clock_buffer
