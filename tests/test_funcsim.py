"""Sign-off 2d: ngspice on the Magic R+C netlist (.pex.spice, coupling corrected)
follows the cell's Verilog model run in Icarus on the same vectors
(tests/cases/funcsim/<cell>.vec), at the spec's function corners tt and ss
(model corner, supply and temperature from flow/signoff/corners.yaml), at two
output loads (2 fF and 32 fF), for both edges. Outputs are sampled at the end of
each vector period: '1' within [0.9, 1.1] x VDD, '0' within [-0.1, 0.1] x VDD,
anything else is 'X' and fails.

Every core cell of the library (found in cells/*/) gets the check; its vectors are
tests/cases/funcsim/<cell>.vec. Cells without logic get stated DC tests
(plankstack.funcsim), each welltap and spacer cell of the library:
  welltap: every device body of the first core cell on either side of the tap reaches
            its rail (pfet -> VPWR, nfet -> VGND) through less than 10 kohm of the row's
            extracted R network; VPWR-VGND above 1 Gohm; no device. With a filler in
            place of the tap the same row fails.
  spacer:  every pair of its pins above 1 Gohm; no device.
The damaged copies are of pl_inv_4 and pl_fill_1.

Every threshold has just-past cases on each side that fail and just-inside cases
that pass (comparator units on synthetic numbers, and end-to-end through ngspice
for the isolation limit).
"""
import os
import re
from pathlib import Path

import pytest

from concurrent.futures import ThreadPoolExecutor

from plankstack import extract, funcsim, paths, tools

LOGIC = "pl_inv_4"          # the damaged copies' cell
FILL = "pl_fill_1"
CORE = tools.core_cells()
TAPS = tools.cells("welltap")
SPACERS = tools.cells("spacer")
WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")


def work(name):
    return paths.run_dir("func_test", f"{WORKER}/{name}")


@pytest.fixture(scope="module")
def results(cells_built):
    """check_logic of every core cell, the cells' corners spread over tools.jobs()."""
    with ThreadPoolExecutor(max_workers=max(1, len(CORE))) as pool:
        return dict(zip(CORE, pool.map(lambda c: funcsim.check_logic(c, folder=work(c)), CORE)))


@pytest.fixture(scope="module")
def inv_result(results):
    return results[LOGIC]


# ------------------------------------------------------------------ logic cells
@pytest.mark.parametrize("cell", CORE)
def test_vectors_cover_both_edges_and_holds(cell, cells_built):
    """Each input of the cell rises and falls at least three times and is held."""
    inputs, vectors = funcsim.read_vectors(funcsim.VECTORS / f"{cell}.vec")
    assert sorted(inputs) == sorted(p["name"] for p in tools.cell_summary(cell)["pins"]
                                    if p["direction"] == "input")
    for k, pin in enumerate(inputs):
        seq = "".join(v[k] for v in vectors)
        rises, falls = seq.count("01"), seq.count("10")
        assert rises >= 3 and falls >= 3, (pin, seq)
        assert "00" in seq and "11" in seq, f"{pin}: no held vector"


@pytest.mark.parametrize("cell", CORE)
def test_follows_verilog(results, cell, cells_built):
    res = results[cell]
    assert res.ok, res.summary()
    _, vectors = funcsim.read_vectors(funcsim.VECTORS / f"{cell}.vec")
    outputs = [p["name"] for p in tools.cell_summary(cell)["pins"] if p["direction"] == "output"]
    spice = res.details["spice"]
    assert sorted(spice) == sorted(f"{c}/{load * 1e15:g}fF/{o}" for c in funcsim.corners()
                                   for load in funcsim.LOADS_F for o in outputs)
    assert all(len(v) == len(vectors) for v in spice.values())


def test_corners_are_the_spec_function_corners():
    c = funcsim.corners()
    assert list(c) == ["tt", "ss"]
    assert (c["tt"]["process"], c["tt"]["vdd"], c["tt"]["temp_c"]) == ("tt", 1.80, 25)
    assert (c["ss"]["process"], c["ss"]["vdd"], c["ss"]["temp_c"]) == ("ss", 1.60, 100)
    assert funcsim.LOADS_F == (2e-15, 32e-15)


def test_pl_inv_4_verilog_is_an_inverter(inv_result):
    _, vectors = funcsim.read_vectors(funcsim.VECTORS / f"{LOGIC}.vec")
    assert inv_result.details["verilog"]["Y"] == "".join("1" if v[0] == "0" else "0"
                                                        for v in vectors)


@pytest.mark.parametrize("cell", CORE)
def test_decks_use_pex_netlist_and_corner(results, cell):
    """Each corner's deck includes the .pex netlist, the corner's model section,
    temperature and supply, and ngspice ran single-threaded."""
    for cname, corner in funcsim.corners().items():
        folder = work(cell) / cname
        deck = (folder / f"{cell}_{cname}.spice").read_text()
        assert re.search(rf'\.include ".*/{cell}\.pex\.spice"', deck)
        assert f'sky130.lib.spice" {corner["process"]}' in deck
        assert f".temp {corner['temp_c']}" in deck and f"Vsupply vdd 0 {corner['vdd']}" in deck
        assert "set num_threads=1" in (folder / ".spiceinit").read_text()


