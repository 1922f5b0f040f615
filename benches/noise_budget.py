"""Output noise from 1 kHz to 1 MHz by device group, at the code that the trim returns at 27 C and 1.80 V.

It runs on the schematic core, whose devices keep their names. ngspice's noise summary gives each device's
integrated output noise; the groups' powers must add up to the total within 1 %, or the bench fails.
"""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import runner  # noqa: E402
from benches.ladder_trim import range_argument, trimmed_code  # noqa: E402

NOISE = """Vdd vdd 0 {vdd}
Vin src 0 dc {vcm} ac 1
.control
set num_threads=1
noise v(out) Vin dec 20 1k 1meg 1
setplot noise2
print all > budget.txt
.endc
"""

SUM_TOLERANCE = 0.01

# The transconductor's devices by the role that sets their noise, first match wins.
TRANSCONDUCTOR_GROUPS = [
    ("pmos_outputs", r"x(m[6-9]r?|c[6-9]r?|[ru][6-9][a-z]?)"),
    ("nmos_outputs", r"x(d[79]r?|k[79np]r?|s[np]r?|c[np]|rd[79][a-z]?|rs[np][a-z]?|rc[np][a-z]?|v[79][a-z]?|w[np][a-z]?)"),
    ("range_switch", r"x(s[ab]\w*|st[ab]\w*|sr\w*|s[79][np]|off\w*|inv\w*)"),
    ("input_pair", r"x(m[12]|t[12]|nb|rnb|rt[12]|rdeg\w*)"),
    ("loads", r"x(m[45]|c[45]|r[45]|rf\w*)"),
    ("cascode_bias", r"x(bn\w*|bp\w*|rbn\w*|rbp\w*|rsbp)"),
]
BLOCKS = {"xterm": "terminations", "xbank": "banks", "xcmfb": "cmfb", "xbias": "bias", "xbuffer": "buffer"}

# ngspice names a MOSFET's entries onoise_total.m.<path>... and a resistor's onoise_total_r.<path>... or, at the top
# level, onoise_total_r<name>.
_LINE = re.compile(r"^onoise_total([._]\S+)?\s*=\s*(\S+)\s*$")


def device_powers(text):
    """Total output noise (V rms) and each device's integrated noise power (V^2), from noise2's print all."""
    total, powers = None, {}
    for line in text.splitlines():
        if not line.startswith("onoise_total"):
            continue
        match = _LINE.match(line)
        if not match:
            raise ValueError(f"unparsed noise line: {line!r}")
        try:
            name, value = match.group(1), float(match.group(2))
        except ValueError:
            raise ValueError(f"unparsed noise line: {line!r}") from None
        if name is None:
            total = value
            continue
        parts = name[1:].split(".")
        if parts[0] == "m":
            # m.<path>.m<model>[.<generator>]: the entry ending in the model's name is the device's total
            if parts[-1].startswith("msky130_fd_pr__"):
                device = ".".join(parts[1:-1])
                powers[device] = powers.get(device, 0.0) + value ** 2
        elif parts[0] == "r" and len(parts) > 2:
            # r.<path>.<section>.<body or head>[_thermal or _1overf]: the body and head add
            if "_" not in parts[-1]:
                device = ".".join(parts[1:-2])
                powers[device] = powers.get(device, 0.0) + value ** 2
        elif len(parts) == 1 and parts[0].startswith("r"):
            # a bench resistor, r<name>[_thermal or _1overf]
            if "_" not in parts[0]:
                powers[parts[0]] = powers.get(parts[0], 0.0) + value ** 2
        else:
            raise ValueError(f"noise of an unknown device kind: {line!r}")
    if total is None:
        raise ValueError("no onoise_total line")
    if not powers:
        raise ValueError("no device noise lines")
    return total, powers


def group_of(device):
    """The block, and for a transconductor its device group, that a device path belongs to."""
    parts = device.split(".")
    if len(parts) == 1 and device.startswith("r"):
        return "bench_resistors"
    if len(parts) < 3 or parts[0] != "xdut":
        raise ValueError(f"device outside the ladder: {device}")
    if parts[1] == "xgyrator":
        if len(parts) != 4 or parts[2] not in ("xgm1", "xgm2"):
            raise ValueError(f"device outside the two transconductors: {device}")
        for group, pattern in TRANSCONDUCTOR_GROUPS:
            if re.fullmatch(pattern, parts[3]):
                return f"{parts[2][1:]}_{group}"
        raise ValueError(f"transconductor device in no group: {device}")
    if parts[1] in BLOCKS:
        return BLOCKS[parts[1]]
    raise ValueError(f"device in no block: {device}")


def budget(total, powers):
    """Power of each group, which must add up to the total's square within SUM_TOLERANCE."""
    groups = {}
    for device, power in powers.items():
        group = group_of(device)
        groups[group] = groups.get(group, 0.0) + power
    added = sum(groups.values())
    if abs(added / total ** 2 - 1) > SUM_TOLERANCE:
        raise ValueError(f"the devices add to {added ** 0.5 * 1e6:.2f} uV against a total of {total * 1e6:.2f} uV")
    return groups


def main():
    range_pin = range_argument(__doc__)
    code = trimmed_code(range_pin)
    runner.run("budget", NOISE, code, range_pin=range_pin)
    path = runner.folder() / "budget.txt"
    if not path.exists():
        raise runner.SimulationError(f"{path} was not written")
    total, powers = device_powers(path.read_text())
    groups = budget(total, powers)
    print(f"code = {code}")
    print(f"noise_uv = {total * 1e6:.2f}")
    for group, power in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"{group}_uv = {power ** 0.5 * 1e6:.2f}")
        print(f"{group}_pct = {power / total ** 2 * 100:.1f}")
    for device, power in sorted(powers.items(), key=lambda item: -item[1])[:12]:
        print(f"# {device}: {power ** 0.5 * 1e6:.2f} uV, {power / total ** 2 * 100:.1f} %")


if __name__ == "__main__":
    main()
