"""Sign-off 2c and 2d (extraction): Magic extraction of every cell into .lvs/.c/.pex
netlists, the double-counted coupling capacitance of the R+C netlist corrected and
checked against the C netlist, and LVS of every cell against its hand-written CDL:
netgen where the CDL holds devices (every core cell, found in cells/*/; the kit setup,
and again with parallel fingers kept apart) and the pin order on every cell, the tap and
fill cells included (plankstack.lvs). The damaged copies are of pl_inv_4 unless named.

Pass is read from the LVS step's reports (netgen's text and JSON, the pin-order report),
never an exit code. Damage on copies, each of which must fail LVS:
  - the only contact of a node removed from the .mag: the poly contact of input A;
    the source contacts of one nfet finger;
  - lvs_device_size_past_tolerance: one device's W, and one device's L, of an nfet and
    of an hvt pfet, just past the tolerance the kit's sky130A_setup.tcl states for its
    type (read from that file, lvs.kit_tolerances), larger and smaller: LVS fails on a
    property error of that parameter; just inside it, it passes. Also L 0.15 -> 0.18 on
    every device, pfet_01v8_hvt swapped for pfet_01v8, and the fingers merged into one
    wide device;
  - lvs_subckt_ports_swapped: two ports swapped on the CDL's .subckt line, its body
    unchanged, on several cells (two signals, a signal and a supply, two supplies; the tap
    and fill cells too): the pin-order verdict fails naming both positions, while netgen,
    which pairs a top cell's pins by name, still matches where it runs.
pl_inv_4's poly contact is removed as a cut (damage.remove_contacts: the poly and A's li1
pad, which carries the pin label, stay).

pl_nand4_4 (its tapered NMOS stack VGND-A-B-C-D-Y), each fault on a copy, each with its
unfaulted twin passing:
  - nand4_4_stack_reversed (planted fault): the stick copy with the taper counted from
    VGND, drawn by plgen: netgen matches the topology, and its property report names
    the w of every stack device, the reversed taper (conftest.stack_variants);
  - inputs_swapped_or_inner_cut (CI damage): the stick copy with inputs A and D swapped
    on the devices fails pin matching on A and D; the .mag copy without the diffusion
    of inner node n2 does not match.

pl_tgmux2_2 (Y = !((A0&!S)|(A1&S)), transmission gates), planted fault
tgmux2_2_data_select_swap: the stick copy with a data input and the select exchanged on
the devices (each data input in turn, drawn by plgen, conftest.mux_variants) fails pin
matching on exactly that data input and S; its unfaulted twin is the library's layout
and matches.

netgen does not compare cells without devices ("has no elements and/or nodes. Not
checked."): the tap and fill cells get the pin-order and no-devices verdicts here, and
the DC tests of tests/test_funcsim.py for what they do.
"""
import json
import os
import re

import pytest
import yaml

import damage
from conftest import CUT_NET, MUX_CELL, MUX_DATA, MUX_SELECT, STACK_CELL, SWAPPED, inner_node_rects
from plankstack import extract, lvs, paths, tools

CELL = "pl_inv_4"               # the damaged copies' cell (their rects are its own)
CELLS = tools.cells()
LVS_CELLS = lvs.cells_with_devices(fresh=False)   # netgen's cells, known before anything is built
ALL_LVS_CELLS = lvs.lvs_cells(fresh=False)
WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")


def work(name):
    """A run folder of this test worker."""
    return paths.run_dir("lvs_test", f"{WORKER}/{name}")


@pytest.fixture(scope="module")
def extracted(cells_built):
    return {c: extract.extract(c) for c in CELLS}


@pytest.fixture(scope="module")
def cdl_text():
    return (paths.CELLS / CELL / f"{CELL}.cdl").read_text()


def run_ref(text, name, layout):
    """LVS of the extracted layout against a reference CDL text written to a copy."""
    folder = work(name)
    ref = folder / f"{CELL}.cdl"
    ref.write_text(text)
    return lvs.lvs(CELL, layout=layout, cdl=ref, folder=folder)


# ------------------------------------------------------------------ extraction
@pytest.mark.parametrize("cell", CELLS)
def test_netlists_are_the_cell(extracted, cell, cells_built):
    """Each netlist is a .subckt named after the cell, with the cell's pins."""
    info = yaml.safe_load((cells_built / cell / f"{cell}.cell.yaml").read_text())
    pins = sorted(p["name"] for p in info["pins"])
    ext = extracted[cell]
    for path in (ext.lvs, ext.c, ext.pex):
        net = extract.parse_subckt(path.read_text(), cell)
        assert sorted(net.pins) == pins, f"{path.name}: pins {net.pins}, cell.yaml {pins}"
    assert extract.parse_subckt(ext.c.read_text(), cell).capacitors, "no capacitance extracted"


@pytest.mark.parametrize("cell", LVS_CELLS)
def test_pex_has_resistance_and_devices(extracted, cell):
    pex = extract.parse_subckt(extracted[cell].pex.read_text(), cell)
    lvs_net = extract.parse_subckt(extracted[cell].lvs.read_text(), cell)
    assert len(pex.resistors) >= 10, "extresist wrote (almost) no R"
    assert sorted(d[2] for d in pex.devices) == sorted(d[2] for d in lvs_net.devices)


@pytest.mark.parametrize("cell", CELLS)
def test_pex_total_c_equals_c_netlist(extracted, cell):
    """The corrected R+C netlist holds every net of the C netlist (pins, device
    terminals, capacitor ends: a stack's inner nodes included) and no other, and, net by
    net and pair of nets by pair, the C netlist's capacitance within
    extract.TOTAL_C_TOLERANCE (0.2 % or 1 aF)."""
    ext = extracted[cell]
    c = extract.parse_subckt(ext.c.read_text(), cell)
    pex = extract.parse_subckt(ext.pex.read_text(), cell)
    nets = extract.circuit_nets(c)
    assert nets == extract.circuit_nets(pex)
    for _, terms, _, _ in c.devices:
        assert {extract.net_of(t) for t in terms} <= nets
    sub = extract.substrate_of((ext.folder / f"{cell}.ext").read_text())
    assert extract.compare_with_c_netlist(pex, c, sub) == []
    c_tot, p_tot = extract.net_total_capacitance(c), extract.net_total_capacitance(pex)
    assert extract.compare_totals(p_tot, c_tot, nets=nets) == []


