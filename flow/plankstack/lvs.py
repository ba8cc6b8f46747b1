"""netgen LVS of a Magic-extracted cell against its hand-written CDL.

Two netgen comparisons, both must match:
  kit      the kit's own sky130A_setup.tcl as it is (the sign-off run). It merges
           parallel MOS fingers (W adds) and checks W and L within 1 %.
  fingers  the same setup plus `parallel disable` for the MOS types, so every
           layout finger must pair with a reference finger of the same W and L.
           The kit run alone would pass 2 fingers of 1.3 um against 4 of 0.65 um.

Pass is read only from netgen's output (its exit code is always 0), as
toolchain.md sec. 3 says:
  - out.txt: the last `Final result:` line says `Circuits match uniquely.` and the
    line after it is not `Property errors were found.`;
  - out.json (-json): the last element has empty badnets and badelements, no or
    empty properties, and its two pin lists pair element-wise with no
    `(no matching pin)`.
Each Verdict also keeps what the report says beyond pass or fail: the last
`Final result:` (result: `Circuits match uniquely.` is a topology match, property
errors or not) and the property errors it lists (properties: PropertyError, the
layout and reference device netgen paired, the parameter and both values), so a
fault can be shown to fail for the reason it should (a reversed taper: topology
matched, w wrong on exactly the stack's devices).

A third verdict holds the pin order, which netgen does not: it pairs a top cell's pins
by name ("Cell pin lists are equivalent"), so a CDL whose .subckt line lists two ports
swapped, the body unchanged, matches there, while every netlist that instantiates the
cell by position (the block's, a slice's, a user's) would be wired wrong. The step
writes <cell>.pins.lvs.txt: the pin order of the cell's committed LEF (the kit's
order, that of its LEF, Liberty and CDL: sorted by name), of the CDL's .subckt line and
of the extracted netlist's, and `Pin order: match` only where the three are the same
list; the verdict is read back from that report (read_pin_report).

A cell whose CDL holds no devices (a tap or fill cell) gets the pin-order verdict and a
`devices` verdict (the extracted netlist holds none either); netgen is not run on it: it
refuses a cell without elements ("has no elements and/or nodes. Not checked"). What such
a cell does is tested by its DC check (plankstack.funcsim).

Run: PYTHONPATH=flow python3 -m plankstack.lvs [cell ...]   (default: every cell
with a CDL); exit status 1 on any mismatch.
"""
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import extract, kit, lefcheck, paths, tools

MOS_TYPES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8")


@dataclass
class Verdict:
    setup: str
    match: bool
    reasons: list = field(default_factory=list)
    report: Path = None
    result: str = None          # the last `Final result:` of the report (topology)
    properties: list = field(default_factory=list)   # PropertyError of the report


@dataclass(frozen=True)
class PropertyError:
    """One line of netgen's property report: a device pair netgen matched in topology
    (circuit1 = the layout, circuit2 = the reference) whose parameter differs by more
    than the setup's tolerance."""
    layout_device: str          # e.g. sky130_fd_pr__nfet_01v8:6
    reference_device: str       # e.g. sky130_fd_pr__nfet_01v8:MN0
    param: str                  # w, l, ...
    layout_value: float
    reference_value: float


@dataclass
class LvsResult:
    cell: str
    verdicts: list

    @property
    def match(self):
        return bool(self.verdicts) and all(v.match for v in self.verdicts)

    @property
    def netgen(self):
        """The verdicts of netgen's two runs (kit, fingers); none on a cell without devices."""
        return [v for v in self.verdicts if v.setup in ("kit", "fingers")]

    @property
    def pins(self):
        """The pin-order verdict."""
        return next(v for v in self.verdicts if v.setup == "pins")

    def summary(self):
        lines = []
        for v in self.verdicts:
            lines.append(f"{self.cell} [{v.setup}]: {'match' if v.match else 'MISMATCH'}"
                         + (f" ({v.report})" if v.report else ""))
            lines += [f"    {r}" for r in v.reasons]
        return "\n".join(lines)