def test_wrong_model_is_caught(inv_result, tmp_path):
    """A buffer model against the inverter's simulated samples: every vector differs."""
    buf = tmp_path / "pl_inv_4.v"
    buf.write_text("module pl_inv_4 (input A, output Y);\n  buf (Y, A);\nendmodule\n")
    inputs, vectors = funcsim.read_vectors(funcsim.VECTORS / f"{LOGIC}.vec")
    wrong = funcsim.run_icarus(LOGIC, buf, inputs, ["Y"], vectors, {}, tmp_path)
    for key, samples in inv_result.details["spice"].items():
        vdd = funcsim.corners()[key.split("/")[0]]["vdd"]
        assert len(funcsim.compare_samples(wrong["Y"], samples, vdd, vectors, inputs, key)) \
            == len(vectors)


def test_damaged_netlist_is_caught(cells_built):
    """pl_inv_4 without its only poly contact: A drives no gate, Y does not follow."""
    text = (cells_built / LOGIC / f"{LOGIC}.mag").read_text()
    damaged, removed = extract.remove_rects(text, "polycont", lambda r: True)
    assert len(removed) == 1
    folder = work("no_polycont")
    mag = folder / f"{LOGIC}.mag"
    mag.write_text(damaged)
    ext = extract.extract(LOGIC, mag=mag, folder=folder / "ext", force=True)
    res = funcsim.check_logic(LOGIC, netlist=ext.pex, folder=folder / "sim")
    assert not res.ok and res.failures


@pytest.mark.parametrize("vdd", [1.8, 1.6])
@pytest.mark.parametrize("volts,level", [
    (0.9, "1"), (1.1, "1"), (0.1, "0"), (-0.1, "0"),            # fractions of VDD
])
def test_classify_edges(vdd, volts, level):
    """Each window edge: just inside gives the level, just outside gives 'X'."""
    eps = 1e-6
    inward = -1 if volts in (1.1, 0.1) else 1
    assert funcsim.classify(volts * vdd + inward * eps, vdd) == level
    assert funcsim.classify(volts * vdd - inward * eps, vdd) == "X"


def test_compare_samples_flags_a_weak_level():
    vdd = 1.8
    vectors, inputs = [("0",), ("1",)], ["A"]
    assert funcsim.compare_samples("10", [0.9 * vdd + 1e-6, 0.1 * vdd - 1e-6], vdd, vectors,
                                   inputs, "t") == []
    assert len(funcsim.compare_samples("10", [0.9 * vdd - 1e-6, 0.1 * vdd + 1e-6], vdd, vectors,
                                       inputs, "t")) == 2
    assert len(funcsim.compare_samples("10", [1.1 * vdd + 1e-6, -0.1 * vdd - 1e-6], vdd, vectors,
                                       inputs, "t")) == 2


def test_vector_file_errors(tmp_path):
    bad = tmp_path / "x.vec"
    bad.write_text("inputs A B\n01\n1\n")
    with pytest.raises(ValueError):
        funcsim.read_vectors(bad)
    bad.write_text("0\n")
    with pytest.raises(ValueError):
        funcsim.read_vectors(bad)


# ------------------------------------------------------------------ tap and fill
def _devices(cell):
    """(pfet, nfet) fingers of a cell's hand-written CDL (m=N counts N)."""
    net = extract.parse_subckt((paths.CELLS / cell / f"{cell}.cdl").read_text(), cell)
    m = [int(float(d[3].get("m", "1"))) for d in net.devices]
    p = sum(k for d, k in zip(net.devices, m) if "pfet" in d[2])
    return p, sum(k for d, k in zip(net.devices, m) if "nfet" in d[2])


@pytest.mark.parametrize("cell", TAPS)
def test_tap_ties_neighbour_wells(cells_built, cell):
    res = funcsim.check_dc(cell, folder=work(cell))
    assert res.ok, res.summary()
    bodies = {k: v for k, v in res.details.items() if "body" in k}
    pfets, nfets = _devices(funcsim.probe_neighbour())
    # every body of both neighbours measured (a finger each: m counts its fingers)
    assert sum("(pfet)" in k for k in bodies) == 2 * pfets and sum("(nfet)" in k for k in bodies) == 2 * nfets
    assert all(0 <= r < funcsim.TAP_MAX_OHMS for r in bodies.values())
    assert res.details["VPWR -> VGND"] > funcsim.ISOLATION_MIN_OHMS
    assert res.details["VGND -> VPWR"] > funcsim.ISOLATION_MIN_OHMS


def test_row_without_tap_fails(cells_built):
    """Negative control: pl_inv_4 | pl_fill_1 | pl_inv_4 has no tap, so no body
    reaches a rail and every body measurement fails."""
    mags = [cells_built / c / f"{c}.mag" for c in (LOGIC, FILL, LOGIC)]
    ties, log = funcsim.well_ties(mags, "row_no_tap", work("row_no_tap"))
    bad = funcsim.tie_failures(ties, log)
    pfets, nfets = _devices(LOGIC)
    assert len([b for b in bad if "body" in b]) == 2 * (pfets + nfets), bad


