"""The routed block pl_block (a chain through every core cell of the library,
block.STAGES_PER_CELL instances of each, with taps and fillers) placed and routed by
OpenROAD on our platform, and its merged GDS signed off: Magic drc(full), the kit's
KLayout deck (feol, beol, offgrid), netgen LVS against the generated netlist with the
cells' hand-written CDLs. Damaged copies must fail: a net swap, two side inputs of a
multi-input cell swapped, or a dropped instance of each core cell (LVS), a row without
its tap (latch-up rules), netgen reports with property or pin errors (verdict)."""
import json
import re
import shutil
from pathlib import Path

import pytest

from plankstack import block, paths, tools


@pytest.fixture(scope="module")
def result():
    # What `make block` computed, kept while every input is byte-identical
    # (plankstack.runcache); one changed byte of an input runs the flow again here, so
    # nothing stale can pass.
    return block.build()


@pytest.fixture(scope="module")
def views(result):
    v = block.project_views()
    for c in v:
        v[c].gds = Path(result["cell_gds"][c])
    return v


# ----------------------------------------------------------------------------- the block

def test_detailed_route_has_no_violations(result):
    assert result["drt_violations"] == 0


def test_magic_drc_full_is_clean(result):
    assert result["magic_drc_total"] == 0, result["magic_drc_boxes"][:20]


def test_klayout_deck_is_clean_with_feol_beol_offgrid(result):
    # Rule groups run: FEOL, BEOL and OFFGRID (all off by default in sky130A_mr.drc),
    # none turned off. Seal-ring and floating-metal checks are chip-level and not run.
    cats = set(result["klayout_categories"])
    for rule in ("poly.2", "difftap.3", "nwell.2a", "li.3", "m1.2", "m2.2", "via.2", "m1_OFFGRID", "li_OFFGRID"):
        assert rule in cats, f"{rule} was not checked: the deck ran without its rule group"
    assert result["klayout_items"] == 0, result["klayout_item_list"][:20]


def test_lvs_matches_block_netlist(result):
    assert result["lvs_match"], result["lvs_reasons"]


@pytest.mark.parametrize("cell", tools.core_cells())
def test_block_places_every_core_cell(result, cell):
    assert result["masters"].get(cell) == block.STAGES_PER_CELL, result["masters"]
    assert f" {cell} " in Path(result["netlist"]).read_text()


def test_block_holds_the_chain_taps_and_fillers(result):
    m = result["masters"]
    des = result["design"]
    assert des["core"] == tools.core_cells() and des["tap"] in tools.cells("welltap")
    assert des["fill"] == tools.cells("spacer")
    assert result["rows"] == block.BLOCK_ROWS
    assert len(result["taps_per_row"]) == result["rows"]
    for row, n in result["taps_per_row"].items():
        assert n >= 1, f"{row} has no {des['tap']}"
    assert sum(m.get(f, 0) for f in des["fill"]) > 0
    # the block holds its chain, its tap and fillers, and nothing else
    assert set(m) - set(des["fill"]) == set(des["core"]) | {des["tap"]}, m


def test_rows_are_filled_end_to_end(result):
    """Taps + inverters + fillers cover every site of every row (no gap, no overlap)."""
    d = block.read_def(result["def"])
    widths = {c: block.lef_macro(v.lef.read_text(), c)["width"] for c, v in block.project_views().items()}
    for row in d["rows"]:
        comps = sorted((c for c in d["components"] if abs(c["y"] - row["y"]) < 1e-6), key=lambda c: c["x"])
        x = row["x"]
        for c in comps:
            assert abs(c["x"] - x) < 1e-6, f"{row['name']}: gap or overlap at x = {x:.3f} um before {c['name']}"
            x += widths[c["master"]]
        assert abs(x - (row["x"] + row["sites"] * row["step"])) < 1e-6, f"{row['name']} ends at {x:.3f} um"


