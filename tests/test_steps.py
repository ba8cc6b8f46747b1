"""The characteriser's time steps against a fine-step reference.

The table runs (every delay, transition and energy of the Liberty) take ngspice's own
error-controlled steps under tight tolerances (characterise.STEP_LAW,
SEQUENTIAL_STEP_LAW). Here the Liberty `make lib` built (characterise.built) is held,
point by point, to the same decks run under characterise.REFERENCE_LAW (a quarter of
the fixed steps used before, the same window, the tighter tolerances; `make steps` runs
them, plankstack.steps, and the test reads what it kept) on a fixed list: the cells of
plankstack.steps.reference_cells (the central cells: one of every kind of cell the
library has, which test_every_kind_of_cell_is_on_the_list holds; a new cell of a kind on
the list is not run) at every Liberty corner, the fastest and slowest index slew at the
smallest and largest index load (a pulse generator's largest simulated load:
characterise.reference_load), the first arc of each sense of every output, both output
edges, delay, transition and energy; a sequential cell's table runs (D -> Q, P -> Q,
the input pins' energies; CLK -> P and CLK's fall energy). Each figure within 0.1 % or
0.1 ps, whichever is larger, for a time, and 0.1 % for an energy
(characterise.STEP_LAW_TOLERANCE).

Not held here: the sequential cells' setup, hold and min_pulse_width bisections, whose
runs keep the fixed 5 ps steps and ngspice's own tolerances they had
(seqchar.CONSTRAINT_TMAX_PS); their warm start changes only which runs are made, and
tests/test_bisect.py holds it to the full halvings. Pin capacitance and
max_capacitance are not table points of the cut index.

The comparison itself (step_law_differences, problems) is held by planted cases on
small Liberty trees: a time and an energy just past and just inside the limit on each
side, the 0.1 ps floor, one point failing among many, a missing group, index point or
file, a garbled file, and a reference that compares nothing.
"""
import copy
import math

import numpy as np
import pytest

from plankstack import characterise as C
from plankstack import liberty as L
from plankstack import steps, tools

CORNERS = C.conventions()["liberty_corners"]
# the fixed list (plankstack.steps.reference_cells), the clocked cells (the longest
# reference runs) first, so that the workers end together
CORE = sorted(steps.reference_cells(), key=lambda c: (tools.is_clocked(c), c), reverse=True)
# each (cell, corner) its own reference run, sharing no fixture: spread over the workers
XDIST_SPREAD = True


def problems(reference, production):
    """Every way a reference Liberty and a production Liberty (parsed) fail the step
    law's tolerance, as messages: the misses of step_law_differences, and a kind of
    figure (time, energy) of which nothing was compared."""
    misses, counts = C.step_law_differences(reference, production)
    return misses + [f"no {kind} figure compared" for kind, n in sorted(counts.items()) if n == 0]


@pytest.mark.parametrize("key", CORNERS)
@pytest.mark.parametrize("cell", CORE)
def test_step_law_holds_to_the_reference(cell, key):
    production = L.read(C.built(cell, key))
    reference = L.read(C.characterise_reference(cell, key, production))
    bad = problems(reference, production)
    assert bad == [], "\n".join(bad[:20])


def test_every_kind_of_cell_is_on_the_list(cells_built):
    """The list holds a cell of every kind the library's core cells are of (combinational,
    latch, pulse generator), so a new kind of cell joins it; every corner is run."""
    kinds = {c: steps.kind(c) for c in tools.core_cells()}
    assert set(kinds.values()) <= {steps.kind(c) for c in CORE}, kinds
    assert {"combinational", "latch", "pulser"} <= {steps.kind(c) for c in CORE}
    assert set(CORNERS) == set(C.conventions()["liberty_corners"]) and len(CORNERS) == 3


# ------------------------------------------------------------------ the comparison
S_IDX = [0.01, 0.04, 0.15, 0.5, 1.5]
L_IDX = [0.0005, 0.002, 0.008, 0.032, 0.128]


