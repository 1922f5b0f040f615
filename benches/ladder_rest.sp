ladder at rest at the default code, in and vcm at 0.9 V with no signal
.include benches/ladder.inc
.include cells/ladder_filter.spice
.include cells/gyrator_core.spice
.include cells/buffer.spice
.param pins_at_start=1

Vdd vdd 0 {vdd}
Vin src 0 dc {vcm}

.option klu

.control
set num_threads=1
save v(out) v(xdut.cmc) v(xdut.cmr) v(xdut.xcmfb.hold)
op
let gap_op = (v(xdut.cmr) - v(xdut.cmc))*1e3
let hold_op = v(xdut.xcmfb.hold)
echo "gap_op_mv = $&gap_op"
echo "hold_op_v = $&hold_op"
tran 20n 100u 0 20n
meas tran out_max max v(out) from=20u to=100u
meas tran out_min min v(out) from=20u to=100u
meas tran hold_max max v(xdut.xcmfb.hold) from=20u to=100u
let out_pp_uv = (out_max - out_min)*1e6
echo "out_pp_uv = $&out_pp_uv"
.endc
.end
