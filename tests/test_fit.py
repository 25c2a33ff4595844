import numpy as np
import pytest
from scipy import optimize

from veetapline import fit

TONES = np.array([1.98e9, 1.99e9, 2.00e9, 2.01e9, 2.02e9])


def ideal_weights(lsb=2.6e-3 / 63, delays=(0.0, 80e-12, 160e-12, 240e-12)):
    weights = np.zeros((4, 2, 6, len(TONES)), complex)
    for tap, delay in enumerate(delays):
        for bit in range(6):
            unit = lsb * (1 << bit) * np.exp(-2j * np.pi * TONES * delay)
            weights[tap, 0, bit], weights[tap, 1, bit] = unit, -unit
    return weights


def channel():
    omega = 2 * np.pi * TONES
    return 0.8e-3 * np.exp(-1j * omega * 120e-12) + 0.4e-3 * np.exp(-1j * omega * 200e-12)


def test_tap_gain_adds_bits_and_takes_the_sign():
    weights = ideal_weights()
    assert np.allclose(fit.tap_gain(weights[1], 5), weights[1, 0, 0] + weights[1, 0, 2])
    assert np.allclose(fit.tap_gain(weights[1], -5), weights[1, 1, 0] + weights[1, 1, 2])
    assert np.allclose(fit.tap_gain(weights[1], 0), 0)
    with pytest.raises(ValueError):
        fit.tap_gain(weights[1], 64)


def test_known_channel_cancels_past_the_quantization_floor():
    codes, worst = fit.fit_codes(channel(), ideal_weights())
    assert worst > 35
    assert all(abs(code) <= 30 for code in codes)
    remainder = fit.residual(channel(), ideal_weights(), codes)
    assert np.all(fit.cancellation_db(channel(), remainder) >= worst - 1e-9)


def test_a_swapped_sign_is_found_and_not_cancelled():
    weights = ideal_weights()
    codes, _ = fit.fit_codes(channel(), weights)
    flipped = [-code for code in codes]
    assert fit.cancellation_db(channel(), fit.residual(channel(), weights, flipped)).min() < 0


def test_a_halved_lsb_doubles_the_settings():
    codes, _ = fit.fit_codes(channel(), ideal_weights())
    signs = tuple(int(code < 0) for code in codes)
    settings, _ = fit.continuous(channel(), ideal_weights(), signs=signs)
    halved, _ = fit.continuous(channel(), ideal_weights(lsb=1.3e-3 / 63), signs=signs)
    assert np.allclose(halved, 2 * settings)
    assert np.max(np.abs(settings)) > 5


def test_unequal_signs_are_fitted_each_on_its_own():
    # the negative sign of every tap turns 25 degrees away from the exact opposite and is 40 % stronger
    weights = ideal_weights()
    weights[:, 1] *= 1.4 * np.exp(1j * np.radians(25))
    codes, worst = fit.fit_codes(channel(), weights)
    assert worst > 30
    assert fit.cancellation_db(channel(), fit.residual(channel(), weights, codes)).min() == pytest.approx(worst)


def test_a_channel_beyond_full_scale_is_not_cancelled():
    codes, worst = fit.fit_codes(10 * channel(), ideal_weights())
    assert worst < 10
    assert max(abs(code) for code in codes) == fit.FULL_SCALE


def test_cancellation_rejects_mismatched_inputs():
    with pytest.raises(ValueError):
        fit.cancellation_db(channel(), channel()[:3])
    with pytest.raises(ValueError):
        fit.cancellation_db(np.zeros(5), channel())


def weak_tap_weights(weak):
    """Ideal weights with one tap at 8 % of the others' strength, too weak for its share of the channel."""
    weights = ideal_weights()
    weights[weak] *= 0.08
    return weights


def clamped(leakage, weights, signs):
    """The earlier fit: unbounded non-negative least squares, then magnitudes above full scale cut to it."""
    columns = np.array([weights[tap, sign].sum(axis=0) / fit.FULL_SCALE for tap, sign in enumerate(signs)]).T
    stacked = np.vstack([columns.real, columns.imag])
    magnitudes, _ = optimize.nnls(stacked, -np.concatenate([leakage.real, leakage.imag]))
    magnitudes = np.minimum(magnitudes, fit.FULL_SCALE)
    return np.array([-value if sign else value for value, sign in zip(magnitudes, signs)])


@pytest.mark.parametrize("weak", [1, 2])
def test_a_tap_beyond_full_scale_is_bounded_inside_the_solve(weak):
    weights = weak_tap_weights(weak)
    codes, worst = fit.fit_codes(channel(), weights)
    signs = tuple(int(code < 0) for code in codes)
    settings, remainder = fit.continuous(channel(), weights, signs=signs)
    assert abs(settings[weak]) == pytest.approx(fit.FULL_SCALE)
    assert max(abs(settings[tap]) for tap in range(4) if tap != weak) < fit.FULL_SCALE - 1
    old = clamped(channel(), weights, signs)
    assert abs(old[weak]) == fit.FULL_SCALE
    old_remainder = np.sum(np.abs(fit.residual(channel(), weights, np.round(old).astype(int))) ** 2)
    assert remainder < old_remainder / 100
    old_db = fit.cancellation_db(channel(), fit.residual(channel(), weights, np.round(old).astype(int))).min()
    assert worst > old_db + 6
    assert abs(codes[weak]) >= fit.FULL_SCALE - 2


def test_garbled_or_empty_weight_tables_fail():
    weights = ideal_weights()
    with pytest.raises(ValueError):
        fit.fit_codes(channel(), [])
    with pytest.raises(ValueError):
        fit.fit_codes(channel(), weights[:, :, :, :3])
    with pytest.raises(ValueError):
        fit.fit_codes(channel(), np.zeros_like(weights))
    broken = weights.copy()
    broken[2, 1, 4, 0] = np.nan
    with pytest.raises(ValueError):
        fit.fit_codes(channel(), broken)
    with pytest.raises(ValueError):
        fit.continuous(channel(), [[["a"]]])
