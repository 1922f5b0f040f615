.subckt buffer inp out ibias vdd vss
Xcore inp out out ibias vdd vss buffer_core
.ends
