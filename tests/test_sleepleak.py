"""The sleep-leakage bench (plankstack.sleepleak) on the hd build's routed netlist
(conftest's hd fixture, build/hd/final/pl_bshift8.v): the states CI re-simulates
(hdreport.ci_states: a count drawn with a fixed seed, 0x00, 0xff and the RTL's PARK among
them) at its corner (conftest's hd_leak, shared with tests/test_hd_report.py), the kit
Liberty's reference beside, held to the independent cell sum within CHECK_RELATIVE; gmin 1e-18 S against
the project's 1e-21 S; the switched substitution against a real re-synthesis at PARK 00
and ff; the bad-point detector; and damaged cases that must fail (the bench's
figure doubled, one instance dropped, a Dq flop switched the wrong way, a netlist in the
wrong state). The wrong flop is tests/patches/sleepleak_dq0_flop_switched_wrong.patch,
applied to a scratch copy of the flow's Python and run from there on this tree's build."""
import collections
import json
import os
import re
import subprocess
import sys

import pytest

import planted
from plankstack import bshift_model, hdbuild, hdreport, paths, sleepleak, tools

from conftest import HD_LEAK_OUT

WRONG_FLOP = "sleepleak_dq0_flop_switched_wrong"

DEFAULT_PARK = bshift_model.rtl_park()
GMIN_STATES = (0x00, 0xFF, DEFAULT_PARK)      # of the CI sample: the 1e-21 S figures are hd_leak's
RESYNTH_PARKS = (0x00, 0xFF)                  # the RTL's own PARK is the netlist itself
CORNER = hdreport.CI_CORNERS[0]


@pytest.fixture(scope="module")
def netlist(hd):
    return hdbuild.final_dir() / f"{hdbuild.TOP}.v"


@pytest.fixture(scope="module")
def design(netlist):
    return sleepleak.Design(netlist)


@pytest.fixture(scope="module")
def states():
    return hdreport.ci_states()


@pytest.fixture(scope="module")
def summary(hd_leak):
    return hd_leak


