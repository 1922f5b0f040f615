"""Trim at 27 C and 1.80 V on the corner's process, then the response at the corner."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import runner  # noqa: E402
from model import measure, trim  # noqa: E402


def tone_gain(code):
    name = f"trim_code{code}"
    runner.run(name, runner.ac_deck(f"lin 1 {trim.TONE:g} {trim.TONE:g}", f"{name}.txt"), code, runner.TRIM_TEMP, runner.TRIM_VDD)
    _, gain = runner.table(f"{name}.txt", 1)
    return float(gain[0])


def at_trimmed_code(name, body, columns):
    """Trims at 27 C and 1.80 V, then runs body at the corner with that code; body writes NAME.txt."""
    code, _ = trim.trim(tone_gain)
    runner.run(name, body, code)
    print(f"code = {code}")
    return runner.table(f"{name}.txt", columns)


def response(code, name):
    runner.run(name, runner.ac_deck("dec 50 1k 10meg", f"{name}.txt"), code)
    freq, gain = runner.table(f"{name}.txt", 1)
    return freq, gain


def main():
    code, _ = trim.trim(tone_gain)
    freq, gain = response(code, "trimmed")
    untrimmed = measure.cutoff(*response(trim.DEFAULT_CODE, "untrimmed"))
    print(f"code = {code}")
    print(f"fc_error_pct = {(measure.cutoff(freq, gain) / trim.TONE - 1) * 100:.3f}")
    print(f"peaking_db = {measure.peaking(freq, gain):.4f}")
    print(f"fc_untrimmed_pct = {(untrimmed / trim.TONE - 1) * 100:.3f}")


if __name__ == "__main__":
    main()
