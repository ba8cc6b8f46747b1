"""Datasheet of each core cell beside its nearest kit cell, at every Liberty corner.

The cells are the library's core cells (found in cells/*/) whose stick source names
their nearest sky130_fd_sc_hd cell (`nearest sky130_fd_sc_hd__inv_4`, written into the
cell summary as nearest_kit_cell); each gets reports/<cell>.md. The arc reported is
the cell's first input pin to its first output pin (the cell summary's order); the
kit cell's arc is the same pin names where the kit cell has them, else its first
input and output (read from the kit's Liberty).

Figures, per corner of flow/signoff/corners.yaml (liberty_corners):
  area                 ours: <cell>.cell.yaml area_um2 (plgen); kit: SIZE in the kit's LEF
  delay, transition    cell_rise, cell_fall, rise_transition, fall_transition of the arc
                       A -> Y, bilinear on each Liberty's NLDM table at ONE operating
                       point: the SDC's input transition and output load
                       (flow/signoff/plankstack.sdc: set_input_transition, set_load)
  energy               internal energy per output edge as the Liberty counts it
                       (kit_liberty.md): the output arc's rise_power / fall_power at the
                       same point, i.e. supply energy minus C V^2/2 of the load on each
                       edge, plus the input pin's own internal_power for the input edge
                       that causes it where the Liberty has one; reported in fJ
  leakage              min and max over input states from plankstack.leakbench, one
                       ngspice bench for both cells (each on its Magic extraction);
                       the Liberty's cell_leakage_power beside it, for reference only
  input capacitance    the input pin's capacitance in each Liberty

Sources: ours from the committed Liberty cells/<cell>/<cell>__<libcorner>.lib; the
kit's from its own files sky130_fd_sc_hd__<libcorner>.lib. A corner for which the
kit has no Liberty file is said so in the report and its kit figures are n/a.

Run: PYTHONPATH=flow python3 -m plankstack.datasheet [--update]
     writes build/reports/<cell>.md for every such cell; --update also writes the
     committed reports/<cell>.md (explicit only). The text holds no date and no path.
"""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit, leakbench, paths, signoff, tools
from . import liberty as L

# The report's rows: key, label ({a}: the arc's input pin, {y}: its output), unit, kind.
# The kind picks the tolerance.
ROWS = (
    ("area", "area", "um2", "area"),
    ("cell_rise", "delay, {a} to {y} rising", "ns", "time"),
    ("cell_fall", "delay, {a} to {y} falling", "ns", "time"),
    ("rise_transition", "transition of {y} rising, 20-80 %", "ns", "time"),
    ("fall_transition", "transition of {y} falling, 20-80 %", "ns", "time"),
    ("rise_energy", "internal energy per {y} rising edge (rise_power)", "fJ", "energy"),
    ("fall_energy", "internal energy per {y} falling edge (fall_power)", "fJ", "energy"),
    ("leakage_min", "leakage, min over input states (ngspice leakbench)", "nW", "leakage"),
    ("leakage_max", "leakage, max over input states (ngspice leakbench)", "nW", "leakage"),
    ("liberty_leakage", "cell_leakage_power of the Liberty, for reference only", "nW", "leakage"),
    ("input_capacitance", "input capacitance of {a} (Liberty pin capacitance)", "pF", "capacitance"),
)
ROW_KIND = {key: kind for key, _, _, kind in ROWS}
ROW_UNIT = {key: unit for key, _, unit, _ in ROWS}
LEAKAGE_KEYS = ("leakage_min", "leakage_max")
NA = "n/a"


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
    want = signoff.corners()["liberty"]["units"]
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


def when_to_state(when, inputs):
    """Liberty `when` ('A', '!A', 'A&!B', '!A !B') to the leakbench state label."""
    bits = {}
    for term in re.split(r"[&*\s]+", when.replace("(", " ").replace(")", " ").strip()):
        if not term:
            continue
        neg = term.startswith("!")
        bits[term.lstrip("!")] = 0 if neg else 1
    if sorted(bits) != sorted(inputs):
        raise ValueError(f"leakage `when` {when!r} does not set exactly the inputs {inputs}")
    return leakbench.state_label(tuple((p, bits[p]) for p in inputs))


