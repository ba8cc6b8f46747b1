"""Function check of each cell on its Magic R+C netlist (.pex.spice).

Logic cells: ngspice runs the .pex netlist at every function corner of
flow/signoff/corners.yaml (model corner, supply and temperature from there), one
ngspice session per corner holding one instance per load (LOADS_F) and one timed
instance at the SDC's load, driven by the vectors in tests/cases/funcsim/<cell>.vec
(every input a linear ramp whose 20-80 % time is the SDC's input transition). Each
output is sampled at the end of every vector period and read as a logic level
(classify()); the sequence must equal Icarus Verilog's run of the cell's model
cells/<cell>/<cell>.v on the same vectors, sampled at the same instants.

Levels alone cannot tell two inputs of a symmetric function apart (A and D of a
NAND4 swapped). So every timed edge (timed_edges(): one input moves, the others
sit where a Liberty arc of that input puts them, characterise.arcs_of, and the
output follows; a non-unate input, a mux's select, has one arc per sense, each its
own `when`) is also timed at the timed instance, 50 % in to 50 % out, and held
to the Verilog model's specify delay of that arc (the state-dependent path
`if (<when>) (S => Y)` where the pin pair has several, else the plain path;
plankstack.specify writes it from the Liberty at the same point: SDC input
transition 0.10 ns, load 0.010 pF; typ from tt, max from ss) within
DELAY_TOLERANCE, 10 % or 2 ps, whichever is larger.
Why 10 % and not the spec's 5 % for re-simulating an arc: the specify delay is the
Liberty table interpolated (bilinear, as STA does) between the index points 0.04 and
0.15 ns, 0.008 and 0.032 pF, and at the SDC point that interpolation itself is off by
up to 7.5 % (pl_inv_4 tt cell_fall: 42.4 ps from the table, 45.6 ps simulated at the
point, while the same measurement at the index point 0.15 ns / 0.008 pF gives
47.29 ps against the table's 47.30 ps); and the inner nodes of a stack, held here 1
to 3 periods before an edge where the characteriser starts from the DC operating
point, move the falling edges of pl_nand4_4 by -1 to -4 %. The worst of the
library's edges is 7.5 % off (tt) and 5.9 % (ss); an input moved to another position of
pl_nand4_4's stack moves its arc by 16.6 % to 36.9 %. 10 % sits between the two.

The vectors are written by write_vectors() (`make update-vectors`, or
python3 -m plankstack.funcsim --write-vectors), never silently: every input state
in Gray order, then each input falling and rising three times in its arc's side
state, with holds (generate_vectors()). check_logic() refuses vectors that do not
cover (vector_coverage()).

Cells without logic (class welltap / spacer in <cell>.cell.yaml) get DC tests
instead (ngspice operating point, one session per deck):
  both:    no device in the .lvs or .pex netlist; every pair of the cell's pins
           (from its own .pex netlist) above ISOLATION_MIN_OHMS (1 V across the pair).
  welltap: the tap's pins are only VGND and VPWR (its wells carry no label: Magic
           8.3.629's extresist crashes on a well port shorted to a rail port), so its
           job is tested where it is done: a row N | tap | N, N the library's first
           core cell (by name), flattened and labelled only on the rails, is extracted
           with R and C; from every device body of the neighbours (their nwell or
           pwell, which reach a rail only through the tap) to its rail the R network
           must measure below TAP_MAX_OHMS (1 mA forced into the body node, the rail
           held at 0 V), and VPWR to VGND above ISOLATION_MIN_OHMS. The same row with
           a filler in place of the tap fails (tests/test_funcsim.py).

A logic cell's check runs in its run folder build/func/<cell> (run_folder), which `make
func` and tests/test_funcsim.py share: its result is kept there (result.json) under the
fingerprint of every input it reads (fingerprint()), computed under the folder's lock,
and read again while they are unchanged. A damaged copy's check runs in a folder of its
own.

Run: PYTHONPATH=flow python3 -m plankstack.funcsim [cell ...]; exit 1 on a failure.
     PYTHONPATH=flow python3 -m plankstack.funcsim --write-vectors [cell ...]  rewrite the
     cells' tests/cases/funcsim/<cell>.vec from generate_vectors()
"""
import hashlib
import itertools
import json
import re
import subprocess
import sys
import types
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import characterise, extract, kit, paths, signoff, specify, tolerance, tools

VECTORS = paths.ROOT / "tests" / "cases" / "funcsim"

# Stimulus: each vector is held for PERIOD_NS; inputs move with linear ramps at the
# start of the period, 20-80 % in the SDC's input transition (ramp_ns()); outputs are
# sampled at SAMPLE_AT of the period, i.e. at its end, just before the next vector.
PERIOD_NS = 2.0
SAMPLE_AT = 0.95
LOADS_F = (2e-15, 32e-15)          # output loads: one instance per load in each deck
# The timed instance is loaded with the SDC's set_load; its edges are held to the
# specify delays within this (plankstack.tolerance's form: max(relative x specify,
# absolute_ps)); why 10 %, see the module doc.
DELAY_TOLERANCE = {"relative": 0.10, "absolute_ps": 2.0}

# Time steps of the decks' transient (logic_deck): the print step, and the largest
# internal step ngspice may take (without one it takes min(print step, run / 50), so
# every deck crawled at 2 ps). ngspice's own error control (its default reltol and
# trtol) sets the step below TRAN_MAX_PS, and every PWL corner of the inputs is a
# breakpoint it lands on. The print step matters little here (the .measure lines read
# the computed points): 10 ps in its place, in the run below, moved no delay by more than
# 0.001 ps and no level by 0.01 mV, in the same time.
# The run behind 10 ps (a survey made with this change, on the library as it stood): the
# function check of each of the library's five logic cells and
# of each damaged copy tests/test_funcsim.py checks (pl_inv_4 without its poly contact
# and with the cell.yaml function wrong, pl_plat_2 without x's poly contact and with the
# keeper cut, pl_pgen_1 without c3's poly contact, pl_nand4_4 with A and D swapped and
# with n2 cut, pl_tgmux2_2 with A0 and S swapped), 13 checks at tt and ss, once with
# `.tran 2p T 0 10p` and once with a 0.5 ps reference (`.tran 0.5p T 0 0.5p`):
#  - every verdict the same, and every failure the same (vector, corner, load, arc);
#  - each timed delay within 0.50 ps of the reference, at most 5.4 % of the check's
#    tolerance (max(10 % x specify, 2 ps); pl_inv_4 tt A -> Y fall, 0.23 ps), where the
#    library's delays sit at least 25.6 % of that tolerance from its edge; the one
#    exception, pl_pgen_1 with c3 floating, has delays of 0.76 to 6.3 ns against
#    specify delays of 0.21 to 1.49 ns (every one fails) and differs by up to 4.7 ps
#    (the 2 ps run differed from the reference by 11.7 ps there);
#  - every level the check judges (each sample; a latch's or pulser's highest and lowest
#    voltage where the model holds the output quiet, a pulse's peak) within 0.35 mV, and
#    7.3 mV on the floating c3, never more than 1.5 % of the reference level's distance
#    to its window's edge;
#  - CPU time of the 13 checks (both corners, one session at a time): 102 s at 10 ps,
#    362 s at 2 ps, 1209 s at 0.5 ps. A 20 ps cap (68 s) put pl_inv_4's delay 0.81 ps,
#    13.6 % of its tolerance, off the reference.
TRAN_STEP_PS = 2
TRAN_MAX_PS = 10

# Generated vectors (generate_vectors): the Gray sweep holds each state this many
# periods; each input then starts at 1 in its arc's side state and takes these levels,
# one per period: three falls and three rises, held 1, 2, 2, 3, 3 and 1 periods.
GRAY_HOLD = 2
EDGE_LEVELS = "011001110001"
MIN_EDGES = 3                      # sensitised and timed edges of each kind, at least

# Sequential cells (an output with `latch: {data, enable}` or `pulse: CLK` in its
# <cell>.cell.yaml; see sequential_kind). A pulse on a latch's enable, 'p' in the
# vectors, rises PULSE_AT_NS into its period (the data set a period before) and is
# PULSE_NS wide (50 % to 50 %, the inputs' ramps) at each function corner: about half
# of pl_pgen_1's own pulse there (0.78 ns at tt and 1.20 ns at ss into the SDC load;
# tests/test_funcsim.py holds PULSE_NS below the pulser's as this check measures it),
# so a write that passes here passes with the pulser's pulse.
PULSE = "p"
PULSE_AT_NS = 0.5
PULSE_NS = {"tt": 0.40, "ss": 0.60}
# The latch's pulse writes (generate_vectors): the values written in turn, from Q = 1:
# three writes that change Q to each level and one that rewrites each level.
WRITES = "01100101"

# Logic levels at a sample, as fractions of the corner's VDD. A static CMOS
# output at the end of a period sits at a rail; anything else is 'X'.
LEVEL_WINDOWS = {"1": (0.9, 1.1), "0": (-0.1, 0.1)}

# DC tests of cells without logic.
# A well tap must hold the wells of the cells beside it at their rails: a body
# current of 50 uA (well above a cell's switching substrate current) may lift a
# well by at most 0.5 V through the tap, short of forward-biasing a junction:
# 0.5 V / 50 uA = 10 kohm from every device body of a neighbour to its rail.
TAP_MAX_OHMS = 10.0e3
ISOLATION_MIN_OHMS = 1.0e9         # between nets that must not touch
DC_FORCE_A = 1e-3                  # current forced into a well pin
DC_FORCE_V = 1.0                   # voltage across a pair for isolation
RSHUNT_OHMS = 1e15                 # ngspice rshunt: keeps floating nodes solvable;
                                   # 1e6 x above ISOLATION_MIN_OHMS, so it cannot mask a short


