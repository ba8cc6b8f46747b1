"""Issue 2i/2k (STA part): OpenSTA reads every Liberty file of the library, and times
the routed block pl_chain8 at the function corners with the project SDC, derates and a
SPEF per corner extracted with the corner's RC rule set. The worst path must agree with
the Liberty tables within a factor of 2, and ss must be slower than tt."""
import re
from pathlib import Path

import pytest

from plankstack import block, kit, paths, sta


@pytest.fixture(scope="module")
def result():
    # P&R, extraction and STA run every time (a few seconds): nothing stale can pass.
    return sta.build()


def corner_list():
    return block.corners()["function_corners"]


# ----------------------------------------------------------------------------- Liberty

def test_every_liberty_file_reads_in_sta():
    files = block.all_liberty_files()
    lcs = block.liberty_corners()
    # the library has Liberty files, and the block's logic cell has one per corner
    for lc in lcs:
        assert block.liberty_file(block.LOGIC_CELL, lc) is not None, f"no {block.LOGIC_CELL} Liberty at {lc}"
    every = [f for lc in lcs for f in files.get(lc, [])]
    committed = sorted(paths.CELLS.glob("*/*__*.lib"))
    for f in committed:
        assert f in every or any(g.name == f.name for g in every), f"{f} is not among the files read"
    for f in every:
        assert sta.liberty_read_errors(f) == [], f


def test_broken_liberty_is_refused(tmp_path):
    """Damage: a Liberty file cut off in the middle must not read cleanly."""
    lib = block.liberty_file(block.LOGIC_CELL, block.liberty_corners()[0])
    assert lib is not None
    text = lib.read_text()
    cut = tmp_path / lib.name
    cut.write_text(text[: len(text) // 2])
    assert sta.liberty_read_errors(cut) != []


# ----------------------------------------------------------------------------- block STA

def test_reports_exist_for_tt_and_ss(result):
    assert set(result["corners"]) == set(corner_list()) >= {"tt", "ss"}
    for corner, r in result["corners"].items():
        rep = Path(r["report"])
        assert rep == paths.BUILD / "block" / "reports" / f"sta_{corner}.txt"
        text = rep.read_text()
        assert "data arrival time" in text and "Startpoint: IN" in text and "Endpoint: OUT" in text
        assert r["paths"]["max"]["startpoint"] == "IN" and r["paths"]["max"]["endpoint"] == "OUT"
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


def test_worst_path_agrees_with_the_liberty_tables(result):
    """Worst IN->OUT delay within a factor of 2 of eight pl_inv_4 delays from the
    Liberty tables at the SDC's load and input transition, times the late derate."""
    for corner, r in result["corners"].items():
        lc = block.corners()["corners"][corner]["liberty"]
        expected = sta.liberty_chain_expectation(block.liberty_file(block.LOGIC_CELL, lc))
        got = r["paths"]["max"]["path_delay_ns"]
        assert sta.within_factor(got, expected), f"{corner}: STA {got:.4f} ns, tables {expected:.4f} ns"


def test_ss_is_slower_than_tt(result):
    c = result["corners"]
    assert c["ss"]["paths"]["max"]["path_delay_ns"] > c["tt"]["paths"]["max"]["path_delay_ns"]
    assert c["ss"]["paths"]["min"]["path_delay_ns"] > c["tt"]["paths"]["min"]["path_delay_ns"]


def test_min_path_is_not_longer_than_max_path(result):
    for r in result["corners"].values():
        assert 0 < r["paths"]["min"]["path_delay_ns"] <= r["paths"]["max"]["path_delay_ns"]


# ----------------------------------------------------------------------------- the gate

@pytest.mark.parametrize("ratio, ok", [(2.01, False), (1.99, True), (1.0, True),
                                       (0.51, True), (0.49, False), (0.0, False), (-1.0, False)])
def test_factor_of_two_window(ratio, ok):
    assert sta.within_factor(0.3 * ratio, 0.3) is ok


# ----------------------------------------------------------------------------- Liberty reader

TABLE_LIB = """
library (t) {
  lu_table_template (tmpl) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); }
  cell (pl_inv_4) {
    pin (Y) { direction : output;
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (tmpl) { values ("1.0, 3.0", \\
                                   "2.0, 4.0"); }
        cell_fall (tmpl) { index_1 ("0.1, 0.2"); values ("10.0, 30.0", "20.0, 40.0"); }
        rise_transition (tmpl) { values ("0.1, 0.1", "0.1, 0.1"); }
        fall_transition (tmpl) { values ("0.1, 0.1", "0.1, 0.1"); }
      }
    }
  }
}
"""


def test_liberty_table_reader_and_interpolation(tmp_path):
    f = tmp_path / "t.lib"
    f.write_text(TABLE_LIB)
    arc = sta.liberty_arc(f, "pl_inv_4", "A", "Y")
    rise, fall = arc["cell_rise"], arc["cell_fall"]
    assert sta.table_value(rise, 0.1, 0.01) == pytest.approx(1.0)
    assert sta.table_value(rise, 0.3, 0.03) == pytest.approx(4.0)
    assert sta.table_value(rise, 0.2, 0.02) == pytest.approx(2.5)
    assert sta.table_value(fall, 0.15, 0.01) == pytest.approx(15.0)     # own index_1
    # chain: rise-input -> fall output first, alternating, slew 0.1 after stage one
    assert sta.chain_model_delay(arc, 2, 0.1, 0.01, "rise") == pytest.approx(10.0 + 1.0)
    assert sta.chain_model_delay(arc, 2, 0.1, 0.01, "fall") == pytest.approx(1.0 + 10.0)
    with pytest.raises(SystemExit):
        sta.liberty_arc(f, "pl_inv_4", "B", "Y")


# ----------------------------------------------------------------------------- kit

def test_unknown_kit_stops_sta(monkeypatch):
    monkeypatch.setenv("PDK", "gf180mcuC")
    with pytest.raises(SystemExit, match="nokit"):
        sta.main([])
    with pytest.raises(SystemExit, match="nokit"):
        sta.build()
