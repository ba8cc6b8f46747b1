"""An independent bench for the Liberty of the sequential cells (plankstack.bench's
counterpart for a cell whose summary marks an output `latch: {data, enable}` or
`pulse: CLK`), at the headline corner (tt), in ONE ngspice session per cell.

Not the characteriser re-run (plankstack.seqchar searches each figure by bisection or
secant steps from its own deck): this bench builds its own deck and stimulus and
*checks* each figure: a table at points next to each index node (index x NEAR_NODE,
the last x NEAR_LAST, as plankstack.bench), a constraint by two runs, one just past the
Liberty's value on each side (the value + its margin must pass, the value - its margin
must fail, the margin the spec's arc tolerance, max(5 %, 2 ps)), so that a factor of 2,
a setup/hold or rise/fall swap or a table replaced by its min or max cannot pass. The
cell's input pins are driven by sources behind R_DRIVER_OHM (plankstack.bench's
ideal-ish driver); the arc (P -> Q of the latch, CLK -> P of the pulser) also behind a
real upstream inverter (2 x pl_inv_4 extracted, its output capacitor calibrated onto
the SDC's input transition, plankstack.bench's way), at the SDC's slew and load. The
latch's arc is P -> Q, not D -> Q: D drives a transmission gate, which passes the
driver's slow approach to VDD on to the storage node, so behind a real inverter D -> Q
rises about 13 % slower at tt than the table's ideal ramp of the same 20-80 % slew
(0.407 against 0.355 ns at 0.10 ns, 0.010 pF; 0.402 ns behind a driver four times as
strong): a limit of a slew-indexed table for a pass-gate input, not of this bench.

The conventions each figure is defined by (the same words as the characteriser's; the
criteria below are this bench's own code):
- delays 50 % to 50 %, transitions 20-80 %, energies the supply energy of the edge minus
  C V^2 / 2 of the load; where an input pin has its own internal_power (the latch's D
  and P), the output arc's energy is the edge's energy minus that pin's for its edge
  at its slew, so the bench compares the edge's energy with the sum of the two tables;
- setup_falling / hold_falling of the data pin against the enable's falling edge, the
  output loaded with index_2[CONSTRAINT_LOAD] (0.008 pF); index_1 the data's
  transition, index_2 the enable's; rise_constraint for the data rising:
  setup s: the data's 50 % crossing s before the enable's falling 50 % crossing; it
  passes when the output crosses 50 % no later than PUSHOUT x the data-to-output delay
  with the data well ahead (this bench's own run at the same slew and load) after the
  data's crossing and ends within SETTLED_PCT of VDD of the new value;
  hold h: the data's new value crosses 50 % h after the enable's falling 50 % crossing;
  it passes when the output never leaves the held value by more than SETTLED_PCT of VDD;
- min_pulse_width of the latch's enable (rise_constraint over its transition): the
  narrowest pulse (50 % to 50 %) that writes both a 1 and a 0; of the pulser's clock,
  high (rise_constraint): the shortest high time whose pulse keeps MPW_AREA of the
  integral of v(P) of the pulse with the clock held high; low (fall_constraint): the
  shortest low time after which the next pulse does. A pulse is never narrower than its
  own ramp (0-100 %, no flat top): at that floor the value is compared with it;
- the pulser: P's two timing groups related to CLK, combinational_rise (positive_unate:
  CLK rising to P rising) and combinational_fall (negative_unate: CLK rising to P
  falling, the end of the pulse); rise_power the supply energy from CLK rising until P's
  falling 50 % crossing, fall_power from there until CLK falls (each minus C V^2 / 2);
  CLK's own fall_power the energy of CLK falling. Points whose pulse does not reach
  FULL_SWING of VDD (only above max_capacitance) are not compared: the Liberty's values
  there are extrapolated. max_capacitance: at 0.95 x it the pulse reaches FULL_SWING at
  every index slew, at 1.05 x it not at every one;
- the latch: D -> Q (combinational, positive_unate) with P held at 1; P -> Q
  (rising_edge, non_unate): P rises with D changed while P was low, and Q follows (P
  falling moves nothing: checked); max_capacitance from D -> Q as the combinational
  cells'; leakage per state over D, P and Q: P = 1 by an operating point, P = 0 with Q
  held at 0 and at 1 by a transient (P = 1 with D = Q, P falls, D takes its value) held
  LEAK_HOLD_NS with its current steady (LEAK_STEADY), under plankstack.tools' leakage
  convention; the pulser's CLK = 0 and CLK = 1 by operating points.

Each boundary is bisected on a fixed grid (BISECT_STEPS halvings of its bracket, both
ends checked first). The search starts at the committed Liberty's figure (guesses_of,
bisect()): that only chooses which runs to make; where the verdict is monotone the
boundary is the one the plain halvings find, and a stale guess falls back to them. On
the committed library at tt (the bench forced, against the same bench with the plain
halvings): pl_plat_2's 15 bisections ran 30 probes after their ends instead of 180
(its min_pulse_width at index 2 and 4 lies on the pulse's floor: no probe), pl_pgen_1's
6 ran 14 instead of 72, every boundary on the halvings' grid point (within the 6
digits they printed); CPU seconds of the cell's two sessions 88 -> 52 and 62 -> 36.

Run through plankstack.bench (make bench), which sends a sequential cell here.
"""
import hashlib
import itertools
import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import bench as B
from . import characterise as C
from . import kit, paths, tools
from . import liberty as L
from . import tolerance as T

# the conventions the figures are defined by (module doc)
PUSHOUT = 1.10
SETTLED_PCT = 10.0
MPW_AREA = 0.90
FULL_SWING = 0.98
CONSTRAINT_LOAD = 2             # index_2 of the load index: the output's load in constraint runs
# Pin capacitance: the Liberty's convention (characterise.pincap_points, which seqchar
# follows): the charge at the SDC's input transition, linear between the two index
# points around it, at load index_2[PINCAP_LOAD]; the bench reads its own runs next to
# those two index points and weighs them alike.
# the bench's own choices
CONSTRAINT_POINTS = ((0, 0), (2, 2), (4, 4))   # (data slew, enable slew) index nodes
MPW_POINTS = (0, 2, 4)          # enable / clock slew index nodes of the pulse-width checks
PIN_POWER_POINTS = (0, 2, 4)    # slew index nodes of the pins' own energies (x NEAR_NODE)
MAXCAP_MARGIN = 0.05            # the pulser's max_capacitance: full swing at 0.95 x, not at 1.05 x
GAP_NS = 0.2                    # between one input's edge and the next one's
PIN_POWER_OPTIONS = "reltol=1e-6 trtol=0.1 chgtol=1e-16"   # the pins' own energy runs (see there)
PIN_POWER_DEFAULTS = "reltol=1e-3 trtol=7 chgtol=1e-14"    # ngspice's own, for every other run
FAST_NS = 0.04                  # slew of the edges that only set a state (D while P is low)
PULSE_WAIT_NS = 2.0             # the pulser: CLK high this long after rising (+ settle: the pulse is over)
RESET_WAIT_NS = 1.5             # and low this long after falling (the chain has reset)
DREF_MAX_NS = 1.0               # room for a data-to-output delay in the constraint runs (checked)
CONSTRAINT_TMAX_NS = 0.005      # largest time step of the bisection runs (edges: breakpoints)
TMAX_NS = 0.002                 # largest time step of the table runs: min(ramp / 20, 2 ps + 0.04 ns/pF x load)
TMAX_NS_PER_PF = 0.04
RAMP_STEPS = 20
LEAK_HOLD_NS = 200.0            # a held latch state: transient length before its current is read
LEAK_STEADY = 1e-3              # relative: the held state's current at the end and 10 % earlier
DIRECT_OHM = 1e-3               # the constraint and pulse-width runs: the sources direct
BISECT_STEPS = 12               # halvings of each boundary's bracket (a count): 0.3 to 1.1 ps
GALLOP_STEPS = 4                # warm start: probes stepping away from the guess (1, 2, 4, 8 grid cells)


def kind_of(name, cell_yaml=None):
    """plankstack.funcsim's reading of the cell summary: (kind, roles) or (None, {})."""
    from . import funcsim
    path = Path(cell_yaml) if cell_yaml else tools.cell_summary_path(name)
    return funcsim.sequential_kind(tools.cell_summary(name, path=path))


@dataclass
class SeqResult:
    cell: str
    corner: str
    kind: str
    roles: dict
    values: dict                        # every measurement by name (ns, V, pJ, pF, nW)
    runs: dict = field(default_factory=dict)   # run tag -> its parameters
    fingerprint: str = ""


def _n(x):
    return C.spice_num(x)


def _pwl(points):
    return " ".join(f"{_n(t * 1e-9)} {_n(v)}" for t, v in points)


