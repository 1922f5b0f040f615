ladder recovery after the input is held at vdd, then at vss, for 20 us through 400 Ohm
.include benches/ladder.inc
.include cells/ladder_filter.spice
.include cells/gyrator_core.spice
.include cells/buffer.spice
.param window=30u
.param overload_level={vdd}
.param pins_at_start=1
.csparam stop={21u+window}

* SUPPLY AND INPUT
* The input leaves its level at 1 us and comes back at 21 us, with 10 ns edges.
Vdd vdd 0 {vdd}
Vin src 0 dc {vcm+0.2} pwl(0 {vcm+0.2} 1u {vcm+0.2} 1.01u {overload_level} 21u {overload_level} 21.01u {vcm+0.2})

.option klu

.control
set num_threads=1
save v(out) v(xdut.cmc) v(xdut.cmr)
save @m.xdut.xcmfb.xsink_p_switch.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcmfb.xsink_n_switch.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcmfb.xsource_p_switch.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcmfb.xsource_n_switch.msky130_fd_pr__pfet_01v8[id]

* INPUT AT VDD
tran 50n $&stop 0 50n

* SWITCHED SOURCES AT THE OPERATING POINT, BEFORE THE OVERLOAD
let sink_p = abs(@m.xdut.xcmfb.xsink_p_switch.msky130_fd_pr__nfet_01v8[id])
let sink_n = abs(@m.xdut.xcmfb.xsink_n_switch.msky130_fd_pr__nfet_01v8[id])
let source_p = abs(@m.xdut.xcmfb.xsource_p_switch.msky130_fd_pr__pfet_01v8[id])
let source_n = abs(@m.xdut.xcmfb.xsource_n_switch.msky130_fd_pr__pfet_01v8[id])
meas tran sink_p_idle max sink_p from=0.2u to=0.9u
meas tran sink_n_idle max sink_n from=0.2u to=0.9u
meas tran source_p_idle max source_p from=0.2u to=0.9u
meas tran source_n_idle max source_n from=0.2u to=0.9u
let switch_leak_na = 1e9*max(max(sink_p_idle, sink_n_idle), max(source_p_idle, source_n_idle))
echo "switch_leak_na = $&switch_leak_na"
let loop_gap = v(xdut.cmr) - v(xdut.cmc)
wrdata ladder_overload_high.txt v(out)
meas tran gap_high_5us find loop_gap at=26u
let gap_high_mv = gap_high_5us*1e3
echo "gap_high_mv = $&gap_high_mv"

* INPUT AT VSS
alterparam overload_level=0
reset
tran 50n $&stop 0 50n
let loop_gap = v(xdut.cmr) - v(xdut.cmc)
wrdata ladder_overload_low.txt v(out)
meas tran gap_low_5us find loop_gap at=26u
let gap_low_mv = gap_low_5us*1e3
echo "gap_low_mv = $&gap_low_mv"
.endc
.end
