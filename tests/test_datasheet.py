"""reports/<cell>.md: the datasheet of each core cell beside its nearest kit cell (the
cells whose stick source names one, found in cells/*/; pl_inv_4 beside
sky130_fd_sc_hd__inv_4 today). Each test below runs for every such cell.

1. The committed report equals the one regenerated now (plankstack.datasheet: the
   committed Liberty, the leakbench run now) within the spec's committed-vs-
   regenerated Liberty tolerance, figure by figure; a missing report fails.
2. Every figure of OUR column agrees with an independent simulation, one that
   shares no bench with the figure it checks:
     delay, transition, energy, input capacitance  <- the transient bench of this file
        on the R+C extraction (.pex); the Liberty comes from the characteriser's;
     leakage min / max (and their states)          <- the characteriser's per-state
        leakage_power in our Liberty; the report's come from plankstack.leakbench;
     Liberty cell_leakage_power                    <- the mean over states of leakbench;
     area                                          <- SIZE of the committed LEF and the
        Liberty's area.
   The transient bench runs, in one ngspice session per corner, one instance at the
   report's point (the SDC's input transition and load) and one at each of the four
   index points of corners.yaml around it:
     "point": the report's figure against the simulation AT the point. The Liberty
        figure is a bilinear interpolation on the 5 x 5 index, which itself is off the
        true value by up to 8.6 % there (measured: ff cell_fall 2.8 ps), so POINT
        tolerances allow 15 % for times and capacitance.
     "grid": the report's figure against this bench's own four index-point results
        interpolated by this file's own bilinear code: same interpolation, different
        benches; the spec's arc re-simulation tolerance (5 % or 2 ps) for times.
   Damaged copies of the report's figures (x2, /2, rise/fall swapped, leakage min and
   max swapped) must fail; the undamaged must pass.
3. The kit column equals the numbers of the kit's own files: the committed fixtures
   tests/fixtures/<kit cell>/ (copies of just those numbers) equal the kit's files, and
   the report's kit figures are the fixtures interpolated at the stated point.
4. Each tolerance has cases just past its limit on each side and per kind of
   quantity (must fail) and just inside (must pass).
"""
import concurrent.futures
import copy
import json
import math
import re
from pathlib import Path

import pytest

from plankstack import characterise, datasheet, kit, leakbench, paths, signoff, tools

FIXTURES = Path(__file__).resolve().parent / "fixtures"
# Every core cell whose stick source names its nearest kit cell (read from the source,
# so the list is known before anything is built).
CELLS = [c for c in tools.core_cells() if tools.stick_line(c, "nearest")]
KIT_CELLS = sorted({tools.stick_line(c, "nearest") for c in CELLS})


def _arc_tolerance():
    arc = signoff.corners()["tolerances"]["arc_resimulation"]
    return {"relative": arc["relative"], "absolute": arc["absolute_ps"] * 1e-3}  # ns


# Tolerances of the independent comparisons, by check and kind of figure: the
# report's figure must lie within max(relative x |independent|, absolute) of the
# independent one. What each must still catch, with the margins measured on pl_inv_4
# at tt, ss and ff (0.10 ns, 0.010 pF):
# - a factor of 2 is +100 % or -50 % of a figure;
# - rise and fall swapped: delays and transitions differ by 43 % or more of the larger
#   (ss transitions 0.063 / 0.036 ns), energies have opposite signs;
# - leakage min and max swapped: the two states differ by 3.5x or more.
# point: bench at the report's point; the Liberty's interpolation error there is up
#   to 8.6 % (time) and the scalar pin capacitance is a ramp-window charge taken at one
#   index point, 7.6-9.5 % under the one at the report's point.
# grid: bench at the four index points, same interpolation: agreed within 0.1 %.
# energy: supply charge integrated by two benches: within 1.1 % at the point.
# leakage: two DC benches on the same models and gmin: within 0.1 %.
# area: the LEF SIZE and the cell summary are both exact on the 0.005 um grid.
INDEPENDENT_TOLERANCE = {
    "point": {
        "time": {"relative": 0.15, "absolute": 0.002},           # ns
        "energy": {"relative": 0.05, "absolute": 0.5},           # fJ
        "capacitance": {"relative": 0.15, "absolute": 0.0},      # pF
        "leakage": {"relative": 0.05, "absolute": 0.0},          # nW
        "area": {"relative": 0.001, "absolute": 0.0},            # um2
    },
    "grid": {
        "time": _arc_tolerance(),
        "energy": {"relative": 0.05, "absolute": 0.5},
    },
}


