"""Determinism: the same inputs give the same bytes, so that the
caches keyed on a netlist's bytes (plankstack.characterise, plankstack.bench) hit
when nothing changed, and two builds can be compared file by file.

  - An extraction is kept while its inputs are byte-identical to the last one's, and
    redone on one changed byte (plankstack.extract.input_fingerprint).
  - Two Magic extractions of one layout into two folders give byte-identical .lvs,
    .c, .pex (and raw .rc) netlists: every cell of the library (cells/*/), and the
    flat rows of cells funcsim.well_ties extracts (each welltap cell with the
    library's first core cell on both sides). Magic 8.3.629 writes capacitors in a
    different order on every run and may number R-network nodes differently;
    plankstack.extract.canonical_netlist puts each netlist in canonical form.
  - That canonical form keeps the circuit: the same devices on the same nets, the
    same resistors and capacitors (per net pair and value), the same per-net total C,
    the node renaming one-to-one within each net; on a synthetic netlist and on a real
    one written by Magic (never canonicalised), each also shuffled with a fixed seed
    (card order, node order within R/C cards, Magic's node numbers, card names), every
    shuffle giving the same bytes.
  - A flow's result is kept while the bytes of its inputs stay the same
    (plankstack.runcache: block, sta, gds, drc, xor, lefcheck), and computed again on
    one changed byte of an input, on an output changed since, or in another folder:
    shown on plankstack.gds, whose outputs are the GDS it writes.
  - Two GDS writes of a cell by plankstack.lefcheck.write_gds, and by
    plankstack.block.cell_gds, are byte-identical, with the zero date in every
    BGNLIB and BGNSTR.
  - The built LEFs, the Liberty files (cells/*/*.lib) and the reports (reports/*.md)
    hold nothing that looks like a date, a time of day or an absolute path.

No characterisation here: a few Magic runs (about half a second each).
"""
import os
import random
import re
import shutil
import struct
import tempfile
from collections import Counter
from pathlib import Path

import pytest

from plankstack import block, extract, funcsim, gds, lefcheck, paths, tools

CELLS = paths.cell_names()
WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")
NETLISTS = ("lvs", "c", "pex", "rc_raw")
# What Magic's `gds nodatestamp yes` writes and plankstack.gds.normalise_gds_dates
# puts in every BGNLIB/BGNSTR: 1970-01-01 00:00:00 (year counted from 1900), twice.
ZERO_DATE = (70, 1, 1, 0, 0, 0) * 2
SEEDS = (1, 2, 3, 4, 5)


def work(name):
    """A fresh run folder of this test worker."""
    d = paths.run_dir("determinism_test", f"{WORKER}/{name}")
    shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def built_mag(cell, cells_built):
    return cells_built / cell / f"{cell}.mag"


# ------------------------------------------------------------------ circuits
def circuit(text):
    """What a netlist means, independent of card order, card names, node order within
    an R or C card and the numbers of R-network nodes: (pins, devices, resistors,
    capacitors, per-net total C). A device is (name, model, params, the net of each
    terminal); resistors and capacitors are multisets of (net pair, value)."""
    net = extract.parse_subckt(text)
    devices = sorted((d[0], d[2], tuple(sorted(d[3].items())), tuple(extract.net_of(t) for t in d[1]))
                     for d in net.devices)

    def elements(cards):
        return Counter((tuple(sorted((extract.net_of(a), extract.net_of(b)))), v) for _, a, b, v in cards)
    totals = extract.net_total_capacitance(net)
    return net.pins, devices, elements(net.resistors), elements(net.capacitors), totals


def assert_same_circuit(before, after):
    pins, dev, res, cap, tot = circuit(before)
    pins2, dev2, res2, cap2, tot2 = circuit(after)
    assert pins2 == pins
    assert dev2 == dev
    assert res2 == res
    assert cap2 == cap
    assert set(tot2) == set(tot)
    for n in tot:     # the same capacitors, added up in another order
        assert tot2[n] == pytest.approx(tot[n], rel=1e-12, abs=1e-24), n
    assert extract.compare_totals(tot2, tot) == []


