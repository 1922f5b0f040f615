"""Third harmonic at out from each transconductor's cubic term."""
from dataclasses import dataclass
import cmath
import math

import numpy as np

from model import ladder as ladder_model
from model.ladder import CN, CP, N1, N2


@dataclass(frozen=True)
class Cubic:
    """i = g1 v + g3 v^3, with v = v_inp - v_inn and i the current into outp and out of outn."""
    g1: float                   # A/V
    g3: complex                 # A/V^3, complex where the bench read a phase at 3f

    def __post_init__(self):
        g1 = float(self.g1)
        g3 = complex(self.g3)
        if not math.isfinite(g1) or g1 <= 0:
            raise ValueError(f"g1 = {self.g1} must be positive and finite")
        if not cmath.isfinite(g3):
            raise ValueError(f"g3 = {self.g3} is not finite")
        object.__setattr__(self, "g1", g1)
        object.__setattr__(self, "g3", g3)

    def fundamental(self, v):
        """Current at f beyond g1 v, for an input phasor v."""
        return 0.75 * self.g3 * abs(v) ** 2 * v

    def third(self, v):
        """Current phasor at 3f."""
        return 0.25 * self.g3 * v ** 3


@dataclass(frozen=True)
class Coefficients:
    gm1: Cubic                  # from (n1, n2) into (cp, cn)
    gm2: Cubic                  # from (cp, cn) into (n2, n1)

    def __post_init__(self):
        for name in ("gm1", "gm2"):
            if not isinstance(getattr(self, name), Cubic):
                raise TypeError(f"{name} must be a Cubic")


@dataclass(frozen=True)
class Stage:
    """One transconductor in a network: its cubic, its input phasor at f, and its output nodes."""
    cubic: Cubic
    v_in: complex
    outp: int
    outn: int = None            # None for a single-ended output


def _injection(stages, current, nodes):
    injected = np.zeros(nodes, dtype=complex)
    for stage in stages:
        i = current(stage)
        injected[stage.outp] += i
        if stage.outn is not None:
            injected[stage.outn] -= i
    return injected


def hd3(linear_out, to_out_f, to_out_3f, stages):
    """Third harmonic at out over the fundamental, as an amplitude ratio.

    linear_out is the fundamental at out from the linear network; to_out_f and to_out_3f give the
    voltage at out per ampere injected at each node. Each stage adds its cubic's currents at f and at
    3f, which the linear network carries to out. The harmonics do not act back on the stages.
    """
    nodes = len(to_out_f)
    fundamental = linear_out + np.dot(to_out_f, _injection(stages, lambda s: s.cubic.fundamental(s.v_in), nodes))
    third = np.dot(to_out_3f, _injection(stages, lambda s: s.cubic.third(s.v_in), nodes))
    if abs(fundamental) == 0:
        raise ValueError("no fundamental at out")
    return abs(third) / abs(fundamental)


def ladder_stages(ladder, coefficients, frequency, peak):
    """Both transconductors with the linear node voltages at frequency for a source of peak volts."""
    v = ladder_model.node_voltages(ladder, [frequency])[0] * peak
    return [
        Stage(coefficients.gm1, v[N1] - v[N2], outp=CP, outn=CN),
        Stage(coefficients.gm2, v[CP] - v[CN], outp=N2, outn=N1),
    ]


def model_hd3_dbc(ladder, coefficients, frequency=200e3, peak=0.100):
    """HD3 at out for a tone of peak volts at the ideal source behind r_source.

    The linear network, Gm included, is the ladder's; only g3 is taken from the coefficients.

    Neglected: the terminations' voltage coefficient, the buffer's own distortion and the banks'
    switches. Each cubic is read on its transconductor alone, with its outputs held at vcm, its
    input common mode at vcm and its control frozen, so the output swing, the common-mode swing of
    n1 and n2 (about half the input) at Gm1's input and the cmfb's action at 2f are neglected too.
    """
    if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(peak) and peak > 0):
        raise ValueError("frequency and peak must be positive and finite")
    stages = ladder_stages(ladder, coefficients, frequency, peak)
    linear_out = ladder_model.response(ladder, [frequency])[0] * peak
    to_out_f = ladder_model.to_out(ladder, [frequency])[0]
    to_out_3f = ladder_model.to_out(ladder, [3 * frequency])[0]
    ratio = hd3(linear_out, to_out_f, to_out_3f, stages)
    if ratio == 0:
        raise ValueError("both cubic terms are zero, so there is no HD3 to give")
    return 20 * math.log10(ratio)
