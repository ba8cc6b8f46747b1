"""Issue 2f: the committed Liberty of each core cell, at tt, ss and ff, against a
regenerated one (plankstack.characterise, one ngspice session per corner, into
build/lib). Each committed figure lies within 1 % or 0.5 ps of the regenerated one,
whichever is larger: the 0.5 ps floor applies to times (cell_rise, cell_fall,
rise_transition, fall_transition); energies (rise_power, fall_power), capacitances
(pin, max_capacitance) and leakage are held to the 1 % alone. Every other entry
(units, index, senses, functions, states) must be equal. A missing committed file
fails. Damage: a copy with one cell_rise value halved fails."""
import copy

import pytest

from plankstack import characterise as C
from plankstack import liberty as L
from plankstack import tools

CONV = C.conventions()
CORNERS = CONV["liberty_corners"]


@pytest.fixture(scope="session")
def regenerated(cells_built):
    """Every core cell at every Liberty corner, regenerated into build/lib (re-run
    whenever an input differs from the last run's)."""
    return C.characterise()


@pytest.fixture(scope="session")
def core(cells_built):
    names = C.core_cells()
    assert names, "no core cell to characterise"
    return names


@pytest.fixture(scope="session")
def every(core):
    """Core cells and the tap and fill cells, whose Liberty is physical only."""
    return core + C.physical_cells()


def test_every_cell_has_a_committed_liberty_per_corner(every):
    missing = [str(C.committed_path(c, C.corner(k).libcorner).name) for c in every for k in CORNERS
               if not C.committed_path(c, C.corner(k).libcorner).is_file()]
    assert missing == []


def test_physical_cells_hold_area_and_power_pins_only(regenerated, root):
    import re
    for cell in C.physical_cells():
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


def test_regenerated_has_every_entry(regenerated, core):
    """The entry types of issue 2f are all there, with the spec's units and index."""
    lib = CONV["liberty"]
    for cell in core:
        for key in CORNERS:
            top = L.read(regenerated[(cell, key)])
            assert top.attr("time_unit") == lib["units"]["time"]
            assert top.attr("leakage_power_unit") == lib["units"]["leakage_power"]
            assert float(top.attr("slew_lower_threshold_pct_rise")) == lib["slew_lower_pct"]
            assert float(top.attr("slew_upper_threshold_pct_fall")) == lib["slew_upper_pct"]
            assert float(top.attr("input_threshold_pct_rise")) == lib["delay_threshold_pct"]
            assert float(top.attr("slew_derate_from_library")) == lib["slew_derate_from_library"]
            c = top.group("cell", cell)
            states = c.groups("leakage_power")
            assert len(states) == 2 ** sum(p.attr("direction") == "input" for p in c.groups("pin"))
            mean = sum(s.number("value") for s in states) / len(states)
            assert c.number("cell_leakage_power") == pytest.approx(mean, rel=1e-6)
            for pin in c.groups("pin"):
                if pin.attr("direction") == "input":
                    for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
                        assert pin.number(a) > 0
                    continue
                assert pin.number("max_capacitance") > 0
                tm = pin.group("timing")
                assert tm.attr("timing_sense") in ("negative_unate", "positive_unate")
                for t in C.TIME_TABLES:
                    tab = L.Table.of(tm.group(t))
                    assert list(tab.index_1) == lib["index_input_transition_ns"]
                    assert list(tab.index_2) == lib["index_output_load_pf"]
                ip = pin.group("internal_power")
                for t in C.ENERGY_TABLES:
                    L.Table.of(ip.group(t))


def test_regeneration_is_deterministic(regenerated, tmp_path):
    """Same inputs, same text: the tt file regenerated again is byte-identical."""
    cell = C.core_cells()[0]
    c = C.load_cell(cell, None, C.netlist_path(cell))
    again = C.characterise_corner(c, C.corner("tt"), out_dir=tmp_path, run_root=tmp_path / "run", force=True)
    assert again.read_text() == regenerated[(cell, "tt")].read_text()


# --- the checker itself catches what it must ---------------------------------

def _tt(cell):
    return C.committed_path(cell, C.corner("tt").libcorner)


def _scaled_cell_rise(lib, cell, i, j, factor):
    d = copy.deepcopy(lib)
    g = d.group("cell", cell).group("pin", "Y").group("timing").group("cell_rise")
    t = L.Table.of(g)
    t.values[i, j] *= factor
    t.store(g)
    return d


def test_missing_committed_file_fails(regenerated, core, tmp_path):
    diffs = C.check_committed(core[0], "tt", committed=tmp_path / "nothing.lib")
    assert diffs and "missing" in diffs[0]


def test_one_cell_rise_value_halved_fails(regenerated, core, tmp_path):
    cell = core[0]
    lib = L.read(_tt(cell))
    for i, j in ((0, 0), (2, 2), (4, 4), (1, 3)):
        damaged = tmp_path / f"halved_{i}{j}.lib"
        damaged.write_text(L.write(_scaled_cell_rise(lib, cell, i, j, 0.5)))
        diffs = C.check_committed(cell, "tt", committed=damaged)
        assert len(diffs) == 1 and "cell_rise" in diffs[0] and f"[{i}][{j}]" in diffs[0], diffs


def test_committed_figures_near_the_limit(regenerated, core, tmp_path):
    """A figure 0.9 % off passes where 1 % is larger than 0.5 ps, 1.1 % off fails; for
    a non-time figure (leakage) the same, with no floor."""
    cell = core[0]
    lib = L.read(_tt(cell))
    g = lib.group("cell", cell).group("pin", "Y").group("timing").group("cell_rise")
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
    tm = d.group("cell", cell).group("pin", "Y").group("timing")
    tm.set_attr("timing_sense", L.quote("positive_unate"))
    p = tmp_path / "sense.lib"
    p.write_text(L.write(d))
    assert any("timing_sense" in x for x in C.check_committed(cell, "tt", committed=p))
    d = copy.deepcopy(lib)
    d.group("cell", cell).group("pin", "Y").set_attr("function", L.quote("(A)"))
    p.write_text(L.write(d))
    assert any("function" in x for x in C.check_committed(cell, "tt", committed=p))
