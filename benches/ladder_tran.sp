whole ladder from a supply ramp, 200 kHz and 6 MHz tones
.include benches/ladder.inc
.include cells/ladder_filter.spice
.include cells/gyrator_core.spice
.include cells/buffer.spice

* SUPPLY RAMP AND TONES
Vdd vdd 0 dc 0 pwl(0 0 1u {vdd})
Vin tone 0 dc {vcm} sin({vcm} 50m 200k)
Vinterferer src tone dc 0 sin(0 50m 6meg)

.option klu

.control
set num_threads=1
tran 4n 40u 24u 4n
wrdata ladder_tran.txt v(out)
.endc
.end
