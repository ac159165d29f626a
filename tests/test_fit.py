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


def test_detector_readings_known_answer():
    skews = [-4, 4, -6, 6, -8, 8]
    times, ref, div, sign = detector_waves(skews, 0.0, 1.5e-9)
    rows = fit.detector_readings(times, ref, div, sign, 1.8, len(skews))
    assert [row[0] * 1e12 for row in rows] == pytest.approx(skews, abs=0.01)
    assert [row[1] for row in rows] == [False, True, False, True, False, True]
    assert [row[2] for row in rows] == pytest.approx([1.5e-9] * 6, abs=2e-12)


def test_detector_readings_reject_a_short_run():
    skews = [-4, 4, -6, 6]
    times, ref, div, sign = detector_waves(skews, 0.0, 1.5e-9)
    with pytest.raises(fit.FitError):
        fit.detector_readings(times, ref, div, sign, 1.8, len(skews) + 1)


def test_detector_readings_reject_a_sign_between_the_rails():
    skews = [-4, 4, -6, 6]
    times, ref, div, sign = detector_waves(skews, 0.0, 1.5e-9)
    with pytest.raises(fit.FitError):
        fit.detector_readings(times, ref, div, 0.5 * sign + 0.45, 1.8, len(skews))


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


def test_product_skews_straddle_the_wire_loaded_decision_point():
    # the sources are centred 40 ps early, and div arrives about 48 ps late at the pins
    pins = np.array(fit.DETECTOR_SKEWS_PS) + 48
    assert pins.min() < -23 - 2 * fit.DETECTOR_LARGE_PS and pins.max() > -23 + 2 * fit.DETECTOR_LARGE_PS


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