# ------------------------------------------------------------------ comparators
def classify(volts, vdd):
    """'1', '0' or 'X' for a sampled output voltage."""
    for level, (lo, hi) in LEVEL_WINDOWS.items():
        if lo * vdd <= volts <= hi * vdd:
            return level
    return "X"


def tap_resistance_ok(ohms):
    return 0.0 <= ohms < TAP_MAX_OHMS


def isolation_ok(ohms):
    return ohms > ISOLATION_MIN_OHMS


# ------------------------------------------------------------------ inputs
def corners():
    data = yaml.safe_load((paths.SIGNOFF / "corners.yaml").read_text())
    return {name: data["corners"][name] for name in data["function_corners"]}


def read_vectors(path):
    """A .vec file: '#' comments, one 'inputs A B ...' line, then one line of 0/1
    per vector in that order ('p' on a latch's enable: a pulse, see PULSE). Returns
    (inputs, [tuple of '0'/'1'/'p', ...])."""
    inputs, vectors = None, []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.split()
        if tok[0] == "inputs":
            inputs = tok[1:]
            continue
        if inputs is None:
            raise ValueError(f"{path}:{n}: vector before the 'inputs' line")
        bits = "".join(tok)
        if len(bits) != len(inputs) or set(bits) - {"0", "1", PULSE}:
            raise ValueError(f"{path}:{n}: '{line}' is not {len(inputs)} bits (0, 1 or {PULSE})")
        vectors.append(tuple(bits))
    if not inputs or not vectors:
        raise ValueError(f"{path}: no inputs line or no vectors")
    return inputs, vectors


def eval_function(expr, values):
    """The cell.yaml output function ('!A', '!(A&B)', 'A^B', 'A|B') on one input
    vector (dict name -> '0'/'1'); returns '0' or '1'."""
    py = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda m: f"v['{m.group(0)}']", expr)
    # Python's ~ & ^ | bind in the order of Liberty's ! & ^ |; bit 0 of the
    # two's-complement result is the logic value
    py = py.replace("!", "~")
    if re.search(r"[^v\[\]'A-Za-z0-9_ ()&|^~]", py):
        raise ValueError(f"function '{expr}' uses operators other than ! & | ^ ( )")
    return str(eval(py, {"__builtins__": {}}, {"v": {k: int(b) for k, b in values.items()}}) & 1)


def sample_times_ns(n):
    return [(k + SAMPLE_AT) * PERIOD_NS for k in range(n)]


def sdc_point():
    """(input transition in ns, output load in pF) of flow/signoff/plankstack.sdc."""
    return specify.sdc_point()


def ramp_ns():
    """0-100 % time of the inputs' linear ramps: the SDC's input transition as the
    Liberty measures it (20-80 %, derated), as the characteriser drives its tables."""
    return characterise.ramp_ns(sdc_point()[0], characterise.conventions()["liberty"])


def delay_threshold(vdd):
    """The Liberty's delay threshold (50 % of VDD) in volts."""
    return vdd * characterise.conventions()["liberty"]["delay_threshold_pct"] / 100.0


# ------------------------------------------------------------------ arcs and vectors
def cell_io(info):
    """(inputs in the cell summary's order, {output: function or None}) of a cell summary."""
    inputs = [p["name"] for p in info["pins"] if p["direction"] == "input"]
    outputs = {p["name"]: p.get("function") for p in info["pins"] if p["direction"] == "output"}
    return inputs, outputs


def liberty_arcs(inputs, functions):
    """[(input, output, {other input: '0'/'1'})]: every arc, its side inputs where the
    characteriser puts them (characterise.arcs_of: one arc per input and sense, each at
    its first sensitising state in binary order; a non-unate input, a mux's select, has
    one arc per sense), so that the edges timed here are the Liberty's."""
    missing = [o for o, fn in functions.items() if not fn]
    if missing:
        raise ValueError(f"outputs {missing} have no function: their arcs are not known")
    cell = types.SimpleNamespace(inputs=list(inputs), outputs=dict(functions))
    return [(a.related, a.output, {p: str(v) for p, v in a.side.items()})
            for a in characterise.arcs_of(cell)]


def gray_states(n):
    """Every state of n inputs, in reflected Gray order (one input moves at a time)."""
    return [tuple(str(((k ^ (k >> 1)) >> (n - 1 - i)) & 1) for i in range(n)) for k in range(2 ** n)]


def generate_vectors(cell, build_cells=None):
    """The text of tests/cases/funcsim/<cell>.vec, from the cell summary's inputs and
    output functions: (1) every input state in Gray order, each held GRAY_HOLD periods;
    (2) for each Liberty arc (liberty_arcs; in pin order, a non-unate pin once per
    sense), the other inputs in the arc's side state: the input at 1 for a period, then
    EDGE_LEVELS, three falls and three rises that the output follows (timed edges),
    held 1 to 3 periods. A latch or a pulser (sequential_kind): generate_sequential()."""
    info = tools.cell_summary(cell, build_cells)
    inputs, functions = cell_io(info)
    if not inputs:
        raise ValueError(f"{cell}: no inputs, no vectors")
    kind, roles = sequential_kind(info)
    if kind:
        what = (f"{roles['out']} latches {roles['data']} while {roles['enable']} is 1" if kind == "latch"
                else f"{roles['out']} pulses after each rise of {roles['clock']}")
        lines = [f"# Function vectors of {cell} ({kind}: {what}), one vector per period (plankstack.funcsim).",
                 "# Written by plankstack.funcsim.generate_vectors (make update-vectors); do not edit:",
                 "# tests/test_funcsim.py holds this file to what the generator writes.",
                 "inputs " + " ".join(inputs)]
        return "\n".join(lines + generate_sequential(cell, kind, roles, inputs)) + "\n"
    arcs = liberty_arcs(inputs, functions)
    fn_text = ", ".join(f"{o} = {fn}" for o, fn in functions.items())
    lines = [f"# Function vectors of {cell} ({fn_text}), one vector per period (plankstack.funcsim).",
             "# Written by plankstack.funcsim.generate_vectors (make update-vectors); do not edit:",
             "# tests/test_funcsim.py holds this file to what the generator writes.",
             f"# 1. every input state in Gray order, each held {GRAY_HOLD} periods;",
             "# 2. each Liberty arc in turn (a non-unate input has one per sense), the other",
             "#    inputs where the arc puts them: its input at 1 for a period, then",
             f"#    {' '.join(EDGE_LEVELS)}: three falls and three rises the output follows",
             "#    (timed against the specify delays), held 1 to 3 periods.",
             "inputs " + " ".join(inputs)]
    lines += [" ".join(v) for v in gray_states(len(inputs)) for _ in range(GRAY_HOLD)]
    for pin in inputs:
        sides = []          # the pin's side states, one per arc (shared by its outputs)
        for p, _, sd in arcs:
            if p == pin and sd not in sides:
                sides.append(sd)
        if not sides:
            raise ValueError(f"{cell}: input {pin} sensitises no output")
        for side in sides:
            outs = sorted({o for p, o, sd in arcs if p == pin and sd == side})
            lines.append(f"# {pin} -> {' '.join(outs)}, side inputs "
                         + (" ".join(f"{q}={side[q]}" for q in inputs if q != pin) or "none"))
            for level in "1" + EDGE_LEVELS:
                lines.append(" ".join(level if q == pin else side[q] for q in inputs))
    return "\n".join(lines) + "\n"


def write_vectors(cell, build_cells=None):
    """Rewrite tests/cases/funcsim/<cell>.vec from generate_vectors(); True if it changed."""
    path = VECTORS / f"{cell}.vec"
    text = generate_vectors(cell, build_cells)
    if path.is_file() and path.read_text() == text:
        return False
    path.write_text(text)
    return True


@dataclass(frozen=True)
class Edge:
    """A timed edge: vector k moves only input pin, from the arc's side state, and
    output out follows; in_edge / out_edge are 'rise' or 'fall'; when is the arc's
    Liberty `when` (its side state; None: no side input), which picks the arc among
    several of one pin pair (a non-unate input's)."""
    k: int
    pin: str
    out: str
    in_edge: str
    out_edge: str
    when: str = None


def side_when(side, inputs):
    """The Liberty `when` of an arc's side state ({pin: '0'/'1'}), pins in the cell's
    order (characterise.when_text's form); None without side inputs."""
    if not side:
        return None
    return characterise.when_text({p: int(v) for p, v in side.items()}, [p for p in inputs if p in side])


def _only_change(prev, cur):
    diff = [i for i, (a, b) in enumerate(zip(prev, cur)) if a != b]
    return diff[0] if len(diff) == 1 else None


def timed_edges(inputs, vectors, expected, arcs):
    """Every Edge of the vectors (expected: {output: model's 0/1 string per vector})."""
    edges = []
    for k in range(1, len(vectors)):
        i = _only_change(vectors[k - 1], vectors[k])
        if i is None:
            continue
        pin = inputs[i]
        state = dict(zip(inputs, vectors[k]))
        for p, out, side in arcs:
            if p != pin or any(state[q] != v for q, v in side.items()):
                continue
            a, b = expected[out][k - 1], expected[out][k]
            if a in "01" and b in "01" and a != b:
                edges.append(Edge(k, pin, out, "rise" if vectors[k][i] == "1" else "fall",
                                  "rise" if b == "1" else "fall", side_when(side, inputs)))
    return edges


