"""Liberty characterisation of the plankstack core cells, one ngspice session per corner.

For each cell of class core and each corner of liberty_corners (flow/signoff/corners.yaml)
this simulates build/ext/<cell>/<cell>.pex.spice (Magic R+C, coupling counted once) and
writes build/lib/<cell>/<cell>__<libcorner>.lib. The committed copy
cells/<cell>/<cell>__<libcorner>.lib changes only through --update-committed.

What each Liberty figure is, and how it is measured (all in one ngspice session,
`set num_threads=1`, a .control script of alter/op/tran steps: on pl_inv_4 this ran
~10x faster than the same points as parallel instances in one transient):

- Tables (NLDM, index_1 = input transition, index_2 = output load, both from
  corners.yaml): the input is a linear ramp whose 20-80 % time is the index value
  (0-100 % in index/0.6, with slew_derate_from_library 1.0), the load an ideal
  capacitor. cell_rise/cell_fall: 50 % input to 50 % output. rise_transition /
  fall_transition: the output's 20-80 % time. Each point makes both output edges.
- rise_power / fall_power (internal_power): supply energy over the edge (from the
  input edge until the next one, the output settled) minus C V^2/2 of the external
  load, as the kit counts (shared/notes/kit_liberty.md). Units: Liberty's internal
  energy unit is the capacitance unit times the voltage unit squared, 1 pF x 1 V^2 =
  1 pJ; the kit's sky130_fd_sc_hd__tt_025C_1v80.lib inv_4 fall_power falls with load
  by V^2/2 at 1.8 V per pF, i.e. its unit is pJ (tests/test_liberty.py reads the kit's
  file and holds the slope within 2 %). The leakage energy
  in the window (1e-7 pJ) is not taken out.
- Input pin rise_capacitance / fall_capacitance: charge the input source delivers
  during its 0-100 % ramp, divided by the supply voltage, at load index_2[2]
  (0.008 pF), interpolated linearly in the input transition at the SDC's
  set_input_transition (0.10 ns) between the two index points around it (0.04 and
  0.15 ns; pincap_points); capacitance is their mean (as in the kit). Why this
  window: the charge until the output has settled is a state function, the same on
  both edges (1.03e-2 pF either way on the kit's inv_4), while the kit's rise and
  fall values differ; over the ramp, the kit's own inv_4 run through this
  characteriser (Magic C netlist) landed within 5 % of the kit's rise and fall
  capacitance at 0.04 ns, rise above fall as in the kit. Why at the SDC's input
  transition: the ramp-window charge grows with the input transition, little for an
  input that drives gates only (pl_inv_4 +9 % from 0.04 to 0.10 ns, pl_nand4_4
  +3 %) and much for a data input of a transmission gate, which charges the gate's
  far node through it while it ramps (pl_tgmux2_2 A0, A1: +28 to +42 %); taken at
  one index point the data inputs' figure was 22 to 29 % under the charge at
  0.10 ns (0.04 ns) or up to 16 % over it (0.15 ns), interpolated it is 2 to 5 %
  under it for every input of the library.
- max_capacitance: the load at which the slower output edge's transition reaches
  default_max_transition at the largest index input transition; found by secant
  steps (a fixed count) from the two largest index loads, each step a simulation.
- leakage_power per input state (when "A" / "!A", ...): DC operating point under
  plankstack.tools' leakage convention (gmin 1e-21 S; VDD x the current the cell
  returns through its ground pins, which share the 0 V source Vgnd);
  cell_leakage_power is their plain mean.
- Arcs (arcs_of): one per input and sense. A unate input (an inverter's, a NAND's)
  has one arc; a non-unate input (a mux's select) one arc per sense, each a timing
  and an internal_power group of its own with the `when` of the side inputs that make
  it (pl_tgmux2_2: S -> Y at !A0&A1 and at A0&!A1). Every arc's side inputs sit at the
  first state, in binary order of the other inputs, that sensitises it; its `when`
  names them. Groups are told apart by related_pin and when.
- timing_sense: derived from the simulation (DC truth table and the measured output
  edges), never typed; the cell's declared function only chooses the side inputs
  of each arc (and which of a non-unate pin's arcs is which), and a disagreement
  between it and the simulation is an error.
- Input pin capacitance is measured on the pin's first arc (a non-unate pin's first
  sensitising state).

Run: PYTHONPATH=flow python3 -m plankstack.characterise [cell ...] [--update-committed]
"""
import argparse
import hashlib
import itertools
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import yaml

from . import kit, paths, signoff, tools
from . import liberty as L

DECK_TEMPLATE = paths.ROOT / "flow" / "char" / "char_deck.spice"

# Simulation-window and time-step laws (checked after the run, never trusted blindly):
# the output must have settled to within SETTLED_FRACTION of its rail before the next
# input edge, and every measured output transition must span at least
# MIN_STEPS_PER_TRANSITION accepted time points (counted in the run, between its 20 % and
# 80 % crossings).
SETTLE_NS = 1.0                 # settle time after the input ramp: 1.0 ns + 40 ns/pF x load
                                # (0.5 ns was too short for pl_tgmux2_2's S -> Y rise at ss: the
                                # select inverter, then the pass gate, then the output inverter;
                                # Y crosses 50 % 0.47 ns after S at 0.5 fF and settles to 2 % ~0.6 ns;
                                # and an edge's supply charge is integrated over this window: at
                                # 0.5 ns pl_nand4_4's rise_power read 1-4 % under 1.0 ns, its
                                # stack nodes still charging)
SETTLE_NS_PER_PF = 40.0
SETTLED_FRACTION = 0.02
MIN_STEPS_PER_TRANSITION = 10


@dataclass(frozen=True)
class StepLaw:
    """The time steps of a table run: `tran tmax tend 0 tmax` with the largest step
    tmax = min(ramp / ramp_steps, tmax_ns + tmax_ns_per_pf x load), under ngspice's
    .options `options` (its truncation-error control picks the steps below tmax); the
    sequential cells' constraint runs take constraint_scale x their own fixed steps
    (plankstack.seqchar.constraint_tmax)."""
    tmax_ns: float
    tmax_ns_per_pf: float
    ramp_steps: float
    options: str
    constraint_scale: float = 1.0

    def tmax(self, ramp_ns, load_pf):
        return min(ramp_ns / self.ramp_steps, self.tmax_ns + self.tmax_ns_per_pf * load_pf)


# Every table run (delay, transition, energy, pin charge; the max_capacitance search):
# error-controlled steps under tight tolerances, at most 20 times the fixed steps used
# before (min(ramp / 20, 0.25 ps + 0.04 ns/pF x load)). reltol 1e-6 because ngspice's
# default 1e-3 is also its Newton tolerance, and at 1e-3 the fixed-step runs moved by up
# to 0.3 % of an edge's supply charge between a quarter and a sixteenth of that step
# (pl_inv_4, tt); chgtol 1e-16 C because the default 1e-14 C leaves the truncation error
# of a charge below 1e-14 C unchecked, which held near-zero energies (0.1 fJ) of
# pl_tgmux2_2 and pl_nand4_4 only to about 0.3 %. Against REFERENCE_LAW on every table
# point of pl_tgmux2_2 at tt and of pl_nand4_4 at ff (the cells with those near-zero
# energies), this law kept every time within 0.1 % or 0.1 ps and every energy within
# 0.1 % (at most 0.83 and 0.18 of the allowance) with 3.09 and 3.43 times fewer time
# points than the fixed steps (ngspice's rusage); the fixed steps themselves were up to
# 18 and 65 times the allowance off the reference on near-zero energies.
# tests/test_steps.py holds the law on its fixed list at every corner.
STEP_LAW = StepLaw(tmax_ns=0.005, tmax_ns_per_pf=0.8, ramp_steps=1,
                   options="reltol=1e-6 trtol=0.1 chgtol=1e-16")
