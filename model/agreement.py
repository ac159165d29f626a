#!/usr/bin/env python3
"""Loop model against the transistor loop: the same preset codes and phase step, offset to the same lock."""

import json
import math
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
import loop_figures  # noqa: E402
import loopdeck  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import SimulationError  # noqa: E402

FINE_CODES = 255
INTEGRATOR_TOLERANCE = 0.1
OFFSET_RUNS = 5
# Settling is judged on the phase error at every reference edge, in a band of twice the locked run's
# TIE half-width about its locked median; the runs end in a 60-cycle locked window.
LOCKED_CYCLES = 60
COMPARED_CYCLES = 100


class AgreementError(Exception):
    """Model and transistor runs can't be compared."""


def settle_cycles(errors, half_width, window=LOCKED_CYCLES):
    """Reference cycles from the stepped edge (errors[0]) until the phase error stays for good inside
    half_width of its median over the last `window` edges, where the run is locked."""
    errors = np.asarray(errors, dtype=float)
    if not (math.isfinite(half_width) and half_width > 0):
        raise AgreementError("the settling band needs a positive width")
    if errors.size < window + 1 or not np.all(np.isfinite(errors)):
        raise AgreementError(f"{errors.size} phase errors, not the {window + 1} or more that settling needs")
    centre = float(np.median(errors[-window:]))
    outside = np.flatnonzero(np.abs(errors - centre) > half_width)
    if outside.size and outside[-1] >= errors.size - window:
        raise AgreementError("the phase error leaves the band inside the locked window")
    return int(outside[-1]) + 1 if outside.size else 0


def rms_difference(model_errors, transistor_errors, cycles=COMPARED_CYCLES):
    """rms of the model's phase error minus the transistor run's over the first `cycles` edges."""
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if min(model_errors.size, transistor_errors.size) < cycles:
        raise AgreementError(f"the runs hold fewer than {cycles} phase errors")
    difference = model_errors[:cycles] - transistor_errors[:cycles]
    return float(np.sqrt(np.mean(difference ** 2)))


def decision_point(errors, early):
    """Phase error at which the detector's sign changes, from the errors and signs (True where the
    divided clock was read early) of a locked run: the middle of the split that misreads the fewest
    edges, and of all such splits where several tie."""
    errors = np.asarray(errors, dtype=float)
    early = np.asarray(early, dtype=bool)
    if errors.shape != early.shape or errors.ndim != 1:
        raise AgreementError("the decision point needs one sign an error")
    if not np.all(np.isfinite(errors)):
        raise AgreementError("a phase error is not a number")
    if early.all() or not early.any():
        raise AgreementError("every sign in the locked window is the same, so there is no decision point")
    order = np.argsort(errors)
    values, signs = errors[order], early[order]
    # a split after position k calls the k + 1 lowest errors early and the rest late
    misread = np.array([np.sum(~signs[:k + 1]) + np.sum(signs[k + 1:]) for k in range(values.size - 1)])
    best = np.flatnonzero(misread == misread.min())
    return float(np.mean((values[best] + values[best + 1]) / 2))


def locked_decision(run):
    """Decision point of a run over its locked window, the last LOCKED_CYCLES edges."""
    errors, early = run.get("errors"), run.get("early")
    if not errors or not early or len(errors) != len(early) or len(errors) < LOCKED_CYCLES:
        raise AgreementError(f"the run holds no {LOCKED_CYCLES} locked edges with their signs")
    return decision_point(errors[-LOCKED_CYCLES:], early[-LOCKED_CYCLES:])


def settle_error_pct(model_cycles, transistor_cycles):
    """Model's settling against the transistor figure, in % of the transistor figure."""
    for name, value in (("model", model_cycles), ("transistor", transistor_cycles)):
        if value is None or not math.isfinite(value) or value <= 0:
            raise AgreementError(f"the {name} run has no settling figure")
    return abs(model_cycles - transistor_cycles) / transistor_cycles * 100


def weighted_code(integrator, weights):
    """The model's weighted fine code at a real integrator value, interpolated between codes."""
    if not 0 <= integrator <= FINE_CODES:
        raise AgreementError(f"an integrator of {integrator:.3f} LSB lies outside the fine range")
    low = min(int(math.floor(integrator)), FINE_CODES - 1)
    values = [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in (low, low + 1)]
    return values[0] + (integrator - low) * (values[1] - values[0])


def model_frequency(card, band, weights, integrator):
    """The model's frequency at a real integrator value, before its offset."""
    fast, slow = card[f"f_lo_{band}"], card[f"f_hi_{band}"]
    return fast + (slow - fast) * weighted_code(integrator, weights) / FINE_CODES


