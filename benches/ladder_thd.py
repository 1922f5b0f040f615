"""THD at 200 kHz, 100 mV peak, at the code that the trim returns at 27 C and 1.80 V."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches.ladder_trim import at_trimmed_code, range_argument  # noqa: E402
from model import measure  # noqa: E402

FREQUENCY = 200e3
PEAK = 0.100
SETTLE = 15e-6
PERIODS = 4

TRANSIENT = f"""Vdd vdd 0 {{vdd}}
Vin src 0 dc {{vcm}} sin({{vcm}} {PEAK} {FREQUENCY:g})
.control
set num_threads=1
tran 10n {SETTLE + PERIODS / FREQUENCY:g} 0 10n
wrdata thd.txt v(out)
.endc
"""


def main():
    time, out = at_trimmed_code("thd", TRANSIENT, 1, range_argument(__doc__))
    print(f"thd_db = {measure.thd_db(time, out, FREQUENCY, PERIODS):.2f}")


if __name__ == "__main__":
    main()
