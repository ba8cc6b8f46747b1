"""The Liberty of the sequential cells (plankstack.seqchar through plankstack.characterise):
the pulsed latch (an output marked `latch: {data, enable}` in plgen's cell summary,
pl_plat_2) and the pulse generator (an output marked `pulse: CLK`, pl_pgen_1).

- Every entry is there, on the spec's index and units: the latch as the kit describes
  one (latch group, clock pin, D->Q combinational and P->Q rising_edge arcs,
  setup_falling / hold_falling tables of D against P, P's min_pulse_width, pin and arc
  internal power, leakage per state including Q); the pulse generator as a clock cell
  (CLK clock, P's combinational_rise positive_unate and combinational_fall
  negative_unate arcs from CLK, CLK's min_pulse_width high and low, leakage per CLK
  state).
- The committed-vs-regenerated check (tests/test_liberty.py runs it on every cell)
  catches a damaged copy of each new entry type.
- OpenSTA on a hand netlist (CLK -> pl_pgen_1 -> P of pl_plat_2, D from a port) checks
  D at the latch against the P fall that it derives from the CLK rising edge through the
  pulse generator's combinational_fall arc; a pulse generator whose fall arc is made
  positive_unate moves that edge to CLK falling, and the check sees it."""
import copy
import itertools
import re

import pytest

from plankstack import characterise as C
from plankstack import liberty as L
from plankstack import paths, seqchar, tools

CONV = C.conventions()
LIB = CONV["liberty"]
CORNERS = CONV["liberty_corners"]


def _kinds():
    """{latch|pulser: [cells]} from the stick sources' output pins (`latch ...`, `pulse
    ...`), read at collection, before plgen's summaries exist; the fixture below holds
    them to seqchar.kind_of (the summaries)."""
    out = {}
    for cell in C.core_cells():
        text = (paths.CELLS / cell / f"{cell}.stk").read_text()
        m = re.search(r"^pin\s+\w+\s+output\s+(latch|pulse)\b", text, re.M)
        if m:
            out.setdefault({"latch": "latch", "pulse": "pulser"}[m.group(1)], []).append(cell)
    return out


KINDS = _kinds()
LATCHES = KINDS.get("latch", [])
PULSERS = KINDS.get("pulser", [])
SEQ = LATCHES + PULSERS


@pytest.fixture(scope="module")
def regenerated(cells_built):
    """The sequential cells at every Liberty corner, regenerated into build/lib (re-run
    only when an input differs from the last run's)."""
    for kind, cells in KINDS.items():
        assert all(seqchar.kind_of(C.load_cell(c)).kind == kind for c in cells), (kind, cells)
    return C.characterise(SEQ)


def _committed(cell, key="tt"):
    return C.committed_path(cell, C.corner(key).libcorner)


def _pins(c):
    return {p.name: p for p in c.groups("pin")}


def _index(t):
    return list(t.index_1), (None if t.index_2 is None else list(t.index_2))


def test_the_library_has_a_latch_and_a_pulse_generator(cells_built):
    assert LATCHES and PULSERS, KINDS


