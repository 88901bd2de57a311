"""Shared ngspice in one process, so that a trim search keeps its mismatch sample."""

import ctypes
import re
import resource

import numpy as np

FAILURE = re.compile(r"(?i)^(stderr )?(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|"
                     r"no such vector|gmin stepping failed|source stepping failed|is not a valid|could not find")


class SimulationError(RuntimeError):
    """ngspice reported a failure."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One ngspice instance; every command's output is kept, and a failure raises."""

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.lines = []
        self.library = ctypes.CDLL("libngspice.so")
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        # keep the callbacks alive for as long as the library may call them
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(lambda *_: 0))
        self.library.ngSpice_Init(*self._callbacks, None, None, None, None)
        for line in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue"):
            self.command(line)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def command(self, text):
        """Run one command; raise if ngspice reports a failure while it runs."""
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        if self.library.ngSpice_Command(text.encode()) != 0:
            raise SimulationError(f"ngspice refused '{text}'")
        failures = [line for line in self.lines[start:] if FAILURE.search(line.removeprefix("stdout ").strip())]
        if failures:
            self.log.flush()
            raise SimulationError(f"'{text}': {failures[0].strip()}")
        return self.lines[start:]

    def load(self, deck_path):
        self.command(f"source {deck_path}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SimulationError(f"no real vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def value(self, name):
        return float(self.vector(name)[-1])

    def close(self):
        self.log.close()


def cpu_seconds():
    """CPU time of this process and its children so far."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
