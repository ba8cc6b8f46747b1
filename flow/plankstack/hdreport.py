"""reports/pl_bshift8_hd.md: the hd baseline of pl_bshift8 in one short report,
the figures the tiled macro will stand beside; every state's leakage beside it
in reports/pl_bshift8_hd_leakage.csv.

From the hd build (plankstack.hdbuild: ORFS on sky130hd, then the project's sign-off)
and the sleep-leakage bench (plankstack.sleepleak, all 256 parked states per corner):
  - die, core and cell area (um2);
  - the worst setup path at tt and ss (start, end, arrival, delay, slack) and the worst
    hold check at tt, ss and ff, OpenSTA on the OpenRCX SPEF of each corner;
  - the sleep leakage per corner: the minimum with its PARK, the mean and the maximum
    over the 256 states, the kit's Liberty for the same states beside it (reference);
  - the flow settings changed from ORFS's defaults, with why (hdbuild.FLOW_SETTINGS).

The committed files change only through `make update-hd-report`. `make hd-report`
rebuilds everything and holds the committed figures to it (compare()); CI
(tests/test_hd_report.py) rebuilds the hd build and CI_STATES states at CI_CORNERS
(ci_states()). The limits: areas exactly (to the report's 0.01 um2); start, end and RC
of each path by name; arrival and delay within RELATIVE (1 %);
leakage min, mean and max within RELATIVE where all 256 states are rebuilt, else each
rebuilt state within RELATIVE of its committed figure; the committed PARK's state within
RELATIVE of the rebuilt minimum; and the report's summary rows are what its per-state
table gives (summary_misses()).

    PYTHONPATH=flow python3 -m plankstack.hdreport [--update] [--corner tt ...]
"""
import argparse
import csv
import io
import sys

from . import hdbuild, kit, paths, provenance

REPORT = paths.ROOT / "reports" / f"{hdbuild.TOP}_hd.md"
LEAKAGE_CSV = REPORT.with_name(f"{hdbuild.TOP}_hd_leakage.csv")   # every state's figure, per corner
RELATIVE = 0.01                     # path times and leakage, committed against regenerated
SETUP_CORNERS = ("tt", "ss")        # worst setup path reported (the function corners)
HOLD_CORNERS = ("tt", "ss", "ff")   # worst hold check and sleep leakage reported
AREAS = ("die", "core", "cells")
NSTATES = 256
# What CI re-simulates (tests/test_hd_report.py, tests/test_sleepleak.py): a count of
# states at one corner, drawn with a fixed seed, always with 00, ff, the RTL's PARK and
# the committed minimum's and maximum's states. The whole sweep (3 x 256 operating points
# of the routed build, about 7 s each on one core) does not fit CI's 60 minutes on 2
# cores beside everything else.
CI_CORNERS = ("tt",)
CI_STATES = 32


def run_folder():
    return paths.BUILD / "hd" / "report"


# ------------------------------------------------------------------ the figures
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


def figures(hd, leak):
    """The report's figures from hdbuild.results() and leak {corner: (per_state {v: nW},
    kit {v: nW})}: {"area": {name: um2}, "paths": {(corner, check): {...}}, "leakage":
    {corner: leak_figures()}, "per_state": leak, ...}."""
    area = {"die": round(hd["die_area_um2"], 2), "core": round(hd["core_area_um2"], 2),
            "cells": round(hd["cell_area_um2"], 2)}
    paths_ = {}
    for corner in HOLD_CORNERS:
        for check in (("setup",) if corner in SETUP_CORNERS else ()) + ("hold",):
            p = hd["sta"][corner][check]
            paths_[(corner, check)] = {"start": p["startpoint"], "end": p["endpoint"],
                                       "arrival_ns": p["arrival_ns"], "delay_ns": p["path_delay_ns"],
                                       "slack_ns": p["slack_ns"], "rc": hd["sta"][corner]["rc"]}
    if hd["bad_point_cells"]:
        # hdbuild refuses such a build (its delay cells are kept out for this reason)
        raise SystemExit(f"hdreport: the hd build holds cells at the kit model's bad point: {hd['bad_point_cells']}")
    # each state as the per-state table prints it, so the summary rows are the table's
    leak = {c: tuple({v: float(_nw(x)) for v, x in d.items()} for d in leak[c]) for c in leak}
    return {"area": area, "area_counts": hd["cell_area_counts"], "paths": paths_,
            "leakage": {c: leak_figures(*leak[c]) for c in leak}, "per_state": leak, "park": hd["park"],
            "settings": hd["flow_settings"]}


