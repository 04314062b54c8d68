* Behavioural stand-in for mux2to1, bench use only.
.subckt mux2to1 even odd ck ckb out vdd vss
bout out_i vss v = v(vdd, vss) * (v(ck, vss) > v(vdd, vss) / 2 ? (v(even, vss) > v(vdd, vss) / 2 ? 1 : 0) : (v(odd, vss) > v(vdd, vss) / 2 ? 1 : 0))
rout out_i out 100
cout out vss 100f
.ends mux2to1