def assert_renaming_is_one_to_one(before, after):
    """canonical_node_names maps the R-network nodes one-to-one within each net, and
    maps the cards of `before` exactly onto those of `after` (nodes and values)."""
    net = extract.parse_subckt(before)
    elements = [("R", a, b, v) for _, a, b, v in net.resistors] + \
               [("C", a, b, v) for _, a, b, v in net.capacitors]
    names = extract.canonical_node_names([d[1] for d in net.devices], elements)
    assert len(set(names.values())) == len(names)
    assert all(extract.net_of(old) == extract.net_of(new) for old, new in names.items())
    ren = lambda n: names.get(n, n)    # noqa: E731
    canon = extract.parse_subckt(after)
    assert [(d[0], [ren(t) for t in d[1]], d[2], d[3]) for d in net.devices] == \
        [(d[0], d[1], d[2], d[3]) for d in canon.devices]
    for mine, theirs in ((net.resistors, canon.resistors), (net.capacitors, canon.capacitors)):
        assert Counter((tuple(sorted((ren(a), ren(b)))), v) for _, a, b, v in mine) == \
            Counter((tuple(sorted((a, b))), v) for _, a, b, v in theirs)


_SUFFIX = re.compile(r"^(.*)\.([tn])(\d+)$")


def shuffled(text, seed):
    """A copy of a Magic netlist as another Magic run might write it: R and C cards in
    another order with other names, the two nodes of each R/C card swapped at random,
    and the R-network nodes of each net numbered in another order."""
    rng = random.Random(seed)
    lines = extract.join_continuations(text)
    nodes = sorted({t for line in lines for t in line.split()[1:] if _SUFFIX.match(t)})
    groups = {}
    for n in nodes:
        m = _SUFFIX.match(n)
        groups.setdefault((m.group(1), m.group(2)), []).append(n)
    ren = {}
    for (net, letter), members in sorted(groups.items()):
        numbers = list(range(len(members)))
        rng.shuffle(numbers)
        ren.update({n: f"{net}.{letter}{k}" for n, k in zip(members, numbers)})
    head, devices, res, caps, tail = [], [], [], [], []
    for line in lines:
        tok = line.split()
        if tok and tok[0][0] in "RC" and len(tok) >= 4:
            a, b = ren.get(tok[1], tok[1]), ren.get(tok[2], tok[2])
            if rng.random() < 0.5:
                a, b = b, a
            (res if tok[0][0] == "R" else caps).append([tok[0][0], a, b] + tok[3:])
        elif tok and tok[0][0] == "X":
            devices.append(" ".join(ren.get(t, t) for t in tok))
        elif devices or res or caps:
            tail.append(line)
        else:
            head.append(line)
    out = []
    for cards in (res, caps):
        rng.shuffle(cards)
        names = rng.sample(range(10 * len(cards) + 10), len(cards))
        out.append([f"{c[0]}{k} " + " ".join(c[1:]) for c, k in zip(cards, names)])
    return "\n".join(head + devices + out[0] + out[1] + tail) + "\n"


