#!/usr/bin/env python3
"""Loop model at one corner, fitted to that corner's own block simulations."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import fit  # noqa: E402
import loop  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import SimulationError  # noqa: E402

T_REF = loopdeck.T_REF
N = 16
FINE_CODES = 255
LOCK = 5
TRACKING = (4, 5)

# jitter transfer: sinusoidal phase modulation of the reference once the loop holds lock
MODULATION_START_EDGE = 160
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


def transfer_run(env, folder, card, band, fine, library, osdi, detector=None):
    """One transient: lock from the preset codes, then the reference modulated by each tone."""
    count = MODULATION_START_EDGE + sum(cycles for _, cycles in TONES) + 2
    t_stop = float(loopdeck.ref_edges(count)[-2]) + T_REF / 2
    deck = folder / "transfer.sp"
    wave = folder / "transfer.txt"
    text = loopdeck.loop_deck(analog="behavioural", header=env["header"], netlist=env["netlist"], n=N,
                              band=band, fine=fine, t_stop=t_stop, vdd=env["vdd"], dco=card, wrdata=str(wave),
                              cosim=library, dco_osdi=osdi)

    # replace the plain reference with the modulated one
    edges, windows = modulated_edges(count + 2)
    changes = sorted([(edge, 1) for edge in edges] + [(edge + T_REF / 2, 0) for edge in edges])
    lines = text.split("\n")
    start = next(index for index, line in enumerate(lines) if line.startswith("vref ref_src"))
    end = start + 1
    while lines[end].startswith("+"):
        end += 1
    lines[start:end] = loopdeck._pwl("vref", "ref_src", changes, "{vdd}").split("\n")
    text = "\n".join(lines)
    deck.write_text(loop.behavioural_top(text, detector) if detector else text)

    spicerun.run(str(deck), str(folder / "transfer.log"), timeout_s=3600)
    data = measure.read_wrdata(str(wave))
    spicerun.check_span(data, t_stop, str(wave))
    return data, edges, windows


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


def main():
    started = time.monotonic()
    env = loop.environment()
    folder = Path(env["folder"]).resolve()
    corner = env["corner"]

    # band and fine tables of the transistor analog top
    band_frequencies = loop.table_frequencies(env, [(band, 128) for band in range(32)], "table_bands")
    band = loop.choose_band(band_frequencies)
    fine_frequencies = loop.table_frequencies(env, [(band, code) for code in loop.FINE_POINTS], "table_fine")
    gain, nonlinearity = fine_parameters(loop.FINE_POINTS, fine_frequencies)
    for row, frequency in enumerate(band_frequencies):
        print(f"band_{row}_mhz = {frequency / 1e6:.6g}  (schematic, band table at fine 128, {corner})")
    for code, frequency in zip(loop.FINE_POINTS, fine_frequencies):
        print(f"fine_{code}_mhz = {frequency / 1e6:.6g}  (schematic, fine table at band {band}, {corner})")
    print(f"kfine_mhz_per_lsb = {gain / 1e6:.6g}  (schematic, fine table at band {band}, end points)")
    print(f"fine_nonlinearity_lsb = {nonlinearity:.4g}  (schematic, fine table at band {band}, "
          f"{len(loop.FINE_POINTS)} codes against their end-point line)")

    # fitted model and its preset codes
    card = dco_card(band_frequencies, band, loop.FINE_POINTS, fine_frequencies)
    weights, detector = fit.dac_weights(env), fit.detector_parameters(env)
    fit.print_parameters(weights, detector, corner)
    oscillator, stand_in = fit.card_parameters(weights, detector)
    card.update(oscillator)
    local = (card[f"f_lo_{band}"] - card[f"f_hi_{band}"]) / FINE_CODES
    print(f"kfine_model_mhz_per_lsb = {local / 1e6:.6g}  (schematic, fine table at band {band}, "
          "line through the inner codes)")
    fine = preset_fine(card, band, N / T_REF)
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    library, osdi = loopdeck.build(folder / "cosim")

    # jitter transfer in the tracking gear at 800 MHz
    data, edges, windows = transfer_run(env, folder, card, band, fine, library, osdi, stand_in)
    rows = transfer(data, edges, windows, env["vdd"])
    table = folder / "transfer.csv"
    with open(table, "w") as handle:
        handle.write("tone_hz,magnitude,phase_deg\n")
        for tone, magnitude, phase in rows:
            handle.write(f"{tone:.6g},{magnitude:.6g},{phase:.4g}\n")
    print(f"jitter transfer (model, N = {N}, reference phase modulation of {MODULATION_PS:g} ps peak): {table}")
    for tone, magnitude, phase in rows:
        print(f"  {tone / 1e6:6.3g} MHz  |H| = {magnitude:.3f}  phase {phase:7.1f} deg")
    print(f"modulation_ps = {MODULATION_PS:g}")
    try:
        print(f"bandwidth_mhz = {bandwidth([row[0] for row in rows], [row[1] for row in rows]) / 1e6:.4g}")
    except ModelError as error:
        print(f"model: no bandwidth: {error}", file=sys.stderr)
    print(f"cpu_minutes = {spicerun.children_cpu_seconds() / 60:.3g}")
    print(f"wall_minutes = {(time.monotonic() - started) / 60:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, fit.FitError, loop.BenchError, MeasureError, SimulationError, OSError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
