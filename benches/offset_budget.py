import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import runner  # noqa: E402
from benches.ladder_trim import range_argument  # noqa: E402
from benches.noise_budget import group_of  # noqa: E402
from model import trim  # noqa: E402

DESCRIPTION = ("DC offset of out and n2 against vcm by device group, at the default code, from one sigma of the "
               "kit's mismatch on every MOSFET and resistor of the schematic ladder")

# Each probe's thermal noise stands for a DC source in series with it, so one noise analysis gives the gain from
# every probe to the output at once. 10 mHz is DC for every loop of the ladder, and verify() checks the largest
# gains against real DC steps.
PROBE_OHMS = 1e-3
PROBE_HZ = 0.01
BOLTZMANN = 1.38064852e-23   # ngspice's CONSTboltz
VERIFIED_DEVICES = 3
VERIFY_TOLERANCE = 0.05
KIT_MODEL = re.compile(r"sky130_fd_pr__(\w+)$")
TOP_CELL = "ladder_filter"

NOISE = """Vdd vdd 0 {{vdd}}
Vin src 0 dc {{vcm}} ac 1
.control
set num_threads=1
op
let out_offset = v(out)-v(vcm)
let n2_offset = v(xdut.n2)-v(vcm)
print out_offset
print n2_offset
{prints}
noise v(out,vcm) Vin lin 1 {hz} {hz} 1
print all > out_probes.txt
noise v(xdut.n2,vcm) Vin lin 1 {hz} {hz} 1
print all > n2_probes.txt
.endc
"""


# KIT MISMATCH

FUNCTIONS = {"sqrt": math.sqrt, "pow": math.pow, "pwr": lambda x, y: math.copysign(abs(x) ** y, x), "min": min,
             "max": max, "abs": abs, "exp": math.exp, "log": math.log}
_ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)")