# A small R+C netlist with what makes numbering hard: two alike branches on net y (the
# same values on each side, told apart only by the devices at their ends), two nodes
# nothing tells apart (y.n5, y.n6), a resistor from a node to itself, coupling between
# R-network nodes, nodes on no device, a node numbered past its net's count (a.n4).
SYNTHETIC = """* synthetic
.subckt syn a y VDD VSS SUB
X0 y.t0 a.t0 VDD.t0 VDD.t0 pfet w=1 l=0.15
X1 y.t1 a.t1 VSS.t0 SUB nfet w=0.5 l=0.15
X2 y.t2 a.t2 VDD.t1 VDD.t1 pfet w=1 l=0.15
R0 y y.n0 10
R1 y.n0 y.n1 5
R2 y.n0 y.n2 5
R3 y.n1 y.t0 7
R4 y.n2 y.t2 7
R5 y.n0 y.t1 3
R6 a a.n4 20
R7 a.n4 a.t0 100
R8 a.n4 a.t1 100
R9 a.n4 a.t2 100
R10 VDD VDD 0.05
R11 VDD VDD.n0 1
R12 VDD.n0 VDD.t0 2
R13 VDD.n0 VDD.t1 2
R14 VSS VSS.t0 1
R15 y.n1 y.n3 4
R16 y.n2 y.n4 4
R17 y.n3 y.n5 2
R18 y.n3 y.n6 2
C0 y.n1 SUB 1f
C1 y.n2 SUB 1f
C2 y.n3 SUB 0.5f
C3 y.n4 SUB 0.5f
C4 y a 0.3f
C5 y.n0 a.n4 0.2f
C6 a.t0 SUB 0.1f
C7 a.t1 SUB 0.1f
C8 a.t2 SUB 0.1f
C9 a.n4 SUB 0.4f
C10 VDD SUB 2f
C11 VDD.n0 SUB 0
C12 y VDD 0.25f
C13 VSS SUB 1.5f
C14 y.n5 SUB 0.05f
C15 y.n6 SUB 0.05f
.ends
"""


@pytest.mark.parametrize("seed", SEEDS)
def test_canonical_form_of_a_synthetic_netlist(seed):
    canon = extract.canonical_netlist(SYNTHETIC)
    assert extract.canonical_netlist(canon) == canon, "not idempotent"
    assert_same_circuit(SYNTHETIC, canon)
    assert_renaming_is_one_to_one(SYNTHETIC, canon)
    other = shuffled(SYNTHETIC, seed)
    assert other != SYNTHETIC
    assert_same_circuit(SYNTHETIC, other)
    assert extract.canonical_netlist(other) == canon


def test_canonical_form_numbers_cards_and_keeps_devices():
    canon = extract.canonical_netlist(shuffled(SYNTHETIC, 7))
    lines = canon.splitlines()
    assert lines[:2] == ["* synthetic", ".subckt syn a y VDD VSS SUB"]
    assert [ln.split()[0] for ln in lines if ln[:1] == "X"] == ["X0", "X1", "X2"]
    assert [ln.split()[0] for ln in lines if ln[:1] == "R"] == [f"R{k}" for k in range(19)]
    assert [ln.split()[0] for ln in lines if ln[:1] == "C"] == [f"C{k}" for k in range(16)]
    # the device cards are Magic's, only R-network node numbers may change
    for mine, theirs in zip((ln for ln in SYNTHETIC.splitlines() if ln[:1] == "X"),
                            (ln for ln in lines if ln[:1] == "X")):
        strip = lambda s: re.sub(r"\.[tn]\d+", "", s)    # noqa: E731
        assert strip(mine) == strip(theirs)


@pytest.fixture(scope="module")
def magic_raw(cells_built):
    """Netlists exactly as Magic writes them (plankstack.extract.run_magic, never put
    in canonical form), of every core cell."""
    out = {}
    for cell in CELLS:
        if tools.cell_summary(cell)["class"] != "core":
            continue
        folder = work(f"raw/{cell}")
        extract.run_magic(cell, built_mag(cell, cells_built), folder)
        out[cell] = {k: (folder / f"{cell}.{k}.spice").read_text() for k in ("lvs", "c", "rc")}
    assert out, "no core cell in the library"
    return out


def test_canonical_form_of_magic_netlists_keeps_the_circuit(magic_raw):
    for cell, texts in magic_raw.items():
        for kind, text in texts.items():
            canon = extract.canonical_netlist(text)
            assert extract.canonical_netlist(canon) == canon, (cell, kind)
            assert_same_circuit(text, canon)
            assert_renaming_is_one_to_one(text, canon)
            for seed in SEEDS:
                other = shuffled(text, seed)
                assert_same_circuit(text, other)
                assert extract.canonical_netlist(other) == canon, (cell, kind, seed)


