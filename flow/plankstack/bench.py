"""An independent bench for the Liberty of each core cell, at the headline
corner (tt) only. The ss and ff files are not re-simulated by this bench: they are
held to their regeneration by the same characteriser (tests/test_liberty.py), its step
law to the fine-step reference at every corner (tests/test_steps.py), and their delays
at ss to the function check's transients (tests/test_funcsim.py).

Not the characteriser re-run: another deck (flow/char/bench_deck.spice), another
netlist and another stimulus, in two ngspice sessions per cell, side by side, one per
copy of the cell's R+C extraction (each copy alone in its session; the two copies
were once one session, where every transient solved both). Each copy on its own supply and with a 0 V source in series with each
driven input pin (for the pin's charge), each loaded by a real capacitor. The arcs are
the bench's own (bench_arcs): for each input the function depends on, one arc per
sense in which the output follows it (a unate input one, a non-unate input such as a
mux's select two: the output following it and inverting it), its side levels the first
state of the other inputs, in binary order, that sensitises it with that sense
(side_states; side_state is the first of them); an arc is named by its pin, and where
its pin has several arcs by its pin and side levels (arc_key: 'S when A0&!A1'). The
first arc is timed in full ("the arc"):

- the arc (the spec's "one arc a cell re-simulates within 5 % or 2 ps"): the cell
  driven by a real upstream inverter, DRIVER_COPIES x pl_inv_4 extracted, on its own
  supply; the inverter's own input is a ramp DRIVER_SLOWDOWN times slower than the
  wanted slew (as in a chain of lightly loaded gates, whose gain sharpens each edge),
  and a capacitor on its output, set by secant steps (a fixed count) in the session,
  brings the slew at the cell's pin onto the SDC's input transition (0.10 ns); the
  load is the SDC's 0.010 pF. Both points lie between index points. Each input edge
  is calibrated and run on its own. The other inputs sit at the side levels, each
  from an ideal source.
- coverage of every table value of the arc, max_capacitance and pin capacitance: an
  ideal-ish driver on every input, a source behind R_DRIVER_OHM (a ramp on the
  switching pin, a level on the others), at one point next to EACH index node (index
  x NEAR_NODE, the last x NEAR_LAST: between index points, but close enough to one
  node that each table value carries ~90 % of one comparison, so a single value halved
  or doubled is caught, and the table's own interpolation error stays small).
- every other arc (a multi-input cell): the same ideal-ish drivers, its pin switched
  at its side levels, at the one coverage point next to OTHER_ARC_POINT (index_1[1],
  index_2[2]: 0.04 ns, 0.008 pF): the arc's sense and its six tables there; and, for
  the first arc of each other input pin, at the coverage points next to the two
  index points of the Liberty's pin capacitance (characterise.pincap_points: 0.04
  and 0.15 ns, 0.008 pF), that pin's capacitance.

The slew is measured at the pin (20-80 %) and the table interpolated (bilinear, as STA
does) at it and at the load. Compared (tolerance.arc_resimulation: max(5 %, 2 ps) for
times, 5 % for the rest):
- cell_rise, cell_fall at the arc, and every table (cell_rise, cell_fall,
  rise_transition, fall_transition, rise_power, fall_power) at each coverage point of
  its output edge: one comparison per table entry, none left out. Energies are supply
  energy minus C V^2/2 of the load, as in the characteriser, each compared within 5 %
  of the table's value. Where that value is near zero (within ENERGY_FLOOR_FRACTION,
  0.2 %, of the table's largest magnitude: fall_power changes sign, and 5 % of almost
  nothing is below what any bench resolves), and so is the bench's own value (else a
  table value pulled near zero would escape), the entry is compared through the
  per-cycle internal energy at the same coverage point instead: rise_power +
  fall_power as the bench measured them (both output edges are measured at every
  coverage point, in one run) against the same sum from the two tables, each
  interpolated at its own edge's measured slew, within 5 % of that sum. The C V^2/2
  terms of the two edges cancel in the sum, which leaves the energy the cell
  dissipates in a full cycle of its output: positive and far from zero, so 5 % of it
  is a real test, and an error in the near-zero entry moves it by the same absolute
  amount (energy_finding);
- rise_capacitance / fall_capacitance: the charge through the pin during the edge's
  equivalent ramp (its 20-80 % extended by 1/3 on each side) over the supply voltage,
  at the coverage points next to the Liberty's own two measurement points (0.04 and
  0.15 ns, 0.008 pF), interpolated linearly in the slew measured at the pin at the
  SDC's input transition (as the Liberty's figure is), for every input pin (on its
  first arc, pin_arc); capacitance must be their mean;
- timing_sense of every arc: the direction of the output edge that follows a rising
  input;
- when: for every arc, exactly one timing group and one internal_power group of the
  Liberty (related_pin the arc's pin) hold at the side levels the bench sensitised it
  with; those are the groups compared (a non-unate pin's two arcs are two groups of
  one related_pin, told apart by their when);
- every other arc: cell_rise, cell_fall, rise_transition, fall_transition,
  rise_power, fall_power at its point (entry "arcs", the energies as above);
- leakage_power of every input state (2^n, in one operating point each on the copy
  behind the real driver, which holds the arc's pin; plankstack.tools' leakage
  convention: gmin 1e-21 S, VDD x the current its ground pins return): each Liberty
  group against the one bench state its `when` names (every state named by exactly
  one group), and cell_leakage_power against the plain mean of the bench's states;
- max_capacitance: loaded with the Liberty's max_capacitance and driven with the
  largest index slew, the slower output edge reaches default_max_transition.

Only max_capacitance is read from the Liberty before the simulation (the load to
try); everything else is simulated first and compared after.

A latch or a pulse generator (an output marked `latch:` or `pulse:` in its cell
summary) is benched by plankstack.seqbench instead: its arcs, setup_falling /
hold_falling, min_pulse_width, the pins' own energies, leakage per state over its
stored value, max_capacitance and the arc behind the real inverter (see there).

Run: PYTHONPATH=flow python3 -m plankstack.bench [cell ...] [--lib file.lib]
It prints, per cell, one line per entry type and every failing comparison in full;
every comparison is in build/bench/<cell>/report.txt.
"""
import argparse
import functools
import hashlib
import itertools
import json
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from . import characterise as C
from . import kit, paths, signoff, tools
from . import liberty as L
from . import tolerance as T

