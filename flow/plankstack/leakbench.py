"""One ngspice leakage bench for plankstack cells and the kit cells they stand beside.

Every cell goes through the same steps, so their figures compare fairly
(kit_liberty.md: the hd Liberty's per-state leakage does not track ngspice):

  1. Magic extraction with capacitance (plankstack.extract, <cell>.c.spice): a
     plankstack cell's is the library's own, build/ext/<cell>/ (`make ext`); a kit
     cell's .mag is copied into this bench's run folder build/leakbench/ext/<cell>/
     with its GDS_FILE/GDS_START/GDS_END properties removed (toolchain.md sec. 2)
     and extracted there; nothing of the kit is committed. Both extractions are
     cached by plankstack.extract (the bytes of their inputs) and locked, so `make
     reports` extracts and the tests (every pytest-xdist worker) read.
  2. One ngspice session per cell and leakage corner of flow/signoff/corners.yaml
     (model corner, supply and temperature from there), one instance, each input
     driven by its own source, every state an operating point of its own (the
     sources altered between them). (A session holding every cell did not converge
     at ff once pl_nand4_4 joined pl_inv_4 and the kit's cells: gmin and source
     stepping failed, ngspice fell back to a transient operating point and printed
     microamps for every state. A run whose log shows such a fallback is refused.)
     VPWR and VPB are tied to the supply source, VGND and VNB each to 0 V through
     a 0 V source of its own, outputs float.
  3. Leakage of a state = VDD x the current the cell returns through VGND and VNB,
     in nW (the Liberty's leakage_power unit): the static power that the supply and
     the input drivers together deliver to the cell.

Why the ground side and why gmin GMIN_S (1e-21 S), both measured on pl_nand4_4:
  - The supply-side current of a stack that leaks femtoamps is below what ngspice
    resolves at a 1.8 V node: in the R+C netlist the current through VPWR's
    resistors came out 0 A (tt, all inputs 0) where the ground side read 3.78 fA,
    and +0.14 fA (flowing backwards) at ff; in the C netlist it moved in steps of
    about 3.5e-18 A, and on the kit's nand4_4 (eight PMOS on the supply) it was off
    the ground side by up to 2 fA in states that leak 0.4 fA. The ground pins sit at
    0 V, where the device currents are resolved: the C and the R+C netlist then
    agree to 4 digits in every state.
  - gmin is put across every junction: at 1e-18 S (kit_liberty.md's value) the gmin
    current of the drain junctions about doubles pl_nand4_4's ff leakage in state 0000,
    while 1e-21 S and 1e-24 S agree within 1 % (tests/test_models.py runs the three).
  - The supply side is kept as a check: the current delivered by the supply and the
    input sources must equal the current returned within KCL_RELATIVE or KCL_FLOOR_A
    (the supply side's resolution), else the run is refused (a pin not returned
    through its source, a state that did not settle).

Run: PYTHONPATH=flow python3 -m plankstack.leakbench [--corner tt ...]
     prints the leakage per state and corner of every core cell that names its
     nearest kit cell, and of that kit cell (the cells of plankstack.datasheet).
"""
import argparse
import concurrent.futures
import hashlib
import itertools
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import extract, kit, paths, signoff, tools

GMIN_S = tools.LEAKAGE_GMIN    # the project's leakage convention (plankstack.tools)
OPTIONS = tools.LEAKAGE_OPTIONS
KCL_RELATIVE = 0.01            # supply side against ground side: 1 %, or
KCL_FLOOR_A = 1e-14            # this much (the supply side's resolution), whichever is larger
POWER_PINS = ("VPWR", "VPB")   # tied to the supply source
GROUND_PINS = ("VGND", "VNB")  # each to 0 V through its own 0 V source: the current returned
KIT_MAG_PROPERTIES_DROPPED = ("GDS_FILE", "GDS_START", "GDS_END")


@dataclass(frozen=True)
class BenchCell:
    """A cell as the bench sees it: its name, its extracted .c.spice netlist and
    its input pins (every combination of them is one state)."""
    name: str
    netlist: Path
    inputs: tuple


def cache_folder(*parts):
    """build/leakbench/<parts>: one folder for every process. This bench's results
    (extractions, sessions): `make reports` fills them, the tests read them; each is
    computed under tools.locked(folder), so a second process asking waits and reads the
    first one's cache. (independent/: tests/test_datasheet.py's own benches, locked
    likewise.)"""
    return paths.run_dir("leakbench", "/".join(parts))


# ------------------------------------------------------------------ netlists
def strip_gds_properties(mag_text):
    """A kit .mag without the properties that make Magic copy the kit's GDS."""
    keep = [line for line in mag_text.splitlines()
            if not (line.startswith("string ") and line.split()[1:2] and
                    line.split()[1] in KIT_MAG_PROPERTIES_DROPPED)]
    return "\n".join(keep) + "\n"


