#!/usr/bin/env python3
"""Loop model at one corner, fitted to that corner's own block simulations."""

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import band_table  # noqa: E402
import fit  # noqa: E402
import loop  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402
import phase_noise  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import SimulationError  # noqa: E402

T_REF = loopdeck.T_REF
N = 16
FINE_CODES = 255
LOCK = 5
TRACKING = (4, 5)

# jitter transfer: sinusoidal phase modulation of the reference once the loop holds lock
# after the preset start's lock, which takes up to 200 cycles from ACQUIRE
MODULATION_START_EDGE = 260
MODULATION_PS = 20.0
# (tone in Hz, reference cycles), each a whole number of tone periods so the phase stays continuous
TONES = ((1.0e6, 100), (2.5e6, 60), (5.0e6, 60), (10.0e6, 40))
# cycles dropped at the start of each tone while the loop settles onto it
TONE_SETTLE_CYCLES = 10


class ModelError(Exception):
    """The model can't give a figure."""


# parameters from the corner's block simulations
def fine_parameters(codes, frequencies):
    """Fine gain in Hz an LSB (positive when a higher code is slower) and the largest departure
    of the measured points from the straight line through the end points, in LSB."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.size < 3 or codes.shape != frequencies.shape:
        raise ModelError("the fine table needs three or more points, one frequency a code")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ModelError("the fine table holds a frequency that is not a positive number")
    if np.any(np.diff(codes) <= 0):
        raise ModelError("the fine codes must rise")
    gain = (frequencies[0] - frequencies[-1]) / (codes[-1] - codes[0])
    if gain <= 0:
        raise ModelError("the fine curve does not fall with the code")
    line = frequencies[0] - gain * (codes - codes[0])
    nonlinearity = float(np.max(np.abs(frequencies - line)) / gain)
    return float(gain), nonlinearity


def local_line(codes, frequencies):
    """Frequencies at fine 0 and 255 of the least-squares line through the inner points.

    The fine curve bows by several LSB, and the loop runs near mid-code, so the model takes the
    slope there rather than the one between the end points."""
    fine_parameters(codes, frequencies)
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    inner = slice(1, -1) if codes.size > 3 else slice(None)
    slope, intercept = np.polyfit(codes[inner], frequencies[inner], 1)
    return float(intercept), float(intercept + slope * FINE_CODES)


def dco_card(band_frequencies, band, fine_codes, fine_frequencies):
    """Table rows of dco_behavioural.va: the chosen band from its own fine curve, the others from
    their mid-code frequency with the chosen band's relative fine range."""
    fast, slow = local_line(fine_codes, fine_frequencies)
    middle = fast + (slow - fast) * 128 / FINE_CODES
    card = {}
    for row, frequency in enumerate(band_frequencies):
        scale = frequency / middle
        card[f"f_lo_{row}"] = fast * scale
        card[f"f_hi_{row}"] = slow * scale
    card[f"f_lo_{band}"], card[f"f_hi_{band}"] = fast, slow
    return card


def preset_fine(card, band, target):
    low, high = card[f"f_lo_{band}"], card[f"f_hi_{band}"]
    if not high <= target <= low:
        raise ModelError(f"{target / 1e6:.0f} MHz lies outside band {band} of the fitted model")
    return int(round((low - target) / (low - high) * FINE_CODES))


# jitter transfer
def modulated_edges(count, start_edge=MODULATION_START_EDGE, tones=TONES, amplitude=MODULATION_PS * 1e-12):
    """Rising reference edges with each tone in turn, and the (tone, first edge, last edge) windows."""
    edges = loopdeck.ref_edges(count)
    windows = []
    first = start_edge
    for tone, cycles in tones:
        if abs(tone * cycles * T_REF - round(tone * cycles * T_REF)) > 1e-6:
            raise ModelError(f"{cycles} cycles hold no whole number of periods at {tone / 1e6:g} MHz")
        last = first + cycles
        if last > count:
            raise ModelError("the run is too short for the tones")
        k = np.arange(first, last)
        edges[first:last] += amplitude * np.sin(2 * math.pi * tone * (k - first) * T_REF)
        windows.append((tone, first, last))
        first = last
    return edges, windows


def tone_response(times, deviation, tone, t_start):
    """Complex amplitude of the tone in a timing deviation, with an offset and a drift fitted beside it."""
    times = np.asarray(times, dtype=float)
    deviation = np.asarray(deviation, dtype=float)
    if times.size < 8 or times.shape != deviation.shape:
        raise ModelError("too few edges to fit a tone")
    angle = 2 * math.pi * tone * (times - t_start)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(times), times - t_start])
    solution, *_ = np.linalg.lstsq(basis, deviation, rcond=None)
    return complex(solution[0], solution[1])


