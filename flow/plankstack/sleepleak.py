"""The sleep-leakage bench of pl_bshift8: the supply power of a powered netlist in the
sleep state, for each of the 256 parked values of Dq, at each leakage corner.

One tool for both builds: the RTL on sky130_fd_sc_hd (h8b's routed netlist,
build/hd/final/pl_bshift8.v, with the kit's cell SPICE) and later the tiled macro (its
netlist with our own extracted subcircuits); --netlist and --spice name them.

The state (INPUTS): SLEEP = 1, CLK = 0, D = SH = DIR = 0 (every input port other than
SLEEP at 0); outputs float. SLEEP forces Dq = PARK, SHq = DIRq = 0 by the flops'
asynchronous set/reset, so the state with Dq = v is the build with PARK = v: each Dq[i]
flop is a set flop (dfstp) where bit i of v is 1 and a reset flop (dfrtp) where it is 0,
its SET_B or RESET_B (both active low) on the net it had. Dq[i] is found by tracing the
flop's D pin back through buffers to port D[i]; the substitution is checked against a
real re-synthesis at PARK 00, ff and b2 (tests/test_sleepleak.py).

The bench (bench, switched_deck): one copy of the circuit per ngspice session, every
state an operating point of its own, the states changed by `alter` between them. Each
Dq flop is in the circuit as both its set and its reset flop, each returning through a
0 V source of its own, each output joined to the Dq net by a switch (a resistor of
R_ON or R_OFF); state v closes the set flop's switches where bit i of v is 1, the
reset flop's elsewhere, and counts the return of the flops it closes (the other hangs
on its open switch, its output floating, its current not counted): electrically the
build with PARK = v. (Many states as copies of the circuit in one deck, each on its own
sources with one .op, was far slower: 8 copies took 111 s where one took 5.5 s, the
subcircuit expansion and the Newton iterations growing faster than the circuit; a
session per state spends 5 s of its 5.5 s loading.) Leakage of a state = VDD x the
current the circuit returns through its ground pins (VGND, VNB, on 0 V sources), the
project's convention (plankstack.tools: gmin LEAKAGE_GMIN, LEAKAGE_OPTIONS; a run whose
operating point was not reached by Newton iteration is refused); the current the supply
and input sources deliver must equal the current every ground source returns
(plankstack.leakbench.KCL_RELATIVE or KCL_FLOOR_A). Every net's voltage at the operating
point must be its logic value (within SETTLED x VDD) as the evaluator (below) gives it
for the build with PARK = v, and the Dq read from the Dq flops' Q must be v; else the run
is refused. The states are split evenly over tools.jobs() sessions of one thread each, at
most STATES_PER_DECK in one. Each session's result is cached under
build/sleepleak/cache/ by the sha256 of its inputs (the deck's text, which holds the
cells' subcircuits, the model library's text and this code), so a re-run with unchanged
inputs is immediate. plain() simulates a netlist as it is (no switch), the reference the
switched bench is held to (a re-synthesis at PARK = v, tests/test_sleepleak.py).

Beside it, for reference only, the kit's Liberty leakage of the same states: the sum
over instances of the cell's leakage_power whose `when` holds in the state, the cell's
cell_leakage_power where none does (a cell absent from the Liberty, the tap and fill
cells, counts 0 and is named). The pin values come from an evaluator of the Liberty
`function` attributes of the netlist's cells, the flops' Q from their set/reset.

The independent check (cell_sum, check): the sum of single-cell ngspice leakages, each
distinct (cell, input state) an operating point of its own in a one-instance deck per
cell (inputs on their own sources, altered between states), the pin values from the
evaluator. It agrees with the bench within CHECK_RELATIVE per state (see there why).

The kit's models have a bad point at ss (kit_liberty.md): sky130_fd_pr__pfet_01v8_hvt with
W = 0.42 um and L = 0.45 to 0.5 um leaks microamps at 100 C. bad_point_devices() lists the
build's cells whose SPICE has such a device; where there are any, those instances return
through a 0 V source of their own, and the summary gives every corner's figures also
without their current (the same operating points).

Run: PYTHONPATH=flow python3 -m plankstack.sleepleak [--netlist N] [--spice S]
     [--corner tt ...] [--states N] [--synth]
"""
import argparse
import concurrent.futures
import hashlib
import json
import random
import re
import sys
import time
from dataclasses import dataclass, field  # noqa: F401
from pathlib import Path

from . import kit, leakbench, paths, signoff, tools

TOP = "pl_bshift8"
RTL = paths.ROOT / "rtl" / f"{TOP}.v"
DEFAULT_NETLIST = paths.BUILD / "hd" / "final" / f"{TOP}.v"
HD = "sky130_fd_sc_hd"
NSTATES = 256                  # every value of the 8-bit Dq
DQ_PORT = "D"                  # Dq[i] is the flop whose D traces back to port D[i]
INPUTS = {"SLEEP": 1}          # the sleep state; every other input port (CLK, D, SH, DIR) at 0
DEFAULT_INPUT = 0
# A whole block's operating point, on the project's leakage options (tools) with three
# changes, measured on the routed hd build at tt: ngspice's default abstol (1e-12 A) let
# Newton stop at points whose leakage differed by 1.8 % (state 00: 6.121e-10 A by dynamic
# gmin stepping, 6.014e-10 A by spice3 gmin stepping), a current step as large as a
# gate's leakage; at 1e-18 A every way gives the same figure to seven digits. noopiter
# goes to gmin stepping without the first Newton from ngspice's initial guess, which did
# not converge on state 00 (nor did source stepping: ngspice fell back to a transient
# operating point, 55 uA) and took 20 s on the states it did. Ten gmin steps instead of
# a hundred reach the same points (16 states: equal to the last digit) in half the time.
BLOCK_OPTIONS = {"gminsteps": "10", "abstol": "1e-18", "noopiter": None}
STATES_PER_DECK = 128          # operating points per ngspice session at most (the session holds one copy of the circuit)
SETTLED = 0.10                 # a net's voltage within this fraction of VDD of its logic value
POWER_PINS = ("VPWR", "VPB")   # of the cells: to the copy's supply
GROUND_PINS = ("VGND", "VNB")  # to the copy's 0 V return source
# The swap that parks a Dq flop at the other value: set flop <-> reset flop of the same
# drive, the active-low set/reset pin renamed, its net kept.
PARK_SWAP = {"dfrtp": ("dfstp", "RESET_B", "SET_B"), "dfstp": ("dfrtp", "SET_B", "RESET_B"),
             "dfrbp": ("dfsbp", "RESET_B", "SET_B"), "dfsbp": ("dfrbp", "SET_B", "RESET_B")}
# The independent check: bench and cell sum agree per state within this. Both are the same
# devices at the same bias (every net at a rail: a cell's output is held by an on device
# against picoamps of leakage, microvolts off its rail), so they differ only by the
# currents a cell draws through its input pins, which the cell sum's input sources supply
# and the bench's driving cells return (junction and gate currents of a gate, orders
# below the channel's), and by the solver's tolerances. Measured on the Yosys netlist at
# tt, 24 states: 3.4e-7 at most. 0.1 % leaves that margin for the other corners and a
# routed netlist; a factor of 2, a wrong state and a dropped instance that carries more
# than 0.1 % of the state's leakage exceed it.
CHECK_RELATIVE = 1e-3
# The substitution (the switched bench at v) against a re-synthesis at PARK = v simulated
# as it is (plain): the same cells in the same states, so the same figure to the solver's
# tolerance (measured 3e-7 at PARK 00, tt).
RESYNTH_RELATIVE = 1e-4
# gmin 1e-18 S (kit_liberty.md's) against the project's 1e-21 S at tt: the
# gmin current, VDD x gmin across each junction, is about 1e-18 A per node at 1e-18 S,
# against picoamps per cell here. Measured 3.6e-6 at most on 4 states; held within this.
GMIN_RELATIVE = 1e-4
# The kit's bad point (kit_liberty.md): pfet_01v8_hvt, W 0.42 um, L 0.45 to 0.5 um.
BAD_POINT = {"model": "sky130_fd_pr__pfet_01v8_hvt", "w_um": 0.42, "l_um": (0.45, 0.50)}


