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

# A plate that a band change turns off needs about 60 ns at ss to settle within 0.1 LSB. So each
# fine end first holds band 0, with every plate off, for SETTLE, and each band then runs from that
# run's last time point (uic) with its own code from t = 0. The plates that the band turns on settle
# through their switches in tens of ps and the others start settled.
SETTLE = 60e-9
# A setting is read over WINDOW_PERIODS after START_PERIODS, in periods of a slow estimate that lies
# under every corner's bands at both fine ends (ss band 0 at code 255 runs at about 830 MHz). The
# post script needs two whole periods in its window.
SLOW_HZ = 780e6
BAND_STEP = 0.095
START_PERIODS = 1.0
WINDOW_PERIODS = 2.6
TAIL = 0.2e-9
# a fiftieth of the fastest period at ff in each group of bands
STEPS = ((range(0, 8), 12e-12), (range(8, 18), 18e-12), (range(18, 32), 26e-12))
CODE_EDGE = 100e-12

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


def step(band):
    for bands, value in STEPS:
        if band in bands:
            return value
    raise BenchError(f"no band {band}")


def slow_period(band):
    return (1 + BAND_STEP * band) / SLOW_HZ


def window(band):
    """Start and end of the measuring window and the end of one band's run."""
    start = START_PERIODS * slow_period(band)
    end = start + WINDOW_PERIODS * slow_period(band)
    return start, end, end + TAIL


def code_alters(band, fine, vdd, marker=None):
    """alter commands that hold a band and fine code from t = 0, and the window marker."""
    lines = [f"alter @vband{bit}[pwl] = [ 0 {vdd if band >> bit & 1 else 0.0:g} ]" for bit in range(5)]
    lines.append(f"alter @vfine[pwl] = [ 0 {vdd if fine else 0.0:g} ]")
    if marker is None:
        lines.append("alter @vwindow[pwl] = [ 0 0 ]")
    else:
        start, end = marker
        lines.append(f"alter @vwindow[pwl] = [ 0 0 {start - CODE_EDGE / 2:.6g} 0 {start + CODE_EDGE / 2:.6g} 1 "
                     f"{end - CODE_EDGE / 2:.6g} 1 {end + CODE_EDGE / 2:.6g} 0 ]")
    return lines


def deck(env, initial, control):
    circuit = open(CIRCUIT).read().replace("$ROOT", ROOT)
    lines = [circuit.split("\n", 1)[0], f".include {env['header']}", f".include {env['netlist']}",
             circuit.split("\n", 1)[1].rstrip("\n"), *initial, ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=12", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def snapshot_deck(env, fine, raw):
    """Band 0 at a fine end for SETTLE, keeping its last time points in raw."""
    control = code_alters(0, fine, env["vdd"])
    control += [f"tran {step(0):.4g} {SETTLE:.6g} {SETTLE - 4 * step(0):.6g} {step(0):.4g}", f"write {raw}"]
    return deck(env, [f".ic v({node})={value:g}" for node, value in start_voltages(env).items()], control)


def bands_deck(env, fine, snapshot, waves):
    """Every band at a fine end, each in its own run from the snapshot."""
    control = []
    for band, wave in zip(range(dco_post.BANDS), waves):
        start, end, stop = window(band)
        control += [f"* band {band}", *code_alters(band, fine, env["vdd"], (start, end)),
                    f"tran {step(band):.4g} {stop:.6g} 0 {step(band):.4g} uic", f"wrdata {wave} {COLUMNS}",
                    "destroy all"]
    initial = ["* every node from the end of the band 0 run"]
    initial += [f".ic v({node})={value:.9g}" for node, value in sorted(snapshot.items())]
    return deck(env, initial, control)


def run(env, name, text):
    path = os.path.join(env["folder"], f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    spicerun.run(path, os.path.join(env["folder"], f"{name}.log"), timeout_s=1800)


def main():
    env = environment()
    folder = env["folder"]
    for name in os.listdir(folder):
        if name.startswith("dco_wave"):
            os.remove(os.path.join(folder, name))
    for fine in dco_post.FINE_CODES:
        raw = os.path.join(folder, f"dco_settle_{fine}.raw")
        run(env, f"dco_settle_{fine}", snapshot_deck(env, fine, raw))
        snapshot = spicerun.read_last_point(raw)
        os.remove(raw)
        if any(node not in snapshot for node in start_voltages(env)):
            raise BenchError(f"the band 0 run at code {fine} left no voltage of the ring or the bank's plates")
        waves = [os.path.join(folder, f"dco_wave_{fine}_{band:02d}.txt") for band in range(dco_post.BANDS)]
        run(env, f"dco_bands_{fine}", bands_deck(env, fine, snapshot, waves))
        for band, wave in enumerate(waves):
            spicerun.check_span(measure.read_wrdata(wave), window(band)[2], wave)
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
