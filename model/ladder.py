"""Doubly terminated gyrator ladder from its block parameters."""
from dataclasses import dataclass, replace
import functools
import math

import numpy as np

from model import measure

R_NOMINAL = 40e3
FC_TARGET = 1.00e6
OMEGA_C = 2 * math.pi * FC_TARGET
NODES = ("n1", "n2", "cp", "cn")
N1, N2, CP, CN = range(4)


@dataclass(frozen=True)
class Ladder:
    rs: float = R_NOMINAL                       # source termination
    rl: float = R_NOMINAL                       # load termination
    r_source: float = 400.0                     # driver of the in pin
    r_vcm: float = 100.0                        # vcm reference
    c1: float = 1 / (OMEGA_C * R_NOMINAL)       # whole node n1, bank and fixed
    c2: float = 1 / (OMEGA_C * R_NOMINAL)       # whole node n2
    cg: float = 4 / (OMEGA_C * R_NOMINAL)       # each of cp and cn, taken differentially
    c_bridge: float = 0.0                       # from n1 to n2, the input pair of Gm1 in series
    gm1: float = 1 / R_NOMINAL
    gm2: float = 1 / R_NOMINAL
    delay1: float = 0.0                         # excess phase of Gm1 as a delay
    delay2: float = 0.0
    ro1: float = math.inf                       # each output of Gm1, on cp and cn
    ro2: float = math.inf                       # each output of Gm2, on n1 and n2
    rcm: float = math.inf                       # each CM sense resistor on cp and cn
    buffer_pole: float = math.inf               # unity-gain buffer as one pole, Hz

    def scaled(self, factor):
        """Every capacitor and delay times factor, which divides every frequency by it."""
        return replace(self, c1=self.c1 * factor, c2=self.c2 * factor, cg=self.cg * factor,
                       c_bridge=self.c_bridge * factor, delay1=self.delay1 * factor,
                       delay2=self.delay2 * factor, buffer_pole=self.buffer_pole / factor)


def _frequencies(freq):
    return np.atleast_1d(np.asarray(freq, dtype=float))


def admittance(ladder, freq):
    """Node admittance matrix over n1, n2, cp, cn, one 4 x 4 per frequency."""
    s = 2j * math.pi * _frequencies(freq)
    g_s = 1 / (ladder.rs + ladder.r_source)
    g_l = 1 / (ladder.rl + ladder.r_vcm)
    g_cap = 1 / ladder.ro1 + 1 / ladder.rcm
    gm1 = ladder.gm1 * np.exp(-s * ladder.delay1)
    gm2 = ladder.gm2 * np.exp(-s * ladder.delay2)
    y_bridge = s * ladder.c_bridge

    # Gm1 from (n1, n2) into (cp, cn), Gm2 from (cp, cn) into (n2, n1)
    y = np.zeros((s.size, 4, 4), dtype=complex)
    y[:, N1, N1] = g_s + s * ladder.c1 + 1 / ladder.ro2 + y_bridge
    y[:, N2, N2] = g_l + s * ladder.c2 + 1 / ladder.ro2 + y_bridge
    y[:, N1, N2] = y[:, N2, N1] = -y_bridge
    y[:, N1, CP], y[:, N1, CN] = gm2, -gm2
    y[:, N2, CP], y[:, N2, CN] = -gm2, gm2
    y[:, CP, N1], y[:, CP, N2] = -gm1, gm1
    y[:, CN, N1], y[:, CN, N2] = gm1, -gm1
    y[:, CP, CP] = y[:, CN, CN] = s * ladder.cg + g_cap
    return y


def buffer_response(ladder, freq):
    s = 2j * math.pi * _frequencies(freq)
    return 1 / (1 + s / (2 * math.pi * ladder.buffer_pole))


def transimpedance(ladder, freq):
    """Node voltages per unit current injected at each node: z[f, node, injected]."""
    return np.linalg.inv(admittance(ladder, freq))


def to_out(ladder, freq):
    """Voltage at out per unit current injected at each node, z[f, injected]."""
    return transimpedance(ladder, freq)[:, N2, :] * buffer_response(ladder, freq)[:, None]


def node_voltages(ladder, freq):
    """Voltage at each node per volt of the ideal source behind r_source, v[f, node]."""
    g_s = 1 / (ladder.rs + ladder.r_source)
    return transimpedance(ladder, freq)[:, :, N1] * g_s


def response(ladder, freq):
    """Complex gain from the ideal source behind r_source to out."""
    return node_voltages(ladder, freq)[:, N2] * buffer_response(ladder, freq)


def gain_db(ladder, freq):
    return 20 * np.log10(np.abs(response(ladder, freq)))


def sweep(low=1e3, high=1e7, points_per_decade=200):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(decades * points_per_decade) + 1)


def cutoff(ladder):
    """Where the gain first falls 3 dB below its value at 1 kHz, from a sweep refined by bisection."""
    freq = sweep(points_per_decade=50)
    gain = gain_db(ladder, freq)
    reference = gain[0]
    rough = measure.cutoff(freq, gain)
    low, high = rough / 1.05, rough * 1.05
    for _ in range(30):
        middle = math.sqrt(low * high)
        if gain_db(ladder, [middle])[0] > reference - measure.CUTOFF_DROP_DB:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# The trim asks for the same reference ladder on every part.
@functools.lru_cache(maxsize=64)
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
