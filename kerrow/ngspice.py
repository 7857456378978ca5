import ctypes
import ctypes.util
import os
import re
import shutil
import tempfile
import threading
from pathlib import Path

import numpy as np

LIBRARY_ENV = "KERROW_LIBNGSPICE"
DEFAULT_LIBRARIES = ("/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so")

# Lines of ngspice's output after which no result of that command is worth anything.
ERROR_LINE = re.compile(
    r"^\s*(error\b|fatal\b|error:)|simulation\(s\) aborted|timestep too small|no such command|"
    r"^\s*undefined parameter|unable to open|could not find|cannot open|too (few|many) parameters|"
    r"unknown (subckt|model|device|parameter)|is not a valid|could not be found|"
    r"singular matrix|gmin stepping failed|source stepping failed|interrupted due to error|"
    r"mismatched|unrecognized",
    re.I,
)
FAILED_MEAS = re.compile(r"^\s*(?:\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!|error: measure\s+(\S+))", re.I)
MEAS_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)")


class NgspiceError(RuntimeError):
    """An ngspice run that failed; the message is ngspice's own."""


class NgspiceExit(NgspiceError):
    """ngspice made a controlled exit: the library cannot run again in this process (ngspice 45
    recovers neither on its own nor through a second ngSpice_Init, and a later load can crash)."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("vname", ctypes.c_char_p),
        ("vtype", ctypes.c_int),
        ("vflags", ctypes.c_short),
        ("vrealdata", ctypes.POINTER(ctypes.c_double)),
        ("vcompdata", ctypes.c_void_p),
        ("vlength", ctypes.c_int),
    ]


# Sent at start: one thread, the kit's BSIM compatibility mode (nf against W), no model checks.
SETTINGS = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set noaskquit", "set numdgt=10")

_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_SESSION = None
_SESSION_PID = None
_INIT_DIR = None
_LOCK = threading.Lock()


def library_path():
    """The libngspice to load: $KERROW_LIBNGSPICE, else the system's."""
    if os.environ.get(LIBRARY_ENV):
        path = os.environ[LIBRARY_ENV]
        if not os.path.exists(path):
            raise NgspiceError(f"{LIBRARY_ENV}={path}: no such file")
        return path
    for path in DEFAULT_LIBRARIES:
        if os.path.exists(path):
            return path
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise NgspiceError("libngspice not found (set KERROW_LIBNGSPICE)")
    return found


def use_init_dir(folder):
    """The folder where this process's ngspice will find its .spiceinit; a worker gives its run folder,
    which outlives a worker killed while ngspice starts."""
    global _INIT_DIR
    _INIT_DIR = folder


def session(init_dir=None):
    """This process's one ngspice, started on first use (after fork, never inherited)."""
    global _SESSION, _SESSION_PID
    with _LOCK:
        if _SESSION is None or _SESSION_PID != os.getpid():
            _SESSION = Session(init_dir=init_dir or _INIT_DIR)
            _SESSION_PID = os.getpid()
        if _SESSION.dead:
            raise NgspiceExit("ngspice exited earlier in this process and cannot run again here")
        return _SESSION


