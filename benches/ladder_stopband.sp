ladder stopband out to 100 MHz at the default code
.include benches/ladder.inc
.include cells/ladder_filter.spice
.include cells/gyrator_core.spice
.include cells/buffer.spice

Vdd vdd 0 {vdd}
Vin src 0 dc {vcm} ac 1

.control
set num_threads=1
ac dec 100 1k 100meg
let gain = db(v(out)/v(src))
meas ac passband_db find gain at=1k
meas ac floor_db max gain from=8meg to=20meg
wrdata ladder_stopband.txt gain
.endc
.end
