"""Figures of one closed-loop run: the placed step, the lock and TIE window, settling and power."""

import sys

import numpy as np

import loopdeck
import measure
from measure import MeasureError

T_REF = loopdeck.T_REF
N = 16
PHASE_ERROR = 300e-12
# The step is set and checked at the detector's inputs, after the reference's kit buffer. The
# buffer takes about 130 ps at tt and 200 ps at ss, so a step set at the source would be short.
STEP_TOLERANCE = 10e-12
BUFFER_DELAY_MAX = 1e-9
WINDOW_CYCLES = 60
ACQUIRE = 3


def visited_bands(data, vdd):
    """Band codes on the band bus at the time points where every bit sits clear of mid-supply."""
    bits = np.array([data[f"v(band{bit})"] for bit in range(5)])
    clear = np.all(np.abs(bits - vdd / 2) > 0.4 * vdd, axis=0)
    if not clear.any():
        raise MeasureError("the band bus sits clear of mid-supply at no time point")
    codes = ((bits > vdd / 2).astype(int) << np.arange(5)[:, None]).sum(axis=0)
    return sorted(set(codes[clear].tolist()))


def phase_error(data, vdd, t_ref):
    """Divided clock minus reference at the detector's reference edge t_ref, nearest divided edge."""
    edges = measure.crossings(data["time"], data["v(xana.div)"], vdd / 2, "rise")
    if edges.size == 0:
        raise MeasureError("the divided clock has no rising edge")
    nearest = edges[np.argmin(np.abs(edges - t_ref))]
    return nearest - t_ref


def detector_reference_edge(edges, t_source):
    """The buffered reference's rising edge at the detector that follows the source's edge at t_source."""
    edges = np.asarray(edges, dtype=float)
    after = edges[(edges > t_source) & (edges < t_source + BUFFER_DELAY_MAX)]
    if after.size != 1:
        raise MeasureError(f"{after.size} rising edges of the detector's reference within "
                           f"{BUFFER_DELAY_MAX * 1e12:.0f} ps of the source's edge at {t_source * 1e9:.3f} ns")
    return float(after[0])


def placed_step(error, wanted=PHASE_ERROR):
    """The start phase error at the detector, once it is within STEP_TOLERANCE of the wanted one."""
    if not abs(error - wanted) <= STEP_TOLERANCE:
        raise MeasureError(f"the step at the detector is {error * 1e12:.1f} ps, not within "
                           f"{STEP_TOLERANCE * 1e12:.0f} ps of {wanted * 1e12:.0f} ps")
    return error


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


def tie_cycles(data, vdd, start, end):
    """Rising reference edges at the detector inside [start, end) at which the logic's lock output
    was high. The sequencer moves lock on the falling edge, so each rising edge reads it settled."""
    if "lock" not in data:
        raise MeasureError("the run recorded no lock output")
    times = np.asarray(data["time"], dtype=float)
    lock = loopdeck.read_lock(data)
    if lock.shape != times.shape:
        raise MeasureError("the lock output needs one value a time point")
    edges = measure.crossings(times, data["v(ref)"], vdd / 2, "rise")
    inside = edges[(edges >= start) & (edges < end)]
    index = np.searchsorted(times, inside, side="right") - 1
    return int(np.count_nonzero(lock[index]))


def widest_step(times, start, end):
    """The largest time step between start and end."""
    inside = np.asarray(times)[(times >= start) & (times <= end)]
    if inside.size < 2:
        raise MeasureError("no time points in the TIE window")
    return float(np.max(np.diff(inside)))


def locked_integrator(times, integrator, start, end):
    """Time average of the integrator over [start, end], in LSB."""
    times = np.asarray(times, dtype=float)
    integrator = np.asarray(integrator, dtype=float)
    if times.shape != integrator.shape or times.size < 2:
        raise MeasureError("the integrator needs one value a time point")
    if not np.all(np.isfinite(integrator)):
        raise MeasureError("the integrator holds a value that is not a number")
    if not times[0] <= start < end <= times[-1] * (1 + 1e-9):
        raise MeasureError("the lock window lies outside the run")
    inside = (times > start) & (times < end)
    grid = np.concatenate([[start], times[inside], [min(end, times[-1])]])
    values = np.interp(grid, times, integrator)
    # the recorded integrator holds its value between logic updates, so take the left value of each step
    return float(np.sum(values[:-1] * np.diff(grid)) / (grid[-1] - grid[0]))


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
        raise MeasureError("the logic was not in ACQUIRE at the first stepped reference edge")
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
        result["integrator"] = locked_integrator(times, loopdeck.read_integrator(data), start, end)
    return result


def transistor_figures(data, vdd, run):
    """Lock, TIE, the edges of the TIE window with lock high, power and the integrator of a run read
    by settling."""
    times = data["time"]
    start, end, t_lock = run["start"], run["end"], run["t_lock"]
    figures = {"locked": int(run["locked"])}
    clock = measure.crossings(times, data["v(clk_out)"], vdd / 2, "rise")
    clock = clock[(clock >= start) & (clock <= end)]
    try:
        figures["tie_pp_ps"] = measure.tie_pp(clock, T_REF / N) * 1e12
    except MeasureError as error:
        # an unlocked window can slip a whole cycle, and then there is no TIE to give
        print(f"loop: no TIE: {error}", file=sys.stderr)
    figures["tie_cycles"] = tie_cycles(data, vdd, start, end)
    figures["power_mw"] = measure.average_power(times, data["i(vdd)"], vdd, start, min(end, times[-1])) * 1e3
    if t_lock is not None:
        figures["lock_cycles"] = run["lock_cycles"]
        figures["lock_time_us"] = (t_lock - run["t_stepped"]) * 1e6
    figures["final_integrator"] = float(loopdeck.read_integrator(data)[-1])
    if run["integrator"] is not None:
        figures["locked_integrator"] = run["integrator"]
    return figures
