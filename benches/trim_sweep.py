"""Cutoff at every trim code, at the corner."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import runner  # noqa: E402
from model import measure, trim  # noqa: E402


def main():
    cutoffs = []
    for code in range(1 << trim.BITS):
        name = f"sweep_code{code}"
        runner.run(name, runner.ac_deck("dec 100 10k 10meg", f"{name}.txt"), code)
        cutoffs.append(measure.cutoff(*runner.table(f"{name}.txt", 1)))
    span_up, span_down, steps = measure.trim_span(np.array(cutoffs), trim.DEFAULT_CODE)
    print(f"span_up_pct = {span_up:.3f}")
    print(f"span_down_pct = {span_down:.3f}")
    for step in steps:
        print(f"step_pct = {step:.4f}")
    for code, fc in enumerate(cutoffs):
        print(f"code {code}: {fc / 1e3:.2f} kHz")


if __name__ == "__main__":
    main()
