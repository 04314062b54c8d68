* Behavioural stand-in for rail_decap, bench use only.
.subckt rail_decap rail vss
cplain rail vss 60p
rdamp rail damped 5
cdamped damped vss 60p
.ends rail_decap
