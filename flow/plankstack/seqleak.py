"""Leakage per state of the storage elements of plankstack.pair's datasheet, under the
project's one leakage convention (plankstack.tools: VDD x the current the cell returns
through its ground pins, gmin LEAKAGE_GMIN, LEAKAGE_OPTIONS; a run whose operating point
was not reached by Newton iteration is refused), like plankstack.leakbench, whose bench
sets inputs only: a latch or flop also holds a value, which an operating point does not
choose by itself (with P low, ngspice's operating point of pl_plat_2 came out Q = 0
whatever was written before).

A state is the inputs and the value held: for a latch (D, its enable, Q) the enable high
(Q = D, two states) and low (D and Q each 0 or 1, four); for a flop (D, CLK, Q) CLK low and
high, D and Q each 0 or 1 (eight: with CLK high the master holds what Q shows). Every
state is its own copy of the cell's C netlist (plankstack.extract's, from leakbench's
extraction folder), flattened with its nets prefixed, on its own supply, input and return
sources, in two ngspice sessions: a transient writes each copy's value (latch: enable
high with D at the value, then the enable and D set; flop: D at the value, a CLK pulse,
then CLK and D set) and keeps every node's last value; the operating point (the leakage
options) then starts Newton there (.nodeset on every node). Nodesets from the cell's
inverters alone (Q and the nets its inverters tie to Q) held the kit's dlxtp_1 at tt but
not at ff, where ngspice fell back to gmin stepping and lost them. After the operating
point Q must be the value asked (within 10 % of VDD), else the state is refused. The pulser is combinational: plankstack.leakbench's own bench (CLK 0 and 1).

Leakage of a state: VDD x the current its copy returns through VGND and VNB, in nW; the
supply and input sources' current must equal it (leakbench.KCL_RELATIVE or KCL_FLOOR_A).
"""
import re
from pathlib import Path

from . import kitchar, leakbench, pair, tools

_PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def states(kind):
    """[(label, {d, en, q}: 0|1)]: latch or flop states (see the module doc)."""
    out = []
    if kind == "latch":
        for d in (0, 1):
            out.append((f"D={d} EN=1 (Q=D)", {"d": d, "en": 1, "q": d}))
        for d in (0, 1):
            for q in (0, 1):
                out.append((f"D={d} EN=0 Q={q}", {"d": d, "en": 0, "q": q}))
    else:
        for c in (0, 1):
            for d in (0, 1):
                for q in (0, 1):
                    out.append((f"D={d} CLK={c} Q={q}", {"d": d, "en": c, "q": q}))
    return out


def _nodes(cards):
    """Every node of flattened cards (X: all but the name and the model; R, C: two)."""
    out = []
    for c in cards:
        tok = [x for x in c.split() if "=" not in x]
        nodes = tok[1:-1] if tok[0][0] in "xX" else tok[1:3]
        out += [n for n in nodes if n != "0" and n not in out]
    return out


# the write sequence of session A (ns): the value is written, then the inputs set
WRITE = {"latch": {"en_close": 5.0, "d_set": 8.0, "end": 15.0},
         "flop": {"clk_up": 2.0, "clk_down": 5.0, "clk_final": 8.0, "d_set": 11.0, "end": 15.0}}
EDGE_NS = 0.05


def _pwl(points, vdd):
    """[(time ns, level)] held between, EDGE_NS ramps."""
    out, last = ["0", f"{vdd * points[0][1]:g}"], points[0][1]
    for t, lv in points[1:]:
        if lv == last:
            continue
        out += [f"{t:g}n", f"{vdd * last:g}", f"{t + EDGE_NS:g}n", f"{vdd * lv:g}"]
        last = lv
    return "pwl(" + " ".join(out) + ")"


def deck(cell, netlist, kit_side, kind, corner, final=None):
    """One circuit, one flattened copy per state. final None: session A, a transient that
    writes each copy's value and sets its inputs, its last point written to a raw file;
    final {node: V}: session B, the operating point with .nodeset on every node at A's last
    values. Returns (text, [(label, k, state)], vdd, nodes)."""
    from .margin import flatten
    s = pair.corner_settings(corner)
    vdd = float(s["vdd"])
    d_pin, en_pin, q_pin = (pair.pin_of(cell, kit_side, r) for r in ("d", "clock", "q"))
    lines = [f"* plankstack.seqleak: leakage per state of {cell} at {corner} "
             f"({'the write' if final is None else 'the operating point'})",
             f'.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {s["process"]}',
             f".temp {s['temp_c']}", f".option {tools.LEAKAGE_OPTIONS}"]
    labels, nodes = [], []
    for k, (label, st) in enumerate(states(kind)):
        p = f"s{k}"
        pins = {"VPWR": f"sup{k}", "VPB": f"sup{k}", "VGND": f"ret{k}", "VNB": f"ret{k}",
                d_pin: f"d{k}", en_pin: f"en{k}", q_pin: f"q{k}"}
        cards = flatten(netlist, cell, p, pins)
        lines += cards
        nodes += [x for x in _nodes(cards) if x not in nodes]
        if final is None:
            w = WRITE[kind]
            if kind == "latch":
                d = _pwl([(0, st["q"]), (w["d_set"], st["d"])], vdd)
                en = _pwl([(0, 1), (w["en_close"], st["en"])], vdd)
            else:
                d = _pwl([(0, st["q"]), (w["d_set"], st["d"])], vdd)
                en = _pwl([(0, 0), (w["clk_up"], 1), (w["clk_down"], 0), (w["clk_final"], st["en"])], vdd)
        else:
            d, en = f"{vdd * st['d']:g}", f"{vdd * st['en']:g}"
        lines += [f"vsup{k} sup{k} 0 {vdd:g}", f"vret{k} ret{k} 0 0", f"vd{k} d{k} 0 {d}", f"ven{k} en{k} 0 {en}"]
        labels.append((label, k, st))
    if final is None:
        lines += [".control", "set filetype=ascii", f"tran 10p {WRITE[kind]['end']:g}n",
                  "linearize", "write final.raw " + " ".join(f"v({x})" for x in nodes), ".endc", ".end", ""]
    else:
        lines += [f".nodeset v({x})={final[x]:.9g}" for x in nodes if x in final]
        ctl = ["op"]
        for label, k, _ in labels:
            ctl += [f"let r{k} = i(vret{k})", f"let s{k} = -(i(vsup{k}) + i(vd{k}) + i(ven{k}))",
                    f"let q{k} = v(q{k})", f"print r{k}", f"print s{k}", f"print q{k}"]
        lines += [".control", *ctl, ".endc", ".end", ""]
    return "\n".join(lines), labels, vdd, nodes


