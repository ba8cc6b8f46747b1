"""The model library every deck loads (plankstack.tools.MODEL_LIB, lib_line): the kit's
combined library's sections with their MOSFET models only (models_fet.spice, the
parameter files and the legacy file's special FETs), which loads in a fraction of the
time. Checked here: each corner's section is there and points into the kit; a cell's
deck gives the same figures, to the last printed digit, with it as with the kit's whole
combined library; and a device it leaves out fails loudly, never silently."""
import re

import pytest

from plankstack import extract, kit, signoff, tools
from sidebyside import selected_params, side_by_side

CELL = "pl_inv_4"


def _corners():
    c = signoff.corners()
    return {k: c["corners"][k] for k in c["function_corners"]}


def test_every_corner_has_a_section_of_mosfet_models():
    text = tools.model_lib_text()
    sections = dict(re.findall(r"^\.lib (\S+)\n(.*?)^\.endl \1$", text, re.M | re.S))
    combined = kit.spice_lib().parent.resolve()
    for key, s in signoff.corners()["corners"].items():
        body = sections[s["process"]]
        incs = re.findall(r'^\.include "([^"]+)"', body, re.M)
        assert f"{combined}/continuous/models_fet.spice" in incs, key
        assert f"{combined}/continuous/parameters_fet_{s['process']}.spice" in incs, key
        assert all(i.startswith(str(kit.kit_dir().resolve())) for i in incs), key
        assert not any("/corners/" in i or "models_bjt" in i or "models_diodes" in i for i in incs), key


def _deck(lib, corner, netlist):
    vdd = corner["vdd"]
    return "\n".join([
        f"* {CELL}: the model library against the kit's combined one", lib,
        f'.include "{netlist.resolve()}"', f".temp {corner['temp_c']}",
        f"vdd vpwr 0 {vdd}", f"va a 0 pwl(0 0 0.1n 0 0.2n {vdd} 1n {vdd} 1.1n 0)",
        f"x1 a vgnd vgnd vpwr vpwr y {CELL}", "vg vgnd 0 0", "cl y 0 5f",
        ".control", "set numdgt=12", "op", "print i(vg) v(y)",
        "tran 1p 2n", "meas tran tf trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1",
        "meas tran tr trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1", ".endc", ".end", ""])


def _printed(log):
    return re.findall(r"^(\S+)\s*=\s*(\S+)", log, re.M)


def _left_out_deck(lib):
    return "\n".join(["* a device the model library leaves out", lib, "v1 a 0 1",
                      "x1 a 0 0 sky130_fd_pr__res_high_po w=0.35 l=2", ".control", "op",
                      "print i(v1)", ".endc", ".end", ""])


@pytest.fixture(scope="module")
def logs(request, tmp_path_factory):
    """{(case, library): ngspice's log}, every session the selected tests compare made
    side by side (tests/sidebyside.py; ngspice's slots bound them machine-wide), each
    in a folder of its own: case a corner key (the cell's deck) or 'left_out' (a
    device the model library leaves out); library 'ours' (tools.lib_line) or 'whole'
    (the kit's combined library)."""
    wanted = set()
    for name, params in selected_params(request):
        if name == "test_same_figures_as_the_kits_whole_library":
            wanted.add(params["key"])
    if any(item.module is request.module and item.originalname == "test_a_device_left_out_fails_loudly"
           for item in request.session.items):
        wanted.add("left_out")
    netlist = None
    if wanted - {"left_out"}:
        request.getfixturevalue("cells_built")
        netlist = extract.extract(CELL).pex
    base = tmp_path_factory.mktemp("models")

    def run(case):
        key, which = case
        if key == "left_out":
            lib = tools.lib_line("tt") if which == "ours" else f'.lib "{kit.spice_lib()}" tt'
            deck = _left_out_deck(lib)
        else:
            corner = _corners()[key]
            lib = (tools.lib_line(corner["process"]) if which == "ours"
                   else f'.lib "{kit.spice_lib()}" {corner["process"]}')
            deck = _deck(lib, corner, netlist)
        return tools.ngspice(deck, base / key / which, "deck")

    pool = side_by_side(request, tmp_path_factory, "test_models", run,
                        [(k, w) for k in sorted(wanted) for w in ("ours", "whole")])
    yield pool
    pool.close()


@pytest.mark.parametrize("key", list(_corners()))
def test_same_figures_as_the_kits_whole_library(cells_built, key, logs):
    netlist = extract.extract(CELL).pex
    assert extract.parse_subckt(netlist.read_text(), CELL).pins == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    got = logs.results([(key, "ours"), (key, "whole")])
    ours, whole = got[(key, "ours")], got[(key, "whole")]
    got, ref = _printed(ours), _printed(whole)
    assert len(ref) >= 4 and {k for k, _ in ref} >= {"tf", "tr"}, whole[-1500:]
    assert got == ref


def test_a_device_left_out_fails_loudly(logs):
    """A resistor of the kit's (models_resistors.spice, not in the library): the deck
    fails to load with it, and loads with the kit's whole library."""
    got = logs.results([("left_out", "ours"), ("left_out", "whole")])
    bad, good = got[("left_out", "ours")], got[("left_out", "whole")]
    assert re.search(r"^i\(v1\)\s*=", good, re.M), good[-1500:]
    assert not re.search(r"^i\(v1\)\s*=", bad, re.M) and re.search(r"unknown subckt|error", bad, re.I), bad[-1500:]


def test_leakage_gmin_1e21_is_converged_where_1e18_doubles_a_stack(cells_built, tmp_path):
    """plankstack.tools' and leakbench's reason for gmin 1e-21 S, run here: pl_nand4_4 at
    ff with every input at 0 (its NMOS stack all off, the state that leaks least) leaks
    at least 1.5 times as much at 1e-18 S as at 1e-21 S, and 1e-21 S and 1e-24 S agree
    within 1 %. One leakbench deck per gmin, the project's deck with only gmin changed."""
    from plankstack import leakbench
    cell = leakbench.our_cell("pl_nand4_4")
    text, probes, vdd = leakbench.deck(cell, "ff")
    ours = f"gmin={tools.LEAKAGE_GMIN:g}"
    assert text.count(ours) == 1, "the deck names the project's gmin once"
    zeros = leakbench.state_label(next(st for st in leakbench.states(cell.inputs) if not any(b for _, b in st)))
    got = {}
    for g in ("1e-18", "1e-21", "1e-24"):
        folder = tmp_path / g
        folder.mkdir()
        got[g] = leakbench._simulate(cell, "ff", folder, text.replace(ours, f"gmin={g}"), probes, vdd)[
            (cell.name, zeros)]
    print({g: f"{nw:.4g} nW" for g, nw in got.items()})
    assert got["1e-18"] >= 1.5 * got["1e-21"], got
    assert abs(got["1e-24"] / got["1e-21"] - 1) < 0.01, got
