import math

import numpy as np
from scipy import optimize

from . import bench, fit, spice
from .bench import STAGES, TAPS, Setting, progress, report

CENTER = bench.CENTER
FIT_BAND = (1.9e9, 2.1e9, 5)  # the sections are fitted over this band
CANCEL_BAND = (1.98e9, 2.02e9, 41)
AGREE_CODES = [63, -63, 31, -32, 21, -42]  # full scale and codes that flip most slices against it
MODEL_NAME = "vtmodel"


def band(start, stop, points):
    return np.linspace(start, stop, points)


def ac_card(start, stop, points):
    return f"ac lin {points} {start} {stop}"


# FITS
def fit_section(frequencies, response, zero=True):
    """k (1 + s tz) / (1 + s tp) through a complex response, by linear least squares on H (1 + s tp) = k + k tz s.

    Without a zero, k / (1 + s tp). Returns (k, tz, tp); a pole that does not lie in the left half plane fails.
    """
    frequencies, response = np.asarray(frequencies, float), np.asarray(response, complex)
    if frequencies.shape != response.shape or len(frequencies) < 2 or not np.all(np.isfinite(response)):
        raise ValueError("fit_section: needs two or more finite points")
    s = 2j * np.pi * frequencies
    columns = [np.ones_like(s), -s * response] + ([s] if zero else [])
    matrix = np.array(columns).T
    stacked = np.vstack([matrix.real, matrix.imag])
    solution, *_ = np.linalg.lstsq(stacked, np.concatenate([response.real, response.imag]), rcond=None)
    gain, pole = solution[0], solution[1]
    if pole <= 0:
        raise ValueError(f"fit_section: the fitted pole lies at tau = {pole:.3g} s, not in the left half plane")
    return gain, (solution[2] / gain if zero else 0.0), pole


def section(frequencies, gain, tz, tp):
    s = 2j * np.pi * np.asarray(frequencies, float)
    return gain * (1 + s * tz) / (1 + s * tp)


def tap_response(frequencies, weight, lag, reference=CENTER):
    """The model's tap: weight at the reference frequency, (P + s Q) / (1 + s lag) elsewhere."""
    s = 2j * np.pi * np.asarray(frequencies, float)
    omega = 2 * np.pi * reference
    scaled = weight * (1 + 1j * omega * lag)
    return (scaled.real + s * scaled.imag / omega) / (1 + s * lag)


def fit_tap_lag(frequencies, response, reference=CENTER, longest=100e-12):
    """The tap's lag that best carries its response over the band, with the weight held at the reference."""
    frequencies, response = np.asarray(frequencies, float), np.asarray(response, complex)
    index = int(np.argmin(abs(frequencies - reference)))
    if abs(frequencies[index] - reference) > 1e3 or len(frequencies) < 3:
        raise ValueError("fit_tap_lag: the band must hold the reference frequency and two more points")
    weight = response[index]

    def error(lag):
        return float(np.sum(abs(tap_response(frequencies, weight, lag, reference) - response) ** 2))

    found = optimize.minimize_scalar(error, bounds=(0, longest), method="bounded", options={"xatol": 1e-16})
    return float(found.x)


def stage_noise(levels, gains):
    """Noise added at the buffer output and at each stage's output, from the noise at those nodes (V/rtHz) and the
    stage gains between them: each node carries the one before it through its stage, uncorrelated with its own."""
    levels, gains = np.asarray(levels, float), np.abs(np.asarray(gains, complex))
    if len(gains) != len(levels) - 1 or np.any(levels < 0):
        raise ValueError("stage_noise: needs one more node level than stage gains, none negative")
    added = [levels[0] ** 2]
    for index, gain in enumerate(gains):
        added.append(levels[index + 1] ** 2 - (gain * levels[index]) ** 2)
    if min(added) < 0:
        raise ValueError(f"stage_noise: a stage output carries less noise than its input brings ({min(added):.3g} V^2/Hz)")
    return [math.sqrt(value) for value in added]


