import argparse
import cmath
import csv
import itertools
import math
from pathlib import Path

import numpy as np

from . import blocks, fit

BOLTZMANN = 1.380649e-23
FREQUENCY = 2e9
OMEGA = 2 * math.pi * FREQUENCY
TONES = np.linspace(1.98e9, 2.02e9, 5)
WIDE = np.linspace(1.98e9, 2.02e9, 41)
LEAKAGE = [(120e-12, 0.8e-3), (200e-12, 0.4e-3)]
LIMITS = {"power_mw": 36.0, "noise_pa": 35.0, "iip3_dbm": 10.0}

# DESIGN POINT
VDD = 1.2
TARGET_MS = 2.0 * 1.15          # each tap from rfin at slow_hot, with 15 % over the row
IIP3_TARGET_DBM = 12.0          # tap 0 alone at rfin, so that the whole path holds +10 dBm
BIAS_MA = 0.8                   # biasgen, where its bench prints no current
LOAD_FF, WIRE_ISUM_FF = 100.0, 60.0
TAP_BENCH_SCALE = 1.9           # the tap bench's slice scale
IDEAL_DELAY_PS = 1e12 / OMEGA   # a first-order all-pass at omega tau = 1


class Corner:
    """The block benches' figures at one corner."""

    def __init__(self, rows, corner):
        self.corner = corner
        self.values = {}
        for row in rows:
            if row["corner"] == corner:
                self.values.setdefault((row["bench"], row["figure"]), {})[row["index"]] = row["value"]
        if not self.values:
            raise ValueError(f"budget: the block table has no figures at {corner}")

    def get(self, bench, figure, index=0, default=None):
        found = self.values.get((bench, figure), {})
        if index in found:
            return found[index]
        if default is not None:
            return default
        raise KeyError(f"budget: {bench} printed no {figure} at {self.corner}")

    def has(self, bench, figure):
        return (bench, figure) in self.values


def four_kt(temperature):
    return 4 * BOLTZMANN * (273.15 + temperature)


TEMPERATURES = {"tt": 27.0, "slow_cold": -20.0, "slow_hot": 85.0, "fast_cold": -20.0}


def dbm(amplitude):
    """Power into 50 ohm of a peak amplitude."""
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


def amplitude(power_dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))


# LINE
def line(corner):
    """The stage predicted from its measured admittances: core at its 90 degree lag, buffer, coupling."""
    cp, cf = corner.get("allpass_block", "cp_ff"), corner.get("allpass_block", "cf_ff")
    high = cf / (cf + cp)
    low = corner.get("allpass_block", "core_g_ms") / corner.get("allpass_block", "drain_g_ms")
    # A first-order core lags 90 degrees where the two corner phases add to 90, and its gain there
    # is the geometric mean of g/G and C_F/(C_F + C_p), not the high-frequency ratio alone.
    core = math.sqrt(low * high)
    buffer = corner.get("allpass_block", "buffer_gain")
    coupling = corner.get("allpass_block", "coupling_gain")
    buffer_ps = corner.get("allpass_block", "buffer_delay_ps")
    return {"cp_ff": cp, "cf_ff": cf, "low": low, "high": high, "core": core, "buffer": buffer,
            "coupling": coupling, "gain": core * buffer * coupling,
            "delay_ps": IDEAL_DELAY_PS + buffer_ps, "buffer_ps": buffer_ps,
            "response": 1j * cmath.exp(-1j * OMEGA * buffer_ps * 1e-12),
            "simulated_gain": corner.get("allpass_block", "stage_gain"),
            "simulated_delay_ps": corner.get("allpass_block", "stage_ps"),
            "noise_nv": corner.get("allpass_block", "noise_in_nv"), "stage_ma": corner.get("allpass_block", "stage_ma")}


