* Behavioural stand-ins with the leaf cells' names and ports, for closing the lane bench
* before the transistor cells exist. Bench use only.

.model sw_on sw(vt=0.9 vh=0.05 ron=1 roff=1e9)
.model sw_low sw(vt=0.9 vh=0.05 ron=1e9 roff=1)
.model adc_sb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model dac_sb dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=30p t_fall=30p)
.model inv_sb d_inverter(rise_delay=10p fall_delay=10p input_load=1f)
.model and_sb d_and(rise_delay=10p fall_delay=10p input_load=1f)
.model or_sb d_or(rise_delay=10p fall_delay=10p input_load=1f)
.model dff_sb d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=20p fall_delay=20p data_load=1f clk_load=1f set_load=1f reset_load=1f)
.model latch_sb d_dlatch(data_delay=20p enable_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=20p fall_delay=20p data_load=1f enable_load=1f set_load=1f reset_load=1f)

.subckt clock_buffer in out outb vdd vss
bout out_i vss v = v(vdd, vss) * (v(in, vss) > v(vdd, vss) / 2 ? 1 : 0)
rout out_i out 100
cout out vss 100f
boutb outb_i vss v = v(vdd, vss) * (v(in, vss) > v(vdd, vss) / 2 ? 0 : 1)
routb outb_i outb 100
coutb outb vss 100f
.ends clock_buffer

.subckt clock_delay in code2 code1 code0 out vdd vss
bout out_i vss v = v(vdd, vss) * (v(in, vss) > v(vdd, vss) / 2 ? 1 : 0)
rout out_i out 100
cout out vss 100f
.ends clock_delay

.subckt ser4to2 d0 d1 d2 d3 ck250 ck250b ck500 ck500b even odd vdd vss
aadc [d0 d1 d2 d3 ck250 ck500] [x0 x1 x2 x3 xk250 xk500] adc_sb
ainv250 xk250 xk250b inv_sb
ainv500 xk500 xk500b inv_sb
aae0 [x0 xk250b] ae0 and_sb
aae2 [x2 xk250] ae2 and_sb
aoe [ae0 ae2] pair_even or_sb
aao1 [x1 xk250b] ao1 and_sb
aao3 [x3 xk250] ao3 and_sb
aoo [ao1 ao3] pair_odd or_sb
affe pair_even xk500b null null even_d even_nd dff_sb
affo pair_odd xk500b null null odd_c odd_nc dff_sb
alat odd_c xk500 null null odd_d odd_nd latch_sb
adac [even_d odd_d] [even odd] dac_sb
.ends ser4to2

.subckt mux2to1 even odd ck ckb out vdd vss
bout out_i vss v = v(vdd, vss) * (v(ck, vss) > v(vdd, vss) / 2 ? (v(even, vss) > v(vdd, vss) / 2 ? 1 : 0) : (v(odd, vss) > v(vdd, vss) / 2 ? 1 : 0))
rout out_i out 100
cout out vss 100f
.ends mux2to1

.subckt predriver data hs_en p_up p_down n_up n_down vdd vss
bpu pu_i vss v = v(vdd, vss) * (v(hs_en, vss) > 0.9 ? 1 : 0) * (v(data, vss) > 0.9 ? 1 : 0)
bpd pd_i vss v = v(vdd, vss) * (v(hs_en, vss) > 0.9 ? 1 : 0) * (v(data, vss) > 0.9 ? 0 : 1)
rpu pu_i p_up 100
cpu p_up vss 100f
rpd pd_i p_down 100
cpd p_down vss 100f
rnu pd_i n_up 100
cnu n_up vss 100f
rnd pu_i n_down 100
cnd n_down vss 100f
.ends predriver

.subckt sst_driver up down pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vddhs vdd vss
sup vddhs mid_up up vss sw_on
rup mid_up pad 49
sdown pad mid_down down vss sw_on
rdown mid_down vss 49
.ends sst_driver

.subckt lp_driver data oe nbias pbias pad vddlp vdd vss
blevel level vss v = v(vddlp, vss) * (v(data, vss) > 0.9 ? 1 : 0)
rslew level slow 10k
cslew slow vss 1p
bdrive drive vss v = v(slow, vss)
soe drive pad_i oe vss sw_on
rout pad_i pad 150
.ends lp_driver

.subckt lp_bias iref nbias pbias vddlp vdd vss
riref iref vss 40k
rn nbias vss 40k
rp pbias vss 40k
.ends lp_bias

.subckt handover_load en pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 vddhs vdd vss
rramp en en_slow 20k
cramp en_slow vss 1p
bload vddhs vss i = v(vddhs, vss) / 200 * (v(en, vss) > 0.9 ? 1 : 0) * min(1, max(0, v(en_slow, vss) / 1.2))
.ends handover_load

.subckt tx_pad pad vdd vss
cpad pad vss 200f
.ends tx_pad

.subckt rail_decap rail vss
cplain rail vss 60p
rdamp rail damped 5
cdamped damped vss 60p
.ends rail_decap