def agreement(model, transistor):
    """Worst magnitude error (dB) and worst phase error (degrees) of the model's complex gains against the
    transistors', each the largest in size, with its sign."""
    model, transistor = np.asarray(model, complex), np.asarray(transistor, complex)
    if model.shape != transistor.shape or model.size == 0 or np.any(transistor == 0) or np.any(model == 0):
        raise ValueError("agreement: needs two equal, non-zero sets of gains")
    ratio = model / transistor
    decibels, degrees = 20 * np.log10(abs(ratio)), np.degrees(np.angle(ratio))
    return decibels[np.argmax(abs(decibels))], degrees[np.argmax(abs(degrees))]


# EXTRACTION FROM THE BLOCKS
# The line's blocks are measured in place, in the canceller with every tap at code zero, so that the splitter and
# each stage see their next stage and the taps as load. Each tap is measured alone on the canceller's own bias and
# line voltages, with isum held, which gives its short-circuit current per bit.
def line_run(context, frequencies, codes=range(16)):
    flat = bench.flat_line(context.netlist)
    probes = bench.STAGE_PROBES | bench.core_probes(flat) | {"rfin": "v(rfin)"}
    states = [(f"code{code}", Setting(tunes=(code,) * STAGES)) for code in codes]
    progress(f"line at tune codes {min(codes)} to {max(codes)}")
    name = "model_line" if list(codes) == list(range(16)) else f"model_line_codes{min(codes)}_{max(codes)}"
    result = bench.ac_states(context, states, ac_card(*frequencies), probes, name)
    found = bench.responses(result)
    for code in codes:
        probe = result[f"code{code}"]
        found[code].update({"buffer": probe["in"] / probe["rfin"],
                            "input": (1 - probe["rfin"]) / bench.SOURCE_OHMS / probe["rfin"]})
    return found


def line_parameters(line, frequencies, tunes):
    """Input, buffer and the three stages. Each stage's lag after its core comes from the split of its response at
    the tuned code into core and the rest; every code of the line then gets its own zero and pole with that lag
    taken out. A code that the line does not hold keeps the model's own default section."""
    index = int(np.argmin(abs(frequencies - CENTER)))
    omega = 2 * np.pi * frequencies[index]
    first = line[tunes[0]]
    parameters = {"gin": first["input"][index].real, "cinp": max(first["input"][index].imag / omega, 0.0)}
    parameters.update(zip(("kin", "tzin", "tpin"), fit_section(frequencies, first["buffer"])))
    for stage in range(STAGES):
        number = stage + 1
        chosen = line[tunes[stage]]
        rest = chosen["stage"][stage] / chosen["core"][stage]
        _, _, lag = fit_section(frequencies, rest, zero=False)
        parameters[f"tb{number}"] = lag
        for code in sorted(line):
            response = line[code]["stage"][stage] * (1 + 2j * np.pi * frequencies * lag)
            gain, tz, tp = fit_section(frequencies, response)
            parameters.update({f"k{number}_{code}": gain, f"tz{number}_{code}": tz, f"tp{number}_{code}": tp})
    return parameters


def tuned_line(context, tunes):
    """The line in its tuned state at 2 GHz: each tap's input node with that tap at full scale over the same node at
    code zero, the signal on every input and bias pin of every tap at code zero, and the canceller's own admittance
    at isum at code zero.

    A tap's input pairs carry no current at code zero and their full current at full scale, so their gate capacitance
    on the line grows with the magnitude. The splitter's two outputs are not exact opposites and the bias line of the
    taps carries some of the signal, so each tap is later driven with the mix that it sees here.

    Every tap is at full scale at once, and each tap's loading is taken from the step of the node ratio at its own
    node, since each stage's follower keeps a tap's load off the nodes before it. At tt this matched the loading of
    each tap on its own within 4e-4 of the ratio (agree bench with both runs beside each other), and saves three
    runs of the whole canceller.
    """
    wiring = bench.tap_wiring()
    driven = sorted({node for inputs, biases, _ in wiring.values() for node in inputs + biases if bench.whole_node(node)})
    probes = bench.STAGE_PROBES | {node: f"v({bench.whole_node(node)})" for node in driven}
    states = [("zero", Setting(tunes=tunes)), ("full", Setting((fit.FULL_SCALE,) * TAPS, tunes))]
    progress("tuned line, every tap at full scale")
    result, own = bench.signal_and_own(context, states, ac_card(CENTER, CENTER, 1), probes, "model_tuned")
    ratios = [result["full"][node][0] / result["zero"][node][0] for node in bench.STAGE_PROBES]
    loading = [ratios[0]] + [ratios[tap] / ratios[tap - 1] for tap in range(1, TAPS)]
    drives = []
    for tap in range(TAPS):
        inputs, biases, _ = wiring[tap]
        zero = result["zero"]
        difference = zero[inputs[0]][0] - zero[inputs[1]][0]
        drives.append({node: zero[node][0] / difference for node in inputs + biases if node in zero})
    return loading, drives, own["zero"]["y"][0]


