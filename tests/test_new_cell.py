"""A new cell folder gets every check by being there (issue 5, scope 1).

In a scratch copy of the tree (conftest.scratch_tree), pl_inv_4's folder is copied
under a new name with every file renamed (stick source, CDL, Verilog, LEF, Liberty),
with its vectors and its datasheet. Nothing else is written: no list names the cell.
The scratch tree's own tests are then run for that cell (-k <new cell>), and each
check must have taken it up and passed it: DRC structures, extraction, LVS,
function, LEF, Liberty, specify, bench, XOR, the block and its STA, the datasheet.
The flows' own discovery is shown too: each make target of a view names the new
cell in its output.

The caches of this tree (build/lib, build/bench with the sequential cells' benches,
build/kitchar for the kit cells through this flow and build/leakbench; keyed on the bytes
of the canonical netlists) are copied into the scratch tree first, so only the new cell is simulated
there; these tests run in the last CI stage (conftest.MORE_MODULES), when the stages
before have filled them."""
import re
import shutil

import pytest

from conftest import NEW_CELL, ROOT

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
}
SEEDED_CACHES = ("lib", "bench", "kitchar", "leakbench")


@pytest.fixture(scope="module")
def scratch_run(scratch_tree):
    for view in SEEDED_CACHES:
        src = ROOT / "build" / view
        if src.is_dir():
            shutil.copytree(src, scratch_tree.root / "build" / view, dirs_exist_ok=True)
    files = sorted({f"tests/{f}" for f, _ in CHECKS.values()})
    r = scratch_tree.run(["python3", "-m", "pytest", *files, "-k", NEW_CELL, "-v", "--tb=short",
                          "-p", "no:cacheprovider"])
    return r


def _outcomes(text):
    """{(file, test id): outcome} from pytest -v lines."""
    out = {}
    for m in re.finditer(r"^tests/(test_\w+\.py)::(\S+) (PASSED|FAILED|ERROR|SKIPPED|XFAIL|XPASS)", text, re.M):
        out[(m.group(1), m.group(2))] = m.group(3)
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


@pytest.mark.parametrize("target", ["gds", "lvs", "func", "lefcheck", "lib", "specify", "bench", "xor", "reports"])
def test_make_targets_name_the_new_cell(scratch_tree, scratch_run, target):
    r = scratch_tree.run(["make", "-s", target])
    assert r.returncode == 0, (r.stdout + r.stderr)[-3000:]
    assert NEW_CELL in r.stdout, r.stdout[-3000:]
