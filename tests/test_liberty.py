"""The committed Liberty of every cell, at tt, ss and ff, against the one `make lib`
regenerated (plankstack.characterise, one ngspice session per corner, into build/lib;
characterise.built reads it, refused unless made from today's inputs). Each committed
figure lies within 1 % or 0.5 ps of the regenerated one, whichever is larger: the 0.5 ps
floor applies to times (cell_rise, cell_fall, rise_transition, fall_transition);
energies (rise_power, fall_power), capacitances (pin, max_capacitance) and leakage are
held to the 1 % alone. Every other entry (units, index, senses, functions, states) must
be equal. A missing committed file fails. Damage: a copy with one cell_rise value halved
fails. That two characterisations of one layout give the same bytes is held by
tests/test_new_cell.py (the new cell, a renamed copy, against the copied cell)."""
import copy
import itertools

import pytest

from plankstack import characterise as C
from plankstack import liberty as L
from plankstack import seqchar, tools

CONV = C.conventions()
CORNERS = CONV["liberty_corners"]


class Built:
    """The Liberty `make lib` regenerated of each (cell, corner), read when asked
    (characterise.built: refused unless made from today's inputs; a test never
    characterises again what make did)."""

    def __getitem__(self, key):
        return C.built(*key)

    def __contains__(self, key):
        return C.built(*key).is_file()


@pytest.fixture(scope="session")
def regenerated(cells_built):
    return Built()


@pytest.fixture(scope="session")
def core(cells_built):
    names = C.core_cells()
    assert names, "no core cell to characterise"
    return names


def _sequential(cell):
    """The seqchar kind (latch, pulser) of a core cell, or None for a combinational one."""
    s = seqchar.kind_of(C.load_cell(cell))
    return s.kind if s else None


@pytest.fixture(scope="session")
def combinational(core):
    """The core cells of Boolean functions; the latch and the pulse generator have their
    own entry checks (tests/test_seqlib.py)."""
    return [c for c in core if _sequential(c) is None]


@pytest.fixture(scope="session")
def every(core):
    """Core cells and the tap and fill cells, whose Liberty is physical only."""
    return core + C.physical_cells()


def test_every_cell_has_a_committed_liberty_per_corner(every):
    missing = [str(C.committed_path(c, C.corner(k).libcorner).name) for c in every for k in CORNERS
               if not C.committed_path(c, C.corner(k).libcorner).is_file()]
    assert missing == []


