ladder settling after the range pin changes while running, input 0.2 V above vcm
.include benches/ladder.inc
.include cells/ladder_filter.spice
.include cells/gyrator_core.spice
.include cells/buffer.spice
.param pins_at_start=1
.param range_switch=5u
.param window=100u
.csparam stop={5u+window}

Vdd vdd 0 {vdd}
Vin src 0 dc {vcm+0.2}

.control
set num_threads=1
save v(out) v(xdut.cmc) v(xdut.cmr)

* TARGETS, ONE OPERATING POINT IN EACH RANGE
alterparam range_pin=1
alterparam range_after=1
reset
op
let target_250k = v(out)
echo "final_out_250k = $&target_250k"
alterparam range_pin=0
alterparam range_after=0
reset
op
let target_1m = v(out)
echo "final_out_1m = $&target_1m"

* 1 MHZ TO 250 KHZ
alterparam range_after=1
reset
tran 50n $&stop 0 50n
wrdata ladder_range_to_250k.txt v(out)

* 250 KHZ TO 1 MHZ
alterparam range_pin=1
alterparam range_after=0
reset
tran 50n $&stop 0 50n
wrdata ladder_range_to_1m.txt v(out)
.endc
.end