def first_offset(card, band, weights, target_integrator, target_frequency):
    """Offset that puts the target frequency at the transistor run's locked integrator."""
    return target_frequency / model_frequency(card, band, weights, target_integrator) - 1


def next_offset(offset, card, band, weights, model_integrator, target_integrator):
    """Offset that moves the model's lock from model_integrator to target_integrator along the
    model's tuning law."""
    ratio = (model_frequency(card, band, weights, model_integrator)
             / model_frequency(card, band, weights, target_integrator))
    return (1 + offset) * ratio - 1


def search_offset(history, target, card, band, weights):
    """The next offset to try, from the (offset, locked integrator) pairs run so far.

    In LOCK the integrator dithers by a few sixteenths of an LSB around a centre that moves with the
    offset in steps of about one LSB, not smoothly. Once two passes bracket the target, we therefore
    halve the nearest bracket. Before that, the tuning law gives the step from the last pass."""
    if not history:
        raise AgreementError("no model pass to start the search from")
    below = [pair for pair in history if pair[1] < target]
    above = [pair for pair in history if pair[1] > target]
    if below and above:
        low = max(below, key=lambda pair: pair[1])
        high = min(above, key=lambda pair: pair[1])
        return (low[0] + high[0]) / 2
    offset, integrator = history[-1]
    step = next_offset(offset, card, band, weights, integrator, target) - offset
    # a pass that did not move the lock at all gets a step of at least one LSB
    least = next_offset(offset, card, band, weights, target + math.copysign(1.0, integrator - target), target) - offset
    if any(abs(pair[1] - integrator) < 0.5 for pair in history[:-1]) and abs(step) < abs(least):
        step = least
    return offset + step


def model_pass(inputs, card, offset, detector, tag):
    """One behavioural pass of the loop bench from the transistor run's preset codes, in a process of
    its own, because libngspice can't load a second circuit into a process that ran one."""
    folder = Path(inputs["env"]["folder"])
    request = folder / f"{tag}.json"
    request.write_text(json.dumps({"inputs": inputs, "card": dict(card, offset=offset), "detector": detector,
                                   "tag": tag}))
    run = subprocess.run([sys.executable, __file__, "--pass", str(request)], stdin=subprocess.DEVNULL)
    answer = folder / f"{tag}_result.json"
    if run.returncode != 0 or not answer.is_file():
        raise AgreementError(f"model pass {tag} exited with {run.returncode}")
    return json.loads(answer.read_text())


def single_pass(path):
    request = json.loads(Path(path).read_text())
    inputs = request["inputs"]
    env = inputs["env"]
    folder = Path(env["folder"])
    model = {"dco": request["card"], "detector": request["detector"],
             "cosim": str(folder / "cosim" / "hasten_ctrl_cosim.so"),
             "osdi": str(folder / "cosim" / "dco_behavioural.osdi")}
    data, t_first, shift = loop.loop_run(env, inputs["band"], inputs["fine"], tag=request["tag"], model=model)
    result = loop_figures.settling(data, env["vdd"], t_first, shift, check_step=False)
    keep = {name: result[name] for name in ("lock_cycles", "integrator", "start_error", "locked", "errors", "early")}
    keep["bands"] = loop_figures.visited_bands(data, env["vdd"])
    (folder / f"{request['tag']}_result.json").write_text(json.dumps(keep))
    return 0