# The latch's and the pulse generator's table runs (plankstack.seqchar): the same steps
# under reltol 1e-5. Against REFERENCE_LAW at tt, ss and ff on the points of
# tests/test_steps.py every figure of pl_plat_2 and pl_pgen_1 stayed within 0.22 of the
# allowance (time 0.22, energy 0.12) with 30 to 45 % less time than under 1e-6; the
# combinational cells' near-zero energies did not (pl_tgmux2_2, S -> Y fall_power at
# -0.13 fJ: 3.9 times the allowance at tt), so they keep STEP_LAW.
SEQUENTIAL_STEP_LAW = StepLaw(tmax_ns=0.005, tmax_ns_per_pf=0.8, ramp_steps=1,
                              options="reltol=1e-5 trtol=0.1 chgtol=1e-16")
# The fine-step reference it is held to: a quarter of the fixed steps used before, the
# same window and tolerances; a quarter of the constraint runs' steps (only ever run by
# the accuracy test).
REFERENCE_LAW = StepLaw(tmax_ns=0.0000625, tmax_ns_per_pf=0.01, ramp_steps=80, options=STEP_LAW.options,
                        constraint_scale=0.25)
# ngspice's own tolerances, which the sequential cells' constraint runs keep (their fixed
# 5 ps steps were set against a 1 ps reference under these; plankstack.seqchar)
NGSPICE_DEFAULT_OPTIONS = "reltol=1e-3 trtol=7 chgtol=1e-14"
LEAKAGE_GMIN = tools.LEAKAGE_GMIN   # S, plankstack.tools' leakage convention
MAXCAP_SECANT_STEPS = 5         # secant iterations for max_capacitance (a count, not a time)
MAXCAP_CONVERGED = 0.002        # relative: the last step's transition must be this close
PINCAP_LOAD = 2                 # index_2[2]: the load at which pin capacitance is measured
T0_NS = 0.02                    # first input edge
DIGITS = 10                     # decimals in the Liberty text


# --- conventions, cells ---------------------------------------------------------

SDC = paths.SIGNOFF / "plankstack.sdc"

_CONVENTIONS = {}


def conventions():
    """corners.yaml (a fresh copy each call: callers cut and change it), read once per
    file content: the benches' checks call this for every figure they judge."""
    import copy
    text = (paths.SIGNOFF / "corners.yaml").read_bytes()
    if text not in _CONVENTIONS:
        _CONVENTIONS.clear()
        _CONVENTIONS[text] = yaml.safe_load(text)
    return copy.deepcopy(_CONVENTIONS[text])


def _bracket(index, x):
    """i0: index[i0] and index[i0 + 1] are the index points around x (the end pair
    beyond the ends)."""
    return min(max(sum(1 for v in index[1:-1] if x > v), 0), len(index) - 2)


def sdc_point():
    """(input transition ns, load pF) of the SDC: the one operating point of a datasheet."""
    sdc = signoff.parse_sdc(SDC.read_text())
    return sdc["input_transition_ns"], sdc["output_load_pf"]


def pincap_points(conv=None):
    """Where input pin capacitance is taken: ((i0, i1), u, j): the ramp-window charges
    at index_1[i0] and index_1[i1] (the index points around the SDC's
    set_input_transition, the end pair beyond the ends) and load index_2[j] (the
    load of the full index's index_2[PINCAP_LOAD], also in a window's index),
    weighted (1 - u) and u (linear at the SDC's input transition)."""
    lib = (conv or conventions())["liberty"]
    s_idx = lib["index_input_transition_ns"]
    slew = sdc_point()[0]
    i0 = _bracket(s_idx, slew)
    j = lib["index_output_load_pf"].index(conventions()["liberty"]["index_output_load_pf"][PINCAP_LOAD])
    return (i0, i0 + 1), (slew - s_idx[i0]) / (s_idx[i0 + 1] - s_idx[i0]), j


def operating_window(conv=None):
    """The conventions with each Liberty index cut to what a datasheet reads of it: the
    two index_1 points around the SDC's input transition, the two index_2 points around
    its load and the pin-capacitance load (pincap_points), and no max_capacitance
    search (liberty["window"] true). Bilinear interpolation at the SDC point reads the
    same four table entries in the full and in the window table, so the kit cell a
    datasheet stands beside (plankstack.kitchar) is simulated at those points only."""
    import copy
    conv = copy.deepcopy(conv or conventions())
    lib = conv["liberty"]
    s_idx, l_idx = lib["index_input_transition_ns"], lib["index_output_load_pf"]
    slew, load = sdc_point()
    i0, j0 = _bracket(s_idx, slew), _bracket(l_idx, load)
    js = sorted({j0, j0 + 1, PINCAP_LOAD})
    lib["index_input_transition_ns"] = s_idx[i0:i0 + 2]
    lib["index_output_load_pf"] = [l_idx[j] for j in js]
    lib["window"] = True
    return conv


def reference_conventions(conv=None, largest_load=None):
    """The conventions cut to what the accuracy test runs at the fine-step reference
    (REFERENCE_LAW; tests/test_steps.py): the fastest and slowest index slews at the
    smallest and largest index loads (largest_load: a smaller index load, where a
    cell's tables above it are not simulated), the first arc of each sense of every output
    (arcs_of), no max_capacitance search (liberty["window"]), no pin capacitance and,
    for a sequential cell, no constraint bisection (liberty["reference"]: those runs keep
    their own fixed steps, plankstack.seqchar)."""
    import copy
    conv = copy.deepcopy(conv or conventions())
    lib = conv["liberty"]
    s_idx, l_idx = lib["index_input_transition_ns"], lib["index_output_load_pf"]
    lib["index_input_transition_ns"] = [s_idx[0], s_idx[-1]]
    lib["index_output_load_pf"] = [l_idx[0], largest_load if largest_load is not None else l_idx[-1]]
    lib["window"] = True
    lib["reference"] = True
    return conv


@dataclass
class Corner:
    key: str
    process: str
    vdd: float
    temp_c: float
    libcorner: str


def corner(key, conv=None):
    c = (conv or conventions())["corners"][key]
    return Corner(key, c["process"], float(c["vdd"]), float(c["temp_c"]), c["liberty"])


@dataclass
class Cell:
    name: str
    cls: str
    area: float
    inputs: list
    outputs: dict               # output pin -> function text
    power: list                 # pins with use power
    ground: list                # pins with use ground
    subckt_pins: list = field(default_factory=list)
    netlist: Path = None
    yaml_path: Path = None


def netlist_path(name):
    return paths.BUILD / "ext" / name / f"{name}.pex.spice"


def subckt_pins(text, name):
    """Pin order of .subckt <name> in a SPICE text (read, never assumed)."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", joined, re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {name} in the netlist")
    return [p for p in m.group(1).split() if "=" not in p]


def load_cell(name, cell_yaml=None, netlist=None):
    yp = Path(cell_yaml) if cell_yaml else tools.cell_summary_path(name)
    y = tools.cell_summary(name, path=yp)
    pins = y.get("pins", [])
    inputs = [p["name"] for p in pins if p["direction"] == "input"]
    outputs = {p["name"]: p.get("function") for p in pins if p["direction"] == "output"}
    cell = Cell(y["name"], y["class"], float(y["area_um2"]), inputs, outputs,
                [p["name"] for p in pins if p.get("use") == "power"],
                [p["name"] for p in pins if p.get("use") == "ground"], yaml_path=yp)
    if netlist:
        cell.netlist = Path(netlist)
        cell.subckt_pins = subckt_pins(cell.netlist.read_text(), name)
    return cell


# The library's cells by class (tools.cells: found in cells/*/, never typed).
core_cells = tools.core_cells
physical_cells = tools.physical_cells


# --- Boolean functions (Liberty syntax: ! ' & * space | + ^ ( ) 0 1) ---------------

def evaluate(function, values):
    """Value (0/1) of a Liberty function text for input values {pin: 0/1}."""
    toks = re.findall(r"[A-Za-z_][A-Za-z_0-9\[\]]*|[01]|[!'&*|+^()]", function)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take()
        if t == "(":
            v = orx()
            if take() != ")":
                raise ValueError(f"unbalanced function {function!r}")
        elif t == "!":
            v = 1 - atom()
        elif t in ("0", "1"):
            v = int(t)
        else:
            v = int(values[t])
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def andx():
        v = atom()
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            v &= atom()
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v ^= andx()
        return v

    def orx():
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v |= xorx()
        return v

    v = orx()
    if pos != len(toks):
        raise ValueError(f"cannot read function {function!r}")
    return v


def input_states(inputs):
    """Every input state, in binary order of the pins as listed."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def when_text(state, inputs):
    return "&".join(p if state[p] else f"!{p}" for p in inputs)