def run_folder(*parts, out=None):
    """<out or build/sleepleak>/<parts>: one folder for every process of a run (make and
    each pytest worker), its sessions run under the folder's lock and kept by content."""
    base = Path(out) if out else paths.BUILD / "sleepleak"
    d = base.joinpath(*parts)
    d.mkdir(parents=True, exist_ok=True)
    return d


def hexv(v):
    return f"{v:02x}"


def corner_settings(corner):
    return leakbench.corner_settings(corner)


def default_spice():
    return kit.hd_spice()


def liberty_path(corner):
    return kit.hd_liberty(corner_settings(corner)["liberty"])


# ------------------------------------------------------------------ Verilog netlist
@dataclass
class Inst:
    name: str
    cell: str
    pins: dict          # pin -> net (a net name, or the constants 1'b0 / 1'b1)


@dataclass
class Netlist:
    top: str
    ports: dict         # port bit (D[3], CLK) -> input | output | inout
    insts: list = field(default_factory=list)

    def copy(self, insts=None):
        return Netlist(self.top, dict(self.ports), [Inst(i.name, i.cell, dict(i.pins)) for i in (insts or self.insts)])


_TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|\S")


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"^\s*`[^\n]*", " ", text, flags=re.M)
    return _TOKEN.findall(text)


def _name(tok):
    return tok[1:] if tok.startswith("\\") else tok


def _const(tok):
    m = re.fullmatch(r"\d+'([bBhHdD])([0-9a-fA-F_]+)", tok)
    if not m:
        return None
    v = int(m.group(2).replace("_", ""), {"b": 2, "h": 16, "d": 10}[m.group(1).lower()])
    if v not in (0, 1):
        raise ValueError(f"constant {tok} on a one-bit pin")
    return f"1'b{v}"


def read_netlist(path, top=None):
    """A structural Verilog netlist (yosys's or OpenROAD's write_verilog): its ports by bit
    and its instances with named connections; `assign a = b` joins two nets (a keeps b's
    name). Refuses what it does not read (concatenations, expressions, a missing module)."""
    toks = _tokens(Path(path).read_text())
    modules, i = {}, 0
    while i < len(toks):
        if toks[i] == "module":
            j = toks.index("endmodule", i)
            modules[_name(toks[i + 1])] = toks[i + 2:j]
            i = j + 1
        else:
            i += 1
    if not modules:
        raise ValueError(f"{path}: no module")
    top = top or (TOP if TOP in modules else list(modules)[-1])
    if top not in modules:
        raise ValueError(f"{path}: no module {top}")
    toks = modules[top]
    ports, ranges, insts, aliases = {}, {}, [], {}
    # statements end at ';'
    stmts, cur = [], []
    for t in toks:
        if t == ";":
            stmts.append(cur)
            cur = []
        else:
            cur.append(t)
    header = stmts.pop(0) if stmts else []
    # ANSI header declarations: input wire [7:0] D, ...
    decls = []
    if any(t in ("input", "output", "inout") for t in header):
        body, depth, cur = [], 0, []
        for t in header[header.index("(") + 1:] if "(" in header else []:
            if t == "(":
                depth += 1
            elif t == ")":
                if depth == 0:
                    break
                depth -= 1
            if t == "," and depth == 0:
                body.append(cur)
                cur = []
            else:
                cur.append(t)
        body.append(cur)
        last = None
        for d in body:
            if d and d[0] in ("input", "output", "inout"):
                last = d[0]
                decls.append(d)
            elif d and last:
                decls.append([last] + d)
    for s in stmts:
        if s and s[0] in ("input", "output", "inout", "wire", "tri", "reg", "supply0", "supply1"):
            decls.append(s)
        elif s and s[0] == "assign":
            # assign a = b (a one-bit net each)
            eq = s.index("=")
            lhs, rhs = _bit(s[1:eq]), _bit(s[eq + 1:])
            aliases[lhs] = rhs
        elif s and s[0] in ("parameter", "localparam", "specify"):
            continue
        elif s:
            try:
                insts.append(_instance(s, path))
            except (IndexError, KeyError) as e:
                raise ValueError(f"{path}: a statement that does not parse ({e!r}): {' '.join(s)[:200]}") from None
    for d in decls:
        kind = d[0]
        rest = [t for t in d[1:] if t not in ("wire", "reg", "signed", "tri")]
        rng = None
        if rest and rest[0] == "[":
            k = rest.index("]")
            msb, lsb = int(rest[1]), int(rest[3])
            rng = (msb, lsb)
            rest = rest[k + 1:]
        names = [_name(t) for t in rest if t != ","]
        for n in names:
            if rng:
                ranges[n] = rng
            if kind in ("input", "output", "inout"):
                if rng:
                    lo, hi = min(rng), max(rng)
                    for b in range(lo, hi + 1):
                        ports[f"{n}[{b}]"] = kind
                else:
                    ports[n] = kind
    net = Netlist(top, ports, insts)
    if aliases:
        def resolve(n):
            seen = 0
            while n in aliases and seen < 1000:
                n, seen = aliases[n], seen + 1
            return n
        for inst in net.insts:
            inst.pins = {p: resolve(n) for p, n in inst.pins.items()}
        # an output port that is an alias of another net: the port keeps its name
        for port, target in aliases.items():
            if port in ports:
                tgt = resolve(target)
                for inst in net.insts:
                    inst.pins = {p: (port if n == tgt else n) for p, n in inst.pins.items()}
    return net


def _bit(toks):
    """One net of a connection: name, name[3], a one-bit constant; else refused."""
    toks = list(toks)
    if len(toks) == 1:
        c = _const(toks[0])
        return c if c else _name(toks[0])
    if len(toks) == 4 and toks[1] == "[" and toks[3] == "]":
        return f"{_name(toks[0])}[{int(toks[2])}]"
    raise ValueError(f"a connection this reader does not take: {' '.join(toks)}")


def _instance(s, path):
    cell, k = _name(s[0]), 1
    if s[k] == "#":          # parameters of an instance: not in a gate netlist
        raise ValueError(f"{path}: instance of {cell} with parameters")
    name = _name(s[k])
    body = s[k + 2:-1]
    pins, i = {}, 0
    while i < len(body):
        if body[i] == ",":
            i += 1
            continue
        if body[i] != ".":
            raise ValueError(f"{path}: instance {name} of {cell}: connections by position are not read")
        pin = _name(body[i + 1])
        j, depth = i + 3, 1
        while depth:
            if body[j] == "(":
                depth += 1
            elif body[j] == ")":
                depth -= 1
            j += 1
        inner = body[i + 3:j - 1]
        if inner:
            pins[pin] = _bit(inner)
        i = j
    return Inst(name, cell, pins)


def write_netlist(net, path, power=("VPWR", "VGND")):
    """net as structural Verilog (a copy, a damaged netlist for a test)."""
    buses = {}
    for p, d in net.ports.items():
        m = re.fullmatch(r"(.*)\[(\d+)\]", p)
        base, b = (m.group(1), int(m.group(2))) if m else (p, None)
        buses.setdefault(base, [d, []])[1].append(b)
    nets = {n for i in net.insts for n in i.pins.values() if not n.startswith("1'b")}
    lines = [f"module {net.top} ({', '.join(buses)});"]
    for base, (d, bits) in buses.items():
        rng = "" if bits == [None] else f" [{max(bits)}:{min(bits)}]"
        lines.append(f"  {d}{rng} {base};")
    for n in sorted(nets):
        base = re.sub(r"\[\d+\]$", "", n)
        if base not in buses:
            lines.append(f"  wire {_vname(n)};")
    for i in net.insts:
        conns = ", ".join(f".{p}({_vref(n, buses)})" for p, n in i.pins.items())
        lines.append(f"  {i.cell} {_vname(i.name)} ({conns});")
    lines.append("endmodule")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def _vname(n):
    return n if re.fullmatch(r"[A-Za-z_][\w$]*", n) else f"\\{n} "


def _vref(n, buses):
    m = re.fullmatch(r"(.*)\[(\d+)\]", n)
    if n.startswith("1'b"):
        return n
    if m and m.group(1) in buses:
        return n
    return _vname(n)


# ------------------------------------------------------------------ cell SPICE
@dataclass
class Subckt:
    name: str
    pins: list
    lines: list          # the .subckt ... .ends cards, continuations joined


