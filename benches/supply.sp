idle supply current and output offsets at the default code
.include benches/ladder.inc
.include cells/ladder_filter.spice
.include cells/gyrator_core.spice
.include cells/buffer.spice

Vdd vdd 0 {vdd}
Vin src 0 dc {vcm}

.option klu

.control
set num_threads=1
tran 10n 30u 0 20n
meas tran idd avg i(Vdd) from=20u to=30u
meas tran vcm_level avg v(vcm) from=20u to=30u
meas tran n1_level avg v(xdut.n1) from=20u to=30u
meas tran n2_level avg v(xdut.n2) from=20u to=30u
meas tran out_level avg v(out) from=20u to=30u
let idd_ua = -idd*1e6
let n1_offset_mv = (n1_level - vcm_level)*1e3
let n2_offset_mv = (n2_level - vcm_level)*1e3
let out_offset_mv = (out_level - vcm_level)*1e3
print idd_ua n1_offset_mv n2_offset_mv out_offset_mv

* STANDBY, ENABLE LOW
alterparam enable_pin=0
reset
tran 10n 30u 0 20n
meas tran idd_off avg i(Vdd) from=20u to=30u
let standby_na = -idd_off*1e9
print standby_na
.endc
.end
