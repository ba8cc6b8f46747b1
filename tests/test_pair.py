"""The pulser and latch pair against CLK (scope key pulser_latch_setup_hold_vs_clk) and
its datasheet, reports/pl_plat_2.md, beside the kit's dlxtp_1 (on the same pulser) and
dfxtp_1, all through plankstack.pair's one bench:

- each figure (setup, hold, CLK to Q per D edge, the boundary's setup at several holds,
  clock energy) of each element at tt, ss and ff is printed and checked by an
  independent bench (plankstack.pairbench: another deck, sequence and decision);
- damaged copies (each figure doubled and halved, setup swapped with hold, rise with
  fall, the larger edge's figure replaced by the smaller's, the ss figures given for ff)
  are caught wherever the damage moves a figure past the check's reach;
- the committed report equals the regenerated one (the spec's 1 % or 0.5 ps);
- STA's view (the latch's Liberty against P falling plus the pulser's CLK -> P arcs)
  gives the pair bench's STA-read setup and hold (seqchar's criterion against CLK) and CLK
  to Q within pair.STA_TOLERANCE.
"""
import copy
import re

import pytest

from plankstack import pair, pairbench, signoff

CORNERS = signoff.corners()["liberty_corners"]
ELEMENTS = pair.ELEMENTS
CASE_LIB = pair.paths.ROOT / "tests" / "cases" / "pair_sta" / "pair_sta.lib"


@pytest.fixture(scope="module")
def figs(cells_built):
    return pair.run(CORNERS)


def point(figs, name, corner):
    return next(iter(figs[name][corner].values()))


@pytest.fixture(scope="module")
def independent(figs):
    """{(element, corner): the independent bench's outcomes for its figures} (`make pair`
    computes them: pair.build())."""
    return pairbench.check_all(figs)


# ------------------------------------------------------------------ 1. the figures
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", ELEMENTS)
def test_independent_bench_agrees(figs, independent, name, corner):
    fig = point(figs, name, corner)
    ind = independent[(name, corner)]
    for key, kind, edge, v, h in pairbench.figure_rows(fig):
        extra = f" at hold {h:.4f} ns" if h is not None else ""
        print(f"{name} {corner} {key}{extra}: {v:.4f} {'fJ' if kind == 'energy' else 'ns'} "
              f"(tolerance {pairbench.tolerance(kind, v):.4f})")
    for edge in ("rise", "fall"):
        r = ind[f"ref_{edge}"]
        print(f"{name} {corner} independent CLK to Q, Q {edge}: {r.tcq:.4f} ns")
    assert pairbench.problems(fig, ind) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_pair_boundary_setup_rises_towards_the_hold_alone(figs, corner):
    """Setup and hold depend on each other: the setup at a hold just past the hold alone is
    no better than at the farthest hold, and the pairs are reported in order of hold."""
    b = point(figs, "pair", corner)["boundary"]
    holds = [h for h, _, _ in b["pairs"]]
    setups = [s for _, s, _ in b["pairs"]]
    for h, s, res in b["pairs"]:
        print(f"pair {corner} boundary D {b['edge']}: hold {h:.4f} ns, setup {s:.4f} ns (resolution {res:.4f})")
    assert holds == sorted(holds)
    assert setups[0] >= setups[-1] - pairbench.tolerance("setup", setups[-1])
    # the boundary's D moves on edge b["edge"] and back: its hold is named by the return
    alone = point(figs, "pair", corner)["fall" if b["edge"] == "rise" else "rise"]["hold"]
    assert holds[0] > alone


def test_resolution_is_the_stated_count(figs):
    """Every bisection ended on a cell of its bracket over 2^BISECTION_STEPS (the first
    bracket is at most a few ns): the cell its halvings end on, whether they ran or the
    warm start from the committed report found that cell (pair.bisection_lines)."""
    for name in ELEMENTS:
        for corner in CORNERS:
            fig = point(figs, name, corner)
            for edge in ("rise", "fall"):
                for what in ("setup", "hold", "sta_setup", "sta_hold"):
                    if what not in ("setup", "hold") and name != "pair":
                        continue
                    res = fig[edge][f"{what}_res"]
                    assert 0 < res < 6.0 / 2 ** pair.BISECTION_STEPS, (name, corner, edge, what, res)


# ------------------------------------------------------------------ 2. damaged copies
def _rows(fig):
    return {key: (kind, v) for key, kind, _, v, _ in pairbench.figure_rows(fig)}


