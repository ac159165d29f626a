#!/usr/bin/env python3
"""DCO bench: band table at both fine ends with the bank's plates settled, then range, band overlap and power."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import band_table  # noqa: E402
import dco_post  # noqa: E402
import fold  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SimulationError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUIT = os.path.join(ROOT, "benches", "dco.sp")

# A plate that a band change turns off needs about 60 ns at ss to settle within 0.1 LSB from
# ground. So each fine end first holds band 0, with every plate off, for SETTLE from the operating
# point, and each band then runs from that run's last time point (uic) with its own code from t = 0.
# The plates that the band turns on settle through their switches in tens of ps and the others start
# settled. They start the first run at 0.9 V, within about 70 mV of their mean, and at ss they are
# within 25 mV of it after 25 ns, by when band 0 has read its final frequency for 9 ns. Band 0 is read
# over that run's last RING_SPAN. Each fine end starts from its own operating point, since after a
# change of the fine code the DAC's bias bus takes more than 60 ns to settle.
SETTLE = 25e-9
RING_SPAN = 5e-9
# under a fiftieth of band 0's period at ff and code 0 (1482 MHz), the fastest setting
SETTLE_STEP = 12e-12

# Each band's run is set from two estimates of its frequency, which its reading is checked against.
# At code 0 they come from the last band measured before its group, with periods in the ratio
# 1 + k b, k being FAST_BAND_STEP for the fast estimate and SLOW_BAND_STEP for the slow one (at code 0
# k runs from 0.065 to 0.071 at ff and from 0.087 to 0.092 at ss). At code 255 the fast estimate is
# the same band at code 0, and the slow one scales that by the two fine ends' ratio at band 0, which
# grows with the band (0.87 to 0.95 at ff, 0.88 to 0.97 at ss). The shares cover the divider's pattern
# in the readings the estimates start from. The time step is a fiftieth of the fast estimate's
# period. A setting is read over WINDOW_PERIODS of the slow estimate after START_PERIODS, and the
# post script needs two whole periods in its window.
GROUPS = (range(1, 16), range(16, 32))
STEPS_PER_PERIOD = 50
FAST_BAND_STEP = 0.055
FAST_SHARE = 1.005
SLOW_BAND_STEP = 0.095
SLOW_SHARE = 0.97
START_PERIODS = 1.0
WINDOW_PERIODS = 2.6
# the run ends TAIL after the window, so that the marker falls inside it
TAIL = 100e-12

# A small differential offset starts the ring at once. The bank's 40 bottom plates start at
# mid-supply, since left to the operating point a plate's tie could settle far above the rails,
# where the kit's res_xhigh_po model has a negative resistance (doc/notes/xhigh-po-operating-point.md).
def start_voltages(env):
    return band_table.ring_start(env["netlist"], prefix="xdco.")
COLUMNS = ("v(outp) v(outn) v(vtune) v(band_in0) v(band_in1) v(band_in2) v(band_in3) v(band_in4) "
           "v(fine_in) v(window) i(vdco)")


class BenchError(Exception):
    """The bench can't give a figure."""


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    # the drawn core's parallel fingers folded: the same circuit, 11.2 against 18.2 CPU s on the core bench at tt
    try:
        netlist = fold.folded_netlist(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    except fold.FoldError as error:
        raise BenchError(str(error)) from None
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": netlist,
            "folder": os.environ["SIGNOFF_DIR"], "vdd": float(os.environ["SIGNOFF_VDD"])}


def estimate(band, reference, reference_hz):
    """Frequencies in Hz under and above band's, from a band measured at the same fine end."""
    for number in (band, reference):
        if not 0 <= number < dco_post.BANDS:
            raise BenchError(f"no band {number}")
    if not reference_hz > 0:
        raise BenchError(f"band {reference}'s frequency must be positive")
    slow = SLOW_SHARE * reference_hz * (1 + SLOW_BAND_STEP * reference) / (1 + SLOW_BAND_STEP * band)
    fast = FAST_SHARE * reference_hz * (1 + FAST_BAND_STEP * reference) / (1 + FAST_BAND_STEP * band)
    return slow, fast


def estimates(bands, fine, measured):
    """{band: (slow, fast)} in Hz for bands at a fine end, from the bands measured so far
    ({fine: {band: frequency}}, band 0 at least at this fine end)."""
    fast_end = dco_post.FINE_CODES[0]
    if 0 not in measured.get(fine, {}):
        raise BenchError(f"band 0 is not measured at code {fine}")
    if fine != fast_end:
        known = measured.get(fast_end, {})
        missing = [band for band in (0, *bands) if band not in known]
        if missing:
            raise BenchError(f"band {missing[0]} is not measured at code {fast_end}")
        ratio = measured[fine][0] / known[0]
        return {band: (SLOW_SHARE * known[band] * ratio, known[band]) for band in bands}
    below = [band for band in measured[fine] if band < min(bands)]
    if not below:
        raise BenchError(f"no band measured under band {min(bands)} at code {fine}")
    return {band: estimate(band, max(below), measured[fine][max(below)]) for band in bands}


def step(fast):
    return 1 / (STEPS_PER_PERIOD * fast)


def window(slow):
    """Start and end of the measuring window and the end of one band's run."""
    start = START_PERIODS / slow
    end = start + WINDOW_PERIODS / slow
    return start, end, end + TAIL


