ladder response at the default code
.include benches/ladder.inc
.include cells/ladder_filter.spice
.include cells/gyrator_core.spice
.include cells/buffer.spice

Vdd vdd 0 {vdd}
Vin src 0 dc {vcm} ac 1

.control
set num_threads=1
ac dec 50 1k 10meg
let gain = db(v(out)/v(src))
wrdata ladder_ac.txt gain
.endc
.end