def tap_circuit(context, tap, drives):
    """One tap alone on the canceller's own node voltages, driven with 1 V differential at its inputs in the
    canceller's own mix, isum held."""
    lines, pins = bench.lone_tap(context, tap, drives)
    lines = [line for line in lines if not line.startswith(("rload ", "cload "))]
    return lines + [f"vhold isum_load 0 dc {context.operating['isum']:.10e}"], pins


def tap_run(context, tap, drives, frequencies, noise):
    """Bit weights in both signs, and at full scale the change of the own admittance, the DC current into the held
    isum, and the output noise."""
    circuit, pins = tap_circuit(context, tap, drives)
    cards = bench.nodeset_cards(context.lone(tap, 0))
    states = [("zero", Setting())]
    for sign in (1, -1):
        for bit in range(fit.BITS):
            codes = [0] * TAPS
            codes[tap] = sign * (1 << bit)
            states.append((f"s{int(sign < 0)}b{bit}", Setting(codes)))
    full = [("zero", Setting())] + [(f"s{int(sign < 0)}", Setting([sign * fit.FULL_SCALE if index == tap else 0
                                                                   for index in range(TAPS)])) for sign in (1, -1)]

    # BIT WEIGHTS, DC CURRENT AND NOISE IN ONE DECK
    lines = circuit + cards + ["hsense noise_out 0 vsense 1", ".control"]
    for label, setting in states:
        lines += bench.alter_lines(context, setting, pins) + bench.ac_lines(label, ac_card(*frequencies),
                                                                            bench.TRANSADMITTANCE_LONE) + ["destroy all"]
    for label, setting in full:
        lines += bench.alter_lines(context, setting, pins) + ["op", "let dc_ = i(vsense)", f"echo \"dc {label} $&dc_\"",
                                                              "destroy all"]
        if noise:
            lines += [f"noise v(noise_out) vport0 lin 1 {CENTER} {CENTER}", f"echo \"noise {label} $&onoise_spectrum\"",
                      "destroy all"]
    log = context.run("\n".join(lines + [".endc", ".end"]), f"model_tap{tap}")
    result = bench.ac_results(log, states, bench.TRANSADMITTANCE_LONE)
    zero = result["zero"]["y"]
    weights = np.array([[result[f"s{sign}b{bit}"]["y"] - zero for bit in range(fit.BITS)] for sign in range(2)])
    found = bench.echoed(log, "dc")
    if sorted(found) != sorted(label for label, _ in full):
        raise spice.SimulationError(f"tap {tap} DC: {len(found)} of {len(full)} states in the log")
    currents = [float(found[f"s{sign}"][0] - found["zero"][0]) for sign in range(2)]
    noises = None
    if noise:
        found = bench.echoed(log, "noise")
        if sorted(found) != sorted(label for label, _ in full):
            raise spice.SimulationError(f"tap {tap} noise: {len(found)} of {len(full)} states in the log")
        noises = {label: float(value[0]) for label, value in found.items()}

    # OWN ADMITTANCE, with isum on its load
    quiet, _ = bench.lone_tap(context, tap, {})
    own = bench.ac_states(context, full, ac_card(CENTER, CENTER, 1), bench.OWN_ADMITTANCE, f"model_tap{tap}_isum",
                          circuit=quiet + [bench.INJECTION], pins=pins)
    changes = [own[f"s{sign}"]["y"][0] - own["zero"]["y"][0] for sign in range(2)]
    return weights, changes, currents, noises


