"""Figures taken from simulated responses and waveforms."""
import numpy as np

CUTOFF_DROP_DB = 3.01


def _checked(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ValueError("need two equal one-dimensional arrays of at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("the data hold a NaN or an infinity")
    if np.any(np.diff(x) <= 0):
        raise ValueError("the abscissa must rise strictly")
    return x, y


def _first_fall(freq, gain_db, level):
    """Frequency where the gain first falls below level, interpolated in log frequency."""
    below = np.nonzero(gain_db < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"the response does not fall below {level:.3f} dB after its first point")
    k = below[0]
    share = (gain_db[k - 1] - level) / (gain_db[k - 1] - gain_db[k])
    return float(np.exp(np.log(freq[k - 1]) + share * np.log(freq[k] / freq[k - 1])))


def cutoff(freq, gain_db, drop_db=CUTOFF_DROP_DB):
    """Frequency where the gain first falls drop_db below its value at the first point."""
    freq, gain_db = _checked(freq, gain_db)
    return _first_fall(freq, gain_db, gain_db[0] - drop_db)


def tone_cutoff(freq, gain_db, drop_db=CUTOFF_DROP_DB):
    """Cutoff from tones around it, each gain relative to a tone far down in the passband.

    The first tone must lie above the cutoff level and the last below it, so the crossing falls between two tones.
    """
    freq, gain_db = _checked(freq, gain_db)
    if not gain_db[0] >= -drop_db > gain_db[-1]:
        raise ValueError("the tones do not bracket the cutoff")
    return _first_fall(freq, gain_db, -drop_db)


def peaking(freq, gain_db):
    """Largest gain less the gain at the first point, so a monotonic fall gives exactly 0."""
    freq, gain_db = _checked(freq, gain_db)
    return float(np.max(gain_db) - gain_db[0])


def butterworth_db(freq, fc, order=3):
    freq = np.asarray(freq, dtype=float)
    return -10.0 * np.log10(1.0 + (freq / fc) ** (2 * order))


def shape_error(freq, gain_db, low=1e4, high=2e6, order=3):
    """Largest distance from the ideal Butterworth response at the measured cutoff."""
    freq, gain_db = _checked(freq, gain_db)
    if freq[0] > low or freq[-1] < high:
        raise ValueError(f"the sweep must cover {low:g} to {high:g} Hz")
    fc = cutoff(freq, gain_db)
    band = (freq >= low) & (freq <= high)
    error = (gain_db[band] - gain_db[0]) - butterworth_db(freq[band], fc, order)
    return float(np.max(np.abs(error)))


def trim_span(fc_by_code, default_code=11):
    """Span up to code 0, span down to the last code and every step, in percent."""
    fc = np.asarray(fc_by_code, dtype=float)
    if fc.ndim != 1 or fc.size <= default_code or not np.all(np.isfinite(fc)) or np.any(fc <= 0):
        raise ValueError("need a positive cutoff for every code")
    span_up = (fc[0] / fc[default_code] - 1.0) * 100.0
    span_down = (1.0 - fc[-1] / fc[default_code]) * 100.0
    steps = (1.0 - fc[1:] / fc[:-1]) * 100.0
    return float(span_up), float(span_down), steps


def _uniform_window(time, value, period, periods, points_per_period):
    time, value = _checked(time, value)
    stop = time[-1]
    start = stop - periods * period
    if start < time[0]:
        raise ValueError("the waveform is shorter than the analysis window")
    count = periods * points_per_period
    grid = start + np.arange(count) * (period / points_per_period)
    return np.interp(grid, time, value)


def tone_amplitudes(time, value, period, periods, harmonics, points_per_period=512):
    """Amplitude at each multiple of 1/period, from whole periods at the end of a waveform."""
    samples = _uniform_window(time, value, period, periods, points_per_period)
    spectrum = np.fft.rfft(samples - np.mean(samples)) * 2.0 / samples.size
    bins = [int(h) * periods for h in harmonics]
    if max(bins) >= spectrum.size:
        raise ValueError("a harmonic lies above the sampled band")
    return np.abs(spectrum[bins])


def thd_db(time, value, frequency, periods=4, harmonics=7):
    """Total harmonic distortion in dBc, from harmonics 2 to the given order."""
    amplitude = tone_amplitudes(time, value, 1.0 / frequency, periods, range(1, harmonics + 1))
    if amplitude[0] <= 0:
        raise ValueError("no fundamental in the waveform")
    return float(10.0 * np.log10(np.sum(amplitude[1:] ** 2) / amplitude[0] ** 2))


def tone_ratio_db(time, value, wanted, unwanted, periods=2):
    """Level of the unwanted tone below the wanted one, in dB (positive when below)."""
    base = np.gcd(int(round(wanted)), int(round(unwanted)))
    if base <= 0:
        raise ValueError("tones must be whole hertz")
    amplitude = tone_amplitudes(time, value, 1.0 / base, periods,
                                [round(wanted / base), round(unwanted / base)],
                                points_per_period=max(512, 8 * round(unwanted / base)))
    if amplitude[0] <= 0:
        raise ValueError("no wanted tone in the waveform")
    return float(20.0 * np.log10(amplitude[0] / amplitude[1]))


def integrated_noise(freq, density, low=1e3, high=1e6):
    """RMS of a noise density (per root hertz) between two frequencies, trapezoidal in frequency."""
    freq, density = _checked(freq, density)
    if freq[0] > low * 1.0001 or freq[-1] < high * 0.9999:
        raise ValueError(f"the spectrum must cover {low:g} to {high:g} Hz")
    band = (freq >= low * 0.9999) & (freq <= high * 1.0001)
    power = density[band] ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq[band]))))


