#!/usr/bin/env python3

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.trim import BITS, DEFAULT_CODE, STEP_RISE, TONE  # noqa: E402

# FIXED LOAD FROM THE OTHER BLOCKS, fF
# Whole-node capacitance of everything on each ladder node but its bank: core, terminations,
# cmfb, buffer input and top-level wiring, from node_cap at tt (benches/offline.toml) with the
# extracted core.
FIXED_FF = {"n1": 174.4, "n2": 217.5, "cp": 182.4, "cn": 177.6}

# BANK TARGETS
# FC is the cutoff of the ideal ladder on these banks at the default code. The transistor ladder
# reads about 1.5% lower at tt (ladder_ac), and before trim it moves from 0.75 of that at ss_cold
# to 1.32 at ff_cold (ladder_trim), which is wider than the passive corners alone. Placing the
# default code near 1.04 MHz at tt leaves about 3% of trim span beyond both ends.
FC = 1.055e6
R = 40e3
C_LADDER_FF = 1e15 / (2 * math.pi * FC * R)  # C1 = C2
C_GYRATOR_FF = 4 * C_LADDER_FF  # 2 L Gm^2 per grounded bank, with Gm = 1/R
BANKS = [  # node, capacitance at the default code (fF), unit scale
    ("n1", C_LADDER_FF, 1),
    ("n2", C_LADDER_FF, 1),
    ("cp", C_GYRATOR_FF, 4),
    ("cn", C_GYRATOR_FF, 4),
]
STEP = STEP_RISE  # rise from code 0 to code 1, shared with the trim procedure

# MIM
# cap_mim_m3_1 as the continuous corner models give it at tt: 2.00 fF/um^2
# over (w + 0.15 um)(l + 0.15 um) and no edge term.
MIM_AREA_FF = 2.00
MIM_DW = 0.15
MIM_MIN_UM = 2.0
GRID = 0.005

# SWITCHES
# nfet_01v8 at L = 0.15 um in triode with the gate at vdd. Ron measured at
# 1 MHz: 831 ohm*um at ss_cold, 1381 ohm*um at ss_hot, 815 ohm*um at tt.
# Off, the drain holds about 1.0 fF per um of width (junction and overlap,
# tt). The gm/ID tables start at L = 0.5 um in saturation and do not apply.
# The width follows the unit, which keeps Ron*C equal in every bit and bank.
SWITCH_L = 0.15
SWITCH_W_UNIT = 0.42  # per C1 unit, the smallest width the kit allows
SWITCH_OFF_FF_PER_UM = 1.0
RON_OHM_UM_SS_COLD = 831.0
RON_OHM_UM_SS_HOT = 1381.0

# INVERTERS
# Static gate drive, minimum width. L = 0.5 um cuts the leakage of the 40
# inverters at ff, 1.62 V, 125 C from 1.6 uA (L = 0.15 um) to under 1 nA. The
# PMOS is twice as wide to centre the threshold.
INV_N_W = 0.42
INV_P_W = 0.84
INV_L = 0.5

# WIRE ESTIMATES
# The bottom plate is met3, 0.14 um larger than the MIM on every side, and
# the kit extracts met3 to substrate at 12.37 aF/um^2 and 40.99 aF/um. It is
# not in the MIM model, and it is the larger part of what an open unit
# leaves on the node.
M3_AREA_AF = 12.37
M3_EDGE_AF = 40.99
M3_SURROUND = 0.14
STRAP_FF_PER_UNIT = 0.5  # about 6 um of met2 from each plate to its switch
TOP_WIRE_FF = {"n1": 15.0, "n2": 15.0, "cp": 40.0, "cn": 40.0}  # met4 over the bank
TRIM_WIRE_FF = 20.0  # each trim line runs past all four banks


def snap(value):
    return round(value / GRID) * GRID


def mim_ff(w, l):
    return MIM_AREA_FF * (w + MIM_DW) * (l + MIM_DW)


def square_for(target_ff):
    return snap(math.sqrt(target_ff / MIM_AREA_FF) - MIM_DW)


def plate_ff(w):
    side = w + 2 * M3_SURROUND
    return (M3_AREA_AF * side * side + M3_EDGE_AF * 4 * side) / 1000 + STRAP_FF_PER_UNIT


def fmt(value):
    return f"{value:.6g}"


def mos(name, d, g, s, b, model, w, l):
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={fmt(w)} l={fmt(l)} "
            f"ad={fmt(0.29 * w)} as={fmt(0.29 * w)} pd={fmt(2 * (w + 0.29))} ps={fmt(2 * (w + 0.29))}")


