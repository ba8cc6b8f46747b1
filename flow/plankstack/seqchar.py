"""Liberty characterisation of the sequential cells: a pulsed latch and a pulse generator.

plankstack.characterise calls this for a core cell whose summary (plgen's
build/cells/<cell>/<cell>.cell.yaml) marks an output `latch: {data: D, enable: P}` (a
positive-level latch, e.g. pl_plat_2) or `pulse: CLK` (a pulse generator, e.g.
pl_pgen_1). Everything else of the flow is characterise's: the extracted R+C netlist
(build/ext/<cell>/<cell>.pex.spice), one ngspice session per cell and corner
(`set num_threads=1`), the deck template, the spec's index, units and thresholds
(corners.yaml liberty:), the library header, and the leakage convention of
plankstack.tools (VDD x the current returned through the ground pins, gmin 1e-21 S).

Time per corner (one ngspice session, one thread): pl_plat_2 50 to 52 s and pl_pgen_1
25 to 26 s (characterise.characterise_corner, forced, under SEQUENTIAL_STEP_LAW, six
sessions side by side on six cores of an 8-core machine); the table runs take the step
law's error-controlled steps, and each setup, hold and min_pulse_width bisection starts
at its committed figure (bisect), 4 runs where it ends on the committed cell instead of
12 to 15. Before those two changes the same sessions took 175 to 242 s (1.5 M time
points, 1326 of the 1496 transients in the bisections) and 63 to 191 s.

Stimuli are linear ramps whose 20-80 % time is the index value; delays are 50 % to
50 %, transitions the output's 20-80 % time, as for the combinational cells. Times of
the control script's bisections are in ns.

A latch (pins D data, P enable, Q output), as the kit describes one
(sky130_fd_sc_hd__dlxtp_1): a `latch ("IQ","IQN")` group (enable P, data_in D), Q's
function IQ, pin P `clock : true`.
- Q related D (timing_type combinational, positive_unate): NLDM tables with P held at
  1 (transparent); D rises, then falls. Q's max_capacitance from this arc, by
  characterise's secant (the slower edge's transition reaches default_max_transition
  at the largest index slew).
- Q related P (timing_type rising_edge, non_unate): P rises with D already changed
  while P was low; Q rises (D = 1), then in the same run falls (D = 0).
- D setup_falling and hold_falling against P's falling edge: tables
  index_1 = D's transition, index_2 = P's transition (template vio_5_5);
  rise_constraint for D rising, fall_constraint for D falling; Q loaded with
  index_2[CONSTRAINT_LOAD] of the delay index (0.008 pF). Each point is a bisection
  (bisect) of a bracket whose ends are checked (the passing end passes, the failing
  end fails), the result the passing end; it halves the bracket
  ceil(log2(width / RESOLUTION_PS)) times (a count, fixed by the bracket before the
  first halving: 10 to 13 here), so every result is within RESOLUTION_PS = 1 ps above
  the boundary (checked after the run: each bracket ends at most 1 ps wide).
  Each run is a window of its own (constraint_body): from the operating point with
  P = 1 and D at the old value (Q = old), the earlier of the D and P edges begins at
  T0 and the run ends a tail after the later of the edges' ends (and, for setup, Q's
  deadline): HOLD_TAIL = 2 ns for hold, SETUP_TAIL = 1 ns for setup; time steps of at
  most CONSTRAINT_TMAX_PS = 5 ps (ngspice's breakpoint rule steps a ramp in at least
  ten). All measured at ss, where the latch resolves slowest: a hold_falling result
  moved 0.8 ps between a 2 and a 3 ns tail and not at all between 3 and 5 ns (a 1 ns
  tail moved it 6 ps: Q droops past SETTLED_PCT late); every one of the 50 setup
  results is the same with a 1, 2 or 3 ns tail. Against a reference of 1 ps steps
  (and ramp / 20 of the fastest ramp) with 4 ns tails, the committed ss tables are
  within 1.8 ps at all 100 setup / hold points (mean 0.25 ps below), the earlier 2 ps
  characterisation was within 1.5 ps; with 20 ps steps it was 20 ps off.
  setup: D's 50 % crossing s before P's falling 50 % crossing; passes when Q crosses
  50 % no later than PUSHOUT x the D-to-Q delay (D well ahead, the same slew and load:
  the D-to-Q table) after D's 50 % crossing, and Q ends within SETTLED_PCT of the new
  value (the stored node kept it). Bracket: fails where D's edge begins SETUP_MARGIN
  (0.1 ns) after P's ends; passes where D's edge ends PUSHOUT x the D-to-Q delay +
  SETUP_MARGIN before P's begins.
  hold: D's new value arrives h after P's falling 50 % crossing; passes when Q never
  leaves the held value by more than SETTLED_PCT of VDD, to the run's end. Bracket:
  the setup bracket's ends mirrored (passes where D's edge begins SETUP_MARGIN after
  P's ends).
- P min_pulse_width (rise_constraint of a timing group of P itself, related_pin P,
  template mpw_5 over P's transition): the narrowest P pulse (50 % to 50 %) that
  writes a new D into the latch so that Q ends (HOLD_TAIL after the pulse)
  within SETTLED_PCT of it, the larger of writing 1 and writing 0; a bisection like
  the above between P's ramp and P's ramp + MPW_SPAN. Its floor is the narrowest
  full-swing pulse of that ramp (20-80 % ramps each side, no flat top).
- Internal power: pin D (D toggling while P = 0, Q unchanged) and pin P (P toggling
  with D = Q), each rise_power / fall_power over input transition (power_inputs_1_5);
  Q's arcs: the supply energy of the edge minus C V^2 / 2 of the load, minus the
  related pin's own energy for that edge at that slew (kit_liberty.md: where an input
  pin has its own internal_power, it is taken out of the output arc).
- Leakage per state, `when` over D, P and Q: P = 1 (Q = D, an operating point) and
  P = 0 with Q held at 0 and at 1 for both D. A held state is bistable, so an `op`
  would pick either side; it is reached by a transient (P = 1 with D = Q, P falls, D
  takes its value) held for LEAK_HOLD_NS under the same gmin and the gear method, so
  that its last point is the operating point on that side; its current must agree
  within LEAK_STEADY with the point LEAK_STEADY_POINTS before it, and Q must be at
  the held level. cell_leakage_power is the plain mean.
- Capacitances as characterise (pincap_points): the ramp-window charge of D and P in
  the D-to-Q and P-to-Q runs at load index_2[2], interpolated at the SDC's input
  transition between the index slews around it, over VDD; CLK's likewise from its
  rise (CLK-rise runs) and its fall (CLK-fall runs).

A pulse generator (pins CLK clock, P output pulse), as the kit describes a clock
cell: pin CLK `clock : true`; pin P has no function, `pulse_clock :
"rise_triggered_high_pulse"` (measured: P is low before CLK rises, makes one full
pulse after it and stays low when CLK falls; OpenSTA then takes a latch's opening
and closing edges both from that CLK edge, without which it finds no setup check of a
latch on P), and two timing groups related to CLK: `timing_sense : positive_unate; timing_type : combinational_rise` (CLK rise
to P rise: cell_rise, rise_transition) and `timing_sense : negative_unate;
timing_type : combinational_fall` (CLK rise to P fall, after the pulse: cell_fall,
fall_transition), so that OpenSTA derives both pulse edges from the CLK rising edge.
The pulse width is cell_fall - cell_rise.
- At a load where the pulse no longer reaches within SETTLED_PCT of VDD (its output
  stage cannot charge the load within the pulse), the P edges have no 20-80 %
  transition; those points (only above max_capacitance) are extrapolated linearly in
  load from the two loads below, for every table at that slew. max_capacitance is the
  largest load at which the pulse still reaches within SETTLED_PCT of VDD at every
  index slew, found by bisection on the load (MAXCAP_STEPS halvings between the
  largest full-swing index load and the next).
- CLK min_pulse_width (rise_constraint: high, fall_constraint: low, over CLK's
  transition): high, the shortest CLK high time after which P's pulse (its integral
  of v(P)) is still at least MPW_AREA of the pulse with CLK held high; low, the
  shortest CLK low time after which the next pulse is at least MPW_AREA of it. Runs,
  time steps and resolution as the latch's constraints; each run ends PULSE_WAIT
  after CLK's last edge.
- The CLK-rise runs (the delay tables) end PULSE_WAIT (2 ns) + SETTLE after CLK's
  ramp, P checked low there within SETTLED_FRACTION; CLK's fall is a run of its own,
  from the operating point with CLK = 1 (the pulse done, the chain settled: the cell
  is combinational, its operating point unique), RESET_WAIT (2 ns) long, where P must
  stay low.
- Internal power: P related CLK, rise_power the supply energy from CLK's rise to P's
  falling 50 % crossing, fall_power from there until the end of the CLK-rise run,
  each minus C V^2 / 2; pin CLK fall_power, the energy of CLK falling (P stays low).
- Leakage per state: CLK = 0 and CLK = 1, operating points.
"""
import itertools
import math
import re
from pathlib import Path
from dataclasses import dataclass, field

import numpy as np

from . import characterise as C
from . import liberty as L
from . import tools

