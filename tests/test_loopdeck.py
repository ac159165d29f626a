import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import loopdeck
import measure
from loopdeck import DeckError

ROOT = Path(__file__).resolve().parents[1]
BASE = dict(band=6, fine=156, t_stop=2e-6)


def deck(**options):
    return loopdeck.loop_deck(**dict(BASE, **options))


def source_points(text, name):
    """(time, high) pairs of a PWL source in a deck, with {vdd} read as high."""
    match = re.search(rf"^{name} \S+ 0 pwl\((.*?)\)", text, re.S | re.M)
    assert match, f"no PWL source {name}"
    words = match[1].replace("+", " ").split()
    return [(float(time), level != "0") for time, level in zip(words[::2], words[1::2])]


def rising_edges(text, name):
    points = source_points(text, name)
    return np.array([(a[0] + b[0]) / 2 for a, b in zip(points, points[1:]) if not a[1] and b[1]])


def level_at(text, name, time):
    match = re.search(rf"^{name} \S+ 0 0$", text, re.M)
    if match:
        return 0
    points = source_points(text, name)
    times = [point[0] for point in points]
    return int(np.interp(time, times, [point[1] for point in points]) > 0.5)


def register_value(text, prefix, width, time):
    return sum(level_at(text, f"v{prefix}{bit}", time) << bit for bit in range(width))


# nets and structure
def test_transistor_deck_instantiates_the_analog_top():
    text = deck(analog="transistor", header="/h/header.spice", netlist="/h/cells.spice", root="/project")
    assert ".include /h/header.spice" in text and ".include /h/cells.spice" in text
    includes = re.findall(r"^\.include /project/circuits/(\w+)\.spice$", text, re.M)
    assert includes == ["hasten_analog"]
    schematic = deck(analog="transistor", root="/project", levels=("dco_core", "hasten_analog"))
    assert ".include /project/circuits/dco_core.spice" in schematic
    top = re.search(r"^xana (.*)\n\+ (.*)$", text, re.M)
    pins = (top[1] + " " + top[2]).split()
    assert pins[-1] == "hasten_analog"
    assert pins[:-1] == ["vdd", "0"] + list(loopdeck.ANALOG_PINS[2:])
    assert "xspine clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85" in text
    assert "pre_osdi" not in text and "hasten_dco" not in text


def test_behavioural_deck_uses_the_model_and_the_same_drivers():
    text = deck(analog="behavioural", dco={"offset": 1e-3})
    assert re.search(r"^\+ .* clk_out hasten_analog_behavioural$", text, re.M)
    assert "pre_osdi" in text and ".model hasten_dco dco_behavioural (" in text and "offset=0.001" in text
    for name in loopdeck.LOGIC_OUTPUTS:
        assert f"xdrv_{name} {name}_src 0 0 vdd_drv vdd_drv {name} sky130_fd_sc_hd__buf_2" in text
    assert "xref_buf ref_src 0 0 vdd_drv vdd_drv ref sky130_fd_sc_hd__buf_2" in text


def test_deck_runs_single_threaded_with_trap_and_fails_short_runs():
    text = deck(wrdata="out.txt")
    assert "set num_threads=1" in text and ".options method=trap" in text
    assert re.search(r"^tran 2\.5e-11 2e-06 0 2\.5e-11$", text, re.M)
    assert re.search(r"^if run_end < 1\.99999", text, re.M) and "quit 1" in text
    assert text.splitlines()[0].startswith("hasten-lock closed loop")
    assert "vdd vdd 0 {vdd}" in text


def test_recorded_columns():
    text = deck(wrdata="out.txt")
    line = next(line for line in text.splitlines() if line.startswith("wrdata"))
    assert line.split()[1:] == ["out.txt", "v(ref)", "v(clk_out)", "v(sign)", "v(xana.div)", "i(vdd)",
                                "state", "lock", "integrator", "fine"]
    assert "let state = v(rec_state0) * 1 + v(rec_state1) * 2 + v(rec_state2) * 4" in text
    assert "v(rec_integrator8) * 1 + " in text and "v(rec_integrator0) * 0.00390625" in text