def vector_coverage(inputs, vectors, expected, arcs):
    """What the vectors fail to cover (empty: they cover): every input state applied;
    every input rising and falling MIN_EDGES times alone while an output follows it
    (sensitised); every arc's output rising and falling MIN_EDGES times in its side
    state (timed_edges); every input and every output held (a vector repeated) at 0
    and at 1."""
    problems = []
    n = len(inputs)
    missing = sorted(set(itertools.product("01", repeat=n)) - set(vectors))
    if missing:
        problems.append(f"input states never applied ({' '.join(inputs)}): "
                        + ", ".join("".join(m) for m in missing))
    held = [k for k in range(1, len(vectors)) if vectors[k] == vectors[k - 1]]
    for i, pin in enumerate(inputs):
        for edge, (a, b) in (("rise", "01"), ("fall", "10")):
            count = 0
            for k in range(1, len(vectors)):
                if _only_change(vectors[k - 1], vectors[k]) == i and vectors[k][i] == b and \
                        any(s[k - 1] in "01" and s[k] in "01" and s[k - 1] != s[k]
                            for s in expected.values()):
                    count += 1
            if count < MIN_EDGES:
                problems.append(f"{pin}: {count} sensitised {edge} edge(s), fewer than {MIN_EDGES}")
        for level in "01":
            if not any(vectors[k][i] == level for k in held):
                problems.append(f"{pin}: never held at {level}")
    for out, seq in expected.items():
        for level in "01":
            if not any(seq[k] == level and seq[k - 1] == level for k in held):
                problems.append(f"{out}: never held at {level}")
    edges = timed_edges(inputs, vectors, expected, arcs)
    for pin, out, side in arcs:
        when = side_when(side, inputs)
        for edge in ("rise", "fall"):
            count = sum(1 for e in edges if e.pin == pin and e.out == out and e.out_edge == edge
                        and e.when == when)
            if count < MIN_EDGES:
                where = " ".join(f"{q}={v}" for q, v in side.items()) or "no side inputs"
                problems.append(f"arc {pin} -> {out}: {count} timed {out} {edge} edge(s) at "
                                f"{where}, fewer than {MIN_EDGES}")
    return problems


# ------------------------------------------------------------------ specify delays
_PATH = re.compile(r"^(?:if\s*\(([^()]*)\)\s*)?"
                   r"\(\s*(?:(posedge|negedge)\s+)?([A-Za-z_]\w*)\s*[=*]>\s*"
                   r"(?:\(\s*([A-Za-z_]\w*)\s*[-+]?:[^()]*\)|([A-Za-z_]\w*))\s*\)\s*=\s*\((.*)\)\s*;$")


def condition_key(cond):
    """A state-dependent path's condition as a key: its text without spaces (None: none)."""
    return None if cond is None else re.sub(r"\s+", "", cond)


def specify_delays(vtext):
    """{(input, output, condition): {'rise': (min, typ, max), 'fall': (...)}} in ns,
    from the simple module paths `(A => Y) = (rise, fall);` (condition None) and the
    state-dependent ones `if (A0 & !A1) (S => Y) = (rise, fall);` (condition
    condition_key('A0 & !A1') = 'A0&!A1') of the model's specify block (each value
    min:typ:max or one number for all three; one value for both edges), and the
    edge-sensitive ones of the sequential cells, `(posedge P => (Q +: D)) = (...);`
    (condition None), which also get 'edge': 'posedge' or 'negedge' (the input edge
    the path is for). A pin pair given twice under one condition, or both plainly and
    under a condition, is refused. Other specify lines (timing checks, specparams) are
    not arcs here."""
    unit = specify.time_unit_ns(vtext)
    out = {}
    for line in specify.current_lines(vtext):
        line = line.split("//", 1)[0].strip()
        m = _PATH.match(line)
        if not m:
            continue
        values = [v.strip() for v in m.group(6).split(",")]
        if len(values) not in (1, 2):
            raise ValueError(f"specify line '{line}': only (rise, fall) delays are read")
        mtm = []
        for v in values:
            parts = [float(x) * unit for x in v.split(":")]
            if len(parts) == 1:
                parts *= 3
            if len(parts) != 3:
                raise ValueError(f"specify line '{line}': '{v}' is not min:typ:max")
            mtm.append(tuple(parts))
        key = (m.group(3), m.group(4) or m.group(5), condition_key(m.group(1)))
        if key in out:
            raise ValueError(f"specify: arc {key[0]} => {key[1]}"
                             + (f" if ({key[2]})" if key[2] else "") + " given twice")
        conds = {k[2] for k in out if k[:2] == key[:2]}
        if conds and (key[2] is None or None in conds):
            raise ValueError(f"specify: arc {key[0]} => {key[1]} given both plainly and under a condition")
        out[key] = {"rise": mtm[0], "fall": mtm[-1]}
        if m.group(2):
            out[key]["edge"] = m.group(2)
    return out


def specify_arc(spec, e):
    """The specify delays of edge e's arc ((pin, out, condition) key of specify_delays),
    or None: the path under the condition of the edge's `when` (specify.verilog_condition,
    as plankstack.specify writes a pin pair's several arcs), else the plain path of the
    pin pair (written where the pair has one arc, which holds in every state)."""
    if e.when is not None:
        arc = spec.get((e.pin, e.out, condition_key(specify.verilog_condition(e.when))))
        if arc is not None:
            return arc
    return spec.get((e.pin, e.out, None))


EDGE_OF = {"rise": "posedge", "fall": "negedge"}


def compare_delays(edges, measured_ns, spec, corner_key):
    """Failures where a measured edge delay (ns; None: not measured) is not the specify
    delay of its arc at the corner (specify.MTM_CORNERS: typ from tt, max from ss)
    within DELAY_TOLERANCE."""
    if corner_key not in specify.MTM_CORNERS:
        raise ValueError(f"corner {corner_key} has no place in min:typ:max "
                         f"({':'.join(specify.MTM_CORNERS)})")
    idx = specify.MTM_CORNERS.index(corner_key)
    bad = []
    for e, m in zip(edges, measured_ns):
        what = (f"{corner_key} {e.pin} -> {e.out} {e.out_edge} delay, vector {e.k}"
                + (f" at {e.when}" if e.when else ""))
        arc = specify_arc(spec, e)
        if arc is None:
            bad.append(f"{what}: the specify block has no arc {e.pin} => {e.out}"
                       + (f" that holds at {e.when}" if e.when else ""))
        elif arc.get("edge", EDGE_OF[e.in_edge]) != EDGE_OF[e.in_edge]:
            bad.append(f"{what}: the specify block's arc {e.pin} => {e.out} is on {arc['edge']} "
                       f"{e.pin}, this edge is on {EDGE_OF[e.in_edge]}")
        elif m is None:
            bad.append(f"{what}: ngspice measured no delay ({e.out} never crossed 50 %)")
        else:
            miss = tolerance.compare(what, m, arc[e.out_edge][idx], "time", DELAY_TOLERANCE)
            if miss:
                bad.append(f"{miss}, specify {['min', 'typ', 'max'][idx]}")
    return bad


