#!/usr/bin/env python3
"""Builds gm/ID tables for the SKY130 1.8 V devices from ngspice DC sweeps."""
import argparse
import concurrent.futures
import csv
import os
import pathlib
import subprocess
import tempfile

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = pathlib.Path(PDK_ROOT) / "sky130A/libs.tech/combined"

DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
}

CORNERS = {
    "tt_27": ("tt", 27),
    "ss_m40": ("ss", -40),
}

LENGTHS = [0.5, 1.0, 2.0, 4.0]
WIDTH = 10.0
VDS = 0.9

COLUMNS = ["l_um", "vsb", "vgs", "id_per_w", "gm_id", "gds_id", "vdsat", "vth", "cgg_per_w", "ft"]


def model_header(process):
    files = [
        f"continuous/parameters_fet_{process}.spice",
        "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
    ]
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    ]
    lines += [f".include {MODELS / name}" for name in files]
    return "\n".join(lines)


def sweep_deck(device, process, temp, length, vsb, out_file):
    polarity = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    probe = f"@m.xm1.msky130_fd_pr__{device}"
    return f"""gm/ID sweep {device} L={length}
{model_header(process)}
.temp {temp}
.option scale=1e-6
vd d 0 {sign * VDS}
vg g 0 0
vb b 0 {-sign * vsb}
xm1 d g 0 b sky130_fd_pr__{device} w={WIDTH} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
.save v(g) {probe}[id] {probe}[gm] {probe}[gds] {probe}[vdsat] {probe}[vth] {probe}[cgg]
.control
set num_threads=1
dc vg 0 {sign * 1.8} {sign * 0.01}
let vgs = abs(v(g))
let idd = abs({probe}[id])
let gm = abs({probe}[gm])
let gds = abs({probe}[gds])
let vdsat = abs({probe}[vdsat])
let vth = abs({probe}[vth])
let cgg = abs({probe}[cgg])
wrdata {out_file} vgs idd gm gds vdsat vth cgg
.endc
.end
"""


def run_sweep(job):
    device, corner, length, vsb = job
    process, temp = CORNERS[corner]
    with tempfile.TemporaryDirectory() as folder:
        data = pathlib.Path(folder) / "sweep.txt"
        deck = pathlib.Path(folder) / "sweep.sp"
        deck.write_text(sweep_deck(device, process, temp, length, vsb, data))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
        if result.returncode != 0 or not data.exists():
            raise RuntimeError(f"ngspice failed for {job}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        raw = np.loadtxt(data)
    # wrdata repeats the scale in front of every vector
    vgs, idd, gm, gds, vdsat, vth, cgg = (raw[:, 2 * k + 1] for k in range(7))
    rows = []
    for k in range(len(vgs)):
        if idd[k] < 1e-12:
            continue
        rows.append([
            length, vsb, round(vgs[k], 4), idd[k] / WIDTH, gm[k] / idd[k], gds[k] / idd[k],
            vdsat[k], vth[k], cgg[k] / WIDTH, gm[k] / (2 * np.pi * cgg[k]),
        ])
    return job, rows


def jobs():
    for device in DEVICES:
        for corner in CORNERS:
            for length in LENGTHS:
                yield device, corner, length, 0.0
                if device == "nfet_01v8_lvt":
                    yield device, corner, length, 0.2


def load(device, corner, folder=None):
    folder = pathlib.Path(folder or pathlib.Path(__file__).parent / "gmid")
    path = folder / f"{device}_{corner}.csv"
    with path.open() as handle:
        rows = [line for line in handle if not line.startswith("#")]
    table = np.genfromtxt(rows, delimiter=",", names=True)
    if table.size == 0:
        raise ValueError(f"{path} holds no rows")
    return table


def lookup(device, corner, length, gm_id, vsb=0.0, folder=None):
    """Operating point at a gm/ID, interpolated along the strong-inversion side of the curve."""
    table = load(device, corner, folder)
    rows = table[(np.isclose(table["l_um"], length)) & (np.isclose(table["vsb"], vsb))]
    if rows.size == 0:
        raise ValueError(f"no rows for {device} {corner} L={length} VSB={vsb}")
    peak = int(np.argmax(rows["gm_id"]))
    side = rows[peak:]
    if not side["gm_id"][-1] <= gm_id <= side["gm_id"][0]:
        raise ValueError(f"gm/ID {gm_id} outside {side['gm_id'][-1]:.2f} to {side['gm_id'][0]:.2f}")
    order = np.argsort(side["gm_id"])
    return {name: float(np.interp(gm_id, side["gm_id"][order], side[name][order])) for name in COLUMNS}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(pathlib.Path(__file__).parent / "gmid"))
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--query", nargs=4, metavar=("DEVICE", "CORNER", "L_UM", "GM_ID"),
                        help="print the operating point at one gm/ID instead of sweeping")
    parser.add_argument("--vsb", type=float, default=0.0)
    args = parser.parse_args()
    if args.query:
        device, corner, length, gm_id = args.query
        point = lookup(device, corner, float(length), float(gm_id), args.vsb, args.out)
        print(" ".join(f"{name}={value:.4g}" for name, value in point.items()))
        return
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    tables = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.workers) as pool:
        for (device, corner, length, vsb), rows in pool.map(run_sweep, list(jobs())):
            tables.setdefault((device, corner), []).extend(rows)

    for (device, corner), rows in sorted(tables.items()):
        path = out / f"{device}_{corner}.csv"
        with path.open("w", newline="") as handle:
            handle.write(f"# generated by tools/gmid.py from ngspice DC sweeps, W={WIDTH} um, |VDS|={VDS} V; do not edit\n")
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            for row in rows:
                writer.writerow([f"{value:.5g}" if isinstance(value, float) else value for value in row])
        print(f"wrote {path} ({len(rows)} rows)")


if __name__ == "__main__":
    main()
