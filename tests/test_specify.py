"""Issue 2g: the specify delays of each cell's Verilog model are read from its committed
Liberty: (A => Y) = (rise, fall), each min:typ:max = ff:tt:ss, cell_rise and cell_fall
interpolated at the SDC's input transition and load (0.10 ns, 0.010 pF). The test
recomputes them from the committed Liberty files and requires the same text."""
import copy
import re

import pytest

from plankstack import characterise as C
from plankstack import liberty as L
from plankstack import specify as S
from plankstack import tools


@pytest.fixture(scope="module")
def core(cells_built):
    return C.core_cells()


def _libs(cell):
    return {k: L.read(C.committed_path(cell, C.corner(k).libcorner)) for k in S.MTM_CORNERS}


def _numbers(lines):
    out = []
    for ln in lines:
        m = re.fullmatch(r"\((\w+) => (\w+)\) = \(([-0-9.:]+), ([-0-9.:]+)\);", ln)
        if m:
            out.append((m.group(1), m.group(2), [float(x) for x in m.group(3).split(":")],
                        [float(x) for x in m.group(4).split(":")]))
    return out


@pytest.mark.parametrize("cell", tools.core_cells())
def test_specify_block_agrees_with_the_liberty(cells_built, cell):
    assert S.check(cell) == []


def test_specify_numbers_are_the_tables_at_the_sdc_point(core):
    """Independently of the writer's formatting: each number is the table interpolated
    at the SDC point, within the 0.05 ps of its rounding."""
    slew, load = S.sdc_point()
    for cell in core:
        vtext = S.verilog_path(cell).read_text()
        arcs = _numbers(S.current_lines(vtext))
        libs = _libs(cell)
        assert arcs, f"{cell}.v has no path delay"
        for related, output, rise, fall in arcs:
            for k, r, f in zip(S.MTM_CORNERS, rise, fall):
                tm = next(t for t in libs[k].group("cell", cell).group("pin", output).groups("timing")
                          if t.attr("related_pin") == related)
                assert r == pytest.approx(L.Table.of(tm.group("cell_rise")).at(slew, load), abs=5.1e-5)
                assert f == pytest.approx(L.Table.of(tm.group("cell_fall")).at(slew, load), abs=5.1e-5)
            assert rise[0] < rise[1] < rise[2] and fall[0] < fall[1] < fall[2], "min:typ:max out of order"


def test_a_changed_liberty_delay_is_caught(core):
    cell = core[0]
    libs = _libs(cell)
    vtext = S.verilog_path(cell).read_text()
    assert S.expected_lines(cell, libs, vtext) == S.current_lines(vtext)
    d = copy.deepcopy(libs)
    g = d["tt"].group("cell", cell).group("pin", "Y").group("timing").group("cell_rise")
    t = L.Table.of(g)
    t.values *= 0.5
    t.store(g)
    assert S.expected_lines(cell, d, vtext) != S.current_lines(vtext)


def test_a_changed_verilog_delay_is_caught(core):
    cell = core[0]
    vtext = S.verilog_path(cell).read_text()
    want = S.expected_lines(cell, vtext=vtext)
    lines = S.current_lines(vtext)
    k = next(i for i, ln in enumerate(lines) if "=>" in ln)
    lines[k] = re.sub(r"\((\d+\.\d+):", lambda m: f"({float(m.group(1)) / 2:.4f}:", lines[k])
    assert lines != want
    damaged = S.rewrite(vtext, lines)
    assert S.current_lines(damaged) != want


def test_update_rewrites_only_the_specify_block(core):
    cell = core[0]
    vtext = S.verilog_path(cell).read_text()
    stale = S.rewrite(vtext, ["(A => Y) = (0.0, 0.0);"])
    fixed = S.rewrite(stale, S.expected_lines(cell, vtext=stale))
    assert fixed == vtext
    outside = lambda t: re.sub(r"specify\n.*?endspecify", "", t, flags=re.S)   # noqa: E731
    assert outside(stale) == outside(vtext)