class Deck:
    """The bench deck of one sequential cell: dut_i (every input behind R_DRIVER_OHM)
    and dut_r (the arc's pin behind the real inverter, the other inputs from ideal
    levels), each on its own supply and ground return."""

    def __init__(self, cell, kind, roles, cor, conv):
        self.cell, self.kind, self.roles, self.cor, self.lib = cell, kind, roles, cor, conv["liberty"]
        self.vdd = cor.vdd
        lib = self.lib
        self.vd, self.vl, self.vu = (self.vdd * lib[k] / 100 for k in
                                     ("delay_threshold_pct", "slew_lower_pct", "slew_upper_pct"))
        self.out = roles["out"]
        # the arc behind the real inverter: the latch's P -> Q (P drives gates; its D drives a
        # transmission gate, module doc), the pulser's CLK -> P
        self.arc_pin = roles["enable"] if kind == "latch" else roles["clock"]
        self.ctl, self.runs = [], {}
        self.guesses = {}       # bisection tag -> where its boundary is expected (ns): bisect()'s warm start

    def ramp(self, slew):
        return C.ramp_ns(slew, self.lib)

    def node(self, pin, d="i"):
        return f"{C.node(pin)}_{d}"

    def netlist(self, driver_pins, d):
        """dut_i (d 'i': every input behind R_DRIVER_OHM) or dut_r (d 'r': the arc's pin
        behind the real inverter, driver_pins its pin order)."""
        n, vdd, cell = _n, self.vdd, self.cell
        net = []
        if d == "r":
            dmap = {"A": "src", "Y": "drv_r", "VPWR": "vdrv", "VPB": "vdrv", "VGND": "0", "VNB": "0"}
            net = [f"Vvdrv vdrv 0 {n(vdd)}", "Vsrc src 0 pwl(0 0 1e-9 0)"]
            net += [f"XDRV{k} {' '.join(dmap[p] for p in driver_pins)} {B.DRIVER_CELL}"
                    for k in range(B.DRIVER_COPIES)]
            net.append("Cdrv drv_r 0 1e-18")
        else:
            for p in cell.inputs:
                q = p.lower()
                net += [f"Vramp_{q} ramp_{q} 0 pwl(0 0 1e-9 0)",
                        f"Rdrv_{q} ramp_{q} drv_i_{q} {n(B.R_DRIVER_OHM)}",
                        f"Vpin_i_{q} drv_i_{q} {self.node(p)} 0"]
        for d in (d,):
            net += [f"Vvdut_{d} vdut_{d} 0 {n(vdd)}", f"Vgdut_{d} gdut_{d} 0 0"]
            if d == "r":
                net.append(f"Vpin_r drv_r {self.node(self.arc_pin, 'r')} 0")
                for p in cell.inputs:
                    if p != self.arc_pin:
                        net.append(f"Vside_{p.lower()}_r {self.node(p, 'r')} 0 pwl(0 0 1e-9 0)")
            pins = {p: (f"vdut_{d}" if p in cell.power else f"gdut_{d}" if p in cell.ground
                        else self.node(p, d)) for p in cell.subckt_pins}
            net.append(f"XDUT_{d} {' '.join(pins[p] for p in cell.subckt_pins)} {cell.name}")
            net.append(f"Cload_{self.out.lower()}_{d} {self.node(self.out, d)} 0 1e-15")
        return net

    # --- control-script pieces
    def drive(self, pin, points):
        self.ctl.append(f"alter @vramp_{pin.lower()}[pwl] = [ {_pwl(points)} ]")

    def level(self, pin, v):
        self.drive(pin, [(0, v), (1, v)])

    def load(self, pf, d="i"):
        self.ctl.append(f"alter cload_{self.out.lower()}_{d} = {_n(pf * 1e-12)}")

    def tran(self, tmax, tend):
        self.ctl.append(f"tran {_n(tmax * 1e-9)} {_n(tend * 1e-9)} 0 {_n(tmax * 1e-9)}")

    def meas(self, line):
        self.ctl.append(f"meas tran {line}")

    def tmax(self, ramp, load):
        return min(ramp / RAMP_STEPS, TMAX_NS + TMAX_NS_PER_PF * load)

    def settle(self, load):
        return B.SETTLE_NS + B.SETTLE_NS_PER_PF * load

    def edge(self, tag, e, ie, pin, w0, w1):
        """plankstack.bench's measures of one edge of the output after pin's edge ie."""
        self.ctl += B._edge_measures(tag, e, ie, self.node(pin), self.node(self.out), "vvdut_i",
                                     f"vpin_i_{pin.lower()}", w0, w1, self.vd, self.vl, self.vu)


# --- the latch ---------------------------------------------------------------------

def latch_runs(dk, mc_pf):
    lib, vdd = dk.lib, dk.vdd
    s_idx, l_idx = lib["index_input_transition_ns"], lib["index_output_load_pf"]
    D, P, Q = dk.roles["data"], dk.roles["enable"], dk.out
    rf = dk.ramp(FAST_NS)
    # D -> Q, P held at 1: every coverage point, both D edges; then max_capacitance
    dk.ctl.append("* D -> Q with P = 1 (transparent)")
    dk.level(P, vdd)
    pts = [(f"dq{i}_{j}", B.near(s_idx, i), B.near(l_idx, j)) for i in range(len(s_idx)) for j in range(len(l_idx))]
    pts += [(f"mc{k}", s_idx[-1], c) for k, c in enumerate(mc_pf)]
    for tag, s, c in pts:
        r = dk.ramp(s)
        st = dk.settle(c)
        t1 = B.T0_NS + r + st
        tend = t1 + r + st
        dk.load(c)
        dk.drive(D, [(0, 0), (B.T0_NS, 0), (B.T0_NS + r, vdd), (t1, vdd), (t1 + r, 0)])
        dk.tran(dk.tmax(r, c), tend)
        dk.edge(tag, 1, "rise", D, B.T0_NS, t1)
        dk.edge(tag, 2, "fall", D, t1, tend)
        dk.runs[tag] = {"what": "D->Q", "slew": s, "load": c, "edges": ["rise", "fall"]}
    # P -> Q: P falls, D moves (fast), P rises (Q rises); again onto Q falling. Between
    # them P falls and Q must not move (rising_edge, not falling)
    dk.ctl.append("* P -> Q: P rises onto a D set while P was low")
    for i, j in itertools.product(range(len(s_idx)), range(len(l_idx))):
        tag, s, c = f"pq{i}_{j}", B.near(s_idx, i), B.near(l_idx, j)
        r = dk.ramp(s)
        st = dk.settle(c)
        ta = B.T0_NS
        tb = ta + r + GAP_NS
        tc = tb + rf + GAP_NS
        td = tc + r + st
        te = td + r + GAP_NS
        tf = te + rf + GAP_NS
        tend = tf + r + st
        dk.load(c)
        dk.drive(P, [(0, vdd), (ta, vdd), (ta + r, 0), (tc, 0), (tc + r, vdd), (td, vdd), (td + r, 0),
                     (tf, 0), (tf + r, vdd)])
        dk.drive(D, [(0, 0), (tb, 0), (tb + rf, vdd), (te, vdd), (te + rf, 0)])
        dk.tran(dk.tmax(r, c), tend)
        dk.edge(tag, 1, "rise", P, tc, td)
        dk.edge(tag, 2, "rise", P, tf, tend)
        dk.edge(tag, 3, "fall", P, td, te)      # P's falling charge (its fall_capacitance)
        for what, w0, w1 in (("closed1", ta, tc), ("closed2", td, tf)):
            dk.meas(f"{tag}_{what}_hi max v({dk.node(Q)}) from={_n(w0 * 1e-9)} to={_n(w1 * 1e-9)}")
            dk.meas(f"{tag}_{what}_lo min v({dk.node(Q)}) from={_n(w0 * 1e-9)} to={_n(w1 * 1e-9)}")
        dk.runs[tag] = {"what": "P->Q", "slew": s, "load": c, "edges": ["rise", "rise"]}
    dk.level(D, 0.0)
    # the pins' own energies: D toggling while P = 0 (Q held at 0); P toggling with D = Q = 0.
    # Their runs under tight tolerances (PIN_POWER_OPTIONS): a pin's rise and fall energies
    # nearly cancel (pl_plat_2's D: -5.8 and +6.3 fJ), and the per-cycle sum a near-zero
    # entry is held by is a tenth of each; under ngspice's own tolerances that sum read 6 %
    # above the characteriser's (123 % of its allowance at tt), under these 0.3 %
    # (26 %; test_bench's cycle-sum case with every energy taken as near zero)
    dk.ctl += ["* the pins' own energies", f"option {PIN_POWER_OPTIONS}"]
    c = l_idx[CONSTRAINT_LOAD]
    dk.load(c)
    for pin in (D, P):
        for i in PIN_POWER_POINTS:
            tag, s = f"pin{pin.lower()}{i}", B.near(s_idx, i)
            r = dk.ramp(s)
            t1 = B.T0_NS + r + dk.settle(c)
            tend = t1 + r + dk.settle(c)
            rf = dk.ramp(FAST_NS)
            if pin == D:   # P falls first (Q held at 0), D rises and falls while P is low
                t0 = B.T0_NS + rf + GAP_NS
                dk.drive(P, [(0, vdd), (B.T0_NS, vdd), (B.T0_NS + rf, 0)])
                dk.drive(D, [(0, 0), (t0, 0), (t0 + r, vdd), (t0 + r + dk.settle(c), vdd),
                             (t0 + 2 * r + dk.settle(c), 0)])
            else:          # D = Q = 0 (P high first: one operating point), P falls and rises
                dk.level(D, 0.0)
                t0 = B.T0_NS
                dk.drive(P, [(0, vdd), (t0, vdd), (t0 + r, 0), (t0 + r + dk.settle(c), 0),
                             (t0 + 2 * r + dk.settle(c), vdd)])
            t1 = t0 + r + dk.settle(c)
            w = (t0, t1, t1 + r + dk.settle(c))
            first = "rise" if pin == D else "fall"
            dk.tran(dk.tmax(r, c), w[2])
            second = "fall" if first == "rise" else "rise"
            for e, (ie, w0, w1) in enumerate(((first, w[0], w[1]), (second, w[1], w[2])), 1):
                dk.ctl += B._edge_measures(tag, e, ie, dk.node(pin), dk.node(pin), "vvdut_i",
                                           f"vpin_i_{pin.lower()}", w0, w1, dk.vd, dk.vl, dk.vu)
                dk.meas(f"{tag}_e{e}_qhi max v({dk.node(Q)}) from={_n(w0 * 1e-9)} to={_n(w1 * 1e-9)}")
            dk.runs[tag] = {"what": f"pin {pin}", "slew": s, "load": c, "pin": pin, "edges": [first, second]}
    dk.ctl.append(f"option {PIN_POWER_DEFAULTS}")
    # setup and hold: the reference delay with D well ahead, then pass/fail runs
    dk.ctl.append("* setup / hold of D against P falling: the reference D -> Q delays (D well ahead); "
                  "from here the sources direct (ideal ramps, as the constraints are defined)")
    dk.ctl += [f"alter rdrv_{p.lower()} = {_n(DIRECT_OHM)}" for p in dk.cell.inputs]
    dk.level(P, vdd)
    for i in sorted({i for i, _ in CONSTRAINT_POINTS}):
        tag, s = f"dref{i}", s_idx[i]
        r = dk.ramp(s)
        t1 = B.T0_NS + r + dk.settle(c)
        tend = t1 + r + dk.settle(c)
        dk.drive(D, [(0, 0), (B.T0_NS, 0), (B.T0_NS + r, vdd), (t1, vdd), (t1 + r, 0)])
        dk.tran(dk.tmax(r, c), tend)
        dk.edge(tag, 1, "rise", D, B.T0_NS, t1)
        dk.edge(tag, 2, "fall", D, t1, tend)
        dk.ctl += [f"let tmp = {tag}_e1_d * 1e9", f'set dref_r{i} = "$&tmp"',
                   f"let tmp = {tag}_e2_d * 1e9", f'set dref_f{i} = "$&tmp"']
        dk.runs[tag] = {"what": "dref", "slew": s, "load": c}
    return dk


