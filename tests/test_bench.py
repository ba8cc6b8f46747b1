"""An independent bench (plankstack.bench: another netlist and stimulus, one
ngspice session per cell, at tt) against the committed Liberty.

- Every core cell's bench passes on its committed Liberty, with exactly one comparison
  per entry of each table (cell_rise, cell_fall, rise_transition, fall_transition,
  rise_power, fall_power): none is left out. An energy near zero is compared through
  the per-cycle sum rise_power + fall_power at its point (bench.energy_finding).
- The arc: the cell driven by a real upstream inverter (pl_inv_4 extraction), at the
  SDC's input transition and load (0.10 ns, 0.010 pF: between index points), lies
  within max(5 %, 2 ps) of the interpolated cell_rise / cell_fall.
- Every arc of a multi-input cell (one per input and sense: a mux's select has two,
  each its own timing group told apart by `when`): its `when` holds at the side levels
  the bench sensitised it with (bench.side_states, the bench's own), its sense, its pin
  capacitance and its tables at one point; every timing group of the Liberty is one
  of the bench's arcs; leakage of every input state (2^n) and their mean.
- Every Liberty entry type is compared with the bench, and each damage below, made on a
  copy, must make the check fail while the original passes, on every core cell (any
  number of inputs): a value x2 or /2 (every single table value of the timed arc,
  whole tables of every arc, every input's pin capacitances, max capacitance, every
  leakage state and the mean), cell_rise and cell_fall swapped (and the other
  rise/fall pairs) on every arc, two arcs' tables swapped, timing_sense flipped on
  every arc, an arc's `when` (timing or internal_power) made false at its side
  levels, rise and fall capacitance swapped (where they differ by more than the
  tolerance) and two pins' capacitances swapped (likewise), leakage states reversed
  and two states' `when` swapped or made the same, max_capacitance replaced by the
  smallest load index, tables replaced by their min or max. The bench runs at tt only:
  the ss and ff files are held to their regeneration (tests/test_liberty.py), to the
  step law's fine-step reference (tests/test_steps.py) and, at ss, to the function
  check's transients (tests/test_funcsim.py), not re-simulated here."""
import copy
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from plankstack import bench as B
from plankstack import characterise as C
from plankstack import datasheet
from plankstack import liberty as L
from plankstack import paths
from plankstack import seqbench as S
from plankstack import tolerance as T

CONV = C.conventions()
LIB = CONV["liberty"]
TABLES = C.TIME_TABLES + C.ENERGY_TABLES
S_IDX, L_IDX = LIB["index_input_transition_ns"], LIB["index_output_load_pf"]
COVERAGE = {f"g{i}_{j}" for i in range(len(S_IDX)) for j in range(len(L_IDX))}


CORE = C.core_cells()          # from the stick sources: known before anything is built


def test_the_library_has_core_cells():
    """The tests below run once per core cell: with none they would run for nothing."""
    assert CORE and all((paths.cell_src(c) / f"{c}.stk").is_file() for c in CORE), CORE


@pytest.fixture(scope="module", params=CORE)
def cell(cells_built, request):
    """Every core cell in turn: the damage tests hold for any cell, any number of inputs."""
    return request.param


def _committed(cell):
    return L.read(C.committed_path(cell, B.bench_corner().libcorner))


@pytest.fixture(scope="module")
def committed(cell):
    return _committed(cell)


def _out_pin(lib, cell):
    return next(p.name for p in lib.group("cell", cell).groups("pin") if p.attr("direction") == "output")


def _maxcap(lib, cell):
    return lib.group("cell", cell).group("pin", _out_pin(lib, cell)).number("max_capacitance")


_SESSIONS = {}


def _is_seq(cell):
    """A latch or a pulse generator: plankstack.seqbench's bench."""
    return S.kind_of(cell)[0] is not None


def _check(lib, res):
    return S.check(lib, res) if isinstance(res, S.SeqResult) else B.check(lib, res)


_STARTED = {}


@pytest.fixture(scope="module", autouse=True)
def _benches_side_by_side(request, cells_built):
    """Start the bench of every cell this run's tests of this file ask for, side by side
    (plankstack.tools' session slots keep the ngspice sessions to the jobs): a cell's
    bench alone leaves a core idle while its longest session runs. After the cells are
    drawn (cells_built), never while `make cells` redraws them."""
    cells = sorted({v for it in request.session.items if it.module is request.module and hasattr(it, "callspec")
                    for v in it.callspec.params.values() if isinstance(v, str) and v in CORE})
    with ThreadPoolExecutor(max_workers=max(1, len(cells))) as pool:
        for c in cells:
            _STARTED[c] = pool.submit(_simulate, c)
        yield
    _STARTED.clear()


def _session(cell):
    """One bench session per cell, with the stated max_capacitance and the damaged
    ones to try (the pass test and the damage tests share it); started for every cell
    at once (_benches_side_by_side)."""
    if cell not in _SESSIONS:
        _SESSIONS[cell] = _STARTED[cell].result() if cell in _STARTED else _simulate(cell)
    return _SESSIONS[cell]


def _simulate(cell):
    """A sequential cell's bench (plankstack.seqbench) runs around the committed
    max_capacitance; its figures are the bench's own measurements (bisections), never
    the Liberty's."""
    if cell not in _SESSIONS and _is_seq(cell):
        return S.simulate(cell, _committed(cell), folder=_folder(cell))
    return B.simulate(cell, B.trial_loads(_maxcap(_committed(cell), cell)), folder=_folder(cell))


@pytest.fixture(scope="module")
def result(cell, committed):
    return _session(cell)


def _folder(cell):
    """`make bench`'s folder: the same session (B.trial_loads), one cache."""
    return paths.BUILD / "bench" / cell


def _failed(findings):
    return [f for f in findings if not f.ok]


