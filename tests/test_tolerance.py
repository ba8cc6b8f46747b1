"""Unit tests of the comparison functions (plankstack.tolerance) with the spec's two
tolerances: for each kind of figure, a case just past the limit on each side (too
high, too low) fails and a case just inside passes; for times both regimes (the
relative part and the absolute picosecond floor) are exercised."""
import pytest
import yaml

from plankstack import paths, signoff
from plankstack import tolerance as T

NAMES = ("committed_vs_regenerated_liberty", "arc_resimulation")
EPS = 1e-3          # "just": a thousandth of the allowance past or inside the limit


def test_tolerances_are_the_specs():
    spec = signoff.load_spec()["tolerances"]
    for name in NAMES:
        assert T.tolerance(name) == {"relative": spec[name]["relative"], "absolute_ps": spec[name]["absolute_ps"]}


def _cases(reference, kind, tol):
    a = T.allowance(reference, kind, tol)
    return {
        "inside_high": reference + a * (1 - EPS),
        "inside_low": reference - a * (1 - EPS),
        "past_high": reference + a * (1 + EPS),
        "past_low": reference - a * (1 + EPS),
    }


# references per kind: (value in the figure's unit, which regime sets the allowance)
REFERENCES = [
    ("time", 0.200, "relative"),        # 200 ps: 1 % = 2 ps > 0.5 ps; 5 % = 10 ps > 2 ps
    ("time", 0.010, "absolute"),        # 10 ps: 1 % = 0.1 ps < 0.5 ps; 5 % = 0.5 ps < 2 ps
    ("time", -0.030, "absolute"),       # negative delay (slow input, light load)
    ("energy", 0.0385, "relative"),     # pJ
    ("energy", -0.0186, "relative"),    # fall_power is negative
    ("capacitance", 0.0076, "relative"),  # pF
    ("leakage", 0.0029, "relative"),    # nW
]


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("kind,ref,regime", REFERENCES, ids=lambda x: str(x))
def test_limits_on_both_sides(name, kind, ref, regime):
    tol = T.tolerance(name)
    a = T.allowance(ref, kind, tol)
    if regime == "relative":
        assert a == pytest.approx(tol["relative"] * abs(ref))
    else:
        assert a == pytest.approx(tol["absolute_ps"] * 1e-3)
    c = _cases(ref, kind, tol)
    assert T.within(c["inside_high"], ref, kind, tol)
    assert T.within(c["inside_low"], ref, kind, tol)
    assert T.within(ref, ref, kind, tol)
    assert not T.within(c["past_high"], ref, kind, tol)
    assert not T.within(c["past_low"], ref, kind, tol)
    # the named helpers agree
    fn = T.committed_vs_regenerated if name == NAMES[0] else T.arc_resimulation
    assert fn("x", c["inside_high"], ref, kind) is None
    assert fn("x", c["past_high"], ref, kind) is not None
    assert fn("x", c["past_low"], ref, kind) is not None


def test_absolute_floor_is_for_times_only():
    """A tiny energy, capacitance or leakage gets no picosecond floor: 1 % is 1 %."""
    tol = T.tolerance("committed_vs_regenerated_liberty")
    for kind in ("energy", "capacitance", "leakage"):
        ref = 1e-4
        assert not T.within(ref * 1.011, ref, kind, tol)
        assert not T.within(ref * 0.989, ref, kind, tol)
        assert T.within(ref * 1.009, ref, kind, tol)
    # whereas a 0.1 ps time passes 0.4 ps away (floor 0.5 ps) and fails 0.6 ps away
    assert T.within(0.0001 + 0.0004, 0.0001, "time", tol)
    assert not T.within(0.0001 + 0.0006, 0.0001, "time", tol)
    assert not T.within(0.0001 - 0.0006, 0.0001, "time", tol)


def test_spec_figures_in_words():
    """The figures of the spec, spelled out: 1 % or 0.5 ps; 5 % or 2 ps, whichever larger."""
    cr = T.tolerance("committed_vs_regenerated_liberty")
    ar = T.tolerance("arc_resimulation")
    assert T.within(0.1009, 0.1000, "time", cr) and not T.within(0.1011, 0.1000, "time", cr)
    assert T.within(0.0204, 0.0200, "time", cr) and not T.within(0.0206, 0.0200, "time", cr)
    assert T.within(0.1049, 0.1000, "time", ar) and not T.within(0.1051, 0.1000, "time", ar)
    assert T.within(0.0219, 0.0200, "time", ar) and not T.within(0.0221, 0.0200, "time", ar)
    assert not T.within(0.0179, 0.0200, "time", ar)


def test_factor_two_and_swaps_are_outside_the_bench_tolerance():
    ar = T.tolerance("arc_resimulation")
    for kind, ref in (("time", 0.05), ("energy", 0.04), ("capacitance", 0.008), ("leakage", 0.003)):
        assert not T.within(2 * ref, ref, kind, ar)
        assert not T.within(ref / 2, ref, kind, ar)


def test_unknown_kind_is_refused():
    with pytest.raises(ValueError):
        T.allowance(1.0, "voltage", T.tolerance("arc_resimulation"))


def test_tolerances_come_from_corners_yaml():
    with open(paths.SIGNOFF / "corners.yaml") as f:
        y = yaml.safe_load(f)
    assert T.tolerances() == y["tolerances"]
