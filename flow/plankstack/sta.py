"""OpenSTA of the routed block at the function corners of flow/signoff/corners.yaml.

For each corner (tt, ss): OpenRCX extracts the routed block (plankstack.block's P&R)
with the kit's rule file named by the corner's RC set (rc_rules: tt -> nom,
ss -> max) into a SPEF; OpenSTA reads every Liberty file of the corner, the block
netlist, flow/signoff/plankstack.sdc and derate.tcl as they are, and the SPEF, and
reports the worst max and min paths, and the worst max path from each input port
(path kinds max, min, from:<port>): the block's multi-input cells have side inputs
that are ports of their own, and the worst path may start at any of them.

Each of these paths' delay at each corner is held to an independent figure computed
here in Python, not by OpenSTA (independent_path_delay), whatever port it starts at:
the sum of the Liberty arcs along the path OpenSTA reports (sta.tcl prints each
point: pin, edge, instance, lib cell and pin, net; the load pins of every net a cell
on the path drives; and the logic value OpenSTA holds on each input pin of those
cells), each arc chosen by its related pin and, where several arcs share a pin pair,
by the `when` that can hold there (the slowest on a max path, the fastest on a min
path), looked up at its input slew (propagated through the tables from the SDC's
set_input_transition) and at its net's load (the SPEF's *D_NET total plus the Liberty
capacitance of every load pin, or the SDC's set_load for an output port), times
derate.tcl's late derate (early on the min path); within PATH_DELAY_TOLERANCE (5 %,
see there why). main() exits 1 when a path misses it.

The block's CLK port carries the SDC's clock, propagated (the SDC's
set_propagated_clock: the pulse generators are the clock network); run_corner() checks
that the clock exists with the SDC's period, so a changed SDC cannot pass silently.
The worst setup and hold checks at the latches' data pins (path kinds setup, hold)
are reported with their check: the required time, the latch's setup or hold value
and the clock's arrival at the latch's enable (STA_CHECK lines of sta.tcl). Each is
held to an independent composition (independent_check): the pulse generator's
CLK -> P arc to the enable's closing edge at the SPEF load of the enable net, and the
latch's constraint table at the enable's and the data's transitions.

Outputs: build/block/reports/sta_<corner>.txt (full path reports),
build/block/sta/<corner>/ (SPEF, logs), build/block/sta_results.json,
build/block/reports/sta_summary.txt. The block is the one plankstack.block routed
(never routed again here), and the results are kept while the bytes of their inputs
stay the same (plankstack.runcache): `make sta` computes, the tests read.

    PYTHONPATH=flow python3 -m plankstack.sta
"""
import itertools
import json
import re
import sys
from pathlib import Path

from . import block, kit, paths, runcache, tools

SDC = paths.SIGNOFF / "plankstack.sdc"
DERATE = paths.SIGNOFF / "derate.tcl"
# Nets the SPEF does not carry on purpose: the rails are special nets (pdngen).
RAIL_NETS = ("VPWR", "VGND")
# Each reported path's delay from OpenSTA against the independent figure of
# independent_path_delay() (the Liberty arcs along the path at the SPEF's loads, times
# the derate): |STA - independent| <= PATH_DELAY_TOLERANCE x independent.
# The two differ only by what the independent figure leaves out on purpose: the wire
# delay of each net (0.2-0.4 ps a net here, STA adds it), the slew degradation along
# the wires, and OpenSTA's effective capacitance (a resistive net shields part of its
# capacitance from the driver, so the cell sees less than the total: STA is faster).
# Measured on the routed block (inverters and pl_nand4_4, side inputs as ports): STA
# is 0.20 % (tt, RC nom) and 0.35 % (ss, RC max) below the independent figure on the
# worst path, within 0.35 % on every path from each input port and on the min path
# (build/block/reports/sta_summary.txt). 5 % is 14 times
# that, room for the longer nets of a larger block, and the spec's own tolerance for
# an independent re-simulation of a Liberty arc (arc_resimulation). A figure off by a
# factor of 2 is 20 (x2) and 10 (x0.5) times the tolerance away; with the SPEF's
# capacitances tripled the independent figure puts STA 8.5 % (tt) and 9.8 % (ss)
# below it, also outside.
PATH_DELAY_TOLERANCE = 0.05


# A check's clock arrival and setup/hold value against the independent figures: the
# path tolerance, or 2 ps where the value is near zero (the spec's arc_resimulation floor).
CHECK_FLOOR_NS = 0.002


def path_delay_agrees(sta_ns, independent_ns, tolerance=PATH_DELAY_TOLERANCE):
    """|sta_ns - independent_ns| <= tolerance x independent_ns (both positive)."""
    if independent_ns <= 0 or sta_ns <= 0:
        return False
    return abs(sta_ns - independent_ns) <= tolerance * independent_ns


def rc_rule_file(rc):
    name = block.corners()["rc_rules"][rc]
    f = kit.kit_dir() / "libs.tech" / "openlane" / name
    if not f.is_file():
        raise SystemExit(f"sta: RC rule file {f} is missing")
    return f


def sdc_value(command, sdc=None):
    """A number the SDC (default SDC) sets, e.g. sdc_value('set_load') -> 0.01 (read,
    never retyped)."""
    sdc = Path(sdc) if sdc else SDC
    text = sdc.read_text()
    if command == "create_clock":
        m = re.search(r"^create_clock\b.*?-period\s+([\d.eE+-]+)", text, re.M)
    else:
        m = re.search(rf"^{command}\s+([\d.eE+-]+)", text, re.M)
    if not m:
        raise SystemExit(f"sta: {sdc.name} has no {command}")
    return float(m.group(1))


def sdc_clock_name(sdc=None):
    m = re.search(r"^create_clock\b.*?-name\s+(\S+)", (Path(sdc) if sdc else SDC).read_text(), re.M)
    return m.group(1)


