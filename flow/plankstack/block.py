"""The routed block: pl_block, a chain through every core cell of the library
(STAGES_PER_CELL instances of each, in name order), placed and routed by OpenROAD on
a platform made of our cell LEFs and the kit's technology LEF, then signed off on its
merged GDS. The block's netlist is generated from the cells found in cells/*/ (never
a typed list), so a new cell is in the block by being in the library.

The netlist (build/block/pl_block.v, also the LVS reference): IN drives the first
input pin (in the cell's LEF order) of the first instance; each instance's first
output drives the first input of the next; the last output is OUT. Every other input
pin of a cell is driven by a port of its own, <cell>_<pin>, shared by that cell's
instances; every other output is a port <instance>_<pin>. Power pins go to VPWR
(USE POWER) and VGND (USE GROUND), the wells tied as the tap cells tie them.

Steps of build() (all outputs under build/block/):
  views     LEF, GDS, CDL and Liberty of every cell; the cells' GDS is written by
            Magic from plgen's .mag into build/block/cells/
  pnr       flow/block/flow.tcl: floorplan of BLOCK_ROWS rows on the rule table's
            site, tapcell at the distance derived from tap_policy.latchup_distance_um,
            met1 followpin rails as wide as the rule table's rails, pins, placement,
            routing (DRT violations counted), pl_fill_1 in every gap -> DEF, ODB
  merge     KLayout reads DEF + LEF, takes each cell from its GDS, copies pin
            shapes (datatype 16) onto drawing (20) so both checkers see the same metal
  magic     drc(full) count on the merged GDS, and the LVS netlist extracted from it
  klayout   the kit's sky130A_mr.drc with feol, beol and offgrid on
  lvs       netgen: extracted block against the generated pl_block.v with each cell's
            hand-written CDL, verdict read from netgen's report and JSON
Results: build/block/results.json and build/block/reports/*. The P&R and the sign-off
are each kept while the bytes of their inputs stay the same (plankstack.runcache):
`make block` computes them, plankstack.sta and the tests read them.

    PYTHONPATH=flow python3 -m plankstack.block          # exits 1 unless every check passes
"""
import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import kit, paths, runcache, tools

BLOCK_DIR = paths.ROOT / "flow" / "block"
TOP = "pl_block"
STAGES_PER_CELL = 4         # instances of each core cell in the chain
# The LEF CLASS of each cell class of the stick format.
LEF_CLASSES = {"CORE": "core", "CORE WELLTAP": "welltap", "CORE SPACER": "spacer"}

# Floorplan. Two rows: the second is mirrored and shares the VPWR rail with the first,
# and OpenROAD's tapcell puts taps in every row of a two-row core (both are boundary
# rows, tapped from the core's left edge + distance on), so no row relies on a
# neighbour's taps. Utilisation leaves the router room around the cells' pins.
BLOCK_ROWS = 2
UTILIZATION = 0.45
MARGIN_SITES_X = 5          # die edge to core, in sites; pins sit on the die edge
MARGIN_ROWS_Y = 1           # die edge to core, in rows (OpenROAD snaps the core origin to a row)
ROUTE_LAYERS = ("met1", "met3")
PIN_LAYERS = {"hor": "met3", "ver": "met2"}
PIN_MIN_DISTANCE_UM = 1.0
SEED = 1
THREADS = tools.jobs()      # OpenROAD and KLayout threads: make's JOBS, else nproc

# Layers whose pin shapes (datatype 16) are copied to drawing (20) in the merged GDS.
PIN_TO_DRAWING = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}


def rules():
    with open(paths.RULES) as f:
        return yaml.safe_load(f)


def corners():
    with open(paths.SIGNOFF / "corners.yaml") as f:
        return yaml.safe_load(f)


def tap_distance_um(rule_table=None, summary=None):
    """OpenROAD tapcell -distance: the tap policy's slice group, in um.

    plgen derives the group size from the rule table's latch-up distance L (it serves
    floor(L / column) - 1 columns on each side of a tap) and writes it into every cell
    summary; it is read here, not derived again. OpenROAD puts a row's first tap at the
    core edge + distance and further taps every distance (boundary rows) or every
    2 x distance, staggered by row (inner rows). Distance = that group width keeps every
    diffusion of a boundary row within the group width of a tap of its own row, and
    every diffusion of an inner row within it of a tap in the neighbouring row that
    shares its well; both below L (LU.2, LU.3)."""
    r = rule_table or rules()
    column = float(r["slice"]["column_grid_um"])
    if summary is None:
        taps = tools.cells("welltap")
        if not taps:
            raise SystemExit("block: the library has no welltap cell")
        summary = tools.cell_summary(taps[0])
    s = summary
    group_columns = int(s["tap_group_columns"])
    if group_columns < 1:
        raise SystemExit(f"block: the tap group of {s['name']} has no column between taps")
    return round(group_columns * column, 6)


# ----------------------------------------------------------------------------- views

@dataclass
class CellViews:
    name: str
    lef: Path
    cdl: Path
    gds: Path = None            # filled by cell_gds() unless given
    mag_dir: Path = None        # folder holding <name>.mag (plgen's output)
    libs: dict = field(default_factory=dict)   # libcorner -> Liberty file

    @property
    def macro(self):
        return lef_macro(self.lef.read_text(), self.name)

    @property
    def cls(self):
        """core, welltap or spacer, from the LEF's CLASS."""
        c = self.macro["class"]
        if c not in LEF_CLASSES:
            raise SystemExit(f"block: {self.lef.name}: CLASS {c} is none of {sorted(LEF_CLASSES)}")
        return LEF_CLASSES[c]


def by_class(views, cls):
    return sorted(c for c, v in views.items() if v.cls == cls)


