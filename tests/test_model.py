import math
from dataclasses import replace

import numpy as np
import pytest

from benches import blocks
from model import ladder as ladder_model
from model import population
from model import trim

IDEAL = ladder_model.Ladder(r_source=0.0, r_vcm=0.0)


# LADDER

def test_ideal_ladder_is_butterworth_at_twice_cutoff():
    fc = ladder_model.cutoff(IDEAL)
    assert fc == pytest.approx(1e6, rel=1e-4)
    drop = ladder_model.gain_db(IDEAL, [2 * fc])[0] - ladder_model.gain_db(IDEAL, [1.0])[0]
    assert drop == pytest.approx(-10 * math.log10(1 + 2 ** 6), abs=0.01)


def test_ideal_ladder_halves_at_dc():
    assert ladder_model.gain_db(IDEAL, [1.0])[0] == pytest.approx(20 * math.log10(0.5), abs=1e-6)


def inductance(ladder, freq):
    """n1 to n2 of the gyrator alone, with n2 grounded: the impedance seen at n1 over s."""
    y = ladder_model.admittance(ladder, [freq])[0]
    keep = [ladder_model.N1, ladder_model.CP, ladder_model.CN]
    z = np.linalg.inv(y[np.ix_(keep, keep)])[0, 0]
    return z / (2j * math.pi * freq)


@pytest.mark.parametrize("gm1, gm2", [(20e-6, 30e-6), (30e-6, 20e-6)])
def test_lossless_gyrator_inductance(gm1, gm2):
    core = ladder_model.Ladder(rs=math.inf, rl=math.inf, c1=0.0, c2=0.0, cg=16e-12, gm1=gm1, gm2=gm2)
    floating = core.cg / 2                      # cp to cn, the two banks in series
    for freq in (1e5, 1e6):
        value = inductance(core, freq)
        assert value.real == pytest.approx(floating / (gm1 * gm2), rel=1e-9)
        assert abs(value.imag) < 1e-9 * value.real


def test_lossy_gyrator_has_a_series_resistance():
    core = ladder_model.Ladder(rs=math.inf, rl=math.inf, c1=0.0, c2=0.0, ro1=10e6)
    loss = inductance(core, 1e6).imag
    assert loss < 0                             # z = s L + R, so z / s has a negative imaginary part


def test_excess_phase_raises_peaking():
    delay = math.radians(2.0) / (2 * math.pi * 1e6)
    freq = ladder_model.sweep()
    flat = ladder_model.gain_db(IDEAL, freq)
    late = ladder_model.gain_db(replace(IDEAL, delay1=delay, delay2=delay), freq)
    assert late.max() - late[0] > flat.max() - flat[0] + 0.05


def test_scaling_moves_the_cutoff_inversely():
    assert ladder_model.cutoff(IDEAL.scaled(1.25)) == pytest.approx(0.8e6, rel=1e-4)


# BLOCKS

def fake_blocks(tone=1e6, fixed_ff=200.0):
    """Banks that follow the trim's own step, with the ideal ladder at code 11."""
    units = [trim.bank_units(code) for code in blocks.CODES]
    c = 1 / (2 * math.pi * tone * 40e3)
    fixed = fixed_ff * 1e-15
    scale = lambda total: [(total - fixed) * u / units[trim.DEFAULT_CODE] for u in units]  # noqa: E731
    return blocks.Blocks(
        tone=tone, gm1=25e-6, gm2=25e-6, lag1=0.0, lag2=0.0, ro1=math.inf, ro2=math.inf, rcm=math.inf,
        rs=40e3, rl=40e3, buffer_lag=1e-9,
        fixed={node: fixed for node in blocks.BANKS}, bridge=0.0,
        banks={"n1": scale(c), "n2": scale(c), "cp": scale(4 * c), "cn": scale(4 * c)},
    )


def test_blocks_ladder_puts_bank_and_fixed_together():
    ladder = fake_blocks().ladder(trim.DEFAULT_CODE)
    assert ladder.c1 == pytest.approx(1 / (2 * math.pi * 1e6 * 40e3), rel=1e-9)
    assert ladder.gm1 == 25e-6 and ladder.rs == 40e3


def test_blocks_ladder_code_moves_the_cutoff_down():
    nominal = fake_blocks()
    low, high = (ladder_model.cutoff(nominal.ladder(code)) for code in (0, 31))
    assert low > 1.25e6 and high < 0.75e6


@pytest.mark.parametrize("code", [-1, 32, 11.5])
def test_blocks_ladder_refuses_a_code(code):
    with pytest.raises(ValueError):
        fake_blocks().ladder(code)


def test_transconductance_lag_sign():
    magnitude, lag = blocks.transconductance(1.0, -0.01, "gm")
    assert magnitude == pytest.approx(math.hypot(1.0, 0.01)) and lag == pytest.approx(0.01, rel=1e-3)
    assert blocks.transconductance(1.0, 0.01, "gm")[1] < 0


def test_transconductance_of_wrong_sign_fails():
    with pytest.raises(blocks.runner.SimulationError):
        blocks.transconductance(-25e-6, 0.0, "gm")


# POPULATION

def test_population_is_seeded_and_spread():
    first, again = population.draw(0, parts=200), population.draw(0, parts=200)
    assert first == again
    common = np.array([math.sqrt(part.gm1 * part.gm2) for part in first])
    assert common.std() == pytest.approx(population.SIGMA[0]["gm_mean"], rel=0.25)


def test_nominal_part_is_the_nominal_ladder():
    nominal = fake_blocks()
    assert population.ladder(nominal, population.Part(), 7) == nominal.ladder(7)


@pytest.mark.parametrize("reading, expected", [(-9.124, -9.12), (-9.126, -9.13), (-6.004, -6.0)])
def test_tester_reading_rounds_to_its_resolution(reading, expected):
    assert population.tester_reading(reading) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("gm_scale", [0.85, 1.0, 1.2])
def test_trim_part_lands_near_the_tone(gm_scale):
    part = population.Part(gm1=gm_scale, gm2=gm_scale)
    code, error = population.trim_part(fake_blocks(), part, 0)
    assert abs(error) < 0.02
    assert (code > trim.DEFAULT_CODE) == (gm_scale > 1.05)


def test_untrimmed_error_follows_gm():
    nominal = fake_blocks()
    slow = population.untrimmed_error(nominal, population.Part(gm1=0.9, gm2=0.9), 0)
    fast = population.untrimmed_error(nominal, population.Part(gm1=1.1, gm2=1.1), 0)
    assert slow < -0.1 and fast > 0.1