@pytest.mark.parametrize("key", CORNERS)
@pytest.mark.parametrize("cell", LATCHES)
def test_latch_has_every_entry(regenerated, cell, key):
    seq = seqchar.kind_of(C.load_cell(cell))
    D, P, Q = seq.data, seq.enable, seq.output
    s_idx, l_idx = LIB["index_input_transition_ns"], LIB["index_output_load_pf"]
    top = L.read(regenerated[(cell, key)])
    assert top.attr("time_unit") == LIB["units"]["time"]
    assert float(top.attr("slew_lower_threshold_pct_fall")) == LIB["slew_lower_pct"]
    c = top.group("cell", cell)
    lt = c.group("latch")
    assert lt.attr("enable") == P and lt.attr("data_in") == D
    pins = _pins(c)
    assert sorted(pins) == sorted([D, P, Q])
    assert pins[P].attr("clock") == "true" and pins[D].attr("clock", "false") == "false"
    for pin in (D, P):
        for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert pins[pin].number(a) > 0
        ip = pins[pin].group("internal_power")
        for edge in ("rise_power", "fall_power"):
            t = L.Table.of(ip.group(edge))
            assert _index(t) == (s_idx, None)
    # setup and hold of D against P falling, index D's transition x P's transition
    tms = {tm.attr("timing_type"): tm for tm in pins[D].groups("timing")}
    assert sorted(tms) == ["hold_falling", "setup_falling"]
    for tt, tm in tms.items():
        assert tm.attr("related_pin") == P
        for g in ("rise_constraint", "fall_constraint"):
            t = L.Table.of(tm.group(g))
            assert _index(t) == (s_idx, s_idx), (tt, g)
    su = {g: L.Table.of(tms["setup_falling"].group(g)).values for g in ("rise_constraint", "fall_constraint")}
    ho = {g: L.Table.of(tms["hold_falling"].group(g)).values for g in ("rise_constraint", "fall_constraint")}
    for g in su:
        # a window of D around P falling: setup + hold is positive at every point
        assert (su[g] + ho[g] > 0).all(), (key, g)
    # min_pulse_width of P, over P's transition, no shorter than a full-swing pulse
    mpw = pins[P].group("timing")
    assert mpw.attr("timing_type") == "min_pulse_width" and mpw.attr("related_pin") == P
    t = L.Table.of(mpw.group("rise_constraint"))
    assert _index(t) == (s_idx, None)
    assert all(w >= C.ramp_ns(s, LIB) for w, s in zip(t.values[:, 0], s_idx))
    # Q: function of the latch, D->Q combinational positive_unate, P->Q rising_edge non_unate
    q = pins[Q]
    assert q.attr("function") == "IQ" and q.number("max_capacitance") > 0
    arcs = {(tm.attr("related_pin"), tm.attr("timing_type"), tm.attr("timing_sense")) for tm in q.groups("timing")}
    assert arcs == {(D, "combinational", "positive_unate"), (P, "rising_edge", "non_unate")}
    for tm in q.groups("timing"):
        for g in C.TIME_TABLES:
            t = L.Table.of(tm.group(g))
            assert _index(t) == (s_idx, l_idx)
            assert (t.values > 0).all()
    assert sorted(ip.attr("related_pin") for ip in q.groups("internal_power")) == sorted([D, P])
    # leakage: P = 1 with Q = D, P = 0 with Q held at 0 and 1 for both D; the mean
    states = c.groups("leakage_power")
    want = [{D: d, P: 1, Q: d} for d in (0, 1)] + [{D: d, P: 0, Q: v} for d, v in itertools.product((0, 1), repeat=2)]
    assert len(states) == len(want)
    for st in want:
        assert sum(C.evaluate(s.attr("when"), st) for s in states) == 1, st
    mean = sum(s.number("value") for s in states) / len(states)
    assert c.number("cell_leakage_power") == pytest.approx(mean, rel=1e-6)


@pytest.mark.parametrize("key", CORNERS)
@pytest.mark.parametrize("cell", PULSERS)
def test_pulse_generator_has_every_entry(regenerated, cell, key):
    seq = seqchar.kind_of(C.load_cell(cell))
    K, P = seq.enable, seq.output
    s_idx, l_idx = LIB["index_input_transition_ns"], LIB["index_output_load_pf"]
    c = L.read(regenerated[(cell, key)]).group("cell", cell)
    pins = _pins(c)
    assert sorted(pins) == sorted([K, P])
    assert pins[K].attr("clock") == "true"
    assert pins[P].attr("function", None) is None and pins[P].number("max_capacitance") > 0
    tms = {tm.attr("timing_type"): tm for tm in pins[P].groups("timing")}
    assert sorted(tms) == ["combinational_fall", "combinational_rise"]
    rise, fall = tms["combinational_rise"], tms["combinational_fall"]
    assert rise.attr("related_pin") == K and fall.attr("related_pin") == K
    assert rise.attr("timing_sense") == "positive_unate" and fall.attr("timing_sense") == "negative_unate"
    assert sorted(g.kind for g in rise.groups()) == ["cell_rise", "rise_transition"]
    assert sorted(g.kind for g in fall.groups()) == ["cell_fall", "fall_transition"]
    cr, cf = L.Table.of(rise.group("cell_rise")), L.Table.of(fall.group("cell_fall"))
    assert _index(cr) == (s_idx, l_idx) and _index(cf) == (s_idx, l_idx)
    assert ((cf.values - cr.values) > 0).all(), "P falls before it rises"
    ip = pins[P].group("internal_power")
    assert ip.attr("related_pin") == K
    mpw = pins[K].group("timing")
    assert mpw.attr("timing_type") == "min_pulse_width" and mpw.attr("related_pin") == K
    for g in ("rise_constraint", "fall_constraint"):
        t = L.Table.of(mpw.group(g))
        assert _index(t) == (s_idx, None) and (t.values > 0).all()
    states = c.groups("leakage_power")
    assert sorted(s.attr("when") for s in states) == sorted([K, f"!{K}"])
    mean = sum(s.number("value") for s in states) / len(states)
    assert c.number("cell_leakage_power") == pytest.approx(mean, rel=1e-6)