def _inner_nodes(ext, cell):
    """Nets of the cell that are no pin: its internal nets (a stack's inner nodes among
    them, _stack_nodes)."""
    net = extract.parse_subckt(ext.lvs.read_text(), cell)
    return sorted(extract.circuit_nets(net) - set(net.pins))


def _stack_nodes(ext, cell):
    """The cell's nets between two series devices: no pin and no device's gate (the
    shared diffusion of a stack, which extresist turns into R networks)."""
    net = extract.parse_subckt(ext.lvs.read_text(), cell)
    gates = {extract.net_of(nodes[1]) for _, nodes, _, _ in net.devices}
    return sorted(set(_inner_nodes(ext, cell)) - gates)


def test_stack_inner_nodes_keep_their_coupling(extracted):
    """The library has cells with inner nodes (pl_nand4_4's n1..n3). Each is a net of
    the corrected R+C netlist with the C netlist's coupling to each neighbour, none
    lost; extresist (plain, as the flow runs it) kills none of them, so nothing is
    restored, and the raw R+C netlist keeps every coupling pair of the C netlist (only
    the substrate C is double-counted)."""
    seen = 0
    for cell in LVS_CELLS:
        ext = extracted[cell]
        inner = _inner_nodes(ext, cell)
        seen += len(inner)
        c = extract.parse_subckt(ext.c.read_text(), cell)
        raw = extract.parse_subckt(ext.rc_raw.read_text(), cell)
        pex = extract.parse_subckt(ext.pex.read_text(), cell)
        pc, pr, pp = (extract.capacitance_pairs(n) for n in (c, raw, pex))
        sub = extract.substrate_of((ext.folder / f"{cell}.ext").read_text())
        res_ext = (ext.folder / f"{cell}.res.ext").read_text()
        assert extract.killed_nets(res_ext) == set()
        _, restored = extract.restore_coupling(ext.rc_raw.read_text(), cell,
                                               (ext.folder / f"{cell}.ext").read_text(), res_ext, sub)
        assert restored == []
        for key, v in pc.items():
            if sub not in key:
                assert pr.get(key, 0.0) == pytest.approx(v, rel=1e-9, abs=1e-24), (cell, key)
        for n in inner:
            mine = {k: v for k, v in pc.items() if n in k}
            assert sum(mine.values()) > 0, (cell, n)
            for k, v in mine.items():
                assert pp.get(k, 0.0) == pytest.approx(v, rel=1e-9, abs=1e-24), (cell, k)
    assert seen >= 3, "no cell with a stack's inner nodes"


def _drop_cards(text, chosen):
    """A copy of a netlist text without the capacitor cards for which
    chosen(net a, net b) is true; returns (text, cards dropped)."""
    out, dropped = [], []
    for line in text.splitlines():
        t = line.split()
        if len(t) >= 4 and t[0][:1] in "cC" and chosen(extract.net_of(t[1]), extract.net_of(t[2])):
            dropped.append(line)
            continue
        out.append(line)
    return "\n".join(out) + "\n", dropped


def _inner_cases(extracted):
    cases = []
    for cell in LVS_CELLS:
        for n in _inner_nodes(extracted[cell], cell):
            cases.append((cell, n))
    assert cases
    return cases


def test_an_inner_node_losing_its_coupling_fails(extracted):
    """Damaged copies of each inner node's netlists, each must fail the check while the
    undamaged one passes: in the corrected .pex, its largest coupling card dropped, all
    of its coupling dropped, that card moved to another neighbour (its total unchanged),
    the node renamed on its devices (a net of the C netlist missing); in the raw R+C
    text (then restored and corrected as the flow does), its largest coupling card
    dropped (extresist did not kill the node: nothing brings it back)."""
    for cell, n in _inner_cases(extracted):
        ext = extracted[cell]
        c = extract.parse_subckt(ext.c.read_text(), cell)
        pex_text = ext.pex.read_text()
        sub = extract.substrate_of((ext.folder / f"{cell}.ext").read_text())
        assert extract.compare_with_c_netlist(extract.parse_subckt(pex_text, cell), c, sub) == []
        pairs = {k: v for k, v in extract.capacitance_pairs(c).items() if n in k and sub not in k}
        big = max(pairs, key=pairs.get)
        other = next(x for x in big if x != n)
        damaged = {}
        damaged["largest coupling dropped"] = _drop_cards(pex_text, lambda a, b: {a, b} == set(big))
        damaged["all coupling dropped"] = _drop_cards(pex_text, lambda a, b: n in (a, b) and sub not in (a, b))
        t, d = _drop_cards(pex_text, lambda a, b: {a, b} == set(big))
        third = next(k for k in sorted(extract.circuit_nets(c)) if k not in (n, other, sub))
        moved = "\n".join(f"Cmoved {n} {third} {d[0].split()[3]}" if ln == ".ends" else ln
                          for ln in t.splitlines()) + "\n.ends\n"
        damaged["coupling moved to another neighbour"] = (moved, d)
        renamed = "\n".join(" ".join(f"{n}_renamed" if extract.net_of(t) == n else t for t in ln.split())
                            for ln in pex_text.splitlines()) + "\n"
        damaged["renamed"] = (renamed, [n])
        for what, (text, dropped) in damaged.items():
            assert dropped, (cell, n, what)
            bad = extract.compare_with_c_netlist(extract.parse_subckt(text, cell), c, sub)
            assert any(n in b for b in bad), (cell, n, what, bad)
        raw, dropped = _drop_cards(ext.rc_raw.read_text(), lambda a, b: {a, b} == set(big))
        assert dropped
        _, restored, bad = extract.corrected_pex(cell, ext.folder, rc_text=raw)
        assert restored == [] and any(n in b for b in bad), (cell, n, bad)


