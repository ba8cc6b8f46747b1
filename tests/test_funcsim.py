"""Sign-off 2d: ngspice on the Magic R+C netlist (.pex.spice, coupling corrected)
follows the cell's Verilog model run in Icarus on the same vectors
(tests/cases/funcsim/<cell>.vec), at the spec's function corners tt and ss
(model corner, supply and temperature from flow/signoff/corners.yaml), at two
output loads (2 fF and 32 fF), for both edges. Outputs are sampled at the end of
each vector period: '1' within [0.9, 1.1] x VDD, '0' within [-0.1, 0.1] x VDD,
anything else is 'X' and fails. The inputs ramp at the SDC's input transition; a
third instance at the SDC's load times every edge an input makes alone, in its
Liberty arc's side state, while the output follows, and each delay must be the
Verilog model's specify delay of that arc (typ at tt, max at ss) within 10 % or 2 ps
(funcsim.DELAY_TOLERANCE; why 10 %: plankstack.funcsim's doc): a level-only check
cannot tell the inputs of a NAND4 apart.

The vectors come from funcsim.generate_vectors (`make update-vectors`): every input
state, every input rising and falling three times alone while the output follows,
holds. The committed files are what it writes; the coverage is proved per cell, and
vector sets with a state, an edge or a hold missing are refused.

Every core cell of the library (found in cells/*/) gets the check; its vectors are
tests/cases/funcsim/<cell>.vec. Cells without logic get stated DC tests
(plankstack.funcsim), each welltap and spacer cell of the library:
  welltap: every device body of the first core cell on either side of the tap reaches
            its rail (pfet -> VPWR, nfet -> VGND) through less than 10 kohm of the row's
            extracted R network; VPWR-VGND above 1 Gohm; no device. With a filler in
            place of the tap the same row fails.
  spacer:  every pair of its pins above 1 Gohm; no device.
The damaged copies are of pl_inv_4, pl_nand4_4, pl_tgmux2_2 and pl_fill_1:
  - pl_inv_4 without its only poly contact (the cut only): Y does not follow A;
  - pl_nand4_4 (CI damage inputs_swapped_or_inner_cut) with inputs A and D swapped on
    the devices (drawn by plgen from a stick copy): every level right, the A and D
    arcs off their specify delays; with the diffusion of inner node n2 cut: Y never
    falls;
  - pl_tgmux2_2 (planted fault tgmux2_2_data_select_swap) with data input A0 and the
    select S swapped on the devices (drawn by plgen from a stick copy): the layout
    computes !(A0 ? A1 : S), and every vector where that differs from the model fails,
    at every corner and load.
Each unfaulted twin is byte-identical to the library's cell, which passes.

The sequential cells (an output with `latch:` or `pulse:` in the cell summary) are
checked in their own terms (funcsim.check_sequential): the latch with pulse writes of 0
and 1 (PULSE_NS wide, narrower than the pulser's own pulse at that corner), D moving
behind the closed latch (Q must stay inside its level's window the whole period) and
D moving while P is high (Q follows); the pulser with a pulse after each CLK rise
(reaching 0.9 VDD, back at 0 by the sample) and none after a fall; D -> Q, P -> Q
(posedge path) and CLK -> P rise and fall timed against the specify block. Damaged
copies: the latch without the poly contact of its storage node, the pulser without that
of its delay chain's end (levels fail at every corner and load), and planted fault
plat_2_keeper_cut (the keeper's feedback contacts removed: its rising delays fail).

The library cells' checks are made in their run folders (funcsim.run_folder,
build/func/<cell>), shared with `make func`: a test reads the result kept there while
its inputs are unchanged. The latch's and the pulser's checks are parametrized by their
cell, so that they run in the sequential stage of CI (conftest.item_cell) and nowhere
else. Damaged copies are checked in folders of their own, per pytest-xdist worker.

Every threshold has just-past cases on each side that fail and just-inside cases
that pass (comparator units on synthetic numbers, and end-to-end through ngspice
for the isolation limit).
"""
import itertools
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest


import damage
from conftest import CUT_NET, MUX_CELL, STACK_CELL, SWAPPED, inner_node_rects
from plankstack import extract, funcsim, paths, specify, tools

LOGIC = "pl_inv_4"          # the damaged copies' cell
FILL = "pl_fill_1"
CORE = tools.core_cells()
TAPS = tools.cells("welltap")
SPACERS = tools.cells("spacer")
WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")


def work(name):
    return paths.run_dir("func_test", f"{WORKER}/{name}")


@pytest.fixture(scope="module")
def results(cells_built):
    """check_logic of each core cell, asked for when a test first needs it (a run of the
    tests selected for one cell, -k <cell>, checks that cell only), in the cell's own run
    folder (funcsim.run_folder, build/func/<cell>): the result `make func` or an earlier
    stage or worker computed is read there while its inputs are unchanged, else
    computed once (under the folder's lock) and kept for the others."""
    class Lazy(dict):
        def __missing__(self, cell):
            if cell not in CORE:
                raise KeyError(cell)
            self[cell] = funcsim.check_logic(cell)
            return self[cell]
    return Lazy()


@pytest.fixture(scope="module")
def inv_result(results):
    return results[LOGIC]


# ------------------------------------------------------------------ logic cells
def _model_run(cell, vectors_path=None):
    """(inputs, vectors, {output: model's 0/1 per vector}, arcs) of a cell's vectors,
    the outputs from Icarus on its Verilog model."""
    info = tools.cell_summary(cell)
    inputs, vectors = funcsim.read_vectors(vectors_path or funcsim.VECTORS / f"{cell}.vec")
    declared, functions = funcsim.cell_io(info)
    folder = work(f"icarus_{cell}")
    expected = funcsim.run_icarus(cell, paths.CELLS / cell / f"{cell}.v", inputs, list(functions),
                                  vectors, {p["name"]: p["use"] for p in info["pins"]}, folder)
    return inputs, vectors, expected, funcsim.liberty_arcs(declared, functions)


@pytest.mark.parametrize("cell", CORE)
def test_vectors_cover_both_edges_and_holds(cell, cells_built):
    """For every core cell, on its committed vectors and the model's outputs: every
    input state is applied; every input rises and falls at least three times alone,
    in a state where an output follows it (sensitised); every arc's output rises and
    falls at least three times with the arc's input, in the Liberty's side state of
    that arc (the edges timed against the specify delays); every input and output is
    held (a vector repeated) at 0 and at 1. funcsim.vector_coverage, which the
    function check applies, finds nothing missing. A latch or a pulser: the same in
    its own terms (_sequential_cover)."""
    kind, roles = funcsim.sequential_kind(tools.cell_summary(cell))
    if kind:
        _sequential_cover(cell)
        return
    inputs, vectors, expected, arcs = _model_run(cell)
    assert sorted(inputs) == sorted(p["name"] for p in tools.cell_summary(cell)["pins"]
                                    if p["direction"] == "input")
    n = len(inputs)
    assert set(vectors) == set(itertools.product("01", repeat=n)), "an input state is never applied"
    held = [k for k in range(1, len(vectors)) if vectors[k] == vectors[k - 1]]
    for i, pin in enumerate(inputs):
        for edge, (a, b) in (("rise", "01"), ("fall", "10")):
            alone = [k for k in range(1, len(vectors)) if vectors[k - 1][i] == a and vectors[k][i] == b
                     and all(vectors[k - 1][j] == vectors[k][j] for j in range(n) if j != i)]
            sensitised = [k for k in alone if any(e[k - 1] != e[k] for e in expected.values())]
            assert len(sensitised) >= 3, (pin, edge, alone)
        assert any(vectors[k][i] == "0" for k in held) and any(vectors[k][i] == "1" for k in held), \
            f"{pin}: not held at both levels"
    for out, seq in expected.items():
        assert set(seq) == {"0", "1"}, (out, seq)
        assert any(seq[k] == "0" for k in held) and any(seq[k] == "1" for k in held), out
    assert {(p, o) for p, o, _ in arcs} == {(p, o) for p in inputs for o in expected}
    edges = funcsim.timed_edges(inputs, vectors, expected, arcs)
    for pin, out, side in arcs:
        when = funcsim.side_when(side, inputs)
        for edge in ("rise", "fall"):
            # a non-unate input's arcs (one per sense) are told apart by their when
            timed = [e for e in edges if (e.pin, e.out, e.out_edge, e.when) == (pin, out, edge, when)]
            assert len(timed) >= 3, (pin, out, edge, when)
            for e in timed:     # each one: only pin moved, the others in the side state
                prev, cur = dict(zip(inputs, vectors[e.k - 1])), dict(zip(inputs, vectors[e.k]))
                assert prev[pin] != cur[pin] and all(prev[q] == cur[q] == v for q, v in side.items())
                assert expected[out][e.k - 1] != expected[out][e.k] == ("1" if edge == "rise" else "0")
    assert funcsim.vector_coverage(inputs, vectors, expected, arcs) == []


