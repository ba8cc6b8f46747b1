"""Liberty (.lib) reading, writing and NLDM table interpolation.

The reader keeps every statement in file order as raw text tokens, so a file read
and written again comes out the same; the characteriser builds the same tree and
writes it with write(), which fixes the formatting (no dates, no paths).

    lib = liberty.parse(text)
    cell = lib.group("cell", "pl_inv_4")
    t = cell.group("pin", "Y").group("timing")
    tab = liberty.Table.of(t.group("cell_rise"))
    tab.at(0.10, 0.010)            # bilinear in (input transition, output load)
"""
import re
from dataclasses import dataclass, field

import numpy as np

# --- tree -------------------------------------------------------------------


@dataclass
class Attr:
    """name : value ;  (value is the raw token, quotes kept)"""
    name: str
    value: str


@dataclass
class Complex:
    """name (arg, arg, ...) ;  (args are raw tokens, quotes kept)"""
    name: str
    args: list


@dataclass
class Group:
    """kind (args) { items }"""
    kind: str
    args: list = field(default_factory=list)
    items: list = field(default_factory=list)

    # lookups -----------------------------------------------------------------
    @property
    def name(self):
        return unquote(self.args[0]) if self.args else ""

    def groups(self, kind=None):
        return [g for g in self.items if isinstance(g, Group) and (kind is None or g.kind == kind)]

    def group(self, kind, name=None):
        found = [g for g in self.groups(kind) if name is None or g.name == name]
        if len(found) != 1:
            raise KeyError(f"{self.kind} {self.name!r}: {len(found)} {kind} group(s) named {name!r}")
        return found[0]

    def attr(self, name, default=KeyError):
        for a in self.items:
            if isinstance(a, Attr) and a.name == name:
                return unquote(a.value)
        if default is KeyError:
            raise KeyError(f"{self.kind} {self.name!r} has no attribute {name}")
        return default

    def number(self, name):
        return float(self.attr(name))

    def set_attr(self, name, value):
        for a in self.items:
            if isinstance(a, Attr) and a.name == name:
                a.value = value
                return
        raise KeyError(f"{self.kind} {self.name!r} has no attribute {name}")

    def complex(self, name):
        for c in self.items:
            if isinstance(c, Complex) and c.name == name:
                return c
        raise KeyError(f"{self.kind} {self.name!r} has no {name}(...)")

    def add(self, item):
        self.items.append(item)
        return item


def unquote(tok):
    return tok[1:-1] if len(tok) >= 2 and tok[0] == tok[-1] == '"' else tok


def quote(s):
    return f'"{s}"'


# --- reading ------------------------------------------------------------------

_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def _tokens(text):
    for m in _TOKEN.finditer(text):
        t = m.group(0)
        if t.isspace() or t.startswith("/*") or t.startswith("//") or t == "\\\n":
            continue
        yield t


def parse(text):
    """The top group (library) of a Liberty text."""
    toks = list(_tokens(text))
    pos = 0

    def expect(t):
        nonlocal pos
        if toks[pos] != t:
            raise ValueError(f"Liberty: expected {t!r} at token {pos}, found {toks[pos]!r}")
        pos += 1

    def statement():
        nonlocal pos
        name = toks[pos]
        pos += 1
        if toks[pos] == ":":
            pos += 1
            parts = []
            while toks[pos] not in (";", "}"):
                parts.append(toks[pos])
                pos += 1
            if toks[pos] == ";":
                pos += 1
            return Attr(name, " ".join(parts))
        expect("(")
        args = []
        while toks[pos] != ")":
            if toks[pos] != ",":
                args.append(toks[pos])
            pos += 1
        pos += 1
        if pos < len(toks) and toks[pos] == "{":
            pos += 1
            g = Group(name, args)
            while toks[pos] != "}":
                g.items.append(statement())
            pos += 1
            return g
        if pos < len(toks) and toks[pos] == ";":
            pos += 1
        return Complex(name, args)

    top = statement()
    if not isinstance(top, Group):
        raise ValueError("Liberty: the file does not start with a group")
    return top


def read(path):
    with open(path) as f:
        return parse(f.read())


# --- writing ------------------------------------------------------------------

def write(group, indent=0):
    """Deterministic text of a group: 4 spaces per level, one statement a line,
    table rows on their own lines."""
    pad = " " * (4 * indent)
    out = [f"{pad}{group.kind} ({', '.join(group.args)}) {{"]
    for it in group.items:
        if isinstance(it, Group):
            out.append(write(it, indent + 1))
        elif isinstance(it, Attr):
            out.append(f"{pad}    {it.name} : {it.value};")
        elif it.name == "values" and len(it.args) > 1:
            rows = (",  \\\n" + pad + "        ").join(it.args)
            out.append(f"{pad}    values ({rows});")
        else:
            out.append(f"{pad}    {it.name} ({', '.join(it.args)});")
    out.append(f"{pad}}}")
    return "\n".join(out) + ("\n" if indent == 0 else "")


def num(x, digits=10):
    """Fixed-point number text: same figure, same text, on every machine."""
    s = f"{x:.{digits}f}"
    if s.startswith("-") and float(s) == 0.0:
        s = s[1:]
    return s


