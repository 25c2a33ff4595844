import argparse
import math
import os
import re
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import fit, measure, spice

ROOT = Path(__file__).resolve().parent.parent
TONES = [1.98e9, 1.99e9, 2.00e9, 2.01e9, 2.02e9]
CENTER = 2e9
TAPS = 4
STAGES = 3
LEAKAGE = [(120e-12, 0.8e-3), (200e-12, 0.4e-3)]
SOURCE_OHMS = 50.0
TONE_DBM = -10.0
REFERENCE_UA = 50.0
CODE_OHMS = 1e3
WORKERS = 2  # ngspice runs at once within one bench

PINS = ([f"tap{tap}_{name}" for tap in range(TAPS) for name in ["sign"] + [f"mag{bit}" for bit in range(6)]]
        + [f"tune{stage}_{bit}" for stage in range(1, STAGES + 1) for bit in range(4)])


class Setting:
    """Codes of the canceller: four signed tap codes and three tune codes."""

    def __init__(self, taps=(0, 0, 0, 0), tunes=(8, 8, 8)):
        if len(taps) != TAPS or len(tunes) != STAGES:
            raise ValueError("a setting has four tap codes and three tune codes")
        if any(abs(int(code)) > fit.FULL_SCALE for code in taps) or any(not 0 <= int(code) <= 15 for code in tunes):
            raise ValueError(f"codes out of range: {taps} {tunes}")
        self.taps, self.tunes = [int(code) for code in taps], [int(code) for code in tunes]

    def levels(self):
        """Logic level of every code pin: 1 or 0."""
        found = {}
        for tap, code in enumerate(self.taps):
            found[f"tap{tap}_sign"] = int(code < 0)
            for bit in range(6):
                found[f"tap{tap}_mag{bit}"] = (abs(code) >> bit) & 1
        for stage, code in enumerate(self.tunes, 1):
            for bit in range(4):
                found[f"tune{stage}_{bit}"] = (code >> bit) & 1
        return found


class Context:
    """The sign-off command's files for this run, and a folder to work in."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"bench: {', '.join(missing)} not set; run through signoff")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.lock = threading.Lock()
        self.corner = os.environ["SIGNOFF_CORNER"]
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"bench: {path} is missing")

    def run(self, deck, name):
        return spice.run(deck, self.folder, name, env=os.environ | {"OMP_NUM_THREADS": "1"})

    def nodesets(self):
        """Node voltages of the operating point at code zero, solved once, as .nodeset cards; every deck's node sets
        start from them.

        Without them every operating point of the whole canceller goes through gmin stepping, about five times slower.
        The cards only steer convergence, and the start-up bench checks the states that the loops settle in.
        """
        # side-by-side runs may ask first at the same moment, and the run must be made once
        with self.lock:
            if not hasattr(self, "_nodesets"):
                # direct Newton never converges from nothing here, so the first hundred iterations are skipped
                lines = [line.replace(".options ", ".options noopiter ") if line.startswith(".options ") else line
                         for line in fixture(self, Setting(), nodesets=False)]
                self.operating = operating_point(self, lines, "nodesets")
                self._nodesets = nodeset_cards(self.operating)
                self._lone = {}
        return self._nodesets

    def cards(self, setting):
        """.nodeset cards made for one code setting, so that its operating point converges without stepping.

        Node sets taken at code zero are far from a state in which taps source current or have changed sign, and
        Newton then fails and falls back to gmin and source stepping, minutes a state at the cold corners. Here the
        nodes of every tap away from code zero come from that tap solved alone at its code, the code pins sit at
        their levels, and the rest comes from the canceller at code zero, whose tune codes matter little.
        """
        self.prepare([setting])
        values = dict(self.operating)
        raised = 0.0
        for tap, code in enumerate(setting.taps):
            if code == 0:
                continue
            solved = self._lone[tap, code]
            prefix = whole_node(f"xtap{tap}") + "."
            values.update({prefix + node[len(LONE_PREFIX):]: volts for node, volts in solved.items()
                           if node.startswith(LONE_PREFIX) and prefix + node[len(LONE_PREFIX):] in self.operating})
            raised += solved["isum"]
        if raised:
            values["isum"] = values["isum_load"] = raised
        for pin, level in setting.levels().items():
            values[pin] = values[f"c_{pin}"] = level * self.vdd
        return nodeset_cards(values)

    def prepare(self, settings):
        """Solve each tap alone at each of its codes in these settings that has not been solved yet."""
        self.solve({(tap, code) for setting in settings for tap, code in enumerate(setting.taps) if code})

    def lone(self, tap, code):
        """{node: volts} of one tap alone at one code, as lone_tap's circuit names them."""
        self.solve({(tap, code)})
        return self._lone[tap, code]

    def solve(self, pairs):
        self.nodesets()
        with self.lock:
            wanted = sorted(pair for pair in pairs if pair not in self._lone)
            taps = sorted({tap for tap, _ in wanted})
            runs = side_by_side(lambda tap: lone_solutions(self, tap, [code for other, code in wanted if other == tap],
                                                           f"lone_tap{tap}_{len(self._lone)}"), taps)
            for tap, found in zip(taps, runs):
                self._lone.update({(tap, code): solved for code, solved in found.items()})


def operating_point(context, lines, name):
    """{node: volts} of one operating point of a deck's circuit."""
    log = context.run("\n".join(lines + [".control", "op", "print all", ".endc", ".end"]), name)
    return node_voltages(log, name)


def node_voltages(text, name):
    """{node: volts} from the lines that ngspice's print all writes after an operating point."""
    found = {}
    for node, value in re.findall(r"(?m)^(\S+) = (\S+)$", text):
        if "#" not in node and not node.startswith(("@", "i(")):
            try:
                found[node[2:-1] if node.startswith("v(") else node] = float(value)
            except ValueError:
                raise spice.SimulationError(f"the operating point {name} has a garbled line: {node} = {value}") from None
    if len(found) < 20:
        raise spice.SimulationError(f"the operating point {name} gave only {len(found)} node voltages")
    return found


def nodeset_cards(operating):
    return [f".nodeset v({node})={value:.10e}" for node, value in operating.items()]


LONE_PREFIX = "xtap."


def lone_solutions(context, tap, codes, name):
    """{code: {node: volts}} of one tap alone on the canceller's own node voltages, solved at each code.

    Each state is solved from nothing, which in a circuit this small takes about a second even with gmin stepping.
    """
    lines, pins = lone_tap(context, tap, {})
    lines.append(".control")
    for code in codes:
        taps = [0] * TAPS
        taps[tap] = code
        lines += alter_lines(context, Setting(taps), pins) + ["op", f"echo \"solved {code}\"", "print all", "destroy all"]
    log = context.run("\n".join(lines + [".endc", ".end"]), name)
    parts = re.split(r'(?m)^"?solved (-?\d+)"?$', log)
    found = {int(code): node_voltages(text, f"of tap {tap} at code {code}") for code, text in zip(parts[1::2], parts[2::2])}
    if sorted(found) != sorted(codes):
        raise spice.SimulationError(f"tap {tap} alone: {len(found)} of {len(codes)} codes solved")
    return found


# FIXTURE
def deck_start(context, title):
    return [f"* {title} at {context.corner}", f".include {context.header}", f".include {context.netlist}",
            f".param vdd={context.vdd}", ".options method=gear reltol=1e-4"]