def output_deviation(edges, period):
    """Time deviation of clock edges from a grid of the given period, one grid step an edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ModelError("no clock edges")
    steps = np.diff(edges) / period
    if np.any(np.abs(steps - 1) > 0.4):
        raise ModelError("the clock skipped or doubled an edge, so its phase can't be followed")
    return edges - (edges[0] + period * np.arange(edges.size))


def bandwidth(tones, magnitudes):
    """The tone where the transfer magnitude falls through 1/sqrt(2), interpolated on log axes."""
    tones = np.asarray(tones, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if tones.size < 2 or tones.shape != magnitudes.shape or np.any(np.diff(tones) <= 0):
        raise ModelError("the tones must rise, with one magnitude each")
    level = 1 / math.sqrt(2)
    if magnitudes[0] < level:
        raise ModelError(f"the transfer is already below -3 dB at {tones[0] / 1e6:g} MHz")
    for index in range(1, tones.size):
        if magnitudes[index] < level:
            a, b = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
            share = (math.log(level) - a) / (b - a)
            return math.exp(math.log(tones[index - 1]) + share * math.log(tones[index] / tones[index - 1]))
    raise ModelError(f"the transfer stays above -3 dB up to {tones[-1] / 1e6:g} MHz")


def transfer(data, edges, windows, vdd):
    """Magnitude and phase of the jitter transfer at each tone, from the DCO's output edges."""
    times = data["time"]
    state = loopdeck.read_state(data)
    lock = loopdeck.read_lock(data)
    t_first = edges[windows[0][1]] - T_REF
    held = times >= t_first
    if not np.all(lock[held]) or not np.all(np.isin(state[held], TRACKING)):
        raise ModelError("the loop did not hold lock through the modulation")
    clock = measure.crossings(times, data["v(clk_out)"], vdd / 2, "rise")
    rows = []
    for tone, first, last in windows:
        t_start = loopdeck.ref_edges(first + 1)[first]
        t_from = t_start + TONE_SETTLE_CYCLES * T_REF
        t_to = loopdeck.ref_edges(last + 1)[last]
        inside = clock[(clock >= t_from) & (clock < t_to)]
        response = tone_response(inside, output_deviation(inside, T_REF / N), tone, t_start)
        rows.append((tone, *transfer_ratio(response)))
    return rows


def transfer_ratio(response, amplitude=MODULATION_PS * 1e-12):
    """Magnitude and phase in degrees of the output's tone against the reference's sine modulation,
    which tone_response gives as a real amplitude."""
    ratio = response / amplitude
    return abs(ratio), math.degrees(math.atan2(ratio.imag, ratio.real))



# cases of the model and where their runs start
RESET, BIAS_SETTLE, BAND_SEARCH, ACQUIRE = 0, 1, 2, 3
DIVIDERS = (12, 14, 16)
SETTLE_CYCLES = 32
WINDOW_CYCLES = 1024
# The runs that follow only the divided clock and fmon take steps of up to 2 ns, which leaves two
# or more points in each 5 ns half period of fmon at 800 MHz, and breakpoints graded from 2 to 24 ps
# either side of every reference edge resolve the detector's decision to a few ps near the edge.
# Steps of 1 ns gave the same figures at tt for 13 % more time points. The transfer keeps the
# full-rate output and breakpoints every 4 ps.
PRESCALED_STEP = 2e-9
GRADED_MARKER = tuple(offset * 1e-12 for offset in (-24, -6, -2, 0, 2, 6, 24))
TRANSFER_MARKER = tuple(np.arange(-80.0, 80.1, 4.0) * 1e-12)
JOBS = int(os.environ.get("MODEL_JOBS", "3"))
# Bands that a run reads are measured and the run taken again, at most this many times. A search
# that the first table misses needs one more, and the bank's walk to its ends a second.
TABLE_ROUNDS = 4

# the model's runs by the first word of their tags, for their CPU time
RUN_GROUPS = ("transfer", "cold", "monitor", "relock", "flag", "quiet")

# cold start through the band search, run a little past the specification's 20 us
COLD_STOP = 24e-6
# monitor in lock: two windows from the start of ACQUIRE, the second wholly in lock
MONITOR_WINDOWS_RUN = 2

# Relock: the held integrator, 16 return phases a period, and the slot a relock gets. The loop
# dithers between floor(I) and floor(I) + 1, so a target of 239.5 lets floor(I) reach 240 and
# re-centre, while 239.0 holds it at 238 and 239.
HELD_CODES = (16.5, 128.5, 239.0)
RETURN_PHASES = 16
DROPOUT = 2e-6
FIRST_DROPOUT_EDGE = 300
RELOCK_SLOT_CYCLES = 125

