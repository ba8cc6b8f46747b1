"""Datasheet of each core cell beside its nearest kit cell, at every Liberty corner.

The cells are the library's core cells (found in cells/*/) whose stick source names
their nearest sky130_fd_sc_hd cell (`nearest sky130_fd_sc_hd__nand4_4`, written into
the cell summary as nearest_kit_cell), less those whose report another module owns
(REPORT_OWNERS: a latch's and a pulse generator's are plankstack.pair's); each gets
reports/<cell>.md. Nothing here names
a cell: every input pin, arc and input state is read from the cell summary, the
Liberty files and the kit's own files.

Three columns per corner of flow/signoff/corners.yaml (liberty_corners):
  ours       our Liberty cells/<cell>/<cell>__<libcorner>.lib (plankstack.characterise
             on our cell's Magic R+C extraction); leakage from plankstack.leakbench
  flow       the kit cell through this same flow (plankstack.kitchar): the kit's .mag
             extracted the same way (Magic R+C) and characterised by the same
             characteriser at the table points around the operating point (its
             operating window, the same figures the full tables give there);
             leakage from the same leakbench
  kit        the kit's own Liberty sky130_fd_sc_hd__<libcorner>.lib, for reference
             only: another characterisation (ngspice on Magic extractions of hd cells
             ran 0.71 to 1.07 times its delays), and its per-state leakage does not
             track ngspice (shared/notes/kit_liberty.md). A corner for which the kit
             has no Liberty file is said so in the report and its kit figures are n/a.

Rows (the same in every column; the kit cell's pins are ours by name, else by position):
  area                 ours: <cell>.cell.yaml area_um2 (plgen); flow: SIZE in the kit's
                       LEF (the summary kitchar writes); kit: the Liberty's area
  per arc (every input pin to every output it drives, the cell summary's order; an
  input the output is non-unate in, a mux's select, has one arc per sense, named
  <pin>><output>@<side inputs>, e.g. S>Y@!A0&A1; characterise.arcs_of's arcs):
    sense, when        the arc's timing_sense and its Liberty `when` (the side inputs
                       while the pin switches; "any" where the Liberty states none).
                       Each Liberty's group of an arc is the one of its related pin
                       whose `when` (if any) holds at the arc's side inputs; where
                       several such groups remain (the kit's Liberty gives a select's
                       two arcs no `when`), the one whose timing_sense is the arc's
    delay, transition  cell_rise, cell_fall, rise_transition, fall_transition, bilinear
                       on the arc's NLDM tables at ONE operating point: the SDC's input
                       transition and output load (flow/signoff/plankstack.sdc)
    energy             internal energy per output edge as the hd Liberty counts it
                       (kit_liberty.md): the arc's rise_power / fall_power at the same
                       point (supply energy minus C V^2/2 of the load on each edge) plus
                       the input pin's own internal_power for the input edge that causes
                       it, where the Liberty has one; in fJ
  per input pin        its capacitance in the Liberty
  per input state      leakage (every one of the 2^n states), min and max with their
                       state, mean over the states: ours and flow from one ngspice bench
                       (plankstack.leakbench) on each cell's Magic extraction; kit: the
                       Liberty's leakage_power per `when` and its cell_leakage_power
A headline section (the headline corner: area, worst delay over every arc and edge,
mean leakage) comes first; a cell with reports/changes/<cell>.yaml (our own history:
the figures of an earlier committed report and why they moved) gets a "What changed"
section, before against now.

Run: PYTHONPATH=flow python3 -m plankstack.datasheet [cell ...] [--update]
     writes build/reports/<cell>.md for every such cell; --update also writes the
     committed reports/<cell>.md (explicit only). The text holds no date and no path.
"""
import argparse
import math
import re
import sys
import types
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import characterise, kit, kitchar, leakbench, paths, provenance, signoff, tools
from . import liberty as L

COLUMNS = ("ours", "flow", "kit")
NA = "n/a"
ANY = "any"              # the `when` of an arc that holds in every state
TIME_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_KEYS = ("rise_energy", "fall_energy")
# kind of each row by its base key (the key without [...]); the kind picks the tolerance
KIND = {"area": "area", "sense": "text", "when": "text", "cell_rise": "time", "cell_fall": "time",
        "rise_transition": "time", "fall_transition": "time", "rise_energy": "energy",
        "fall_energy": "energy", "input_capacitance": "capacitance", "leakage": "leakage",
        "leakage_min": "leakage", "leakage_max": "leakage", "leakage_mean": "leakage",
        "worst_delay": "time"}
UNIT = {"area": "um2", "time": "ns", "energy": "fJ", "capacitance": "pF", "leakage": "nW", "text": "-"}
NOTED = ("leakage_min", "leakage_max", "worst_delay")   # figures printed with a note (state, arc)
HEADLINE = "headline"
CHANGES_DIR = paths.ROOT / "reports" / "changes"


def base(key):
    return key.split("[", 1)[0]


def kind_of(key):
    return KIND[base(key)]


def arc_name(related, output, side=None):
    """The report's name of an arc: A>Y, or where the pin has several arcs to the output
    (side: its side inputs, ((pin, 0|1), ...)) S>Y@!A0&A1."""
    name = f"{related}>{output}"
    if side is not None:
        name += "@" + side_text(side)
    return name


def side_text(side):
    """((pin, 0|1), ...) as a Liberty `when`: A0&!A1."""
    return "&".join(p if b else f"!{p}" for p, b in side) or ANY


@dataclass(frozen=True)
class SheetArc:
    """One arc of a datasheet: related -> output with the side inputs at side
    (((pin, 0|1), ...), our pin names) and the function's sense there; several: the pin
    has more than one arc to the output (a non-unate input, one arc per sense)."""
    related: str
    output: str
    side: tuple
    sense: str
    several: bool = False

    @property
    def name(self):
        return arc_name(self.related, self.output, self.side if self.several else None)

    @property
    def label(self):
        text = f"{self.related} to {self.output}"
        return text + (f" at {side_text(self.side)}" if self.several else "")