@dataclass
class Arc:
    related: str
    output: str
    side: dict          # levels of the other inputs while the related pin switches
    sense: str = ""     # the function's sense here (positive_unate / negative_unate); only
                        # tells a non-unate pin's arcs apart: the Liberty's timing_sense is
                        # the simulation's (read_results), checked against this

    @property
    def when(self):
        """The Liberty `when` of the arc: the side inputs at their levels (None: no side input)."""
        return when_text(self.side, list(self.side)) if self.side else None


def function_sense(fn, pin, side):
    """The sense of output function fn in input pin at the side levels: positive_unate
    (the output follows the pin), negative_unate (it inverts it), or None (it does not
    depend on the pin there)."""
    lo = evaluate(fn, {**side, pin: 0})
    hi = evaluate(fn, {**side, pin: 1})
    if lo == hi:
        return None
    return "positive_unate" if hi > lo else "negative_unate"


def arcs_of(cell):
    """The arcs of each (input, output) the function makes depend on that input, one per
    sense: a unate input one arc, a non-unate input (a mux's select) one arc per sense
    (the output following it and inverting it). Each arc's side inputs sit at the first
    state (binary order of the other inputs) that sensitises it with that sense, and
    the arc's `when` names them. Arcs in pin order, a pin's arcs in the order their
    first states come."""
    arcs = []
    for out, fn in cell.outputs.items():
        if not fn:
            continue
        for pin in cell.inputs:
            others = [p for p in cell.inputs if p != pin]
            seen = set()
            for side in input_states(others):
                s = function_sense(fn, pin, side)
                if s is not None and s not in seen:
                    seen.add(s)
                    arcs.append(Arc(pin, out, side, s))
    return arcs


# --- the deck ---------------------------------------------------------------------

def node(pin):
    return f"n_{pin.lower()}"


def spice_num(x):
    return f"{x:.9g}"


@dataclass
class Point:
    """One transient: arc k at index (i, j), or the max-capacitance search."""
    tag: str
    arc: int
    i: int
    j: int
    slew_ns: float
    load_pf: float
    ramp_ns: float
    t0: float
    t1: float
    tend: float
    tmax: float


def ramp_ns(slew_ns, lib):
    """0-100 % time of a linear ramp whose lower-upper threshold time, derated, is slew_ns."""
    frac = (lib["slew_upper_pct"] - lib["slew_lower_pct"]) / 100.0
    return slew_ns / lib["slew_derate_from_library"] / frac


def point(tag, k, i, j, slew, load, lib, law=STEP_LAW):
    T = ramp_ns(slew, lib)
    settle = SETTLE_NS + SETTLE_NS_PER_PF * load
    t1 = T0_NS + T + settle
    tend = t1 + T + settle
    tmax = law.tmax(T, load)
    return Point(tag, k, i, j, slew, load, T, T0_NS, t1, tend, tmax)


def _pwl(v0, v1, p):
    pts = [0, v0, p.t0, v0, p.t0 + p.ramp_ns, v1, p.t1, v1, p.t1 + p.ramp_ns, v0]
    return " ".join(spice_num(x * 1e-9) if k % 2 == 0 else spice_num(x) for k, x in enumerate(pts))


def measures(tag, related, output, p, vdd, lib, first_input_edge):
    """ngspice meas lines for both edges of point p (names are lowercase)."""
    a, y = node(related), node(output)
    vd = vdd * lib["delay_threshold_pct"] / 100.0
    vl = vdd * lib["slew_lower_pct"] / 100.0
    vu = vdd * lib["slew_upper_pct"] / 100.0
    e1, e2 = first_input_edge, ("fall" if first_input_edge == "rise" else "rise")
    t0, t1, tend, T = (x * 1e-9 for x in (p.t0, p.t1, p.tend, p.ramp_ns))
    n = spice_num
    return [
        f"meas tran {tag}_d1 trig v({a}) val={n(vd)} {e1}=1 targ v({y}) val={n(vd)} cross=1",
        f"meas tran {tag}_d2 trig v({a}) val={n(vd)} {e2}=1 targ v({y}) val={n(vd)} td={n(t1)} cross=1",
        f"meas tran {tag}_s1 trig v({y}) val={n(vl)} cross=1 targ v({y}) val={n(vu)} cross=1",
        f"meas tran {tag}_s2 trig v({y}) val={n(vl)} td={n(t1)} cross=1 targ v({y}) val={n(vu)} td={n(t1)} cross=1",
        f"meas tran {tag}_l0 find v({y}) at={n(t0)}",
        f"meas tran {tag}_l1 find v({y}) at={n(t1)}",
        f"meas tran {tag}_l2 find v({y}) at={n(tend - 1e-3 * (tend - t1))}",
        f"meas tran {tag}_q1 integ i(vvdd) from={n(t0)} to={n(t1)}",
        f"meas tran {tag}_q2 integ i(vvdd) from={n(t1)} to={n(tend)}",
        f"meas tran {tag}_qi1 integ i(vin_{related.lower()}) from={n(t0)} to={n(t0 + T)}",
        f"meas tran {tag}_qi2 integ i(vin_{related.lower()}) from={n(t1)} to={n(t1 + T)}",
    ] + count_points(f"{tag}_n1", y, vl, vu) + count_points(f"{tag}_n2", y, vl, vu, f"td={n(t1)} cross=1")


def count_points(name, y, vl, vu, which="cross=1"):
    """Control lines: print `name`, the number of accepted time points of the last run
    between v(y)'s crossings of vl and of vu (either order), each the crossing `which`
    names (a meas qualifier: "cross=1", "rise=1", "td=... cross=1"): how finely the run
    resolved that edge."""
    a, b = f"{name}_a", f"{name}_b"
    inside = lambda lo, hi: f"mean((time ge {lo}) and (time le {hi}))"   # noqa: E731
    return [f"meas tran {a} when v({y})={spice_num(vl)} {which}",
            f"meas tran {b} when v({y})={spice_num(vu)} {which}",
            f"let {name} = length(time) * ({inside(a, b)} + {inside(b, a)})", f"print {name}"]


@dataclass
class Plan:
    cell: Cell
    corner: Corner
    arcs: list
    states: list
    points: list
    maxcap: dict        # output -> (arc index, tag)
    deck: str


