#!/usr/bin/env python3
"""DCO phase noise and random jitter, estimated from the impulse sensitivity function and .noise."""

import argparse
import json
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fold  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SimulationError  # noqa: E402

OFFSETS = np.array([1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 2.5e7, 1e8])
LABEL = "estimate from .noise and the ISF (waveforms and ISF of the extracted core, device noise at the stage schematic's sizes)"

# ISF run
KICKS = 20
KICK_SPACING = 6
SETTLE_CYCLES = 3
KICK_WIDTH = 4e-12
KICK_CHARGE = 4e-15
# a half-charge kick follows every fourth full kick at the same phase
HALF_EVERY = 4
# A half kick must give half the shift within 10 %. L(f) goes with the square of the ISF, so this
# is 0.8 dB of phase noise and 10 % of random jitter.
LINEARITY_TOLERANCE = 0.10
BIAS_POINTS = 12
START_S = 20e-9
QUIET_CYCLES = 8
VTUNE_STEP_A = 10e-6
VTUNE_SETTLE_S = 8e-9
VTUNE_WINDOW_S = 15e-9
STEPS_PER_CYCLE = 200


# integration

def integrate_rj_ps(freqs, l_total_dbc, transfer_freqs, transfer_mag, f0=800e6, f_low=1e4, f_high=25e6):
    """rms jitter in ps of the DCO's noise shaped by |1 - H|^2, over both sidebands.

    transfer_mag may be complex H(f), used as it is. A real |H| is taken to come from a loop
    without peaking, for which |1 - H|^2 = 1 - |H|^2 (exact for a first-order loop).
    """
    freqs = _finite_vector(freqs, "freqs")
    l_total = _finite_vector(l_total_dbc, "l_total_dbc")
    transfer_freqs = _finite_vector(transfer_freqs, "transfer_freqs")
    transfer = np.asarray(transfer_mag)
    if transfer.shape != transfer_freqs.shape or not np.all(np.isfinite(transfer)):
        raise MeasureError("transfer_mag must be finite and as long as transfer_freqs")
    if freqs.shape != l_total.shape:
        raise MeasureError("freqs and l_total_dbc differ in length")
    for name, f in (("freqs", freqs), ("transfer_freqs", transfer_freqs)):
        if f.size < 2 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
            raise MeasureError(f"{name} must rise strictly and be positive")
    if not 0 < f_low < f_high:
        raise MeasureError("f_low must be positive and below f_high")
    for name, f in (("freqs", freqs), ("transfer_freqs", transfer_freqs)):
        if f[0] > f_low * 1.0001 or f[-1] < f_high * 0.9999:
            raise MeasureError(f"{name} do not span {f_low:g} to {f_high:g} Hz")

    if np.iscomplexobj(transfer):
        error_power = np.abs(1 - transfer) ** 2
    else:
        magnitude = np.abs(transfer)
        if np.any(magnitude > 1.0 + 1e-6):
            raise MeasureError("|H| peaks above 1, so |1 - H| needs its phase: pass H as complex")
        error_power = np.clip(1 - magnitude ** 2, 0, None)

    # log-spaced grid, L interpolated in dB against log f
    grid = np.logspace(math.log10(f_low), math.log10(f_high), 4000)
    l_grid = np.interp(np.log10(grid), np.log10(freqs), l_total)
    error_grid = np.interp(np.log10(grid), np.log10(transfer_freqs), error_power)
    density = 10 ** (l_grid / 10) * error_grid
    phase_rad2 = 2 * np.trapezoid(density, grid)
    return math.sqrt(phase_rad2) / (2 * math.pi * f0) * 1e12


def _finite_vector(values, name):
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if vector.ndim != 1 or vector.size == 0 or not np.all(np.isfinite(vector)):
        raise MeasureError(f"{name} must be a finite one-dimensional array")
    return vector


# ISF from kicked crossings

