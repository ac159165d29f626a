import math

import numpy as np
import pytest

import phase_noise
from measure import MeasureError

F0 = 800e6


def free_running(freqs):
    return -88 - 20 * np.log10(freqs / 1e6)


def test_random_jitter_known_answer():
    # L(f) = -88 dBc/Hz at 1 MHz falling 20 dB a decade, and a first-order loop with a 1 MHz
    # corner, H = 1/(1 + jf/fc), so |1 - H|^2 = f^2/(f^2 + fc^2). The product is
    # 10^-8.8 fc^2/(f^2 + fc^2), whose integral from 10 kHz to 25 MHz is
    # 10^-8.8 fc (atan 25 - atan 0.01) = 2.410e-3 rad^2. Both sidebands double it, and
    # sqrt(4.821e-3) rad / (2 pi 800 MHz) = 13.81 ps.
    freqs = np.logspace(3, 9, 200)
    h = 1 / (1 + 1j * freqs / 1e6)
    expected = math.sqrt(2 * 10 ** -8.8 * 1e6 * (math.atan(25) - math.atan(0.01))) / (2 * math.pi * F0) * 1e12
    assert expected == pytest.approx(13.81, abs=0.01)
    complex_form = phase_noise.integrate_rj_ps(freqs, free_running(freqs), freqs, h)
    magnitude_form = phase_noise.integrate_rj_ps(freqs, free_running(freqs), freqs, np.abs(h))
    assert complex_form == pytest.approx(13.8, abs=0.05)
    assert magnitude_form == pytest.approx(13.8, abs=0.05)


def test_random_jitter_scales_with_noise_and_frequency():
    freqs = np.logspace(3, 9, 200)
    h = 1 / (1 + 1j * freqs / 1e6)
    base = phase_noise.integrate_rj_ps(freqs, free_running(freqs), freqs, h)
    louder = phase_noise.integrate_rj_ps(freqs, free_running(freqs) + 6.0206, freqs, h)
    assert louder / base == pytest.approx(2.0, rel=1e-3)
    half = phase_noise.integrate_rj_ps(freqs, free_running(freqs), freqs, h, f0=400e6)
    assert half / base == pytest.approx(2.0, rel=1e-6)


def test_random_jitter_wider_loop_gives_less():
    freqs = np.logspace(3, 9, 200)
    narrow = phase_noise.integrate_rj_ps(freqs, free_running(freqs), freqs, 1 / (1 + 1j * freqs / 1e6))
    wide = phase_noise.integrate_rj_ps(freqs, free_running(freqs), freqs, 1 / (1 + 1j * freqs / 3e6))
    assert wide < narrow


@pytest.mark.parametrize(
    "freqs, l_total, transfer_freqs, transfer",
    [
        ([1e3, 1e9], [-60, -180], [1e3, 1e9], [1.0]),
        ([1e3, 1e9], [-60, float("nan")], [1e3, 1e9], [1.0, 0.0]),
        ([1e5, 1e9], [-60, -180], [1e3, 1e9], [1.0, 0.0]),
        ([1e9, 1e3], [-180, -60], [1e3, 1e9], [1.0, 0.0]),
        ([1e3, 1e9], [-60, -180], [1e3, 1e9], [1.3, 0.0]),
        ("garbled", [-60, -180], [1e3, 1e9], [1.0, 0.0]),
        ([], [], [1e3, 1e9], [1.0, 0.0]),
    ],
)
def test_random_jitter_bad_input_fails(freqs, l_total, transfer_freqs, transfer):
    with pytest.raises(MeasureError):
        phase_noise.integrate_rj_ps(freqs, l_total, transfer_freqs, transfer)


def kicked_crossings(isf, charge, drift=0.0, cycles_between=7):
    """Rising crossings of an oscillator of 1.25 ns whose phase jumps by isf(x) * charge at
    each kick, with kicks walking through the cycle, and a slow linear drift of its period."""
    period = 1.25e-9
    kicks = []
    count = 24
    t, phase, crossings = 0.0, 0.0, []
    kick_index = 0
    for cycle in range(count * cycles_between + 8):
        local = period * (1 + drift * cycle)
        start = t
        t = start + local
        crossings.append(t)
        if cycle % cycles_between == 3 and kick_index < count:
            x = (kick_index + 0.3) / count
            kick_at = t + x * local
            kicks.append(kick_at)
            # the phase advance moves every later crossing earlier
            t -= isf(x) * charge / (2 * math.pi) * local
            kick_index += 1
    return np.array(crossings), np.array(kicks)


