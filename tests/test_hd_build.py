"""The hd baseline: pl_bshift8 (rtl/pl_bshift8.v) built on sky130_fd_sc_hd by
OpenROAD-flow-scripts (plankstack.hdbuild, flow/hd/config.mk) and signed off by the
project's own code, once per session (about 4 min on 2-3 cores):

- areas: die = width x height of the DEF's DIEAREA, core inside the die, cell area =
  the LEF sizes of the placed cells OpenROAD counts (hdbuild says which);
- OpenSTA on the OpenRCX SPEF of each corner (rule file per corners.yaml): setup slack
  >= 0 at tt and ss, hold >= 0 at tt, ss and ff, the worst paths' start and end named
  (cells or ports of the netlist), no max transition, capacitance or fanout violation;
- Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid) on the final GDS: 0;
  netgen LVS of Magic's extraction against the powered netlist: match;
- Icarus on the routed netlist (kit models, USE_POWER_PINS, FUNCTIONAL, UNIT_DELAY=#1):
  every committed vector passes;
- the SDC and derates ORFS and OpenSTA read are the project's files byte for byte; no
  kit delay cell, no cell at the kit model's bad point; nothing under build/ is tracked.
Damaged cases just past each limit fail: a slack or DRV slack just below 0, one DRV
violation; a netlist copy with one instance's input and output nets swapped (LVS); the
GDS copy with a met1 sliver added (Magic and KLayout); a netlist copy with one NAND2
swapped for a NOR2 (gate-level simulation)."""
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from plankstack import block, hdbuild, kit, paths, rtlsim, sta
from plankstack import bshift_model as bm

from conftest import ROOT

EPS = 1e-6


@pytest.fixture(scope="session")
def fin(hd):
    return hdbuild.final_dir()


# ----------------------------------------------------------------------------- outputs

def test_outputs_and_results_json(hd, fin):
    for name in ("pl_bshift8.v", "pl_bshift8.nopwr.v", "pl_bshift8.gds", "pl_bshift8.odb", "pl_bshift8.def",
                 "hd_results.json"):
        assert (fin / name).is_file(), name
    res = hdbuild.results()
    assert res == json.loads(json.dumps(hd))
    for key in ("die_area_um2", "core_area_um2", "cell_area_um2", "cell_area_counts", "sta", "magic_drc_total",
                "klayout_items", "lvs_match", "gls", "flow_settings"):
        assert res.get(key) is not None, key
    assert set(res["sta"]) == {"tt", "ss", "ff"}


def test_powered_netlist_has_power_pins_on_every_instance(fin):
    text = (fin / "pl_bshift8.v").read_text()
    insts = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S)
    assert insts
    assert any("tapvpwrvgnd" in c or "fill" in c for c, _, _ in insts), "physical cells are missing"
    lef = hdbuild.platform_lefs()[1].read_text()
    supply = {}
    for cell, name, conns in insts:
        if cell not in supply:   # the cell's USE POWER / USE GROUND pins, from its LEF
            supply[cell] = {p for p, _, u in block.lef_pins(lef, cell) if u in ("POWER", "GROUND")}
            assert supply[cell], cell
        pins = set(re.findall(r"\.(\w+)\s*\(", conns))
        assert supply[cell] <= pins, (cell, name, pins)
        if not hdbuild.PHYSICAL.search(cell):
            assert {"VPWR", "VGND", "VPB", "VNB"} <= pins, (cell, name, pins)
    assert re.search(r"^\s*inout\s+VPWR\s*;", text, re.M) and re.search(r"^\s*inout\s+VGND\s*;", text, re.M)
    nopwr = (fin / "pl_bshift8.nopwr.v").read_text()
    assert "VPWR" not in nopwr and "VNB" not in nopwr


# ----------------------------------------------------------------------------- areas

