* LADDER UNDER TEST
.param code=11
.param b4={floor(code/16)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
.param ramp=1u
.param range_pin=0
.param enable_pin=1
.param trim_delay=0        $ the trim and enable pins can rise late, with their own edge
.param trim_edge={ramp}
.param enable_delay=0
.param enable_edge={ramp}
.param pins_at_start=0     $ 1 holds the trim and range pins at their levels from t = 0, for benches without uic
.param range_after={range_pin}   $ the range pin moves to this level at range_switch, with a 10 ns edge
.param range_switch=1
.param enable_at_start=1
.param vcm_ohm=100      $ source resistance of the vcm reference

Xdut in out vcm trim4 trim3 trim2 trim1 trim0 range enable vdd 0 ladder_filter
Cload out 0 2p
Rsource src in 400

* REFERENCE, TRIM AND RANGE PINS
Vcm vcm_drive 0 {vcm}
Rvcm vcm_drive vcm {vcm_ohm}
Vtrim4 trim4_drive 0 dc {vdd*b4} pwl(0 {vdd*b4*pins_at_start} {trim_edge} {vdd*b4}) td={trim_delay}
Vtrim3 trim3_drive 0 dc {vdd*b3} pwl(0 {vdd*b3*pins_at_start} {trim_edge} {vdd*b3}) td={trim_delay}
Vtrim2 trim2_drive 0 dc {vdd*b2} pwl(0 {vdd*b2*pins_at_start} {trim_edge} {vdd*b2}) td={trim_delay}
Vtrim1 trim1_drive 0 dc {vdd*b1} pwl(0 {vdd*b1*pins_at_start} {trim_edge} {vdd*b1}) td={trim_delay}
Vtrim0 trim0_drive 0 dc {vdd*b0} pwl(0 {vdd*b0*pins_at_start} {trim_edge} {vdd*b0}) td={trim_delay}
Rtrim4 trim4_drive trim4 1k
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k
Vrange range_drive 0 dc {vdd*range_pin} pwl(0 {vdd*range_pin*pins_at_start} {ramp} {vdd*range_pin} {range_switch} {vdd*range_pin}
+ {range_switch+10n} {vdd*range_after})
Rrange range_drive range 1k
Venable enable_drive 0 dc {vdd*enable_pin} pwl(0 {vdd*enable_pin*enable_at_start} {enable_edge} {vdd*enable_pin}) td={enable_delay}
Renable enable_drive enable 1k
