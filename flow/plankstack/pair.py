"""The pulser and latch pair against CLK (scope key pulser_latch_setup_hold_vs_clk).

One bench for every clocked storage element the datasheet of pl_plat_2 compares, each
an extracted netlist (Magic R+C, plankstack.extract, coupling counted once) driven the
same way and judged by the same criterion:

  pair    pl_pgen_1 driving eight pl_plat_2 on a met2 line (the macro's pulse line,
          LINE_SLICES slices of the bit pitch, each slice a latch); the latch under test
          is the farthest one, the seven others are loads with D tied to VGND.
  pulsed  the same pulser and line driving eight sky130_fd_sc_hd__dlxtp_1 on their GATE:
          the kit's latch used the way the macro uses pl_plat_2 (its nearest kit cell).
  flop    sky130_fd_sc_hd__dfxtp_1 on CLK.
The kit cells are their own layouts extracted the same way (plankstack.leakbench's
extraction of the kit's .mag, as plankstack.kitchar uses; the kit's Liberty reads 7-30 %
faster than such netlists, kit_liberty.md: the kit Liberty is a reference column only).

The wire: met2 at the rule table's minimum width (m2.1), LINE_SLICES segments of the bit
pitch, each a resistor (the kit's met2 sheet resistance, sky130A.tech extract style
ngspice) and a capacitor to ground at its far end (met2 over met1 area and fringe
capacitance from the same file: the pulse line crosses the slices over their met1), the
tech file's variant for the corner's RC rule set (nom: the nominal block; max: hrhc;
min: lrlc). A latch's enable pin sits at the end of each segment.

Stimulus (one transient per trial; CLK and D linear ramps whose 20-80 % time is the slew,
slew_derate_from_library 1.0): CLK rises (edge 1: writes the old value of D into the
element, whatever state the operating point left), stays high CLK_HIGH_NS after its
ramp, falls, stays low CLK_LOW_NS + the D ramp, rises again (edge 2, the edge under test,
t_clk its 50 % point), and falls CLK_HIGH_NS after that ramp. D moves from the old to the
new value with its 50 % point at t_clk - setup, and (hold trials) back with its 50 % point
at t_clk + hold. Q carries the output load Q_LOAD_PF (the SDC's set_load).

Criterion (one for setup, hold and the boundary; the Liberty's pushout convention):
with tcq0 the CLK to Q delay (50 % of CLK to 50 % of Q) when D arrives early and stays,
a trial passes when Q is on the new side of VDD/2 throughout [t_clk + (1 + PUSHOUT) x
tcq0, t_end] (CLK to Q pushed out by at most 10 % and no glitch back across the middle
afterwards) and Q(t_end) is within SETTLED of VDD of the new rail. t_end = t_clk + the CLK
ramp / 2 + the hold bracket's top + the D ramp + 2 x tcq0.

Search (a fixed count of steps, never a time limit): bisection between a trial that must
fail and one that must pass (both simulated first; a bracket that does not hold is an
error): setup between -(1.1 tcq0 + D ramp) (D arrives after Q should have switched) and
S_HI (D settled CLK_SETTLED_NS before CLK starts to rise); hold between -S_HI (D back
where it started: never new) and H_HI ((CLK ramp + D ramp) / 2 + 2 tcq0). BISECTION_STEPS
halvings: the resolution is the bracket / 2^steps, reported with each figure; the figure
is the passing end. The datasheet point's bisections start from the committed report's
figures (bisection_lines(), report_guesses()): the cell of the bracket's grid next to the
figure is simulated first and, where it holds the boundary, it is the halvings' own last
bracket (same lo and hi to the last digit where the verdict is monotone); a stale figure
costs two or three transients, then the halvings run. Setup and hold each alone (the other side far away); the boundary:
setup at holds BOUNDARY_HOLDS_NS past the hold alone, the D edge whose hold is larger.
(A setup with Q captured however late was run before the STA-read one: it is not what STA
reads, and CI's time went to the STA-read figures.)

The STA-read criterion (the pair's datasheet point only): plankstack.seqchar's criterion of
the latch's setup_falling and hold_falling, its constants (LATCH_PUSHOUT, LATCH_SETTLED_PCT)
imported, applied against CLK. Setup: D moves to the new value and stays; a trial passes
when Q is on the new side of VDD/2 at LATCH_PUSHOUT x dq after D's 50 % (dq: the latch's D
to Q delay, the latch alone held transparent, D at the same slew, Q at the same load;
transparent()), no earlier than LATCH_PUSHOUT x tcq0 after t_clk (a D that arrives before
the latch opens goes through with the opening edge, as STA carries it), and within
LATCH_SETTLED_PCT of VDD of the new value at t_end. Hold: D keeps the value edge 1 wrote
through edge 2 and moves to the new value with its 50 % at t_clk + hold; a trial passes
when Q never leaves the held value by more than LATCH_SETTLED_PCT of VDD from the start of
CLK's edge 2 to t_end. That is what OpenSTA reads: a pulsed latch as a transparent latch,
data arriving up to P's fall minus setup_falling (time borrowing), Q then following at D
to Q, the hold check at P's fall plus hold_falling; so the Liberty composition
(sta_figures) is held to these. The pushout setup and hold are the flop-like figures the
datasheet sets beside dfxtp_1's. A hold is named by D's edge after CLK (the pushout hold
trial's return), as a Liberty's hold rise_constraint is D rising after the clock.

Clock energy per bit: the energy the supply and the CLK source deliver over one clock
cycle (from just before edge 2 to just before where edge 3 would be), D held, mean of D =
0 and D = 1, divided by the bits the clock serves (eight for a pulser's line, one for a
flop).

Leakage per state (the latch, the kit's latch and flop, with the value held; the pulser):
plankstack.seqleak. The margins the datasheet prints: plankstack.margin. How STA reads the
pair (the latch's Liberty against P plus the pulser's CLK -> P arcs): sta_figures below.

Runs: `make pair` (main(), build()) computes everything the tests read: the datasheet
point of each element and corner (one ngspice session each, `set num_threads=1`, its
bisections warm-started from the committed report: bisection_lines(), report_guesses()),
the independent bench's check of each (plankstack.pairbench), the index points CI checks
(a session per D edge), the leakage per state (plankstack.seqleak) and the margins
(plankstack.margin); schedule() runs them longest first, tools.jobs() at once. Each
session has its own run folder under build/pair/ (run_folder()) and its results are
cached there (cached(): keyed on the deck's, the netlists', the model library's and
ngspice's start-up file's bytes, computed under the folder's lock, written atomically),
so a test fixture calling the same function reads them.

Run: PYTHONPATH=flow python3 -m plankstack.pair [--index] [--update]
     prints every check; --index adds the pair at every index slew of the Liberty.
"""
import argparse
import concurrent.futures
import hashlib
import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import extract, kit, kitchar, leakbench, paths, provenance, signoff, tools
# seqchar's setup_falling / hold_falling criterion (the Liberty STA reads): its constants
from .seqchar import PUSHOUT as LATCH_PUSHOUT, SETTLED_PCT as LATCH_SETTLED_PCT

PULSER = "pl_pgen_1"
LATCH = "pl_plat_2"
KIT_LATCH = "sky130_fd_sc_hd__dlxtp_1"
KIT_FLOP = "sky130_fd_sc_hd__dfxtp_1"
LINE_SLICES = 8              # latches on one pulser's line (the macro's 8 bits)
BISECTION_STEPS = 10         # halvings of each bracket (a count)
PUSHOUT = 0.10               # CLK to Q pushed out by 10 % fails
SETTLED = 0.10               # Q within 10 % of VDD of the new rail at t_end
CLK_HIGH_NS = 1.5            # CLK flat high after its ramp (longer than any pulse)
CLK_LOW_NS = 1.5             # CLK flat low between the edges (the pulser recovers)
CLK_SETTLED_NS = 1.0         # S_HI: D at its new value this long before CLK starts to rise
T_START_NS = 0.05            # CLK edge 1 starts here
REF_WINDOW_NS = 3.0          # reference trial: observed this long after the CLK ramp
# boundary: holds this far past the hold alone. Closer than 20 ps the setup sits on the
# knee, where a ps of hold moves it by tens of ps (ss, D falling: -0.61 ns at +5 ps, -0.76 at
# +20 ps), which no second bench reproduces within a tolerance that still catches a swap.
BOUNDARY_HOLDS_NS = (0.02, 0.2)
TMAX_NS = 0.02               # largest time step: at ff, tcq 0.4572 ns against 0.4545 at 2 ps (2.7 ps,
                             # the figures' step error); 5 ps took four times as long
TSTEP_NS = 0.01              # print step of the transient (ngspice's own step control is finer)
TAIL_NS = 0.005              # each transient runs this far past its last measurement
DQ_SETTLE_NS = 2.0           # the transparent D -> Q reference: each D edge this long after the last
RESULT = re.compile(r"^PAIR\s+(\S+)\s+(.*)$", re.M)


# ------------------------------------------------------------------ conventions
def conventions():
    return signoff.corners()


def liberty_conv():
    return conventions()["liberty"]


def ramp_ns(slew_ns):
    """0-100 % time of a linear ramp whose 20-80 % time (derated) is slew_ns."""
    lib = liberty_conv()
    frac = (lib["slew_upper_pct"] - lib["slew_lower_pct"]) / 100.0
    return slew_ns / lib["slew_derate_from_library"] / frac


def index_slews():
    return list(liberty_conv()["index_input_transition_ns"])


def datasheet_slew():
    """The index slew nearest the SDC's input transition: the datasheet's point for D and
    CLK (an index point, so that the Liberty composition needs no slew interpolation)."""
    sdc = signoff.parse_sdc((paths.SIGNOFF / "plankstack.sdc").read_text())
    want = sdc["input_transition_ns"]
    return min(index_slews(), key=lambda s: (abs(s - want), s))


def q_load_pf():
    return signoff.parse_sdc((paths.SIGNOFF / "plankstack.sdc").read_text())["output_load_pf"]


def corner_settings(corner):
    return conventions()["corners"][corner]


# ------------------------------------------------------------------ the models
def lib_line(corner):
    """The deck's .lib card of the corner (plankstack.tools' MOSFET-only model library)."""
    return tools.lib_line(corner_settings(corner)["process"])


# ------------------------------------------------------------------ the wire
TECH_VARIANT = {"nom": "(),(orig),(si)", "max": "(hrhc),(hrlc)", "min": "(lrhc),(lrlc)"}
TECH_CAP_VARIANT = {"nom": "(),(orig),(si)", "max": "(hrhc),(lrhc)", "min": "(hrlc),(lrlc)"}


def tech_path():
    return kit.kit_dir() / "libs.tech" / "magic" / "sky130A.tech"


def _tech_blocks(text):
    """{variants text: [lines]} of the tech file's extract section (style ngspice)."""
    blocks, current, inside = {}, None, False
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) == 1 and words[0] in ("extract", "end"):
            inside = words[0] == "extract"
            current = None
            continue
        if not inside:
            continue
        if words[0] == "variants":
            current = words[1]
            continue
        if current is not None:
            blocks.setdefault(current, []).append(words)
    return blocks


def wire_model(rc_rule):
    """met2 per um of the pulse line at the RC rule set's variant of sky130A.tech:
    {ohm_per_um, f_per_um, sheet, area_af_um2, fringe_af_um, width_um, source}."""
    blocks = _tech_blocks(tech_path().read_text())
    rblock = blocks.get(TECH_VARIANT[rc_rule], [])
    cblock = blocks.get(TECH_CAP_VARIANT[rc_rule], [])
    sheet = next((float(w[2]) / 1000 for w in rblock if w[:2] == ["resist", "(allm2)/metal2"]), None)
    area = next((float(w[5]) for w in cblock
                 if w[:5] == ["defaultoverlap", "allm2", "metal2", "allm1", "metal1"]), None)
    fringe = next((float(w[5]) for w in cblock
                   if w[:5] == ["defaultsideoverlap", "allm2", "metal2", "allm1", "metal1"]), None)
    if None in (sheet, area, fringe):
        raise ValueError(f"sky130A.tech: no met2 resist / overlap / sideoverlap on met1 in the variants "
                         f"{TECH_VARIANT[rc_rule]} / {TECH_CAP_VARIANT[rc_rule]}")
    width = float(signoff.rules()["rules"]["m2.1"])
    return {"sheet_ohm_sq": sheet, "area_af_um2": area, "fringe_af_um": fringe, "width_um": width,
            "ohm_per_um": sheet / width, "f_per_um": (area * width + 2 * fringe) * 1e-18,
            "variants": (TECH_VARIANT[rc_rule], TECH_CAP_VARIANT[rc_rule])}