def test_area_figures(hd, fin):
    d = block.read_def(fin / "pl_bshift8.def")
    x0, y0, x1, y1 = d["die_um"]
    assert hd["die_area_um2"] == pytest.approx((x1 - x0) * (y1 - y0), abs=1e-3)
    cx0, cy0, cx1, cy1 = hd["core_box_um"]
    assert x0 <= cx0 < cx1 <= x1 and y0 <= cy0 < cy1 <= y1
    assert hd["core_area_um2"] == pytest.approx((cx1 - cx0) * (cy1 - cy0), abs=1e-3)
    assert 0 < hd["cell_area_um2"] < hd["core_area_um2"] < hd["die_area_um2"]
    # the cell area is the LEF sizes of the placed cells OpenROAD counts, recomputed here
    sizes = hdbuild.lef_sizes(hdbuild.platform_lefs())
    kinds = {"logic cells and taps (no fill, no decap)": ("logic", "tap"),
             "logic cells, taps and decaps (no fill)": ("logic", "tap", "decap"),
             "logic cells only": ("logic",), "every placed cell": ("logic", "tap", "decap", "fill")}
    assert hd["cell_area_counts"] in kinds
    total = 0.0
    for c in d["components"]:
        m = hdbuild.PHYSICAL.search(c["master"])
        kind = ({"tapvpwrvgnd": "tap"}.get(m.group(1), m.group(1)) if m else "logic")
        if kind in kinds[hd["cell_area_counts"]]:
            w, h = sizes[c["master"]]
            total += w * h
    assert hd["cell_area_um2"] == pytest.approx(total, abs=0.01)


# ----------------------------------------------------------------------------- timing

