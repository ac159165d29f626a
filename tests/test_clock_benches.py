"""Known-answer checks of the counting and timing in the clock-path benches.

Each test runs a bench deck at tt with its device under test replaced or
changed in a known way, and checks the figures that the deck prints.
"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
BLOCKS = ["bbpd", "div2", "div678", "prescaler", "outbuf"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def header():
    """The models at tt, as signoff includes them."""
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", "corners/tt.spice",
             "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
             "rescap/res_typical__cap_typical__lin.spice"]
    lines += [f".include {COMBINED / name}" for name in files]
    lines += [".option seed=1 method=trap", ".temp 25"]
    return "\n".join(lines) + "\n"


def kit_cell(name):
    text = CELLS.read_text()
    start = text.index(f".subckt {name} ")
    return text[start:text.index(".ends", start) + len(".ends")] + "\n"


def run_bench(tmp_path, bench, deck_edits=(), block_edits=None):
    """Run benches/BENCH.sp with text replacements and return its figures and log."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, body = deck.split("\n", 1)
    for old, new in deck_edits:
        assert old in body, f"edit target not in {bench}.sp: {old}"
        body = body.replace(old, new)
    blocks = ""
    for block in BLOCKS:
        text = (ROOT / "circuits" / f"{block}.spice").read_text()
        for old, new in (block_edits or {}).get(block, []):
            assert old in text, f"edit target not in {block}.spice: {old}"
            text = text.replace(old, new)
        blocks += text + "\n"
    path = tmp_path / f"{bench}.sp"
    path.write_text(title + "\n" + header() + kit_cell("sky130_fd_sc_hd__buf_2") + blocks + body)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


def test_prescaler_bench_counts_a_divide_by_four(tmp_path):
    # fmon taken after the second stage: 16 edges a window where 8 belong
    edits = {"prescaler": [("XPO fmon fmb ", "XPO fmon c3 "), ("XNO fmon fmb ", "XNO fmon c3 ")]}
    figures, log = run_bench(tmp_path, "prescaler", block_edits=edits)
    assert figures["miscounts"] == pytest.approx(6 * 8)
    assert log.count("64 input edges 16 fmon edges") == 6


def test_prescaler_bench_fails_without_fmon(tmp_path):
    edits = [("xdut vdut 0 clk fmon prescaler", "rtie fmon 0 1k")]
    figures, log = run_bench(tmp_path, "prescaler", deck_edits=edits)
    assert figures["miscounts"] >= 6 * 8
    assert "failed" in log


def test_div_bench_flags_swapped_select(tmp_path):
    # with s0 and s1 crossed, /7 runs as /8 and /8 as /7; three periods are checked a case
    edits = [("xdiv678 vdut 0 q s0 s1 out div678", "xdiv678 vdut 0 q s1 s0 out div678"),
             ("foreach freq 300e6 800e6 1600e6", "foreach freq 800e6")]
    figures, log = run_bench(tmp_path, "div", deck_edits=edits)
    assert figures["div_errors"] == pytest.approx(6)
    assert "case /6 at 800e6 Hz: 0 wrong periods" in log


def test_div_bench_fails_without_clock(tmp_path):
    # the divider's clock pin held low, while the bench's source keeps running
    edits = [("xdiv2 vdut 0 clk q qb div2", "xdiv2 vdut 0 held q qb div2\nrheld held 0 1k"),
             ("foreach freq 300e6 800e6 1600e6", "foreach freq 800e6")]
    figures, log = run_bench(tmp_path, "div", deck_edits=edits)
    assert figures["div_errors"] >= 3 * 3
    assert "failed" in log


def test_bbpd_bench_flags_an_inverted_sign(tmp_path):
    # an inverter after the detector makes every sign wrong: 20 cycles at 10 ps or more
    inverter = ("xdut vdut 0 ref div signb bbpd\n"
                "xinvp sign signb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15\n"
                "xinvn sign signb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15")
    figures, _ = run_bench(tmp_path, "bbpd", deck_edits=[("xdut vdut 0 ref div sign bbpd", inverter)])
    assert figures["bbpd_errors"] == pytest.approx(20)
    assert figures["bbpd_window_ps"] > 5000


def test_outbuf_bench_known_waveform(tmp_path):
    # 100 ps rise and 50 ps fall, 525 ps from mid-rise to mid-fall in 1.25 ns
    source = "vknown clk_out 0 pulse(0 {vdd} 0.3n 100p 50p 0.45n 1.25n)"
    figures, _ = run_bench(tmp_path, "outbuf",
                           deck_edits=[("xdut vdut 0 inp inn clk_out outbuf", source)])
    assert figures["outbuf_duty_pct"] == pytest.approx(42.0, abs=0.2)
    assert figures["outbuf_edge_ps"] == pytest.approx(60.0, abs=1.0)
    assert abs(figures["outbuf_power_mw"]) < 1e-3
