#!/usr/bin/env python3
"""Settle bench: times from bias enable to vtune and the DCO frequency within one LSB for good."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CODE_STEP = 8
FINAL_S = 0.3e-6
SECOND_DELAY_S = 20e-9
FREQUENCY_WINDOW_S = 50e-9
COLUMNS = ("time", "v(outp)", "v(outn)", "v(vtune)", "v(enable_in)", "v(marker)")


def rising_edge(t, v, name):
    """Time of the first rising crossing of v through the middle of its swing."""
    level = (v.max() + v.min()) / 2
    if v.max() - v.min() < 0.5:
        raise measure.MeasureError(f"{name} does not switch")
    edges = measure.crossings(t, v, level, "rise")
    if edges.size != 1:
        raise measure.MeasureError(f"{name} rises {edges.size} times, expected once")
    return float(edges[0])


def window_mean(t, v, start, end):
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"fewer than two points between {start:.4g} s and {end:.4g} s")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def period_average(t, v, period):
    """v averaged over one period ending at each point, on a uniform grid from t[0]."""
    dt = period / 50
    grid = np.arange(t[0], t[-1], dt)
    values = np.interp(grid, t, v)
    width = 50
    running = np.concatenate([[0.0], np.cumsum(values)])
    averaged = (running[width:] - running[:-width]) / width
    return grid[width - 1:], averaged


def windowed_frequency(edges):
    """(window end, frequency) for each edge, over the longest span of whole cycles within
    FREQUENCY_WINDOW_S or more before it."""
    ends, values = [], []
    first = 0
    for last in range(edges.size):
        while first + 1 < last and edges[last] - edges[first + 1] >= FREQUENCY_WINDOW_S:
            first += 1
        if edges[last] - edges[first] >= FREQUENCY_WINDOW_S:
            ends.append(edges[last])
            values.append((last - first) / (edges[last] - edges[first]))
    if not ends:
        raise measure.MeasureError("the run is shorter than one frequency window")
    return np.array(ends), np.array(values)


def last_outside(times, values, final, tolerance, start, end):
    """Last time in [start, end) at which values is more than tolerance from final, else start."""
    inside = (times >= start) & (times < end)
    if not np.any(inside):
        raise measure.MeasureError("no samples between the enable and the code step")
    outside = inside & (np.abs(values - final) > tolerance)
    return float(times[outside][-1]) if np.any(outside) else start


def figures(wave):
    missing = [name for name in COLUMNS if name not in wave]
    if missing:
        raise measure.MeasureError(f"no column {', '.join(missing)}")
    t = wave["time"]
    vtune = wave["v(vtune)"]
    enable = rising_edge(t, wave["v(enable_in)"], "the bias enable")
    step = rising_edge(t, wave["v(marker)"], "the code step marker")
    if step - FINAL_S <= enable:
        raise measure.MeasureError("the code step comes before the final window can start")
    second_start = step + SECOND_DELAY_S
    if t[-1] - second_start < FREQUENCY_WINDOW_S:
        raise measure.MeasureError("the run ends too soon after the code step")

    # DCO edges, both directions of the differential output
    differential = wave["v(outp)"] - wave["v(outn)"]
    rises = measure.crossings(t, differential, 0.0, "rise")
    if rises.size < 10:
        raise measure.MeasureError(f"{rises.size} DCO cycles in the run")
    final_edges = rises[(rises >= step - FINAL_S) & (rises < step)]
    second_edges = rises[(rises >= second_start) & (rises <= t[-1])]
    if final_edges.size < 3 or second_edges.size < 3:
        raise measure.MeasureError("too few DCO cycles in the final or the second window")
    final_hz = (final_edges.size - 1) / (final_edges[-1] - final_edges[0])
    second_hz = (second_edges.size - 1) / (second_edges[-1] - second_edges[0])
    lsb_hz = (final_hz - second_hz) / CODE_STEP

    # vtune over whole ring periods, so that the ring's kickback cancels
    period = 1 / final_hz
    smooth_t, smooth_v = period_average(t, vtune, period)
    final_v = window_mean(smooth_t, smooth_v, step - FINAL_S, step)
    second_v = window_mean(smooth_t, smooth_v, second_start, t[-1])
    lsb_v = (second_v - final_v) / CODE_STEP
    if not lsb_v > 0:
        raise measure.MeasureError("vtune does not rise with the fine code")
    if not second_hz < final_hz:
        raise measure.MeasureError("the frequency does not fall as the fine code rises")

    vtune_time = last_outside(smooth_t, smooth_v, final_v, lsb_v, enable, step)
    window_ends, frequencies = windowed_frequency(rises)
    frequency_time = last_outside(window_ends, frequencies, final_hz, lsb_hz, enable, step)

    # drift from the 0.3 us before the final window, which shows whether the final value is final
    before = rises[(rises >= step - 2 * FINAL_S) & (rises < step - FINAL_S)]
    if before.size < 3:
        raise measure.MeasureError("too few DCO cycles before the final window")
    before_hz = (before.size - 1) / (before[-1] - before[0])

    return {
        "lsb_mv": lsb_v * 1e3,
        "lsb_mhz": lsb_hz / 1e6,
        "final_mhz": final_hz / 1e6,
        "vtune_settle_us": (vtune_time - enable) * 1e6,
        "dco_settle_us": (frequency_time - enable) * 1e6,
        "drift_lsb": abs(final_hz - before_hz) / lsb_hz,
    }


def main():
    try:
        wave = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "settle_wave.txt"))
        values = figures(wave)
    except (KeyError, ValueError, measure.MeasureError) as error:
        print(f"settle_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
