"""Icarus runs of pl_bshift8 on the vectors of plankstack.bshift_model.

The testbench tests/cases/bshift8/tb_pl_bshift8.v drives CLK, SLEEP, D, SH and DIR
from one vector file and compares Y and P after each vector (the vector format: the
module doc of plankstack.bshift_model). run() compiles the testbench with the given
sources once and runs it on each vector file, one vvp session per file, in one run
folder; it is also the gate-level simulation of a netlist of the same top:

    from plankstack import rtlsim
    res = rtlsim.run([netlist, *rtlsim.hd_models()], rtlsim.committed_vectors(), "gls",
                     defines=("USE_POWER_PINS", "FUNCTIONAL", "UNIT_DELAY=#1"))
    res.ok, res.passed, res.failed, res.failures

With USE_POWER_PINS the top has VPWR and VGND ports, tied to 1 and 0 by the bench.

Run: PYTHONPATH=flow python3 -m plankstack.rtlsim [--park HEX] [vector files]
     the RTL (rtl/pl_bshift8.v) on the committed vectors (or the files named) in
     build/rtl; exit 1 on a failure (make rtl).
"""
import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import bshift_model, kit, paths

RTL = bshift_model.RTL
TESTBENCH = bshift_model.VECTORS / "tb_pl_bshift8.v"
TB_TOP = "tb_pl_bshift8"
OWN_FILES = ("tb.vvp", "iverilog.cmd", "iverilog.out")

_FAIL = re.compile(r"^FAIL\s+(.*)$")
_RESULT = re.compile(r"^RESULT pass=(\d+) fail=(\d+) vectors=(\d+) error=(\d+)$")
# $readmemh warns when a file holds fewer words than the bench's memory: every file does
_READMEM_SHORT = re.compile(r"^WARNING: .*\$readmemh\(.*\): Not enough words in the file")


@dataclass
class Failure:
    """One vector whose Y or P differed: its file, its index among the file's vectors
    (from 0), the file's line, and the fields the bench printed (hex strings: op, d,
    sh, dir, y, p, want_y, want_p; an unknown output shows x)."""
    file: str
    vector: int
    line: int
    fields: dict

    def __str__(self):
        f = self.fields
        return (f"{self.file}:{self.line}: vector {self.vector} op {f['op']} D={f['d']} SH={f['sh']} "
                f"DIR={f['dir']}: Y={f['y']} P={f['p']}, expected Y={f['want_y']} P={f['want_p']}")


@dataclass
class FileResult:
    file: str
    vectors: int
    passed: int
    failed: int
    failures: list = field(default_factory=list)


@dataclass
class Result:
    """run()'s outcome: per file, and summed; ok when every vector of every file passed."""
    folder: Path
    files: list = field(default_factory=list)

    @property
    def passed(self):
        return sum(f.passed for f in self.files)

    @property
    def failed(self):
        return sum(f.failed for f in self.files)

    @property
    def failures(self):
        return [x for f in self.files for x in f.failures]

    @property
    def ok(self):
        return bool(self.files) and self.failed == 0 and all(f.passed == f.vectors for f in self.files)

    def summary(self):
        lines = [f"rtl: {f.file}: {f.passed}/{f.vectors} passed" + (f", {f.failed} failed" if f.failed else "")
                 for f in self.files]
        lines += [f"  FAIL {x}" for x in self.failures]
        return "\n".join(lines)


def hd_models():
    """The kit's Verilog models of sky130_fd_sc_hd (primitives first), for a gate-level run."""
    verilog = kit.hd_dir() / "verilog"
    return [verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v"]


def committed_vectors():
    return [bshift_model.VECTORS / name for name in bshift_model.FILES]


def run_folder(folder=None):
    """folder as given if absolute; a relative one under build/rtl; None: build/rtl."""
    if folder is None:
        return paths.run_dir("rtl")
    folder = Path(folder)
    if not folder.is_absolute():
        folder = paths.BUILD / "rtl" / folder
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def param_text(params):
    """{'PARK': 0xff} -> "#(.PARK(8'hff))" (an int is written as 8'h.., a str as is)."""
    if not params:
        return ""
    items = []
    for k, v in params.items():
        if not re.fullmatch(r"[A-Za-z_]\w*", k):
            raise ValueError(f"parameter name '{k}'")
        items.append(f".{k}({_int_literal(v)})")
    return "#(" + ", ".join(items) + ")"


def _int_literal(v):
    if isinstance(v, str):
        return v
    if not isinstance(v, int) or v < 0:
        raise ValueError(f"parameter value {v!r}")
    return f"{max(1, v.bit_length())}'h{v:x}" if v > 0xFF else f"8'h{v:02x}"


def compile_bench(sources, folder, top="pl_bshift8", defines=(), params=None):
    """iverilog of the testbench with sources; the .vvp file."""
    folder = Path(folder)
    vvp = folder / "tb.vvp"
    cmd = ["iverilog", "-s", TB_TOP, "-o", str(vvp), f"-DDUT={top}"]
    pt = param_text(params)
    if pt:
        cmd.append(f"-DDUT_PARAMS={pt}")
    cmd += [f"-D{d}" for d in defines]
    missing = [str(s) for s in sources if not Path(s).is_file()]
    if missing:
        raise FileNotFoundError(f"rtlsim: sources missing: {', '.join(missing)}")
    cmd += [str(TESTBENCH)] + [str(s) for s in sources]
    (folder / "iverilog.cmd").write_text(" ".join(cmd) + "\n")
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=folder)
    (folder / "iverilog.out").write_text(proc.stdout + proc.stderr)
    if proc.returncode:
        raise RuntimeError(f"rtlsim: iverilog failed (exit {proc.returncode}):\n{proc.stdout}{proc.stderr}")
    return vvp


