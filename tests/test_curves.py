import sys

import pytest

from veetapline import bench, plots, spice

CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]


def noise_log(values, drop=None):
    """An ngspice log that echoes one noise density (A/rtHz) per state."""
    lines = ["Circuit: veetapline bench", "No. of Data Rows : 1"]
    lines += [f'"noise {label} {value:.6e}"' for label, value in values.items() if label != drop]
    return "\n".join(lines) + "\n"


def known_values():
    values = {f"all_code{code}": (20 + code / 2) * 1e-12 for code in CODES}
    values |= {f"tap{tap}_alone": (10 + 5 * tap) * 1e-12 for tap in range(4)}
    return values


class FakeContext:
    corner, vdd = "tt", 1.2
    header, netlist = "header.spice", "cells.spice"

    def __init__(self, log):
        self.log, self.decks, self.prepared = log, [], []

    def nodesets(self):
        return []

    def prepare(self, settings):
        self.prepared += [tuple(setting.taps) for setting in settings]

    def cards(self, setting):
        return [f"* node sets for {tuple(setting.taps)}"]

    def run(self, deck, name):
        self.decks.append((name, deck))
        return self.log


# BENCH
def test_noise_states_every_code_then_each_tap_alone():
    states = dict(bench.noise_states())
    assert list(states)[:9] == [f"all_code{code}" for code in CODES]
    assert states["all_code0"] == (0, 0, 0, 0) and states["all_code63"] == (63, 63, 63, 63)
    assert states["all_code24"] == (24, 24, 24, 24)
    assert states["tap0_alone"] == (63, 0, 0, 0) and states["tap2_alone"] == (0, 0, 63, 0)
    assert len(states) == 13


def test_noise_currents_in_picoamperes():
    currents = bench.noise_currents(noise_log(known_values()), [label for label, _ in bench.noise_states()])
    assert currents["all_code32"] == pytest.approx(36.0)
    assert currents["all_code63"] == pytest.approx(51.5)
    assert currents["tap3_alone"] == pytest.approx(25.0)
    assert currents["tap0_alone"] == pytest.approx(10.0)


def test_a_missing_state_fails():
    labels = [label for label, _ in bench.noise_states()]
    with pytest.raises(spice.SimulationError, match="tap1_alone"):
        bench.noise_currents(noise_log(known_values(), drop="tap1_alone"), labels)
    with pytest.raises(spice.SimulationError):
        bench.noise_currents("", labels)


def test_garbled_or_empty_noise_fails():
    labels = ["all_code0"]
    with pytest.raises(spice.SimulationError):
        bench.noise_currents('"noise all_code0 nan(ind)"\n', labels)
    with pytest.raises(spice.SimulationError, match="no noise"):
        bench.noise_currents('"noise all_code0 0.000000e+00"\n', labels)


def test_noise_codes_deck_and_figures(monkeypatch, capsys):
    monkeypatch.setattr(bench, "tuned_state", lambda context: (6, 7, 5))
    context = FakeContext(noise_log(known_values()))
    bench.noise_codes(context)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert len(printed) == 13
    assert float(printed["all_code8_pa"]) == pytest.approx(24.0)
    assert float(printed["tap2_alone_pa"]) == pytest.approx(20.0)

    # the states of several taps on have a deck each, and code zero and the taps alone share one
    assert sorted(name for name, _ in context.decks) == sorted(f"noise_codes_{index}" for index in range(9))
    assert sorted(context.prepared) == sorted([(code,) * 4 for code in CODES[1:]] + [(0, 0, 0, 0)])
    shared = [deck for _, deck in context.decks if "* node sets for (0, 0, 0, 0)" in deck]
    assert len(shared) == 1 and shared[0].count("noise v(noise_out) vrf lin 1") == 5
    deck = shared[0]
    assert "rload isum_load 0 50 noisy=0" in deck and "hsense noise_out 0 vsense 1" in deck

    # the block of the tap 2 state sets tap 2's magnitude pins high and the other taps' low
    block = deck.split('"noise tap1_alone')[1].split('"noise tap2_alone')[0]
    assert "alter vc_tap2_mag5 dc = 1.2" in block and "alter vc_tap1_mag5 dc = 0.0" in block
    assert "alter vc_tap2_sign dc = 0.0" in block and "alter vc_tune2_0 dc = 1.2" in block


def test_noise_codes_is_a_bench():
    assert bench.BENCHES["noise_codes"] is bench.noise_codes


# PLOT
def write_run(folder, values, drop=None):
    folder.mkdir(parents=True)
    lines = [f"{label}_pa = {value * 1e12:.6g}" for label, value in values.items() if label != drop]
    (folder / "command.log").write_text("[tt] tuned codes (6, 7, 5)\n" + "\n".join(lines) + "\n")


def test_noise_levels_read_back_from_the_log(tmp_path):
    write_run(tmp_path / "run", known_values())
    every, alone = plots.noise_levels(tmp_path / "run")
    assert list(every) == CODES
    assert every[16] == pytest.approx(28.0) and every[63] == pytest.approx(51.5)
    assert alone == pytest.approx([10.0, 15.0, 20.0, 25.0])


def test_model_noise_levels_take_their_own_figures(tmp_path):
    # the agree bench prints the transistors' full-scale figure beside the model's, which must not be taken
    modelled = {f"model_{label}": value * 0.9 for label, value in known_values().items()}
    write_run(tmp_path / "run", modelled | {"all_code63": 99e-12})
    every, alone = plots.noise_levels(tmp_path / "run", "model_")
    assert every[63] == pytest.approx(51.5 * 0.9) and alone[3] == pytest.approx(25.0 * 0.9)
    with pytest.raises(ValueError, match="the first all_code0"):
        plots.noise_levels(tmp_path / "run")


def test_noise_levels_refuse_an_incomplete_run(tmp_path):
    write_run(tmp_path / "run", known_values(), drop="all_code40")
    with pytest.raises(ValueError, match="all_code40"):
        plots.noise_levels(tmp_path / "run")
    with pytest.raises(OSError):
        plots.noise_levels(tmp_path / "nothing")


def test_noise_plot_drawn_only_where_the_run_exists(tmp_path, monkeypatch, capsys):
    output = tmp_path / "plots"
    arguments = ["plots", "--only", "noise", "--curves", str(tmp_path / "curves"), "--output", str(output)]
    monkeypatch.setattr(sys, "argv", arguments)
    with pytest.raises(SystemExit, match="not drawn"):
        plots.main()
    assert not (output / "noise.png").exists()

    write_run(tmp_path / "curves" / "noise_codes" / "tt", known_values())
    plots.main()
    assert (output / "noise.png").stat().st_size > 1000
    assert "noise.png" in capsys.readouterr().out


def test_whole_run_plots_report_a_missing_noise_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "WHOLE_RUN", {"tuning": ("gd", lambda folder, output: output.write_text("drawn"))})
    monkeypatch.setattr(sys, "argv", ["plots", "--curves", str(tmp_path / "curves"), "--output", str(tmp_path)])
    plots.main()
    out = capsys.readouterr().out
    assert "noise.png not drawn" in out and "tuning.png" in out.split("plots written")[1]
    assert "noise.png" not in out.split("plots written")[1]
