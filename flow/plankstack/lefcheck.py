"""LEF checks of a plankstack cell.

  (i)   the committed cells/<cell>/<cell>.lef equals the regenerated
        build/cells/<cell>/<cell>.lef byte for byte (a unified diff on failure);
  (ii)-(iv) run on both LEFs, the regenerated and the committed one (its results
        are reported as committed_size, committed_pins_on_shapes, committed_obs_covers):
  (ii)  SIZE is a whole number of site steps: width a multiple of the column grid,
        height a multiple of the bit pitch (both from rules/sky130_slice.yaml),
        compared in manufacturing-grid units so no float rounding decides it;
  (iii) every pin PORT rect lies entirely on layout shapes of that pin's net on
        that layer;
  (iv)  OBS covers the rest of li1 and met1: every li1/met1 layout shape not
        inside a pin rect of its own net is inside an OBS rect of that layer.

Layout geometry: Magic writes the cell's GDS (kept by the .mag's bytes in
build/lefcheck/gds/<fingerprint>/<cell>.gds, layout_gds);
KLayout's LayoutToNetlist joins li1/met1/poly/diffusion/contacts/nwell into nets
(source and drain split at the gate), and each pin name is tied to the net under
its Magic label (GDS label layers li1 67/5, met1 68/5, nwell 64/5). Magic writes
no drawn pwell to GDS, so pwell shapes and the pwell label are read from the .mag.

Run: PYTHONPATH=flow python3 -m plankstack.lefcheck [cell ...]; exit 1 on a failure.
"""
import difflib
import functools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import kit, paths, runcache, tools

# GDS (layer, datatype) of the sky130 drawing and label layers used here.
GDS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "nwell": (64, 5)}
OBS_LAYERS = ("li1", "met1")


# ---------------------------------------------------------------- LEF reading
@dataclass
class Macro:
    name: str
    size: tuple = None                 # (w, h) as written (strings)
    site: str = None
    pins: dict = field(default_factory=dict)   # name -> [(layer, (x1, y1, x2, y2)), ...]
    obs: list = field(default_factory=list)    # [(layer, rect)]


def parse_lef(text):
    """The MACROs of a LEF file: SIZE, SITE, pin PORT rects and OBS rects (um)."""
    toks = re.sub(r"#[^\n]*", "", text).replace(";", " ; ").split()
    macros, i, macro = {}, 0, None
    pin, section, layer = None, None, None
    while i < len(toks):
        t = toks[i]
        if t == "MACRO":
            macro = Macro(toks[i + 1]); macros[macro.name] = macro; i += 2; continue
        if macro is None:
            i += 1; continue
        if t == "END":
            nxt = toks[i + 1] if i + 1 < len(toks) else ""
            if section == "PORT" and nxt not in (pin, macro.name):
                section = "PIN"; layer = None; i += 1; continue
            if section == "OBS":
                section = None; layer = None; i += 1; continue
            if pin is not None and nxt == pin:
                pin = None; section = None; i += 2; continue
            if nxt == macro.name:
                macro = None; i += 2; continue
            i += 1; continue
        if t == "SIZE" and pin is None and section is None:
            macro.size = (toks[i + 1], toks[i + 3]); i += 4; continue
        if t == "SITE" and pin is None and section is None:
            macro.site = toks[i + 1]; i += 2; continue
        if t == "PIN":
            pin = toks[i + 1]; macro.pins.setdefault(pin, []); section = "PIN"; i += 2; continue
        if t == "PORT":
            section = "PORT"; layer = None; i += 1; continue
        if t == "OBS":
            section = "OBS"; layer = None; i += 1; continue
        if t == "LAYER" and section in ("PORT", "OBS"):
            layer = toks[i + 1]; i += 2; continue
        if t == "RECT" and section in ("PORT", "OBS"):
            j = i + 1
            if toks[j] == "MASK":
                j += 2
            rect = tuple(float(v) for v in toks[j:j + 4])
            (macro.pins[pin] if section == "PORT" else macro.obs).append((layer, rect))
            i = j + 4; continue
        if t in ("POLYGON", "PATH") and section in ("PORT", "OBS"):
            raise ValueError(f"LEF {t} in {macro.name} is not handled by plankstack.lefcheck")
        i += 1
    return macros