def code_pin(pin, drive):
    return [f"vc_{pin} c_{pin} 0 {drive}", f"rc_{pin} c_{pin} {pin} {CODE_OHMS}"]


def source_amplitude(dbm):
    """Open-circuit peak voltage of the 50 ohm source for a tone of dbm into a matched load."""
    return 2 * math.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


def fixture(context, setting, *, top="veetapline", source="dc 0 ac 1", second_tone=None, leakage=False, noisy_load=True,
            breaks=None, supply="dc {vdd}", reference=f"dc {REFERENCE_UA}u", nodesets=True):
    """Supply, reference, 50 ohm source, load and code pins around the whole canceller.

    leakage: the two leakage paths from rfin to isum, True for their own strength or a number that scales them.
    """
    lines = deck_start(context, "veetapline bench") + [
             f".include {ROOT}/spice/veetapline.spice", f"vsup vdd 0 {supply}", f"iiref vdd iref {reference}",
             f"vrf src {'0' if second_tone is None else 'tone2'} {source}", f"rsrc src rfin {SOURCE_OHMS}",
             "vsense isum isum_load 0",
             f"rload isum_load 0 50{'' if noisy_load else ' noisy=0'}", "cload isum_load 0 100f"]
    for pin, level in setting.levels().items():
        lines += code_pin(pin, level * context.vdd)
    if leakage:
        for index, (delay, transadmittance) in enumerate(LEAKAGE):
            lines += [f"eleak{index} leak_in{index} 0 rfin 0 1", f"tleak{index} leak_in{index} 0 leak_out{index} 0 z0=50 td={delay}",
                      f"rleak{index} leak_out{index} 0 50",
                      f"gleak{index} 0 isum leak_out{index} 0 {transadmittance * float(leakage)}"]
    if second_tone is not None:
        # in series with the first, so that the source stays 50 ohm
        lines.append(f"vrf2 tone2 0 {second_tone}")
    nodes = "vdd 0 rfin isum iref " + " ".join(PINS)
    if top == "veetapline":
        lines.append(f"xdut {nodes} veetapline")
    else:
        lines.append(f"xdut {nodes} {breaks} veetapline_open")
    if nodesets:
        cards = context.cards(setting)
        lines += cards if top == "veetapline" else open_cards(cards, breaks)
    return lines


def open_cards(cards, breaks):
    """Node sets of the closed canceller renamed for the open one, whose loops are joined or broken at the top
    level. A probe source of 0 V DC sits across each break, so both of its sides take the joined node's voltage."""
    ports = breaks.split()
    joined = {}
    for index, loop in enumerate(LOOPS):
        joined[f"xdut.{loop}"] = ports[2 * index: 2 * index + 2]
    renamed = []
    for card in cards:
        node, value = re.match(r"\.nodeset v\((.*)\)=(\S+)$", card).groups()
        if node in joined:
            renamed += [f".nodeset v({port})={value}" for port in sorted(set(joined[node]))]
        elif node.startswith("xdut.xcore."):
            renamed.append(f".nodeset v(xdut.{node[len('xdut.xcore.'):]})={value}")
        elif not node.startswith("xdut."):
            renamed.append(card)
    return renamed


def alter_lines(context, setting, pins=PINS):
    levels = setting.levels()
    return [f"alter vc_{pin} dc = {levels[pin] * context.vdd}" for pin in pins]


# ECHOED VECTORS
def echoed(log, tag):
    """{label: array} of the lines 'tag label v1 v2 ...' that the control blocks echo."""
    found = {}
    for line in log.split("\n"):
        words = line.strip().strip('"').split()
        if len(words) >= 3 and words[0] == tag:
            try:
                found[words[1]] = np.array([float(word) for word in words[2:]])
            except ValueError:
                raise spice.SimulationError(f"garbled line in the log: {line.strip()}") from None
    return found


def complex_echoes(log, labels, tag="ac"):
    real, imaginary = echoed(log, tag + "re"), echoed(log, tag + "im")
    missing = [label for label in labels if label not in real or label not in imaginary]
    if missing:
        raise spice.SimulationError(f"the log lacks {len(missing)} results, the first {missing[0]}")
    return {label: real[label] + 1j * imaginary[label] for label in labels}


def sign_group(setting):
    """Code zero and the states with one tap on at a positive code share one deck, with node sets of code zero. The
    states with one tap on at a negative code share a deck a tap, with node sets of the first of them, and a state
    with several taps on has a deck of its own.

    At the cold corners and in mismatch samples node sets of code zero hold any one tap turned on positive, and those
    of one negative code hold the other codes of that sign, but a tap whose sign changes, or several taps that turn on
    or off at once, send Newton to gmin and source stepping.
    """
    nonzero = [(tap, code) for tap, code in enumerate(setting.taps) if code]
    if not nonzero or (len(nonzero) == 1 and nonzero[0][1] > 0):
        return "positive"
    if len(nonzero) == 1:
        return nonzero[0][0], "negative"
    return tuple(setting.taps)


def representative(members):
    """The code setting whose node sets a deck takes: code zero for the positive group, else its first state."""
    first = members[0][1]
    if sign_group(first) == "positive":
        return Setting(tunes=first.tunes)
    return first


def state_decks(context, states, body, name, circuit=None, group=sign_group, pins=PINS, **options):
    """Run (label, setting) states and return the joined logs. body(label, setting) gives each state's control
    lines after its code pins are set.

    circuit: the deck's lines up to its control block, or a function of a setting that gives them; by default the
    whole canceller (fixture, with options). With a function or the default the states run in one deck per group
    (group(setting)), each with node sets made for the group's representative setting.
    """
    if isinstance(circuit, list):
        groups = [list(states)]
    else:
        keys = {}
        for state in states:
            keys.setdefault(group(state[1]), []).append(state)
        groups = list(keys.values())
        context.prepare([representative(members) for members in groups])

    def deck(index):
        members = groups[index]
        if isinstance(circuit, list):
            lines = list(circuit)
        else:
            chosen = representative(members)
            lines = circuit(chosen) if circuit else fixture(context, chosen, **options)
        lines.append(".control")
        for label, setting in members:
            lines += alter_lines(context, setting, pins) + body(label, setting) + ["destroy all"]
        return context.run("\n".join(lines + [".endc", ".end"]), name if len(groups) == 1 else f"{name}_{index}")

    return "\n".join(side_by_side(deck, range(len(groups))))


def ac_lines(label, analysis, probes):
    lines = [analysis]
    for probe, expression in probes.items():
        lines += [f"let re_ = real({expression})", f"let im_ = imag({expression})",
                  f"echo \"acre {label}.{probe} $&re_\"", f"echo \"acim {label}.{probe} $&im_\""]
    return lines


def ac_results(log, states, probes):
    values = complex_echoes(log, [f"{label}.{probe}" for label, _ in states for probe in probes])
    return {label: {probe: values[f"{label}.{probe}"] for probe in probes} for label, _ in states}


def ac_states(context, states, analysis, probes, name, circuit=None, group=sign_group, pins=PINS, **options):
    """One AC analysis per code setting. probes: {label: ngspice expression}. Returns {state: {probe: array}}."""
    log = state_decks(context, states, lambda label, setting: ac_lines(label, analysis, probes), name, circuit, group,
                      pins, **options)
    return ac_results(log, states, probes)


