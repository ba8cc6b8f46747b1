"""Sign-off 2a and 2b: Magic DRC (style drc(full)) and the kit's KLayout deck report zero
errors on every core and spacer cell of the library between two taps (row_<cell>) and on
an abutment array of the library's cells (array_abut: every ordered pair of core and
spacer cells side by side, three or more rows between taps, the odd rows mirrored in y,
sharing VPWR with the row below and VGND with the row above). The structures are made
from the cells found in cells/*/ (plankstack.gds.library_structures). Damage: a spacing
cut one grid step below its rule (on a copy of pl_inv_4) is flagged by both checkers,
and the same edge at exactly the rule is clean.

KLayout deck $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc runs with the rule
groups FEOL, BEOL and OFFGRID on (the deck turns all three off unless asked), threads 2.
Not run: SEAL (seal-ring checks, for a whole chip) and FLOATING_MET (metal touching no via;
a cell's rails and pins connect only once placed and routed): both are opt-in and not for
cells. The deck's default SRAM_EXCLUDE (waivers for cells named like sram) stays as it is
and touches none of ours. The deck has no tap or latch-up rules: those (nwell.4, LU.*) are
Magic's, in drc(full) only, which is why both checkers run.
"""
import os
import subprocess
import sys

import pytest

import damage
from plankstack import drc, gds, paths, tools

BETWEEN_TAPS = tools.cells("core", "spacer")
STRUCTURES = [f"row_{c}" for c in BETWEEN_TAPS] + [gds.ARRAY]
# one run folder per pytest worker (pytest-xdist sets PYTEST_XDIST_WORKER)
WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")


@pytest.fixture(scope="module")
def built():
    """GDS of every cell and structure from build/cells: what `make gds` wrote, kept
    while every input is byte-identical (plankstack.runcache), else written again."""
    return gds.build()


@pytest.fixture(scope="module")
def checked(built):
    """Both checkers on the structures: what `make drc` found (its run folder, kept
    while every input is byte-identical), else checked again."""
    return drc.check_structures(built)


@pytest.fixture(scope="module")
def li_cut():
    return damage.spacing_damage(cell="pl_inv_4", layer="li1", run_dir=paths.run_dir("drc", f"test_damage_li3_{WORKER}"))


# ---- the structures are what the request asks for ----------------------------------------

def test_structures_are_the_library_cells(built):
    assert sorted(built["structures"]) == sorted(STRUCTURES)
    tap = tools.cells("welltap")[0]
    for c in BETWEEN_TAPS:
        assert built["structures"][f"row_{c}"]["rows"] == [[tap, c, tap]]


def test_array_shape(built):
    import klayout.db as db
    rows = built["structures"][gds.ARRAY]["rows"]
    taps = set(tools.cells("welltap"))
    assert len(rows) >= 3 and min(len(r) for r in rows) >= 3
    for r in rows:   # taps at both row ends: latch-up distance is then a few um at most
        assert r[0] in taps and r[-1] in taps
    pairs = {(a, b) for r in rows for a, b in zip(r, r[1:])}
    missing = [(a, b) for a in BETWEEN_TAPS for b in BETWEEN_TAPS if (a, b) not in pairs]
    assert missing == [], f"pairs never abutted in the array: {missing}"
    group = int(gds.cell_info(rows[0][0], gds.default_cells_dir())["tap_group_columns"])
    column = gds.rules()["slice"]["column_grid_um"]
    for r in rows:   # every column within a tap group of a tap (the tap policy): no run
        run = 0      # of cells between two taps longer than two groups
        for c in r:
            run = 0 if c in taps else run + round(float(gds.cell_info(c, gds.default_cells_dir())["width_um"]) / column)
            assert run <= 2 * group, r
    ly = db.Layout()
    ly.read(str(built["structures"][gds.ARRAY]["gds"]))
    top = ly.cell(gds.ARRAY)
    height = float(gds.cell_info(rows[0][0], gds.default_cells_dir())["height_um"])
    mirrored_rows = set()
    for inst in top.each_inst():
        t = inst.dcplx_trans
        row = int(round((t.disp.y - (height if t.is_mirror() else 0.0)) / height))
        assert t.angle == 0
        if t.is_mirror():
            mirrored_rows.add(row)
            # a mirrored child's origin sits on its row's top edge
            assert t.disp.y == pytest.approx((row + 1) * height, abs=1e-6)
    assert mirrored_rows == {r for r in range(len(rows)) if r % 2 == 1}, "the odd rows, and only they, are mirrored"
    # rail labels in the top cell, on met1 text, on the rail centre lines
    labels = {}
    for s in top.shapes(ly.layer(68, 5)).each():
        if s.is_text():
            labels.setdefault(s.text_string, set()).add(round(s.text_dpos.y, 3))
    assert labels.get("VGND") == {round(k * height, 3) for k in range(0, len(rows) + 1, 2)}
    assert labels.get("VPWR") == {round(k * height, 3) for k in range(1, len(rows) + 1, 2)}


