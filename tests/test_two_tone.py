import numpy as np
import pytest

from veetapline import measure

LOW, HIGH = 1.95e9, 2.05e9
TIME = np.arange(6251) * 4e-12


def isum(fundamentals=(135e-6, 127e-6), products=(0.725e-6, 0.619e-6), beat=4.6e-6):
    """Two-tone current at isum as the canceller gives it: a settling DC level and second-order products beside."""
    def tone(amplitude, frequency, phase):
        return amplitude * np.cos(2 * np.pi * frequency * TIME + phase)

    return (3.38e-3 + 3e-6 * np.exp(-TIME / 8e-9)
            + tone(fundamentals[0], LOW, 0.3) + tone(fundamentals[1], HIGH, -1.1)
            + tone(products[0], 2 * LOW - HIGH, 2.0) + tone(products[1], 2 * HIGH - LOW, -0.4)
            + tone(beat, HIGH - LOW, 0.7) + tone(1.0e-6, 2 * LOW, 0.1) + tone(1.9e-6, LOW + HIGH, 1.2)
            + tone(0.9e-6, 2 * HIGH, -2.5))


def test_weaker_fundamental_and_larger_product():
    fundamental, product = measure.two_tone_levels(TIME, isum(), LOW, HIGH, 5e-9, 25e-9)
    assert fundamental == pytest.approx(127e-6, rel=1e-3)
    assert product == pytest.approx(0.725e-6, rel=1e-3)


def test_either_tone_may_be_the_weaker_and_either_product_the_larger():
    signal = isum(fundamentals=(127e-6, 135e-6), products=(0.619e-6, 0.725e-6))
    fundamental, product = measure.two_tone_levels(TIME, signal, LOW, HIGH, 5e-9, 25e-9)
    assert fundamental == pytest.approx(127e-6, rel=1e-3)
    assert product == pytest.approx(0.725e-6, rel=1e-3)


def test_the_beat_does_not_reach_the_products():
    quiet = measure.two_tone_levels(TIME, isum(beat=0.0), LOW, HIGH, 5e-9, 25e-9)[1]
    loud = measure.two_tone_levels(TIME, isum(beat=20e-6), LOW, HIGH, 5e-9, 25e-9)[1]
    assert loud == pytest.approx(quiet, rel=1e-3)
    # the third-order products alone read the upper product several percent low
    plain = abs(measure.tones(TIME, isum(products=(0.619e-6, 0.725e-6)), [LOW, HIGH, 2 * LOW - HIGH, 2 * HIGH - LOW],
                              5e-9, 25e-9))
    assert plain[3] < 0.97 * 0.725e-6


def test_bad_tones_and_runs_fail():
    with pytest.raises(ValueError):
        measure.two_tone_levels(TIME, isum(), HIGH, LOW, 5e-9, 25e-9)
    with pytest.raises(ValueError):
        measure.two_tone_levels(TIME, isum(), LOW, 2 * LOW, 5e-9, 25e-9)
    with pytest.raises(ValueError):
        measure.two_tone_levels(TIME, isum(), LOW, HIGH, 5e-9, 14e-9)
    with pytest.raises(ValueError):
        measure.two_tone_levels(TIME, isum(), LOW, HIGH, 5e-9, 30e-9)
    broken = isum()
    broken[3000] = np.nan
    with pytest.raises(ValueError):
        measure.two_tone_levels(TIME, broken, LOW, HIGH, 5e-9, 25e-9)
    with pytest.raises(ValueError):
        measure.two_tone_levels(TIME, isum()[:-1], LOW, HIGH, 5e-9, 25e-9)
