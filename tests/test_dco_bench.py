import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dco_bench  # noqa: E402
import measure  # noqa: E402

ENV = {"header": "/kit/header.spice", "netlist": "/run/cells.spice", "folder": "/run", "vdd": 1.8}
COLUMNS = ["time", *dco_bench.COLUMNS.split()]

# bands of the extracted core (MHz): ss at code 0 and 255, ff at code 0
SS_FAST_END = {0: 927.7, 2: 783.3, 31: 247.9}
SS_SLOW_END = {0: 814.4, 31: 239.4}
FF_FAST_END = {0: 1482.0, 1: 1384.4, 15: 746.0, 31: 492.0}


def periods(plan, band, frequency_mhz):
    """Periods of a band at frequency_mhz before its window and in it, and time steps a period."""
    slow, fast = plan[band]
    start, end, stop = dco_bench.window(slow)
    assert stop > end > start > 0
    frequency = frequency_mhz * 1e6
    return start * frequency, (end - start) * frequency, 1 / (dco_bench.step(fast) * frequency)


def test_runs_hold_two_whole_periods_after_one_at_fifty_steps():
    ss = dco_bench.estimates(range(1, 16), 0, {0: {0: SS_FAST_END[0] * 1e6}})
    fast_end = {band: SS_FAST_END.get(band, 500.0) * 1e6 for band in range(32)}
    ss_slow = dco_bench.estimates(range(1, 32), 255, {0: fast_end, 255: {0: SS_SLOW_END[0] * 1e6}})
    ff = dco_bench.estimates(range(1, 16), 0, {0: {0: FF_FAST_END[0] * 1e6}})
    ff_late = dco_bench.estimates(range(16, 32), 0, {0: {band: FF_FAST_END[band] * 1e6 for band in (0, 15)}})
    for plan, band, frequency in ((ss, 2, SS_FAST_END[2]), (ss_slow, 31, SS_SLOW_END[31]), (ff, 1, FF_FAST_END[1]),
                                  (ff_late, 31, FF_FAST_END[31])):
        before, inside, steps = periods(plan, band, frequency)
        assert before >= 1.0 and inside >= 2.5 and 50 <= steps < 60
    # the window follows the ring: half the frequency, twice the time
    assert dco_bench.window(0.5e9)[1] == pytest.approx(2 * dco_bench.window(1e9)[1])
    assert dco_bench.step(1e9) == pytest.approx(20e-12)


def test_estimates_start_from_the_last_band_measured():
    late = dco_bench.estimates(range(16, 32), 0, {0: {0: 2e9, 3: 1.5e9, 15: 1e9}})
    assert late[16] == dco_bench.estimate(16, 15, 1e9)
    slow, fast = late[16]
    assert 0.85e9 < slow < 0.95e9 < 0.97e9 < fast < 1e9
    assert dco_bench.estimates([3], 0, {0: {0: 2e9}})[3] == dco_bench.estimate(3, 0, 2e9)
    slow_end = dco_bench.estimates([3], 255, {0: {0: 2e9, 3: 1.5e9}, 255: {0: 1.6e9}})
    assert slow_end[3] == pytest.approx((0.97 * 1.5e9 * 0.8, 1.5e9))
    with pytest.raises(dco_bench.BenchError, match="band 3 is not measured at code 0"):
        dco_bench.estimates([3], 255, {0: {0: 2e9}, 255: {0: 1.6e9}})
    with pytest.raises(dco_bench.BenchError, match="band 0 is not measured at code 255"):
        dco_bench.estimates([3], 255, {0: {0: 2e9, 3: 1.5e9}})
    with pytest.raises(dco_bench.BenchError, match="no band measured under band 0"):
        dco_bench.estimates(range(0, 16), 0, {0: {0: 2e9}})
    with pytest.raises(dco_bench.BenchError):
        dco_bench.estimate(32, 0, 1e9)
    with pytest.raises(dco_bench.BenchError):
        dco_bench.estimate(3, 0, 0.0)


def test_a_band_outside_its_estimates_fails():
    dco_bench.check_estimate(4, 255, 1e9, (0.9e9, 1.1e9))
    for frequency in (0.85e9, 1.2e9):
        with pytest.raises(dco_bench.BenchError, match="band 4 at code 255"):
            dco_bench.check_estimate(4, 255, frequency, (0.9e9, 1.1e9))


def band_file(path, band, fine, frequency, window=(1e-9, 4.5e-9), garble=False):
    """A waveform file as a band's run writes it, with a sine of frequency on the outputs."""
    t = np.arange(0, 5e-9, 5e-12)
    phase = 2 * np.pi * frequency * t + 0.3
    values = {"time": t, "v(outp)": 0.9 + 0.8 * np.sin(phase), "v(outn)": 0.9 - 0.8 * np.sin(phase),
              "v(vtune)": np.full(t.size, 0.6), "v(fine_in)": np.full(t.size, 1.8 if fine else 0.0),
              "v(window)": ((t >= window[0]) & (t <= window[1])).astype(float), "i(vdco)": np.full(t.size, -2e-3)}
    for bit in range(5):
        values[f"v(band_in{bit})"] = np.full(t.size, 1.8 if band >> bit & 1 else 0.0)
    lines = [" ".join(COLUMNS)] + [" ".join(f"{values[name][index]:.12e}" for name in COLUMNS) for index in range(t.size)]
    if garble:
        lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_band_frequency_known_answer(tmp_path):
    for frequency in (930e6, 1860e6):
        assert dco_bench.band_frequency(band_file(tmp_path / "w.txt", 5, 255, frequency), 5, 255, 1.8) == \
            pytest.approx(frequency, rel=2e-3)


