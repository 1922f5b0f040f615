"""Noise of each block of the ladder at the corner, for the model's output noise."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import runner  # noqa: E402
from model import trim  # noqa: E402
from model.noise import Densities  # noqa: E402

SWEEP = "dec 20 1k 1meg"

SUPPLY = """Vdd vdd 0 {{vdd}}
Vcm vcm 0 {{vcm}}
Vrange range 0 {{vdd*{range_pin}}}
Xbias vdd 0 vdd ib_gm1 ib_gm2 ib_cmfb ib_buf bias_on bias
"""

# The transconductors' outputs and the terminations' ends are held at vcm and read as short-circuit
# currents. Each output common mode is held by the slow bench loop of gm_phase, whose 1 F capacitor
# leaves cmc and cmr without noise, so the cmr path is measured on its own in the loop deck.
HELD = """
* GYRATOR CORE
Vn1 n1 vcm 0
Vn2 n2 vcm 0
Vcp cp vcm 0
Vcn cn vcm 0
Xcore n1 n2 cp cn cmc cmr ib_gm1 ib_gm2 range vdd 0 gyrator_core
Bcmc cmc_set 0 V = 0.6 + 1e6*(i(Vcp) + i(Vcn))
Rcmc cmc_set cmc 1G noisy=0
Ccmc cmc 0 1
Bcmr cmr_set 0 V = 0.6 + 1e6*(i(Vn1) + i(Vn2))
Rcmr cmr_set cmr 1G noisy=0
Ccmr cmr cmr_drive 1
Vcmr cmr_drive 0 dc 0 ac 0

* CMFB, SENSE INPUTS HELD
Vsp sp vcm 0
Vsn sn vcm 0
Xcmfb sp sn vcm cmc_spare cmr_spare ib_cmfb bias_on vdd 0 cmfb

* TERMINATIONS WITH THE BENCH SOURCE AND REFERENCE RESISTANCES
Rsource vcm t_in 400
Rvcm vcm t_vcm 100
Vt1 t1 vcm 0
Vt2 t2 vcm 0
Xterm t_in t1 t2 t_vcm range vdd 0 terminations

* BUFFER
Vbuf b_in vcm dc 0 ac 1
Xbuffer b_in b_out ib_buf vdd vdd 0 buffer
Cload b_out 0 2p

