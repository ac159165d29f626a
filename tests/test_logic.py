"""Logic tests of hasten_ctrl; `python3 tests/test_logic.py bench|reset` prints the sign-off figures."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL_FILES = [
    ROOT / "rtl" / name
    for name in (
        "hasten_reset_sync.sv",
        "hasten_sign_runs.sv",
        "hasten_dlf.sv",
        "hasten_lock_detect.sv",
        "hasten_lock_count.sv",
        "hasten_band_search.sv",
        "hasten_monitor.sv",
        "hasten_mon_count.sv",
        "hasten_seq.sv",
        "hasten_regs.sv",
        "hasten_ctrl.sv",
    )
]
LOGIC = ROOT / "tests" / "logic"
LOOP_FILES = [LOGIC / "loop_model.sv", LOGIC / "loop_tb.sv"]
RESET_FILES = [LOGIC / "reset_tb.sv"]

# every case of the loop testbench, named after the design-review finding it covers where there is one
CASES = [
    "r1_cold_start",
    "r1_gear_rule",
    "r1_capture_range",
    "r2_track_gains",
    "r3_bracketing",
    "r3_tie_sweep",
    "r4_false_point",
    "r4_true_lock",
    "r4_half_lsb",
    "r4_loss",
    "r5_relock_rule",
    "r5_relock_loop",
    "r5_relock_clamp",
    "preset_path",
    "fail_rail",
    "fail_out_of_range",
    "restart_nsel",
    "r11_preset_lock",
    "r11_acquire_timeout",
    "r12_settle_count",
    "r15_lock_count",
    "r15_band_off",
    "r16_recentre",
    "r16_relock_outer_band",
    "r18_track_drift",
    "band_search",
    "s1_stuck_fine",
    "s2_ref_stop",
    "s3_relock_held_ends",
    "r17_ref_gap",
    "r15_ref_search",
    "illegal_writes",
    "ones_stats",
    "r19_recentre_bound",
    "r20_ref_gap_lock",
    "r21_window_run",
    "r22_dropout_track",
    "r22_dropout_track_entry",
    "r33_dropout_acquire",
    "r32_relock_held_near_ends",
    "r37_relock_rule",
    "r37_step_relock",
    "r37_step_large",
    "r23_fmon_stop",
    "r24_monitor_verdict",
    "gain_trk_refused",
    "nsel_at_restart",
]
# failing cases kept in the bench, by name, with the reason they fail
EXPECTED_MISSES = {}
SIM_TIMEOUT = 300


class FigureError(Exception):
    """A figure line is missing or garbled in a testbench's output."""