def _vars(pairs):
    """Control lines: each (name, expression) evaluated and kept as the variable $name (a
    variable outlives `destroy all`, a vector does not). An expression compares with gt,
    lt, eq: in a `let` line > and < would redirect the output."""
    out = []
    for name, expr in pairs:
        out += [f"let bx = {expr}", f'set {name} = "$&bx"']
    return out


def bisect(dk, tag, lo, hi, body):
    """Bisection of the vector bis_x (ns) between lo (fails) and hi (passes): both ends
    first (tag_oklo, tag_okhi printed), then the boundary on the grid of BISECT_STEPS
    halvings of the bracket (its points lo + k (hi - lo) / 2^BISECT_STEPS); prints tag_hi
    (the passing end of the last cell), tag_lo and tag_runs (the runs after the two
    ends). body: control lines that use bis_x and set the vector ok (1: passes).

    The grid cell is found between integers ka (fails) and kb (passes), at first the
    bracket's ends (0, 2^BISECT_STEPS), by probing k = floor((ka + kb) / 2) until kb =
    ka + 1: from the bracket's ends these are the halvings themselves. With a guess
    (dk.guesses[tag], ns: the committed Liberty's value of the figure; the bench's own
    boundary lies near it when the Liberty passes), the grid point nearest it is probed
    first, then points stepping away from it toward the boundary, 1, 2, 4, 8 cells
    (GALLOP_STEPS probes at most), each narrowing (ka, kb), until one verdict turns; the
    probes by halves then finish what is left. Where the verdict is monotone in bis_x
    (what the bracket's two ends assume) one cell of the grid has a failing lower and a
    passing upper end, and every order of probes that narrows (ka, kb) ends on it: the
    result equals the halvings' without a guess; a guess only chooses which runs are
    made (instead of BISECT_STEPS: 2 or 3 where the guess is within a cell of the
    boundary, at most 5 within 3 cells, 7 within 7), and a stale one costs at most
    GALLOP_STEPS + 1 runs more. When the bracket's failing end passes
    or its passing end fails, no probe runs: the check then takes the pulse's floor or
    refuses the bracket (_boundary), and the halvings' result would be thrown away."""
    count = 2 ** BISECT_STEPS
    step = (hi - lo) / count
    x = lambda k: f"{float(lo):.17g} + ({k}) * {float(step):.17g}"     # noqa: E731

    def probe(indent):
        """body at grid point $bis_k; its verdict narrows (ka, kb), kept in $bis_ok"""
        lines = [f"let bis_x = {x('$bis_k')}"] + body + ['set bis_ok = "$&ok"', "destroy all"]
        lines += _vars([("bis_runs", "$bis_runs + 1")])
        lines += ["if $bis_ok > 0.5", '  set bis_kb = "$bis_k"', "else", '  set bis_ka = "$bis_k"', "end"]
        return [indent + ln for ln in lines]

    lines = [f"* bisection {tag}"]
    for end, v in (("hi", hi), ("lo", lo)):
        lines += [f"let bis_x = {_n(v)}"] + body + [f"echo {tag}_ok{end} = $&ok", f'set bis_ok{end} = "$&ok"',
                                                     "destroy all"]
    lines += ['set bis_ka = "0"', f'set bis_kb = "{count}"', 'set bis_runs = "0"']
    lines += _vars([("bis_go", "($bis_oklo lt 0.5) and ($bis_okhi gt 0.5)")])
    guess = getattr(dk, "guesses", {}).get(tag)
    if guess is not None:
        k0 = min(max(round((guess - lo) / step), 1), count - 1)
        lines += ["if $bis_go > 0.5", f'  set bis_k = "{k0}"'] + probe("  ")
        lines += ["  " + ln for ln in _vars([("bis_dir", "1 - 2 * ($bis_ok gt 0.5)")])]
        lines += ['  set bis_d = "1"', '  set bis_gal = "1"', f"  repeat {GALLOP_STEPS}", "    if $bis_gal > 0.5"]
        lines += ["      " + ln for ln in _vars([
            ("bis_k", f"{k0} + $bis_dir * $bis_d"),
            ("bis_gal", "($bis_k gt $bis_ka) and ($bis_k lt $bis_kb)")])]
        lines += ["      if $bis_gal > 0.5"] + probe("        ")
        # on while the verdict stays the guess's (passing stepping down, failing stepping up)
        lines += ["        " + ln for ln in _vars([("bis_gal", "($bis_dir lt 0) eq ($bis_ok gt 0.5)"),
                                                    ("bis_d", "2 * $bis_d")])]
        lines += ["      end", "    end", "  end", "end"]
    lines += [f"repeat {BISECT_STEPS}"]
    lines += ["  " + ln for ln in _vars([("bis_more", "($bis_go gt 0.5) and (($bis_kb - $bis_ka) gt 1.5)")])]
    lines += ["  if $bis_more > 0.5"]
    lines += ["    " + ln for ln in _vars([("bis_k", "floor(($bis_ka + $bis_kb) / 2)")])] + probe("    ")
    lines += ["  end", "end"]
    lines += [f"let bx = {x('$bis_kb')}", f"echo {tag}_hi = $&bx", f"let bx = {x('$bis_ka')}",
              f"echo {tag}_lo = $&bx", f"echo {tag}_runs = $bis_runs"]
    dk.ctl += lines
    dk.runs[tag] = {"what": "bisection", "lo": lo, "hi": hi, "guess": guess}


def constraint_bisect(dk, tag, kind, edge, i, j):
    """The latch's setup or hold boundary by bisection (module doc), D rising (edge
    'rise') or falling, D's slew index i, P's j, Q loaded with index_2[CONSTRAINT_LOAD]:
    setup: the offset of D's 50 % crossing before P's falling one; hold: after it."""
    lib, vdd = dk.lib, dk.vdd
    s_idx = lib["index_input_transition_ns"]
    D, P, Q = dk.roles["data"], dk.roles["enable"], dk.out
    rd, rp = dk.ramp(s_idx[i]), dk.ramp(s_idx[j])
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    q = dk.node(Q)
    settled = vdd * SETTLED_PCT / 100
    tmax = min(rd / RAMP_STEPS, rp / RAMP_STEPS, CONSTRAINT_TMAX_NS)
    if kind == "setup":
        lo, hi = -(rp / 2 + 0.3), rd / 2 + DREF_MAX_NS + 0.5
        tp = B.T0_NS + 0.1 + max(rp / 2, rd / 2 + hi)
        tdx = f"{_n(tp)} - bis_x"
        tend = tp + rp + rd + DREF_MAX_NS + 0.5
        ok_new = f"(bq_qe gt {_n(vdd - settled)})" if new else f"(bq_qe lt {_n(settled)})"
        ok_dead = f"(bq_qd gt {_n(dk.vd)})" if new else f"(bq_qd lt {_n(dk.vd)})"
        check = [f"meas tran bq_td when v({dk.node(D)})={_n(dk.vd)} {edge}=1",
                 f"let t_dead = bq_td + {PUSHOUT} * $dref_{edge[0]}{i} * 1e-9",
                 "meas tran bq_qd find v(" + q + ") at=$&t_dead",
                 f"meas tran bq_qe find v({q}) at={_n(tend * 0.9999e-9)}",
                 f"let ok = {ok_new} * {ok_dead}"]
    else:
        lo, hi = -(rd / 2 + rp / 2 + DREF_MAX_NS + 0.3), rd / 2 + 0.5
        tp = B.T0_NS + 0.1 + max(rp / 2, rd / 2 - lo)
        tdx = f"{_n(tp)} + bis_x"
        tend = tp + hi + rp + rd + DREF_MAX_NS + 0.5
        ext = "min" if old else "max"
        ok = f"(bq_qx gt {_n(vdd - settled)})" if old else f"(bq_qx lt {_n(settled)})"
        check = [f"meas tran bq_qx {ext} v({q}) from=0 to={_n(tend * 1e-9)}", f"let ok = {ok}"]
    body = [f"let t_a = ({tdx} - {_n(rd / 2)}) * 1e-9", f"let t_b = ({tdx} + {_n(rd / 2)}) * 1e-9",
            f"alter @vramp_{D.lower()}[pwl] = [ 0 {_n(old)} $&t_a {_n(old)} $&t_b {_n(new)} ]",
            f"alter @vramp_{P.lower()}[pwl] = [ {_pwl([(0, vdd), (tp - rp / 2, vdd), (tp + rp / 2, 0)])} ]",
            f"tran {_n(tmax * 1e-9)} {_n(tend * 1e-9)} 0 {_n(tmax * 1e-9)}"] + check
    bisect(dk, tag, lo, hi, body)
    dk.runs[tag].update({"what": kind, "edge": edge, "i": i, "j": j})