# Monitor: a stuck tune node at N = 16 with the whole sequencer running. The 0.8 % case holds the
# bank too, because the sequencer's re-centring and band search would otherwise step the DCO by
# about 5 % within the first windows, which the monitor rightly flags.
FLAG_DEVIATION = 0.012
QUIET_DEVIATION = 0.008
FLAG_WINDOWS_RUN = 3
# Two acquisition timeouts and the band search between them end in FAIL, where the monitor stops.
QUIET_CYCLES = 2 * 2560 + 600


def model_frequency(card, band, code):
    low, high = card[f"f_lo_{band}"], card[f"f_hi_{band}"]
    return low + (high - low) * code / FINE_CODES


def code_for(card, band, target):
    """The fine code, as a real number, at which the fitted band gives the target."""
    low, high = card[f"f_lo_{band}"], card[f"f_hi_{band}"]
    code = (low - target) / (low - high) * FINE_CODES
    if not 0 <= code <= FINE_CODES:
        raise ModelError(f"{target / 1e6:.1f} MHz lies outside band {band} of the fitted model")
    return float(code)


def offset_for(card, band, code, target):
    """The model's offset that puts the target at the given fine code of the band."""
    return target / model_frequency(card, band, code) - 1


# reference with dropouts
def dropout_edges(phases=RETURN_PHASES, first=FIRST_DROPOUT_EDGE, dropout=DROPOUT, slot=RELOCK_SLOT_CYCLES):
    """Reference edges with one dropout for each return phase in turn.

    Each dropout leaves out the edges of `dropout` seconds after the last edge that came, and the
    reference returns later by k/phases of a period at the k-th one. Returns the edges and, for
    each dropout, the last edge before it and the returning edge."""
    edges = list(loopdeck.ref_edges(first + 1))
    cases = []
    missing = int(round(dropout / T_REF))
    for phase in range(phases):
        last = edges[-1]
        back = last + T_REF * (missing + 1) + T_REF * phase / phases
        cases.append((last, back))
        edges += list(back + T_REF * np.arange(slot + 1))
    return np.array(edges), cases


def lock_rises(times, lock):
    """Times at which lock rises, taken at the first recorded point that is high."""
    times = np.asarray(times, dtype=float)
    lock = np.asarray(lock, dtype=bool)
    if times.shape != lock.shape or times.size < 2:
        raise ModelError("lock and time differ in length or are too short")
    rising = np.nonzero(~lock[:-1] & lock[1:])[0] + 1
    return times[rising]


def cold_lock_time(times, state, lock):
    """From the first sample out of RESET (enable taken) to the first rise of lock, None if lock never rose."""
    times = np.asarray(times, dtype=float)
    state = np.asarray(state)
    started = np.nonzero(state != RESET)[0]
    if started.size == 0:
        raise ModelError("the logic never left RESET")
    t_enable = times[started[0]]
    rises = lock_rises(times, lock)
    rises = rises[rises > t_enable]
    if rises.size == 0:
        return None
    return float(rises[0] - t_enable)


def enable_time(times, state):
    started = np.nonzero(np.asarray(state) != RESET)[0]
    if started.size == 0:
        raise ModelError("the logic never left RESET")
    return float(np.asarray(times, dtype=float)[started[0]])


def relock_times(times, lock, cases, slot=RELOCK_SLOT_CYCLES * T_REF):
    """Time from each returning edge to the next rise of lock, None where none came within the slot
    or where lock was not high at the last edge before the dropout. Lock must be low when the
    reference returns."""
    times = np.asarray(times, dtype=float)
    lock = np.asarray(lock, dtype=bool)
    rises = lock_rises(times, lock)
    results = []
    for last, back in cases:
        if not lock[min(np.searchsorted(times, last), times.size - 1)]:
            results.append(None)
            continue
        if lock[max(np.searchsorted(times, back) - 1, 0)]:
            raise ModelError(f"lock stayed high through the dropout that ended at {back * 1e6:.3f} us")
        later = rises[(rises > back) & (rises <= back + slot)]
        results.append(float(later[0] - back) if later.size else None)
    return results


def judged_windows(times, toggle, valid, fault, count, settle=1e-9):
    """Every judged monitor window as (time, count, kept, flag after it), read where the toggle moves."""
    times = np.asarray(times, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in (toggle, valid, fault, count)]
    if any(column.shape != times.shape for column in columns) or times.size < 2:
        raise ModelError("the monitor's columns differ in length from time")
    toggle = columns[0] > 0.5
    moves = np.nonzero(toggle[1:] != toggle[:-1])[0] + 1
    windows = []
    for index in moves:
        at = min(np.searchsorted(times, times[index] + settle), times.size - 1)
        windows.append((float(times[index]), int(round(columns[3][at])), bool(columns[1][at] > 0.5),
                        bool(columns[2][at] > 0.5)))
    return windows