TRANSADMITTANCE = {"y": "i(vsense)/v(rfin)"}
# With rfin quiet and 1 A injected into isum, whatever does not reach the load flows into the canceller.
INJECTION = "iinject 0 isum dc 0 ac 1"
OWN_ADMITTANCE = {"y": "(1-i(vsense))/v(isum)"}
TRANSADMITTANCE_LONE = {"y": "i(vsense)"}
LONE_PROBES = {"y": "i(vsense)", "v": "v(isum)"}


def signal_and_own(context, states, analysis, probes, name):
    """For every state, probes driven from rfin, then the canceller's own admittance at isum with rfin quiet.

    Both analyses share a deck and its operating point. Returns ({state: {probe: array}}, {state: {"y": array}}).
    """
    def body(label, setting):
        return (ac_lines(label, analysis, probes) + ["alter vrf ac = 0", "alter iinject ac = 1"]
                + ac_lines(f"{label}.own", analysis, OWN_ADMITTANCE) + ["alter vrf ac = 1", "alter iinject ac = 0"])

    log = state_decks(context, states, body, name,
                      lambda setting: fixture(context, setting) + [INJECTION.replace("ac 1", "ac 0")])
    own = ac_results(log, [(f"{label}.own", setting) for label, setting in states], OWN_ADMITTANCE)
    return ac_results(log, states, probes), {label: own[f"{label}.own"] for label, _ in states}


def report(name, value):
    if not math.isfinite(value):
        raise spice.SimulationError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def side_by_side(function, items):
    """function(item) for every item, WORKERS ngspice runs at a time, results in the order of the items."""
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(function, items))


# CANCEL
def bit_weights(context, tunes):
    """Each tap's bit weights in both signs at the five tones, and the response at code zero, with the leakage on."""
    analysis = f"ac lin {len(TONES)} {TONES[0]} {TONES[-1]}"
    result = ac_states(context, bit_states(tunes), analysis, TRANSADMITTANCE, "weights", leakage=True)
    return weights_from(result)


def bit_states(tunes):
    """Every code at zero, then each bit of each tap alone in both signs."""
    states = [("zero", Setting(tunes=tunes))]
    for tap in range(TAPS):
        for sign in (1, -1):
            for bit in range(fit.BITS):
                codes = [0] * TAPS
                codes[tap] = sign * (1 << bit)
                states.append((f"t{tap}s{int(sign < 0)}b{bit}", Setting(codes, tunes)))
    return states


def weights_from(result):
    """The response at code zero and every bit weight, shape (taps, signs, bits, points), from the runs of bit_states."""
    zero = result["zero"]["y"]
    weights = np.array([[[result[f"t{tap}s{sign}b{bit}"]["y"] - zero for bit in range(fit.BITS)] for sign in range(2)]
                        for tap in range(TAPS)])
    return zero, weights


def tone_responses(context, tunes, codes, frequency, name):
    """Peak current into the load at one tone with the leakage on, at code zero and at the fitted codes.

    Each state is a run of its own from its operating point, with its codes held. After a switch from code zero to
    the fitted codes the residual at tt still read 4 % high 45 ns later, far longer than any window we can afford.
    """
    progress(f"tone at {frequency / 1e9:g} GHz")
    off = tone_amplitude(context, Setting(tunes=tunes), frequency, f"{name}_off", **TONE_OFF)
    on = tone_amplitude(context, Setting(codes, tunes), frequency, f"{name}_on", **TONE_ON)
    return off, on


# settle and window in periods of the tone, step in seconds
TONE_ON = {"settle": 4, "window": 2, "step": 4e-12}
TONE_OFF = {"settle": 2, "window": 2, "step": 4e-12}


def tone_amplitude(context, setting, frequency, name, settle, window, step):
    """Peak current into the load at one tone of TONE_DBM with the leakage on, from the operating point at setting."""
    amplitude = source_amplitude(TONE_DBM)
    start, stop = settle / frequency, (settle + window) / frequency
    lines = fixture(context, setting, source=f"dc 0 sin(0 {amplitude} {frequency})", leakage=True)
    # Gear at 4 ps misses the taps' response by about -57 dB of the leakage, as much as the residual at the best
    # corners. The trapezoidal rule misses by a quarter of that and does not damp.
    lines += [".options method=trap", f".tran {step:g} {stop + 2 * step:g} 0 {step:g}", ".control", "run",
              f"wrdata {name}.dat i(vsense)", ".endc", ".end"]
    context.run("\n".join(lines), name)
    try:
        data = np.loadtxt(context.folder / f"{name}.dat", ndmin=2)
    except ValueError:
        raise spice.SimulationError(f"{name}.dat is garbled") from None
    if data.shape[1] < 2 or len(data) < 16:
        raise spice.SimulationError(f"{name}.dat is garbled")
    # the taps' second harmonic is about half the residual, and leaks into a fit that leaves it out
    found = measure.tones(data[:, 0], data[:, 1], [frequency, 2 * frequency, 3 * frequency], start, stop)
    return abs(found[0])


def refine(context, tunes, zero, weights, rounds=3):
    """Codes fitted from the bit weights, then corrected on AC runs at the codes themselves.

    The bit weights are taken one bit at a time, with little DC current in isum. At the fitted codes every tap
    sources its share, isum rises by up to a few hundred mV and the taps' stacks shift, so the sum of the bit
    weights misses the real response. Each round takes what the sum missed as part of the leakage and fits again.
    """
    analysis = f"ac lin {len(TONES)} {TONES[0]} {TONES[-1]}"
    codes, _ = fit.fit_codes(zero, weights)
    tried = {}
    for round_index in range(rounds):
        progress(f"refinement {round_index + 1}")
        state = f"fit{round_index}"
        actual = ac_states(context, [(state, Setting(codes, tunes))], analysis, TRANSADMITTANCE, state, leakage=True)[state]["y"]
        tried[tuple(codes)] = fit.cancellation_db(zero, actual).min()
        offset = actual - fit.residual(zero, weights, codes)
        codes, _ = fit.fit_codes(zero + offset, weights)
        if tuple(codes) in tried:
            break
    best = max(tried, key=tried.get)
    return list(best), tried[best]


def cancel(context):
    tunes = tuned_state(context)
    progress("bit weights")
    zero, weights = bit_weights(context, tunes)
    progress("code fit and refinement")
    codes, checked = refine(context, tunes, zero, weights)
    for tap, code in enumerate(codes):
        report(f"code_tap{tap}", code)
    report("ac_min_db", checked)

    responses = side_by_side(lambda index: tone_responses(context, tunes, codes, TONES[index], f"tone{index}"),
                             range(len(TONES)))
    results = [20 * math.log10(off / on) for off, on in responses]
    for index, result in enumerate(results):
        report(f"tone{index}_db", result)
    report("min_db", measure.worst(results, largest=False))


# TUNED STATE
STAGE_PROBES = {"in": "v(xdut.xcore.buf)-v(xdut.xcore.bufn)", "o1": "v(xdut.xcore.o1p)-v(xdut.xcore.o1n)",
                "o2": "v(xdut.xcore.o2p)-v(xdut.xcore.o2n)", "o3": "v(xdut.xcore.o3p)-v(xdut.xcore.o3n)"}