def levels(corner, stage):
    """Differential voltage at each tap input per volt at rfin."""
    # a differential drive hands tap 0 and stage 1 its differential gain
    first = corner.get("inbuf_block", "gain_diff") if corner.has("inbuf_block", "gain_diff") else corner.get("inbuf_block", "gain")
    return [first * stage["gain"] ** tap for tap in range(4)]


def output_share(corner):
    """Share of a tap's current that reaches the load beside the other three taps and the wire at isum."""
    load = 1 / 50 + 1j * OMEGA * LOAD_FF * 1e-15
    others = 1j * OMEGA * (3 * corner.get("tap_block", "isum_ff") + WIRE_ISUM_FF) * 1e-15
    return abs(load / (load + others))


# TAPS
def tap_per_ms(corner):
    """Transadmittance at the gate, supply current and noise of the tap bench, per mS of its own full scale."""
    gate = min(corner.get("tap_block", "gate_ms_pos"), corner.get("tap_block", "gate_ms_neg"))
    return {"gate_ms": gate, "ma_per_ms": corner.get("tap_block", "tap_ma") / gate,
            "noise_ratio": corner.get("tap_block", "noise_ratio")}


def design_taps(hot, stage):
    """Gate transadmittance and current each tap needs for TARGET_MS from rfin at slow_hot.

    Current follows the tap bench's own mA per mS at 85 C; tap 0 takes at least the tail current of its IIP3 share,
    since a degenerated pair holds about 3 I/G of input amplitude.
    """
    tap_levels, share, per_ms = levels(hot, stage), output_share(hot), tap_per_ms(hot)
    found = []
    for tap, level in enumerate(tap_levels):
        gate_ms = TARGET_MS / (level * share)
        current = gate_ms * per_ms["ma_per_ms"]
        floor = 0.0
        if tap == 0:
            # two tails, each carrying I for a swing of 3 I / G at the pair
            floor = 2 * gate_ms * 1e-3 * amplitude(IIP3_TARGET_DBM) * level / 3 * 1e3
        found.append({"level": level, "gate_ms": gate_ms, "current_ma": max(current, floor), "iip3_floor_ma": floor})
    return found


def built_taps(corner, stage, scales):
    """The taps as the top level scales them, from the tap bench at its own scale."""
    tap_levels, share, per_ms = levels(corner, stage), output_share(corner), tap_per_ms(corner)
    return [{"level": level, "gate_ms": per_ms["gate_ms"] * scale / TAP_BENCH_SCALE,
             "current_ma": corner.get("tap_block", "tap_ma") * scale / TAP_BENCH_SCALE,
             "full_scale_ms": per_ms["gate_ms"] * scale / TAP_BENCH_SCALE * level * share}
            for level, scale in zip(tap_levels, scales)]


# POWER
def power(typical, tap_table):
    bias = typical.get("biasgen_block", "supply_ua", default=BIAS_MA * 1e3) / 1e3
    parts = {"inbuf": typical.get("inbuf_block", "inbuf_ma"), "line": 3 * typical.get("allpass_block", "stage_ma"),
             "bias": bias, "taps": sum(tap["current_ma"] for tap in tap_table)}
    return parts, sum(parts.values()) * VDD


