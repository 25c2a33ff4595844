import argparse
import cmath
import itertools
import math

import numpy as np

from . import devices, fit

BOLTZMANN = 1.380649e-23
FREQUENCY = 2e9
OMEGA = 2 * math.pi * FREQUENCY
TONES = np.linspace(1.98e9, 2.02e9, 5)
WIDE = np.linspace(1.98e9, 2.02e9, 41)
LEAKAGE = [(120e-12, 0.8e-3), (200e-12, 0.4e-3)]

# DESIGN POINT
POINT = {
    "vdd": 1.2,
    "attenuation": 0.89,           # R_A2/(R_A1 + R_A2)
    "buffer_ma": 2.5,
    "buffer_gm_id": 8.0,
    "core_ma": 0.8,                # per side
    "core_gm_id": 10.0,
    "follower_ma": 1.5,            # per side, stages 1 and 2
    "follower3_ma": 0.9,
    "follower_gm_id": 9.0,
    "follower_body": True,         # body tied to source: no gmb
    "coupling_ff": 1200.0,
    "parasitic_ff": 20.0,          # C_p at each core drain
    "tap_input_ff": 150.0,         # per input, after degeneration
    "tap_loop_gain": 1.5,          # T = gm R_S / 2
    "tap_target_ms": 2.6,          # from rfin, each tap, typical
    "cmfb_ma": 0.15,
    "bias_ma": 0.8,
}
LIMITS = {"power_mw": 36.0, "noise_pa": 35.0, "iip3_dbm": 10.0, "full_scale_ms": 2.0, "cancel_db": 20.0, "model_cancel_db": 25.0}


class Devices:
    """Interpolation of the device table by gm/Id at one corner."""

    def __init__(self, rows, corner):
        self.rows, self.corner = rows, corner

    def at(self, device, length, gm_id, column):
        points = sorted((row["gm_id"], row[column]) for row in self.rows
                        if row["device"] == device and row["l_um"] == length and row["corner"] == self.corner)
        if len(points) < 2:
            raise ValueError(f"no {device} L={length} rows at {self.corner}")
        x, y = zip(*points)
        if not x[0] <= gm_id <= x[-1]:
            raise ValueError(f"{device} L={length} at {self.corner} cannot reach gm/Id {gm_id:.1f} (range {x[0]:.1f} to {x[-1]:.1f})")
        return float(np.interp(gm_id, x, y))


def allpass_response(omega_tau):
    """Inverting first-order all-pass at one point."""
    return -(1 - 1j * omega_tau) / (1 + 1j * omega_tau)


def group_delay_ps(tau, frequency=FREQUENCY):
    omega = 2 * math.pi * frequency
    return 2 * tau / (1 + (omega * tau) ** 2) * 1e12


# LINE
def stage(point, table):
    """Core, follower and coupling of one stage at 2 GHz with its real load."""
    parasitic = point["parasitic_ff"] * 1e-15
    feed_forward = 10 * parasitic                     # A = C_F/(C_F + C_p) = 0.91
    ratio = feed_forward / (feed_forward + parasitic)
    g = OMEGA * feed_forward                          # omega tau = C_F omega / g = 1
    load_ohms = ratio / g
    gm = point["core_gm_id"] * point["core_ma"] * 1e-3
    loop = gm / g - 1
    # next core's input at omega tau = 1: conductance g A beside C_F
    next_input = g * ratio + 1j * OMEGA * feed_forward
    coupling = 1j * OMEGA * point["coupling_ff"] * 1e-15
    through = coupling * next_input / (coupling + next_input)
    follower_gm = point["follower_gm_id"] * point["follower_ma"] * 1e-3
    body = 0.0 if point["follower_body"] else table.at("nmos", 0.35, point["follower_gm_id"], "gmb_gm") * follower_gm
    tap_load = 1j * OMEGA * point["tap_input_ff"] * 1e-15
    follower = follower_gm / (follower_gm + body + through + tap_load)
    coupled = coupling / (coupling + next_input)
    gain = ratio * abs(follower) * abs(coupled)
    phase = cmath.phase(follower * coupled)
    return {"ratio": ratio, "feed_forward_ff": feed_forward * 1e15, "g_ms": g * 1e3, "load_ohms": load_ohms,
            "loop_gain": loop, "follower": abs(follower), "coupling": abs(coupled), "gain": gain,
            "excess_phase_deg": math.degrees(phase), "tau_ps": feed_forward / g * 1e12,
            "delay_ps": group_delay_ps(feed_forward / g)}


