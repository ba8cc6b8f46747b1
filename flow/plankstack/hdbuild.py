"""The hd build: rtl/pl_bshift8.v synthesised, placed and routed on the kit's
sky130_fd_sc_hd by OpenROAD-flow-scripts (Yosys and OpenROAD, platform sky130hd, as
installed under $FLOW_HOME), then signed off by the project's own code: the baseline
the tiled macro is measured against.

Steps of build() (everything under build/hd, the run folder):
  sdc       build/hd/pl_bshift8.sdc: flow/signoff/plankstack.sdc followed by
            flow/signoff/derate.tcl, byte for byte (ORFS reads one SDC file)
  orfs      make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/hd/config.mk WORK_HOME=build/hd
            (fresh: the ORFS folders of an earlier run are removed first); the
            settings changed from ORFS's defaults are FLOW_SETTINGS, each with why
  final     build/hd/final/: pl_bshift8.odb, .def, .sdc (ORFS's 6_final), the routed
            netlist with power pins on every instance, physical cells included
            (pl_bshift8.v, OpenROAD write_verilog -include_pwr_gnd) and without
            (pl_bshift8.nopwr.v), both by flow/hd/netlists.tcl; pl_bshift8.gds:
            the DEF with every cell from the kit's hd GDS (plankstack.block.merge_gds)
  sta       per corner of flow/signoff/corners.yaml (tt, ss, ff): OpenRCX with the
            kit's rule file of the corner's RC set (nom, max, min), then OpenSTA
            (plankstack.sta.run_corner, flow/block/sta.tcl) with the kit's Liberty, the
            project SDC and derates as they are, the SPEF: worst setup and hold path
            (start, end, arrival, slack) and the design-rule checks (max transition,
            capacitance, fanout: violations and worst slack)
  drc, lvs  Magic drc(full) and the kit's KLayout deck on the final GDS; Magic's
            extraction against the powered netlist with the kit's hd SPICE, netgen
            with the kit's sky130A_setup.tcl (plankstack.block)
  gls       Icarus on the routed netlist (-DUSE_POWER_PINS -DFUNCTIONAL
            -DUNIT_DELAY=#1, the kit's primitives.v and sky130_fd_sc_hd.v) on every
            committed vector file (plankstack.rtlsim)
Results: build/hd/final/hd_results.json (results()), build/hd/reports/hd_summary.txt.

    PYTHONPATH=flow python3 -m plankstack.hdbuild [--out DIR] [--park HEX]
    (make hd; exits 1 unless every check passes)
"""
import argparse
import json
import os
import re
import shutil
import sys
import time
from pathlib import Path

from . import block, kit, paths, sta, tools

TOP = "pl_bshift8"
HD_DIR = paths.ROOT / "flow" / "hd"
CONFIG = HD_DIR / "config.mk"
NETLISTS_TCL = HD_DIR / "netlists.tcl"
RTL = paths.ROOT / "rtl" / f"{TOP}.v"
PLATFORM = "sky130hd"
# ORFS's own folders under the run folder (removed before a build: no stale stage).
ORFS_DIRS = ("logs", "objects", "reports", "results")
# Threads of OpenROAD (ORFS's NUM_CORES, OpenRCX, the KLayout deck): PLANKSTACK_JOBS
# (make's JOBS), else 2.
DEFAULT_THREADS = 2
# Kit cells kept out of the build (config.mk DONT_USE_CELLS): the delay cells. Of the
# hd library only dlygate4sd3_1 holds the kit model's bad point (bad_point_cells()),
# the others are delay cells of the same kind that hold repair would reach for.
KIT_DELAY_CELL_PATTERNS = ("sky130_fd_sc_hd__dlygate*", "sky130_fd_sc_hd__dlymetal*")
# Cells that are not logic (OpenROAD's report_design_area counts them or not, see
# cell_areas()): taps, fill, decaps.
PHYSICAL = re.compile(r"__(tapvpwrvgnd|fill|decap)_")

