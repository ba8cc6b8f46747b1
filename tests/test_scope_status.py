"""The one list: every key of ../shared/spec/scope.yaml (each row,
cell and fault of the request) is either built and proven, mapped in
tests/scope_status.yaml to the tests that prove it, or stands as a row of UNMET.md
naming it; never both, never neither. A mapped test must exist, and a cell must map
every view and check the scope asks of a cell. Damaged copies of the two lists (a key
dropped, a key in both, a test that does not exist, a cell's check left out) fail."""
import ast
import copy
import functools
import re
from pathlib import Path

import pytest
import yaml

from conftest import ROOT
from plankstack import paths

SCOPE = paths.SCOPE
STATUS = ROOT / "tests" / "scope_status.yaml"
UNMET = ROOT / "UNMET.md"


def scope_keys(scope):
    """{key: section} of every row, cell and fault."""
    keys = {}
    for sec, v in scope.items():
        names = v["central"] + v["remaining"] if sec == "cells" else list(v)
        for k in names:
            assert k not in keys, f"scope key {k} twice"
            keys[k] = sec
    return keys


def unmet_keys(text):
    """Keys named (in backticks, first column) by the rows of UNMET.md's table."""
    return [m.group(1) for m in re.finditer(r"^\|\s*`([A-Za-z0-9_]+)`\s*\|", text, re.M)]


def functions_of(path):
    """Names of the test functions of a test file (module level)."""
    return _test_functions(Path(path).read_text())


@functools.lru_cache(maxsize=None)
def _test_functions(text):
    # problems() asks once per mapped test, a few hundred times a call, mostly of the
    # same few files: each text is parsed once (keyed on the text, so a changed file
    # is parsed again)
    tree = ast.parse(text)
    return frozenset(n.name for n in tree.body if isinstance(n, ast.FunctionDef) and n.name.startswith("test_"))


def problems(scope, status, unmet_text, root=ROOT):
    """Every way the two lists fail the scope, as messages (empty: they hold)."""
    keys = scope_keys(scope)
    unmet = unmet_keys(unmet_text)
    status = status or {}
    bad = []
    for k in sorted(set(unmet)):
        if unmet.count(k) > 1:
            bad.append(f"{k}: {unmet.count(k)} rows in UNMET.md")
    for k in sorted(set(keys) - set(status) - set(unmet)):
        bad.append(f"{k}: neither in UNMET.md nor in tests/scope_status.yaml")
    for k in sorted(set(status) & set(unmet)):
        bad.append(f"{k}: both in UNMET.md and in tests/scope_status.yaml")
    for k in sorted((set(status) | set(unmet)) - set(keys)):
        bad.append(f"{k}: not a key of {SCOPE.name}")
    cell_items = scope["cells"]["views"] + scope["cells"]["checks"]
    for k, tests in status.items():
        if keys.get(k) == "cells":
            if not isinstance(tests, dict) or sorted(tests) != sorted(cell_items):
                bad.append(f"{k}: a cell maps each of {cell_items} to its tests")
                continue
            lists = list(tests.values())
        else:
            lists = [tests]
        for ts in lists:
            if not isinstance(ts, list) or not ts:
                bad.append(f"{k}: no test")
                continue
            for t in ts:
                m = re.fullmatch(r"(tests/test_\w+\.py)::(test_\w+)", str(t))
                if not m or not (root / m.group(1)).is_file() or m.group(2) not in functions_of(root / m.group(1)):
                    bad.append(f"{k}: {t} is not a test of this tree")
    return bad


@pytest.fixture(scope="module")
def lists():
    return yaml.safe_load(SCOPE.read_text()), yaml.safe_load(STATUS.read_text()), UNMET.read_text()


def test_every_key_is_in_exactly_one_list(lists):
    assert problems(*lists) == []


def test_unmet_names_every_key_not_built(lists):
    scope, status, unmet = lists
    assert set(unmet_keys(unmet)) == set(scope_keys(scope)) - set(status)


@pytest.mark.parametrize("damage", ["drop_unmet_row", "key_in_both", "missing_test", "cell_check_left_out",
                                    "unknown_key", "row_twice"])
def test_damaged_lists_fail(lists, damage):
    scope, status, unmet = copy.deepcopy(lists)
    rows = [ln for ln in unmet.splitlines() if re.match(r"^\|\s*`", ln)]
    if damage == "drop_unmet_row":
        unmet = unmet.replace(rows[0] + "\n", "")
    elif damage == "key_in_both":
        status[unmet_keys(rows[0])[0]] = ["tests/test_scope_status.py::test_every_key_is_in_exactly_one_list"]
    elif damage == "missing_test":
        k = next(iter(status))
        status[k] = ["tests/test_scope_status.py::test_that_does_not_exist"]
    elif damage == "cell_check_left_out":
        cell = next(k for k in status if k in scope["cells"]["central"] + scope["cells"]["remaining"])
        del status[cell][scope["cells"]["checks"][0]]
    elif damage == "unknown_key":
        status["no_such_key"] = ["tests/test_scope_status.py::test_every_key_is_in_exactly_one_list"]
    elif damage == "row_twice":
        unmet = unmet + rows[0] + "\n"
    assert problems(scope, status, unmet), damage


def test_ci_ends_within_60_minutes():
    """CI runs the README's test command under a bound of 60 minutes from its start:
    a run that would take longer is stopped and fails (.ci/run)."""
    text = (ROOT / ".ci" / "run").read_text()
    limit = int(re.search(r"^LIMIT_S=(\d+)$", text, re.M).group(1))
    assert limit <= 60 * 60
    assert re.search(r"^timeout \$\(\(LIMIT_S - SECONDS\)\) make test$", text, re.M)
    assert "cat UNMET.md" in text