def levels(point, line):
    """Differential voltage at each tap input per volt at rfin."""
    buffer_gain = point["attenuation"] * 0.95 * line["coupling"]
    return [buffer_gain * line["gain"] ** tap for tap in range(4)]


def taps(point, table, tap_levels):
    """Transadmittance from the tap input, gm and tail current of each tap at slow_hot gm/Id."""
    found = []
    for level in tap_levels:
        target = point["tap_target_ms"] * 1e-3 / level
        gm = 2 * target * (1 + point["tap_loop_gain"])
        gm_id = min(14.0, table.at("pmos", 0.35, 14.0, "gm_id"))
        found.append({"level": level, "transadmittance_ms": target * 1e3, "gm_ms": gm * 1e3, "tail_ma": gm / gm_id * 1e3,
                      "gm_id": gm_id})
    return found


# POWER
def power(point, tap_table):
    line = 2 * 2 * (point["core_ma"] + point["follower_ma"]) + 2 * (point["core_ma"] + point["follower3_ma"]) + 3 * point["cmfb_ma"]
    tap_current = sum(2 * tap["tail_ma"] for tap in tap_table)
    total = point["bias_ma"] + point["buffer_ma"] + line + tap_current
    return {"line_ma": line, "taps_ma": tap_current, "total_ma": total, "power_mw": total * point["vdd"]}


# NOISE
def kt4(temperature):
    return 4 * BOLTZMANN * (273.15 + temperature)


def stage_noise(point, table, line, temperature=85.0):
    """Differential noise voltage density at a stage output (V^2/Hz): loads, pair, degeneration, tails, followers."""
    four_kt = kt4(temperature)
    gamma_n = table.at("nmos", 0.35, point["core_gm_id"], "gamma")
    gm = point["core_gm_id"] * point["core_ma"] * 1e-3
    loop = line["loop_gain"]
    impedance = line["load_ohms"] / math.sqrt(2)     # R_L against C_F + C_p at omega tau = 1
    load = 2 * four_kt / line["load_ohms"] * impedance ** 2
    pair = 2 * four_kt * gamma_n * gm / (1 + loop) ** 2 * impedance ** 2
    degeneration = 2 * four_kt * gm * loop / (2 * (1 + loop) ** 2) * impedance ** 2
    tail_gm = 6.0 * point["core_ma"] * 1e-3
    tails = 2 * four_kt * gamma_n * tail_gm * (loop / (1 + loop)) ** 2 * impedance ** 2 / 4
    follower_gm = point["follower_gm_id"] * point["follower_ma"] * 1e-3
    followers = 2 * four_kt * gamma_n / follower_gm
    parts = {"loads": load, "pair": pair, "degeneration": degeneration, "tails": tails, "followers": followers}
    return parts, sum(parts.values()) * line["coupling"] ** 2


def tap_noise(table, tap, temperature=85.0):
    """Own noise current density of one tap at full scale (A^2/Hz): pair, degeneration and tails at one drain."""
    gamma_p = table.at("pmos", 0.35, tap["gm_id"], "gamma")
    four_kt = kt4(temperature)
    pair = four_kt * gamma_p * 2 * tap["transadmittance_ms"] * 1e-3
    tails = 2 * four_kt * gamma_p * 6.0 * tap["tail_ma"] * 1e-3 * 0.83 ** 2 / 4
    return pair + tails


