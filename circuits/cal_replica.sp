.subckt cal_replica pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 step1 step0 zq_pu zq_pd sense vref vddhs vdd vss

* STEP DECODE
* step 0 rail check, 1 pull-down, 2 pull-up, 3 idle
xstep1_inv_n step1_b step1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xstep1_inv_p step1_b step1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstep0_inv_n step0_b step0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xstep0_inv_p step0_b step0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_rail_na sel_rail_b step1_b sel_rail_s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xsel_rail_nb sel_rail_s step0_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xsel_rail_pa sel_rail_b step1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xsel_rail_pb sel_rail_b step0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xsel_rail_inv_n sel_rail sel_rail_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsel_rail_inv_p sel_rail sel_rail_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_pd_na sel_pd_b step1_b sel_pd_s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xsel_pd_nb sel_pd_s step0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xsel_pd_pa sel_pd_b step1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xsel_pd_pb sel_pd_b step0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xsel_pd_inv_n sel_pd sel_pd_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsel_pd_inv_p sel_pd sel_pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_pu_na sel_pu_b step1 sel_pu_s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xsel_pu_nb sel_pu_s step0_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xsel_pu_pa sel_pu_b step1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xsel_pu_pb sel_pu_b step0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xsel_pu_inv_n sel_pu sel_pu_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsel_pu_inv_p sel_pu sel_pu_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PULL-DOWN LEGS
xpd_r_base zq_pd pd_d_base sky130_fd_pr__res_generic_po w=1.09 l=30 m=7 mult=7
xpd_m_base pd_d_base sel_pd vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2 m=7 mult=7
xpd_r_b4 zq_pd pd_d_b4 sky130_fd_pr__res_generic_po w=1.09 l=30 m=4 mult=4
xpd_m_b4 pd_d_b4 pd_code4 vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2 m=4 mult=4
xpd_r_b3 zq_pd pd_d_b3 sky130_fd_pr__res_generic_po w=1.09 l=30 m=2 mult=2
xpd_m_b3 pd_d_b3 pd_code3 vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2 m=2 mult=2
xpd_r_b2 zq_pd pd_d_b2 sky130_fd_pr__res_generic_po w=1.09 l=30
xpd_m_b2 pd_d_b2 pd_code2 vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xpd_r_b1_0 zq_pd pd_b1_r1 sky130_fd_pr__res_generic_po w=1.09 l=30
xpd_r_b1_1 pd_b1_r1 pd_d_b1 sky130_fd_pr__res_generic_po w=1.09 l=30
xpd_m_b1_0 pd_d_b1 pd_code1 pd_b1_m1 vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xpd_m_b1_1 pd_b1_m1 pd_code1 vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xpd_r_b0_0 zq_pd pd_b0_r1 sky130_fd_pr__res_generic_po w=1.09 l=30
xpd_r_b0_1 pd_b0_r1 pd_b0_r2 sky130_fd_pr__res_generic_po w=1.09 l=30
xpd_r_b0_2 pd_b0_r2 pd_b0_r3 sky130_fd_pr__res_generic_po w=1.09 l=30
xpd_r_b0_3 pd_b0_r3 pd_d_b0 sky130_fd_pr__res_generic_po w=1.09 l=30
xpd_m_b0_0 pd_d_b0 pd_code0 pd_b0_m1 vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xpd_m_b0_1 pd_b0_m1 pd_code0 pd_b0_m2 vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xpd_m_b0_2 pd_b0_m2 pd_code0 pd_b0_m3 vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xpd_m_b0_3 pd_b0_m3 pd_code0 vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xpd_r_half_0 zq_pd pd_half_r1 sky130_fd_pr__res_generic_po w=1.09 l=30
xpd_r_half_1 pd_half_r1 pd_half_r2 sky130_fd_pr__res_generic_po w=1.09 l=30
xpd_r_half_2 pd_half_r2 pd_half_r3 sky130_fd_pr__res_generic_po w=1.09 l=30
xpd_r_half_3 pd_half_r3 pd_half_r4 sky130_fd_pr__res_generic_po w=1.09 l=30
xpd_r_half_4 pd_half_r4 pd_half_r5 sky130_fd_pr__res_generic_po w=1.09 l=30
xpd_r_half_5 pd_half_r5 pd_half_r6 sky130_fd_pr__res_generic_po w=1.09 l=30
xpd_r_half_6 pd_half_r6 pd_half_r7 sky130_fd_pr__res_generic_po w=1.09 l=30
xpd_r_half_7 pd_half_r7 pd_d_half sky130_fd_pr__res_generic_po w=1.09 l=30
xpd_m_half_0 pd_d_half sel_pd pd_half_m1 vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xpd_m_half_1 pd_half_m1 sel_pd pd_half_m2 vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xpd_m_half_2 pd_half_m2 sel_pd pd_half_m3 vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xpd_m_half_3 pd_half_m3 sel_pd pd_half_m4 vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xpd_m_half_4 pd_half_m4 sel_pd pd_half_m5 vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xpd_m_half_5 pd_half_m5 sel_pd pd_half_m6 vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xpd_m_half_6 pd_half_m6 sel_pd pd_half_m7 vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2
xpd_m_half_7 pd_half_m7 sel_pd vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2