def test_pair_sequence_holds_every_ordered_pair_once():
    for n in range(1, 6):
        names = [f"c{k}" for k in range(n)]
        seq = gds.pair_sequence(names)
        pairs = list(zip(seq, seq[1:]))
        assert len(seq) == n * n + 1 and sorted(pairs) == sorted((a, b) for a in names for b in names)


def test_array_rows_tap_before_the_group_is_passed():
    """A cell that would take the run since the last tap past two tap groups (a tap
    serves a group on each side) starts a new run, and the cell before the break is
    repeated so the pair across it stays; a cell wider than two groups is refused, one
    exactly two groups wide is not."""
    widths = {"t": 1.0, "a": 3.0, "b": 3.0}
    rows = gds.array_rows(["a", "b", "a", "b", "a"], "t", widths, group_columns=3, column_grid=1.0)
    flat = [c for r in rows for c in r]
    for r in rows:
        run = 0
        for c in r:
            run = 0 if c == "t" else run + widths[c]
            assert run <= 6
    assert max(len(r) for r in rows) > 3, rows     # two cells stand between two taps
    pairs = {(x, y) for r in rows for x, y in zip(r, r[1:])}
    assert {("a", "b"), ("b", "a")} <= pairs and flat.count("t") >= 2 * len(rows)
    with pytest.raises(SystemExit, match="two tap groups"):
        gds.array_rows(["a"], "t", widths, group_columns=1, column_grid=1.0)
    assert gds.array_rows(["a"], "t", {"t": 1.0, "a": 2.0}, group_columns=1, column_grid=1.0)


def test_cell_widths_come_from_plgen(built):
    """A structure is as wide as its widest row, each row the sum of plgen's widths."""
    for name, st in built["structures"].items():
        w = max(sum(float(gds.cell_info(c, gds.default_cells_dir())["width_um"]) for c in row)
                for row in st["rows"])
        assert st["bbox_um"][2] == pytest.approx(w, abs=1e-9), name


def test_gds_is_deterministic(built):
    # a second Magic session (force: never the outputs kept there by an earlier run)
    again = gds.build(out_dir=paths.run_dir("drc", f"test_gds_repeat_{WORKER}"), force=True)
    for name, p in list(built["cells"].items()) + [(n, s["gds"]) for n, s in built["structures"].items()]:
        assert p.read_bytes() == (again["out_dir"] / p.name).read_bytes(), name
    assert built["library"].read_bytes() == again["library"].read_bytes()
    for p in built["out_dir"].glob("*.gds"):
        assert b"GDS_FILE" not in p.read_bytes()


# ---- zero errors on both structures, both checkers --------------------------------------

@pytest.mark.parametrize("structure", STRUCTURES)
def test_magic_drc_full_clean(checked, structure):
    r = checked["magic"][structure]
    assert r["total"] == 0, drc.summary(checked)