def monitor_error(windows, n, times, lock, window=WINDOW_CYCLES * T_REF):
    """Largest count error in percent of 128N over kept windows that ran wholly in lock."""
    times = np.asarray(times, dtype=float)
    lock = np.asarray(lock, dtype=bool)
    expected = WINDOW_CYCLES * n / 8
    errors = []
    for t_judged, count, kept, _ in windows:
        inside = (times >= t_judged - window - 4 * T_REF) & (times <= t_judged)
        if kept and inside.any() and times[inside][0] <= t_judged - window and np.all(lock[inside]):
            errors.append(abs(count - expected) / expected * 100)
    if not errors:
        raise ModelError(f"no kept monitor window ran wholly in lock at N = {n}")
    return max(errors)


def windows_until_flag(windows):
    """The number of judged windows up to and including the first that left the flag set, None if none did."""
    for index, (_, _, kept, flag) in enumerate(windows, start=1):
        if kept and flag:
            return index
    return None


def flags_raised(windows):
    return sum(1 for _, _, kept, flag in windows if kept and flag)


def worst(values):
    """The largest value, with None (no answer within the run) above every number."""
    values = list(values)
    if not values:
        raise ModelError("no values to pick the worst from")
    if any(value is None for value in values):
        return None
    return max(values)


# runs
def run_case(env, folder, built, tag, card, n, band, fine, t_stop, dco=None, preset=True, reference_edges=None,
             full_rate=False, marker=GRADED_MARKER, max_step=PRESCALED_STEP, detector=None):
    """One transient of the behavioural loop; returns its recorded columns."""
    library, osdi = built
    wave = folder / f"{tag}.txt"
    deck = folder / f"{tag}.sp"
    parameters = dict(card, full_rate=int(full_rate), **(dco or {}))

    # The short steps follow the detector's decision point, where the divided clock is decided.
    centre = detector["detector_offset"] if detector else 0.0
    text = loopdeck.loop_deck(
        analog="behavioural", header=env["header"], netlist=env["netlist"], n=n, band=band, fine=fine,
        t_stop=t_stop, vdd=env["vdd"], dco=parameters, wrdata=str(wave), cosim=library, dco_osdi=osdi,
        preset=preset, settle_cycles=SETTLE_CYCLES, drivers=False, reference_edges=reference_edges,
        detector_offsets=tuple(offset + centre for offset in marker), record_monitor=True, max_step_settle=max_step)
    deck.write_text(loop.behavioural_top(text, detector) if detector else text)
    spicerun.run(str(deck), str(folder / f"{tag}.log"), timeout_s=None)
    data = measure.read_wrdata(str(wave))
    spicerun.check_span(data, t_stop, str(wave))
    return data


def band_tables(env, targets=()):
    """The band nearest 800 MHz and those nearest the targets, found by bisection on the band table of
    the transistor analog top, and the fine table of the first, printed with their source. Returns
    the table, that band, its fine curve and the band of each target."""
    corner = env["corner"]
    table = band_table.BandTable(env)
    band, *held = table.nearest([loop.F_TARGET, *targets])
    fine_frequencies = band_table.table_frequencies(env, [(band, code) for code in band_table.FINE_POINTS], "table_fine")
    gain, nonlinearity = fine_parameters(band_table.FINE_POINTS, fine_frequencies)
    for code, frequency in zip(band_table.FINE_POINTS, fine_frequencies):
        print(f"fine_{code}_mhz = {frequency / 1e6:.6g}  (extracted core, fine table at band {band}, {corner})")
    print(f"kfine_mhz_per_lsb = {gain / 1e6:.6g}  (extracted core, fine table at band {band}, end points)")
    print(f"fine_nonlinearity_lsb = {nonlinearity:.4g}  (extracted core, fine table at band {band}, "
          f"{len(band_table.FINE_POINTS)} codes against their end-point line)")
    return table, band, fine_frequencies, held


def measured_blocks(env, targets=()):
    """Band and fine tables (band_tables), with the fine DAC's bit weights, the detector's
    parameters and the fine path's lags measured beside them."""
    with ThreadPoolExecutor(max_workers=3) as pool:
        fits = fit.start_block_fits(env, pool)
        table, band, fine_frequencies, held = band_tables(env, targets)
        weights, detector, lags = fits()
    return table, band, fine_frequencies, held, weights, detector, lags