@pytest.mark.parametrize("name", CORE)
def test_bench_passes_on_the_committed_liberty(cells_built, name):
    res = _session(name)
    lib = _committed(name)
    if _is_seq(name):
        _seq_passes(name, lib, res)
        return
    findings = B.check(lib, res)
    assert _failed(findings) == [], B.report(_failed(findings))
    entries = {f.entry for f in findings}
    for need in ("when", "timing_sense", "arc", "pin_capacitance", "leakage", "max_capacitance") + TABLES:
        assert need in entries, f"{need} not compared"
    # exactly one comparison per table entry of the timed arc: each value carries most
    # of the weight of the comparison at its coverage point (see bench.NEAR_*), none is
    # left out
    for kind in TABLES:
        fs = [f for f in findings if f.entry == kind]
        assert len(fs) == len(S_IDX) * len(L_IDX), (kind, len(fs))
        assert {f.what.split("[")[1].split("]")[0] for f in fs} == COVERAGE, kind
    # every arc, every input pin, every leakage state
    c = lib.group("cell", name)
    inputs = [p.name for p in c.groups("pin") if p.attr("direction") == "input"]
    assert sorted({B.arc_pin(k) for k in res.sides}) == sorted(inputs), "the bench did not drive every input"
    assert sorted(res.sides) == sorted(res.sense)
    # every arc of the Liberty (a non-unate input has one per sense) is one of the bench's
    timings = c.group("pin", _out_pin(lib, name)).groups("timing")
    assert len(res.sides) == len(timings), (sorted(res.sides), len(timings))
    count = lambda e: sum(f.entry == e for f in findings)    # noqa: E731
    assert count("when") == count("timing_sense") == len(res.sides)
    assert count("pin_capacitance") == 3 * len(inputs)
    assert count("arcs") == 6 * (len(res.sides) - 1), "each other arc's six tables at its point"
    assert len(res.leakage_nw) == len(c.groups("leakage_power")) == 2 ** len(inputs)
    assert count("leakage") == 2 ** len(inputs) + 1


# --- energies near zero: the per-cycle sum -----------------------------------------

TOL = T.tolerance("arc_resimulation")
REL = TOL["relative"]
EPS = 1e-3      # relative: just past, just inside the tolerance


def _flat(value):
    return L.Table(np.array([0.1, 0.2]), np.array([0.01, 0.02]), np.full((2, 2), value))


def _sample(edge, energy):
    return B.Sample("g0_0", "fall" if edge == "rise" else "rise", edge, 0.15, 0.015, 0.05, 0.05, energy, 0.001)


FALL_NEAR_ZERO, RISE = 1e-4, 0.02        # pJ; the floor below is 1e-3
CYCLE = FALL_NEAR_ZERO + RISE


@pytest.mark.parametrize("factor, ok", [(1 + REL + EPS, False), (1 + REL - EPS, True), (1.0, True),
                                        (1 - REL + EPS, True), (1 - REL - EPS, False), (2.0, False), (0.5, False)])
def test_near_zero_energy_is_compared_through_the_cycle_sum(factor, ok):
    """A fall_power entry near zero: the bench's rise + fall energy at the point
    against the tables' sum, within 5 % of the sum, just past it failing either way."""
    e_fall = -2e-5                          # 120 % off the entry: a relative comparison means nothing
    e_rise = CYCLE * factor - e_fall
    f = B.energy_finding("fall_power", _sample("fall", e_fall), _flat(FALL_NEAR_ZERO),
                         _sample("rise", e_rise), _flat(RISE), 1e-3, TOL)
    assert f.entry == "fall_power" and "per-cycle" in f.what
    assert f.ok is ok, f.detail


@pytest.mark.parametrize("factor, ok", [(1 + REL + EPS, False), (1 + REL - EPS, True),
                                        (1 - REL + EPS, True), (1 - REL - EPS, False), (2.0, False), (0.5, False)])
def test_energy_away_from_zero_is_compared_directly(factor, ok):
    ref = -0.05
    f = B.energy_finding("fall_power", _sample("fall", ref * factor), _flat(ref),
                         _sample("rise", RISE), _flat(RISE), 1e-3, TOL)
    assert "per-cycle" not in f.what
    assert f.ok is ok, f.detail


@pytest.mark.parametrize("bench, ok", [(1e-3 * (1 + EPS), False), (1e-3 * (1 - EPS), True),
                                       (-1e-3 * (1 + EPS), False), (-1e-3 * (1 - EPS), True)])
def test_near_zero_entry_is_compared_directly_where_the_bench_is_not_near_zero(bench, ok):
    """The table's entry is near zero (1e-4 pJ, floor 1e-3) but the bench's value is
    just past the floor (either sign): compared directly, and 10 x off, it fails; just
    inside the floor, through the cycle sum (which holds here: the sum is within 5 %)."""
    e_rise = CYCLE - bench
    f = B.energy_finding("fall_power", _sample("fall", bench), _flat(FALL_NEAR_ZERO),
                         _sample("rise", e_rise), _flat(RISE), 1e-3, TOL)
    assert ("per-cycle" in f.what) is ok
    assert f.ok is ok, f.detail


def test_near_zero_energy_without_the_other_edge_fails():
    f = B.energy_finding("fall_power", _sample("fall", 0.0), _flat(FALL_NEAR_ZERO), None, _flat(RISE), 1e-3, TOL)
    assert f.ok is False


