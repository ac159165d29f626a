#!/usr/bin/env python3
"""bbpd mismatch bench: decision point and resolution window from the readings in run.log."""

import math
import os
import re
import sys

READING = re.compile(r"^reading\s+(\S+)\s+(early|late|undecided)\s*$")
PASS = re.compile(r"^pass\s+(\d+)\s+flipped near\s+(\S+)\s+s\s*$")
# the fine pass steps by 0.5 ps, and the pin skews land a few hundredths off their plan
RESOLUTION_PS = 0.6


class ReadingError(Exception):
    """The log does not hold a whole set of readings."""


def readings(lines):
    """(skew in ps, state) for each pass, in the order that the passes finished."""
    passes, current = {}, []
    for line in lines:
        text = line.strip()
        if text.startswith("reading"):
            match = READING.match(text)
            if not match:
                raise ReadingError(f"garbled reading: {text!r}")
            try:
                skew = float(match.group(1))
            except ValueError:
                raise ReadingError(f"garbled skew: {text!r}") from None
            if not math.isfinite(skew):
                raise ReadingError(f"skew is not finite: {text!r}")
            current.append((skew, match.group(2)))
        elif text.startswith("pass"):
            match = PASS.match(text)
            if not match:
                raise ReadingError(f"garbled pass line: {text!r}")
            passes[int(match.group(1))] = current
            current = []
    if current:
        raise ReadingError(f"{len(current)} readings after the last pass")
    return passes


def combined(passes):
    """The fine pass's readings, with the coarse pass's beyond their span.

    The coarse pass runs with a longer time step, so near the decision point only the fine pass
    counts."""
    if sorted(passes) != [1, 2]:
        raise ReadingError(f"passes finished: {sorted(passes)}, not 1 and 2")
    coarse, fine = passes[1], passes[2]
    if not coarse or not fine:
        raise ReadingError("a pass has no readings")
    low = min(skew for skew, _ in fine)
    high = max(skew for skew, _ in fine)
    return fine + [(skew, state) for skew, state in coarse if skew < low or skew > high]


def decision(found, resolution_ps=RESOLUTION_PS):
    """Decision point and window in ps.

    The window runs from the last skew below which every reading is early to the first skew above
    which every reading is late, so a wrong or undecided reading anywhere between widens it, and a
    skew read both ways lies inside it. Its middle is the decision point. The nearest reading
    inside each edge must lie within resolution_ps of it, or the window is not resolved."""
    if not found:
        raise ReadingError("no readings")
    not_early = [skew for skew, state in found if state != "early"]
    not_late = [skew for skew, state in found if state != "late"]
    if not not_early:
        raise ReadingError("every reading is early")
    if not not_late:
        raise ReadingError("every reading is late")

    first_not_early, last_not_late = min(not_early), max(not_late)
    below = [skew for skew, state in found if state == "early" and skew < first_not_early]
    above = [skew for skew, state in found if state == "late" and skew > last_not_late]
    if not below:
        raise ReadingError(f"the most negative skew ({min(skew for skew, _ in found):g} ps) does not read early")
    if not above:
        raise ReadingError(f"the most positive skew ({max(skew for skew, _ in found):g} ps) does not read late")
    low, high = max(below), min(above)

    if first_not_early - low > resolution_ps or high - last_not_late > resolution_ps:
        raise ReadingError(f"the window from {low:g} to {high:g} ps is not resolved to {resolution_ps:g} ps")
    return (low + high) / 2, high - low


def main():
    try:
        with open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log")) as handle:
            passes = readings(handle)
        offset, window = decision(combined(passes))
    except (KeyError, OSError, ReadingError) as error:
        print(f"bbpd_mismatch_post: {error}", file=sys.stderr)
        return 1
    print(f"offset_ps = {offset:.4g}")
    print(f"window_ps = {window:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
