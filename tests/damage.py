"""Damage generators of the tests: each edits a copy of the project's data (a cell's
.mag text, a row of cells written to a scratch folder), never the product's own files,
and the flows' own checks then run on that copy.

  spacing_damage   a cell's spacing on one layer cut one grid step below its rule (and
                   the same edge moved to exactly the rule), each copy in a row between
                   two taps, checked by Magic drc(full) and the kit's KLayout deck;
  remove_rects     a .mag text without chosen rects of one layer;
  remove_contacts  a .mag text without chosen contact cuts, the two layers they joined
                   left drawn (CONTACT_LAYERS).
"""
import re
from pathlib import Path

from plankstack import gds, kit, paths
from plankstack.drc import check_structures


# Damage: a spacing cut one grid step below its rule, on a copy of a cell, in a row.

# Magic's layer (section name in .mag) and the GDS layer for each damageable layer, with the
# rule-table names of its spacing and width rules.
DAMAGE_LAYERS = {
    "li1": {"mag": "locali", "gds": (67, 20), "space": "li.3", "width": "li.1"},
    "met1": {"mag": "metal1", "gds": (68, 20), "space": "m1.2", "width": "m1.1"},
}


def rule_um(name):
    return float(gds.rules()["rules"][name])


def _layer_region(cell_gds, cell, gds_layer):
    """The cell's shapes on gds_layer, merged, in grid steps."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(cell_gds))
    li = ly.find_layer(*gds_layer)
    if li is None:
        return db.Region()
    scale = ly.dbu / gds.grid_um()
    reg = db.Region(ly.cell(cell).begin_shapes_rec(li)).merged()
    return reg.transformed(db.ICplxTrans(scale)).merged()


def find_spacing_cut(cell_gds, cell, layer, width_um, height_um):
    """Where to move one edge of a shape on `layer` toward its neighbour.

    Looks at every pair of facing edges of two different shapes whose gap g exceeds the
    spacing rule s (g > s, so that even the just-inside copy moves an edge), smallest gap
    first. The moved edge becomes a rectangle added to the shape: its base is the part of
    the edge that faces the neighbour (at least the layer's min width long) and its depth
    is g - s (copy 'at': gap exactly s) or g - s + 1 grid step (copy 'below').
    A candidate is taken only if, checked on the layer alone with both Euclidean and square
    metrics, the 'at' copy adds no width or spacing error and the 'below' copy adds spacing
    errors only at the moved edge; and it stays one rule away from the cell's left and right
    edges, so that no neighbour in the row is involved. Returns a dict (grid steps)."""
    import klayout.db as db
    spec = DAMAGE_LAYERS[layer]
    g_um = gds.grid_um()
    s = gds.to_grid(rule_um(spec["space"]), spec["space"])
    w = gds.to_grid(rule_um(spec["width"]), spec["width"])
    W = gds.to_grid(width_um, "cell width")
    H = gds.to_grid(height_um, "cell height")
    reg = _layer_region(cell_gds, cell, spec["gds"])
    if reg.is_empty():
        raise SystemExit(f"drc: {cell} has no {layer}")
    metrics = (db.Region.Euclidian, db.Region.Square)

    def spacing(r, m):
        return r.space_check(s, False, m)

    base_space = {m: spacing(reg, m) for m in metrics}
    base_width = reg.width_check(w).count()
    pairs = reg.isolated_check(3 * s, False, db.Region.Projection)
    cands = []
    for ep in pairs.each():
        for e1, e2 in ((ep.first, ep.second), (ep.second, ep.first)):
            if e1.dx() == 0 and e2.dx() == 0:            # vertical edges, horizontal gap
                gap, lo, hi = abs(e2.p1.x - e1.p1.x), min(e1.p1.y, e1.p2.y), max(e1.p1.y, e1.p2.y)
                towards = 1 if e2.p1.x > e1.p1.x else -1
                horizontal = True
            elif e1.dy() == 0 and e2.dy() == 0:          # horizontal edges, vertical gap
                gap, lo, hi = abs(e2.p1.y - e1.p1.y), min(e1.p1.x, e1.p2.x), max(e1.p1.x, e1.p2.x)
                towards = 1 if e2.p1.y > e1.p1.y else -1
                horizontal = False
            else:
                continue
            if gap <= s or hi - lo < w:
                continue
            at0 = e1.p1.x if horizontal else e1.p1.y
            cands.append((gap, 0 if horizontal else 1, at0, lo, hi, towards, horizontal))
    cands.sort()

    def bump(c, depth):
        gap, _, at0, lo, hi, towards, horizontal = c
        a, b = sorted((at0, at0 + towards * depth))
        return db.Box(a, lo, b, hi) if horizontal else db.Box(lo, a, hi, b)

    for c in cands:
        gap = c[0]
        b_at, b_below = bump(c, gap - s), bump(c, gap - s + 1)
        if b_below.left < s or b_below.right > W - s or b_below.bottom < 0 or b_below.top > H:
            continue
        r_at = (reg + db.Region(b_at)).merged()
        r_below = (reg + db.Region(b_below)).merged()
        if r_at.width_check(w).count() != base_width or r_below.width_check(w).count() != base_width:
            continue
        if any(spacing(r_at, m).count() != base_space[m].count() for m in metrics):
            continue
        below = list(spacing(r_below, db.Region.Euclidian).each())
        grown = b_below.enlarged(1, 1)
        near = [ep for ep in below if ep.bbox().overlaps(grown) or ep.bbox().touches(grown)]
        if not near or len(below) - len(near) != base_space[db.Region.Euclidian].count():
            continue
        return {"layer": layer, "rule": spec["space"], "rule_grid": s, "gap_grid": gap,
                "bump_at": (b_at.left, b_at.bottom, b_at.right, b_at.top),
                "bump_below": (b_below.left, b_below.bottom, b_below.right, b_below.top),
                "grid_um": g_um}
    raise SystemExit(f"drc: no {layer} edge of {cell} can be moved to cut {spec['space']} cleanly")


def _mag_unit_um(text):
    """Length of one .mag unit: lambda (0.01 um in sky130A) scaled by `magscale n d`."""
    m = re.search(r"^magscale (\d+) (\d+)$", text, re.M)
    return 0.01 * (int(m.group(1)) / int(m.group(2)) if m else 1.0)


def add_rect_to_mag(src, dst, section, box_grid):
    """Copy a .mag with one more rectangle (grid steps) on the Magic layer `section`."""
    text = Path(src).read_text()
    unit = _mag_unit_um(text)
    coords = []
    for v in box_grid:
        u = v * gds.grid_um() / unit
        if abs(u - round(u)) > 1e-9:
            raise SystemExit(f"drc: {v} grid steps is off the .mag unit of {src}")
        coords.append(str(round(u)))
    rect = "rect " + " ".join(coords)
    lines = text.splitlines()
    header = f"<< {section} >>"
    if header in lines:
        i = lines.index(header) + 1
        lines[i:i] = [rect]
    else:
        i = next(k for k, ln in enumerate(lines) if ln in ("<< labels >>", "<< properties >>", "<< end >>"))
        lines[i:i] = [header, rect]
    Path(dst).write_text("\n".join(lines) + "\n")


def spacing_damage(cell="pl_inv_4", layer="li1", tap="pl_tap_1", cells_dir=None, run_dir=None):
    """Two copies of `cell`, each between two taps on one row: 'below' with one spacing of
    `layer` one grid step under its rule, 'at' with the same edge moved to exactly the rule.
    Both rows are checked by Magic drc(full) and by the KLayout deck (one run).
    Returns {'cut': find_spacing_cut(...), 'rule': name,
             'below'|'at': {'structure', 'magic': {...}, 'klayout': Counter, 'bump_um'}}."""
    import shutil
    import yaml
    kit.check()
    cells_dir = Path(cells_dir or gds.default_cells_dir()).resolve()
    spec = DAMAGE_LAYERS[layer]
    tag = spec["space"].replace(".", "")
    run_dir = Path(run_dir or paths.run_dir("drc", f"damage_{cell}_{tag}")).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    # the cell's own GDS from its .mag: the library's is `make gds`'s (kept while its
    # inputs are byte-identical, plankstack.runcache), another folder's written here
    if gds.is_library_dir(cells_dir):
        orig = gds.build()["cells"][cell]
    else:
        orig = gds.build(cells_dir, run_dir / "orig", structures={}, cells=[cell], library=None,
                         combined_top=None)["cells"][cell]
    info = gds.cell_info(cell, cells_dir)
    cut = find_spacing_cut(orig, cell, layer, float(info["width_um"]), float(info["height_um"]))

    copies = run_dir / "cells"
    tap_dir = copies / tap
    tap_dir.mkdir(parents=True)
    for ext in (".mag", ".cell.yaml"):
        shutil.copy(cells_dir / tap / f"{tap}{ext}", tap_dir / f"{tap}{ext}")
    structures, names = {}, {}
    for variant in ("below", "at"):
        name = f"{cell}_{tag}_{variant}"
        d = copies / name
        d.mkdir()
        add_rect_to_mag(cells_dir / cell / f"{cell}.mag", d / f"{name}.mag", spec["mag"], cut[f"bump_{variant}"])
        y = dict(info, name=name)
        (d / f"{name}.cell.yaml").write_text(yaml.safe_dump(y, sort_keys=False))
        structures[f"row_{tag}_{variant}"] = [[tap, name, tap]]
        names[variant] = name
    built = gds.build(copies, run_dir / "gds", structures=structures, cells=list(names.values()),
                      library=None, combined_top="pl_drc_damage")
    result = check_structures(built, run_dir / "drc")
    g = gds.grid_um()
    tap_w = float(gds.cell_info(tap, copies)["width_um"])
    out = {"cut": cut, "rule": spec["space"], "run_dir": run_dir}
    for variant, name in names.items():
        st = f"row_{tag}_{variant}"
        b = [v * g for v in cut[f"bump_{variant}"]]
        out[variant] = {
            "structure": st, "cell": name,
            "magic": result["magic"][st],
            "klayout": result["klayout"]["by_structure"][st],
            "klayout_items": [i for i in result["klayout"]["items"] if st in i[3]],
            # the moved edge, in the copy's own frame and in the row's frame
            "bump_cell_um": tuple(b),
            "bump_row_um": (b[0] + tap_w, b[1], b[2] + tap_w, b[3]),
        }
    return out


def remove_rects(mag_text, layer, chosen):
    """Damage for tests: a copy of a .mag's text without the rects of one layer for
    which chosen((x1, y1, x2, y2)) is true. Returns (text, removed rects)."""
    out, removed, current = [], [], None
    for line in mag_text.splitlines():
        m = re.match(r"<< (\S+) >>", line)
        if m:
            current = m.group(1)
        elif current == layer and line.startswith("rect "):
            rect = tuple(int(v) for v in line.split()[1:5])
            if chosen(rect):
                removed.append(rect)
                continue
        out.append(line)
    return "\n".join(out) + "\n", removed


# Magic's sky130A contact types and the two layers each joins. In a .mag a contact
# rect is the cut *and* both layers under it: deleting the rect also cuts a hole into
# both (a pad split in two, a gate with a gap), which is more damage than a missing cut.
CONTACT_LAYERS = {
    "polycont": ("poly", "locali"),
    "ndiffc": ("ndiff", "locali"),
    "pdiffc": ("pdiff", "locali"),
    "nsubdiffcont": ("nsubdiff", "locali"),
    "psubdiffcont": ("psubdiff", "locali"),
    "viali": ("locali", "metal1"),
}


def add_rects(mag_text, layer, rects):
    """A copy of a .mag's text with rects added to layer's section (a new section
    before the labels, or before the end, when the layer has none)."""
    if not rects:
        return mag_text
    new = [f"rect {x1} {y1} {x2} {y2}" for x1, y1, x2, y2 in rects]
    lines = mag_text.splitlines()
    for i, line in enumerate(lines):
        if line.strip() == f"<< {layer} >>":
            return "\n".join(lines[:i + 1] + new + lines[i + 1:]) + "\n"
    for i, line in enumerate(lines):
        if line.strip() in ("<< labels >>", "<< properties >>", "<< end >>"):
            return "\n".join(lines[:i] + [f"<< {layer} >>"] + new + lines[i:]) + "\n"
    raise ValueError("no '<< labels >>', '<< properties >>' or '<< end >>' line in the .mag")


def remove_contacts(mag_text, contact, chosen):
    """Damage for tests: a copy of a .mag's text without the contact cuts of type
    contact (a key of CONTACT_LAYERS) for which chosen(rect) is true; the two layers
    the contact joined stay drawn where it was, now unconnected. Returns (text,
    removed rects)."""
    if contact not in CONTACT_LAYERS:
        raise ValueError(f"{contact} is not a contact type of {sorted(CONTACT_LAYERS)}")
    text, removed = remove_rects(mag_text, contact, chosen)
    for layer in CONTACT_LAYERS[contact]:
        text = add_rects(text, layer, removed)
    return text, removed