def latch_mpw_bisect(dk, tag, j):
    """P's narrowest pulse (50 % to 50 %, slew index j) that writes both a 1 and a 0 (Q
    ends within SETTLED_PCT of VDD of D), by bisection from the pulse's own ramp."""
    lib, vdd = dk.lib, dk.vdd
    s_idx = lib["index_input_transition_ns"]
    D, P, Q = dk.roles["data"], dk.roles["enable"], dk.out
    rp, rf = dk.ramp(s_idx[j]), dk.ramp(FAST_NS)
    lo, hi = rp + 0.001, rp + 1.5
    ta = B.T0_NS
    tb = ta + rp + GAP_NS
    tc = tb + rf + GAP_NS + rp / 2
    tend = tc + hi + rp + 1.5
    settled = vdd * SETTLED_PCT / 100
    body = []
    for new in (1, 0):
        old = 1 - new
        # each run's control vectors anew: a tran makes a new current plot
        body += [f"let t_c = ({_n(tc)} + bis_x - {_n(rp / 2)}) * 1e-9",
                 f"let t_d = ({_n(tc)} + bis_x + {_n(rp / 2)}) * 1e-9",
                 f"alter @vramp_{D.lower()}[pwl] = [ {_pwl([(0, vdd * old), (tb, vdd * old), (tb + rf, vdd * new)])} ]",
                 f"alter @vramp_{P.lower()}[pwl] = [ {_pwl([(0, vdd), (ta, vdd), (ta + rp, 0), (tc - rp / 2, 0), (tc + rp / 2, vdd)])} "
                 f"$&t_c {_n(vdd)} $&t_d 0 ]",
                 f"tran {_n(min(rp / RAMP_STEPS, CONSTRAINT_TMAX_NS) * 1e-9)} {_n(tend * 1e-9)} 0 "
                 f"{_n(min(rp / RAMP_STEPS, CONSTRAINT_TMAX_NS) * 1e-9)}",
                 f"meas tran bq_e{new} find v({dk.node(Q)}) at={_n(tend * 0.9999e-9)}"]
        if new == 1:
            body += [f"let tmp = (bq_e1 gt {_n(vdd - settled)})", 'set ok1 = "$&tmp"',
                     'let bis_x = $bis_x_s']
    body.append(f"let ok = $ok1 * (bq_e0 lt {_n(settled)})")
    body.insert(0, 'set bis_x_s = "$&bis_x"')
    bisect(dk, tag, lo, hi, body)
    dk.runs[tag].update({"what": "mpw", "j": j, "floor": rp})


def latch_leakage(dk):
    """Leakage of every state over D, P and Q: P = 1 (Q = D) by an operating point, P = 0
    with Q held by a transient (module doc)."""
    vdd = dk.vdd
    D, P, Q = dk.roles["data"], dk.roles["enable"], dk.out
    dk.ctl.append(f"option {tools.LEAKAGE_OPTIONS}")
    states = []
    for d in (0, 1):
        tag = f"lk_d{d}p1"
        dk.level(D, vdd * d)
        dk.level(P, vdd)
        dk.ctl += ["op", f"let {tag} = {_n(vdd)} * i(vgdut_i)", f"let {tag}_q = v({dk.node(Q)})",
                   f"print {tag} {tag}_q"]
        states.append((tag, {D: d, P: 1, Q: d}))
    dk.ctl.append("option method=gear")
    for d, q in itertools.product((0, 1), repeat=2):
        tag = f"lk_d{d}p0q{q}"
        dk.drive(P, [(0, vdd), (1.0, vdd), (1.1, 0)])
        dk.drive(D, [(0, vdd * q), (2.0, vdd * q), (2.1, vdd * d)])
        dk.ctl += [f"tran {_n(1e-11)} {_n(LEAK_HOLD_NS * 1e-9)} 0 {_n(LEAK_HOLD_NS * 5e-12)}",
                   f"meas tran {tag} find i(vgdut_i) at={_n(LEAK_HOLD_NS * 1e-9)}",
                   f"meas tran {tag}_early find i(vgdut_i) at={_n(LEAK_HOLD_NS * 0.9e-9)}",
                   f"meas tran {tag}_q find v({dk.node(Q)}) at={_n(LEAK_HOLD_NS * 1e-9)}",
                   f"let {tag} = {_n(vdd)} * {tag}", f"let {tag}_early = {_n(vdd)} * {tag}_early",
                   f"print {tag} {tag}_early"]
        states.append((tag, {D: d, P: 0, Q: q}))
    dk.ctl.append("option gmin=1e-12 method=trap")
    dk.runs["leakage"] = {"states": states}


# --- the pulser ---------------------------------------------------------------------

def pulser_runs(dk, mc_pf):
    lib, vdd = dk.lib, dk.vdd
    s_idx, l_idx = lib["index_input_transition_ns"], lib["index_output_load_pf"]
    K, P = dk.roles["clock"], dk.out
    k_i, p_i = dk.node(K), dk.node(P)
    dk.ctl.append("* CLK rising -> a pulse on P; CLK falling")
    pts = [(f"cp{i}_{j}", B.near(s_idx, i), B.near(l_idx, j)) for i in range(len(s_idx)) for j in range(len(l_idx))]
    pts += [(f"area{i}", s_idx[i], l_idx[CONSTRAINT_LOAD]) for i in MPW_POINTS]
    for tag, s, c in pts:
        r = dk.ramp(s)
        st = dk.settle(c)
        ta = B.T0_NS
        tb = ta + r + PULSE_WAIT_NS + st
        te = tb + r + RESET_WAIT_NS
        dk.load(c)
        dk.drive(K, [(0, 0), (ta, 0), (ta + r, vdd), (tb, vdd), (tb + r, 0)])
        dk.tran(dk.tmax(r, c), te)
        lo, hi = _n(dk.vl), _n(dk.vu)
        dk.ctl += [
            f"meas tran {tag}_sl trig v({k_i}) val={lo} rise=1 targ v({k_i}) val={hi} rise=1",
            f"meas tran {tag}_pk max v({p_i}) from={_n(ta * 1e-9)} to={_n(tb * 1e-9)}",
            f"meas tran {tag}_pz max v({p_i}) from={_n(tb * 1e-9)} to={_n(te * 1e-9)}",
            f"meas tran {tag}_area integ v({p_i}) from={_n(ta * 1e-9)} to={_n(tb * 1e-9)}",
            f"meas tran {tag}_q3 integ i(vvdut_i) from={_n(tb * 1e-9)} to={_n(te * 1e-9)}",
            f"meas tran {tag}_sl3 trig v({k_i}) val={hi} fall=1 targ v({k_i}) val={lo} fall=1",
            f"if {tag}_pk > {_n(FULL_SWING * vdd)}",
            f"  meas tran {tag}_dr trig v({k_i}) val={_n(dk.vd)} rise=1 targ v({p_i}) val={_n(dk.vd)} rise=1",
            f"  meas tran {tag}_df trig v({k_i}) val={_n(dk.vd)} rise=1 targ v({p_i}) val={_n(dk.vd)} fall=1",
            f"  meas tran {tag}_tr trig v({p_i}) val={lo} rise=1 targ v({p_i}) val={hi} rise=1",
            f"  meas tran {tag}_tf trig v({p_i}) val={hi} fall=1 targ v({p_i}) val={lo} fall=1",
            f"  meas tran {tag}_t50 when v({p_i})={_n(dk.vd)} fall=1",
            f"  meas tran {tag}_q1 integ i(vvdut_i) from={_n(ta * 1e-9)} to=$&{tag}_t50",
            f"  meas tran {tag}_q2 integ i(vvdut_i) from=$&{tag}_t50 to={_n(tb * 1e-9)}",
            f"  meas tran {tag}_ta when v({k_i})={lo} rise=1",
            f"  let tw0 = {tag}_ta - abs({tag}_sl) / 3", f"  let tw1 = {tag}_ta + abs({tag}_sl) * 4 / 3",
            f"  meas tran {tag}_qi integ i(vpin_i_{K.lower()}) from=$&tw0 to=$&tw1",
            f"  meas tran {tag}_ta3 when v({k_i})={hi} fall=1",
            f"  let tw0 = {tag}_ta3 - abs({tag}_sl3) / 3", f"  let tw1 = {tag}_ta3 + abs({tag}_sl3) * 4 / 3",
            f"  meas tran {tag}_qi3 integ i(vpin_i_{K.lower()}) from=$&tw0 to=$&tw1",
            "end"]
        if tag.startswith("area"):
            dk.ctl += [f"let tmp = {tag}_area", f'set {tag} = "$&tmp"']
        dk.runs[tag] = {"what": "CLK->P", "slew": s, "load": c}
    # max_capacitance: full swing at (1 - m) x, not at (1 + m) x, at every index slew
    dk.ctl.append("* max_capacitance of P")
    for k, c in enumerate(mc_pf):
        for i, s in enumerate(s_idx):
            tag = f"mc{k}_{i}"
            r = dk.ramp(s)
            tb = B.T0_NS + r + PULSE_WAIT_NS
            dk.load(c)
            dk.drive(K, [(0, 0), (B.T0_NS, 0), (B.T0_NS + r, vdd)])
            dk.tran(CONSTRAINT_TMAX_NS, tb)
            dk.meas(f"{tag}_pk max v({p_i}) from=0 to={_n(tb * 1e-9)}")
            dk.runs[tag] = {"what": "maxcap", "load": c, "i": i}
    dk.load(l_idx[CONSTRAINT_LOAD])


def pulser_mpw_bisect(dk, tag, which, i):
    """CLK's narrowest high ('high') or low ('low') time (50 % to 50 %, slew index i)
    whose pulse keeps MPW_AREA of the integral of v(P) of the full pulse (area<i>), P
    loaded with index_2[CONSTRAINT_LOAD], by bisection from the ramp's own width."""
    lib, vdd = dk.lib, dk.vdd
    s_idx = lib["index_input_transition_ns"]
    K, P = dk.roles["clock"], dk.out
    r = dk.ramp(s_idx[i])
    tc = B.T0_NS + r / 2
    tmax = min(r / RAMP_STEPS, CONSTRAINT_TMAX_NS)
    if which == "high":
        lo, hi = r + 0.001, r + PULSE_WAIT_NS
        tend = tc + hi + r + RESET_WAIT_NS
        head, w0 = [(0, 0), (tc - r / 2, 0), (tc + r / 2, vdd)], 0.0
        lv = (vdd, 0)
        t0 = tc
    else:
        tf = tc + r + PULSE_WAIT_NS
        lo, hi = r + 0.001, r + RESET_WAIT_NS
        tend = tf + hi + r + PULSE_WAIT_NS
        head, w0 = [(0, 0), (tc - r / 2, 0), (tc + r / 2, vdd), (tf - r / 2, vdd), (tf + r / 2, 0)], tf
        lv = (0, vdd)
        t0 = tf
    body = [f"let t_a = ({_n(t0)} + bis_x - {_n(r / 2)}) * 1e-9", f"let t_b = ({_n(t0)} + bis_x + {_n(r / 2)}) * 1e-9",
            f"alter @vramp_{K.lower()}[pwl] = [ {_pwl(head)} $&t_a {_n(lv[0])} $&t_b {_n(lv[1])} ]",
            f"tran {_n(tmax * 1e-9)} {_n(tend * 1e-9)} 0 {_n(tmax * 1e-9)}",
            f"meas tran bq_ar integ v({dk.node(P)}) from={_n(w0 * 1e-9)} to={_n(tend * 1e-9)}",
            f"let ok = (bq_ar ge {MPW_AREA} * $area{i})"]
    bisect(dk, tag, lo, hi, body)
    dk.runs[tag].update({"what": f"mpw {which}", "i": i, "floor": r})


