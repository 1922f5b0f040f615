"""Trim at 27 C and 1.80 V on the corner's process, then the response at the corner."""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import runner  # noqa: E402
from model import measure, trim  # noqa: E402


def sweep(tone, points_per_decade=50):
    """Three decades below the tone to one above, so the first point is the passband reference."""
    return f"dec {points_per_decade} {tone / 1e3:g} {tone * 10:g}"


def trimmed_code(range_pin=0, vcm_ohm=100):
    tone, reference = trim.RANGES[range_pin]

    def tone_gain(code):
        name = f"trim_range{range_pin}_code{code}"
        runner.run(name, runner.ac_deck(f"lin 1 {tone:g} {tone:g}", f"{name}.txt"), code,
                   runner.TRIM_TEMP, runner.TRIM_VDD, range_pin, vcm_ohm)
        _, gain = runner.table(f"{name}.txt", 1)
        return float(gain[0])

    code, _ = trim.trim(tone_gain, reference, tone=tone)
    return code


def at_trimmed_code(name, body, columns, range_pin=0):
    """Trims at 27 C and 1.80 V, then runs body at the corner with that code; body writes NAME.txt."""
    code = trimmed_code(range_pin)
    runner.run(name, body, code, range_pin=range_pin)
    print(f"code = {code}")
    return runner.table(f"{name}.txt", columns)


def response(code, name, range_pin=0, vcm_ohm=100):
    tone, _ = trim.RANGES[range_pin]
    runner.run(name, runner.ac_deck(sweep(tone), f"{name}.txt"), code, range_pin=range_pin, vcm_ohm=vcm_ohm)
    return runner.table(f"{name}.txt", 1)


def range_parser(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--range", type=int, choices=sorted(trim.RANGES), default=0, dest="range_pin",
                        help="level of the range pin: 0 for the 1.00 MHz range, 1 for 250 kHz")
    return parser


def range_argument(description):
    return range_parser(description).parse_args().range_pin


def main():
    range_pin = range_argument(__doc__)
    tone, _ = trim.RANGES[range_pin]
    code = trimmed_code(range_pin)
    freq, gain = response(code, "trimmed", range_pin)
    untrimmed = measure.cutoff(*response(trim.DEFAULT_CODE, "untrimmed", range_pin))
    print(f"code = {code}")
    print(f"fc_error_pct = {(measure.cutoff(freq, gain) / tone - 1) * 100:.3f}")
    print(f"peaking_db = {measure.peaking(freq, gain):.4f}")
    print(f"fc_untrimmed_pct = {(untrimmed / tone - 1) * 100:.3f}")


if __name__ == "__main__":
    main()