def read_spice(path, cells=None):
    """{cell: Subckt} of a SPICE library (the kit's cell SPICE, an extracted netlist),
    only the cells named (default every one)."""
    out, cur = {}, None
    text = Path(path).read_text()
    joined = []
    for raw in text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:]
        else:
            joined.append(raw)
    for line in joined:
        tok = line.split()
        if not tok:
            continue
        head = tok[0].lower()
        if head == ".subckt":
            cur = Subckt(tok[1], [t for t in tok[2:] if "=" not in t], [line])
        elif cur is not None:
            cur.lines.append(line)
            if head == ".ends":
                if cells is None or cur.name in cells:
                    out[cur.name] = cur
                cur = None
    return out


_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(s):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", s.lower())
    if not m:
        raise ValueError(f"not a number: {s}")
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


def _um(value):
    """A W or L of the kit's SPICE (420000u under the models' scale 1u, i.e. 0.42) or of
    Magic's extraction (0.42): the number in um."""
    v = spice_number(value)
    return v * 1e6 if v < 1e-3 else v


def bad_point_devices(subckts):
    """[(cell, device card)] of every device at the kit's bad point (BAD_POINT) in the
    subcircuits given ({cell: Subckt})."""
    lo, hi = BAD_POINT["l_um"]
    out = []
    for name, sc in sorted(subckts.items()):
        for line in sc.lines[1:]:
            tok = line.split()
            if not tok or tok[0][0] not in "xXmM" or BAD_POINT["model"] not in tok:
                continue
            params = dict(t.split("=", 1) for t in tok if "=" in t)
            w, l_ = (_um(params[k]) for k in ("w", "l")) if "w" in params and "l" in params else (None, None)
            if w is not None and abs(w - BAD_POINT["w_um"]) < 1e-4 and lo - 1e-4 <= l_ <= hi + 1e-4:
                out.append((name, line.strip()))
    return out


# ------------------------------------------------------------------ Liberty
class Liberty:
    """The cells of a Liberty file that a netlist uses: pins (direction, function), ff
    group, leakage_power groups and cell_leakage_power."""

    def __init__(self, path, cells):
        self.path = Path(path)
        text = self.path.read_text()
        self.cells = {}
        for c in sorted(set(cells)):
            m = re.search(r'\bcell\s*\(\s*"?' + re.escape(c) + r'"?\s*\)\s*\{', text)
            if m:
                self.cells[c] = _parse_cell(_group_body(text, m.end() - 1))

    def __contains__(self, cell):
        return cell in self.cells


def _group_body(text, brace):
    depth, i = 0, brace
    while True:
        ch = text[i]
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return text[brace + 1:i]
        i += 1


def _subgroups(body, kind):
    """[(argument, body)] of the groups `kind (arg) { ... }` directly in body."""
    out, i = [], 0
    pat = re.compile(r'\b(\w+)\s*\(\s*"?([^")]*)"?\s*(?:,\s*"?([^")]*)"?\s*)?\)\s*\{')
    while True:
        m = pat.search(body, i)
        if not m:
            return out
        inner = _group_body(body, m.end() - 1)
        if m.group(1) == kind:
            out.append((m.group(2), inner))
        i = m.end() + len(inner) + 1


def _attr(body, name):
    """A simple attribute of a group body, not of its subgroups."""
    flat, depth, cur = [], 0, []
    for ch in body:
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
        elif depth == 0:
            cur.append(ch)
    flat = "".join(cur)
    m = re.search(r"\b" + re.escape(name) + r'\s*:\s*"?([^";]*)"?\s*;', flat)
    return m.group(1).strip() if m else None


def _parse_cell(body):
    pins = {}
    for name, pb in _subgroups(body, "pin"):
        pins[name] = {"direction": _attr(pb, "direction"), "function": _attr(pb, "function")}
    ff = None
    for _, fb in _subgroups(body, "ff"):
        ff = {k: _attr(fb, k) for k in ("clear", "preset", "clear_preset_var1", "next_state", "clocked_on")}
    if _subgroups(body, "latch"):
        ff = {"latch": True}
    leak = [(_attr(lb, "when"), float(_attr(lb, "value"))) for _, lb in _subgroups(body, "leakage_power")]
    cl = _attr(body, "cell_leakage_power")
    return {"pins": pins, "ff": ff, "leakage": leak, "cell_leakage": float(cl) if cl is not None else None}


# Boolean expressions of Liberty: ' (postfix not), ! (prefix not), ^, & * or juxtaposition
# (and), | + (or); 0 and 1.
_EXPR_TOKEN = re.compile(r"\s*(\(|\)|!|'|\^|&|\*|\||\+|[A-Za-z_][\w\[\]]*|[01])")


def liberty_eval(expr, values):
    toks = []
    pos = 0
    expr = expr.strip()
    while pos < len(expr):
        m = _EXPR_TOKEN.match(expr, pos)
        if not m:
            raise ValueError(f"Liberty expression {expr!r}: cannot read at {expr[pos:]!r}")
        toks.append(m.group(1))
        pos = m.end()
        while pos < len(expr) and expr[pos].isspace():
            pos += 1
    k = [0]

    def peek():
        return toks[k[0]] if k[0] < len(toks) else None

    def take():
        k[0] += 1
        return toks[k[0] - 1]

    def atom():
        t = take()
        if t == "!":
            v = not atom()
        elif t == "(":
            v = orx()
            if take() != ")":
                raise ValueError(f"Liberty expression {expr!r}: ')' expected")
        elif t in ("0", "1"):
            v = t == "1"
        else:
            if t not in values:
                raise KeyError(t)
            v = bool(values[t])
        while peek() == "'":
            take()
            v = not v
        return v

    def xorx():
        v = atom()
        while peek() == "^":
            take()
            v = v != atom()
        return v

    def andx():
        v = xorx()
        while peek() is not None and peek() not in (")", "|", "+"):
            if peek() in ("&", "*"):
                take()
            v = xorx() and v
        return v

    def orx():
        v = andx()
        while peek() in ("|", "+"):
            take()
            v = andx() or v
        return v

    v = orx()
    if peek() is not None:
        raise ValueError(f"Liberty expression {expr!r}: left over {toks[k[0]:]}")
    return int(v)