def read_text_verdict(text):
    """Reasons the text report is not a clean match (empty list: clean)."""
    lines = text.splitlines()
    idx = [i for i, l in enumerate(lines) if l.strip().startswith("Final result:")]
    if not idx:
        return ["no 'Final result:' line in netgen's report"]
    last = idx[-1]
    result = lines[last].strip()[len("Final result:"):].strip()
    reasons = []
    if result != "Circuits match uniquely.":
        reasons.append(f"Final result: {result}")
    nxt = lines[last + 1].strip() if last + 1 < len(lines) else ""
    if nxt == "Property errors were found.":
        reasons.append("Property errors were found.")
        reasons += [l.strip() for l in lines if "circuit1:" in l and "circuit2:" in l]
    return reasons


def final_result(text):
    """The text after the last `Final result:` of a netgen report (None: there is none)."""
    found = [l.strip()[len("Final result:"):].strip() for l in text.splitlines()
             if l.strip().startswith("Final result:")]
    return found[-1] if found else None


_PAIR = re.compile(r"^(\S+) vs\. (\S+):$")
_PROP = re.compile(r"^(\w+) circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=")


def property_errors(text):
    """The property errors of a netgen report, in its order, each once (netgen writes
    the list after every comparison of the cell, so it may appear more than once):
    `<layout dev> vs. <reference dev>:` followed by lines
    ` w circuit1: 1   circuit2: 1.73   (delta=53.5%, cutoff=1%)`."""
    out, pair = [], None
    for line in text.splitlines():
        m = _PAIR.match(line.strip())
        if m:
            pair = (m.group(1), m.group(2))
            continue
        m = _PROP.match(line.strip())
        if m and pair:
            err = PropertyError(pair[0], pair[1], m.group(1), float(m.group(2)), float(m.group(3)))
            if err not in out:
                out.append(err)
            continue
        pair = None
    return out


def json_property_errors(data):
    """The same errors from netgen's JSON report (last element's `properties`):
    [[[layout dev, [[param, value], ...]], [reference dev, [[param, value], ...]]], ...]."""
    out = []
    for pair in (data[-1].get("properties") or []) if data else []:
        (dev1, props1), (dev2, props2) = pair
        ref = dict(props2)
        for param, value in props1:
            err = PropertyError(dev1, dev2, param, float(value), float(ref[param]))
            if err not in out:
                out.append(err)
    return out


def read_json_verdict(data):
    """Reasons the JSON report is not a clean match (empty list: clean)."""
    if not isinstance(data, list) or not data:
        return ["netgen JSON report is empty"]
    top = data[-1]
    reasons = []
    for key in ("badnets", "badelements"):
        if key not in top:
            reasons.append(f"JSON: no '{key}' entry")
        elif top[key]:
            reasons.append(f"JSON {key}: {json.dumps(top[key])[:400]}")
    if top.get("properties"):
        reasons.append(f"JSON properties: {json.dumps(top['properties'])[:400]}")
    pins = top.get("pins")
    if not pins or len(pins) != 2:
        reasons.append("JSON: no pin lists")
    else:
        a, b = pins
        if len(a) != len(b):
            reasons.append(f"JSON pins: {len(a)} vs {len(b)}")
        for p, q in zip(a, b):
            if p != q or "no matching pin" in p or "no matching pin" in q:
                reasons.append(f"JSON pins unpaired: {p} / {q}")
    return reasons


_SET_DEVICES = re.compile(r"^set\s+devices\s+\{([^}]*)\}\s*$")
_LAPPEND = re.compile(r"^lappend\s+devices\s+(.+)$")
_TOLERANCE = re.compile(r'^property\s+"-(circuit[12])\s+\$dev"\s+tolerance\b\s*(.*)$')
_TOL_PAIR = re.compile(r"\{(\w+)\s+([0-9.eE+-]+)\}")


