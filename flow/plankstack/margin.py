"""Margin benches of the pulsed latch (scope keys pulse_vs_write_ss, keeper_overpowered)
and its retention: each figure and its gate. The failing cases (a narrower pulse, a
stronger keeper, the keeper cut: scope key plat_2_keeper_cut) are the tests': patches or
copies of the cells' sources and netlists that tests/test_margin.py and
tests/test_keeper_cut.py make and run through these same benches.

Nothing here names a net of the layout: the latch's storage node x and its inverse xb
are found in each extracted netlist from its devices (storage_nodes): x is the terminal
of the write gate's nfet (gate P, the other terminal D) that is not D; xb is the output
of the inverter whose gates are x (an nfet and a pfet, gate x, each with one terminal on
a rail and the other on the same net); the keeper is every device whose gate is xb and
one terminal x.

- pulse_vs_write (ss): the pulse width at the farthest latch of the pair (plankstack.pair's
  element, R+C, CLK at the datasheet's slew; 50 % to 50 % of P at that latch's enable pin)
  against the latch's write time: P held high, D a ramp at the datasheet's slew, from
  D's 50 % until x is within 10 % of VDD of its new rail (the keeper fighting, xb
  following), the slower D edge. Gate: width >= (1 + PULSE_MARGIN) x write time.
- keeper_overpowered (ss and ff): the latch flattened (its nets as they are), P at VDD,
  D at the new value, the keeper's gate xb held at the rail that turns the keeper fully
  against the write (the keeper at its strongest: its loop broken at xb, which the write
  would otherwise turn off); x settles where the write path and the keeper balance. The
  keeper's switching point: the x at which the inverter x -> xb gives xb = x (a DC
  sweep of x). Margin = how far x lies past the switching point, towards the new value,
  as a fraction of VDD, for writing 0 and 1; gate: each >= KEEPER_MARGIN.
- retention (ss, the leakiest corner): each latch netlist given (the library's; the
  tests add the keeper-cut copy) written with one pulse, then P low for RETENTION_US with
  D toggling every TOGGLE_NS; the value is kept if Q is within 10 % of VDD of it at the
  end and never crossed VDD/2 on the way.

Run: PYTHONPATH=flow python3 -m plankstack.margin
"""
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import extract, kit, pair, paths, tools

PULSE_MARGIN = 0.5        # the pulse at the farthest latch at least 1.5 x the write time (ss)
KEEPER_MARGIN = 0.2       # x at least 0.2 VDD past the keeper's switching point
RETENTION_US = 10000.0    # hold time of the retention bench (10 ms)
TOGGLE_NS = 100000.0      # D toggles every 100 us while held
TMAX_RETENTION_NS = 10000.0  # largest time step of the hold, a tenth of D's toggle period (each D ramp is a
                              # breakpoint, so each edge is still stepped through; Q moves only by leakage between)
RETENTION_CORNER = "ss"
KEEPER_CORNERS = ("ss", "ff")
PULSE_CORNER = "ss"
MARGIN_RE = re.compile(r"^MARGIN[ \t]+(\S+)[ \t]+(.*)$", re.M)


# ------------------------------------------------------------------ netlist reading
@dataclass(frozen=True)
class StorageNodes:
    x: str
    xb: str
    keeper: tuple            # device instance names
    write_n: str


def storage_nodes(netlist, cell=pair.LATCH):
    """x, xb and the keeper of a latch's extracted netlist, from its devices."""
    net = extract.parse_subckt(Path(netlist).read_text(), cell)
    en = pair.pin_of(cell, False, "clock")
    d = pair.pin_of(cell, False, "d")
    devs = [(inst, [extract.net_of(t) for t in terms], model) for inst, terms, model, _ in net.devices]
    writes = [(inst, t) for inst, t, m in devs if "nfet" in m and t[1] == en and d in (t[0], t[2])]
    if len(writes) != 1:
        raise ValueError(f"{cell}: {len(writes)} write nfets (gate {en}, a terminal on {d})")
    inst, t = writes[0]
    x = t[2] if t[0] == d else t[0]
    rails = {"VGND", "VPWR"}
    inv = {}
    for _, t, m in devs:
        if t[1] == x and (t[0] in rails) != (t[2] in rails):
            inv.setdefault(t[2] if t[0] in rails else t[0], set()).add("n" if "nfet" in m else "p")
    xbs = [k for k, v in inv.items() if v == {"n", "p"}]
    if len(xbs) != 1:
        raise ValueError(f"{cell}: {len(xbs)} inverters from x ({x}): {xbs}")
    xb = xbs[0]
    keeper = tuple(i for i, t, m in devs if t[1] == xb and x in (t[0], t[2]))
    if not keeper:
        raise ValueError(f"{cell}: no keeper (gate {xb}, a terminal on {x})")
    text = Path(netlist).read_text()

    def root(name):
        """The net's own node: Magic's name of an unlabelled net ends in '#'."""
        return f"{name}#" if re.search(rf"(?<![\w.#]){re.escape(name)}#", text) else name
    return StorageNodes(root(x), root(xb), keeper, inst)