# ------------------------------------------------------------------ the design and its states
class Design:
    """A powered netlist with its cells' SPICE and the Liberty of each corner it is
    evaluated with (the tt Liberty gives the functions)."""

    def __init__(self, netlist, spice=None):
        kit.check()
        self.path = Path(netlist)
        self.net = read_netlist(self.path)
        self.spice_path = Path(spice) if spice else default_spice()
        cells = {i.cell for i in self.net.insts}
        self.subckts = read_spice(self.spice_path, cells | self._swapped(cells))
        missing = sorted(cells - set(self.subckts))
        if missing:
            raise ValueError(f"{self.path}: no subcircuit in {self.spice_path.name} for {', '.join(missing)}")
        self._libs = {}
        self.lib = self.liberty("tt")
        # a cell the kit's Liberty does not hold is counted 0 in its reference (cells
        # counted 0): only a physical cell (a filler, a tap) may be one, one whose
        # subcircuit holds no device; any other is a Liberty that lacks it, or a garbled one
        for c in sorted(cells - set(self.lib.cells)):
            devices = [ln.split()[0] for ln in self.subckts[c].lines[1:] if ln.split()[:1]
                       and ln.split()[0][0] in "xXmM"]
            if devices:
                raise ValueError(f"{self.spice_path.name}: {c} holds devices ({', '.join(devices[:4])}) "
                                 f"but the kit's Liberty {liberty_path('tt').name} has no cell {c}")
        self.check_powered(self.net)
        self.dq = self.find_dq(self.net)
        self.bad = bad_point_devices({c: self.subckts[c] for c in cells})
        bad_cells = {c for c, _ in self.bad}
        self.bad_insts = {i.name for i in self.net.insts if i.cell in bad_cells}

    @staticmethod
    def _swapped(cells):
        out = set()
        for c in cells:
            for k, (other, _, _) in PARK_SWAP.items():
                if f"__{k}_" in c:
                    out.add(c.replace(f"__{k}_", f"__{other}_"))
        return out

    def liberty(self, corner):
        if corner not in self._libs:
            cells = {i.cell for i in self.net.insts} | self._swapped({i.cell for i in self.net.insts})
            self._libs[corner] = Liberty(liberty_path(corner), cells)
        return self._libs[corner]

    def check_powered(self, net):
        """Every instance has each power pin of its subcircuit connected, the supply pins to
        one net and the ground pins to another: a powered netlist."""
        sup, gnd = set(), set()
        for i in net.insts:
            for p in self.subckts[i.cell].pins:
                if p in POWER_PINS + GROUND_PINS:
                    if p not in i.pins:
                        raise ValueError(f"{self.path}: instance {i.name} ({i.cell}) has no {p}: not a powered "
                                         "netlist (power pins on every instance, write_verilog -include_pwr_gnd)")
                    (sup if p in POWER_PINS else gnd).add(i.pins[p])
        if len(sup) != 1 or len(gnd) != 1 or sup & gnd:
            raise ValueError(f"{self.path}: supply nets {sorted(sup)}, ground nets {sorted(gnd)}: one of each wanted")
        self.supply, self.ground = sup.pop(), gnd.pop()

    def pin_dir(self, cell, pin):
        c = self.lib.cells.get(cell)
        if c and pin in c["pins"]:
            return c["pins"][pin]["direction"]
        return None

    def drivers(self, net):
        """{net: (inst, pin)} of every output pin."""
        out = {}
        for i in net.insts:
            for p, n in i.pins.items():
                if self.pin_dir(i.cell, p) == "output":
                    if n in out:
                        raise ValueError(f"net {n} driven by {out[n][0].name} and {i.name}")
                    out[n] = (i, p)
        return out

    def is_buffer(self, cell):
        """A cell whose one output's function is its one input (buf, clkbuf, dlygate ...)."""
        c = self.lib.cells.get(cell)
        if not c or c["ff"]:
            return False
        ins = [p for p, d in c["pins"].items() if d["direction"] == "input"]
        outs = [d for d in c["pins"].values() if d["direction"] == "output"]
        return len(ins) == 1 and len(outs) == 1 and (outs[0]["function"] or "").strip("() ") == ins[0]

    def flops(self, net):
        return [i for i in net.insts if (self.lib.cells.get(i.cell) or {}).get("ff")]

    def find_dq(self, net):
        """[instance name of Dq[0], ..., Dq[7]]: the flop whose D pin traces back through
        buffers to port D[i], exactly one for each i."""
        drv = self.drivers(net)
        found = {}
        for f in self.flops(net):
            n, hops = f.pins.get("D"), 0
            while n in drv and self.is_buffer(drv[n][0].cell) and hops < 100:
                b = drv[n][0]
                n = next(v for p, v in b.pins.items() if self.pin_dir(b.cell, p) == "input")
                hops += 1
            m = re.fullmatch(re.escape(DQ_PORT) + r"\[(\d+)\]", n or "")
            if m and net.ports.get(n) == "input":
                found.setdefault(int(m.group(1)), []).append(f.name)
        bits = sorted(b for b in net.ports if re.fullmatch(re.escape(DQ_PORT) + r"\[\d+\]", b))
        out = []
        for b in range(len(bits)):
            names = found.get(b, [])
            if len(names) != 1:
                raise ValueError(f"Dq[{b}]: {len(names)} flops trace back to {DQ_PORT}[{b}] ({names})")
            out.append(names[0])
        if len(out) != 8:
            raise ValueError(f"{len(out)} Dq flops found, 8 wanted")
        return out

    def parked(self, v, net=None):
        """The netlist in state v: each Dq[i] flop a set flop where bit i of v is 1, a reset
        flop where it is 0 (PARK_SWAP), the set/reset pin's net kept."""
        net = (net or self.net).copy()
        by = {i.name: i for i in net.insts}
        for bit, name in enumerate(self.dq):
            inst = by[name]
            want_set = (v >> bit) & 1
            kind = re.search(r"__(\w+?)_\d+$", inst.cell)
            kind = kind.group(1) if kind else None
            if kind not in PARK_SWAP:
                raise ValueError(f"Dq[{bit}] {name}: {inst.cell} is not a set or reset flop this bench swaps")
            is_set = PARK_SWAP[kind][1] == "SET_B"
            if is_set != bool(want_set):
                other, old, new = PARK_SWAP[kind]
                inst.cell = inst.cell.replace(f"__{kind}_", f"__{other}_")
                inst.pins = {(new if p == old else p): n for p, n in inst.pins.items()}
        return net

    # -------------------------------------------------------------- logic values
    def input_levels(self, net=None):
        net = net or self.net
        out = {}
        for p, d in net.ports.items():
            if d == "input":
                out[p] = INPUTS.get(re.sub(r"\[\d+\]$", "", p), DEFAULT_INPUT)
        return out

    def evaluate(self, net):
        """{net: 0|1} of every net in the sleep state of this netlist: inputs INPUTS, the
        flops' Q from their active set/reset (a flop not held by one is refused), the
        other cells by their Liberty functions. Power nets are not in it."""
        val = dict(self.input_levels(net))
        val["1'b0"], val["1'b1"] = 0, 1
        val[self.supply], val[self.ground] = 1, 0
        pending = [i for i in net.insts if self.lib.cells.get(i.cell) and
                   any(d["direction"] == "output" for d in self.lib.cells[i.cell]["pins"].values())]
        while pending:
            left = []
            for i in pending:
                c = self.lib.cells[i.cell]
                ins = {p: val.get(i.pins.get(p)) for p, d in c["pins"].items() if d["direction"] == "input"}
                ins = {p: x for p, x in ins.items() if x is not None}
                if c["ff"]:
                    # a flop's Q needs only its set and reset (its D may come from its own Q)
                    if c["ff"].get("latch"):
                        raise ValueError(f"{i.name} ({i.cell}): latches are not evaluated here")
                    try:
                        clr = liberty_eval(c["ff"]["clear"], ins) if c["ff"]["clear"] else 0
                        pre = liberty_eval(c["ff"]["preset"], ins) if c["ff"]["preset"] else 0
                    except KeyError:
                        left.append(i)
                        continue
                    if clr == pre:
                        raise ValueError(f"{i.name} ({i.cell}): not held by its set or reset in the sleep state "
                                         f"(clear {clr}, preset {pre})")
                    ins["IQ"], ins["IQ_N"] = pre, 1 - pre
                elif any(p in i.pins and p not in ins for p, d in c["pins"].items() if d["direction"] == "input"):
                    left.append(i)
                    continue
                for p, d in c["pins"].items():
                    if d["direction"] == "output" and p in i.pins and d["function"]:
                        val[i.pins[p]] = liberty_eval(d["function"], ins)
            if len(left) == len(pending):
                raise ValueError("nets without a logic value (undriven or in a loop) at the inputs of "
                                 + ", ".join(f"{i.name}" for i in left[:8]))
            pending = left
        for k in ("1'b0", "1'b1", self.supply, self.ground):
            val.pop(k, None)
        return val

    def pin_values(self, inst, val):
        """{pin: 0|1} of an instance's signal pins (power pins left out)."""
        return {p: val[n] if not n.startswith("1'b") else int(n[-1]) for p, n in inst.pins.items()
                if p not in POWER_PINS + GROUND_PINS and (n in val or n.startswith("1'b"))}

    def dq_value(self, val):
        """Dq as the Q nets of the Dq flops read it."""
        by = {i.name: i for i in self.net.insts}
        return sum(val[by[name].pins["Q"]] << b for b, name in enumerate(self.dq))

    # -------------------------------------------------------------- Liberty leakage
    def liberty_leakage(self, net, val, corner):
        """(nW, [cells counted 0]): the kit Liberty's leakage of the state (module doc)."""
        lib = self.liberty(corner)
        total, absent = 0.0, set()
        for i in net.insts:
            c = lib.cells.get(i.cell)
            if c is None:
                absent.add(i.cell)
                continue
            pv = self.pin_values(i, val)
            # Q of a flop from its set/reset; an output is in `when` by its pin name
            got = None
            for when, value in c["leakage"]:
                if when is None:
                    continue
                try:
                    if liberty_eval(when, pv):
                        got = value
                        break
                except KeyError:
                    continue
            if got is None:
                got = c["cell_leakage"]
            if got is None:
                raise ValueError(f"{i.name} ({i.cell}): no leakage `when` of the kit's Liberty holds at {pv} "
                                 "and the cell has no cell_leakage_power")
            total += got
        return total, sorted(absent)


