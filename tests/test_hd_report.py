"""reports/pl_bshift8_hd.md (issue 8 part 4) against a rebuild in this session: the hd
build (conftest's hd fixture, the whole ORFS flow and sign-off) and the sleep-leakage
bench on its routed netlist, all 256 states at the corners of hdreport.CI_CORNERS.

- The committed report holds every figure (three areas, setup at tt and ss, hold at
  tt, ss and ff, the leakage of tt, ss and ff over 256 states) and agrees with the
  rebuild (hdreport.compare): areas exactly, start, end and RC of each path by name,
  arrival and delay within 1 %, leakage min, mean and max within 1 % and the committed
  PARK within 1 % of the rebuilt minimum; its prose and flow settings are the
  regenerated ones word for word (hdreport.frame).
- compare() catches a figure just past its limit on each side (an area 0.01 um2 off, a
  time or leakage 1 % and a little over, up or down, where just under 1 % passes), a
  renamed start or end, a PARK moved to a state that leaks more, a corner or path the
  report lacks; a missing report fails `plankstack.hdreport`.
"""
import copy

import pytest

from plankstack import hdbuild, hdreport, paths


@pytest.fixture(scope="module")
def leak(hd):
    return hdreport.sweep(hdreport.CI_CORNERS)


@pytest.fixture(scope="module")
def rebuilt(hd, leak):
    return hdreport.build(hdreport.CI_CORNERS, hd=hd, leak=leak)


@pytest.fixture(scope="module")
def committed():
    assert hdreport.REPORT.is_file(), "no committed report: make update-hd-report"
    return hdreport.read(hdreport.REPORT.read_text())


def test_committed_report_holds_every_figure(committed):
    assert set(committed["area"]) == set(hdreport.AREAS)
    want = {(c, "setup") for c in hdreport.SETUP_CORNERS} | {(c, "hold") for c in hdreport.HOLD_CORNERS}
    assert set(committed["paths"]) == want
    assert set(committed["leakage"]) == set(hdreport.HOLD_CORNERS)
    for corner, s in committed["leakage"].items():
        assert s["states"] == 256, corner
        assert 0 < s["min_nw"] <= s["mean_nw"] <= s["max_nw"], corner
        assert 0 < s["kit"]["min_nw"] <= s["kit"]["mean_nw"] <= s["kit"]["max_nw"], corner
    for (corner, check), p in committed["paths"].items():
        assert p["slack_ns"] >= 0, (corner, check)
        assert p["arrival_ns"] > 0 and p["delay_ns"] > 0


def test_committed_figures_agree_with_the_rebuild(committed, rebuilt, leak):
    fig, _ = rebuilt
    assert set(fig["leakage"]) == set(hdreport.CI_CORNERS)
    assert all(s["states"] == 256 for s in fig["leakage"].values())
    miss = hdreport.compare(committed, fig, per_state={c: leak[c][0] for c in hdreport.CI_CORNERS})
    assert miss == [], "\n".join(miss) + "\n(make update-hd-report rewrites the report)"


def test_committed_prose_and_settings_are_the_regenerated(rebuilt):
    _, text = rebuilt
    assert hdreport.frame(hdreport.REPORT.read_text()) == hdreport.frame(text)
    settings = hdreport.frame(text)
    for s in hdbuild.FLOW_SETTINGS:
        assert f"| {s['setting']} | {s['default']} | {s['why']} |" in settings


def test_leakage_figures_are_the_states(leak):
    per, kit = leak[hdreport.CI_CORNERS[0]]
    s = hdreport.leak_figures(per, kit)
    assert len(per) == 256 and s["states"] == 256
    assert s["min_nw"] == min(per.values()) == per[s["park"]]
    assert s["max_nw"] == max(per.values()) == per[s["max_at"]]
    assert s["mean_nw"] == pytest.approx(sum(per.values()) / 256, rel=1e-12)
    assert s["kit"]["mean_nw"] == pytest.approx(sum(kit.values()) / 256, rel=1e-12)


