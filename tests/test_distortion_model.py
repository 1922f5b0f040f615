import math
from dataclasses import replace

import numpy as np
import pytest

from benches import block_hd3, runner
from model import distortion
from model import ladder as ladder_model
from model.distortion import Coefficients, Cubic, Stage

LADDER = ladder_model.Ladder()
GM = LADDER.gm1


def linear(g1=GM):
    return Cubic(g1=g1, g3=0.0)


# SINGLE TRANSCONDUCTOR INTO A RESISTOR

@pytest.mark.parametrize("g3", [-2e-5, 3e-5])
def test_cubic_into_resistor(g3):
    g1, resistance, peak = 25e-6, 40e3, 0.2
    stage = Stage(Cubic(g1=g1, g3=g3), peak, outp=0)
    ratio = distortion.hd3(g1 * peak * resistance, [resistance], [resistance], [stage])
    assert ratio == pytest.approx(abs(g3 * peak ** 2 / 4) / abs(g1 + 3 * g3 * peak ** 2 / 4), rel=1e-12)


def test_outn_takes_the_opposite_current():
    # with opposite transfers from outp and outn the two halves add
    stage = Stage(Cubic(g1=1e-5, g3=-1e-5), 0.1, outp=0, outn=1)
    single = distortion.hd3(1.0, [1e4, 0.0], [1e4, 0.0], [stage])
    split = distortion.hd3(1.0, [1e4, -1e4], [1e4, -1e4], [stage])
    assert split == pytest.approx(2 * single, rel=1e-3)


# LADDER AGAINST A TRANSIENT OF THE SAME NETWORK

def simulated_hd3(ladder, coefficients, frequency, peak, settle=12, periods=4, steps=400):
    """Fourth-order Runge-Kutta on the node equations with cubic transconductors, out at n2."""
    g_source = 1 / (ladder.rs + ladder.r_source)
    g_load = 1 / (ladder.rl + ladder.r_vcm)
    capacitance = np.array([ladder.c1, ladder.c2, ladder.cg, ladder.cg])
    omega = 2 * math.pi * frequency

    def cubic(stage, v):
        return stage.g1 * v + stage.g3.real * v ** 3

    def slope(t, v):
        i1 = cubic(coefficients.gm1, v[0] - v[1])
        i2 = cubic(coefficients.gm2, v[2] - v[3])
        current = np.array([g_source * (peak * math.cos(omega * t) - v[0]) - i2,
                            -g_load * v[1] + i2,
                            i1,
                            -i1])
        return current / capacitance

    step = 1 / (frequency * steps)
    v = np.zeros(4)
    out = []
    for k in range((settle + periods) * steps):
        t = k * step
        a = slope(t, v)
        b = slope(t + step / 2, v + step / 2 * a)
        c = slope(t + step / 2, v + step / 2 * b)
        d = slope(t + step, v + step * c)
        v = v + step / 6 * (a + 2 * b + 2 * c + d)
        if k >= settle * steps - 1:
            out.append(v[1])
    spectrum = np.fft.rfft(np.array(out[:periods * steps]))
    return 20 * math.log10(abs(spectrum[3 * periods]) / abs(spectrum[periods]))


@pytest.mark.parametrize("g3_1, g3_2, frequency", [
    (-0.03, 0.0, 300e3),
    (0.0, -0.03, 300e3),
    (-0.03, 0.02, 500e3),
    (0.02, 0.03, 200e3),
])
def test_ladder_against_transient(g3_1, g3_2, frequency):
    # g3 in units of g1 per volt squared, small enough that the cubic of the harmonics is negligible
    ladder = replace(LADDER, gm2=1.2 * GM, cg=1.2 * LADDER.cg)
    coefficients = Coefficients(gm1=Cubic(g1=ladder.gm1, g3=g3_1 * ladder.gm1),
                                gm2=Cubic(g1=ladder.gm2, g3=g3_2 * ladder.gm2))
    peak = 0.2
    model = distortion.model_hd3_dbc(ladder, coefficients, frequency, peak)
    assert model == pytest.approx(simulated_hd3(ladder, coefficients, frequency, peak), abs=0.02)


def test_hd3_rises_with_the_square_of_the_input():
    coefficients = Coefficients(gm1=Cubic(g1=GM, g3=-1e-5), gm2=Cubic(g1=GM, g3=-2e-5))
    low = distortion.model_hd3_dbc(LADDER, coefficients, peak=0.05)
    high = distortion.model_hd3_dbc(LADDER, coefficients, peak=0.10)
    assert high - low == pytest.approx(20 * math.log10(4), abs=0.01)