def figure(text, name):
    """Value of the `name = number` line in a testbench's output."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FigureError(f"{name}: {len(found)} lines")
    try:
        return float(found[0])
    except ValueError as error:
        raise FigureError(f"{name}: {found[0]!r}") from error


def simulator():
    """Verilator unless HASTEN_LOGIC_SIM says otherwise or it is missing."""
    wanted = os.environ.get("HASTEN_LOGIC_SIM", "verilator")
    if wanted == "verilator" and shutil.which("verilator"):
        return "verilator"
    if shutil.which("iverilog") and shutil.which("vvp"):
        return "icarus"
    return None


def run(command, cwd=None):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=SIM_TIMEOUT)
    return result.returncode, result.stdout + result.stderr


def build_loop(folder):
    """Build the loop testbench in folder; returns the command that runs it."""
    folder = Path(folder)
    sources = [str(path) for path in RTL_FILES + LOOP_FILES]
    if simulator() == "verilator":
        code, text = run(
            ["verilator", "--binary", "--timing", "-j", "2", "--timescale", "1ns/1ps", "-Wno-fatal",
             "--top-module", "loop_tb", "-Mdir", str(folder / "obj")] + sources
        )
        if code != 0:
            raise RuntimeError(text)
        return [str(folder / "obj" / "Vloop_tb")]
    image = folder / "loop_tb.vvp"
    code, text = run(["iverilog", "-g2012", "-s", "loop_tb", "-o", str(image)] + sources)
    if code != 0:
        raise RuntimeError(text)
    return ["vvp", "-n", str(image)]


def run_reset(folder):
    """Build and run the reset testbench in Icarus; returns its output."""
    image = Path(folder) / "reset_tb.vvp"
    code, text = run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image)]
                     + [str(path) for path in RTL_FILES + RESET_FILES])
    if code != 0:
        raise RuntimeError(text)
    code, text = run(["vvp", "-n", str(image)])
    if code != 0:
        raise RuntimeError(text)
    return text


@pytest.fixture(scope="session")
def loop_bench(tmp_path_factory):
    if simulator() is None:
        pytest.fail("neither Verilator nor Icarus is installed")
    command = build_loop(tmp_path_factory.mktemp("loop_tb"))

    def run_case(case):
        code, text = run(command + [f"+case={case}"])
        assert code == 0, text
        return text

    return run_case


@pytest.mark.parametrize(
    "case",
    [
        pytest.param(case, marks=pytest.mark.xfail(reason=EXPECTED_MISSES[case], strict=False))
        if case in EXPECTED_MISSES else case
        for case in CASES
    ],
)
def test_loop_case(loop_bench, case):
    text = loop_bench(case)
    print(text)
    assert re.search(rf"^PASS {case}$", text, re.MULTILINE), text
    assert not re.search(r"^FAIL ", text, re.MULTILINE), text
    assert figure(text, "cases") == 1 and figure(text, "failures") == 0
    assert lock_glitches(text) == 0


def test_r3_tie_figure(loop_bench):
    text = loop_bench("r3_tie_sweep")
    positions = re.findall(r"^r3 sweep: .* target ", text, re.MULTILINE)
    assert len(positions) >= 20
    worst = figure(text, "tie_pp_worst_ps")
    print(f"worst noiseless TIE {worst} ps")
    assert 0.0 < worst <= 50.0


def test_preset_lock_figure(loop_bench):
    text = loop_bench("r11_preset_lock")
    runs = re.findall(r"^r11 preset lock: .* ps per LSB, preset .*:((?: -?\d+)+)$", text, re.MULTILINE)
    cycles = [int(value) for line in runs for value in line.split()]
    assert len(cycles) >= 48
    worst = figure(text, "preset_lock_worst_cycles")
    print(f"worst lock from preset codes {worst} cycles")
    assert worst == max(cycles)
    assert 0 < worst <= 200


def test_step_relock_figures(loop_bench):
    counts = []
    for case, runs in (("r37_step_relock", 3 * 2 * 24), ("r37_step_large", 3 * 2)):
        text = loop_bench(case)
        worst, searches, count = step_figures(text)
        print(f"{case}: {count} steps, worst relock {worst} cycles, {searches} band searches")
        assert count == runs
        assert 0 < worst <= 1000 and searches == 0
        counts.append(count)
    assert counts == [144, 6]


def test_step_figures_checked():
    line = "r37 step relock: 6.80 ps per LSB, target up by 1 to 24 LSB, cycles from the loss to LOCK (s after a band search):"
    large = "r37 step large: 5.00 ps per LSB, target up and down by 48.0 LSB (1.2 %), cycles from the loss to LOCK (s after a band search):"
    figures = "step_relock_worst_cycles = {}\nstep_band_searches = {}\n"
    summary = "r37 step relock: 6.80 ps per LSB, worst 127 cycles, 0 band searches\n"
    assert step_figures(f"{line} 0 82 127\n{summary}{large} 162 129\n" + figures.format(162, 0)) == (162, 0, 5)
    assert step_figures(f"{large} 129 162\n{line} 127 82 0\n" + figures.format(162, 0)) == (162, 0, 5)
    assert step_figures(f"{line} 90 3101s 80\n" + figures.format(3101, 1)) == (3101, 1, 3)
    assert step_figures(f"{line} 90 3101s 80s\n" + figures.format(3101, 3)) == (3101, 3, 3)
    assert step_figures(f"{line} 90 -1s\n" + figures.format(4000, 1)) == (4000, 1, 2)
    with pytest.raises(FigureError):
        step_figures(f"{line} 0 82 127\n" + figures.format(82, 0))
    with pytest.raises(FigureError):
        step_figures(f"{line} 90 3101s\n" + figures.format(3101, 0))
    with pytest.raises(FigureError):
        step_figures(f"{line} 90 3101\n" + figures.format(3101, 1))
    with pytest.raises(FigureError):
        step_figures(f"{line} 90 -1\n" + figures.format(90, 0))
    with pytest.raises(FigureError):
        step_figures(f"{line} 90 x12\n" + figures.format(90, 0))
    with pytest.raises(FigureError):
        step_figures(f"{line}\n" + figures.format(0, 0))
    with pytest.raises(FigureError):
        step_figures(figures.format(0, 0))
    with pytest.raises(FigureError):
        step_figures(f"{line} 90 80\nstep_relock_worst_cycles = 90\n")


def test_ones_limit_between_lock_and_false_point(loop_bench):
    text = loop_bench("ones_stats")
    positions = re.findall(r"^ones stats: noise .* target ", text, re.MULTILINE)
    assert len(positions) >= 3 * 2 * 16
    true_lock = figure(text, "ones_chain_worst")
    false_point = figure(text, "ones_chain_false_point_window")
    limit = figure(text, "lock_ones_limit")
    print(f"runs of one in a row: true lock {true_lock}, limit {limit}, false point {false_point} a window")
    assert true_lock >= 1 and false_point == 30
    assert true_lock + 3 <= limit <= false_point - 3


def test_bench_counts_every_case(loop_bench):
    text = loop_bench("all")
    assert figure(text, "cases") == len(CASES)
    assert figure(text, "failures") == len(re.findall(r"^FAIL ", text, re.MULTILINE))
    assert figure(text, "cal_fail_cases") >= 1
    assert lock_glitches(text) == figure(text, "lock_glitches")


def test_lock_glitches_counted():
    short = "lock glitch: lock fell 3 cycles after it rose, cycle 100\n"
    unseen = "lock glitch: lock fell with the sequencer staying in LOCK, cycle 900\n"
    assert lock_glitches("PASS a\nlock_glitches = 0\n") == 0
    assert lock_glitches(short + "PASS a\n" + unseen + "lock_glitches = 2\n") == 2
    assert lock_glitches(unseen + short + short + "lock_glitches = 3\n") == 3
    with pytest.raises(FigureError):
        lock_glitches(short + "lock_glitches = 0\n")
    with pytest.raises(FigureError):
        lock_glitches("lock_glitches = 1\n")
    with pytest.raises(FigureError):
        lock_glitches(short)
    with pytest.raises(FigureError):
        lock_glitches("lock_glitches = none\n")
    with pytest.raises(FigureError):
        lock_glitches("lock glitch: garbled\nlock_glitches = 1\n")


def test_listed_misses_split(monkeypatch):
    monkeypatch.setitem(EXPECTED_MISSES, "listed_case", "why")
    text = "FAIL listed_case: why\nFAIL other: why\nPASS third\nfailures = 2\n"
    out = split_listed_misses(text)
    assert figure(out, "failures") == 1 and figure(out, "listed_misses") == 1
    out = split_listed_misses("FAIL other: why\nFAIL listed_case: why\nfailures = 2\n")
    assert figure(out, "failures") == 1 and figure(out, "listed_misses") == 1
    assert figure(split_listed_misses("PASS a\nfailures = 0\n"), "listed_misses") == 0
    with pytest.raises(FigureError):
        split_listed_misses("FAIL other: why\nfailures = 0\n")
    with pytest.raises(FigureError):
        split_listed_misses("FAIL other: why\n")


def test_figure_parser_rejects_bad_input():
    assert figure("cases = 3\n", "cases") == 3
    with pytest.raises(FigureError):
        figure("", "cases")
    with pytest.raises(FigureError):
        figure("cases = three\n", "cases")
    with pytest.raises(FigureError):
        figure("cases = 3\ncases = 4\n", "cases")


def test_reset_outputs_known(tmp_path):
    text = run_reset(tmp_path)
    print(text)
    found = re.search(r"^PASS reset: (\d+) checks of (\d+) output bits$", text, re.MULTILINE)
    assert found, text
    assert int(found.group(1)) >= 11 and int(found.group(2)) == 148
    assert figure(text, "unknown_outputs") == 0


def test_lint():
    code, text = run(["verilator", "--lint-only", "-Wall", "--top-module", "hasten_ctrl"]
                     + [str(path) for path in RTL_FILES])
    assert code == 0, text
    assert "%Warning" not in text, text


def test_synthesis(tmp_path):
    script = tmp_path / "synth.ys"
    script.write_text(
        "read_slang " + " ".join(str(path) for path in RTL_FILES) + "\n"
        "synth -top hasten_ctrl\n"
        "stat\n"
    )
    # Yosys's abc hangs with TERM unset and a long TMPDIR, as in CI, so it gets a short one
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "synth.log"), str(script)],
                            capture_output=True, text=True, timeout=SIM_TIMEOUT, env=environment,
                            cwd=tmp_path)
    log = (tmp_path / "synth.log").read_text()
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ERROR" not in log


def lock_glitches(text):
    """The lock checker's count, which must agree with its lines, one a glitch."""
    lines = re.findall(r"^lock glitch: (.*)$", text, re.MULTILINE)
    if any(not re.fullmatch(r"lock .+, cycle \d+", line) for line in lines):
        raise FigureError("a lock glitch line is garbled")
    count = figure(text, "lock_glitches")
    if count != len(lines):
        raise FigureError(f"lock_glitches = {count} against {len(lines)} lines")
    return int(count)


