"""Shared-library ngspice session, so a search keeps one loaded circuit."""

import ctypes
import ctypes.util
import os
import threading

import numpy as np


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_lock = threading.Lock()
_session = None


def _library_path():
    for candidate in (os.environ.get("NGSPICE_LIBRARY"), "/usr/local/lib/libngspice.so",
                      ctypes.util.find_library("ngspice")):
        if candidate and os.path.exists(candidate):
            return candidate
    raise SimulationError("libngspice not found")


class Session:
    """One ngspice instance in this process; ngspice keeps global state, so there is one."""

    def __init__(self, log_path=None):
        self.library = ctypes.CDLL(_library_path())
        self.lines = []
        self.log = open(log_path, "a") if log_path else None
        self.exited = False
        self._callbacks = (_PRINT(self._on_print), _STATUS(lambda *a: 0), _EXIT(self._on_exit),
                           _DATA(lambda *a: 0), _INIT(lambda *a: 0), _BG(lambda *a: 0))
        self.library.ngSpice_Init(*self._callbacks, None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.command("set num_threads=1")

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        output = self.lines[start:]
        errors = [line for line in output if line.lower().startswith("error")
                  or "simulation interrupted" in line.lower()]
        if status != 0 or errors or self.exited:
            raise SimulationError(f"{text!r} failed: {' | '.join(errors) or status}")
        return output

    def load(self, deck_path):
        self.command(f"source {deck_path}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"no vector {name}")
        length = info.contents.length
        return np.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()


def session(log_path=None):
    global _session
    with _lock:
        if _session is None:
            _session = Session(log_path)
        return _session