def _wrong_flop(design, v, folder):
    """The bench at v run by a scratch copy of the flow's Python with the patch applied
    (Dq[0]'s flop switched the wrong way), on this tree's build and kit: the process's
    exit code and words."""
    root = planted.patched_copy(WRONG_FLOP, ["flow", "rtl", "rules"], folder / "src")
    env = dict(os.environ, PYTHONPATH=str(root / "flow"), PLANKSTACK_BUILD=str(paths.BUILD),
               PLANKSTACK_SPEC=str(paths.SPEC))
    code = ("import sys; from pathlib import Path; from plankstack import sleepleak; "
            "d = sleepleak.Design(Path(sys.argv[1])); "
            "sleepleak.bench(d, sys.argv[2], [int(sys.argv[3])], out=Path(sys.argv[4]))")
    r = subprocess.run([sys.executable, "-c", code, str(design.path), CORNER, str(v), str(folder / "out")],
                       cwd=root, env=env, capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def _dropped(design, v, folder):
    """The netlist without the instance that leaks most of those whose outputs nothing
    reads (an output port's driver), and the bench on it at v."""
    per_inst = sleepleak.instance_leakage(design, CORNER, design.parked(v))
    read = {n for i in design.net.insts for p, n in i.pins.items() if design.pin_dir(i.cell, p) == "input"}
    leaves = [i for i in design.net.insts if i.name not in design.dq and not any(
        n in read for p, n in i.pins.items() if design.pin_dir(i.cell, p) == "output")
        and any(design.pin_dir(i.cell, p) == "output" for p in i.pins)]
    drop = max(leaves, key=lambda i: per_inst[i.name])
    dd = sleepleak.Design(sleepleak.write_netlist(design.net.copy([i for i in design.net.insts if i is not drop]),
                                                  folder / "dropped.v"))
    return drop, per_inst[drop.name], len(dd.net.insts), sleepleak.bench(dd, CORNER, [v])


def _resynth():
    """Our own netlist (default PARK) switched to each of RESYNTH_PARKS, and Yosys's
    netlist built with that PARK simulated as it is."""
    own = sleepleak.Design(sleepleak.synth())
    sw = sleepleak.bench(own, CORNER, RESYNTH_PARKS)
    out = {}
    for v in RESYNTH_PARKS:
        re_net = sleepleak.Design(sleepleak.synth(park=v))
        got = sleepleak.plain(re_net, {f"{v:02x}": re_net.net}, CORNER, tag=f"resynth{v:02x}")[f"{v:02x}"]
        out[v] = (collections.Counter(i.cell for i in re_net.net.insts),
                  collections.Counter(i.cell for i in own.parked(v).insts), sw[v], got)
    return out


def _with_dlygate(design, folder):
    """The build with one kit dlygate4sd3_1 added (input on SLEEP, output read by
    nothing), at ss, state DEFAULT_PARK."""
    net = design.net.copy()
    pins = {"A": "SLEEP", "X": "dly_x", "VPWR": design.supply, "VPB": design.supply,
            "VGND": design.ground, "VNB": design.ground}
    net.insts.append(sleepleak.Inst("dly_bad", "sky130_fd_sc_hd__dlygate4sd3_1", pins))
    path = sleepleak.write_netlist(net, folder / "with_dlygate.v")
    return sleepleak.sweep(path, ["ss"], [DEFAULT_PARK], out=folder / "out")


@pytest.fixture(scope="module")
def runs(design, states, tmp_path_factory):
    """Every simulation of this module, started side by side (tools' session slots
    keep the ngspice sessions to JOBS at once): {name: future}."""
    import concurrent.futures
    t = {n: tmp_path_factory.mktemp(n) for n in ("dropped", "with", "alone", "wrong_flop")}
    todo = {
        "cellsum": lambda: sleepleak.cell_sum(design, CORNER, states),
        "dropped": lambda: _dropped(design, DEFAULT_PARK, t["dropped"]),
        "wrong_flop": lambda: _wrong_flop(design, DEFAULT_PARK, t["wrong_flop"]),
        "wrong_state": lambda: sleepleak.plain(design, {"00": design.net}, CORNER, tag="damaged")["00"],
        "gmin": lambda: sleepleak.bench(design, CORNER, GMIN_STATES, gmin=1e-18),
        "resynth": _resynth,
        "with_dlygate": lambda: _with_dlygate(design, t["with"]),
        "alone_ss": lambda: sleepleak.sweep(design.path, ["ss"], [DEFAULT_PARK], out=t["alone"] / "out"),
    }
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=len(todo), thread_name_prefix="sleepleak")
    # (the cell sum's and the dropped case's single-cell decks share a run folder; each
    # session holds its lock, sleepleak._single_cells)
    futs = {n: pool.submit(f) for n, f in todo.items()}
    yield futs
    pool.shutdown(wait=True)


@pytest.fixture(scope="module")
def cellsum(runs):
    return runs["cellsum"].result()


def _bench_nw(summary, states=None):
    per = {int(k, 16): s["nw"] for k, s in summary["corners"][CORNER]["states"].items()}
    return per if states is None else {v: per[v] for v in states}


def test_the_sample(states):
    assert len(states) == hdreport.CI_STATES and {0x00, 0xFF, DEFAULT_PARK} <= set(states)
    assert states == hdreport.ci_states()


def test_summary_and_kit_liberty_reference(summary, states):
    c = summary["corners"][CORNER]
    assert sorted(int(k, 16) for k in c["states"]) == states
    per = _bench_nw(summary)
    assert all(v > 0 for v in per.values())
    assert c["min"]["nw"] == min(per.values()) and c["max"]["nw"] == max(per.values())
    assert per[int(c["min"]["park"], 16)] == c["min"]["nw"]
    assert c["min"]["nw"] <= c["mean_nw"] <= c["max"]["nw"]
    assert abs(c["mean_nw"] - sum(per.values()) / len(per)) < 1e-12
    lib = {int(k, 16): s["liberty_nw"] for k, s in c["states"].items()}
    assert all(v > 0 for v in lib.values())
    assert 0 < c["liberty"]["min"]["nw"] <= c["liberty"]["mean_nw"] <= c["liberty"]["max"]["nw"]
    written = json.loads((sleepleak.run_folder(out=HD_LEAK_OUT) / "summary.json").read_text())
    assert written["corners"][CORNER]["states"] == json.loads(json.dumps(c["states"]))
    assert summary["bad_point"]["cells"] == []


