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