def liberty_file(cell, libcorner):
    """The cell's Liberty at one corner: the committed cells/<cell>/<cell>__<lc>.lib,
    None when there is none.

    Always the committed file, never the one `make lib` regenerates under build/lib
    (the two agree within the spec's tolerance: tests/test_liberty.py holds each
    committed file to its regenerated one). The committed Liberty is the library's as
    it is delivered, the one a design is timed with; and it is a tracked file, which
    make and the tests only read, so the block's results (kept while the bytes of
    their inputs stay the same, plankstack.runcache) are what `make block sta` made,
    whatever `make lib` or a test later writes into build/lib, and the block needs no
    characterisation before it. (The newer of the two by mtime, as taken before, made
    the block's inputs depend on which was written last.)"""
    lib = paths.cell_src(cell) / f"{cell}__{libcorner}.lib"
    return lib if lib.is_file() else None


def all_liberty_files():
    """Every Liberty file of the library: {libcorner: [files]} over every cell folder."""
    out = {}
    for c in sorted(p.name for p in paths.CELLS.iterdir() if p.is_dir()):
        for lc in liberty_corners():
            f = liberty_file(c, lc)
            if f:
                out.setdefault(lc, []).append(f)
    return out


def liberty_corners():
    cs = corners()
    return [cs["corners"][c]["liberty"] for c in cs["liberty_corners"]]


def project_views(cells=None):
    """Views of the library's cells (default: every cell found in cells/*/): LEF and
    GDS from plgen's build (which must be fresh), the hand-written CDL, the Liberty."""
    views = {}
    for c in cells or paths.cell_names():
        built = paths.BUILD / "cells" / c
        tools.require_fresh_cell(c)
        lef = built / f"{c}.lef"
        cdl = paths.cell_src(c) / f"{c}.cdl"
        if not cdl.is_file():
            raise SystemExit(f"block: {cdl} is missing")
        libs = {lc: liberty_file(c, lc) for lc in liberty_corners()}
        views[c] = CellViews(c, lef, cdl, mag_dir=built, libs={k: v for k, v in libs.items() if v})
    return views


def folder_views(folder, cells=None):
    """Views from one folder laid out as <folder>/<cell>/<cell>.{lef,gds,cdl} and
    <cell>__<libcorner>.lib (default: every <cell> folder there): stand-ins, damaged
    copies."""
    folder = Path(folder).resolve()
    views = {}
    for c in cells or sorted(p.name for p in folder.iterdir() if (p / f"{p.name}.lef").is_file()):
        d = folder / c
        libs = {lc: d / f"{c}__{lc}.lib" for lc in liberty_corners() if (d / f"{c}__{lc}.lib").is_file()}
        gds = d / f"{c}.gds" if (d / f"{c}.gds").is_file() else None
        mag_dir = d if (d / f"{c}.mag").is_file() else None
        views[c] = CellViews(c, d / f"{c}.lef", d / f"{c}.cdl", gds=gds, mag_dir=mag_dir, libs=libs)
        for p in (views[c].lef, views[c].cdl):
            if not p.is_file():
                raise SystemExit(f"block: {p} is missing")
        if gds is None and mag_dir is None:
            raise SystemExit(f"block: neither {c}.gds nor {c}.mag in {d}")
    return views


def run(cmd, cwd, log, env=None, what=None):
    """tools.run (env: variables for the tool) that stops the flow when the tool fails;
    returns its output."""
    res = tools.run(cmd, cwd, log, env)
    if res.returncode != 0:
        raise SystemExit(f"block: {what or cmd[0]} failed (rc {res.returncode}), see {log}")
    return res.stdout + res.stderr


def cell_gds(views, out):
    """Give every cell a GDS: Magic writes it from the .mag into out/ (never reused
    from an earlier run, so it cannot be stale), without dates (flow/block/cell_gds.tcl
    sets `gds nodatestamp yes`; plankstack.gds.normalise_gds_dates zeroes the
    modification date Magic still stamps), so two builds are byte-identical."""
    from .gds import normalise_gds_dates
    todo = [v for v in views.values() if v.gds is None]
    if not todo:
        return
    out.mkdir(parents=True, exist_ok=True)
    for v in todo:
        (out / f"{v.name}.gds").unlink(missing_ok=True)
        text = (v.mag_dir / f"{v.name}.mag").read_text()
        for prop in ("GDS_FILE", "GDS_START", "GDS_END"):
            if f"string {prop}" in text:   # Magic would copy a foreign GDS (toolchain.md sec. 1)
                raise SystemExit(f"block: {v.mag_dir / (v.name + '.mag')} carries {prop}")
    env = {"BLOCK_CELL_DIRS": " ".join(str(v.mag_dir) for v in todo),
           "BLOCK_CELLS": " ".join(v.name for v in todo)}
    run(tools.magic_cmd(BLOCK_DIR / "cell_gds.tcl"), out, out / "cell_gds.log", env, "magic gds write")
    for v in todo:
        v.gds = out / f"{v.name}.gds"
        if not v.gds.is_file():
            raise SystemExit(f"block: magic wrote no {v.gds} (see {out / 'cell_gds.log'})")
        normalise_gds_dates(v.gds)


# ----------------------------------------------------------------------------- platform

def tech_lef():
    lef = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd.tlef"
    if not lef.is_file():
        raise SystemExit(f"block: the kit's technology LEF {lef} is missing (FLOW_HOME)")
    return lef


def lef_macro(lef_text, name):
    m = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", lef_text, re.M | re.S)
    if not m:
        raise SystemExit(f"block: LEF has no MACRO {name}")
    body = m.group(1)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
    cls = re.search(r"^\s*CLASS\s+([^;]+);", body, re.M)
    return {"width": float(size.group(1)), "height": float(size.group(2)),
            "site": site.group(1) if site else None, "class": cls.group(1).strip() if cls else None}


def defined_sites(lef_text):
    return set(re.findall(r"^SITE\s+(\S+)\s*$", lef_text, re.M))


