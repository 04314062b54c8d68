* Behavioural stand-in for tx_pad, bench use only.
.subckt tx_pad pad vdd vss
cpad pad vss 200f
.ends tx_pad