def logical_lines(text):
    """Lines with their + continuations joined, without comments."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"(;|\s\$).*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise runner.SimulationError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def assignments(line):
    return {name.lower(): value for name, value in _ASSIGNMENT.findall(line)}


def bare_tokens(line):
    return _ASSIGNMENT.sub(" ", line).split()


def kit_files(header_text):
    """Every model file that the header includes, directly or through other files."""
    pending = [pathlib.Path(path.strip("\"'")) for path in
               re.findall(r"^\.include\s+(\S+)", header_text, flags=re.M | re.I)]
    files = {}
    while pending:
        path = pending.pop(0).resolve()
        if path in files:
            continue
        if not path.exists():
            raise runner.SimulationError(f"the header includes {path}, which does not exist")
        files[path] = path.read_text(errors="replace")
        pending += [path.parent / inner.strip("\"'") for inner in
                    re.findall(r"^\.include\s+(\S+)", files[path], flags=re.M | re.I)]
    return files


class Kit:
    """The kit's mismatch terms, read from the model files that the corner's header includes."""

    def __init__(self, header_text):
        self.files = kit_files(header_text)
        factor = re.findall(r"^\.param\s+mismatch_factor\s*=\s*(\S+)", header_text, flags=re.M | re.I)
        if len(factor) != 1:
            raise runner.SimulationError("the header sets mismatch_factor other than once")
        self.globals = {"mismatch_factor": float(factor[0]), "mc_mm_switch": 1.0, "mc_pr_switch": 0.0}
        for text in self.files.values():
            for line in logical_lines(text):
                if line.lower().startswith(".param"):
                    for name, value in assignments(line).items():
                        if name.startswith("sw_mm_"):
                            self.globals[name] = value
        self.cache = {}

    def subckt(self, name):
        blocks = []
        for text in self.files.values():
            blocks += re.findall(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text, flags=re.M | re.S | re.I)
        if len(blocks) != 1:
            raise runner.SimulationError(f"the kit defines {name} {len(blocks)} times, not once")
        lines = logical_lines(blocks[0])
        defaults = {}
        for line in lines:
            if line.lower().startswith((".subckt", ".param")):
                defaults.update(assignments(line))
        return lines, defaults

    def step(self, expression, names, relative):
        """One sigma of an expression's single AGAUSS draw, absolute or relative to its value.

        Names that are no mismatch coefficient take two trial values, and the step must not move with them."""
        steps = []
        for unknown in (1.0, 0.7):
            low, draws = evaluate(expression, {**self.globals, **names}, 0.0, unknown)
            high, _ = evaluate(expression, {**self.globals, **names}, 1.0, unknown)
            if draws != 1:
                raise runner.SimulationError(f"{expression} holds {draws} mismatch draws, not one")
            steps.append((high - low) / low if relative else high - low)
        if not math.isclose(steps[0], steps[1], rel_tol=1e-9, abs_tol=1e-15):
            raise runner.SimulationError(f"the mismatch of {expression} depends on a process parameter")
        return abs(steps[0])

    def threshold_sigma(self, model, params):
        """Sigma of the threshold shift (V) of one MOSFET."""
        key = (model, tuple(sorted(params.items())))
        if key not in self.cache:
            lines, defaults = self.subckt(model)
            element = [line for line in lines if line[0].lower() == "m"]
            if len(element) != 1 or "delvto" not in assignments(element[0]):
                raise runner.SimulationError(f"{model} has no single MOSFET with delvto")
            self.cache[key] = self.step(assignments(element[0])["delvto"], {**defaults, **params}, relative=False)
        return self.cache[key]

    def resistor_parts(self, model, params):
        """The resistor's elements inside the kit's cell, as (path below the instance, relative sigma)."""
        key = (model, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self._parts(model, params, "")
        return self.cache[key]

    def _parts(self, model, params, prefix):
        lines, defaults = self.subckt(model)
        names = {**defaults, **params}
        models = {line.split()[1].lower(): assignments(line) for line in lines if line.lower().startswith(".model")}
        parts = []
        for line in lines:
            tokens = bare_tokens(line)
            kind = tokens[0][0].lower()
            if kind == "x":
                inner = tokens[-1].lower()
                if "parasitic__cap" not in inner:
                    call = {name: evaluate(value, {**self.globals, **names}, 0.0, None)[0]
                            for name, value in assignments(line).items()}
                    parts += self._parts(inner, call, f"{prefix}{tokens[0].lower()}.")
            elif kind == "r":
                card = models.get(tokens[3].lower())
                if card is None or "rsh" not in card:
                    raise runner.SimulationError(f"{model}: {tokens[0]} has no sheet resistance model")
                parts.append((prefix + tokens[0].lower(), self.step(card["rsh"], names, relative=True)))
        if not parts and not prefix:
            raise runner.SimulationError(f"{model} holds no resistor")
        return parts


def evaluate(expression, names, draw, unknown):
    """Value of a kit expression with every AGAUSS at draw sigmas, and the number of draws it took.

    A name that neither names nor the expression's own scope holds takes the value unknown, or fails for None."""
    memo, draws = {}, [0]

    def agauss(mean, sigma, _count=1):
        draws[0] += 1
        return mean + sigma * draw

    def gauss(mean, _sigma, _count=1):
        return mean

    functions = {"agauss": agauss, "gauss": gauss, **FUNCTIONS}

    class Scope(dict):
        def __missing__(self, name):
            if name in functions:
                return functions[name]
            if name not in memo:
                value = names.get(name)
                if value is None:
                    if unknown is None:
                        raise runner.SimulationError(f"{expression}: {name} is not known")
                    memo[name] = unknown
                elif isinstance(value, str):
                    memo[name] = compute(value)
                else:
                    memo[name] = value
            return memo[name]

    def compute(text):
        text = text.strip().strip("{}'").lower().replace("^", "**")
        return float(eval(text, {"__builtins__": {}}, Scope()))

    return compute(expression), draws[0]


# PROBED NETLIST

def instance_line(line):
    """Name, nodes, cell and parameters of an X line."""
    tokens = bare_tokens(line)
    return tokens[0].lower(), tokens[1:-1], tokens[-1].lower(), assignments(line)


def probed(text, sources=()):
    """The cells with a probe in series with every MOSFET gate and every kit resistor.

    Returns the netlist, the devices by cell and the instance tree. A probe is a 1 mOhm resistor, or for the
    (cell, device) pairs in sources a zero volt source that a DC step can move."""
    lines = logical_lines(text)
    cells = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt")}
    out, devices, tree, cell = [], {}, {None: {}}, None
    for line in lines:
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            cell = lowered.split()[1]
            tree[cell], devices[cell] = {}, {}
        elif lowered.startswith(".ends"):
            cell = None
        elif lowered.startswith("x"):
            name, nodes, model, params = instance_line(line)
            if model in cells:
                tree[cell][name] = model
            else:
                kind = KIT_MODEL.match(model)
                if not kind or cell is None:
                    raise runner.SimulationError(f"unknown cell {model} in {line!r}")
                if re.match(r"[np]fet_", kind.group(1)):
                    terminal, count, role = 1, 4, "mosfet"
                elif kind.group(1).startswith("res_"):
                    terminal, count, role = 1, 3, "resistor"
                elif kind.group(1).startswith("cap_"):
                    out.append(line)
                    continue
                else:
                    raise runner.SimulationError(f"no mismatch rule for {model}")
                if len(nodes) != count:
                    raise runner.SimulationError(f"{line!r} has {len(nodes)} nodes, not {count}")
                node = f"mm_{name}"
                if (cell, name) in sources:
                    out.append(f"Vmm_{name} {node} {nodes[terminal]} dc 0")
                else:
                    out.append(f"Rmm_{name} {node} {nodes[terminal]} {PROBE_OHMS:g}")
                tokens = line.split()
                tokens[1 + terminal] = node
                line = " ".join(tokens)
                devices[cell][name] = (role, model, params)
        out.append(line)
    return "\n".join(out), devices, tree