@pytest.mark.parametrize("drift", [0.0, 5e-7])
def test_isf_extraction_known_answer(drift):
    def isf(x):
        return 3e12 * math.sin(2 * math.pi * x + 0.4) + 0.5e12

    crossings, kicks = kicked_crossings(isf, 2e-15, drift)
    phases, gains = phase_noise.isf_from_crossings(crossings, kicks, 2e-15)
    assert phases.size == kicks.size
    expected = np.array([isf(x) for x in phases])
    assert np.max(np.abs(gains - expected)) < 0.05e12
    grid, on_grid = phase_noise.isf_on_grid(phases, gains, 64)
    assert np.mean(on_grid) == pytest.approx(0.5e12, rel=0.05)


def test_isf_extraction_sign():
    crossings, kicks = kicked_crossings(lambda x: 1e12, 2e-15)
    _, gains = phase_noise.isf_from_crossings(crossings, kicks, 2e-15)
    assert np.all(gains > 0)
    _, gains = phase_noise.isf_from_crossings(crossings, kicks, -2e-15)
    assert np.all(gains < 0)


def test_isf_extraction_bad_input_fails():
    crossings, kicks = kicked_crossings(lambda x: 1e12, 2e-15)
    with pytest.raises(MeasureError):
        phase_noise.isf_from_crossings(crossings[::-1], kicks, 2e-15)
    with pytest.raises(MeasureError):
        phase_noise.isf_from_crossings(crossings, kicks, 0.0)
    with pytest.raises(MeasureError):
        phase_noise.isf_from_crossings(crossings[:20], kicks, 2e-15)
    with pytest.raises(MeasureError):
        phase_noise.isf_from_crossings("garbled", kicks, 2e-15)


def test_source_combination_known_answer():
    offsets = np.array([1e5, 1e6])
    points = 32
    x = (np.arange(points) + 0.5) / points
    gain = 2e12 * np.cos(2 * math.pi * x) + 1e12
    thermal = np.full(points, 1e-23)
    flicker = np.tile(1e-20 * 1e6 / offsets, (points, 1))
    thermal_power, flicker_power = phase_noise.source_dbc(gain, thermal, flicker, offsets)
    # rms^2 of the ISF is 1e24 + 2e24, the DC value 1e12
    omega2 = (2 * math.pi * offsets) ** 2
    assert thermal_power == pytest.approx(3e24 * 1e-23 / (2 * omega2), rel=1e-6)
    assert flicker_power == pytest.approx(1e24 * 1e-20 * 1e6 / offsets / (2 * omega2), rel=1e-6)


def test_source_combination_noise_only_while_isf_is_high():
    # noise present only in the half cycle where the ISF is positive counts against both halves
    points = 40
    x = (np.arange(points) + 0.5) / points
    gain = np.where(x < 0.5, 1e12, -1e12)
    thermal = np.where(x < 0.5, 1e-23, 0.0)
    flicker = np.where(x < 0.5, 1e-20, 0.0)[:, None] * np.ones((1, 1))
    thermal_power, flicker_power = phase_noise.source_dbc(gain, thermal, flicker, np.array([1e6]))
    omega2 = (2 * math.pi * 1e6) ** 2
    assert thermal_power == pytest.approx(0.5 * 1e24 * 1e-23 / (2 * omega2))
    assert flicker_power[0] == pytest.approx(0.25 * 1e24 * 1e-20 / (2 * omega2))


def test_total_adds_powers():
    total = phase_noise.total_dbc({"a": np.array([-100.0, -90.0]), "b": np.array([-100.0, -120.0])})
    assert total[0] == pytest.approx(-96.99, abs=0.01)
    assert total[1] == pytest.approx(-89.996, abs=0.001)


def test_tuning_noise_known_answer():
    # 100 MHz/V and 1e-16 V^2/Hz give S_phi = 1e16 * 1e-16 / f^2, L = 1/(2 f^2)
    assert phase_noise.tuning_dbc(100e6, np.array([1e-16]), np.array([1e6]))[0] == pytest.approx(-123.01, abs=0.01)