# ---------------------------------------------------------------- checks
def check_identical(committed, regenerated):
    """(i): [] when the two files are byte-identical, else one message with a diff."""
    a, b = Path(committed), Path(regenerated)
    if not a.is_file():
        return [f"committed LEF {a} missing"]
    if not b.is_file():
        return [f"regenerated LEF {b} missing"]
    if a.read_bytes() == b.read_bytes():
        return []
    diff = difflib.unified_diff(a.read_text().splitlines(), b.read_text().splitlines(),
                                "committed/" + a.name, "regenerated/" + b.name, lineterm="")
    return ["committed LEF differs from the regenerated one:\n" + "\n".join(diff)]


def slice_steps():
    rules = yaml.safe_load(paths.RULES.read_text())
    return (rules["grid_um"], rules["slice"]["column_grid_um"], rules["slice"]["bit_pitch_um"],
            rules["slice"]["site"])


def to_grid(value_um, grid_um):
    """Whole grid units, or None if value is not on the grid."""
    n = round(float(value_um) / grid_um)
    return n if abs(n * grid_um - float(value_um)) < grid_um * 1e-6 else None


def check_size(size, grid_um, column_um, pitch_um):
    """(ii): [] when width is k columns and height m bit pitches (k, m >= 1)."""
    w, h = to_grid(size[0], grid_um), to_grid(size[1], grid_um)
    col, pitch = to_grid(column_um, grid_um), to_grid(pitch_um, grid_um)
    bad = []
    if w is None or w <= 0 or w % col:
        bad.append(f"SIZE width {size[0]} is not a whole number of {column_um} um columns")
    if h is None or h <= 0 or h % pitch:
        bad.append(f"SIZE height {size[1]} is not a whole number of {pitch_um} um site rows")
    return bad


# ---------------------------------------------------------------- layout nets
def write_gds(mag, cell, folder):
    """Magic writes the cell's GDS into folder (its own run folder), without dates
    (`gds nodatestamp yes`; plankstack.gds.normalise_gds_dates zeroes the modification
    date Magic still stamps), so two writes of one .mag are byte-identical."""
    from .gds import normalise_gds_dates
    gds = Path(folder) / f"{cell}.gds"
    gds.unlink(missing_ok=True)     # a failed write must not leave the last one in place
    script = Path(folder) / "write_gds.tcl"
    script.write_text("load $env(MAG)\nselect top cell\ngds nodatestamp yes\n"
                      "gds write $env(GDSOUT)\nquit -noprompt\n")
    proc = tools.magic(script, folder, env={"MAG": str(Path(mag).resolve().with_suffix("")),
                                            "GDSOUT": str(gds.resolve())})
    if proc.returncode != 0 or not gds.is_file():
        raise RuntimeError(f"magic gds write of {cell} failed: {(proc.stdout + proc.stderr)[-800:]}")
    normalise_gds_dates(gds)
    return gds


def mag_rects(mag_text, layer):
    """Rects (internal units) of one layer section of a .mag file."""
    out, current = [], None
    for line in mag_text.splitlines():
        m = re.match(r"<< (\S+) >>", line)
        if m:
            current = m.group(1); continue
        if current == layer and line.startswith("rect "):
            out.append(tuple(int(v) for v in line.split()[1:5]))
    return out


def mag_labels(mag_text, layer):
    """(name, x, y) centre of each label on layer (internal units) of a .mag."""
    out = []
    for line in mag_text.splitlines():
        tok = line.split()
        if len(tok) >= 7 and tok[0] in ("flabel", "rlabel") and tok[1] == layer:
            x1, y1, x2, y2 = (int(v) for v in tok[3:7])
            out.append((tok[-1], (x1 + x2) / 2, (y1 + y2) / 2))
    return out


