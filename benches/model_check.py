"""The model against the transistor ladder at the corner, on the block parameters measured there."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import block_hd3, block_noise, blocks, ladder_noise, ladder_thd, ladder_trim, runner  # noqa: E402
from model import distortion, noise, trim  # noqa: E402
from model import ladder as ladder_model  # noqa: E402
from model import measure  # noqa: E402

CODES = (0, 11, 31)
AMPLITUDES = np.linspace(0.02, 0.30, 15)     # input peak for the HD3 curve


def cutoffs(nominal, range_pin=0):
    with open(runner.folder() / "model_cutoff.txt", "w") as table:
        for code in blocks.CODES:
            table.write(f"{code} {ladder_model.cutoff(nominal.ladder(code)):.6g}\n")
    for code in CODES:
        model_fc = ladder_model.cutoff(nominal.ladder(code))
        transistor_fc = measure.cutoff(*ladder_trim.response(code, f"ladder_code{code}", range_pin))
        print(f"fc_model_code{code}_khz = {model_fc / 1e3:.2f}")
        print(f"fc_transistor_code{code}_khz = {transistor_fc / 1e3:.2f}")
        print(f"fc_agreement_pct = {(model_fc / transistor_fc - 1) * 100:.3f}")


def output_noise(nominal, code, range_pin=0):
    densities = block_noise.measure(range_pin, code)
    ladder = nominal.ladder(code)
    freq = noise.band()
    np.savetxt(runner.folder() / "model_noise.txt", np.column_stack([freq, noise.spectrum(ladder, densities, freq)]))

    runner.run("ladder_noise", ladder_noise.NOISE, code, range_pin=range_pin)
    transistor = measure.integrated_noise(*runner.table("noise.txt", 1)) * 1e6
    print(f"noise_model_uv = {noise.model_noise_uv(ladder, densities):.2f}")
    print(f"noise_transistor_uv = {transistor:.2f}")


def distortion_figures(nominal, code, range_pin=0):
    coefficients = block_hd3.measure(range_pin)
    ladder = nominal.ladder(code)
    curve = [distortion.model_hd3_dbc(ladder, coefficients, ladder_thd.FREQUENCY, peak) for peak in AMPLITUDES]
    np.savetxt(runner.folder() / "model_hd3.txt", np.column_stack([AMPLITUDES, curve]))

    runner.run("ladder_thd", ladder_thd.TRANSIENT, code, range_pin=range_pin)
    time, out = runner.table("thd.txt", 1)
    fundamental, _, third = measure.tone_amplitudes(time, out, 1 / ladder_thd.FREQUENCY, ladder_thd.PERIODS,
                                                    [1, 2, 3])
    print(f"hd3_model_dbc = {distortion.model_hd3_dbc(ladder, coefficients, ladder_thd.FREQUENCY, ladder_thd.PEAK):.2f}")
    print(f"hd3_transistor_dbc = {20 * np.log10(third / fundamental):.2f}")
    print(f"thd_transistor_dbc = {measure.thd_db(time, out, ladder_thd.FREQUENCY, ladder_thd.PERIODS):.2f}")


def main():
    parser = ladder_trim.range_parser(__doc__)
    parser.add_argument("--cutoffs", action="store_true",
                        help="the cutoffs alone, without the noise and HD3 comparisons")
    arguments = parser.parse_args()
    nominal = blocks.measure(arguments.range_pin)
    cutoffs(nominal, arguments.range_pin)
    if arguments.cutoffs:
        return
    print(f"code = {trim.DEFAULT_CODE}")
    output_noise(nominal, trim.DEFAULT_CODE, arguments.range_pin)
    distortion_figures(nominal, trim.DEFAULT_CODE, arguments.range_pin)


if __name__ == "__main__":
    main()
