* package: bond wire and lead of every rail and of ground, 1 nH and 0.3 ohm each
* The signal pins have no package model.
.subckt package vdd_bench vddlp_bench vddhs_bench vss_bench vdd vddlp vddhs vss
lvdd vdd_bench vdd_lead 1n
rvdd vdd_lead vdd 0.3
lvddlp vddlp_bench vddlp_lead 1n
rvddlp vddlp_lead vddlp 0.3
lvddhs vddhs_bench vddhs_lead 1n
rvddhs vddhs_lead vddhs 0.3
lvss vss_bench vss_lead 1n
rvss vss_lead vss 0.3
.ends
