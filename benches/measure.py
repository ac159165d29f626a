"""Waveform measurements shared by the benches and the loop script."""

import math
import os

import numpy as np


class MeasureError(Exception):
    """A measurement could not be made from its input."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed line: {line.strip()[:60]}") from None
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: first column is not time (set wr_singlescale and wr_vecnames)")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level in the given direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value vectors differ in length or are too short")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window_frequency(t, v, level, t0, t1):
    """Mean frequency in Hz from the rising crossings inside [t0, t1]."""
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising edges between {t0:.4g} s and {t1:.4g} s, need 3")
    return (edges.size - 1) / (edges[-1] - edges[0])


def band_overlap_pct(fast_hz, slow_hz, low_hz, high_hz):
    """Least overlap of adjacent bands reaching into [low_hz, high_hz], in % of the smaller fine range.

    Band b spans slow_hz[b] to fast_hz[b]. A higher band code is slower, so band b + 1 overlaps
    band b by fast_hz[b + 1] - slow_hz[b].
    """
    fast = np.asarray(fast_hz, dtype=float)
    slow = np.asarray(slow_hz, dtype=float)
    if fast.shape != slow.shape or fast.ndim != 1 or fast.size < 2:
        raise MeasureError("band tables differ in length or hold fewer than two bands")
    if not (np.all(np.isfinite(fast)) and np.all(np.isfinite(slow))):
        raise MeasureError("a band frequency is not finite")
    if np.any(fast <= slow):
        band = int(np.nonzero(fast <= slow)[0][0])
        raise MeasureError(f"band {band} is not faster at fine code 0 than at 255")
    reaching = (fast >= low_hz) & (slow <= high_hz)
    worst = None
    for band in range(fast.size - 1):
        overlap = fast[band + 1] - slow[band]
        # a gap that opens inside the range counts even where one band lies outside it
        gap_inside = overlap < 0 and fast[band + 1] < high_hz and slow[band] > low_hz
        if not ((reaching[band] and reaching[band + 1]) or gap_inside):
            continue
        span = min(fast[band] - slow[band], fast[band + 1] - slow[band + 1])
        share = 100.0 * overlap / span
        worst = share if worst is None else min(worst, share)
    if worst is None:
        raise MeasureError(f"no band reaches into {low_hz:.4g} to {high_hz:.4g} Hz")
    return worst


def tie_pp(edge_times, period):
    """Peak-to-peak time-interval error of edges against an ideal clock with a best-fit offset."""
    edges = np.asarray(edge_times, dtype=float)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges, need 3 for a time-interval error")
    if not period > 0:
        raise MeasureError("the ideal period must be positive")
    index = np.rint((edges - edges[0]) / period)
    if np.any(np.diff(index) != 1):
        raise MeasureError("an edge is missing or doubled against the ideal period")
    error = edges - edges[0] - index * period
    return float(error.max() - error.min())


def average_power(t, current, vdd, t0, t1):
    """Power in watts delivered by a supply over [t0, t1], from its ngspice branch current."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape:
        raise MeasureError("time and current vectors differ in length")
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 2 or not t1 > t0:
        raise MeasureError(f"fewer than two points between {t0:.4g} s and {t1:.4g} s")
    charge = np.trapezoid(current[inside], t[inside])
    power = -vdd * charge / (t[inside][-1] - t[inside][0])
    if not math.isfinite(power):
        raise MeasureError("power is not finite")
    return float(power)


def phase_errors(data, vdd):
    """Divided clock minus reference at every reference edge, nearest divided edge."""
    refs = crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    divs = crossings(data["time"], data["v(xana.div)"], vdd / 2, "rise")
    if refs.size == 0 or divs.size == 0:
        raise MeasureError("no reference or divided-clock edge in the run")
    nearest = divs[np.abs(divs[None, :] - refs[:, None]).argmin(axis=1)]
    return refs, nearest - refs


def edge_signs(data, vdd, refs, before=0.5e-9):
    """The detector's sign after each reference edge but the last, read `before` the next edge:
    True where the divided clock was early (sign high)."""
    refs = np.asarray(refs, dtype=float)
    if refs.size < 2:
        raise MeasureError("the signs need two or more reference edges")
    times = data["time"]
    reads = refs[1:] - before
    if reads[0] < times[0] or reads[-1] > times[-1]:
        raise MeasureError("a sign would be read outside the run")
    values = np.interp(reads, times, data["v(sign)"])
    if np.any((values > 0.1 * vdd) & (values < 0.9 * vdd)):
        raise MeasureError("the sign sits between the rails where it is read")
    return values > vdd / 2