def lef_pins(lef_text, name):
    """[(pin, DIRECTION, USE)] of a MACRO, in the LEF's order."""
    m = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", lef_text, re.M | re.S)
    if not m:
        raise SystemExit(f"block: LEF has no MACRO {name}")
    pins = []
    for pm in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", m.group(1), re.M | re.S):
        d = re.search(r"^\s*DIRECTION\s+(\w+)", pm.group(2), re.M)
        u = re.search(r"^\s*USE\s+(\w+)", pm.group(2), re.M)
        pins.append((pm.group(1), d.group(1).upper() if d else "INOUT", u.group(1).upper() if u else "SIGNAL"))
    return pins


# ----------------------------------------------------------------------------- the design

def design(views):
    """What the block is made of, from the views by class: {'core': [...], 'tap': name,
    'fill': [...], 'instances': [(instance, cell)]} (the chain in order)."""
    core, taps, fills = by_class(views, "core"), by_class(views, "welltap"), by_class(views, "spacer")
    if not core:
        raise SystemExit("block: the library has no core cell to place")
    if not taps:
        raise SystemExit("block: the library has no welltap cell")
    if not fills:
        raise SystemExit("block: the library has no spacer cell to fill the rows")
    inst = [(f"{c}_{k}", c) for c in core for k in range(STAGES_PER_CELL)]
    return {"core": core, "tap": taps[0], "fill": fills, "instances": inst}


def pin_roles(pins):
    """A cell's signal pins by role, from its LEF (in LEF order): data inputs and outputs
    (USE SIGNAL), clock inputs and clock outputs (USE CLOCK: a clocked cell's enable, a
    pulse generator's clock and pulse)."""
    role = {(d, u): [p for p, dd, uu in pins if dd == d and uu == u]
            for d in ("INPUT", "OUTPUT") for u in ("SIGNAL", "CLOCK")}
    return {"in": role[("INPUT", "SIGNAL")], "out": role[("OUTPUT", "SIGNAL")],
            "clk_in": role[("INPUT", "CLOCK")], "clk_out": role[("OUTPUT", "CLOCK")]}


def cell_kind(cell, roles):
    """chain (combinational: data in, data out), clocked (a clock input and a data
    output: a latch), or clock_source (clock outputs only: a pulse generator)."""
    if roles["clk_out"] and not roles["out"]:
        if not roles["clk_in"]:
            raise SystemExit(f"block: clock cell {cell} has no clock input")
        return "clock_source"
    if not roles["in"] or not roles["out"]:
        raise SystemExit(f"block: core cell {cell} has no signal input or no signal output in its LEF")
    return "clocked" if roles["clk_in"] else "chain"


def netlist_text(views, des=None):
    """The Verilog of the block (see the module doc): a chain through every
    combinational core cell, and every clocked cell capturing the chain's end."""
    des = des or design(views)
    pins = {c: lef_pins(views[c].lef.read_text(), c) for c in des["core"]}
    roles = {c: pin_roles(pins[c]) for c in des["core"]}
    kind = {c: cell_kind(c, roles[c]) for c in des["core"]}
    ports = [("IN", "input"), ("OUT", "output")]
    if any(roles[c]["clk_in"] for c in des["core"]):
        ports.append(("CLK", "input"))
    body, wires, prev = [], [], "IN"

    def add_port(name, direction):
        if (name, direction) not in ports:
            ports.append((name, direction))

    def instance(inst, cell, conn):
        for p, d, u in pins[cell]:
            if u in ("POWER", "GROUND"):
                conn[p] = "VPWR" if u == "POWER" else "VGND"
            elif p not in conn:
                raise SystemExit(f"block: {cell} pin {p} ({d} {u}) has no place in the block")
        body.append(f"  {cell} {inst} (" + ", ".join(f".{p}({conn[p]})" for p, _, _ in pins[cell]) + ");")

    chain = [(i, c) for i, c in des["instances"] if kind[c] == "chain"]
    if not chain:
        raise SystemExit("block: the library has no combinational core cell for the chain")
    for k, (inst, cell) in enumerate(chain):
        r = roles[cell]
        nxt = "OUT" if k == len(chain) - 1 else f"n{k + 1}"
        if nxt != "OUT":
            wires.append(nxt)
        conn = {r["in"][0]: prev, r["out"][0]: nxt}
        for p in r["in"][1:]:
            conn[p] = f"{cell}_{p}"
            add_port(conn[p], "input")
        for p in r["out"][1:]:
            conn[p] = f"{inst}_{p}"
            add_port(conn[p], "output")
        instance(inst, cell, conn)
        prev = nxt
    # Clock sources (pulse generators) take CLK; their k-th instance clocks the k-th
    # instance of each clocked cell (a latch), which captures the chain's end (OUT) and
    # drives a port of its own.
    sources = [(i, c) for i, c in des["instances"] if kind[c] == "clock_source"]
    source_net = []
    for inst, cell in sources:
        r = roles[cell]
        conn = {p: "CLK" for p in r["clk_in"]}
        for j, p in enumerate(r["clk_out"]):
            conn[p] = f"{inst}_{p}"
            wires.append(conn[p])
        source_net.append(conn[r["clk_out"][0]])
        instance(inst, cell, conn)
    for cell in des["core"]:
        if kind[cell] != "clocked":
            continue
        for k, inst in enumerate(i for i, c in des["instances"] if c == cell):
            r = roles[cell]
            conn = {p: source_net[k % len(source_net)] if source_net else "CLK" for p in r["clk_in"]}
            conn[r["in"][0]] = "OUT"
            for p in r["in"][1:]:
                conn[p] = f"{cell}_{p}"
                add_port(conn[p], "input")
            for p in r["out"]:
                conn[p] = f"{inst}_{p}"
                add_port(conn[p], "output")
            instance(inst, cell, conn)
    ports += [("VPWR", "inout"), ("VGND", "inout")]
    lines = [f"// {TOP}: generated by plankstack.block from the library's cells (do not edit).",
             f"// A chain through every combinational core cell, {STAGES_PER_CELL} instances of each;",
             "// pulse generators on CLK clock the latches, which capture the chain's end (OUT);",
             "// taps and fillers are physical only and are added by the P&R script.",
             f"module {TOP} ({', '.join(p for p, _ in ports)});"]
    lines += [f"  {d} {p};" for p, d in ports]
    if wires:
        lines.append(f"  wire {', '.join(wires)};")
    lines += body + ["endmodule"]
    return "\n".join(lines) + "\n"