# --- the arc through the real driver -------------------------------------------------

def real_arc(dk, edges):
    """The arc pin driven by the real upstream inverter at the SDC's slew and load, its
    output capacitor calibrated (plankstack.bench's secant); edges: the input edges."""
    lib, vdd = dk.lib, dk.vdd
    slew, load = B.sdc_point()
    a_r, y_r = dk.node(dk.arc_pin, "r"), dk.node(dk.out, "r")
    drv_ramp = C.ramp_ns(B.DRIVER_SLOWDOWN * slew, lib)
    settle = dk.settle(load) + 2 * drv_ramp + (PULSE_WAIT_NS if dk.kind == "pulser" else 0)
    tend = B.T0_NS + drv_ramp + settle
    if dk.kind == "latch":      # P falls, D takes its new value, P rises: Q follows
        rf = dk.ramp(FAST_NS)
        tb = B.T0_NS + drv_ramp + 0.5
        tc = tb + rf + 0.3
        tend = tc + drv_ramp + settle
    tmax = min(C.ramp_ns(slew, lib) / RAMP_STEPS, TMAX_NS + TMAX_NS_PER_PF * load)
    target_s = slew * 1e-9 / lib["slew_derate_from_library"]
    cx_max = 4 * B.FIRST_PROBE_PF_PER_NS * slew
    dk.load(load, "r")
    n = _n
    for e in edges:
        tag = f"arc{e[0]}"
        tran = f"tran {n(tmax * 1e-9)} {n(tend * 1e-9)} 0 {n(tmax * 1e-9)}"
        if dk.kind == "latch":      # e: Q's edge; P rises (the driver's input falls)
            ie = "rise"
            old, new = (0.0, vdd) if e == "rise" else (vdd, 0.0)
            d = dk.roles["data"].lower()
            src = [f"alter @vsrc[pwl] = [ {_pwl([(0, 0), (B.T0_NS, 0), (B.T0_NS + drv_ramp, vdd), (tc, vdd), (tc + drv_ramp, 0)])} ]",
                   f"alter @vside_{d}_r[pwl] = [ {_pwl([(0, old), (tb, old), (tb + rf, new)])} ]"]
        else:
            ie = e
            v0, v1 = (vdd, 0.0) if ie == "rise" else (0.0, vdd)
            src = [f"alter @vsrc[pwl] = [ {B._pwl(v0, v1, B.T0_NS, drv_ramp, None)} ]"]
        lo, hi = (dk.vl, dk.vu) if ie == "rise" else (dk.vu, dk.vl)
        slew_meas = f"meas tran sl trig v({a_r}) val={n(lo)} {ie}=1 targ v({a_r}) val={n(hi)} {ie}=1"
        dk.ctl += [f"* {tag}: real driver, {ie} at the pin"] + src + [
                   *B.calibrate_driver(target_s, cx_max, tran, slew_meas)]
        a, y = a_r, y_r
        dk.ctl += [f"meas tran {tag}_sl trig v({a}) val={n(lo)} {ie}=1 targ v({a}) val={n(hi)} {ie}=1"]
        if dk.kind == "latch":
            dk.ctl.append(f"meas tran {tag}_d trig v({a}) val={n(dk.vd)} {ie}=1 targ v({y}) val={n(dk.vd)} cross=1")
        else:
            dk.ctl += [f"meas tran {tag}_d trig v({a}) val={n(dk.vd)} {ie}=1 targ v({y}) val={n(dk.vd)} rise=1",
                       f"meas tran {tag}_df trig v({a}) val={n(dk.vd)} {ie}=1 targ v({y}) val={n(dk.vd)} fall=1"]
        dk.ctl.append(f"meas tran {tag}_l find v({y}) at={n(tend * 0.9999e-9)}")
        dk.runs[tag] = {"what": "arc", "in_edge": ie, "load": load}


# --- building and running -----------------------------------------------------------

def build(name, cell, kind, roles, cor, conv, mc_pf, guesses=None):
    """The deck text and its runs; mc_pf: the loads of the max_capacitance runs;
    guesses: the bisections' warm starts ({tag: ns}, bisect())."""
    dk = Deck(cell, kind, roles, cor, conv)
    dk.guesses = dict(guesses or {})
    dpins = C.subckt_pins(Path(B._driver_netlist()).read_text(), B.DRIVER_CELL)
    net = dk.netlist(dpins, "i")
    ak = Deck(cell, kind, roles, cor, conv)
    arc_net = ak.netlist(dpins, "r")
    real_arc(ak, ("rise", "fall") if kind == "latch" else ("rise",))
    lib = conv["liberty"]
    s_idx = lib["index_input_transition_ns"]
    if kind == "latch":
        latch_leakage(dk)
        dk.ctl += [f"option {tools.TRANSIENT_SOLVER}", "option gmin=1e-12"]     # after the leakage states
        latch_runs(dk, mc_pf)
        # the constraints are defined with ideal ramps: the sources direct (a transmission-
        # gate input's setup and hold depend on its driver's impedance; R_DRIVER_OHM moves the
        # fastest ones by about 7 ps)
        dk.ctl.append("* setup / hold boundaries, P's min_pulse_width: the sources direct")
        dk.load(lib["index_output_load_pf"][CONSTRAINT_LOAD])
        for kname in ("setup", "hold"):
            for edge in ("rise", "fall"):
                for i, j in CONSTRAINT_POINTS:
                    constraint_bisect(dk, f"{kname[:2]}{edge[0]}{i}_{j}", kname, edge, i, j)
        for j in MPW_POINTS:
            latch_mpw_bisect(dk, f"mpw{j}", j)
    else:
        K = roles["clock"]
        dk.ctl.append(f"option {tools.LEAKAGE_OPTIONS}")
        states = []
        for k in (0, 1):
            dk.level(K, dk.vdd * k)
            dk.ctl += ["op", f"let lk_c{k} = {_n(dk.vdd)} * i(vgdut_i)", f"print lk_c{k}"]
            states.append((f"lk_c{k}", {K: k}))
        dk.runs["leakage"] = {"states": states}
        dk.ctl += [f"option {tools.TRANSIENT_SOLVER}", "option gmin=1e-12"]     # after the leakage states
        pulser_runs(dk, mc_pf)
        dk.ctl += [f"alter rdrv_{p.lower()} = {_n(DIRECT_OHM)}" for p in cell.inputs]
        for which in ("high", "low"):
            for i in MPW_POINTS:
                pulser_mpw_bisect(dk, f"mp{which[0]}{i}", which, i)
    template = B.DECK_TEMPLATE.read_text()
    decks = []
    for files, nl, k in (([cell.netlist], net, dk), ([cell.netlist, B._driver_netlist()], arc_net, ak)):
        decks.append(template.format(cell=cell.name, corner=cor.key, libcorner=cor.libcorner, models=tools.lib_line(cor.process),
                                     includes="\n".join(f'.include "{Path(f).name}"' for f in sorted(set(map(str, files)))),
                                     temp_c=_n(cor.temp_c), netlist="\n".join(nl), control="\n".join(k.ctl)))
    return decks, {**dk.runs, **ak.runs}


def maxcap_loads(lib_group, name, kind):
    """The max_capacitance loads to run: the Liberty's value (latch: reached transition),
    or (1 -/+ MAXCAP_MARGIN) x it (pulser: full swing / not)."""
    c = lib_group.group("cell", name)
    out = next(p for p in c.groups("pin") if p.attr("direction") == "output")
    mc = out.number("max_capacitance")
    return [mc] if kind == "latch" else [mc * (1 - MAXCAP_MARGIN), mc * (1 + MAXCAP_MARGIN)]


def guesses_of(lib_path, name, kind, roles, conv):
    """{bisection tag: ns}: the figure each of the bench's bisections checks, as the
    Liberty file lib_path states it (the committed one), where bisect() starts looking:
    setup_falling / hold_falling of the data pin at CONSTRAINT_POINTS, the enable's or
    the clock's min_pulse_width at MPW_POINTS. Only a choice of which runs to make: the
    verdicts and the boundary are the bench's own (bisect()). {} when the file is
    missing or its index is not the conventions' (nothing to start from)."""
    path = Path(lib_path)
    if not path.is_file():
        return {}
    top = L.read(path)
    s_idx = list(conv["liberty"]["index_input_transition_ns"])
    ns = L.unit_scale(top.attr("time_unit"), "s") / 1e-9
    out = {}
    try:
        c = top.group("cell", name)

        def values(pin, related, ttype, kind):
            tm = _timing(c.group("pin", pin), related, ttype)
            t = L.Table.of(tm[0].group(kind))
            if list(t.index_1) != s_idx or (t.index_2 is not None and list(t.index_2) != s_idx):
                raise ValueError(kind)
            return np.asarray(t.values, dtype=float) * ns
        if kind == "latch":
            D, P = roles["data"], roles["enable"]
            for kname, ttype in (("setup", "setup_falling"), ("hold", "hold_falling")):
                for edge in ("rise", "fall"):
                    v = values(D, P, ttype, f"{edge}_constraint")
                    for i, j in CONSTRAINT_POINTS:
                        out[f"{kname[:2]}{edge[0]}{i}_{j}"] = float(v[i][j])
            v = values(P, P, "min_pulse_width", "rise_constraint").ravel()
            out.update({f"mpw{j}": float(v[j]) for j in MPW_POINTS})
        else:
            K = roles["clock"]
            for which, kname in (("high", "rise_constraint"), ("low", "fall_constraint")):
                v = values(K, K, "min_pulse_width", kname).ravel()
                out.update({f"mp{which[0]}{i}": float(v[i]) for i in MPW_POINTS})
    except (KeyError, IndexError, ValueError):
        return {}
    return out


