"""reports/pl_bshift8_hd.md and its per-state table reports/pl_bshift8_hd_leakage.csv
against a rebuild in this session: the hd build (conftest's hd
fixture, the whole ORFS flow and sign-off) and the sleep-leakage bench on its routed
netlist at hdreport.CI_CORNERS for hdreport.ci_states() (conftest's hd_leak, a count of
states drawn with a fixed seed, the committed minimum's and maximum's among them).

- The committed report holds every figure (three areas, setup at tt and ss, hold at tt,
  ss and ff, the leakage of tt, ss and ff over 256 states), its summary rows are what
  its per-state table gives, and it agrees with the rebuild (hdreport.compare): areas
  exactly, start, end and RC of each path by name, arrival and delay within 1 %, each
  rebuilt state's leakage within 1 % of its committed figure, the committed PARK within
  1 % of the rebuilt minimum; its prose and flow settings are the rebuild's word for word.
- compare() and summary_misses() catch a figure just past its limit on each side (an
  area 0.01 um2 off; a time, a state's leakage or a min, mean or max a little over 1 %
  off, up or down, where a little under passes), a renamed start or end, a PARK moved to
  a state that leaks more, a corner or path the report lacks, a summary row that is not
  its table's; a missing report fails `plankstack.hdreport`.
"""
import copy

import pytest

from plankstack import hdbuild, hdreport


@pytest.fixture(scope="module")
def leak(hd_leak):
    return {c: hdreport.per_state(hd_leak, c) for c in hdreport.CI_CORNERS}


@pytest.fixture(scope="module")
def rebuilt(hd, leak):
    return hdreport.build(hdreport.CI_CORNERS, hd=hd, leak=leak)


@pytest.fixture(scope="module")
def committed():
    c = hdreport.committed()
    assert c is not None, "no committed report or per-state table: make update-hd-report"
    return c


def test_committed_report_holds_every_figure(committed):
    assert set(committed["area"]) == set(hdreport.AREAS)
    want = {(c, "setup") for c in hdreport.SETUP_CORNERS} | {(c, "hold") for c in hdreport.HOLD_CORNERS}
    assert set(committed["paths"]) == want
    assert set(committed["leakage"]) == set(hdreport.HOLD_CORNERS) == set(committed["per_state"])
    for corner, s in committed["leakage"].items():
        assert s["states"] == hdreport.NSTATES, corner
        assert 0 < s["min_nw"] <= s["mean_nw"] <= s["max_nw"], corner
        assert 0 < s["kit"]["min_nw"] <= s["kit"]["mean_nw"] <= s["kit"]["max_nw"], corner
        per, kit = committed["per_state"][corner]
        assert sorted(per) == sorted(kit) == list(range(hdreport.NSTATES))
    for (corner, check), p in committed["paths"].items():
        assert p["slack_ns"] >= 0, (corner, check)
        assert p["arrival_ns"] > 0 and p["delay_ns"] > 0


def test_summary_rows_are_the_tables(committed):
    assert hdreport.summary_misses(committed) == []


def test_ci_states_hold_the_committed_extremes(committed, hd_leak):
    corner = hdreport.CI_CORNERS[0]
    states = hdreport.ci_states()
    assert len(states) == hdreport.CI_STATES
    row = committed["leakage"][corner]
    assert {0x00, 0xFF, row["park"], row["max_at"]} <= set(states)
    assert sorted(int(k, 16) for k in hd_leak["corners"][corner]["states"]) == states


def test_committed_figures_agree_with_the_rebuild(committed, rebuilt):
    fig, _ = rebuilt
    assert set(fig["leakage"]) == set(hdreport.CI_CORNERS)
    miss = hdreport.compare(committed, fig)
    assert miss == [], "\n".join(miss) + "\n(make update-hd-report rewrites the report)"


def test_committed_report_names_todays_run():
    """The committed report's run line names `make update-hd-report` and the digest of
    its inputs as they are today (plankstack.provenance); without it, it is stale."""
    from plankstack import provenance
    text = hdreport.REPORT.read_text()
    assert provenance.stale(text, hdreport.UPDATE, hdreport.report_inputs()) == []
    assert provenance.stale(provenance.without(text), hdreport.UPDATE, hdreport.report_inputs())


def test_committed_prose_and_settings_are_the_rebuilds(rebuilt):
    _, text = rebuilt
    assert hdreport.frame(hdreport.REPORT.read_text()) == hdreport.frame(text)
    for s in hdbuild.FLOW_SETTINGS:
        assert f"| {s['setting']} | {s['default']} | {s['why']} |" in text


# ------------------------------------------------------------------ the checks at their limits
def _as_rebuild(c, corners=hdreport.CI_CORNERS):
    """The committed figures as a rebuild would give them (figures() of the same values)."""
    f = copy.deepcopy(c)
    f["leakage"] = {k: hdreport.leak_figures(*c["per_state"][k]) for k in corners}
    f["per_state"] = {k: c["per_state"][k] for k in corners}
    return f


def _rebuilt_at(fresh, where, key, factor):
    """fresh with one figure moved so that the committed one is factor x it."""
    f = copy.deepcopy(fresh)
    if where[0] == "per_state":
        f["per_state"][where[1]][0][key] /= factor
    else:
        f[where[0]][where[1]][key] /= factor
    return f


