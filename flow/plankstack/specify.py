"""The specify block of each cell's Verilog model, written from its committed Liberty.

For every timing arc (related pin -> output) of cells/<cell>/<cell>__<libcorner>.lib,
in the order of the tt file (one per input of a multi-input cell, e.g. (A => Y) ...
(D => Y) for pl_nand4_4):

    (A => Y) = (rise, fall);     each min:typ:max = ff:tt:ss

Where several arcs share one pin pair (told apart by their `when`: a non-unate input's
arcs, one per sense, e.g. pl_tgmux2_2's `if (!A0 & A1) (S => Y)` and
`if (A0 & !A1) (S => Y)`), each is a state-dependent path, `if (B & !C) (A => Y) = (...);`,
its condition the `when` in Verilog syntax. An arc with a `when` that alone joins its pin pair is written plainly:
the `when` of a multi-input cell's one arc per pin only names the side inputs'
sensitising levels, under which alone the path exists anyway. Every corner's file
must hold the same arcs.

rise and fall are cell_rise and cell_fall interpolated (bilinear, as STA does) at the
SDC's input transition and output load (set_input_transition / set_load of
flow/signoff/plankstack.sdc: 0.10 ns, 0.010 pF), in the Verilog model's time unit
(`timescale 1ns, checked), rounded to 0.1 ps. min comes from the ff corner, typ from
tt, max from ss (the corner keys of corners.yaml, by role).

A sequential cell (a Liberty with a latch group or a timing group that is not
combinational: pl_plat_2, pl_pgen_1) gets, at the same SDC point and ff:tt:ss
(sequential_entries): its combinational paths as above; a latch's rising_edge arc as
(posedge P => (Q +: D)) = (rise, fall); a pulse generator's combinational_rise and
combinational_fall arcs from CLK as one path (posedge CLK => (P +: 1'b1)) = (rise,
fall) and `specparam PW` = fall - rise, the pulse width its functional part uses;
setup_falling / hold_falling as $setuphold(negedge P, D, setup, hold, notifier), each
the larger of its rise and fall constraint; min_pulse_width as $width(posedge P, ...)
and $width(negedge P, ...).

Only the lines between `specify` and `endspecify` change; the functional part of the
model is the cell author's.

Run: PYTHONPATH=flow python3 -m plankstack.specify [cell ...]          check, exit 1 on a difference
     PYTHONPATH=flow python3 -m plankstack.specify --update [cell ...] rewrite the block
"""
import argparse
import re
import sys

from . import characterise as C
from . import kit, paths, signoff, tools
from . import liberty as L

# min:typ:max from these corner keys of corners.yaml
MTM_CORNERS = ("ff", "tt", "ss")
DECIMALS = 4                    # ns -> 0.1 ps
_BLOCK = re.compile(r"^([ \t]*)specify[ \t]*\n(.*?)^([ \t]*)endspecify[ \t]*$", re.M | re.S)


sdc_point = C.sdc_point


def verilog_path(cell):
    return paths.CELLS / cell / f"{cell}.v"


def time_unit_ns(vtext):
    m = re.search(r"`timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s*/", vtext)
    if not m:
        raise ValueError("the Verilog model has no `timescale")
    scale = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}[m.group(2)]
    return int(m.group(1)) * scale


def arcs(lib_group, cell):
    """[(related, output, when or None, cell_rise Table, cell_fall Table)] of one Liberty,
    in file order."""
    out = []
    c = lib_group.group("cell", cell)
    for pin in c.groups("pin"):
        for tm in pin.groups("timing"):
            out.append((tm.attr("related_pin"), pin.name, tm.attr("when", None), L.Table.of(tm.group("cell_rise")),
                        L.Table.of(tm.group("cell_fall"))))
    return out


def verilog_condition(when):
    """A Liberty `when` as a Verilog expression: & | ^ ! and parentheses as they are,
    * and + as & and |; a postfix ' (Liberty's other negation) is refused."""
    if "'" in when:
        raise ValueError(f"when {when!r}: postfix ' is not written as a Verilog condition")
    text = when.replace("*", "&").replace("+", "|")
    return re.sub(r"\s*([&|^])\s*", r" \1 ", text).strip()


