import math

import pytest

from benches import noise_budget

M6 = "onoise_total.m.xdut.xgyrator.xgm2.xm6.msky130_fd_pr__pfet_01v8_lvt"
SP = "onoise_total.m.xdut.xgyrator.xgm1.xsp.msky130_fd_pr__nfet_01v8"
RS = "onoise_total_r.xdut.xterm.xrs1.x0"


def printout(total, m6, sp, body, head, source):
    return "\n".join([
        f"onoise_total = {total:.10e}",
        f"{M6} = {m6:.10e}",
        f"{M6}.id = {m6 * 0.8:.10e}",
        f"{M6}.1overf = {m6 * 0.6:.10e}",
        f"{SP} = {sp:.10e}",
        f"{SP}.id = {sp:.10e}",
        f"{RS}.rbody = {body:.10e}",
        f"{RS}.rbody_thermal = {body:.10e}",
        f"{RS}.rhead = {head:.10e}",
        f"{RS}.rhead_1overf = 0.0000000000e+00",
        f"onoise_total_rsource = {source:.10e}",
        f"onoise_total_rsource_thermal = {source:.10e}",
        "inoise_total = 1.0e-03",
    ])


def test_device_totals_add_as_powers():
    total = math.sqrt(3e-5 ** 2 + 4e-5 ** 2 + 1e-5 ** 2 + 2e-5 ** 2 + 0.5e-5 ** 2)
    parsed_total, powers = noise_budget.device_powers(printout(total, 3e-5, 4e-5, 1e-5, 2e-5, 0.5e-5))
    assert parsed_total == pytest.approx(total)
    assert powers["xdut.xgyrator.xgm2.xm6"] == pytest.approx(9e-10)
    assert powers["xdut.xgyrator.xgm1.xsp"] == pytest.approx(16e-10)
    assert powers["xdut.xterm.xrs1"] == pytest.approx(1e-10 + 4e-10)
    assert powers["rsource"] == pytest.approx(0.25e-10)


def test_groups_by_block_and_role():
    total = math.sqrt(3e-5 ** 2 + 4e-5 ** 2 + 1e-5 ** 2 + 2e-5 ** 2 + 0.5e-5 ** 2)
    groups = noise_budget.budget(*noise_budget.device_powers(printout(total, 3e-5, 4e-5, 1e-5, 2e-5, 0.5e-5)))
    assert groups == pytest.approx({"gm2_pmos_outputs": 9e-10, "gm1_nmos_outputs": 16e-10,
                                    "terminations": 5e-10, "bench_resistors": 0.25e-10})


def test_rest_fingers_and_unit_resistors_join_their_group():
    assert noise_budget.group_of("xdut.xgyrator.xgm1.xm6r") == "gm1_pmos_outputs"
    assert noise_budget.group_of("xdut.xgyrator.xgm1.xu6c") == "gm1_pmos_outputs"
    assert noise_budget.group_of("xdut.xgyrator.xgm2.xsnr") == "gm2_nmos_outputs"
    assert noise_budget.group_of("xdut.xgyrator.xgm2.xwpg") == "gm2_nmos_outputs"
    assert noise_budget.group_of("xdut.xgyrator.xgm2.xcn") == "gm2_nmos_outputs"
    assert noise_budget.group_of("xdut.xgyrator.xgm2.xc4") == "gm2_loads"
    assert noise_budget.group_of("xdut.xgyrator.xgm1.xoff7") == "gm1_range_switch"


def test_missing_power_fails():
    # the total holds twice the devices' power
    total = math.sqrt(2 * (3e-5 ** 2 + 4e-5 ** 2 + 1e-5 ** 2 + 2e-5 ** 2 + 0.5e-5 ** 2))
    with pytest.raises(ValueError, match="add to"):
        noise_budget.budget(*noise_budget.device_powers(printout(total, 3e-5, 4e-5, 1e-5, 2e-5, 0.5e-5)))


def test_garbled_or_missing_input_fails():
    with pytest.raises(ValueError, match="unparsed"):
        noise_budget.device_powers("onoise_total = 1e-4\nonoise_total.m.x1 = nonsense\n")
    with pytest.raises(ValueError, match="no onoise_total"):
        noise_budget.device_powers(f"{M6} = 1e-5\n")
    with pytest.raises(ValueError, match="no device"):
        noise_budget.device_powers("onoise_total = 1e-4\n")
    with pytest.raises(ValueError, match="unknown device kind"):
        noise_budget.device_powers("onoise_total = 1e-4\nonoise_total.q.xdut.x1 = 1e-5\n")


def test_device_outside_every_group_fails():
    with pytest.raises(ValueError, match="no group"):
        noise_budget.group_of("xdut.xgyrator.xgm1.xnew")
    with pytest.raises(ValueError, match="no block"):
        noise_budget.group_of("xdut.xother.x1")