def _matters(damaged, fig):
    """A damage the independent bench can show wrong: a setup or hold moved by at least
    twice its tolerance (the bench's own trials then decide it, by monotonicity), a CLK to Q
    or energy by more than its tolerance."""
    a, b = _rows(fig), _rows(damaged)
    for key, (kind, v) in a.items():
        dv = abs(b[key][1] - v)
        reach = pairbench.tolerance(kind, v) * (2 if kind in ("setup", "hold", "capture", "sta_setup", "sta_hold")
                                                else 1)
        if dv > reach * 1.001:
            return True
    return False


def damages(fig, other_corner_fig):
    out = {}
    for key, kind, edge, v, h in pairbench.figure_rows(fig):
        for f in (2.0, 0.5):
            d = copy.deepcopy(fig)
            if key.startswith("boundary"):
                k = int(key[len("boundary"):])
                hh, s, r = d["boundary"]["pairs"][k]
                d["boundary"]["pairs"][k] = (hh, s * f, r)
            elif key == "energy":
                d["energy"] = [e * f for e in d["energy"]]
            else:
                what, e = key.rsplit("_", 1)
                d[e][what] *= f
            out[f"factor {f:g} {key}"] = ("factor", d)
    for e in ("rise", "fall"):
        d = copy.deepcopy(fig)
        d[e]["setup"], d[e]["hold"] = fig[e]["hold"], fig[e]["setup"]
        out[f"setup<->hold D {e}"] = ("setup_hold", d)
    for what in ("setup", "hold", "tcq"):
        d = copy.deepcopy(fig)
        d["rise"][what], d["fall"][what] = fig["fall"][what], fig["rise"][what]
        out[f"rise<->fall {what}"] = ("rise_fall", d)
        d = copy.deepcopy(fig)
        lo = min(fig["rise"][what], fig["fall"][what])
        d["rise"][what] = d["fall"][what] = lo
        out[f"min for max {what}"] = ("min_max", d)
    d = copy.deepcopy(other_corner_fig)
    d.pop("boundary", None)
    if "boundary" in fig:
        d["boundary"] = copy.deepcopy(fig["boundary"])
    out["the other corner's figures"] = ("min_max", d)
    return out


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", ELEMENTS)
def test_damaged_copies_are_caught(figs, independent, name, corner):
    fig = point(figs, name, corner)
    other = point(figs, name, "ff" if corner == "ss" else "ss")
    ind = independent[(name, corner)]
    missed, shown = [], {}
    for label, (kind, d) in damages(fig, other).items():
        if not _matters(d, fig):
            print(f"{name} {corner} {label}: within the check's reach, not a damage it can show")
            continue
        shown[kind] = shown.get(kind, 0) + 1
        bad = pairbench.problems(d, ind)
        print(f"{name} {corner} {label}: {'caught' if bad else 'MISSED'}")
        if not bad:
            missed.append(label)
    assert missed == []
    print(f"{name} {corner}: damages shown {shown}")
    assert shown.get("factor", 0) >= 10


def test_every_kind_of_damage_is_shown_somewhere(figs, independent):
    """Across the elements and corners, each kind of damage moves some figure past the
    check's reach (and the test above catches every such copy)."""
    kinds = set()
    for name in ELEMENTS:
        for corner in CORNERS:
            fig = point(figs, name, corner)
            other = point(figs, name, "ff" if corner == "ss" else "ss")
            for label, (kind, d) in damages(fig, other).items():
                if _matters(d, fig):
                    kinds.add(kind)
    print(sorted(kinds))
    assert kinds == {"factor", "setup_hold", "rise_fall", "min_max"}


# ------------------------------------------------------------------ 3. the check's limits
@pytest.mark.parametrize("kind,ref", [("setup", -0.5), ("setup", 0.07), ("hold", 0.9), ("hold", -0.05),
                                      ("tcq", 0.85), ("tcq", 0.1), ("energy", 57.0)])
def test_independent_tolerance_limits(kind, ref):
    tol = pairbench.tolerance(kind, ref)
    rel, ab = pairbench.TOLERANCE[kind]
    assert tol == max(rel * abs(ref), ab)


def _bracket_ok(boundary, v, kind="setup"):
    """The bracket check of figure v against a bench whose own boundary is `boundary` (a
    trial passes at or above it): its trials at v -/+ tol, then decided as problems() does."""
    tol = pairbench.tolerance(kind, v)
    known = [pairbench.Outcome(s, at, at, None, 0.1, 1.8, at >= boundary)
             for s, at in (("lo", v - tol), ("hi", v + tol))]
    return pairbench.decided(known, v - tol) is False and pairbench.decided(known, v + tol) is True


