import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import settle_post  # noqa: E402

VDD = 1.8
ENABLE = 20e-9
STEP = 1.1e-6
STOP = 1.22e-6
# the DAC answers the code step a little after the marker, through the buffers and decoder
RESPONSE = 1e-9
CODE_STEP = settle_post.CODE_STEP

# known settling: vtune and the frequency approach their final values exponentially
V_START, V_FINAL, V_LSB, V_TAU = 0.6, 1.1, 3e-3, 50e-9
F_FINAL, F_START_OFFSET, F_LSB, F_TAU = 400e6, 20e6, 0.25e6, 60e-9
COLUMNS = ["time", "v(outp)", "v(outn)", "v(vtune)", "v(enable_in)", "v(marker)"]


def vtune_at(t, direction=1.0):
    t = np.asarray(t, dtype=float)
    after = np.clip(t - ENABLE, 0.0, None)
    v = V_FINAL - (V_FINAL - V_START) * np.exp(-after / V_TAU)
    return np.where(t >= STEP + RESPONSE, v + direction * CODE_STEP * V_LSB, v)


def frequency_at(t, direction=1.0, drift=0.0):
    after = np.clip(np.asarray(t, dtype=float) - ENABLE, 0.0, None)
    f = F_FINAL + F_START_OFFSET * np.exp(-after / F_TAU) + drift * (np.asarray(t) - STEP)
    return np.where(np.asarray(t) >= STEP + RESPONSE, F_FINAL - direction * CODE_STEP * F_LSB, f)


def clock_edges(stop=STOP, direction=1.0, drift=0.0):
    """Times of every half cycle of a clock running at frequency_at(t)."""
    grid = np.linspace(0.0, stop, 400001)
    f = frequency_at(grid, direction, drift)
    phase = np.concatenate([[0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(grid))])
    halves = np.arange(0.5, 2 * phase[-1] - 1) / 2
    return np.interp(halves, phase, grid)


def write_wave(path, direction=1.0, columns=COLUMNS, garble=False, stop=STOP, frequency_direction=1.0,
               drift=0.0):
    edges = clock_edges(stop, frequency_direction, drift)
    edge = 20e-12
    times = [0.0]
    levels = [0.0]
    for index, at in enumerate(edges):
        high = index % 2 == 0
        times += [at - edge / 2, at + edge / 2]
        levels += [0.0 if high else VDD, VDD if high else 0.0]
    times = np.array(times + [stop])
    levels = np.array(levels + [levels[-1]])
    grid = np.unique(np.concatenate([times, np.arange(0.0, stop, 1e-9), [ENABLE, ENABLE + 0.1e-9, STEP, STEP + 0.1e-9, STEP + RESPONSE - 1e-12, STEP + RESPONSE]]))
    grid = grid[grid <= stop]
    outp = np.interp(grid, times, levels)
    data = {
        "time": grid,
        "v(outp)": outp,
        "v(outn)": VDD - outp,
        "v(vtune)": vtune_at(grid, direction),
        "v(enable_in)": np.interp(grid, [0, ENABLE, ENABLE + 0.1e-9, stop], [0, 0, VDD, VDD]),
        "v(marker)": np.interp(grid, [0, STEP, STEP + 0.1e-9, stop], [0, 0, 1, 1]),
    }
    lines = [" ".join(columns)]
    lines += [" ".join(f"{data[name][row]:.12e}" for name in columns) for row in range(grid.size)]
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_vtune_time():
    # the one-period average lags the signal by half a period
    return V_TAU * math.log((V_FINAL - V_START) / V_LSB) + 0.5 / F_FINAL


def expected_frequency_time():
    # window end at which the mean over the 50 ns before it is one LSB above the final value
    window = settle_post.FREQUENCY_WINDOW_S
    gain = F_TAU / window * (math.exp(window / F_TAU) - 1)
    return F_TAU * math.log(F_START_OFFSET * gain / F_LSB)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    path = write_wave(tmp_path_factory.mktemp("settle") / "settle_wave.txt")
    return settle_post.figures(measure.read_wrdata(str(path)))