def flat_line(netlist):
    """True where the sign-off netlist holds the line extracted and flat (x1/n named x1_n), not as three stages."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt delay_line\b(.*?)^\.ends", text)
    if not body:
        raise spice.SimulationError(f"{netlist} holds no delay_line")
    return not re.search(r"(?im)^x1\s.*\ballpass\b", body.group(1))


def core_probes(flat):
    """Each stage's core gate and drain, differential, as ngspice names them in the whole-canceller bench."""
    join = "_" if flat else "."
    return {f"{end}{stage}": f"v(xdut.xcore.xline.x{stage}{join}{end}p)-v(xdut.xcore.xline.x{stage}{join}{end}n)"
            for stage in range(1, STAGES + 1) for end in ("g", "d")}


CORE_PROBES = core_probes(False)
STEP = 5e6
BAND = {"low": 1.75e9, "high": 2.15e9}
GAIN_EDGES = {"low": 1.75e9, "high": 2.25e9}


def near(frequency):
    return [frequency - STEP, frequency, frequency + STEP]


NEAR = near(CENTER)


STARTED = time.monotonic()


def progress(text):
    """One line a phase on standard error, with the seconds since the bench started, so that a long bench shows
    where it is and where its time goes."""
    # one write a line, so that lines from side-by-side runs do not run into each other
    sys.stderr.write(f"[{os.environ.get('SIGNOFF_CORNER', '?')} {time.monotonic() - STARTED:5.0f} s] {text}\n")
    sys.stderr.flush()


def tune_sweep(context, frequency=CENTER, codes=range(16)):
    """Every stage's response and core response at frequency +-5 MHz for every tune code, all stages on one code.

    Returns {code: {"stage": [gate-to-gate response of stage 1, 2, 3], "core": [gate-to-own-drain response, ...]}}.
    """
    return tune_sweeps(context, [frequency], codes)[frequency]


def tune_sweeps(context, frequencies, codes=range(16)):
    """tune_sweep at several frequencies, {frequency: sweep}, from one deck with one analysis a code.

    Every analysis resets the circuit, which costs more than the points it solves, so each code takes one sweep on a
    5 MHz grid that holds every frequency and its neighbours."""
    progress("tune sweep at " + ", ".join(f"{frequency / 1e9:g}" for frequency in frequencies) + " GHz")
    start, stop = min(frequencies) - STEP, max(frequencies) + STEP
    points = round((stop - start) / STEP) + 1
    states = [(f"code{code}", Setting(tunes=(code,) * STAGES)) for code in codes]
    probes = STAGE_PROBES | core_probes(flat_line(context.netlist))
    name = "tune_" + "_".join(f"{frequency / 1e9:g}" for frequency in frequencies)
    result = responses(ac_states(context, states, f"ac lin {points} {start} {stop}", probes,
                                 name if list(codes) == list(range(16)) else f"{name}_codes{min(codes)}_{max(codes)}"))
    return sweep_windows(result, frequencies)


def sweep_windows(result, frequencies):
    """{frequency: sweep} of the three points around each frequency, from responses over tune_sweeps' grid."""
    start = min(frequencies) - STEP
    found = {}
    for frequency in frequencies:
        middle = round((frequency - start) / STEP)
        window = slice(middle - 1, middle + 2)
        found[frequency] = {code: {kind: [values[window] for values in result[code][kind]] for kind in ("stage", "core")}
                            for code in result}
    return found


def sweep_log(log, frequencies):
    """A tune sweep of every code read back from its ngspice log, as tune_sweeps returns it."""
    labels = [f"code{code}.{probe}" for code in range(16) for probe in STAGE_PROBES | CORE_PROBES]
    values = complex_echoes(log, labels)
    result = responses({f"code{code}": {probe: values[f"code{code}.{probe}"] for probe in STAGE_PROBES | CORE_PROBES}
                        for code in range(16)})
    points = round((max(frequencies) - min(frequencies)) / STEP) + 3
    if any(len(values) != points for sweep in result.values() for values in sweep["stage"]):
        raise spice.SimulationError(f"the tune sweep does not hold {points} points from {min(frequencies) - STEP:g} Hz")
    return sweep_windows(result, frequencies)


def responses(result):
    found = {}
    for label, probes in result.items():
        code = int(label[len("code"):])
        nodes = [probes[name] for name in STAGE_PROBES]
        found[code] = {"stage": [nodes[stage + 1] / nodes[stage] for stage in range(STAGES)],
                       "core": [probes[f"d{stage}"] / probes[f"g{stage}"] for stage in range(1, STAGES + 1)]}
    return found


def tuned_codes(sweep, index=1):
    """Each stage's code whose core phase at one point of the sweep (the middle one of three unless given) lies
    nearest 90 degrees (tau nearest 1/omega)."""
    return tuple(min(sorted(sweep), key=lambda code: abs(measure.core_lag_deg(sweep[code]["core"][stage][index]) - 90))
                 for stage in range(STAGES))


SEARCHED = range(4, 12)  # the codes that the tuned_code row allows


def tuned_state(context):
    """The tune codes that every bench runs the line at, chosen at this corner.

    Each analysis costs about a second of circuit set-up, so the codes that the tuned_code row allows are swept
    first. The core lag rises with the code, so a stage whose nearest code lies inside them has found the code of the
    whole sweep. One at an end of them has the remaining codes swept too, and then the choice is over all sixteen.
    """
    sweep = tune_sweep(context, codes=SEARCHED)
    tunes = tuned_codes(sweep)
    if any(code in (SEARCHED[0], SEARCHED[-1]) for code in tunes):
        sweep |= tune_sweep(context, codes=[code for code in range(16) if code not in SEARCHED])
        tunes = tuned_codes(sweep)
    progress(f"tuned codes {tunes}")
    return tunes


