"""A new cell folder gets every check by being there.

In a scratch copy of the tree (conftest.scratch_tree), pl_inv_4's folder is copied
under a new name with every file renamed (stick source, CDL, Verilog, LEF, Liberty),
with its vectors and its datasheet. Nothing else is written: no list names the cell.
There, as CI does, make builds the views first (each target once: its output must name
the new cell) and the scratch tree's own tests then read them for that cell (-k <new
cell>, over the run's workers): each check must have taken it up and passed it: DRC
structures, extraction, LVS, function, LEF, Liberty, specify, bench, XOR, the block and
its STA, the datasheet, which the update target writes for the new cell as for any new
cell, its run line naming the new cell's own inputs (the step law's reference runs on a fixed list of one cell of
every kind, tests/test_steps.py, not on a new cell of a kind it holds).

The caches of this tree (plankstack.scratch.SEEDED_CACHES: build/lib, build/bench with
the sequential cells' benches, build/kitchar for the kit cells through this flow,
build/leakbench, build/func, build/ext; keyed on the bytes of their inputs) are copied
into the scratch tree first, so only the new cell is simulated there; these tests run in
the last CI stage (conftest.MORE_MODULES), when the stages before have filled them.

The new cell's Liberty, made there from its own drawing, extraction and decks, is the
copied cell's as make made it here, renamed, byte for byte: two characterisations of one
layout give the same text (the caches keyed on a netlist's bytes rely on it)."""
import re

import pytest

from conftest import COPIED_CELL, NEW_CELL, renamed

# Every check, the test file that makes it, and the test (a function of that file,
# parametrized by cell or structure) whose id must name the new cell and pass.
CHECKS = {
    "DRC between taps (Magic)": ("test_drc.py", "test_magic_drc_full_clean"),
    "DRC between taps (KLayout)": ("test_drc.py", "test_klayout_deck_clean"),
    "extraction": ("test_lvs.py", "test_netlists_are_the_cell"),
    "extraction R+C total C": ("test_lvs.py", "test_pex_total_c_equals_c_netlist"),
    "LVS": ("test_lvs.py", "test_lvs_matches"),
    "function tt/ss": ("test_funcsim.py", "test_follows_verilog"),
    "LEF": ("test_lef.py", "test_lef_checks_pass"),
    "Liberty": ("test_liberty.py", "test_committed_equals_regenerated"),
    "specify": ("test_specify.py", "test_specify_block_agrees_with_the_liberty"),
    "bench": ("test_bench.py", "test_bench_passes_on_the_committed_liberty"),
    "XOR": ("test_xor.py", "test_no_pl_cell_equals_a_kit_cell"),
    "block": ("test_block.py", "test_block_places_every_core_cell"),
    "block STA": ("test_sta.py", "test_worst_path_passes_through_every_core_cell"),
    "datasheet": ("test_datasheet.py", "test_committed_report_equals_regenerated"),
    "datasheet's run line": ("test_datasheet.py", "test_committed_report_names_todays_run"),
}
# The make targets CI's views are built by, each run once in the scratch tree before its
# tests; each of NAMING must name the new cell in what it prints.
NAMING = ["gds", "lvs", "func", "lefcheck", "lib", "specify", "bench", "xor", "reports"]
BUILDS = NAMING + ["block", "sta"]
UPDATE_REPORT = "update-reports (the new cell's)"


@pytest.fixture(scope="module")
def scratch_views(scratch_tree):
    """{target: its make run} in the scratch tree, its caches seeded, the targets side by
    side over the run's jobs (the cells, drawn by scratch_tree, taken as made: -o; the
    views' own kept results are computed under their folders' locks)."""
    from concurrent.futures import ThreadPoolExecutor
    from plankstack import scratch, tools
    scratch.seed(scratch_tree.root)
    with ThreadPoolExecutor(max_workers=tools.jobs()) as pool:
        runs = {t: pool.submit(scratch_tree.run, ["make", "-s", "-o", "cells", "-o", "rulecheck", t]) for t in BUILDS}
        runs = {t: f.result() for t, f in runs.items()}
    # the new cell's committed report written by the update target, as for any new cell:
    # its run line names the new cell's own inputs (plankstack.provenance)
    runs[UPDATE_REPORT] = scratch_tree.run(["python3", "-m", "plankstack.datasheet", "--update", NEW_CELL])
    return runs


