Transconductor Gm terms and Gm R at -40, 27 and 125 C

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* BIAS FROM THE KIT CELL
Xbias vdd 0 vdd ib ib_spare1 ib_spare2 ib_spare3 bias_on bias
Xd1 ib_spare1 ib_spare1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xd2 ib_spare2 ib_spare2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xd3 ib_spare3 ib_spare3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vib ib ib_dut 0

* DEVICE UNDER TEST
Vip inp vcm dc 0
Ein inn vcm inp vcm -1
Vop outp vcm 0
Von outn vcm 0
Xdut inp inn outp outn cmc ib_dut 0 vdd 0 transconductor

* Output common mode held by the bench loop of gm_char
Bcm cmc_set 0 V = 0.6 + 1e6*(i(Vop) + i(Von))
Rcm cmc_set cmc 1G
Ccm cmc 0 1

* REFERENCE RESISTOR
* The same segments as one 40 kOhm termination
Vref ref 0 1
Xref1 ref r1 0 sky130_fd_pr__res_high_po_1p41 l=42.215
Xref2 r1 r2 0 sky130_fd_pr__res_high_po_1p41 l=42.215
Xref3 r2 r3 0 sky130_fd_pr__res_high_po_1p41 l=42.215
Xref4 r3 0 0 sky130_fd_pr__res_high_po_1p41 l=42.215

.save v(inp) i(vib) i(vop) i(vref) v(xdut.a) @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1

* One DC sweep of +-10 mV differential at each temperature. The pair term is the
* drain current of M1 per input volt, the current gain is the output current per
* unit of that drain current, and it is split into node A's resistance and the
* output transconductance from A.
foreach celsius -40 27 125
  option temp=$celsius
  dc vip -0.005 0.005 0.005
  let vid = 2*v(inp)
  let span = vid[2] - vid[0]
  let drain = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
  let pair = (drain[2] - drain[0])/span
  let out = i(vop)
  let gm = (out[2] - out[0])/span
  let nodea = v(xdut.a)
  let ra = -(nodea[2] - nodea[0])/(drain[2] - drain[0])
  let gout = -(out[2] - out[0])/(nodea[2] - nodea[0])
  let gain = gm/pair
  let bias = i(vib)
  let ref = 1/i(vref)
  let r = -ref[1]
  let pair_us = pair*1e6
  let gain_ratio = gain
  let ib_ua = bias[1]*1e6
  let gm_us = gm*1e6
  let ra_kohm = ra*1e-3
  let gout_us = gout*1e6
  let r_kohm = r*1e-3
  let gmr = gm*r
  set tag = $celsius
  if $celsius < 0
    set tag = m40
  end
  echo "pair_us_$tag = $&pair_us"
  echo "gain_$tag = $&gain_ratio"
  echo "ib_ua_$tag = $&ib_ua"
  echo "ra_kohm_$tag = $&ra_kohm"
  echo "gout_us_$tag = $&gout_us"
  echo "gm_us_$tag = $&gm_us"
  echo "r_kohm_$tag = $&r_kohm"
  echo "gmr_$tag = $&gmr"
end
.endc
.end
