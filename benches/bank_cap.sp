bank capacitance of cap_trim against the trim code at 1 MHz

.param code=11

Xbank n1 n2 cp cn trim4 trim3 trim2 trim1 trim0 vdd 0 cap_trim
Vdd vdd 0 {vdd}

* TRIM PINS
Vtrim4 trim4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vtrim3 trim3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vtrim2 trim2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim1 trim1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0 trim0_src 0 {vdd*(code-2*floor(code/2))}
Rtrim4 trim4_src trim4 1k
Rtrim3 trim3_src trim3 1k
Rtrim2 trim2_src trim2 1k
Rtrim1 trim1_src trim1 1k
Rtrim0 trim0_src trim0 1k

* FIXED LOAD OF THE OTHER BLOCKS
* These stand in for the gates, drains and wiring that the bank base is
* sized around, so the figures are whole-node capacitances.
Cfixed_n1 n1 0 150f
Cfixed_n2 n2 0 150f
Cfixed_cp cp 0 100f
Cfixed_cn cn 0 100f

* NODE DRIVES
Vn1 n1 0 dc {vcm} ac 1
Vn2 n2 0 dc {vcm} ac 1
Vcp cp 0 dc {vcm} ac 1
Vcn cn 0 dc {vcm} ac 1

.control
set num_threads=1
setplot const
let omega = 2*pi*1e6
let cap_n1 = vector(32)
let cap_n2 = vector(32)
let cap_cp = vector(32)
let cap_cn = vector(32)
let loss_n1 = vector(32)
let loss_cp = vector(32)

* CODE SWEEP
let k = 0
while k < 32
  alterparam code = $&k
  reset
  ac lin 1 1e6 1e6
  let const.cap_n1[k] = -imag(i(vn1))/const.omega
  let const.cap_n2[k] = -imag(i(vn2))/const.omega
  let const.cap_cp[k] = -imag(i(vcp))/const.omega
  let const.cap_cn[k] = -imag(i(vcn))/const.omega
  let const.loss_n1[k] = -real(i(vn1))
  let const.loss_cp[k] = -real(i(vcp))
  destroy all
  let k = k + 1
end
setplot const

* CAPACITANCE AT THE REPORTED CODES
foreach bank n1 n2 cp cn
  foreach code 0 1 11 30 31
    let value = cap_{$bank}[$code]*1e12
    echo "cap_{$bank}_pf_code{$code} = $&value"
  end
end

* RISE FROM CODE 0 TO 1
let s_n1 = (cap_n1[1]/cap_n1[0] - 1)*100
let s_cp = (cap_cp[1]/cap_cp[0] - 1)*100
echo "s_n1_pct = $&s_n1"
echo "s_cp_pct = $&s_cp"

* STEPS OVER ALL 32 CODES
* The largest step is the worst case for trim resolution; the smallest one
* shows that the banks rise monotonically with the code.
let step_max = 0
let step_min = 1
foreach bank n1 n2 cp cn
  let k = 0
  while k < 31
    let step = 1 - cap_{$bank}[k]/cap_{$bank}[k+1]
    if step > step_max
      let step_max = step
    end
    if step < step_min
      let step_min = step
    end
    let k = k + 1
  end
end
let step_max = step_max*100
let step_min = step_min*100
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"

* SWITCH LOSS
* Conductance added by the switches over the capacitance they add, which is
* omega*Ron*Cbit when every bit carries the same time constant.
let wrc_n1 = (loss_n1[31] - loss_n1[0])/(omega*(cap_n1[31] - cap_n1[0]))*100
let wrc_cp = (loss_cp[31] - loss_cp[0])/(omega*(cap_cp[31] - cap_cp[0]))*100
echo "wrc_n1_pct = $&wrc_n1"
echo "wrc_cp_pct = $&wrc_cp"
.endc

.end
