"""plankstack.citime, the time table CI prints: on a planted run folder, each stage's
views and tests, each module's sum per stage and each flow's tool time come out as
planted, in order of time (largest first, whichever order the lines come in); a line it
cannot read stops it, naming the file and line."""
import json

import pytest

from plankstack import citime, paths


def _plant(folder, tests, runs, stages="central 0 10 25\nsequential 25 30 70\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stages.tsv").write_text(stages)
    (folder / "tests.jsonl").write_text("".join(json.dumps(r) + "\n" for r in tests))
    (folder / "runs.jsonl").write_text("".join(json.dumps(r) + "\n" for r in runs))
    return folder


TESTS = [{"stage": "central", "nodeid": "tests/test_a.py::t1", "when": "setup", "s": 2.0},
         {"stage": "central", "nodeid": "tests/test_a.py::t1", "when": "call", "s": 1.0},
         {"stage": "central", "nodeid": "tests/test_b.py::t2[x]", "when": "call", "s": 5.0},
         {"stage": "sequential", "nodeid": "tests/test_a.py::t3[y]", "when": "call", "s": 4.0}]


def _runs(build):
    return [{"tool": "ngspice", "folder": str(build / "char" / "pl_inv_4" / "tt"), "s": 3.0},
            {"tool": "ngspice", "folder": str(build / "steps" / "pl_inv_4" / "run"), "s": 7.0},
            {"tool": "magic", "folder": str(build / "ext" / "pl_inv_4"), "s": 0.5},
            {"tool": "make", "folder": "/elsewhere/scratch/main", "s": 1.5}]


@pytest.mark.parametrize("order", [1, -1])
def test_tables_as_planted_in_either_order(tmp_path, order):
    build = tmp_path / "build"
    folder = _plant(build / "ci_time", TESTS[::order], _runs(build)[::order])
    stages, modules, flows = citime.tables(folder)
    assert stages == [("central", 10, 15, 25), ("sequential", 5, 40, 45)]
    assert modules == [("tests/test_b.py", "central", 1, 5.0), ("tests/test_a.py", "sequential", 1, 4.0),
                       ("tests/test_a.py", "central", 1, 3.0)]
    assert flows == [("characterisation reference (accuracy test)", 1, 7.0), ("characterisation", 1, 3.0),
                     (citime.SCRATCH, 1, 1.5), ("extraction", 1, 0.5)]
    text = citime.render(folder)
    assert "| all | 15 | 55 | 70 |" in text


def test_an_unreadable_line_stops_it(tmp_path):
    folder = _plant(tmp_path / "build" / "ci_time", TESTS, [])
    with open(folder / "tests.jsonl", "a") as f:
        f.write("{not json\n")
    with pytest.raises(SystemExit, match=r"tests.jsonl:5: not a JSON line"):
        citime.tables(folder)
    _plant(folder, TESTS, [], stages="central 0 10\n")
    with pytest.raises(SystemExit, match=r"stages.tsv:1"):
        citime.tables(folder)


def test_flow_of_a_folder():
    b = paths.BUILD
    assert citime.flow_of(b / "leakbench" / "independent" / "x", b) == "datasheets' independent bench"
    assert citime.flow_of(b / "leakbench" / "tt", b) == "datasheets' leakage bench"
    assert citime.flow_of(b / "func_test" / "gw0", b) == "function check"
    assert citime.flow_of(b / "nothing_known", b) == "other (nothing_known)"


def test_report_names_its_run_machine_and_the_run_beside_it(tmp_path):
    build = tmp_path / "build"
    folder = _plant(build / "ci_time", TESTS, _runs(build))
    text = citime.report(folder, "abc1234", 1200.4, "pinned", host="a 2-core box",
                         against=("def5678", 2400.0, "the same way"))
    lines = text.splitlines()
    assert lines[0] == "# CI time"
    assert "`.ci/run` at commit abc1234, pinned: 1200 s in all, set-up included" in text
    assert "Machine: a 2-core box." in text
    assert "at commit def5678 on the same machine, the same way: 2400 s in all (0.50 of it)." in text
    assert citime.render(folder) in text
    plain = citime.report(folder, "abc1234", 1200.4, "pinned")
    assert "Machine:" not in plain and "same machine" not in plain
