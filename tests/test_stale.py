"""Stale views are refused. Every tool stops, naming the make target
that rebuilds it, when a view it would use is older than a source it was made from;
make itself rebuilds first. Works in the scratch tree (conftest.scratch_tree), never
in the real one.

- The stick source refused: a broken line makes plgen refuse it, so `make cells`
  fails and writes nothing, and the previous layout stays behind in build/cells. Every
  tool must then refuse it ("stale: ... older than ...; run `make cells`"), not report
  on the previous layout.
- The rule table, the plgen binary and the stick source touched (newer than the
  views): every tool refuses likewise; `make <view>` rebuilds the cells first and passes.
- The hand-written CDL and the Verilog model: no view is made from them (netgen reads
  the CDL, Icarus and the specify check the Verilog, afresh on each run), so touching
  them makes nothing stale: the tools that read them pass on the new file.
"""
import os
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import NEW_CELL
from plankstack.tools import jobs

# The entry points that use a cell's views (plankstack.kit, .signoff and .kitrules read
# none). Each runs with no arguments: every cell.
TOOLS = ["gds", "drc", "xor", "extract", "lvs", "funcsim", "lefcheck", "characterise", "specify",
         "bench", "block", "sta", "datasheet", "leakbench", "kitchar"]
TOUCHED = {
    "stick source": f"cells/{NEW_CELL}/{NEW_CELL}.stk",
    "rule table": "rules/sky130_slice.yaml",
    "plgen binary": "build/plgen/plgen",
}


def _refuses(r):
    text = r.stdout + r.stderr
    return r.returncode != 0 and "stale:" in text and "run `make cells`" in text


@pytest.fixture
def fresh_after(scratch_tree):
    """Leaves the scratch tree's views fresh again after the test."""
    yield scratch_tree
    r = scratch_tree.run(["make", "-s", "cells"])
    assert r.returncode == 0, r.stdout + r.stderr


def _tools_not_refusing(scratch):
    """Every tool of TOOLS that does not refuse, with the end of what it said. The
    tools run side by side, plankstack.tools.jobs() at a time: one that refuses stops
    before it writes anything but the folders it runs in."""
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        runs = list(pool.map(lambda tool: scratch.run(["python3", "-m", f"plankstack.{tool}"]), TOOLS))
    return [f"{tool}: rc {res.returncode}: {(res.stdout + res.stderr)[-300:]}"
            for tool, res in zip(TOOLS, runs) if not _refuses(res)]


def _newer_than_views(scratch, rel):
    """touch: the source's mtime becomes now, after every view of build/cells was made
    (one nanosecond past the newest view, should the clock's tick not have moved on)."""
    p = scratch.root / rel
    newest = max(f.stat().st_mtime_ns for f in (scratch.root / "build" / "cells").rglob("*") if f.is_file())
    now = time.time_ns()
    os.utime(p, ns=(now, max(now, newest + 1)))
    assert p.stat().st_mtime_ns > newest


def test_refused_source_leaves_no_tool_reporting_on_the_old_layout(fresh_after):
    s = fresh_after
    stk = s.root / "cells" / NEW_CELL / f"{NEW_CELL}.stk"
    text = stk.read_text()
    views = {f: f.read_bytes() for f in (s.root / "build" / "cells" / NEW_CELL).iterdir()}
    try:
        stk.write_text(text + "strip n sky130_fd_pr__nfet_01v8 w=1.30 l=0.15 line=1 m=4 : VGND A Y\n")
        r = s.run(["make", "-s", "cells"])
        assert r.returncode != 0 and f"{NEW_CELL}.stk:" in r.stderr, r.stdout + r.stderr
        assert {f: f.read_bytes() for f in views} == views, "a refused source wrote views"
        assert _tools_not_refusing(s) == []
    finally:
        stk.write_text(text)


@pytest.mark.parametrize("source", list(TOUCHED))
def test_every_tool_refuses_a_view_older_than_its_source(fresh_after, source):
    s = fresh_after
    _newer_than_views(s, TOUCHED[source])
    assert _tools_not_refusing(s) == []


def test_make_rebuilds_first(fresh_after):
    s = fresh_after
    _newer_than_views(s, TOUCHED["stick source"])
    r = s.run(["make", "-s", "lefcheck"])
    assert r.returncode == 0 and NEW_CELL in r.stdout, (r.stdout + r.stderr)[-2000:]


@pytest.mark.parametrize("source,tools", [
    ("cdl", ["lvs"]),
    ("v", ["specify"]),
])
def test_sources_read_afresh_make_nothing_stale(fresh_after, source, tools):
    s = fresh_after
    _newer_than_views(s, f"cells/{NEW_CELL}/{NEW_CELL}.{source}")
    for tool in tools:
        res = s.run(["python3", "-m", f"plankstack.{tool}", NEW_CELL])
        assert res.returncode == 0, (res.stdout + res.stderr)[-2000:]
    res = s.run(["python3", "-m", "plankstack.funcsim", NEW_CELL]) if source == "v" else None
    assert res is None or res.returncode == 0, (res.stdout + res.stderr)[-2000:]
