"""OpenSTA reads every Liberty file of the library, and times
the routed block at the function corners with the project SDC, derates and a SPEF per
corner extracted with the corner's RC rule set. The worst max path must agree, within
sta.PATH_DELAY_TOLERANCE, with an independent figure computed in Python (not by
OpenSTA): the Liberty arcs along the path OpenSTA reports, at the SPEF's loads, times
the late derate (early on the min path), each arc chosen by its related pin and, where
several arcs share a pin pair, by the `when` that can hold at the cell's input values;
and ss must be slower than tt. The same holds for the min path and for the worst path
from each input port: the block's multi-input cells have side inputs that are ports,
and the worst path may start at any of them; the start and end points are read from
OpenSTA's report, never assumed. Nothing here assumes which cells the block holds: the
path's cells come from OpenSTA's report."""
import copy
import re
from pathlib import Path

import pytest

from plankstack import block, kit, paths, sta
from plankstack import characterise as C
from plankstack import liberty as L


@pytest.fixture(scope="module")
def result():
    # What `make sta` computed on the block `make block` routed, kept while every input
    # is byte-identical (plankstack.runcache); one changed byte of an input runs the
    # flow again here, so nothing stale can pass.
    return sta.build()


def corner_list():
    return block.corners()["function_corners"]


# ----------------------------------------------------------------------------- Liberty

def test_every_liberty_file_reads_in_sta(cells_built):
    files = block.all_liberty_files()
    lcs = block.liberty_corners()
    # the library has Liberty files, and every core cell has one per corner
    assert C.core_cells()
    for lc in lcs:
        for cell in C.core_cells():
            assert block.liberty_file(cell, lc) is not None, f"no {cell} Liberty at {lc}"
    every = [f for lc in lcs for f in files.get(lc, [])]
    committed = sorted(paths.CELLS.glob("*/*__*.lib"))
    for f in committed:
        assert f in every or any(g.name == f.name for g in every), f"{f} is not among the files read"
    for f in every:
        assert sta.liberty_read_errors(f) == [], f


