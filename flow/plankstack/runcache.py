"""A flow's result kept in its run folder while the bytes of its inputs stay the same.

`make <view>` computes a view's result once; the tests of every CI stage and every
pytest-xdist worker call the same module function and read it. A flow (block, sta,
gds, drc, xor, lefcheck) keeps, beside its outputs, a record <name>.inputs.json:
  - the fingerprint of its inputs (Inputs): the sha256 of the bytes of every file it
    reads (views, committed files, its Tcl scripts, its own source and the modules
    it calls, the kit files its tools read) and of the settings it passes, each
    under a label that names no machine path; never a path's spelling or a time;
  - the sha256 of every output it left, so that an output changed or removed since
    (an edit, a stopped run) is never read as the result;
  - the result itself (JSON), and the run folder it was computed in (the result
    names files there by absolute path).
kept() returns the result only when all of that holds; otherwise the caller computes
and keep()s, the record written last (tools.write_atomic), after every output, so a
run stopped half-way leaves no record and the next call computes again. Callers hold
tools.locked(folder) around kept() and the computation: of two processes asking for
one result, the second waits and reads the first's.

The tool programs themselves (Magic, OpenROAD, OpenSTA, KLayout, netgen) are not
inputs, as in plankstack.extract's cache; nor is the thread count (make's JOBS), which
changes how fast a tool runs, not what the flow checks."""
import hashlib
import json
import os
from pathlib import Path

from . import kit, tools


def file_sha256(path):
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for chunk in iter(lambda: f.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


class Inputs:
    """The fingerprint of a flow's inputs: labelled byte strings, in the order added
    (each with its label and length, so no two lists of inputs run together)."""

    def __init__(self, what):
        self._h = hashlib.sha256()
        self.text("flow", what)

    def add(self, label, data):
        self._h.update(f"{label} {len(data)}\n".encode())
        self._h.update(data)
        return self

    def text(self, label, value):
        return self.add(label, str(value).encode())

    def data(self, label, value):
        """A setting (numbers, names, lists, dicts) as canonical JSON."""
        return self.add(label, json.dumps(value, sort_keys=True, default=str).encode())

    def file(self, label, path):
        return self.add(label, Path(path).read_bytes())

    def files(self, label, paths_):
        """Several files, each under label/<its name>, in the order given."""
        for p in paths_:
            self.file(f"{label}/{Path(p).name}", p)
        return self

    def modules(self, *mods):
        """The source of Python modules the flow runs (its own and its helpers'),
        labelled by file name (a module run with `python -m` has no package name)."""
        for m in mods:
            self.file(f"module {Path(m.__file__).name}", m.__file__)
        return self

    def kit_magic(self):
        """The kit's Magic set-up (every file beside its magicrc: the magicrc, the tech
        file, the Tcl start-up), as plankstack.extract's fingerprint takes it."""
        folder = kit.magicrc().parent
        return self.files("kit magic", sorted(p for p in folder.iterdir() if p.is_file()))

    def hexdigest(self):
        return self._h.hexdigest()


def record_path(folder, name):
    return Path(folder) / f"{name}.inputs.json"


def kept(folder, name, fingerprint):
    """The result kept in folder under name for this fingerprint, or None (no record,
    another fingerprint, another run folder, or an output missing or changed)."""
    folder = Path(folder).resolve()
    try:
        rec = json.loads(record_path(folder, name).read_text())
    except (OSError, ValueError):
        return None
    if rec.get("fingerprint") != fingerprint or rec.get("folder") != str(folder):
        return None
    for rel, sha in rec.get("outputs", {}).items():
        p = folder / rel
        if not p.is_file() or file_sha256(p) != sha:
            return None
    return rec.get("result")


def forget(folder, name):
    """Drop the record before computing again (a run stopped half-way then leaves none)."""
    record_path(folder, name).unlink(missing_ok=True)


def keep(folder, name, fingerprint, result, outputs):
    """Record result (JSON-able, not None) for fingerprint, with the sha256 of each
    output file (absolute, or relative to folder); written last, atomically."""
    if result is None:
        raise ValueError("runcache.keep: a result of None reads as no result")
    folder = Path(folder).resolve()
    outs = {}
    for p in outputs:
        p = Path(p) if Path(p).is_absolute() else folder / p
        if not p.is_file():
            raise FileNotFoundError(f"{p}: an output the record would name is missing")
        outs[os.path.relpath(p, folder)] = file_sha256(p)
    rec = {"fingerprint": fingerprint, "folder": str(folder), "outputs": outs, "result": result}
    tools.write_atomic(record_path(folder, name), json.dumps(rec, indent=1, sort_keys=True) + "\n")
    return result


def as_json(value):
    """value as a JSON round trip gives it back (tuples as lists, paths as strings):
    what a computed result and a kept one both are, so the two never differ in type."""
    return json.loads(json.dumps(value, default=str))
