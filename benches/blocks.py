"""Block parameters of the ladder at the corner, measured by short decks, and the model built on them."""
from dataclasses import dataclass
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import runner  # noqa: E402
from model import ladder as ladder_model  # noqa: E402
from model import population  # noqa: E402
from model import trim  # noqa: E402

CODES = range(2 ** trim.BITS)
LOW = 1e3               # where output resistances are read
BANKS = ("n1", "n2", "cp", "cn")

BIAS = """Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Xbias vdd 0 vdd ib_gm1 ib_gm2 ib_cmfb ib_buf bias_on bias
Vrange range 0 {vdd*range_pin}
"""

# core, output common modes held by slow bench loops
CORE_HELD = """Xcore n1 n2 cp cn cmc cmr ib_gm1 ib_gm2 range vdd 0 gyrator_core
Bcmc cmc_set 0 V = 0.6 + 1e6*(i(Vcp) + i(Vcn))
Rcmc cmc_set cmc 1G
Ccmc cmc 0 1
Bcmr cmr_set 0 V = 0.6 + 1e6*(i(Vn1) + i(Vn2))
Rcmr cmr_set cmr 1G
Ccmr cmr 0 1
"""

# Every core node is held at vcm and one pair at a time is driven differentially. The output
# common mode of each transconductor is held by a slow bench loop that nulls the summed
# output current, so the control inputs carry no signal.
CORE = BIAS + """Xdcmfb ib_cmfb ib_cmfb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vn1 n1 vcm dc 0 ac 0
Vn2 n2 vcm dc 0 ac 0
Vcp cp vcm dc 0 ac 0
Vcn cn vcm dc 0 ac 0
""" + CORE_HELD + """.control
set num_threads=1

* GM1, DRIVEN FROM N1 AND N2
alter vn1 acmag=0.5
alter vn2 acmag=-0.5
ac lin 1 {tone} {tone}
let gm1_real = real(i(vcp))
let gm1_imag = imag(i(vcp))
echo "gm1_real = $&gm1_real"
echo "gm1_imag = $&gm1_imag"
ac lin 1 {low} {low}
let g_out2 = -real(i(vn1))/0.5
echo "g_out2 = $&g_out2"

* GM2, DRIVEN FROM CP AND CN
alter vn1 acmag=0
alter vn2 acmag=0
alter vcp acmag=0.5
alter vcn acmag=-0.5
ac lin 1 {tone} {tone}
let gm2_real = real(i(vn2))
let gm2_imag = imag(i(vn2))
echo "gm2_real = $&gm2_real"
echo "gm2_imag = $&gm2_imag"
ac lin 1 {low} {low}
let g_out1 = -real(i(vcp))/0.5
echo "g_out1 = $&g_out1"
.endc
"""

# The sense resistors of the common-mode loop, driven differentially so that mid stays still
SENSE = BIAS + """Vcp cp vcm dc 0 ac 0.5
Vcn cn vcm dc 0 ac -0.5
Xcmfb cp cn vcm cmc cmr ib_cmfb bias_on vdd 0 cmfb
Xdgm1 ib_gm1 ib_gm1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdgm2 ib_gm2 ib_gm2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ccmc cmc 0 1p
.control
set num_threads=1
ac lin 1 {low} {low}
let g_sense = -real(i(vcp))/0.5
echo "g_sense = $&g_sense"
.endc
"""

TERMINATIONS = """Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vrange range 0 {vdd*range_pin}
Iin 0 in dc 1u
Vn1 n1 vcm 0
In2 0 n2 dc 1u
Xterm in n1 n2 vcm range vdd 0 terminations
.control
set num_threads=1
op
let rs = (v(in) - v(vcm))/1u
let rl = (v(n2) - v(vcm))/1u
echo "rs = $&rs"
echo "rl = $&rl"
.endc
"""

# The follower from an ideal source into its 2 pF load
BUFFER = BIAS + """Xdgm1 ib_gm1 ib_gm1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdgm2 ib_gm2 ib_gm2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdcmfb ib_cmfb ib_cmfb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vin inp vcm dc 0 ac 1
Xbuf inp out ib_buf vdd vdd 0 buffer
Cload out 0 2p
.control
set num_threads=1
ac lin 1 {tone} {tone}
let lag = -cph(v(out))
echo "buffer_lag = $&lag"
.endc
"""