def test_coupling_extresist_drops_with_a_killed_node_is_restored(cells_built):
    """extresist does drop the coupling of a node it kills: run on every net (`extresist
    all`, as in a row of cells, which networks the unlabelled stack nodes too), it kills
    pl_nand4_4's inner nodes and writes none of their coupling; each side's substrate C
    keeps it. The netlist corrected without the restoration fails the check on those
    pairs (while each net's total C still agrees: only the pairs show it); with it
    (the flow's corrected_pex), every net and pair of the C netlist is held again. A
    coupling card between two nets extresist did not kill, dropped from that raw
    text, is not brought back and fails."""
    cell = max(LVS_CELLS, key=lambda c: len(_stack_nodes(extract.outputs(c), c)))
    folder = work("extresist_all")
    script = folder / "extract_all.tcl"
    text = extract.MAGIC_SCRIPT.read_text()
    assert re.search(r"^extresist$", text, re.M)
    script.write_text(re.sub(r"^extresist$", "extresist all", text, flags=re.M))
    proc = tools.magic(script, folder, f"{cell}.extract.log",
                       {"TOP": cell, "MAG": str((cells_built / cell / cell).resolve())})
    assert f"EXTRACT_DONE {cell}" in proc.stdout + proc.stderr
    inner = set(_stack_nodes(extract.outputs(cell), cell))
    res_ext = (folder / f"{cell}.res.ext").read_text()
    assert extract.killed_nets(res_ext) >= inner and inner
    c = extract.parse_subckt((folder / f"{cell}.c.spice").read_text(), cell)
    raw_text = (folder / f"{cell}.rc.spice").read_text()
    raw = extract.capacitance_pairs(extract.parse_subckt(raw_text, cell))
    sub = extract.substrate_of((folder / f"{cell}.ext").read_text())
    lost = [k for k, v in extract.capacitance_pairs(c).items()
            if sub not in k and set(k) & inner and v > 1e-18 and raw.get(k, 0.0) == 0.0]
    assert lost, "extresist kept the killed nodes' coupling"
    plain = extract.parse_subckt(extract.correct_coupling(raw_text, cell, sub, extract.processed_nets(res_ext)), cell)
    bad = extract.compare_with_c_netlist(plain, c, sub)
    assert all(any(f"{a}-{b}:" in x for x in bad) for a, b in lost), bad
    assert not [x for x in extract.compare_totals(extract.net_total_capacitance(plain),
                                                  extract.net_total_capacitance(c))
                if any(f"net {n}:" in x for n in inner)], "the totals of the inner nodes still agree"
    pex, restored, bad = extract.corrected_pex(cell, folder)
    assert bad == [], bad
    assert {(a, b) for a, b, _ in restored} >= set(lost)
    assert all(set((a, b)) & inner for a, b, _ in restored)
    k = next(k for k, v in sorted(extract.capacitance_pairs(c).items(), key=lambda kv: -kv[1])
             if sub not in k and not set(k) & inner)
    damaged, dropped = _drop_cards(raw_text, lambda a, b: (a, b) == k or (b, a) == k)
    assert dropped
    _, _, bad = extract.corrected_pex(cell, folder, rc_text=damaged)
    assert any(f"{k[0]}-{k[1]}:" in x for x in bad), bad


def test_uncorrected_rc_netlist_fails_the_total_c_check(extracted):
    """Magic's raw R+C netlist does double-count coupling: the same check flags it,
    on the output net by more than 25 %."""
    ext = extracted[CELL]
    c_tot = extract.net_total_capacitance(extract.parse_subckt(ext.c.read_text(), CELL))
    raw = extract.net_total_capacitance(extract.parse_subckt(ext.rc_raw.read_text(), CELL))
    bad = extract.compare_totals(raw, c_tot)
    assert any(b.startswith("net Y:") for b in bad), bad
    assert raw["Y"] > 1.25 * c_tot["Y"]


def test_correction_on_a_synthetic_double_count():
    """Net n: substrate C 2 fF, couplings 1 fF to m and 0.5 fF to k, written by
    'Magic' with the 1.5 fF added again to the substrate caps of n's R nodes."""
    rc = """.subckt t n m k SUB
R0 n n.t0 10
C0 n m 1f
C1 n k 0.5f
C2 n SUB 1.75f
C3 n.t0 SUB 1.75f
C4 m SUB 3f
C5 k SUB 4f
.ends
"""
    fixed = extract.parse_subckt(extract.correct_coupling(rc, "t", "SUB", {"n"}), "t")
    sub_n = sum(c for _, a, b, c in fixed.capacitors if b == "SUB" and extract.net_of(a) == "n")
    assert sub_n == pytest.approx(2e-15, rel=1e-9)
    tot = extract.net_total_capacitance(fixed)
    assert tot["n"] == pytest.approx(3.5e-15, rel=1e-9)
    assert tot["m"] == pytest.approx(4e-15) and tot["k"] == pytest.approx(4.5e-15)


@pytest.mark.parametrize("kind,c_fF,pex_fF,ok", [
    ("relative", 1.0, 1.0 * (1 + 0.002) + 1e-6, False),   # just past +0.2 %
    ("relative", 1.0, 1.0 * (1 - 0.002) - 1e-6, False),   # just past -0.2 %
    ("relative", 1.0, 1.0 * (1 + 0.002) - 1e-6, True),
    ("relative", 1.0, 1.0 * (1 - 0.002) + 1e-6, True),
    ("absolute", 0.1, 0.1 + 0.001 + 1e-7, False),         # small net: 1 aF floor
    ("absolute", 0.1, 0.1 - 0.001 - 1e-7, False),
    ("absolute", 0.1, 0.1 + 0.001 - 1e-7, True),
    ("absolute", 0.1, 0.1 - 0.001 + 1e-7, True),
])
def test_total_c_tolerance_edges(kind, c_fF, pex_fF, ok):
    assert extract.TOTAL_C_TOLERANCE == {"relative": 0.002, "absolute_fF": 0.001}
    bad = extract.compare_totals({"n": pex_fF * 1e-15}, {"n": c_fF * 1e-15})
    assert (bad == []) is ok, (kind, bad)


def test_missing_net_fails_total_c_check():
    assert extract.compare_totals({"a": 1e-15}, {"a": 1e-15, "b": 0.5e-15})


