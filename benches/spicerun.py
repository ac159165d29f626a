"""Running ngspice from the project's scripts and reading what it wrote."""

import os
import re
import resource
import subprocess

from measure import MeasureError

# lines of an ngspice log that void a run
FATAL = re.compile(
    r"(^|\s)error\b|timestep too small|singular matrix|aborted|could not find|unknown subckt"
    r"|no such (vector|variable)|simulation interrupted|fatal",
    re.IGNORECASE,
)


class SimulationError(Exception):
    """An ngspice run failed or left an incomplete result."""


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck, log, timeout_s):
    """Run ngspice in batch mode on a deck and fail on any error line of its log."""
    folder = os.path.dirname(os.path.abspath(deck))
    with open(log, "w") as handle:
        try:
            result = subprocess.run(
                ["ngspice", "-b", os.path.basename(deck)],
                cwd=folder,
                stdout=handle,
                stderr=subprocess.STDOUT,
                stdin=subprocess.DEVNULL,
                timeout=timeout_s,
            )
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck}: ngspice ran past {timeout_s} s") from None
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    with open(log, errors="replace") as handle:
        for line in handle:
            if FATAL.search(line):
                raise SimulationError(f"{deck}: {line.strip()[:120]} (see {log})")


def check_span(data, t_stop, path):
    """The waveform must reach the end of the run."""
    if "time" not in data:
        raise MeasureError(f"{path}: no time column")
    if data["time"][-1] < 0.999 * t_stop:
        raise SimulationError(f"{path}: the run stopped at {data['time'][-1]:.4g} s, before {t_stop:.4g} s")