MAXCAP_STEPS = 8            # halvings of the pulse generator's max_capacitance search
PUSHOUT = 1.10              # setup: D-to-Q delay allowed 10 % above the delay with D well ahead
SETTLED_PCT = 10.0          # a stored / reached level: within 10 % of VDD
MPW_AREA = 0.90             # pulse generator: a pulse keeps 90 % of its integral
CONSTRAINT_LOAD = 2         # index_2 of the delay index loading Q / P in constraint runs
PINPOWER_LOAD = 2           # and in the input-pin energy runs
LEAK_HOLD_NS = 1000.0       # held latch states: transient length before the operating point
LEAK_STEADY = 1e-4          # relative: the held state's current is steady
LEAK_STEADY_POINTS = 10
FULL_SWING = 1.0 - C.SETTLED_FRACTION   # the pulse reaches 98 % of VDD
T0 = 0.05                   # ns, first edge
GAP = 0.2                   # ns between one input's edge ending and the next one's start
SETTLE = 0.5                # ns, plus SETTLE_PER_PF x load, after an output edge
SETTLE_PER_PF = 40.0
LATCH_SETTLE = 1.0          # ns, the latch's (its D-to-Q fall is 0.52 ns at ss into 0.5 fF; Q's
                            # levels before each edge are checked within SETTLED_FRACTION)
PULSE_WAIT = 2.0            # ns after CLK rises before it falls (the pulse is done: checked)
RESET_WAIT = 2.0            # ns after CLK falls (the delay chain is reset)
CONSTRAINT_TMAX_PS = 5.0    # largest time step of constraint runs (constraint_tmax)
RESOLUTION_PS = 1.0         # every bisection ends with its bracket at most this wide
CONSTRAINT_RAMP_STEPS = 20  # constraint runs with the ramp rule: steps of at most ramp / this
SETUP_MARGIN = 0.1          # ns: the setup / hold brackets' ends (constraint_body)
SETUP_TAIL = 1.0            # ns a setup run goes on after its last edge or deadline
HOLD_TAIL = 2.0             # ns a hold or min_pulse_width run goes on after its last edge
MPW_SPAN = 0.5              # ns: the latch's min_pulse_width bracket, P's ramp + this

NAN = float("nan")              # a figure a reference run leaves out (characterise.reference_conventions)
VIO = "vio_{n}_{n}"
MPW = "mpw_{n}"
PIN_POWER = "power_inputs_1_{n}"


# --- what the cell is ----------------------------------------------------------------

@dataclass
class Seq:
    kind: str                   # "latch" | "pulser"
    data: str = None            # latch
    enable: str = None          # latch: the enable; pulser: the clock
    output: str = None
    pins: dict = field(default_factory=dict)


def kind_of(cell):
    """Seq for a cell whose summary marks a latch or pulse output, else None."""
    path = cell.yaml_path if getattr(cell, "yaml_path", None) else tools.cell_summary_path(cell.name)
    y = tools.cell_summary(cell.name, path=path)
    pins = {p["name"]: p for p in y.get("pins", [])}
    for p in pins.values():
        if p.get("direction") != "output":
            continue
        if p.get("latch"):
            return Seq("latch", p["latch"]["data"], p["latch"]["enable"], p["name"], pins)
        if p.get("pulse"):
            return Seq("pulser", None, p["pulse"], p["name"], pins)
    return None


def node(pin):
    return C.node(pin)


def n(x):
    return C.spice_num(x)


def ramp(slew, lib):
    return C.ramp_ns(slew, lib)


# --- control-script pieces ---------------------------------------------------------------

def pwl(points):
    """alter list of (time ns or control expression text, level V)."""
    out = []
    for t, v in points:
        out.append(n(t * 1e-9) if isinstance(t, (int, float)) else t)
        out.append(n(v))
    return " ".join(out)


def set_input(pin, points):
    return f"alter @vin_{pin.lower()}[pwl] = [ {pwl(points)} ]"


def hold(pin, v):
    return set_input(pin, [(0, v), (1, v)])


def tran(tmax_ns, tend_ns):
    return f"tran {n(tmax_ns * 1e-9)} {n(tend_ns * 1e-9)} 0 {n(tmax_ns * 1e-9)}"


def bisect(tag, lo, hi, body, guess=None):
    """Bisection of `bis_x` (ns) between lo (fails) and hi (passes), each a number or a
    control expression (may use $variables): the bracket's ends first (printed tag_oklo,
    tag_okhi), then as many halvings as take the bracket to RESOLUTION_PS or less,
    ceil(log2(width / RESOLUTION_PS)) (a count, computed once from the bracket; at
    least one); prints tag_hi (the passing end), tag_lo and tag_n (the count). body:
    control lines that use the vector bis_x and set the vector ok (1 = passes).

    guess (ns, or None): where a bisection of this bracket ended before (the committed
    Liberty's figure). The halvings can only end on a cell of the bracket's grid, its
    width over 2^count; with a guess, the cell whose upper end is nearest the guess is
    run first (its upper end and its lower end) and, when the boundary is not in it, the
    next cell toward the boundary. A cell whose upper end passes and lower end fails is
    the one the halvings end on (the verdict is monotone in bis_x: what the bracket
    checks assume), so the result is the halvings' own; a cell at the bracket's failing
    end that passes is the floor they end on. Where neither cell holds it (a stale
    guess), the halvings run as without a guess. tag_w tells which: 1 the guessed cell,
    2 its neighbour, 0 the halvings."""
    lo, hi = (v if isinstance(v, str) else n(v) for v in (lo, hi))
    lines = [f"* bisection {tag}"] + _control_vars([("bis_lo", lo), ("bis_hi", hi)])
    for end, v in (("hi", "$bis_hi"), ("lo", "$bis_lo")):
        lines += [f"let bis_x = {v}"] + body + [f"echo {tag}_ok{end} = $&ok", "destroy all"]
    lines += [f"let bis_n = ceil(log(($bis_hi - $bis_lo) / {n(RESOLUTION_PS / 1000)}) / log(2))",
              "if bis_n < 1", "  let bis_n = 1", "end", f"echo {tag}_n = $&bis_n"]
    lines += _control_vars([("bis_count", "bis_n")]) + ['set bis_w = "0"']
    if guess is not None:
        def run(k, var):
            """body at grid point k (a control expression), its verdict kept in $var"""
            return ([f"let bis_x = $bis_lo + ({k}) * $bis_s"] + ["  " + b for b in body]
                    + [f'set {var} = "$&ok"', "destroy all"])

        def take(k_hi):
            """the cell (k_hi - 1, k_hi) as the result"""
            return ["  " + x for x in _control_vars([("bis_wlo", f"$bis_lo + ({k_hi} - 1) * $bis_s"),
                                                      ("bis_whi", f"$bis_lo + ({k_hi}) * $bis_s")])]
        lines += _control_vars([("bis_s", "($bis_hi - $bis_lo) / 2^$bis_count"),
                                ("bis_k", f"floor(({n(guess)} - $bis_lo) / $bis_s + 0.5)")])
        lines += ["if ($bis_k >= 1) and ($bis_k <= 2^$bis_count)"]
        lines += ["  " + x for x in run("$bis_k", "bis_up") + run("$bis_k - 1", "bis_dn")]
        lines += ["  if ($bis_up > 0.5) and ($bis_dn < 0.5)", *take("$bis_k"), '    set bis_w = "1"',
                  "  end",
                  "  if ($bis_up > 0.5) and ($bis_dn > 0.5) and ($bis_k eq 1)", *take("1"), '    set bis_w = "1"',
                  "  end",
                  "  if ($bis_up < 0.5) and ($bis_k < 2^$bis_count)"]
        lines += ["    " + x for x in run("$bis_k + 1", "bis_nb")]
        lines += ["    if $bis_nb > 0.5", *["  " + x for x in take("$bis_k + 1")], '      set bis_w = "2"', "    end",
                  "  end",
                  "  if ($bis_dn > 0.5) and ($bis_k >= 2)"]
        lines += ["    " + x for x in run("$bis_k - 2", "bis_nb")]
        lines += ["    if $bis_nb < 0.5", *["  " + x for x in take("$bis_k - 1")], '      set bis_w = "2"', "    end",
                  "  end",
                  "end",
                  "if $bis_w > 0.5", '  set bis_lo = "$bis_wlo"', '  set bis_hi = "$bis_whi"', "end"]
    lines += [f"echo {tag}_w = $bis_w", "if $bis_w < 0.5", "  repeat $bis_count",
              "    let bis_x = ($bis_lo + $bis_hi) / 2"]
    lines += ["    " + b for b in body]
    lines += ["    if ok > 0.5", '      set bis_hi = "$&bis_x"', "    else", '      set bis_lo = "$&bis_x"', "    end",
              "    destroy all", "  end", "end", f"echo {tag}_hi = $bis_hi", f"echo {tag}_lo = $bis_lo"]
    return lines


def vmax(*xs):
    """Control expression: the largest of the expressions xs."""
    out = xs[0]
    for x in xs[1:]:
        out = f"(({out}) + ({x}) + abs(({out}) - ({x}))) / 2"
    return out


def _control_vars(pairs):
    """Control lines: each (name, expression) evaluated and kept as a variable $name (a
    variable outlives `destroy all`, a vector does not)."""
    out = []
    for name, expr in pairs:
        out += [f"let bx = {expr}", f'set {name} = "$&bx"']
    return out


def t_expr(var, expr):
    """Control line: vector var (seconds) = expr (ns, may use bis_x)."""
    return f"let {var} = ({expr}) * 1e-9"


# --- the deck --------------------------------------------------------------------------

@dataclass
class Plan:
    cell: C.Cell
    corner: C.Corner
    seq: Seq
    deck: str
    states: list = field(default_factory=list)      # [(tag, {pin: level} of its when, output level, how)]
    brackets: dict = field(default_factory=dict)    # tag -> (lo, hi)
    windows: dict = field(default_factory=dict)     # point tag -> (ramp ns, load pF, tmax ns)


