"""Issue 2g: the specify delays of each cell's Verilog model are read from its committed
Liberty: one path per arc, (A => Y) = (rise, fall) (a four-input cell has four: A, B, C
and D => Y), each min:typ:max = ff:tt:ss, cell_rise and cell_fall interpolated at the
SDC's input transition and load (0.10 ns, 0.010 pF). The test recomputes them from the
committed Liberty files and requires the same text. Damage on copies, each caught for
every arc of every core cell: one arc's Liberty delay halved (the difference is in that
arc's line alone), one path's number halved, two paths' lines swapped, a path dropped,
a path's input pin renamed. Arcs sharing a pin pair (told apart by `when`) become
state-dependent paths, `if (...)`."""
import copy
import re

import pytest

from plankstack import characterise as C
from plankstack import liberty as L
from plankstack import specify as S
from plankstack import tools

CORE = tools.core_cells()
PATH = re.compile(r"(?:if \((.*)\) )?\((\w+) => (\w+)\) = \(([-0-9.:]+), ([-0-9.:]+)\);")


@pytest.fixture(scope="module")
def core(cells_built):
    return C.core_cells()


def _libs(cell):
    return {k: L.read(C.committed_path(cell, C.corner(k).libcorner)) for k in S.MTM_CORNERS}


def _numbers(lines):
    out = []
    for ln in lines:
        m = PATH.fullmatch(ln)
        if m:
            out.append((m.group(1), m.group(2), m.group(3), [float(x) for x in m.group(4).split(":")],
                        [float(x) for x in m.group(5).split(":")]))
    return out


def _timings(lib, cell):
    return [tm for pin in lib.group("cell", cell).groups("pin") for tm in pin.groups("timing")]


@pytest.mark.parametrize("cell", CORE)
def test_specify_block_agrees_with_the_liberty(cells_built, cell):
    assert S.check(cell) == []


def test_specify_numbers_are_the_tables_at_the_sdc_point(core):
    """Independently of the writer's formatting: one path per Liberty arc, none left out
    or repeated, and each number is its arc's table interpolated at the SDC point,
    within the 0.05 ps of its rounding."""
    slew, load = S.sdc_point()
    for cell in core:
        vtext = S.verilog_path(cell).read_text()
        lines = S.current_lines(vtext)
        paths = _numbers(lines)
        libs = _libs(cell)
        assert paths, f"{cell}.v has no path delay"
        assert len(paths) == len([ln for ln in lines if not ln.startswith("//")]), "a line that is no path"
        for k in S.MTM_CORNERS:
            arcs = sorted((tm.attr("related_pin"), tm.attr("when", None)) for tm in _timings(libs[k], cell))
            pins = sorted(r for r, _ in arcs)
            assert sorted(related for _, related, _, _, _ in paths) == pins, (cell, k)
        for cond, related, output, rise, fall in paths:
            for k, r, f in zip(S.MTM_CORNERS, rise, fall):
                tms = [t for t in libs[k].group("cell", cell).group("pin", output).groups("timing")
                       if t.attr("related_pin") == related]
                if cond is not None:
                    tms = [t for t in tms if S.verilog_condition(t.attr("when")) == cond]
                assert len(tms) == 1, (cell, related, cond)
                assert r == pytest.approx(L.Table.of(tms[0].group("cell_rise")).at(slew, load), abs=5.1e-5)
                assert f == pytest.approx(L.Table.of(tms[0].group("cell_fall")).at(slew, load), abs=5.1e-5)
            assert rise[0] < rise[1] < rise[2] and fall[0] < fall[1] < fall[2], "min:typ:max out of order"


@pytest.mark.parametrize("cell", CORE)
def test_a_changed_liberty_delay_is_caught(core, cell):
    """Each arc in turn: its tt cell_rise halved changes its own line and no other."""
    libs = _libs(cell)
    vtext = S.verilog_path(cell).read_text()
    have = S.current_lines(vtext)
    assert S.expected_lines(cell, libs, vtext) == have
    arcs = _timings(libs["tt"], cell)
    for k, tm in enumerate(arcs):
        d = copy.deepcopy(libs)
        g = _timings(d["tt"], cell)[k].group("cell_rise")
        t = L.Table.of(g)
        t.values *= 0.5
        t.store(g)
        want = S.expected_lines(cell, d, vtext)
        changed = [(a, b) for a, b in zip(have, want) if a != b]
        assert len(want) == len(have) and len(changed) == 1, (k, changed)
        assert f"({tm.attr('related_pin')} => " in changed[0][0]
        assert S.check(cell, vtext=vtext, libs=d) != []