def _names(fin):
    text = (fin / "pl_bshift8.nopwr.v").read_text()
    insts = {n.lstrip("\\") for n in re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+(\S+)\s*\(", text, re.M)}
    ports = set(re.findall(r"^\s*(?:input|output)\s+(?:\[\d+:\d+\]\s+)?(\w+)\s*;", text, re.M))
    return insts, ports


def _named(point, insts, ports):
    base = re.sub(r"\[\d+\]$", "", point)
    return base in ports or point.rsplit("/", 1)[0] in insts


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_setup_and_hold_met_on_the_spef(hd, fin, corner):
    c = hd["sta"][corner]
    insts, ports = _names(fin)
    if corner in block.corners()["function_corners"]:
        assert c["setup"]["slack_ns"] >= 0, c["setup"]
    assert c["hold"]["slack_ns"] >= 0, c["hold"]
    for kind in ("setup", "hold"):
        p = c[kind]
        assert _named(p["startpoint"], insts, ports), p
        assert _named(p["endpoint"], insts, ports), p
        assert p["arrival_ns"] >= p["start_arrival_ns"]
    # every driven net has its parasitics; an output pin without a net (CTS's dummy
    # clock loads) is the only driver that may have none
    text = (fin / "pl_bshift8.nopwr.v").read_text()
    for drv in c["unannotated_drivers"]:
        inst, pin = drv.rsplit("/", 1)
        m = re.search(rf"^\s*sky130_fd_sc_hd__\w+\s+{re.escape(inst)}\s*\((.*?)\);", text, re.M | re.S)
        assert m and not re.search(rf"\.{pin}\s*\(\s*\S", m.group(1)), f"{drv} drives a net without parasitics"
    assert Path(c["spef"]).is_file() and Path(c["spef"]).stat().st_size > 0


def test_setup_is_signed_off_at_tt_and_ss():
    assert {"tt", "ss"} <= set(block.corners()["function_corners"])


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_no_design_rule_violation(hd, corner):
    drv = hd["sta"][corner]["drv"]
    assert set(drv) == {"slew", "capacitance", "fanout"}
    assert hdbuild.drv_clean(drv), drv
    # the SDC's limits are the ones checked
    assert drv["slew"]["limit"] <= sta.sdc_value("set_max_transition") + EPS
    assert drv["fanout"]["limit"] == pytest.approx(sta.sdc_value("set_max_fanout"))


def test_slack_and_drv_checkers_fail_just_below_zero(hd):
    assert hdbuild.slack_met(0.0) and not hdbuild.slack_met(-0.001)
    c = json.loads(json.dumps(hd["sta"]["ss"]))
    assert hdbuild.corner_passed(c)
    for kind in ("setup", "hold"):
        bad = json.loads(json.dumps(c))
        bad[kind]["slack_ns"] = -0.001
        assert not hdbuild.corner_passed(bad), kind
    for check in ("slew", "capacitance", "fanout"):
        bad = json.loads(json.dumps(c))
        bad["drv"][check]["slack"] = -0.001
        assert not hdbuild.drv_clean(bad["drv"]) and not hdbuild.corner_passed(bad), check
        bad = json.loads(json.dumps(c))
        bad["drv"][check]["violations"] = 1
        assert not hdbuild.drv_clean(bad["drv"]), check
    res = json.loads(json.dumps(hd))
    assert hdbuild.passed(res)
    res["sta"]["ff"]["hold"]["slack_ns"] = -0.001
    assert not hdbuild.passed(res)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_rc_rule_file_per_corner(hd, corner):
    cs = block.corners()
    rc = cs["corners"][corner]["rc"]
    assert hd["sta"][corner]["rc"] == rc
    assert hd["sta"][corner]["rc_rule_file"] == cs["rc_rules"][rc]
    assert hd["sta"][corner]["liberty"] == f"sky130_fd_sc_hd__{cs['corners'][corner]['liberty']}.lib"
    # OpenRCX read that file, from the kit
    log = (hdbuild.run_folder() / "sta" / corner / "rcx.log").read_text()
    m = re.search(r"Reading extraction model file (\S+)", log)
    assert m and Path(m.group(1)) == sta.rc_rule_file(rc), log[-2000:]
    assert Path(m.group(1)).is_relative_to(kit.kit_dir())


def test_sdc_and_derates_are_the_projects_files(hd):
    want = sta.SDC.read_bytes() + sta.DERATE.read_bytes()
    out = hdbuild.run_folder()
    assert (out / "pl_bshift8.sdc").read_bytes() == want
    # ORFS's synthesis copies the SDC it read unchanged: the same bytes
    assert (out / "results" / "sky130hd" / "pl_bshift8" / "base" / "1_2_yosys.sdc").read_bytes() == want
    assert hd["sdc_sources"] == ["flow/signoff/plankstack.sdc", "flow/signoff/derate.tcl"]
    # the clock the STA saw is the SDC's
    for corner in ("tt", "ss", "ff"):
        assert hd["sta"][corner]["clocks"] == {sta.sdc_clock_name(): sta.sdc_value("create_clock")}


# ----------------------------------------------------------------------------- cells

def test_no_kit_delay_cell_and_no_bad_point_cell(hd, fin):
    masters = set(hdbuild.netlist_masters(fin / "pl_bshift8.v").values())
    assert masters
    assert not [m for m in masters if re.search(r"__(dlygate|dlymetal)", m)]
    assert hdbuild.bad_point_cells(cells=masters) == []
    assert hd["delay_cells"] == [] and hd["bad_point_cells"] == []


def test_bad_point_finder_finds_the_kit_delay_cell():
    assert "sky130_fd_sc_hd__dlygate4sd3_1" in hdbuild.bad_point_cells()
    assert hdbuild.bad_point_cells(cells={"sky130_fd_sc_hd__dlygate4sd3_1", "sky130_fd_sc_hd__inv_1"}) == \
        ["sky130_fd_sc_hd__dlygate4sd3_1"]


def test_config_dont_use_and_flow_settings_named():
    text = hdbuild.CONFIG.read_text()
    for pat in hdbuild.KIT_DELAY_CELL_PATTERNS:
        assert re.search(rf"^export DONT_USE_CELLS\s*\+=.*{re.escape(pat)}", text, re.M), pat
    exported = set(re.findall(r"^export\s+(\w+)", text, re.M)) - {"DESIGN_NAME", "PLATFORM", "VERILOG_FILES"}
    described = " ".join(s["setting"] for s in hdbuild.FLOW_SETTINGS)
    for var in exported:
        assert var in described, f"config.mk sets {var}, FLOW_SETTINGS does not say why"
    assert all(s["why"] for s in hdbuild.FLOW_SETTINGS)
    assert not re.search(r"(^|[\s=])/(opt|work|home|usr)/", text), "an absolute path in config.mk"


def test_nothing_from_build_is_tracked():
    r = subprocess.run(["git", "ls-files", "build"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout.strip() == ""
    r = subprocess.run(["git", "check-ignore", "-q", "build/hd/final/pl_bshift8.v"], cwd=ROOT)
    assert r.returncode == 0


# ----------------------------------------------------------------------------- DRC

def test_magic_and_klayout_drc_clean(hd):
    assert hd["magic_drc_total"] == 0, hd["magic_drc_boxes"][:10]
    for rule in ("poly.2", "difftap.3", "li.3", "m1.2", "m2.2", "via.2", "m1_OFFGRID"):
        assert rule in hd["klayout_categories"], rule
    assert hd["klayout_items"] == 0, hd["klayout_by_category"]


def test_drc_fails_on_a_gds_copy_with_a_met1_sliver(hd, fin, tmp_path):
    """Damage: a met1 box 0.10 x 0.10 um (below met1's minimum width, 0.14) in the top
    cell, in the margin between die and core where nothing else is."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(fin / "pl_bshift8.gds"))
    top = ly.cell(hdbuild.TOP)
    x0, y0 = hd["die_box_um"][:2]
    cx0, cy0 = hd["core_box_um"][:2]
    assert cx0 - x0 > 1.0 and cy0 - y0 > 1.0
    dbu = ly.dbu
    box = db.Box(round((x0 + 0.6) / dbu), round((y0 + 0.6) / dbu), round((x0 + 0.7) / dbu), round((y0 + 0.7) / dbu))
    region = db.Region(top.begin_shapes_rec(ly.layer(68, 20)))
    assert region.interacting(db.Region(box.enlarged(round(1.0 / dbu)))).is_empty(), "the spot is not empty"
    top.shapes(ly.layer(68, 20)).insert(box)
    damaged = tmp_path / "pl_bshift8.gds"
    opts = db.SaveLayoutOptions()
    opts.gds2_write_timestamps = False
    ly.write(str(damaged), opts)
    mag = block.magic_signoff(damaged, tmp_path / "magic", {"components": []}, top=hdbuild.TOP, no_c=True)
    assert mag["drc_total"] > 0
    kl = block.klayout_drc(damaged, tmp_path / "klayout", None, hdbuild.threads(), top=hdbuild.TOP)
    assert kl["items"] > 0 and any(k.startswith("m1.") for k in kl["by_category"]), kl["by_category"]


# ----------------------------------------------------------------------------- LVS

def test_lvs_matches(hd):
    assert hd["lvs_match"], hd["lvs_reasons"]


def _swap_in_out(text):
    """One logic instance's first input and its output nets exchanged."""
    for m in re.finditer(r"^(\s*sky130_fd_sc_hd__(?:nand2|nor2|inv)_\d+\s+\S+\s*\()(.*?)(\);)", text, re.M | re.S):
        conns = dict(re.findall(r"\.(\w+)\(([^()]*)\)", m.group(2)))
        if "A" in conns and "Y" in conns and conns["A"] != conns["Y"]:
            body = m.group(2).replace(f".A({conns['A']})", ".A(@@)").replace(f".Y({conns['Y']})", f".Y({conns['A']})") \
                .replace(".A(@@)", f".A({conns['Y']})")
            assert body != m.group(2)
            return text[:m.start(2)] + body + text[m.end(2):]
    raise AssertionError("no instance with A and Y")


def test_lvs_fails_on_a_swapped_pin_connection(hd, fin, tmp_path):
    text = (fin / "pl_bshift8.v").read_text()
    damaged = tmp_path / "pl_bshift8.v"
    damaged.write_text(_swap_in_out(text))
    assert damaged.read_text() != text
    res = block.lvs(hd["lvs_spice"], damaged, [hdbuild.kit_spice()], tmp_path / "lvs", top=hdbuild.TOP)
    assert not res["match"]
    # the undamaged copy, the same way, matches
    good = tmp_path / "good" / "pl_bshift8.v"
    good.parent.mkdir()
    shutil.copy(fin / "pl_bshift8.v", good)
    assert block.lvs(hd["lvs_spice"], good, [hdbuild.kit_spice()], tmp_path / "lvs_good", top=hdbuild.TOP)["match"]


# ----------------------------------------------------------------------------- GLS

def test_gate_level_simulation_passes_every_vector(hd):
    g = hd["gls"]
    want = {p.name: len(bm.read_vectors(p)) for p in rtlsim.committed_vectors()}
    assert set(g["files"]) == set(want)
    for name, n in want.items():
        assert g["files"][name] == {"vectors": n, "passed": n, "failed": 0}, name
    assert g["ok"]


def test_gate_level_simulation_fails_with_one_gate_swapped(fin, tmp_path):
    """Damage: the first NAND2 of the routed netlist becomes a NOR2 (same pins)."""
    text = (fin / "pl_bshift8.v").read_text()
    m = re.search(r"^(\s*sky130_fd_sc_hd__)nand2(_\d+)(\s)", text, re.M)
    assert m
    damaged = tmp_path / "pl_bshift8.v"
    damaged.write_text(text[:m.start()] + f"{m.group(1)}nor2{m.group(2)}{m.group(3)}" + text[m.end():])
    res = rtlsim.run([damaged, *rtlsim.hd_models()], rtlsim.committed_vectors(), tmp_path / "gls",
                     top=hdbuild.TOP, defines=("USE_POWER_PINS", "FUNCTIONAL", "UNIT_DELAY=#1"))
    assert not res.ok and res.failed > 0


# ----------------------------------------------------------------------------- kit

def test_unknown_kit_stops_every_entry_point(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    for call in (lambda: hdbuild.build(), lambda: hdbuild.results(), lambda: hdbuild.main([])):
        with pytest.raises(SystemExit, match="nokit"):
            call()
