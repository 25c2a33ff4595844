import math

import numpy as np
import pytest

from veetapline import bench, model, spice

BAND = np.linspace(1.9e9, 2.1e9, 5)


# SECTION FITS
def test_all_pass_section_comes_back():
    response = model.section(BAND, -0.55, -80e-12, 80e-12)
    gain, zero, pole = model.fit_section(BAND, response)
    assert gain == pytest.approx(-0.55, rel=1e-9)
    assert zero == pytest.approx(-80e-12, rel=1e-9)
    assert pole == pytest.approx(80e-12, rel=1e-9)


def test_section_with_unequal_zero_and_pole():
    response = model.section(BAND, 0.7, -30e-12, 95e-12)
    assert model.fit_section(BAND, response) == pytest.approx((0.7, -30e-12, 95e-12), rel=1e-9)
    # a left-half-plane zero is not read as a right-half-plane one
    response = model.section(BAND, 0.7, 30e-12, 95e-12)
    assert model.fit_section(BAND, response)[1] == pytest.approx(30e-12, rel=1e-9)


def test_lag_alone():
    response = 0.9 / (1 + 2j * math.pi * BAND * 12e-12)
    gain, zero, pole = model.fit_section(BAND, response, zero=False)
    assert (gain, zero, pole) == pytest.approx((0.9, 0.0, 12e-12), rel=1e-9)


def test_lead_fails_as_a_lag():
    # a lead has its pole in the right half plane, which the model cannot carry
    response = 0.9 / (1 - 2j * math.pi * BAND * 12e-12)
    with pytest.raises(ValueError, match="left half plane"):
        model.fit_section(BAND, response, zero=False)


def test_section_fit_needs_matching_finite_points():
    with pytest.raises(ValueError):
        model.fit_section(BAND, np.ones(4))
    with pytest.raises(ValueError):
        model.fit_section(BAND, np.array([1, 1, np.nan, 1, 1]))


# TAP
def test_tap_holds_its_weight_at_the_reference():
    weight = 1.2e-3 * np.exp(-1j * 0.9)
    response = model.tap_response(BAND, weight, 15e-12)
    assert response[2] == pytest.approx(weight, rel=1e-12)


def test_tap_lag_comes_back():
    weight = 1.2e-3 * np.exp(-1j * 0.9)
    response = model.tap_response(BAND, weight, 15e-12)
    assert model.fit_tap_lag(BAND, response) == pytest.approx(15e-12, rel=1e-3)
    response = model.tap_response(BAND, weight, 40e-12)
    assert model.fit_tap_lag(BAND, response) == pytest.approx(40e-12, rel=1e-3)


def test_tap_lag_needs_the_reference_in_the_band():
    with pytest.raises(ValueError):
        model.fit_tap_lag(np.linspace(1.7e9, 1.8e9, 5), np.ones(5))


# NOISE
def test_stage_noise_takes_out_what_the_stage_carries():
    # 2 nV at the buffer, a stage of 0.5, and 3 nV added at its output
    levels = [2e-9, math.hypot(0.5 * 2e-9, 3e-9)]
    assert model.stage_noise(levels, [0.5]) == pytest.approx([2e-9, 3e-9], rel=1e-9)
    levels = [3e-9, math.hypot(0.5 * 3e-9, 2e-9)]
    assert model.stage_noise(levels, [-0.5j]) == pytest.approx([3e-9, 2e-9], rel=1e-9)


def test_stage_noise_fails_where_a_stage_loses_noise():
    with pytest.raises(ValueError, match="less noise"):
        model.stage_noise([2e-9, 0.5e-9], [0.5])
    with pytest.raises(ValueError):
        model.stage_noise([2e-9, 1e-9], [0.5, 0.5])


# AGREEMENT
def test_agreement_reads_magnitude_and_phase():
    transistor = np.array([1e-3, 2e-3j])
    ours = transistor * np.array([10 ** (0.3 / 20), 10 ** (-0.1 / 20) * np.exp(1j * math.radians(4))])
    decibels, degrees = model.agreement(ours, transistor)
    assert decibels == pytest.approx(0.3)
    assert degrees == pytest.approx(4)


def test_agreement_picks_the_largest_error_in_either_order():
    transistor = np.array([1e-3, 1e-3])
    errors = np.array([10 ** (-0.6 / 20) * np.exp(-1j * math.radians(7)), 10 ** (0.2 / 20) * np.exp(1j * math.radians(2))])
    for order in (slice(None), slice(None, None, -1)):
        decibels, degrees = model.agreement(transistor[order] * errors[order], transistor[order])
        assert decibels == pytest.approx(-0.6)
        assert degrees == pytest.approx(-7)


def test_agreement_fails_on_missing_gains():
    with pytest.raises(ValueError):
        model.agreement(np.array([1e-3]), np.array([1e-3, 1e-3]))
    with pytest.raises(ValueError):
        model.agreement(np.array([1e-3]), np.array([0]))