# ------------------------------------------------------------------ figures
def operating_point():
    """(input transition ns, output load pF) of the project's SDC."""
    sdc = signoff.parse_sdc((paths.SIGNOFF / "plankstack.sdc").read_text())
    return sdc["input_transition_ns"], sdc["output_load_pf"]


def liberty_figures(lib, slew, load, inputs, output, related):
    """The datasheet's Liberty figures of one cell at (slew ns, load pF)."""
    out_pin = lib.pin(output)
    timing = [g for g in out_pin.groups("timing") if g.attr("related_pin", None) == related]
    if len(timing) != 1:
        raise KeyError(f"{lib.file_name}: {len(timing)} timing groups {related} -> {output}")
    timing = timing[0]
    fig = {key: lib.at(timing.group(key), slew, load)
           for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    power = [g for g in out_pin.groups("internal_power") if g.attr("related_pin", None) == related]
    if len(power) != 1:
        raise KeyError(f"{lib.file_name}: {len(power)} internal_power groups {related} -> {output}")
    energy = {edge: lib.at(power[0].group(f"{edge}_power"), slew, load) for edge in ("rise", "fall")}
    # An input pin's own internal_power was taken out of the output arc
    # (kit_liberty.md); add back the input edge that causes each output edge.
    in_pin = lib.pin(related)
    sense = timing.attr("timing_sense", "positive_unate")
    cause = {"rise": "fall", "fall": "rise"} if sense == "negative_unate" else {"rise": "rise", "fall": "fall"}
    for g in in_pin.groups("internal_power"):
        for out_edge in ("rise", "fall"):
            tabs = g.groups(f"{cause[out_edge]}_power")
            if tabs:
                energy[out_edge] += _input_energy(tabs[0], lib, slew)
    fig["rise_energy"] = energy["rise"] * 1e3      # pJ (pF x V^2) -> fJ
    fig["fall_energy"] = energy["fall"] * 1e3
    fig["input_capacitance"] = in_pin.number("capacitance")
    fig["liberty_leakage"] = lib.cell.number("cell_leakage_power")
    fig["liberty_states"] = {when_to_state(g.attr("when"), list(inputs)): g.number("value")
                             for g in lib.cell.groups("leakage_power") if g.attr("when", None)}
    fig["liberty_area"] = float(lib.cell.attr("area", "nan"))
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


@dataclass(frozen=True)
class Sheet:
    """One datasheet: our cell, its arc, and the kit cell beside it with its arc."""
    cell: str
    inputs: tuple
    related: str
    output: str
    function: str
    kit_cell: str
    kit_inputs: tuple
    kit_related: str
    kit_output: str


def kit_pins(kit_cell):
    """(input pins, output pins) of a kit cell, from the kit's Liberty at the headline
    corner (pin groups with their direction)."""
    c = signoff.corners()
    lc = c["corners"][c["headline_corner"]]["liberty"]
    body = group_text(kit_liberty_path(lc).read_text(), "cell", kit_cell)
    if body is None:
        raise KeyError(f"the kit's {lc} Liberty has no cell {kit_cell}")
    cell = L.parse(body)
    ins = tuple(p.name for p in cell.groups("pin") if p.attr("direction") == "input")
    outs = tuple(p.name for p in cell.groups("pin") if p.attr("direction") == "output")
    return ins, outs


def sheet(cell):
    s = tools.cell_summary(cell)
    kit_cell = s.get("nearest_kit_cell")
    if not kit_cell:
        raise KeyError(f"{cell}: its stick source names no nearest kit cell (`nearest ...`)")
    ins = tuple(p["name"] for p in s["pins"] if p["direction"] == "input")
    outs = [p for p in s["pins"] if p["direction"] == "output"]
    if not ins or not outs:
        raise ValueError(f"{cell}: a datasheet needs an input and an output pin")
    k_ins, k_outs = kit_pins(kit_cell)
    if not k_ins or not k_outs:
        raise ValueError(f"{kit_cell}: no input or output pin in the kit's Liberty")
    related, output = ins[0], outs[0]["name"]
    return Sheet(cell, ins, related, output, outs[0].get("function", ""), kit_cell, k_ins,
                 related if related in k_ins else k_ins[0], output if output in k_outs else k_outs[0])


def sheets():
    """A Sheet for every core cell whose stick source names its nearest kit cell."""
    return [sheet(c) for c in tools.core_cells() if tools.cell_summary(c).get("nearest_kit_cell")]


def our_liberty_path(cell, libcorner, folder=None):
    folder = Path(folder) if folder else paths.CELLS / cell
    return folder / f"{cell}__{libcorner}.lib"


def kit_liberty_path(libcorner):
    return kit.hd_dir() / "lib" / f"sky130_fd_sc_hd__{libcorner}.lib"


def our_area(cell):
    return float(tools.cell_summary(cell)["area_um2"])


def lef_size(lef_text, macro):
    """(width, height) um of a MACRO's SIZE in LEF text."""
    m = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                  lef_text, re.M | re.S)
    if not m:
        raise KeyError(f"no MACRO {macro} in LEF")
    s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), re.M)
    return float(s.group(1)), float(s.group(2))


