"""What the flows share: running an external tool (Magic, ngspice, netgen, KLayout,
OpenROAD, OpenSTA) in a run folder, reading plgen's cell summary, and the main() of a
flow that checks cells one at a time.

Every tool runs with a fresh temporary HOME (KLayout creates ~/.klayout, yosys
~/.local/state: toolchain.md says always) and closed stdin (a batch tool waiting for
input would hang the flow); its stdout + stderr are returned and, when the caller
names a log, kept there next to its inputs."""
import argparse
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from contextlib import contextmanager
from pathlib import Path

import yaml

from . import kit, paths

# ngspice's start-up file, written into every ngspice run folder (toolchain.md sec. 5):
# HSPICE compatibility mode for the kit's models, no model-parameter check, and one
# thread per session (this build runs BSIM3/4 with OpenMP; the cores are shared).
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# Leakage operating points, one convention for every flow that measures leakage (the
# characteriser, the independent bench, the leakage bench of the datasheets):
#  - The leakage of a state is VDD x the current the cell returns through its ground
#    pins (VGND, VNB), each on a 0 V source: the static power the supply and the input
#    drivers together deliver. The supply side of a stack that leaks femtoamps is below
#    what ngspice resolves at a 1.8 V node (pl_nand4_4, tt, all inputs 0: 0 A through
#    VPWR where the ground side read 3.78 fA; it moved in steps of about 3.5e-18 A);
#    the ground pins sit at 0 V, where the device currents are resolved.
#  - gmin 1e-21 S. ngspice's default 1e-12 S puts a current as large as the leakage
#    across every junction (kit_liberty.md, which used 1e-18 S); at 1e-18 S the gmin
#    current of the drain junctions still about doubles pl_nand4_4's ff leakage in state
#    0000, while 1e-21 S and 1e-24 S agree within 1 % (tests/test_models.py runs the
#    three and prints their figures).
#  - At such a gmin the inner nodes of a stack whose devices are all off hang on
#    attoamps, and with ngspice's default iteration limits pl_nand4_4 in state 0000 at
#    ff (-40 C) did not converge: gmin and source stepping failed, ngspice fell back to a
#    transient operating point and printed 0.6 uA. These limits and step counts converge
#    it; op_gave_up() refuses a log that shows a fallback anyway.
LEAKAGE_GMIN = 1e-21
LEAKAGE_OPTIONS = f"gmin={LEAKAGE_GMIN:g} itl1=1000 gminsteps=100 srcsteps=100"
_OP_GAVE_UP = ("source stepping failed", "Transient op started")


# The sparse solver of transient runs (`option klu`, ngspice's KLU): 5 to 21 % less CPU
# than its default on the characteriser's decks (pl_nand4_4, pl_pgen_1, pl_plat_2 at tt)
# and the pair's (pl_pgen_1 + 8 x pl_plat_2), every delay, slew and charge within 6e-5 of
# the default solver's (relative), every bisection verdict the same. Not for the leakage
# operating points (gmin LEAKAGE_GMIN): there its answers were off (pl_nand4_4's leakage
# in state 0000 at ff by 3 %, a negative one for pl_tgmux2_2 at tt), where the default
# solver's are within the independent bench's 5 %; a deck sets it after those.
TRANSIENT_SOLVER = "klu"


def op_gave_up(log):
    """The words of ngspice's log that show an operating point it did not converge by
    Newton iteration (and then took another way to), or None."""
    return next((w for w in _OP_GAVE_UP if w in log), None)


# Cell classes of the stick format (plgen's cell summary `class:`).
CELL_CLASSES = ("core", "welltap", "spacer")


def jobs():
    """Simulator sessions (and other tool runs) at once: make's JOBS, passed through
    PLANKSTACK_JOBS, else every core of the machine. Each session runs one thread."""
    value = os.environ.get("PLANKSTACK_JOBS", "").strip()
    n = int(value) if value else (os.cpu_count() or 1)
    if n < 1:
        raise SystemExit(f"PLANKSTACK_JOBS={value}: at least one job")
    return n


# Every ngspice session takes a slot: flows may queue cells and corners in pools of any
# size, and make may run several flows at once (make -j), each with its pools, and still
# no more than jobs() sessions run at once on the machine. A slot is an exclusive lock
# (flock) on one of jobs() files in the build tree, shared by every process of the run.
_SLOT_WAIT_S = 0.05         # between tries while every slot is taken