def code_alters(band, fine, vdd):
    """alter commands that hold a band and fine code from t = 0."""
    lines = [f"alter @vband{bit}[pwl] = [ 0 {vdd if band >> bit & 1 else 0.0:g} ]" for bit in range(5)]
    lines.append(f"alter @vfine[pwl] = [ 0 {vdd if fine else 0.0:g} ]")
    return lines


def window_marker(start, end):
    """The window marker, high from start to end, computed on the run's own time points. A source in
    the circuit would add four breakpoints to every run, each followed by a few short steps."""
    return f"let window = (time ge {start:.6g}) & (time le {end:.6g})"


def deck(env, initial, control):
    circuit = open(CIRCUIT).read().replace("$ROOT", ROOT)
    lines = [circuit.split("\n", 1)[0], f".include {env['header']}", f".include {env['netlist']}",
             circuit.split("\n", 1)[1].rstrip("\n"), *initial, ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=12", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def snapshot_deck(env, fine, raw, wave, time_step=SETTLE_STEP):
    """Band 0 at a fine end for SETTLE, keeping its last time points in raw and its reading over
    RING_SPAN in wave."""
    control = code_alters(0, fine, env["vdd"])
    control += [f"tran {time_step:.4g} {SETTLE:.6g} {SETTLE - RING_SPAN:.6g} {time_step:.4g}", f"write {raw}",
                window_marker(SETTLE - RING_SPAN + TAIL, SETTLE - TAIL), f"wrdata {wave} {COLUMNS}"]
    return deck(env, [f".ic v({node})={value:g}" for node, value in start_voltages(env).items()], control)


def bands_deck(env, fine, snapshot, waves, plan):
    """The bands of plan ({band: (slow, fast)}) at a fine end, each in its own run from the snapshot."""
    control = []
    for (band, (slow, fast)), wave in zip(sorted(plan.items()), waves):
        start, end, stop = window(slow)
        control += [f"* band {band}", *code_alters(band, fine, env["vdd"]),
                    f"tran {step(fast):.4g} {stop:.6g} 0 {step(fast):.4g} uic", window_marker(start, end),
                    f"wrdata {wave} {COLUMNS}", "destroy all"]
    initial = ["* every node from the end of the band 0 run"]
    initial += [f".ic v({node})={value:.9g}" for node, value in sorted(snapshot.items())]
    return deck(env, initial, control)


def band_frequency(wave, band, fine, vdd):
    """The frequency in Hz of the one setting of a band's waveform file."""
    found = dco_post.settings(wave, vdd)
    if [(setting[0], setting[1]) for setting in found] != [(band, fine)]:
        raise BenchError(f"{wave} holds {len(found)} settings, not band {band} at code {fine} alone")
    return found[0][2]


def check_estimate(band, fine, frequency, bounds):
    """A band must lie between the estimates its run was set for."""
    slow, fast = bounds
    if not slow <= frequency <= fast:
        raise BenchError(f"band {band} at code {fine} runs at {frequency / 1e6:.4g} MHz, outside the "
                         f"{slow / 1e6:.4g} to {fast / 1e6:.4g} MHz its run was set for")


def run(env, name, text):
    path = os.path.join(env["folder"], f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    spicerun.run(path, os.path.join(env["folder"], f"{name}.log"), timeout_s=None)


def main():
    env = environment()
    folder = env["folder"]
    for name in os.listdir(folder):
        if name.startswith("dco_wave"):
            os.remove(os.path.join(folder, name))
    fast_end = dco_post.FINE_CODES[0]
    measured = {}
    for fine in dco_post.FINE_CODES:
        raw = os.path.join(folder, f"dco_settle_{fine}.raw")
        wave = os.path.join(folder, f"dco_wave_{fine}_00.txt")
        # the slow end's band 0 at a fiftieth of the fast end's period
        time_step = step(measured[fast_end][0]) if measured else SETTLE_STEP
        run(env, f"dco_settle_{fine}", snapshot_deck(env, fine, raw, wave, time_step))
        snapshot = spicerun.read_last_point(raw)
        os.remove(raw)
        if any(node not in snapshot for node in start_voltages(env)):
            raise BenchError(f"the band 0 run at code {fine} left no voltage of the ring or the bank's plates")
        spicerun.check_span(measure.read_wrdata(wave), SETTLE, wave)
        measured[fine] = {0: band_frequency(wave, 0, fine, env["vdd"])}
        for group in GROUPS if fine == fast_end else (range(1, dco_post.BANDS),):
            plan = estimates(group, fine, measured)
            waves = [os.path.join(folder, f"dco_wave_{fine}_{band:02d}.txt") for band in group]
            run(env, f"dco_bands_{fine}_{group[0]:02d}", bands_deck(env, fine, snapshot, waves, plan))
            for band, wave in zip(group, waves):
                spicerun.check_span(measure.read_wrdata(wave), window(plan[band][0])[2], wave)
                measured[fine][band] = band_frequency(wave, band, fine, env["vdd"])
                check_estimate(band, fine, measured[fine][band], plan[band])
    values = dco_post.figures(dco_post.band_table(dco_post.wave_files(folder), env["vdd"]))
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_minutes = {spicerun.children_cpu_seconds() / 60:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, band_table.BandTableError, measure.MeasureError, SimulationError, OSError) as error:
        print(f"dco_bench: {error}", file=sys.stderr)
        sys.exit(1)