DECK_TEMPLATE = paths.ROOT / "flow" / "char" / "bench_deck.spice"
DRIVER_CELL = "pl_inv_4"
DRIVER_COPIES = 2               # the real upstream inverter: 2 x pl_inv_4 in parallel
DRIVER_SLOWDOWN = 3.0           # its own input ramp is 3 x slower (20-80) than the slew wanted at the pin
R_DRIVER_OHM = 100.0            # the ideal-ish driver: a ramp behind this series resistance
NEAR_NODE = 1.05                # coverage points: index x 1.05 (the last index x 0.97): between index points,
NEAR_LAST = 0.97                # close to one node, so each table value carries ~90 % of one comparison
CALIBRATION_STEPS = 3           # secant steps on the real driver's output capacitor (a count)
FIRST_PROBE_PF_PER_NS = 0.5     # first guess of that capacitor per ns of missing slew
ENERGY_FLOOR_FRACTION = 0.002   # energies this close to zero (x the table's largest): compared by the cycle sum
OTHER_ARC_POINT = (1, 2)        # index_1[1], index_2[2]: where every other arc's tables are compared
SETTLE_NS = 0.5                 # after an edge: 0.5 ns + 40 ns/pF x load (+ the driver's own time)
SETTLE_NS_PER_PF = 40.0
T0_NS = 0.02
MIN_STEPS_PER_TRANSITION = 10   # a measured transition spans at least this many accepted time points


@dataclass(frozen=True)
class Steps:
    """The time steps of the bench's transients: `tran tmax tend 0 tmax` with the largest
    step tmax = min(ramp / ramp_steps, tmax_ns + tmax_ns_per_pf x load), under ngspice's
    options `options` (its truncation-error control picks the steps below tmax)."""
    tmax_ns: float
    tmax_ns_per_pf: float
    ramp_steps: float
    options: str = ""

    def tmax(self, ramp_ns, load_pf):
        return min(ramp_ns / self.ramp_steps, self.tmax_ns + self.tmax_ns_per_pf * load_pf)


# The bench's steps: error-controlled under tight tolerances, the largest step 20 x the
# fixed step it used before (FIXED_STEPS). trtol 0.1 (ngspice's default 7) tightens the
# truncation-error estimate that picks the steps; reltol 1e-6 because ngspice's default
# 1e-3 is also its Newton tolerance, chgtol 1e-16 C because the default 1e-14 C leaves the
# truncation error of a smaller charge unchecked (the characteriser's values and
# reasons; these constants are the bench's own). Each measured transition must span
# MIN_STEPS_PER_TRANSITION accepted time points, counted in the run (68 or more in
# every transition of the run below). Against REFERENCE_STEPS, every figure the bench
# reports of pl_inv_4, pl_nand4_4 and pl_tgmux2_2 at tt (`python -m plankstack.bench
# --accuracy`, accuracy()): every delay, transition and slew at the pin within 8e-5 of
# the reference's value (0.11 % of the allowance max(5 %, 2 ps)), every energy within
# 2.7e-4 (0.35 % of its allowance), every pin charge within 1e-5, leakage the same
# (operating points, untouched). The fixed steps of before were further off in the
# same run: delays to 3.8e-3, pin charges to 1.2e-3, energies to 3.5e-2 (a near-zero
# one of pl_tgmux2_2, 26 % of its allowance). CPU seconds of a cell's two sessions
# (forced, one cell at a time): pl_inv_4 9.5 -> 5.3, pl_nand4_4 19.0 -> 11.9,
# pl_tgmux2_2 21.0 -> 12.1.
STEPS = Steps(tmax_ns=0.005, tmax_ns_per_pf=0.8, ramp_steps=1, options="reltol=1e-6 trtol=0.1 chgtol=1e-16")
# The fixed steps of before, ngspice's default tolerances: min(ramp / 20, 0.25 ps +
# 0.04 ns/pF x load).
FIXED_STEPS = Steps(tmax_ns=0.00025, tmax_ns_per_pf=0.04, ramp_steps=20)
# The fine reference both are held to: a quarter of the fixed steps, under STEPS'
# tolerances.
REFERENCE_STEPS = Steps(tmax_ns=0.0000625, tmax_ns_per_pf=0.01, ramp_steps=80, options=STEPS.options)


def bench_corner(conv=None):
    conv = conv or C.conventions()
    return C.corner(conv["headline_corner"], conv)


def sdc_point():
    sdc = signoff.parse_sdc((paths.SIGNOFF / "plankstack.sdc").read_text())
    return sdc["input_transition_ns"], sdc["output_load_pf"]


def near(index, k):
    return index[k] * (NEAR_LAST if k == len(index) - 1 else NEAR_NODE)


def _n(x):
    return C.spice_num(x)


@dataclass
class Sample:
    """One output edge of the cell under test, as the bench measured it."""
    target: str             # g<i>_<j> coverage point, mc<k> max-capacitance run, arc<r|f> the arc
    in_edge: str            # rise / fall at the cell's input
    out_edge: str           # rise / fall at the cell's output
    slew_ns: float          # input slew measured at the pin (20-80 %, derated like the Liberty)
    load_pf: float
    delay_ns: float
    transition_ns: float
    energy_pj: float        # internal energy in Liberty units (supply energy - C V^2 / 2)
    pin_cap_pf: float       # charge through the input pin over the equivalent ramp / V
    related: str = ""       # the arc whose input switched (arc_key: its pin, or pin and side levels)


@dataclass
class BenchResult:
    cell: str
    corner: str
    samples: list
    leakage_nw: dict        # state_key -> nW, every input state
    sense: dict             # arc key (arc_key) -> timing_sense seen, every arc
    states: dict = None     # state_key -> {pin: 0/1}
    sides: dict = None      # arc key -> the side levels the bench held, every arc
    arc: str = ""           # the key of the arc timed in full
    fingerprint: str = ""
    pin_arc: dict = None    # input pin -> the key of the arc its capacitance is measured on


def _driver_netlist():
    from . import extract
    return extract.extract(DRIVER_CELL).pex


def calibrate_driver(target_s, cx_max, tran, slew_meas):
    """The .control lines that size the driver's load capacitor cdrv until the pin's
    slew (slew_meas into `sl`) is target_s (s): a first probe at FIRST_PROBE_PF_PER_NS,
    then CALIBRATION_STEPS - 1 secant steps within [1e-18 F, cx_max pF]; the last run
    (tran) is at the calibrated cdrv, which stays in $cx1."""
    n = _n
    return ["alter cdrv = 1e-18", tran, slew_meas,
            "set cx0 = 1e-18", "let tmp = sl", "set sl0 = $&tmp",
            f"let tmp = ({n(target_s)} - sl) * {n(FIRST_PROBE_PF_PER_NS * 1e-3)}",
            "if tmp < 1e-18", "  let tmp = 1e-18", "end",
            "set cx1 = $&tmp", "alter cdrv = $cx1", tran, slew_meas,
            "let tmp = sl", "set sl1 = $&tmp",
            f"repeat {CALIBRATION_STEPS - 1}",
            "  if abs($sl1 - $sl0) > 1e-15",
            f"    let tmp = $cx1 + ({n(target_s)} - $sl1) * ($cx1 - $cx0) / ($sl1 - $sl0)",
            "  else", "    let tmp = $cx1", "  end",
            "  if tmp < 1e-18", "    let tmp = 1e-18", "  end",
            f"  if tmp > {n(cx_max * 1e-12)}", f"    let tmp = {n(cx_max * 1e-12)}", "  end",
            "  set cx0 = $cx1", "  set sl0 = $sl1", "  set cx1 = $&tmp",
            "  alter cdrv = $cx1", f"  {tran}", f"  {slew_meas}", "  let tmp = sl", "  set sl1 = $&tmp",
            "end",
            "alter cdrv = $cx1", tran]


