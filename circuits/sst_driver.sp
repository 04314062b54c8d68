* One HS pin: source-series-terminated NMOS-over-NMOS legs with their last pre-driver stage.
* Every leg is the same unit (2.5% of the code-12 conductance, so 2.0 kohm at the working point),
* repeated 28 times for the base and 16/8/4/2/1 times for the trim bits. The unit keeps the binary
* weights exact and gives the layout one cell to step, and each group is written here as that unit
* with m (and mult, so the kit scales mismatch by the unit count).
* The cell is drawn (layout/sst_driver.tcl), so its wire loads and the poly legs' capacitance
* come from the extraction.
* Three enables step the segments at HS entry and exit: group 0 is 6 base units, group 1 is 15 and
* group 2 the last 7. The logic gates the code bits with group 2's enable for each lane, so the
* trim bits follow group 2 and, with all three groups on, the legs on are exactly the code's.

.subckt sst_driver up down pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 group_en2 group_en1 group_en0 pad vddhs vdd vss

* PULL-UP GATE DRIVE (NAND2 of up and enable, then inverter, per unit)
* The base NANDs take a group enable where the trim NANDs take their code bit, so every segment
* sees the same delay from up.
xpu_na_g0 pu_nx_g0 up pu_ns_g0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=6 mult=6   $ small, 59 inputs load each pre-driver output
xpu_nb_g0 pu_ns_g0 group_en0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=6 mult=6
xpu_pa_g0 pu_nx_g0 up vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=6 mult=6
xpu_pb_g0 pu_nx_g0 group_en0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=6 mult=6
xpu_na_g1 pu_nx_g1 up pu_ns_g1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=15 mult=15
xpu_nb_g1 pu_ns_g1 group_en1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=15 mult=15
xpu_pa_g1 pu_nx_g1 up vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=15 mult=15
xpu_pb_g1 pu_nx_g1 group_en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=15 mult=15
xpu_na_g2 pu_nx_g2 up pu_ns_g2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=7 mult=7
xpu_nb_g2 pu_ns_g2 group_en2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=7 mult=7
xpu_pa_g2 pu_nx_g2 up vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=7 mult=7
xpu_pb_g2 pu_nx_g2 group_en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=7 mult=7
xpu_na_b4 pu_nx_b4 up pu_ns_b4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=16 mult=16
xpu_nb_b4 pu_ns_b4 pu_code4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=16 mult=16
xpu_pa_b4 pu_nx_b4 up vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=16 mult=16
xpu_pb_b4 pu_nx_b4 pu_code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=16 mult=16
xpu_na_b3 pu_nx_b3 up pu_ns_b3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=8 mult=8
xpu_nb_b3 pu_ns_b3 pu_code3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=8 mult=8
xpu_pa_b3 pu_nx_b3 up vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=8 mult=8
xpu_pb_b3 pu_nx_b3 pu_code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=8 mult=8
xpu_na_b2 pu_nx_b2 up pu_ns_b2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=4 mult=4
xpu_nb_b2 pu_ns_b2 pu_code2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=4 mult=4
xpu_pa_b2 pu_nx_b2 up vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=4 mult=4
xpu_pb_b2 pu_nx_b2 pu_code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=4 mult=4
xpu_na_b1 pu_nx_b1 up pu_ns_b1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=2 mult=2
xpu_nb_b1 pu_ns_b1 pu_code1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=2 mult=2
xpu_pa_b1 pu_nx_b1 up vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=2 mult=2
xpu_pb_b1 pu_nx_b1 pu_code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=2 mult=2
xpu_na_b0 pu_nx_b0 up pu_ns_b0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu_nb_b0 pu_ns_b0 pu_code0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu_pa_b0 pu_nx_b0 up vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpu_pb_b0 pu_nx_b0 pu_code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78