def test_cycle_sum_holds_on_the_bench_with_every_energy_taken_as_near_zero(committed, result, monkeypatch):
    """The cycle-sum comparison on real data: with the floor raised above every table
    value and every bench value (1.5 x the table's largest magnitude; the bench is
    within 5 % of each), each energy entry is compared through it, once, and all pass;
    an energy table doubled or halved is still caught. (A rise/fall swap leaves the sum
    alone: it is caught by the direct comparison of every entry away from zero.)"""
    monkeypatch.setattr(B, "ENERGY_FLOOR_FRACTION", 1.5)
    if isinstance(result, S.SeqResult):
        _seq_cycle_sum(committed, result)
        return
    findings = B.check(committed, result)
    assert _failed(findings) == [], B.report(_failed(findings))
    for kind in C.ENERGY_TABLES:
        fs = [f for f in findings if f.entry == kind]
        assert len(fs) == len(S_IDX) * len(L_IDX) and all("per-cycle" in f.what for f in fs), kind
    for name, lib in (("fall_power x2", _map_table(committed, result, "fall_power", lambda v: v * 2)),
                      ("rise_power /2", _map_table(committed, result, "rise_power", lambda v: v / 2))):
        assert _failed(B.check(lib, result)), name


def test_arc_is_between_index_points_and_driven_by_a_real_inverter(result):
    s_idx, l_idx = LIB["index_input_transition_ns"], LIB["index_output_load_pf"]
    if isinstance(result, S.SeqResult):
        slew, load = B.sdc_point()
        arcs = [t for t, r in result.runs.items() if r.get("what") == "arc"]
        assert arcs
        for t in arcs:
            s = abs(result.values[f"{t}_sl"]) * 1e9
            assert s not in s_idx and s_idx[0] < s < s_idx[-1] and result.runs[t]["load"] == pytest.approx(load)
            assert s == pytest.approx(slew, rel=0.05), "the driver calibration missed the SDC slew"
        return
    arcs = [s for s in result.samples if s.target.startswith("arc")]
    assert {s.in_edge for s in arcs} == {"rise", "fall"}
    slew, load = B.sdc_point()
    for s in arcs:
        assert s.slew_ns not in s_idx and s.load_pf not in l_idx
        assert s_idx[0] < s.slew_ns < s_idx[-1] and l_idx[0] < s.load_pf < l_idx[-1]
        assert s.slew_ns == pytest.approx(slew, rel=0.05), "the driver calibration missed the SDC slew"
        assert s.load_pf == pytest.approx(load)


# --- damaged copies ---------------------------------------------------------------

def _y(lib, cell):
    return lib.group("cell", cell).group("pin", _out_pin(lib, cell))


def _arc_group(lib, res, which, related=None):
    """The timing or internal_power group of the arc from related (default: the arc the
    bench times in full) that holds at the bench's side levels, as bench.check picks it."""
    related = related or res.arc
    tms, ips = B.arc_groups(lib.group("cell", res.cell), _out_pin(lib, res.cell), related, res.sides[related])
    gs = tms if which == "timing" else ips
    assert len(gs) == 1, (related, which, len(gs))
    return gs[0]


def _table_group(lib, res, kind, related=None):
    return _arc_group(lib, res, "timing" if kind in C.TIME_TABLES else "internal_power", related).group(kind)


def _map_table(lib, res, kind, fn, related=None):
    d = copy.deepcopy(lib)
    g = _table_group(d, res, kind, related)
    t = L.Table.of(g)
    t.values = fn(t.values.copy())
    t.store(g)
    return d


def _swap_tables(lib, res, a, b, related=None):
    d = copy.deepcopy(lib)
    ga, gb = _table_group(d, res, a, related), _table_group(d, res, b, related)
    ta, tb = L.Table.of(ga), L.Table.of(gb)
    ta.store(gb)
    tb.store(ga)
    return d


def _swap_arcs(lib, res, p, q):
    """Two arcs' tables swapped: each timing and internal_power group keeps its
    related_pin and when, and takes the other arc's tables."""
    d = copy.deepcopy(lib)
    for which in ("timing", "internal_power"):
        gp, gq = _arc_group(d, res, which, p), _arc_group(d, res, which, q)
        kinds = C.TIME_TABLES if which == "timing" else C.ENERGY_TABLES
        for kind in kinds:
            tp, tq = L.Table.of(gp.group(kind)), L.Table.of(gq.group(kind))
            tp.store(gq.group(kind))
            tq.store(gp.group(kind))
    return d


def _set(lib, path, attr, value):
    d = copy.deepcopy(lib)
    g = path(d)
    g.set_attr(attr, L.num(value))
    return d


def _negate_first(when):
    """A `when` text with its first literal negated: false where the original is true."""
    m = re.match(r"\s*(!?)([A-Za-z_]\w*)", when)
    assert m, when
    return ("" if m.group(1) else "!") + m.group(2) + when[m.end():]


def _differ(a, b):
    """Two Liberty values further apart than the bench's relative tolerance: a swap of
    them is a damage the tolerance can see."""
    return abs(a - b) > REL * max(abs(a), abs(b))


