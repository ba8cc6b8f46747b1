"""The rule table against the kit (plankstack.kitrules): every rule of `rules:` has the
kit's value, read from the kit's files at run time, and is at least as strict.

No kit value is typed here: a copy of the table is made one manufacturing-grid step
less (or more) strict than the kit's value as the module reads it, rule by rule name."""
import os
import subprocess
from decimal import Decimal

import pytest
import yaml

from conftest import ROOT
from plankstack import kitrules, paths


def _table():
    with open(paths.RULES) as f:
        return yaml.safe_load(f)


def _grid():
    return Decimal(str(_table()["grid_um"]))


def _copy(tmp_path, **values):
    """The committed table with some rules set (rule name -> um) or added."""
    t = _table()
    for name, v in values.items():
        t["rules"][name.replace("__", ".")] = float(v)
    p = tmp_path / "rules_copy.yaml"
    p.write_text(yaml.safe_dump(t, sort_keys=False))
    return p


def _by_name(results):
    return {r.name: r for r in results}


@pytest.fixture(scope="module")
def committed():
    return kitrules.check()


def _run(rules_file):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "flow"))
    return subprocess.run(["python3", "-m", "plankstack.kitrules", "--rules", str(rules_file)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_committed_table_passes(committed):
    bad = kitrules.failures(committed)
    assert not bad, "\n" + kitrules.report(bad)


def test_every_rule_has_a_kit_value(committed):
    names = list(_table()["rules"])
    assert [r.name for r in committed] == names
    missing = [r.name for r in committed if r.kit is None or r.status == "NO KIT VALUE"]
    assert not missing, f"rules: entries that are no kit rule: {missing}"
    for r in committed:
        assert r.kind in ("width", "spacing", "enclosure", "extension", "area", "exact"), r
        assert r.where.split(":")[0] in ("sky130A.tech", "sky130A_mr.drc", "sky130A.lydrc"), r


def test_entry_point_passes_on_committed_table():
    r = _run(paths.RULES)
    assert r.returncode == 0, r.stdout + r.stderr
    lines = r.stdout.splitlines()
    for name in _table()["rules"]:
        assert any(line.split()[:1] == [name] and line.rstrip().split()[-1] in ("ok", "(um2)") for line in lines), name
    assert "kitrules:" in lines[-1]


def test_li3_lowered_fails_naming_li3(tmp_path):
    """li.3 lowered to 0.165 um (less strict than the kit) fails, naming li.3."""
    r = _run(_copy(tmp_path, li__3="0.165"))
    assert r.returncode == 1, r.stdout + r.stderr
    row = [line for line in r.stdout.splitlines() if line.split()[:1] == ["li.3"]]
    assert row and "LESS STRICT" in row[0], r.stdout
    assert "li.3" in r.stdout.splitlines()[-1]


def test_rule_without_kit_value_fails(tmp_path):
    """Every entry of rules: must be a kit rule; the project's own choices live elsewhere."""
    p = _copy(tmp_path, plankstack__own_choice="0.1")
    res = _by_name(kitrules.check(p))
    assert res["plankstack.own_choice"].status == "NO KIT VALUE"
    r = _run(p)
    assert r.returncode == 1 and "plankstack.own_choice" in r.stdout.splitlines()[-1], r.stdout


# One rule of each kind, by name; the kind is the module's reading of the kit's statement.
MINIMUM_CASES = [("li.1", "width"), ("licon.14", "spacing"), ("m1.4", "enclosure"), ("difftap.10", "enclosure"),
                 ("poly.8", "extension"), ("li.6", "area"), ("m1.6", "area")]
EXACT_CASES = ["licon.1", "ct.1", "via.1a"]   # Magic's cut squares; _mr's min + max; lydrc's min = max


def _step(kind):
    g = _grid()
    return g * g if kind == "area" else g     # areas: the smallest area step on the grid


@pytest.mark.parametrize("name,kind", MINIMUM_CASES)
def test_one_step_less_strict_fails_one_step_stricter_passes(tmp_path, committed, name, kind):
    ref = _by_name(committed)[name]
    assert ref.kind == kind, ref
    step = _step(kind)
    loose = _by_name(kitrules.check(_copy(tmp_path, **{name.replace(".", "__"): ref.kit - step})))
    assert loose[name].status == "LESS STRICT", loose[name]
    assert name in [r.name for r in kitrules.failures(loose.values())]
    strict = kitrules.check(_copy(tmp_path, **{name.replace(".", "__"): ref.kit + step}))
    assert _by_name(strict)[name].ok, _by_name(strict)[name]
    assert [r.name for r in kitrules.failures(strict)] == [r.name for r in kitrules.failures(committed)]


@pytest.mark.parametrize("name", EXACT_CASES)
@pytest.mark.parametrize("sign", [-1, 1], ids=["smaller", "larger"])
def test_exact_size_one_step_off_fails(tmp_path, committed, name, sign):
    ref = _by_name(committed)[name]
    assert ref.kind == "exact", ref
    off = _by_name(kitrules.check(_copy(tmp_path, **{name.replace(".", "__"): ref.kit + sign * _grid()})))
    assert off[name].status == "NOT EXACT", off[name]
    assert name in [r.name for r in kitrules.failures(off.values())]
    same = _by_name(kitrules.check(_copy(tmp_path, **{name.replace(".", "__"): ref.kit})))
    assert same[name].ok


def test_kit_parse_finds_the_rules():
    """Each kit file yields many named rules, among them every name the table uses; the
    rules both Magic and the _mr deck check are read from both."""
    by = kitrules.kit_rules()
    per_source = {}
    for name, stmts in by.items():
        for s in stmts:
            per_source.setdefault(s.source, set()).add(name)
    for src in kitrules.SOURCE_ORDER:
        assert len(per_source.get(src, ())) >= 40, (src, sorted(per_source.get(src, ())))
    for name in _table()["rules"]:
        assert any(s.applies for s in by.get(name, [])), name
    for name in ("li.1", "li.3", "li.6", "m1.1", "m1.2", "m1.4", "m1.6", "poly.1a", "nwell.1", "ct.2"):
        assert {s.source for s in by[name] if s.applies} >= {kitrules.MAGIC, kitrules.MR_DECK}, name
    # Magic's names are the manual's: diff/tap.N, metN.x, mcon.N are translated
    assert not [n for n in by if n.startswith(("diff/tap.", "met1.", "mcon."))]


def test_contexts_other_than_logic_cells_are_left_out(committed):
    """poly.8 (SRAM core transistors), difftap.2 (areaid:ce, areaid:sc, SRAM) and licon.11
    (SRAM, SONOS, areaid:sc gates) have kit values for other contexts; they are read, left
    out, and the value kept is the logic cells' one."""
    res = _by_name(committed)
    for name in ("poly.8", "difftap.2", "licon.11"):
        left_out = [s for s in res[name].statements if not s.applies]
        assert left_out and all(s.why_not for s in left_out), name
        assert any(s.value != res[name].kit for s in left_out), name
        assert any(s.applies and s.value == res[name].kit for s in res[name].statements), name


# --------------------------------------------------------------------------------------
# The router's costs: the kit's extraction resistances (sky130A.tech, extract style
# ngspice, nominal variants), equal to them, read at run time.
def _costs_copy(tmp_path, group, name, value):
    t = _table()
    if value is None:
        del t["routing"][group][name]
    else:
        t["routing"][group][name] = value
    p = tmp_path / "rules_costs.yaml"
    p.write_text(yaml.safe_dump(t, sort_keys=False))
    return p


def test_router_costs_are_the_kits():
    costs = kitrules.check_routing_costs()
    assert len(costs) == len(kitrules.ROUTING_TECH_NAMES) == 7
    for entry, ours, kv, where, ok in costs:
        assert ok and ours == kv and where.startswith("sky130A.tech:"), (entry, ours, kv, where)


def test_router_costs_read_the_nominal_block():
    """li1 is 12.8 ohm per square in the nominal block; the high-R corner block says 17."""
    kv = kitrules.tech_resistances(kitrules.kit_files()[kitrules.MAGIC])
    assert kv[("resist", "(allli)/locali")][0] == Decimal("12.8")
    assert kv[("contact", "mcon")][0] == Decimal("9.3")


@pytest.mark.parametrize("group,name", [("sheet_ohm_sq", "li1"), ("contact_ohm", "mcon")])
@pytest.mark.parametrize("factor", ["0.999", "1.001", "2", "0.5"])
def test_router_cost_not_the_kits_fails(tmp_path, group, name, factor):
    ours = Decimal(str(_table()["routing"][group][name]))
    p = _costs_copy(tmp_path, group, name, float(ours * Decimal(factor)))
    bad = [c for c in kitrules.check_routing_costs(p) if not c[4]]
    assert [c[0] for c in bad] == [f"routing.{group}.{name}"]
    r = _run(p)
    assert r.returncode == 1 and f"routing.{group}.{name} (not the kit's)" in r.stdout, r.stdout


def test_router_cost_missing_fails(tmp_path):
    p = _costs_copy(tmp_path, "contact_ohm", "via", None)
    bad = [c for c in kitrules.check_routing_costs(p) if not c[4]]
    assert [c[0] for c in bad] == ["routing.contact_ohm.via"]


def test_a_selector_inside_a_check_is_not_the_check():
    """m1.enclosing(via.not_interacting(via.edges.without_length(0.15)), 0.055) is an
    enclosure of 0.055, not an exact length of 0.15; a plain without_length is exact."""
    nested = "m1.enclosing(via.not_interacting(via.edges.without_length(0.15)), 0.055, euclidian)"
    assert kitrules.deck_checks(nested) == [("enclosure", Decimal("0.055"), "enclosing")]
    plain = "via.not(areaid_mt).edges.without_length(0.15)"
    assert [c[:2] for c in kitrules.deck_checks(plain)] == [("exact", Decimal("0.15"))]
    both = "(huge_m2.separation(non_huge_m2, 0.28, euclidian) + huge_m2.space(0.28, euclidian))"
    assert [c[:2] for c in kitrules.deck_checks(both)] == [("spacing", Decimal("0.28"))] * 2
