import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bbpd_mismatch_post as post  # noqa: E402
from bbpd_mismatch_post import ReadingError  # noqa: E402

SCRIPT = ROOT / "benches" / "bbpd_mismatch_post.py"


def pattern(offset, window, step=0.5, span=5.0, centre=None):
    """Fine readings every step over span either way of centre, undecided within window/2 of offset."""
    centre = offset if centre is None else centre
    count = int(round(span / step))
    found = []
    for index in range(-count, count + 1):
        skew = centre + index * step
        if abs(skew - offset) < window / 2:
            state = "undecided"
        else:
            state = "early" if skew < offset else "late"
        found.append((skew, state))
    return found


def coarse(offset, step=5.0, span=50.0):
    count = int(round(span / step))
    return [(index * step, "early" if index * step < offset else "late") for index in range(-count, count + 1)]


def log(passes):
    lines = ["drive skew 5.02E-12 s"]
    for number, found in passes:
        lines += [f"reading {skew:g} {state}" for skew, state in found]
        lines.append(f"pass {number} flipped near 1E-12 s")
    return "\n".join(lines) + "\n"


def run_script(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


# known answers
def test_known_offset_and_window():
    # undecided from 2.25 to 5.75 ps: clean early up to 1.75, clean late from 6.25
    offset, window = post.decision(pattern(4.0, 4.0, centre=3.75))
    assert offset == pytest.approx(4.0, abs=1e-9)
    assert window == pytest.approx(4.5, abs=1e-9)


def test_negative_offset_keeps_its_sign():
    offset, window = post.decision(pattern(-3.0, 1.0, centre=-3.25))
    assert offset == pytest.approx(-3.0, abs=1e-9)
    assert window == pytest.approx(1.5, abs=1e-9)


def test_clean_detector_reads_one_step():
    offset, window = post.decision(pattern(-1.2, 0.0, centre=-1.0))
    assert offset == pytest.approx(-1.25, abs=1e-9)
    assert window == pytest.approx(0.5, abs=1e-9)


def test_window_is_taken_about_the_decision_point_not_zero():
    # an offset of 20 ps with a clean edge must not read as a 20 ps window
    offset, window = post.decision(pattern(20.2, 0.0, centre=20.0))
    assert offset == pytest.approx(20.25, abs=1e-9)
    assert window == pytest.approx(0.5, abs=1e-9)


def test_wrong_sign_inside_widens_the_window():
    found = pattern(0.1, 0.0, centre=0.0)
    found = [(skew, "early" if skew == 2.0 else state) for skew, state in found]
    offset, window = post.decision(found)
    # clean early up to 0.0, clean late from 2.5
    assert offset == pytest.approx(1.25, abs=1e-9)
    assert window == pytest.approx(2.5, abs=1e-9)


def test_skew_read_both_ways_lies_inside_the_window():
    found = [(-1.0, "early"), (-0.5, "early"), (0.0, "early"), (0.0, "late"), (0.5, "late"), (1.0, "late")]
    assert post.decision(found) == pytest.approx((0.0, 1.0))
    assert post.decision(list(reversed(found))) == pytest.approx((0.0, 1.0))


def test_order_of_readings_does_not_matter():
    found = pattern(2.0, 3.0, centre=2.25)
    assert post.decision(found) == pytest.approx(post.decision(list(reversed(found))))


# failures
def test_unresolved_window_fails():
    with pytest.raises(ReadingError, match="not resolved"):
        post.decision(pattern(0.0, 0.0, step=2.0))


def test_no_early_reading_fails():
    found = [(skew, "late") for skew in (-1.0, 0.0, 1.0)]
    with pytest.raises(ReadingError):
        post.decision(found)


def test_lowest_skew_not_early_fails():
    found = [(-1.0, "undecided"), (-0.5, "early"), (0.0, "late"), (0.5, "late")]
    with pytest.raises(ReadingError, match="does not read early"):
        post.decision(found)


def test_highest_skew_not_late_fails():
    found = [(-0.5, "early"), (0.0, "late"), (0.5, "late"), (1.0, "early")]
    with pytest.raises(ReadingError, match="does not read late"):
        post.decision(found)


def test_coarse_readings_count_only_beyond_the_fine_span():
    # the coarse pass read 5 ps as undecided, inside the fine span, where the fine pass is clean
    coarse_readings = coarse(4.2) + [(5.0, "undecided")]
    coarse_readings = [reading for reading in coarse_readings if reading != (5.0, "late")]
    found = post.combined({1: coarse_readings, 2: pattern(4.2, 0.0, centre=4.0)})
    assert post.decision(found) == pytest.approx((4.25, 0.5))


def test_coarse_wrong_sign_beyond_the_fine_span_fails():
    coarse_readings = [(skew, "early" if skew == 30.0 else state) for skew, state in coarse(0.2)]
    found = post.combined({1: coarse_readings, 2: pattern(0.2, 0.0, centre=0.0)})
    with pytest.raises(ReadingError):
        post.decision(found)


# the script
def test_script_prints_figures(tmp_path):
    result = run_script(tmp_path, log([(1, coarse(-2.7)), (2, pattern(-2.7, 2.0, centre=-2.5))]))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["offset_ps"] == pytest.approx(-2.75, abs=1e-3)
    assert values["window_ps"] == pytest.approx(2.5, abs=1e-3)


def test_script_fails_without_the_fine_pass(tmp_path):
    result = run_script(tmp_path, log([(1, coarse(0.2))]))
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_garbled_reading(tmp_path):
    text = log([(1, coarse(0.2)), (2, pattern(0.2, 0.0, centre=0.0))]).replace("reading 0.5 late", "reading 0.5 lat")
    result = run_script(tmp_path, text)
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_script_fails_on_nan_skew(tmp_path):
    text = log([(1, coarse(0.2)), (2, pattern(0.2, 0.0, centre=0.0))]).replace("reading 0.5 late", "reading nan late")
    result = run_script(tmp_path, text)
    assert result.returncode != 0


def test_script_fails_on_missing_log(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0


def test_script_fails_on_empty_log(tmp_path):
    result = run_script(tmp_path, "")
    assert result.returncode != 0