def rows(sh):
    """[(key, label)] of a corner's table, in order."""
    out = [("area", "area")]
    for arc in sh.arcs:
        n, t, y = arc.name, arc.label, arc.output
        out += [(f"sense[{n}]", f"{t}: timing sense"),
                (f"when[{n}]", f"{t}: side inputs (the arc's Liberty when)"),
                (f"cell_rise[{n}]", f"{t}: delay, {y} rising"),
                (f"cell_fall[{n}]", f"{t}: delay, {y} falling"),
                (f"rise_transition[{n}]", f"{t}: transition of {y} rising, 20-80 %"),
                (f"fall_transition[{n}]", f"{t}: transition of {y} falling, 20-80 %"),
                (f"rise_energy[{n}]", f"{t}: internal energy per {y} rising edge"),
                (f"fall_energy[{n}]", f"{t}: internal energy per {y} falling edge")]
    out += [(f"input_capacitance[{a}]", f"input capacitance of {a}") for a in sh.inputs]
    out += [(f"leakage[{label}]", f"leakage, {label}") for label in sh.states]
    out += [("leakage_min", "leakage, min over the states"), ("leakage_max", "leakage, max over the states"),
            ("leakage_mean", "leakage, mean over the states")]
    return out


HEADLINE_ROWS = (("area", "area"), ("worst_delay", "worst delay over every arc and edge"),
                 ("leakage_mean", "leakage, mean over the states"))


