import pytest

from veetapline import blocks

LOG = """Circuit: * allpass block bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
stage_ma = 4.4729
stage_ps = 80.5
stage_ps = 81.25
cmfb_cross_hz       =  7.327800e+06
"""


def test_figures_of_a_bench_log_in_order():
    found = blocks.figures(LOG)
    assert found == [("stage_ma", 4.4729), ("stage_ps", 80.5), ("stage_ps", 81.25), ("cmfb_cross_hz", 7.3278e6)]


def test_repeated_figures_are_indexed():
    rows = blocks.rows_of("allpass_block", "tt", LOG)
    delays = [(row["index"], row["value"]) for row in rows if row["figure"] == "stage_ps"]
    assert delays == [(0, 80.5), (1, 81.25)]


def test_a_log_without_figures_fails():
    with pytest.raises(ValueError):
        blocks.rows_of("tap_block", "tt", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")


def test_a_figure_without_its_number_or_a_bench_error_fails():
    with pytest.raises(ValueError, match="coupling_gain"):
        blocks.figures(LOG + "coupling_gain = \n")
    with pytest.raises(ValueError, match="Error"):
        blocks.figures("Error: &coupling_gain: no such variable.\n" + LOG)


def test_table_round_trip_and_bad_tables(tmp_path):
    path = tmp_path / "blocks.csv"
    rows = blocks.rows_of("allpass_block", "slow_hot", LOG)
    blocks.write(rows, path)
    assert path.read_text().startswith("# Generated")
    assert blocks.read(path) == rows
    with pytest.raises(FileNotFoundError):
        blocks.read(tmp_path / "missing.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("corner,bench,figure,index,value\ntt,tap_block,cin_ff,zero,12\n")
    with pytest.raises(ValueError):
        blocks.read(garbled)
    empty = tmp_path / "empty.csv"
    empty.write_text("corner,bench,figure,index,value\n")
    with pytest.raises(ValueError):
        blocks.read(empty)
