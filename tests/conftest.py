import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))


# --------------------------------------------------------------------------------------
# CI order (scope key order_central_block_sequential_then_more, plankstack.stages): `make
# test` builds each stage's views, then runs its tests (--ci-stage), stage after stage and
# only while they pass: the central cells' checks and the routed block, then the
# sequential cells with their Liberty arcs and the pulser+latch pair, then every other
# cell. A test's stage: by the cell it is parametrized with (item_cell), else by its
# module (stages.module_stage). Under pytest-xdist the tests of one module and cell stay
# on one worker (xdist_group), so a module's fixtures of a cell are made once.
from plankstack import stages as _stages      # noqa: E402

CI_STAGES = _stages.STAGES
SEQUENTIAL_MODULES = _stages.SEQUENTIAL_MODULES
# A cell that is not in the library (test_new_cell's copy, NEW_CELL): with the other
# cells, after the library's own; its scratch tree is seeded with the caches the two
# stages before filled, so only the new cell is simulated there.
MORE_MODULES = _stages.MORE_MODULES
central_cells = _stages.central_cells


def ci_stage(module, cell, central=None):
    """The stage of a test of `module` (its file's stem) parametrized with `cell` (or None)."""
    return _stages.stage_of(cell, central) if cell is not None else _stages.module_stage(module)


def pytest_addoption(parser):
    parser.addoption("--ci-stage", choices=CI_STAGES, default=None,
                     help="run only the tests of one CI stage (conftest.ci_stage)")


def item_cell(item, cells):
    """The library cell a test item is parametrized with: a parameter that is a cell's
    name, or ends with _<cell> (a DRC structure row_<cell>); None if none is."""
    cs = getattr(item, "callspec", None)
    for v in (cs.params.values() if cs else ()):
        if isinstance(v, str):
            for c in cells:
                if v == c or v.endswith("_" + c):
                    return c
    return None


# Modules whose tests start first: each holds long simulations (the step law's reference
# runs, the hd design's leakage cases, the datasheets' benches, the damaged copies'
# function checks, the scratch trees), so the workers end together rather than one of
# them alone on a long test at the end.
FIRST = ("test_steps", "test_sleepleak", "test_datasheet", "test_funcsim", "test_new_cell", "test_stale",
         "test_nokit")


@pytest.hookimpl(trylast=True)     # after -k and -m have deselected theirs
def pytest_collection_modifyitems(config, items):
    from plankstack import tools
    stage = config.getoption("--ci-stage")
    central, cells = central_cells(), tools.cells()
    keep, drop = [], []
    for item in items:
        module = item.module.__name__.split(".")[-1]
        cell = item_cell(item, cells)
        if stage and ci_stage(module, cell, central) != stage:
            drop.append(item)
            continue
        # a module's tests of one cell on one worker (its module fixtures of that cell
        # made once), but where a module says its tests share nothing (XDIST_SPREAD)
        if not getattr(item.module, "XDIST_SPREAD", False):
            item.add_marker(pytest.mark.xdist_group(f"{module}:{cell or ''}"))
        keep.append(item)
    if drop:
        config.hook.pytest_deselected(items=drop)
    rank = {m: k for k, m in enumerate(FIRST)}
    keep.sort(key=lambda it: rank.get(it.module.__name__.split(".")[-1], len(FIRST)))   # stable
    items[:] = keep


def pytest_runtest_logreport(report):
    """Each test's setup, call and teardown time, one JSON line in tests.jsonl beside
    make test's tool log (plankstack.tools.TIME_LOG), for plankstack.citime's table; in
    the process that reports (pytest-xdist's controller, not its workers)."""
    import json
    log = os.environ.get("PLANKSTACK_TIME_LOG")
    if not log or os.environ.get("PYTEST_XDIST_WORKER"):
        return
    line = json.dumps({"stage": os.environ.get("PLANKSTACK_CI_STAGE", ""), "nodeid": report.nodeid,
                       "when": report.when, "s": round(report.duration, 3), "outcome": report.outcome}) + "\n"
    with open(Path(log).with_name("tests.jsonl"), "a") as f:
        f.write(line)


@pytest.fixture(scope="session")
def root():
    return ROOT


# The hd build of pl_bshift8 (plankstack.hdbuild: ORFS, then the whole sign-off) and CI's
# sample of the sleep-leakage bench on it (plankstack.hdreport.ci_sweep, its own run
# folder and cache, HD_LEAK_OUT) are made by `make hd hd-ci-leak` (views-central); the
# tests read them, refused unless made from today's inputs.
from plankstack import hdreport as _hdreport    # noqa: E402