def isum_noise(point, table, line, tap_table, signs, temperature=85.0):
    """Noise current at isum (pA/rtHz) for one sign pattern, in power sums of uncorrelated sources."""
    four_kt = kt4(temperature)
    response = line["gain"] * allpass_response(1.0) * cmath.exp(1j * math.radians(line["excess_phase_deg"]))
    weights = [sign * tap["transadmittance_ms"] * 1e-3 for sign, tap in zip(signs, tap_table)]

    def reach(first):
        return abs(sum(weights[tap] * response ** (tap - first) for tap in range(first, 4)))

    _, stage_density = stage_noise(point, table, line, temperature)
    parts = {"taps": sum(tap_noise(table, tap, temperature) for tap in tap_table),
             "line": sum(stage_density * reach(first) ** 2 for first in (1, 2, 3))}
    buffer_gm = point["buffer_gm_id"] * point["buffer_ma"] * 1e-3
    gamma_p = table.at("pmos", 0.35, min(point["buffer_gm_id"], 20.0), "gamma")
    attenuator_ohms = 50 * point["attenuation"] * (1 - point["attenuation"]) + 25 * point["attenuation"] ** 2
    buffer_density = (four_kt * gamma_p / buffer_gm + four_kt * attenuator_ohms * 0.5) * line["coupling"] ** 2
    parts["buffer"] = buffer_density * reach(0) ** 2
    transadmittance_rfin = abs(sum(weights[tap] * tap_table[tap]["level"] * response ** tap for tap in range(4)))
    parts["source"] = four_kt * 50 / 4 * transadmittance_rfin ** 2
    parts["bias"] = (4e-12) ** 2
    total = math.sqrt(sum(parts.values())) * 1e12
    return {name: math.sqrt(value) * 1e12 for name, value in parts.items()}, total


def worst_noise(point, table, line, tap_table):
    """Noise at every sign pattern of full scale; the largest and the all-positive one."""
    patterns = list(itertools.product((1, -1), repeat=4))
    totals = [isum_noise(point, table, line, tap_table, signs)[1] for signs in patterns]
    return {"all_positive_pa": totals[0], "worst_pa": max(totals), "worst_pattern": patterns[int(np.argmax(totals))]}


# LINEARITY
def iip3(point, tap_table, line, shares=(0.30, 0.45, 0.25)):
    """IIP3 at rfin (dBm): the tap's own from its tail current, the follower and stages from their shares."""
    tap = tap_table[3]
    amplitude_tap = 3 * tap["tail_ma"] * 1e-3 / (tap["transadmittance_ms"] * 1e-3)
    amplitude_rfin = amplitude_tap / tap["level"]
    tap_dbm = 10 * math.log10(amplitude_rfin ** 2 / (2 * 50) / 1e-3)
    # the tap holds its share; the whole follows from 1/IIP3^2 adding up
    total_amplitude = amplitude_rfin * math.sqrt(shares[2])
    return {"tap_dbm": tap_dbm, "total_dbm": 10 * math.log10(total_amplitude ** 2 / (2 * 50) / 1e-3)}


# CANCELLATION
def leakage(frequencies):
    omega = 2 * math.pi * np.asarray(frequencies)
    return sum(value * np.exp(-1j * omega * delay) for delay, value in LEAKAGE)


def ideal_weights(frequencies, full_scale_ms, delay_ps=80.0, errors=None, seed=None):
    """Bit weights of four taps on an ideal line; errors gives the relative sigma of each unit current."""
    rng = np.random.default_rng(seed)
    frequencies = np.asarray(frequencies)
    weights = np.zeros((4, 2, 6, len(frequencies)), complex)
    for tap in range(4):
        delay = tap * delay_ps * 1e-12 * (1 + (errors or 0) * rng.standard_normal() if errors else 1)
        for bit in range(6):
            unit = full_scale_ms * 1e-3 / 63 * (1 << bit)
            spread = (1 + errors / math.sqrt(1 << bit) * rng.standard_normal(2)) if errors else np.ones(2)
            phase = np.exp(-2j * math.pi * frequencies * delay)
            weights[tap, 0, bit] = unit * spread[0] * phase
            weights[tap, 1, bit] = -unit * spread[1] * phase
    return weights


def quantization_db(full_scale_ms, frequencies=TONES):
    codes, worst = fit.fit_codes(leakage(frequencies), ideal_weights(frequencies, full_scale_ms))
    return worst, codes