def isf_from_crossings(crossing_times, kick_times, charge, settle_cycles=SETTLE_CYCLES,
                       window_cycles=KICK_SPACING):
    """Phase of each kick in the cycle (0 to 1 from a rising crossing) and the phase shift per
    coulomb that it caused, from the rising crossings of a kicked oscillator.

    Around each kick, the crossings up to window_cycles before it and those from settle_cycles
    to window_cycles after it are fitted with one period and two offsets, so a slow drift of the
    frequency cancels.
    """
    crossing_times = _finite_vector(crossing_times, "crossing_times")
    kick_times = _finite_vector(kick_times, "kick_times")
    charges = np.broadcast_to(np.asarray(charge, dtype=float), kick_times.shape)
    if np.any(charges == 0) or not np.all(np.isfinite(charges)):
        raise MeasureError("every kick charge must be finite and non-zero")
    if crossing_times.size < 4 or np.any(np.diff(crossing_times) <= 0):
        raise MeasureError("crossing times must rise")
    period_guess = float(np.median(np.diff(crossing_times)))
    ordered = np.sort(kick_times)
    phases, gains = [], []
    for k, kick in enumerate(kick_times):
        position = np.searchsorted(ordered, kick)
        previous = ordered[position - 1] if position > 0 else -np.inf
        following = ordered[position + 1] if position + 1 < ordered.size else np.inf
        start = max(kick - window_cycles * period_guess, previous + settle_cycles * period_guess)
        end = min(kick + window_cycles * period_guess, following)
        before = np.nonzero((crossing_times > start) & (crossing_times < kick))[0]
        after = np.nonzero((crossing_times > kick + settle_cycles * period_guess) & (crossing_times < end))[0]
        if before.size < 3 or after.size < 3:
            raise MeasureError(f"kick {k} at {kick:.4g} s has fewer than three clean crossings on a side")
        chosen = np.concatenate([before, after])
        index = chosen.astype(float) - before[-1]
        step = np.concatenate([np.zeros(before.size), np.ones(after.size)])
        design = np.column_stack([np.ones_like(index), index, step])
        solution, *_ = np.linalg.lstsq(design, crossing_times[chosen], rcond=None)
        period, shift = solution[1], solution[2]
        last = crossing_times[before[-1]]
        phases.append(((kick - last) / period) % 1.0)
        gains.append(-2 * math.pi * shift / period / charges[k])
    return np.asarray(phases), np.asarray(gains)


def isf_on_grid(phases, gains, points):
    """The measured ISF resampled on an even grid over one cycle, periodic."""
    grid = (np.arange(points) + 0.5) / points
    order = np.argsort(phases)
    phases, gains = np.asarray(phases)[order], np.asarray(gains)[order]
    x = np.concatenate([phases - 1, phases, phases + 1])
    y = np.concatenate([gains, gains, gains])
    return grid, np.interp(grid, x, y)


def kick_schedule(start, period, kicks=KICKS, spacing=KICK_SPACING, half_every=HALF_EVERY,
                  charge=KICK_CHARGE):
    """Kick times and charges, and the (full, half) index pairs of the linearity check.

    Full kicks walk through one cycle, one every spacing cycles. After every half_every-th full
    kick comes a kick of half the charge exactly spacing cycles later, so at the same phase.
    """
    if period <= 0 or kicks < 2 or spacing < 1 or half_every < 1:
        raise MeasureError("the kick schedule needs a positive period, two kicks and a spacing")
    times, charges, pairs = [], [], []
    slot = 0
    for k in range(kicks):
        phase = (k + 0.5) / kicks
        times.append(start + (slot * spacing + phase) * period)
        charges.append(charge)
        slot += 1
        if (k + 1) % half_every == 0:
            times.append(start + (slot * spacing + phase) * period)
            charges.append(charge / 2)
            pairs.append((len(times) - 2, len(times) - 1))
            slot += 1
    return np.array(times), np.array(charges), pairs


