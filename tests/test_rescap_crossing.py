import pytest

import rescap_crossing

DECK = """* bench title
.lib /somewhere/sky130.lib.spice tt
.param vdd=1.8
.include cells.spice
vsup vdd 0 {vdd}
.tran 1p 1n
.param vdd=1.8
"""


def test_rewrite_sets_the_process_rescap_and_last_supply():
    text = rescap_crossing.rewrite(DECK, "ss", "low", -40, 1.62)
    lines = text.splitlines()
    assert lines[0].startswith("* run at ss, 1.62 V, -40 C, res low, cap low")
    assert any(line.endswith("continuous/parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("rescap/res_low__cap_low.spice") for line in lines)
    assert not any("res_high" in line for line in lines)
    assert ".temp -40" in lines
    # the deck's own .lib before the cells is dropped, and its trailing supply is the new one
    assert not any(line.startswith(".lib") for line in lines)
    assert lines[-1] == ".param vdd=1.62"
    assert lines.index(".include cells.spice") > lines.index(".temp -40")


def test_rewrite_high_rescap_at_ff():
    text = rescap_crossing.rewrite(DECK, "ff", "high", 100, 1.98)
    assert "parameters_fet_ff.spice" in text
    assert "res_high__cap_high.spice" in text
    assert "res_low" not in text


def test_rewrite_needs_the_cells_include():
    with pytest.raises(ValueError):
        rescap_crossing.rewrite(DECK.replace(".include cells.spice", "* no cells"), "ss", "low", 27, 1.8)


def test_rewrite_needs_a_trailing_supply():
    deck = "\n".join(line for line in DECK.splitlines() if not line.startswith(".param vdd"))
    with pytest.raises(SystemExit):
        rescap_crossing.rewrite(deck, "ss", "low", 27, 1.8)


def test_missing_kit_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(rescap_crossing, "COMBINED", tmp_path / "nokit")
    with pytest.raises(SystemExit):
        rescap_crossing.header("ss", "low", 27, 1.8)


def test_figure_lines_keep_only_name_value_lines():
    log = "Circuit: bench\nf_high_mhz = 927.9\n  tau_ns =  1.28 \nwarning: x = y z\nnot a figure\n"
    assert rescap_crossing.figure_lines(log) == ["f_high_mhz = 927.9", "tau_ns =  1.28"]
    assert rescap_crossing.figure_lines("") == []


def command_args(tmp_path, script):
    import argparse

    out = tmp_path / "out"
    out.mkdir()
    (out / "cells.spice").write_text("* cells\n")
    bench = tmp_path / "bench.py"
    bench.write_text(script)
    return argparse.Namespace(out=out, command=str(bench), process="ff", rescap="high", temp=-40.0, vdd=1.89)


def test_rerun_command_gives_the_bench_its_rewritten_header(tmp_path):
    script = ("import os\n"
              "header = open(os.environ['SIGNOFF_HEADER']).read()\n"
              "assert 'res_high__cap_high.spice' in header and '.temp -40' in header\n"
              "assert os.path.isfile(os.environ['SIGNOFF_NETLIST'])\n"
              "print('note: not a figure')\n"
              "print('vdd_seen = ' + os.environ['SIGNOFF_VDD'])\n"
              "print('corner_is_ff = ' + str(int(os.environ['SIGNOFF_CORNER'] == 'ff')))\n")
    args = command_args(tmp_path, script)
    assert rescap_crossing.rerun_command(args) == ["vdd_seen = 1.89", "corner_is_ff = 1"]


def test_rerun_command_fails_on_a_failed_or_silent_bench(tmp_path):
    args = command_args(tmp_path, "import sys\nprint('x = 1')\nsys.exit(1)\n")
    with pytest.raises(SystemExit):
        rescap_crossing.rerun_command(args)
    silent = tmp_path / "silent"
    silent.mkdir()
    args = command_args(silent, "print('nothing here')\n")
    with pytest.raises(SystemExit):
        rescap_crossing.rerun_command(args)