xpu_in_g0 pu_g_g0 pu_nx_g0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=6 mult=6   $ one leg gate, about 3 fF with wire
xpu_ip_g0 pu_g_g0 pu_nx_g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6
xpu_in_g1 pu_g_g1 pu_nx_g1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=15 mult=15
xpu_ip_g1 pu_g_g1 pu_nx_g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15 mult=15
xpu_in_g2 pu_g_g2 pu_nx_g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=7 mult=7
xpu_ip_g2 pu_g_g2 pu_nx_g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7
xpu_in_b4 pu_g_b4 pu_nx_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=16 mult=16
xpu_ip_b4 pu_g_b4 pu_nx_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xpu_in_b3 pu_g_b3 pu_nx_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=8 mult=8
xpu_ip_b3 pu_g_b3 pu_nx_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xpu_in_b2 pu_g_b2 pu_nx_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=4 mult=4
xpu_ip_b2 pu_g_b2 pu_nx_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xpu_in_b1 pu_g_b1 pu_nx_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=2 mult=2
xpu_ip_b1 pu_g_b1 pu_nx_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xpu_in_b0 pu_g_b0 pu_nx_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpu_ip_b0 pu_g_b0 pu_nx_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PULL-UP LEGS
* NMOS 1.85 um: 610 ohm at Vgs 1.44 V with the source near 0.36 V (body effect), 30% of the unit
* Poly 1.09 x 30 um: 1.4 kohm, 70% of the unit, so the spread of the NMOS over corners counts less
* The unit sets 50 ohm at code 12 at tt, 40 of the 28 to 59 units, their geometric centre, because
* the corners scale a leg by a ratio (about 1.32 up at ss and down at ff). Each end keeps about 10%.
xpu_m_g0 vddhs pu_g_g0 pu_s_g0 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28 m=6 mult=6
xpu_r_g0 pu_s_g0 pad sky130_fd_pr__res_generic_po w=1.09 l=30 m=6 mult=6
xpu_m_g1 vddhs pu_g_g1 pu_s_g1 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28 m=15 mult=15
xpu_r_g1 pu_s_g1 pad sky130_fd_pr__res_generic_po w=1.09 l=30 m=15 mult=15
xpu_m_g2 vddhs pu_g_g2 pu_s_g2 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28 m=7 mult=7
xpu_r_g2 pu_s_g2 pad sky130_fd_pr__res_generic_po w=1.09 l=30 m=7 mult=7
xpu_m_b4 vddhs pu_g_b4 pu_s_b4 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28 m=16 mult=16
xpu_r_b4 pu_s_b4 pad sky130_fd_pr__res_generic_po w=1.09 l=30 m=16 mult=16
xpu_m_b3 vddhs pu_g_b3 pu_s_b3 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28 m=8 mult=8
xpu_r_b3 pu_s_b3 pad sky130_fd_pr__res_generic_po w=1.09 l=30 m=8 mult=8
xpu_m_b2 vddhs pu_g_b2 pu_s_b2 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28 m=4 mult=4
xpu_r_b2 pu_s_b2 pad sky130_fd_pr__res_generic_po w=1.09 l=30 m=4 mult=4
xpu_m_b1 vddhs pu_g_b1 pu_s_b1 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28 m=2 mult=2
xpu_r_b1 pu_s_b1 pad sky130_fd_pr__res_generic_po w=1.09 l=30 m=2 mult=2
xpu_m_b0 vddhs pu_g_b0 pu_s_b0 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
xpu_r_b0 pu_s_b0 pad sky130_fd_pr__res_generic_po w=1.09 l=30

* PULL-DOWN GATE DRIVE
xpd_na_g0 pd_nx_g0 down pd_ns_g0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=6 mult=6
xpd_nb_g0 pd_ns_g0 group_en0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=6 mult=6
xpd_pa_g0 pd_nx_g0 down vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=6 mult=6
xpd_pb_g0 pd_nx_g0 group_en0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=6 mult=6
xpd_na_g1 pd_nx_g1 down pd_ns_g1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=15 mult=15
xpd_nb_g1 pd_ns_g1 group_en1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=15 mult=15
xpd_pa_g1 pd_nx_g1 down vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=15 mult=15
xpd_pb_g1 pd_nx_g1 group_en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=15 mult=15
xpd_na_g2 pd_nx_g2 down pd_ns_g2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=7 mult=7
xpd_nb_g2 pd_ns_g2 group_en2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=7 mult=7
xpd_pa_g2 pd_nx_g2 down vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=7 mult=7
xpd_pb_g2 pd_nx_g2 group_en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=7 mult=7
xpd_na_b4 pd_nx_b4 down pd_ns_b4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=16 mult=16
xpd_nb_b4 pd_ns_b4 pd_code4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=16 mult=16
xpd_pa_b4 pd_nx_b4 down vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=16 mult=16
xpd_pb_b4 pd_nx_b4 pd_code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=16 mult=16
xpd_na_b3 pd_nx_b3 down pd_ns_b3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=8 mult=8
xpd_nb_b3 pd_ns_b3 pd_code3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=8 mult=8
xpd_pa_b3 pd_nx_b3 down vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=8 mult=8
xpd_pb_b3 pd_nx_b3 pd_code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=8 mult=8
xpd_na_b2 pd_nx_b2 down pd_ns_b2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=4 mult=4
xpd_nb_b2 pd_ns_b2 pd_code2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=4 mult=4
xpd_pa_b2 pd_nx_b2 down vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=4 mult=4
xpd_pb_b2 pd_nx_b2 pd_code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=4 mult=4
xpd_na_b1 pd_nx_b1 down pd_ns_b1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=2 mult=2
xpd_nb_b1 pd_ns_b1 pd_code1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=2 mult=2
xpd_pa_b1 pd_nx_b1 down vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=2 mult=2
xpd_pb_b1 pd_nx_b1 pd_code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=2 mult=2
xpd_na_b0 pd_nx_b0 down pd_ns_b0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpd_nb_b0 pd_ns_b0 pd_code0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpd_pa_b0 pd_nx_b0 down vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpd_pb_b0 pd_nx_b0 pd_code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78