def step_figures(text):
    """Worst relock and band searches of the frequency-step lines, which must agree with the bench's figures.

    Each value is the cycles from the loss to LOCK of one step, with s after a band search and -1
    where LOCK never came back. Returns the two figures and the number of steps."""
    lines = re.findall(r"^r37 step (?:relock|large): [^:\n]*:(.*)$", text, re.MULTILINE)
    values = []
    for line in lines:
        items = line.split()
        if not items:
            raise FigureError("a frequency-step line holds no values")
        for item in items:
            found = re.fullmatch(r"(-?\d+)(s?)", item)
            if not found:
                raise FigureError(f"frequency-step value {item!r}")
            values.append((int(found.group(1)), found.group(2) == "s"))
    if not values:
        raise FigureError("no frequency-step lines")
    worst = figure(text, "step_relock_worst_cycles")
    searches = figure(text, "step_band_searches")
    cycles = [value for value, _ in values]
    searched = sum(marked for _, marked in values)
    if min(cycles) < 0 and worst <= max(cycles):
        raise FigureError(f"step_relock_worst_cycles = {worst} with a step that never relocked")
    if min(cycles) >= 0 and worst != max(cycles):
        raise FigureError(f"step_relock_worst_cycles = {worst} against {max(cycles)} in the lines")
    if searches < searched or (searches > 0) != (searched > 0):
        raise FigureError(f"step_band_searches = {searches} against {searched} steps marked")
    return int(worst), int(searches), len(values)


