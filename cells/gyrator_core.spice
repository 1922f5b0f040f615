.subckt gyrator_core n1 n2 cp cn cmc cmr ib1 ib2 vdd vss

Xgm1 n1 n2 cp cn cmc ib1 vdd vss transconductor
Xgm2 cp cn n2 n1 cmr ib2 vdd vss transconductor

* WIRE LOADS
Cw_n1 n1 vss 8f        $ 80 um of met2 between the two cells
Cw_n2 n2 vss 8f
Cw_cp cp vss 8f
Cw_cn cn vss 8f
Cw_ib1 ib1 vss 3f      $ 30 um of met1
Cw_ib2 ib2 vss 3f

.ends gyrator_core