def gd(context):
    sweeps = tune_sweeps(context, [BAND["low"], CENTER, BAND["high"]])
    sweep = sweeps[CENTER]
    tunes = tuned_codes(sweep)
    progress(f"tuned codes {tunes}")
    for stage in range(STAGES):
        delays = [measure.group_delay(NEAR, sweep[code]["stage"][stage]) * 1e12 for code in range(16)]
        gains = [abs(sweep[code]["stage"][stage][1]) for code in range(16)]
        tuned = tunes[stage]
        report("stage_ps", delays[tuned])
        report("tuned_code", tuned)
        print(f"stage {stage + 1}: tuned code {tuned}, {delays[tuned]:.1f} ps at {gains[tuned]:.3f}")
        report("tuned_gain", gains[tuned])
        report(f"stage{stage + 1}_core_lag_deg", measure.core_lag_deg(sweep[tuned]["core"][stage][1]))
        peak = int(np.argmax(delays))
        report(f"stage{stage + 1}_peak_ps", delays[peak])
        report(f"stage{stage + 1}_peak_code", peak)
        report(f"stage{stage + 1}_peak_gain", gains[peak])
        nearest = min(range(16), key=lambda code: abs(measure.omega_tau(sweep[code]["stage"][stage][1]) - 1))
        report(f"stage{stage + 1}_inverse_omega_code", nearest)
        report(f"stage{stage + 1}_inverse_omega_ps", delays[nearest])
        report(f"stage{stage + 1}_inverse_omega_gain", gains[nearest])
        report("omega_tau_code0", min(measure.omega_tau(sweep[0]["stage"][stage][1]), 99.0))
        report("omega_tau_code15", min(measure.omega_tau(sweep[15]["stage"][stage][1]), 99.0))

    # BAND EDGES
    for edge, frequency in BAND.items():
        edge_sweep = sweeps[frequency]
        edge_tunes = tuned_codes(edge_sweep)
        for stage in range(STAGES):
            code = edge_tunes[stage]
            report(f"phase_err_{edge}_deg", abs(measure.core_lag_deg(edge_sweep[code]["core"][stage][1]) - 90))
            report(f"stage{stage + 1}_{edge}_code", code)
            report(f"stage{stage + 1}_{edge}_ps", measure.group_delay(near(frequency), edge_sweep[code]["stage"][stage]) * 1e12)
    progress("gain over the band")
    edges = [GAIN_EDGES["low"], CENTER, GAIN_EDGES["high"]]
    flat = ac_states(context, [("tuned", Setting(tunes=tunes))], f"ac lin 3 {edges[0]} {edges[-1]}", STAGE_PROBES, "band")
    nodes = [flat["tuned"][name] for name in STAGE_PROBES]
    for stage in range(STAGES):
        response = nodes[stage + 1] / nodes[stage]
        for index in (0, 2):
            report("band_gain_db", 20 * math.log10(abs(response[index]) / abs(response[1])))

    # TAP DELAYS
    progress("tap delays")
    states = []
    for tap in range(TAPS):
        codes = [0] * TAPS
        codes[tap] = fit.FULL_SCALE
        states.append((f"tap{tap}", Setting(codes, tunes)))
    result = ac_states(context, states, f"ac lin 3 {NEAR[0]} {NEAR[-1]}", TRANSADMITTANCE, "taps")
    delays = [measure.group_delay(NEAR, result[f"tap{tap}"]["y"]) * 1e12 for tap in range(TAPS)]
    for tap in range(TAPS):
        report(f"tap{tap}_delay_ps", delays[tap])
    for tap in range(1, TAPS):
        report("tap_step_ps", delays[tap] - delays[tap - 1])


# TRANSADMITTANCE OVER CODES
def tap_wiring():
    """{tap: (input nodes, bias nodes, parameters)} as the top level wires the four taps.

    The tap's pins are vdd vss inp inn isum, its bias lines, then sign and six magnitude bits.
    """
    text = (ROOT / "spice/veetapline.spice").read_text()
    found = {}
    for tap, nodes, parameters in re.findall(r"(?m)^xtap(\d) (.+?) tap((?: \w+=\S+)+)$", text):
        nodes = nodes.split()
        values = dict(word.split("=") for word in parameters.split())
        if "scale" not in values:
            raise spice.SimulationError(f"tap {tap} has no scale")
        found.setdefault(int(tap), (nodes[2:4], nodes[5:-7], values))
    if sorted(found) != list(range(TAPS)):
        raise spice.SimulationError("the top level does not wire four taps")
    return found


def whole_node(node):
    """A node of the top level as the whole-canceller bench names it; None for ground."""
    return None if node == "vss" else node if node in ("vdd", "isum") else f"xdut.xcore.{node}"


def lone_tap(context, tap, drives):
    """Deck lines of one tap alone, every input and bias pin driven with the canceller's own node voltage: its
    operating point, and its 2 GHz signal per volt at rfin. The bias lines carry a few percent of the signal, which
    the tails turn into common-mode current."""
    inputs, biases, parameters = tap_wiring()[tap]
    operating = context.operating
    lines = deck_start(context, f"tap {tap} alone") + [
        "vsup vdd 0 dc {vdd}", "vsense isum isum_load 0", "rload isum_load 0 50", "cload isum_load 0 100f"]
    ports = []
    for index, node in enumerate(inputs + biases):
        name = whole_node(node)
        if name is None:
            ports.append("0")
            continue
        if name not in operating:
            raise spice.SimulationError(f"the operating point lacks {name}")
        ports.append(f"port{index}")
        drive = drives.get(node, 0)
        lines.append(f"vport{index} port{index} 0 dc {operating[name]:.10e} ac {abs(drive):.10e} "
                     f"{math.degrees(np.angle(drive)) if drive else 0:.6f}")
    pins = [pin for pin in PINS if pin.startswith(f"tap{tap}_")]
    for pin in pins:
        lines += code_pin(pin, 0)
    settings = " ".join(f"{key}={value}" for key, value in parameters.items())
    lines.append(f"xtap vdd 0 {ports[0]} {ports[1]} isum {' '.join(ports[2:])} {' '.join(pins)} tap {settings}")
    return lines, pins


def lone_to_whole(lone_full, lone_zero, whole_full, whole_zero):
    """Full-scale step of a lone tap over the same step of the whole canceller."""
    return abs(lone_full - lone_zero) / abs(whole_full - whole_zero)


def gm(context):
    """Every tap's transadmittance at 2 GHz: full scale and code zero on the whole canceller, all 127 codes on the tap.

    Every analysis of the whole canceller costs about a second of circuit set-up, against a tenth of that for a tap
    alone, so the sweep runs each tap alone on the canceller's own node voltages. The line's loading by the tap and
    the other taps' share of the current at isum are left out of the sweep, so the lone tap's full scale is printed
    against the whole canceller's.
    """
    tunes = tuned_state(context)
    wiring = tap_wiring()
    driven = sorted({node for inputs, biases, _ in wiring.values() for node in inputs + biases if whole_node(node)})
    probes = dict(TRANSADMITTANCE, **{node: f"v({whole_node(node)})/v(rfin)" for node in driven})
    states = [("zero", Setting(tunes=tunes))]
    for tap in range(TAPS):
        for sign in (1, -1):
            codes = [0] * TAPS
            codes[tap] = sign * fit.FULL_SCALE
            states.append((f"t{tap}s{int(sign < 0)}", Setting(codes, tunes)))
    progress("full scale on the whole canceller")
    point = f"ac lin 1 {CENTER} {CENTER}"
    whole, own = signal_and_own(context, states, point, probes, "whole")
    zero = whole["zero"]["y"][0]
    report("zero_code_ms", abs(zero) * 1e3)
    if abs(context.operating["isum"]) > 1e-3:
        raise spice.SimulationError(f"isum sits at {context.operating['isum']:.3g} V at code zero; the lone taps "
                                    "assume that the taps source no current there")
    drives = {node: whole["zero"][node][0] for node in driven}

    # Gray order, so that each code flips one slice or the sign
    order = [index ^ (index >> 1) for index in range(1, fit.FULL_SCALE + 1)]
    codes = order + [-magnitude for magnitude in reversed(order)]

    def sweep(tap):
        """The tap's codes driven from the line, and at each code the same with 1 A into isum as well; the difference
        of the two is the tap's own admittance, and the drive carries no DC, so one operating point serves both."""
        circuit, pins = lone_tap(context, tap, drives)
        circuit.append(INJECTION.replace("ac 1", "ac 0"))
        states = [("c0", Setting(tunes=tunes))]
        for code in codes:
            taps = [0] * TAPS
            taps[tap] = code
            states.append((f"c{code}", Setting(taps, tunes)))

        def body(label, setting):
            return (ac_lines(label, point, LONE_PROBES) + ["alter iinject ac = 1"]
                    + ac_lines(f"{label}.own", point, LONE_PROBES) + ["alter iinject ac = 0"])

        # one deck a sign, with node sets of the tap alone at the deck's representative code
        log = state_decks(context, states, body, f"tap{tap}_codes", pins=pins,
                          circuit=lambda setting: circuit + nodeset_cards(context.lone(tap, setting.taps[tap])))
        driven = ac_results(log, states, LONE_PROBES)
        injected = ac_results(log, [(f"{label}.own", setting) for label, setting in states], LONE_PROBES)
        admittance = {label: (1 - (injected[f"{label}.own"]["y"] - driven[label]["y"]))
                      / (injected[f"{label}.own"]["v"] - driven[label]["v"]) for label, _ in states}
        return driven, admittance

    progress("code sweeps of the lone taps")
    results = side_by_side(sweep, range(TAPS))
    steps, ratios, loads = 0, [], [own[label]["y"][0] for label, _ in states]
    for tap in range(TAPS):
        result, isum = results[tap]
        # a lone tap's own change added to the whole canceller at code zero
        loads += [own["zero"]["y"][0] + isum[label][0] - isum["c0"][0] for label in isum]
        for sign in (1, -1):
            gains = [result["c0"]["y"][0]] + [result[f"c{sign * code}"]["y"][0] for code in range(1, fit.FULL_SCALE + 1)]
            full = whole[f"t{tap}s{int(sign < 0)}"]["y"][0]
            report("full_scale_ms", abs(full) * 1e3)
            report(f"tap{tap}_{'neg' if sign < 0 else 'pos'}_ms", abs(full) * 1e3)
            ratios.append(lone_to_whole(gains[-1], gains[0], full, zero))
            steps += measure.nonmonotonic_steps(gains)
    report("nonmonotonic_steps", steps)
    report("steps_checked", TAPS * 2 * fit.FULL_SCALE)
    report("lone_to_whole_min", min(ratios))
    report("lone_to_whole_max", max(ratios))
    if not 0.5 < min(ratios) <= max(ratios) < 2:
        raise spice.SimulationError(f"the lone taps' full scale is {min(ratios):.3g} to {max(ratios):.3g} times the "
                                    "whole canceller's, so the sweep does not describe the taps")
    worst_load = max(loads, key=abs)
    report("isum_ms", abs(worst_load) * 1e3)
    report("isum_ff", worst_load.imag / (2 * math.pi * CENTER) * 1e15)
    report("isum_ff_code0", own["zero"]["y"][0].imag / (2 * math.pi * CENTER) * 1e15)


