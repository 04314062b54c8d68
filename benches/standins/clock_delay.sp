* Behavioural stand-in for clock_delay, bench use only.
.subckt clock_delay in code2 code1 code0 out vdd vss
bout out_i vss v = v(vdd, vss) * (v(in, vss) > v(vdd, vss) / 2 ? 1 : 0)
rout out_i out 100
cout out vss 100f
.ends clock_delay
