"""The maze router's planted fault (scope key router_met1_spacing_minus_step), end to end.

plgen's route_case tool (plgen/test/route_case.cpp) routes the router's congested case
(four nets through a channel exactly four met1 rows high, plgen/test/router_cases.hpp)
and writes it as a Magic cell. Built from the tree, the wires stand exactly m1.2 apart
and plgen's rule check, Magic's drc(full) and the kit's KLayout deck (feol, beol,
offgrid) find nothing. Built from a scratch copy of plgen's source with
tests/patches/router_met1_spacing_minus_step.patch applied (the router's met1 spacing
one grid step below m1.2), the wires stand one step closer: plgen's rule check names
m1.2 and the place, and Magic and the deck flag m1.2. No product file holds a switch for
it (test_no_product_file_names_a_fault_switch). The router's own unit tests
(plgen/test/router_unit.cpp, run by `make test-plgen`) hold the rest: shortest paths,
detour, layer change, a net that cannot be routed, rip-up, determinism.
"""
import os
import re
import subprocess
from decimal import Decimal

import pytest
import yaml

import planted
from plankstack import drc, paths, tools

WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")
PATCH = "router_met1_spacing_minus_step"


def _rule(name):
    return Decimal(str(yaml.safe_load(paths.RULES.read_text())["rules"][name]))


def _grid():
    return Decimal(str(yaml.safe_load(paths.RULES.read_text())["grid_um"]))


def route_case(exe, folder):
    return subprocess.run([str(exe), str(paths.RULES), str(folder)], capture_output=True, text=True)


def patched_route_case():
    """route_case built from a scratch copy of plgen's source with the patch applied."""
    root = paths.run_dir("route_case", f"{WORKER}/patched")
    src = planted.patched_copy(PATCH, ["plgen"], root / "src")
    return planted.build_plgen(src / "plgen", root / "build", ["route_case"]) / "route_case"


@pytest.fixture(scope="module")
def cases(cells_built):
    """Both cases routed, written, turned into GDS and checked by Magic and KLayout."""
    out = {}
    for name, exe in (("clean", paths.BUILD / "plgen" / "route_case"), ("fault", patched_route_case())):
        folder = paths.run_dir("route_case", f"{WORKER}/{name}")
        for f in folder.iterdir():
            if f.is_file():
                f.unlink()
        r = route_case(exe, folder)
        (folder / "gds_write.tcl").write_text(
            "gds nodatestamp yes\nload route_congested\ngds write route_congested.gds\nquit -noprompt\n")
        g = tools.magic("gds_write.tcl", folder, "gds_write.log")
        assert g.returncode == 0 and (folder / "route_congested.gds").is_file(), g.stdout + g.stderr
        magic = drc.magic_drc(["route_congested"], folder, [folder])["route_congested"]
        deck = drc.klayout_drc(folder / "route_congested.gds", "route_congested", folder / "route_congested.lyrdb")
        out[name] = {"run": r, "magic": magic, "klayout": deck}
    return out


def _gap(out):
    m = re.search(r"^min_met1_gap_um (\S+)$", out, re.M)
    assert m, out
    return Decimal(m.group(1))


def test_congested_case_stands_met1_exactly_at_m12(cases):
    r = cases["clean"]["run"]
    assert r.returncode == 0, r.stdout + r.stderr
    assert _gap(r.stdout) == _rule("m1.2")
    assert "violation" not in r.stdout


def test_congested_case_is_clean_in_magic_and_the_deck(cases):
    assert cases["clean"]["magic"]["total"] == 0, cases["clean"]["magic"]
    assert sum(cases["clean"]["klayout"]["rules"].values()) == 0, cases["clean"]["klayout"]["rules"]