def test_pulse_width_is_stated_per_corner(regenerated):
    """The pulse width (cell_fall - cell_rise at the SDC point) of every corner, wider at
    ss than at tt than at ff; printed for the report."""
    from plankstack import specify
    slew, load = specify.sdc_point()
    for cell in PULSERS:
        w = {k: seqchar.figures(L.read(regenerated[(cell, k)]), cell, slew, load)["pulse_width"] for k in CORNERS}
        print(cell, "pulse width at", slew, "ns,", load, "pF:", {k: round(v, 4) for k, v in w.items()})
        assert w["ff"] < w["tt"] < w["ss"], w


# --- damaged copies: the committed-vs-regenerated check catches each new entry type ----------

def _damage(cell, edit, tmp_path):
    lib = L.read(_committed(cell))
    d = copy.deepcopy(lib)
    edit(d.group("cell", cell))
    p = tmp_path / "damaged.lib"
    p.write_text(L.write(d))
    return C.check_committed(cell, "tt", committed=p)


def _scale(group, factor, i=0, j=0):
    t = L.Table.of(group)
    t.values[i, j] *= factor
    t.store(group)


def _timing(pin, timing_type):
    return next(tm for tm in pin.groups("timing") if tm.attr("timing_type") == timing_type)


def test_committed_seq_liberty_equals_regenerated(regenerated):
    for cell in SEQ:
        for key in CORNERS:
            assert C.check_committed(cell, key) == [], (cell, key)


@pytest.mark.parametrize("cell", LATCHES)
def test_damaged_latch_entries_are_caught(regenerated, cell, tmp_path):
    seq = seqchar.kind_of(C.load_cell(cell))
    D, P, Q = seq.data, seq.enable, seq.output
    assert C.check_committed(cell, "tt") == []
    cases = {
        "setup halved": (lambda c: _scale(_timing(_pins(c)[D], "setup_falling").group("rise_constraint"), 0.5, 2, 2),
                         ["setup_falling", "rise_constraint(", "[2][2]"]),
        "hold doubled": (lambda c: _scale(_timing(_pins(c)[D], "hold_falling").group("fall_constraint"), 2.0, 4, 0),
                         ["hold_falling", "fall_constraint(", "[4][0]"]),
        "min_pulse_width halved": (lambda c: _scale(_timing(_pins(c)[P], "min_pulse_width").group("rise_constraint"),
                                                    0.5, 1, 0), ["min_pulse_width", "rise_constraint(", "[1][0]"]),
        "P->Q cell_fall halved": (lambda c: _scale(_timing(_pins(c)[Q], "rising_edge").group("cell_fall"), 0.5, 3, 3),
                                  ["rising_edge", "cell_fall(", "[3][3]"]),
        "D pin rise_power halved": (lambda c: _scale(_pins(c)[D].group("internal_power").group("rise_power"), 0.5, 2),
                                    ["internal_power", "rise_power(", "[2][0]"]),
        "setup made setup_rising": (lambda c: _timing(_pins(c)[D], "setup_falling").set_attr(
                                    "timing_type", L.quote("setup_rising")), ["setup_falling"]),
        "latch data_in": (lambda c: c.group("latch").set_attr("data_in", L.quote(P)), ["data_in"]),
        "P not a clock": (lambda c: _pins(c)[P].set_attr("clock", L.quote("false")), ["clock"]),
        "held state's Q": (lambda c: next(s for s in c.groups("leakage_power") if "!P" in s.attr("when")).set_attr(
                           "when", L.quote("D&!P&Q&D")), ["leakage_power"]),
    }
    for name, (edit, words) in cases.items():
        diffs = _damage(cell, edit, tmp_path)
        assert diffs, name
        assert any(all(w in x for w in words) for x in diffs), (name, diffs[:4])