def test_combination_bad_input_fails():
    with pytest.raises(MeasureError):
        phase_noise.source_dbc(np.ones(4), np.ones(3), np.ones((4, 1)), np.array([1e6]))
    with pytest.raises(MeasureError):
        phase_noise.source_dbc(np.ones(4), -np.ones(4), np.ones((4, 1)), np.array([1e6]))
    with pytest.raises(MeasureError):
        phase_noise.total_dbc({})
    with pytest.raises(MeasureError):
        phase_noise.total_dbc({"a": np.zeros(2), "b": np.zeros(3)})
    with pytest.raises(MeasureError):
        phase_noise.to_dbc(np.array([0.0]))


def test_stage_devices_follow_the_schematic(tmp_path):
    devices = phase_noise.stage_devices()
    assert devices["xnm1"].startswith("sky130_fd_pr__nfet_01v8 w=4 l=0.15")
    assert devices["xnm3"].startswith("sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9")
    assert devices["xnm1"] in phase_noise.GROUPS["input_nm1"]
    garbled = tmp_path / "stage.spice"
    garbled.write_text("* no devices\nxnm1 outn inp\n")
    with pytest.raises(phase_noise.MeasureError):
        phase_noise.stage_devices(str(garbled))


# kick schedule and the half-kick check

def test_kick_schedule_pairs_half_kicks_at_the_same_phase():
    period = 1.25e-9
    times, charges, pairs = phase_noise.kick_schedule(20e-9, period, kicks=24, spacing=6, half_every=4,
                                                      charge=4e-15)
    assert times.size == 30 and len(pairs) == 6
    assert np.all(np.diff(times) > 5 * period)
    for full, half in pairs:
        assert charges[full] == pytest.approx(4e-15)
        assert charges[half] == pytest.approx(2e-15)
        assert times[half] - times[full] == pytest.approx(6 * period, rel=1e-9)
    full_times = np.delete(times, [half for _, half in pairs])
    offsets = ((full_times - 20e-9) / period) % 1
    assert offsets == pytest.approx((np.arange(24) + 0.5) / 24, abs=1e-6)


def kicked_at(kick_times, charges, response, period=1.25e-9, cycles=None):
    """Rising crossings of a 1.25 ns oscillator kicked at the given times, where
    response(x, charge) is the phase advance in rad of a kick at phase x of the cycle."""
    order = np.argsort(kick_times)
    kick_times, charges = np.asarray(kick_times)[order], np.asarray(charges)[order]
    cycles = cycles or int(kick_times[-1] / period) + 12
    crossings, t, next_kick = [], 0.0, 0
    for _ in range(cycles):
        t += period
        while next_kick < kick_times.size and kick_times[next_kick] < t:
            x = 1 - (t - kick_times[next_kick]) / period
            t -= response(x, charges[next_kick]) / (2 * math.pi) * period
            next_kick += 1
        crossings.append(t)
    inverse = np.argsort(order)
    return np.array(crossings), kick_times, charges, inverse


def isf_shape(x):
    return 3e12 * math.sin(2 * math.pi * x + 0.4) + 0.5e12


def half_kick_error(response):
    times, charges, pairs = phase_noise.kick_schedule(20e-9, 1.25e-9 * 1.003, kicks=24, spacing=6)
    crossings, sorted_times, sorted_charges, inverse = kicked_at(times, charges, response)
    phases, gains = phase_noise.isf_from_crossings(crossings, sorted_times, sorted_charges)
    return phase_noise.linearity_error(phases[inverse], gains[inverse], pairs)


def test_half_kicks_of_a_linear_oscillator_pass():
    # the schedule's period is 0.3 % off the oscillator's, as the short search run's is
    # and the half kick's phase is read off the full kicks' ISF between their points
    assert abs(half_kick_error(lambda x, q: isf_shape(x) * q)) < 0.03


def test_half_kicks_of_a_saturating_oscillator_fail():
    # the shift per coulomb falls as 1 - q / 8 fC: 0.5 of the ISF at 4 fC, 0.75 at 2 fC, so the
    # half kick's gain is 1.5 times the full kicks'
    error = half_kick_error(lambda x, q: isf_shape(x) * q * (1 - q / 8e-15))
    assert error == pytest.approx(0.5, abs=0.05)