def line_noise(context, tunes):
    """Noise (V/rtHz) at the buffer output and at each stage output, every tap at code zero, with the source
    resistor quiet: the model's own source resistor makes its share."""
    lines = [line + " noisy=0" if line.startswith("rsrc ") else line
             for line in bench.fixture(context, Setting(tunes=tunes), noisy_load=False)]
    lines.append(".control")
    nodes = [bench.STAGE_PROBES[name][2:-1].split(")-v(") for name in bench.STAGE_PROBES]
    for index, (plus, minus) in enumerate(nodes):
        lines += [f"noise v({plus},{minus}) vrf lin 1 {CENTER} {CENTER}", f"echo \"noise n{index} $&onoise_spectrum\"",
                  "destroy all"]
    found = bench.echoed(context.run("\n".join(lines + [".endc", ".end"]), "model_line_noise"), "noise")
    if len(found) != len(nodes):
        raise spice.SimulationError(f"line noise: {len(found)} of {len(nodes)} nodes in the log")
    return [float(found[f"n{index}"][0]) for index in range(len(nodes))]


def supply(context):
    """Supply current and reference pin voltage at code zero, from the operating point that the benches share."""
    log = (context.folder / "nodesets.log").read_text()
    current = bench.re.search(r"(?m)^vsup#branch = (\S+)$", log)
    if not current:
        raise spice.SimulationError("the operating point log lacks the supply current")
    return -float(current.group(1)), context.operating["iref"]


def extract(context, frequencies=FIT_BAND, noise=False, every_code=True):
    """The model's parameters from block runs at this corner (and mismatch sample).

    every_code: False for a bench that runs the model at the tuned codes alone. The line is then run first at the
    codes that the tuned_code row allows and at the others only if a tuned code lies at an end of them, as in
    bench.tuned_state, and the codes not run keep the model's default sections.
    Returns the parameters, the tuned codes at 2 GHz and the line's responses at every tune code run.
    """
    context.nodesets()
    points = band(*frequencies)
    index = int(np.argmin(abs(points - CENTER)))
    line = line_run(context, frequencies, range(16) if every_code else bench.SEARCHED)
    tunes = bench.tuned_codes(line, index)
    if not every_code and any(code in (bench.SEARCHED[0], bench.SEARCHED[-1]) for code in tunes):
        line |= line_run(context, frequencies, [code for code in range(16) if code not in bench.SEARCHED])
        tunes = bench.tuned_codes(line, index)
    progress(f"tuned codes {tunes}")
    parameters = line_parameters(line, points, tunes)
    current, reference = supply(context)
    parameters.update({"idd": current, "riref": reference / (bench.REFERENCE_UA * 1e-6), "fref": CENTER})

    # each tap alone at code zero and full scale in one run, for the node sets that follow
    context.solve({(tap, code) for tap in range(TAPS) for code in (0, fit.FULL_SCALE)})
    loading, drives, own = tuned_line(context, tunes)
    progress("taps alone")
    taps = bench.side_by_side(lambda tap: tap_run(context, tap, drives[tap], frequencies, noise), range(TAPS))
    omega = 2 * np.pi * CENTER
    index = int(np.argmin(abs(points - CENTER)))
    for tap, (weights, changes, currents, noises) in enumerate(taps):
        for sign, name in enumerate("pn"):
            parameters[f"idc{tap}{name}"] = currents[sign]
            for bit in range(fit.BITS):
                parameters[f"g{tap}{name}{bit}"] = weights[sign, bit, index].real
                parameters[f"b{tap}{name}{bit}"] = weights[sign, bit, index].imag
            parameters[f"gy{tap}{name}"] = changes[sign].real
            parameters[f"cy{tap}{name}"] = changes[sign].imag / omega
        parameters[f"tt{tap}"] = fit_tap_lag(points, weights[0].sum(axis=0))
        if noises:
            parameters[f"in{tap}z"] = noises["zero"]
            parameters[f"in{tap}f"] = math.sqrt((noises["s0"] ** 2 + noises["s1"] ** 2) / 2)
    for tap, ratio in enumerate(loading):
        parameters[f"ld{tap}r"], parameters[f"ld{tap}i"] = ratio.real - 1, ratio.imag
    parameters.update({"gout": own.real, "cout": own.imag / omega})

    if noise:
        progress("line noise")
        levels = line_noise(context, tunes)
        gains = [section(CENTER, parameters[f"k{stage}_{code}"], parameters[f"tz{stage}_{code}"],
                         parameters[f"tp{stage}_{code}"]) / (1 + 1j * omega * parameters[f"tb{stage}"])
                 for stage, code in zip(range(1, STAGES + 1), tunes)]
        for stage, value in enumerate(stage_noise(levels, gains)):
            parameters[f"en{stage}"] = value
    return parameters, tunes, line