def parse_output(text, name, lines):
    """The bench's printout for one file -> FileResult; lines: the file's line number of
    each vector (bshift_model.read_vectors)."""
    failures, result = [], None
    errors = []
    for ln in text.splitlines():
        ln = ln.strip()
        m = _FAIL.match(ln)
        if m:
            fields = dict(t.split("=", 1) for t in m.group(1).split())
            k = int(fields.pop("vector"))
            failures.append(Failure(name, k, lines[k] if k < len(lines) else 0, fields))
            continue
        if ln.startswith("ERROR"):
            errors.append(ln)
        m = _RESULT.match(ln)
        if m:
            result = [int(g) for g in m.groups()]
    if result is None:
        raise RuntimeError(f"rtlsim: {name}: the bench printed no RESULT line:\n{text}")
    passed, failed, count, error = result
    if error or errors:
        raise RuntimeError(f"rtlsim: {name}: the bench stopped: {' / '.join(errors) or 'error'}")
    if count != len(lines):
        raise RuntimeError(f"rtlsim: {name}: the bench ran {count} vectors, the file holds {len(lines)}")
    if failed != len(failures) or passed + failed != count:
        raise RuntimeError(f"rtlsim: {name}: counts do not add up (pass {passed}, fail {failed}, "
                           f"{len(failures)} FAIL lines, {count} vectors)")
    return FileResult(name, count, passed, failed, failures)


def run(sources, vector_files, folder, top="pl_bshift8", defines=(), params=None):
    """Compile tests/cases/bshift8/tb_pl_bshift8.v with sources (Verilog files: the RTL,
    or a netlist and the cells' models) for the top `top`, with defines (iverilog -D:
    'USE_POWER_PINS', 'UNIT_DELAY=#1', ...) and params ({'PARK': 0xff}: the top's
    parameters overridden), then run it on each vector file. folder: the run folder
    (run_folder(): absolute as given, relative under build/rtl); it keeps the compiled
    bench (tb.vvp, iverilog.cmd, iverilog.out) and one <file>.out per vector file, and
    those (only) are removed first. Returns a Result;
    raises when the bench cannot run or a file is not read through to its end line."""
    folder = run_folder(folder)
    for p in [folder / n for n in OWN_FILES] + list(folder.glob("*.out")):
        p.unlink(missing_ok=True)
    vector_files = [Path(v).resolve() for v in vector_files]
    if not vector_files:
        raise ValueError("rtlsim: no vector files")
    names = [v.name for v in vector_files]
    if len(set(names)) != len(names):
        raise ValueError(f"rtlsim: vector files with one name: {names}")
    lines = {}
    for v in vector_files:
        if not v.is_file():
            raise FileNotFoundError(f"rtlsim: no vector file {v}")
        lines[v] = [n for n, _ in bshift_model.read_vectors(v)]
    vvp = compile_bench(sources, folder, top, defines, params)
    result = Result(folder)
    for v in vector_files:
        proc = subprocess.run(["vvp", "-n", str(vvp), f"+vectors={v}"], capture_output=True, text=True, cwd=folder)
        out = proc.stdout + "".join(ln + "\n" for ln in proc.stderr.splitlines() if not _READMEM_SHORT.match(ln))
        (folder / f"{v.stem}.out").write_text(out)
        if proc.returncode:
            raise RuntimeError(f"rtlsim: vvp on {v.name} failed (exit {proc.returncode}):\n{out}")
        result.files.append(parse_output(out, v.name, lines[v]))
    return result


def main(argv=None):
    kit.check()
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("vectors", nargs="*", type=Path, help="default: tests/cases/bshift8/*.hex")
    ap.add_argument("--park", type=lambda s: int(s, 16), default=None, help="PARK in hex (default: the RTL's)")
    args = ap.parse_args(argv)
    files = args.vectors or committed_vectors()
    params = None if args.park is None else {"PARK": args.park}
    print(f"rtl: start {RTL.relative_to(paths.ROOT)} on {len(files)} vector file(s)")
    res = run([RTL], files, None, params=params)
    print(res.summary())
    where = res.folder.relative_to(paths.ROOT) if res.folder.is_relative_to(paths.ROOT) else res.folder
    print(f"rtl: done, {res.passed} passed, {res.failed} failed (run folder {where})")
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
