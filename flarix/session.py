"""One ngspice circuit kept in memory through libngspice, so a run can stop, take new settings and go on."""

import ctypes
import os
import re
from pathlib import Path

import numpy

LIBRARY = "libngspice.so.0"

# Lines that void a run. Warnings, such as a gmin stepping that failed before another method converged, are
# not among them.
ERROR = re.compile(r"\s*(Error|ERROR|Fatal|FATAL)\b|.*(Timestep too small|simulation\(s\) aborted|interrupted due to error"
                   r"|no such command|Unable to open input file|Undefined parameter|could not find a valid modelname)"
                   r"|\s*\.?meas\w*\s.*failed!", re.IGNORECASE)


class SessionError(Exception):
    pass


def errors(lines):
    return [line.strip() for line in lines if ERROR.match(line)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """A libngspice instance. Every command's output goes to log, and any error line raises SessionError."""

    def __init__(self, log, library=LIBRARY):
        try:
            self.library = ctypes.CDLL(library)
        except OSError as error:
            raise SessionError(f"libngspice can't be loaded ({error})") from None
        self.log, self.lines, self.exited = log, [], None
        # The callbacks must outlive the session, so they are kept on it.
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit), _RUNNING(lambda *_: 0))
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        print_, status, exit_, running = self._callbacks
        if self.library.ngSpice_Init(print_, status, exit_, None, None, running, None) != 0:
            raise SessionError("libngspice did not start")
        # The library reads no .spiceinit of its own, so the sign-off start-up file is sent line by line.
        for line in self.startup():
            self.command(line)

    @staticmethod
    def startup():
        folder = os.environ.get("SPICE_USERINIT_DIR")
        lines = Path(folder, ".spiceinit").read_text().splitlines() if folder else []
        return ["set num_threads=1"] + [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*")]

    def _print(self, text, identity, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ?", "", line)
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit_, identity, user):
        self.exited = status
        return 0

    def command(self, text):
        self.log.write(f"> {text}\n")
        first = len(self.lines)
        if self.library.ngSpice_Command(text.encode()) != 0:
            raise SessionError(f"ngspice refused the command {text!r}")
        self.log.flush()
        found = errors(self.lines[first:])
        if found or self.exited is not None:
            raise SessionError(f"ngspice failed on {text!r}: {(found or [f'exit {self.exited}'])[0]}")
        return self.lines[first:]

    def vector(self, name):
        """A copy of a real vector of the current plot."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SessionError(f"ngspice has no real vector {name}")
        values = numpy.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()
        if not numpy.all(numpy.isfinite(values)):
            raise SessionError(f"the vector {name} holds values that are not finite")
        return values