def _edge_measures(tag, e, ie, a, y, q_src, qi_src, w0, w1, vd, vl, vu):
    """meas lines for one edge (ie = the input's edge) inside the window [w0, w1] ns."""
    n = _n
    td = f" td={n(w0 * 1e-9)}" if w0 > T0_NS else ""
    lo, hi = (vl, vu) if ie == "rise" else (vu, vl)
    return [
        f"meas tran {tag}_e{e}_sl trig v({a}) val={n(lo)} {ie}=1{td} targ v({a}) val={n(hi)} {ie}=1{td}",
        f"meas tran {tag}_e{e}_ta when v({a})={n(lo)} {ie}=1{td}",
        f"meas tran {tag}_e{e}_d trig v({a}) val={n(vd)} {ie}=1{td} targ v({y}) val={n(vd)}{td} cross=1",
        f"meas tran {tag}_e{e}_tr trig v({y}) val={n(vl)}{td} cross=1 targ v({y}) val={n(vu)}{td} cross=1",
        f"meas tran {tag}_e{e}_l find v({y}) at={n((w1 - 1e-3 * (w1 - w0)) * 1e-9)}",
        f"meas tran {tag}_e{e}_q integ i({q_src}) from={n(w0 * 1e-9)} to={n(w1 * 1e-9)}",
        # the equivalent ramp of this edge: its 20-80 % stretched by 1/3 on each side
        f"let tw0 = {tag}_e{e}_ta - abs({tag}_e{e}_sl) / 3",
        f"let tw1 = {tag}_e{e}_ta + abs({tag}_e{e}_sl) * 4 / 3",
        f"meas tran {tag}_e{e}_qi integ i({qi_src}) from=$&tw0 to=$&tw1",
    ]


def _pwl(v_first, v_second, t_edge1, ramp, t_edge2):
    """Source text: at v_first, ramps to v_second at t_edge1, back at t_edge2 (ns)."""
    n = _n
    pts = [(0, v_first), (t_edge1, v_first), (t_edge1 + ramp, v_second)]
    if t_edge2 is not None:
        pts += [(t_edge2, v_second), (t_edge2 + ramp, v_first)]
    return " ".join(f"{n(t * 1e-9)} {n(v)}" for t, v in pts)


@dataclass
class BenchArc:
    """An arc as the bench sees it: the related pin switches, the other inputs sit at
    side levels under which the output follows it (sense: positive) or inverts it
    (negative). Found by the bench itself from the cell's declared function
    (side_states), never taken from the characteriser or the Liberty; the Liberty's
    `when` of the arc is then checked against it. key names it (arc_key)."""
    related: str
    output: str
    side: dict          # other input -> 0 / 1
    key: str = ""


def side_states(function, related, inputs):
    """[(side levels, 'positive' | 'negative')]: for each sense in which `related`
    drives the output, the first state of the other inputs in binary order (pins as
    listed, the last one fastest) under which it does so; in the order they come. A
    unate input gives one, a non-unate input (a mux's select) two, an input the
    function does not depend on none."""
    others = [p for p in inputs if p != related]
    out, seen = [], set()
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        lo, hi = C.evaluate(function, {**side, related: 0}), C.evaluate(function, {**side, related: 1})
        sense = None if lo == hi else ("positive" if hi > lo else "negative")
        if sense and sense not in seen:
            seen.add(sense)
            out.append((side, sense))
    return out


def side_state(function, related, inputs):
    """The side levels under which `related` first drives the output (side_states' first;
    None if it never does). This is the Liberty's convention for the one arc of a unate
    pin (the characteriser follows it too, in its own code); check() then requires the
    Liberty's `when` of the arc to hold there."""
    found = side_states(function, related, inputs)
    return found[0][0] if found else None


def arc_key(related, side, several):
    """The bench's name of an arc: its pin, or where the pin has several arcs (several)
    its pin and side levels, 'S when A0&!A1'."""
    if not several:
        return related
    return f"{related} when " + ("&".join(p if v else f"!{p}" for p, v in side.items()) or "-")


def arc_pin(key):
    """The related pin of an arc key."""
    return key.split(" ", 1)[0]


def pincap_tag(key, i):
    """ngspice's name of a pin-capacitance run of an arc at index_1[i]: p_<pin>_c<i>."""
    return f"{arc_tag(key)}_c{i}"


def arc_tag(key):
    """ngspice's name of the run of an arc other than the timed one: p_<pin> (p_s_when_a0_na1)."""
    return "p_" + "".join("n" if ch == "!" else ch if ch.isalnum() else "_" for ch in key.lower())


def bench_arcs(cell):
    """The BenchArcs of the (first) output: each input the function depends on, in pin
    order, once per sense (side_states)."""
    out = next((o for o, fn in cell.outputs.items() if fn), None)
    if out is None:
        return []
    arcs = []
    for pin in cell.inputs:
        found = side_states(cell.outputs[out], pin, cell.inputs)
        arcs += [BenchArc(pin, out, side, arc_key(pin, side, len(found) > 1)) for side, _ in found]
    return arcs


def state_key(state, inputs):
    """The bench's name of an input state: the levels in pin order, e.g. 'A=1 B=0'."""
    return " ".join(f"{p}={state[p]}" for p in inputs)


