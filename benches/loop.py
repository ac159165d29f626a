#!/usr/bin/env python3
"""Closed loop on transistors at one corner: band table, preset codes, lock from a phase error."""

import json
import math
import os
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import band_table  # noqa: E402
import fit  # noqa: E402
import fold  # noqa: E402
import loop_figures  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402
import ngshared  # noqa: E402
import spicerun  # noqa: E402
from loop_figures import N, PHASE_ERROR, T_REF, WINDOW_CYCLES  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import SimulationError  # noqa: E402

F_TARGET = N / T_REF

# Every part of the run, the TIE window too, takes 50 steps a DCO cycle. At 200 steps a cycle
# in the window the transistor run would need about 30 CPU minutes more a corner, so 200 steps are
# taken only in a separate run (--window-steps 200), which is the same run until ACQUIRE.
STEPS_PER_CYCLE = 50
# the marker's truncation error holds the step near a sixth of its period, and the step may not
# pass 1.5 times the wanted one in the window
MARKER_STEPS_PER_PERIOD = 6.0
WINDOW_STEP_LIMIT = 1.5

# transistor loop, in reference cycles
SETTLE_CYCLES = 32
LOCK_CYCLES_MAX = 250
# the reference is moved in two halves, over the two cycles before the first sample of ACQUIRE
SHIFT_PARTS = 2
BIAS_SETTLE = 1
# edges of the divided clock that set its period for the prediction
PERIOD_EDGES = 4


# The two-run form: the settling from the preset codes runs on the loop model, and the transistor
# run starts in lock. Its logic reaches LOCK on fast clocks of its own and takes the deck's from the
# low phase before edge 5, the reference is moved so that the divided clock meets it at edge
# CLOSE_EDGE, and the detector's sign drives the logic from there for the window.
HANDOVER = loopdeck.HANDOVER
CLOSE_EDGE = 9
FIRST_CYCLES = 10
# a sign is judged against the phase error once the error lies this far from the decision point, the
# resolution window that the detector rows allow
DECISION_MARGIN = 10e-12

# The run in lock is the longest serial part of each corner: one ngspice thread in this process, while
# the other benches' runs fill every core. Its thread alone takes a nice value this much lower, so
# that the scheduler favours it; the tables, the fits and the other benches keep theirs.
IN_LOCK_NICE_STEP = 5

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
    # the drawn core's parallel fingers folded: the same circuit, 11.2 against 18.2 CPU s on the core bench at tt
    try:
        netlist = fold.folded_netlist(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    except fold.FoldError as error:
        raise BenchError(str(error)) from None
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": netlist,
        "folder": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "root": root,
    }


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


def buffer_delay(edges, t_before):
    """The reference buffer's delay, source to detector, at the last source edge before t_before."""
    count = math.floor((t_before - loop_figures.BUFFER_DELAY_MAX - loopdeck.FIRST_EDGE) / T_REF)
    if count < 0:
        raise BenchError("no reference edge before the pause")
    t_source = loopdeck.FIRST_EDGE + count * T_REF
    return loop_figures.detector_reference_edge(edges, t_source) - t_source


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


def marker_lines(window_steps):
    """A sine source and capacitor that stay silent until a paused run alters the amplitude to 1."""
    frequency = window_steps * N / (MARKER_STEPS_PER_PERIOD * T_REF)
    return ["* step marker, off until the TIE window",
            f"vstep_marker step_marker 0 sin(0 0 {frequency:.6g} 0)",
            "cstep_marker step_marker 0 1p"]


def behavioural_top(text, detector):
    """A behavioural loop deck with the detector stand-in's parameters on the analog top's instance."""
    lines = text.split("\n")
    ends = [index for index, line in enumerate(lines) if line.rstrip().endswith(" hasten_analog_behavioural")]
    if len(ends) != 1 or not lines[ends[0]].startswith("+"):
        raise BenchError("the deck has no single instance of hasten_analog_behavioural")
    values = " ".join(f"{name}={value:.6g}" for name, value in sorted(detector.items()))
    lines[ends[0]] += f" {values}"
    return "\n".join(lines)