# ------------------------------------------------------------------ Liberty
def group_text(text, kind, name):
    """The text of the first group `kind (name) { ... }` (name quoted or not), so
    that only that group of a large Liberty (the kit's hold 400+ cells) is parsed."""
    m = re.search(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not m:
        return None
    depth, i = 0, m.end() - 1
    while i < len(text):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return text[m.start():i + 1]
        i += 1
    raise ValueError(f"unterminated {kind} ({name}) group")


def _header_units(head):
    """Units of a Liberty header (the text before its first cell) by the spec's keys."""
    units = {}
    for key, attr in (("time", "time_unit"), ("voltage", "voltage_unit"), ("current", "current_unit"),
                      ("leakage_power", "leakage_power_unit")):
        m = re.search(rf'\b{attr}\s*:\s*"?([^";]+)"?\s*;', head)
        units[key] = m.group(1).strip() if m else None
    m = re.search(r'\bcapacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', head)
    units["capacitance"] = f"{float(m.group(1)):g}{m.group(2)}" if m else None
    return units


def _head_number(head, pattern):
    m = re.search(pattern, head)
    return float(m.group(1)) if m else math.nan


@dataclass
class LibertyCell:
    """One cell of a Liberty file (a plankstack.liberty Group) with the header facts
    the datasheet needs: its templates, operating voltage and temperature."""
    file_name: str
    cell: L.Group
    templates: dict
    voltage: float
    temperature: float

    def pin(self, name):
        return self.cell.group("pin", name)

    def at(self, table_group, input_transition, output_load):
        """A table's value at (input transition, output load): bilinear, by
        plankstack.liberty, on whichever axis order its template states."""
        tab = L.Table.of(table_group, self.templates)
        tmpl = self.templates.get(L.unquote(table_group.args[0])) if table_group.args else None
        var_1 = tmpl.attr("variable_1", "input_net_transition") if tmpl is not None else "input_net_transition"
        if len(tab.index_2) < 2:
            raise ValueError(f"{self.file_name}: {table_group.kind} is not a 2-D table")
        if var_1.endswith("capacitance"):
            return tab.at(output_load, input_transition)
        return tab.at(input_transition, output_load)


def read_liberty(path, cell):
    """Read one cell of a Liberty file, checking its units against corners.yaml."""
    path = Path(path)
    text = path.read_text()
    body = group_text(text, "cell", cell)
    if body is None:
        raise KeyError(f"{path.name}: no cell {cell}")
    m = re.search(r"\bcell\s*\(", text)
    head = text[:m.start()]
    units = _header_units(head)
    want = characterise.conventions()["liberty"]["units"]
    for key, value in want.items():
        if (units.get(key) or "").replace(" ", "").lower() != str(value).replace(" ", "").lower():
            raise ValueError(f"{path.name}: {key} unit {units.get(key)!r}, corners.yaml says {value!r}")
    templates = {}
    for t in re.finditer(r'\b(lu_table_template|power_lut_template)\s*\(\s*"?([\w.]+)"?\s*\)\s*\{', head):
        templates[t.group(2)] = L.parse(group_text(head, t.group(1), t.group(2)))
    oc = re.search(r"\boperating_conditions\s*\([^)]*\)\s*\{([^}]*)\}", head)
    voltage = _head_number(oc.group(1), r"\bvoltage\s*:\s*([0-9.eE+-]+)") if oc else math.nan
    temperature = _head_number(oc.group(1), r"\btemperature\s*:\s*([0-9.eE+-]+)") if oc else math.nan
    if math.isnan(voltage):
        voltage = _head_number(head, r"\bnom_voltage\s*:\s*([0-9.eE+-]+)")
    if math.isnan(temperature):
        temperature = _head_number(head, r"\bnom_temperature\s*:\s*([0-9.eE+-]+)")
    return LibertyCell(path.name, L.parse(body), templates, voltage, temperature)


def when_bits(when, inputs):
    """Liberty `when` ('A', '!A', 'A&!B', '!A !B') to {pin: 0|1}."""
    bits = {}
    for term in re.split(r"[&*\s]+", when.replace("(", " ").replace(")", " ").strip()):
        if not term:
            continue
        pin = term.lstrip("!")
        if pin not in inputs:
            raise ValueError(f"`when` {when!r} names {pin}, not an input of {inputs}")
        bits[pin] = 0 if term.startswith("!") else 1
    return bits


def when_to_state(when, inputs):
    """A leakage `when` (setting every input) to the leakbench state label."""
    bits = when_bits(when, inputs)
    if sorted(bits) != sorted(inputs):
        raise ValueError(f"leakage `when` {when!r} does not set exactly the inputs {inputs}")
    return leakbench.state_label(tuple((p, bits[p]) for p in inputs))


def rename_when(when, pin_map):
    """A `when` text with its pin names mapped (kit pin -> our pin)."""
    return re.sub(r"[A-Za-z_]\w*", lambda m: pin_map.get(m.group(0), m.group(0)), when)


# ------------------------------------------------------------------ the sheet
@dataclass(frozen=True)
class Sheet:
    """One datasheet: our cell, its arcs and states, and the kit cell beside it with
    its pins paired to ours (by name where the kit cell has the name, else by position)."""
    cell: str
    inputs: tuple       # input pins, the cell summary's order
    outputs: tuple      # ((output pin, function), ...)
    arcs: tuple         # (SheetArc, ...): every input each output depends on, one per sense
    kit_cell: str
    kit_inputs: tuple
    kit_outputs: tuple
    pin_map: tuple      # ((our pin, kit pin), ...), inputs then outputs

    @property
    def states(self):
        """Leakbench labels of every input state, counting order."""
        return [leakbench.state_label(s) for s in leakbench.states(self.inputs)]

    def kit_pin(self, pin):
        return dict(self.pin_map)[pin]

    def our_pin(self, kit_pin):
        return {k: o for o, k in self.pin_map}[kit_pin]

    def function(self, output):
        return dict(self.outputs)[output]


def depends(function, inputs, pin):
    """Does the function's value change with pin for some state of the other inputs?"""
    others = [p for p in inputs if p != pin]
    return any(characterise.evaluate(function, {**bits, pin: 0}) != characterise.evaluate(function, {**bits, pin: 1})
               for bits in characterise.input_states(others))


def kit_pins(kit_cell):
    """(input pins, output pins) of a kit cell, from the kit's Liberty at the headline
    corner (pin groups with their direction)."""
    cell = kitchar.liberty_cell(kit_cell)
    ins = tuple(p.name for p in cell.groups("pin") if p.attr("direction") == "input")
    outs = tuple(p.name for p in cell.groups("pin") if p.attr("direction") == "output")
    return ins, outs


def _pair(ours, theirs, what, cell, kit_cell):
    if len(ours) != len(theirs):
        raise ValueError(f"{cell} has {len(ours)} {what} pins, {kit_cell} {len(theirs)}: no pairing")
    out = [(p, p if p in theirs else None) for p in ours]
    free = [k for k in theirs if k not in ours]
    out = [(p, k if k else free.pop(0)) for p, k in out]
    return out


def sheet(cell):
    s = tools.cell_summary(cell)
    kit_cell = s.get("nearest_kit_cell")
    if not kit_cell:
        raise KeyError(f"{cell}: its stick source names no nearest kit cell (`nearest ...`)")
    ins = tuple(p["name"] for p in s["pins"] if p["direction"] == "input")
    outs = tuple((p["name"], p.get("function", "")) for p in s["pins"] if p["direction"] == "output")
    if not ins or not outs:
        raise ValueError(f"{cell}: a datasheet needs an input and an output pin")
    found = characterise.arcs_of(types.SimpleNamespace(inputs=list(ins), outputs=dict(outs)))
    count = {}
    for a in found:
        count[(a.related, a.output)] = count.get((a.related, a.output), 0) + 1
    arcs = tuple(SheetArc(a.related, a.output, tuple(a.side.items()), a.sense, count[(a.related, a.output)] > 1)
                 for a in found)
    if not arcs:
        raise ValueError(f"{cell}: no output depends on an input")
    k_ins, k_outs = kit_pins(kit_cell)
    if not k_ins or not k_outs:
        raise ValueError(f"{kit_cell}: no input or output pin in the kit's Liberty")
    pin_map = tuple(_pair(ins, k_ins, "input", cell, kit_cell) + _pair([y for y, _ in outs], k_outs, "output",
                                                                        cell, kit_cell))
    return Sheet(cell, ins, outs, arcs, kit_cell, k_ins, k_outs, pin_map)


# Reports another module writes, by the kind of the cell's output (its stick source's
# `pin NAME output latch ...` or `pin NAME output pulse ...`, which plgen's summary marks
# as latch / pulse): a latch is reported with the pulse generator that drives it, and
# the pulse generator with the latches it drives (its share of each bit: its pulse at
# the farthest latch, its clock energy, its leakage per state, its area), as the
# pulsed-latch pair beside the kit's latch and flip-flop, by plankstack.pair (the
# request: pl_plat_2 with pl_pgen_1's share beside dlxtp_1 and dfxtp_1); this module
# writes no report of such a cell, whatever its `nearest` line says.
REPORT_OWNERS = {"latch": "plankstack.pair", "pulse": "plankstack.pair"}
_OUTPUT_KIND = re.compile(r"^pin\s+\S+\s+output\s+(latch|pulse)\b", re.M)


def output_kind(cell):
    """latch, pulse or None (a Boolean function) of the cell's outputs, read from its
    stick source (known before anything is built)."""
    m = _OUTPUT_KIND.search((paths.cell_src(cell) / f"{cell}.stk").read_text())
    return m.group(1) if m else None


def report_owner(cell):
    """The module that writes the cell's report, if not this one (REPORT_OWNERS)."""
    return REPORT_OWNERS.get(output_kind(cell))


def datasheet_cells():
    """The core cells this module writes a report of: those whose stick source names
    their nearest kit cell and whose report no other module owns (report_owner)."""
    return [c for c in tools.core_cells() if tools.stick_line(c, "nearest") and report_owner(c) is None]


def sheets():
    """A Sheet for every cell of datasheet_cells()."""
    return [sheet(c) for c in datasheet_cells()]


# ------------------------------------------------------------------ figures
operating_point = characterise.sdc_point


def when_holds(when, side):
    """Whether a Liberty `when` (None: none) holds at side ({pin: 0|1}); a `when` that
    names a pin side does not set stops it (a Liberty of another cell, or garbled)."""
    if not when:
        return True
    try:
        return bool(characterise.evaluate(when, side))
    except KeyError as e:
        raise ValueError(f"when {when!r} names {e.args[0]}, which {sorted(side)} does not set") from None


def arc_groups(out_pin, kind, related, side, sense=None):
    """The groups of kind (timing, internal_power) of an output pin for the arc from
    related whose `when` holds at side ({pin: 0|1}, the Liberty's pin names); where
    several hold and sense is given, those whose timing_sense is it (a Liberty that
    tells a non-unate pin's arcs apart by sense only, as the kit's does)."""
    groups = [g for g in out_pin.groups(kind)
              if g.attr("related_pin", None) == related and when_holds(g.attr("when", None), side)]
    if len(groups) > 1 and sense is not None:
        groups = [g for g in groups if g.attr("timing_sense", None) == sense]
    return groups


def arc_figures(lib, slew, load, related, output, side=None, sense=None):
    """{cell_rise, cell_fall, rise_transition, fall_transition, rise_energy, fall_energy,
    sense, when} of one arc of a Liberty cell at (slew ns, load pF); energies in fJ. The
    arc's groups: arc_groups at the side inputs side ({pin: 0|1}, the Liberty's pin
    names) and the function's sense there."""
    side = side or {}
    out_pin = lib.pin(output)
    timing = arc_groups(out_pin, "timing", related, side, sense)
    where = f"{related} -> {output} at {side_text(tuple(side.items()))}"
    if len(timing) != 1:
        raise KeyError(f"{lib.file_name}: {len(timing)} timing groups {where}")
    timing = timing[0]
    fig = {key: lib.at(timing.group(key), slew, load) for key in TIME_KEYS}
    power = arc_groups(out_pin, "internal_power", related, side)
    if len(power) != 1:
        raise KeyError(f"{lib.file_name}: {len(power)} internal_power groups {where}")
    energy = {edge: lib.at(power[0].group(f"{edge}_power"), slew, load) for edge in ("rise", "fall")}
    # An input pin's own internal_power was taken out of the output arc
    # (kit_liberty.md); add back the input edge that causes each output edge.
    sense = timing.attr("timing_sense", None)
    if sense not in ("negative_unate", "positive_unate"):
        raise ValueError(f"{lib.file_name}: arc {related} -> {output} has timing_sense {sense}")
    cause = {"rise": "fall", "fall": "rise"} if sense == "negative_unate" else {"rise": "rise", "fall": "fall"}
    for g in lib.pin(related).groups("internal_power"):
        for out_edge in ("rise", "fall"):
            tabs = g.groups(f"{cause[out_edge]}_power")
            if tabs:
                energy[out_edge] += _input_energy(tabs[0], lib, slew)
    fig["rise_energy"] = energy["rise"] * 1e3      # pJ (pF x V^2) -> fJ
    fig["fall_energy"] = energy["fall"] * 1e3
    fig["sense"] = sense
    fig["when"] = timing.attr("when", None) or ANY
    return fig


def _input_energy(group, lib, slew):
    """An input pin's internal energy (1-D over input transition) at slew."""
    values = [float(v) for a in group.complex("values").args for v in L.unquote(a).replace(",", " ").split()]
    try:
        index = [float(v) for v in L.unquote(group.complex("index_1").args[0]).replace(",", " ").split()]
    except KeyError:
        tmpl = lib.templates[L.unquote(group.args[0])]
        index = [float(v) for v in L.unquote(tmpl.complex("index_1").args[0]).replace(",", " ").split()]
    if len(values) != len(index):
        raise ValueError(f"{lib.file_name}: input internal_power with {len(values)} values, {len(index)} index")
    k = min(max(sum(1 for p in index[1:-1] if slew > p), 0), len(index) - 2)
    u = (slew - index[k]) / (index[k + 1] - index[k])
    return (1 - u) * values[k] + u * values[k + 1]


def liberty_figures(lib, slew, load, sh, kit_side=False):
    """The datasheet's Liberty figures of a cell (ours, or with kit_side the kit cell's
    through the sheet's pin pairing), keyed by the report's keys in OUR pin names."""
    pin = sh.kit_pin if kit_side else (lambda p: p)
    fig = {}
    for x in sh.arcs:
        arc = x.name
        f = arc_figures(lib, slew, load, pin(x.related), pin(x.output), {pin(p): b for p, b in x.side}, x.sense)
        if kit_side and f["when"] != ANY:
            f["when"] = rename_when(f["when"], {k: o for o, k in sh.pin_map})
        for key, value in f.items():
            fig[f"{key}[{arc}]"] = value
    for a in sh.inputs:
        fig[f"input_capacitance[{a}]"] = lib.pin(pin(a)).number("capacitance")
    fig["area"] = float(lib.cell.attr("area", "nan"))
    return fig


def liberty_leakage(lib, sh, kit_side=False):
    """{state label in our pin names: nW} of a Liberty's leakage_power groups."""
    inputs = sh.kit_inputs if kit_side else sh.inputs
    out = {}
    for g in lib.cell.groups("leakage_power"):
        if not g.attr("when", None):
            continue
        bits = when_bits(g.attr("when"), list(inputs))
        if sorted(bits) != sorted(inputs):
            raise ValueError(f"{lib.file_name}: leakage `when` {g.attr('when')!r} does not set every input")
        if kit_side:
            bits = {sh.our_pin(k): v for k, v in bits.items()}
        out[leakbench.state_label(tuple((p, bits[p]) for p in sh.inputs))] = g.number("value")
    return out


def kit_states(per_state, sh):
    """A kit cell's leakbench result (labels in its pin names) in our pin names."""
    out = {}
    for label, nw in per_state.items():
        bits = dict(t.split("=") for t in label.split())
        out[leakbench.state_label(tuple((p, int(bits[sh.kit_pin(p)])) for p in sh.inputs))] = nw
    return out


def leak_figures(per_state, states):
    """Per-state, min, max (with their states) and mean rows of a {label: nW}."""
    if sorted(per_state) != sorted(states):
        raise ValueError(f"leakage of {len(per_state)} states, the cell has {len(states)}")
    fig = {f"leakage[{label}]": per_state[label] for label in states}
    (lo_label, lo), (hi_label, hi) = leakbench.extremes(per_state)
    fig.update({"leakage_min": lo, "leakage_min#": lo_label, "leakage_max": hi, "leakage_max#": hi_label,
                "leakage_mean": sum(per_state.values()) / len(per_state)})
    return fig


def worst_delay(fig, sh):
    """(delay ns, 'A>Y rise') of the largest cell_rise / cell_fall of a column."""
    cands = [(fig[f"cell_{e}[{x.name}]"], f"{x.name} {e}")
             for x in sh.arcs for e in ("rise", "fall") if fig.get(f"cell_{e}[{x.name}]") is not None]
    return max(cands) if cands else (None, None)


def our_liberty_path(cell, libcorner, folder=None):
    folder = Path(folder) if folder else paths.CELLS / cell
    return folder / f"{cell}__{libcorner}.lib"


kit_liberty_path = kitchar.kit_liberty_path
kit_lef_path = kitchar.kit_lef_path


def our_area(cell):
    return float(tools.cell_summary(cell)["area_um2"])


def lef_size(lef_text, macro):
    """(width, height) um of a MACRO's SIZE in LEF text."""
    return kitchar.lef_size(kitchar.lef_macro(lef_text, macro))


def check_corner(lib, corner):
    """A Liberty's operating point must be the corner's supply and temperature."""
    s = characterise.conventions()["corners"][corner]
    if not math.isnan(lib.voltage) and abs(lib.voltage - float(s["vdd"])) > 1e-6:
        raise ValueError(f"{lib.file_name}: voltage {lib.voltage} V, corner {corner} is {s['vdd']} V")
    if not math.isnan(lib.temperature) and abs(lib.temperature - float(s["temp_c"])) > 1e-6:
        raise ValueError(f"{lib.file_name}: temperature {lib.temperature} C, corner {corner} is {s['temp_c']} C")


def bench_cells(sheets_):
    """Our cells and their kit cells as leakbench sees them (extracted in its run folder),
    each once."""
    out, seen = [], set()
    for s in sheets_:
        for name, make in ((s.cell, lambda s=s: leakbench.our_cell(s.cell)),
                           (s.kit_cell, lambda s=s: leakbench.kit_cell(s.kit_cell, s.kit_inputs))):
            if name not in seen:
                seen.add(name)
                out.append(make())
    return out


def leakage_corners():
    c = characterise.conventions()
    return [k for k in c["liberty_corners"] if k in c["leakage_corners"]]


def flow_liberties(sheets_):
    """{kit cell: {corner: Liberty through this flow}} for the sheets' kit cells, side by
    side (plankstack.tools' session slots keep the ngspice sessions to the jobs)."""
    from concurrent.futures import ThreadPoolExecutor
    kits = sorted({s.kit_cell for s in sheets_})
    with ThreadPoolExecutor(max_workers=max(1, len(kits))) as pool:
        return dict(zip(kits, pool.map(kitchar.liberty, kits)))


def changes_path(cell):
    return CHANGES_DIR / f"{cell}.yaml"


def read_changes(cell):
    """reports/changes/<cell>.yaml (our own history: what an earlier committed report
    said and why the figures moved), or None."""
    path = changes_path(cell)
    if not path.is_file():
        return None
    c = yaml.safe_load(path.read_text())
    for need in ("title", "text", "before"):
        if need not in c:
            raise ValueError(f"{path.name}: no {need}")
    return c


UPDATE = "make update-reports"


def report_inputs(sh):
    """The files a cell's report's figures are made from (its run line's digest,
    plankstack.provenance): the cell's stick source, LEF and committed Liberty, its
    history, the rule table, the sign-off conventions and spec, and the kit cell's
    layout, LEF and Liberty."""
    c = characterise.conventions()
    cell_dir = paths.CELLS / sh.cell
    files = [cell_dir / f"{sh.cell}.stk", cell_dir / f"{sh.cell}.lef"]
    files += [our_liberty_path(sh.cell, c["corners"][k]["liberty"]) for k in c["liberty_corners"]]
    files += [kit_liberty_path(c["corners"][k]["liberty"]) for k in c["liberty_corners"]]
    files += [kitchar.kit_mag(sh.kit_cell), kitchar.kit_lef_path(), paths.RULES, paths.SPEC]
    files += sorted(paths.SIGNOFF.glob("*.yaml"))
    if changes_path(sh.cell).is_file():
        files.append(changes_path(sh.cell))
    return files


def build(sh, our_lib_folder=None, leakage=None, flow_libs=None):
    """Every figure of sheet sh: {"sheet", "operating_point": (slew, load), "corners":
    {corner: {"settings", "files": {column: text}, "ours"|"flow"|"kit": {key: value,
    key#: note}}}, "changes": reports/changes/<cell>.yaml or None}. our_lib_folder:
    where our Liberty files are (default: the committed cells/<cell>/); leakage: a
    leakbench.run() result holding both cells, run here if None; flow_libs: {corner:
    the kit cell's Liberty through this flow}, from plankstack.kitchar if None."""
    kit.check()
    c = characterise.conventions()
    slew, load = operating_point()
    if leakage is None:
        leakage = leakbench.run(bench_cells([sh]), leakage_corners())
    if flow_libs is None:
        flow_libs = kitchar.liberty(sh.kit_cell)
    data = {"sheet": sh, "operating_point": (slew, load), "corners": {}, "changes": read_changes(sh.cell)}
    area_ours = our_area(sh.cell)
    area_flow = kitchar.summary(sh.kit_cell)["area_um2"]
    for corner in c["liberty_corners"]:
        libcorner = c["corners"][corner]["liberty"]
        ours_path = our_liberty_path(sh.cell, libcorner, our_lib_folder)
        if not ours_path.is_file():
            raise FileNotFoundError(f"{ours_path.name} missing: characterise {sh.cell} first "
                                    f"(make lib, make update-lib)")
        lib = read_liberty(ours_path, sh.cell)
        check_corner(lib, corner)
        ours = liberty_figures(lib, slew, load, sh)
        ours["area"] = area_ours
        flib = read_liberty(flow_libs[corner], sh.kit_cell)
        check_corner(flib, corner)
        flow = liberty_figures(flib, slew, load, sh, kit_side=True)
        flow["area"] = area_flow
        files = {"ours": ours_path.name, "flow": Path(flow_libs[corner]).name, "kit": None}
        kit_path = kit_liberty_path(libcorner)
        if not kit_path.is_file():
            raise FileNotFoundError(f"{kit_path}: the kit's Liberty at {libcorner} is missing (the kit column)")
        klib = read_liberty(kit_path, sh.kit_cell)
        check_corner(klib, corner)
        kitf = liberty_figures(klib, slew, load, sh, kit_side=True)
        kitf.update(leak_figures(liberty_leakage(klib, sh, kit_side=True), sh.states))
        kitf["leakage_mean"] = klib.cell.number("cell_leakage_power")
        files["kit"] = kit_path.name
        if corner in leakage:
            ours.update(leak_figures(leakage[corner][sh.cell], sh.states))
            flow.update(leak_figures(kit_states(leakage[corner][sh.kit_cell], sh), sh.states))
        data["corners"][corner] = {"settings": c["corners"][corner], "files": files,
                                   "ours": ours, "flow": flow, "kit": kitf}
    return data


# ------------------------------------------------------------------ report text
def fmt(key, fig):
    v = fig.get(key)
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return NA
    if isinstance(v, str):
        return v
    text = f"{v:.4f}" if key == "area" else f"{v:.4g}"
    if f"{key}#" in fig:
        text += f" ({fig[key + '#']})"
    return text


def _change(kind, before, after):
    """'-0.28 ps (-0.34 %)': the change in a readable unit and in per cent."""
    diff = after - before
    text = {"time": f"{diff * 1e3:+.2f} ps", "capacitance": f"{diff * 1e3:+.4f} fF"}.get(kind, f"{diff:+.4g}")
    return text + (f" ({100 * diff / before:+.2f} %)" if before else "")


def headline_figures(entry, sh):
    """{column: {area, worst_delay (+ note), leakage_mean}} of one corner's figures."""
    out = {}
    for col in COLUMNS:
        fig = entry[col]
        d, note = worst_delay(fig, sh)
        h = {"area": fig.get("area"), "worst_delay": d, "leakage_mean": fig.get("leakage_mean")}
        if note:
            h["worst_delay#"] = note
        out[col] = h
    return out


def change_rows(changes, data):
    """[(corner, key, before, after)] of a changes file against the report's figures:
    each figure the file records, then the worst delay of each arc (the larger of
    cell_rise and cell_fall, before and after)."""
    sh = data["sheet"]
    out = []
    for corner, before in changes["before"].items():
        if corner not in data["corners"]:
            raise ValueError(f"{changes_path(sh.cell).name}: corner {corner} is not a Liberty corner")
        now = data["corners"][corner]["ours"]
        for key, value in before.items():
            if key not in now:
                raise ValueError(f"{changes_path(sh.cell).name}: {key} is not a figure of the report")
            out.append((corner, key, float(value), now[key]))
        for x in sh.arcs:
            arc = x.name
            keys = [f"cell_rise[{arc}]", f"cell_fall[{arc}]"]
            if all(k in before for k in keys):
                out.append((corner, f"worst_delay[{arc}]", max(float(before[k]) for k in keys),
                            max(now[k] for k in keys)))
    return out


def render(data):
    sh = data["sheet"]
    slew, load = data["operating_point"]
    c = characterise.conventions()
    lib_units = c["liberty"]
    pairing = ", ".join(f"{o} = {k}" for o, k in sh.pin_map if o != k)
    (i0, i1), _, cj = characterise.pincap_points()
    cap_slews = (lib_units["index_input_transition_ns"][i0], lib_units["index_input_transition_ns"][i1])
    cap_load = lib_units["index_output_load_pf"][cj]
    arcs = ", ".join(x.label for x in sh.arcs)
    functions = "; ".join(f"{y} = {fn}" for y, fn in sh.outputs)
    lines = [
        f"# {sh.cell} beside {sh.kit_cell}",
        "",
        "Generated by `make reports` (`python3 -m plankstack.datasheet`); `make update-reports` "
        "refreshes this committed copy.",
        "",
        provenance.run_line(UPDATE, report_inputs(sh), "the cell's stick source, LEF and Liberty, the kit "
                            "cell's layout, LEF and Liberty, the rule table, the sign-off conventions and spec"
                            + (", the cell's history" if changes_path(sh.cell).is_file() else "")),
        "",
        f"Function {functions}. Arcs: {arcs}. Input states: {len(sh.states)}."
        + (f" The kit cell's pins paired with ours: {pairing}." if pairing else ""),
        "",
        "Columns:",
        "",
        f"- **{sh.cell}**: this library. Liberty from plankstack.characterise on the cell's Magic R+C "
        "extraction; leakage from plankstack.leakbench.",
        f"- **{sh.kit_cell} through this flow**: the kit's own layout (.mag) extracted the same way (Magic "
        "R+C) and characterised by the same characteriser (plankstack.kitchar); leakage from the same "
        "bench.",
        f"- **{sh.kit_cell}, kit Liberty**: the kit's own Liberty, for reference only: it comes from "
        "another characterisation (shared/notes/kit_liberty.md: ngspice on Magic extractions of hd cells ran "
        "0.71 to 1.07 times its delays, and its per-state leakage does not track ngspice), so the cell through "
        "this flow is the one to compare with.",
        "",
        "How each figure is taken:",
        "",
        f"- Operating point of delay, transition and energy: input transition {slew:.3f} ns and output "
        f"load {load:.4f} pF (the SDC's set_input_transition and set_load), bilinear interpolation on each "
        "Liberty's NLDM tables.",
        "- Arcs: every input to the output; an input the output follows in one state and inverts in "
        "another (a mux's select) has one arc per sense, named by its side inputs (S>Y@!A0&A1). The side "
        "inputs while an input switches are the arc's `when` in that Liberty (\"any\": the Liberty "
        "states none, the arc holds in any state); a Liberty's group of an arc is the one whose `when` "
        "holds at the arc's side inputs, and where several do, the one of the arc's sense.",
        f"- Delay from {lib_units['delay_threshold_pct']} % of the input to {lib_units['delay_threshold_pct']} % "
        f"of the output; transition {lib_units['slew_lower_pct']}-{lib_units['slew_upper_pct']} % "
        f"(slew derate {lib_units['slew_derate_from_library']}).",
        "- Internal energy in fJ per output edge, counted as the hd Liberty counts it: supply energy minus "
        "C V^2/2 of the load on each edge (so a falling edge can be negative), i.e. the arc's "
        "rise_power/fall_power (pJ in the Liberty) plus the input pin's own internal_power where there is one.",
        "- Input capacitance: the pin's `capacitance` in each Liberty (pF; the characteriser takes the "
        f"charge over the input ramp at {cap_slews[0]:g} and {cap_slews[1]:g} ns, {cap_load:g} pF, "
        f"interpolated at the SDC's input transition, {slew:g} ns; the hd Liberty does not say where).",
        f"- Leakage: VDD x the current the cell returns through VGND and VNB in each input state, in nW (the "
        "static power its supply and input drivers deliver), ngspice at the corner's model, supply and "
        f"temperature, gmin {leakbench.GMIN_S:g} S, both cells through the same bench (plankstack.leakbench) "
        "on their Magic extractions; every state, then min and max with their state and the plain mean. The "
        "kit Liberty column shows its leakage_power per state and its cell_leakage_power as the mean.",
        "- Area: ours from the generator's cell summary, the kit cell's from the SIZE in the kit's LEF, the "
        "kit Liberty's from its `area` (um2).",
    ]
    head = c["headline_corner"]
    if head in data["corners"]:
        h = headline_figures(data["corners"][head], sh)
        lines += ["", f"## {HEADLINE}: {head}, the headline corner", "",
                  _header(sh, data["corners"][head]), _rule()]
        for key, label in HEADLINE_ROWS:
            lines.append(_row(label, key, UNIT[kind_of(key)], [fmt(key, h[col]) for col in COLUMNS]))
    if data["changes"]:
        lines += render_changes(data)
    for corner, entry in data["corners"].items():
        s = entry["settings"]
        lines += ["", f"## {corner}: {s['liberty']} (models {s['process']}, {float(s['vdd']):.2f} V, "
                      f"{s['temp_c']} C)", ""]
        if entry["files"]["kit"] is None:
            lines += [f"The kit has no Liberty file for {s['liberty']}: its Liberty figures are n/a here.", ""]
        lines += [_header(sh, entry), _rule()]
        for key, label in rows(sh):
            lines.append(_row(label, key, UNIT[kind_of(key)], [fmt(key, entry[col]) for col in COLUMNS]))
    return "\n".join(lines) + "\n"


def _header(sh, entry):
    f = entry["files"]
    return (f"| figure | key | unit | {sh.cell}: Liberty {f['ours']}, leakbench "
            f"| {sh.kit_cell} through this flow: Liberty {f['flow']}, leakbench "
            f"| {sh.kit_cell}, kit Liberty {f['kit'] or 'none'} (reference) |")


def _rule():
    return "|---|---|---|---:|---:|---:|"


def _row(label, key, unit, values):
    return f"| {label} | `{key}` | {unit} | " + " | ".join(values) + " |"


def render_changes(data):
    ch = data["changes"]
    sh = data["sheet"]
    labels = dict(rows(sh))
    labels.update({f"worst_delay[{x.name}]": f"{x.label}: worst delay (the larger of rise and fall)"
                   for x in sh.arcs})
    lines = ["", f"## What changed: {ch['title']}", "", " ".join(str(ch["text"]).split()), "",
             "| corner | figure | key | unit | before | now | change |", "|---|---|---|---|---:|---:|---:|"]
    for corner, key, before, after in change_rows(ch, data):
        unit = UNIT[kind_of(key)]
        change = _change(kind_of(key), before, after)
        lines.append(f"| {corner} | {labels[key]} | `{key}` | {unit} | {before:.4g} | {after:.4g} | {change} |")
    return lines


_ROW = re.compile(r"^\|\s*(?P<label>[^|]*)\|\s*`(?P<key>[^`]+)`\s*\|\s*(?P<unit>[^|]*)\|"
                  r"(?P<values>(?:[^|]*\|){3})\s*$")
_CHANGE = re.compile(r"^\|\s*(?P<corner>\w+)\s*\|[^|]*\|\s*`(?P<key>[^`]+)`\s*\|\s*(?P<unit>[^|]*)\|"
                     r"\s*(?P<before>[^|]*)\|\s*(?P<after>[^|]*)\|\s*(?P<change>[^|]*)\|\s*$")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"^\s*(?P<v>{_NUMBER})\s*(?:\((?P<note>[^)]*)\))?\s*$")


