Gm and phase of each transconductor of the gyrator core at 1 MHz
.include cells/bias.spice

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* BIAS
Xbias vdd 0 vdd ib_gm1 ib_gm2 ib_cmfb ib_buf bias_on bias
Xdcmfb ib_cmfb ib_cmfb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PORTS
* Every ladder node is held at vcm. One pair at a time is driven differentially, and the
* current into the other pair's sources is the output of the transconductor between them.
Vn1 n1 vcm dc 0 ac 0
Vn2 n2 vcm dc 0 ac 0
Vcp cp vcm dc 0 ac 0
Vcn cn vcm dc 0 ac 0
Xcore n1 n2 cp cn cmc cmr ib_gm1 ib_gm2 range vdd 0 gyrator_core
Rrange 0 range 1k

* Each output common mode is held by a slow bench loop that nulls the summed output current,
* as in gm_char, so the control inputs carry no signal.
Bcmc cmc_set 0 V = 0.6 + 1e6*(i(Vcp) + i(Vcn))
Rcmc cmc_set cmc 1G
Ccmc cmc 0 1
Bcmr cmr_set 0 V = 0.6 + 1e6*(i(Vn1) + i(Vn2))
Rcmr cmr_set cmr 1G
Ccmr cmr 0 1

.control
set num_threads=1
alter vn1 acmag=0.5
alter vn2 acmag=-0.5
ac lin 1 1Meg 1Meg
let gm1 = i(vcp)
let gm1_us = mag(gm1)*1e6
let gm1_lag_deg = -180/pi*cph(gm1)
echo "gm1_us = $&gm1_us"
echo "gm1_lag_deg = $&gm1_lag_deg"

alter vn1 acmag=0
alter vn2 acmag=0
alter vcp acmag=0.5
alter vcn acmag=-0.5
ac lin 1 1Meg 1Meg
let gm2 = i(vn2)
let gm2_us = mag(gm2)*1e6
let gm2_lag_deg = -180/pi*cph(gm2)
echo "gm2_us = $&gm2_us"
echo "gm2_lag_deg = $&gm2_lag_deg"
.endc
.end