def test_deck_fails_when_the_logic_never_runs():
    text = deck()
    assert "let left_reset = vecmax(v(rec_state0) + v(rec_state1) + v(rec_state2))" in text
    assert re.search(r"^if left_reset < 0\.5\n  echo .*\n  quit 1$", text, re.M)


def test_no_wrdata_without_a_file():
    assert "wrdata" not in deck()


# mixed tops
TOP = (ROOT / "circuits" / "hasten_analog.spice").read_text()


def top_lines(text, name):
    body = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.S | re.M)
    assert body, f"no subcircuit {name}"
    return [line for line in body[0].splitlines()[1:-1] if line and not line.startswith("*")]


def test_mixed_deck_puts_the_named_groups_on_transistors():
    text = deck(analog={"dividers", "detector"})
    assert text.splitlines()[0] == ("hasten-lock closed loop, mixed analog top with dividers and detector on"
                                    " transistors, N = 16")
    assert f".include {loopdeck.STAND_INS}" in text and f".include {loopdeck.BEHAVIOURAL}" not in text
    assert "pre_osdi" in text and ".model hasten_dco dco_behavioural (" in text
    assert re.search(r"^\+ .* clk_out hasten_analog_mixed$", text, re.M)
    lines = top_lines(text, "hasten_analog_mixed")
    assert "xdiv2 vdd vss outp q qb div2" in lines and "xdiv678 vdd vss q s0 s1 div div678" in lines
    assert "xbbpd vdd vss ref div sign bbpd" in lines
    assert "xoscillator_model vdd vss en_b b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 d7 outp outn oscillator_behavioural" in lines
    assert "xprescaler_model vdd vss outn fmon prescaler_behavioural" in lines
    assert "xoutbuf_model vdd vss outp outn clk_out outbuf_behavioural" in lines
    assert not any(line.endswith((" bias", " fine_dac", " dco_core", " prescaler", " outbuf")) for line in lines)
    assert not re.search(r"^\.include .*/circuits/", text, re.M)
    assert "vdetector_marker" not in text


@pytest.mark.parametrize("groups", [set(), {"dividers"}, {"detector", "prescaler"}, {"oscillator"},
                                    set(loopdeck.GROUPS) - {"oscillator"}])
def test_mixed_top_keeps_the_buffers_wire_loads_and_probe(groups):
    text = deck(analog=groups, wrdata="out.txt")
    lines = top_lines(text, "hasten_analog_mixed")
    buffers = [line for line in top_lines(TOP, "hasten_analog") if line.startswith("xbuf_")]
    assert len(buffers) == 16 and all(line in lines for line in buffers)
    for load in ("cw_outp outp vss 9f", "cw_outn outn vss 9f", "cw_div div vss 12f"):
        assert load in lines
    assert ("cw_q q vss 6f" in lines) == ("dividers" in groups)
    assert ("cw_vtune vtune vss 15f" in lines) == ("oscillator" in groups)
    assert any(" div " in f" {line} " for line in lines if not line.startswith("cw_"))
    assert "v(xana.div)" in next(line for line in text.splitlines() if line.startswith("wrdata"))
    assert ("vdetector_marker" in text) == (not {"dividers", "detector"} <= groups)
    assert ("pre_osdi" in text) == ("oscillator" not in groups)
    assert f".include {ROOT}/circuits/dco_core.spice" not in text
    assert f".include {ROOT}/circuits/hasten_analog.spice" not in text


def test_every_group_is_the_transistor_top():
    assert deck(analog=set(loopdeck.GROUPS)) == deck(analog="transistor")
    assert loopdeck.top_kind(["outbuf", "oscillator", "detector", "dividers", "prescaler"]) == "transistor"
    assert loopdeck.top_kind(set()) == "mixed" and loopdeck.top_kind("behavioural") == "behavioural"