* PULL-UP LEGS
xpu_m_base vddhs sel_pu pu_s_base vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28 m=7 mult=7
xpu_r_base pu_s_base zq_pu sky130_fd_pr__res_generic_po w=1.09 l=30 m=7 mult=7
xpu_m_b4 vddhs pu_code4 pu_s_b4 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28 m=4 mult=4
xpu_r_b4 pu_s_b4 zq_pu sky130_fd_pr__res_generic_po w=1.09 l=30 m=4 mult=4
xpu_m_b3 vddhs pu_code3 pu_s_b3 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28 m=2 mult=2
xpu_r_b3 pu_s_b3 zq_pu sky130_fd_pr__res_generic_po w=1.09 l=30 m=2 mult=2
xpu_m_b2 vddhs pu_code2 pu_s_b2 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
xpu_r_b2 pu_s_b2 zq_pu sky130_fd_pr__res_generic_po w=1.09 l=30
xpu_m_b1_0 vddhs pu_code1 pu_b1_m1 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
xpu_m_b1_1 pu_b1_m1 pu_code1 pu_s_b1 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
xpu_r_b1_0 pu_s_b1 pu_b1_r1 sky130_fd_pr__res_generic_po w=1.09 l=30
xpu_r_b1_1 pu_b1_r1 zq_pu sky130_fd_pr__res_generic_po w=1.09 l=30
xpu_m_b0_0 vddhs pu_code0 pu_b0_m1 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
xpu_m_b0_1 pu_b0_m1 pu_code0 pu_b0_m2 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
xpu_m_b0_2 pu_b0_m2 pu_code0 pu_b0_m3 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
xpu_m_b0_3 pu_b0_m3 pu_code0 pu_s_b0 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
xpu_r_b0_0 pu_s_b0 pu_b0_r1 sky130_fd_pr__res_generic_po w=1.09 l=30
xpu_r_b0_1 pu_b0_r1 pu_b0_r2 sky130_fd_pr__res_generic_po w=1.09 l=30
xpu_r_b0_2 pu_b0_r2 pu_b0_r3 sky130_fd_pr__res_generic_po w=1.09 l=30
xpu_r_b0_3 pu_b0_r3 zq_pu sky130_fd_pr__res_generic_po w=1.09 l=30
xpu_m_half_0 vddhs sel_pu pu_half_m1 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
xpu_m_half_1 pu_half_m1 sel_pu pu_half_m2 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
xpu_m_half_2 pu_half_m2 sel_pu pu_half_m3 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
xpu_m_half_3 pu_half_m3 sel_pu pu_half_m4 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
xpu_m_half_4 pu_half_m4 sel_pu pu_half_m5 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
xpu_m_half_5 pu_half_m5 sel_pu pu_half_m6 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
xpu_m_half_6 pu_half_m6 sel_pu pu_half_m7 vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
xpu_m_half_7 pu_half_m7 sel_pu pu_s_half vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
xpu_r_half_0 pu_s_half pu_half_r1 sky130_fd_pr__res_generic_po w=1.09 l=30
xpu_r_half_1 pu_half_r1 pu_half_r2 sky130_fd_pr__res_generic_po w=1.09 l=30
xpu_r_half_2 pu_half_r2 pu_half_r3 sky130_fd_pr__res_generic_po w=1.09 l=30
xpu_r_half_3 pu_half_r3 pu_half_r4 sky130_fd_pr__res_generic_po w=1.09 l=30
xpu_r_half_4 pu_half_r4 pu_half_r5 sky130_fd_pr__res_generic_po w=1.09 l=30
xpu_r_half_5 pu_half_r5 pu_half_r6 sky130_fd_pr__res_generic_po w=1.09 l=30
xpu_r_half_6 pu_half_r6 pu_half_r7 sky130_fd_pr__res_generic_po w=1.09 l=30
xpu_r_half_7 pu_half_r7 zq_pu sky130_fd_pr__res_generic_po w=1.09 l=30

* POLY TO SUBSTRATE
* As in sst_driver, half of each unit's field-oxide capacitance at each end
xcpd_zq zq_pd vss sky130_fd_pr__model__parasitic__cap_p2ps w=1.034 l=32.08 m=7.5
xcpd_legs pd_d_base vss sky130_fd_pr__model__parasitic__cap_p2ps w=1.034 l=32.08 m=7.5
xcpu_zq zq_pu vss sky130_fd_pr__model__parasitic__cap_p2ps w=1.034 l=32.08 m=7.5
xcpu_legs pu_s_base vss sky130_fd_pr__model__parasitic__cap_p2ps w=1.034 l=32.08 m=7.5

