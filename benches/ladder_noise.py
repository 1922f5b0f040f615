"""Output noise from 1 kHz to 1 MHz at the code that the trim returns at 27 C and 1.80 V."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches.ladder_trim import at_trimmed_code, range_argument  # noqa: E402
from model import measure  # noqa: E402

NOISE = """Vdd vdd 0 {vdd}
Vin src 0 dc {vcm} ac 1
.control
set num_threads=1
noise v(out) Vin dec 50 1k 1meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
"""


def main():
    freq, density = at_trimmed_code("noise", NOISE, 1, range_argument(__doc__))
    print(f"noise_uv = {measure.integrated_noise(freq, density) * 1e6:.2f}")


if __name__ == "__main__":
    main()
