from pathlib import Path

import numpy as np
import pytest

import band_table
import fit
import loop
import loop_figures
import measure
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


def test_visited_bands_read_the_bus_where_every_bit_is_clear():
    vdd = 1.8
    codes = [0, 16, 16, 8, 12, 13]
    data = {f"v(band{bit})": np.array([vdd * ((code >> bit) & 1) for code in codes]) for bit in range(5)}
    assert loop_figures.visited_bands(data, vdd) == [0, 8, 12, 13, 16]
    # a point caught mid-edge reads no band
    data["v(band2)"] = np.append(data["v(band2)"], 0.9)
    for bit in (0, 1, 3, 4):
        data[f"v(band{bit})"] = np.append(data[f"v(band{bit})"], vdd * ((13 >> bit) & 1))
    assert loop_figures.visited_bands(data, vdd) == [0, 8, 12, 13, 16]


def test_visited_bands_fail_where_no_point_is_clear_of_mid_supply():
    data = {f"v(band{bit})": np.full(4, 0.9) for bit in range(5)}
    with pytest.raises(MeasureError):
        loop_figures.visited_bands(data, 1.8)


def test_visited_bands_fail_without_the_bus():
    with pytest.raises(KeyError):
        loop_figures.visited_bands({"v(band0)": np.zeros(3)}, 1.8)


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
    start, end, held, t_lock = loop_figures.lock_window(times, lock, 1e-6, times[-1])
    assert (start, held) == (pytest.approx(2e-6), True)
    assert end == pytest.approx(2e-6 + loop_figures.WINDOW_CYCLES * T)
    dropped = lock & ~((times > 2.5e-6) & (times < 2.6e-6))
    assert loop_figures.lock_window(times, dropped, 1e-6, times[-1])[2] is False


def test_lock_window_without_lock_or_cut_short():
    times = np.arange(0.0, 4e-6, 1e-9)
    start, end, held, t_lock = loop_figures.lock_window(times, np.zeros_like(times, dtype=bool), 1e-6, times[-1])
    assert (held, t_lock) == (False, None)
    assert end - start == pytest.approx(loop_figures.WINDOW_CYCLES * T)
    late = times >= 3.5e-6
    assert loop_figures.lock_window(times, late, 1e-6, times[-1])[2] is False


# reference edges of the TIE window with lock high
def lock_run(lock_of_time, cycles=100):
    """A run with the reference rising every T from 10 ns and the lock output of lock_of_time."""
    times = np.arange(0.0, 10e-9 + cycles * T, 0.1e-9)
    phase = (times - 10e-9) % T
    ref = np.where((times >= 10e-9) & (phase < T / 2), 1.8, 0.0)
    return {"time": times, "v(ref)": ref, "lock": np.where(lock_of_time(times), 1.0, 0.0)}


# lock rises after the falling edge of cycle 20, as the sequencer moves it
T_LOCK = 10e-9 + 20.5 * T + 0.3e-9


def test_tie_cycles_counts_every_edge_with_lock_high():
    data = lock_run(lambda t: t >= T_LOCK)
    end = T_LOCK + loop_figures.WINDOW_CYCLES * T
    assert loop_figures.tie_cycles(data, 1.8, T_LOCK, end) == 60


def test_tie_cycles_leave_out_the_edges_where_lock_fell():
    # lock low from the falling edge of cycle 40 to that of cycle 45: five rising edges read it low
    low_from, low_to = 10e-9 + 40.5 * T + 0.3e-9, 10e-9 + 45.5 * T + 0.3e-9
    data = lock_run(lambda t: (t >= T_LOCK) & ~((t >= low_from) & (t < low_to)))
    end = T_LOCK + loop_figures.WINDOW_CYCLES * T
    assert loop_figures.tie_cycles(data, 1.8, T_LOCK, end) == 55


def test_tie_cycles_of_a_window_past_the_run_or_without_lock():
    data = lock_run(lambda t: t >= T_LOCK, cycles=50)
    assert loop_figures.tie_cycles(data, 1.8, T_LOCK, T_LOCK + loop_figures.WINDOW_CYCLES * T) == 29
    data = lock_run(lambda t: t < 0)
    assert loop_figures.tie_cycles(data, 1.8, T_LOCK, T_LOCK + loop_figures.WINDOW_CYCLES * T) == 0


def test_tie_cycles_fail_without_the_lock_trace():
    data = lock_run(lambda t: t >= T_LOCK)
    del data["lock"]
    with pytest.raises(MeasureError):
        loop_figures.tie_cycles(data, 1.8, T_LOCK, T_LOCK + loop_figures.WINDOW_CYCLES * T)
    data = lock_run(lambda t: t >= T_LOCK)
    data["lock"] = data["lock"][:-5]
    with pytest.raises(MeasureError):
        loop_figures.tie_cycles(data, 1.8, T_LOCK, T_LOCK + loop_figures.WINDOW_CYCLES * T)


