"""One ngspice leakage bench for plankstack cells and the kit cells they stand beside.

Every cell goes through the same steps, so their figures compare fairly
(kit_liberty.md: the hd Liberty's per-state leakage does not track ngspice):

  1. Magic extraction with capacitance (plankstack.extract, <cell>.c.spice) into
     this bench's own run folder build/leakbench/ext/<cell>/. A kit cell's .mag is
     copied there first with its GDS_FILE/GDS_START/GDS_END properties removed
     (toolchain.md sec. 2); nothing of the kit is committed.
  2. One ngspice session per cell and leakage corner of flow/signoff/corners.yaml
     (model corner, supply and temperature from there), holding one instance per
     input state, each with its own supply source so that its current is its own.
     (A session holding every cell did not converge at ff once pl_nand4_4 joined
     pl_inv_4 and the kit's cells: gmin and source stepping failed, ngspice fell back
     to a transient operating point and printed microamps for every state. A run
     whose log shows such a fallback is refused.)
     VPWR and VPB are tied to that source, VGND and VNB to 0 V, every input to 0 V
     or VDD by its own source, outputs float. Operating point with gmin lowered
     to GMIN_S (kit_liberty.md: at ngspice's default 1e-12 S the gmin current is
     as large as the leakage itself).
  3. Leakage of a state = VDD x the current drawn from that instance's supply, in
     nW (the Liberty's leakage_power unit).

Run: PYTHONPATH=flow python3 -m plankstack.leakbench [--corner tt ...]
     prints the leakage per state and corner of every core cell that names its
     nearest kit cell, and of that kit cell (the cells of plankstack.datasheet).
"""
import argparse
import concurrent.futures
import itertools
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import extract, kit, paths, signoff, tools

GMIN_S = tools.LEAKAGE_GMIN    # kit_liberty.md: 1e-18 S; the default 1e-12 S swamps the leakage
POWER_PINS = ("VPWR", "VPB")   # tied to the instance's own supply source
GROUND_PINS = ("VGND", "VNB")  # tied to 0 V
KIT_MAG_PROPERTIES_DROPPED = ("GDS_FILE", "GDS_START", "GDS_END")


@dataclass(frozen=True)
class BenchCell:
    """A cell as the bench sees it: its name, its extracted .c.spice netlist and
    its input pins (every combination of them is one state)."""
    name: str
    netlist: Path
    inputs: tuple


def run_folder(*parts):
    """build/leakbench/[<pytest-xdist worker>/]<parts>: one run folder per worker."""
    worker = os.environ.get("PYTEST_XDIST_WORKER")
    parts = ((worker,) if worker else ()) + parts
    return paths.run_dir("leakbench", "/".join(parts)) if parts else paths.run_dir("leakbench")


# ------------------------------------------------------------------ netlists
def strip_gds_properties(mag_text):
    """A kit .mag without the properties that make Magic copy the kit's GDS."""
    keep = [line for line in mag_text.splitlines()
            if not (line.startswith("string ") and line.split()[1:2] and
                    line.split()[1] in KIT_MAG_PROPERTIES_DROPPED)]
    return "\n".join(keep) + "\n"


def extraction(name, mag):
    """Extract mag (a plankstack cell's or a kit cell's) into this bench's run
    folder; returns plankstack.extract's Extraction. plankstack.extract rebuilds
    when the .mag (the copy, refreshed here only when its text changes) is newer."""
    folder = run_folder("ext", name)
    copy = folder / f"{name}.mag"
    text = strip_gds_properties(Path(mag).read_text())
    if not copy.is_file() or copy.read_text() != text:
        copy.write_text(text)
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
    label) to the name its leakage current is printed under."""
    s = corner_settings(corner)
    vdd = float(s["vdd"])
    lines = [f"* plankstack.leakbench: leakage per input state of {cell.name}, corner {corner}",
             f'.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {s["process"]}',
             f'.include "{Path(cell.netlist).resolve()}"',
             f".temp {s['temp_c']}", f".option {tools.LEAKAGE_OPTIONS}", "",
             f"vsup sup 0 {vdd:g}"]
    node = {p: "sup" for p in POWER_PINS}
    node.update({p: "0" for p in GROUND_PINS})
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
        ctl += ["op", f"let i{n} = i(vsup)", f"print i{n}"]
        probes[(cell.name, state_label(st))] = f"i{n}"
    lines += ["", ".control"] + ctl + [".endc", ".end", ""]
    return "\n".join(lines), probes, vdd


_PRINTED = re.compile(r"^(i\d+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def run_corner(cells, corner):
    """One ngspice session per cell: {(cell, state label): leakage nW}."""
    out = {}
    for c in cells:
        out.update(run_cell_corner(c, corner))
    return out


def run_cell_corner(cell, corner):
    """One ngspice session, every state of one cell: {(cell, state label): leakage nW}."""
    folder = run_folder(corner, cell.name)
    text, probes, vdd = deck(cell, corner)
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
        # ngspice's source current flows from + through the source to -: a
        # source that delivers current shows it negative.
        out[key] = -currents[supply] * vdd * 1e9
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