def test_extraction_reruns_when_mag_is_newer(cells_built):
    folder = work("stale")
    mag = folder / f"{CELL}.mag"
    mag.write_text((cells_built / CELL / f"{CELL}.mag").read_text())
    first = extract.extract(CELL, mag=mag, folder=folder / "ext")
    t0 = first.pex.stat().st_mtime_ns
    again = extract.extract(CELL, mag=mag, folder=folder / "ext")
    assert again.pex.stat().st_mtime_ns == t0          # up to date: not redone
    os.utime(mag, ns=(t0 + 10**9, t0 + 10**9))        # source newer than outputs
    redone = extract.extract(CELL, mag=mag, folder=folder / "ext")
    assert redone.pex.stat().st_mtime_ns > t0


def test_extraction_is_repeatable(extracted, cells_built):
    """A second extraction gives the same bytes: plankstack.extract writes every netlist
    in a canonical order (Magic 8.3.629 orders coupling capacitors differently from run
    to run), so the caches keyed on them hold."""
    folder = work("again")
    mag = folder / f"{CELL}.mag"
    mag.write_text((cells_built / CELL / f"{CELL}.mag").read_text())
    again = extract.extract(CELL, mag=mag, folder=folder / "ext", force=True)
    for kind in ("lvs", "c", "pex", "rc_raw"):
        assert getattr(again, kind).read_bytes() == getattr(extracted[CELL], kind).read_bytes(), kind


# ------------------------------------------------------------------ LVS
@pytest.mark.parametrize("cell", ALL_LVS_CELLS)
def test_lvs_matches(extracted, cell):
    res = lvs.lvs(cell, layout=extracted[cell].lvs, folder=work(f"clean_{cell}"))
    want = ["kit", "fingers", "pins"] if cell in LVS_CELLS else ["devices", "pins"]
    assert [v.setup for v in res.verdicts] == want
    assert res.match, res.summary()


def test_every_cell_gets_the_pin_order_and_the_tap_and_fill_cells_no_netgen():
    assert ALL_LVS_CELLS == CELLS
    assert {"pl_tap_1", "pl_fill_1"} <= set(CELLS) - set(LVS_CELLS)


def test_every_core_cell_gets_lvs():
    assert set(tools.core_cells()) <= set(LVS_CELLS)


@pytest.mark.parametrize("cell", LVS_CELLS)
def test_reference_is_hand_written_x_form(cell, cells_built):
    """The CDL is X cards with full sky130_fd_pr__ names and the kit's pin order (sorted,
    as the cell summary lists the cell's pins)."""
    net = extract.parse_subckt((paths.CELLS / cell / f"{cell}.cdl").read_text(), cell)
    assert net.pins == sorted(p["name"] for p in tools.cell_summary(cell)["pins"])
    assert net.devices and all(d[0][0] in "xX" and d[2].startswith("sky130_fd_pr__")
                               for d in net.devices)


def damaged_layout(cells_built, name, layer, pick):
    """Extract a copy of the cell's .mag with the rects of layer chosen by pick
    (given all that layer's rects, returns those to remove) deleted."""
    text = (cells_built / CELL / f"{CELL}.mag").read_text()
    rects = [tuple(int(v) for v in line.split()[1:5]) for line in _section(text, layer)]
    doomed = set(pick(rects))
    assert doomed, f"nothing to remove on {layer}"
    damaged, removed = damage.remove_rects(text, layer, lambda r: r in doomed)
    assert len(removed) == len(doomed)
    folder = work(name)
    mag = folder / f"{CELL}.mag"
    mag.write_text(damaged)
    return extract.extract(CELL, mag=mag, folder=folder / "ext", force=True), removed


def _section(text, layer):
    current, out = None, []
    for line in text.splitlines():
        m = re.match(r"<< (\S+) >>", line)
        if m:
            current = m.group(1)
        elif current == layer and line.startswith("rect "):
            out.append(line)
    return out


def _unpaired(verdict):
    """The pins netgen left without a partner (from the JSON pin lists' reasons)."""
    out = []
    for r in verdict.reasons:
        if r.startswith("JSON pins unpaired:"):
            out += [x.strip() for x in r.split(":", 1)[1].split(" / ") if "no matching pin" not in x]
    return out


def contact_removed_layout(cells_built, name, chosen):
    """Extract a copy of the cell's .mag without the poly contacts chosen picks: the cut
    only (damage.remove_contacts), the poly and the li1 pad it joined stay drawn. (A
    polycont rect in a .mag is the cut and both layers: deleting the rect also cut a hole
    through input A's li1 pad, which carries the pin label, and split it into two
    floating islands.)"""
    text = (cells_built / CELL / f"{CELL}.mag").read_text()
    damaged, removed = damage.remove_contacts(text, "polycont", chosen)
    folder = work(name)
    mag = folder / f"{CELL}.mag"
    mag.write_text(damaged)
    return extract.extract(CELL, mag=mag, folder=folder / "ext", force=True), removed


@pytest.mark.parametrize("damaged", [True, False])
def test_damage_input_poly_contact_removed(cells_built, damaged):
    """pl_inv_4 has one poly contact, input A's only one: without it A opens, and netgen
    finds the layout's A pin tied to nothing (pin matching fails on A). The unfaulted
    twin (the same copy, nothing removed) matches."""
    name = "no_polycont" if damaged else "no_polycont_twin"
    ext, removed = contact_removed_layout(cells_built, name, lambda r: damaged)
    assert len(removed) == (1 if damaged else 0), f"expected the single poly contact of A, removed {removed}"
    res = lvs.lvs(CELL, layout=ext.lvs, folder=work(name))
    if not damaged:
        assert res.match, res.summary()
        return
    assert not res.match, res.summary()
    for v in res.netgen:
        assert v.result == "Top level cell failed pin matching.", res.summary()
        assert _unpaired(v) == ["A"], res.summary()
    # A's label is still on its pad: the pin is there, its gates are not on it
    gates = {d[1][1] for d in extract.parse_subckt(ext.lvs.read_text(), CELL).devices}
    assert "A" not in gates and len(gates) == 1, gates


def test_damage_source_contacts_of_one_finger_removed(cells_built):
    """The leftmost n-diffusion contact column is the source of one nfet finger
    (the finger's only contacts to VGND): without it that source node opens."""
    def leftmost_column(rects):
        x0 = min(r[0] for r in rects)
        return [r for r in rects if r[0] == x0]
    ext, removed = damaged_layout(cells_built, "no_src_contacts", "ndiffc", leftmost_column)
    assert len(removed) >= 1
    res = lvs.lvs(CELL, layout=ext.lvs, folder=work("no_src_contacts"))
    assert not res.match, res.summary()


