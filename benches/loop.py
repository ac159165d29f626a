#!/usr/bin/env python3
"""Closed loop on transistors at one corner: band table, preset codes, lock from a phase error."""

import json
import math
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import band_table  # noqa: E402
import fit  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402
import ngshared  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import SimulationError  # noqa: E402

T_REF = 20e-9
N = 16
F_TARGET = N / T_REF
PHASE_ERROR = 300e-12
# The step is set and checked at the detector's inputs, after the reference's kit buffer. The
# buffer takes about 130 ps at tt and 200 ps at ss, so a step set at the source would be short.
STEP_TOLERANCE = 10e-12
BUFFER_DELAY_MAX = 1e-9

# Band table: the bands at fine 128 that a bench needs (band_table.BandTable), then five fine codes
# in the chosen band. A bottom plate that a band change turns off needs about 60 ns at ss to settle
# within 0.1 LSB, so no band follows another in one transient. A first run holds band 0, with every
# plate off, for TABLE_SETTLE, and its last time point starts each band's own transient (uic) with
# the band's code from t = 0. The plates that the band turns on settle through their switches in
# tens of ps, and the others start settled. Windows are counted in periods of a slow estimate that
# lies under every corner's bands at fine 128 (ss band 0 runs at about 870 MHz). The divider and the
# prescaler load the ring differently from one period to the next, in a pattern of up to eight, and
# a window of two periods can read 0.1 % off at tt, so every window counts a multiple of four
# periods. Each further fine code in a band waits TABLE_FINE_SETTLE, six of the fine DAC's time
# constants at ss (tail_rc).
FINE_POINTS = (0, 64, 128, 192, 255)
TABLE_STEP = 25e-12
TABLE_SETTLE = 60e-9
TABLE_SNAPSHOT_FINE = band_table.SNAPSHOT_FINE
TABLE_SLOW_HZ = 850e6
TABLE_BAND_STEP = band_table.BAND_STEP
TABLE_START_PERIODS = 1.0
TABLE_WINDOW_PERIODS = 5.0
TABLE_FINE_WINDOW_PERIODS = 6.0
TABLE_FINE_SETTLE = 8e-9
CODE_EDGE = 100e-12
# The runs of a table are shared among up to TABLE_JOBS decks that run at once, each an ngspice of
# one thread, with the same transients as one deck would run. It shortens the wall time where cores
# are free (the cold-start bench at ff, 12.8 against 8.2 minutes), and on a machine that other benches
# already fill it raises the CPU time of every run (doc/notes/ci-table-decks.md). A fine table is
# one run and stays one deck.
TABLE_JOBS = 4
# A table deck runs a fixed set of transients and ends; this wall-clock bound only stops a hung
# ngspice. One deck of the whole band table, run at a lowered priority beside the loop benches, took
# more than 1200 s at ff in the clean-clone CI run of bc54367, so the bound leaves room for a busy
# machine.
TABLE_HANG_S = 3600

# Every part of the run, the TIE window too, takes 50 steps a DCO cycle. At 200 steps a cycle
# in the window the transistor run would need about 30 CPU minutes more a corner, so 200 steps are
# taken only in a separate run (--window-steps 200), which is the same run until ACQUIRE.
STEPS_PER_CYCLE = 50
# the marker's truncation error holds the step near a sixth of its period, and the step may not
# pass 1.5 times the wanted one in the window
MARKER_STEPS_PER_PERIOD = 6.0
WINDOW_STEP_LIMIT = 1.5

# A small differential offset starts the ring at once from its symmetric operating point. The
# bank's bottom plates start at mid-supply, since from an unguided operating point a plate's tie can
# settle far above the rails, where the kit's res_xhigh_po model has a negative resistance.
RING_START = {"xana.xdco.ring0p": 1.0, "xana.xdco.ring0n": 0.8}
RING_START.update({f"xana.xdco.xbank_ring{stage}{side}.bot{bit}": 0.9
                   for stage in range(4) for side in "pn" for bit in range(5)})

# levels above the leaf cells, included by the decks
LEVELS = ("dco_core", "hasten_analog")

# transistor loop, in reference cycles
SETTLE_CYCLES = 32
LOCK_CYCLES_MAX = 250
WINDOW_CYCLES = 60
# the reference is moved in two halves, over the two cycles before the first sample of ACQUIRE
SHIFT_PARTS = 2
BIAS_SETTLE = 1
ACQUIRE = 3
# edges of the divided clock that set its period for the prediction
PERIOD_EDGES = 4


# progress lines, in the run folder, while the transistor run goes on
PROGRESS_FILE = "progress.txt"
PROGRESS_INTERVAL = 0.2e-6
STATES = ("RESET", "BIAS_SETTLE", "BAND_SEARCH", "ACQUIRE", "TRACK", "LOCK", "FAIL")


class BenchError(Exception):
    """The bench can't give a figure."""


def report(env, text):
    """One line of the progress file, which `make loop` follows while signoff holds the output."""
    with open(os.path.join(env["folder"], PROGRESS_FILE), "a") as handle:
        handle.write(f"{time.strftime('%H:%M:%S')} {text}\n")