def segment_um():
    return float(signoff.rules()["slice"]["bit_pitch_um"])


def wire_lines(corner, first="p0", prefix="p"):
    """The line's R and C cards (segment k from node p<k-1> to p<k>) at the corner's RC set."""
    w = wire_model(corner_settings(corner)["rc"])
    L = segment_um()
    out = [f"* pulse line: {LINE_SLICES} x {L} um met2, w {w['width_um']} um: "
           f"{w['ohm_per_um'] * L:.6g} ohm and {w['f_per_um'] * L * 1e15:.6g} fF per segment"]
    prev = first
    for k in range(1, LINE_SLICES + 1):
        out.append(f"rw{k} {prev} {prefix}{k} {w['ohm_per_um'] * L:.9g}")
        out.append(f"cw{k} {prefix}{k} 0 {w['f_per_um'] * L:.9g}")
        prev = f"{prefix}{k}"
    return out


# ------------------------------------------------------------------ elements
@dataclass(frozen=True)
class Element:
    """A clocked storage element as the bench sees it: a subcircuit `dut_<name>` with
    ports clk d q vdd vss, the netlists it includes, the bits its clock serves, the
    nodes the margin benches watch."""
    name: str               # pair | pulsed_dlxtp | dfxtp
    label: str
    netlists: tuple         # Paths
    body: str               # the .subckt text
    bits: int
    cells: tuple            # (cell, count) in it


def subckt_pins(netlist, cell):
    return leakbench.subckt_pins(netlist, cell)


def _instance(name, cell, netlist, nodes):
    """An X card with nodes by pin name; power pins vdd, ground pins vss."""
    pins = subckt_pins(netlist, cell)
    power = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
    want = []
    for p in pins:
        if p in nodes:
            want.append(nodes[p])
        elif p in power:
            want.append(power[p])
        else:
            raise ValueError(f"{cell}: pin {p} of its netlist is not wired by the bench")
    return f"{name} {' '.join(want)} {cell}"


def our_netlist(cell, view="pex"):
    """Our cell's extracted netlist: view pex (R+C) or c (C only)."""
    return getattr(extract.extract(cell), view)


def kit_netlist(cell, view="pex"):
    """The kit cell's own layout extracted the same way (kitchar's extraction)."""
    return getattr(kitchar.extraction(cell), view)


def kit_clock_pin(cell):
    """The kit cell's clock (or enable) pin: the input its Liberty marks `clock : true`."""
    c = kitchar.liberty_cell(cell)
    pins = [p.name for p in c.groups("pin") if str(p.attr("clock", "false")).strip('"') == "true"]
    if len(pins) != 1:
        raise ValueError(f"{cell}: {len(pins)} clock pins in the kit's Liberty")
    return pins[0]


_PINS = {}


def pin_of(cell, kit_side, role):
    """A cell's D/Q/clock pin by role, read from its summary (ours) or Liberty (kit);
    kept for the process, keyed on the summary file's size and time (ours)."""
    key = (cell, kit_side, role)
    if not kit_side:
        st = tools.cell_summary_path(cell).stat()
        key += (st.st_size, st.st_mtime_ns)
    if key not in _PINS:
        _PINS[key] = _pin_of(cell, kit_side, role)
    return _PINS[key]


def _pin_of(cell, kit_side, role):
    if kit_side:
        c = kitchar.liberty_cell(cell)
        if role == "clock":
            return kit_clock_pin(cell)
        ins = [p.name for p in c.groups("pin") if p.attr("direction") == "input"]
        outs = [p.name for p in c.groups("pin") if p.attr("direction") == "output"]
        clk = kit_clock_pin(cell)
        pick = {"d": [p for p in ins if p != clk], "q": outs}[role]
    else:
        s = tools.cell_summary(cell)
        pins = s["pins"]
        if role == "clock":
            pick = [p["name"] for p in pins if p["direction"] == "input" and p.get("clock")]
        elif role == "d":
            pick = [p["name"] for p in pins if p["direction"] == "input" and not p.get("clock")]
        else:
            pick = [p["name"] for p in pins if p["direction"] == "output"]
    if len(pick) != 1:
        raise ValueError(f"{cell}: {len(pick)} {role} pins ({pick})")
    return pick[0]


def pulsed(name, label, latch, latch_netlist, kit_side, corner, load_netlist=None, wire=None):
    """pl_pgen_1 on CLK driving LINE_SLICES latches on the line; the farthest is under test
    (latch_netlist, R+C), the others loads (load_netlist: the latch's C netlist, a
    subcircuit renamed <latch>_load, unless given)."""
    pulser_netlist = shared_netlist(our_netlist(PULSER))
    load_netlist = load_netlist or load_copy(latch, Path(latch_netlist).with_suffix("").with_suffix(".c.spice"))
    latch_netlist = shared_netlist(latch_netlist)
    pclk, pout = pin_of(PULSER, False, "clock"), pin_of(PULSER, False, "q")
    en, d, q = (pin_of(latch, kit_side, r) for r in ("clock", "d", "q"))
    lines = [f".subckt dut_{name} clk d q vdd vss",
             _instance("xpg", PULSER, pulser_netlist, {pclk: "clk", pout: "p0"})]
    lines += (wire or wire_lines)(corner)
    for k in range(1, LINE_SLICES + 1):
        last = k == LINE_SLICES
        lines.append(_instance(f"xl{k}", latch if last else f"{latch}_load", latch_netlist if last else load_netlist,
                               {en: f"p{k}", d: "d" if last else "vss", q: "q" if last else f"qn{k}"}))
    lines.append(f".ends dut_{name}")
    return Element(name, label, (Path(pulser_netlist), Path(latch_netlist), Path(load_netlist)),
                   "\n".join(lines), LINE_SLICES, ((PULSER, 1), (latch, LINE_SLICES)))


def shared_netlist(netlist):
    """The netlist as the benches include it: a netlist from outside build/pair (an
    extraction) is copied into build/pair/netlists (write_if_changed()), so that a deck
    names the same path whichever process extracted it (the kit's cells are extracted
    into a folder per pytest-xdist worker, plankstack.leakbench.run_folder) and `make
    pair`'s caches serve every test process; the cache keys hold the bytes. A copy made
    under build/pair (a load copy, a test's damaged copy) is included where it is."""
    netlist = Path(netlist)
    if netlist.resolve().is_relative_to(run_folder().resolve()):
        return netlist
    return write_if_changed(run_folder("netlists") / netlist.name, netlist.read_text())


def load_copy(cell, netlist):
    """A copy of the cell's netlist as subcircuit <cell>_load, for the latches on the line
    that are only its load (written into build/pair/netlists when its text changes)."""
    text = Path(netlist).read_text()
    out = re.sub(rf"^(\.subckt\s+){re.escape(cell)}(\s)", rf"\g<1>{cell}_load\g<2>", text, flags=re.M | re.I)
    out = re.sub(rf"^(\.ends\s+){re.escape(cell)}\s*$", rf"\g<1>{cell}_load", out, flags=re.M | re.I)
    if out == text:
        raise ValueError(f"{netlist}: no .subckt {cell}")
    return write_if_changed(run_folder("netlists") / f"{cell}_load.{Path(netlist).name.split('.', 1)[1]}", out)


def flop(name, label, cell, netlist):
    clk, d, q = (pin_of(cell, True, r) for r in ("clock", "d", "q"))
    netlist = shared_netlist(netlist)
    lines = [f".subckt dut_{name} clk d q vdd vss",
             _instance("xff", cell, netlist, {clk: "clk", d: "d", q: "q"}),
             f".ends dut_{name}"]
    return Element(name, label, (Path(netlist),), "\n".join(lines), 1, ((cell, 1),))


ELEMENTS = ("pair", "pulsed_dlxtp", "dfxtp")


def elements(corner, view="pex", wire=None):
    """The three elements of the datasheet, at a corner (the wire differs by corner).
    view pex: the R+C netlists (the line's loads C only); view full: every latch on the
    line R+C too (the independent bench); wire: the line's cards (default wire_lines)."""
    if view == "pex":
        ours = dict(latch_netlist=our_netlist(LATCH))
        kits = dict(latch_netlist=kit_netlist(KIT_LATCH))
    elif view == "full":
        ours = dict(latch_netlist=our_netlist(LATCH), load_netlist=load_copy(LATCH, our_netlist(LATCH)))
        kits = dict(latch_netlist=kit_netlist(KIT_LATCH), load_netlist=load_copy(KIT_LATCH, kit_netlist(KIT_LATCH)))
        view = "pex"
    else:
        raise ValueError(f"view {view}: pex or full")
    return [pulsed("pair", f"{PULSER} + {LINE_SLICES} x {LATCH}", LATCH, kit_side=False, corner=corner,
                   wire=wire, **ours),
            pulsed("pulsed_dlxtp", f"{PULSER} + {LINE_SLICES} x {KIT_LATCH}", KIT_LATCH, kit_side=True,
                   corner=corner, wire=wire, **kits),
            flop("dfxtp", KIT_FLOP, KIT_FLOP, kit_netlist(KIT_FLOP, view))]


def element(name, corner, view="pex", wire=None):
    return next(e for e in elements(corner, view, wire) if e.name == name)


# ------------------------------------------------------------------ the deck
def n(x):
    return f"{x:.9g}"


@dataclass
class Point:
    """One (D slew, CLK slew) point: its timing plan (ns)."""
    d_slew: float
    clk_slew: float
    rd: float = 0.0
    rc: float = 0.0
    t1: float = 0.0          # 50 % of CLK edge 1
    t2: float = 0.0          # 50 % of CLK edge 2 (t_clk)
    s_hi: float = 0.0

    def __post_init__(self):
        self.rd, self.rc = ramp_ns(self.d_slew), ramp_ns(self.clk_slew)
        self.t1 = T_START_NS + self.rc / 2
        self.s_hi = self.rc / 2 + self.rd / 2 + CLK_SETTLED_NS
        # edge 2 late enough that D's earliest edge (t2 - s_hi - rd/2) comes after edge 1's
        # capture has settled (CLK_LOW_NS + CLK_HIGH_NS after edge 1's ramp)
        self.t2 = self.t1 + 2 * self.rc + CLK_HIGH_NS + CLK_LOW_NS + self.rd

    def clk_pwl(self, vdd):
        r, a = self.rc, T_START_NS
        up1, dn1 = a, a + r + CLK_HIGH_NS
        up2 = self.t2 - r / 2
        dn2 = up2 + r + CLK_HIGH_NS
        pts = [(0, 0), (up1, 0), (up1 + r, vdd), (dn1, vdd), (dn1 + r, 0), (up2, 0), (up2 + r, vdd),
               (dn2, vdd), (dn2 + r, 0)]
        return " ".join(f"{n(t * 1e-9)} {n(v)}" for t, v in pts)

    def period(self):
        return 2 * self.rc + CLK_HIGH_NS + CLK_LOW_NS + self.rd


def point_tag(p):
    return f"d{p.d_slew:g}_c{p.clk_slew:g}"