def _damages(lib, res):
    cell = res.cell
    l_idx = LIB["index_output_load_pf"]
    out = {}
    arcs = sorted(res.sides, key=lambda p: p != res.arc)      # the timed arc first
    for r in arcs:
        for kind in TABLES:
            out[f"{r}: {kind} x2"] = _map_table(lib, res, kind, lambda v: v * 2, r)
            out[f"{r}: {kind} /2"] = _map_table(lib, res, kind, lambda v: v / 2, r)
            out[f"{r}: {kind} all min"] = _map_table(lib, res, kind, lambda v: np.full_like(v, v.min()), r)
            out[f"{r}: {kind} all max"] = _map_table(lib, res, kind, lambda v: np.full_like(v, v.max()), r)
        for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"), ("rise_power", "fall_power")):
            out[f"{r}: {a} <-> {b}"] = _swap_tables(lib, res, a, b, r)
        d = copy.deepcopy(lib)
        tm = _arc_group(d, res, "timing", r)
        flipped = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}
        tm.set_attr("timing_sense", L.quote(flipped[tm.attr("timing_sense")]))
        out[f"{r}: timing_sense flipped"] = d
        for which in ("timing", "internal_power"):
            if _arc_group(lib, res, which, r).attr("when", None) is not None:
                d = copy.deepcopy(lib)
                g = _arc_group(d, res, which, r)
                g.set_attr("when", L.quote(_negate_first(g.attr("when"))))
                out[f"{r}: {which} when {g.attr('when')}"] = d
    for k, p in enumerate(arcs):
        for q in arcs[k + 1:]:
            out[f"arcs {p} <-> {q}"] = _swap_arcs(lib, res, p, q)
    inputs = [p.name for p in lib.group("cell", cell).groups("pin") if p.attr("direction") == "input"]
    pin = lambda name: (lambda x: x.group("cell", cell).group("pin", name))    # noqa: E731
    for p in inputs:
        for attr in ("rise_capacitance", "fall_capacitance", "capacitance"):
            v = pin(p)(lib).number(attr)
            out[f"{p} {attr} x2"] = _set(lib, pin(p), attr, 2 * v)
            out[f"{p} {attr} /2"] = _set(lib, pin(p), attr, v / 2)
        r, f = pin(p)(lib).number("rise_capacitance"), pin(p)(lib).number("fall_capacitance")
        if _differ(r, f):
            d = copy.deepcopy(lib)
            pin(p)(d).set_attr("rise_capacitance", L.num(f))
            pin(p)(d).set_attr("fall_capacitance", L.num(r))
            out[f"{p} rise_capacitance <-> fall_capacitance"] = d
    for k, p in enumerate(inputs):
        for q in inputs[k + 1:]:
            d = copy.deepcopy(lib)
            for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
                vp, vq = pin(p)(lib).number(attr), pin(q)(lib).number(attr)
                pin(p)(d).set_attr(attr, L.num(vq))
                pin(q)(d).set_attr(attr, L.num(vp))
            if _differ(pin(p)(lib).number("capacitance"), pin(q)(lib).number("capacitance")):
                out[f"pin capacitances {p} <-> {q}"] = d
    mc = _maxcap(lib, cell)
    ypin = lambda x: _y(x, cell)    # noqa: E731
    out["max_capacitance x2"] = _set(lib, ypin, "max_capacitance", 2 * mc)
    out["max_capacitance /2"] = _set(lib, ypin, "max_capacitance", mc / 2)
    out["max_capacitance = smallest load index"] = _set(lib, ypin, "max_capacitance", l_idx[0])
    c = lambda x: x.group("cell", cell)    # noqa: E731
    states = c(lib).groups("leakage_power")
    vals = [s.number("value") for s in states]
    whens = [s.attr("when") for s in states]
    for k, s in enumerate(states):
        for name, factor in (("x2", 2), ("/2", 0.5)):
            d = copy.deepcopy(lib)
            st = c(d).groups("leakage_power")[k]
            st.set_attr("value", L.num(vals[k] * factor))
            out[f"leakage when {s.attr('when')} {name}"] = d
    d = copy.deepcopy(lib)
    for k, st in enumerate(c(d).groups("leakage_power")):
        st.set_attr("value", L.num(vals[len(vals) - 1 - k]))
    out["leakage states reversed"] = d
    lo, hi = vals.index(min(vals)), vals.index(max(vals))
    d = copy.deepcopy(lib)
    c(d).groups("leakage_power")[lo].set_attr("when", L.quote(whens[hi]))
    c(d).groups("leakage_power")[hi].set_attr("when", L.quote(whens[lo]))
    out[f"leakage when {whens[lo]} <-> {whens[hi]}"] = d
    d = copy.deepcopy(lib)
    c(d).groups("leakage_power")[lo].set_attr("when", L.quote(whens[hi]))
    out[f"leakage when {whens[lo]} named {whens[hi]} (twice, {whens[lo]} never)"] = d
    mean = c(lib).number("cell_leakage_power")
    out["cell_leakage_power x2"] = _set(lib, c, "cell_leakage_power", 2 * mean)
    out["cell_leakage_power /2"] = _set(lib, c, "cell_leakage_power", mean / 2)
    out["cell_leakage_power = min state"] = _set(lib, c, "cell_leakage_power", min(vals))
    out["cell_leakage_power = max state"] = _set(lib, c, "cell_leakage_power", max(vals))
    return out


def test_each_damage_is_caught(cell, committed, result):
    missed = []
    if isinstance(result, S.SeqResult):
        damages = _seq_damages(committed, result)
        assert len(damages) >= 60, len(damages)
        for name, lib in damages.items():
            if not _failed(_check(lib, result)):
                missed.append(name)
        assert missed == [], f"damages the bench did not catch: {missed}"
        return
    damages = _damages(committed, result)
    n_arcs = len(result.sides)
    n_in = len({B.arc_pin(k) for k in result.sides})
    # per arc 27 table damages and a flipped sense; per pin 6 values; 3 max_capacitance,
    # 2 per leakage state, 4 of the mean, the states reversed
    assert len(damages) >= 28 * n_arcs + 6 * n_in + 3 + 2 * 2 ** n_in + 4 + 1
    for name, lib in damages.items():
        if not _failed(B.check(lib, result)):
            missed.append(name)
    assert missed == [], f"damages the bench did not catch: {missed}"


def test_every_single_table_value_halved_or_doubled_is_caught(cell, committed, result):
    """'A Liberty delay halved', for any one value of any table of the timed arc (and doubled).
    A sequential cell: every value of every table of its output's arcs (the latch's D -> Q
    and P -> Q, the pulser's CLK -> P rise and fall)."""
    missed = []
    if isinstance(result, S.SeqResult):
        for path, shape in _seq_tables(committed, result):
            for i in range(shape[0]):
                for j in range(shape[1]):
                    for factor in (0.5, 2.0):
                        d = copy.deepcopy(committed)
                        g = _seq_group(d, result, path)
                        t = L.Table.of(g)
                        t.values = t.values.copy()
                        t.values[i, j] *= factor
                        t.store(g)
                        if not _failed(_check(d, result)):
                            missed.append(f"{path}[{i}][{j}] x{factor}")
        assert missed == [], f"single-value damages the bench did not catch: {missed}"
        return
    for kind in TABLES:
        shape = L.Table.of(_table_group(committed, result, kind)).values.shape
        for i in range(shape[0]):
            for j in range(shape[1]):
                for factor in (0.5, 2.0):
                    def one(v, i=i, j=j, factor=factor):
                        v[i, j] *= factor
                        return v
                    if not _failed(B.check(_map_table(committed, result, kind, one), result)):
                        missed.append(f"{kind}[{i}][{j}] x{factor}")
    assert missed == [], f"single-value damages the bench did not catch: {missed}"