xpd_in_g0 pd_g_g0 pd_nx_g0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=6 mult=6
xpd_ip_g0 pd_g_g0 pd_nx_g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6
xpd_in_g1 pd_g_g1 pd_nx_g1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=15 mult=15
xpd_ip_g1 pd_g_g1 pd_nx_g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15 mult=15
xpd_in_g2 pd_g_g2 pd_nx_g2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=7 mult=7
xpd_ip_g2 pd_g_g2 pd_nx_g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7 mult=7
xpd_in_b4 pd_g_b4 pd_nx_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=16 mult=16
xpd_ip_b4 pd_g_b4 pd_nx_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xpd_in_b3 pd_g_b3 pd_nx_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=8 mult=8
xpd_ip_b3 pd_g_b3 pd_nx_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xpd_in_b2 pd_g_b2 pd_nx_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=4 mult=4
xpd_ip_b2 pd_g_b2 pd_nx_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xpd_in_b1 pd_g_b1 pd_nx_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=2 mult=2
xpd_ip_b1 pd_g_b1 pd_nx_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xpd_in_b0 pd_g_b0 pd_nx_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpd_ip_b0 pd_g_b0 pd_nx_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PULL-DOWN LEGS
* NMOS 1.31 um: 610 ohm at Vgs 1.8 V, 30% of the unit, poly as in the pull-up
xpd_r_g0 pad pd_d_g0 sky130_fd_pr__res_generic_po w=1.09 l=30 m=6 mult=6
xpd_m_g0 pd_d_g0 pd_g_g0 vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2 m=6 mult=6
xpd_r_g1 pad pd_d_g1 sky130_fd_pr__res_generic_po w=1.09 l=30 m=15 mult=15
xpd_m_g1 pd_d_g1 pd_g_g1 vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2 m=15 mult=15
xpd_r_g2 pad pd_d_g2 sky130_fd_pr__res_generic_po w=1.09 l=30 m=7 mult=7
xpd_m_g2 pd_d_g2 pd_g_g2 vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2 m=7 mult=7
xpd_r_b4 pad pd_d_b4 sky130_fd_pr__res_generic_po w=1.09 l=30 m=16 mult=16
xpd_m_b4 pd_d_b4 pd_g_b4 vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2 m=16 mult=16
xpd_r_b3 pad pd_d_b3 sky130_fd_pr__res_generic_po w=1.09 l=30 m=8 mult=8
xpd_m_b3 pd_d_b3 pd_g_b3 vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2 m=8 mult=8
xpd_r_b2 pad pd_d_b2 sky130_fd_pr__res_generic_po w=1.09 l=30 m=4 mult=4
xpd_m_b2 pd_d_b2 pd_g_b2 vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2 m=4 mult=4
xpd_r_b1 pad pd_d_b1 sky130_fd_pr__res_generic_po w=1.09 l=30 m=2 mult=2
xpd_m_b1 pd_d_b1 pd_g_b1 vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2 m=2 mult=2
xpd_r_b0 pad pd_d_b0 sky130_fd_pr__res_generic_po w=1.09 l=30
xpd_m_b0 pd_d_b0 pd_g_b0 vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2

.ends sst_driver
