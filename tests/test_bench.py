import numpy as np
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
        self.operating = {"xdut.xcore.buf": 0.48, "xdut.xcore.bufn": 0.89, "xdut.xcore.o3p": 0.47, "xdut.xcore.o3n": 0.46,
                          "xdut.xcore.vbp": 0.62, "xdut.xcore.vbt": 0.35}

    def run(self, deck, name):
        return self.log


def test_the_top_level_wires_four_taps_in_order_of_slice_scale():
    wiring = bench.tap_wiring()
    assert sorted(wiring) == [0, 1, 2, 3]
    assert wiring[0][0] == ["buf", "bufn"] and wiring[3][0] == ["o3p", "o3n"]
    assert all(biases == ["vbp"] for _, biases, _ in wiring.values())
    scales = [float(wiring[tap][2]["scale"]) for tap in range(4)]
    assert scales == sorted(scales) and scales[0] < scales[3]


def test_lone_tap_drives_its_pins_with_the_canceller_signal():
    drives = {"o3p": 0.05j, "o3n": -0.08, "vbp": 0.01 + 0.01j}
    lines, pins = bench.lone_tap(FakeContext(), 3, drives)
    sources = {line.split()[0]: line.split() for line in lines if line.startswith("vport")}
    assert sources["vport0"][4:7] == ["4.7000000000e-01", "ac", "5.0000000000e-02"] and float(sources["vport0"][7]) == 90
    assert float(sources["vport1"][6]) == pytest.approx(0.08) and abs(float(sources["vport1"][7])) == 180
    assert float(sources["vport2"][6]) == pytest.approx(0.01 * 2 ** 0.5) and float(sources["vport2"][7]) == 45
    assert "vport3" not in sources
    assert pins == [f"tap3_{name}" for name in ["sign"] + [f"mag{bit}" for bit in range(6)]]
    assert lines[-1].startswith("xtap vdd 0 port0 port1 isum port2 tap3_sign")
    assert lines[-1].endswith("tap " + " ".join(f"{key}={value}" for key, value in bench.tap_wiring()[3][2].items()))


def test_lone_tap_zero_takes_both_splitter_outputs_and_needs_every_bias():
    lines, _ = bench.lone_tap(FakeContext(), 0, {"buf": 0.7, "bufn": -0.7})
    assert lines[-1].startswith("xtap vdd 0 port0 port1 isum port2 tap0_sign")
    context = FakeContext()
    del context.operating["xdut.xcore.vbp"]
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


ALLPASS = """.subckt allpass vdd vss inp inn outp outn vbn vbf vbb vbg vcm cmo cmg tune0 tune1 tune2 tune3
XMP dp gp sp vss sg13_lv_nmos w=20u l=0.35u ng=4 m=1
XMN dn gn sn vss sg13_lv_nmos w=20u l=0.35u ng=4 m=1
XMTP sp vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=20 m=1
XMTN sn vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=20 m=1
XMFP fp bp outp outp sg13_lv_nmos w=32u l=0.13u ng=8 m=1
XMFN fn bn outn outn sg13_lv_nmos w=32u l=0.13u ng=8 m=1
XMIP fp vbf vdd vdd sg13_lv_pmos w=33u l=0.13u ng=3 m=1
XMIN fn vbf vdd vdd sg13_lv_pmos w=33u l=0.13u ng=3 m=1
XMSP outp fp vss vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1
XMSN outn fp vss vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1
.ends
.subckt inbuf vdd vss rfin out outn
XM1 outn gate out vss sg13_lv_nmos w=160u l=0.13u ng=32 m=1
XM2 vbias vbias replica vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
.ends
"""
STAGES = """.subckt delay_line vdd vss inp inn o1p o1n
x1 vdd vss inp inn o1p o1n vbn vbf vbb vbg vcm cm1o cm1g tune1_0 tune1_1 tune1_2 tune1_3 allpass
.ends
"""