@pytest.mark.parametrize("cell", PULSERS)
def test_damaged_pulse_generator_entries_are_caught(regenerated, cell, tmp_path):
    seq = seqchar.kind_of(C.load_cell(cell))
    K, P = seq.enable, seq.output
    assert C.check_committed(cell, "tt") == []
    cases = {
        "fall arc positive_unate": (lambda c: _timing(_pins(c)[P], "combinational_fall").set_attr(
                                    "timing_sense", L.quote("positive_unate")), ["timing_sense"]),
        "fall arc combinational": (lambda c: _timing(_pins(c)[P], "combinational_fall").set_attr(
                                   "timing_type", L.quote("combinational")), ["combinational_fall"]),
        "CLK->P fall halved": (lambda c: _scale(_timing(_pins(c)[P], "combinational_fall").group("cell_fall"),
                                                0.5, 1, 2), ["cell_fall(", "[1][2]"]),
        "min pulse width low halved": (lambda c: _scale(_timing(_pins(c)[K], "min_pulse_width").group(
                                       "fall_constraint"), 0.5, 2), ["fall_constraint(", "[2][0]"]),
        "max_capacitance +2 %": (lambda c: _pins(c)[P].set_attr(
                                 "max_capacitance", L.num(_pins(c)[P].number("max_capacitance") * 1.02)),
                                 ["max_capacitance"]),
        "CLK fall_power halved": (lambda c: _scale(_pins(c)[K].group("internal_power").group("fall_power"), 0.5, 0),
                                  ["fall_power(", "[0][0]"]),
    }
    for name, (edit, words) in cases.items():
        diffs = _damage(cell, edit, tmp_path)
        assert diffs, name
        assert any(all(w in x for w in words) for x in diffs), (name, diffs[:4])


def test_one_dimensional_tables(tmp_path):
    """liberty.Table reads, interpolates and writes back a table of index_1 only."""
    g = L.parse('library (x) { t ("mpw_3") { index_1 ("0.1, 0.2, 0.4"); values ("1.0, 2.0, 4.0"); } }').group("t")
    t = L.Table.of(g)
    assert t.index_2 is None and t.values.shape == (3, 1)
    assert t.at(0.3) == pytest.approx(3.0) and t.at(0.5) == pytest.approx(5.0)
    t.values *= 2
    t.store(g)
    assert L.Table.of(g).at(0.1) == pytest.approx(2.0)
    assert 'values ("2.0000000000, 4.0000000000, 8.0000000000")' in L.write(g)


# --- OpenSTA: the latch's checks against the P fall that CLK's rising edge makes ------------

def _sta(folder, pulser_lib, latch_lib, input_delay):
    """OpenSTA on CLK -> pulse generator -> P of the latch, D from a port: the max and
    the min report of the checks at the latch's D."""
    from plankstack import specify
    pg, lt = PULSERS[0], LATCHES[0]
    ps = seqchar.kind_of(C.load_cell(pg))
    ls = seqchar.kind_of(C.load_cell(lt))
    slew, _ = specify.sdc_point()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(
        "module seqtop (CLK, D, Q);\n  input CLK, D;\n  output Q;\n  wire p;\n"
        f"  {pg} gen (.{ps.enable}(CLK), .{ps.output}(p));\n"
        f"  {lt} lat (.{ls.data}(D), .{ls.enable}(p), .{ls.output}(Q));\nendmodule\n")
    period = CONV_SDC["period"]
    (folder / "run.tcl").write_text("\n".join([
        f"read_liberty {pulser_lib}", f"read_liberty {latch_lib}", "read_verilog top.v", "link_design seqtop",
        f"create_clock -name clk -period {period} [get_ports CLK]", "set_propagated_clock [all_clocks]",
        f"set_input_delay {input_delay} -clock clk [get_ports D]",
        f"set_input_transition {slew} [get_ports {{CLK D}}]",
        f"report_checks -path_delay max -to [get_pins lat/{ls.data}] -digits 4 -format full_clock_expanded", "puts \"=====\"",
        f"report_checks -path_delay min -to [get_pins lat/{ls.data}] -digits 4 -format full_clock_expanded", ""]))
    proc = tools.run(["sta", "-no_init", "-exit", "run.tcl"], folder)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "Error" not in proc.stdout + proc.stderr, proc.stdout + proc.stderr
    mx, mn = proc.stdout.split("=====")
    return mx, mn


def _sdc():
    text = (paths.SIGNOFF / "plankstack.sdc").read_text()
    return {"period": float(re.search(r"create_clock .*-period\s+([0-9.]+)", text).group(1))}


CONV_SDC = _sdc()
_LINE = re.compile(r"^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+([v^])\s+(\S+)\s+\((\S+)\)", re.M)


