import itertools

import numpy as np
from scipy import optimize

FULL_SCALE = 63
BITS = 6


def tap_gain(weights, code):
    """Complex gain of one tap at each tone for a signed code, from its bit weights.

    weights has shape (2, BITS, tones): sign 0 (positive codes) and sign 1 (negative codes), one row a bit.
    """
    weights = np.asarray(weights)
    if code == 0:
        return np.zeros(weights.shape[-1], complex)
    sign = 0 if code > 0 else 1
    magnitude = abs(int(code))
    if magnitude > FULL_SCALE:
        raise ValueError(f"code {code} is beyond full scale")
    bits = [(magnitude >> bit) & 1 for bit in range(BITS)]
    return np.tensordot(bits, weights[sign], axes=1)


def residual(leakage, weights, codes, zero=None):
    """Summing-node response with the canceller on. zero is the response of the taps at code 0 (the line's offset)."""
    total = np.asarray(leakage, complex).copy()
    if zero is not None:
        total = total + np.asarray(zero, complex)
    for tap, code in enumerate(codes):
        total = total + tap_gain(weights[tap], code)
    return total


def cancellation_db(leakage, remainder):
    """Cancellation at each tone in dB: leakage over what is left."""
    leakage, remainder = np.abs(np.asarray(leakage, complex)), np.abs(np.asarray(remainder, complex))
    if leakage.shape != remainder.shape or not np.all(leakage > 0):
        raise ValueError("leakage and remainder must have the same tones and the leakage no zero")
    return 20 * np.log10(leakage / np.maximum(remainder, 1e-30))


def weight_table(weights, tones):
    """The bit weights as an array of shape (taps, 2, BITS, tones); an empty, garbled or misshapen table fails."""
    try:
        weights = np.asarray(weights, complex)
    except (TypeError, ValueError):
        raise ValueError("the weight table is not numeric") from None
    if weights.ndim != 4 or weights.shape[1:] != (2, BITS, tones) or weights.shape[0] < 1:
        raise ValueError(f"the weight table has shape {weights.shape}, not (taps, 2, {BITS}, {tones})")
    if not np.all(np.isfinite(weights)) or not np.any(weights):
        raise ValueError("the weight table holds values that are not finite, or only zeros")
    return weights


def continuous(leakage, weights, zero=None, signs=None):
    """Tap magnitudes (in codes, 0 to full scale) for one sign pattern, by least squares bounded to the code range.

    Each sign has its own full-scale vector, because a tap's two signs are not exactly opposite. The bound sits
    inside the solve: a tap held at full scale leaves the others to take up what it cannot reach.
    Returns (signed settings, summed squared remainder).
    """
    leakage = np.asarray(leakage, complex) + (0 if zero is None else np.asarray(zero, complex))
    weights = weight_table(weights, len(leakage))
    signs = signs if signs is not None else (0,) * len(weights)
    columns = np.array([weights[tap, sign].sum(axis=0) / FULL_SCALE for tap, sign in enumerate(signs)]).T
    # scaled to the leakage, so that the solver's tolerances see numbers near one
    scale = np.max(np.abs(leakage)) or 1.0
    stacked = np.vstack([columns.real, columns.imag]) / scale
    target = -np.concatenate([leakage.real, leakage.imag]) / scale
    magnitudes = optimize.lsq_linear(stacked, target, bounds=(0, FULL_SCALE), method="bvls").x
    remainder = leakage + columns @ magnitudes
    settings = np.array([-value if sign else value for value, sign in zip(magnitudes, signs)])
    return settings, float(np.sum(np.abs(remainder) ** 2))


def fit_codes(leakage, weights, zero=None, reach=2, starts=3):
    """Integer codes for every tap that give the best worst-tone cancellation.

    Every sign pattern gets a least-squares start; the best few starts are searched over +-reach codes per tap.
    """
    taps = len(weights)
    candidates = [continuous(leakage, weights, zero, signs) for signs in itertools.product((0, 1), repeat=taps)]
    candidates.sort(key=lambda candidate: candidate[1])
    best, best_worst, seen = None, -np.inf, set()
    steps = range(-reach, reach + 1)
    for settings, _ in candidates[:starts]:
        start = np.clip(np.round(settings), -FULL_SCALE, FULL_SCALE).astype(int)
        for offsets in itertools.product(steps, repeat=taps):
            codes = tuple(int(code) for code in np.clip(start + np.array(offsets), -FULL_SCALE, FULL_SCALE))
            if codes in seen:
                continue
            seen.add(codes)
            worst = cancellation_db(leakage, residual(leakage, weights, codes, zero)).min()
            if worst > best_worst:
                best, best_worst = list(codes), worst
    return best, best_worst
