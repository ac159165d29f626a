import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dco_post  # noqa: E402

VDD = 1.8
EDGE = 20e-12
COLUMNS = ["time", "v(outp)", "v(outn)", "v(vtune)", "v(band_in0)", "v(band_in1)", "v(band_in2)",
           "v(band_in3)", "v(band_in4)", "v(fine_in)", "v(window)", "i(vdco)"]


def known_table():
    """A band table with every setting distinct: fine code 255 is 10 % slower than code 0."""
    table = {}
    for band in range(32):
        fast = 1.3e9 / (1 + 0.095 * band)
        table[(band, 0)] = (fast, 5e-3 + band * 1e-5)
        table[(band, 255)] = (fast / 1.1, 4e-3 + band * 1e-5)
    return table


def trapezoid(start, stop, frequency, duty=0.5, phase=0.0):
    """Breakpoints of a 0/VDD clock with linear edges between start and stop."""
    period = 1 / frequency
    times, values = [start], [0.0]
    edge = start + phase * period
    while edge + period < stop:
        high = duty * period
        times += [edge, edge + EDGE, edge + high, edge + high + EDGE]
        values += [0.0, VDD, VDD, 0.0]
        edge += period
    times.append(stop)
    values.append(0.0)
    return np.array(times), np.array(values)


def write_wave(path, settings, periods=6.0, settle=0.3, duty=0.5, garble=False):
    """One waveform file as the bench writes it, one segment for each (band, fine, f, power)."""
    t, columns = 0.0, {name: ([], []) for name in COLUMNS[1:]}

    def hold(name, start, stop, level):
        columns[name][0].extend([start, stop])
        columns[name][1].extend([level, level])

    for band, fine, frequency, power in settings:
        length = periods / frequency
        stop = t + length
        times, values = trapezoid(t, stop, frequency, duty)
        columns["v(outp)"][0].extend(times)
        columns["v(outp)"][1].extend(values)
        columns["v(outn)"][0].extend(times)
        columns["v(outn)"][1].extend(VDD - values)
        for bit in range(5):
            hold(f"v(band_in{bit})", t + 1e-15, stop - 1e-15, VDD if band >> bit & 1 else 0.0)
        hold("v(fine_in)", t + 1e-15, stop - 1e-15, 1.8 if fine else 0.0)
        hold("v(vtune)", t + 1e-15, stop - 1e-15, 1.0)
        hold("i(vdco)", t + 1e-15, stop - 1e-15, -power / VDD)
        columns["v(window)"][0].extend([t + 1e-15, t + settle * length, t + settle * length + 1e-12,
                                        stop - 2e-12, stop - 1e-12])
        columns["v(window)"][1].extend([0.0, 0.0, 1.0, 1.0, 0.0])
        t = stop
    grid = np.unique(np.concatenate([np.array(times) for times, _ in columns.values()]))
    rows = [grid] + [np.interp(grid, np.array(times), np.array(values)) for times, values in columns.values()]
    text = " ".join(COLUMNS) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in zip(*rows)) + "\n"
    if garble:
        lines = text.split("\n")
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        text = "\n".join(lines)
    path.write_text(text)
    return str(path)


def bench_files(folder, table, **options):
    """Three files like the bench's: bands 0-7, 8-17 and 18-31, each at code 0 and back at 255."""
    paths = []
    for index, (first, last) in enumerate([(0, 8), (8, 18), (18, 32)]):
        order = [(band, 0) for band in range(first, last)] + [(band, 255) for band in reversed(range(first, last))]
        settings = [(band, fine, *table[(band, fine)]) for band, fine in order]
        paths.append(write_wave(Path(folder) / f"dco_wave{index + 1}.txt", settings, **options))
    return paths


# band table
def test_band_table_known_answer(tmp_path):
    table = known_table()
    measured = dco_post.band_table(bench_files(tmp_path, table), VDD)
    for key, (frequency, power) in table.items():
        assert measured[key][0] == pytest.approx(frequency, rel=1e-4)
        assert measured[key][1] == pytest.approx(power, rel=1e-3)


def test_duty_cycle_does_not_move_the_frequency(tmp_path):
    table = known_table()
    measured = dco_post.band_table(bench_files(tmp_path, table, duty=0.4), VDD)
    assert measured[(5, 0)][0] == pytest.approx(table[(5, 0)][0], rel=1e-4)
    assert measured[(5, 255)][0] == pytest.approx(table[(5, 255)][0], rel=1e-4)


def test_figures_known_answer(tmp_path):
    table = known_table()
    values = dco_post.figures(dco_post.band_table(bench_files(tmp_path, table), VDD))
    fast = [table[(band, 0)][0] for band in range(32)]
    slow = [table[(band, 255)][0] for band in range(32)]
    assert values["f_high_mhz"] == pytest.approx(1300.0, rel=1e-4)
    assert values["f_low_mhz"] == pytest.approx(1300.0 / (1 + 0.095 * 31) / 1.1, rel=1e-4)
    assert values["overlap_pct"] == pytest.approx(measure.band_overlap_pct(fast, slow, 600e6, 800e6), rel=1e-3)
    nearest = min(table, key=lambda key: abs(table[key][0] - 800e6))
    assert values["dco_power_mw"] == pytest.approx(table[nearest][1] * 1e3, rel=1e-3)


@pytest.mark.parametrize("below, above, expected_mw", [(790e6, 812e6, 6.0), (788e6, 810e6, 7.0)])
def test_power_taken_at_the_setting_nearest_800_mhz(below, above, expected_mw):
    table = {key: (frequency, 1e-3) for key, (frequency, _) in known_table().items()}
    table[(5, 255)] = (770e6, 1e-3)
    table[(6, 0)] = (above, 7e-3)
    table[(7, 0)] = (below, 6e-3)
    assert dco_post.figures(table)["dco_power_mw"] == pytest.approx(expected_mw)


# bad input
def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        dco_post.band_table(dco_post.wave_files(str(tmp_path)), VDD)


def test_garbled_file_fails(tmp_path):
    paths = bench_files(tmp_path, known_table())
    write_wave(Path(paths[1]), [(8, 0, 1e9, 5e-3)], garble=True)
    with pytest.raises(MeasureError):
        dco_post.band_table(paths, VDD)


def test_short_window_fails(tmp_path):
    with pytest.raises(MeasureError):
        dco_post.band_table(bench_files(tmp_path, known_table(), periods=2.0), VDD)


def test_missing_setting_fails(tmp_path):
    paths = bench_files(tmp_path, known_table())
    with pytest.raises(MeasureError):
        dco_post.band_table(paths[:2], VDD)


def test_script_prints_figures_or_nothing(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    script = [sys.executable, str(ROOT / "benches" / "dco_post.py")]
    failed = subprocess.run(script, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert failed.returncode != 0 and " = " not in failed.stdout
    bench_files(tmp_path, known_table())
    done = subprocess.run(script, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["f_low_mhz", "f_high_mhz", "overlap_pct", "dco_power_mw"]


def test_fine_drive_off_its_rail_fails(tmp_path):
    paths = bench_files(tmp_path, known_table())
    text = Path(paths[0]).read_text().splitlines()
    header = text[0].split()
    column = header.index("v(fine_in)")
    rows = []
    for line in text[1:]:
        values = line.split()
        values[column] = f"{0.9:.12e}"
        rows.append(" ".join(values))
    Path(paths[0]).write_text("\n".join([text[0]] + rows) + "\n")
    with pytest.raises(MeasureError):
        dco_post.band_table(paths, VDD)