def sdc_clock_port():
    """The port the SDC's create_clock names (get_ports [-quiet] PORT)."""
    m = re.search(r"^create_clock\b.*\[get_ports(?:\s+-quiet)?\s+(\S+)\]", SDC.read_text(), re.M)
    return m.group(1)


def late_derate():
    m = re.search(r"set_timing_derate\s+-late\s+([\d.]+)", DERATE.read_text())
    return float(m.group(1))


def early_derate():
    m = re.search(r"set_timing_derate\s+-early\s+([\d.]+)", DERATE.read_text())
    return float(m.group(1))


def is_min(kind):
    """Whether a path kind (max, min, from:<port>, setup, hold) is timed early (min)."""
    return kind in ("min", "hold")


def spef(odb, corner, rc, out, top=None):
    """OpenRCX at one RC corner -> out/<top>.<corner>.spef (top: default the block's)."""
    out.mkdir(parents=True, exist_ok=True)
    spef_path = out / f"{top or block.TOP}.{corner}.spef"
    spef_path.unlink(missing_ok=True)
    env = {"RCX_ODB": str(odb), "RCX_CORNER": corner, "RCX_RULES": str(rc_rule_file(rc)),
           "RCX_SPEF": str(spef_path)}
    block.run(["openroad", "-exit", "-no_init", "-threads", block.THREADS, block.BLOCK_DIR / "rcx.tcl"],
              out, out / "rcx.log", env, f"openroad RC extraction ({corner})")
    if not spef_path.is_file():
        raise SystemExit(f"sta: no SPEF written for {corner}")
    return spef_path


def run_corner(corner, libs, spef_path, netlist, report, out, top=None, sdc=None, derate=None,
               from_ports=True):
    """OpenSTA at one corner. Returns the parsed summary. top, sdc, derate: default the
    block's top, SDC and DERATE; from_ports: also the worst path from each input port
    (the block's), which the worst path must be among. 'drv': the design-rule checks
    (slew, capacitance, fanout), each {'violations', 'slack', 'limit'}."""
    if not libs:
        raise SystemExit(f"sta: no Liberty file for corner {corner}")
    sdc = Path(sdc) if sdc else SDC
    env = {"STA_LIBS": " ".join(str(p) for p in libs), "STA_NETLIST": str(netlist),
           "STA_TOP": top or block.TOP, "STA_SDC": str(sdc), "STA_DERATE": str(derate or DERATE),
           "STA_SPEF": str(spef_path), "STA_REPORT": str(report), "STA_FROM_PORTS": "1" if from_ports else "0"}
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    log = block.run(["sta", "-no_init", "-exit", block.BLOCK_DIR / "sta.tcl"], out, out / "sta.log",
                    env, f"sta ({corner})")
    errors = [ln for ln in log.splitlines() if re.match(r"\s*Error", ln)]
    if errors:
        raise SystemExit(f"sta: {corner}: {errors[0]} (see {out / 'sta.log'})")
    paths_ = {}
    for m in re.finditer(r"^STA_PATH:\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\d+)", log, re.M):
        kind, start, t0, end, t1, slack, npts = m.groups()
        paths_[kind] = {"startpoint": start, "endpoint": end, "start_arrival_ns": float(t0),
                        "arrival_ns": float(t1), "path_delay_ns": round(float(t1) - float(t0), 6),
                        "slack_ns": float(slack), "points": int(npts)}
    for kind, p in paths_.items():
        p["path_points"], p["net_loads"] = path_points(log, kind)
        p["pin_values"] = pin_values(log, kind)
        if len(p["path_points"]) != p["points"]:
            raise SystemExit(f"sta: {corner}: {p['points']} points on the {kind} path, "
                             f"{len(p['path_points'])} reported (see {out / 'sta.log'})")
    for m in re.finditer(r"^STA_CHECK:\s*(setup|hold)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\d)\s+(\S+(?: \S+)?)\s+(\S+)\s+(rise|fall)\s*$",
                         log, re.M):
        kind, pin, req, margin, clk_delay, latch, role, clk_pin, clk_edge = m.groups()
        if kind not in paths_:
            raise SystemExit(f"sta: {corner}: a {kind} check without its path (see {out / 'sta.log'})")
        paths_[kind]["check"] = {"pin": pin, "required_ns": float(req), "margin_ns": float(margin),
                                 "clock_delay_ns": float(clk_delay), "latch_check": latch == "1", "role": role,
                                 "clock_pin": clk_pin, "clock_edge": clk_edge}
    clocks = {m.group(1): float(m.group(2)) for m in re.finditer(r"^STA_CLOCK:\s*(\S+)\s+(\S+)", log, re.M)}
    if not {"max", "min"} <= set(paths_):
        raise SystemExit(f"sta: {corner}: no worst paths reported (see {out / 'sta.log'})")
    starts = {k.split(":", 1)[1] for k in paths_ if k.startswith("from:")}
    if from_ports and paths_["max"]["startpoint"] not in starts:
        raise SystemExit(f"sta: {corner}: no path reported from each input port (see {out / 'sta.log'})")
    want = sdc_clock_name(sdc)
    if clocks.get(want) is None or abs(clocks[want] - sdc_value("create_clock", sdc)) > 1e-9:
        raise SystemExit(f"sta: {corner}: clock {want} with the SDC's period is missing: {clocks}")
    unannotated = []
    m = re.search(r"Found \d+ unannotated drivers\.\n((?:\s+\S+\n)*)", log)
    if m:
        unannotated = m.group(1).split()
    if not report.is_file():
        raise SystemExit(f"sta: {corner}: no report written")
    drv = {m.group(1): {"violations": int(m.group(2)), "slack": float(m.group(3)), "limit": float(m.group(4))}
           for m in re.finditer(r"^STA_DRV:\s*(slew|capacitance|fanout)\s+(\d+)\s+(\S+)\s+(\S+)\s*$", log, re.M)}
    if set(drv) != {"slew", "capacitance", "fanout"}:
        raise SystemExit(f"sta: {corner}: no design-rule check counts (see {out / 'sta.log'})")
    return {"paths": paths_, "clocks": clocks, "unannotated_drivers": unannotated, "drv": drv,
            "liberty_files": [str(p) for p in libs], "spef": str(spef_path), "report": str(report),
            "warnings": sorted({ln.strip() for ln in log.splitlines() if ln.startswith("Warning")})}


