"""Production trim over the model's mismatch population, at 27 C and 1.80 V on the corner's process."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import blocks, runner  # noqa: E402
from model import population  # noqa: E402
from model import trim  # noqa: E402


def run_population(range_pin):
    nominal = blocks.measure(range_pin, runner.TRIM_TEMP, runner.TRIM_VDD)
    codes, trimmed, untrimmed = [], [], []
    for part in population.draw(range_pin):
        code, error = population.trim_part(nominal, part, range_pin)
        codes.append(code)
        trimmed.append(error * 100)
        untrimmed.append(population.untrimmed_error(nominal, part, range_pin) * 100)
    return np.array(codes), np.array(trimmed), np.array(untrimmed)


def report(range_pin):
    codes, trimmed, untrimmed = run_population(range_pin)
    suffix = "" if range_pin == 0 else "_250k"
    print(f"parts{suffix} = {codes.size}")
    # worst of each sign, the largest first
    for name, errors in (("fc_error", trimmed), ("fc_untrimmed", untrimmed)):
        print(f"{name}{suffix}_pct = {errors.max():.3f}")
        print(f"{name}{suffix}_pct = {errors.min():.3f}")
        print(f"{name}{suffix}_sigma_pct = {errors.std(ddof=1):.3f}")
    print(f"code_min{suffix} = {codes.min()}")
    print(f"code_max{suffix} = {codes.max()}")


def main():
    for range_pin in trim.RANGES:
        report(range_pin)


if __name__ == "__main__":
    main()
