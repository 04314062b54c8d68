* Behavioural stand-in for ser4to2, bench use only.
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