def sig(x, digits=8):
    """Number text with `digits` significant digits (leakage spans many decades: at ff a
    stack state leaks 1e-9 nW, which fixed point would keep to one or two digits)."""
    s = f"{x:.{digits - 1}e}"
    if s.startswith("-") and float(s) == 0.0:
        s = s[1:]
    return s


def num_list(xs, digits=10):
    return quote(", ".join(num(x, digits) for x in xs))


# --- tables -------------------------------------------------------------------

def _floats(tok):
    return [float(v) for v in unquote(tok).replace(",", " ").split()]


@dataclass
class Table:
    """An NLDM table: index_1 (input transition), index_2 (output load), values[i][j];
    a one-dimensional table (a constraint over one transition, an input pin's power) has
    index_2 None and values[i][0]."""
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    @classmethod
    def of(cls, group, templates=None):
        def index(n):
            try:
                return np.array(_floats(group.complex(f"index_{n}").args[0]))
            except KeyError:
                if templates is None:
                    raise
                tmpl = templates[unquote(group.args[0])]
                return np.array(_floats(tmpl.complex(f"index_{n}").args[0]))
        i1 = index(1)
        try:
            i2 = index(2)
        except KeyError:
            i2 = None           # a one-dimensional table (index_1 only): values is one row
        vals = np.array([_floats(a) for a in group.complex("values").args])
        if i2 is None:
            if vals.shape != (1, len(i1)):
                raise ValueError(f"{group.kind}: values {vals.shape} do not match index {len(i1)}")
            return cls(i1, None, vals.reshape(len(i1), 1))
        if vals.shape != (len(i1), len(i2)):
            raise ValueError(f"{group.kind}: values {vals.shape} do not match index {len(i1)} x {len(i2)}")
        return cls(i1, i2, vals)

    def at(self, x1, x2=None):
        if self.index_2 is None:
            return interp1(self.index_1, self.values[:, 0], x1)
        return interp2(self.index_1, self.index_2, self.values, x1, x2)

    def store(self, group, digits=10):
        """Write the values (and indices) back into a Liberty group."""
        for it in group.items:
            if isinstance(it, Complex) and it.name == "values" and self.index_2 is None:
                it.args = [num_list(self.values[:, 0], digits)]
            elif isinstance(it, Complex) and it.name == "values":
                it.args = [num_list(row, digits) for row in self.values]
            elif isinstance(it, Complex) and it.name == "index_1":
                it.args = [num_list(self.index_1, digits)]
            elif isinstance(it, Complex) and it.name == "index_2" and self.index_2 is not None:
                it.args = [num_list(self.index_2, digits)]


def _bracket(index, x):
    """Lower index k of the interval used for x (end intervals extrapolate linearly)."""
    k = int(np.searchsorted(index, x, side="right")) - 1
    return min(max(k, 0), len(index) - 2)


def interp1(index, values, x):
    """Linear interpolation on a one-dimensional table (linear extrapolation outside)."""
    k = _bracket(index, x)
    u = (x - index[k]) / (index[k + 1] - index[k])
    return float((1 - u) * values[k] + u * values[k + 1])


def interp2(index_1, index_2, values, x1, x2):
    """Bilinear interpolation on the grid (linear extrapolation outside it), as
    OpenSTA does for NLDM tables."""
    i = _bracket(index_1, x1)
    j = _bracket(index_2, x2)
    u = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def weights2(index_1, index_2, x1, x2):
    """The bilinear weights of each grid value at (x1, x2), as an array like values."""
    w = np.zeros((len(index_1), len(index_2)))
    i = _bracket(index_1, x1)
    j = _bracket(index_2, x2)
    u = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j])
    w[i, j], w[i + 1, j], w[i, j + 1], w[i + 1, j + 1] = (1 - u) * (1 - v), u * (1 - v), (1 - u) * v, u * v
    return w


# --- units ------------------------------------------------------------------

_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_scale(text, base):
    """'1ns' with base 's' -> 1e-9; '1pf' with base 'f' -> 1e-12 (case-insensitive)."""
    m = re.fullmatch(r"\s*([0-9.]+)\s*([fpnumk]?)" + base + r"\s*", text, re.I)
    if not m:
        raise ValueError(f"unit {text!r} is not a multiple of {base}")
    prefix = m.group(2)
    prefix = prefix if prefix in ("m", "u") else prefix.lower()   # 'm' milli, never mega here
    return float(m.group(1)) * _PREFIX[prefix]


@dataclass
class Units:
    time: float         # seconds per Liberty time unit
    capacitance: float  # farads per Liberty capacitance unit
    voltage: float
    current: float
    leakage_power: float
    energy: float       # joules per internal-power unit: capacitance unit x voltage unit^2

    @classmethod
    def of_spec(cls, units):
        t = unit_scale(units["time"], "s")
        c = unit_scale(units["capacitance"], "f")
        v = unit_scale(units["voltage"], "v")
        i = unit_scale(units["current"], "a")
        p = unit_scale(units["leakage_power"], "w")
        return cls(t, c, v, i, p, c * v * v)
