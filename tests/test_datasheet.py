"""reports/<cell>.md: the datasheet of each core cell beside its nearest kit cell (the
cells whose stick source names one, found in cells/*/; pl_inv_4 beside
sky130_fd_sc_hd__inv_4 and pl_nand4_4 beside sky130_fd_sc_hd__nand4_4 today). Each
test below runs for every such cell, and for every arc, input pin and input state
the cell has: nothing here names a pin, an arc or a state.

A report has three columns: ours (our Liberty, leakbench), flow (the kit cell through
this same flow: its .mag extracted and characterised as ours are, plankstack.kitchar;
the same leakbench) and kit (the kit's own Liberty, reference only).

1. The committed report equals the one regenerated now (plankstack.datasheet: the
   committed Liberty, the kit cell through this flow, the leakbench run now) within
   the spec's committed-vs-regenerated Liberty tolerance, figure by figure, in every
   column, the "What changed" table included; a missing report fails.
2. Every figure of the OURS and the FLOW column agrees with an independent
   simulation, one that shares no bench with the figure it checks, each on that
   column's own cell (ours: our R+C extraction; flow: the kit's .mag extracted):
     sense, delay, transition, energy,   <- the transient bench of this file on the
     input capacitance                      R+C extraction (.pex), one transient run
                                            per arc and point, the side inputs set
                                            from the arc's `when` in the report; the
                                            Liberty figures come from the characteriser
     leakage per state, min and max       <- the DC bench of this file on the R+C
     (with their state), mean               extraction (.pex), one operating point per
                                            state in Gray-code order; the report's
                                            come from plankstack.leakbench (C netlist,
                                            the states in counting order)
     area                                 <- SIZE of the committed LEF (ours) or of the
                                            kit's LEF (flow), read here, and the
                                            Liberty's area
   Each `when` must set every other input and sensitise its arc (the function then
   follows the pin).
   Both benches of a column's cell at one corner run in one ngspice session (the
   models loaded once) on one instance of the cell: for every arc a transient run at
   the report's point (the SDC's input transition and load), one at each of the four
   index points of corners.yaml around it, and one at each of the characteriser's two
   pin-capacitance points (characterise.pincap_points), the sources altered between
   runs; then the DC bench's operating points. Each run's input falls as long after
   it rose as the characteriser's edges are apart (transient_spacing_ns): a cell with
   a floating inner node (the kit's mux2i_2, its disabled tristate branch) has a rise
   transition that depends on the time since the last edge (ss, 0.04 ns, 0.008 pF:
   0.2564 ns 1.39 ns after it, 0.2584 ns after 3 ns, 0.2614 ns after 12 ns), so a
   figure is the same figure only under the same stimulus:
     "point": the report's figure against the simulation AT the point. The Liberty
        figure is a bilinear interpolation on the 5 x 5 index, which itself is off the
        true value by up to 8.6 % there (measured: ff cell_fall 2.8 ps), so POINT
        tolerances allow 15 % for times and capacitance.
     "grid": the report's figure against this bench's own four index-point results
        interpolated by this file's own bilinear code: same interpolation, different
        benches; the spec's arc re-simulation tolerance (5 % or 2 ps) for times.
     "pincap": the report's input capacitance against this bench's charges at the
        characteriser's own two points (0.04 and 0.15 ns, 0.008 pF), interpolated by
        this file's own code at the report's input transition (the same quantity,
        another bench).
   Damaged copies of the report's figures (x2, /2, rise/fall swapped, unate sense
   flipped, leakage min and max swapped, one input pin's rows swapped with another's)
   must fail; the undamaged must pass.
3. The kit column equals the numbers of the kit's own files: the committed fixtures
   tests/fixtures/<kit cell>/ (copies of just those numbers) equal the kit's files
   (read with plain regular expressions, one timing group per arc), and the report's
   kit figures are the fixtures interpolated at the stated point.
4. The headline section is the headline corner's figures (area, the largest delay
   over every arc and edge with its arc and edge, mean leakage).
5. A cell with reports/changes/<cell>.yaml (pl_inv_4): the report's What changed
   table holds every recorded figure before and now, and the worst edge of each arc
   at the headline corner is no slower than it was (a damaged copy must fail).
6. Each tolerance has cases just past its limit on each side and per kind of
   quantity (must fail) and just inside (must pass).
"""
import concurrent.futures
import copy
import hashlib
import itertools
import json
import math
import os
import re
from pathlib import Path

import pytest
import yaml

from plankstack import characterise, datasheet, kit, kitchar, leakbench, paths, signoff, tools

FIXTURES = Path(__file__).resolve().parent / "fixtures"
# Every core cell whose stick source names its nearest kit cell (read from the source,
# so the list is known before anything is built), less those whose report another
# module owns (a latch's: plankstack.pair; test_report_owners below).
CELLS = [c for c in tools.core_cells() if tools.stick_line(c, "nearest") and not datasheet.report_owner(c)]
KIT_CELLS = sorted({tools.stick_line(c, "nearest") for c in CELLS})
CHECKED = ("ours", "flow")          # the columns checked against this file's benches


# Tolerances of the independent comparisons, by check and kind of figure: the
# report's figure must lie within max(relative x |independent|, absolute) of the
# independent one. What each must still catch, with the margins measured on pl_inv_4,
# pl_nand4_4 and their kit cells through this flow at tt, ss and ff (0.10 ns, 0.010 pF):
# - a factor of 2 is +100 % or -50 % of a figure;
# - rise and fall swapped: delays and transitions differ by 21 % or more of the larger,
#   energies have opposite signs;
# - leakage min and max swapped: the two states differ by 3.5x or more;
# - one pin's rows swapped with another's: see test_pin_swap_is_caught.
# point: bench at the report's point; the Liberty's interpolation error there is up
#   to 8.6 % (time) and the scalar pin capacitance is a ramp-window charge taken at one
#   index point, 7.6-9.5 % under the one at the report's point.
# grid: bench at the four index points, same interpolation: times agreed within
#   0.19 % and 0.06 ps, so the grid holds times to 0.5 % or 0.25 ps (tighter than the
#   spec's arc re-simulation tolerance, 5 % or 2 ps, which could not tell apart the
#   rise and fall of a pl_nand4_4 arc or of the kit cell's: they differ by 0.7-3 %).
# pincap: the charge at the characteriser's own point: agreed within 0.13 %.
# energy: supply charge integrated by two benches: within 3.2 % (pl_nand4_4's rise
#   energy at ss, the same at the point and on the grid: the windows differ).
# leakage: two DC benches on the same models, one on the C and one on the R+C
#   netlist: within 0.01 % where a state leaks 1e-5 nW or more, within 2.3 % in the
#   ff stack states of pl_nand4_4 (5e-9 nW, attowatts).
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
        "time": {"relative": 0.005, "absolute": 0.00025},        # ns
        "energy": {"relative": 0.05, "absolute": 0.5},
    },
    "pincap": {
        "capacitance": {"relative": 0.015, "absolute": 0.0},
    },
}


def independent_within(check, kind, value, reference, tol=None):
    if kind == "text":
        return value == reference
    t = (tol or INDEPENDENT_TOLERANCE)[check][kind]
    return abs(value - reference) <= max(t["relative"] * abs(reference), t["absolute"])


def independent_limit(kind, ref):
    """The strictest independent check's limit for a figure of this kind near ref."""
    return min(max(t[kind]["relative"] * abs(ref), t[kind]["absolute"])
               for t in INDEPENDENT_TOLERANCE.values() if kind in t)


# The kit column is the fixtures' numbers interpolated, printed to 4 significant digits:
# the printing rounds by at most 0.05 %.
KIT_TOLERANCE = {"relative": 0.0006}


def kit_within(kind, value, reference):
    if kind == "text" or isinstance(value, str) or isinstance(reference, str):
        return value == reference
    return abs(value - reference) <= KIT_TOLERANCE["relative"] * abs(reference)


def kit_limit(kind, ref):
    return KIT_TOLERANCE["relative"] * abs(ref)


def regeneration_limit(kind, ref):
    """The spec's committed-vs-regenerated limit (datasheet.within) near ref."""
    tol = datasheet.liberty_tolerance()
    limit = tol["relative"] * abs(ref)
    return max(limit, tol["absolute_ps"] * 1e-3) if kind == "time" else limit


def distinct(kind, a, b, limit):
    """Two figures a check must tell apart: text that differs, or numbers further apart
    than twice the check's limit (then a swap moves each beyond it, however the check's
    own reference lies within its limit). Figures closer than that are the same figure
    to that check, and swapping them is no error it can see."""
    if a is None or b is None:
        return False
    if kind == "text" or isinstance(a, str):
        return a != b
    return abs(a - b) > 2 * limit(kind, max(abs(a), abs(b)))


def swap_matters(report, section, column, key_pairs, limit):
    """Does swapping these rows (pairs of keys) in a column move any figure by more than
    twice the check's limit?"""
    return any(distinct(datasheet.kind_of(a), report[section][a][column][0], report[section][b][column][0], limit)
               for a, b in key_pairs)