# NOISE
def isum_noise(corner, stage, tap_table, signs, line_scale=1.0):
    """Noise current at isum (pA/rtHz) for one sign pattern, as power sums of the taps, the line and the source.

    Stage k's input-referred noise is divided by the level at its own input and reaches every tap it feeds, with
    each tap's transadmittance from rfin and its sign (design review R26).
    """
    kt = four_kt(TEMPERATURES[corner.corner])
    per_ms = tap_per_ms(corner)
    share = output_share(corner)
    reach = [sign * tap["gate_ms"] * 1e-3 * tap["level"] * share * stage["response"] ** index
             for index, (sign, tap) in enumerate(zip(signs, tap_table))]
    parts = {"taps": sum(per_ms["noise_ratio"] * kt * tap["gate_ms"] * 1e-3 for tap in tap_table)}
    density = (stage["noise_nv"] * 1e-9) ** 2 * line_scale
    parts["line"] = sum(density / tap_table[first - 1]["level"] ** 2 * abs(sum(reach[first:])) ** 2 for first in (1, 2, 3))
    # the 50 ohm source, matched, puts half its open-circuit noise at rfin
    parts["source"] = kt * 50 / 4 * abs(sum(reach)) ** 2
    if corner.has("inbuf_block", "noise_out_nv"):
        parts["buffer"] = (corner.get("inbuf_block", "noise_out_nv") * 1e-9 / tap_table[0]["level"]) ** 2 * abs(sum(reach)) ** 2
    parts["bias"] = (4e-12) ** 2
    total = math.sqrt(sum(parts.values())) * 1e12
    return {name: math.sqrt(value) * 1e12 for name, value in parts.items()}, total


def worst_noise(corner, stage, tap_table, line_scale=1.0):
    patterns = list(itertools.product((1, -1), repeat=4))
    results = [isum_noise(corner, stage, tap_table, signs, line_scale) for signs in patterns]
    worst = int(np.argmax([total for _, total in results]))
    return {"all_positive_pa": results[0][1], "worst_pa": results[worst][1], "worst_pattern": patterns[worst],
            "parts": results[worst][0]}


# LINEARITY
def iip3(corner, tap_table):
    """IIP3 at rfin of the tap 0 path: tap 0's own from its tail current, and the input buffer's, added as 1/A^2."""
    tap = tap_table[0]
    tail = tap["current_ma"] / 2 * 1e-3
    own = 3 * tail / (tap["gate_ms"] * 1e-3) / tap["level"]
    found = {"tap_dbm": dbm(own)}
    total = own ** -2
    if corner.has("inbuf_block", "iip3_dbm"):
        found["inbuf_dbm"] = corner.get("inbuf_block", "iip3_dbm")
        total += amplitude(found["inbuf_dbm"]) ** -2
    found["total_dbm"] = dbm(total ** -0.5)
    return found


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
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]


def tap_scales():
    """Slice scales of the four taps, as the top level sets them."""
    from .bench import tap_wiring
    return [float(parameters["scale"]) for _, _, parameters in (tap_wiring()[tap] for tap in range(4))]


def evaluate(rows=None, scales=None):
    rows = rows or blocks.read()
    scales = scales or tap_scales()
    corners = {name: Corner(rows, name) for name in CORNERS}
    hot, typical = corners["slow_hot"], corners["tt"]
    design_line = line(hot)
    design = design_taps(hot, design_line)
    parts, design_power = power(typical, design)
    result = {"design": {"line": design_line, "taps": design, "power_parts": parts, "power_mw": design_power,
                         "noise": worst_noise(hot, design_line, design), "iip3": iip3(hot, design)}}

    # what the built circuit should read at each corner
    predicted = {}
    for name, corner in corners.items():
        stage = line(corner)
        built = built_taps(corner, stage, scales)
        predicted[name] = {"line": stage, "taps": built, "noise": worst_noise(corner, stage, built),
                           "iip3": iip3(corner, built),
                           "isum_ms": OMEGA * (sum(scales) / TAP_BENCH_SCALE * corner.get("tap_block", "isum_ff")
                                               + WIRE_ISUM_FF) * 1e-15 * 1e3}
    predicted["tt"]["power_mw"] = power(typical, predicted["tt"]["taps"])[1]
    result["predicted"] = predicted

    # noise with every spare mW moved into the cores, whose noise power falls as their current rises
    core_ma = 3 * typical.get("allpass_block", "stage_ma")
    spare_ma = max(0.0, (LIMITS["power_mw"] - design_power) / VDD)
    best = worst_noise(hot, design_line, design, line_scale=core_ma / (core_ma + spare_ma))
    quiet_line = worst_noise(hot, design_line, design, line_scale=0.0)
    result["reach"] = {"spare_ma": spare_ma, "best_noise_pa": best["worst_pa"], "taps_only_pa": quiet_line["worst_pa"]}
    noise_worst = result["design"]["noise"]["worst_pa"]
    transistor, transistor_db, model, model_db = cancellation(noise_worst, result["design"]["iip3"]["total_dbm"], TARGET_MS)
    result["cancel"] = {"transistor": transistor, "transistor_db": transistor_db, "model": model, "model_db": model_db}
    result["rows"] = row_predictions(result)
    return result