def kit_lef_path():
    return kit.hd_dir() / "lef" / "sky130_fd_sc_hd.lef"


def kit_area(cell):
    w, h = lef_size(kit_lef_path().read_text(), cell)
    return w * h


def check_corner(lib, corner):
    """A Liberty's operating point must be the corner's supply and temperature."""
    s = signoff.corners()["corners"][corner]
    if not math.isnan(lib.voltage) and abs(lib.voltage - float(s["vdd"])) > 1e-6:
        raise ValueError(f"{lib.file_name}: voltage {lib.voltage} V, corner {corner} is {s['vdd']} V")
    if not math.isnan(lib.temperature) and abs(lib.temperature - float(s["temp_c"])) > 1e-6:
        raise ValueError(f"{lib.file_name}: temperature {lib.temperature} C, corner {corner} is {s['temp_c']} C")


def leak_figures(per_state):
    (lo_label, lo), (hi_label, hi) = leakbench.extremes(per_state)
    return {"leakage_min": lo, "leakage_min_state": lo_label,
            "leakage_max": hi, "leakage_max_state": hi_label}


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
    c = signoff.corners()
    return [k for k in c["liberty_corners"] if k in c["leakage_corners"]]


def build(sh, our_lib_folder=None, leakage=None):
    """Every figure of sheet sh: {"sheet": sh, "operating_point": (slew, load), "corners":
    {corner: {"settings", "ours": {...}, "kit": {...}}}}. our_lib_folder: where our
    Liberty files are (default: the committed cells/<cell>/); leakage: a
    leakbench.run() result holding both cells, run here if None."""
    kit.check()
    c = signoff.corners()
    corners = list(c["liberty_corners"])
    slew, load = operating_point()
    if leakage is None:
        leakage = leakbench.run(bench_cells([sh]), leakage_corners())
    data = {"sheet": sh, "operating_point": (slew, load), "corners": {}}
    area_ours, area_kit = our_area(sh.cell), kit_area(sh.kit_cell)
    for corner in corners:
        libcorner = c["corners"][corner]["liberty"]
        ours_path = our_liberty_path(sh.cell, libcorner, our_lib_folder)
        if not ours_path.is_file():
            raise FileNotFoundError(f"{ours_path.name} missing: characterise {sh.cell} first "
                                    f"(make lib, make update-lib)")
        lib = read_liberty(ours_path, sh.cell)
        check_corner(lib, corner)
        ours = liberty_figures(lib, slew, load, sh.inputs, sh.output, sh.related)
        ours["area"] = area_ours
        ours["liberty_file"] = ours_path.name
        kit_path = kit_liberty_path(libcorner)
        kit_fig = {"area": area_kit, "liberty_file": None, "lef_file": kit_lef_path().name}
        if kit_path.is_file():
            klib = read_liberty(kit_path, sh.kit_cell)
            check_corner(klib, corner)
            kit_fig.update(liberty_figures(klib, slew, load, sh.kit_inputs, sh.kit_output, sh.kit_related))
            kit_fig["liberty_file"] = kit_path.name
        if corner in leakage:
            ours.update(leak_figures(leakage[corner][sh.cell]))
            kit_fig.update(leak_figures(leakage[corner][sh.kit_cell]))
        data["corners"][corner] = {"settings": c["corners"][corner], "ours": ours, "kit": kit_fig}
    return data


