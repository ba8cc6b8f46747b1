"""What the flows share: running an external tool (Magic, ngspice, netgen, KLayout,
OpenROAD, OpenSTA) in a run folder, reading plgen's cell summary, and the main() of a
flow that checks cells one at a time.

Every tool runs with a fresh temporary HOME (KLayout creates ~/.klayout, yosys
~/.local/state: toolchain.md says always) and closed stdin (a batch tool waiting for
input would hang the flow); its stdout + stderr are returned and, when the caller
names a log, kept there next to its inputs."""
import argparse
import os
import subprocess
import tempfile
from pathlib import Path

import yaml

from . import kit, paths

# ngspice's start-up file, written into every ngspice run folder (toolchain.md sec. 5):
# HSPICE compatibility mode for the kit's models, no model-parameter check, and one
# thread per session (this build runs BSIM3/4 with OpenMP; the cores are shared).
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run(cmd, cwd, log=None, env=None):
    """Run cmd (a list; Paths allowed) in the folder cwd with a fresh temporary HOME and
    env's variables added to this process's environment. log: file (relative to cwd
    unless absolute) that gets stdout + stderr. Returns the CompletedProcess (text)."""
    full = dict(os.environ, **(env or {}))
    with tempfile.TemporaryDirectory(prefix="plk_home_") as home:
        full["HOME"] = home
        proc = subprocess.run([str(c) for c in cmd], cwd=cwd, env=full, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL)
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


def ngspice(deck, folder, name):
    """Write the .spiceinit and deck (as <name>.spice) into folder, run ngspice -b there;
    the log goes to <name>.log. Returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / f"{name}.spice").write_text(deck)
    proc = run(["ngspice", "-b", f"{name}.spice"], folder, f"{name}.log")
    return proc.stdout + proc.stderr


def cell_summary_path(name, cells_dir=None):
    """plgen's <name>.cell.yaml in cells_dir (default build/cells)."""
    return Path(cells_dir or paths.BUILD / "cells") / name / f"{name}.cell.yaml"


def cell_summary(name, cells_dir=None, path=None):
    """plgen's cell summary {name, class, width_um, height_um, area_um2, pins} of cell
    name, read from path (default cell_summary_path(name, cells_dir))."""
    path = Path(path) if path else cell_summary_path(name, cells_dir)
    if not path.is_file():
        raise FileNotFoundError(f"{path} missing: run `make cells` first")
    return yaml.safe_load(path.read_text())


def check_cells_main(argv, description, check, default_cells=None, passed=lambda res: res.ok,
                     show=None):
    """main() of a flow that checks cells one at a time: the kit first, then check(cell)
    for each cell named on the command line (default: default_cells(), else every
    cell), printing the result's summary() and show(result); exit status 1 unless
    passed(result) for every cell."""
    kit.check()
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("cells", nargs="*")
    args = ap.parse_args(argv)
    ok = True
    for cell in args.cells or (default_cells or paths.cell_names)():
        res = check(cell)
        print(res.summary())
        if show:
            show(res)
        ok &= passed(res)
    return 0 if ok else 1
