"""CI order (scope key order_central_block_sequential_then_more): "the central cells
and, for row cells, the routed block come first, sequential cells with their Liberty
arcs, and more cells only after these pass". `make test` builds each stage's views
(make views-<stage>) and runs pytest once per stage of conftest.CI_STAGES, in that
order, stopping at the first that fails; conftest.ci_stage puts each test in one stage. This checks the stages partition the tests, hold what
they should, and that the Makefile runs them in order."""
import re
import subprocess
import sys

import pytest

import conftest
from conftest import ROOT
from sidebyside import side_by_side
from plankstack import tools


def collected(*args):
    r = subprocess.run([sys.executable, "-m", "pytest", "tests", "--collect-only", "-q", "-p", "no:cacheprovider",
                        *args], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    return {ln.strip() for ln in r.stdout.splitlines() if "::" in ln}


EVERY = "every"        # the collection without --ci-stage


@pytest.fixture(scope="module")
def collections(request, tmp_path_factory):
    """The four collections (every test; each stage's), made side by side
    (tests/sidebyside.py): results() gives {EVERY or stage: [test ids]}."""
    pool = side_by_side(request, tmp_path_factory, "test_ci_order",
                        lambda s: sorted(collected() if s == EVERY else collected("--ci-stage", s)),
                        [EVERY, *conftest.CI_STAGES])
    yield pool
    pool.close()


def _sets(collections, names):
    return {k: set(v) for k, v in collections.results(names).items()}


def test_stages_partition_the_tests(collections):
    got = _sets(collections, [EVERY, *conftest.CI_STAGES])
    every = got.pop(EVERY)
    stages = got
    union = set().union(*stages.values())
    assert union == every, sorted(every ^ union)[:10]
    names = list(stages)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            assert not stages[a] & stages[b], (a, b, sorted(stages[a] & stages[b])[:5])


def test_each_stage_holds_its_cells(collections):
    stages = _sets(collections, conftest.CI_STAGES)
    central = conftest.central_cells()
    for cell in tools.cells():
        want = conftest.ci_stage("any", cell, central)
        pat = re.compile(rf"[\[\-_]{re.escape(cell)}[\]\-]")
        mine = {t for s, ts in stages.items() for t in ts if pat.search(t)}
        assert mine, cell
        assert all(t in stages[want] for t in mine), (cell, want)
    assert any("test_block.py" in t for t in stages["central"])
    assert any("test_sta.py" in t for t in stages["central"])


def test_sequential_cells_come_after_the_central_ones():
    central = conftest.central_cells()
    seq = [c for c in central if tools.is_clocked(c)]
    assert seq and all(conftest.ci_stage("any", c, central) == "sequential" for c in seq)
    comb = [c for c in central if not tools.is_clocked(c)]
    assert comb and all(conftest.ci_stage("any", c, central) == "central" for c in comb)
    assert conftest.ci_stage("any", "pl_tap_1", central) == "more"
    assert conftest.ci_stage("test_pair", None, central) == "sequential"
    assert conftest.ci_stage("test_new_cell", None, central) == "more"


def make_test_stages(makefile_text):
    """The stages `make test` runs, in order, and whether each builds its views first and
    a failing stage (its views or its tests) stops it."""
    stages = re.search(r"^CI_STAGES\s*:=\s*(.+)$", makefile_text, re.M).group(1).split()
    rule = re.search(r"^test:.*\n((?:\t.*\n)+)", makefile_text, re.M).group(1)
    loop = "for stage in $(CI_STAGES)" in rule
    views = re.search(r"views-\$\$stage \|\| exit 1", rule)
    tests = re.search(r"--ci-stage \$\$stage; rc=\$\$\?", rule)
    stops = bool(loop and views and tests and views.start() < tests.start()
                 and "[ $$rc -eq 0 ] || exit 1" in rule[tests.end():])
    return stages, stops


def test_make_test_runs_the_stages_in_order_and_stops():
    stages, stops = make_test_stages((ROOT / "Makefile").read_text())
    assert stages == list(conftest.CI_STAGES) == ["central", "sequential", "more"]
    assert stops


@pytest.mark.parametrize("damage", ["order", "no_stop", "views_not_stopping"])
def test_damaged_makefile_is_caught(damage):
    text = (ROOT / "Makefile").read_text()
    if damage == "order":
        text = text.replace("CI_STAGES := central sequential more", "CI_STAGES := central more sequential")
    elif damage == "no_stop":
        text = text.replace("[ $$rc -eq 0 ] || exit 1", "true")
    else:
        text = text.replace("views-$$stage || exit 1", "views-$$stage")
    stages, stops = make_test_stages(text)
    assert stages != ["central", "sequential", "more"] or not stops
