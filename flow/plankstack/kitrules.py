"""The rule table against the kit: every rule of the `rules:` section of
rules/sky130_slice.yaml beside the kit's own value for the same rule, read at run time
from the kit's files under $PDK_ROOT. No kit value is typed here.

Sources (all under $PDK_ROOT/sky130A/libs.tech):
  magic/sky130A.tech, its `drc` section: one statement per rule, the keyword (width,
      spacing, surround, overhang, extend, area, edge4way, ...) gives the kind, values in
      nm (areas in nm^2); the rule's name is in parentheses at the end of the message;
      continuation lines end with a backslash. Only statements of the drc(full) style
      (the style plankstack signs off with) are read.
  klayout/drc/sky130A_mr.drc, the deck plankstack's DRC runs: `.output("li.3", ...)`,
      the number is the argument of the check (width, space, separation, enclosing,
      with_area, drc(width < x), ...), in um, found on the output line or on the line
      that assigns a variable the output line uses.
  klayout/drc/sky130A.lydrc, the kit's other KLayout deck, read the same way. Neither
      of the first two states hvtp.3 (Magic draws HVTP by growing the pfethvt gate in
      its GDS output, and the _mr deck checks only hvtp.1/2); this deck does, by name.
      A further source can only make a kit value stricter, never looser.

Where several sources (or several statements) give a rule, the strictest value that
applies to plankstack's cells is kept, with its file and line.

Names. Magic writes diff/tap.N where the manual writes difftap.N, metN.x for mN.x and
mcon.N for ct.N; a name that sums rules ("via.1a + 2 * via.4a") is no single rule's
value and is skipped. The two decks number some rules differently from the manual and
from each other; DECK_NAMES below translates them; each entry's comment quotes the deck's own message
for the rule, and names the rule of that description in the SkyWater SKY130 periodic
rule manual.

Kinds. From the kit's statement, never typed per rule:
  width       Magic width/cifwidth, an edge4way that requires its own layer beyond the
              edge (transistor width); deck width, drc(width < x), with_length(0, x)
  spacing     Magic spacing/cifspacing/widespacing, an edge4way that forbids a layer
              within the distance; deck space, isolated, notch, separation
  enclosure   Magic surround (directional: on one of two adjacent sides); deck
              enclosing/enclosed, and X.not(Y) (Y must cover X: enclosure 0)
  extension   Magic overhang, extend
  area        Magic area; deck with_area(.., x)
  exact       min = max: a deck check that flags every other edge length
              (edges.without_length(x)), or a deck minimum with a deck maximum
              (drc(length > x)) of the same value, or a Magic width of a contact type
              whose GDS output cuts squares of exactly that size (squares-grid)
For a minimum rule ours must be >= the kit's value; for an exact size ours must equal it.

Context. Some rules have several kit values for different contexts. Those that do not
apply to plankstack's logic cells (outside areaid:ce, no SRAM, no areaid:sc cells, no
SONOS, no MV transistors) are left out, and the output says why:
  - Magic: a statement is left out when one of its layer lists holds only transistor
    types (the kit's alias `allfets`) that plankstack does not draw; plankstack's
    transistors are the Magic types of `devices.magic_type` in the rule table.
    poly.8: 130 nm for nfet/pfet/pfethvt (allfetsstd) is kept, 110 nm for the SRAM core
      transistors npass/npd/ppu/nsonos (allfetscore) is not.
    difftap.2: 420 nm for allfetsstd is kept (our nmos/pmoshvt/pmos are Magic's nfet,
      pfethvt, pfet, not the scnfet/scpfethvt that mark areaid:sc, where the manual's
      difftap.2b 360 nm applies); 210/140 nm are SRAM core transistors.
    licon.11: 55 nm to nfet/pfet/pfethvt gates is kept; 50 nm (areaid:sc transistors,
      the manual's licon.11a), 40 nm (SRAM), 75 nm (SONOS) and the MV gates are not.
  - KLayout: a check whose message places it inside areaid:ce / areaid:core /
    areaid:sc or in named cells is left out: _mr's difftap.2 is the diff width inside
    areaid:ce (0.14 um, not the manual's channel width); li.1/li.3 are checked outside
    or across areaid:ce (the core li widths are li.7/li.8 in _mr, li.c1/li.c2 in Magic,
    other names); the lydrc's difftap.2 inside areaid.sc (0.36 um) is left out.
  Statements on MV diffusion or taps (not transistors) are kept: they repeat the LV
  value under the same name (difftap.1, difftap.3, difftap.9, licon.5a, nsd.5a, ...).
  When in doubt, the strictest applicable value is kept.

    PYTHONPATH=flow python3 -m plankstack.kitrules [--rules FILE] [--verbose]

prints one line per rule (name, kind, ours, kit, source file:line, ok / LESS STRICT /
NOT EXACT / NO KIT VALUE) and a total; exit 1 when any rule is less strict than the
kit (or off an exact size) or has no kit value.
"""
import argparse
import functools
import html
import re
import sys
import time
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import yaml

