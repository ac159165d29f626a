"""Model parameters from the corner's own block simulations: fine DAC bit weights and the detector."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import band_table  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

FINE_BITS = 8
FINE_CODES = 2 ** FINE_BITS - 1

# Detector run. The divided clock comes from div2 and div678 at N = 16 with the analog top's wire
# loads, clocked from a kit buffer, and the reference through the kit buffer that drives the top's
# ref pin. The counter has no reset, so a short first run finds its phase and the reference's
# buffer delay, and the second places one reference edge a cycle at the skews, alternating in sign.
DETECTOR_PERIOD = 20e-9
DETECTOR_FIRST_EDGE = 10e-9
DETECTOR_DIVIDE = 16
DETECTOR_LEAD_CYCLES = 4
# The skews at the pins are centred 20 ps early, near the decision point of the run at tt, and reach
# 40 ps either way in 2 ps steps.
DETECTOR_SKEWS_PS = (-20.0,) + tuple(-20.0 + sign * 2.0 * step for step in range(1, 21) for sign in (-1, 1))
DETECTOR_SOURCE_EDGE = 100e-12
# Steps of 5 ps over the whole run cost 8 CPU minutes at tt with 80 skews, so the run takes 25 ps steps and
# a marker source puts a breakpoint every 2.5 ps over DETECTOR_MARKER_SPAN after each reference edge
# at the source, where the sampler decides.
DETECTOR_STEP = 25e-12
DETECTOR_MARKER_STEP = 2.5e-12
DETECTOR_MARKER_SPAN = 400e-12
# skews this far from the decision point set the latency, and the readings must reach them
DETECTOR_LARGE_PS = 5.0
# a window wider than this means the readings do not split at one point
DETECTOR_WINDOW_MAX_PS = 10.0
# a skew at the pins this far from its planned value means the counter's phase moved
DETECTOR_PLACEMENT_PS = 20.0
DETECTOR_PERIOD_TOLERANCE = 2e-12

# The behavioural detector's flop and output bridge add 11 ps and half of a 50 ps edge,
# so its retiming delay is the measured latency less these.
STAND_IN_PATH = 36e-12


class FitError(Exception):
    """A model parameter can't be taken from the block simulation."""


# fine DAC
def bits(codes, width=FINE_BITS):
    codes = np.asarray(codes, dtype=int)
    return np.column_stack([(codes >> bit) & 1 for bit in range(width)]).astype(float)


def bit_weights(codes, levels):
    """Weights of the fine code's bits in end-point LSB, from a least-squares fit of the DAC's output
    over the codes. The weights add up to 255, so the model keeps the measured end points."""
    codes = np.asarray(codes)
    levels = np.asarray(levels, dtype=float)
    if codes.ndim != 1 or codes.shape != levels.shape:
        raise FitError("the DAC sweep needs one output level a code")
    if not np.all(np.isfinite(levels)):
        raise FitError("the DAC sweep holds a level that is not a number")
    codes = codes.astype(int)
    if np.any(codes < 0) or np.any(codes > FINE_CODES) or np.unique(codes).size != codes.size:
        raise FitError("the DAC sweep's codes must be distinct and within 0 to 255")
    needed = {0, FINE_CODES} | {1 << bit for bit in range(FINE_BITS)}
    if not needed <= set(codes.tolist()):
        raise FitError("the DAC sweep must hold codes 0, 255 and every single-bit code")
    zero = levels[codes == 0][0]
    span = levels[codes == FINE_CODES][0] - zero
    if span == 0:
        raise FitError("the DAC's output does not move between codes 0 and 255")
    lsb = span / FINE_CODES
    basis = np.column_stack([np.ones(codes.size), bits(codes)])
    solution, *_ = np.linalg.lstsq(basis, levels, rcond=None)
    weights = solution[1:] / lsb
    if np.any(weights <= 0):
        raise FitError("a bit of the DAC moves its output the wrong way")
    return weights * FINE_CODES / np.sum(weights)


