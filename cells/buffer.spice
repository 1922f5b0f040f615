.subckt buffer inp out ibias enable vdd vss
Xcore inp out out ibias enable vdd vss buffer_core
.ends