def test_stand_ins_take_their_nodes_from_the_blocks_they_replace():
    """Renamed nodes of a made-up top, so that a swapped port shows."""
    top = TOP.replace("xdiv2 vdd vss outp q qb div2", "xdiv2 vdd vss tap_p half half_b div2")
    top = top.replace("xdiv678 vdd vss q s0 s1 div div678", "xdiv678 vdd vss half sel0 sel1 div div678")
    top = top.replace("xbias vdd vss en_b ibias bias", "xbias vdd vss enable ibias bias")
    top = top.replace("xpre vdd vss outn fmon prescaler", "xpre vdd vss tap_n fmon prescaler")
    lines = top_lines(loopdeck.mixed_top(top, {"detector"}), "hasten_analog_mixed")
    assert "xdividers_model vdd vss tap_p sel0 sel1 div dividers_behavioural" in lines
    assert "xprescaler_model vdd vss tap_n fmon prescaler_behavioural" in lines
    assert next(line for line in lines if line.startswith("xoscillator_model")).split()[3] == "enable"
    assert not any(line.startswith("cw_q ") for line in lines)


def test_stand_in_pins_match_the_instances():
    text = loopdeck.STAND_INS.read_text()
    for group, (subckt, pins) in loopdeck.STAND_IN_PINS.items():
        header = re.search(rf"^\.subckt {subckt} (.*)$", text, re.M)
        assert header, subckt
        assert header[1].split() == [port for _, port in pins]
    for block in ("bbpd", "prescaler", "outbuf"):
        subckt, pins = loopdeck.STAND_IN_PINS[loopdeck.BLOCK_GROUPS[block]]
        assert [port for _, port in pins] == list(loopdeck.BLOCK_PORTS[block])


@pytest.mark.parametrize("top, message", [
    (TOP.replace("xbbpd vdd vss ref div sign bbpd", ""), "no bbpd"),
    (TOP.replace("xbbpd vdd vss ref div sign bbpd", "xbbpd vdd vss ref div bbpd"), "one bbpd"),
    (TOP.replace(" clk_out\n", " clk_out extra\n", 1), "pins"),
    ("* nothing\n", "no single"),
])
def test_mixed_top_rejects_a_top_it_cannot_read(top, message):
    with pytest.raises(DeckError, match=message):
        loopdeck.mixed_top(top, {"dividers"})


def test_leaf_cells_of_a_mix():
    assert loopdeck.leaf_cells({"detector", "dividers"}) == ["div2", "div678", "bbpd"]
    assert loopdeck.leaf_cells("behavioural") == [] and loopdeck.leaf_cells(set()) == []
    assert loopdeck.leaf_cells("transistor") == ["div2", "div678", "bbpd", "prescaler", "outbuf", "bias",
                                                 "fine_dac", "dco_core"]


