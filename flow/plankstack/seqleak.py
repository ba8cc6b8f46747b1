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
point Q must be the value asked (within 10 % of VDD), else the state is refused. The
pulser (combinational: CLK 0 and 1, nothing held) is in the same circuit, and every cell of
a corner in the same two sessions.

Leakage of a state: VDD x the current its copy returns through VGND and VNB, in nW; the
supply and input sources' current must equal it (leakbench.KCL_RELATIVE or KCL_FLOOR_A).
"""
import re
from pathlib import Path

from . import kitchar, leakbench, pair, tools

_PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def states(kind):
    """[(label, {d, en, q}: 0|1)]: latch or flop states (see the module doc); comb: the
    clock pin 0 and 1 (labelled as plankstack.leakbench labels the pulser's states)."""
    out = []
    if kind == "comb":
        return [(f"CLK={c}", {"en": c}) for c in (0, 1)]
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
# (each step 1.5 ns or more: the kit's flop at ss clocks Q in about 0.6 ns)
WRITE = {"latch": {"en_close": 2.5, "d_set": 4.0, "end": 6.0},
         "flop": {"clk_up": 1.0, "clk_down": 2.5, "clk_final": 4.0, "d_set": 5.5, "end": 7.0}}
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


def deck(cells, corner, final=None):
    """One circuit, one flattened copy per state of each cell; cells: [(tag, cell, netlist,
    kit_side, kind)], kind latch, flop or comb (the pulser: its clock 0 and 1, nothing
    held). final None: session A, a transient that writes each copy's value and sets its
    inputs, its last point written to a raw file; final {node: V}: session B, the operating
    point with .nodeset on every node at A's last values. Returns (text, [(tag, label, k,
    state, kind)], vdd)."""
    from .margin import flatten
    s = pair.corner_settings(corner)
    vdd = float(s["vdd"])
    lines = [f"* plankstack.seqleak: leakage per state at {corner} "
             f"({'the write' if final is None else 'the operating point'})",
             pair.lib_line(corner),
             f".temp {s['temp_c']}", f".option {tools.LEAKAGE_OPTIONS}"]
    labels, nodes, k = [], [], 0
    for tag, cell, netlist, kit_side, kind in cells:
        roles = ("clock", "q") if kind == "comb" else ("d", "clock", "q")
        pin = {r: pair.pin_of(cell, kit_side, r) for r in roles}
        for label, st in states(kind):
            p = f"s{k}"
            pins = {"VPWR": f"sup{k}", "VPB": f"sup{k}", "VGND": f"ret{k}", "VNB": f"ret{k}",
                    pin["clock"]: f"en{k}", pin["q"]: f"q{k}"}
            if "d" in pin:
                pins[pin["d"]] = f"d{k}"
            cards = flatten(netlist, cell, p, pins)
            lines += cards
            nodes += [x for x in _nodes(cards) if x not in nodes]
            w = WRITE.get(kind)
            if final is not None or kind == "comb":
                d, en = f"{vdd * st.get('d', 0):g}", f"{vdd * st['en']:g}"
            elif kind == "latch":
                d = _pwl([(0, st["q"]), (w["d_set"], st["d"])], vdd)
                en = _pwl([(0, 1), (w["en_close"], st["en"])], vdd)
            else:
                d = _pwl([(0, st["q"]), (w["d_set"], st["d"])], vdd)
                en = _pwl([(0, 0), (w["clk_up"], 1), (w["clk_down"], 0), (w["clk_final"], st["en"])], vdd)
            lines += [f"vsup{k} sup{k} 0 {vdd:g}", f"vret{k} ret{k} 0 0", f"ven{k} en{k} 0 {en}"]
            if "d" in pin:
                lines.append(f"vd{k} d{k} 0 {d}")
            labels.append((tag, label, k, st, kind))
            k += 1
    if final is None:
        end = max(w["end"] for w in WRITE.values())
        lines += [".control", "set filetype=ascii", f"tran 10p {end:g}n",
                  "linearize", "write final.raw " + " ".join(f"v({x})" for x in nodes), ".endc", ".end", ""]
    else:
        lines += [f".nodeset v({x})={final[x]:.9g}" for x in nodes if x in final]
        ctl = ["op"]
        for tag, label, k, st, kind in labels:
            inputs = f"i(ven{k})" + ("" if kind == "comb" else f" + i(vd{k})")
            ctl += [f"let r{k} = i(vret{k})", f"let s{k} = -(i(vsup{k}) + {inputs})",
                    f"let q{k} = v(q{k})", f"print r{k}", f"print s{k}", f"print q{k}"]
        lines += [".control", *ctl, ".endc", ".end", ""]
    return "\n".join(lines), labels, vdd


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


def run(corner):
    """{column: {state label: nW}} at a corner: our latch (latch), the pulser (pulser), the
    kit's latch (kit_latch) and flop (kit_flop), each cell's C netlist of leakbench's
    extraction folder; two ngspice sessions for all (the write, the operating point)."""
    cells = [("latch", pair.LATCH, leakbench.extraction(pair.LATCH, leakbench.our_mag(pair.LATCH)).c, False, "latch"),
             ("pulser", pair.PULSER, leakbench.extraction(pair.PULSER, leakbench.our_mag(pair.PULSER)).c, False, "comb"),
             ("kit_latch", pair.KIT_LATCH,
              leakbench.extraction(pair.KIT_LATCH, kitchar.kit_mag(pair.KIT_LATCH)).c, True, "latch"),
             ("kit_flop", pair.KIT_FLOP,
              leakbench.extraction(pair.KIT_FLOP, kitchar.kit_mag(pair.KIT_FLOP)).c, True, "flop")]
    folder = pair.run_folder("leak", corner)
    text_a, labels, vdd = deck(cells, corner)

    def compute():
        (folder / "final.raw").unlink(missing_ok=True)
        tools.ngspice(text_a, folder, "write")
        if not (folder / "final.raw").is_file():
            raise RuntimeError(f"seqleak {corner}: the write wrote no final.raw; see {folder / 'write.log'}")
        final = read_raw_last(folder / "final.raw")
        text, labels, vdd = deck(cells, corner, final=final)
        log = tools.ngspice(text, folder, "leak")
        gave_up = tools.op_gave_up(log)
        if gave_up:
            raise RuntimeError(f"seqleak {corner}: operating point not converged ('{gave_up}'); see {folder / 'leak.log'}")
        vals = {m.group(1).lower(): float(m.group(2)) for m in _PRINTED.finditer(log)}
        out = {tag: {} for tag, *_ in cells}
        for tag, label, k, st, kind in labels:
            for key in (f"r{k}", f"s{k}", f"q{k}"):
                if key not in vals:
                    raise RuntimeError(f"seqleak {corner}: no {key} printed; see {folder / 'leak.log'}")
            r, s_, q = vals[f"r{k}"], vals[f"s{k}"], vals[f"q{k}"]
            if kind != "comb" and abs(q - vdd * st["q"]) > pair.SETTLED * vdd:
                raise RuntimeError(f"seqleak {corner} {tag} {label}: Q settled at {q:.3g} V, not the value held")
            if abs(s_ - r) > max(leakbench.KCL_RELATIVE * abs(r), leakbench.KCL_FLOOR_A):
                raise RuntimeError(f"seqleak {corner} {tag} {label}: sources deliver {s_} A, ground pins return {r} A")
            out[tag][label] = r * vdd * 1e9
        return out
    # both sessions in this corner's run folder, one after the other; the write's deck names
    # everything the operating point's is made from (its nodesets are the write's output)
    return pair.cached(folder, "results", pair.fingerprint(text_a, []), compute)
