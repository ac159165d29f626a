"""Running ngspice from the project's scripts and reading what it wrote."""

import os
import re
import resource
import subprocess
import threading
import time

import numpy as np

from measure import MeasureError

# lines of an ngspice log that void a run
FATAL = re.compile(
    r"(^|\s)error\b|timestep too small|singular matrix|aborted|could not find|unknown subckt"
    r"|no such (vector|variable)|simulation interrupted|fatal",
    re.IGNORECASE,
)


def fatal_line(lines):
    """The first line of an ngspice log that voids the run, or None."""
    for line in lines:
        if FATAL.search(line):
            return line.strip()
    return None


class SimulationError(Exception):
    """An ngspice run failed or left an incomplete result."""


# CPU seconds of the finished runs of each deck, by its name without .sp, summed where a deck runs again
RUN_CPU_SECONDS = {}
_RUN_CPU_LOCK = threading.Lock()
POLL_S = 0.2


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def wait_with_usage(process, timeout_s):
    """Exit code and CPU seconds of one child, or (None, None) once it runs past timeout_s wall
    seconds. Runs on parallel threads can't be told apart by RUSAGE_CHILDREN, so each child is
    reaped with wait4, which gives its own usage. With timeout_s None the child is waited for
    without a bound."""
    if timeout_s is None:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        return process.returncode, usage.ru_utime + usage.ru_stime
    deadline = time.monotonic() + timeout_s
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            process.returncode = -9
            return None, None
        time.sleep(POLL_S)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run(deck, log, timeout_s):
    """Run ngspice in batch mode on a deck and fail on any error line of its log. Returns the
    run's CPU seconds, which RUN_CPU_SECONDS also adds up under the deck's name. A run past
    timeout_s wall seconds fails. With timeout_s None the run has no bound of its own, and the
    bench's bound stops a hang."""
    folder = os.path.dirname(os.path.abspath(deck))
    with open(log, "w") as handle:
        process = subprocess.Popen(
            ["ngspice", "-b", os.path.basename(deck)],
            cwd=folder,
            stdout=handle,
            stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
        )
        code, seconds = wait_with_usage(process, timeout_s)
    if code is None:
        raise SimulationError(f"{deck}: ngspice ran past {timeout_s} s")
    with _RUN_CPU_LOCK:
        name = os.path.splitext(os.path.basename(deck))[0]
        RUN_CPU_SECONDS[name] = RUN_CPU_SECONDS.get(name, 0.0) + seconds
    if code != 0:
        raise SimulationError(f"{deck}: ngspice exited with {code}, see {log}")
    with open(log, errors="replace") as handle:
        line = fatal_line(handle.readlines())
    if line is not None:
        raise SimulationError(f"{deck}: {line[:120]} (see {log})")
    return seconds


def check_span(data, t_stop, path):
    """The waveform must reach the end of the run."""
    if "time" not in data:
        raise MeasureError(f"{path}: no time column")
    if data["time"][-1] < 0.999 * t_stop:
        raise SimulationError(f"{path}: the run stopped at {data['time'][-1]:.4g} s, before {t_stop:.4g} s")


def read_last_point(path):
    """{node: voltage} at the last time point of a binary ngspice raw file, without devices' internal nodes."""
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    header = blob[:marker].decode(errors="replace").split("\n")
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        first = header.index("Variables:") + 1
    except (StopIteration, ValueError) as error:
        raise SimulationError(f"{path}: unreadable header ({error})") from None
    names = [line.split()[1] for line in header[first:first + count]]
    kinds = [line.split()[2] for line in header[first:first + count]]
    payload = blob[marker + len("Binary:\n"):]
    if len(payload) % 8:
        raise SimulationError(f"{path}: the data ends inside a value")
    data = np.frombuffer(payload, dtype="<f8")
    if points < 1 or data.size != points * count or len(names) != count:
        raise SimulationError(f"{path}: {data.size} values for {points} points of {count} variables")
    last = data[-count:]
    return {name[2:-1] if name.startswith("v(") else name: float(value)
            for name, kind, value in zip(names, kinds, last) if kind == "voltage" and "#" not in name}
