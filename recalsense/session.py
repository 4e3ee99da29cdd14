# ----------------------------------------------------------------------------
# session.py   One libngspice session held across a search
# ----------------------------------------------------------------------------

import ctypes
import ctypes.util
import math
import os
import re
from pathlib import Path


class SessionError(RuntimeError):
    pass


# ---------------------------------------------------------------- library

SEARCH_FOLDERS = ("/usr/local/lib", "/usr/lib", "/usr/lib/x86_64-linux-gnu", "/usr/local/lib64")

# Lines that make a result worthless. Convergence notes and warnings during
# gmin or source stepping are not among them, because the op can still succeed.
ERROR_LINE = re.compile(
    r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|no such device|is not a valid|undefined parameter|unable to open|cannot open|"
    r"too (few|many) parameters|unknown subckt|checkvalid|could not be simulated|dc solution failed",
    re.IGNORECASE,
)

SETUP = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")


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
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def find_library():
    """Path of libngspice, from $NGSPICE_LIBRARY, the loader's search or the usual folders."""
    candidates = []
    if os.environ.get("NGSPICE_LIBRARY"):
        candidates.append(os.environ["NGSPICE_LIBRARY"])
    found = ctypes.util.find_library("ngspice")
    if found:
        candidates.append(found)
    for folder in SEARCH_FOLDERS:
        candidates += sorted(str(path) for path in Path(folder).glob("libngspice.so*"))
    for candidate in candidates:
        try:
            ctypes.CDLL(candidate)
        except OSError:
            continue
        return candidate
    raise SessionError("libngspice not found (set NGSPICE_LIBRARY to its path)")


class _Library:
    """The process's one libngspice instance and its captured output."""

    def __init__(self):
        self.path = find_library()
        self.dll = ctypes.CDLL(self.path)
        self.dll.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.dll.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.dll.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.dll.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lines = []
        self.exit_status = None
        self.busy = False

        # Callbacks must stay referenced, or ctypes frees them under ngspice.
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat), _EXIT(self._on_exit))
        if self.dll.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None):
            raise SessionError(f"ngSpice_Init failed in {self.path}")

    def _on_char(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit, ident, user):
        self.exit_status = status
        return 0

    def command(self, text):
        if self.exit_status is not None:
            raise SessionError(f"ngspice has exited (status {self.exit_status})")
        self.lines = []
        status = self.dll.ngSpice_Command(text.encode())
        lines, self.lines = self.lines, []
        if self.exit_status is not None:
            raise SessionError(f"ngspice exited (status {self.exit_status}) on '{text}'" + _tail(lines))
        if status:
            raise SessionError(f"ngspice refused '{text}' (status {status})" + _tail(lines))
        return lines


_LIBRARY = None


def _library():
    global _LIBRARY
    if _LIBRARY is None:
        _LIBRARY = _Library()
    return _LIBRARY


def _strip(line):
    for prefix in ("stdout ", "stderr "):
        if line.startswith(prefix):
            return line[len(prefix):]
    return line


def _tail(lines, count=12):
    text = [_strip(line) for line in lines if line.strip()]
    return ("\n  " + "\n  ".join(text[-count:])) if text else ""


# ---------------------------------------------------------------- session

class Session:
    """A deck parsed once, then altered and solved again.

    The mismatch sample is drawn when the deck is parsed, so every op of one
    session sees the same sample. Only one session can be open in a process,
    because libngspice keeps one global state.
    """

    def __init__(self, deck, preload=()):
        self.deck = Path(deck).resolve()
        if not self.deck.is_file():
            raise SessionError(f"deck not found: {self.deck}")
        self.library = _library()
        if self.library.busy:
            raise SessionError("another ngspice session is still open in this process")
        self.library.busy = True
        self.open = True
        self.plot = None
        self.log = []
        try:
            for line in (*SETUP, *preload):
                self.command(line)
            self.command(f"source {self.deck}")
            if self.library.dll.ngSpice_running():
                raise SessionError("the deck started a background run")
        except Exception:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def command(self, text):
        if not self.open:
            raise SessionError("session is closed")
        lines = self.library.command(text)
        self.log += [_strip(line) for line in lines]
        bad = [_strip(line) for line in lines if ERROR_LINE.search(_strip(line))]
        if bad:
            raise SessionError(f"ngspice error on '{text}':\n  " + "\n  ".join(bad[:8]))
        return lines

    def alter(self, device, value):
        self.command(f"alter {device} dc = {float(value):.12g}")

    def set_temperature(self, celsius):
        self.command(f"option temp = {float(celsius):.6g}")

    def op(self):
        self._analyse("op", "op")

    def dc(self, source, start, stop, step):
        """Sweep one source's dc value, the end points included; read with vector()."""
        self._analyse(f"dc {source} {float(start):.12g} {float(stop):.12g} {float(step):.12g}", "dc")

    def _analyse(self, text, kind):
        before = self.library.dll.ngSpice_CurPlot()
        self.plot = None
        self.command(text)
        plot = self.library.dll.ngSpice_CurPlot()
        if plot is None or plot == before or not plot.decode().startswith(kind):
            raise SessionError(f"{kind} made no new plot")
        self.plot = plot.decode()

    def _read(self, vector):
        if self.plot is None:
            raise SessionError(f"no analysis has run before reading {vector}")
        pointer = self.library.dll.ngGet_Vec_Info(f"{self.plot}.{vector}".encode())
        if not pointer:
            raise SessionError(f"no vector {vector} in plot {self.plot}")
        info = pointer.contents
        if info.length < 1 or not info.real:
            raise SessionError(f"vector {vector} is empty or complex")
        numbers = [info.real[index] for index in range(info.length)]
        if not all(math.isfinite(number) for number in numbers):
            raise SessionError(f"vector {vector} holds nan or inf")
        return numbers

    def value(self, vector):
        """One real value of the last op, e.g. value('v(vout)')."""
        if self.plot is not None and not self.plot.startswith("op"):
            raise SessionError(f"value({vector}) needs an op, but the last analysis is {self.plot}")
        return self._read(vector)[0]

    def vector(self, vector):
        """Every point of the last dc sweep, in sweep order."""
        if self.plot is not None and not self.plot.startswith("dc"):
            raise SessionError(f"vector({vector}) needs a dc sweep, but the last analysis is {self.plot}")
        return self._read(vector)

    def close(self):
        if not self.open:
            return
        self.open = False
        try:
            if self.library.exit_status is None:
                self.library.command("destroy all")
                self.library.command("remcirc")
        finally:
            self.library.busy = False