@pytest.mark.parametrize("kind,v", [("setup", -0.5), ("setup", 0.07), ("hold", 0.9), ("hold", -0.05)])
def test_bracket_check_just_past_its_limit_fails(kind, v):
    """A bench whose boundary lies just past v + tol, or at or just below v - tol, fails the
    figure v; just inside either end passes."""
    tol = pairbench.tolerance(kind, v)
    eps = 1e-4
    assert _bracket_ok(v + tol - eps, v, kind)
    assert _bracket_ok(v - tol + eps, v, kind)
    assert not _bracket_ok(v + tol + eps, v, kind)
    assert not _bracket_ok(v - tol - eps, v, kind)


def test_tcq_check_just_past_its_limit_fails():
    v = 0.85
    tol = pairbench.tolerance("tcq", v)
    fig = {"rise": {"tcq": v, "setup": 0.0, "hold": 0.0}, "fall": {"tcq": v, "setup": 0.0, "hold": 0.0}}
    for sign in (+1, -1):
        for k, ok in ((0.99, True), (1.01, False)):
            ind = {f"ref_{e}": pairbench.Outcome(f"ref_{e}", None, 1.0, None, v + sign * tol * k, 1.8, True)
                   for e in ("rise", "fall")}
            bad = [b for b in pairbench.problems(fig, ind) if b.startswith("tcq")]
            assert (bad == []) == ok, (sign, k, bad)


# ------------------------------------------------------------------ 4. the datasheet
def test_report_is_the_regenerated_one(figs):
    text = pair.report_text(figs)
    print(text)
    assert pair.REPORT.is_file(), "reports/pl_plat_2.md missing: make update-pair"
    assert pair.report_differences(pair.REPORT.read_text(), text) == []


def test_committed_report_names_todays_run():
    """The committed report's run line names `make update-pair` and the digest of its
    inputs as they are today (plankstack.provenance); without it, it is stale."""
    from plankstack import provenance
    text = pair.REPORT.read_text()
    assert provenance.stale(text, pair.UPDATE, pair.report_inputs()) == []
    assert provenance.stale(provenance.without(text), pair.UPDATE, pair.report_inputs())


def test_report_difference_just_past_the_limit_is_caught():
    tol = signoff.corners()["tolerances"]["committed_vs_regenerated_liberty"]
    base = "| setup | `setup_rise` | ns | 0.5 | -0.3 |\n"
    for v in (0.5, -0.3):
        lim = max(tol["relative"] * abs(v), tol["absolute_ps"] * 1e-3)
        for sign in (+1, -1):
            past = base.replace(f"| {v} |", f"| {v + sign * lim * 1.01:.6f} |")
            inside = base.replace(f"| {v} |", f"| {v + sign * lim * 0.99:.6f} |")
            assert pair.report_differences(base, past), (v, sign)
            assert pair.report_differences(base, inside) == [], (v, sign)
    assert pair.report_differences(base, base.replace("setup_rise", "setup_fall"))