def build_deck(cell, cor, conv, maxcap_loads, steps=STEPS):
    """The bench's two decks, {"r": the copy behind the real driver (leakage and the
    arc), "i": the copy behind the ideal-ish drivers (coverage, max_capacitance, the
    other arcs)}, and its plan: [(tag, load, edges, tmax, dut, related)], the arc it
    times (the first of bench_arcs) and every arc it sees. The copies share nothing, so
    each is a session of its own, run side by side (in one session every transient
    solved both). steps: the time steps of every transient (Steps)."""
    lib = conv["liberty"]
    s_idx, l_idx = lib["index_input_transition_ns"], lib["index_output_load_pf"]
    vdd = cor.vdd
    arcs = bench_arcs(cell)
    if not arcs:
        raise ValueError(f"bench {cell.name}: no output follows any input")
    arc = arcs[0]                       # the arc the bench times in full
    dpins = C.subckt_pins(Path(_driver_netlist()).read_text(), DRIVER_CELL)
    n = _n
    # dut_r: the cell behind the real upstream inverter (its related pin only; the other
    # inputs from ideal DC sources). dut_i: every input pin behind its own ideal-ish
    # driver, a source (ramp or level) behind R_DRIVER_OHM. Each copy on its own supply,
    # each driven pin through a 0 V source (for the pin's charge).
    dmap = {"A": "src", "Y": "drv_r", "VPWR": "vdrv", "VPB": "vdrv", "VGND": "0", "VNB": "0"}
    nets = {"r": [f"Vvdrv vdrv 0 {n(vdd)}", "Vsrc src 0 pwl(0 0 1e-9 0)"], "i": []}
    for k in range(DRIVER_COPIES):
        nets["r"].append(f"XDRV{k} {' '.join(dmap[p] for p in dpins)} {DRIVER_CELL}")
    nets["r"].append("Cdrv drv_r 0 1e-18")
    for p in cell.inputs:
        q = p.lower()
        nets["i"] += [f"Vramp_{q} ramp_{q} 0 pwl(0 0 1e-9 0)", f"Rdrv_{q} ramp_{q} drv_i_{q} {n(R_DRIVER_OHM)}",
                      f"Vpin_i_{q} drv_i_{q} {C.node(p)}_i 0"]
    for d, net in nets.items():
        net.append(f"Vvdut_{d} vdut_{d} 0 {n(vdd)}")
        if d == "r":
            net.append(f"Vpin_r drv_r {C.node(arc.related)}_r 0")
            for p, lvl in arc.side.items():
                net.append(f"Vside_{p.lower()}_r {C.node(p)}_r 0 {n(vdd * lvl)}")
        # ground pins returned through their own 0 V source (tools' leakage convention)
        net.append(f"Vgdut_{d} gdut_{d} 0 0")
        pin_node = {}
        for p in cell.subckt_pins:
            if p in cell.power:
                pin_node[p] = f"vdut_{d}"
            elif p in cell.ground:
                pin_node[p] = f"gdut_{d}"
            else:
                pin_node[p] = f"{C.node(p)}_{d}"
        net.append(f"XDUT_{d} {' '.join(pin_node[p] for p in cell.subckt_pins)} {cell.name}")
        for o in cell.outputs:
            net.append(f"Cload_{o.lower()}_{d} {C.node(o)}_{d} 0 1e-15")

    vd = vdd * lib["delay_threshold_pct"] / 100.0
    vl = vdd * lib["slew_lower_pct"] / 100.0
    vu = vdd * lib["slew_upper_pct"] / 100.0
    out = arc.output.lower()

    def level(src, v):
        return f"alter @{src}[pwl] = [ 0 {n(v)} 1e-9 {n(v)} ]"

    def hold_i(side):
        """dut_i's other inputs at their side levels."""
        return [level(f"vramp_{p.lower()}", vdd * lvl) for p, lvl in side.items()]

    step_opts = f" {steps.options}" if steps.options else ""
    # KLU (tools.TRANSIENT_SOLVER) for every run but the leakage operating points
    ctls = {"r": [f"option {tools.LEAKAGE_OPTIONS}"],
            "i": [f"option {tools.TRANSIENT_SOLVER}", f"option gmin=1e-12{step_opts}"]}
    ctl = ctls["r"]
    # leakage: every input state of dut_r, the real driver holding the related pin (it
    # inverts: src = !level), the other inputs from their sources
    states = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    for s, bits in enumerate(states):
        st = dict(zip(cell.inputs, bits))
        ctl.append(level("vsrc", vdd * (1 - st[arc.related])))
        ctl += [f"alter @vside_{p.lower()}_r[dc] = {n(vdd * st[p])}" for p in arc.side]
        ctl += ["op", f"let lk{s} = {n(vdd)} * i(vgdut_r)", f"print lk{s}"]
    ctl += [f"alter @vside_{p.lower()}_r[dc] = {n(vdd * lvl)}" for p, lvl in arc.side.items()]
    ctl += [f"option {tools.TRANSIENT_SOLVER}", f"option gmin=1e-12{step_opts}"]
    plan = []

    def counted(tag, e, y, w0):
        """The accepted time points of edge e's output transition (its 20-80 %, the
        crossings _edge_measures times it by), printed as tag_e<e>_n."""
        which = (f"td={n(w0 * 1e-9)} " if w0 > T0_NS else "") + "cross=1"
        return C.count_points(f"{tag}_e{e}_n", y, vl, vu, which)

    # coverage and max_capacitance: the ideal-ish driver, both input edges in one run
    runs = [(f"g{i}_{j}", near(s_idx, i), near(l_idx, j)) for i in range(len(s_idx)) for j in range(len(l_idx))]
    runs += [(f"mc{k}", s_idx[-1], c) for k, c in enumerate(sorted(set(maxcap_loads)))]
    runs = [(tag, arc, slew, load) for tag, slew, load in runs]
    # each other arc once, next to OTHER_ARC_POINT: its sense and its tables there
    oi, oj = OTHER_ARC_POINT
    runs += [(arc_tag(a.key), a, near(s_idx, oi), near(l_idx, oj)) for a in arcs[1:]]
    # each other pin's first arc next to the Liberty's two pin-capacitance points
    (i0, i1), _, cj = C.pincap_points(conv)
    firsts = []
    for a in arcs[1:]:
        if a.related != arc.related and a.related not in [f.related for f in firsts]:
            firsts.append(a)
    runs += [(pincap_tag(a.key, i), a, near(s_idx, i), near(l_idx, cj)) for a in firsts for i in (i0, i1)]
    ctl.append(level("vsrc", 0.0))
    ctl = ctls["i"]
    held = None
    for tag, a, slew, load in runs:
        if held is not a:
            ctl += hold_i(a.side)
            held = a
        r = a.related.lower()
        ramp = C.ramp_ns(slew, lib)
        settle = SETTLE_NS + SETTLE_NS_PER_PF * load
        t1 = T0_NS + ramp + settle
        tend = t1 + ramp + settle
        tmax = steps.tmax(ramp, load)
        ctl += [f"* {tag}: {a.related} -> {a.output}, ideal-ish driver, ramp {slew:.4g} ns behind "
                f"{R_DRIVER_OHM:g} ohm, load {load:.4g} pF, side {a.side}",
                f"alter cload_{a.output.lower()}_i = {n(load * 1e-12)}",
                f"alter @vramp_{r}[pwl] = [ {_pwl(0.0, vdd, T0_NS, ramp, t1)} ]",
                f"tran {n(tmax * 1e-9)} {n(tend * 1e-9)} 0 {n(tmax * 1e-9)}"]
        a_i, y_i = f"{C.node(a.related)}_i", f"{C.node(a.output)}_i"
        ctl += _edge_measures(tag, 1, "rise", a_i, y_i, "vvdut_i", f"vpin_i_{r}", T0_NS, t1, vd, vl, vu)
        ctl += _edge_measures(tag, 2, "fall", a_i, y_i, "vvdut_i", f"vpin_i_{r}", t1, tend, vd, vl, vu)
        ctl += counted(tag, 1, y_i, T0_NS) + counted(tag, 2, y_i, t1)
        ctl.append(level(f"vramp_{r}", 0.0))
        plan.append((tag, load, [(1, "rise", T0_NS, t1), (2, "fall", t1, tend)], tmax, "i", a.key))

    # the arc: the real upstream inverter, one input edge per run, its output capacitor
    # calibrated (secant, a fixed count) so that the slew at the pin is the SDC's
    slew, load = sdc_point()
    a_r, y_r = f"{C.node(arc.related)}_r", f"{C.node(arc.output)}_r"
    drv_ramp = C.ramp_ns(DRIVER_SLOWDOWN * slew, lib)
    settle = SETTLE_NS + SETTLE_NS_PER_PF * load + 2 * drv_ramp
    tend = T0_NS + drv_ramp + settle
    tmax = steps.tmax(C.ramp_ns(slew, lib), load)
    target_s = slew * 1e-9 / lib["slew_derate_from_library"]
    cx_max = 4 * FIRST_PROBE_PF_PER_NS * slew
    ctl = ctls["r"]
    ctl.append(f"alter cload_{out}_r = {n(load * 1e-12)}")
    for ie in ("rise", "fall"):
        tag = f"arc{ie[0]}"
        # the driver inverts: the pin rises when src falls
        v0, v1 = (vdd, 0.0) if ie == "rise" else (0.0, vdd)
        tran = f"tran {n(tmax * 1e-9)} {n(tend * 1e-9)} 0 {n(tmax * 1e-9)}"
        lo, hi = (vl, vu) if ie == "rise" else (vu, vl)
        slew_meas = f"meas tran sl trig v({a_r}) val={n(lo)} {ie}=1 targ v({a_r}) val={n(hi)} {ie}=1"
        ctl += [f"* {tag}: real driver ({DRIVER_COPIES} x {DRIVER_CELL}, input ramp {DRIVER_SLOWDOWN:g} x slower), "
                f"{ie} slew {slew:g} ns at the pin, load {load:g} pF",
                f"alter @vsrc[pwl] = [ {_pwl(v0, v1, T0_NS, drv_ramp, None)} ]",
                *calibrate_driver(target_s, cx_max, tran, slew_meas),
                f"let {tag}_cx = $cx1", f"print {tag}_cx"]
        ctl += _edge_measures(tag, 1, ie, a_r, y_r, "vvdut_r", "vpin_r", T0_NS, tend, vd, vl, vu)
        ctl += counted(tag, 1, y_r, T0_NS)
        plan.append((tag, load, [(1, ie, T0_NS, tend)], tmax, "r", arc.key))

    template = DECK_TEMPLATE.read_text()
    files = {"r": sorted({Path(cell.netlist).name, Path(_driver_netlist()).name}), "i": [Path(cell.netlist).name]}
    decks = {d: template.format(cell=cell.name, corner=cor.key, libcorner=cor.libcorner,
                                models=tools.lib_line(cor.process),
                                includes="\n".join(f'.include "{f}"' for f in files[d]), temp_c=_n(cor.temp_c),
                                netlist="\n".join(nets[d]), control="\n".join(ctls[d]))
             for d in ("r", "i")}
    return decks, plan, arcs