def independent_within(check, kind, value, reference, tol=None):
    t = (tol or INDEPENDENT_TOLERANCE)[check][kind]
    return abs(value - reference) <= max(t["relative"] * abs(reference), t["absolute"])


# ------------------------------------------------------------------ transient bench
TRANSIENT_HALF_PERIOD_NS = 3.0      # each edge settles well within this at every corner
TRANSIENT_START_NS = 0.2
TRANSIENT_STEP_PS = 0.5             # max time step
TRANSIENT_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                  "rise_energy", "fall_energy")


def bracket(index, v):
    """The two index values around v (the end pair beyond the ends)."""
    k = max(0, min(len(index) - 2, sum(1 for p in index[1:-1] if v > p)))
    return index[k], index[k + 1]


def bench_points(slew, load):
    """The report's point and the four index points around it: {tag: (slew, load)}."""
    lib = signoff.corners()["liberty"]
    s0, s1 = bracket(lib["index_input_transition_ns"], slew)
    l0, l1 = bracket(lib["index_output_load_pf"], load)
    return {"p": (slew, load), "g00": (s0, l0), "g01": (s0, l1), "g10": (s1, l0), "g11": (s1, l1)}


def stimulus(sh):
    """(side input levels, negative_unate?) of the sheet's arc, from the cell's function:
    the side inputs at the first state (binary order) in which the arc's input changes
    the output, and whether the output then falls when that input rises."""
    others = [p for p in sh.inputs if p != sh.related]
    for bits in characterise.input_states(others):
        lo = characterise.evaluate(sh.function, {**bits, sh.related: 0})
        hi = characterise.evaluate(sh.function, {**bits, sh.related: 1})
        if lo != hi:
            return bits, hi < lo
    raise AssertionError(f"{sh.cell}: {sh.related} never changes {sh.output}")


def transient_deck(netlist, sh, corner, points):
    """One instance of the sheet's cell per point (slew ns, load pF), each with its own
    supply, input and load: an input rise, then an input fall, each a linear ramp whose
    Liberty-threshold (20-80 %) time is the point's slew; side inputs held."""
    cell = sh.cell
    side, negative = stimulus(sh)
    first, second = ("fall", "rise") if negative else ("rise", "fall")
    c = signoff.corners()
    s = c["corners"][corner]
    lib = c["liberty"]
    vdd = float(s["vdd"])
    frac = (lib["slew_upper_pct"] - lib["slew_lower_pct"]) / 100.0
    t0 = TRANSIENT_START_NS
    t1 = t0 + TRANSIENT_HALF_PERIOD_NS
    tend = t1 + TRANSIENT_HALF_PERIOD_NS
    mid = vdd * lib["delay_threshold_pct"] / 100.0
    lo, hi = vdd * lib["slew_lower_pct"] / 100.0, vdd * lib["slew_upper_pct"] / 100.0
    pins = leakbench.subckt_pins(netlist, cell)
    lines = [f"* test_datasheet transient bench: {cell} {sh.related} -> {sh.output} at {corner}",
             f'.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {s["process"]}',
             f'.include "{Path(netlist).resolve()}"',
             f".temp {s['temp_c']}"]
    meas = []
    for tag, (slew, load) in points.items():
        ramp = slew * lib["slew_derate_from_library"] / frac          # 0-100 % time, ns
        node = {"VPWR": f"s_{tag}", "VPB": f"s_{tag}", "VGND": "0", "VNB": "0"}
        node.update({p: f"{p.lower()}_{tag}" for p in sh.inputs})
        node[sh.output] = f"y_{tag}"
        a, y = node[sh.related], node[sh.output]
        lines += [f"vsup_{tag} s_{tag} 0 {vdd:g}",
                  f"vin_{tag} {a} 0 pwl(0 0 {t0:g}n 0 {t0 + ramp:.6g}n {vdd:g} {t1:g}n {vdd:g} "
                  f"{t1 + ramp:.6g}n 0)",
                  f"x_{tag} {' '.join(node.get(p, f'open_{p.lower()}_{tag}') for p in pins)} {cell}",
                  f"c_{tag} {y} 0 {load:g}p"]
        lines += [f"vside_{p.lower()}_{tag} {node[p]} 0 {vdd * b:g}" for p, b in side.items()]
        meas += [
            f".meas tran cell_{first}_{tag} trig v({a}) val={mid:g} rise=1 targ v({y}) val={mid:g} {first}=1",
            f".meas tran cell_{second}_{tag} trig v({a}) val={mid:g} fall=1 targ v({y}) val={mid:g} {second}=1",
            f".meas tran fall_slew_{tag} trig v({y}) val={hi:g} fall=1 targ v({y}) val={lo:g} fall=1",
            f".meas tran rise_slew_{tag} trig v({y}) val={lo:g} rise=1 targ v({y}) val={hi:g} rise=1",
            # supply charge from one input edge until the next (the output settled)
            f".meas tran q_sup_{first}_{tag} integ i(vsup_{tag}) from={t0:g}n to={t1:g}n",
            f".meas tran q_sup_{second}_{tag} integ i(vsup_{tag}) from={t1:g}n to={tend:g}n",
            # input charge during each input ramp
            f".meas tran q_in_rise_{tag} integ i(vin_{tag}) from={t0:g}n to={t0 + ramp:.6g}n",
            f".meas tran q_in_fall_{tag} integ i(vin_{tag}) from={t1:g}n to={t1 + ramp:.6g}n"]
    lines += [f".tran {TRANSIENT_STEP_PS:g}p {tend:g}n 0 {TRANSIENT_STEP_PS:g}p"] + meas + [".end", ""]
    return "\n".join(lines), vdd