def _deck(cell, cor, ctl):
    pin_node = {}
    for p in cell.subckt_pins:
        if p in cell.power:
            pin_node[p] = "vdd"
        elif p in cell.ground:
            pin_node[p] = "gret"
        elif p in cell.inputs or p in cell.outputs:
            pin_node[p] = node(p)
        else:
            raise ValueError(f"{cell.name}: subckt pin {p} is not in the cell summary")
    stimulus = "\n".join(["Vgnd gret 0 0"] + [f"Vin_{p.lower()} {node(p)} 0 pwl(0 0 1e-9 0)" for p in cell.inputs])
    conv = C.conventions()
    l_idx = conv["liberty"]["index_output_load_pf"]
    loads = "\n".join(f"Cload_{o.lower()} {node(o)} 0 {n(l_idx[0] * 1e-12)}" for o in cell.outputs)
    return C.DECK_TEMPLATE.read_text().format(
        cell=cell.name, corner=cor.key, libcorner=cor.libcorner, models=tools.lib_line(cor.process),
        netlist=cell.netlist.name, temp_c=n(cor.temp_c), vdd=n(cor.vdd), stimulus=stimulus, loads=loads,
        dut_nodes=" ".join(pin_node[p] for p in cell.subckt_pins), control="\n".join(ctl))


def full_load(k):
    """The full index's load index_2[k] (pF): CONSTRAINT_LOAD and PINPOWER_LOAD name a
    load of the spec's index, also when a deck is built on a cut index
    (characterise.reference_conventions)."""
    return C.conventions()["liberty"]["index_output_load_pf"][k]


def load_position(l_idx, k):
    """Where full_load(k) stands in l_idx, the index a deck is built on."""
    if full_load(k) not in l_idx:
        raise ValueError(f"load {full_load(k)} pF (index_2[{k}]) is not in the index {l_idx}")
    return l_idx.index(full_load(k))


def _op_state(tag, state, vdd, out):
    ctl = [hold(p, vdd * v) for p, v in state.items()]
    return ctl + ["op", f"let {tag}_p = {n(vdd)} * i(vgnd)", f"print {tag}_p",
                  f"let {tag}_q = v({node(out)})", f"print {tag}_q", "destroy all"]


def constraint_tmax(ramp_ns, ramp_rule=False, law=C.STEP_LAW):
    """Largest time step (ns) of a constraint run: CONSTRAINT_TMAX_PS (ngspice's own
    breakpoint rule steps each input ramp in at least ten: its first step after a
    breakpoint is at most a tenth of the time to the next); with ramp_rule, no more than
    ramp / CONSTRAINT_RAMP_STEPS either."""
    if ramp_rule:
        return min(ramp_ns / CONSTRAINT_RAMP_STEPS, CONSTRAINT_TMAX_PS / 1000) * law.constraint_scale
    return CONSTRAINT_TMAX_PS / 1000 * law.constraint_scale


def constraint_body(kind, new, rd, rp, ref, tmax, vdd, D, P, Q):
    """A setup (kind "su") or hold ("ho") run of D changing to `new` against P falling,
    as a bisection body in bis_x (ns): (failing end, passing end, control lines). rd, rp:
    the D and P ramps (ns); ref: the control expression of the D-to-Q delay with D well
    ahead at D's slew and this load (ns). The window starts with the earlier of the two
    edges at T0 (P high before: Q = old at the operating point) and ends
    SETUP_TAIL (setup) or HOLD_TAIL (hold) after the later of the edges' ends and, for
    setup, Q's deadline.

    setup: bis_x = t(P 50 % fall) - t(D 50 %); passes when Q has crossed 50 % by
      PUSHOUT x ref after D's 50 % crossing and ends within SETTLED_PCT of VDD of the new
      value. Bracket: fails where D's edge begins SETUP_MARGIN after P's ends, passes
      where D's edge ends PUSHOUT x ref + SETUP_MARGIN before P's begins.
    hold: bis_x = t(D 50 %) - t(P 50 % fall); passes when Q never leaves the old value
      by more than SETTLED_PCT of VDD. Bracket: passes where D's edge begins
      SETUP_MARGIN after P's ends, fails where D's edge ends PUSHOUT x ref +
      SETUP_MARGIN before P's begins."""
    old = 1 - new
    half = (rd + rp) / 2
    q = f"v({node(Q)})"
    far = f"{n(half + SETUP_MARGIN)} + {PUSHOUT} * {ref}"
    tran_line = f"tran {n(tmax * 1e-9)} $&t_e 0 {n(tmax * 1e-9)}"
    d_pwl = set_input(D, [(0, vdd * old), ("$&t_da", vdd * old), ("$&t_db", vdd * new)])
    p_pwl = set_input(P, [(0, vdd), ("$&t_pa", vdd), ("$&t_pb", 0)])
    edges = [t_expr("t_da", f"b_td - {n(rd / 2)}"), t_expr("t_db", f"b_td + {n(rd / 2)}"),
             t_expr("t_pa", f"b_tp - {n(rp / 2)}"), t_expr("t_pb", f"b_tp + {n(rp / 2)}")]
    if kind == "su":
        lo, hi = f"-{n(half + SETUP_MARGIN)}", far
        body = [f"let b_td = {n(T0 + rd / 2)} + {vmax('0', f'{n((rp - rd) / 2)} - bis_x')}",
                "let b_tp = b_td + bis_x", f"let b_tc = b_td + {PUSHOUT} * {ref}",
                t_expr("t_c", "b_tc"),
                t_expr("t_e", f"{vmax(f'b_td + {n(rd / 2)}', f'b_tp + {n(rp / 2)}', 'b_tc')} + {n(SETUP_TAIL)}")]
        ok_c = f"(qc gt {n(vdd / 2)})" if new else f"(qc lt {n(vdd / 2)})"
        ok_e = (f"(qe gt {n(vdd * (1 - SETTLED_PCT / 100))})" if new else
                f"(qe lt {n(vdd * SETTLED_PCT / 100)})")
        body += edges + [d_pwl, p_pwl, tran_line, f"meas tran qc find {q} at=$&t_c",
                         f"let qe = {q}[length({q}) - 1]", f"let ok = {ok_c} and {ok_e}"]
    else:
        lo, hi = f"-({far})", n(half + SETUP_MARGIN)
        body = [f"let b_tp = {n(T0 + rp / 2)} + {vmax('0', f'{n((rd - rp) / 2)} - bis_x')}",
                "let b_td = b_tp + bis_x",
                t_expr("t_e", f"{vmax(f'b_td + {n(rd / 2)}', f'b_tp + {n(rp / 2)}')} + {n(HOLD_TAIL)}")]
        if old:
            meas, ok = f"meas tran qx min {q} from=0 to=$&t_e", f"(qx gt {n(vdd * (1 - SETTLED_PCT / 100))})"
        else:
            meas, ok = f"meas tran qx max {q} from=0 to=$&t_e", f"(qx lt {n(vdd * SETTLED_PCT / 100)})"
        body += edges + [d_pwl, p_pwl, tran_line, meas, f"let ok = {ok}"]
    return lo, hi, body