# ------------------------------------------------------------------ the column's cell
def column_cell(sh, column):
    """(subckt name, its input pins in OUR pin order, our pin -> its pin) of a column."""
    if column == "ours":
        return sh.cell, sh.inputs, {p: p for p, _ in sh.pin_map}
    return sh.kit_cell, tuple(sh.kit_pin(p) for p in sh.inputs), dict(sh.pin_map)


def column_netlist(sh, column):
    """The R+C extraction (.pex) of a column's cell, extracted by leakbench's step."""
    if column == "ours":
        return leakbench.extraction(sh.cell, leakbench.our_mag(sh.cell)).pex
    return kitchar.extraction(sh.kit_cell).pex


# ------------------------------------------------------------------ transient bench
TRANSIENT_SETTLED = 0.02            # checked: the output within 2 % of a rail before the next edge
TRANSIENT_START_NS = 0.2
# Max time step 2 ps. Measured on this bench (pl_inv_4, pl_nand4_4, pl_tgmux2_2 and their
# kit cells through this flow, tt, ss and ff, every arc and point) against the same
# bench at 0.5 ps: times within 0.51 % or 0.09 ps (34 % of the grid check's limit, a
# 17 ps fall transition of the kit's inv_4 at ff), energies within 6.7 % and pin
# charges within 9.8 % of their checks' limits; 0.5 ps against 0.25 ps (pl_inv_4 and
# its kit cell): within 12 % of the limits.
# One instance, a transient run per arc and point in one session (transient_runs),
# rather than a session per arc with an instance per point, as this bench had before:
# the models load once per corner, and a run's steps are its own edges', not the
# union of five instances' (every instance stepped finely wherever any one switched).
# The same cells, corners, arcs and points: 100 CPU-s of ngspice in place of 214 (run
# on one core of this machine; 72 with KLU, bench_deck), the figures within 0.1 %
# (times; 12 % of the grid check's limit), 1.5 % (small energies; 5 % of their limit)
# and 0.05 % (pin charge) of the earlier layout's, the DC bench's figures the same to
# the last digit; against 0.5 ps both layouts are as far off (the worst time 34 % of
# the limit in each, the largest increase of any figure's error 9 % of its limit).
TRANSIENT_STEP_PS = 2.0
TRANSIENT_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                  "rise_energy", "fall_energy")


def bracket(index, v):
    """The two index values around v (the end pair beyond the ends)."""
    k = max(0, min(len(index) - 2, sum(1 for p in index[1:-1] if v > p)))
    return index[k], index[k + 1]


def transient_spacing_ns(ramp_ns, load_pf):
    """Time from the start of one input ramp to the next: the ramp and the settling time
    after it, as the characteriser spaces the two edges of a point (its SETTLE_NS +
    SETTLE_NS_PER_PF x load; the output's settling is checked here too)."""
    return ramp_ns + characterise.SETTLE_NS + characterise.SETTLE_NS_PER_PF * load_pf


def bench_points(slew, load):
    """The report's point, the four index points around it and the characteriser's two
    pin-capacitance points (characterise.pincap_points: the index transitions around
    the SDC's, at one index load), "c0" and "c1": {tag: (slew, load)}."""
    lib = characterise.conventions()["liberty"]
    s_idx, l_idx = lib["index_input_transition_ns"], lib["index_output_load_pf"]
    s0, s1 = bracket(s_idx, slew)
    l0, l1 = bracket(l_idx, load)
    (i0, i1), _, cj = characterise.pincap_points()
    return {"p": (slew, load), "g00": (s0, l0), "g01": (s0, l1), "g10": (s1, l0), "g11": (s1, l1),
            "c0": (s_idx[i0], l_idx[cj]), "c1": (s_idx[i1], l_idx[cj])}


def pincap_interpolated(results, points, slew):
    """This file's own linear interpolation, at the input transition slew, of the pin
    charges (mean of rise and fall) at the two pin-capacitance points c0 and c1."""
    c = {t: 0.5 * (results[t]["input_capacitance_rise"] + results[t]["input_capacitance_fall"]) for t in ("c0", "c1")}
    s0, s1 = points["c0"][0], points["c1"][0]
    return c["c0"] + (slew - s0) / (s1 - s0) * (c["c1"] - c["c0"])


def side_inputs(when, related, inputs):
    """{pin: 0|1} of the other inputs from an arc's `when` (our pin names); every other
    input must be set and the arc's pin must not be."""
    bits = datasheet.when_bits(when, list(inputs)) if when != datasheet.ANY else {}
    others = [p for p in inputs if p != related]
    if sorted(bits) != sorted(others):
        raise AssertionError(f"`when` {when!r} of the arc from {related} sets {sorted(bits)}, not {others}")
    return bits


def _node_names(order, pins, output):
    """The instance's pins on the bench's nodes: the supply on sup, VGND and VNB each on
    its own 0 V source's node (the DC bench reads the current they return), each input
    on in_<pin>, the arc's output on out_<pin>, other outputs open; distinct whatever
    the pins are called (a pin S named like the supply's node was the supply itself)."""
    node = {"VPWR": "sup", "VPB": "sup", "VGND": "ret_g", "VNB": "ret_b"}
    node.update({p: f"in_{p.lower()}" for p in pins})
    node[output] = f"out_{output.lower()}"
    named = [node[p] for p in pins] + ["sup", "ret_g", "ret_b", node[output]]
    assert len(set(named)) == len(named), node
    return {p: node.get(p, f"open_{p.lower()}") for p in order}


def _pwl(values):
    """An ngspice vector of (time s, volts) pairs: `alter @v[pwl] = [ ... ]`."""
    return "[ " + " ".join(f"{x:.9g}" for tv in values for x in tv) + " ]"


def transient_runs(arcs, pins, corner, points):
    """The control lines of one transient run per arc and point (slew ns, load pF) on
    the bench's one instance, and {(k, point tag): measure suffix}. Each run: the arc's
    pin an input rise, then an input fall, each a linear ramp whose Liberty-threshold
    (20-80 %) time is the point's slew; side inputs held at their level (a pwl with the
    arc pin's breakpoints, so they add no time point); the point's load on the output;
    the run as long as its two edges and their settling. arcs: [(k, related, output,
    side {pin: 0|1})] in the instance's pin names. Tags at the same (slew, load) (the
    pin-capacitance points are grid points) share a run."""
    c = characterise.conventions()
    s = c["corners"][corner]
    lib = c["liberty"]
    vdd = float(s["vdd"])
    frac = (lib["slew_upper_pct"] - lib["slew_lower_pct"]) / 100.0
    t0 = TRANSIENT_START_NS
    mid = vdd * lib["delay_threshold_pct"] / 100.0
    lo, hi = vdd * lib["slew_lower_pct"] / 100.0, vdd * lib["slew_upper_pct"] / 100.0
    instance = {}
    for tag, pt in points.items():
        instance.setdefault(pt, tag)
    lines, suffix = [], {}
    for k, related, output, side in arcs:
        y = f"out_{output.lower()}"
        a = f"in_{related.lower()}"
        for (slew, load), tag in instance.items():
            t = f"{k}_{tag}"
            ramp = slew * lib["slew_derate_from_library"] / frac          # 0-100 % time, ns
            t1 = t0 + transient_spacing_ns(ramp, load)
            tend = t1 + transient_spacing_ns(ramp, load)
            times = [0.0, t0, t0 + ramp, t1, t1 + ramp]
            lines.append(f"* arc {k} ({related} -> {output}), {tag}: {slew:g} ns, {load:g} pF")
            for p in pins:
                level = [0, 0, vdd, vdd, 0] if p == related else [vdd * side[p]] * 5
                lines.append(f"alter @vin_{p.lower()}[pwl] = {_pwl(zip([x * 1e-9 for x in times], level))}")
            lines += [f"alter c_load = {load * 1e-12:.9g}",
                      f"tran {TRANSIENT_STEP_PS:g}p {tend:.9g}n 0 {TRANSIENT_STEP_PS:g}p",
                      # the output level after the input rose and settled: the arc's sense
                      f"meas tran level_{t} find v({y}) at={t1 - 0.01:.9g}n",
                      f"meas tran level2_{t} find v({y}) at={tend - 0.01:.9g}n",
                      f"meas tran d_in_rise_{t} trig v({a}) val={mid:g} rise=1 targ v({y}) val={mid:g} cross=1",
                      f"meas tran d_in_fall_{t} trig v({a}) val={mid:g} fall=1 targ v({y}) val={mid:g} "
                      f"td={t1:.9g}n cross=1",
                      f"meas tran fall_slew_{t} trig v({y}) val={hi:g} fall=1 targ v({y}) val={lo:g} fall=1",
                      f"meas tran rise_slew_{t} trig v({y}) val={lo:g} rise=1 targ v({y}) val={hi:g} rise=1",
                      # supply charge from one input edge until the next (the output settled)
                      f"meas tran q_sup_1_{t} integ i(vsup) from={t0:g}n to={t1:.9g}n",
                      f"meas tran q_sup_2_{t} integ i(vsup) from={t1:.9g}n to={tend:.9g}n",
                      # input charge during each input ramp
                      f"meas tran q_in_rise_{t} integ i(vin_{related.lower()}) from={t0:g}n to={t0 + ramp:.9g}n",
                      f"meas tran q_in_fall_{t} integ i(vin_{related.lower()}) from={t1:.9g}n to={t1 + ramp:.9g}n",
                      "destroy all"]
        for tag, pt in points.items():
            suffix[(k, tag)] = f"{k}_{instance[pt]}"
    return lines, suffix