# What flow/hd/config.mk (and the command line of orfs_cmd()) changes from ORFS's
# sky130hd defaults, and why. test_hd_build checks this list against config.mk.
FLOW_SETTINGS = [
    {"setting": "CORNERS = tt ss ff, TT_LIB_FILES, SS_LIB_FILES, FF_LIB_FILES = the kit's Liberty of each corner",
     "default": "one corner, the platform's edited copy of the tt Liberty",
     "why": "repair_design and repair_timing fix setup, hold and the design rules over the sign-off "
            "corners of flow/signoff/corners.yaml, so ss (the slow corner of the 5 ns clock) and ff (hold) "
            "are met by construction; the sign-off STA reads the same kit files"},
    {"setting": "LIB_FILES = the kit's tt Liberty (command line)",
     "default": "the platform's copy of the tt Liberty",
     "why": "synthesis (ABC) maps onto the kit's own library, the one the sign-off reads"},
    {"setting": "CORE_UTILIZATION = 40", "default": "none (required by ORFS)",
     "why": "a small design; leaves the router room (the ORFS sky130hd examples' figure)"},
    {"setting": "ABC_AREA = 1", "default": "0 (ABC's speed script)",
     "why": "the request compares area; the 5 ns clock is met at tt and ss with the area script"},
    {"setting": "DONT_USE_CELLS += " + " ".join(KIT_DELAY_CELL_PATTERNS), "default": "the platform's list",
     "why": "dlygate4sd3_1 holds sky130_fd_pr__pfet_01v8_hvt W = 0.42 um L = 0.5 um, the kit model's "
            "bad point (it leaks microamps at ss, 100 C); hold repair would reach for the delay cells"},
    {"setting": "PDN_TCL = flow/hd/pdn.tcl, PWR_NETS_VOLTAGES = VPWR 1.8, GND_NETS_VOLTAGES = VGND 0.0",
     "default": "the platform's pdn.tcl with nets VDD, VSS",
     "why": "the supply nets carry the macro's power pin names (VPWR, VGND) as the spec, the gate-level "
            "bench and LVS expect; the grid is the platform's, unchanged"},
    {"setting": "SDC_FILE = build/hd/pl_bshift8.sdc", "default": "none (required by ORFS)",
     "why": "the project's plankstack.sdc and derate.tcl concatenated byte for byte: one source"},
    {"setting": "DONT_BUFFER_PORTS = 1", "default": "0 (a buffer behind every input, before every output)",
     "why": "the outputs' 10 fF load needs no buffer, and each cost 0.2 ns at ss on the path to P; "
            "setup at ss is met with it, CTS_BUF_LIST and SETUP_SLACK_MARGIN (the report's worst paths give "
            "the slack of this build; the run with ORFS's defaults that missed it is not recorded)"},
    {"setting": "CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_16, CTS_CLUSTER_SIZE = 20",
     "default": "every clock buffer of the platform, clusters chosen by CTS",
     "why": "one buffer level for the 12 registers: ORFS's default tree had two levels of clkbuf_4, 0.5 ns "
            "of clock insertion at ss, all of it lost on the register-to-output paths"},
    {"setting": "SETUP_SLACK_MARGIN = 0.3", "default": "0",
     "why": "repair_timing aims 0.3 ns past zero (a stricter target, no check relaxed) so the "
            "placement-stage repair leaves room for the routed parasitics at ss"},
    {"setting": "OR_SEED = 1, SYNTH_REPEATABLE_BUILD = 1, NUM_CORES = PLANKSTACK_JOBS (2)",
     "default": "no seed, 1, every core",
     "why": "a repeatable build on a bounded number of cores"},
]


def threads():
    value = os.environ.get("PLANKSTACK_JOBS", "").strip()
    return tools.jobs() if value else DEFAULT_THREADS


def run_folder(out=None):
    """The hd build's run folder (absolute): out, default build/hd."""
    return Path(out).resolve() if out else paths.run_dir("hd").resolve()