@pytest.mark.parametrize("cell", CORE)
def test_committed_vectors_are_the_generators(cell, cells_built):
    """tests/cases/funcsim/<cell>.vec is byte for byte what funcsim.generate_vectors
    writes for the cell (rewritten only by `make update-vectors`)."""
    assert (funcsim.VECTORS / f"{cell}.vec").read_text() == funcsim.generate_vectors(cell)


def test_write_vectors_rewrites_explicitly(cells_built, tmp_path, monkeypatch):
    """write_vectors (what `make update-vectors` runs) rewrites a stale file with the
    generator's text and returns True; called again it leaves the file and returns False."""
    monkeypatch.setattr(funcsim, "VECTORS", tmp_path)
    stale = tmp_path / f"{STACK_CELL}.vec"
    stale.write_text("inputs A B C D\n0 0 0 0\n")
    assert funcsim.write_vectors(STACK_CELL) is True
    assert stale.read_text() == funcsim.generate_vectors(STACK_CELL)
    assert funcsim.write_vectors(STACK_CELL) is False


def _without_holds(vectors):
    return [v for k, v in enumerate(vectors) if k == 0 or v != vectors[k - 1]]


def _drop_state(vectors, state):
    return [v for v in vectors if v != state]


def _first_input_toggles_with(vectors, inputs, other):
    """The generated block of the first input (right after the Gray sweep: its start
    vector and EDGE_LEVELS) done with input other at 0, where a NAND's output no
    longer follows it."""
    start = 2 ** len(inputs) * funcsim.GRAY_HOLD
    block = range(start, start + 1 + len(funcsim.EDGE_LEVELS))
    j = inputs.index(other)
    return [tuple("0" if c == j else b for c, b in enumerate(v)) if k in block else v
            for k, v in enumerate(vectors)]


@pytest.mark.parametrize("damage,expect", [
    ("none", None),
    ("state 0110 dropped", "input states never applied"),
    ("holds removed", "never held"),
    ("A toggled with B=0", "A: 0 sensitised"),
])
def test_vector_coverage_refuses_weak_vectors(cells_built, damage, expect):
    """The coverage funcsim.check_logic applies, on pl_nand4_4's committed vectors
    (none: nothing missing) and on copies each missing one thing it demands."""
    inputs, vectors, expected, arcs = _model_run(STACK_CELL)
    if damage == "state 0110 dropped":
        vectors = _drop_state(vectors, tuple("0110"))
    elif damage == "holds removed":
        vectors = _without_holds(vectors)
    elif damage == "A toggled with B=0":
        assert inputs[0] == "A"
        vectors = _first_input_toggles_with(vectors, inputs, "B")
    fn = dict(funcsim.cell_io(tools.cell_summary(STACK_CELL))[1])
    expected = {o: "".join(funcsim.eval_function(f, dict(zip(inputs, v))) for v in vectors)
                for o, f in fn.items()}
    problems = funcsim.vector_coverage(inputs, vectors, expected, arcs)
    if expect is None:
        assert problems == []
    else:
        assert any(expect in p for p in problems), problems
    if damage == "A toggled with B=0":      # the timed edges of A -> Y are gone too
        assert any(p.startswith("arc A -> Y: 0 timed") for p in problems), problems


@pytest.mark.parametrize("cell", CORE)
def test_follows_verilog(results, cell, cells_built):
    res = results[cell]
    assert res.ok, res.summary()
    _, vectors = funcsim.read_vectors(funcsim.VECTORS / f"{cell}.vec")
    outputs = [p["name"] for p in tools.cell_summary(cell)["pins"] if p["direction"] == "output"]
    spice = res.details["spice"]
    assert sorted(spice) == sorted(f"{c}/{load * 1e15:g}fF/{o}" for c in funcsim.corners()
                                   for load in funcsim.LOADS_F for o in outputs)
    assert all(len(v) == len(vectors) for v in spice.values())


@pytest.mark.parametrize("cell", CORE)
def test_edges_meet_the_specify_delays(results, cell, cells_built):
    """Scope checks function_tt and function_ss, timing part: at each function corner
    every arc of the specify block (the Liberty's arcs) is timed on both output edges,
    and every timed delay is the specify delay of its arc (typ at tt, max at ss)
    within 10 % or 2 ps, recomputed here from the committed Verilog model."""
    res = results[cell]
    spec = funcsim.specify_delays((paths.CELLS / cell / f"{cell}.v").read_text())
    assert funcsim.DELAY_TOLERANCE == {"relative": 0.10, "absolute_ps": 2.0}
    assert list(res.details["delays"]) == list(funcsim.corners())
    for cname, rows in res.details["delays"].items():
        idx = ["ff", "tt", "ss"].index(cname)
        assert {(_spec_key(spec, r), r["edge"]) for r in rows} == {(k, e) for k in spec for e in ("rise", "fall")}
        for r in rows:
            ref = spec[_spec_key(spec, r)][r["edge"]][idx]
            assert r["specify_ns"] == ref
            assert abs(r["measured_ns"] - ref) <= max(0.10 * ref, 0.002), (cname, r)


def _spec_key(spec, row):
    """The key of specify_delays that a timed edge's row (details["delays"]) is held to:
    the pin pair under the condition of the row's `when` where the block has it (a pin
    pair with several arcs, a mux's select), else the plain path of the pin pair."""
    pin, out = row["arc"].split("->")
    if row["when"] is not None:
        key = (pin, out, funcsim.condition_key(specify.verilog_condition(row["when"])))
        if key in spec:
            return key
    return (pin, out, None)


def test_timed_instance_is_at_the_sdc_point(results):
    """The inputs ramp 0-100 % in the SDC's input transition / 0.6 (its 20-80 % time is
    0.10 ns), and the timed instance carries the SDC's load, 0.010 pF."""
    assert funcsim.sdc_point() == (0.1, 0.01)
    assert funcsim.ramp_ns() == pytest.approx(0.1 / 0.6)
    assert results[STACK_CELL].details["delays"]["tt"]          # the check ran (its deck is there)
    deck = (funcsim.run_folder(STACK_CELL) / "tt" / f"{STACK_CELL}_tt.spice").read_text()
    assert re.search(r"^CXtimed_Y outt_Y 0 10f$", deck, re.M)
    ramp = re.search(r"^Vin_A in_A 0 PWL\(\S+ \S+ (\S+)n \S+ (\S+)n ", deck, re.M)
    assert float(ramp.group(2)) - float(ramp.group(1)) == pytest.approx(0.1 / 0.6, abs=1e-4)
    assert len(re.findall(r"^\.measure tran t_\d+ trig v\(in_\w+\) .* targ v\(outt_Y\)", deck, re.M)) == \
        len(results[STACK_CELL].details["delays"]["tt"])


def test_result_is_kept_until_an_input_changes(results, cells_built, tmp_path, monkeypatch):
    """The check's result in its run folder is read back, not simulated again, while its
    inputs are unchanged, also by `make func`'s entry point (python -m plankstack.funcsim,
    where the module runs as __main__); a change to any input it reads (netlist, vectors,
    Verilog model, cell summary, a step setting) is a new fingerprint, so never the
    kept result."""
    res = results[LOGIC]
    folder = funcsim.run_folder(LOGIC)
    kept = (folder / funcsim.RESULT_FILE).read_text()
    logs = {p: p.stat().st_mtime_ns for p in folder.glob("*/*.log")}
    assert len(logs) == len(funcsim.corners())
    again = funcsim.check_logic(LOGIC)
    assert again == res and funcsim.cached_logic(LOGIC) == res
    r = subprocess.run([sys.executable, "-m", "plankstack.funcsim", LOGIC], cwd=paths.ROOT,
                       capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(paths.ROOT / "flow")))
    assert r.returncode == 0 and f"func: {LOGIC} kept" in r.stdout, r.stdout + r.stderr
    assert (folder / funcsim.RESULT_FILE).read_text() == kept
    assert {p: p.stat().st_mtime_ns for p in folder.glob("*/*.log")} == logs     # nothing ran again
    # each input changed in a copy: another fingerprint
    ext = extract.extract(LOGIC)
    base = dict(cell=LOGIC, summary=tools.cell_summary_path(LOGIC), vec_file=funcsim.VECTORS / f"{LOGIC}.vec",
                netlist=ext.pex, vfile=paths.CELLS / LOGIC / f"{LOGIC}.v")
    fp = funcsim.fingerprint(**base)
    assert json.loads(kept)["fingerprint"] == fp
    for key in ("summary", "vec_file", "netlist", "vfile"):
        copy = tmp_path / f"{key}_{Path(base[key]).name}"
        copy.write_bytes(Path(base[key]).read_bytes() + b"\n")
        assert funcsim.fingerprint(**dict(base, **{key: copy})) != fp, key
    monkeypatch.setattr(funcsim, "TRAN_MAX_PS", funcsim.TRAN_MAX_PS / 2)
    assert funcsim.fingerprint(**base) != fp


