# =============================================================================
# ngshared.py                   One ngspice session through libngspice
# =============================================================================

import ctypes
import math
import os
import re
from pathlib import Path

LIBRARIES = ("libngspice.so.0", "/usr/local/lib/libngspice.so")

DEFAULT_INIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set ngbehavior=hsa",
)

FAILURE = re.compile(
    r"error|abort|too small|singular|fatal|cannot|can't|could not|undefined|"
    r"unknown|not found|not available|no such|failed",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Log and vector checks
# -----------------------------------------------------------------------------

def failures(lines):
    return [line for line in lines if FAILURE.search(line)]


def take_vector(name, values):
    if values is None:
        raise SimulationError(f"vector {name} is missing")
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise SimulationError(f"vector {name} holds a value that is not a number") from None
    if not values:
        raise SimulationError(f"vector {name} is empty")
    if not all(math.isfinite(value) for value in values):
        raise SimulationError(f"vector {name} holds a value that is not finite")
    return values


def start_up_lines(folder):
    path = Path(folder) / ".spiceinit" if folder else None
    if path is None or not path.is_file():
        return list(DEFAULT_INIT)
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    return lines + ["set num_threads=1"]


# -----------------------------------------------------------------------------
# Shared library
# -----------------------------------------------------------------------------

class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def load_library():
    for name in LIBRARIES:
        try:
            return ctypes.CDLL(name)
        except OSError:
            continue
    raise SimulationError("libngspice was not found in " + ", ".join(LIBRARIES))


class Session:

    def __init__(self):
        self.log = []
        self.exited = None
        self.library = load_library()

        # the callbacks must outlive the session, so they are kept here
        self.callbacks = (
            SEND_CHAR(self.on_char),
            SEND_STAT(lambda text, ident, user: 0),
            CONTROLLED_EXIT(self.on_exit),
            BG_RUNNING(lambda running, ident, user: 0),
        )
        send_char, send_stat, controlled_exit, bg_running = self.callbacks
        self.library.ngSpice_Init.argtypes = [
            SEND_CHAR, SEND_STAT, CONTROLLED_EXIT, ctypes.c_void_p, ctypes.c_void_p,
            BG_RUNNING, ctypes.c_void_p,
        ]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Init(send_char, send_stat, controlled_exit, None, None, bg_running, None)

        # libngspice skips SPICE_USERINIT_DIR, so the start-up file is replayed
        for line in start_up_lines(os.environ.get("SPICE_USERINIT_DIR")):
            self.command(line)

    def on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.append(line)
        return 0

    def on_exit(self, status, unload, quit_requested, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        start = len(self.log)
        status = self.library.ngSpice_Command(text.encode())
        new_lines = self.log[start:]
        if self.exited is not None:
            raise SimulationError(f"ngspice exited with status {self.exited} on '{text}'")
        if status != 0:
            raise SimulationError(f"ngspice refused '{text}'")
        bad = failures(new_lines)
        if bad:
            raise SimulationError(f"ngspice failed on '{text}': " + " | ".join(bad[:5]))
        return new_lines

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            return take_vector(name, None)
        length = info.contents.v_length
        return take_vector(name, info.contents.v_realdata[:length])