def final_dir(out=None):
    return run_folder(out) / "final"


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file() or not (home / "platforms" / PLATFORM).is_dir():
        raise SystemExit(f"hdbuild: no OpenROAD-flow-scripts with the {PLATFORM} platform at {home} (FLOW_HOME)")
    return home


def corner_names():
    """The corners the hd build is signed off at: every Liberty corner of corners.yaml."""
    return list(block.corners()["liberty_corners"])


def kit_liberty(corner):
    c = block.corners()["corners"][corner]
    f = kit.hd_liberty(c["liberty"])
    if not f.is_file():
        raise SystemExit(f"hdbuild: the kit's Liberty {f} is missing")
    return f


def kit_gds():
    return kit.hd_dir() / "gds" / "sky130_fd_sc_hd.gds"


def kit_spice():
    return kit.hd_spice()


def platform_lefs():
    """The technology LEF and the cell LEF ORFS placed with (the platform's)."""
    lef = flow_home() / "platforms" / PLATFORM / "lef"
    return [lef / "sky130_fd_sc_hd.tlef", lef / "sky130_fd_sc_hd_merged.lef"]


def sdc_text():
    """The SDC ORFS reads: the project's SDC followed by its derates, byte for byte."""
    return sta.SDC.read_bytes() + sta.DERATE.read_bytes()


def default_park():
    from . import bshift_model
    return bshift_model.rtl_park(RTL)


def orfs_cmd(out, park=None):
    """The ORFS make command of the build (run in the run folder)."""
    home = flow_home()
    root, _ = kit.check()
    cmd = ["make", "-f", home / "Makefile", f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={home}",
           f"WORK_HOME={out}", f"PDK_ROOT={root}", f"NUM_CORES={threads()}",
           f"LIB_FILES={kit_liberty(block.corners()['headline_corner'])}"]
    if park is not None:
        cmd.append(f"VERILOG_TOP_PARAMS=PARK {int(park)}")
    return cmd


# ----------------------------------------------------------------------------- results