_MEAS = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def transient_figures(m, arcs, corner, points, suffix, vdd, where):
    """{k: {tag: figures in the report's units (ns, fJ, pF) and "sense"}} of the
    measures m ({name: value}) of transient_runs."""
    derate = characterise.conventions()["liberty"]["slew_derate_from_library"]
    out = {}
    for k, *_ in arcs:
        out[k] = {}
        for tag, (slew, load) in points.items():
            t = suffix[(k, tag)]
            need = [f"{n}_{t}" for n in ("level", "level2", "d_in_rise", "d_in_fall", "fall_slew", "rise_slew",
                                         "q_sup_1", "q_sup_2", "q_in_rise", "q_in_fall")]
            missing = [n for n in need if n not in m]
            assert not missing, f"{corner}: transient bench measured no {missing}; see {where}"
            # both edges settled before the next one and the end (the energy windows hold
            # each edge whole), and to opposite rails
            lv1, lv2 = m[f"level_{t}"], m[f"level2_{t}"]
            for lv in (lv1, lv2):
                assert min(lv, vdd - lv) <= TRANSIENT_SETTLED * vdd, \
                    f"{corner} arc {k} {tag}: output at {lv:.4g} V, not settled; see {where}"
            assert (lv1 < vdd / 2) != (lv2 < vdd / 2), f"{corner} arc {k} {tag}: the output did not switch"
            # the output after the input rose: low means the output fell (negative unate)
            negative = lv1 < vdd / 2
            first, second = ("fall", "rise") if negative else ("rise", "fall")
            half_cv2 = 0.5 * load * 1e-12 * vdd * vdd
            # A delivering source shows a negative current (it flows from + through the source).
            out[k][tag] = {
                "sense": "negative_unate" if negative else "positive_unate",
                f"cell_{first}": m[f"d_in_rise_{t}"] * 1e9,
                f"cell_{second}": m[f"d_in_fall_{t}"] * 1e9,
                "rise_transition": m[f"rise_slew_{t}"] * 1e9 / derate,
                "fall_transition": m[f"fall_slew_{t}"] * 1e9 / derate,
                f"{first}_energy": (-m[f"q_sup_1_{t}"] * vdd - half_cv2) * 1e15,
                f"{second}_energy": (-m[f"q_sup_2_{t}"] * vdd - half_cv2) * 1e15,
                "input_capacitance_rise": -m[f"q_in_rise_{t}"] / vdd * 1e12,
                "input_capacitance_fall": m[f"q_in_fall_{t}"] / vdd * 1e12,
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


# ------------------------------------------------------------------ DC leakage bench
# The same physics as plankstack.leakbench (its gmin and iteration limits: at ngspice's
# default gmin the gmin current swamps the leakage; the ground side, where ngspice
# resolves the currents), another bench: the R+C netlist instead of the C netlist, and
# the states in Gray-code order (one input changes from one operating point to the
# next) instead of counting order. (Every state as its own instance in one operating
# point did not converge at ff: source stepping failed on pl_nand4_4.) It runs after
# the transient runs, in their session, on their instance: these options are set for
# the operating points only.
LEAK_OPTIONS = "gmin=1e-21 itl1=1000 gminsteps=100 srcsteps=100"
LEAK_START = "leakage_bench_start"      # echoed where the operating points begin


def gray_states(n):
    """Every state of n inputs, one bit changing at each step (reflected Gray code)."""
    return [tuple((g >> (n - 1 - i)) & 1 for i in range(n)) for g in (k ^ (k >> 1) for k in range(2 ** n))]


def leakage_runs(pins, corner):
    """The control lines of the DC bench on the bench's instance (its inputs, the
    instance's pin names in OUR order, each on its own source; VGND and VNB each through
    its own 0 V source), one operating point per state, and {n: state bits}."""
    vdd = float(characterise.conventions()["corners"][corner]["vdd"])
    # Sparse 1.3, ngspice's default solver: the transient runs' KLU (bench_deck) moved
    # the attoamp states at ff by up to 0.07 %; with Sparse the figures are the separate
    # DC bench's to the last printed digit (the run that measured KLU's speed)
    lines = [f"echo {LEAK_START}", "option sparse", f"option {LEAK_OPTIONS}"]
    probes = {}
    for n, bits in enumerate(gray_states(len(pins))):
        # an operating point takes each source's dc value (its pwl is for the transients)
        lines += [f"alter vin_{p.lower()} dc {vdd * b:g}" for p, b in zip(pins, bits)]
        lines += ["op", f"let g{n} = i(vg) + i(vb)", f"print g{n}", "destroy all"]
        probes[n] = bits
    return lines, probes


def leakage_figures(log, probes, our_pins, corner, vdd, where):
    """{state label in our pin names: nW} of the DC bench's part of a session log."""
    assert LEAK_START in log, f"{corner}: the DC bench did not start; see {where}"
    log = log[log.index(LEAK_START):]
    assert not tools.op_gave_up(log), f"{corner}: the DC bench did not converge; see {where}"
    values = {int(n): float(v) for n, v in re.findall(r"^g(\d+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
    assert sorted(values) == sorted(probes), f"{corner}: DC bench printed {len(values)} of {len(probes)} states"
    return {" ".join(f"{p}={b}" for p, b in zip(our_pins, probes[n])): values[n] * vdd * 1e9 for n in probes}


# ------------------------------------------------------------------ one session per corner
def bench_deck(netlist, subckt, arcs, pins, corner, points, leakage=True):
    """One ngspice session, the models loaded once, on ONE instance of subckt at one
    corner: every transient run of transient_runs (the arcs, one output), then with
    leakage the DC bench's operating points (leakage_runs). Returns (text, vdd, suffix,
    probes)."""
    s = characterise.conventions()["corners"][corner]
    vdd = float(s["vdd"])
    outputs = sorted({a[2] for a in arcs})
    assert len(outputs) == 1, f"one output per session, not {outputs}"
    order = leakbench.subckt_pins(netlist, subckt)
    node = _node_names(order, pins, outputs[0])
    y = node[outputs[0]]
    lines = [f"* test_datasheet bench: {subckt} at {corner}",
             tools.lib_line(s["process"]),
             f'.include "{Path(netlist).resolve()}"',
             f".temp {s['temp_c']}",
             f"vsup sup 0 {vdd:g}", "vg ret_g 0 0", "vb ret_b 0 0"]
    # every input on a source with a dc value (the operating points) and a pwl of five
    # breakpoints (each transient run alters it)
    lines += [f"vin_{p.lower()} in_{p.lower()} 0 dc 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0)" for p in pins]
    lines += [f"x1 {' '.join(node[p] for p in order)} {subckt}", f"c_load {y} 0 1f", ".control",
              # KLU for the transient runs: the same figures as ngspice's default Sparse
              # 1.3 to 7 significant digits, and the 18 sessions of the three cells took
              # 72 CPU-s in place of 100 (the kit's nand4_4 R+C netlist: 28 for 45);
              # measured on this bench, every cell, column, corner, arc and point
              "option klu",
              # the vectors the measures read, no other
              "save " + " ".join([y] + [f"in_{p.lower()}" for p in pins]
                                 + ["vsup#branch", "vg#branch", "vb#branch"]
                                 + [f"vin_{p.lower()}#branch" for p in pins])]
    tran, suffix = transient_runs(arcs, pins, corner, points)
    lines += tran
    probes = {}
    if leakage:
        leak, probes = leakage_runs(pins, corner)
        lines += leak
    lines += [".endc", ".end", ""]
    return "\n".join(lines), vdd, suffix, probes


def run_bench(netlist, subckt, arcs, pins, our_pins, corner, points, folder, leakage=True):
    """(transient {k: {tag: figures}}, leakage {state label: nW} or None) of one session."""
    text, vdd, suffix, probes = bench_deck(netlist, subckt, arcs, pins, corner, points, leakage)
    log = tools.ngspice(text, folder, "bench")
    where = folder / "bench.log"
    tran_log = log.split(LEAK_START)[0] if leakage else log
    m = {k.lower(): float(v) for k, v in _MEAS.findall(tran_log)}
    tran = transient_figures(m, arcs, corner, points, suffix, vdd, where)
    return tran, (leakage_figures(log, probes, our_pins, corner, vdd, where) if leakage else None)


# The test run's id under pytest-xdist (the same in every worker of one run).
RUN_ID = os.environ.get("PYTEST_XDIST_TESTRUNUID")


def run_bench_once(netlist, subckt, arcs, pins, our_pins, corner, points, folder, leakage=True):
    """run_bench once per test run, however pytest-xdist spreads one cell's tests over
    its workers: each session runs under its folder's lock (tools.locked), and under
    xdist the workers of one run share the folder: the first to ask simulates and keeps
    its figures there (bench.json, written atomically, keyed on the run's id, the deck
    and the netlist's bytes), the others wait and read them. A later run simulates
    again: these benches are never read from an earlier run's results."""
    with tools.locked(folder):
        if not RUN_ID:
            return run_bench(netlist, subckt, arcs, pins, our_pins, corner, points, folder, leakage)
        h = hashlib.sha256(RUN_ID.encode())
        h.update(bench_deck(netlist, subckt, arcs, pins, corner, points, leakage)[0].encode())
        h.update(Path(netlist).read_bytes())
        cache = folder / "bench.json"
        if cache.is_file():
            kept = json.loads(cache.read_text())
            if kept["key"] == h.hexdigest():
                return {int(k): v for k, v in kept["transient"].items()}, kept["leakage"]
        tran, leak = run_bench(netlist, subckt, arcs, pins, our_pins, corner, points, folder, leakage)
        tools.write_atomic(cache, json.dumps({"key": h.hexdigest(), "transient": tran, "leakage": leak}))
        return tran, leak


# ------------------------------------------------------------------ fixtures
@pytest.fixture(scope="module")
def sheets(cells_built):
    return {c: datasheet.sheet(c) for c in CELLS}


@pytest.fixture(scope="module")
def leakage(sheets):
    """The leakbench of every sheet's cells: what `make reports` ran, read from its
    cache (plankstack.leakbench: keyed on the bytes of its inputs, locked per run folder;
    run here only where an input changed since)."""
    kit.check()
    return leakbench.run(datasheet.bench_cells(list(sheets.values())), datasheet.leakage_corners())


@pytest.fixture(scope="module")
def flow_libs(sheets):
    """The kit cells through this flow: what `make reports` characterised, read from
    plankstack.kitchar's cache (keyed on the bytes of its inputs, locked per corner)."""
    return datasheet.flow_liberties(list(sheets.values()))


@pytest.fixture(scope="module", params=CELLS)
def cell(request):
    return request.param


@pytest.fixture(scope="module")
def sh(sheets, cell):
    return sheets[cell]


@pytest.fixture(scope="module")
def built(sh, leakage, flow_libs):
    """Regenerated report (text) of the cell and what it was made from: the module's
    own regeneration (datasheet.regenerate, as `make reports` runs it) on the cached
    simulations; it leaves build/reports/<cell>.md as it is when the text is the same."""
    data, text = datasheet.regenerate(sh, leakage=leakage, flow_libs=flow_libs[sh.kit_cell])
    return {"text": text, "data": data, "parsed": datasheet.parse_report(text), "sheet": sh}


@pytest.fixture(scope="module")
def committed_text(cell):
    _, path = datasheet.report_paths(cell)
    return datasheet.load_report(path)      # a missing report fails here


@pytest.fixture(scope="module")
def committed(committed_text):
    return datasheet.parse_report(committed_text)


def run_benches(sh, data):
    """{column: {corner: {"points", "transient": {k: {tag: figures}}, "leakage": {label:
    nW}}}} of this file's benches on each checked column's R+C extraction; the side
    inputs of arc k are the `when` the report (data: datasheet.build) states for that
    column. One session per column, corner and output (run_bench), side by side
    (tools.jobs() at a time; tools.ngspice's slots hold every process to the jobs)."""
    points = bench_points(*datasheet.operating_point())
    corners = characterise.conventions()["liberty_corners"]
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=tools.jobs()) as pool:
        for column in CHECKED:
            subckt, pins, to_theirs = column_cell(sh, column)
            netlist = column_netlist(sh, column)
            for corner in corners:
                fig = data["corners"][corner][column]
                by_output = {}
                for k, x in enumerate(sh.arcs):
                    side = side_inputs(fig[f"when[{x.name}]"], x.related, sh.inputs)
                    by_output.setdefault(x.output, []).append(
                        (k, to_theirs[x.related], to_theirs[x.output], {to_theirs[p]: b for p, b in side.items()}))
                # one folder for every worker of a run (run_bench_once)
                folder = leakbench.cache_folder("independent", column, sh.cell, corner)
                for n, (output, arcs) in enumerate(by_output.items()):
                    # the DC bench in the first output's session
                    jobs[(column, corner, output)] = pool.submit(
                        run_bench_once, netlist, subckt, arcs, pins, sh.inputs, corner, points,
                        folder / f"bench_{output}", leakage=n == 0)
        out = {col: {c: {"points": points, "transient": {}} for c in corners} for col in CHECKED}
        for (column, corner, _), f in jobs.items():
            tran, leak = f.result()
            out[column][corner]["transient"].update(tran)
            if leak is not None:
                out[column][corner]["leakage"] = leak
    return out


@pytest.fixture(scope="module")
def benches(sh, built):
    return run_benches(sh, built["data"])


def test_report_owners(tmp_path, monkeypatch):
    """A cell whose output is a latch or a pulse is left to plankstack.pair (the pair's
    report holds both; no report here, and asked for by name, refused); a Boolean cell
    is this module's. Read from the stick source: a copy whose output line says `latch`
    or `pulse` is left out, the same copy saying a function or `latchy` is not."""
    assert datasheet.REPORT_OWNERS == {"latch": "plankstack.pair", "pulse": "plankstack.pair"}
    kinds = {c: datasheet.output_kind(c) for c in tools.core_cells()}
    assert "latch" in kinds.values() and "pulse" in kinds.values() and None in kinds.values(), kinds
    for c, k in kinds.items():
        assert (datasheet.report_owner(c) == "plankstack.pair") == (k in ("latch", "pulse")), (c, k)
        if tools.stick_line(c, "nearest"):
            assert (c in datasheet.datasheet_cells()) == (k is None), (c, k)
    for kind in ("latch", "pulse"):
        cell = next(c for c, k in kinds.items() if k == kind)
        with pytest.raises(SystemExit):
            datasheet.main([cell])
    src = tmp_path / "src"
    for line, owner in (("pin Q output latch D P", "plankstack.pair"), ("pin Q output pulse CLK", "plankstack.pair"),
                        ("pin Q output function !A", None), ("pin Q output latchy", None)):
        (src / "x").mkdir(parents=True, exist_ok=True)
        (src / "x" / "x.stk").write_text(f"cell x\nclass core\n{line}\n")
        monkeypatch.setattr(paths, "cell_src", lambda name: src / name)
        assert datasheet.report_owner("x") == owner, line


def test_every_datasheet_cell_is_tested():
    """The sheets this file tests are the ones plankstack.datasheet writes."""
    assert CELLS and [s.cell for s in datasheet.sheets()] == CELLS


# ------------------------------------------------------------------ independent figures
def lef_area(cell, column):
    """SIZE of the cell's MACRO in the committed LEF (ours) or the kit's LEF (flow),
    read here with a plain expression."""
    lef = (paths.CELLS / cell / f"{cell}.lef" if column == "ours" else datasheet.kit_lef_path()).read_text()
    m = re.search(rf"MACRO {re.escape(cell)}\n(?:.*\n)*?\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef)
    return float(m.group(1)) * float(m.group(2))


def independent_figures(benches, sh, column):
    """{corner: {report key: [(value, note or None, check)]}} of one column, from benches
    that did not make the report's figure."""
    out = {}
    c = characterise.conventions()
    cell = sh.cell if column == "ours" else sh.kit_cell
    for corner in c["liberty_corners"]:
        b = benches[column][corner]
        points, tran, leak = b["points"], b["transient"], b["leakage"]
        fig = {"area": [(lef_area(cell, column), None, "point")]}
        for k, x in enumerate(sh.arcs):
            arc = x.name
            res = tran[k]
            fig[f"sense[{arc}]"] = [(res[tag]["sense"], None, "point") for tag in points]
            for key in TRANSIENT_KEYS:
                fig[f"{key}[{arc}]"] = [(res["p"][key], None, "point"),
                                        (grid_interpolated(res, points, key), None, "grid")]
        for a in sh.inputs:
            # the pin's charge on the first arc it drives (a non-unate pin's first sense)
            k = next(k for k, x in enumerate(sh.arcs) if x.related == a)
            res = tran[k]
            fig[f"input_capacitance[{a}]"] = [
                (0.5 * (res["p"]["input_capacitance_rise"] + res["p"]["input_capacitance_fall"]), None, "point"),
                (pincap_interpolated(res, points, points["p"][0]), None, "pincap")]
        for label, nw in leak.items():
            fig[f"leakage[{label}]"] = [(nw, None, "point")]
        (lo_state, lo), (hi_state, hi) = leakbench.extremes(leak)
        fig["leakage_min"] = [(lo, lo_state, "point")]
        fig["leakage_max"] = [(hi, hi_state, "point")]
        fig["leakage_mean"] = [(sum(leak.values()) / len(leak), None, "point")]
        out[corner] = fig
    return out


def independent_problems(report, independent, column, tol=None):
    """Messages for each figure of a column (parsed report) that is not its independent
    value within INDEPENDENT_TOLERANCE (or whose note differs), and for each figure of
    the report's tables that has no independent value."""
    bad = []
    for corner, refs in independent.items():
        if corner not in report:
            bad.append(f"{corner}: not in the report")
            continue
        unchecked = [k for k in report[corner] if datasheet.base(k) != "when" and k not in refs]
        bad += [f"{corner} {k}: no independent value" for k in unchecked]
        for key, triples in refs.items():
            if key not in report[corner]:
                bad.append(f"{corner} {key}: not in the report")
                continue
            value, note = report[corner][key][column]
            if value is None:
                bad.append(f"{corner} {key}: n/a in the {column} column")
                continue
            for ref, ref_note, check in triples:
                if not independent_within(check, datasheet.kind_of(key), value, ref, tol):
                    bad.append(f"{corner} {key} {column}: report {value}, independent ({check}) {ref}")
                if ref_note is not None and note != ref_note:
                    bad.append(f"{corner} {key} {column}: report state {note}, independent {ref_note}")
    return bad


# ------------------------------------------------------------------ the kit's numbers
KIT_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def _floats(text):
    return [float(x) for x in re.findall(r"[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?\d+)?", text)]


def _blocks(text, head):
    """The bodies of every `head { ... }` in text (head a regular expression), braces
    counted: plain text work, not the datasheet's Liberty parser."""
    out = []
    for m in re.finditer(head + r"\s*\{", text):
        depth, i = 0, m.end() - 1
        while True:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            if depth == 0:
                break
            i += 1
        out.append(text[m.end():i])
    return out


def _table(body, name, two_d=True):
    tab = _blocks(body, rf"\b{name}\s*\(\s*\"[^\"]*\"\s*\)")
    assert len(tab) == 1, f"{len(tab)} {name} tables"
    tab = tab[0]
    out = {"index_1": _floats(re.search(r"index_1\s*\(\s*\"([^\"]*)\"", tab).group(1))}
    if two_d:
        out["index_2"] = _floats(re.search(r"index_2\s*\(\s*\"([^\"]*)\"", tab).group(1))
    rows = [_floats(r) for r in re.findall(r"\"([^\"]*)\"", re.search(r"values\s*\((.*?)\)\s*;", tab, re.S).group(1))]
    out["values"] = rows if two_d else rows[0]
    return out


def _attr(body, name):
    m = re.search(rf"\b{name}\s*:\s*\"?([^\";]*)\"?\s*;", body)
    return m.group(1).strip() if m else None


def kit_numbers(libcorner, kit_cell):
    """The numbers of kit_cell the datasheet's kit column reads from the kit's files,
    read with plain regular expressions (not the datasheet's Liberty parser): every
    timing and internal_power group of every output pin (keyed by related pin; where a
    pin has several timing groups, a non-unate pin's, by related pin and timing_sense,
    'S negative_unate', each with the tables of the internal_power group of its related
    pin and when), every input pin's capacitance and internal_power, the leakage per
    state, the area and the LEF SIZE."""
    lib_path = datasheet.kit_liberty_path(libcorner)
    body = _blocks(lib_path.read_text(), rf'cell\s*\(\s*"{re.escape(kit_cell)}"\s*\)')[0]
    pins = {}
    # pin groups (\b: not the pg_pin groups)
    for name, pin in zip(re.findall(r'\bpin\s*\(\s*"(\w+)"\s*\)\s*\{', body),
                         _blocks(body, r'\bpin\s*\(\s*"\w+"\s*\)')):
        d = {"direction": _attr(pin, "direction")}
        if d["direction"] == "input":
            d["capacitance"] = float(_attr(pin, "capacitance"))
            d["internal_power"] = {}
            for ip in _blocks(pin, r"internal_power\s*\(\s*\)"):
                for edge in ("rise_power", "fall_power"):
                    if re.search(rf"\b{edge}\s*\(", ip):
                        d["internal_power"][edge] = _table(ip, edge, two_d=False)
        else:
            arcs, timings = {}, _blocks(pin, r"timing\s*\(\s*\)")
            rels = [_attr(tm, "related_pin") for tm in timings]
            for rel, tm in zip(rels, timings):
                key = rel if rels.count(rel) == 1 else f"{rel} {_attr(tm, 'timing_sense')}"
                assert key not in arcs, f"{kit_cell} {name}: two timing groups {key}"
                arcs[key] = {"timing_sense": _attr(tm, "timing_sense"), "when": _attr(tm, "when"),
                             "tables": {t: _table(tm, t) for t in KIT_TABLES[:4]}}
            for ip in _blocks(pin, r"internal_power\s*\(\s*\)"):
                rel, when = _attr(ip, "related_pin"), _attr(ip, "when")
                takers = [k for k, a in arcs.items() if k.split()[0] == rel and a["when"] == when]
                assert takers, f"{kit_cell} {name}: internal_power from {rel} when {when} has no timing group"
                for k in takers:
                    arcs[k]["tables"].update({t: _table(ip, t) for t in KIT_TABLES[4:]})
            assert all(len(a["tables"]) == len(KIT_TABLES) for a in arcs.values()), f"{kit_cell} {name}"
            d["arcs"] = arcs
        pins[name] = d
    leak = {w: float(v) for v, w in re.findall(
        r'leakage_power\s*\(\s*\)\s*\{\s*value\s*:\s*([-+0-9.eE ]+);\s*when\s*:\s*"([^"]*)"', body)}
    lef = datasheet.kit_lef_path().read_text()
    size = re.search(rf"MACRO {re.escape(kit_cell)}\n(?:.*\n)*?\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef)
    return {
        "source": {"liberty": f"sky130A/libs.ref/sky130_fd_sc_hd/lib/{lib_path.name}, cell {kit_cell}",
                   "lef": f"sky130A/libs.ref/sky130_fd_sc_hd/lef/{datasheet.kit_lef_path().name}, "
                          f"MACRO {kit_cell} SIZE"},
        "pins": pins,
        "area": float(_attr(body, "area")),
        "cell_leakage_power": float(_attr(body, "cell_leakage_power")),
        "leakage_power_when": leak,
        "lef_size_um": [float(size.group(1)), float(size.group(2))],
    }


def fixture_path(libcorner, kit_cell):
    return FIXTURES / kit_cell / f"{kit_cell}__{libcorner}.json"


def write_kit_fixtures(kit_cell):
    """Used once per kit cell to copy the kit's numbers into tests/fixtures/<kit cell>/
    (see the README there)."""
    (FIXTURES / kit_cell).mkdir(parents=True, exist_ok=True)
    for corner, s in characterise.conventions()["corners"].items():
        text = json.dumps(kit_numbers(s["liberty"], kit_cell), indent=1)
        # one line per list of numbers (a table row, an index)
        text = re.sub(r"\[\s*([-+0-9.eE,\s]+?)\s*\]",
                      lambda m: "[" + ", ".join(m.group(1).replace(",", " ").split()) + "]", text)
        fixture_path(s["liberty"], kit_cell).write_text(text + "\n")


def _segment(index, v):
    k = max(0, min(len(index) - 2, sum(1 for p in index[1:-1] if v > p)))
    return k, (v - index[k]) / (index[k + 1] - index[k])


def _bilinear(ix, iy, values, x, y):
    """Plain bilinear interpolation (linear beyond the ends), written apart from the
    datasheet's so that the kit column is checked by other code."""
    i, u = _segment(ix, x)
    j, w = _segment(iy, y)
    return ((1 - u) * (1 - w) * values[i][j] + u * (1 - w) * values[i + 1][j]
            + (1 - u) * w * values[i][j + 1] + u * w * values[i + 1][j + 1])


def _linear(ix, values, x):
    i, u = _segment(ix, x)
    return (1 - u) * values[i] + u * values[i + 1]


def _label(bits, pins):
    return " ".join(f"{p}={bits[p]}" for p in pins)


def _fixture_holds(when, side):
    """A fixture `when` (None: none; & of literals) at side ({kit pin: 0|1})."""
    if not when:
        return True
    for t in when.split("&"):
        pin = t.strip().lstrip("!")
        if pin not in side or side[pin] != (0 if t.strip().startswith("!") else 1):
            return False
    return True


def kit_arc(numbers, sh, x):
    """The fixture's arc for the sheet's arc x: of the output's arcs from x's pin, those
    whose `when` holds at x's side inputs, and of several, the one of x's sense."""
    side = {sh.kit_pin(p): b for p, b in x.side}
    found = [d for k, d in numbers["pins"][sh.kit_pin(x.output)]["arcs"].items()
             if k.split()[0] == sh.kit_pin(x.related) and _fixture_holds(d["when"], side)]
    if len(found) > 1:
        found = [d for d in found if d["timing_sense"] == x.sense]
    assert len(found) == 1, (x, len(found))
    return found[0]


def kit_expected(numbers, slew, load, sh):
    """The report's kit figures (our pin names), computed from the fixture's numbers."""
    ours = {k: o for o, k in sh.pin_map}
    pins = numbers["pins"]
    out = {"area": numbers["area"]}
    for x in sh.arcs:
        a, arc = x.related, x.name
        d = kit_arc(numbers, sh, x)
        t = d["tables"]
        at = {k: _bilinear(t[k]["index_1"], t[k]["index_2"], t[k]["values"], slew, load) for k in KIT_TABLES}
        out.update({f"{k}[{arc}]": at[k] for k in KIT_TABLES[:4]})
        # the input pin's own energy for the input edge that causes each output edge
        cause = ({"rise": "fall", "fall": "rise"} if d["timing_sense"] == "negative_unate"
                 else {"rise": "rise", "fall": "fall"})
        for edge in ("rise", "fall"):
            e = at[f"{edge}_power"]
            ip = pins[sh.kit_pin(a)]["internal_power"].get(f"{cause[edge]}_power")
            if ip:
                e += _linear(ip["index_1"], ip["values"], slew)
            out[f"{edge}_energy[{arc}]"] = e * 1e3
        out[f"sense[{arc}]"] = d["timing_sense"]
        out[f"when[{arc}]"] = (re.sub(r"\w+", lambda m: ours.get(m.group(0), m.group(0)), d["when"])
                               if d["when"] else datasheet.ANY)
    for a in sh.inputs:
        out[f"input_capacitance[{a}]"] = pins[sh.kit_pin(a)]["capacitance"]
    states = {}
    for when, nw in numbers["leakage_power_when"].items():
        bits = {ours[t.lstrip("!")]: 0 if t.startswith("!") else 1 for t in when.split("&")}
        states[_label(bits, sh.inputs)] = nw
    for label, nw in states.items():
        out[f"leakage[{label}]"] = nw
    lo = min(states, key=states.get)
    hi = max(states, key=states.get)
    out["leakage_min"], out["leakage_min#"] = states[lo], lo
    out["leakage_max"], out["leakage_max#"] = states[hi], hi
    out["leakage_mean"] = numbers["cell_leakage_power"]
    return out


def kit_problems(report, slew, load, sh):
    """Messages for each kit-column figure that is not the fixture's number (within
    KIT_TOLERANCE, the report's 4 significant digits), and for each row of the kit
    column the fixtures do not give."""
    bad = []
    for corner, s in characterise.conventions()["corners"].items():
        if corner not in characterise.conventions()["liberty_corners"]:
            continue
        fx = fixture_path(s["liberty"], sh.kit_cell)
        if not fx.is_file():
            bad.append(f"{corner}: no fixture {fx.name}")
            continue
        expected = kit_expected(json.loads(fx.read_text()), slew, load, sh)
        bad += [f"{corner} {key}: no kit number" for key in report[corner] if key not in expected]
        for key, ref in expected.items():
            if key.endswith("#"):
                continue
            value, note = report[corner][key]["kit"]
            if value is None or not kit_within(datasheet.kind_of(key), value, ref):
                bad.append(f"{corner} {key} kit: report {value}, kit's files {ref}")
            if f"{key}#" in expected and note != expected[f"{key}#"]:
                bad.append(f"{corner} {key} kit: report state {note}, kit's files {expected[key + '#']}")
    return bad


# ------------------------------------------------------------------ damage helpers
def with_rows(report, section, keys):
    """A copy of a parsed report in which the rows keys of section are copies (a damage
    changes those); every other row is the report's own, which no check changes. A whole
    deep copy per damaged figure took most of the damage tests' time."""
    out = dict(report)
    out[section] = dict(report[section])
    for key in keys:
        out[section][key] = dict(report[section][key])
    return out


def damaged(report, section, key, column="ours", factor=None, value=None):
    out = with_rows(report, section, [key])
    v, note = out[section][key][column]
    out[section][key][column] = (v * factor if factor is not None else value, note)
    return out


def swapped(report, section, key_a, key_b, column="ours", keep_notes=False):
    out = with_rows(report, section, [key_a, key_b])
    a, b = out[section][key_a][column], out[section][key_b][column]
    if keep_notes:
        out[section][key_a][column], out[section][key_b][column] = (b[0], a[1]), (a[0], b[1])
    else:
        out[section][key_a][column], out[section][key_b][column] = b, a
    return out


def rise_fall_pairs(sh):
    out = []
    for x in sh.arcs:
        arc = x.name
        out += [(f"cell_rise[{arc}]", f"cell_fall[{arc}]"), (f"rise_transition[{arc}]", f"fall_transition[{arc}]"),
                (f"rise_energy[{arc}]", f"fall_energy[{arc}]")]
    return out


def pin_rows(sh, pin):
    """The report keys that belong to one input pin: its arcs' rows (arc by arc) and its
    capacitance."""
    return [[f"{key}[{x.name}]" for key in ("sense",) + TRANSIENT_KEYS] for x in sh.arcs if x.related == pin]


def pin_pairs(sh, p, q):
    """The rows of input pins p and q paired: their arcs in order (a pin with more arcs,
    a non-unate one, pairs its first ones), row by row, and their capacitances."""
    pairs = [(a, b) for ra, rb in zip(pin_rows(sh, p), pin_rows(sh, q)) for a, b in zip(ra, rb)]
    return pairs + [(f"input_capacitance[{p}]", f"input_capacitance[{q}]")]


def pin_swapped(report, section, sh, p, q, column):
    """Every row of input pin p swapped with the same row of pin q, in one column."""
    pairs = pin_pairs(sh, p, q)
    out = with_rows(report, section, [k for pair in pairs for k in pair])
    for kp, kq in pairs:
        out[section][kp][column], out[section][kq][column] = report[section][kq][column], report[section][kp][column]
    return out


def flipped_sense(report, section, key, column):
    out = with_rows(report, section, [key])
    v, note = out[section][key][column]
    out[section][key][column] = ({"negative_unate": "positive_unate"}.get(v, "negative_unate"), note)
    return out


def numeric_keys(report, section, column):
    return [k for k, row in report[section].items() if isinstance(row[column][0], float)]


# ------------------------------------------------------------------ 1. committed = regenerated
def test_report_has_every_section_and_figure(built):
    parsed = built["parsed"]
    sh = built["sheet"]
    c = characterise.conventions()
    assert list(parsed) == [datasheet.HEADLINE] + list(c["liberty_corners"])
    assert list(parsed[datasheet.HEADLINE]) == [k for k, _ in datasheet.HEADLINE_ROWS]
    want = [k for k, _ in datasheet.rows(sh)]
    assert len([k for k in want if k.startswith("leakage[")]) == 2 ** len(sh.inputs)
    assert len([k for k in want if k.startswith("cell_rise[")]) == len(sh.arcs) >= len(sh.inputs)
    for corner in c["liberty_corners"]:
        rows = parsed[corner]
        assert list(rows) == want, corner
        assert datasheet.kit_liberty_path(c["corners"][corner]["liberty"]).is_file(), corner
        for key, row in rows.items():
            assert row["unit"] == datasheet.UNIT[datasheet.kind_of(key)]
            for col in datasheet.COLUMNS:
                v = row[col][0]
                assert v is not None, f"{corner} {key}: the {col} column is n/a"
                assert isinstance(v, str) or math.isfinite(v), f"{corner} {key} {col}"


def test_report_text_is_deterministic_and_pathless(built):
    text = built["text"]
    assert text == datasheet.render(built["data"])
    assert str(paths.ROOT) not in text and "/opt" not in text and "PDK_ROOT" not in text
    assert not re.search(r"\b20\d\d-\d\d-\d\d\b", text), "a date in the report"


def test_committed_report_equals_regenerated(committed_text, committed, built):
    assert datasheet.compare_reports(committed, built["parsed"]) == []
    assert datasheet.compare_changes(datasheet.parse_changes(committed_text),
                                     datasheet.parse_changes(built["text"])) == []


def test_committed_report_names_todays_run(committed_text, built):
    """The committed report's run line names `make update-reports` and the digest of the
    inputs its figures are made from as they are today (provenance.stale), the same
    digest the regenerated report names; without the line, or with one input changed,
    it is stale."""
    from plankstack import provenance
    files = datasheet.report_inputs(built["sheet"])
    assert provenance.stale(committed_text, datasheet.UPDATE, files) == []
    assert provenance.read(built["text"])["digest"] == provenance.read(committed_text)["digest"]
    assert provenance.stale(provenance.without(committed_text), datasheet.UPDATE, files)
    assert provenance.stale(committed_text, datasheet.UPDATE, files[:-1])
    assert provenance.stale(committed_text, "make reports", files)


def test_missing_report_fails(tmp_path, cell):
    with pytest.raises(FileNotFoundError, match="missing"):
        datasheet.load_report(tmp_path / f"{cell}.md")


def swap_damages(report, sh, section, column, limit):
    """{name: damaged copy} of every swap a check must catch in one column: each
    rise/fall pair, leakage min/max (values only), every pair of input pins (all their
    rows), where the swap matters to that check (swap_matters)."""
    out = {}
    for a, b in rise_fall_pairs(sh):
        if swap_matters(report, section, column, [(a, b)], limit):
            out[f"{a}/{b}"] = swapped(report, section, a, b, column)
    if swap_matters(report, section, column, [("leakage_min", "leakage_max")], limit):
        out["leakage min/max"] = swapped(report, section, "leakage_min", "leakage_max", column, keep_notes=True)
    for p, q in itertools.combinations(sh.inputs, 2):
        if swap_matters(report, section, column, pin_pairs(sh, p, q), limit):
            out[f"pins {p}/{q}"] = pin_swapped(report, section, sh, p, q, column)
    return out


def test_swap_damages_cover_the_swaps(committed, built):
    """The swaps the damage tests must see are not few: at the limits of the
    independent checks (the tightest of them: the grid's 0.5 % or 0.25 ps for times) in
    the ours and flow columns, and at the kit column's rounding tolerance, every pin
    pair, leakage min/max and at least half of the rise/fall pairs of each corner
    matter."""
    sh = built["sheet"]
    for corner in characterise.conventions()["liberty_corners"]:
        for column, limit in [(c, independent_limit) for c in CHECKED] + [("kit", kit_limit)]:
            names = swap_damages(committed, sh, corner, column, limit)
            pins = [n for n in names if n.startswith("pins ")]
            rf = [n for n in names if "/" in n and not n.startswith(("pins ", "leakage"))]
            assert len(pins) == len(list(itertools.combinations(sh.inputs, 2))), (corner, column, pins)
            assert 2 * len(rf) >= len(rise_fall_pairs(sh)), (corner, column, rf)
            assert "leakage min/max" in names, (corner, column)


def test_distinct_is_twice_the_limit():
    lim = lambda kind, ref: 0.01 * ref      # noqa: E731
    # the limit is taken at the larger figure: 2 x 1 % x 1.021 = 0.02042
    assert distinct("time", 1.0, 1.0 + 0.021, lim)
    assert not distinct("time", 1.0, 1.0 + 0.0199, lim)
    assert distinct("text", "negative_unate", "positive_unate", lim)
    assert not distinct("text", "negative_unate", "negative_unate", lim)


def test_damaged_committed_report_fails_regeneration_check(committed, built):
    regenerated = built["parsed"]
    sh = built["sheet"]
    missed = []
    for section, rows in committed.items():
        for column in datasheet.COLUMNS:
            for key in numeric_keys(committed, section, column):
                for factor in (2.0, 0.5):
                    if not datasheet.compare_reports(damaged(committed, section, key, column, factor), regenerated):
                        missed.append((section, key, column, factor))
            for key in [k for k in rows if datasheet.base(k) == "sense"]:
                if not datasheet.compare_reports(flipped_sense(committed, section, key, column), regenerated):
                    missed.append((section, key, column, "sense"))
            if section == datasheet.HEADLINE:
                continue
            for name, copy_ in swap_damages(committed, sh, section, column, regeneration_limit).items():
                if not datasheet.compare_reports(copy_, regenerated):
                    missed.append((section, column, name))
    assert missed == []


# ------------------------------------------------------------------ 2. ours and flow = independent sims
@pytest.mark.parametrize("column", CHECKED)
def test_committed_figures_match_independent_simulations(committed, benches, built, column):
    ind = independent_figures(benches, built["sheet"], column)
    assert independent_problems(committed, ind, column) == []


@pytest.mark.parametrize("column", CHECKED)
def test_regenerated_figures_match_independent_simulations(built, benches, column):
    ind = independent_figures(benches, built["sheet"], column)
    assert independent_problems(built["parsed"], ind, column) == []


@pytest.mark.parametrize("column", CHECKED)
def test_when_sets_the_side_inputs_that_sensitise_the_arc(built, column):
    """Each arc's `when` sets every other input, and in that state the output follows
    the arc's pin (the function of the cell the column is about)."""
    sh = built["sheet"]
    bad = []
    for corner, entry in built["data"]["corners"].items():
        for x in sh.arcs:
            a, y = x.related, x.output
            when = entry[column][f"when[{x.name}]"]
            try:
                side = side_inputs(when, a, sh.inputs)
            except AssertionError as e:
                bad.append(f"{corner} {column}: {e}")
                continue
            fn = sh.function(y)
            lo, hi = characterise.evaluate(fn, {**side, a: 0}), characterise.evaluate(fn, {**side, a: 1})
            if lo == hi:
                bad.append(f"{corner} {column} {x.name}: `when` {when} does not sensitise the arc")
            # a non-unate pin's arcs: each `when` sensitises its own sense
            elif ("positive_unate" if hi > lo else "negative_unate") != x.sense:
                bad.append(f"{corner} {column} {x.name}: `when` {when} sensitises the other sense")
    assert bad == []


def test_when_check_refuses_a_wrong_state():
    """side_inputs refuses a `when` that leaves an input unset or sets the arc's own
    pin; the sensitisation check sees a state in which the pin does not matter."""
    with pytest.raises(AssertionError):
        side_inputs("B&C", "A", ("A", "B", "C", "D"))
    with pytest.raises(AssertionError):
        side_inputs("A&B&C&D", "A", ("A", "B", "C", "D"))
    side = side_inputs("B&!C&D", "A", ("A", "B", "C", "D"))
    fn = "!(A&B&C&D)"
    assert characterise.evaluate(fn, {**side, "A": 0}) == characterise.evaluate(fn, {**side, "A": 1})


@pytest.mark.parametrize("column", CHECKED)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_is_caught(committed, benches, built, column, factor):
    ind = independent_figures(benches, built["sheet"], column)
    missed = [(corner, key) for corner in ind for key in numeric_keys(committed, corner, column)
              if not independent_problems(damaged(committed, corner, key, column, factor), ind, column)]
    assert missed == []


@pytest.mark.parametrize("column", CHECKED)
def test_unate_sense_flip_is_caught(committed, benches, built, column):
    ind = independent_figures(benches, built["sheet"], column)
    missed = [(corner, key) for corner in ind for key in committed[corner] if datasheet.base(key) == "sense"
              if not independent_problems(flipped_sense(committed, corner, key, column), ind, column)]
    assert missed == []


@pytest.mark.parametrize("column", CHECKED)
def test_swaps_are_caught(committed, benches, built, column):
    """Rise and fall swapped (each pair of each arc), leakage min and max swapped (the
    values, and with their states), every row of one input pin swapped with another
    pin's (every pair of pins): each is caught at every corner, where the swap matters
    to the tightest check (swap_matters; test_swap_damages_cover_the_swaps shows that
    is nearly every swap)."""
    sh = built["sheet"]
    ind = independent_figures(benches, sh, column)
    missed = []
    for corner in ind:
        damages = swap_damages(committed, sh, corner, column, independent_limit)
        damages["leakage min/max with states"] = swapped(committed, corner, "leakage_min", "leakage_max", column)
        missed += [(corner, name) for name, copy_ in damages.items()
                   if not independent_problems(copy_, ind, column)]
    assert missed == []


# ------------------------------------------------------------------ 3. kit column = kit files
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("kit_cell", KIT_CELLS)
def test_kit_fixtures_are_the_kit_numbers(cells_built, corner, kit_cell):
    libcorner = characterise.conventions()["corners"][corner]["liberty"]
    assert datasheet.kit_liberty_path(libcorner).is_file(), f"the kit's Liberty at {libcorner} is missing"
    assert json.loads(fixture_path(libcorner, kit_cell).read_text()) == kit_numbers(libcorner, kit_cell)


def test_kit_column_is_the_kit_numbers(committed, built):
    slew, load = datasheet.operating_point()
    assert kit_problems(committed, slew, load, built["sheet"]) == []
    assert kit_problems(built["parsed"], slew, load, built["sheet"]) == []


def test_damaged_kit_column_is_caught(committed, built):
    slew, load = datasheet.operating_point()
    sh = built["sheet"]
    corners = [c for c in committed if c != datasheet.HEADLINE]
    missed = [(corner, key, f) for corner in corners for key in numeric_keys(committed, corner, "kit")
              for f in (2.0, 0.5) if not kit_problems(damaged(committed, corner, key, "kit", f), slew, load, sh)]
    missed += [(corner, key) for corner in corners for key in committed[corner] if datasheet.base(key) == "sense"
               if not kit_problems(flipped_sense(committed, corner, key, "kit"), slew, load, sh)]
    for corner in corners:
        damages = swap_damages(committed, sh, corner, "kit", kit_limit)
        damages["leakage min/max with states"] = swapped(committed, corner, "leakage_min", "leakage_max", "kit")
        missed += [(corner, name) for name, copy_ in damages.items() if not kit_problems(copy_, slew, load, sh)]
    assert missed == []


# ------------------------------------------------------------------ 4. headline
def headline_problems(report, sh):
    """The headline section against the headline corner's own rows, in every column."""
    head = characterise.conventions()["headline_corner"]
    h, t = report[datasheet.HEADLINE], report[head]
    bad = []
    delays = [f"cell_{e}[{x.name}]" for x in sh.arcs for e in ("rise", "fall")]
    for col in datasheet.COLUMNS:
        if t["area"][col][0] is None:
            continue
        worst = max(delays, key=lambda k: t[k][col][0])
        edge, arc = worst[len("cell_"):].rstrip("]").split("[")
        want = {"area": (t["area"][col][0], None), "leakage_mean": (t["leakage_mean"][col][0], None),
                "worst_delay": (t[worst][col][0], f"{arc} {edge}")}
        for key, (value, note) in want.items():
            if h[key][col][0] != value:
                bad.append(f"headline {key} {col}: {h[key][col][0]}, the {head} table says {value}")
            if note and h[key][col][1] != note:
                bad.append(f"headline {key} {col}: at {h[key][col][1]}, the {head} table's worst is {note}")
    return bad


def test_headline_is_the_headline_corner(committed, built):
    assert headline_problems(committed, built["sheet"]) == []
    assert headline_problems(built["parsed"], built["sheet"]) == []


def test_damaged_headline_is_caught(committed, built):
    sh = built["sheet"]
    missed = [(key, col, f) for key, _ in datasheet.HEADLINE_ROWS for col in datasheet.COLUMNS for f in (2.0, 0.5)
              if not headline_problems(damaged(committed, datasheet.HEADLINE, key, col, f), sh)]
    for col in datasheet.COLUMNS:
        other = copy.deepcopy(committed)
        v, note = other[datasheet.HEADLINE]["worst_delay"][col]
        other[datasheet.HEADLINE]["worst_delay"][col] = (v, note.replace("rise", "fall") if "rise" in note
                                                         else note.replace("fall", "rise"))
        if not headline_problems(other, sh):
            missed.append(("worst_delay note", col))
    assert missed == []


# ------------------------------------------------------------------ 5. what changed
CHANGES = {c: yaml.safe_load(datasheet.changes_path(c).read_text()) for c in CELLS
           if datasheet.changes_path(c).is_file()}


def change_problems(report_text, changes, sh):
    """The What changed table of a report against the history file (every figure it
    records, before) and the report's own corner tables (now), and the worst edge of
    each arc at the headline corner no slower than before."""
    table = datasheet.parse_changes(report_text)
    report = datasheet.parse_report(report_text)
    tol = datasheet.liberty_tolerance()
    bad = []
    for corner, before in changes["before"].items():
        rows = table.get(corner, {})
        want = dict(before)
        for x in sh.arcs:
            arc = x.name
            if f"cell_rise[{arc}]" in before and f"cell_fall[{arc}]" in before:
                want[f"worst_delay[{arc}]"] = max(before[f"cell_rise[{arc}]"], before[f"cell_fall[{arc}]"])
        for key, value in want.items():
            if key not in rows:
                bad.append(f"changes {corner} {key}: not in the What changed table")
                continue
            if rows[key]["before"] != value:
                bad.append(f"changes {corner} {key}: before {rows[key]['before']}, the history says {value}")
            if datasheet.base(key) == "worst_delay":
                arc = key[len("worst_delay["):-1]
                now = max(report[corner][f"cell_{e}[{arc}]"]["ours"][0] for e in ("rise", "fall"))
            else:
                now = report[corner][key]["ours"][0]
            if not datasheet.within(datasheet.kind_of(key), rows[key]["after"], now, tol):
                bad.append(f"changes {corner} {key}: now {rows[key]['after']}, the {corner} table says {now}")
    head = characterise.conventions()["headline_corner"]
    for x in sh.arcs:
        arc = x.name
        before = changes["before"].get(head, {})
        if f"cell_rise[{arc}]" not in before:
            continue
        was = max(before[f"cell_rise[{arc}]"], before[f"cell_fall[{arc}]"])
        now = max(report[head][f"cell_{e}[{arc}]"]["ours"][0] for e in ("rise", "fall"))
        if now > was:
            bad.append(f"{head} {arc}: worst-edge delay {now} ns, slower than before ({was} ns)")
    return bad


@pytest.mark.parametrize("changed", sorted(CHANGES))
def test_what_changed_is_reported_and_no_slower(changed, sheets, leakage, flow_libs):
    sh = sheets[changed]
    _, path = datasheet.report_paths(changed)
    assert change_problems(datasheet.load_report(path), CHANGES[changed], sh) == []
    regenerated = datasheet.render(datasheet.build(sh, leakage=leakage, flow_libs=flow_libs[sh.kit_cell]))
    assert change_problems(regenerated, CHANGES[changed], sh) == []


def _with_figure(text, corner, key, value):
    """The report text with one figure of our column in one corner's table replaced."""
    out, section = [], None
    for line in text.splitlines():
        if line.startswith("## "):
            m = re.match(r"^##\s+(\w+):", line)
            section = m.group(1) if m else None
        if section == corner and f"| `{key}` |" in line:
            cells = line.split("|")
            cells[4] = f" {value:.4g} "
            line = "|".join(cells)
        out.append(line)
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("changed", sorted(CHANGES))
def test_slower_worst_edge_or_wrong_history_is_caught(changed, sheets):
    """A copy of the report whose worst edge at the headline corner got 0.1 ps slower
    than before fails, and so does one whose What changed table misstates a figure."""
    sh = sheets[changed]
    _, path = datasheet.report_paths(changed)
    text = datasheet.load_report(path)
    head = characterise.conventions()["headline_corner"]
    before = CHANGES[changed]["before"][head]
    missed = []
    for x in sh.arcs:
        arc = x.name
        if f"cell_rise[{arc}]" not in before:
            continue
        was = max(before[f"cell_rise[{arc}]"], before[f"cell_fall[{arc}]"])
        for edge in ("rise", "fall"):
            slower = _with_figure(text, head, f"cell_{edge}[{arc}]", was + 0.0001)
            if not any("slower than before" in m for m in change_problems(slower, CHANGES[changed], sh)):
                missed.append((arc, edge))
    history = copy.deepcopy(CHANGES[changed])
    key = next(iter(history["before"][head]))
    history["before"][head][key] *= 2
    if not change_problems(text, history, sh):
        missed.append(("history", key))
    assert missed == []


def test_changes_history_names_report_figures(sheets):
    """Each history file records figures the report has, at its corners."""
    for cell, changes in CHANGES.items():
        keys = {k for k, _ in datasheet.rows(sheets[cell])}
        assert set(changes["before"]) <= set(characterise.conventions()["liberty_corners"]), cell
        for corner, before in changes["before"].items():
            assert set(before) <= keys, (cell, corner, set(before) - keys)
            assert before, (cell, corner)


# ------------------------------------------------------------------ 6. tolerance limits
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


def test_text_figures_must_be_equal():
    tol = datasheet.liberty_tolerance()
    assert datasheet.within("text", "negative_unate", "negative_unate", tol)
    assert not datasheet.within("text", "positive_unate", "negative_unate", tol)
    assert not independent_within("point", "text", "positive_unate", "negative_unate")


@pytest.mark.parametrize("key", ["area", "cell_rise[A>Y]", "rise_energy[A>Y]", "input_capacitance[A]",
                                 "leakage[A=0]", "leakage_min", "leakage_mean", "worst_delay"])
def test_compare_reports_limits_per_figure(key):
    """compare_reports applies the limit figure by figure, in each column."""
    kind = datasheet.kind_of(key)
    ref = {"time": 0.05, "energy": 30.0, "leakage": 0.01, "capacitance": 0.009, "area": 10.0}[kind]
    note = "A=0" if key in datasheet.NOTED else None
    base = {"tt": {key: {"unit": datasheet.UNIT[kind], **{c: (ref, note) for c in datasheet.COLUMNS}}}}
    limit = _liberty_limit(kind, ref)
    for column in datasheet.COLUMNS:
        for sign in (+1, -1):
            past = damaged(base, "tt", key, column, value=ref + sign * limit * 1.01)
            inside = damaged(base, "tt", key, column, value=ref + sign * limit * 0.99)
            assert datasheet.compare_reports(past, base), (column, sign)
            assert datasheet.compare_reports(inside, base) == [], (column, sign)
    if note:
        other = copy.deepcopy(base)
        other["tt"][key]["ours"] = (ref, "A=1")
        assert datasheet.compare_reports(other, base)


INDEPENDENT_CASES = [(check, kind, ref) for check, kinds in INDEPENDENT_TOLERANCE.items() for kind in kinds
                     for ref in {"time": (0.08, 0.02), "energy": (38.0, -22.0, 5.0), "leakage": (0.0045, 5e-9),
                                 "capacitance": (0.009,), "area": (10.0096,)}[kind]]


@pytest.mark.parametrize("check,kind,ref", INDEPENDENT_CASES)
def test_independent_tolerance_limits(check, kind, ref):
    t = INDEPENDENT_TOLERANCE[check][kind]
    limit = max(t["relative"] * abs(ref), t["absolute"])
    for sign in (+1, -1):
        assert not independent_within(check, kind, ref + sign * limit * 1.01, ref), (sign, "past")
        assert independent_within(check, kind, ref + sign * limit * 0.99, ref), (sign, "inside")


def test_independent_problems_checks_states_and_coverage():
    report = {"tt": {"leakage_min": {"unit": "nW", "ours": (0.0014, "A=0"), "flow": (0.001, "A=0"),
                                     "kit": (None, None)}}}
    assert independent_problems(report, {"tt": {"leakage_min": [(0.0014, "A=0", "point")]}}, "ours") == []
    assert independent_problems(report, {"tt": {"leakage_min": [(0.0014, "A=1", "point")]}}, "ours")
    assert independent_problems(report, {"tt": {"leakage_min": [(0.0014, None, "point")]}}, "ours") == []
    # a figure of the report with no independent value is a problem
    assert independent_problems(report, {"tt": {}}, "ours")