def lib_time_ns(lib_group):
    return L.unit_scale(lib_group.attr("time_unit"), "s") / 1e-9


def expected_lines(cell, libs=None, vtext=None):
    """The specify lines for cell from its committed Liberty files (or libs:
    {corner key: parsed library})."""
    conv = C.conventions()
    if libs is None:
        libs = {}
        for key in MTM_CORNERS:
            path = C.committed_path(cell, C.corner(key, conv).libcorner)
            if not path.is_file():
                raise FileNotFoundError(f"{path} missing: the specify block is written from it")
            libs[key] = L.read(path)
    vtext = vtext if vtext is not None else verilog_path(cell).read_text()
    unit = time_unit_ns(vtext)
    slew, load = sdc_point()
    if any(is_sequential(libs[k], cell) for k in MTM_CORNERS):
        return sequential_lines(cell, libs, unit, slew, load)
    per_corner = {k: arcs(libs[k], cell) for k in MTM_CORNERS}
    keyed = {}
    for k, v in per_corner.items():
        keyed[k] = {}
        for r, o, w, cr, cf in v:
            if (r, o, w) in keyed[k]:
                raise ValueError(f"{cell} {k}: two arcs {r} -> {o} when {w}")
            keyed[k][(r, o, w)] = (cr, cf)
    typ = MTM_CORNERS[1]
    for k in MTM_CORNERS:
        if set(keyed[k]) != set(keyed[typ]):
            raise ValueError(f"{cell}: the {k} Liberty's arcs differ from the {typ} one's: "
                             f"{sorted(map(str, set(keyed[k]) ^ set(keyed[typ])))}")
    pairs = {}
    for r, o, w, _, _ in per_corner[typ]:
        pairs[(r, o)] = pairs.get((r, o), 0) + 1
    lines = [f"// From {cell}__<corner>.lib by plankstack.specify: cell_rise, cell_fall at "
             f"input transition {slew:g} ns, load {load:g} pF (plankstack.sdc);",
             f"// min:typ:max = {':'.join(MTM_CORNERS)}, in units of {unit:g} ns."]
    for related, output, when, _, _ in per_corner[typ]:
        rise, fall = [], []
        for k in MTM_CORNERS:
            cr, cf = keyed[k][(related, output, when)]
            ns = lib_time_ns(libs[k])
            rise.append(cr.at(slew, load) * ns / unit)
            fall.append(cf.at(slew, load) * ns / unit)
        f = lambda xs: ":".join(f"{x:.{DECIMALS}f}" for x in xs)   # noqa: E731
        cond = ""
        if pairs[(related, output)] > 1:
            if when is None:
                raise ValueError(f"{cell}: several arcs {related} -> {output}, one without a when")
            cond = f"if ({verilog_condition(when)}) "
        lines.append(f"{cond}({related} => {output}) = ({f(rise)}, {f(fall)});")
    return lines


# --- sequential cells: a latch (pl_plat_2), a pulse generator (pl_pgen_1) -----------------

def is_sequential(lib_group, cell):
    """A cell with a latch or ff group, or any timing group that is not combinational."""
    c = lib_group.group("cell", cell)
    if c.groups("latch") or c.groups("ff"):
        return True
    return any(tm.attr("timing_type", "combinational") != "combinational"
               for pin in c.groups("pin") for tm in pin.groups("timing"))


_EDGE = {"rising": "posedge", "falling": "negedge"}