HD_LEAK_OUT = _hdreport.CI_LEAK_OUT


@pytest.fixture(scope="session")
def hd():
    """pl_bshift8 built on sky130_fd_sc_hd and signed off (hdbuild.results(): the build
    `make hd` made from today's inputs), for tests/test_hd_build.py, test_hd_report.py
    and test_sleepleak.py."""
    from plankstack import hdbuild
    return hdbuild.results()


@pytest.fixture(scope="session")
def hd_leak(hd):
    """The sleep-leakage bench on the hd build's routed netlist: the states CI
    re-simulates (plankstack.hdreport.ci_states) at its corners (CI_CORNERS), the summary
    of sleepleak.sweep that `make hd-ci-leak` made (its cache); for
    tests/test_sleepleak.py and tests/test_hd_report.py."""
    return _hdreport.ci_sweep()


@pytest.fixture(scope="session")
def cells_built():
    """Every cell drawn into build/cells (make test drew them first): drawn again only
    where a view is missing or older than its sources, by one pytest worker at a time."""
    from plankstack import paths, tools
    with tools.locked(paths.BUILD / "cells"):
        try:
            for c in tools.cells():
                tools.require_fresh_cell(c)
        except tools.StaleView:
            r = subprocess.run(["make", "-s", "cells"], cwd=ROOT, capture_output=True, text=True)
            assert r.returncode == 0, r.stdout + r.stderr
    return ROOT / "build" / "cells"


# --------------------------------------------------------------------------------------
# A scratch copy of the tree with one more cell: COPIED_CELL's folder copied under the
# name NEW_CELL (every file renamed, the name inside each file too), its vectors, its
# datasheet and its datasheet's history (reports/changes) likewise. Tests that show a
# new cell folder gets every check by being there, and that a stale view is refused,
# work in it, never in the real tree.
NEW_CELL = "pl_newcell_4"
COPIED_CELL = "pl_inv_4"


def renamed(text, old=COPIED_CELL, new=NEW_CELL):
    """text with the copied cell's name replaced by the new cell's (plankstack.scratch)."""
    from plankstack import scratch
    return scratch.renamed(text, old, new)


@dataclass
class Scratch:
    root: Path
    env: dict

    def run(self, cmd, **kw):
        return subprocess.run(cmd, cwd=self.root, env=self.env, capture_output=True, text=True, **kw)


@pytest.fixture(scope="session")
def scratch_tree(tmp_path_factory):
    from plankstack import scratch
    base = tmp_path_factory.mktemp("scratch")
    root = scratch.copy_tree(base / "main", ROOT)
    scratch.add_cell(root, COPIED_CELL, NEW_CELL)
    home = base / "home"
    home.mkdir()
    s = Scratch(root, scratch.env(root, home))
    r = s.run(["make", "-s", "cells"])
    assert r.returncode == 0, r.stdout + r.stderr
    assert NEW_CELL in r.stdout
    return s


# --------------------------------------------------------------------------------------
# Faults made from a cell's stick source or its drawn .mag, each on a copy (a scratch
# folder under build/), never on the library's own files. Used by tests/test_lvs.py and
# tests/test_funcsim.py (scope keys nand4_4_stack_reversed, inputs_swapped_or_inner_cut).
STACK_CELL = "pl_nand4_4"      # the tapered NMOS stack VGND-A-B-C-D-Y
SWAPPED = ("A", "D")           # the two inputs swapped: the two ends of the stack
CUT_NET = "n2"                 # the inner stack node cut: between B and C


def _strip_terms(line):
    """(head, [term gate term ...]) of a stick `strip` line (comment dropped)."""
    head, seq = line.split("#", 1)[0].split(":", 1)
    return head, seq.split()


def swap_inputs(stick, a, b):
    """The stick text with inputs a and b exchanged on the devices: in the strips, the
    gate contacts and their connections (a gate contact sits on the gate it drives, so
    it moves with the gate). The pin lines keep their names and order: the pins stay
    where they were, each now driving the other's devices."""
    out, changed = [], 0
    for line in stick.splitlines():
        tok = line.split()
        if tok and tok[0] in ("strip", "gatecontact", "connect"):
            new = re.sub(rf"(?<![A-Za-z0-9_~]){a}(?![A-Za-z0-9_])|(?<![A-Za-z0-9_~]){b}(?![A-Za-z0-9_])",
                         lambda m: b if m.group(0) == a else a, line)
            changed += new != line
            line = new
        out.append(line)
    assert changed, f"no strip, gate contact or connection names {a} or {b}"
    return "\n".join(out) + "\n"


