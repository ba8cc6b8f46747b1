"""The specify delays of each cell's Verilog model are read from its committed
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


def _is_sequential(cell):
    """Whether the cell's committed tt Liberty is a latch's or a pulse generator's (its
    specify block holds edge paths, $setuphold and $width; checked in the tests at the
    end of this file). A cell without one counts as combinational, whose tests then fail
    on the missing file."""
    path = C.committed_path(cell, C.corner("tt").libcorner)
    return path.is_file() and S.is_sequential(L.read(path), cell)


SEQ = [c for c in CORE if _is_sequential(c)]
COMB = [c for c in CORE if c not in SEQ]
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
    for cell in COMB:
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


@pytest.mark.parametrize("cell", COMB)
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


@pytest.mark.parametrize("cell", COMB)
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
    cell = max(COMB, key=lambda c: len(_timings(_libs(c)["tt"], c)))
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


# --- the sequential cells: a latch and a pulse generator -----------------------------------

MTM = r"([-0-9.]+):([-0-9.]+):([-0-9.]+)"
SEQ_LINES = {
    "path": re.compile(rf"\((\w+) => (\w+)\) = \({MTM}, {MTM}\);"),
    "edge": re.compile(rf"\((posedge|negedge) (\w+) => \((\w+) \+: ([\w']+)\)\) = \({MTM}, {MTM}\);"),
    "setuphold": re.compile(rf"\$setuphold\((posedge|negedge) (\w+), (\w+), {MTM}, {MTM}, notifier\);"),
    "width": re.compile(rf"\$width\((posedge|negedge) (\w+), {MTM}\);"),
    "specparam": re.compile(rf"specparam PW = {MTM};"),
}


def _parse_seq(lines):
    out = []
    for ln in lines:
        if ln.startswith("//"):
            continue
        kind, m = next(((k, r.fullmatch(ln)) for k, r in SEQ_LINES.items() if r.fullmatch(ln)), (None, None))
        assert m, f"a line of no known form: {ln}"
        out.append((kind, m.groups()))
    return out


def _mtm(groups):
    return [float(x) for x in groups]


def _seq_timing(lib, cell, pin, timing_type):
    tms = [tm for tm in lib.group("cell", cell).group("pin", pin).groups("timing")
           if tm.attr("timing_type", "combinational") == timing_type]
    assert len(tms) == 1, (cell, pin, timing_type)
    return tms[0]


@pytest.mark.parametrize("cell", SEQ)
def test_sequential_specify_is_the_liberty_at_the_sdc_point(core, cell):
    """Independently of the writer: every line of the block is a path, an edge path, a
    $setuphold, a $width or the pulse width, each number its Liberty entry at the SDC
    point (0.05 ps rounding), min:typ:max = ff:tt:ss; every timing group of the Liberty
    has its line."""
    slew, load = S.sdc_point()
    libs = _libs(cell)
    entries = _parse_seq(S.current_lines(S.verilog_path(cell).read_text()))
    assert entries
    seen = set()
    for kind, g in entries:
        for x, k in enumerate(S.MTM_CORNERS):
            lib = libs[k]
            at = lambda tm, name: L.Table.of(tm.group(name)).at(slew, load)   # noqa: E731
            if kind == "path":
                rel, out = g[0], g[1]
                tm = _seq_timing(lib, cell, out, "combinational")
                assert tm.attr("related_pin") == rel
                want = [at(tm, "cell_rise"), at(tm, "cell_fall")]
                got = [_mtm(g[2:5])[x], _mtm(g[5:8])[x]]
                seen.add(("combinational", out))
            elif kind == "edge" and g[3] == "1'b1":
                edge, rel, out = g[0], g[1], g[2]
                r, f = (_seq_timing(lib, cell, out, f"combinational_{e}") for e in ("rise", "fall"))
                assert edge == "posedge" and r.attr("timing_sense") == "positive_unate"
                assert f.attr("timing_sense") == "negative_unate"
                want = [at(r, "cell_rise"), at(f, "cell_fall")]
                got = [_mtm(g[4:7])[x], _mtm(g[7:10])[x]]
                seen |= {("combinational_rise", out), ("combinational_fall", out)}
            elif kind == "edge":
                edge, rel, out, data = g[:4]
                tm = _seq_timing(lib, cell, out, "rising_edge" if edge == "posedge" else "falling_edge")
                assert lib.group("cell", cell).group("latch").attr("data_in") == data
                want = [at(tm, "cell_rise"), at(tm, "cell_fall")]
                got = [_mtm(g[4:7])[x], _mtm(g[7:10])[x]]
                seen.add((tm.attr("timing_type"), out))
            elif kind == "setuphold":
                edge, rel, pin = g[:3]
                e = "falling" if edge == "negedge" else "rising"
                su, ho = (_seq_timing(lib, cell, pin, f"{w}_{e}") for w in ("setup", "hold"))
                cons = lambda tm: max(L.Table.of(tm.group(n)).at(slew, slew)   # noqa: E731
                                      for n in ("rise_constraint", "fall_constraint"))
                want = [cons(su), cons(ho)]
                got = [_mtm(g[3:6])[x], _mtm(g[6:9])[x]]
                seen |= {(f"setup_{e}", pin), (f"hold_{e}", pin)}
            elif kind == "width":
                edge, pin = g[:2]
                tm = _seq_timing(lib, cell, pin, "min_pulse_width")
                want = [L.Table.of(tm.group("rise_constraint" if edge == "posedge" else "fall_constraint")).at(slew)]
                got = [_mtm(g[2:5])[x]]
                seen.add(("min_pulse_width", pin))
            else:
                pins = lib.group("cell", cell).groups("pin")
                out = next(p.name for p in pins if p.attr("direction") == "output")
                r, f = (_seq_timing(lib, cell, out, f"combinational_{e}") for e in ("rise", "fall"))
                want = [at(f, "cell_fall") - at(r, "cell_rise")]
                got = [_mtm(g[0:3])[x]]
            assert got == pytest.approx(want, abs=5.1e-5), (cell, kind, g, k)
    every = {(tm.attr("timing_type", "combinational"), p.name) for p in libs["tt"].group("cell", cell).groups("pin")
             for tm in p.groups("timing")}
    assert seen == every, (seen, every)


@pytest.mark.parametrize("cell", SEQ)
def test_sequential_liberty_changes_reach_their_lines(core, cell):
    """Each timing group's tables at tt scaled by 0.5: the expected block changes, and
    only in the lines of that group (a pulse generator's arcs: its path and PW; a
    min_pulse_width group: a $width per edge)."""
    libs = _libs(cell)
    vtext = S.verilog_path(cell).read_text()
    have = S.current_lines(vtext)
    assert S.expected_lines(cell, libs, vtext) == have
    groups = [(p.name, k) for p in libs["tt"].group("cell", cell).groups("pin") for k, _ in enumerate(p.groups("timing"))]
    for pin, k in groups:
        d = copy.deepcopy(libs)
        tm = d["tt"].group("cell", cell).group("pin", pin).groups("timing")[k]
        for g in tm.groups():
            if g.kind in ("cell_rise", "cell_fall", "rise_constraint", "fall_constraint"):
                t = L.Table.of(g)
                t.values = t.values * 0.5 + 0.01 * (t.values == 0)
                t.store(g)
        want = S.expected_lines(cell, d, vtext)
        changed = [a for a, b in zip(have, want) if a != b]
        assert len(want) == len(have) and changed, (pin, tm.attr("timing_type"))
        assert S.check(cell, vtext=vtext, libs=d) != []
        tt = tm.attr("timing_type")
        if tt in ("combinational_rise", "combinational_fall"):
            assert len(changed) == 2 and changed[0].startswith("specparam PW"), changed
        elif tt == "min_pulse_width":
            assert len(changed) == len([g for g in tm.groups() if g.kind.endswith("_constraint")]), changed
        else:
            assert len(changed) == 1, changed


@pytest.mark.parametrize("cell", SEQ)
def test_sequential_verilog_damage_is_caught(core, cell):
    """Each line's typ number halved, each line dropped: the model fails S.check."""
    vtext = S.verilog_path(cell).read_text()
    lines = S.current_lines(vtext)
    assert S.check(cell, vtext=vtext) == []
    idx = [i for i, ln in enumerate(lines) if not ln.startswith("//")]
    missed = []
    for i in idx:
        ln = list(lines)
        ln[i] = re.sub(r"([-0-9.]+):([-0-9.]+):", lambda m: f"{m.group(1)}:{float(m.group(2)) / 2 + 0.001:.4f}:", ln[i],
                       count=1)
        assert ln[i] != lines[i]
        if S.check(cell, vtext=S.rewrite(vtext, ln)) == []:
            missed.append(f"line {i} halved")
        ln = list(lines)
        del ln[i]
        if S.check(cell, vtext=S.rewrite(vtext, ln)) == []:
            missed.append(f"line {i} dropped")
    assert missed == []


@pytest.mark.parametrize("cell", [c for c in SEQ if not L.read(C.committed_path(c, C.corner("tt").libcorner))
                                  .group("cell", c).groups("latch")])
def test_pulse_edges_from_different_clock_edges_are_refused(core, cell):
    """A pulse generator whose fall arc is positive_unate (P falling after CLK falls):
    its P edges follow different CLK edges, no pulse; the writer refuses it."""
    libs = _libs(cell)
    d = copy.deepcopy(libs)
    for k in S.MTM_CORNERS:
        out = next(p for p in d[k].group("cell", cell).groups("pin") if p.attr("direction") == "output")
        next(tm for tm in out.groups("timing") if tm.attr("timing_type") == "combinational_fall").set_attr(
            "timing_sense", L.quote("positive_unate"))
    with pytest.raises(ValueError, match="not a pulse"):
        S.expected_lines(cell, d, S.verilog_path(cell).read_text())