def row_predictions(result):
    """{row: (worst predicted figure, where)} for the rows that the budget predicts, on the built circuit."""
    predicted = result["predicted"]

    def worst(key, largest):
        values = {name: key(entry) for name, entry in predicted.items()}
        where = (max if largest else min)(values, key=values.get)
        return values[where], where

    rows = {
        "group_delay": worst(lambda entry: entry["line"]["delay_ps"], True),
        "tap_full_scale": worst(lambda entry: min(tap["full_scale_ms"] for tap in entry["taps"]), False),
        "noise": worst(lambda entry: entry["noise"]["worst_pa"], True),
        "iip3": worst(lambda entry: entry["iip3"]["total_dbm"], False),
        "isum_admittance": worst(lambda entry: entry["isum_ms"], True),
        "power": (predicted["tt"]["power_mw"], "tt"),
        "stage_gain": worst(lambda entry: entry["line"]["gain"], False),
    }
    return rows


# rows compared with a sign-off run: its figure, and whether the worst is the largest
COMPARED = {"group_delay": True, "tap_full_scale": False, "noise": True, "iip3": False, "isum_admittance": True,
            "power": True}


def simulated(values_csv):
    """{row: (worst figure, where)} from a sign-off run's values.csv, schematic or extracted."""
    found = {}
    with open(values_csv) as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] in COMPARED and "sample" not in entry["where"]:
                found.setdefault(entry["row"], []).append((float(entry["value"]), entry["where"]))
    return {row: (max if COMPARED[row] else min)(values) for row, values in found.items()}


def comparison(result, values_csv):
    out = ["PREDICTION AGAINST SIMULATION (worst over the corners)"]
    runs = simulated(values_csv)
    for row in COMPARED:
        value, where = result["rows"][row]
        if row not in runs:
            out.append(f"  {row}: predicted {value:.3g} at {where}, no simulated figure in {values_csv}")
            continue
        figure, place = runs[row]
        gap = (value - figure) / abs(figure) * 100
        out.append(f"  {row}: predicted {value:.3g} at {where}, simulated {figure:.3g} at {place}, gap {gap:+.0f} %"
                   + ("  FINDING: more than 10 %" if abs(gap) > 10 else ""))
    return "\n".join(out)