def parse_value(text):
    """'0.0123 (A=0)' -> (0.0123, 'A=0'); 'negative_unate' -> ('negative_unate', None);
    'n/a' -> (None, None)."""
    text = text.strip()
    if text == NA:
        return None, None
    m = _VALUE.match(text)
    if m:
        return float(m.group("v")), m.group("note")
    if not text or "|" in text:
        raise ValueError(f"not a datasheet figure: {text!r}")
    return text, None


def parse_report(text):
    """{section: {key: {"unit": u, "ours"|"flow"|"kit": (value, note)}}} of the tables of
    the corner sections and the headline section ("## <name>: ..."); other sections (the
    changes) are not read here."""
    out, section = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            m = re.match(r"^##\s+(\w+):", line)
            section = m.group(1) if m and m.group(1) != "What" else None
            if section:
                out[section] = {}
            continue
        m = _ROW.match(line)
        if m and section:
            values = [v for v in m.group("values").split("|")[:3]]
            row = {"unit": m.group("unit").strip()}
            row.update({col: parse_value(v) for col, v in zip(COLUMNS, values)})
            out[section][m.group("key")] = row
    return out


def parse_changes(text):
    """{corner: {key: {"unit", "before", "after", "change"}}} of the What changed table."""
    out, inside = {}, False
    for line in text.splitlines():
        if line.startswith("## "):
            inside = line.startswith("## What changed")
            continue
        m = _CHANGE.match(line) if inside else None
        if m and m.group("corner") != "corner":
            out.setdefault(m.group("corner"), {})[m.group("key")] = {
                "unit": m.group("unit").strip(), "before": float(m.group("before")),
                "after": float(m.group("after")), "change": m.group("change").strip()}
    return out