def write_netlist(views, out, des=None):
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{TOP}.v"
    path.write_text(netlist_text(views, des))
    return path


def platform(views, out, rule_table=None):
    """The block's platform: the kit's technology LEF read in place, our cell LEFs, and
    a site LEF written from the rule table when no LEF defines the cells' site."""
    r = rule_table or rules()
    tlef = tech_lef()
    macros = {c: lef_macro(v.lef.read_text(), c) for c, v in views.items()}
    sites = {m["site"] for m in macros.values() if m["site"]}
    if len(sites) > 1:
        raise SystemExit(f"block: cells on different sites {sorted(sites)}")
    site = sites.pop() if sites else r["slice"]["site"]
    texts = [tlef.read_text()] + [v.lef.read_text() for v in views.values()]
    lefs = [tlef]
    # plgen writes the site next to the cells (build/cells/<site>.lef)
    site_lefs = {p.parent.parent / f"{site}.lef" for p in (v.lef for v in views.values())}
    site_lefs.add(paths.BUILD / "cells" / f"{site}.lef")
    site_lef = next((p for p in sorted(site_lefs) if p.is_file() and site in defined_sites(p.read_text())), None)
    if site_lef and not any(site in defined_sites(t) for t in texts):
        lefs.append(site_lef)
        texts.append(site_lef.read_text())
    if not any(site in defined_sites(t) for t in texts):
        out.mkdir(parents=True, exist_ok=True)
        site_lef = out / f"{site}.lef"
        site_lef.write_text(
            "# the slice site, from rules/sky130_slice.yaml (written by plankstack.block)\n"
            'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'
            f"SITE {site}\n  SYMMETRY Y ;\n  CLASS CORE ;\n"
            f"  SIZE {float(r['slice']['column_grid_um']):.3f} BY {float(r['slice']['bit_pitch_um']):.3f} ;\n"
            f"END {site}\nEND LIBRARY\n")
        lefs.append(site_lef)
    lefs += [v.lef for v in views.values()]
    heights = {m["height"] for m in macros.values()}
    if len(heights) != 1:
        raise SystemExit(f"block: cell heights differ: {macros}")
    return {"lefs": lefs, "site": site, "macros": macros, "row_height": heights.pop()}


def floorplan(plat, des, rule_table=None):
    """Core and die boxes (um): BLOCK_ROWS rows, wide enough for the chain at
    UTILIZATION and for a tap at the tap distance in every row."""
    r = rule_table or rules()
    site_w = float(r["slice"]["column_grid_um"])
    h = plat["row_height"]
    m = plat["macros"]
    tap = des["tap"]
    cell_width = sum(m[c]["width"] for _, c in des["instances"]) + BLOCK_ROWS * m[tap]["width"]
    sites = math.ceil(cell_width / BLOCK_ROWS / UTILIZATION / site_w - 1e-9)
    # tapcell places a row's first tap at core edge + distance: the row must hold it
    dist = tap_distance_um(r)
    sites = max(sites, math.ceil((dist + m[tap]["width"]) / site_w - 1e-9) + 1)
    x0, y0 = MARGIN_SITES_X * site_w, MARGIN_ROWS_Y * h
    core = (x0, y0, x0 + sites * site_w, y0 + BLOCK_ROWS * h)
    die = (0.0, 0.0, core[2] + x0, core[3] + y0)
    return {"core": tuple(round(v, 4) for v in core), "die": tuple(round(v, 4) for v in die),
            "sites_per_row": sites}


# ----------------------------------------------------------------------------- P&R

def place_and_route(views, out, rule_table=None):
    """OpenROAD P&R (flow/block/flow.tcl) of the generated netlist (written into out/)
    into out/. Returns a dict of what came out, 'netlist' and 'design' among it."""
    r = rule_table or rules()
    out.mkdir(parents=True, exist_ok=True)
    for f in out.glob(f"{TOP}.*"):
        f.unlink()
    des = design(views)
    netlist = write_netlist(views, out, des)
    plat = platform(views, out, r)
    fp = floorplan(plat, des, r)
    libs = headline_libs(views)
    env = {
        "BLOCK_TECH_LEF": str(plat["lefs"][0]),
        "BLOCK_CELL_LEFS": " ".join(str(p) for p in plat["lefs"][1:]),
        "BLOCK_LIBS": " ".join(str(p) for p in libs),
        "BLOCK_NETLIST": str(netlist),
        "BLOCK_TOP": TOP,
        "BLOCK_SITE": plat["site"],
        "BLOCK_DIE_AREA": " ".join(f"{v:.3f}" for v in fp["die"]),
        "BLOCK_CORE_AREA": " ".join(f"{v:.3f}" for v in fp["core"]),
        "BLOCK_MAKE_TRACKS": str(tech_lef().parents[1] / "make_tracks.tcl"),
        "BLOCK_TAP_CELL": des["tap"],
        "BLOCK_TAP_DISTANCE": f"{tap_distance_um(r):.3f}",
        "BLOCK_RAIL_WIDTH": f"{float(r['slice']['rails']['met1_width_um']):.3f}",
        "BLOCK_ROUTE_BOTTOM": ROUTE_LAYERS[0],
        "BLOCK_ROUTE_TOP": ROUTE_LAYERS[1],
        "BLOCK_PIN_HOR": PIN_LAYERS["hor"],
        "BLOCK_PIN_VER": PIN_LAYERS["ver"],
        "BLOCK_PIN_MIN_DISTANCE": f"{PIN_MIN_DISTANCE_UM}",
        "BLOCK_SEED": str(SEED),
        "BLOCK_FILL_CELLS": " ".join(des["fill"]),
        "BLOCK_OUT": str(out),
    }
    log = run(["openroad", "-exit", "-no_init", "-threads", THREADS, BLOCK_DIR / "flow.tcl"],
              out, out / "openroad.log", env, "openroad P&R")
    m = re.findall(r"^BLOCK_DRT_VIOLATIONS:\s*(\d+)", log, re.M)
    if not m:
        raise SystemExit(f"block: no DRT violation count in {out / 'openroad.log'}")
    res = {"def": out / f"{TOP}.def", "odb": out / f"{TOP}.odb", "routed_v": out / f"{TOP}.routed.v",
           "drt_violations": int(m[-1]), "lefs": plat["lefs"], "site": plat["site"],
           "floorplan": fp, "tap_distance_um": tap_distance_um(r), "netlist": netlist, "design": des}
    for k in ("def", "odb", "routed_v"):
        if not res[k].is_file():
            raise SystemExit(f"block: openroad wrote no {res[k]}")
    res.update(read_def(res["def"]))
    return res


