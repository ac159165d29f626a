"""Model parameters from the corner's own block simulations: fine DAC bit weights and the detector."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import spicerun  # noqa: E402

FINE_BITS = 8
FINE_CODES = 2 ** FINE_BITS - 1

# detector run: one skew of the divided clock a reference cycle, alternating in sign
DETECTOR_PERIOD = 10e-9
DETECTOR_FIRST_EDGE = 10e-9
# The wire load delays div at the pins by about 48 ps at tt, so the skews at the sources are
# centred 40 ps early and reach 80 ps either way, in 2 ps steps.
DETECTOR_SKEWS_PS = tuple(-40.0 + sign * 2.0 * step for step in range(1, 41) for sign in (-1, 1))
DETECTOR_SOURCE_EDGE = 100e-12
DETECTOR_STEP = 5e-12
# skews this far from the decision point set the latency, and the readings must reach them
DETECTOR_LARGE_PS = 5.0
# a window wider than this means the readings do not split at one point
DETECTOR_WINDOW_MAX_PS = 10.0
# wire load of the analog top on div
DIVIDED_WIRE = "12f"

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
        f".include {env['root']}/circuits/dco_core.spice",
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
    spicerun.run(deck, os.path.join(folder, "fit_dac.log"), timeout_s=600)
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


def detector_deck(env, wrdata, skews_ps=DETECTOR_SKEWS_PS):
    """bbpd with the reference and the divided clock through kit buffers, and the analog top's wire
    load on div, which moves the decision point by tens of ps."""
    vdd = env["vdd"]
    reference, divided = skewed_edges(skews_ps)
    t_stop = reference[-1] + DETECTOR_PERIOD
    lines = [
        "hasten-lock detector window and latency for the loop model",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f"vdd vdd 0 {vdd:g}",
        clock_pwl("vrefsrc", "refsrc", reference, DETECTOR_PERIOD, vdd),
        clock_pwl("vdivsrc", "divsrc", divided, DETECTOR_PERIOD, vdd, high_fraction=0.4),
        "xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "xbdiv divsrc 0 0 vdd vdd div sky130_fd_sc_hd__buf_2",
        f"cw_div div 0 {DIVIDED_WIRE}",
        "xdut vdd 0 ref div sign bbpd",
        "* the logic's input buffer",
        "xload sign 0 0 vdd vdd sign_b sky130_fd_sc_hd__buf_2",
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
    return "\n".join(lines) + "\n", t_stop


def detector_readings(times, ref, div, sign, vdd, count, period=DETECTOR_PERIOD):
    """Skew at the pins (divided clock minus reference), sign read just before the next edge, and
    the delay from the reference edge to the sign's crossing, for each of count reference edges.
    The delay is None where the sign did not change at that edge."""
    level = vdd / 2
    ref_edges = measure.crossings(times, ref, level, "rise")
    div_edges = measure.crossings(times, div, level, "rise")
    if ref_edges.size < count or div_edges.size < count:
        raise FitError(f"the detector run has {ref_edges.size} reference and {div_edges.size} divided "
                       f"edges, not {count}")
    sign_edges = np.sort(np.concatenate([measure.crossings(times, sign, level, "rise"),
                                         measure.crossings(times, sign, level, "fall")]))
    rows = []
    for index in range(count):
        t_ref = ref_edges[index]
        t_read = t_ref + 0.9 * period
        if t_read > times[-1]:
            raise FitError("the detector run ends before its last sign can be read")
        value = float(np.interp(t_read, times, sign))
        if 0.1 * vdd < value < 0.9 * vdd:
            raise FitError(f"the sign sits between the rails ({value:.2f} V) after edge {index}")
        moved = sign_edges[(sign_edges > t_ref) & (sign_edges < t_ref + 0.9 * period)]
        delay = float(moved[-1] - t_ref) if moved.size else None
        # the sign is high when the divided clock is early
        rows.append((float(div_edges[index] - t_ref), value < level, delay))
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


def detector_parameters(env):
    """Decision point, window and latency of the detector's schematic at the corner."""
    folder = env["folder"]
    deck = os.path.join(folder, "fit_detector.sp")
    wave = os.path.join(folder, "fit_detector.txt")
    text, t_stop = detector_deck(env, wave)
    with open(deck, "w") as handle:
        handle.write(text)
    spicerun.run(deck, os.path.join(folder, "fit_detector.log"), timeout_s=600)
    data = measure.read_wrdata(wave)
    spicerun.check_span(data, t_stop, wave)
    rows = detector_readings(data["time"], data["v(ref)"], data["v(div)"], data["v(sign)"], env["vdd"],
                             len(DETECTOR_SKEWS_PS))
    return detector_window(rows)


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