def carry_steps(weights):
    """Step at each major carry (code 2^k - 1 to 2^k) of a DAC with these bit weights, in LSB."""
    weights = np.asarray(weights, dtype=float)
    return np.array([weights[bit] - np.sum(weights[:bit]) for bit in range(1, weights.size)])


def dac_deck(env, wrdata):
    """fine_dac with its bias and the DCO core as load, its code swept over every value at DC."""
    vdd = env["vdd"]
    lines = [
        "hasten-lock fine DAC transfer for the loop model",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f"vdd vdd 0 {vdd:g}",
        f"venable enable_in 0 {vdd:g}",
        "xenable enable_in 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2",
        "xbias vdd 0 enable ibias bias",
        "vcode code 0 0",
    ]
    # each bit of the swept code through the kit buffer that drives it in the analog top
    for bit in range(FINE_BITS):
        low, high = 2 ** bit, 2 ** (bit + 1)
        lines.append(f"bcode{bit} bit{bit} 0 v = {vdd:g}*(floor((v(code)+0.5)/{low})"
                     f" - 2*floor((v(code)+0.5)/{high}))")
        lines.append(f"xbuf{bit} bit{bit} 0 0 vdd vdd d{bit} sky130_fd_sc_hd__buf_2")
    lines += [
        "xdac vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 ibias vtune fine_dac",
        "cw_vtune vtune 0 15f",
        "vband0 b0 0 0", "vband1 b1 0 0", "vband2 b2 0 0", "vband3 b3 0 0", "vband4 b4 0 0",
        "xdco vdd 0 vtune b0 b1 b2 b3 b4 outp outn dco_core",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"dc vcode 0 {FINE_CODES} 1",
        f"wrdata {wrdata} v(vtune)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dac_weights(env):
    """Bit weights of the fine DAC at the corner, and the sweep they came from."""
    folder = env["folder"]
    deck = os.path.join(folder, "fit_dac.sp")
    wave = os.path.join(folder, "fit_dac.txt")
    with open(deck, "w") as handle:
        handle.write(dac_deck(env, wave))
    spicerun.run(deck, os.path.join(folder, "fit_dac.log"), timeout_s=None)
    codes, levels = read_sweep(wave)
    if codes.size != FINE_CODES + 1:
        raise FitError(f"the DAC sweep gave {codes.size} codes, not {FINE_CODES + 1}")
    return bit_weights(codes, levels)


def read_sweep(path):
    """Codes and vtune from the wrdata file of the DC sweep (its first column is the swept source)."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    if header != ["v-sweep", "v(vtune)"] or table.ndim != 2 or table.shape[1] != 2:
        raise FitError(f"{path}: not a sweep of v(vtune) over the code")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: a value is not finite")
    return np.rint(table[:, 0]).astype(int), table[:, 1]


# detector
def skewed_edges(skews_ps, period=DETECTOR_PERIOD, first=DETECTOR_FIRST_EDGE):
    """Rising reference edges and the divided clock's edges, each skews_ps[i] later than edge i."""
    reference = first + period * np.arange(len(skews_ps))
    return reference, reference + np.asarray(skews_ps, dtype=float) * 1e-12


def clock_pwl(name, node, rises, period, vdd, high_fraction=0.5):
    points = ["0 0"]
    half = DETECTOR_SOURCE_EDGE / 2
    for rise in rises:
        fall = rise + high_fraction * period
        points += [f"{rise - half:.6e} 0", f"{rise + half:.6e} {vdd:g}",
                   f"{fall - half:.6e} {vdd:g}", f"{fall + half:.6e} 0"]
    body = "\n+ ".join(" ".join(points[index:index + 8]) for index in range(0, len(points), 8))
    return f"{name} {node} 0 pwl(\n+ {body})"


def top_wire(root, name):
    """Capacitance of one estimated wire load of the analog top (cw_div and so on), as written there."""
    path = Path(root) / "circuits" / "hasten_analog.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FitError(f"{path}: {error}") from None
    for line in lines:
        words = line.split()
        if words[:1] == [name]:
            if len(words) != 4:
                raise FitError(f"{path}: {name} is not a two-pin capacitor")
            return words[3]
    raise FitError(f"{path} has no {name}")


def lead_edges(lead=DETECTOR_LEAD_CYCLES, period=DETECTOR_PERIOD, first=DETECTOR_FIRST_EDGE):
    """The reference's rising edges at the sources before the skewed ones."""
    return first + period * np.arange(lead)


def marker_pwl(reference):
    """A source that alternates between 0 and 1 V every DETECTOR_MARKER_STEP over
    DETECTOR_MARKER_SPAN from each reference edge, for its breakpoints alone."""
    steps = int(round(DETECTOR_MARKER_SPAN / DETECTOR_MARKER_STEP))
    points = ["0 0"]
    for rise in reference:
        points += [f"{rise + index * DETECTOR_MARKER_STEP:.7e} {index % 2}" for index in range(steps + 1)]
    body = "\n+ ".join(" ".join(points[index:index + 8]) for index in range(0, len(points), 8))
    return [f"vmarker marker 0 pwl(\n+ {body})", "cmarker marker 0 1f"]


def detector_deck(env, wrdata, reference, t_stop):
    """bbpd as in the analog top, its reference source rising at each time of reference."""
    vdd = env["vdd"]
    tap = DETECTOR_PERIOD / DETECTOR_DIVIDE
    edge = DETECTOR_SOURCE_EDGE
    lines = [
        "hasten-lock detector window and latency for the loop model",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f"vdd vdd 0 {vdd:g}",
        "* the DCO tap from a kit buffer, into div2 and div678 at modulus 8",
        f"vtap tapsrc 0 pulse(0 {vdd:g} {tap / 4:.6e} {edge:g} {edge:g} {tap / 2 - edge:.6e} {tap:.6e})",
        "xbtap tapsrc 0 0 vdd vdd outp sky130_fd_sc_hd__buf_2",
        f"cw_outp outp 0 {top_wire(env['root'], 'cw_outp')}",
        "xdiv2 vdd 0 outp q qb div2",
        f"cw_q q 0 {top_wire(env['root'], 'cw_q')}",
        "vs0 s0src 0 0",
        f"vs1 s1src 0 {vdd:g}",
        "xbs0 s0src 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_2",
        "xbs1 s1src 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_2",
        "xdiv678 vdd 0 q s0 s1 div div678",
        f"cw_div div 0 {top_wire(env['root'], 'cw_div')}",
        "* the reference through the kit buffer of the loop's ref pin",
        clock_pwl("vrefsrc", "refsrc", reference, DETECTOR_PERIOD, vdd),
        "xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "xdut vdd 0 ref div sign bbpd",
        "* the logic's input buffer",
        "xload sign 0 0 vdd vdd sign_b sky130_fd_sc_hd__buf_2",
        "* fine steps where the sampler decides",
        *marker_pwl(reference),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {DETECTOR_STEP:g} {t_stop:.6e} 0 {DETECTOR_STEP:g}",
        f"wrdata {wrdata} v(ref) v(div) v(sign)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pin_edge(edges, t_source, period=DETECTOR_PERIOD):
    """The buffered edge that follows the source's edge at t_source, within a quarter period."""
    edges = np.asarray(edges, dtype=float)
    after = edges[(edges >= t_source) & (edges < t_source + period / 4)]
    if after.size != 1:
        raise FitError(f"{after.size} reference edges at the pin within a quarter period of the source's "
                       f"edge at {t_source * 1e9:.3f} ns")
    return float(after[0])


def detector_timing(times, ref, div, vdd, sources, period=DETECTOR_PERIOD):
    """The reference buffer's delay, source to pin, and the divided clock's last rising edge, from
    the first run. The divided clock must keep the reference's period over its last three edges."""
    level = vdd / 2
    ref_edges = measure.crossings(times, ref, level, "rise")
    delays = [pin_edge(ref_edges, source, period) - source for source in sources]
    div_edges = measure.crossings(times, div, level, "rise")
    if div_edges.size < 3:
        raise FitError(f"the divided clock has {div_edges.size} rising edges in the first run")
    periods = np.diff(div_edges[-3:])
    if np.any(np.abs(periods - period) > DETECTOR_PERIOD_TOLERANCE):
        raise FitError("the divided clock's last periods are " + ", ".join(f"{value * 1e9:.4f}" for value in periods)
                       + f" ns, not {period * 1e9:g} ns")
    return float(np.mean(delays)), float(div_edges[-1])


def reference_plan(delay, divided, skews_ps=DETECTOR_SKEWS_PS, lead=DETECTOR_LEAD_CYCLES,
                   period=DETECTOR_PERIOD, first=DETECTOR_FIRST_EDGE):
    """Source edges of the skewed reference, one a cycle after the lead edges: each reference edge
    reaches the pin skews_ps[i] before the divided clock's first edge from its own cycle's start on,
    with the divided clock's edges a whole number of periods from divided."""
    sources = []
    for index, skew in enumerate(skews_ps):
        start = first + (lead + index) * period
        edge = divided + math.ceil((start - divided) / period - 1e-9) * period
        sources.append(edge - skew * 1e-12 - delay)
    every = np.concatenate([lead_edges(lead, period, first), sources])
    if np.any(np.diff(every) < period / 2 + 2 * DETECTOR_SOURCE_EDGE):
        raise FitError("the planned reference edges come closer than its high phase")
    return np.array(sources)


def detector_readings(times, ref, div, sign, vdd, sources, period=DETECTOR_PERIOD):
    """Skew at the pins (divided clock minus reference), sign read just before the next edge, and
    the delay from the reference edge to the sign's crossing, for the reference edge that follows
    each source edge. The delay is None where the sign did not change at that edge."""
    level = vdd / 2
    ref_edges = measure.crossings(times, ref, level, "rise")
    div_edges = measure.crossings(times, div, level, "rise")
    if div_edges.size == 0:
        raise FitError("the detector run has no divided edge")
    sign_edges = np.sort(np.concatenate([measure.crossings(times, sign, level, "rise"),
                                         measure.crossings(times, sign, level, "fall")]))
    rows = []
    for index, source in enumerate(sources):
        t_ref = pin_edge(ref_edges, source, period)
        t_read = t_ref + 0.9 * period
        if t_read > times[-1]:
            raise FitError("the detector run ends before its last sign can be read")
        value = float(np.interp(t_read, times, sign))
        if 0.1 * vdd < value < 0.9 * vdd:
            raise FitError(f"the sign sits between the rails ({value:.2f} V) after edge {index}")
        moved = sign_edges[(sign_edges > t_ref) & (sign_edges < t_ref + 0.9 * period)]
        delay = float(moved[-1] - t_ref) if moved.size else None
        divided = div_edges[np.argmin(np.abs(div_edges - t_ref))]
        # the sign is high when the divided clock is early
        rows.append((float(divided - t_ref), value < level, delay))
    return rows


def placed_skews(rows, skews_ps, tolerance_ps=DETECTOR_PLACEMENT_PS):
    """The rows, once each skew at the pins lies within tolerance_ps of its planned value."""
    if len(rows) != len(skews_ps):
        raise FitError(f"{len(rows)} readings for {len(skews_ps)} skews")
    for row, skew in zip(rows, skews_ps):
        if not abs(row[0] * 1e12 - skew) <= tolerance_ps:
            raise FitError(f"a skew planned at {skew:g} ps reached the pins at {row[0] * 1e12:.1f} ps")
    return rows

def detector_window(rows, large_ps=DETECTOR_LARGE_PS):
    """Decision point, window and latency from (skew, late, delay) rows.

    The window spans the skews from the latest one read as early to the earliest one read as late.
    With a clean detector that is the gap between two tested skews, so the width is an upper bound,
    and the decision point is its middle. The latency is the longest delay to the sign among skews
    at least large_ps from the decision point."""
    if len(rows) < 4:
        raise FitError("too few detector readings")
    skews = np.array([row[0] for row in rows], dtype=float)
    late = np.array([row[1] for row in rows], dtype=bool)
    if not np.any(late) or np.all(late):
        raise FitError("the detector read every skew the same way")
    low = float(np.max(skews[~late]))
    high = float(np.min(skews[late]))
    left, right = min(low, high), max(low, high)
    if right - left > DETECTOR_WINDOW_MAX_PS * 1e-12:
        raise FitError(f"the readings do not split at one skew (from {left * 1e12:.1f} to {right * 1e12:.1f} ps)")
    offset = (left + right) / 2
    far = np.abs(skews - offset) >= large_ps * 1e-12
    if not np.any(far & late) or not np.any(far & ~late):
        raise FitError(f"the skews reach less than {large_ps:g} ps past the decision point on one side")
    delays = [row[2] for row, keep in zip(rows, far) if keep and row[2] is not None]
    if not delays:
        raise FitError("the sign never changed at a large skew, so there is no latency")
    return {"offset": offset, "window": right - left, "latency": max(delays)}


def detector_run(env, tag, reference, t_stop):
    folder = env["folder"]
    deck = os.path.join(folder, f"{tag}.sp")
    wave = os.path.join(folder, f"{tag}.txt")
    with open(deck, "w") as handle:
        handle.write(detector_deck(env, wave, reference, t_stop))
    spicerun.run(deck, os.path.join(folder, f"{tag}.log"), timeout_s=None)
    data = measure.read_wrdata(wave)
    spicerun.check_span(data, t_stop, wave)
    return data


def detector_parameters(env):
    """Decision point, window and latency of the detector's schematic at the corner."""
    vdd = env["vdd"]
    lead = lead_edges(DETECTOR_LEAD_CYCLES + 2)
    data = detector_run(env, "fit_detector_phase", lead, lead[-1] + DETECTOR_PERIOD)
    delay, divided = detector_timing(data["time"], data["v(ref)"], data["v(div)"], vdd, lead)

    sources = reference_plan(delay, divided)
    data = detector_run(env, "fit_detector", np.concatenate([lead_edges(), sources]), sources[-1] + DETECTOR_PERIOD)
    rows = detector_readings(data["time"], data["v(ref)"], data["v(div)"], data["v(sign)"], vdd, sources)
    return detector_window(placed_skews(rows, DETECTOR_SKEWS_PS))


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
        raise FitError("a lag window has no room between its step and the next")
    return list(zip(starts, ends))


def phase_line(edges, start, end):
    """Frequency in Hz and phase at t = 0 in cycles of the line through the rising edges inside
    [start, end], counting each edge one cycle on."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= end)]
    if inside.size < LAG_MIN_EDGES:
        raise FitError(f"{inside.size} edges between {start * 1e9:.3g} and {end * 1e9:.3g} ns, "
                         f"not the {LAG_MIN_EDGES} that a phase line needs")
    count = np.flatnonzero(edges >= start)[0] + np.arange(inside.size)
    frequency, phase = np.polyfit(inside, count, 1)
    residual = np.max(np.abs(count - (frequency * inside + phase)))
    if residual > LAG_RESIDUAL:
        raise FitError(f"the phase leaves its line by {residual:.3g} cycles between "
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
            raise FitError(f"the code step at {step * 1e9:.3g} ns moved the frequency by {change:.4g} Hz")
        if abs(last - first) > LAG_DRIFT * abs(change):
            raise FitError(f"the held code's frequency moved {last - first:.4g} Hz between its windows")
        # the lines cross where the phase that the old frequency would have reached meets the new one
        crossing = (before[1] - after[1]) / change
        lag = crossing - step
        if not 0 < lag <= settle / 5:
            raise FitError(f"a lag of {lag * 1e9:.3g} ns at the step at {step * 1e9:.3g} ns lies outside "
                             f"0 to {settle / 5 * 1e9:.3g} ns, the longest that the windows leave settled")
        lags.append(lag)
    return lags


def lag_deck(env, snapshot, wave):
    vdd = env["vdd"]
    changes = list(zip((0.0,) + LAG_STEPS, LAG_CODES))
    lines = band_table.table_top(env, ["* every node from the end of the band 0 run"]
                      + [f".ic v({node})={value:.9g}" for node, value in sorted(snapshot.items())])
    lines += [*band_table.code_pwl("band", 5, [(0.0, 0)], vdd), *band_table.code_pwl("fine", 8, changes, vdd),
              f"tran {band_table.TABLE_STEP:.4g} {LAG_STOP:.6g} 0 {band_table.TABLE_STEP:.4g} uic",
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
        handle.write(lag_deck(env, band_table.table_snapshot(env, "table_bands"), wave))
    spicerun.run(deck, os.path.join(folder, f"{tag}.log"), timeout_s=None)
    data = measure.read_wrdata(wave)
    spicerun.check_span(data, LAG_STOP, wave)
    return step_lags(measure.crossings(data["time"], data["v(clk_out)"], env["vdd"] / 2, "rise"))


def print_lag(lags, corner):
    source = (f"(analog top from its pins, extracted core, fine {LAG_CODES[0]} to {LAG_CODES[1]} and back "
              f"in band 0, {corner})")
    print(f"fine_lag_fast_ns = {lags[0] * 1e9:.4g}  {source}")
    print(f"fine_lag_slow_ns = {lags[1] * 1e9:.4g}  {source}")
    print(f"fine_lag_ns = {np.mean(lags) * 1e9:.4g}  (the model's first-order lag, mean of the two)")
    return float(np.mean(lags))


class BlockFits:
    """The fine DAC sweep, the detector run and the fine path lag, started on a pool: the first two at
    once, beside the band 0 snapshot that the tables and the lag start from, and the lag once that
    snapshot is there. Called, it waits for the three and gives the DAC's bit weights, the detector's
    parameters and the lags; detector() waits for the detector alone."""

    def __init__(self, env, pool):
        weights, detector = pool.submit(dac_weights, env), pool.submit(detector_parameters, env)
        band_table.table_snapshot(env, "table_bands")
        self._futures = (weights, detector, pool.submit(fine_path_lag, env))

    def detector(self):
        return self._futures[1].result()

    def __call__(self):
        return tuple(future.result() for future in self._futures)


def start_block_fits(env, pool):
    """The three block fits, started on pool (BlockFits)."""
    return BlockFits(env, pool)


def card_parameters(weights, detector, lag):
    """Oscillator parameters and detector parameters of the behavioural top. lag is the fine path's
    first-order lag in s, from the analog top's pins to the DCO's phase."""
    if not lag > 0:
        raise FitError(f"a fine path lag of {lag} s is not a time constant")
    oscillator = {f"fine_weight_{bit}": float(weight) for bit, weight in enumerate(weights)}
    oscillator["tau"] = float(lag)
    stand_in = {"detector_offset": detector["offset"],
                "detector_latency": max(detector["latency"] - STAND_IN_PATH, 1e-12)}
    return oscillator, stand_in


def print_parameters(weights, detector, corner, prefix=""):
    for bit, weight in enumerate(weights):
        print(f"{prefix}fine_weight_{bit} = {weight:.5g}  (schematic, fine_dac DC sweep of every code, {corner})")
    worst = carry_steps(weights)
    index = int(np.argmax(np.abs(worst - 1)))
    print(f"{prefix}fine_carry_dnl_lsb = {worst[index] - 1:.4g}  (schematic, fine_dac DC sweep, "
          f"carry into bit {index + 1}, {corner})")
    source = f"(schematic, bbpd transient of {len(DETECTOR_SKEWS_PS)} skews, {corner})"
    print(f"{prefix}detector_offset_ps = {detector['offset'] * 1e12:.4g}  {source}")
    print(f"{prefix}detector_window_ps = {detector['window'] * 1e12:.4g}  {source}")
    print(f"{prefix}detector_latency_ns = {detector['latency'] * 1e9:.4g}  {source}")
