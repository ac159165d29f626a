#!/usr/bin/env python3
"""Closed-loop ngspice decks around the co-simulated control logic, and the build of what they load."""

import math
import numbers
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "cosim"
COSIM_LIBRARY = BUILD / "hasten_ctrl_cosim.so"
DCO_OSDI = BUILD / "dco_behavioural.osdi"
BEHAVIOURAL = ROOT / "model" / "behavioural" / "hasten_analog_behavioural.sp"
STAND_INS = ROOT / "model" / "behavioural" / "hasten_blocks_behavioural.sp"

T_REF = 20e-9
FIRST_EDGE = 10e-9
SOURCE_EDGE = 100e-12
LOGIC_DELAY = 100e-12
DIVIDER_SELECT = {12: 0b00, 14: 0b01, 16: 0b10}
ADDR_CTRL = 0
ADDR_CODES = 4
# CTRL[13:8] counts BIAS_SETTLE in units of 8 cycles, from 4 to 63
SETTLE_UNIT = 8
SETTLE_UNITS = range(4, 64)

# The logic started in lock reaches LOCK in about 95 cycles of a 420 ps reference, with fmon at N / 8
# of its cycles, and takes the deck's clocks in the low phase before reference edge 5.
FAST_REF = 420e-12
FAST_CYCLES = 240
HANDOVER = 105e-9

# register port timing, in reference edges
RESET_RELEASE_EDGE = 1
FIRST_WRITE_EDGE = 4

# The sine marker's truncation error holds the step near a sixth of its period at ngspice's
# default tolerances (reltol 1e-3, trtol 7), measured on a sky130 ring.
MARKER_STEPS_PER_PERIOD = 6.0
# Breakpoints cut the next step to a tenth of their spacing and it grows back by doubling, so a
# spacing of twice the window step keeps the largest step near it.
MARKER_BREAK_SPACING = 2.0
WINDOW_STEP_LIMIT = 1.5
WINDOW_TAKE_HOLD = 1e-9
# The behavioural divider reads the oscillator through adc_bridge, which places an edge at the
# first time point after the crossing. Breakpoints every 4 ps over the buffered reference edge
# keep that error near a picosecond where the detector decides.
DETECTOR_MARKER_SPAN = 160e-12
DETECTOR_MARKER_SPACING = 4e-12
# A pulse reference moves when a paused run alters its delay, and a fixed list of breakpoints would
# then miss its edges. Its marker is therefore a set of pulse trains of the reference's period, each
# with its four corners DETECTOR_MARKER_SPACING apart, which the run moves with the reference.
MARKER_PULSE_CORNERS = 4

ANALOG_PINS = ("vdd", "vss", "ref", "bias_en", "band0", "band1", "band2", "band3", "band4",
               "fine0", "fine1", "fine2", "fine3", "fine4", "fine5", "fine6", "fine7",
               "nsel0", "nsel1", "sign", "fmon", "clk_out")
LOGIC_OUTPUTS = (["band0", "band1", "band2", "band3", "band4"]
                 + [f"fine{bit}" for bit in range(8)] + ["nsel0", "nsel1", "bias_en"])
DCO_DEFAULTS = {"f0": 1.35e9, "cstep": 0.0922, "kfine": 5.1e-4, "phase0": -0.25}

# block groups of the analog top that a mixed top can put on transistors, and their leaf cells
GROUPS = {
    "dividers": ("div2", "div678"),
    "detector": ("bbpd",),
    "prescaler": ("prescaler",),
    "outbuf": ("outbuf",),
    "oscillator": ("bias", "fine_dac", "dco_core"),
}
# the analog top's instances by block, with each block's ports
BLOCK_GROUPS = {"bias": "oscillator", "fine_dac": "oscillator", "dco_core": "oscillator",
                "div2": "dividers", "div678": "dividers", "bbpd": "detector", "prescaler": "prescaler",
                "outbuf": "outbuf"}
BLOCK_PORTS = {
    "bias": ("vdd", "vss", "en", "ibias"),
    "fine_dac": ("vdd", "vss") + tuple(f"d{bit}" for bit in range(8)) + ("ibias", "vtune"),
    "dco_core": ("vdd", "vss", "vtune", "b0", "b1", "b2", "b3", "b4", "outp", "outn"),
    "div2": ("vdd", "vss", "clk", "q", "qb"),
    "div678": ("vdd", "vss", "clk", "s0", "s1", "out"),
    "bbpd": ("vdd", "vss", "ref", "div", "sign"),
    "prescaler": ("vdd", "vss", "clk", "fmon"),
    "outbuf": ("vdd", "vss", "inp", "inn", "clk_out"),
}
# each stand-in's pins as (block, port) of the transistor instances it replaces
STAND_IN_PINS = {
    "oscillator": ("oscillator_behavioural",
                   [("bias", "vdd"), ("bias", "vss"), ("bias", "en")]
                   + [("dco_core", f"b{bit}") for bit in range(5)] + [("fine_dac", f"d{bit}") for bit in range(8)]
                   + [("dco_core", "outp"), ("dco_core", "outn")]),
    "dividers": ("dividers_behavioural",
                 [("div2", "vdd"), ("div2", "vss"), ("div2", "clk"), ("div678", "s0"), ("div678", "s1"),
                  ("div678", "out")]),
    "detector": ("bbpd_behavioural", [("bbpd", port) for port in BLOCK_PORTS["bbpd"]]),
    "prescaler": ("prescaler_behavioural", [("prescaler", port) for port in BLOCK_PORTS["prescaler"]]),
    "outbuf": ("outbuf_behavioural", [("outbuf", port) for port in BLOCK_PORTS["outbuf"]]),
}


