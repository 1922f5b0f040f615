Buffer recovery from the kick of the ADC's sampling capacitor

.param preset=0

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
Xdut inp out out ib_buf vdd vdd vss buffer_core
Cwire out vss 0.1p

* SAMPLING CAPACITOR
* The capacitor is reset to preset, then switched onto out at 2 us. Each switch is a
* transmission gate of about 200 Ohm, with 1 ns edges and 10 ns between the phases.
Vpreset preset 0 {preset}
Vreset reset 0 pwl(0 {vdd} 1.99u {vdd} 1.991u 0)
Vreset_b reset_b 0 pwl(0 0 1.99u 0 1.991u {vdd})
Vsample sample 0 pwl(0 0 2u 0 2.001u {vdd})
Vsample_b sample_b 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Xreset_n preset reset held vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xreset_p preset reset_b held vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsample_n held sample out vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsample_p held sample_b out vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Csample held vss 2p

.control
set num_threads=1
tran 0.2n 4u 1.5u
wrdata buffer_kick.txt v(out)
.endc
.end