def test_damaged_file_on_disk_fails_the_bench_entry_point(cell, committed, result, tmp_path):
    """The same check through bench.run on a damaged file (cell_rise halved)."""
    p = tmp_path / "halved.lib"
    if isinstance(result, S.SeqResult):
        path = _seq_tables(committed, result)[0][0]
        d = copy.deepcopy(committed)
        g = _seq_group(d, result, path)
        t = L.Table.of(g)
        t.values = t.values / 2
        t.store(g)
        p.write_text(L.write(d))
        res = S.simulate(cell, L.read(p), folder=_folder(cell))
        assert res.fingerprint == result.fingerprint, "the bench session must not depend on the tables"
        assert any(f.entry in ("cell_rise", "arc") for f in _failed(S.check(L.read(p), res)))
        return
    p.write_text(L.write(_map_table(committed, result, "cell_rise", lambda v: v / 2)))
    res = B.simulate(cell, [_maxcap(L.read(p), cell), 2 * _maxcap(committed, cell), _maxcap(committed, cell) / 2,
                            LIB["index_output_load_pf"][0]], folder=_folder(cell))
    assert res.fingerprint == result.fingerprint, "the bench session must not depend on the tables"
    bad = _failed(B.check(L.read(p), res))
    assert any(f.entry in ("cell_rise", "arc") for f in bad)


# --- the bench's own arcs and states ------------------------------------------------

@pytest.mark.parametrize("function, related, inputs, side", [
    ("!(A&B&C&D)", "A", ["A", "B", "C", "D"], {"B": 1, "C": 1, "D": 1}),
    ("!(A&B&C&D)", "C", ["A", "B", "C", "D"], {"A": 1, "B": 1, "D": 1}),
    ("!(A|B)", "B", ["A", "B"], {"A": 0}),
    ("(A&!S)|(B&S)", "A", ["A", "B", "S"], {"B": 0, "S": 0}),
    ("(A&!S)|(B&S)", "S", ["A", "B", "S"], {"A": 0, "B": 1}),
    ("!A", "A", ["A"], {}),
    ("A&B", "C", ["A", "B", "C"], None),
])
def test_side_state_is_the_first_sensitising_state(function, related, inputs, side):
    assert B.side_state(function, related, inputs) == side


@pytest.mark.parametrize("function, related, inputs, found", [
    # a mux's select is non-unate: one arc per sense, each at its first state
    ("!((A0&!S)|(A1&S))", "S", ["A0", "A1", "S"],
     [({"A0": 0, "A1": 1}, "negative"), ({"A0": 1, "A1": 0}, "positive")]),
    ("!((A0&!S)|(A1&S))", "A0", ["A0", "A1", "S"], [({"A1": 0, "S": 0}, "negative")]),
    ("A^B", "A", ["A", "B"], [({"B": 0}, "positive"), ({"B": 1}, "negative")]),
    ("!(A&B&C&D)", "D", ["A", "B", "C", "D"], [({"A": 1, "B": 1, "C": 1}, "negative")]),
    ("A&B", "C", ["A", "B", "C"], []),
])
def test_side_states_one_per_sense(function, related, inputs, found):
    assert B.side_states(function, related, inputs) == found


def test_arc_keys_name_a_non_unate_pins_arcs_apart():
    cell = C.Cell("m", "core", 1.0, ["A0", "A1", "S"], {"Y": "!((A0&!S)|(A1&S))"}, [], [])
    arcs = B.bench_arcs(cell)
    assert [a.key for a in arcs] == ["A0", "A1", "S when !A0&A1", "S when A0&!A1"]
    assert [B.arc_pin(a.key) for a in arcs] == ["A0", "A1", "S", "S"]
    assert len({B.arc_tag(a.key) for a in arcs}) == 4
    assert all(re.fullmatch(r"p_[a-z0-9_]+", B.arc_tag(a.key)) for a in arcs)


@pytest.mark.parametrize("when, state, ok", [
    (None, {"B": 0}, True), ("B&C&D", {"B": 1, "C": 1, "D": 1}, True), ("B&C&D", {"B": 1, "C": 0, "D": 1}, False),
    ("!B&C", {"B": 0, "C": 1}, True)])
def test_when_holds(when, state, ok):
    assert B.holds(when, state) is ok


@pytest.mark.parametrize("holds", [B.holds, datasheet.when_holds], ids=["bench", "datasheet"])
def test_a_when_naming_a_pin_the_state_lacks_stops_the_check(holds):
    """A `when` that names a pin the state does not set (a Liberty of another cell, a
    garbled one) is no answer of true or false: it stops the check, naming the pin."""
    with pytest.raises(ValueError, match=r"names E\b"):
        holds("B&E", {"B": 1})
    assert holds("B", {"B": 1}) is True


def test_a_when_that_names_no_bench_state_fails_and_one_that_does_passes(committed, result):
    """The leakage check matches the Liberty's states by their `when` (evaluated), not by
    text: the same states written in another order of their literals still pass; a
    state named by no group fails."""
    d = copy.deepcopy(committed)
    c = d.group("cell", result.cell)
    for st in c.groups("leakage_power"):
        st.set_attr("when", L.quote("&".join(reversed(st.attr("when").split("&")))))
    assert _failed(_check(d, result)) == []
    del c.items[c.items.index(c.groups("leakage_power")[0])]
    bad = _failed(_check(d, result))
    assert any(f.entry == "leakage" and "not one" in f.detail for f in bad), B.report(bad)



