import math

import numpy as np
import pytest

import model

PERIOD = model.T_REF / model.N


# fine gain and nonlinearity
def test_fine_parameters_known_line():
    codes = [0, 64, 128, 192, 255]
    frequencies = [850e6 - 0.4e6 * code for code in codes]
    gain, nonlinearity = model.fine_parameters(codes, frequencies)
    assert gain == pytest.approx(0.4e6)
    assert nonlinearity == pytest.approx(0.0, abs=1e-9)


def test_fine_parameters_bow_in_lsb():
    codes = [0, 64, 128, 192, 255]
    frequencies = [850e6 - 0.4e6 * code for code in codes]
    frequencies[2] += 0.4e6 * 3
    _, nonlinearity = model.fine_parameters(codes, frequencies)
    assert nonlinearity == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("codes, frequencies", [
    ([0, 128, 255], [800e6, 810e6, 820e6]),
    ([0, 128], [820e6, 800e6]),
    ([0, 128, 255], [820e6, float("nan"), 800e6]),
    ([255, 128, 0], [800e6, 810e6, 820e6]),
])
def test_fine_parameters_refuses(codes, frequencies):
    with pytest.raises(model.ModelError):
        model.fine_parameters(codes, frequencies)


# fitted table and preset
def test_card_and_preset():
    codes = [0, 64, 128, 192, 255]
    fine = [900e6 - 0.5e6 * code for code in codes]
    bands = [1000e6 / (1 + 0.1 * band) for band in range(32)]
    bands[3] = fine[2]
    card = model.dco_card(bands, 3, codes, fine)
    assert card["f_lo_3"] == pytest.approx(900e6)
    assert card["f_hi_3"] == pytest.approx(900e6 - 0.5e6 * 255)
    assert card["f_lo_0"] / card["f_hi_0"] == pytest.approx(card["f_lo_3"] / card["f_hi_3"])
    assert model.preset_fine(card, 3, 850e6) == 100
    with pytest.raises(model.ModelError):
        model.preset_fine(card, 3, 950e6)


def test_local_line_ignores_the_end_points():
    codes = [0, 64, 128, 192, 255]
    frequencies = [850e6 - 0.4e6 * code for code in codes]
    frequencies[0] += 5e6
    frequencies[-1] -= 5e6
    fast, slow = model.local_line(codes, frequencies)
    assert fast == pytest.approx(850e6)
    assert slow == pytest.approx(850e6 - 0.4e6 * 255)


# tone fit
def test_tone_response_amplitude_and_sign():
    times = np.arange(0, 2e-6, PERIOD)
    tone = 1e6
    deviation = 20e-12 * np.sin(2 * math.pi * tone * times) + 3e-12 + 1e-6 * times
    response = model.tone_response(times, deviation, tone, 0.0)
    assert response.real == pytest.approx(20e-12, rel=1e-6)
    assert abs(response.imag) < 1e-15
    inverted = model.tone_response(times, -deviation, tone, 0.0)
    assert inverted.real == pytest.approx(-20e-12, rel=1e-6)


def test_transfer_ratio_follows_and_lags():
    times = np.arange(0, 2e-6, PERIOD)
    tone = 1e6
    follows = model.tone_response(times, 20e-12 * np.sin(2 * math.pi * tone * times), tone, 0.0)
    magnitude, phase = model.transfer_ratio(follows, 20e-12)
    assert magnitude == pytest.approx(1.0, rel=1e-6)
    assert abs(phase) < 1e-3
    lagging = 10e-12 * np.sin(2 * math.pi * tone * times - math.pi / 4)
    magnitude, phase = model.transfer_ratio(model.tone_response(times, lagging, tone, 0.0), 20e-12)
    assert magnitude == pytest.approx(0.5, rel=1e-6)
    assert phase == pytest.approx(-45.0, abs=1e-3)


def test_tone_response_refuses_short_input():
    with pytest.raises(model.ModelError):
        model.tone_response([0.0, 1e-9], [0.0, 0.0], 1e6, 0.0)


def test_output_deviation():
    edges = np.arange(100) * PERIOD + 5e-12 * np.sin(np.arange(100))
    deviation = model.output_deviation(edges, PERIOD)
    assert deviation[5] - deviation[0] == pytest.approx(5e-12 * (math.sin(5) - math.sin(0)), abs=1e-18)
    with pytest.raises(model.ModelError):
        model.output_deviation(np.delete(edges, 50), PERIOD)


