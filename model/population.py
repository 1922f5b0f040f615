"""Mismatch population of the ladder around one corner's block parameters, and its production trim."""
from dataclasses import dataclass
import math

import numpy as np

from model import ladder as ladder_model
from model import trim

SEED = 20261224
PARTS = 1000

# RELATIVE SIGMAS
# From 40 seeded mismatch samples of benches/mismatch.py at tt, 27 C, 1.80 V, extracted core of commit f705f36
# (signoff sim benches/offline.toml mismatch --corner tt --samples 40). Gm1 and Gm2 share the
# bias core, so most of their spread is common. The banks' figure is from 100 samples of
# bank_cap at tt (0.35 fF in 2.8 pF at code 0).
SIGMA = {
    0: {"gm_mean": 0.0121, "gm_ratio": 0.0082, "lag_deg": 0.085, "r": 0.0013},
    1: {"gm_mean": 0.0123, "gm_ratio": 0.0085, "lag_deg": 0.024, "r": 0.0007},
}
SIGMA_BANK = 1.3e-4

# A tester reads the gain at the tone to 0.01 dB.
GAIN_RESOLUTION_DB = 0.01


@dataclass(frozen=True)
class Part:
    """Relative errors of one part, each 1.0 for the nominal part; lags are added, in radians."""
    gm1: float = 1.0
    gm2: float = 1.0
    lag1: float = 0.0
    lag2: float = 0.0
    rs: float = 1.0
    rl: float = 1.0
    banks: tuple = (1.0, 1.0, 1.0, 1.0)     # n1, n2, cp, cn


def draw(range_pin, parts=PARTS, seed=SEED):
    rng = np.random.default_rng(seed)
    sigma = SIGMA[range_pin]
    population = []
    for _ in range(parts):
        mean = 1 + sigma["gm_mean"] * rng.standard_normal()
        ratio = 1 + sigma["gm_ratio"] * rng.standard_normal()
        lag1, lag2 = np.radians(sigma["lag_deg"]) * rng.standard_normal(2)
        rs, rl = 1 + sigma["r"] * rng.standard_normal(2)
        banks = tuple(1 + SIGMA_BANK * rng.standard_normal(4))
        population.append(Part(gm1=mean * math.sqrt(ratio), gm2=mean / math.sqrt(ratio),
                               lag1=float(lag1), lag2=float(lag2), rs=float(rs), rl=float(rl), banks=banks))
    return population


def ladder(blocks, part, code):
    """The model ladder of one part at a trim code; blocks carries the corner's nominal figures."""
    omega = 2 * math.pi * blocks.tone
    c = {node: blocks.banks[node][code] * scale + blocks.fixed[node]
         for node, scale in zip(("n1", "n2", "cp", "cn"), part.banks)}
    return ladder_model.Ladder(
        rs=blocks.rs * part.rs, rl=blocks.rl * part.rl,
        c1=c["n1"] - blocks.bridge, c2=c["n2"] - blocks.bridge, cg=(c["cp"] + c["cn"]) / 2,
        c_bridge=blocks.bridge,
        gm1=blocks.gm1 * part.gm1, gm2=blocks.gm2 * part.gm2,
        delay1=(blocks.lag1 + part.lag1) / omega, delay2=(blocks.lag2 + part.lag2) / omega,
        ro1=blocks.ro1, ro2=blocks.ro2, rcm=blocks.rcm,
        buffer_pole=blocks.tone / math.tan(blocks.buffer_lag),
    )


def tester_reading(gain_db, resolution=GAIN_RESOLUTION_DB):
    return round(gain_db / resolution) * resolution


def trim_part(blocks, part, range_pin):
    """Trims one part by its model gain at the tone; returns the code and its cutoff error."""
    tone, reference = trim.RANGES[range_pin]

    def read_gain(code):
        return tester_reading(float(ladder_model.gain_db(ladder(blocks, part, code), [tone])[0]))

    code, _ = trim.trim(read_gain, reference, tone=tone)
    return code, ladder_model.cutoff(ladder(blocks, part, code)) / tone - 1


def untrimmed_error(blocks, part, range_pin):
    tone, _ = trim.RANGES[range_pin]
    return ladder_model.cutoff(ladder(blocks, part, trim.DEFAULT_CODE)) / tone - 1