from . import kit, paths

MAGIC = "magic"
MR_DECK = "mr"
LY_DECK = "lydrc"
SOURCE_ORDER = (MAGIC, MR_DECK, LY_DECK)     # ties go to the first

# Deck rule names that differ from the manual's, per deck: deck name -> manual names.
# Each comment quotes the deck's message; the manual's rule is the one it describes
# (periphery rules, n/psd.x, licon.x).
DECK_NAMES = {
    MR_DECK: {
        "nsdm.1": ("nsd.2",),     # _mr: "nsdm.1 : min. nsdm spacing in periphery"; manual nsd.2 = spacing
        "nsdm.2": ("nsd.1",),     # _mr: "nsdm.2 : min. nsdm width in periphery"; manual nsd.1 = width
        "psdm.1": ("psd.2",),     # _mr: "psdm.1 : min. psdm spacing in periphery"
        "psdm.2": ("psd.1",),     # _mr: "psdm.2 : min. psdm width in periphery"
        "nsdm.3": (), "nsdm.4": (), "nsdm.5": (), "nsdm.6": (), "nsdm.6a": (),   # across/inside areaid:ce
        "psdm.3": (), "psdm.4": (), "psdm.5": (), "psdm.6": (), "psdm.6a": (),
        "licon.3": ("licon.1",),  # _mr: "licon.3: min. licon width"; manual licon.1 = licon L and W
        "licon.1": (),            # _mr: "licon should be rectangle" (no value)
        "licon.4": ("licon.13",), # _mr: "licon on diff spacing to npc"; manual licon.13
        "licon.5": ("licon.17",), # _mr: "Licons may not overlap both poly and (diff or tap)"
        "licon.6": ("licon.15",), # _mr: npc enclosure of poly licon inside areaid:core (core form of licon.15)
    },
    LY_DECK: {
        "nsdm.1": ("nsd.1",),     # lydrc: "nsdm.1 : min. nsdm width"
        "psdm.1": ("psd.1",),     # lydrc: "psdm.1 : min. psdm width"
        "licon.5": ("licon.5a",), # lydrc: "min. diff enclosure of licon"; manual licon.5a
        "licon.6": ("licon.5b",), # lydrc: "min. abutting edge spacing to licon tap"; manual licon.5b
        "n/psdm.1": ("n/psd.2",), # lydrc: "n/psdm.1 : min. nsdm (psdm) spacing"; manual n/psd.2 = spacing
        # any other "n/psdm.X" is the manual's n/psd.X. A name "n/psd.X" stands for nsd.X
        # on an nsdm check, psd.X on a psdm check, both on nsdm + psdm (see _deck_names)
    },
}

# A deck check for another context than plankstack's logic cells (by its message).
DECK_OTHER_CONTEXT = [
    (re.compile(r"\b(?:inside|in)\s+aread?id[:.](?:ce|core)\b", re.I), "inside areaid:ce / areaid:core (SRAM core)"),
    (re.compile(r"\b(?:inside|in)\s+aread?id[:.]sc\b", re.I), "inside areaid:sc (plankstack draws no areaid:sc)"),
    (re.compile(r"\bfor (?:the )?(?:specific )?cells\b", re.I), "for named cells only"),
]

MAGIC_KEYWORD_KIND = {"width": "width", "cifwidth": "width", "spacing": "spacing", "cifspacing": "spacing",
                      "widespacing": "spacing", "surround": "enclosure", "overhang": "extension",
                      "extend": "extension", "area": "area", "edge4way": None}
