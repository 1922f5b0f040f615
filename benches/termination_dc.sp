Terminations at DC in both states of the range pin

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
.param range_pin=0
Vrange range 0 {vdd*range_pin}

* A 1 uA test current into in and into n2, each returning through its own resistor to a
* held node, so each resistance is its voltage drop per microamp.
Iin 0 in dc 1u
Vn1 n1 vcm 0
In2 0 n2 dc 1u
Xterm in n1 n2 vcm range vdd 0 terminations

.control
set num_threads=1
op
let rs_kohm = (v(in) - v(vcm))*1e3
let rl_kohm = (v(n2) - v(vcm))*1e3
echo "rs_kohm = $&rs_kohm"
echo "rl_kohm = $&rl_kohm"
alterparam range_pin=1
reset
op
let rs_kohm = (v(in) - v(vcm))*1e3
let rl_kohm = (v(n2) - v(vcm))*1e3
echo "rs_250k_kohm = $&rs_kohm"
echo "rl_250k_kohm = $&rl_kohm"
.endc
.end