def _fingerprint(cell, decks):
    h = hashlib.sha256("".join(decks[d] for d in sorted(decks)).encode())
    for p in (cell.netlist, _driver_netlist(), Path(__file__), Path(C.__file__), Path(tools.__file__)):
        h.update(Path(p).read_bytes())
    return h.hexdigest()


def simulate(name, maxcap_loads_pf, folder=None, force=False, netlist=None, cell_yaml=None, steps=STEPS):
    """Run the bench of cell name (its two sessions side by side) with the
    max_capacitance loads to try; returns a BenchResult (cached in folder/bench.json
    while the decks, the netlists and this code are unchanged). The folder is held
    (tools.locked) from the cache's read to its write: a second process asking for the
    same bench (a test worker beside `make bench`, two workers) waits, then reads the
    first one's cache; the cache is written whole or not at all (tools.write_atomic)."""
    kit.check()
    conv = C.conventions()
    cor = bench_corner(conv)
    if netlist is None:
        from . import extract
        netlist = extract.extract(name).pex
    cell = C.load_cell(name, cell_yaml, netlist)
    decks, plan, arcs = build_deck(cell, cor, conv, maxcap_loads_pf, steps)
    folder = Path(folder) if folder else paths.BUILD / "bench" / name
    fp = _fingerprint(cell, decks)
    cache = folder / "bench.json"
    with tools.locked(folder):
        if not force and cache.is_file():
            data = json.loads(cache.read_text())
            if data.get("fingerprint") == fp:
                data["samples"] = [Sample(**s) for s in data["samples"]]
                return BenchResult(**data)
        from concurrent.futures import ThreadPoolExecutor
        incl = sorted({str(cell.netlist), str(_driver_netlist())})
        with ThreadPoolExecutor(max_workers=2) as pool:
            got = dict(zip(decks, pool.map(
                lambda d: C.run_ngspice(decks[d], folder / d, "bench", includes=incl)[0], decks)))
        res = read({**got["r"], **got["i"]}, plan, arcs, cell, cor, conv, folder)
        res.fingerprint = fp
        tools.write_atomic(cache, json.dumps(asdict(res), indent=1, sort_keys=True))
    return res


def read(values, plan, arcs, cell, cor, conv, log_path):
    lib = conv["liberty"]
    units = L.Units.of_spec(lib["units"])
    vdd = cor.vdd
    g = lambda n: C.need(values, n, log_path)   # noqa: E731
    derate = lib["slew_derate_from_library"]
    samples = []
    sense = {}
    for tag, load, edges, tmax, dut, related in plan:
        for e, in_edge, w0, w1 in edges:
            level = g(f"{tag}_e{e}_l")
            if C.SETTLED_FRACTION * vdd < level < (1 - C.SETTLED_FRACTION) * vdd:
                raise RuntimeError(f"bench {cell.name} {tag}: output not settled ({level:.3g} V); see {log_path}")
            out_edge = "rise" if level > vdd / 2 else "fall"
            s = "negative_unate" if (in_edge == "rise") == (out_edge == "fall") else "positive_unate"
            if sense.setdefault(related, s) != s:
                raise RuntimeError(f"bench {cell.name}: the arc from {related} changed sense at {tag}")
            tr = abs(g(f"{tag}_e{e}_tr")) * 1e9
            points = g(f"{tag}_e{e}_n")
            if points < MIN_STEPS_PER_TRANSITION:
                raise RuntimeError(f"bench {cell.name} {tag}: transition {tr:.4g} ns spans {points:.0f} accepted "
                                   f"time points, fewer than {MIN_STEPS_PER_TRANSITION}; see {log_path}")
            q = g(f"{tag}_e{e}_q")
            qi = g(f"{tag}_e{e}_qi")
            energy = (-vdd * q - 0.5 * load * 1e-12 * vdd * vdd) / units.energy
            samples.append(Sample(tag, in_edge, out_edge, abs(g(f"{tag}_e{e}_sl")) * 1e9 * derate, load,
                                  g(f"{tag}_e{e}_d") * 1e9, tr * derate, energy,
                                  abs(qi) / vdd / units.capacitance, related))
    leak, states = {}, {}
    for k, bits in enumerate(itertools.product((0, 1), repeat=len(cell.inputs))):
        st = dict(zip(cell.inputs, bits))
        key = state_key(st, cell.inputs)
        states[key] = st
        leak[key] = g(f"lk{k}") / units.leakage_power
    pin_arc = {}
    for a in arcs:
        pin_arc.setdefault(a.related, a.key)
    return BenchResult(cell.name, cor.key, samples, leak, sense, states,
                       {a.key: dict(a.side) for a in arcs}, arcs[0].key, pin_arc=pin_arc)


