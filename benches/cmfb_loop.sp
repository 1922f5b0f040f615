Common-mode loop gain of the gyrator capacitors

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* BIAS
Xbias vdd 0 vdd ib_gm1 ib_gm2 ib_cmfb ib_buf bias_on bias
Xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LADDER AROUND THE CORE
Vsrc src 0 {vcm}
Rsrc src in 400
Xterm in n1 n2 vcm 0 vdd 0 terminations
.include benches/banks_code11.inc

.include cells/gyrator_core.spice

* CORE AND LOOP, BROKEN AT CMC
* Tian's method: a voltage probe in series and a current probe at the core side.
Xcore n1 n2 cp cn cmc_core cmr ib_gm1 ib_gm2 0 vdd 0 gyrator_core
Xcmfb cp cn vcm cmc_fb cmr ib_cmfb bias_on vdd 0 cmfb
Vprobe cmc_fb cmc_core dc 0 ac 0
Iprobe 0 cmc_core dc 0 ac 0

.control
set num_threads=1
op

* Run 1 drives the series probe, run 2 the shunt probe. With vx the core-side voltage and
* iv the probe current, the return ratio is T = vx1*(vx1 - iv2)/(iv1*vx2 - vx1^2).
alter vprobe acmag=1
ac dec 20 1k 100Meg
let vx1 = v(cmc_core)
let iv1 = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1k 100Meg
let vx2 = v(cmc_core)
let iv2 = i(vprobe)
let tloop = ac1.vx1*(ac1.vx1 - iv2)/(ac1.iv1*vx2 - ac1.vx1*ac1.vx1)
let tmag = db(tloop)
let tph = 180/pi*cph(tloop)
* First unity crossing, interpolated in log frequency
let k = 1
let npts = length(tmag)
let fu = 0
let pu = 0
while k < npts
  if tmag[k] < 0
    let m0 = tmag[k-1]
    let m1 = tmag[k]
    let x = m0/(m0 - m1)
    let fu = frequency[k-1]*(frequency[k]/frequency[k-1])^x
    let pu = tph[k-1] + x*(tph[k] - tph[k-1])
    break
  end
  let k = k + 1
end
let pm_deg = 180 + real(pu)
let ugf_mhz = real(fu)/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