def simulate(name, lib_group, folder=None, force=False, netlist=None, cell_yaml=None):
    """Run the bench of sequential cell name around the figures of lib_group (the file
    under test: its max_capacitance); returns a SeqResult, cached in
    folder/seqbench_<fingerprint>.json while the decks, the netlists, the model library
    (plankstack.tools) and this code are unchanged. The bisections start from the
    committed Liberty's figures (guesses_of: which runs to make, never the verdicts),
    written into the deck, so the committed Liberty is in the key through them; the
    file under test is not (a damaged copy reads the same session). The folder is held
    (tools.locked) from the cache's read to its write, and the cache written whole
    (tools.write_atomic): two processes never simulate in one folder."""
    kit.check()
    conv = C.conventions()
    cor = B.bench_corner(conv)
    if netlist is None:
        from . import extract
        netlist = extract.extract(name).pex
    cell = C.load_cell(name, cell_yaml, netlist)
    kind, roles = kind_of(name, cell_yaml)
    guesses = guesses_of(C.committed_path(name, cor.libcorner), name, kind, roles, conv)
    decks, runs = build(name, cell, kind, roles, cor, conv, maxcap_loads(lib_group, name, kind), guesses)
    folder = Path(folder) if folder else paths.BUILD / "bench" / name
    h = hashlib.sha256("".join(decks).encode())
    for p in (cell.netlist, B._driver_netlist(), Path(__file__), Path(B.__file__), Path(C.__file__),
              Path(tools.__file__)):
        h.update(Path(p).read_bytes())
    fp = h.hexdigest()
    cache = folder / f"seqbench_{fp[:16]}.json"
    with tools.locked(folder):
        if not force and cache.is_file():
            return SeqResult(**json.loads(cache.read_text()))
        from concurrent.futures import ThreadPoolExecutor
        incl = sorted({str(cell.netlist), str(B._driver_netlist())})
        with ThreadPoolExecutor(max_workers=2) as pool:
            got = list(pool.map(lambda kd: C.run_ngspice(kd[1], folder / kd[0], "seqbench", includes=incl),
                                (("main", decks[0]), ("arc", decks[1]))))
        values = {**got[0][0], **got[1][0]}
        res = SeqResult(name, cor.key, kind, roles, values, runs, fp)
        tools.write_atomic(cache, json.dumps(asdict(res), indent=1, sort_keys=True))
    return res


# --- the check ------------------------------------------------------------------------

@dataclass
class Table1:
    """A one-dimensional Liberty table (over the related pin's transition); at() takes
    (and ignores) a second argument, as plankstack.liberty.Table.at, for energy_finding."""
    index_1: np.ndarray
    values: np.ndarray

    @classmethod
    def of(cls, group):
        vals = np.array([L._floats(a) for a in group.complex("values").args]).ravel()
        return cls(np.array(L._floats(group.complex("index_1").args[0])), vals)

    def at(self, x1, x2=None):
        k = L._bracket(self.index_1, x1)
        u = (x1 - self.index_1[k]) / (self.index_1[k + 1] - self.index_1[k])
        return float((1 - u) * self.values[k] + u * self.values[k + 1])


def table(group):
    """Table (two indices) or Table1 of a Liberty table group."""
    try:
        group.complex("index_2")
        return L.Table.of(group)
    except KeyError:
        return Table1.of(group)


def _timing(pin_group, related, timing_type):
    return [g for g in pin_group.groups("timing")
            if g.attr("related_pin", None) == related and g.attr("timing_type", None) == timing_type]


def _power(pin_group, related):
    return [g for g in pin_group.groups("internal_power") if g.attr("related_pin", None) == related]


class Checker:
    def __init__(self, lib_group, res, conv=None):
        self.conv = conv or C.conventions()
        self.lib = self.conv["liberty"]
        self.cell = lib_group.group("cell", res.cell)
        self.res, self.v = res, res.values
        self.tol = T.tolerance("arc_resimulation")
        self.units = L.Units.of_spec(self.lib["units"])
        self.vdd = B.bench_corner(self.conv).vdd
        self.out = []

    def fail(self, entry, what, detail):
        self.out.append(B.Finding(entry, what, False, detail))

    def ok(self, entry, what, cond, detail):
        self.out.append(B.Finding(entry, what, bool(cond), detail))

    def add(self, entry, what, measured, reference, kind):
        self.out.append(B._finding(entry, what, measured, reference, kind, self.tol))

    def has(self, *names):
        return all(n in self.v for n in names)

    def pin(self, name):
        try:
            return self.cell.group("pin", name)
        except KeyError:
            return None

    def one(self, groups, entry, what):
        if len(groups) != 1:
            self.fail(entry, what, f"{len(groups)} groups in the Liberty, one wanted")
            return None
        return groups[0]

    def tab(self, group, kind, entry, what):
        try:
            return table(group.group(kind))
        except KeyError:
            self.fail(entry, what, f"the group has no {kind} table")
            return None

    # edge samples as plankstack.bench's Sample
    def sample(self, tag, e, in_edge, load, related, pin_only=False):
        """plankstack.bench's Sample of edge e of run tag; pin_only: a pin's own energy
        (the output does not switch: no C V^2 / 2 of the load taken out)."""
        g = lambda n: self.v[f"{tag}_e{e}_{n}"]     # noqa: E731
        level = g("l")
        out_edge = "rise" if level > self.vdd / 2 else "fall"
        q = g("q")
        energy = (-self.vdd * q - (0 if pin_only else 0.5 * load * 1e-12 * self.vdd ** 2)) / self.units.energy
        derate = self.lib["slew_derate_from_library"]
        return B.Sample(tag, in_edge, out_edge, abs(g("sl")) * 1e9 * derate, load, g("d") * 1e9,
                        abs(g("tr")) * 1e9 * derate, energy, abs(g("qi")) / self.vdd / self.units.capacitance, related)

    def energy(self, entry, kind, s, other, tab, other_tab, extra=None, other_extra=None):
        """plankstack.bench.energy_finding of the bench's edge energy against the table
        (plus extra: the related pin's own energy table, taken out of the arc's)."""
        class Sum:
            def __init__(self, a, b):
                self.a, self.b = a, b
                self.values = a.values

            def at(self, x1, x2):
                return self.a.at(x1, x2) + (self.b.at(x1) if self.b is not None else 0.0)
        t, ot = Sum(tab, extra), Sum(other_tab, other_extra)
        big = lambda x: float(np.max(np.abs(x.values))) if x is not None else 0.0     # noqa: E731
        floor = B.ENERGY_FLOOR_FRACTION * (big(tab) + big(extra))
        f = B.energy_finding(kind, s, t, other, ot, floor, self.tol)
        f.entry = entry
        self.out.append(f)


def check(lib_group, res, conv=None):
    """Compare a sequential cell's Liberty (parsed) with its bench result; a list of
    plankstack.bench Findings, each one comparison."""
    ck = Checker(lib_group, res, conv)
    (check_latch if res.kind == "latch" else check_pulser)(ck)
    return ck.out


def _leakage(ck, states):
    """Each leakage_power group against the one bench state its `when` names, every state
    named once, and cell_leakage_power against the mean."""
    lk = ck.cell.groups("leakage_power")
    bench = {tag: ck.v[tag] / ck.units.leakage_power for tag, _ in states}
    for grp in lk:
        when = grp.attr("when", None)
        at = [tag for tag, st in states if B.holds(when, st)]
        if len(at) != 1:
            ck.fail("leakage", f"leakage_power when {when}", f"names {len(at)} states of the bench, not one")
            continue
        ck.add("leakage", f"leakage_power when {when} (bench {at[0]})", bench[at[0]], grp.number("value"), "leakage")
    for tag, st in states:
        n = sum(B.holds(g.attr("when", None), st) for g in lk)
        ck.ok("leakage", f"state {tag}", n == 1, f"in {n} leakage_power groups, not one")
    mean = sum(bench.values()) / len(bench)
    ck.add("leakage", f"cell_leakage_power (mean of the bench's {len(bench)} states)", mean,
           ck.cell.number("cell_leakage_power"), "leakage")


def _boundary(ck, entry, what, tag, value, floor=None):
    """A bisected boundary (the bench's passing end) against the Liberty's value: within
    the arc tolerance max(5 %, 2 ps), i.e. the value plus that margin passes the bench's
    criterion and the value minus it fails; at the pulse's own ramp (floor) the value
    must be that floor."""
    if not ck.has(f"{tag}_hi", f"{tag}_okhi", f"{tag}_oklo"):
        ck.fail(entry, what, f"the bench gave no boundary {tag}")
        return
    if ck.v[f"{tag}_okhi"] < 0.5:
        ck.fail(entry, what, f"the bench's bracket end {ck.res.runs[tag]['hi']} ns does not pass")
        return
    bench = ck.v[f"{tag}_hi"]
    if ck.v[f"{tag}_oklo"] > 0.5:
        if floor is None:
            ck.fail(entry, what, f"the bench's bracket end {ck.res.runs[tag]['lo']} ns passes")
            return
        bench = floor
        what += " (at the pulse's own ramp)"
    ck.add(entry, f"{what}: bench boundary {bench:.5f} ns", value, bench, "time")