# ------------------------------------------------------------------ sequential cells
LATCH = "pl_plat_2"         # the damaged copies' latch and pulser
PULSER = "pl_pgen_1"


def _seq_model_run(cell, vectors=None, vfile=None, folder=None):
    """(kind, roles, inputs, vectors, {output: model symbols}, {output: quiet flags})
    of a sequential cell's vectors (default: its committed ones), from Icarus on its
    Verilog model (or vfile)."""
    info = tools.cell_summary(cell)
    kind, roles = funcsim.sequential_kind(info)
    inputs, vecs = funcsim.read_vectors(funcsim.VECTORS / f"{cell}.vec")
    vectors = vectors or vecs
    outputs = [p["name"] for p in info["pins"] if p["direction"] == "output"]
    levels, events = funcsim.run_icarus(cell, vfile or paths.CELLS / cell / f"{cell}.v", inputs, outputs,
                                        vectors, {p["name"]: p["use"] for p in info["pins"]},
                                        folder or work(f"icarus_{cell}"),
                                        pulse_ns=min(funcsim.PULSE_NS.values()), events=True)
    exp, quiet = {}, {}
    for o in outputs:
        exp[o], quiet[o] = funcsim.model_symbols(levels[o], events[o], kind == "pulser" and o == roles["out"])
    return kind, roles, inputs, vectors, exp, quiet


def _alone(vectors, k, i, a, b):
    """Vector k moves only input i, from a to b."""
    return vectors[k - 1][i] == a and vectors[k][i] == b and \
        all(vectors[k - 1][j] == vectors[k][j] for j in range(len(vectors[k])) if j != i)


def _sequential_cover(cell):
    """The coverage of a latch's or a pulser's committed vectors, on the model's outputs,
    which are also what cell.yaml states (funcsim.stated_sequence).
    Latch: every level state of D and P; at least three pulse writes that change Q to 0
    and three to 1, and a write of each level onto itself; D rising and falling at
    least three times while P is low, the model quiet, with Q held at 0 and at 1 (must
    not pass); every D edge while P is high changes Q to D (passes); D -> Q and P -> Q
    timed at least three times each way, P -> Q only from P rising.
    Pulser: CLK rising at least three times, each with a pulse, and falling at least
    three times with P quiet (no pulse); CLK -> P timed on both edges of P after each
    rise. funcsim.sequential_coverage finds nothing missing."""
    kind, roles, inputs, vectors, exp, quiet = _seq_model_run(cell)
    out = roles["out"]
    seq, q = exp[out], quiet[out]
    col = {p: i for i, p in enumerate(inputs)}
    n = len(vectors)
    assert seq == funcsim.stated_sequence(kind, roles, inputs, vectors)
    edges = funcsim.sequential_edges(kind, roles, inputs, vectors, exp)
    if kind == "latch":
        d, e = col[roles["data"]], col[roles["enable"]]
        assert {v for v in vectors if funcsim.PULSE not in v} == set(itertools.product("01", repeat=2))
        writes = [k for k in range(1, n) if vectors[k][e] == funcsim.PULSE]
        for w in "01":
            assert sum(seq[k] == w != seq[k - 1] for k in writes) >= 3, w
            assert any(seq[k] == w == seq[k - 1] for k in writes), w
            assert all(seq[k] == vectors[k][d] for k in writes)
        for a, b in ("01", "10"):
            closed = [k for k in range(1, n) if _alone(vectors, k, d, a, b) and vectors[k][e] == "0"]
            assert len(closed) >= 3 and all(q[k] for k in closed), (a, b, closed)
            assert {seq[k] for k in closed} == {"0", "1"}
            assert all(seq[k] == seq[k - 1] for k in closed)
            opened = [k for k in range(1, n) if _alone(vectors, k, d, a, b) and vectors[k][e] == "1"]
            assert len(opened) >= 3 and all(seq[k] == b != seq[k - 1] for k in opened), (a, b, opened)
        for pin in (roles["data"], roles["enable"]):
            for edge in ("rise", "fall"):
                timed = [x for x in edges if x.pin == pin and x.out_edge == edge]
                assert len(timed) >= 3, (pin, edge)
                if pin == roles["enable"]:
                    assert all(x.in_edge == "rise" for x in timed)
    else:
        c = col[roles["clock"]]
        rises = [k for k in range(1, n) if _alone(vectors, k, c, "0", "1")]
        falls = [k for k in range(1, n) if _alone(vectors, k, c, "1", "0")]
        assert len(rises) >= 3 and all(seq[k] == funcsim.PULSE for k in rises)
        assert len(falls) >= 3 and all(seq[k] == "0" and q[k] for k in falls)
        assert {(x.k, x.out_edge) for x in edges} == {(k, e) for k in rises for e in ("rise", "fall")}
    assert funcsim.sequential_coverage(kind, roles, inputs, vectors, exp, quiet) == []


@pytest.mark.parametrize("damage,expect", [
    ("none", None),
    ("a write of 1 dropped", "pulse write(s) changing Q to 1"),
    ("no rewrite of 0", "no pulse write of 0 onto Q = 0"),
    ("D toggles while closed dropped", "while P is low and Q holds"),
    ("P opening dropped", "arc P -> Q"),
    ("state D=0 P=0 dropped", "input states never applied"),
])
def test_latch_vector_coverage_refuses_weak_vectors(cells_built, damage, expect):
    """funcsim.sequential_coverage, which the function check applies, on the latch's
    committed vectors (nothing missing) and on copies each missing one thing it demands."""
    kind, roles, inputs, vectors, _, _ = _seq_model_run(LATCH)
    col = {p: i for i, p in enumerate(inputs)}
    d, e = col[roles["data"]], col[roles["enable"]]
    vecs = list(vectors)
    if damage == "a write of 1 dropped":        # every write of 1 that changes Q, but two, made P=0
        _, _, _, _, exp, _ = _seq_model_run(LATCH)
        ks = [k for k in range(1, len(vecs)) if vecs[k][e] == funcsim.PULSE and exp["Q"][k] == "1" != exp["Q"][k - 1]]
        for k in ks[2:]:
            vecs[k] = tuple("0" if j == e else b for j, b in enumerate(vecs[k]))
    elif damage == "no rewrite of 0":           # each write of 0 onto 0 preceded by a write of 1
        _, _, _, _, exp, _ = _seq_model_run(LATCH)
        out = []
        for k, v in enumerate(vecs):
            if v[e] == funcsim.PULSE and exp["Q"][k] == "0" == exp["Q"][k - 1]:
                out.append(tuple("1" if j == d else b for j, b in enumerate(v)))
                out.append(tuple("0" if j == d else b for j, b in enumerate(vecs[k - 1])))
            out.append(v)
        vecs = out
    elif damage == "D toggles while closed dropped":
        vecs = [v for k, v in enumerate(vecs) if k == 0 or not (v[e] == "0" and vecs[k - 1][e] == "0"
                                                                and v[d] != vecs[k - 1][d])]
    elif damage == "P opening dropped":
        vecs = [v for k, v in enumerate(vecs) if not (k and v[e] == "1" and vecs[k - 1][e] == "0")]
    elif damage == "state D=0 P=0 dropped":
        vecs = [v for v in vecs if v != ("0", "0")]
    _, _, _, vecs, exp, quiet = _seq_model_run(LATCH, vectors=vecs, folder=work(f"cover_{damage[:12]}"))
    problems = funcsim.sequential_coverage(kind, roles, inputs, vecs, exp, quiet)
    if expect is None:
        assert problems == []
    else:
        assert any(expect in p for p in problems), problems


@pytest.mark.parametrize("damage,expect", [
    ("none", None),
    ("CLK falls removed", "fall(s) with P quiet"),
    ("CLK held only once", "never held"),
])
def test_pulser_vector_coverage_refuses_weak_vectors(cells_built, damage, expect):
    kind, roles, inputs, vectors, _, _ = _seq_model_run(PULSER)
    vecs = list(vectors)
    if damage == "CLK falls removed":          # after the first two falls CLK stays at 1
        falls = [k for k in range(1, len(vecs)) if vecs[k] == ("0",) and vecs[k - 1] == ("1",)]
        vecs = vecs[:falls[2]]
    elif damage == "CLK held only once":
        vecs = [v for k, v in enumerate(vecs) if k == 0 or v != vecs[k - 1]]
    _, _, _, vecs, exp, quiet = _seq_model_run(PULSER, vectors=vecs, folder=work(f"cover_{damage[:12]}"))
    problems = funcsim.sequential_coverage(kind, roles, inputs, vecs, exp, quiet)
    if expect is None:
        assert problems == []
    else:
        assert any(expect in p for p in problems), problems


