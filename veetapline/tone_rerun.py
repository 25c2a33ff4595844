import argparse
import math
import os
import re
import resource
import shutil
import threading
from pathlib import Path

import numpy as np

from . import bench, measure, spice


def finished_run(folder):
    """Corner, supply, tune codes and tap codes of a finished cancel run, read from its folder."""
    folder = Path(folder)
    log = (folder / "command.log").read_text()
    header = (folder / "header.spice").read_text()
    tunes = re.search(r"tuned codes \((\d+), (\d+), (\d+)\)", log)
    codes = [re.search(rf"(?m)^code_tap{tap} = (-?\d+)$", log) for tap in range(bench.TAPS)]
    vdd = re.search(r"(?m)^\.param vdd=(\S+)$", header)
    corner = re.match(r"\* (\S+)", header)
    if not (tunes and all(codes) and vdd and corner):
        raise ValueError(f"{folder} does not hold a finished cancel run")
    return (corner.group(1), float(vdd.group(1)), [int(code) for code in tunes.groups()],
            [int(code.group(1)) for code in codes])


def context_in(out, run, corner, vdd):
    """A bench context that runs in out with the header and netlist of the finished run."""
    out.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        shutil.copy(run / name, out / name)
    context = object.__new__(bench.Context)
    context.header, context.netlist, context.folder = out / "header.spice", out / "cells.spice", out
    context.vdd, context.corner, context.lock = vdd, corner, threading.Lock()
    return context


def window_amplitude(path, frequency, settle, window):
    data = np.loadtxt(path, ndmin=2)
    found = measure.tones(data[:, 0], data[:, 1], [frequency, 2 * frequency, 3 * frequency], settle / frequency,
                          (settle + window) / frequency)
    return abs(found[0])


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Rerun the tone transients of a finished cancel run at its own codes.")
    parser.add_argument("run", type=Path, help="folder of the finished run, for example build/signoff/veetapline/spec/cancel/tt")
    parser.add_argument("out", type=Path)
    parser.add_argument("--tones", type=int, nargs="+", default=range(len(bench.TONES)))
    parser.add_argument("--windows", nargs="*", default=[], help="further settle:window pairs read from the same runs")
    arguments = parser.parse_args()
    run, out = arguments.run.resolve(), arguments.out.resolve()
    corner, vdd, tunes, codes = finished_run(run)
    # the sign-off command leaves the start-up file of the run beside the bench folders
    os.environ["SPICE_USERINIT_DIR"] = str(run.parents[2] / "spice")
    os.environ["PDK"] = "ihp-sg13g2"
    context = context_in(out, run, corner, vdd)
    print(f"{corner}: tunes {tunes}, codes {codes}")
    before = cpu_seconds()
    context.prepare([bench.Setting(codes, tunes)])
    print(f"operating point at code zero and the taps alone at the codes: {cpu_seconds() - before:.0f} s of CPU",
          flush=True)
    for index in arguments.tones:
        frequency = bench.TONES[index]
        before = cpu_seconds()
        off, on = bench.tone_responses(context, tunes, codes, frequency, f"tone{index}")
        line = f"tone{index}_db = {20 * math.log10(off / on):.2f}  ({cpu_seconds() - before:.0f} s of CPU)"
        for pair in arguments.windows:
            settle, window = (float(value) for value in pair.split(":"))
            off = window_amplitude(out / f"tone{index}_off.dat", frequency, settle, window)
            on = window_amplitude(out / f"tone{index}_on.dat", frequency, settle, window)
            line += f"  {pair}: {20 * math.log10(off / on):.2f}"
        print(line, flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        raise SystemExit(f"tone_rerun failed: {error}")