# --- the sequential cells (plankstack.seqbench) -----------------------------------------

def _seq_passes(name, lib, res):
    """A latch's or a pulser's bench on its committed Liberty: nothing outside tolerance,
    and every entry type compared: the output's arcs (one comparison per entry of the
    timed arc's tables), their sense and type, the constraints (latch: setup_falling and
    hold_falling at every checked point, both D edges), min_pulse_width, the pins' own
    energies, pin capacitances, leakage of every state and the mean, max_capacitance,
    the arc through the real driver."""
    findings = S.check(lib, res)
    assert _failed(findings) == [], B.report(_failed(findings))
    entries = {f.entry for f in findings}
    count = lambda e: sum(f.entry == e for f in findings)    # noqa: E731
    need = ["timing_sense", "arc", "pin_capacitance", "leakage", "max_capacitance", "min_pulse_width",
            "cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power", "pin_power"]
    if res.kind == "latch":
        need += ["setup", "hold", "timing_type", "latch", "clock"]
        for kind in C.TIME_TABLES + C.ENERGY_TABLES:
            # D -> Q: one comparison per entry; P -> Q the same, under its own entry name
            assert count(kind) == len(S_IDX) * len(L_IDX), kind
            assert count(f"P->Q {kind}") == len(S_IDX) * len(L_IDX), kind
        for k in ("setup", "hold"):
            assert count(k) == 2 * len(S.CONSTRAINT_POINTS), k
        assert count("min_pulse_width") == len(S.MPW_POINTS)
        assert len(res.runs["leakage"]["states"]) == 6 and count("leakage") == 2 * 6 + 1
    else:
        need += ["pulse", "clock", "timing_type", "pulse_clock"]
        for kind in C.TIME_TABLES + C.ENERGY_TABLES:
            # one comparison per entry: with the bench's pulse, or (beyond max_capacitance,
            # where the pulse collapses) with the extrapolation of the two loads below
            assert count(kind) == len(S_IDX) * len(L_IDX), kind
        assert count("min_pulse_width") == 2 * len(S.MPW_POINTS)
        assert len(res.runs["leakage"]["states"]) == 2 and count("leakage") == 2 * 2 + 1
    missing = [e for e in need if e not in entries]
    assert missing == [], f"entries not compared: {missing}"


def _seq_cycle_sum(lib, res):
    """With every energy taken as near zero, each output arc energy is compared through
    the per-cycle sum and passes; a doubled energy table is still caught."""
    findings = S.check(lib, res)
    assert _failed(findings) == [], B.report(_failed(findings))
    per = [f for f in findings if f.entry in C.ENERGY_TABLES]
    assert per and all("per-cycle" in f.what or "beyond max_capacitance" in f.what for f in per)
    path = next(p for p, _ in _seq_tables(lib, res) if p[-1] == "fall_power")
    d = copy.deepcopy(lib)
    g = _seq_group(d, res, path)
    t = L.Table.of(g)
    t.values = t.values * 2
    t.store(g)
    assert _failed(S.check(d, res))


def _seq_out(lib, res):
    return lib.group("cell", res.cell).group("pin", res.roles["out"])


def _seq_tables(lib, res):
    """[((group kind, index among the output pin's groups of that kind, table kind),
    shape)] of every two-dimensional table of the output pin's timing and
    internal_power groups."""
    out = []
    pin = _seq_out(lib, res)
    for which in ("timing", "internal_power"):
        for k, g in enumerate(pin.groups(which)):
            for t in g.groups():
                try:
                    out.append(((which, k, t.kind), L.Table.of(t).values.shape))
                except KeyError:
                    pass
    return out


def _seq_group(lib, res, path):
    which, k, kind = path
    return _seq_out(lib, res).groups(which)[k].group(kind)


def _seq_map(lib, group_of, kind, fn):
    """A copy with table `kind` of the group group_of(copy) mapped by fn (any shape)."""
    d = copy.deepcopy(lib)
    g = group_of(d).group(kind)
    vals = np.array([L._floats(a) for a in g.complex("values").args])
    new = fn(vals.copy())
    for it in g.items:
        if isinstance(it, L.Complex) and it.name == "values":
            it.args = [L.num_list(row, 10) for row in new]
    return d


