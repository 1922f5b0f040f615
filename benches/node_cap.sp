Fixed capacitance on the four ladder nodes, besides the trim banks, at 1 MHz
.include benches/ladder.inc
.include cells/ladder_filter.spice
.include cells/gyrator_core.spice
.include cells/buffer.spice

Vdd vdd 0 {vdd}
Vin src 0 dc {vcm}

* NODE DRIVES
* Each ladder node is held at its operating level, so only the node driven at a time moves
* and its current is its own admittance.
Vn1 xdut.n1 0 dc {vcm} ac 0
Vn2 xdut.n2 0 dc {vcm} ac 0
Vcp xdut.cp 0 dc {vcm} ac 0
Vcn xdut.cn 0 dc {vcm} ac 0

* A SECOND BANK ALONE, AT THE SAME CODE
Xref r1 r2 rp rn trim4 trim3 trim2 trim1 trim0 vdd 0 cap_trim
Vr1 r1 0 dc {vcm} ac 0
Vr2 r2 0 dc {vcm} ac 0
Vrp rp 0 dc {vcm} ac 0
Vrn rn 0 dc {vcm} ac 0

.control
set num_threads=1
let omega = 2*pi*1e6
alter vn1 acmag=1
alter vr1 acmag=1
ac lin 1 1e6 1e6
let fixed_n1_ff = 1e15*(imag(-i(vn1)) - imag(-i(vr1)))/omega
echo "fixed_n1_ff = $&fixed_n1_ff"
alter vn1 acmag=0
alter vr1 acmag=0
alter vn2 acmag=1
alter vr2 acmag=1
ac lin 1 1e6 1e6
let fixed_n2_ff = 1e15*(imag(-i(vn2)) - imag(-i(vr2)))/omega
echo "fixed_n2_ff = $&fixed_n2_ff"
alter vn2 acmag=0
alter vr2 acmag=0
alter vcp acmag=1
alter vrp acmag=1
ac lin 1 1e6 1e6
let fixed_cp_ff = 1e15*(imag(-i(vcp)) - imag(-i(vrp)))/omega
echo "fixed_cp_ff = $&fixed_cp_ff"
alter vcp acmag=0
alter vrp acmag=0
alter vcn acmag=1
alter vrn acmag=1
ac lin 1 1e6 1e6
let fixed_cn_ff = 1e15*(imag(-i(vcn)) - imag(-i(vrn)))/omega
echo "fixed_cn_ff = $&fixed_cn_ff"
.endc
.end