def move_reference(spice, vdd, t_first, t_detector, shift, phase_error=PHASE_ERROR, markers=False):
    """Move the paused run's reference edges by shift in parts (shift_plan), each in a low phase. The
    DCO may still drift a little, so the last part is worked out again from the divided clock
    predicted at its own pause, for phase_error at the detector's edge t_detector. With markers the
    behavioural detector's marker moves with the reference. Returns the whole shift and the time
    vector at the last pause."""
    plan = shift_plan(t_first, shift)
    applied = 0.0
    for index, (pause, total) in enumerate(plan):
        spice.stop_when(f"time = {pause:.9e}")
        spice.command("resume")
        times = reached(spice, pause)
        if index == len(plan) - 1:
            edges = measure.crossings(times, spice.vector("v(xana.div)"), vdd / 2, "rise")
            total = last_part(t_first, pause, applied,
                              reference_shift(t_detector, divided_edge_near(edges, t_detector),
                                              phase_error=phase_error))
            shift = total
        spice.command(f"alter @vref[pulse] = [ {loopdeck.reference_pulse(total, vdd)[6:-1]} ]")
        if markers:
            for name, card in loopdeck.marker_pulses(total):
                spice.command(f"alter @{name}[pulse] = [ {card[6:-1]} ]")
        applied = total
    return shift, times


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
        options = {"analog": "transistor", "ic": band_table.ring_start(env["netlist"])}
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

        shift, times = move_reference(spice, vdd, t_first, t_detector, shift, markers=model is not None)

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


def favour_this_thread(step=IN_LOCK_NICE_STEP):
    """Lower the nice value of the calling thread alone by step (Linux keeps one for each thread, and
    processes and threads started from it later take it on). Returns the nice value it then holds, or
    None where the machine refuses a raised priority, which leaves the run as it was."""
    thread = threading.get_native_id()
    try:
        os.setpriority(os.PRIO_PROCESS, thread, os.getpriority(os.PRIO_PROCESS, thread) - step)
        return os.getpriority(os.PRIO_PROCESS, thread)
    except OSError:
        return None


def in_lock_deck(env, band, fine, tag, t_stop, wave=None):
    """The transistor deck of the run started in lock, with its logic built for the codes. With wave
    it is a batch deck that writes its waveforms there, else a deck for a paused run."""
    folder = env["folder"]
    library = loopdeck.build_locked(os.path.join(folder, f"{tag}_cosim"), band, fine, N)
    deck = os.path.join(folder, f"{tag}.sp")
    loopdeck.write_loop_deck(
        deck, header=env["header"], netlist=env["netlist"], root=env["root"], analog="transistor",
        n=N, band=band, fine=fine, t_stop=t_stop, max_step_settle=T_REF / N / STEPS_PER_CYCLE, vdd=env["vdd"],
        reference="pulse", control=wave is not None, wrdata=wave, klu=True,
        ic=band_table.ring_start(env["netlist"]), cosim=library, closing=True, bias_held=True)
    return deck


def start_spice(env, tag, deck, t_stop, progress=True):
    status = Progress(env, tag, t_stop) if progress else None
    spice = ngshared.Ngspice(os.path.join(env["folder"], f"{tag}.log"), status=status)
    for command in ["set num_threads=1", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames",
                    f"source {deck}", "option numdgt=12", "save " + " ".join(loopdeck.saved_vectors())]:
        spice.command(command)
    if status is not None:
        status.spice = spice
    return spice


def plan_time():
    """The pause before the reference is moved, two and a half cycles before CLOSE_EDGE."""
    return loopdeck.FIRST_EDGE + (CLOSE_EDGE - SHIFT_PARTS - 0.5) * T_REF


