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

Run: PYTHONPATH=flow python3 -m plankstack.lvs [cell ...]   (default: every cell
with a CDL and devices); exit status 1 on any mismatch.
"""
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import extract, kit, paths, tools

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


def lvs(cell, layout=None, cdl=None, folder=None):
    """Compare layout (default: build/ext/<cell>/<cell>.lvs.spice, extracted now
    if stale) with cdl (default: cells/<cell>/<cell>.cdl)."""
    kit.check()
    if layout is None:
        layout = extract.extract(cell).lvs
    cdl = Path(cdl) if cdl else paths.CELLS / cell / f"{cell}.cdl"
    if not cdl.is_file():
        raise FileNotFoundError(f"{cdl} missing")
    folder = Path(folder) if folder else paths.run_dir("lvs", cell)
    folder.mkdir(parents=True, exist_ok=True)
    verdicts = [run_netgen(layout, reference_copy(cdl, cell, folder), cell, kit.netgen_setup(),
                           folder, "kit"),
                run_netgen(layout, reference_copy(cdl, cell, folder, expand_m=True), cell,
                           fingers_setup(folder), folder, "fingers")]
    return LvsResult(cell, verdicts)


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


def cells_with_devices(fresh=True):
    """Every core cell, and any other cell whose hand-written CDL holds devices (a tap or
    fill cell has none: its DC tests are in plankstack.funcsim). A cell without a CDL
    stops the flow rather than go unchecked."""
    out = []
    for cell in (tools.fresh_cells() if fresh else tools.cells()):
        cdl = paths.CELLS / cell / f"{cell}.cdl"
        if not cdl.is_file():
            raise SystemExit(f"lvs: {cdl.relative_to(paths.ROOT)} is missing: every cell has a hand-written CDL")
        if tools.cell_class(cell) == "core" or extract.parse_subckt(cdl.read_text(), cell).devices:
            out.append(cell)
    return out


def main(argv=None):
    return tools.check_cells_main(argv, __doc__.split("\n")[0], lvs, cells_with_devices,
                                  passed=lambda res: res.match, view="lvs")


if __name__ == "__main__":
    sys.exit(main())
