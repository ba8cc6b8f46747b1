"""KLayout XOR of diffusion, poly and met1 of each plankstack cell against every cell of
the kit's sky130_fd_sc_hd library: no pl cell may equal a kit cell.

A pl cell equals a kit cell when the XOR of the merged shapes is empty on all three layers
(diff 65/20, poly 66/20, met1 68/20), compared
  - in place (both cells' origins together), and
  - aligned (the lower-left corners of the bounding boxes of the three layers together),
    so that a kit cell drawn at another origin is caught as well.
Shapes are read through the hierarchy and scaled to the kit's database unit when the
two files' units differ.

    PYTHONPATH=flow python3 -m plankstack.xor     # builds GDS, compares, rc 1 on any equal
"""
import sys
from pathlib import Path

from . import gds, kit, paths, runcache, tools

LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}
KIT_LIBRARY = "sky130_fd_sc_hd"


def kit_gds():
    return kit.hd_dir() / "gds" / f"{KIT_LIBRARY}.gds"


def read_layout(path):
    """A GDS read by KLayout; a file that is missing or does not read, or that holds no
    cell, stops the check."""
    import klayout.db as db
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"xor: {path} is missing")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except Exception as e:          # KLayout's own error type: not a layout it can read
        raise SystemExit(f"xor: {path} does not read as a layout: {e}") from None
    if ly.cells() == 0:
        raise SystemExit(f"xor: {path} holds no cell")
    return ly


def cell_layers(ly, cell, dbu):
    """{layer: merged Region} of one cell, in units of dbu (um per unit)."""
    import klayout.db as db
    c = ly.cell(cell)
    if c is None:
        raise SystemExit(f"xor: no cell {cell} in the layout")
    scale = ly.dbu / dbu
    out = {}
    for name, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        r = db.Region(c.begin_shapes_rec(li)) if li is not None else db.Region()
        if abs(scale - 1.0) > 1e-12:
            r = r.transformed(db.ICplxTrans(scale))
        out[name] = r.merged()
    return out


def _aligned(layers):
    """The same shapes moved so that the union bounding box starts at (0, 0)."""
    import klayout.db as db
    bb = db.Box()
    for r in layers.values():
        bb += r.bbox()
    if bb.empty():
        return layers
    t = db.Trans(-bb.left, -bb.bottom)
    return {k: r.transformed(t) for k, r in layers.items()}


def xor_areas(a, b):
    """{layer: XOR area in dbu^2}; a quick bounding-box test first (equal regions have
    equal boxes), so only candidates pay for the XOR."""
    out = {}
    for k in LAYERS:
        ra, rb = a[k], b[k]
        if ra.bbox() != rb.bbox():
            out[k] = None          # differ; area not computed
        else:
            out[k] = (ra ^ rb).area()
    return out


def equal(a, b):
    return all(v == 0 for v in xor_areas(a, b).values())


class KitLibrary:
    """The kit's hd library, every cell's three layers read once (in place and aligned)."""

    def __init__(self, path=None):
        self.path = Path(path or kit_gds())
        self.ly = read_layout(self.path)
        self.dbu = self.ly.dbu
        self.cells = {}
        for c in self.ly.each_cell():
            lay = cell_layers(self.ly, c.name, self.dbu)
            self.cells[c.name] = (lay, _aligned(lay))

    def matches(self, layers):
        """Kit cells equal to these layers: {'in_place': [...], 'aligned': [...]}."""
        al = _aligned(layers)
        return {"in_place": sorted(n for n, (lay, _) in self.cells.items() if equal(layers, lay)),
                "aligned": sorted(n for n, (_, a) in self.cells.items() if equal(al, a))}


def compare_gds(path, cells=None, library=None):
    """{cell: matches} for the given cells of a GDS (default: its top cells)."""
    kit.check()
    library = library or KitLibrary()
    ly = read_layout(path)
    names = cells or sorted(c.name for c in ly.top_cells())
    out = {}
    for n in names:
        layers = cell_layers(ly, n, library.dbu)
        if all(r.is_empty() for r in layers.values()):
            raise SystemExit(f"xor: {n} in {Path(path).name} has nothing on {', '.join(LAYERS)}: nothing to compare")
        out[n] = library.matches(layers)
    return out


def library_matches(built=None, folder=None):
    """compare_gds() of the library GDS of a gds.build() result (default gds.build()'s,
    kept) against the whole kit library, in folder (default build/xor):
    {'kit_gds': its name, 'kit_cells': the number of kit cells compared with,
    'matches': {cell: matches}}. Kept while the bytes of both GDS files and of this
    module are the same (plankstack.runcache): `make xor` compares, the tests read."""
    kit.check()
    built = built or gds.build()
    folder = Path(folder or paths.run_dir("xor")).resolve()
    with tools.locked(folder):
        h = runcache.Inputs("xor")
        h.modules(sys.modules[__name__])
        h.file("library gds", built["library"])
        h.file("kit gds", kit_gds())
        fp = h.hexdigest()
        kept = runcache.kept(folder, "xor", fp)
        if kept is not None:
            print("xor: kept, its inputs are byte-identical", flush=True)
            return kept
        runcache.forget(folder, "xor")
        lib = KitLibrary()
        res = {"kit_gds": lib.path.name, "kit_cells": len(lib.cells),
               "matches": compare_gds(built["library"], library=lib)}
        return runcache.keep(folder, "xor", fp, runcache.as_json(res), [])


def any_equal(result):
    return {c: m for c, m in result.items() if m["in_place"] or m["aligned"]}


def main(argv=None):
    a = gds.parse_build_args(argv, "XOR of pl cells against the kit's hd cells")
    kit.check()
    progress = tools.Progress("xor", 2)
    with progress.step("GDS of every cell (magic)"):
        built = gds.build(a.cells, a.out)
    with progress.step(f"XOR of {len(built['cells'])} cells against the kit's hd library"):
        res = library_matches(built)
    print(f"xor of {', '.join(LAYERS)} against {res['kit_cells']} cells of {res['kit_gds']}")
    for c, m in res["matches"].items():
        eq = sorted(set(m["in_place"]) | set(m["aligned"]))
        print(f"  {c:14s} {'EQUAL to ' + ', '.join(eq) if eq else 'equals no kit cell'}")
    bad = any_equal(res["matches"])
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