@dataclass
class Fitted:
    """The model fitted to one corner: its oscillator card and detector stand-in, the band table
    behind the card, the band nearest 800 MHz with its fine curve, the band nearest each target and
    the CPU seconds of each part of the measurement."""
    card: dict
    stand_in: dict
    table: band_table.BandTable
    band: int
    fine_frequencies: list
    held: list
    cpu: dict

    def refresh(self):
        """Write the table's bands into the card, once more of them are measured."""
        self.card.update(dco_card(self.table.full(), self.band, band_table.FINE_POINTS, self.fine_frequencies))


def fitted_card(env, targets=()):
    """The corner's measurements (measured_blocks), printed, and the model built from them (Fitted)."""
    table, band, fine_frequencies, held, weights, detector, lags = measured_blocks(env, targets)
    cpu = measurement_cpu_seconds(spicerun.RUN_CPU_SECONDS)
    card = dco_card(table.full(), band, band_table.FINE_POINTS, fine_frequencies)
    fit.print_parameters(weights, detector, env["corner"])
    lag = fit.print_lag(lags, env["corner"])
    oscillator, stand_in = fit.card_parameters(weights, detector, lag)
    card.update(oscillator)
    return Fitted(card, stand_in, table, band, fine_frequencies, held, cpu)


# the measurement runs of measured_blocks, by the first part of their deck's name
MEASUREMENT_PARTS = {"tables": "table_", "dac_weights": "fit_dac", "detector_fit": "fit_detector",
                     "fine_lag": "fine_lag"}


def measurement_cpu_seconds(seconds_by_run, parts=MEASUREMENT_PARTS):
    """CPU seconds of each part of the measurement, from the runs' own CPU times, since the parts
    run at once and the children's total can't tell them apart."""
    totals = {part: 0.0 for part in parts}
    for run, seconds in seconds_by_run.items():
        owners = [part for part, prefix in parts.items() if run.startswith(prefix)]
        if len(owners) == 1:
            totals[owners[0]] += seconds
    missing = [part for part in parts if not any(run.startswith(parts[part]) for run in seconds_by_run)]
    if missing:
        raise ModelError(f"no run of {', '.join(missing)} has a CPU time")
    return totals


def cold_plan():
    """The cold starts through the band search, one at each N."""
    return [(f"cold_{n}", dict(n=n, band=16, fine=128, t_stop=COLD_STOP, preset=False), ("cold", n))
            for n in DIVIDERS]


def cold_lock_worst(cold, bounds):
    """The worst cold start from (N, time or None) pairs, and the N that gave no lock. Where one
    gave none, the shortest run from enable is the lower bound that stands for the worst."""
    if not cold:
        raise ModelError("no cold starts to pick the worst from")
    missed = [n for n, value in cold if value is None]
    if missed:
        if len(bounds) != len(cold):
            raise ModelError("a cold start has no run length from enable")
        return min(bounds), missed
    return max(value for _, value in cold), missed


def cold_start_figure(results):
    """Print each cold start and cold_lock_us from the runs of cold_plan; returns the errors."""
    errors, cold, bounds = [], [], []
    for n in DIVIDERS:
        data = results.get(f"cold_{n}")
        if data is None or isinstance(data, Exception):
            continue
        state = loopdeck.read_state(data)
        try:
            value = cold_lock_time(data["time"], state, loopdeck.read_lock(data))
            bounds.append(float(data["time"][-1]) - enable_time(data["time"], state))
        except ModelError as error:
            errors.append(f"cold start at N = {n}: {error}")
            continue
        shown = "no lock within the run" if value is None else f"lock {value * 1e6:.3f} us after enable"
        print(f"  cold start at N = {n}: {shown}")
        cold.append((n, value))
    note = "model, cold start through the band search, worst of N = 12, 14 and 16"
    if len(cold) != len(DIVIDERS):
        return errors + ["no cold_lock_us"]
    value, missed = cold_lock_worst(cold, bounds)
    if missed:
        print(f"cold_lock_us = {value * 1e6:.4g}  (at least: no lock at N = "
              f"{', '.join(map(str, missed))} within the run; {note})")
    else:
        print(f"cold_lock_us = {value * 1e6:.4g}  ({note})")
    return errors