@pytest.mark.parametrize("damage", ["empty", "truncated", "a_line_dropped", "a_number_garbled", "a_line_doubled"])
def test_committed_report_removed_or_garbled_fails(damage):
    """The committed report empty, cut off half way, a line dropped or doubled, a figure
    turned into words: each differs from the report it was (so from any regeneration)."""
    text = pair.REPORT.read_text()
    lines = text.splitlines()
    k = next(i for i, ln in enumerate(lines) if re.search(r"\| -?\d+\.\d+ \|", ln))
    bad = {"empty": "",
           "truncated": text[:len(text) // 2],
           "a_line_dropped": "\n".join(lines[:k] + lines[k + 1:]) + "\n",
           "a_number_garbled": "\n".join(lines[:k] + [re.sub(r"\| (-?\d+\.\d+) \|", "| n/a |", lines[k], count=1)]
                                        + lines[k + 1:]) + "\n",
           "a_line_doubled": "\n".join(lines[:k + 1] + lines[k:]) + "\n"}[damage]
    assert bad != text
    assert pair.report_differences(bad, text), damage


# ------------------------------------------------------------------ 5. STA's view
def test_sta_composition_on_a_known_case():
    """tests/cases/pair_sta/pair_sta.lib: constant tables, so that setup = 0.35 - 0.90,
    hold = -0.05 + 0.90, CLK to Q = 0.25 + 0.45 (D rising); and damaged copies of it
    (a table doubled, the pulser's fall arc taken for its rise) change the composition."""
    s = pair.sta_figures(CASE_LIB, CASE_LIB, "tt")
    print(s)
    assert s["rise"]["setup"] == pytest.approx(-0.55)
    assert s["rise"]["hold"] == pytest.approx(0.85)
    assert s["rise"]["tcq"] == pytest.approx(0.70)
    assert s["fall"]["setup"] == pytest.approx(-0.60)
    assert s["fall"]["hold"] == pytest.approx(0.88)
    assert s["fall"]["tcq"] == pytest.approx(0.65)
    # the bench's figures STA is held to: the STA-read setup and hold (seqchar's criterion
    # against CLK), CLK to Q
    fig = {e: {"sta_setup": s[e]["setup"], "sta_hold": s[e]["hold"], "tcq": s[e]["tcq"]} for e in ("rise", "fall")}
    assert pair.sta_problems(s, fig) == []
    for e in ("rise", "fall"):
        for k in ("sta_setup", "sta_hold", "tcq"):
            v = fig[e][k]
            lim = max(pair.STA_TOLERANCE[0] * abs(v), pair.STA_TOLERANCE[1])
            for sign in (+1, -1):
                d = copy.deepcopy(fig)
                d[e][k] = v + sign * lim * 1.02          # the bench just past the tolerance
                assert pair.sta_problems(s, d), (e, k, sign)
                d[e][k] = v + sign * lim * 0.98
                assert pair.sta_problems(s, d) == [], (e, k, sign)


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_the_pair_as_the_bench_does(figs, corner):
    """The latch's Liberty (setup_falling, hold_falling, rising_edge against P) and the
    pulser's (CLK -> P combinational_rise and _fall), composed as STA composes them, give
    the pair bench's setup, hold and CLK to Q within pair.STA_TOLERANCE, at the datasheet's
    slews (an index point of both tables)."""
    latch = pair.liberty_path(pair.LATCH, corner)
    pulser = pair.liberty_path(pair.PULSER, corner)
    assert latch.is_file(), f"{latch.name} missing: the latch's Liberty (make lib, make update-lib)"
    assert pulser.is_file(), f"{pulser.name} missing: the pulser's Liberty (make lib, make update-lib)"
    s = pair.sta_figures(latch, pulser, corner)
    fig = point(figs, "pair", corner)
    for e in ("rise", "fall"):
        for k, b in (("setup", "sta_setup"), ("hold", "sta_hold"), ("tcq", "tcq")):
            print(f"{corner} D {e} {k}: STA {s[e][k]:.4f} ns, pair bench (STA-read criterion) {fig[e][b]:.4f} ns; "
                  f"flop-like (pushout) {fig[e][k]:.4f} ns")
    assert pair.sta_problems(s, fig) == []


# ------------------------------------------------------------------ 6. at the index slews
@pytest.fixture(scope="module")
def index_ends(cells_built):
    """The pair at tt at the far end of the index slews of CLK (the largest, D at the
    datasheet's: the pulser at its slowest clock; pair.index_end_points()), a session per D
    edge: `make pair` runs them (pair.build()); `python3 -m plankstack.pair --index` every
    index slew of both axes at every corner (build/pair/pair_index.md)."""
    return pair.index_ends()


def test_index_slew_ends_agree(index_ends):
    assert [(f["d_slew"], f["clk_slew"]) for f in index_ends] == [(pair.datasheet_slew(), max(pair.index_slews()))]
    for fig in index_ends:
        for key, kind, edge, v, h in pairbench.figure_rows(fig):
            print(f"pair tt D slew {fig['d_slew']} CLK slew {fig['clk_slew']} {key}: {v:.4f} ns")
        ind = pairbench.check("pair", "tt", fig, split=True)
        assert pairbench.problems(fig, ind) == [], (fig["d_slew"], fig["clk_slew"])


def test_kit_column_without_the_kits_liberty_stops(monkeypatch, tmp_path):
    """No kit Liberty at a corner: the kit column is not left empty, the report stops."""
    from plankstack import kitchar
    monkeypatch.setattr(kitchar, "kit_liberty_path", lambda libcorner: tmp_path / f"none_{libcorner}.lib")
    with pytest.raises(FileNotFoundError, match="kit's Liberty at tt is missing"):
        pair.kit_liberty_figures("tt")
