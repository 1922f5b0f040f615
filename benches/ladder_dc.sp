input range of the whole ladder at the default code, input DC swept from vss to vdd
.include benches/ladder.inc
.include cells/ladder_filter.spice
.include cells/gyrator_core.spice
.include cells/buffer.spice

Vdd vdd 0 {vdd}
Vin src 0 dc {vcm}

.control
set num_threads=1
op
let top = v(vdd)
dc Vin 0 $&top 5m
wrdata ladder_dc.txt v(out)
.endc
.end
