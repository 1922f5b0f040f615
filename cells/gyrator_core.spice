.subckt gyrator_core n1 n2 cp cn cmc cmr ib1 ib2 range vdd vss

Xgm1 n1 n2 cp cn cmc ib1 range vdd vss transconductor
Xgm2 cp cn n2 n1 cmr ib2 range vdd vss transconductor

.ends gyrator_core