# ------------------------------------------------------------------ extraction
@pytest.mark.parametrize("cell", CELLS)
def test_two_extractions_are_byte_identical(cell, cells_built):
    mag = built_mag(cell, cells_built)
    one = extract.extract(cell, mag=mag, folder=work(f"{cell}/one"), force=True)
    two = extract.extract(cell, mag=mag, folder=work(f"{cell}/two"), force=True)
    for kind in NETLISTS:
        a, b = getattr(one, kind), getattr(two, kind)
        assert a.read_bytes() == b.read_bytes(), f"{cell}: {a} and {b} differ"
        assert extract.canonical_netlist(a.read_text()) == a.read_text(), f"{a} is not canonical"


def test_two_extractions_of_a_row_are_byte_identical(cells_built):
    """The flat rows funcsim.well_ties extracts (funcsim.compose_row): each welltap
    cell with the library's first core cell on both sides."""
    classes = {c: tools.cell_summary(c)["class"] for c in CELLS}
    taps = [c for c in CELLS if classes[c] == "welltap"]
    core = [c for c in CELLS if classes[c] == "core"]
    assert taps and core, "no welltap or no core cell in the library"
    for tap in taps:
        row = [core[0], tap, core[0]]
        name = "_".join(row)
        outs = []
        for run in ("one", "two"):
            folder = work(f"row/{name}/{run}")
            mag = folder / f"{name}.mag"
            mag.write_text(funcsim.compose_row([built_mag(c, cells_built) for c in row], name))
            outs.append(extract.extract(name, mag=mag, folder=folder / "ext", force=True))
        for kind in NETLISTS:
            a, b = (getattr(o, kind) for o in outs)
            assert a.read_bytes() == b.read_bytes(), f"{name}: {a} and {b} differ"
        assert extract.parse_subckt(outs[0].pex.read_text(), name).resistors


def test_extraction_is_kept_only_while_its_inputs_are_byte_identical(cells_built):
    """`make cells` rewrites every .mag: an extraction whose inputs are byte-identical
    to the last one's is kept (Magic does not run again, the outputs' times are
    brought up to date); one changed byte of the .mag, or force, runs Magic again."""
    cell = CELLS[0]
    folder = work(f"kept/{cell}")
    mag = folder / f"{cell}.mag"
    text = built_mag(cell, cells_built).read_text()
    mag.write_text(text)
    first = extract.extract(cell, mag=mag, folder=folder / "ext")
    ext_file = first.folder / f"{cell}.ext"           # rewritten by each Magic run

    def state():
        return ext_file.stat().st_mtime_ns, {k: getattr(first, k).read_bytes() for k in NETLISTS}
    before = state()
    later = before[0] + 10**9
    mag.write_text(text)                               # the same bytes, newer
    os.utime(mag, ns=(later, later))
    kept = extract.extract(cell, mag=mag, folder=folder / "ext")
    assert state() == before, "Magic ran again on byte-identical inputs"
    assert all(getattr(kept, k).stat().st_mtime_ns > before[0] for k in NETLISTS)
    mag.write_text(text + "\n")                       # one byte more
    extract.extract(cell, mag=mag, folder=folder / "ext")
    changed = state()
    assert changed[0] != before[0], "a changed .mag was not extracted again"
    assert changed[1] == before[1]                     # (the layout is the same)
    extract.extract(cell, mag=mag, folder=folder / "ext", force=True)
    assert state()[0] != changed[0], "force did not extract again"


# ------------------------------------------------------------------ GDS
def gds_dates(path):
    """The 12 date words of every BGNLIB and BGNSTR record of a GDS file."""
    data, i, dates = Path(path).read_bytes(), 0, []
    while i + 4 <= len(data):
        length, rtype = struct.unpack(">HH", data[i:i + 4])
        if length < 4:
            break
        if rtype in (0x0102, 0x0502):
            dates.append(struct.unpack(">12H", data[i + 4:i + 28]))
        i += length
    return dates


def assert_dateless(path):
    dates = gds_dates(path)
    assert len(dates) >= 2, f"{path}: no BGNLIB/BGNSTR"
    assert all(d == ZERO_DATE for d in dates), f"{path}: dates {dates}"
    copy = Path(tempfile.mkdtemp(dir=path.parent)) / path.name
    shutil.copy(path, copy)
    gds.normalise_gds_dates(copy)
    assert copy.read_bytes() == path.read_bytes()


