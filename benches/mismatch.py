"""Part-to-part figures that move the cutoff, for the model's mismatch population; run with samples."""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import blocks  # noqa: E402
from model import trim  # noqa: E402


def main():
    for range_pin in trim.RANGES:
        suffix = "" if range_pin == 0 else "_250k"
        core = blocks.core_figures(range_pin, blocks.runner.TRIM_TEMP, blocks.runner.TRIM_VDD)
        ends = blocks.termination_figures(range_pin, blocks.runner.TRIM_TEMP, blocks.runner.TRIM_VDD)
        gm1, lag1 = blocks.transconductance(core["gm1_real"], core["gm1_imag"], "gm1")
        gm2, lag2 = blocks.transconductance(core["gm2_real"], core["gm2_imag"], "gm2")
        print(f"gm_mean_us{suffix} = {math.sqrt(gm1 * gm2) * 1e6:.5f}")
        print(f"gm_ratio{suffix} = {gm1 / gm2:.6f}")
        print(f"lag1_deg{suffix} = {math.degrees(lag1):.5f}")
        print(f"lag2_deg{suffix} = {math.degrees(lag2):.5f}")
        print(f"rs_kohm{suffix} = {ends['rs'] / 1e3:.5f}")
        print(f"rl_kohm{suffix} = {ends['rl'] / 1e3:.5f}")


if __name__ == "__main__":
    main()