def extraction(name, mag):
    """plankstack.extract's Extraction of mag: a plankstack cell's own .mag
    (build/cells/<name>/<name>.mag) is the library's extraction, build/ext/<name>/
    (`make ext`; the same netlists byte for byte as a copy extracted here); any other
    .mag (a kit cell's) is copied without its GDS properties into build/leakbench/ext/
    <name>/ (the copy rewritten, atomically, only when its text changes) and extracted
    there. plankstack.extract keeps an extraction while its inputs' bytes are unchanged."""
    if Path(mag).resolve() == our_mag(name).resolve():
        return extract.extract(name)
    folder = cache_folder("ext", name)
    with tools.locked(folder):
        copy = folder / f"{name}.mag"
        text = strip_gds_properties(Path(mag).read_text())
        if not copy.is_file() or copy.read_text() != text:
            tools.write_atomic(copy, text)
        return extract.extract(name, mag=copy, folder=folder)


def extract_cell(name, mag):
    """The .c.spice netlist (devices and capacitance) of extraction(name, mag)."""
    return extraction(name, mag).c


def our_mag(name):
    return paths.BUILD / "cells" / name / f"{name}.mag"


def our_cell(name):
    """A plankstack cell drawn by plgen (build/cells/<name>/), inputs from its cell.yaml."""
    mag = our_mag(name)
    summary = tools.cell_summary_path(name)
    if not mag.is_file() or not summary.is_file():
        raise FileNotFoundError(f"{name}: no {mag.name} / {summary.name} in build/cells; run `make cells` first")
    pins = tools.cell_summary(name, path=summary)["pins"]
    inputs = tuple(p["name"] for p in pins if p["direction"] == "input")
    return BenchCell(name, extract_cell(name, mag), inputs)


def kit_cell(name, inputs):
    """A sky130_fd_sc_hd cell extracted from the kit's own .mag."""
    mag = kit.hd_dir() / "mag" / f"{name}.mag"
    if not mag.is_file():
        raise FileNotFoundError(f"kit cell {name}: no {mag.name} in the kit's mag folder")
    return BenchCell(name, extract_cell(name, mag), tuple(inputs))


def subckt_pins(netlist, cell):
    """Pin order of the .subckt line, read, never assumed."""
    for line in extract.join_continuations(Path(netlist).read_text()):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            return tok[2:]
    raise ValueError(f"no .subckt {cell} in {netlist}")


