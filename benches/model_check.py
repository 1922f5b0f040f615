"""The model against the transistor ladder at the corner, on the block parameters measured there."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import blocks, ladder_trim  # noqa: E402
from model import ladder as ladder_model  # noqa: E402
from model import measure  # noqa: E402

CODES = (0, 11, 31)


def main():
    nominal = blocks.measure(0)
    for code in CODES:
        model_fc = ladder_model.cutoff(nominal.ladder(code))
        transistor_fc = measure.cutoff(*ladder_trim.response(code, f"ladder_code{code}"))
        print(f"fc_model_code{code}_khz = {model_fc / 1e3:.2f}")
        print(f"fc_transistor_code{code}_khz = {transistor_fc / 1e3:.2f}")
        print(f"fc_agreement_pct = {(model_fc / transistor_fc - 1) * 100:.3f}")


if __name__ == "__main__":
    main()
