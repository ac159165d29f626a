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