def reverse_taper(stick):
    """The stick text with every tapered strip counting its taper from the other end of
    its sequence (from=Y -> from=VGND): the widest device moves to the other end, the
    gates stay in place."""
    out, changed = [], 0
    for line in stick.splitlines():
        tok = line.split()
        m = re.search(r"\bfrom=(\S+)", line)
        if tok and tok[0] == "strip" and m:
            _, seq = _strip_terms(line)
            ends = [t.lstrip("~") for t in (seq[0], seq[-1])]
            assert m.group(1) in ends, f"taper from {m.group(1)}, not an end of {seq}"
            other = ends[1] if m.group(1) == ends[0] else ends[0]
            line = line[:m.start(1)] + other + line[m.end(1):]
            changed += 1
        out.append(line)
    assert changed, "no tapered strip"
    return "\n".join(out) + "\n"


def inner_node_rects(mag, stick, net, layer="ndiff"):
    """The rects of layer in a cell's .mag text that form the diffusion of the
    uncontacted stack node ~net: those lying wholly between the two gates beside the
    node (the gates of the n strip, in the .mag's nmos rects, sorted left to right as
    the strip is drawn)."""
    strip = next(l for l in stick.splitlines() if l.split()[:2] == ["strip", "n"])
    _, seq = _strip_terms(strip)
    terms = seq[0::2]
    k = terms.index(f"~{net}")            # between gate k-1 and gate k
    gates, section = [], None
    rects = []
    for line in mag.splitlines():
        m = re.match(r"<< (\S+) >>", line)
        if m:
            section = m.group(1)
        elif line.startswith("rect ") and section in ("nmos", layer):
            r = tuple(int(v) for v in line.split()[1:5])
            (gates if section == "nmos" else rects).append(r)
    gates.sort()
    assert len(gates) == len(seq) // 2, f"{len(gates)} nmos rects for the strip's {len(seq) // 2} gates"
    left, right = gates[k - 1], gates[k]
    return [r for r in rects if r[0] >= left[2] and r[2] <= right[0]]


@dataclass
class Variant:
    name: str
    stick: str          # the stick text drawn
    mag: Path
    ext: object         # plankstack.extract.Extraction


def draw_variants(cell, texts, tag):
    """{name: Variant} of cell drawn by plgen from each stick text of texts ({name:
    text}) in a scratch folder (build/variants/<worker>/<tag><name>), each extracted."""
    from plankstack import extract, paths, tools
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    out = {}
    for name, text in texts.items():
        folder = paths.run_dir("variants", f"{worker}/{tag}{name}")
        views = tools.draw_stick(text, cell, folder)
        mag = views / f"{cell}.mag"
        out[name] = Variant(name, text, mag, extract.extract(cell, mag=mag, folder=folder / "ext", force=True))
    return out


@pytest.fixture(scope="session")
def stack_variants(cells_built):
    """pl_nand4_4 drawn by plgen from three copies of its stick source, each extracted:
    twin (unchanged: the route a variant takes, which must give the library's own
    layout), reversed (taper from the other end of the stack) and swapped (inputs A
    and D exchanged on the devices)."""
    from plankstack import paths
    src = (paths.CELLS / STACK_CELL / f"{STACK_CELL}.stk").read_text()
    texts = {"twin": src, "reversed": reverse_taper(src), "swapped": swap_inputs(src, *SWAPPED)}
    return draw_variants(STACK_CELL, texts, "")


# The planted fault tgmux2_2_data_select_swap (tests/test_lvs.py, tests/test_funcsim.py):
# pl_tgmux2_2 (Y = !((A0&!S)|(A1&S))) with a data input and the select exchanged on the
# devices (swap_inputs: strips, gate contacts, connections; the pins keep their names).
MUX_CELL = "pl_tgmux2_2"
MUX_SELECT = "S"
MUX_DATA = ("A0", "A1")


@pytest.fixture(scope="session")
def mux_variants(cells_built):
    """pl_tgmux2_2 drawn by plgen from copies of its stick source, each extracted: twin
    (unchanged: must give the library's own layout) and swap_<data> (that data input and
    the select exchanged on the devices), one per data input."""
    from plankstack import paths
    src = (paths.CELLS / MUX_CELL / f"{MUX_CELL}.stk").read_text()
    texts = {"twin": src}
    texts.update({f"swap_{d}": swap_inputs(src, d, MUX_SELECT) for d in MUX_DATA})
    return draw_variants(MUX_CELL, texts, "mux_")