def test_linear_transconductors_give_no_harmonic():
    with pytest.raises(ValueError):
        distortion.model_hd3_dbc(LADDER, Coefficients(gm1=linear(), gm2=linear()))


# BAD INPUT

@pytest.mark.parametrize("g1, g3", [(0.0, 1e-5), (-25e-6, 1e-5), (float("nan"), 1e-5), (25e-6, float("inf")),
                                    (25e-6, complex(0, float("nan")))])
def test_garbled_cubic_fails(g1, g3):
    with pytest.raises(ValueError):
        Cubic(g1=g1, g3=g3)


def test_missing_transconductor_fails():
    with pytest.raises(TypeError):
        Coefficients(gm1=linear(), gm2=None)
    with pytest.raises(TypeError):
        Coefficients(gm1=linear())


@pytest.mark.parametrize("frequency, peak", [(200e3, -0.1), (200e3, 0.0), (-200e3, 0.1), (float("nan"), 0.1)])
def test_bad_tone_fails(frequency, peak):
    coefficients = Coefficients(gm1=Cubic(g1=GM, g3=-1e-5), gm2=Cubic(g1=GM, g3=-1e-5))
    with pytest.raises(ValueError):
        distortion.model_hd3_dbc(LADDER, coefficients, frequency, peak)


# BENCH

def waveform(g1, g3, peak=0.05, frequency=200e3, delay=0.0):
    """Drive and current as the bench writes them, on an uneven time grid."""
    period = 1 / frequency
    rng = np.random.default_rng(1)
    time = np.cumsum(rng.uniform(2e-9, 6e-9, 8000))
    time = time[time < 6 * period]
    drive = peak * np.sin(2 * np.pi * frequency * time)
    late = peak * np.sin(2 * np.pi * frequency * (time - delay))
    return time, drive, g1 * late + g3 * late ** 3


@pytest.mark.parametrize("g1, g3", [(25e-6, -3e-5), (20e-6, 4e-5)])
def test_bench_reads_the_cubic(g1, g3):
    time, drive, current = waveform(g1, g3)
    found = block_hd3.cubic(block_hd3.phasors(time, drive, 200e3), block_hd3.phasors(time, current, 200e3))
    assert found.g1 == pytest.approx(g1, rel=1e-4)
    assert found.g3.real == pytest.approx(g3, rel=1e-3)
    assert abs(found.g3.imag) < 1e-3 * abs(g3)


def test_bench_reads_the_phase_of_the_harmonic():
    # a delay of the output turns the fundamental by w t and the harmonic by 3 w t
    delay = 20e-9
    time, drive, current = waveform(25e-6, -3e-5, delay=delay)
    found = block_hd3.cubic(block_hd3.phasors(time, drive, 200e3), block_hd3.phasors(time, current, 200e3),
                            lag_limit=0.1)
    turn = 3 * 2 * math.pi * 200e3 * delay
    assert np.angle(found.g3 / -3e-5) == pytest.approx(-turn, abs=1e-3)


def test_bench_refuses_a_short_waveform():
    time, drive, _ = waveform(25e-6, -3e-5)
    short = time < 3e-6
    with pytest.raises(ValueError):
        block_hd3.phasors(time[short], drive[short], 200e3)


def test_bench_refuses_garbled_waveforms():
    time, drive, current = waveform(25e-6, -3e-5)
    current[100] = float("nan")
    with pytest.raises(ValueError):
        block_hd3.phasors(time, current, 200e3)
    with pytest.raises(ValueError):
        block_hd3.cubic(block_hd3.phasors(time, drive + 0.01 * drive ** 3 / 0.05 ** 2, 200e3),
                        block_hd3.phasors(time, drive, 200e3))


def test_bench_decks_drive_each_transconductor():
    gm1 = block_hd3.deck("gm1")
    assert "En1 n1_x vcm drive 0 0.5" in gm1 and "En2 n2_x vcm drive 0 -0.5" in gm1
    assert "0.5*(i(Vcp) - i(Vcn))" in gm1
    gm2 = block_hd3.deck("gm2", range_pin=1)
    assert "Ecp cp_x vcm drive 0 0.5" in gm2 and "0.5*(i(Vn2) - i(Vn1))" in gm2
    assert "Vrange range 0 {vdd*1}" in gm2


def test_measure_without_a_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(runner, "run_block", lambda name, body, **_: "")
    with pytest.raises(runner.SimulationError):
        block_hd3.measure()
