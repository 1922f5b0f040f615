ladder response in the 250 kHz range at the default code
.include benches/ladder.inc
.include cells/ladder_filter.spice
.include cells/gyrator_core.spice
.include cells/buffer.spice
.param range_pin=1

Vdd vdd 0 {vdd}
Vin src 0 dc {vcm} ac 1

.control
set num_threads=1
ac dec 50 250 2.5meg
let gain = db(v(out)/v(src))
wrdata ladder_ac_250k.txt gain
.endc
.end
