import math

import pytest

from model import ladder as ladder_model
from model import trim

REFERENCE = ladder_model.PRODUCTION


def part(fc_code0, ladder=REFERENCE, tone=trim.TONE):
    """Gain at the tone of a ladder whose code-0 cutoff is fc_code0, as the bench would read it."""
    base = ladder_model.tuned(ladder, tone)

    def read(code):
        fc = fc_code0 / trim.bank_units(code)
        return float(ladder_model.gain_db(base, [tone * tone / fc])[0])
    return read


def landed(fc_code0, code):
    return fc_code0 / trim.bank_units(code)


# MONOTONIC TABLE

@pytest.mark.parametrize("fc_code0", [1.0e6, 1.05e6, 1.2e6, 1.31e6, 1.5e6, 1.8e6])
def test_trim_lands_within_half_a_step(fc_code0):
    code, _ = trim.trim(part(fc_code0))
    assert abs(landed(fc_code0, code) / 1e6 - 1) <= 0.0145


def test_trim_reads_each_bit_once():
    seen = []
    read = part(1.3e6)
    code, readings = trim.trim(lambda k: seen.append(k) or read(k))
    assert seen[:5] == [16, 24, 12, 10, 11] or len(seen) <= 6
    assert set(seen) == set(readings)


def test_slow_part_stays_at_code_zero():
    code, _ = trim.trim(part(0.9e6))
    assert code == 0


def test_fast_part_takes_every_bit():
    code, _ = trim.trim(part(2.2e6))
    assert code == 31


def tie_part(code):
    """A part whose cutoffs at code and code + 1 lie equally far either side of the tone."""
    ratio = trim.bank_units(code) / trim.bank_units(code + 1)
    fc_code = 2 * trim.TONE / (1 + ratio)
    return fc_code * trim.bank_units(code)


def test_tie_keeps_the_final_code():
    code, _ = trim.trim(part(tie_part(11)))
    assert code == 11


@pytest.mark.parametrize("nudge, expected", [(1.002, 12), (0.998, 11)])
def test_near_tie_in_both_orders(nudge, expected):
    code, _ = trim.trim(part(tie_part(11) * nudge))
    assert code == expected


def test_gain_equal_to_threshold_keeps_the_bit():
    threshold = ladder_model.trim_threshold_db(REFERENCE)
    table = {k: threshold + (16 - k) * 0.1 for k in range(32)}
    code, _ = trim.trim(table.__getitem__)
    assert code == 16


# LOSSY LADDER

LOSSY = ladder_model.Ladder(ro1=2.4e6, ro2=2.4e6, rcm=1.0e6, r_source=0.0, r_vcm=0.0)


def test_lossy_ladder_has_the_review_loss():
    assert ladder_model.gain_db(LOSSY, [1e3])[0] == pytest.approx(-6.3, abs=0.02)


@pytest.mark.parametrize("fc_code0", [1.1e6, 1.25e6, 1.4e6])
def test_lossy_threshold_trims_a_lossy_ladder(fc_code0):
    code, _ = trim.trim(part(fc_code0, LOSSY), reference=LOSSY)
    assert abs(landed(fc_code0, code) / 1e6 - 1) <= 0.0145


def test_lossless_threshold_trims_a_lossy_ladder_high():
    errors = []
    for k in range(40):
        fc_code0 = 1.1e6 * 1.005 ** k
        code, _ = trim.trim(part(fc_code0, LOSSY), reference=ladder_model.Ladder(r_source=0.0, r_vcm=0.0))
        errors.append(landed(fc_code0, code) / 1e6 - 1)
    assert sum(errors) / len(errors) > 0.015


# 250 KHZ RANGE

def test_low_range_reference_cuts_off_at_its_tone():
    tone, reference = trim.RANGES[1]
    assert tone == 250e3
    assert ladder_model.cutoff(reference) == pytest.approx(tone, rel=0.01)
    assert ladder_model.cutoff(trim.RANGES[0][1]) == pytest.approx(4 * tone, rel=0.01)


def test_low_range_loses_more_at_dc():
    main = ladder_model.gain_db(trim.RANGES[0][1], [100.0])[0]
    low = ladder_model.gain_db(trim.RANGES[1][1], [100.0])[0]
    assert -6.1 < main < -6.02 and low < main - 0.03


@pytest.mark.parametrize("fc_code0", [0.26e6, 0.3e6, 0.33e6, 0.4e6])
def test_low_range_trims_at_its_own_tone(fc_code0):
    tone, reference = trim.RANGES[1]
    code, _ = trim.trim(part(fc_code0, reference, tone), reference, tone=tone)
    assert abs(landed(fc_code0, code) / tone - 1) <= 0.0145


# BAD READINGS

@pytest.mark.parametrize("bad", [None, float("nan"), "-9.1", 3.0, -math.inf, True])
def test_garbled_reading_fails(bad):
    with pytest.raises(ValueError):
        trim.trim(lambda code: bad)


def test_missing_reading_fails():
    with pytest.raises(KeyError):
        trim.trim({16: -9.0}.__getitem__)