@pytest.mark.parametrize("cell", SPACERS)
def test_fill_isolated(cells_built, cell):
    res = funcsim.check_dc(cell, folder=work(cell))
    assert res.ok, res.summary()
    n = len(tools.cell_summary(cell)["pins"])
    assert len(res.details) == n * (n - 1) // 2      # every pair of its pins
    assert all(r > funcsim.ISOLATION_MIN_OHMS for r in res.details.values())


@pytest.mark.parametrize("ohms,ok", [
    (funcsim.ISOLATION_MIN_OHMS * 0.99, False),   # just below the isolation limit
    (funcsim.ISOLATION_MIN_OHMS * 1.01, True),    # just above
])
def test_fill_isolation_end_to_end(cells_built, ohms, ok):
    """A resistor put between VPWR and VGND of the fill's .pex copy is measured
    through ngspice and judged against ISOLATION_MIN_OHMS."""
    ext = extract.extract(FILL)
    folder = work(f"fill_leak_{ohms:.3g}")
    text = ext.pex.read_text().replace(".ends", f"Rleak VPWR VGND {ohms:.6g}\n.ends")
    pex = folder / f"{FILL}.pex.spice"
    pex.write_text(text)
    res = funcsim.check_dc(FILL, netlist=pex, lvs_netlist=ext.lvs, folder=folder)
    assert res.ok is ok, res.summary()
    measured = res.details["VGND -> VPWR"]
    assert measured == pytest.approx(ohms, rel=1e-3)


def test_fill_with_a_device_fails(cells_built):
    ext = extract.extract(FILL)
    folder = work("fill_device")
    pex = folder / f"{FILL}.pex.spice"
    pex.write_text(ext.pex.read_text().replace(
        ".ends", "X9 VPWR VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"))
    res = funcsim.check_dc(FILL, netlist=pex, lvs_netlist=ext.lvs, folder=folder)
    assert not res.ok and any("device" in f for f in res.failures), res.summary()


@pytest.mark.parametrize("ohms,ok", [
    (funcsim.TAP_MAX_OHMS * (1 + 1e-6), False),   # just past the tap limit
    (funcsim.TAP_MAX_OHMS * (1 - 1e-6), True),
    (-1.0, False),                                # a negative resistance is nonsense
    (0.0, True),
])
def test_tap_limit_edges(ohms, ok):
    assert funcsim.tap_resistance_ok(ohms) is ok
    bad = funcsim.tie_failures({"X0 body (pfet) -> VPWR": ohms}, Path("log"))
    assert (bad == []) is ok


@pytest.mark.parametrize("ohms,ok", [
    (funcsim.ISOLATION_MIN_OHMS * (1 - 1e-6), False),
    (funcsim.ISOLATION_MIN_OHMS * (1 + 1e-6), True),
])
def test_isolation_limit_edges(ohms, ok):
    assert funcsim.isolation_ok(ohms) is ok
    assert (funcsim.tie_failures({"VPWR -> VGND": ohms}, Path("log")) == []) is ok


def test_missing_measurement_fails():
    assert funcsim.tie_failures({"X0 body (nfet) -> VGND": None}, Path("log"))


@pytest.mark.parametrize("expr,values,out", [
    ("!A", {"A": "0"}, "1"), ("!A", {"A": "1"}, "0"),
    ("!(A&B)", {"A": "1", "B": "1"}, "0"), ("!(A&B)", {"A": "0", "B": "1"}, "1"),
    ("A^B", {"A": "1", "B": "0"}, "1"), ("A|B", {"A": "0", "B": "0"}, "0"),
    ("!A&B", {"A": "1", "B": "1"}, "0"), ("!A&B", {"A": "0", "B": "1"}, "1"),   # ! binds first
    ("!A|B&C", {"A": "1", "B": "1", "C": "0"}, "0"),
])
def test_eval_function(expr, values, out):
    assert funcsim.eval_function(expr, values) == out


def test_eval_function_refuses_other_syntax():
    with pytest.raises(ValueError):
        funcsim.eval_function("A+B;import os", {"A": "0", "B": "1"})


def test_cell_yaml_function_disagreeing_with_verilog_fails(cells_built, tmp_path):
    """The Verilog model must also be the function the cell summary states."""
    (tmp_path / LOGIC).mkdir()
    text = (cells_built / LOGIC / f"{LOGIC}.cell.yaml").read_text()
    assert 'function: "!A"' in text
    (tmp_path / LOGIC / f"{LOGIC}.cell.yaml").write_text(text.replace('function: "!A"', 'function: "A"'))
    res = funcsim.check_logic(LOGIC, netlist=extract.extract(LOGIC).pex, folder=work("yaml_fn"),
                              build_cells=tmp_path)
    assert not res.ok and any("cell.yaml function A" in f for f in res.failures), res.summary()
