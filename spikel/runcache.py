"""Finished ngspice fit runs, kept by the content of everything that the run reads.

The model, logic and loop benches fit the model from the same block runs, and a planted fault that
leaves the circuits alone (a patch to the RTL, say) repeats them unchanged. A run here is keyed by a
hash of its deck with the corner's header and the blocks' netlist written out in full, the ngspice
start-up file that signoff hands over, and the ngspice version. A run whose inputs differ in any byte
gets a new key and runs again; a planted circuit fault therefore always runs afresh.

One entry is a folder of the files that the run wrote, made by a finished, error-free run only, and
renamed into place whole. A run that another process is making is waited for through a lock file.
"""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import tempfile
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "runcache"
FORMAT = "spikel run cache 1"
COMPLETE = ".complete"
COMMENT = re.compile(rb"^[ \t]*\*.*\n?", re.MULTILINE)
SOURCE_PATH = re.compile(rb"^[ \t]*setcs[ \t]+sourcepath\b.*$", re.MULTILINE | re.IGNORECASE)
KIT_FILE = re.compile(r"^\s*\.(?:include|lib)\s+\"?([^\s\"]+)", re.MULTILINE | re.IGNORECASE)

_version: str | None = None


class CacheError(RuntimeError):
    pass


def ngspice_version() -> str:
    """The version banner of the ngspice on the path, read once."""
    global _version
    if _version is None:
        try:
            result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise CacheError(f"cannot ask ngspice for its version ({error})") from error
        banner = (result.stdout + result.stderr).strip()
        if result.returncode != 0 or "ngspice" not in banner.lower():
            raise CacheError(f"ngspice -v gave no version ({result.returncode}: {banner[:200]!r})")
        _version = banner
    return _version


def start_up_files(environment=os.environ) -> list[tuple[str, bytes]]:
    """The start-up files that ngspice reads from SPICE_USERINIT_DIR, with their contents."""
    folder = environment.get("SPICE_USERINIT_DIR", "")
    if not folder:
        return []
    found = []
    for name in (".spiceinit", "spice.rc"):
        path = Path(folder) / name
        if path.is_file():
            found.append((name, path.read_bytes()))
    return found


def key(deck: str, includes: dict[str, Path], environment=os.environ) -> str:
    """Hash of the deck with each of the named .include lines replaced by that file's content."""
    digest = hashlib.sha256()

    def add(label: str, data: bytes) -> None:
        digest.update(f"{label} {len(data)}\n".encode())
        digest.update(data)

    add("format", FORMAT.encode())
    add("ngspice", ngspice_version().encode())

    # signoff's start-up file names the project's root as ngspice's source path, which differs in the
    # copy that a planted fault runs in; it matters only to relative file names, so it is left out
    # of the key when the deck and the files it includes name none
    named = KIT_FILE.findall(deck)
    for path in includes.values():
        if path.is_file():
            named += KIT_FILE.findall(path.read_text(errors="replace"))
    absolute = all(Path(name).is_absolute() for name in named)
    for name, data in start_up_files(environment):
        if absolute:
            data = SOURCE_PATH.sub(b"", data)
        add(f"start-up {name}", data)
    replaced = 0
    for line in deck.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith(".include ") and stripped.split(None, 1)[1] in includes:
            path = includes[stripped.split(None, 1)[1]]
            try:
                text = path.read_bytes()
            except OSError as error:
                raise CacheError(f"cannot read {path} for the run's key ({error})") from error

            # signoff heads each bench's netlist with a comment naming the bench
            add("include", COMMENT.sub(b"", text))
            # the kit's model files, which the header names by path, by their size and time
            for named in KIT_FILE.findall(text.decode(errors="replace")):
                try:
                    status = Path(named).stat()
                except OSError as error:
                    raise CacheError(f"cannot read {named}, named in {path} ({error})") from error
                add("kit file", f"{named} {status.st_size} {status.st_mtime_ns}".encode())
            replaced += 1
        else:
            add("line", line.encode())
    if replaced != len(includes):
        raise CacheError(f"{len(includes)} files named for the key, {replaced} .include lines found for them")
    return digest.hexdigest()


@contextmanager
def _locked(entry: Path):
    STORE.mkdir(parents=True, exist_ok=True)
    with open(entry.with_suffix(".lock"), "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def _complete(entry: Path) -> bool:
    return (entry / COMPLETE).is_file()


def restore(entry: Path, folder: Path) -> None:
    """Copy a finished entry's files into the run folder."""
    names = (entry / COMPLETE).read_text().splitlines()
    for name in names:
        source = entry / name
        if not source.is_file():
            raise CacheError(f"{entry} lists {name}, which is missing")
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)


def store(entry: Path, folder: Path) -> None:
    """Keep every file of a finished run folder as the entry, renamed into place whole."""
    names = sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())
    staging = Path(tempfile.mkdtemp(prefix=entry.name + ".", dir=STORE))
    for name in names:
        target = staging / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(folder / name, target)
    (staging / COMPLETE).write_text("".join(name + "\n" for name in names))
    if entry.exists():
        shutil.rmtree(entry)
    staging.rename(entry)


def run(deck: str, includes: dict[str, Path], folder: Path, simulate) -> bool:
    """Fill folder with the run's files: from the store when an entry with the deck's key exists,
    otherwise by simulate(), whose finished folder is then stored. simulate raises on a failed run,
    and nothing is stored then. Returns True when the files came from the store."""
    entry = STORE / key(deck, includes)
    with _locked(entry):
        if _complete(entry):
            restore(entry, folder)
            return True
        simulate()
        store(entry, folder)
        return False