def latch_deck(cell, cor, seq, conv, law=C.STEP_LAW, guesses=None):
    lib = conv["liberty"]
    s_idx, l_idx = lib["index_input_transition_ns"], lib["index_output_load_pf"]
    vdd = cor.vdd
    D, P, Q = seq.data, seq.enable, seq.output
    plan = Plan(cell, cor, seq, "")
    ctl = ["* leakage: P = 1 states are operating points; held P = 0 states below",
           f"option {tools.LEAKAGE_OPTIONS}"]
    for d in (0, 1):
        tag = f"lk_d{d}p1"
        plan.states.append((tag, {D: d, P: 1, Q: d}, d, "op"))
        ctl += _op_state(tag, {D: d, P: 1}, vdd, Q)
    ctl.append("option method=gear")
    for d, q in itertools.product((0, 1), repeat=2):
        tag = f"lk_d{d}p0q{q}"
        plan.states.append((tag, {D: d, P: 0, Q: q}, q, "held"))
        ctl += [set_input(P, [(0, vdd), (1.0, vdd), (1.1, 0)]),
                set_input(D, [(0, vdd * q), (2.0, vdd * q), (2.1, vdd * d)]),
                f"tran {n(1e-11)} {n(LEAK_HOLD_NS * 1e-9)} 0 {n(LEAK_HOLD_NS * 1e-11)}",
                f"let lk_n = length(v({node(Q)})) - 1",
                f"let {tag}_p = {n(vdd)} * i(vgnd)[lk_n]",
                f"let {tag}_p0 = {n(vdd)} * i(vgnd)[lk_n - {LEAK_STEADY_POINTS}]",
                f"let {tag}_q = v({node(Q)})[lk_n]",
                f"print {tag}_p {tag}_p0 {tag}_q", "destroy all"]
    # the table runs under the step law's tolerances; the constraint runs below under
    # ngspice's own, as their fixed steps were set (CONSTRAINT_TMAX_PS)
    ctl += [f"option {tools.TRANSIENT_SOLVER}", f"option gmin=1e-12 method=trap {law.options}",
            f"save v({node(D)}) v({node(P)}) v({node(Q)}) i(vvdd) i(vin_{D.lower()}) i(vin_{P.lower()})"]

    # D -> Q with P = 1: characterise's points and measures, and its max_capacitance secant
    arc = C.Arc(D, Q, {P: 1})
    ctl += ["* D -> Q, P = 1", hold(P, vdd)]
    for i, s in enumerate(s_idx):
        for j, c in enumerate(l_idx):
            pt = C.point(f"dq{i}_{j}", "q", i, j, s, c, lib, law)
            # characterise's window, with the latch's longer settling time
            settle = LATCH_SETTLE + SETTLE_PER_PF * c
            pt.t1 = pt.t0 + pt.ramp_ns + settle
            pt.tend = pt.t1 + pt.ramp_ns + settle
            ctl += [f"alter cload_{Q.lower()} = {n(c * 1e-12)}",
                    f"alter @vin_{D.lower()}[pwl] = [ {C._pwl(0.0, vdd, pt)} ]", tran(pt.tmax, pt.tend)]
            ctl += C.measures(pt.tag, D, Q, pt, vdd, lib, "rise")
            if not lib.get("reference") and j == load_position(l_idx, CONSTRAINT_LOAD):
                # the reference D-to-Q delays of the setup bisections, in ns
                for edge, d in (("rise", "d1"), ("fall", "d2")):
                    ctl += [f"let tmp_ref = {pt.tag}_{d} * 1e9", f'set ref_{edge}{i} = "$&tmp_ref"']
            plan.windows[pt.tag] = (pt.ramp_ns, c, pt.tmax)
            if i == len(s_idx) - 1 and j >= len(l_idx) - 2 and not lib.get("window"):
                which = j - (len(l_idx) - 2)
                ctl += C._keep_slower_edge(f"mcq_t{which}", pt.tag)
                ctl.append(f"set mcq_c{which} = {n(c * 1e-12)}")
            ctl.append("destroy all")
    if not lib.get("window"):       # a cut index (the accuracy test's reference) has no search
        ctl += C.maxcap_search("q", arc, cell, vdd, lib) + ["destroy all"]

    # P -> Q (rising_edge): P falls, D changes, P rises (Q rises); again for Q falling
    # the edges that only set a state (P's first fall, D before a pulse): the ramp of the
    # full index's index_1[1], on a cut index too
    r1 = ramp(C.conventions()["liberty"]["index_input_transition_ns"][1], lib)
    ctl.append("* P -> Q")
    for i, s in enumerate(s_idx):
        for j, c in enumerate(l_idx):
            r = ramp(s, lib)
            settle = LATCH_SETTLE + SETTLE_PER_PF * c
            ta = T0                 # P's first fall (not measured) with the ramp r1
            tb = ta + r1 + GAP
            tc = tb + r1 + GAP
            td = tc + r + settle
            te = td + r + GAP
            tf = te + r1 + GAP
            tg = tf + r + settle
            tmax = law.tmax(r, c)
            t = f"pq{i}_{j}"
            plan.windows[t] = (r, c, tmax)
            vd, vl, vu = (vdd * lib[k] / 100 for k in ("delay_threshold_pct", "slew_lower_pct", "slew_upper_pct"))
            ctl += [f"alter cload_{Q.lower()} = {n(c * 1e-12)}",
                    set_input(P, [(0, vdd), (ta, vdd), (ta + r1, 0), (tc, 0), (tc + r, vdd), (td, vdd), (td + r, 0),
                                  (tf, 0), (tf + r, vdd)]),
                    set_input(D, [(0, 0), (tb, 0), (tb + r1, vdd), (te, vdd), (te + r1, 0)]),
                    tran(tmax, tg),
                    f"meas tran {t}_d1 trig v({node(P)}) val={n(vd)} rise=1 targ v({node(Q)}) val={n(vd)} rise=1",
                    f"meas tran {t}_d2 trig v({node(P)}) val={n(vd)} rise=2 targ v({node(Q)}) val={n(vd)} fall=1",
                    f"meas tran {t}_s1 trig v({node(Q)}) val={n(vl)} rise=1 targ v({node(Q)}) val={n(vu)} rise=1",
                    f"meas tran {t}_s2 trig v({node(Q)}) val={n(vu)} fall=1 targ v({node(Q)}) val={n(vl)} fall=1",
                    *C.count_points(f"{t}_n1", node(Q), vl, vu, "rise=1"),
                    *C.count_points(f"{t}_n2", node(Q), vl, vu, "fall=1"),
                    f"meas tran {t}_l0 find v({node(Q)}) at={n(tc * 1e-9)}",
                    f"meas tran {t}_l1 find v({node(Q)}) at={n(td * 1e-9)}",
                    f"meas tran {t}_l2 find v({node(Q)}) at={n(tf * 1e-9)}",
                    f"meas tran {t}_l3 find v({node(Q)}) at={n(tg * 1e-9 * 0.9999)}",
                    f"meas tran {t}_q1 integ i(vvdd) from={n(tc * 1e-9)} to={n(td * 1e-9)}",
                    f"meas tran {t}_q2 integ i(vvdd) from={n(tf * 1e-9)} to={n(tg * 1e-9)}",
                    f"meas tran {t}_qi1 integ i(vin_{P.lower()}) from={n(tc * 1e-9)} to={n((tc + r) * 1e-9)}",
                    f"meas tran {t}_qi2 integ i(vin_{P.lower()}) from={n(td * 1e-9)} to={n((td + r) * 1e-9)}",
                    "destroy all"]

    # input-pin energies: P toggling with D = Q = 0; D toggling while P = 0 (Q held 0)
    c = full_load(PINPOWER_LOAD)
    ctl += ["* pin energies", f"alter cload_{Q.lower()} = {n(c * 1e-12)}"]
    for i, s in enumerate(s_idx):
        r = ramp(s, lib)
        tmax = law.tmax(r, c)
        ta, tb = T0, T0 + r + LATCH_SETTLE
        te = tb + r + LATCH_SETTLE
        t = f"pp{i}"
        ctl += [hold(D, 0), set_input(P, [(0, vdd), (ta, vdd), (ta + r, 0), (tb, 0), (tb + r, vdd)]), tran(tmax, te),
                f"meas tran {t}_qf integ i(vvdd) from={n(ta * 1e-9)} to={n(tb * 1e-9)}",
                f"meas tran {t}_qr integ i(vvdd) from={n(tb * 1e-9)} to={n(te * 1e-9)}",
                f"meas tran {t}_qmax max v({node(Q)}) from=0 to={n(te * 1e-9)}", "destroy all"]
        t = f"dp{i}"
        tp = T0
        ta = tp + r1 + GAP
        tb = ta + r + LATCH_SETTLE
        te = tb + r + LATCH_SETTLE
        ctl += [set_input(P, [(0, vdd), (tp, vdd), (tp + r1, 0)]),
                set_input(D, [(0, 0), (ta, 0), (ta + r, vdd), (tb, vdd), (tb + r, 0)]), tran(tmax, te),
                f"meas tran {t}_qr integ i(vvdd) from={n(ta * 1e-9)} to={n(tb * 1e-9)}",
                f"meas tran {t}_qf integ i(vvdd) from={n(tb * 1e-9)} to={n(te * 1e-9)}",
                f"meas tran {t}_qmax max v({node(Q)}) from=0 to={n(te * 1e-9)}", "destroy all"]

    if lib.get("reference"):
        # the accuracy test's reference: the table runs only (the constraint runs keep
        # their own fixed steps, CONSTRAINT_TMAX_PS; characterise.reference_conventions)
        plan.deck = _deck(cell, cor, ctl)
        return plan
    # setup and hold against P falling; Q loaded with index_2[CONSTRAINT_LOAD]
    c = full_load(CONSTRAINT_LOAD)
    ctl += ["* setup and hold", f"option {C.NGSPICE_DEFAULT_OPTIONS}", f"alter cload_{Q.lower()} = {n(c * 1e-12)}"]
    for i, sd in enumerate(s_idx):
        for j, sp in enumerate(s_idx):
            rd, rp = ramp(sd, lib), ramp(sp, lib)
            tmax = constraint_tmax(min(rd, rp), law=law)
            for edge in ("rise", "fall"):
                new = 1 if edge == "rise" else 0
                ref = f"$ref_{edge}{i}"     # the D-to-Q delay, D well ahead (ns)
                for kind in ("su", "ho"):
                    tag = f"{kind}{edge[0]}{i}_{j}"
                    lo, hi, body = constraint_body(kind, new, rd, rp, ref, tmax, vdd, D, P, Q)
                    plan.brackets[tag] = (lo.replace("$", ""), hi.replace("$", ""))
                    ctl += bisect(tag, lo, hi, body, (guesses or {}).get(tag))

    # min_pulse_width of P: the narrowest pulse that writes a new D (1 and 0)
    ctl.append("* min_pulse_width of P")
    for j, sp in enumerate(s_idx):
        rp = ramp(sp, lib)
        tmax = constraint_tmax(rp, law=law)
        for new in (1, 0):
            old = 1 - new
            # P falls (latch holds D = old), D takes the new value, then the pulse
            ta = T0
            tb = ta + r1 + GAP
            tc = tb + r1 + GAP + rp / 2          # the pulse's rising 50 % crossing
            lo, hi = rp + 0.001, rp + MPW_SPAN
            tag = f"mpw{new}_{j}"
            plan.brackets[tag] = (n(lo), n(hi))
            ok = (f"(qe gt {n(vdd * (1 - SETTLED_PCT / 100))})" if new else f"(qe lt {n(vdd * SETTLED_PCT / 100)})")
            body = [t_expr("t_a", f"{n(tc + rp / 2)}"), t_expr("t_b", f"{n(tc - rp / 2)} + bis_x"),
                    t_expr("t_c", f"{n(tc + rp / 2)} + bis_x"),
                    t_expr("t_e", f"{n(tc + rp / 2 + HOLD_TAIL)} + bis_x"),
                    set_input(D, [(0, vdd * old), (tb, vdd * old), (tb + r1, vdd * new)]),
                    set_input(P, [(0, vdd), (ta, vdd), (ta + r1, 0), (tc - rp / 2, 0), ("$&t_a", vdd),
                                  ("$&t_b", vdd), ("$&t_c", 0)]),
                    f"tran {n(tmax * 1e-9)} $&t_e 0 {n(tmax * 1e-9)}",
                    f"let qe = v({node(Q)})[length(v({node(Q)})) - 1]", f"let ok = {ok}"]
            ctl += bisect(tag, lo, hi, body, (guesses or {}).get(tag))
    plan.deck = _deck(cell, cor, ctl)
    return plan