def mismatch_db(full_scale_ms, sigma=0.01, seeds=8):
    """Worst of several seeds of bit-weight and delay spread, codes refitted per seed as the model row does."""
    results = []
    for seed in range(1, seeds + 1):
        weights = ideal_weights(WIDE, full_scale_ms, errors=sigma, seed=seed)
        codes, _ = fit.fit_codes(leakage(TONES), weights[..., ::10])
        remainder = fit.residual(leakage(WIDE), weights, codes)
        results.append(fit.cancellation_db(leakage(WIDE), remainder).min())
    return min(results)


def total_loss_db(parts_db):
    """Cancellation from the sum of power fractions of each cause (each given as a negative dB fraction)."""
    return -10 * math.log10(sum(10 ** (value / 10) for value in parts_db))


def cancellation(noise_pa, iip3_dbm, full_scale_ms, tone_dbm=-10.0, bandwidth=40e6):
    leak_peak = abs(leakage([FREQUENCY])[0]) * math.sqrt(2 * 50 * 1e-3 * 10 ** (tone_dbm / 10))
    noise = 20 * math.log10(noise_pa * 1e-12 * math.sqrt(bandwidth) / (leak_peak / math.sqrt(2)))
    third = 2 * (tone_dbm - iip3_dbm)
    quantization, _ = quantization_db(full_scale_ms)
    mismatch = mismatch_db(full_scale_ms)
    transistor = {"quantization": -quantization, "fit": -30.0, "noise": noise, "third_order": third}
    model = {"quantization": -quantization, "fit": -33.0, "mismatch": -mismatch, "noise": noise, "third_order": third}
    return transistor, total_loss_db(transistor.values()), model, total_loss_db(model.values())


# REPORT
def evaluate(point=POINT, rows=None):
    rows = rows or devices.read()
    typical, hot = Devices(rows, "tt"), Devices(rows, "slow_hot")
    line = stage(point, typical)
    tap_levels = levels(point, line)
    tap_table = taps(point, hot, tap_levels)
    budget = {"line": line, "levels": tap_levels, "taps": tap_table, "power": power(point, tap_table)}
    budget["noise"] = worst_noise(point, hot, stage(point, hot), tap_table)
    budget["iip3"] = iip3(point, tap_table, line)
    transistor, transistor_db, model, model_db = cancellation(budget["noise"]["worst_pa"], LIMITS["iip3_dbm"],
                                                             point["tap_target_ms"])
    budget["cancel"] = {"transistor": transistor, "transistor_db": transistor_db, "model": model, "model_db": model_db}
    budget["risks"] = risks(budget)
    return budget


def risks(budget):
    """Rows at risk, with the margin that the budget leaves (negative: expected to fail)."""
    found = [("power", LIMITS["power_mw"] - budget["power"]["power_mw"], "mW"),
             ("noise (worst sign pattern)", LIMITS["noise_pa"] - budget["noise"]["worst_pa"], "pA/rtHz"),
             ("noise (all positive)", LIMITS["noise_pa"] - budget["noise"]["all_positive_pa"], "pA/rtHz"),
             ("iip3", budget["iip3"]["total_dbm"] - LIMITS["iip3_dbm"], "dB"),
             ("cancel", budget["cancel"]["transistor_db"] - LIMITS["cancel_db"], "dB"),
             ("model_cancel", budget["cancel"]["model_db"] - LIMITS["model_cancel_db"], "dB")]
    return sorted(found, key=lambda row: row[1])