# ------------------------------------------------------------------ the report
def _ns(x):
    return f"{x:.4f}"


def _nw(x):
    return f"{x:.5g}"


UPDATE = "make update-hd-report"


def report_inputs():
    """The files the report's figures are made from (its run line's digest,
    plankstack.provenance): the RTL, the ORFS design configuration (flow/hd), the sign-off
    folder (SDC, derates, conventions), the spec, and the kit's Liberty of each corner,
    LEF and SPICE (the sleep bench's). The ORFS platform's own files are the machine's,
    not named here."""
    from . import kitchar, sleepleak
    files = sorted((paths.ROOT / "rtl").glob("*.v")) + sorted((paths.ROOT / "flow" / "hd").glob("*"))
    files += sorted(p for p in paths.SIGNOFF.iterdir() if p.is_file()) + [paths.SPEC]
    files += [sleepleak.liberty_path(c) for c in ("tt", "ss", "ff")]
    return files + [kitchar.kit_lef_path(), sleepleak.default_spice()]


def text(fig):
    top = hdbuild.TOP
    out = [f"# {top} on sky130_fd_sc_hd: the baseline", "",
           f"The RTL of ../shared/spec/macro.md (rtl/{top}.v, PARK = {fig['park']:02x}) built on the kit's",
           "sky130_fd_sc_hd by Yosys and OpenROAD (OpenROAD-flow-scripts, platform sky130hd) with the",
           "project's SDC and derates (flow/signoff), and signed off by the project's own flows",
           "(`plankstack.hdbuild`: OpenRCX and OpenSTA per corner, Magic drc(full) and the kit's KLayout",
           "deck, Magic extraction and netgen, Icarus on the routed netlist). Written by",
           "`make update-hd-report` (`plankstack.hdreport`) with every state's leakage in",
           f"{LEAKAGE_CSV.name}; `make hd-report` rebuilds both and holds these figures to the rebuild:",
           f"areas exactly, path times and leakage within {RELATIVE:.0%}.", "",
           provenance.run_line(UPDATE, report_inputs(), "the RTL, the ORFS design configuration, the "
                               "project's SDC, derates and sign-off conventions, the spec, and the kit's "
                               "Liberty, LEF and SPICE of sky130_fd_sc_hd"), "",
           "## Area", "",
           "| | um2 |", "|---|---|"]
    out += [f"| {name} | {fig['area'][name]:.2f} |" for name in AREAS]
    out += ["", f"Cells: as OpenROAD's design area counts them, {fig['area_counts']}.", "",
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
            "ngspice on the kit's cell SPICE (`plankstack.sleepleak`). The kit's Liberty leakage of the",
            "same states beside it, for reference only. No cell of the build holds the kit model's bad point",
            "(sky130_fd_pr__pfet_01v8_hvt, W = 0.42 um, L = 0.45 to 0.5 um, which leaks microamps at ss):",
            "the kit's delay cells, where it is, are kept out of the build. nW.", "",
            "| corner | states | min | at PARK | mean | max | at Dq | kit Liberty min | mean | max |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, s in fig["leakage"].items():
        k = s["kit"]
        out.append(f"| {corner} | {s['states']} | {_nw(s['min_nw'])} | {s['park']:02x} | {_nw(s['mean_nw'])} | "
                   f"{_nw(s['max_nw'])} | {s['max_at']:02x} | {_nw(k['min_nw'])} | {_nw(k['mean_nw'])} | "
                   f"{_nw(k['max_nw'])} |")
    out += ["", "## Flow settings changed from ORFS's defaults", "",
            "| setting | default | why |", "|---|---|---|"]
    for s in fig["settings"]:
        out.append(f"| {s['setting']} | {s['default']} | {s['why']} |")
    return "\n".join(out) + "\n"


def csv_text(per_state):
    """Every state's leakage, nW: dq, then <corner>_nw and <corner>_kit_nw per corner."""
    corners = list(per_state)
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(["dq"] + [f"{c}_nw" for c in corners] + [f"{c}_kit_nw" for c in corners])
    for v in sorted(per_state[corners[0]][0]):
        w.writerow([f"{v:02x}"] + [_nw(per_state[c][0][v]) for c in corners] +
                   [_nw(per_state[c][1][v]) for c in corners])
    return buf.getvalue()


def read_csv(text_):
    """{corner: ({v: nW}, {v: kit nW})} of a per-state table."""
    rows = list(csv.DictReader(io.StringIO(text_)))
    corners = [k[:-3] for k in rows[0] if k.endswith("_nw") and not k.endswith("_kit_nw")]
    return {c: ({int(r["dq"], 16): float(r[f"{c}_nw"]) for r in rows},
                {int(r["dq"], 16): float(r[f"{c}_kit_nw"]) for r in rows}) for c in corners}


# ------------------------------------------------------------------ reading it back
FIGURE_TABLES = ("| | um2 |", "| corner | RC | check |", "| corner | states |")


def _rows(text_, header):
    """The rows (lists of cells) of the table whose header row starts with header."""
    lines = text_.splitlines()
    for i, line in enumerate(lines):
        if line.startswith(header):
            rows = []
            for row in lines[i + 2:]:
                if not row.startswith("|"):
                    break
                rows.append([c.strip().strip("`") for c in row.strip().strip("|").split("|")])
            return rows
    raise ValueError(f"hdreport: no table '{header}' in the report")


def read(text_, csv_=None):
    """The figures of a report's text and its per-state table's text (what compare() holds)."""
    area = {r[0]: float(r[1]) for r in _rows(text_, FIGURE_TABLES[0])}
    paths_ = {}
    for r in _rows(text_, FIGURE_TABLES[1]):
        paths_[(r[0], r[2])] = {"rc": r[1], "start": r[3], "end": r[4], "arrival_ns": float(r[5]),
                                "delay_ns": float(r[6]), "slack_ns": float(r[7])}
    leak = {}
    for r in _rows(text_, FIGURE_TABLES[2]):
        leak[r[0]] = {"states": int(r[1]), "min_nw": float(r[2]), "park": int(r[3], 16), "mean_nw": float(r[4]),
                      "max_nw": float(r[5]), "max_at": int(r[6], 16),
                      "kit": {"min_nw": float(r[7]), "mean_nw": float(r[8]), "max_nw": float(r[9])}}
    return {"area": area, "paths": paths_, "leakage": leak, "per_state": read_csv(csv_) if csv_ else {}}


def committed():
    """The committed report's figures (read()), or None where a file is missing."""
    if not (REPORT.is_file() and LEAKAGE_CSV.is_file()):
        return None
    return read(REPORT.read_text(), LEAKAGE_CSV.read_text())


def frame(text_):
    """The report's text without the rows of its figure tables and its run line
    (plankstack.provenance): the prose and the flow settings, which a rebuild must give
    word for word."""
    out, skip = [], False
    for line in provenance.without(text_).splitlines():
        if any(line.startswith(h) for h in FIGURE_TABLES):
            skip = True
        elif skip and line.startswith("|") and not line.startswith("|---"):
            continue
        elif not line.startswith("|"):
            skip = False
        out.append(line)
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ holding them to a rebuild
def _off(measured, reference, rel=RELATIVE):
    return abs(measured - reference) > rel * abs(reference)


def _same(a, b):
    """Equal as the report prints them."""
    return _nw(a) == _nw(b)


def summary_misses(c):
    """The committed summary rows against the committed per-state table (read()): each
    corner's min, PARK, mean, max and its state, of ours and of the kit's Liberty, are
    what the table gives, as printed; a corner in one and not the other is a miss."""
    miss = []
    if set(c["leakage"]) != set(c["per_state"]):
        miss.append(f"leakage corners: report {sorted(c['leakage'])}, per-state table {sorted(c['per_state'])}")
    for corner in set(c["leakage"]) & set(c["per_state"]):
        row, (per, kit_) = c["leakage"][corner], c["per_state"][corner]
        want = leak_figures(per, kit_)
        if row["states"] != len(per) or len(per) != NSTATES:
            miss.append(f"leakage {corner}: {row['states']} states in the report, {len(per)} in the table")
        for n in ("min_nw", "mean_nw", "max_nw"):
            if not _same(row[n], want[n]):
                miss.append(f"leakage {corner} {n}: report {row[n]}, table {_nw(want[n])}")
            if not _same(row["kit"][n], want["kit"][n]):
                miss.append(f"leakage {corner} kit {n}: report {row['kit'][n]}, table {_nw(want['kit'][n])}")
        for n in ("park", "max_at"):
            if per[row[n]] != per[want[n]]:
                miss.append(f"leakage {corner} {n}: report {row[n]:02x}, table {want[n]:02x}")
    return miss


def compare(c, fresh):
    """Misses of the committed figures c (read()) against a rebuild's fresh (figures(),
    or read() of another report): see the module doc. A corner, area or path the rebuild
    has and the report lacks is a miss."""
    miss = []
    for name in AREAS:
        a, f = c["area"].get(name), fresh["area"][name]
        if a is None or f"{a:.2f}" != f"{f:.2f}":
            miss.append(f"area {name}: committed {a}, rebuilt {f:.2f} um2")
    for key, f in fresh["paths"].items():
        p = c["paths"].get(key)
        if p is None:
            miss.append(f"path {key}: not in the report")
            continue
        for n in ("start", "end", "rc"):
            if p[n] != f[n]:
                miss.append(f"path {key} {n}: committed {p[n]}, rebuilt {f[n]}")
        for n in ("arrival_ns", "delay_ns"):
            if _off(p[n], f[n]):
                miss.append(f"path {key} {n}: committed {p[n]}, rebuilt {f[n]:.4f} (over {RELATIVE:.0%})")
    for corner, f in fresh["leakage"].items():
        row = c["leakage"].get(corner)
        if row is None or corner not in c["per_state"]:
            miss.append(f"leakage {corner}: not in the report")
            continue
        per_c = c["per_state"][corner][0]
        per_f = fresh["per_state"][corner][0] if corner in fresh.get("per_state", {}) else None
        if f["states"] == NSTATES:
            for n in ("min_nw", "mean_nw", "max_nw"):
                if _off(row[n], f[n]):
                    miss.append(f"leakage {corner} {n}: committed {row[n]}, rebuilt {_nw(f[n])} nW "
                                f"(over {RELATIVE:.0%})")
        if per_f is not None:
            for v in sorted(per_f):
                if _off(per_c[v], per_f[v]):
                    miss.append(f"leakage {corner} state {v:02x}: committed {per_c[v]}, rebuilt {_nw(per_f[v])} nW "
                                f"(over {RELATIVE:.0%})")
            at = per_f.get(row["park"])
            if at is None or _off(at, f["min_nw"]):
                miss.append(f"leakage {corner}: committed PARK {row['park']:02x} leaks {at} nW in the rebuild, "
                            f"the rebuilt minimum is {_nw(f['min_nw'])} nW at {f['park']:02x}")
    return miss


# ------------------------------------------------------------------ the run
def ci_states(corner=CI_CORNERS[0], count=CI_STATES):
    """The states CI re-simulates: 00, ff, the RTL's PARK and, where committed, the
    minimum's and maximum's states of corner, then a fixed-seed draw up to count."""
    from . import bshift_model, sleepleak
    always = {0x00, 0xFF, bshift_model.rtl_park()}
    c = committed()
    if c and corner in c["leakage"]:
        always |= {c["leakage"][corner]["park"], c["leakage"][corner]["max_at"]}
    return sleepleak.sample_states(count, always=tuple(sorted(always)))


def per_state(summary, corner):
    """({state: nW}, {state: kit Liberty nW}) of one corner of a sleepleak summary."""
    st = summary["corners"][corner]["states"]
    return ({int(k, 16): s["nw"] for k, s in st.items()}, {int(k, 16): s["liberty_nw"] for k, s in st.items()})


def sweep(corners, states=None, out=None):
    """{corner: (per_state, kit)} of the sleep-leakage bench on the hd build's routed
    netlist (states: default all 256)."""
    from . import sleepleak
    res = sleepleak.sweep(hdbuild.final_dir() / f"{hdbuild.TOP}.v", corners=list(corners), states=states, out=out)
    return {c: per_state(res, c) for c in corners}


def build(corners=HOLD_CORNERS, hd=None, leak=None):
    """(figures, report text) from the last hd build (hdbuild.results()) and the sweep
    of the given corners (run here, all 256 states, unless leak is given)."""
    hd = hd or hdbuild.results()
    leak = leak if leak is not None else sweep(corners)
    fig = figures(hd, {c: leak[c] for c in corners})
    return fig, text(fig)


def _rel(p):
    return p.relative_to(paths.ROOT) if p.is_relative_to(paths.ROOT) else p


# CI's sample of the sleep-leakage bench (make hd-ci-leak), in a run folder of its own
# (a full `make sleepleak` summary in build/sleepleak is left as it is).
CI_LEAK_OUT = paths.BUILD / "sleepleak" / "tests"


def ci_sweep():
    """The sleep-leakage bench on the hd build's routed netlist at the states CI
    re-simulates (ci_states) and CI_CORNERS: sleepleak.sweep's summary (cached by its
    inputs: the tests read what make hd-ci-leak ran)."""
    from . import hdbuild, sleepleak
    hdbuild.results()       # the sweep runs on today's build, never on an older one
    return sleepleak.sweep(hdbuild.final_dir() / f"{hdbuild.TOP}.v", list(CI_CORNERS), states=ci_states(),
                           out=CI_LEAK_OUT)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--update", action="store_true",
                    help=f"write {_rel(REPORT)} and {_rel(LEAKAGE_CSV)}")
    ap.add_argument("--corner", nargs="+", default=list(HOLD_CORNERS))
    ap.add_argument("--ci-sweep", action="store_true",
                    help="only run CI's sample of the sleep-leakage bench (ci_sweep)")
    a = ap.parse_args(argv)
    kit.check()
    if a.ci_sweep:
        ci_sweep()
        print(f"hdreport: CI's sleep-leakage sample in {_rel(CI_LEAK_OUT)}")
        return 0
    if a.update and tuple(a.corner) != HOLD_CORNERS:
        sys.exit("hdreport: --update writes every corner; give no --corner")
    fig, txt = build(tuple(a.corner))
    out = run_folder()
    out.mkdir(parents=True, exist_ok=True)
    (out / REPORT.name).write_text(txt)
    (out / LEAKAGE_CSV.name).write_text(csv_text(fig["per_state"]))
    if a.update:
        REPORT.write_text(txt)
        LEAKAGE_CSV.write_text(csv_text(fig["per_state"]))
        print(f"hdreport: wrote {_rel(REPORT)} and {_rel(LEAKAGE_CSV)}")
        return 0
    c = committed()
    if c is None:
        print(f"hdreport: no {_rel(REPORT)} or {LEAKAGE_CSV.name}: make update-hd-report")
        return 1
    miss = summary_misses(c) + compare(c, fig)
    if frame(REPORT.read_text()) != frame(txt):
        miss.append("the report's prose or flow settings differ from the rebuild's")
    for m in miss:
        print(f"hdreport: {m}")
    print(f"hdreport: {out / REPORT.name} against {_rel(REPORT)}: "
          f"{'agrees' if not miss else f'{len(miss)} misses'}")
    return 1 if miss else 0


if __name__ == "__main__":
    sys.exit(main())