# locked integrator
def test_locked_integrator_known_answer():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    integrator = np.array([10.0, 10.0, 12.0, 12.0, 12.0])
    # 10 over [0, 2), 12 over [2, 4]
    assert loop_figures.locked_integrator(times, integrator, 0.0, 4.0) == pytest.approx(11.0)
    assert loop_figures.locked_integrator(times, integrator, 1.0, 3.0) == pytest.approx(11.0)
    assert loop_figures.locked_integrator(times, integrator, 2.0, 4.0) == pytest.approx(12.0)


def test_locked_integrator_weights_time_not_points():
    # many points while it sits at 10, few at 14: the time average is 12
    times = np.concatenate([np.linspace(0, 1, 101), [1.5, 2.0]])
    integrator = np.concatenate([np.full(100, 10.0), [14.0, 14.0, 14.0]])
    assert loop_figures.locked_integrator(times, integrator, 0.0, 2.0) == pytest.approx(12.0, abs=1e-9)


def test_locked_integrator_rejects_bad_input():
    times = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        loop_figures.locked_integrator(times, np.array([1.0, 2.0]), 0.0, 2.0)
    with pytest.raises(MeasureError):
        loop_figures.locked_integrator(times, np.array([1.0, np.nan, 2.0]), 0.0, 2.0)
    with pytest.raises(MeasureError):
        loop_figures.locked_integrator(times, np.array([1.0, 1.0, 2.0]), 0.5, 3.0)
    with pytest.raises(MeasureError):
        loop_figures.locked_integrator(times, np.array([1.0, 1.0, 2.0]), 1.5, 1.0)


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
    _, errors = measure.phase_errors(data, 1.8)
    assert errors == pytest.approx([300e-12, -200e-12], abs=3e-12)


def test_phase_errors_need_edges():
    t, ref = square([10e-9], 50e-9)
    data = {"time": t, "v(ref)": ref, "v(xana.div)": np.zeros_like(t)}
    with pytest.raises(MeasureError):
        measure.phase_errors(data, 1.8)


def test_widest_step_inside_the_window():
    times = np.array([0.0, 1e-12, 3e-12, 4e-12, 10e-12, 11e-12])
    assert loop_figures.widest_step(times, 0.0, 4e-12) == pytest.approx(2e-12)
    assert loop_figures.widest_step(times, 3e-12, 11e-12) == pytest.approx(6e-12)
    with pytest.raises(MeasureError):
        loop_figures.widest_step(times, 20e-12, 30e-12)


def test_pause_lines_are_not_failures():
    import ngshared

    assert ngshared.fatal_lines(["stderr tran simulation interrupted"]) is None
    assert ngshared.fatal_lines(["stdout doAnalyses: pause requested"]) is None
    assert ngshared.fatal_lines(["stderr Error: unknown subckt: x1 a b foo"]) is not None
    assert ngshared.fatal_lines(["stderr Simulation interrupted due to error!"]) is not None
    assert ngshared.fatal_lines(["stdout doAnalyses: TRAN:  Timestep too small; time = 1e-9"]) is not None
    assert ngshared.fatal_lines(["stderr Warning: singular matrix:  check node xana.xdco.net_1",
                                 "stdout Note: Starting dynamic gmin stepping",
                                 "stdout Note: Dynamic gmin stepping completed"]) is not None
    assert ngshared.fatal_lines(["stderr Warning: singular matrix:  check node xana.xdco.net_1"]) is not None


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


# the step at the detector's reference input
def test_detector_reference_edge_follows_the_source_edge():
    edges = 10e-9 + 0.13e-9 + T * np.arange(40)
    assert loop_figures.detector_reference_edge(edges, 10e-9 + 5 * T) == pytest.approx(10.13e-9 + 5 * T)
    # an edge before the source's one is not its buffered edge
    with pytest.raises(MeasureError):
        loop_figures.detector_reference_edge(edges, 10.2e-9 + 5 * T)


def test_detector_reference_edge_missing_fails():
    with pytest.raises(MeasureError):
        loop_figures.detector_reference_edge(np.array([]), 100e-9)
    with pytest.raises(MeasureError):
        loop_figures.detector_reference_edge(np.array([50e-9]), 10e-9)


@pytest.mark.parametrize("delay", [0.13e-9, 0.21e-9])
def test_buffer_delay_known_answer(delay):
    edges = loop.loopdeck.FIRST_EDGE + delay + T * np.arange(40)
    assert loop.buffer_delay(edges, 700.5e-9) == pytest.approx(delay)


def test_buffer_delay_needs_the_buffered_edge():
    edges = loop.loopdeck.FIRST_EDGE + 0.13e-9 + T * np.arange(20)
    with pytest.raises(MeasureError):
        loop.buffer_delay(edges, 700.5e-9)


@pytest.mark.parametrize("delay", [0.13e-9, 0.21e-9])
def test_shift_against_the_detector_edge_gives_300_ps_there(delay):
    t_first = 770e-9
    divided = 775.4e-9
    shift = loop.reference_shift(t_first + delay, divided)
    error = divided - (t_first + shift + delay)
    assert error == pytest.approx(300e-12, abs=1e-15)
    # set against the source edge, the detector would see the buffer's delay less
    short = divided - (t_first + loop.reference_shift(t_first, divided) + delay)
    assert short == pytest.approx(300e-12 - delay, abs=1e-15)