class Session:
    """libngspice in shared mode: one thread, commands run in the foreground."""

    def __init__(self, path=None, init_dir=None):
        os.environ["OMP_NUM_THREADS"] = "1"
        self.lib = ctypes.CDLL(path or library_path())
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.restype = ctypes.c_int
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngSpice_Circ.restype = ctypes.c_int
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lines = []
        self.exited = None
        self.dead = False
        # The callbacks must outlive the library's use of them.
        self._callbacks = (
            _SEND_CHAR(self._on_char), _SEND_STAT(lambda *_: 0), _CONTROLLED_EXIT(self._on_exit),
            _SEND_DATA(lambda *_: 0), _SEND_INIT_DATA(lambda *_: 0), _BG_RUNNING(lambda *_: 0))
        # a user's ~/.spiceinit must not change the models' behaviour, so ngspice is pointed at a folder
        # of our own (ngSpice_nospiceinit, the library's switch for this, crashes ngSpice_Init in
        # ngspice 45); ngspice reads the file only in ngSpice_Init, so a folder made here goes after it
        made = init_dir is None
        init_dir = Path(init_dir or tempfile.mkdtemp(prefix="kerrow-spiceinit-"))
        try:
            init_dir.mkdir(parents=True, exist_ok=True)
            (init_dir / ".spiceinit").write_text("\n".join(SETTINGS) + "\n")
            os.environ["SPICE_USERINIT_DIR"] = str(init_dir)
            self.lib.ngSpice_Init(*self._callbacks, None)
        finally:
            if made:
                shutil.rmtree(init_dir, ignore_errors=True)
        for setting in SETTINGS:
            self.command(setting)
        self.version = self._version()

    def _on_char(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _on_exit(self, status, immediate, quit_, _ident, _user):
        self.exited = (status, bool(immediate), bool(quit_))
        return 0

    def _version(self):
        self.lines = []
        self.lib.ngSpice_Command(b"version -s")
        found = [re.search(r"ngspice-\S+", line) for line in self.lines]
        found = [m.group(0) for m in found if m]
        if not found:
            raise NgspiceError("ngspice printed no version: " + self._tail())
        return found[0]

    def _check(self, what):
        if self.exited is not None:
            status = self.exited
            self.exited = None
            self.dead = True
            raise NgspiceExit(f"{what}: ngspice exited (status {status[0]}): {self._tail()}")
        errors = [line.strip() for line in self.lines if ERROR_LINE.search(line) and not FAILED_MEAS.match(line)]
        if errors:
            raise NgspiceError(f"{what}: " + " | ".join(errors[:4]))

    def _tail(self):
        return " | ".join(line.strip() for line in self.lines[-4:] if line.strip())

    def _alive(self, what):
        if self.dead:
            raise NgspiceExit(f"{what}: ngspice exited earlier in this process and cannot run again here")

    def command(self, text):
        """Run one ngspice command; its output lines are returned; an error line raises."""
        self._alive(text)
        self.lines = []
        status = self.lib.ngSpice_Command(text.encode())
        self._check(text)
        if status != 0:
            raise NgspiceError(f"{text}: ngspice returned {status}: {self._tail()}")
        return list(self.lines)

    def load(self, deck_text, name="deck"):
        """Parse a whole deck (title line first, .end last)."""
        lines = [line for line in deck_text.split("\n")]
        if not any(line.strip().lower() == ".end" for line in lines):
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self._alive(f"loading {name}")
        self.lines = []
        self.lib.ngSpice_Circ(array)
        self._check(f"loading {name}")
        return list(self.lines)

    def run(self, analysis):
        """Run an analysis (tran, op, dc) and return the measured values printed by the deck's .meas."""
        out = self.command(analysis)
        failed = [m.group(1) or m.group(2) for m in map(FAILED_MEAS.match, out) if m]
        if failed:
            raise NgspiceError(f"{analysis}: measurement failed: {', '.join(failed)}")
        return {m.group(1).lower(): float(m.group(2)) for m in map(MEAS_VALUE.match, out) if m}

    def vector(self, name):
        """A real vector of the current plot, as a numpy array; a missing one raises."""
        self._alive(f"vector {name}")
        self.lines = []
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.vrealdata or info.contents.vlength <= 0:
            raise NgspiceError(f"vector {name} is missing from plot {self.plot()}")
        length = info.contents.vlength
        return np.ctypeslib.as_array(info.contents.vrealdata, shape=(length,)).copy()

    def plot(self):
        name = self.lib.ngSpice_CurPlot()
        return name.decode() if name else ""

    def measure(self, line):
        """An interactive `meas` on the current plot; a failed one raises."""
        out = self.command(line)
        name = line.split()[2].lower()
        for m in map(MEAS_VALUE.match, out):
            if m and m.group(1).lower() == name:
                return float(m.group(2))
        raise NgspiceError(f"{line}: measurement failed: {self._tail() or 'no value printed'}")

    def alter(self, text):
        self.command(f"alter {text}")

    def destroy(self):
        """Free every plot: a kept transient costs up to 300 kB."""
        self.command("destroy all")

    def remove_circuit(self):
        self.command("remcirc")


def quietly(free):
    """Runs one freeing step (session.destroy, session.remove_circuit) and drops its error. Called only
    while a failed run's error is raised, which a second error from freeing must not replace."""
    try:
        free()
    except NgspiceError:
        pass


def run_deck(text, read):
    """Loads and runs one deck in this process's session and returns read(session) on its plot; the
    plot and the circuit are freed either way."""
    live = session()
    live.load(text, name=text.split("\n", 1)[0].lstrip("* "))
    try:
        live.run("run")
        found = read(live)
    except Exception:
        quietly(live.destroy)
        quietly(live.remove_circuit)
        raise
    live.destroy()
    live.remove_circuit()
    return found