def linearity_error(phases, gains, pairs):
    """Worst departure of a half kick's gain (rad/C) from its own full kick's, as a share of the
    full kick's (positive when the half kick moves the phase by more than half as much).

    The half kick comes a little later in the cycle than its full kick, so the full kick's gain
    is moved along the slope between the full kicks just before and after it in time. We take
    no neighbours from the other pass through the cycle, because the two passes disagree by
    about 0.02 of a cycle where the ISF is steep. Where the ISF is below half its peak the share
    is taken of half the peak instead, so that a zero of the ISF can't blow the ratio up.
    """
    phases = _finite_vector(phases, "phases")
    gains = _finite_vector(gains, "gains")
    if phases.shape != gains.shape or not pairs:
        raise MeasureError("the linearity check needs a phase and gain for every kick and one pair")
    if any(not 0 <= index < gains.size for pair in pairs for index in pair):
        raise MeasureError("a linearity pair points past the kicks")
    halves = {half for _, half in pairs}
    full = [index for index in range(gains.size) if index not in halves]
    if len(full) < 3 or any(index not in full for index, _ in pairs):
        raise MeasureError("fewer than three full kicks, or a pair without a full kick")
    floor = 0.5 * np.max(np.abs(gains[full]))
    if floor == 0:
        raise MeasureError("the full kicks moved no phase")

    def apart(a, b):
        return (phases[b] - phases[a] + 0.5) % 1.0 - 0.5

    worst = 0.0
    for own, half in pairs:
        position = full.index(own)
        before = full[max(position - 1, 0)]
        after = full[min(position + 1, len(full) - 1)]
        span = apart(before, after)
        if span == 0:
            raise MeasureError("the full kicks around a half kick sit at one phase")
        slope = (gains[after] - gains[before]) / span
        reference = gains[own] + slope * apart(own, half)
        error = (gains[half] - reference) * math.copysign(1, reference) / max(abs(reference), floor)
        if abs(error) > abs(worst):
            worst = float(error)
    return worst


# combination