# --- the check ------------------------------------------------------------------

TABLES = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition"),
          "power": ("rise_power", "fall_power")}


def holds(when, state):
    """Whether a Liberty `when` text (None: no condition) is true at state {pin: 0/1};
    a `when` that names a pin the state does not hold stops it."""
    if when is None:
        return True
    return _holds(when, tuple(sorted(state.items())))


@functools.lru_cache(maxsize=65536)
def _holds(when, state):
    """holds() of a state as sorted (pin, level) pairs: a check asks the same few
    questions of every damaged copy."""
    try:
        return bool(C.evaluate(when, dict(state)))
    except KeyError as e:
        raise ValueError(f"when {when!r} names {e.args[0]}, which the state {dict(state)} does not set") from None


def arc_groups(cell_group, output, related, side):
    """The timing and internal_power groups of the Liberty's arc related -> output
    (related: a pin or an arc key, arc_pin) whose `when` holds at the side levels:
    ([timing], [internal_power])."""
    related = arc_pin(related)
    pin = cell_group.group("pin", output)
    pick = lambda kind: [g for g in pin.groups(kind)                                # noqa: E731
                         if g.attr("related_pin", None) == related and holds(g.attr("when", None), side)]
    return pick("timing"), pick("internal_power")


def _table(groups, kind):
    tm, ip = groups
    g = tm if kind in TABLES["delay"] + TABLES["transition"] else ip
    return L.Table.of(g.group(kind))


@dataclass
class Finding:
    entry: str
    what: str
    ok: bool
    detail: str
    ratio: float = None     # |bench - Liberty| / allowed (numeric comparisons); > 1 fails


def _finding(entry, what, measured, reference, kind, tol):
    """One numeric comparison as a Finding (tolerance.compare's verdict and Miss text)."""
    miss = T.compare(what, measured, reference, kind, tol)
    allowed = T.allowance(reference, kind, tol)
    ratio = abs(measured - reference) / allowed if allowed > 0 else float("inf")
    return Finding(entry, what, miss is None, str(miss) if miss else f"{measured:.5g} vs {reference:.5g}", ratio)


def energy_finding(kind, s, tab, other, other_tab, floor, tol):
    """The comparison of energy table `kind` (tab) at coverage sample s. Directly, the
    bench's energy against the table within tol, unless both the table's value there
    and the bench's are within `floor` of zero: then the per-cycle sum at the same
    point, s.energy_pj + other.energy_pj (other: the sample of the other output edge at
    the same coverage point) against tab + other_tab, each table at its own sample's
    slew and load, within tol of that sum. (Both: a table value pulled near zero where
    the cell's energy is not, e.g. a small entry halved, is compared directly and
    caught; in the cycle sum its change would be a fraction of the tolerance.)"""
    ref = tab.at(s.slew_ns, s.load_pf)
    where = f"[{s.target}] slew {s.slew_ns:.4f} ns load {s.load_pf:.5f} pF"
    if abs(ref) >= floor or abs(s.energy_pj) >= floor:
        return _finding(kind, f"{kind} {where}", s.energy_pj, ref, "energy", tol)
    if other is None:
        return Finding(kind, f"{kind} {where}", False,
                       f"{ref:.5g} is near zero and the bench has no other edge at {s.target} for the cycle sum")
    other_ref = other_tab.at(other.slew_ns, other.load_pf)
    what = (f"{kind} {where}: near zero ({ref:.3g}), per-cycle rise_power + fall_power "
            f"(other edge slew {other.slew_ns:.4f} ns)")
    return _finding(kind, what, s.energy_pj + other.energy_pj, ref + other_ref, "energy", tol)


def _side_text(side):
    return "&".join(p if v else f"!{p}" for p, v in side.items()) or "no side input"


