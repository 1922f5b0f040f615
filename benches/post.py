"""Figures from what the plain ladder decks wrote in their run folder."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import runner  # noqa: E402
from model import measure  # noqa: E402


def ladder_ac():
    freq, gain = runner.table("ladder_ac.txt", 1)
    print(f"fc_khz = {measure.cutoff(freq, gain) / 1e3:.2f}")
    print(f"shape_error_db = {measure.shape_error(freq, gain):.4f}")


def ladder_ac_250k():
    freq, gain = runner.table("ladder_ac_250k.txt", 1)
    print(f"fc_khz = {measure.cutoff(freq, gain) / 1e3:.2f}")
    print(f"shape_error_db = {measure.shape_error(freq, gain, low=2.5e3, high=500e3):.4f}")


def ladder_tran():
    time, out = runner.table("ladder_tran.txt", 1)
    print(f"reject_db = {measure.tone_ratio_db(time, out, 200e3, 6e6, periods=3):.2f}")


def ladder_dc():
    vin, vout = runner.table("ladder_dc.txt", 1)
    low, high = measure.linear_range(vin, vout, float(os.environ["SIGNOFF_VCM"]), band=1e-3)
    print(f"range_low_mv = {low * 1e3:.1f}")
    print(f"range_high_mv = {high * 1e3:.1f}")
    print(f"out_min_v = {vout.min():.4f}")
    print(f"out_max_v = {vout.max():.4f}")


KICK_TIME = 2e-6        # the sampling switch closes


def buffer_kick():
    time, out = runner.table("buffer_kick.txt", 1)
    settle, _, above, below = measure.settling(time, out, start=KICK_TIME, band=1e-3, final_window=0.2e-6)
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"overshoot_mv = {above * 1e3:.2f}")
    print(f"undershoot_mv = {-below * 1e3:.2f}")


SETTLE_BAND = 1e-3
POWERUP_EVENTS = {"supply": 0.0, "enable": 2e-6, "trim": 6e-6}   # ramp start, enable edge, trim load
OVERLOAD_START = 1e-6
OVERLOAD_RELEASE = 21e-6


def _settling_figures(bench, cases):
    """Prints each case's time to stay within 1 mV of its target, given as (name, file, start, target)."""
    failed = []
    for name, file, start, target in cases:
        time, out = runner.table(file, 1)
        # With uic ngspice keeps no point at 0, so an event at 0 starts from the first point.
        start = max(start, time[0])
        try:
            settle = measure.settling_to(time, out, start, time[-1], target(time, out), SETTLE_BAND)
        except ValueError as error:
            print(f"{name}: no settling time, {error}")
            failed.append(name)
            continue
        print(f"{name} = {settle * 1e6:.3f}")
    if failed:
        sys.exit(f"{bench}: no settling time for {', '.join(failed)}")


def ladder_powerup():
    log = (runner.folder() / "run.log").read_text()
    final = runner.printed(log, ["final_out"])["final_out"]
    _settling_figures("ladder_powerup", [(f"{event}_settle_us", f"ladder_powerup_{event}.txt", start,
                                          lambda time, out: final) for event, start in POWERUP_EVENTS.items()])


def ladder_overload():
    def before(time, out):
        return float(np.interp(OVERLOAD_START, time, out))

    _settling_figures("ladder_overload", [(f"recovery_{side}_us", f"ladder_overload_{side}.txt", OVERLOAD_RELEASE,
                                           before) for side in ("high", "low")])


RANGE_SWITCH = 5e-6     # s, benches/ladder_range_switch.sp


def ladder_range_switch():
    log = (runner.folder() / "run.log").read_text()
    finals = runner.printed(log, ["final_out_250k", "final_out_1m"])
    _settling_figures("ladder_range_switch", [
        ("to_250k_settle_us", "ladder_range_to_250k.txt", RANGE_SWITCH, lambda time, out: finals["final_out_250k"]),
        ("to_1m_settle_us", "ladder_range_to_1m.txt", RANGE_SWITCH, lambda time, out: finals["final_out_1m"])])


FIGURES = {"buffer_kick": buffer_kick, "ladder_ac": ladder_ac, "ladder_ac_250k": ladder_ac_250k,
           "ladder_dc": ladder_dc,
           "ladder_tran": ladder_tran, "ladder_powerup": ladder_powerup,
           "ladder_overload": ladder_overload, "ladder_range_switch": ladder_range_switch}

def operating_point():
    """Decks whose figures ngspice prints itself: only the operating point is checked."""


FIGURES["operating_point"] = operating_point

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in FIGURES:
        sys.exit(f"usage: post.py {'|'.join(FIGURES)}")
    try:
        runner.check_operating_point((runner.folder() / "run.log").read_text(), "run.log")
    except (OSError, runner.SimulationError) as error:
        sys.exit(str(error))
    FIGURES[sys.argv[1]]()