# token index of the value, and of the Magic layer lists, for each keyword
MAGIC_VALUE_AT = {"width": 2, "cifwidth": 2, "spacing": 3, "cifspacing": 3, "widespacing": 4, "surround": 3,
                  "overhang": 3, "extend": 3, "area": 2, "edge4way": 3}
MAGIC_TYPES_AT = {"width": (1,), "spacing": (1, 2), "widespacing": (1, 3), "surround": (1, 2), "overhang": (1, 2),
                  "extend": (1, 2), "area": (1,), "edge4way": (1, 2)}

UM = Decimal(1000)          # nm per um
UM2 = Decimal(1000000)      # nm^2 per um^2
MIN_KINDS = ("width", "spacing", "enclosure", "extension", "area")


class KitParseError(RuntimeError):
    pass


@dataclass
class Statement:
    """One value the kit states for one rule."""
    rule: str               # the manual's name
    kit_name: str           # the name as the kit's file writes it
    kind: str               # width spacing enclosure extension area exact max
    value: Decimal          # um, or um^2 for areas
    source: str             # MAGIC / MR_DECK / LY_DECK
    file: str
    line: int
    message: str
    detail: str = ""        # e.g. directional
    applies: bool = True
    why_not: str = ""

    @property
    def where(self):
        return f"{self.file}:{self.line}"


@dataclass
class Result:
    name: str
    ours: Decimal
    kind: str = ""
    kit: Decimal = None
    where: str = ""
    status: str = ""        # ok / LESS STRICT / NOT EXACT / NO KIT VALUE / KIT CONFLICT
    notes: list = field(default_factory=list)
    statements: list = field(default_factory=list)

    @property
    def ok(self):
        return self.status == "ok"


# --------------------------------------------------------------------------------------
# Magic
# --------------------------------------------------------------------------------------

def _sections(lines):
    """Top-level sections of a Magic tech file: name -> [(line_no, text)]."""
    out, cur = {}, None
    for i, raw in enumerate(lines, 1):
        s = raw.rstrip("\n")
        if cur is None:
            if s and not s[0].isspace() and not s.startswith("#"):
                cur = s.split()[0]
                out.setdefault(cur, [])
            continue
        if s.strip() == "end" and not s[0].isspace():
            cur = None
            continue
        out[cur].append((i, s))
    return out


def _statements(body):
    """Join continuation lines; drop comments. Yields (first line no, text)."""
    buf, start = "", None
    for i, s in body:
        t = s.strip()
        if not buf and (not t or t.startswith("#")):
            continue
        if start is None:
            start = i
        if t.endswith("\\"):
            buf += t[:-1] + " "
            continue
        buf += t
        yield start, buf
        buf, start = "", None
    if buf:
        yield start, buf


class MagicTypes:
    """Tile types, aliases and contact types of the Magic tech file."""

    def __init__(self, sections):
        self.canon = {}
        for _, s in sections.get("types", []):
            t = s.split()
            if len(t) >= 2 and not t[0].startswith("#"):
                names = t[1].split(",")
                for n in names:
                    self.canon[n] = names[0]
        self.aliases = {}
        for _, s in sections.get("aliases", []):
            t = s.split()
            if len(t) >= 2 and not t[0].startswith("#"):
                self.aliases[t[0]] = t[1].split(",")
        self.contacts = set()
        for _, s in sections.get("contact", []):
            t = s.split()
            if len(t) >= 3 and not t[0].startswith("#"):
                self.contacts.add(self.canon.get(t[0], t[0]))

    def expand(self, spec, _depth=0):
        """Canonical type names of a Magic layer list ('*ndiff,nfet', 'ndc/a', 'allfets')."""
        spec = spec.replace("~", "").replace("(", "").replace(")", "")
        spec = spec.split("/")[0]
        out = set()
        for n in filter(None, spec.split(",")):
            n = n.lstrip("*")
            if n in self.aliases and _depth < 20:
                for m in self.aliases[n]:
                    out |= self.expand(m, _depth + 1)
            else:
                out.add(self.canon.get(n, n))
        return out


def magic_rule_name(name):
    """Magic's name of a rule -> the manual's: diff/tap.N -> difftap.N, metN.x -> mN.x,
    mcon.N -> ct.N. None for a name that sums rules ('via.1a + 2 * via.4a')."""
    name = name.strip()
    if re.search(r"[+*]|\s-\s", name) or " " in name:
        return None
    name = name.replace("diff/tap.", "difftap.")
    name = re.sub(r"^met(\d)\.", r"m\1.", name)
    name = re.sub(r"^mcon\.", "ct.", name)
    return name


