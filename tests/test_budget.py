import cmath
import math

import pytest

from veetapline import blocks, budget, fit

CASE = "tests/cases/blocks.csv"


def rows():
    return blocks.read(CASE)


def test_allpass_group_delay_at_omega_tau_one_is_tau():
    assert budget.IDEAL_DELAY_PS == pytest.approx(1e12 / (2 * math.pi * 2e9))
    assert budget.IDEAL_DELAY_PS == pytest.approx(79.58, abs=0.01)


def test_stage_from_its_admittances():
    stage = budget.line(budget.Corner(rows(), "tt"))
    # g/G of 3 over 4.5 and C_F 100 fF against C_p 50 fF both give 2/3, and the buffer gives 0.9
    assert stage["core"] == pytest.approx(2 / 3)
    assert stage["gain"] == pytest.approx(0.6)
    assert stage["delay_ps"] == pytest.approx(79.58 + 5.0, abs=0.01)


def test_core_is_the_geometric_mean_of_its_two_ratios():
    changed = [dict(row, value=1.2) if row["figure"] == "core_g_ms" else
               dict(row, value=0.9) if row["figure"] == "coupling_gain" else row for row in rows()]
    stage = budget.line(budget.Corner(changed, "tt"))
    # g/G = 1.2/4.5 against C_F/(C_F + C_p) = 2/3
    assert stage["core"] == pytest.approx(math.sqrt(1.2 / 4.5 * 2 / 3))
    assert stage["core"] == pytest.approx(0.4216, abs=1e-4)
    assert stage["gain"] == pytest.approx(0.4216 * 0.9 * 0.9, abs=1e-4)


def test_core_phase_is_ninety_degrees_where_the_geometric_mean_holds():
    # first-order core (g - jwC_F)/(G + jw(C_F + C_p)) with its two corner phases adding to 90 degrees
    g, conductance, cf = 2.3e-3, 2.8e-3, 160e-15
    cp = g * conductance / (budget.OMEGA ** 2 * cf) - cf
    response = (g - 1j * budget.OMEGA * cf) / (conductance + 1j * budget.OMEGA * (cf + cp))
    assert abs(abs(cmath.phase(response)) - math.pi / 2) < 1e-9
    assert abs(response) == pytest.approx(math.sqrt(g / conductance * cf / (cf + cp)))


def test_stage_agreement_is_the_ratio_of_budget_to_bench():
    ratios = budget.stage_agreement(rows())
    assert ratios["tt"] == pytest.approx(0.6 / 0.62)
    assert set(ratios) == {"tt", "slow_hot"}


def test_taps_need_more_at_the_gate_further_down_the_line():
    hot = budget.Corner(rows(), "slow_hot")
    design = budget.design_taps(hot, budget.line(hot))
    gates = [tap["gate_ms"] for tap in design]
    assert gates == sorted(gates)
    # each level down the line costs the stage gain of 0.6
    assert gates[1] / gates[0] == pytest.approx(1 / 0.6)
    share = budget.output_share(hot)
    assert gates[0] * 0.76 * share == pytest.approx(budget.TARGET_MS)


def test_tap_zero_takes_its_iip3_floor():
    hot = budget.Corner(rows(), "slow_hot")
    tap = budget.design_taps(hot, budget.line(hot))[0]
    # 3 I / G of swing at the pair, with I per tail, for +12 dBm at rfin
    swing = math.sqrt(2 * 50 * 1e-3 * 10 ** 1.2) * tap["level"]
    assert tap["iip3_floor_ma"] == pytest.approx(2 * tap["gate_ms"] * swing / 3)
    assert tap["current_ma"] >= tap["iip3_floor_ma"]
    assert budget.iip3(hot, [tap])["tap_dbm"] == pytest.approx(budget.IIP3_TARGET_DBM, abs=0.05)


def test_noise_parts_add_in_power_and_the_worst_pattern_is_no_lower():
    hot = budget.Corner(rows(), "slow_hot")
    stage = budget.line(hot)
    design = budget.design_taps(hot, stage)
    parts, total = budget.isum_noise(hot, stage, design, (1, 1, 1, 1))
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in parts.values())))
    worst = budget.worst_noise(hot, stage, design)
    assert worst["worst_pa"] >= worst["all_positive_pa"]
    quiet = budget.worst_noise(hot, stage, design, line_scale=0.0)
    assert quiet["parts"]["line"] == 0 and quiet["worst_pa"] < worst["worst_pa"]


def test_taps_own_noise_is_the_ratio_times_four_kt_g():
    hot = budget.Corner(rows(), "slow_hot")
    stage = budget.line(hot)
    tap = [{"gate_ms": 10.0, "level": 1.0}]
    parts, _ = budget.isum_noise(hot, stage, tap * 4, (1, 1, 1, 1), line_scale=0.0)
    expected = math.sqrt(4 * 2.5 * budget.four_kt(85.0) * 10e-3) * 1e12
    assert parts["taps"] == pytest.approx(expected)


def test_rows_out_of_reach_are_printed_with_their_numbers():
    result = budget.evaluate(rows(), scales=[1.2, 1.4, 1.6, 1.9])
    report = budget.text(result)
    assert "noise:" in report.split("OUT OF REACH WITHIN 36 mW")[1]
    assert result["rows"]["power"][1] == "tt"


def test_missing_figure_names_the_bench():
    partial = [row for row in rows() if row["figure"] != "cp_ff"]
    with pytest.raises(KeyError, match="cp_ff"):
        budget.line(budget.Corner(partial, "tt"))
    with pytest.raises(ValueError):
        budget.Corner(rows(), "nowhere")


def test_comparison_picks_the_worst_in_both_orders(tmp_path):
    result = {"rows": {"noise": (30.0, "slow_hot"), "iip3": (11.0, "tt"), "group_delay": (80.0, "tt"),
                       "tap_full_scale": (2.0, "slow_hot"), "isum_admittance": (2.0, "tt"), "power": (35.0, "tt")}}
    for order in ((20.0, 40.0), (40.0, 20.0)):
        values = tmp_path / "values.csv"
        values.write_text("row,where,value,unit,netlist\n" + "".join(
            f"noise,{where},{value},pA/rtHz,schematic\niip3,{where},{value / 4},dBm,schematic\n"
            for where, value in zip(("tt", "slow_hot"), order)))
        simulated = budget.simulated(values)
        assert simulated["noise"][0] == 40.0 and simulated["iip3"][0] == 5.0
    report = budget.comparison(result, values)
    assert "noise: predicted 30 at slow_hot, simulated 40 at" in report and "FINDING" in report
    assert "power: predicted 35 at tt, no simulated figure" in report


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


def test_committed_block_table_agrees_with_its_stage_bench():
    # the budget's stage from measured C_F, C_p and buffer gain, against the same bench's stage gain
    ratios = budget.stage_agreement()
    assert set(ratios) == {"tt", "slow_hot"}
    for ratio in ratios.values():
        assert abs(ratio - 1) <= 0.1