def test_rows_alternate_and_use_the_slice_site(result):
    d = block.read_def(result["def"])
    rules = block.rules()
    assert [r["orient"] for r in d["rows"]] == ["N", "FS"][:len(d["rows"])]
    assert {r["site"] for r in d["rows"]} == {rules["slice"]["site"]}
    assert all(abs(r["step"] - rules["slice"]["column_grid_um"]) < 1e-9 for r in d["rows"])


def test_merged_gds_labels_pins_and_rails(result):
    for name in ("IN", "OUT", "VPWR", "VGND"):
        assert name in result["gds_labels"], f"no label {name} in the merged GDS"


def test_followpin_rails_have_the_rule_table_width(result):
    text = Path(result["def"]).read_text()
    rail_um = block.rules()["slice"]["rails"]["met1_width_um"]
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    special = re.search(r"^SPECIALNETS.*?^END SPECIALNETS", text, re.M | re.S).group(0)
    widths = {int(w) / units for w in re.findall(r"(?:NEW|ROUTED)\s+met1\s+(\d+)", special)}
    assert widths == {rail_um}, widths


# ----------------------------------------------------------------------------- tap policy

def test_tap_distance_is_derived_from_the_latchup_distance(views):
    r = block.rules()
    latchup = r["tap_policy"]["latchup_distance_um"]
    col = r["slice"]["column_grid_um"]
    d = block.tap_distance_um(r)
    assert d < latchup
    assert abs(d / col - round(d / col)) < 1e-9, "distance is not a whole number of columns"
    # one more column would reach the latch-up distance
    assert d + 2 * col > latchup


