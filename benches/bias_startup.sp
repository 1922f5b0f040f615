Bias start-up from a 1 us supply ramp

* SUPPLY
Vramp ramp 0 pwl(0 0 1u {vdd})
Rsupply ramp vdd 10
Vss vss 0 0

* BIAS AND CONSUMER DIODES
Xbias vdd vss gm1 gm2 cmfb buf bias
Vgm1 gm1 load_gm1 0
Vgm2 gm2 load_gm2 0
Vcmfb cmfb load_cmfb 0
Vbuf buf load_buf 0
Xload_gm1 load_gm1 load_gm1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_gm2 load_gm2 load_gm2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_cmfb load_cmfb load_cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_buf load_buf load_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
tran 5n 50u

* FINAL CURRENTS
meas tran final_gm1 avg i(Vgm1) from=45u to=50u > /dev/null
meas tran final_gm2 avg i(Vgm2) from=45u to=50u > /dev/null
meas tran final_cmfb avg i(Vcmfb) from=45u to=50u > /dev/null
meas tran final_buf avg i(Vbuf) from=45u to=50u > /dev/null

* A dead loop leaves nA at the outputs, and 90% of that is crossed early. No
* settle_us is printed then, so the row fails as not measured.
let lowest = final_gm1
let lowest = final_gm2 < lowest ? final_gm2 : lowest
let lowest = final_cmfb < lowest ? final_cmfb : lowest
let lowest = final_buf < lowest ? final_buf : lowest
let ib_ua = final_buf * 1e6
echo "ib_ua = $&ib_ua"

if lowest < 1.5e-6
  echo "bias did not start, lowest output $&lowest A"
else
  * LAST CROSSING OF 90%
  let level_gm1 = 0.9 * final_gm1
  let level_gm2 = 0.9 * final_gm2
  let level_cmfb = 0.9 * final_cmfb
  let level_buf = 0.9 * final_buf
  meas tran settle_gm1 when i(Vgm1)=$&level_gm1 cross=last > /dev/null
  meas tran settle_gm2 when i(Vgm2)=$&level_gm2 cross=last > /dev/null
  meas tran settle_cmfb when i(Vcmfb)=$&level_cmfb cross=last > /dev/null
  meas tran settle_buf when i(Vbuf)=$&level_buf cross=last > /dev/null
  let settle = settle_gm1
  let settle = settle_gm2 > settle ? settle_gm2 : settle
  let settle = settle_cmfb > settle ? settle_cmfb : settle
  let settle = settle_buf > settle ? settle_buf : settle
  let settle_us = settle * 1e6
  echo "settle_us = $&settle_us"
end
.endc
.end
