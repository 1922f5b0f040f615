import math
from dataclasses import replace

import numpy as np
import pytest

from benches import block_noise, runner
from model import ladder as ladder_model
from model import noise
from model.ladder import N2

TEMP = 27.0
KT = noise.BOLTZMANN * (TEMP + 273.15)
LOSSLESS = ladder_model.Ladder()                       # Butterworth at 1 MHz, ideal gyrator


def densities(freq=(1e-2, 1e12), **given):
    """Flat densities over freq, zero for every block not given."""
    freq = np.asarray(freq, dtype=float)
    values = {name: np.full(freq.size, float(given.pop(name, 0.0))) for name in noise.Densities.block_names()}
    assert not given, f"unknown blocks {given}"
    return noise.Densities(freq=freq, **values)


def terminations(ladder):
    return {"source": noise.thermal_current(ladder.rs + ladder.r_source, TEMP),
            "load": noise.thermal_current(ladder.rl + ladder.r_vcm, TEMP)}


# KNOWN ANSWERS

def test_lone_resistor_through_one_pole():
    # with no transconductance n2 is RL alone on C2
    resistance, pole = 40e3, 100e3
    ladder = ladder_model.Ladder(gm1=0.0, gm2=0.0, rl=resistance, r_vcm=0.0,
                                 c2=1 / (2 * math.pi * resistance * pole))
    found = noise.model_noise_uv(ladder, densities(load=noise.thermal_current(resistance, TEMP)))
    expected = math.sqrt(4 * KT * resistance * pole * (math.atan(1e6 / pole) - math.atan(1e3 / pole)))
    assert found == pytest.approx(expected * 1e6, rel=1e-3)


def test_lossless_ladder_gives_kt_over_c():
    total, _ = noise.integrated(LOSSLESS, densities(**terminations(LOSSLESS)), low=1e-2, high=1e12)
    assert total == pytest.approx(math.sqrt(KT / LOSSLESS.c2), rel=2e-3)


def test_resistive_losses_obey_nyquist():
    # Every noise source is a resistor at one temperature, and the gyrator is lossless with
    # gm1 = gm2, so the density at n2 is 4kT Re(Z22). The split of each pair of output
    # resistors into differential and common-mode halves must keep the factor.
    ladder = replace(LOSSLESS, ro1=3e6, ro2=7e6, rcm=5e6)
    given = terminations(ladder)
    given.update(gm1_diff=math.sqrt(2 * KT / ladder.ro1), gm1_cm=math.sqrt(2 * KT / ladder.ro1),
                 gm2_diff=math.sqrt(2 * KT / ladder.ro2), gm2_cm=math.sqrt(2 * KT / ladder.ro2),
                 sense=math.sqrt(2 * KT / ladder.rcm))
    freq = np.logspace(3, 7, 41)
    found = noise.spectrum(ladder, densities(**given), freq) ** 2
    z22 = ladder_model.transimpedance(ladder, freq)[:, N2, N2]
    np.testing.assert_allclose(found, 4 * KT * z22.real, rtol=1e-9)


def test_common_mode_and_differential_at_low_frequency():
    # At DC the gyrator is a short from n1 to n2 and holds n1 = -n2 for a current between cp and cn.
    ladder = replace(LOSSLESS, gm1=20e-6, gm2=30e-6)
    resistance = ladder.rs + ladder.r_source
    amps = 1e-12
    given = {name: amps for name in ("gm1_diff", "gm1_cm", "gm2_diff", "gm2_cm", "cmr", "source", "load")}
    found = noise.contributions(ladder, densities(**given), [1.0])
    assert found["gm2_cm"][0] == pytest.approx((amps * resistance) ** 2, rel=1e-6)
    assert found["cmr"][0] == pytest.approx((amps * resistance) ** 2, rel=1e-6)
    assert found["gm1_diff"][0] == pytest.approx((amps / (2 * ladder.gm1)) ** 2, rel=1e-6)
    assert found["source"][0] == pytest.approx((amps * resistance / 2) ** 2, rel=1e-6)
    assert found["load"][0] == pytest.approx((amps * resistance / 2) ** 2, rel=1e-6)
    assert found["gm2_diff"][0] < 1e-6 * found["gm2_cm"][0]
    assert found["gm1_cm"][0] < 1e-12 * found["gm1_diff"][0]


def test_buffer_noise_through_its_pole():
    ladder = replace(LOSSLESS, buffer_pole=2e6)
    found = noise.contributions(ladder, densities(buffer=20e-9), [2e6])
    assert found["buffer"][0] == pytest.approx((20e-9) ** 2 / 2, rel=1e-9)


def test_densities_interpolate_in_log_frequency():
    table = noise.Densities(**{**{name: [1.0, 3.0] for name in noise.Densities.block_names()},
                               "freq": [1e3, 1e5]})
    assert table.power_at([1e4])["gm2_cm"][0] == pytest.approx(5.0)


# BAD INPUT

