import cmath
import math
import subprocess
from pathlib import Path

import pytest

from veetapline import bench

ROOT = Path(__file__).resolve().parent.parent
OMEGA = 2 * math.pi * 2e9


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    done = subprocess.run(["openvaf", str(ROOT / "model/veetapline.va"), "-o", str(folder / "veetapline.osdi")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def run(folder, parameters, levels, analysis="ac"):
    """isum current into a short at 2 GHz (or at DC), with 1 V at rfin, for pin levels {pin: 0 or 1}."""
    lines = ["* model check", "vsup vdd 0 1.2", "iiref vdd iref 50u", "vrf rfin 0 dc 0 ac 1", "vsense isum 0 0"]
    lines += [f"v_{pin} {pin} 0 {1.2 * levels.get(pin, 0)}" for pin in bench.PINS]
    lines.append("ndut vdd 0 rfin isum iref " + " ".join(bench.PINS) + " check")
    lines.append(".model check veetapline " + " ".join(f"{name}={value}" for name, value in parameters.items()))
    lines += [".control", "ac lin 1 2e9 2e9" if analysis == "ac" else "op", "let re_ = real(i(vsense))", "let im_ = imag(i(vsense))",
              "echo \"result $&re_ $&im_\"", ".endc", ".end"]
    (folder / "check.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {folder / 'veetapline.osdi'}\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(folder)})
    values = [line.split()[1:] for line in done.stdout.split("\n") if line.startswith("result ")]
    assert done.returncode == 0 and len(values) == 1, done.stdout + done.stderr
    # after an operating point ngspice's imag() repeats the real value
    return complex(float(values[0][0]), float(values[0][1])) if analysis == "ac" else float(values[0][0])


# every section flat but the one under test, tap weights zero but the bits set below
FLAT = {"kin": 0.5, "tzin": 0, "tpin": 1e-18, "tb1": 0, "tb2": 0, "tb3": 0}
for stage in (1, 2, 3):
    for code in range(16):
        FLAT.update({f"k{stage}_{code}": 1, f"tz{stage}_{code}": 0, f"tp{stage}_{code}": 1e-18})


def test_tap_zero_at_positive_code_sources_its_weight(compiled):
    parameters = dict(FLAT, g0p5=1e-3, b0p5=0.5e-3)
    current = run(compiled, parameters, {"tap0_mag5": 1})
    assert current == pytest.approx(0.5 * (1e-3 + 0.5e-3j), rel=1e-6)


def test_sign_pin_takes_the_other_weights(compiled):
    parameters = dict(FLAT, g0p5=1e-3, g0n5=-0.8e-3, g0n0=-0.1e-3)
    assert run(compiled, parameters, {"tap0_sign": 1, "tap0_mag5": 1}) == pytest.approx(-0.4e-3, rel=1e-6)
    assert run(compiled, parameters, {"tap0_sign": 1, "tap0_mag5": 1, "tap0_mag0": 1}) == pytest.approx(-0.45e-3, rel=1e-6)


def test_stage_one_at_its_own_tune_code(compiled):
    # all-pass at code 5 only: -0.6 (1 - s 80p) / (1 + s 80p); every other code stays flat
    parameters = dict(FLAT, g1p0=1e-3, k1_5=-0.6, tz1_5=-80e-12, tp1_5=80e-12)
    expected = 0.5 * 1e-3 * -0.6 * (1 - 1j * OMEGA * 80e-12) / (1 + 1j * OMEGA * 80e-12)
    current = run(compiled, parameters, {"tap1_mag0": 1, "tune1_0": 1, "tune1_2": 1})
    assert current == pytest.approx(expected, rel=1e-6)
    assert abs(cmath.phase(current / expected)) < 1e-6
    assert run(compiled, parameters, {"tap1_mag0": 1, "tune1_0": 1}) == pytest.approx(0.5e-3, rel=1e-6)


def test_tap_lag_keeps_the_weight_at_two_gigahertz(compiled):
    parameters = dict(FLAT, g3p1=2e-3, tt3=30e-12)
    assert run(compiled, parameters, {"tap3_mag1": 1}) == pytest.approx(1e-3, rel=1e-6)


def test_own_admittance_draws_from_isum_only_through_its_voltage(compiled):
    # isum is held at 0 V by the short, so the admittance carries nothing
    parameters = dict(FLAT, g2p2=1e-3, gout=5e-3, cout=300e-15)
    assert run(compiled, parameters, {"tap2_mag2": 1}) == pytest.approx(0.5e-3, rel=1e-6)


def test_dc_current_follows_the_magnitude_in_its_sign(compiled):
    parameters = dict(FLAT, idc1p=3.15e-3, idc1n=2.52e-3)
    assert run(compiled, parameters, {"tap1_mag5": 1}, "op") == pytest.approx(1.6e-3, rel=1e-6)
    assert run(compiled, parameters, {"tap1_sign": 1, "tap1_mag5": 1, "tap1_mag0": 1}, "op") == pytest.approx(1.32e-3, rel=1e-6)
    assert run(compiled, parameters, {"tap1_sign": 1}, "op") == 0