# NOISE
def isum_noise(context, states, tunes, name, circuit=None):
    """{label: pA/rtHz} into the load at isum at 2 GHz for each (label, tap codes) state.

    circuit: the deck's lines up to its control block with a noiseless load (the model); by default the canceller,
    one deck a code setting.
    """
    sense = ["hsense noise_out 0 vsense 1"]
    if circuit is None:
        circuit = lambda setting: fixture(context, setting, noisy_load=False) + sense  # noqa: E731
    else:
        circuit = circuit + sense
    settings = [(label, Setting(codes, tunes)) for label, codes in states]
    log = state_decks(context, settings, lambda label, setting: [
        f"noise v(noise_out) vrf lin 1 {CENTER} {CENTER}", f"echo \"noise {label} $&onoise_spectrum\""], name, circuit)
    return noise_currents(log, [label for label, _ in states])


def noise(context):
    tunes = tuned_state(context)
    patterns = [(f"p{pattern}", [fit.FULL_SCALE * (-1 if (pattern >> tap) & 1 else 1) for tap in range(TAPS)])
                for pattern in range(16)]
    found = isum_noise(context, patterns, tunes, "noise")
    currents = [found[label] for label, _ in patterns]
    report("all_positive_pa", currents[0])
    worst_pattern = int(np.argmax(currents))
    report("worst_pattern", worst_pattern)
    report("isum_pa", measure.worst(currents))


# NOISE AGAINST CODE
NOISE_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)


def noise_states():
    """(label, tap codes): every tap on one positive code, then each tap alone at full scale."""
    states = [(f"all_code{code}", (code,) * TAPS) for code in NOISE_CODES]
    for tap in range(TAPS):
        codes = [0] * TAPS
        codes[tap] = fit.FULL_SCALE
        states.append((f"tap{tap}_alone", tuple(codes)))
    return states


def noise_currents(log, labels):
    """{label: pA/rtHz} of the noise runs echoed in a log."""
    found = echoed(log, "noise")
    missing = [label for label in labels if label not in found]
    if missing:
        raise spice.SimulationError(f"noise: the log lacks {len(missing)} states, the first {missing[0]}")
    currents = {label: float(found[label][0]) * 1e12 for label in labels}
    # a zero density is a run that printed nothing useful, never a quiet canceller
    empty = [label for label, current in currents.items() if not current > 0]
    if empty:
        raise spice.SimulationError(f"noise: no noise in the states {', '.join(empty)}")
    return currents


def noise_codes(context):
    """Noise current density at isum at 2 GHz against tap code, tuned line."""
    tunes = tuned_state(context)
    for label, current in isum_noise(context, noise_states(), tunes, "noise_codes").items():
        report(f"{label}_pa", current)


# POWER
def power(context):
    """Mean supply power over 3 ns of a 2 GHz tone, every tap at +21, tuned line.

    A command and not a deck: the deck would instantiate the canceller alone, and the sign-off command then
    could not see the stages inside the drawn line that the power row holds.
    """
    tunes = tuned_state(context)
    lines = fixture(context, Setting((21,) * TAPS, tunes), source=f"dc 0 sin(0 0.2 {CENTER})")
    lines += [".tran 5p 4n", ".control", "save i(vsup)", "run", "meas tran supply_avg avg i(vsup) from=1n to=4n",
              "echo \"power supply_avg $&supply_avg\"", ".endc", ".end"]
    found = echoed(context.run("\n".join(lines), "power"), "power")
    if "supply_avg" not in found:
        raise spice.SimulationError("power: the log lacks the mean supply current")
    current = -float(found["supply_avg"][0])
    report("supply_ma", current * 1e3)
    report("total_mw", current * context.vdd * 1e3)


# LOOP STABILITY
LOOPS = ["cm1", "cm2", "cm3", "rp"]
LOOP_SWEEP = "ac dec 20 1k 100g"


def loops(context):
    """Tian's loop gain at each CMFB loop and at the replica loop, each broken at its own port pair."""
    tunes = tuned_state(context)
    for loop in LOOPS:
        progress(f"loop {loop}")
        breaks = []
        for other in LOOPS:
            breaks += ["loop_return loop_forward"] if other == loop else [f"{other}_joined {other}_joined"]
        lines = fixture(context, Setting(tunes=tunes), top="veetapline_open", breaks=" ".join(breaks))
        lines += ["vprobe loop_forward loop_return dc 0 ac 1", "iprobe 0 loop_forward dc 0 ac 0", ".control",
                  LOOP_SWEEP, "let tv = -v(loop_return)/v(loop_forward)", f"wrdata {loop}_voltage tv",
                  "alter vprobe ac = 0", "alter iprobe ac = 1",
                  LOOP_SWEEP, "let ti = i(vprobe)/(1-i(vprobe))", f"wrdata {loop}_current ti", ".endc", ".end"]
        folder = context.folder
        context.run("\n".join(lines), f"loop_{loop}")
        voltage, current = (np.loadtxt(folder / f"{loop}_{name}") for name in ("voltage", "current"))
        if voltage.shape != current.shape or voltage.ndim != 2 or voltage.shape[1] < 3:
            raise spice.SimulationError(f"loop {loop}: the two injections gave different or garbled sweeps")
        gain = measure.tian_loop_gain(voltage[:, 1] + 1j * voltage[:, 2], current[:, 1] + 1j * current[:, 2])
        report(f"{loop}_dc_gain_db", 20 * math.log10(abs(gain[0])))
        report("phase_margin_deg", measure.phase_margin(voltage[:, 0], gain))


