import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

from . import bench, fit, measure, model  # noqa: E402


def figures(folder):
    """The 'name = value' lines of a command bench's log."""
    text = (folder / "command.log").read_text()
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        found.setdefault(name, []).append(float(value))
    return found


def joined_log(folder, name):
    """The log of one deck, or the logs of the decks that a bench split it into (name_0, name_1 and so on)."""
    single = folder / f"{name}.log"
    if single.is_file():
        return single.read_text()
    parts = sorted(folder.glob(f"{name}_[0-9]*.log"), key=lambda path: int(path.stem.rsplit("_", 1)[1]))
    if not parts:
        raise ValueError(f"{folder} holds no log of {name}")
    return "\n".join(path.read_text() for path in parts)


def save(output, xlabel, ylabel):
    plot.xlabel(xlabel)
    plot.ylabel(ylabel)
    plot.legend(fontsize=7)
    plot.tight_layout()
    plot.savefig(output, dpi=90)
    plot.close()


def model_cancellation(folder):
    """Frequencies (GHz) and cancellation (dB) of the model at the codes fitted on it, from an agree run."""
    zero = bench.complex_echoes((folder / "model_cancel_weights.log").read_text(), ["zero.y"])["zero.y"]
    fitted = bench.complex_echoes((folder / "model_cancel_check.log").read_text(), ["fitted.y"])["fitted.y"]
    frequencies = np.linspace(*model.CANCEL_BAND)
    if len(zero) != len(frequencies) or len(fitted) != len(frequencies):
        raise ValueError(f"{folder}: the model's cancellation has {len(fitted)} points, not {len(frequencies)}")
    return frequencies / 1e9, fit.cancellation_db(zero, fitted)


def cancellation(folder, output, model_folder):
    zero = bench.complex_echoes(joined_log(folder, "weights"), ["zero.y"])["zero.y"]
    found = figures(folder)
    codes = [int(found[f"code_tap{tap}"][0]) for tap in range(4)]
    # the AC check of the refinement round whose result the bench reported
    checks = []
    for path in sorted(folder.glob("fit*.log")):
        state = path.stem
        actual = bench.complex_echoes(path.read_text(), [f"{state}.y"])[f"{state}.y"]
        checks.append(fit.cancellation_db(zero, actual))
    if not checks:
        raise ValueError(f"{folder} holds no AC check at the fitted codes")
    checked = min(checks, key=lambda values: abs(values.min() - found["ac_min_db"][0]))
    measured = [found[f"tone{index}_db"][0] for index in range(len(bench.TONES))]
    tones = np.array(bench.TONES) / 1e9
    plot.figure(figsize=(5, 3.2))
    plot.plot(tones, checked, "o-", label="AC at the fitted codes")
    plot.plot(tones, measured, "s--", label="transient, -10 dBm")
    fitted = re.search(r"(?m)^codes fitted on the model: (\[.*\])$", (model_folder / "command.log").read_text())
    if not fitted:
        raise ValueError(f"{model_folder}: the log does not give the model's codes")
    plot.plot(*model_cancellation(model_folder), "-", label=f"model, codes {fitted.group(1)}")
    plot.axhline(20, color="grey", linestyle=":", label="limit")
    plot.title(f"codes {codes} on the transistors")
    save(output, "frequency (GHz)", "cancellation (dB)")


def transadmittance(folder, output):
    """Each lone tap's sweep, scaled to the whole canceller's full scale of the same tap."""
    whole_labels = ["zero.y"] + [f"t{tap}s{sign}.y" for tap in range(4) for sign in range(2)]
    whole = bench.complex_echoes(joined_log(folder, "whole"), whole_labels)
    codes = list(range(-63, 64))
    plot.figure(figsize=(5, 3.2))
    for tap in range(4):
        values = bench.complex_echoes(joined_log(folder, f"tap{tap}_codes"), [f"c{code}.y" for code in codes])
        gains = np.array([values[f"c{code}.y"][0] for code in codes])
        ratios = [bench.lone_to_whole(gains[end], gains[63], whole[f"t{tap}s{sign}.y"][0], whole["zero.y"][0])
                  for end, sign in ((-1, 0), (0, 1))]
        plot.plot(codes, measure.projection(gains) / np.mean(ratios) * 1e3, label=f"tap {tap}")
    plot.axhline(2, color="grey", linestyle=":")
    plot.axhline(-2, color="grey", linestyle=":")
    save(output, "signed code", "transadmittance along full scale (mS)")


