"""ngspice as a shared library, for transients that pause, change a source and resume."""

import ctypes
import ctypes.util
import os
import re

import numpy as np

import spicerun
from spicerun import SimulationError

# what ngspice prints when a run stops at a breakpoint of `stop when`
PAUSE = re.compile(r"condition met: stop|pause requested|^\s*(tran )?simulation interrupted\s*$", re.IGNORECASE)


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def start_up_lines(folder):
    """The commands of the .spiceinit in folder that a batch ngspice would read; none without one."""
    if not folder:
        return []
    path = os.path.join(folder, ".spiceinit")
    if not os.path.isfile(path):
        return []
    with open(path) as handle:
        return [line.strip() for line in handle if line.strip() and not line.lstrip().startswith("*")]


def fatal_lines(lines):
    """The first line of a command's output that voids the run, or None; the lines of a requested
    pause don't."""
    texts = [re.sub(r"^(stdout|stderr) ", "", line) for line in lines]
    return spicerun.fatal_line([text for text in texts if not PAUSE.search(text)])


class Ngspice:
    """One ngspice instance in this process. Every line it prints goes to the log."""

    def __init__(self, log_path, library=None, status=None):
        name = library or ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            self._lib = ctypes.CDLL(name)
        except OSError as error:
            raise SimulationError(f"libngspice could not be loaded: {error}") from None
        self._log = open(log_path, "w")
        self._new = []
        self._exited = None
        # status(text) is called with ngspice's progress lines ("tran: 12.3%") while a run goes on
        self.status = status
        self._status_error = None
        # the callbacks must outlive the library's use of them
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat), _EXIT(self._on_exit))
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Init(*self._callbacks, None, None, None, None)

        # libngspice reads no .spiceinit, so the one that signoff writes for batch runs (ngbehavior=hsa
        # among others, which moves the ring's frequency by 0.3 % at ff) is run here line by line
        for line in start_up_lines(os.environ.get("SPICE_USERINIT_DIR")):
            self.command(line)

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self._log.write(line + "\n")
        self._new.append(line)
        return 0

    def _on_stat(self, text, ident, user):
        # an exception can't cross the library, so it is kept and raised once the command returns
        if self.status is not None and self._status_error is None:
            try:
                self.status(text.decode(errors="replace"))
            except Exception as error:  # noqa: BLE001
                self._status_error = error
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = status
        return 0

    def command(self, text):
        """Run one command and fail on any error line that it printed."""
        self._new = []
        self._log.write(f"> {text}\n")
        self._log.flush()
        self._lib.ngSpice_Command(text.encode())
        self._log.flush()
        if self._exited is not None:
            raise SimulationError(f"ngspice exited with {self._exited} during: {text[:80]}")
        if self._status_error is not None:
            raise SimulationError(f"the progress report failed during {text[:60]}: {self._status_error}")
        line = fatal_lines(self._new)
        if line is not None:
            raise SimulationError(f"{text[:60]}: {line[:120]}")

    def stop_when(self, condition):
        """Set a breakpoint and return its number, for delete(); `delete all` would drop the saves too."""
        self.command(f"stop when {condition}")
        self.command("status")
        numbers = [int(match.group(1)) for match in
                   (re.match(r"(?:stdout )?(\d+)\s+stop\s+when", line) for line in self._new) if match]
        if not numbers:
            raise SimulationError(f"ngspice did not list the breakpoint 'stop when {condition}'")
        return max(numbers)

    def delete(self, number):
        self.command(f"delete {number}")

    def vector(self, name):
        """A copy of a real vector of the current plot."""
        pointer = self._lib.ngGet_Vec_Info(name.encode())
        if not pointer or not pointer.contents.realdata:
            raise SimulationError(f"ngspice has no real vector {name}")
        info = pointer.contents
        return np.ctypeslib.as_array(info.realdata, shape=(info.length,)).copy()

    def last(self, name):
        """The last value of a real vector of the current plot, without copying the vector."""
        pointer = self._lib.ngGet_Vec_Info(name.encode())
        if not pointer or not pointer.contents.realdata or pointer.contents.length < 1:
            raise SimulationError(f"ngspice has no real vector {name}")
        info = pointer.contents
        return float(info.realdata[info.length - 1])

    def close(self):
        self._log.close()