def test_tap_distance_follows_a_changed_rule_table(views, tmp_path, root):
    """plgen, run on a copy of the rule table with another latch-up distance, writes the
    group size that the block flow then uses."""
    import subprocess
    import yaml
    r = block.rules()
    r["tap_policy"]["latchup_distance_um"] = 10.0
    table = tmp_path / "rules.yaml"
    table.write_text(yaml.safe_dump(r))
    res = subprocess.run([str(root / "build" / "plgen" / "plgen"), "--rules", str(table), "--stick",
                          str(root / "cells" / "pl_tap_1" / "pl_tap_1.stk"), "--out", str(tmp_path)],
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    summary = yaml.safe_load((tmp_path / "pl_tap_1.cell.yaml").read_text())
    assert block.tap_distance_um(r, summary) == pytest.approx((int(10.0 / r["slice"]["column_grid_um"]) - 1)
                                                              * r["slice"]["column_grid_um"])


def test_row_without_its_tap_breaks_latchup(result, views, tmp_path):
    """Damage: the tap of the bottom row becomes a filler. Its pwell then has no p+ tap
    (no row below shares it), so Magic's drc(full) must flag LU.2."""
    text = Path(result["def"]).read_text()
    d = block.read_def(result["def"])
    bottom = min(r["y"] for r in d["rows"])
    tap, fill = result["design"]["tap"], result["design"]["fill"][0]
    taps = [c["name"] for c in d["components"] if c["master"] == tap and abs(c["y"] - bottom) < 1e-6]
    assert taps
    for t in taps:
        text, n = re.subn(rf"(-\s+{re.escape(t)}\s+){tap}\b", rf"\g<1>{fill}", text)
        assert n == 1
    damaged = tmp_path / f"{block.TOP}.def"
    damaged.write_text(text)
    res = block.signoff(damaged, [Path(p) for p in result["lefs"]], views, tmp_path / "run",
                        Path(result["netlist"]), with_klayout=False)
    rules_hit = {b["rule"] for b in res["magic_drc_boxes"]}
    assert res["magic_drc_total"] > 0
    assert any("LU.2" in r for r in rules_hit), rules_hit


# ----------------------------------------------------------------------------- LVS damage

def _cdls():
    return [paths.cell_src(c) / f"{c}.cdl" for c in tools.cells()]


def test_lvs_fails_on_swapped_nets_in_the_netlist(result, tmp_path):
    netlist = Path(result["netlist"])
    text = netlist.read_text()
    # the chain's second instance gets its input and output nets swapped
    inst = re.findall(r"^  (\w+) (\w+) \((.*)\);$", text, re.M)[1]
    conns = dict(re.findall(r"\.(\w+)\((\w+)\)", inst[2]))
    pins = block.lef_pins(block.project_views([inst[0]])[inst[0]].lef.read_text(), inst[0])
    a = next(p for p, d, u in pins if d == "INPUT" and u == "SIGNAL")
    y = next(p for p, d, u in pins if d == "OUTPUT" and u == "SIGNAL")
    line = next(ln for ln in text.splitlines() if f" {inst[1]} (" in ln)
    swapped = line.replace(f".{a}({conns[a]})", f".{a}(TMP)").replace(f".{y}({conns[y]})", f".{y}({conns[a]})") \
        .replace(f".{a}(TMP)", f".{a}({conns[y]})")
    assert swapped != line and text.count(line) == 1
    v = tmp_path / netlist.name
    v.write_text(text.replace(line, swapped))
    res = block.lvs(result["lvs_spice"], v, _cdls(), tmp_path)
    assert not res["match"]


def _cards(text):
    """The cards of a SPICE text, each with its '+' continuation lines: [[line, ...]]."""
    cards = []
    for ln in text.splitlines():
        if ln.startswith("+") and cards:
            cards[-1].append(ln)
        else:
            cards.append([ln])
    return cards


@pytest.mark.parametrize("cell", tools.core_cells())
def test_lvs_fails_on_a_dropped_instance_in_the_layout(result, tmp_path, cell):
    """Damage: one instance of each core cell dropped from the layout's netlist (the
    whole card: Magic continues a long instance line, as a four-input cell's is, on a
    '+' line)."""
    cards = _cards(Path(result["lvs_spice"]).read_text())
    core = tools.core_cells()
    inst = [i for i, c in enumerate(cards)
            if re.match(rf"X\S*\s.*\b({'|'.join(core)})\s*$", " ".join(x.lstrip("+") for x in c))]
    assert len(inst) == block.STAGES_PER_CELL * len(core)
    mine = [i for i in inst if " ".join(cards[i]).split()[-1] == cell]
    assert len(mine) == block.STAGES_PER_CELL
    del cards[mine[len(mine) // 2]]
    sp = tmp_path / "dropped.lvs.spice"
    sp.write_text("\n".join(ln for c in cards for ln in c) + "\n")
    assert len(_cards(sp.read_text())) == len(_cards(Path(result["lvs_spice"]).read_text())) - 1
    res = block.lvs(sp, Path(result["netlist"]), _cdls(), tmp_path)
    assert not res["match"]


def test_lvs_fails_on_two_side_inputs_swapped_in_the_netlist(result, tmp_path):
    """Damage: on one instance of a multi-input cell, two side inputs' nets exchanged
    (B and C of pl_nand4_4: an asymmetric stack, so another circuit)."""
    netlist = Path(result["netlist"])
    text = netlist.read_text()
    lines = re.findall(r"^  (\w+) (\w+) \((.*)\);$", text, re.M)
    swapped = None
    for cell, name, conns in lines:
        pins = block.lef_pins(block.project_views([cell])[cell].lef.read_text(), cell)
        ins = [p for p, d, u in pins if d == "INPUT" and u == "SIGNAL"]
        if len(ins) >= 3:
            c = dict(re.findall(r"\.(\w+)\((\w+)\)", conns))
            a, b = ins[1], ins[2]
            line = next(ln for ln in text.splitlines() if f" {name} (" in ln)
            swapped = (line, line.replace(f".{a}({c[a]})", f".{a}(TMP)").replace(f".{b}({c[b]})", f".{b}({c[a]})")
                       .replace(f".{a}(TMP)", f".{a}({c[b]})"))
            break
    assert swapped, "the block holds no cell with two side inputs"
    line, new = swapped
    assert new != line and text.count(line) == 1
    v = tmp_path / netlist.name
    v.write_text(text.replace(line, new))
    res = block.lvs(result["lvs_spice"], v, _cdls(), tmp_path)
    assert not res["match"]


def test_lvs_of_the_undamaged_copy_still_matches(result, tmp_path):
    """The damage tests above differ from this only by the damage."""
    sp = tmp_path / "copy.lvs.spice"
    shutil.copy(result["lvs_spice"], sp)
    v = tmp_path / Path(result["netlist"]).name
    shutil.copy(result["netlist"], v)
    assert block.lvs(sp, v, _cdls(), tmp_path)["match"]


def test_netlist_is_generated_from_the_library(result):
    """The block's netlist is written from the cells found in cells/*/: each
    combinational core cell's instances in a chain from IN to OUT; then each pulse
    generator's on CLK, each clocking one latch instance that captures OUT."""
    text = Path(result["netlist"]).read_text()
    assert text == block.netlist_text(block.project_views())
    inst = re.findall(r"^  (\w+) (\w+) \((.*)\);", text, re.M)
    views = block.project_views()
    kind = {c: block.cell_kind(c, block.pin_roles(block.lef_pins(views[c].lef.read_text(), c)))
            for c in tools.core_cells()}
    order = [k for k in ("chain", "clock_source", "clocked") for c in tools.core_cells()
             if kind[c] == k for _ in range(block.STAGES_PER_CELL)]
    assert [kind[c] for c, _, _ in inst] == order
    assert sorted(c for c, _, _ in inst) == sorted(c for c in tools.core_cells() for _ in range(block.STAGES_PER_CELL))
    assert set(kind.values()) == {"chain", "clock_source", "clocked"}, kind
    sources = [name for c, name, _ in inst if kind[c] == "clock_source"]
    for c, name, conn in inst:
        if kind[c] == "clock_source":
            assert "(CLK)" in conn, name
        if kind[c] == "clocked":
            assert "(OUT)" in conn and any(f"({s}_" in conn for s in sources), name


# ----------------------------------------------------------------------------- verdict

MATCH_TXT = "Subcircuit summary:\n...\nFinal result: Circuits match uniquely.\n.\n"
GOOD_EL = {"name": ["pl_block", "pl_block"], "badnets": [], "badelements": [],
           "pins": [["IN", "OUT"], ["IN", "OUT"]]}


def _verdict(tmp_path, text, elements):
    (tmp_path / "o.out").write_text(text)
    (tmp_path / "o.json").write_text(json.dumps(elements))
    return block.lvs_verdict(tmp_path / "o.out", tmp_path / "o.json")


def test_verdict_passes_a_clean_report(tmp_path):
    assert _verdict(tmp_path, MATCH_TXT, [GOOD_EL])["match"]


def test_verdict_fails_property_errors(tmp_path):
    text = MATCH_TXT.replace("uniquely.\n.\n", "uniquely.\nProperty errors were found.\n")
    assert "Property errors" in text
    assert not _verdict(tmp_path, text, [GOOD_EL])["match"]
    el = dict(GOOD_EL, properties=[{"w": [0.65, 0.55]}])
    assert not _verdict(tmp_path, MATCH_TXT, [el])["match"]


def test_verdict_fails_mismatch_pins_and_bad_nets(tmp_path):
    assert not _verdict(tmp_path, "Final result: Netlists do not match.\n", [GOOD_EL])["match"]
    assert not _verdict(tmp_path, MATCH_TXT, [dict(GOOD_EL, pins=[["IN", "OUT"], ["OUT", "IN"]])])["match"]
    assert not _verdict(tmp_path, MATCH_TXT, [dict(GOOD_EL, badnets=[["n1"]])])["match"]
    assert not _verdict(tmp_path, MATCH_TXT, [dict(GOOD_EL, badelements=[["x"]])])["match"]
    assert not _verdict(tmp_path, "", [GOOD_EL])["match"]
    assert not _verdict(tmp_path, MATCH_TXT, [])["match"]


# ----------------------------------------------------------------------------- kit

def test_unknown_kit_stops_the_block_flow(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SystemExit, match="nokit"):
        block.main([])
    with pytest.raises(SystemExit, match="nokit"):
        block.build()
