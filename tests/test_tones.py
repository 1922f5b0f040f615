import numpy as np
import pytest

from benches import ladder_tones
from model import measure

TONES = [820e3, 850e3, 890e3, 930e3]


def ladder_output(fc, time):
    """out of an ideal third-order Butterworth at fc, for the reference tone and the four tones of 10 mV."""
    out = np.full_like(time, 0.9)
    for frequency in (ladder_tones.REFERENCE, *TONES):
        gain = 0.5 * 10 ** (measure.butterworth_db(frequency, fc) / 20)
        out += gain * ladder_tones.AMPLITUDE * np.sin(2 * np.pi * frequency * time + 0.3)
    return out


def test_cutoff_of_a_known_ladder():
    time = np.linspace(0, 110e-6, 22001)
    assert ladder_tones.waveform_cutoff(time, ladder_output(0.88e6, time), TONES) == pytest.approx(0.88e6, rel=1e-3)


def test_cutoff_needs_the_tones_on_both_sides():
    time = np.linspace(0, 110e-6, 22001)
    with pytest.raises(ValueError):
        ladder_tones.waveform_cutoff(time, ladder_output(1.76e6, time), TONES)


def test_cutoff_needs_a_whole_window():
    time = np.linspace(0, 60e-6, 12001)
    with pytest.raises(ValueError):
        ladder_tones.waveform_cutoff(time, ladder_output(0.88e6, time), TONES)


def test_cutoff_refuses_a_flat_output():
    time = np.linspace(0, 110e-6, 22001)
    with pytest.raises(ValueError):
        ladder_tones.waveform_cutoff(time, np.full_like(time, 0.9), TONES)


def test_deck_strings_the_tones_from_src_to_ground_with_vcm_once():
    deck = ladder_tones.deck([20e3, *TONES])
    sources = [line.split() for line in deck.splitlines() if line.startswith("Vtone")]
    assert [source[1:3] for source in sources] == [["src", "tone1"], ["tone1", "tone2"], ["tone2", "tone3"],
                                                   ["tone3", "tone4"], ["tone4", "0"]]
    assert deck.count("{vcm}") == 2 and sources[-1][4] == "{vcm}"
    assert [source[-1] for source in sources] == ["20000)", "820000)", "850000)", "890000)", "930000)"]