def build_deck(cell, cor, conv=None, law=STEP_LAW):
    """The deck of one cell and corner: the DC states and every arc's table points under
    the time steps of law, and the max_capacitance search (none on a cut index, where
    liberty["window"] is set: operating_window, reference_conventions)."""
    conv = conv or conventions()
    lib = conv["liberty"]
    s_idx, l_idx = lib["index_input_transition_ns"], lib["index_output_load_pf"]
    vdd = cor.vdd
    arcs = arcs_of(cell)
    if lib.get("reference"):        # the first arc of each sense of every output
        arcs = [a for k, a in enumerate(arcs)
                if not any((b.output, b.sense) == (a.output, a.sense) for b in arcs[:k])]
    states = input_states(cell.inputs)

    pin_node = {}
    for p in cell.subckt_pins:
        if p in cell.power:
            pin_node[p] = "vdd"
        elif p in cell.ground:
            pin_node[p] = "gret"        # returned through Vgnd (tools' leakage convention; "gnd" is node 0 to ngspice)
        elif p in cell.inputs or p in cell.outputs:
            pin_node[p] = node(p)
        else:
            raise ValueError(f"{cell.name}: subckt pin {p} is not in the cell summary")
    stimulus = "\n".join(["Vgnd gret 0 0"] + [f"Vin_{p.lower()} {node(p)} 0 pwl(0 0 1e-9 0)" for p in cell.inputs])
    loads = "\n".join(f"Cload_{o.lower()} {node(o)} 0 {spice_num(l_idx[0] * 1e-12)}" for o in cell.outputs)

    ctl = ["* DC states: truth table and leakage (gmin lowered for these only)",
           f"option {tools.LEAKAGE_OPTIONS}"]
    for s, st in enumerate(states):
        for p in cell.inputs:
            lvl = spice_num(vdd * st[p])
            ctl.append(f"alter @vin_{p.lower()}[pwl] = [ 0 {lvl} 1e-9 {lvl} ]")
        ctl += ["op", f"let st{s}_p = {spice_num(vdd)} * i(vgnd)", f"print st{s}_p"]
        for o in cell.outputs:
            ctl += [f"let st{s}_{o.lower()} = v({node(o)})", f"print st{s}_{o.lower()}"]
    ctl += [f"option {tools.TRANSIENT_SOLVER}", f"option gmin=1e-12 {law.options}"]    # after the DC states

    points = []
    maxcap = {}
    for k, arc in enumerate(arcs):
        ctl.append(f"* arc {k}: {arc.related} -> {arc.output}, side inputs {arc.side}")
        for p, lvl in arc.side.items():
            v = spice_num(vdd * lvl)
            ctl.append(f"alter @vin_{p.lower()}[pwl] = [ 0 {v} 1e-9 {v} ]")
        for o in cell.outputs:
            if o != arc.output:
                ctl.append(f"alter cload_{o.lower()} = {spice_num(l_idx[len(l_idx) // 2] * 1e-12)}")
        for i, s in enumerate(s_idx):
            for j, c in enumerate(l_idx):
                pt = point(f"a{k}p{i}_{j}", k, i, j, s, c, lib, law)
                points.append(pt)
                ctl += [f"alter cload_{arc.output.lower()} = {spice_num(c * 1e-12)}",
                        f"alter @vin_{arc.related.lower()}[pwl] = [ {_pwl(0.0, vdd, pt)} ]",
                        f"tran {spice_num(pt.tmax * 1e-9)} {spice_num(pt.tend * 1e-9)} 0 {spice_num(pt.tmax * 1e-9)}"]
                ctl += measures(pt.tag, arc.related, arc.output, pt, vdd, lib, "rise")
                if lib.get("window"):
                    continue
                if i == len(s_idx) - 1 and j >= len(l_idx) - 2 and arc.output not in maxcap:
                    which = j - (len(l_idx) - 2)
                    ctl += _keep_slower_edge(f"mc{k}_t{which}", pt.tag)
                    ctl.append(f"set mc{k}_c{which} = {spice_num(c * 1e-12)}")
        if arc.output not in maxcap and not lib.get("window"):
            ctl += maxcap_search(k, arc, cell, vdd, lib)
            maxcap[arc.output] = k

    template = DECK_TEMPLATE.read_text()
    deck = template.format(cell=cell.name, corner=cor.key, libcorner=cor.libcorner, models=tools.lib_line(cor.process),
                           netlist=cell.netlist.name, temp_c=spice_num(cor.temp_c), vdd=spice_num(vdd),
                           stimulus=stimulus, loads=loads,
                           dut_nodes=" ".join(pin_node[p] for p in cell.subckt_pins),
                           control="\n".join(ctl))
    return Plan(cell, cor, arcs, states, points, maxcap, deck)


def _keep_slower_edge(var, tag):
    """Control lines: set variable var to the larger |transition| of point tag's two
    edges. Kept in a control variable because vectors live in one plot and every
    tran starts a new plot."""
    return [f"let tmp_tr = abs({tag}_s1)",
            f"if abs({tag}_s2) > tmp_tr",
            f"  let tmp_tr = abs({tag}_s2)",
            "end",
            f"set {var} = $&tmp_tr"]


def maxcap_search(k, arc, cell, vdd, lib):
    """Control-language secant on the load: transition(load) at the largest index slew
    reaches default_max_transition. Starts from the two largest index loads (simulated
    in the table, their transitions kept in mc<k>_t0/_t1), a fixed number of steps;
    each step simulates both output edges."""
    s_idx = lib["index_input_transition_ns"]
    i = len(s_idx) - 1
    target = lib["default_max_transition_ns"] * 1e-9
    pt = point(f"a{k}mc", k, i, -1, s_idx[i], 0.0, lib)
    # window for a transition near the target: the ramp plus 6 x target to settle
    settle = 6 * lib["default_max_transition_ns"]
    pt.t1 = T0_NS + pt.ramp_ns + settle
    pt.tend = pt.t1 + pt.ramp_ns + settle
    pt.tmax = lib["default_max_transition_ns"] / 200
    n = spice_num
    c = arc.output.lower()
    v = lambda x: f"$mc{k}_{x}"     # noqa: E731
    a = [f"* max_capacitance of {arc.output}: secant from the two largest index loads",
         f"alter @vin_{arc.related.lower()}[pwl] = [ {_pwl(0.0, vdd, pt)} ]",
         f"repeat {MAXCAP_SECANT_STEPS}",
         f"  if abs({v('t1')} - {n(target)}) > {n(target * MAXCAP_CONVERGED / 10)}",
         f"    let tmp_c = {v('c1')} + ({n(target)} - {v('t1')}) * ({v('c1')} - {v('c0')}) / ({v('t1')} - {v('t0')})",
         f"    if tmp_c < {v('c1')} / 4",
         f"      let tmp_c = {v('c1')} / 4",
         "    end",
         f"    if tmp_c > {v('c1')} * 4",
         f"      let tmp_c = {v('c1')} * 4",
         "    end",
         f"    set mc{k}_c2 = $&tmp_c",
         f"    alter cload_{c} = {v('c2')}",
         f"    tran {n(pt.tmax * 1e-9)} {n(pt.tend * 1e-9)} 0 {n(pt.tmax * 1e-9)}"]
    a += ["    " + m for m in measures(pt.tag, arc.related, arc.output, pt, vdd, lib, "rise")
          if re.search(r"_(s1|s2) ", m)]
    a += [f"    set mc{k}_c0 = {v('c1')}",
          f"    set mc{k}_t0 = {v('t1')}",
          f"    set mc{k}_c1 = {v('c2')}"]
    a += ["    " + x for x in _keep_slower_edge(f"mc{k}_t1", pt.tag)]
    a += ["  end",
          "end",
          f"let mc{k}_c = {v('c1')}",
          f"let mc{k}_t = {v('t1')}",
          f"print mc{k}_c",
          f"print mc{k}_t"]
    return a


# --- running and reading ---------------------------------------------------------

_RESULT = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", re.M)


def run_ngspice(deck, folder, name="deck", includes=()):
    """Copy includes into folder, run deck there with tools.ngspice (which writes the
    .spiceinit for one thread), return ({result name: value}, log text)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for src in includes:
        shutil.copyfile(src, folder / Path(src).name)
    log = tools.ngspice(deck, folder, name)
    if "num_threads" not in (folder / ".spiceinit").read_text():
        raise RuntimeError("ngspice must run on one thread")
    gave_up = tools.op_gave_up(log)
    if gave_up:
        raise RuntimeError(f"an operating point did not converge ('{gave_up}'); see {folder / (name + '.log')}")
    values = {m.group(1): float(m.group(2)) for m in _RESULT.finditer(log)}
    return values, log


def need(values, name, log_path):
    if name not in values:
        raise RuntimeError(f"ngspice gave no {name}; see {log_path}")
    return values[name]


@dataclass
class EdgeResult:
    delay: float        # ns
    transition: float   # ns
    energy: float       # internal energy, J
    in_charge: float    # C delivered by the input source during its ramp (>0)


@dataclass
class Measured:
    """Everything one corner's session measured, in SI units except delays/slews in ns."""
    states: list        # [(state dict, power W, {output: level V})]
    tables: dict        # arc k -> {"rise"/"fall" (output edge) -> {(i, j): EdgeResult}}
    sense: dict         # arc k -> "negative_unate" / "positive_unate"
    maxcap: dict        # output -> (load F, transition s)


