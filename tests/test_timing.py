import pytest

from veetapline import timing


def write(folder, bench, corner, text):
    path = folder / bench / corner
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_the_last_time_line_of_a_bench_is_read():
    log = "[tt     3 s] tune sweep\nmin_db = 40\n[tt    90 s] cancel took 90 s wall, 141 s of CPU\n"
    assert timing.bench_time(log) == ("cancel", 90, 141)


def test_times_of_a_run_and_their_totals(tmp_path):
    write(tmp_path, "gm", "tt", "[tt   200 s] gm took 200 s wall, 310 s of CPU\n")
    write(tmp_path, "gm", "tt_sample_1", "[tt   150 s] gm took 150 s wall, 90 s of CPU\n")
    write(tmp_path, "noise", "slow_cold", "[slow_cold    95 s] noise took 95 s wall, 136 s of CPU\n")
    times = timing.run_times(tmp_path)
    assert times["gm", "tt_sample_1"] == (150, 90) and times["noise", "slow_cold"] == (95, 136)
    text = timing.table(times)
    assert "| gm | 400 |" in text and "| every bench | 536 |" in text
    # the bench with the larger CPU time comes first
    assert text.index("| gm | 400 |") < text.index("| noise | 136 |")


def test_a_bench_without_its_time_line_or_a_garbled_one_fails(tmp_path):
    write(tmp_path, "gd", "tt", "stage_ps = 90\n")
    with pytest.raises(ValueError):
        timing.run_times(tmp_path)
    with pytest.raises(ValueError):
        timing.bench_time("[tt 9 s] gd took nine s wall, 12 s of CPU\n")
    with pytest.raises(ValueError):
        timing.run_times(tmp_path / "missing")