# THE MODEL IN A DECK
def card(parameters, name=MODEL_NAME):
    lines = [f".model {name} veetapline"]
    lines += [f"+ {name}={value:.10e}" for name, value in sorted(parameters.items())]
    return lines


def model_fixture(context, parameters, setting, **options):
    """The canceller's bench fixture with the model in place of the transistors."""
    lines = [line for line in bench.fixture(context, setting, nodesets=False, **options) if not line.startswith("xdut ")]
    nodes = "vdd 0 rfin isum iref " + " ".join(bench.PINS)
    return lines + [f"ndut {nodes} {MODEL_NAME}"] + card(parameters)


def model_states(context, parameters, states, analysis, name, leakage=False):
    circuit = model_fixture(context, parameters, states[0][1], leakage=leakage)
    return bench.ac_states(context, states, analysis, bench.TRANSADMITTANCE, name, leakage=leakage, circuit=circuit)


# BENCHES
def agree(context):
    """The model against the whole transistor canceller: each tap's complex gain at 2 GHz at full scale in both signs
    and at mid codes, tuned line, and the noise at isum with every tap at +63. Then, for the datasheet, the model's
    noise against tap code and its own cancellation without mismatch."""
    parameters, tunes, _ = extract(context, noise=True)
    states = [("zero", Setting(tunes=tunes))]
    for tap in range(TAPS):
        for code in AGREE_CODES:
            codes = [0] * TAPS
            codes[tap] = code
            states.append((f"t{tap}c{code}", Setting(codes, tunes)))
    point = ac_card(CENTER, CENTER, 1)
    progress("model")
    model = model_states(context, parameters, states, point, "model_agree")
    progress("whole canceller at each state")
    whole = bench.ac_states(context, states, point, bench.TRANSADMITTANCE, "whole_agree")
    labels = [label for label, _ in states[1:]]
    modelled = np.array([model[label]["y"][0] - model["zero"]["y"][0] for label in labels])
    measured = np.array([whole[label]["y"][0] - whole["zero"]["y"][0] for label in labels])
    for label, ours, theirs in zip(labels, modelled, measured):
        print(f"{label}: model {abs(ours) * 1e3:.4f} mS {math.degrees(np.angle(ours)):+.2f} deg, "
              f"transistors {abs(theirs) * 1e3:.4f} mS {math.degrees(np.angle(theirs)):+.2f} deg")
    for tap in range(TAPS):
        chosen = [index for index, label in enumerate(labels) if label.startswith(f"t{tap}c")]
        decibels, degrees = agreement(modelled[chosen], measured[chosen])
        report(f"tap{tap}_gain_err_db", decibels)
        report(f"tap{tap}_phase_err_deg", degrees)
    decibels, degrees = agreement(modelled, measured)
    report("gain_err_db", abs(decibels))
    report("phase_err_deg", abs(degrees))

    progress("noise")
    states = bench.noise_states()
    modelled = bench.isum_noise(context, states, tunes, "model_noise_codes",
                                model_fixture(context, parameters, Setting(states[0][1], tunes), noisy_load=False))
    full = ("full", (fit.FULL_SCALE,) * TAPS)
    whole = bench.isum_noise(context, [full], tunes, "whole_noise")
    ours, theirs = modelled[f"all_code{fit.FULL_SCALE}"], whole["full"]
    report("noise_model_pa", ours)
    report("noise_transistor_pa", theirs)
    report("noise_err_pct", (ours / theirs - 1) * 100)
    for label, current in modelled.items():
        report(f"model_{label}_pa", current)

    progress("cancellation on the model")
    codes, cancellation = cancel_on_model(context, parameters, tunes)
    print(f"codes fitted on the model: {codes}")
    report("model_cancel_db", float(cancellation.min()))