def liberty_tolerance():
    """The spec's committed-vs-regenerated Liberty tolerance, from corners.yaml."""
    return characterise.conventions()["tolerances"]["committed_vs_regenerated_liberty"]


def within(kind, value, reference, tol):
    """value within tol of reference: relative, with an absolute floor in ps for times;
    text equal."""
    if kind == "text" or isinstance(value, str) or isinstance(reference, str):
        return value == reference
    limit = tol["relative"] * abs(reference)
    if kind == "time":
        limit = max(limit, tol["absolute_ps"] * 1e-3)     # figures are in ns
    return abs(value - reference) <= limit


def compare_reports(committed, regenerated, tol=None):
    """Messages for every figure of the committed report (parsed) that is not the
    regenerated one within the Liberty tolerance; empty when they agree."""
    tol = tol or liberty_tolerance()
    bad = []
    if not regenerated:
        return ["the regenerated report holds no table"]
    for section in sorted(set(committed) | set(regenerated)):
        if section not in committed or section not in regenerated:
            bad.append(f"{section}: in only one report")
            continue
        a, b = committed[section], regenerated[section]
        if list(a) != list(b):
            bad.append(f"{section}: rows {list(a)} vs {list(b)}")
        for key in sorted(set(a) | set(b)):
            if key not in a or key not in b:
                bad.append(f"{section} {key}: in only one report")
                continue
            if a[key]["unit"] != b[key]["unit"]:
                bad.append(f"{section} {key}: unit {a[key]['unit']} vs {b[key]['unit']}")
            for col in COLUMNS:
                (va, sa), (vb, sb) = a[key][col], b[key][col]
                if (va is None) != (vb is None):
                    bad.append(f"{section} {key} {col}: {va} vs {vb}")
                elif va is not None and not within(kind_of(key), va, vb, tol):
                    bad.append(f"{section} {key} {col}: committed {va}, regenerated {vb}")
                if sa != sb:
                    bad.append(f"{section} {key} {col}: note {sa} vs {sb}")
    return bad


