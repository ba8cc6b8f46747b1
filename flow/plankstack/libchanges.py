"""What changed in the committed Liberty between a revision of the tree and the files
now in cells/: per cell, the largest change of each entry type over every corner, arc
and table point (reports/liberty_changes.md).

    python3 -m plankstack.libchanges REV [--write]

REV is the git revision of the earlier files (read with `git show`). Each entry type's
row gives the largest relative change (|new - old| / |old|) and where it stands, and the
largest absolute change; a table that is new or gone is named. The report's first lines
name the run: the command, REV, and the sha256 of the new files it read.
"""
import argparse
import hashlib
import subprocess
import sys

import numpy as np

from . import characterise as C
from . import kit, paths, tools
from . import liberty as L

REPORT = paths.ROOT / "reports" / "liberty_changes.md"
TABLES = C.TIME_TABLES + C.CONSTRAINT_TABLES + C.ENERGY_TABLES
ATTRS = C.CAPACITANCE_ATTRS + C.LEAKAGE_ATTRS + ("value",)
UNITS = {**{k: "ns" for k in C.TIME_TABLES + C.CONSTRAINT_TABLES}, **{k: "pJ" for k in C.ENERGY_TABLES},
         **{k: "pF" for k in C.CAPACITANCE_ATTRS}, "cell_leakage_power": "nW", "leakage_power": "nW"}


def figures(top):
    """{(entry type, where): value} of every measured figure of a Liberty (parsed): table
    values by group path and index point, capacitances and leakages by group path."""
    out = {}

    def walk(g, here):
        for it in g.items:
            if isinstance(it, L.Attr) and it.name in ATTRS:
                if it.name == "value" and g.kind != "leakage_power":
                    continue
                kind = "leakage_power" if it.name == "value" else it.name
                out[(kind, here)] = float(it.value)
        for s in g.groups():
            if s.kind.endswith("template"):
                continue
            sel = [f"{n} {s.attr(n)}" for n in ("related_pin", "when", "timing_type") if s.attr(n, None) is not None]
            where = f"{here}/{s.kind}" + (f"({L.unquote(s.args[0])})" if s.args and s.kind not in TABLES else "")
            where += f"[{', '.join(sel)}]" if sel else ""
            if s.kind in TABLES:
                t = L.Table.of(s)
                for (i, j), v in np.ndenumerate(t.values):
                    at = f"{t.index_1[i]:g} ns" + ("" if t.index_2 is None else f", {t.index_2[j]:g} pF")
                    out[(s.kind, f"{where} at {at}")] = float(v)
            else:
                walk(s, where)
    walk(top, "")
    return out


def cell_changes(old_texts, new_texts):
    """{entry type: (rel, abs, where, old, new)} over the corners ({libcorner: text})."""
    best = {}
    for lc in sorted(set(old_texts) | set(new_texts)):
        if lc not in old_texts or lc not in new_texts:
            best.setdefault("file", []).append(f"{lc}: {'new' if lc not in old_texts else 'gone'}")
            continue
        a, b = figures(L.parse(old_texts[lc])), figures(L.parse(new_texts[lc]))
        for key in sorted(set(a) | set(b)):
            kind, where = key
            if key not in a or key not in b:
                best.setdefault("entries", []).append(f"{lc} {kind} {where}: {'new' if key not in a else 'gone'}")
                continue
            x, y = a[key], b[key]
            rel = abs(y - x) / abs(x) if x else (0.0 if y == x else float("inf"))
            cur = best.get(kind)
            if cur is None or rel > cur[0] or (rel == cur[0] and abs(y - x) > cur[1]):
                best[kind] = (rel, abs(y - x), f"{lc}{where}", x, y)
    return best


def _git_show(rev, rel):
    r = subprocess.run(["git", "show", f"{rev}:{rel}"], cwd=paths.ROOT, capture_output=True, text=True)
    return r.stdout if r.returncode == 0 else None


def render(rev):
    conv = C.conventions()
    lcs = [C.corner(k, conv).libcorner for k in conv["liberty_corners"]]
    h = hashlib.sha256()
    cells = tools.cells()
    lines = [f"# What changed in the committed Liberty since {rev}", "",
             f"Made by `python3 -m plankstack.libchanges {rev} --write` from the files at {rev} (`git show`) and",
             "the files now in cells/ (sha256 of them all, in name order: {digest}).",
             "Per cell, each entry type's largest relative change over every corner, arc and table",
             "point, where it stands, and the largest absolute change (in the entry's unit).",
             "The time steps of every table run changed to error-controlled steps under tight",
             "tolerances (`characterise.STEP_LAW`); the sequential cells' bisections start from the",
             "committed figures (the same result); nothing else of the decks changed.", ""]
    for cell in cells:
        old, new = {}, {}
        for lc in lcs:
            rel = f"cells/{cell}/{cell}__{lc}.lib"
            text = (paths.ROOT / rel).read_text() if (paths.ROOT / rel).is_file() else None
            if text is not None:
                new[lc] = text
                h.update(rel.encode() + b"\0" + text.encode())
            before = _git_show(rev, rel)
            if before is not None:
                old[lc] = before
        ch = cell_changes(old, new)
        lines += [f"## {cell}", ""]
        notes = ch.pop("file", []) + ch.pop("entries", [])
        if not ch:
            lines += ["No measured figure changed." if not notes else "", ""]
        else:
            lines += ["| entry | largest change | where | before | now | largest absolute change |",
                      "|---|---:|---|---:|---:|---:|"]
            for kind in sorted(ch):
                rel_, _, where, x, y = ch[kind]
                biggest = max(abs(b - a) for a, b in _pairs(old, new, kind))
                unit = UNITS.get(kind, "")
                lines.append(f"| {kind} | {rel_ * 100:.3g} % | {where} | {x:.6g} | {y:.6g} | {biggest:.3g} {unit} |")
            lines.append("")
        lines += [f"- {n}" for n in notes] + ([""] if notes else [])
    return "\n".join(lines).replace("{digest}", h.hexdigest()[:16]) + "\n"


def _pairs(old, new, kind):
    for lc in old:
        if lc in new:
            a, b = figures(L.parse(old[lc])), figures(L.parse(new[lc]))
            for key in a:
                if key[0] == kind and key in b:
                    yield a[key], b[key]


def main(argv=None):
    kit.check()
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rev")
    ap.add_argument("--write", action="store_true", help=f"write {REPORT.relative_to(paths.ROOT)}")
    a = ap.parse_args(argv)
    text = render(a.rev)
    if a.write:
        tools.write_atomic(REPORT, text)
        print(f"libchanges: wrote {REPORT.relative_to(paths.ROOT)}")
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
