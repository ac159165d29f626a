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


T = loop.T_REF


def test_reference_shift_puts_the_divided_clock_late():
    # divided clock 2 ns after the reference edge: the reference moves 1.7 ns later
    assert loop.reference_shift(770e-9, 772e-9, 300e-12) == pytest.approx(1.7e-9)
    # and 2 ns before it: the reference moves 2.3 ns earlier
    assert loop.reference_shift(770e-9, 768e-9, 300e-12) == pytest.approx(-2.3e-9)


def test_reference_shift_stays_within_half_a_period():
    for divided in np.linspace(760e-9, 780e-9, 41):
        shift = loop.reference_shift(770e-9, divided)
        assert -T / 2 <= shift < T / 2
        error = (divided - (770e-9 + shift)) % T
        assert error == pytest.approx(300e-12, abs=1e-15) or error == pytest.approx(300e-12 + T, abs=1e-15)


def test_divided_edge_near_extrapolates_the_period():
    edges = 3.1e-9 + 20.4e-9 * np.arange(30)
    assert loop.divided_edge_near(edges, 700e-9) == pytest.approx(3.1e-9 + 20.4e-9 * 34)
    assert loop.divided_edge_near(edges, 660e-9) == pytest.approx(3.1e-9 + 20.4e-9 * 32)


def test_divided_edge_near_needs_edges_and_a_sane_period():
    with pytest.raises(loop.BenchError):
        loop.divided_edge_near([1e-9, 21e-9], 100e-9)
    with pytest.raises(loop.BenchError):
        loop.divided_edge_near(10e-9 * np.arange(10), 200e-9)


def reference_level(t, shift):
    """The pulse reference at time t for a given total shift: high from each rise for half a period."""
    phase = (t - loop.loopdeck.FIRST_EDGE - shift) % T
    return phase < T / 2


@pytest.mark.parametrize("shift", [9.9e-9, 6e-9, 0.3e-9, 0.0, -0.3e-9, -6e-9, -10e-9])
def test_shift_plan_pauses_in_a_common_low_phase(shift):
    t_first = 770e-9
    plan = loop.shift_plan(t_first, shift)
    assert len(plan) == loop.SHIFT_PARTS
    assert plan[-1][1] == pytest.approx(shift)
    before = 0.0
    for pause, total in plan:
        assert pause < t_first + shift
        assert not reference_level(pause, before) and not reference_level(pause, total)
        # an edge is at least a source edge away from the pause
        for level_shift in (before, total):
            phase = (pause - loop.loopdeck.FIRST_EDGE - level_shift) % T
            assert T / 2 + loop.loopdeck.SOURCE_EDGE < phase < T - loop.loopdeck.SOURCE_EDGE
        before = total
    assert [pause for pause, _ in plan] == sorted(pause for pause, _ in plan)


def test_acquire_edge_from_the_state_trace():
    times = np.arange(0.0, 1e-6, 0.1e-9)
    state = np.where(times >= 120.2e-9, 1, 0)
    assert loop.acquire_edge(times, state, 32) == pytest.approx(770e-9)
    assert loop.acquire_edge(times, state, 40) == pytest.approx(930e-9)


def test_acquire_edge_fails_without_bias_settle_or_off_the_falling_edge():
    times = np.arange(0.0, 1e-6, 0.1e-9)
    with pytest.raises(loop.BenchError):
        loop.acquire_edge(times, np.zeros_like(times), 32)
    with pytest.raises(loop.BenchError):
        loop.acquire_edge(times, np.where(times >= 130e-9, 1, 0), 32)


def test_lock_window_held_and_dropped():
    times = np.arange(0.0, 4e-6, 1e-9)
    lock = times >= 2e-6
    start, end, held, t_lock = loop.lock_window(times, lock, 1e-6, times[-1])
    assert (start, held) == (pytest.approx(2e-6), True)
    assert end == pytest.approx(2e-6 + loop.WINDOW_CYCLES * T)
    dropped = lock & ~((times > 2.5e-6) & (times < 2.6e-6))
    assert loop.lock_window(times, dropped, 1e-6, times[-1])[2] is False


def test_lock_window_without_lock_or_cut_short():
    times = np.arange(0.0, 4e-6, 1e-9)
    start, end, held, t_lock = loop.lock_window(times, np.zeros_like(times, dtype=bool), 1e-6, times[-1])
    assert (held, t_lock) == (False, None)
    assert end - start == pytest.approx(loop.WINDOW_CYCLES * T)
    late = times >= 3.5e-6
    assert loop.lock_window(times, late, 1e-6, times[-1])[2] is False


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


def test_widest_step_inside_the_window():
    times = np.array([0.0, 1e-12, 3e-12, 4e-12, 10e-12, 11e-12])
    assert loop.widest_step(times, 0.0, 4e-12) == pytest.approx(2e-12)
    assert loop.widest_step(times, 3e-12, 11e-12) == pytest.approx(6e-12)
    with pytest.raises(loop.BenchError):
        loop.widest_step(times, 20e-12, 30e-12)


def test_pause_lines_are_not_failures():
    import ngshared

    assert not ngshared.fatal_line("stderr tran simulation interrupted")
    assert not ngshared.fatal_line("stdout doAnalyses: pause requested")
    assert ngshared.fatal_line("stderr Error: unknown subckt: x1 a b foo")
    assert ngshared.fatal_line("stderr Simulation interrupted due to error!")
    assert ngshared.fatal_line("stdout doAnalyses: TRAN:  Timestep too small; time = 1e-9")


def test_last_part_keeps_the_pause_in_a_low_phase():
    t_first = 770e-9
    pause, _ = loop.shift_plan(t_first, 4e-9)[-1]
    assert loop.last_part(t_first, pause, 2e-9, 4.1e-9) == pytest.approx(4.1e-9)
    # a corrected shift that puts an edge on the pause is refused, either way
    with pytest.raises(loop.BenchError):
        loop.last_part(t_first, pause, 2e-9, -7e-9)
    with pytest.raises(loop.BenchError):
        loop.last_part(t_first, pause, 2e-9, 9.5e-9)


# detector parameters on the behavioural top
DECK = "title\nxana vdd 0 ref\n+ fine0 fine1 clk_out hasten_analog_behavioural\n.end\n"


def test_behavioural_top_sets_the_detector():
    text = loop.behavioural_top(DECK, {"detector_offset": -0.8e-12, "detector_latency": 1.66e-9})
    assert "+ fine0 fine1 clk_out hasten_analog_behavioural detector_latency=1.66e-09 detector_offset=-8e-13\n" in text


def test_behavioural_top_needs_one_instance():
    with pytest.raises(loop.BenchError):
        loop.behavioural_top("title\nxana vdd 0 ref hasten_analog\n.end\n", {"detector_offset": 0.0})
    with pytest.raises(loop.BenchError):
        loop.behavioural_top(DECK + DECK, {"detector_offset": 0.0})
