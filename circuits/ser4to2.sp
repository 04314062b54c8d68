.subckt ser4to2 d0 d1 d2 d3 ck250 ck250b ck500 ck500b even odd vdd vss

* PAIR SELECT
* Passes (d0, d1) while ck250 is low and (d2, d3) while it is high.
Xpair_even_d0n d0 ck250b pair_even vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, drives two latch gates
Xpair_even_d0p d0 ck250 pair_even vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the nfet for a symmetric pass gate
Xpair_even_d2n d2 ck250 pair_even vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as above
Xpair_even_d2p d2 ck250b pair_even vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as above
Xpair_odd_d1n d1 ck250b pair_odd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the even pair
Xpair_odd_d1p d1 ck250 pair_odd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the even pair
Xpair_odd_d3n d3 ck250 pair_odd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the even pair
Xpair_odd_d3p d3 ck250b pair_odd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the even pair

* LATCHES
* Each latch is a clocked inverter onto a dynamic node and a slow inverter. The node is
* rewritten every 2 ns, so it needs no keeper while the clocks run. The long-channel
* inverter keeps each output still for 190 ps (ff) to 440 ps (ss) after the edge that
* opens its latch. That time is the hold margin of the next latch and of the mux, and
* setup has room for it.

* EVEN MASTER, OPEN WHILE CK500 HIGH
Xme_pd me_pm pair_even vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum pfet pair for a 2:1 stack
Xme_pc me_s ck500b me_pm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; clock device next to the node
Xme_nc me_s ck500 me_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
Xme_nd me_nm pair_even vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
Xme_op me_q me_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; long channel sets the hold margin of the next stage
Xme_on me_q me_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; about a third of the pfet for equal edges

* EVEN SLAVE, OPEN WHILE CK500 LOW
Xse_pd se_pm me_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the even master
Xse_pc se_s ck500 se_pm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the even master
Xse_nc se_s ck500b se_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the even master
Xse_nd se_nm me_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the even master
Xse_op even se_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the even master
Xse_on even se_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the even master

* ODD MASTER, OPEN WHILE CK500 HIGH
Xmo_pd mo_pm pair_odd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the even master
Xmo_pc mo_s ck500b mo_pm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the even master
Xmo_nc mo_s ck500 mo_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the even master
Xmo_nd mo_nm pair_odd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the even master
Xmo_op mo_q mo_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the even master
Xmo_on mo_q mo_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the even master

* ODD SLAVE, OPEN WHILE CK500 LOW
Xso_pd so_pm mo_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the even master
Xso_pc so_s ck500 so_pm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the even master
Xso_nc so_s ck500b so_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the even master
Xso_nd so_nm mo_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the even master
Xso_op so_q so_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the even master
Xso_on so_q so_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the even master

* ODD DELAY LATCH, OPEN WHILE CK500 HIGH
Xlo_pd lo_pm so_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the even master
Xlo_pc lo_s ck500b lo_pm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the even master
Xlo_nc lo_s ck500 lo_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the even master
Xlo_nd lo_nm so_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the even master
Xlo_op odd lo_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as the even master
Xlo_on odd lo_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the even master

* WIRE LOAD
* Estimated routing capacitance, schematic only.
Cw_pair_even pair_even vss 1f
Cw_pair_odd pair_odd vss 1f
Cw_me_s me_s vss 1f
Cw_me_q me_q vss 1f
Cw_se_s se_s vss 1f
Cw_mo_s mo_s vss 1f
Cw_mo_q mo_q vss 1f
Cw_so_s so_s vss 1f
Cw_so_q so_q vss 1f
Cw_lo_s lo_s vss 1f
Cw_even even vss 2f
Cw_odd odd vss 2f
.ends ser4to2