@pytest.fixture(scope="module")
def scratch_run(scratch_tree, scratch_views):
    from plankstack import tools
    bad = {t: (r.stdout + r.stderr)[-1500:] for t, r in scratch_views.items() if r.returncode}
    assert bad == {}, bad
    files = sorted({f"tests/{f}" for f, _ in CHECKS.values()})
    return scratch_tree.run(["python3", "-m", "pytest", *files, "-k", NEW_CELL, "-v", "--tb=short",
                             "-p", "no:cacheprovider", "-n", str(tools.jobs()), "--dist", "loadgroup"])


OUTCOMES = "PASSED|FAILED|ERROR|SKIPPED|XFAIL|XPASS"


def _outcomes(text):
    """{(file, test id): outcome} from pytest -v lines, one process's ("tests/x.py::id
    PASSED") or pytest-xdist's ("[gw0] [ 12%] PASSED tests/x.py::id")."""
    out = {}
    for m in re.finditer(rf"^tests/(test_\w+\.py)::(\S+) ({OUTCOMES})", text, re.M):
        out[(m.group(1), m.group(2))] = m.group(3)
    for m in re.finditer(rf"^\[gw\d+\] \[ *\d+%\] ({OUTCOMES}) tests/(test_\w+\.py)::(\S+)", text, re.M):
        out[(m.group(2), m.group(3))] = m.group(1)
    return out


def test_scratch_tree_holds_the_new_cell_and_no_list_names_it(scratch_tree):
    files = {p.relative_to(scratch_tree.root) for p in scratch_tree.root.rglob(f"*{NEW_CELL}*")
             if "build" not in p.relative_to(scratch_tree.root).parts}
    assert {p.parts[0] for p in files} <= {"cells", "tests", "reports"}
    text_hits = [p for p in (scratch_tree.root / "flow").rglob("*")
                 if p.is_file() and NEW_CELL.encode() in p.read_bytes()]
    assert text_hits == [], "a flow names the new cell"


def test_every_check_takes_up_the_new_cell(scratch_run):
    text = scratch_run.stdout + scratch_run.stderr
    got = _outcomes(text)
    bad = {k: v for k, v in got.items() if v != "PASSED"}
    assert bad == {}, text[-4000:]
    missing = [check for check, (f, name) in CHECKS.items()
               if not any(ff == f and tid.startswith(name + "[") and NEW_CELL in tid for ff, tid in got)]
    assert missing == [], f"checks that did not take up {NEW_CELL}: {missing}\n{text[-3000:]}"
    assert scratch_run.returncode == 0, text[-3000:]


@pytest.mark.parametrize("target", NAMING)
def test_make_targets_name_the_new_cell(scratch_views, target):
    r = scratch_views[target]
    assert r.returncode == 0, (r.stdout + r.stderr)[-3000:]
    assert NEW_CELL in r.stdout, r.stdout[-3000:]


def test_new_cells_liberty_is_the_copied_cells_renamed(scratch_tree, scratch_views):
    """Two characterisations of one layout, each from its own drawing, extraction and
    decks (this tree's make lib, and the scratch tree's of the renamed copy), give the
    same text at every corner but for the names."""
    from plankstack import characterise as C
    conv = C.conventions()
    for key in conv["liberty_corners"]:
        lc = C.corner(key, conv).libcorner
        ours = C.built(COPIED_CELL, key)
        theirs = scratch_tree.root / "build" / "lib" / NEW_CELL / f"{NEW_CELL}__{lc}.lib"
        assert theirs.is_file(), theirs
        assert theirs.read_text() == renamed(ours.read_text()), key
