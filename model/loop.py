#!/usr/bin/env python3
"""Closed loop on transistors at one corner: band table, preset codes, lock from a phase error."""

import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loopdeck  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import SimulationError  # noqa: E402

T_REF = 20e-9
N = 16
F_TARGET = N / T_REF
PHASE_ERROR = 300e-12

# band table: every band at fine 128, then five fine codes in the chosen band
SLOT = 22e-9
SETTLE = 6e-9
TABLE_STEP = 25e-12
FINE_POINTS = (0, 64, 128, 192, 255)

# Every part of the run, the TIE window too, takes 50 steps a DCO cycle. At 200 steps a cycle
# in the window the transistor run would need about two CPU hours a corner, scaled from the
# measured swap runs, which does not fit the sign-off run.
STEPS_PER_CYCLE = 50

# A small differential offset starts the ring at once from its symmetric operating point. The
# bank's bottom plates start at mid-supply, since from an unguided operating point a plate's tie can
# settle far above the rails, where the kit's res_xhigh_po model has a negative resistance.
RING_START = {"xana.xdco.ring0p": 1.0, "xana.xdco.ring0n": 0.8}
RING_START.update({f"xana.xdco.xbank_ring{stage}{side}.bot{bit}": 0.9
                   for stage in range(4) for side in "pn" for bit in range(5)})

# levels above the leaf cells, included by the decks
LEVELS = ("dco_core", "hasten_analog")

# transistor loop, in reference cycles from the first sample of ACQUIRE
PREROLL_CYCLES = 41
SETTLE_CYCLES = 80
WINDOW_CYCLES = 60


class BenchError(Exception):
    """The bench can't give a figure."""


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "root": root,
    }


# band table deck
def code_sources(name, width, values, slot, vdd, edge=100e-12):
    """PWL sources for a code bus that takes values[i] during slot i."""
    lines = []
    for bit in range(width):
        points = []
        level = None
        for index, value in enumerate(values):
            new = vdd if (value >> bit) & 1 else 0.0
            start = index * slot
            if level is None:
                points.append(f"0 {new:g}")
            elif new != level:
                points.append(f"{start:.6g} {level:g} {start + edge:.6g} {new:g}")
            level = new
        lines.append(f"v{name}{bit} {name}{bit} 0 pwl({' '.join(points)})")
    return lines