@contextmanager
def _session_slot():
    import fcntl
    folder = paths.BUILD / ".slots"
    folder.mkdir(parents=True, exist_ok=True)
    n = jobs()
    while True:
        for k in range(n):
            f = open(folder / f"slot{k}", "a")
            try:
                fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                f.close()
                continue
            try:
                yield k
            finally:
                fcntl.flock(f, fcntl.LOCK_UN)
                f.close()
            return
        time.sleep(_SLOT_WAIT_S)


@contextmanager
def locked(folder):
    """Hold an exclusive lock on a run folder (its .lock file) across processes: the
    second of two workers asking for one cached result waits for the first, then reads
    its cache instead of simulating again in the same folder."""
    import fcntl
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / ".lock", "a") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield folder
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


def write_atomic(path, text):
    """Write text to path through a temporary file in the same folder and a rename, so
    that a reader (another process, a later run after a stop) sees the old file or the
    whole new one, never a part."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


class Progress:
    """One line as each long step starts and one as it ends, with the count done of the
    total: `lib: start pl_inv_4 tt [0/6 done]`, `lib: done pl_inv_4 tt (12.3 s) [1/6 done]`.
    Shared by the threads of a flow; lines are whole even when steps overlap."""

    def __init__(self, view, total, stream=None):
        self.view, self.total, self.done = view, total, 0
        self.stream = stream or sys.stdout
        self._lock = threading.Lock()

    def _say(self, text):
        with self._lock:
            print(f"{self.view}: {text}", file=self.stream, flush=True)

    @contextmanager
    def step(self, what):
        self._say(f"start {what} [{self.done}/{self.total} done]")
        t0 = time.monotonic()
        ok = False
        try:
            yield
            ok = True
        finally:
            with self._lock:
                self.done += 1
                n = self.done
            self._say(f"{'done' if ok else 'FAILED'} {what} ({time.monotonic() - t0:.1f} s) "
                      f"[{n}/{self.total} done]")


# Where every tool run is logged, when set (make test sets it): one JSON line per run,
# its tool, run folder and wall seconds (plankstack.citime tabulates them by flow).
TIME_LOG = "PLANKSTACK_TIME_LOG"


def _log_time(cmd, cwd, seconds):
    target = os.environ.get(TIME_LOG)
    if not target:
        return
    import json
    line = json.dumps({"tool": Path(str(cmd[0])).name, "folder": str(Path(cwd).resolve()),
                       "s": round(seconds, 3)}) + "\n"
    # one short write in append mode: whole lines from every process and thread
    fd = os.open(target, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
    try:
        os.write(fd, line.encode())
    finally:
        os.close(fd)


def run(cmd, cwd, log=None, env=None):
    """Run cmd (a list; Paths allowed) in the folder cwd with a fresh temporary HOME and
    env's variables added to this process's environment (a variable given as None is
    left out). log: file (relative to cwd unless absolute) that gets stdout + stderr.
    Returns the CompletedProcess (text)."""
    full = dict(os.environ)
    for k, v in (env or {}).items():
        if v is None:
            full.pop(k, None)
        else:
            full[k] = v
    t0 = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="plk_home_") as home:
        full["HOME"] = home
        proc = subprocess.run([str(c) for c in cmd], cwd=cwd, env=full, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL)
    _log_time(cmd, cwd, time.monotonic() - t0)
    if log is not None:
        Path(cwd, log).write_text(proc.stdout + proc.stderr)
    return proc


def magic_cmd(script):
    """Magic in batch with the kit's magicrc on the Tcl script."""
    return ["magic", "-dnull", "-noconsole", "-rcfile", kit.magicrc(), script]


def magic(script, cwd, log=None, env=None):
    """run() of magic_cmd(script); cwd is the run folder Magic finds cells in first."""
    return run(magic_cmd(script), cwd, log, env)


def write_spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text(SPICEINIT)


# The models every deck loads (lib_line). The kit's combined library loads every device
# family of a corner (bipolars, diodes, resistors, capacitors, the legacy discrete
# models): 5 to 9 s of each ngspice session here, most of a small one's time (a datasheet
# bench's arc: 10.4 s with it, 1.3 s without, the same figures to the last digit). Every
# netlist of these flows holds only MOSFETs and plain R and C, and all of the kit's
# MOSFET models are in continuous/models_fet.spice with the corner's parameter files;
# so each deck loads MODEL_LIB, written beside it (by ngspice()): every .lib section of
# the combined library with its .param lines and those includes only, by absolute path
# into the kit, and from the section's legacy file (corners/<process>.spice) its special
# FETs (the kit's dlxtp_1 and dfxtp_1 draw sky130_fd_pr__special_nfet_01v8). A netlist
# with any other device fails loudly (an unknown model), never silently.
MODEL_LIB = "sky130_models.lib"
MODEL_INCLUDES = re.compile(r"continuous/(parameters_\w+|models_global|models_fet)\.spice$")
SPECIAL_FETS = re.compile(r"sky130_fd_pr__special_[np]fet_[\w.]+\.spice$")
_model_lib_text = None