def _stated_pulse_width(results, corner):
    """The pulser's pulse at the SDC load, as its function check measured it: the mean
    CLK -> P fall delay minus the mean rise delay (50 % to 50 %)."""
    rows = results[PULSER].details["delays"][corner]
    mean = lambda e: sum(r["measured_ns"] for r in rows if r["edge"] == e) / sum(r["edge"] == e for r in rows)  # noqa: E731
    return mean("fall") - mean("rise")


@pytest.mark.parametrize("cell", [PULSER])     # its stage: the sequential cells' (conftest.item_cell)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_latch_pulse_is_narrower_than_the_pulsers(results, corner, cell):
    """The pulse the latch's function check writes with (funcsim.PULSE_NS) is narrower
    than pl_pgen_1's own pulse at that corner (measured by the pulser's function check,
    50 % to 50 %), so a write that passes here passes behind the pulser."""
    width = _stated_pulse_width(results, corner)
    assert 0 < funcsim.PULSE_NS[corner] < width, (corner, funcsim.PULSE_NS[corner], width)
    assert funcsim.PULSE_AT_NS + funcsim.PULSE_NS[corner] + funcsim.ramp_ns() < \
        funcsim.SAMPLE_AT * funcsim.PERIOD_NS, "the pulse must be over before the sample"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_latch_pulse_is_no_narrower_than_its_min_pulse_width(corner):
    """The same pulse is no narrower than the latch's own min_pulse_width at that corner
    (its committed Liberty, P's rise_constraint at the SDC's input transition, which is
    the pulse's ramp here): the function check writes with a pulse the Liberty allows."""
    from plankstack import characterise, liberty as L
    from plankstack.seqbench import Table1
    lib = L.read(characterise.committed_path(LATCH, characterise.corner(corner).libcorner))
    p = lib.group("cell", LATCH).group("pin", "P")
    tm = next(g for g in p.groups("timing") if g.attr("timing_type", None) == "min_pulse_width")
    mpw = Table1.of(tm.group("rise_constraint")).at(funcsim.sdc_point()[0])
    assert mpw < funcsim.PULSE_NS[corner], (corner, mpw, funcsim.PULSE_NS[corner])


@pytest.mark.parametrize("cell", [LATCH])      # its stage: the sequential cells' (conftest.item_cell)
def test_latch_writes_hold_and_follow(results, cells_built, cell):
    """Scope checks function_tt and function_ss of the latch, by what it does: at every
    corner and load, after each pulse write Q is the value written; D moving while P is
    low leaves Q inside its level's window for the whole period (never passes); D moving
    while P is high brings Q to D (passes)."""
    res = results[cell]
    assert res.ok, res.summary()
    _, roles, inputs, vectors, exp, quiet = _seq_model_run(cell)
    col = {p: i for i, p in enumerate(inputs)}
    d, e = col[roles["data"]], col[roles["enable"]]
    for key, ends in res.details["spice"].items():
        vdd = funcsim.corners()[key.split("/")[0]]["vdd"]
        highs, lows = res.details["windows"][key]
        for k, v in enumerate(vectors):
            if v[e] == funcsim.PULSE:
                assert funcsim.classify(ends[k], vdd) == v[d], (key, k)
            if k and v[e] == "0" == vectors[k - 1][e] and v[d] != vectors[k - 1][d]:
                lvl = exp["Q"][k]
                lo, hi = (f * vdd for f in funcsim.LEVEL_WINDOWS[lvl])
                assert lo <= lows[k] and highs[k] <= hi and quiet["Q"][k], (key, k)
            if k and v[e] == "1" == vectors[k - 1][e] and v[d] != vectors[k - 1][d]:
                assert funcsim.classify(ends[k], vdd) == v[d], (key, k)


@pytest.mark.parametrize("cell", [PULSER])     # its stage: the sequential cells' (conftest.item_cell)
def test_pulser_pulses_after_each_rise_only(results, cells_built, cell):
    """Scope checks function_tt and function_ss of the pulser: at every corner and load,
    after each CLK rise P reaches 0.9 VDD and is back below 0.1 VDD by the sample; after
    each CLK fall and while CLK holds, P stays below 0.1 VDD the whole period."""
    res = results[cell]
    assert res.ok, res.summary()
    _, roles, inputs, vectors, exp, _ = _seq_model_run(cell)
    for key, ends in res.details["spice"].items():
        vdd = funcsim.corners()[key.split("/")[0]]["vdd"]
        highs, _ = res.details["windows"][key]
        for k, v in enumerate(vectors):
            rose = k and vectors[k - 1] == ("0",) and v == ("1",)
            if rose:
                assert highs[k] >= 0.9 * vdd and ends[k] <= 0.1 * vdd, (key, k)
            else:
                assert highs[k] <= 0.1 * vdd, (key, k)


def test_corners_are_the_spec_function_corners():
    c = funcsim.corners()
    assert list(c) == ["tt", "ss"]
    assert (c["tt"]["process"], c["tt"]["vdd"], c["tt"]["temp_c"]) == ("tt", 1.80, 25)
    assert (c["ss"]["process"], c["ss"]["vdd"], c["ss"]["temp_c"]) == ("ss", 1.60, 100)
    assert funcsim.LOADS_F == (2e-15, 32e-15)


def test_pl_inv_4_verilog_is_an_inverter(inv_result):
    _, vectors = funcsim.read_vectors(funcsim.VECTORS / f"{LOGIC}.vec")
    assert inv_result.details["verilog"]["Y"] == "".join("1" if v[0] == "0" else "0"
                                                        for v in vectors)


@pytest.mark.parametrize("cell", CORE)
def test_decks_use_pex_netlist_and_corner(results, cell):
    """Each corner's deck includes the .pex netlist, the corner's model section,
    temperature and supply, and ngspice ran single-threaded, with the transient's steps
    of funcsim (TRAN_STEP_PS, capped at TRAN_MAX_PS)."""
    assert results[cell].details["spice"]       # the check ran (or was kept): its decks are there
    for cname, corner in funcsim.corners().items():
        folder = funcsim.run_folder(cell) / cname
        deck = (folder / f"{cell}_{cname}.spice").read_text()
        assert re.search(rf'\.include ".*/{cell}\.pex\.spice"', deck)
        assert re.search(rf"^\.tran {funcsim.TRAN_STEP_PS:g}p \S+n 0 {funcsim.TRAN_MAX_PS:g}p$", deck, re.M)
        assert tools.lib_line(corner["process"]) in deck
        assert (folder / tools.MODEL_LIB).read_text() == tools.model_lib_text()
        assert f".temp {corner['temp_c']}" in deck and f"Vsupply vdd 0 {corner['vdd']}" in deck
        assert "set num_threads=1" in (folder / ".spiceinit").read_text()


@pytest.mark.parametrize("cell", CORE)
def test_wrong_model_is_caught(results, cell, tmp_path):
    """A model of the complement of each output's function against the cell's simulated
    samples: every vector differs, at every corner and load. A latch or a pulser: a
    wrong model of its own kind (_wrong_sequential_model_is_caught)."""
    info = tools.cell_summary(cell)
    if funcsim.sequential_kind(info)[0]:
        _wrong_sequential_model_is_caught(results, cell, tmp_path)
        return
    inputs_decl, functions = funcsim.cell_io(info)
    wrong = tmp_path / f"{cell}.v"
    body = "\n".join(f"  assign {o} = ~({fn.replace('!', '~')});" for o, fn in functions.items())
    wrong.write_text(f"module {cell} ({', '.join(f'input {p}' for p in inputs_decl)}, "
                     f"{', '.join(f'output {o}' for o in functions)});\n{body}\nendmodule\n")
    inputs, vectors = funcsim.read_vectors(funcsim.VECTORS / f"{cell}.vec")
    model = funcsim.run_icarus(cell, wrong, inputs, list(functions), vectors, {}, tmp_path)
    spice = results[cell].details["spice"]
    assert len(spice) == len(funcsim.corners()) * len(funcsim.LOADS_F) * len(functions)
    for key, samples in spice.items():
        vdd = funcsim.corners()[key.split("/")[0]]["vdd"]
        out = key.split("/")[-1]
        assert len(funcsim.compare_samples(model[out], samples, vdd, vectors, inputs, key)) \
            == len(vectors)


WRONG_MODELS = {
    # transparent while P is low: D moving behind the closed latch passes, writes do not
    "latch": ("module {cell} (input D, input P, output Q);\n  reg q;\n  assign Q = q;\n"
              "  always @(D or P) if (P === 1'b0) q = D;\nendmodule\n"),
    # a pulse after each CLK fall instead of each rise
    "pulser": ("module {cell} (input CLK, output P);\n  reg p = 1'b0;\n  assign P = p;\n"
               "  always @(negedge CLK) begin p = 1'b1; p <= #300 1'b0; end\nendmodule\n"),
}