def path_points(log, kind):
    """The points of the worst path of `kind` and the loads of the nets its cells drive,
    as sta.tcl prints them (STA_POINT, STA_LOAD lines)."""
    points = []
    for m in re.finditer(rf"^STA_POINT:\s*{re.escape(kind)}\s+(\d+)\s+(\S+)\s+(rise|fall)\s+(cell|port)\s+(\S+)\s+(\S+)"
                         rf"\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.M):
        k, pin, edge, what, inst, cell, lib_pin, direction, net = m.groups()
        if int(k) != len(points):
            raise SystemExit(f"sta: path point {k} out of order")
        points.append({"pin": pin, "edge": edge, "kind": what, "cell": None if cell == "-" else cell,
                       "lib_pin": lib_pin, "direction": direction, "net": None if net == "-" else net,
                       "instance": None if inst == "-" else inst})
    loads = {}
    for m in re.finditer(rf"^STA_LOAD:\s*{re.escape(kind)}\s+(\S+)\s+(cell|port)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.M):
        net, what, pin, cell, lib_pin = m.groups()
        loads.setdefault(net, []).append({"kind": what, "pin": pin, "cell": None if cell == "-" else cell,
                                          "lib_pin": None if lib_pin == "-" else lib_pin})
    return points, loads


def pin_values(log, kind):
    """{instance: {lib pin: '0' | '1' | 'X'}}: the logic value OpenSTA holds on each input
    pin of each cell on the path of `kind` (STA_PIN_VALUE lines; X: no constant)."""
    out = {}
    for m in re.finditer(rf"^STA_PIN_VALUE:\s*{re.escape(kind)}\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.M):
        inst, pin, value = m.groups()
        out.setdefault(inst, {})[pin] = value if value in ("0", "1") else "X"
    return out


def corner_libs(corner, views=None):
    lc = block.corners()["corners"][corner]["liberty"]
    if views is not None:
        return [v.libs[lc] for v in views.values() if lc in v.libs]
    return block.all_liberty_files().get(lc, [])


def sta_inputs(pnr, libs):
    """The fingerprint (plankstack.runcache) of what the STA reads: the routed block's
    database and netlist, the Liberty files of each corner ({corner: [files]}), the SDC,
    the derates, corners.yaml, the kit's RC rule files, the Tcl scripts, and the
    modules (this one, plankstack.block, plankstack.tools, plankstack.characterise,
    whose `when` evaluation picks the independent figure's arcs)."""
    from . import characterise
    h = runcache.Inputs("block sta")
    h.modules(sys.modules[__name__], block, tools, characterise)
    h.files("script", [block.BLOCK_DIR / "rcx.tcl", block.BLOCK_DIR / "sta.tcl"])
    h.files("signoff", [SDC, DERATE, paths.SIGNOFF / "corners.yaml"])
    cs = block.corners()
    for corner in cs["function_corners"]:
        h.file(f"{corner} rc rules", rc_rule_file(cs["corners"][corner]["rc"]))
        h.files(f"{corner} liberty", libs[corner])
    h.file("odb", pnr["odb"])
    h.file("netlist", pnr["netlist"])
    return h.hexdigest()


def build(views_folder=None, out=None):
    """OpenRCX and OpenSTA of the routed block at each function corner, with the
    independent figures. The block is the one plankstack.block routed (block.route:
    kept in build/block/pnr, never routed again here); the STA's results are kept in
    turn while their inputs are byte-identical (sta_inputs; plankstack.runcache), so
    `make sta` computes and the tests read. Returns the JSON of sta_results.json,
    computed or kept alike."""
    kit.check()
    out = block.run_folder(out)
    views = block.folder_views(views_folder) if views_folder else block.project_views()
    cs = block.corners()
    pnr = block.route(views, out)
    libs = {corner: corner_libs(corner, views if views_folder else None) for corner in cs["function_corners"]}
    folder = out / "sta"
    with tools.locked(folder):
        fp = sta_inputs(pnr, libs)
        kept = runcache.kept(folder, "sta", fp)
        if kept is not None:
            print("sta: OpenRCX and OpenSTA: kept, their inputs are byte-identical", flush=True)
            return kept
        runcache.forget(folder, "sta")
        results = _corners(pnr, libs, out, tools.Progress("sta", len(cs["function_corners"])))
        tools.write_atomic(out / "sta_results.json", json.dumps(results, indent=1, sort_keys=True) + "\n")
        write_summary(results, out / "reports" / "sta_summary.txt")
        outputs = [out / "sta_results.json", out / "reports" / "sta_summary.txt"]
        outputs += [p for r in results["corners"].values() for p in (r["spef"], r["report"])]
        return runcache.keep(folder, "sta", fp, results, outputs)


def _corners(pnr, libs, out, progress):
    cs = block.corners()
    netlist = pnr["netlist"]          # the netlist the P&R placed (generated by plankstack.block)
    results = {"top": block.TOP, "netlist": str(netlist), "drt_violations": pnr["drt_violations"], "corners": {}}
    for corner in cs["function_corners"]:
        c = cs["corners"][corner]
        run_out = out / "sta" / corner
        with progress.step(f"{corner}: OpenRCX ({c['rc']}) and OpenSTA"):
            sp = spef(pnr["odb"], corner, c["rc"], run_out)
            res = run_corner(corner, libs[corner], sp, netlist, out / "reports" / f"sta_{corner}.txt", run_out)
        res.update({"rc": c["rc"], "rc_rules": cs["rc_rules"][c["rc"]], "liberty": c["liberty"],
                    "rc_rule_file": str(rc_rule_file(c["rc"]))})
        res["independent_paths"] = {}
        for kind in res["paths"]:
            ind = corner_independent_delay(res, kind=kind)
            got = res["paths"][kind]["path_delay_ns"]
            res["independent_paths"][kind] = {
                "delay_ns": ind["delay_ns"], "stages": ind["stages"], "derate": ind["derate"],
                "startpoint": ind["startpoint"], "endpoint": ind["endpoint"],
                "sta_minus_independent": (got - ind["delay_ns"]) / ind["delay_ns"],
                "tolerance": PATH_DELAY_TOLERANCE, "agrees": path_delay_agrees(got, ind["delay_ns"])}
        res["independent_checks"] = {}
        for kind, p in res["paths"].items():
            if "check" not in p:
                continue
            ind = independent_check(res, kind, Path(netlist).read_text())
            chk = p["check"]
            ind["agrees"] = (check_agrees(chk["clock_delay_ns"], ind["clock_delay_ns"])
                             and check_agrees(chk["margin_ns"], ind["margin_ns"]))
            res["independent_checks"][kind] = ind
        res["independent"] = res["independent_paths"]["max"]
        results["corners"][corner] = res
    return runcache.as_json(results)


def write_summary(res, path):
    lines = [f"{res['top']}: worst paths (SDC {SDC.name}, derates {DERATE.name}, SPEF per corner)"]
    for corner, r in res["corners"].items():
        mx, mn = r["paths"]["max"], r["paths"]["min"]
        lines.append(f"{corner} ({r['liberty']}, RC {r['rc']}: {r['rc_rules']}): "
                     f"max {mx['startpoint']} -> {mx['endpoint']} path {mx['path_delay_ns']:.4f} ns, "
                     f"arrival {mx['arrival_ns']:.4f} ns, slack {mx['slack_ns']:.4f} ns; "
                     f"min path {mn['path_delay_ns']:.4f} ns, slack {mn['slack_ns']:.4f} ns")
        for kind, ind in r.get("independent_paths", {}).items():
            p = r["paths"][kind]
            lines.append(f"  {kind} path {p['startpoint']} -> {p['endpoint']} {p['path_delay_ns']:.4f} ns; "
                         f"from the Liberty arcs at the SPEF loads ({len(ind['stages'])} cells, "
                         f"x {ind['derate']:g} {'early' if is_min(kind) else 'late'} derate): "
                         f"{ind['delay_ns']:.4f} ns; STA {100 * ind['sta_minus_independent']:+.2f} % "
                         f"({'within' if ind['agrees'] else 'OUTSIDE'} {100 * ind['tolerance']:g} %)")
        for kind, ind in r.get("independent_checks", {}).items():
            chk = r["paths"][kind]["check"]
            lines.append(f"  {kind} check at {chk['pin']} ({chk['role']}, clock {chk['clock_pin']} {chk['clock_edge']}): "
                         f"required {chk['required_ns']:.4f} ns, slack {r['paths'][kind]['slack_ns']:.4f} ns; "
                         f"clock arrival {chk['clock_delay_ns']:.4f} ns (independent {ind['clock_delay_ns']:.4f} ns "
                         f"through {ind['clock_source']}), {kind} {chk['margin_ns']:.4f} ns (independent "
                         f"{ind['margin_ns']:.4f} ns, {ind['timing_type']}) "
                         f"({'within' if ind['agrees'] else 'OUTSIDE'} {100 * PATH_DELAY_TOLERANCE:g} % or "
                         f"{1000 * CHECK_FLOOR_NS:g} ps)")
    tools.write_atomic(path, "\n".join(lines) + "\n")


# ----------------------------------------------------------------------------- Liberty

def liberty_read_errors(lib):
    """OpenSTA reads one Liberty file alone; returns its error lines ([] = read cleanly)."""
    import hashlib
    lib = Path(lib).resolve()
    # a run folder of its own per file read (a damaged copy never shares one with the original)
    d = paths.run_dir("sta", "libread/" + lib.stem + "-" + hashlib.sha256(str(lib).encode()).hexdigest()[:8])
    script = d / "read.tcl"
    script.write_text(f"read_liberty {{{lib}}}\n"
                      "puts \"STA_LIBS_READ: [llength [get_libs *]]\"\n")
    res = tools.run(["sta", "-no_init", "-exit", script], d)
    text = res.stdout + res.stderr
    errors = [ln for ln in text.splitlines() if re.match(r"\s*Error", ln)]
    if res.returncode != 0:
        errors.append(f"sta exited {res.returncode}")
    if "STA_LIBS_READ: 1" not in text:
        errors.append("no library read: " + text.strip().splitlines()[-1] if text.strip() else "no output")
    return errors


def _liberty_tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    return re.findall(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+', text)


def parse_liberty(text):
    """Liberty text -> nested groups {'type', 'args', 'attrs', 'groups'}; enough for
    NLDM tables (index_1, index_2, values) and simple attributes."""
    toks = _liberty_tokens(text)
    pos = 0

    def group(gtype, args):
        nonlocal pos
        g = {"type": gtype, "args": args, "attrs": {}, "groups": []}
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return g
            name = t
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] != ";":
                    val.append(toks[pos])
                    pos += 1
                pos += 1
                g["attrs"][name] = " ".join(val).strip('"')
            elif toks[pos] == "(":
                pos += 1
                a = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        a.append(toks[pos].strip('"'))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    g["groups"].append(group(name, a))
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g["attrs"].setdefault(name, a)
            else:
                pos += 1
        return g

    root = group("root", [])
    return root["groups"][0] if root["groups"] else root


def _floats(s):
    return [float(v) for v in re.split(r"[\s,]+", s.strip()) if v]


def _table(g, templates):
    tmpl = templates.get(g["args"][0] if g["args"] else "", {})
    i1 = _floats(g["attrs"]["index_1"][0]) if "index_1" in g["attrs"] else tmpl.get("index_1")
    i2 = _floats(g["attrs"]["index_2"][0]) if "index_2" in g["attrs"] else tmpl.get("index_2")
    var1 = tmpl.get("variable_1", "input_net_transition")
    rows = [_floats(r) for r in g["attrs"]["values"]]
    if var1 != "input_net_transition":      # store as [slew][load]
        rows = [list(col) for col in zip(*rows)]
        i1, i2 = i2, i1
    return {"slew": i1, "load": i2, "values": rows}


def _interp(axis, x):
    if x <= axis[0]:
        return 0, 1, (x - axis[0]) / (axis[1] - axis[0])
    for k in range(len(axis) - 1):
        if x <= axis[k + 1]:
            return k, k + 1, (x - axis[k]) / (axis[k + 1] - axis[k])
    k = len(axis) - 2
    return k, k + 1, (x - axis[k]) / (axis[k + 1] - axis[k])


def table_value(t, slew, load):
    """Bilinear interpolation (extrapolation at the edges) of an NLDM table."""
    a0, a1, fa = _interp(t["slew"], slew)
    b0, b1, fb = _interp(t["load"], load)
    v = t["values"]
    lo = v[a0][b0] + (v[a0][b1] - v[a0][b0]) * fb
    hi = v[a1][b0] + (v[a1][b1] - v[a1][b0]) * fb
    return lo + (hi - lo) * fa


def liberty_arc(lib, cell, related_pin, out_pin):
    """The NLDM tables of one arc: {'cell_rise', 'cell_fall', 'rise_transition', 'fall_transition'}."""
    g = parse_liberty(Path(lib).read_text())
    templates = {}
    for t in g["groups"]:
        if t["type"] == "lu_table_template":
            templates[t["args"][0]] = {k: (_floats(t["attrs"][k][0]) if k.startswith("index") else t["attrs"][k])
                                       for k in t["attrs"]}
    for c in g["groups"]:
        if c["type"] == "cell" and c["args"] and c["args"][0] == cell:
            for p in c["groups"]:
                if p["type"] == "pin" and p["args"][0] == out_pin:
                    for tg in p["groups"]:
                        if tg["type"] == "timing" and tg["attrs"].get("related_pin") == related_pin:
                            return {s["type"]: _table(s, templates) for s in tg["groups"]
                                    if s["type"] in ("cell_rise", "cell_fall", "rise_transition",
                                                     "fall_transition")}
    raise SystemExit(f"sta: {lib} has no arc {cell} {related_pin} -> {out_pin}")


# ----------------------------------------------------------------------------- the independent figure

def liberty_units(g):
    """(ns per Liberty time unit, pF per Liberty capacitance unit) of a parsed Liberty."""
    from .liberty import unit_scale
    t = unit_scale(g["attrs"].get("time_unit", "1ns"), "s") / 1e-9
    cu = g["attrs"].get("capacitive_load_unit", ["1", "pf"])
    c = float(cu[0]) * unit_scale("1" + cu[1].strip('"'), "f") / 1e-12
    return t, c


def spef_net_caps(spef_path):
    """{net name: total capacitance in pF} from the *D_NET lines of a SPEF (its *C_UNIT
    and *NAME_MAP applied; backslash escapes dropped)."""
    from .liberty import unit_scale
    text = Path(spef_path).read_text()
    unit = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(\w+)", text, re.M)
    if not unit:
        raise SystemExit(f"sta: {spef_path} has no *C_UNIT")
    scale = float(unit.group(1)) * unit_scale("1" + unit.group(2), "f") / 1e-12
    names, in_map = {}, False
    for ln in text.splitlines():
        if ln.startswith("*NAME_MAP"):
            in_map = True
        elif in_map and re.match(r"\*\d+\s+\S+\s*$", ln):
            ref, name = ln.split()
            names[ref] = name
        elif in_map and ln.startswith("*"):
            in_map = False
    caps = {}
    for ref, total in re.findall(r"^\*D_NET\s+(\S+)\s+([\d.eE+-]+)", text, re.M):
        caps[names.get(ref, ref).replace("\\", "")] = float(total) * scale
    return caps


def _timing_groups(cell_group, related_pin, out_pin):
    for p in cell_group["groups"]:
        if p["type"] == "pin" and p["args"] and p["args"][0] == out_pin:
            for tg in p["groups"]:
                if tg["type"] == "timing" and tg["attrs"].get("related_pin") == related_pin:
                    yield tg


def _arc_follows_edges(tg, in_edge, out_edge):
    """Whether a timing group can carry the path's edges (in_edge at the related pin,
    out_edge at the output): its sense (unate arcs) or its clock edge (edge arcs)."""
    ttype = tg["attrs"].get("timing_type", "combinational")
    if ttype in ("rising_edge", "falling_edge"):
        return in_edge == ttype.split("_")[0]
    if not (ttype.startswith("combinational") or ttype.startswith("three_state")):
        return False        # setup, hold and the other checks are no arcs a path runs through
    sense = tg["attrs"].get("timing_sense", "non_unate")
    if sense == "positive_unate":
        return in_edge == out_edge
    if sense == "negative_unate":
        return in_edge != out_edge
    return True


class _LibertySet:
    """The Liberty files of one corner, parsed once; a cell is looked up in the one
    file that defines it."""

    def __init__(self, files):
        self.files = [Path(f) for f in files]
        self._parsed = {}

    def _lib(self, f):
        if f not in self._parsed:
            g = parse_liberty(f.read_text())
            templates = {t["args"][0]: {k: (_floats(t["attrs"][k][0]) if k.startswith("index") else t["attrs"][k])
                                        for k in t["attrs"]}
                         for t in g["groups"] if t["type"] == "lu_table_template"}
            cells = {c["args"][0]: c for c in g["groups"] if c["type"] == "cell" and c["args"]}
            self._parsed[f] = (g, templates, cells)
        return self._parsed[f]

    def first_units(self):
        """(ns, pF) per time and capacitance unit of the first file."""
        if not self.files:
            raise SystemExit("sta: no Liberty file")
        return liberty_units(self._lib(self.files[0])[0])

    def cell(self, name):
        """(cell group, templates, ns per time unit, pF per capacitance unit)."""
        found = []
        for f in self.files:
            g, templates, cells = self._lib(f)
            if name in cells:
                found.append((cells[name], templates) + liberty_units(g) + (f,))
        if len(found) != 1:
            raise SystemExit(f"sta: {len(found)} of the corner's Liberty files define {name} "
                             f"({[str(x[-1]) for x in found]})")
        return found[0][:4]

    def pin_cap_pf(self, cell, pin, edge):
        """Input pin capacitance (pF) for an edge: rise_/fall_capacitance, else capacitance."""
        c, _, _, c_unit = self.cell(cell)
        for p in c["groups"]:
            if p["type"] == "pin" and p["args"] and p["args"][0] == pin:
                v = p["attrs"].get(f"{edge}_capacitance", p["attrs"].get("capacitance"))
                if v is None:
                    raise SystemExit(f"sta: {cell}/{pin} has no capacitance in its Liberty")
                return float(v) * c_unit
        raise SystemExit(f"sta: the Liberty of {cell} has no pin {pin}")

    def arc_tables(self, cell, related_pin, out_pin, in_edge, out_edge, values=None):
        """[(when or None, delay table, transition table)] of every timing group of the
        arc related_pin -> out_pin that can carry the edges and whose `when` can hold
        at the cell's input values (values: {pin: '0' | '1' | 'X'}; X or absent: either
        level); tables in the Liberty's units. Several groups of one pin pair differ by
        their `when`; the caller picks among those left."""
        c, templates, _, _ = self.cell(cell)
        out = []
        for tg in _timing_groups(c, related_pin, out_pin):
            if not _arc_follows_edges(tg, in_edge, out_edge):
                continue
            when = tg["attrs"].get("when")
            if when is not None and not when_can_hold(when, values or {}, related_pin):
                continue
            tabs = {s["type"]: _table(s, templates) for s in tg["groups"]}
            if f"cell_{out_edge}" in tabs and f"{out_edge}_transition" in tabs:
                out.append((when, tabs[f"cell_{out_edge}"], tabs[f"{out_edge}_transition"]))
        if not out:
            raise SystemExit(f"sta: the Liberty of {cell} has no arc {related_pin} ({in_edge}) -> "
                             f"{out_pin} ({out_edge}) whose when can hold at {values or {}}")
        return out


def when_can_hold(when, values, related_pin=None):
    """Whether a Liberty `when` can be true with the pins at values ({pin: '0'|'1'|'X'}):
    the pins at X (or not given) take either level; the related pin, which switches,
    takes either level too."""
    from .characterise import evaluate
    names = sorted(set(re.findall(r"[A-Za-z_][A-Za-z_0-9\[\]]*", when)))
    free = [n for n in names if values.get(n, "X") == "X" or n == related_pin]
    fixed = {n: int(values[n]) for n in names if n not in free}
    for bits in itertools.product((0, 1), repeat=len(free)):
        if evaluate(when, {**fixed, **dict(zip(free, bits))}):
            return True
    return False


def path_stages(points):
    """The cells a path goes through, from OpenSTA's points: each input pin of an
    instance followed by an output pin of the same instance is one arc."""
    stages = []
    for a, b in zip(points, points[1:]):
        if a["kind"] != "cell" or b["kind"] != "cell" or a["instance"] != b["instance"]:
            continue
        if a["direction"] != "input" or b["direction"] != "output":
            continue
        stages.append({"instance": a["instance"], "cell": a["cell"], "from_pin": a["lib_pin"],
                       "to_pin": b["lib_pin"], "in_edge": a["edge"], "out_edge": b["edge"], "net": b["net"]})
    return stages


def independent_path_delay(points, loads, liberty_files, spef_path, input_slew_ns=None, output_load_pf=None,
                           derate=None, kind="max", pin_values=None):
    """The path's delay (ns) from the Liberty tables alone, not by OpenSTA, whatever
    input port it starts at: for each cell on the path (path_stages), its arc is chosen
    by its related pin (the path's input pin of the cell) and the path's edges and,
    where several arcs share that pin pair, by their `when`: those that can hold at the
    cell's input values (pin_values: {instance: {pin: '0'|'1'|'X'}} as OpenSTA holds
    them; X takes either level) are kept, and of those the slowest on a max path, the
    fastest on a min path, as OpenSTA takes them. Each is looked up (bilinear, with
    extrapolation: table_value) at its input slew and at the load of the net its output
    drives; the output transition found there (the largest of the arcs kept on a max
    path, the smallest on a min path) is the next cell's input slew (the first cell
    gets the SDC's set_input_transition). A net's load is its total capacitance in the
    SPEF (*D_NET) plus the Liberty capacitance (for the net's edge) of every input pin
    on it, plus the SDC's set_load for every output port on it (SDC numbers in the
    units of the first Liberty file, as OpenSTA reads them). Wires add no delay and no
    slew here. The sum of the arcs is multiplied by derate.tcl's late derate (a max
    path) or early derate (kind 'min').

    points: [{'pin', 'edge', 'kind' (cell|port), 'cell', 'lib_pin', 'direction', 'net',
    'instance'}] in path order; loads: {net: [{'kind', 'pin', 'cell', 'lib_pin'}]}.
    Returns {'delay_ns', 'sum_ns', 'derate', 'kind', 'startpoint', 'endpoint', 'stages':
    [... with 'arc' ({'related_pin', 'when', 'kept'}), 'slew_ns', 'wire_pf', 'pin_pf',
    'load_pf', 'delay_ns', 'transition_ns']}."""
    if not points or points[0]["kind"] != "port" or points[0]["direction"] != "input":
        raise SystemExit(f"sta: the path does not start at an input port ({points[:1]}); "
                         "no input transition for its first cell")
    libs = _LibertySet(liberty_files)
    wire = spef_net_caps(spef_path)
    # OpenSTA reads the SDC's numbers in the units of the first Liberty file it reads
    sdc_t, sdc_c = libs.first_units()
    if input_slew_ns is not None:
        slew_ns = input_slew_ns
    elif points[0]["pin"] == sdc_clock_port():
        slew_ns = 0.0       # the SDC sets no transition on the clock port: an ideal edge
    else:
        slew_ns = sdc_value("set_input_transition") * sdc_t
    port_load = sdc_value("set_load") * sdc_c if output_load_pf is None else output_load_pf
    early = is_min(kind)
    if derate is None:
        derate = early_derate() if early else late_derate()
    pick = min if early else max
    stages = path_stages(points)
    if not stages:
        raise SystemExit("sta: the path goes through no cell")
    total = 0.0
    for st in stages:
        net = st["net"]
        if not net or not loads.get(net):
            raise SystemExit(f"sta: no net or no load reported at {st['instance']}/{st['to_pin']}")
        key = net.replace("\\", "")
        if key not in wire:
            raise SystemExit(f"sta: net {net} is not in {spef_path}")
        pin_pf = 0.0
        for ld in loads[net]:
            if ld["kind"] == "port":
                pin_pf += port_load
            else:
                pin_pf += libs.pin_cap_pf(ld["cell"], ld["lib_pin"], st["out_edge"])
        load_pf = wire[key] + pin_pf
        _, _, t_unit, c_unit = libs.cell(st["cell"])
        values = (pin_values or {}).get(st["instance"], {})
        arcs = libs.arc_tables(st["cell"], st["from_pin"], st["to_pin"], st["in_edge"], st["out_edge"], values)
        x, y = slew_ns / t_unit, load_pf / c_unit
        delays = [table_value(d, x, y) for _, d, _ in arcs]
        chosen = delays.index(pick(delays))
        delay = delays[chosen] * t_unit
        trans = pick(table_value(t, x, y) for _, _, t in arcs) * t_unit
        st.update({"arc": {"related_pin": st["from_pin"], "when": arcs[chosen][0], "kept": len(arcs)},
                   "slew_ns": slew_ns, "wire_pf": wire[key], "pin_pf": pin_pf, "load_pf": load_pf,
                   "delay_ns": delay, "transition_ns": trans})
        total += delay
        slew_ns = trans
    return {"delay_ns": total * derate, "sum_ns": total, "derate": derate, "kind": kind,
            "startpoint": points[0]["pin"], "endpoint": points[-1]["pin"], "stages": stages}


def _constraint_table(g, templates):
    """A setup/hold constraint table as {'related', 'constrained', 'values'[related][constrained]}:
    related_pin_transition and constrained_pin_transition, in whichever order the
    template names them."""
    tmpl = templates.get(g["args"][0] if g["args"] else "", {})
    axes = {}
    for k in ("1", "2"):
        var = tmpl.get(f"variable_{k}")
        idx = _floats(g["attrs"][f"index_{k}"][0]) if f"index_{k}" in g["attrs"] else tmpl.get(f"index_{k}")
        if var not in ("related_pin_transition", "constrained_pin_transition") or idx is None:
            raise SystemExit(f"sta: constraint table {g['type']} has variable_{k} {var!r}")
        axes[var] = idx
    rows = [_floats(r) for r in g["attrs"]["values"]]
    if tmpl.get("variable_1") != "related_pin_transition":
        rows = [list(col) for col in zip(*rows)]
    return {"slew": axes["related_pin_transition"], "load": axes["constrained_pin_transition"], "values": rows}


def block_instances(netlist_text):
    """{instance: (cell, {pin: net})} of the generated block netlist."""
    out = {}
    for m in re.finditer(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);\s*$", netlist_text, re.M):
        if m.group(1) in ("module", "input", "output", "inout", "wire"):
            continue
        out[m.group(2)] = (m.group(1), dict(re.findall(r"\.(\w+)\((\w+)\)", m.group(3))))
    return out


def independent_check(r, kind, netlist_text):
    """The setup or hold check of the worst path of `kind` at a clocked cell (a
    latch), from the Liberty tables and SPEF alone, as STA composes it: the clock's
    arrival at the latch's enable, the pulse generator's arc from an ideal CLK rising
    edge (the SDC gives the clock port no transition) to the enable's checked edge at
    the enable net's load (SPEF total + the Liberty capacitance of every pin on it),
    times the derate of the capture clock (early for setup, late for hold); and the
    latch's setup or hold value (its <kind>_<edge> constraint table) at the enable's
    transition there and the data's transition at D (the last arc of the independent
    data path). Returns {'clock_delay_ns', 'margin_ns', ...}."""
    p = r["paths"][kind]
    chk = p["check"]
    latch_inst, data_pin = chk["pin"].split("/")
    clk_inst, enable_pin = chk["clock_pin"].split("/")
    if clk_inst != latch_inst:
        raise SystemExit(f"sta: the {kind} check at {chk['pin']} is clocked at another instance's pin {chk['clock_pin']}")
    insts = block_instances(netlist_text)
    latch_cell, latch_conn = insts[latch_inst]
    enable_net = latch_conn[enable_pin]
    libs = _LibertySet(r["liberty_files"])
    drivers, load_pins = [], []
    for inst, (cell, conn) in insts.items():
        for pin, net in conn.items():
            if net != enable_net:
                continue
            c, _, _, _ = libs.cell(cell)
            direction = next((pg["attrs"].get("direction") for pg in c["groups"]
                              if pg["type"] == "pin" and pg["args"] and pg["args"][0] == pin), None)
            (drivers if direction == "output" else load_pins).append((inst, cell, pin))
    if len(drivers) != 1:
        raise SystemExit(f"sta: enable net {enable_net} of {latch_inst} has {len(drivers)} drivers")
    src_inst, src_cell, src_pin = drivers[0]
    src_conn = insts[src_inst][1]
    clock_port = sdc_clock_port()
    src_in = [pin for pin, net in src_conn.items() if net == clock_port]
    if len(src_in) != 1:
        raise SystemExit(f"sta: {src_inst} ({src_cell}) does not take the clock port {clock_port} on one pin")
    # The latch's checks are against its closing edge (falling for an enable that is
    # high while transparent); OpenSTA reports a latch's setup check at the opening
    # edge (the data may borrow up to the closing edge less the setup time) and its
    # hold check at the closing edge. The clock arrival is the edge it reports; the
    # setup or hold value is looked up at the closing edge's transition.
    c, templates, lt_unit, _ = libs.cell(latch_cell)
    latch = [g for g in c["groups"] if g["type"] == "latch"]
    if len(latch) != 1:
        raise SystemExit(f"sta: {latch_cell} has {len(latch)} latch groups")
    enable = latch[0]["attrs"].get("enable", "").strip().strip('"').replace(" ", "")
    if enable.lstrip("!") != enable_pin:
        raise SystemExit(f"sta: {latch_cell}'s latch enable is {enable!r}, the check's clock pin {enable_pin}")
    closing = "rise" if enable.startswith("!") else "fall"
    edge = chk["clock_edge"]
    wire = spef_net_caps(r["spef"])
    _, _, t_unit, c_unit = libs.cell(src_cell)

    def pulser_arc(out_edge):
        load = wire[enable_net] + sum(libs.pin_cap_pf(cell, pin, out_edge) for _, cell, pin in load_pins)
        arcs = libs.arc_tables(src_cell, src_in[0], src_pin, "rise", out_edge)
        if len(arcs) != 1:
            raise SystemExit(f"sta: {src_cell} has {len(arcs)} arcs {src_in[0]} rise -> {src_pin} {out_edge}")
        _, dtab, ttab = arcs[0]
        return (table_value(dtab, 0.0, load / c_unit) * t_unit, table_value(ttab, 0.0, load / c_unit) * t_unit,
                load)
    derate = early_derate() if kind == "setup" else late_derate()
    delay, _, load_pf = pulser_arc(edge)
    clock_delay = delay * derate
    _, enable_slew, _ = pulser_arc(closing)
    data = corner_independent_delay(r, kind=kind)
    data_slew = data["stages"][-1]["transition_ns"]
    ttype = f"{kind}_{'falling' if closing == 'fall' else 'rising'}"
    groups = [tg for tg in _timing_groups(c, enable_pin, data_pin) if tg["attrs"].get("timing_type") == ttype]
    if len(groups) != 1:
        raise SystemExit(f"sta: {latch_cell} has {len(groups)} {ttype} checks of {data_pin} against {enable_pin}")
    tabs = {s["type"]: s for s in groups[0]["groups"]}
    data_edge = p["path_points"][-1]["edge"]
    tab = _constraint_table(tabs[f"{data_edge}_constraint"], templates)
    margin = table_value(tab, enable_slew / lt_unit, data_slew / lt_unit) * lt_unit
    return {"clock_delay_ns": clock_delay, "margin_ns": margin, "enable_net": enable_net, "enable_load_pf": load_pf,
            "enable_slew_ns": enable_slew, "data_slew_ns": data_slew, "data_edge": data_edge,
            "clock_source": f"{src_inst}/{src_pin}", "derate": derate, "timing_type": ttype}


def check_agrees(sta_ns, independent_ns, tolerance=PATH_DELAY_TOLERANCE, floor_ns=CHECK_FLOOR_NS):
    """STA's figure of a check against the independent one: within tolerance x |it|, or
    floor_ns (a setup or hold value may be near zero)."""
    return abs(sta_ns - independent_ns) <= max(tolerance * abs(independent_ns), floor_ns)


def corner_independent_delay(r, spef_path=None, kind="max"):
    """independent_path_delay() of one corner's result (run_corner) for its path of
    `kind` (max, min, from:<port>), from the Liberty files and SPEF that corner read
    (or another SPEF)."""
    p = r["paths"][kind]
    return independent_path_delay(p["path_points"], p["net_loads"], r["liberty_files"],
                                  spef_path or r["spef"], kind=kind, pin_values=p.get("pin_values"))


def main(argv=None):
    a = block.parse_args(argv, __doc__.splitlines()[0])
    kit.check()
    res = build(a.views, a.out)
    print((block.run_folder(a.out) / "reports" / "sta_summary.txt").read_text(), end="")
    ok = all(i["agrees"] for r in res["corners"].values() for i in r["independent_paths"].values())
    ok &= all(i["agrees"] for r in res["corners"].values() for i in r.get("independent_checks", {}).values())
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