def trial_lines(p, vdd, new, setup_var, hold_var, tend_var, tobs_var="$tobs", ok="ok", run=True):
    """Control lines of one trial: D's PWL from setup (and hold, None: D stays) given in
    control variables (seconds), the transient, the pass flag in variable `ok` (or the
    variable named). tobs_var: where Q's window starts. run False: the measurements only,
    on the transient just run (shared_trial_lines()); the caller destroys the vectors."""
    v0, v1 = (0.0, vdd) if new else (vdd, 0.0)
    rd = p.rd * 1e-9
    t2 = p.t2 * 1e-9
    lines = [f"let ta = {n(t2)} - ({setup_var}) - {n(rd / 2)}",
             "let tb = ta + " + n(rd),
             "set ta = $&ta", "set tb = $&tb"]
    pwl = f"0 {n(v0)} $ta {n(v0)} $tb {n(v1)}"
    if hold_var is not None:
        lines += [f"let tc = {n(t2)} + ({hold_var}) - {n(rd / 2)}",
                  "let tcx = tc", "if tcx lt tb", "let tcx = tb", "end",
                  "let td = tcx + " + n(rd), "set tc = $&tcx", "set td = $&td"]
        pwl += f" $tc {n(v1)} $td {n(v0)}"
    if run:
        lines += [f"alter @vd[pwl] = [ {pwl} ]",
                  f"tran {n(TSTEP_NS * 1e-9)} $tstop 0 {n(TMAX_NS * 1e-9)}"]
    ext = "min" if new else "max"
    # the window's extreme over its samples and Q at its start, interpolated (ngspice's
    # min/max looks at the samples inside the window only)
    lines += [f"meas tran qx {ext} v(q) from={tobs_var} to={tend_var}",
              f"meas tran q0 find v(q) at={tobs_var}",
              f"meas tran qe find v(q) at={tend_var}"]
    if new:
        lines.append(f"let okv = (qx gt {n(vdd / 2)}) and (q0 gt {n(vdd / 2)}) and (qe gt {n(vdd * (1 - SETTLED))})")
    else:
        lines.append(f"let okv = (qx lt {n(vdd / 2)}) and (q0 lt {n(vdd / 2)}) and (qe lt {n(vdd * SETTLED)})")
    return lines + [f"set {ok} = $&okv"] + (["destroy all"] if run else [])


def sta_setup_lines(p, vdd, new, setup_var, dq_s, ok="ok", run=True):
    """One trial of the STA-read setup (seqchar's setup_falling criterion against CLK): D
    moves to the new value with its 50 % at t_clk - setup and stays; passes when Q is on
    the new side of VDD/2 at LATCH_PUSHOUT x the latch's D -> Q delay (dq_s, seconds: the
    latch held transparent, D well ahead) after D's 50 %, but no earlier than LATCH_PUSHOUT
    x tcq0 after t_clk (a D that arrives before the latch opens is carried by the opening
    edge, as STA's latch model carries it), and within LATCH_SETTLED_PCT of VDD of the new
    value at t_end. ok, run: as trial_lines()."""
    v0, v1 = (0.0, vdd) if new else (vdd, 0.0)
    rd = p.rd * 1e-9
    t2 = p.t2 * 1e-9
    lines = [f"let ta = {n(t2)} - ({setup_var}) - {n(rd / 2)}", "let tb = ta + " + n(rd),
             "set ta = $&ta", "set tb = $&tb",
             f"let tcd = {n(t2)} - ({setup_var}) + {n(LATCH_PUSHOUT * dq_s)}",
             f"let tcc = {n(t2)} + {n(LATCH_PUSHOUT)} * $tcq0",
             "if tcd lt tcc", "let tcd = tcc", "end", "set tcd = $&tcd"]
    if run:
        lines += [f"alter @vd[pwl] = [ 0 {n(v0)} $ta {n(v0)} $tb {n(v1)} ]",
                  f"tran {n(TSTEP_NS * 1e-9)} $tstop 0 {n(TMAX_NS * 1e-9)}"]
    lines += ["meas tran qc find v(q) at=$tcd", "meas tran qe find v(q) at=$tend"]
    band = vdd * LATCH_SETTLED_PCT / 100
    if new:
        lines.append(f"let okv = (qc gt {n(vdd / 2)}) and (qe gt {n(vdd - band)})")
    else:
        lines.append(f"let okv = (qc lt {n(vdd / 2)}) and (qe lt {n(band)})")
    return lines + [f"set {ok} = $&okv"] + (["destroy all"] if run else [])


def sta_hold_lines(p, vdd, new, hold_var, ok="ok", run=True):
    """One trial of the STA-read hold (seqchar's hold_falling criterion against CLK): D
    stays at the value edge 1 wrote (old) through edge 2 and moves to the new value with
    its 50 % at t_clk + hold; passes when Q never leaves the old value by more than
    LATCH_SETTLED_PCT of VDD from the start of CLK's edge 2 to t_end (and is there at
    t_end). ok, run: as trial_lines()."""
    v0, v1 = (0.0, vdd) if new else (vdd, 0.0)
    rd = p.rd * 1e-9
    t2 = p.t2 * 1e-9
    lines = [f"let ta = {n(t2)} + ({hold_var}) - {n(rd / 2)}", "let tb = ta + " + n(rd),
             "set ta = $&ta", "set tb = $&tb"]
    if run:
        lines += [f"alter @vd[pwl] = [ 0 {n(v0)} $ta {n(v0)} $tb {n(v1)} ]",
                  f"tran {n(TSTEP_NS * 1e-9)} $tstop 0 {n(TMAX_NS * 1e-9)}"]
    lines += [f"meas tran qx max v(q) from={n(t2 - p.rc * 1e-9 / 2)} to=$tend",
              f"meas tran qn min v(q) from={n(t2 - p.rc * 1e-9 / 2)} to=$tend",
              "meas tran qe find v(q) at=$tend"]
    band = vdd * LATCH_SETTLED_PCT / 100
    if new:      # old value 0
        lines.append(f"let okv = (qx lt {n(band)}) and (qe lt {n(band)})")
    else:        # old value VDD
        lines.append(f"let okv = (qn gt {n(vdd - band)}) and (qe gt {n(vdd - band)})")
    return lines + [f"set {ok} = $&okv"] + (["destroy all"] if run else [])


def shared_trial_lines(p, vdd, new, dq_s):
    """One transient for three bisection ends of a D edge whose stimulus is the same: D at
    the new value S_HI before t_clk and staying, the passing end of the setup and of the
    STA-read setup bisections and the failing end of the STA-read hold bisection (D new
    from -S_HI after CLK). Their control lines give D the same PWL to the last digit (the
    same variable strings; t2 + (-x) and t2 - x are one double) and the same transient
    command, so the waveform is one; each criterion is measured on it (each measurement's
    vectors replaced by the next; the flag kept in ok_su_hi, ok_ss_hi, ok_sh_lo). Run
    against the three separate transients (both D edges at tt, ss and ff): Q, D and CLK
    written with 16 digits (wrdata) byte-identical, every measurement equal; and every
    result line of make pair's decks equal to the code's before it (c9bac42)."""
    sx = [f"let sx = {n(p.s_hi * 1e-9)}", "set sx = $&sx", f"let shx = {n(-p.s_hi * 1e-9)}", "set shx = $&shx"]
    return (["* one transient: the setup's and STA-read setup's passing ends, the STA-read hold's failing end"]
            + sx + trial_lines(p, vdd, new, "$sx", None, "$tend", ok="ok_su_hi")[:-1]
            + ["unlet qx q0 qe okv"]
            + sta_setup_lines(p, vdd, new, "$sx", dq_s, ok="ok_ss_hi", run=False)
            + ["unlet qc qe okv"]
            + sta_hold_lines(p, vdd, new, "$shx", ok="ok_sh_lo", run=False)
            + ["destroy all"])


def bisection_lines(tag, p, vdd, new, what, lo, hi, hold_fixed=None, dq_s=None, guess=None, known=None):
    """Bisection of setup (what='setup', hold fixed or None) or hold (what='hold', setup at
    S_HI). lo, hi: control expressions (seconds) of the failing and the passing end.
    Prints `PAIR <tag> lo hi okhi oklo` (okhi must be 1, oklo 0) and `PAIR <tag>_w w`.

    guess (ns, or None): where this bisection ended before (the committed report's figure,
    report_guesses()). Both ends are simulated first either way. The halvings can only end
    on a cell of the bracket's grid, and which one follows from the verdicts alone; so
    the control script first walks the halvings' own steps (the same expressions and the
    same rounding through control variables, no transient) with the verdict `mid >= x`, x
    half a cell below the guess: that is the cell whose passing end is nearest the guess.
    Its two ends are simulated: passing end passes and failing end fails, it is the cell
    the halvings end on (the verdict is monotone in the figure: what the bracket checks
    assume; every mid the halvings would try lies at or below the failing end or at or
    above the passing end), so lo and hi are the halvings' own, to the last digit. Where
    the passing end fails (or the failing end passes), the adjacent cell above (below) is
    walked the same way and its other end simulated. Where neither holds the boundary (a
    stale guess), the halvings run as without a guess. w: 1 the guessed cell, 2 its
    neighbour, 0 the halvings (no guess, or a stale one).

    known: {"hi" or "lo": the control variable that holds that end's verdict already}
    (shared_trial_lines()): that end is not simulated again."""
    known = known or {}
    out = [f"* {tag}: {what} bisection, D {'rising' if new else 'falling'}",
           f"let lo = {lo}", f"let hi = {hi}", "set lo = $&lo", "set hi = $&hi"]

    def trial(var):
        if what == "setup":
            return trial_lines(p, vdd, new, var, hold_fixed, "$tend")
        if what == "sta_setup":
            return sta_setup_lines(p, vdd, new, var, dq_s)
        if what == "sta_hold":
            return sta_hold_lines(p, vdd, new, var)
        return trial_lines(p, vdd, new, n(p.s_hi * 1e-9), var, "$tend")
    out += [f"set okhi = ${known['hi']}"] if "hi" in known else trial("$hi") + ["set okhi = $ok"]
    out += [f"set oklo = ${known['lo']}"] if "lo" in known else trial("$lo") + ["set oklo = $ok"]
    halvings = [f"repeat {BISECTION_STEPS}", "let mid = ($lo + $hi) / 2", "set mid = $&mid"]
    halvings += trial("$mid")
    halvings += ["if $ok", "set hi = $mid", "else", "set lo = $mid", "end", "end"]
    if guess is None:
        out += halvings + ["set gw = 0"]
    else:
        def walk(x, a, b):
            """the halvings' steps from (lo, hi) with the verdict mid >= x (a control
            expression), no transient: the cell (variables a, b) they end on"""
            return ([f"let gx = {x}", "set gx = $&gx", f"set {a} = $lo", f"set {b} = $hi",
                     f"repeat {BISECTION_STEPS}", f"let gmid = (${a} + ${b}) / 2", "set gmid = $&gmid",
                     "let gp = ($gmid) ge ($gx)", "set gp = $&gp",
                     "if $gp", f"set {b} = $gmid", "else", f"set {a} = $gmid", "end", "end"])
        cell = f"($hi - $lo) / {2 ** BISECTION_STEPS}"
        out += walk(f"{n(guess * 1e-9)} - ({cell}) / 2", "glo", "ghi")
        out += trial("$ghi") + ["set gup = $ok"]
        out += trial("$glo") + ["set gdn = $ok"]
        out += ["set gw = 0", "if ($gup > 0.5) and ($gdn < 0.5)", "set gw = 1", "end"]
        # the cell above: its failing end is the guessed cell's passing end, which failed
        out += ["if $gup < 0.5"] + walk(f"$ghi + ({cell}) / 2", "nlo", "nhi")
        out += ["let gsame = ($nlo) eq ($ghi)", "set gsame = $&gsame", "if $gsame"]
        out += trial("$nhi")
        out += ["if $ok", "set gw = 2", "set glo = $nlo", "set ghi = $nhi", "end", "end", "end"]
        # the cell below: its passing end is the guessed cell's failing end, which passed
        out += ["if $gdn > 0.5"] + walk(f"$glo - ({cell}) / 2", "nlo", "nhi")
        out += ["let gsame = ($nhi) eq ($glo)", "set gsame = $&gsame", "if $gsame"]
        out += trial("$nlo")
        out += ["if $ok < 0.5", "set gw = 2", "set glo = $nlo", "set ghi = $nhi", "end", "end", "end"]
        out += ["if $gw > 0.5", "set lo = $glo", "set hi = $ghi", "else"] + halvings + ["end"]
    out.append(f"echo PAIR {tag} $lo $hi $okhi $oklo")
    out.append(f"echo PAIR {tag}_w $gw")
    return out