def _cif_squares(sections, types):
    """Magic type -> cut sizes (nm) of the GDS layers that cut it into squares."""
    sizes, style, layer_types = {}, None, None
    for _, s in sections.get("cifoutput", []):
        t = s.split()
        if not t or t[0].startswith("#"):
            continue
        if t[0] == "style":
            style = t[1]
            layer_types = None
        elif style != "gdsii":
            continue
        elif t[0] in ("layer", "templayer"):
            layer_types = types.expand(t[2]) if len(t) > 2 else set()
        elif t[0] in ("squares", "squares-grid") and layer_types:
            size = int(t[2])
            for ty in layer_types:
                sizes.setdefault(ty, set()).add(size)
    return sizes


def _variants(text):
    v = text.split(None, 1)[1] if len(text.split()) > 1 else "*"
    return None if v.strip() == "*" else set(re.findall(r"\(([^()]*)\)", v))


def parse_magic(tech, our_types):
    """Every named rule value of the drc section of Magic's tech file."""
    tech = Path(tech)
    lines = tech.read_text().splitlines()
    sections = _sections(lines)
    if "drc" not in sections:
        raise KitParseError(f"{tech.name}: no drc section")
    types = MagicTypes(sections)
    ours = set()
    for t in our_types:
        ours.add(types.canon.get(t, t))
    fets = types.expand("allfets")
    if not fets or not ours <= fets:
        raise KitParseError(f"{tech.name}: transistor types {sorted(ours)} not among the kit's allfets")
    foreign = fets - ours
    squares = _cif_squares(sections, types)
    out, variants, checked_units = [], None, 0
    for ln, text in _statements(sections["drc"]):
        tok = text.split('"', 1)
        words = tok[0].split()
        msg = tok[1].rsplit('"', 1)[0] if len(tok) > 1 else ""
        kw = words[0]
        if kw == "style":
            variants = _variants(" ".join(words[2:])) if "variants" in words else None
            continue
        if kw == "variants":
            variants = _variants(text)
            continue
        if kw not in MAGIC_KEYWORD_KIND:
            continue
        names = re.findall(r"\(([^()]*)\)\s*$", msg.strip())
        if not names:
            continue
        rule = magic_rule_name(names[-1])
        if rule is None:
            continue
        try:
            raw = int(words[MAGIC_VALUE_AT[kw]])
        except (IndexError, ValueError):
            raise KitParseError(f"{tech.name}:{ln}: no value in '{text}'")
        kind = MAGIC_KEYWORD_KIND[kw]
        detail = ""
        if kw == "edge4way":
            # edge4way types1 types2 dist OKtypes ...: OK types '~(X)' forbid X within
            # dist (a spacing); otherwise the layer must go on for dist (a width)
            kind = "spacing" if words[4].startswith("~") else "width"
            detail = "edge4way"
        if kw == "surround" and "directional" in words:
            detail = "directional: on one of two adjacent sides"
        value = Decimal(raw) / (UM2 if kind == "area" else UM)
        # units: a message that writes its number out must agree (nm, nm^2)
        lit = re.findall(r"([\d.]+)\s*um(\^2)?", msg)
        if len(lit) == 1 and "%" not in msg and bool(lit[0][1]) == (kind == "area"):
            if Decimal(lit[0][0]) != value:
                raise KitParseError(f"{tech.name}:{ln}: {raw} read as {value} but the message says {lit[0][0]}")
            checked_units += 1
        st = Statement(rule, names[-1].strip(), kind, value, MAGIC, tech.name, ln, msg.strip(), detail)
        if variants is not None and "full" not in variants:
            st.applies, st.why_not = False, "not in Magic's drc(full) style"
        for i in MAGIC_TYPES_AT.get(kw, ()):
            ts = types.expand(words[i])
            if ts and ts <= foreign and not words[i].startswith("~"):
                st.applies = False
                st.why_not = ("names only transistors plankstack does not draw: " + ",".join(sorted(ts)))
        if kind == "width" and kw == "width":
            ts = types.expand(words[1])
            cut = set().union(*(squares.get(t, set()) for t in ts)) if ts else set()
            if ts and ts <= types.contacts and cut == {raw}:
                st.kind, st.detail = "exact", f"contact cut squares of {raw} nm in Magic's GDS output"
        out.append(st)
    if checked_units == 0:
        raise KitParseError(f"{tech.name}: no message confirms the drc section's units (nm)")
    return out