def read_results(plan, values, log_path, conv=None):
    conv = conv or conventions()
    lib = conv["liberty"]
    vdd = plan.corner.vdd
    cell = plan.cell
    g = lambda n: need(values, n, log_path)   # noqa: E731

    states = []
    for s, st in enumerate(plan.states):
        levels = {o: g(f"st{s}_{o.lower()}") for o in cell.outputs}
        states.append((st, g(f"st{s}_p"), levels))

    def logic(v):
        if v > (1 - SETTLED_FRACTION) * vdd:
            return 1
        if v < SETTLED_FRACTION * vdd:
            return 0
        raise RuntimeError(f"{cell.name} {plan.corner.key}: output level {v:.4g} V is not a logic level")

    # the simulated truth table must be the declared function
    for st, _, levels in states:
        for o, fn in cell.outputs.items():
            if fn and logic(levels[o]) != evaluate(fn, st):
                raise RuntimeError(f"{cell.name} {plan.corner.key}: simulated {o}={logic(levels[o])} at "
                                   f"{when_text(st, cell.inputs)}, function {fn} says otherwise")

    tables, sense = {}, {}
    for pt in plan.points:
        t = pt.tag
        l0, l1, l2 = (logic(g(f"{t}_l{n}")) for n in range(3))
        if l0 == l1 or l2 != l0:
            raise RuntimeError(f"{cell.name} {plan.corner.key} {t}: output did not switch and settle "
                               f"(levels {l0} {l1} {l2}); see {log_path}")
        # input rises first (0 -> vdd); the output's first edge tells the sense
        s = "positive_unate" if l1 == 1 else "negative_unate"
        if sense.setdefault(pt.arc, s) != s:
            raise RuntimeError(f"{cell.name}: arc {pt.arc} changes sense between points")
        arc = plan.arcs[pt.arc]
        if arc.sense and s != arc.sense:
            raise RuntimeError(f"{cell.name} {plan.corner.key} {t}: {arc.related} -> {arc.output} at "
                               f"{arc.when or 'no side input'} simulates {s}, its function says {arc.sense}")
        first_out = "rise" if l1 == 1 else "fall"
        second_out = "fall" if first_out == "rise" else "rise"
        q1, q2 = g(f"{t}_q1"), g(f"{t}_q2")
        qi1, qi2 = g(f"{t}_qi1"), g(f"{t}_qi2")
        half_cv2 = 0.5 * pt.load_pf * 1e-12 * vdd * vdd
        derate = lib["slew_derate_from_library"]
        for edge, d, sl, q, qi in ((first_out, "d1", "s1", q1, -qi1), (second_out, "d2", "s2", q2, qi2)):
            slew = abs(g(f"{t}_{sl}")) * 1e9 * derate
            steps = g(f"{t}_n{sl[1]}")
            if steps < MIN_STEPS_PER_TRANSITION:
                raise RuntimeError(f"{cell.name} {plan.corner.key} {t}: transition {slew:.4g} ns spans {steps:.0f} "
                                   f"time points, fewer than {MIN_STEPS_PER_TRANSITION}; see {log_path}")
            r = EdgeResult(g(f"{t}_{d}") * 1e9, slew, -vdd * q - half_cv2, qi)
            tables.setdefault(pt.arc, {}).setdefault(edge, {})[(pt.i, pt.j)] = r

    maxcap = {}
    for o, k in plan.maxcap.items():
        c, t = g(f"mc{k}_c"), g(f"mc{k}_t")
        target = lib["default_max_transition_ns"] * 1e-9
        if abs(t - target) > MAXCAP_CONVERGED * target:
            raise RuntimeError(f"{cell.name} {plan.corner.key}: max_capacitance search ended at "
                               f"{t * 1e9:.4g} ns, not {target * 1e9} ns; see {log_path}")
        maxcap[o] = (c, t)
    return Measured(states, tables, sense, maxcap)


# --- the Liberty text ------------------------------------------------------------

PG_TYPES = {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
            "VPB": ("nwell", None), "VNB": ("pwell", None)}
DEL_TEMPLATE = "del_1_{n1}_{n2}"
POWER_TEMPLATE = "power_outputs_1_{n1}_{n2}"


def footprint(name):
    return re.sub(r"_\d+$", "", name)


def library_header(lib_name, cor, conv):
    lib = conv["liberty"]
    u = lib["units"]
    s_idx, l_idx = lib["index_input_transition_ns"], lib["index_output_load_pf"]
    top = L.Group("library", [L.quote(lib_name)])
    A = lambda n, v: top.add(L.Attr(n, v))        # noqa: E731
    top.add(L.Complex("technology", [L.quote("cmos")]))
    A("delay_model", L.quote("table_lookup"))
    A("time_unit", L.quote(u["time"]))
    A("voltage_unit", L.quote(u["voltage"]))
    A("current_unit", L.quote(u["current"]))
    A("leakage_power_unit", L.quote(u["leakage_power"]))
    cap = re.fullmatch(r"([0-9.]+)\s*([a-zA-Z]+)", u["capacitance"])
    top.add(L.Complex("capacitive_load_unit", [L.num(float(cap.group(1)), 1), L.quote(cap.group(2))]))
    A("pulling_resistance_unit", L.quote("1kohm"))
    A("default_max_transition", L.num(lib["default_max_transition_ns"]))
    A("default_cell_leakage_power", L.num(0))
    A("default_fanout_load", L.num(1))
    A("default_inout_pin_cap", L.num(0))
    A("default_input_pin_cap", L.num(0))
    A("default_output_pin_cap", L.num(0))
    A("default_leakage_power_density", L.num(0))
    for edge in ("rise", "fall"):
        A(f"input_threshold_pct_{edge}", L.num(lib["delay_threshold_pct"]))
        A(f"output_threshold_pct_{edge}", L.num(lib["delay_threshold_pct"]))
        A(f"slew_lower_threshold_pct_{edge}", L.num(lib["slew_lower_pct"]))
        A(f"slew_upper_threshold_pct_{edge}", L.num(lib["slew_upper_pct"]))
    A("slew_derate_from_library", L.num(lib["slew_derate_from_library"]))
    A("nom_process", L.num(1))
    A("nom_temperature", L.num(cor.temp_c))
    A("nom_voltage", L.num(cor.vdd))
    oc = top.add(L.Group("operating_conditions", [L.quote(cor.libcorner)]))
    oc.add(L.Attr("process", L.num(1)))
    oc.add(L.Attr("temperature", L.num(cor.temp_c)))
    oc.add(L.Attr("voltage", L.num(cor.vdd)))
    oc.add(L.Attr("tree_type", L.quote("balanced_tree")))
    A("default_operating_conditions", L.quote(cor.libcorner))
    for pin, (kind, _) in PG_TYPES.items():
        v = cor.vdd if kind in ("primary_power", "nwell") else 0.0
        top.add(L.Complex("voltage_map", [L.quote(pin), L.num(v)]))
    n1, n2 = len(s_idx), len(l_idx)
    for name, kind, v1 in ((DEL_TEMPLATE, "lu_table_template", "input_net_transition"),
                           (POWER_TEMPLATE, "power_lut_template", "input_transition_time")):
        t = top.add(L.Group(kind, [L.quote(name.format(n1=n1, n2=n2))]))
        t.add(L.Attr("variable_1", v1))
        t.add(L.Attr("variable_2", "total_output_net_capacitance"))
        t.add(L.Complex("index_1", [L.num_list(s_idx, DIGITS)]))
        t.add(L.Complex("index_2", [L.num_list(l_idx, DIGITS)]))
    return top


def _pg_pins(c, cell):
    pins = cell.power + cell.ground
    for pin in sorted(pins):
        kind, bias = PG_TYPES[pin]
        pg = c.add(L.Group("pg_pin", [L.quote(pin)]))
        pg.add(L.Attr("pg_type", L.quote(kind)))
        pg.add(L.Attr("voltage_name", L.quote(pin)))
        if bias in pins:
            pg.add(L.Attr("related_bias_pin", L.quote(bias)))
        elif not bias:
            pg.add(L.Attr("physical_connection", L.quote("device_layer")))