TOLERANCE_MODELS = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]


def scale_one(text, model, param, factor):
    """Reference copy with param (w or l) of the first device of model multiplied; the
    copy and that device's name."""
    out, hit = [], None
    for line in text.splitlines():
        tok = line.split()
        if hit is None and tok and tok[0][0] in "xX" and model in tok:
            line, n = re.subn(rf"\b{param}=([0-9.eE+-]+)",
                              lambda m: f"{param}={float(m.group(1)) * factor:.9g}", line)
            assert n == 1, line
            hit = tok[0]
        out.append(line)
    assert hit, f"no {model} in the reference"
    return "\n".join(out) + "\n", hit


@pytest.mark.parametrize("model", TOLERANCE_MODELS)
@pytest.mark.parametrize("param", ["w", "l"])
@pytest.mark.parametrize("side,past", [(+1, 1.2), (-1, 1.2), (+1, 0.8), (-1, 0.8)],
                         ids=["larger-past", "smaller-past", "larger-inside", "smaller-inside"])
def test_device_size_past_the_kit_tolerance(extracted, cdl_text, model, param, side, past):
    """lvs_device_size_past_tolerance: one device's param off by 1.2 (fails) or 0.8 (passes)
    times the kit setup's tolerance for its type, each way; a failure is a property error
    of that parameter, in the verdict read from netgen's report."""
    tol = lvs.kit_tolerance(model, param)      # the kit's sky130A_setup.tcl, read now
    factor = 1 + side * past * tol
    ref, dev = scale_one(cdl_text, model, param, factor)
    res = run_ref(ref, f"size_{param}_{model[-8:]}_{factor:.6f}", extracted[CELL].lvs)
    if past < 1:
        assert res.match, res.summary()
        return
    assert not res.match, res.summary()
    kit_run = res.netgen[0]
    assert kit_run.setup == "kit" and kit_run.result == "Circuits match uniquely.", res.summary()
    assert "Property errors were found." in kit_run.reasons, res.summary()
    assert {e.param for e in kit_run.properties} == {param}, kit_run.properties
    assert all(e.reference_device.split(":")[0] == model for e in kit_run.properties), kit_run.properties


def test_kit_tolerances_are_read_from_the_setup(tmp_path):
    """The reader on the kit's file gives a W and L tolerance for each MOS type the cells
    use, and on planted texts each list of devices its own block's figures; a garbled
    tolerance line, the two circuits stating different figures, a device or parameter
    with none stated, or no file, stops it."""
    got = lvs.kit_tolerances()
    for model in lvs.MOS_TYPES:
        assert set(got[model]) >= {"w", "l"} and all(0 < v < 1 for v in got[model].values()), got[model]
        assert lvs.kit_tolerance(model, "w") == got[model]["w"]
    text = ("set devices {}\nlappend devices dev_a\nlappend devices dev_b\n"
            "foreach dev $devices {\n  if {1} {\n property \"-circuit1 $dev\" tolerance {w 0.02} {l 0.03}\n"
            " property \"-circuit2 $dev\" tolerance {w 0.02} {l 0.03}\n }\n}\n"
            "set devices {dev_c}\n"
            "foreach dev $devices {\n property \"-circuit1 $dev\" tolerance {l 0.5} {w 0.25}\n}\n"
            "set devices {}\nlappend devices dev_d\nforeach dev $devices {\n property \"-circuit1 $dev\" delete mult\n}\n")
    planted = tmp_path / "setup.tcl"
    planted.write_text(text)
    assert lvs.kit_tolerances(planted) == {"dev_a": {"w": 0.02, "l": 0.03}, "dev_b": {"w": 0.02, "l": 0.03},
                                           "dev_c": {"l": 0.5, "w": 0.25}}
    assert lvs.kit_tolerance("dev_c", "w", planted) == 0.25 and lvs.kit_tolerance("dev_b", "l", planted) == 0.03
    for model, param in (("dev_d", "w"), ("dev_c", "area"), ("dev_x", "l")):
        with pytest.raises(ValueError, match=model):
            lvs.kit_tolerance(model, param, planted)
    for bad in (text.replace("{l 0.5} {w 0.25}", "{l 0.5} {w}"), text.replace("{l 0.5} {w 0.25}", "{l 0.5} w 0.25"),
                text.replace("tolerance {l 0.5} {w 0.25}", "tolerance")):
        planted.write_text(bad)
        with pytest.raises(ValueError, match=r"setup.tcl:\d+: a tolerance line"):
            lvs.kit_tolerances(planted)
    planted.write_text(text.replace("\" tolerance {w 0.02} {l 0.03}\n }", "\" tolerance {w 0.02} {l 0.04}\n }"))
    with pytest.raises(ValueError, match=r"setup.tcl:\d+: dev_a l tolerance"):
        lvs.kit_tolerances(planted)
    with pytest.raises(FileNotFoundError):
        lvs.kit_tolerances(tmp_path / "none.tcl")


def test_reference_l_changed(extracted, cdl_text):
    ref = cdl_text.replace("l=0.15", "l=0.18")
    assert ref != cdl_text
    res = run_ref(ref, "l_018", extracted[CELL].lvs)
    assert not res.match, res.summary()


def test_reference_device_type_swapped(extracted, cdl_text):
    ref = cdl_text.replace("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8")
    assert ref != cdl_text
    res = run_ref(ref, "pfet_svt", extracted[CELL].lvs)
    assert not res.match, res.summary()


def test_reference_fingers_merged(extracted, cdl_text):
    """One nfet of twice the width instead of two fingers: same total W, so the kit
    run (which adds parallel W) passes, and the fingers run must fail it."""
    lines = []
    for line in cdl_text.splitlines():
        if "sky130_fd_pr__nfet_01v8" in line and re.search(r"\bm=2\b", line):
            w = float(re.search(r"\bw=([0-9.]+)", line).group(1))
            line = re.sub(r"\bm=2\b", "m=1", re.sub(r"\bw=[0-9.]+", f"w={2 * w:g}", line))
        lines.append(line)
    ref = "\n".join(lines) + "\n"
    assert ref != cdl_text, "the reference nfet is not written as m=2"
    res = run_ref(ref, "merged", extracted[CELL].lvs)
    by = {v.setup: v for v in res.netgen}
    assert by["kit"].match and not by["fingers"].match, res.summary()
    assert not res.match