# --------------------------------------------------------------------------------------
# KLayout decks
# --------------------------------------------------------------------------------------

_NUM = re.compile(r"^\d+(?:\.\d+)?$")
_CHECK = re.compile(r"\.(width|space|isolated|notch|separation|enclosing|enclosed|with_area|drc|"
                    r"without_length|with_length)\(")
_ASSIGN = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(?![=~])\s*(.+?)\s*$")
_OUTPUT = re.compile(r"""^(?P<expr>.*?)\.output\(\s*(['"])(?P<name>.+?)\2\s*,\s*(['"])(?P<msg>.*?)\4\s*\)""")
_IDENT = re.compile(r"(?<![.\w$:])([a-z_]\w*)\b")


def _args(text, start):
    """Top-level arguments of the call whose '(' is at text[start-1]."""
    depth, cur, out = 0, "", []
    for ch in text[start:]:
        if ch == "(":
            depth += 1
        elif ch == ")":
            if depth == 0:
                out.append(cur.strip())
                return out
            depth -= 1
        if ch == "," and depth == 0:
            out.append(cur.strip())
            cur = ""
            continue
        cur += ch
    return None


def _arg_span(text, start):
    """End (exclusive) of the argument list of the call whose '(' is at text[start-1]."""
    depth = 0
    for i, ch in enumerate(text[start:], start):
        if ch == "(":
            depth += 1
        elif ch == ")":
            if depth == 0:
                return i
            depth -= 1
    return len(text)


def deck_checks(expr):
    """(kind, value um, detail) of every check with a plain numeric argument in expr. A
    check inside another check's arguments selects the shapes checked, it is not the
    check: in m1.enclosing(via.not_interacting(via.edges.without_length(0.15)), 0.055)
    the rule is the enclosure 0.055 of 0.15 um vias, not an exact length of 0.15."""
    out = []
    matches = list(_CHECK.finditer(expr))
    spans = [(m.end(), _arg_span(expr, m.end())) for m in matches]
    for m in matches:
        if any(a <= m.start() < b for a, b in spans):
            continue
        fn, args = m.group(1), _args(expr, m.end())
        if not args:
            continue
        if fn in ("width", "space", "isolated", "notch") and _NUM.match(args[0]):
            out.append(("width" if fn == "width" else "spacing", Decimal(args[0]), fn))
        elif fn in ("separation", "enclosing", "enclosed") and len(args) > 1 and _NUM.match(args[1]):
            out.append(("spacing" if fn == "separation" else "enclosure", Decimal(args[1]), fn))
        elif fn == "with_area":
            hi = args[0].split("..")[1] if len(args) == 1 and ".." in args[0] else (args[1] if len(args) > 1 else "")
            if _NUM.match(hi.strip()):
                out.append(("area", Decimal(hi.strip()), fn))
        elif fn == "drc":
            d = re.match(r"^(width|length)\s*(<|>=|>)\s*(\d+(?:\.\d+)?)$", args[0])
            if d and d.group(2) == "<":
                out.append(("width", Decimal(d.group(3)), f"drc({args[0]})"))
            elif d:
                out.append(("max", Decimal(d.group(3)), f"drc({args[0]})"))
        elif fn == "without_length" and len(args) == 1 and _NUM.match(args[0]):
            out.append(("exact", Decimal(args[0]), "edges.without_length: every other length is flagged"))
        elif fn == "with_length" and len(args) == 2 and args[0] == "0" and _NUM.match(args[1]):
            out.append(("width", Decimal(args[1]), "with_length(0, x)"))
    return out


def _deck_names(source, name, expr):
    """The manual's names of a deck rule name."""
    name = re.sub(r"^\d+_", "", name.strip())          # 791_m1.4 -> m1.4
    name = re.sub(r"_[a-z]$", "", name)                 # ct.1_a, via.1a_b, difftap.1_c
    table = DECK_NAMES.get(source, {})
    names = list(table[name]) if name in table else [name]
    out = []
    for n in names:
        m = re.match(r"^n/psdm?\.(\w+)$", n)
        if m:
            x = m.group(1)
            head = expr.strip().split(".")[0]
            out += [f"nsd.{x}"] if head == "nsdm" else [f"psd.{x}"] if head == "psdm" else [f"nsd.{x}", f"psd.{x}"]
            continue
        m = re.match(r"^([np])sdm\.(\w+)$", n)
        if m and source == LY_DECK:      # lydrc's nsdm.1 / psdm.1 are the manual's nsd.1 / psd.1
            n = f"{m.group(1)}sd.{m.group(2)}"
        out.append(n)
    return out


