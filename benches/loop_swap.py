#!/usr/bin/env python3
"""Closed loop on a mixed analog top: the named block groups on transistors, the rest behavioural."""

import argparse
import hashlib
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import band_table  # noqa: E402
import loop  # noqa: E402
import loop_behavioural as bench  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

ALL_LEAVES = [cell for cells in loopdeck.GROUPS.values() for cell in cells]


def parse_groups(text):
    """Comma-separated block groups, "none" for none and "all" for every one."""
    if text == "all":
        return frozenset(loopdeck.GROUPS)
    if text in ("", "none"):
        return frozenset()
    try:
        return loopdeck.transistor_groups(text.split(","))
    except loopdeck.DeckError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def transistor_codes(folder, header, netlist, n):
    """Band and fine code for N x 50 MHz, from the band table of the transistor analog top in folder/circuits."""
    if n != loop.N:
        raise bench.BenchError(f"the band table picks codes for N = {loop.N} only; give --codes for N = {n}")
    env = {"header": str(header), "netlist": str(netlist), "root": str(folder), "vdd": bench.VDD,
           "folder": str(folder)}
    before = os.times()
    coarse = band_table.table_frequencies(env, [(band, 128) for band in range(32)], "table_bands")
    band = loop.choose_band(coarse)
    points = band_table.table_frequencies(env, [(band, code) for code in band_table.FINE_POINTS], "table_fine")
    fine = loop.choose_fine(band_table.FINE_POINTS, points)
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    print(f"band table: band {band} at fine 128 runs at {coarse[band] / 1e6:.1f} MHz; fine "
          + ", ".join(f"{code} {frequency / 1e6:.1f}" for code, frequency in zip(band_table.FINE_POINTS, points))
          + f" MHz; {cpu / 60:.3g} CPU minutes")
    return band, fine


def copy_schematics(leaves, folder):
    """Copy the schematics a run reads into folder/circuits, so that every pass reads the same ones.
    Returns each with the start of its SHA-1, to tie the figures to them."""
    names = list(leaves) + ["hasten_analog"]
    circuits = folder / "circuits"
    circuits.mkdir(exist_ok=True)
    marks = []
    for name in names:
        text = (ROOT / "circuits" / f"{name}.spice").read_bytes()
        (circuits / f"{name}.spice").write_bytes(text)
        marks.append(f"{name} {hashlib.sha1(text).hexdigest()[:8]}")
    return ", ".join(marks)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistors", type=parse_groups, default=frozenset(),
                        help="block groups on transistors, comma-separated from "
                             + ", ".join(loopdeck.GROUPS) + " (or none, all)")
    parser.add_argument("--folder", type=Path, help="run folder (default build/loop_swap/<groups>)")
    parser.add_argument("--build", type=Path, default=loopdeck.BUILD, help="folder of the logic library and DCO model")
    parser.add_argument("--n", type=int, default=16, choices=(12, 14, 16))
    parser.add_argument("--codes", type=int, nargs=2, metavar=("BAND", "FINE"),
                        help="preset codes, instead of the model's law or the transistor band table")
    parser.add_argument("--phase-error-ps", type=float, default=300.0,
                        help="divided clock late by this much at the first sample of ACQUIRE")
    parser.add_argument("--cycles", type=int, default=100, help="reference cycles after the phase step")
    arguments = parser.parse_args()
    groups = arguments.transistors
    name = "-".join(group for group in loopdeck.GROUPS if group in groups) or "none"
    folder, library, osdi = bench.prepare(arguments.folder or ROOT / "build" / "loop_swap" / name, arguments.build)

    # the band table runs the whole transistor top, so it needs every leaf cell
    measured = "oscillator" in groups and not arguments.codes
    leaves = ALL_LEAVES if measured else loopdeck.leaf_cells(groups)
    # outside signoff the core is its schematic, which needs its stage and bank
    if "dco_core" in leaves:
        leaves = [part for leaf in leaves for part in (("dco_stage", "cap_bank", leaf) if leaf == "dco_core" else (leaf,))]
    missing = [leaf for leaf in leaves if not (ROOT / "circuits" / f"{leaf}.spice").is_file()]
    if missing:
        raise bench.BenchError(f"no schematic yet for {', '.join(missing)}")
    print(f"schematics: {copy_schematics(leaves, folder)}")
    header, netlist = bench.write_header(folder, "tt", bench.VDD, 27, leaves, folder / "circuits")
    if arguments.codes:
        band, fine = arguments.codes
    elif measured:
        band, fine = transistor_codes(folder, header, netlist, arguments.n)
    else:
        band, fine = bench.preset_codes(arguments.n)

    common = dict(analog=groups, header=header, netlist=netlist, root=folder, n=arguments.n, band=band, fine=fine,
                  cosim=library, dco_osdi=osdi, ic=band_table.ring_start(netlist) if "oscillator" in groups else None)
    result = bench.lock_from_phase_error(folder, common, arguments.phase_error_ps, arguments.cycles)
    on = " and ".join(group for group in loopdeck.GROUPS if group in groups) or "no block"
    description = f"{on} on transistors, tt, N = {arguments.n}, preset band {band} fine {fine}"
    return 0 if bench.report(result, description) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, loop.BenchError, band_table.BandTableError, measure.MeasureError,
            spicerun.SimulationError, loopdeck.DeckError, OSError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"loop_swap: {error}", file=sys.stderr)
        sys.exit(1)