@pytest.mark.parametrize("cell", CELLS)
def test_lefcheck_gds_is_byte_identical_and_dateless(cell, cells_built):
    mag = built_mag(cell, cells_built)
    one = lefcheck.write_gds(mag, cell, work(f"lefgds/{cell}/one"))
    two = lefcheck.write_gds(mag, cell, work(f"lefgds/{cell}/two"))
    assert one.read_bytes() == two.read_bytes()
    assert_dateless(one)


def test_block_cell_gds_is_byte_identical_and_dateless(cells_built):
    runs = []
    for run in ("one", "two"):
        views = block.project_views()
        block.cell_gds(views, work(f"blockgds/{run}"))
        runs.append(views)
    assert sorted(runs[0]) == CELLS
    for cell in CELLS:
        one, two = runs[0][cell].gds, runs[1][cell].gds
        assert one.read_bytes() == two.read_bytes(), cell
        assert_dateless(one)


def test_gds_is_kept_only_while_its_inputs_are_byte_identical(cells_built):
    """plankstack.runcache on gds.build (copies of a tap and a core cell, one row): a
    second call with byte-identical inputs keeps the outputs (Magic does not run);
    a newer input with the same bytes keeps them too; an output changed since, one
    byte more in a cell's .mag, the outputs moved to another folder, or force runs
    Magic again."""
    tap, cell = tools.cells("welltap")[0], tools.core_cells()[0]
    cells = work("gdskept/cells")
    for c in (tap, cell):
        (cells / c).mkdir()
        for ext in (".mag", ".cell.yaml"):
            shutil.copy(cells_built / c / f"{c}{ext}", cells / c / f"{c}{ext}")
    out = work("gdskept/out")
    rows = {f"row_{cell}": [[tap, cell, tap]]}

    def build(folder=out, **kw):
        return gds.build(cells, folder, structures=rows, cells=[cell], library=None, combined_top=None, **kw)

    def magic_ran(folder=out):
        # each Magic session's log replaces the last one (os.replace): a new inode
        log = (folder / "magic_gds.log").stat()
        return (log.st_ino, log.st_mtime_ns)
    first = build()
    ran = magic_ran()
    assert build()["inputs"] == first["inputs"] and magic_ran() == ran, "Magic ran on byte-identical inputs"
    mag = cells / cell / f"{cell}.mag"
    later = mag.stat().st_mtime_ns + 10**9
    os.utime(mag, ns=(later, later))
    assert build()["inputs"] == first["inputs"] and magic_ran() == ran, "a newer file of the same bytes ran Magic"
    row_gds = out / f"row_{cell}.gds"
    good = row_gds.read_bytes()
    row_gds.write_bytes(good + b"\0")                 # an output changed since
    build()
    assert magic_ran() != ran and row_gds.read_bytes() == good
    ran = magic_ran()
    mag.write_text(mag.read_text() + "\n")            # one byte more
    changed = build()
    assert changed["inputs"] != first["inputs"] and magic_ran() != ran
    ran = magic_ran()
    build(force=True)
    assert magic_ran() != ran, "force did not run Magic"
    moved = work("gdskept/moved")
    shutil.copytree(out, moved, dirs_exist_ok=True)    # the record names its own folder
    ran = magic_ran(moved)
    build(moved)
    assert magic_ran(moved) != ran, "outputs copied into another folder were taken as its own"