def pulser_deck(cell, cor, seq, conv, law=C.STEP_LAW, guesses=None):
    lib = conv["liberty"]
    s_idx, l_idx = lib["index_input_transition_ns"], lib["index_output_load_pf"]
    vdd = cor.vdd
    K, P = seq.enable, seq.output
    plan = Plan(cell, cor, seq, "")
    vd, vl, vu = (vdd * lib[k] / 100 for k in ("delay_threshold_pct", "slew_lower_pct", "slew_upper_pct"))
    ctl = ["* leakage: operating points", f"option {tools.LEAKAGE_OPTIONS}"]
    for k in (0, 1):
        tag = f"lk_c{k}"
        plan.states.append((tag, {K: k}, 0, "op"))
        ctl += _op_state(tag, {K: k}, vdd, P)
    ctl += [f"option {tools.TRANSIENT_SOLVER}", f"option gmin=1e-12 {law.options}",
            f"save v({node(K)}) v({node(P)}) i(vvdd) i(vin_{K.lower()})", "* CLK rise -> P pulse"]
    for i, s in enumerate(s_idx):
        for j, c in enumerate(l_idx):
            r = ramp(s, lib)
            settle = SETTLE + SETTLE_PER_PF * c
            ta = T0
            tb = ta + r + PULSE_WAIT + settle
            tmax = law.tmax(r, c)
            t = f"pg{i}_{j}"
            plan.windows[t] = (r, c, tmax)
            # CLK rises (from CLK = 0, an operating point) and stays high until P's pulse is done
            ctl += [f"alter cload_{P.lower()} = {n(c * 1e-12)}",
                    set_input(K, [(0, 0), (ta, 0), (ta + r, vdd)]), tran(tmax, tb),
                    f"meas tran {t}_pk max v({node(P)}) from={n(ta * 1e-9)} to={n(tb * 1e-9)}",
                    f"meas tran {t}_l0 find v({node(P)}) at={n(ta * 1e-9)}",
                    f"let {t}_l1 = v({node(P)})[length(v({node(P)})) - 1]", f"print {t}_l1",
                    f"meas tran {t}_d1 trig v({node(K)}) val={n(vd)} rise=1 targ v({node(P)}) val={n(vd)} rise=1",
                    f"meas tran {t}_d2 trig v({node(K)}) val={n(vd)} rise=1 targ v({node(P)}) val={n(vd)} fall=1",
                    f"meas tran {t}_tf when v({node(P)})={n(vd)} fall=1",
                    f"meas tran {t}_q1 integ i(vvdd) from={n(ta * 1e-9)} to=$&{t}_tf",
                    f"meas tran {t}_q2 integ i(vvdd) from=$&{t}_tf to={n(tb * 1e-9)}",
                    f"meas tran {t}_qi1 integ i(vin_{K.lower()}) from={n(ta * 1e-9)} to={n((ta + r) * 1e-9)}",
                    f"meas tran {t}_area integ v({node(P)}) from={n(ta * 1e-9)} to={n(tb * 1e-9)}"]
            if not lib.get("reference") and j == load_position(l_idx, CONSTRAINT_LOAD):
                ctl.append(f"set area{i} = \"$&{t}_area\"")
            ctl += [f"if {t}_pk > {n(FULL_SWING * vdd)}",
                    f"  meas tran {t}_s1 trig v({node(P)}) val={n(vl)} rise=1 targ v({node(P)}) val={n(vu)} rise=1",
                    f"  meas tran {t}_s2 trig v({node(P)}) val={n(vu)} fall=1 targ v({node(P)}) val={n(vl)} fall=1",
                    *("  " + x for x in C.count_points(f"{t}_n1", node(P), vl, vu, "rise=1")),
                    *("  " + x for x in C.count_points(f"{t}_n2", node(P), vl, vu, "fall=1")),
                    "end", "destroy all"]
            # CLK falls from CLK = 1 (an operating point: the pulse done, the delay chain
            # settled) and the chain resets: P must stay low
            te = T0 + r + RESET_WAIT
            ctl += [set_input(K, [(0, vdd), (T0, vdd), (T0 + r, 0)]), tran(constraint_tmax(r, ramp_rule=True, law=law), te),
                    f"meas tran {t}_pz max v({node(P)}) from=0 to={n(te * 1e-9)}",
                    f"meas tran {t}_q3 integ i(vvdd) from={n(T0 * 1e-9)} to={n(te * 1e-9)}",
                    f"meas tran {t}_qi2 integ i(vin_{K.lower()}) from={n(T0 * 1e-9)} to={n((T0 + r) * 1e-9)}",
                    "destroy all"]

    if lib.get("reference"):
        # the accuracy test's reference: CLK's fall energy at the pin-energy load (not on
        # the cut index), and no constraint runs (characterise.reference_conventions)
        c = full_load(PINPOWER_LOAD)
        for i, s in enumerate(s_idx):
            r = ramp(s, lib)
            te = T0 + r + RESET_WAIT
            ctl += [f"alter cload_{P.lower()} = {n(c * 1e-12)}",
                    set_input(K, [(0, vdd), (T0, vdd), (T0 + r, 0)]), tran(constraint_tmax(r, ramp_rule=True, law=law), te),
                    f"meas tran pf{i}_q3 integ i(vvdd) from={n(T0 * 1e-9)} to={n(te * 1e-9)}", "destroy all"]
        plan.deck = _deck(cell, cor, ctl)
        return plan
    # max_capacitance: the largest load whose pulse still reaches FULL_SWING, at every index slew
    ctl += ["* max_capacitance of P: the pulse's full swing", f"option {C.NGSPICE_DEFAULT_OPTIONS}"]
    for i in ((0, len(s_idx) - 1) if not lib.get("window") else ()):     # a cut index: no search
        r = ramp(s_idx[i], lib)
        ta = T0
        tb = ta + r + PULSE_WAIT
        tag = f"mc{i}"
        body = [f"alter cload_{P.lower()} = $&bis_c",
                set_input(K, [(0, 0), (ta, 0), (ta + r, vdd)]), tran(min(r / CONSTRAINT_RAMP_STEPS, 0.002) * law.constraint_scale, tb),
                f"meas tran pk max v({node(P)}) from=0 to={n(tb * 1e-9)}",
                f"let ok = (pk lt {n(FULL_SWING * vdd)})"]
        # in pF x 1e-12 via bis_c; the search is on the load: passes = the pulse collapses
        body = ["let bis_c = bis_x * 1e-12"] + body
        plan.brackets[tag] = (l_idx[-2], l_idx[-1])
        ctl += _load_search(tag, body, l_idx)

    # CLK min pulse widths, P loaded with index_2[CONSTRAINT_LOAD]; each run starts from
    # CLK = 0 (an operating point) with CLK's first edge at T0 and ends PULSE_WAIT after
    # CLK's last edge (the pulse is done)
    c = full_load(CONSTRAINT_LOAD)
    ctl += ["* CLK min_pulse_width", f"alter cload_{P.lower()} = {n(c * 1e-12)}"]
    for i, s in enumerate(s_idx):
        r = ramp(s, lib)
        tmax = constraint_tmax(r, law=law)
        tc = T0 + r / 2
        # high: CLK 50 % rise at tc, 50 % fall at tc + w; P's whole pulse counts
        lo, hi = r + 0.001, r + PULSE_WAIT
        tag = f"mph{i}"
        plan.brackets[tag] = (n(lo), n(hi))
        body = [t_expr("t_a", f"{n(tc - r / 2)} + bis_x"), t_expr("t_b", f"{n(tc + r / 2)} + bis_x"),
                t_expr("t_e", f"{n(tc + r / 2 + PULSE_WAIT)} + bis_x"),
                set_input(K, [(0, 0), (tc - r / 2, 0), (tc + r / 2, vdd), ("$&t_a", vdd), ("$&t_b", 0)]),
                f"tran {n(tmax * 1e-9)} $&t_e 0 {n(tmax * 1e-9)}",
                f"meas tran ar integ v({node(P)}) from=0 to=$&t_e",
                f"let ok = (ar ge {MPW_AREA} * $area{i})"]
        ctl += bisect(tag, lo, hi, body, (guesses or {}).get(tag))
        # low: CLK high for PULSE_WAIT (the first pulse done), low for w, high again; the
        # second pulse counts
        tf = tc + r + PULSE_WAIT
        lo, hi = r + 0.001, r + RESET_WAIT
        tag = f"mpl{i}"
        plan.brackets[tag] = (n(lo), n(hi))
        body = [t_expr("t_a", f"{n(tf - r / 2)} + bis_x"), t_expr("t_b", f"{n(tf + r / 2)} + bis_x"),
                t_expr("t_e", f"{n(tf + r / 2 + PULSE_WAIT)} + bis_x"),
                set_input(K, [(0, 0), (tc - r / 2, 0), (tc + r / 2, vdd), (tf - r / 2, vdd), (tf + r / 2, 0),
                              ("$&t_a", 0), ("$&t_b", vdd)]),
                f"tran {n(tmax * 1e-9)} $&t_e 0 {n(tmax * 1e-9)}",
                f"meas tran ar integ v({node(P)}) from={n((tf + r / 2) * 1e-9)} to=$&t_e",
                f"let ok = (ar ge {MPW_AREA} * $area{i})"]
        ctl += bisect(tag, lo, hi, body, (guesses or {}).get(tag))
    plan.deck = _deck(cell, cor, ctl)
    return plan


