import pytest

from veetapline import bench, spice


def test_code_levels_of_a_negative_tap_code():
    levels = bench.Setting((0, -37, 0, 63), (0, 15, 5)).levels()
    assert levels["tap1_sign"] == 1
    assert [levels[f"tap1_mag{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    assert levels["tap3_sign"] == 0 and all(levels[f"tap3_mag{bit}"] for bit in range(6))
    assert [levels[f"tune3_{bit}"] for bit in range(4)] == [1, 0, 1, 0]
    assert [levels[f"tune1_{bit}"] for bit in range(4)] == [0, 0, 0, 0]
    assert len(levels) == len(bench.PINS) == 40


def test_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        bench.Setting((0, 64, 0, 0))
    with pytest.raises(ValueError):
        bench.Setting(tunes=(16, 0, 0))
    with pytest.raises(ValueError):
        bench.Setting((0, 0, 0))


def test_echoed_vectors_and_their_complex_pairs():
    log = '"acre a.y 1e-3 2e-3"\n"acim a.y -1e-3 0"\nother line\n'
    values = bench.complex_echoes(log, ["a.y"])
    assert values["a.y"][0] == pytest.approx(1e-3 - 1e-3j)
    assert values["a.y"][1] == pytest.approx(2e-3)


def test_missing_or_garbled_echoes_fail():
    with pytest.raises(spice.SimulationError):
        bench.complex_echoes('"acre a.y 1e-3"\n', ["a.y"])
    with pytest.raises(spice.SimulationError):
        bench.echoed('"acre a.y 1e-3 nonsense"\n', "acre")


def test_report_refuses_a_non_number(capsys):
    bench.report("gain_db", 1.5)
    assert capsys.readouterr().out.strip() == "gain_db = 1.5"
    with pytest.raises(spice.SimulationError):
        bench.report("gain_db", float("nan"))


def test_bench_needs_the_signoff_files(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        bench.Context()


class FakeContext:
    corner, vdd = "tt", 1.2
    header, netlist = "header.spice", "cells.spice"

    def __init__(self, log=""):
        self.log = log
        self.operating = {"xdut.xcore.buf": 0.48, "xdut.xcore.o3p": 0.47, "xdut.xcore.o3n": 0.46,
                          "xdut.xcore.vbp": 0.62, "xdut.xcore.vbt": 0.35}

    def run(self, deck, name):
        return self.log


def test_the_top_level_wires_four_taps_in_order_of_slice_scale():
    wiring = bench.tap_wiring()
    assert sorted(wiring) == [0, 1, 2, 3]
    assert wiring[0][0] == ["buf", "vss"] and wiring[3][0] == ["o3p", "o3n"]
    assert all(biases == ["vbp", "vbt"] for _, biases, _ in wiring.values())
    scales = [float(wiring[tap][2]) for tap in range(4)]
    assert scales == sorted(scales) and scales[0] < scales[3]


def test_lone_tap_drives_its_pins_with_the_canceller_signal():
    drives = {"o3p": 0.05j, "o3n": -0.08, "vbp": 0.01 + 0.01j}
    lines, pins = bench.lone_tap(FakeContext(), 3, drives)
    sources = {line.split()[0]: line.split() for line in lines if line.startswith("vport")}
    assert sources["vport0"][4:7] == ["4.7000000000e-01", "ac", "5.0000000000e-02"] and float(sources["vport0"][7]) == 90
    assert float(sources["vport1"][6]) == pytest.approx(0.08) and abs(float(sources["vport1"][7])) == 180
    assert float(sources["vport2"][6]) == pytest.approx(0.01 * 2 ** 0.5) and float(sources["vport2"][7]) == 45
    assert sources["vport3"][6:8] == ["0.0000000000e+00", "0.000000"]
    assert pins == [f"tap3_{name}" for name in ["sign"] + [f"mag{bit}" for bit in range(6)]]
    assert lines[-1].startswith("xtap vdd 0 port0 port1 isum port2 port3 tap3_sign") and lines[-1].endswith("scale=1.9")


def test_lone_tap_zero_grounds_its_second_input_and_needs_every_bias():
    lines, _ = bench.lone_tap(FakeContext(), 0, {"buf": 0.7})
    assert lines[-1].startswith("xtap vdd 0 port0 0 isum port2 port3 tap0_sign")
    context = FakeContext()
    del context.operating["xdut.xcore.vbt"]
    with pytest.raises(spice.SimulationError):
        bench.lone_tap(context, 0, {})


def test_operating_point_reads_node_voltages_and_fails_on_garble():
    log = "\n".join(f"v(n{index}) = {index / 100}" for index in range(30)) + "\nvsup#branch = -1e-3\n"
    found = bench.operating_point(FakeContext(log), [], "op")
    assert len(found) == 30 and found["n7"] == pytest.approx(0.07)
    with pytest.raises(spice.SimulationError):
        bench.operating_point(FakeContext(log.replace("= 0.07", "= 0.07x")), [], "op")
    with pytest.raises(spice.SimulationError):
        bench.operating_point(FakeContext("v(a) = 1\n"), [], "op")


def test_side_by_side_keeps_the_order_and_passes_a_failure_on():
    assert bench.side_by_side(lambda value: value * 2, [3, 1, 2]) == [6, 2, 4]

    def failing(value):
        if value == 2:
            raise spice.SimulationError("ngspice failed")
        return value

    with pytest.raises(spice.SimulationError):
        bench.side_by_side(failing, [1, 2, 3])