# ------------------------------------------------------------------ pin order
# lvs_subckt_ports_swapped: two ports swapped on a CDL's .subckt line, its body unchanged,
# one case for each pin kind on several cells, the cells without devices included.
PORT_SWAPS = [
    ("pl_inv_4", "A", "Y"),            # two signals
    ("pl_inv_4", "A", "VGND"),         # a signal and a supply
    ("pl_inv_4", "VGND", "VPWR"),      # two supplies
    ("pl_nand4_4", "A", "D"),          # two inputs of the stack
    ("pl_plat_2", "D", "Q"),
    ("pl_plat_2", "P", "VNB"),
    ("pl_fill_1", "VGND", "VPWR"),     # no devices: netgen does not run on it
    ("pl_fill_1", "VNB", "VPB"),
    ("pl_tap_1", "VGND", "VPWR"),
]


def swapped_header(text, cell, a, b):
    """The netlist text with pins a and b exchanged on the .subckt line of cell only."""
    out, hit = [], False
    for line in text.splitlines():
        tok = line.split()
        if tok[:2] == [".subckt", cell]:
            pins = tok[2:]
            i, j = pins.index(a), pins.index(b)
            pins[i], pins[j] = pins[j], pins[i]
            line, hit = " ".join([".subckt", cell] + pins), True
        out.append(line)
    assert hit, f"no .subckt {cell}"
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("cell,a,b", PORT_SWAPS, ids=[f"{c}-{a}-{b}" for c, a, b in PORT_SWAPS])
@pytest.mark.parametrize("swapped", [True, False], ids=["swapped", "twin"])
def test_subckt_ports_swapped_fail_lvs(extracted, cell, a, b, swapped):
    """The LVS step alone, on a CDL copy with a and b swapped on its .subckt line: the
    pin-order verdict, read from its report, fails naming both positions, while netgen
    (where it runs) still matches by name; the unswapped copy passes."""
    text = (paths.CELLS / cell / f"{cell}.cdl").read_text()
    folder = work(f"ports_{cell}_{a}_{b}_{'swapped' if swapped else 'twin'}")
    cdl = folder / f"{cell}.cdl"
    cdl.write_text(swapped_header(text, cell, a, b) if swapped else text)
    res = lvs.lvs(cell, layout=extracted[cell].lvs, cdl=cdl, folder=folder)
    if not swapped:
        assert res.match, res.summary()
        return
    assert not res.match, res.summary()
    pins = res.pins
    assert pins.setup == "pins" and not pins.match and pins.report.is_file(), res.summary()
    assert [v.setup for v in res.verdicts if not v.match] == ["pins"], res.summary()
    order = lvs.lef_pin_order(cell)
    i, j = sorted((order.index(a), order.index(b)))
    assert pins.reasons == ["Pin order: DIFFERS", f"CDL position {i + 1}: {order[j]}, LEF {order[i]}",
                            f"CDL position {j + 1}: {order[i]}, LEF {order[j]}"], pins.reasons


def test_layout_ports_swapped_fail_lvs(extracted):
    """The extracted netlist's .subckt line with two ports swapped (what a cell drawn with
    its port numbers exchanged would extract): the pin-order verdict fails on the layout."""
    folder = work("ports_layout_swapped")
    layout = folder / f"{CELL}.lvs.spice"
    layout.write_text(swapped_header(extracted[CELL].lvs.read_text(), CELL, "A", "Y"))
    res = lvs.lvs(CELL, layout=layout, folder=folder)
    assert [v.setup for v in res.verdicts if not v.match] == ["pins"], res.summary()
    assert res.pins.reasons[1:] == ["layout position 1: Y, LEF A", "layout position 6: A, LEF Y"]


def test_pin_order_needs_the_lef(extracted, tmp_path):
    """No LEF, or a LEF without the cell's MACRO: the step stops, it does not pass."""
    with pytest.raises(FileNotFoundError):
        lvs.lvs(CELL, layout=extracted[CELL].lvs, folder=work("ports_no_lef"), lef=tmp_path / "none.lef")
    other = tmp_path / "other.lef"
    other.write_text((paths.CELLS / "pl_fill_1" / "pl_fill_1.lef").read_text())
    with pytest.raises(ValueError, match="no MACRO pl_inv_4"):
        lvs.lvs(CELL, layout=extracted[CELL].lvs, folder=work("ports_other_lef"), lef=other)


def test_pin_report_reader():
    """The report reader on planted reports: the three orders equal and the match line
    pass; a side's line missing, no verdict line, a match line over orders that differ, a
    DIFFERS line, an empty or truncated report fail."""
    good = ("pin order of x (plankstack.lvs): ...\nLEF: A B VGND\nCDL: A B VGND\nlayout: A B VGND\n"
            "Pin order: match\n")
    assert lvs.read_pin_report(good) == []
    for bad, why in [(good.replace("CDL: A B VGND\n", ""), "no CDL line"),
                     (good.replace("layout: A B VGND", "layout:"), "no layout line"),
                     (good.replace("Pin order: match\n", ""), "no 'Pin order:' line"),
                     (good.replace("CDL: A B VGND", "CDL: B A VGND"), "its orders differ"),
                     (good.replace("Pin order: match", "Pin order: DIFFERS\n  CDL position 1: B, LEF A"),
                      "Pin order: DIFFERS"),
                     ("", "no LEF line"), (good[:40], "no LEF line")]:
        got = lvs.read_pin_report(bad)
        assert got and any(why in r for r in got), (bad, got)


# ------------------------------------------------------------------ the verdict readers
def test_text_verdict_needs_last_final_result_and_no_property_errors():
    ok = "Final result: Netlists do not match.\n...\nFinal result: Circuits match uniquely.\n.\n"
    assert lvs.read_text_verdict(ok) == []
    prop = "Final result: Circuits match uniquely.\nProperty errors were found.\n"
    assert lvs.read_text_verdict(prop)
    last_bad = "Final result: Circuits match uniquely.\n\nFinal result: Netlists do not match.\n"
    assert lvs.read_text_verdict(last_bad)
    assert lvs.read_text_verdict("Circuits match uniquely.\n")    # no Final result line


