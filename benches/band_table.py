"""Band and fine tables of the transistor analog top, with the band frequencies at fine 128
measured only where a bench needs them."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure
import spicerun
from measure import MeasureError

BANDS = 32
SNAPSHOT_FINE = 128
# period step between bands of the slow estimate, used where one band alone is known
BAND_STEP = 0.095

# Band table: the bands at fine 128 that a bench needs (BandTable), then five fine codes
# in the chosen band. A bottom plate that a band change turns off needs about 60 ns at ss to settle
# within 0.1 LSB, so no band follows another in one transient. A first run holds band 0, with every
# plate off, for TABLE_SETTLE, and its last time point starts each band's own transient (uic) with
# the band's code from t = 0. The plates that the band turns on settle through their switches in
# tens of ps, and the others start settled. Windows are counted in periods of a slow estimate that
# lies under every corner's bands at fine 128 (ss band 0 runs at about 870 MHz). The divider and the
# prescaler load the ring differently from one period to the next, in a pattern of up to eight, and
# a window of two periods can read 0.1 % off at tt, so every window counts a multiple of four
# periods. Each further fine code in a band waits TABLE_FINE_SETTLE, six of the fine DAC's time
# constants at ss (tail_rc).
FINE_POINTS = (0, 64, 128, 192, 255)
TABLE_STEP = 25e-12
TABLE_SETTLE = 60e-9
TABLE_SLOW_HZ = 850e6
TABLE_START_PERIODS = 1.0
TABLE_WINDOW_PERIODS = 5.0
TABLE_FINE_WINDOW_PERIODS = 6.0
TABLE_FINE_SETTLE = 8e-9
CODE_EDGE = 100e-12
# The runs of a table are shared among up to TABLE_JOBS decks that run at once, each an ngspice of
# one thread, with the same transients as one deck would run. It shortens the wall time where cores
# are free (the cold-start bench at ff, 12.8 against 8.2 minutes), and on a machine that other benches
# already fill it raises the CPU time of every run (doc/notes/ci-table-decks.md). A fine table is
# one run and stays one deck.
TABLE_JOBS = 4

# A small differential offset starts the ring at once from its symmetric operating point. The
# bank's bottom plates start at mid-supply, since from an unguided operating point a plate's tie can
# settle far above the rails, where the kit's res_xhigh_po model has a negative resistance.
# The extracted core is flat, so there a plate is xbank_ring0p_bot0 where the schematic has
# xbank_ring0p.bot0.
def ring_start(netlist, prefix="xana.xdco."):
    """Start voltages of the ring and the bank's plates, named as the netlist names the plates."""
    try:
        text = Path(netlist).read_text().lower()
    except OSError as error:
        raise BandTableError(f"the netlist that holds dco_core can't be read: {error}") from None
    if re.search(r"^\.subckt\s+cap_bank\s", text, re.M):
        separator = "."
    elif re.search(r"^\.subckt\s+dco_core\s", text, re.M) and "xbank_ring0p_bot0" in text:
        separator = "_"
    else:
        raise BandTableError(f"{netlist} holds neither the bank's schematic nor a flat dco_core with its plates")
    start = {f"{prefix}ring0p": 1.0, f"{prefix}ring0n": 0.8}
    start.update({f"{prefix}xbank_ring{stage}{side}{separator}bot{bit}": 0.9
                  for stage in range(4) for side in "pn" for bit in range(5)})
    return start

# levels above the leaf cells, included by the decks
LEVELS = ("hasten_analog",)


class BandTableError(Exception):
    """A band outside the bank, or a table that can't answer."""


# table decks
def slow_period(band):
    """A DCO period at band that no corner reaches at fine 128 or above."""
    return (1 + BAND_STEP * band) / TABLE_SLOW_HZ