# bandwidth
def test_bandwidth_first_order():
    corner = 3e6
    tones = np.array([1e6, 2e6, 4e6, 8e6])
    magnitudes = 1 / np.sqrt(1 + (tones / corner) ** 2)
    assert model.bandwidth(tones, magnitudes) == pytest.approx(corner, rel=0.1)


def test_bandwidth_refuses():
    with pytest.raises(model.ModelError):
        model.bandwidth([1e6, 2e6], [0.9, 0.8])
    with pytest.raises(model.ModelError):
        model.bandwidth([1e6, 2e6], [0.5, 0.4])
    with pytest.raises(model.ModelError):
        model.bandwidth([2e6, 1e6], [1.0, 0.5])


def test_modulated_edges_windows():
    count = model.MODULATION_START_EDGE + sum(cycles for _, cycles in model.TONES) + 2
    edges, windows = model.modulated_edges(count)
    plain = model.loopdeck.ref_edges(count)
    assert windows[0][1] == model.MODULATION_START_EDGE
    assert np.all(edges[:model.MODULATION_START_EDGE] == plain[:model.MODULATION_START_EDGE])
    tone, first, last = windows[0]
    quarter = first + int(round(1 / tone / model.T_REF / 4))
    assert edges[quarter] - plain[quarter] == pytest.approx(model.MODULATION_PS * 1e-12, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.modulated_edges(count - 3)


# fitted codes and offsets
def fitted_card():
    codes = [0, 64, 128, 192, 255]
    fine = [900e6 - 0.4e6 * code for code in codes]
    bands = [1000e6 / (1 + 0.1 * band) for band in range(32)]
    bands[3] = fine[2]
    return model.dco_card(bands, 3, codes, fine), bands


def test_band_code_and_offset_known_answers():
    card, bands = fitted_card()
    assert model.code_for(card, 3, 900e6 - 0.4e6 * 100.5) == pytest.approx(100.5)
    with pytest.raises(model.ModelError):
        model.code_for(card, 3, 1000e6)
    # the offset moves the target onto the wanted code, in the right direction
    offset = model.offset_for(card, 3, 20.0, 800e6)
    assert model.model_frequency(card, 3, 20.0) * (1 + offset) == pytest.approx(800e6)
    assert model.offset_for(card, 3, 200.0, 800e6) > model.offset_for(card, 3, 20.0, 800e6)


# reference with dropouts
def test_dropout_edges():
    edges, cases = model.dropout_edges(phases=4, first=10, dropout=2e-6, slot=5)
    assert len(cases) == 4
    assert np.all(np.diff(edges) > 0.99 * model.T_REF)
    for phase, (last, back) in enumerate(cases):
        assert back - last == pytest.approx(2e-6 + model.T_REF * (1 + phase / 4), abs=1e-15)
        assert last in edges and back in edges
        assert not np.any((edges > last) & (edges < back))
    # the reference runs on a plain grid between dropouts
    after = edges[edges >= cases[1][1]][:6]
    assert np.allclose(np.diff(after), model.T_REF, rtol=0, atol=1e-15)


# lock times
def lock_trace(edges_high):
    times = np.arange(0, 20e-6, 10e-9)
    lock = np.zeros_like(times, dtype=bool)
    for start, end in edges_high:
        lock[(times >= start) & (times < end)] = True
    return times, lock


def test_cold_lock_time_from_enable():
    times, lock = lock_trace([(12e-6, 20e-6)])
    state = np.where(times >= 0.5e-6, 1, 0)
    assert model.cold_lock_time(times, state, lock) == pytest.approx(11.5e-6, abs=1e-12)
    with pytest.raises(model.ModelError):
        model.cold_lock_time(times, np.zeros_like(times), lock)
    assert model.cold_lock_time(times, state, np.zeros_like(lock)) is None
    assert model.enable_time(times, state) == pytest.approx(0.5e-6, abs=1e-12)


def test_cold_lock_worst_in_either_order_and_missed_starts():
    assert model.cold_lock_worst([(12, 11.5e-6), (16, 12.3e-6)], [23e-6, 23e-6]) == (12.3e-6, [])
    assert model.cold_lock_worst([(16, 12.3e-6), (12, 11.5e-6)], [23e-6, 23e-6]) == (12.3e-6, [])
    # a start without lock stands as the shortest run from enable, a lower bound
    assert model.cold_lock_worst([(12, None), (14, 11.5e-6)], [23.9e-6, 23.5e-6]) == (23.5e-6, [12])
    assert model.cold_lock_worst([(12, 11.5e-6), (14, None)], [23.5e-6, 23.9e-6]) == (23.5e-6, [14])
    with pytest.raises(model.ModelError):
        model.cold_lock_worst([], [])
    with pytest.raises(model.ModelError):
        model.cold_lock_worst([(12, None), (14, 11.5e-6)], [23.9e-6])


def test_cold_plan_runs_every_divider_from_band_16():
    runs = model.cold_plan()
    assert [tag for tag, _, _ in runs] == ["cold_12", "cold_14", "cold_16"]
    for tag, options, use in runs:
        assert options["preset"] is False and (options["band"], options["fine"]) == (16, 128)
        assert options["t_stop"] == model.COLD_STOP and use == ("cold", options["n"])


def test_cold_start_figure_fails_on_a_missing_or_failed_run(capsys):
    assert model.cold_start_figure({"cold_12": RuntimeError("no run")}) == ["no cold_lock_us"]
    assert "cold_lock_us" not in capsys.readouterr().out


def test_group_cpu_seconds_adds_each_group():
    seconds = {"cold_12": 30.0, "cold_14": 45.0, "relock_12_16": 100.0, "transfer": 7.5}
    totals = model.group_cpu_seconds(["cold_12", "cold_14", "relock_12_16", "transfer"], seconds)
    assert totals["runs_cold"] == 75.0 and totals["runs_relock"] == 100.0 and totals["runs_transfer"] == 7.5
    assert totals["runs_quiet"] == 0.0
    with pytest.raises(model.ModelError):
        model.group_cpu_seconds(["cold_16"], seconds)
    with pytest.raises(model.ModelError):
        model.group_cpu_seconds(["table_bands"], {"table_bands": 1.0})


def test_measurement_cpu_books_each_run_to_its_part():
    seconds = {"table_bands_snapshot": 60.0, "table_bands_part0": 100.0, "table_bands_part1": 80.0,
               "table_fine_part0": 30.0, "fit_dac": 40.0, "fit_detector": 55.0, "fine_lag": 35.0}
    assert model.measurement_cpu_seconds(seconds) == {"tables": 270.0, "dac_weights": 40.0,
                                                      "detector_fit": 55.0, "fine_lag": 35.0}
    # runs of other parts of the bench are left out
    assert model.measurement_cpu_seconds({**seconds, "cold_16": 500.0})["tables"] == 270.0


def test_measurement_cpu_fails_on_a_part_with_no_run():
    seconds = {"table_bands_part0": 100.0, "fit_dac": 40.0, "fine_lag": 35.0}
    with pytest.raises(model.ModelError):
        model.measurement_cpu_seconds(seconds)


def test_fitted_card_takes_the_measured_lag_weights_and_detector(monkeypatch):
    bands = [900e6 * 0.95 ** row for row in range(32)]
    fine = [840e6, 820e6, 800e6, 781e6, 765e6]
    weights = [1.0, 2.0, 4.1, 8.0, 16.0, 32.0, 64.0, 128.0]
    detector = {"offset": -22e-12, "window": 2e-12, "latency": 1.7e-9}
    table = model.band_table.BandTable({}, frequencies=lambda env, settings, tag: [bands[row] for row, _ in settings])
    table.measure([3, 4, 5])
    monkeypatch.setattr(model, "measured_blocks",
                        lambda env, targets: (table, 4, fine, [3], weights, detector, (1.6e-9, 1.8e-9)))
    monkeypatch.setattr(model.spicerun, "RUN_CPU_SECONDS",
                        {"table_bands0_part0": 60.0, "fit_dac": 6.0, "fit_detector": 30.0, "fine_lag": 12.0})
    fitted = model.fitted_card({"corner": "tt"}, [700e6])
    card, stand_in, band, cpu = fitted.card, fitted.stand_in, fitted.band, fitted.cpu
    assert band == 4 and fitted.held == [3] and card["tau"] == pytest.approx(1.7e-9) and card["fine_weight_2"] == 4.1
    assert stand_in["detector_offset"] == -22e-12
    # the chosen band keeps its own fine line, faster at fine 0 than at fine 255
    assert card["f_lo_4"] > card["f_hi_4"]
    assert cpu == {"tables": 60.0, "dac_weights": 6.0, "detector_fit": 30.0, "fine_lag": 12.0}
    # a band measured later reaches the card's row on refresh
    before = card["f_lo_10"]
    table.measure([10])
    fitted.refresh()
    assert card["f_lo_10"] != before and card["f_lo_10"] / card["f_hi_10"] == pytest.approx(card["f_lo_4"] / card["f_hi_4"])


# bands that the runs read
def test_visited_bands_are_the_recorded_bus_or_the_held_band():
    data = {"band": np.array([0.0, 0.0, 16.0, 8.0, 12.0, 13.0, 12.0])}
    assert model.visited_bands(data, {"n": 12}) == {0, 8, 12, 13, 16}
    assert model.visited_bands(data, {"dco": {"offset": 0.01}}) == {0, 8, 12, 13, 16}
    assert model.visited_bands(data, {"dco": {"band_stuck": 6, "fine_stuck": 100.0}}) == {6}


class Runs:
    """Stands in for run_all: each run reads the bands that visits gives for its tag and round."""

    def __init__(self, visits):
        self.visits = visits
        self.calls = []

    def __call__(self, env, folder, built, card, runs, detector=None, jobs=1):
        self.calls.append([tag for tag, _, _ in runs])
        round_ = len(self.calls) - 1
        return {tag: {"band": np.array(self.visits[tag][min(round_, len(self.visits[tag]) - 1)], dtype=float)}
                for tag, _, _ in runs}


def fitted_with(measured):
    frequency_of = lambda env, settings, tag: [1e9 / (1 + 0.1 * band) for band, _ in settings]  # noqa: E731
    table = model.band_table.BandTable({}, frequencies=frequency_of)
    table.measure(measured)
    fine = [900e6, 890e6, 880e6, 870e6, 860e6]
    card = model.dco_card(table.full(), 2, (0, 64, 128, 192, 255), fine)
    return model.Fitted(card, {}, table, 2, fine, [], {})


def test_run_measured_measures_the_bands_read_and_runs_only_those_runs_again(monkeypatch):
    runs = [("cold_12", {}, None), ("cold_14", {}, None), ("quiet_up", {"dco": {"band_stuck": 2}}, None)]
    stub = Runs({"cold_12": [[0, 16, 8, 12]], "cold_14": [[0, 16, 8]], "quiet_up": [[0, 16, 24, 31]]})
    monkeypatch.setattr(model, "run_all", stub)
    fitted = fitted_with([0, 2, 8, 16])
    before = fitted.card["f_lo_12"]
    results = model.run_measured({}, None, None, fitted, runs)
    assert stub.calls == [["cold_12", "cold_14", "quiet_up"], ["cold_12"]]
    assert sorted(fitted.table.measured) == [0, 2, 8, 12, 16]
    assert fitted.card["f_lo_12"] != before and set(results) == {"cold_12", "cold_14", "quiet_up"}


def test_run_measured_fails_when_the_runs_keep_reading_new_bands(monkeypatch):
    walk = [[0, 16, 20 + round_] for round_ in range(8)]
    monkeypatch.setattr(model, "run_all", Runs({"cold_12": walk}))
    with pytest.raises(model.ModelError):
        model.run_measured({}, None, None, fitted_with([0, 16]), [("cold_12", {}, None)], rounds=3)


def test_run_measured_leaves_a_failed_run_to_its_error(monkeypatch):
    def failing(env, folder, built, card, runs, detector=None, jobs=1):
        return {tag: model.ModelError("no run") for tag, _, _ in runs}

    monkeypatch.setattr(model, "run_all", failing)
    results = model.run_measured({}, None, None, fitted_with([0]), [("cold_12", {}, None)])
    assert isinstance(results["cold_12"], model.ModelError)


def test_visited_bands_fail_on_a_run_with_no_band_recorded():
    with pytest.raises(model.ModelError):
        model.visited_bands({"band": np.array([])}, {})


def test_lap_books_the_time_since_the_mark(monkeypatch):
    readings = iter([130.0, 175.5])
    monkeypatch.setattr(model.spicerun, "children_cpu_seconds", lambda: next(readings))
    cpu = {}
    mark = model.lap(cpu, "tables", 10.0)
    model.lap(cpu, "dac_weights", mark)
    assert cpu == {"tables": 120.0, "dac_weights": 45.5} and mark == 130.0


def test_relock_times_known_answers():
    times, lock = lock_trace([(1e-6, 3e-6), (4.5e-6, 8e-6), (9.7e-6, 20e-6)])
    cases = [(2.9e-6, 4e-6), (7.9e-6, 9e-6)]
    assert model.relock_times(times, lock, cases, slot=2e-6) == pytest.approx([0.5e-6, 0.7e-6], abs=1e-12)
    # a relock later than the slot has no time
    assert model.relock_times(times, lock, cases, slot=0.6e-6)[1] is None


def test_relock_times_refuse_a_dropout_that_keeps_lock_and_skip_one_out_of_lock():
    times, lock = lock_trace([(1e-6, 20e-6)])
    with pytest.raises(model.ModelError):
        model.relock_times(times, lock, [(2e-6, 4e-6)])
    # a dropout that began out of lock gives no relock time
    times, lock = lock_trace([(5e-6, 20e-6)])
    assert model.relock_times(times, lock, [(2e-6, 4e-6)]) == [None]


def test_worst_picks_the_largest_in_either_order():
    assert model.worst([1.2e-6, 0.7e-6]) == 1.2e-6
    assert model.worst([0.7e-6, 1.2e-6]) == 1.2e-6
    assert model.worst([0.7e-6, None]) is None
    assert model.worst([None, 0.7e-6]) is None
    with pytest.raises(model.ModelError):
        model.worst([])


# monitor windows
def monitor_trace(judged):
    """Toggle, valid, flag and count columns that change at each (time, count, kept, flag)."""
    times = np.arange(0, 80e-6, 5e-9)
    toggle, valid, fault, count = (np.zeros_like(times) for _ in range(4))
    level = 0
    for at, value, kept, flag in judged:
        level ^= 1
        later = times >= at
        toggle[later], valid[later], fault[later], count[later] = level, kept, flag, value
    return times, toggle, valid, fault, count


def test_judged_windows_read_each_toggle():
    judged = [(20.5e-6, 2048, True, False), (41.0e-6, 2075, True, True), (61.5e-6, 0, False, False)]
    windows = model.judged_windows(*monitor_trace(judged))
    assert [(count, kept, flag) for _, count, kept, flag in windows] == [(2048, True, False), (2075, True, True),
                                                                       (0, False, False)]
    assert [at for at, *_ in windows] == pytest.approx([20.5e-6, 41.0e-6, 61.5e-6], abs=6e-9)
    with pytest.raises(model.ModelError):
        model.judged_windows(np.zeros(3), np.zeros(2), np.zeros(3), np.zeros(3), np.zeros(3))


def test_windows_until_flag_and_flags_raised():
    windows = [(1.0, 2048, True, False), (2.0, 2075, False, True), (3.0, 2075, True, True), (4.0, 2075, True, True)]
    assert model.windows_until_flag(windows) == 3
    assert model.flags_raised(windows) == 2
    assert model.windows_until_flag(windows[:2]) is None
    assert model.flags_raised(windows[:2]) == 0


def test_monitor_error_known_answer_and_lock_rule():
    window = model.WINDOW_CYCLES * model.T_REF
    times = np.arange(0, 3.2 * window, 5e-9)
    lock = times >= 0.5 * window
    windows = [(1.0 * window + 1e-7, 2000, True, True), (2.0 * window + 2e-7, 2050, True, False),
               (3.0 * window + 3e-7, 2044, True, False)]
    # the first window began before lock, so only the two others count: 4 of 2048 is 0.195 %
    assert model.monitor_error(windows, 16, times, lock) == pytest.approx(4 / 2048 * 100)
    assert model.monitor_error(windows[::-1], 16, times, lock) == pytest.approx(4 / 2048 * 100)
    dropped = [(at, count, False, flag) for at, count, _, flag in windows]
    with pytest.raises(model.ModelError):
        model.monitor_error(dropped, 16, times, lock)


def test_lock_rises_and_garbled_lock():
    times, lock = lock_trace([(1e-6, 3e-6), (4.5e-6, 8e-6)])
    assert model.lock_rises(times, lock) == pytest.approx([1e-6, 4.5e-6], abs=1e-12)
    with pytest.raises(model.ModelError):
        model.lock_rises(times[:-1], lock)


# the oscillator's divided and prescaled clocks, through OpenVAF and ngspice
def prescaled_deck(osdi, wave, nsel, parameters):
    lines = ["behavioural dco, divided and prescaled", "vdd vdd 0 1.8"]
    lines += [f"vb{bit} b{bit} 0 {1.8 * (6 >> bit & 1):g}" for bit in range(5)]
    lines += [f"vd{bit} d{bit} 0 {1.8 * (100 >> bit & 1):g}" for bit in range(8)]
    lines += [f"vs{bit} s{bit} 0 {1.8 * (nsel >> bit & 1):g}" for bit in range(2)]
    lines += ["ndco vdd 0 b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 d7 outp outn s0 s1 div fmon dco",
              f".model dco dco_behavioural ({parameters})", ".control", f"pre_osdi {osdi}",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "tran 10p 400n 0 25p", f"wrdata {wave} v(outp) v(div) v(fmon)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("nsel, n, duty", [(0b00, 12, 2 / 6), (0b01, 14, 3 / 7), (0b10, 16, 4 / 8)])
@pytest.mark.parametrize("full_rate", [0, 1])
def test_oscillator_divided_and_prescaled_clocks(tmp_path, nsel, n, duty, full_rate):
    import subprocess
    osdi = tmp_path / "dco.osdi"
    subprocess.run(["openvaf", str(model.ROOT / "model" / "dco_behavioural.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    wave = tmp_path / "dco.txt"
    card = {"f_lo_6": 900e6, "f_hi_6": 700e6, "full_rate": full_rate}
    text = " ".join(f"{name}={value:g}" for name, value in card.items())
    (tmp_path / "dco.sp").write_text(prescaled_deck(osdi, wave, nsel, text))
    subprocess.run(["ngspice", "-b", "dco.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = model.measure.read_wrdata(str(wave))
    frequency = 900e6 - 200e6 * 100 / 255
    divided = model.measure.window_frequency(data["time"], data["v(div)"], 0.9, 20e-9, 400e-9)
    prescaled = model.measure.window_frequency(data["time"], data["v(fmon)"], 0.9, 20e-9, 400e-9)
    assert divided == pytest.approx(frequency / n, rel=1e-4)
    assert prescaled == pytest.approx(frequency / 8, rel=1e-4)
    rises = model.measure.crossings(data["time"], data["v(div)"], 0.9, "rise")
    falls = model.measure.crossings(data["time"], data["v(div)"], 0.9, "fall")
    high = falls[falls > rises[1]][0] - rises[1]
    assert high * frequency / n == pytest.approx(duty, abs=0.01)
    if full_rate:
        assert model.measure.window_frequency(data["time"], data["v(outp)"], 0.9, 20e-9, 400e-9) == pytest.approx(
            frequency, rel=1e-4)
    else:
        assert np.all(data["v(outp)"] < 0.1)


def stuck_fmon(tmp_path, card):
    """fmon of the oscillator alone with the given card, from 20 to 400 ns."""
    import subprocess
    osdi = tmp_path / "dco.osdi"
    subprocess.run(["openvaf", str(model.ROOT / "model" / "dco_behavioural.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    wave = tmp_path / "dco.txt"
    (tmp_path / "dco.sp").write_text(prescaled_deck(osdi, wave, 0b10, card))
    subprocess.run(["ngspice", "-b", "dco.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = model.measure.read_wrdata(str(wave))
    return model.measure.window_frequency(data["time"], data["v(fmon)"], 0.9, 20e-9, 400e-9)


def test_oscillator_with_the_tune_node_stuck(tmp_path):
    prescaled = stuck_fmon(tmp_path, "f_lo_6=900e6 f_hi_6=700e6 full_rate=0 fine_stuck=50.5")
    assert prescaled == pytest.approx((900e6 - 200e6 * 50.5 / 255) / 8, rel=1e-4)


def test_oscillator_with_the_bank_stuck(tmp_path):
    # the deck sets band 6; the bank stuck at band 7 takes band 7's row
    prescaled = stuck_fmon(tmp_path, "f_lo_6=900e6 f_hi_6=700e6 f_lo_7=800e6 f_hi_7=600e6 full_rate=0 "
                                     "fine_stuck=50.5 band_stuck=7")
    assert prescaled == pytest.approx((800e6 - 200e6 * 50.5 / 255) / 8, rel=1e-4)


# a model run has no wall-clock bound of its own, and a failed run still fails
def test_run_case_has_no_time_bound_and_fails_with_the_run(tmp_path, monkeypatch):
    bounds = []

    def failing(deck, log, timeout_s):
        bounds.append(timeout_s)
        raise model.SimulationError(f"{deck}: ngspice exited with 1")

    monkeypatch.setattr(model.spicerun, "run", failing)
    monkeypatch.setattr(model.loopdeck, "loop_deck", lambda **options: "deck\n")
    env = {"header": "h", "netlist": "n", "vdd": 1.8}
    with pytest.raises(model.SimulationError):
        model.run_case(env, tmp_path, ("library", "osdi"), "cold_12", {}, 12, 16, 128, 1e-6)
    assert bounds == [None]