_MEAS = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def run_transient(netlist, sh, corner, points, folder):
    """{tag: figures in the report's units (ns, fJ, pF)}, one ngspice session."""
    text, vdd = transient_deck(netlist, sh, corner, points)
    log = tools.ngspice(text, folder, "tran")
    m = {k.lower(): float(v) for k, v in _MEAS.findall(log)}
    derate = signoff.corners()["liberty"]["slew_derate_from_library"]
    out = {}
    for tag, (slew, load) in points.items():
        need = [f"{k}_{tag}" for k in ("cell_fall", "cell_rise", "fall_slew", "rise_slew", "q_sup_fall",
                                       "q_sup_rise", "q_in_rise", "q_in_fall")]
        missing = [k for k in need if k not in m]
        assert not missing, f"{corner}: transient bench measured no {missing}; see {folder / 'tran.log'}"
        half_cv2 = 0.5 * load * 1e-12 * vdd * vdd
        # A delivering source shows a negative current (it flows from + through the source).
        out[tag] = {
            "cell_rise": m[f"cell_rise_{tag}"] * 1e9,
            "cell_fall": m[f"cell_fall_{tag}"] * 1e9,
            "rise_transition": m[f"rise_slew_{tag}"] * 1e9 / derate,
            "fall_transition": m[f"fall_slew_{tag}"] * 1e9 / derate,
            "rise_energy": (-m[f"q_sup_rise_{tag}"] * vdd - half_cv2) * 1e15,
            "fall_energy": (-m[f"q_sup_fall_{tag}"] * vdd - half_cv2) * 1e15,
            "input_capacitance_rise": -m[f"q_in_rise_{tag}"] / vdd * 1e12,
            "input_capacitance_fall": m[f"q_in_fall_{tag}"] / vdd * 1e12,
        }
    return out


def grid_interpolated(results, points, key):
    """This file's own bilinear interpolation of the four index-point results at the
    report's point."""
    slew, load = points["p"]
    s0, l0 = points["g00"]
    s1, l1 = points["g11"]
    u = (slew - s0) / (s1 - s0)
    w = (load - l0) / (l1 - l0)
    r = {tag: results[tag][key] for tag in ("g00", "g01", "g10", "g11")}
    return ((1 - u) * (1 - w) * r["g00"] + u * (1 - w) * r["g10"]
            + (1 - u) * w * r["g01"] + u * w * r["g11"])


# ------------------------------------------------------------------ fixtures
@pytest.fixture(scope="module")
def sheets(cells_built):
    return {c: datasheet.sheet(c) for c in CELLS}