def check_latch(ck):
    D, P, Q = ck.res.roles["data"], ck.res.roles["enable"], ck.res.roles["out"]
    lib = ck.lib
    s_idx, l_idx = lib["index_input_transition_ns"], lib["index_output_load_pf"]
    qpin, dpin, ppin = ck.pin(Q), ck.pin(D), ck.pin(P)
    if None in (qpin, dpin, ppin):
        ck.fail("pins", f"{D} {P} {Q}", "a pin is missing from the Liberty")
        return
    # the latch group
    try:
        lt = ck.cell.group("latch")
        ck.ok("latch", "latch group", lt.attr("enable", None) == P and lt.attr("data_in", None) == D,
              f"enable {lt.attr('enable', None)}, data_in {lt.attr('data_in', None)}; bench: enable {P}, data {D}")
    except KeyError:
        ck.fail("latch", "latch group", "no latch group")
    ck.ok("clock", f"{P} clock", ppin.attr("clock", None) == "true", f"clock {ppin.attr('clock', None)}")
    # the pins' own energies (1-D over slew)
    pin_e = {}
    for pin, pg in ((D, dpin), (P, ppin)):
        ip = [g for g in pg.groups("internal_power")]
        g = ck.one(ip, "pin_power", f"{pin} internal_power")
        if g is None:
            continue
        tabs = {k: ck.tab(g, f"{k}_power", "pin_power", f"{pin} {k}_power") for k in ("rise", "fall")}
        if None in tabs.values():
            continue
        pin_e[pin] = tabs
        for i in PIN_POWER_POINTS:
            tag = f"pin{pin.lower()}{i}"
            run = ck.res.runs[tag]
            s = {e: ck.sample(tag, k, e, run["load"], pin, pin_only=True) for k, e in enumerate(run["edges"], 1)}
            for e in ("rise", "fall"):
                other = s["fall" if e == "rise" else "rise"]
                s[e].target = other.target = tag
                # the output must not move: a pin's own energy, Q held
                if pin == D:
                    peak = ck.v[f"{tag}_e{run['edges'].index(e) + 1}_qhi"]
                    ck.ok("pin_power", f"{tag} {Q} held at 0 while {D} moves behind {P} = 0",
                          peak < ck.vdd * SETTLED_PCT / 100, f"{Q} peaked at {peak:.3g} V")
                ck.energy("pin_power", f"{pin} {e}_power", _flip(s[e]), _flip(other), tabs[e], tabs[_o(e)])
    # D -> Q and P -> Q
    arcs = ((D, "combinational", "positive_unate", "dq", "D->Q"), (P, "rising_edge", "non_unate", "pq", "P->Q"))
    for rel, ttype, sense, prefix, name in arcs:
        tm = ck.one(_timing(qpin, rel, ttype), "arcs", f"{rel} -> {Q} {ttype}")
        ips = _power(qpin, rel)
        ip = ck.one(ips, "arcs", f"{rel} -> {Q} internal_power")
        samples = []
        for i, j in itertools.product(range(len(s_idx)), range(len(l_idx))):
            tag = f"{prefix}{i}_{j}"
            run = ck.res.runs[tag]
            ies = run["edges"]
            samples += [ck.sample(tag, e, ies[e - 1], run["load"], rel) for e in (1, 2)]
        # what the bench sees: Q's edges after the related pin's edges
        seen = {(s.in_edge, s.out_edge) for s in samples}
        want = {("rise", "rise"), ("fall", "fall")} if rel == D else {("rise", "rise"), ("rise", "fall")}
        bench_sense = "positive_unate" if rel == D else "non_unate"
        ck.ok("timing_sense", f"{rel} -> {Q}: bench sees {sorted(seen)}", seen == want, f"wanted {sorted(want)}")
        if tm is not None:
            ck.ok("timing_sense", f"{rel} -> {Q} timing_sense", tm.attr("timing_sense", None) == bench_sense,
                  f"Liberty {tm.attr('timing_sense', None)}, bench {bench_sense}")
        if rel == P:
            # P falling moves nothing (the edge is the rising one)
            held = True
            for i, j in itertools.product(range(len(s_idx)), range(len(l_idx))):
                tag = f"pq{i}_{j}"
                for what, lvl in (("closed1", 0.0), ("closed2", ck.vdd)):
                    hi, lo = ck.v[f"{tag}_{what}_hi"], ck.v[f"{tag}_{what}_lo"]
                    held &= max(abs(hi - lvl), abs(lo - lvl)) < ck.vdd * SETTLED_PCT / 100
            ck.ok("timing_type", f"{P} -> {Q}: {P} falling and {D} moving while {P} is low leave {Q}", held,
                  "Q moved while P was low")
        if tm is None:
            continue
        ck.ok("timing_type", f"{rel} -> {Q} timing_type {tm.attr('timing_type', None)}", True, "")
        for kind in C.TIME_TABLES:
            edge = "rise" if "rise" in kind else "fall"
            t = ck.tab(tm, kind, "arcs", f"{rel} -> {Q} {kind}")
            if t is None:
                continue
            for s in samples:
                if s.out_edge != edge:
                    continue
                got = s.delay_ns if kind.startswith("cell") else s.transition_ns
                entry = kind if rel == D else f"{P}->{Q} {kind}"
                ck.add(entry, f"{rel}->{Q} {kind} [{s.target}] slew {s.slew_ns:.4f} ns load {s.load_pf:.5f} pF",
                       got, t.at(s.slew_ns, s.load_pf), "time")
        if ip is None or rel not in pin_e:
            continue
        tabs = {k: ck.tab(ip, f"{k}_power", "arcs", f"{rel} -> {Q} {k}_power") for k in ("rise", "fall")}
        if None in tabs.values():
            continue
        for s in samples:
            e = s.out_edge
            other = next(o for o in samples if o.target == s.target and o.out_edge != e)
            # the related pin's own energy for its edge: D's edge is Q's; P rises for both
            pe = pin_e[rel][s.in_edge]
            oe = pin_e[rel][other.in_edge]
            entry = f"{e}_power" if rel == D else f"{P}->{Q} {e}_power"
            ck.energy(entry, f"{e}_power {rel}->{Q}", s, other, tabs[e], tabs[_o(e)], pe, oe)
    # pin capacitances at the coverage points next to the Liberty's two points, weighed as
    # the Liberty weighs them: D on its D -> Q runs (both edges), P on its P -> Q runs
    # (rising onto Q switching, and falling)
    (i0, i1), u, cj = C.pincap_points()
    for pin, pg, pre, edges in ((D, dpin, "dq", ((1, "rise"), (2, "fall"))),
                                (P, ppin, "pq", ((1, "rise"), (3, "fall")))):
        for e, ie in edges:
            attr = f"{ie}_capacitance"
            tags = [f"{pre}{i}_{cj}" for i in (i0, i1)]
            if not all(ck.has(f"{t}_e{e}_qi", f"{t}_e{e}_sl") for t in tags):
                ck.fail("pin_capacitance", f"{pin} {attr}", f"the bench measured no charge in {' or '.join(tags)}")
                continue
            caps = [abs(ck.v[f"{t}_e{e}_qi"]) / ck.vdd / ck.units.capacitance for t in tags]
            slews = [abs(ck.v[f"{t}_e{e}_sl"]) * 1e9 for t in tags]
            cap = (1 - u) * caps[0] + u * caps[1]
            ck.add("pin_capacitance", f"{pin} {attr} (bench {tags[0]}, {tags[1]} at slews {slews[0]:.4f}, "
                   f"{slews[1]:.4f} ns, weights {1 - u:.3f}, {u:.3f})", cap, pg.number(attr), "capacitance")
        mean = (pg.number("rise_capacitance") + pg.number("fall_capacitance")) / 2
        ck.out.append(B._finding("pin_capacitance", f"{pin} capacitance = mean of rise and fall", pg.number("capacitance"),
                                 mean, "capacitance", T.tolerance("committed_vs_regenerated_liberty")))
    # setup / hold / min_pulse_width
    for kname, ttype in (("setup", "setup_falling"), ("hold", "hold_falling")):
        tm = ck.one(_timing(dpin, P, ttype), kname, f"{D} {ttype} related {P}")
        if tm is None:
            continue
        for edge in ("rise", "fall"):
            t = ck.tab(tm, f"{edge}_constraint", kname, f"{D} {ttype} {edge}_constraint")
            if t is None:
                continue
            for i, j in CONSTRAINT_POINTS:
                tag = f"{kname[:2]}{edge[0]}{i}_{j}"
                _boundary(ck, kname, f"{ttype} {edge}_constraint [{i}][{j}] ({D} {s_idx[i]} ns, {P} {s_idx[j]} ns)",
                          tag, float(t.values[i][j]))
    tm = ck.one(_timing(ppin, P, "min_pulse_width"), "min_pulse_width", f"{P} min_pulse_width")
    if tm is not None:
        t = ck.tab(tm, "rise_constraint", "min_pulse_width", f"{P} min_pulse_width rise_constraint")
        if t is not None:
            for j in MPW_POINTS:
                _boundary(ck, "min_pulse_width", f"{P} high [{j}] ({s_idx[j]} ns)", f"mpw{j}",
                          float(t.values[j]), ck.res.runs[f"mpw{j}"]["floor"])
    _leakage(ck, ck.res.runs["leakage"]["states"])
    _maxcap_latch(ck, qpin)
    _arc(ck, qpin, P, "rising_edge", ("rise", "fall"))


def _o(e):
    return "fall" if e == "rise" else "rise"


def _flip(s):
    """A pin-energy sample as energy_finding takes it: its out_edge is the pin's edge."""
    return B.Sample(s.target, s.in_edge, s.in_edge, s.slew_ns, s.load_pf, s.delay_ns, s.transition_ns,
                    (s.energy_pj + 0.5 * s.load_pf * 0 * 0), s.pin_cap_pf, s.related)


def _maxcap_latch(ck, qpin):
    mc = qpin.number("max_capacitance")
    runs = [t for t, r in ck.res.runs.items() if t.startswith("mc") and abs(r["load"] - mc) <= 1e-9 * mc]
    if not runs:
        ck.fail("max_capacitance", f"{mc:.5g} pF", "the bench did not simulate this load")
        return
    s = [ck.sample(runs[0], e, ie, mc, "") for e, ie in ((1, "rise"), (2, "fall"))]
    ck.add("max_capacitance", f"transition at max_capacitance {mc:.5g} pF", max(x.transition_ns for x in s),
           ck.lib["default_max_transition_ns"], "time")


