"""reports/pl_bshift8_hd.md: the hd baseline of pl_bshift8 in one short report (issue 8
part 4), the figures the tiled macro will stand beside.

From the hd build (plankstack.hdbuild: ORFS on sky130hd, then the project's sign-off)
and the sleep-leakage bench (plankstack.sleepleak, all 256 parked states per corner):
  - die, core and cell area (um2);
  - the worst setup path at tt and ss (start, end, arrival, slack) and the worst hold
    check at tt, ss and ff, OpenSTA on the OpenRCX SPEF of each corner;
  - the sleep leakage per corner: the minimum with its PARK, the mean and the maximum
    over the 256 states, the kit's Liberty for the same states beside it (reference);
  - the flow settings changed from ORFS's defaults, with why (hdbuild.FLOW_SETTINGS).

The committed report changes only through `make update-hd-report`. CI rebuilds the hd
build and the leakage of the corners it has time for (tests/test_hd_report.py) and holds
the committed figures to them (compare()): areas exactly (to the report's 0.01 um2),
start and end of each path by name, path times and leakage within RELATIVE (1 %, the
issue's figure); a committed PARK passes while its state's regenerated leakage is within
RELATIVE of the regenerated minimum.

    PYTHONPATH=flow python3 -m plankstack.hdreport [--update] [--corner tt ...]
"""
import argparse
import re
import sys

from . import hdbuild, kit, paths

REPORT = paths.ROOT / "reports" / f"{hdbuild.TOP}_hd.md"
RELATIVE = 0.01                     # path times and leakage, committed against regenerated
SETUP_CORNERS = ("tt", "ss")        # worst setup path reported (the function corners)
HOLD_CORNERS = ("tt", "ss", "ff")   # worst hold check reported
AREAS = ("die", "core", "cells")
# The corners whose 256 states CI rebuilds (tests/test_hd_report.py): see the module doc.
CI_CORNERS = ("tt",)


def run_folder():
    return paths.BUILD / "hd" / "report"


# ------------------------------------------------------------------ the figures
def figures(hd, leak):
    """The report's figures: {"area": {name: um2}, "paths": {(corner, check): {...}},
    "leakage": {corner: {...}}}; hd is hdbuild.results(), leak {corner: summary} of
    plankstack.sleepleak (leak_figures)."""
    area = {"die": round(hd["die_area_um2"], 2), "core": round(hd["core_area_um2"], 2),
            "cells": round(hd["cell_area_um2"], 2)}
    paths_ = {}
    for corner in HOLD_CORNERS:
        checks = (("setup", "setup"),) if corner in SETUP_CORNERS else ()
        for check, key in checks + (("hold", "hold"),):
            p = hd["sta"][corner][key]
            paths_[(corner, check)] = {"start": p["startpoint"], "end": p["endpoint"],
                                       "arrival_ns": p["arrival_ns"], "delay_ns": p["path_delay_ns"],
                                       "slack_ns": p["slack_ns"], "rc": hd["sta"][corner]["rc"]}
    return {"area": area, "area_counts": hd["cell_area_counts"], "paths": paths_,
            "leakage": {c: leak[c] for c in leak}, "park": hd["park"],
            "settings": hd["flow_settings"]}


def leak_figures(per_state, kit_per_state=None):
    """min (with its PARK), mean and max over the states of {state: nW}, and the same of
    the kit's Liberty figures {state: nW} where given."""
    def summary(d):
        lo = min(d, key=lambda v: (d[v], v))
        hi = max(d, key=lambda v: (d[v], -v))
        return {"min_nw": d[lo], "park": lo, "mean_nw": sum(d.values()) / len(d), "max_nw": d[hi], "max_at": hi,
                "states": len(d)}
    s = summary(per_state)
    if kit_per_state:
        s["kit"] = summary(kit_per_state)
    return s


# ------------------------------------------------------------------ the report
def _ns(x):
    return f"{x:.4f}"


def _nw(x):
    return f"{x:.5g}"