def check(lib_group, res, conv=None):
    """Compare a Liberty (parsed) with a bench result; returns a list of Findings,
    each one comparison (ok or not)."""
    conv = conv or C.conventions()
    lib = conv["liberty"]
    cell = lib_group.group("cell", res.cell)
    out = []
    y = next(pin.name for pin in cell.groups("pin") if pin.attr("direction") == "output")
    tols = {name: T.tolerance(name) for name in ("arc_resimulation", "committed_vs_regenerated_liberty")}
    tol = tols["arc_resimulation"]

    def add(entry, what, measured, reference, kind, tolerance="arc_resimulation"):
        out.append(_finding(entry, what, measured, reference, kind, tols[tolerance]))

    # when: for every arc the bench drove, exactly one timing and one internal_power
    # group of the Liberty hold at the side levels the bench sensitised it with
    groups = {}
    for related, side in res.sides.items():
        tms, ips = arc_groups(cell, y, related, side)
        ok = len(tms) == 1 and len(ips) == 1
        out.append(Finding("when", f"{related} -> {y} at {_side_text(side)}", ok,
                           f"{len(tms)} timing and {len(ips)} internal_power groups hold there (one of each wanted)"))
        if ok:
            groups[related] = (tms[0], ips[0])

    # timing_sense of every arc
    for related, seen in res.sense.items():
        if related in groups:
            stated = groups[related][0].attr("timing_sense", None)
            out.append(Finding("timing_sense", f"{related} -> {y}", stated == seen, f"Liberty {stated}, bench {seen}"))

    def energy(kind, s, samples, g, entry=None):
        other_kind = next(k for k in TABLES["power"] if k != kind)
        tab, other_tab = _table(g, kind), _table(g, other_kind)
        floor = ENERGY_FLOOR_FRACTION * max(abs(tab.values.min()), abs(tab.values.max()))
        other = next((o for o in samples if o.target == s.target and o.out_edge != s.out_edge), None)
        f = energy_finding(kind, s, tab, other, other_tab, floor, tol)
        if entry:
            f.entry = entry
        return f

    arc = res.arc
    if arc in groups:
        g = groups[arc]
        mine = [s for s in res.samples if s.related == arc]
        # tables: each coverage sample against the table of its output edge, one comparison per entry
        for entry, kinds in TABLES.items():
            for kind in kinds:
                edge = "rise" if kind.startswith("cell_rise") or kind.startswith("rise") else "fall"
                tab = _table(g, kind)
                for s in mine:
                    if s.out_edge != edge or not s.target.startswith("g"):
                        continue
                    if entry == "power":
                        out.append(energy(kind, s, mine, g))
                        continue
                    ref = tab.at(s.slew_ns, s.load_pf)
                    got = {"delay": s.delay_ns, "transition": s.transition_ns}[entry]
                    what = f"{kind} [{s.target}] slew {s.slew_ns:.4f} ns load {s.load_pf:.5f} pF"
                    out.append(_finding(kind, what, got, ref, "time", tol))
        # the arc at the SDC point (the spec's one-arc re-simulation)
        for s in mine:
            if s.target.startswith("arc"):
                kind = "cell_rise" if s.out_edge == "rise" else "cell_fall"
                ref = _table(g, kind).at(s.slew_ns, s.load_pf)
                what = f"arc {arc}->{y} {kind} at slew {s.slew_ns:.4f} ns load {s.load_pf:.4f} pF"
                add("arc", what, s.delay_ns, ref, "time")

    # every other arc at its one point (next to the pin-capacitance point): each table
    for related, g in groups.items():
        if related == arc:
            continue
        mine = [s for s in res.samples if s.related == related and s.target == arc_tag(related)]
        if not mine:
            out.append(Finding("arcs", f"{related} -> {y}", False, "the bench did not switch this input"))
        for s in mine:
            where = f"{related}->{y} [{s.target}] slew {s.slew_ns:.4f} ns load {s.load_pf:.5f} pF"
            for kind, got in ((f"cell_{s.out_edge}", s.delay_ns), (f"{s.out_edge}_transition", s.transition_ns)):
                add("arcs", f"{kind} {where}", got, _table(g, kind).at(s.slew_ns, s.load_pf), "time")
            f = energy(f"{s.out_edge}_power", s, mine, g, "arcs")
            f.what = f.what.replace(f"[{s.target}]", f"{related}->{y} [{s.target}]")
            out.append(f)

    # input pin capacitance of every input: the bench's charges next to the Liberty's two
    # measurement points, interpolated at the SDC's input transition by their measured slews
    (i0, i1), _, cj = C.pincap_points(conv)
    sdc_slew = sdc_point()[0]
    for pin in cell.groups("pin"):
        if pin.attr("direction") != "input":
            continue
        p = pin.name
        key = (res.pin_arc or {}).get(p, p)
        targets = [f"g{i}_{cj}" if key == arc else pincap_tag(key, i) for i in (i0, i1)]
        for attr, in_edge in (("rise_capacitance", "rise"), ("fall_capacitance", "fall")):
            ss = [next((s for s in res.samples if s.related == key and s.target == t and s.in_edge == in_edge), None)
                  for t in targets]
            if None in ss:
                out.append(Finding("pin_capacitance", f"{p} {attr}", False, "the bench did not switch this input"))
                continue
            s0, s1 = ss
            cap = s0.pin_cap_pf + (sdc_slew - s0.slew_ns) / (s1.slew_ns - s0.slew_ns) * (s1.pin_cap_pf - s0.pin_cap_pf)
            what = (f"{p} {attr} (bench at slews {s0.slew_ns:.4f} and {s1.slew_ns:.4f} ns, load {s0.load_pf:.4f} pF, "
                    f"at {sdc_slew:g} ns)")
            add("pin_capacitance", what, cap, pin.number(attr), "capacitance")
        mean = (pin.number("rise_capacitance") + pin.number("fall_capacitance")) / 2
        add("pin_capacitance", f"{p} capacitance = mean of rise and fall", pin.number("capacitance"), mean,
            "capacitance", "committed_vs_regenerated_liberty")

    # leakage: each leakage_power group against the one bench state its `when` names,
    # every bench state named by exactly one group, and the cell's mean
    lk = cell.groups("leakage_power")
    for grp in lk:
        when = grp.attr("when", None)
        at = [k for k, st in res.states.items() if holds(when, st)]
        if len(at) != 1:
            out.append(Finding("leakage", f"leakage_power when {when}", False,
                               f"names {len(at)} input states of the bench, not one"))
            continue
        add("leakage", f"leakage_power when {when} (bench {at[0]})", res.leakage_nw[at[0]], grp.number("value"),
            "leakage")
    for k, st in res.states.items():
        n = sum(holds(grp.attr("when", None), st) for grp in lk)
        if n != 1:
            out.append(Finding("leakage", f"state {k}", False, f"in {n} leakage_power groups, not one"))
    bench_mean = sum(res.leakage_nw.values()) / len(res.leakage_nw)
    add("leakage", f"cell_leakage_power (mean of the bench's {len(res.leakage_nw)} states)", bench_mean,
        cell.number("cell_leakage_power"), "leakage")

    # max_capacitance: at the stated load the slower edge reaches default_max_transition
    mc = cell.group("pin", y).number("max_capacitance")
    at = [s for s in res.samples if s.target.startswith("mc") and abs(s.load_pf - mc) <= 1e-9 * max(mc, 1e-9)]
    if not at:
        out.append(Finding("max_capacitance", f"{mc:.5g} pF", False, "the bench did not simulate this load"))
    else:
        slowest = max(s.transition_ns for s in at)
        target = lib["default_max_transition_ns"]
        what = f"transition at max_capacitance {mc:.5g} pF (input slews {', '.join(f'{s.slew_ns:.3f}' for s in at)} ns)"
        add("max_capacitance", what, slowest, target, "time")
    return out


def maxcap_of(lib_path, cell):
    return L.read(lib_path).group("cell", cell).group(
        "pin", next(p.name for p in L.read(lib_path).group("cell", cell).groups("pin")
                    if p.attr("direction") == "output")).number("max_capacitance")


def trial_loads(maxcap_pf):
    """The max_capacitance loads a bench session tries: the Liberty's, twice and half of
    it (a max_capacitance doubled or halved must fail, tests/test_bench.py) and the
    first index load; `make bench` and the tests run the same session, one cache."""
    l_idx = C.conventions()["liberty"]["index_output_load_pf"]
    return [maxcap_pf, 2 * maxcap_pf, maxcap_pf / 2, l_idx[0]]


