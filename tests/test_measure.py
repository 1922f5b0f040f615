import math

import numpy as np
import pytest

from model import measure


def butterworth(fc, low=1e3, high=1e7, points=2001):
    freq = np.logspace(math.log10(low), math.log10(high), points)
    return freq, measure.butterworth_db(freq, fc)


# CUTOFF

def test_cutoff_of_butterworth():
    freq, gain = butterworth(1.0e6)
    assert measure.cutoff(freq, gain - 6.02) == pytest.approx(1.0e6, rel=1e-3)


def test_cutoff_reads_from_first_point():
    freq, gain = butterworth(2.5e5)
    gain = gain - 9.0
    assert measure.cutoff(freq, gain) == pytest.approx(2.5e5, rel=1e-3)


@pytest.mark.parametrize("freq, gain", [
    ([1e3, 1e4, 1e5], [0.0, 0.0, float("nan")]),
    ([1e3, 1e4], [0.0, 0.0, -10.0]),
    ([1e5, 1e4, 1e3], [0.0, -5.0, -10.0]),
    ([], []),
    ([1e3, 1e4, 1e5], [0.0, -1.0, -2.0]),
])
def test_cutoff_refuses_bad_data(freq, gain):
    with pytest.raises(ValueError):
        measure.cutoff(freq, gain)


# CUTOFF FROM TONES

def test_tone_cutoff_of_butterworth():
    tones = 0.88e6 * np.array([0.92, 0.96, 1.00, 1.04])
    gain = measure.butterworth_db(tones, 0.9e6)
    assert measure.tone_cutoff(tones, gain) == pytest.approx(0.9e6, rel=2e-3)


@pytest.mark.parametrize("fc", [0.45e6, 1.8e6])
def test_tone_cutoff_needs_tones_on_both_sides(fc):
    tones = 0.9e6 * np.array([0.92, 0.96, 1.00, 1.04])
    with pytest.raises(ValueError):
        measure.tone_cutoff(tones, measure.butterworth_db(tones, fc))


def test_tone_cutoff_takes_the_first_fall():
    tones = np.array([1.0e5, 2.0e5, 3.0e5, 4.0e5])
    assert measure.tone_cutoff(tones, [-1.0, -5.02, -1.0, -6.0]) == pytest.approx(
        math.exp(math.log(1e5) + 0.5 * math.log(2.0)))


@pytest.mark.parametrize("freq, gain", [
    ([1e5, 2e5], [-1.0, float("nan")]),
    ([2e5, 1e5], [-1.0, -5.0]),
    ([1e5, 2e5, 3e5], [-1.0, -5.0]),
])
def test_tone_cutoff_refuses_bad_data(freq, gain):
    with pytest.raises(ValueError):
        measure.tone_cutoff(freq, gain)


# PEAKING AND SHAPE

def test_monotonic_response_has_no_peaking():
    freq, gain = butterworth(1.0e6)
    assert measure.peaking(freq, gain - 6.02) == 0.0


def test_peaking_of_a_bump():
    freq, gain = butterworth(1.0e6)
    bump = 0.4 * np.exp(-np.log(freq / 3e4) ** 2 / 0.05)
    assert measure.peaking(freq, gain + bump) == pytest.approx(0.4, abs=0.01)


def test_shape_error_of_ideal_is_zero():
    freq, gain = butterworth(1.2e6)
    assert measure.shape_error(freq, gain - 6.02) < 1e-3


def test_shape_error_of_a_gain_step():
    freq, gain = butterworth(1.0e6)
    gain = gain + np.where((freq > 1e5) & (freq < 3e5), -0.5, 0.0)
    assert measure.shape_error(freq, gain) == pytest.approx(0.5, abs=0.02)


def test_shape_error_needs_the_band():
    freq, gain = butterworth(1.0e6, low=2e4)
    with pytest.raises(ValueError):
        measure.shape_error(freq, gain)


# TRIM SPAN AND STEPS

