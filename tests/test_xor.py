"""Sign-off 2j: a KLayout XOR of diffusion (65/20), poly (66/20) and met1 (68/20) finds no
pl cell equal to any cell of the kit's sky130_fd_sc_hd library, in place or with the
cells' bounding boxes aligned.

Controls, so that the check cannot pass by finding nothing: the kit's own inv_4, copied
out of the kit GDS into build/, is found equal to itself (in place and aligned); moved by
1 um it is still found (aligned); with one 0.005 um square (one grid step) added on any one
of the three layers it is no longer equal: the limit is an empty XOR, and one grid square
is just past it.
"""
import os

import pytest

from plankstack import gds, paths, tools, xor

CONTROL = "sky130_fd_sc_hd__inv_4"
# one run folder per pytest worker (pytest-xdist sets PYTEST_XDIST_WORKER)
WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")


@pytest.fixture(scope="module")
def library():
    return xor.KitLibrary()


@pytest.fixture(scope="module")
def built():
    return gds.build()


def _kit_cell_copy(dst, dx_um=0.0, change=None):
    """The kit's CONTROL cell, flattened into its own GDS under build/, optionally moved by
    dx_um, optionally changed by one grid square: change = (op, layer name, (x, y) um) with
    op 'add' (a square more) or 'cut' (a square less)."""
    import klayout.db as db
    src = db.Layout()
    src.read(str(xor.kit_gds()))
    out = db.Layout()
    out.dbu = src.dbu
    cell = out.create_cell(CONTROL)
    cell.copy_tree(src.cell(CONTROL))
    cell.flatten(True)
    if dx_um:
        cell.transform(db.DTrans(dx_um, 0.0))
    if change:
        op, layer, (x, y) = change
        g = gds.grid_um()
        li = out.layer(*xor.LAYERS[layer])
        sq = db.Region(db.DBox(x, y, x + g, y + g).to_itype(out.dbu))
        shapes = db.Region(cell.shapes(li))
        shapes = shapes + sq if op == "add" else shapes - sq
        cell.shapes(li).clear()
        cell.shapes(li).insert(shapes.merged())
    out.write(str(dst))
    return dst


def _grid_square(library, layer, inside):
    """Lower-left (um) of a grid square wholly inside `inside` (a Region in kit dbu): a
    corner of `inside` shrunk by one grid step, the first one in (x, y) order."""
    import klayout.db as db
    g, dbu = gds.grid_um(), library.dbu
    step = int(round(g / dbu))
    core = inside.sized(-step, -step, 2)
    points = sorted((p.x, p.y) for poly in core.each() for p in poly.each_point_hull())
    for x, y in points:
        sq = db.Region(db.Box(x, y, x + step, y + step))
        if x % step == 0 and y % step == 0 and sq.not_inside(inside).is_empty():
            return x * dbu, y * dbu
    raise AssertionError(f"no grid square found for {layer}")


@pytest.fixture(scope="module")
def kept():
    """What `make xor` found (xor.library_matches on gds.build()'s library GDS), kept
    while the bytes of both GDS files and of plankstack.xor are the same."""
    return xor.library_matches()


@pytest.fixture(scope="module")
def compared(kept):
    return kept["matches"]


def test_every_pl_cell_compared_with_the_whole_kit_library(built, library, kept, compared):
    assert sorted(compared) == sorted(built["cells"]) == tools.cells(), "every pl cell was compared"
    assert len(library.cells) > 400, "the whole hd library was read"
    assert kept["kit_cells"] == len(library.cells) and kept["kit_gds"] == xor.kit_gds().name


@pytest.mark.parametrize("cell", tools.cells())
def test_no_pl_cell_equals_a_kit_cell(compared, cell):
    assert compared[cell] == {"in_place": [], "aligned": []}, compared[cell]


def test_control_kit_cell_equals_itself(library):
    p = _kit_cell_copy(paths.run_dir("xor", f"control_{WORKER}") / f"{CONTROL}.gds")
    m = xor.compare_gds(p, library=library)[CONTROL]
    assert CONTROL in m["in_place"] and CONTROL in m["aligned"], m


def test_control_moved_is_found_aligned(library):
    p = _kit_cell_copy(paths.run_dir("xor", f"control_{WORKER}") / "moved.gds", dx_um=1.0)
    m = xor.compare_gds(p, library=library)[CONTROL]
    assert CONTROL not in m["in_place"] and CONTROL in m["aligned"], m


@pytest.mark.parametrize("op", ["add", "cut"])
@pytest.mark.parametrize("layer", list(xor.LAYERS))
def test_one_grid_square_off_is_not_equal(library, layer, op):
    """Just past the limit, on each layer the XOR looks at and on both sides: one
    0.005 um square more (inside the cell's box, 0.2 um from every shape of that layer)
    or one square less (cut from a shape of that layer)."""
    import klayout.db as db
    kit_layers = library.cells[CONTROL][0]
    if op == "add":
        bb = db.Box()
        for r in kit_layers.values():
            bb += r.bbox()
        where = db.Region(bb) - kit_layers[layer].sized(int(round(0.2 / library.dbu)))
    else:
        where = kit_layers[layer]
    xy = _grid_square(library, layer, where)
    p = _kit_cell_copy(paths.run_dir("xor", f"control_{WORKER}") / f"{op}_{layer}.gds", change=(op, layer, xy))
    areas = xor.xor_areas(xor.cell_layers(xor.read_layout(p), CONTROL, library.dbu), kit_layers)
    assert all(areas[k] == 0 for k in xor.LAYERS if k != layer), areas
    assert areas[layer] is None or areas[layer] == round((gds.grid_um() / library.dbu) ** 2), areas
    m = xor.compare_gds(p, library=library)[CONTROL]
    assert CONTROL not in m["in_place"] and CONTROL not in m["aligned"], m


def test_kit_is_checked(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SystemExit, match="nokit"):
        xor.compare_gds(xor.kit_gds())


@pytest.mark.parametrize("damage", ["missing", "empty_file", "truncated", "no_cell", "nothing_on_the_layers"])
def test_gds_removed_or_garbled_fails(library, tmp_path, damage):
    """The GDS compared missing, empty, cut off half way, holding no cell, or holding a
    cell with nothing on the three layers: the check stops, it does not find 'no equal'."""
    import klayout.db as db
    good = _kit_cell_copy(tmp_path / "good.gds")
    bad = tmp_path / "bad.gds"
    if damage in ("empty_file", "truncated"):
        data = good.read_bytes()
        bad.write_bytes(b"" if damage == "empty_file" else data[:len(data) // 2])
    elif damage in ("no_cell", "nothing_on_the_layers"):
        ly = db.Layout()
        if damage == "nothing_on_the_layers":
            c = ly.create_cell("pl_blank_1")
            c.shapes(ly.layer(67, 20)).insert(db.Box(0, 0, 100, 100))     # li1 only
        ly.write(str(bad))
    with pytest.raises(SystemExit, match="xor: "):
        xor.compare_gds(bad, library=library)
    assert xor.compare_gds(good, library=library)[CONTROL]["in_place"] == [CONTROL]


def test_kit_library_removed_or_garbled_fails(tmp_path):
    with pytest.raises(SystemExit, match="is missing"):
        xor.KitLibrary(tmp_path / "none.gds")
    (tmp_path / "garbled.gds").write_bytes(b"not a GDS file\n")
    with pytest.raises(SystemExit, match="does not read as a layout"):
        xor.KitLibrary(tmp_path / "garbled.gds")