@pytest.mark.parametrize("structure", STRUCTURES)
def test_klayout_deck_clean(checked, structure):
    kl = checked["klayout"]
    assert kl["groups_ran"] == ["feol", "beol", "offgrid"]
    assert sum(kl["by_structure"][structure].values()) == 0, drc.summary(checked)


def test_klayout_run_has_no_items_at_all(checked):
    assert sum(checked["klayout"]["rules"].values()) == 0, drc.summary(checked)


def test_magic_style_is_full(cells_built):
    """drc(full) has the tap rules; a lone pl_inv_4 (no tap) must break nwell.4 and LU.*,
    so a clean row means the rules ran, not that they were absent."""
    cells = gds.default_cells_dir()
    r = drc.magic_drc(["pl_inv_4"], paths.run_dir("drc", f"test_lone_{WORKER}"), [cells / "pl_inv_4"])["pl_inv_4"]
    assert r["rules"]["nwell.4"] >= 1
    assert r["rules"]["LU.2"] >= 1 and r["rules"]["LU.3"] >= 1


# ---- damage: a spacing one grid step below li.3 -----------------------------------------

def test_damage_gap_is_one_grid_step_below_the_rule(li_cut):
    cut = li_cut["cut"]
    rule = gds.rules()["rules"]["li.3"]
    grid = gds.rules()["grid_um"]
    assert cut["rule"] == "li.3" and cut["rule_grid"] * grid == pytest.approx(rule)
    at, below = cut["bump_at"], cut["bump_below"]
    # the same edge, moved one grid step further toward its neighbour
    assert below[:2] == at[:2] and (below[2] - at[2], below[3] - at[3]) in ((1, 0), (0, 1))
    assert cut["gap_grid"] > cut["rule_grid"], "even the just-inside copy moves an edge"


def _near(a, b, dist):
    """Boxes a and b (um) closer than dist (square metric)."""
    tol = dist + 1e-6
    return a[0] <= b[2] + tol and b[0] <= a[2] + tol and a[1] <= b[3] + tol and b[1] <= a[3] + tol


def _li3():
    return gds.rules()["rules"]["li.3"]


def test_damage_below_rule_caught_by_magic(li_cut):
    r = li_cut["below"]["magic"]
    assert set(r["rules"]) == {"li.3"} and r["rules"]["li.3"] >= 1, r
    # the boxes Magic flags lie within one rule distance of the moved edge (row frame)
    assert all(_near(b, li_cut["below"]["bump_row_um"], _li3()) for b in r["boxes"]["li.3"])


def test_damage_below_rule_caught_by_klayout(li_cut):
    k = li_cut["below"]["klayout"]
    assert set(k) == {"li.3"} and k["li.3"] >= 1, k
    for rule, cell, bbox, _ in li_cut["below"]["klayout_items"]:
        frame = "bump_cell_um" if cell == li_cut["below"]["cell"] else "bump_row_um"
        assert _near(bbox, li_cut["below"][frame], _li3()), (rule, cell, bbox)


def test_damage_exactly_at_rule_is_clean(li_cut):
    assert li_cut["at"]["magic"]["total"] == 0, li_cut["at"]["magic"]
    assert sum(li_cut["at"]["klayout"].values()) == 0, li_cut["at"]["klayout"]


def test_rule_names_map_between_magic_and_the_deck():
    assert drc.rule_of("Metal1 spacing < 0.14um (met1.2)") == "m1.2"
    assert drc.rule_of("Local interconnect spacing < 0.17um (li.3)") == "li.3"
    assert drc.rule_of("N-diff distance to P-tap must be < 15.0um (LU.2)") == "LU.2"


@pytest.mark.parametrize("module", ["gds", "drc", "xor"])
def test_unknown_kit_is_nokit(module, tmp_path):
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(paths.ROOT / "flow"), "HOME": str(tmp_path),
           "PDK_ROOT": str(tmp_path), "PDK": "nokit"}
    res = subprocess.run([sys.executable, "-m", f"plankstack.{module}"], env=env,
                         capture_output=True, text=True, cwd=paths.ROOT)
    assert res.returncode != 0 and "nokit" in res.stderr + res.stdout