# LINEARITY
def two_tone(context, tunes, tap, level):
    """Weaker fundamental and larger IM3 product at isum with one tap at full scale, 20 ns window after 5 ns."""
    low, high, start, stop = 1.95e9, 2.05e9, 5e-9, 25e-9
    amplitude = source_amplitude(level)
    codes = [0] * TAPS
    codes[tap] = fit.FULL_SCALE
    lines = fixture(context, Setting(codes, tunes), source=f"dc 0 sin(0 {amplitude} {low})",
                    second_tone=f"dc 0 sin(0 {amplitude} {high})")
    name = f"iip3_tap{tap}_{level:+.0f}dbm"
    # Trapezoidal at 8 ps: it does not damp the tones as gear does, and every tap read within 0.001 dB of gear at 4 ps
    # at tt and slow_cold, at half the steps. Only the load current is kept.
    lines += [".options method=trap", f".tran 8p {stop} 0 8p", ".control", "save i(vsense)", "run",
              f"wrdata {name} i(vsense)", ".endc", ".end"]
    context.run("\n".join(lines), name)
    data = np.loadtxt(context.folder / name)
    if data.ndim != 2 or data.shape[1] < 2:
        raise spice.SimulationError(f"{name} is garbled")
    return measure.two_tone_levels(data[:, 0], data[:, 1], low, high, start, stop)


def iip3(context, level=TONE_DBM, tunes=None):
    """Two tones at 1.95 and 2.05 GHz, -10 dBm each, every tap in turn at full scale; the worst tap is the figure."""
    tunes = tunes or tuned_state(context)
    progress(f"two tones at {level:g} dBm")
    intercepts = []
    for tap, (fundamental, product) in enumerate(side_by_side(lambda tap: two_tone(context, tunes, tap, level), range(TAPS))):
        intercepts.append(measure.iip3_dbm(level, fundamental, product))
        report(f"tap{tap}_iip3_dbm", intercepts[-1])
        report(f"tap{tap}_im3_ua", product * 1e6)
    report("iip3_dbm", measure.worst(intercepts, largest=False))


# START-UP
WATCHED = {"vbn": "v(xdut.xcore.vbn)", "vbf": "v(xdut.xcore.vbf)", "vbb": "v(xdut.xcore.vbb)",
           "vbg": "v(xdut.xcore.vbg)", "vcm": "v(xdut.xcore.vcm)", "vbp": "v(xdut.xcore.vbp)",
           "vbt": "v(xdut.xcore.vbt)", "o1p": "v(xdut.xcore.o1p)", "o2p": "v(xdut.xcore.o2p)",
           "o3p": "v(xdut.xcore.o3p)", "buf": "v(xdut.xcore.buf)",
           "bufn": "v(xdut.xcore.bufn)"}


def startup(context):
    """Supply ramp of 1 us, iref on time and 1 us late; every watched node and the supply current at 10 us.

    Both ramps are held against the operating point with the supplies on and against each other. The operating
    point is the first point of the two-tone margin run, which starts from it with the code-zero node sets.
    """
    tunes = tuned_state(context)
    devices = signal_devices(context.netlist)
    watched = [*WATCHED, "supply"]

    def ramp(case, delay):
        reference = f"dc 0 pwl(0 0 {delay + 1e-6} {REFERENCE_UA}u)" if not delay else \
            f"dc 0 pwl(0 0 {delay} 0 {delay + 1e-6} {REFERENCE_UA}u)"
        lines = fixture(context, Setting(tunes=tunes), supply="dc 0 pwl(0 0 1u {vdd})", reference=reference, nodesets=False)
        # steps up to 50 ns, where the tt ramps ended on the same node voltages as with 10 ns
        lines += [".tran 10n 10u 0 50n uic", ".control", "save " + " ".join([*WATCHED.values(), "i(vsup)"]), "run"]
        lines += [f"let end_{name} = {expression}[length({expression})-1]" for name, expression in WATCHED.items()]
        lines += ["let supply_wave = -i(vsup)", "let end_supply = supply_wave[length(supply_wave)-1]"]
        lines += [f"echo \"end {name} $&end_{name}\"" for name in watched]
        lines += [".endc", ".end"]
        end = echoed(context.run("\n".join(lines), f"startup_{case}"), "end")
        missing = [name for name in watched if name not in end]
        if missing:
            raise spice.SimulationError(f"startup: the {case} ramp lacks {', '.join(missing)}")
        return {name: float(value[0]) for name, value in end.items()}

    # the long margin runs go first, so that the ramps share the second worker
    progress("margins under signal and supply ramps")
    jobs = [lambda: signal_margins(context, tunes, devices, "two_tone", TONE_DBM, True, watch=True),
            lambda: signal_margins(context, tunes, devices, "full_power", 0.0, False),
            lambda: ramp("on_time", 0.0), lambda: ramp("late", 1e-6)]
    (two_tone, operating), (full_power, _), on_time, late = side_by_side(lambda job: job(), jobs)
    results = {"on_time": on_time, "late": late}

    errors = []
    for name in operating:
        scale = operating["supply"] if name == "supply" else context.vdd
        errors += [abs(results[case][name] - operating[name]) / scale * 100 for case in results]
        errors.append(abs(results["on_time"][name] - results["late"][name]) / scale * 100)
    report("supply_ma", results["on_time"]["supply"] * 1e3)
    report("error_pct", measure.worst(errors))

    for case, margins in (("two_tone", two_tone), ("full_power", full_power)):
        device = min(margins, key=margins.get)
        print(f"least margin under {case.replace('_', ' ')}: {device}")
        report(f"{case}_margin_v", margins[device])


# SATURATION MARGINS UNDER SIGNAL
# The bank switches work in triode, and so do the CMFB trim devices (MCP, MCN), which sit 0.25 V below vdd and act
# as conductances that the loop sets.
SIGNAL_DEVICES = {"allpass": ["mp", "mn", "mtp", "mtn", "mfp", "mfn", "mip", "min", "msp", "msn"], "inbuf": ["m1"]}
SIGNAL_CELLS = {"xline.x1": "allpass", "xline.x2": "allpass", "xline.x3": "allpass", "xin": "inbuf"}  # paths below the core


def signal_devices(netlist):
    """{device as the schematic names it: (instance path below the core, model)} of every signal device.

    Where the line is extracted and flat, each stage device is found by its gate, drain and source nets, and one of
    its fingers stands for it.
    """
    text = Path(netlist).read_text()
    devices, flat = {}, flat_line(netlist)
    for cell, names in SIGNAL_DEVICES.items():
        body = re.search(rf"(?ms)^\.subckt {cell} (.*?)^\.ends", text, re.I)
        if not body:
            raise spice.SimulationError(f"the netlist has no cell {cell}")
        for name in names:
            line = re.search(rf"(?m)^x{name} (\S+) (\S+) (\S+) \S+ (sg13_lv_[np]mos) ", body.group(1), re.I)
            if not line:
                raise spice.SimulationError(f"cell {cell} has no device {name}")
            devices[cell, name] = (line.group(1), line.group(2), line.group(3), line.group(4).lower())
    found = {}
    for path, cell in SIGNAL_CELLS.items():
        for name in SIGNAL_DEVICES[cell]:
            label, model = f"{path}.x{name}", devices[cell, name][3]
            found[label] = (extracted_device(text, int(path[-1]), devices[cell, name]) if flat and cell == "allpass"
                            else label, model)
    return found