def run(name, lib_path, folder=None, force=False):
    """Bench cell name against the Liberty file lib_path; returns (result, findings). A
    latch or a pulse generator goes to plankstack.seqbench."""
    from . import seqbench
    if seqbench.kind_of(name)[0]:
        lib = L.read(lib_path)
        res = seqbench.simulate(name, lib, folder, force)
        return res, seqbench.check(lib, res)
    res = simulate(name, trial_loads(maxcap_of(lib_path, name)), folder, force)
    return res, check(L.read(lib_path), res)


def _line(f):
    """One comparison in full (a miss's text already names what was compared)."""
    text = f.detail if f.detail.startswith(f.what) else f"{f.what}: {f.detail}"
    return f"{'ok  ' if f.ok else 'FAIL'} {f.entry:16s} {text}"


def full_report(findings):
    """Every comparison, one line each (build/bench/<cell>/report.txt)."""
    lines = [_line(f) for f in findings]
    bad = sum(not f.ok for f in findings)
    lines.append(f"bench: {len(findings) - bad} of {len(findings)} comparisons within tolerance, {bad} outside")
    return "\n".join(lines)


def report(findings):
    """Short: one line per entry type (how many comparisons, how many outside, the closest one
    to its limit), then every failing comparison in full, then the total."""
    lines, entries = [], []
    for f in findings:
        if f.entry not in entries:
            entries.append(f.entry)
    for e in entries:
        fs = [f for f in findings if f.entry == e]
        bad = sum(not f.ok for f in fs)
        rated = [f for f in fs if f.ratio is not None]
        worst = ""
        if rated:
            w = max(rated, key=lambda f: f.ratio)
            worst = f"; nearest its limit {100 * w.ratio:.0f} % of the allowance: {w.what}"
        lines.append(f"{'ok  ' if not bad else 'FAIL'} {e:16s} {len(fs) - bad} of {len(fs)} within tolerance{worst}")
    lines += [_line(f) for f in findings if not f.ok]
    bad = sum(not f.ok for f in findings)
    lines.append(f"bench: {len(findings) - bad} of {len(findings)} comparisons within tolerance, {bad} outside")
    return "\n".join(lines)


ACCURACY_FIGURES = (("slew_ns", "time"), ("delay_ns", "time"), ("transition_ns", "time"),
                    ("energy_pj", "energy"), ("pin_cap_pf", "capacitance"))


def accuracy(names, root=None, laws=(("STEPS", STEPS), ("FIXED_STEPS", FIXED_STEPS))):
    """Every figure the bench reports (each sample's slew at the pin, delay, transition,
    energy and pin charge, every leakage state) of each combinational cell of names
    under each (label, Steps) of laws against REFERENCE_STEPS, each law's sessions in
    root/<label>/<cell> (cached there like the bench's own). Returns the report's lines:
    per cell, law and figure the largest deviation relative to the reference's value and
    the largest as a share of the bench's allowance there (tolerance arc_resimulation:
    times max(5 %, 2 ps); energies 5 % of the value, or of ENERGY_FLOOR_FRACTION x the
    cell's largest energy where the value is below that; the rest 5 %)."""
    root = Path(root or paths.BUILD / "bench_accuracy")
    tol = T.tolerance("arc_resimulation")
    cor = bench_corner()
    lines = []
    for name in names:
        loads = trial_loads(maxcap_of(C.committed_path(name, cor.libcorner), name))
        ref = simulate(name, loads, root / "REFERENCE_STEPS" / name, steps=REFERENCE_STEPS)
        key = lambda s: (s.target, s.in_edge, s.related)     # noqa: E731
        rs = {key(s): s for s in ref.samples}
        emax = max(abs(s.energy_pj) for s in ref.samples)
        for label, steps in laws:
            got = simulate(name, loads, root / label / name, steps=steps)
            gs = {key(s): s for s in got.samples}
            if gs.keys() != rs.keys():
                raise RuntimeError(f"bench {name}: {label} and REFERENCE_STEPS measured other samples")
            lines.append(f"{name} {label} against REFERENCE_STEPS: {len(rs)} samples, {len(ref.leakage_nw)} "
                         "leakage states")
            for attr, kind in ACCURACY_FIGURES:
                def dev(k):
                    r, d = getattr(rs[k], attr), abs(getattr(gs[k], attr) - getattr(rs[k], attr))
                    base = max(abs(r), ENERGY_FLOOR_FRACTION * emax) if kind == "energy" else r
                    return d / abs(r) if r else 0.0, d / T.allowance(base, kind, tol)
                rel = max(rs, key=lambda k: dev(k)[0])
                share = max(rs, key=lambda k: dev(k)[1])
                lines.append(f"  {attr:14s} worst {dev(rel)[0]:.2e} of the value ({' '.join(rel[:2])} "
                             f"{getattr(rs[rel], attr):.6g} -> {getattr(gs[rel], attr):.6g}), worst "
                             f"{100 * dev(share)[1]:.3f} % of the allowance ({' '.join(share[:2])})")
            worst = max(abs(got.leakage_nw[k] - v) / abs(v) for k, v in ref.leakage_nw.items())
            lines.append(f"  {'leakage_nw':14s} worst {worst:.2e} of the value")
    return lines


def main(argv=None):
    kit.check()
    ap = argparse.ArgumentParser(description="independent bench against the Liberty tables")
    ap.add_argument("cells", nargs="*", help="default: every core cell")
    ap.add_argument("--lib", help="Liberty file to check (default: the committed tt file)")
    ap.add_argument("--force", action="store_true")
    ap.add_argument("--accuracy", action="store_true",
                    help="the bench's figures at STEPS and FIXED_STEPS against REFERENCE_STEPS (combinational "
                         "cells; build/bench_accuracy), no check")
    args = ap.parse_args(argv)
    names = args.cells or tools.fresh_cells("core")
    for name in names:
        tools.require_fresh_cell(name)
    if args.accuracy:
        from . import seqbench
        print("\n".join(accuracy([n for n in names if not seqbench.kind_of(n)[0]])))
        return 0
    cor = bench_corner()
    progress = tools.Progress("bench", len(names))

    def one(name):
        """(failed, text) of one cell's bench; the cells' sessions share tools.jobs()."""
        lib_path = Path(args.lib) if args.lib else C.committed_path(name, cor.libcorner)
        if not lib_path.is_file():
            return True, f"bench {name}: {lib_path} missing"
        with progress.step(f"{name} {cor.key}"):
            _, findings = run(name, lib_path, force=args.force)
        out = paths.run_dir("bench", name) / "report.txt"
        tools.write_atomic(out, full_report(findings) + "\n")
        return (any(not f.ok for f in findings),
                f"== {name} ({cor.key}) against {lib_path.name} (every comparison: {out})\n{report(findings)}")

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=max(1, len(names))) as pool:
        results = list(pool.map(one, names))
    for _, text in results:
        print(text)
    return 1 if any(bad for bad, _ in results) else 0


if __name__ == "__main__":
    sys.exit(main())