def _wrong_sequential_model_is_caught(results, cell, tmp_path):
    """A latch model transparent while P is low, a pulser pulsing after CLK falls:
    against the cell's simulated samples and windows (funcsim.compare_windows), every
    corner and load fails: the latch at every vector where D moves while P is low onto
    a Q it does not hold, and at every pulse write that changes Q; the pulser after
    every CLK rise and every CLK fall."""
    kind, roles = funcsim.sequential_kind(tools.cell_summary(cell))
    wrong = tmp_path / f"{cell}.v"
    wrong.write_text("`timescale 1ps/1ps\n" + WRONG_MODELS[kind].format(cell=cell))
    _, _, inputs, vectors, exp, quiet = _seq_model_run(cell, vfile=wrong, folder=tmp_path)
    _, _, _, _, good, _ = _seq_model_run(cell)
    out = roles["out"]
    col = {p: i for i, p in enumerate(inputs)}
    if kind == "latch":
        d, e = col[roles["data"]], col[roles["enable"]]
        must = [k for k, v in enumerate(vectors) if k and v[e] == "0" and v[d] != good[out][k]]
        must += [k for k, v in enumerate(vectors) if v[e] == funcsim.PULSE and good[out][k] != good[out][k - 1]]
    else:
        c = col[roles["clock"]]
        must = [k for k in range(1, len(vectors)) if vectors[k][c] != vectors[k - 1][c]]
    assert len(must) >= 6
    res = results[cell]
    for key, ends in res.details["spice"].items():
        vdd = funcsim.corners()[key.split("/")[0]]["vdd"]
        highs, lows = res.details["windows"][key]
        bad = funcsim.compare_windows(exp[out], quiet[out], kind == "pulser", ends, highs, lows, vdd, vectors,
                                      inputs, key)
        failed = {int(f.split(" vector ")[1].split()[0]) for f in bad}
        assert set(must) <= failed, (key, sorted(set(must) - failed))
        # the cell's own model passes on the same samples
        assert funcsim.compare_windows(good[out], _seq_model_run(cell)[5][out], kind == "pulser", ends, highs,
                                       lows, vdd, vectors, inputs, key) == []


def test_damaged_netlist_is_caught(results, cells_built):
    """pl_inv_4 without its only poly contact (the cut only, damage.remove_contacts:
    the poly and A's li1 pad stay drawn): A drives no gate, and Y does not follow A. The
    failures are the levels (ngspice ran and sampled every vector), at every corner and
    load. The unfaulted twin is the library's pl_inv_4, which passes."""
    text = (cells_built / LOGIC / f"{LOGIC}.mag").read_text()
    damaged, removed = damage.remove_contacts(text, "polycont", lambda r: True)
    assert len(removed) == 1
    folder = work("no_polycont")
    mag = folder / f"{LOGIC}.mag"
    mag.write_text(damaged)
    ext = extract.extract(LOGIC, mag=mag, folder=folder / "ext", force=True)
    res = funcsim.check_logic(LOGIC, netlist=ext.pex, folder=folder / "sim")
    assert not res.ok and res.failures
    assert not any("gave no samples" in f for f in res.failures), res.summary()
    level = [f for f in res.failures if ": Verilog " in f]
    for cname in funcsim.corners():
        for load in funcsim.LOADS_F:
            assert any(f.startswith(f"{cname} {load * 1e15:g} fF Y vector") for f in level), res.summary()
    assert results[LOGIC].ok, results[LOGIC].summary()



def _contact_rects(mag_text, stick, contact, line):
    """The rects of contact type `contact` in a cell's .mag centred on column line
    `line` of its stick source (the .mag's width over the source's columns)."""
    cols = int(re.search(r"^columns\s+(\d+)", stick, re.M).group(1))
    unit = funcsim.mag_width(mag_text) / cols
    _, rects = damage.remove_rects(mag_text, contact, lambda r: (r[0] + r[2]) / 2 == line * unit)
    return rects


def _stick_line(stick, pattern):
    """The column line of the first stick line matching pattern (group 1)."""
    return int(re.search(pattern, stick, re.M).group(1))


def _damaged_check(cell, name, contacts):
    """The function check on a copy of cell's .mag without the given contact cuts
    ({contact type: column line}; damage.remove_contacts: the layers stay drawn)."""
    text = (paths.BUILD / "cells" / cell / f"{cell}.mag").read_text()
    stick = (paths.CELLS / cell / f"{cell}.stk").read_text()
    removed = []
    for contact, line in contacts:
        doomed = set(_contact_rects(text, stick, contact, line))
        assert doomed, (contact, line)
        text, gone = damage.remove_contacts(text, contact, lambda r: r in doomed)
        removed += gone
    folder = work(name)
    mag = folder / f"{cell}.mag"
    mag.write_text(text)
    ext = extract.extract(cell, mag=mag, folder=folder / "ext", force=True)
    return removed, funcsim.check_logic(cell, netlist=ext.pex, folder=folder / "sim")


@pytest.mark.parametrize("cell,net", [(LATCH, "x"), (PULSER, "c3")])
def test_sequential_damaged_netlist_is_caught(results, cells_built, cell, net):
    """A damaged extraction of each sequential cell fails its function check by levels at
    every corner and load (ngspice ran and sampled every vector): pl_plat_2 without the
    poly contact of its storage node x (the gate of the inverter after x: Q no longer
    follows the latch), pl_pgen_1 without that of c3 (the delay chain's end into the
    NAND: the pulse never ends, or never starts). The unfaulted cells pass."""
    stick = (paths.CELLS / cell / f"{cell}.stk").read_text()
    line = _stick_line(stick, rf"^gatecontact\s+{net}\s+line=(\d+)")
    removed, res = _damaged_check(cell, f"{cell}_no_{net}_polycont", [("polycont", line)])
    assert len(removed) == 1
    assert not res.ok
    assert not any("gave no samples" in f for f in res.failures), res.summary()
    out = [p["name"] for p in tools.cell_summary(cell)["pins"] if p["direction"] == "output"][0]
    for cname in funcsim.corners():
        for load in funcsim.LOADS_F:
            assert any(f.startswith(f"{cname} {load * 1e15:g} fF {out} vector") for f in res.failures), \
                (cname, load, res.summary())
    assert results[cell].ok, results[cell].summary()


@pytest.mark.parametrize("cell", [LATCH])      # its stage: the sequential cells' (conftest.item_cell)
def test_plat_2_keeper_cut_caught(results, cells_built, cell):
    """Planted fault plat_2_keeper_cut: the keeper's feedback node cut, i.e. a copy of
    pl_plat_2's .mag without the diffusion contacts of the keeper's output terminals on
    the storage node x (the `connect x` anchors n@L p@L of the keeper's strip). Every
    level still follows the model (x keeps its charge through a 2 ns hold), but without
    the keeper's fight the write of a 1 is faster: at both corners the D -> Q and P -> Q
    rising edges come in more than 10 % below their specify delays. The unfaulted cell
    passes."""
    stick = (paths.CELLS / LATCH / f"{LATCH}.stk").read_text()
    keeper = _stick_line(stick, r"^strip n .* l=0\.50 line=(\d+) ")
    x_anchor = re.search(r"^connect x\b.*$", stick, re.M).group(0)
    assert f"n@{keeper}" in x_anchor and f"p@{keeper}" in x_anchor, x_anchor
    removed, res = _damaged_check(LATCH, "plat_keeper_cut", [("ndiffc", keeper), ("pdiffc", keeper)])
    assert removed
    assert not res.ok
    assert all(" delay, vector " in f for f in res.failures), res.summary()
    for cname in funcsim.corners():
        for pin in ("D", "P"):
            rows = [f for f in res.failures if f.startswith(f"{cname} {pin} -> Q rise delay")]
            assert rows, (cname, pin, res.summary())
        fast = [r for r in res.details["delays"][cname] if r["edge"] == "rise"]
        assert all(r["measured_ns"] < r["specify_ns"] for r in fast)
    assert results[LATCH].ok, results[LATCH].summary()


def _stack_check(variant_mag, name):
    folder = work(name)
    ext = extract.extract(STACK_CELL, mag=variant_mag, folder=folder / "ext", force=True)
    return ext, funcsim.check_logic(STACK_CELL, netlist=ext.pex, folder=folder / "sim")


