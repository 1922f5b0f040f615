"""Cubic coefficient of each transconductor of the gyrator core at the corner."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import blocks, runner  # noqa: E402
from model.distortion import Coefficients, Cubic  # noqa: E402

FREQUENCY = 200e3
PEAK = 0.050            # differential, near Gm2's own swing in the ladder at 100 mV peak input
SETTLE_PERIODS = 2      # the saved waveform starts half a period earlier, so the window is covered
PERIODS = 4
STEP = 5e-9
POINTS_PER_PERIOD = 512

# Every ladder node is held at vcm through a 0 V source, and the driven pair swings about vcm
# differentially. The output common modes are held by the slow bench loops of gm_phase, so cmc
# and cmr hold their operating point, as cmr does behind its 10 kHz filter in the ladder.
DECK = """Vdd vdd 0 {{vdd}}
Vcm vcm 0 {{vcm}}
Vrange range 0 {{vdd*{range_pin}}}
Xbias vdd 0 vdd ib_gm1 ib_gm2 ib_cmfb ib_buf bias_on bias
Xdcmfb ib_cmfb ib_cmfb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DRIVE
Vdrive drive 0 dc 0 sin(0 {peak} {frequency:g})
E{inp} {inp}_x vcm drive 0 0.5
E{inn} {inn}_x vcm drive 0 -0.5
V{inp} {inp} {inp}_x 0
V{inn} {inn} {inn}_x 0
{held}

* CORE
""" + blocks.CORE_HELD + """
.control
set num_threads=1
save v(drive) i(V{outp}) i(V{outn})
tran {step:g} {stop:g} {start:g} {step:g}
let current = 0.5*(i(V{outp}) - i(V{outn}))
wrdata {table} v(drive) current
.endc
"""

# inputs and outputs of each transconductor: Gm1 from (n1, n2) into (cp, cn), Gm2 from (cp, cn) into (n2, n1)
PORTS = {"gm1": ("n1", "n2", "cp", "cn"), "gm2": ("cp", "cn", "n2", "n1")}


def deck(name, range_pin=0, peak=PEAK, frequency=FREQUENCY):
    inp, inn, outp, outn = PORTS[name]
    held = "\n".join(f"V{node} {node} vcm 0" for node in (outp, outn))
    period = 1 / frequency
    return DECK.format(range_pin=range_pin, peak=peak, frequency=frequency, inp=inp, inn=inn, outp=outp,
                       outn=outn, held=held, step=STEP, start=(SETTLE_PERIODS - 0.5) * period,
                       stop=(SETTLE_PERIODS + PERIODS) * period, table=f"hd3_{name}.txt")


def phasors(time, value, frequency, periods=PERIODS, points_per_period=POINTS_PER_PERIOD):
    """Complex amplitudes at f and 3f, value = Re(a e^(j w t)), from whole periods at the end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("need two equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise ValueError("the waveform holds a NaN, an infinity or a time step that does not rise")
    period = 1 / frequency
    start = time[-1] - periods * period
    if start < time[0]:
        raise ValueError("the waveform is shorter than the analysis window")
    grid = start + np.arange(periods * points_per_period) * (period / points_per_period)
    samples = np.interp(grid, time, value)
    spectrum = np.fft.rfft(samples) * 2 / samples.size
    # the window starts at 'start', so each bin is turned back to time zero
    return [spectrum[h * periods] * np.exp(-2j * np.pi * h * frequency * start) for h in (1, 3)]


def cubic(drive, current, lag_limit=0.05):
    """g1 and g3 from the phasors at f and 3f of the input and the output current."""
    (v1, v3), (i1, i3) = drive, current
    if abs(v1) == 0:
        raise ValueError("no drive at the fundamental")
    if abs(v3) > 1e-4 * abs(v1):
        raise ValueError("the drive itself carries a third harmonic")
    g3 = 4 * i3 / v1 ** 3
    g1 = (i1 - 0.75 * g3 * abs(v1) ** 2 * v1) / v1
    if abs(g1.imag) > lag_limit * abs(g1.real):
        raise ValueError(f"g1 = {g1} is far from real; the output is not the driven transconductor's")
    return Cubic(g1=g1.real, g3=g3)


def measure(range_pin=0, peak=PEAK, frequency=FREQUENCY):
    """Both transconductors' cubics on the extracted core at the corner."""
    found = {}
    for name in PORTS:
        runner.run_block(f"block_hd3_{name}_range{range_pin}", deck(name, range_pin, peak, frequency))
        time, drive, current = runner.table(f"hd3_{name}.txt", 2)
        found[name] = cubic(phasors(time, drive, frequency), phasors(time, current, frequency))
    return Coefficients(**found)