def test_placed_step_within_10_ps_either_way():
    assert loop_figures.placed_step(309e-12) == pytest.approx(309e-12)
    assert loop_figures.placed_step(291e-12) == pytest.approx(291e-12)
    for error in (311e-12, 289e-12, 170e-12, -300e-12, 600e-12, float("nan")):
        with pytest.raises(MeasureError):
            loop_figures.placed_step(error)


def test_start_error_read_at_the_detector():
    # source edge at 770 ns, buffered edge 130 ps later, divided clock 300 ps after that
    t, ref = square([750.13e-9, 770.13e-9, 790.13e-9], 800e-9, step=1e-12)
    _, div = square([750.43e-9, 770.43e-9, 790.43e-9], 800e-9, step=1e-12)
    data = {"time": t, "v(ref)": ref, "v(xana.div)": div}
    edges = loop.measure.crossings(t, ref, 0.9, "rise")
    t_detector = loop_figures.detector_reference_edge(edges, 770e-9)
    assert loop_figures.placed_step(loop_figures.phase_error(data, 1.8, t_detector)) == pytest.approx(300e-12, abs=2e-12)
    # the divided clock early by as much is refused, not read as its size
    _, early = square([749.83e-9, 769.83e-9, 789.83e-9], 800e-9, step=1e-12)
    with pytest.raises(MeasureError):
        loop_figures.placed_step(loop_figures.phase_error({**data, "v(xana.div)": early}, 1.8, t_detector))


# band table runs from the settled band 0 state
def test_table_runs_group_one_band_and_time_its_windows():
    runs = band_table.table_runs([(0, 128), (6, 0), (6, 64), (6, 255)])
    assert [band for band, _, _ in runs] == [0, 6]
    (fine, start, end, group), = runs[0][1]
    assert (fine, start, group) == (128, pytest.approx(band_table.TABLE_START_PERIODS * band_table.slow_period(0)), 4)
    assert end - start == pytest.approx(band_table.TABLE_WINDOW_PERIODS * band_table.slow_period(0))
    slots = runs[1][1]
    assert [(fine, group) for fine, _, _, group in slots] == [(0, 4), (64, 4), (255, 4)]
    # a fine code other than the starting state's waits for the DAC, as does each further code
    assert slots[0][1] == pytest.approx(band_table.TABLE_FINE_SETTLE)
    assert slots[1][1] - slots[0][2] == pytest.approx(band_table.TABLE_FINE_SETTLE)
    assert runs[1][2] == pytest.approx(slots[-1][2])
    assert slots[0][2] - slots[0][1] == pytest.approx(band_table.TABLE_FINE_WINDOW_PERIODS * band_table.slow_period(6))


def test_table_runs_keep_a_band_that_returns_apart():
    assert [band for band, _, _ in band_table.table_runs([(3, 128), (4, 128), (3, 128)])] == [3, 4, 3]


def test_table_parts_split_at_run_boundaries_in_order():
    settings = [(band, 128) for band in range(32)] + [(6, code) for code in band_table.FINE_POINTS]
    parts = band_table.table_parts(settings, 4)
    assert len(parts) == 4
    assert [setting for part in parts for setting in part] == settings
    # the fine codes of band 6 form one run, so they stay in one part
    assert sum((6, 0) in part for part in parts) == 1
    assert parts[-1][-len(band_table.FINE_POINTS):] == [(6, code) for code in band_table.FINE_POINTS]
    # parts of nearly equal simulated time: none more than twice another
    times = [sum(t_stop for _, _, t_stop in band_table.table_runs(part)) for part in parts]
    assert max(times) < 2 * min(times)


def test_table_parts_never_split_a_run_and_take_no_more_parts_than_runs():
    fine_run = [(6, code) for code in band_table.FINE_POINTS]
    assert band_table.table_parts(fine_run, 4) == [fine_run]
    assert band_table.table_parts([(3, 128), (4, 128)], 8) == [[(3, 128)], [(4, 128)]]
    assert band_table.table_parts([(3, 128), (4, 128)], 1) == [[(3, 128), (4, 128)]]


def test_table_parts_refuse_no_job_or_no_setting():
    with pytest.raises(band_table.BandTableError):
        band_table.table_parts([(3, 128)], 0)
    with pytest.raises(band_table.BandTableError):
        band_table.table_parts([], 4)


def test_slow_period_lies_above_the_bands():
    # band 0 at ss runs at about 900 MHz and band 31 at about 270 MHz (doc/dco.md)
    assert 1 / band_table.slow_period(0) < 900e6
    assert 1 / band_table.slow_period(31) < 270e6
    assert band_table.slow_period(31) > band_table.slow_period(30) > band_table.slow_period(0)


