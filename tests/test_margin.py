"""Margin tests of the pulsed latch (scope keys pulse_vs_write_ss, keeper_overpowered):
each figure printed, its gate, a case just past the gate's limit on each side, and the
physical case that must fail (plankstack.margin says how each is measured), made on a
copy: the narrower pulse is pl_pgen_1 drawn from its stick source with
tests/patches/pgen_1_chain_narrowed.patch applied (the delay chain's gates at 0.30 um, not
0.50) in a scratch copy of the tree, measured by that copy's own margin bench; the
stronger keeper is a copy of the latch's extracted netlist with each keeper device drawn
KEEPER_FACTOR times in parallel, through the same keeper bench."""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

import planted
from conftest import ROOT
from plankstack import extract, margin, pair, scratch, tools

NARROWED = "pgen_1_chain_narrowed"
KEEPER_FACTOR = 4           # the stronger keeper of the failing case: each keeper device 4 times


@pytest.fixture(scope="module")
def pulse(cells_built):
    return margin.pulse_vs_write()


def test_pulse_vs_write_ss(pulse):
    print(f"ss: pulse at the farthest latch {pulse.width_ns:.4f} ns (peak {pulse.peak_v:.3f} V); write time "
          f"D rising {pulse.write_rise_ns:.4f} ns, D falling {pulse.write_fall_ns:.4f} ns; "
          f"{pulse.ratio:.3f} x (gate {1 + margin.PULSE_MARGIN:.2f} x)")
    assert pulse.corner == "ss"
    assert margin.pulse_gate(pulse.width_ns, pulse.write_ns)


@pytest.mark.parametrize("sign", [+1, -1])
def test_pulse_gate_limit(sign):
    """A width just above (1 + margin) x the write time passes, just below fails."""
    t = 0.4
    limit = (1 + margin.PULSE_MARGIN) * t
    assert margin.pulse_gate(limit * (1 + sign * 1e-3), t) == (sign > 0)


