* Behavioural stand-in for clock_buffer, bench use only.
.subckt clock_buffer in out outb vdd vss
bout out_i vss v = v(vdd, vss) * (v(in, vss) > v(vdd, vss) / 2 ? 1 : 0)
rout out_i out 100
cout out vss 100f
boutb outb_i vss v = v(vdd, vss) * (v(in, vss) > v(vdd, vss) / 2 ? 0 : 1)
routb outb_i outb 100
coutb outb vss 100f
.ends clock_buffer