def flat_line(skip=None):
    """A flat line as extraction names it: every device of every stage in two fingers, drain and source swapped."""
    lines, index = [".subckt delay_line vdd vss inp inn o1p o1n o2p o2n o3p o3n"], 0
    ports = {1: ("inp", "inn", "o1p", "o1n"), 2: ("o1p", "o1n", "o2p", "o2n"), 3: ("o2p", "o2n", "o3p", "o3n")}
    for stage, (inp, inn, outp, outn) in ports.items():
        rename = {"inp": inp, "inn": inn, "outp": outp, "outn": outn, "vss": "vss", "vdd": "vdd", "vbn": "vbn",
                  "vbf": "vbf"}
        for device in ALLPASS.split("\n")[1:11]:
            name, drain, gate, source, body, model = device.split()[:6]
            if (stage, name) == skip:
                continue
            net = lambda node: rename.get(node, f"x{stage}_{node}")
            for finger in range(2):
                first, last = (net(drain), net(source)) if finger else (net(source), net(drain))
                lines.append(f"X{index} {first} {net(gate)} {last} {net(body)} {model} w=1u l=0.13u")
                index += 1
    return "\n".join(lines + [".ends", ""])


def test_signal_devices_of_every_stage_and_the_buffer(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ALLPASS + STAGES)
    devices = bench.signal_devices(netlist)
    assert len(devices) == 3 * 10 + 1
    assert devices["xline.x2.xmtp"] == ("xline.x2.xmtp", "sg13_lv_nmos")
    assert devices["xline.x3.xmin"] == ("xline.x3.xmin", "sg13_lv_pmos") and devices["xin.xm1"][1] == "sg13_lv_nmos"
    netlist.write_text(ALLPASS.replace("XMSN", "XMSX") + STAGES)
    with pytest.raises(spice.SimulationError):
        bench.signal_devices(netlist)


def test_signal_devices_of_the_extracted_line_by_their_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ALLPASS + flat_line())
    devices = bench.signal_devices(netlist)
    assert len(devices) == 3 * 10 + 1
    # stage 2's pair device on the p side: gate x2_gp between x2_dp and x2_sp, whichever finger comes first
    path, model = devices["xline.x2.xmp"]
    body = flat_line().split("\n")
    line = next(entry for entry in body if entry.lower().startswith(path.split(".")[1] + " "))
    assert line.split()[2] == "x2_gp" and {line.split()[1], line.split()[3]} == {"x2_dp", "x2_sp"} and model == "sg13_lv_nmos"
    # the follower's shunt device of stage 3 drives o3p from its own gate node
    line = next(entry for entry in body if entry.lower().startswith(devices["xline.x3.xmsp"][0].split(".")[1] + " "))
    assert "o3p" in line.split() and line.split()[2] == "x3_fp"
    netlist.write_text(ALLPASS + flat_line(skip=(2, "XMIN")))
    with pytest.raises(spice.SimulationError):
        bench.signal_devices(netlist)


def test_least_margins_take_the_window_only_and_refuse_garble():
    time = np.linspace(0, 13e-9, 400)
    first, second = 0.1 - 0.2 * (time < 3e-9), 0.3 + 0.05 * np.sin(2e9 * 2 * np.pi * time)
    data = np.column_stack([time, first, time, second])
    margins = bench.least_margins(data, ["a", "b"], 3e-9)
    assert margins["a"] == pytest.approx(0.1) and margins["b"] == pytest.approx(0.25, abs=1e-3)
    with pytest.raises(spice.SimulationError):
        bench.least_margins(data[:, :3], ["a", "b"], 3e-9)
    data[5, 1] = np.nan
    with pytest.raises(spice.SimulationError):
        bench.least_margins(data, ["a", "b"], 3e-9)


def test_source_amplitude_of_a_matched_tone():
    assert bench.source_amplitude(-10.0) == pytest.approx(0.2)
    assert bench.source_amplitude(0.0) == pytest.approx(0.2 * 10 ** 0.5)


def test_lone_to_whole_is_the_ratio_of_the_full_scale_steps():
    assert bench.lone_to_whole(3e-3 + 1e-4j, 1e-4j, -2e-3j, 0) == pytest.approx(1.5)
    assert bench.lone_to_whole(1e-3, 0, 2e-3 + 1e-4, 1e-4) == pytest.approx(0.5)


def test_nodesets_are_made_once_when_side_by_side_runs_ask_together(tmp_path):
    import threading
    import time

    context = object.__new__(bench.Context)
    context.corner, context.vdd, context.header, context.netlist = "tt", 1.2, "h", "n"
    context.lock = threading.Lock()
    runs = []

    def run(deck, name):
        runs.append(name)
        time.sleep(0.05)
        return "\n".join(f"v(n{index}) = 0.5" for index in range(30))

    context.run = run
    cards = bench.side_by_side(lambda _: context.nodesets(), range(2))
    assert runs == ["nodesets"] and cards[0] == cards[1] and len(cards[0]) == 30