def _arc(ck, out_pin, rel, ttype, edges):
    """The arc through the real driver at the SDC point: its cell_rise / cell_fall (the
    latch's D -> Q on both D edges; the pulser's CLK rising to P rising, timing_type
    combinational_rise, and to P falling, combinational_fall)."""
    for ie in edges:
        tag = f"arc{ie[0]}"
        if not ck.has(f"{tag}_sl", f"{tag}_d"):
            ck.fail("arc", tag, "the bench measured no arc")
            continue
        slew = abs(ck.v[f"{tag}_sl"]) * 1e9 * ck.lib["slew_derate_from_library"]
        load = ck.res.runs[tag]["load"]
        if ck.res.kind == "latch":
            outs = [("rise" if ck.v[f"{tag}_l"] > ck.vdd / 2 else "fall", ttype, f"{tag}_d")]
        else:
            outs = [("rise", "combinational_rise", f"{tag}_d"), ("fall", "combinational_fall", f"{tag}_df")]
        for out_edge, tt, key in outs:
            tms = _timing(out_pin, rel, tt)
            if len(tms) != 1 or key not in ck.v:
                ck.fail("arc", f"{rel} -> {out_pin.name} {tt}", f"{len(tms)} groups, measured: {key in ck.v}")
                continue
            t = ck.tab(tms[0], f"cell_{out_edge}", "arc", f"{rel} cell_{out_edge}")
            if t is not None:
                ck.add("arc", f"arc {rel}->{out_pin.name} cell_{out_edge} at slew {slew:.4f} ns load {load:.4f} pF",
                       ck.v[key] * 1e9, t.at(slew, load), "time")


def check_pulser(ck):
    K, P = ck.res.roles["clock"], ck.res.roles["out"]
    lib = ck.lib
    s_idx, l_idx = lib["index_input_transition_ns"], lib["index_output_load_pf"]
    kpin, ppin = ck.pin(K), ck.pin(P)
    if None in (kpin, ppin):
        ck.fail("pins", f"{K} {P}", "a pin is missing from the Liberty")
        return
    ck.ok("clock", f"{K} clock", kpin.attr("clock", None) == "true", f"clock {kpin.attr('clock', None)}")
    # what the bench sees at every point (the "pulse" entries): P low before CLK rises,
    # one high pulse after it, nothing when CLK falls
    ck.ok("pulse_clock", f"{P} pulse_clock", ppin.attr("pulse_clock", None) == "rise_triggered_high_pulse",
          f"Liberty {ppin.attr('pulse_clock', None)}, bench rise_triggered_high_pulse")
    mc = ppin.number("max_capacitance")
    groups = {}
    for edge, sense in (("rise", "positive_unate"), ("fall", "negative_unate")):
        tm = ck.one(_timing(ppin, K, f"combinational_{edge}"), "timing_type", f"{K} -> {P} combinational_{edge}")
        if tm is None:
            continue
        groups[edge] = tm
        seen = sum(f"{t}_d{edge[0]}" in ck.v for t in ck.res.runs if t.startswith("cp"))
        ck.ok("timing_type", f"{K} -> {P} combinational_{edge}: the bench times P {edge} from {K} rising", seen > 0,
              f"at {seen} points")
        # the bench: P rises after CLK rises (positive), and falls after it (negative)
        ck.ok("timing_sense", f"{K} -> {P} combinational_{edge}", tm.attr("timing_sense", None) == sense,
              f"Liberty {tm.attr('timing_sense', None)}, bench {sense} (P {edge}s after {K} rises)")
    ip = ck.one(_power(ppin, K), "power", f"{K} -> {P} internal_power")
    ptabs = {}
    if ip is not None:
        ptabs = {k: ck.tab(ip, f"{k}_power", "power", f"{K} -> {P} {k}_power") for k in ("rise", "fall")}
    units = ck.units
    compared = 0
    for i, j in itertools.product(range(len(s_idx)), range(len(l_idx))):
        tag = f"cp{i}_{j}"
        run = ck.res.runs[tag]
        c = run["load"]
        slew = abs(ck.v[f"{tag}_sl"]) * 1e9 * lib["slew_derate_from_library"]
        full = ck.v[f"{tag}_pk"] > FULL_SWING * ck.vdd
        where = f"[{tag}] slew {slew:.4f} ns load {c:.5f} pF"
        ck.ok("pulse", f"no pulse after {K} falls {where}", ck.v[f"{tag}_pz"] < ck.vdd * SETTLED_PCT / 100,
              f"P peaked at {ck.v[f'{tag}_pz']:.3g} V")
        if not full:
            ck.ok("pulse", f"a full pulse {where}", c > mc,
                  f"peak {ck.v[f'{tag}_pk']:.3g} V below {FULL_SWING} VDD below max_capacitance {mc:.4g} pF")
            # beyond max_capacitance the pulse collapses: each value there must be the
            # linear extrapolation in load of the two below (the characteriser's rule)
            if c > mc and j >= 2:
                f = (l_idx[j] - l_idx[j - 1]) / (l_idx[j - 1] - l_idx[j - 2])
                tabs = [(tm, k, "time") for e, tm in groups.items() for k in (f"cell_{e}", f"{e}_transition")]
                tabs += [(ip, f"{k}_power", "energy") for k in ptabs] if ip is not None else []
                for g, kind, fig in tabs:
                    t = ck.tab(g, kind, kind, f"{K} -> {P} {kind}")
                    if t is None:
                        continue
                    v = t.values
                    ck.add(kind, f"{kind} [{i}][{j}] beyond max_capacitance: the extrapolation of [{i}][{j - 1}], "
                           f"[{i}][{j - 2}]", float(v[i][j]), float(v[i][j - 1] + f * (v[i][j - 1] - v[i][j - 2])), fig)
            continue
        compared += 1
        meas = {"rise": (ck.v[f"{tag}_dr"] * 1e9, abs(ck.v[f"{tag}_tr"]) * 1e9),
                "fall": (ck.v[f"{tag}_df"] * 1e9, abs(ck.v[f"{tag}_tf"]) * 1e9)}
        for edge, tm in groups.items():
            for kind, got in ((f"cell_{edge}", meas[edge][0]), (f"{edge}_transition", meas[edge][1])):
                t = ck.tab(tm, kind, kind, f"{K} -> {P} {kind}")
                if t is not None:
                    ck.add(kind, f"{kind} {where}", got, t.at(slew, c), "time")
        e = {"rise": (-ck.vdd * ck.v[f"{tag}_q1"] - 0.5 * c * 1e-12 * ck.vdd ** 2) / units.energy,
             "fall": (-ck.vdd * ck.v[f"{tag}_q2"] - 0.5 * c * 1e-12 * ck.vdd ** 2) / units.energy}
        if ptabs and None not in ptabs.values():
            s = {k: B.Sample(tag, "rise", k, slew, c, 0, 0, e[k], 0, K) for k in e}
            for k in e:
                ck.energy(f"{k}_power", f"{k}_power", s[k], s[_o(k)], ptabs[k], ptabs[_o(k)])

    # CLK's capacitances at the two runs next to the Liberty's points, weighed as it weighs them
    (i0, i1), u, cj = C.pincap_points()
    tags = [f"cp{i}_{cj}" for i in (i0, i1)]
    for attr, q in (("rise_capacitance", "qi"), ("fall_capacitance", "qi3")):
        if not all(ck.has(f"{t}_{q}") for t in tags):
            ck.fail("pin_capacitance", f"{K} {attr}", f"the bench measured no charge in {' or '.join(tags)}")
            continue
        caps = [abs(ck.v[f"{t}_{q}"]) / ck.vdd / units.capacitance for t in tags]
        ck.add("pin_capacitance", f"{K} {attr} (bench {tags[0]}, {tags[1]}, weights {1 - u:.3f}, {u:.3f})",
               (1 - u) * caps[0] + u * caps[1], kpin.number(attr), "capacitance")
    mean = (kpin.number("rise_capacitance") + kpin.number("fall_capacitance")) / 2
    ck.out.append(B._finding("pin_capacitance", f"{K} capacitance = mean of rise and fall",
                             kpin.number("capacitance"), mean, "capacitance",
                             T.tolerance("committed_vs_regenerated_liberty")))
    ck.ok("pulse", "points compared", compared >= len(s_idx) * (len(l_idx) - 1), f"{compared} full pulses")
    # CLK's own fall energy
    kip = ck.one(kpin.groups("internal_power"), "pin_power", f"{K} internal_power")
    if kip is not None:
        t = ck.tab(kip, "fall_power", "pin_power", f"{K} fall_power")
        if t is not None:
            for i in range(len(s_idx)):
                tag = f"cp{i}_{C.PINCAP_LOAD}"
                slew = abs(ck.v[f"{tag}_sl3"]) * 1e9 * lib["slew_derate_from_library"]
                got = -ck.vdd * ck.v[f"{tag}_q3"] / units.energy
                ck.add("pin_power", f"{K} fall_power [{tag}] slew {slew:.4f} ns", got, t.at(slew), "energy")
    # CLK min_pulse_width high and low
    tm = ck.one(_timing(kpin, K, "min_pulse_width"), "min_pulse_width", f"{K} min_pulse_width")
    if tm is not None:
        for which, kind in (("high", "rise_constraint"), ("low", "fall_constraint")):
            t = ck.tab(tm, kind, "min_pulse_width", f"{K} min_pulse_width {kind}")
            if t is None:
                continue
            for i in MPW_POINTS:
                tag = f"mp{which[0]}{i}"
                _boundary(ck, "min_pulse_width", f"{K} {which} [{i}] ({s_idx[i]} ns)", tag, float(t.values[i]),
                          ck.res.runs[tag]["floor"])
    # max_capacitance: full swing at (1 - m) x at every slew, not at (1 + m) x at some
    lo_c, hi_c = mc * (1 - MAXCAP_MARGIN), mc * (1 + MAXCAP_MARGIN)
    for c, want in ((lo_c, True), (hi_c, False)):
        tags = [t for t, r in ck.res.runs.items() if r.get("what") == "maxcap" and abs(r["load"] - c) <= 1e-9 * c]
        if len(tags) != len(s_idx):
            ck.fail("max_capacitance", f"{c:.5g} pF", "the bench did not simulate this load at every slew")
            continue
        full = [ck.v[f"{t}_pk"] > FULL_SWING * ck.vdd for t in tags]
        ck.ok("max_capacitance", f"pulse at {c:.5g} pF ({'1 -' if want else '1 +'} {MAXCAP_MARGIN} x max_capacitance)",
              all(full) if want else not all(full), f"full swing at {sum(full)} of {len(full)} slews")
    _leakage(ck, ck.res.runs["leakage"]["states"])
    _arc(ck, ppin, K, "combinational_rise", ("rise",))
