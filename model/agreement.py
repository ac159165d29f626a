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
import loopdeck  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import SimulationError  # noqa: E402

FINE_CODES = 255
INTEGRATOR_TOLERANCE = 0.1
OFFSET_RUNS = 5


class AgreementError(Exception):
    """Model and transistor runs can't be compared."""


def locked_integrator(times, integrator, start, end):
    """Time average of the integrator over [start, end], in LSB."""
    times = np.asarray(times, dtype=float)
    integrator = np.asarray(integrator, dtype=float)
    if times.shape != integrator.shape or times.size < 2:
        raise AgreementError("the integrator needs one value a time point")
    if not np.all(np.isfinite(integrator)):
        raise AgreementError("the integrator holds a value that is not a number")
    if not times[0] <= start < end <= times[-1] * (1 + 1e-9):
        raise AgreementError("the lock window lies outside the run")
    inside = (times > start) & (times < end)
    grid = np.concatenate([[start], times[inside], [min(end, times[-1])]])
    values = np.interp(grid, times, integrator)
    # the recorded integrator holds its value between logic updates, so take the left value of each step
    return float(np.sum(values[:-1] * np.diff(grid)) / (grid[-1] - grid[0]))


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


def model_pass(inputs, card, offset, tag):
    """One behavioural pass of the loop bench from the transistor run's preset codes, in a process of
    its own, because libngspice can't load a second circuit into a process that ran one."""
    folder = Path(inputs["env"]["folder"])
    request = folder / f"{tag}.json"
    request.write_text(json.dumps({"inputs": inputs, "card": dict(card, offset=offset), "tag": tag}))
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
    model = {"dco": request["card"], "detector": inputs["detector"],
             "cosim": str(folder / "cosim" / "hasten_ctrl_cosim.so"),
             "osdi": str(folder / "cosim" / "dco_behavioural.osdi")}
    data, t_first, shift = loop.loop_run(env, inputs["band"], inputs["fine"], tag=request["tag"], model=model)
    result = loop.settling(data, env["vdd"], t_first, shift, check_step=False)
    keep = {name: result[name] for name in ("lock_cycles", "integrator", "start_error", "locked")}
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

    offset = first_offset(card, band, weights, target, loop.F_TARGET)
    result = None
    history = []
    for run in range(OFFSET_RUNS):
        result = model_pass(inputs, card, offset, f"model_{run}")
        print(f"model pass {run}: offset {offset:.6g}, locked integrator "
              + ("none" if result["integrator"] is None else f"{result['integrator']:.3f}"), flush=True)
        if result["integrator"] is None:
            raise AgreementError("the model did not hold lock through its window")
        if abs(result["integrator"] - target) <= INTEGRATOR_TOLERANCE:
            break
        history.append((offset, result["integrator"]))
        offset = search_offset(history, target, card, band, weights)
    return offset, result


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "--pass":
        return single_pass(arguments[1])
    if len(arguments) != 1:
        raise AgreementError("usage: agreement.py INPUTS.json")
    inputs = json.loads(Path(arguments[0]).read_text())
    offset, result = compare(inputs)
    target = inputs["integrator"]
    print(f"model_offset = {offset:.6g}  (model, set so its locked integrator matches the transistor run's)")
    print(f"model_locked_integrator = {result['integrator']:.4f}  (model, mean over the lock window)")
    print(f"transistor_locked_integrator = {target:.4f}  (transistors, mean over the lock window)")
    print(f"model_lock_cycles = {result['lock_cycles']:.4g}  (model, cycles from the stepped edge to lock)")
    print(f"transistor_lock_cycles = {inputs['lock_cycles']:.4g}  (transistors, cycles from the stepped edge to lock)")
    print(f"model_start_phase_error_ps = {result['start_error'] * 1e12:.4g}")
    difference = abs(result["integrator"] - target)
    if difference > INTEGRATOR_TOLERANCE:
        raise AgreementError(f"the locked integrators differ by {difference:.3f} LSB after {OFFSET_RUNS} passes")
    print(f"settle_error_pct = {settle_error_pct(result['lock_cycles'], inputs['lock_cycles']):.4g}")
    print(f"model_cpu_minutes = {cpu_seconds() / 60:.3g}  (build and every model pass)")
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
