import statistics

import numpy as np
import pytest

from tools import offset_stats

SIGMA = 3.0   # mV
MEAN = 0.5
SAMPLES = 20
CORNERS = {"tt": "* run at tt, 1.8 V, 27 C", "ss_cold": "* run at ss, 1.62 V, -40 C, res high, cap high",
           "ss_hot": "* run at ss, 1.62 V, 125 C, res high, cap high"}


def population(seed):
    """Twenty values whose sample sigma is exactly SIGMA about a mean of exactly MEAN."""
    draws = np.random.default_rng(seed).normal(size=SAMPLES)
    return MEAN + SIGMA * (draws - draws.mean()) / draws.std(ddof=1)


def write_run(root, corner, range_pin, sample, out, n2, seed=None):
    name = f"{corner}_range_pin_{range_pin}.0" + (f"_sample_{sample}" if sample else "")
    folder = root / "spec" / "offset" / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"{CORNERS[corner]}\n.param MC_MM_SWITCH=1\n"
                                   f".option seed={seed or sample or 1} reltol=1e-4\n")
    (folder / "run.log").write_text(f"idd_ua = 3.2e+02\nn1_offset_mv = 0.1\nn2_offset_mv = {n2:.10e}\n"
                                    f"out_offset_mv = {out:.10e}\nstandby_na = 0.9\n")
    return folder


@pytest.fixture
def runs(tmp_path):
    values = population(7)
    for range_pin, scale in ((0, 1.0), (1, 4.0)):
        for corner, shift in (("tt", 0.0), ("ss_cold", 0.0), ("ss_hot", 1.0)):
            write_run(tmp_path, corner, range_pin, None, -0.5, 0.0)
            for sample, value in enumerate(values, start=1):
                write_run(tmp_path, corner, range_pin, sample, scale * value + shift, 0.8 * scale * value)
    return tmp_path


def test_known_population(runs):
    table = offset_stats.summarize(offset_stats.read_runs(runs), SAMPLES, ["tt", "ss_cold", "ss_hot"], [0, 1])
    for corner in ("tt", "ss_cold", "ss_hot"):
        assert table[(corner, 0)]["out"]["sigma"] == pytest.approx(SIGMA, rel=1e-6)
        assert table[(corner, 0)]["out"]["3sigma"] == pytest.approx(3 * SIGMA, rel=1e-6)
        assert table[(corner, 1)]["out"]["sigma"] == pytest.approx(4 * SIGMA, rel=1e-6)
        assert table[(corner, 1)]["n2"]["sigma"] == pytest.approx(0.8 * 4 * SIGMA, rel=1e-6)
    assert table[("tt", 0)]["out"]["mean"] == pytest.approx(MEAN, rel=1e-6)
    assert table[("ss_hot", 0)]["out"]["mean"] == pytest.approx(MEAN + 1.0, rel=1e-6)


def test_sigma_is_about_the_mean_with_n_minus_one():
    values = [1.0, 2.0, 4.0, 7.0]
    assert offset_stats.spread(values)["sigma"] == pytest.approx(statistics.stdev(values))
    assert offset_stats.spread(values)["sigma"] == pytest.approx(2.6457513, rel=1e-6)


def test_drift_from_cold_to_hot(runs):
    table = offset_stats.summarize(offset_stats.read_runs(runs), SAMPLES, ["tt", "ss_cold", "ss_hot"], [0, 1])
    drift = offset_stats.drifts(table)
    assert set(drift) == {("ss_cold", "ss_hot", 0), ("ss_cold", "ss_hot", 1)}
    entry = drift[("ss_cold", "ss_hot", 0)]
    assert entry["span_c"] == 165
    assert entry["out"]["mean"] == pytest.approx(1.0)
    assert entry["out"]["largest"] == pytest.approx(1.0)
    assert entry["n2"]["largest"] == pytest.approx(0.0, abs=1e-9)


def test_report_names_every_corner_and_range(runs, capsys):
    assert offset_stats.main([str(runs), "--samples", "20", "--corners", "tt,ss_cold,ss_hot"]) == 0
    text = capsys.readouterr().out
    assert "| tt | 0 | 20 | 0.50 | 3.00 | 9.00 |" in text
    assert "| ss_hot | 1 | 20 | 3.00 | 12.00 | 36.00 |" in text
    assert "| ss_cold | ss_hot | 0 | 165 | +1.00 |" in text


def test_missing_folder_fails(tmp_path, capsys):
    assert offset_stats.main([str(tmp_path / "none"), "--samples", "20", "--corners", "tt"]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_sample_fails(runs):
    for path in (runs / "spec" / "offset" / "ss_hot_range_pin_1.0_sample_13").iterdir():
        path.unlink()
    (runs / "spec" / "offset" / "ss_hot_range_pin_1.0_sample_13").rmdir()
    with pytest.raises(offset_stats.OffsetDataError, match="not 1 to 20"):
        offset_stats.summarize(offset_stats.read_runs(runs), SAMPLES, ["ss_hot"], [1])


def test_missing_corner_fails(runs):
    with pytest.raises(offset_stats.OffsetDataError, match="ff_cold"):
        offset_stats.summarize(offset_stats.read_runs(runs), SAMPLES, ["tt", "ff_cold"], [0])


def test_missing_log_fails(runs):
    (runs / "spec" / "offset" / "tt_range_pin_0.0_sample_4" / "run.log").unlink()
    with pytest.raises(offset_stats.OffsetDataError, match="run.log is missing"):
        offset_stats.read_runs(runs)


@pytest.mark.parametrize("line", ["out_offset_mv = nan", "out_offset_mv = 1.2.3", "out_offset_mv =", ""])
def test_garbled_figure_fails(runs, line):
    log = runs / "spec" / "offset" / "tt_range_pin_0.0_sample_4" / "run.log"
    log.write_text(log.read_text().replace(log.read_text().splitlines()[3], line))
    with pytest.raises(offset_stats.OffsetDataError):
        offset_stats.read_runs(runs)


def test_figure_printed_twice_fails(runs):
    log = runs / "spec" / "offset" / "tt_range_pin_0.0_sample_4" / "run.log"
    log.write_text(log.read_text() + "out_offset_mv = 1.0\n")
    with pytest.raises(offset_stats.OffsetDataError, match="2 times"):
        offset_stats.read_runs(runs)


def test_stray_folder_fails(runs):
    (runs / "spec" / "offset" / "tt range 0").mkdir()
    with pytest.raises(offset_stats.OffsetDataError, match="not a run folder"):
        offset_stats.read_runs(runs)


def test_drift_needs_the_same_parts(runs):
    deck = runs / "spec" / "offset" / "ss_hot_range_pin_0.0_sample_2" / "run.sp"
    deck.write_text(deck.read_text().replace(".option seed=2 ", ".option seed=99 "))
    table = offset_stats.summarize(offset_stats.read_runs(runs), SAMPLES, ["ss_cold", "ss_hot"], [0])
    with pytest.raises(offset_stats.OffsetDataError, match="seed"):
        offset_stats.drifts(table)