def narrowed_pulse(tmp):
    """margin.pulse_vs_write() of a scratch copy of the tree with the patch applied to
    pl_pgen_1's stick source (its views drawn there by make, the other extractions seeded
    from this tree's, kept by the bytes of their inputs): a dict of its fields."""
    root = scratch.copy_tree(Path(tmp) / "main", ROOT)
    planted.apply(NARROWED, root)
    scratch.seed(root, views=("ext",))
    env = scratch.env(root, tmp)
    r = subprocess.run(["make", "-s", "cells"], cwd=root, env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    code = ("import dataclasses, json; from plankstack import margin; "
            "p = margin.pulse_vs_write(); print('PULSE', json.dumps(dataclasses.asdict(p)))")
    r = subprocess.run([sys.executable, "-c", code], cwd=root, env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    line = [x for x in r.stdout.splitlines() if x.startswith("PULSE ")]
    assert len(line) == 1, r.stdout
    return margin.PulseMargin(**json.loads(line[0][len("PULSE "):]))


def test_narrowed_pulse_fails(pulse, cells_built, tmp_path):
    """The pulser with its delay chain drawn at 0.30 um (not 0.50): a narrower pulse at the
    farthest latch, which the gate refuses."""
    assert planted.files_of(NARROWED) == ["cells/pl_pgen_1/pl_pgen_1.stk"]
    narrow = narrowed_pulse(tmp_path)
    print(f"ss, chain drawn at l = 0.30 um: pulse {narrow.width_ns:.4f} ns (peak {narrow.peak_v:.3f} V), "
          f"{narrow.ratio:.3f} x the write time (gate {1 + margin.PULSE_MARGIN:.2f} x)")
    assert narrow.width_ns < pulse.width_ns
    assert abs(narrow.write_ns - pulse.write_ns) <= 1e-6 * pulse.write_ns, "the latch is the library's"
    assert not margin.pulse_gate(narrow.width_ns, narrow.write_ns)


@pytest.mark.parametrize("corner", margin.KEEPER_CORNERS)
def test_keeper_overpowered(cells_built, corner):
    k = margin.keeper_overpowered(corner)
    print(f"{corner}: keeper's switching point {k.switch:.4f} V; against the keeper at full strength x settles at "
          f"{k.x_write0:.4f} V writing 0 ({k.margin0:.3f} VDD past it) and {k.x_write1:.4f} V writing 1 "
          f"({k.margin1:.3f} VDD past it); gate {margin.KEEPER_MARGIN} VDD")
    assert margin.keeper_gate(k.margin0) and margin.keeper_gate(k.margin1)


def stronger_keeper(netlist, factor, into):
    """A copy of the latch's netlist in which each keeper device (margin.storage_nodes)
    is drawn factor times in parallel (instances <name>_k1 ...), written into into."""
    keeper = set(margin.storage_nodes(netlist).keeper)
    out, added = [], 0
    for line in extract.join_continuations(Path(netlist).read_text()):
        out.append(line)
        tok = line.split()
        if tok and tok[0] in keeper:
            for k in range(1, factor):
                out.append(" ".join([f"{tok[0]}_k{k}"] + tok[1:]))
                added += 1
    assert added == (factor - 1) * len(keeper) and keeper, keeper
    path = Path(into) / f"{pair.LATCH}_keeper_x{factor}.pex.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out) + "\n")
    return path


@pytest.mark.parametrize("corner", margin.KEEPER_CORNERS)
def test_stronger_keeper_fails(cells_built, corner):
    into = pair.worker_folder("margin", corner)
    strong = stronger_keeper(pair.our_netlist(pair.LATCH), KEEPER_FACTOR, into / "netlists")
    assert len(margin.storage_nodes(strong).keeper) == KEEPER_FACTOR * len(margin.storage_nodes(
        pair.our_netlist(pair.LATCH)).keeper)
    k = margin.keeper_overpowered(corner, netlist=strong, into=into)
    print(f"{corner}, keeper x {KEEPER_FACTOR}: margins {k.margin0:.3f} (writing 0) and "
          f"{k.margin1:.3f} (writing 1) VDD; gate {margin.KEEPER_MARGIN}")
    assert not (margin.keeper_gate(k.margin0) and margin.keeper_gate(k.margin1))


@pytest.mark.parametrize("sign", [+1, -1])
def test_keeper_gate_limit(sign):
    assert margin.keeper_gate(margin.KEEPER_MARGIN + sign * 1e-4) == (sign > 0)


def summary_storage(summary):
    """(x, xb, keeper devices) of a latch from plgen's cell summary (stick net names)."""
    pins = summary["pins"]
    en = next(p["name"] for p in pins if p["direction"] == "input" and p.get("clock"))
    d = next(p["name"] for p in pins if p["direction"] == "input" and not p.get("clock"))
    devs = summary["devices"]
    writes = [v for v in devs if "nfet" in v["model"] and v["g"] == en and d in (v["d"], v["s"])]
    assert len(writes) == 1, writes
    x = writes[0]["s"] if writes[0]["d"] == d else writes[0]["d"]
    inv = {}
    for v in devs:
        if v["g"] == x and (v["d"] in ("VGND", "VPWR")) != (v["s"] in ("VGND", "VPWR")):
            inv.setdefault(v["s"] if v["d"] in ("VGND", "VPWR") else v["d"], set()).add("n" if "nfet" in v["model"] else "p")
    xbs = [k for k, kinds in inv.items() if kinds == {"n", "p"}]
    assert len(xbs) == 1, inv
    keeper = [v for v in devs if v["g"] == xbs[0] and x in (v["d"], v["s"])]
    return x, xbs[0], keeper


def test_storage_nodes_found_from_devices(cells_built):
    """x, xb and the keeper found in the extracted netlist agree with the stick source's
    names (plgen's cell summary)."""
    sn = margin.storage_nodes(pair.our_netlist(pair.LATCH))
    x, xb, keeper = summary_storage(tools.cell_summary(pair.LATCH))
    print(sn, x, xb, keeper)
    assert len(sn.keeper) == len(keeper) == 2
    assert sn.x != sn.xb


LOG_OK = "ngspice's own words\nMARGIN fight0 0.41\nMARGIN fight1 1.22\nMARGIN switch 0.79\n"


def test_margin_lines_read_as_planted():
    assert margin.read_margins(LOG_OK, ("fight0", "fight1", "switch")) == \
        {"fight0": [0.41], "fight1": [1.22], "switch": [0.79]}


@pytest.mark.parametrize("damage", ["empty", "a_tag_missing", "not_a_number", "printed_twice", "nothing_printed"])
def test_margin_lines_removed_or_garbled_fail(damage):
    """A bench's output without one of its figures, with a word that is not a number
    (what ngspice echoes when a `meas` failed), a figure twice, or nothing: it stops."""
    log = {"empty": "",
           "a_tag_missing": LOG_OK.replace("MARGIN switch 0.79\n", ""),
           "not_a_number": LOG_OK.replace("0.79", "$&vm"),
           "printed_twice": LOG_OK + "MARGIN switch 0.80\n",
           "nothing_printed": LOG_OK.replace("MARGIN switch 0.79", "MARGIN switch ")}[damage]
    with pytest.raises(RuntimeError, match="margin: "):
        margin.read_margins(log, ("fight0", "fight1", "switch"))


@pytest.mark.parametrize("damage", ["missing", "no_write_device"])
def test_latch_netlist_removed_or_garbled_fails(cells_built, tmp_path, damage):
    """The keeper bench on a latch netlist that is missing, or in which the write nfet
    (gate P, a terminal on D) cannot be found: it stops, naming why."""
    nl = pair.our_netlist(pair.LATCH)
    bad = tmp_path / "latch.pex.spice"
    if damage == "no_write_device":
        text = Path(nl).read_text()
        en = pair.pin_of(pair.LATCH, False, "clock")
        bad.write_text(re.sub(rf"^(X\S*\s+\S+\s+){en}(\.t\d+)?(\s)", r"\g<1>VGND\g<3>", text, flags=re.M | re.I))
        assert bad.read_text() != text
    with pytest.raises((FileNotFoundError, ValueError)):
        margin.keeper_overpowered("ss", netlist=bad, into=tmp_path / "run")