def test_span_and_steps_of_a_known_table():
    fc = 1.3e6 / (1 + 0.029 * np.arange(32))
    up, down, steps = measure.trim_span(fc)
    assert up == pytest.approx(31.9, abs=0.05)
    assert down == pytest.approx(30.5, abs=0.1)
    assert steps.size == 31
    assert steps[0] == pytest.approx(2.818, abs=0.005)
    assert np.all(steps > 0)


@pytest.mark.parametrize("worst", [0, 30])
def test_worst_step_in_either_place(worst):
    fc = 1.3e6 * 0.98 ** np.arange(32)
    fc[worst + 1:] *= 0.97
    _, _, steps = measure.trim_span(fc)
    assert int(np.argmax(steps)) == worst
    assert np.max(steps) == pytest.approx(100 * (1 - 0.98 * 0.97), abs=1e-6)


def test_rising_step_is_negative():
    fc = 1.3e6 * 0.98 ** np.arange(32)
    fc[20:] *= 1.05
    _, _, steps = measure.trim_span(fc)
    assert steps[19] < 0


@pytest.mark.parametrize("fc", [[1e6] * 5, [1e6] * 31 + [float("nan")], [1e6] * 31 + [0.0]])
def test_span_refuses_bad_table(fc):
    with pytest.raises(ValueError):
        measure.trim_span(fc)


# TONES

def sampled(amplitudes, base, periods=6, points=20000):
    time = np.linspace(0, periods / base, points)
    value = 0.9 + sum(a * np.sin(2 * np.pi * base * h * time + 0.3 * h) for h, a in amplitudes.items())
    return time, value


@pytest.mark.parametrize("sign", [1, -1])
def test_thd_of_one_percent_hd3(sign):
    time, value = sampled({1: 0.1, 3: sign * 0.001}, 2e5)
    assert measure.thd_db(time, value, 2e5) == pytest.approx(-40.0, abs=0.05)


def test_thd_sums_harmonics():
    time, value = sampled({1: 0.1, 2: 0.001, 3: 0.001}, 2e5)
    assert measure.thd_db(time, value, 2e5) == pytest.approx(-36.99, abs=0.05)


def test_thd_needs_whole_periods():
    time, value = sampled({1: 0.1}, 2e5, periods=2)
    with pytest.raises(ValueError):
        measure.thd_db(time, value, 2e5, periods=4)


def test_tone_ratio_both_ways():
    time = np.linspace(0, 20e-6, 200001)
    value = 0.05 * np.sin(2 * np.pi * 2e5 * time) + 0.0005 * np.sin(2 * np.pi * 6e6 * time)
    assert measure.tone_ratio_db(time, value, 2e5, 6e6) == pytest.approx(40.0, abs=0.05)
    assert measure.tone_ratio_db(time, value, 6e6, 2e5) == pytest.approx(-40.0, abs=0.05)


# NOISE

def test_flat_noise():
    freq = np.logspace(3, 6, 301)
    assert measure.integrated_noise(freq, np.full(freq.size, 10e-9)) == pytest.approx(
        10e-9 * math.sqrt(999e3), rel=1e-3)


def test_noise_band_is_required():
    freq = np.logspace(3, 5, 201)
    with pytest.raises(ValueError):
        measure.integrated_noise(freq, np.full(freq.size, 10e-9))


# SETTLING

def kick(tau=10e-9, step=-0.1, start=2e-6, stop=4e-6, dt=0.2e-9):
    """A step of size step at start that decays as exp(-t/tau) back to 0.9 V."""
    time = np.arange(1.5e-6, stop, dt)
    after = np.clip(time - start, 0, None)
    shape = np.exp(-after / tau)
    return time, 0.9 + np.where(time >= start, step * shape, 0.0)


def test_settling_of_an_exponential():
    # |0.1 exp(-t/tau)| falls to 1 mV at tau ln(100)
    time, value = kick(tau=10e-9, step=-0.1)
    settle, final, above, below = measure.settling(time, value, start=2e-6, band=1e-3, final_window=0.2e-6)
    assert settle == pytest.approx(10e-9 * math.log(100), abs=0.3e-9)
    assert final == pytest.approx(0.9, abs=1e-9)
    assert below == pytest.approx(-0.1, abs=1e-6)
    assert above == pytest.approx(0.0, abs=1e-9)


