#!/usr/bin/env python3
"""Cold start of the loop model alone, at N = 12, 14 and 16, fitted to the corner's own blocks.

The runs and the figure are those of the model bench (model/model.py), on the same card, with the
bands that the band search reads measured and no others. The fine DAC's bit weights and the
detector's fit stay, although they cost a tenth of the tables, because without them a cold start at
tt locked up to 0.68 us earlier."""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import band_table  # noqa: E402
import fit  # noqa: E402
import loop  # noqa: E402
import loopdeck  # noqa: E402
import model  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import SimulationError  # noqa: E402


def main():
    started = time.monotonic()
    env = loop.environment()
    folder = Path(env["folder"]).resolve()

    fitted = model.fitted_card(env, [n / model.T_REF for n in model.DIVIDERS])
    fitted.table.measure([0])
    fitted.refresh()
    built = loopdeck.build(folder / "cosim")

    runs = model.cold_plan()
    results = model.run_measured(env, folder, built, fitted, runs)
    fitted.table.print_rows(env["corner"])
    cpu = model.measurement_cpu_seconds(spicerun.RUN_CPU_SECONDS)
    errors = [f"run {tag}: {results[tag]}" for tag, _, _ in runs if isinstance(results[tag], Exception)]
    errors += model.cold_start_figure(results)

    return model.finish("coldstart", started, errors, cpu)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, band_table.BandTableError, fit.FitError, loop.BenchError, MeasureError,
            SimulationError, OSError, RuntimeError) as error:
        print(f"coldstart: {error}", file=sys.stderr)
        sys.exit(1)