def test_band_frequency_fails_on_a_wrong_missing_or_garbled_file(tmp_path):
    with pytest.raises(dco_bench.BenchError, match="not band 5 at code 0"):
        dco_bench.band_frequency(band_file(tmp_path / "w.txt", 5, 255, 930e6), 5, 0, 1.8)
    with pytest.raises(dco_bench.BenchError, match="not band 4 at code 255"):
        dco_bench.band_frequency(band_file(tmp_path / "w.txt", 5, 255, 930e6), 4, 255, 1.8)
    with pytest.raises(measure.MeasureError):
        dco_bench.band_frequency(str(tmp_path / "absent.txt"), 5, 255, 1.8)
    with pytest.raises(measure.MeasureError):
        dco_bench.band_frequency(band_file(tmp_path / "w.txt", 5, 255, 930e6, garble=True), 5, 255, 1.8)
    # under two periods in the window
    with pytest.raises(measure.MeasureError):
        dco_bench.band_frequency(band_file(tmp_path / "w.txt", 5, 255, 500e6), 5, 255, 1.8)


def test_code_alters_hold_the_codes_and_the_marker_spans_the_window():
    lines = dco_bench.code_alters(5, 255, 1.8)
    assert lines == ["alter @vband0[pwl] = [ 0 1.8 ]", "alter @vband1[pwl] = [ 0 0 ]",
                     "alter @vband2[pwl] = [ 0 1.8 ]", "alter @vband3[pwl] = [ 0 0 ]",
                     "alter @vband4[pwl] = [ 0 0 ]", "alter @vfine[pwl] = [ 0 1.8 ]"]
    assert dco_bench.window_marker(2e-9, 6e-9) == "let window = (time ge 2e-09) & (time le 6e-09)"


def netlist_with_a_plate(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dco_core vdd vss\nX1 ring0p xbank_ring0p_bot0 sky130_fd_pr__cap_mim_m3_1 l=2.45 w=2.45\n.ends\n")
    return dict(ENV, netlist=str(netlist))


def test_snapshot_deck_starts_the_ring_and_every_plate_and_reads_band_0(tmp_path):
    env = netlist_with_a_plate(tmp_path)
    text = dco_bench.snapshot_deck(env, 0, "/run/snap.raw", "/run/w0.txt")
    assert text.count(".ic v(xdco.xbank_ring") == 40 and ".ic v(xdco.xbank_ring3n_bot4)=0.9" in text
    assert ".ic v(xdco.ring0p)=1" in text
    assert "tran 1.2e-11 2.5e-08 2e-08 1.2e-11\n" in text and " uic" not in text
    assert "write /run/snap.raw" in text and f"wrdata /run/w0.txt {dco_bench.COLUMNS}" in text
    assert "let window = (time ge 2.01e-08) & (time le 2.49e-08)" in text
    assert "$ROOT" not in text and text.index(".include /kit/header.spice") < text.index(f".include {env['netlist']}")


def test_slow_fine_end_settles_at_its_own_step(tmp_path):
    env = netlist_with_a_plate(tmp_path)
    text = dco_bench.snapshot_deck(env, 255, "/run/snap.raw", "/run/w0.txt", dco_bench.step(1e9))
    assert "alter @vfine[pwl] = [ 0 1.8 ]" in text
    assert "tran 2e-11 2.5e-08 2e-08 2e-11\n" in text and " uic" not in text
    assert text.count(".ic v(xdco.xbank_ring") == 40


def test_bands_deck_runs_every_band_from_the_snapshot():
    snapshot = {"xdco.ring0p": 1.25, "xdco.xbank_ring0p.bot4": 0.93}
    waves = [f"/run/w{band}.txt" for band in range(1, 32)]
    plan = dco_bench.estimates(range(1, 32), 0, {0: {0: 1e9}})
    text = dco_bench.bands_deck(ENV, 255, snapshot, waves, plan)
    assert text.count(" uic\n") == 31 and text.count("let window = ") == 31
    assert "vwindow" not in text
    assert ".ic v(xdco.ring0p)=1.25" in text and ".ic v(xdco.xbank_ring0p.bot4)=0.93" in text
    # the starting .ic of the band 0 run is not repeated
    assert ".ic v(xdco.ring0n)=0.8" not in text
    assert text.count("wrdata /run/w31.txt") == 1
    slow, fast = plan[31]
    assert f"tran {dco_bench.step(fast):.4g} {dco_bench.window(slow)[2]:.6g} 0 {dco_bench.step(fast):.4g} uic" in text


def test_bench_outside_signoff_prints_no_figure(tmp_path):
    import os
    import subprocess

    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "dco_bench.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and " = " not in done.stdout
    assert "not run by signoff" in done.stderr