class Progress:
    """Simulated time, sequencer state, lock and fine code of a paused-and-resumed run, read from
    ngspice's status callback every PROGRESS_INTERVAL of simulated time."""

    def __init__(self, env, tag, t_stop, interval=PROGRESS_INTERVAL):
        self.env, self.tag, self.t_stop, self.interval = env, tag, t_stop, interval
        self.next = 0.0
        self.spice = None

    def line(self, now, state, lock, fine):
        name = STATES[state] if 0 <= state < len(STATES) else f"state {state}"
        report(self.env, f"{self.tag}: {now * 1e6:.3f} of {self.t_stop * 1e6:.3f} us simulated, {name}, "
                         f"lock {lock}, fine {fine}, {cpu_seconds() / 60:.1f} CPU min")

    def __call__(self, text):
        if self.spice is None or not text.startswith("tran"):
            return
        now = self.spice.last("time")
        if now < self.next:
            return
        self.next = now + self.interval
        state = sum(int(round(self.spice.last(f"v(rec_state{bit})"))) << bit for bit in range(3))
        fine = sum(int(round(self.spice.last(f"v(rec_fine{bit})"))) << bit for bit in range(8))
        self.line(now, state, int(self.spice.last("v(rec_lock)") > 0.5), fine)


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


# band table decks
def slow_period(band):
    """A DCO period at band that no corner reaches at fine 128 or above."""
    return (1 + TABLE_BAND_STEP * band) / TABLE_SLOW_HZ


def table_runs(settings):
    """The settings in runs of one band: (band, [(fine, window start, window end, periods counted in)], t_stop).

    A run of one code is read over TABLE_WINDOW_PERIODS and a run of several fine codes over
    TABLE_FINE_WINDOW_PERIODS, each in whole fours of periods. The first window follows
    TABLE_START_PERIODS, or TABLE_FINE_SETTLE where the fine code differs from the starting state's,
    and each further fine code TABLE_FINE_SETTLE.
    """
    runs = []
    for band, fine in settings:
        if not runs or runs[-1][0] != band:
            runs.append((band, []))
        runs[-1][1].append(fine)
    timed = []
    for band, fines in runs:
        periods, group = (TABLE_WINDOW_PERIODS, 4) if len(fines) == 1 else (TABLE_FINE_WINDOW_PERIODS, 4)
        window = periods * slow_period(band)
        t = TABLE_START_PERIODS * slow_period(band) if fines[0] == TABLE_SNAPSHOT_FINE else TABLE_FINE_SETTLE
        slots = []
        for index, fine in enumerate(fines):
            if index:
                t += TABLE_FINE_SETTLE
            slots.append((fine, t, t + window, group))
            t += window
        timed.append((band, slots, t))
    return timed


def code_pwl(name, width, changes, vdd):
    """alter commands for PWL sources of a code bus that takes each (time, value) in turn."""
    lines = []
    for bit in range(width):
        points = []
        for index, (start, value) in enumerate(changes):
            level = vdd if (value >> bit) & 1 else 0.0
            if index == 0:
                points.append(f"0 {level:g}")
            elif level != previous:
                points.append(f"{start - CODE_EDGE / 2:.6g} {previous:g} {start + CODE_EDGE / 2:.6g} {level:g}")
            previous = level
        lines.append(f"alter @v{name}{bit}[pwl] = [ {' '.join(points)} ]")
    return lines


def table_top(env, initial):
    """The analog top with its loads and code sources, started from initial (.ic lines)."""
    vdd = env["vdd"]
    return [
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
        *(f"vband{bit} band{bit} 0 pwl(0 0)" for bit in range(5)),
        *(f"vfine{bit} fine{bit} 0 pwl(0 0)" for bit in range(8)),
        *initial,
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
    ]