def _liberty(s_idx, l_idx, delay, energy):
    """A library with one cell, pin Y, one timing group (cell_rise: delay(i, j) ns) and
    one internal_power group (rise_power: energy(i, j) pJ), related to A."""
    top = L.Group("library", [L.quote("t")])
    cell = top.add(L.Group("cell", [L.quote("c")]))
    pin = cell.add(L.Group("pin", [L.quote("Y")]))
    tm = pin.add(L.Group("timing", []))
    tm.add(L.Attr("related_pin", L.quote("A")))
    tm.add(L.Attr("timing_type", L.quote("combinational")))
    ip = pin.add(L.Group("internal_power", []))
    ip.add(L.Attr("related_pin", L.quote("A")))
    t = f"t_{len(s_idx)}_{len(l_idx)}"
    grid = lambda f: [[f(s, c) for c in l_idx] for s in s_idx]   # noqa: E731
    tm.add(C._table("cell_rise", t, s_idx, l_idx, grid(delay)))
    ip.add(C._table("rise_power", t, s_idx, l_idx, grid(energy)))
    return L.parse(L.write(top))


def delay(s, c):
    return 0.02 + 0.3 * s + 4.0 * c       # 20 ps (below the 0.1 ps floor's 100 ps) to 0.97 ns


def energy(s, c):
    return 0.004 + 0.001 * s + 0.01 * c


@pytest.fixture
def pair():
    """(reference on the cut index, production on the full index), equal at the cut."""
    cut_s, cut_l = [S_IDX[0], S_IDX[-1]], [L_IDX[0], L_IDX[-1]]
    return _liberty(cut_s, cut_l, delay, energy), _liberty(S_IDX, L_IDX, delay, energy)


def _set(lib, kind, i, j, value):
    """A copy of lib (parsed) with table `kind`'s values[i][j] replaced by value."""
    lib = copy.deepcopy(lib)
    g = next(t for p in lib.group("cell").groups("pin") for x in p.groups() for t in x.groups(kind))
    rows = [list(r) for r in L.Table.of(g).values]
    rows[i][j] = value
    cx = g.complex("values")
    cx.args = [L.num_list(r) for r in rows]
    return lib


def test_equal_figures_pass_and_are_all_compared(pair):
    ref, prod = pair
    misses, counts = C.step_law_differences(ref, prod)
    assert misses == [] and counts == {"time": 4, "energy": 4}
    assert problems(ref, prod) == []


# (production row, column) of the planted figure, (reference row, column) of the same point
POINTS = {"slow_large": ((4, 4), (1, 1)), "fast_small": ((0, 0), (0, 0))}


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("inside, fails", [(0.999, False), (1.001, True)])
def test_time_at_the_relative_limit(pair, side, inside, fails):
    """A 0.97 ns delay: 0.1 % (0.97 ps) is above the 0.1 ps floor."""
    ref, prod = pair
    (i, j), _ = POINTS["slow_large"]
    x = delay(S_IDX[i], L_IDX[j])
    bad = problems(ref, _set(prod, "cell_rise", i, j, x + side * inside * 1e-3 * x))
    assert bool(bad) == fails, bad
    if fails:
        assert len(bad) == 1 and "cell_rise" in bad[0] and "1.5 ns, 0.128 pF" in bad[0]


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("inside, fails", [(0.999, False), (1.001, True)])
def test_time_at_the_absolute_floor(pair, side, inside, fails):
    """A 20 ps delay: 0.1 % (0.02 ps) is under the 0.1 ps floor, which holds."""
    ref, prod = pair
    (i, j), _ = POINTS["fast_small"]
    x = delay(S_IDX[i], L_IDX[j])
    assert 1e-3 * x < 1e-4
    bad = problems(ref, _set(prod, "cell_rise", i, j, x + side * inside * 1e-4))
    assert bool(bad) == fails, bad


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("inside, fails", [(0.999, False), (1.001, True)])
@pytest.mark.parametrize("point", sorted(POINTS))
def test_energy_at_the_relative_limit(pair, side, inside, fails, point):
    """An energy has no floor: 0.1 % of the reference figure, at each end of the index."""
    ref, prod = pair
    (i, j), _ = POINTS[point]
    x = energy(S_IDX[i], L_IDX[j])
    bad = problems(ref, _set(prod, "rise_power", i, j, x + side * inside * 1e-3 * x))
    assert bool(bad) == fails, bad
    if fails:
        assert len(bad) == 1 and "rise_power" in bad[0]


def test_a_point_off_the_cut_index_is_not_compared(pair):
    """Production points the reference did not run (here index 2, 2) are not judged."""
    ref, prod = pair
    assert problems(ref, _set(prod, "cell_rise", 2, 2, 10.0)) == []