def compare(inputs):
    """Run the model until its locked integrator matches the transistor run's, and compare settling."""
    env = inputs["env"]
    folder = Path(env["folder"])
    band = inputs["band"]
    weights = inputs["weights"]
    card = dict(inputs["card"])
    card.update({f"fine_weight_{bit}": weight for bit, weight in enumerate(weights)})
    library, osdi = loopdeck.build(folder / "cosim")
    if Path(library) != folder / "cosim" / "hasten_ctrl_cosim.so" or Path(osdi) != folder / "cosim" / "dco_behavioural.osdi":
        raise AgreementError(f"the model was built as {library} and {osdi}, not where the passes look")
    target = inputs["integrator"]

    detector = dict(inputs["detector"])
    offset = first_offset(card, band, weights, target, loop.F_TARGET)
    result = None
    history = []
    for run in range(OFFSET_RUNS):
        result = model_pass(inputs, card, offset, detector, f"model_{run}")
        if run == 0:
            print(f"first_pass_settle_cycles = {settle_cycles(result['errors'], inputs['tie_pp'])}  "
                  "(model, first pass, before the offset search)", flush=True)
        print(f"model pass {run}: offset {offset:.6g}, locked integrator "
              + ("none" if result["integrator"] is None else f"{result['integrator']:.3f}"), flush=True)
        unmeasured = sorted(set(result["bands"]) - set(inputs["measured_bands"]))
        if unmeasured:
            raise AgreementError(f"model pass {run} read band {unmeasured[0]}, which the bench did not measure")
        if result["integrator"] is None:
            raise AgreementError("the model did not hold lock through its window")
        if abs(result["integrator"] - target) <= INTEGRATOR_TOLERANCE:
            break
        history.append((offset, result["integrator"]))
        offset = search_offset(history, target, card, band, weights)
    return offset, detector, result


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "--pass":
        return single_pass(arguments[1])
    if len(arguments) != 1:
        raise AgreementError("usage: agreement.py INPUTS.json")
    inputs = json.loads(Path(arguments[0]).read_text())
    offset, detector, result = compare(inputs)
    if inputs.get("errors") is None:
        return settling_report(inputs, offset, result)
    target = inputs["integrator"]
    print(f"model_offset = {offset:.6g}  (model, set so its locked integrator matches the transistor run's)")
    print(f"model_detector_offset_ps = {detector['detector_offset'] * 1e12:.4g}  (schematic, detector bench with "
          "div2 and div678 driving div as in the analog top)")
    # Both readings below are diagnostics, so one that can't be read leaves a line on stderr only.
    for name, run, source in (("transistor_decision_ps", inputs, "transistors"), ("model_decision_ps", result, "model")):
        try:
            print(f"{name} = {locked_decision(run) * 1e12:.4g}  ({source}, diagnostic only: phase error where the "
                  "sign changes over the locked window)")
        except AgreementError as error:
            print(f"agreement: no {name}: {error}", file=sys.stderr)
    print(f"model_locked_integrator = {result['integrator']:.4f}  (model, mean over the lock window)")
    print(f"transistor_locked_integrator = {target:.4f}  (transistors, mean over the lock window)")
    print(f"model_lock_cycles = {result['lock_cycles']:.4g}  (model, cycles from the stepped edge to lock)")
    print(f"transistor_lock_cycles = {inputs['lock_cycles']:.4g}  (transistors, cycles from the stepped edge to lock)")
    print(f"model_start_phase_error_ps = {result['start_error'] * 1e12:.4g}")
    difference = abs(result["integrator"] - target)
    if difference > INTEGRATOR_TOLERANCE:
        raise AgreementError(f"the locked integrators differ by {difference:.3f} LSB after {OFFSET_RUNS} passes")
    half_width = inputs["tie_pp"]
    model_settle = settle_cycles(result["errors"], half_width)
    transistor_settle = settle_cycles(inputs["errors"], half_width)
    note = f"phase error at the detector within {half_width * 1e12:.3g} ps of its locked median for good"
    print(f"model_settle_cycles = {model_settle}  (model, cycles from the stepped edge, {note})")
    print(f"transistor_settle_cycles = {transistor_settle}  (transistors, cycles from the stepped edge, {note})")
    print(f"settle_rms_ps = {rms_difference(result['errors'], inputs['errors']) * 1e12:.4g}  "
          f"(model minus transistors, first {COMPARED_CYCLES} cycles from the stepped edge)")
    print(f"settle_error_pct = {settle_error_pct(model_settle, transistor_settle):.4g}  "
          "(settling cycles, model against transistors)")
    print(f"model_cpu_minutes = {cpu_seconds() / 60:.3g}  (build and every model pass)")
    return 0


def settling_report(inputs, offset, result):
    """The settling run of the two-run form: the model from the preset codes and the phase step, offset to
    the locked integrator of the transistor run started in lock. Its lock goes to settling.json."""
    difference = abs(result["integrator"] - inputs["integrator"])
    if difference > INTEGRATOR_TOLERANCE:
        raise AgreementError(f"the locked integrators differ by {difference:.3f} LSB after {OFFSET_RUNS} passes")
    print(f"settling_offset = {offset:.6g}  (model, set so its locked integrator matches the run started in lock)")
    print(f"settling_locked_integrator = {result['integrator']:.4f}  (model, mean over the lock window)")
    print(f"settling_lock_cycles = {result['lock_cycles']:.4g}  (model, cycles from the stepped edge to lock)")
    print(f"settling_start_phase_error_ps = {result['start_error'] * 1e12:.4g}  (model)")
    print(f"model_cpu_minutes = {cpu_seconds() / 60:.3g}  (build and every model pass)")
    folder = Path(inputs["env"]["folder"])
    (folder / "settling.json").write_text(json.dumps({"locked": bool(result["locked"]),
                                                      "lock_cycles": result["lock_cycles"]}))
    return 0


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + spicerun.children_cpu_seconds()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (AgreementError, loop.BenchError, MeasureError, SimulationError, OSError, RuntimeError,
            ValueError, KeyError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