def _figures(c):
    for key in c["paths"]:
        for n in ("arrival_ns", "delay_ns"):
            yield ("paths", key), n
    corner = hdreport.CI_CORNERS[0]
    for v in (0x00, 0xFF, c["leakage"][corner]["max_at"]):
        yield ("per_state", corner), v


def test_compare_passes_the_report_against_itself(committed):
    assert hdreport.compare(committed, _as_rebuild(committed)) == []
    assert hdreport.compare(committed, _as_rebuild(committed, hdreport.HOLD_CORNERS)) == []


@pytest.mark.parametrize("factor", [1.0101, 0.9899], ids=["over", "under"])
def test_compare_fails_just_past_one_percent(committed, factor):
    fresh = _as_rebuild(committed)
    for where, n in _figures(committed):
        miss = hdreport.compare(committed, _rebuilt_at(fresh, where, n, factor))
        assert len(miss) >= 1 and any((f"{n:02x}" if isinstance(n, int) else n) in m for m in miss), \
            (where, n, miss)


@pytest.mark.parametrize("factor", [1.0099, 0.9901], ids=["over", "under"])
def test_compare_passes_just_under_one_percent(committed, factor):
    fresh = _as_rebuild(committed)
    for where, n in _figures(committed):
        if where[0] == "per_state" and n == committed["leakage"][where[1]]["park"]:
            continue   # the minimum itself moves with it: the PARK case below
        assert hdreport.compare(committed, _rebuilt_at(fresh, where, n, factor)) == [], (where, n)


@pytest.mark.parametrize("factor", [1.0101, 0.9899, 1.0099, 0.9901], ids=["over", "under", "in-over", "in-under"])
def test_compare_holds_min_mean_max_of_a_whole_sweep(committed, factor):
    """A rebuild of all 256 states: its min, mean and max against the committed rows."""
    fresh = _as_rebuild(committed, hdreport.HOLD_CORNERS)
    past = abs(factor - 1) > hdreport.RELATIVE
    for corner in hdreport.HOLD_CORNERS:
        for n in ("min_nw", "mean_nw", "max_nw"):
            f = copy.deepcopy(fresh)
            f["leakage"][corner][n] /= factor
            f.pop("per_state")
            miss = hdreport.compare(committed, f)
            assert (len(miss) == 1 and n in miss[0]) if past else miss == [], (corner, n, miss)


@pytest.mark.parametrize("delta", [0.01, -0.01], ids=["up", "down"])
def test_compare_fails_an_area_off_by_the_last_digit(committed, delta):
    for name in hdreport.AREAS:
        fresh = _as_rebuild(committed)
        fresh["area"][name] = round(fresh["area"][name] + delta, 2)
        miss = hdreport.compare(committed, fresh)
        assert len(miss) == 1 and f"area {name}" in miss[0], miss


def test_compare_fails_a_renamed_start_or_end(committed):
    for key in committed["paths"]:
        for n in ("start", "end"):
            fresh = _as_rebuild(committed)
            fresh["paths"][key][n] += "_x"
            miss = hdreport.compare(committed, fresh)
            assert len(miss) == 1 and n in miss[0], miss


def test_compare_fails_a_park_that_leaks_more(committed):
    corner = hdreport.CI_CORNERS[0]
    row = committed["leakage"][corner]
    per = committed["per_state"][corner][0]
    assert per[row["max_at"]] > (1 + hdreport.RELATIVE) * per[row["park"]]
    moved = copy.deepcopy(committed)
    moved["leakage"][corner]["park"] = row["max_at"]
    miss = hdreport.compare(moved, _as_rebuild(committed))
    assert len(miss) == 1 and "PARK" in miss[0], miss
    assert any("park" in m for m in hdreport.summary_misses(moved))


def test_summary_misses_a_row_that_is_not_its_tables(committed):
    for corner in hdreport.HOLD_CORNERS:
        for n in ("min_nw", "mean_nw", "max_nw"):
            for who in ("ours", "kit"):
                bad = copy.deepcopy(committed)
                row = bad["leakage"][corner] if who == "ours" else bad["leakage"][corner]["kit"]
                row[n] *= 1.001
                miss = hdreport.summary_misses(bad)
                assert len(miss) == 1 and n in miss[0], (corner, n, who, miss)
    short = copy.deepcopy(committed)
    del short["per_state"]["ff"]
    assert hdreport.summary_misses(short)


def test_compare_fails_a_missing_corner_or_path(committed):
    full = _as_rebuild(committed, hdreport.HOLD_CORNERS)
    for what, key in [("leakage", c) for c in committed["leakage"]] + [("paths", k) for k in committed["paths"]]:
        short = copy.deepcopy(committed)
        del short[what][key]
        miss = hdreport.compare(short, full)
        assert len(miss) == 1 and "not in the report" in miss[0], (what, key, miss)


def test_missing_report_fails(monkeypatch, tmp_path, rebuilt):
    fig, text = rebuilt
    monkeypatch.setattr(hdreport, "REPORT", tmp_path / "pl_bshift8_hd.md")
    monkeypatch.setattr(hdreport, "LEAKAGE_CSV", tmp_path / "pl_bshift8_hd_leakage.csv")
    monkeypatch.setattr(hdreport, "build", lambda corners, hd=None, leak=None: (fig, text))
    monkeypatch.setattr(hdreport, "run_folder", lambda: tmp_path / "run")
    assert hdreport.main(["--corner", *hdreport.CI_CORNERS]) == 1
    assert not hdreport.REPORT.exists()
