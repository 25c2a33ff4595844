import re

import numpy as np
import pytest

from veetapline import bench, spice, tone_rerun

FREQUENCY = 2e9


def leakage(time):
    return 100e-6 * np.cos(2 * np.pi * FREQUENCY * time + 0.4)


def residual(time):
    """A 1 uA residual under a large settling DC level, a second harmonic and a start-up burst."""
    omega = 2 * np.pi * FREQUENCY
    return (2e-3 + 5e-6 * np.exp(-time / 2e-9) + 1e-6 * np.cos(omega * time - 1.0) + 0.7e-6 * np.cos(2 * omega * time + 0.3)
            + 0.05e-6 * np.cos(3 * omega * time) + 30e-6 * np.exp(-time / 0.2e-9) * np.cos(omega * time))


class ToneContext:
    corner, vdd, header, netlist = "tt", 1.2, "header.spice", "cells.spice"

    def __init__(self, folder, waves):
        self.folder, self.waves, self.decks = folder, waves, {}

    def cards(self, setting):
        return [f"* node sets for {tuple(setting.taps)}"]

    def run(self, deck, name):
        self.decks[name] = deck
        step, stop = (float(value) for value in re.search(r"(?m)^\.tran (\S+) (\S+)", deck).groups())
        time = np.arange(0, stop + step / 2, step)
        wave = self.waves[name.rsplit("_", 1)[1]]
        if callable(wave):
            np.savetxt(self.folder / f"{name}.dat", np.column_stack([time, wave(time)]))
        else:
            (self.folder / f"{name}.dat").write_text(wave)
        return ""


def test_tone_responses_read_the_leakage_and_the_residual_of_their_own_runs(tmp_path):
    context = ToneContext(tmp_path, {"off": leakage, "on": residual})
    off, on = bench.tone_responses(context, (6, 6, 6), (-12, 46, 17, 10), FREQUENCY, "tone2")
    # linear interpolation between 4 ps points costs both states the same 2e-4
    assert off == pytest.approx(100e-6, rel=5e-4)
    assert on == pytest.approx(1e-6, rel=2e-3)
    assert off / on == pytest.approx(100, rel=2e-3)
    assert sorted(context.decks) == ["tone2_off", "tone2_on"]


def test_each_state_holds_its_codes_from_the_operating_point(tmp_path):
    context = ToneContext(tmp_path, {"off": leakage, "on": residual})
    bench.tone_responses(context, (6, 6, 6), (-12, 46, 17, 10), FREQUENCY, "tone0")
    on, off = context.decks["tone0_on"], context.decks["tone0_off"]
    for deck in (on, off):
        assert "pwl" not in deck and "tleak1" in deck and "sin(0 0.2 2000000000.0)" in deck
        assert "vc_tune1_1 c_tune1_1 0 1.2" in deck
    assert "vc_tap0_sign c_tap0_sign 0 1.2" in on and "vc_tap1_mag5 c_tap1_mag5 0 1.2" in on
    assert "vc_tap0_sign c_tap0_sign 0 0.0" in off and "vc_tap1_mag5 c_tap1_mag5 0 0.0" in off


def test_each_run_takes_node_sets_made_for_its_own_codes(tmp_path):
    context = ToneContext(tmp_path, {"off": leakage, "on": residual})
    bench.tone_responses(context, (6, 6, 6), (-12, 46, 17, 10), FREQUENCY, "tone0")
    assert "* node sets for (-12, 46, 17, 10)" in context.decks["tone0_on"]
    assert "* node sets for (0, 0, 0, 0)" in context.decks["tone0_off"]
    assert "(-12, 46, 17, 10)" not in context.decks["tone0_off"]


def test_a_garbled_short_or_missing_waveform_fails(tmp_path):
    for wave, error in (("0 1e-6\n1e-12 garble\n", spice.SimulationError), ("0 1e-6\n1e-12 2e-6\n", spice.SimulationError),
                        (lambda time: np.zeros(len(time)) * np.nan, ValueError)):
        context = ToneContext(tmp_path, {"off": leakage, "on": wave})
        with pytest.raises(error):
            bench.tone_responses(context, (6, 6, 6), (1, 2, 3, 4), FREQUENCY, "tone0")

    class Silent(ToneContext):
        def run(self, deck, name):
            return ""

    with pytest.raises(OSError):
        bench.tone_responses(Silent(tmp_path / "empty", {}), (6, 6, 6), (1, 2, 3, 4), FREQUENCY, "tone0")


def test_a_waveform_that_ends_before_the_window_fails(tmp_path):
    context = ToneContext(tmp_path, {"off": leakage, "on": residual})
    context.run = lambda deck, name: ToneContext.run(context, deck.replace(".tran 4e-12", ".tran 4e-12 1e-9 0 4e-12 *"),
                                                     name)
    with pytest.raises(ValueError):
        bench.tone_responses(context, (6, 6, 6), (1, 2, 3, 4), FREQUENCY, "tone0")


def test_cancel_reports_every_tone_and_the_worst(monkeypatch, capsys):
    for worst in (0, 4):
        residuals = [1e-6] * 5
        residuals[worst] = 4e-6
        monkeypatch.setattr(bench, "tuned_state", lambda context: (6, 6, 6))
        monkeypatch.setattr(bench, "bit_weights", lambda context, tunes: (None, None))
        monkeypatch.setattr(bench, "refine", lambda context, tunes, zero, weights: ([-12, 46, 17, 10], 45.0))
        monkeypatch.setattr(bench, "tone_responses", lambda context, tunes, codes, frequency, name:
                            (100e-6, residuals[bench.TONES.index(frequency)] * (codes == [-12, 46, 17, 10])))
        bench.cancel(None)
        found = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
        assert [found[f"code_tap{tap}"] for tap in range(4)] == ["-12", "46", "17", "10"]
        assert float(found[f"tone{worst}_db"]) == pytest.approx(20 * np.log10(25))
        assert float(found["min_db"]) == pytest.approx(20 * np.log10(25))
        assert float(found[f"tone{4 - worst}_db"]) == pytest.approx(40.0)


def test_a_finished_run_gives_its_corner_supply_and_codes(tmp_path):
    (tmp_path / "header.spice").write_text("* slow_cold\n.lib x\n.param vdd=1.14\n")
    log = "[slow_cold] tuned codes (5, 5, 5)\ncode_tap0 = -23\ncode_tap1 = 51\ncode_tap2 = 12\ncode_tap3 = 13\n"
    (tmp_path / "command.log").write_text(log)
    assert tone_rerun.finished_run(tmp_path) == ("slow_cold", 1.14, [5, 5, 5], [-23, 51, 12, 13])
    (tmp_path / "command.log").write_text(log.replace("code_tap3 = 13\n", ""))
    with pytest.raises(ValueError):
        tone_rerun.finished_run(tmp_path)