def plan(card, held, band, fine):
    """Every run of the bench as (tag, keyword arguments of run_case, what its result gives), from
    the band nearest N x 50 MHz at each N (held) and the preset codes at N = 16."""
    runs = []

    # jitter transfer at N = 16 from the preset codes
    count = MODULATION_START_EDGE + sum(cycles for _, cycles in TONES) + 2
    edges, windows = modulated_edges(count + 2)
    t_stop = float(loopdeck.ref_edges(count)[-2]) + T_REF / 2
    runs.append(("transfer", dict(n=N, band=band, fine=fine, t_stop=t_stop, reference_edges=edges, full_rate=True,
                                  marker=TRANSFER_MARKER, max_step=25e-12), ("transfer", edges, windows)))

    runs += cold_plan()

    # the monitor in lock from a preset start at each N
    t_stop = (loopdeck.FIRST_WRITE_EDGE + 3 + SETTLE_CYCLES + MONITOR_WINDOWS_RUN * (WINDOW_CYCLES + 20)) * T_REF
    for n in DIVIDERS:
        target = n / T_REF
        held_band = held[n]
        offset = offset_for(card, held_band, HELD_CODES[1], target)
        runs.append((f"monitor_{n}", dict(n=n, band=held_band, fine=int(HELD_CODES[1]), t_stop=t_stop,
                                          dco={"offset": offset}), ("monitor", n)))

    # relocks, the model moved so that the loop holds each integrator
    edges, cases = dropout_edges()
    t_stop = float(edges[-1]) + T_REF / 2
    for n in DIVIDERS:
        target = n / T_REF
        held_band = held[n]
        for code in HELD_CODES:
            offset = offset_for(card, held_band, code, target)
            runs.append((f"relock_{n}_{int(code)}",
                         dict(n=n, band=held_band, fine=int(code), t_stop=t_stop, reference_edges=edges,
                              dco={"offset": offset}),
                         ("relock", n, code, cases)))

    # monitor with the tune node stuck off frequency
    target = N / T_REF
    for name, deviation, cycles in (("flag", FLAG_DEVIATION, FLAG_WINDOWS_RUN * (WINDOW_CYCLES + 20)),
                                    ("quiet", QUIET_DEVIATION, QUIET_CYCLES)):
        for sign in (1, -1):
            stuck = code_for(card, band, target * (1 + sign * deviation))
            t_stop = (loopdeck.FIRST_WRITE_EDGE + 3 + SETTLE_CYCLES + cycles) * T_REF
            stuck_codes = {"fine_stuck": stuck}
            if name == "quiet":
                stuck_codes["band_stuck"] = band
            runs.append((f"{name}_{'up' if sign > 0 else 'down'}",
                         dict(n=N, band=band, fine=fine, t_stop=t_stop, dco=stuck_codes),
                         (name, sign * deviation)))
    return runs


def lap(cpu, part, mark):
    """Book the children's CPU seconds since mark to the part; returns the new mark."""
    now = spicerun.children_cpu_seconds()
    cpu[part] = now - mark
    return now


def group_cpu_seconds(tags, seconds_by_run, groups=RUN_GROUPS):
    """CPU seconds of each group of runs, named by the first word of the tag, as runs_GROUP."""
    totals = {f"runs_{group}": 0.0 for group in groups}
    for tag in tags:
        group = tag.split("_")[0]
        if group not in groups:
            raise ModelError(f"run {tag} belongs to no group of {', '.join(groups)}")
        if tag not in seconds_by_run:
            raise ModelError(f"run {tag} has no CPU time")
        totals[f"runs_{group}"] += seconds_by_run[tag]
    return totals


def run_all(env, folder, built, card, runs, detector=None, jobs=JOBS):
    """Run the plan on up to `jobs` ngspice processes; returns the data or the error of each run."""
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_case, env, folder, built, tag, card, detector=detector, **options): tag
                   for tag, options, _ in runs}
        for future in as_completed(futures):
            tag = futures[future]
            try:
                results[tag] = future.result()
            except (ModelError, loopdeck.DeckError, MeasureError, SimulationError, OSError) as error:
                results[tag] = error
    return results


def visited_bands(data, options):
    """The bands whose card rows a run read: the recorded band bus, or the band that the bank was
    held at."""
    stuck = (options.get("dco") or {}).get("band_stuck")
    if stuck is not None:
        return {int(stuck)}
    bands = np.asarray(data["band"])
    if bands.size == 0:
        raise ModelError("the run recorded no band")
    return set(np.rint(bands).astype(int).tolist())


def run_measured(env, folder, built, fitted, runs, rounds=TABLE_ROUNDS, jobs=JOBS):
    """run_all on the fitted card, then measure each band that a run read but the table lacked and
    run those runs again, until every run read measured bands only."""
    results = run_all(env, folder, built, fitted.card, runs, fitted.stand_in, jobs)
    for _ in range(rounds):
        visits = {tag: visited_bands(results[tag], options) for tag, options, _ in runs
                  if not isinstance(results[tag], Exception)}
        missing = fitted.table.missing(set().union(*visits.values()))
        if not missing:
            return results
        again = [run for run in runs if visits.get(run[0], set()) & set(missing)]
        print(f"  {len(again)} runs read unmeasured bands {' '.join(map(str, missing))}: measured and run again")
        fitted.table.measure(missing)
        fitted.refresh()
        results.update(run_all(env, folder, built, fitted.card, again, fitted.stand_in, jobs))
    raise ModelError(f"runs still read unmeasured bands after {rounds} further tables")