def test_nand4_4_inputs_swapped_caught_by_arc_delays(results, stack_variants):
    """CI damage inputs_swapped_or_inner_cut, the swap, through the function check: with
    A and D exchanged on the devices the cell is still a NAND4, every sampled level is
    right; but A now drives the device at the Y end of the stack and D the one at VGND,
    so at both corners the A and D arcs are off their specify delays (both output
    edges), while B and C stay within tolerance. The unfaulted twin (the same route on
    the unchanged stick) gives the library's netlist byte for byte, which passes."""
    twin = stack_variants["twin"]
    assert twin.ext.pex.read_bytes() == extract.extract(STACK_CELL).pex.read_bytes()
    assert results[STACK_CELL].ok, results[STACK_CELL].summary()
    res = funcsim.check_logic(STACK_CELL, netlist=stack_variants["swapped"].ext.pex,
                              folder=work("swapped") / "sim")
    assert not res.ok
    assert all(" delay, vector " in f for f in res.failures), res.summary()
    for cname in funcsim.corners():
        for pin in SWAPPED:
            for edge in ("rise", "fall"):
                assert any(f.startswith(f"{cname} {pin} -> Y {edge} delay") for f in res.failures), \
                    (cname, pin, edge, res.summary())
    assert {f.split()[1] for f in res.failures} == set(SWAPPED), res.summary()   # not B, not C


def test_nand4_4_inner_node_cut_caught(results, cells_built):
    """CI damage inputs_swapped_or_inner_cut, the cut, through the function check: a
    copy of pl_nand4_4's .mag without the diffusion of inner node n2 (between B and C).
    The stack is open: Y never falls. Every vector where the model says 0 fails at every
    corner and load, none of them reads 0, and no falling edge is measured. The unfaulted
    twin is the library's pl_nand4_4, which passes."""
    text = (cells_built / STACK_CELL / f"{STACK_CELL}.mag").read_text()
    stick = (paths.CELLS / STACK_CELL / f"{STACK_CELL}.stk").read_text()
    doomed = set(inner_node_rects(text, stick, CUT_NET))
    damaged, removed = damage.remove_rects(text, "ndiff", lambda r: r in doomed)
    assert removed and len(removed) == len(doomed)
    folder = work("inner_cut")
    mag = folder / f"{STACK_CELL}.mag"
    mag.write_text(damaged)
    _, res = _stack_check(mag, "inner_cut")
    assert not res.ok
    _, vectors = funcsim.read_vectors(funcsim.VECTORS / f"{STACK_CELL}.vec")
    zeros = [k for k, v in enumerate(vectors) if v == tuple("1111")]
    assert res.details["verilog"]["Y"] == "".join("0" if k in zeros else "1" for k in range(len(vectors)))
    for key, samples in res.details["spice"].items():
        vdd = funcsim.corners()[key.split("/")[0]]["vdd"]
        assert all(funcsim.classify(samples[k], vdd) != "0" for k in zeros), key
        cname, load = key.split("/")[:2]
        bad = [f for f in res.failures if f.startswith(f"{cname} {load[:-2]} fF Y vector")]
        assert len(bad) == len(zeros), (key, bad)
    falls = [f for f in res.failures if "-> Y fall delay" in f]
    assert falls and all("measured no delay" in f for f in falls), res.summary()
    n_falls = sum(1 for r in results[STACK_CELL].details["delays"]["tt"] if r["edge"] == "fall")
    assert len(falls) == n_falls * len(funcsim.corners())
    assert results[STACK_CELL].ok, results[STACK_CELL].summary()


def test_tgmux2_2_data_select_swap_caught_by_function_check(results, mux_variants):
    """Planted fault tgmux2_2_data_select_swap, through the function check after
    extraction: the stick copy of pl_tgmux2_2 with data input A0 and the select S
    exchanged on the devices (drawn by plgen, extracted with R and C,
    conftest.mux_variants). The layout now computes Y = !(A0 ? A1 : S) with the pins
    named as before; at every corner and load ngspice reads exactly that function's
    level at every vector, so every vector where it differs from the model's
    !(S ? A1 : A0) fails, and no other. The unfaulted twin (the same route on the
    unchanged stick) gives the library's netlist byte for byte, which passes (positive
    control)."""
    data = "A0"
    twin = mux_variants["twin"]
    assert twin.ext.pex.read_bytes() == extract.extract(MUX_CELL).pex.read_bytes()
    assert results[MUX_CELL].ok, results[MUX_CELL].summary()
    res = funcsim.check_logic(MUX_CELL, netlist=mux_variants[f"swap_{data}"].ext.pex,
                              folder=work(f"mux_swap_{data}") / "sim")
    assert not res.ok
    inputs, vectors = funcsim.read_vectors(funcsim.VECTORS / f"{MUX_CELL}.vec")
    swapped_fn = "!((S&!A0)|(A1&A0))"           # the layout's function: the pins' roles exchanged
    model = res.details["verilog"]["Y"]
    layout = "".join(funcsim.eval_function(swapped_fn, dict(zip(inputs, v))) for v in vectors)
    differ = [k for k in range(len(vectors)) if layout[k] != model[k]]
    assert differ, "the swap must change the function somewhere in the vectors"
    assert len(res.details["spice"]) == len(funcsim.corners()) * len(funcsim.LOADS_F)
    for key, samples in res.details["spice"].items():
        vdd = funcsim.corners()[key.split("/")[0]]["vdd"]
        assert "".join(funcsim.classify(v, vdd) for v in samples) == layout, key
        cname, load = key.split("/")[:2]
        bad = [f for f in res.failures if f.startswith(f"{cname} {load[:-2]} fF Y vector")]
        assert sorted(int(f.split(" vector ")[1].split()[0]) for f in bad) == differ, (key, bad)
    assert {f.split()[0] for f in res.failures if " fF Y vector " in f} == set(funcsim.corners())


# ------------------------------------------------------------------ the delay tolerance
def _specify_with(vtext, key, edge, corner, value_ns):
    """The model's text with one number of its specify block replaced (full precision):
    arc key (pin, out, condition) of specify_delays, the edge's (rise/fall) value at the
    corner's place in min:typ:max."""
    spec = funcsim.specify_delays(vtext)
    idx = specify.MTM_CORNERS.index(corner)
    lines = [ln for ln in specify.current_lines(vtext) if ln.startswith("//")]
    for (p, o, cond), d in spec.items():
        vals = {e: list(d[e]) for e in ("rise", "fall")}
        if (p, o, cond) == key:
            vals[edge][idx] = value_ns
        f = lambda xs: ":".join(f"{x:.9f}" for x in xs)    # noqa: E731
        lines.append((f"if ({cond}) " if cond else "") + f"({p} => {o}) = ({f(vals['rise'])}, {f(vals['fall'])});")
    return specify.rewrite(vtext, lines)


@pytest.mark.parametrize("cell", CORE)
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side,past,ok", [
    ("too slow", 1 + 1e-4, False),     # measured more than 10 % above the specify delay
    ("too slow", 1 - 1e-4, True),
    ("too fast", 1 + 1e-4, False),     # measured more than 10 % below
    ("too fast", 1 - 1e-4, True),
])
def test_delay_tolerance_edges(results, cell, corner, edge, side, past, ok):
    """The delay check on a measured edge of the cell (the first timed one of each output
    edge at each corner) against a copy of the Verilog model whose specify number for
    that arc is moved so that the measurement sits just past (fails) or just inside
    (passes) 10 % of it, on the slow and the fast side: through specify_delays'
    reading of the copy and compare_delays."""
    rel = funcsim.DELAY_TOLERANCE["relative"]
    row = next(r for r in results[cell].details["delays"][corner] if r["edge"] == edge)
    m = row["measured_ns"]
    pin, out = row["arc"].split("->")
    s = m / (1 + rel * past) if side == "too slow" else m / (1 - rel * past)
    assert rel * s > funcsim.DELAY_TOLERANCE["absolute_ps"] * 1e-3    # the relative part decides
    own_text = (paths.CELLS / cell / f"{cell}.v").read_text()
    key = _spec_key(funcsim.specify_delays(own_text), row)
    vtext = _specify_with(own_text, key, edge, corner, s)
    spec = funcsim.specify_delays(vtext)
    assert spec[key][edge][specify.MTM_CORNERS.index(corner)] == pytest.approx(s, rel=1e-8)
    e = funcsim.Edge(row["vector"], pin, out, row["in_edge"], edge, row["when"])
    bad = funcsim.compare_delays([e], [m], spec, corner)
    assert (bad == []) is ok, bad
    # the same through the library's own specify numbers passes
    own = funcsim.specify_delays((paths.CELLS / cell / f"{cell}.v").read_text())
    assert funcsim.compare_delays([e], [m], own, corner) == []


@pytest.mark.parametrize("measured_ps,ok", [
    (17.0 + 1e-3, False), (17.0 - 1e-3, True),     # 15 ps specify: the 2 ps floor, slow side
    (13.0 - 1e-3, False), (13.0 + 1e-3, True),     # fast side
])
def test_delay_tolerance_absolute_floor(measured_ps, ok):
    """Below 20 ps, 10 % is less than 2 ps: the floor decides, just past it on each side
    fails."""
    spec = {("A", "Y", None): {"rise": (0.0, 0.015, 0.0), "fall": (0.0, 0.015, 0.0)}}
    e = funcsim.Edge(1, "A", "Y", "fall", "rise")
    assert (funcsim.compare_delays([e], [measured_ps * 1e-3], spec, "tt") == []) is ok