def _seq_damages(lib, res):
    """Every damage kind on a copy of a sequential cell's Liberty: each table of each
    timing and internal_power group (the output's arcs, the latch's setup / hold and
    pins' energies, min_pulse_width) x2, /2, all its min, all its max; rise <-> fall
    within a group; setup <-> hold; timing_sense flipped; timing_type on the other edge
    (rising_edge -> falling_edge, setup_falling -> setup_rising, combinational_rise <->
    combinational_fall); pin capacitances x2, /2; max_capacitance x2, /2 and the
    smallest load index; every leakage state x2, /2, the states reversed, two states'
    `when` swapped; cell_leakage_power x2, /2, the min and the max state."""
    cell = res.cell
    c = lambda x: x.group("cell", cell)      # noqa: E731
    out = {}
    groups = []
    for pin in c(lib).groups("pin"):
        for which in ("timing", "internal_power"):
            for k, g in enumerate(pin.groups(which)):
                groups.append((pin.name, which, k, g))
    for pname, which, k, g in groups:
        def at(x, pname=pname, which=which, k=k):
            return c(x).group("pin", pname).groups(which)[k]
        label = f"{pname} {which}[{k}] {g.attr('related_pin', '')} {g.attr('timing_type', '')}".strip()
        kinds = [t.kind for t in g.groups()]
        for kind in kinds:
            out[f"{label} {kind} x2"] = _seq_map(lib, at, kind, lambda v: v * 2)
            out[f"{label} {kind} /2"] = _seq_map(lib, at, kind, lambda v: v / 2)
            vals = np.array([L._floats(x) for x in g.group(kind).complex("values").args])
            for name, pick in (("min", np.min), ("max", np.max)):
                # a table flat within the tolerance (a pin's energy over its slew) is its own min
                # and max: that is no damage
                if np.max(np.abs(vals - pick(vals))) > REL * np.max(np.abs(vals)) + 2e-3 * (kind.startswith(
                        ("cell_", "rise_t", "fall_t", "rise_c", "fall_c"))):
                    out[f"{label} {kind} all {name}"] = _seq_map(lib, at, kind, lambda v, f=pick: np.full_like(v, f(v)))
        for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"), ("rise_power", "fall_power"),
                     ("rise_constraint", "fall_constraint")):
            if a in kinds and b in kinds:
                va = np.array([L._floats(x) for x in g.group(a).complex("values").args])
                vb = np.array([L._floats(x) for x in g.group(b).complex("values").args])
                if a == "rise_constraint":      # the bench checks constraints at its points
                    pts = S.CONSTRAINT_POINTS if va.shape[0] > 1 else [(0, j) for j in S.MPW_POINTS]
                    va, vb = (np.array([v[i][j] for i, j in pts]) for v in (va, vb))
                gap = np.abs(va - vb) - np.maximum(REL * np.maximum(np.abs(va), np.abs(vb)), 2e-3)
                if np.max(gap) <= 2e-3:
                    continue        # rise and fall alike: a swap the tolerance cannot see
                d = copy.deepcopy(lib)
                cv = [next(it for it in at(d).group(k).items if isinstance(it, L.Complex) and it.name == "values")
                      for k in (a, b)]
                cv[0].args, cv[1].args = cv[1].args, cv[0].args
                out[f"{label} {a} <-> {b}"] = d
        if which == "timing" and g.attr("timing_sense", None):
            d = copy.deepcopy(lib)
            flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate",
                    "non_unate": "positive_unate"}
            at(d).set_attr("timing_sense", L.quote(flip[g.attr("timing_sense")]))
            out[f"{label} timing_sense flipped"] = d
        other = {"rising_edge": "falling_edge", "setup_falling": "setup_rising", "hold_falling": "hold_rising"}
        if which == "timing" and g.attr("timing_type", None) in other:
            d = copy.deepcopy(lib)
            at(d).set_attr("timing_type", L.quote(other[g.attr("timing_type")]))
            out[f"{label} timing_type {other[g.attr('timing_type')]}"] = d
    # setup <-> hold, combinational_rise <-> combinational_fall: the two groups' types swapped
    for a, b in (("setup_falling", "hold_falling"), ("combinational_rise", "combinational_fall")):
        pair = [(pn, k) for pn, w, k, g in groups if w == "timing" and g.attr("timing_type", None) in (a, b)]
        if len(pair) == 2:
            d = copy.deepcopy(lib)
            ga, gb = (c(d).group("pin", pn).groups("timing")[k] for pn, k in pair)
            ta, tb = ga.attr("timing_type"), gb.attr("timing_type")
            ga.set_attr("timing_type", L.quote(tb))
            gb.set_attr("timing_type", L.quote(ta))
            out[f"{a} <-> {b}"] = d
    if _seq_out(lib, res).attr("pulse_clock", None):
        out["pulse_clock fall_triggered_high_pulse"] = _set(lib, lambda x: _seq_out(x, res), "pulse_clock", 0)
        _seq_out(out["pulse_clock fall_triggered_high_pulse"], res).set_attr(
            "pulse_clock", L.quote("fall_triggered_high_pulse"))
    pins = [p.name for p in c(lib).groups("pin") if p.attr("direction") == "input"]
    for p in pins:
        for attr in ("rise_capacitance", "fall_capacitance", "capacitance"):
            v = c(lib).group("pin", p).number(attr)
            out[f"{p} {attr} x2"] = _set(lib, lambda x, p=p: c(x).group("pin", p), attr, 2 * v)
            out[f"{p} {attr} /2"] = _set(lib, lambda x, p=p: c(x).group("pin", p), attr, v / 2)
    mc = _seq_out(lib, res).number("max_capacitance")
    yp = lambda x: _seq_out(x, res)    # noqa: E731
    out["max_capacitance x2"] = _set(lib, yp, "max_capacitance", 2 * mc)
    out["max_capacitance /2"] = _set(lib, yp, "max_capacitance", mc / 2)
    out["max_capacitance = smallest load index"] = _set(lib, yp, "max_capacitance", LIB["index_output_load_pf"][0])
    states = c(lib).groups("leakage_power")
    vals = [s.number("value") for s in states]
    whens = [s.attr("when") for s in states]
    for k, st in enumerate(states):
        for nm, factor in (("x2", 2), ("/2", 0.5)):
            d = copy.deepcopy(lib)
            c(d).groups("leakage_power")[k].set_attr("value", L.num(vals[k] * factor))
            out[f"leakage when {st.attr('when')} {nm}"] = d
    d = copy.deepcopy(lib)
    for k, st in enumerate(c(d).groups("leakage_power")):
        st.set_attr("value", L.num(vals[len(vals) - 1 - k]))
    out["leakage states reversed"] = d
    lo, hi = vals.index(min(vals)), vals.index(max(vals))
    d = copy.deepcopy(lib)
    c(d).groups("leakage_power")[lo].set_attr("when", L.quote(whens[hi]))
    c(d).groups("leakage_power")[hi].set_attr("when", L.quote(whens[lo]))
    out[f"leakage when {whens[lo]} <-> {whens[hi]}"] = d
    mean = c(lib).number("cell_leakage_power")
    out["cell_leakage_power x2"] = _set(lib, c, "cell_leakage_power", 2 * mean)
    out["cell_leakage_power /2"] = _set(lib, c, "cell_leakage_power", mean / 2)
    out["cell_leakage_power = min state"] = _set(lib, c, "cell_leakage_power", min(vals))
    out["cell_leakage_power = max state"] = _set(lib, c, "cell_leakage_power", max(vals))
    return out


