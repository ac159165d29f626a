#!/usr/bin/env python3
"""Behavioural closed loop: co-simulated logic around the Verilog-A DCO and XSPICE divider and detector."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loopdeck  # noqa: E402
import measure  # noqa: E402

T_REF = loopdeck.T_REF
STATES = ("RESET", "BIAS_SETTLE", "BAND_SEARCH", "ACQUIRE", "TRACK", "LOCK", "FAIL")
ACQUIRE, TRACK, LOCK = 3, 4, 5
PROBE_CYCLES = 48
VDD = 1.8
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BenchError(Exception):
    """The run can't give its result."""


# the kit's models as signoff lists them, and the one standard cell the deck uses
def kit_section(path, name):
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not body:
        raise BenchError(f"{path} has no section {name}")
    for line in body[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from kit_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def write_header(folder, corner, vdd, temp, leaves=(), circuits=ROOT / "circuits"):
    """The kit's models for a corner, and a netlist of sky130_fd_sc_hd__buf_2 and the named leaf cells."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    header = folder / "header.spice"
    lines = list(kit_section(pdk / "libs.tech/combined/sky130.lib.spice", corner))
    header.write_text("\n".join(lines + [f".temp {temp:g}", f".param vdd={vdd:g}"]) + "\n")
    cells = (pdk / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    buffer = re.search(r"^\.subckt sky130_fd_sc_hd__buf_2 .*?^\.ends", cells, re.S | re.M)
    if not buffer:
        raise BenchError("sky130_fd_sc_hd__buf_2 is missing from the kit's cell SPICE")
    missing = [leaf for leaf in leaves if not (Path(circuits) / f"{leaf}.spice").is_file()]
    if missing:
        raise BenchError(f"no schematic yet for {', '.join(missing)}")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join([buffer[0]] + [f".include {Path(circuits) / leaf}.spice" for leaf in leaves])
                       + "\n")
    return header, netlist


def stale(built, sources):
    return not built.is_file() or any(source.stat().st_mtime > built.stat().st_mtime for source in sources)


def run_deck(deck, folder):
    """Run ngspice on a deck and return its CPU seconds."""
    log = deck.with_suffix(".log")
    before = os.times()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    after = os.times()
    return after.children_user + after.children_system - before.children_user - before.children_system


def preset_codes(n):
    """The band whose fine code for N x 50 MHz lies nearest mid-range, and that code."""
    target = n / T_REF
    best = None
    for band in range(32):
        fast, slow = loopdeck.dco_frequency(band, 0), loopdeck.dco_frequency(band, 255)
        if slow <= target <= fast:
            fine = int(round(np.interp(target, [slow, fast], [255, 0])))
            if best is None or abs(fine - 128) < abs(best[1] - 128):
                best = (band, fine)
    if best is None:
        raise BenchError(f"no band of the behavioural DCO reaches {target / 1e6:.0f} MHz")
    return best


def phase_error(data, t_ref):
    """Divided clock minus reference at the reference edge near t_ref."""
    edges = measure.crossings(data["time"], data["v(xana.div)"], VDD / 2, "rise")
    if edges.size == 0:
        raise BenchError("the divided clock has no rising edge")
    return edges[np.argmin(np.abs(edges - t_ref))] - t_ref


def lock_from_phase_error(folder, common, phase_error_ps=300.0, cycles=100):
    """Run the loop twice from preset codes: once to find the divided clock's phase at the first
    sample of ACQUIRE, then with the reference stepped there so that the divided clock starts
    phase_error_ps late. Returns the figures of the second run."""

    # pass 1: where the divided clock sits at the first sample of ACQUIRE
    probe_deck = folder / "probe.sp"
    probe_wave = folder / "probe.txt"
    loopdeck.write_loop_deck(probe_deck, t_stop=PROBE_CYCLES * T_REF, wrdata=probe_wave, **common)
    cpu = run_deck(probe_deck, folder)
    probe = measure.read_wrdata(probe_wave)
    rises = measure.crossings(probe["time"], probe["v(ref)"], VDD / 2, "rise")
    state = loopdeck.read_state(probe)
    acquiring = [index for index, edge in enumerate(rises) if np.interp(edge, probe["time"], state) == ACQUIRE]
    if not acquiring:
        raise BenchError(f"the logic never reached ACQUIRE in {PROBE_CYCLES} cycles")
    step_at = acquiring[0]
    t_first = rises[step_at]
    step = phase_error(probe, t_first) - phase_error_ps * 1e-12
    step = (step + 0.3 * T_REF) % T_REF - 0.3 * T_REF

    # pass 2: the same run with the reference stepped at that edge
    deck = folder / "loop.sp"
    wave = folder / "loop.txt"
    t_stop = float(loopdeck.ref_edges(step_at + 1)[-1]) + cycles * T_REF
    loopdeck.write_loop_deck(deck, t_stop=t_stop, ref_step_at=step_at, ref_step_ps=step * 1e12, wrdata=wave,
                             **common)
    cpu += run_deck(deck, folder)
    data = measure.read_wrdata(wave)
    if data["time"][-1] < 0.999 * t_stop:
        raise BenchError(f"{wave} ends at {data['time'][-1]:.4g} s, before {t_stop:.4g} s")
    times = data["time"]
    t_step = t_first + step
    state = loopdeck.read_state(data)

    def first(code):
        reached = np.nonzero((state == code) & (times >= t_step))[0]
        return times[reached[0]] if reached.size else None

    t_track, t_lock = first(TRACK), first(LOCK)
    return {
        "deck": deck,
        "step_at": step_at,
        "start_error": phase_error(data, t_step),
        "track": None if t_track is None else t_track - t_step,
        "lock": None if t_lock is None else t_lock - t_step,
        "locked": t_lock is not None and bool(np.all(state[times >= t_lock] == LOCK)),
        "state": int(state[-1]),
        "fine": int(loopdeck.read_fine(data)[-1]),
        "integrator": float(loopdeck.read_integrator(data)[-1]),
        "cycles": int(round(t_stop / T_REF)),
        "cpu": cpu,
    }


def report(result, description):
    """Print a run's result, the figures last; True when the loop reached TRACK and held LOCK."""
    print(f"run: {result['deck']} ({description})")
    error = result["start_error"]
    print(f"phase error at reference edge {result['step_at']}: divided clock {abs(error) * 1e12:.1f} ps "
          + ("late" if error > 0 else "early"))
    for name in ("track", "lock"):
        moment = result[name]
        text = f"{moment * 1e6:.3f} us after the step" if moment is not None else "never"
        print(f"{name.upper()}: {text}")
    print(f"final state {STATES[result['state']]}, fine code {result['fine']}, integrator {result['integrator']:.3f}")
    print(f"locked = {int(result['locked'])}")
    print(f"lock_time_us = {result['lock'] * 1e6 if result['lock'] is not None else float('nan'):.4g}")
    print(f"cycles = {result['cycles']}")
    print(f"cpu_minutes = {result['cpu'] / 60:.3g}")
    return result["locked"] and result["track"] is not None


def prepare(folder, build):
    """The run folder with its .spiceinit, and the logic library and DCO model, built when stale."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    build = build.resolve()
    library, osdi = build / loopdeck.COSIM_LIBRARY.name, build / loopdeck.DCO_OSDI.name
    sources = list((ROOT / "rtl").glob("*.sv")) + [ROOT / "model" / "dco_behavioural.va"]
    if stale(library, sources) or stale(osdi, sources):
        loopdeck.build(build)
    return folder, library, osdi


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "loop_behavioural")
    parser.add_argument("--build", type=Path, default=loopdeck.BUILD, help="folder of the logic library and DCO model")
    parser.add_argument("--n", type=int, default=16, choices=(12, 14, 16))
    parser.add_argument("--phase-error-ps", type=float, default=300.0,
                        help="divided clock late by this much at the first sample of ACQUIRE")
    parser.add_argument("--cycles", type=int, default=100, help="reference cycles after the phase step")
    arguments = parser.parse_args()
    folder, library, osdi = prepare(arguments.folder, arguments.build)
    header, netlist = write_header(folder, "tt", VDD, 27)
    band, fine = preset_codes(arguments.n)
    common = dict(analog="behavioural", header=header, netlist=netlist, n=arguments.n, band=band, fine=fine,
                  cosim=library, dco_osdi=osdi)
    result = lock_from_phase_error(folder, common, arguments.phase_error_ps, arguments.cycles)
    return 0 if report(result, f"behavioural, tt, N = {arguments.n}, preset band {band} fine {fine}") else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, OSError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"loop_behavioural: {error}", file=sys.stderr)
        sys.exit(1)
