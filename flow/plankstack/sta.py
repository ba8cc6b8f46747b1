"""OpenSTA of the routed block at the function corners of flow/signoff/corners.yaml.

For each corner (tt, ss): OpenRCX extracts the routed block (plankstack.block's P&R)
with the kit's rule file named by the corner's RC set (rc_rules: tt -> nom,
ss -> max) into a SPEF; OpenSTA reads every Liberty file of the corner, the block
netlist, flow/signoff/plankstack.sdc and derate.tcl as they are, and the SPEF, and
reports the worst max and min paths.

The block has no CLK port: the SDC's `create_clock -name clk ... [get_ports CLK]`
then gets an empty port list, which OpenSTA takes as a virtual clock of the same
name and period (three warnings 'port CLK not found'). run_corner() checks that the
clock exists with the SDC's period, so a changed SDC cannot pass silently.

Outputs: build/block/reports/sta_<corner>.txt (full path reports),
build/block/sta/<corner>/ (SPEF, logs), build/block/sta_results.json,
build/block/reports/sta_summary.txt.

    PYTHONPATH=flow python3 -m plankstack.sta
"""
import json
import re
import sys
from pathlib import Path

from . import block, kit, paths, tools

SDC = paths.SIGNOFF / "plankstack.sdc"
DERATE = paths.SIGNOFF / "derate.tcl"
# Nets the SPEF does not carry on purpose: the rails are special nets (pdngen).
RAIL_NETS = ("VPWR", "VGND")
# The block's worst path must lie within this factor (either way) of the chain's delay
# from the Liberty tables alone: it catches a Liberty or SPEF read wrong by a factor of
# 2, not the few per cent that wire RC adds.
DELAY_WINDOW_FACTOR = 2.0


def within_factor(value, expected, factor=DELAY_WINDOW_FACTOR):
    """expected / factor <= value <= expected * factor (both positive)."""
    if expected <= 0 or value <= 0:
        return False
    return expected / factor <= value <= expected * factor


def liberty_chain_expectation(lib, corner_input_slew=None, load=None, stages=None):
    """The worst chain delay the Liberty tables alone predict (ns): stages of
    pl_inv_4 at the SDC's output load, the first driven at the SDC's input transition,
    the slower of the two input edges, times the late derate."""
    arc = liberty_arc(lib, block.LOGIC_CELL, "A", "Y")
    slew = sdc_value("set_input_transition") if corner_input_slew is None else corner_input_slew
    load = sdc_value("set_load") if load is None else load
    stages = block.CHAIN_LENGTH if stages is None else stages
    worst = max(chain_model_delay(arc, stages, slew, load, e) for e in ("rise", "fall"))
    return worst * late_derate()


def rc_rule_file(rc):
    name = block.corners()["rc_rules"][rc]
    f = kit.kit_dir() / "libs.tech" / "openlane" / name
    if not f.is_file():
        raise SystemExit(f"sta: RC rule file {f} is missing")
    return f


def sdc_value(command):
    """A number the SDC sets, e.g. sdc_value('set_load') -> 0.01 (read, never retyped)."""
    text = SDC.read_text()
    if command == "create_clock":
        m = re.search(r"^create_clock\b.*?-period\s+([\d.eE+-]+)", text, re.M)
    else:
        m = re.search(rf"^{command}\s+([\d.eE+-]+)", text, re.M)
    if not m:
        raise SystemExit(f"sta: {SDC.name} has no {command}")
    return float(m.group(1))


def sdc_clock_name():
    m = re.search(r"^create_clock\b.*?-name\s+(\S+)", SDC.read_text(), re.M)
    return m.group(1)


def late_derate():
    m = re.search(r"set_timing_derate\s+-late\s+([\d.]+)", DERATE.read_text())
    return float(m.group(1))


def spef(odb, corner, rc, out):
    """OpenRCX at one RC corner -> out/<top>.<corner>.spef."""
    out.mkdir(parents=True, exist_ok=True)
    spef_path = out / f"{block.TOP}.{corner}.spef"
    spef_path.unlink(missing_ok=True)
    env = {"RCX_ODB": str(odb), "RCX_CORNER": corner, "RCX_RULES": str(rc_rule_file(rc)),
           "RCX_SPEF": str(spef_path)}
    block.run(["openroad", "-exit", "-no_init", "-threads", block.THREADS, block.BLOCK_DIR / "rcx.tcl"],
              out, out / "rcx.log", env, f"openroad RC extraction ({corner})")
    if not spef_path.is_file():
        raise SystemExit(f"sta: no SPEF written for {corner}")
    return spef_path