def compare_changes(committed, regenerated, tol=None):
    """The What changed tables of two reports (parse_changes), figure by figure."""
    tol = tol or liberty_tolerance()
    bad = []
    for corner in sorted(set(committed) | set(regenerated)):
        a, b = committed.get(corner, {}), regenerated.get(corner, {})
        for key in sorted(set(a) | set(b)):
            if key not in a or key not in b:
                bad.append(f"changes {corner} {key}: in only one report")
                continue
            for what in ("before", "after"):
                if not within(kind_of(key), a[key][what], b[key][what], tol):
                    bad.append(f"changes {corner} {key} {what}: {a[key][what]} vs {b[key][what]}")
    return bad


def load_report(path):
    """The text of a report file; a missing report is an error."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"report {path.name} is missing: run `python3 -m plankstack.datasheet --update`")
    return path.read_text()


def report_paths(cell):
    """(regenerated build/reports/<cell>.md, committed reports/<cell>.md)."""
    return paths.run_dir("reports") / f"{cell}.md", paths.ROOT / "reports" / f"{cell}.md"


def regenerate(sh, leakage=None, flow_libs=None):
    """(build(sh, ...)'s figures, the report's text), the text written to
    build/reports/<cell>.md (atomically, and only when it changed: `make reports` and
    every test worker write the same text). The simulations behind it are the
    leakbench's and kitchar's, cached by their inputs; what is left (reading the
    Liberty files, rendering) takes well under a second."""
    data = build(sh, leakage=leakage, flow_libs=flow_libs)
    text = render(data)
    built, _ = report_paths(sh.cell)
    if not built.is_file() or built.read_text() != text:
        tools.write_atomic(built, text)
    return data, text


def main(argv=None):
    kit.check()
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*", help="default: every core cell that names its nearest kit cell")
    ap.add_argument("--update", action="store_true",
                    help="also write the committed reports/<cell>.md")
    args = ap.parse_args(argv)
    for c in args.cells:
        if report_owner(c):
            ap.error(f"{c}: its report is written by {report_owner(c)}, not here")
    todo = [sheet(c) for c in args.cells] if args.cells else sheets()
    corners = leakage_corners()
    kit_cells = sorted({s.kit_cell for s in todo})
    progress = tools.Progress("reports", 2 + len(todo))
    # the leakage bench and the kit cells through this flow side by side (the session
    # slots of plankstack.tools keep ngspice to the jobs)
    from concurrent.futures import ThreadPoolExecutor

    def leak():
        with progress.step(f"leakbench of {len(todo)} cell(s) and their kit cells at {', '.join(corners)}"):
            return leakbench.run(bench_cells(todo), corners)

    def flow_():
        with progress.step(f"{', '.join(kit_cells)} through this flow (plankstack.kitchar)"):
            return flow_liberties(todo)

    with ThreadPoolExecutor(max_workers=2) as pool:
        leak_f, flow_f = pool.submit(leak), pool.submit(flow_)
        leakage, flow = leak_f.result(), flow_f.result()
    for sh in todo:
        with progress.step(f"{sh.cell} beside {sh.kit_cell}"):
            _, text = regenerate(sh, leakage=leakage, flow_libs=flow[sh.kit_cell])
        built, committed = report_paths(sh.cell)
        print(f"datasheet: {built.relative_to(paths.ROOT) if built.is_relative_to(paths.ROOT) else built}")
        if args.update:
            committed.parent.mkdir(parents=True, exist_ok=True)
            committed.write_text(text)
            print(f"datasheet: reports/{sh.cell}.md updated")
    return 0


if __name__ == "__main__":
    sys.exit(main())