# ------------------------------------------------------------------ the bench
def _node(k, n):
    return f"s{k}_" + re.sub(r"[^A-Za-z0-9_]", "_", n).lower() + "_" + hashlib.sha1(n.encode()).hexdigest()[:6]


def _cards(design, net, k):
    """The X cards of copy k of net: supply nets to sup<k>, ground to ret<k> (retx<k> for
    the instances at the bad point, so that their part is measured apart), inputs at 1 to
    hi<k>, at 0 to lo<k>, the other nets prefixed."""
    levels = design.input_levels(net)
    fixed = {design.supply: f"sup{k}", design.ground: f"ret{k}", "1'b1": f"hi{k}", "1'b0": f"lo{k}"}
    for p, lv in levels.items():
        fixed[p] = f"hi{k}" if lv else f"lo{k}"
    out = []
    for i in net.insts:
        sc = design.subckts[i.cell]
        nodes = []
        for p in sc.pins:
            n = i.pins.get(p)
            if i.name in design.bad_insts and p in GROUND_PINS:
                nodes.append(f"retx{k}")
                continue
            nodes.append(fixed.get(n) or _node(k, n) if n is not None else f"s{k}_nc_{_safe(i.name)}_{p.lower()}")
        out.append(f"x{k}_{_safe(i.name)} {' '.join(nodes)} {i.cell}")
    return out


def _safe(n):
    return re.sub(r"[^A-Za-z0-9_]", "_", n).lower() + "_" + hashlib.sha1(n.encode()).hexdigest()[:4]


def group_deck(design, copies, corner, gmin=None):
    """One deck, one copy of the circuit per entry of copies [(label, netlist)], its own
    sources. Returns (text, [(label, k, {net: node} checked, values)], vdd)."""
    s = corner_settings(corner)
    vdd = float(s["vdd"])
    options = deck_options(gmin)
    cells = sorted({i.cell for _, net in copies for i in net.insts})
    lines = [f"* plankstack.sleepleak: {design.net.top} in the sleep state, corner {corner}, {len(copies)} states",
             tools.lib_line(s["process"]), f".temp {s['temp_c']}", f".option {options}", ""]
    for c in cells:
        lines += design.subckts[c].lines
    meta, ctl, saves = [], ["op"], []
    for k, (label, net) in enumerate(copies):
        val = design.evaluate(net)
        lines += [f"* copy {k}: {label}", f"vsup{k} sup{k} 0 {vdd:g}", f"vret{k} ret{k} 0 0",
                  f"vretx{k} retx{k} 0 0", f"vhi{k} hi{k} 0 {vdd:g}", f"vlo{k} lo{k} 0 0"]
        lines += _cards(design, net, k)
        used = {n for i in net.insts for n in i.pins.values()}
        levels = design.input_levels(net)
        checked = {n: _node(k, n) for n in sorted(val) if n in used and n not in levels}
        meta.append((label, k, checked, val))
        srcs = [f"{n}{k}" for n in ("vret", "vretx", "vsup", "vhi", "vlo")]
        saves += [f"i({x})" for x in srcs] + [f"v({x})" for x in checked.values()]
        ctl.append("print " + " ".join(f"i({x})" for x in srcs))
        nodes = list(checked.values())
        for j in range(0, len(nodes), 16):
            ctl.append("print " + " ".join(f"v({x})" for x in nodes[j:j + 16]))
    # only what is read is kept (ngspice looks a vector up by name among those kept)
    lines += ["", ".save " + " ".join(saves), ".control", *ctl, ".endc", ".end", ""]
    return "\n".join(lines), meta, vdd


_PRINTED = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def deck_options(gmin=None):
    """The project's leakage options, gmin replaced when asked. (KLU as the linear solver
    halved the time of the operating points with the same ground-side currents, but its
    supply-side current was off the ground side by up to 1.2 % on a switched deck, which
    the KCL check refuses; ngspice's default, Sparse 1.3, is used.)"""
    opts = tools.LEAKAGE_OPTIONS if gmin is None else tools.LEAKAGE_OPTIONS.replace(
        f"gmin={tools.LEAKAGE_GMIN:g}", f"gmin={gmin:g}")
    words = [w for w in opts.split() if w.split("=")[0] not in BLOCK_OPTIONS]
    return " ".join(words + [k if v is None else f"{k}={v}" for k, v in BLOCK_OPTIONS.items()])


def _fingerprint(text):
    h = hashlib.sha256(text.encode())
    h.update(tools.model_lib_text().encode())
    for f in (Path(__file__), Path(tools.__file__)):
        h.update(f.read_bytes())
    return h.hexdigest()


def _session(text, corner, folder, name, out):
    """(log, where) of one deck's ngspice session, or (None, cache file) when a result
    is cached by the deck's content; a session whose operating point was not reached by
    Newton iteration is refused."""
    cache = run_folder("cache", out=out) / f"{_fingerprint(text)}.json"
    if cache.is_file():
        return None, cache
    log = tools.ngspice(text, folder, name)
    where = Path(folder) / f"{name}.log"
    gave_up = tools.op_gave_up(log)
    if gave_up:
        raise RuntimeError(f"sleepleak {corner}: an operating point did not converge ('{gave_up}'); see {where}")
    return log, cache


def _cached(cache):
    return {k: v for k, v in json.loads(cache.read_text())["states"]}


def _state_figures(design, corner, label, where, printed, counted, returned, delivered, bad, checked, val, vdd):
    """One state's figures from the currents and voltages printed for it: the sources
    must deliver what the ground pins return (KCL), every checked net must sit at its
    logic value, and Dq is read from the Dq flops' Q. counted: the ground-side current
    of the state (A), bad: the bad-point instances' part of it."""
    if abs(delivered - returned) > max(leakbench.KCL_RELATIVE * abs(returned), leakbench.KCL_FLOOR_A):
        raise RuntimeError(f"sleepleak {corner} {label}: the sources deliver {delivered} A, the ground pins "
                           f"return {returned} A; see {where}")
    volts = {}
    for n, node in checked.items():
        u = printed.get(f"v({node})")
        if u is None:
            raise RuntimeError(f"sleepleak {corner} {label}: no voltage printed for net {n}; see {where}")
        if abs(u - vdd * val[n]) > SETTLED * vdd:
            raise RuntimeError(f"sleepleak {corner} {label}: net {n} at {u:.3g} V, its logic value is {val[n]}")
        volts[n] = u
    by = {i.name: i for i in design.net.insts}
    q_nets = [by[name].pins["Q"] for name in design.dq]
    return {"nw": counted * vdd * 1e9, "bad_nw": bad * vdd * 1e9,
            "dq_read": sum((volts[q] > vdd / 2) << b for b, q in enumerate(q_nets)),
            "q_v": [round(volts[q], 4) for q in q_nets]}


def run_deck(design, copies, corner, folder, name, out=None, gmin=None):
    """Run one group deck (cached by content): {label: {"nw", "bad_nw", "dq_read", "q_v"}}."""
    text, meta, vdd = group_deck(design, copies, corner, gmin)
    with tools.locked(folder):
        return _run_deck(design, text, meta, vdd, corner, folder, name, out)


def _run_deck(design, text, meta, vdd, corner, folder, name, out):
    log, cache = _session(text, corner, folder, name, out)
    if log is None:
        return _cached(cache)
    where = Path(folder) / f"{name}.log"
    printed = {m.group(1).lower(): float(m.group(2)) for m in _PRINTED.finditer(log)}
    res = {}
    for label, k, checked, val in meta:
        cur = {n: printed.get(f"i({n}{k})") for n in ("vret", "vretx", "vsup", "vhi", "vlo")}
        if None in cur.values():
            raise RuntimeError(f"sleepleak {corner}: no current printed for {label}; see {where}:\n{log[-1500:]}")
        r = cur["vret"] + cur["vretx"]
        res[label] = _state_figures(design, corner, label, where, printed, r, r,
                                    -(cur["vsup"] + cur["vhi"] + cur["vlo"]), cur["vretx"], checked, val, vdd)
    tools.write_atomic(cache, json.dumps({"states": sorted(res.items())}, indent=0))
    return res


R_ON, R_OFF = 1e-3, 1e18     # the switches of the Dq flops' variants (ohm)