def test_bench_against_the_cell_sum(summary, states, cellsum):
    got = sleepleak.check(_bench_nw(summary, states), cellsum)
    print(f"bench against cell sum: worst {got.worst:.3g} (tolerance {sleepleak.CHECK_RELATIVE:g})")
    assert got.ok, "\n".join(got.lines)
    assert got.worst <= sleepleak.CHECK_RELATIVE


def test_damaged_doubled_fails(summary, states, cellsum):
    doubled = {v: 2 * nw for v, nw in _bench_nw(summary, states).items()}
    got = sleepleak.check(doubled, cellsum)
    assert not got.ok and len(got.lines) == len(cellsum)


def test_damaged_instance_dropped_fails(design, cellsum, runs):
    """The netlist without the instance that leaks most of those whose outputs nothing
    reads (an output port's driver): the bench on it against the cell sum of the whole."""
    v = DEFAULT_PARK
    drop, leak, count, got_b = runs["dropped"].result()
    assert leak / cellsum[v] > sleepleak.CHECK_RELATIVE
    assert count == len(design.net.insts) - 1
    got = sleepleak.check({v: got_b[v]["nw"]}, {v: cellsum[v]})
    assert not got.ok, f"dropping {drop.name} ({drop.cell}) went unnoticed"


def test_damaged_dq_flop_switched_wrong_fails(runs):
    """The default PARK with Dq[0]'s flop switched the wrong way (the patch): the circuit
    holds PARK with bit 0 flipped, and the bench refuses the state: a net of the circuit
    away from its logic value in that state, or the Dq it read."""
    assert planted.files_of(WRONG_FLOP) == ["flow/plankstack/sleepleak.py"]
    rc, words = runs["wrong_flop"].result()
    park = sleepleak.hexv(DEFAULT_PARK)
    assert rc != 0, words
    assert re.search(rf"RuntimeError: sleepleak {CORNER} {park}: net \S+ at \S+ V, its logic value is [01]$", words, re.M) \
        or f"state {park} read Dq = {sleepleak.hexv(DEFAULT_PARK ^ 1)} from the circuit" in words, words


def test_damaged_wrong_state_fails(design, cellsum, runs):
    """A netlist left unsubstituted (the build as it is, Dq = its own PARK) given for state
    0x00: the Dq it holds is not the state, and the check says so."""
    if design.dq_value(design.evaluate(design.net)) == 0x00:
        pytest.fail("the build's own PARK is 00: pick another state for this case")
    got_p = runs["wrong_state"].result()
    got = sleepleak.check({0: got_p["nw"]}, {0: cellsum[0]}, {0: got_p["dq_read"]})
    assert not got.ok and any("holds Dq" in line for line in got.lines)


def test_gmin_1e18_against_1e21(summary, runs):
    ours = _bench_nw(summary, GMIN_STATES)
    kits = runs["gmin"].result()
    for v in GMIN_STATES:
        dev = abs(kits[v]["nw"] / ours[v] - 1)
        print(f"gmin 1e-18 against 1e-21, state {v:02x}: {dev:.3g}")
        assert dev <= sleepleak.GMIN_RELATIVE


def test_substitution_against_resynthesis(runs):
    """Our own netlist (default PARK) switched to v against Yosys's netlist built with
    PARK = v, simulated as it is: the same cells and the same figure."""
    res = runs["resynth"].result()
    assert sorted(res) == sorted(RESYNTH_PARKS)
    for v, (re_cells, own_cells, sw, got) in res.items():
        assert re_cells == own_cells
        assert got["dq_read"] == v
        dev = abs(sw["nw"] / got["nw"] - 1)
        print(f"switched against re-synthesis, PARK {v:02x}: {dev:.3g}")
        assert dev <= sleepleak.RESYNTH_RELATIVE


def test_bad_point_detector(design, tmp_path):
    spice = sleepleak.default_spice()
    kit_cells = sleepleak.read_spice(spice, {"sky130_fd_sc_hd__dlygate4sd3_1", "sky130_fd_sc_hd__inv_1"})
    found = sleepleak.bad_point_devices({"sky130_fd_sc_hd__dlygate4sd3_1": kit_cells["sky130_fd_sc_hd__dlygate4sd3_1"]})
    assert found and all("pfet_01v8_hvt" in d for _, d in found)
    # a copy of inv_1 with its PMOS made 0.42 / 0.45 um
    inv = kit_cells["sky130_fd_sc_hd__inv_1"]
    assert sleepleak.bad_point_devices({"inv": inv}) == []
    text = "\n".join(inv.lines).replace("sky130_fd_sc_hd__inv_1", "inv_bad")
    text = re.sub(r"(pfet_01v8_hvt w=)\S+ l=\S+", r"\g<1>420000u l=450000u", text)
    (tmp_path / "bad.spice").write_text(text + "\n")
    found = sleepleak.bad_point_devices(sleepleak.read_spice(tmp_path / "bad.spice"))
    assert [c for c, _ in found] == ["inv_bad"]
    assert design.bad == []