# CARDS AND PLOTS
def test_cards_fail_without_a_run(tmp_path, monkeypatch):
    from veetapline import cards
    monkeypatch.setattr("sys.argv", ["cards", "--run", str(tmp_path / "none"), "--output", str(tmp_path / "out")])
    with pytest.raises(SystemExit, match="missing"):
        cards.main()


def echo_lines(label, values):
    return [f"acre {label} " + " ".join(f"{value.real:.12g}" for value in values),
            f"acim {label} " + " ".join(f"{value.imag:.12g}" for value in values)]


def test_model_cancellation_curve_reads_both_logs(tmp_path):
    from veetapline import plots
    points = model.CANCEL_BAND[2]
    zero = np.full(points, 1e-3 + 0.5e-3j)
    # 40 dB at every point but one, 20 dB there
    fitted = zero * 0.01
    fitted[7] = zero[7] * 0.1
    (tmp_path / "model_cancel_weights.log").write_text("\n".join(echo_lines("zero.y", zero)))
    (tmp_path / "model_cancel_check.log").write_text("\n".join(echo_lines("fitted.y", fitted)))
    frequencies, cancellation = plots.model_cancellation(tmp_path)
    assert frequencies[0] == pytest.approx(1.98) and frequencies[-1] == pytest.approx(2.02)
    assert cancellation[0] == pytest.approx(40) and cancellation[7] == pytest.approx(20)


def test_model_cancellation_curve_fails_on_a_short_log(tmp_path):
    from veetapline import plots
    zero = np.full(5, 1e-3 + 0j)
    (tmp_path / "model_cancel_weights.log").write_text("\n".join(echo_lines("zero.y", zero)))
    (tmp_path / "model_cancel_check.log").write_text("\n".join(echo_lines("fitted.y", zero * 0.01)))
    with pytest.raises(ValueError, match="points"):
        plots.model_cancellation(tmp_path)
    (tmp_path / "model_cancel_check.log").write_text("acre fitted.y 1 2 x\n")
    with pytest.raises(spice.SimulationError):
        plots.model_cancellation(tmp_path)


# EXTRACTION OF THE LINE
def synthetic_line(lags=(12e-12, 15e-12, 9e-12)):
    """A line of known sections: core k (1 - s tau) / (1 + s tau) with tau growing with the code, then a lag of 0.9."""
    s = 2j * math.pi * BAND
    line = {}
    for code in range(16):
        tau = 50e-12 + 6e-12 * code
        cores = [model.section(BAND, -0.7 + 0.01 * stage, -tau, tau) for stage in range(3)]
        line[code] = {"core": cores,
                      "stage": [core * 0.9 / (1 + s * lag) for core, lag in zip(cores, lags)],
                      "buffer": 0.8 / (1 + s * 20e-12),
                      "input": 0.02 + s * 100e-15}
    return line


def test_line_parameters_come_back():
    parameters = model.line_parameters(synthetic_line(), BAND, (6, 6, 6))
    assert parameters["gin"] == pytest.approx(0.02)
    assert parameters["cinp"] == pytest.approx(100e-15)
    assert parameters["kin"] == pytest.approx(0.8, rel=1e-9)
    assert parameters["tzin"] == pytest.approx(0, abs=1e-18)
    assert parameters["tpin"] == pytest.approx(20e-12, rel=1e-9)
    assert [parameters[f"tb{stage}"] for stage in (1, 2, 3)] == pytest.approx([12e-12, 15e-12, 9e-12], rel=1e-9)
    for code in (0, 6, 15):
        tau = 50e-12 + 6e-12 * code
        assert parameters[f"k2_{code}"] == pytest.approx(0.9 * -0.69, rel=1e-9)
        assert parameters[f"tz2_{code}"] == pytest.approx(-tau, rel=1e-9)
        assert parameters[f"tp2_{code}"] == pytest.approx(tau, rel=1e-9)


def test_a_line_of_some_codes_gives_their_sections_alone():
    line = {code: value for code, value in synthetic_line().items() if 4 <= code <= 11}
    parameters = model.line_parameters(line, BAND, (6, 6, 6))
    assert parameters["tp3_11"] == pytest.approx(50e-12 + 66e-12, rel=1e-9)
    assert not any(f"k{stage}_{code}" in parameters for stage in (1, 2, 3) for code in (0, 3, 12, 15))


def test_tuned_code_is_the_core_at_ninety_degrees():
    line = synthetic_line()
    # tau = 1/omega at 2 GHz lies between codes 5 (80 ps) and 6 (86 ps), nearer 5
    assert bench.tuned_codes(line, 2) == (5, 5, 5)
    assert bench.tuned_codes(line, 0) == (6, 6, 6)
