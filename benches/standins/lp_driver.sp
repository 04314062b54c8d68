* Behavioural stand-in for lp_driver, bench use only.
.subckt lp_driver data oe nbias pbias pad vddlp vdd vss
blevel level vss v = v(vddlp, vss) * (v(data, vss) > 0.9 ? 1 : 0)
rslew level slow 10k
cslew slow vss 1p
bdrive drive vss v = v(slow, vss)
soe drive pad_i oe vss sw_on
rout pad_i pad 150
.ends lp_driver