def parse_deck(path, source):
    """Every named rule value of a KLayout deck."""
    path = Path(path)
    text = path.read_text()
    if path.suffix == ".lydrc":
        text = html.unescape(text)
    lines = text.splitlines()
    assigns = {}
    for i, s in enumerate(lines, 1):
        if s.lstrip().startswith("#"):
            continue
        m = _ASSIGN.match(s)
        if m and ".output(" not in s:
            assigns.setdefault(m.group(1), []).append((i, m.group(2)))

    def latest(var, before):
        best = None
        for i, e in assigns.get(var, []):
            if i < before:
                best = (i, e)
        return best

    def resolve(expr, line):
        """Checks in expr, else in the variables it uses (breadth first)."""
        seen, queue = set(), [(line, expr, 0)]
        while queue:
            ln, e, depth = queue.pop(0)
            found = deck_checks(e)
            if found:
                return ln, found
            if depth >= 6:
                continue
            for v in _IDENT.findall(e):
                a = latest(v, ln)
                if a and v not in seen:
                    seen.add(v)
                    queue.append((a[0], a[1], depth + 1))
        return None, []

    out = []
    for i, s in enumerate(lines, 1):
        if s.lstrip().startswith("#") or ".output(" not in s:
            continue
        m = _OUTPUT.match(s.strip())
        if not m:
            continue
        expr, name, msg = m.group("expr"), m.group("name"), m.group("msg")
        rules = _deck_names(source, name, expr)
        if not rules:
            continue
        ln, found = i, deck_checks(expr)
        if not found:
            cov = re.search(r"\.not\(\s*([a-z]\w*)\s*\)\s*$", expr)
            if cov and not cov.group(1).startswith("areaid"):
                found = [("enclosure", Decimal(0), f"not({cov.group(1)}): {cov.group(1)} must cover it")]
            else:
                ln, found = resolve(expr, i)
        why = next((w for rx, w in DECK_OTHER_CONTEXT if rx.search(msg)), "")
        for kind, value, detail in found:
            for r in rules:
                out.append(Statement(r, name, kind, value, source, path.name, ln, msg, detail,
                                     applies=not why, why_not=why))
    return out


# --------------------------------------------------------------------------------------
# The kit, and the table against it
# --------------------------------------------------------------------------------------

def kit_files():
    d = kit.kit_dir() / "libs.tech"
    return {MAGIC: d / "magic" / f"{kit.KNOWN_KIT}.tech",
            MR_DECK: kit.klayout_deck(),
            LY_DECK: kit.klayout_deck().parent / f"{kit.KNOWN_KIT}.lydrc"}


@functools.lru_cache(maxsize=8)
def _kit_statements(files, our_types):
    files = dict(files)
    for src, f in files.items():
        if not Path(f).is_file():
            raise KitParseError(f"kit file missing: {f}")
    out = parse_magic(files[MAGIC], our_types)
    out += parse_deck(files[MR_DECK], MR_DECK)
    out += parse_deck(files[LY_DECK], LY_DECK)
    return tuple(out)


def kit_rules(our_types=None, files=None):
    """rule name -> [Statement] from every kit source."""
    if our_types is None:
        our_types = tuple(load_table()["devices"]["magic_type"].values())
    files = files or kit_files()
    by = {}
    for st in _kit_statements(tuple(sorted((k, str(v)) for k, v in files.items())), tuple(sorted(our_types))):
        by.setdefault(st.rule, []).append(st)
    return by


def load_table(rules_file=None):
    with open(rules_file or paths.RULES) as f:
        return yaml.safe_load(f)


def _fmt(d):
    if d is None:
        return "-"
    s = f"{d.normalize():f}"
    return s