def cancel_on_model(context, parameters, tunes, frequencies=CANCEL_BAND, name="model_cancel", leakage=True):
    """Codes fitted on the model by the integer search, then the model at those codes: cancellation at every point."""
    analysis = ac_card(*frequencies)
    result = model_states(context, parameters, bench.bit_states(tunes), analysis, f"{name}_weights", leakage=leakage)
    zero, weights = bench.weights_from(result)
    codes, _ = fit.fit_codes(zero, weights)
    final = model_states(context, parameters, [("fitted", Setting(codes, tunes))], analysis, f"{name}_check",
                         leakage=leakage)["fitted"]["y"]
    return codes, fit.cancellation_db(zero, final)


def model_cancel(context):
    """Cancellation over 40 MHz on the model, its parameters from block runs of this corner and sample."""
    parameters, tunes, line = extract(context, every_code=False)
    index = int(np.argmin(abs(band(*FIT_BAND) - CENTER)))
    for stage, code in enumerate(tunes):
        report(f"stage{stage + 1}_tuned_code", code)
        report(f"stage{stage + 1}_gain", abs(line[code]["stage"][stage][index]))
    progress("codes on the model")
    codes, cancellation = cancel_on_model(context, parameters, tunes)
    for tap, code in enumerate(codes):
        report(f"code_tap{tap}", code)
    report("min_db", float(cancellation.min()))
    report("mean_db", float(cancellation.mean()))


def model_card(context):
    """The model card of this corner, for make model-cards, in the run folder as card.lib."""
    parameters, tunes, _ = extract(context, noise=True)
    for stage, code in enumerate(tunes, 1):
        report(f"tuned_code_stage{stage}", code)
    report("parameters", len(parameters))
    (context.folder / "card.lib").write_text("\n".join(card(parameters, f"veetapline_{context.corner}")) + "\n")


# LONG RECORDS
WHOLE_BAND = (1.7e9, 2.2e9, 11)
CENTRES = [1.75e9, 1.8e9, 1.85e9, 1.9e9, 1.95e9, 2.0e9, 2.05e9, 2.1e9, 2.15e9]
STRENGTHS = [0.25, 0.5, 1, 1.5, 2, 3, 4]


def band_record(context):
    """Cancellation over 40 MHz at centres across the band, each with its own tuned codes and fitted tap codes, on a
    model whose sections are fitted over the whole band."""
    points = band(*WHOLE_BAND)
    parameters, _, line = extract(context, WHOLE_BAND)
    for centre in CENTRES:
        tunes = bench.tuned_codes(line, int(np.argmin(abs(points - centre))))
        progress(f"centre {centre / 1e9:g} GHz, tuned codes {tunes}")
        codes, cancellation = cancel_on_model(context, parameters, tunes, (centre - 20e6, centre + 20e6, 41),
                                              f"band_{centre / 1e6:.0f}")
        name = f"f{centre / 1e6:.0f}"
        print(f"{name}: tunes {tunes}, codes {codes}")
        report(f"{name}_min_db", float(cancellation.min()))


def strength_record(context):
    """Cancellation over 40 MHz at 2 GHz with both leakage paths scaled, up to where the taps run out of range."""
    parameters, tunes, _ = extract(context)
    for strength in STRENGTHS:
        progress(f"leakage times {strength:g}")
        codes, cancellation = cancel_on_model(context, parameters, tunes, name=f"strength_{strength * 100:.0f}",
                                              leakage=strength)
        name = f"strength{strength * 100:.0f}"
        print(f"{name}: codes {codes}")
        report(f"{name}_min_db", float(cancellation.min()))
        report(f"{name}_largest_code", max(abs(code) for code in codes))


BENCHES = {"agree": agree, "model_cancel": model_cancel, "model_card": model_card, "band_record": band_record,
           "strength_record": strength_record}


def main():
    bench.run_command(BENCHES, "Run one model bench at the corner and sample that signoff sets.", "model bench")


if __name__ == "__main__":
    main()
