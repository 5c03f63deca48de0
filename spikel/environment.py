# Tool folders from the environment

import os
from pathlib import Path

# what each variable must point at, for the message
FOLDERS = {
    "PDK_ROOT": "the folder that holds sky130A",
    "FLOW_HOME": "the OpenROAD flow scripts' flow folder (the one with its Makefile)",
}


class MissingVariable(SystemExit):
    """Raised as an exit, so that a script stops with the message alone and no handler of bench errors
    can take it for a failed run."""


def required_path(name: str) -> Path:
    value = os.environ.get(name, "").strip()
    if not value:
        raise MissingVariable(f"{name} is not set: export {name} as {FOLDERS.get(name, 'a folder')}")
    return Path(value)


def pdk_root() -> Path:
    return required_path("PDK_ROOT")


def flow_home() -> Path:
    return required_path("FLOW_HOME")


# signoff holds one of its cores (its -j) for each run of a command bench and sets OMP_NUM_THREADS to
# the cores it holds. A bench that ran two simulations in such a run would put more simulations on the
# machine than it has cores, and each simulation then takes more CPU: a pump mismatch sample took 61.6
# CPU s on average with eight copies on this machine's 8 cores and 74.1 s with sixteen (2026-12-22).
def simulations_at_once(by_hand: int) -> int:
    """How many simulations a bench may run at once: under signoff, the cores that signoff holds for
    the run; by hand, `by_hand`."""
    if not os.environ.get("SIGNOFF_DIR", "").strip():
        return by_hand
    value = os.environ.get("OMP_NUM_THREADS", "").strip()
    if not value:
        return 1
    try:
        cores = int(value)
    except ValueError:
        raise ValueError(f"OMP_NUM_THREADS is {value!r}, not a whole number of cores") from None
    if cores < 1:
        raise ValueError(f"OMP_NUM_THREADS is {cores}, fewer than one core")
    return cores