# ------------------------------------------------------------------ Icarus
def verilog_ports(vfile, cell, folder):
    """Ports of module cell after Icarus' preprocessor (so `ifdef'd ports count
    only when defined)."""
    pre = Path(folder) / f"{cell}.pre.v"
    proc = subprocess.run(["iverilog", "-E", "-o", str(pre), str(vfile)], capture_output=True,
                          text=True)
    if proc.returncode:
        raise RuntimeError(f"iverilog -E {vfile}: {proc.stderr}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", pre.read_text(), flags=re.S)
    m = re.search(rf"\bmodule\s+{re.escape(cell)}\s*(#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S)
    if not m:
        raise ValueError(f"no module {cell} in {vfile}")
    ports = []
    for item in m.group(2).split(","):
        words = re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", re.sub(r"\[.*?\]", "", item))
        if words:
            ports.append(words[-1])
    return ports


def run_icarus(cell, vfile, inputs, outputs, vectors, pin_use, folder, pulse_ns=None, events=False):
    """Icarus run of the model; returns {output: 'string of 0/1/x per vector'}. A pulse
    ('p') on an input rises PULSE_AT_NS into its period and falls pulse_ns later. With
    events, also {output: [(changed, rose) per vector]}: whether the output changed at
    all, and whether it rose, from the start of the period to its sample."""
    folder = Path(folder)
    ports = verilog_ports(vfile, cell, folder)
    period_ps = round(PERIOD_NS * 1000)
    sample_ps = round(SAMPLE_AT * PERIOD_NS * 1000)
    conns = []
    for p in ports:
        if p in inputs:
            conns.append(f".{p}(in_{p})")
        elif p in outputs:
            conns.append(f".{p}(out_{p})")
        elif pin_use.get(p) == "power":
            conns.append(f".{p}(supply_hi)")
        elif pin_use.get(p) == "ground":
            conns.append(f".{p}(supply_lo)")
        else:
            raise ValueError(f"{vfile}: port {p} is neither an input, an output nor a supply "
                             f"in {cell}.cell.yaml")
    missing = [p for p in inputs + outputs if p not in ports]
    if missing:
        raise ValueError(f"{vfile}: module {cell} lacks ports {missing}")
    fmt = " ".join("%b" for _ in outputs)
    lines = ["`timescale 1ps/1ps", "module plk_funcsim_tb;", "  supply1 supply_hi;",
             "  supply0 supply_lo;"]
    lines += [f"  reg in_{p};" for p in inputs] + [f"  wire out_{p};" for p in outputs]
    if events:
        fmt += " " + " ".join("%b%b" for _ in outputs)
        for p in outputs:
            lines += [f"  reg ch_{p}, up_{p};", f"  always @(out_{p}) ch_{p} = 1'b1;",
                      f"  always @(posedge out_{p}) up_{p} = 1'b1;"]
    shown = ", ".join(f"out_{p}" for p in outputs)
    if events:
        shown += ", " + ", ".join(f"ch_{p}, up_{p}" for p in outputs)
    lines.append(f"  {cell} dut ({', '.join(conns)});")
    lines.append("  initial begin")
    pulse_at_ps = round(PULSE_AT_NS * 1000)
    width_ps = round(pulse_ns * 1000) if pulse_ns else 0
    for k, vec in enumerate(vectors):
        if k:
            lines.append(f"    #{period_ps - sample_ps};")
        if events:
            lines += [f"    ch_{p} = 1'b0; up_{p} = 1'b0;" for p in outputs]
        lines += [f"    in_{p} = 1'b{'0' if b == PULSE else b};" for p, b in zip(inputs, vec)]
        pulsed = [p for p, b in zip(inputs, vec) if b == PULSE]
        wait = sample_ps
        if pulsed:
            if not 0 < width_ps < sample_ps - pulse_at_ps:
                raise ValueError(f"pulse width {pulse_ns} ns does not fit its period")
            lines += [f"    #{pulse_at_ps};"] + [f"    in_{p} = 1'b1;" for p in pulsed]
            lines += [f"    #{width_ps};"] + [f"    in_{p} = 1'b0;" for p in pulsed]
            wait = sample_ps - pulse_at_ps - width_ps
        lines.append(f"    #{wait} $display(\"S {k} {fmt}\", {shown});")
    lines += ["    $finish;", "  end", "endmodule"]
    tb = folder / "tb.v"
    tb.write_text("\n".join(lines) + "\n")
    vvp = folder / "tb.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(tb), str(vfile)],
                          capture_output=True, text=True)
    if proc.returncode:
        raise RuntimeError(f"iverilog failed:\n{proc.stdout}{proc.stderr}")
    proc = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=folder)
    if proc.returncode:
        raise RuntimeError(f"vvp failed:\n{proc.stdout}{proc.stderr}")
    got = {p: [] for p in outputs}
    ev = {p: [] for p in outputs}
    for line in proc.stdout.splitlines():
        tok = line.split()
        if tok and tok[0] == "S":
            for p, v in zip(outputs, tok[2:]):
                got[p].append(v.lower())
            if events:
                for p, v in zip(outputs, tok[2 + len(outputs):]):
                    ev[p].append((v[0] == "1", v[1] == "1"))
    if any(len(v) != len(vectors) for v in got.values()):
        raise RuntimeError(f"vvp printed {len(next(iter(got.values())))} samples for "
                           f"{len(vectors)} vectors:\n{proc.stdout}")
    levels = {p: "".join(v) for p, v in got.items()}
    return (levels, ev) if events else levels


# ------------------------------------------------------------------ ngspice
def lib_line(process):
    # $PDK_ROOT is expanded by ngspice in .lib; ${PDK_ROOT} is fatal (toolchain.md sec. 5)
    return tools.lib_line(process)


def pwl(values, vdd, ramp, pulse_ns=None):
    """PWL points for one input: value k holds from k*P, ramping over ramp (ns); a
    PULSE value starts the period at 0 and rises at PULSE_AT_NS into it for pulse_ns
    (50 % to 50 %)."""
    level = lambda b: vdd if b == "1" else 0.0     # noqa: E731  ('p' starts at 0)
    pts = [(0.0, level(values[0]))]
    cur = pts[0][1]
    for k, b in enumerate(values):
        t = k * PERIOD_NS
        if k and level(b) != cur:
            pts += [(t, cur), (t + ramp, level(b))]
            cur = level(b)
        if b == PULSE:
            if not pulse_ns:
                raise ValueError("a pulse in the vectors, but no pulse width")
            a = t + PULSE_AT_NS
            pts += [(a, 0.0), (a + ramp, vdd), (a + pulse_ns, vdd), (a + pulse_ns + ramp, 0.0)]
    return " ".join(f"{t:.4f}n {v:.4f}" for t, v in pts)