def instances(tree, cell=None, path=""):
    """Every placed cell below cell, as (path, cell)."""
    found = []
    for name, inner in tree[cell].items():
        below = f"{path}.{name}" if path else name
        found.append((below, inner))
        found += instances(tree, inner, below)
    return found


# RESULTS

def probe_values(path, label):
    """Output noise density of every probe (V per root Hz), by its device path."""
    if not path.exists():
        raise runner.SimulationError(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^onoise_r\.(\S+)\.rmm_(\S+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(2).endswith(("_thermal", "_1overf")):
            continue
        device = f"{match.group(1)}.{match.group(2)}"
        if device in values:
            raise runner.SimulationError(f"{label}: probe of {device} appears twice")
        values[device] = float(match.group(3))
        if not math.isfinite(values[device]) or values[device] < 0:
            raise runner.SimulationError(f"{label}: probe of {device} reads {match.group(3)}")
    return values


def gain_per_probe(temp):
    """Output noise density of a probe for unit gain from its position to the output."""
    return math.sqrt(4 * BOLTZMANN * (temp + 273.15) * PROBE_OHMS)


def corner_temp(header_text):
    found = re.findall(r"^\.temp\s+(\S+)", header_text, flags=re.M)
    if len(found) != 1:
        raise runner.SimulationError("the header has no single .temp line")
    return float(found[0])


def verify(text, rows, code, range_pin):
    """Moves the largest contributors by one sigma at DC and compares the step at out with the probe's gain."""
    chosen = sorted(rows, key=lambda row: -row["out_mv"])[:VERIFIED_DEVICES]
    netlist, _, _ = probed(text, {(row["cell"], row["name"]) for row in chosen})
    control = ["op", "let base = v(out)-v(vcm)"]
    for index, row in enumerate(chosen):
        source = f"v.{row['path']}.vmm_{row['name']}"
        control += [f"alter {source} dc = {row['sigma_v']:.6e}", "op",
                    f"let step_{index} = (v(out)-v(vcm)-op1.base)/{row['sigma_v']:.6e}", f"print step_{index}",
                    f"alter {source} dc = 0"]
    body = "Vdd vdd 0 {vdd}\nVin src 0 dc {vcm}\n.control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n"
    log = runner._simulate("offset_verify", [runner.header(), netlist, runner.stimulus(code, range_pin), body])
    steps = runner.printed(log, [f"step_{index}" for index in range(len(chosen))])
    for index, row in enumerate(chosen):
        step = abs(steps[f"step_{index}"])
        print(f"# dc check {row['device']}: {step:.4f} V/V against {row['out_gain']:.4f} V/V from the probe")
        if abs(step / row["out_gain"] - 1) > VERIFY_TOLERANCE:
            raise runner.SimulationError(f"{row['device']}: a DC step of one sigma gives {step:.4f} V/V, the "
                                         f"probe {row['out_gain']:.4f} V/V")


def placed_devices(tree, devices):
    """Every probed device of the ladder, with its path, cell and kit model."""
    placed = []
    for path, cell in instances(tree):
        for name, (role, model, params) in devices.get(cell, {}).items():
            placed.append({"path": path, "cell": cell, "name": name, "device": f"{path}.{name}", "role": role,
                           "model": model, "params": params, "group": group_of(f"{path}.{name}")})
    return placed


def resistor_prints(row):
    """The value of each element of a kit resistor, then the current of its first."""
    values = [f"@r.{row['device']}.{part}[r]" for part, _ in row["parts"]]
    return values + [f"@r.{row['device']}.{row['parts'][0][0]}[i]"]


def input_sigma(row, kit, log):
    """One sigma of the DC source that stands for the device's mismatch (V): the threshold shift of a MOSFET, or
    the current of a resistor times the spread of its value."""
    if row["role"] == "mosfet":
        # A device written with m = k stands for k fingers drawn apart, each with its own draw, and the probe moves
        # them together.
        fingers = float(row["params"].get("m", 1))
        if not fingers >= 1:
            raise runner.SimulationError(f"{row['device']} has m = {row['params']['m']}")
        params = {name: value for name, value in row["params"].items() if name != "m"}
        return kit.threshold_sigma(row["model"], params) / math.sqrt(fingers)
    names = resistor_prints(row)
    values = runner.printed(log, names)
    spread = math.sqrt(sum((values[name] * sigma) ** 2 for name, (_, sigma) in zip(names, row["parts"])))
    return abs(values[names[-1]]) * spread


def group_powers(placed):
    groups = {}
    for row in placed:
        total = groups.setdefault(row["group"], {"out": 0.0, "n2": 0.0, "mosfet": 0.0, "resistor": 0.0})
        total["out"] += row["out_mv"] ** 2
        total["n2"] += row["n2_mv"] ** 2
        total[row["role"]] += row["out_mv"] ** 2
    return groups


def main():
    range_pin = range_argument(DESCRIPTION)
    code = trim.DEFAULT_CODE
    header = runner.header()
    kit = Kit(header)
    cells_text = runner.cells()
    stimulus = runner.stimulus(code, range_pin)
    netlist, devices, tree = probed(cells_text)
    tree[None] = {instance_line(line)[0]: instance_line(line)[2] for line in logical_lines(stimulus)
                  if line.lower().startswith("x")}
    if set(tree[None].values()) != {TOP_CELL}:
        raise runner.SimulationError(f"the stimulus places {sorted(tree[None].values())}, not {TOP_CELL} alone")
    placed = placed_devices(tree, devices)

    # RUN
    prints = []
    for row in placed:
        if row["role"] == "resistor":
            row["parts"] = kit.resistor_parts(row["model"], row["params"])
            prints += [f"print {name}" for name in resistor_prints(row)]
    body = NOISE.format(prints="\n".join(prints), hz=f"{PROBE_HZ:g}")
    log = runner._simulate("offset_budget", [header, netlist, stimulus, body])
    nominal = runner.printed(log, ["out_offset", "n2_offset"])

    # GAINS AND SIGMAS
    unit = gain_per_probe(corner_temp(header))
    noise = {label: probe_values(runner.folder() / f"{label}_probes.txt", label) for label in ("out", "n2")}
    expected = {row["device"] for row in placed}
    for label, values in noise.items():
        if set(values) != expected:
            raise runner.SimulationError(f"{label}: probes missing {sorted(expected - set(values))[:3]}, "
                                         f"unknown {sorted(set(values) - expected)[:3]}")
    for row in placed:
        row["sigma_v"] = input_sigma(row, kit, log)
        for label in ("out", "n2"):
            row[f"{label}_gain"] = noise[label][row["device"]] / unit
            row[f"{label}_mv"] = row[f"{label}_gain"] * row["sigma_v"] * 1e3

    # REPORT
    groups = group_powers(placed)
    out_power = sum(group["out"] for group in groups.values())
    n2_power = sum(group["n2"] for group in groups.values())
    print(f"code = {code}")
    print(f"out_offset_mv = {nominal['out_offset'] * 1e3:.4f}")
    print(f"n2_offset_mv = {nominal['n2_offset'] * 1e3:.4f}")
    print(f"out_sigma_mv = {math.sqrt(out_power):.4f}")
    print(f"n2_sigma_mv = {math.sqrt(n2_power):.4f}")
    ranked = sorted(groups.items(), key=lambda item: -item[1]["out"])
    for group, power in ranked:
        print(f"{group}_mv = {math.sqrt(power['out']):.4f}")
        print(f"{group}_pct = {power['out'] / out_power * 100:.2f}")
        print(f"{group}_n2_mv = {math.sqrt(power['n2']):.4f}")
    for group, power in ranked:
        print(f"# {group}: MOSFET thresholds {math.sqrt(power['mosfet']):.3f} mV, "
              f"resistor values {math.sqrt(power['resistor']):.3f} mV at out")
    for row in sorted(placed, key=lambda row: -row["out_mv"])[:16]:
        print(f"# {row['device']} ({row['group']}): sigma {row['sigma_v'] * 1e3:.3f} mV at its input, "
              f"{row['out_gain']:.4f} V/V to out, {row['out_mv']:.3f} mV at out, {row['n2_mv']:.3f} mV at n2")
    verify(cells_text, placed, code, range_pin)


if __name__ == "__main__":
    main()
