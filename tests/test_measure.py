import math

import numpy as np
import pytest

from veetapline import measure


def test_tones_recover_amplitude_and_phase():
    time = np.linspace(0, 6e-9, 6001)
    signal = 0.3 * np.cos(2 * np.pi * 2e9 * time - 0.7) + 0.05 * np.cos(2 * np.pi * 1.8e9 * time)
    values = measure.tones(time, signal, [2e9, 1.8e9], 1e-9, 6e-9)
    assert abs(values[0]) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(values[0]) == pytest.approx(-0.7, abs=1e-4)
    assert values[1] == pytest.approx(0.05, abs=1e-5)
    flipped = measure.tones(time, -signal, [2e9, 1.8e9], 1e-9, 6e-9)
    assert flipped[0] == pytest.approx(-values[0])


def test_tones_ignore_a_settling_dc_level():
    time = np.linspace(0, 10e-9, 5001)
    settling = 2e-3 * np.exp(-time / 3e-9)
    signal = settling + 1e-5 * np.cos(2 * np.pi * 2e9 * time + 0.3)
    value = measure.tones(time, signal, [2e9], 2e-9, 8e-9)[0]
    assert abs(value) == pytest.approx(1e-5, rel=0.02)
    assert np.angle(value) == pytest.approx(0.3, abs=0.02)
    # a whole-period correlation without the drift terms misses by more than the tone itself
    window = (time >= 2e-9) & (time <= 8e-9)
    plain = 2 * np.mean(signal[window] * np.exp(-2j * np.pi * 2e9 * time[window]))
    assert abs(plain - value) > 1e-5


def test_two_tones_and_their_products_apart_in_a_short_window():
    low, high = 1.95e9, 2.05e9
    products = [2 * low - high, 2 * high - low]
    time = np.linspace(0, 13e-9, 13001)
    signal = (1e-3 * np.cos(2 * np.pi * low * time) + 0.9e-3 * np.cos(2 * np.pi * high * time + 1.0)
              + 1e-5 * np.cos(2 * np.pi * products[0] * time) + 2e-5 * np.cos(2 * np.pi * products[1] * time - 2.0))
    values = measure.tones(time, signal, [low, high] + products, 3e-9, 13e-9)
    assert np.abs(values) == pytest.approx([1e-3, 0.9e-3, 1e-5, 2e-5], rel=1e-3)


def test_tones_reject_short_windows_and_garbage():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        measure.tones(time, np.sin(time), [2e9], 0.9e-9, 1e-9)
    with pytest.raises(ValueError):
        measure.tones(time, np.full(100, np.nan), [2e9], 0, 1e-9)
    with pytest.raises(ValueError):
        measure.tones(time[::-1], np.sin(time), [2e9], 0, 1e-9)
    with pytest.raises(ValueError):
        measure.tones(time, np.sin(time), [2e9, 2.01e9], 0, 1e-9)
    with pytest.raises(ValueError):
        measure.tones(time, np.sin(time), [], 0, 1e-9)
    with pytest.raises(ValueError):
        measure.tones(time, np.sin(time[:50]), [2e9], 0, 1e-9)


def test_group_delay_of_a_first_order_allpass_at_omega_tau_one():
    tau = 1 / (2 * np.pi * 2e9)
    frequencies = np.array([1.995e9, 2e9, 2.005e9])
    s = 2j * np.pi * frequencies
    response = -(1 - s * tau) / (1 + s * tau)
    # 2 tau / (1 + (omega tau)^2) is tau at omega tau = 1
    assert measure.group_delay(frequencies, response) == pytest.approx(tau, rel=1e-3)
    assert measure.omega_tau(response[1]) == pytest.approx(1.0, rel=1e-3)


def test_group_delay_sign_of_a_pure_delay():
    frequencies = np.array([1.995e9, 2e9, 2.005e9])
    assert measure.group_delay(frequencies, np.exp(-2j * np.pi * frequencies * 120e-12)) == pytest.approx(120e-12, rel=1e-6)
    assert measure.group_delay(frequencies, np.exp(2j * np.pi * frequencies * 120e-12)) == pytest.approx(-120e-12, rel=1e-6)


def test_omega_tau_is_not_fooled_by_a_non_inverting_stage():
    tau = 0.6 / (2 * np.pi * 2e9)
    s = 2j * np.pi * 2e9
    assert measure.omega_tau(-(1 - s * tau) / (1 + s * tau)) == pytest.approx(0.6, rel=1e-6)
    # without the inversion the lag reads as more than half a turn
    assert measure.omega_tau((1 - s * tau) / (1 + s * tau)) == math.inf