* REFERENCE DIVIDER
* One poly string for both references, so the ratio holds whatever vddhs is. Each segment is
* 8 by 160 um (about 1 kohm) to hold the tap mismatch near 0.3% (1 sigma).
xdiv_4 vddhs tap3 sky130_fd_pr__res_generic_po w=8 l=160
xdiv_3 tap3 tap2 sky130_fd_pr__res_generic_po w=8 l=160
xdiv_2 tap2 tap1 sky130_fd_pr__res_generic_po w=8 l=160
xdiv_1 tap1 vss sky130_fd_pr__res_generic_po w=8 l=160
xcdiv_3 tap3 vss sky130_fd_pr__model__parasitic__cap_p2ps w=8 l=160
xcdiv_2 tap2 vss sky130_fd_pr__model__parasitic__cap_p2ps w=8 l=160
xcdiv_1 tap1 vss sky130_fd_pr__model__parasitic__cap_p2ps w=8 l=160

* RAIL CHECK TAP
* The reference divider's own unit, so the ratio tracks tap1 and the mismatch stays near the
* divider's. About vdd/22, so vddhs/4 crosses it with vddhs at 0.31 to 0.34 V over vdd, and the
* lowest good rail (0.38 V at vdd 1.89 V) clears it by about 10 mV at the comparator.
* The string takes about 170 uA from vdd, so it is switched on in the rail check step only.
xrail_sw rail_top sel_rail_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ about 150 ohm, 1.5% of the string above the tap
xrail_top_0 rail_top rail_1 sky130_fd_pr__res_generic_po w=8 l=160 $ 10.5 units above the tap
xrail_top_1 rail_1 rail_2 sky130_fd_pr__res_generic_po w=8 l=160
xrail_top_2 rail_2 rail_3 sky130_fd_pr__res_generic_po w=8 l=160
xrail_top_3 rail_3 rail_4 sky130_fd_pr__res_generic_po w=8 l=160
xrail_top_4 rail_4 rail_5 sky130_fd_pr__res_generic_po w=8 l=160
xrail_top_5 rail_5 rail_6 sky130_fd_pr__res_generic_po w=8 l=160
xrail_top_6 rail_6 rail_7 sky130_fd_pr__res_generic_po w=8 l=160
xrail_top_7 rail_7 rail_8 sky130_fd_pr__res_generic_po w=8 l=160
xrail_top_8 rail_8 rail_9 sky130_fd_pr__res_generic_po w=8 l=160
xrail_top_9 rail_9 rail_10 sky130_fd_pr__res_generic_po w=8 l=160
xrail_top_half rail_10 tap_rail sky130_fd_pr__res_generic_po w=8 l=160 m=2 mult=2 $ the last half unit, two in parallel
xrail_bot tap_rail vss sky130_fd_pr__res_generic_po w=8 l=160 m=2 mult=2 $ half a unit, 0.24% at 1 sigma
* one unit's share of poly to substrate at each node
xcrail_top rail_top vss sky130_fd_pr__model__parasitic__cap_p2ps w=8 l=160 m=0.5
xcrail_1 rail_1 vss sky130_fd_pr__model__parasitic__cap_p2ps w=8 l=160
xcrail_2 rail_2 vss sky130_fd_pr__model__parasitic__cap_p2ps w=8 l=160
xcrail_3 rail_3 vss sky130_fd_pr__model__parasitic__cap_p2ps w=8 l=160
xcrail_4 rail_4 vss sky130_fd_pr__model__parasitic__cap_p2ps w=8 l=160
xcrail_5 rail_5 vss sky130_fd_pr__model__parasitic__cap_p2ps w=8 l=160
xcrail_6 rail_6 vss sky130_fd_pr__model__parasitic__cap_p2ps w=8 l=160
xcrail_7 rail_7 vss sky130_fd_pr__model__parasitic__cap_p2ps w=8 l=160
xcrail_8 rail_8 vss sky130_fd_pr__model__parasitic__cap_p2ps w=8 l=160
xcrail_9 rail_9 vss sky130_fd_pr__model__parasitic__cap_p2ps w=8 l=160
xcrail_10 rail_10 vss sky130_fd_pr__model__parasitic__cap_p2ps w=8 l=160 m=1.5
xcrail_tap tap_rail vss sky130_fd_pr__model__parasitic__cap_p2ps w=8 l=160 m=2

* MUX
xsw_sense_rail tap1 sel_rail sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_sense_pd zq_pd sel_pd sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_sense_pu zq_pu sel_pu sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_ref_rail tap_rail sel_rail vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_ref_pd tap1 sel_pd vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_ref_pu tap3 sel_pu vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cw_zq_pd zq_pd vss 30f
cw_zq_pu zq_pu vss 30f
cw_sense sense vss 15f
cw_vref vref vss 15f
cw_tap1 tap1 vss 10f
cw_tap3 tap3 vss 10f
cw_tap_rail tap_rail vss 10f
cw_sel_pd sel_pd vss 10f
cw_sel_pu sel_pu vss 10f
cw_sel_rail sel_rail vss 5f

.ends cal_replica