# known answers
def test_lsb_known_answer(known):
    assert known["lsb_mv"] == pytest.approx(V_LSB * 1e3, rel=0.01)
    assert known["lsb_mhz"] == pytest.approx(F_LSB / 1e6, rel=0.01)
    assert known["final_mhz"] == pytest.approx(F_FINAL / 1e6, rel=1e-4)


def test_vtune_time_known_answer(known):
    assert known["vtune_settle_us"] == pytest.approx(expected_vtune_time() * 1e6, abs=0.004)


def test_frequency_time_known_answer(known):
    # whole cycles in a window of at least 50 ns: within two cycles of the analytic window end
    assert known["dco_settle_us"] == pytest.approx(expected_frequency_time() * 1e6, abs=2 / F_FINAL * 1e6)


def test_settled_signal_shows_no_drift(known):
    assert abs(known["drift_lsb"]) < 0.05


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_drift_known_answer(tmp_path, sign):
    # two LSB over 0.3 us, rising or falling, stopping at the code step; the bench's own LSB comes
    # from the final window's mean, half a window before the step
    slope = sign * 2 * F_LSB / settle_post.FINAL_S
    path = write_wave(tmp_path / "settle_wave.txt", drift=slope)
    values = settle_post.figures(measure.read_wrdata(str(path)))
    lsb = (CODE_STEP * F_LSB - slope * settle_post.FINAL_S / 2) / CODE_STEP
    assert values["lsb_mhz"] == pytest.approx(lsb / 1e6, rel=0.01)
    assert values["drift_lsb"] == pytest.approx(2 * F_LSB / lsb, rel=0.02)


def test_vtune_falling_with_the_code_fails(tmp_path):
    path = write_wave(tmp_path / "settle_wave.txt", direction=-1.0)
    with pytest.raises(MeasureError, match="does not rise"):
        settle_post.figures(measure.read_wrdata(str(path)))


def test_frequency_rising_with_the_code_fails(tmp_path):
    path = write_wave(tmp_path / "settle_wave.txt", frequency_direction=-1.0)
    with pytest.raises(MeasureError, match="does not fall"):
        settle_post.figures(measure.read_wrdata(str(path)))


# the last excursion wins, whichever is larger
@pytest.mark.parametrize("early, late", [(5.0, 2.0), (2.0, 5.0)])
def test_last_outside_picks_the_last_excursion(early, late):
    times = np.linspace(0.0, 10.0, 101)
    values = np.zeros_like(times)
    values[20] = early
    values[60] = late
    assert settle_post.last_outside(times, values, 0.0, 1.0, 0.0, 10.0) == pytest.approx(6.0)


def test_last_outside_returns_the_start_when_always_inside():
    times = np.linspace(0.0, 10.0, 101)
    assert settle_post.last_outside(times, np.zeros_like(times), 0.0, 1.0, 2.0, 8.0) == 2.0


def test_windowed_frequency_known_answer():
    edges = np.arange(0.0, 1e-6, 1 / 300e6)
    ends, values = settle_post.windowed_frequency(edges)
    assert np.allclose(values, 300e6, rtol=1e-9)
    assert ends[0] - edges[0] >= settle_post.FREQUENCY_WINDOW_S


# missing or garbled input
def test_garbled_file_fails(tmp_path):
    path = write_wave(tmp_path / "settle_wave.txt", garble=True)
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(path))


def test_missing_column_fails(tmp_path):
    path = write_wave(tmp_path / "settle_wave.txt", columns=COLUMNS[:-1])
    with pytest.raises(MeasureError, match="v\\(marker\\)"):
        settle_post.figures(measure.read_wrdata(str(path)))


def test_run_that_ends_at_the_step_fails(tmp_path):
    path = write_wave(tmp_path / "settle_wave.txt", stop=STEP + 20e-9)
    with pytest.raises(MeasureError):
        settle_post.figures(measure.read_wrdata(str(path)))


def test_missing_file_fails_with_a_non_zero_exit(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "benches/settle_post.py"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "settle_post" in result.stderr
    assert "=" not in result.stdout
