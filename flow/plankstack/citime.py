"""The time table of a `make test` run, from what the run itself logged in build/ci_time:

  stages.tsv   each CI stage: start, views built (make views-<stage>), end (date +%s.%N)
  runs.jsonl   every external tool run (plankstack.tools.run: ngspice, Magic, netgen,
               KLayout, OpenROAD, ...): tool, run folder, wall seconds
  tests.jsonl  every test's setup, call and teardown (tests/conftest.py)

Three tables: per stage (its views' make and its tests, wall seconds); per test module
(the sum of its tests' setup, call and teardown seconds, as pytest measured them: with
two workers these overlap); per flow (the wall seconds of the tool runs in the flow's run
folders, summed: runs side by side on two cores overlap, so a flow's figure is its tool
time, not its share of the wall time). `.ci/run` prints them after the tests.

    python3 -m plankstack.citime [--folder build/ci_time] [--markdown]
"""
import argparse
import json
import sys
from collections import defaultdict
from pathlib import Path

from . import kit, paths, tools

# A tool run's flow, by its run folder under build/ (the first folder that matches, in
# order); a run outside build/ (a test's scratch copy of the tree) is the scratch trees'.
FLOWS = [
    ("steps", "characterisation reference (accuracy test)"),
    ("char", "characterisation"),
    ("lib", "characterisation"),
    ("bench", "bench"),
    ("kitchar", "kit cells (datasheets)"),
    ("leakbench/independent", "datasheets' independent bench"),
    ("leakbench", "datasheets' leakage bench"),
    ("ext", "extraction"),
    ("variants", "extraction"),
    ("gds", "DRC"),
    ("drc", "DRC"),
    ("lvs", "LVS"),
    ("func", "function check"),
    ("func_test", "function check"),
    ("block", "block and STA"),
    ("pair", "pair and margins"),
    ("hd", "hd build"),
    ("sleepleak", "sleepleak"),
    ("rtl", "RTL simulation"),
]
SCRATCH = "scratch trees (new cell, stale views)"


def flow_of(folder, build=None):
    """The flow of a tool run in folder."""
    build = Path(build or paths.BUILD).resolve()
    folder = Path(folder)
    if not folder.is_relative_to(build):
        return SCRATCH
    rel = folder.relative_to(build).as_posix()
    for prefix, name in FLOWS:
        if rel == prefix or rel.startswith(prefix + "/"):
            return name
    return f"other ({rel.split('/')[0]})"


def _lines(path):
    if not path.is_file():
        return []
    out = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        try:
            out.append(json.loads(line))
        except ValueError:
            raise SystemExit(f"citime: {path}:{n}: not a JSON line")
    return out


def tables(folder):
    """(stages, modules, flows): [(stage, views s, tests s, total s)],
    [(module, stage, tests, seconds)] (a module's tests in each stage apart),
    [(flow, runs, seconds)], each sorted."""
    folder = Path(folder)
    stages = []
    tsv = folder / "stages.tsv"
    for n, line in enumerate(tsv.read_text().splitlines() if tsv.is_file() else [], 1):
        tok = line.split()
        if len(tok) != 4:
            raise SystemExit(f"citime: {tsv}:{n}: not 'stage start views_done end'")
        s, t0, t1, t2 = tok[0], *map(float, tok[1:])
        stages.append((s, t1 - t0, t2 - t1, t2 - t0))
    mods = defaultdict(lambda: [set(), 0.0])
    for r in _lines(folder / "tests.jsonl"):
        key = (r["nodeid"].split("::")[0], r.get("stage", ""))
        mods[key][0].add(r["nodeid"])
        mods[key][1] += r["s"]
    modules = sorted(((m, s, len(v[0]), v[1]) for (m, s), v in mods.items()), key=lambda x: -x[3])
    fl = defaultdict(lambda: [0, 0.0])
    for r in _lines(folder / "runs.jsonl"):
        f = flow_of(r["folder"], folder.parent)
        fl[f][0] += 1
        fl[f][1] += r["s"]
    flows = sorted(((f, v[0], v[1]) for f, v in fl.items()), key=lambda x: -x[2])
    return stages, modules, flows