@pytest.mark.parametrize("cell", C.physical_cells())
def test_physical_cells_hold_area_and_power_pins_only(regenerated, root, cell):
    import re
    lef = (root / "cells" / cell / f"{cell}.lef").read_text()
    w, h = map(float, re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", lef).groups())
    for key in CORNERS:
        c = L.read(regenerated[(cell, key)]).group("cell", cell)
        assert float(c.attr("area")) == pytest.approx(w * h, rel=1e-9)
        assert c.attr("dont_use") == "true"
        kinds = {g.kind for g in c.groups()}
        assert kinds == {"pg_pin"}, kinds


@pytest.mark.parametrize("key", CORNERS)
@pytest.mark.parametrize("cell", tools.cells())
def test_committed_equals_regenerated(regenerated, cell, key):
    assert (cell, key) in regenerated
    diffs = C.check_committed(cell, key)
    assert diffs == [], "\n".join(diffs[:20])


def _sensitises(function, related, when, inputs):
    """Whether, at every state of the other inputs where `when` holds (every state if
    there is no `when`), the output follows `related`; and the sense it follows with
    there ('negative_unate', 'positive_unate', or None if it differs between states)."""
    others = [p for p in inputs if p != related]
    senses = set()
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        if when is not None and not C.evaluate(when, side):
            continue
        lo, hi = C.evaluate(function, {**side, related: 0}), C.evaluate(function, {**side, related: 1})
        if lo == hi:
            return False, None
        senses.add("positive_unate" if hi > lo else "negative_unate")
    return bool(senses), (senses.pop() if len(senses) == 1 else None)


def _function_senses(function, related, inputs):
    """The senses in which the output follows `related` over the states of the other
    inputs: one for a unate input, both for a non-unate one (a mux's select), none if the
    function does not depend on it."""
    others = [p for p in inputs if p != related]
    senses = set()
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        lo, hi = C.evaluate(function, {**side, related: 0}), C.evaluate(function, {**side, related: 1})
        if lo != hi:
            senses.add("positive_unate" if hi > lo else "negative_unate")
    return senses


def test_function_senses():
    mux = "!((A0&!S)|(A1&S))"
    assert _function_senses(mux, "S", ["A0", "A1", "S"]) == {"positive_unate", "negative_unate"}
    assert _function_senses(mux, "A1", ["A0", "A1", "S"]) == {"negative_unate"}
    assert _function_senses("A&B", "C", ["A", "B", "C"]) == set()


@pytest.mark.parametrize("inputs, function, want", [
    (["A0", "A1", "S"], "!((A0&!S)|(A1&S))",
     [("A0", "!A1&!S", "negative_unate"), ("A1", "!A0&S", "negative_unate"),
      ("S", "!A0&A1", "negative_unate"), ("S", "A0&!A1", "positive_unate")]),
    (["A", "B", "C", "D"], "!(A&B&C&D)",
     [("A", "B&C&D", "negative_unate"), ("B", "A&C&D", "negative_unate"),
      ("C", "A&B&D", "negative_unate"), ("D", "A&B&C", "negative_unate")]),
    (["A"], "!A", [("A", None, "negative_unate")]),
])
def test_arcs_of_one_per_input_and_sense(inputs, function, want):
    """characterise.arcs_of: a unate input one arc, a non-unate input (a mux's select)
    one per sense, each at the first state of the other inputs (binary order) that
    sensitises it with that sense, its `when` naming them."""
    import types
    arcs = C.arcs_of(types.SimpleNamespace(inputs=inputs, outputs={"Y": function}))
    assert [(a.related, a.when, a.sense) for a in arcs] == want
    assert all(a.output == "Y" for a in arcs)


def test_regenerated_has_every_entry(regenerated, combinational):
    """The entry types the spec asks of a cell are all there, with the spec's units and index, for
    a cell of any number of inputs: a leakage state per input state (2^n, each state
    named once) and their mean; capacitances of every input; for every output
    max_capacitance and one arc per input its function depends on and per sense it
    follows it with (a unate input one, a non-unate input such as a mux's select one of
    each sense; each a timing group and an internal_power group with that related_pin
    and the same `when`, no two with the same pin and `when`), whose `when` (any cell
    with side inputs has one) names states at which the output follows the pin, with the
    sense the function gives there; every table on the spec's index."""
    lib = CONV["liberty"]
    assert combinational, "no combinational core cell"
    for cell in combinational:
        for key in CORNERS:
            top = L.read(regenerated[(cell, key)])
            assert top.attr("time_unit") == lib["units"]["time"]
            assert top.attr("leakage_power_unit") == lib["units"]["leakage_power"]
            assert float(top.attr("slew_lower_threshold_pct_rise")) == lib["slew_lower_pct"]
            assert float(top.attr("slew_upper_threshold_pct_fall")) == lib["slew_upper_pct"]
            assert float(top.attr("input_threshold_pct_rise")) == lib["delay_threshold_pct"]
            assert float(top.attr("slew_derate_from_library")) == lib["slew_derate_from_library"]
            c = top.group("cell", cell)
            inputs = [p.name for p in c.groups("pin") if p.attr("direction") == "input"]
            assert inputs, cell
            states = c.groups("leakage_power")
            assert len(states) == 2 ** len(inputs)
            for bits in itertools.product((0, 1), repeat=len(inputs)):
                st = dict(zip(inputs, bits))
                assert sum(C.evaluate(s.attr("when"), st) for s in states) == 1, (cell, key, st)
            mean = sum(s.number("value") for s in states) / len(states)
            assert c.number("cell_leakage_power") == pytest.approx(mean, rel=1e-6)
            outputs = [p for p in c.groups("pin") if p.attr("direction") == "output"]
            assert outputs, cell
            for pin in c.groups("pin"):
                if pin.attr("direction") == "input":
                    for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
                        assert pin.number(a) > 0
                    continue
                assert pin.number("max_capacitance") > 0
                function = pin.attr("function")
                timings, powers = pin.groups("timing"), pin.groups("internal_power")
                arcs = [(tm.attr("related_pin"), tm.attr("when", None)) for tm in timings]
                assert len(arcs) == len(set(arcs)), f"{cell} {key}: two arcs with one pin and when: {arcs}"
                assert {r for r, _ in arcs} <= set(inputs)
                assert sorted([(ip.attr("related_pin"), ip.attr("when", None)) for ip in powers],
                              key=str) == sorted(arcs, key=str)
                # one arc per input and sense the function follows it with
                for r in inputs:
                    senses = sorted(tm.attr("timing_sense") for tm in timings if tm.attr("related_pin") == r)
                    assert senses == sorted(_function_senses(function, r, inputs)), (cell, key, r, senses)
                for tm in timings:
                    r = tm.attr("related_pin")
                    when = tm.attr("when", None)
                    if len(inputs) > 1:
                        assert when is not None, f"{cell} {key}: arc {r} has side inputs but no when"
                    ok, sense = _sensitises(function, r, when, inputs)
                    assert ok, f"{cell} {key}: the output does not follow {r} where {when} holds"
                    assert tm.attr("timing_sense") == sense, (cell, key, r, when)
                    ip = next(ip for ip in powers if ip.attr("related_pin") == r and ip.attr("when", None) == when)
                    for t in C.TIME_TABLES:
                        tab = L.Table.of(tm.group(t))
                        assert list(tab.index_1) == lib["index_input_transition_ns"]
                        assert list(tab.index_2) == lib["index_output_load_pf"]
                    for t in C.ENERGY_TABLES:
                        tab = L.Table.of(ip.group(t))
                        assert list(tab.index_1) == lib["index_input_transition_ns"]
                        assert list(tab.index_2) == lib["index_output_load_pf"]
                # every input the function depends on has its arc
                depends = [p for p in inputs if _depends(function, p, inputs)]
                assert sorted({r for r, _ in arcs}) == sorted(depends), (cell, key, arcs, depends)


def _depends(function, pin, inputs):
    others = [p for p in inputs if p != pin]
    return any(C.evaluate(function, {**dict(zip(others, bits)), pin: 0})
               != C.evaluate(function, {**dict(zip(others, bits)), pin: 1})
               for bits in itertools.product((0, 1), repeat=len(others)))


# --- the checker itself catches what it must ---------------------------------

def _tt(cell):
    return C.committed_path(cell, C.corner("tt").libcorner)


def _out(lib, cell):
    return next(p for p in lib.group("cell", cell).groups("pin") if p.attr("direction") == "output")


def _timings(lib, cell):
    """The timing groups (arcs) of the cell's output that hold a cell_rise, in file order
    (a pulse generator's combinational_fall arc holds cell_fall only)."""
    return [tm for tm in _out(lib, cell).groups("timing") if tm.groups("cell_rise")]


def _scaled_cell_rise(lib, cell, i, j, factor, arc=0):
    d = copy.deepcopy(lib)
    g = _timings(d, cell)[arc].group("cell_rise")
    t = L.Table.of(g)
    t.values[i, j] *= factor
    t.store(g)
    return d


def test_missing_committed_file_fails(regenerated, core, tmp_path):
    diffs = C.check_committed(core[0], "tt", committed=tmp_path / "nothing.lib")
    assert diffs and "missing" in diffs[0]


@pytest.mark.parametrize("cell", C.core_cells())
def test_one_cell_rise_value_halved_fails(regenerated, cell, tmp_path):
    """One value of one arc's cell_rise halved: exactly one difference, naming that
    table, that value and (a cell of several arcs) that arc; the points are spread over
    the arcs, so each arc of a four-input cell gets one."""
    lib = L.read(_tt(cell))
    arcs = _timings(lib, cell)
    for k, (i, j) in enumerate(((0, 0), (2, 2), (4, 4), (1, 3))):
        arc = k % len(arcs)
        damaged = tmp_path / f"halved_{i}{j}.lib"
        damaged.write_text(L.write(_scaled_cell_rise(lib, cell, i, j, 0.5, arc)))
        diffs = C.check_committed(cell, "tt", committed=damaged)
        assert len(diffs) == 1 and "cell_rise" in diffs[0] and f"[{i}][{j}]" in diffs[0], diffs
        assert f"timing()[related_pin {arcs[arc].attr('related_pin')}" in diffs[0], diffs


def test_committed_figures_near_the_limit(regenerated, core, tmp_path):
    """A figure 0.9 % off passes where 1 % is larger than 0.5 ps, 1.1 % off fails; for
    a non-time figure (leakage) the same, with no floor."""
    cell = core[0]
    lib = L.read(_tt(cell))
    g = _timings(lib, cell)[0].group("cell_rise")
    i, j = 4, 4                     # the largest delay: 1 % of it is well above 0.5 ps
    assert L.Table.of(g).values[i, j] * 0.01 > 0.0005
    for factor, ok in ((1.009, True), (0.991, True), (1.011, False), (0.989, False)):
        p = tmp_path / f"cr_{factor}.lib"
        p.write_text(L.write(_scaled_cell_rise(lib, cell, i, j, factor)))
        assert (C.check_committed(cell, "tt", committed=p) == []) == ok, factor
    for factor, ok in ((1.009, True), (1.011, False), (0.989, False)):
        d = copy.deepcopy(lib)
        st = d.group("cell", cell).groups("leakage_power")[0]
        st.set_attr("value", L.num(st.number("value") * factor))
        p = tmp_path / f"lk_{factor}.lib"
        p.write_text(L.write(d))
        assert (C.check_committed(cell, "tt", committed=p) == []) == ok, factor


def test_a_changed_sense_or_function_fails(regenerated, core, tmp_path):
    cell = core[0]
    lib = L.read(_tt(cell))
    d = copy.deepcopy(lib)
    tm = _timings(d, cell)[0]
    tm.set_attr("timing_sense", L.quote("positive_unate"))
    p = tmp_path / "sense.lib"
    p.write_text(L.write(d))
    assert any("timing_sense" in x for x in C.check_committed(cell, "tt", committed=p))
    d = copy.deepcopy(lib)
    _out(d, cell).set_attr("function", L.quote("(A)"))
    p.write_text(L.write(d))
    assert any("function" in x for x in C.check_committed(cell, "tt", committed=p))


def _state_dependent(cell):
    """Several arcs on the output, each selected by a `when` (a multi-input Boolean cell).
    A cell without a committed file is not one here (its missing file fails
    test_every_cell_has_a_committed_liberty_per_corner), so collection goes on."""
    if not _tt(cell).is_file():
        return False
    tms = _out(L.read(_tt(cell)), cell).groups("timing")
    return len(tms) > 1 and all(tm.attr("when", None) is not None for tm in tms)


MULTI_ARC = [c for c in C.core_cells() if _state_dependent(c)]


@pytest.mark.parametrize("cell", MULTI_ARC)
def test_a_changed_when_or_two_arcs_swapped_fail(regenerated, cell, tmp_path):
    """A cell of several arcs: one arc's `when` changed (timing or internal_power), or
    two arcs' related pins swapped (each arc's tables now stand under the other pin),
    differs from the regenerated file."""
    lib = L.read(_tt(cell))
    p = tmp_path / "damaged.lib"
    for which in ("timing", "internal_power"):
        d = copy.deepcopy(lib)
        g = _out(d, cell).groups(which)[-1]
        when = g.attr("when")
        g.set_attr("when", L.quote(when.replace("&", "|", 1)))
        p.write_text(L.write(d))
        diffs = C.check_committed(cell, "tt", committed=p)
        assert diffs and any(which in x and "not in the regenerated" in x for x in diffs), (which, diffs)
    d = copy.deepcopy(lib)
    a, b = _timings(d, cell)[0], _timings(d, cell)[-1]
    for name in ("related_pin", "when"):
        va, vb = a.attr(name), b.attr(name)
        a.set_attr(name, L.quote(vb))
        b.set_attr(name, L.quote(va))
    p.write_text(L.write(d))
    diffs = C.check_committed(cell, "tt", committed=p)
    assert any("cell_rise" in x for x in diffs), diffs[:5]


# --- the operating window (a datasheet's kit cell is characterised in it) -------------

def _window_reading(lib, cell, window_conv):
    """{(arc group, table): value at the SDC point} of a combinational cell's Liberty
    with each table cut to window_conv's index points (and pin capacitances taken at
    window_conv's pincap_points), to be compared with the full tables' reading."""
    import numpy as np
    slew, load = C.sdc_point()
    full = CONV["liberty"]
    w = window_conv["liberty"]
    rows = [full["index_input_transition_ns"].index(x) for x in w["index_input_transition_ns"]]
    cols = [full["index_output_load_pf"].index(x) for x in w["index_output_load_pf"]]
    out = {}
    for pin in lib.group("cell", cell).groups("pin"):
        for g in pin.groups("timing") + pin.groups("internal_power"):
            for t in g.groups():
                tab = L.Table.of(t)
                cut = L.Table(np.array(w["index_input_transition_ns"]), np.array(w["index_output_load_pf"]),
                              tab.values[np.ix_(rows, cols)])
                out[(pin.args[0], g.kind, g.attr("related_pin"), g.attr("when", ""), t.kind)] = (
                    tab.at(slew, load), cut.at(slew, load))
    return out


def test_operating_window_reads_as_the_full_tables(combinational):
    """characterise.operating_window: the index points around the SDC's input transition
    and load, and the pin-capacitance points; every table of every combinational cell,
    cut to them, reads the same at the SDC point as the full table. A window one index
    point off reads otherwise (the case that must fail)."""
    win = C.operating_window()
    w = win["liberty"]
    slew, load = C.sdc_point()
    assert w["window"] is True
    s, l_ = w["index_input_transition_ns"], w["index_output_load_pf"]
    assert len(s) == 2 and s[0] < slew < s[1]
    assert min(l_) < load < max(l_) and len(l_) <= 3
    (i0, i1), u, j = C.pincap_points(win)
    (f0, f1), fu, fj = C.pincap_points()
    full = CONV["liberty"]
    assert (s[i0], s[i1], l_[j], u) == (full["index_input_transition_ns"][f0], full["index_input_transition_ns"][f1],
                                        full["index_output_load_pf"][fj], fu)
    shifted = copy.deepcopy(win)
    k = full["index_output_load_pf"].index(max(l_))
    shifted["liberty"]["index_output_load_pf"] = full["index_output_load_pf"][k:k + 2]
    for cell in combinational:
        lib = L.read(C.committed_path(cell, C.corner("tt").libcorner))
        for key, (a, b) in _window_reading(lib, cell, win).items():
            assert b == pytest.approx(a, rel=1e-9, abs=1e-15), (cell, key)
        off = _window_reading(lib, cell, shifted)
        assert any(b != pytest.approx(a, rel=1e-6) for a, b in off.values()), cell


def test_operating_window_has_no_max_capacitance_search(regenerated, combinational):
    """A deck built in the window holds the window's points only (one transient per arc
    and point) and no max_capacitance search; the full deck holds both."""
    cell = C.load_cell(combinational[0], None, C.netlist_path(combinational[0]))
    cor = C.corner("tt")
    w, f = C.operating_window()["liberty"], CONV["liberty"]
    win = C.build_deck(cell, cor, C.operating_window())
    full = C.build_deck(cell, cor)
    assert len(win.points) == len(win.arcs) * len(w["index_input_transition_ns"]) * len(w["index_output_load_pf"])
    assert not win.maxcap and "max_capacitance" not in win.deck
    assert full.maxcap and "max_capacitance" in full.deck
    assert len(full.points) == len(full.arcs) * len(f["index_input_transition_ns"]) * len(f["index_output_load_pf"])


def test_internal_energy_unit_is_pj_by_the_kits_inv_4():
    """The internal energy unit (characterise's docstring): the kit's inv_4 fall_power at
    tt, read now, falls with load by C V^2 / 2 at 1.8 V per unit of load (1.62 per pF, within
    2 %) between the index's two largest loads: pF x V^2 = pJ, as our Liberty writes it."""
    from plankstack import datasheet, kitchar
    lc = datasheet.read_liberty(kitchar.kit_liberty_path("tt_025C_1v80"), "sky130_fd_sc_hd__inv_4")
    pw = [g for g in lc.cell.group("pin", "Y").groups("internal_power") if g.attr("related_pin", None) == '"A"'
          or L.unquote(g.attr("related_pin", "")) == "A"]
    assert len(pw) == 1, pw
    fall = pw[0].group("fall_power")
    tab = L.Table.of(fall, lc.templates)
    var_1 = lc.templates[L.unquote(fall.args[0])].attr("variable_1")
    loads = sorted(tab.index_1 if var_1.endswith("capacitance") else tab.index_2)
    assert max(loads) < 1, loads                  # pF, the load axis
    slew = 0.1
    a, b = loads[-2], loads[-1]
    slope = (lc.at(fall, slew, b) - lc.at(fall, slew, a)) / (b - a)
    assert slope == pytest.approx(-1.8 ** 2 / 2, rel=0.02), slope