def lef_sizes(lefs):
    """{macro: (width, height)} of LEF files (um)."""
    out = {}
    for lef in lefs:
        text = Path(lef).read_text()
        for m in re.finditer(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S):
            s = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(2), re.M)
            if s:
                out[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    return out


def cell_areas(def_path, lefs):
    """Area of the placed cells from the DEF and the LEF sizes (um2): 'all', 'logic'
    (no tap, fill or decap), and per kind."""
    sizes = lef_sizes(lefs)
    d = block.read_def(def_path)
    by = {"logic": 0.0, "tap": 0.0, "fill": 0.0, "decap": 0.0}
    counts = {k: 0 for k in by}
    for c in d["components"]:
        w, h = sizes[c["master"]]
        m = PHYSICAL.search(c["master"])
        kind = {"tapvpwrvgnd": "tap"}.get(m.group(1), m.group(1)) if m else "logic"
        by[kind] += w * h
        counts[kind] += 1
    by["all"] = sum(by.values())
    return {k: round(v, 4) for k, v in by.items()}, counts


def netlist_masters(netlist):
    """{instance: master} of a structural Verilog netlist (kit cells only)."""
    return dict((m.group(2), m.group(1)) for m in
                re.finditer(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\(", Path(netlist).read_text(), re.M))


def bad_point_cells(spice=None, cells=None):
    """The hd cells (of `cells`, default all) whose SPICE holds a device at the kit
    model's bad point (sleepleak.BAD_POINT, found by sleepleak.bad_point_devices)."""
    from . import sleepleak
    subckts = sleepleak.read_spice(spice or kit_spice(), set(cells) if cells is not None else None)
    return sorted({c for c, _ in sleepleak.bad_point_devices(subckts)})


def drv_clean(drv):
    """No max transition, capacitance or fanout violation: no violation counted and
    every worst slack >= 0."""
    return all(d["violations"] == 0 and d["slack"] >= 0 for d in drv.values())


def slack_met(slack_ns):
    return slack_ns >= 0


def corner_passed(c, setup=True):
    """A corner meets timing: hold slack >= 0, setup slack >= 0 where setup is signed
    off there, and no design-rule violation."""
    return ((not setup or slack_met(c["setup"]["slack_ns"])) and slack_met(c["hold"]["slack_ns"])
            and drv_clean(c["drv"]))


def passed(res):
    fc = block.corners()["function_corners"]
    return (all(corner_passed(c, setup=name in fc) for name, c in res["sta"].items())
            and res["magic_drc_total"] == 0 and res["klayout_items"] == 0 and res["lvs_match"]
            and res["gls"]["ok"] and not res["delay_cells"] and not res["bad_point_cells"])


# ----------------------------------------------------------------------------- steps

def run_orfs(out, park=None):
    for d in ORFS_DIRS:
        shutil.rmtree(out / d, ignore_errors=True)
    sdc = out / f"{TOP}.sdc"
    sdc.write_bytes(sdc_text())
    # ORFS's own make, not a job of the make that runs this (make -j's jobserver and
    # flags would reach it through the environment, and its stages would run at once)
    res = tools.run(orfs_cmd(out, park), out, out / "orfs.log", {"TMPDIR": os.environ.get("TMPDIR", "/tmp"),
                                                                 "MAKEFLAGS": None, "MFLAGS": None, "MAKELEVEL": None})
    results = out / "results" / PLATFORM / TOP / "base"
    if res.returncode != 0 or not (results / "6_final.odb").is_file():
        tail = "\n".join((res.stdout + res.stderr).splitlines()[-15:])
        raise SystemExit(f"hdbuild: ORFS failed (rc {res.returncode}), see {out / 'orfs.log'}:\n{tail}")
    return results


def write_final(out, results):
    """build/hd/final/: ODB, DEF, SDC and GDS of ORFS's last stage, and the two netlists."""
    fin = out / "final"
    shutil.rmtree(fin, ignore_errors=True)
    fin.mkdir(parents=True)
    for ext in ("odb", "def", "sdc"):
        shutil.copyfile(results / f"6_final.{ext}", fin / f"{TOP}.{ext}")
    env = {"HD_ODB": str(fin / f"{TOP}.odb"), "HD_PWR_V": str(fin / f"{TOP}.v"),
           "HD_NOPWR_V": str(fin / f"{TOP}.nopwr.v")}
    log = block.run(["openroad", "-exit", "-no_init", "-threads", threads(), NETLISTS_TCL], fin,
                    fin / "netlists.log", env, "openroad write_verilog")
    m = re.search(r"Design area\s+([\d.]+)\s+um\^2\s+([\d.]+)%\s+utilization", log)
    exact = re.search(r"^HD_DESIGN_AREA_UM2:\s*([\d.]+)", log, re.M)
    boxes = {m2.group(1): [float(v) for v in m2.groups()[1:]]
             for m2 in re.finditer(r"^HD_BOX:\s*(die|core)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", log, re.M)}
    if not m or not exact or set(boxes) != {"die", "core"}:
        raise SystemExit(f"hdbuild: no design area or boxes in {fin / 'netlists.log'}")
    if abs(float(exact.group(1)) - float(m.group(1))) > 0.5 + 1e-9:
        raise SystemExit(f"hdbuild: design area {exact.group(1)} um2 is not OpenROAD's report {m.group(1)} um2")
    return {"design_area_um2": float(exact.group(1)), "utilization_pct": float(m.group(2)), "boxes": boxes}


def area(box):
    return round((box[2] - box[0]) * (box[3] - box[1]), 4)


def gls(netlist, folder, park=None):
    """Icarus on the routed netlist on every committed vector file (at another PARK:
    the vectors generated at it into the run folder)."""
    from . import bshift_model, rtlsim
    if park is None or park == default_park():
        vectors = rtlsim.committed_vectors()
    else:
        vdir = Path(folder) / "vectors"
        vdir.mkdir(parents=True, exist_ok=True)
        bshift_model.write(vdir, park=park)
        vectors = [vdir / n for n in bshift_model.FILES]
    return rtlsim.run([netlist, *rtlsim.hd_models()], vectors, Path(folder).resolve(),
                      top=TOP, defines=("USE_POWER_PINS", "FUNCTIONAL", "UNIT_DELAY=#1"))


def gls_summary(res):
    return {"ok": res.ok, "passed": res.passed, "failed": res.failed,
            "files": {f.file: {"vectors": f.vectors, "passed": f.passed, "failed": f.failed} for f in res.files},
            "failures": [str(x) for x in res.failures[:20]]}


def sta_corner(corner, fin, out):
    """OpenRCX + OpenSTA at one corner; a summary of what hd_results.json keeps."""
    cs = block.corners()
    rc = cs["corners"][corner]["rc"]
    run_out = out / "sta" / corner
    sp = sta.spef(fin / f"{TOP}.odb", corner, rc, run_out, top=TOP)
    r = sta.run_corner(corner, [kit_liberty(corner)], sp, fin / f"{TOP}.nopwr.v",
                       out / "reports" / f"sta_{corner}.txt", run_out, top=TOP, sdc=sta.SDC,
                       derate=sta.DERATE, from_ports=False)

    def path(kind):
        p = r["paths"][kind]
        return {k: p[k] for k in ("startpoint", "endpoint", "start_arrival_ns", "arrival_ns", "slack_ns",
                                  "path_delay_ns")}
    return {"rc": rc, "rc_rule_file": sta.rc_rule_file(rc).name, "liberty": kit_liberty(corner).name,
            "spef": str(sp), "setup": path("max"), "hold": path("min"), "drv": r["drv"],
            "unannotated_drivers": r["unannotated_drivers"], "clocks": r["clocks"],
            "report": r["report"]}


def inputs_fingerprint(park=None):
    """What a build is made from: the RTL, its vectors and bench, the design config and
    Tcl, the sign-off SDC, derates and conventions, the project code that builds and
    signs it off, and the kit files it reads (by path and size: the kit is installed,
    not edited), at PARK park."""
    import hashlib
    from . import bshift_model, rtlsim
    h = hashlib.sha256()
    files = [RTL, *sorted(HD_DIR.iterdir()), *sorted(paths.SIGNOFF.iterdir()), *sorted((paths.ROOT / "flow" / "block").iterdir()),
             *rtlsim.committed_vectors(), *(Path(m.__file__) for m in (block, kit, paths, sta, tools, rtlsim, bshift_model)),
             Path(__file__)]
    tb = paths.ROOT / "tests" / "cases" / "bshift8"
    files += sorted(p for p in tb.iterdir() if p.suffix == ".v")
    for f in files:
        h.update(str(Path(f).relative_to(paths.ROOT)).encode() + b"\0" + Path(f).read_bytes())
    for f in [*(kit_liberty(c) for c in corner_names()), kit_gds(), kit_spice(), *platform_lefs()]:
        h.update(f"{f}:{Path(f).stat().st_size}".encode())
    h.update(repr(park if park is not None else default_park()).encode())
    h.update(str(flow_home()).encode())
    return h.hexdigest()


def build(out=None, park=None, force=False):
    """The whole hd build (see the module doc) into out (default build/hd), at PARK park
    (default the RTL's). Returns results(). A build whose results were made from the same
    inputs (inputs_fingerprint) is kept, unless force."""
    kit.check()
    out = run_folder(out)
    fp = inputs_fingerprint(park)
    kept = final_dir(out) / "hd_results.json"
    if not force and kept.is_file():
        try:
            res = json.loads(kept.read_text())
        except ValueError:
            res = {}
        if res.get("inputs") == fp:
            return res
    flow_home()
    t0 = time.monotonic()
    cs = corner_names()
    progress = tools.Progress("hd", 5 + len(cs))
    with progress.step(f"ORFS {PLATFORM}: synthesis, place and route of {TOP}"):
        results_dir = run_orfs(out, park)
    return signoff_run(out, results_dir, park, progress, t0, inputs=fp)


def signoff_run(out, results_dir, park=None, progress=None, t0=None, inputs=None):
    """Everything of build() after ORFS, on ORFS's results folder; inputs: the build's
    inputs_fingerprint, kept in the results."""
    t0 = time.monotonic() if t0 is None else t0
    cs = corner_names()
    progress = progress or tools.Progress("hd", 4 + len(cs))
    with progress.step("final netlists, areas and merged GDS"):
        fin_info = write_final(out, results_dir)
        fin = out / "final"
        lefs = platform_lefs()
        pnr = {"def": fin / f"{TOP}.def", "lefs": lefs}
        pnr.update(block.read_def(pnr["def"]))
        merged = block.merge_gds(pnr, None, fin / f"{TOP}.gds", top=TOP, gds_files=[kit_gds()])
    signoff = out / "signoff"
    shutil.rmtree(signoff, ignore_errors=True)
    sta_res = {}
    for corner in cs:
        with progress.step(f"{corner}: OpenRCX and OpenSTA"):
            sta_res[corner] = sta_corner(corner, fin, out)
    with progress.step("magic drc(full) and extraction"):
        mag = block.magic_signoff(merged["gds"], signoff / "magic", pnr, top=TOP, no_c=True)
    with progress.step("klayout deck (feol beol offgrid)"):
        kl = block.klayout_drc(merged["gds"], signoff / "klayout", pnr, threads(), top=TOP)
    with progress.step("netgen LVS and Icarus gate-level simulation"):
        lv = block.lvs(mag["lvs_spice"], fin / f"{TOP}.v", [kit_spice()], signoff / "lvs", top=TOP)
        g = gls(fin / f"{TOP}.v", out / "gls", park)
    areas, counts = cell_areas(pnr["def"], lefs)
    masters = netlist_masters(fin / f"{TOP}.v")
    used = sorted(set(masters.values()))
    delay = [c for c in used if re.match(r"sky130_fd_sc_hd__(dlygate|dlymetal)", c)]
    res = {
        "top": TOP,
        "park": park if park is not None else default_park(),
        "platform": PLATFORM,
        "die_area_um2": area(fin_info["boxes"]["die"]),
        "core_area_um2": area(fin_info["boxes"]["core"]),
        "die_box_um": fin_info["boxes"]["die"],
        "core_box_um": fin_info["boxes"]["core"],
        "cell_area_um2": fin_info["design_area_um2"],
        "cell_area_counts": None,
        "utilization_pct": fin_info["utilization_pct"],
        "cell_areas_from_lef_um2": areas,
        "cell_counts": counts,
        "sta": sta_res,
        "magic_drc_total": mag["drc_total"],
        "magic_drc_boxes": mag["drc_boxes"][:50],
        "klayout_items": kl["items"],
        "klayout_by_category": kl["by_category"],
        "klayout_categories": kl["categories"],
        "lvs_match": lv["match"],
        "lvs_reasons": lv["reasons"],
        "lvs_report": str(lv["report"]),
        "lvs_spice": str(mag["lvs_spice"]),
        "gls": gls_summary(g),
        "cells_used": used,
        "delay_cells": delay,
        "bad_point_cells": bad_point_cells(cells=set(used)),
        "sdc": str(out / f"{TOP}.sdc"),
        "sdc_sources": [str(sta.SDC.relative_to(paths.ROOT)), str(sta.DERATE.relative_to(paths.ROOT))],
        "flow_settings": FLOW_SETTINGS,
        "threads": threads(),
        "orfs_command": " ".join(str(c) for c in orfs_cmd(out, park)),
        "files": {"netlist": str(fin / f"{TOP}.v"), "netlist_nopwr": str(fin / f"{TOP}.nopwr.v"),
                  "gds": str(fin / f"{TOP}.gds"), "odb": str(fin / f"{TOP}.odb"), "def": str(fin / f"{TOP}.def"),
                  "orfs_gds": str(results_dir / "6_final.gds")},
    }
    # Which placed cells OpenROAD's design area counts: the LEF sum that equals it.
    for what, keys in (("logic cells and taps (no fill, no decap)", ("logic", "tap")),
                       ("logic cells, taps and decaps (no fill)", ("logic", "tap", "decap")),
                       ("logic cells only", ("logic",)), ("every placed cell", ("all",))):
        if abs(sum(areas[k] for k in keys) - res["cell_area_um2"]) < 0.01:
            res["cell_area_counts"] = what
            break
    res["build_seconds"] = round(time.monotonic() - t0, 1)
    res["passed"] = passed(res)
    res["inputs"] = inputs
    tools.write_atomic(fin / "hd_results.json", json.dumps(res, indent=1, sort_keys=True) + "\n")
    write_summary(res, out / "reports" / "hd_summary.txt")
    return res


def results(out=None, park=None):
    """The results of the last build in out (default build/hd): hd_results.json, refused
    (tools.StaleView) unless made from today's inputs (inputs_fingerprint) at park."""
    kit.check()
    f = final_dir(out) / "hd_results.json"
    if not f.is_file():
        raise tools.StaleView(f"hdbuild: no {f}: run `make hd` (plankstack.hdbuild) first")
    res = json.loads(f.read_text())
    if res.get("inputs") != inputs_fingerprint(park):
        raise tools.StaleView(f"hdbuild: {f} is not made from today's inputs: run `make hd`")
    return res


def write_summary(res, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"{res['top']} on sky130_fd_sc_hd (ORFS {res['platform']}), PARK {res['park']:02x}",
             f"die {res['die_area_um2']} um2, core {res['core_area_um2']} um2, "
             f"cells {res['cell_area_um2']} um2 ({res['cell_area_counts']})"]
    for corner, c in res["sta"].items():
        s, h = c["setup"], c["hold"]
        drv = ", ".join(f"{k} {d['violations']} (slack {d['slack']:.4g})" for k, d in c["drv"].items())
        lines.append(f"{corner} ({c['liberty']}, RC {c['rc_rule_file']}): setup {s['slack_ns']:+.3f} ns "
                     f"{s['startpoint']} -> {s['endpoint']} (arrival {s['arrival_ns']:.3f} ns); "
                     f"hold {h['slack_ns']:+.3f} ns {h['startpoint']} -> {h['endpoint']}; DRV {drv}")
    lines.append(f"Magic drc(full): {res['magic_drc_total']}; KLayout deck: {res['klayout_items']}; "
                 f"LVS: {'match' if res['lvs_match'] else 'MISMATCH ' + '; '.join(res['lvs_reasons'][:3])}")
    g = res["gls"]
    lines.append(f"gate-level simulation: {g['passed']} passed, {g['failed']} failed ({', '.join(g['files'])})")
    lines.append(f"delay cells: {res['delay_cells'] or 'none'}; cells at the kit's bad point: "
                 f"{res['bad_point_cells'] or 'none'}")
    lines.append(f"build {res['build_seconds']} s on {res['threads']} threads; all passed: {res['passed']}")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", help="run folder (default build/hd)")
    ap.add_argument("--park", help="PARK in hex (default the RTL's)")
    ap.add_argument("--force", action="store_true", help="build even if the inputs are unchanged")
    a = ap.parse_args(argv)
    kit.check()
    res = build(a.out, int(a.park, 16) if a.park else None, force=a.force)
    print((run_folder(a.out) / "reports" / "hd_summary.txt").read_text(), end="")
    return 0 if res["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