# ------------------------------------------------------------------ states and deck
def states(inputs):
    """Every input state, as a tuple of (pin, 0|1), in counting order."""
    return [tuple(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def state_label(state):
    return " ".join(f"{pin}={bit}" for pin, bit in state)


def corner_settings(corner):
    c = signoff.corners()
    if corner not in c["leakage_corners"]:
        raise ValueError(f"{corner} is not a leakage corner ({c['leakage_corners']})")
    return c["corners"][corner]


def deck(cell, corner):
    """The ngspice deck for one cell at one corner: one instance, each input driven by
    its own source, every state an operating point of its own (the sources altered
    between them). Returns (text, probes, vdd) where probes maps each (cell, state
    label) to the name the current returned through the ground pins is printed under
    (i<n>; s<n> is the current the supply and input sources deliver)."""
    s = corner_settings(corner)
    vdd = float(s["vdd"])
    lines = [f"* plankstack.leakbench: leakage per input state of {cell.name}, corner {corner}",
             tools.lib_line(s["process"]),
             f'.include "{Path(cell.netlist).resolve()}"',
             f".temp {s['temp_c']}", f".option {OPTIONS}", "",
             f"vsup sup 0 {vdd:g}"]
    node = {p: "sup" for p in POWER_PINS}
    for p in GROUND_PINS:
        node[p] = f"ret_{p.lower()}"
        lines.append(f"vret_{p.lower()} ret_{p.lower()} 0 0")
    for pin in cell.inputs:
        node[pin] = f"in_{pin}"
        lines.append(f"vin_{pin} in_{pin} 0 0")
    pins = subckt_pins(cell.netlist, cell.name)
    lines.append(f"xdut {' '.join(node.get(p, f'out_{p}') for p in pins)} {cell.name}")
    probes = {}
    ctl = []
    for n, st in enumerate(states(cell.inputs)):
        ctl.append(f"* {state_label(st)}")
        ctl += [f"alter vin_{pin} dc {vdd * bit:g}" for pin, bit in st]
        ret = " + ".join(f"i(vret_{p.lower()})" for p in GROUND_PINS)
        sup = " + ".join(["i(vsup)"] + [f"i(vin_{p})" for p in cell.inputs])
        ctl += ["op", f"let i{n} = {ret}", f"print i{n}", f"let s{n} = -({sup})", f"print s{n}"]
        probes[(cell.name, state_label(st))] = f"i{n}"
    lines += ["", ".control"] + ctl + [".endc", ".end", ""]
    return "\n".join(lines), probes, vdd


_PRINTED = re.compile(r"^([is]\d+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def run_corner(cells, corner):
    """One ngspice session per cell: {(cell, state label): leakage nW}."""
    out = {}
    for c in cells:
        out.update(run_cell_corner(c, corner))
    return out


def _fingerprint(cell, text):
    """The session's inputs: the deck (its netlist named by content, not by path, so a
    copy of the tree with the same netlist hits), the netlist and this code."""
    h = hashlib.sha256(text.replace(str(Path(cell.netlist).resolve()), "<netlist>").encode())
    for f in (cell.netlist, Path(__file__), Path(tools.__file__)):
        h.update(Path(f).read_bytes())
    return h.hexdigest()


def run_cell_corner(cell, corner):
    """One ngspice session, every state of one cell: {(cell, state label): leakage nW};
    kept in the run folder build/leakbench/<corner>/<cell>/ (leak.json, written
    atomically) while its inputs (_fingerprint) are unchanged, and computed under the
    folder's lock (two processes asking at once: one simulates, the other reads)."""
    folder = cache_folder(corner, cell.name)
    text, probes, vdd = deck(cell, corner)
    fp = _fingerprint(cell, text)
    cache = folder / "leak.json"
    with tools.locked(folder):
        if cache.is_file():
            kept = json.loads(cache.read_text())
            if kept["fingerprint"] == fp:
                return {(cell.name, label): nw for label, nw in kept["leakage_nw"]}
        out = _simulate(cell, corner, folder, text, probes, vdd)
        tools.write_atomic(cache, json.dumps({"fingerprint": fp, "leakage_nw": [[label, nw] for (_, label), nw
                                                                                in out.items()]},
                                             indent=1, sort_keys=True))
    return out


def _simulate(cell, corner, folder, text, probes, vdd):
    """The session of run_cell_corner, its log checked: {(cell, state label): nW}."""
    log = tools.ngspice(text, folder, "leak")
    gave_up = tools.op_gave_up(log)
    if gave_up:
        raise RuntimeError(f"leakbench {corner} {cell.name}: the operating point did not converge "
                           f"('{gave_up}'); see {folder / 'leak.log'}")
    currents = {m.group(1).lower(): float(m.group(2)) for m in _PRINTED.finditer(log)}
    out = {}
    for key, supply in probes.items():
        if supply not in currents:
            raise RuntimeError(f"leakbench {corner}: ngspice printed no current for {supply} "
                               f"({key[0]} {key[1]}); see {folder / 'leak.log'}:\n{log[-1500:]}")
        # ngspice's source current flows from + through the source to -: a 0 V
        # source the cell returns current through shows it positive.
        returned = currents[supply]
        delivered = currents.get("s" + supply[1:])
        if delivered is None or abs(delivered - returned) > max(KCL_RELATIVE * abs(returned), KCL_FLOOR_A):
            raise RuntimeError(f"leakbench {corner} {key[0]} {key[1]}: the sources deliver {delivered} A, "
                               f"the ground pins return {returned} A; see {folder / 'leak.log'}")
        out[key] = returned * vdd * 1e9
    return out


def run(cells, corners=None):
    """{corner: {cell: {state label: leakage nW}}}, one ngspice session per cell and
    corner, tools.jobs() at a time (make's JOBS, else nproc), one thread each."""
    kit.check()
    corners = list(corners or signoff.corners()["leakage_corners"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=tools.jobs()) as pool:
        futures = {(corner, c.name): pool.submit(run_cell_corner, c, corner) for corner in corners for c in cells}
        results = {corner: {} for corner in corners}
        for (corner, _), f in futures.items():
            results[corner].update(f.result())
    out = {}
    for corner in corners:
        per_cell = {}
        for (cell, label), nw in results[corner].items():
            per_cell.setdefault(cell, {})[label] = nw
        out[corner] = per_cell
    return out


def extremes(per_state):
    """((min label, min nW), (max label, max nW)) over a cell's states."""
    ordered = sorted(per_state.items(), key=lambda kv: kv[1])
    return ordered[0], ordered[-1]


def main(argv=None):
    kit.check()
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", action="append", help="leakage corner (default: all)")
    args = ap.parse_args(argv)
    from . import datasheet
    cells = datasheet.bench_cells(datasheet.sheets())
    result = run(cells, args.corner)
    for corner, per_cell in result.items():
        for cell, per_state in per_cell.items():
            for label, nw in per_state.items():
                print(f"leak {corner} {cell} {label}: {nw:.4g} nW")
    return 0


if __name__ == "__main__":
    sys.exit(main())