def flatten(netlist, cell, prefix, pins):
    """The .subckt body of cell as top-level cards: each pin's node on the node pins[pin]
    maps it to (a pin's R network's inner nodes prefixed), every other node prefixed
    `<prefix>_`, instance names prefixed."""
    out, inside = [], False
    for line in extract.join_continuations(Path(netlist).read_text()):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            inside = tok[1] == cell
            continue
        if not inside:
            continue
        if key == ".ends":
            break
        if key[0] not in "xrc":
            continue
        name = tok[0]
        plain = [t for t in tok[1:] if "=" not in t]
        rest = [t for t in tok[1:] if "=" in t]
        nodes = plain[:-1] if key[0] == "x" else plain[:2]
        tail = plain[-1:] if key[0] == "x" else plain[2:]

        def ren(node):
            return pins[node] if node in pins else node_name(prefix, node)
        out.append(" ".join([f"{key[0]}{prefix}_{name}"] + [ren(n) for n in nodes] + tail + rest))
    if not out:
        raise ValueError(f"no .subckt {cell} in {netlist}")
    return out


def node_name(prefix, net):
    return f"{prefix}_{net}".replace("#", "h")


def _deck_head(corner, title):
    s = pair.corner_settings(corner)
    return float(s["vdd"]), [f"* plankstack.margin: {title} at {corner}",
                             pair.lib_line(corner),
                             f".temp {s['temp_c']}"]


def read_margins(log, expect, where=""):
    """{tag: [numbers]} of a deck's MARGIN lines: every tag of expect there, each with
    numbers only; a tag missing, printed twice, or a word that is not a number (ngspice's
    failed `meas` prints none) stops the bench."""
    found = [(m.group(1), m.group(2).split()) for m in MARGIN_RE.finditer(log)]
    tags = [t for t, _ in found]
    missing = [t for t in expect if t not in tags]
    twice = sorted({t for t in tags if tags.count(t) > 1})
    if missing or twice:
        raise RuntimeError(f"margin: ngspice printed {'no ' + ', '.join(missing) if missing else ''}"
                           f"{' and ' if missing and twice else ''}{'twice: ' + ', '.join(twice) if twice else ''}; "
                           f"{where}\n{log[-2000:]}")
    out = {}
    for tag, words in found:
        try:
            out[tag] = [float(w) for w in words]
        except ValueError:
            raise RuntimeError(f"margin: {tag} printed {' '.join(words)!r}, not numbers; {where}") from None
        if not words:
            raise RuntimeError(f"margin: {tag} printed nothing; {where}")
    return out


def run(text, folder, name, expect, netlists=()):
    """Run a deck in its own run folder; its MARGIN lines {tag: [numbers]}, every tag of
    expect among them (read_margins; pair.cached(): keyed on the deck's bytes, which name
    every netlist it includes by path, and those netlists' bytes; computed under the
    folder's lock, written atomically)."""
    netlists = list(netlists) or [Path(p) for p in re.findall(r'^\.include "([^"]+)"', text, re.M)]

    def compute():
        log = tools.ngspice(text, folder, name)
        return read_margins(log, expect, f"see {Path(folder) / (name + '.log')}")
    return pair.cached(folder, name, pair.fingerprint(text, netlists), compute)


def folder(*parts):
    """build/pair/margin/<parts>: the flow's margin benches, a run folder per deck."""
    return pair.run_folder("margin", *parts)


def latch_pins(cell=pair.LATCH):
    return {p: pair.pin_of(cell, False, r) for p, r in (("d", "d"), ("en", "clock"), ("q", "q"))}