def reference_lines(tag, p, vdd, new):
    """The reference trial: D at its new value S_HI before t_clk and staying. Prints
    `PAIR <tag> tcq qold qnew` and sets tcq0 (seconds), tobs, tend, hhi (control variables)."""
    t2 = p.t2 * 1e-9
    tref = t2 + (p.rc / 2 + REF_WINDOW_NS) * 1e-9
    v0, v1 = (0.0, vdd) if new else (vdd, 0.0)
    ta = t2 - p.s_hi * 1e-9 - p.rd * 1e-9 / 2
    edge = "rise" if new else "fall"
    return [f"* {tag}: reference, D {'rising' if new else 'falling'} early and staying",
            f"alter @vd[pwl] = [ 0 {n(v0)} {n(ta)} {n(v0)} {n(ta + p.rd * 1e-9)} {n(v1)} ]",
            f"tran {n(TSTEP_NS * 1e-9)} {n(tref + TAIL_NS * 1e-9)} 0 {n(TMAX_NS * 1e-9)}",
            "let tq = -1",
            f"meas tran tq when v(q)={n(vdd / 2)} {edge}=last",
            f"meas tran qold find v(q) at={n(ta - 1e-12)}",
            f"meas tran qnew find v(q) at={n(tref)}",
            f"let tcq0 = tq - {n(t2)}",
            "set tcq0 = $&tcq0",
            "set qold = $&qold", "set qnew = $&qnew",
            f"echo PAIR {tag} $tcq0 $qold $qnew",
            "destroy all",
            # observation from t_clk + 1.1 tcq0; hold bracket top: (the CLK ramp + the D ramp) / 2
            # + 2 tcq0 (D's return starts 2 tcq0 after the CLK ramp's middle; without the D ramp
            # a 1.5 ns D slew at ff started back before the pulse had closed)
            f"let tobs = {n(t2)} + {n(1 + PUSHOUT)} * $tcq0",
            f"let hhi = {n((p.rc + p.rd) / 2 * 1e-9)} + 2 * $tcq0",
            f"let tend = {n(t2)} + {n(p.rc / 2 * 1e-9)} + hhi + {n(p.rd * 1e-9)} + 2 * $tcq0",
            f"let tstop = tend + {n(TAIL_NS * 1e-9)}",
            "set tobs = $&tobs", "set hhi = $&hhi", "set tend = $&tend", "set tstop = $&tstop"]


def energy_lines(tag, p, vdd, level):
    """Supply + CLK source energy over one clock cycle, D held at level: `PAIR <tag> E`."""
    start = (p.t2 - p.rc / 2 - 0.01) * 1e-9
    stop = start + p.period() * 1e-9
    return [f"* {tag}: energy over one clock cycle, D = {level}",
            f"alter @vd[pwl] = [ 0 {n(vdd * level)} 1e-9 {n(vdd * level)} ]",
            f"tran {n(TSTEP_NS * 1e-9)} {n(stop + TAIL_NS * 1e-9)} 0 {n(TMAX_NS * 1e-9)}",
            f"let pw = -{n(vdd)} * i(vvdd) - v(clk) * i(vclk)",
            f"meas tran e integ pw from={n(start)} to={n(stop)}",
            "set e = $&e", f"echo PAIR {tag} $e", "destroy all"]


@dataclass
class Plan:
    element: Element
    corner: str
    points: list
    boundary: bool
    energy: bool
    deck: str = ""
    tags: list = field(default_factory=list)


EDGES = (("rise", True), ("fall", False))


def build_deck(el, corner, points, boundary=False, energy=False, dq=None, guesses=None, edges=None):
    """One ngspice session: every point's references, setup and hold for both D edges (or
    the edges named: ("rise",) or ("fall",), a session per edge), the boundary (if asked:
    both edges) and the clock energy (if asked, at the first point). dq: {point tag:
    {rise, fall: the latch's transparent D -> Q, ns}} (transparent()): the STA-read setup
    and hold for both D edges too. guesses: {bisection tag: ns} (report_guesses()), each
    bisection's warm start."""
    guesses = guesses or {}
    edges = EDGES if edges is None else [(e, new) for e, new in EDGES if e in edges]
    if boundary and len(edges) != len(EDGES):
        raise ValueError("the boundary needs both D edges' holds in its session")
    s = corner_settings(corner)
    vdd = float(s["vdd"])
    incl = [f'.include "{Path(x).resolve()}"' for x in el.netlists]
    lines = [f"* plankstack.pair: {el.label} at {corner}",
             lib_line(corner), *incl, f".temp {s['temp_c']}", "", el.body, "",
             f"vvdd vdd 0 {n(vdd)}", "vgnd vss 0 0",
             f"vclk clk 0 pwl(0 0 1e-9 0)", f"vd d 0 pwl(0 0 1e-9 0)",
             f"xdut clk d q vdd vss dut_{el.name}",
             f"cq q 0 {n(q_load_pf() * 1e-12)}", "",
             ".control", "set numdgt=12", f"option noinit {tools.TRANSIENT_SOLVER}", "save clk d q vvdd#branch vclk#branch"]
    tags = []
    for p in points:
        pt = point_tag(p)
        lines.append(f"alter @vclk[pwl] = [ {p.clk_pwl(vdd)} ]")
        for edge, new in edges:
            base = f"{pt}_{edge}"
            lines += reference_lines(f"{base}_ref", p, vdd, new)
            if dq is not None:
                lines += shared_trial_lines(p, vdd, new, dq[pt][edge] * 1e-9)
            lines += bisection_lines(f"{base}_setup", p, vdd, new, "setup",
                                     f"-(1.1 * $tcq0 + {n(p.rd * 1e-9)})", n(p.s_hi * 1e-9),
                                     guess=guesses.get(f"{base}_setup"),
                                     known={"hi": "ok_su_hi"} if dq is not None else None)
            lines += bisection_lines(f"{base}_hold", p, vdd, new, "hold", n(-p.s_hi * 1e-9), "$hhi",
                                     guess=guesses.get(f"{base}_hold"))
            lines += ["set hold_" + edge + " = $hi", "set tcq0_" + edge + " = $tcq0",
                      "set tobs_" + edge + " = $tobs", "set tend_" + edge + " = $tend"]
            if dq is not None:
                # the STA-read setup and hold (seqchar's criterion against CLK): failing ends D
                # after the hold bracket's top (setup) and D new S_HI before CLK (hold)
                lines += bisection_lines(f"{base}_sta_setup", p, vdd, new, "sta_setup", "-($hhi)",
                                         n(p.s_hi * 1e-9), dq_s=dq[pt][edge] * 1e-9,
                                         guess=guesses.get(f"{base}_sta_setup"), known={"hi": "ok_ss_hi"})
                lines += bisection_lines(f"{base}_sta_hold", p, vdd, new, "sta_hold", n(-p.s_hi * 1e-9), "$hhi",
                                         guess=guesses.get(f"{base}_sta_hold"), known={"lo": "ok_sh_lo"})
                tags += [f"{base}_sta_setup", f"{base}_sta_hold"]
            tags += [f"{base}_ref", f"{base}_setup", f"{base}_hold"]
        if boundary:
            # the D edge whose hold alone is larger
            lines += ["let hr = $hold_rise", "let hf = $hold_fall", "if hr ge hf", "set bedge = 1", "else",
                      "set bedge = 0", "end", f"echo PAIR {pt}_boundary_edge $bedge"]
            tags.append(f"{pt}_boundary_edge")
            for k, dh in enumerate(BOUNDARY_HOLDS_NS):
                for edge, new in EDGES:
                    # run for the chosen edge only: both are written, the other skipped
                    tag = f"{pt}_{edge}_boundary{k}"
                    flag = 1 if new else 0
                    body = ([f"set tcq0 = $tcq0_{edge}", f"set tobs = $tobs_{edge}", f"set tend = $tend_{edge}",
                             f"let hb = $hold_{edge} + {n(dh * 1e-9)}", "set hb = $&hb",
                             f"echo PAIR {tag}_hold $hb"]
                            + bisection_lines(tag, p, vdd, new, "setup", "-($hb)", n(p.s_hi * 1e-9),
                                              hold_fixed="$hb", guess=guesses.get(tag)))
                    lines += [f"if $bedge eq {flag}"] + body + ["end"]
        if energy:
            for level in (0, 1):
                lines += energy_lines(f"{pt}_energy{level}", p, vdd, level)
                tags.append(f"{pt}_energy{level}")
            energy = False
    lines += [".endc", ".end", ""]
    return Plan(el, corner, points, boundary, energy, "\n".join(lines), tags)


# ------------------------------------------------------------------ running
def run_folder(*parts):
    """build/pair/<parts>: the flow's run folders, one per ngspice session (task), shared by
    `make pair` and every test process (pytest-xdist workers): what runs in one is
    computed under tools.locked(folder) and cached (cached()), so the second asker reads
    the first's result."""
    return paths.run_dir("pair", "/".join(parts))


def worker_folder(*parts):
    """build/pair/tests/<pytest-xdist worker or main>/<parts>: a damaged copy's own folder
    (a planted fault a test simulates), written by one test process only."""
    return run_folder("tests", os.environ.get("PYTEST_XDIST_WORKER", "main"), *parts)


def fingerprint(text, netlists):
    h = hashlib.sha256()
    # the deck, every netlist it includes, the model library written beside it (and that
    # library's includes) and ngspice's start-up file say all the run does
    models = tools.model_lib_text()
    libs = [Path(m) for m in re.findall(r'^\.include "([^"]+)"', models, re.M)]
    for label, data in [("deck", text.encode()), ("spiceinit", tools.SPICEINIT.encode()),
                        ("models", models.encode())] \
            + [(str(Path(p).name), Path(p).read_bytes()) for p in list(netlists) + libs]:
        h.update(f"{label} {len(data)}\n".encode())
        h.update(data)
    return h.hexdigest()


def cached(folder, name, fp, compute):
    """compute()'s results (JSON), kept in <folder>/<name>.results.json keyed on fp (a
    fingerprint of everything the run reads). A miss is computed under
    tools.locked(folder): a second process (make, a pytest-xdist worker) asking for the
    same result waits and then reads it; the file is written atomically (a reader sees
    the old file or the whole new one)."""
    cache = Path(folder) / f"{name}.results.json"

    def read():
        if cache.is_file():
            data = json.loads(cache.read_text())
            if data.get("inputs") == fp:
                return data["results"]
        return None
    out = read()
    if out is not None:
        return out
    with tools.locked(folder):
        out = read()
        if out is None:
            out = compute()
            tools.write_atomic(cache, json.dumps({"inputs": fp, "results": out}, sort_keys=True, indent=0))
    return out


def write_if_changed(path, text):
    """A derived netlist (a renamed or edited copy): written atomically, under the lock of
    its folder, only when its text changed (readers in other threads and processes see
    the old file or the whole new one). Returns path."""
    path = Path(path)
    with tools.locked(path.parent):
        if not path.is_file() or path.read_text() != text:
            tools.write_atomic(path, text)
    return path


def run_deck(text, netlists, folder, name):
    """Run a deck in folder (cached(): its results are kept beside it, keyed on the deck's
    and the netlists' bytes, the model library's and ngspice's start-up file's; the deck
    names everything the run does, the warm starts of its bisections too); returns {tag:
    [words]} of its PAIR lines."""
    folder = Path(folder)

    def compute():
        log = tools.ngspice(text, folder, name)
        results = {}
        for m in RESULT.finditer(log):
            results[m.group(1)] = m.group(2).split()
        if not results:
            raise RuntimeError(f"pair: ngspice printed no results; see {folder / (name + '.log')}:\n{log[-2000:]}")
        return results
    return cached(folder, name, fingerprint(text, netlists), compute)


# ------------------------------------------------------------------ figures
def _f(words, k):
    try:
        return float(words[k])
    except (IndexError, ValueError):
        raise RuntimeError(f"pair: result {words} has no number at {k}")