def judge(name, ours, stmts):
    """One rule of ours against the kit's statements for it."""
    r = Result(name, ours, statements=list(stmts))
    order = {s: i for i, s in enumerate(SOURCE_ORDER)}
    app = [s for s in stmts if s.applies]
    for s in stmts:
        if not s.applies:
            r.notes.append(f"not applied: {_fmt(s.value)} at {s.where} ({s.message}): {s.why_not}")
    # the strictest; on a tie a direct statement before Magic's edge4way (an edge rule
    # whose kind is inferred), then by source order and line
    mins = sorted((s for s in app if s.kind in MIN_KINDS or s.kind == "exact"),
                  key=lambda s: (-s.value, s.detail == "edge4way", order[s.source], s.line))
    if not mins:
        r.status = "NO KIT VALUE"
        if any(s.kind == "max" for s in app):
            r.notes.append("the kit states only a maximum")
        return r
    win = mins[0]
    r.kit, r.where, r.kind = win.value, win.where, win.kind
    exact = [s for s in app if s.kind == "exact"]
    for mx in (s for s in app if s.kind == "max"):
        for mn in app:
            if mn.source == mx.source and mn.kind == "width" and mn.value == mx.value:
                exact.append(mx)
    if exact:
        r.kind = "exact"
        vals = {s.value for s in exact}
        if vals != {win.value}:
            r.status = "KIT CONFLICT"
            r.notes.append("exact sizes " + ", ".join(f"{_fmt(s.value)} at {s.where}" for s in exact)
                           + f" against a minimum of {_fmt(win.value)} at {win.where}")
            return r
        first = {}
        for s in sorted(exact, key=lambda s: (order[s.source], s.line)):
            first.setdefault(s.source, s)
        r.notes.append("exact size: " + "; ".join(f"{s.where} ({s.detail})" for s in first.values()))
        r.status = "ok" if ours == win.value else "NOT EXACT"
        return r
    if win.detail.startswith("directional"):
        r.notes.append("enclosure on one of two adjacent sides (" + win.where + ")")
    r.status = "ok" if ours >= win.value else "LESS STRICT"
    return r


def check(rules_file=None):
    """[Result] for every rule of the table's `rules:` section, in the table's order."""
    table = load_table(rules_file)
    if table.get("kit") != kit.KNOWN_KIT:
        raise SystemExit(f"nokit: the rule table's kit '{table.get('kit')}' is not {kit.KNOWN_KIT}")
    devices = table.get("devices") or load_table()["devices"]
    stmts = kit_rules(tuple(devices["magic_type"].values()))
    out = []
    for name, v in table["rules"].items():
        out.append(judge(name, Decimal(str(v)), stmts.get(name, [])))
    return out


# --------------------------------------------------------------------------------------
# The router's costs
# --------------------------------------------------------------------------------------
# The rule table's routing.sheet_ohm_sq and routing.contact_ohm are the kit's own
# extraction resistances, equal to them: sky130A.tech, section `extract`, style ngspice,
# the block of its nominal variants "(),(orig),(si)" (its comment: "Device values come
# from trtc.cor (typical corner)"), `resist TYPES/PLANE MILLIOHMS` per square and
# `contact TYPES MILLIOHMS` per cut. Each entry of the table and the Magic types it is.
ROUTING_TECH_NAMES = {
    ("sheet_ohm_sq", "poly"): ("resist", "(allpolynonres)/active"),
    ("sheet_ohm_sq", "li1"): ("resist", "(allli)/locali"),
    ("sheet_ohm_sq", "met1"): ("resist", "(allm1)/metal1"),
    ("sheet_ohm_sq", "met2"): ("resist", "(allm2)/metal2"),
    ("contact_ohm", "licon_poly"): ("contact", "pc,xpc"),
    ("contact_ohm", "mcon"): ("contact", "mcon"),
    ("contact_ohm", "via"): ("contact", "m2c"),
}
NOMINAL_VARIANTS = "(),(orig),(si)"


