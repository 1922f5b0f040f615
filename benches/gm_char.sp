Transconductor Gm, output resistance, phase and supply current

Vdd vdd 0 {vdd}
Vddg vddg 0 {vdd}
Vcm vcm 0 {vcm}

* BIAS FROM THE KIT CELL
Xbias vdd 0 vdd ib ib_spare1 ib_spare2 ib_spare3 bias_on bias
Xd1 ib_spare1 ib_spare1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xd2 ib_spare2 ib_spare2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xd3 ib_spare3 ib_spare3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DEVICE UNDER TEST
Vip inp vcm dc 0 ac 0.5
Vin inn vcm dc 0 ac -0.5
Vop outp vcm dc 0 ac 0
Von outn vcm dc 0 ac 0
.param range_pin=0
Vrange range 0 {vdd*range_pin}
Xdut inp inn outp outn cmc ib range vddg 0 transconductor

* The output common mode is held by a slow bench loop that nulls the summed output current,
* so cmc carries no signal.
Bcm cmc_set 0 V = 0.6 + 1e6*(i(Vop) + i(Von))
Rcm cmc_set cmc 1G
Ccm cmc 0 1

.control
set num_threads=1
op
let idd = -i(vddg)*1e6
echo "idd_ua = $&idd"

ac dec 20 100 10Meg
let gmag = mag(i(vop))*1e6
let gphase = -180/pi*cph(i(vop))
meas ac gm_us find gmag at=1k
meas ac phase_deg find gphase at=1Meg

alter vip acmag=0
alter vin acmag=0
alter vop acmag=1
ac dec 20 100 10Meg
let rop = -1e-6/real(i(vop))
meas ac ro_mohm find rop at=1k

alter vop acmag=0
alter von acmag=1
ac dec 20 100 10Meg
let ron = -1e-6/real(i(von))
meas ac ro_mohm find ron at=1k

* 250 KHZ RANGE
alter von acmag=0
alter vip acmag=0.5
alter vin acmag=-0.5
alterparam range_pin=1
reset
ac dec 20 100 10Meg
let gmag = mag(i(vop))*1e6
let gphase = -180/pi*cph(i(vop))
meas ac gm_250k_us find gmag at=1k
meas ac phase_250k_deg find gphase at=250k
.endc
.end
