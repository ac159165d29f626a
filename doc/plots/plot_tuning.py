#!/usr/bin/env python3
"""Plots the DCO's 32 tuning ranges from a run of the dco bench.

Usage: plot_tuning.py RUN_FOLDER [OUTPUT.png] [VDD]
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import dco_post  # noqa: E402
import measure  # noqa: E402


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = argv[1]
    output = argv[2] if len(argv) > 2 else os.path.join(ROOT, "doc", "dco_tuning_tt.png")
    vdd = float(argv[3]) if len(argv) > 3 else 1.8
    try:
        table = dco_post.band_table(dco_post.wave_files(folder), vdd)
    except measure.MeasureError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1

    bands = list(range(dco_post.BANDS))
    fast = [table[(band, 0)][0] / 1e6 for band in bands]
    slow = [table[(band, 255)][0] / 1e6 for band in bands]

    # table for the datasheet
    print("band  code 0 MHz  code 255 MHz  fine range %  kHz/LSB  power mW (code 0)")
    for band in bands:
        step = (fast[band] - slow[band]) / 255 * 1e3
        power = table[(band, 0)][1] * 1e3
        print(f"{band:4d}  {fast[band]:10.1f}  {slow[band]:12.1f}  {100 * (fast[band] / slow[band] - 1):12.1f}"
              f"  {step:7.0f}  {power:8.2f}")

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=120)
    axes.axhspan(600, 800, color="0.9", zorder=0)
    axes.vlines(bands, slow, fast, color="tab:blue", linewidth=3)
    axes.plot(bands, fast, "_", color="tab:blue", markersize=6, label="fine code 0")
    axes.plot(bands, slow, "_", color="tab:red", markersize=6, label="fine code 255")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_yscale("log")
    axes.set_yticks([300, 400, 600, 800, 1000, 1300])
    axes.get_yaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.set_xlim(-1, dco_post.BANDS)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(True, which="major", linewidth=0.3)
    axes.set_title("DCO tuning ranges, schematic, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
