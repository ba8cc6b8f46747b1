"""Magic DRC (style drc(full)) and the kit's KLayout deck on the abutment test structures.

Magic: flow/magic/drc_magic.tcl, one session for all structures; the count is the sum
over `drc listall why` (toolchain.md sec. 1). Magic alone has the tap and latch-up rules
(nwell.4, LU.*).
KLayout: $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc run ONCE over the GDS that
holds every structure side by side (its fixed cost is about 4.5 s), with the rule groups
feol=1 beol=1 offgrid=1 (all three are off by default in the deck); seal (seal ring) and
floating_met (met1 touching no via) are opt-in, for whole chips, not cells, and stay off;
the deck's sram_exclude default (rules waived for cells named like sram) is left as is.
Items are counted per category with klayout.rdb and attributed to the structures.

Rule names: Magic writes metN.x where the kit's manual and the KLayout deck write mN.x;
both are reported under the manual's name (li.3, m1.2, ...).

    PYTHONPATH=flow python3 -m plankstack.drc      # builds GDS, checks all, rc 1 on any error
"""
import collections
import os
import re
import sys
from pathlib import Path

from . import gds, kit, paths, runcache, tools

# The deck's rule groups: which this flow turns on, and why the others stay off.
KLAYOUT_GROUPS_ON = {"feol": "1", "beol": "1", "offgrid": "1"}
KLAYOUT_GROUPS_OFF = {"seal": "seal ring checks: for a whole chip, not for cells",
                      "floating_met": "metal touching no via: a cell's rails and pins connect only when placed"}
# The log line the deck prints when a group runs.
KLAYOUT_GROUP_LOG = {"feol": "FEOL section", "beol": "BEOL section", "offgrid": "OFFGRID-ANGLES section"}
KLAYOUT_THREADS = 2


def kit_rule_name(name):
    """Magic's metN.x is the manual's mN.x; other names are the same in both."""
    return re.sub(r"^met(\d)\.", r"m\1.", name)


def rule_of(message):
    """The rule name Magic puts in parentheses at the end of its message."""
    m = re.findall(r"\(([^()]+)\)", message)
    return kit_rule_name(m[-1].strip()) if m else message.strip()


def magic_drc(tops, run_dir, child_dirs):
    """Magic drc(full) on each top cell (.mag in run_dir; children found in child_dirs).

    Returns {top: {'total': n, 'rules': Counter(rule -> boxes), 'messages': {rule: text},
    'boxes': {rule: [(llx, lly, urx, ury) um]}}}."""
    kit.check()
    run_dir = Path(run_dir)
    dirs = [os.path.relpath(Path(d).resolve(), run_dir.resolve()) for d in child_dirs]
    plan = run_dir / "drc_magic_run.tcl"
    plan.write_text(
        "# written by plankstack.drc\n"
        f"set plk_cell_dirs {{{' '.join(dirs)}}}\n"
        f"set plk_tops {{{' '.join(tops)}}}\n"
        f"source {{{gds.MAGIC_DIR / 'drc_magic.tcl'}}}\n"
        "quit -noprompt\n")
    res = tools.magic(plan.name, run_dir, "drc_magic.log")
    return read_magic_output(res.stdout, tops, f"rc {res.returncode}; see {run_dir / 'drc_magic.log'}")


def read_magic_output(text, tops, where=""):
    """The per-top results of drc_magic.tcl's PLK_DRC_* lines (Magic's other output is
    its own chatter). A PLK_DRC line that does not parse, or names another top, a top
    without its PLK_DRC_TOTAL line, or a total other than the sum of its rules' counts
    stops the check."""
    out = {t: {"total": None, "rules": collections.Counter(), "messages": {}, "boxes": {}} for t in tops}
    for no, ln in enumerate(text.splitlines(), 1):
        f = ln.split("\t")
        if not f[0].startswith("PLK_DRC"):
            continue
        try:
            if f[1] not in out:
                raise ValueError(f"top {f[1]!r} was not checked")
            if f[0] == "PLK_DRC_WHY" and len(f) == 4:
                r = rule_of(f[3])
                out[f[1]]["rules"][r] += int(f[2])
                out[f[1]]["messages"][r] = f[3]
            elif f[0] == "PLK_DRC_BOX" and len(f) == 4:
                box = tuple(float(v) for v in f[3].split())
                if len(box) != 4:
                    raise ValueError("a box is four numbers")
                out[f[1]]["boxes"].setdefault(rule_of(f[2]), []).append(box)
            elif f[0] == "PLK_DRC_TOTAL" and len(f) == 3:
                out[f[1]]["total"] = int(f[2])
            else:
                raise ValueError("not a PLK_DRC line of drc_magic.tcl")
        except (IndexError, ValueError) as e:
            raise SystemExit(f"drc: Magic's output line {no} does not parse ({e}): {ln!r}; {where}") from None
    for t, r in out.items():
        if r["total"] is None:
            raise SystemExit(f"drc: Magic gave no result for {t}; {where}")
        if r["total"] != sum(r["rules"].values()):
            raise SystemExit(f"drc: Magic total for {t} disagrees with its per-rule counts; {where}")
    return out


