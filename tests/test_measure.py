import numpy as np
import pytest

import measure
from measure import MeasureError


def square(frequency, duration, step=1e-12, delay=0.0, vdd=1.8):
    t = np.arange(0.0, duration, step)
    phase = (t - delay) * frequency
    v = np.where(np.mod(phase, 1.0) < 0.5, vdd, 0.0)
    return t, v


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")
    return str(path)


# frequency
def test_window_frequency_known_answer():
    t, v = square(800e6, 20e-9)
    assert measure.window_frequency(t, v, 0.9, 0.0, 20e-9) == pytest.approx(800e6, rel=1e-3)


def test_window_frequency_uses_the_window_only():
    t1, v1 = square(400e6, 20e-9)
    t2, v2 = square(800e6, 20e-9)
    t = np.concatenate([t1, t2 + 20e-9])
    v = np.concatenate([v1, v2])
    assert measure.window_frequency(t, v, 0.9, 21e-9, 40e-9) == pytest.approx(800e6, rel=2e-3)
    assert measure.window_frequency(t, v, 0.9, 0.0, 19e-9) == pytest.approx(400e6, rel=2e-3)


def test_window_frequency_needs_edges():
    t, v = square(100e6, 20e-9)
    with pytest.raises(MeasureError):
        measure.window_frequency(t, v, 0.9, 0.0, 15e-9)


def test_crossings_edge_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 2.0, 0.0, 2.0])
    assert measure.crossings(t, v, 1.0, "rise") == pytest.approx([0.5, 2.5])
    assert measure.crossings(t, v, 1.0, "fall") == pytest.approx([1.5])
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 1.0, "both")


# time-interval error
def test_tie_known_answer():
    period = 1.25e-9
    edges = np.arange(100) * period
    edges[50] += 20e-12
    edges[70] -= 15e-12
    assert measure.tie_pp(edges, period) == pytest.approx(35e-12, abs=1e-15)


def test_tie_catches_frequency_error():
    period = 1.25e-9
    edges = np.arange(100) * period * 1.0002
    assert measure.tie_pp(edges, period) == pytest.approx(99 * period * 0.0002, rel=1e-6)


def test_tie_rejects_missing_edge():
    period = 1.25e-9
    edges = np.delete(np.arange(100) * period, 40)
    with pytest.raises(MeasureError):
        measure.tie_pp(edges, period)


# power
def test_power_known_answer_and_sign():
    t = np.linspace(0.0, 10e-9, 101)
    current = np.full_like(t, -5e-3)
    assert measure.average_power(t, current, 1.8, 0.0, 10e-9) == pytest.approx(9e-3, rel=1e-9)
    assert measure.average_power(t, -current, 1.8, 0.0, 10e-9) == pytest.approx(-9e-3, rel=1e-9)


def test_power_window():
    t = np.linspace(0.0, 20e-9, 201)
    current = np.where(t < 10e-9, -1e-3, -4e-3)
    assert measure.average_power(t, current, 1.8, 11e-9, 20e-9) == pytest.approx(7.2e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.average_power(t, current, 1.8, 30e-9, 40e-9)


# band overlap
def test_overlap_known_answer():
    # band 1 overlaps band 0 by 30 of 100 MHz; band 2 overlaps band 1 by 50 of 100 MHz
    fast = np.array([900e6, 830e6, 780e6])
    slow = np.array([800e6, 730e6, 680e6])
    assert measure.band_overlap_pct(fast, slow, 600e6, 800e6) == pytest.approx(30.0)


def test_overlap_worst_in_either_order():
    fast_a = np.array([900e6, 850e6, 760e6])
    slow_a = np.array([800e6, 750e6, 660e6])
    fast_b = np.array([900e6, 820e6, 770e6])
    slow_b = np.array([800e6, 720e6, 670e6])
    assert measure.band_overlap_pct(fast_a, slow_a, 600e6, 800e6) == pytest.approx(10.0)
    assert measure.band_overlap_pct(fast_b, slow_b, 600e6, 800e6) == pytest.approx(20.0)


def test_overlap_gap_is_negative():
    fast = np.array([900e6, 780e6])
    slow = np.array([800e6, 700e6])
    assert measure.band_overlap_pct(fast, slow, 600e6, 800e6) == pytest.approx(-25.0)


def test_overlap_ignores_bands_outside_the_range():
    fast = np.array([2000e6, 1500e6, 850e6, 800e6])
    slow = np.array([1800e6, 1400e6, 750e6, 700e6])
    assert measure.band_overlap_pct(fast, slow, 600e6, 800e6) == pytest.approx(50.0)


def test_overlap_counts_a_gap_at_the_range_edge():
    # band 0 lies above 800 MHz, but the gap between it and band 1 holds 800 MHz
    fast = np.array([900e6, 790e6, 740e6])
    slow = np.array([810e6, 700e6, 650e6])
    assert measure.band_overlap_pct(fast, slow, 600e6, 800e6) == pytest.approx(-20.0 / 90.0 * 100.0)


def test_overlap_rejects_swapped_ends():
    with pytest.raises(MeasureError):
        measure.band_overlap_pct([800e6, 700e6], [900e6, 800e6], 600e6, 800e6)


# wrdata files
def test_read_wrdata(tmp_path):
    path = write(tmp_path / "a.txt", ["time", "v(outp)"], [[0.0, 0.1], [1e-9, 1.7]])
    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(outp)"]
    assert data["v(outp)"][1] == pytest.approx(1.7)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(tmp_path / "none.txt"))


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "b.txt"
    path.write_text("time v(outp)\n0 0.1\n1e-9 nan-ish\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(path))


def test_read_wrdata_short_row(tmp_path):
    path = tmp_path / "c.txt"
    path.write_text("time v(outp)\n0 0.1\n1e-9\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(path))


def test_read_wrdata_without_time(tmp_path):
    path = write(tmp_path / "d.txt", ["v(outp)", "v(outn)"], [[0.0, 0.1], [1e-9, 1.7]])
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def sign_run(levels, period=20e-9, step=0.1e-9, vdd=1.8):
    """A sign that takes levels[k] from 2 ns after reference edge k on."""
    t = np.arange(0.0, period * len(levels), step)
    v = np.zeros_like(t)
    for k, level in enumerate(levels):
        v[t >= k * period + 2e-9] = level * vdd
    return {"time": t, "v(sign)": v}, period * np.arange(len(levels))


def test_edge_signs_read_each_edge_before_the_next():
    data, refs = sign_run([1, 0, 0, 1, 1])
    assert list(measure.edge_signs(data, 1.8, refs)) == [True, False, False, True]


def test_edge_signs_reject_a_sign_between_the_rails_or_too_few_edges():
    data, refs = sign_run([1, 0.5, 0, 1])
    with pytest.raises(MeasureError):
        measure.edge_signs(data, 1.8, refs)
    data, refs = sign_run([1, 0])
    with pytest.raises(MeasureError):
        measure.edge_signs(data, 1.8, refs[:1])
    with pytest.raises(MeasureError):
        measure.edge_signs(data, 1.8, np.append(refs, 1e-6))
