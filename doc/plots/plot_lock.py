#!/usr/bin/env python3
"""Lock transient of a loop bench run: phase error, fine code and lock against time."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "benches"))

import measure  # noqa: E402
from measure import phase_errors  # noqa: E402


TITLE = "Closed loop on transistors, {corner}, N = 16, from preset codes (schematic)"
SUPPLY = {"tt": 1.8, "ss": 1.71, "ff": 1.89}


def main(folder, output, corner):
    if corner not in SUPPLY:
        raise measure.MeasureError(f"no supply known for corner {corner!r}")
    vdd = SUPPLY[corner]
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = measure.read_wrdata(os.path.join(folder, "loop.txt"))
    refs, errors = phase_errors(data, vdd)
    time_us = data["time"] * 1e6

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2))
    axes[0].plot(refs * 1e6, errors * 1e12, ".", markersize=3)
    axes[0].set_ylabel("div - ref (ps)")
    # before ACQUIRE the divided clock is free and its phase means nothing to the loop
    axes[0].set_ylim(-2000, 2000)
    axes[1].plot(time_us, data["fine"], linewidth=0.8, label="fine code")
    axes[1].plot(time_us, data["integrator"], linewidth=0.8, label="integrator")
    axes[1].set_ylabel("code (LSB)")
    axes[1].legend(loc="best", fontsize=7)
    axes[2].plot(time_us, data["lock"], linewidth=0.8, label="lock")
    axes[2].plot(time_us, data["state"] / 6.0, linewidth=0.8, label="state / 6")
    axes[2].set_ylabel("logic")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="best", fontsize=7)
    axes[0].set_title(TITLE.format(corner=corner), fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png [CORNER]")
    # the corner defaults to the run folder's name, as signoff names it
    corner = sys.argv[3] if len(sys.argv) == 4 else os.path.basename(os.path.normpath(sys.argv[1]))
    try:
        main(sys.argv[1], sys.argv[2], corner)
    except measure.MeasureError as error:
        sys.exit(f"plot_lock: {error}")
