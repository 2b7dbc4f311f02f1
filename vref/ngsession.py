"""One ngspice session through its shared library: load a deck once, then run it again and again."""
import ctypes
import os
import re

import numpy as np

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")

# ngspice reports most failures only as text: any of these, or anything on stderr but a warning or note
# (a singular matrix at the unpowered t = 0 point is a warning that gmin stepping resolves)
FAILURE = re.compile(r"error|aborted|too small|cannot|can't|could not|not found|unknown|no such|fatal",
                     re.IGNORECASE)
NOTICE = re.compile(r"^stderr\s+(warning|note|checking parameters for bsim)\b", re.IGNORECASE)


def failures(lines):
    """The lines of ngspice's output that say it failed."""
    return [line for line in lines
            if FAILURE.search(line) or (line.startswith("stderr") and not NOTICE.match(line))]


# a node voltage in the listing of 'display'
VOLTAGE_LINE = re.compile(r"^stdout\s+(\S+?)\s*:\s*voltage\b")


class NgspiceError(RuntimeError):
    """ngspice failed, crashed, or lacks a vector that was asked for."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_started = False


class Session:
    """The process's single ngspice. Every command is checked; any failure raises NgspiceError."""

    def __init__(self, log_path=None):
        global _started
        if _started:
            raise NgspiceError("one ngspice session a process: the shared library keeps global state")
        if not os.path.isfile(LIBRARY):
            raise NgspiceError(f"ngspice shared library {LIBRARY} is missing")
        _started = True
        os.environ.setdefault("OMP_NUM_THREADS", "1")
        self.lib = ctypes.CDLL(LIBRARY)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.log = open(log_path, "a") if log_path else None
        self.lines = []
        self.exited = None
        # keep the callbacks referenced for the library's lifetime
        self._callbacks = (_SEND_CHAR(self._on_text), _SEND_STAT(lambda *a: 0), _EXIT(self._on_exit),
                           _BG_RUNNING(lambda *a: 0))
        status = self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                       None, None, self._callbacks[3], None)
        if status != 0:
            raise NgspiceError(f"ngSpice_Init returned {status}")
        self.command("set num_threads=1")

    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    def _on_exit(self, status, immediate, quitting, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one command; raise on a crash, a non-zero status or an error line."""
        if self.exited is not None:
            raise NgspiceError(f"ngspice has exited (status {self.exited}); no command can follow")
        if self.log:
            self.log.write(f"> {text}\n")
        self.lines = []
        status = self.lib.ngSpice_Command(text.encode())
        bad = failures(self.lines)
        if self.exited is not None or status != 0 or bad:
            said = "\n".join(bad or self.lines[-5:])
            raise NgspiceError(f"ngspice failed on '{text}' (status {status}, exit {self.exited}):\n{said}")
        return list(self.lines)

    def load(self, deck_path):
        """Load a deck file (its .control section, if any, runs too)."""
        if not os.path.isfile(deck_path):
            raise NgspiceError(f"deck {deck_path} is missing")
        self.command(f"source {os.path.abspath(deck_path)}")
        if not self.lib.ngSpice_CurPlot():
            raise NgspiceError(f"ngspice loaded no circuit from {deck_path}")

    def vector(self, name):
        """A copy of a real vector of the current plot."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length < 1:
            raise NgspiceError(f"ngspice has no real vector '{name}'")
        data = np.ctypeslib.as_array(info.contents.v_realdata, shape=(info.contents.v_length,)).copy()
        if not np.all(np.isfinite(data)):
            raise NgspiceError(f"vector '{name}' holds non-finite values")
        return data

    def voltages(self):
        """{node: its last value} for every node voltage of the current plot."""
        names = [match.group(1) for match in map(VOLTAGE_LINE.match, self.command("display")) if match]
        if not names:
            raise NgspiceError("the current plot holds no node voltage")
        return {name: float(self.vector(name)[-1]) for name in names}

    def tran(self, step, stop, names, uic=False, max_step=None, keep=False):
        """Run a transient from t = 0; return {name: waveform} and 'time', after checking that it reached stop.

        keep: also return every node's last value under 'voltages'.
        """
        limit = f" 0 {max_step:g}" if max_step else ""
        self.command(f"tran {step:g} {stop:g}{limit}" + (" uic" if uic else ""))
        waves = {"time": self.vector("time")}
        if abs(waves["time"][-1] - stop) > 1e-6 * stop:
            raise NgspiceError(f"transient ended at {waves['time'][-1]:g} s, not {stop:g} s")
        for name in names:
            waves[name] = self.vector(name)
        if keep:
            waves["voltages"] = self.voltages()
        self.command("destroy all")
        return waves

    def alter(self, **params):
        """Change top-level .params and rebuild the circuit (mismatch is kept by the deck's fixed seed)."""
        for key, value in params.items():
            self.command(f"alterparam {key} = {value:g}")
        self.command("reset")
