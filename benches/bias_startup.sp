Bias start-up from a 1 us supply ramp

* SUPPLY
Vramp ramp 0 pwl(0 0 1u {vdd})
Rsupply ramp vdd 10
Vss vss 0 0

* BIAS
Xbias vdd vss vdd gm1 gm2 cmfb buf bias_on bias
Vgm1 gm1 load_gm1 0
Vgm2 gm2 load_gm2 0
Vcmfb cmfb load_cmfb 0
Vbuf buf load_buf 0

* TRANSCONDUCTOR INPUT BRANCHES
* Each ibias node carries the degenerated diode, the gates of both tails and the cascode
* bias device with its PMOS diode, as in cells/transconductor.spice. The tail drains go to
* the supply, so the tails sit in saturation as they do under the pair.
Xgm1_diode load_gm1 load_gm1 gm1_diode_source vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xgm1_diode_resistor gm1_diode_source vss vss sky130_fd_pr__res_high_po_1p41 l=34.4
Xgm1_tail1 vdd load_gm1 gm1_tail1_source vss sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xgm1_tail1_resistor gm1_tail1_source vss vss sky130_fd_pr__res_high_po_1p41 l=11.5
Xgm1_tail2 vdd load_gm1 gm1_tail2_source vss sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xgm1_tail2_resistor gm1_tail2_source vss vss sky130_fd_pr__res_high_po_1p41 l=11.5
Xgm1_cascode_bias gm1_vbpc load_gm1 gm1_cascode_source vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xgm1_cascode_resistor gm1_cascode_source vss vss sky130_fd_pr__res_high_po_1p41 l=34.4
Xgm1_cascode_diode gm1_vbpc gm1_vbpc gm1_cascode_top vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xgm1_cascode_top gm1_cascode_top vdd vss sky130_fd_pr__res_high_po_1p41 l=100

Xgm2_diode load_gm2 load_gm2 gm2_diode_source vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xgm2_diode_resistor gm2_diode_source vss vss sky130_fd_pr__res_high_po_1p41 l=34.4
Xgm2_tail1 vdd load_gm2 gm2_tail1_source vss sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xgm2_tail1_resistor gm2_tail1_source vss vss sky130_fd_pr__res_high_po_1p41 l=11.5
Xgm2_tail2 vdd load_gm2 gm2_tail2_source vss sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xgm2_tail2_resistor gm2_tail2_source vss vss sky130_fd_pr__res_high_po_1p41 l=11.5
Xgm2_cascode_bias gm2_vbpc load_gm2 gm2_cascode_source vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xgm2_cascode_resistor gm2_cascode_source vss vss sky130_fd_pr__res_high_po_1p41 l=34.4
Xgm2_cascode_diode gm2_vbpc gm2_vbpc gm2_cascode_top vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xgm2_cascode_top gm2_cascode_top vdd vss sky130_fd_pr__res_high_po_1p41 l=100

* CMFB INPUT BRANCH
* Diode, tail and fixed sink, as in cells/cmfb.spice
Xcmfb_diode load_cmfb load_cmfb vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcmfb_tail vdd load_cmfb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcmfb_sink vdd load_cmfb vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=4 ad=2.78 as=2.78 pd=19.78 ps=19.78

* BUFFER INPUT BRANCH
* Diode, five tail units and the two sinks of the PMOS gate diodes, as in cells/buffer_core.spice
Xbuf_diode load_buf load_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf_tail1 vdd load_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf_tail2 vdd load_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf_tail3 vdd load_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf_tail4 vdd load_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf_tail5 vdd load_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf_psink vdd load_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf_csink vdd load_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