# Each bank alone against the code, from the pins through 1 kOhm
BANK = """Vdd vdd 0 {vdd}
.param code=0
Xbank n1 n2 cp cn trim4 trim3 trim2 trim1 trim0 vdd 0 cap_trim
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
Vn1 n1 0 dc {vcm} ac 1
Vn2 n2 0 dc {vcm} ac 1
Vcp cp 0 dc {vcm} ac 1
Vcn cn 0 dc {vcm} ac 1
.control
set num_threads=1
let k = 0
while k < 32
  alterparam code = $&k
  reset
  ac lin 1 {tone} {tone}
  let c_n1 = -imag(i(vn1))/(2*pi*{tone})
  let c_n2 = -imag(i(vn2))/(2*pi*{tone})
  let c_cp = -imag(i(vcp))/(2*pi*{tone})
  let c_cn = -imag(i(vcn))/(2*pi*{tone})
  echo "bank_n1_$&k = $&c_n1"
  echo "bank_n2_$&k = $&c_n2"
  echo "bank_cp_$&k = $&c_cp"
  echo "bank_cn_$&k = $&c_cn"
  destroy all
  let k = k + 1
end
.endc
"""

# Whole ladder with its nodes held, less a second bank at the same code: what the other blocks
# and the wiring put on each node. cp and cn are driven in opposite phase, as the gyrator drives
# them, so the cmfb's feed-forward capacitors count whole.
NODES = """Vdd vdd 0 {vdd}
Vin src 0 dc {vcm}
Vn1 xdut.n1 0 dc {vcm} ac 0
Vn2 xdut.n2 0 dc {vcm} ac 0
Vcp xdut.cp 0 dc {vcm} ac 0
Vcn xdut.cn 0 dc {vcm} ac 0
Xref r1 r2 rp rn trim4 trim3 trim2 trim1 trim0 vdd 0 cap_trim
Vr1 r1 0 dc {vcm} ac 0
Vr2 r2 0 dc {vcm} ac 0
Vrp rp 0 dc {vcm} ac 0
Vrn rn 0 dc {vcm} ac 0
.control
set num_threads=1
let omega = 2*pi*{tone}

alter vn1 acmag=1
alter vr1 acmag=1
ac lin 1 {tone} {tone}
let fixed_n1 = (imag(-i(vn1)) - imag(-i(vr1)))/omega
let bridge = imag(i(vn2))/omega
echo "fixed_n1 = $&fixed_n1"
echo "bridge = $&bridge"

alter vn1 acmag=0
alter vr1 acmag=0
alter vn2 acmag=1
alter vr2 acmag=1
ac lin 1 {tone} {tone}
let fixed_n2 = (imag(-i(vn2)) - imag(-i(vr2)))/omega
echo "fixed_n2 = $&fixed_n2"

alter vn2 acmag=0
alter vr2 acmag=0
alter vcp acmag=0.5
alter vcn acmag=-0.5
alter vrp acmag=0.5
alter vrn acmag=-0.5
ac lin 1 {tone} {tone}
let fixed_cp = (imag(-i(vcp)) - imag(-i(vrp)))/(0.5*omega)
let fixed_cn = (imag(i(vcn)) - imag(i(vrn)))/(0.5*omega)
echo "fixed_cp = $&fixed_cp"
echo "fixed_cn = $&fixed_cn"
.endc
"""


@dataclass(frozen=True)
class Blocks:
    """What the model needs from the blocks at one corner and range, in SI units."""
    tone: float
    gm1: float
    gm2: float
    lag1: float                 # radians at the tone
    lag2: float
    ro1: float
    ro2: float
    rcm: float
    rs: float
    rl: float
    buffer_lag: float           # radians at the tone
    fixed: dict                 # node: capacitance besides its bank
    bridge: float
    banks: dict                 # node: capacitance at each code

    def ladder(self, code):
        """The model ladder of the nominal part at a trim code."""
        if code not in CODES:
            raise ValueError(f"no trim code {code}")
        return population.ladder(self, population.Part(), code)


def _deck(template, **values):
    text = template
    for name, value in values.items():
        text = text.replace("{" + name + "}", f"{value:g}")
    return text


def _positive(name, value):
    if not value > 0:
        raise runner.SimulationError(f"{name} = {value:g} is not positive")
    return value


def run_deck(name, template, names, range_pin=0, temp=None, vdd=None):
    """One block deck at the range's tone; returns the values it printed."""
    tone, _ = trim.RANGES[range_pin]
    deck = _deck(template, tone=tone, low=LOW).replace("{vdd*range_pin}", f"{{vdd*{range_pin}}}")
    return runner.printed(runner.run_block(f"{name}_range{range_pin}", deck, temp, vdd), names)