def test_fault_stands_met1_one_step_below_m12_and_plgen_names_it(cases):
    r = cases["fault"]["run"]
    assert r.returncode == 1, r.stdout + r.stderr
    assert _gap(r.stdout) == _rule("m1.2") - _grid()
    lines = [ln for ln in r.stdout.splitlines() if ln.startswith("violation ")]
    assert lines and all(ln.startswith("violation m1.2: ") for ln in lines), r.stdout
    # the place, in um
    assert all(re.search(r" at \(-?[\d.]+,-?[\d.]+\)-\(-?[\d.]+,-?[\d.]+\) um$", ln) for ln in lines), lines


def test_fault_is_caught_by_magic_drc_full(cases):
    m = cases["fault"]["magic"]
    assert m["rules"].get("m1.2", 0) >= 1, m
    assert set(m["rules"]) == {"m1.2"}, m["rules"]


def test_fault_is_caught_by_the_kits_klayout_deck(cases):
    k = cases["fault"]["klayout"]
    assert k["rules"].get("m1.2", 0) >= 1, k["rules"]
    assert set(k["rules"]) == {"m1.2"}, k["rules"]


def test_route_case_without_a_rule_table_is_refused(tmp_path):
    exe = paths.BUILD / "plgen" / "route_case"
    r = subprocess.run([str(exe), str(tmp_path / "none.yaml"), str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 2 and "cannot read rule table" in r.stderr
    assert not (tmp_path / "route_congested.mag").exists()


def test_the_patch_changes_the_routers_source_only():
    assert planted.files_of(PATCH) == ["plgen/src/router.cpp"]


# The fault switches the patches in tests/patches and the tests' own copies replaced, and
# the damage generators that moved to tests/damage.py: no product file names one.
REMOVED_SWITCHES = ["met1_spacing_fault_steps", "fault-met1-spacing", "narrowed_pulser", "KEEPER_FACTOR",
                    "keeper_cut_source", "keeper_cut(", "summary_storage", "spacing_damage", "DAMAGE_LAYERS",
                    "find_spacing_cut", "remove_rects", "remove_contacts", "choose("]
PRODUCT = ["plgen/src", "plgen/include", "plgen/tools", "flow"]


def switches_named(repo):
    """git grep of the repository at repo: the product files' lines that name a removed switch."""
    return subprocess.run(["git", "grep", "-n", "-F", *sum((["-e", s] for s in REMOVED_SWITCHES), []), "--",
                           *PRODUCT], cwd=repo, capture_output=True, text=True)


def test_no_product_file_names_a_fault_switch():
    r = switches_named(paths.ROOT)
    assert r.returncode in (0, 1) and not r.stderr, r.stderr
    assert r.stdout == "", r.stdout


def test_no_product_bench_takes_a_fault_parameter():
    """The benches the faults went through take no parameter that damages them."""
    import inspect
    from plankstack import margin, pair, sleepleak
    for fn, gone in [(margin.pulse_vs_write, "pulser_netlist"), (margin.pulse_width_deck, "pulser_netlist"),
                     (pair.pulsed, "pulser_netlist"), (margin.keeper_overpowered, "factor"),
                     (margin.keeper_deck, "factor"), (margin.flatten, "copies"), (sleepleak.bench, "choose"),
                     (sleepleak.switched_deck, "choose"), (sleepleak.run_switched, "choose")]:
        assert gone not in inspect.signature(fn).parameters, (fn.__name__, gone)


def test_the_fault_switch_check_sees_a_planted_switch(tmp_path):
    """The grep above on a scratch repository holding one product file that names a
    removed switch finds it (so an empty answer means none is there)."""
    repo = tmp_path / "repo"
    (repo / "flow").mkdir(parents=True)
    (repo / "flow" / "x.py").write_text("def bench(choose(v)):\n    pass\n")
    subprocess.run(["git", "init", "-q"], cwd=repo, check=True)
    subprocess.run(["git", "add", "."], cwd=repo, check=True)
    r = switches_named(repo)
    assert r.returncode == 0 and "flow/x.py:1:" in r.stdout, r.stdout + r.stderr