def test_delay_check_refuses_missing_figures():
    e = funcsim.Edge(3, "A", "Y", "rise", "fall")
    spec = {("A", "Y", None): {"rise": (0.1, 0.1, 0.1), "fall": (0.1, 0.1, 0.1)}}
    assert "measured no delay" in funcsim.compare_delays([e], [None], spec, "tt")[0]
    assert "has no arc A => Y" in funcsim.compare_delays([e], [0.1], {}, "ss")[0]
    with pytest.raises(ValueError):
        funcsim.compare_delays([e], [0.1], spec, "fast")


def test_specify_reader():
    v = """`timescale 1ns / 1ps
module m (input A, input B, output Y);
  specify
    // comment
    (A => Y) = (0.1:0.2:0.3, 0.4:0.5:0.6);
    (B *> Y) = (0.25);
  endspecify
endmodule
"""
    d = funcsim.specify_delays(v)
    assert d[("A", "Y", None)] == {"rise": (0.1, 0.2, 0.3), "fall": (0.4, 0.5, 0.6)}
    assert d[("B", "Y", None)] == {"rise": (0.25,) * 3, "fall": (0.25,) * 3}
    ps = funcsim.specify_delays(v.replace("1ns / 1ps", "1ps / 1ps"))
    assert ps[("A", "Y", None)]["rise"] == pytest.approx((1e-4, 2e-4, 3e-4))
    with pytest.raises(ValueError):
        funcsim.specify_delays(v.replace("(0.25)", "(0.1, 0.2, 0.3)"))
    with pytest.raises(ValueError):
        funcsim.specify_delays(v.replace("(B *> Y)", "(A => Y)"))


MUX_SPECIFY = """`timescale 1ns / 1ps
module m (input A0, input A1, input S, output Y);
  specify
    (A0 => Y) = (0.1, 0.2);
    if (!A0 & A1) (S => Y) = (0.3, 0.4);
    if (A0 & !A1) (S => Y) = (0.5, 0.6);
  endspecify
endmodule
"""


def test_specify_reader_state_dependent_paths():
    """A non-unate input's arcs (a mux's select, one per sense): state-dependent paths
    `if (cond) (S => Y)`, each its own key (pin, out, condition without spaces); each
    timed edge is held to the path whose condition is its arc's when, a plain path holds
    in every state; a pin pair under one condition twice, or both plainly and under a
    condition, is refused."""
    d = funcsim.specify_delays(MUX_SPECIFY)
    assert sorted(d, key=str) == sorted([("A0", "Y", None), ("S", "Y", "!A0&A1"), ("S", "Y", "A0&!A1")], key=str)
    assert d[("S", "Y", "A0&!A1")]["fall"] == (0.6,) * 3
    neg = funcsim.Edge(1, "S", "Y", "rise", "fall", "!A0&A1")
    pos = funcsim.Edge(2, "S", "Y", "rise", "rise", "A0&!A1")
    plain = funcsim.Edge(3, "A0", "Y", "rise", "fall", "!A1&!S")
    assert funcsim.specify_arc(d, neg)["fall"] == (0.4,) * 3
    assert funcsim.specify_arc(d, pos)["rise"] == (0.5,) * 3
    assert funcsim.specify_arc(d, plain)["fall"] == (0.2,) * 3
    assert funcsim.compare_delays([neg, pos, plain], [0.4, 0.5, 0.2], d, "tt") == []
    # each S edge against the other arc's delay: caught
    assert len(funcsim.compare_delays([neg, pos], [0.6, 0.3], d, "tt")) == 2
    # an edge whose when names no path of a pin pair that has only conditional ones
    lost = funcsim.Edge(4, "S", "Y", "rise", "fall", "A0&A1")
    assert "has no arc S => Y that holds at A0&A1" in funcsim.compare_delays([lost], [0.4], d, "tt")[0]
    with pytest.raises(ValueError):
        funcsim.specify_delays(MUX_SPECIFY.replace("if (A0 & !A1) ", "if (!A0&A1) "))
    with pytest.raises(ValueError):
        funcsim.specify_delays(MUX_SPECIFY.replace("if (A0 & !A1) ", ""))


def test_specify_reader_edge_sensitive_paths():
    """The sequential cells' paths: `(posedge P => (Q +: D))` is the arc P -> Q on P's
    rising edge; timing checks and specparams are not arcs. A timed edge on the other
    input edge than the path's fails."""
    v = """`timescale 1ns / 1ps
module m (input D, input P, output Q);
  specify
    specparam PW = 0.2:0.3:0.4;
    (D => Q) = (0.1:0.2:0.3, 0.4:0.5:0.6);
    (posedge P => (Q +: D)) = (0.11:0.21:0.31, 0.41:0.51:0.61);
    $setuphold(negedge P, D, 0.1:0.1:0.2, 0.0:0.0:0.0, notifier);
    $width(posedge P, 0.1:0.2:0.3);
  endspecify
endmodule
"""
    d = funcsim.specify_delays(v)
    assert d == {("D", "Q", None): {"rise": (0.1, 0.2, 0.3), "fall": (0.4, 0.5, 0.6)},
                 ("P", "Q", None): {"rise": (0.11, 0.21, 0.31), "fall": (0.41, 0.51, 0.61), "edge": "posedge"}}
    p = funcsim.specify_delays(v.replace("(posedge P => (Q +: D))", "(posedge CLK => (Q +: 1'b1))"))
    assert p[("CLK", "Q", None)]["edge"] == "posedge"
    on_rise = funcsim.Edge(3, "P", "Q", "rise", "fall")
    assert funcsim.compare_delays([on_rise], [0.51], d, "tt") == []
    on_fall = funcsim.Edge(3, "P", "Q", "fall", "fall")
    assert "is on posedge" in funcsim.compare_delays([on_fall], [0.51], d, "tt")[0]
    neg = funcsim.specify_delays(v.replace("posedge P =>", "negedge P =>"))
    assert "is on negedge" in funcsim.compare_delays([on_rise], [0.51], neg, "tt")[0]


@pytest.mark.parametrize("vdd", [1.8, 1.6])
@pytest.mark.parametrize("case,value", [
    # a quiet period at 0: its highest voltage just inside / just past 0.1 VDD, its lowest -0.1 VDD
    ("quiet0 high", 0.1), ("quiet0 low", -0.1),
    # a quiet period at 1: its lowest just inside / past 0.9 VDD, its highest 1.1 VDD
    ("quiet1 low", 0.9), ("quiet1 high", 1.1),
    # a pulse: its peak just above / below 0.9 VDD
    ("pulse peak", 0.9),
])
@pytest.mark.parametrize("side", ["inside", "past"])
def test_window_limits(vdd, case, value, side):
    """compare_windows' limits (sequential cells), each just inside (passes) and just
    past (fails): the window a quiet output must stay in for the whole period, on each
    side of each level, and the height a pulse must reach."""
    eps = 1e-6
    inward = {"quiet0 high": -1, "quiet0 low": 1, "quiet1 low": 1, "quiet1 high": -1, "pulse peak": 1}[case]
    v = value * vdd + (inward if side == "inside" else -inward) * eps
    vectors, inputs = [("1",)], ["CLK"]
    if case.startswith("quiet0"):
        hi, lo = (v, 0.0) if case.endswith("high") else (0.0, v)
        bad = funcsim.compare_windows("0", [True], False, [0.0], [hi], [lo], vdd, vectors, inputs, "t")
    elif case.startswith("quiet1"):
        hi, lo = (v, vdd) if case.endswith("high") else (vdd, v)
        bad = funcsim.compare_windows("1", [True], False, [vdd], [hi], [lo], vdd, vectors, inputs, "t")
    else:
        bad = funcsim.compare_windows("p", [False], True, [0.0], [v], [0.0], vdd, vectors, inputs, "t")
    assert (bad == []) is (side == "inside"), bad
    # a period the model does not keep quiet is not held to the window
    if case.startswith("quiet") and side == "past":
        assert funcsim.compare_windows(case[5], [False], False, [0.0 if case[5] == "0" else vdd], [hi], [lo],
                                       vdd, vectors, inputs, "t") == []