BOUNDARY = 0.1          # ns: a bisected boundary of the bench; its allowance max(5 %, 2 ps) = 5 ps


def _boundary_findings(value, okhi=1.0, oklo=0.0, floor=None, bench=BOUNDARY):
    lib = L.parse('library (x) { time_unit : "1ns"; cell (c) { } }')
    res = S.SeqResult("c", "tt", "latch", {}, {"b_hi": bench, "b_okhi": okhi, "b_oklo": oklo},
                      {"b": {"lo": -1.0, "hi": 1.0}})
    ck = S.Checker(lib, res)
    S._boundary(ck, "setup", "b", "b", value, floor)
    return ck.out


@pytest.mark.parametrize("bench", [BOUNDARY, 0.02, -0.1])
@pytest.mark.parametrize("factor, ok", [(1 + EPS, False), (1 - EPS, True)])
@pytest.mark.parametrize("side", [1, -1])
def test_seq_boundary_limits(bench, factor, ok, side):
    """A constraint or pulse width of the Liberty against the bench's bisected boundary
    (seqbench._boundary): just inside max(5 %, 2 ps) of it passes, just past fails, on
    each side; at 2 ps the absolute floor decides (a boundary of 20 ps), and a negative
    boundary (a hold) is held by its magnitude."""
    allowed = T.allowance(bench, "time", TOL)
    fs = _boundary_findings(bench + side * allowed * factor, bench=bench)
    assert len(fs) == 1 and fs[0].ok is ok, fs


def test_seq_boundary_refuses_a_bracket_that_does_not_bracket():
    """The bench's bracket must pass at its passing end and fail at its failing end;
    where even the failing end (the pulse's own ramp) passes, the value is compared with
    that floor, and without a floor it fails."""
    assert not _boundary_findings(BOUNDARY, okhi=0.0)[0].ok
    assert not _boundary_findings(BOUNDARY, oklo=1.0)[0].ok
    assert _boundary_findings(0.25, oklo=1.0, floor=0.25)[0].ok
    assert not _boundary_findings(0.50, oklo=1.0, floor=0.25)[0].ok


# --- the bisections' warm start (seqbench.bisect) ------------------------------------------

BIS_LO, BIS_HI, BIS_AT = -0.4, 1.6, 0.1234       # ns: a bracket and a monotone verdict's boundary in it
BIS_CELL = (BIS_HI - BIS_LO) / 2 ** S.BISECT_STEPS


class _BisectDeck:
    def __init__(self, guesses):
        self.ctl, self.runs, self.guesses = [], {}, guesses


def test_warm_started_bisection_ends_where_the_halvings_end(tmp_path):
    """seqbench.bisect in ngspice on a verdict without a circuit (passes above BIS_AT):
    from any guess (on the boundary, a cell or a few off either way, far off, at the
    bracket's ends) it ends on the grid cell the plain halvings end on, in 3 runs or
    fewer where the guess is within a cell, 5 within 3 cells, 7 within 7, and at most
    GALLOP_STEPS + 1 runs more than the halvings where it is stale; with a bracket whose
    failing end passes (a pulse's floor) no halving runs."""
    from plankstack import tools
    guesses = {"none": None, "exact": BIS_AT, "up1": BIS_AT + BIS_CELL, "dn1": BIS_AT - BIS_CELL,
               "up2": BIS_AT + 2 * BIS_CELL, "dn2": BIS_AT - 2 * BIS_CELL, "up5": BIS_AT + 5 * BIS_CELL,
               "dn5": BIS_AT - 5 * BIS_CELL, "far": BIS_AT + 0.3, "atlo": BIS_LO, "athi": BIS_HI}
    ctl = []
    for tag, g in guesses.items():
        dk = _BisectDeck({} if g is None else {tag: g})
        S.bisect(dk, tag, BIS_LO, BIS_HI, [f"let ok = bis_x gt {BIS_AT}"])
        ctl += dk.ctl
    dk = _BisectDeck({"floor": 0.5})
    S.bisect(dk, "floor", BIS_LO, BIS_HI, ["let ok = bis_x gt -1"])
    ctl += dk.ctl
    deck = "* seqbench.bisect\nR1 a 0 1\nV1 a 0 1\n.control\nset numdgt=12\n" + "\n".join(ctl) + "\n.endc\n.end\n"
    log = tools.ngspice(deck, tmp_path, "bisect")
    v = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", log, re.M)}
    k_hi = int(np.ceil((BIS_AT - BIS_LO) / BIS_CELL))       # the first grid point that passes
    for tag, g in guesses.items():
        assert v[f"{tag}_hi"] == pytest.approx(BIS_LO + k_hi * BIS_CELL, abs=1e-6), (tag, v[f"{tag}_hi"])
        assert v[f"{tag}_lo"] == pytest.approx(BIS_LO + (k_hi - 1) * BIS_CELL, abs=1e-6), (tag, v[f"{tag}_lo"])
    assert v["none_runs"] == S.BISECT_STEPS
    for tag in ("exact", "up1", "dn1"):
        assert v[f"{tag}_runs"] <= 3, (tag, v[f"{tag}_runs"])
    for tag in ("up2", "dn2"):
        assert v[f"{tag}_runs"] <= 5, (tag, v[f"{tag}_runs"])
    for tag in ("up5", "dn5"):
        assert v[f"{tag}_runs"] <= 7, (tag, v[f"{tag}_runs"])
    assert max(v[f"{t}_runs"] for t in guesses) <= S.BISECT_STEPS + S.GALLOP_STEPS + 1
    assert v["floor_oklo"] == 1 and v["floor_runs"] == 0