def snapshot_deck(env, raw):
    """Band 0 at TABLE_SNAPSHOT_FINE for TABLE_SETTLE, keeping only its last time points in raw."""
    vdd = env["vdd"]
    lines = table_top(env, ["* a small differential offset starts the ring at once, and the bank's plates start at mid-supply",
                            *(f".ic v({node})={value:g}" for node, value in RING_START.items())])
    lines += [*code_pwl("band", 5, [(0.0, 0)], vdd), *code_pwl("fine", 8, [(0.0, TABLE_SNAPSHOT_FINE)], vdd),
              f"tran {TABLE_STEP:.4g} {TABLE_SETTLE:.6g} {TABLE_SETTLE - 4 * TABLE_STEP:.6g} {TABLE_STEP:.4g}",
              f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table_deck(env, settings, waves, snapshot):
    """One transient for each run of table_runs(settings) from the snapshot, writing waves[i]."""
    vdd = env["vdd"]
    runs = table_runs(settings)
    if len(runs) != len(waves):
        raise BenchError(f"{len(runs)} runs of one band need as many waveform files, not {len(waves)}")
    lines = table_top(env, ["* every node from the end of the band 0 run"]
                      + [f".ic v({node})={value:.9g}" for node, value in sorted(snapshot.items())])
    for (band, slots, t_stop), wave in zip(runs, waves):
        changes = [(0.0, slots[0][0])] + [(start - TABLE_FINE_SETTLE, fine) for fine, start, _, _ in slots[1:]]
        lines += [f"* band {band}, fine {' '.join(str(slot[0]) for slot in slots)}",
                  *code_pwl("band", 5, [(0.0, band)], vdd), *code_pwl("fine", 8, changes, vdd),
                  f"tran {TABLE_STEP:.4g} {t_stop:.6g} 0 {TABLE_STEP:.4g} uic",
                  f"wrdata {wave} v(clk_out)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", runs


def paired_frequency(t, v, level, t0, t1, group=2):
    """Mean frequency in Hz from the rising crossings inside [t0, t1], over a multiple of group periods."""
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size <= group:
        raise MeasureError(f"no {group} whole periods between {t0:.4g} s and {t1:.4g} s")
    edges = edges[:(edges.size - 1) // group * group + 1]
    return (edges.size - 1) / (edges[-1] - edges[0])


# the settled band 0 state of each header, netlist and supply, kept while the process runs
_SNAPSHOTS = {}


def table_snapshot(env, tag):
    """Every node's voltage at the end of the band 0 run."""
    key = (env["header"], env["netlist"], env["vdd"], env["root"])
    if key not in _SNAPSHOTS:
        folder = env["folder"]
        raw = os.path.join(folder, f"{tag}_snapshot.raw")
        deck = os.path.join(folder, f"{tag}_snapshot.sp")
        with open(deck, "w") as handle:
            handle.write(snapshot_deck(env, raw))
        spicerun.run(deck, os.path.join(folder, f"{tag}_snapshot.log"), timeout_s=1200)
        snapshot = spicerun.read_last_point(raw)
        os.remove(raw)
        if any(node.lower() not in snapshot for node in RING_START):
            raise BenchError(f"{tag}: the band 0 run left no voltage of the ring or the bank's plates")
        _SNAPSHOTS[key] = snapshot
    return _SNAPSHOTS[key]


def table_parts(settings, jobs=TABLE_JOBS):
    """The settings split at run boundaries (see table_runs) into up to `jobs` parts of nearly equal
    simulated time, in their order: a list of setting lists."""
    if jobs < 1:
        raise BenchError("a table needs at least one job")
    runs = table_runs(settings)
    if not runs:
        raise BenchError("a table needs at least one setting")
    total = sum(t_stop for _, _, t_stop in runs)
    parts, elapsed = [[]], 0.0
    for band, slots, t_stop in runs:
        # a new part starts once the parts so far hold their share of the time
        if parts[-1] and len(parts) < jobs and elapsed >= total * len(parts) / jobs:
            parts.append([])
        parts[-1].extend((band, fine) for fine, _, _, _ in slots)
        elapsed += t_stop
    return parts


def table_frequencies(env, settings, tag, jobs=TABLE_JOBS):
    """Frequency in Hz of each (band, fine) setting, with the bank's plates settled. The runs go to
    up to `jobs` decks, {tag}_part0.sp and on, that run at once."""
    folder = env["folder"]
    snapshot = table_snapshot(env, tag)
    parts = table_parts(settings, jobs)

    def one_part(index):
        part = parts[index]
        runs = table_runs(part)
        first = sum(len(table_runs(earlier)) for earlier in parts[:index])
        waves = [os.path.join(folder, f"{tag}_{first + number}.txt") for number in range(len(runs))]
        for wave in waves:
            if os.path.exists(wave):
                os.remove(wave)
        deck = os.path.join(folder, f"{tag}_part{index}.sp")
        text, runs = table_deck(env, part, waves, snapshot)
        with open(deck, "w") as handle:
            handle.write(text)
        spicerun.run(deck, os.path.join(folder, f"{tag}_part{index}.log"), timeout_s=TABLE_HANG_S)
        level = env["vdd"] / 2
        frequencies = []
        for wave, (band, slots, t_stop) in zip(waves, runs):
            data = measure.read_wrdata(wave)
            spicerun.check_span(data, t_stop, wave)
            for fine, start, end, group in slots:
                frequencies.append(paired_frequency(data["time"], data["v(clk_out)"], level, start, end, group))
        return frequencies

    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        results = list(pool.map(one_part, range(len(parts))))
    frequencies = [frequency for part in results for frequency in part]
    if len(frequencies) != len(settings):
        raise BenchError(f"{tag}: {len(frequencies)} frequencies for {len(settings)} settings")
    return frequencies


def start_block_fits(env, pool):
    """Start the fine DAC sweep, the detector run and the fine path lag on pool, once the band 0
    snapshot that the lag starts from is there. Returns a function that waits for the three and
    gives the DAC's bit weights, the detector's parameters and the lags."""
    table_snapshot(env, "table_bands")
    futures = (pool.submit(fit.dac_weights, env), pool.submit(fit.detector_parameters, env),
               pool.submit(fine_path_lag, env))
    return lambda: tuple(future.result() for future in futures)


# Fine path lag for the loop model. The model's DCO takes a new fine code at the analog top's pins
# and follows it with a first-order lag, while the transistor path adds the input buffer, the DAC's
# settling into vtune and the ring's response. A run from the settled band 0 state at fine 128 steps
# the code down by 64 and back, as the ACQUIRE ladder does, and reads each step from the straight
# lines that the DCO's phase follows before the step and once it has settled: where the two lines
# cross, less the step time, is the lag that leaves the same phase behind.
# A window starts LAG_SETTLE after its step, five times the longest lag that the bench accepts, so
# that a first-order lag has left less than 1 % of the step.
LAG_CODES = (128, 64, 128)
LAG_STEPS = (10e-9, 38e-9)
LAG_SETTLE = 15e-9
LAG_STOP = 65e-9
LAG_GUARD = 0.5e-9
# the fit of a window may leave no edge further than this from its line, in cycles
LAG_RESIDUAL = 0.01
# the held code's frequency may move by no more than this share of the step between its two windows
LAG_DRIFT = 0.05
LAG_MIN_EDGES = 6


def lag_windows(steps=LAG_STEPS, settle=LAG_SETTLE, stop=LAG_STOP, guard=LAG_GUARD):
    """The settled window before the first step, and one after each step."""
    starts = [guard] + [step + settle for step in steps]
    ends = [step - guard for step in steps] + [stop]
    if any(end <= start for start, end in zip(starts, ends)):
        raise BenchError("a lag window has no room between its step and the next")
    return list(zip(starts, ends))


def phase_line(edges, start, end):
    """Frequency in Hz and phase at t = 0 in cycles of the line through the rising edges inside
    [start, end], counting each edge one cycle on."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= end)]
    if inside.size < LAG_MIN_EDGES:
        raise BenchError(f"{inside.size} edges between {start * 1e9:.3g} and {end * 1e9:.3g} ns, "
                         f"not the {LAG_MIN_EDGES} that a phase line needs")
    count = np.flatnonzero(edges >= start)[0] + np.arange(inside.size)
    frequency, phase = np.polyfit(inside, count, 1)
    residual = np.max(np.abs(count - (frequency * inside + phase)))
    if residual > LAG_RESIDUAL:
        raise BenchError(f"the phase leaves its line by {residual:.3g} cycles between "
                         f"{start * 1e9:.3g} and {end * 1e9:.3g} ns")
    return float(frequency), float(phase)


def step_lags(edges, steps=LAG_STEPS, settle=LAG_SETTLE, stop=LAG_STOP):
    """Lag of the DCO's phase behind each code step, from the rising edges of its output."""
    lines = [phase_line(edges, start, end) for start, end in lag_windows(steps, settle, stop)]
    first, last = lines[0][0], lines[-1][0]
    lags = []
    for step, before, after in zip(steps, lines, lines[1:]):
        change = after[0] - before[0]
        if abs(change) < 1e-3 * before[0]:
            raise BenchError(f"the code step at {step * 1e9:.3g} ns moved the frequency by {change:.4g} Hz")
        if abs(last - first) > LAG_DRIFT * abs(change):
            raise BenchError(f"the held code's frequency moved {last - first:.4g} Hz between its windows")
        # the lines cross where the phase that the old frequency would have reached meets the new one
        crossing = (before[1] - after[1]) / change
        lag = crossing - step
        if not 0 < lag <= settle / 5:
            raise BenchError(f"a lag of {lag * 1e9:.3g} ns at the step at {step * 1e9:.3g} ns lies outside "
                             f"0 to {settle / 5 * 1e9:.3g} ns, the longest that the windows leave settled")
        lags.append(lag)
    return lags


def lag_deck(env, snapshot, wave):
    vdd = env["vdd"]
    changes = list(zip((0.0,) + LAG_STEPS, LAG_CODES))
    lines = table_top(env, ["* every node from the end of the band 0 run"]
                      + [f".ic v({node})={value:.9g}" for node, value in sorted(snapshot.items())])
    lines += [*code_pwl("band", 5, [(0.0, 0)], vdd), *code_pwl("fine", 8, changes, vdd),
              f"tran {TABLE_STEP:.4g} {LAG_STOP:.6g} 0 {TABLE_STEP:.4g} uic",
              f"wrdata {wave} v(clk_out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fine_path_lag(env, tag="fine_lag"):
    """Lags of the steps to the faster and back to the slower code, in s, with the bank settled."""
    folder = env["folder"]
    wave = os.path.join(folder, f"{tag}.txt")
    if os.path.exists(wave):
        os.remove(wave)
    deck = os.path.join(folder, f"{tag}.sp")
    with open(deck, "w") as handle:
        handle.write(lag_deck(env, table_snapshot(env, "table_bands"), wave))
    spicerun.run(deck, os.path.join(folder, f"{tag}.log"), timeout_s=1200)
    data = measure.read_wrdata(wave)
    spicerun.check_span(data, LAG_STOP, wave)
    return step_lags(measure.crossings(data["time"], data["v(clk_out)"], env["vdd"] / 2, "rise"))


def print_lag(lags, corner):
    source = (f"(schematic, analog top from its pins, fine {LAG_CODES[0]} to {LAG_CODES[1]} and back "
              f"in band 0, {corner})")
    print(f"fine_lag_fast_ns = {lags[0] * 1e9:.4g}  {source}")
    print(f"fine_lag_slow_ns = {lags[1] * 1e9:.4g}  {source}")
    print(f"fine_lag_ns = {np.mean(lags) * 1e9:.4g}  (the model's first-order lag, mean of the two)")
    return float(np.mean(lags))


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
def expected_acquire_edge(settle_cycles=SETTLE_CYCLES):
    """The first reference edge sampled in ACQUIRE, from the register timing of the deck."""
    falls = loopdeck.ref_edges(loopdeck.FIRST_WRITE_EDGE + 3) + T_REF / 2
    return falls[loopdeck.FIRST_WRITE_EDGE + 1] + settle_cycles * T_REF + T_REF / 2


def acquire_edge(times, state, settle_cycles=SETTLE_CYCLES):
    """The first reference edge sampled in ACQUIRE, from the time the logic entered BIAS_SETTLE.

    The sequencer moves on the falling edge, so BIAS_SETTLE starts just after a falling edge and
    ACQUIRE settle_cycles later; the detector's next rising edge is ACQUIRE's first sample.
    """
    entered = np.nonzero(np.asarray(state) == BIAS_SETTLE)[0]
    if entered.size == 0:
        raise BenchError("the logic never entered BIAS_SETTLE")
    t_settle = times[entered[0]]
    first_fall = loopdeck.FIRST_EDGE + T_REF / 2
    index = math.floor((t_settle - first_fall) / T_REF + 1e-3)
    if not 0 <= t_settle - (first_fall + index * T_REF) < 0.1 * T_REF:
        raise BenchError(f"BIAS_SETTLE began at {t_settle * 1e9:.3f} ns, not just after a falling reference edge")
    return first_fall + (index + settle_cycles) * T_REF + T_REF / 2


def divided_edge_near(edges, t_ref):
    """The divided clock's rising edge nearest t_ref, extrapolated over its last few periods."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < PERIOD_EDGES:
        raise BenchError(f"the divided clock has {edges.size} rising edges before the step, too few to predict it")
    period = float(np.mean(np.diff(edges[-PERIOD_EDGES:])))
    if not 0.8 * T_REF < period < 1.25 * T_REF:
        raise BenchError(f"the divided clock's period is {period * 1e9:.2f} ns, too far from the reference's")
    count = round((t_ref - edges[-1]) / period)
    return edges[-1] + count * period


def detector_reference_edge(edges, t_source):
    """The buffered reference's rising edge at the detector that follows the source's edge at t_source."""
    edges = np.asarray(edges, dtype=float)
    after = edges[(edges > t_source) & (edges < t_source + BUFFER_DELAY_MAX)]
    if after.size != 1:
        raise BenchError(f"{after.size} rising edges of the detector's reference within "
                         f"{BUFFER_DELAY_MAX * 1e12:.0f} ps of the source's edge at {t_source * 1e9:.3f} ns")
    return float(after[0])


def buffer_delay(edges, t_before):
    """The reference buffer's delay, source to detector, at the last source edge before t_before."""
    count = math.floor((t_before - BUFFER_DELAY_MAX - loopdeck.FIRST_EDGE) / T_REF)
    if count < 0:
        raise BenchError("no reference edge before the pause")
    t_source = loopdeck.FIRST_EDGE + count * T_REF
    return detector_reference_edge(edges, t_source) - t_source


def placed_step(error, wanted=PHASE_ERROR):
    """The start phase error at the detector, once it is within STEP_TOLERANCE of the wanted one."""
    if not abs(error - wanted) <= STEP_TOLERANCE:
        raise BenchError(f"the step at the detector is {error * 1e12:.1f} ps, not within "
                         f"{STEP_TOLERANCE * 1e12:.0f} ps of {wanted * 1e12:.0f} ps")
    return error


def reference_shift(t_first, divided, phase_error=PHASE_ERROR):
    """The shift of the reference, within half a period either way, that leaves the divided clock
    phase_error after the shifted edge at t_first (positive: the divided clock is late)."""
    shift = divided - phase_error - t_first
    return (shift + T_REF / 2) % T_REF - T_REF / 2


def common_low(fall, before, after):
    """Start and end of the low phase that follows a falling edge both before and after a shift."""
    return fall + max(before, after), fall + T_REF / 2 + min(before, after)


def shift_plan(t_first, shift, parts=SHIFT_PARTS):
    """(pause time, total shift) for each part of the shift, one part a cycle before t_first.

    Each pause lies in the middle of the low phase that the reference has both before and after
    that part, so the source moves without an edge.
    """
    plan = []
    for part in range(1, parts + 1):
        before = shift * (part - 1) / parts
        after = shift * part / parts
        start, end = common_low(t_first - T_REF / 2 - (parts - part) * T_REF, before, after)
        if end - start < 4 * loopdeck.SOURCE_EDGE:
            raise BenchError(f"a shift of {shift * 1e9:.2f} ns leaves no common low phase in {parts} parts")
        plan.append(((start + end) / 2, after))
    return plan


def last_part(t_first, pause, before, shift):
    """The total shift of the last part, once the divided clock is predicted again at its pause.

    The pause was planned for the first prediction, so it must still lie inside the low phase
    that the reference has before and after the corrected shift.
    """
    start, end = common_low(t_first - T_REF / 2, before, shift)
    if not start + loopdeck.SOURCE_EDGE < pause < end - loopdeck.SOURCE_EDGE:
        raise BenchError(f"the corrected shift of {shift * 1e9:.3f} ns moves an edge onto the pause")
    return shift


def lock_window(times, lock, t_from, t_stop):
    """Start and end of the TIE window and whether lock held through it.

    The window starts where lock first rose after t_from and lasts WINDOW_CYCLES reference cycles.
    With no lock it is the last WINDOW_CYCLES cycles of the run.
    """
    times = np.asarray(times, dtype=float)
    lock = np.asarray(lock, dtype=bool)
    rising = np.nonzero(lock[1:] & ~lock[:-1] & (times[1:] >= t_from))[0]
    if rising.size == 0:
        return t_stop - WINDOW_CYCLES * T_REF, t_stop, False, None
    t_lock = times[rising[0] + 1]
    start, end = t_lock, t_lock + WINDOW_CYCLES * T_REF
    if end > times[-1] * (1 + 1e-9):
        return start, end, False, t_lock
    inside = (times >= start) & (times <= end)
    return start, end, bool(np.all(lock[inside])), t_lock


def marker_lines(window_steps):
    """A sine source and capacitor that stay silent until a paused run alters the amplitude to 1."""
    frequency = window_steps * N / (MARKER_STEPS_PER_PERIOD * T_REF)
    return ["* step marker, off until the TIE window",
            f"vstep_marker step_marker 0 sin(0 0 {frequency:.6g} 0)",
            "cstep_marker step_marker 0 1p"]


def widest_step(times, start, end):
    """The largest time step between start and end."""
    inside = np.asarray(times)[(times >= start) & (times <= end)]
    if inside.size < 2:
        raise BenchError("no time points in the TIE window")
    return float(np.max(np.diff(inside)))


def behavioural_top(text, detector):
    """A behavioural loop deck with the detector stand-in's parameters on the analog top's instance."""
    lines = text.split("\n")
    ends = [index for index, line in enumerate(lines) if line.rstrip().endswith(" hasten_analog_behavioural")]
    if len(ends) != 1 or not lines[ends[0]].startswith("+"):
        raise BenchError("the deck has no single instance of hasten_analog_behavioural")
    values = " ".join(f"{name}={value:.6g}" for name, value in sorted(detector.items()))
    lines[ends[0]] += f" {values}"
    return "\n".join(lines)


def loop_run(env, band, fine, tag="loop", window_steps=STEPS_PER_CYCLE, model=None):
    """One pass from the preset codes: pause before ACQUIRE, move the reference so the divided clock
    is PHASE_ERROR late, pause again at lock, and end WINDOW_CYCLES later. With more than
    STEPS_PER_CYCLE window steps, the marker holds the finer step from the first sample of ACQUIRE on.

    The pass is on transistors unless model gives the behavioural top's oscillator card (dco),
    detector parameters (detector), d_cosim library (cosim) and compiled oscillator (osdi)."""
    folder = env["folder"]
    deck = os.path.join(folder, f"{tag}.sp")
    wave = os.path.join(folder, f"{tag}.txt")
    vdd = env["vdd"]
    t_expected = expected_acquire_edge()
    t_stop = t_expected + (LOCK_CYCLES_MAX + WINDOW_CYCLES + 2) * T_REF
    step = T_REF / N / STEPS_PER_CYCLE
    if model is None:
        options = {"analog": "transistor", "ic": RING_START}
    else:
        options = {"analog": "behavioural", "dco": model["dco"], "cosim": model["cosim"],
                   "dco_osdi": model["osdi"]}
    loopdeck.write_loop_deck(
        deck, header=env["header"], netlist=env["netlist"], root=env["root"],
        n=N, band=band, fine=fine, t_stop=t_stop, max_step_settle=step, vdd=vdd,
        settle_cycles=SETTLE_CYCLES, reference="pulse", control=False, klu=True, **options)
    text = open(deck).read()
    if model is not None:
        text = behavioural_top(text, model["detector"])
    with open(deck, "w") as handle:
        handle.write(text.replace("\n.end\n", "\n" + "\n".join(marker_lines(max(window_steps, 200))) + "\n.end\n"))

    # a model pass keeps the band bus, to show which bands of the card it read
    band_bits = tuple(f"v(band{bit})" for bit in range(5)) if model is not None else ()
    progress = Progress(env, tag, t_stop)
    spice = ngshared.Ngspice(os.path.join(folder, f"{tag}.log"), status=progress)
    try:
        # ngspice cuts trtol to 1 when XSPICE devices are present; 7 keeps the blocks' own accuracy
        setup = ["set num_threads=1", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames"]
        if model is not None:
            setup.append(f"osdi {model['osdi']}")
        for command in setup + [f"source {deck}", "option numdgt=12",
                                "save " + " ".join(loopdeck.saved_vectors(band_bits))]:
            spice.command(command)
        progress.spice = spice

        # before ACQUIRE: find the divided clock and plan the shift
        t_plan = t_expected - (SHIFT_PARTS + 0.5) * T_REF
        spice.stop_when(f"time = {t_plan:.9e}")
        spice.command(f"tran {step:.6g} {t_stop:.9e} 0 {step:.6g}")
        times = reached(spice, t_plan)
        state = sum(np.rint(spice.vector(f"v(rec_state{bit})")).astype(int) << bit for bit in range(3))
        t_first = acquire_edge(times, state)
        if abs(t_first - t_expected) > 1e-12:
            raise BenchError(f"ACQUIRE starts at {t_first * 1e9:.2f} ns, not at {t_expected * 1e9:.2f} ns")
        delay = buffer_delay(measure.crossings(times, spice.vector("v(ref)"), vdd / 2, "rise"), times[-1])
        t_detector = t_first + delay
        edges = measure.crossings(times, spice.vector("v(xana.div)"), vdd / 2, "rise")
        shift = reference_shift(t_detector, divided_edge_near(edges, t_detector))

        # Move the reference edges in parts, each in a low phase. The DCO may still drift a
        # little, so the last part uses the divided clock predicted again at its own pause.
        plan = shift_plan(t_first, shift)
        applied = 0.0
        for index, (pause, total) in enumerate(plan):
            spice.stop_when(f"time = {pause:.9e}")
            spice.command("resume")
            times = reached(spice, pause)
            if index == len(plan) - 1:
                edges = measure.crossings(times, spice.vector("v(xana.div)"), vdd / 2, "rise")
                shift = last_part(t_first, pause, applied,
                                  reference_shift(t_detector, divided_edge_near(edges, t_detector)))
                total = shift
            spice.command(f"alter @vref[pulse] = [ {loopdeck.reference_pulse(total, vdd)[6:-1]} ]")
            if model is not None:
                # the behavioural detector's marker moves with the reference
                for name, card in loopdeck.marker_pulses(total):
                    spice.command(f"alter @{name}[pulse] = [ {card[6:-1]} ]")
            applied = total

        # The time step moves the ring's frequency by about 0.1 % between 50 and 200 steps a cycle,
        # which a locked loop sees as a step of a few LSB. A finer run therefore takes its finer step
        # from here on and locks with it, rather than switching at lock.
        if window_steps > STEPS_PER_CYCLE:
            frequency = window_steps * N / (MARKER_STEPS_PER_PERIOD * T_REF)
            spice.command(f"alter @vstep_marker[sin] = [ 0 1 {frequency:.6g} {times[-1]:.9e} ]")

        # run to lock, then to the end of the window after it
        lock_stop = spice.stop_when("v(rec_lock) > 0.5")
        spice.command("resume")
        times = spice.vector("time")
        if times[-1] < t_stop * (1 - 1e-9):
            spice.delete(lock_stop)
            t_end = times[-1] + WINDOW_CYCLES * T_REF
            spice.stop_when(f"time = {t_end:.9e}")
            spice.command("resume")
            reached(spice, min(t_end, t_stop))
        for command in loopdeck.recorded_lets() + [loopdeck.wrdata_command(wave, band_bits)]:
            spice.command(command)
    finally:
        spice.close()
    data = measure.read_wrdata(wave)
    return data, t_first, shift


def visited_bands(data, vdd):
    """Band codes on the band bus at the time points where every bit sits clear of mid-supply."""
    bits = np.array([data[f"v(band{bit})"] for bit in range(5)])
    clear = np.all(np.abs(bits - vdd / 2) > 0.4 * vdd, axis=0)
    if not clear.any():
        raise BenchError("the band bus sits clear of mid-supply at no time point")
    codes = ((bits > vdd / 2).astype(int) << np.arange(5)[:, None]).sum(axis=0)
    return sorted(set(codes[clear].tolist()))


def reached(spice, t_pause):
    """The time vector, after checking that the run got to t_pause."""
    times = spice.vector("time")
    if times[-1] < t_pause * (1 - 1e-9):
        raise SimulationError(f"the transient stopped at {times[-1]:.6g} s, before {t_pause:.6g} s")
    return times


def phase_error(data, vdd, t_ref):
    """Divided clock minus reference at the detector's reference edge t_ref, nearest divided edge."""
    edges = measure.crossings(data["time"], data["v(xana.div)"], vdd / 2, "rise")
    if edges.size == 0:
        raise BenchError("the divided clock has no rising edge")
    nearest = edges[np.argmin(np.abs(edges - t_ref))]
    return nearest - t_ref


def settling(data, vdd, t_first, shift, check_step=True):
    """Start phase error at the detector, lock window, settling in cycles from the stepped edge to
    lock, and the integrator averaged over the lock window (None where lock did not hold through it).
    With check_step, a start error that misses PHASE_ERROR by more than STEP_TOLERANCE fails the bench.
    The loop model's divided clock moves in whole time steps outside the detector's marker, so its
    start error is printed but not held to the tolerance."""
    times = data["time"]
    t_stepped = detector_reference_edge(measure.crossings(times, data["v(ref)"], vdd / 2, "rise"), t_first + shift)
    start_error = phase_error(data, vdd, t_stepped)
    if check_step:
        placed_step(start_error)
    if loopdeck.read_state(data)[np.searchsorted(times, t_stepped + T_REF / 4)] != ACQUIRE:
        raise BenchError("the logic was not in ACQUIRE at the first stepped reference edge")
    start, end, locked, t_lock = lock_window(times, loopdeck.read_lock(data), t_stepped, times[-1])
    refs, errors = measure.phase_errors(data, vdd)
    early = measure.edge_signs(data, vdd, refs)
    after = refs[:-1] >= t_stepped - T_REF / 4
    errors = errors[:-1]
    result = {"start_error": start_error, "start": start, "end": end, "locked": locked,
              "t_lock": t_lock, "t_stepped": t_stepped, "lock_cycles": None, "integrator": None,
              "errors": [float(error) for error in errors[after]],
              "early": [bool(value) for value in early[after]]}
    if t_lock is not None:
        result["lock_cycles"] = (t_lock - t_stepped) / T_REF
    if locked:
        import agreement
        result["integrator"] = agreement.locked_integrator(times, loopdeck.read_integrator(data), start, end)
    return result


def model_comparison(env, band, fine, points, bands, weights, detector, lag, run):
    """The loop model from the same preset codes and phase step, in its own process so that it gets
    a fresh ngspice. Its figures go straight to the bench's output."""
    import model as loop_model
    card = loop_model.dco_card(bands.full(), band, FINE_POINTS, points)
    oscillator, stand_in = fit.card_parameters(weights, detector, lag)
    card.update(oscillator)
    inputs = {"env": env, "band": band, "fine": fine, "card": card, "weights": list(weights),
              "detector": stand_in, "integrator": run["integrator"], "lock_cycles": run["lock_cycles"],
              "errors": run["errors"], "early": run["early"], "tie_pp": run["tie_pp"],
              "measured_bands": sorted(bands.measured)}
    path = os.path.join(env["folder"], "agreement.json")
    with open(path, "w") as handle:
        json.dump(inputs, handle, indent=1)
    sys.stdout.flush()
    script = os.path.join(env["root"], "model", "agreement.py")
    result = subprocess.run([sys.executable, script, path], stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise BenchError(f"the model comparison exited with {result.returncode}")


def own_cpu_seconds():
    """CPU time of this process alone, which runs the transistor loop's ngspice as a library."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime


def cpu_seconds():
    """CPU time of this process and of every finished ngspice run that it started (tables, fits)."""
    return own_cpu_seconds() + spicerun.children_cpu_seconds()


def main(arguments):
    window_steps = STEPS_PER_CYCLE
    if arguments[:1] == ["--window-steps"] and len(arguments) == 2 and arguments[1].isdigit():
        window_steps = int(arguments[1])
    elif arguments:
        raise BenchError("usage: loop.py [--window-steps N]")
    started = time.monotonic()
    env = environment()
    vdd = env["vdd"]
    progress = os.path.join(env["folder"], PROGRESS_FILE)
    if os.path.exists(progress):
        os.remove(progress)

    report(env, f"loop {env['corner']}: band table at fine 128, by bisection to the band nearest {F_TARGET / 1e6:g} MHz")
    before = cpu_seconds()
    bands = band_table.BandTable(env)
    band, = bands.nearest([F_TARGET])

    # the model's pass reads band 0 in reset and may re-centre into a neighbour
    bands.measure(band_table.neighbours([band]))
    bands.print_rows(env["corner"])
    report(env, f"loop {env['corner']}: fine table in band {band}")
    points = table_frequencies(env, [(band, code) for code in FINE_POINTS], "table_fine")
    fine = choose_fine(FINE_POINTS, points)
    table_minutes = (cpu_seconds() - before) / 60
    report(env, f"loop {env['corner']}: preset band {band}, fine {fine}, tables took {table_minutes:.2f} CPU min")

    # The model's block fits are needed only once the transistor run is done, so they run beside it.
    report(env, f"loop {env['corner']}: transistor loop from the preset codes, the model's block fits beside it")
    own_before, children_before = own_cpu_seconds(), spicerun.children_cpu_seconds()
    with ThreadPoolExecutor(max_workers=3) as pool:
        fits = start_block_fits(env, pool)
        data, t_first, shift = loop_run(env, band, fine, window_steps=window_steps)
        weights, detector, lags = fits()
    # the transistor run is this process's own time; the fits beside it are child runs
    transistor_minutes = (own_cpu_seconds() - own_before) / 60
    fits_minutes = (spicerun.children_cpu_seconds() - children_before) / 60
    fit.print_parameters(weights, detector, env["corner"])
    lag = print_lag(lags, env["corner"])
    times = data["time"]
    t_stop = times[-1]
    run = settling(data, vdd, t_first, shift)
    start, end, locked, t_lock = run["start"], run["end"], run["locked"], run["t_lock"]
    t_stepped = run["t_stepped"]
    figures = {"locked": int(locked)}
    clock = measure.crossings(times, data["v(clk_out)"], vdd / 2, "rise")
    clock = clock[(clock >= start) & (clock <= end)]
    try:
        figures["tie_pp_ps"] = measure.tie_pp(clock, T_REF / N) * 1e12
        if end <= t_stop * (1 + 1e-9):
            figures["tie_cycles"] = WINDOW_CYCLES
    except MeasureError as error:
        # an unlocked window can slip a whole cycle, and then there is no TIE to give
        print(f"loop: no TIE: {error}", file=sys.stderr)
    if window_steps > STEPS_PER_CYCLE and t_lock is not None:
        limit = WINDOW_STEP_LIMIT * T_REF / N / window_steps
        widest = widest_step(times, t_stepped + T_REF / 2, min(end, t_stop))
        if widest > limit:
            raise BenchError(f"the marker did not hold the window step: {widest * 1e12:.1f} ps")
    figures["window_steps"] = window_steps
    figures["power_mw"] = measure.average_power(times, data["i(vdd)"], vdd, start, min(end, t_stop)) * 1e3
    if t_lock is not None:
        figures["lock_cycles"] = run["lock_cycles"]
        figures["lock_time_us"] = (t_lock - t_stepped) * 1e6
    figures["final_integrator"] = float(loopdeck.read_integrator(data)[-1])
    if run["integrator"] is not None:
        figures["locked_integrator"] = run["integrator"]
    figures.update({
        "preset_band": band,
        "preset_fine": fine,
        "table_cpu_minutes": table_minutes,
        "start_phase_error_ps": run["start_error"] * 1e12,
        "sim_time_us": t_stop * 1e6,
        "transistor_cpu_minutes": transistor_minutes,
        "fits_cpu_minutes": fits_minutes,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # the model from the same codes and step, once the transistor figures are out
    if not locked or "tie_pp_ps" not in figures:
        raise BenchError("the transistor run did not hold lock, so the model has nothing to match")
    run["tie_pp"] = figures["tie_pp_ps"] * 1e-12
    report(env, f"loop {env['corner']}: transistor run done, locked {int(locked)}; the model from the same codes")
    model_comparison(env, band, fine, points, bands, weights, detector, lag, run)
    report(env, f"loop {env['corner']}: done")
    print(f"cpu_minutes = {cpu_seconds() / 60:.6g}")
    print(f"wall_minutes = {(time.monotonic() - started) / 60:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, fit.FitError, MeasureError, SimulationError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
