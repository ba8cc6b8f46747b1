"""GDS of the plgen cells and of the abutment test structures, written by Magic.

Inputs: build/cells/<cell>/<cell>.mag and <cell>.cell.yaml (plgen's output).
Outputs, in build/gds/:
  <cell>.gds               one per cell
  plankstack_cells.gds     every cell as its own structure, no top (for the block merge)
  row_<cell>.mag/.gds      tap | cell | tap on one row, for every core and spacer cell
  array_abut.mag/.gds      every ordered pair of core and spacer cells side by side, in
                           three or more rows between taps, odd rows mirrored in y so
                           that rows share VPWR and VGND; rails labelled VPWR/VGND on top
                           (library_structures(): from the cells found in cells/*/)
  pl_drc_all.mag/.gds      every structure side by side, so the KLayout deck runs once

Every output is written by one Magic session (about 1.5 s) and kept while the bytes
of its inputs stay the same (build_inputs; plankstack.runcache): `make gds` writes,
plankstack.drc, plankstack.xor and the tests read; one changed byte of an input (a
.mag, a cell summary, a script, this module, the kit's Magic set-up) writes again, so
nothing here can be stale. GDS dates are zeroed after writing, so two builds are
byte-identical.

    PYTHONPATH=flow python3 -m plankstack.gds            # build/cells -> build/gds
"""
import argparse
import copy
import functools
import os
import shutil
import struct
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import kit, paths, runcache, tools

MAGIC_DIR = paths.ROOT / "flow" / "magic"
LIBRARY_GDS = "plankstack_cells"
COMBINED_TOP = "pl_drc_all"
# Gap between structures in the combined top: far beyond the longest rule distance
# the deck measures between unrelated shapes (nwell spacing 1.27 um), so structures
# cannot interact, and every KLayout item falls inside exactly one structure.
COMBINED_GAP_UM = 20.0

# Abutment test structures, made from the library's cells by class (never a typed list):
#   row_<cell>   tap | cell | tap, for every core and spacer cell;
#   array_abut   every ordered pair of the cells that sit between taps (core and spacer
#                cells, a cell beside itself included) abutted at least once, in at least
#                ARRAY_MIN_ROWS rows bottom-up, each row starting and ending with a tap
#                and tapped again wherever the cells since the last tap would pass two
#                tap groups of the rule table (plgen's tap_group_columns, from the
#                latch-up distance: a tap serves a group on each side). Odd rows are mirrored in y (rules: slice.rows_flip) and
#                share a rail with the row below: rows 0/1 share VPWR, rows 1/2 VGND.
ARRAY = "array_abut"
ARRAY_MIN_ROWS = 3
ARRAY_MAX_GROUPS_PER_ROW = 4      # tap groups in one row before the next row starts


