"""The kit cell a datasheet stands beside, characterised through plankstack's own flow.

The kit's own Liberty reads 7 to 30 % faster than ngspice on the kit cell's Magic R+C
extraction (shared/notes/kit_liberty.md), so a datasheet that compares our cell only
with the kit's Liberty compares two flows as well as two cells. Here the kit cell goes
through the same steps as ours:

  1. Magic R+C extraction of the kit's own .mag (plankstack.leakbench.extraction: the
     .mag copied into build/leakbench/ext/<kit cell>/ without its GDS_* properties,
     then plankstack.extract, giving <kit cell>.pex.spice with the coupling counted
     once), the same extraction our cells get.
  2. A cell summary in plgen's shape (name, class core, area, pins with direction,
     use and the output's function) written at run time into
     build/kitchar/<kit cell>/<kit cell>.cell.yaml from the kit's own files: area,
     pin directions and uses from the MACRO of the kit's LEF, the output function
     from the kit's Liberty at the headline corner. Nothing of it is committed. It is
     rewritten (atomically, under the folder's lock) only when its text changes, so
     the characteriser's cache stays valid.
  3. plankstack.characterise on that netlist and summary at every Liberty corner
     (the same decks, measurements and Liberty writer as our cells) in its operating
     window (characterise.operating_window): the four table points around the SDC's
     input transition and load, which are all a datasheet's bilinear reading of a
     table uses, and the pin-capacitance points; no max_capacitance. Into
     build/kitchar/<kit cell>/lib/<kit cell>__<libcorner>.lib; each corner is run
     again only when one of its inputs changed (characterise_corner's fingerprint of
     the netlist, the summary, the deck template and the characteriser's code).
     Each corner runs in its own folder build/kitchar/<kit cell>/run/<kit cell>/<corner>/
     and under that folder's lock (tools.locked): `make reports` characterises, and
     two test workers asking for one corner at once get one run (the second waits,
     then finds the first one's Liberty and fingerprint).

Run: PYTHONPATH=flow python3 -m plankstack.kitchar [kit cell ...]
     (default: the kit cell of every datasheet, plankstack.datasheet.sheets())
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from . import characterise, kit, leakbench, paths, signoff, tools
from . import liberty as L

LEF_DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
LEF_USES = {"SIGNAL": "signal", "POWER": "power", "GROUND": "ground", "CLOCK": "signal"}


def folder(kit_cell):
    return paths.run_dir("kitchar", kit_cell)


def kit_mag(kit_cell):
    mag = kit.hd_dir() / "mag" / f"{kit_cell}.mag"
    if not mag.is_file():
        raise FileNotFoundError(f"kit cell {kit_cell}: no {mag.name} in the kit's mag folder")
    return mag


def kit_lef_path():
    return kit.hd_dir() / "lef" / "sky130_fd_sc_hd.lef"


def kit_liberty_path(libcorner):
    return kit.hd_liberty(libcorner)


def lef_macro(lef_text, macro):
    """The text of MACRO macro ... END macro of a LEF."""
    m = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                  lef_text, re.M | re.S)
    if not m:
        raise KeyError(f"no MACRO {macro} in the kit's LEF")
    return m.group(1)


def lef_pins(macro_text):
    """[(pin, direction, use)] of a LEF MACRO, in its order."""
    out = []
    for m in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", macro_text, re.M | re.S):
        body = m.group(2)
        d = re.search(r"^\s*DIRECTION\s+(\w+)", body, re.M)
        u = re.search(r"^\s*USE\s+(\w+)", body, re.M)
        if not d or not u:
            raise ValueError(f"LEF pin {m.group(1)}: no DIRECTION or USE")
        out.append((m.group(1), LEF_DIRECTIONS[d.group(1).upper()], LEF_USES[u.group(1).upper()]))
    return out


def lef_size(macro_text):
    s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro_text, re.M)
    if not s:
        raise ValueError("LEF MACRO without SIZE")
    return float(s.group(1)), float(s.group(2))


def liberty_cell(kit_cell, libcorner=None):
    """The kit cell's group of the kit's Liberty (default: the headline corner's)."""
    from .datasheet import group_text
    if libcorner is None:
        c = signoff.corners()
        libcorner = c["corners"][c["headline_corner"]]["liberty"]
    body = group_text(kit_liberty_path(libcorner).read_text(), "cell", kit_cell)
    if body is None:
        raise KeyError(f"the kit's {libcorner} Liberty has no cell {kit_cell}")
    return L.parse(body)


def summary(kit_cell):
    """The kit cell's summary in plgen's shape, from the kit's LEF and Liberty."""
    macro = lef_macro(kit_lef_path().read_text(), kit_cell)
    w, h = lef_size(macro)
    cell = liberty_cell(kit_cell)
    functions = {p.name: p.attr("function", None) for p in cell.groups("pin")}
    pins = []
    for name, direction, use in lef_pins(macro):
        pin = {"name": name, "direction": direction, "use": use}
        if direction == "output":
            if not functions.get(name):
                raise ValueError(f"{kit_cell}: output {name} has no function in the kit's Liberty")
            pin["function"] = functions[name]
        pins.append(pin)
    return {"name": kit_cell, "class": "core", "width_um": w, "height_um": h,
            "area_um2": round(w * h, 6), "pins": pins,
            "source": "the kit's LEF (SIZE, PIN DIRECTION and USE) and Liberty (function), "
                      "written by plankstack.kitchar"}


def summary_path(kit_cell):
    return folder(kit_cell) / f"{kit_cell}.cell.yaml"


def write_summary(kit_cell):
    """Write the summary (only when its text changes, atomically, under the kit
    cell's folder lock); returns its path."""
    path = summary_path(kit_cell)
    text = yaml.safe_dump(summary(kit_cell), sort_keys=False, width=1000)
    with tools.locked(folder(kit_cell)):
        if not path.is_file() or path.read_text() != text:
            tools.write_atomic(path, text)
    return path


def extraction(kit_cell):
    """plankstack.extract's Extraction of the kit's .mag (leakbench's run folder)."""
    return leakbench.extraction(kit_cell, kit_mag(kit_cell))


def lib_folder(kit_cell):
    return folder(kit_cell) / "lib"


def run_root(kit_cell):
    return folder(kit_cell) / "run"


def corner_folder(kit_cell, key):
    """The run folder of one corner (characterise_corner's run_root/<cell>/<corner>)."""
    return run_root(kit_cell) / kit_cell / key


def liberty(kit_cell, corners=None, jobs=None):
    """{corner: path of the kit cell's Liberty through this flow}, characterised where
    an input changed since the last run; the corners side by side (jobs at a time,
    default tools.jobs()), each under its run folder's lock."""
    kit.check()
    corners = list(corners or signoff.corners()["liberty_corners"])
    netlist = extraction(kit_cell).pex
    yml = write_summary(kit_cell)
    conv = characterise.operating_window()
    cell = characterise.load_cell(kit_cell, yml, netlist)
    progress = tools.Progress("kitchar", len(corners))

    def one(key):
        with progress.step(f"{kit_cell} {key}"), tools.locked(corner_folder(kit_cell, key)):
            return characterise.characterise_corner(cell, characterise.corner(key, conv), out_dir=lib_folder(kit_cell),
                                                    run_root=run_root(kit_cell), conv=conv)

    with ThreadPoolExecutor(max_workers=max(1, jobs or tools.jobs())) as pool:
        return dict(zip(corners, pool.map(one, corners)))


def main(argv=None):
    kit.check()
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*", help="kit cells (default: the kit cell of every datasheet)")
    args = ap.parse_args(argv)
    if args.cells:
        names = args.cells
    else:
        from . import datasheet
        names = sorted({s.kit_cell for s in datasheet.sheets()})
    for name in names:
        for key, path in liberty(name).items():
            print(f"kitchar {name} {key}: {Path(path).relative_to(paths.ROOT) if Path(path).is_relative_to(paths.ROOT) else path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