# ---- the tools' reports, removed or garbled, stop the check ---------------------------
MAGIC_OK = ("Magic's own words\nPLK_DRC_WHY\tcellA\t2\tLocal interconnect spacing < 0.17um (li.3)\n"
            "PLK_DRC_BOX\tcellA\tLocal interconnect spacing < 0.17um (li.3)\t0 0 1 1\n"
            "PLK_DRC_TOTAL\tcellA\t2\nPLK_DRC_TOTAL\tcellB\t0\n")


def test_magic_output_read_as_planted():
    got = drc.read_magic_output(MAGIC_OK, ["cellA", "cellB"])
    assert got["cellA"]["total"] == 2 and got["cellA"]["rules"] == {"li.3": 2}
    assert got["cellA"]["boxes"] == {"li.3": [(0.0, 0.0, 1.0, 1.0)]}
    assert got["cellB"]["total"] == 0 and not got["cellB"]["rules"]


@pytest.mark.parametrize("damage", ["no_total", "empty", "count_not_a_number", "short_line", "box_of_three",
                                    "total_off_by_one", "other_top", "unknown_tag"])
def test_magic_output_removed_or_garbled_fails(damage):
    text = {"no_total": MAGIC_OK.replace("PLK_DRC_TOTAL\tcellB\t0\n", ""),
            "empty": "",
            "count_not_a_number": MAGIC_OK.replace("\tcellA\t2\tLocal", "\tcellA\ttwo\tLocal"),
            "short_line": MAGIC_OK.replace("PLK_DRC_TOTAL\tcellB\t0", "PLK_DRC_TOTAL\tcellB"),
            "box_of_three": MAGIC_OK.replace("\t0 0 1 1", "\t0 0 1"),
            "total_off_by_one": MAGIC_OK.replace("PLK_DRC_TOTAL\tcellA\t2", "PLK_DRC_TOTAL\tcellA\t3"),
            "other_top": MAGIC_OK.replace("PLK_DRC_TOTAL\tcellB\t0", "PLK_DRC_TOTAL\tcellC\t0"),
            "unknown_tag": MAGIC_OK + "PLK_DRC_WHAT\tcellA\t1\n"}[damage]
    with pytest.raises(SystemExit, match="drc: Magic"):
        drc.read_magic_output(text, ["cellA", "cellB"])


def _planted_lyrdb(path):
    """A report database as the deck writes one: two categories, one item on cellA."""
    import klayout.db as db
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("planted")
    cat = r.create_category("m1.2")
    r.create_category("li.3")
    cell = r.create_cell("cellA")
    item = r.create_item(cell.rdb_id(), cat.rdb_id())
    item.add_value(db.DBox(0, 0, 1, 1))
    r.save(str(path))
    return path


def _planted_gds(path):
    import klayout.db as db
    ly = db.Layout()
    ly.create_cell("cellA")
    ly.write(str(path))
    return path


def test_klayout_report_read_as_planted(tmp_path):
    got = drc.read_lyrdb(_planted_lyrdb(tmp_path / "r.lyrdb"), _planted_gds(tmp_path / "a.gds"), "cellA")
    assert got["rules"] == {"m1.2": 1} and got["categories"] == 2
    assert got["by_structure"] == {"cellA": {"m1.2": 1}}


@pytest.mark.parametrize("damage", ["missing", "empty", "truncated", "not_xml"])
def test_klayout_report_removed_or_garbled_fails(tmp_path, damage):
    good = _planted_lyrdb(tmp_path / "good.lyrdb").read_text()
    bad = tmp_path / "bad.lyrdb"
    if damage != "missing":
        bad.write_text({"empty": "", "truncated": good[:len(good) // 2], "not_xml": "m1.2 1\n"}[damage])
    with pytest.raises(SystemExit, match="drc: "):
        drc.read_lyrdb(bad, _planted_gds(tmp_path / "a.gds"), "cellA")