def figures(plan, results):
    """{point tag: {"d_slew", "clk_slew", "rise"|"fall": {tcq, setup, setup_res, hold,
    hold_res}, "boundary": {"edge", "pairs": [(hold, setup, res)]}, "energy": [E0, E1]}}
    in ns and fJ. A bracket whose passing end failed or whose failing end passed, or a
    reference whose Q did not start at the old value and end at the new, is an error."""
    vdd = float(corner_settings(plan.corner)["vdd"])
    out = {}
    for p in plan.points:
        pt = point_tag(p)
        fig = {"d_slew": p.d_slew, "clk_slew": p.clk_slew}
        for edge, new in EDGES:
            base = f"{pt}_{edge}"
            ref = results[f"{base}_ref"]
            qold, qnew = _f(ref, 1), _f(ref, 2)
            want_old, want_new = (0.0, vdd) if new else (vdd, 0.0)
            if abs(qold - want_old) > SETTLED * vdd or abs(qnew - want_new) > SETTLED * vdd:
                raise RuntimeError(f"pair {plan.element.name} {plan.corner} {base}: reference Q went "
                                   f"{qold:.3g} -> {qnew:.3g} V, not {want_old:g} -> {want_new:g}")
            e = {"tcq": _f(ref, 0) * 1e9}
            for what in ("setup", "hold", "capture", "sta_setup", "sta_hold"):
                if f"{base}_{what}" not in results and what not in ("setup", "hold"):
                    continue
                lo, hi, okhi, oklo = results[f"{base}_{what}"]
                if okhi != "1" or oklo != "0":
                    raise RuntimeError(f"pair {plan.element.name} {plan.corner} {base} {what}: bracket "
                                       f"does not hold (passing end {okhi}, failing end {oklo})")
                e[what] = float(hi) * 1e9
                e[f"{what}_res"] = abs(float(hi) - float(lo)) * 1e9
            fig[edge] = e
        # the pushout hold is named by the edge D makes at the hold, its return (as a
        # Liberty's hold rise_constraint is D rising after the clock): the trial whose D rose
        # first and fell back gives the hold of D falling
        for k in ("hold", "hold_res"):
            fig["rise"][k], fig["fall"][k] = fig["fall"][k], fig["rise"][k]
        if plan.boundary:
            edge = "rise" if results[f"{pt}_boundary_edge"][0] == "1" else "fall"
            pairs = []
            for k in range(len(BOUNDARY_HOLDS_NS)):
                tag = f"{pt}_{edge}_boundary{k}"
                lo, hi, okhi, oklo = results[tag]
                if okhi != "1" or oklo != "0":
                    raise RuntimeError(f"pair {plan.element.name} {plan.corner} {tag}: bracket does not hold")
                pairs.append((_f(results[f"{tag}_hold"], 0) * 1e9, float(hi) * 1e9, abs(float(hi) - float(lo)) * 1e9))
            fig["boundary"] = {"edge": edge, "pairs": pairs}
        if f"{pt}_energy0" in results:
            fig["energy"] = [_f(results[f"{pt}_energy{lv}"], 0) * 1e15 for lv in (0, 1)]
        out[pt] = fig
    return out


def transparent_deck(el, corner, points):
    """The latch under test of a pulsed element alone, its enable at VDD (transparent), D
    a ramp up and, after DQ_SETTLE_NS, down at each point's D slew, Q loaded as in the
    pair: `PAIR <point>_dq rise fall` (seconds, D's 50 % to Q's 50 %). seqchar's reference
    of its setup criterion (the D-to-Q delay, D well ahead)."""
    cell = next(c for c, k in el.cells if k == LINE_SLICES)
    netlist = el.netlists[1]
    s = corner_settings(corner)
    vdd = float(s["vdd"])
    en, d, q = (pin_of(cell, cell != LATCH, r) for r in ("clock", "d", "q"))
    lines = [f"* plankstack.pair: {cell} held transparent at {corner} (the D -> Q reference)",
             lib_line(corner), f'.include "{Path(netlist).resolve()}"', f".temp {s['temp_c']}",
             _instance("xl", cell, netlist, {en: "vdd", d: "d", q: "q"}),
             f"vvdd vdd 0 {n(vdd)}", "vgnd vss 0 0", "vd d 0 pwl(0 0 1e-9 0)",
             f"cq q 0 {n(q_load_pf() * 1e-12)}", ".control", "set numdgt=12", f"option noinit {tools.TRANSIENT_SOLVER}", "save d q"]
    for p in points:
        a, b = T_START_NS, T_START_NS + p.rd + DQ_SETTLE_NS
        end = b + p.rd + DQ_SETTLE_NS
        lines += [f"alter @vd[pwl] = [ 0 0 {n(a * 1e-9)} 0 {n((a + p.rd) * 1e-9)} {n(vdd)} {n(b * 1e-9)} {n(vdd)} "
                  f"{n((b + p.rd) * 1e-9)} 0 ]",
                  f"tran {n(TSTEP_NS * 1e-9)} {n(end * 1e-9)} 0 {n(TMAX_NS * 1e-9)}",
                  f"meas tran dqr trig v(d) val={n(vdd / 2)} rise=1 targ v(q) val={n(vdd / 2)} rise=1",
                  f"meas tran dqf trig v(d) val={n(vdd / 2)} fall=1 targ v(q) val={n(vdd / 2)} fall=1",
                  f"echo PAIR {point_tag(p)}_dq $&dqr $&dqf", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), (Path(netlist),)


def transparent(el, corner, points, folder):
    """{point tag: {rise, fall}} of the latch's transparent D -> Q (ns) (transparent_deck)."""
    text, nl = transparent_deck(el, corner, points)
    res = run_deck(text, nl, folder, "transparent")
    return {point_tag(p): {"rise": _f(res[f"{point_tag(p)}_dq"], 0) * 1e9,
                           "fall": _f(res[f"{point_tag(p)}_dq"], 1) * 1e9} for p in points}


# CPU seconds of one transient of this bench per element (the code at c9bac42, cores 5-6:
# the pair's deck 124 transients in 82-128 s, the kit latch's 52 in 70-97 s, the flop's 52
# in 6-12 s): schedule()'s weights, the longest sessions first
TRANSIENT_S = {"pair": 0.8, "pulsed_dlxtp": 1.6, "dfxtp": 0.2}


@dataclass
class Task:
    """One run folder's work: the sessions of one element at one corner (the transparent
    D -> Q reference first where sta, then the bench's deck), in run_folder(el, corner,
    name). edges: both D edges in one session, or one (a session per edge)."""
    el: Element
    corner: str
    points: list
    name: str
    boundary: bool = False
    energy: bool = False
    sta: bool = False
    guesses: dict = None
    edges: tuple = ("rise", "fall")

    @property
    def folder(self):
        return run_folder(self.el.name, self.corner, self.name)

    @property
    def label(self):
        return f"{self.el.name} {self.corner} {self.name}"

    def weight(self):
        """Seconds this task's sessions take, about: its transients (a warm-started bisection
        4, a cold one 2 + BISECTION_STEPS) times TRANSIENT_S of its element; the order of
        longest first."""
        def bis(tag):
            return 4 if tag in (self.guesses or {}) else 2 + BISECTION_STEPS
        tr = 0
        for p in self.points:
            pt = point_tag(p)
            for e in self.edges:
                tr += 1 + bis(f"{pt}_{e}_setup") + bis(f"{pt}_{e}_hold")
                if self.sta:
                    tr += bis(f"{pt}_{e}_sta_setup") + bis(f"{pt}_{e}_sta_hold")
            if self.boundary:
                # one D edge's boundary runs (the one whose hold is larger)
                tr += sum(min(bis(f"{pt}_{e}_boundary{k}") for e in self.edges)
                          for k in range(len(BOUNDARY_HOLDS_NS)))
            tr += 2 if self.energy else 0
        return tr * TRANSIENT_S[self.el.name]

    def results(self):
        """{tag: [words]} of this task's sessions (cached)."""
        folder = self.folder
        dq = transparent(self.el, self.corner, self.points, folder) if self.sta else None
        plan = build_deck(self.el, self.corner, self.points, self.boundary, self.energy, dq, self.guesses,
                          self.edges)
        res = dict(run_deck(plan.deck, self.el.netlists, folder, "pair"))
        for pt, v in (dq or {}).items():
            res[f"{pt}_dq"] = [str(v["rise"]), str(v["fall"])]
        return res


def figures_of(tasks, results):
    """figures() of one element at one corner from the results of its tasks (one task, or
    one per D edge), and each point's transparent D -> Q ("dq") where run."""
    t = tasks[0]
    merged = {}
    for r in results:
        merged.update(r)
    out = figures(Plan(t.el, t.corner, t.points, t.boundary, t.energy), merged)
    for pt in out:
        if f"{pt}_dq" in merged:
            out[pt]["dq"] = {"rise": float(merged[f"{pt}_dq"][0]), "fall": float(merged[f"{pt}_dq"][1])}
    return out


def schedule(jobs, view, width=None):
    """{key: result} of jobs {key: (weight, fn, deps[, label])}: fn(*the results of deps)
    once every dep is done, `width` (tools.jobs()) at a time, the heaviest ready job first
    (so that the longest sessions start first and the short ones fill in at the end; a
    session waits for one of the machine's ngspice slots besides). A progress line for
    each job of weight > 0 (a simulation, or the cache read standing for it)."""
    import heapq
    width = width or tools.jobs()
    progress = tools.Progress(view, sum(1 for j in jobs.values() if j[0] > 0))
    done, running, order = {}, {}, {k: i for i, k in enumerate(jobs)}
    waiting = set(jobs)

    def call(key):
        w, fn, deps = jobs[key][:3]
        args = [done[d] for d in deps]
        if w <= 0:
            return fn(*args)
        label = jobs[key][3] if len(jobs[key]) > 3 else " ".join(map(str, key if isinstance(key, tuple) else (key,)))
        with progress.step(label):
            return fn(*args)
    with concurrent.futures.ThreadPoolExecutor(max_workers=width) as pool:
        while waiting or running:
            ready = [k for k in waiting if all(d in done for d in jobs[k][2])]
            instant = [k for k in ready if jobs[k][0] <= 0]
            if instant:
                # a merge of results already in (no simulation): at once, so that what
                # waits on it is ready with its own weight
                for k in instant:
                    waiting.discard(k)
                    done[k] = call(k)
                continue
            heap = [(-jobs[k][0], order[k], k) for k in ready]
            heapq.heapify(heap)
            while heap and len(running) < width:
                _, _, k = heapq.heappop(heap)
                waiting.discard(k)
                running[pool.submit(call, k)] = k
            if not running:
                raise ValueError(f"{view}: jobs wait on jobs that never run: {sorted(map(str, waiting))}")
            finished, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for f in finished:
                done[running.pop(f)] = f.result()
    return done


def datasheet_point():
    s = datasheet_slew()
    return Point(s, s)


def index_points():
    """The Liberty's index slews: D at every index slew with CLK at the datasheet's, and
    CLK at every index slew with D at the datasheet's."""
    mid = datasheet_slew()
    pts = [(d, mid) for d in index_slews()] + [(mid, c) for c in index_slews() if c != mid]
    return [Point(d, c) for d, c in pts]


def index_end_points():
    """The index points CI checks (tests/test_pair.py): the far end of the index slews of
    CLK, D at the datasheet's slew (the pulser at its slowest clock)."""
    return [Point(datasheet_slew(), max(index_slews()))]


def datasheet_tasks(corners=None, names=None):
    """{(element name, corner): [Task]} of the datasheet point (the pair with its boundary
    and STA-read figures, every element with its clock energy), each bisection warm-started
    from the committed report (report_guesses())."""
    out = {}
    for corner in list(corners or conventions()["liberty_corners"]):
        guesses = report_guesses(corner)
        for el in elements(corner):
            if names and el.name not in names:
                continue
            pair_ = el.name == "pair"
            out[(el.name, corner)] = [Task(el, corner, [datasheet_point()], "pair", pair_, True, pair_,
                                           guesses.get(el.name))]
    return out


def index_point_tasks(corner, p):
    """[Task per D edge] of the pair at one index point: a session per D edge, side by side
    (no committed figures to start their bisections from: build/pair/pair_index.md is
    not committed)."""
    el = element("pair", corner)
    return [Task(el, corner, [p], f"index_{point_tag(p)}_{e}", edges=(e,)) for e, _ in EDGES]


def index_tasks(corners=None):
    """{("pair_index", corner, point tag): [Task per D edge]}: the pair at index_points()."""
    return {("pair_index", c, point_tag(p)): index_point_tasks(c, p)
            for c in list(corners or conventions()["liberty_corners"]) for p in index_points()}


def index_end_tasks():
    """{("pair_index", "tt", point tag): [Task per D edge]} of index_end_points(), the points
    CI checks: the same tasks (run folders, decks, caches) as index_tasks()' at tt."""
    return {("pair_index", "tt", point_tag(p)): index_point_tasks("tt", p) for p in index_end_points()}