def extracted_device(text, stage, device):
    """Instance path of one finger of a stage device in the flat extracted line."""
    ports = re.search(r"(?m)^\.subckt allpass (.*)$", text, re.I).group(1).split()
    line = re.search(rf"(?m)^x{stage} (.*) allpass\s*$", (ROOT / "spice/delay_line.spice").read_text())
    if not line:
        raise spice.SimulationError(f"the line has no stage {stage}")
    nets = dict(zip(ports, line.group(1).split()))

    def local(net):
        return nets.get(net, f"x{stage}_{net}")

    drain, gate, source, model = device
    body = re.search(r"(?ims)^\.subckt delay_line\b(.*?)^\.ends", text).group(1)
    for name, first, middle, last in re.findall(rf"(?m)^(x\S+) (\S+) (\S+) (\S+) \S+ {model}\b", body, re.I):
        if middle == local(gate) and {first, last} == {local(drain), local(source)}:
            return f"xline.{name.lower()}"
    raise spice.SimulationError(f"the extracted line has no {model} of stage {stage} from {drain} to {source}")


def signal_margins(context, tunes, devices, case, level, two_tones, watch=False):
    """Least |Vds| - |Vdsat| of every signal device over input tones, after 3 ns.

    Two tones are held up to 11 ns, past the peak of their 100 MHz beat at 10 ns. One tone is held up to 6 ns,
    because its swing is steady after 3 ns and the least margin drifts upward from there. Returns the margins, and
    with watch the watched nodes and the supply current at the first point, which is the operating point.
    """
    amplitude = source_amplitude(level)
    if two_tones:
        source, second, stop = f"dc 0 sin(0 {amplitude} 1.95e9)", f"dc 0 sin(0 {amplitude} 2.05e9)", "11n"
    else:
        source, second, stop = f"dc 0 sin(0 {amplitude} {CENTER})", None, "6n"
    lines = fixture(context, Setting(tunes=tunes), source=source, second_tone=second)
    instances = [f"@n.xdut.xcore.{path}.n{model}" for path, model in devices.values()]
    saved = [f"{device}[{value}]" for device in instances for value in ("vds", "vdss")]
    if watch:
        saved += [*WATCHED.values(), "i(vsup)"]
    # Trapezoidal with steps up to 12 ps: the tt and slow_cold margins moved by at most 0.12 mV against gear at 6 ps
    lines += [".options method=trap", f".tran 4p {stop} 0 12p", ".control", "save " + " ".join(saved), "run"]
    lines += [f"let margin{index} = abs({device}[vds]) - abs({device}[vdss])" for index, device in enumerate(instances)]
    lines += [f"wrdata {case}_margins " + " ".join(f"margin{index}" for index in range(len(instances)))]
    if watch:
        lines += [f"let op_{name} = {expression}[0]" for name, expression in WATCHED.items()]
        lines += ["let supply_wave = -i(vsup)", "let op_supply = supply_wave[0]"]
        lines += [f"echo \"op {name} $&op_{name}\"" for name in [*WATCHED, "supply"]]
    lines += [".endc", ".end"]
    log = context.run("\n".join(lines), f"margins_{case}")
    margins = least_margins(np.loadtxt(context.folder / f"{case}_margins"), list(devices), 3e-9)
    if not watch:
        return margins, None
    found = echoed(log, "op")
    missing = [name for name in [*WATCHED, "supply"] if name not in found]
    if missing:
        raise spice.SimulationError(f"startup: the operating point lacks {', '.join(missing)}")
    operating = {name: float(value[0]) for name, value in found.items()}
    if operating["supply"] <= 0:
        raise spice.SimulationError("startup: the operating point draws no supply current")
    return margins, operating


def least_margins(data, paths, start):
    """{path: least margin after start} from wrdata columns (time and value for each device, in order)."""
    if data.ndim != 2 or data.shape[1] != 2 * len(paths) or not np.all(np.isfinite(data)):
        raise spice.SimulationError("the margin data are garbled")
    window = data[:, 0] >= start
    if window.sum() < 100:
        raise spice.SimulationError("the margin data hold fewer than 100 points in the window")
    return {path: float(data[window, 2 * index + 1].min()) for index, path in enumerate(paths)}


# LONG SWEEPS
def tune_curves(context):
    """Group delay and omega*tau of every stage at every tune code, at the centre and at both band edges."""
    sweeps = tune_sweeps(context, [BAND["low"], CENTER, BAND["high"]])
    for frequency in (BAND["low"], CENTER, BAND["high"]):
        sweep = sweeps[frequency]
        for code in range(16):
            for stage in range(STAGES):
                response = sweep[code]["stage"][stage]
                name = f"f{frequency / 1e9:g}_code{code}_stage{stage + 1}"
                report(f"{name}_ps", measure.group_delay(near(frequency), response) * 1e12)
                report(f"{name}_omega_tau", min(measure.omega_tau(response[1]), 99.0))


def iip3_sweep(context):
    """IIP3 of every tap's path at input levels from -20 to 0 dBm per tone."""
    tunes = tuned_state(context)
    for level in (-20.0, -15.0, -10.0, -5.0, 0.0):
        print(f"level_dbm = {level:g}")
        iip3(context, level, tunes)


BENCHES = {"cancel": cancel, "power": power, "tune_curves": tune_curves, "iip3_sweep": iip3_sweep, "gd": gd, "gm": gm, "iip3": iip3, "loops": loops, "noise": noise, "noise_codes": noise_codes, "startup": startup}


def run_command(benches, description, kind="bench"):
    """Run the bench named on the command line with the sign-off command's files; a failed run exits non-zero."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("bench", choices=sorted(benches))
    arguments = parser.parse_args()
    context = Context()
    started = time.monotonic()
    try:
        benches[arguments.bench](context)
    except (spice.SimulationError, ValueError, OSError) as error:
        sys.exit(f"{kind} {arguments.bench} failed: {error}")
    finally:
        # every run's CPU time beside the bench's own logs, for the CI time record
        (context.folder / "usage.txt").write_text("".join(f"{name} {wall:.2f} {cpu:.2f}\n" for name, wall, cpu in spice.USAGE))
        costly = sorted(spice.USAGE, key=lambda usage: -usage[2])[:6]
        progress(f"{len(spice.USAGE)} ngspice runs, the costliest " + ", ".join(f"{name} {cpu:.0f} s" for name, _, cpu in costly))
        progress(f"{arguments.bench} took {time.monotonic() - started:.0f} s wall, {cpu_seconds():.0f} s of CPU")


def cpu_seconds():
    """CPU time of this process and of every ngspice run it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    run_command(BENCHES, "Run one command bench of the whole canceller at the corner that signoff sets.")


if __name__ == "__main__":
    main()
