* LADDER UNDER TEST
.param code=11
.param b4={floor(code/16)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
.param ramp=1u
.param range_pin=0

Xdut in out vcm trim4 trim3 trim2 trim1 trim0 range vdd 0 ladder_filter
Cload out 0 2p
Rsource src in 400

* REFERENCE, TRIM AND RANGE PINS
Vcm vcm_drive 0 {vcm}
Rvcm vcm_drive vcm 100
Vtrim4 trim4_drive 0 dc {vdd*b4} pwl(0 0 {ramp} {vdd*b4})
Vtrim3 trim3_drive 0 dc {vdd*b3} pwl(0 0 {ramp} {vdd*b3})
Vtrim2 trim2_drive 0 dc {vdd*b2} pwl(0 0 {ramp} {vdd*b2})
Vtrim1 trim1_drive 0 dc {vdd*b1} pwl(0 0 {ramp} {vdd*b1})
Vtrim0 trim0_drive 0 dc {vdd*b0} pwl(0 0 {ramp} {vdd*b0})
Rtrim4 trim4_drive trim4 1k
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k
Vrange range_drive 0 dc {vdd*range_pin} pwl(0 0 {ramp} {vdd*range_pin})
Rrange range_drive range 1k