def test_linearity_error_worst_in_both_orders():
    phases = np.array([0.1, 0.3, 0.5, 0.7, 0.9, 0.3, 0.7])
    gains = np.array([1.0, 1.0, 1.0, 1.0, 1.0, 1.05, 0.85]) * 1e12
    first = phase_noise.linearity_error(phases, gains, [(1, 5), (3, 6)])
    second = phase_noise.linearity_error(phases, gains, [(3, 6), (1, 5)])
    assert first == pytest.approx(-0.15) and second == pytest.approx(-0.15)
    swapped = np.array([1.0, 1.0, 1.0, 1.0, 1.0, 0.85, 1.05]) * 1e12
    assert phase_noise.linearity_error(phases, swapped, [(1, 5), (3, 6)]) == pytest.approx(-0.15)


def test_linearity_error_near_a_zero_of_the_isf_uses_half_the_peak():
    phases = np.array([0.0, 0.25, 0.5, 0.75, 0.5])
    gains = np.array([2.0, 0.0, -2.0, 0.0, -2.1]) * 1e12
    assert phase_noise.linearity_error(phases, gains, [(2, 4)]) == pytest.approx(0.05)
    gains[4] = 0.2e12
    assert phase_noise.linearity_error(np.array([0.0, 0.25, 0.5, 0.75, 0.25]), gains,
                                       [(1, 4)]) == pytest.approx(0.2)


def test_linearity_error_follows_the_slope_to_the_half_kicks_phase():
    # full kicks on a ramp of 10e12 rad/C a cycle, the half kick 0.02 of a cycle after its own
    phases = np.array([0.2, 0.3, 0.4, 0.5, 0.32])
    gains = (1 + 10 * (phases - 0.2)) * 1e12
    assert phase_noise.linearity_error(phases, gains, [(1, 4)]) == pytest.approx(0.0, abs=1e-9)
    gains[4] = gains[1]
    assert phase_noise.linearity_error(phases, gains, [(1, 4)]) == pytest.approx(-0.2 / 2.2, rel=1e-6)


@pytest.mark.parametrize(
    "phases, gains, pairs",
    [
        ([0.1, 0.5, 0.9, 0.5], [1.0, 1.0, 1.0, 1.0], []),
        ([0.1, 0.5, 0.9, 0.5], [1.0, 1.0, 1.0, 1.0], [(1, 7)]),
        ([0.1, 0.5, float("nan"), 0.5], [1.0, 1.0, 1.0, 1.0], [(1, 3)]),
        ([0.1, 0.5, 0.9], [1.0, 1.0, 1.0, 1.0], [(1, 2)]),
        ([0.1, 0.5, 0.9, 0.5], [0.0, 0.0, 0.0, 1.0], [(1, 3)]),
        ([0.1, 0.5, 0.9, 0.5, 0.6], [1.0, 1.0, 1.0, 1.0, 1.0], [(1, 3), (3, 4)]),
        ("garbled", [1.0, 1.0, 1.0, 1.0], [(1, 3)]),
    ],
)
def test_linearity_error_bad_input_fails(phases, gains, pairs):
    with pytest.raises(MeasureError):
        phase_noise.linearity_error(phases, gains, pairs)


# jitter transfer from the model's tones

TONES = np.array([1.0e6, 2.5e6, 5.0e6, 10.0e6])


def test_error_transfer_reproduces_a_first_order_loop():
    # R9's case again, but with H known only at the model's four tones
    h = 1 / (1 + 1j * TONES / 1e6)
    grid, shaped = phase_noise.error_transfer(TONES, h)
    exact = np.abs(1 - 1 / (1 + 1j * grid / 1e6))
    below = grid < 1e6
    assert np.abs(1 - shaped[below]) == pytest.approx(exact[below], rel=1e-6)
    assert np.max(np.abs(np.abs(1 - shaped) / exact - 1)) < 0.08
    freqs = np.logspace(3, 9, 200)
    rj = phase_noise.integrate_rj_ps(freqs, free_running(freqs), grid, shaped)
    assert rj == pytest.approx(13.8, rel=0.03)


