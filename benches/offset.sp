output offset at the default code with the input at vcm, from the operating point
.include benches/ladder.inc
.include cells/ladder_filter.spice
.include cells/gyrator_core.spice
.include cells/buffer.spice

Vdd vdd 0 {vdd}
Vin src 0 dc {vcm}

.option klu

.control
set num_threads=1
op
let out_offset_mv = (v(out) - v(vcm))*1e3
let n1_offset_mv = (v(xdut.n1) - v(vcm))*1e3
let n2_offset_mv = (v(xdut.n2) - v(vcm))*1e3
print out_offset_mv n1_offset_mv n2_offset_mv
.endc
.end
