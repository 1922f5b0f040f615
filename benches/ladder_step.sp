step response of the whole ladder at the default code, 100 mV step with a 10 ns edge
.include benches/ladder.inc
.include cells/ladder_filter.spice
.include cells/gyrator_core.spice
.include cells/buffer.spice

Vdd vdd 0 {vdd}
Vin src 0 dc {vcm} pwl(0 {vcm} 20u {vcm} 20.01u {vcm+0.1})

.control
set num_threads=1
tran 5n 30u 15u 5n
meas tran start avg v(out) from=18u to=20u
meas tran final avg v(out) from=28u to=30u
meas tran peak max v(out) from=20u to=30u
let overshoot_pct = 100*(peak - final)/(final - start)
let step_gain = (final - start)/0.1
echo "overshoot_pct = $&overshoot_pct"
echo "step_gain = $&step_gain"
wrdata ladder_step.txt v(out)
.endc
.end
