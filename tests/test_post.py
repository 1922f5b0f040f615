import numpy as np
import pytest

from benches import post, runner

TAU = 1e-6


def write_wave(folder, name, time, out):
    # wrdata repeats the scale before each vector
    np.savetxt(folder / name, np.column_stack([time, out]))


def decay(start, level, step, tau=TAU):
    """out at level, stepped by step at start and decaying back to level."""
    time = np.linspace(0, 50e-6, 5001)
    out = level + np.where(time >= start, step * np.exp(-(time - start) / tau), 0.0)
    return time, out


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def settle_time(step, tau=TAU):
    return tau * np.log(abs(step) / post.SETTLE_BAND)


def test_overload_recovery_from_each_rail(run_folder, capsys):
    write_wave(run_folder, "ladder_overload_high.txt", *decay(post.OVERLOAD_RELEASE, 0.9, 0.1))
    write_wave(run_folder, "ladder_overload_low.txt", *decay(post.OVERLOAD_RELEASE, 0.9, -0.01, tau=3e-6))
    post.ladder_overload()
    printed = runner.printed(capsys.readouterr().out, ["recovery_high_us", "recovery_low_us"])
    assert printed["recovery_high_us"] == pytest.approx(settle_time(0.1) * 1e6, abs=0.02)
    assert printed["recovery_low_us"] == pytest.approx(settle_time(-0.01, 3e-6) * 1e6, abs=0.02)


def test_overload_that_never_recovers_fails(run_folder):
    write_wave(run_folder, "ladder_overload_high.txt", *decay(post.OVERLOAD_RELEASE, 0.9, 0.1))
    time, out = decay(post.OVERLOAD_RELEASE, 0.9, 0.1, tau=1e-3)
    write_wave(run_folder, "ladder_overload_low.txt", time, out)
    with pytest.raises(SystemExit):
        post.ladder_overload()


def test_overload_without_its_second_run_fails(run_folder):
    write_wave(run_folder, "ladder_overload_high.txt", *decay(post.OVERLOAD_RELEASE, 0.9, 0.1))
    with pytest.raises(runner.SimulationError):
        post.ladder_overload()


def test_powerup_times_from_each_event(run_folder, capsys):
    (run_folder / "run.log").write_text("final_out = 0.95\n")
    steps = {"supply": -0.9, "enable": 0.05, "trim": -0.02}
    for event, start in post.POWERUP_EVENTS.items():
        write_wave(run_folder, f"ladder_powerup_{event}.txt", *decay(start, 0.95, steps[event]))
    post.ladder_powerup()
    names = [f"{event}_settle_us" for event in post.POWERUP_EVENTS]
    printed = runner.printed(capsys.readouterr().out, names)
    for event in post.POWERUP_EVENTS:
        assert printed[f"{event}_settle_us"] == pytest.approx(settle_time(steps[event]) * 1e6, abs=0.02)


def test_powerup_against_a_wrong_final_value_fails(run_folder):
    (run_folder / "run.log").write_text("final_out = 0.97\n")
    for event, start in post.POWERUP_EVENTS.items():
        write_wave(run_folder, f"ladder_powerup_{event}.txt", *decay(start, 0.95, 0.05))
    with pytest.raises(SystemExit):
        post.ladder_powerup()


def test_powerup_without_its_final_value_fails(run_folder):
    (run_folder / "run.log").write_text("final_out = nan\n")
    with pytest.raises(runner.SimulationError):
        post.ladder_powerup()


def test_range_switch_times_in_each_direction(run_folder, capsys):
    (run_folder / "run.log").write_text("final_out_250k = 0.95\nfinal_out_1m = 0.96\n")
    write_wave(run_folder, "ladder_range_to_250k.txt", *decay(post.RANGE_SWITCH, 0.95, 0.04))
    write_wave(run_folder, "ladder_range_to_1m.txt", *decay(post.RANGE_SWITCH, 0.96, -0.004, tau=1e-6))
    post.ladder_range_switch()
    printed = runner.printed(capsys.readouterr().out, ["to_250k_settle_us", "to_1m_settle_us"])
    assert printed["to_250k_settle_us"] == pytest.approx(settle_time(0.04) * 1e6, abs=0.02)
    assert printed["to_1m_settle_us"] == pytest.approx(settle_time(-0.004, tau=1e-6) * 1e6, abs=0.02)


def test_range_switch_against_the_other_range_target_fails(run_folder):
    # each direction must settle to its own range's level, not the one it left
    (run_folder / "run.log").write_text("final_out_250k = 0.96\nfinal_out_1m = 0.95\n")
    write_wave(run_folder, "ladder_range_to_250k.txt", *decay(post.RANGE_SWITCH, 0.95, 0.04))
    write_wave(run_folder, "ladder_range_to_1m.txt", *decay(post.RANGE_SWITCH, 0.96, -0.004))
    with pytest.raises(SystemExit):
        post.ladder_range_switch()


def test_range_switch_without_its_second_run_fails(run_folder):
    (run_folder / "run.log").write_text("final_out_250k = 0.95\nfinal_out_1m = 0.96\n")
    write_wave(run_folder, "ladder_range_to_250k.txt", *decay(post.RANGE_SWITCH, 0.95, 0.04))
    with pytest.raises(runner.SimulationError):
        post.ladder_range_switch()
