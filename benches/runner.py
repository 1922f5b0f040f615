"""Runs ngspice decks for the command benches, from the corner's header and cells."""
import os
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
UPPER_CELLS = ["buffer", "ladder_filter"]
STIMULUS = ROOT / "benches" / "ladder.inc"

TRIM_TEMP = 27
TRIM_VDD = 1.80

_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such (command|vector)|could not find|unable to open", re.I | re.M)

# ngspice falls back to a transient operating point when Newton, gmin and source stepping all fail. That point
# leaves the large-signal path of the cmfb half switched, so a run that took it gives no figure.
_FALLBACK = re.compile(r"Transient op started", re.I)


class SimulationError(RuntimeError):
    pass


def folder():
    return pathlib.Path(os.environ["SIGNOFF_DIR"])


def header(temp=None, vdd=None):
    """The corner's header, with temperature and supply replaced where asked."""
    text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if temp is not None:
        text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp}", text, flags=re.M)
        if count != 1:
            raise SimulationError("the header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text, flags=re.M)
        if count != 1:
            raise SimulationError("the header has no single .param vdd line")
    return text


def cells():
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    for name in UPPER_CELLS:
        text += "\n" + (ROOT / "cells" / f"{name}.spice").read_text()
    return text


def stimulus(code, range_pin=0, vcm_ohm=100):
    text = STIMULUS.read_text()
    for name, value in (("code", int(code)), ("range_pin", int(range_pin)), ("vcm_ohm", int(vcm_ohm))):
        text, count = re.subn(rf"^\.param {name}=\d+", f".param {name}={value}", text, flags=re.M)
        if count != 1:
            raise SimulationError(f"the stimulus has no .param {name} line")
    return text


def run(name, body, code, temp=None, vdd=None, range_pin=0, vcm_ohm=100):
    """Writes and runs one ladder deck in the run folder and returns its log."""
    return _simulate(name, [header(temp, vdd), cells(), stimulus(code, range_pin, vcm_ohm), body])


def run_block(name, body, temp=None, vdd=None):
    """A block deck: the corner's header and the cells, with no ladder around them."""
    return _simulate(name, [header(temp, vdd), cells(), body])


# KLU solves the extracted core's matrix faster than ngspice's default solver, but ngspice has no noise analysis with it.
_NOISE = re.compile(r"^\s*noise\s", re.I | re.M)


def _simulate(name, parts):
    deck = folder() / f"{name}.sp"
    solver = [] if any(_NOISE.search(part) for part in parts) else [".option klu"]
    deck.write_text("\n".join([f"* {name}", *parts, *solver, ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder(), capture_output=True, text=True,
                            timeout=1200)
    log = result.stdout + result.stderr
    (folder() / f"{name}.log").write_text(log)
    if result.returncode != 0 or _ERROR.search(log):
        raise SimulationError(f"ngspice failed on {deck}; see {name}.log")
    check_operating_point(log, f"{name}.log")
    return log


def check_operating_point(log, where):
    """Fails a run whose operating point came from ngspice's transient fallback."""
    if _FALLBACK.search(log):
        raise SimulationError(f"no dc operating point: ngspice fell back to a transient one; see {where}")


def printed(log, names):
    """Values that a deck echoed as 'name = number', one for each name, which must be there."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, flags=re.M)
        if len(found) != 1:
            raise SimulationError(f"{name} was printed {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SimulationError(f"{name} = {found[0]} is not a number") from None
        if not np.isfinite(values[name]):
            raise SimulationError(f"{name} = {found[0]} is not finite")
    return values


def table(name, columns):
    """Columns of a wrdata file, dropping the scale that wrdata repeats before each vector."""
    path = folder() / name
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 1:
        raise SimulationError(f"{path} has {data.shape[1]} columns, not {2 * columns}")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]


def ac_deck(sweep, out_file):
    """AC from the source to out, as gain in dB; sweep is ngspice's, such as 'dec 50 1k 10meg'."""
    return f"""Vdd vdd 0 {{vdd}}
Vin src 0 dc {{vcm}} ac 1
.control
set num_threads=1
ac {sweep}
let gain = db(v(out)/v(src))
wrdata {out_file} gain
.endc
"""