def test_json_verdict():
    good = [{"badnets": [], "badelements": [], "pins": [["A", "Y"], ["A", "Y"]]}]
    assert lvs.read_json_verdict(good) == []
    for bad in ({"badnets": [["x"]], "badelements": [], "pins": [["A"], ["A"]]},
                {"badnets": [], "badelements": [["x"]], "pins": [["A"], ["A"]]},
                {"badnets": [], "badelements": [], "properties": [["w"]], "pins": [["A"], ["A"]]},
                {"badnets": [], "badelements": [], "pins": [["A", "Y"], ["A", "(no matching pin)"]]},
                {"badelements": [], "pins": [["A"], ["A"]]}):
        assert lvs.read_json_verdict([bad]), bad
    assert lvs.read_json_verdict([])


def test_m_expansion_of_reference(tmp_path):
    cdl = tmp_path / "x.cdl"
    cdl.write_text(".subckt x A Y\nXM1 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 m=3\n.ends\n")
    net = extract.parse_subckt(lvs.reference_copy(cdl, "x", tmp_path, expand_m=True).read_text(), "x")
    assert len(net.devices) == 3 and all("m" not in d[3] for d in net.devices)
    assert all(d[3]["w"] == "1.3" for d in net.devices)


# ------------------------------------------------------------------ pl_nand4_4's stack
def _stack_from_vgnd(cdl_net):
    """The reference's NMOS series stack from VGND to Y: [(name, gate, w)], walking the
    chain by shared source/drain nodes."""
    nfets = [d for d in cdl_net.devices if "nfet" in d[2]]
    chain, node = [], "VGND"
    while len(chain) < len(nfets):
        step = [d for d in nfets if d not in chain and node in (d[1][0], d[1][2])]
        assert len(step) == 1, f"no single device on from {node}: {step}"
        d = step[0]
        chain.append(d)
        node = d[1][2] if d[1][0] == node else d[1][0]
    assert node == "Y", f"the stack ends at {node}, not Y"
    return [(d[0], d[1][1], float(d[3]["w"])) for d in chain]


def _taper(stick, count):
    """Widths w * alpha^i, i = 0 .. count-1, of the stick's tapered n strip (the
    stick's own w and alpha), rounded as netgen prints them (to 0.01 um)."""
    strip = next(l for l in stick.splitlines() if l.split()[:2] == ["strip", "n"])
    w = float(re.search(r"\bw=([0-9.]+)", strip).group(1))
    alpha_name = re.search(r"\btaper=(\S+)", strip).group(1)
    alpha = float(next(l.split()[2] for l in stick.splitlines() if l.split()[:2] == ["param", alpha_name]))
    return [round(w * alpha ** i, 2) for i in range(count)]


def test_stack_twin_is_the_library_layout_and_matches(stack_variants, cells_built):
    """The route every stack variant takes (its stick copy drawn by plgen in a scratch
    folder, extracted there), on the unchanged source: the library's own .mag and
    netlists, byte for byte, and a clean LVS match with no property error."""
    twin = stack_variants["twin"]
    assert twin.mag.read_bytes() == (cells_built / STACK_CELL / f"{STACK_CELL}.mag").read_bytes()
    lib = extract.extract(STACK_CELL)
    for kind in ("lvs", "pex"):
        assert getattr(twin.ext, kind).read_bytes() == getattr(lib, kind).read_bytes(), kind
    res = lvs.lvs(STACK_CELL, layout=twin.ext.lvs, folder=work("stack_twin"))
    assert res.match, res.summary()
    assert all(v.result == "Circuits match uniquely." and v.properties == [] for v in res.netgen)


def test_nand4_4_stack_reversed_fails_on_widths(stack_variants):
    """Planted fault nand4_4_stack_reversed: the stick copy with its taper counted from
    VGND instead of Y (the widest device at the other end of the stack, every gate in
    place). netgen matches the topology (`Circuits match uniquely.` in both runs) and
    its property report names a width error on every stack device: the layout's w of
    the device at position i from VGND is the reference's w of the device at position
    i from Y (the reversed taper, 1.00 1.20 1.44 1.73 from VGND), nothing else."""
    rev = stack_variants["reversed"]
    assert "from=VGND" in rev.stick and "from=Y" not in rev.stick
    res = lvs.lvs(STACK_CELL, layout=rev.ext.lvs, folder=work("stack_reversed"))
    assert not res.match, res.summary()
    ref = extract.parse_subckt((paths.CELLS / STACK_CELL / f"{STACK_CELL}.cdl").read_text(), STACK_CELL)
    stack = _stack_from_vgnd(ref)                       # [(name, gate, w)] VGND -> Y
    assert [g for _, g, _ in stack] == ["A", "B", "C", "D"]
    n = len(stack)
    # the reference is the taper from Y; the fault is the same taper from VGND
    assert [w for _, _, w in stack] == pytest.approx(list(reversed(_taper(rev.stick, n))))
    reversed_w = _taper(rev.stick, n)
    for v in res.netgen:
        assert v.result == "Circuits match uniquely.", res.summary()
        assert "Property errors were found." in v.reasons, res.summary()
        assert not any(r.startswith(("JSON badnets", "JSON badelements", "JSON pins")) for r in v.reasons)
        errs = {e.reference_device.split(":")[-1]: e for e in v.properties}
        assert {e.param for e in v.properties} == {"w"}, v.properties
        assert all("nfet_01v8" in e.reference_device and "nfet_01v8" in e.layout_device
                   for e in v.properties), v.properties
        assert sorted(errs) == sorted(name.lstrip("Xx") for name, _, _ in stack), v.properties
        for i, (name, gate, w) in enumerate(stack):
            e = errs[name.lstrip("Xx")]
            assert e.reference_value == pytest.approx(w)
            assert e.layout_value == pytest.approx(stack[n - 1 - i][2]), (gate, e)
            assert e.layout_value == pytest.approx(reversed_w[i]), (gate, e)
        # the text report and the JSON report say the same
        data = json.loads(v.report.with_suffix(".json").read_text())
        assert lvs.json_property_errors(data) == v.properties


