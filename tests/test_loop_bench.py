import numpy as np
import pytest

import loop
import plot_lock
from measure import MeasureError


def test_choose_fine_known_answer():
    codes = [0, 64, 128, 192, 255]
    frequencies = [844e6, 826e6, 808e6, 792e6, 776e6]
    assert loop.choose_fine(codes, frequencies) == 160


def test_choose_fine_rejects_a_rising_curve():
    with pytest.raises(loop.BenchError):
        loop.choose_fine([0, 128, 255], [790e6, 805e6, 780e6])


def test_choose_fine_rejects_a_band_that_misses_the_target():
    with pytest.raises(loop.BenchError):
        loop.choose_fine([0, 128, 255], [790e6, 780e6, 770e6])


def test_choose_band_either_order():
    assert loop.choose_band([900e6, 810e6, 780e6]) == 1
    assert loop.choose_band([790e6, 815e6, 900e6]) == 0


def test_wrap_step_keeps_reference_cycles_long():
    assert loop.wrap_step(2.95e-9) == pytest.approx(2.95e-9)
    assert loop.wrap_step(-8e-9) == pytest.approx(12e-9)
    assert loop.wrap_step(19e-9) == pytest.approx(-1e-9)


def square(edges, duration, step=2e-12, width=5e-9):
    t = np.arange(0.0, duration, step)
    v = np.zeros_like(t)
    for edge in edges:
        v[(t >= edge) & (t < edge + width)] = 1.8
    return t, v


def test_phase_errors_sign_and_size():
    t, ref = square([10e-9, 30e-9], 50e-9)
    _, div = square([10.3e-9, 29.8e-9], 50e-9)
    data = {"time": t, "v(ref)": ref, "v(xana.div)": div}
    _, errors = plot_lock.phase_errors(data, 1.8)
    assert errors == pytest.approx([300e-12, -200e-12], abs=3e-12)


def test_phase_errors_need_edges():
    t, ref = square([10e-9], 50e-9)
    data = {"time": t, "v(ref)": ref, "v(xana.div)": np.zeros_like(t)}
    with pytest.raises(MeasureError):
        plot_lock.phase_errors(data, 1.8)
