#!/usr/bin/env python3
"""Each bank bit's step per unit, from a DCO bench run's 32 bands at both fine ends.

The ring's period grows about linearly with the capacitance that the bank adds to each node, so
1/f over the 32 band codes is fitted by least squares to a constant plus one weight a bit. A bit's
weight over its unit count, divided by bit 3's weight over 8, is its step per unit relative to
bit 3. Used for doc/notes/extracted-band-weights.md; `python3 benches/bank_weights.py RUN_FOLDER VDD`.
"""

import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dco_post  # noqa: E402
import measure  # noqa: E402

UNITS = np.array([1, 2, 4, 8, 16], dtype=float)


def unit_steps(frequencies):
    """Steps per unit relative to bit 3, and the fit's rms residual in % of the mean 1/f, from a
    sequence of 32 band frequencies (band 0 first)."""
    f = np.asarray(frequencies, dtype=float)
    if f.shape != (32,) or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise measure.MeasureError("the bank fit needs 32 positive band frequencies")
    y = 1.0 / f
    design = np.array([[1.0] + [(band >> bit) & 1 for bit in range(5)] for band in range(32)])
    coefficients = np.linalg.lstsq(design, y, rcond=None)[0]
    weights = coefficients[1:]
    if weights[3] <= 0:
        raise measure.MeasureError("bit 3 does not slow the ring")
    per_unit = weights / UNITS / (weights[3] / UNITS[3])
    residual = np.sqrt(np.mean((design @ coefficients - y) ** 2)) / np.mean(y) * 100
    return per_unit, residual


def band_table(folder, vdd):
    """{fine end: 32 frequencies} from a DCO bench run's waveform files."""
    found = {}
    files = sorted(glob.glob(os.path.join(folder, "dco_wave_*.txt")))
    if not files:
        raise measure.MeasureError(f"{folder} has no dco_wave_*.txt")
    for path in files:
        for band, fine, frequency, _ in dco_post.settings(path, vdd):
            found[(band, fine)] = frequency
    table = {}
    for fine in dco_post.FINE_CODES:
        missing = [band for band in range(32) if (band, fine) not in found]
        if missing:
            raise measure.MeasureError(f"{folder}: no band {missing[0]} at fine {fine}")
        table[fine] = [found[(band, fine)] for band in range(32)]
    return table


def main(arguments):
    if len(arguments) != 2:
        raise measure.MeasureError("usage: bank_weights.py RUN_FOLDER VDD")
    for fine, frequencies in band_table(arguments[0], float(arguments[1])).items():
        per_unit, residual = unit_steps(frequencies)
        print(f"fine {fine}: step per unit relative to bit 3, bits 0 to 4: "
              + " ".join(f"{value:.3f}" for value in per_unit) + f" (fit residual {residual:.2f} %)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"bank_weights: {error}", file=sys.stderr)
        sys.exit(1)