def main():
    started = time.monotonic()
    env = loop.environment()
    folder = Path(env["folder"]).resolve()
    errors = []

    # band and fine tables of the transistor analog top
    # and the fitted model
    fitted = fitted_card(env, [n / T_REF for n in DIVIDERS])
    card, band, cpu = fitted.card, fitted.band, fitted.cpu
    held = dict(zip(DIVIDERS, fitted.held))
    fitted.table.measure(band_table.neighbours([band, *fitted.held]))
    fitted.refresh()
    mark = spicerun.children_cpu_seconds()

    # its preset codes
    local = (card[f"f_lo_{band}"] - card[f"f_hi_{band}"]) / FINE_CODES
    print(f"kfine_model_mhz_per_lsb = {local / 1e6:.6g}  (extracted core, fine table at band {band}, "
          "line through the inner codes)")
    fine = preset_fine(card, band, N / T_REF)
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    built = loopdeck.build(folder / "cosim")
    mark = lap(cpu, "build", mark)

    # phase noise and random jitter beside the runs (rows at ss and tt, printed at every corner)
    estimate_pool = ThreadPoolExecutor(max_workers=1)
    noise_figures = phase_noise.start_model_figures(env, folder, band, fine, estimate_pool)

    runs = plan(card, held, band, fine)
    results = run_measured(env, folder, built, fitted, runs)
    fitted.table.print_rows(env["corner"])
    try:
        cpu.update(measurement_cpu_seconds(spicerun.RUN_CPU_SECONDS))
        cpu.update(group_cpu_seconds([tag for tag, _, _ in runs], spicerun.RUN_CPU_SECONDS))
    except ModelError as error:
        errors.append(str(error))
    for tag, _, _ in runs:
        if isinstance(results[tag], Exception):
            errors.append(f"run {tag}: {results[tag]}")

    def data_of(tag):
        data = results.get(tag)
        return None if isinstance(data, Exception) else data

    # jitter transfer
    source = f"model, N = {N}, reference phase modulation of {MODULATION_PS:g} ps peak"
    data = data_of("transfer")
    if data is not None:
        _, edges, windows = next(use for tag, _, use in runs if tag == "transfer")
        rises = lock_rises(data["time"], loopdeck.read_lock(data))
        first = f"{rises[0] * 1e6:.3f} us" if rises.size else "never"
        print(f"transfer run: lock first rose at {first}, modulation from {edges[MODULATION_START_EDGE] * 1e6:.3f} us")
        try:
            rows = transfer(data, edges, windows, env["vdd"])
            table = folder / "transfer.csv"
            with open(table, "w") as handle:
                handle.write("tone_hz,magnitude,phase_deg\n")
                for tone, magnitude, phase in rows:
                    handle.write(f"{tone:.6g},{magnitude:.6g},{phase:.4g}\n")
            print(f"jitter transfer ({source}): {table}")
            for tone, magnitude, phase in rows:
                print(f"  {tone / 1e6:6.3g} MHz  |H| = {magnitude:.3f}  phase {phase:7.1f} deg")
            print(f"modulation_ps = {MODULATION_PS:g}")
            value = bandwidth([row[0] for row in rows], [row[1] for row in rows]) / 1e6
            print(f"bandwidth_mhz = {value:.4g}  ({source})")
        except ModelError as error:
            errors.append(f"no bandwidth_mhz: {error}")

    # cold start
    errors += cold_start_figure(results)

    # monitor in lock
    monitor = []
    for n in DIVIDERS:
        data = data_of(f"monitor_{n}")
        if data is None:
            continue
        windows = judged_windows(data["time"], data["window_toggle"], data["mon_valid"], data["freq_fault"],
                                 data["mon_count"])
        for t_judged, count, kept, flag in windows:
            print(f"  monitor at N = {n}: window judged at {t_judged * 1e6:.3f} us, count {count} "
                  f"against {WINDOW_CYCLES * n // 8}, {'kept' if kept else 'dropped'}, flag {int(flag)}")
        try:
            monitor.append(monitor_error(windows, n, data["time"], loopdeck.read_lock(data)))
        except ModelError as error:
            errors.append(str(error))
    if len(monitor) == len(DIVIDERS):
        print(f"monitor_error_pct = {max(monitor):.4g}  (model, kept windows wholly in lock from a preset start, "
              "no trim, worst of N = 12, 14 and 16)")
    else:
        errors.append("no monitor_error_pct")

    # relock
    relocks, complete = [], True
    for tag, options, use in runs:
        if use[0] != "relock":
            continue
        _, n, code, cases = use
        data = data_of(tag)
        if data is None:
            complete = False
            continue
        try:
            values = relock_times(data["time"], loopdeck.read_lock(data), cases)
        except ModelError as error:
            errors.append(f"relock at N = {n}, held code {code:g}: {error}")
            complete = False
            continue
        held = loopdeck.read_integrator(data)[np.searchsorted(data["time"], [last for last, _ in cases])]
        shown = ", ".join("none" if value is None else f"{value * 1e6:.3f}" for value in values)
        print(f"  relock at N = {n}, model offset {options['dco']['offset'] * 100:+.2f} %, held integrator "
              f"{held.min():.2f} to {held.max():.2f}: {shown} us")
        relocks += values
    if complete and relocks:
        value = worst(relocks)
        note = (f"model, {RETURN_PHASES} return phases at each of N = 12, 14 and 16 with the integrator held "
                "near 16, 128 and 239, worst")
        if value is None:
            missed = sum(1 for value in relocks if value is None)
            print(f"relock_us = {RELOCK_SLOT_CYCLES * T_REF * 1e6:.4g}  (at least: {missed} of {len(relocks)} "
                  f"cases gave no relock within the {RELOCK_SLOT_CYCLES}-cycle slot or began out of lock; {note})")
        else:
            print(f"relock_us = {value * 1e6:.4g}  ({note})")
    else:
        errors.append("no relock_us")

    # monitor with the tune node stuck
    counts, flags, kept_windows = [], [], []
    for tag, _, use in runs:
        if use[0] not in ("flag", "quiet"):
            continue
        data = data_of(tag)
        if data is None:
            continue
        windows = judged_windows(data["time"], data["window_toggle"], data["mon_valid"], data["freq_fault"],
                                 data["mon_count"])
        judged = ", ".join(f"{count}{'' if kept else ' dropped'}{' flagged' if flag else ''}"
                           for _, count, kept, flag in windows)
        states = loopdeck.read_state(data)
        visited = [int(states[0])] + [int(state) for state in states[1:][np.diff(states) != 0]]
        bands = np.rint(data["band"]).astype(int)
        bands = [int(bands[0])] + [int(band) for band in bands[1:][np.diff(bands) != 0]]
        print(f"  tune node stuck {use[1] * 100:+.1f} % at N = {N}: windows {judged or 'none judged'}; "
              f"states {' '.join(map(str, visited))}; bands {' '.join(map(str, bands))}")
        if use[0] == "flag":
            counts.append(windows_until_flag(windows))
        else:
            flags.append(flags_raised(windows))
            kept_windows.append(sum(1 for window in windows if window[2]))
    if len(counts) == 2:
        value = worst(counts)
        note = f"model, tune node stuck {FLAG_DEVIATION * 100:g} % either way at N = {N}, whole sequencer, worst"
        if value is None:
            print(f"flag_windows = {FLAG_WINDOWS_RUN + 1}  (at least: no flag in the {FLAG_WINDOWS_RUN} windows "
                  f"run; {note})")
        else:
            print(f"flag_windows = {value}  ({note})")
    else:
        errors.append("no flag_windows")
    if len(flags) == 2 and min(kept_windows) > 0:
        print(f"false_flags = {sum(flags)}  (model, tune node and bank stuck {QUIET_DEVIATION * 100:g} % either "
              f"way at N = {N}, whole sequencer until FAIL, {sum(kept_windows)} kept windows, both signs together)")
    else:
        errors.append("no false_flags")

    # phase noise and random jitter
    try:
        noise_figures()
    except Exception as error:  # every failure of the estimate fails the bench, with its message
        errors.append(f"no phase-noise estimate: {error}")
    estimate_pool.shutdown()
    cpu["phase_noise"] = phase_noise.deck_cpu_seconds(spicerun.RUN_CPU_SECONDS)
    return finish("model", started, errors, cpu)


def finish(bench, started, errors, parts):
    """Print the bench's CPU time by part and in all, its wall time and its errors; the exit code."""
    for part, seconds in parts.items():
        print(f"cpu_minutes_{part} = {seconds / 60:.3g}")
    print(f"cpu_minutes = {spicerun.children_cpu_seconds() / 60:.3g}")
    print(f"wall_minutes = {(time.monotonic() - started) / 60:.3g}")
    for error in errors:
        print(f"{bench}: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, band_table.BandTableError, fit.FitError, loop.BenchError, MeasureError, SimulationError,
            OSError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