def linear_range(vin, vout, centre, band=1e-3, fit=10e-3):
    """Input range around centre over which vout stays within band of the tangent at centre.

    The tangent is the straight line fitted by least squares to the samples within fit of centre, so it passes
    through the curve at centre with the small-signal slope there and averages out the solver's noise. The range is
    the largest interval that contains centre in which every sample lies within band of the tangent, with each edge
    interpolated where the error crosses band. Returns the low and high edges as offsets from centre (low is
    negative). A sweep may run either way, but must be strictly monotonic and leave the band on both sides.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim == 1 and vin.size > 1 and vin[-1] < vin[0]:
        vin, vout = vin[::-1], vout[::-1]
    vin, vout = _checked(vin, vout)
    if band <= 0 or fit <= 0:
        raise ValueError("the band and the fit span must be positive")
    if not vin[0] + fit <= centre <= vin[-1] - fit:
        raise ValueError("the sweep must cover the fit span on both sides of the centre")

    near = np.abs(vin - centre) <= fit
    if np.count_nonzero(near) < 3:
        raise ValueError("fewer than three samples lie within the fit span of the centre")
    slope, intercept = np.polyfit(vin[near] - centre, vout[near], 1)
    error = np.abs(vout - (intercept + slope * (vin - centre)))

    start = int(np.argmin(np.abs(vin - centre)))
    if error[start] > band:
        raise ValueError("the sample nearest the centre lies outside the band")

    def edge(step):
        k = start
        while 0 <= k + step < vin.size:
            if error[k + step] > band:
                share = (band - error[k]) / (error[k + step] - error[k])
                return float(vin[k] + share * (vin[k + step] - vin[k]) - centre)
            k += step
        raise ValueError("the output stays within the band to the end of the sweep")

    return edge(-1), edge(1)


def settling(time, value, start, band, final_window):
    """Time from start to the last point outside final +/- band, with final the mean of the last final_window.

    Returns that time, the final value, and the largest excursions above and below the final value after start.
    """
    time, value = _checked(time, value)
    if not time[0] <= start < time[-1] - final_window:
        raise ValueError("start must lie in the waveform, ahead of the final window")
    if band <= 0:
        raise ValueError("the band must be positive")
    final = float(np.mean(value[time >= time[-1] - final_window]))
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if outside.size and time[outside[-1]] >= time[-1] - final_window:
        raise ValueError("the waveform has not settled within the band by the final window")
    settle = float(time[outside[-1]] - start) if outside.size else 0.0
    return settle, final, float(np.max(value[after]) - final), float(np.min(value[after]) - final)


def settling_to(time, value, start, stop, target, band):
    """Time from start until value last enters target +/- band and stays there up to stop.

    The crossing into the band is interpolated between samples. The value at stop must lie inside the band, so
    that a window too short to see the end of the settling raises instead of returning a short time.
    """
    time, value = _checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("start and stop must lie in the waveform, in that order")
    if band <= 0 or not np.isfinite(target):
        raise ValueError("the band must be positive and the target finite")
    if abs(np.interp(stop, time, value) - target) > band:
        raise ValueError("the waveform is outside the band at the end of its window")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    error = np.abs(np.interp(grid, time, value) - target)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    share = (error[k] - band) / (error[k] - error[k + 1])
    return float(grid[k] + share * (grid[k + 1] - grid[k]) - start)