def test_settling_keeps_the_sign_of_each_excursion():
    time, value = kick(tau=10e-9, step=+0.05)
    _, _, above, below = measure.settling(time, value, start=2e-6, band=1e-3, final_window=0.2e-6)
    assert above == pytest.approx(0.05, abs=1e-6)
    assert below == pytest.approx(0.0, abs=1e-9)


def test_settling_waits_for_the_last_excursion():
    # a 2 mV bump from 500 to 510 ns after the kick leaves the band again after the first entry
    time, value = kick(tau=10e-9, step=-0.1)
    value[(time >= 2.5e-6) & (time < 2.51e-6)] += 0.002
    settle, _, above, _ = measure.settling(time, value, start=2e-6, band=1e-3, final_window=0.2e-6)
    assert settle == pytest.approx(510e-9, abs=0.3e-9)
    assert above == pytest.approx(0.002, abs=1e-6)


def test_settling_of_a_waveform_already_inside_the_band_is_zero():
    time, value = kick(step=0.0005)
    assert measure.settling(time, value, start=2e-6, band=1e-3, final_window=0.2e-6)[0] == 0.0


def test_settling_refuses_a_waveform_that_never_settles():
    time, value = kick(tau=1e-6, step=-0.1)
    with pytest.raises(ValueError):
        measure.settling(time, value, start=2e-6, band=1e-3, final_window=0.2e-6)


@pytest.mark.parametrize("start, band", [(1e-6, 1e-3), (3.9e-6, 1e-3), (2e-6, 0.0)])
def test_settling_refuses_bad_arguments(start, band):
    time, value = kick()
    with pytest.raises(ValueError):
        measure.settling(time, value, start=start, band=band, final_window=0.2e-6)


def test_settling_refuses_garbled_data():
    time, value = kick()
    value[100] = np.nan
    with pytest.raises(ValueError):
        measure.settling(time, value, start=2e-6, band=1e-3, final_window=0.2e-6)


# LINEAR RANGE

def clipped(low, high, gain=-0.5, centre=0.9, points=1201):
    """A transfer with gain `gain` around centre that goes flat at centre+low and centre+high of input."""
    vin = np.linspace(centre - 0.9, centre + 0.9, points)
    vout = 0.9 + gain * (np.clip(vin, centre + low, centre + high) - centre)
    return vin, vout


def test_linear_range_of_a_clipped_line():
    # Flat beyond the knees, so the error grows as |gain| (v - knee): 1 mV at 2 mV past each knee.
    low, high = measure.linear_range(*clipped(-0.4, 0.3), 0.9)
    assert low == pytest.approx(-0.402, abs=0.5e-3)
    assert high == pytest.approx(0.302, abs=0.5e-3)


@pytest.mark.parametrize("knees", [(-0.2, 0.5), (-0.5, 0.2)])
def test_linear_range_keeps_each_side(knees):
    low, high = measure.linear_range(*clipped(*knees), 0.9)
    assert low == pytest.approx(knees[0] - 0.002, abs=0.5e-3)
    assert high == pytest.approx(knees[1] + 0.002, abs=0.5e-3)


def test_linear_range_of_a_falling_sweep():
    vin, vout = clipped(-0.4, 0.3)
    assert measure.linear_range(vin[::-1], vout[::-1], 0.9) == pytest.approx(measure.linear_range(vin, vout, 0.9))


def test_linear_range_scales_with_the_band():
    low, high = measure.linear_range(*clipped(-0.4, 0.3), 0.9, band=2e-3)
    assert high == pytest.approx(0.304, abs=0.5e-3)


