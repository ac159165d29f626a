import numpy as np
import pytest

import fit

CODES = np.arange(256)


def dac_levels(weights, lsb=-1.2e-3, zero=0.6):
    return zero + lsb * fit.bits(CODES) @ np.asarray(weights, dtype=float)


# bit weights of the fine DAC
def test_bit_weights_of_a_binary_dac():
    weights = fit.bit_weights(CODES, dac_levels([1, 2, 4, 8, 16, 32, 64, 128]))
    assert weights == pytest.approx([1, 2, 4, 8, 16, 32, 64, 128], abs=1e-9)


def test_bit_weights_heavy_msb():
    # the top bit 2 LSB heavy: the weights are scaled back to add up to 255
    raw = [1, 2, 4, 8, 16, 32, 64, 130]
    weights = fit.bit_weights(CODES, dac_levels(raw))
    assert weights[7] == pytest.approx(130 * 255 / 257, abs=1e-6)
    assert weights[0] == pytest.approx(255 / 257, abs=1e-6)
    assert np.sum(weights) == pytest.approx(255)


def test_bit_weights_ignore_the_sign_of_the_output():
    rising = fit.bit_weights(CODES, dac_levels([1, 2, 4, 8, 16, 32, 70, 128], lsb=+1e-3))
    falling = fit.bit_weights(CODES, dac_levels([1, 2, 4, 8, 16, 32, 70, 128], lsb=-1e-3))
    assert rising == pytest.approx(falling)
    assert rising[6] == pytest.approx(70 * 255 / 261, abs=1e-6)


def test_bit_weights_any_code_order():
    order = np.random.default_rng(seed=sum(b"shuffled codes")).permutation(256)
    levels = dac_levels([1, 2, 4, 8, 16, 30, 64, 128])
    assert fit.bit_weights(CODES[order], levels[order]) == pytest.approx(fit.bit_weights(CODES, levels))


def test_bit_weights_reject_a_bit_the_wrong_way():
    with pytest.raises(fit.FitError):
        fit.bit_weights(CODES, dac_levels([1, 2, -4, 8, 16, 32, 64, 128]))


def test_bit_weights_reject_missing_and_garbled_sweeps():
    levels = dac_levels([1, 2, 4, 8, 16, 32, 64, 128])
    with pytest.raises(fit.FitError):
        fit.bit_weights(CODES[:128], levels[:128])
    with pytest.raises(fit.FitError):
        fit.bit_weights(CODES, levels[:-1])
    broken = levels.copy()
    broken[40] = np.nan
    with pytest.raises(fit.FitError):
        fit.bit_weights(CODES, broken)
    with pytest.raises(fit.FitError):
        fit.bit_weights(CODES, np.full(256, 0.6))


def test_carry_steps():
    assert fit.carry_steps([1, 2, 4, 8, 16, 32, 64, 128]) == pytest.approx(np.ones(7))
    steps = fit.carry_steps([1, 2, 4, 8, 16, 32, 64, 126])
    assert steps[-1] == pytest.approx(-1.0)
    assert steps[:-1] == pytest.approx(np.ones(6))


def test_read_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep v(vtune)\n0 0.6\n1 0.599\n2 0.598\n")
    codes, levels = fit.read_sweep(path)
    assert list(codes) == [0, 1, 2]
    assert levels == pytest.approx([0.6, 0.599, 0.598])


@pytest.mark.parametrize("text", ["time v(vtune)\n0 0.6\n", "v-sweep v(vtune)\n0 0.6\n1 x\n",
                                  "v-sweep v(vtune)\n0 0.6 1\n"])
def test_read_sweep_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(fit.FitError):
        fit.read_sweep(path)