def _clock_pins(report):
    """{pin: (transition, time)} of the points after the data arrival time (the clock path)."""
    tail = report.split("data arrival time", 1)[1].split("data required time", 1)[0]
    return {m.group(4): (m.group(3), float(m.group(2))) for m in _LINE.finditer(tail)}


def _value(report, label):
    m = re.search(rf"{re.escape(label)}\s+(-?[0-9.]+)", report)
    return float(m.group(1)) if m else None


@pytest.mark.parametrize("key", CONV["function_corners"])
def test_sta_checks_d_against_the_pulse_fall_from_clk_rise(regenerated, key, tmp_path):
    """Max: the latch opens at the P rise and closes at the P fall, both from the same CLK
    rising edge (the borrowing window is the pulse, P fall - P rise, less the setup);
    min: the hold check of D is against the P fall made by CLK rising (through the
    pulse generator's combinational_fall arc), not by CLK falling. D arriving inside
    the window borrows exactly its lateness; later than the window less the setup, it
    violates."""
    pg, lt = PULSERS[0], LATCHES[0]
    libs = (_committed(pg, key), _committed(lt, key))
    period = CONV_SDC["period"]
    mx, mn = _sta(tmp_path / "ok", *libs, input_delay=1.0)
    assert "positive level-sensitive latch" in mx and "Time Borrowing Information" in mx, mx
    cmax, cmin = _clock_pins(mx), _clock_pins(mn)
    assert cmax["CLK"][0] == "^" and cmax["gen/P"][0] == "^", mx
    assert cmin["CLK"][0] == "^" and cmin["gen/P"][0] == "v", mn
    assert cmin["CLK"][1] == 0.0 and "library hold time" in mn, mn
    p_rise = cmax["gen/P"][1] - period          # the opening edge, one period on
    p_fall = cmin["gen/P"][1]                   # the closing edge of the same CLK edge
    assert _value(mx, "clock latency difference") == pytest.approx(p_fall - p_rise, abs=2e-4), mx
    setup = -_value(mx, "library setup time")
    assert _value(mx, "max time borrow") == pytest.approx(p_fall - p_rise - setup, abs=2e-4), mx
    # D 0.2 ns after the latch opens: borrowed; 0.05 ns after the window closes: violated
    mx2, _ = _sta(tmp_path / "borrow", *libs, input_delay=period + p_rise + 0.2)
    assert _value(mx2, "actual time borrow") == pytest.approx(0.2, abs=2e-4), mx2
    assert "(MET)" in mx2
    mx3, _ = _sta(tmp_path / "late", *libs, input_delay=period + p_fall - setup + 0.05)
    setup3 = -_value(mx3, "library setup time")     # the worse of D's edges, at this arrival
    required = float(re.search(r"(-?[0-9.]+)\s+data required time", mx3).group(1))
    assert "(VIOLATED)" in mx3 and required == pytest.approx(period + p_fall - setup3, abs=2e-4), mx3


def test_sta_sees_a_wrong_pulse_generator_arc(regenerated, tmp_path):
    """The pulse generator's fall arc made positive_unate (P falls after CLK falls): the
    hold check moves to CLK's falling edge and the setup check is lost. Without
    pulse_clock on P, OpenSTA finds no setup check of the latch either."""
    pg, lt = PULSERS[0], LATCHES[0]
    lib = L.read(_committed(pg))
    d = copy.deepcopy(lib)
    _timing(_pins(d.group("cell", pg))[seqchar.kind_of(C.load_cell(pg)).output],
            "combinational_fall").set_attr("timing_sense", L.quote("positive_unate"))
    bad = tmp_path / "bad.lib"
    bad.write_text(L.write(d))
    mx, mn = _sta(tmp_path / "bad", bad, _committed(lt), input_delay=1.0)
    assert "No paths found" in mx or "Time Borrowing Information" not in mx, mx
    assert _clock_pins(mn)["CLK"][0] == "v", mn
    d = copy.deepcopy(lib)
    out = _pins(d.group("cell", pg))[seqchar.kind_of(C.load_cell(pg)).output]
    out.items = [it for it in out.items if not (isinstance(it, L.Attr) and it.name == "pulse_clock")]
    nopc = tmp_path / "nopc.lib"
    nopc.write_text(L.write(d))
    mx, _ = _sta(tmp_path / "nopc", nopc, _committed(lt), input_delay=1.0)
    assert "No paths found" in mx, mx