def pair_sequence(names):
    """A sequence of names in which every ordered pair (a, b), a == b included, stands
    side by side exactly once: an Euler circuit of the complete digraph with self-loops
    (Hierholzer, deterministic: each node leaves by its successors in name order)."""
    names = sorted(names)
    if not names:
        return []
    todo = {n: list(names) for n in names}
    stack, circuit = [names[0]], []
    while stack:
        v = stack[-1]
        if todo[v]:
            stack.append(todo[v].pop(0))
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def array_rows(sequence, tap, widths, group_columns, column_grid):
    """Rows (bottom-up) holding sequence in order, each row tap ... tap, with a tap
    before any cell that would take the cells since the last tap past two tap groups;
    a break repeats the cell before it, so no adjacent pair of sequence is lost. The
    rows are balanced to at least ARRAY_MIN_ROWS.

    The limit is the tap policy's (rule table tap_policy): a tap serves group_columns
    on each side, so a run between two taps may be 2 x group_columns wide, every column
    of it then within group_columns of one of its taps. (Two of the 22-column sequential
    cells side by side are 44 columns, more than one group.)"""
    def cols(c):
        return round(widths[c] / column_grid)

    most = 2 * group_columns
    for c in sequence:
        if cols(c) > most:
            raise SystemExit(f"gds: {c} is {cols(c)} columns wide, more than two tap groups "
                             f"({most}); it cannot stand between two taps of the array")
    # segments between taps, each at most two groups wide
    segments, seg, run, prev = [], [], 0, None
    for c in sequence:
        if seg and run + cols(c) > most:
            segments.append(seg)
            seg, run = [prev], cols(prev)
        seg.append(c)
        run += cols(c)
        prev = c
    if seg:
        segments.append(seg)
    # too few segments for the rows wanted: split the longest (repeating its break cell)
    while len(segments) < ARRAY_MIN_ROWS:
        k = max(range(len(segments)), key=lambda i: len(segments[i]))
        s = segments[k]
        if len(s) < 3:
            break
        h = len(s) // 2
        segments[k:k + 1] = [s[:h], s[h - 1:]]
    n_rows = max(ARRAY_MIN_ROWS, -(-len(segments) // ARRAY_MAX_GROUPS_PER_ROW))
    per_row = -(-len(segments) // n_rows)
    rows = []
    for r in range(n_rows):
        part = segments[r * per_row:(r + 1) * per_row]
        if not part:
            break
        row = [tap]
        for s in part:
            row += s + [tap]
        rows.append(row)
    return rows


def library_structures(cells_dir=None):
    """The abutment structures of the library's cells (see ARRAY above); of the cells in
    cells_dir when that is not the library's build/cells."""
    cells_dir = cells_dir or default_cells_dir()
    names = paths.cell_names() if is_library_dir(cells_dir) else cells_in(cells_dir)
    summaries = {c: tools.cell_summary(c, cells_dir) for c in names}
    by_class = {k: sorted(c for c, s in summaries.items() if s["class"] == k)
                for k in tools.CELL_CLASSES}
    if not by_class["welltap"]:
        raise SystemExit("gds: the library has no welltap cell to tap the structures")
    tap = by_class["welltap"][0]
    widths = {c: float(s["width_um"]) for c, s in summaries.items()}
    column = float(rules()["slice"]["column_grid_um"])
    group = int(summaries[tap]["tap_group_columns"])
    between = by_class["core"] + by_class["spacer"]
    out = {f"row_{c}": [[tap, c, tap]] for c in between}
    if between:
        out[ARRAY] = array_rows(pair_sequence(between), tap, widths, group, column)
    return out


def rules():
    return copy.deepcopy(_rules_of(paths.RULES.read_bytes()))


@functools.lru_cache(maxsize=4)
def _rules_of(data):
    # grid_um() is asked once per coordinate (hundreds of times a build): the table is
    # parsed once per content
    return yaml.safe_load(data)


def grid_um():
    return float(_rules_of(paths.RULES.read_bytes())["grid_um"])


def to_grid(value_um, what):
    """A length in um as a whole number of manufacturing-grid steps; refuses off-grid values."""
    g = grid_um()
    n = round(value_um / g)
    if abs(n * g - value_um) > 1e-9:
        raise SystemExit(f"gds: {what} = {value_um} um is not on the {g} um grid")
    return n


def um(n_grid):
    """Grid steps as a Magic length string (um, 3 decimals is exact on a 0.005 grid)."""
    return f"{n_grid * grid_um():.3f}um"


def default_cells_dir():
    return paths.BUILD / "cells"


def default_out_dir():
    return paths.BUILD / "gds"


def cells_in(cells_dir):
    """Cells plgen has written: every <dir>/<name>/<name>.mag."""
    cells_dir = Path(cells_dir)
    if not cells_dir.is_dir():
        return []
    return sorted(p.name for p in cells_dir.iterdir() if (p / f"{p.name}.mag").is_file())


def cell_info(cell, cells_dir):
    y = tools.cell_summary_path(cell, cells_dir)
    if not y.is_file():
        raise SystemExit(f"gds: {y} is missing (plgen writes it next to the .mag; run `make cells`)")
    info = tools.cell_summary(cell, path=y)
    if info.get("name") != cell:
        raise SystemExit(f"gds: {y} names cell {info.get('name')!r}, expected {cell!r}")
    return info


def check_mag(cell, cells_dir):
    """A .mag that still names a GDS file makes Magic copy that file instead of the cell
    (toolchain.md sec. 1): refuse it rather than write a GDS that is not our layout."""
    mag = Path(cells_dir) / cell / f"{cell}.mag"
    text = mag.read_text()
    for prop in ("GDS_FILE", "GDS_START", "GDS_END"):
        if f"string {prop}" in text:
            raise SystemExit(f"gds: {mag} carries the property {prop}; plgen cells must not")
    return mag


def is_library_dir(cells_dir):
    """True for build/cells, the library's own views (stand-ins and damaged copies live
    elsewhere and have no stick source to be fresh against)."""
    return Path(cells_dir).resolve() == default_cells_dir().resolve()


def check_fresh(cells, cells_dir):
    """A view older than what it is made from is stale: stop, do not use it."""
    if is_library_dir(cells_dir):
        for cell in cells:
            tools.require_fresh_cell(cell)


@dataclass
class Placement:
    cell: str
    x: int          # grid steps: the child's (0,0) goes here
    y: int
    flipped: bool   # mirrored in y; then (x, y) is the row's top-left corner


def place_rows(rows, widths, height):
    """Placements and rail labels for rows listed bottom-up (odd rows mirrored in y).

    Returns (placements, labels, (width, height)) in grid steps; labels are
    (net, x, y) on the rail centre lines, one per rail, at the centre of each row's
    first cell so that the point lies on met1 of a child."""
    placements, rails = [], {}
    row_widths = []
    for r, row in enumerate(rows):
        y0 = r * height
        flipped = r % 2 == 1
        x = 0
        for cell in row:
            placements.append(Placement(cell, x, y0 + height if flipped else y0, flipped))
            x += widths[cell]
        row_widths.append(x)
        # an upright row has VGND at its bottom edge, a mirrored row has VPWR there
        bottom, top = ("VPWR", "VGND") if flipped else ("VGND", "VPWR")
        for y, net in ((y0, bottom), (y0 + height, top)):
            if rails.setdefault(y, net) != net:
                raise SystemExit(f"gds: rows {r - 1} and {r} put different rails ({rails[y]}, {net}) "
                                 f"on y = {y * grid_um():.3f} um")
    label_x = widths[rows[0][0]] // 2
    labels = [(net, label_x, y) for y, net in sorted(rails.items())]
    return placements, labels, (max(row_widths), len(rows) * height)


def tcl_list(items):
    return "{" + " ".join(items) + "}"


def write_plan(path, cell_dirs, cells, library, structures, combined):
    """The Tcl plan that gds_write.tcl and array_build.tcl read (lengths as 'N.NNNum')."""
    lines = ["# written by plankstack.gds; read by flow/magic/gds_write.tcl and array_build.tcl"]
    lines.append(f"set plk_cell_dirs {tcl_list(cell_dirs)}")
    lines.append(f"set plk_cells {tcl_list(cells)}")
    lines.append(f"set plk_library {{{library}}}")
    lines.append(f"set plk_library_pitch {um(to_grid(COMBINED_GAP_UM, 'gap'))}")
    sts = []
    for name, (placements, labels) in structures.items():
        pl = " ".join("{%s %s %s %s}" % (p.cell, um(p.x), um(p.y), "FS" if p.flipped else "N")
                      for p in placements)
        lb = " ".join("{%s %s %s}" % (net, um(x), um(y)) for net, x, y in labels)
        sts.append("{%s {%s} {%s}}" % (name, pl, lb))
    lines.append("set plk_structures {\n  " + "\n  ".join(sts) + "\n}")
    if combined:
        top, spots = combined
        lines.append("set plk_combined {%s {%s}}" % (
            top, " ".join("{%s %s %s}" % (n, um(x), um(y)) for n, x, y in spots)))
    else:
        lines.append("set plk_combined {}")
    Path(path).write_text("\n".join(lines) + "\n")


def normalise_gds_dates(path):
    """Zero the creation/modification dates of BGNLIB and BGNSTR (Magic stamps the
    current time into the modification date even with `gds nodatestamp yes`)."""
    data = bytearray(Path(path).read_bytes())
    fixed_date = struct.pack(">6H", 70, 1, 1, 0, 0, 0) * 2  # what Magic's nodatestamp writes
    i = 0
    while i + 4 <= len(data):
        length, rtype = struct.unpack(">HH", data[i:i + 4])
        if length < 4:
            break  # padding after ENDLIB
        if rtype in (0x0102, 0x0502) and length == 28:   # BGNLIB, BGNSTR: 12 int16 dates
            data[i + 4:i + 28] = fixed_date
        i += length
    Path(path).write_bytes(bytes(data))


def normalise_mag(path, generated):
    """Zero the wall-clock timestamps Magic writes into a saved top cell: its own, and the
    ones it records for children that are themselves generated tops (whose files say 0).
    A leaf cell's recorded timestamp is copied from its .mag and stays as it is."""
    out, use = [], None
    for ln in Path(path).read_text().splitlines():
        if ln.startswith("use "):
            use = ln.split()[1]
        elif ln.startswith("timestamp ") and (use is None or use in generated):
            ln = "timestamp 0"
        out.append(ln)
    Path(path).write_text("\n".join(out) + "\n")


def build_inputs(cells_dir, out_dir, needed, cells, library, placed, combined):
    """The fingerprint (plankstack.runcache) of what build() reads and writes by: each
    needed cell's .mag and cell summary, the plan (structures, placements, labels, the
    combined top), the folder of the cells as Magic's saved tops name it (relative to
    the output folder), the rule table, the Magic scripts, the kit's Magic set-up and
    the modules."""
    h = runcache.Inputs("gds")
    h.modules(sys.modules[__name__], tools)
    h.files("script", [MAGIC_DIR / "gds_write.tcl", MAGIC_DIR / "array_build.tcl"])
    h.kit_magic()
    h.file("rule table", paths.RULES)
    h.text("cells folder", os.path.relpath(cells_dir, out_dir))
    for c in needed:
        h.file(f"{c} mag", cells_dir / c / f"{c}.mag")
        h.file(f"{c} summary", tools.cell_summary_path(c, cells_dir))
    plan = {n: ([(p.cell, p.x, p.y, p.flipped) for p in pl], labels) for n, (pl, labels) in placed.items()}
    h.data("plan", [cells, library, plan, combined])
    return h.hexdigest()


def build(cells_dir=None, out_dir=None, structures=None, cells=None, library=LIBRARY_GDS,
          combined_top=COMBINED_TOP, force=False):
    """Write every cell's GDS, the library GDS and the structures. Returns a dict:
    {'out_dir', 'cells': {cell: gds}, 'library': gds|None, 'structures': {name: {'mag','gds',
    'bbox_um', 'cells'}}, 'combined': {'top', 'gds', 'offsets_um': {name: (x, y)}}|None,
    'inputs': the fingerprint}. The outputs of an earlier call with byte-identical
    inputs (build_inputs) are kept, Magic not run again, unless force."""
    kit.check()
    cells_dir = Path(cells_dir or default_cells_dir()).resolve()
    out_dir = Path(out_dir or default_out_dir()).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    structures = library_structures(cells_dir) if structures is None else structures
    if cells is None:
        cells = paths.cell_names() if is_library_dir(cells_dir) else cells_in(cells_dir)
    needed = sorted(set(cells) | {c for rows in structures.values() for row in rows for c in row})
    if not needed:
        raise SystemExit(f"gds: no cells in {cells_dir}; run `make cells`")
    for c in needed:
        if not (cells_dir / c / f"{c}.mag").is_file():
            raise SystemExit(f"gds: {cells_dir / c / (c + '.mag')} is missing; run `make cells`")
        check_mag(c, cells_dir)
    check_fresh(needed, cells_dir)

    infos = {c: cell_info(c, cells_dir) for c in needed}
    widths = {c: to_grid(float(i["width_um"]), f"{c} width") for c, i in infos.items()}
    heights = {to_grid(float(i["height_um"]), f"{c} height") for c, i in infos.items()}
    if len(heights) != 1:
        raise SystemExit(f"gds: cells differ in height: {sorted(h * grid_um() for h in heights)}")
    height = heights.pop()

    placed, result_st = {}, {}
    for name, rows in structures.items():
        placements, labels, (w, h) = place_rows(rows, widths, height)
        placed[name] = (placements, labels)
        result_st[name] = {"mag": out_dir / f"{name}.mag", "gds": out_dir / f"{name}.gds",
                           "bbox_um": (0.0, 0.0, w * grid_um(), h * grid_um()),
                           "cells": sorted({p.cell for p in placements}), "rows": rows}
    combined = None
    if combined_top and structures:
        x, spots, gap = 0, [], to_grid(COMBINED_GAP_UM, "gap")
        for name in structures:
            spots.append((name, x, 0))
            x += round(result_st[name]["bbox_um"][2] / grid_um()) + gap
        combined = (combined_top, spots)

    names = [f"{c}.gds" for c in cells]
    names += [f"{n}.{e}" for n in list(structures) + ([combined_top] if combined else [])
              for e in ("mag", "gds")]
    if library:
        names.append(f"{library}.gds")
    with tools.locked(out_dir):
        fp = build_inputs(cells_dir, out_dir, needed, cells, library, placed, combined)
        if force or runcache.kept(out_dir, "gds", fp) is None:
            runcache.forget(out_dir, "gds")
            _write(cells_dir, out_dir, needed, cells, library, structures, placed, combined, names, widths, height)
            runcache.keep(out_dir, "gds", fp, names, names)

    res = {"out_dir": out_dir, "cells": {c: out_dir / f"{c}.gds" for c in cells},
           "library": out_dir / f"{library}.gds" if library else None,
           "structures": result_st, "combined": None, "height_um": height * grid_um(), "inputs": fp}
    if combined:
        res["combined"] = {"top": combined_top, "gds": out_dir / f"{combined_top}.gds",
                           "offsets_um": {n: (x * grid_um(), y * grid_um()) for n, x, y in combined[1]}}
    return res


def _write(cells_dir, out_dir, needed, cells, library, structures, placed, combined, names, widths, height):
    """One Magic session writes every output of build() (named names) into out_dir."""
    # Magic writes into a fresh sibling folder (same depth, so the relative child paths in
    # the saved tops are the same), and each output then replaces the old one atomically:
    # a stale top is never loaded instead of recreated, and a reader of out_dir (another
    # flow, another worker) never sees a half-written file.
    work = Path(tempfile.mkdtemp(prefix=f".{out_dir.name}.", dir=out_dir.parent))
    try:
        cell_dirs = [os.path.relpath(cells_dir / c, work) for c in needed]
        write_plan(work / "plan.tcl", cell_dirs, cells, library or "", placed, combined)
        run_tcl = work / "run_gds.tcl"
        run_tcl.write_text(
            "source plan.tcl\n"
            f"source {{{MAGIC_DIR / 'gds_write.tcl'}}}\n"
            f"source {{{MAGIC_DIR / 'array_build.tcl'}}}\n"
            "quit -noprompt\n")
        res = tools.magic(run_tcl.name, work, "magic_gds.log")
        if res.returncode != 0:
            shutil.copy(work / "magic_gds.log", out_dir / "magic_gds.log")
            raise SystemExit(f"gds: magic failed (rc {res.returncode}), see {out_dir / 'magic_gds.log'}")
        for n in names:
            p = work / n
            if not p.is_file():
                shutil.copy(work / "magic_gds.log", out_dir / "magic_gds.log")
                raise SystemExit(f"gds: magic did not write {n} (see {out_dir / 'magic_gds.log'})")
            if p.suffix == ".gds":
                normalise_gds_dates(p)
            else:
                normalise_mag(p, set(structures) | ({combined[0]} if combined else set()))
        verify(work, cells, library, structures, combined, widths, height)
        for n in names + ["plan.tcl", "run_gds.tcl", "magic_gds.log"]:
            os.replace(work / n, out_dir / n)
    finally:
        shutil.rmtree(work, ignore_errors=True)


def verify(out_dir, cells, library, structures, combined, widths, height):
    """Read every GDS back with KLayout (a corrupt GDS or an empty cell stops here)."""
    import klayout.db as db

    def load(p):
        ly = db.Layout()
        ly.read(str(p))
        return ly

    g = grid_um()
    for c in cells:
        ly = load(out_dir / f"{c}.gds")
        tops = [t.name for t in ly.top_cells()]
        if tops != [c]:
            raise SystemExit(f"gds: {c}.gds has top cells {tops}, expected [{c}]")
        cell = ly.cell(c)
        if cell.bbox().empty():
            raise SystemExit(f"gds: {c}.gds is empty (Magic did not find {c}.mag?)")
        bb = cell.dbbox()
        # drawn shapes reach past the abutment box (wells, rails), never fall short of it
        if bb.left > 1e-6 or bb.right < widths[c] * g - 1e-6 or bb.bottom > 1e-6 or bb.top < height * g - 1e-6:
            raise SystemExit(f"gds: {c}.gds spans {bb}, short of its {widths[c] * g} x {height * g} um box")
    if library:
        ly = load(out_dir / f"{library}.gds")
        have = sorted(t.name for t in ly.top_cells())
        if have != sorted(cells):
            raise SystemExit(f"gds: {library}.gds holds {have}, expected {sorted(cells)}")
    for name in list(structures) + ([combined[0]] if combined else []):
        ly = load(out_dir / f"{name}.gds")
        tops = [t.name for t in ly.top_cells()]
        if tops != [name]:
            raise SystemExit(f"gds: {name}.gds has top cells {tops}, expected [{name}]")


def parse_build_args(argv, description):
    """The command line of a flow that starts with build(): --cells and --out."""
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--cells", help="folder holding <cell>/<cell>.mag (default build/cells)")
    ap.add_argument("--out", help="GDS folder (default build/gds)")
    return ap.parse_args(argv)


def main(argv=None):
    a = parse_build_args(argv, __doc__.splitlines()[0])
    kit.check()
    res = build(a.cells, a.out)
    for c, p in res["cells"].items():
        print(f"cell       {c:12s} {p}")
    print(f"library    {'':12s} {res['library']}")
    for n, s in res["structures"].items():
        x0, y0, x1, y1 = s["bbox_um"]
        print(f"structure  {n:12s} {s['gds']}  {x1 - x0:.3f} x {y1 - y0:.3f} um")
    if res["combined"]:
        print(f"combined   {res['combined']['top']:12s} {res['combined']['gds']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
