Least drain headroom of the gyrator core and CM loop with a 100 mV, 200 kHz tone

.param range_pin=0
* The tone sits at a fifth of the cutoff in either range, as the THD row's 200 kHz does in the main one.
.param fin={200k/(1 + 3*range_pin)}
.csparam period={1/fin}

Vdd vdd 0 {vdd}
Vrange range 0 {vdd*range_pin}
Vcm vcm_drive 0 {vcm}
Rcm vcm_drive vcm 100

* BIAS
Xbias vdd 0 vdd ib_gm1 ib_gm2 ib_cmfb ib_buf bias_on bias
Xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LADDER AT THE DEFAULT CODE
Vsrc src 0 dc {vcm} sin({vcm} 0.1 {fin})
Rsrc src in 400
Xterm in n1 n2 vcm range vdd 0 terminations
.include benches/banks_code11.inc
Cload n2 0 0.5p

.include cells/gyrator_core.spice
Xcore n1 n2 cp cn cmc cmr ib_gm1 ib_gm2 range vdd 0 gyrator_core
Xcmfb cp cn vcm cmc cmr ib_cmfb bias_on vdd 0 cmfb

* DEVICE PROBES
.save @m.xcore.xgm1.xnb.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm1.xnb.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm1.xt1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm1.xt1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm1.xt2.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm1.xt2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm1.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xgm1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xcore.xgm1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xgm1.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xcore.xgm1.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm1.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm1.xc4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm1.xc4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm1.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm1.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm1.xc5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm1.xc5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm1.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm1.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm1.xc6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm1.xc6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm1.xm8.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm1.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm1.xc8.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm1.xc8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm1.xm7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm1.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm1.xc7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm1.xc7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm1.xk7.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm1.xk7.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm1.xd7.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm1.xd7.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm1.xkn.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm1.xkn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm1.xsn.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm1.xsn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm1.xcn.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm1.xcn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm1.xm9.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm1.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm1.xc9.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm1.xc9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm1.xk9.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm1.xk9.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm1.xd9.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm1.xd9.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm1.xkp.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm1.xkp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm1.xsp.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm1.xsp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm1.xcp.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm1.xcp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm1.xbn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm1.xbn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm1.xbnt.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm1.xbnt.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm1.xbp.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm1.xbp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm1.xbpd.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm1.xbpd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm2.xnb.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm2.xnb.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm2.xt1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm2.xt1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm2.xt2.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm2.xt2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm2.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xgm2.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xcore.xgm2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xgm2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xcore.xgm2.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm2.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm2.xc4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm2.xc4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm2.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm2.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm2.xc5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm2.xc5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm2.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm2.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm2.xc6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm2.xc6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm2.xm8.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm2.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm2.xc8.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm2.xc8.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm2.xm7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm2.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm2.xc7.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm2.xc7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm2.xk7.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm2.xk7.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm2.xd7.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm2.xd7.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm2.xkn.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm2.xkn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm2.xsn.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm2.xsn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm2.xcn.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm2.xcn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm2.xm9.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm2.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm2.xc9.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm2.xc9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm2.xk9.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm2.xk9.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm2.xd9.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm2.xd9.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm2.xkp.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm2.xkp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm2.xsp.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm2.xsp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm2.xcp.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm2.xcp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm2.xbn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm2.xbn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcore.xgm2.xbnt.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm2.xbnt.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm2.xbp.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xgm2.xbp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xgm2.xbpd.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xgm2.xbpd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcmfb.xnb.msky130_fd_pr__nfet_01v8[vds] @m.xcmfb.xnb.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcmfb.xt.msky130_fd_pr__nfet_01v8[vds] @m.xcmfb.xt.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcmfb.xe1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcmfb.xe1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xcmfb.xe2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcmfb.xe2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xcmfb.xp1a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcmfb.xp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcmfb.xp2a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcmfb.xp2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcmfb.xp3a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcmfb.xp3a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcmfb.xfix.msky130_fd_pr__nfet_01v8[vds] @m.xcmfb.xfix.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcmfb.xnd.msky130_fd_pr__nfet_01v8[vds] @m.xcmfb.xnd.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
let step = period/250
let start = 4*period
let stop = 5*period
tran $&step $&stop $&start $&step
let margin = 10
set worst = none
let m = vecmin(abs(@m.xcore.xgm1.xnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm1.xnb.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xnb.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm1.xt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm1.xt1.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xt1.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm1.xt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm1.xt2.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xt2.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm1.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xgm1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xm1.msky130_fd_pr__nfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xgm1.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xm2.msky130_fd_pr__nfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm1.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm1.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xm4.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm1.xc4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm1.xc4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xc4.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm1.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm1.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xm5.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm1.xc5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm1.xc5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xc5.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm1.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm1.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xm6.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm1.xc6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm1.xc6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xc6.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm1.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm1.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xm8.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm1.xc8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm1.xc8.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xc8.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm1.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm1.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xm7.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm1.xc7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm1.xc7.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xc7.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm1.xk7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm1.xk7.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xk7.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm1.xd7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm1.xd7.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xd7.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm1.xkn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm1.xkn.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xkn.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm1.xsn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm1.xsn.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xsn.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm1.xcn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm1.xcn.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xcn.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm1.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm1.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xm9.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm1.xc9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm1.xc9.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xc9.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm1.xk9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm1.xk9.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xk9.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm1.xd9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm1.xd9.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xd9.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm1.xkp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm1.xkp.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xkp.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm1.xsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm1.xsp.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xsp.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm1.xcp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm1.xcp.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xcp.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm1.xbn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm1.xbn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xbn.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm1.xbnt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm1.xbnt.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xbnt.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm1.xbp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm1.xbp.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xbp.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm1.xbpd.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm1.xbpd.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm1.xbpd.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm2.xnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm2.xnb.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xnb.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm2.xt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm2.xt1.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xt1.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm2.xt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm2.xt2.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xt2.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm2.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xgm2.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xm1.msky130_fd_pr__nfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xgm2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xm2.msky130_fd_pr__nfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm2.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm2.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xm4.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm2.xc4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm2.xc4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xc4.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm2.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm2.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xm5.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm2.xc5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm2.xc5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xc5.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm2.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm2.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xm6.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm2.xc6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm2.xc6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xc6.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm2.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm2.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xm8.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm2.xc8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm2.xc8.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xc8.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm2.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm2.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xm7.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm2.xc7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm2.xc7.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xc7.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm2.xk7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm2.xk7.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xk7.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm2.xd7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm2.xd7.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xd7.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm2.xkn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm2.xkn.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xkn.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm2.xsn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm2.xsn.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xsn.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm2.xcn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm2.xcn.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xcn.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm2.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm2.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xm9.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm2.xc9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm2.xc9.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xc9.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm2.xk9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm2.xk9.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xk9.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm2.xd9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm2.xd9.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xd9.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm2.xkp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm2.xkp.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xkp.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm2.xsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm2.xsp.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xsp.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm2.xcp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm2.xcp.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xcp.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm2.xbn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm2.xbn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xbn.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcore.xgm2.xbnt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm2.xbnt.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xbnt.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm2.xbp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xgm2.xbp.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xbp.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcore.xgm2.xbpd.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xgm2.xbpd.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcore.xgm2.xbpd.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcmfb.xnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xnb.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcmfb.xnb.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcmfb.xt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xt.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcmfb.xt.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcmfb.xe1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcmfb.xe1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcmfb.xe1.msky130_fd_pr__nfet_01v8_lvt
end
let m = vecmin(abs(@m.xcmfb.xe2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcmfb.xe2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcmfb.xe2.msky130_fd_pr__nfet_01v8_lvt
end
let m = vecmin(abs(@m.xcmfb.xp1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmfb.xp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcmfb.xp1a.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcmfb.xp2a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmfb.xp2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcmfb.xp2a.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcmfb.xp3a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmfb.xp3a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if m < margin
  let margin = m
  set worst = xcmfb.xp3a.msky130_fd_pr__pfet_01v8_lvt
end
let m = vecmin(abs(@m.xcmfb.xfix.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xfix.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcmfb.xfix.msky130_fd_pr__nfet_01v8
end
let m = vecmin(abs(@m.xcmfb.xnd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.xnd.msky130_fd_pr__nfet_01v8[vdsat]))
if m < margin
  let margin = m
  set worst = xcmfb.xnd.msky130_fd_pr__nfet_01v8
end
let margin_mv = margin*1000
echo "margin_mv = $&margin_mv"
echo "worst device $worst"
.endc
.end
