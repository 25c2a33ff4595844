import os
import re
import subprocess
import tempfile
import time
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")
CORNERS = {
    "tt": ("tt", "typ", 27.0),
    "slow_cold": ("ss", "wcs", -20.0),
    "slow_hot": ("ss", "wcs", 85.0),
    "fast_cold": ("ff", "bcs", -20.0),
}
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Unable to open|is not a valid|^Too (few|many) parameters|Undefined parameter", re.M)


class SimulationError(RuntimeError):
    pass


def header(corner):
    """Model cards and temperature of one corner, as the sign-off command writes them."""
    process, passive, temperature = CORNERS[corner]
    folder = KIT / "models"
    lines = [f".lib {folder}/cornerMOSlv.lib mos_{process}", f".lib {folder}/cornerRES.lib res_{passive}",
             f".lib {folder}/cornerCAP.lib cap_{passive}", f".temp {temperature}"]
    return "\n".join(lines) + "\n"


def environment(folder):
    folder = Path(folder)
    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    init += [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    return os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}


USAGE = []  # (deck name, wall seconds, CPU seconds) of every run of this process


def run(deck, folder, name="run", env=None):
    """Run one deck in its folder and return the log. Any ngspice error raises, so no figure is read from a broken run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    started = time.monotonic()
    # waited for here rather than by subprocess, so that this run's own CPU time can be read
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err,
                                   env=env or environment(folder))
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        log = out.read() + err.read()
    USAGE.append((name, time.monotonic() - started, usage.ru_utime + usage.ru_stime))
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.split("\n") if ERROR.search(line)]
    if process.returncode != 0 or problems:
        raise SimulationError(f"ngspice failed in {path}: {(problems or ['exit code %d' % process.returncode])[0].strip()}")
    return log