def test_code_pwl_steps_each_bit():
    lines = band_table.code_pwl("fine", 2, [(0.0, 1), (10e-9, 2), (20e-9, 2)], 1.8)
    assert lines[0] == "alter @vfine0[pwl] = [ 0 1.8 9.95e-09 1.8 1.005e-08 0 ]"
    assert lines[1] == "alter @vfine1[pwl] = [ 0 0 9.95e-09 0 1.005e-08 1.8 ]"


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(np.asarray([value for row in rows for value in row], dtype="<f8").tobytes())


def test_read_last_point_keeps_node_voltages(tmp_path):
    names = [("time", "time"), ("v(xana.xdco.ring0p)", "voltage"), ("xana.vtune", "voltage"),
             ("v(m.xana.xm1.msky130_fd_pr__nfet_01v8#body)", "voltage"), ("i(vdd)", "current")]
    path = tmp_path / "snap.raw"
    write_raw(path, names, [[1e-9, 0.2, 0.7, 0.0, -1e-3], [2e-9, 1.3, 0.9, 0.1, -2e-3]])
    assert loop.spicerun.read_last_point(path) == {"xana.xdco.ring0p": 1.3, "xana.vtune": 0.9}


def test_read_last_point_fails_on_a_short_or_foreign_file(tmp_path):
    names = [("time", "time"), ("v(a)", "voltage")]
    path = tmp_path / "short.raw"
    write_raw(path, names, [[1e-9, 0.2], [2e-9]], points=2)
    with pytest.raises(loop.SimulationError):
        loop.spicerun.read_last_point(path)
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nValues:\n0 1\n")
    with pytest.raises(loop.SimulationError):
        loop.spicerun.read_last_point(text)


# progress lines
class FakeSpice:
    def __init__(self, now, state, lock, fine):
        self.values = {"time": now, "v(rec_lock)": lock}
        self.values.update({f"v(rec_state{bit})": state >> bit & 1 for bit in range(3)})
        self.values.update({f"v(rec_fine{bit})": fine >> bit & 1 for bit in range(8)})

    def last(self, name):
        return float(self.values[name])


def test_progress_reports_time_state_and_fine_every_interval(tmp_path):
    env = {"folder": str(tmp_path)}
    progress = loop.Progress(env, "loop", 6e-6, interval=0.2e-6)
    progress.spice = FakeSpice(0.05e-6, 1, 0, 131)
    progress("tran: 1.0%")
    progress.spice = FakeSpice(0.15e-6, 3, 0, 131)
    progress("tran: 2.5%")
    progress.spice = FakeSpice(1.25e-6, 5, 1, 130)
    progress("tran: 20.8%")
    progress("--ready--")
    lines = (tmp_path / loop.PROGRESS_FILE).read_text().splitlines()
    assert len(lines) == 2
    assert "loop: 0.050 of 6.000 us simulated, BIAS_SETTLE, lock 0, fine 131" in lines[0]
    assert "loop: 1.250 of 6.000 us simulated, LOCK, lock 1, fine 130" in lines[1]


def test_progress_fails_on_a_missing_vector(tmp_path):
    progress = loop.Progress({"folder": str(tmp_path)}, "loop", 6e-6)

    class Empty:
        def last(self, name):
            raise loop.SimulationError(f"ngspice has no real vector {name}")

    progress.spice = Empty()
    with pytest.raises(loop.SimulationError):
        progress("tran: 1.0%")


def alternating_clock(periods, start=0.0, step=1e-12):
    """A clock whose periods follow the given list, over and over."""
    edges = [start]
    while edges[-1] < 60e-9:
        edges.append(edges[-1] + periods[(len(edges) - 1) % len(periods)])
    return square(edges, 60e-9, step=step, width=min(periods) / 2)


def test_paired_frequency_known_answer_and_whole_pairs():
    # periods alternate 1.20 and 1.30 ns: a pair is 2.5 ns, 800 MHz
    t, v = alternating_clock([1.2e-9, 1.3e-9])
    assert band_table.paired_frequency(t, v, 0.9, 0.0, 9e-9) == pytest.approx(800e6, rel=1e-3)
    # a window of three periods would read 1/1.233 ns; it is cut to the first pair
    assert band_table.paired_frequency(t, v, 0.9, 0.0, 3.75e-9) == pytest.approx(800e6, rel=1e-3)


def test_paired_frequency_in_fours():
    # four periods of 1.2, 1.3, 1.2, 1.5 ns: 5.2 ns for four
    t, v = alternating_clock([1.2e-9, 1.3e-9, 1.2e-9, 1.5e-9])
    assert band_table.paired_frequency(t, v, 0.9, 0.0, 11e-9, group=4) == pytest.approx(4 / 5.2e-9, rel=1e-3)
    assert band_table.paired_frequency(t, v, 0.9, 0.0, 11e-9, group=2) != pytest.approx(4 / 5.2e-9, rel=1e-3)