def _load_search(tag, body, l_idx):
    """Bisection on the load (pF, as bis_x) between index loads: lo the largest index
    load whose pulse is full swing, hi the next (which collapses); the ends are checked."""
    lo, hi = l_idx[-2], l_idx[-1]
    lines = [f"* load search {tag}"]
    for end, v in (("hi", hi), ("lo", lo)):
        lines += [f"let bis_x = {n(v)}"] + body + [f"echo {tag}_ok{end} = $&ok", "destroy all"]
    lines += [f"set bis_lo = {n(lo)}", f"set bis_hi = {n(hi)}", f"repeat {MAXCAP_STEPS}",
              "  let bis_x = ($bis_lo + $bis_hi) / 2"]
    lines += ["  " + b for b in body]
    lines += ["  if ok > 0.5", '    set bis_hi = "$&bis_x"', "  else", '    set bis_lo = "$&bis_x"', "  end",
              "  destroy all", "end", f"echo {tag}_hi = $bis_hi", f"echo {tag}_lo = $bis_lo"]
    return lines


# --- reading ---------------------------------------------------------------------------

@dataclass
class Edge:
    delay: float = None         # ns
    transition: float = None    # ns
    energy: float = None        # J, supply energy minus C V^2 / 2 of the load
    in_charge: float = None     # C delivered by the related input during its ramp


class Reader:
    def __init__(self, plan, values, log_path, conv):
        self.plan, self.values, self.log, self.conv = plan, values, log_path, conv
        self.vdd = plan.corner.vdd
        self.lib = conv["liberty"]
        self.where = f"{plan.cell.name} {plan.corner.key}"

    def __call__(self, name):
        return C.need(self.values, name, self.log)

    def logic(self, v, what):
        if v > (1 - C.SETTLED_FRACTION) * self.vdd:
            return 1
        if v < C.SETTLED_FRACTION * self.vdd:
            return 0
        raise RuntimeError(f"{self.where} {what}: level {v:.4g} V is not a logic level; see {self.log}")

    def expect(self, cond, what):
        if not cond:
            raise RuntimeError(f"{self.where}: {what}; see {self.log}")

    def states(self, held_check=True):
        out = []
        for tag, st, level, how in self.plan.states:
            p, q = self(f"{tag}_p"), self(f"{tag}_q")
            self.expect(self.logic(q, tag) == level,
                        f"state {tag}: output at {q:.4g} V, not the state's level")
            if how == "held":
                p0 = self(f"{tag}_p0")
                self.expect(abs(p - p0) <= LEAK_STEADY * abs(p), f"held state {tag} not steady ({p:.6g} against {p0:.6g} W)")
            out.append((st, p))
        return out

    def slew(self, tag, name):
        s = abs(self(f"{tag}_{name}")) * 1e9 * self.lib["slew_derate_from_library"]
        steps = self(f"{tag}_n{name[1]}")
        self.expect(steps >= C.MIN_STEPS_PER_TRANSITION,
                    f"{tag}: transition {s:.4g} ns spans {steps:.0f} time points, fewer than {C.MIN_STEPS_PER_TRANSITION}")
        return s

    def bisection(self, tag, need_fail=True, resolution=True):
        okhi, oklo = self(f"{tag}_okhi"), self(f"{tag}_oklo")
        self.expect(okhi > 0.5, f"bisection {tag}: the bracket's passing end {self.plan.brackets[tag][1]} fails")
        if need_fail:
            self.expect(oklo < 0.5, f"bisection {tag}: the bracket's failing end {self.plan.brackets[tag][0]} passes")
        hi, lo = self(f"{tag}_hi"), self(f"{tag}_lo")
        if resolution and not oklo > 0.5:
            # the bracket's failing end failed: the halvings must have left it at most
            # RESOLUTION_PS wide (a floor that passes leaves it at its floor)
            self.expect(0 <= hi - lo <= RESOLUTION_PS / 1000 * (1 + 1e-6),
                        f"bisection {tag}: the bracket ended {(hi - lo) * 1000:.4g} ps wide after "
                        f"{self(f'{tag}_n'):.0f} halvings, not {RESOLUTION_PS} ps or less")
        return hi, oklo > 0.5


def _pin_cap(tab, vdd, conv):
    """(rise, fall) capacitance (F) of the input whose ramps made the edges of tab
    ({"rise"/"fall": grid of Edge}, its rising edge making "rise"): characterise's
    convention, the ramp-window charge at the SDC's input transition, interpolated
    between the index points around it (characterise.pincap_points), over VDD."""
    (i0, i1), u, j = C.pincap_points(conv)
    return tuple(((1 - u) * tab[e][i0][j].in_charge + u * tab[e][i1][j].in_charge) / vdd for e in ("rise", "fall"))


def _grid(n1, n2):
    return [[None] * n2 for _ in range(n1)]


def read_latch(plan, values, log_path, conv):
    R = Reader(plan, values, log_path, conv)
    lib = conv["liberty"]
    s_idx, l_idx = lib["index_input_transition_ns"], lib["index_output_load_pf"]
    n1, n2 = len(s_idx), len(l_idx)
    vdd = R.vdd
    m = {"states": R.states()}
    # input-pin energies (J) per slew index
    pin_e = {"D": {"rise": [], "fall": []}, "P": {"rise": [], "fall": []}}
    for i in range(n1):
        for pin, t in (("P", f"pp{i}"), ("D", f"dp{i}")):
            R.expect(R(f"{t}_qmax") < SETTLED_PCT / 100 * vdd, f"{t}: Q moved while {pin} toggled")
            pin_e[pin]["rise"].append(-vdd * R(f"{t}_qr"))
            pin_e[pin]["fall"].append(-vdd * R(f"{t}_qf"))
    m["pin_energy"] = pin_e
    dq = {"rise": _grid(n1, n2), "fall": _grid(n1, n2)}
    pq = {"rise": _grid(n1, n2), "fall": _grid(n1, n2)}
    for i in range(n1):
        for j in range(n2):
            c = l_idx[j]
            half = 0.5 * c * 1e-12 * vdd * vdd
            t = f"dq{i}_{j}"
            lv = [R.logic(R(f"{t}_l{k}"), t) for k in range(3)]
            R.expect(lv == [0, 1, 0], f"{t}: Q did not follow D (levels {lv}): not positive unate with P = 1")
            for edge, d, s, q, qi in (("rise", "d1", "s1", "q1", -R(f"{t}_qi1")), ("fall", "d2", "s2", "q2", R(f"{t}_qi2"))):
                e = -vdd * R(f"{t}_{q}") - half - pin_e["D"][edge][i]
                dq[edge][i][j] = Edge(R(f"{t}_{d}") * 1e9, R.slew(t, s), e, qi)
            t = f"pq{i}_{j}"
            lv = [R.logic(R(f"{t}_l{k}"), t) for k in range(4)]
            R.expect(lv == [0, 1, 1, 0], f"{t}: Q levels {lv} around the P edges, not 0 1 1 0")
            for edge, d, s, q, qi in (("rise", "d1", "s1", "q1", -R(f"{t}_qi1")), ("fall", "d2", "s2", "q2", R(f"{t}_qi2"))):
                e = -vdd * R(f"{t}_{q}") - half - pin_e["P"]["rise"][i]
                pq[edge][i][j] = Edge(R(f"{t}_{d}") * 1e9, R.slew(t, s), e, qi)
    m["dq"], m["pq"] = dq, pq
    if lib.get("window"):
        m["maxcap"] = NAN               # a cut index: no search (latch_deck)
    else:
        c, t = R("mcq_c"), R("mcq_t")
        target = lib["default_max_transition_ns"] * 1e-9
        R.expect(abs(t - target) <= C.MAXCAP_CONVERGED * target,
                 f"max_capacitance search ended at {t * 1e9:.4g} ns, not {target * 1e9} ns")
        m["maxcap"] = c
    if lib.get("reference"):        # table runs only (latch_deck)
        m["constraints"] = {(kind, edge): [[NAN] * n1 for _ in range(n1)] for kind in ("su", "ho")
                            for edge in ("rise", "fall")}
        m["mpw"] = [NAN] * n1
        m["cap"] = {"D": (NAN, NAN), "P": (NAN, NAN)}
        return m
    cons = {}
    for kind in ("su", "ho"):
        for edge in ("rise", "fall"):
            g = [[None] * n1 for _ in range(n1)]
            for i in range(n1):
                for j in range(n1):
                    g[i][j], _ = R.bisection(f"{kind}{edge[0]}{i}_{j}")
            cons[(kind, edge)] = g
    m["constraints"] = cons
    m["mpw"] = [max(R.bisection(f"mpw{new}_{j}", need_fail=False)[0] for new in (1, 0)) for j in range(n1)]
    m["cap"] = {"D": _pin_cap(dq, vdd, conv), "P": _pin_cap(pq, vdd, conv)}
    return m