def test_nand4_4_inputs_swapped_fail_pin_matching(stack_variants):
    """CI damage inputs_swapped_or_inner_cut, the swap: the stick copy with inputs A and
    D exchanged on the devices (A now at the Y end of the stack, D at VGND; pins keep
    their names). Same devices, same widths by position: netgen can pair the circuits
    only with A and D exchanged, so pin matching fails on exactly A and D."""
    sw = stack_variants["swapped"]
    res = lvs.lvs(STACK_CELL, layout=sw.ext.lvs, folder=work("stack_swapped"))
    assert not res.match, res.summary()
    for v in res.netgen:
        assert v.result == "Top level cell failed pin matching.", res.summary()
        assert sorted(_unpaired(v)) == sorted(SWAPPED), res.summary()


@pytest.mark.parametrize("cut", [True, False])
def test_nand4_4_inner_node_cut(cells_built, cut):
    """CI damage inputs_swapped_or_inner_cut, the cut: a copy of pl_nand4_4's .mag
    without the diffusion of inner stack node n2 (between B and C): the stack opens,
    netlists do not match. The unfaulted twin (the same copy, nothing removed)
    matches."""
    text = (cells_built / STACK_CELL / f"{STACK_CELL}.mag").read_text()
    stick = (paths.CELLS / STACK_CELL / f"{STACK_CELL}.stk").read_text()
    doomed = set(inner_node_rects(text, stick, CUT_NET)) if cut else set()
    damaged, removed = damage.remove_rects(text, "ndiff", lambda r: r in doomed)
    assert len(removed) == len(doomed) and (removed if cut else not removed)
    folder = work(f"inner_cut_{cut}")
    mag = folder / f"{STACK_CELL}.mag"
    mag.write_text(damaged)
    ext = extract.extract(STACK_CELL, mag=mag, folder=folder / "ext", force=True)
    res = lvs.lvs(STACK_CELL, layout=ext.lvs, folder=folder)
    if not cut:
        assert res.match, res.summary()
        return
    assert not res.match, res.summary()
    assert all(v.result == "Netlists do not match." for v in res.netgen), res.summary()
    # n2 is gone: no layout net joins B's device to C's any more
    devs = {d[1][1]: d[1] for d in extract.parse_subckt(ext.lvs.read_text(), STACK_CELL).devices
            if "nfet" in d[2]}
    assert not ({devs["B"][0], devs["B"][2]} & {devs["C"][0], devs["C"][2]}), devs


# ------------------------------------------------------------------ tgmux2_2_data_select_swap
def test_mux_twin_is_the_library_layout_and_matches(mux_variants, cells_built):
    """The route the mux's faulted copies take (stick copy drawn by plgen in a scratch
    folder, extracted there), on the unchanged source: the library's own .mag and
    netlists byte for byte, and a clean match with no property error (positive control
    of tgmux2_2_data_select_swap)."""
    twin = mux_variants["twin"]
    assert twin.mag.read_bytes() == (cells_built / MUX_CELL / f"{MUX_CELL}.mag").read_bytes()
    lib = extract.extract(MUX_CELL)
    for kind in ("lvs", "pex"):
        assert getattr(twin.ext, kind).read_bytes() == getattr(lib, kind).read_bytes(), kind
    res = lvs.lvs(MUX_CELL, layout=twin.ext.lvs, folder=work("mux_twin"))
    assert res.match, res.summary()
    assert all(v.result == "Circuits match uniquely." and v.properties == [] for v in res.netgen)


@pytest.mark.parametrize("data", MUX_DATA)
def test_tgmux2_2_data_select_swap_fails_pin_matching(mux_variants, data):
    """Planted fault tgmux2_2_data_select_swap, by LVS: the stick copy with data input
    `data` and the select S exchanged on the devices (the select inverter's and the
    transmission gates' gates now driven by `data`, S on the pass diffusion; the pins
    keep their names and places). Same devices, same sizes: netgen pairs the circuits
    only with the two pins exchanged, so pin matching fails on exactly `data` and S, in
    both runs (kit setup and fingers kept apart)."""
    sw = mux_variants[f"swap_{data}"]
    # the fault is the swap on the devices only: the pins are declared as before
    assert [l for l in sw.stick.splitlines() if l.startswith("pin ")] == \
        [l for l in mux_variants["twin"].stick.splitlines() if l.startswith("pin ")]
    res = lvs.lvs(MUX_CELL, layout=sw.ext.lvs, folder=work(f"mux_swap_{data}"))
    assert not res.match, res.summary()
    assert len(res.netgen) == 2 and res.pins.match
    for v in res.netgen:
        assert v.result == "Top level cell failed pin matching.", res.summary()
        assert sorted(_unpaired(v)) == sorted((data, MUX_SELECT)), res.summary()


# ------------------------------------------------------------------ property report
def test_property_report_reader():
    text = """Netlists match uniquely with property errors.
sky130_fd_pr__nfet_01v8:6 vs. sky130_fd_pr__nfet_01v8:MN0:
 w circuit1: 1   circuit2: 1.73   (delta=53.5%, cutoff=1%)
 l circuit1: 0.15   circuit2: 0.18   (delta=18.2%, cutoff=1%)
sky130_fd_pr__pfet_01v8_hvt:2 vs. sky130_fd_pr__pfet_01v8_hvt:MP1:
 w circuit1: 2   circuit2: 1.9   (delta=5.1%, cutoff=1%)

Final result: Circuits match uniquely.
Property errors were found.
sky130_fd_pr__nfet_01v8:6 vs. sky130_fd_pr__nfet_01v8:MN0:
 w circuit1: 1   circuit2: 1.73   (delta=53.5%, cutoff=1%)
"""
    errs = lvs.property_errors(text)
    assert [(e.layout_device.split(":")[1], e.reference_device.split(":")[1], e.param, e.layout_value,
             e.reference_value) for e in errs] == [
        ("6", "MN0", "w", 1.0, 1.73), ("6", "MN0", "l", 0.15, 0.18), ("2", "MP1", "w", 2.0, 1.9)]
    assert lvs.final_result(text) == "Circuits match uniquely."
    assert lvs.property_errors("Final result: Circuits match uniquely.\n") == []
    assert lvs.final_result("no result here\n") is None