class DeckError(ValueError):
    """An option of the loop deck is out of range."""


# input and output vectors of hasten_ctrl_cosim, LSB first
def logic_inputs(closing=False):
    """closing adds the inputs of the logic started in lock: the loop's closing (din[24]), its fast
    reference and fmon (din[25] and din[26]) and the handover to the deck's clocks (din[27])."""
    return (["clk_ref", "rst_n", "pd_sign", "clk_mon", "reg_we"]
            + [f"reg_addr{bit}" for bit in range(3)] + [f"reg_wdata{bit}" for bit in range(16)]
            + (["closing", "fast_ref", "fast_mon", "handover"] if closing else []))


def logic_outputs():
    return ([f"band{bit}" for bit in range(5)] + [f"fine{bit}" for bit in range(8)]
            + ["nsel0", "nsel1", "bias_en", "lock", "freq_fault", "cal_fail", "ref_lost"]
            + [f"state{bit}" for bit in range(3)] + [f"integrator{bit}" for bit in range(16)] + ["sign_q"]
            + [f"mon_count{bit}" for bit in range(12)] + ["mon_valid", "window_toggle"])


def ref_edges(count, step_at=None, step_ps=0.0):
    """Rising edge times of the reference at its source, edge 0 first; edges from step_at on are shifted."""
    shift = np.where(np.arange(count) >= (count if step_at is None else step_at), step_ps * 1e-12, 0.0)
    return FIRST_EDGE + T_REF * np.arange(count) + shift


def _ref_falls(count, step_at, step_ps):
    return ref_edges(count, step_at, step_ps) + T_REF / 2


def _pwl(name, node, changes, vdd_text):
    """A PWL source that starts low and ramps to each (time, level) in turn."""
    points = ["0 0"]
    level = 0
    for time, new in changes:
        if new == level:
            continue
        old_text, new_text = ("0", vdd_text) if new else (vdd_text, "0")
        points.append(f"{time - SOURCE_EDGE / 2:.9e} {old_text} {time + SOURCE_EDGE / 2:.9e} {new_text}")
        level = new
    body = "\n+ ".join(" ".join(points[index:index + 4]) for index in range(0, len(points), 4))
    return f"{name} {node} 0 pwl(\n+ {body})"


def _weighted(name, width, lowest):
    """A .control expression for a recorded bus, bit k weighted 2^(k + lowest)."""
    return " + ".join(f"v(rec_{name}{bit}) * {2.0 ** (bit + lowest):g}" for bit in range(width))


def transistor_groups(analog):
    """The block groups on transistors: every one for "transistor", none for "behavioural", else those named."""
    if isinstance(analog, str):
        if analog == "transistor":
            return frozenset(GROUPS)
        if analog == "behavioural":
            return frozenset()
        raise DeckError(f"analog is 'behavioural', 'transistor' or a set of block groups, not {analog!r}")
    try:
        groups = frozenset(analog)
    except TypeError:
        raise DeckError(f"analog is 'behavioural', 'transistor' or a set of block groups, not {analog!r}") from None
    unknown = sorted(str(group) for group in groups if group not in GROUPS)
    if unknown:
        raise DeckError(f"no block group {', '.join(unknown)}; the groups are {', '.join(GROUPS)}")
    return groups


def top_kind(analog):
    """The kind of top, "behavioural", "transistor" or "mixed"; a set of every group is the transistor top."""
    groups = transistor_groups(analog)
    if isinstance(analog, str):
        return analog
    return "transistor" if groups == frozenset(GROUPS) else "mixed"


def leaf_cells(analog):
    """The leaf cells that a deck's netlist must hold, beside sky130_fd_sc_hd__buf_2."""
    groups = transistor_groups(analog)
    return [cell for group, cells in GROUPS.items() if group in groups for cell in cells]


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def _element_nodes(words):
    """Nodes of an instance or a two-terminal element, without its model and parameters."""
    if words[0][0] in "xX":
        return [word for word in words[1:] if "=" not in word][:-1]
    return words[1:3]