def headline_libs(views):
    """The Liberty files the P&R reads: each cell's at the headline corner."""
    headline = corners()["corners"][corners()["headline_corner"]]["liberty"]
    return [v.libs[headline] for v in views.values() if headline in v.libs]


def route_inputs(views, out, rule_table=None):
    """The fingerprint (plankstack.runcache) of what place_and_route reads: the
    platform's LEFs (the kit's technology LEF, the site LEF, the cells'), the netlist
    it writes from them, the headline Liberty files, the rule table, corners.yaml,
    flow/block/flow.tcl and the kit's make_tracks.tcl it sources, and the modules
    (this one, plankstack.tools)."""
    r = rule_table or rules()
    h = runcache.Inputs("block place and route")
    h.modules(sys.modules[__name__], tools)
    h.file("flow.tcl", BLOCK_DIR / "flow.tcl")
    h.file("kit make_tracks.tcl", tech_lef().parents[1] / "make_tracks.tcl")
    h.file("corners.yaml", paths.SIGNOFF / "corners.yaml")
    h.data("rule table", r)
    h.data("cells", sorted(views))
    h.files("lef", platform(views, out, r)["lefs"])
    h.text("netlist", netlist_text(views))
    h.files("liberty", headline_libs(views))
    return h.hexdigest()


# Paths in place_and_route's result (JSON keeps them as strings).
_PNR_PATHS = ("def", "odb", "routed_v", "netlist")


def _pnr_of(data):
    pnr = dict(data)
    for k in _PNR_PATHS:
        pnr[k] = Path(pnr[k])
    pnr["lefs"] = [Path(p) for p in pnr["lefs"]]
    return pnr


def route(views, out, rule_table=None, progress=None):
    """The block placed and routed (place_and_route into out/pnr), kept there while
    every input is byte-identical (route_inputs): `make block` routes, plankstack.sta
    and the tests read the same routed block. Returns place_and_route's result (paths
    as Path, tuples as lists, computed or kept alike)."""
    folder = Path(out) / "pnr"
    what = f"place and route {TOP} (openroad)"
    with tools.locked(folder):
        fp = route_inputs(views, folder, rule_table)
        kept = runcache.kept(folder, "pnr", fp)
        if kept is not None:
            print(f"block: {what}: kept, its inputs are byte-identical", flush=True)
            return _pnr_of(kept)
        runcache.forget(folder, "pnr")
        progress = progress or tools.Progress("block", 1)
        with progress.step(what):
            pnr = place_and_route(views, folder, rule_table)
        data = runcache.as_json(pnr)
        outputs = [pnr[k] for k in _PNR_PATHS] + [p for p in pnr["lefs"] if Path(p).parent == folder]
        return _pnr_of(runcache.keep(folder, "pnr", fp, data, outputs))


def read_def(def_path):
    """Rows and placed components of a DEF (distances in um)."""
    text = Path(def_path).read_text()
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    rows = []
    for m in re.finditer(r"^ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+(\d+)",
                         text, re.M):
        rows.append({"name": m.group(1), "site": m.group(2), "x": int(m.group(3)) / units,
                     "y": int(m.group(4)) / units, "orient": m.group(5),
                     "sites": int(m.group(6)), "step": int(m.group(8)) / units})
    comps = []
    block = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.M | re.S).group(1)
    for m in re.finditer(r"-\s+(\S+)\s+(\S+)(.*?);", block, re.S):
        pl = re.search(r"\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", m.group(3))
        comps.append({"name": m.group(1), "master": m.group(2),
                      "x": int(pl.group(1)) / units if pl else None,
                      "y": int(pl.group(2)) / units if pl else None,
                      "orient": pl.group(3) if pl else None})
    die = re.search(r"DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", text)
    return {"rows": rows, "components": comps,
            "die_um": tuple(int(v) / units for v in die.groups())}


def placement_summary(pnr):
    masters = {}
    for c in pnr["components"]:
        masters[c["master"]] = masters.get(c["master"], 0) + 1
    tap = pnr["design"]["tap"]
    taps_per_row = {r["name"]: sum(1 for c in pnr["components"]
                                   if c["master"] == tap and abs(c["y"] - r["y"]) < 1e-6)
                    for r in pnr["rows"]}
    return {"masters": masters, "taps_per_row": taps_per_row, "rows": len(pnr["rows"])}


