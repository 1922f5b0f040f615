Transconductor HD3 at 51 mV peak differential, 200 kHz

.param fin=200k
.param vpk=25.5m

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* BIAS FROM THE KIT CELL
Xbias vdd 0 vdd ib ib_spare1 ib_spare2 ib_spare3 bias_on bias
Xd1 ib_spare1 ib_spare1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xd2 ib_spare2 ib_spare2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xd3 ib_spare3 ib_spare3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DEVICE UNDER TEST
Vip inp vcm dc 0 sin(0 {vpk} {fin})
Vin inn vcm dc 0 sin(0 {-vpk} {fin})
Vop outp vcm 0
Von outn vcm 0
Xdut inp inn outp outn cmc ib 0 vdd 0 transconductor

* Output common mode held by a frozen bench loop, as in gm_char
Bcm cmc_set 0 V = 0.6 + 1e6*(i(Vop) + i(Von))
Rcm cmc_set cmc 1G
Ccm cmc 0 1

.control
set num_threads=1
save i(vop) i(von)
tran 20n 29.98u 10u 20n
linearize i(vop) i(von)
let idiff = i(vop) - i(von)
let w = 2*pi*200e3
let c1 = mean(idiff*cos(w*time))
let s1 = mean(idiff*sin(w*time))
let c3 = mean(idiff*cos(3*w*time))
let s3 = mean(idiff*sin(3*w*time))
let hd3 = 10*log10((c3^2 + s3^2)/(c1^2 + s1^2))
echo "hd3_dbc = $&hd3"
.endc
.end