def text(result):
    design = result["design"]
    stage = design["line"]
    out = ["STAGE AT SLOW_HOT (from the allpass block bench's admittances)",
           f"  C_F {stage['cf_ff']:.0f} fF, C_p {stage['cp_ff']:.0f} fF, g/G {stage['low']:.3f}, core {stage['core']:.3f}, "
           f"buffer {stage['buffer']:.3f} and {stage['buffer_ps']:.1f} ps, coupling {stage['coupling']:.3f}",
           f"  gate to gate {stage['gain']:.3f} (block bench {stage['simulated_gain']:.3f}), "
           f"delay {stage['delay_ps']:.1f} ps (block bench {stage['simulated_delay_ps']:.1f} ps)",
           f"TAP DESIGN ({TARGET_MS:.2f} mS from rfin at slow_hot, current per mS of the tap bench at 85 C)"]
    for index, tap in enumerate(design["taps"]):
        out.append(f"  tap {index}: level {tap['level']:.3f}, {tap['gate_ms']:.2f} mS at the gate, {tap['current_ma']:.2f} mA"
                   + (f" (IIP3 floor {tap['iip3_floor_ma']:.2f} mA)" if index == 0 else ""))
    parts = design["power_parts"]
    out += ["POWER AT TT, 1.2 V",
            "  " + ", ".join(f"{name} {value:.2f} mA" for name, value in parts.items()) + f", {design['power_mw']:.1f} mW",
            "NOISE AT ISUM (slow_hot, 2 GHz, full scale)",
            f"  all positive {design['noise']['all_positive_pa']:.1f} pA/rtHz, worst pattern {design['noise']['worst_pattern']} "
            f"{design['noise']['worst_pa']:.1f} pA/rtHz ("
            + ", ".join(f"{name} {value:.1f}" for name, value in design["noise"]["parts"].items()) + ")",
            "IIP3 AT RFIN, TAP 0 PATH (slow_hot): "
            + ", ".join(f"{name} {value:+.1f} dBm" for name, value in design["iip3"].items()),
            "CANCELLATION LOSS (dB of leakage power)"]
    for name in ("transistor", "model"):
        out.append(f"  {name}: " + ", ".join(f"{key} {value:.1f}" for key, value in result["cancel"][name].items())
                   + f", total {result['cancel'][name + '_db']:.1f} dB")
    out.append("BUILT CIRCUIT, PREDICTED (taps at their top-level scales)")
    for name, entry in result["predicted"].items():
        out.append(f"  {name}: stage {entry['line']['gain']:.3f}, delay {entry['line']['delay_ps']:.1f} ps, full scale "
                   + "/".join(f"{tap['full_scale_ms']:.2f}" for tap in entry["taps"]) + " mS, "
                   f"noise {entry['noise']['worst_pa']:.1f} pA/rtHz, IIP3 {entry['iip3']['total_dbm']:+.1f} dBm, "
                   f"isum {entry['isum_ms']:.2f} mS")
    out.append("OUT OF REACH WITHIN 36 mW")
    reach, noise_worst = result["reach"], design["noise"]["worst_pa"]
    missed = []
    if design["power_mw"] > LIMITS["power_mw"]:
        missed.append(f"  power: the design point needs {design['power_mw']:.1f} mW against {LIMITS['power_mw']:.0f}")
    if reach["best_noise_pa"] > LIMITS["noise_pa"]:
        missed.append(f"  noise: {noise_worst:.1f} pA/rtHz at the design point; {reach['best_noise_pa']:.1f} with every spare mA "
                      f"({reach['spare_ma']:.1f} mA) in the cores; {reach['taps_only_pa']:.1f} with a noiseless line")
    if design["iip3"]["total_dbm"] < LIMITS["iip3_dbm"]:
        missed.append(f"  iip3: {design['iip3']['total_dbm']:+.1f} dBm at the design point")
    out += missed or ["  none"]
    return "\n".join(out)


def stage_agreement(rows=None, corners=("tt", "slow_hot")):
    """Budget stage gain over the block bench's, at the corners where they must agree within 10 %."""
    rows = rows or blocks.read()
    found = {}
    for name in corners:
        stage = line(Corner(rows, name))
        found[name] = stage["gain"] / stage["simulated_gain"]
    return found


def main():
    parser = argparse.ArgumentParser(description="Print the error budget from the block benches' table.")
    parser.add_argument("--table", default=str(blocks.TABLE))
    parser.add_argument("--compare", help="values.csv of a sign-off run, to print prediction beside simulation")
    arguments = parser.parse_args()
    rows = blocks.read(arguments.table)
    result = evaluate(rows)
    print(text(result))
    for name, ratio in stage_agreement(rows).items():
        print(f"STAGE GAIN, budget over block bench at {name}: {ratio:.3f}" + ("" if abs(ratio - 1) <= 0.1 else "  FINDING"))
    if arguments.compare:
        print(comparison(result, arguments.compare))


if __name__ == "__main__":
    main()