# ----------------------------------------------------------------------------- merged GDS

def merge_gds(pnr, views, out_gds, top=None, gds_files=None):
    """DEF + LEF read by KLayout with the platform's layer map (the ORFS sky130hd .lyt,
    read in place); each cell taken from its own GDS; pin shapes copied to drawing.
    top: the DEF's design (default the block's); gds_files: GDS files holding the
    cells (e.g. a whole library), instead of each view's own (views then unused), every
    master the DEF places must be among them."""
    import klayout.db as db
    top = top or TOP
    tech = db.Technology()
    tech.load(str(tech_lef().parents[1] / "sky130hd.lyt"))
    opt = tech.load_layout_options
    cfg = opt.lefdef_config
    cfg.read_lef_with_def = False
    cfg.lef_files = [str(p) for p in pnr["lefs"]]
    macros = db.Layout()
    for g in (gds_files if gds_files is not None else [v.gds for v in views.values()]):
        macros.read(str(g))
    needed = views if gds_files is None else sorted({c["master"] for c in pnr["components"]})
    missing = [c for c in needed if not macros.has_cell(c)]
    if missing:
        raise SystemExit(f"block: the cell GDS files hold no {missing}")
    cfg.macro_layouts = [macros]
    cfg.macro_resolution_mode = 2           # every macro from its GDS, never from LEF
    cfg.produce_cell_outlines = False
    opt.lefdef_config = cfg
    ly = db.Layout()
    ly.read(str(pnr["def"]), opt)
    top_name, top = top, ly.cell(top)
    if top is None:
        raise SystemExit(f"block: {pnr['def']} has no {top_name}")
    # Pins come in on datatype 16 only; Magic reads them as metal, the KLayout deck
    # does not (toolchain.md): put the same shapes on drawing for both.
    for name, layer in PIN_TO_DRAWING.items():
        pin = ly.find_layer(layer, 16)
        if pin is None:
            continue
        drawing = ly.layer(layer, 20)
        for s in top.shapes(pin).each():
            if not s.is_text():
                top.shapes(drawing).insert(s.polygon if s.is_polygon() else s.box)
    labels = {}
    for li in ly.layer_indexes():
        for s in top.shapes(li).each():
            if s.is_text():
                labels.setdefault(s.text_string, []).append(str(ly.get_info(li)))
    opts = db.SaveLayoutOptions()
    opts.gds2_write_timestamps = False
    ly.write(str(out_gds), opts)
    return {"gds": Path(out_gds), "labels": labels,
            "children": sorted({ly.cell(i).name for i in top.each_child_cell()})}


# ----------------------------------------------------------------------------- sign-off

def locate(x, y, pnr, top=None):
    """Names of the placed cells whose box holds the point (um), else the top."""
    hits = []
    for c in pnr["components"]:
        m = pnr["macros"].get(c["master"]) if "macros" in pnr else None
        if m is None or c["x"] is None:
            continue
        if c["x"] <= x <= c["x"] + m["width"] and c["y"] <= y <= c["y"] + m["height"]:
            hits.append(f"{c['name']}({c['master']})")
    return hits or [top or TOP]


def magic_signoff(gds, out, pnr, top=None, no_c=False):
    """Magic drc(full) on the merged GDS and the LVS netlist extracted from it. top: the
    GDS's top cell (default the block's); no_c: extract devices and connectivity only
    (no parasitic capacitance, which LVS does not read; a routed design extracts much
    faster)."""
    top = top or TOP
    out.mkdir(parents=True, exist_ok=True)
    for f in list(out.glob("*.ext")) + list(out.glob("*.spice")):
        f.unlink()
    env = {"BLOCK_GDS": str(gds), "BLOCK_TOP": top, "BLOCK_EXTRACT_NO_C": "1" if no_c else "0"}
    log = run(tools.magic_cmd(BLOCK_DIR / "magic_signoff.tcl"), out, out / "magic.log", env, "magic sign-off")
    total = re.findall(r"^DRC_TOTAL:\s*(\d+)", log, re.M)
    scale = re.findall(r"^DRC_SCALE:\s*([\d.eE+-]+)", log, re.M)
    if not total or not scale:
        raise SystemExit(f"block: no DRC count in {out / 'magic.log'}")
    s = float(scale[-1])
    boxes = []
    for m in re.finditer(r"^DRC_BOX:\s*(-?\d+) (-?\d+) (-?\d+) (-?\d+) : (.*)$", log, re.M):
        b = [int(v) * s for v in m.groups()[:4]]
        boxes.append({"rule": m.group(5), "box_um": [round(v, 3) for v in b],
                      "cells": locate((b[0] + b[2]) / 2, (b[1] + b[3]) / 2, pnr, top)})
    spice = out / f"{top}.lvs.spice"
    if not spice.is_file():
        raise SystemExit(f"block: magic extracted no {spice}")
    return {"drc_total": int(total[-1]), "drc_boxes": boxes, "lvs_spice": spice}


