Floating inductor of the gyrator core between n1 and n2, default code
.include cells/cmfb.spice
.include cells/bias.spice
.include cells/cap_trim.spice

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* BIAS
Xbias vdd 0 vdd ib_gm1 ib_gm2 ib_cmfb ib_buf bias_on bias
Xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PORTS
* n1 is driven from vcm and n2 held at vcm, so the current into the n2 port is the inductor's.
Vn1 n1 vcm dc 0 ac 1
Vn2 n2 vcm dc 0

* CORE AND LOOP
Xcore n1 n2 cp cn cmc cmr ib_gm1 ib_gm2 range vdd 0 gyrator_core
Xcmfb cp cn vcm cmc cmr ib_cmfb bias_on vdd 0 cmfb
.include benches/banks_code11.inc
Rrange 0 range 1k

.control
set num_threads=1
ac lin 1 1Meg 1Meg
let z = v(n1)/i(vn2)
let loss_pct = 100*real(z)/imag(z)
let leq_mh = 1e3*imag(z)/(2*pi*1e6)
echo "loss_pct = $&loss_pct"
echo "leq_mh = $&leq_mh"
ac lin 1 100k 100k
let z = v(n1)/i(vn2)
let leq_100k_mh = 1e3*imag(z)/(2*pi*1e5)
echo "leq_100k_mh = $&leq_100k_mh"
.endc
.end