def physical_liberty(cell, cor, conv=None):
    """A tap or fill cell: area, footprint and power pins; never used by synthesis.
    It has no devices (its LVS netlist is empty), so no arc, no pin and no leakage
    entry: the library's default_cell_leakage_power of 0 stands."""
    conv = conv or conventions()
    top = library_header(f"{cell.name}__{cor.libcorner}", cor, conv)
    c = top.add(L.Group("cell", [L.quote(cell.name)]))
    c.add(L.Attr("area", L.num(cell.area)))
    c.add(L.Attr("cell_footprint", L.quote(footprint(cell.name))))
    c.add(L.Attr("dont_touch", "true"))
    c.add(L.Attr("dont_use", "true"))
    _pg_pins(c, cell)
    return top


def _table(kind, template, s_idx, l_idx, grid):
    g = L.Group(kind, [L.quote(template)])
    g.add(L.Complex("index_1", [L.num_list(s_idx, DIGITS)]))
    g.add(L.Complex("index_2", [L.num_list(l_idx, DIGITS)]))
    g.add(L.Complex("values", [L.num_list(row, DIGITS) for row in grid]))
    return g


def liberty_of(plan, m, conv=None):
    conv = conv or conventions()
    lib = conv["liberty"]
    units = L.Units.of_spec(lib["units"])
    s_idx, l_idx = lib["index_input_transition_ns"], lib["index_output_load_pf"]
    cell, cor = plan.cell, plan.corner
    t_ns = 1e-9 / units.time            # ns -> Liberty time units
    top = library_header(f"{cell.name}__{cor.libcorner}", cor, conv)
    c = top.add(L.Group("cell", [L.quote(cell.name)]))
    c.add(L.Attr("area", L.num(cell.area)))
    c.add(L.Attr("cell_footprint", L.quote(footprint(cell.name))))
    leaks = [p / units.leakage_power for _, p, _ in m.states]
    c.add(L.Attr("cell_leakage_power", L.sig(sum(leaks) / len(leaks))))
    for (st, _, _), pw in zip(m.states, leaks):
        lp = c.add(L.Group("leakage_power", []))
        lp.add(L.Attr("value", L.sig(pw)))
        lp.add(L.Attr("when", L.quote(when_text(st, cell.inputs))))
    _pg_pins(c, cell)
    power_pin = next(p for p in cell.power if PG_TYPES[p][0] == "primary_power")
    ground_pin = next(p for p in cell.ground if PG_TYPES[p][0] == "primary_ground")
    (i0, i1), u, cj = pincap_points(conv) if not lib.get("reference") else ((None, None), None, None)
    for pin in cell.inputs:
        if lib.get("reference"):    # a reference run has no pin capacitance (reference_conventions)
            continue
        # measured on the pin's first arc (its first sensitising state in binary order;
        # a unate pin has only that one)
        k = next(k for k, a in enumerate(plan.arcs) if a.related == pin)
        tab = m.tables[k]
        s = m.sense[k]
        # the input's rising edge makes the output fall on a negative-unate arc
        in_rise_out = "fall" if s == "negative_unate" else "rise"
        in_fall_out = "rise" if in_rise_out == "fall" else "fall"
        charge = lambda edge: (1 - u) * tab[edge][(i0, cj)].in_charge + u * tab[edge][(i1, cj)].in_charge  # noqa: E731
        c_rise = charge(in_rise_out) / cor.vdd / units.capacitance
        c_fall = charge(in_fall_out) / cor.vdd / units.capacitance
        p = c.add(L.Group("pin", [L.quote(pin)]))
        p.add(L.Attr("direction", L.quote("input")))
        p.add(L.Attr("capacitance", L.num((c_rise + c_fall) / 2)))
        p.add(L.Attr("rise_capacitance", L.num(c_rise)))
        p.add(L.Attr("fall_capacitance", L.num(c_fall)))
        p.add(L.Attr("max_transition", L.num(lib["default_max_transition_ns"])))
        p.add(L.Attr("related_power_pin", L.quote(power_pin)))
        p.add(L.Attr("related_ground_pin", L.quote(ground_pin)))
    n1, n2 = len(s_idx), len(l_idx)
    dt, pt = DEL_TEMPLATE.format(n1=n1, n2=n2), POWER_TEMPLATE.format(n1=n1, n2=n2)
    for out in sorted(cell.outputs):
        p = c.add(L.Group("pin", [L.quote(out)]))
        p.add(L.Attr("direction", L.quote("output")))
        p.add(L.Attr("function", L.quote(f"({cell.outputs[out]})")))
        if out in m.maxcap:         # none in an operating window (operating_window)
            p.add(L.Attr("max_capacitance", L.num(m.maxcap[out][0] / units.capacitance)))
        p.add(L.Attr("related_power_pin", L.quote(power_pin)))
        p.add(L.Attr("related_ground_pin", L.quote(ground_pin)))
        for k, arc in enumerate(plan.arcs):
            if arc.output != out:
                continue
            tab = m.tables[k]
            grid = lambda edge, f: [[f(tab[edge][(i, j)]) for j in range(n2)] for i in range(n1)]  # noqa: E731
            tm = p.add(L.Group("timing", []))
            tm.add(L.Attr("related_pin", L.quote(arc.related)))
            tm.add(L.Attr("timing_sense", L.quote(m.sense[k])))
            tm.add(L.Attr("timing_type", L.quote("combinational")))
            if arc.when:
                tm.add(L.Attr("when", L.quote(arc.when)))
            tm.add(_table("cell_rise", dt, s_idx, l_idx, grid("rise", lambda r: r.delay * t_ns)))
            tm.add(_table("cell_fall", dt, s_idx, l_idx, grid("fall", lambda r: r.delay * t_ns)))
            tm.add(_table("rise_transition", dt, s_idx, l_idx, grid("rise", lambda r: r.transition * t_ns)))
            tm.add(_table("fall_transition", dt, s_idx, l_idx, grid("fall", lambda r: r.transition * t_ns)))
            ip = p.add(L.Group("internal_power", []))
            ip.add(L.Attr("related_pin", L.quote(arc.related)))
            if arc.when:
                ip.add(L.Attr("when", L.quote(arc.when)))
            ip.add(_table("rise_power", pt, s_idx, l_idx, grid("rise", lambda r: r.energy / units.energy)))
            ip.add(_table("fall_power", pt, s_idx, l_idx, grid("fall", lambda r: r.energy / units.energy)))
    return top


# --- the flow -------------------------------------------------------------------

def lib_path(cell, libcorner, folder=None):
    folder = Path(folder) if folder else paths.BUILD / "lib" / cell
    return folder / f"{cell}__{libcorner}.lib"


def committed_path(cell, libcorner):
    return paths.CELLS / cell / f"{cell}__{libcorner}.lib"


def _fingerprint(cell, cor, conv, guesses=None, law=STEP_LAW):
    h = hashlib.sha256()
    for p in (cell.netlist, cell.yaml_path, DECK_TEMPLATE, Path(__file__), Path(L.__file__),
              Path(tools.__file__), SDC, Path(__file__).with_name("seqchar.py")):
        h.update(Path(p).read_bytes())
    h.update(repr((cor, conv["liberty"], law)).encode())
    # a sequential cell's bisections start from the committed figures (seqchar.bisect):
    # the runs they make, though not their results, follow those
    h.update(repr(sorted((guesses or {}).items())).encode())
    return h.hexdigest()


def characterise_corner(cell, cor, out_dir=None, run_root=None, force=False, conv=None, law=None):
    """Characterise cell at one corner under the time steps of law (default its kind's:
    law_for); returns the .lib path (skips the run only when the output exists and every
    input is byte-identical to the last run's)."""
    conv = conv or conventions()
    out = lib_path(cell.name, cor.libcorner, out_dir)
    stamp = out.with_suffix(".inputs")
    seq, guesses, fp = _inputs(cell, cor, conv, law)
    law = law or law_for(seq)
    if not force and out.is_file() and stamp.is_file() and stamp.read_text().strip() == fp:
        return out
    folder = (Path(run_root) if run_root else paths.BUILD / "char") / cell.name / cor.key
    if seq:
        from . import seqchar
        top = seqchar.characterise(cell, cor, folder, conv, seq, guesses, law)
    else:
        plan = build_deck(cell, cor, conv, law)
        values, _ = run_ngspice(plan.deck, folder, "char", includes=[cell.netlist])
        m = read_results(plan, values, folder / "char.log", conv)
        top = liberty_of(plan, m, conv)
    # the Liberty first, its stamp after: a stop between leaves a stamp that does not
    # match, never a stamp that vouches for a part
    if stamp.is_file():
        stamp.unlink()
    tools.write_atomic(out, L.write(top))
    tools.write_atomic(stamp, fp + "\n")
    return out