def klayout_drc(gds, out, pnr=None, threads=THREADS, top=None):
    """The kit's KLayout deck with feol, beol and offgrid on (all three are off by
    default; seal ring and floating-metal checks are for chips, not blocks). top: the
    GDS's top cell (default the block's)."""
    import klayout.rdb as rdb
    top = top or TOP
    out.mkdir(parents=True, exist_ok=True)
    report = out / f"{Path(gds).stem}.lyrdb"
    report.unlink(missing_ok=True)
    run(["klayout", "-b", "-r", kit.klayout_deck(), "-rd", f"input={Path(gds).resolve()}",
         "-rd", f"top_cell={top}", "-rd", f"report={report.resolve()}",
         "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={threads}"],
        out, out / "klayout.log", None, "klayout DRC")
    if not report.is_file():
        raise SystemExit(f"block: the KLayout deck wrote no {report}")
    db = rdb.ReportDatabase("")
    db.load(str(report))
    by_cat, items = {}, []
    cats = {c.rdb_id(): c.name() for c in db.each_category()}
    for item in db.each_item():
        cat = cats.get(item.category_id(), "?")
        by_cat[cat] = by_cat.get(cat, 0) + 1
        where = None
        for v in item.each_value():
            bb = None
            for getter in ("box", "polygon", "edge", "edge_pair"):
                g = getattr(v, getter)()
                if g is not None:
                    bb = g.bbox()
                    break
            if bb is not None:
                where = [round(bb.left, 3), round(bb.bottom, 3), round(bb.right, 3), round(bb.top, 3)]
                break
        cells = locate((where[0] + where[2]) / 2, (where[1] + where[3]) / 2, pnr, top) if (where and pnr) else []
        items.append({"rule": cat, "box_um": where, "cells": cells})
    return {"items": len(items), "by_category": by_cat, "item_list": items, "report": report,
            "categories": sorted(cats.values())}


def lvs_verdict(out_txt, out_json):
    """Pass only when netgen's report and its JSON both say match (toolchain.md sec. 3):
    the last 'Final result:' is 'Circuits match uniquely.' and no 'Property errors were
    found.' anywhere; every JSON element has no bad nets, bad elements or property
    errors, and equal pin lists. The exit code is 0 either way, so it is not used."""
    reasons = []
    text = Path(out_txt).read_text() if Path(out_txt).is_file() else ""
    finals = [m.end() for m in re.finditer(r"Final result:", text)]
    if not finals:
        reasons.append("no 'Final result:' in netgen's report")
    else:
        tail = text[finals[-1]:].strip()
        if not tail.startswith("Circuits match uniquely."):
            reasons.append("final result: " + tail.splitlines()[0] if tail else "empty final result")
    if "Property errors were found." in text:
        reasons.append("property errors")
    try:
        elements = json.loads(Path(out_json).read_text())
    except (OSError, ValueError) as e:
        elements = None
        reasons.append(f"netgen JSON unreadable: {e}")
    if elements is not None:
        if not elements:
            reasons.append("netgen JSON is empty")
        for el in elements:
            name = "/".join(el.get("name", ["?"]))
            if el.get("badnets"):
                reasons.append(f"{name}: bad nets {el['badnets']}")
            if el.get("badelements"):
                reasons.append(f"{name}: bad elements {el['badelements']}")
            if el.get("properties"):
                reasons.append(f"{name}: property errors {el['properties']}")
            pins = el.get("pins")
            if pins and (len(pins) != 2 or pins[0] != pins[1]):
                reasons.append(f"{name}: pins differ {pins}")
    return {"match": not reasons, "reasons": reasons}


def lvs(layout_spice, netlist, cdls, out, name="lvs", top=None):
    """netgen LVS of a layout netlist against the block netlist + cell CDLs (top: the
    design in both, default the block's)."""
    out.mkdir(parents=True, exist_ok=True)
    out_txt, out_json = out / f"{name}.out", out / f"{name}.json"
    for p in (out_txt, out_json):
        p.unlink(missing_ok=True)
    env = {"BLOCK_LAYOUT_SPICE": str(layout_spice), "BLOCK_CDLS": " ".join(str(c) for c in cdls),
           "BLOCK_NETLIST": str(netlist), "BLOCK_TOP": top or TOP,
           "BLOCK_NETGEN_SETUP": str(kit.netgen_setup()), "BLOCK_LVS_OUT": str(out_txt)}
    run(["netgen", "-batch", "source", BLOCK_DIR / "lvs.tcl"], out, out / f"{name}.log", env, "netgen")
    res = lvs_verdict(out_txt, out_json)
    res.update({"report": out_txt, "json": out_json})
    return res


# ----------------------------------------------------------------------------- all

def signoff(def_path, lefs, views, out, netlist, with_klayout=True):
    """Merged GDS of a routed DEF, then Magic drc(full), the KLayout deck and LVS against
    netlist. Used by build() and, on damaged DEF copies, by the tests."""
    pnr = {"def": Path(def_path), "lefs": lefs}
    pnr.update(read_def(def_path))
    pnr["macros"] = {c: lef_macro(v.lef.read_text(), c) for c, v in views.items()}
    out.mkdir(parents=True, exist_ok=True)
    merged = merge_gds(pnr, views, out / f"{TOP}.gds")
    mag = magic_signoff(merged["gds"], out / "magic", pnr)
    kl = klayout_drc(merged["gds"], out / "klayout", pnr) if with_klayout else None
    lv = lvs(mag["lvs_spice"], netlist, [v.cdl for v in views.values()], out / "lvs")
    res = {
        "gds": str(merged["gds"]),
        "gds_labels": merged["labels"],
        "magic_drc_total": mag["drc_total"],
        "magic_drc_boxes": mag["drc_boxes"],
        "lvs_match": lv["match"],
        "lvs_reasons": lv["reasons"],
        "lvs_spice": str(mag["lvs_spice"]),
    }
    if kl is not None:
        res.update({"klayout_items": kl["items"], "klayout_by_category": kl["by_category"],
                    "klayout_item_list": kl["item_list"], "klayout_categories": kl["categories"]})
    return res