def divided_frequency(edges):
    """The DCO's frequency, N over the mean of the divided clock's last PERIOD_EDGES periods."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < PERIOD_EDGES + 1:
        raise BenchError(f"the divided clock has {edges.size} rising edges before the first pause, too few")
    periods = np.diff(edges[-PERIOD_EDGES - 1:])
    if not np.all(periods > 0):
        raise BenchError("the divided clock's edges do not rise in time")
    return N / float(np.mean(periods))


def in_lock_run(env, band, fine, decision_point, tag="in_lock"):
    """Transistors from the logic in LOCK at the given codes: at the first pause the DCO's frequency is
    read from the divided clock, and the reference is moved so that the divided clock meets it at the
    detector's decision point (decision_point() gives it, divided clock minus reference) at edge
    CLOSE_EDGE, where the detector's sign closes the loop. The run ends WINDOW_CYCLES + 1 cycles later.
    Returns the waveforms, the closing edge, the reference's shift and the frequency at the pause."""
    vdd = env["vdd"]
    t_first = loopdeck.FIRST_EDGE + CLOSE_EDGE * T_REF
    t_stop = t_first + (WINDOW_CYCLES + 1) * T_REF
    deck = in_lock_deck(env, band, fine, tag, t_stop)
    wave = os.path.join(env["folder"], f"{tag}.txt")
    nice = favour_this_thread()
    report(env, f"loop {env['corner']}: the run in lock " + (f"at nice {nice}" if nice is not None else
                                                               "at the inherited priority, since a raised one was refused"))
    spice = start_spice(env, tag, deck, t_stop)
    try:
        step = T_REF / N / STEPS_PER_CYCLE
        t_plan = plan_time()
        spice.stop_when(f"time = {t_plan:.9e}")
        spice.command(f"tran {step:.6g} {t_stop:.9e} 0 {step:.6g}")
        times = reached(spice, t_plan)
        delay = buffer_delay(measure.crossings(times, spice.vector("v(ref)"), vdd / 2, "rise"), times[-1])
        t_detector = t_first + delay
        edges = measure.crossings(times, spice.vector("v(xana.div)"), vdd / 2, "rise")
        start_frequency = divided_frequency(edges)
        decision = decision_point()
        report(env, f"loop {env['corner']}: {start_frequency / 1e6:.2f} MHz at fine {fine}; the loop closes at "
                    f"{decision * 1e12:.1f} ps")
        shift = reference_shift(t_detector, divided_edge_near(edges, t_detector), phase_error=decision)

        shift, _ = move_reference(spice, vdd, t_first, t_detector, shift, phase_error=decision)
        card = loopdeck.closing_pulse(t_first + shift - T_REF / 4, vdd)
        spice.command(f"alter @vclosing[pulse] = [ {card[6:-1]} ]")

        spice.stop_when(f"time = {t_stop:.9e}")
        spice.command("resume")
        reached(spice, t_stop)
        for command in loopdeck.recorded_lets() + [loopdeck.wrdata_command(wave)]:
            spice.command(command)
    finally:
        spice.close()
    return measure.read_wrdata(wave), t_first, shift, start_frequency


def first_cycles(data, vdd, t_close, decision, cycles=FIRST_CYCLES):
    """Count, signs and correction over the first cycles after the loop closes at the detector's edge
    t_close: the output edges in each divided period; the detector's sign at each edge whose phase
    error lies more than DECISION_MARGIN from the decision point (decision), against that error; and at every
    edge the fine code set on the next falling edge against the integrator. The logic sets
    floor(I) + 1 after an early sign (a slower DCO) and floor(I) after a late one, so the code must
    lie above I after an early sign and not above it after a late one."""
    times = np.asarray(data["time"], dtype=float)
    divided = measure.crossings(times, data["v(xana.div)"], vdd / 2, "rise")
    output = measure.crossings(times, data["v(clk_out)"], vdd / 2, "rise")
    divided = divided[divided >= t_close - T_REF / 2][:cycles + 1]
    if divided.size < cycles + 1:
        raise BenchError(f"{divided.size} divided edges after the loop closed, fewer than {cycles + 1}")
    counts = [int(np.count_nonzero((output >= start) & (output < end))) for start, end in zip(divided[:-1], divided[1:])]
    refs, errors = measure.phase_errors(data, vdd)
    chosen = refs >= t_close - T_REF / 4
    if np.count_nonzero(chosen) < cycles + 1:
        raise BenchError(f"{np.count_nonzero(chosen)} reference edges after the loop closed, fewer than {cycles + 1}")
    refs, errors = refs[chosen][:cycles + 1], errors[chosen][:cycles]
    early = measure.edge_signs(data, vdd, refs)
    fine = loopdeck.read_fine(data)
    integrator = loopdeck.read_integrator(data)
    sign_errors, correction_errors = 0, 0
    for t_ref, error, is_early in zip(refs, errors, early):
        if abs(error - decision) > DECISION_MARGIN:
            sign_errors += int(is_early != (error < decision))
        index = min(np.searchsorted(times, t_ref + 0.75 * T_REF), times.size - 1)
        side = fine[index] - integrator[index]
        correction_errors += int(not side > 0) if is_early else int(side > 0)
    return {"counts": counts, "count_errors": sum(count != N for count in counts),
            "sign_errors": sign_errors, "correction_errors": correction_errors,
            "late_decisions": int(np.count_nonzero(~early)), "early_decisions": int(np.count_nonzero(early))}


