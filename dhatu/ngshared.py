# ==============================================================================
# ngshared.py  one ngspice instance driven from Python
# ==============================================================================
"""A search that picks its next step from the last result must stay in one
ngspice run, because a run is one mismatch sample: the draw is made when the
netlist is read and kept across alterparam and reset.
"""

import ctypes
import ctypes.util
import os
from pathlib import Path

import numpy as np


def environment(name, bench):
    """A variable the sign-off tool sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{bench}: {name} is not set; run this through the sign-off tool")
    return value


class SpiceError(RuntimeError):
    """ngspice reported an error or could not be loaded."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)

# ngspice words that mean a run is void
_FATAL = ("error", "fatal", "singular matrix", "timestep too small", "no convergence",
          "could not find a valid modelname", "unknown subckt", "undefined")


def _library_path():
    candidates = [os.environ.get("NGSPICE_LIBRARY"), ctypes.util.find_library("ngspice"),
                  "/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0"]
    for candidate in candidates:
        if candidate and (Path(candidate).exists() or not candidate.startswith("/")):
            return candidate
    raise SpiceError("libngspice not found; set NGSPICE_LIBRARY")


class Spice:
    """Loads a netlist once and runs control commands on it."""

    def __init__(self, netlist, log=None):
        self.lines = []
        self._log = open(log, "w") if log else None
        try:
            self._library = ctypes.CDLL(_library_path())
        except OSError as error:
            raise SpiceError(f"cannot load libngspice: {error}") from None
        self._callbacks = (_SEND_CHAR(self._on_text), _SEND_STAT(lambda *_: 0),
                           _EXIT(self._on_exit))
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                   None, None, None, None)
        # the settings the sign-off tool gives batch runs in its .spiceinit
        for setting in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                        "set ngbehavior=hsa"):
            self.command(setting)
        self.command(f"source {Path(netlist).resolve()}")

    def _on_text(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self._log:
            self._log.write(line + "\n")
            self._log.flush()
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self.lines.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        """Run one command; raise SpiceError if ngspice complained."""
        start = len(self.lines)
        status = self._library.ngSpice_Command(text.encode())
        said = self.lines[start:]
        bad = [line for line in said if any(word in line.lower() for word in _FATAL)]
        if status != 0 or bad:
            raise SpiceError(f"{text!r}: " + " | ".join(bad or said[-3:] or ["status %d" % status]))
        return said

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0 or not info.contents.real:
            raise SpiceError(f"no real vector {name!r} in the current plot")
        length = info.contents.length
        return np.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()

    def close(self):
        if self._log:
            self._log.close()
            self._log = None