def read_raw_last(path):
    """{vector name without v(): its last value} of an ngspice ascii raw file."""
    text = Path(path).read_text()
    head, _, values = text.partition("Values:")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", head.split("Variables:", 1)[1], re.M)
    nums = values.split()
    # each point: its index, then one number per variable
    per = len(names) + 1
    last = nums[-per:]
    out = {}
    for name, v in zip(names, last[1:]):
        m = re.fullmatch(r"v\((.*)\)", name)
        out[m.group(1) if m else name] = float(v)
    return out


def run_cell(cell, netlist, kit_side, kind, corner):
    """{state label: nW} of one cell at one corner (two ngspice sessions: the write, the
    operating point)."""
    import json
    folder = pair.run_folder("leak", corner, cell)
    text_a, labels, vdd, nodes = deck(cell, netlist, kit_side, kind, corner)
    fp = pair.fingerprint(text_a, [])
    cache = folder / "results.json"
    if cache.is_file() and json.loads(cache.read_text()).get("inputs") == fp:
        return json.loads(cache.read_text())["results"]
    (folder / "final.raw").unlink(missing_ok=True)
    tools.ngspice(text_a, folder, "write")
    if not (folder / "final.raw").is_file():
        raise RuntimeError(f"seqleak {cell} {corner}: the write wrote no final.raw; see {folder / 'write.log'}")
    final = read_raw_last(folder / "final.raw")
    text, labels, vdd, _ = deck(cell, netlist, kit_side, kind, corner, final=final)
    log = tools.ngspice(text, folder, "leak")
    gave_up = tools.op_gave_up(log)
    if gave_up:
        raise RuntimeError(f"seqleak {cell} {corner}: operating point not converged ('{gave_up}'); "
                           f"see {folder / 'leak.log'}")
    vals = {m.group(1).lower(): float(m.group(2)) for m in _PRINTED.finditer(log)}
    out = {}
    for label, k, st in labels:
        for key in (f"r{k}", f"s{k}", f"q{k}"):
            if key not in vals:
                raise RuntimeError(f"seqleak {cell} {corner}: no {key} printed; see {folder / 'leak.log'}")
        r, s_, q = vals[f"r{k}"], vals[f"s{k}"], vals[f"q{k}"]
        if abs(q - vdd * st["q"]) > pair.SETTLED * vdd:
            raise RuntimeError(f"seqleak {cell} {corner} {label}: Q settled at {q:.3g} V, not the value held")
        if abs(s_ - r) > max(leakbench.KCL_RELATIVE * abs(r), leakbench.KCL_FLOOR_A):
            raise RuntimeError(f"seqleak {cell} {corner} {label}: sources deliver {s_} A, ground pins return {r} A")
        out[label] = r * vdd * 1e9
    cache.write_text(json.dumps({"inputs": fp, "results": out}, sort_keys=True, indent=0))
    return out


def run(corner):
    """{element column: {state label: nW}} at a corner: our latch, the pulser (leakbench),
    the kit's latch and flop; all C netlists of leakbench's extraction folder."""
    ours = leakbench.extraction(pair.LATCH, leakbench.our_mag(pair.LATCH)).c
    kl = leakbench.extraction(pair.KIT_LATCH, kitchar.kit_mag(pair.KIT_LATCH)).c
    kf = leakbench.extraction(pair.KIT_FLOP, kitchar.kit_mag(pair.KIT_FLOP)).c
    pulser = leakbench.our_cell(pair.PULSER)
    pul = {label: nw for (_, label), nw in leakbench.run_cell_corner(pulser, corner).items()}
    return {"latch": run_cell(pair.LATCH, ours, False, "latch", corner), "pulser": pul,
            "kit_latch": run_cell(pair.KIT_LATCH, kl, True, "latch", corner),
            "kit_flop": run_cell(pair.KIT_FLOP, kf, True, "flop", corner)}