# ------------------------------------------------------------------ report text
def fmt(key, fig):
    if key not in fig or fig[key] is None or (isinstance(fig[key], float) and math.isnan(fig[key])):
        return NA
    v = fig[key]
    if key == "area":
        return f"{v:.4f}"
    text = f"{v:.4g}"
    if key in LEAKAGE_KEYS:
        text += f" ({fig[key + '_state']})"
    return text


def render(data):
    sh = data["sheet"]
    slew, load = data["operating_point"]
    lib_units = signoff.corners()["liberty"]
    kit_arc = ("" if (sh.kit_related, sh.kit_output) == (sh.related, sh.output)
               else f" The kit cell's arc is {sh.kit_related} to {sh.kit_output}.")
    lines = [
        f"# {sh.cell} beside {sh.kit_cell}",
        "",
        "Generated by `make reports` (`python3 -m plankstack.datasheet`); `make update-reports` "
        "refreshes this committed copy.",
        "",
        f"Function {sh.output} = {sh.function}. Arc: {sh.related} to {sh.output}.{kit_arc} Columns: "
        f"**{sh.cell}** (this library) and **{sh.kit_cell}** (kit column, "
        "from the kit's own files, named in each table).",
        "",
        f"- Operating point of delay, transition and energy: input transition {slew:.3f} ns and output "
        f"load {load:.4f} pF (the SDC's set_input_transition and set_load), bilinear interpolation on each "
        "Liberty's NLDM tables.",
        f"- Delay from {lib_units['delay_threshold_pct']} % of A to {lib_units['delay_threshold_pct']} % of Y; "
        f"transition {lib_units['slew_lower_pct']}-{lib_units['slew_upper_pct']} % "
        f"(slew derate {lib_units['slew_derate_from_library']}).",
        "- Internal energy in fJ per output edge, counted as the hd Liberty counts it: supply energy minus "
        "C V^2/2 of the load on each edge (so a falling edge can be negative), i.e. the output arc's "
        "rise_power/fall_power (pJ in the Liberty) plus an input pin's own internal_power where there is one.",
        "- Area: ours from the generator's cell summary, the kit's from the SIZE in its LEF (um2).",
        "- Leakage: VDD x supply current per input state in nW, ngspice at the corner's model, supply and "
        "temperature, gmin 1e-18 S, both cells through the same bench (plankstack.leakbench) on their "
        "Magic extractions; the state of each extreme in brackets. The Liberty's cell_leakage_power "
        "(mean over states) is printed beside it for reference only: the hd Liberty's leakage does not "
        "track ngspice.",
        "- Input capacitance: the input pin's `capacitance` in each Liberty (pF). The input's Miller charge "
        "varies with slew and load, and each Liberty takes it at its own point (ours: see "
        "plankstack.characterise; the hd Liberty does not say), so this row compares methods as well as cells.",
    ]
    for corner, entry in data["corners"].items():
        s = entry["settings"]
        ours, kitf = entry["ours"], entry["kit"]
        kit_src = kitf.get("liberty_file")
        lines += ["", f"## {corner}: {s['liberty']} (models {s['process']}, {float(s['vdd']):.2f} V, "
                      f"{s['temp_c']} C)", ""]
        if kit_src is None:
            lines += [f"The kit has no Liberty file for {s['liberty']}: its Liberty figures are n/a here.", ""]
        lines += [f"| figure | key | unit | {sh.cell}: Liberty {ours['liberty_file']} | "
                  f"{sh.kit_cell}, kit: Liberty {kit_src or 'none'}, LEF {kitf['lef_file']} |",
                  "|---|---|---|---:|---:|"]
        for key, label, unit, _ in ROWS:
            label = label.format(a=sh.related, y=sh.output)
            lines.append(f"| {label} | `{key}` | {unit} | {fmt(key, ours)} | {fmt(key, kitf)} |")
    return "\n".join(lines) + "\n"