def source_dbc(gain_grid, thermal_a2, flicker_a2, offsets):
    """L(f) of one noise current into one node, from the ISF in rad/C and the current's spectra
    at the same points of the cycle (A^2/Hz, thermal white and flicker at each offset).

    Thermal noise upconverts through the rms of the ISF weighted by the cyclostationary spectrum,
    flicker through its DC value weighted by the spectrum's root.
    """
    gain_grid = np.asarray(gain_grid, dtype=float)
    thermal_a2 = np.asarray(thermal_a2, dtype=float)
    flicker_a2 = np.asarray(flicker_a2, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if thermal_a2.shape != gain_grid.shape or flicker_a2.shape != gain_grid.shape + offsets.shape:
        raise MeasureError("noise spectra and ISF points do not match")
    if np.any(thermal_a2 < 0) or np.any(flicker_a2 < 0):
        raise MeasureError("a noise spectrum is negative")
    omega2 = (2 * math.pi * offsets) ** 2
    thermal = np.mean(gain_grid ** 2 * thermal_a2) / (2 * omega2)
    flicker = np.mean(gain_grid[:, None] * np.sqrt(flicker_a2), axis=0) ** 2 / (2 * omega2)
    return thermal, flicker


def to_dbc(power):
    power = np.asarray(power, dtype=float)
    if np.any(power <= 0):
        raise MeasureError("a phase-noise power is not positive")
    return 10 * np.log10(power)


def total_dbc(sources):
    if not sources:
        raise MeasureError("no noise sources")
    powers = [10 ** (np.asarray(value, dtype=float) / 10) for value in sources.values()]
    if len({p.shape for p in powers}) != 1:
        raise MeasureError("sources differ in length")
    return 10 * np.log10(np.sum(powers, axis=0))


def tuning_dbc(kvco_hz_per_v, vtune_v2, offsets):
    """L(f) of a noise voltage on vtune through the oscillator's gain."""
    offsets = np.asarray(offsets, dtype=float)
    return to_dbc(kvco_hz_per_v ** 2 * np.asarray(vtune_v2, dtype=float) / (2 * offsets ** 2))


# decks

def flatten_core(path):
    """dco_core's body at the top level, so that a kick reaches a ring node, and the separator of
    its inner names: "." in the schematic, "_" in the flat extracted core."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    body, inside = [], False
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt dco_core"):
            inside = True
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if inside:
            body.append(re.sub(r"(?<=\s)vss(?=\s|$)", "0", line))
    if not body:
        raise MeasureError(f"{path}: no dco_core subcircuit")
    text = "\n".join(body)
    separator = "_" if re.search(r"\bxbank_ring0p_bot0\b", text) else "."
    return text, separator


def code_sources(band, fine, vdd):
    lines = []
    for bit in range(8):
        level = vdd * ((fine >> bit) & 1)
        lines.append(f"vfine{bit} fine_in{bit} 0 {level}")
        lines.append(f"xbuf_d{bit} fine_in{bit} 0 0 vdd vdd d{bit} sky130_fd_sc_hd__buf_2")
    for bit in range(5):
        level = vdd * ((band >> bit) & 1)
        lines.append(f"vband{bit} band_in{bit} 0 {level}")
        lines.append(f"xbuf_b{bit} band_in{bit} 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def plate_ics(separator):
    nodes = [f"ring{s}{p}" for s in range(4) for p in "pn"]
    return "\n".join(
        ".ic " + " ".join(f"v(xbank_{node}{separator}bot{b})=0.9" for b in range(5)) for node in nodes
    )


def oscillator_deck(header, netlist, band, fine, vdd, period, kicks, charges, stop, steps=STEPS_PER_CYCLE):
    """Core with its bias and DAC, loaded as in the analog top, with charge kicks on ring0n
    and a small current step into vtune at the end."""
    points = ["0 0"] if len(kicks) else ["0 0", f"{stop:.6e} 0"]
    for t, charge in zip(kicks, charges):
        peak = 2 * charge / KICK_WIDTH
        points += [f"{t:.6e} 0", f"{t + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{t + KICK_WIDTH:.6e} 0"]
    vtune_step_at = stop - VTUNE_SETTLE_S - VTUNE_WINDOW_S if len(kicks) else 2 * stop
    step = tmax = period / steps
    core, separator = flatten_core(netlist)
    latch = f"xstage0{separator}latn"
    return f"""phase-noise ISF run of the DCO core
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
{code_sources(band, fine, vdd)}
ven en_in 0 {vdd}
xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en ibias bias
xdac vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 ibias vtune fine_dac
* 100 um of met2 from the DAC to the core
cw_vtune_top vtune 0 15f

* core, flattened
{core}

* next stages as their input capacitance, as in the settle bench
cw_outp outp 0 9f
cw_outn outn 0 9f
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9

* charge kicks into ring0n, and a step into vtune for the oscillator gain
ikick 0 ring0n pwl({' '.join(points)})
itune 0 vtune pwl(0 0 {vtune_step_at:.6e} 0 {vtune_step_at + 0.1e-9:.6e} {VTUNE_STEP_A})

.ic v(ring0p)=1.0 v(ring0n)=0.8
{plate_ics(separator)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
save ring0p ring0n ring2n ring3n vtune {latch}
tran {step:.4e} {stop:.4e} 0 {tmax:.4e}
wrdata isf_wave.txt v(ring0p) v(ring0n) v(ring2n) v(ring3n) v(vtune) v({latch})
.endc
.end
"""


def vtune_noise_deck(header, netlist, fine, vdd):
    """Bias and DAC at their operating point, loaded by the core's tail gates as a MIM of their
    effective capacitance (about 230 fF)."""
    return f"""phase-noise source, vtune from the bias and fine DAC
.include {header}
.include {netlist}
vdd vdd 0 dc {vdd} ac 1
{code_sources(0, fine, vdd)}
ven en_in 0 {vdd}
xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en ibias bias
xdac vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 ibias vtune fine_dac
* 100 um of met2 and 40 um inside the core
cw_vtune vtune 0 21f
* 10.7 um square, about 230 fF
xtail_gates vtune 0 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vtune) vdd dec 2 {OFFSETS[0]:.4e} {OFFSETS[-1]:.4e} 1
setplot noise1
wrdata vtune_noise.txt onoise_spectrum
.endc
.end
"""


def stage_devices(path=os.path.join(ROOT, "circuits", "dco_stage.spice")):
    """Model and size of each device of the delay stage, read from its schematic so that the noise
    decks follow any change of size there."""
    devices = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 6 and words[0].lower().startswith("x") and words[5].startswith("sky130_fd_pr__"):
                devices[words[0].lower()] = " ".join(words[5:])
    missing = [name for name in ("xnm1", "xpm1", "xpm3", "xnm3", "xpm5") if name not in devices]
    if missing:
        raise MeasureError(f"{path} has no {', '.join(missing)}")
    return devices


# Each group is what drives ring0n, held at one bias point of the cycle with its drain current
# sensed by a 0 V source. The tuned latch's stack keeps its middle node free.
def noise_groups():
    device = stage_devices()
    return {
        "input_nm1": f"xm1 sense_n g_in 0 0 {device['xnm1']}",
        "secondary_pm1": f"xm1 sense_n g_aux vdd vdd {device['xpm1']}",
        "fixed_latch_pm5": f"xm1 sense_n g_out vdd vdd {device['xpm5']}",
        "tuned_latch_pm3_nm3": f"xm1 latn g_out vdd vdd {device['xpm3']}\n"
        f"xm2 latn g_tune sense_n 0 {device['xnm3']}",
    }


GROUPS = noise_groups()


def device_noise_deck(header, group, node, inp, aux, out, tune, vdd):
    return f"""phase-noise source {group}
.include {header}
vdd vdd 0 {vdd}
vnode node 0 {node:.5f}
vsense node sense_n 0
vin g_in 0 dc {inp:.5f} ac 1
vaux g_aux 0 {aux:.5f}
vout g_out 0 {out:.5f}
vtune g_tune 0 {tune:.5f}
{GROUPS[group]}
hprobe probe 0 vsense 1
"""


def run_ngspice(deck_text, folder, name):
    """Write the deck and run it with spicerun.run, which fails on any error line of its log.
    The run has no wall-clock bound of its own. Its analysis ends at a fixed stop time, and the
    bench's bound stops a hang."""
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    return spicerun.run(deck, os.path.join(folder, name + ".log"), timeout_s=None)


# device noise

def device_spectra(header, folder, group, samples, vdd):
    """Thermal (A^2/Hz) and flicker (A^2/Hz at each offset) drain noise of one group at each bias
    sample (node, inp, aux, out, tune). Runs with the default solver, since KLU breaks .noise."""
    blocks = []
    for index, (node, inp, aux, out, tune) in enumerate(samples):
        blocks.append(f"""alter vnode dc = {node:.5f}
alter vin dc = {inp:.5f}
alter vaux dc = {aux:.5f}
alter vout dc = {out:.5f}
alter vtune dc = {tune:.5f}
noise v(probe) vin dec 2 {OFFSETS[0]:.4e} {OFFSETS[-1]:.4e} 1
setplot noise1
wrdata {group}_{index}.txt all
setplot const
destroy all""")
    first = samples[0]
    deck = device_noise_deck(header, group, *first, vdd) + "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(blocks) + "\n.endc\n.end\n"
    run_ngspice(deck, folder, f"noise_{group}")
    thermal, flicker = [], []
    for index in range(len(samples)):
        data = read_noise(os.path.join(folder, f"{group}_{index}.txt"))
        frequency = data["frequency"]
        total = np.zeros_like(frequency)
        one_over_f = np.zeros_like(frequency)
        for name, values in data.items():
            if not name.startswith("onoise."):
                continue
            if name.endswith(".1overf"):
                one_over_f += values ** 2
            elif name.count(".") > 3:
                total += values ** 2
        # white part at the top offset, flicker at each offset
        thermal.append(float(np.interp(math.log10(OFFSETS[-1]), np.log10(frequency), total)))
        flicker.append(np.interp(np.log10(OFFSETS), np.log10(frequency), one_over_f))
    return np.array(thermal), np.array(flicker)


def read_noise(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise MeasureError(f"{path}: empty")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: unparsed values") from None
    if table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: garbled table")
    names = [name.lower() for name in header]
    return {name: table[:, column] for column, name in enumerate(names)}


# estimate

def waveform_crossings(t, v, level):
    return measure.crossings(t, v, level, "rise")


def estimate(header, netlist, folder, band, fine, vdd, corner):
    """L(f) of the free-running DCO by source, from the ISF of its transistor core and the
    noise of the devices that drive each ring node."""
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
    os.makedirs(folder, exist_ok=True)
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)

    # The short run's period is about 0.1 % off the ISF run's, so the kicks spread over a little
    # more than one cycle. Each kick's phase is measured, so this only thins the spread.
    nominal = 1 / free_frequency(header, netlist, folder, band, fine, vdd)

    kicks, charges, pairs = kick_schedule(START_S, nominal)
    kick_end = kicks[-1] + (KICK_SPACING + SETTLE_CYCLES) * nominal
    stop = kick_end + QUIET_CYCLES * nominal + VTUNE_SETTLE_S + VTUNE_WINDOW_S

    run_ngspice(oscillator_deck(header, netlist, band, fine, vdd, nominal, kicks, charges, stop),
                folder, "isf")
    wave = measure.read_wrdata(os.path.join(folder, "isf_wave.txt"))
    t = wave["time"]
    if t[-1] < 0.999 * stop:
        raise SimulationError(f"the ISF run stopped at {t[-1]:.4g} s")
    node = wave["v(ring0n)"]
    level = float(np.mean(node[t > START_S / 2]))
    if node[t > START_S / 2].max() - node[t > START_S / 2].min() < 0.5:
        raise MeasureError("ring0n does not oscillate")
    rising = waveform_crossings(t, node, level)

    # frequency before the kicks and oscillator gain from the vtune step
    # vtune still creeps after the step, so f and vtune are averaged over the same window
    quiet = rising[(rising > START_S / 2) & (rising < kicks[0])]
    if quiet.size < 5:
        raise MeasureError("fewer than five cycles before the first kick")
    period = float(np.mean(np.diff(quiet)))
    f0 = 1 / period
    step_at = stop - VTUNE_SETTLE_S - VTUNE_WINDOW_S
    before = rising[(rising > kick_end) & (rising < step_at)]
    after = rising[rising > stop - VTUNE_WINDOW_S]
    if before.size < 5 or after.size < 5:
        raise MeasureError("too few cycles around the vtune step")
    f_before = (before.size - 1) / (before[-1] - before[0])
    f_after = (after.size - 1) / (after[-1] - after[0])
    vtune = wave["v(vtune)"]
    v_before = float(np.mean(vtune[(t > before[0]) & (t < before[-1])]))
    v_after = float(np.mean(vtune[(t > after[0]) & (t < after[-1])]))
    if abs(v_after - v_before) < 2e-3:
        raise MeasureError("the vtune step moved vtune by less than 2 mV")
    kvco = (f_after - f_before) / (v_after - v_before)

    # ISF of ring0n and its linearity
    phases, gains = isf_from_crossings(rising, kicks, charges)
    linearity = linearity_error(phases, gains, pairs)
    full = np.setdiff1d(np.arange(kicks.size), [half for _, half in pairs])
    grid, gain_grid = isf_on_grid(phases[full], gains[full], BIAS_POINTS)

    # bias points over one clean cycle before the kicks
    first = quiet[-2]
    sample_times = first + grid * period
    columns = {name: np.interp(sample_times, t, wave[name]) for name in
               ("v(ring0n)", "v(ring3n)", "v(ring2n)", "v(ring0p)", "v(vtune)")}
    samples = list(zip(columns["v(ring0n)"], columns["v(ring3n)"], columns["v(ring2n)"],
                       columns["v(ring0p)"], columns["v(vtune)"]))

    # device noise into one node, times the eight nodes
    sources = {}
    thermal_total = np.zeros(OFFSETS.size)
    for group in GROUPS:
        thermal_a2, flicker_a2 = device_spectra(header, folder, group, samples, vdd)
        thermal, flicker = source_dbc(gain_grid, thermal_a2, flicker_a2, OFFSETS)
        sources[f"{group} flicker"] = to_dbc(8 * flicker)
        thermal_total += 8 * thermal
    sources["ring thermal"] = to_dbc(thermal_total)

    # bias and DAC through the oscillator gain
    run_ngspice(vtune_noise_deck(header, netlist, fine, vdd), folder, "vtune_noise")
    vtune_noise = read_noise(os.path.join(folder, "vtune_noise.txt"))
    vtune_v2 = np.interp(np.log10(OFFSETS), np.log10(vtune_noise["frequency"]),
                         vtune_noise["onoise_spectrum"] ** 2)
    sources["bias and DAC on vtune"] = tuning_dbc(kvco, vtune_v2, OFFSETS)

    return {
        "freqs": OFFSETS.copy(),
        "sources": sources,
        "total": total_dbc(sources),
        "f0": f0,
        "kvco_hz_per_v": kvco,
        "isf_rms": float(np.sqrt(np.mean(gain_grid ** 2))),
        "isf_dc": float(np.mean(gain_grid)),
        "linearity": float(linearity),
        "corner": corner,
        "band": band,
        "fine": fine,
    }


# setting near 800 MHz

SEARCH_STOP_S = 30e-9
SEARCH_BANDS = (0, 16)
TARGET_HZ = 800e6


def free_frequency(header, netlist, folder, band, fine, vdd):
    """Frequency of the core at one setting, from a short run at 50 steps a cycle."""
    name = f"search_band{band}"
    run_ngspice(oscillator_deck(header, netlist, band, fine, vdd, 1 / TARGET_HZ, [], [],
                                SEARCH_STOP_S, steps=50), folder, name)
    os.replace(os.path.join(folder, "isf_wave.txt"), os.path.join(folder, name + ".txt"))
    wave = measure.read_wrdata(os.path.join(folder, name + ".txt"))
    t, node = wave["time"], wave["v(ring0n)"]
    late = t > SEARCH_STOP_S / 2
    if node[late].max() - node[late].min() < 0.5:
        raise MeasureError(f"band {band}: ring0n does not oscillate")
    rising = measure.crossings(t, node, float(np.mean(node[late])), "rise")
    rising = rising[rising > SEARCH_STOP_S / 2]
    if rising.size < 5:
        raise MeasureError(f"band {band}: fewer than five cycles in the window")
    return (rising.size - 1) / (rising[-1] - rising[0])


def setting_near(header, netlist, folder, vdd):
    """Band nearest 800 MHz at mid-code. Each band adds the same capacitance, so 1/f rises
    linearly with the band, and two bands fix the line."""
    fine = 128
    f_low_band, f_high_band = (free_frequency(header, netlist, folder, b, fine, vdd) for b in SEARCH_BANDS)
    slope = (1 / f_high_band - 1 / f_low_band) / (SEARCH_BANDS[1] - SEARCH_BANDS[0])
    if slope <= 0:
        raise MeasureError("the ring does not slow down with the band")
    band = int(round((1 / TARGET_HZ - 1 / f_low_band) / slope))
    return min(max(band, 0), 31), fine


def read_transfer(path):
    """Tones and complex H from the model bench's transfer.csv (tone_hz, magnitude, phase_deg)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = re.split(r"[,\s]+", line.strip())
            if not line.strip() or fields[0].startswith("#"):
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                if not rows and number == 1:
                    continue
                raise MeasureError(f"{path}:{number}: unparsed line") from None
    if len(rows) < 2 or len({len(row) for row in rows}) != 1 or len(rows[0]) != 3:
        raise MeasureError(f"{path}: expected two or more rows of tone, magnitude and phase")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table[:, 0] <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: the tones must be finite, positive and rising")
    return table[:, 0], table[:, 1] * np.exp(1j * np.radians(table[:, 2]))


def error_transfer(tones, transfer, f_low=1e4, f_high=25e6, points=400):
    """H on a log grid from f_low to f_high, from H measured at a few tones.

    Between the tones |1 - H| is interpolated on log axes. Below the lowest tone it follows the
    first-order loop that passes through the lowest tone. The oscillator integrates frequency
    into phase, so every loop's |1 - H| falls at least as fast as that, and the error power
    there is not underestimated. Above the highest tone it stays at its last value or at 1,
    whichever is larger, since H falls off beyond the loop's bandwidth. The result is
    1 - |1 - H| as a complex array, which integrate_rj_ps takes as it is.
    """
    tones = _finite_vector(tones, "tones")
    transfer = np.asarray(transfer, dtype=complex)
    if transfer.shape != tones.shape or not np.all(np.isfinite(transfer)):
        raise MeasureError("the transfer must be finite and one value a tone")
    if tones.size < 2 or np.any(tones <= 0) or np.any(np.diff(tones) <= 0):
        raise MeasureError("the tones must be positive and rise")
    error = np.abs(1 - transfer)
    if np.any(error <= 0):
        raise MeasureError("|1 - H| is zero at a tone, so it can't be taken on log axes")
    grid = np.logspace(math.log10(f_low), math.log10(f_high), points)
    log_error = np.interp(np.log10(grid), np.log10(tones), np.log10(error))
    below = grid < tones[0]
    if error[0] < 1:
        corner = tones[0] * math.sqrt(1 - error[0] ** 2) / error[0]
        ratio = grid[below] / corner
        log_error[below] = np.log10(ratio / np.sqrt(1 + ratio ** 2))
    else:
        log_error[below] = math.log10(error[0]) + np.log10(grid[below] / tones[0])
    above = grid > tones[-1]
    log_error[above] = math.log10(max(error[-1], 1.0))
    return grid, (1 - 10 ** log_error).astype(complex)


def at_1mhz(freqs, values):
    return float(np.interp(6, np.log10(freqs), values))


def write_record(result, folder):
    record = {key: (value.tolist() if isinstance(value, np.ndarray) else value) for key, value in result.items()}
    record["sources"] = {name: values.tolist() for name, values in result["sources"].items()}
    path = os.path.join(folder, "phase_noise.json")
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)
    return path


def print_figures(result, transfer=None):
    """Print the estimate, and rj_ps when a transfer (tones, H) is given. A linearity check
    beyond its tolerance voids the ISF, so it is printed and then raised."""
    source = (f"{LABEL}, {result['corner']}, band {result['band']}, fine {result['fine']}, "
              f"core at {result['f0'] / 1e6:.1f} MHz")
    print(f"isf_linearity_pct = {100 * result['linearity']:.2f}  (half-charge kicks against the ISF, "
          f"tolerance {100 * LINEARITY_TOLERANCE:.0f} %)")
    if not abs(result["linearity"]) <= LINEARITY_TOLERANCE:
        raise MeasureError(f"the half-charge kicks depart from the ISF by {100 * result['linearity']:.1f} %, "
                           "so no phase noise or jitter figure stands")
    freqs, total = result["freqs"], result["total"]
    print(f"pn_1mhz_dbc = {at_1mhz(freqs, total):.2f}  ({source})")
    for offset, value in zip(freqs, total):
        print(f"  L({offset:.3g} Hz) = {value:.2f} dBc/Hz")
    for name, values in result["sources"].items():
        print(f"  {name} at 1 MHz: {at_1mhz(freqs, values):.2f} dBc/Hz")
    print(f"kvco_mhz_per_v = {result['kvco_hz_per_v'] / 1e6:.2f}  ({source})")
    if transfer is not None:
        grid, shaped = error_transfer(*transfer)
        rj = integrate_rj_ps(freqs, total, grid, shaped, f0=result["f0"])
        print(f"rj_ps = {rj:.3f}  ({source}, 10 kHz to 25 MHz under the model's jitter transfer)")


def start_model_figures(env, folder, band, fine, pool):
    """Start the estimate at the model bench's corner and setting on pool, beside the bench's runs.
    Returns a function that waits for it and prints phase noise and random jitter, shaped by the
    jitter transfer that the same run wrote to transfer.csv in the meantime."""
    folder = str(folder)
    future = pool.submit(estimate, env["header"], env["netlist"], os.path.join(folder, "phase_noise"), band, fine,
                         env["vdd"], env["corner"])

    def figures():
        try:
            result = future.result()
            write_record(result, os.path.join(folder, "phase_noise"))
            print_figures(result, read_transfer(os.path.join(folder, "transfer.csv")))
        finally:
            print(f"phase_noise_cpu_minutes = {deck_cpu_seconds(spicerun.RUN_CPU_SECONDS) / 60:.3g}")

    return figures


# the estimate's decks, by their names in spicerun.RUN_CPU_SECONDS
DECKS = re.compile(r"(isf|vtune_noise|search_band\d+|noise_\w+)$")


def deck_cpu_seconds(seconds_by_run):
    """CPU seconds of the estimate's own runs. It runs beside the bench's other runs, so the
    children's total can't tell them apart."""
    return sum(seconds for name, seconds in seconds_by_run.items() if DECKS.match(name))


def main(argv=None):
    parser = argparse.ArgumentParser(description="DCO phase noise, " + LABEL)
    parser.add_argument("--transfer", help="transfer.csv of a model bench run at the same corner")
    arguments = parser.parse_args(argv)
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    header, netlist, folder = (os.environ[n] for n in names[:3])
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    folder = os.path.join(os.path.abspath(folder), "phase_noise")
    os.makedirs(folder, exist_ok=True)
    try:
        netlist = fold.folded_netlist(netlist, folder)
        transfer = read_transfer(arguments.transfer) if arguments.transfer else None
        band, fine = setting_near(header, netlist, folder, vdd)
        result = estimate(header, netlist, folder, band, fine, vdd, corner)
        write_record(result, folder)
        print_figures(result, transfer)
    except (MeasureError, SimulationError, fold.FoldError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