def test_iip3_from_known_amplitudes():
    # IM3 40 dB below the fundamental at -10 dBm puts IIP3 at +10 dBm
    assert measure.iip3_dbm(-10, 1.0, 0.01) == pytest.approx(10.0)
    assert measure.iip3_dbm(-10, 1.0, 0.02) < 10
    with pytest.raises(ValueError):
        measure.iip3_dbm(-10, 1.0, 0.0)


def test_projection_takes_the_full_scale_direction_and_its_length():
    gains = np.arange(64) * 0.04e-3 * np.exp(1j * 0.3) + 5e-6j
    along = measure.projection(gains)
    assert along[-1] - along[0] == pytest.approx(63 * 0.04e-3)
    backwards = measure.projection(gains[::-1])
    assert backwards[-1] - backwards[0] == pytest.approx(63 * 0.04e-3)
    assert np.all(np.diff(along) > 0)
    assert np.all(np.diff(backwards) > 0)
    with pytest.raises(ValueError):
        measure.projection([1.0])


def test_monotonic_steps_count_a_swapped_pair_in_both_signs():
    gains = (np.arange(64) * 0.04e-3) * np.exp(1j * 0.3)
    assert measure.nonmonotonic_steps(gains) == 0
    swapped = gains.copy()
    swapped[[31, 32]] = swapped[[32, 31]]
    assert measure.nonmonotonic_steps(swapped) == 1
    assert measure.nonmonotonic_steps(-swapped) == 1
    flat = gains.copy()
    flat[40] = flat[39]
    assert measure.nonmonotonic_steps(flat) == 1
    with pytest.raises(ValueError):
        measure.nonmonotonic_steps([1.0])


def test_worst_picks_in_both_orders():
    assert measure.worst([3.0, 7.0]) == 7.0
    assert measure.worst([7.0, 3.0]) == 7.0
    assert measure.worst([3.0, 7.0], largest=False) == 3.0
    assert measure.worst([7.0, 3.0], largest=False) == 3.0
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, float("nan")])


def test_tian_loop_gain_of_a_known_loop():
    # forward gain K into an output impedance Zy, loaded by Zx; the joined loop gain is K Zx/(Zx+Zy)
    k, zx, zy = 40.0, 1e4, 2e3
    ratio = zy / zx
    tv, ti = k + ratio, (1 + k) / ratio
    assert measure.tian_loop_gain(tv, ti) == pytest.approx(k * zx / (zx + zy))


def test_phase_margin_of_one_and_two_pole_loops():
    frequencies = np.logspace(3, 11, 400)
    s = 2j * np.pi * frequencies
    one_pole = 1000 / (1 + s / (2 * np.pi * 1e4))
    assert measure.phase_margin(frequencies, one_pole) == pytest.approx(90.06, abs=0.5)
    second = 2 * np.pi * 1e7
    two_pole = one_pole / (1 + s / second)
    # crossing near 9.3 MHz, where the second pole takes 43 degrees
    assert measure.phase_margin(frequencies, two_pole) == pytest.approx(52, abs=2)
    # positive feedback reads as no margin
    assert measure.phase_margin(frequencies, -one_pole) < 1
    with pytest.raises(ValueError):
        measure.phase_margin(frequencies, 0.5 / (1 + s))


def test_core_lag_of_a_core_at_and_off_omega_tau_one():
    s = 2j * np.pi * 2e9
    for omega_tau, lag in ((1.0, 90.0), (0.5, 2 * math.degrees(math.atan(0.5))), (2.0, 2 * math.degrees(math.atan(2.0)))):
        tau = omega_tau / (2 * np.pi * 2e9)
        assert measure.core_lag_deg(-0.7 * (1 - s * tau) / (1 + s * tau)) == pytest.approx(lag, abs=1e-6)
    # a core without its inversion lags by half a turn more, so it never reads near 90 degrees
    tau = 1 / (2 * np.pi * 2e9)
    assert measure.core_lag_deg((1 - s * tau) / (1 + s * tau)) == pytest.approx(270.0)
    with pytest.raises(ValueError):
        measure.core_lag_deg(0)
    with pytest.raises(ValueError):
        measure.core_lag_deg(complex("nan"))