def read_pulser(plan, values, log_path, conv):
    R = Reader(plan, values, log_path, conv)
    lib = conv["liberty"]
    s_idx, l_idx = lib["index_input_transition_ns"], lib["index_output_load_pf"]
    n1, n2 = len(s_idx), len(l_idx)
    vdd = R.vdd
    m = {"states": R.states()}
    tab = {"rise": _grid(n1, n2), "fall": _grid(n1, n2)}
    full = [[True] * n2 for _ in range(n1)]
    clk_fall_e = []
    for i in range(n1):
        for j in range(n2):
            c = l_idx[j]
            half = 0.5 * c * 1e-12 * vdd * vdd
            t = f"pg{i}_{j}"
            R.expect(R.logic(R(f"{t}_l0"), t) == 0 and R.logic(R(f"{t}_l1"), t) == 0,
                     f"{t}: P is not low before CLK rises and after its pulse")
            R.expect(R(f"{t}_pz") < SETTLED_PCT / 100 * vdd, f"{t}: P moved when CLK fell")
            full[i][j] = R(f"{t}_pk") > FULL_SWING * vdd
            if not full[i][j]:
                continue
            tab["rise"][i][j] = Edge(R(f"{t}_d1") * 1e9, R.slew(t, "s1"), -vdd * R(f"{t}_q1") - half,
                                     -R(f"{t}_qi1"))
            tab["fall"][i][j] = Edge(R(f"{t}_d2") * 1e9, R.slew(t, "s2"), -vdd * R(f"{t}_q2") - half,
                                     R(f"{t}_qi2"))
            if not lib.get("reference") and j == load_position(l_idx, PINPOWER_LOAD):
                clk_fall_e.append(-vdd * R(f"{t}_q3"))
    if lib.get("reference"):        # CLK's fall at the pin-energy load: runs of their own
        clk_fall_e = [-vdd * R(f"pf{i}_q3") for i in range(n1)]
    R.expect(len(clk_fall_e) == n1, "a pulse at the pin-energy load is not full swing")
    # max_capacitance: the pulse's full swing, the smaller of the two slews searched
    caps = []
    for i in ((0, n1 - 1) if not lib.get("window") else ()):
        hi, _ = R.bisection(f"mc{i}", resolution=False)      # MAXCAP_STEPS halvings
        caps.append(R(f"mc{i}_lo"))
    m["maxcap"] = min(caps) * 1e-12 if caps else float("nan")
    extrapolated = []
    for i in range(n1):
        for j in range(n2):
            if full[i][j]:
                continue
            if lib.get("window"):       # a cut index: a collapsed pulse is left out (nan)
                for edge in ("rise", "fall"):
                    tab[edge][i][j] = Edge(*[float("nan")] * 4)
                continue
            R.expect(j >= 2 and full[i][j - 1] and full[i][j - 2] and l_idx[j] * 1e-12 > m["maxcap"],
                     f"pg{i}_{j}: a collapsed pulse below max_capacitance or without two full-swing loads below")
            f = (l_idx[j] - l_idx[j - 1]) / (l_idx[j - 1] - l_idx[j - 2])
            for edge in ("rise", "fall"):
                a, b = tab[edge][i][j - 1], tab[edge][i][j - 2]
                tab[edge][i][j] = Edge(*(getattr(a, k) + f * (getattr(a, k) - getattr(b, k))
                                         for k in ("delay", "transition", "energy", "in_charge")))
            extrapolated.append((i, j))
    m["tables"], m["extrapolated"], m["clk_fall_energy"] = tab, extrapolated, clk_fall_e
    # every run above: P low before CLK rises, one full pulse after it, nothing when CLK
    # falls: a high pulse triggered by CLK's rising edge
    m["pulse_clock"] = "rise_triggered_high_pulse"
    if lib.get("reference"):        # table runs only (pulser_deck)
        m["mpw_high"] = m["mpw_low"] = [NAN] * n1
        m["cap"] = {plan.seq.enable: (NAN, NAN)}
        return m
    m["mpw_high"] = [R.bisection(f"mph{i}", need_fail=False)[0] for i in range(n1)]
    m["mpw_low"] = [R.bisection(f"mpl{i}", need_fail=False)[0] for i in range(n1)]
    m["cap"] = {plan.seq.enable: _pin_cap(tab, vdd, conv)}
    return m


# --- the Liberty ----------------------------------------------------------------------

def _templates(top, n1, s_idx):
    t = top.add(L.Group("lu_table_template", [L.quote(VIO.format(n=n1))]))
    t.add(L.Attr("variable_1", "constrained_pin_transition"))
    t.add(L.Attr("variable_2", "related_pin_transition"))
    t.add(L.Complex("index_1", [L.num_list(s_idx, C.DIGITS)]))
    t.add(L.Complex("index_2", [L.num_list(s_idx, C.DIGITS)]))
    t = top.add(L.Group("lu_table_template", [L.quote(MPW.format(n=n1))]))
    t.add(L.Attr("variable_1", "related_pin_transition"))
    t.add(L.Complex("index_1", [L.num_list(s_idx, C.DIGITS)]))
    t = top.add(L.Group("power_lut_template", [L.quote(PIN_POWER.format(n=n1))]))
    t.add(L.Attr("variable_1", "input_transition_time"))
    t.add(L.Complex("index_1", [L.num_list(s_idx, C.DIGITS)]))


def _table2(kind, template, i1, i2, grid):
    g = L.Group(kind, [L.quote(template)])
    g.add(L.Complex("index_1", [L.num_list(i1, C.DIGITS)]))
    g.add(L.Complex("index_2", [L.num_list(i2, C.DIGITS)]))
    g.add(L.Complex("values", [L.num_list(row, C.DIGITS) for row in grid]))
    return g


def _table1(kind, template, i1, row):
    g = L.Group(kind, [L.quote(template)])
    g.add(L.Complex("index_1", [L.num_list(i1, C.DIGITS)]))
    g.add(L.Complex("values", [L.num_list(row, C.DIGITS)]))
    return g


def _cell_head(top, cell, m, units, names):
    c = top.add(L.Group("cell", [L.quote(cell.name)]))
    c.add(L.Attr("area", L.num(cell.area)))
    c.add(L.Attr("cell_footprint", L.quote(C.footprint(cell.name))))
    leaks = [p / units.leakage_power for _, p in m["states"]]
    c.add(L.Attr("cell_leakage_power", L.sig(sum(leaks) / len(leaks))))
    for (st, _), pw in zip(m["states"], leaks):
        lp = c.add(L.Group("leakage_power", []))
        lp.add(L.Attr("value", L.sig(pw)))
        lp.add(L.Attr("when", L.quote(C.when_text(st, names))))
    return c


def _input_pin(c, name, cap, units, lib, power_pin, ground_pin, clock=False):
    p = c.add(L.Group("pin", [L.quote(name)]))
    p.add(L.Attr("direction", L.quote("input")))
    if clock:
        p.add(L.Attr("clock", L.quote("true")))
    rise, fall = (x / units.capacitance for x in cap)
    p.add(L.Attr("capacitance", L.num((rise + fall) / 2)))
    p.add(L.Attr("rise_capacitance", L.num(rise)))
    p.add(L.Attr("fall_capacitance", L.num(fall)))
    p.add(L.Attr("max_transition", L.num(lib["default_max_transition_ns"])))
    p.add(L.Attr("related_power_pin", L.quote(power_pin)))
    p.add(L.Attr("related_ground_pin", L.quote(ground_pin)))
    return p


def _output_pin(c, name, maxcap, units, power_pin, ground_pin, function=None):
    p = c.add(L.Group("pin", [L.quote(name)]))
    p.add(L.Attr("direction", L.quote("output")))
    if function:
        p.add(L.Attr("function", L.quote(function)))
    p.add(L.Attr("max_capacitance", L.num(maxcap / units.capacitance)))
    p.add(L.Attr("related_power_pin", L.quote(power_pin)))
    p.add(L.Attr("related_ground_pin", L.quote(ground_pin)))
    return p


def _power_pins(cell):
    return (next(p for p in cell.power if C.PG_TYPES[p][0] == "primary_power"),
            next(p for p in cell.ground if C.PG_TYPES[p][0] == "primary_ground"))


def latch_liberty(plan, m, conv):
    lib = conv["liberty"]
    units = L.Units.of_spec(lib["units"])
    s_idx, l_idx = lib["index_input_transition_ns"], lib["index_output_load_pf"]
    n1, n2 = len(s_idx), len(l_idx)
    cell, cor, seq = plan.cell, plan.corner, plan.seq
    D, P, Q = seq.data, seq.enable, seq.output
    t_ns = 1e-9 / units.time
    top = C.library_header(f"{cell.name}__{cor.libcorner}", cor, conv)
    _templates(top, n1, s_idx)
    c = _cell_head(top, cell, m, units, [D, P, Q])
    lt = c.add(L.Group("latch", [L.quote("IQ"), L.quote("IQN")]))
    lt.add(L.Attr("enable", L.quote(P)))
    lt.add(L.Attr("data_in", L.quote(D)))
    C._pg_pins(c, cell)
    vpwr, vgnd = _power_pins(cell)
    pt1 = PIN_POWER.format(n=n1)
    for pin in cell.inputs:
        p = _input_pin(c, pin, m["cap"][pin], units, lib, vpwr, vgnd, clock=(pin == P))
        ip = p.add(L.Group("internal_power", []))
        for edge in ("rise", "fall"):
            ip.add(_table1(f"{edge}_power", pt1, s_idx, [e / units.energy for e in m["pin_energy"][pin][edge]]))
        if pin == D:
            for kind, ttype in (("su", "setup_falling"), ("ho", "hold_falling")):
                tm = p.add(L.Group("timing", []))
                tm.add(L.Attr("related_pin", L.quote(P)))
                tm.add(L.Attr("timing_type", L.quote(ttype)))
                for edge in ("rise", "fall"):
                    g = m["constraints"][(kind, edge)]
                    tm.add(_table2(f"{edge}_constraint", VIO.format(n=n1), s_idx, s_idx,
                                   [[g[i][j] * t_ns for j in range(n1)] for i in range(n1)]))
        else:
            tm = p.add(L.Group("timing", []))
            tm.add(L.Attr("related_pin", L.quote(P)))
            tm.add(L.Attr("timing_type", L.quote("min_pulse_width")))
            tm.add(_table1("rise_constraint", MPW.format(n=n1), s_idx, [w * t_ns for w in m["mpw"]]))
    p = _output_pin(c, Q, m["maxcap"], units, vpwr, vgnd, function="IQ")
    dt, pt = C.DEL_TEMPLATE.format(n1=n1, n2=n2), C.POWER_TEMPLATE.format(n1=n1, n2=n2)
    for rel, tab, sense, ttype in ((D, m["dq"], "positive_unate", "combinational"),
                                   (P, m["pq"], "non_unate", "rising_edge")):
        grid = lambda edge, f: [[f(tab[edge][i][j]) for j in range(n2)] for i in range(n1)]  # noqa: E731
        tm = p.add(L.Group("timing", []))
        tm.add(L.Attr("related_pin", L.quote(rel)))
        tm.add(L.Attr("timing_sense", L.quote(sense)))
        tm.add(L.Attr("timing_type", L.quote(ttype)))
        tm.add(C._table("cell_rise", dt, s_idx, l_idx, grid("rise", lambda r: r.delay * t_ns)))
        tm.add(C._table("cell_fall", dt, s_idx, l_idx, grid("fall", lambda r: r.delay * t_ns)))
        tm.add(C._table("rise_transition", dt, s_idx, l_idx, grid("rise", lambda r: r.transition * t_ns)))
        tm.add(C._table("fall_transition", dt, s_idx, l_idx, grid("fall", lambda r: r.transition * t_ns)))
    for rel, tab in ((D, m["dq"]), (P, m["pq"])):
        grid = lambda edge: [[tab[edge][i][j].energy / units.energy for j in range(n2)] for i in range(n1)]  # noqa: E731
        ip = p.add(L.Group("internal_power", []))
        ip.add(L.Attr("related_pin", L.quote(rel)))
        ip.add(C._table("rise_power", pt, s_idx, l_idx, grid("rise")))
        ip.add(C._table("fall_power", pt, s_idx, l_idx, grid("fall")))
    return top