def test_read_sweep_rejects_a_missing_file(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_sweep(tmp_path / "none.txt")


# detector
def square(times, rises, period, vdd, edge=50e-12):
    """A clock with linear edges at the given rising times and half-period high phases."""
    wave = np.zeros_like(times)
    for rise in rises:
        wave += np.clip((times - rise) / edge + 0.5, 0, 1) - np.clip((times - rise - period / 2) / edge + 0.5, 0, 1)
    return vdd * wave


def detector_waves(skews_ps, decision_ps, latency, vdd=1.8):
    period = fit.DETECTOR_PERIOD
    times = np.arange(0, 10e-9 + period * (len(skews_ps) + 1), 1e-12)
    reference, divided = fit.skewed_edges(skews_ps)
    # sign high when the divided clock is early, changing latency after the reference edge
    sign = np.zeros_like(times)
    for index, skew in enumerate(skews_ps):
        early = skew < decision_ps
        sign[times >= reference[index] + latency] = vdd if early else 0.0
    return times, square(times, reference, period, vdd), square(times, divided, period, vdd), sign


def sources_of(skews_ps, delay=0.13e-9):
    """Source edges that reach the pins of detector_waves after the reference buffer's delay."""
    return fit.skewed_edges(skews_ps)[0] - delay


def test_detector_readings_known_answer():
    skews = [-4, 4, -6, 6, -8, 8]
    times, ref, div, sign = detector_waves(skews, 0.0, 1.5e-9)
    rows = fit.detector_readings(times, ref, div, sign, 1.8, sources_of(skews))
    assert [row[0] * 1e12 for row in rows] == pytest.approx(skews, abs=0.01)
    assert [row[1] for row in rows] == [False, True, False, True, False, True]
    assert [row[2] for row in rows] == pytest.approx([1.5e-9] * 6, abs=2e-12)


def test_detector_readings_reject_a_short_run():
    skews = [-4, 4, -6, 6]
    times, ref, div, sign = detector_waves(skews, 0.0, 1.5e-9)
    with pytest.raises(fit.FitError):
        fit.detector_readings(times, ref, div, sign, 1.8, sources_of(skews + [8]))


def test_detector_readings_reject_a_sign_between_the_rails():
    skews = [-4, 4, -6, 6]
    times, ref, div, sign = detector_waves(skews, 0.0, 1.5e-9)
    with pytest.raises(fit.FitError):
        fit.detector_readings(times, ref, div, 0.5 * sign + 0.45, 1.8, sources_of(skews))


# 1 ps steps to 40 ps either way, alternating in sign
SKEWS = tuple(sign * step for step in range(1, 41) for sign in (-1, 1))


def rows_for(decision_ps, latency=1.6e-9, skews=SKEWS):
    return [(skew * 1e-12, skew > decision_ps, latency + 1e-13 * index) for index, skew in enumerate(skews)]


def test_detector_window_known_answer():
    result = fit.detector_window(rows_for(1.2))
    assert result["offset"] == pytest.approx(1.5e-12, abs=1e-16)
    assert result["window"] == pytest.approx(1e-12, abs=1e-16)
    assert result["latency"] == pytest.approx(1.6e-9 + 1e-13 * 79, abs=1e-16)


def test_detector_window_negative_decision_point():
    assert fit.detector_window(rows_for(-2.2))["offset"] == pytest.approx(-2.5e-12, abs=1e-16)
    # tens of ps early, as with the analog top's wire load on div
    assert fit.detector_window(rows_for(-26.6))["offset"] == pytest.approx(-26.5e-12, abs=1e-16)


def test_detector_window_needs_skews_past_the_decision_point():
    with pytest.raises(fit.FitError):
        fit.detector_window(rows_for(-37.5))


def test_detector_window_latency_is_the_longest_in_either_order():
    rows = [(-6e-12, False, 1.7e-9), (6e-12, True, 1.5e-9), (-1e-12, False, 1.6e-9), (1e-12, True, 1.6e-9)]
    assert fit.detector_window(rows)["latency"] == pytest.approx(1.7e-9)
    assert fit.detector_window(rows[::-1])["latency"] == pytest.approx(1.7e-9)
    swapped = [rows[1][:2] + (1.7e-9,), rows[0][:2] + (1.5e-9,)] + rows[2:]
    assert fit.detector_window(swapped)["latency"] == pytest.approx(1.7e-9)


def test_detector_window_spans_wrong_readings():
    # 1 ps read as early and 0.5 ps as late: the window runs from 0.5 to 1 ps
    rows = [(-6e-12, False, 1.6e-9), (6e-12, True, 1.6e-9), (0.5e-12, True, 1.6e-9), (1e-12, False, 1.6e-9)]
    result = fit.detector_window(rows)
    assert result["offset"] == pytest.approx(0.75e-12, abs=1e-16)
    assert result["window"] == pytest.approx(0.5e-12, abs=1e-16)


def test_detector_window_rejects_a_swapped_sign():
    rows = [(skew, not late, delay) for skew, late, delay in rows_for(0.0)]
    with pytest.raises(fit.FitError):
        fit.detector_window(rows)


def test_detector_window_rejects_one_sided_readings():
    rows = [(skew * 1e-12, True, 1.6e-9) for skew in SKEWS]
    with pytest.raises(fit.FitError):
        fit.detector_window(rows)
    with pytest.raises(fit.FitError):
        fit.detector_window(rows_for(0.0)[:3])


@pytest.mark.parametrize("decision_ps", [-30.3, -18.8, 2.3])
def test_product_skews_reach_past_each_corner_decision_point(decision_ps):
    # the kit-buffer bench's ss figure, this bench's tt figure and the transistor loop's ff reading
    skews = np.array(fit.DETECTOR_SKEWS_PS)
    assert skews.min() < decision_ps - 2 * fit.DETECTOR_LARGE_PS
    assert skews.max() > decision_ps + 2 * fit.DETECTOR_LARGE_PS
    assert np.all(np.diff(np.sort(skews)) == pytest.approx(2.0))


def test_reference_plan_places_each_skew_before_the_divided_edge():
    skews = [-24.0, -16.0, -26.0]
    divided, delay = 13.7e-9, 0.15e-9
    sources = fit.reference_plan(delay, divided, skews)
    period = fit.DETECTOR_PERIOD
    for index, (source, skew) in enumerate(zip(sources, skews)):
        start = fit.DETECTOR_FIRST_EDGE + (fit.DETECTOR_LEAD_CYCLES + index) * period
        # the divided edge from the cycle's start on, skew after the reference at the pin
        edge = divided + 4 * period + index * period
        assert edge >= start
        assert edge - (source + delay) == pytest.approx(skew * 1e-12, abs=1e-16)


def test_reference_plan_keeps_the_edges_apart():
    # a divided edge just after a lead edge would put the first skewed edge a cycle on, not on top of it
    sources = fit.reference_plan(0.15e-9, fit.DETECTOR_FIRST_EDGE + 0.01e-9, [-20.0, 20.0])
    assert sources[0] > fit.lead_edges()[-1] + fit.DETECTOR_PERIOD / 2
    with pytest.raises(fit.FitError):
        fit.reference_plan(15e-9, 13.7e-9, [-20.0, 20.0])


def test_detector_timing_known_answer():
    period = fit.DETECTOR_PERIOD
    sources = fit.lead_edges(6)
    times = np.arange(0, sources[-1] + period, 1e-12)
    ref = square(times, sources + 0.14e-9, period, 1.8)
    divided = 3.3e-9 + period * np.arange(7)
    delay, last = fit.detector_timing(times, ref, square(times, divided, period, 1.8), 1.8, sources)
    assert delay == pytest.approx(0.14e-9, abs=1e-12)
    assert last == pytest.approx(divided[-1], abs=1e-12)


def test_detector_timing_rejects_a_divided_clock_off_the_period():
    period = fit.DETECTOR_PERIOD
    sources = fit.lead_edges(6)
    times = np.arange(0, sources[-1] + period, 1e-12)
    ref = square(times, sources + 0.14e-9, period, 1.8)
    # a counter at divide-by-7 in the last cycles
    divided = 3.3e-9 + period * np.arange(7) * np.where(np.arange(7) > 4, 7 / 8, 1)
    with pytest.raises(fit.FitError):
        fit.detector_timing(times, ref, square(times, divided, period, 1.8), 1.8, sources)
    with pytest.raises(fit.FitError):
        fit.detector_timing(times, np.zeros_like(times), square(times, 3.3e-9 + period * np.arange(7), period, 1.8),
                            1.8, sources)


def test_placed_skews_refuse_a_moved_counter():
    rows = [(-22e-12, False, 1.7e-9), (-18e-12, True, 1.7e-9)]
    assert fit.placed_skews(rows, [-22.0, -18.0]) == rows
    # a skew 2.5 ns off, as from a counter whose phase moved by a tap period
    with pytest.raises(fit.FitError):
        fit.placed_skews([(2.478e-9, True, 1.7e-9), rows[1]], [-22.0, -18.0])
    with pytest.raises(fit.FitError):
        fit.placed_skews(rows, [-22.0])


def test_top_wire_reads_the_analog_top(tmp_path):
    root = fit.ROOT
    assert fit.top_wire(root, "cw_div") == "12f"
    assert fit.top_wire(root, "cw_q") == "6f"
    with pytest.raises(fit.FitError):
        fit.top_wire(root, "cw_none")
    with pytest.raises(fit.FitError):
        fit.top_wire(tmp_path, "cw_div")


def test_detector_deck_drives_div_from_the_counter():
    env = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice", "root": str(fit.ROOT)}
    text = fit.detector_deck(env, "det.txt", fit.lead_edges(), 100e-9)
    assert "xdiv678 vdd 0 q s0 s1 div div678" in text and "cw_div div 0 12f" in text
    assert "xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2" in text
    assert "xdut vdd 0 ref div sign bbpd" in text
    assert "xbdiv" not in text


def test_marker_breakpoints_follow_each_edge():
    line = fit.marker_pwl([10e-9, 30e-9])[0]
    points = line.replace("\n+", " ").split("pwl(")[1].rstrip(")").split()
    times = np.array([float(value) for value in points[0::2]])
    steps = int(round(fit.DETECTOR_MARKER_SPAN / fit.DETECTOR_MARKER_STEP)) + 1
    assert times.size == 1 + 2 * steps
    assert times[1] == pytest.approx(10e-9) and times[steps + 1] == pytest.approx(30e-9)
    assert np.diff(times[1:steps + 1]) == pytest.approx(fit.DETECTOR_MARKER_STEP, rel=1e-3)


def test_card_parameters():
    oscillator, stand_in = fit.card_parameters([1, 2, 4, 8, 16, 32, 64, 128],
                                               {"offset": -0.8e-12, "window": 0.5e-12, "latency": 1.7e-9}, 1.7e-9)
    assert oscillator["fine_weight_7"] == 128
    assert oscillator["tau"] == pytest.approx(1.7e-9)
    for lag in (0.0, -1e-9, float("nan")):
        with pytest.raises(fit.FitError):
            fit.card_parameters([1] * 8, {"offset": 0.0, "window": 0.5e-12, "latency": 1.7e-9}, lag)
    assert stand_in["detector_offset"] == pytest.approx(-0.8e-12, abs=1e-16)
    assert stand_in["detector_latency"] == pytest.approx(1.7e-9 - fit.STAND_IN_PATH)


# the fits' runs have no wall-clock bound of their own, and a failed run still fails the fit
def test_fit_runs_have_no_time_bound_and_fail_with_the_run(tmp_path, monkeypatch):
    bounds = []

    def failing(deck, log, timeout_s):
        bounds.append(timeout_s)
        raise fit.spicerun.SimulationError(f"{deck}: ngspice exited with 1")

    monkeypatch.setattr(fit.spicerun, "run", failing)
    monkeypatch.setattr(fit, "dac_deck", lambda env, wave: "deck\n")
    monkeypatch.setattr(fit, "detector_deck", lambda env, wave, reference, t_stop: "deck\n")
    monkeypatch.setattr(fit, "lag_deck", lambda env, snapshot, wave: "deck\n")
    monkeypatch.setattr(fit.band_table, "table_snapshot", lambda env, tag: {})
    env = {"folder": str(tmp_path)}
    for step in (lambda: fit.dac_weights(env), lambda: fit.detector_run(env, "fit_detector", [10e-9], 30e-9),
                 lambda: fit.fine_path_lag(env)):
        with pytest.raises(fit.spicerun.SimulationError):
            step()
    assert bounds == [None, None, None]