def task_jobs(groups):
    """schedule() jobs of task groups {key: [Task]}: a job per task ((key, k)) and the
    figures of each group (key, weight 0) on its tasks' results."""
    jobs = {}
    for key, tasks in groups.items():
        for k, t in enumerate(tasks):
            jobs[(*key, k)] = (t.weight(), t.results, (), t.label)
        jobs[key] = (0, lambda *r, tasks=tasks: figures_of(tasks, r), tuple((*key, k) for k in range(len(tasks))))
    return jobs


def run(corners=None, names=None, index=False):
    """{element name: {corner: figures}} of the datasheet point (datasheet_tasks()), and
    with index the pair at index_points() ("pair_index": {corner: {point tag: figures}});
    a run folder and session per task, the longest first, tools.jobs() at once."""
    kit.check()
    groups = datasheet_tasks(corners, names)
    if index:
        groups.update(index_tasks(corners))
    return _collect(groups, schedule(task_jobs(groups), "pair"))


def _collect(groups, res):
    out = {}
    for key in groups:
        if key[0] == "pair_index":
            out.setdefault("pair_index", {}).setdefault(key[1], {}).update(res[key])
        else:
            out.setdefault(key[0], {})[key[1]] = res[key]
    return out


def index_ends():
    """[figures of each of index_end_points()] (tt), a session per D edge side by side."""
    groups = index_end_tasks()
    res = schedule(task_jobs(groups), "pair")
    return [res[key][key[2]] for key in groups]


# weights of the other jobs of build() (seconds, as Task.weight()): seqleak's two sessions
# of a corner took 6-12 s, the pulse and write decks 9 s, each keeper deck 7 s (make pair,
# cores 5-6)
LEAK_WEIGHT = 9
MARGIN_WEIGHT = 9


def build(index=False):
    """Everything `make pair` computes, in one schedule (schedule(): the longest sessions
    first, tools.jobs() at once), each into its own run folder and cache: the datasheet
    point of every element and corner (run()), the independent bench's check of each
    (plankstack.pairbench, a deck and measurement of its own, started as each element's
    figures are in), the index points CI checks (index_ends()) and their check, the
    leakage per state at each leakage corner (plankstack.seqleak) and the margins the
    report prints (plankstack.margin); with index the pair at every index point. The
    tests read these: each fixture calls the same function and finds its cache.
    Returns {"figs", "independent", "index_ends", "index_checks", "leak"}."""
    from . import margin, pairbench, seqleak
    kit.check()
    conv = conventions()
    sheet = datasheet_tasks()
    groups = dict(sheet)
    ends = index_end_tasks()
    groups.update(ends)
    if index:
        groups.update(index_tasks())
    jobs = task_jobs(groups)
    for name, corner in sheet:
        jobs.update(pairbench.check_jobs(("ind", name, corner), name, corner, fig_key=(name, corner)))
    for key in ends:
        jobs.update(pairbench.check_jobs(("ind_end", key[2]), "pair", "tt", split=True, fig_key=key))
    leak_corners = [c for c in conv["liberty_corners"] if c in conv["leakage_corners"]]
    for c in leak_corners:
        jobs[("leak", c)] = (LEAK_WEIGHT, lambda c=c: seqleak.run(c), ())
    jobs[("margin", margin.PULSE_CORNER, "pulse")] = (MARGIN_WEIGHT, margin.pulse_vs_write, ())
    for c in margin.KEEPER_CORNERS:
        jobs[("margin", c, "keeper")] = (MARGIN_WEIGHT - 2, lambda c=c: margin.keeper_overpowered(c), ())
    res = schedule(jobs, "pair")
    out = _collect(groups, res)
    return {"figs": {k: v for k, v in out.items() if k != "pair_index" or index},
            "independent": {(name, corner): res[("ind", name, corner)] for name, corner in sheet},
            "index_ends": [res[key][key[2]] for key in ends],
            "index_checks": [res[("ind_end", key[2])] for key in ends],
            "leak": {c: res[("leak", c)] for c in leak_corners}}


# ------------------------------------------------------------------ Liberty: STA's view
# How the macro's timing reads the pair: OpenSTA sees pl_pgen_1's arcs CLK -> P (a
# positive_unate combinational_rise, the pulse's start, and a negative_unate
# combinational_fall, its end) into the line's load, and pl_plat_2's checks of D against
# P falling (setup_falling, hold_falling) and its P -> Q arc (rising_edge). D against CLK:
#   setup_clk = setup_falling(D slew, P's fall transition) - CLK->P fall delay
#   hold_clk  = hold_falling(D slew, P's fall transition)  + CLK->P fall delay
#   clk_to_q  = CLK->P rise delay + P->Q delay (at P's rise transition, Q's load)
# each CLK->P arc at the datasheet's CLK slew into the line: LINE_SLICES x the latch's P
# pin capacitance + the wire's capacitance (the line's RC delay, about 1 ps, is not in
# STA's view and is inside the tolerance). STA_TOLERANCE: each composed figure against
# the pair bench's.
STA_TOLERANCE = (0.10, 0.020)     # relative, absolute ns: the larger


def constraint_at(lc, group, constrained_slew, related_slew):
    """A constraint table of a LibertyCell at (constrained pin slew, related pin slew),
    bilinear, on whichever axis order its template states."""
    from . import liberty as L
    tab = L.Table.of(group, lc.templates)
    tmpl = lc.templates.get(L.unquote(group.args[0])) if group.args else None
    var_1 = tmpl.attr("variable_1", "constrained_pin_transition") if tmpl is not None else "constrained_pin_transition"
    if var_1 == "related_pin_transition":
        return tab.at(related_slew, constrained_slew)
    if var_1 != "constrained_pin_transition":
        raise ValueError(f"{lc.file_name}: constraint template variable_1 {var_1}")
    return tab.at(constrained_slew, related_slew)


def _timing(lc, pin, related, timing_type):
    found = [g for g in lc.pin(pin).groups("timing")
             if g.attr("related_pin", None) == related and g.attr("timing_type", None) == timing_type]
    if len(found) != 1:
        raise KeyError(f"{lc.file_name}: {len(found)} timing groups {related} -> {pin} {timing_type}")
    return found[0]


def sta_figures(latch_lib, pulser_lib, corner, d_slew=None, clk_slew=None, latch=LATCH, pulser=PULSER):
    """{rise|fall: {setup, hold, tcq}} of D against CLK composed from the two Liberty
    files as STA composes them (see above), ns, and the intermediate figures."""
    from . import datasheet
    d_slew = datasheet_slew() if d_slew is None else d_slew
    clk_slew = datasheet_slew() if clk_slew is None else clk_slew
    lat = datasheet.read_liberty(latch_lib, latch)
    pul = datasheet.read_liberty(pulser_lib, pulser)
    en, d, q = (pin_of(latch, False, r) for r in ("clock", "d", "q"))
    pclk, pout = pin_of(pulser, False, "clock"), pin_of(pulser, False, "q")
    w = wire_model(corner_settings(corner)["rc"])
    load = LINE_SLICES * lat.pin(en).number("capacitance") + w["f_per_um"] * segment_um() * LINE_SLICES * 1e12
    up = _timing(pul, pout, pclk, "combinational_rise")
    dn = _timing(pul, pout, pclk, "combinational_fall")
    if up.attr("timing_sense", None) != "positive_unate" or dn.attr("timing_sense", None) != "negative_unate":
        raise ValueError(f"{pul.file_name}: CLK -> P arcs not positive_unate rise + negative_unate fall")
    p_rise = pul.at(up.group("cell_rise"), clk_slew, load)
    p_rise_tr = pul.at(up.group("rise_transition"), clk_slew, load)
    p_fall = pul.at(dn.group("cell_fall"), clk_slew, load)
    p_fall_tr = pul.at(dn.group("fall_transition"), clk_slew, load)
    su = _timing(lat, d, en, "setup_falling")
    ho = _timing(lat, d, en, "hold_falling")
    pq = _timing(lat, q, en, "rising_edge")
    out = {"p_rise": p_rise, "p_fall": p_fall, "p_rise_transition": p_rise_tr, "p_fall_transition": p_fall_tr,
           "line_load_pf": load}
    for edge in ("rise", "fall"):
        s = constraint_at(lat, su.group(f"{edge}_constraint"), d_slew, p_fall_tr)
        h = constraint_at(lat, ho.group(f"{edge}_constraint"), d_slew, p_fall_tr)
        p_to_q = lat.at(pq.group(f"cell_{edge}"), p_rise_tr, q_load_pf())
        out[edge] = {"setup": s - p_fall, "hold": h + p_fall, "tcq": p_rise + p_to_q,
                     "latch_setup": s, "latch_hold": h, "p_to_q": p_to_q}
    return out


def sta_within(value, bench):
    """STA's composed figure against the bench's: within STA_TOLERANCE of the composed one."""
    rel, ab = STA_TOLERANCE
    return abs(value - bench) <= max(rel * abs(value), ab)


def sta_problems(sta, fig):
    """The composed figures against one point of the pair bench: what differs."""
    bad = []
    for edge in ("rise", "fall"):
        for key, bench in (("setup", "sta_setup"), ("hold", "sta_hold"), ("tcq", "tcq")):
            if not sta_within(sta[edge][key], fig[edge][bench]):
                bad.append(f"{key} D {edge}: STA {sta[edge][key]:.4f} ns, the pair bench's {bench} "
                           f"{fig[edge][bench]:.4f} ns")
    return bad


def liberty_path(cell, corner, folder=None):
    lc = corner_settings(corner)["liberty"]
    return Path(folder or paths.CELLS / cell) / f"{cell}__{lc}.lib"


def kit_liberty_figures(corner, d_slew=None, clk_slew=None):
    """The kit Liberty's own figures for reference: dfxtp_1 D against CLK rising
    (setup_rising, hold_rising, CLK -> Q), dlxtp_1 D against GATE falling (its own enable,
    not against CLK: the kit has no pulser), each at the datasheet's slews and Q load.
    {cell: {rise|fall: {setup, hold, tcq}}}; no kit Liberty at the corner stops it."""
    from . import datasheet
    d_slew = datasheet_slew() if d_slew is None else d_slew
    clk_slew = datasheet_slew() if clk_slew is None else clk_slew
    path = kitchar.kit_liberty_path(corner_settings(corner)["liberty"])
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the kit's Liberty at {corner} is missing (the kit column)")
    out = {}
    for cell, check in ((KIT_FLOP, "rising"), (KIT_LATCH, "falling")):
        lc = datasheet.read_liberty(path, cell)
        clk, d, q = (pin_of(cell, True, r) for r in ("clock", "d", "q"))
        su = _timing(lc, d, clk, f"setup_{check}")
        ho = _timing(lc, d, clk, f"hold_{check}")
        arc = _timing(lc, q, clk, "rising_edge")
        out[cell] = {edge: {"setup": constraint_at(lc, su.group(f"{edge}_constraint"), d_slew, clk_slew),
                            "hold": constraint_at(lc, ho.group(f"{edge}_constraint"), d_slew, clk_slew),
                            "tcq": lc.at(arc.group(f"cell_{edge}"), clk_slew, q_load_pf())}
                     for edge in ("rise", "fall")}
        out[cell]["area"] = float(lc.cell.attr("area"))
        out[cell]["leakage"] = lc.cell.number("cell_leakage_power")
    return out


# ------------------------------------------------------------------ the datasheet
REPORT = paths.ROOT / "reports" / f"{LATCH}.md"


def areas():
    """Area per bit (um2): the latch with 1/LINE_SLICES of the pulser; the kit's latch the
    same way; the flop alone. Ours from plgen's summaries, the kit's from its LEF."""
    ours_l = float(tools.cell_summary(LATCH)["area_um2"])
    ours_p = float(tools.cell_summary(PULSER)["area_um2"])
    kit_l = kitchar.summary(KIT_LATCH)["area_um2"]
    kit_f = kitchar.summary(KIT_FLOP)["area_um2"]
    return {"pair": ours_l + ours_p / LINE_SLICES, "pulsed_dlxtp": kit_l + ours_p / LINE_SLICES, "dfxtp": kit_f}


