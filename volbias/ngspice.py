import ctypes
import math
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

LIBRARY = "/usr/local/lib/libngspice.so"
MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
ERROR = re.compile(r"error|no such command|aborted|timestep too small", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(ctypes.c_double)),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)


class _Library:
    def __init__(self, path):
        self.path = path
        self.dll = ctypes.CDLL(path)
        self.dll.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.dll.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.dll.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.dll.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.dll.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.dll.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

        self.lines = []
        self.exited = None
        self.owner = None
        self.osdi = set()
        self.verbose = bool(os.environ.get("VOLBIAS_VERBOSE"))

        # keep the callbacks referenced for as long as the library lives
        self.callbacks = (_SEND_CHAR(self._print), _SEND_STAT(self._status), _CONTROLLED_EXIT(self._exit))

        self.dll.ngSpice_Init(*self.callbacks, None, None, None, None)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace").rstrip("\r\n")
        self.lines.append(line)
        if self.verbose:
            print(line, file=sys.stderr)
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, immediate, on_quit, ident, user):
        self.exited = status
        return 0


_library = None


def _shared_library():
    global _library
    path = os.environ.get("NGSPICE_LIBRARY", LIBRARY)
    if _library is None:
        _library = _Library(path)
    elif _library.path != path:
        raise NgspiceError(f"{_library.path} is already loaded, so {path} cannot be")
    if _library.exited is not None:
        raise NgspiceError(f"ngspice exited with status {_library.exited} and cannot run again in this process")
    return _library


@contextmanager
def _inside(folder):
    before = os.getcwd()
    os.chdir(folder)
    try:
        yield
    finally:
        os.chdir(before)


class Session:
    def __init__(self, workdir):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise NgspiceError("PDK_ROOT is not set")
        models = [Path(root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi", f"{name}.osdi") for name in MODELS]
        missing = [str(path) for path in models if not path.is_file()]
        if missing:
            raise NgspiceError(f"missing OSDI models: {', '.join(missing)}")

        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.used_transient_op = False
        self._loaded = False
        self._steps = 0
        self._sweep_source = None

        # ngspice reads a .spiceinit from the working folder when it starts, so it starts in ours
        with _inside(self.workdir):
            self._library = _shared_library()
        if self._library.owner is not None:
            raise NgspiceError("another ngspice session is open in this process")
        self._library.owner = self

        try:
            self.command("set num_threads=1")

            # models stay registered while the library is loaded, so each is loaded once per process
            for path in models:
                if str(path) not in self._library.osdi:
                    self.command(f"osdi {path}")
                    self._library.osdi.add(str(path))
        except Exception:
            self._library.owner = None
            raise

    def __enter__(self):
        return self

    def __exit__(self, *details):
        self.close()

    def command(self, text):
        library = self._open_library()
        start = len(library.lines)
        with _inside(self.workdir):
            status = library.dll.ngSpice_Command(text.encode())
        lines = library.lines[start:]

        if library.exited is not None:
            raise NgspiceError(
                f"ngspice exited with status {library.exited} on '{text}' and cannot run again "
                "in this process:\n" + "\n".join(lines)
            )
        errors = [line for line in lines if line.startswith("stderr") and ERROR.search(line)]
        if status != 0 or errors:
            raise NgspiceError(f"'{text}' failed:\n" + "\n".join(errors or lines))
        return lines

    def load(self, netlist_text):
        (self.workdir / "deck.sp").write_text(netlist_text.rstrip("\n") + "\n")

        # a deck that fails to parse leaves the previous circuit current, so drop it first
        if self._loaded:
            self.command("remcirc")
            self._loaded = False
        self._steps = 0

        lines = self.command("source deck.sp")
        if not any(line.startswith("stdout Circuit:") for line in lines):
            raise NgspiceError("no circuit was loaded from deck.sp:\n" + "\n".join(lines))
        self._loaded = True

    def plot(self):
        name = self._open_library().dll.ngSpice_CurPlot()
        return name.decode() if name else ""

    def names(self):
        library = self._open_library()
        listing = library.dll.ngSpice_AllVecs(self.plot().encode())
        names = []
        index = 0
        while listing and listing[index]:
            names.append(listing[index].decode())
            index += 1
        return names

    def op(self):
        self._steps = 0
        before = self.plot()
        lines = self.command("op")
        after = self.plot()
        if after == before or not after.startswith("op"):
            raise NgspiceError("op produced no plot:\n" + "\n".join(lines))

        # the fallback converges on any state, including a stalled self-biased core
        self.used_transient_op = any("Transient op started" in line for line in lines)
        return lines

    def begin_steps(self, source, start):
        """Solve a DC sweep's first point, at source = start, and pause there for steps from its solution."""
        self._steps = 0
        self._sweep_source = source
        sign = -1 if start > 0 else 1
        return self._advance(f"dc {source} {start} {start + sign * 1000} {sign}", start)

    def step(self, value):
        """Solve one more point of the paused sweep, at its source = value, from the last point's solution."""
        if not self._steps:
            raise NgspiceError("no paused sweep to step")
        self.alter(self._sweep_source, value)
        return self._advance("resume", value)

    def _advance(self, text, value):
        # a breakpoint after the next point pauses the sweep, and it is cleared at once so that
        # no later analysis stops at it
        self._steps += 1
        self.command(f"stop after {self._steps}")
        try:
            lines = self.command(text)
        except NgspiceError:
            self._steps = 0
            raise
        finally:
            self.command("delete all")
        sweep = self.vector("v-sweep").real
        if sweep.size != self._steps or not math.isclose(sweep[-1], value, abs_tol=1e-9):
            self._steps = 0
            raise NgspiceError(f"the sweep did not pause at {value}:\n" + "\n".join(lines))
        self.used_transient_op = any("Transient op started" in line for line in lines)
        return lines

    def vector(self, name):
        info = self._open_library().dll.ngGet_Vec_Info(name.encode())
        if not info or info.contents.v_length <= 0:
            raise NgspiceError(f"no vector {name} in plot {self.plot()}")
        vector = info.contents
        if vector.v_realdata:
            return np.ctypeslib.as_array(vector.v_realdata, shape=(vector.v_length,)).copy()
        pairs = np.ctypeslib.as_array(vector.v_compdata, shape=(vector.v_length, 2))
        return pairs[:, 0] + 1j * pairs[:, 1]

    def alter(self, device, value, parameter=None):
        target = f"{device} {parameter}" if parameter else device
        self.command(f"alter {target} = {value}")

    def alterparam(self, name, value):
        # reset rebuilds the circuit with the new value and drops earlier alters
        self.command(f"alterparam {name} = {value}")
        self.command("reset")

    def close(self):
        library = self._library
        if library is None or library.owner is not self:
            return
        try:
            # quit hands the library back for unloading and the next call crashes the process, so it is never sent
            if library.exited is None:
                if self._loaded:
                    self.command("remcirc")
                self.command("destroy all")
        finally:
            self._loaded = False
            library.owner = None
            self._library = None

    def _open_library(self):
        if self._library is None or self._library.owner is not self:
            raise NgspiceError("the ngspice session is closed")
        if self._library.exited is not None:
            raise NgspiceError(f"ngspice exited with status {self._library.exited}")
        return self._library
