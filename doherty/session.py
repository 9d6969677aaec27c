import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy

from .ngspice import FAILURE, SpiceError

LIBRARY = "ngspice"


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


PRINTER = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One ngspice of the shared library, driven command by command so that a transient can be paused,
    altered and resumed. The library keeps one circuit per process, so a process holds one session.

    Vectors are looked up by their plain names. While the droop bench saved the branch currents of a
    few dozen sources and looked vectors up as v() and i(), its paused runs crashed or had the names of
    other vectors overwritten, and plain names cured that.

    A deck run here must hold no K element. Under valgrind, the droop bench (one K element) and the
    load-pull with TF1's full model (six) each read and wrote a 32-byte block that the library had freed,
    at the first resume after a pause: the library's code that checks the coupled inductors frees its
    list of them in one pass and reads it in the next. In CI that run once ended in "malloc(): unsorted
    double linked list corrupted". With the coupled halves written as a T, the same runs showed no
    invalid access. load() refuses a deck whose own lines hold a K element; it does not read the files
    that the deck includes.
    """

    def __init__(self, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.log = []
        self.lines = []
        self.exited = None
        path = ctypes.util.find_library(LIBRARY)
        if path is None:
            raise SpiceError("the ngspice shared library is not installed")
        os.environ.setdefault("OMP_NUM_THREADS", "1")
        self.library = ctypes.CDLL(path)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        # the callbacks must outlive the library's use of them
        self.callbacks = (PRINTER(self._print), STATUS(lambda text, number, data: 0), EXIT(self._exit),
                          DATA(0), INIT_DATA(0), BACKGROUND(lambda running, number, data: 0))
        self.library.ngSpice_Init(*self.callbacks, None)
        self.startup()

    def startup(self):
        """The start-up file that signoff writes for its own ngspice runs, which the library does not read."""
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder:
            raise SpiceError("SPICE_USERINIT_DIR is not set, so the kit's OSDI models can't be loaded; signoff sets it")
        path = Path(folder) / ".spiceinit"
        try:
            lines = path.read_text().split("\n")
        except OSError as error:
            raise SpiceError(f"{path}: cannot read ({error.strerror})") from None
        for line in lines:
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())

    # CALLBACKS
    def _print(self, text, number, data):
        line = text.decode(errors="replace")
        self.log.append(re.sub(r"^std(out|err) ", "", line))
        return 0

    def _exit(self, status, unload, quit, number, data):
        self.exited = status
        return 0

    # COMMANDS
    def command(self, text):
        """Run one ngspice command and fail on any error that it prints."""
        start = len(self.log)
        # The library keeps pointers into some command lines, so every line stays allocated for the
        # life of the session.
        line = ctypes.create_string_buffer(text.encode())
        self.lines.append(line)
        self.library.ngSpice_Command(line)
        printed = "\n".join(self.log[start:])
        self._write()
        if self.exited is not None:
            raise SpiceError(f"{self.name}: ngspice stopped with status {self.exited} at '{text}'")
        if failure := FAILURE.search(printed):
            raise SpiceError(f"{self.name}: ngspice printed '{failure.group(0).strip()}' at '{text.split()[0]}'; "
                             f"see {self.name}.out")
        return printed

    def load(self, deck):
        if coupled := [line.split()[0] for line in deck.split("\n") if re.match(r"\s*k\S*\s", line, re.I)]:
            raise SpiceError(f"{self.name}: the deck holds the K element {coupled[0]}; a paused transient with K "
                             "reads freed memory in the library, so write coupled halves as a T")
        path = self.folder / f"{self.name}.sp"
        path.write_text(deck)
        self.command(f"source {path}")

    def vector(self, name, start=0):
        """A vector of the current plot from its sample `start` on, copied: real, or complex after an AC
        analysis."""
        # looked up as v() or i() in a paused transient, vectors were seen to corrupt the library's heap
        plain = re.sub(r"^v\((.+)\)$", r"\1", name.strip(), flags=re.I)
        plain = re.sub(r"^i\((.+)\)$", r"\1#branch", plain, flags=re.I)
        info = self.library.ngGet_Vec_Info(plain.encode())
        if not info or info.contents.length < 1 or not (info.contents.real or info.contents.complex):
            raise SpiceError(f"{self.name}: the run did not save {name}")
        length = info.contents.length
        if info.contents.real:
            return numpy.ctypeslib.as_array(info.contents.real, shape=(length,))[start:].copy()
        pairs = numpy.ctypeslib.as_array(ctypes.cast(info.contents.complex, ctypes.POINTER(ctypes.c_double)),
                                         shape=(2 * length,))
        return pairs[2 * start::2] + 1j * pairs[2 * start + 1::2]

    def _write(self):
        (self.folder / f"{self.name}.out").write_text("\n".join(self.log) + "\n")