def run_corner(corner, libs, spef_path, netlist, report, out):
    """OpenSTA at one corner. Returns the parsed summary."""
    if not libs:
        raise SystemExit(f"sta: no Liberty file for corner {corner}")
    env = {"STA_LIBS": " ".join(str(p) for p in libs), "STA_NETLIST": str(netlist),
           "STA_TOP": block.TOP, "STA_SDC": str(SDC), "STA_DERATE": str(DERATE),
           "STA_SPEF": str(spef_path), "STA_REPORT": str(report)}
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    log = block.run(["sta", "-no_init", "-exit", block.BLOCK_DIR / "sta.tcl"], out, out / "sta.log",
                    env, f"sta ({corner})")
    errors = [ln for ln in log.splitlines() if re.match(r"\s*Error", ln)]
    if errors:
        raise SystemExit(f"sta: {corner}: {errors[0]} (see {out / 'sta.log'})")
    paths_ = {}
    for m in re.finditer(r"^STA_PATH:\s*(max|min)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\d+)", log, re.M):
        kind, start, t0, end, t1, slack, npts = m.groups()
        paths_[kind] = {"startpoint": start, "endpoint": end, "start_arrival_ns": float(t0),
                        "arrival_ns": float(t1), "path_delay_ns": round(float(t1) - float(t0), 6),
                        "slack_ns": float(slack), "points": int(npts)}
    clocks = {m.group(1): float(m.group(2)) for m in re.finditer(r"^STA_CLOCK:\s*(\S+)\s+(\S+)", log, re.M)}
    if set(paths_) != {"max", "min"}:
        raise SystemExit(f"sta: {corner}: no worst paths reported (see {out / 'sta.log'})")
    want = sdc_clock_name()
    if clocks.get(want) is None or abs(clocks[want] - sdc_value("create_clock")) > 1e-9:
        raise SystemExit(f"sta: {corner}: clock {want} with the SDC's period is missing: {clocks}")
    unannotated = []
    m = re.search(r"Found \d+ unannotated drivers\.\n((?:\s+\S+\n)*)", log)
    if m:
        unannotated = m.group(1).split()
    if not report.is_file():
        raise SystemExit(f"sta: {corner}: no report written")
    return {"paths": paths_, "clocks": clocks, "unannotated_drivers": unannotated,
            "liberty_files": [str(p) for p in libs], "spef": str(spef_path), "report": str(report),
            "warnings": sorted({ln.strip() for ln in log.splitlines() if ln.startswith("Warning")})}


def corner_libs(corner, views=None):
    lc = block.corners()["corners"][corner]["liberty"]
    if views is not None:
        return [v.libs[lc] for v in views.values() if lc in v.libs]
    return block.all_liberty_files().get(lc, [])


def build(views_folder=None, out=None):
    kit.check()
    out = block.run_folder(out)
    views = block.folder_views(views_folder) if views_folder else block.project_views()
    pnr = block.place_and_route(views, out / "pnr")
    cs = block.corners()
    results = {"top": block.TOP, "drt_violations": pnr["drt_violations"], "corners": {}}
    for corner in cs["function_corners"]:
        c = cs["corners"][corner]
        run_out = out / "sta" / corner
        sp = spef(pnr["odb"], corner, c["rc"], run_out)
        libs = corner_libs(corner, views if views_folder else None)
        res = run_corner(corner, libs, sp, block.NETLIST, out / "reports" / f"sta_{corner}.txt", run_out)
        res.update({"rc": c["rc"], "rc_rules": cs["rc_rules"][c["rc"]], "liberty": c["liberty"],
                    "rc_rule_file": str(rc_rule_file(c["rc"]))})
        results["corners"][corner] = res
    (out / "sta_results.json").write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
    write_summary(results, out / "reports" / "sta_summary.txt")
    return results


def write_summary(res, path):
    lines = [f"{res['top']}: worst paths (SDC {SDC.name}, derates {DERATE.name}, SPEF per corner)"]
    for corner, r in res["corners"].items():
        mx, mn = r["paths"]["max"], r["paths"]["min"]
        lines.append(f"{corner} ({r['liberty']}, RC {r['rc']}: {r['rc_rules']}): "
                     f"max {mx['startpoint']} -> {mx['endpoint']} path {mx['path_delay_ns']:.4f} ns, "
                     f"arrival {mx['arrival_ns']:.4f} ns, slack {mx['slack_ns']:.4f} ns; "
                     f"min path {mn['path_delay_ns']:.4f} ns, slack {mn['slack_ns']:.4f} ns")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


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


def chain_model_delay(arc, stages, input_slew, load, first_edge="rise"):
    """Delay of a chain of inverters by table look-up alone: each stage at `load`,
    its input slew the previous stage's output transition (the first stage gets
    input_slew), edges alternating. first_edge is the input edge of the first stage."""
    total, slew, edge = 0.0, input_slew, first_edge
    for _ in range(stages):
        out_edge = "fall" if edge == "rise" else "rise"   # negative unate
        total += table_value(arc[f"cell_{out_edge}"], slew, load)
        slew = table_value(arc[f"{out_edge}_transition"], slew, load)
        edge = out_edge
    return total


def main(argv=None):
    a = block.parse_args(argv, __doc__.splitlines()[0])
    kit.check()
    build(a.views, a.out)
    print((block.run_folder(a.out) / "reports" / "sta_summary.txt").read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
