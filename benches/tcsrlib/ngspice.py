"""Drive ngspice from Python, through its shared library or as a batch process."""
import ctypes
import os
import re
import subprocess

LIBRARY_PATHS = ("/usr/local/lib/libngspice.so.0", "libngspice.so.0", "libngspice.so")
STARTUP_FOLDER = "SPICE_USERINIT_DIR"


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


def startup_lines(environ=os.environ):
    """The start-up file that every batch run reads; the shared library skips it, so a session runs it."""
    folder = environ.get(STARTUP_FOLDER)
    if not folder:
        raise SimulationError(f"{STARTUP_FOLDER} is not set, so the kit's simulator mode is unknown")
    path = os.path.join(folder, ".spiceinit")
    if not os.path.isfile(path):
        raise SimulationError(f"no start-up file {path}")
    lines = [line.strip() for line in open(path)]
    lines = [line for line in lines if line and not line.startswith(("*", "#"))]
    if not any(line.startswith("set ngbehavior") for line in lines):
        raise SimulationError(f"{path} sets no ngbehavior")
    return lines


def _load_library():
    for path in LIBRARY_PATHS:
        try:
            return ctypes.CDLL(path)
        except OSError:
            continue
    raise SimulationError("libngspice not found")


class Session:
    """One circuit in the shared library; the library allows one session a process."""

    def __init__(self, log_path=None):
        self.lines = []
        self.log = open(log_path, "w") if log_path else None
        self.exited = False
        self.lib = _load_library()

        # callbacks must stay referenced for the life of the library
        self._print = _PRINT(self._on_print)
        self._status = _STATUS(lambda text, ident, user: 0)
        self._exit = _EXIT(self._on_exit)
        self.lib.ngSpice_Init(self._print, self._status, self._exit, None, None, None, None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        for line in startup_lines():
            self.command(line)
        self.command("set num_threads=1")

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        start = len(self.lines)
        status = self.lib.ngSpice_Command(text.encode())
        errors = [line for line in self.lines[start:] if _is_error(line)]
        if status != 0 or errors or self.exited:
            raise SimulationError(f"{text!r} failed: " + " | ".join(errors or ["status %d" % status]))

    def load(self, deck_path):
        self.command(f"source {deck_path}")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector {name}")
        data = info.contents
        if not data.real or data.length < 1:
            raise SimulationError(f"vector {name} is empty")
        return [data.real[i] for i in range(data.length)]

    def value(self, name):
        return self.vector(name)[-1]

    def op(self, names):
        self.command("op")
        return {name: self.value(name) for name in names}


def _is_error(line):
    text = line.split(" ", 1)[-1].lower()
    return line.startswith("stderr") and ("error" in text or "fatal" in text or "singular" in text
                                          or "not found" in text or "could not" in text)


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(text):
    """name = number lines of a batch log, last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# ngspice only warns on a co-simulator it could not load, and then runs on without it
LOAD_ERROR = re.compile(r"^\s*(Error|error|ERROR)\b|simulation\(s\) aborted|Simulation interrupted|"
                        r"Unable to open|mismatched XSPICE|co-simulator|could not find|no such file",
                        re.IGNORECASE)


def run_batch(deck_path, log_path, timeout=1800):
    """Run one deck in batch mode; a nonzero exit or an error line is a failure."""
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                                    cwd=os.path.dirname(os.path.abspath(deck_path)), timeout=timeout)
        status = f"exit {result.returncode}"
    except subprocess.TimeoutExpired:
        result, status = None, f"no end after {timeout} s"
    text = open(log_path).read()
    bad = [line for line in text.splitlines() if LOAD_ERROR.search(line)]
    if result is None or result.returncode != 0 or bad:
        raise SimulationError(f"{deck_path}: {status} " + " | ".join(bad[:3]))
    return text