@pytest.mark.parametrize("change", [
    {"gm2_cm": [1e-12, float("nan")]},
    {"source": [1e-12, -1e-12]},
    {"load": [1e-12]},
    {"freq": [1e6, 1e3]},
    {"freq": [0.0, 1e6]},
    {"buffer": [[1e-9, 1e-9]]},
])
def test_garbled_densities_fail(change):
    values = {name: [1e-12, 1e-12] for name in noise.Densities.block_names()}
    values["freq"] = [1e3, 1e6]
    values.update(change)
    with pytest.raises(ValueError):
        noise.Densities(**values)


def test_missing_block_fails():
    values = {name: [1e-12, 1e-12] for name in noise.Densities.block_names() if name != "cmr"}
    with pytest.raises(TypeError):
        noise.Densities(freq=[1e3, 1e6], **values)


def test_band_beyond_densities_fails():
    with pytest.raises(ValueError):
        noise.model_noise_uv(LOSSLESS, densities(freq=(1e3, 5e5), load=1e-12))


# BENCH

FREQ = np.logspace(3, 6, 61)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n.param vcm=0.9\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    return tmp_path


def fake_simulator(folder, values, skip=(), freq=FREQ):
    """Stands in for ngspice: writes each wrdata table of the deck with a flat value."""
    def run_block(name, body, temp=None, vdd=None):
        for line in body.splitlines():
            if line.startswith("wrdata "):
                file_name = line.split()[1]
                if file_name not in skip:
                    column = np.full(freq.size, values[file_name])
                    np.savetxt(folder / file_name, np.column_stack([freq, column]))
        return ""
    return run_block


TABLES = {"held_gm1_diff.txt": 1e-12, "held_gm1_cm.txt": 2e-12, "held_gm2_diff.txt": 3e-12,
          "held_gm2_cm.txt": 4e-12, "held_sense.txt": 5e-14, "held_source.txt": 6e-13,
          "held_load.txt": 7e-13, "held_buffer.txt": 2e-8, "held_gm_cmr.txt": 4e-6,
          "loop_cmr.txt": 3e-7, "loop_gm2_cm.txt": math.hypot(4e-12, 4e-6 * 3e-7)}


def test_measure_assembles_the_blocks(run_folder, monkeypatch):
    monkeypatch.setattr(runner, "run_block", fake_simulator(run_folder, TABLES))
    found = block_noise.measure()
    assert found.gm2_diff[0] == pytest.approx(3e-12)
    assert found.load[-1] == pytest.approx(7e-13)
    assert found.cmr[0] == pytest.approx(4e-6 * 3e-7)
    np.testing.assert_allclose(found.freq, FREQ)


def test_correlated_common_mode_counts_whole(run_folder, monkeypatch):
    # Gm2's own common mode and the cmr path adding in amplitude, not in power
    tables = {**TABLES, "loop_gm2_cm.txt": 4e-12 + 4e-6 * 3e-7}
    monkeypatch.setattr(runner, "run_block", fake_simulator(run_folder, tables))
    found = block_noise.measure()
    assert math.hypot(found.gm2_cm[0], found.cmr[0]) == pytest.approx(4e-12 + 4e-6 * 3e-7)
    assert found.gm2_cm[0] == pytest.approx(4e-12)


def test_loop_below_gm2_alone_counts_whole(run_folder, monkeypatch):
    tables = {**TABLES, "loop_gm2_cm.txt": 3e-12}
    monkeypatch.setattr(runner, "run_block", fake_simulator(run_folder, tables))
    found = block_noise.measure()
    assert found.gm2_cm[0] == pytest.approx(3e-12)
    assert found.cmr[0] == pytest.approx(0.0)


def test_loop_reading_garbled_fails(run_folder, monkeypatch):
    tables = {**TABLES, "loop_gm2_cm.txt": float("nan")}
    monkeypatch.setattr(runner, "run_block", fake_simulator(run_folder, tables))
    with pytest.raises(runner.SimulationError):
        block_noise.measure()


def test_measure_without_a_table_fails(run_folder, monkeypatch):
    monkeypatch.setattr(runner, "run_block", fake_simulator(run_folder, TABLES, skip={"loop_cmr.txt"}))
    with pytest.raises(runner.SimulationError):
        block_noise.measure()


def test_measure_on_other_frequencies_fails(run_folder, monkeypatch):
    first = fake_simulator(run_folder, TABLES)
    second = fake_simulator(run_folder, TABLES, freq=FREQ * 1.01)
    monkeypatch.setattr(runner, "run_block", lambda name, body, **_: (first if "held" in name else second)(name, body))
    with pytest.raises(runner.SimulationError):
        block_noise.measure()


def test_decks_take_range_and_code():
    assert "Vrange range 0 {vdd*1}" in block_noise.held_deck(1)
    loop = block_noise.loop_deck(0, 19)
    assert all(f"Vtrim{k} trim{k} 0 {{vdd*{(19 >> k) & 1}}}" in loop for k in range(5))


def test_each_noise_run_writes_its_own_plot():
    lines = block_noise._noise_runs([("v(a)", "a.txt"), ("v(b)", "b.txt")], "Vx")
    assert lines == ["noise v(a) Vx dec 20 1k 1meg", "setplot noise1", "wrdata a.txt onoise_spectrum",
                     "noise v(b) Vx dec 20 1k 1meg", "setplot noise3", "wrdata b.txt onoise_spectrum"]
