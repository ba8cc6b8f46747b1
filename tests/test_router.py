"""The maze router's planted fault (scope key router_met1_spacing_minus_step), end to end.

plgen's route_case tool (plgen/test/route_case.cpp) routes the router's congested case
(four nets through a channel exactly four met1 rows high, plgen/test/router_cases.hpp)
and writes it as a Magic cell. Unfaulted, the wires stand exactly m1.2 apart and plgen's
rule check, Magic's drc(full) and the kit's KLayout deck (feol, beol, offgrid) find
nothing. With the router's met1 spacing one grid step below m1.2 (the fault switch,
route_case --fault-met1-spacing-minus-step, a test tool only), the wires stand one step
closer: plgen's rule check names m1.2 and the place, and Magic and the deck flag m1.2.
The router's own unit tests (plgen/test/router_unit.cpp, run by `make test-plgen`) hold
the rest: shortest paths, detour, layer change, a net that cannot be routed, rip-up,
determinism.
"""
import os
import re
import subprocess
from decimal import Decimal

import pytest
import yaml

from plankstack import drc, paths, tools

WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")
FAULT = "--fault-met1-spacing-minus-step"


def _rule(name):
    return Decimal(str(yaml.safe_load(paths.RULES.read_text())["rules"][name]))


def _grid():
    return Decimal(str(yaml.safe_load(paths.RULES.read_text())["grid_um"]))


def route_case(folder, fault):
    exe = paths.BUILD / "plgen" / "route_case"
    args = [str(exe), str(paths.RULES), str(folder)] + ([FAULT] if fault else [])
    return subprocess.run(args, capture_output=True, text=True)


@pytest.fixture(scope="module")
def cases(cells_built):
    """Both cases routed, written, turned into GDS and checked by Magic and KLayout."""
    out = {}
    for name, fault in (("clean", False), ("fault", True)):
        folder = paths.run_dir("route_case", f"{WORKER}/{name}")
        for f in folder.iterdir():
            if f.is_file():
                f.unlink()
        r = route_case(folder, fault)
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
