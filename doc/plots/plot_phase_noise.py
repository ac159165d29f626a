#!/usr/bin/env python3
"""Free-running DCO phase noise by source, from the record that model/phase_noise.py writes."""

import json
import sys

import numpy as np


def main(record_path, output, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(record_path) as handle:
        record = json.load(handle)
    freqs = np.asarray(record["freqs"], dtype=float)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, values in record["sources"].items():
        axes.semilogx(freqs, values, label=name.replace("_", " "))
    axes.semilogx(freqs, record["total"], "k", linewidth=2, label="total")
    axes.axhline(-92, color="grey", linestyle="--", linewidth=1)
    axes.annotate("-92 dBc/Hz at 1 MHz, budget at ss", (1.1e6, -91), fontsize=7, color="grey")
    axes.set_ylim(max(min(record["total"]) - 40, -200), max(record["total"]) + 10)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"DCO phase noise at {record['corner']}, band {record['band']}, fine {record['fine']}, "
                   f"{record['f0'] / 1e6:.0f} MHz\nestimate from .noise and the ISF (schematic)", fontsize=9)
    axes.text(0.01, 0.01, command, transform=axes.transAxes, fontsize=6)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plot_phase_noise.py RECORD.json OUTPUT.png COMMAND", file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