* CURRENT READOUTS, 1 V PER A
* i(V) is the current that the block pushes into the held node.
Bgm1_diff gm1_diff 0 V = 0.5*(i(Vcp) - i(Vcn))
Bgm1_cm gm1_cm 0 V = 0.5*(i(Vcp) + i(Vcn))
Bgm2_diff gm2_diff 0 V = 0.5*(i(Vn2) - i(Vn1))
Bgm2_cm gm2_cm 0 V = 0.5*(i(Vn2) + i(Vn1))
Bsense sense 0 V = 0.5*(i(Vsp) - i(Vsn))
Bsource source 0 V = i(Vt1)
Bload load 0 V = i(Vt2)
"""

# Common mode of cp and cn free, with the cmfb loop closed through the core and the banks at the
# code, and the differential held by joining cp and cn.
LOOP = """
Vn1 n1 vcm 0
Vn2 n2 vcm 0
Vcp cp cpn 0
Vcn cn cpn 0
Xcore n1 n2 cp cn cmc cmr ib_gm1 ib_gm2 range vdd 0 gyrator_core
Xcmfb cp cn vcm cmc cmr ib_cmfb bias_on vdd 0 cmfb
Xbank n1 n2 cp cn trim4 trim3 trim2 trim1 trim0 vdd 0 cap_trim
Vtrim4 trim4 0 {{vdd*{b4}}}
Vtrim3 trim3 0 {{vdd*{b3}}}
Vtrim2 trim2 0 {{vdd*{b2}}}
Vtrim1 trim1 0 {{vdd*{b1}}}
Vtrim0 trim0 0 {{vdd*{b0}}}
Xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vprobe probe 0 dc 0 ac 1
Rprobe probe 0 1k noisy=0
Bgm2_cm gm2_cm 0 V = 0.5*(i(Vn2) + i(Vn1))
"""

HELD_OUTPUTS = ["gm1_diff", "gm1_cm", "gm2_diff", "gm2_cm", "sense", "source", "load"]


def _noise_runs(outputs, source):
    """One noise run per output node; run k leaves its spectrum in plot noise(2k - 1)."""
    lines = []
    for k, (output, file_name) in enumerate(outputs):
        lines += [f"noise {output} {source} {SWEEP}", f"setplot noise{2 * k + 1}",
                  f"wrdata {file_name} onoise_spectrum"]
    return lines


def held_deck(range_pin):
    runs = [(f"v({name})", f"held_{name}.txt") for name in HELD_OUTPUTS]
    control = ["set num_threads=1", *_noise_runs(runs, "Vbuf"),
               f"noise v(b_out) Vbuf {SWEEP}", f"setplot noise{2 * len(runs) + 1}",
               "wrdata held_buffer.txt inoise_spectrum",
               "alter Vcmr acmag=1", f"ac {SWEEP}", "let gm_cmr = 0.5*mag(i(Vn2) + i(Vn1))",
               "wrdata held_gm_cmr.txt gm_cmr"]
    return (SUPPLY.format(range_pin=range_pin) + HELD
            + ".control\n" + "\n".join(control) + "\n.endc\n")


def loop_deck(range_pin, code):
    bits = {f"b{k}": (code >> k) & 1 for k in range(trim.BITS)}
    runs = [("v(cmr)", "loop_cmr.txt"), ("v(gm2_cm)", "loop_gm2_cm.txt")]
    control = ["set num_threads=1", *_noise_runs(runs, "Vprobe")]
    return (SUPPLY.format(range_pin=range_pin) + LOOP.format(**bits)
            + ".control\n" + "\n".join(control) + "\n.endc\n")


def _spectrum(file_name, freq=None):
    scale, value = runner.table(file_name, 1)
    if freq is not None and (scale.shape != freq.shape or not np.allclose(scale, freq, rtol=1e-6)):
        raise runner.SimulationError(f"{file_name} is not on the frequencies of the other runs")
    return scale, value


def measure(range_pin=0, code=trim.DEFAULT_CODE):
    """Block noise at the corner, with the banks of the loop deck at code."""
    suffix = f"range{range_pin}"
    runner.run_block(f"block_noise_held_{suffix}", held_deck(range_pin))
    freq, _ = _spectrum("held_source.txt")
    held = {name: _spectrum(f"held_{name}.txt", freq)[1] for name in HELD_OUTPUTS}
    buffer = _spectrum("held_buffer.txt", freq)[1]
    gm_cmr = _spectrum("held_gm_cmr.txt", freq)[1]

    runner.run_block(f"block_noise_loop_{suffix}", loop_deck(range_pin, code))
    apart = gm_cmr * _spectrum("loop_cmr.txt", freq)[1]

    # Gm2's own common mode and the cmr path both carry the bias core's noise, and in the 250 kHz range the loop
    # takes part of Gm2's own away, so they do not add as uncorrelated parts. Both reach out by the same transfer,
    # so the closed loop's reading of Gm2's common mode is used whole: Gm2's own up to that reading, and the cmr
    # part for what it holds beyond.
    direct = _spectrum("loop_gm2_cm.txt", freq)[1]
    if not np.all(np.isfinite(direct)) or np.any(direct < 0):
        raise runner.SimulationError("Gm2's common mode in the closed loop is not a noise density")
    parts = np.hypot(held["gm2_cm"], apart)
    print(f"# Gm2's common mode in the loop against its parts added as uncorrelated: "
          f"{np.max(np.abs(direct / parts - 1)):.1%} at most")
    held["gm2_cm"] = np.minimum(held["gm2_cm"], direct)
    cmr = np.sqrt(direct ** 2 - held["gm2_cm"] ** 2)

    return Densities(freq=freq, cmr=cmr, buffer=buffer, **held)