def signoff_inputs(views, pnr):
    """The fingerprint (plankstack.runcache) of what the sign-off of a routed block
    reads besides the P&R's outputs: each cell's .mag (cell_gds writes its GDS) or
    given GDS, its CDL, the DEF, LEFs and netlist of the P&R, the Tcl scripts, the
    kit's Magic set-up, KLayout deck, layer map and netgen set-up, and the modules."""
    from . import gds
    h = runcache.Inputs("block sign-off")
    h.modules(sys.modules[__name__], tools, gds)
    h.files("script", [BLOCK_DIR / n for n in ("cell_gds.tcl", "magic_signoff.tcl", "lvs.tcl")])
    h.kit_magic()
    h.file("kit klayout deck", kit.klayout_deck())
    h.file("kit netgen setup", kit.netgen_setup())
    h.file("kit layer map", tech_lef().parents[1] / "sky130hd.lyt")
    for c, v in sorted(views.items()):
        if v.gds is not None:
            h.file(f"{c} gds", v.gds)
        else:
            h.file(f"{c} mag", v.mag_dir / f"{c}.mag")
        h.file(f"{c} cdl", v.cdl)
    h.file("def", pnr["def"])
    h.file("netlist", pnr["netlist"])
    h.files("lef", pnr["lefs"])
    return h.hexdigest()


def build(views_folder=None, out=None, rule_table=None):
    """The whole block flow. views_folder: stand-in or damaged cell views (see
    folder_views); default the project's own cells. rule_table: a (damaged) copy of
    the rule table's contents for the P&R numbers. Returns the results dict.

    The P&R (route) and the sign-off are each kept while their inputs are
    byte-identical (route_inputs, signoff_inputs; plankstack.runcache): `make block`
    computes, a later call (plankstack.sta, the tests, in any process) reads, and one
    changed byte of an input computes again. The results are the JSON of
    results.json, computed or kept alike."""
    kit.check()
    out = run_folder(out)
    views = folder_views(views_folder) if views_folder else project_views()
    progress = tools.Progress("block", 3)
    pnr = route(views, out, rule_table, progress)
    with tools.locked(out):
        fp = signoff_inputs(views, pnr)
        kept = runcache.kept(out, "block", fp)
        if kept is not None:
            print("block: cell GDS and sign-off: kept, their inputs are byte-identical", flush=True)
            return kept
        runcache.forget(out, "block")
        with progress.step("cell GDS (magic)"):
            cell_gds(views, out / "cells")
        summary = placement_summary(pnr)
        des = pnr["design"]
        results = {
            "top": TOP,
            "netlist": str(pnr["netlist"]),
            "design": {"core": des["core"], "tap": des["tap"], "fill": des["fill"],
                       "stages_per_cell": STAGES_PER_CELL},
            "site": pnr["site"],
            "lefs": [str(p) for p in pnr["lefs"]],
            "def": str(pnr["def"]),
            "cell_gds": {c: str(v.gds) for c, v in views.items()},
            "tap_distance_um": pnr["tap_distance_um"],
            "floorplan": pnr["floorplan"],
            "drt_violations": pnr["drt_violations"],
            "masters": summary["masters"],
            "rows": summary["rows"],
            "taps_per_row": summary["taps_per_row"],
        }
        with progress.step("sign-off: merged GDS, magic drc(full), klayout deck, netgen lvs"):
            results.update(signoff(pnr["def"], pnr["lefs"], views, out, pnr["netlist"]))
        results["passed"] = (results["drt_violations"] == 0 and results["magic_drc_total"] == 0
                             and results["klayout_items"] == 0 and results["lvs_match"]
                             and all(results["masters"].get(c) == STAGES_PER_CELL for c in des["core"])
                             and all(n >= 1 for n in results["taps_per_row"].values())
                             and sum(results["masters"].get(f, 0) for f in des["fill"]) > 0)
        results = runcache.as_json(results)
        tools.write_atomic(out / "results.json", json.dumps(results, indent=1, sort_keys=True) + "\n")
        write_report(results, out / "reports" / "block.txt")
        outputs = [out / "results.json", out / "reports" / "block.txt", results["gds"], results["lvs_spice"],
                   out / "lvs" / "lvs.out", out / "lvs" / "lvs.json", out / "klayout" / f"{TOP}.lyrdb"]
        outputs += [v.gds for v in views.values() if Path(v.gds).parent == out / "cells"]
        return runcache.keep(out, "block", fp, results, outputs)


def write_report(res, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    fp = res["floorplan"]
    lines = [f"{res['top']}: " + ", ".join(f"{n} x {c}" for c, n in sorted(res["masters"].items())),
             f"site {res['site']}, {res['rows']} rows, core {tuple(fp['core'])} um, die {tuple(fp['die'])} um",
             f"tap distance {res['tap_distance_um']} um; taps per row {res['taps_per_row']}",
             f"detailed route violations: {res['drt_violations']}",
             f"Magic drc(full): {res['magic_drc_total']}"]
    lines += [f"  {b['rule']} at {b['box_um']} in {', '.join(b['cells'])}" for b in res["magic_drc_boxes"]]
    lines.append(f"KLayout sky130A_mr.drc (feol beol offgrid): {res['klayout_items']} items")
    lines += [f"  {i['rule']} at {i['box_um']} in {', '.join(i['cells'])}" for i in res["klayout_item_list"]]
    lines.append(f"netgen LVS: {'match' if res['lvs_match'] else 'MISMATCH'}")
    lines += [f"  {r}" for r in res["lvs_reasons"]]
    lines.append(f"all passed: {res['passed']}")
    tools.write_atomic(path, "\n".join(lines) + "\n")


def run_folder(out=None):
    """The block's run folder (absolute): out, default build/block; shared with plankstack.sta."""
    return Path(out).resolve() if out else paths.run_dir("block").resolve()


def parse_args(argv, description):
    """The command line of the block flows (this one and plankstack.sta): --views, --out."""
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--views", help="folder of stand-in cell views <cell>/<cell>.{lef,gds,cdl}")
    ap.add_argument("--out", help="run folder (default build/block)")
    return ap.parse_args(argv)


def main(argv=None):
    a = parse_args(argv, __doc__.splitlines()[0])
    kit.check()
    res = build(a.views, a.out)
    print((run_folder(a.out) / "reports" / "block.txt").read_text(), end="")
    return 0 if res["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