def test_paired_frequency_needs_whole_groups():
    t, v = alternating_clock([1.2e-9, 1.3e-9])
    with pytest.raises(MeasureError):
        band_table.paired_frequency(t, v, 0.9, 0.0, 2.4e-9)
    with pytest.raises(MeasureError):
        band_table.paired_frequency(t, v, 0.9, 0.0, 4.9e-9, group=4)


def lagged_edges(codes_hz, steps, lags, stop=fit.LAG_STOP, dt=1e-12, drift=0.0):
    """Rising edges of an oscillator whose frequency follows each step with its own first-order lag,
    and moves by drift (Hz a second) between the two steps."""
    t = np.arange(0.0, stop, dt)
    frequency = np.full(t.size, codes_hz[0])
    for step, lag, before, after in zip(steps, lags, codes_hz, codes_hz[1:]):
        later = t >= step
        frequency[later] += (after - before) * (1 - np.exp(-(t[later] - step) / lag))
    between = (t >= steps[0]) & (t < steps[1])
    frequency[between] += drift * (t[between] - steps[0])
    phase = np.concatenate([[0.3], 0.3 + np.cumsum(frequency[1:] * dt)])
    whole = np.floor(phase)
    cross = np.flatnonzero(np.diff(whole) > 0)
    return t[cross] + (whole[cross + 1] - phase[cross]) / (phase[cross + 1] - phase[cross]) * dt


@pytest.mark.parametrize("codes_hz", [(1.30e9, 1.33e9, 1.30e9), (1.33e9, 1.30e9, 1.33e9)])
def test_step_lags_known_answer_in_either_direction(codes_hz):
    # unequal lags, so a swapped pair or a lag read from the wrong window shows
    edges = lagged_edges(codes_hz, fit.LAG_STEPS, (1.0e-9, 2.0e-9))
    lags = fit.step_lags(edges)
    assert lags[0] == pytest.approx(1.0e-9, abs=0.03e-9)
    assert lags[1] == pytest.approx(2.0e-9, abs=0.03e-9)


def test_step_lags_of_a_pure_delay():
    # a frequency step 0.7 ns late and with no lag leaves 0.7 ns of phase behind
    edges = lagged_edges((1.30e9, 1.33e9, 1.30e9), [step + 0.7e-9 for step in fit.LAG_STEPS], (1e-13, 1e-13))
    assert fit.step_lags(edges) == pytest.approx([0.7e-9, 0.7e-9], abs=0.02e-9)


def test_step_lags_reject_an_unsettled_window_and_drift():
    # a lag of 8 ns has not settled 15 ns after the step, and its estimate lies past the bound
    with pytest.raises(fit.FitError, match="lies outside"):
        fit.step_lags(lagged_edges((1.30e9, 1.33e9, 1.30e9), fit.LAG_STEPS, (8e-9, 1e-9)))
    # a slow tail: the frequency still climbs 0.6 MHz a ns after the first step
    with pytest.raises(fit.FitError, match="lies outside|leaves its line"):
        fit.step_lags(lagged_edges((1.30e9, 1.33e9, 1.30e9), fit.LAG_STEPS, (1e-9, 1e-9), drift=0.6e15))
    # a missing edge puts a whole cycle into one window's line
    edges = lagged_edges((1.30e9, 1.33e9, 1.30e9), fit.LAG_STEPS, (1e-9, 1e-9))
    with pytest.raises(fit.FitError, match="leaves its line"):
        fit.step_lags(np.delete(edges, np.flatnonzero(edges > 30e-9)[0]))
    # the held code back at a different frequency
    with pytest.raises(fit.FitError, match="moved"):
        fit.step_lags(lagged_edges((1.30e9, 1.33e9, 1.31e9), fit.LAG_STEPS, (1e-9, 1e-9)))


def test_step_lags_reject_a_step_that_does_not_move_or_a_short_run():
    with pytest.raises(fit.FitError, match="moved the frequency"):
        fit.step_lags(lagged_edges((1.30e9, 1.30e9, 1.30e9), fit.LAG_STEPS, (1e-9, 1e-9)))
    edges = lagged_edges((1.30e9, 1.33e9, 1.30e9), fit.LAG_STEPS, (1e-9, 1e-9))
    with pytest.raises(fit.FitError, match="edges between"):
        fit.step_lags(edges[edges < 40e-9])
    with pytest.raises(fit.FitError):
        fit.step_lags([])


def test_lag_windows_leave_the_settling_out():
    windows = fit.lag_windows()
    assert windows[0][1] < fit.LAG_STEPS[0] < fit.LAG_STEPS[0] + fit.LAG_SETTLE == windows[1][0]
    assert windows[-1][1] == fit.LAG_STOP
    with pytest.raises(fit.FitError):
        fit.lag_windows(steps=(10e-9, 20e-9))


