#!/usr/bin/env python3
"""Plots a ladder AC run against the ideal Butterworth response at its measured cutoff."""
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import measure  # noqa: E402


def netlist_label(cells_file):
    """How the run simulated its cells, from the headers signoff writes into cells.spice."""
    text = pathlib.Path(cells_file).read_text()
    extracted = re.findall(r"^\* (\w+), extracted by \w+\n\.subckt \1\b", text, flags=re.M)
    schematic = re.findall(r"^\* (\w+)\n\.subckt \1\b", text, flags=re.M)
    if not extracted and not schematic:
        raise ValueError(f"{cells_file} names no cell")
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted layout"
    return f"{', '.join(extracted)} extracted, other cells schematic"


def main(data_file, image_file):
    label = netlist_label(pathlib.Path(data_file).parent / "cells.spice")
    data = np.loadtxt(data_file, ndmin=2)
    freq, gain = data[:, 0], data[:, 1]
    fc = measure.cutoff(freq, gain)
    ideal = gain[0] + measure.butterworth_db(freq, fc)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.semilogx(freq, gain, label=label)
    axis.semilogx(freq, ideal, "--", label=f"Butterworth, fc = {fc / 1e3:.0f} kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(gain[0] - 70, gain[0] + 3)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(image_file)
    print(f"fc = {fc / 1e3:.1f} kHz, shape error = {measure.shape_error(freq, gain):.3f} dB, plot in {image_file}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_ac.py DATA IMAGE")
    main(*sys.argv[1:])