def text(fig):
    top = hdbuild.TOP
    out = [f"# {top} on sky130_fd_sc_hd: the baseline", "",
           f"The RTL of ../shared/spec/macro.md (rtl/{top}.v, PARK = {fig['park']:02x}) built on the kit's",
           "sky130_fd_sc_hd by Yosys and OpenROAD (OpenROAD-flow-scripts, platform sky130hd) with the",
           "project's SDC and derates (flow/signoff), and signed off by the project's own flows",
           "(`plankstack.hdbuild`: OpenRCX and OpenSTA per corner, Magic drc(full) and the kit's KLayout",
           "deck, Magic extraction and netgen, Icarus on the routed netlist). Written by",
           "`make update-hd-report` (`plankstack.hdreport`); CI rebuilds it and holds these figures to the",
           f"rebuild: areas exactly, path times and leakage within {RELATIVE:.0%}.", "",
           "## Area", "",
           "| | um2 |", "|---|---|",
           f"| die | {fig['area']['die']:.2f} |",
           f"| core | {fig['area']['core']:.2f} |",
           f"| cells | {fig['area']['cells']:.2f} |", "",
           f"Cells: as OpenROAD's design area counts them, {fig['area_counts']}.", "",
           "## Worst paths", "",
           "OpenSTA on the OpenRCX SPEF of each corner (the kit's rule file of the corner's RC set), the",
           "kit's Liberty of the corner, the project's SDC and derates. Times in ns; the arrival is from",
           "the clock edge, the delay from the start point.", "",
           "| corner | RC | check | start | end | arrival | delay | slack |",
           "|---|---|---|---|---|---|---|---|"]
    for (corner, check), p in fig["paths"].items():
        out.append(f"| {corner} | {p['rc']} | {check} | `{p['start']}` | `{p['end']}` | {_ns(p['arrival_ns'])} | "
                   f"{_ns(p['delay_ns'])} | {p['slack_ns']:+.4f} |")
    out += ["", "## Sleep leakage", "",
            "Supply power (VDD x the current the cells return through VGND and VNB) with SLEEP = 1, CLK = 0,",
            "D = SH = DIR = 0, for each of the 256 parked values of Dq (the build with PARK = that value),",
            "ngspice on the kit's cell SPICE, `plankstack.sleepleak`. The kit's Liberty leakage of the",
            "same states beside it, for reference only. nW.", "",
            "| corner | states | min | at PARK | mean | max | at Dq | kit Liberty min | mean | max |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, s in fig["leakage"].items():
        k = s.get("kit", {})
        kit_cols = " | ".join(_nw(k[x]) if k else "-" for x in ("min_nw", "mean_nw", "max_nw"))
        out.append(f"| {corner} | {s['states']} | {_nw(s['min_nw'])} | {s['park']:02x} | {_nw(s['mean_nw'])} | "
                   f"{_nw(s['max_nw'])} | {s['max_at']:02x} | {kit_cols} |")
    out += ["", "## Flow settings changed from ORFS's defaults", "",
            "| setting | default | why |", "|---|---|---|"]
    for s in fig["settings"]:
        out.append(f"| {s['setting']} | {s['default']} | {s['why']} |")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ reading it back
def _rows(text, header):
    """The table rows (lists of cells) of the table whose header row starts with header."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.startswith(header):
            rows = []
            for row in lines[i + 2:]:
                if not row.startswith("|"):
                    break
                rows.append([c.strip().strip("`") for c in row.strip().strip("|").split("|")])
            return rows
    raise ValueError(f"hdreport: no table '{header}' in the report")


def read(text):
    """The figures of a report's text (what compare() holds)."""
    area = {r[0]: float(r[1]) for r in _rows(text, "| | um2 |")}
    paths_ = {}
    for r in _rows(text, "| corner | RC | check |"):
        paths_[(r[0], r[2])] = {"rc": r[1], "start": r[3], "end": r[4], "arrival_ns": float(r[5]),
                                "delay_ns": float(r[6]), "slack_ns": float(r[7])}
    leak = {}
    for r in _rows(text, "| corner | states |"):
        leak[r[0]] = {"states": int(r[1]), "min_nw": float(r[2]), "park": int(r[3], 16), "mean_nw": float(r[4]),
                      "max_nw": float(r[5]), "max_at": int(r[6], 16)}
        if r[7] != "-":
            leak[r[0]]["kit"] = {"min_nw": float(r[7]), "mean_nw": float(r[8]), "max_nw": float(r[9])}
    return {"area": area, "paths": paths_, "leakage": leak}


FIGURE_TABLES = ("| | um2 |", "| corner | RC | check |", "| corner | states |")


def frame(text):
    """The report's text without the rows of its figure tables: the prose and the flow
    settings, which a rebuild must give word for word."""
    lines, out, skip = text.splitlines(), [], False
    for i, line in enumerate(lines):
        if any(line.startswith(h) for h in FIGURE_TABLES):
            skip = True
            out.append(line)
            continue
        if skip and line.startswith("|---"):
            out.append(line)
            continue
        if skip and line.startswith("|"):
            continue
        skip = False
        out.append(line)
    return "\n".join(out) + "\n"


def _off(measured, reference, rel=RELATIVE):
    return abs(measured - reference) > rel * abs(reference)


def compare(committed, fresh, per_state=None):
    """Misses of the committed report's figures (read()) against a rebuild's (figures()):
    areas exactly; each path's start, end and RC by name, arrival and delay within
    RELATIVE; for each corner the rebuild has, min, mean and max within RELATIVE, and the
    committed PARK's state (per_state[corner]: {state: nW} of the rebuild) within RELATIVE
    of the rebuild's minimum. A corner, area or path the rebuild has and the report lacks
    is a miss."""
    miss = []
    for name in AREAS:
        c, f = committed["area"].get(name), fresh["area"][name]
        if c is None or f"{c:.2f}" != f"{f:.2f}":
            miss.append(f"area {name}: committed {c}, rebuilt {f:.2f} um2")
    for key, f in fresh["paths"].items():
        c = committed["paths"].get(key)
        if c is None:
            miss.append(f"path {key}: not in the report")
            continue
        for n in ("start", "end", "rc"):
            if c[n] != f[n]:
                miss.append(f"path {key} {n}: committed {c[n]}, rebuilt {f[n]}")
        for n in ("arrival_ns", "delay_ns"):
            if _off(c[n], f[n]):
                miss.append(f"path {key} {n}: committed {c[n]}, rebuilt {f[n]:.4f} (over {RELATIVE:.0%})")
    for corner, f in fresh["leakage"].items():
        c = committed["leakage"].get(corner)
        if c is None:
            miss.append(f"leakage {corner}: not in the report")
            continue
        if c["states"] != f["states"]:
            miss.append(f"leakage {corner}: committed over {c['states']} states, rebuilt over {f['states']}")
        for n in ("min_nw", "mean_nw", "max_nw"):
            if _off(c[n], f[n]):
                miss.append(f"leakage {corner} {n}: committed {c[n]}, rebuilt {f[n]:.5g} nW (over {RELATIVE:.0%})")
        if per_state is not None:
            at = per_state[corner].get(c["park"])
            if at is None or _off(at, f["min_nw"]):
                miss.append(f"leakage {corner}: committed PARK {c['park']:02x} leaks {at} nW in the rebuild, "
                            f"the minimum is {f['min_nw']:.5g} nW at {f['park']:02x}")
    return miss


# ------------------------------------------------------------------ the run
def sweep(corners, out=None):
    """{corner: (per_state {v: nW}, kit {v: nW})} of the sleep-leakage bench on the hd
    build's routed netlist, all 256 states."""
    from . import sleepleak
    res = sleepleak.sweep(hdbuild.final_dir() / f"{hdbuild.TOP}.v", corners=list(corners), out=out)
    return {c: per_state(res, c) for c in corners}


def per_state(summary, corner):
    """({state: nW}, {state: kit Liberty nW}) of one corner of a sleepleak summary."""
    st = summary["corners"][corner]["states"]
    return ({int(k, 16): s["nw"] for k, s in st.items()}, {int(k, 16): s["liberty_nw"] for k, s in st.items()})


def build(corners=HOLD_CORNERS, hd=None, leak=None):
    """The report's text from the last hd build (hdbuild.results()) and the sweep of the
    given corners (run here unless leak is given)."""
    hd = hd or hdbuild.results()
    leak = leak if leak is not None else sweep(corners)
    fig = figures(hd, {c: leak_figures(*leak[c]) for c in corners})
    return fig, text(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--update", action="store_true", help=f"write {REPORT.relative_to(paths.ROOT)}")
    ap.add_argument("--corner", nargs="+", default=list(HOLD_CORNERS))
    a = ap.parse_args(argv)
    kit.check()
    fig, txt = build(tuple(a.corner))
    out = run_folder()
    out.mkdir(parents=True, exist_ok=True)
    (out / REPORT.name).write_text(txt)
    if a.update:
        if tuple(a.corner) != HOLD_CORNERS:
            sys.exit("hdreport: --update writes every corner; give no --corner")
        REPORT.write_text(txt)
        print(f"hdreport: wrote {REPORT.relative_to(paths.ROOT)}")
        return 0
    if not REPORT.is_file():
        print(f"hdreport: no {REPORT.relative_to(paths.ROOT)}: make update-hd-report")
        return 1
    miss = compare(read(REPORT.read_text()), fig)
    for m in miss:
        print(f"hdreport: {m}")
    print(f"hdreport: {out / REPORT.name} against {REPORT.relative_to(paths.ROOT)}: "
          f"{'agrees' if not miss else f'{len(miss)} misses'}")
    return 1 if miss else 0


if __name__ == "__main__":
    sys.exit(main())