def window_decision(data, vdd, t_close, cycles=WINDOW_CYCLES):
    """The phase error at which the detector's signs split over the window from t_close, the split that
    misreads the fewest signs."""
    import agreement

    refs, errors = measure.phase_errors(data, vdd)
    chosen = refs >= t_close - T_REF / 4
    if np.count_nonzero(chosen) < cycles + 1:
        raise BenchError(f"{np.count_nonzero(chosen)} reference edges after the loop closed, fewer than {cycles + 1}")
    refs, errors = refs[chosen][:cycles + 1], errors[chosen][:cycles]
    try:
        return agreement.decision_point(errors, measure.edge_signs(data, vdd, refs))
    except agreement.AgreementError as error:
        raise BenchError(f"no decision point in the window: {error}") from None


def reached(spice, t_pause):
    """The time vector, after checking that the run got to t_pause."""
    times = spice.vector("time")
    if times[-1] < t_pause * (1 - 1e-9):
        raise SimulationError(f"the transient stopped at {times[-1]:.6g} s, before {t_pause:.6g} s")
    return times


def model_comparison(env, band, fine, points, bands, weights, detector, lag, run):
    """The loop model from the same preset codes and phase step, in its own process so that it gets
    a fresh ngspice. Its figures go straight to the bench's output."""
    import model as loop_model
    card = loop_model.dco_card(bands.full(), band, band_table.FINE_POINTS, points)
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


def table_cpu_seconds():
    """CPU time of the finished table runs, whose decks are named table_, apart from the fits that may
    run beside them."""
    return sum(seconds for name, seconds in spicerun.RUN_CPU_SECONDS.items() if name.startswith("table_"))


def fits_cpu_seconds():
    """CPU time of every finished batch run that is not a table run: the block fits."""
    return sum(seconds for name, seconds in spicerun.RUN_CPU_SECONDS.items() if not name.startswith("table_"))


def preset_tables(env):
    """Band table to the band nearest the target and its neighbours, and the fine table in that band."""
    report(env, f"loop {env['corner']}: band table at fine 128, by bisection to the band nearest {F_TARGET / 1e6:g} MHz")
    bands = band_table.BandTable(env)
    band, = bands.nearest([F_TARGET])

    # the model's pass reads band 0 in reset and may re-centre into a neighbour
    bands.measure(band_table.neighbours([band]))
    bands.print_rows(env["corner"])
    report(env, f"loop {env['corner']}: fine table in band {band}")
    points = band_table.table_frequencies(env, [(band, code) for code in band_table.FINE_POINTS], "table_fine")
    fine = choose_fine(band_table.FINE_POINTS, points)
    table_minutes = table_cpu_seconds() / 60
    report(env, f"loop {env['corner']}: preset band {band}, fine {fine}, tables took {table_minutes:.2f} CPU min")
    return bands, band, fine, points, table_minutes


