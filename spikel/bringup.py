"""The C bring-up routine through ctypes."""

import ctypes
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "libspikel_bringup.so"
HEADER = ROOT / "sw" / "spikel_bringup.h"

OK = 0
ERROR_ARGUMENT = -1
ERROR_BUS = -2
ERROR_N_REFUSED = -3
ERROR_RESET = -4
ERROR_CAL_FAIL = -5
ERROR_TIMEOUT = -6

RESET_POLLS = 32
LOCK_POLLS = 4096

READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint32))
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)


class Bus(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("context", ctypes.c_void_p)]


class BringupError(RuntimeError):
    pass


@dataclass
class Outcome:
    code: int
    name: str
    polls: int


def build() -> Path:
    """Build the library from source with make sw."""
    try:
        result = subprocess.run(["make", "-s", "-C", str(ROOT), "sw"], capture_output=True, text=True)
    except FileNotFoundError:
        raise BringupError("make is not installed, so the bring-up library cannot be built") from None
    if result.returncode != 0:
        raise BringupError(f"make sw failed: {(result.stderr or result.stdout).strip()}")
    if not LIBRARY.is_file():
        raise BringupError(f"make sw wrote no {LIBRARY}")
    return LIBRARY


def load(path: Path = LIBRARY) -> ctypes.CDLL:
    if not Path(path).is_file():
        raise BringupError(f"no bring-up library {path} (make sw builds it)")
    library = ctypes.CDLL(str(path))
    library.spikel_bringup.argtypes = [ctypes.POINTER(Bus), ctypes.c_uint32, ctypes.c_uint32,
                                       ctypes.POINTER(ctypes.c_uint32)]
    library.spikel_bringup.restype = ctypes.c_int
    library.spikel_result_name.argtypes = [ctypes.c_int]
    library.spikel_result_name.restype = ctypes.c_char_p
    return library


def run(library: ctypes.CDLL, registers, n: int, max_polls: int = LOCK_POLLS) -> Outcome:
    """Run spikel_bringup on registers, whose read(offset) returns (value, bus_error) and whose
    write(offset, value) returns bus_error."""
    raised = []

    # An exception cannot cross the C frames, so it is kept, reported to the routine as a bus error
    # and raised again once the routine returns.
    def read(context, offset, value):
        try:
            data, error = registers.read(offset)
            value[0] = data
            return int(bool(error))
        except BaseException as exception:
            raised.append(exception)
            return 1

    def write(context, offset, value):
        try:
            return int(bool(registers.write(offset, value)))
        except BaseException as exception:
            raised.append(exception)
            return 1

    bus = Bus(READ(read), WRITE(write), None)
    polls = ctypes.c_uint32(0)
    code = library.spikel_bringup(ctypes.byref(bus), n, max_polls, ctypes.byref(polls))
    if raised:
        raise raised[0]
    return Outcome(code, library.spikel_result_name(code).decode(), polls.value)