def test_error_transfer_second_order_loop_is_not_underestimated():
    # a type-II loop's |1 - H| falls as f^2 below its corner, the first-order extension as f
    fn, zeta = 3e6, 0.7
    s = 1j * TONES / fn
    h = (2 * zeta * s + 1) / (s ** 2 + 2 * zeta * s + 1)
    grid, shaped = phase_noise.error_transfer(TONES, h)
    s = 1j * grid / fn
    exact = np.abs(1 - (2 * zeta * s + 1) / (s ** 2 + 2 * zeta * s + 1))
    below = grid < TONES[0]
    assert np.all(np.abs(1 - shaped[below]) >= exact[below])
    assert np.abs(1 - shaped[-1]) == pytest.approx(max(exact[-1], 1.0), rel=0.05)


def test_error_transfer_follows_a_wider_loop_down():
    narrow = phase_noise.error_transfer(TONES, 1 / (1 + 1j * TONES / 1e6))
    wide = phase_noise.error_transfer(TONES, 1 / (1 + 1j * TONES / 3e6))
    freqs = np.logspace(3, 9, 200)
    assert (phase_noise.integrate_rj_ps(freqs, free_running(freqs), *wide)
            < phase_noise.integrate_rj_ps(freqs, free_running(freqs), *narrow))


@pytest.mark.parametrize(
    "tones, transfer",
    [
        ([1e6], [0.5]),
        ([2e6, 1e6], [0.5, 0.3]),
        ([1e6, 2e6], [0.5]),
        ([1e6, 2e6], [1.0, 0.5]),
        ([1e6, float("nan")], [0.5, 0.3]),
        ("garbled", [0.5, 0.3]),
    ],
)
def test_error_transfer_bad_input_fails(tones, transfer):
    with pytest.raises(MeasureError):
        phase_noise.error_transfer(tones, transfer)


def test_read_transfer_of_the_model_bench(tmp_path):
    path = tmp_path / "transfer.csv"
    path.write_text("tone_hz,magnitude,phase_deg\n1e+06,1.1,-20\n2.5e+06,0.9,-60\n")
    tones, h = phase_noise.read_transfer(str(path))
    assert tones == pytest.approx([1e6, 2.5e6])
    assert h[0] == pytest.approx(1.1 * complex(math.cos(math.radians(-20)), math.sin(math.radians(-20))))
    assert np.angle(h[1], deg=True) == pytest.approx(-60)


@pytest.mark.parametrize(
    "text",
    [
        "tone_hz,magnitude,phase_deg\n1e+06,1.1,-20\n",
        "tone_hz,magnitude,phase_deg\n1e+06,1.1,-20\n2.5e+06,0.9\n",
        "tone_hz,magnitude,phase_deg\n1e+06,1.1,-20\n2.5e+06,0.9,garbled\n",
        "tone_hz,magnitude,phase_deg\n2.5e+06,1.1,-20\n1e+06,0.9,-60\n",
        "",
    ],
)
def test_read_transfer_garbled_fails(tmp_path, text):
    path = tmp_path / "transfer.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        phase_noise.read_transfer(str(path))
    with pytest.raises(MeasureError):
        phase_noise.read_transfer(str(tmp_path / "missing.csv"))


# the core's body at the top level, from the schematic or the flat extracted netlist
def test_flatten_core_schematic_and_flat(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt dco_core vdd vss vtune\nxstage0 vdd vss ring3n ring3p dco_stage\n.ends dco_core\n")
    body, separator = phase_noise.flatten_core(str(schematic))
    assert separator == "." and body == "xstage0 vdd 0 ring3n ring3p dco_stage"
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt dco_core vdd vss vtune\nX3 ring0n xbank_ring0p_bot0 sky130_fd_pr__cap_mim_m3_1 l=2.45 w=2.45\n"
                    "C1 ring0p vss 1.2f\n.ends\n")
    body, separator = phase_noise.flatten_core(str(flat))
    assert separator == "_" and "C1 ring0p 0 1.2f" in body
    assert "v(xbank_ring0p_bot0)=0.9" in phase_noise.plate_ics(separator)


def test_flatten_core_without_the_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt bias vdd vss\n.ends bias\n")
    with pytest.raises(MeasureError):
        phase_noise.flatten_core(str(path))


