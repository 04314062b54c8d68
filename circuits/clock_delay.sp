.subckt clock_delay in code2 code1 code0 out vdd vss

* LOADED STAGES
* Two stages carry the same binary load, so one sees a rising edge while the other
* sees a falling one. The gate capacitors charge more on one edge than the other, and
* the pairing cancels most of it. The second node's capacitors are shorter because its
* driver sees a slow ramp.
Xa_n node_a in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sets the step with the load below
Xa_p node_a in vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; equal rise and fall at tt
Xb_n node_b node_a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the first stage
Xb_p node_b node_a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; same as the first stage

* SWITCHED LOAD
* Gate capacitors (nfet, source and drain joined) with the switch on the ground side,
* so the switch is fully on whatever the node voltage. Widths 1, 2 and 4 units.
Xa_cap0 a_sw0 node_a a_sw0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.75 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; unit of about 7 ps at tt
Xa_sw0 a_sw0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; scaled with its capacitor
Xa_cap1 a_sw1 node_a a_sw1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.75 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; 2 units
Xa_sw1 a_sw1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; scaled with its capacitor
Xa_cap2 a_sw2 node_a a_sw2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=1.75 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; 4 units
Xa_sw2 a_sw2 code2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; scaled with its capacitor
Xb_cap0 b_sw0 node_b b_sw0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; unit of about 7 ps at tt, shorter as the driver is slower
Xb_sw0 b_sw0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; scaled with its capacitor
Xb_cap1 b_sw1 node_b b_sw1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; 2 units
Xb_sw1 b_sw1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; scaled with its capacitor
Xb_cap2 b_sw2 node_b b_sw2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=1.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; 4 units
Xb_sw2 b_sw2 code2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; scaled with its capacitor

* OUTPUT
Xc_n node_c node_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; restores the slow ramp
Xc_p node_c node_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; ratio trims the duty error at tt
Xout_n out node_c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives one clock_buffer input
Xout_p out node_c vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; matches the stage before

* WIRE LOAD
* Estimated routing capacitance, schematic only.
Cw_node_a node_a vss 1f
Cw_node_b node_b vss 1f
Cw_node_c node_c vss 1f
Cw_out out vss 2f
.ends clock_delay