def sequential_entries(lib_group, cell, slew, load):
    """{key: (line template, [numbers in ns])} of one corner's Liberty, in file order
    (the pulse width first), numbers at the SDC point:
    - combinational D -> Q: (D => Q) = (cell_rise, cell_fall);
    - rising_edge P -> Q of a latch: (posedge P => (Q +: D)) = (cell_rise, cell_fall),
      D the latch's data_in;
    - combinational_rise and combinational_fall CLK -> P (a pulse generator): one path
      (posedge CLK => (P +: 1'b1)) = (the rise arc's cell_rise, the fall arc's
      cell_fall), when both edges of P follow the same CLK edge (positive_unate rise,
      negative_unate fall: CLK rising), and specparam PW = cell_fall - cell_rise, the
      pulse width the model's functional part uses; edges of P from different CLK edges
      are refused (not a pulse);
    - setup_<edge> and hold_<edge> of D against P: $setuphold(<edge> P, D, setup, hold,
      notifier), each the larger of its rise_constraint and fall_constraint at both
      transitions = the SDC's input transition;
    - min_pulse_width of P: $width(posedge P, rise_constraint) and $width(negedge P,
      fall_constraint), at P's transition = the SDC's input transition."""
    c = lib_group.group("cell", cell)
    ns = lib_time_ns(lib_group)
    latch = c.groups("latch")
    data = latch[0].attr("data_in") if latch else None
    paths_, checks, pulse = {}, {}, {}
    for pin in c.groups("pin"):
        setuphold = {}
        for tm in pin.groups("timing"):
            tt, rel = tm.attr("timing_type", "combinational"), tm.attr("related_pin")
            if tm.attr("when", None) is not None:
                raise ValueError(f"{cell}: a sequential cell's arc {rel} -> {pin.name} with a when")
            at = lambda kind: L.Table.of(tm.group(kind)).at(slew, load) * ns   # noqa: E731
            if tt == "combinational":
                paths_[("path", rel, pin.name)] = (f"({rel} => {pin.name}) = ({{}}, {{}});",
                                                   [at("cell_rise"), at("cell_fall")])
            elif tt in ("rising_edge", "falling_edge"):
                if data is None:
                    raise ValueError(f"{cell}: an edge arc {rel} -> {pin.name} without a latch's data_in")
                e = _EDGE[tt.split("_")[0]]
                paths_[("edge", rel, pin.name)] = (f"({e} {rel} => ({pin.name} +: {data})) = ({{}}, {{}});",
                                                   [at("cell_rise"), at("cell_fall")])
            elif tt in ("combinational_rise", "combinational_fall"):
                out_edge = tt.split("_")[1]
                sense = tm.attr("timing_sense")
                if sense not in ("positive_unate", "negative_unate"):
                    raise ValueError(f"{cell}: {tt} arc {rel} -> {pin.name} is {sense}")
                rel_rises = (sense == "positive_unate") == (out_edge == "rise")
                pulse.setdefault((rel, pin.name), {})[out_edge] = (rel_rises, at(f"cell_{out_edge}"))
            elif tt.startswith("setup_") or tt.startswith("hold_"):
                kind, edge = tt.split("_")
                t = [L.Table.of(tm.group(g)) for g in ("rise_constraint", "fall_constraint") if tm.groups(g)]
                setuphold.setdefault((rel, edge), {})[kind] = max(x.at(slew, slew) for x in t) * ns
            elif tt == "min_pulse_width":
                for g, e in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    if tm.groups(g):
                        checks[("width", e, pin.name)] = (f"$width({e} {pin.name}, {{}});",
                                                          [L.Table.of(tm.group(g)).at(slew) * ns])
            else:
                raise ValueError(f"{cell}: timing_type {tt} is not written into a specify block")
        for (rel, edge), v in setuphold.items():
            if set(v) != {"setup", "hold"}:
                raise ValueError(f"{cell}: {pin.name} has {sorted(v)} against {rel} {edge}, not both setup and hold")
            checks[("setuphold", rel, pin.name)] = (f"$setuphold({_EDGE[edge]} {rel}, {pin.name}, {{}}, {{}}, notifier);",
                                                    [v["setup"], v["hold"]])
    out = {}
    for (rel, pin), edges in pulse.items():
        if set(edges) != {"rise", "fall"}:
            raise ValueError(f"{cell}: {pin} has only a combinational_{list(edges)[0]} arc from {rel}")
        (r_up, rise), (f_up, fall) = edges["rise"], edges["fall"]
        if r_up != f_up:
            raise ValueError(f"{cell}: the rise and fall of {pin} follow different edges of {rel}: not a pulse")
        e = "posedge" if r_up else "negedge"
        out[("pulsewidth", rel, pin)] = ("specparam PW = {};", [fall - rise])
        out[("pulse", rel, pin)] = (f"({e} {rel} => ({pin} +: 1'b1)) = ({{}}, {{}});", [rise, fall])
    out.update(paths_)
    out.update(checks)
    return out