def core_figures(range_pin=0, temp=None, vdd=None):
    return run_deck("core", CORE, ["gm1_real", "gm1_imag", "g_out2", "gm2_real", "gm2_imag", "g_out1"],
                    range_pin, temp, vdd)


def termination_figures(range_pin=0, temp=None, vdd=None):
    return run_deck("terminations", TERMINATIONS, ["rs", "rl"], range_pin, temp, vdd)


def transconductance(real, imag, name):
    """Magnitude and lag in radians of a measured complex Gm, which must have a positive real part."""
    value = complex(real, imag)
    _positive(name, value.real)
    return abs(value), -math.atan2(value.imag, value.real)


def measure(range_pin=0, temp=None, vdd=None):
    """Runs the block decks at the corner, or at temp and vdd where given."""
    tone, _ = trim.RANGES[range_pin]
    core = core_figures(range_pin, temp, vdd)
    sense = run_deck("sense", SENSE, ["g_sense"], range_pin, temp, vdd)
    ends = termination_figures(range_pin, temp, vdd)
    follower = run_deck("buffer", BUFFER, ["buffer_lag"], range_pin, temp, vdd)
    banks = run_deck("banks", BANK, [f"bank_{node}_{code}" for node in BANKS for code in CODES],
                     range_pin, temp, vdd)
    nodes_deck = _deck(NODES, tone=tone)
    nodes = runner.printed(runner.run(f"nodes_range{range_pin}", nodes_deck, trim.DEFAULT_CODE, temp, vdd,
                                      range_pin),
                           ["fixed_n1", "fixed_n2", "fixed_cp", "fixed_cn", "bridge"])

    gm1, lag1 = transconductance(core["gm1_real"], core["gm1_imag"], "gm1")
    gm2, lag2 = transconductance(core["gm2_real"], core["gm2_imag"], "gm2")
    return Blocks(
        tone=tone, gm1=gm1, gm2=gm2, lag1=lag1, lag2=lag2,
        ro1=1 / _positive("g_out1", core["g_out1"]),
        ro2=1 / _positive("g_out2", core["g_out2"]),
        rcm=1 / _positive("g_sense", sense["g_sense"]),
        rs=_positive("rs", ends["rs"]), rl=_positive("rl", ends["rl"]),
        buffer_lag=_positive("buffer_lag", follower["buffer_lag"]),
        fixed={node: nodes[f"fixed_{node}"] for node in BANKS},
        bridge=nodes["bridge"],
        banks={node: [_positive("bank", banks[f"bank_{node}_{code}"]) for code in CODES] for node in BANKS},
    )


def main():
    """Prints the block parameters at the corner, both ranges."""
    for range_pin in trim.RANGES:
        blocks = measure(range_pin)
        suffix = "" if range_pin == 0 else "_250k"
        print(f"gm1_us{suffix} = {blocks.gm1 * 1e6:.4f}")
        print(f"gm2_us{suffix} = {blocks.gm2 * 1e6:.4f}")
        print(f"lag1_deg{suffix} = {math.degrees(blocks.lag1):.4f}")
        print(f"lag2_deg{suffix} = {math.degrees(blocks.lag2):.4f}")
        print(f"ro1_mohm{suffix} = {blocks.ro1 / 1e6:.3f}")
        print(f"ro2_mohm{suffix} = {blocks.ro2 / 1e6:.3f}")
        print(f"rcm_mohm{suffix} = {blocks.rcm / 1e6:.3f}")
        print(f"rs_kohm{suffix} = {blocks.rs / 1e3:.4f}")
        print(f"rl_kohm{suffix} = {blocks.rl / 1e3:.4f}")
        print(f"buffer_pole_mhz{suffix} = {blocks.tone / math.tan(blocks.buffer_lag) / 1e6:.3f}")
        for node in BANKS:
            print(f"fixed_{node}_ff{suffix} = {blocks.fixed[node] * 1e15:.2f}")
            print(f"bank_{node}_code0_ff{suffix} = {blocks.banks[node][0] * 1e15:.2f}")
        print(f"bridge_ff{suffix} = {blocks.bridge * 1e15:.3f}")
        print(f"fc_code11_khz{suffix} = {ladder_model.cutoff(blocks.ladder(trim.DEFAULT_CODE)) / 1e3:.2f}")


if __name__ == "__main__":
    main()
