.subckt ladder_filter in out vcm trim4 trim3 trim2 trim1 trim0 range enable vdd vss
* LADDER
Xterm in n1 n2 vcm range vdd vss terminations
Xbank n1 n2 cp cn trim4 trim3 trim2 trim1 trim0 vdd vss cap_trim
Xgyrator n1 n2 cp cn cmc cmr ib_gm1 ib_gm2 range vdd vss gyrator_core
Xcmfb cp cn vcm cmc cmr ib_cmfb bias_on vdd vss cmfb

* BIAS AND OUTPUT
Xbias vdd vss enable ib_gm1 ib_gm2 ib_cmfb ib_buf bias_on bias
Xbuffer n2 out ib_buf enable vdd vss buffer

* WIRE LOADS BETWEEN BLOCKS
Cw_in in vss 15f     $ 150 um of met2 from the pin to Rs
Cw_n1 n1 vss 25f     $ 250 um of met2, terminations to bank and core
Cw_n2 n2 vss 30f     $ 300 um of met2, core to bank, RL and buffer
Cw_cp cp vss 20f     $ 200 um of met2, core to bank and cmfb
Cw_cn cn vss 20f     $ 200 um of met2, core to bank and cmfb
Cw_out out vss 15f   $ 150 um of met3 to the pin
Cw_cmc cmc vss 10f   $ 100 um of met2, cmfb to Gm1
Cw_ib ib_gm1 vss 10f $ 100 um of met2, bias to core
.ends ladder_filter