def tuning(folder, output):
    plot.figure(figsize=(5, 3.2))
    frequencies = [bench.BAND["low"], bench.CENTER, bench.BAND["high"]]
    name = "tune_" + "_".join(f"{frequency / 1e9:g}" for frequency in frequencies)
    sweeps = bench.sweep_log((folder / f"{name}.log").read_text(), frequencies)
    for frequency in frequencies:
        sweep = sweeps[frequency]
        delays = [measure.group_delay(bench.near(frequency), sweep[code]["stage"][1]) * 1e12 for code in range(16)]
        plot.plot(range(16), delays, "o-", label=f"stage 2, {frequency / 1e9:g} GHz")
    plot.axhspan(72, 88, color="grey", alpha=0.2, label="limit at 2 GHz")
    save(output, "tune code", "group delay (ps)")


NOISE_LIMIT_PA = 35.0


def noise_levels(folder, prefix=""):
    """Noise at isum of every state of the noise_codes bench: ({code: pA/rtHz} with every tap on it, [tap alone]).

    prefix: "model_" for the model's figures that the agree bench prints for the same states.
    """
    found = figures(folder)
    labels = [label for label, _ in bench.noise_states()]
    missing = [label for label in labels if f"{prefix}{label}_pa" not in found]
    if missing:
        raise ValueError(f"{folder / 'command.log'} lacks {len(missing)} noise states, the first {prefix}{missing[0]}")
    every = {code: found[f"{prefix}all_code{code}_pa"][0] for code in bench.NOISE_CODES}
    alone = [found[f"{prefix}tap{tap}_alone_pa"][0] for tap in range(bench.TAPS)]
    return every, alone


def noise(folder, output, model_folder=None):
    """The transistors' noise against code, and the model's from an agree run where one is given."""
    every, alone = noise_levels(folder)
    plot.figure(figsize=(5, 3.2))
    plot.plot(list(every), list(every.values()), "o-", label="every tap on the code")
    if model_folder is not None:
        modelled, _ = noise_levels(model_folder, "model_")
        plot.plot(list(modelled), list(modelled.values()), "--", color="grey", label="model, every tap")
    for tap, (current, marker) in enumerate(zip(alone, "s^vD")):
        plot.plot([fit.FULL_SCALE], [current], marker, linestyle="none", label=f"tap {tap} alone")
    plot.axhline(NOISE_LIMIT_PA, color="grey", linestyle=":", label="limit")
    plot.ylim(bottom=0)
    save(output, "tap code", "noise at isum at 2 GHz (pA/√Hz)")


def cancellation_beside_model(folder, output):
    """The cancel bench's folder, with the model's curve from the agree bench of the same run and corner."""
    cancellation(folder, output, folder.parent.parent / "agree" / folder.name)


WHOLE_RUN = {"cancellation": ("cancel", cancellation_beside_model), "transadmittance": ("gm", transadmittance),
             "tuning": ("gd", tuning)}


def main():
    parser = argparse.ArgumentParser(
        description="Draw the datasheet plots: cancellation, transadmittance and tuning from a whole sign-off run, and "
                    "noise from the noise-against-code run of make curves. The noise plot is drawn only when that run "
                    "exists, and otherwise is reported as not drawn.")
    parser.add_argument("--run", default="build/signoff/veetapline/spec", help="the spec folder of a sign-off run")
    parser.add_argument("--curves", default="build/curves/spec", help="the spec folder of the make curves run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", default="doc/plots")
    parser.add_argument("--only", choices=[*WHOLE_RUN, "noise"], action="append",
                        help="draw this plot alone (may be repeated); a named noise plot without its run fails")
    arguments = parser.parse_args()
    run, curves, output = Path(arguments.run), Path(arguments.curves), Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    wanted = arguments.only or [*WHOLE_RUN, "noise"]
    drawn = []
    for name in WHOLE_RUN:
        if name in wanted:
            bench_name, draw = WHOLE_RUN[name]
            draw(run / bench_name / arguments.corner, output / f"{name}.png")
            drawn.append(f"{name}.png")
    if "noise" in wanted:
        folder = curves / "noise_codes" / arguments.corner
        if (folder / "command.log").is_file():
            model_folder = run / "agree" / arguments.corner
            if (model_folder / "command.log").is_file():
                noise(folder, output / "noise.png", model_folder)
            else:
                print(f"noise.png drawn without the model: {model_folder / 'command.log'} is missing")
                noise(folder, output / "noise.png")
            drawn.append("noise.png")
        elif arguments.only:
            raise SystemExit(f"plots: noise.png not drawn, {folder / 'command.log'} is missing (run make curves)")
        else:
            print(f"noise.png not drawn: {folder / 'command.log'} is missing (run make curves)")
    print(f"plots written to {output}: {', '.join(drawn)}")


if __name__ == "__main__":
    main()
