import math

import numpy as np
import pytest

from tools import datasheet


def write_supply(folder, corner, out_db, n2_db):
    """A supply rejection run as wrdata writes it: the scale repeated before each vector."""
    path = folder / "supply_rejection" / "spec" / "supply_rejection" / corner
    path.mkdir(parents=True)
    freq = np.logspace(3, 7, 201)
    np.savetxt(path / "supply_rejection.txt", np.column_stack([freq, out_db(freq), freq, n2_db(freq)]))


def slope(at_1m, per_decade):
    return lambda freq: at_1m + per_decade * np.log10(freq / 1e6)


def test_supply_table_reads_both_nodes_at_1_and_2_mhz(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt", "ss_cold"])
    write_supply(tmp_path, "tt", slope(-47.0, 10.0), slope(-49.0, 0.0))
    write_supply(tmp_path, "ss_cold", slope(-30.0, -20.0), slope(-45.0, 0.0))
    rows = datasheet.supply_table(tmp_path).splitlines()[2:]
    assert rows[0] == f"| tt | -47.0 | -49.0 | {-47.0 + 10 * math.log10(2):.1f} | -49.0 |"
    assert rows[1] == f"| ss_cold | -30.0 | -45.0 | {-30.0 - 20 * math.log10(2):.1f} | -45.0 |"


def test_supply_table_fails_on_a_missing_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt", "ss_cold"])
    write_supply(tmp_path, "tt", slope(-47.0, 0.0), slope(-49.0, 0.0))
    with pytest.raises(datasheet.MissingRun):
        datasheet.supply_table(tmp_path)


def test_supply_table_fails_on_a_single_column(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt"])
    path = tmp_path / "supply_rejection" / "spec" / "supply_rejection" / "tt"
    path.mkdir(parents=True)
    np.savetxt(path / "supply_rejection.txt", np.column_stack([np.logspace(3, 7, 11), np.zeros(11)]))
    with pytest.raises(datasheet.MissingRun):
        datasheet.supply_table(tmp_path)


def test_printed_keeps_every_value_in_order_and_skips_other_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("fc_agreement_pct = -0.5\nnote: a line\nfc_agreement_pct = 0.25\ncode = 11\n")
    assert datasheet.printed(log) == {"fc_agreement_pct": [-0.5, 0.25], "code": [11.0]}


def test_printed_fails_on_a_missing_log(tmp_path):
    with pytest.raises(datasheet.MissingRun):
        datasheet.printed(tmp_path / "command.log")


def test_printed_fails_on_a_garbled_number(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("noise_model_uv = 7o.4\n")
    with pytest.raises(ValueError):
        datasheet.printed(log)


def trim_log(folder, corner, low, high):
    path = folder / "model_trim" / corner
    path.mkdir(parents=True)
    lines = []
    for suffix in ("", "_250k"):
        lines += [f"fc_error{suffix}_pct = {high}", f"fc_error{suffix}_pct = {low}", f"fc_error{suffix}_sigma_pct = 0.5",
                  f"fc_untrimmed{suffix}_pct = 20.0", f"fc_untrimmed{suffix}_pct = -10.0",
                  f"code_min{suffix} = 3", f"code_max{suffix} = 9"]
    (path / "command.log").write_text("\n".join(lines) + "\n")


def test_trim_table_gives_the_worst_of_each_sign(tmp_path):
    trim_log(tmp_path, "tt", -1.25, 0.5)
    trim_log(tmp_path, "ss_cold", -0.5, 2.0)
    trim_log(tmp_path, "ff_cold", 1.0, 1.5)     # a one-signed spread
    rows = datasheet.trim_table(tmp_path).splitlines()[2:]
    assert rows[0] == "| tt | 1 MHz | 3 to 9 | -10.0 to +20.0 | -1.25 to +0.50 | 0.50 |"
    assert rows[2] == "| ss_cold | 1 MHz | 3 to 9 | -10.0 to +20.0 | -0.50 to +2.00 | 0.50 |"
    assert rows[5] == "| ff_cold | 250 kHz | 3 to 9 | -10.0 to +20.0 | +1.00 to +1.50 | 0.50 |"


def test_trim_table_fails_when_a_figure_is_missing(tmp_path):
    for corner in ("tt", "ss_cold", "ff_cold"):
        trim_log(tmp_path, corner, -1.0, 1.0)
    log = tmp_path / "model_trim" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("code_max_250k = 9\n", ""))
    with pytest.raises(datasheet.MissingRun):
        datasheet.trim_table(tmp_path)


def test_write_table_replaces_only_between_its_marks(tmp_path):
    start, end = datasheet.MARKS["supply table"]
    page = tmp_path / "datasheet.md"
    page.write_text(f"before\n{start}\nold\n{end}\nafter\n")
    datasheet.write_table(page, "supply table", "new")
    assert page.read_text() == f"before\n{start}\nnew\n{end}\nafter\n"


def test_write_table_fails_without_its_marks(tmp_path):
    page = tmp_path / "datasheet.md"
    page.write_text("no marks\n")
    with pytest.raises(datasheet.MissingRun):
        datasheet.write_table(page, "model table", "new")


def test_source_names_the_netlist_behind_each_row():
    assert datasheet.source_of("trim_population", "model_trim.fc_error_pct") == "model"
    assert datasheet.source_of("buffer_pm", "buffer_loop.pm_deg") == "schematic"
    assert datasheet.source_of("thd", "ladder_thd.thd_db") == "extracted core"


def test_limits_give_each_kind_of_bound(tmp_path):
    path = tmp_path / "filter.limits.toml"
    path.write_text('kind = "models"\n\n[[spec]]\nname = "window"\nfigure = "a.b"\nmin = -12.0\nmax = 12.0\n'
                    'about = "Window"\n\n[[spec]]\nname = "ceiling"\nfigure = "a.c"\nmax = 0.5\n\n'
                    '[[spec]]\nname = "floor"\nfigure = "a.d"\nmin = 55.0\n\n'
                    '[[spec]]\nname = "told"\nfigure = "a.e"\nstretch = true\n')
    table = datasheet.limits(path)
    assert table["window"] == ("Window", "-12 to 12", False, "a.b")
    assert table["ceiling"] == ("ceiling", "at most 0.5", False, "a.c")
    assert table["floor"] == ("floor", "at least 55", False, "a.d")
    assert table["told"] == ("told", "reported", True, "a.e")


def spec_run(folder, rows):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},dB,schematic" for row, where, value in rows]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


LIMITS = ('[[spec]]\nname = "peaking"\nfigure = "ladder_trim.peaking_db"\nmax = 0.5\nabout = "Peaking"\n\n'
          '[[spec]]\nname = "buffer_pm"\nfigure = "buffer_loop.pm_deg"\nmin = 55.0\nabout = "Margin"\n')


def test_electrical_table_gives_min_typical_and_max_over_the_corners(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    spec_run(tmp_path / "spec", [("peaking", "ss_cold", 0.02), ("peaking", "tt", 0.01), ("peaking", "ff_cold", 0.03),
                                 ("buffer_pm", "ff_cold", 62.4), ("buffer_pm", "tt", 67.2)])
    rows = datasheet.electrical_table(tmp_path / "spec", tmp_path / "limits.toml").splitlines()[2:]
    assert rows[0] == "| Peaking | 0.01 | 0.01 | 0.03 | dB | at most 0.5 | extracted core |"
    assert rows[1] == "| Margin | 62.4 | 67.2 | 67.2 | dB | at least 55 | schematic |"


def test_electrical_table_fails_on_a_row_that_the_run_lacks(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    spec_run(tmp_path / "spec", [("peaking", "tt", 0.01)])
    with pytest.raises(datasheet.MissingRun):
        datasheet.electrical_table(tmp_path / "spec", tmp_path / "limits.toml")


def test_electrical_table_fails_on_a_value_that_is_not_finite(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    spec_run(tmp_path / "spec", [("peaking", "tt", "nan"), ("buffer_pm", "tt", 67.2)])
    with pytest.raises(datasheet.MissingRun):
        datasheet.electrical_table(tmp_path / "spec", tmp_path / "limits.toml")


def write_kick(folder, corner, preset, settle, overshoot, undershoot):
    path = folder / "buffer_kick" / "spec" / "buffer_kick" / f"{corner}_preset_{preset}"
    path.mkdir(parents=True)
    (path / "post.log").write_text(f"settle_ns = {settle}\novershoot_mv = {overshoot}\nundershoot_mv = {undershoot}\n")


def test_kick_table_takes_the_excursion_away_from_each_reset_level(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["ss_cold"])
    write_kick(tmp_path, "ss_cold", "0.0", 82.4, 167.1, 733.3)
    write_kick(tmp_path, "ss_cold", "0.8", 8.0, 1.8, 5.3)
    write_kick(tmp_path, "ss_cold", "1.62", 47.9, 493.7, 23.7)
    assert datasheet.kick_table(tmp_path).splitlines()[2] == "| ss_cold | 82 / 167 | 8 / 2 | 48 / 24 |"


def test_kick_table_fails_without_a_settling_time(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt"])
    write_kick(tmp_path, "tt", "0.0", 66.3, 134.3, 724.8)
    write_kick(tmp_path, "tt", "0.8", 24.6, 14.5, 67.3)
    path = tmp_path / "buffer_kick" / "spec" / "buffer_kick" / "tt_preset_1.62"
    path.mkdir(parents=True)
    (path / "post.log").write_text("overshoot_mv = 503.9\n")
    with pytest.raises(datasheet.MissingRun):
        datasheet.kick_table(tmp_path)


def write_ladder_ac(folder, corner, gains, start=1e3):
    path = folder / "ladder_ac" / "spec" / "ladder_ac" / corner
    path.mkdir(parents=True)
    freq = np.logspace(np.log10(start), 7, len(gains))
    np.savetxt(path / "ladder_ac.txt", np.column_stack([freq, gains]))


def test_passband_table_takes_the_first_point_and_the_spread_in_either_order(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt", "ss_cold"])
    for order, (first, second) in enumerate([(-6.08, -6.125), (-6.125, -6.08)]):
        write_ladder_ac(tmp_path / str(order), "tt", [first, -3.0, -40.0])
        write_ladder_ac(tmp_path / str(order), "ss_cold", [second, -2.0, -30.0])
        rows = datasheet.passband_table(tmp_path / str(order)).splitlines()
        assert rows[0] == "| Corner | Gain at 1 kHz (dB) |"
        assert rows[2:] == [f"| tt | {first:.3f} |", f"| ss_cold | {second:.3f} |", "| spread over the corners | 0.045 |"]


def test_passband_table_fails_on_a_missing_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt", "ss_hot"])
    write_ladder_ac(tmp_path, "tt", [-6.08, -40.0])
    with pytest.raises(datasheet.MissingRun):
        datasheet.passband_table(tmp_path)


def test_passband_table_fails_on_sweeps_that_start_apart(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt", "ff_cold"])
    write_ladder_ac(tmp_path, "tt", [-6.08, -40.0])
    write_ladder_ac(tmp_path, "ff_cold", [-6.08, -40.0], start=10e3)
    with pytest.raises(datasheet.MissingRun):
        datasheet.passband_table(tmp_path)


def write_log(folder, bench, corner, text, name="run.log"):
    path = folder / bench / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / name).write_text(text)


def write_supply_log(folder, corner, text):
    write_log(folder, "supply", corner, text)


def test_supply_current_table_gives_every_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt", "ss_cold"])
    write_supply_log(tmp_path, "tt", "idd                 =  -3.180992e-04 from=  2e-05 to=  3e-05\n"
                                     "idd_ua = 3.1809920000e+02\nout_offset_mv = -4.93e-01\n")
    write_supply_log(tmp_path, "ss_cold", "idd_ua = 2.1593370000e+02\n")
    rows = datasheet.supply_current_table(tmp_path).splitlines()[2:]
    assert rows == ["| tt | 318.1 |", "| ss_cold | 215.9 |"]


def test_supply_current_table_fails_without_a_current(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt"])
    write_supply_log(tmp_path, "tt", "out_offset_mv = -4.93e-01\n")
    with pytest.raises(datasheet.MissingRun):
        datasheet.supply_current_table(tmp_path)


def test_supply_current_table_fails_on_a_garbled_current(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt"])
    write_supply_log(tmp_path, "tt", "idd_ua = nan\n")
    with pytest.raises(datasheet.MissingRun):
        datasheet.supply_current_table(tmp_path)


def write_stopband(folder, top=1e8):
    path = folder / "ladder_stopband" / "spec" / "ladder_stopband" / "tt"
    path.mkdir(parents=True)
    freq = np.logspace(3, np.log10(top), 501)
    gain = np.where(freq < 1e6, -6.0, -6.0 - 20 * np.log10(freq / 1e6))
    np.savetxt(path / "ladder_stopband.txt", np.column_stack([freq, gain]))


def test_stopband_table_reads_the_attenuation_below_the_first_point(tmp_path):
    write_stopband(tmp_path)
    rows = datasheet.stopband_table(tmp_path).splitlines()
    assert rows[0] == "| Frequency (MHz) | Gain (dB) | Below the gain at 1 kHz (dB) |"
    assert rows[2:] == ["| 10 | -26.0 | 20.0 |", f"| 20 | {-6 - 20 * math.log10(20):.1f} | {20 * math.log10(20):.1f} |",
                        f"| 50 | {-6 - 20 * math.log10(50):.1f} | {20 * math.log10(50):.1f} |", "| 100 | -46.0 | 40.0 |"]


def test_stopband_table_fails_on_a_sweep_short_of_100_mhz(tmp_path):
    write_stopband(tmp_path, top=1e7 * 5)
    with pytest.raises(datasheet.MissingRun):
        datasheet.stopband_table(tmp_path)


def test_stopband_table_fails_on_a_missing_run(tmp_path):
    with pytest.raises(datasheet.MissingRun):
        datasheet.stopband_table(tmp_path)


def test_electrical_table_gives_a_lone_tt_figure_as_typical_only(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "supply_current"\nfigure = "supply.idd_ua"\nmax = 400.0\n'
                                          'about = "Supply current"\n')
    spec_run(tmp_path / "spec", [("supply_current", "tt", 318.1)])
    rows = datasheet.electrical_table(tmp_path / "spec", tmp_path / "limits.toml").splitlines()[2:]
    assert rows == ["| Supply current |  | 318.1 |  | dB | at most 400 | extracted core |"]


def test_electrical_table_keeps_tt_at_another_temperature_out_of_typical(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    spec_run(tmp_path / "spec", [("peaking", "tt range_pin=0.0 temp=125.0 vdd=1.98", 0.04),
                                 ("peaking", "ff_cold temp=125.0 vdd=1.62", 0.02), ("peaking", "tt", 0.01),
                                 ("buffer_pm", "tt vdd=1.62", 60.0), ("buffer_pm", "ff_cold", 62.4)])
    rows = datasheet.electrical_table(tmp_path / "spec", tmp_path / "limits.toml").splitlines()[2:]
    assert rows[0] == "| Peaking | 0.01 | 0.01 | 0.04 | dB | at most 0.5 | extracted core |"
    assert rows[1] == "| Margin | 60 |  | 62.4 | dB | at least 55 | schematic |"


def write_range_log(folder, corner, text):
    write_log(folder, "ladder_dc", corner, text, "post.log")


def test_input_range_table_gives_every_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt", "ss_cold"])
    write_range_log(tmp_path, "tt", "range_low_mv = -365.6\nrange_high_mv = 720.5\nout_min_v = 0.5476\nout_max_v = 1.2602\n")
    write_range_log(tmp_path, "ss_cold", "range_low_mv = -385.0\nrange_high_mv = 530.0\nout_min_v = 0.6530\n"
                                         "out_max_v = 1.1690\n")
    rows = datasheet.input_range_table(tmp_path).splitlines()[2:]
    assert rows == ["| tt | -366 | +720 | 0.548 | 1.260 |", "| ss_cold | -385 | +530 | 0.653 | 1.169 |"]


def test_input_range_table_fails_without_a_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt"])
    write_range_log(tmp_path, "tt", "range_low_mv = -365.6\nrange_high_mv = 720.5\nout_min_v = 0.5476\n")
    with pytest.raises(datasheet.MissingRun):
        datasheet.input_range_table(tmp_path)


@pytest.mark.parametrize("low, high", [("365.6", "720.5"), ("-365.6", "-720.5"), ("nan", "720.5")])
def test_input_range_table_fails_on_a_range_without_vcm(tmp_path, monkeypatch, low, high):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt"])
    write_range_log(tmp_path, "tt", f"range_low_mv = {low}\nrange_high_mv = {high}\nout_min_v = 0.5\nout_max_v = 1.2\n")
    with pytest.raises(datasheet.MissingRun):
        datasheet.input_range_table(tmp_path)


def test_input_range_table_fails_on_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt"])
    with pytest.raises(datasheet.MissingRun):
        datasheet.input_range_table(tmp_path)


OWN = ('include = "limits.toml"\n\n[[spec]]\nname = "overload_recovery_low"\nfigure = "ladder_overload.recovery_low_us"\n'
       'max = 10.0\nunit = "us"\nabout = "Recovery from vss"\n\n'
       '[[spec]]\nname = "enable_settle"\nfigure = "ladder_powerup.enable_settle_us"\nmax = 10.0\nunit = "us"\n'
       'about = "Settling after enable"\n')


def test_electrical_table_gives_our_own_rows_after_the_locked_rows_in_file_order(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "own.toml").write_text(OWN)
    spec_run(tmp_path / "spec", [("enable_settle", "tt", 4.434), ("enable_settle", "ss_hot", 6.2),
                                 ("peaking", "tt", 0.01), ("buffer_pm", "tt", 67.2),
                                 ("overload_recovery_low", "ff_cold", 1.7), ("overload_recovery_low", "tt", 2.94)])
    rows = datasheet.electrical_table(tmp_path / "spec", tmp_path / "limits.toml", tmp_path / "own.toml").splitlines()
    assert [row.split(" | ")[0] for row in rows[2:]] == ["| Peaking", "| Margin", "| Recovery from vss",
                                                          "| Settling after enable"]
    assert rows[4] == "| Recovery from vss | 1.7 | 2.94 | 2.94 | dB | at most 10 | extracted core |"
    assert rows[5] == "| Settling after enable | 4.434 | 4.434 | 6.2 | dB | at most 10 | extracted core |"


def test_electrical_table_fails_on_an_own_row_that_the_run_lacks(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "own.toml").write_text(OWN)
    spec_run(tmp_path / "spec", [("peaking", "tt", 0.01), ("buffer_pm", "tt", 67.2), ("overload_recovery_low", "tt", 2.94)])
    with pytest.raises(datasheet.MissingRun, match="enable_settle"):
        datasheet.electrical_table(tmp_path / "spec", tmp_path / "limits.toml", tmp_path / "own.toml")


def test_electrical_table_fails_on_a_row_named_in_both_files(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "own.toml").write_text(LIMITS.replace('"Peaking"', '"Peaking again"'))
    spec_run(tmp_path / "spec", [("peaking", "tt", 0.01), ("buffer_pm", "tt", 67.2)])
    with pytest.raises(datasheet.MissingRun):
        datasheet.electrical_table(tmp_path / "spec", tmp_path / "limits.toml", tmp_path / "own.toml")


# START-UP AND OVERLOAD

def write_powerup(folder, corner, release=(2.7148, -0.41887, 1.4844), settles=(5.748, 4.434, 2.139)):
    path = folder / "ladder_powerup" / corner
    path.mkdir(parents=True)
    # ngspice's own measure lines sit among the echoes and are not read.
    (path / "run.log").write_text("final_out = 1.1003\nrelease_at          =  2.714724e-06\n"
                                  f"release_us = {release[0]}\nrelease_gap_mv = {release[1]}\n"
                                  f"release_cm_mv = {release[2]}\n")
    (path / "post.log").write_text(f"supply_settle_us = {settles[0]}\nenable_settle_us = {settles[1]}\n"
                                   f"trim_settle_us = {settles[2]}\n")


def write_overload(folder, corner, high=3.09, low=2.94):
    path = folder / "ladder_overload" / corner
    path.mkdir(parents=True)
    (path / "post.log").write_text(f"recovery_high_us = {high}\nrecovery_low_us = {low}\n")


def test_startup_table_puts_each_figure_in_its_column(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt", "ss_hot"])
    write_powerup(tmp_path, "tt")
    write_overload(tmp_path, "tt")
    write_powerup(tmp_path, "ss_hot", (4.105, 0.732, -2.25), (7.91, 6.02, 3.316))
    write_overload(tmp_path, "ss_hot", 2.263, 4.36)
    rows = datasheet.startup_table(tmp_path).splitlines()
    assert len(rows[0].split("|")) == len(rows[1].split("|")) == len(rows[2].split("|"))
    assert rows[2:] == ["| tt | 2.71 | -0.42 | +1.48 | 5.75 | 4.43 | 2.14 | 3.09 | 2.94 |",
                        "| ss_hot | 4.11 | +0.73 | -2.25 | 7.91 | 6.02 | 3.32 | 2.26 | 4.36 |"]


@pytest.mark.parametrize("bench, log, name", [("ladder_powerup", "run.log", "release_gap_mv"),
                                              ("ladder_powerup", "post.log", "trim_settle_us"),
                                              ("ladder_overload", "post.log", "recovery_low_us")])
def test_startup_table_fails_without_a_figure(tmp_path, monkeypatch, bench, log, name):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt"])
    write_powerup(tmp_path, "tt")
    write_overload(tmp_path, "tt")
    path = tmp_path / bench / "tt" / log
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith(name)))
    with pytest.raises(datasheet.MissingRun, match=name):
        datasheet.startup_table(tmp_path)


def test_startup_table_fails_when_the_settling_was_not_found(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt"])
    write_powerup(tmp_path, "tt")
    write_overload(tmp_path, "tt")
    (tmp_path / "ladder_powerup" / "tt" / "post.log").write_text(
        "supply_settle_us = 5.748\nenable: no settling time, out never stays within 1 mV\ntrim_settle_us = 2.139\n")
    with pytest.raises(datasheet.MissingRun):
        datasheet.startup_table(tmp_path)


@pytest.mark.parametrize("missing", ["ladder_powerup", "ladder_overload"])
def test_startup_table_fails_on_a_missing_run(tmp_path, monkeypatch, missing):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt"])
    if missing != "ladder_powerup":
        write_powerup(tmp_path, "tt")
    if missing != "ladder_overload":
        write_overload(tmp_path, "tt")
    with pytest.raises(datasheet.MissingRun):
        datasheet.startup_table(tmp_path)


def write_overload_250k(folder, corner, text):
    path = folder / "ladder_overload_250k" / "spec" / "ladder_overload_250k" / f"{corner}_range_pin_1.0_window_120u"
    path.mkdir(parents=True)
    (path / "post.log").write_text(text)


def test_overload_250k_table_gives_vdd_then_vss(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt", "ff_cold"])
    write_overload_250k(tmp_path, "tt", "recovery_high_us = 11.482\nrecovery_low_us = 9.716\n")
    write_overload_250k(tmp_path, "ff_cold", "recovery_low_us = 7.05\nrecovery_high_us = 8.377\n")
    rows = datasheet.overload_250k_table(tmp_path).splitlines()
    assert rows[0] == "| Corner | Recovery from vdd (us) | Recovery from vss (us) |"
    assert rows[2:] == ["| tt | 11.48 | 9.72 |", "| ff_cold | 8.38 | 7.05 |"]


def test_overload_250k_table_fails_without_a_recovery(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt"])
    write_overload_250k(tmp_path, "tt", "low: no recovery time, out never stays within 1 mV\n"
                                        "recovery_high_us = 11.482\n")
    with pytest.raises(datasheet.MissingRun, match="recovery_low_us"):
        datasheet.overload_250k_table(tmp_path)


def test_overload_250k_table_fails_on_a_missing_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt", "ss_cold"])
    write_overload_250k(tmp_path, "tt", "recovery_high_us = 11.482\nrecovery_low_us = 9.716\n")
    with pytest.raises(datasheet.MissingRun):
        datasheet.overload_250k_table(tmp_path)


# STANDBY

def standby_log(current):
    """The end of a supply run as ngspice writes it: its measure line, then the print of the current in nA."""
    return ("out_offset_mv = -4.955000000e-01\nReset re-loads circuit * run at tt, 1.8 v, 27 c\n\n"
            "No. of Data Rows : 1535\n"
            f"idd_off             =  -{current * 1e-9:e} from=  2.000000e-05 to=  3.000000e-05\n"
            f"standby_na = {current:.10e}\nNote: Simulation executed from .control section \n")


def write_standby(folder, currents):
    for corner, current in currents.items():
        path = folder / ("supply_hot" if corner in datasheet.HOT_CORNERS else "supply") / "spec" / "supply" / corner
        path.mkdir(parents=True)
        (path / "run.log").write_text(standby_log(current))


def test_standby_table_gives_the_sign_off_corners_then_the_hot_ones(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt", "ss_cold"])
    write_standby(tmp_path, {"tt": 0.9943628, "ss_cold": 0.012345, "ff_hot_vlow": 150.0, "ff_hot_vhigh": 1234.5})
    rows = datasheet.standby_table(tmp_path).splitlines()
    assert rows[0] == "| Corner | Supply current, enable low (nA) |"
    assert rows[2:] == ["| tt | 0.994 |", "| ss_cold | 0.0123 |", "| ff, 1.62 V, 125 C | 150 |",
                        "| ff, 1.98 V, 125 C | 1230 |"]


def test_standby_table_fails_without_a_hot_run(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt"])
    write_standby(tmp_path, {"tt": 0.99, "ff_hot_vlow": 150.0})
    with pytest.raises(datasheet.MissingRun, match="ff_hot_vhigh"):
        datasheet.standby_table(tmp_path)


@pytest.mark.parametrize("text", ["idd_ua = 3.2481320000e+02\n", "standby_na = nan\n"])
def test_standby_table_fails_without_a_standby_current(tmp_path, monkeypatch, text):
    monkeypatch.setattr(datasheet, "CORNERS", ["tt"])
    write_standby(tmp_path, {"ff_hot_vlow": 150.0, "ff_hot_vhigh": 1234.5})
    write_supply_log(tmp_path, "tt", text)
    with pytest.raises(datasheet.MissingRun):
        datasheet.standby_table(tmp_path)


def test_spec_values_give_each_corner_once(tmp_path):
    spec_run(tmp_path / "spec", [("noise", "tt", 70.4), ("noise", "ss_hot", 89.2), ("thd", "tt", -65.0)])
    rows = datasheet.row_values(tmp_path / "spec")
    assert datasheet.spec_values(rows, "noise") == {"tt": 70.4, "ss_hot": 89.2}
    with pytest.raises(datasheet.MissingRun):
        datasheet.spec_values(rows, "range_noise")


def test_spec_values_fail_on_a_corner_given_twice(tmp_path):
    spec_run(tmp_path / "spec", [("noise", "tt", 70.4), ("noise", "tt range_pin=1.0", 72.0)])
    with pytest.raises(datasheet.MissingRun, match="more than one"):
        datasheet.spec_values(datasheet.row_values(tmp_path / "spec"), "noise")


def test_worst_names_its_corner_in_either_order():
    assert datasheet.worst({"tt": -65.2, "ss_cold": -59.1}, max) == "-59.1 (ss_cold)"
    assert datasheet.worst({"ss_cold": -59.1, "tt": -65.2}, max) == "-59.1 (ss_cold)"
    assert datasheet.worst({"tt": 3.0, "ff_cold": 7.1}, min) == "3.0 (tt)"


def test_range_table_fails_without_its_runs(tmp_path):
    spec_run(tmp_path / "spec", [("noise", "tt", 70.4), ("noise", "ss_hot", 89.2),
                                 ("range_noise", "tt", 72.6), ("range_noise", "ss_hot", 88.8)])
    with pytest.raises(datasheet.MissingRun):
        datasheet.range_table(tmp_path / "spec", tmp_path / "offline", tmp_path / "offset")