def split_listed_misses(text):
    """Count the failed cases that are not listed misses; the listed ones are printed apart."""
    failed = re.findall(r"^FAIL (\w+):", text, re.MULTILINE)
    if figure(text, "failures") != len(failed):
        raise FigureError("the failures line disagrees with the FAIL lines")
    listed = [case for case in failed if case in EXPECTED_MISSES]
    text = re.sub(r"^failures = \d+\n", "", text, flags=re.MULTILINE)
    notes = "".join(f"listed miss {case}: {EXPECTED_MISSES[case]}\n" for case in listed)
    return text + notes + f"failures = {len(failed) - len(listed)}\nlisted_misses = {len(listed)}\n"


def main(argv):
    if len(argv) != 2 or argv[1] not in ("bench", "reset"):
        print("usage: test_logic.py bench|reset", file=sys.stderr)
        return 2
    with tempfile.TemporaryDirectory(prefix="hasten_logic_") as folder:
        if argv[1] == "bench":
            if simulator() is None:
                print("neither Verilator nor Icarus is installed", file=sys.stderr)
                return 1
            code, text = run(build_loop(folder) + ["+case=all"])
            text = split_listed_misses(text)
            try:
                lock_glitches(text)
            except FigureError as error:
                # a count that disagrees with its lines is no figure
                text = re.sub(r"^lock_glitches = .*\n", "", text, flags=re.MULTILINE)
                text += f"lock_glitches unparsed: {error}\n"
                code = code or 1
            try:
                step_figures(text)
            except FigureError as error:
                text = re.sub(r"^step_(relock_worst_cycles|band_searches) = .*\n", "", text, flags=re.MULTILINE)
                text += f"step figures unparsed: {error}\n"
                code = code or 1
        else:
            code, text = 0, run_reset(folder)
    sys.stdout.write(text)
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv))