@pytest.fixture(scope="module")
def leakage(sheets):
    """One leakbench run for every sheet's cells."""
    kit.check()
    return leakbench.run(datasheet.bench_cells(list(sheets.values())), datasheet.leakage_corners())


@pytest.fixture(scope="module", params=CELLS)
def cell(request):
    return request.param


@pytest.fixture(scope="module")
def sh(sheets, cell):
    return sheets[cell]


@pytest.fixture(scope="module")
def built(sh, leakage):
    """Regenerated report (text) of the cell and the leakbench result it used."""
    data = datasheet.build(sh, leakage=leakage)
    text = datasheet.render(data)
    path, _ = datasheet.report_paths(sh.cell)
    path.write_text(text)
    return {"text": text, "data": data, "leakage": leakage, "sheet": sh}


@pytest.fixture(scope="module")
def committed(cell):
    _, path = datasheet.report_paths(cell)
    return datasheet.load_report(path)      # a missing report fails here


@pytest.fixture(scope="module")
def transient(sh):
    """{corner: (points, {tag: figures})} of the transient bench on our .pex netlist."""
    ext = leakbench.extraction(sh.cell, leakbench.our_mag(sh.cell))
    points = bench_points(*datasheet.operating_point())
    corners = signoff.corners()["liberty_corners"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
        futures = {c: pool.submit(run_transient, ext.pex, sh, c, points,
                                  leakbench.run_folder("tran", sh.cell, c)) for c in corners}
        return {c: (points, f.result()) for c, f in futures.items()}


def test_every_datasheet_cell_is_tested():
    """The sheets this file tests are the ones plankstack.datasheet writes."""
    assert CELLS and [s.cell for s in datasheet.sheets()] == CELLS


def independent_figures(transient, leakage, sh):
    """{corner: {report key: [(value, state or None, check)]}} from benches that did
    not make the report's figure."""
    out = {}
    c = signoff.corners()
    cell = sh.cell
    lef_w, lef_h = datasheet.lef_size((paths.CELLS / cell / f"{cell}.lef").read_text(), cell)
    slew, load = datasheet.operating_point()
    for corner in c["liberty_corners"]:
        lib = datasheet.read_liberty(datasheet.our_liberty_path(cell, c["corners"][corner]["liberty"]), cell)
        lf = datasheet.liberty_figures(lib, slew, load, sh.inputs, sh.output, sh.related)
        points, res = transient[corner]
        (lo_state, lo), (hi_state, hi) = leakbench.extremes(lf["liberty_states"])
        bench_states = leakage[corner][cell]
        fig = {key: [(res["p"][key], None, "point"), (grid_interpolated(res, points, key), None, "grid")]
               for key in TRANSIENT_KEYS}
        fig["area"] = [(lef_w * lef_h, None, "point")]
        if not math.isnan(lf["liberty_area"]):
            fig["area"].append((lf["liberty_area"], None, "point"))
        fig["leakage_min"] = [(lo, lo_state, "point")]
        fig["leakage_max"] = [(hi, hi_state, "point")]
        fig["liberty_leakage"] = [(sum(bench_states.values()) / len(bench_states), None, "point")]
        fig["input_capacitance"] = [(0.5 * (res["p"]["input_capacitance_rise"]
                                            + res["p"]["input_capacitance_fall"]), None, "point")]
        out[corner] = fig
    return out


def independent_problems(report, independent, tol=None):
    """Messages for each figure of our column (parsed report) that is not its
    independent value within INDEPENDENT_TOLERANCE (or whose state differs)."""
    bad = []
    for corner, refs in independent.items():
        if corner not in report:
            bad.append(f"{corner}: not in the report")
            continue
        for key, triples in refs.items():
            if key not in report[corner]:
                bad.append(f"{corner} {key}: not in the report")
                continue
            value, state = report[corner][key]["ours"]
            if value is None:
                bad.append(f"{corner} {key}: n/a in our column")
                continue
            for ref, ref_state, check in triples:
                if not independent_within(check, datasheet.ROW_KIND[key], value, ref, tol):
                    bad.append(f"{corner} {key}: report {value:g}, independent ({check}) {ref:g}")
                if ref_state is not None and state != ref_state:
                    bad.append(f"{corner} {key}: report state {state}, independent {ref_state}")
    return bad


# ------------------------------------------------------------------ the kit's numbers
KIT_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def _floats(text):
    return [float(x) for x in re.findall(r"[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?\d+)?", text)]


def _kit_arc_pins(kit_cell):
    """The kit cell's arc of the sheets that stand beside it (read from the sheets)."""
    pins = {(s.kit_related, s.kit_output) for s in map(datasheet.sheet, CELLS) if s.kit_cell == kit_cell}
    assert len(pins) == 1, pins
    return pins.pop()


def kit_numbers(libcorner, kit_cell, pin, output):
    """The numbers of kit_cell (arc pin -> output) the datasheet reads from the kit's
    files, read with plain regular expressions (not the datasheet's Liberty parser)."""
    KIT_CELL = kit_cell
    lib_path = datasheet.kit_liberty_path(libcorner)
    text = lib_path.read_text()
    start = text.index(f'cell ("{KIT_CELL}")')
    depth, i = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            break
        i += 1
    body = text[start:i + 1]
    arc = re.search(rf'pin\s*\(\s*"{output}"\s*\)\s*\{{(.*)', body, re.S).group(1)
    # plain expressions find a table by its name: one arc per output pin only (a kit
    # cell with more arcs needs a reader that tells its timing groups apart)
    related = set(re.findall(r'related_pin\s*:\s*"(\w+)"', arc))
    assert related == {pin}, f"{kit_cell} {output}: arcs from {sorted(related)}, this reader takes one"
    tables = {}
    for name in KIT_TABLES:
        m = re.search(rf"\b{name}\s*\(\s*\"[^\"]*\"\s*\)\s*\{{(.*?)\}}", arc, re.S)
        tab = m.group(1)
        tables[name] = {
            "index_1": _floats(re.search(r"index_1\s*\(\s*\"([^\"]*)\"", tab).group(1)),
            "index_2": _floats(re.search(r"index_2\s*\(\s*\"([^\"]*)\"", tab).group(1)),
            "values": [_floats(row) for row in re.findall(r"\"([^\"]*)\"", re.search(r"values\s*\((.*?)\)\s*;", tab, re.S).group(1))],
        }
    pin_a = re.search(rf'pin\s*\(\s*"{pin}"\s*\)\s*\{{(.*?)\}}', body, re.S).group(1)
    leak = {w: float(v) for v, w in re.findall(r'leakage_power\s*\(\s*\)\s*\{\s*value\s*:\s*([-+0-9.eE ]+);\s*when\s*:\s*"([^"]*)"', body)}
    lef = datasheet.kit_lef_path().read_text()
    size = re.search(rf"MACRO {KIT_CELL}\n(?:.*\n)*?\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef)
    return {
        "source": {"liberty": f"sky130A/libs.ref/sky130_fd_sc_hd/lib/{lib_path.name}, cell {KIT_CELL}",
                   "lef": f"sky130A/libs.ref/sky130_fd_sc_hd/lef/{datasheet.kit_lef_path().name}, MACRO {KIT_CELL} SIZE"},
        "tables": tables,
        f"pin_{pin}_capacitance": float(re.search(r"\bcapacitance\s*:\s*([-+0-9.eE]+)", pin_a).group(1)),
        "cell_leakage_power": float(re.search(r"cell_leakage_power\s*:\s*([-+0-9.eE]+)", body).group(1)),
        "leakage_power_when": leak,
        "lef_size_um": [float(size.group(1)), float(size.group(2))],
    }


def fixture_path(libcorner, kit_cell):
    return FIXTURES / kit_cell / f"{kit_cell}__{libcorner}.json"


def write_kit_fixtures(kit_cell):
    """Used once per kit cell to copy the kit's numbers into tests/fixtures/<kit cell>/
    (see the README there)."""
    (FIXTURES / kit_cell).mkdir(parents=True, exist_ok=True)
    for corner, s in signoff.corners()["corners"].items():
        if datasheet.kit_liberty_path(s["liberty"]).is_file():
            text = json.dumps(kit_numbers(s["liberty"], kit_cell, *_kit_arc_pins(kit_cell)), indent=1)
            # one line per list of numbers (a table row, an index)
            text = re.sub(r"\[\s*([-+0-9.eE,\s]+?)\s*\]",
                          lambda m: "[" + ", ".join(m.group(1).replace(",", " ").split()) + "]", text)
            fixture_path(s["liberty"], kit_cell).write_text(text + "\n")


def _bilinear(ix, iy, values, x, y):
    """Plain bilinear interpolation (linear beyond the ends), written apart from the
    datasheet's so that the kit column is checked by other code."""
    def seg(index, v):
        k = max(0, min(len(index) - 2, sum(1 for p in index[1:-1] if v > p)))
        return k, (v - index[k]) / (index[k + 1] - index[k])
    i, u = seg(ix, x)
    j, w = seg(iy, y)
    return ((1 - u) * (1 - w) * values[i][j] + u * (1 - w) * values[i + 1][j]
            + (1 - u) * w * values[i][j + 1] + u * w * values[i + 1][j + 1])


def kit_expected(numbers, slew, load, pin):
    """The report's kit figures, computed from the fixture's numbers."""
    t = numbers["tables"]
    at = {k: _bilinear(t[k]["index_1"], t[k]["index_2"], t[k]["values"], slew, load) for k in KIT_TABLES}
    w, h = numbers["lef_size_um"]
    return {"area": w * h, "cell_rise": at["cell_rise"], "cell_fall": at["cell_fall"],
            "rise_transition": at["rise_transition"], "fall_transition": at["fall_transition"],
            "rise_energy": at["rise_power"] * 1e3, "fall_energy": at["fall_power"] * 1e3,
            "liberty_leakage": numbers["cell_leakage_power"],
            "input_capacitance": numbers[f"pin_{pin}_capacitance"]}


def kit_problems(report, slew, load, sh):
    """Messages for each kit-column figure that is not the fixture's number (within
    the Liberty tolerance, which covers the report's 4 significant digits)."""
    bad = []
    tol = datasheet.liberty_tolerance()
    for corner, s in signoff.corners()["corners"].items():
        if corner not in signoff.corners()["liberty_corners"]:
            continue
        fx = fixture_path(s["liberty"], sh.kit_cell)
        if not fx.is_file():
            bad.append(f"{corner}: no fixture {fx.name}")
            continue
        expected = kit_expected(json.loads(fx.read_text()), slew, load, sh.kit_related)
        for key, ref in expected.items():
            value, _ = report[corner][key]["kit"]
            if value is None or not datasheet.within(datasheet.ROW_KIND[key], value, ref, tol):
                bad.append(f"{corner} {key} kit: report {value}, kit's files {ref:g}")
    return bad


# ------------------------------------------------------------------ damage helpers
def damaged(report, corner, key, column="ours", factor=None, value=None):
    out = copy.deepcopy(report)
    v, state = out[corner][key][column]
    out[corner][key][column] = (v * factor if factor is not None else value, state)
    return out


def swapped(report, corner, key_a, key_b, column="ours", keep_states=False):
    out = copy.deepcopy(report)
    a, b = out[corner][key_a][column], out[corner][key_b][column]
    if keep_states:
        out[corner][key_a][column], out[corner][key_b][column] = (b[0], a[1]), (a[0], b[1])
    else:
        out[corner][key_a][column], out[corner][key_b][column] = b, a
    return out


RISE_FALL_PAIRS = (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                   ("rise_energy", "fall_energy"))


# ------------------------------------------------------------------ 1. committed = regenerated
def test_report_has_every_corner_and_figure(built):
    parsed = datasheet.parse_report(built["text"])
    assert list(parsed) == list(signoff.corners()["liberty_corners"])
    for corner, rows in parsed.items():
        assert list(rows) == [key for key, _, _, _ in datasheet.ROWS], corner
        for key, row in rows.items():
            assert row["unit"] == datasheet.ROW_UNIT[key]
            assert row["ours"][0] is not None, f"{corner} {key}: our column is n/a"
            assert math.isfinite(row["ours"][0]), f"{corner} {key}"


def test_report_text_is_deterministic_and_pathless(built):
    text = built["text"]
    assert text == datasheet.render(built["data"])
    assert str(paths.ROOT) not in text and "/opt" not in text and "PDK_ROOT" not in text
    assert not re.search(r"\b20\d\d-\d\d-\d\d\b", text), "a date in the report"


def test_committed_report_equals_regenerated(committed, built):
    assert datasheet.compare_reports(committed, datasheet.parse_report(built["text"])) == []


def test_missing_report_fails(tmp_path, cell):
    with pytest.raises(FileNotFoundError, match="missing"):
        datasheet.load_report(tmp_path / f"{cell}.md")


def test_damaged_committed_report_fails_regeneration_check(committed, built):
    regenerated = datasheet.parse_report(built["text"])
    missed = []
    for corner, rows in committed.items():
        for key in rows:
            for column in ("ours", "kit"):
                if rows[key][column][0] is None:
                    continue
                for factor in (2.0, 0.5):
                    if not datasheet.compare_reports(damaged(committed, corner, key, column, factor), regenerated):
                        missed.append((corner, key, column, factor))
        for a, b in RISE_FALL_PAIRS:
            if not datasheet.compare_reports(swapped(committed, corner, a, b), regenerated):
                missed.append((corner, a, b))
        if not datasheet.compare_reports(swapped(committed, corner, *datasheet.LEAKAGE_KEYS, keep_states=True),
                                         regenerated):
            missed.append((corner, "leakage min/max"))
    assert missed == []


# ------------------------------------------------------------------ 2. our column = independent sims
def test_our_figures_match_independent_simulations(committed, transient, built):
    ind = independent_figures(transient, built["leakage"], built["sheet"])
    assert independent_problems(committed, ind) == []


def test_regenerated_figures_match_independent_simulations(built, transient):
    ind = independent_figures(transient, built["leakage"], built["sheet"])
    assert independent_problems(datasheet.parse_report(built["text"]), ind) == []


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_in_our_column_is_caught(committed, transient, built, factor):
    ind = independent_figures(transient, built["leakage"], built["sheet"])
    missed = [(corner, key) for corner in ind for key in ind[corner]
              if not independent_problems(damaged(committed, corner, key, factor=factor), ind)]
    assert missed == []


def test_rise_fall_swap_in_our_column_is_caught(committed, transient, built):
    ind = independent_figures(transient, built["leakage"], built["sheet"])
    missed = [(corner, a) for corner in ind for a, b in RISE_FALL_PAIRS
              if not independent_problems(swapped(committed, corner, a, b), ind)]
    assert missed == []


@pytest.mark.parametrize("keep_states", [False, True], ids=["with_states", "values_only"])
def test_leakage_min_max_swap_is_caught(committed, transient, built, keep_states):
    ind = independent_figures(transient, built["leakage"], built["sheet"])
    missed = [corner for corner in ind
              if not independent_problems(swapped(committed, corner, *datasheet.LEAKAGE_KEYS,
                                                  keep_states=keep_states), ind)]
    assert missed == []


# ------------------------------------------------------------------ 3. kit column = kit files
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("kit_cell", KIT_CELLS)
def test_kit_fixtures_are_the_kit_numbers(cells_built, corner, kit_cell):
    libcorner = signoff.corners()["corners"][corner]["liberty"]
    if not datasheet.kit_liberty_path(libcorner).is_file():
        assert not fixture_path(libcorner, kit_cell).is_file()
        return
    assert json.loads(fixture_path(libcorner, kit_cell).read_text()) == \
        kit_numbers(libcorner, kit_cell, *_kit_arc_pins(kit_cell))


def test_kit_column_is_the_kit_numbers(committed, built):
    slew, load = datasheet.operating_point()
    assert kit_problems(committed, slew, load, built["sheet"]) == []
    assert kit_problems(datasheet.parse_report(built["text"]), slew, load, built["sheet"]) == []


def test_damaged_kit_column_is_caught(committed, built):
    slew, load = datasheet.operating_point()
    keys = ("area", "cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy",
            "fall_energy", "liberty_leakage", "input_capacitance")
    sh = built["sheet"]
    missed = [(corner, key, f) for corner in committed for key in keys for f in (2.0, 0.5)
              if not kit_problems(damaged(committed, corner, key, "kit", f), slew, load, sh)]
    missed += [(corner, a) for corner in committed for a, b in RISE_FALL_PAIRS
               if not kit_problems(swapped(committed, corner, a, b, "kit"), slew, load, sh)]
    assert missed == []


# ------------------------------------------------------------------ 4. tolerance limits
# One reference per kind (and, for times, one where the relative part rules and one
# where the absolute floor rules). Just past the limit on either side must fail, just
# inside must pass.
LIBERTY_CASES = [("time", 0.2), ("time", 0.01), ("energy", 40.0), ("energy", -25.0), ("leakage", 0.004),
                 ("capacitance", 0.009), ("area", 10.0096)]


def _liberty_limit(kind, ref):
    tol = datasheet.liberty_tolerance()
    limit = tol["relative"] * abs(ref)
    return max(limit, tol["absolute_ps"] * 1e-3) if kind == "time" else limit


@pytest.mark.parametrize("kind,ref", LIBERTY_CASES)
def test_liberty_tolerance_limits(kind, ref):
    limit = _liberty_limit(kind, ref)
    tol = datasheet.liberty_tolerance()
    for sign in (+1, -1):
        assert not datasheet.within(kind, ref + sign * limit * 1.01, ref, tol), (kind, ref, sign, "past")
        assert datasheet.within(kind, ref + sign * limit * 0.99, ref, tol), (kind, ref, sign, "inside")


def test_liberty_tolerance_absolute_floor_is_time_only():
    tol = datasheet.liberty_tolerance()
    floor = tol["absolute_ps"] * 1e-3
    assert datasheet.within("time", 0.01 + floor * 0.99, 0.01, tol)
    # the same small difference on a small energy is not hidden by a time floor
    assert not datasheet.within("energy", 0.01 + floor * 0.99, 0.01, tol)


@pytest.mark.parametrize("key", [key for key, _, _, _ in datasheet.ROWS])
def test_compare_reports_limits_per_figure(key):
    """compare_reports applies the limit figure by figure, in each column."""
    kind = datasheet.ROW_KIND[key]
    ref = {"time": 0.05, "energy": 30.0, "leakage": 0.01, "capacitance": 0.009, "area": 10.0}[kind]
    state = "A=0" if key in datasheet.LEAKAGE_KEYS else None
    base = {"tt": {key: {"unit": datasheet.ROW_UNIT[key], "ours": (ref, state), "kit": (ref, state)}}}
    limit = _liberty_limit(kind, ref)
    for column in ("ours", "kit"):
        for sign in (+1, -1):
            past = damaged(base, "tt", key, column, value=ref + sign * limit * 1.01)
            inside = damaged(base, "tt", key, column, value=ref + sign * limit * 0.99)
            assert datasheet.compare_reports(past, base), (column, sign)
            assert datasheet.compare_reports(inside, base) == [], (column, sign)
    if state:
        assert datasheet.compare_reports(copy.deepcopy(base), base) == []
        other = copy.deepcopy(base)
        other["tt"][key]["ours"] = (ref, "A=1")
        assert datasheet.compare_reports(other, base)


INDEPENDENT_CASES = [(check, kind, ref) for check, kinds in INDEPENDENT_TOLERANCE.items() for kind in kinds
                     for ref in {"time": (0.08, 0.02), "energy": (38.0, -22.0, 5.0), "leakage": (0.0045,),
                                 "capacitance": (0.009,), "area": (10.0096,)}[kind]]


@pytest.mark.parametrize("check,kind,ref", INDEPENDENT_CASES)
def test_independent_tolerance_limits(check, kind, ref):
    t = INDEPENDENT_TOLERANCE[check][kind]
    limit = max(t["relative"] * abs(ref), t["absolute"])
    for sign in (+1, -1):
        assert not independent_within(check, kind, ref + sign * limit * 1.01, ref), (sign, "past")
        assert independent_within(check, kind, ref + sign * limit * 0.99, ref), (sign, "inside")


def test_independent_problems_checks_states():
    report = {"tt": {"leakage_min": {"unit": "nW", "ours": (0.0014, "A=0"), "kit": (None, None)}}}
    assert independent_problems(report, {"tt": {"leakage_min": [(0.0014, "A=0", "point")]}}) == []
    assert independent_problems(report, {"tt": {"leakage_min": [(0.0014, "A=1", "point")]}})
    assert independent_problems(report, {"tt": {"leakage_min": [(0.0014, None, "point")]}}) == []
