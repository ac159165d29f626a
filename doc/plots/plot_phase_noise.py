#!/usr/bin/env python3
"""Free-running DCO phase noise by source, from the phase_noise.json of a model bench run."""

import json
import sys

import numpy as np

# the DCO's budget at 1 MHz and ss from the design review
BUDGET_DBC = -92


def main(record_path, output, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(record_path) as handle:
        record = json.load(handle)
    freqs = np.asarray(record["freqs"], dtype=float)
    total = np.asarray(record["total"], dtype=float)
    if freqs.size < 2 or total.shape != freqs.shape or not record["sources"]:
        raise SystemExit(f"{record_path}: no spectrum to plot")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for name, values in record["sources"].items():
        axes.semilogx(freqs, values, linewidth=1, label=name.replace("_", " "))
    axes.semilogx(freqs, total, "k", linewidth=2, label="total")
    axes.plot([1e6], [BUDGET_DBC], "kv", markersize=6, label=f"budget, {BUDGET_DBC} dBc/Hz at 1 MHz")
    axes.axvspan(1e4, 25e6, color="grey", alpha=0.08, label="jitter band, 10 kHz to 25 MHz")
    axes.set_ylim(max(total.min() - 40, -200), total.max() + 10)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"DCO phase noise at {record['corner']}, band {record['band']}, fine {record['fine']}, "
                   f"{record['f0'] / 1e6:.0f} MHz\nestimate from .noise and the ISF (schematic)", fontsize=9)
    axes.text(0.01, 0.01, command, transform=axes.transAxes, fontsize=6)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plot_phase_noise.py RECORD.json OUTPUT.png COMMAND", file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