# the stand-ins in ngspice, with ideal sources
def stand_in_run(tmp_path, sources, instance, probes, t_stop, step="5p"):
    lines = ["stand-in", ".param vdd=1.8", f".include {loopdeck.STAND_INS}", "vdd vdd 0 1.8", *sources, instance,
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             f"tran {step} {t_stop:g} 0 {step}", f"wrdata {tmp_path / 'out.txt'} {' '.join(probes)}", ".endc", ".end"]
    (tmp_path / "stand_in.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path, check=True, capture_output=True)
    return measure.read_wrdata(str(tmp_path / "out.txt"))


@pytest.mark.parametrize("s1, s0, ratio", [(0, 0, 12), (0, 1, 14), (1, 0, 16)])
def test_divider_stand_in_divides_by_n(tmp_path, s1, s0, ratio):
    data = stand_in_run(tmp_path, ["vclk clk 0 pulse(0 1.8 0.5n 50p 50p 0.45n 1n)", f"vs0 s0 0 {1.8 * s0:g}",
                                   f"vs1 s1 0 {1.8 * s1:g}"],
                        "xdiv vdd 0 clk s0 s1 out dividers_behavioural", ["v(out)"], 200e-9)
    edges = measure.crossings(data["time"], data["v(out)"], 0.9, "rise")
    assert len(edges) >= 5
    assert np.allclose(np.diff(edges), ratio * 1e-9, atol=5e-12)


@pytest.mark.parametrize("offset_ps, sign", [(-100, 1), (100, 0), (-1000, 1), (1000, 0)])
def test_detector_stand_in_says_early_when_div_leads(tmp_path, offset_ps, sign):
    """sign is 1 when div rises before ref, and settles 2 ns after the ref edge."""
    ref = "vref ref 0 pulse(0 1.8 10n 50p 50p 9.95n 20n)"
    div = f"vdiv div 0 pulse(0 1.8 {10 + offset_ps / 1000:g}n 50p 50p 9.95n 20n)"
    data = stand_in_run(tmp_path, [ref, div], "xpd vdd 0 ref div sign bbpd_behavioural", ["v(sign)"], 60e-9, "2p")
    time, level = data["time"], data["v(sign)"]
    assert np.interp(31.9e-9, time, level) == pytest.approx(1.8 * sign, abs=0.01)
    assert np.interp(50.5e-9, time, level) == pytest.approx(1.8 * sign, abs=0.01)
    if sign:
        assert measure.crossings(time, level, 0.9, "rise")[0] == pytest.approx(12.05e-9, abs=0.1e-9)


def test_prescaler_and_output_stand_ins(tmp_path):
    data = stand_in_run(tmp_path, ["vp p 0 pulse(0 1.8 0.5n 50p 50p 0.45n 1n)",
                                   "vn n 0 pulse(1.8 0 0.5n 50p 50p 0.45n 1n)",
                                   "xpre vdd 0 n fmon prescaler_behavioural",
                                   "xout vdd 0 p n clk_out outbuf_behavioural"], "", ["v(fmon)", "v(p)", "v(clk_out)"],
                        100e-9)
    edges = measure.crossings(data["time"], data["v(fmon)"], 0.9, "rise")
    assert np.allclose(np.diff(edges), 8e-9, atol=5e-12)
    inputs = measure.crossings(data["time"], data["v(p)"], 0.9, "rise")
    outputs = measure.crossings(data["time"], data["v(clk_out)"], 0.9, "rise")
    assert len(outputs) == len(inputs) and np.allclose(outputs - inputs, 0, atol=50e-12)


# the logic's vectors
def test_vectors_follow_the_wrapper():
    """Each dout and din range of the wrapper sits where the deck's names put it."""
    wrapper = (ROOT / "rtl" / "hasten_ctrl_cosim.sv").read_text()
    outputs, inputs = loopdeck.logic_outputs(), loopdeck.logic_inputs()
    assert len(outputs) == 54 and len(inputs) == 24
    ports = re.findall(r"\.(\w+)\s*\((din|dout)\[(\d+)(?::(\d+))?\]\)", wrapper)
    ports += [(name, "dout", high, low) for high, low, name in
              re.findall(r"assign dout\[(\d+)(?::(\d+))?\]\s*=\s*u_ctrl\.(\w+);", wrapper)]
    renamed = {"sign_sampled": "sign_q"}
    assert len(ports) == 21
    for name, vector, high, low in ports:
        names = outputs if vector == "dout" else inputs
        low = int(low or high)
        for bit in range(low, int(high) + 1):
            expected = renamed.get(name, name)
            width = int(high) - low + 1
            assert names[bit] == (expected if width == 1 else f"{expected}{bit - low}")


def test_cosim_ports_are_msb_first():
    text = deck()
    line = re.search(r"^alogic \[(.*?)\]\n\+ \[(.*?)\] hasten_logic$", text, re.M)
    assert line[1].split() == [f"{name}_d" for name in reversed(loopdeck.logic_inputs())]
    assert line[2].split() == [f"{name}_q" for name in reversed(loopdeck.logic_outputs())]
    assert line[1].split()[-1] == "clk_ref_d" and line[2].split()[0] == "window_toggle_q"


# reference and its step
def test_reference_is_a_plain_50mhz_clock():
    edges = rising_edges(deck(), "vref")
    assert edges[0] == pytest.approx(10e-9)
    assert np.allclose(np.diff(edges), 20e-9, rtol=0, atol=1e-15)


@pytest.mark.parametrize("step_ps", [300.0, -300.0, 7000.0])
def test_reference_step_lands_on_its_edge(step_ps):
    edges = rising_edges(deck(ref_step_at=40, ref_step_ps=step_ps), "vref")
    assert edges[39] == pytest.approx(10e-9 + 39 * 20e-9, abs=1e-15)
    assert edges[40] == pytest.approx(10e-9 + 40 * 20e-9 + step_ps * 1e-12, abs=1e-15)
    assert edges[41] - edges[40] == pytest.approx(20e-9, abs=1e-15)
    assert np.allclose(edges, loopdeck.ref_edges(len(edges), 40, step_ps), rtol=0, atol=1e-15)


def test_reference_edges_are_100ps_ramps():
    points = source_points(deck(), "vref")
    rise = next((b[0] - a[0]) for a, b in zip(points, points[1:]) if not a[1] and b[1])
    assert rise == pytest.approx(100e-12)


# register port
@pytest.mark.parametrize("n, select", [(12, 0b00), (14, 0b01), (16, 0b10)])
def test_codes_then_ctrl_are_written(n, select):
    text = deck(n=n, band=6, fine=156)
    writes = rising_edges(text, "vreg_we")
    assert len(writes) == 1
    rises = loopdeck.ref_edges(10)
    codes_edge, ctrl_edge = rises[loopdeck.FIRST_WRITE_EDGE], rises[loopdeck.FIRST_WRITE_EDGE + 1]
    assert level_at(text, "vreg_we", codes_edge) == 1 and level_at(text, "vreg_we", ctrl_edge) == 1
    assert level_at(text, "vreg_we", ctrl_edge + 20e-9) == 0
    assert register_value(text, "reg_addr", 3, codes_edge) == 4
    assert register_value(text, "reg_wdata", 16, codes_edge) == 6 | 156 << 5
    assert register_value(text, "reg_addr", 3, ctrl_edge) == 0
    assert register_value(text, "reg_wdata", 16, ctrl_edge) == 0b11 | select << 2 | 4 << 8
    assert level_at(text, "vrst_n", rises[1]) == 0 and level_at(text, "vrst_n", rises[2]) == 1


def test_settle_count_is_written_to_ctrl():
    text = deck(settle_cycles=168)
    ctrl_edge = loopdeck.ref_edges(10)[loopdeck.FIRST_WRITE_EDGE + 1]
    assert register_value(text, "reg_wdata", 16, ctrl_edge) >> 8 == 21


def test_extra_writes_come_first():
    text = deck(extra_writes=[(3, 0x1234)])
    rises = loopdeck.ref_edges(10)
    assert register_value(text, "reg_addr", 3, rises[4]) == 3
    assert register_value(text, "reg_wdata", 16, rises[4]) == 0x1234
    assert register_value(text, "reg_addr", 3, rises[5]) == 4


# step markers
def test_sine_marker_starts_at_the_window():
    text = deck(t_window=1.5e-6, max_step_window=6.25e-12)
    marker = re.search(r"^vstep_marker step_marker 0 sin\(0 1 (\S+) (\S+)\)$", text, re.M)
    assert float(marker[1]) == pytest.approx(1 / (6 * 6.25e-12), rel=1e-5)
    assert float(marker[2]) == pytest.approx(1.5e-6)
    assert "if widest > 9.375e-12" in text


def test_breakpoint_marker_spacing():
    text = deck(t_window=1.5e-6, max_step_window=6.25e-12, step_marker="breakpoints")
    marker = re.search(r"^vstep_marker step_marker 0 pulse\(0 1 (\S+) (\S+) (\S+) (\S+) (\S+)\)$", text, re.M)
    assert [float(value) for value in marker.groups()] == pytest.approx([1.5e-6, 12.5e-12, 12.5e-12, 12.5e-12, 50e-12])


def test_no_marker_without_a_window():
    assert "step_marker" not in deck()
    assert "step_marker" not in deck(t_window=2e-6, max_step_window=6.25e-12)


def test_detector_marker_only_with_the_behavioural_top():
    assert "vdetector_marker" in deck(analog="behavioural")
    assert "vdetector_marker" not in deck(analog="transistor")


# options
@pytest.mark.parametrize("options", [
    {"analog": "spice"}, {"analog": "dividers"}, {"analog": {"dividers", "pll"}}, {"analog": 5}, {"n": 15}, {"band": 32}, {"band": -1}, {"fine": 256}, {"fine": 1.5}, {"fine": True},
    {"t_stop": 0}, {"t_stop": 100e-9}, {"t_window": 3e-6}, {"t_window": 1e-6, "max_step_window": 50e-12},
    {"ref_step_at": 100}, {"ref_step_at": -1}, {"ref_step_at": 4.0}, {"ref_step_at": 40, "ref_step_ps": 25000},
    {"ref_step_at": 40, "ref_step_ps": -9500}, {"vdd": -1.8}, {"step_marker": "ramp"},
    {"extra_writes": [(8, 1)]}, {"extra_writes": [(1, 0x10000)]},
    {"settle_cycles": 0}, {"settle_cycles": 24}, {"settle_cycles": 36}, {"settle_cycles": 512}, {"settle_cycles": 80.0},
])
def test_bad_options_are_rejected(options):
    with pytest.raises(DeckError):
        deck(**options)


def test_unknown_option_is_rejected():
    with pytest.raises(TypeError):
        deck(phase_error=300)


def test_write_loop_deck_writes_the_text(tmp_path):
    path = loopdeck.write_loop_deck(tmp_path / "loop.sp", **BASE)
    assert path.read_text() == deck()


# models and readers
def test_dco_defaults_match_the_verilog_a():
    text = (ROOT / "model" / "dco_behavioural.va").read_text()
    for name in ("f0", "cstep", "kfine"):
        value = float(re.search(rf"parameter real {name} = (\S+)", text)[1])
        assert value == pytest.approx(loopdeck.DCO_DEFAULTS[name])


def test_dco_frequency_known_answers():
    assert loopdeck.dco_frequency(0, 0) == pytest.approx(1.35e9)
    assert loopdeck.dco_frequency(6, 156) == pytest.approx(1.35e9 / (1 + 6 * 0.0922) * (1 - 156 * 5.1e-4))
    assert loopdeck.dco_frequency(6, 255) < loopdeck.dco_frequency(6, 0) < loopdeck.dco_frequency(5, 0)
    table = {"f_lo_3": 900e6, "f_hi_3": 800e6}
    assert loopdeck.dco_frequency(3, 51, **table) == pytest.approx(880e6)


def test_readers():
    data = {"state": np.array([0.0, 1.0, 2.9, 5.02]), "lock": np.array([0.0, 0.2, 0.7, 1.0]),
            "integrator": np.array([128.0, 128.5, 127.25, 0.0]), "fine": np.array([127.9, 128.0, 3.0, 255.0])}
    assert list(loopdeck.read_state(data)) == [0, 1, 3, 5]
    assert list(loopdeck.read_lock(data)) == [False, False, True, True]
    assert list(loopdeck.read_integrator(data)) == [128.0, 128.5, 127.25, 0.0]
    assert list(loopdeck.read_fine(data)) == [128, 128, 3, 255]
    with pytest.raises(KeyError):
        loopdeck.read_state({"time": np.zeros(2)})


# one-bit test of the co-simulation library's vector order, through vlnggen and ngspice
def bit_order_deck(library, wave, slot=10e-9):
    """XSPICE input j high alone in slot j, then the one-hot codes 0 to 53 with din[23] set."""
    codes = list(range(54))
    total = 24 + len(codes)
    lines = ["cosim bit order", f".model probe d_cosim (simulation=\"{library}\" delay=1e-10)",
             ".model to_digital adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)",
             ".model to_analog dac_bridge (out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)"]
    for index in range(24):
        bit = 23 - index
        levels = [int(slot_index == index) for slot_index in range(24)]
        levels += [1 if bit == 23 else (code >> bit & 1 if bit < 6 else 0) for code in codes]
        points = ["0 0"]
        for slot_index in range(1, total):
            if levels[slot_index] != levels[slot_index - 1]:
                start = slot_index * slot
                points.append(f"{start:.4e} {levels[slot_index - 1] * 1.8} {start + 1e-10:.4e} {levels[slot_index] * 1.8}")
        if levels[0]:
            points = ["0 1.8"] + points[1:]
        lines.append(f"vin{index} in{index} 0 pwl({' '.join(points)})")
    inputs = " ".join(f"in{index}" for index in range(24))
    digital = " ".join(f"d{index}" for index in range(24))
    lines += [f"abridge [{inputs}] [{digital}] to_digital",
              f"aprobe [{digital}] [{' '.join(f'q{index}' for index in range(54))}] probe",
              f"aback [{' '.join(f'q{index}' for index in range(54))}] [{' '.join(f'o{index}' for index in range(54))}] to_analog",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.1n {total * slot:.4e}", "linearize",
              f"wrdata {wave} " + " ".join(f"v(o{index})" for index in range(54)), ".endc", ".end"]
    return "\n".join(lines) + "\n", slot


def test_cosim_vector_order_bit_by_bit(tmp_path):
    library = loopdeck.build_cosim("cosim_bit_order", [ROOT / "tests" / "cases" / "cosim_bit_order.sv"], tmp_path)
    wave = tmp_path / "bits.txt"
    text, slot = bit_order_deck(library, wave)
    (tmp_path / "bits.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "bits.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = measure.read_wrdata(str(wave))

    def high_bits(index):
        row = np.searchsorted(data["time"], (index + 0.5) * slot)
        return [53 - xspice for xspice in range(54) if data[f"v(o{xspice})"][row] > 0.5]

    # XSPICE input j is din[23 - j]; output k is dout[53 - k]
    assert high_bits(0) == [0]
    for index in range(1, 24):
        assert high_bits(index) == [23 - index]
    for code in range(54):
        assert high_bits(24 + code) == [code]


# the Verilog-A oscillator through OpenVAF and ngspice
def oscillator_deck(osdi, wave, band, fine, parameters=""):
    lines = ["behavioural dco", "vdd vdd 0 1.8"]
    lines += [f"vb{bit} b{bit} 0 {1.8 * (band >> bit & 1):g}" for bit in range(5)]
    lines += [f"vd{bit} d{bit} 0 {1.8 * (fine >> bit & 1):g}" for bit in range(8)]
    lines += ["ndco vdd 0 b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 d7 outp outn dco",
              f".model dco dco_behavioural ({parameters})", ".control", f"pre_osdi {osdi}",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "tran 10p 300n 0 25p", f"wrdata {wave} v(outp) v(outn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("band, fine, parameters", [
    (6, 156, {}), (1, 254, {}), (3, 51, {"f_lo_3": 900e6, "f_hi_3": 800e6}), (6, 156, {"offset": 0.01}),
])
def test_oscillator_follows_its_tuning_law(tmp_path, band, fine, parameters):
    osdi = tmp_path / "dco.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "dco_behavioural.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    wave = tmp_path / "dco.txt"
    card = " ".join(f"{name}={value:g}" for name, value in parameters.items())
    (tmp_path / "dco.sp").write_text(oscillator_deck(osdi, wave, band, fine, card))
    subprocess.run(["ngspice", "-b", "dco.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = measure.read_wrdata(str(wave))
    measured = measure.window_frequency(data["time"], data["v(outp)"], 0.9, 20e-9, 300e-9)
    assert measured == pytest.approx(loopdeck.dco_frequency(band, fine, **parameters), rel=1e-5)
    assert np.allclose(data["v(outp)"] + data["v(outn)"], 1.8, atol=1e-6)
    assert data["v(outp)"].max() > 1.7 and data["v(outp)"].min() < 0.1


def test_pulse_reference_marker_covers_the_moved_edges():
    text = deck(reference="pulse")
    cards = dict(loopdeck.marker_pulses(0.0))
    for name, card in cards.items():
        assert f"{name} {name[1:]} 0 {card}" in text
    # each train's four corners are 4 ps apart, and the trains follow each other over 160 ps
    corners = []
    for card in loopdeck.marker_pulses(300e-12):
        delay, rise, fall, width, period = (float(value) for value in card[1][6:-1].split()[2:])
        assert period == pytest.approx(loopdeck.T_REF)
        corners += [delay, delay + rise, delay + rise + width, delay + rise + width + fall]
    steps = np.diff(sorted(corners))
    assert steps == pytest.approx(np.full(steps.size, 4e-12), abs=1e-18)
    # from the moved reference edge to 156 ps after it
    assert min(corners) == pytest.approx(loopdeck.FIRST_EDGE + 300e-12)
    assert max(corners) == pytest.approx(loopdeck.FIRST_EDGE + 300e-12 + 156e-12)
    assert "vdetector_marker detector_marker 0 pwl" not in text


# the logic started in lock
def test_closing_input_is_the_last_logic_input():
    assert loopdeck.logic_inputs(closing=True) == loopdeck.logic_inputs() + ["closing", "fast_ref", "fast_mon", "handover"]
    text = deck(closing=True, reference="pulse", control=False)
    line = re.search(r"^alogic \[(.*?)\]", text, re.M)
    assert line[1].split()[:4] == ["handover_d", "fast_mon_d", "fast_ref_d", "closing_d"]
    assert len(line[1].split()) == 28
    card = re.search(r"^vclosing closing 0 pulse\(0 \{vdd\} (\S+) ", text, re.M)
    assert float(card[1]) == pytest.approx(4e-6 - 50e-12)


def test_closing_pulse_rises_at_its_time_and_stays_high():
    words = loopdeck.closing_pulse(190e-9, "1.8")[6:-1].split()
    low, high, delay, rise = float(words[0]), float(words[1]), float(words[2]), float(words[3])
    assert (low, high) == (0.0, 1.8)
    assert delay + rise / 2 == pytest.approx(190e-9, abs=1e-15)
    assert float(words[5]) >= 1.0


def test_held_bias_drives_the_buffer_from_the_supply():
    text = deck(bias_held=True, closing=True, reference="pulse", control=False)
    assert re.search(r"^vbias_held bias_en_src 0 \{vdd\}$", text, re.M)
    assert re.search(r"^xdrv_bias_en bias_en_src 0 0 vdd_drv vdd_drv bias_en sky130_fd_sc_hd__buf_2$", text, re.M)
    outputs = re.search(r"^alogic_out .*\n\+ \[(.*?)\] logic_out$", text, re.M)[1].split()
    assert outputs[-1] == "bias_en_logic" and "bias_en_src" not in outputs
    assert re.search(r"^xload_bias_en bias_en_logic 0 0 vdd_drv vdd_drv \S+ sky130_fd_sc_hd__buf_2$", text, re.M)
    assert "vbias_held" not in deck()
    with pytest.raises(DeckError):
        deck(bias_held=True, drivers=False)


@pytest.mark.parametrize("n, select", [(12, 0b00), (14, 0b01), (16, 0b10)])
def test_ctrl_value_fields(n, select):
    assert loopdeck.ctrl_value(n) == 1 | 1 << 1 | select << 2 | 4 << 8
    assert loopdeck.ctrl_value(n, preset=False, settle_cycles=80) == 1 | select << 2 | 10 << 8


@pytest.mark.parametrize("band, fine, n", [(32, 100, 16), (5, 256, 16), (5, 151, 10), (-1, 151, 16)])
def test_locked_logic_refuses_bad_codes(tmp_path, band, fine, n):
    with pytest.raises(DeckError):
        loopdeck.build_locked(tmp_path, band, fine, n)


@pytest.mark.parametrize("n", [12, 14, 16])
def test_fast_clocks_end_low_before_the_handover_with_fmon_at_n_over_8(n):
    text = deck(closing=True, reference="pulse", control=False, n=n)
    periods = {}
    for name in ("fast_ref", "fast_mon"):
        line = re.search(rf"^b{name} {name} 0 v = time < (\S+) \? \{{vdd\}} \* \(0\.5 - 0\.5 \* cos\(2 \* pi \* time / (\S+)\)\) : 0$",
                         text, re.M)
        stop, periods[name] = float(line[1]), float(line[2])
        # whole periods, so the wave is low where it stops
        assert stop / periods[name] == pytest.approx(round(stop / periods[name]), abs=1e-6)
        assert stop < loopdeck.HANDOVER - loopdeck.FAST_REF
    assert periods["fast_ref"] == pytest.approx(loopdeck.FAST_REF)
    assert periods["fast_ref"] / periods["fast_mon"] == pytest.approx(n / 8)
    assert re.search(r"^vhandover handover 0 pulse\(0 \{vdd\} 1\.04950", text, re.M)


def test_locked_wrapper_reaches_and_holds_lock(tmp_path):
    sources = [ROOT / "tests" / "cases" / "locked_wrapper_tb.sv", loopdeck.LOCKED_WRAPPER]
    sources += [path for path in sorted((ROOT / "rtl").glob("*.sv")) if path.name != "hasten_ctrl_cosim.sv"]
    image = tmp_path / "locked.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "locked_wrapper_tb", "-o", str(image)] + [str(path) for path in sources],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    assert "FAIL" not in result.stdout and "PASS" in result.stdout
