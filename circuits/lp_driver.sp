.subckt lp_driver data oe nbias pbias pad vddlp vdd vss

* ENABLE DECODE
Xoe_p oeb oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xoe_n oeb oe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* UP, DATA AND OE
Xup_p1 upb data vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xup_p2 upb oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xup_n1 upb data up_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xup_n2 up_mid oe vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xup_ip up upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xup_in up upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DOWN, NOT DATA AND OE
Xdn_p1 dn_mid data vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xdn_p2 dn oeb dn_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xdn_n1 dn data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdn_n2 dn oeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdn_ip dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdn_in dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PULL-UP GATE, SLOW FALL
* The gate ramps only on turn-on, so each output device turns off before the other turns on.
Xpg_off pgate up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpg_on pgate up pg_src vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpg_slew pg_src nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 10 uA, sets the pull-up edge with the gate load

* PULL-DOWN GATE, SLOW RISE
Xng_slew ng_src pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA into the 76 fF ramp capacitor
Xng_on ngate dnb ng_src vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xng_off ngate dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xng_cap ngate vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 76 fF, the small pull-down gate alone would ramp in 3 ns

* OUTPUT STAGE
* The pull-up's gate falls only to vss, so its drive is vddlp. At ss, -40 C and 1.14 V a
* standard-threshold device (|Vth| 0.95 V) keeps 0.2 V of it, so the pull-up is low-threshold
* (|Vth| 0.60 V there).
Xpu pu_drain pgate vddlp vddlp sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=21.58 ps=44.32 ; 1.65 mA into 0 V at ss and -40 C, rise 22 ns into 30 pF
Xpu_res pu_drain drain sky130_fd_pr__res_generic_po w=4 l=3 ; about 36 ohm, keeps the pull-up above 110 ohm at ff without slowing the fall
Xpd drain ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=3.08 ps=7.32 ; about 150 ohm, 2.5 um fingers because the 3 um bin fails at ff
Xpad_res drain pad sky130_fd_pr__res_generic_po w=4 l=4 ; about 48 ohm, keeps the impedance above 110 ohm at ff

* WIRE LOAD
* Estimated routing capacitance, schematic only.
Cw_oeb oeb vss 1f
Cw_upb upb vss 1f
Cw_up up vss 1f
Cw_dn dn vss 1f
Cw_dnb dnb vss 1f
Cw_pgate pgate vss 3f
Cw_ngate ngate vss 3f
Cw_pu_drain pu_drain vss 2f
Cw_drain drain vss 3f
Cw_pad pad vss 5f

.ends lp_driver
