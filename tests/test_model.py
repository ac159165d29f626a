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
    edges, windows = model.modulated_edges(450)
    plain = model.loopdeck.ref_edges(450)
    assert windows[0][1] == model.MODULATION_START_EDGE
    assert np.all(edges[:model.MODULATION_START_EDGE] == plain[:model.MODULATION_START_EDGE])
    tone, first, last = windows[0]
    quarter = first + int(round(1 / tone / model.T_REF / 4))
    assert edges[quarter] - plain[quarter] == pytest.approx(model.MODULATION_PS * 1e-12, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.modulated_edges(300)