_ROW = re.compile(r"^\|\s*(?P<label>[^|]*)\|\s*`(?P<key>\w+)`\s*\|\s*(?P<unit>[^|]*)\|"
                  r"\s*(?P<ours>[^|]*)\|\s*(?P<kit>[^|]*)\|\s*$")
_VALUE = re.compile(r"^\s*(?P<v>[-+0-9.eE]+)\s*(?:\((?P<state>[^)]*)\))?\s*$")


def parse_value(text):
    """'0.0123 (A=0)' -> (0.0123, 'A=0'); 'n/a' -> (None, None)."""
    text = text.strip()
    if text == NA:
        return None, None
    m = _VALUE.match(text)
    if not m:
        raise ValueError(f"not a datasheet figure: {text!r}")
    return float(m.group("v")), m.group("state")


def parse_report(text):
    """{corner: {key: {"unit": u, "ours": (v, state), "kit": (v, state)}}}."""
    out, corner = {}, None
    for line in text.splitlines():
        m = re.match(r"^##\s+(\w+):", line)
        if m:
            corner = m.group(1)
            out[corner] = {}
            continue
        m = _ROW.match(line)
        if m and corner:
            out[corner][m.group("key")] = {"unit": m.group("unit").strip(),
                                           "ours": parse_value(m.group("ours")),
                                           "kit": parse_value(m.group("kit"))}
    return out


def liberty_tolerance():
    """The spec's committed-vs-regenerated Liberty tolerance, from corners.yaml."""
    return signoff.corners()["tolerances"]["committed_vs_regenerated_liberty"]


def within(kind, value, reference, tol):
    """value within tol of reference: relative, with an absolute floor in ps for times."""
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
    for corner in sorted(set(committed) | set(regenerated)):
        if corner not in committed or corner not in regenerated:
            bad.append(f"{corner}: in only one report")
            continue
        a, b = committed[corner], regenerated[corner]
        for key in sorted(set(a) | set(b)):
            if key not in a or key not in b:
                bad.append(f"{corner} {key}: in only one report")
                continue
            if a[key]["unit"] != b[key]["unit"]:
                bad.append(f"{corner} {key}: unit {a[key]['unit']} vs {b[key]['unit']}")
            for col in ("ours", "kit"):
                (va, sa), (vb, sb) = a[key][col], b[key][col]
                if (va is None) != (vb is None):
                    bad.append(f"{corner} {key} {col}: {va} vs {vb}")
                elif va is not None and not within(ROW_KIND[key], va, vb, tol):
                    bad.append(f"{corner} {key} {col}: committed {va:g}, regenerated {vb:g}")
                if sa != sb:
                    bad.append(f"{corner} {key} {col}: state {sa} vs {sb}")
    return bad


def load_report(path):
    """The parsed figures of a report file; a missing report is an error."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"report {path.name} is missing: run `python3 -m plankstack.datasheet --update`")
    return parse_report(path.read_text())


def report_paths(cell):
    """(regenerated build/reports/<cell>.md, committed reports/<cell>.md)."""
    return paths.run_dir("reports") / f"{cell}.md", paths.ROOT / "reports" / f"{cell}.md"


def main(argv=None):
    kit.check()
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*", help="default: every core cell that names its nearest kit cell")
    ap.add_argument("--update", action="store_true",
                    help="also write the committed reports/<cell>.md")
    args = ap.parse_args(argv)
    todo = [sheet(c) for c in args.cells] if args.cells else sheets()
    corners = leakage_corners()
    progress = tools.Progress("reports", 1 + len(todo))
    with progress.step(f"leakbench of {len(todo)} cell(s) and their kit cells at {', '.join(corners)}"):
        leakage = leakbench.run(bench_cells(todo), corners)
    for sh in todo:
        with progress.step(f"{sh.cell} beside {sh.kit_cell}"):
            text = render(build(sh, leakage=leakage))
        built, committed = report_paths(sh.cell)
        built.write_text(text)
        print(f"datasheet: {built.relative_to(paths.ROOT) if built.is_relative_to(paths.ROOT) else built}")
        if args.update:
            committed.parent.mkdir(parents=True, exist_ok=True)
            committed.write_text(text)
            print(f"datasheet: reports/{sh.cell}.md updated")
    return 0


if __name__ == "__main__":
    sys.exit(main())