def parse_values(log):
    """'name = value' lines of ngspice's .measure / print output."""
    vals = {}
    for line in log.splitlines():
        m = re.match(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", line.strip().lower())
        if m:
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return vals


def instance_line(inst, pins, node_of):
    return f"{inst} " + " ".join(node_of(p) for p in pins)


def logic_deck(cell, netlist_path, pins, corner, inputs, outputs, vectors, pin_use, edges=(),
               pulse_ns=None, windows=False):
    """One corner's deck: an instance per load of LOADS_F, sampled at the end of every
    period (s_<load>_<output>_<vector>), and the timed instance at the SDC's load with
    one delay measurement per timed Edge (t_<j>: 50 % of the input to 50 % of the
    output, both searched from the start of the edge's period). Pulses ('p') on an
    input are pulse_ns wide; with windows, each output's highest and lowest voltage
    from the start of every period to its sample (mx_ / mn_<load>_<output>_<vector>)."""
    vdd = corner["vdd"]
    t_end = len(vectors) * PERIOD_NS
    lines = [f"* plankstack.funcsim {cell} at {corner['process']} {vdd} V {corner['temp_c']} C",
             lib_line(corner["process"]), f'.include "{netlist_path}"',
             f".temp {corner['temp_c']}", f"Vsupply vdd 0 {vdd}"]
    ramp = ramp_ns()
    for i, p in enumerate(inputs):
        lines.append(f"Vin_{p} in_{p} 0 PWL({pwl([v[i] for v in vectors], vdd, ramp, pulse_ns)})")
    instances = [(f"Xload{li}", f"out{li}", load) for li, load in enumerate(LOADS_F)]
    instances.append(("Xtimed", "outt", sdc_point()[1] * 1e-12))
    for inst, prefix, load in instances:
        def node(p, prefix=prefix):
            if p in inputs:
                return f"in_{p}"
            if p in outputs:
                return f"{prefix}_{p}"
            if pin_use.get(p) == "power":
                return "vdd"
            if pin_use.get(p) == "ground":
                return "0"
            raise ValueError(f"{cell}: pin {p} of the netlist is not in {cell}.cell.yaml")
        lines.append(instance_line(inst, pins, node) + f" {cell}")
        for p in outputs:
            lines.append(f"C{inst}_{p} {prefix}_{p} 0 {load * 1e15:g}f")
    lines += [f".option {tools.TRANSIENT_SOLVER}", f".tran {TRAN_STEP_PS:g}p {t_end:.4f}n 0 {TRAN_MAX_PS:g}p"]
    for li in range(len(LOADS_F)):
        for oi, p in enumerate(outputs):
            for k, t in enumerate(sample_times_ns(len(vectors))):
                lines.append(f".measure tran s_{li}_{oi}_{k} find v(out{li}_{p}) at={t:.4f}n")
                if windows:
                    for m, fn in (("mx", "max"), ("mn", "min")):
                        lines.append(f".measure tran {m}_{li}_{oi}_{k} {fn} v(out{li}_{p}) "
                                     f"from={k * PERIOD_NS:.4f}n to={t:.4f}n")
    vth = delay_threshold(vdd)
    for j, e in enumerate(edges):
        t0 = e.k * PERIOD_NS
        lines.append(f".measure tran t_{j} trig v(in_{e.pin}) val={vth:.6g} td={t0:.4f}n {e.in_edge}=1"
                     f" targ v(outt_{e.out}) val={vth:.6g} td={t0:.4f}n {e.out_edge}=1")
    lines.append(".end")
    return "\n".join(lines) + "\n"


@dataclass
class FuncResult:
    cell: str
    ok: bool
    failures: list = field(default_factory=list)
    details: dict = field(default_factory=dict)

    kind: str = "function"

    def summary(self):
        return "\n".join([f"{self.cell} {self.kind}: {'ok' if self.ok else 'FAIL'}"]
                         + [f"    {f}" for f in self.failures])


def compare_samples(expected, measured, vdd, vectors, inputs, label):
    """Failures where classify(measured) differs from the Verilog bit."""
    bad = []
    for k, (e, v) in enumerate(zip(expected, measured)):
        got = classify(v, vdd)
        if got != e:
            vec = " ".join(f"{p}={b}" for p, b in zip(inputs, vectors[k]))
            bad.append(f"{label} vector {k} ({vec}): Verilog {e}, ngspice {v:.3f} V -> {got}")
    return bad


# ------------------------------------------------------------------ the result cache
# A check's result is kept in its run folder (RESULT_FILE) with the fingerprint of
# everything the verdict is made of; the next check with the same fingerprint reads it
# instead of simulating again. `make func` and the tests share build/func/<cell>
# (run_folder), so the tests read what make computed, and a stage of the tests reads
# what an earlier one did.
RESULT_FILE = "result.json"
# What the verdict is computed by, besides this module: the arcs, ramps and `when`s
# (characterise), the netlist's pins (extract), the SDC point and the specify reader
# (specify, signoff), the tolerance (tolerance), the sessions (tools, kit, paths).
VERDICT_MODULES = (characterise, extract, kit, paths, signoff, specify, tolerance, tools)
# their sources as this process loaded them (read at import: a file changed later is not
# the code that runs here), each under its file's name (this module's own __name__ is
# __main__ under `python -m`)
_SOURCES = [(Path(f).name, Path(f).read_bytes()) for f in [m.__file__ for m in VERDICT_MODULES] + [__file__]]
_model_bytes = {}


def run_folder(cell):
    """The run folder of a library cell's function check: build/func/<cell>."""
    return paths.run_dir("func", cell)


def _models_digest():
    """sha256 of the model library every deck loads (tools.model_lib_text) and of each
    file it includes, once per process for a given library text."""
    text = tools.model_lib_text()
    if text not in _model_bytes:
        h = hashlib.sha256(text.encode())
        for inc in re.findall(r'^\.include "([^"]+)"', text, re.M):
            data = Path(inc).read_bytes()
            h.update(f"{Path(inc).name} {len(data)}\n".encode())
            h.update(data)
        _model_bytes.clear()
        _model_bytes[text] = h.hexdigest()
    return _model_bytes[text]


def fingerprint(cell, summary, vec_file, netlist, vfile):
    """sha256 over the bytes of everything a function check reads: the cell summary,
    the vectors, the netlist, the Verilog model, the committed settings (corners.yaml,
    the SDC), the model library and its files, ngspice's start-up file, this module and
    the modules it judges with, and this module's settings as they stand (a caller may
    change one). Paths are not in it: a copy of the tree with the same bytes finds the
    same results."""
    h = hashlib.sha256()
    settings = (PERIOD_NS, SAMPLE_AT, LOADS_F, DELAY_TOLERANCE, GRAY_HOLD, EDGE_LEVELS, MIN_EDGES, PULSE,
                PULSE_AT_NS, PULSE_NS, WRITES, LEVEL_WINDOWS, TRAN_STEP_PS, TRAN_MAX_PS)
    parts = [("cell", cell.encode()), ("settings", repr(settings).encode()),
             ("spiceinit", tools.SPICEINIT.encode()), ("models", _models_digest().encode())] + _SOURCES
    files = [("summary", summary), ("vectors", vec_file), ("netlist", netlist), ("verilog", vfile),
             ("corners", paths.SIGNOFF / "corners.yaml"), ("sdc", characterise.SDC)]
    parts += [(label, Path(f).read_bytes()) for label, f in files]
    for label, data in parts:
        h.update(f"{label} {len(data)}\n".encode())
        h.update(data)
    return h.hexdigest()


def _result_json(res, fp):
    # the details' keys in their own order (corners as corners.yaml lists them)
    return json.dumps({"fingerprint": fp, "cell": res.cell, "ok": res.ok, "failures": res.failures,
                       "details": res.details, "kind": res.kind}, indent=1) + "\n"


def _result_of(text):
    data = json.loads(text)
    return FuncResult(data["cell"], data["ok"], data["failures"], data["details"], data["kind"])


def kept_result(folder, fp):
    """The FuncResult kept in folder for fingerprint fp, or None."""
    path = Path(folder) / RESULT_FILE
    if not path.is_file():
        return None
    try:
        text = path.read_text()
        if json.loads(text).get("fingerprint") != fp:
            return None
    except (ValueError, OSError):
        return None
    return _result_of(text)


def _inputs(cell, vec_file, netlist, vfile, folder, build_cells):
    """(vec_file, netlist, vfile, folder, fingerprint) of a check, defaults filled in."""
    vec_file = Path(vec_file) if vec_file else VECTORS / f"{cell}.vec"
    netlist = Path(netlist) if netlist else extract.extract(cell).pex
    vfile = Path(vfile) if vfile else paths.CELLS / cell / f"{cell}.v"
    folder = Path(folder) if folder else run_folder(cell)
    fp = fingerprint(cell, tools.cell_summary_path(cell, build_cells), vec_file, netlist, vfile)
    return vec_file, netlist, vfile, folder, fp


def cached_logic(cell, build_cells=None):
    """The kept result of a library cell's check in its run folder, if its inputs are
    unchanged (no simulation), else None."""
    tools.cell_summary(cell, build_cells)
    *_, folder, fp = _inputs(cell, None, None, None, None, build_cells)
    return kept_result(folder, fp)


def check_logic(cell, vec_file=None, netlist=None, vfile=None, folder=None, build_cells=None,
                progress=None):
    """The function check of a logic cell (module doc): levels at every load and corner
    against the Verilog model, the vectors' coverage, and the timed edges against the
    model's specify delays. Defaults: the committed vectors and model, the library's
    R+C netlist, run_folder(cell). The result is kept in folder (RESULT_FILE, written
    whole or not at all) under the fingerprint of its inputs and read from there while
    they are unchanged; the check is made under the folder's lock, so that of two
    processes asking for one result the second reads what the first computed."""
    kit.check()
    info = tools.cell_summary(cell, build_cells)
    vec_file, netlist, vfile, folder, fp = _inputs(cell, vec_file, netlist, vfile, folder, build_cells)
    with tools.locked(folder):
        res = kept_result(folder, fp)
        if res is None:
            # an earlier run's result goes first: a run stopped half-way leaves its decks
            # and logs beside no result, never beside another run's
            (folder / RESULT_FILE).unlink(missing_ok=True)
            kind, roles = sequential_kind(info)
            if kind:
                res = check_sequential(cell, info, kind, roles, vec_file, netlist, vfile, folder, progress)
            else:
                res = _check_combinational(cell, info, vec_file, netlist, vfile, folder, progress)
            text = _result_json(res, fp)
            tools.write_atomic(folder / RESULT_FILE, text)
            # what a later check reads back, so that both give one and the same result
            res = _result_of(text)
    return res


def _check_combinational(cell, info, vec_file, netlist, vfile, folder, progress):
    """check_logic's work on a combinational cell (its inputs resolved)."""
    pin_use = {p["name"]: p["use"] for p in info["pins"]}
    declared, functions = cell_io(info)
    outputs = list(functions)
    inputs, vectors = read_vectors(vec_file)
    if sorted(inputs) != sorted(declared):
        raise ValueError(f"{cell}.vec inputs {inputs} are not the cell's inputs {sorted(declared)}")
    folder.mkdir(parents=True, exist_ok=True)
    pins = extract.parse_subckt(netlist.read_text(), cell).pins
    (folder / "icarus").mkdir(exist_ok=True)
    expected = run_icarus(cell, vfile, inputs, outputs, vectors, pin_use, folder / "icarus")
    failures, details = [], {"verilog": expected, "spice": {}, "delays": {}}
    # the Verilog model must also be the function cell.yaml states
    for out, fn in functions.items():
        if fn:
            stated = "".join(eval_function(fn, dict(zip(inputs, v))) for v in vectors)
            if stated != expected[out]:
                failures.append(f"{out}: Verilog gives {expected[out]}, cell.yaml "
                                f"function {fn} gives {stated}")
    # the arcs in the Liberty's order of inputs, their side states as it chose them
    arcs = liberty_arcs(declared, functions)
    failures += [f"vectors: {p}" for p in vector_coverage(inputs, vectors, expected, arcs)]
    edges = timed_edges(inputs, vectors, expected, arcs)
    spec = specify_delays(vfile.read_text())
    decks = {cname: logic_deck(cell, netlist.resolve(), pins, corner, inputs, outputs, vectors,
                               pin_use, edges) for cname, corner in corners().items()}
    # one ngspice session per corner, tools.jobs() sessions at once over every cell
    # and corner (tools.ngspice waits for a slot), one thread each
    progress = progress or tools.Progress("func", len(decks))

    def session(c):
        with progress.step(f"{cell} {c}"):
            return tools.ngspice(decks[c], folder / c, f"{cell}_{c}")

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        logs = dict(zip(decks, pool.map(session, decks)))
    for cname, corner in corners().items():
        vals = parse_values(logs[cname])
        for li, load in enumerate(LOADS_F):
            for oi, p in enumerate(outputs):
                keys = [f"s_{li}_{oi}_{k}" for k in range(len(vectors))]
                if not all(k in vals for k in keys):
                    failures.append(f"{cname} {load * 1e15:g} fF {p}: ngspice gave no samples "
                                    f"(see {folder / cname / (cell + '_' + cname + '.log')})")
                    continue
                meas = [vals[k] for k in keys]
                details["spice"][f"{cname}/{load * 1e15:g}fF/{p}"] = meas
                failures += compare_samples(expected[p], meas, corner["vdd"], vectors, inputs,
                                            f"{cname} {load * 1e15:g} fF {p}")
        measured = [vals[f"t_{j}"] * 1e9 if f"t_{j}" in vals else None for j in range(len(edges))]
        details["delays"][cname] = [
            {"vector": e.k, "arc": f"{e.pin}->{e.out}", "when": e.when, "in_edge": e.in_edge, "edge": e.out_edge,
             "measured_ns": m,
             "specify_ns": specify_arc(spec, e)[e.out_edge][specify.MTM_CORNERS.index(cname)]
             if specify_arc(spec, e) is not None else None}
            for e, m in zip(edges, measured)]
        failures += compare_delays(edges, measured, spec, cname)
    return FuncResult(cell, not failures, failures, details)



# ------------------------------------------------------------------ sequential cells
def sequential_kind(info):
    """(kind, roles) of a cell summary: ('latch', {data, enable, out}) for an output
    with `latch: {data: D, enable: P}` (transparent while enable is 1, holding while
    it is 0), ('pulser', {clock, out}) for an output with `pulse: CLK` (a pulse after
    each rising clock edge), or (None, {}) for a combinational cell."""
    for p in info["pins"]:
        if p["direction"] != "output":
            continue
        if p.get("latch"):
            return "latch", {"data": p["latch"]["data"], "enable": p["latch"]["enable"], "out": p["name"]}
        if p.get("pulse"):
            return "pulser", {"clock": p["pulse"], "out": p["name"]}
    return None, {}


def stated_sequence(kind, roles, inputs, vectors):
    """What cell.yaml states the output does, per vector (the model must agree): the
    latch's Q ('x' until the first write; a pulse writes), or the pulser's 'p' (a pulse
    in a period whose clock rose) and '0'."""
    col = {p: i for i, p in enumerate(inputs)}
    out = []
    if kind == "latch":
        q = "x"
        for v in vectors:
            if v[col[roles["enable"]]] in ("1", PULSE):
                q = v[col[roles["data"]]]
            out.append(q)
    else:
        prev = "x"
        for v in vectors:
            c = v[col[roles["clock"]]]
            out.append(PULSE if c == "1" and prev != "1" else "0")
            prev = c
    return "".join(out)


def model_symbols(levels, events, pulse_output):
    """The model's output per vector as the check compares it: its level at the sample,
    or 'p' for a pulse output that rose in the period and is back at 0; and whether it
    stayed quiet (no change at all) from the start of the period to the sample."""
    sym = "".join(PULSE if pulse_output and up and lv == "0" else lv
                  for lv, (_, up) in zip(levels, events))
    quiet = [not ch for ch, _ in events]
    return sym, quiet


def _level_vec(inputs, **levels):
    return tuple(levels[p] for p in inputs)


def generate_sequential(cell, kind, roles, inputs):
    """The vector lines of a sequential cell (after the header): see the comments they
    carry. Latch: every level state; transparent, D toggling (D -> Q timed); P rising
    onto a Q it changes (P -> Q timed), D set while closed; pulse writes of 0 and 1
    (WRITES), D toggling between them while P is low. Pulser: every level state, then
    CLK rising and falling three times (CLK -> P rise and fall timed after each rise)."""
    lines = []
    if kind == "pulser":
        clk = roles["clock"]
        if inputs != [clk]:
            raise ValueError(f"{cell}: a pulser with inputs {inputs}, not only its clock {clk}")
        lines.append(f"# 1. {clk} at 0 and at 1, each held {GRAY_HOLD} periods (a pulse after the rise)")
        lines += [b for b in "01" for _ in range(GRAY_HOLD)]
        lines.append(f"# 2. {clk} held at 1 a period, then {' '.join(EDGE_LEVELS)}: after each rise one "
                     f"pulse on {roles['out']} (both edges timed), none after a fall")
        lines += list("1" + EDGE_LEVELS)
        return lines
    d, e = roles["data"], roles["enable"]
    if sorted(inputs) != sorted([d, e]):
        raise ValueError(f"{cell}: a latch with inputs {inputs}, not only {d} and {e}")
    v = lambda dv, ev: " ".join(_level_vec(inputs, **{d: dv, e: ev}))   # noqa: E731
    lines.append(f"# 1. every level state, the first a write of 0 ({e}=1), each held {GRAY_HOLD} periods")
    for dv, ev in (("0", "1"), ("1", "1"), ("1", "0"), ("0", "0")):
        lines += [v(dv, ev)] * GRAY_HOLD
    lines.append(f"# 2. transparent ({e}=1): {d} at 1 a period, then {' '.join(EDGE_LEVELS)}: "
                 f"{roles['out']} follows (timed)")
    lines.append(v("0", "1"))
    lines += [v(b, "1") for b in "1" + EDGE_LEVELS]
    dv = ("1" + EDGE_LEVELS)[-1]
    lines.append(f"# 3. {e} opening onto a {d} that changes {roles['out']} (timed), three times each "
                 f"way: {e} falls, {d} moves while closed, {e} rises")
    for w in "010101":
        lines += [v(dv, "0"), v(w, "0"), v(w, "1")]
        dv = w
    lines.append(f"# 4. pulse writes ({PULSE} on {e}, {PULSE_AT_NS:g} ns into the period) of "
                 f"{' '.join(WRITES)}; {d} set a period before each, toggled twice while {e} is low after")
    lines.append(v(dv, "0"))
    for w in WRITES:
        if dv != w:
            lines.append(v(w, "0"))
        lines.append(v(w, PULSE))
        nw = "1" if w == "0" else "0"
        lines += [v(nw, "0"), v(w, "0")]
        dv = w
    return lines


def sequential_edges(kind, roles, inputs, vectors, expected):
    """The timed edges of a sequential cell (expected: {output: model symbols}). Latch:
    D moving alone while P is 1 and Q following (D -> Q); P rising alone and Q changing
    (P -> Q, the edge-sensitive path). Pulser: CLK rising alone, and the pulse's rise and
    fall (both CLK -> P, from the CLK edge). Pulses ('p') on a latch's enable are
    checked by their levels, not timed."""
    edges = []
    col = {p: i for i, p in enumerate(inputs)}
    out = roles["out"]
    seq = expected[out]
    for k in range(1, len(vectors)):
        i = _only_change(vectors[k - 1], vectors[k])
        if i is None or PULSE in (vectors[k - 1][i], vectors[k][i]):
            continue
        pin, b = inputs[i], vectors[k][i]
        in_edge = "rise" if b == "1" else "fall"
        if kind == "pulser":
            if pin == roles["clock"] and in_edge == "rise" and seq[k] == PULSE:
                edges += [Edge(k, pin, out, "rise", "rise"), Edge(k, pin, out, "rise", "fall")]
            continue
        a, c = seq[k - 1], seq[k]
        if a not in "01" or c not in "01" or a == c:
            continue
        out_edge = "rise" if c == "1" else "fall"
        if pin == roles["data"] and vectors[k][col[roles["enable"]]] == "1":
            edges.append(Edge(k, pin, out, in_edge, out_edge))
        elif pin == roles["enable"] and in_edge == "rise":
            edges.append(Edge(k, pin, out, in_edge, out_edge))
    return edges


def sequential_coverage(kind, roles, inputs, vectors, expected, quiet):
    """What a sequential cell's vectors fail to cover (empty: they cover); expected and
    quiet: the model's symbols and quiet flags per output (model_symbols).
    Latch: every level state of D and P; at least MIN_EDGES pulse writes that change Q
    to 0 and to 1, and one that rewrites each level; D rising and falling MIN_EDGES
    times while P is low with Q held at each level (quiet: the model holds); MIN_EDGES
    timed edges of D -> Q and P -> Q each way; D, P and Q held at 0 and 1.
    Pulser: CLK rising MIN_EDGES times with a pulse and falling MIN_EDGES times with P
    quiet; CLK held at 0 and 1 with P quiet; MIN_EDGES timed CLK -> P rises and falls."""
    problems = []
    col = {p: i for i, p in enumerate(inputs)}
    out = roles["out"]
    seq, q = expected[out], quiet[out]
    n = len(vectors)
    held = [k for k in range(1, n) if vectors[k] == vectors[k - 1]]
    edges = sequential_edges(kind, roles, inputs, vectors, expected)

    def timed(pin, edge):
        c = sum(1 for e in edges if e.pin == pin and e.out_edge == edge)
        if c < MIN_EDGES:
            problems.append(f"arc {pin} -> {out}: {c} timed {out} {edge} edge(s), fewer than {MIN_EDGES}")

    def alone(k, pin, a, b):
        return _only_change(vectors[k - 1], vectors[k]) == col[pin] and vectors[k - 1][col[pin]] == a \
            and vectors[k][col[pin]] == b

    if kind == "pulser":
        clk = roles["clock"]
        rises = sum(1 for k in range(1, n) if alone(k, clk, "0", "1") and seq[k] == PULSE)
        falls = sum(1 for k in range(1, n) if alone(k, clk, "1", "0") and q[k] and seq[k] == "0")
        if rises < MIN_EDGES:
            problems.append(f"{clk}: {rises} rise(s) with a pulse on {out}, fewer than {MIN_EDGES}")
        if falls < MIN_EDGES:
            problems.append(f"{clk}: {falls} fall(s) with {out} quiet, fewer than {MIN_EDGES}")
        for level in "01":
            if not any(vectors[k][0] == level and q[k] and seq[k] == "0" for k in held):
                problems.append(f"{clk}: never held at {level} with {out} quiet")
        for edge in ("rise", "fall"):
            timed(clk, edge)
        return problems
    d, e = roles["data"], roles["enable"]
    levels = {tuple(v) for v in vectors if PULSE not in v}
    missing = sorted(set(itertools.product("01", repeat=len(inputs))) - levels)
    if missing:
        problems.append(f"input states never applied ({' '.join(inputs)}): "
                        + ", ".join("".join(m) for m in missing))
    for w in "01":
        writes = [k for k in range(1, n) if vectors[k][col[e]] == PULSE and seq[k] == w]
        changed = sum(1 for k in writes if seq[k - 1] != w)
        if changed < MIN_EDGES:
            problems.append(f"{e}: {changed} pulse write(s) changing {out} to {w}, fewer than {MIN_EDGES}")
        if changed == len(writes):
            problems.append(f"{e}: no pulse write of {w} onto {out} = {w}")
    for a, b, edge in (("0", "1", "rise"), ("1", "0", "fall")):
        closed = [k for k in range(1, n) if alone(k, d, a, b) and vectors[k][col[e]] == "0" and q[k]]
        if len(closed) < MIN_EDGES:
            problems.append(f"{d}: {len(closed)} {edge}(s) while {e} is low and {out} holds, "
                            f"fewer than {MIN_EDGES}")
        for level in "01":
            if not any(seq[k] == level for k in closed):
                problems.append(f"{d}: no {edge} while {e} is low and {out} holds {level}")
    for pin in (d, e):
        for edge in ("rise", "fall"):
            timed(pin, edge)
        for level in "01":
            if not any(vectors[k][col[pin]] == level for k in held):
                problems.append(f"{pin}: never held at {level}")
    for level in "01":
        if not any(seq[k] == level and seq[k - 1] == level for k in held):
            problems.append(f"{out}: never held at {level}")
    return problems


def compare_windows(expected, quiet, pulse_output, ends, highs, lows, vdd, vectors, inputs, label):
    """Failures of one output of a sequential cell at one corner and load: its level at
    each sample (classify) against the model's; a pulse the model makes ('p') must
    reach the '1' window and end in the '0' one; and wherever the model keeps the output
    quiet for the period (a hold, D moving behind a closed latch, CLK falling at the
    pulser), it must stay inside its level's window from the start of the period to
    the sample."""
    bad = []
    for k, (e, end, hi, lo) in enumerate(zip(expected, ends, highs, lows)):
        vec = " ".join(f"{p}={b}" for p, b in zip(inputs, vectors[k]))
        where = f"{label} vector {k} ({vec})"
        level = "0" if e == PULSE else e
        got = classify(end, vdd)
        if got != level:
            bad.append(f"{where}: Verilog {e}, ngspice {end:.3f} V -> {got}")
        if pulse_output and e == PULSE and hi < LEVEL_WINDOWS["1"][0] * vdd:
            bad.append(f"{where}: Verilog pulses, ngspice peaks at {hi:.3f} V, below "
                       f"{LEVEL_WINDOWS['1'][0]:g} x VDD")
        if quiet[k] and level in LEVEL_WINDOWS:
            w0, w1 = (f * vdd for f in LEVEL_WINDOWS[level])
            if lo < w0 or hi > w1:
                bad.append(f"{where}: Verilog holds {level}, ngspice moves from {lo:.3f} to {hi:.3f} V "
                           f"in the period, outside [{w0:.3f}, {w1:.3f}] V")
    return bad


def check_sequential(cell, info, kind, roles, vec_file, netlist, vfile, folder, progress=None):
    """The function check of a latch or a pulser (module doc; check_logic's work on one,
    its inputs resolved): per corner and load, the levels, pulses and quiet periods
    against the Verilog model, which must also be what cell.yaml states; the vectors'
    coverage; the timed edges against the specify block."""
    pin_use = {p["name"]: p["use"] for p in info["pins"]}
    declared, functions = cell_io(info)
    outputs = list(functions)
    inputs, vectors = read_vectors(vec_file)
    if sorted(inputs) != sorted(declared):
        raise ValueError(f"{cell}.vec inputs {inputs} are not the cell's inputs {sorted(declared)}")
    netlist, vfile, folder = Path(netlist), Path(vfile), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pins = extract.parse_subckt(netlist.read_text(), cell).pins
    failures = []
    col = {p: i for i, p in enumerate(inputs)}
    pulsed = [p for p in inputs if any(v[col[p]] == PULSE for v in vectors)]
    if pulsed and (kind != "latch" or pulsed != [roles["enable"]]):
        raise ValueError(f"{cell}.vec: pulses on {pulsed}; only a latch's enable takes pulses")
    (folder / "icarus").mkdir(exist_ok=True)
    levels, events = run_icarus(cell, vfile, inputs, outputs, vectors, pin_use, folder / "icarus",
                                pulse_ns=min(PULSE_NS.values()), events=True)
    expected, quiet = {}, {}
    for o in outputs:
        expected[o], quiet[o] = model_symbols(levels[o], events[o], kind == "pulser" and o == roles["out"])
    details = {"verilog": expected, "quiet": {o: "".join("q" if x else "-" for x in quiet[o]) for o in outputs},
               "spice": {}, "delays": {}, "kind": kind, "pulse_ns": dict(PULSE_NS)}
    stated = stated_sequence(kind, roles, inputs, vectors)
    if stated != expected[roles["out"]]:
        failures.append(f"{roles['out']}: Verilog gives {expected[roles['out']]}, cell.yaml "
                        f"({kind} {roles}) gives {stated}")
    failures += [f"vectors: {p}" for p in sequential_coverage(kind, roles, inputs, vectors, expected, quiet)]
    edges = sequential_edges(kind, roles, inputs, vectors, expected)
    spec = specify_delays(vfile.read_text())
    decks = {cname: logic_deck(cell, netlist.resolve(), pins, corner, inputs, outputs, vectors, pin_use, edges,
                               pulse_ns=PULSE_NS[cname], windows=True)
             for cname, corner in corners().items()}
    progress = progress or tools.Progress("func", len(decks))

    def session(c):
        with progress.step(f"{cell} {c}"):
            return tools.ngspice(decks[c], folder / c, f"{cell}_{c}")

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        logs = dict(zip(decks, pool.map(session, decks)))
    for cname, corner in corners().items():
        vals = parse_values(logs[cname])
        for li, load in enumerate(LOADS_F):
            for oi, p in enumerate(outputs):
                keys = {m: [f"{m}_{li}_{oi}_{k}" for k in range(len(vectors))] for m in ("s", "mx", "mn")}
                label = f"{cname} {load * 1e15:g} fF {p}"
                if not all(k in vals for ks in keys.values() for k in ks):
                    failures.append(f"{label}: ngspice gave no samples "
                                    f"(see {folder / cname / (cell + '_' + cname + '.log')})")
                    continue
                ends, highs, lows = ([vals[k] for k in keys[m]] for m in ("s", "mx", "mn"))
                details["spice"][f"{cname}/{load * 1e15:g}fF/{p}"] = ends
                details.setdefault("windows", {})[f"{cname}/{load * 1e15:g}fF/{p}"] = [highs, lows]
                failures += compare_windows(expected[p], quiet[p], kind == "pulser" and p == roles["out"],
                                            ends, highs, lows, corner["vdd"], vectors, inputs, label)
        measured = [vals[f"t_{j}"] * 1e9 if f"t_{j}" in vals else None for j in range(len(edges))]
        details["delays"][cname] = [
            {"vector": e.k, "arc": f"{e.pin}->{e.out}", "when": e.when, "in_edge": e.in_edge, "edge": e.out_edge,
             "measured_ns": m,
             "specify_ns": specify_arc(spec, e)[e.out_edge][specify.MTM_CORNERS.index(cname)]
             if specify_arc(spec, e) is not None else None}
            for e, m in zip(edges, measured)]
        failures += compare_delays(edges, measured, spec, cname)
    return FuncResult(cell, not failures, failures, details)


# ------------------------------------------------------------------ DC tests
def dc_deck(title, netlist_path, cell, pins, measurements, flat=None):
    """One operating-point session. Each measurement gets its own copy of the
    circuit, so forcing one node cannot disturb another measurement.
    measurements: [(name, kind, a, b)]: kind 'force_current' drives DC_FORCE_A into
    node a with node b held at 0 V (R = V(a) / I); 'force_voltage' puts DC_FORCE_V
    on a with b at 0 V (R = V / I). Nodes are pins of cell's .subckt (instanced
    from netlist_path) or, with flat=[(name, a, b, ohms)], nodes of that bare
    resistor network."""
    # No device models: these decks hold only R and C (a device in a cell without
    # logic is itself a failure, reported by check_dc, and would not load here).
    lines = [f"* plankstack.funcsim DC test: {title}"]
    if flat is None:
        lines.append(f'.include "{netlist_path}"')
    lines += [f".option rshunt={RSHUNT_OHMS:g}"]
    prints = []
    for i, (name, kind, a, b) in enumerate(measurements):
        if flat is None:
            lines.append(instance_line(f"Xm{i}", pins, lambda p, i=i: f"m{i}_{p}") + f" {cell}")
        else:
            lines += [f"R{r}_m{i} m{i}_{x} m{i}_{y} {ohms:.6g}" for r, x, y, ohms in flat]
        lines.append(f"Vhold{i} m{i}_{b} 0 0")
        if kind == "force_current":
            lines.append(f"Iforce{i} 0 m{i}_{a} {DC_FORCE_A:g}")
            prints.append(f"let r_{name} = v(m{i}_{a}) / {DC_FORCE_A:g}")
        else:
            lines.append(f"Vforce{i} m{i}_{a} 0 {DC_FORCE_V:g}")
            prints.append(f"let r_{name} = {DC_FORCE_V:g} / abs(i(Vforce{i}) + 1e-30)")
        prints.append(f"print r_{name}")
    lines += [".control", "op"] + prints + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mag_width(mag_text):
    m = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", mag_text, re.M)
    if not m:
        raise ValueError("no FIXED_BBOX property in the .mag")
    return int(m.group(3)) - int(m.group(1))


def compose_row(mags, name):
    """A flat .mag of the given cells abutted left to right (Magic text, internal
    units), labelled only with the met1 rails VGND and VPWR: the neighbours' well
    and signal labels are dropped, so each well is named only by what it connects
    to. (Magic 8.3.629's extresist crashes on a well port shorted to a rail port.)"""
    layers, rails, x = {}, [], 0
    for mag in mags:
        text = Path(mag).read_text()
        current = None
        lines = text.splitlines()
        for i, line in enumerate(lines):
            m = re.match(r"<< (\S+) >>", line)
            if m:
                current = m.group(1)
                continue
            if current in ("labels", "properties", "end", None):
                if current == "labels" and x == 0 and line.startswith(("flabel metal1", "rlabel metal1")) \
                        and line.split()[-1] in ("VGND", "VPWR"):
                    rails.append(line.split()[-1])
                continue
            if line.startswith("rect "):
                x1, y1, x2, y2 = (int(v) for v in line.split()[1:5])
                layers.setdefault(current, []).append((x1 + x, y1, x2 + x, y2))
        x += mag_width(text)
    if sorted(set(rails)) != ["VGND", "VPWR"]:
        raise ValueError(f"{mags[0]}: no met1 VGND/VPWR rail labels to name the row's rails")
    out = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for layer, rects in layers.items():
        out.append(f"<< {layer} >>")
        out += [f"rect {a} {b} {c} {d}" for a, b, c, d in rects]
    # rail labels on the rail centres (met1 rails centred on y = 0 and y = H)
    first = Path(mags[0]).read_text()
    height = int(re.search(r"^string FIXED_BBOX \S+ \S+ \S+ (-?\d+)", first, re.M).group(1))
    out += ["<< labels >>",
            f"flabel metal1 s 0 -10 {x} 10 0 FreeSans 200 0 0 0 VGND", "port 1 nsew ground bidirectional",
            f"flabel metal1 s 0 {height - 10} {x} {height + 10} 0 FreeSans 200 0 0 0 VPWR",
            "port 2 nsew power bidirectional",
            "<< properties >>", f"string FIXED_BBOX 0 0 {x} {height}", "<< end >>"]
    return "\n".join(out) + "\n"


def _node_names(nodes):
    """ngspice-safe names for Magic's node names ('VPWR.t0', 'a_75_459#')."""
    safe = {}
    for n in nodes:
        if n in ("VPWR", "VGND"):
            safe[n] = n
        else:
            safe[n] = "n" + re.sub(r"[^A-Za-z0-9_]", "_", n) + f"_{len(safe)}"
    return safe


def well_ties(mags, name, folder):
    """Resistance from the body terminal of every device in a row of cells to its
    rail (pfet bodies to VPWR, nfet bodies to VGND), from the R network of the
    row's Magic R+C extraction. Returns ({'X0 body (pfet) -> VPWR': ohms}, log path)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    row = folder / f"{name}.mag"
    row.write_text(compose_row(mags, name))
    ext = extract.extract(name, mag=row, folder=folder / "ext")
    net = extract.parse_subckt(ext.pex.read_text(), name)
    if not net.devices:
        raise ValueError(f"{name}: no devices in the row, nothing to tie")
    nodes = {x for _, a, b, _ in net.resistors for x in (a, b)}
    nodes |= {"VPWR", "VGND"} | {d[1][3] for d in net.devices}
    safe = _node_names(sorted(nodes))
    flat = [(r, safe[a], safe[b], ohms) for r, a, b, ohms in net.resistors]
    meas, labels = [], {}
    for i, (inst, terms, model, _) in enumerate(net.devices):
        rail = "VPWR" if "pfet" in model else "VGND"
        meas.append((f"b{i}", "force_current", safe[terms[3]], rail))
        labels[f"b{i}"] = f"{inst} body ({'pfet' if rail == 'VPWR' else 'nfet'}) -> {rail}"
    meas.append(("rails", "force_voltage", "VPWR", "VGND"))
    labels["rails"] = "VPWR -> VGND"
    log = tools.ngspice(dc_deck(f"well ties of {name}", None, name, None, meas, flat=flat),
                        folder, f"{name}_dc")
    vals = parse_values(log)
    return {labels[k]: vals.get(f"r_{k}") for k in labels}, folder / f"{name}_dc.log"


def probe_neighbour():
    """The logic cell placed on both sides of a tap: the library's first core cell."""
    core = tools.core_cells()
    if not core:
        raise SystemExit("func: the library has no core cell to place beside the tap")
    return core[0]


def check_dc(cell, netlist=None, lvs_netlist=None, folder=None, build_cells=None,
             neighbour=None):
    kit.check()
    info = tools.cell_summary(cell, build_cells)
    kind = info["class"]
    if netlist is None or lvs_netlist is None:
        ext = extract.extract(cell)
        netlist = netlist or ext.pex
        lvs_netlist = lvs_netlist or ext.lvs
    netlist = Path(netlist)
    folder = Path(folder) if folder else paths.run_dir("func", cell)
    folder.mkdir(parents=True, exist_ok=True)
    sub = extract.parse_subckt(netlist.read_text(), cell)
    failures, details = [], {}
    for path in (netlist, Path(lvs_netlist)):
        devs = extract.parse_subckt(path.read_text(), cell).devices
        if devs:
            failures.append(f"{path.name}: {len(devs)} device(s), expected none "
                            f"({', '.join(d[0] for d in devs[:4])})")
    declared = sorted(p["name"] for p in info["pins"])
    if sorted(sub.pins) != declared:
        failures.append(f"pins of {netlist.name} ({' '.join(sub.pins)}) are not the cell's "
                        f"({' '.join(declared)})")
        return FuncResult(cell, False, failures, kind="dc")
    # no two pins of the cell itself touch
    meas = [(f"{a.lower()}_{b.lower()}", "force_voltage", a, b)
            for a, b in itertools.combinations(sorted(sub.pins), 2)]
    log = tools.ngspice(dc_deck(f"isolation of {cell}", netlist.resolve(), cell, sub.pins, meas),
                        folder, f"{cell}_dc")
    vals = parse_values(log)
    for name, _, a, b in meas:
        r = vals.get(f"r_{name}")
        details[f"{a} -> {b}"] = r
        if r is None:
            failures.append(f"{a}-{b}: ngspice gave no value (see {folder / (cell + '_dc.log')})")
        elif not isolation_ok(r):
            failures.append(f"{a} to {b}: {r:.4g} ohm, must be above {ISOLATION_MIN_OHMS:g} ohm")
    if kind == "welltap":
        # The tap's job: tie the wells of the cells beside it to the rails.
        base = Path(build_cells) if build_cells else paths.BUILD / "cells"
        neighbour = neighbour or probe_neighbour()
        mags = [base / c / f"{c}.mag" for c in (neighbour, cell, neighbour)]
        ties, log_path = well_ties(mags, f"{neighbour}_{cell}_{neighbour}", folder / "row")
        failures += tie_failures(ties, log_path)
        details.update(ties)
    elif kind != "spacer":
        raise ValueError(f"{cell}: class {kind} has logic; use check_logic")
    tools.write_atomic(folder / "dc_result.json", json.dumps(details, indent=1, sort_keys=True) + "\n")
    return FuncResult(cell, not failures, failures, details, "dc")


def tie_failures(ties, log_path):
    bad = []
    for what, r in ties.items():
        if r is None:
            bad.append(f"{what}: ngspice gave no value (see {log_path})")
        elif what == "VPWR -> VGND":
            if not isolation_ok(r):
                bad.append(f"{what}: {r:.4g} ohm, must be above {ISOLATION_MIN_OHMS:g} ohm")
        elif not tap_resistance_ok(r):
            bad.append(f"{what}: {r:.4g} ohm, must be below {TAP_MAX_OHMS:g} ohm")
    return bad


def check(cell, **kw):
    info = tools.cell_summary(cell, kw.get("build_cells"))
    if info["class"] in ("welltap", "spacer"):
        return check_dc(cell, **{k: v for k, v in kw.items() if k in ("folder", "build_cells")})
    return check_logic(cell, **kw)


def sessions(cell):
    """ngspice sessions the check of cell runs: one per corner, or the DC tests' one."""
    return 1 if tools.cell_class(cell) in ("welltap", "spacer") else len(corners())


def print_ohms(res):
    """A passing tap/fill DC result's resistances, under its summary line."""
    if res.details and not res.failures and "verilog" not in res.details:
        for k, v in res.details.items():
            print(f"    {k}: {v:.4g} ohm")


def main(argv=None):
    """Every cell (or those named), the cells' sessions spread over tools.jobs() workers;
    or, with --write-vectors, rewrite the named core cells' vectors (default: every core
    cell) from generate_vectors()."""
    import argparse
    kit.check()
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--write-vectors", action="store_true",
                    help="rewrite tests/cases/funcsim/<cell>.vec from the generator")
    args = ap.parse_args(argv)
    if args.write_vectors:
        names = args.cells or tools.fresh_cells("core")
        for n in names:
            tools.require_fresh_cell(n)
            changed = write_vectors(n)
            print(f"vectors {n}: {'rewritten' if changed else 'unchanged'} "
                  f"({(VECTORS / (n + '.vec')).relative_to(paths.ROOT)})")
        return 0
    names = args.cells or tools.fresh_cells()
    for n in names:
        tools.require_fresh_cell(n)
    # a logic cell whose inputs are unchanged is read from its run folder (check_logic),
    # and its sessions are not counted as work to do
    kept = {c for c in names if tools.cell_class(c) not in ("welltap", "spacer") and cached_logic(c)}
    for c in sorted(kept):
        where = run_folder(c)
        where = where.relative_to(paths.ROOT) if where.is_relative_to(paths.ROOT) else where
        print(f"func: {c} kept (inputs unchanged, {where})", flush=True)
    progress = tools.Progress("func", sum(sessions(c) for c in names if c not in kept))

    def one(cell):
        if tools.cell_class(cell) in ("welltap", "spacer"):
            with progress.step(f"{cell} DC tests"):
                return check(cell)
        return check(cell, progress=progress)

    with ThreadPoolExecutor(max_workers=max(1, len(names))) as pool:
        results = list(pool.map(one, names))
    for res in results:
        print(res.summary())
        print_ohms(res)
    return 0 if all(r.ok for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
