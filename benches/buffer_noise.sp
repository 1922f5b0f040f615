Buffer noise from the n2 source impedance

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 dc {vcm} ac 1
Xbias vdd vss vdd load_gm1 load_gm2 load_cmfb ib_buf bias_on bias
Xload_gm1 load_gm1 load_gm1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_gm2 load_gm2 load_gm2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_cmfb load_cmfb load_cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BUFFER
.include cells/buffer.spice
* The 20 kOhm source is made noiseless so that both figures hold the buffer and
* its bias alone. Its own 18 nV/rtHz is counted with the terminations.
Rsource vcm inp 20k noisy=0
Xdut inp out ib_buf vdd vdd vss buffer
Cload out vss 2p

.control
noise v(out) Vcm lin 1 100k 100k
let noise_nv = noise1.inoise_spectrum * 1e9
echo "noise_nv = $&noise_nv"

noise v(out) Vcm dec 20 1k 1meg
let out_noise_uv = onoise_total * 1e6
echo "out_noise_uv = $&out_noise_uv"
.endc
.end