def _physical_fingerprint(cell, cor, conv):
    """What a tap or fill cell's Liberty is made from: its summary, this writer, the
    corner and conventions."""
    h = hashlib.sha256()
    for p in (cell.yaml_path, Path(__file__), Path(L.__file__)):
        h.update(Path(p).read_bytes())
    h.update(repr((cor, conv["liberty"])).encode())
    return h.hexdigest()


def law_for(seq):
    """The step law of a cell's table runs: SEQUENTIAL_STEP_LAW for a latch or pulse
    generator (seq, its seqchar kind), else STEP_LAW."""
    return SEQUENTIAL_STEP_LAW if seq else STEP_LAW


def _inputs(cell, cor, conv, law=None):
    """(seqchar kind or None, the bisections' warm starts or None, the fingerprint) of a
    characterisation of cell at corner cor under law (default law_for its kind): a
    sequential cell's bisections start from its committed Liberty (seqchar.guesses_of)."""
    from . import seqchar       # a latch or pulse generator: its own measurements (seqchar)
    seq = seqchar.kind_of(cell)
    guesses = seqchar.guesses_of(committed_path(cell.name, cor.libcorner), cell, seq, conv) if seq else None
    return seq, guesses, _fingerprint(cell, cor, conv, guesses, law or law_for(seq))


def built(name, key, folder=None):
    """The Liberty `make lib` built of cell name at corner key (build/lib, or folder),
    refused (tools.StaleView, naming the target) unless its stamp says it was made from
    today's inputs: what every check compares the committed view with, never a new run."""
    from . import extract
    conv = conventions()
    cor = corner(key, conv)
    out = lib_path(name, cor.libcorner, folder)
    stamp = out.with_suffix(".inputs")
    fresh = out.is_file() and stamp.is_file()
    if fresh and tools.cell_class(name) != "core":
        fresh = stamp.read_text().strip() == _physical_fingerprint(load_cell(name), cor, conv)
    elif fresh:
        cell = load_cell(name, None, extract.extract(name).pex)
        fresh = stamp.read_text().strip() == _inputs(cell, cor, conv)[2]
    if not fresh:
        raise tools.StaleView(f"stale: {out.relative_to(paths.ROOT) if out.is_relative_to(paths.ROOT) else out} "
                              "is missing or not made from today's inputs; run `make lib`")
    return out


def characterise(names=None, corners=None, jobs=None, force=False, netlist=None, cell_yaml=None,
                 out_dir=None, run_root=None, window=False):
    """Liberty for each cell and corner; returns {(cell, corner): path}. Extraction is
    brought up to date first (plankstack.extract) unless a netlist is given. Tap and
    fill cells get their physical-only Liberty without a simulation. The (cell, corner)
    sessions run jobs at a time (default tools.jobs(): make's JOBS, else every core),
    one ngspice thread each. window: only the operating window's points
    (operating_window), for a cell that stands beside ours in a datasheet."""
    kit.check()
    conv = operating_window() if window else conventions()
    keys = corners or conv["liberty_corners"]
    written = {}
    # the library's tap and fill cells among names (default: every cell), by their source
    library = set(tools.cells()) if netlist is None else set()
    if names is None:
        names = tools.cells()
    for name in [n for n in names if n in library and tools.cell_class(n) != "core"]:
        cell = load_cell(name)
        for key in keys:
            cor = corner(key, conv)
            out = lib_path(name, cor.libcorner, out_dir)
            tools.write_atomic(out, L.write(physical_liberty(cell, cor, conv)))
            tools.write_atomic(out.with_suffix(".inputs"), _physical_fingerprint(cell, cor, conv) + "\n")
            written[(name, key)] = out
    names = [n for n in names if not (n in library and tools.cell_class(n) != "core")]
    tasks = []
    for name in names:
        if netlist:
            nl = Path(netlist)
        else:
            from . import extract
            nl = extract.extract(name).pex
        cell = load_cell(name, cell_yaml, nl)
        if cell.cls != "core":
            raise ValueError(f"{name} is {cell.cls}, not a core cell: nothing to characterise")
        for key in keys:
            tasks.append((cell, corner(key, conv)))
    progress = tools.Progress("lib", len(tasks))

    def one(c, k):
        with progress.step(f"{c.name} {k.key}"):
            return characterise_corner(c, k, out_dir, run_root, force, conv)

    with ThreadPoolExecutor(max_workers=max(1, jobs or tools.jobs())) as pool:
        futs = {(c.name, k.key): pool.submit(one, c, k) for c, k in tasks}
        written.update({key: f.result() for key, f in futs.items()})
    return written


# --- committed against regenerated ----------------------------------------------

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")     # setup, hold, min_pulse_width (times)
ENERGY_TABLES = ("rise_power", "fall_power")
CAPACITANCE_ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance")
LEAKAGE_ATTRS = ("cell_leakage_power",)


def _figure_kind(group_kind, name):
    """Kind of a measured figure (tolerance.KINDS), or None for a stated value (units,
    index, area, names...), which must be equal as text."""
    if name in CAPACITANCE_ATTRS:
        return "capacitance"
    if name in LEAKAGE_ATTRS or (group_kind == "leakage_power" and name == "value"):
        return "leakage"
    return None


def _key(g):
    """How a group is matched between two files: kind, name and its selecting attributes."""
    return (g.kind, tuple(g.args), g.attr("related_pin", ""), g.attr("when", ""), g.attr("timing_type", ""))


def liberty_differences(committed, regenerated, where=""):
    """Every difference between a committed and a regenerated Liberty (parsed), as text:
    measured figures beyond tolerance.committed_vs_regenerated (1 % or 0.5 ps), and any
    other difference in structure or stated value."""
    from . import tolerance as T
    out = []
    here = f"{where}/{committed.kind}({','.join(L.unquote(a) for a in committed.args)})"
    # a group told apart by its selecting attributes (an arc: related_pin, when) names them
    sel = [f"{n} {committed.attr(n)}" for n in ("related_pin", "when", "timing_type")
           if committed.attr(n, None) is not None]
    if sel:
        here += "[" + ", ".join(sel) + "]"
    attrs_c = [it for it in committed.items if isinstance(it, L.Attr)]
    attrs_r = {it.name: it for it in regenerated.items if isinstance(it, L.Attr)}
    for a in attrs_c:
        r = attrs_r.pop(a.name, None)
        if r is None:
            out.append(f"{here}: {a.name} is not in the regenerated file")
            continue
        kind = _figure_kind(committed.kind, a.name)
        if kind:
            miss = T.committed_vs_regenerated(f"{here}: {a.name}", float(a.value), float(r.value), kind)
            if miss:
                out.append(str(miss))
        elif a.value != r.value:
            out.append(f"{here}: {a.name} is {a.value}, regenerated {r.value}")
    out += [f"{here}: {n} is missing from the committed file" for n in attrs_r]
    if committed.kind in TIME_TABLES + CONSTRAINT_TABLES + ENERGY_TABLES:
        kind = "energy" if committed.kind in ENERGY_TABLES else "time"
        tc, tr = L.Table.of(committed), L.Table.of(regenerated)
        index = lambda x: None if x is None else list(x)    # noqa: E731
        if index(tc.index_1) != index(tr.index_1) or index(tc.index_2) != index(tr.index_2):
            out.append(f"{here}: index differs from the regenerated one")
        elif tc.values.shape != tr.values.shape:
            out.append(f"{here}: table shape differs")
        else:
            for (i, j), v in np.ndenumerate(tc.values):
                miss = T.committed_vs_regenerated(f"{here}[{i}][{j}]", float(v), float(tr.values[i, j]), kind)
                if miss:
                    out.append(str(miss))
    else:
        cx_c = [it for it in committed.items if isinstance(it, L.Complex)]
        cx_r = [it for it in regenerated.items if isinstance(it, L.Complex)]
        if [(c.name, c.args) for c in cx_c] != [(c.name, c.args) for c in cx_r]:
            out.append(f"{here}: complex attributes differ")
    groups_r = {}
    for g in regenerated.groups():
        groups_r.setdefault(_key(g), []).append(g)
    for g in committed.groups():
        match = groups_r.get(_key(g))
        if not match:
            out.append(f"{here}: {g.kind} {_key(g)[1:]} is not in the regenerated file")
            continue
        out += liberty_differences(g, match.pop(0), here)
    out += [f"{here}: {g.kind} {k[1:]} is missing from the committed file"
            for k, gs in groups_r.items() for g in gs]
    return out