def whole_run(env, window_steps):
    """The whole loop on transistors from the preset codes and the phase step, then the model from the
    same codes compared on its settling."""
    vdd = env["vdd"]
    bands, band, fine, points, table_minutes = preset_tables(env)

    # The model's block fits are needed only once the transistor run is done, so they run beside it.
    report(env, f"loop {env['corner']}: transistor loop from the preset codes, the model's block fits beside it")
    own_before, children_before = own_cpu_seconds(), spicerun.children_cpu_seconds()
    with ThreadPoolExecutor(max_workers=3) as pool:
        fits = fit.start_block_fits(env, pool)
        data, t_first, shift = loop_run(env, band, fine, window_steps=window_steps)
        weights, detector, lags = fits()
    # the transistor run is this process's own time; the fits beside it are child runs
    transistor_minutes = (own_cpu_seconds() - own_before) / 60
    fits_minutes = (spicerun.children_cpu_seconds() - children_before) / 60
    fit.print_parameters(weights, detector, env["corner"])
    lag = fit.print_lag(lags, env["corner"])
    times = data["time"]
    run = loop_figures.settling(data, vdd, t_first, shift)
    figures = loop_figures.transistor_figures(data, vdd, run)
    if window_steps > STEPS_PER_CYCLE and run["t_lock"] is not None:
        limit = WINDOW_STEP_LIMIT * T_REF / N / window_steps
        widest = loop_figures.widest_step(times, run["t_stepped"] + T_REF / 2, min(run["end"], times[-1]))
        if widest > limit:
            raise BenchError(f"the marker did not hold the window step: {widest * 1e12:.1f} ps")
    figures["window_steps"] = window_steps
    figures.update({
        "preset_band": band,
        "preset_fine": fine,
        "table_cpu_minutes": table_minutes,
        "start_phase_error_ps": run["start_error"] * 1e12,
        "sim_time_us": times[-1] * 1e6,
        "transistor_cpu_minutes": transistor_minutes,
        "fits_cpu_minutes": fits_minutes,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # the model from the same codes and step, once the transistor figures are out
    if not run["locked"] or "tie_pp_ps" not in figures:
        raise BenchError("the transistor run did not hold lock, so the model has nothing to match")
    run["tie_pp"] = figures["tie_pp_ps"] * 1e-12
    report(env, f"loop {env['corner']}: transistor run done, locked {figures['locked']}; the model from the same codes")
    model_comparison(env, band, fine, points, bands, weights, detector, lag, run)


def two_runs(env):
    """The transistor run started in lock, then the settling run from the preset codes and the phase
    step on the model fitted to them. The model's block fits start first and run beside the tables and
    the transistor run, which waits for the detector's fit at its first pause. locked needs both: the
    settling run reaching and holding lock, and the transistor run holding it through its window with
    N output edges in each divided period, every clear sign of the detector right and every sign
    corrected the right way, with signs of both kinds in the first FIRST_CYCLES cycles."""
    vdd = env["vdd"]
    with ThreadPoolExecutor(max_workers=3) as pool:
        fits = fit.start_block_fits(env, pool)
        bands, band, fine, points, table_minutes = preset_tables(env)
        # the loop closes with the divided clock at the decision point of the detector fit
        report(env, f"loop {env['corner']}: the run in lock, the model's block fits beside it")
        own_before = own_cpu_seconds()
        data, t_first, shift, start_frequency = in_lock_run(env, band, fine, lambda: fits.detector()["offset"])
        transistor_minutes = (own_cpu_seconds() - own_before) / 60
        weights, detector, lags = fits()
    fits_minutes = fits_cpu_seconds() / 60
    fit.print_parameters(weights, detector, env["corner"])
    lag = fit.print_lag(lags, env["corner"])

    # the window from the edge where the loop closed
    times = data["time"]
    t_close = loop_figures.detector_reference_edge(measure.crossings(times, data["v(ref)"], vdd / 2, "rise"),
                                                   t_first + shift)
    # the window holds the WINDOW_CYCLES reference edges from the closing one, each in the middle of its cycle
    start, end = t_close - T_REF / 2, t_close + (WINDOW_CYCLES - 0.5) * T_REF
    lock = loopdeck.read_lock(data)
    after = (times >= HANDOVER + T_REF / 2) & (times <= end)
    held = bool(np.all(lock[after])) and times[-1] >= end * (1 - 1e-9)
    run = {"start": start, "end": end, "locked": held, "t_lock": None,
           "integrator": loop_figures.locked_integrator(times, loopdeck.read_integrator(data), start, end)
           if held else None}
    figures = loop_figures.transistor_figures(data, vdd, run)
    held_figure = figures.pop("locked")
    # The signs are judged about the point where this run's own detector splits them, which lay 15 ps
    # from the detector bench's at ff in the clean-clone run of a63e462.
    split = window_decision(data, vdd, t_close)
    first = first_cycles(data, vdd, t_close, split)
    window = first_cycles(data, vdd, t_close, split, WINDOW_CYCLES)
    figures.update({
        "in_lock_held": held_figure,
        "in_lock_decision_ps": split * 1e12,
        "in_lock_first_count_errors": first["count_errors"],
        "in_lock_first_sign_errors": first["sign_errors"],
        "in_lock_first_correction_errors": first["correction_errors"],
        "in_lock_count_errors": window["count_errors"],
        "in_lock_sign_errors": window["sign_errors"],
        "in_lock_correction_errors": window["correction_errors"],
        "in_lock_late_decisions": window["late_decisions"],
        "in_lock_early_decisions": window["early_decisions"],
        "in_lock_close_error_ps": loop_figures.phase_error(data, vdd, t_close) * 1e12,
        "preset_band": band,
        "preset_fine": fine,
        "start_frequency_mhz": start_frequency / 1e6,
        "table_cpu_minutes": table_minutes,
        "sim_time_us": times[-1] * 1e6,
        "transistor_cpu_minutes": transistor_minutes,
        "fits_cpu_minutes": fits_minutes,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"in_lock_counts = {' '.join(str(count) for count in first['counts'])}  (output edges in each of the "
          f"first {FIRST_CYCLES} divided periods after the loop closed)")
    if not held or "tie_pp_ps" not in figures:
        raise BenchError("the transistor run started in lock did not hold it, so the model has nothing to match")

    # the settling run, on the model offset to the locked integrator of the run above
    report(env, f"loop {env['corner']}: run in lock done; the settling run on the model from the preset codes")
    settling = os.path.join(env["folder"], "settling.json")
    if os.path.exists(settling):
        os.remove(settling)
    run.update({"tie_pp": figures["tie_pp_ps"] * 1e-12, "lock_cycles": None, "errors": None, "early": None})
    model_comparison(env, band, fine, points, bands, weights, detector, lag, run)
    with open(settling) as handle:
        settled = json.load(handle)
    shown = (window["count_errors"] == 0 and window["sign_errors"] == 0 and window["correction_errors"] == 0
             and first["late_decisions"] > 0 and first["early_decisions"] > 0)
    print(f"locked = {int(settled['locked'] and held and shown)}")


def main(arguments):
    window_steps = STEPS_PER_CYCLE
    whole = arguments[:1] == ["--whole"]
    rest = arguments[1:] if whole else arguments
    if whole and rest[:1] == ["--window-steps"] and len(rest) == 2 and rest[1].isdigit():
        window_steps = int(rest[1])
    elif rest:
        raise BenchError("usage: loop.py [--whole [--window-steps N]]")
    started = time.monotonic()
    env = environment()
    progress = os.path.join(env["folder"], PROGRESS_FILE)
    if os.path.exists(progress):
        os.remove(progress)
    if whole:
        whole_run(env, window_steps)
    else:
        two_runs(env)
    report(env, f"loop {env['corner']}: done")
    print(f"cpu_minutes = {cpu_seconds() / 60:.6g}")
    print(f"wall_minutes = {(time.monotonic() - started) / 60:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, band_table.BandTableError, fit.FitError, MeasureError, SimulationError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