def rails():
    return {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


# ------------------------------------------------------------------ pulse against write
def pulse_width_deck(corner):
    """The pulse at the farthest latch of the pair, CLK at the datasheet's slew."""
    el = pair.pulsed("pair", "pair", pair.LATCH, pair.our_netlist(pair.LATCH), False, corner)
    vdd, lines = _deck_head(corner, "pulse width at the farthest latch")
    r = pair.ramp_ns(pair.datasheet_slew())
    far = f"xdut.p{pair.LINE_SLICES}"
    lines += [f'.include "{Path(x).resolve()}"' for x in el.netlists]
    lines += [el.body, f"vvdd vdd 0 {vdd:g}", "vgnd vss 0 0",
              f"vclk clk 0 pwl(0 0 0.1n 0 {0.1 + r:.6g}n {vdd:g})", "vd d 0 0",
              "xdut clk d q vdd vss dut_pair", f"cq q 0 {pair.q_load_pf() * 1e-12:.9g}",
              ".control", f"option noinit {tools.TRANSIENT_SOLVER}", f"save clk {far}", "tran 1p 4n 0 5p",
              f"meas tran w trig v({far}) val={vdd / 2:.9g} rise=1 targ v({far}) val={vdd / 2:.9g} fall=1",
              f"meas tran pk max v({far})",
              "echo MARGIN width $&w $&pk", ".endc", ".end", ""]
    return el.netlists, "\n".join(lines)


def write_time_deck(corner, netlist=None):
    """The latch alone, P held high, D a ramp each way: D's 50 % to x within 10 %."""
    netlist = netlist or pair.our_netlist(pair.LATCH)
    sn = storage_nodes(netlist)
    pins = latch_pins()
    vdd, lines = _deck_head(corner, "write time of the latch (P high)")
    r = pair.ramp_ns(pair.datasheet_slew())
    x = node_name("l", sn.x)
    nodes = dict(rails(), **{pins["d"]: "d", pins["en"]: "vdd", pins["q"]: "q"})
    lines += flatten(netlist, pair.LATCH, "l", nodes)
    lines += [f"vvdd vdd 0 {vdd:g}", "vd d 0 pwl(0 0 1n 0)", f"cq q 0 {pair.q_load_pf() * 1e-12:.9g}",
              ".control", f"option noinit {tools.TRANSIENT_SOLVER}", f"save d q {x}"]
    t0 = 0.5
    for edge, (v0, v1) in (("rise", (0, vdd)), ("fall", (vdd, 0))):
        settle = f"{0.9 * vdd:.9g} rise=last" if v1 > v0 else f"{0.1 * vdd:.9g} fall=last"
        lines += [f"alter @vd[pwl] = [ 0 {v0:g} {t0}n {v0:g} {t0 + r:.6g}n {v1:g} ]",
                  "tran 1p 3n 0 5p",
                  f"meas tran tw_{edge} trig v(d) val={vdd / 2:.9g} cross=1 targ v({x}) val={settle}",
                  f"echo MARGIN write_{edge} $&tw_{edge}", "destroy all"]
    lines += [".endc", ".end", ""]
    return (Path(netlist),), "\n".join(lines)


@dataclass
class PulseMargin:
    corner: str
    width_ns: float
    peak_v: float
    write_rise_ns: float
    write_fall_ns: float

    @property
    def write_ns(self):
        return max(self.write_rise_ns, self.write_fall_ns)

    @property
    def ratio(self):
        return self.width_ns / self.write_ns


def pulse_gate(width_ns, write_ns):
    """pulse_vs_write's gate: the width at least (1 + PULSE_MARGIN) x the write time."""
    return width_ns >= (1 + PULSE_MARGIN) * write_ns


def pulse_vs_write(corner=PULSE_CORNER):
    """The pulse at the farthest latch against the latch's write time: the width deck in
    folder(corner, "pulse_width"), the write time in folder(corner, "write")."""
    nl, text = pulse_width_deck(corner)
    w = run(text, folder(corner, "pulse_width"), "pulse_width", ("width",))
    nl2, text2 = write_time_deck(corner)
    t = run(text2, folder(corner, "write"), "write", ("write_rise", "write_fall"))
    return PulseMargin(corner, float(w["width"][0]) * 1e9, float(w["width"][1]),
                       float(t["write_rise"][0]) * 1e9, float(t["write_fall"][0]) * 1e9)


# ------------------------------------------------------------------ keeper overpowered
def keeper_deck(corner, netlist=None):
    """Two flattened copies: f (the fight: P high, D the new value, xb forced against the
    write) and s (x swept: the switching point of x -> xb)."""
    netlist = netlist or pair.our_netlist(pair.LATCH)
    sn = storage_nodes(netlist)
    pins = latch_pins()
    vdd, lines = _deck_head(corner, "keeper against the write")
    fx, fxb = node_name("f", sn.x), node_name("f", sn.xb)
    sx, sxb = node_name("s", sn.x), node_name("s", sn.xb)
    lines += flatten(netlist, pair.LATCH, "f", dict(rails(), **{pins["d"]: "fd", pins["en"]: "vdd",
                                                                  pins["q"]: "fq", sn.xb: "fxbf"}))
    lines += flatten(netlist, pair.LATCH, "s", dict(rails(), **{pins["d"]: "0", pins["en"]: "0",
                                                                  pins["q"]: "sq", sn.x: "sxf"}))
    lines += [f"vvdd vdd 0 {vdd:g}", "vfd fd 0 0", "vfxb fxbf 0 0", "vsx sxf 0 0",
              ".control", f"option {tools.LEAKAGE_OPTIONS}"]
    for new, (d, xb) in (("0", (0, 0)), ("1", (vdd, vdd))):
        lines += [f"alter vfd dc = {d:g}", f"alter vfxb dc = {xb:g}", "op",
                  f"echo MARGIN fight{new} $&v({fx})"]
    lines += [f"dc vsx 0 {vdd:g} 0.0005",
              f"meas dc vm when v({sxb})=v(sxf)",
              "echo MARGIN switch $&vm", ".endc", ".end", ""]
    return (Path(netlist),), "\n".join(lines)


@dataclass
class KeeperMargin:
    corner: str
    vdd: float
    x_write0: float          # x where the write of 0 and the keeper balance
    x_write1: float
    switch: float            # the keeper's (x -> xb inverter's) switching point

    @property
    def margin0(self):
        return (self.switch - self.x_write0) / self.vdd

    @property
    def margin1(self):
        return (self.x_write1 - self.switch) / self.vdd

    @property
    def margin(self):
        return min(self.margin0, self.margin1)


def keeper_gate(margin):
    return margin >= KEEPER_MARGIN


def keeper_overpowered(corner, netlist=None, into=None):
    """The keeper against the write (keeper_deck) of the latch netlist (default the
    library's), in <into>/keeper (default the flow's folder(corner))."""
    nl, text = keeper_deck(corner, netlist)
    r = run(text, Path(into or folder(corner)) / "keeper", "keeper", ("fight0", "fight1", "switch"))
    vdd = float(pair.corner_settings(corner)["vdd"])
    return KeeperMargin(corner, vdd, float(r["fight0"][0]), float(r["fight1"][0]), float(r["switch"][0]))


# ------------------------------------------------------------------ retention
def retention_deck(corner, netlists, value):
    """Each latch netlist {tag: path} as its own instance on shared D and P: one pulse
    writes value, then P low and D toggling every TOGGLE_NS for RETENTION_US."""
    vdd, lines = _deck_head(corner, f"retention of {value}")
    pins = latch_pins()
    r = pair.ramp_ns(pair.datasheet_slew())
    for tag, nl in netlists.items():
        lines.append(f'.include "{Path(nl).resolve()}"')
    # the cut copy is pl_plat_2 too: each netlist's subcircuit renamed by its tag
    t_w = 2.0                      # ns: the pulse ends
    pw = [f"0 0 0.5n 0 {0.5 + r:.6g}n {vdd:g} {1.5:.6g}n {vdd:g} {1.5 + r:.6g}n 0"]
    d = [f"0 {vdd * value:g}"]
    t, lv = t_w + 0.5, value
    end = t_w + RETENTION_US * 1e3
    while t + r < end - 1.0:
        d.append(f"{t * 1e-9:.12g} {vdd * lv:g} {(t + r) * 1e-9:.12g} {vdd * (1 - lv):g}")
        lv = 1 - lv
        t += TOGGLE_NS
    lines += [f"vvdd vdd 0 {vdd:g}", f"vp p 0 pwl({pw[0]})", f"vd d 0 pwl({' '.join(d)})"]
    for tag in netlists:
        lines.append(pair._instance(f"x{tag}", f"{pair.LATCH}_{tag}", netlists[tag],
                                    {pins["d"]: "d", pins["en"]: "p", pins["q"]: f"q{tag}"})
                     .replace(" vss", " 0"))
        lines.append(f"cq{tag} q{tag} 0 {pair.q_load_pf() * 1e-12:.9g}")
    lines += [".control", f"option noinit gmin={tools.LEAKAGE_GMIN:g}",
              "save " + " ".join(f"q{t}" for t in netlists) + " d p",
              f"tran 1n {end * 1e-9:.12g} 0 {TMAX_RETENTION_NS:g}n"]
    for tag in netlists:
        ext = "min" if value else "max"
        lines += [f"meas tran qx_{tag} {ext} v(q{tag}) from={t_w * 1e-9:.12g} to={end * 1e-9:.12g}",
                  f"meas tran qe_{tag} find v(q{tag}) at={(end - 0.5) * 1e-9:.12g}",
                  f"echo MARGIN {tag} $&qx_{tag} $&qe_{tag}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tagged_copy(netlist, tag, into):
    """The latch netlist with its subcircuit renamed <cell>_<tag> (two copies of one cell in
    a deck), written into the folder `into`."""
    cell = pair.LATCH
    text = Path(netlist).read_text()
    out = re.sub(rf"^(\.subckt\s+){cell}(\s)", rf"\g<1>{cell}_{tag}\g<2>", text, flags=re.M | re.I)
    out = re.sub(rf"^(\.ends\s+){cell}\s*$", rf"\g<1>{cell}_{tag}", out, flags=re.M | re.I)
    return pair.write_if_changed(Path(into) / f"{cell}_{tag}.pex.spice", out)


@dataclass
class Retention:
    value: int
    vdd: float
    extreme: float           # Q's worst excursion towards the other value after the write
    end: float               # Q at the end

    @property
    def kept(self):
        rail = self.vdd * self.value
        on_side = self.extreme > self.vdd / 2 if self.value else self.extreme < self.vdd / 2
        return on_side and abs(self.end - rail) <= pair.SETTLED * self.vdd


def retention(netlists, corner=RETENTION_CORNER, name="retention", into=None):
    """{tag: {value: Retention}} for each latch netlist {tag: path}: a deck per value, each
    in its run folder <into>/<name><value> (default the flow's folder(corner); a deck with
    a damaged copy in the caller's), the tagged copies in <into>/netlists."""
    into = Path(into or folder(corner))
    copies = {tag: tagged_copy(nl, tag, into / "netlists") for tag, nl in netlists.items()}
    vdd = float(pair.corner_settings(corner)["vdd"])
    out = {tag: {} for tag in netlists}
    for value in (0, 1):
        r = run(retention_deck(corner, copies, value), into / f"{name}{value}", f"{name}{value}", tuple(netlists))
        for tag in netlists:
            out[tag][value] = Retention(value, vdd, float(r[tag][0]), float(r[tag][1]))
    return out


def main(argv=None):
    """Print every margin figure and its gate, and the latch's retention."""
    kit.check()
    argparse.ArgumentParser(description=__doc__.split("\n")[0]).parse_args(argv)
    ok = True
    p = pulse_vs_write()
    print(f"pulse_vs_write {p.corner}: pulse {p.width_ns:.4f} ns at the farthest latch, write "
          f"{p.write_ns:.4f} ns: {p.ratio:.3f} x (gate {1 + PULSE_MARGIN:.2f} x) "
          f"{'ok' if pulse_gate(p.width_ns, p.write_ns) else 'FAILS'}")
    ok &= pulse_gate(p.width_ns, p.write_ns)
    for c in KEEPER_CORNERS:
        k = keeper_overpowered(c)
        good = keeper_gate(k.margin)
        print(f"keeper_overpowered {c}: {k.margin0:.3f} / {k.margin1:.3f} VDD past "
              f"{k.switch:.4f} V (gate {KEEPER_MARGIN}) {'ok' if good else 'FAILS'}")
        ok &= good
    r = retention({"intact": pair.our_netlist(pair.LATCH)})
    for tag, per in r.items():
        kept = all(x.kept for x in per.values())
        print(f"retention {tag}: " + ", ".join(f"{v} {'kept' if x.kept else 'LOST'}" for v, x in per.items()))
        ok &= kept
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