# ------------------------------------------------------------------ stamps and paths
_MONTH = r"(?:jan|feb|mar|apr|may|jun|jul|aug|sep|oct|nov|dec)[a-z]*"
STAMPS = [
    ("date", re.compile(r"\b(?:19|20)\d\d[-/.](?:0?[1-9]|1[0-2])[-/.](?:0?[1-9]|[12]\d|3[01])\b")),
    ("date", re.compile(r"\b(?:0?[1-9]|[12]\d|3[01])[-/.](?:0?[1-9]|1[0-2])[-/.](?:19|20)\d\d\b")),
    ("date", re.compile(rf"\b{_MONTH}\.? +\d{{1,2}},? +(?:\d\d:\d\d(?::\d\d)? +)?(?:19|20)\d\d\b", re.I)),
    ("date", re.compile(rf"\b\d{{1,2}} +{_MONTH}\.? +(?:19|20)\d\d\b", re.I)),
    ("time of day", re.compile(r"\b(?:[01]?\d|2[0-3]):[0-5]\d:[0-5]\d\b")),
    ("absolute path", re.compile(r"(?<![\w.~-])/(?:tmp|root|opt|work|home|usr|var|mnt|srv|etc|proc|nix|"
                                 r"private|Users)(?=/|\b)")),
    ("absolute path", re.compile(r"\b[A-Za-z]:\\\\?[A-Za-z]")),
]


def local_paths():
    """Folders of this machine that must not leak into a committed or built view: the
    repository, its parent, the build tree, the temporary folder, HOME, the kit."""
    out = {paths.ROOT, paths.ROOT.parent, paths.BUILD, Path(tempfile.gettempdir()), Path.home()}
    if os.environ.get("PDK_ROOT"):
        out.add(Path(os.environ["PDK_ROOT"]))
    return sorted(str(p) for p in out if str(p) != "/")


def stamps_in(text):
    found = [(what, m.group(0)) for what, rx in STAMPS for m in rx.finditer(text)]
    for s in local_paths():
        found += [("absolute path", m.group(0))
                  for m in re.finditer(rf"(?<![\w.~-]){re.escape(s)}(?![\w.~-])", text)]
    return found


def scanned_files(cells_built):
    files = sorted(cells_built.glob("*/*.lef")) + sorted(cells_built.glob("*.lef"))
    files += sorted(paths.CELLS.glob("*/*.lef")) + sorted(paths.CELLS.glob("*/*.lib"))
    files += sorted((paths.ROOT / "reports").glob("*.md")) + sorted((paths.ROOT / "reports").glob("*.csv"))
    return files


def test_views_and_reports_hold_no_stamp_or_path(cells_built):
    files = scanned_files(cells_built)
    for cell in CELLS:
        assert (cells_built / cell / f"{cell}.lef") in files, f"no built LEF of {cell}"
        assert any(p.parent.name == cell for p in paths.CELLS.glob("*/*.lib")), f"no Liberty of {cell}"
    assert list((paths.ROOT / "reports").glob("*.md")), "no report"
    bad = {str(p.relative_to(paths.ROOT) if p.is_relative_to(paths.ROOT) else p): stamps_in(p.read_text())
           for p in files}
    assert {k: v for k, v in bad.items() if v} == {}


@pytest.mark.parametrize("text,what", [
    ('    date : "2026-12-16" ;', "date"),
    ("* written 16/12/2026", "date"),
    ("Generated Wed Dec 16 19:54:54 2026", "time of day"),
    ("Dec 16, 2026", "date"),
    ("16 December 2026", "date"),
    ("at 7:05:09", "time of day"),
    ('include "/tmp/plk_home_x/a.lib"', "absolute path"),
    ("see /root/x", "absolute path"),
    ("PDK in /opt/pdk", "absolute path"),
    ("(/work/main/build/cells)", "absolute path"),
    ("C:\\\\Users\\\\x", "absolute path"),
])
def test_stamp_scan_finds_stamps(text, what):
    assert what in [w for w, _ in stamps_in(text)], text


@pytest.mark.parametrize("text", [
    "| delay, A falling to Y rising | `cell_rise` | ns | 0.08234 | 0.07509 |",
    'time_unit : "1ns";',
    "values (\"0.0100000000, 0.0200000000\");",
    "RECT 0.000 -0.240 1.840 0.240 ;",
    "tt_025C_1v80 models tt, 1.80 V, 25 C",
    "input 0.100 ns / output 0.0100 pF; A/Y; 20-80 %",
])
def test_stamp_scan_passes_plain_text(text):
    assert stamps_in(text) == []