def summary_rows(figs, el_name, corner):
    """{key: value} of one element at one corner (the datasheet point)."""
    fig = next(iter(figs[el_name][corner].values()))
    el_bits = LINE_SLICES if el_name != "dfxtp" else 1
    out = {}
    for edge in ("rise", "fall"):
        for key in ("setup", "hold", "tcq"):
            out[f"{key}_{edge}"] = fig[edge][key]
    for key in ("setup", "hold", "tcq"):
        out[f"{key}_worst"] = max(fig["rise"][key], fig["fall"][key])
    for edge in ("rise", "fall"):
        for k in ("capture", "sta_setup", "sta_hold"):
            if k in fig[edge]:
                out[f"{k}_{edge}"] = fig[edge][k]
        if "dq" in fig:
            out[f"dq_{edge}"] = fig["dq"][edge]
    out["resolution"] = max(fig[e][f"{k}_res"] for e in ("rise", "fall") for k in ("setup", "hold"))
    out["energy_per_bit"] = sum(fig["energy"]) / 2 / el_bits
    return out


ROWS = [("area_per_bit", "area per bit", "um2"),
        ("energy_per_bit", "clock energy per bit per cycle (D held)", "fJ"),
        ("setup_rise", "setup, D rising", "ns"), ("setup_fall", "setup, D falling", "ns"),
        ("setup_worst", "setup, the larger", "ns"),
        ("sta_setup_rise", "setup, D rising, STA-read (seqchar's criterion against CLK)", "ns"),
        ("sta_setup_fall", "setup, D falling, STA-read (seqchar's criterion against CLK)", "ns"),
        ("hold_rise", "hold, D rising after CLK", "ns"), ("hold_fall", "hold, D falling after CLK", "ns"),
        ("hold_worst", "hold, the larger", "ns"),
        ("sta_hold_rise", "hold, D rising after CLK, STA-read (seqchar's criterion against CLK)", "ns"),
        ("sta_hold_fall", "hold, D falling after CLK, STA-read (seqchar's criterion against CLK)", "ns"),
        ("dq_rise", "D to Q, latch held transparent, Q rising", "ns"),
        ("dq_fall", "D to Q, latch held transparent, Q falling", "ns"),
        ("tcq_rise", "CLK to Q, Q rising", "ns"), ("tcq_fall", "CLK to Q, Q falling", "ns"),
        ("tcq_worst", "CLK to Q, the larger", "ns"),
        ("resolution", "bisection resolution (the widest last bracket)", "ns"),
        ("leakage_per_bit", "leakage per bit in sleep (CLK low)", "nW")]


def sleep_leakage(leak):
    """Leakage per bit in sleep (CLK low): the latch's states with its enable low (mean over
    D and Q) plus 1/LINE_SLICES of the pulser at CLK = 0; the flop's states with CLK low."""
    def mean(d, pred):
        vals = [v for k, v in d.items() if pred(k)]
        return sum(vals) / len(vals)
    pul = leak["pulser"]["CLK=0"] / LINE_SLICES
    return {"pair": mean(leak["latch"], lambda k: "EN=0" in k) + pul,
            "pulsed_dlxtp": mean(leak["kit_latch"], lambda k: "EN=0" in k) + pul,
            "dfxtp": mean(leak["kit_flop"], lambda k: "CLK=0" in k)}


def leakage(corners):
    """{corner: plankstack.seqleak.run(corner)}, the corners at once (tools.jobs())."""
    from . import seqleak
    res = schedule({c: (LEAK_WEIGHT, lambda c=c: seqleak.run(c), ()) for c in corners}, "seqleak")
    return {c: res[c] for c in corners}


def build_report(figs, margins=None, leak=None):
    """{corner: {column: {key: value}}, "boundary": {corner: [(hold, setup)]}, ...}."""
    conv = conventions()
    leak = leak if leak is not None else leakage([c for c in conv["liberty_corners"] if c in conv["leakage_corners"]])
    data = {"corners": {}, "boundary": {}, "areas": areas(), "margins": margins, "leakage": leak}
    for corner in conv["liberty_corners"]:
        cols = {}
        sl = sleep_leakage(leak[corner]) if corner in leak else {}
        for name in ELEMENTS:
            r = summary_rows(figs, name, corner)
            r["area_per_bit"] = data["areas"][name]
            r["leakage_per_bit"] = sl.get(name)
            cols[name] = r
        kitf = kit_liberty_figures(corner)
        for cell, col in ((KIT_LATCH, "kit_dlxtp"), (KIT_FLOP, "kit_dfxtp")):
            r = {}
            if cell in kitf:
                for edge in ("rise", "fall"):
                    for key in ("setup", "hold", "tcq"):
                        r[f"{key}_{edge}"] = kitf[cell][edge][key]
                for key in ("setup", "hold", "tcq"):
                    r[f"{key}_worst"] = max(r[f"{key}_rise"], r[f"{key}_fall"])
                r["area_per_bit"] = kitf[cell]["area"] + (data["areas"]["pair"] - float(
                    tools.cell_summary(LATCH)["area_um2"]) if cell == KIT_LATCH else 0.0)
                r["leakage_per_bit"] = kitf[cell]["leakage"]
            cols[col] = r
        data["corners"][corner] = cols
        fig = next(iter(figs["pair"][corner].values()))
        data["boundary"][corner] = fig["boundary"]
    return data


COLUMNS = [("pair", f"{LATCH} + 1/{LINE_SLICES} {PULSER} (bench)"),
           ("pulsed_dlxtp", f"{KIT_LATCH} + 1/{LINE_SLICES} {PULSER} (bench)"),
           ("dfxtp", f"{KIT_FLOP} (bench)"),
           ("kit_dlxtp", f"{KIT_LATCH}, kit Liberty, against GATE falling (reference)"),
           ("kit_dfxtp", f"{KIT_FLOP}, kit Liberty (reference)")]


def _fmt(v):
    return "n/a" if v is None else f"{v:.4g}"


UPDATE = "make update-pair"


def report_inputs():
    """The files the report's figures are made from (its run line's digest,
    plankstack.provenance): the two cells' stick sources, LEF and committed Liberty, the
    kit's Liberty and LEF and its two cells' layouts, the rule table, the sign-off
    conventions and spec."""
    conv = conventions()
    files = []
    for cell in (LATCH, PULSER):
        d = paths.CELLS / cell
        files += [d / f"{cell}.stk", d / f"{cell}.lef"]
        files += [d / f"{cell}__{conv['corners'][k]['liberty']}.lib" for k in conv["liberty_corners"]]
    files += [kitchar.kit_liberty_path(conv["corners"][k]["liberty"]) for k in conv["liberty_corners"]]
    files += [kitchar.kit_mag(KIT_LATCH), kitchar.kit_mag(KIT_FLOP), kitchar.kit_lef_path(), paths.RULES,
              paths.SPEC]
    return files + sorted(paths.SIGNOFF.glob("*.yaml"))


def render(data):
    conv = conventions()
    s = datasheet_slew()
    w = {c: wire_model(corner_settings(c)["rc"]) for c in conv["liberty_corners"]}
    L = segment_um()
    lines = [f"# {LATCH} with {PULSER}: the pulsed latch against CLK, beside {KIT_LATCH} and {KIT_FLOP}", "",
             "Generated by `make pair` (`python3 -m plankstack.pair`, into build/pair/); `make update-pair` "
             "refreshes this committed copy.", "",
             provenance.run_line(UPDATE, report_inputs(), f"the stick sources, LEF and Liberty of {LATCH} and "
                                 f"{PULSER}, the kit's Liberty and LEF and the layouts of {KIT_LATCH} and {KIT_FLOP}, "
                                 "the rule table, the sign-off conventions and spec"), "",
             "What is measured (plankstack.pair; every element through the same bench, from Magic R+C "
             "extractions: ours from plgen's layouts, the kit's cells from the kit's own .mag, as "
             "plankstack.kitchar extracts them):", "",
             f"- **{LATCH} + 1/{LINE_SLICES} {PULSER}**: {PULSER} on CLK driving {LINE_SLICES} {LATCH} on the "
             f"macro's pulse line ({LINE_SLICES} x {L} um of met2, {w[conv['headline_corner']]['width_um']} um wide, "
             "R and C from sky130A.tech's extract style for the corner's RC set); the farthest latch is the one "
             "measured, the others are loads (their C netlists, D at VGND).",
             f"- **{KIT_LATCH} + 1/{LINE_SLICES} {PULSER}**: the kit's latch used the way the macro uses ours: "
             f"{LINE_SLICES} of them on the same pulser and line, on GATE.",
             f"- **{KIT_FLOP}**: the kit's flop on CLK.",
             f"- **kit Liberty** columns: the kit's own Liberty at the same slews and Q load, for reference only "
             f"(another characterisation; {KIT_LATCH}'s checks there are against its GATE falling, not against a "
             "CLK through a pulser).", "",
             f"- D and CLK: linear ramps of 20-80 % time {s} ns (the index slew nearest the SDC's input "
             f"transition); Q loaded with {q_load_pf()} pF (the SDC's set_load).",
             f"- Criterion (setup, hold, the flop-like figures): CLK to Q (50 % to 50 %) pushed out by at most "
             f"{PUSHOUT:.0%} of its value with D early, Q never back across VDD/2 afterwards, and Q within "
             f"{SETTLED:.0%} of VDD of the new rail at the end; the hold trial moves D to the new value early and "
             "back after CLK, and a hold is named by D's edge after CLK (as a Liberty's hold rise_constraint is). "
             f"Setup and hold by bisection, {BISECTION_STEPS} halvings of a bracket whose ends are simulated first "
             "(the resolution row: the widest last bracket); the figure is the passing end. These are the figures "
             f"to set beside {KIT_FLOP}'s: a flop's setup and hold, CLK to Q pushed out 10 %.",
             f"- STA-read setup and hold (the pair only): plankstack.seqchar's criterion of the latch's "
             f"setup_falling and hold_falling (its constants imported), against CLK. Setup: Q on the new side of "
             f"VDD/2 at {LATCH_PUSHOUT:g} x the latch's D to Q delay (the latch alone held transparent, D at the "
             f"same slew, Q at the same load: the D to Q rows) after D's 50 %, but not before {LATCH_PUSHOUT:g} x "
             f"CLK to Q after CLK's 50 % (a D that arrives before the latch opens goes through with the opening "
             f"edge), and within {LATCH_SETTLED_PCT:g}% of VDD of the new value at the end. Hold: D keeps the value "
             f"edge 1 wrote through edge 2 and moves at the hold; Q never more than {LATCH_SETTLED_PCT:g}% of VDD "
             "from the value held. These are the figures OpenSTA reads (below): it takes a pulsed latch as a "
             "transparent latch, data may arrive up to P's fall minus setup_falling (time borrowing) and Q then "
             "follows at D to Q, and the hold check is at P's fall plus hold_falling.",
             "- (The setup with Q captured however late, Q within 10% of VDD of the new rail at the end whenever it "
             "got there, is no longer run: it is not what STA reads (STA bounds Q's arrival through D to Q), and CI's "
             "time went to the STA-read figures.)",
             f"- Boundary: setup when D also returns at a hold just past the hold alone "
             f"({', '.join(f'+{h * 1e3:g} ps' for h in BOUNDARY_HOLDS_NS)}), for the D edge with the larger hold.",
             "- Clock energy per bit: the energy the supply and the CLK source deliver over one clock cycle with D "
             f"held (mean of D = 0 and 1), over the bits the clock serves ({LINE_SLICES} for a pulser's line, 1 "
             "for the flop).",
             f"- Area per bit: the latch's area plus 1/{LINE_SLICES} of {PULSER}'s (plgen's summary; the kit's "
             "cells from the kit's LEF).",
             "- Leakage (nW): plankstack.seqleak, the project's one leakage convention (VDD x the current "
             "returned through VGND and VNB, gmin 1e-21 S), per state of inputs and value held, on each cell's "
             f"Magic C netlist; per bit in sleep: the latch's states with its enable low (mean over D and Q) plus "
             f"1/{LINE_SLICES} of {PULSER} at CLK = 0, the flop's states with CLK low.",
             "- The independent bench (plankstack.pairbench, held by tests/test_pair.py) checks CLK to Q, setup, "
             "hold (and the capture and STA-read setup and hold where a figure has them) and the clock energy of "
             "each element at each corner; the area per bit, the leakage per bit and the D to Q rows it does not "
             "check.",
             "- `python3 -m plankstack.pair --index` also writes the pair at the Liberty's index slews (D at each with CLK at the datasheet's "
             "slew, and CLK at each with D at it) into build/pair/pair_index.md.", "",
             "How the macro's timing reads the pair: OpenSTA sees the pulser's arcs CLK -> P (positive_unate "
             "combinational_rise: the pulse's start; negative_unate combinational_fall: its end) into the line's "
             f"load ({LINE_SLICES} x the latch's P pin capacitance and the wire's), and the latch's checks of D "
             "against P falling (setup_falling, hold_falling) and its P -> Q arc. So D against CLK is setup = "
             "setup_falling(D slew, P's fall transition) - CLK->P fall delay, hold = hold_falling + CLK->P fall "
             "delay, CLK to Q = CLK->P rise delay + P->Q delay; tests/test_pair.py holds that composition from the "
             "committed Liberty files (the latch's checks at the D slew and at the P fall transition the pulser's "
             "Liberty gives into the line's load) to this bench's STA-read setup and hold and its CLK to Q "
             f"within {STA_TOLERANCE[0]:.0%} or {STA_TOLERANCE[1] * 1e3:g} ps "
             "(plankstack.pair.sta_figures).", ""]
    for corner, cols in data["corners"].items():
        st = corner_settings(corner)
        lines += [f"## {corner}: models {st['process']}, {float(st['vdd']):.2f} V, {st['temp_c']} C, wire "
                  f"{w[corner]['ohm_per_um'] * L:.4g} ohm and {w[corner]['f_per_um'] * L * 1e15:.4g} fF per slice", "",
                  "| figure | key | unit | " + " | ".join(lbl for _, lbl in COLUMNS) + " |",
                  "|---|---|---|" + "---:|" * len(COLUMNS)]
        for key, label, unit in ROWS:
            lines.append(f"| {label} | `{key}` | {unit} | "
                         + " | ".join(_fmt(cols[c].get(key)) for c, _ in COLUMNS) + " |")
        b = data["boundary"][corner]
        lines += ["", f"Boundary of {LATCH} + {PULSER} at {corner}, D {'rising' if b['edge'] == 'rise' else 'falling'} and back at each hold: "
                  "setup at each hold (the hold alone, setup alone in the table above):", "",
                  "| hold (ns) | setup (ns) | resolution (ns) |", "|---:|---:|---:|"]
        for h, su, res in b["pairs"]:
            lines.append(f"| {h:.4g} | {su:.4g} | {res:.2g} |")
        lines.append("")
        if corner in data["leakage"]:
            lk = data["leakage"][corner]
            lines += [f"Leakage per state at {corner} (plankstack.seqleak; the kit Liberty columns above: its "
                      "cell_leakage_power, the plain mean of its states, without the pulser's share):", "",
                      f"| state | {LATCH} | {KIT_LATCH} |", "|---|---:|---:|"]
            from .seqleak import states
            for label, _ in states("latch"):
                lines.append(f"| {label} | {lk['latch'][label]:.4g} | {lk['kit_latch'][label]:.4g} |")
            lines += ["", f"| state | {KIT_FLOP} |", "|---|---:|"]
            lines += [f"| {label} | {lk['kit_flop'][label]:.4g} |" for label, _ in states("flop")]
            lines += ["", f"| state | {PULSER} |", "|---|---:|"]
            lines += [f"| {label} | {lk['pulser'][label]:.4g} |" for label in sorted(lk["pulser"])]
            lines.append("")
    m = data.get("margins")
    if m:
        lines += ["## Margins", "",
                  f"- pulse_vs_write_ss: the pulse at the farthest latch is {m['pulse']['width_ns']:.4g} ns wide at "
                  f"ss; the latch's write time (P high, D's 50 % to x within 10 %, the slower edge) is "
                  f"{m['pulse']['write_ns']:.4g} ns: {m['pulse']['ratio']:.3g} x (gate: at least "
                  f"{1 + m['pulse']['required']:.3g} x).",
                  *[f"- keeper_overpowered {c}: with the keeper at full strength against the write, x settles "
                    f"{k['margin0']:.3g} VDD below (writing 0) and {k['margin1']:.3g} VDD above (writing 1) the "
                    f"keeper's switching point ({k['switch']:.4g} V) (gate: at least {k['required']:.3g} VDD)."
                    for c, k in m["keeper"].items()], ""]
    return "\n".join(lines)