def kit_tolerances(setup=None):
    """{device: {parameter: relative tolerance}} as a netgen setup (default: the kit's
    sky130A_setup.tcl) states them: each `set devices` list, grown by `lappend devices`,
    takes the `property "-circuitN $dev" tolerance {p v} ...` lines of the foreach that
    follows it. A tolerance line that does not parse, or circuit1 and circuit2 stating
    different figures for a device, stops it (file:line)."""
    setup = Path(setup) if setup else Path(kit.netgen_setup())
    if not setup.is_file():
        raise FileNotFoundError(f"{setup} missing: the LVS tolerances are read from it")
    out, devices = {}, []
    for no, raw in enumerate(setup.read_text().splitlines(), 1):
        line = raw.strip()
        m = _SET_DEVICES.match(line)
        if m:
            devices = m.group(1).split()
            continue
        m = _LAPPEND.match(line)
        if m:
            devices += m.group(1).split()
            continue
        m = _TOLERANCE.match(line)
        if not m:
            continue
        body = m.group(2).strip()
        pairs = _TOL_PAIR.findall(body)
        if not pairs or _TOL_PAIR.sub("", body).strip():
            raise ValueError(f"{setup}:{no}: a tolerance line that does not parse: {line}")
        stated = {k: float(v) for k, v in pairs}
        for dev in devices:
            have = out.setdefault(dev, {})
            for k, v in stated.items():
                if k in have and have[k] != v:
                    raise ValueError(f"{setup}:{no}: {dev} {k} tolerance {v:g} against {have[k]:g} "
                                     "stated before for the other circuit")
                have[k] = v
    return out


def kit_tolerance(model, param, setup=None):
    """The relative tolerance the setup (default: the kit's) states for param of model."""
    got = kit_tolerances(setup).get(model, {})
    if param not in got:
        raise ValueError(f"{setup or kit.netgen_setup()}: no {param} tolerance stated for {model}")
    return got[param]


def fingers_setup(folder):
    """A setup file that sources the kit's and keeps MOS fingers apart."""
    path = Path(folder) / "fingers_setup.tcl"
    lines = ["# kit setup, then no parallel merging of MOS fingers (plankstack.lvs)",
             f"source {kit.netgen_setup()}"]
    for dev in MOS_TYPES:
        for side in ("circuit1", "circuit2"):
            var = "cells1" if side == "circuit1" else "cells2"
            lines.append(f'if {{[lsearch ${var} {dev}] >= 0}} '
                         f'{{ property "-{side} {dev}" parallel disable }}')
    path.write_text("\n".join(lines) + "\n")
    return path


def run_netgen(layout, reference, cell, setup, folder, tag):
    """One netgen comparison; returns a Verdict."""
    folder = Path(folder)
    report = folder / f"{cell}.{tag}.lvs.txt"
    jreport = report.with_suffix(".json")
    for p in (report, jreport):
        p.unlink(missing_ok=True)
    proc = tools.run(["netgen", "-batch", "lvs", f"{Path(layout).resolve()} {cell}",
                      f"{Path(reference).resolve()} {cell}", setup, report.resolve(), "-json"],
                     folder, f"{cell}.{tag}.netgen.log")
    if not report.is_file():
        return Verdict(tag, False, [f"netgen wrote no report (rc {proc.returncode}): "
                                    f"{(proc.stdout + proc.stderr)[-600:]}"], report)
    text = report.read_text()
    reasons = read_text_verdict(text)
    if not jreport.is_file():
        reasons.append("netgen wrote no JSON report")
    else:
        try:
            reasons += read_json_verdict(json.loads(jreport.read_text()))
        except json.JSONDecodeError as e:
            reasons.append(f"netgen JSON unreadable: {e}")
    return Verdict(tag, not reasons, reasons, report, final_result(text), property_errors(text))


