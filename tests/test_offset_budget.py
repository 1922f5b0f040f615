import pytest

from benches import offset_budget, runner

CELLS = """.subckt pair a b vdd vss
Xm1 a b s vss sky130_fd_pr__nfet_01v8 w=4 l=1 $ input device
Xr1 vdd a vss sky130_fd_pr__res_high_po_1p41 l=10
Xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pair
.subckt top a b vdd vss
Xp1 a b vdd vss pair
Xp2 b a vdd vss pair
.ends top
"""


def test_single_draw_gives_its_sigma():
    names = {"sw_mm": "3e-3", "swx": "{sw_mm*agauss(0,1.0,1)/sqrt(l*w)}", "l": "4", "w": "9"}
    low, draws = offset_budget.evaluate("{0.5+swx*2}", names, 0.0, None)
    high, _ = offset_budget.evaluate("{0.5+swx*2}", names, 1.0, None)
    assert draws == 1
    assert high - low == pytest.approx(2 * 3e-3 / 6)


def test_unknown_name_fails_without_a_trial_value():
    with pytest.raises(runner.SimulationError, match="sw_rs"):
        offset_budget.evaluate("{sw_rs*2}", {}, 0.0, None)


def test_probes_sit_in_series_with_gates_and_resistors():
    netlist, devices, tree = offset_budget.probed(CELLS)
    assert "Rmm_xm1 mm_xm1 b 0.001" in netlist
    assert "xm1 a mm_xm1 s vss sky130_fd_pr__nfet_01v8 w=4 l=1" in netlist.lower()
    assert "Rmm_xr1 mm_xr1 a 0.001" in netlist
    assert "mm_xc1" not in netlist
    assert set(devices["pair"]) == {"xm1", "xr1"}
    assert tree["top"] == {"xp1": "pair", "xp2": "pair"}


def test_sources_replace_chosen_probes():
    netlist, _, _ = offset_budget.probed(CELLS, {("pair", "xm1")})
    assert "Vmm_xm1 mm_xm1 b dc 0" in netlist
    assert "Rmm_xm1" not in netlist


def test_unknown_kit_device_fails():
    with pytest.raises(runner.SimulationError, match="no mismatch rule"):
        offset_budget.probed(".subckt d a vss\nXd1 a vss sky130_fd_pr__diode_pw2nd_05v5 area=1\n.ends d\n")


class OneSigmaKit:
    """Threshold sigma of 7 mV for any device, and fails on an m that reaches the kit."""

    def threshold_sigma(self, model, params):
        assert "m" not in params
        return 7e-3


def test_fingers_written_with_m_draw_apart():
    row = {"role": "mosfet", "model": "sky130_fd_pr__pfet_01v8_lvt", "params": {"w": "2.53", "l": "1", "m": "7"},
           "device": "x1.xm6r"}
    assert offset_budget.input_sigma(row, OneSigmaKit(), "") == pytest.approx(7e-3 / 7 ** 0.5)
    row["params"] = {"w": "2.53", "l": "1"}
    assert offset_budget.input_sigma(row, OneSigmaKit(), "") == pytest.approx(7e-3)


def test_fewer_than_one_finger_fails():
    row = {"role": "mosfet", "model": "sky130_fd_pr__pfet_01v8_lvt", "params": {"w": "2.53", "l": "1", "m": "0"},
           "device": "x1.xm6r"}
    with pytest.raises(runner.SimulationError, match="m = 0"):
        offset_budget.input_sigma(row, OneSigmaKit(), "")