@pytest.mark.parametrize("cell", CORE)
def test_a_changed_verilog_delay_is_caught(core, cell):
    """Each path in turn: its typ rise halved; two paths' lines swapped; a path
    dropped; a path's input renamed to another input. Each damaged model fails S.check."""
    vtext = S.verilog_path(cell).read_text()
    lines = S.current_lines(vtext)
    idx = [i for i, ln in enumerate(lines) if "=>" in ln]
    assert S.check(cell, vtext=vtext) == []
    damaged = {}
    for i in idx:
        ln = list(lines)
        ln[i] = re.sub(r"\(([-0-9.]+):([-0-9.]+):", lambda m: f"({m.group(1)}:{float(m.group(2)) / 2:.4f}:", ln[i])
        assert ln[i] != lines[i]
        damaged[f"path {i} typ rise halved"] = ln
        ln = list(lines)
        del ln[i]
        damaged[f"path {i} dropped"] = ln
    for a, b in zip(idx, idx[1:]):
        ln = list(lines)
        ln[a], ln[b] = ln[b], ln[a]
        damaged[f"paths {a} <-> {b}"] = ln
        ln = list(lines)
        pin = lambda x: re.search(r"\((\w+) =>", lines[x]).group(1)     # noqa: E731
        # another input: the next path's, or where that is the same pin (a non-unate
        # input's two paths), the first path's from another pin
        pa = pin(a)
        pb = next(pin(x) for x in [b] + idx if pin(x) != pa)
        ln[a] = ln[a].replace(f"({pa} =>", f"({pb} =>")
        damaged[f"path {a} from {pb}"] = ln
    if len(idx) > 1:
        assert len(damaged) == 4 * len(idx) - 2
    missed = [name for name, ln in damaged.items() if S.check(cell, vtext=S.rewrite(vtext, ln)) == []]
    assert missed == []


def test_arcs_sharing_a_pin_pair_are_state_dependent_paths(core):
    """A Liberty with two arcs A -> Y (the cell's own and a copy under another `when`,
    its tables x2) at every corner: two `if (...)` paths, each from its own tables; the
    other arcs stay plain."""
    cell = max(core, key=lambda c: len(_timings(_libs(c)["tt"], c)))
    libs = _libs(cell)
    assert len(_timings(libs["tt"], cell)) > 1, "the library has a cell of several arcs (pl_nand4_4)"
    d = copy.deepcopy(libs)
    first = _timings(libs["tt"], cell)[0]
    related, when = first.attr("related_pin"), first.attr("when")
    other_when = when.replace("&", "|")
    for k in S.MTM_CORNERS:
        y = next(p for p in d[k].group("cell", cell).groups("pin") if p.attr("direction") == "output")
        tm = _timings(d[k], cell)[0]
        dup = copy.deepcopy(tm)
        dup.set_attr("when", L.quote(other_when))
        for g in dup.groups():
            if g.kind in ("cell_rise", "cell_fall"):
                t = L.Table.of(g)
                t.values *= 2
                t.store(g)
        y.items.insert(y.items.index(tm) + 1, dup)
    vtext = S.verilog_path(cell).read_text()
    want = S.expected_lines(cell, d, vtext)
    plain = S.expected_lines(cell, libs, vtext)
    ifs = [ln for ln in want if ln.startswith("if ")]
    assert [PATH.fullmatch(ln).group(1) for ln in ifs] == [S.verilog_condition(when), S.verilog_condition(other_when)]
    assert all(f"({related} => " in ln for ln in ifs)
    a, b = _numbers(ifs)
    assert b[3] == pytest.approx([2 * x for x in a[3]], abs=2e-4)
    assert [ln for ln in want if not ln.startswith("if ")] == [ln for ln in plain if f"({related} => " not in ln]


def test_verilog_condition():
    assert S.verilog_condition("B&C&D") == "B & C & D"
    assert S.verilog_condition("!B*(C+D)") == "!B & (C | D)"
    with pytest.raises(ValueError):
        S.verilog_condition("B'")


@pytest.mark.parametrize("cell", CORE)
def test_update_rewrites_only_the_specify_block(core, cell):
    vtext = S.verilog_path(cell).read_text()
    stale = S.rewrite(vtext, ["(A => Y) = (0.0, 0.0);"])
    fixed = S.rewrite(stale, S.expected_lines(cell, vtext=stale))
    assert fixed == vtext
    outside = lambda t: re.sub(r"specify\n.*?endspecify", "", t, flags=re.S)   # noqa: E731
    assert outside(stale) == outside(vtext)