def render(folder):
    stages, modules, flows = tables(folder)
    out = ["CI time of this run (plankstack.citime, from build/ci_time)", "",
           "| stage | views (make) s | tests s | stage s |", "|---|---:|---:|---:|"]
    out += [f"| {s} | {v:.0f} | {t:.0f} | {a:.0f} |" for s, v, t, a in stages]
    if stages:
        out.append(f"| all | {sum(x[1] for x in stages):.0f} | {sum(x[2] for x in stages):.0f} | "
                   f"{sum(x[3] for x in stages):.0f} |")
    out += ["", "| test module | stage | tests | setup + call + teardown s |", "|---|---|---:|---:|"]
    out += [f"| {m} | {s} | {n} | {sec:.1f} |" for m, s, n, sec in modules]
    out += ["", "| flow (tool runs by run folder) | runs | tool s |", "|---|---:|---:|"]
    out += [f"| {f} | {n} | {sec:.0f} |" for f, n, sec in flows]
    return "\n".join(out) + "\n"


REPORT = paths.ROOT / "reports" / "ci_time.md"


def report(folder, commit, seconds, how, host=None, against=None):
    """reports/ci_time.md: the tables of a CI run, headed by what ran it; host names the
    machine, against = (commit, seconds, how) a run of another tree the same way on the
    same machine, to set the figure beside."""
    head = ["# CI time", "",
            f"`.ci/run` at commit {commit}, {how}: {seconds:.0f} s in all, set-up included",
            "(`CI: ... s in all` as .ci/run printed it)."]
    if host:
        head += [f"Machine: {host}."]
    if against:
        c, s, h = against
        head += [f"Beside it, `.ci/run` at commit {c} on the same machine, {h}: {s:.0f} s in all "
                 f"({seconds / s:.2f} of it)."]
    cmd = f"python3 -m plankstack.citime --write --commit {commit} --seconds {seconds:.0f}"
    if host:
        cmd += ' --host "..."'
    if against:
        cmd += f' --against {against[0]} {against[1]:.0f} "..."'
    head += [f"Tables by `python3 -m plankstack.citime` from that run's build/ci_time; written here by `{cmd}`.", ""]
    return "\n".join(head + [render(folder)])


def main(argv=None):
    kit.check()
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--folder", default=str(paths.BUILD / "ci_time"))
    ap.add_argument("--write", action="store_true", help=f"write {REPORT.relative_to(paths.ROOT)}")
    ap.add_argument("--commit", help="the commit the run ran at (--write)")
    ap.add_argument("--seconds", type=float, help="the run's whole time, as .ci/run printed it (--write)")
    ap.add_argument("--how", default="on a clean clone with ../shared beside it and an empty HOME, "
                                      "pinned to 2 cores (taskset -c 0,1)")
    ap.add_argument("--host", help="the machine the run ran on (--write)")
    ap.add_argument("--against", nargs=3, metavar=("COMMIT", "SECONDS", "HOW"),
                    help="a run of another tree on the same machine, set beside it (--write)")
    a = ap.parse_args(argv)
    folder = Path(a.folder)
    if not (folder / "stages.tsv").is_file():
        print(f"citime: no {folder / 'stages.tsv'}: no stage of make test ended")
        return 1
    if a.write:
        if not a.commit or a.seconds is None:
            ap.error("--write needs --commit and --seconds")
        against = (a.against[0], float(a.against[1]), a.against[2]) if a.against else None
        tools.write_atomic(REPORT, report(folder, a.commit, a.seconds, a.how, a.host, against))
        print(f"citime: wrote {REPORT.relative_to(paths.ROOT)}")
        return 0
    print(render(folder), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