def table_runs(settings):
    """The settings in runs of one band: (band, [(fine, window start, window end, periods counted in)], t_stop).

    A run of one code is read over TABLE_WINDOW_PERIODS and a run of several fine codes over
    TABLE_FINE_WINDOW_PERIODS, each in whole fours of periods. The first window follows
    TABLE_START_PERIODS, or TABLE_FINE_SETTLE where the fine code differs from the starting state's,
    and each further fine code TABLE_FINE_SETTLE.
    """
    runs = []
    for band, fine in settings:
        if not runs or runs[-1][0] != band:
            runs.append((band, []))
        runs[-1][1].append(fine)
    timed = []
    for band, fines in runs:
        periods, group = (TABLE_WINDOW_PERIODS, 4) if len(fines) == 1 else (TABLE_FINE_WINDOW_PERIODS, 4)
        window = periods * slow_period(band)
        t = TABLE_START_PERIODS * slow_period(band) if fines[0] == SNAPSHOT_FINE else TABLE_FINE_SETTLE
        slots = []
        for index, fine in enumerate(fines):
            if index:
                t += TABLE_FINE_SETTLE
            slots.append((fine, t, t + window, group))
            t += window
        timed.append((band, slots, t))
    return timed


def code_pwl(name, width, changes, vdd):
    """alter commands for PWL sources of a code bus that takes each (time, value) in turn."""
    lines = []
    for bit in range(width):
        points = []
        for index, (start, value) in enumerate(changes):
            level = vdd if (value >> bit) & 1 else 0.0
            if index == 0:
                points.append(f"0 {level:g}")
            elif level != previous:
                points.append(f"{start - CODE_EDGE / 2:.6g} {previous:g} {start + CODE_EDGE / 2:.6g} {level:g}")
            previous = level
        lines.append(f"alter @v{name}{bit}[pwl] = [ {' '.join(points)} ]")
    return lines


def table_top(env, initial):
    """The analog top with its loads and code sources, started from initial (.ic lines)."""
    vdd = env["vdd"]
    return [
        "hasten-lock band table",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *(f".include {env['root']}/circuits/{level}.spice" for level in LEVELS),
        "vdd vdd 0 {vdd}",
        "vlogic vlogic 0 {vdd}",
        f"ven bias_en 0 {vdd:g}",
        "vref refin 0 0",
        "* reference held low through its driver",
        "xref refin 0 0 vlogic vlogic ref sky130_fd_sc_hd__buf_2",
        "vn0 nsel0 0 0",
        f"vn1 nsel1 0 {vdd:g}",
        *(f"vband{bit} band{bit} 0 pwl(0 0)" for bit in range(5)),
        *(f"vfine{bit} fine{bit} 0 pwl(0 0)" for bit in range(8)),
        *initial,
        "xana vdd 0 ref bias_en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7"
        " nsel0 nsel1 sign fmon clk_out hasten_analog",
        "* 200 fF spine",
        "xspine clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85",
        "* sign and fmon into the logic's input buffers",
        "xsign sign 0 0 vlogic vlogic sign_b sky130_fd_sc_hd__buf_2",
        "xfmon fmon 0 0 vlogic vlogic fmon_b sky130_fd_sc_hd__buf_2",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]


