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
