idle supply current at the default code, and with enable low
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
let idd_ua = -idd*1e6
print idd_ua

* STANDBY, ENABLE LOW
alterparam enable_pin=0
reset
tran 10n 30u 0 20n
meas tran idd_off avg i(Vdd) from=20u to=30u
let standby_na = -idd_off*1e9
print standby_na
.endc
.end