# ------------------------------------------------------------------ compare() at its limits
def _rebuilt_at(figs, where, key, factor):
    """figs as a rebuild whose one figure makes the committed one factor x it."""
    f = copy.deepcopy(figs)
    f[where[0]][where[1]][key] /= factor
    return f


def _pairs(committed):
    for key in committed["paths"]:
        for n in ("arrival_ns", "delay_ns"):
            yield ("paths", key), n
    for corner in committed["leakage"]:
        for n in ("min_nw", "mean_nw", "max_nw"):
            yield ("leakage", corner), n


def test_compare_passes_the_report_against_itself(committed):
    assert hdreport.compare(committed, committed) == []


@pytest.mark.parametrize("factor", [1.0101, 0.9899], ids=["over", "under"])
def test_compare_fails_just_past_one_percent(committed, factor):
    for where, n in _pairs(committed):
        miss = hdreport.compare(committed, _rebuilt_at(committed, where, n, factor))
        assert len(miss) == 1 and n in miss[0], (where, n, miss)


@pytest.mark.parametrize("factor", [1.0099, 0.9901], ids=["over", "under"])
def test_compare_passes_just_under_one_percent(committed, factor):
    for where, n in _pairs(committed):
        assert hdreport.compare(committed, _rebuilt_at(committed, where, n, factor)) == [], (where, n)


@pytest.mark.parametrize("delta", [0.01, -0.01], ids=["up", "down"])
def test_compare_fails_an_area_off_by_the_last_digit(committed, delta):
    for name in hdreport.AREAS:
        fresh = copy.deepcopy(committed)
        fresh["area"][name] = round(fresh["area"][name] + delta, 2)
        miss = hdreport.compare(committed, fresh)
        assert len(miss) == 1 and f"area {name}" in miss[0], miss


def test_compare_fails_a_renamed_start_or_end(committed):
    for key in committed["paths"]:
        for n in ("start", "end"):
            fresh = copy.deepcopy(committed)
            fresh["paths"][key][n] += "_x"
            miss = hdreport.compare(committed, fresh)
            assert len(miss) == 1 and n in miss[0], miss


def test_compare_fails_a_park_that_leaks_more(committed, leak):
    corner = hdreport.CI_CORNERS[0]
    per = leak[corner][0]
    s = hdreport.leak_figures(per)
    assert s["max_nw"] > (1 + hdreport.RELATIVE) * s["min_nw"]
    fresh = {"area": committed["area"], "paths": committed["paths"], "leakage": {corner: s}}
    ok = copy.deepcopy(committed)
    ok["leakage"][corner].update({k: s[k] for k in ("min_nw", "mean_nw", "max_nw", "park")})
    assert hdreport.compare(ok, fresh, per_state={corner: per}) == []
    ok["leakage"][corner]["park"] = s["max_at"]
    miss = hdreport.compare(ok, fresh, per_state={corner: per})
    assert len(miss) == 1 and "PARK" in miss[0], miss


def test_compare_fails_a_missing_corner_or_path(committed):
    for what, key in [("leakage", c) for c in committed["leakage"]] + [("paths", k) for k in committed["paths"]]:
        short = copy.deepcopy(committed)
        del short[what][key]
        miss = hdreport.compare(short, committed)
        assert len(miss) == 1 and "not in the report" in miss[0], (what, key, miss)


def test_missing_report_fails(monkeypatch, tmp_path, rebuilt):
    fig, text = rebuilt
    monkeypatch.setattr(hdreport, "REPORT", tmp_path / "pl_bshift8_hd.md")
    monkeypatch.setattr(hdreport, "build", lambda corners, hd=None, leak=None: (fig, text))
    monkeypatch.setattr(hdreport, "run_folder", lambda: tmp_path / "run")
    assert hdreport.main(["--corner", *hdreport.CI_CORNERS]) == 1
    assert not hdreport.REPORT.exists()
