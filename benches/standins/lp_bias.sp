* Behavioural stand-in for lp_bias, bench use only.
.subckt lp_bias iref nbias pbias vddlp vdd vss
riref iref vss 40k
rn nbias vss 40k
rp pbias vss 40k
.ends lp_bias