def snapshot_deck(env, raw):
    """Band 0 at SNAPSHOT_FINE for TABLE_SETTLE, keeping only its last time points in raw."""
    vdd = env["vdd"]
    lines = table_top(env, ["* a small differential offset starts the ring at once, and the bank's plates start at mid-supply",
                            *(f".ic v({node})={value:g}" for node, value in ring_start(env["netlist"]).items())])
    lines += [*code_pwl("band", 5, [(0.0, 0)], vdd), *code_pwl("fine", 8, [(0.0, SNAPSHOT_FINE)], vdd),
              f"tran {TABLE_STEP:.4g} {TABLE_SETTLE:.6g} {TABLE_SETTLE - 4 * TABLE_STEP:.6g} {TABLE_STEP:.4g}",
              f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table_deck(env, settings, waves, snapshot):
    """One transient for each run of table_runs(settings) from the snapshot, writing waves[i]."""
    vdd = env["vdd"]
    runs = table_runs(settings)
    if len(runs) != len(waves):
        raise BandTableError(f"{len(runs)} runs of one band need as many waveform files, not {len(waves)}")
    lines = table_top(env, ["* every node from the end of the band 0 run"]
                      + [f".ic v({node})={value:.9g}" for node, value in sorted(snapshot.items())])
    for (band, slots, t_stop), wave in zip(runs, waves):
        changes = [(0.0, slots[0][0])] + [(start - TABLE_FINE_SETTLE, fine) for fine, start, _, _ in slots[1:]]
        lines += [f"* band {band}, fine {' '.join(str(slot[0]) for slot in slots)}",
                  *code_pwl("band", 5, [(0.0, band)], vdd), *code_pwl("fine", 8, changes, vdd),
                  f"tran {TABLE_STEP:.4g} {t_stop:.6g} 0 {TABLE_STEP:.4g} uic",
                  f"wrdata {wave} v(clk_out)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", runs


def paired_frequency(t, v, level, t0, t1, group=2):
    """Mean frequency in Hz from the rising crossings inside [t0, t1], over a multiple of group periods."""
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size <= group:
        raise MeasureError(f"no {group} whole periods between {t0:.4g} s and {t1:.4g} s")
    edges = edges[:(edges.size - 1) // group * group + 1]
    return (edges.size - 1) / (edges[-1] - edges[0])


# the settled band 0 state of each header, netlist and supply, kept while the process runs
_SNAPSHOTS = {}


def table_snapshot(env, tag):
    """Every node's voltage at the end of the band 0 run."""
    key = (env["header"], env["netlist"], env["vdd"], env["root"])
    if key not in _SNAPSHOTS:
        folder = env["folder"]
        raw = os.path.join(folder, f"{tag}_snapshot.raw")
        deck = os.path.join(folder, f"{tag}_snapshot.sp")
        with open(deck, "w") as handle:
            handle.write(snapshot_deck(env, raw))
        spicerun.run(deck, os.path.join(folder, f"{tag}_snapshot.log"), timeout_s=None)
        snapshot = spicerun.read_last_point(raw)
        os.remove(raw)
        if any(node.lower() not in snapshot for node in ring_start(env["netlist"])):
            raise BandTableError(f"{tag}: the band 0 run left no voltage of the ring or the bank's plates")
        _SNAPSHOTS[key] = snapshot
    return _SNAPSHOTS[key]


def table_parts(settings, jobs=TABLE_JOBS):
    """The settings split at run boundaries (see table_runs) into up to `jobs` parts of nearly equal
    simulated time, in their order: a list of setting lists."""
    if jobs < 1:
        raise BandTableError("a table needs at least one job")
    runs = table_runs(settings)
    if not runs:
        raise BandTableError("a table needs at least one setting")
    total = sum(t_stop for _, _, t_stop in runs)
    parts, elapsed = [[]], 0.0
    for band, slots, t_stop in runs:
        # a new part starts once the parts so far hold their share of the time
        if parts[-1] and len(parts) < jobs and elapsed >= total * len(parts) / jobs:
            parts.append([])
        parts[-1].extend((band, fine) for fine, _, _, _ in slots)
        elapsed += t_stop
    return parts


def table_frequencies(env, settings, tag, jobs=TABLE_JOBS):
    """Frequency in Hz of each (band, fine) setting, with the bank's plates settled. The runs go to
    up to `jobs` decks, {tag}_part0.sp and on, that run at once."""
    folder = env["folder"]
    snapshot = table_snapshot(env, tag)
    parts = table_parts(settings, jobs)

    def one_part(index):
        part = parts[index]
        runs = table_runs(part)
        first = sum(len(table_runs(earlier)) for earlier in parts[:index])
        waves = [os.path.join(folder, f"{tag}_{first + number}.txt") for number in range(len(runs))]
        for wave in waves:
            if os.path.exists(wave):
                os.remove(wave)
        deck = os.path.join(folder, f"{tag}_part{index}.sp")
        text, runs = table_deck(env, part, waves, snapshot)
        with open(deck, "w") as handle:
            handle.write(text)
        spicerun.run(deck, os.path.join(folder, f"{tag}_part{index}.log"), timeout_s=None)
        level = env["vdd"] / 2
        frequencies = []
        for wave, (band, slots, t_stop) in zip(waves, runs):
            data = measure.read_wrdata(wave)
            spicerun.check_span(data, t_stop, wave)
            for fine, start, end, group in slots:
                frequencies.append(paired_frequency(data["time"], data["v(clk_out)"], level, start, end, group))
        return frequencies

    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        results = list(pool.map(one_part, range(len(parts))))
    frequencies = [frequency for part in results for frequency in part]
    if len(frequencies) != len(settings):
        raise BandTableError(f"{tag}: {len(frequencies)} frequencies for {len(settings)} settings")
    return frequencies


class BandTable:
    """Measured bands of one corner, kept as they come in.

    Each call to measure runs the bands it lacks as one table (table_frequencies) under its own
    tag, table_bands0, table_bands1 and on. The bank's bands fall in frequency as the band code rises,
    so the band nearest a target is found by bisection on about five bands. Where the measured bands
    don't fall, the rest are measured and the nearest is taken from the whole table.
    """

    def __init__(self, env, tag="table_bands", frequencies=None):
        self.env = env
        self.tag = tag
        self.rounds = 0
        self.measured = {}
        self._frequencies = table_frequencies if frequencies is None else frequencies

    def measure(self, bands):
        """Frequency in Hz of each band, measuring the ones not yet measured."""
        bands = [int(band) for band in bands]
        outside = [band for band in bands if not 0 <= band < BANDS]
        if outside:
            raise BandTableError(f"band {outside[0]} lies outside the bank's {BANDS} bands")
        missing = sorted(set(bands) - set(self.measured))
        if missing:
            values = self._frequencies(self.env, [(band, SNAPSHOT_FINE) for band in missing],
                                       f"{self.tag}{self.rounds}")
            if len(values) != len(missing):
                raise BandTableError(f"{len(values)} frequencies for {len(missing)} bands")
            self.rounds += 1
            self.measured.update(zip(missing, (float(value) for value in values)))
        return [self.measured[band] for band in bands]

    def falling(self):
        """True when every measured band is slower than the measured bands below it."""
        values = [self.measured[band] for band in sorted(self.measured)]
        return all(later < earlier for earlier, later in zip(values, values[1:]))

    def nearest(self, targets):
        """The band nearest each target frequency, in log frequency, as the preset codes pick it.

        The searches for all targets run side by side, one band each a round."""
        targets = [float(target) for target in targets]
        if any(target <= 0 for target in targets):
            raise BandTableError("a target frequency must be positive")

        # first band below each target, by bisection over [0, BANDS]
        bounds = [(0, BANDS) for _ in targets]
        while any(low < high for low, high in bounds):
            self.measure(sorted({(low + high) // 2 for low, high in bounds if low < high}))
            for index, (low, high) in enumerate(bounds):
                if low < high:
                    middle = (low + high) // 2
                    slower = self.measured[middle] < targets[index]
                    bounds[index] = (low, middle) if slower else (middle + 1, high)

        if not self.falling():
            self.measure(range(BANDS))
            return [closest(self.measured, range(BANDS), target) for target in targets]
        return [closest(self.measured, [band for band in (low - 1, low) if 0 <= band < BANDS], target)
                for (low, _), target in zip(bounds, targets)]

    def missing(self, visited):
        """The visited bands not measured yet, in order."""
        return sorted(set(int(band) for band in visited) - set(self.measured))

    def full(self):
        """A frequency for every band: the measured ones, and between them a period interpolated in
        band code. A behavioural run reads an unmeasured row only while a band change sweeps its soft
        code across it, which takes a bridge edge."""
        if not self.measured:
            raise BandTableError("no band has been measured")
        known = sorted(self.measured)
        periods = {band: 1.0 / self.measured[band] for band in known}
        table = []
        for band in range(BANDS):
            if band in periods:
                table.append(self.measured[band])
                continue
            below = [other for other in known if other < band]
            above = [other for other in known if other > band]
            if below and above:
                first, second = below[-1], above[0]
                slope = (periods[second] - periods[first]) / (second - first)
                table.append(1.0 / (periods[first] + slope * (band - first)))
            else:
                # beyond the measured bands: the slow estimate's step from the nearest one, which
                # stays positive where the measured bands don't fall
                nearest = below[-1] if below else above[0]
                table.append(self.measured[nearest] * (1 + BAND_STEP * nearest) / (1 + BAND_STEP * band))
        return table

    def print_rows(self, corner):
        for band in sorted(self.measured):
            print(f"band_{band}_mhz = {self.measured[band] / 1e6:.6g}  (extracted core, band table at fine 128, {corner})")
        print(f"bands_measured = {len(self.measured)}  (of {BANDS}, in {self.rounds} tables)")


def neighbours(bands):
    """Band 0, which the bank holds in reset, and each band with the ones beside it."""
    return sorted({0} | {near for band in bands for near in (band - 1, band, band + 1) if 0 <= near < BANDS})


def closest(measured, bands, target):
    """The band among bands whose measured frequency lies nearest the target in log frequency."""
    bands = list(bands)
    if not bands:
        raise BandTableError("no band to choose from")
    return min(bands, key=lambda band: abs(math.log(measured[band] / target)))