def test_lag_deck_steps_the_fine_code_from_the_settled_band_0_state():
    env = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice", "root": "/r"}
    text = fit.lag_deck(env, {"xana.xdco.ring0p": 1.0, "xana.vtune": 0.61}, "lag.txt")
    assert ".ic v(xana.vtune)=0.61" in text and ".ic v(xana.xdco.ring0p)=1" in text
    # fine 128 -> 64 at 10 ns -> 128 at 38 ns: bits 6 and 7 move, each at both steps
    assert "alter @vfine7[pwl] = [ 0 1.8 9.95e-09 1.8 1.005e-08 0 3.795e-08 0 3.805e-08 1.8 ]" in text
    assert "alter @vfine6[pwl] = [ 0 0 9.95e-09 0 1.005e-08 1.8 3.795e-08 1.8 3.805e-08 0 ]" in text
    assert "alter @vfine0[pwl] = [ 0 0 ]" in text
    assert all(f"alter @vband{bit}[pwl] = [ 0 0 ]" in text for bit in range(5))
    assert f"tran {band_table.TABLE_STEP:.4g} {fit.LAG_STOP:.6g} 0 {band_table.TABLE_STEP:.4g} uic" in text
    assert "wrdata lag.txt v(clk_out)" in text


def stub_table_run(frequency_of):
    """A stand-in for spicerun.run on table decks: each wrdata file gets a sine whose frequency is
    frequency_of(band, fine) for the band and fine codes named in the comment above its transient,
    each code from its window's start (table_runs) to the next's, over the transient's whole span."""
    def run(deck, log, timeout_s):
        settings, t_stop = None, None
        for line in open(deck):
            words = line.split()
            if line.startswith("* band "):
                band = int(words[2].rstrip(","))
                settings = [(band, int(code)) for code in words[4:]]
            elif words[:1] == ["tran"]:
                t_stop = float(words[2])
            elif words[:1] == ["wrdata"]:
                t = np.arange(0.0, t_stop + 1e-12, 2e-12)
                (_, slots, _), = band_table.table_runs(settings)
                starts = [start for _, start, _, _ in slots]
                frequency = np.array([frequency_of(*settings[max(0, np.searchsorted(starts, time, "right") - 1)])
                                      for time in t])
                phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * np.diff(t))])
                v = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
                np.savetxt(words[1], np.column_stack([t, v]), header="time v(clk_out)", comments="")
        open(log, "w").close()
        return 1.0
    return run


@pytest.fixture
def table_env(tmp_path, monkeypatch):
    """A run folder whose table decks the stub runs, from an empty band 0 snapshot."""
    monkeypatch.setattr(band_table, "table_snapshot", lambda env, tag: {})
    return {"folder": str(tmp_path), "vdd": 1.8, "header": "h.spice", "netlist": "n.spice", "root": str(tmp_path)}


@pytest.mark.parametrize("descending", [False, True])
def test_table_frequencies_keep_the_settings_order_across_parts(table_env, monkeypatch, descending):
    # every band its own frequency, so a part or run read back in the wrong place shows
    frequency_of = lambda band, fine: 1.2e9 - 20e6 * band  # noqa: E731
    monkeypatch.setattr(loop.spicerun, "run", stub_table_run(frequency_of))
    bands = list(range(12))[::-1] if descending else list(range(12))
    frequencies = band_table.table_frequencies(table_env, [(band, 128) for band in bands], "order", jobs=4)
    assert len(list(Path(table_env["folder"]).glob("order_part*.sp"))) == 4
    assert frequencies == pytest.approx([frequency_of(band, 128) for band in bands], rel=1e-4)


@pytest.mark.parametrize("codes", [band_table.FINE_POINTS, band_table.FINE_POINTS[::-1]])
def test_table_frequencies_keep_the_fine_codes_order_in_one_run(table_env, monkeypatch, codes):
    # the fine codes of one band share a transient, each read in its own window
    frequency_of = lambda band, fine: 900e6 - 1e6 * fine  # noqa: E731
    monkeypatch.setattr(loop.spicerun, "run", stub_table_run(frequency_of))
    frequencies = band_table.table_frequencies(table_env, [(6, code) for code in codes], "fine", jobs=4)
    assert frequencies == pytest.approx([frequency_of(6, code) for code in codes], rel=1e-3)


def test_table_frequencies_fail_on_a_missing_waveform(table_env, monkeypatch):
    def run(deck, log, timeout_s):
        open(log, "w").close()
        return 1.0
    monkeypatch.setattr(loop.spicerun, "run", run)
    with pytest.raises(MeasureError):
        band_table.table_frequencies(table_env, [(band, 128) for band in range(4)], "missing", jobs=2)


def test_cpu_time_splits_this_process_from_its_children():
    import subprocess
    import sys
    import time

    own, children = loop.own_cpu_seconds(), loop.spicerun.children_cpu_seconds()
    # a child that spins for 0.4 s counts as a child only
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\n"
                    "while time.process_time() < end: pass"], check=True)
    assert loop.spicerun.children_cpu_seconds() - children > 0.3
    assert loop.own_cpu_seconds() - own < 0.2
    # spinning here for 0.4 s counts as this process's own
    own, children = loop.own_cpu_seconds(), loop.spicerun.children_cpu_seconds()
    end = time.process_time() + 0.4
    while time.process_time() < end:
        pass
    assert loop.own_cpu_seconds() - own > 0.3
    assert loop.spicerun.children_cpu_seconds() - children == pytest.approx(0.0, abs=1e-3)
    assert loop.cpu_seconds() == pytest.approx(loop.own_cpu_seconds() + loop.spicerun.children_cpu_seconds(), abs=0.05)