def structure_cells(gds_path):
    """{cell: set of all cells in its hierarchy, itself included} for every cell of a GDS."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds_path))
    under = {}
    for c in ly.each_cell():
        under[c.name] = {c.name} | {ly.cell(i).name for i in c.called_cells()}
    return under


def klayout_drc(gds_path, top, report, regions=None):
    """The kit deck on gds_path/top with feol, beol and offgrid on.

    regions: {structure: (x0, y0, x1, y1) um} placed in top, to attribute each item.
    Returns {'groups_ran': [...], 'rules': Counter(category -> items), 'by_structure':
    {structure: Counter}, 'items': [(rule, cell, bbox um, [structures])], 'report': path}."""
    kit.check()
    gds_path, report = Path(gds_path).resolve(), Path(report).resolve()
    report.unlink(missing_ok=True)
    cmd = ["klayout", "-b", "-r", str(kit.klayout_deck()),
           "-rd", f"input={gds_path}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
           "-rd", f"thr={KLAYOUT_THREADS}"]
    for g, v in KLAYOUT_GROUPS_ON.items():
        cmd += ["-rd", f"{g}={v}"]
    log = report.with_suffix(".log")
    res = tools.run(cmd, report.parent, log)
    if res.returncode != 0 or not report.is_file():
        raise SystemExit(f"drc: KLayout failed (rc {res.returncode}); see {log}")
    groups = [g for g, line in KLAYOUT_GROUP_LOG.items() if line in res.stdout]
    missing = sorted(set(KLAYOUT_GROUPS_ON) - set(groups))
    if missing:
        raise SystemExit(f"drc: the KLayout deck did not run the groups {missing}; see {log}")
    return dict(read_lyrdb(report, gds_path, top, regions), groups_ran=groups)


def read_lyrdb(report, gds_path, top, regions=None):
    """klayout_drc's figures from the deck's report database: one that is missing, does
    not load, or holds no rule category (the deck writes every one it checks) stops the
    check."""
    import klayout.rdb as rdb
    report = Path(report)
    if not report.is_file():
        raise SystemExit(f"drc: no KLayout report {report}")
    db_ = rdb.ReportDatabase("")
    try:
        db_.load(str(report))
    except Exception as e:          # KLayout's own error type: the file is not a report database
        raise SystemExit(f"drc: the KLayout report {report} does not load: {e}") from None
    if not any(True for _ in db_.each_category()):
        raise SystemExit(f"drc: the KLayout report {report} holds no rule category: not the deck's report")
    regions = regions or {top: None}
    under = structure_cells(gds_path)
    rules = collections.Counter()
    by_structure = {s: collections.Counter() for s in regions}
    items = []
    for it in db_.each_item():
        rule = db_.category_by_id(it.category_id()).name()
        cell = db_.cell_by_id(it.cell_id()).name()
        boxes = [v.box() if v.is_box() else v.polygon().bbox() if v.is_polygon() else
                 v.edge_pair().bbox() if v.is_edge_pair() else v.edge().bbox() if v.is_edge() else None
                 for v in it.each_value()]
        boxes = [b for b in boxes if b is not None]
        bbox = boxes[0] if boxes else None
        for b in boxes[1:]:
            bbox = bbox + b
        rules[rule] += 1
        if cell == top:
            # an item drawn in the top itself: the structure whose area holds it
            hit = [s for s, r in regions.items()
                   if r is None or (bbox is not None and r[0] - 1 <= bbox.center().x <= r[2] + 1
                                    and r[1] - 1 <= bbox.center().y <= r[3] + 1)]
        else:
            # an item KLayout keeps inside a cell holds for every structure that uses it
            hit = [s for s in regions if cell in under.get(s, {s})] or [top]
        for s in hit:
            by_structure.setdefault(s, collections.Counter())[rule] += 1
        items.append((rule, cell, None if bbox is None else (bbox.left, bbox.bottom, bbox.right, bbox.top), hit))
    categories = sum(1 for _ in db_.each_category())
    return {"categories": categories, "rules": rules,
            "by_structure": by_structure, "items": items, "report": report}


def structures_inputs(built, names, regions):
    """The fingerprint (plankstack.runcache) of what check_structures reads: the GDS
    build's own fingerprint (every cell's .mag and summary, the plan; gds.build_inputs),
    the bytes of the structures and of the combined GDS it wrote, the structures and
    their regions, the Magic script, the kit's Magic set-up and KLayout deck, and the
    modules (this one holds the deck's rule groups and threads)."""
    h = runcache.Inputs("drc structures")
    h.modules(sys.modules[__name__], gds, tools)
    h.file("drc_magic.tcl", gds.MAGIC_DIR / "drc_magic.tcl")
    h.kit_magic()
    h.file("kit klayout deck", kit.klayout_deck())
    h.text("gds inputs", built.get("inputs") or "")
    for n in names:
        st = built["structures"][n]
        h.file(f"{n} mag", st["mag"])
        h.file(f"{n} gds", st["gds"])
    h.file("combined gds", built["combined"]["gds"])
    h.data("structures", [names, built["combined"]["top"], regions])
    return h.hexdigest()


def _result_of(data):
    """check_structures' result from its JSON: the types the checks compute (Counters,
    tuples, the report's Path), so a kept result reads like a computed one."""
    C = collections.Counter
    mag = {t: {"total": r["total"], "rules": C(r["rules"]), "messages": r["messages"],
               "boxes": {k: [tuple(b) for b in v] for k, v in r["boxes"].items()}}
           for t, r in data["magic"].items()}
    k = data["klayout"]
    kl = {"groups_ran": k["groups_ran"], "categories": k["categories"], "rules": C(k["rules"]),
          "by_structure": {s: C(c) for s, c in k["by_structure"].items()},
          "items": [(rule, cell, None if bb is None else tuple(bb), hit) for rule, cell, bb, hit in k["items"]],
          "report": Path(k["report"])}
    return {"magic": mag, "klayout": kl}


def check_structures(built, run_dir=None):
    """Magic on every structure, KLayout once on the combined GDS, in run_dir (default
    build/drc/structures, `make drc`'s). Returns {'magic': {structure: ...}, 'klayout':
    {...}} (see magic_drc and klayout_drc). Kept while the inputs are byte-identical
    (structures_inputs; plankstack.runcache): `make drc` checks, the tests read."""
    run_dir = Path(run_dir or paths.run_dir("drc", "structures")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    names = list(built["structures"])
    child_dirs = [built["out_dir"]]
    comb = built["combined"]
    regions = {}
    for n, s in built["structures"].items():
        ox, oy = comb["offsets_um"][n]
        x0, y0, x1, y1 = s["bbox_um"]
        regions[n] = (x0 + ox, y0 + oy, x1 + ox, y1 + oy)
    with tools.locked(run_dir):
        fp = structures_inputs(built, names, regions)
        kept = runcache.kept(run_dir, "drc", fp)
        if kept is not None:
            print(f"drc: {len(names)} structures: kept, their inputs are byte-identical", flush=True)
            return _result_of(kept)
        runcache.forget(run_dir, "drc")
        mag = magic_drc(names, run_dir, child_dirs)
        kl = klayout_drc(comb["gds"], comb["top"], run_dir / f"{comb['top']}.lyrdb", regions)
        data = runcache.as_json({"magic": mag, "klayout": kl})
        outputs = [run_dir / "drc_magic.log", kl["report"], kl["report"].with_suffix(".log")]
        return _result_of(runcache.keep(run_dir, "drc", fp, data, outputs))


def errors(result):
    """Total Magic boxes plus KLayout items."""
    return sum(r["total"] for r in result["magic"].values()) + sum(result["klayout"]["rules"].values())


def summary(result):
    lines = []
    for top, r in result["magic"].items():
        lines.append(f"magic drc(full)  {top:14s} {r['total']:4d}")
        for rule, n in sorted(r["rules"].items()):
            lines.append(f"    {rule:12s} {n:4d}  {r['messages'][rule]}")
            for b in r["boxes"].get(rule, [])[:8]:
                lines.append(f"        at ({b[0]:.3f}, {b[1]:.3f}) - ({b[2]:.3f}, {b[3]:.3f}) um")
    kl = result["klayout"]
    lines.append(f"klayout sky130A_mr.drc groups ran: {', '.join(kl['groups_ran'])} "
                 f"({kl['categories']} rule categories; off: {', '.join(KLAYOUT_GROUPS_OFF)}); "
                 f"report {kl['report']}")
    for s, c in kl["by_structure"].items():
        lines.append(f"klayout          {s:14s} {sum(c.values()):4d}")
        for rule, n in sorted(c.items()):
            lines.append(f"    {rule:12s} {n:4d}")
    for rule, cell, bbox, hit in kl["items"][:40]:
        where = "" if bbox is None else f"({bbox[0]:.3f}, {bbox[1]:.3f}) - ({bbox[2]:.3f}, {bbox[3]:.3f}) um"
        lines.append(f"    item {rule:12s} in cell {cell} {where}")
    return "\n".join(lines)


def main(argv=None):
    a = gds.parse_build_args(argv, "Magic and KLayout DRC of the abutment structures")
    kit.check()
    progress = tools.Progress("drc", 2)
    with progress.step("GDS of every cell and structure (magic)"):
        built = gds.build(a.cells, a.out)
    with progress.step(f"magic drc(full) and the KLayout deck on {len(built['structures'])} structures"):
        result = check_structures(built)
    print(summary(result))
    n = errors(result)
    print(f"DRC errors: {n}")
    return 1 if n else 0


if __name__ == "__main__":
    sys.exit(main())