def lib_line(process):
    """A deck's .lib card of a model corner (tt, ss, ff ...): MODEL_LIB's section."""
    return f'.lib "{MODEL_LIB}" {process}'


def model_lib_text():
    """MODEL_LIB's text (above), from the kit's combined library."""
    global _model_lib_text
    if _model_lib_text is None:
        combined = kit.spice_lib()
        out, section = [], None
        for raw in combined.read_text().splitlines():
            tok = raw.split()
            if tok[:1] == [".lib"] and len(tok) == 2:
                section = tok[1]
                out.append(raw)
            elif section is None:
                continue
            elif tok[:1] == [".endl"]:
                out.append(raw)
                section = None
            elif tok[:1] == [".param"]:
                out.append(raw)
            elif tok[:1] == [".include"]:
                inc = tok[1].strip('"')
                if MODEL_INCLUDES.search(inc):
                    out.append(f'.include "{(combined.parent / inc).resolve()}"')
                elif inc == f"corners/{section}.spice":
                    legacy = combined.parent / inc
                    for line in legacy.read_text().splitlines():
                        t = line.split()
                        if t[:1] == [".include"] and SPECIAL_FETS.search(t[1].strip('"')):
                            out.append(f'.include "{(legacy.parent / t[1].strip(chr(34))).resolve()}"')
        text = "\n".join(out) + "\n"
        if "models_fet" not in text or "special_nfet" not in text:
            raise ValueError(f"{combined}: no .lib section with continuous/models_fet.spice and its legacy "
                             "file's special FETs")
        _model_lib_text = text
    return _model_lib_text