def test_broken_liberty_is_refused(cells_built, tmp_path):
    """Damage: a Liberty file cut off in the middle must not read cleanly."""
    lib = block.liberty_file(C.core_cells()[0], block.liberty_corners()[0])
    assert lib is not None
    text = lib.read_text()
    cut = tmp_path / lib.name
    cut.write_text(text[: len(text) // 2])
    assert sta.liberty_read_errors(cut) != []


# ----------------------------------------------------------------------------- block STA

def _ports(result):
    """(input ports, output ports) of the block netlist the STA read; the SDC's clock
    port is no data input (the paths it starts are clock paths)."""
    text = Path(result["netlist"]).read_text()
    ins = [p for p in re.findall(r"^\s*input\s+(\w+)\s*;", text, re.M) if p != sta.sdc_clock_port()]
    outs = re.findall(r"^\s*output\s+(\w+)\s*;", text, re.M)
    return ins, outs


def _data_pins(result):
    """The data pins of the block's clocked cells (inst/pin): where setup and hold
    paths end."""
    insts = sta.block_instances(Path(result["netlist"]).read_text())
    out = set()
    for inst, (cell, conn) in insts.items():
        if cell in _clocked_cells():
            roles = block.pin_roles(block.lef_pins((paths.ROOT / "cells" / cell / f"{cell}.lef").read_text(), cell))
            out |= {f"{inst}/{p}" for p in roles["in"]}
    return out


def test_reports_exist_for_tt_and_ss(result):
    """Each corner's report holds the worst max and min paths, their start and end
    points as OpenSTA reports them (an input port, and an output port of the block or a
    latch's data pin, whichever), and a worst max path from every input port is
    reported too."""
    assert set(result["corners"]) == set(corner_list()) >= {"tt", "ss"}
    ins, outs = _ports(result)
    assert len(ins) > 1, "the block has side inputs (multi-input cells)"
    for corner, r in result["corners"].items():
        rep = Path(r["report"])
        assert rep == paths.BUILD / "block" / "reports" / f"sta_{corner}.txt"
        text = rep.read_text()
        assert "data arrival time" in text
        for kind in ("max", "min"):
            p = r["paths"][kind]
            assert re.search(rf"^Startpoint: {re.escape(p['startpoint'])}\b", text, re.M), (corner, kind)
            # OpenSTA names a register endpoint by its instance
            end = p["endpoint"].split("/")[0]
            assert re.search(rf"^Endpoint: {re.escape(end)}\b", text, re.M), (corner, kind)
        data_pins = _data_pins(result)
        for kind, p in r["paths"].items():
            assert p["startpoint"] in ins, (corner, kind)
            assert p["endpoint"] in outs or p["endpoint"] in data_pins, (corner, kind)
            if kind in ("setup", "hold"):
                assert p["endpoint"] in data_pins, (corner, kind)
            assert p["path_points"][0]["pin"] == p["startpoint"] and p["path_points"][-1]["pin"] == p["endpoint"]
        froms = {k.split(":", 1)[1]: p for k, p in r["paths"].items() if k.startswith("from:")}
        assert set(froms) == set(ins), corner
        assert all(p["startpoint"] == port for port, p in froms.items())
        worst = max(froms.values(), key=lambda p: p["arrival_ns"])
        assert r["paths"]["max"]["arrival_ns"] == pytest.approx(worst["arrival_ns"], abs=1e-6)
    assert (paths.BUILD / "block" / "reports" / "sta_summary.txt").is_file()


def test_each_corner_reads_its_own_liberty_and_rc_rules(result):
    cs = block.corners()
    for corner, r in result["corners"].items():
        lc = cs["corners"][corner]["liberty"]
        assert r["liberty_files"] and all(Path(f).name.endswith(f"__{lc}.lib") for f in r["liberty_files"])
        assert r["rc_rules"] == cs["rc_rules"][cs["corners"][corner]["rc"]]
        assert Path(r["spef"]).is_file()
        rule_file = Path(r["rc_rule_file"])
        assert rule_file.name == cs["rc_rules"][cs["corners"][corner]["rc"]]
        assert rule_file.parent == kit.kit_dir() / "libs.tech" / "openlane"


def _spef_total_cap_ff(spef):
    text = Path(spef).read_text()
    unit = re.search(r"^\*C_UNIT\s+([\d.]+)\s+(\w+)", text, re.M)
    scale = float(unit.group(1)) * {"FF": 1.0, "PF": 1e3}[unit.group(2).upper()]
    return sum(float(v) * scale for v in re.findall(r"^\*D_NET\s+\S+\s+([\d.eE+-]+)", text, re.M))


def test_max_rc_corner_has_more_capacitance_than_nominal(result):
    tt, ss = result["corners"]["tt"], result["corners"]["ss"]
    assert {tt["rc"], ss["rc"]} == {"nom", "max"}
    c_tt, c_ss = _spef_total_cap_ff(tt["spef"]), _spef_total_cap_ff(ss["spef"])
    assert 0 < c_tt < c_ss


def test_every_signal_net_is_annotated(result):
    for corner, r in result["corners"].items():
        assert set(r["unannotated_drivers"]) <= set(sta.RAIL_NETS), (corner, r["unannotated_drivers"])


def test_clock_is_the_sdc_clock(result):
    for r in result["corners"].values():
        assert r["clocks"] == {sta.sdc_clock_name(): sta.sdc_value("create_clock")}


def test_worst_path_agrees_with_the_liberty_arcs_at_the_spef_loads(result):
    """Every reported path at tt and ss (the worst max path, the min path, the worst
    path from each input port: starts at the chain's input and at side inputs) within
    sta.PATH_DELAY_TOLERANCE of the independent figure (recomputed here from the
    corner's Liberty files and SPEF), whatever port it starts at."""
    assert {"tt", "ss"} <= set(result["corners"])
    for corner, r in result["corners"].items():
        starts = set()
        for kind, p in r["paths"].items():
            ind = sta.corner_independent_delay(r, kind=kind)
            got = p["path_delay_ns"]
            assert ind["startpoint"] == p["startpoint"] and ind["endpoint"] == p["endpoint"]
            assert ind["delay_ns"] == pytest.approx(r["independent_paths"][kind]["delay_ns"], rel=1e-12)
            assert r["independent_paths"][kind]["agrees"] is True
            assert sta.path_delay_agrees(got, ind["delay_ns"]), \
                f"{corner} {kind}: STA {got:.4f} ns, Liberty arcs at the SPEF loads {ind['delay_ns']:.4f} ns"
            starts.add(p["startpoint"])
        assert starts == set(_ports(result)[0]), corner
        assert r["independent"] == r["independent_paths"]["max"]


def _longest_from_a_port(r):
    froms = [k for k in r["paths"] if k.startswith("from:")]
    return max(froms, key=lambda k: len(sta.path_stages(r["paths"][k]["path_points"])))


@pytest.mark.parametrize("cell", C.core_cells())
def test_worst_path_passes_through_every_core_cell(result, cell):
    """The block is a chain through every combinational core cell: the longest of the
    worst paths from each input port (the chain's input), timed by OpenSTA and by the
    independent figure, goes through each of them. A clocked cell (a latch) is where
    the worst setup check ends, and a pulse generator is that check's clock source."""
    netlist = Path(result["netlist"]).read_text()
    insts = sta.block_instances(netlist)
    for corner, r in result["corners"].items():
        if cell in _clocked_cells():
            assert insts[r["paths"]["setup"]["check"]["pin"].split("/")[0]][0] == cell, corner
            continue
        if cell in _clock_sources():
            assert insts[r["independent_checks"]["setup"]["clock_source"].split("/")[0]][0] == cell, corner
            continue
        kind = _longest_from_a_port(r)
        on_path = {p["cell"] for p in r["paths"][kind]["path_points"] if p["kind"] == "cell"}
        assert cell in on_path, (corner, kind, sorted(on_path))
        assert cell in {s["cell"] for s in r["independent_paths"][kind]["stages"]}, corner


def test_independent_figure_follows_the_path_opensta_reports(result):
    """For every reported path: every cell on it is one stage, in path order, with the
    path's edges; its arc is the one from the path's input pin of the cell, its `when`
    one that can hold at the cell's input values as OpenSTA holds them; the first stage
    is driven at the SDC's input transition, each next one at the transition the tables
    give its driver; each load holds the net's SPEF total; the derate is the late one,
    the early one on the min path."""
    whens = 0
    for corner, r in result["corners"].items():
        for kind, p in r["paths"].items():
            pts = p["path_points"]
            ind = sta.corner_independent_delay(r, kind=kind)
            st = ind["stages"]
            on_path = [x for x in pts if x["kind"] == "cell" and x["direction"] == "output"]
            assert [s["instance"] for s in st] == [x["instance"] for x in on_path] and st
            assert [s["cell"] for s in st] == [x["cell"] for x in on_path]
            assert [s["out_edge"] for s in st] == [x["edge"] for x in on_path]
            # (the last point is the endpoint: an output port or a latch's data pin)
            ins = [x for x in pts[:-1] if x["kind"] == "cell" and x["direction"] == "input"]
            assert [s["arc"]["related_pin"] for s in st] == [x["lib_pin"] for x in ins]
            for s in st:
                values = p["pin_values"][s["instance"]]
                assert s["from_pin"] in values, (kind, s["instance"])
                if s["arc"]["when"] is not None:
                    whens += 1
                    assert sta.when_can_hold(s["arc"]["when"], values, s["from_pin"])
            wire = sta.spef_net_caps(r["spef"])
            assert st[0]["slew_ns"] == sta.sdc_value("set_input_transition")
            for prev, s in zip(st, st[1:]):
                assert s["slew_ns"] == prev["transition_ns"]
            for s in st:
                assert s["wire_pf"] == wire[s["net"].replace("\\", "")] > 0
                assert s["pin_pf"] > 0 and s["load_pf"] == pytest.approx(s["wire_pf"] + s["pin_pf"])
            assert ind["derate"] == (sta.early_derate() if sta.is_min(kind) else sta.late_derate())
            assert ind["delay_ns"] == pytest.approx(sum(s["delay_ns"] for s in st) * ind["derate"])
    assert whens, "no arc on any path has a when (the block holds a multi-input cell)"


def test_sta_figure_off_by_two_fails(result):
    for corner, r in result["corners"].items():
        for kind, p in r["paths"].items():
            ind = sta.corner_independent_delay(r, kind=kind)["delay_ns"]
            got = p["path_delay_ns"]
            for factor in (2.0, 0.5):
                assert not sta.path_delay_agrees(got * factor, ind), (corner, kind, factor)


def _scaled_spef(src, dst, factor):
    """A damaged copy of a SPEF: every capacitance (*D_NET totals, *CAP entries) x factor."""
    out, in_cap = [], False
    for ln in Path(src).read_text().splitlines():
        m = re.match(r"^(\*D_NET\s+\S+\s+)([\d.eE+-]+)(.*)$", ln)
        if m:
            ln = f"{m.group(1)}{float(m.group(2)) * factor!r}{m.group(3)}"
        elif ln.startswith("*CAP"):
            in_cap = True
        elif ln.startswith("*"):
            in_cap = False
        elif in_cap and ln.split():
            f = ln.split()
            f[-1] = repr(float(f[-1]) * factor)
            ln = " ".join(f)
        out.append(ln)
    Path(dst).write_text("\n".join(out) + "\n")
    return Path(dst)


def test_spef_capacitances_scaled_change_the_independent_figure(result, tmp_path):
    """Damage: the corner's SPEF with every capacitance x3 raises each stage's load by
    twice its net's capacitance and the figure with it; x10 fails the comparison."""
    for corner, r in result["corners"].items():
        good = sta.corner_independent_delay(r)
        bad = sta.corner_independent_delay(r, _scaled_spef(r["spef"], tmp_path / f"{corner}_x3.spef", 3.0))
        for g, b in zip(good["stages"], bad["stages"]):
            assert b["wire_pf"] == pytest.approx(3 * g["wire_pf"], rel=1e-9)
            assert b["load_pf"] == pytest.approx(g["load_pf"] + 2 * g["wire_pf"], rel=1e-9)
            assert b["delay_ns"] > g["delay_ns"]
        assert bad["delay_ns"] > good["delay_ns"]
        x10 = sta.corner_independent_delay(r, _scaled_spef(r["spef"], tmp_path / f"{corner}_x10.spef", 10.0))
        assert not sta.path_delay_agrees(r["paths"]["max"]["path_delay_ns"], x10["delay_ns"]), corner


def test_liberty_delays_doubled_fail_the_comparison(result, tmp_path):
    """Damage: the corner's Liberty files with every cell_rise and cell_fall x2, on
    every reported path; and one arc's delays x2 (the related pin of a stage of the
    worst path from a side input) moves only the paths through that arc."""
    for corner, r in result["corners"].items():
        damaged = []
        for f in r["liberty_files"]:
            lib = copy.deepcopy(L.read(f))
            for cell in lib.groups("cell"):
                for pin in cell.groups("pin"):
                    for tm in pin.groups("timing"):
                        for g in tm.groups():
                            if g.kind in ("cell_rise", "cell_fall"):
                                t = L.Table.of(g)
                                t.values = t.values * 2
                                t.store(g)
            out = tmp_path / corner / Path(f).name
            out.parent.mkdir(exist_ok=True)
            out.write_text(L.write(lib))
            damaged.append(out)
        for kind, p in r["paths"].items():
            good = sta.corner_independent_delay(r, kind=kind)["delay_ns"]
            bad = sta.independent_path_delay(p["path_points"], p["net_loads"], damaged, r["spef"], kind=kind,
                                             pin_values=p["pin_values"])["delay_ns"]
            assert bad == pytest.approx(2 * good, rel=1e-9)
            assert not sta.path_delay_agrees(p["path_delay_ns"], bad), (corner, kind)


def test_one_side_input_arc_doubled_is_caught(result, tmp_path):
    """Damage: in each corner's Liberty, the delays of the arc from the first side input
    a path starts at (e.g. B -> Y of pl_nand4_4, when A&C&D) x2: the path from that
    port fails the comparison; the path from the chain's input, which does not use
    that arc, does not move."""
    for corner, r in result["corners"].items():
        kind = next(k for k in sorted(r["paths"]) if k.startswith("from:")
                    and k != _longest_from_a_port(r))
        first = sta.corner_independent_delay(r, kind=kind)["stages"][0]
        damaged = []
        for f in r["liberty_files"]:
            lib = copy.deepcopy(L.read(f))
            for cell in lib.groups("cell"):
                if cell.name != first["cell"]:
                    continue
                for pin in cell.groups("pin"):
                    for tm in pin.groups("timing"):
                        if tm.attr("related_pin") == first["from_pin"]:
                            for g in tm.groups():
                                if g.kind in ("cell_rise", "cell_fall"):
                                    t = L.Table.of(g)
                                    t.values = t.values * 2
                                    t.store(g)
            out = tmp_path / f"{corner}_side" / Path(f).name
            out.parent.mkdir(exist_ok=True)
            out.write_text(L.write(lib))
            damaged.append(out)

        def ind(k, libs):
            p = r["paths"][k]
            return sta.independent_path_delay(p["path_points"], p["net_loads"], libs, r["spef"], kind=k,
                                              pin_values=p["pin_values"])["delay_ns"]
        assert not sta.path_delay_agrees(r["paths"][kind]["path_delay_ns"], ind(kind, damaged)), (corner, kind)
        chain = _longest_from_a_port(r)
        assert ind(chain, damaged) == pytest.approx(ind(chain, r["liberty_files"]), rel=1e-12)


def test_ss_is_slower_than_tt(result):
    c = result["corners"]
    assert c["ss"]["paths"]["max"]["path_delay_ns"] > c["tt"]["paths"]["max"]["path_delay_ns"]
    assert c["ss"]["paths"]["min"]["path_delay_ns"] > c["tt"]["paths"]["min"]["path_delay_ns"]


def test_min_path_is_not_longer_than_max_path(result):
    for r in result["corners"].values():
        assert 0 < r["paths"]["min"]["path_delay_ns"] <= r["paths"]["max"]["path_delay_ns"]


# ----------------------------------------------------------------------------- the gate

TOL = sta.PATH_DELAY_TOLERANCE
EPS = 1e-3      # relative: just past, just inside the tolerance


@pytest.mark.parametrize("ratio, ok", [(1 + TOL + EPS, False), (1 + TOL - EPS, True), (1.0, True),
                                       (1 - TOL + EPS, True), (1 - TOL - EPS, False),
                                       (2.0, False), (0.5, False), (1.99, False), (0.51, False),
                                       (0.0, False), (-1.0, False)])
def test_path_delay_tolerance(ratio, ok):
    assert sta.path_delay_agrees(0.3 * ratio, 0.3) is ok


def test_tolerance_is_far_inside_a_factor_of_two():
    assert 0 < TOL <= 0.15


# ----------------------------------------------------------------------------- Liberty reader

TABLE_LIB = """
library (t) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (tmpl) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); }
  cell (t_inv) {
    pin (A) { direction : input; capacitance : 0.004; rise_capacitance : 0.005; fall_capacitance : 0.003; }
    pin (Y) { direction : output;
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (tmpl) { values ("1.0, 3.0", \\
                                   "2.0, 4.0"); }
        cell_fall (tmpl) { index_1 ("0.1, 0.2"); values ("10.0, 30.0", "20.0, 40.0"); }
        rise_transition (tmpl) { values ("0.2, 0.2", "0.2, 0.2"); }
        fall_transition (tmpl) { values ("0.1, 0.1", "0.1, 0.1"); }
      }
    }
  }
}
"""

TABLE_SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "t"
*DIVIDER /
*DELIMITER :
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM

*NAME_MAP
*1 IN
*2 OUT
*3 n1

*PORTS
IN I
OUT O

*D_NET *1 2.0
*END

*D_NET *3 5.0
*END

*D_NET *2 10.0
*END
"""


def _point(pin, edge, direction, net=None):
    if "/" in pin:
        inst, lib_pin = pin.split("/")
        return {"pin": pin, "edge": edge, "kind": "cell", "instance": inst, "cell": "t_inv", "lib_pin": lib_pin,
                "direction": direction, "net": net}
    return {"pin": pin, "edge": edge, "kind": "port", "instance": None, "cell": None, "lib_pin": pin,
            "direction": direction, "net": None}


def test_liberty_table_reader_and_interpolation(tmp_path):
    f = tmp_path / "t.lib"
    f.write_text(TABLE_LIB)
    arc = sta.liberty_arc(f, "t_inv", "A", "Y")
    rise, fall = arc["cell_rise"], arc["cell_fall"]
    assert sta.table_value(rise, 0.1, 0.01) == pytest.approx(1.0)
    assert sta.table_value(rise, 0.3, 0.03) == pytest.approx(4.0)
    assert sta.table_value(rise, 0.2, 0.02) == pytest.approx(2.5)
    assert sta.table_value(rise, 0.1, 0.008) == pytest.approx(0.8)      # extrapolated
    assert sta.table_value(fall, 0.15, 0.01) == pytest.approx(15.0)     # own index_1
    with pytest.raises(SystemExit):
        sta.liberty_arc(f, "t_inv", "B", "Y")


WHEN_LIB = """
library (w) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (tmpl) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); }
  cell (t_and) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (B) { direction : input; capacitance : 0.004; }
    pin (Y) { direction : output;
      timing () { related_pin : "A"; timing_sense : positive_unate; when : "B";
        cell_rise (tmpl) { values ("5.0, 5.0", "5.0, 5.0"); }
        cell_fall (tmpl) { values ("5.0, 5.0", "5.0, 5.0"); }
        rise_transition (tmpl) { values ("0.3, 0.3", "0.3, 0.3"); }
        fall_transition (tmpl) { values ("0.3, 0.3", "0.3, 0.3"); }
      }
      timing () { related_pin : "A"; timing_sense : positive_unate; when : "!B";
        cell_rise (tmpl) { values ("2.0, 2.0", "2.0, 2.0"); }
        cell_fall (tmpl) { values ("2.0, 2.0", "2.0, 2.0"); }
        rise_transition (tmpl) { values ("0.1, 0.1", "0.1, 0.1"); }
        fall_transition (tmpl) { values ("0.1, 0.1", "0.1, 0.1"); }
      }
      timing () { related_pin : "B"; timing_sense : positive_unate; when : "A";
        cell_rise (tmpl) { values ("7.0, 7.0", "7.0, 7.0"); }
        cell_fall (tmpl) { values ("7.0, 7.0", "7.0, 7.0"); }
        rise_transition (tmpl) { values ("0.2, 0.2", "0.2, 0.2"); }
        fall_transition (tmpl) { values ("0.2, 0.2", "0.2, 0.2"); }
      }
    }
  }
}
"""


@pytest.mark.parametrize("kind, b, delay, when", [
    ("max", "X", 5.0, "B"), ("min", "X", 2.0, "!B"),        # B free: the slowest / fastest arc
    ("max", "0", 2.0, "!B"), ("min", "0", 2.0, "!B"),       # B held low: only the !B arc
    ("max", "1", 5.0, "B"), ("min", "1", 5.0, "B")])
def test_arc_chosen_by_related_pin_and_when(tmp_path, kind, b, delay, when):
    """A cell with two arcs A -> Y told apart by `when` and one B -> Y: the arc is the
    one from the path's input pin (never B's, the slowest), and of the two A arcs those
    whose `when` can hold at B's value; the slowest on a max path, the fastest on a min
    path; the derate the late or early one."""
    lib, spef = tmp_path / "w.lib", tmp_path / "t.spef"
    lib.write_text(WHEN_LIB)
    spef.write_text(TABLE_SPEF)
    points = [_point("IN", "rise", "input"), dict(_point("u1/A", "rise", "input", "IN"), cell="t_and"),
              dict(_point("u1/Y", "rise", "output", "OUT"), cell="t_and"), _point("OUT", "rise", "output")]
    loads = {"OUT": [{"kind": "port", "pin": "OUT", "cell": None, "lib_pin": None}]}
    ind = sta.independent_path_delay(points, loads, [lib], spef, input_slew_ns=0.1, output_load_pf=0.010,
                                     kind=kind, pin_values={"u1": {"A": "X", "B": b}})
    (st,) = ind["stages"]
    assert st["arc"] == {"related_pin": "A", "when": when, "kept": 2 if b == "X" else 1}
    assert st["delay_ns"] == pytest.approx(delay)
    derate = sta.early_derate() if kind == "min" else sta.late_derate()
    assert ind["derate"] == derate and ind["delay_ns"] == pytest.approx(delay * derate)


def test_no_arc_whose_when_can_hold_is_refused(tmp_path):
    lib, spef = tmp_path / "w.lib", tmp_path / "t.spef"
    lib.write_text(WHEN_LIB)
    spef.write_text(TABLE_SPEF)
    points = [_point("IN", "rise", "input"), dict(_point("u1/B", "rise", "input", "IN"), cell="t_and"),
              dict(_point("u1/Y", "rise", "output", "OUT"), cell="t_and"), _point("OUT", "rise", "output")]
    loads = {"OUT": [{"kind": "port", "pin": "OUT", "cell": None, "lib_pin": None}]}
    with pytest.raises(SystemExit, match="no arc"):
        sta.independent_path_delay(points, loads, [lib], spef, input_slew_ns=0.1, output_load_pf=0.010,
                                   pin_values={"u1": {"A": "0", "B": "X"}})


@pytest.mark.parametrize("when, values, related, ok", [
    ("B&C&D", {"B": "X", "C": "X", "D": "X"}, "A", True),
    ("B&C&D", {"B": "1", "C": "0", "D": "X"}, "A", False),
    ("B&C&D", {"B": "1", "C": "1", "D": "1"}, "A", True),
    ("!B", {"B": "1"}, "A", False),
    ("!A&B", {"A": "1", "B": "1"}, "A", True),       # the related pin switches: either level
    ("B|C", {"B": "0", "C": "0"}, "A", False),
    ("B|C", {"B": "0"}, "A", True)])                  # a pin not reported: either level
def test_when_can_hold(when, values, related, ok):
    assert sta.when_can_hold(when, values, related) is ok


def test_independent_figure_by_hand(tmp_path):
    """IN falls -> u1 (A fall, Y rise) -> n1 -> u2 (A rise, Y fall) -> OUT.
    u1: slew 0.1, load 5 fF (SPEF, in FF) + u2/A rise_capacitance 0.005 = 0.010 pF:
    cell_rise 1.0, rise_transition 0.2. u2: slew 0.2, load 10 fF + set_load 0.010 =
    0.020 pF: cell_fall 30.0. Sum 31 x the late derate."""
    lib, spef = tmp_path / "t.lib", tmp_path / "t.spef"
    lib.write_text(TABLE_LIB)
    spef.write_text(TABLE_SPEF)
    assert sta.spef_net_caps(spef) == pytest.approx({"IN": 0.002, "n1": 0.005, "OUT": 0.010})
    points = [_point("IN", "fall", "input"), _point("u1/A", "fall", "input", "IN"),
              _point("u1/Y", "rise", "output", "n1"), _point("u2/A", "rise", "input", "n1"),
              _point("u2/Y", "fall", "output", "OUT"), _point("OUT", "fall", "output")]
    loads = {"n1": [{"kind": "cell", "pin": "u2/A", "cell": "t_inv", "lib_pin": "A"}],
             "OUT": [{"kind": "port", "pin": "OUT", "cell": None, "lib_pin": None}]}
    ind = sta.independent_path_delay(points, loads, [lib], spef, input_slew_ns=0.1, output_load_pf=0.010)
    assert [s["instance"] for s in ind["stages"]] == ["u1", "u2"]
    assert [s["load_pf"] for s in ind["stages"]] == pytest.approx([0.010, 0.020])
    assert [s["delay_ns"] for s in ind["stages"]] == pytest.approx([1.0, 30.0])
    assert ind["delay_ns"] == pytest.approx(31.0 * sta.late_derate())
    # the edges pick the table: a negative-unate arc cannot carry rise -> rise
    bad = copy.deepcopy(points)
    bad[2]["edge"] = "fall"
    with pytest.raises(SystemExit, match="no arc"):
        sta.independent_path_delay(bad, loads, [lib], spef, input_slew_ns=0.1, output_load_pf=0.010)
    # a net the SPEF does not hold is refused, not taken as zero
    with pytest.raises(SystemExit, match="not in"):
        sta.independent_path_delay([dict(p, net="n2") if p["net"] == "n1" else p for p in points],
                                   {"n2": loads["n1"], "OUT": loads["OUT"]}, [lib], spef,
                                   input_slew_ns=0.1, output_load_pf=0.010)


# ----------------------------------------------------------------------------- kit

def test_unknown_kit_stops_sta(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SystemExit, match="nokit"):
        sta.main([])
    with pytest.raises(SystemExit, match="nokit"):
        sta.build()


# ----------------------------------------------------------------------------- latches

def _clocked_cells():
    """Core cells with a clock input (their LEF's USE CLOCK input pins)."""
    out = []
    for c in C.core_cells():
        roles = block.pin_roles(block.lef_pins((paths.ROOT / "cells" / c / f"{c}.lef").read_text(), c))
        if roles["clk_in"] and roles["out"]:
            out.append(c)
    return out


def _clock_sources():
    """Core cells whose every output is a clock (USE CLOCK): the pulse generators."""
    out = []
    for c in C.core_cells():
        roles = block.pin_roles(block.lef_pins((paths.ROOT / "cells" / c / f"{c}.lef").read_text(), c))
        if roles["clk_out"] and not roles["out"]:
            out.append(c)
    return out


def test_block_clocks_every_clocked_cell_through_a_pulse_generator(result):
    """The block has a clock: CLK drives the pulse generators, each of which drives a
    latch's enable; every clocked cell of the library is in it."""
    netlist = Path(result["netlist"]).read_text()
    insts = sta.block_instances(netlist)
    clocked = _clocked_cells()
    assert clocked, "the library has no clocked cell"
    for cell in clocked:
        mine = [i for i, (c, _) in insts.items() if c == cell]
        assert len(mine) == block.STAGES_PER_CELL
    assert re.search(r"^\s*input CLK;", netlist, re.M)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_sta_reports_the_latch_check(result, kind):
    """At tt and ss, OpenSTA reports the worst setup and hold checks at a latch's data
    pin, clocked at that latch's enable: a latch check for setup (at the opening, rising
    edge; the data may borrow up to the closing edge less the setup time) and the hold
    check at the closing (falling) edge, with a clock arrival that comes through the
    pulse generator (not an ideal clock)."""
    netlist = Path(result["netlist"]).read_text()
    insts = sta.block_instances(netlist)
    assert set(result["corners"]) == set(corner_list())
    for corner, r in result["corners"].items():
        p = r["paths"][kind]
        chk = p["check"]
        inst, pin = chk["pin"].split("/")
        assert insts[inst][0] in _clocked_cells(), chk
        assert chk["clock_pin"].split("/")[0] == inst, chk
        assert chk["clock_edge"] == ("rise" if kind == "setup" else "fall"), chk
        assert chk["latch_check"] is (kind == "setup"), chk
        assert kind in chk["role"], chk
        assert chk["clock_delay_ns"] > 0.05, chk
        ind = r["independent_checks"][kind]
        print(f"{corner} {kind}: {chk['pin']} required {chk['required_ns']:.4f} slack {p['slack_ns']:.4f}; "
              f"clock {chk['clock_delay_ns']:.4f} (independent {ind['clock_delay_ns']:.4f} via {ind['clock_source']}), "
              f"{kind} {chk['margin_ns']:.4f} (independent {ind['margin_ns']:.4f})")
        assert p["slack_ns"] >= 0, (corner, kind, p["slack_ns"])


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_latch_check_agrees_with_the_pulser_and_latch_liberty(result, kind):
    """STA's clock arrival at the latch's enable and its setup/hold value equal the
    independent composition from the pulse generator's CLK -> P arc and the latch's
    constraint table (sta.independent_check)."""
    for corner, r in result["corners"].items():
        assert r["independent_checks"][kind]["agrees"], (corner, r["independent_checks"][kind])


def _damaged_libs(r, tmp_path, tag, edit):
    out = []
    for f in r["liberty_files"]:
        lib = copy.deepcopy(L.read(f))
        for cell in lib.groups("cell"):
            edit(cell)
        o = tmp_path / tag / Path(f).name
        o.parent.mkdir(parents=True, exist_ok=True)
        o.write_text(L.write(lib))
        out.append(o)
    return out


def _scale_tables(cell, pred, factor):
    for pin in cell.groups("pin"):
        for tm in pin.groups("timing"):
            for g in tm.groups():
                if pred(tm, g):
                    t = L.Table.of(g)
                    t.values = t.values * factor
                    t.store(g)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_pulser_arcs_doubled_are_caught(result, tmp_path, kind):
    """Damage: the pulse generator's CLK -> P delays x2: the independent clock arrival
    (P rising for the latch's setup check, P falling for its hold check) moves far
    outside the tolerance of STA's."""
    for corner, r in result["corners"].items():
        src = r["independent_checks"][kind]["clock_source"].split("/")[0]
        src_cell = sta.block_instances(Path(result["netlist"]).read_text())[src][0]

        def edit(cell):
            if cell.name == src_cell:
                _scale_tables(cell, lambda tm, g: g.kind in ("cell_rise", "cell_fall"), 2.0)
        bad = dict(r, liberty_files=[str(p) for p in _damaged_libs(r, tmp_path, f"{corner}_{kind}", edit)])
        ind = sta.independent_check(bad, kind, Path(result["netlist"]).read_text())
        assert not sta.check_agrees(r["paths"][kind]["check"]["clock_delay_ns"], ind["clock_delay_ns"]), corner


def test_latch_setup_and_hold_swapped_are_caught(result, tmp_path):
    """Damage: the latch's setup and hold tables swapped (timing_type renamed): the
    independent setup or hold value no longer agrees with STA's."""
    netlist = Path(result["netlist"]).read_text()
    for corner, r in result["corners"].items():
        latch = sta.block_instances(netlist)[r["paths"]["setup"]["check"]["pin"].split("/")[0]][0]

        def edit(cell):
            if cell.name != latch:
                return
            for pin in cell.groups("pin"):
                for tm in pin.groups("timing"):
                    t = tm.attr("timing_type", "")
                    if t.startswith("setup_") or t.startswith("hold_"):
                        kind, edge = t.split("_")
                        tm.set_attr("timing_type", L.quote(("hold_" if kind == "setup" else "setup_") + edge))
        bad = dict(r, liberty_files=[str(p) for p in _damaged_libs(r, tmp_path, f"{corner}_swap", edit)])
        caught = [not sta.check_agrees(r["paths"][k]["check"]["margin_ns"],
                                       sta.independent_check(bad, k, netlist)["margin_ns"]) for k in ("setup", "hold")]
        assert all(caught), (corner, caught)


@pytest.mark.parametrize("ratio, ok", [(1 + TOL + EPS, False), (1 + TOL - EPS, True), (1 - TOL + EPS, True),
                                       (1 - TOL - EPS, False), (2.0, False), (0.5, False)])
def test_check_tolerance_on_a_large_value(ratio, ok):
    assert sta.check_agrees(0.3 * ratio, 0.3) is ok


@pytest.mark.parametrize("delta_ns, ok", [(sta.CHECK_FLOOR_NS * 1.001, False), (sta.CHECK_FLOOR_NS * 0.999, True),
                                          (-sta.CHECK_FLOOR_NS * 0.999, True), (-sta.CHECK_FLOOR_NS * 1.001, False)])
def test_check_floor_on_a_value_near_zero(delta_ns, ok):
    assert sta.check_agrees(0.001 + delta_ns, 0.001) is ok
