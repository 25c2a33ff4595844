import math

import numpy as np


def tones(time, signal, frequencies, start, stop=None, drift=3):
    """Complex amplitudes (peak) of tones at known frequencies, from one least-squares fit over [start, stop].

    A polynomial of order drift is fitted beside the tones, so that a DC level still settling in the window does not
    leak into them. The window needs no whole number of periods, but must span at least one period of the smallest
    difference between two of the frequencies, so that the fit can tell them apart.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    frequencies = np.atleast_1d(np.asarray(frequencies, float))
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 16 or not np.all(np.isfinite(signal)):
        raise ValueError("tones: time and signal must be equal, finite vectors of 16 points or more")
    if np.any(np.diff(time) <= 0):
        raise ValueError("tones: time must increase")
    if not len(frequencies) or np.any(frequencies <= 0) or len(set(frequencies)) != len(frequencies):
        raise ValueError("tones: needs distinct, positive frequencies")
    stop = time[-1] if stop is None else stop
    span = stop - start
    if span <= 0 or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ValueError("tones: the window lies outside the run")
    closest = np.min(np.diff(np.sort(np.concatenate([[0.0], frequencies]))))
    if span * closest < 1 - 1e-9 or span * frequencies.min() < 2 - 1e-9:
        raise ValueError("tones: the window is shorter than one period of the closest spacing or two of the lowest tone")
    samples = int(math.ceil(span * frequencies.max() * 32)) + 1
    grid = np.linspace(start, stop, samples)
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * np.outer(grid - start, frequencies)
    ramp = (grid - start) / span * 2 - 1
    basis = np.hstack([np.cos(phase), -np.sin(phase), np.vander(ramp, drift + 1)])
    solution, _, rank, singular = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1] or singular[0] / singular[-1] > 1e6:
        raise ValueError("tones: the frequencies cannot be told apart in this window")
    count = len(frequencies)
    amplitudes = solution[:count] + 1j * solution[count:2 * count]
    # referred to time zero, as a phasor of the whole run
    return amplitudes * np.exp(-2j * np.pi * frequencies * start)


def two_tone_levels(time, signal, low, high, start, stop=None):
    """Weaker fundamental and larger third-order product (peak) of a two-tone run, by tones over [start, stop].

    The second-order products are fitted too. The beat at high - low is several times the third-order products at
    isum, and the drift polynomial alone takes up only part of it and hands the rest to the products.
    """
    frequencies = [low, high, 2 * low - high, 2 * high - low, high - low, 2 * low, low + high, 2 * high]
    amplitudes = abs(tones(time, signal, frequencies, start, stop))
    return min(amplitudes[:2]), max(amplitudes[2:4])


def group_delay(frequencies, response):
    """Group delay at the middle point, from the phase at the outer points (seconds)."""
    frequencies, response = np.asarray(frequencies, float), np.asarray(response, complex)
    if len(frequencies) < 2 or frequencies.shape != response.shape or np.any(response == 0):
        raise ValueError("group_delay: needs two or more points of non-zero response")
    step = np.angle(response[-1] / response[0])
    return -step / (2 * np.pi * (frequencies[-1] - frequencies[0]))


def omega_tau(response):
    """omega*tau of an inverting first-order all-pass from its phase: the lag beyond the inversion is 2 atan(omega*tau).

    A lag of half a turn or more has no finite omega*tau and reads as infinity.
    """
    lag = (np.pi - np.angle(complex(response))) % (2 * np.pi)
    return math.inf if lag >= np.pi else math.tan(lag / 2)


def core_lag_deg(response):
    """Phase lag of an inverting core beyond its inversion, in degrees from 0 to 360: 90 at omega*tau = 1."""
    response = complex(response)
    if response == 0 or not math.isfinite(abs(response)):
        raise ValueError("core_lag_deg: needs a finite, non-zero response")
    return math.degrees((math.pi - np.angle(response)) % (2 * math.pi))


def iip3_dbm(input_dbm, fundamental, product):
    """Input intercept point from the input power per tone and the amplitudes of a fundamental and its IM3 product."""
    if fundamental <= 0 or product <= 0:
        raise ValueError("iip3: amplitudes must be positive")
    return input_dbm + 10 * math.log10(fundamental / product)


def projection(gains):
    """Each code's gain projected on the full-scale vector (last minus first code), in the gains' unit."""
    gains = np.asarray(gains, complex)
    if len(gains) < 2 or not np.all(np.isfinite(gains)):
        raise ValueError("projection: needs finite gains of two codes or more")
    full = gains[-1] - gains[0]
    if abs(full) == 0:
        return np.zeros(len(gains))
    return np.real(gains * np.conj(full)) / abs(full)


def projection_steps(gains):
    """Steps of the projection on the full-scale vector. gains: codes 0 to full scale of one sign."""
    return np.diff(projection(gains))


def nonmonotonic_steps(gains):
    """Steps of the projection on the full-scale vector that do not increase."""
    return int(np.sum(projection_steps(gains) <= 0))


def tian_loop_gain(voltage_ratio, current_ratio):
    """Loop gain from Tian's two injections at one break.

    voltage_ratio: -v(return)/v(forward) with the voltage probe driven; current_ratio: -i_probe/(i_probe + 1) with the
    current probe driven, i_probe being the current from the return side into the forward side.
    """
    tv, ti = np.asarray(voltage_ratio, complex), np.asarray(current_ratio, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequencies, loop_gain):
    """Phase margin in degrees at the first fall of |T| through 1. A loop that never reaches 1 is an error."""
    frequencies, loop_gain = np.asarray(frequencies, float), np.asarray(loop_gain, complex)
    if len(frequencies) < 3 or frequencies.shape != loop_gain.shape or not np.all(np.isfinite(loop_gain)):
        raise ValueError("phase_margin: needs a sweep of finite loop gains")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise ValueError("phase_margin: the loop gain is below 1 at the lowest frequency")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if not len(falls):
        raise ValueError("phase_margin: the loop gain never falls through 1 in the sweep")
    index = falls[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    share = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    crossing = phase[index] + share * (phase[index + 1] - phase[index])
    # distance from -180 degrees, in (-180, 180]: a loop with positive feedback at DC reads as no margin
    margin = (crossing + 180) % 360
    return margin - 360 if margin > 180 else margin


def worst(values, largest=True):
    """The worst of several figures: the largest, or the smallest where largest is False."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("worst: needs finite values")
    return max(values) if largest else min(values)