def mixed_top(text, groups):
    """hasten_analog_mixed: the analog top's netlist with the groups not named on behavioural stand-ins.

    The kit buffers, the wire loads and every node name stay those of the analog top. A wire load
    left on a node that only the replaced blocks used is dropped with them.
    """
    groups = transistor_groups(groups)
    lines = _logical_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+hasten_analog\s", line, re.I)]
    if len(starts) != 1:
        raise DeckError("the analog top's netlist holds no single .subckt hasten_analog")
    start = starts[0]
    end = next((index for index in range(start, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise DeckError("the analog top's netlist has no .ends")
    if tuple(lines[start].split()[2:]) != ANALOG_PINS:
        raise DeckError("the analog top's pins differ from the fixed interface")
    body = lines[start + 1:end]

    # the blocks' instances, by port
    ports = {}
    owner = {}
    for index, line in enumerate(body):
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        block = [word for word in words[1:] if "=" not in word][-1]
        if block not in BLOCK_GROUPS:
            continue
        nodes = _element_nodes(words)
        if block in ports or len(nodes) != len(BLOCK_PORTS[block]):
            raise DeckError(f"the analog top does not hold one {block} with the ports {' '.join(BLOCK_PORTS[block])}")
        ports[block] = dict(zip(BLOCK_PORTS[block], nodes))
        owner[index] = BLOCK_GROUPS[block]
    missing = sorted(set(BLOCK_GROUPS) - set(ports))
    if missing:
        raise DeckError(f"the analog top has no {', '.join(missing)}")

    stand_ins = {}
    for group, (subckt, pins) in STAND_IN_PINS.items():
        if group not in groups:
            nodes = " ".join(ports[block][port] for block, port in pins)
            stand_ins[group] = f"x{group}_model {nodes} {subckt}"

    # nodes still in use once the replaced blocks are gone
    kept = [line.split() for index, line in enumerate(body)
            if line.split() and not line.startswith("*") and owner.get(index) in groups | {None}]
    kept += [line.split() for line in stand_ins.values()]
    use = {}
    for words in kept:
        for node in _element_nodes(words):
            use[node] = use.get(node, 0) + 1

    out = [f"* hasten_analog with {', '.join(sorted(set(GROUPS) - groups)) or 'no block'} on behavioural models",
           ".subckt hasten_analog_mixed " + " ".join(ANALOG_PINS)]
    comments = []
    placed = set()
    for index, line in enumerate(body):
        words = line.split()
        if not words:
            out += comments + ([""] if out[-1] else [])
            comments = []
        elif line.startswith("*"):
            comments.append(line)
        elif owner.get(index) in stand_ins:
            group = owner[index]
            if group not in placed:
                out += comments + [f"* {group}, behavioural", stand_ins[group]]
                placed.add(group)
            else:
                out += comments[:-1]
            comments = []
        elif words[0][0] in "cC" and any(use.get(node, 0) < 2 for node in _element_nodes(words) if node not in ("vss", "0")):
            out += comments[:-1]
            comments = []
        else:
            out += comments + [line]
            comments = []
    out += comments + [".ends hasten_analog_mixed"]
    return "\n".join(out) + "\n"


def _check(options):
    transistor_groups(options["analog"])
    if options["n"] not in DIVIDER_SELECT:
        raise DeckError(f"n is one of 12, 14, 16, not {options['n']!r}")
    for name, top in (("band", 31), ("fine", 255)):
        value = options[name]
        if not isinstance(value, numbers.Integral) or isinstance(value, bool) or not 0 <= value <= top:
            raise DeckError(f"{name} is an integer code from 0 to {top}, not {value!r}")
    for name in ("t_stop", "max_step_settle"):
        if not options[name] > 0:
            raise DeckError(f"{name} must be positive")
    t_stop = options["t_stop"]
    t_window = options["t_window"]
    if t_window is not None and not 0 <= t_window <= t_stop:
        raise DeckError("t_window lies outside the run")
    window_step = options["max_step_window"]
    if window_step is not None and not 0 < window_step <= options["max_step_settle"]:
        raise DeckError("max_step_window must be positive and no larger than max_step_settle")
    if options["step_marker"] not in ("sine", "breakpoints"):
        raise DeckError(f"step_marker is 'sine' or 'breakpoints', not {options['step_marker']!r}")
    writes = len(options["extra_writes"]) + 2
    if FIRST_EDGE + (FIRST_WRITE_EDGE + writes) * T_REF > t_stop:
        raise DeckError("t_stop ends before the registers are written")
    step_at = options["ref_step_at"]
    if step_at is not None:
        if not isinstance(step_at, numbers.Integral) or isinstance(step_at, bool) or step_at < 0:
            raise DeckError(f"ref_step_at is a reference edge index, not {step_at!r}")
        if ref_edges(step_at + 1)[-1] >= t_stop:
            raise DeckError(f"reference edge {step_at} falls after t_stop")
    # the low phase before the stepped edge must stay a real pulse
    if not -0.45 * T_REF < options["ref_step_ps"] * 1e-12 < T_REF:
        raise DeckError("ref_step_ps must lie between -0.45 and 1 reference period")
    if options["vdd"] is not None and not options["vdd"] > 0:
        raise DeckError("vdd must be positive")
    settle = options["settle_cycles"]
    if (not isinstance(settle, numbers.Integral) or isinstance(settle, bool) or settle % SETTLE_UNIT
            or settle // SETTLE_UNIT not in SETTLE_UNITS):
        raise DeckError(f"settle_cycles is a multiple of {SETTLE_UNIT} from 32 to 504, not {settle!r}")
    if options["reference"] not in ("pwl", "pulse"):
        raise DeckError(f"reference is 'pwl' or 'pulse', not {options['reference']!r}")
    if options["reference"] == "pulse" and step_at is not None:
        raise DeckError("a pulse reference has no stepped edge; alter its delay while the run is paused")
    if not options["control"] and (options["wrdata"] or options["max_step_window"] is not None):
        raise DeckError("a deck without its control section writes no data and holds no window step")
    edges = options["reference_edges"]
    if edges is not None:
        edges = np.asarray(edges, dtype=float)
        if options["reference"] != "pwl" or step_at is not None:
            raise DeckError("listed reference edges need the pwl reference and no stepped edge")
        if edges.ndim != 1 or edges.size < FIRST_WRITE_EDGE + writes + 1 or not np.all(np.isfinite(edges)):
            raise DeckError("the listed reference edges must reach past the register writes")
        # each pulse keeps its high half and a low phase of at least a tenth of a period
        if edges[0] < SOURCE_EDGE or np.any(np.diff(edges) < 0.6 * T_REF):
            raise DeckError("listed reference edges must rise by 0.6 periods or more")
    for address, value in options["extra_writes"]:
        if not (0 <= address <= 7 and 0 <= value <= 0xFFFF):
            raise DeckError(f"register write ({address}, {value}) is out of range")


RECORDED = (["lock"] + [f"state{bit}" for bit in range(3)] + [f"integrator{bit}" for bit in range(16)]
            + [f"fine{bit}" for bit in range(8)])
# the frequency monitor's outputs, recorded on request
MONITOR_RECORDED = (["freq_fault", "mon_valid", "window_toggle"] + [f"mon_count{bit}" for bit in range(12)]
                    + [f"band{bit}" for bit in range(5)])
MONITOR_COLUMNS = ("freq_fault", "mon_valid", "window_toggle", "mon_count", "band")


def saved_vectors(save=()):
    """The vectors a loop run keeps: the clocks, the supply current and the recorded loop state."""
    return (["v(ref)", "v(clk_out)", "v(sign)", "v(xana.div)", "i(vdd)"]
            + [f"v(rec_{name})" for name in RECORDED] + list(save))


def recorded_lets():
    """Control commands that rebuild lock, state, integrator and fine from the recorded bits."""
    return ["let lock = v(rec_lock)",
            "let state = " + _weighted("state", 3, 0),
            "let integrator = " + _weighted("integrator", 16, -8),
            "let fine = " + _weighted("fine", 8, 0)]


def monitor_lets():
    """Control commands that rebuild the monitor's flag, valid bit, window toggle and count."""
    return ["let freq_fault = v(rec_freq_fault)",
            "let mon_valid = v(rec_mon_valid)",
            "let window_toggle = v(rec_window_toggle)",
            "let mon_count = " + _weighted("mon_count", 12, 0),
            "let band = " + _weighted("band", 5, 0)]


def wrdata_command(path, save=()):
    return (f"wrdata {path} v(ref) v(clk_out) v(sign) v(xana.div) i(vdd) state lock integrator fine"
            + "".join(f" {name}" for name in save))


def marker_pulses(shift):
    """(source name, PULSE card) of each pulse train of the detector marker of a pulse reference
    whose edges are moved by shift seconds: breakpoints over DETECTOR_MARKER_SPAN from each edge."""
    group = MARKER_PULSE_CORNERS * DETECTOR_MARKER_SPACING
    corner = f"{DETECTOR_MARKER_SPACING:g}"
    return [(f"vdetector_marker{index}",
             f"pulse(0 1 {FIRST_EDGE + shift + index * group:.9e} {corner} {corner} {corner} {T_REF:g})")
            for index in range(int(round(DETECTOR_MARKER_SPAN / group)))]


def reference_pulse(shift, vdd_text):
    """The reference as a PULSE card, every edge moved by shift seconds, rising edges at FIRST_EDGE + k T_REF."""
    delay = FIRST_EDGE - SOURCE_EDGE / 2 + shift
    width = T_REF / 2 - SOURCE_EDGE
    return f"pulse(0 {vdd_text} {delay:.9e} {SOURCE_EDGE:g} {SOURCE_EDGE:g} {width:.9e} {T_REF:g})"


def fast_clock_lines(n):
    """The fast reference and fmon as raised cosines that start and end low, FAST_CYCLES reference
    periods long. Unlike PWL corners, they set no breakpoints, which cost the analog top several
    short steps each."""
    stop = FAST_CYCLES * FAST_REF
    lines = []
    for name, period in (("fast_ref", FAST_REF), ("fast_mon", 8 * FAST_REF / n)):
        lines.append(f"b{name} {name} 0 v = time < {stop:.9e} ? {{vdd}} * (0.5 - 0.5 * cos(2 * pi * time / {period:.9e})) : 0")
    return lines


def closing_pulse(t_close, vdd_text):
    """The closing input as a PULSE card that rises at t_close and stays high."""
    return f"pulse(0 {vdd_text} {t_close - SOURCE_EDGE / 2:.9e} {SOURCE_EDGE:g} {SOURCE_EDGE:g} 1 2)"


def loop_deck(analog="behavioural", header=None, netlist=None, n=16, band=16, fine=128,
              ref_step_at=None, ref_step_ps=0.0, t_stop=4e-6, max_step_settle=25e-12,
              max_step_window=None, t_window=None, vdd=None, wrdata=None, root=ROOT,
              cosim=COSIM_LIBRARY, dco_osdi=DCO_OSDI, dco=None, preset=True, extra_writes=(),
              step_marker="sine", ic=None, save=(), levels=("hasten_analog",), settle_cycles=32,
              reference="pwl", control=True, klu=False, drivers=True, reference_edges=None,
              detector_offsets=None, record_monitor=False, closing=False, bias_held=False):
    """The text of a closed-loop deck; write_loop_deck describes the options."""
    options = dict(locals())
    options["extra_writes"] = list(extra_writes)
    _check(options)
    band, fine, n = int(band), int(fine), int(n)
    ref_step_at = None if ref_step_at is None else int(ref_step_at)
    root = Path(root)
    kind = top_kind(analog)
    groups = transistor_groups(analog)
    behavioural = kind == "behavioural"
    # the oscillator model and the detector marker come with the blocks they stand for
    oscillator_model = "oscillator" not in groups
    detector_marker = not {"dividers", "detector"} <= groups
    if header is None and vdd is None:
        vdd = 1.8
    edges = int(math.ceil((t_stop - FIRST_EDGE) / T_REF)) + 2
    rises = ref_edges(edges, ref_step_at, ref_step_ps)
    falls = _ref_falls(edges, ref_step_at, ref_step_ps)
    if reference_edges is not None:
        rises = np.asarray(reference_edges, dtype=float)
        falls = rises + T_REF / 2

    if kind == "mixed":
        named = " and ".join(group for group in GROUPS if group in groups) or "no block"
        title = f"mixed analog top with {named} on transistors"
        mixed = mixed_top(_read_top(root), groups)
    else:
        title = f"{kind} analog top"
    lines = [f"hasten-lock closed loop, {title}, N = {n}"]
    if header:
        lines.append(f".include {header}")
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    if netlist:
        lines.append(f".include {netlist}")
    if behavioural:
        lines.append(f".include {BEHAVIOURAL}")
    elif kind == "mixed":
        lines.append(f".include {STAND_INS}")
    if oscillator_model:
        parameters = dict(DCO_DEFAULTS, **(dco or {}))
        card = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
        lines.append(f".model hasten_dco dco_behavioural ({card})")
    if kind == "transistor":
        lines += [f".include {root}/circuits/{level}.spice" for level in levels]
    elif kind == "mixed":
        lines += [f".include {root}/circuits/{level}.spice" for level in levels
                  if level == "dco_core" and "oscillator" in groups]
        lines += ["", mixed.rstrip("\n")]
    lines.append(".options method=trap")
    if klu:
        lines.append(".options klu")

    lines += ["", "* supplies: the analog top alone on vdd, the drivers and loads on vdd_drv",
              "vdd vdd 0 {vdd}", "vdrv vdd_drv 0 {vdd}"]

    # reference
    ref_changes = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    step_note = ("a plain clock" if ref_step_at is None or ref_step_ps == 0
                 else f"edges from {ref_step_at} on moved by {ref_step_ps:g} ps")
    if reference_edges is not None:
        step_note = "edges as listed"
    source = "ref_src" if drivers else "ref"
    if reference == "pulse":
        lines += ["", "* reference, a pulse train whose delay a paused run can alter",
                  f"vref {source} 0 {reference_pulse(0.0, '{vdd}')}"]
    else:
        lines += ["", f"* reference, {step_note}", _pwl("vref", source, ref_changes, "{vdd}")]
    if drivers:
        lines += ["xref_buf ref_src 0 0 vdd_drv vdd_drv ref sky130_fd_sc_hd__buf_2"]

    # register port: reset, then each write held from one falling edge to the next
    ctrl = ctrl_value(n, preset, settle_cycles)
    writes = list(extra_writes) + [(ADDR_CODES, band | fine << 5), (ADDR_CTRL, ctrl)]
    port = {name: [] for name in ["rst_n", "reg_we"] + [f"reg_addr{bit}" for bit in range(3)]
            + [f"reg_wdata{bit}" for bit in range(16)]}
    port["rst_n"].append((falls[RESET_RELEASE_EDGE], 1))
    for index, (address, value) in enumerate(writes):
        start = falls[FIRST_WRITE_EDGE + index - 1]
        port["reg_we"].append((start, 1))
        for bit in range(3):
            port[f"reg_addr{bit}"].append((start, address >> bit & 1))
        for bit in range(16):
            port[f"reg_wdata{bit}"].append((start, value >> bit & 1))
    end = falls[FIRST_WRITE_EDGE + len(writes) - 1]
    for name in port:
        if name != "rst_n":
            port[name].append((end, 0))
    lines += ["", "* register port"]
    for name, changes in port.items():
        if any(level for _, level in changes):
            lines.append(_pwl(f"v{name}", name, changes, "{vdd}"))
        else:
            lines.append(f"v{name} {name} 0 0")

    # logic
    inputs = {"clk_ref": "ref", "pd_sign": "sign_in", "clk_mon": "fmon_in"}
    if not drivers:
        inputs.update(pd_sign="sign", clk_mon="fmon")
    driven = {name: f"{name}_src" if drivers else name for name in LOGIC_OUTPUTS}
    if bias_held:
        if not drivers:
            raise DeckError("a held bias enable is driven through the kit buffer of the logic's outputs")
        driven["bias_en"] = "bias_en_logic"
    analog_inputs = [inputs.get(name, name) for name in logic_inputs(closing)]
    digital_in = [f"{name}_d" for name in logic_inputs(closing)]
    digital_out = [f"{name}_q" for name in logic_outputs()]
    if closing:
        # low until a paused run alters its delay
        lines += ["", "* closes the loop of the logic started in lock",
                  f"vclosing closing 0 {closing_pulse(2 * t_stop, '{vdd}')}",
                  "* its fast clocks, which stop low before the handover to the deck's clocks"]
        lines += fast_clock_lines(n)
        lines.append(f"vhandover handover 0 {closing_pulse(HANDOVER, '{vdd}')}")
    lines += ["", "* control logic, co-simulated; XSPICE sees each vector MSB first",
              f"alogic_in [{' '.join(analog_inputs)}] [{' '.join(digital_in)}] logic_in",
              f"alogic [{' '.join(reversed(digital_in))}]",
              f"+ [{' '.join(reversed(digital_out))}] hasten_logic",
              f".model hasten_logic d_cosim (simulation=\"{cosim}\" delay={LOGIC_DELAY:g})",
              ".model logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
              ".model logic_out dac_bridge (out_low=0 out_high={vdd} t_rise=100e-12 t_fall=100e-12)",
              f"alogic_out [{' '.join(f'{name}_q' for name in LOGIC_OUTPUTS)}]",
              f"+ [{' '.join(driven[name] for name in LOGIC_OUTPUTS)}] logic_out"]
    if bias_held:
        # The bias has been on since long before lock, so it is on at the operating point too, where
        # the logic's outputs are all still low.
        lines += ["vbias_held bias_en_src 0 {vdd}",
                  "xload_bias_en bias_en_logic 0 0 vdd_drv vdd_drv bias_en_unused sky130_fd_sc_hd__buf_2"]
    if drivers:
        lines += ["", "* the logic's outputs through kit buffers"]
        for name in LOGIC_OUTPUTS:
            lines.append(f"xdrv_{name} {name}_src 0 0 vdd_drv vdd_drv {name} sky130_fd_sc_hd__buf_2")

    # analog top
    top = {"behavioural": "hasten_analog_behavioural", "transistor": "hasten_analog",
           "mixed": "hasten_analog_mixed"}[kind]
    pins = ["0" if pin == "vss" else pin for pin in ANALOG_PINS]
    lines += ["", "* analog top", f"xana {' '.join(pins[:9])}", f"+ {' '.join(pins[9:])} {top}",
              "* 200 fF clock spine", "xspine clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85"]
    if drivers:
        lines += ["* sign and fmon into the logic's input buffers",
                  "xload_sign sign 0 0 vdd_drv vdd_drv sign_in sky130_fd_sc_hd__buf_2",
                  "xload_fmon fmon 0 0 vdd_drv vdd_drv fmon_in sky130_fd_sc_hd__buf_2"]

    # recording only
    recorded = RECORDED + (MONITOR_RECORDED if record_monitor else [])
    lines += ["", "* loop state back to analog nodes, for recording only",
              f"arecord [{' '.join(f'{name}_q' for name in recorded)}]",
              f"+ [{' '.join(f'rec_{name}' for name in recorded)}] record",
              ".model record dac_bridge (out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)"]

    if detector_marker and reference == "pulse":
        lines += ["", "* detector marker: short steps while the reference edge is decided, moved with it"]
        lines += [f"{name} {name[1:]} 0 {card}" for name, card in marker_pulses(0.0)]
    elif detector_marker:
        points = ["0 0"]
        offsets = np.arange(0.0, DETECTOR_MARKER_SPAN + 1e-15, DETECTOR_MARKER_SPACING)
        if detector_offsets is not None:
            offsets = np.asarray(detector_offsets, dtype=float)
        for edge in rises[(rises + offsets[0] > 0) & (rises < t_stop - DETECTOR_MARKER_SPAN)]:
            points += [f"{edge + offset:.9e} {index % 2}" for index, offset in enumerate(offsets)]
        body = "\n+ ".join(" ".join(points[index:index + 8]) for index in range(0, len(points), 8))
        lines += ["", "* detector marker: short steps while the reference edge is decided",
                  f"vdetector_marker detector_marker 0 pwl(\n+ {body})"]

    # finer steps from t_window on
    window = max_step_window is not None and t_window is not None and t_window < t_stop
    if window:
        if step_marker == "sine":
            frequency = 1 / (MARKER_STEPS_PER_PERIOD * max_step_window)
            lines += ["", "* step marker: its truncation error holds the step near max_step_window",
                      f"vstep_marker step_marker 0 sin(0 1 {frequency:.6g} {t_window:.6g})",
                      "cstep_marker step_marker 0 1p"]
        else:
            spacing = MARKER_BREAK_SPACING * max_step_window
            lines += ["", "* step marker: breakpoints that hold the step near max_step_window",
                      f"vstep_marker step_marker 0 pulse(0 1 {t_window:.6g} {spacing:.6g} {spacing:.6g}"
                      f" {spacing:.6g} {4 * spacing:.6g})"]
    if ic:
        lines += [""] + [f".ic v({node})={value:g}" for node, value in ic.items()]

    # control
    if not control:
        lines += ["", ".end"]
        return "\n".join(lines) + "\n"
    saved = saved_vectors(save)
    if record_monitor:
        saved += [f"v(rec_{name})" for name in MONITOR_RECORDED]
    lines += ["", ".control"]
    if oscillator_model:
        lines.append(f"pre_osdi {dco_osdi}")
    # ngspice cuts trtol to 1 when XSPICE devices are present; 7 keeps the blocks' own accuracy
    lines += ["pre_set xtrtol=7", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "let run_end = 0", f"save {' '.join(saved)}",
              f"tran {max_step_settle:.6g} {t_stop:.6g} 0 {max_step_settle:.6g}",
              "let run_end = time[length(time) - 1]",
              f"if run_end < {t_stop * (1 - 1e-6):.9g}",
              "  echo loopdeck: the transient stopped at $&run_end s",
              "  quit 1",
              "end"]
    # d_cosim reports a library it can't load and runs on with every output low
    if t_stop > falls[FIRST_WRITE_EDGE + len(writes)] + T_REF:
        lines += ["let left_reset = vecmax(v(rec_state0) + v(rec_state1) + v(rec_state2))",
                  "if left_reset < 0.5",
                  "  echo loopdeck: the logic never left RESET",
                  "  quit 1",
                  "end"]
    if window:
        limit = WINDOW_STEP_LIMIT * max_step_window
        lines += ["let points = length(time)",
                  "let steps = time[1, points - 1] - time[0, points - 2]",
                  f"let late = time[0, points - 2] ge {t_window + WINDOW_TAKE_HOLD:.9g}",
                  "let widest = vecmax(steps * late)",
                  "echo loopdeck: largest step after t_window $&widest s",
                  f"if widest > {limit:.6g}",
                  "  echo loopdeck: the step marker did not hold the step",
                  "  quit 1",
                  "end"]
    lines += recorded_lets()
    if record_monitor:
        lines += monitor_lets()
    if wrdata:
        lines.append(wrdata_command(wrdata, tuple(save) + (MONITOR_COLUMNS if record_monitor else ())))
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_top(root):
    path = Path(root) / "circuits" / "hasten_analog.spice"
    try:
        return path.read_text()
    except OSError as error:
        raise DeckError(f"a mixed top is made from the analog top's netlist: {error}") from None


def write_loop_deck(path, **options):
    """Write a closed-loop deck around the co-simulated logic and return its path.

    analog            "behavioural" (dco_behavioural.va with XSPICE divider, detector and prescaler),
                      "transistor" (hasten_analog from root/circuits), or a set of the block groups
                      on transistors (GROUPS: dividers, detector, prescaler, outbuf, oscillator), which
                      makes hasten_analog_mixed from root/circuits/hasten_analog.spice with the other
                      groups on the stand-ins of hasten_blocks_behavioural.sp; a set of every group
                      is the transistor top
    header, netlist   files included first, for example $SIGNOFF_HEADER and $SIGNOFF_NETLIST; the
                      netlist holds sky130_fd_sc_hd__buf_2 and the leaf cells of leaf_cells(analog)
    n                 12, 14 or 16, written to CTRL.nsel
    settle_cycles     cycles of BIAS_SETTLE, written to CTRL (32, which the loop benches' pre-roll
                      assumes, or any multiple of 8 up to 504)
    band, fine        preset codes, written to CODES before CTRL sets enable and preset
    ref_step_at       index of the first rising reference edge moved by ref_step_ps (edge 0 at 10 ns)
    t_stop            end of the transient
    max_step_settle   max step of the transient
    max_step_window   step held by a marker from t_window on (step_marker "sine" or "breakpoints")
    vdd               supply, written after the header when given (1.8 V when there is no header)
    wrdata            file for time, v(ref), v(clk_out), v(sign), v(xana.div), i(vdd), state, lock,
                      integrator and fine, then the vectors named in save
    levels            blocks above the leaf cells that a transistor deck includes from root/circuits
                      (dco_core is a leaf cell, drawn, and comes with the netlist); a mixed deck
                      includes dco_core from it when it is listed and the oscillator is on transistors
    reference         "pwl" (edges from ref_step_at on moved by ref_step_ps) or "pulse" (a plain
                      PULSE train, reference_pulse, whose delay a paused run alters)
    control           False leaves the .control section out, for a run driven through libngspice
                      (saved_vectors, recorded_lets and wrdata_command give its commands)
    klu               use the KLU solver in the transient
    closing           give the logic the input that closes the loop of hasten_ctrl_cosim_locked,
                      low until a paused run alters vclosing to closing_pulse
    bias_held         drive the bias block's enable buffer from the supply instead of the logic
    root, cosim, dco_osdi, dco, preset, extra_writes, ic
                      project root, d_cosim library, oscillator model and its parameters, CTRL.preset,
                      (address, value) writes made before CODES, and .ic node voltages
    """
    path = Path(path)
    path.write_text(loop_deck(**options))
    return path


def dco_frequency(band, fine, **parameters):
    """Frequency of the behavioural oscillator at settled codes, as dco_behavioural.va computes it."""
    values = {**DCO_DEFAULTS, "offset": 0.0, **parameters}
    low, high = values.get(f"f_lo_{band}", 0.0), values.get(f"f_hi_{band}", 0.0)
    if low > 0 and high > 0:
        frequency = low + (high - low) * fine / 255
    else:
        frequency = values["f0"] / (1 + values["cstep"] * band) * (1 - values["kfine"] * fine)
    return frequency * (1 + values["offset"])


# read back what the deck recorded
def read_state(data):
    """The logic's state code at every time point (0 RESET ... 6 FAIL)."""
    return np.rint(np.asarray(data["state"])).astype(int)


def read_lock(data):
    return np.asarray(data["lock"]) > 0.5


def read_integrator(data):
    """The integrator I in fine LSBs, 8.8 fixed point read as a real number."""
    return np.asarray(data["integrator"], dtype=float)


def read_fine(data):
    return np.rint(np.asarray(data["fine"])).astype(int)


# build of the co-simulated logic and the oscillator model
def _ngspice_sources():
    """The folder that holds vlnggen's C++ shim and its headers."""
    ngspice = shutil.which("ngspice")
    candidates = [Path(ngspice).resolve().parents[1] / "share/ngspice/scripts/src"] if ngspice else []
    candidates += [Path("/usr/local/share/ngspice/scripts/src"), Path("/usr/share/ngspice/scripts/src")]
    for folder in candidates:
        if (folder / "verilator_shim.cpp").is_file():
            return folder
    raise FileNotFoundError("vlnggen's verilator_shim.cpp was not found beside ngspice")


def build_cosim(top, sources, folder, arguments=()):
    """Build TOP.so for d_cosim from SystemVerilog sources with `ngspice vlnggen`, in folder, with
    Verilator's arguments before the sources."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # The stock shim reads output bits with a 32-bit shift (1 << i), so bits 32 to 39 of a
    # 40-bit vector come back as bits 0 to 7. vlnggen takes the first shim on its sourcepath,
    # so a copy with a 64-bit shift is put ahead of the stock one, in a temporary folder
    # outside the project.
    shim = Path(tempfile.mkdtemp(prefix="hasten-shim-")) / "src"
    shutil.copytree(_ngspice_sources(), shim)
    source = shim / "verilator_shim.cpp"
    text, count = re.subn(r"\(1 << ", "(1ULL << ", source.read_text())
    if count == 0:
        raise RuntimeError(f"{source}: no 32-bit shift to widen, vlnggen's shim has changed")
    source.write_text(text)
    (folder / ".spiceinit").write_text(f"setcs sourcepath = ( {shim} $sourcepath )\n")

    # vlnggen names its output after the first .v file, so with .sv sources it writes ".so"
    for stale in (folder / "_obj_dir", folder / ".so"):
        if stale.is_dir():
            shutil.rmtree(stale)
        elif stale.exists():
            stale.unlink()
    command = ["ngspice", "vlnggen", "--", "-Wno-fatal", *arguments, "--top-module", top, *map(str, sources)]
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    log = folder / f"{top}.vlnggen.log"
    with open(log, "w") as handle:
        try:
            subprocess.run(command, cwd=folder, env=environment, stdout=handle, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL, check=False)
        finally:
            shutil.rmtree(shim.parent, ignore_errors=True)
    if not (folder / ".so").is_file():
        raise RuntimeError(f"vlnggen built no library, see {log}")
    library = folder / f"{top}.so"
    (folder / ".so").replace(library)
    return library


def build(folder=BUILD, rtl=ROOT / "rtl"):
    """Build the co-simulated logic and the oscillator model that the decks load."""
    folder = Path(folder).resolve()
    wrapper = Path(rtl) / "hasten_ctrl_cosim.sv"
    sources = [wrapper] + sorted(path for path in Path(rtl).glob("*.sv") if path != wrapper)
    library = build_cosim("hasten_ctrl_cosim", sources, folder)
    osdi = folder / DCO_OSDI.name
    log = folder / "openvaf.log"
    with open(log, "w") as handle:
        done = subprocess.run(["openvaf", str(ROOT / "model" / "dco_behavioural.va"), "-o", str(osdi)],
                              stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT, check=False)
    if done.returncode != 0 or not osdi.is_file():
        raise RuntimeError(f"OpenVAF did not compile the DCO model, see {log}")
    return library, osdi


LOCKED_WRAPPER = ROOT / "benches" / "hasten_ctrl_cosim_locked.sv"


def ctrl_value(n, preset=True, settle_cycles=32):
    """CTRL as the loop deck writes it: enable, preset, the divider setting and the settle count."""
    return 1 | (int(preset) << 1) | (DIVIDER_SELECT[n] << 2) | (settle_cycles // SETTLE_UNIT << 8)


def build_locked(folder, band, fine, n, rtl=ROOT / "rtl"):
    """Build the logic that reaches LOCK from the preset codes on the deck's fast clocks and then runs
    on its reference and fmon; the codes and N are fixed when it is built."""
    if not (0 <= band <= 31 and 0 <= fine <= 255 and n in DIVIDER_SELECT):
        raise DeckError(f"no locked logic for band {band}, fine {fine}, N = {n}")
    sources = [LOCKED_WRAPPER] + [path for path in sorted(Path(rtl).glob("*.sv")) if path.name != "hasten_ctrl_cosim.sv"]
    arguments = [f"-GCODES={band | fine << 5}", f"-GCTRL={ctrl_value(n)}"]
    return build_cosim("hasten_ctrl_cosim_locked", sources, folder, arguments)


if __name__ == "__main__":
    if sys.argv[1:2] != ["build"] or len(sys.argv) > 3:
        sys.exit("usage: loopdeck.py build [FOLDER]")
    for built in build(*sys.argv[2:3]):
        print(built)