def text(budget):
    line, power_table = budget["line"], budget["power"]
    out = ["STAGE (typical, 2 GHz)",
           f"  C_F {line['feed_forward_ff']:.0f} fF, g {line['g_ms']:.2f} mS, R_L {line['load_ohms']:.0f} ohm, T {line['loop_gain']:.2f}",
           f"  core {line['ratio']:.3f}, follower {line['follower']:.3f}, coupling {line['coupling']:.3f}, gate to gate {line['gain']:.3f}",
           f"  group delay {line['delay_ps']:.1f} ps, follower and coupling phase {line['excess_phase_deg']:.1f} deg",
           "TAPS (slow_hot gm/Id)"]
    for index, tap in enumerate(budget["taps"]):
        out.append(f"  tap {index}: level {tap['level']:.3f}, {tap['transadmittance_ms']:.2f} mS at its input, gm {tap['gm_ms']:.1f} mS, "
                   f"tail {tap['tail_ma']:.2f} mA per side")
    out += ["POWER (typical, 1.2 V)",
            f"  line {power_table['line_ma']:.1f} mA, taps {power_table['taps_ma']:.1f} mA, total {power_table['total_ma']:.1f} mA, "
            f"{power_table['power_mw']:.1f} mW",
            "NOISE AT ISUM (slow_hot, 2 GHz, full scale)",
            f"  all positive {budget['noise']['all_positive_pa']:.1f} pA/rtHz, worst pattern {budget['noise']['worst_pattern']} "
            f"{budget['noise']['worst_pa']:.1f} pA/rtHz",
            f"IIP3: tap 3 alone {budget['iip3']['tap_dbm']:.1f} dBm, whole path {budget['iip3']['total_dbm']:.1f} dBm",
            "CANCELLATION LOSS (dB of leakage power)"]
    for name, parts in (("transistor", budget["cancel"]["transistor"]), ("model", budget["cancel"]["model"])):
        out.append(f"  {name}: " + ", ".join(f"{key} {value:.1f}" for key, value in parts.items())
                   + f", total {budget['cancel'][name + '_db']:.1f} dB")
    out.append("ROWS AT RISK (margin left by the budget)")
    for name, margin, unit in budget["risks"]:
        out.append(f"  {name}: {margin:+.1f} {unit}" + ("  EXPECTED TO FAIL" if margin < 0 else ""))
    return "\n".join(out)


# DESIGN POINT SEARCH
GRID = {"coupling_ff": [1200.0, 3000.0], "follower_ma": [1.0, 1.5, 2.0], "tap_loop_gain": [1.0, 1.5, 2.5],
        "tap_target_ms": [2.2, 2.6], "core_gm_id": [8.0, 12.0]}


def search(rows=None):
    """Every point of the grid; the one of least worst-pattern noise within power and IIP3, or None."""
    rows = rows or devices.read()
    typical, hot = Devices(rows, "tt"), Devices(rows, "slow_hot")
    found = []
    for values in itertools.product(*GRID.values()):
        point = POINT | dict(zip(GRID, values))
        line = stage(point, typical)
        tap_table = taps(point, hot, levels(point, line))
        found.append({"point": point, "power_mw": power(point, tap_table)["power_mw"],
                      "noise_pa": worst_noise(point, hot, stage(point, hot), tap_table)["worst_pa"],
                      "iip3_dbm": iip3(point, tap_table, line)["total_dbm"]})
    legal = [entry for entry in found if entry["power_mw"] <= LIMITS["power_mw"] and entry["iip3_dbm"] >= LIMITS["iip3_dbm"]]
    best = min(legal, key=lambda entry: entry["noise_pa"]) if legal else None
    quietest = min(found, key=lambda entry: entry["noise_pa"])
    return best, quietest, len(found)


def search_text(best, quietest, count):
    out = [f"DESIGN POINT SEARCH ({count} points)"]
    if best is None:
        out.append("  no point of the grid stays within 36 mW and +10 dBm")
    else:
        meets = best["noise_pa"] <= LIMITS["noise_pa"]
        out.append(f"  least noise within 36 mW and +10 dBm: {best['noise_pa']:.1f} pA/rtHz at {best['power_mw']:.1f} mW "
                   "(" + ", ".join(f"{key} {best['point'][key]:g}" for key in GRID) + ")")
        if not meets:
            out.append("  no point within 36 mW meets the noise limit and IIP3 together: noise stays out of reach on this plan")
    out.append(f"  quietest point at any power: {quietest['noise_pa']:.1f} pA/rtHz at {quietest['power_mw']:.1f} mW")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="Print the error budget and its design-point search.")
    parser.add_argument("--no-search", action="store_true", help="skip the design point search")
    arguments = parser.parse_args()
    if arguments.no_search:
        print(text(evaluate()))
        return
    best, quietest, count = search()
    print(text(evaluate(best["point"] if best else POINT)))
    print(search_text(best, quietest, count))


if __name__ == "__main__":
    main()