@pytest.mark.parametrize("kind,vectors,stated", [
    ("latch", ["00", "01", "11", "10", "0p", "00", "1p", "0p"], "x0110010"),
    ("pulser", ["0", "1", "1", "0", "1", "0"], "0p00p0"),
])
def test_stated_sequence(kind, vectors, stated):
    """What cell.yaml states a latch (Q = D while P is 1 or pulsed, held while P is 0;
    unknown before the first write) and a pulser (a pulse in each period whose clock
    rose) do, on hand-made vectors."""
    roles = {"latch": {"data": "D", "enable": "P", "out": "Q"}, "pulser": {"clock": "CLK", "out": "P"}}[kind]
    inputs = ["D", "P"] if kind == "latch" else ["CLK"]
    assert funcsim.stated_sequence(kind, roles, inputs, [tuple(v) for v in vectors]) == stated.replace(" ", "")


@pytest.mark.parametrize("vdd", [1.8, 1.6])
@pytest.mark.parametrize("volts,level", [
    (0.9, "1"), (1.1, "1"), (0.1, "0"), (-0.1, "0"),            # fractions of VDD
])
def test_classify_edges(vdd, volts, level):
    """Each window edge: just inside gives the level, just outside gives 'X'."""
    eps = 1e-6
    inward = -1 if volts in (1.1, 0.1) else 1
    assert funcsim.classify(volts * vdd + inward * eps, vdd) == level
    assert funcsim.classify(volts * vdd - inward * eps, vdd) == "X"


def test_compare_samples_flags_a_weak_level():
    vdd = 1.8
    vectors, inputs = [("0",), ("1",)], ["A"]
    assert funcsim.compare_samples("10", [0.9 * vdd + 1e-6, 0.1 * vdd - 1e-6], vdd, vectors,
                                   inputs, "t") == []
    assert len(funcsim.compare_samples("10", [0.9 * vdd - 1e-6, 0.1 * vdd + 1e-6], vdd, vectors,
                                       inputs, "t")) == 2
    assert len(funcsim.compare_samples("10", [1.1 * vdd + 1e-6, -0.1 * vdd - 1e-6], vdd, vectors,
                                       inputs, "t")) == 2


def test_vector_file_errors(tmp_path):
    bad = tmp_path / "x.vec"
    bad.write_text("inputs A B\n01\n1\n")
    with pytest.raises(ValueError):
        funcsim.read_vectors(bad)
    bad.write_text("0\n")
    with pytest.raises(ValueError):
        funcsim.read_vectors(bad)


# ------------------------------------------------------------------ tap and fill
def _devices(cell):
    """(pfet, nfet) fingers of a cell's hand-written CDL (m=N counts N)."""
    net = extract.parse_subckt((paths.CELLS / cell / f"{cell}.cdl").read_text(), cell)
    m = [int(float(d[3].get("m", "1"))) for d in net.devices]
    p = sum(k for d, k in zip(net.devices, m) if "pfet" in d[2])
    return p, sum(k for d, k in zip(net.devices, m) if "nfet" in d[2])


@pytest.mark.parametrize("cell", TAPS)
def test_tap_ties_neighbour_wells(cells_built, cell):
    res = funcsim.check_dc(cell, folder=work(cell))
    assert res.ok, res.summary()
    bodies = {k: v for k, v in res.details.items() if "body" in k}
    pfets, nfets = _devices(funcsim.probe_neighbour())
    # every body of both neighbours measured (a finger each: m counts its fingers)
    assert sum("(pfet)" in k for k in bodies) == 2 * pfets and sum("(nfet)" in k for k in bodies) == 2 * nfets
    assert all(0 <= r < funcsim.TAP_MAX_OHMS for r in bodies.values())
    assert res.details["VPWR -> VGND"] > funcsim.ISOLATION_MIN_OHMS
    assert res.details["VGND -> VPWR"] > funcsim.ISOLATION_MIN_OHMS


def test_row_without_tap_fails(cells_built):
    """Negative control: pl_inv_4 | pl_fill_1 | pl_inv_4 has no tap, so no body
    reaches a rail and every body measurement fails."""
    mags = [cells_built / c / f"{c}.mag" for c in (LOGIC, FILL, LOGIC)]
    ties, log = funcsim.well_ties(mags, "row_no_tap", work("row_no_tap"))
    bad = funcsim.tie_failures(ties, log)
    pfets, nfets = _devices(LOGIC)
    assert len([b for b in bad if "body" in b]) == 2 * (pfets + nfets), bad


@pytest.mark.parametrize("cell", SPACERS)
def test_fill_isolated(cells_built, cell):
    res = funcsim.check_dc(cell, folder=work(cell))
    assert res.ok, res.summary()
    n = len(tools.cell_summary(cell)["pins"])
    assert len(res.details) == n * (n - 1) // 2      # every pair of its pins
    assert all(r > funcsim.ISOLATION_MIN_OHMS for r in res.details.values())


@pytest.mark.parametrize("ohms,ok", [
    (funcsim.ISOLATION_MIN_OHMS * 0.99, False),   # just below the isolation limit
    (funcsim.ISOLATION_MIN_OHMS * 1.01, True),    # just above
])
def test_fill_isolation_end_to_end(cells_built, ohms, ok):
    """A resistor put between VPWR and VGND of the fill's .pex copy is measured
    through ngspice and judged against ISOLATION_MIN_OHMS."""
    ext = extract.extract(FILL)
    folder = work(f"fill_leak_{ohms:.3g}")
    text = ext.pex.read_text().replace(".ends", f"Rleak VPWR VGND {ohms:.6g}\n.ends")
    pex = folder / f"{FILL}.pex.spice"
    pex.write_text(text)
    res = funcsim.check_dc(FILL, netlist=pex, lvs_netlist=ext.lvs, folder=folder)
    assert res.ok is ok, res.summary()
    measured = res.details["VGND -> VPWR"]
    assert measured == pytest.approx(ohms, rel=1e-3)


def test_fill_with_a_device_fails(cells_built):
    ext = extract.extract(FILL)
    folder = work("fill_device")
    pex = folder / f"{FILL}.pex.spice"
    pex.write_text(ext.pex.read_text().replace(
        ".ends", "X9 VPWR VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"))
    res = funcsim.check_dc(FILL, netlist=pex, lvs_netlist=ext.lvs, folder=folder)
    assert not res.ok and any("device" in f for f in res.failures), res.summary()


@pytest.mark.parametrize("ohms,ok", [
    (funcsim.TAP_MAX_OHMS * (1 + 1e-6), False),   # just past the tap limit
    (funcsim.TAP_MAX_OHMS * (1 - 1e-6), True),
    (-1.0, False),                                # a negative resistance is nonsense
    (0.0, True),
])
def test_tap_limit_edges(ohms, ok):
    assert funcsim.tap_resistance_ok(ohms) is ok
    bad = funcsim.tie_failures({"X0 body (pfet) -> VPWR": ohms}, Path("log"))
    assert (bad == []) is ok


@pytest.mark.parametrize("ohms,ok", [
    (funcsim.ISOLATION_MIN_OHMS * (1 - 1e-6), False),
    (funcsim.ISOLATION_MIN_OHMS * (1 + 1e-6), True),
])
def test_isolation_limit_edges(ohms, ok):
    assert funcsim.isolation_ok(ohms) is ok
    assert (funcsim.tie_failures({"VPWR -> VGND": ohms}, Path("log")) == []) is ok


def test_missing_measurement_fails():
    assert funcsim.tie_failures({"X0 body (nfet) -> VGND": None}, Path("log"))


@pytest.mark.parametrize("expr,values,out", [
    ("!A", {"A": "0"}, "1"), ("!A", {"A": "1"}, "0"),
    ("!(A&B)", {"A": "1", "B": "1"}, "0"), ("!(A&B)", {"A": "0", "B": "1"}, "1"),
    ("A^B", {"A": "1", "B": "0"}, "1"), ("A|B", {"A": "0", "B": "0"}, "0"),
    ("!A&B", {"A": "1", "B": "1"}, "0"), ("!A&B", {"A": "0", "B": "1"}, "1"),   # ! binds first
    ("!A|B&C", {"A": "1", "B": "1", "C": "0"}, "0"),
])
def test_eval_function(expr, values, out):
    assert funcsim.eval_function(expr, values) == out


def test_eval_function_refuses_other_syntax():
    with pytest.raises(ValueError):
        funcsim.eval_function("A+B;import os", {"A": "0", "B": "1"})


def test_cell_yaml_function_disagreeing_with_verilog_fails(cells_built, tmp_path):
    """The Verilog model must also be the function the cell summary states."""
    (tmp_path / LOGIC).mkdir()
    text = (cells_built / LOGIC / f"{LOGIC}.cell.yaml").read_text()
    assert 'function: "!A"' in text
    (tmp_path / LOGIC / f"{LOGIC}.cell.yaml").write_text(text.replace('function: "!A"', 'function: "A"'))
    res = funcsim.check_logic(LOGIC, netlist=extract.extract(LOGIC).pex, folder=work("yaml_fn"),
                              build_cells=tmp_path)
    assert not res.ok and any("cell.yaml function A" in f for f in res.failures), res.summary()