def tech_resistances(tech):
    """{(resist|contact, types): (ohms Decimal, 'sky130A.tech:line')} of the extract
    section's nominal variants block."""
    out, section, block = {}, False, False
    for n, raw in enumerate(Path(tech).read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if words[0] in ("extract", "drc", "wiring", "router", "plowing", "plot", "cifinput", "cifoutput",
                        "connect", "compose", "styles", "contact", "types", "planes", "tech", "mzrouter",
                        "lef", "end") and len(words) == 1:
            section = words[0] == "extract"
            block = False
            continue
        if not section:
            continue
        if words[0] == "variants":
            block = words[1] == NOMINAL_VARIANTS
            continue
        if block and words[0] in ("resist", "contact") and len(words) >= 3:
            out[(words[0], words[1])] = (Decimal(words[2]) / 1000, f"{Path(tech).name}:{n}")
    if not out:
        raise KitParseError(f"{Path(tech).name}: no resist/contact lines in the extract section's "
                            f"variants {NOMINAL_VARIANTS} block")
    return out


def check_routing_costs(rules_file=None, tech=None):
    """[(entry, ours, kit, where, ok)] for every router cost the table must state."""
    table = load_table(rules_file)
    kitvals = tech_resistances(tech or kit_files()[MAGIC])
    routing = table.get("routing") or {}
    out = []
    for (group, name), key in ROUTING_TECH_NAMES.items():
        ours = (routing.get(group) or {}).get(name)
        kv = kitvals.get(key)
        ok = ours is not None and kv is not None and Decimal(str(ours)) == kv[0]
        out.append((f"routing.{group}.{name}", None if ours is None else Decimal(str(ours)),
                    None if kv is None else kv[0], kv[1] if kv else "-", ok))
    return out


def report(results, verbose=False):
    lines = [f"{'rule':<11} {'kind':<10} {'ours':>9} {'kit':>9}  {'source':<22} status"]
    for r in results:
        unit = "um2" if r.kind == "area" else "um"
        lines.append(f"{r.name:<11} {r.kind or '-':<10} {_fmt(r.ours):>9} {_fmt(r.kit):>9}  "
                     f"{r.where or '-':<22} {r.status}" + (f"  ({unit})" if r.kind == "area" else ""))
        shown = r.notes if verbose else [n for n in r.notes
                                          if not n.startswith("not applied") or
                                          (r.kit is not None and f"not applied: {_fmt(r.kit)} " not in n)]
        for n in shown:
            lines.append(f"    {r.name}: {n}")
        if verbose:
            for s in r.statements:
                if s.applies:
                    lines.append(f"    {r.name}: {s.kind} {_fmt(s.value)} at {s.where} [{s.kit_name}] {s.message}"
                                 + (f" ({s.detail})" if s.detail else ""))
    return "\n".join(lines)


def failures(results):
    return [r for r in results if not r.ok]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="plankstack.kitrules", description=__doc__.splitlines()[0])
    ap.add_argument("--rules", default=str(paths.RULES), help="rule table (default: %(default)s)")
    ap.add_argument("--verbose", action="store_true", help="every kit statement of every rule")
    ap.add_argument("--quiet", action="store_true", help="only the rules that fail, and the total")
    a = ap.parse_args(argv)
    kit.check()
    t0 = time.monotonic()
    try:
        results = check(a.rules)
    except KitParseError as e:
        print(f"kitrules: cannot read the kit: {e}", file=sys.stderr)
        return 1
    bad = failures(results)
    if bad or not a.quiet:
        print(report(bad if a.quiet else results, a.verbose))
    try:
        costs = check_routing_costs(a.rules)
    except KitParseError as e:
        print(f"kitrules: cannot read the kit: {e}", file=sys.stderr)
        return 1
    for entry, ours, kv, where, ok in costs:
        if not ok or not a.quiet:
            print(f"{entry:<28} ours {_fmt(ours):>8} ohm  kit {_fmt(kv):>8} ohm  {where:<18} "
                  f"{'ok' if ok else 'NOT THE KIT' + chr(39) + 'S'}")
    counts = {}
    for r in results:
        counts[r.status] = counts.get(r.status, 0) + 1
    print(f"kitrules: {len(results)} rules of {Path(a.rules).name}: "
          + ", ".join(f"{n} {s}" for s, n in sorted(counts.items(), key=lambda x: x[0] != "ok"))
          + f" ({time.monotonic() - t0:.2f} s)")
    print(f"kitrules: {len(costs)} router costs: {sum(c[4] for c in costs)} equal to the kit's extraction resistances")
    wrong = [c[0] for c in costs if not c[4]]
    if bad or wrong:
        print("kitrules: FAIL: " + ", ".join([f"{r.name} ({r.status})" for r in bad] + [f"{w} (not the kit's)" for w in wrong]))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
