"""Content hash of a fit's sources"""

import hashlib
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The circuit as the fit simulates it (the leaf cells, the SPICE levels above them, the drawn
# core's script) and the code that writes the fit deck and reads its output. A pattern with a
# wildcard must match at least one file; a plain path must exist.
FIT_SOURCES = ("cells/*.spice", "spice/*.spice", "layout/pelad_core.tcl", "model/fit.py",
               "model/netlist.py", "model/ngspice.py")


class SourceError(RuntimeError):
    """A source of the fit is missing."""


def source_files(patterns=FIT_SOURCES, root=ROOT):
    """The files that the patterns name, in a fixed order, as paths relative to root."""
    root = Path(root)
    files = []
    for pattern in patterns:
        if any(ch in pattern for ch in "*?["):
            found = sorted(p for p in root.glob(pattern) if p.is_file())
            if not found:
                raise SourceError(f"no file matches {pattern} under {root}")
        else:
            found = [root / pattern]
            if not found[0].is_file():
                raise SourceError(f"source {pattern} is missing under {root}")
        files += [p.relative_to(root).as_posix() for p in found]
    return list(dict.fromkeys(files))


def content_hash(patterns=FIT_SOURCES, root=ROOT):
    """SHA-256 over each file's path, length and bytes, so that a renamed, moved or edited
    source changes it and a file's date does not."""
    digest = hashlib.sha256()
    for name in source_files(patterns, root):
        data = (Path(root) / name).read_bytes()
        digest.update(f"{name}\0{len(data)}\0".encode())
        digest.update(data)
    return digest.hexdigest()


def check_fit(path, root=ROOT):
    """Raise SourceError unless the fit file records the hash of today's sources."""
    with open(path, "rb") as fh:
        recorded = tomllib.load(fh).get("meta", {}).get("sources_sha256")
    corner = Path(path).stem
    refresh = f"refresh it with 'make fit CORNER={corner}' ('make fits' refits every corner)"
    if not recorded:
        raise SourceError(f"{path} records no hash of its sources: {refresh}")
    today = content_hash(FIT_SOURCES, root)
    if recorded != today:
        raise SourceError(f"{path} was fitted on sources {recorded[:12]}, today's are "
                          f"{today[:12]}: {refresh}")
