import math

import numpy as np
import pytest

from veetapline import budget, devices, fit


def test_allpass_group_delay_at_omega_tau_one_is_tau():
    tau = 1 / (2 * math.pi * 2e9)
    assert budget.group_delay_ps(tau) == pytest.approx(tau * 1e12, rel=1e-9)
    assert budget.group_delay_ps(tau) == pytest.approx(79.58, abs=0.01)


def test_stage_at_the_design_point_is_an_allpass_of_unit_omega_tau():
    rows = devices.read()
    line = budget.stage(budget.POINT, budget.Devices(rows, "tt"))
    assert line["ratio"] == pytest.approx(10 / 11)
    assert line["tau_ps"] == pytest.approx(79.58, abs=0.05)
    assert line["g_ms"] * line["load_ohms"] / 1e3 == pytest.approx(line["ratio"])


def test_quantization_floor_of_a_channel_on_the_code_grid():
    frequencies = budget.TONES
    weights = budget.ideal_weights(frequencies, 2.6)
    # a channel that equals codes -20 and 9 on taps 1 and 2 is cancelled exactly
    channel = -(fit.tap_gain(weights[1], -20) + fit.tap_gain(weights[2], 9))
    codes, worst = fit.fit_codes(channel, weights)
    assert codes[1:3] == [-20, 9]
    assert worst > 100


def test_quantization_of_the_bench_channel_is_near_the_budget_line():
    worst, codes = budget.quantization_db(2.6)
    assert 30 < worst < 60
    assert max(abs(code) for code in codes) <= 30


def test_losses_add_as_powers():
    assert budget.total_loss_db([-30.0, -30.0]) == pytest.approx(30 - 10 * math.log10(2))
    assert budget.total_loss_db([-20.0]) == pytest.approx(20.0)
    assert budget.total_loss_db([-40.0, -20.0]) == budget.total_loss_db([-20.0, -40.0])


def test_noise_parts_add_in_power():
    rows = devices.read()
    hot = budget.Devices(rows, "slow_hot")
    line = budget.stage(budget.POINT, hot)
    tap_table = budget.taps(budget.POINT, hot, budget.levels(budget.POINT, line))
    parts, total = budget.isum_noise(budget.POINT, hot, line, tap_table, (1, 1, 1, 1))
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in parts.values())))
    worst = budget.worst_noise(budget.POINT, hot, line, tap_table)
    assert worst["worst_pa"] >= worst["all_positive_pa"]


def test_risks_are_sorted_whatever_the_order():
    fake = {"power": {"power_mw": 30.0}, "noise": {"worst_pa": 50.0, "all_positive_pa": 40.0},
            "iip3": {"total_dbm": 12.0}, "cancel": {"transistor_db": 25.0, "model_db": 27.0}}
    names = [name for name, *_ in budget.risks(fake)]
    assert names[0] == "noise (worst sign pattern)"
    fake["power"]["power_mw"] = 80.0
    assert budget.risks(fake)[0][0] == "power"


def test_device_interpolation_and_its_range():
    table = budget.Devices(devices.read(), "tt")
    low, high = table.at("nmos", 0.35, 8.0, "id_ua_per_um"), table.at("nmos", 0.35, 12.0, "id_ua_per_um")
    assert low > high > 0
    with pytest.raises(ValueError):
        table.at("nmos", 0.35, 60.0, "id_ua_per_um")


def test_garbled_device_table_fails(tmp_path):
    good = devices.TABLE.read_text().split("\n")
    bad = tmp_path / "bad.csv"
    bad.write_text("\n".join(good[:3] + [good[3].replace(",", ",x", 1)] + good[4:]))
    with pytest.raises(ValueError):
        devices.read(bad)
    columns = tmp_path / "columns.csv"
    columns.write_text("\n".join([good[0], good[1].replace("gamma", "noise")] + good[2:]))
    with pytest.raises(ValueError):
        devices.read(columns)
    with pytest.raises(FileNotFoundError):
        devices.read(tmp_path / "missing.csv")


def test_device_parser_rejects_an_incomplete_point():
    log = "point = 0.5\n@n.xm.nsg13_lv_nmos[ids] = 1e-4\n"
    with pytest.raises(Exception):
        devices.parse(log, "nmos", 0.35, "tt")