def ngspice(deck, folder, name):
    """Write the .spiceinit, MODEL_LIB and deck (as <name>.spice) into folder, run
    ngspice -b there (waiting for one of the jobs() session slots); the log goes to
    <name>.log. Returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / MODEL_LIB).write_text(model_lib_text())
    (folder / f"{name}.spice").write_text(deck)
    with _session_slot():
        proc = run(["ngspice", "-b", f"{name}.spice"], folder, f"{name}.log")
    return proc.stdout + proc.stderr


def draw_stick(text, cell, folder, params=None):
    """Draw a stick source text (a copy, an edited variant) of cell with plgen into
    folder: the source goes to folder/src/<cell>/<cell>.stk (plgen wants it in a folder
    named like the cell), the views (.mag, .lef, .cell.yaml) to folder/<cell>/.
    params: {NAME: value} passed as --param NAME=VALUE. Returns the views' folder;
    raises RuntimeError with plgen's words if it refuses the source."""
    folder = Path(folder)
    src = folder / "src" / cell / f"{cell}.stk"
    out = folder / cell
    src.parent.mkdir(parents=True, exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    src.write_text(text)
    cmd = [paths.PLGEN, "--rules", paths.RULES, "--stick", src, "--out", out]
    for name, value in (params or {}).items():
        cmd += ["--param", f"{name}={value}"]
    proc = run(cmd, folder, f"{cell}.plgen.log")
    if proc.returncode:
        raise RuntimeError(f"plgen refused {src}:\n{proc.stdout}{proc.stderr}")
    return out


def cell_summary_path(name, cells_dir=None):
    """plgen's <name>.cell.yaml in cells_dir (default build/cells)."""
    return Path(cells_dir or paths.BUILD / "cells") / name / f"{name}.cell.yaml"


# What plgen writes for each cell into build/cells/<cell>/, and what it is made from.
CELL_VIEWS = (".mag", ".lef", ".cell.yaml")


def view_sources(cell):
    """The files build/cells/<cell>/* are made from: the stick source, the rule table
    and the generator itself."""
    return [paths.cell_src(cell) / f"{cell}.stk", paths.RULES, paths.PLGEN]


class StaleView(SystemExit):
    """A view missing or older than a source it is made from: the flow stops and names
    the make target that rebuilds it (a SystemExit, so an entry point exits 1 with it)."""


def _rel(p):
    p = Path(p)
    return p.relative_to(paths.ROOT) if p.is_relative_to(paths.ROOT) else p


def require_fresh(view, sources, target):
    """Stop unless view exists and no existing source is newer than it."""
    view = Path(view)
    if not view.is_file():
        raise StaleView(f"stale: {_rel(view)} is missing; run `make {target}`")
    t = view.stat().st_mtime_ns
    for s in sources:
        s = Path(s)
        if s.is_file() and s.stat().st_mtime_ns > t:
            raise StaleView(f"stale: {_rel(view)} is older than {_rel(s)}; run `make {target}`")


def require_fresh_cell(cell):
    """build/cells/<cell>/ holds every view plgen writes, none older than its sources."""
    built = paths.BUILD / "cells" / cell
    for ext in CELL_VIEWS:
        require_fresh(built / f"{cell}{ext}", view_sources(cell), "cells")


def cell_summary(name, cells_dir=None, path=None):
    """plgen's cell summary {name, class, width_um, height_um, area_um2, pins, ...} of
    cell name, read from path (default cell_summary_path(name, cells_dir)). A cell of the
    library read from build/cells must be fresh (require_fresh_cell); stand-ins and
    damaged copies elsewhere have no stick source to be fresh against."""
    path = Path(path) if path else cell_summary_path(name, cells_dir)
    if path.resolve() == cell_summary_path(name).resolve() and (paths.cell_src(name) / f"{name}.stk").is_file():
        require_fresh_cell(name)
    if not path.is_file():
        raise FileNotFoundError(f"{path} missing: run `make cells` first")
    return yaml.safe_load(path.read_text())


def stick_line(name, keyword):
    """The value of a one-word line `keyword VALUE` of a cell's stick source (None when
    there is none): read from the source so that it is known before anything is built
    (test collection). plgen refuses a source where such a line is repeated or malformed."""
    src = paths.cell_src(name) / f"{name}.stk"
    for line in src.read_text().splitlines():
        tok = line.split("#", 1)[0].split()
        if len(tok) == 2 and tok[0] == keyword:
            return tok[1]
    return None


def cell_class(name):
    """core, welltap or spacer: the class line of the cell's stick source."""
    cls = stick_line(name, "class")
    if cls is None:
        raise SystemExit(f"cells/{name}/{name}.stk: no class line")
    return cls


def is_clocked(name):
    """Whether a cell has a clock input (a stick line `pin NAME input clock`): a
    sequential cell (a latch, a pulse generator). Read from the source, like cell_class."""
    src = paths.cell_src(name) / f"{name}.stk"
    for line in src.read_text().splitlines():
        tok = line.split("#", 1)[0].split()
        if len(tok) == 4 and tok[0] == "pin" and tok[2] == "input" and tok[3] == "clock":
            return True
    return False


def cells(*classes):
    """The library's cells found in cells/*/ (each folder with its stick source), in name
    order, of the given classes (default: every class). Never a typed list: a new cell
    folder is picked up by being there."""
    for c in classes:
        if c not in CELL_CLASSES:
            raise ValueError(f"unknown cell class {c!r}; one of {CELL_CLASSES}")
    want = set(classes or CELL_CLASSES)
    return [n for n in paths.cell_names() if cell_class(n) in want]


def fresh_cells(*classes):
    """cells(*classes), each with its views in build/cells fresh (require_fresh_cell):
    what a flow's main() works on."""
    names = cells(*classes)
    for n in names:
        require_fresh_cell(n)
    return names


def core_cells():
    return cells("core")


def physical_cells():
    """Cells with no logic (welltap, spacer)."""
    return cells("welltap", "spacer")


def check_cells_main(argv, description, check, default_cells=None, passed=lambda res: res.ok,
                     show=None, view=None):
    """main() of a flow that checks cells one at a time: the kit first, then check(cell)
    for each cell named on the command line (default: default_cells(), else every
    cell), printing the result's summary() and show(result); exit status 1 unless
    passed(result) for every cell."""
    kit.check()
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("cells", nargs="*")
    args = ap.parse_args(argv)
    ok = True
    names = args.cells or (default_cells or fresh_cells)()
    for n in names:
        require_fresh_cell(n)
    progress = Progress(view or description.split()[0], len(names))
    for cell in names:
        with progress.step(cell):
            res = check(cell)
        print(res.summary())
        if show:
            show(res)
        ok &= passed(res)
    return 0 if ok else 1