def reference_copy(cdl, cell, folder, expand_m=False):
    """netgen picks its reader from the file name and refuses a '.cdl' whose first
    line is not a comment ("don't know type of file"); the X-card CDL is SPICE, so
    it is compared as a .spice copy headed by a comment naming its source.
    expand_m: write a device with m=N as N devices (N fingers in parallel, which is
    what m means), for the fingers run, where netgen merges nothing."""
    text = Path(cdl).read_text()
    lines = [f"* reference netlist of {cell}: copy of cells/{cell}/{cell}.cdl"
             + (", m=N written as N devices" if expand_m else "")]
    for line in extract.join_continuations(text):
        tok = line.split()
        mult = [t for t in tok[1:] if t.lower().startswith("m=")] if tok else []
        if expand_m and tok and tok[0][0] in "xX" and mult:
            n = extract.si_value(mult[0].split("=", 1)[1])
            if n != int(n) or n < 1:
                raise ValueError(f"{cdl}: {tok[0]} has m={n}, not a whole number of devices")
            rest = [t for t in tok[1:] if not t.lower().startswith("m=")]
            lines += [" ".join([f"{tok[0]}_m{i}"] + rest) for i in range(int(n))]
        else:
            lines.append(line)
    dst = Path(folder) / f"{cell}.ref{'_fingers' if expand_m else ''}.spice"
    dst.write_text("\n".join(lines) + "\n")
    return dst


def lef_pin_order(cell, lef=None):
    """The PIN names of the cell's MACRO in its LEF (default: the committed
    cells/<cell>/<cell>.lef), in the file's order."""
    lef = Path(lef) if lef else paths.CELLS / cell / f"{cell}.lef"
    if not lef.is_file():
        raise FileNotFoundError(f"{lef} missing: the pin order is read from the cell's LEF")
    macros = lefcheck.parse_lef(lef.read_text())
    if cell not in macros or not macros[cell].pins:
        raise ValueError(f"{lef}: no MACRO {cell} with pins")
    return list(macros[cell].pins)


PIN_ORDER_MATCH = "Pin order: match"
PIN_ORDER_SIDES = ("LEF", "CDL", "layout")


def pin_order_report(cell, layout, cdl, folder, lef=None):
    """Write <cell>.pins.lvs.txt: each side's pin order and the verdict line; its path."""
    orders = {"LEF": lef_pin_order(cell, lef),
              "CDL": extract.parse_subckt(Path(cdl).read_text(), cell).pins,
              "layout": extract.parse_subckt(Path(layout).read_text(), cell).pins}
    lines = [f"pin order of {cell} (plankstack.lvs): the LEF's, the CDL's .subckt line's and the "
             "extracted netlist's .subckt line's"]
    lines += [f"{side}: {' '.join(orders[side])}" for side in PIN_ORDER_SIDES]
    ref = orders["LEF"]
    differ = []
    for side in ("CDL", "layout"):
        got = orders[side]
        if got == ref:
            continue
        if sorted(got) != sorted(ref):
            differ.append(f"{side} has pins {' '.join(sorted(set(got) ^ set(ref)))} that the other "
                          f"{'lacks' if len(set(got) ^ set(ref)) == 1 else 'lack'}")
        else:
            differ += [f"{side} position {i + 1}: {g}, LEF {r}" for i, (g, r) in enumerate(zip(got, ref)) if g != r]
    lines += [PIN_ORDER_MATCH] if not differ else ["Pin order: DIFFERS"] + [f"  {d}" for d in differ]
    report = Path(folder) / f"{cell}.pins.lvs.txt"
    tools.write_atomic(report, "\n".join(lines) + "\n")
    return report


def read_pin_report(text):
    """Reasons a pin-order report is not a match (empty list: it is): every side's line
    present, and the last line exactly PIN_ORDER_MATCH with the three orders equal."""
    lines = text.splitlines()
    orders = {}
    for line in lines[1:]:
        side, sep, rest = line.partition(": ")
        if sep and side in PIN_ORDER_SIDES:
            orders[side] = rest.split()
    reasons = [f"pin-order report: no {side} line" for side in PIN_ORDER_SIDES if not orders.get(side)]
    verdict = [l for l in lines if l.startswith("Pin order:")]
    if not verdict:
        reasons.append("pin-order report: no 'Pin order:' line")
    elif verdict[-1] != PIN_ORDER_MATCH:
        reasons.append(verdict[-1])
        reasons += [l.strip() for l in lines[lines.index(verdict[-1]) + 1:]]
    elif not reasons and not orders["LEF"] == orders["CDL"] == orders["layout"]:
        reasons.append("pin-order report: says match, but its orders differ")
    return reasons


