ladder settling from a 1 us supply ramp, from enable, and after a trim code loaded late, input 0.2 V above vcm
.include benches/ladder.inc
.include cells/ladder_filter.spice
.include cells/gyrator_core.spice
.include cells/buffer.spice
.param window=30u
.param enable_at_start=0
.csparam stop={window}
.csparam enable_stop={2u+window}
.csparam trim_stop={6u+window}
.csparam release_level={vdd/2}
.param supply_ramps=1

Vdd vdd 0 dc {vdd} pwl(0 {vdd*(1-supply_ramps)} {ramp} {vdd})
Vin src 0 dc {vcm+0.2}

.option klu

.control
set num_threads=1
save v(out) v(xdut.bias_on) v(xdut.cmc) v(xdut.cmr) v(xdut.cp) v(xdut.cn) v(vcm)

* FINAL STATE
* The sources take their dc values here, so this is the enabled ladder at code 11.
op
let target = v(out)
echo "final_out = $&target"

* SUPPLY RAMP, PINS RISING WITH IT
tran 50n $&stop 0 50n uic
let loop_gap = v(xdut.cmr) - v(xdut.cmc)
let cm_error = (v(xdut.cp) + v(xdut.cn))/2 - v(vcm)
wrdata ladder_powerup_supply.txt v(out)
meas tran release_at when v(xdut.bias_on)=$&release_level rise=1
meas tran gap_at_release find loop_gap at=release_at
meas tran cm_at_release find cm_error at=release_at
let release_us = release_at*1e6
let release_gap_mv = gap_at_release*1e3
let release_cm_mv = cm_at_release*1e3
echo "release_us = $&release_us"
echo "release_gap_mv = $&release_gap_mv"
echo "release_cm_mv = $&release_cm_mv"

* ENABLE RISING WITH THE SUPPLY UP
* The transient starts from the disabled operating point.
alterparam supply_ramps=0
alterparam pins_at_start=1
alterparam enable_delay=2u
alterparam enable_edge=10n
reset
tran 50n $&enable_stop 0 50n
wrdata ladder_powerup_enable.txt v(out)

* CODE 11 LOADED 5 US AFTER THE RAMP, CODE 0 BEFORE IT
alterparam supply_ramps=1
alterparam pins_at_start=0
alterparam enable_delay=0
alterparam enable_edge=1u
alterparam trim_delay=6u
alterparam trim_edge=10n
reset
tran 50n $&trim_stop 0 50n uic
wrdata ladder_powerup_trim.txt v(out)
.endc
.end