def table_deck(env, settings, wrdata):
    """hasten_analog with its codes stepped through (band, fine) settings, one slot each."""
    bands = [band for band, _ in settings]
    fines = [fine for _, fine in settings]
    t_stop = len(settings) * SLOT
    vdd = env["vdd"]
    lines = [
        "hasten-lock band table",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *(f".include {env['root']}/circuits/{level}.spice" for level in LEVELS),
        "vdd vdd 0 {vdd}",
        "vlogic vlogic 0 {vdd}",
        f"ven bias_en 0 {vdd:g}",
        "vref refin 0 0",
        "* reference held low through its driver",
        "xref refin 0 0 vlogic vlogic ref sky130_fd_sc_hd__buf_2",
        "vn0 nsel0 0 0",
        f"vn1 nsel1 0 {vdd:g}",
        *code_sources("band", 5, bands, SLOT, vdd),
        *code_sources("fine", 8, fines, SLOT, vdd),
        "* a small differential offset starts the ring at once, and the bank's plates start at mid-supply",
        *(f".ic v({node})={value:g}" for node, value in RING_START.items()),
        "xana vdd 0 ref bias_en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7"
        " nsel0 nsel1 sign fmon clk_out hasten_analog",
        "* 200 fF spine",
        "xspine clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85",
        "* sign and fmon into the logic's input buffers",
        "xsign sign 0 0 vlogic vlogic sign_b sky130_fd_sc_hd__buf_2",
        "xfmon fmon 0 0 vlogic vlogic fmon_b sky130_fd_sc_hd__buf_2",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran 5p {t_stop:.6g} 0 {TABLE_STEP:.4g}",
        f"wrdata {wrdata} v(clk_out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", t_stop


def table_frequencies(env, settings, tag):
    folder = env["folder"]
    deck = os.path.join(folder, f"{tag}.sp")
    wave = os.path.join(folder, f"{tag}.txt")
    text, t_stop = table_deck(env, settings, wave)
    with open(deck, "w") as handle:
        handle.write(text)
    spicerun.run(deck, os.path.join(folder, f"{tag}.log"), timeout_s=1200)
    data = measure.read_wrdata(wave)
    spicerun.check_span(data, t_stop, wave)
    level = env["vdd"] / 2
    return [
        measure.window_frequency(data["time"], data["v(clk_out)"], level, index * SLOT + SETTLE, (index + 1) * SLOT)
        for index in range(len(settings))
    ]


def choose_band(frequencies):
    """The band whose mid-code frequency lies nearest the target."""
    errors = [abs(math.log(f / F_TARGET)) for f in frequencies]
    return int(np.argmin(errors))


def choose_fine(codes, frequencies):
    """The fine code that gives the target, by interpolating the measured points."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if np.any(np.diff(frequencies) >= 0):
        raise BenchError("the fine curve of the chosen band is not monotonic")
    if not frequencies[-1] <= F_TARGET <= frequencies[0]:
        raise BenchError(
            f"{F_TARGET / 1e6:.0f} MHz lies outside the chosen band "
            f"({frequencies[-1] / 1e6:.1f} to {frequencies[0] / 1e6:.1f} MHz)"
        )
    code = np.interp(F_TARGET, frequencies[::-1], codes[::-1])
    return int(round(code))


# the closed loop
def loop_run(env, band, fine, step_at, step_ps, t_stop, t_window, tag):
    folder = env["folder"]
    deck = os.path.join(folder, f"{tag}.sp")
    wave = os.path.join(folder, f"{tag}.txt")
    loopdeck.write_loop_deck(
        deck,
        analog="transistor",
        header=env["header"],
        netlist=env["netlist"],
        root=env["root"],
        n=N,
        band=band,
        fine=fine,
        ref_step_at=step_at,
        ref_step_ps=step_ps,
        t_stop=t_stop,
        max_step_settle=T_REF / N / STEPS_PER_CYCLE,
        max_step_window=None,
        t_window=t_window,
        vdd=env["vdd"],
        wrdata=wave,
        ic=RING_START,
    )
    spicerun.run(deck, os.path.join(folder, f"{tag}.log"), timeout_s=3600)
    data = measure.read_wrdata(wave)
    spicerun.check_span(data, t_stop, wave)
    return data


def first_acquire_edge(data, vdd):
    """Index and time of the first rising reference edge sampled in ACQUIRE (state 3)."""
    level = vdd / 2
    edges = measure.crossings(data["time"], data["v(ref)"], level, "rise")
    state = loopdeck.read_state(data)
    for index, edge in enumerate(edges):
        if np.interp(edge, data["time"], state) == 3:
            return index, edge
    raise BenchError("the logic never reached ACQUIRE")


def phase_error(data, vdd, t_ref):
    """Divided clock minus reference at one reference edge, nearest divided edge."""
    edges = measure.crossings(data["time"], data["v(xana.div)"], vdd / 2, "rise")
    if edges.size == 0:
        raise BenchError("the divided clock has no rising edge")
    nearest = edges[np.argmin(np.abs(edges - t_ref))]
    return nearest - t_ref


def wrap_step(step):
    """A reference phase step within -0.3 and 0.7 of a period, so no reference cycle gets short."""
    return (step + 0.3 * T_REF) % T_REF - 0.3 * T_REF


def main():
    started = time.monotonic()
    env = environment()
    vdd = env["vdd"]

    bands = list(range(32))
    coarse = table_frequencies(env, [(band, 128) for band in bands], "table_bands")
    band = choose_band(coarse)
    points = table_frequencies(env, [(band, code) for code in FINE_POINTS], "table_fine")
    fine = choose_fine(FINE_POINTS, points)

    # pass 1 finds the phase of the divided clock at the first sample of ACQUIRE
    probe_stop = PREROLL_CYCLES * T_REF
    probe = loop_run(env, band, fine, None, 0.0, probe_stop, probe_stop, "loop_probe")
    step_at, t_first = first_acquire_edge(probe, vdd)
    step = wrap_step(phase_error(probe, vdd, t_first) - PHASE_ERROR)

    # pass 2 is the same run with the reference stepped at that edge
    t_window = t_first + SETTLE_CYCLES * T_REF
    t_stop = t_window + WINDOW_CYCLES * T_REF
    data = loop_run(env, band, fine, step_at, step * 1e12, t_stop, t_window, "loop")
    t_first_stepped = t_first + step
    start_error = phase_error(data, vdd, t_first_stepped)

    lock = loopdeck.read_lock(data)
    times = data["time"]
    held = times >= t_window
    locked = int(bool(np.all(lock[held])))
    rises = times[1:][lock[1:] & ~lock[:-1]]
    cpu = spicerun.children_cpu_seconds()

    figures = {"locked": locked}
    clock = measure.crossings(times, data["v(clk_out)"], vdd / 2, "rise")
    clock = clock[(clock >= t_window) & (clock <= t_stop)]
    try:
        figures["tie_pp_ps"] = measure.tie_pp(clock, T_REF / N) * 1e12
        figures["tie_cycles"] = WINDOW_CYCLES
    except MeasureError as error:
        # an unlocked window can slip a whole cycle, and then there is no TIE to give
        print(f"loop: no TIE: {error}", file=sys.stderr)
    figures["power_mw"] = measure.average_power(times, data["i(vdd)"], vdd, t_window, t_stop) * 1e3
    if rises.size:
        figures["lock_time_us"] = (rises[-1] - t_first_stepped) * 1e6
    figures["final_integrator"] = float(loopdeck.read_integrator(data)[-1])
    figures.update({
        "preset_band": band,
        "preset_fine": fine,
        "start_phase_error_ps": start_error * 1e12,
        "sim_time_us": t_stop * 1e6,
        "cpu_minutes": cpu / 60,
        "wall_minutes": (time.monotonic() - started) / 60,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, SimulationError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
