"""Output noise of the ladder from the noise of its blocks."""
from dataclasses import dataclass, fields
import math

import numpy as np

from model import ladder as ladder_model
from model import measure
from model.ladder import CN, CP, N1, N2

BOLTZMANN = 1.380649e-23
BAND = (1e3, 1e6)
POINTS_PER_DECADE = 200


@dataclass(frozen=True)
class Densities:
    """Noise of each block per root hertz, at the frequencies in freq.

    A transconductor's output noise is split into i_d = (i_p - i_n) / 2 and i_c = (i_p + i_n) / 2, so
    its positive output carries i_c + i_d and its negative output i_c - i_d. Gm1's outputs are cp and
    cn, Gm2's are n2 and n1.
    """
    freq: np.ndarray        # Hz
    gm1_diff: np.ndarray    # A/rtHz
    gm1_cm: np.ndarray
    gm2_diff: np.ndarray
    gm2_cm: np.ndarray      # Gm2's own, with its control held
    cmr: np.ndarray         # Gm2's common mode in the closed common-mode loop beyond its own
    sense: np.ndarray       # cmfb sense resistors, between cp and cn
    source: np.ndarray      # into n1, Rs with the source resistance
    load: np.ndarray        # into n2, RL with the vcm resistance
    buffer: np.ndarray      # V/rtHz, at the buffer's input

    def __post_init__(self):
        freq = np.asarray(self.freq, dtype=float)
        if freq.ndim != 1 or freq.size < 2 or not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
            raise ValueError("freq must be a rising one-dimensional array of at least two points")
        if freq[0] <= 0:
            raise ValueError("freq must be positive")
        object.__setattr__(self, "freq", freq)
        for name in self.block_names():
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != freq.shape:
                raise ValueError(f"{name} has {value.shape} points, not {freq.shape}")
            if not np.all(np.isfinite(value)) or np.any(value < 0):
                raise ValueError(f"{name} holds a negative, NaN or infinite density")
            object.__setattr__(self, name, value)

    @classmethod
    def block_names(cls):
        return [field.name for field in fields(cls) if field.name != "freq"]

    def power_at(self, freq):
        """Each block's power density (per hertz) at freq, interpolated in log frequency."""
        freq = np.asarray(freq, dtype=float)
        if freq.min() < self.freq[0] * 0.9999 or freq.max() > self.freq[-1] * 1.0001:
            raise ValueError(f"the densities cover {self.freq[0]:g} to {self.freq[-1]:g} Hz only")
        position = np.log(freq)
        grid = np.log(self.freq)
        return {name: np.interp(position, grid, getattr(self, name) ** 2) for name in self.block_names()}


def thermal_current(resistance, temp_c):
    """Current noise of a resistor per root hertz."""
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / resistance)


def contributions(ladder, densities, freq):
    """Output noise power per hertz of each block at out.

    Kept correlations: the two outputs of each transconductor, through its differential and
    common-mode parts, which the cell's symmetry makes uncorrelated with each other. Gm2's common mode
    reaches out through n1 and n2 together. Gm1's common mode gives nothing here, since the model is
    symmetric, and its way round through the cmfb and cmr is inside densities.cmr. The cmfb's sense
    resistors, 6.6 MOhm from each of cp and cn to a floating midpoint, form one resistor between cp
    and cn, so their noise is differential.

    Gm2's own common mode and the cmr path share the bias core, so block_noise measures their sum in
    the closed loop and gives the cmr part as what it holds beyond Gm2's own. Dropped as negligible:
    the correlation of both with the buffer, and the bottom-plate switches of the banks (wRC 0.0011
    at 1 MHz). Every other pair of
    blocks shares no device. The Ladder's ro and rcm are noiseless here, because their noise is
    inside the measured densities.
    """
    z = ladder_model.to_out(ladder, freq)
    h_buffer = ladder_model.buffer_response(ladder, freq)
    power = densities.power_at(freq)

    gm1_diff = np.abs(z[:, CP] - z[:, CN]) ** 2
    gm1_cm = np.abs(z[:, CP] + z[:, CN]) ** 2
    gm2_diff = np.abs(z[:, N2] - z[:, N1]) ** 2
    gm2_cm = np.abs(z[:, N2] + z[:, N1]) ** 2

    return {
        "gm1_diff": gm1_diff * power["gm1_diff"],
        "gm1_cm": gm1_cm * power["gm1_cm"],
        "gm2_diff": gm2_diff * power["gm2_diff"],
        "gm2_cm": gm2_cm * power["gm2_cm"],
        "cmr": gm2_cm * power["cmr"],
        "sense": gm1_diff * power["sense"],
        "source": np.abs(z[:, N1]) ** 2 * power["source"],
        "load": np.abs(z[:, N2]) ** 2 * power["load"],
        "buffer": np.abs(h_buffer) ** 2 * power["buffer"],
    }


def band(low=BAND[0], high=BAND[1], points_per_decade=POINTS_PER_DECADE):
    count = int(round(math.log10(high / low) * points_per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def spectrum(ladder, densities, freq):
    """Output noise at out per root hertz."""
    return np.sqrt(sum(contributions(ladder, densities, freq).values()))


def integrated(ladder, densities, low=BAND[0], high=BAND[1]):
    """RMS output noise in volts between low and high, and each block's share of it in volts."""
    freq = band(low, high)
    shares = {name: measure.integrated_noise(freq, np.sqrt(power), low, high)
              for name, power in contributions(ladder, densities, freq).items()}
    return measure.integrated_noise(freq, spectrum(ladder, densities, freq), low, high), shares


def model_noise_uv(ladder, densities):
    """RMS output noise from 1 kHz to 1 MHz, in microvolts."""
    total, _ = integrated(ladder, densities)
    return total * 1e6