def pulser_liberty(plan, m, conv):
    lib = conv["liberty"]
    units = L.Units.of_spec(lib["units"])
    s_idx, l_idx = lib["index_input_transition_ns"], lib["index_output_load_pf"]
    n1, n2 = len(s_idx), len(l_idx)
    cell, cor, seq = plan.cell, plan.corner, plan.seq
    K, P = seq.enable, seq.output
    t_ns = 1e-9 / units.time
    top = C.library_header(f"{cell.name}__{cor.libcorner}", cor, conv)
    _templates(top, n1, s_idx)
    c = _cell_head(top, cell, m, units, [K])
    C._pg_pins(c, cell)
    vpwr, vgnd = _power_pins(cell)
    p = _input_pin(c, K, m["cap"][K], units, lib, vpwr, vgnd, clock=True)
    ip = p.add(L.Group("internal_power", []))
    ip.add(_table1("fall_power", PIN_POWER.format(n=n1), s_idx, [e / units.energy for e in m["clk_fall_energy"]]))
    tm = p.add(L.Group("timing", []))
    tm.add(L.Attr("related_pin", L.quote(K)))
    tm.add(L.Attr("timing_type", L.quote("min_pulse_width")))
    tm.add(_table1("rise_constraint", MPW.format(n=n1), s_idx, [w * t_ns for w in m["mpw_high"]]))
    tm.add(_table1("fall_constraint", MPW.format(n=n1), s_idx, [w * t_ns for w in m["mpw_low"]]))
    p = _output_pin(c, P, m["maxcap"], units, vpwr, vgnd)
    # P is a pulse clock: both its edges follow one CLK edge (OpenSTA then takes the
    # latch's opening and closing edges from that one clock edge)
    p.items.insert(1, L.Attr("pulse_clock", L.quote(m["pulse_clock"])))
    dt, pt = C.DEL_TEMPLATE.format(n1=n1, n2=n2), C.POWER_TEMPLATE.format(n1=n1, n2=n2)
    tab = m["tables"]
    grid = lambda edge, f: [[f(tab[edge][i][j]) for j in range(n2)] for i in range(n1)]  # noqa: E731
    for edge, sense in (("rise", "positive_unate"), ("fall", "negative_unate")):
        tm = p.add(L.Group("timing", []))
        tm.add(L.Attr("related_pin", L.quote(K)))
        tm.add(L.Attr("timing_sense", L.quote(sense)))
        tm.add(L.Attr("timing_type", L.quote(f"combinational_{edge}")))
        tm.add(C._table(f"cell_{edge}", dt, s_idx, l_idx, grid(edge, lambda r: r.delay * t_ns)))
        tm.add(C._table(f"{edge}_transition", dt, s_idx, l_idx, grid(edge, lambda r: r.transition * t_ns)))
    ip = p.add(L.Group("internal_power", []))
    ip.add(L.Attr("related_pin", L.quote(K)))
    ip.add(C._table("rise_power", pt, s_idx, l_idx, grid("rise", lambda r: r.energy / units.energy)))
    ip.add(C._table("fall_power", pt, s_idx, l_idx, grid("fall", lambda r: r.energy / units.energy)))
    return top


# --- the flow ---------------------------------------------------------------------------

def guesses_of(liberty_path, cell, seq, conv):
    """{bisection tag: its figure in ns} from a Liberty file of the cell (the committed
    one): where each bisection of setup, hold and min_pulse_width ended before, the
    warm start of bisect(). {} when the file is missing or its index is not the
    conventions' (nothing to start from). A latch's min_pulse_width is the larger of its
    two bisections (writing 1 and 0), so both start from it and the smaller one, its
    guess stale, runs its halvings."""
    path = Path(liberty_path)
    if not path.is_file():
        return {}
    top = L.read(path)
    units = L.Units.of_spec(conv["liberty"]["units"])
    s_idx = conv["liberty"]["index_input_transition_ns"]
    ns = units.time / 1e-9
    c = top.group("cell", cell.name)
    out = {}

    def table(g, kind):
        tab = L.Table.of(g.group(kind))
        if list(tab.index_1) != list(s_idx) or (tab.index_2 is not None and list(tab.index_2) != list(s_idx)):
            raise KeyError(kind)
        return np.asarray(tab.values, dtype=float) * ns

    def timing(pin, ttype):
        return next(g for g in c.group("pin", pin).groups("timing") if g.attr("timing_type", None) == ttype)
    try:
        if seq.kind == "latch":
            for kind, ttype in (("su", "setup_falling"), ("ho", "hold_falling")):
                g = timing(seq.data, ttype)
                for edge in ("rise", "fall"):
                    v = table(g, f"{edge}_constraint")
                    for (i, j), x in np.ndenumerate(v):
                        out[f"{kind}{edge[0]}{i}_{j}"] = float(x)
            v = table(timing(seq.enable, "min_pulse_width"), "rise_constraint")
            for j, x in enumerate(v.ravel()):
                for new in (1, 0):
                    out[f"mpw{new}_{j}"] = float(x)
        else:
            g = timing(seq.enable, "min_pulse_width")
            for edge, tag in (("rise", "mph"), ("fall", "mpl")):
                for i, x in enumerate(table(g, f"{edge}_constraint").ravel()):
                    out[f"{tag}{i}"] = float(x)
    except (KeyError, StopIteration, ValueError):
        return {}
    return out


def characterise(cell, cor, folder, conv, seq=None, guesses=None, law=C.STEP_LAW):
    """The Liberty (a parsed library group) of a sequential cell at one corner, from one
    ngspice session in folder under the time steps of law; guesses: bisect()'s warm
    starts ({tag: ns})."""
    seq = seq or kind_of(cell)
    build, read, write = {"latch": (latch_deck, read_latch, latch_liberty),
                          "pulser": (pulser_deck, read_pulser, pulser_liberty)}[seq.kind]
    plan = build(cell, cor, seq, conv, law=law, guesses=guesses)
    values, _ = C.run_ngspice(plan.deck, folder, "char", includes=[cell.netlist])
    m = read(plan, values, folder / "char.log", conv)
    return write(plan, m, conv)


# --- figures of a Liberty (datasheets, reports) ----------------------------------------------

def figures(lib_group, cell, slew, load):
    """The headline figures of a sequential cell's Liberty at (slew ns, load pF), in ns
    and nW: pulse generator: CLK->P rise and fall, pulse width (their difference),
    CLK min pulse width high / low; latch: D->Q and P->Q (rise, fall), setup and hold
    of D (rise, fall) against P falling (both slews = slew), P min pulse width;
    leakage mean."""
    c = lib_group.group("cell", cell)
    ns = L.unit_scale(lib_group.attr("time_unit"), "s") / 1e-9
    out = {"leakage_mean_nW": c.number("cell_leakage_power")}
    for pin in c.groups("pin"):
        for tm in pin.groups("timing"):
            tt, rel = tm.attr("timing_type"), tm.attr("related_pin")
            for g in tm.groups():
                t = L.Table.of(g)
                if g.kind in ("cell_rise", "cell_fall"):
                    out[f"{rel}->{pin.name} {g.kind} ({tt})"] = t.at(slew, load) * ns
                elif t.index_2 is not None and g.kind.endswith("_constraint"):
                    out[f"{pin.name} {tt} {g.kind.split('_')[0]}"] = t.at(slew, slew) * ns
                elif g.kind.endswith("_constraint"):
                    out[f"{pin.name} min_pulse_width {'high' if g.kind.startswith('rise') else 'low'}"] = t.at(slew) * ns
    rise = [v for k, v in out.items() if "cell_rise (combinational_rise)" in k]
    fall = [v for k, v in out.items() if "cell_fall (combinational_fall)" in k]
    if rise and fall:
        out["pulse_width"] = fall[0] - rise[0]
    return out
