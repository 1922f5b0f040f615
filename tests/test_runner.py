import pytest

from benches import runner

HEADER = """* tt
.option seed=1
.temp -40
.param vdd=1.62
.param vcm=0.9
"""


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    return tmp_path


def test_header_moves_to_trim_conditions(run_folder):
    text = runner.header(runner.TRIM_TEMP, runner.TRIM_VDD)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert "-40" not in text and "1.62" not in text
    assert ".param vcm=0.9" in text


def test_header_kept_at_corner(run_folder):
    assert runner.header() == HEADER


def test_header_without_temperature_fails(run_folder):
    (run_folder / "header.spice").write_text(HEADER.replace(".temp -40\n", ""))
    with pytest.raises(runner.SimulationError):
        runner.header(runner.TRIM_TEMP)


def test_stimulus_takes_the_code():
    text = runner.stimulus(19)
    assert ".param code=19\n" in text and ".param code=11" not in text
    assert ".param range_pin=0\n" in text


def test_stimulus_takes_the_range():
    text = runner.stimulus(11, 1)
    assert ".param range_pin=1\n" in text and ".param range_pin=0" not in text
    assert ".param code=11\n" in text


def test_stimulus_takes_the_vcm_resistance():
    text = runner.stimulus(11, 0, 1000)
    assert ".param vcm_ohm=1000 " in text and ".param vcm_ohm=100 " not in text
    assert "Rvcm vcm_drive vcm {vcm_ohm}" in text


def test_stimulus_without_range_line_fails(monkeypatch, tmp_path):
    stripped = tmp_path / "ladder.inc"
    stripped.write_text(runner.STIMULUS.read_text().replace(".param range_pin=0\n", ""))
    monkeypatch.setattr(runner, "STIMULUS", stripped)
    with pytest.raises(runner.SimulationError):
        runner.stimulus(11, 1)


def test_table_drops_repeated_scale(run_folder):
    (run_folder / "gain.txt").write_text(" 1e3 -6.0 1e3 0.5\n 1e4 -6.1 1e4 0.6\n")
    freq, gain, phase = runner.table("gain.txt", 2)
    assert list(freq) == [1e3, 1e4] and list(gain) == [-6.0, -6.1] and list(phase) == [0.5, 0.6]


def test_missing_table_fails(run_folder):
    with pytest.raises(runner.SimulationError):
        runner.table("gain.txt", 1)


def test_table_of_wrong_shape_fails(run_folder):
    (run_folder / "gain.txt").write_text(" 1e3 -6.0 1e3\n")
    with pytest.raises(runner.SimulationError):
        runner.table("gain.txt", 1)


def test_garbled_table_fails(run_folder):
    (run_folder / "gain.txt").write_text(" 1e3 -6.0\n 1e4 nonsense\n")
    with pytest.raises(ValueError):
        runner.table("gain.txt", 1)


# PRINTED FIGURES

LOG = """Circuit: block
gm1_real = 2.5e-05
g_out1 = 1.4e-08
noise_line = 3
"""


def test_printed_reads_each_name():
    values = runner.printed(LOG, ["gm1_real", "g_out1"])
    assert values == {"gm1_real": 2.5e-05, "g_out1": 1.4e-08}


@pytest.mark.parametrize("log", [
    LOG.replace("g_out1 = 1.4e-08\n", ""),
    LOG + "g_out1 = 1.5e-08\n",
    LOG.replace("1.4e-08", "nan"),
    LOG.replace("1.4e-08", "1.4e-08x"),
])
def test_printed_fails_on_missing_repeated_or_garbled(log):
    with pytest.raises(runner.SimulationError):
        runner.printed(log, ["gm1_real", "g_out1"])


def test_operating_point_from_newton_passes():
    runner.check_operating_point("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "x")


def test_operating_point_from_the_transient_fallback_fails():
    log = "Warning: Dynamic gmin stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(runner.SimulationError):
        runner.check_operating_point(log, "x")


class Finished:
    returncode = 0
    stdout = ""
    stderr = ""


def test_klu_for_every_analysis_but_noise(run_folder, monkeypatch):
    monkeypatch.setattr(runner.subprocess, "run", lambda *args, **kwargs: Finished())
    runner._simulate("transient", ["Vdd vdd 0 1.8", ".control\ntran 1n 1u\n.endc"])
    runner._simulate("spectrum", ["Vdd vdd 0 1.8", ".control\nnoise v(out) Vin dec 20 1k 1meg\n.endc"])
    assert ".option klu" in (run_folder / "transient.sp").read_text().splitlines()
    assert "klu" not in (run_folder / "spectrum.sp").read_text()
