import ctypes
import itertools
import re
from pathlib import Path

import numpy as np

LIBRARY = "/usr/local/lib/libngspice.so"

ERRORS = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line|undefined parameter|unable to open|could not find|cannot recover|"
    r"can't find model|unknown subckt|too (few|many) parameters|not found|singular matrix|gmin stepping failed|"
    r"source stepping failed",
    re.I | re.M)


class NgspiceError(RuntimeError):
    pass


def problems(text):
    """The lines of ngspice output that void a result."""
    return [line.strip() for line in text.splitlines() if ERRORS.search(line)]


def collect(fetch, names, stop):
    """Vectors by name from fetch(name), checked to be present, finite, of one length, and to reach stop."""
    if "time" in names:
        raise ValueError("time is always collected")
    waves = {}
    for name in ("time", *names):
        values = fetch(name)
        if values is None:
            raise NgspiceError(f"the run left no vector {name}")
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size < 2:
            raise NgspiceError(f"vector {name} holds {values.size} points")
        if not np.all(np.isfinite(values)):
            raise NgspiceError(f"vector {name} holds values that are not finite")
        waves[name] = values
    lengths = {name: values.size for name, values in waves.items()}
    if len(set(lengths.values())) != 1:
        raise NgspiceError(f"vectors of unequal length: {lengths}")
    time = waves["time"]
    if np.any(np.diff(time) <= 0):
        raise NgspiceError("the time vector does not rise monotonically")
    if time[-1] < stop * (1 - 1e-9):
        raise NgspiceError(f"the run stopped at {time[-1]:.4g} s, before {stop:.4g} s")
    return waves


# LIBNGSPICE BINDING
class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_THREAD_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One libngspice instance: a circuit loaded once, then runs with altered parameters."""

    def __init__(self, log, library=LIBRARY):
        if not Path(library).is_file():
            raise NgspiceError(f"no ngspice shared library at {library}")
        self.log = open(log, "w")
        self.lines = []
        self.exit_status = None
        self.output = ""
        self.runs = 0
        self.library = ctypes.CDLL(library)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)

        # ctypes must keep the callbacks alive for as long as the library may call them
        self.callbacks = (_SEND_CHAR(self._receive), _SEND_CHAR(self._status),
                          _CONTROLLED_EXIT(self._exit), _THREAD_RUNNING(self._thread))
        send, status, controlled_exit, thread = self.callbacks
        if self.library.ngSpice_Init(send, status, controlled_exit, None, None, thread, None) != 0:
            raise NgspiceError("ngSpice_Init failed")

    def _receive(self, text, number, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ", "", line)
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _status(self, text, number, user):
        return 0

    def _exit(self, status, unload, leave, number, user):
        self.exit_status = status
        return 0

    def _thread(self, running, number, user):
        return 0

    def command(self, text):
        """Run one command and return its output, or raise on any error that it printed."""
        if self.exit_status is not None:
            raise NgspiceError(f"ngspice has stopped (status {self.exit_status}) and takes no more commands")
        self.lines = []
        self.log.write(f"> {text}\n")
        self.library.ngSpice_Command(text.encode())
        self.log.flush()
        output = "\n".join(self.lines)
        found = problems(output)
        if found or self.exit_status is not None:
            detail = found[0] if found else f"ngspice stopped with status {self.exit_status}"
            raise NgspiceError(f"'{text}' failed: {detail}")
        return output

    def initialise(self, path):
        """Run the commands of a start-up file, because the shared library reads no .spiceinit of its own."""
        for line in Path(path).read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())
        self.command("set num_threads=1")

    def load(self, deck):
        output = self.command(f"source {deck}")
        if "Circuit:" not in output:
            raise NgspiceError(f"ngspice built no circuit from {deck}")

    def vector(self, name):
        """A vector of the current plot, never of the constants plot that ngspice falls back on."""
        plot = self.library.ngSpice_CurPlot()
        if not plot or plot == b"const":
            return None
        node = re.fullmatch(r"v\((.*)\)", name, re.I)
        wanted = (node[1] if node else name).lower()
        listed, names = set(), self.library.ngSpice_AllVecs(plot)
        for index in itertools.count():
            if not names[index]:
                break
            listed.add(names[index].decode().lower())
        if wanted not in listed:
            return None
        pointer = self.library.ngGet_Vec_Info(plot + b"." + wanted.encode())
        if not pointer:
            return None
        info = pointer.contents
        if not info.real or info.length <= 0:
            return None
        return np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()

    def run(self, parameters, analysis, names, stop):
        """Set parameters, reload the circuit, run, and return the named vectors and time."""
        self.command("destroy all")
        for name, value in parameters.items():
            self.command(f"alterparam {name}={value:.6g}")
        self.command("reset")
        self.output = self.command(analysis)
        self.runs += 1
        waves = collect(self.vector, names, stop)
        self.command("destroy all")
        return waves

    def close(self):
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