def size_bank(node, target_ff, scale):
    # rho and the unit depend on each other
    switch_w = SWITCH_W_UNIT * scale
    rho = 0.02
    for _ in range(20):
        unit_w = square_for(target_ff * STEP / ((1 - rho) * (1 + DEFAULT_CODE * STEP)))
        unit_ff = mim_ff(unit_w, unit_w)
        parasitic_ff = plate_ff(unit_w) + SWITCH_OFF_FF_PER_UM * switch_w
        rho = parasitic_ff / (unit_ff + parasitic_ff)
    base_units = target_ff / unit_ff - (2**BITS - 1) * rho - DEFAULT_CODE * (1 - rho)
    base_ff = base_units * unit_ff - FIXED_FF[node] - TOP_WIRE_FF[node]
    # Build the base from unit devices and one smaller rest, because the
    # kit's edge term moves a 6.6 um square 2.4% further over the cap corners
    # than a 26 um one, which would move s with the corner.
    count = math.floor(base_ff / unit_ff)
    rest_ff = base_ff - count * unit_ff
    rest_w = square_for(rest_ff) if rest_ff >= mim_ff(MIM_MIN_UM, MIM_MIN_UM) / 2 else 0.0
    if rest_w:
        rest_w = max(rest_w, MIM_MIN_UM)
    return {
        "unit_w": unit_w, "unit_ff": unit_ff, "rho": rho, "switch_w": switch_w,
        "plate_ff": plate_ff(unit_w), "base_units": base_units, "base_ff": base_ff,
        "base_count": count, "rest_w": rest_w,
    }


def bank_netlist(node, size):
    lines = [f"* {node.upper()} BANK", ""]

    lines.append("* base")
    for index in range(size["base_count"]):
        lines.append(f"XC{node}_base{index} {node} vss sky130_fd_pr__cap_mim_m3_1 "
                     f"w={fmt(size['unit_w'])} l={fmt(size['unit_w'])}")
    if size["rest_w"]:
        lines.append(f"XC{node}_rest {node} vss sky130_fd_pr__cap_mim_m3_1 "
                     f"w={fmt(size['rest_w'])} l={fmt(size['rest_w'])}")
    lines.append(f"Cw_{node} {node} vss {fmt(TOP_WIRE_FF[node])}f  $ met4 over the bank")
    lines.append("")

    for bit in range(BITS):
        units = 2**bit
        trim, inverted, gate, plate = f"trim{bit}", f"{node}_inv{bit}", f"{node}_gate{bit}", f"{node}_plate{bit}"
        ron = RON_OHM_UM_SS_COLD / (size["switch_w"] * units)
        wrc = 2 * math.pi * TONE * ron * size["unit_ff"] * units * 1e-15
        lines.append(f"* bit {bit}")
        lines.append(mos(f"XM{node}_inv_p{bit}", inverted, trim, "vdd", "vdd", "pfet_01v8", INV_P_W, INV_L))
        lines.append(mos(f"XM{node}_inv_n{bit}", inverted, trim, "vss", "vss", "nfet_01v8", INV_N_W, INV_L))
        lines.append(mos(f"XM{node}_drv_p{bit}", gate, inverted, "vdd", "vdd", "pfet_01v8", INV_P_W, INV_L))
        lines.append(mos(f"XM{node}_drv_n{bit}", gate, inverted, "vss", "vss", "nfet_01v8", INV_N_W, INV_L))
        lines.append(mos(f"XM{node}_sw{bit}", plate, gate, "vss", "vss", "nfet_01v8",
                         size["switch_w"] * units, SWITCH_L)
                     + f"  $ ss_cold Ron {ron:.0f} ohm, wRC {wrc:.4f}")
        for unit in range(units):
            lines.append(f"XC{node}_bit{bit}_{unit} {node} {plate} sky130_fd_pr__cap_mim_m3_1 "
                         f"w={fmt(size['unit_w'])} l={fmt(size['unit_w'])}")
        lines.append(f"Cw_{plate} {plate} vss {fmt(size['plate_ff'] * units)}f  $ met3 plate to substrate and strap")
        lines.append("")
    return lines


def main():
    root = Path(__file__).resolve().parent.parent
    lines = [
        f"* Generated by tools/{Path(__file__).name}; edit the script and run it again.",
        "",
        ".subckt cap_trim n1 n2 cp cn trim4 trim3 trim2 trim1 trim0 vdd vss",
        "",
    ]
    area = 0.0
    for node, target_ff, scale in BANKS:
        size = size_bank(node, target_ff, scale)
        lines += bank_netlist(node, size)
        unit_area = size["unit_w"] ** 2
        bank_area = unit_area * (2**BITS - 1 + size["base_count"]) + size["rest_w"] ** 2
        area += bank_area
        wrc_cold = 2 * math.pi * TONE * RON_OHM_UM_SS_COLD / size["switch_w"] * size["unit_ff"] * 1e-15
        wrc_hot = 2 * math.pi * TONE * RON_OHM_UM_SS_HOT / size["switch_w"] * size["unit_ff"] * 1e-15
        print(f"{node}: unit {size['unit_w']:.3f} um ({size['unit_ff']:.2f} fF), rho {size['rho']:.4f}, "
              f"base {size['base_units']:.2f} units = {size['base_count']} units and {size['rest_w']:.3f} um "
              f"({size['base_ff']:.0f} fF), switch {size['switch_w']:.2f} um/unit, "
              f"wRC {wrc_cold:.4f} ss_cold {wrc_hot:.4f} ss_hot, MIM {bank_area:.0f} um^2")

    lines.append("* TRIM LINES")
    for bit in range(BITS):
        lines.append(f"Cw_trim{bit} trim{bit} vss {fmt(TRIM_WIRE_FF)}f  $ past all four banks")
    lines += ["", ".ends cap_trim", ""]
    (root / "cells" / "cap_trim.spice").write_text("\n".join(lines))
    print(f"MIM area {area:.0f} um^2")


if __name__ == "__main__":
    main()