def mag_unit_um(mag_text):
    m = re.search(r"^magscale (\d+) (\d+)", mag_text, re.M)
    scale = int(m.group(1)) / int(m.group(2)) if m else 1.0
    return 0.01 * scale  # sky130A lambda is 0.01 um; magscale 1 2 gives 0.005 um


class LayoutNets:
    """Per-net geometry of a cell on li1, met1, nwell (GDS + KLayout) and pwell (.mag)."""

    def __init__(self, gds, mag_text):
        import klayout.db as db
        self.db = db
        ly = db.Layout()
        ly.read(str(gds))
        top = ly.top_cell()
        self.dbu = ly.dbu
        self.layout, self.top = ly, top
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        lay = {n: l2n.make_layer(ly.layer(*GDS[n]), n) for n in GDS}
        gate = lay["diff"] & lay["poly"]
        sd = lay["diff"] - gate
        ntap = lay["tap"] & lay["nwell"]
        ptap = lay["tap"] - lay["nwell"]
        for name, reg in (("sd", sd), ("ntap", ntap), ("ptap", ptap)):
            l2n.register(reg, name)
        for name in ("nwell", "poly", "licon", "li1", "mcon", "met1", "via", "met2"):
            l2n.connect(lay[name])
        for r in (sd, ntap, ptap):
            l2n.connect(r)
        for a, b in (("poly", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"),
                     ("met1", "via"), ("via", "met2")):
            l2n.connect(lay[a], lay[b])
        for r in (sd, ntap, ptap):
            l2n.connect(r, lay["licon"])
        l2n.connect(lay["nwell"], ntap)
        l2n.extract_netlist()
        self.l2n, self.lay = l2n, lay
        # label name -> nets under its labels, per layer
        self.label_nets = {}
        for layer, ld in LABELS.items():
            li = ly.find_layer(*ld)
            if li is None:
                continue
            for sh in top.shapes(li).each():
                if not sh.is_text():
                    continue
                p = sh.text.trans.disp
                net = l2n.probe_net(lay[layer], db.DPoint(p.x * self.dbu, p.y * self.dbu))
                if net is not None:
                    self.label_nets.setdefault((layer, sh.text_string), []).append(net)
        # pwell from the .mag: connected components carrying each pwell label
        unit = mag_unit_um(mag_text)
        to_dbu = unit / self.dbu
        pw = db.Region([db.Box(*(round(v * to_dbu) for v in r)) for r in mag_rects(mag_text, "pwell")])
        self.pwell_all = pw.merged()
        self.pwell_nets = {}
        for name, x, y in mag_labels(mag_text, "pwell"):
            probe = db.Region(db.Box(round(x * to_dbu) - 1, round(y * to_dbu) - 1,
                                     round(x * to_dbu) + 1, round(y * to_dbu) + 1))
            hit = self.pwell_all.interacting(probe)
            self.pwell_nets[name] = (self.pwell_nets.get(name, db.Region()) + hit).merged()

    def layer_all(self, layer):
        return self.db.Region(self.top.begin_shapes_rec(self.layout.layer(*GDS[layer]))).merged()

    def net_region(self, name, layer):
        """All shapes on layer of the net(s) that carry label name (empty Region if none)."""
        db = self.db
        if layer == "pwell":
            return self.pwell_nets.get(name, db.Region())
        if layer not in GDS:
            raise ValueError(f"LEF layer {layer} has no layout geometry in plankstack.lefcheck")
        reg = db.Region()
        for key, nets in self.label_nets.items():
            if key[1] != name:
                continue
            for net in nets:
                reg += self.l2n.shapes_of_net(net, self.lay[layer], True)
        return reg.merged()

    def rect(self, r):
        d = self.dbu
        return self.db.Box(round(r[0] / d), round(r[1] / d), round(r[2] / d), round(r[3] / d))


def check_pins_on_shapes(macro, nets):
    """(iii): every PORT rect entirely on its net's shapes of that layer."""
    bad = []
    for pin, ports in macro.pins.items():
        for layer, r in ports:
            try:
                shapes = nets.net_region(pin, layer)
            except ValueError as e:
                bad.append(f"pin {pin}: {e}")
                continue
            off = nets.db.Region(nets.rect(r)) - shapes
            if not off.is_empty():
                bb = off.bbox()
                bad.append(f"pin {pin} {layer} RECT {' '.join(f'{v:.3f}' for v in r)}: "
                           f"{off.area() * nets.dbu ** 2:.4f} um2 not on a {layer} shape of net {pin} "
                           f"(around {bb.left * nets.dbu:.3f},{bb.bottom * nets.dbu:.3f})")
    return bad


def check_obs_covers(macro, nets):
    """(iv): li1/met1 shapes not inside a pin of their own net lie under OBS."""
    db = nets.db
    bad = []
    for layer in OBS_LAYERS:
        rest = nets.layer_all(layer)
        for pin, ports in macro.pins.items():
            pin_rects = db.Region([nets.rect(r) for l, r in ports if l == layer])
            if not pin_rects.is_empty():
                rest -= pin_rects & nets.net_region(pin, layer)
        rest -= db.Region([nets.rect(r) for l, r in macro.obs if l == layer])
        if not rest.is_empty():
            bb = rest.bbox()
            bad.append(f"{layer}: {rest.area() * nets.dbu ** 2:.4f} um2 of layout neither in a pin of "
                       f"its net nor under OBS (bbox {bb.left * nets.dbu:.3f},{bb.bottom * nets.dbu:.3f} "
                       f"{bb.right * nets.dbu:.3f},{bb.top * nets.dbu:.3f})")
    return bad


# ---------------------------------------------------------------- driver
@dataclass
class LefReport:
    cell: str
    failures: dict   # check name -> [messages]

    @property
    def ok(self):
        return not any(self.failures.values())

    def summary(self):
        out = []
        for name, msgs in self.failures.items():
            out.append(f"{self.cell} {name}: {'ok' if not msgs else 'FAIL'}")
            out += ["    " + m.replace("\n", "\n    ") for m in msgs]
        return "\n".join(out)


# The checks run on each LEF, the regenerated and the committed one; the committed
# LEF's are reported under "committed_<check>".
LEF_CHECKS = ("size", "pins_on_shapes", "obs_covers")


def _lef_checks(cell, lef, nets):
    """(ii)-(iv) on one LEF file: {check: [messages]}."""
    macros = parse_lef(Path(lef).read_text())
    if cell not in macros:
        return {"size": [f"no MACRO {cell} in {Path(lef).name}"], "pins_on_shapes": [], "obs_covers": []}
    macro = macros[cell]
    grid, column, pitch, _site = slice_steps()
    return {"size": check_size(macro.size, grid, column, pitch) if macro.size else ["no SIZE"],
            "pins_on_shapes": check_pins_on_shapes(macro, nets),
            "obs_covers": check_obs_covers(macro, nets)}


def check_inputs(cell, lef, mag, committed):
    """The fingerprint (plankstack.runcache) of what check() reads: the cell's name, its
    regenerated and committed LEF (or that the latter is missing), its .mag, the rule
    table, the kit's Magic set-up (Magic writes the GDS), and the modules."""
    from . import gds
    h = runcache.Inputs("lefcheck")
    h.modules(sys.modules[__name__], gds, tools)
    h.kit_magic()
    h.file("rule table", paths.RULES)
    h.text("cell", cell)
    h.file("lef", lef)
    h.file("mag", mag)
    if committed.is_file():
        h.file("committed lef", committed)
    else:
        h.text("committed lef", "missing")
    return h.hexdigest()


def check(cell, lef=None, mag=None, committed=None, folder=None):
    """(i), and (ii)-(iv) on the regenerated LEF and on the committed one. lef: the
    regenerated LEF (default build/cells/<cell>/<cell>.lef, which must be fresh);
    committed: default cells/<cell>/<cell>.lef. The check of the library's own files
    (lef, mag and committed not given: `make lefcheck`'s) is kept while they and the
    other inputs are byte-identical (check_inputs; plankstack.runcache), so the tests
    read it; the checks of other files (a damaged copy) run every time, on the GDS of
    their .mag (layout_gds)."""
    kit.check()
    own = lef is None and mag is None and committed is None
    if lef is None or mag is None:
        tools.require_fresh_cell(cell)
    lef = Path(lef) if lef else paths.BUILD / "cells" / cell / f"{cell}.lef"
    mag = Path(mag) if mag else paths.BUILD / "cells" / cell / f"{cell}.mag"
    committed = Path(committed) if committed else paths.CELLS / cell / f"{cell}.lef"
    folder = Path(folder) if folder else paths.run_dir("lefcheck", cell)
    folder.mkdir(parents=True, exist_ok=True)
    if not own:
        return LefReport(cell, _check(cell, lef, mag, committed, folder))
    with tools.locked(folder):
        fp = check_inputs(cell, lef, mag, committed)
        kept = runcache.kept(folder, "lefcheck", fp)
        if kept is None:
            runcache.forget(folder, "lefcheck")
            kept = runcache.keep(folder, "lefcheck", fp, _check(cell, lef, mag, committed, folder),
                                 [layout_gds(mag, cell, folder)])
        return LefReport(cell, kept)


def layout_gds(mag, cell, folder):
    """The cell's GDS, written by Magic from mag (write_gds). A flat .mag's GDS is kept
    in build/lefcheck/gds/<fingerprint>/ by the bytes of the .mag and of what writes it
    (plankstack.runcache): every check of one layout, the library's (`make lefcheck`)
    and those of damaged LEF copies against it, reads the one GDS (two writes of a .mag
    are byte-identical: tests/test_determinism.py). A .mag that places other cells is
    written into folder every time (the children's .mag would be inputs too)."""
    from . import gds
    text = Path(mag).read_bytes()
    if re.search(rb"^use ", text, re.M):
        return write_gds(mag, cell, folder)
    h = runcache.Inputs("lefcheck gds")
    h.modules(sys.modules[__name__], gds, tools)
    h.kit_magic()
    h.text("cell", cell)
    h.add("mag", text)
    fp = h.hexdigest()
    store = paths.run_dir("lefcheck", f"gds/{fp[:20]}")
    with tools.locked(store):
        if runcache.kept(store, "gds", fp) is None:
            runcache.forget(store, "gds")
            write_gds(mag, cell, store)
            runcache.keep(store, "gds", fp, cell, [store / f"{cell}.gds"])
    return store / f"{cell}.gds"


@functools.lru_cache(maxsize=16)
def _layout_nets(gds_sha256, gds, mag_text):
    # the nets of one layout, read once a process (keyed on the GDS's bytes)
    return LayoutNets(gds, mag_text)


def layout_nets(mag, cell, folder):
    """(GDS, LayoutNets) of the layout of mag (layout_gds)."""
    gds = layout_gds(mag, cell, folder)
    return gds, _layout_nets(runcache.file_sha256(gds), gds, Path(mag).read_text())


def _check(cell, lef, mag, committed, folder):
    failures = {"identical": check_identical(committed, lef)}
    _, nets = layout_nets(mag, cell, folder)
    failures.update(_lef_checks(cell, lef, nets))
    if committed.is_file():
        failures.update({f"committed_{k}": v for k, v in _lef_checks(cell, committed, nets).items()})
    else:
        failures.update({f"committed_{k}": [f"committed LEF {committed} missing"] for k in LEF_CHECKS})
    return failures


def main(argv=None):
    return tools.check_cells_main(argv, __doc__.split("\n")[0], check, view="lefcheck")


if __name__ == "__main__":
    sys.exit(main())