# a run has no wall-clock bound, keeps its CPU time and still fails on an error line
def test_run_ngspice_has_no_time_bound_and_fails_a_bad_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(phase_noise.spicerun, "RUN_CPU_SECONDS", {})
    bounds = []
    run = phase_noise.spicerun.run
    monkeypatch.setattr(phase_noise.spicerun, "run",
                        lambda deck, log, timeout_s: bounds.append(timeout_s) or run(deck, log, timeout_s))
    seconds = phase_noise.run_ngspice("divider\nr1 a b 1k\nr2 b 0 1k\nv1 a 0 1\n.control\nset num_threads=1\nop\n"
                                      "print v(b)\n.endc\n.end\n", str(tmp_path), "divider")
    assert bounds == [None]
    assert phase_noise.spicerun.RUN_CPU_SECONDS["divider"] == seconds
    assert "v(b) = 5.000000e-01" in (tmp_path / "divider.log").read_text()
    with pytest.raises(phase_noise.SimulationError):
        phase_noise.run_ngspice("broken\nx1 a 0 nothing_here\n.control\nset num_threads=1\nop\n.endc\n.end\n",
                                str(tmp_path), "broken")


def test_deck_cpu_seconds_counts_the_estimates_decks_alone():
    seconds = {"isf": 60.0, "search_band5": 6.0, "noise_input_nm1": 3.0, "noise_tuned_latch_pm3_nm3": 2.0,
               "vtune_noise": 1.0, "table_bands0_part0": 100.0, "relock_12_16": 50.0, "fit_detector": 7.0,
               "quiet_up": 9.0}
    assert phase_noise.deck_cpu_seconds(seconds) == pytest.approx(72.0)
    assert phase_noise.deck_cpu_seconds({}) == 0


def canned_estimate(*arguments):
    freqs = phase_noise.OFFSETS.copy()
    total = free_running(freqs)
    return {"freqs": freqs, "sources": {"ring thermal": total}, "total": total, "f0": F0,
            "kvco_hz_per_v": -80e6, "isf_rms": 6e11, "isf_dc": -1.5e10, "linearity": 0.02,
            "corner": "tt", "band": 5, "fine": 152}


# the estimate runs on the pool and its figures wait for it and for the transfer of the same run
def test_model_figures_wait_for_the_estimate_and_the_transfer(tmp_path, monkeypatch, capsys):
    from concurrent.futures import ThreadPoolExecutor
    monkeypatch.setattr(phase_noise, "estimate", canned_estimate)
    monkeypatch.setattr(phase_noise.spicerun, "RUN_CPU_SECONDS", {"isf": 120.0, "relock_12_16": 600.0})
    env = {"header": "h", "netlist": "n", "vdd": 1.8, "corner": "tt"}
    (tmp_path / "phase_noise").mkdir()
    with ThreadPoolExecutor(max_workers=1) as pool:
        figures = phase_noise.start_model_figures(env, tmp_path, 5, 152, pool)
        (tmp_path / "transfer.csv").write_text("tone_hz,magnitude,phase_deg\n1e6,0.9,-20\n1e7,0.1,-80\n")
        figures()
    printed = capsys.readouterr().out
    assert "pn_1mhz_dbc = -88.00" in printed and "rj_ps = " in printed
    assert "phase_noise_cpu_minutes = 2\n" in printed
    assert (tmp_path / "phase_noise" / "phase_noise.json").is_file()


def test_model_figures_fail_without_transfer_or_estimate(tmp_path, monkeypatch, capsys):
    from concurrent.futures import ThreadPoolExecutor
    env = {"header": "h", "netlist": "n", "vdd": 1.8, "corner": "tt"}
    (tmp_path / "phase_noise").mkdir()
    monkeypatch.setattr(phase_noise, "estimate", canned_estimate)
    with ThreadPoolExecutor(max_workers=1) as pool:
        figures = phase_noise.start_model_figures(env, tmp_path, 5, 152, pool)
        with pytest.raises(MeasureError, match="transfer.csv: no such file"):
            figures()

    def failing(*arguments):
        raise MeasureError("ring0n does not oscillate")

    monkeypatch.setattr(phase_noise, "estimate", failing)
    (tmp_path / "transfer.csv").write_text("tone_hz,magnitude,phase_deg\n1e6,0.9,-20\n1e7,0.1,-80\n")
    with ThreadPoolExecutor(max_workers=1) as pool:
        figures = phase_noise.start_model_figures(env, tmp_path, 5, 152, pool)
        with pytest.raises(MeasureError, match="does not oscillate"):
            figures()
    assert "pn_1mhz_dbc" not in capsys.readouterr().out
