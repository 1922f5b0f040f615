"""Small-signal model of the gyrator ladder from block parameters."""
from dataclasses import dataclass, replace
import math

import numpy as np

from model import measure

R_NOMINAL = 40e3
FC_TARGET = 1.00e6
OMEGA_C = 2 * math.pi * FC_TARGET


@dataclass(frozen=True)
class Ladder:
    rs: float = R_NOMINAL                       # source termination
    rl: float = R_NOMINAL                       # load termination
    r_source: float = 400.0                     # driver of the in pin
    r_vcm: float = 100.0                        # vcm reference
    c1: float = 1 / (OMEGA_C * R_NOMINAL)       # bank on n1
    c2: float = 1 / (OMEGA_C * R_NOMINAL)       # bank on n2
    cg: float = 4 / (OMEGA_C * R_NOMINAL)       # each of the cp and cn banks
    gm1: float = 1 / R_NOMINAL
    gm2: float = 1 / R_NOMINAL
    ro1: float = math.inf                       # each output of Gm1, on cp and cn
    ro2: float = math.inf                       # each output of Gm2, on n1 and n2
    rcm: float = math.inf                       # each CM sense resistor on cp and cn
    gm_pole: float = math.inf                   # single pole standing for each Gm's excess phase
    buffer_gbw: float = math.inf                # unity-gain buffer as one pole

    def scaled(self, factor):
        """Every capacitor times factor, which divides every frequency by it."""
        return replace(self, c1=self.c1 * factor, c2=self.c2 * factor, cg=self.cg * factor,
                       gm_pole=self.gm_pole / factor, buffer_gbw=self.buffer_gbw / factor)


def response(ladder, freq):
    """Complex gain from the ideal source behind r_source to out."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    gain = np.empty(freq.size, dtype=complex)
    g_s = 1 / (ladder.rs + ladder.r_source)
    g_l = 1 / (ladder.rl + ladder.r_vcm)
    g_cap = 1 / ladder.ro1 + 1 / ladder.rcm
    for k, f in enumerate(freq):
        s = 2j * math.pi * f
        gm1 = ladder.gm1 / (1 + s / (2 * math.pi * ladder.gm_pole))
        gm2 = ladder.gm2 / (1 + s / (2 * math.pi * ladder.gm_pole))
        # nodes n1, n2, cp, cn; Gm1 from (n1, n2) into (cp, cn), Gm2 from (cp, cn) into (n2, n1)
        y = np.array([
            [g_s + s * ladder.c1 + 1 / ladder.ro2, 0, gm2, -gm2],
            [0, g_l + s * ladder.c2 + 1 / ladder.ro2, -gm2, gm2],
            [-gm1, gm1, s * ladder.cg + g_cap, 0],
            [gm1, -gm1, 0, s * ladder.cg + g_cap],
        ], dtype=complex)
        drive = np.array([g_s, 0, 0, 0], dtype=complex)
        v = np.linalg.solve(y, drive)
        gain[k] = v[1] / (1 + s / (2 * math.pi * ladder.buffer_gbw))
    return gain


def gain_db(ladder, freq):
    return 20 * np.log10(np.abs(response(ladder, freq)))


def sweep(low=1e3, high=1e7, points_per_decade=200):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(decades * points_per_decade) + 1)


def cutoff(ladder):
    freq = sweep()
    return measure.cutoff(freq, gain_db(ladder, freq))


def tuned(ladder, fc=FC_TARGET):
    """The same ladder with its capacitors scaled so that its cutoff is exactly fc."""
    return ladder.scaled(cutoff(ladder) / fc)


def trim_threshold_db(ladder, tone=FC_TARGET):
    """Gain at the trim tone of the ladder tuned to a cutoff at that tone."""
    return float(gain_db(tuned(ladder, tone), [tone])[0])


# Floors of the loss budget: each Gm output 20 MOhm, each CM sense resistor 5 MOhm.
PRODUCTION = Ladder(ro1=20e6, ro2=20e6, rcm=5e6)

# The 250 kHz range: four times the terminations and a quarter of each Gm on the same banks,
# so the same losses cost four times as much of R.
PRODUCTION_250K = replace(PRODUCTION, rs=4 * R_NOMINAL, rl=4 * R_NOMINAL,
                          gm1=1 / (4 * R_NOMINAL), gm2=1 / (4 * R_NOMINAL))