_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?")


def report_differences(committed, regenerated, rel=None, abs_ns=None):
    """Lines of two reports that differ: in their words, or in a number by more than the
    spec's committed-vs-regenerated tolerance (1 % or 0.5 ps; the absolute part for ns
    figures and every number alike)."""
    tol = conventions()["tolerances"]["committed_vs_regenerated_liberty"]
    rel = tol["relative"] if rel is None else rel
    ab = tol["absolute_ps"] * 1e-3 if abs_ns is None else abs_ns
    # the run line names the run, not a figure (plankstack.provenance): left out here
    a, b = provenance.without(committed).splitlines(), provenance.without(regenerated).splitlines()
    if len(a) != len(b):
        return [f"{len(a)} lines committed, {len(b)} regenerated"]
    bad = []
    for k, (x, y) in enumerate(zip(a, b)):
        if _NUM.sub("#", x) != _NUM.sub("#", y):
            bad.append(f"line {k + 1}: {x!r} / {y!r}")
            continue
        for u, v in zip(_NUM.findall(x), _NUM.findall(y)):
            fu, fv = float(u), float(v)
            if abs(fu - fv) > max(rel * abs(fu), ab):
                bad.append(f"line {k + 1}: {u} committed, {v} regenerated: {x!r}")
    return bad


def render_index(index_figs):
    """The pair at the Liberty's index slews (index_points()), each corner a table."""
    lines = [f"# {LATCH} + {PULSER}: setup, hold and CLK to Q against CLK at the Liberty's index slews", "",
             f"Written by `python3 -m plankstack.pair --index` (plankstack.pair, the datasheet's bench and criterion): D at each index "
             f"slew with CLK at {datasheet_slew()} ns, and CLK at each index slew with D at {datasheet_slew()} ns.", ""]
    for corner, pts in index_figs.items():
        lines += [f"## {corner}", "",
                  "| D slew | CLK slew | setup D rise | setup D fall | hold D rise | hold D fall | CLK to Q rise "
                  "| CLK to Q fall | resolution |", "|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
        for pt, f in pts.items():
            res = max(f[e][f"{k}_res"] for e in ("rise", "fall") for k in ("setup", "hold"))
            lines.append(f"| {f['d_slew']:g} | {f['clk_slew']:g} | " + " | ".join(
                f"{f[e][k]:.4g}" for k in ("setup", "hold") for e in ("rise", "fall"))
                + f" | {f['rise']['tcq']:.4g} | {f['fall']['tcq']:.4g} | {res:.2g} |")
        lines.append("")
    return "\n".join(lines)


def report_guesses(corner, report=None):
    """{element name: {bisection tag: ns}} at the datasheet point from the committed report
    (reports/pl_plat_2.md, or report): each figure the report prints (4 significant
    figures) is where that bisection ended when the report was made, bisection_lines()'
    warm start. A hold is named by D's edge after CLK: the report's hold_rise is the
    bisection whose D falls first and rises back (tag ..._fall_hold). {} where the report
    is missing or prints no such figure (every bisection then runs its halvings). The
    guesses are written into the deck, so the report's figures are in its cache key."""
    path = Path(report or REPORT)
    if not path.is_file():
        return {}
    pt = point_tag(datasheet_point())
    cols = [c for c, _ in COLUMNS if c in ELEMENTS]
    tags = {}
    for e, other in (("rise", "fall"), ("fall", "rise")):
        tags[f"setup_{e}"] = f"{pt}_{e}_setup"
        tags[f"hold_{e}"] = f"{pt}_{other}_hold"
        tags[f"sta_setup_{e}"] = f"{pt}_{e}_sta_setup"
        tags[f"sta_hold_{e}"] = f"{pt}_{e}_sta_hold"
    out = {c: {} for c in cols}
    section, boundary = None, None
    for line in path.read_text().splitlines():
        head = re.match(r"^## (\S+): ", line)
        if head:
            section, boundary = head.group(1), None
            continue
        if section != corner:
            continue
        b = re.match(r"^Boundary of .* D (rising|falling) and back", line)
        if b:
            boundary = ("rise" if b.group(1) == "rising" else "fall", [])
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")] if line.startswith("|") else []
        row = re.fullmatch(r"`(\w+)`", cells[1]) if len(cells) > 2 + len(cols) else None
        if row and row.group(1) in tags:
            for c, v in zip(cols, cells[3:3 + len(cols)]):
                if _NUM.fullmatch(v):
                    out[c][tags[row.group(1)]] = float(v)
        elif boundary is not None and len(cells) == 3 and all(_NUM.fullmatch(v) for v in cells):
            k = len(boundary[1])
            boundary[1].append(k)
            if k < len(BOUNDARY_HOLDS_NS):
                out["pair"][f"{pt}_{boundary[0]}_boundary{k}"] = float(cells[1])
    return {c: g for c, g in out.items() if g}


def margins():
    """The margin figures the datasheet prints (plankstack.margin)."""
    from . import margin
    p = margin.pulse_vs_write()
    out = {"pulse": {"width_ns": p.width_ns, "write_ns": p.write_ns, "ratio": p.ratio,
                     "required": margin.PULSE_MARGIN}, "keeper": {}}
    for c in margin.KEEPER_CORNERS:
        k = margin.keeper_overpowered(c)
        out["keeper"][c] = {"margin0": k.margin0, "margin1": k.margin1, "switch": k.switch,
                            "required": margin.KEEPER_MARGIN}
    return out


def report_text(figs=None, leak=None):
    figs = figs or run()
    return render(build_report(figs, margins(), leak))


def main(argv=None):
    kit.check()
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--index", action="store_true",
                    help="also the pair at every index slew of the Liberty (build/pair/pair_index.md)")
    ap.add_argument("--no-index", action="store_true", help="(the default; kept for make update-pair)")
    ap.add_argument("--update", action="store_true", help=f"also write the committed {REPORT.relative_to(paths.ROOT)}")
    args = ap.parse_args(argv)
    from . import pairbench
    res = build(index=args.index and not args.no_index)
    figs = res["figs"]
    text = report_text(figs, res["leak"])
    out = run_folder() / REPORT.name
    tools.write_atomic(out, text)
    print(f"pair: wrote {out.relative_to(paths.ROOT) if out.is_relative_to(paths.ROOT) else out}")
    if "pair_index" in figs:
        idx = run_folder() / "pair_index.md"
        tools.write_atomic(idx, render_index(figs["pair_index"]))
        print(f"pair: wrote {idx.relative_to(paths.ROOT) if idx.is_relative_to(paths.ROOT) else idx}")
    # the independent bench's verdicts (tests/test_pair.py holds them)
    checked = [((n, c), next(iter(figs[n][c].values())), ind) for (n, c), ind in res["independent"].items()]
    checked += [(("pair", "tt", "index"), f, ind) for f, ind in zip(res["index_ends"], res["index_checks"])]
    ok = bool(checked)
    if not checked:
        print("pair: no figure was held to the independent bench")
    for key, fig, ind in checked:
        bad = pairbench.problems(fig, ind)
        print(f"pairbench {' '.join(key)} d{fig['d_slew']:g} c{fig['clk_slew']:g}: "
              f"{'agrees' if not bad else 'DISAGREES'}")
        for b in bad:
            print(f"    {b}")
        ok &= not bad
    if args.update:
        tools.write_atomic(REPORT, text)
        print(f"pair: wrote {REPORT.relative_to(paths.ROOT)}")
    elif not REPORT.is_file():
        print(f"pair: {REPORT.relative_to(paths.ROOT)} is missing (make update-pair writes it)")
        ok = False
    else:
        bad = report_differences(REPORT.read_text(), text)
        print(f"pair: {REPORT.relative_to(paths.ROOT)} {'agrees with' if not bad else 'DIFFERS from'} the regenerated copy")
        for b in bad[:20]:
            print(f"    {b}")
        ok &= not bad
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