def check_committed(cell, key, committed=None, regenerated=None):
    """Differences of the committed Liberty of cell at corner key from the regenerated
    one (build/lib); a missing committed file is a difference."""
    libcorner = corner(key).libcorner
    committed = Path(committed) if committed else committed_path(cell, libcorner)
    regenerated = Path(regenerated) if regenerated else lib_path(cell, libcorner)
    if not committed.is_file():
        return [f"{committed.name}: committed Liberty missing (make lib-update writes it)"]
    if not regenerated.is_file():
        return [f"{regenerated}: regenerated Liberty missing (make lib writes it)"]
    return liberty_differences(L.read(committed), L.read(regenerated))


# --- the step law against its fine-step reference ------------------------------

# The accuracy STEP_LAW is held to against REFERENCE_LAW, point by point: a time within
# 0.1 % or 0.1 ps, whichever is larger; any other figure (an energy) within 0.1 %.
STEP_LAW_TOLERANCE = {"relative": 0.001, "absolute_ps": 0.1}
REFERENCE_TABLES = TIME_TABLES + ENERGY_TABLES


def reference_path(cell, libcorner):
    return paths.BUILD / "steps" / cell / f"{cell}__{libcorner}.lib"


def reference_load(production):
    """The largest index load at or below every output's max_capacitance in a production
    Liberty (parsed): a pulse generator's tables above it are extrapolated from the loads
    below, where its pulse collapses (plankstack.seqchar), so its reference runs there."""
    l_idx = conventions()["liberty"]["index_output_load_pf"]
    caps = [float(p.attr("max_capacitance")) for c in production.groups("cell") for p in c.groups("pin")
            if p.attr("max_capacitance", None) is not None]
    if not caps:
        raise ValueError("the production Liberty has no max_capacitance")
    fits = [c for c in l_idx if c <= min(caps) * L.Units.of_spec(conventions()["liberty"]["units"]).capacitance / 1e-12]
    if not fits:
        raise ValueError(f"no index load at or below max_capacitance {min(caps)}")
    return fits[-1]


def characterise_reference(name, key, production=None):
    """The Liberty of cell name at corner key on the cut index of reference_conventions
    under REFERENCE_LAW (cached like every characterisation, in build/steps/<cell>);
    its path. production: the production Liberty (parsed), which sets a pulse
    generator's largest load (reference_load)."""
    from . import seqchar
    cell = load_cell(name, None, netlist_path(name))
    seq = seqchar.kind_of(cell)
    largest = reference_load(production) if seq and seq.kind == "pulser" else None
    conv = reference_conventions(largest_load=largest)
    folder = paths.BUILD / "steps" / name
    return characterise_corner(cell, corner(key, conv), out_dir=folder, run_root=folder / "run", conv=conv,
                               law=REFERENCE_LAW)


def step_law_differences(reference, production):
    """(misses, counts): every delay, transition and energy table figure of a reference
    Liberty (parsed; a cut index, nan where the reference runs none) against the figure
    of the production Liberty at the same index point of the group with the same
    selecting attributes (_key), beyond STEP_LAW_TOLERANCE, as text; counts: how many
    figures of each kind (time, energy) were compared. A reference group or index point
    the production lacks is a miss."""
    from . import tolerance as T
    misses, counts = [], {"time": 0, "energy": 0}

    def walk(ref, prod, here):
        for g in ref.groups():
            if g.kind not in ("cell", "pin", "timing", "internal_power") + REFERENCE_TABLES:
                continue        # templates (their index is the cut one), leakage, pg pins
            where = f"{here}/{g.kind}({','.join(L.unquote(a) for a in g.args)})"
            sel = [f"{n} {g.attr(n)}" for n in ("related_pin", "when", "timing_type") if g.attr(n, None) is not None]
            if sel:
                where += "[" + ", ".join(sel) + "]"
            # a table by its kind (its template is named after the index), any other
            # group by its name and selecting attributes
            same = (lambda h: h.kind == g.kind) if g.kind in REFERENCE_TABLES else (lambda h: _key(h) == _key(g))
            match = [h for h in prod.groups() if same(h)]
            if len(match) != 1:
                misses.append(f"{where}: {len(match)} such groups in the production Liberty")
                continue
            if g.kind not in REFERENCE_TABLES:
                walk(g, match[0], where)
                continue
            kind = "energy" if g.kind in ENERGY_TABLES else "time"
            tr, tp = L.Table.of(g), L.Table.of(match[0])
            for (i, j), x in np.ndenumerate(tr.values):
                if np.isnan(x):
                    continue
                try:
                    ip = list(tp.index_1).index(tr.index_1[i])
                    jp = 0 if tr.index_2 is None else list(tp.index_2).index(tr.index_2[j])
                except ValueError:
                    misses.append(f"{where}[{i}][{j}]: index point not in the production table")
                    continue
                y = float(tp.values[ip, jp])
                miss = T.compare(f"{where} at {tr.index_1[i]:g} ns" +
                                 ("" if tr.index_2 is None else f", {tr.index_2[j]:g} pF"),
                                 y, float(x), kind, STEP_LAW_TOLERANCE)
                counts[kind] += 1
                if miss or np.isnan(y):
                    misses.append(str(miss) if miss else f"{where}[{ip}][{jp}]: production figure is nan")
    walk(reference, production, "")
    return misses, counts


def update_committed(results, conv=None):
    conv = conv or conventions()
    written = []
    for (name, key), path in sorted(results.items()):
        dst = committed_path(name, corner(key, conv).libcorner)
        shutil.copyfile(path, dst)
        written.append(dst)
    return written


def main(argv=None):
    kit.check()
    ap = argparse.ArgumentParser(description="Liberty characterisation, one ngspice session per corner")
    ap.add_argument("cells", nargs="*", help="default: every core cell")
    ap.add_argument("--corners", nargs="*", help="default: liberty_corners of corners.yaml")
    ap.add_argument("--jobs", type=int, default=None,
                    help="ngspice sessions at once, each one thread (default: make's JOBS, else nproc)")
    ap.add_argument("--force", action="store_true", help="re-run even if the inputs are unchanged")
    ap.add_argument("--update-committed", action="store_true",
                    help="copy the regenerated Liberty over cells/<cell>/<cell>__<libcorner>.lib")
    ap.add_argument("--netlist", help="stand-in netlist (development; one cell)")
    ap.add_argument("--cell-yaml", help="stand-in cell summary (development; one cell)")
    ap.add_argument("--out-dir", help="where to write the .lib (default build/lib/<cell>)")
    args = ap.parse_args(argv)
    if (args.netlist or args.cell_yaml) and len(args.cells) != 1:
        ap.error("--netlist/--cell-yaml need exactly one cell")
    if args.update_committed and (args.netlist or args.cell_yaml or args.out_dir):
        ap.error("--update-committed writes only from the real extraction into build/lib")
    res = characterise(args.cells or None, args.corners, args.jobs, args.force, args.netlist, args.cell_yaml,
                       args.out_dir, Path(args.out_dir) / "run" if args.out_dir else None)
    for (name, key), path in sorted(res.items()):
        print(f"lib {name} {key}: {path}")
    if args.update_committed:
        for dst in update_committed(res):
            print(f"committed {dst.relative_to(paths.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