def sweep_of(lags, gains):
    """A tune sweep whose cores lag by the given degrees, with the given stage gains."""
    found = {}
    for code in range(16):
        core = -np.exp(-1j * np.radians(lags[code])) * np.ones(3)
        found[code] = {"core": [core] * 3, "stage": [gains[code] * core] * 3}
    return found


def test_tuned_code_is_the_core_phase_nearest_ninety_degrees():
    lags = [40 + 6 * code for code in range(16)]            # 88 degrees at code 8, 94 at code 9
    sweep = sweep_of(lags, [1.0] * 16)
    assert bench.tuned_codes(sweep) == (8, 8, 8)
    # the same in the other order: a falling lag picks the code nearest 90 again
    sweep = sweep_of(lags[::-1], [1.0] * 16)
    assert bench.tuned_codes(sweep) == (7, 7, 7)


def test_tuned_code_ignores_a_larger_delay_elsewhere():
    lags = [90.0 if code == 3 else 150.0 for code in range(16)]
    assert bench.tuned_codes(sweep_of(lags, [0.5] * 16)) == (3, 3, 3)


def test_core_probes_follow_the_line_netlist(tmp_path):
    stages = tmp_path / "stages.spice"
    stages.write_text(".subckt delay_line vdd vss inp inn\nx1 vdd vss inp inn o1p o1n allpass\n.ends\n")
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt delay_line vdd vss inp inn\nXM1 x1_dp x1_gp x1_sp vss sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert not bench.flat_line(stages) and bench.flat_line(flat)
    assert bench.core_probes(True)["d2"] == "v(xdut.xcore.xline.x2_dp)-v(xdut.xcore.xline.x2_dn)"
    assert bench.core_probes(False)["g1"] == "v(xdut.xcore.xline.x1.gp)-v(xdut.xcore.xline.x1.gn)"
    missing = tmp_path / "missing.spice"
    missing.write_text(".subckt allpass a b\n.ends\n")
    with pytest.raises(spice.SimulationError):
        bench.flat_line(missing)


def states_of(*codes):
    return [(f"s{index}", bench.Setting(taps, (5, 6, 7))) for index, taps in enumerate(codes)]


def test_positive_states_share_a_deck_and_negative_ones_go_by_tap():
    keys = [bench.sign_group(setting) for _, setting in states_of(
        (0, 0, 0, 0), (63, 0, 0, 0), (0, 0, 21, 0), (-1, 0, 0, 0), (-32, 0, 0, 0), (0, 0, 0, -42),
        (63, 63, 63, 63), (63, -63, 0, 0), (-63, 63, 0, 0))]
    assert keys[:3] == ["positive"] * 3
    assert keys[3] == keys[4] == (0, "negative") and keys[5] == (3, "negative")
    assert keys[6] == (63, 63, 63, 63) and keys[7] == (63, -63, 0, 0) and keys[8] == (-63, 63, 0, 0)


def test_the_node_sets_of_a_deck_come_from_its_representative_setting():
    for order in (1, -1):
        positive = bench.representative(states_of((0, 0, 0, 0), (63, 0, 0, 0), (0, 0, 0, 21))[::order])
        assert positive.taps == [0, 0, 0, 0] and positive.tunes == [5, 6, 7]
    negative = bench.representative(states_of((-1, 0, 0, 0), (-32, 0, 0, 0)))
    assert negative.taps == [-1, 0, 0, 0]
    alone = bench.representative(states_of((8, 8, 8, 8)))
    assert alone.taps == [8, 8, 8, 8]


def test_bit_states_take_each_bit_of_each_tap_alone_in_both_signs():
    states = dict(bench.bit_states((5, 6, 7)))
    assert len(states) == 49 and states["zero"].taps == [0, 0, 0, 0]
    assert states["t2s1b4"].taps == [0, 0, -16, 0] and states["t0s0b5"].taps == [32, 0, 0, 0]
    assert all(setting.tunes == [5, 6, 7] for setting in states.values())
