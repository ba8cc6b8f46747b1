"""What one more cell costs CI: a benchmark, not a test (nothing of the project calls it).

    taskset -c 0,1 python3 -m plankstack.cellcost pl_inv_4 [--as pl_cost_4] [--jobs 2]

In two scratch copies of the tree (plankstack.scratch), both seeded with this tree's
caches (so run after `make test`, or at least the views, in this tree), the one
(A) as it is and the other (B) with a copy of the given cell under a new name:

  views   the cell-related views of every stage, as make test builds them
          (`make -j JOBS ext gds drc xor block sta lib bench func specify reports lvs
          lefcheck`): in A every view is found kept (the caches) but the library-wide
          ones (DRC structures, XOR, the block) run again, in B the same plus the new
          cell's own work;
  report  in B, the copy's committed report written by `python3 -m plankstack.datasheet
          --update <copy>` where plankstack.datasheet writes the copied cell's (counted
          with the views);
  tests   in B, pytest over JOBS workers on every test parametrized by the new cell
          (-k <new cell>), as its CI stage runs them.

The cost printed is B's views minus A's, plus B's tests: the wall seconds the added cell
adds to a CI on this machine's cores (give it two with taskset for CI's). The work that
every cell shares (the hd build, the pair, the tests without a cell) is not in it.
"""
import argparse
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from . import datasheet, kit, scratch, tools

VIEWS = ["ext", "gds", "drc", "xor", "block", "sta", "lib", "bench", "func", "specify", "reports", "lvs",
         "lefcheck"]


def _run(cmd, root, env):
    t0 = time.monotonic()
    r = subprocess.run(cmd, cwd=root, env=env, capture_output=True, text=True)
    return time.monotonic() - t0, r


def measure(cell, new, jobs, keep=None):
    """{"views_a", "views_b", "tests_b", "cost"} in seconds, and B's pytest summary."""
    kit.check()
    base = Path(keep) if keep else Path(tempfile.mkdtemp(prefix="cellcost_"))
    out = {}
    for tag in ("a", "b"):
        root = scratch.copy_tree(base / tag / "main")
        if tag == "b":
            scratch.add_cell(root, cell, new)
        scratch.seed(root)
        home = base / tag / "home"
        home.mkdir(parents=True, exist_ok=True)
        env = dict(scratch.env(root, home), PLANKSTACK_JOBS=str(jobs))
        env.pop(tools.TIME_LOG, None)
        s, r = _run(["make", "-s", "cells"], root, env)
        if r.returncode:
            raise SystemExit(f"cellcost: make cells failed in {root}:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
        s, r = _run(["make", "-s", "--no-print-directory", f"-j{jobs}", f"JOBS={jobs}", *VIEWS], root, env)
        if r.returncode:
            raise SystemExit(f"cellcost: the views failed in {root}:\n{r.stdout[-3000:]}{r.stderr[-2000:]}")
        out[f"views_{tag}"] = s
        if tag == "b" and cell in datasheet.datasheet_cells():
            # the copy's report written by the update target, as for any new cell (its run
            # line names the copy's own inputs, plankstack.provenance)
            s, r = _run([sys.executable, "-m", "plankstack.datasheet", "--update", new], root, env)
            if r.returncode:
                raise SystemExit(f"cellcost: the report update failed in {root}:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
            out["views_b"] += s
        if tag == "b":
            s, r = _run([sys.executable, "-m", "pytest", "tests", "-q", "-p", "no:cacheprovider", "-n", str(jobs),
                         "-k", new], root, env)
            out["tests_b"] = s
            out["summary"] = (r.stdout.strip().splitlines() or ["(no output)"])[-1]
            out["passed"] = r.returncode == 0
    out["cost"] = out["views_b"] - out["views_a"] + out["tests_b"]
    return out


def main(argv=None):
    kit.check()
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell", help="the library cell to copy")
    ap.add_argument("--as", dest="new", help="the copy's name (default pl_cost<the cell's drive>)")
    ap.add_argument("--jobs", type=int, default=tools.jobs())
    ap.add_argument("--keep", help="work in this folder (kept) instead of a temporary one")
    a = ap.parse_args(argv)
    new = a.new or "pl_cost" + a.cell[a.cell.rindex("_"):]
    r = measure(a.cell, new, a.jobs, a.keep)
    print(f"cellcost: {a.cell} copied as {new}, {a.jobs} jobs: views {r['views_b']:.0f} s against "
          f"{r['views_a']:.0f} s without it, its tests {r['tests_b']:.0f} s ({r['summary']}); "
          f"cost {r['cost']:.0f} s")
    return 0 if r["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