def _variants(design, inst):
    """The set and the reset flop of a Dq flop: {"set": (cell, pins), "reset": (cell, pins)}."""
    m = re.search(r"__(\w+?)_\d+$", inst.cell)
    kind = m.group(1) if m else None
    if kind not in PARK_SWAP:
        raise ValueError(f"{inst.name}: {inst.cell} is not a set or reset flop this bench swaps")
    other, old, new = PARK_SWAP[kind]
    swapped = (inst.cell.replace(f"__{kind}_", f"__{other}_"), {(new if p == old else p): n for p, n in inst.pins.items()})
    mine = (inst.cell, dict(inst.pins))
    return {"set": mine, "reset": swapped} if old == "SET_B" else {"set": swapped, "reset": mine}


def switched_deck(design, states, corner, gmin=None):
    """One deck, one copy of the circuit, every state an operating point of its own: each
    Dq flop is there as both its set and its reset flop (PARK_SWAP), each returning through
    a 0 V source of its own, each output joined to the Dq net by a switch (a resistor
    altered between R_ON and R_OFF); state v closes the set flop's switches of the bits of v
    that are 1 and the reset flop's of the others, and counts the return of the flops it
    closes (the other flop hangs on its open switch, its outputs floating, not counted):
    the build with PARK = v. Returns (text, [(label, v, {net: node}, values, active sources)], vdd)."""
    s = corner_settings(corner)
    vdd = float(s["vdd"])
    options = deck_options(gmin)
    base = design.net
    dq = {name: b for b, name in enumerate(design.dq)}
    rest = base.copy([i for i in base.insts if i.name not in dq])
    variants = {b: _variants(design, i) for i in base.insts if i.name in dq for b in (dq[i.name],)}
    cells = sorted({i.cell for i in rest.insts} | {c for v in variants.values() for c, _ in v.values()})
    lines = [f"* plankstack.sleepleak: {base.top} in the sleep state, corner {corner}, {len(states)} states "
             "(Dq flops switched)", tools.lib_line(s["process"]), f".temp {s['temp_c']}", f".option {options}", ""]
    for c in cells:
        lines += design.subckts[c].lines
    lines += [f"vsup0 sup0 0 {vdd:g}", "vret0 ret0 0 0", "vretx0 retx0 0 0", f"vhi0 hi0 0 {vdd:g}", "vlo0 lo0 0 0"]
    lines += _cards(design, rest, 0)
    levels = design.input_levels(base)
    fixed = {design.supply: "sup0", design.ground: "ret0", "1'b1": "hi0", "1'b0": "lo0",
             **{p: ("hi0" if lv else "lo0") for p, lv in levels.items()}}
    switches, returns = {}, {}
    for b, var in sorted(variants.items()):
        for side, (cell, pins) in var.items():
            tag = f"q{b}{side[0]}"
            ret = f"vr{tag}"
            lines.append(f"{ret} r{tag} 0 0")
            returns[(b, side)] = ret
            nodes = []
            for p in design.subckts[cell].pins:
                n = pins.get(p)
                if p in GROUND_PINS:
                    nodes.append(f"r{tag}")
                elif design.pin_dir(cell, p) == "output" and n is not None:
                    own = f"{tag}_{p.lower()}"
                    sw = f"rsw{tag}_{p.lower()}"
                    lines.append(f"{sw} {own} {fixed.get(n) or _node(0, n)} {R_OFF:g}")
                    switches.setdefault((b, side), []).append(sw)
                    nodes.append(own)
                elif n is None:
                    nodes.append(f"{tag}_nc_{p.lower()}")
                else:
                    nodes.append(fixed.get(n) or _node(0, n))
            lines.append(f"x{tag} {' '.join(nodes)} {cell}")
    used = {n for i in base.insts for n in i.pins.values()}
    srcs = ["vret0", "vretx0", "vsup0", "vhi0", "vlo0"] + sorted(returns.values())
    meta, ctl, saves = [], [], {f"i({x})" for x in srcs}
    for k, v in enumerate(states):
        sides = {b: "set" if (v >> b) & 1 else "reset" for b in variants}
        for (b, side), sws in sorted(switches.items()):
            ctl += [f"alter {sw} = {R_ON if sides[b] == side else R_OFF:g}" for sw in sws]
        active = [returns[(b, sides[b])] for b in sorted(variants)]
        val = design.evaluate(design.parked(v))
        checked = {n: _node(0, n) for n in sorted(val) if n in used and n not in levels}
        meta.append((hexv(v), v, checked, val, active))
        saves |= {f"v({x})" for x in checked.values()}
        ctl += ["op", f"echo state {k}", "print " + " ".join(f"i({x})" for x in srcs)]
        nodes = list(checked.values())
        for j in range(0, len(nodes), 16):
            ctl.append("print " + " ".join(f"v({x})" for x in nodes[j:j + 16]))
    # only what is read is kept (ngspice looks a vector up by name among those kept)
    lines += ["", ".save " + " ".join(sorted(saves)), ".control", *ctl, ".endc", ".end", ""]
    return "\n".join(lines), meta, vdd, srcs


def run_switched(design, states, corner, folder, name, out=None, gmin=None):
    """Run one switched deck (cached by content): {label: {"nw", "bad_nw", "dq_read", "q_v"}}."""
    text, meta, vdd, srcs = switched_deck(design, states, corner, gmin)
    with tools.locked(folder):
        return _run_switched(design, text, meta, vdd, srcs, corner, folder, name, out)


def _run_switched(design, text, meta, vdd, srcs, corner, folder, name, out):
    log, cache = _session(text, corner, folder, name, out)
    if log is None:
        return _cached(cache)
    where = Path(folder) / f"{name}.log"
    # each state's prints follow its `state <k>` line
    by_k = {}
    for blk in re.split(r"^(?=state \d+\s*$)", log, flags=re.M):
        m = re.match(r"state (\d+)\s*$", blk, re.M)
        if m:
            by_k[int(m.group(1))] = {x.group(1).lower(): float(x.group(2)) for x in _PRINTED.finditer(blk)}
    res = {}
    for k, (label, v, checked, val, active) in enumerate(meta):
        printed = by_k.get(k, {})
        cur = {x: printed.get(f"i({x})") for x in srcs}
        if None in cur.values():
            raise RuntimeError(f"sleepleak {corner}: no current printed for {label}; see {where}:\n{log[-1500:]}")
        x = cur["vretx0"]
        counted = cur["vret0"] + x + sum(cur[a] for a in active)
        returned = cur["vret0"] + x + sum(cur[a] for a in srcs[5:])
        res[label] = _state_figures(design, corner, label, where, printed, counted, returned,
                                    -(cur["vsup0"] + cur["vhi0"] + cur["vlo0"]), x, checked, val, vdd)
    tools.write_atomic(cache, json.dumps({"states": sorted(res.items())}, indent=0))
    return res


