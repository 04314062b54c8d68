* Behavioural stand-in for predriver, bench use only.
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
