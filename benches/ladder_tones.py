"""Cutoff after trim from the gain of single tones around the AC cutoff, against a tone far down in the passband."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import runner  # noqa: E402
from benches.ladder_trim import range_parser, response, trimmed_code  # noqa: E402
from model import measure, trim  # noqa: E402

REFERENCE = 20e3
RATIOS = (0.92, 0.96, 1.00, 1.04)   # of the AC cutoff
AMPLITUDE = 0.010
GRID = 10e3                         # every tone a multiple of it, so one window holds whole periods of each
SETTLE = 10e-6


def deck(tones):
    """Tones in series from src to ground on a dc level of vcm, each of AMPLITUDE, and one grid period after SETTLE."""
    lines = []
    nodes = ["src"] + [f"tone{k}" for k in range(1, len(tones))] + ["0"]
    for k, frequency in enumerate(tones):
        offset = "{vcm}" if k == len(tones) - 1 else "0"
        lines.append(f"Vtone{k} {nodes[k]} {nodes[k + 1]} dc {offset} sin({offset} {AMPLITUDE:g} {frequency:g})")
    return "\n".join(["Vdd vdd 0 {vdd}", *lines, f""".control
set num_threads=1
tran 10n {SETTLE + 1 / GRID:g} 0 10n
wrdata tones.txt v(out)
.endc
"""])


def waveform_cutoff(time, out, tones):
    """Cutoff from the gain of each tone against the REFERENCE tone, in the last grid period of out."""
    harmonics = [round(frequency / GRID) for frequency in (REFERENCE, *tones)]
    amplitude = measure.tone_amplitudes(time, out, 1 / GRID, 1, harmonics, points_per_period=8192)
    if amplitude[0] <= 0:
        raise ValueError("no reference tone in the waveform")
    return measure.tone_cutoff(tones, 20 * np.log10(amplitude[1:] / amplitude[0]))


def main():
    range_pin = range_parser(__doc__).parse_args().range_pin
    # a row's at = {vcm_ohm = ...} reaches the command here, and the corner's header as a .param
    vcm_ohm = round(float(os.environ.get("SIGNOFF_VCM_OHM", 100)))
    tone, _ = trim.RANGES[range_pin]

    code = trimmed_code(range_pin, vcm_ohm)
    fc_ac = measure.cutoff(*response(code, "ac", range_pin, vcm_ohm))
    tones = [GRID * round(ratio * fc_ac / GRID) for ratio in RATIOS]
    runner.run("tones", deck([REFERENCE, *tones]), code, range_pin=range_pin, vcm_ohm=vcm_ohm)
    fc_tones = waveform_cutoff(*runner.table("tones.txt", 1), tones)

    print(f"code = {code}")
    print(f"fc_ac_error_pct = {(fc_ac / tone - 1) * 100:.3f}")
    print(f"fc_error_pct = {(fc_tones / tone - 1) * 100:.3f}")
    print(f"tones_against_ac_pct = {(fc_tones / fc_ac - 1) * 100:.3f}")


if __name__ == "__main__":
    main()
