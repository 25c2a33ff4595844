import numpy as np
import pytest

from veetapline import bench, plots, spice


def test_a_split_deck_is_read_in_the_order_of_its_parts(tmp_path):
    for index in (0, 2, 10, 1):
        (tmp_path / f"weights_{index}.log").write_text(f"part {index}\n")
    (tmp_path / "weights_agree_3.log").write_text("another deck\n")
    assert plots.joined_log(tmp_path, "weights").split() == ["part", "0", "part", "1", "part", "2", "part", "10"]


def test_a_single_deck_comes_before_its_parts_and_a_missing_one_fails(tmp_path):
    (tmp_path / "whole.log").write_text("single\n")
    (tmp_path / "whole_0.log").write_text("part\n")
    assert plots.joined_log(tmp_path, "whole") == "single\n"
    with pytest.raises(ValueError):
        plots.joined_log(tmp_path, "weights")


def sweep_text(frequencies, lag_of):
    """An ngspice log of a tune sweep over tune_sweeps' grid, each stage an ideal all-pass of core lag lag_of(code)."""
    start, stop = min(frequencies) - bench.STEP, max(frequencies) + bench.STEP
    grid = np.linspace(start, stop, round((stop - start) / bench.STEP) + 1)
    lines = []
    for code in range(16):
        core = -np.exp(-1j * np.radians(lag_of(code)) * grid / 2e9)
        values = {"in": np.ones_like(grid, complex)}
        for stage in range(1, 4):
            values[f"o{stage}"] = values[list(values)[-1]] * 0.6 * core
            values[f"g{stage}"], values[f"d{stage}"] = np.ones_like(grid, complex), core
        for probe, value in values.items():
            lines.append(f'"acre code{code}.{probe} ' + " ".join(f"{number:.9e}" for number in value.real) + '"')
            lines.append(f'"acim code{code}.{probe} ' + " ".join(f"{number:.9e}" for number in value.imag) + '"')
    return "\n".join(lines)


def test_a_wide_tune_sweep_is_cut_into_windows_around_each_frequency():
    frequencies = [1.75e9, 2.0e9, 2.15e9]
    sweeps = bench.sweep_log(sweep_text(frequencies, lambda code: 61 + 4 * code), frequencies)
    assert sorted(sweeps) == frequencies and sorted(sweeps[2.0e9]) == list(range(16))
    # at 2 GHz the core lag is 61 + 4 code degrees, so code 7 (89) lies nearest 90 and code 8 (93) next
    assert bench.tuned_codes(sweeps[2.0e9]) == (7, 7, 7)
    assert len(sweeps[1.75e9][3]["stage"][0]) == 3
    lag = np.degrees(np.angle(-sweeps[1.75e9][0]["core"][1][1]))
    assert lag == pytest.approx(-61 * 1.75 / 2, abs=1e-6)


def test_a_tune_sweep_of_another_grid_fails():
    text = sweep_text([2.0e9], lambda code: 90)
    with pytest.raises(spice.SimulationError):
        bench.sweep_log(text, [1.75e9, 2.0e9])
    with pytest.raises(spice.SimulationError):
        bench.sweep_log(text.replace("code7.d2", "code7.x2"), [2.0e9])


@pytest.mark.parametrize("offset, tuned, extended", [(61, 7, False), (77, 3, True), (30, 15, True), (73, 4, True)])
def test_the_tuned_state_sweeps_the_remaining_codes_only_from_an_end(monkeypatch, offset, tuned, extended):
    # core lag offset + 4 code degrees at 2 GHz
    full = bench.sweep_log(sweep_text([2.0e9], lambda code: offset + 4 * code), [2.0e9])[2.0e9]
    asked = []

    def fake_sweep(context, frequency=bench.CENTER, codes=range(16)):
        asked.append(list(codes))
        return {code: full[code] for code in codes}

    monkeypatch.setattr(bench, "tune_sweep", fake_sweep)
    assert bench.tuned_state(None) == (tuned,) * 3
    assert asked[0] == list(bench.SEARCHED)
    assert len(asked) == (2 if extended else 1)
    if extended:
        assert sorted(asked[0] + asked[1]) == list(range(16))