def pin_order(cell, layout, cdl, folder, lef=None):
    """The pin-order verdict, read from the report pin_order_report writes."""
    report = pin_order_report(cell, layout, cdl, folder, lef)
    reasons = read_pin_report(report.read_text())
    return Verdict("pins", not reasons, reasons, report)


def no_devices(cell, layout):
    """The verdict of a cell whose CDL holds no devices: its extracted netlist holds none."""
    devices = extract.parse_subckt(Path(layout).read_text(), cell).devices
    return Verdict("devices", not devices,
                   [f"the CDL holds no devices, the layout {len(devices)}: {' '.join(d[0] for d in devices[:8])}"]
                   if devices else [])


def lvs(cell, layout=None, cdl=None, folder=None, lef=None):
    """Compare layout (default: build/ext/<cell>/<cell>.lvs.spice, extracted now
    if stale) with cdl (default: cells/<cell>/<cell>.cdl): netgen on both setups where
    the CDL holds devices, and the pin order against lef (default: the committed LEF)."""
    kit.check()
    if layout is None:
        layout = extract.extract(cell).lvs
    cdl = Path(cdl) if cdl else paths.CELLS / cell / f"{cell}.cdl"
    if not cdl.is_file():
        raise FileNotFoundError(f"{cdl} missing")
    folder = Path(folder) if folder else paths.run_dir("lvs", cell)
    folder.mkdir(parents=True, exist_ok=True)
    if extract.parse_subckt(cdl.read_text(), cell).devices:
        verdicts = [run_netgen(layout, reference_copy(cdl, cell, folder), cell, kit.netgen_setup(),
                               folder, "kit"),
                    run_netgen(layout, reference_copy(cdl, cell, folder, expand_m=True), cell,
                               fingers_setup(folder), folder, "fingers")]
    else:
        verdicts = [no_devices(cell, layout)]
    return LvsResult(cell, verdicts + [pin_order(cell, layout, cdl, folder, lef)])


RAILS = ("VPWR", "VGND", "VPB", "VNB")


def clock_path(netlist, clock_pins):
    """The nets of a cell's clock path: its clock input pins, and every net a device
    whose gate is on the clock path reaches through its channel (rails excluded)."""
    cone = set(clock_pins)
    grew = True
    while grew:
        grew = False
        for _, nodes, _, _ in netlist.devices:
            d, g, s = nodes[0], nodes[1], nodes[2]
            if g in cone:
                for n in (d, s):
                    if n not in RAILS and n not in cone:
                        cone.add(n)
                        grew = True
    return cone


def clock_pmos_off_the_clock_path(netlist_text, cell, clock_pins, clock_model):
    """Devices of the rule table's devices.clock_pmos whose gate is not on the cell's
    clock path (request: pfet_01v8 only on the clock path), as (device, gate)."""
    from .extract import parse_subckt
    net = parse_subckt(netlist_text, cell)
    cone = clock_path(net, clock_pins)
    return [(name, nodes[1]) for name, nodes, model, _ in net.devices
            if model == clock_model and nodes[1] not in cone]


def lvs_cells(fresh=True):
    """Every cell of the library: each has a hand-written CDL (a cell without one stops
    the flow rather than go unchecked)."""
    out = []
    for cell in (tools.fresh_cells() if fresh else tools.cells()):
        cdl = paths.CELLS / cell / f"{cell}.cdl"
        if not cdl.is_file():
            raise SystemExit(f"lvs: {cdl.relative_to(paths.ROOT)} is missing: every cell has a hand-written CDL")
        out.append(cell)
    return out


def cells_with_devices(fresh=True):
    """The cells whose hand-written CDL holds devices: netgen compares those (every core
    cell; a tap or fill cell holds none)."""
    return [c for c in lvs_cells(fresh)
            if tools.cell_class(c) == "core"
            or extract.parse_subckt((paths.CELLS / c / f"{c}.cdl").read_text(), c).devices]


def main(argv=None):
    return tools.check_cells_main(argv, __doc__.split("\n")[0], lvs, lvs_cells,
                                  passed=lambda res: res.match, view="lvs")


if __name__ == "__main__":
    sys.exit(main())