def test_bad_point_figure_with_and_without(runs):
    """The build with one kit dlygate4sd3_1 added (input on SLEEP, output read by nothing):
    at ss its bad-point PMOS leaks; the summary gives the figure with and without it."""
    s = runs["with_dlygate"].result()
    assert s["bad_point"]["cells"] == ["sky130_fd_sc_hd__dlygate4sd3_1"]
    assert s["bad_point"]["instances"] == ["dly_bad"]
    c = s["corners"]["ss"]
    w = c["without_bad_point"]
    plain = runs["alone_ss"].result()["corners"]["ss"]
    k = f"{DEFAULT_PARK:02x}"
    print(f"ss {k}: with {c['states'][k]['nw']:.4g} nW, without {w['states'][k]:.4g} nW, "
          f"build alone {plain['states'][k]['nw']:.4g} nW")
    assert c["states"][k]["nw"] > 10 * w["states"][k]
    assert abs(w["states"][k] / plain["states"][k]["nw"] - 1) <= sleepleak.CHECK_RELATIVE


def test_kit_reference_without_a_figure_stops():
    """The kit Liberty's reference of a state: the leakage group whose `when` holds, else
    the cell's cell_leakage_power; a cell with neither stops it (no silent zero)."""
    from types import SimpleNamespace

    class Stub:
        def __init__(self, default):
            self.cells = {"c1": {"leakage": [("A", 5.0), (None, 9.0)], "cell_leakage": default}}

        def liberty(self, corner):
            return SimpleNamespace(cells=self.cells)

        def pin_values(self, inst, val):
            return {"A": val["n1"]}

    net = SimpleNamespace(insts=[sleepleak.Inst("u1", "c1", {"A": "n1"})])
    assert sleepleak.Design.liberty_leakage(Stub(3.0), net, {"n1": 1}, "tt") == (5.0, [])
    assert sleepleak.Design.liberty_leakage(Stub(3.0), net, {"n1": 0}, "tt") == (3.0, [])
    with pytest.raises(ValueError, match=r"u1 \(c1\): no leakage `when`"):
        sleepleak.Design.liberty_leakage(Stub(None), net, {"n1": 0}, "tt")


@pytest.mark.parametrize("damage", ["missing", "empty", "truncated", "garbled_instance", "liberty_lacks_a_cell"])
def test_netlist_or_liberty_removed_or_garbled_fails(netlist, tmp_path, monkeypatch, damage):
    """The bench's inputs removed or garbled: the routed netlist missing, empty, cut off
    before its endmodule, with an instance line it cannot read; the kit's Liberty
    without one of the logic cells the netlist uses. Each stops the bench's design."""
    text = netlist.read_text()
    bad = tmp_path / "bad.v"
    if damage == "empty":
        bad.write_text("")
    elif damage == "truncated":
        bad.write_text(text[:text.rindex("endmodule")])
    elif damage == "garbled_instance":
        m = re.search(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(", text, re.M)
        bad.write_text(text[:m.start()] + f" {m.group(1)} {m.group(2)} (.A(, ;\n" + text[m.end():])
    elif damage == "liberty_lacks_a_cell":
        bad = netlist
        design = sleepleak.Design(netlist)
        logic = sorted({i.cell for i in design.net.insts} & set(design.lib.cells))[0]
        lib_text = sleepleak.liberty_path("tt").read_text()
        planted = tmp_path / "lib_without.lib"
        planted.write_text(lib_text.replace(f'cell ("{logic}")', 'cell ("not_this_cell")')
                           .replace(f"cell({logic})", "cell(not_this_cell)"))
        assert planted.read_text() != lib_text
        real = sleepleak.liberty_path
        monkeypatch.setattr(sleepleak, "liberty_path", lambda c: planted if c == "tt" else real(c))
    with pytest.raises((ValueError, FileNotFoundError)):
        sleepleak.Design(bad)
