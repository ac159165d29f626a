import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dco_bench  # noqa: E402

ENV = {"header": "/kit/header.spice", "netlist": "/run/cells.spice", "folder": "/run", "vdd": 1.8}


def test_window_holds_two_whole_periods_at_the_slowest_corner():
    # ss band 0 at code 255 runs at about 830 MHz and band 31 at code 255 at 256 MHz (doc/dco.md)
    for band, slowest in ((0, 820e6), (31, 250e6)):
        start, end, stop = dco_bench.window(band)
        assert (end - start) * slowest >= 2.0
        assert stop > end > start > 0
    assert dco_bench.window(31)[1] > 3 * dco_bench.window(0)[1]


def test_step_by_band_group():
    assert [dco_bench.step(band) for band in (0, 7, 8, 17, 18, 31)] == [12e-12, 12e-12, 18e-12, 18e-12, 26e-12, 26e-12]
    with pytest.raises(dco_bench.BenchError):
        dco_bench.step(32)


def test_code_alters_hold_the_codes_and_mark_the_window():
    lines = dco_bench.code_alters(5, 255, 1.8, (2e-9, 6e-9))
    assert lines[:5] == ["alter @vband0[pwl] = [ 0 1.8 ]", "alter @vband1[pwl] = [ 0 0 ]",
                         "alter @vband2[pwl] = [ 0 1.8 ]", "alter @vband3[pwl] = [ 0 0 ]",
                         "alter @vband4[pwl] = [ 0 0 ]"]
    assert lines[5] == "alter @vfine[pwl] = [ 0 1.8 ]"
    assert lines[6] == "alter @vwindow[pwl] = [ 0 0 1.95e-09 0 2.05e-09 1 5.95e-09 1 6.05e-09 0 ]"
    assert dco_bench.code_alters(0, 0, 1.8)[-1] == "alter @vwindow[pwl] = [ 0 0 ]"


def test_snapshot_deck_starts_the_ring_and_every_plate(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dco_core vdd vss\nX1 ring0p xbank_ring0p_bot0 sky130_fd_pr__cap_mim_m3_1 l=2.45 w=2.45\n.ends\n")
    env = dict(ENV, netlist=str(netlist))
    text = dco_bench.snapshot_deck(env, 0, "/run/snap.raw")
    assert text.count(".ic v(xdco.xbank_ring") == 40 and ".ic v(xdco.xbank_ring3n_bot4)=0.9" in text
    assert ".ic v(xdco.ring0p)=1" in text
    assert "write /run/snap.raw" in text and " uic" not in text
    assert "$ROOT" not in text and text.index(".include /kit/header.spice") < text.index(f".include {netlist}")


def test_bands_deck_runs_every_band_from_the_snapshot():
    snapshot = {"xdco.ring0p": 1.25, "xdco.xbank_ring0p.bot4": 0.93}
    waves = [f"/run/w{band}.txt" for band in range(32)]
    text = dco_bench.bands_deck(ENV, 255, snapshot, waves)
    assert text.count(" uic\n") == 32
    assert ".ic v(xdco.ring0p)=1.25" in text and ".ic v(xdco.xbank_ring0p.bot4)=0.93" in text
    # the starting .ic of the band 0 run is not repeated
    assert ".ic v(xdco.ring0n)=0.8" not in text
    assert text.count("wrdata /run/w31.txt") == 1


def test_bench_outside_signoff_prints_no_figure(tmp_path):
    import os
    import subprocess

    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "dco_bench.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and " = " not in done.stdout
    assert "not run by signoff" in done.stderr