def sequential_lines(cell, libs, unit, slew, load):
    per = {k: sequential_entries(libs[k], cell, slew, load) for k in MTM_CORNERS}
    typ = MTM_CORNERS[1]
    for k in MTM_CORNERS:
        if list(per[k]) != list(per[typ]):
            raise ValueError(f"{cell}: the {k} Liberty's arcs and checks differ from the {typ} one's")
    lines = [f"// From {cell}__<corner>.lib by plankstack.specify at input transition {slew:g} ns, load {load:g} pF "
             f"(plankstack.sdc): paths cell_rise, cell_fall;",
             "// $setuphold the larger of rise_constraint and fall_constraint; $width min_pulse_width;",
             f"// min:typ:max = {':'.join(MTM_CORNERS)}, in units of {unit:g} ns."]
    for key, (template, _) in per[typ].items():
        nums = []
        for x in range(len(per[typ][key][1])):
            nums.append(":".join(f"{per[k][key][1][x] / unit:.{DECIMALS}f}" for k in MTM_CORNERS))
        lines.append(template.format(*nums))
    return lines


def current_lines(vtext):
    m = _BLOCK.search(vtext)
    if not m:
        raise ValueError("the Verilog model has no specify ... endspecify block")
    return [ln.strip() for ln in m.group(2).splitlines() if ln.strip()]


def rewrite(vtext, lines):
    """vtext with only the inside of its specify block replaced by lines."""
    m = _BLOCK.search(vtext)
    if not m:
        raise ValueError("the Verilog model has no specify ... endspecify block")
    inner_indent = m.group(1) + "  "
    body = "".join(f"{inner_indent}{ln}\n" for ln in lines)
    return vtext[:m.start(2)] + body + vtext[m.end(2):]


def check(cell, vtext=None, libs=None):
    """[] when the Verilog's specify block (the committed model, or vtext) is what the
    committed Liberty (or libs: {corner key: parsed library}) says."""
    vtext = vtext if vtext is not None else verilog_path(cell).read_text()
    want, have = expected_lines(cell, libs, vtext=vtext), current_lines(vtext)
    if want == have:
        return []
    return [f"{cell}.v specify block differs from the Liberty:", "  Verilog: " + " | ".join(have),
            "  Liberty: " + " | ".join(want)]


def update(cell):
    path = verilog_path(cell)
    vtext = path.read_text()
    new = rewrite(vtext, expected_lines(cell, vtext=vtext))
    if new != vtext:
        path.write_text(new)
        return True
    return False


def main(argv=None):
    kit.check()
    ap = argparse.ArgumentParser(description="Verilog specify delays from the committed Liberty")
    ap.add_argument("cells", nargs="*", help="default: every core cell")
    ap.add_argument("--update", action="store_true", help="rewrite the specify block of cells/<cell>/<cell>.v")
    args = ap.parse_args(argv)
    # the cells' views must be fresh: a Verilog model whose layout was refused is not
    # checked against the Liberty of the layout before it
    names = args.cells or tools.fresh_cells("core")
    for cell in names:
        tools.require_fresh_cell(cell)
    bad = 0
    for cell in names:
        if args.update:
            print(f"specify {cell}: {'rewritten' if update(cell) else 'unchanged'}")
        else:
            msg = check(cell)
            print("\n".join(msg) if msg else f"specify {cell}: agrees with the Liberty")
            bad += bool(msg)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
