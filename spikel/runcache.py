"""Store of finished ngspice runs."""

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
DECK = "run.sp"
SOURCE_PATH = re.compile(rb"^[ \t]*setcs[ \t]+sourcepath\b.*$", re.MULTILINE | re.IGNORECASE)
KIT_FILE = re.compile(r"^\s*\.(?:include|lib)\s+\"?([^\s\"]+)", re.MULTILINE | re.IGNORECASE)

_version: str | None = None


class CacheError(RuntimeError):
    pass


class Uncacheable(CacheError):
    """The deck names a file that the key cannot pin down, so the run is always simulated."""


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


def _lines(text: str) -> list[str]:
    """Lines as ngspice reads them: no comment or blank lines, continuations joined."""
    lines = []
    for line in text.splitlines():
        line = line.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instances(text: str) -> set[str]:
    """Every word of the X lines of a text, after the instance name, that may name a subcircuit.

    Nodes and parameter values are taken too, so that a line written as w = 1 cannot hide the
    subcircuit before it; a node that happens to share a block's name only costs a stored run."""
    used = set()
    for line in _lines(text):
        words = line.split()
        if words[0][0] in "xX":
            used |= {word.lower() for word in words[1:] if "=" not in word}
    return used


def netlist_text(text: str, used: set[str] | None = None) -> str:
    """A netlist as ngspice reads it, for a key: no comment or blank lines, continuations joined and
    subcircuits in name order, since signoff and the benches write the same blocks in other orders,
    spacing and headings. With used, only the subcircuits that those names reach are kept."""
    blocks, top, current = {}, [], None
    for line in _lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            current = [line]
            blocks.setdefault(words[1].lower(), []).append(current)
        elif current is not None:
            current.append(line)
            if words[0].lower() == ".ends":
                current = None
        else:
            top.append(line)
    if any(len(found) > 1 for found in blocks.values()):
        raise Uncacheable("a subcircuit is defined twice, so its order matters")

    # follow the instances from the deck down through the blocks
    if used is None:
        kept = set(blocks)
    else:
        kept, waiting = set(), [name for name in used if name in blocks]
        while waiting:
            name = waiting.pop()
            if name not in kept:
                kept.add(name)
                waiting += [inner for inner in instances("\n".join(blocks[name][0])) if inner in blocks]
    ordered = ["\n".join(blocks[name][0]) for name in sorted(kept)]
    return "\n".join(top + ordered) + "\n"


def _is_kit(path: Path) -> bool:
    return path.resolve().is_relative_to(Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve())


def _file_identity(path: Path) -> bytes:
    """A kit file by its path, size and time; a project file by its content."""
    try:
        if _is_kit(path):
            status = path.stat()
            return f"{path} {status.st_size} {status.st_mtime_ns}".encode()
        return path.read_bytes()
    except OSError as error:
        raise CacheError(f"cannot read {path} for the run's key ({error})") from error


def key(deck: str, includes: dict[str, Path], environment=os.environ) -> str:
    """Hash of the deck and of every file that it includes: the named header and netlist by what
    ngspice reads of them, the kit's files by path, size and time, any other file by its content."""
    digest = hashlib.sha256()

    def add(label: str, data: bytes) -> None:
        digest.update(f"{label} {len(data)}\n".encode())
        digest.update(data)

    add("format", FORMAT.encode())
    add("ngspice", ngspice_version().encode())
    texts = {}
    for name, path in includes.items():
        try:
            texts[name] = path.read_text()
        except OSError as error:
            raise CacheError(f"cannot read {path} for the run's key ({error})") from error

    # signoff's start-up file names the project's root as ngspice's source path, which differs in the
    # copy that a planted fault runs in; it matters only to relative file names, so it is left out
    # of the key when the deck and the files it includes name none
    named = KIT_FILE.findall(deck) + [found for text in texts.values() for found in KIT_FILE.findall(text)]
    absolute = all(Path(name).is_absolute() for name in named)
    for name, data in start_up_files(environment):
        if absolute:
            data = SOURCE_PATH.sub(b"", data)
        add(f"start-up {name}", data)

    # only the blocks that the deck reaches count, so that a change to another block keeps the key
    used = instances(deck)
    for line in deck.splitlines():
        match = KIT_FILE.match(line)
        if match and match.group(1) not in includes and Path(match.group(1)).is_file() \
                and not _is_kit(Path(match.group(1))):
            used |= instances(Path(match.group(1)).read_text(errors="replace"))

    replaced = 0
    for line in deck.splitlines():
        match = KIT_FILE.match(line)
        if match and match.group(1) in includes:
            text = texts[match.group(1)]
            add("include", netlist_text(text, used).encode())
            for inner in KIT_FILE.findall(text):
                add("included file", _file_identity(Path(inner)))
            replaced += 1
        elif match:
            if not Path(match.group(1)).is_absolute():
                raise Uncacheable(f"the deck includes {match.group(1)} by a relative name")
            add("line", line.encode())
            add("included file", _file_identity(Path(match.group(1))))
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


def restore(entry: Path, folder: Path, keep=DECK) -> None:
    """Copy a finished entry's files into the run folder, keeping the folder's own deck, which names
    this run's header and netlist."""
    names = (entry / COMPLETE).read_text().splitlines()
    for name in names:
        source = entry / name
        if not source.is_file():
            raise CacheError(f"{entry} lists {name}, which is missing")
        target = folder / name
        if name == keep and target.is_file():
            continue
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
    try:
        entry = STORE / key(deck, includes)
    except Uncacheable:
        simulate()
        return False
    with _locked(entry):
        if _complete(entry):
            restore(entry, folder)
            return True
        simulate()
        store(entry, folder)
        return False
