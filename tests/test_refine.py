import numpy as np

from veetapline import bench, fit

TONES = np.array(bench.TONES)


def channel():
    omega = 2 * np.pi * TONES
    return 0.8e-3 * np.exp(-1j * omega * 120e-12) + 0.4e-3 * np.exp(-1j * omega * 200e-12)


def weights(lsb=3.0e-3 / 63):
    found = np.zeros((4, 2, 6, len(TONES)), complex)
    for tap in range(4):
        for bit in range(6):
            unit = lsb * (1 << bit) * np.exp(-2j * np.pi * TONES * tap * 90e-12)
            found[tap, 0, bit], found[tap, 1, bit] = unit, -unit
    return found


def compressed(codes):
    """A circuit whose taps lose gain as the total code grows, as they do when isum rises."""
    shrink = 1 - 0.15 * sum(abs(code) for code in codes) / (4 * 63)
    return channel() + shrink * (fit.residual(channel(), weights(), codes) - channel())


def test_refinement_recovers_what_the_bit_weights_miss(monkeypatch):
    def fake_states(context, states, analysis, probes, name, leakage=False):
        return {label: {"y": compressed(setting.taps)} for label, setting in states}

    monkeypatch.setattr(bench, "ac_states", fake_states)
    plain, _ = fit.fit_codes(channel(), weights())
    plain_db = fit.cancellation_db(channel(), compressed(plain)).min()
    codes, checked = bench.refine(None, (8, 8, 8), channel(), weights())
    assert checked == fit.cancellation_db(channel(), compressed(codes)).min()
    assert checked > plain_db + 6
    assert checked > 30
