Buffer loop gain into 2 pF

.param cload=2p

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Xbias vdd vss vdd load_gm1 load_gm2 load_cmfb ib_buf bias_on bias
Xload_gm1 load_gm1 load_gm1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_gm2 load_gm2 load_gm2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_cmfb load_cmfb load_cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BUFFER FROM THE n2 SOURCE IMPEDANCE
Rsource vcm inp 20k
Xdut inp inn out ib_buf vdd vdd vss buffer_core
Cload out vss {cload}

* Series voltage injection between out and inn. The gate at inn is a far
* higher impedance than out across the band, so the loop gain is -v(out)/v(inn).
Vinject inn out dc 0 ac 1

.control
ac dec 50 10k 1g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 > /dev/null
meas ac phase_deg find loop_deg when loop_db=0 > /dev/null
let pm_deg = 180 + phase_deg
let gbw_mhz = unity_hz / 1e6
echo "pm_deg = $&pm_deg"
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
