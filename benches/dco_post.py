#!/usr/bin/env python3
"""DCO bench's measurement: band table from the waveforms, then range, band overlap and power."""

import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

BANDS = 32
FINE_CODES = (0, 255)
LOW_HZ, HIGH_HZ = 600e6, 800e6
MIN_EDGES = 5


def windows(t, marker):
    """(start, end) of every interval in which the marker is high."""
    high = marker > 0.5
    rises = np.nonzero(~high[:-1] & high[1:])[0] + 1
    falls = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    if high[0] or high[-1] or rises.size != falls.size or np.any(falls <= rises):
        raise measure.MeasureError("measurement windows are not closed pulses")
    return [(t[a], t[b - 1]) for a, b in zip(rises, falls)]


def settings(path, vdd):
    """(band, fine code, frequency in Hz, DCO power in W) for every window of one waveform file."""
    wave = measure.read_wrdata(path)
    names = ["time", "v(outp)", "v(outn)", "v(fine_in)", "v(window)", "i(vdco)"]
    names += [f"v(band_in{bit})" for bit in range(5)]
    missing = [name for name in names if name not in wave]
    if missing:
        raise measure.MeasureError(f"{path}: no column {', '.join(missing)}")
    t = wave["time"]
    differential = wave["v(outp)"] - wave["v(outn)"]

    # fine end from the level of the fine code drive, at one rail or the other
    drive = wave["v(fine_in)"]

    rises = measure.crossings(t, differential, 0.0, "rise")
    falls = measure.crossings(t, differential, 0.0, "fall")
    found = []
    for start, end in windows(t, wave["v(window)"]):
        inside = (t >= start) & (t <= end)
        bits = [wave[f"v(band_in{bit})"][inside] > vdd / 2 for bit in range(5)]
        if any(bit.min() != bit.max() for bit in bits):
            raise measure.MeasureError(f"{path}: the band code changes inside the window at {start:.4g} s")
        band = sum(int(bit[0]) << index for index, bit in enumerate(bits))
        levels = drive[inside] > vdd / 2
        if levels.min() != levels.max():
            raise measure.MeasureError(f"{path}: the fine code changes inside the window at {start:.4g} s")
        if abs(drive[inside] - (vdd if levels[0] else 0.0)).max() > 0.1 * vdd:
            raise measure.MeasureError(f"{path}: the fine code drive is off its rail in the window at {start:.4g} s")
        fine = FINE_CODES[int(levels[0])]

        # Both edges of the differential output count, and the span runs from one edge to the
        # last edge of the same direction, so a duty-cycle error cancels.
        edges = np.sort(np.concatenate([rises[(rises >= start) & (rises <= end)],
                                        falls[(falls >= start) & (falls <= end)]]))
        if edges.size < MIN_EDGES:
            raise measure.MeasureError(f"{path}: {edges.size} edges in the window at {start:.4g} s, need {MIN_EDGES}")
        if (edges.size - 1) % 2:
            edges = edges[:-1]
        frequency = (edges.size - 1) / 2 / (edges[-1] - edges[0])
        power = measure.average_power(t, wave["i(vdco)"], vdd, edges[0], edges[-1])
        found.append((band, fine, frequency, power))
    return found


def band_table(paths, vdd):
    """{(band, fine code): (frequency in Hz, power in W)}, each setting measured exactly once."""
    if not paths:
        raise measure.MeasureError("no waveform files")
    table = {}
    for path in paths:
        for band, fine, frequency, power in settings(path, vdd):
            if (band, fine) in table:
                raise measure.MeasureError(f"band {band} at fine code {fine} is measured twice")
            table[(band, fine)] = (frequency, power)
    absent = [(band, fine) for band in range(BANDS) for fine in FINE_CODES if (band, fine) not in table]
    if absent:
        raise measure.MeasureError(f"{len(absent)} settings not measured, the first band {absent[0][0]} at code {absent[0][1]}")
    return table


def figures(table):
    """The bench's figures from a band table."""
    fast = [table[(band, 0)][0] for band in range(BANDS)]
    slow = [table[(band, 255)][0] for band in range(BANDS)]
    nearest = min(table, key=lambda key: (abs(table[key][0] - HIGH_HZ), key))
    return {
        "f_low_mhz": slow[BANDS - 1] / 1e6,
        "f_high_mhz": fast[0] / 1e6,
        "overlap_pct": measure.band_overlap_pct(fast, slow, LOW_HZ, HIGH_HZ),
        "dco_power_mw": table[nearest][1] * 1e3,
    }


def wave_files(folder):
    return sorted(glob.glob(os.path.join(folder, "dco_wave*.txt")))


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        values = figures(band_table(wave_files(os.environ["SIGNOFF_DIR"]), vdd))
    except (KeyError, ValueError, measure.MeasureError) as error:
        print(f"dco_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