def test_one_point_failing_among_many_is_named(pair):
    ref, prod = pair
    (i, j), _ = POINTS["fast_small"]
    bad = problems(ref, _set(prod, "rise_power", i, j, 2 * energy(S_IDX[i], L_IDX[j])))
    assert len(bad) == 1 and "0.01 ns, 0.0005 pF" in bad[0], bad


def test_a_reference_point_left_out_is_skipped_but_not_all(pair):
    """A nan in the reference (a run it does not make) is skipped; a reference of nan
    only compares nothing, which fails."""
    ref, prod = pair
    one = _set(ref, "cell_rise", 0, 0, float("nan"))
    assert problems(one, prod) == []
    assert C.step_law_differences(one, prod)[1]["time"] == 3
    empty = ref
    for kind in ("cell_rise", "rise_power"):
        for i in range(2):
            for j in range(2):
                empty = _set(empty, kind, i, j, float("nan"))
    assert sorted(problems(empty, prod)) == ["no energy figure compared", "no time figure compared"]


def test_a_production_nan_fails(pair):
    ref, prod = pair
    bad = problems(ref, _set(prod, "cell_rise", 0, 0, float("nan")))
    assert len(bad) == 1 and "nan" in bad[0]


def test_a_group_missing_from_the_production_fails(pair):
    ref, prod = pair
    prod = copy.deepcopy(prod)
    pin = prod.group("cell").group("pin", "Y")
    pin.items = [g for g in pin.items if not (isinstance(g, L.Group) and g.kind == "internal_power")]
    bad = problems(ref, prod)
    assert any("internal_power" in b and "0 such groups" in b for b in bad), bad


def test_an_index_point_missing_from_the_production_fails(pair):
    ref, _ = pair
    prod = _liberty(S_IDX[:-1], L_IDX, delay, energy)      # no 1.5 ns row
    bad = problems(ref, prod)
    assert bad and all("index point not in the production table" in b for b in bad), bad


def test_a_garbled_production_file_fails(pair, tmp_path):
    _, prod = pair
    text = L.write(prod)
    f = tmp_path / "cut.lib"
    f.write_text(text[: len(text) // 2])
    with pytest.raises(Exception):
        L.read(f)


def test_a_missing_or_stale_production_liberty_is_refused(tmp_path):
    """characterise.built refuses a Liberty that is not there, and one whose stamp is not
    today's inputs (a copy with one character of the stamp changed), naming `make lib`;
    the unchanged copy passes."""
    cell, key = sorted(c for c in CORE if not tools.is_clocked(c))[0], CORNERS[0]   # a central stage's cell
    real = C.built(cell, key)        # what make built, fresh
    with pytest.raises(tools.StaleView, match="make lib"):
        C.built(cell, key, tmp_path)
    out = C.lib_path(cell, C.corner(key).libcorner, tmp_path)
    out.write_text(real.read_text())
    stamp = real.with_suffix(".inputs").read_text()
    assert stamp.strip()
    with pytest.raises(tools.StaleView, match="make lib"):
        C.built(cell, key, tmp_path)                 # no stamp
    out.with_suffix(".inputs").write_text(("0" if stamp[0] != "0" else "1") + stamp[1:])
    with pytest.raises(tools.StaleView, match="make lib"):
        C.built(cell, key, tmp_path)
    out.with_suffix(".inputs").write_text(stamp)
    assert C.built(cell, key, tmp_path) == out


def test_reference_law_is_a_quarter_of_the_old_fixed_steps():
    """REFERENCE_LAW is what its comment says: a quarter of min(ramp / 20, 0.25 ps +
    0.04 ns/pF x load), under the step law's own tolerances; the step law's largest step
    is at most 80 of the reference's at every index point (and at least 4)."""
    lib = C.conventions()["liberty"]
    for s in lib["index_input_transition_ns"]:
        r = C.ramp_ns(s, lib)
        for c in lib["index_output_load_pf"]:
            old = min(r / 20, 0.00025 + 0.04 * c)
            assert math.isclose(C.REFERENCE_LAW.tmax(r, c), old / 4, rel_tol=1e-12)
            assert 4 <= C.STEP_LAW.tmax(r, c) / C.REFERENCE_LAW.tmax(r, c) <= 80
    assert C.REFERENCE_LAW.options == C.STEP_LAW.options
    assert C.REFERENCE_LAW.constraint_scale == 0.25 and C.STEP_LAW.constraint_scale == 1.0
