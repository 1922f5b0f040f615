"""Production trim: one tone, a successive approximation from the MSB, then the nearer neighbour."""
import math

from model import ladder as ladder_model

BITS = 5
DEFAULT_CODE = 11
TONE = ladder_model.FC_TARGET
# range pin: trim tone and the reference ladder that sets the threshold
RANGES = {
    0: (TONE, ladder_model.PRODUCTION),
    1: (TONE / 4, ladder_model.PRODUCTION_250K),
}
# The banks alone at s = 2.90% give a span down of 30.6%, but trim_sweep read 29.9% on
# the ladder, because Gm phase and losses move the measured cutoff with the code. The
# capacitance rise from code 0 to code 1 is therefore set a little above 2.90%.
STEP_RISE = 0.0297                  # s, capacitance rise from code 0 to code 1
TIE = 1e-6                          # cutoffs this close to equal count as a tie


def bank_units(code, step_rise=STEP_RISE):
    """Bank capacitance at a code, in units of the code-0 capacitance."""
    return 1.0 + step_rise * code


def predicted_cutoff(gain, reference, tone=TONE):
    """Cutoff from the gain at the tone, read off the reference ladder tuned to the tone."""
    # a ladder with cutoff r * tone has at tone the gain that the tuned one has at tone / r
    tuned = ladder_model.tuned(reference, tone)
    low, high = 0.25, 4.0
    for _ in range(60):
        middle = math.sqrt(low * high)
        if ladder_model.gain_db(tuned, [tone / middle])[0] > gain:
            high = middle
        else:
            low = middle
    return tone * math.sqrt(low * high)


def _reading(read_gain, code):
    value = read_gain(code)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"no valid gain reading at code {code}: {value!r}")
    if not -60.0 < value < 0.0:
        raise ValueError(f"gain reading {value} dB at code {code} is not a ladder's")
    return float(value)


def trim(read_gain, reference=ladder_model.PRODUCTION, step_rise=STEP_RISE, tone=TONE):
    """Returns the code and the gains read, given read_gain(code) in dB at the tone."""
    threshold = ladder_model.trim_threshold_db(reference, tone)
    readings = {}
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        readings[trial] = _reading(read_gain, trial)
        if readings[trial] >= threshold:
            code = trial
    if code not in readings:
        readings[code] = _reading(read_gain, code)
    if code == (1 << BITS) - 1 or readings[code] < threshold:
        return code, readings

    # the next code up lowers the cutoff by the ratio of bank capacitances
    here = predicted_cutoff(readings[code], reference, tone)
    above = here * bank_units(code, step_rise) / bank_units(code + 1, step_rise)
    # a tie keeps the code that was read
    if abs(above - tone) < abs(here - tone) - TIE * tone:
        return code + 1, readings
    return code, readings