def bench(design, corner, states, out=None, gmin=None, tag=None):
    """{state v: {"nw", "bad_nw", "dq_read", "q_v"}}: the bench at one corner (switched_deck),
    STATES_PER_DECK states per deck, the decks over tools.jobs() sessions; bad_nw is the
    part returned by the instances at the bad point (0 when there are none). A state whose
    Dq read from the circuit is not v is refused."""
    states = list(states)
    tag = tag or design_tag(design)
    folder = run_folder(corner, tag, out=out)
    # the states split evenly over the sessions, at most STATES_PER_DECK in each
    size = min(STATES_PER_DECK, -(-len(states) // tools.jobs()))
    groups = [states[j:j + size] for j in range(0, len(states), size)]
    suffix = "" if gmin is None else f"_gmin{gmin:g}"
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=tools.jobs()) as pool:
        # a folder per session: tools.ngspice writes the model library and .spiceinit beside
        # each deck, and a session must not read them while another rewrites them
        futs = [pool.submit(run_switched, design, g, corner, folder / f"deck{gi}{suffix}", "deck", out, gmin)
                for gi, g in enumerate(groups)]
        for f in futs:
            results.update(f.result())
    out_ = {}
    for v in states:
        r = results[hexv(v)]
        if r["dq_read"] != v:
            raise RuntimeError(f"sleepleak {corner}: state {hexv(v)} read Dq = {hexv(r['dq_read'])} from the circuit")
        out_[v] = r
    return out_


def plain(design, netlists, corner, out=None, gmin=None, tag="plain"):
    """{label: {"nw", "bad_nw", "dq_read", "q_v"}} of netlists {label: Netlist} each simulated
    as it is (its flops as they are, no switch), one copy per deck (group_deck): the
    reference the switched bench is held to (a re-synthesis at PARK = v)."""
    folder = run_folder(corner, tag, out=out)
    with concurrent.futures.ThreadPoolExecutor(max_workers=tools.jobs()) as pool:
        futs = [pool.submit(run_deck, design, [(label, net)], corner, folder / f"plain_{label}", "plain", out, gmin)
                for label, net in netlists.items()]
        res = {}
        for f in futs:
            res.update(f.result())
    return res


def design_tag(design):
    h = hashlib.sha256(design.path.read_bytes() + design.spice_path.read_bytes()).hexdigest()[:10]
    return f"{design.path.stem}-{h}"


# ------------------------------------------------------------------ the independent check
def cell_state_key(design, inst, val):
    pv = design.pin_values(inst, val)
    c = design.lib.cells.get(inst.cell)
    ins = tuple(sorted((p, x) for p, x in pv.items() if c and c["pins"].get(p, {}).get("direction") == "input"))
    return inst.cell, ins


def cell_sum(design, corner, states, out=None, nets=None):
    """{v: nW}: the sum over instances of each cell's single-cell ngspice leakage in its
    input state (the evaluator's), each distinct (cell, input state) an operating point of
    that cell alone (_single_cells: its instance on sources of its own, altered between
    states). nets: {v: netlist} (default design.parked(v))."""
    states = list(states)
    nets = nets or {v: design.parked(v) for v in states}
    need, per_state = {}, {}
    for v in states:
        val = design.evaluate(nets[v])
        keys = [cell_state_key(design, i, val) for i in nets[v].insts]
        per_state[v] = keys
        for cell, ins in keys:
            need.setdefault(cell, set()).add(ins)
    single = _single_cells(design, need, corner, out, "cellsum")
    return {v: sum(single[c][ins] for c, ins in keys) for v, keys in per_state.items()}


def instance_leakage(design, corner, net, out=None):
    """{instance: nW} of net in its sleep state, each from its cell's single-cell deck (the
    cell sum's deck where the states are the same, read from its cache; run in a folder of
    its own, run_folder(corner, "instances"))."""
    val = design.evaluate(net)
    keys = {i.name: cell_state_key(design, i, val) for i in net.insts}
    need = {}
    for c, ins in keys.values():
        need.setdefault(c, set()).add(ins)
    single = _single_cells(design, need, corner, out, "instances")
    return {n: single[c][ins] for n, (c, ins) in keys.items()}


def _single_cells(design, need, corner, out, name):
    """{cell: {input state: nW}} of each cell of need ({cell: input states}) alone: one
    instance of every cell in one deck of the corner, each on supply, ground and input
    sources of its own (the instances share no node but ground, so each one's operating
    point is its alone); state n of every cell at once in the n-th operating point (a
    cell with fewer states keeps its last). Against one deck per cell, as this bench ran
    before, on the hd build's 30 cells in CI's 32 sample states at tt: every figure within
    2e-5 (relative), 2 s against 40 s of ngspice (the models loaded once, not per cell).
    The deck runs in run_folder(corner, name), a folder per caller (the cell sum, the
    instance leakage), under that folder's lock; its result is kept in the shared cache by
    the deck's bytes, written atomically."""
    s = corner_settings(corner)
    vdd = float(s["vdd"])
    order = sorted(need)
    states = {c: sorted(need[c]) for c in order}
    inputs = {c: sorted({p for st in states[c] for p, _ in st}) for c in order}
    lines = [f"* plankstack.sleepleak cell sum at {corner}: every cell alone, one instance each",
             tools.lib_line(s["process"]), f".temp {s['temp_c']}", f".option {tools.LEAKAGE_OPTIONS}"]
    for c in order:
        lines += design.subckts[c].lines
    for k, c in enumerate(order):
        node = {"VPWR": f"sup{k}", "VPB": f"sup{k}", "VGND": f"gnd{k}", "VNB": f"nb{k}"}
        lines += [f"vsup{k} sup{k} 0 {vdd:g}", f"vgnd{k} gnd{k} 0 0", f"vnb{k} nb{k} 0 0"]
        for p in inputs[c]:
            node[p] = f"in{k}_{p.lower()}"
            lines.append(f"vin{k}_{p.lower()} in{k}_{p.lower()} 0 0")
        lines.append(f"xdut{k} " + " ".join(node.get(p, f"out{k}_{p.lower()}") for p in design.subckts[c].pins)
                     + f" {c}")
    ctl = []
    for n in range(max((len(v) for v in states.values()), default=0)):
        for k, c in enumerate(order):
            st = states[c][min(n, len(states[c]) - 1)]
            ctl += [f"alter vin{k}_{p.lower()} dc {vdd * x:g}" for p, x in st]
        ctl.append("op")
        for k, c in enumerate(order):
            if n < len(states[c]):
                ctl += [f"let r{k}_{n} = i(vgnd{k}) + i(vnb{k})",
                        f"let s{k}_{n} = -(i(vsup{k})" + "".join(f" + i(vin{k}_{p.lower()})" for p in inputs[c]) + ")",
                        f"print r{k}_{n} s{k}_{n}"]
    text = "\n".join(lines + ["", ".control", *ctl, ".endc", ".end", ""])
    cache = run_folder("cache", out=out) / f"{_fingerprint(text)}.json"
    folder = run_folder(corner, name, out=out)
    with tools.locked(folder):
        if cache.is_file():
            kept = json.loads(cache.read_text())["cells"]
            got = {}
            for c, st, nw in kept:
                got.setdefault(c, {})[tuple(tuple(x) for x in st)] = nw
            return got
        log = tools.ngspice(text, folder, "cellsum")
        gave_up = tools.op_gave_up(log)
        if gave_up:
            raise RuntimeError(f"sleepleak cell sum {corner}: an operating point not converged ('{gave_up}'); "
                               f"see {folder / 'cellsum.log'}")
        printed = {m.group(1).lower(): float(m.group(2)) for m in _PRINTED.finditer(log)}
        res = {}
        for k, c in enumerate(order):
            for n, st in enumerate(states[c]):
                r, s_ = printed.get(f"r{k}_{n}"), printed.get(f"s{k}_{n}")
                if r is None or s_ is None:
                    raise RuntimeError(f"sleepleak cell sum {corner} {c}: nothing printed; see {folder / 'cellsum.log'}")
                if abs(s_ - r) > max(leakbench.KCL_RELATIVE * abs(r), leakbench.KCL_FLOOR_A):
                    raise RuntimeError(f"sleepleak cell sum {corner} {c} {st}: sources {s_} A, ground pins {r} A")
                res.setdefault(c, {})[st] = r * vdd * 1e9
        tools.write_atomic(cache, json.dumps({"cells": [[c, list(map(list, st)), nw] for c in order
                                                        for st, nw in res[c].items()]}))
        return res


@dataclass
class Check:
    ok: bool
    worst: float            # the largest |bench / cell sum - 1| over the states
    lines: list


def check(bench_nw, cellsum_nw, dq_read=None, tolerance=CHECK_RELATIVE):
    """The bench ({v: nW}) against the cell sum ({v: nW}) per state within tolerance, and
    (dq_read {v: Dq read from the bench's circuit}) each state the one asked."""
    lines, ok, worst = [], True, 0.0
    for v in sorted(cellsum_nw):
        b, c = bench_nw[v], cellsum_nw[v]
        dev = abs(b / c - 1) if c > 0 else float("inf")
        worst = max(worst, dev)
        bad = dev > tolerance
        if dq_read is not None and dq_read[v] != v:
            bad = True
            lines.append(f"{hexv(v)}: the bench's circuit holds Dq = {hexv(dq_read[v])}")
        if bad:
            ok = False
            lines.append(f"{hexv(v)}: bench {b:.6g} nW, cell sum {c:.6g} nW ({dev:+.2%})")
    return Check(ok, worst, lines)


# ------------------------------------------------------------------ the sweep
def summarise(per_state):
    """{min: {nw, park}, mean_nw, max: {nw, park}} of {v: nW}."""
    lo = min(per_state, key=lambda v: (per_state[v], v))
    hi = max(per_state, key=lambda v: (per_state[v], -v))
    return {"min": {"nw": per_state[lo], "park": hexv(lo)}, "mean_nw": sum(per_state.values()) / len(per_state),
            "max": {"nw": per_state[hi], "park": hexv(hi)}}


def sweep(netlist=None, corners=None, states=None, out=None, spice=None):
    """The sleep-leakage sweep. netlist: powered Verilog (default build/hd/final/pl_bshift8.v);
    corners: leakage corners (default all); states: list of Dq values (default all 256);
    out: the run folder (default build/sleepleak), where <corner>/<netlist tag>/ holds the
    decks and logs, <corner>/states.json the figures and summary.json the whole. Returns
    the summary (a dict, as written)."""
    kit.check()
    netlist = Path(netlist or DEFAULT_NETLIST)
    if not netlist.is_file():
        raise SystemExit(f"sleepleak: no netlist {netlist}" +
                         (" (the hd build writes it: `make hd`, or use --synth)" if netlist == DEFAULT_NETLIST else ""))
    corners = list(corners or signoff.corners()["leakage_corners"])
    states = sorted(set(range(NSTATES) if states is None else states))
    design = Design(netlist, spice)
    bad_cells = sorted({c for c, _ in design.bad})
    bad_insts = sorted(design.bad_insts)
    summary = {"top": design.net.top, "netlist": netlist.name,
               "netlist_sha256": hashlib.sha256(netlist.read_bytes()).hexdigest(),
               "spice": design.spice_path.name, "instances": len(design.net.insts),
               "dq_flops": design.dq, "state": {**{k: v for k, v in INPUTS.items()}, "other inputs": DEFAULT_INPUT},
               "gmin_s": tools.LEAKAGE_GMIN, "unit": "nW",
               "bad_point": {"cells": bad_cells, "instances": bad_insts, "devices": [d for _, d in design.bad]},
               "corners": {}}
    progress = tools.Progress("sleepleak", len(corners))
    for corner in corners:
        with progress.step(f"{corner} {len(states)} states"):
            res = bench(design, corner, states, out=out)
            per = {v: res[v]["nw"] for v in states}
            libs, absent = {}, []
            for v in states:
                net = design.parked(v)
                libs[v], absent = design.liberty_leakage(net, design.evaluate(net), corner)
            c = {"vdd": corner_settings(corner)["vdd"], "temp_c": corner_settings(corner)["temp_c"],
                 **summarise(per), "liberty": summarise(libs), "liberty_counted_zero": absent,
                 "states": {hexv(v): {"nw": per[v], "liberty_nw": libs[v]} for v in states}}
            if bad_insts:
                # the same operating points, the current of the bad-point instances taken out
                per_x = {v: res[v]["nw"] - res[v]["bad_nw"] for v in states}
                c["without_bad_point"] = {**summarise(per_x),
                                          "states": {hexv(v): per_x[v] for v in states}}
            summary["corners"][corner] = c
            folder = run_folder(corner, out=out)
            tools.write_atomic(folder / "states.json", json.dumps(c, indent=1, sort_keys=True) + "\n")
    tools.write_atomic(run_folder(out=out) / "summary.json", json.dumps(summary, indent=1, sort_keys=True) + "\n")
    return summary


def sample_states(count, seed=8, always=None):
    """count states: always's (default 00, ff and the RTL's PARK), then a fixed-seed
    random draw of the rest, sorted."""
    if always is None:
        from . import bshift_model
        always = (0x00, 0xFF, bshift_model.rtl_park())
    rest = [v for v in range(NSTATES) if v not in always]
    return sorted(set(always) | set(random.Random(seed).sample(rest, count - len(set(always)))))


# ------------------------------------------------------------------ our own netlist
def synth(folder=None, park=None, lib_corner="tt", spice=None):
    """pl_bshift8 synthesised by Yosys onto the kit's Liberty (dfflibmap, abc; the kit's
    lpflow, probe and delay cells not used), power connected (every instance's VPWR, VPB
    to VPWR and VGND, VNB to VGND, the pins its subcircuit has): folder/pl_bshift8[_park<v>].v
    (default build/sleepleak/synth). Rebuilt only when the RTL or this code is newer."""
    kit.check()
    folder = Path(folder) if folder else run_folder("synth")
    folder.mkdir(parents=True, exist_ok=True)
    suffix = "" if park is None else f"_park{hexv(park)}"
    out = folder / f"{TOP}{suffix}.v"
    if out.is_file() and all(out.stat().st_mtime_ns >= Path(s).stat().st_mtime_ns for s in (RTL, __file__)):
        return out
    lib = liberty_path(lib_corner)
    raw = folder / f"{TOP}{suffix}.unpowered.v"
    dont = " ".join(f"-dont_use {p}" for p in ("*lpflow*", "*probe*", "*dlygate*", "*dlymetal*"))
    script = [f"read_verilog {RTL}"]
    if park is not None:
        script.append(f"chparam -set PARK 8'h{hexv(park)} {TOP}")
    script += [f"synth -top {TOP} -flatten", f"dfflibmap -liberty {lib} {dont}",
               f"abc -liberty {lib} {dont}", "opt_clean -purge", "setundef -zero",
               f"write_verilog -noattr -noexpr -nohex -nodec {raw.name}"]
    (folder / f"synth{suffix}.ys").write_text("\n".join(script) + "\n")
    proc = tools.run(["yosys", "-q", f"synth{suffix}.ys"], folder, f"synth{suffix}.log")
    if proc.returncode or not raw.is_file():
        raise RuntimeError(f"yosys failed; see {folder / f'synth{suffix}.log'}:\n{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    net = read_netlist(raw, TOP)
    subckts = read_spice(Path(spice) if spice else default_spice(), {i.cell for i in net.insts})
    for i in net.insts:
        for p in subckts[i.cell].pins:
            if p in POWER_PINS:
                i.pins[p] = "VPWR"
            elif p in GROUND_PINS:
                i.pins[p] = "VGND"
    net.ports["VPWR"] = "inout"
    net.ports["VGND"] = "inout"
    write_netlist(net, out)
    return out


def report_lines(summary):
    out = [f"sleepleak: {summary['top']} ({summary['netlist']}, {summary['instances']} instances), "
           f"SLEEP=1, CLK=0, other inputs 0; nW"]
    for corner, c in summary["corners"].items():
        lib = c["liberty"]
        out.append(f"  {corner}: min {c['min']['nw']:.4g} (PARK {c['min']['park']}), mean {c['mean_nw']:.4g}, "
                   f"max {c['max']['nw']:.4g} (PARK {c['max']['park']}); kit Liberty: min {lib['min']['nw']:.4g} "
                   f"(PARK {lib['min']['park']}), mean {lib['mean_nw']:.4g}, max {lib['max']['nw']:.4g}")
        if "without_bad_point" in c:
            w = c["without_bad_point"]
            out.append(f"  {corner} without {', '.join(summary['bad_point']['cells'])}: min {w['min']['nw']:.4g} "
                       f"(PARK {w['min']['park']}), mean {w['mean_nw']:.4g}, max {w['max']['nw']:.4g}")
    bp = summary["bad_point"]
    out.append("  bad point (pfet_01v8_hvt W 0.42 L 0.45-0.5): " +
               (f"{', '.join(bp['cells'])} ({len(bp['instances'])} instances)" if bp["cells"] else "no cell of the build"))
    return out


def main(argv=None):
    kit.check()
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--netlist", help=f"powered Verilog netlist (default {DEFAULT_NETLIST.relative_to(paths.ROOT)})")
    ap.add_argument("--spice", help="the cells' SPICE (default the kit's sky130_fd_sc_hd.spice)")
    ap.add_argument("--corner", action="append", help="leakage corner (default: all)")
    ap.add_argument("--states", type=int, help="a fixed-seed sample of this many states (default all 256)")
    ap.add_argument("--synth", action="store_true", help="bench our own Yosys netlist (build/sleepleak/synth)")
    ap.add_argument("--out", help="run folder (default build/sleepleak)")
    args = ap.parse_args(argv)
    netlist = synth() if args.synth else args.netlist
    states = sample_states(args.states) if args.states else None
    t0 = time.monotonic()
    summary = sweep(netlist, args.corner, states, args.out, args.spice)
    for line in report_lines(summary):
        print(line)
    print(f"sleepleak: {time.monotonic() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