# the run started in lock
def in_lock_data(errors, early, sides, drop=None, stop=260e-9):
    """A run closed at the reference edge at 10 ns + 20 ns k for k = 0..: divided edges errors[k] after
    them, 16 output edges a divided period, the detector's sign high (early) from 2 ns after edge k
    where early[k], and fine minus integrator sides[k] from the next falling edge."""
    refs = 10e-9 + T * np.arange(len(errors))
    divided = refs + np.asarray(errors)
    output = [start + (end - start) * index / 16 for start, end in zip(divided[:-1], divided[1:]) for index in range(16)]
    if drop is not None:
        del output[drop]
    t, ref = square(refs, stop)
    _, div = square(divided, stop)
    _, clock = square(output, stop, width=0.5e-9)
    sign = np.zeros_like(t)
    integrator = np.full_like(t, 150.0)
    fine = np.full_like(t, 150.0)
    for edge, is_early, side in zip(refs, early, sides):
        sign[t >= edge + 2e-9] = 1.8 if is_early else 0.0
        fine[t >= edge + T / 2] = 150.0 + side
    return {"time": t, "v(ref)": ref, "v(xana.div)": div, "v(clk_out)": clock, "v(sign)": sign, "fine": fine,
            "integrator": integrator}


ERRORS = [30e-12, 25e-12, -30e-12, -20e-12, 5e-12, 40e-12, -40e-12, 15e-12, -15e-12, 30e-12, -30e-12, 20e-12]
EARLY = [error < 0 for error in ERRORS]
# the logic sets floor(I) + 1 after an early sign and floor(I) after a late one
SIDES = [1.0 if early else 0.0 for early in EARLY]


def test_first_cycles_counts_signs_and_corrections():
    first = loop.first_cycles(in_lock_data(ERRORS, EARLY, SIDES), 1.8, 10e-9, 0.0)
    assert first["counts"] == [16] * 10
    assert (first["count_errors"], first["sign_errors"], first["correction_errors"]) == (0, 0, 0)
    assert (first["late_decisions"], first["early_decisions"]) == (6, 4)


def test_first_cycles_catch_a_swapped_correction_a_wrong_sign_and_a_lost_edge():
    swapped = [0.0 if early else 1.0 for early in EARLY]
    assert loop.first_cycles(in_lock_data(ERRORS, EARLY, swapped), 1.8, 10e-9, 0.0)["correction_errors"] == 10
    # a late sign at -30 ps is wrong; at 5 ps, inside the margin, it is not judged
    wrong = list(EARLY)
    wrong[2], wrong[4] = False, True
    sides = [1.0 if early else 0.0 for early in wrong]
    first = loop.first_cycles(in_lock_data(ERRORS, wrong, sides), 1.8, 10e-9, 0.0)
    assert (first["sign_errors"], first["correction_errors"]) == (1, 0)
    first = loop.first_cycles(in_lock_data(ERRORS, EARLY, SIDES, drop=40), 1.8, 10e-9, 0.0)
    assert first["counts"][2] == 15 and first["count_errors"] == 1


def test_first_cycles_judge_signs_against_the_decision_point():
    # with the decision point at -20 ps the signs at -30 and -15 ps lie inside the margin
    first = loop.first_cycles(in_lock_data(ERRORS, EARLY, SIDES), 1.8, 10e-9, -20e-12)
    assert first["sign_errors"] == 0
    # at -45 ps the early signs at -30, -20 and -15 ps are wrong, and -40 ps lies inside the margin
    first = loop.first_cycles(in_lock_data(ERRORS, EARLY, SIDES), 1.8, 10e-9, -45e-12)
    assert first["sign_errors"] == 3


def test_window_decision_splits_the_signs():
    import sys
    sys.path.insert(1, str(Path(__file__).resolve().parents[1] / "model"))
    data = in_lock_data(ERRORS, EARLY, SIDES)
    # every error under 0 reads early: the split lies midway between -15 and 5 ps
    assert loop.window_decision(data, 1.8, 10e-9, cycles=10) == pytest.approx(-5e-12, abs=1.5e-12)
    late = in_lock_data(ERRORS, [False] * len(ERRORS), SIDES)
    with pytest.raises(loop.BenchError):
        loop.window_decision(late, 1.8, 10e-9, cycles=10)


def test_first_cycles_need_ten_cycles_after_the_close():
    errors = ERRORS[:8]
    with pytest.raises(loop.BenchError):
        loop.first_cycles(in_lock_data(errors, EARLY[:8], SIDES[:8], stop=200e-9), 1.8, 10e-9, 0.0)