def test_linear_range_of_a_curve():
    # vout = v - a v^3 leaves the tangent by 1 mV where a |v|^3 = 1 mV.
    vin = np.linspace(-0.8, 0.8, 1601)
    vout = vin - 0.1 * vin ** 3
    low, high = measure.linear_range(vin, vout, 0.0)
    assert high == pytest.approx(0.01 ** (1 / 3) * 1.0, rel=0.02)
    assert low == pytest.approx(-high, rel=1e-6)


def test_linear_range_refuses_a_line_that_never_leaves_the_band():
    vin = np.linspace(0.0, 1.8, 1801)
    with pytest.raises(ValueError, match="end of the sweep"):
        measure.linear_range(vin, 0.5 * vin, 0.9)


@pytest.mark.parametrize("centre", [0.0, 1.8, 2.5])
def test_linear_range_needs_samples_around_the_centre(centre):
    with pytest.raises(ValueError):
        measure.linear_range(*clipped(-0.4, 0.3), centre)


def test_linear_range_refuses_garbled_data():
    vin, vout = clipped(-0.4, 0.3)
    bad = vout.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        measure.linear_range(vin, bad, 0.9)
    with pytest.raises(ValueError):
        measure.linear_range(vin[:-1], vout, 0.9)
    shuffled = vin.copy()
    shuffled[[10, 11]] = shuffled[[11, 10]]
    with pytest.raises(ValueError):
        measure.linear_range(shuffled, vout, 0.9)


# SETTLING TO A GIVEN VALUE

def recovery(tau=2e-6, step=0.05, start=1e-6, stop=40e-6, points=4001):
    time = np.linspace(0.0, stop, points)
    value = 0.9 + np.where(time < start, step, step * np.exp(-(time - start) / tau))
    return time, value


def test_settling_to_of_an_exponential():
    # 50 mV decaying with 2 us reaches 1 mV after 2 us ln 50.
    time, value = recovery()
    settle = measure.settling_to(time, value, 1e-6, time[-1], 0.9, 1e-3)
    assert settle == pytest.approx(2e-6 * math.log(50), rel=0.01)


@pytest.mark.parametrize("step", [0.05, -0.05])
def test_settling_to_either_side(step):
    time, value = recovery(step=step)
    assert measure.settling_to(time, value, 1e-6, time[-1], 0.9, 1e-3) == pytest.approx(2e-6 * math.log(50), rel=0.01)


def test_settling_to_waits_for_the_last_excursion():
    time, value = recovery()
    late = (time > 30e-6) & (time < 31e-6)
    value = value.copy()
    value[late] += 5e-3
    assert measure.settling_to(time, value, 1e-6, time[-1], 0.9, 1e-3) == pytest.approx(30e-6, abs=0.02e-6)


def test_settling_to_counts_from_its_start():
    time, value = recovery()
    assert measure.settling_to(time, value, 0.5e-6, time[-1], 0.9, 1e-3) == pytest.approx(
        0.5e-6 + 2e-6 * math.log(50), rel=0.01)


def test_settling_to_refuses_a_waveform_outside_the_band_at_its_end():
    time, value = recovery(tau=20e-6)
    with pytest.raises(ValueError, match="outside the band"):
        measure.settling_to(time, value, 1e-6, time[-1], 0.9, 1e-3)


@pytest.mark.parametrize("start, stop, band", [(30e-6, 20e-6, 1e-3), (-1e-6, 20e-6, 1e-3), (1e-6, 50e-6, 1e-3),
                                               (1e-6, 20e-6, 0.0), (1e-6, 20e-6, -1e-3)])
def test_settling_to_refuses_bad_arguments(start, stop, band):
    time, value = recovery()
    with pytest.raises(ValueError):
        measure.settling_to(time, value, start, stop, 0.9, band)


def test_settling_to_refuses_garbled_data():
    time, value = recovery()
    bad = value.copy()
    bad[50] = np.inf
    with pytest.raises(ValueError):
        measure.settling_to(time, bad, 1e-6, time[-1], 0.9, 1e-3)
    with pytest.raises(ValueError):
        measure.settling_to(time, value, 1e-6, time[-1], float("nan"), 1e-3)