def test_start_up_lines_are_those_of_the_batch_runs(tmp_path):
    import ngshared

    (tmp_path / ".spiceinit").write_text("set num_threads=1\n\n* kit behaviour\nset ngbehavior=hsa\n")
    assert ngshared.start_up_lines(str(tmp_path)) == ["set num_threads=1", "set ngbehavior=hsa"]
    assert ngshared.start_up_lines(str(tmp_path / "none")) == []
    assert ngshared.start_up_lines(None) == []


def test_divided_frequency_known_answer_from_the_last_periods():
    # 20 ns periods after a slow start give 16 x 50 MHz; only the last four periods count
    edges = [0.0, 25e-9, 45e-9, 65e-9, 85e-9, 105e-9]
    assert loop.divided_frequency(edges) == pytest.approx(800e6)
    assert loop.divided_frequency([0.0, 40e-9, 80e-9, 120e-9, 160e-9]) == pytest.approx(400e6)
    with pytest.raises(loop.BenchError):
        loop.divided_frequency(edges[:4])
    with pytest.raises(loop.BenchError):
        loop.divided_frequency(edges[::-1])


class PausedClock:
    """A paused run as move_reference sees it: the divided clock, a square wave sampled every ps, has
    the period `before` up to t_switch and `after` from there, so the last part must follow it."""

    def __init__(self, first_rise, before, after):
        self.first_rise, self.before, self.after = first_rise, before, after
        self.pauses, self.alters, self.t_now, self.t_switch = [], [], None, None

    def stop_when(self, condition):
        self.pauses.append(float(condition.split("=")[1]))

    def command(self, text):
        if text == "resume":
            self.t_now = self.pauses[-1]
        elif text.startswith("alter"):
            self.alters.append(text)

    def rises(self):
        edges, t = [], self.first_rise
        while t < self.t_now:
            edges.append(t)
            t += self.before if self.t_switch is None or t < self.t_switch else self.after
        return np.array(edges)

    def vector(self, name):
        times = np.append(np.arange(0.0, self.t_now, 1e-12), self.t_now)
        if name == "time":
            return times
        phase = np.zeros_like(times)
        for rise in self.rises():
            phase[(times >= rise) & (times < rise + self.before / 2)] = 1.8
        return phase


def expected_shift(edges, t_detector, phase_error):
    return loop.reference_shift(t_detector, loop.divided_edge_near(edges, t_detector), phase_error=phase_error)


@pytest.mark.parametrize("markers", [False, True])
def test_move_reference_corrects_its_last_part_from_the_divided_clock_at_that_pause(markers):
    t_first = loop.loopdeck.FIRST_EDGE + 9 * loop.T_REF
    t_detector = t_first + 150e-12
    spice = PausedClock(first_rise=13.0e-9, before=loop.T_REF, after=loop.T_REF * 1.01)
    spice.t_now = t_first - 3 * loop.T_REF
    first = expected_shift(spice.rises(), t_detector, -15e-12)
    spice.t_switch = spice.t_now
    shift, times = loop.move_reference(spice, 1.8, t_first, t_detector, first, phase_error=-15e-12, markers=markers)
    # two pauses, each in the middle of a common low phase, the last one cycle before t_first
    assert [pause for pause, _ in loop.shift_plan(t_first, first)] == pytest.approx(spice.pauses, abs=1e-15)
    assert times[-1] == pytest.approx(spice.pauses[-1], abs=1e-12)
    # the last part follows the divided clock's new period; the first moved half of the first plan
    assert shift == pytest.approx(expected_shift(spice.rises(), t_detector, -15e-12), abs=2e-12)
    assert shift != pytest.approx(first, abs=5e-12)
    reference = [text for text in spice.alters if text.startswith("alter @vref[pulse]")]
    assert reference == [f"alter @vref[pulse] = [ {loop.loopdeck.reference_pulse(total, 1.8)[6:-1]} ]"
                         for total in (first / 2, shift)]
    assert (len(spice.alters) > 2) == markers


def test_favour_this_thread_lowers_the_nice_of_the_calling_thread_alone():
    import os
    import threading

    seen = {}

    def worker():
        before = os.getpriority(os.PRIO_PROCESS, threading.get_native_id())
        nice = loop.favour_this_thread(step=2)
        seen["before"], seen["nice"] = before, nice
        seen["after"] = os.getpriority(os.PRIO_PROCESS, threading.get_native_id())

    main_before = os.getpriority(os.PRIO_PROCESS, threading.get_native_id())
    thread = threading.Thread(target=worker)
    thread.start()
    thread.join()
    assert os.getpriority(os.PRIO_PROCESS, threading.get_native_id()) == main_before
    if seen["nice"] is None:
        # refused (no right to raise a priority): the thread keeps its value
        assert seen["after"] == seen["before"]
    else:
        assert seen["nice"] == seen["after"] == seen["before"] - 2


def test_favour_this_thread_gives_none_where_the_machine_refuses(monkeypatch):
    def refuse(*arguments):
        raise PermissionError(1, "Operation not permitted")

    monkeypatch.setattr(loop.os, "setpriority", refuse)
    assert loop.favour_this_thread() is None
