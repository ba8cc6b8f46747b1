"""The SDC, derates, limits, corners, corner-RC pairs, Liberty conventions and
tolerances that the flows use equal the spec's signoff.yaml."""
import copy

import pytest

from plankstack import signoff


def test_flows_use_the_spec_values():
    diffs = signoff.compare(signoff.load_spec(), signoff.ours())
    assert diffs == []


def test_rc_rule_files_exist_in_kit():
    from plankstack import kit
    d = kit.kit_dir() / "libs.tech" / "openlane"
    for name in signoff.corners()["rc_rules"].values():
        assert (d / name).is_file(), name


def _leaves(d, path=()):
    if isinstance(d, dict):
        for k, v in d.items():
            yield from _leaves(v, path + (k,))
    else:
        yield path, d


def _set(d, path, value):
    for k in path[:-1]:
        d = d[k]
    d[path[-1]] = value


NUMERIC = [p for p, v in _leaves(signoff.load_spec()) if isinstance(v, (int, float)) and not isinstance(v, bool)]


@pytest.mark.parametrize("path", NUMERIC, ids=[".".join(p) for p in NUMERIC])
def test_each_numeric_value_is_compared_on_both_sides(path):
    mine = signoff.ours()
    spec = signoff.load_spec()
    v = dict(_leaves(spec))[path]
    step = abs(v) * 0.01 if v else 0.001
    for delta in (+step, -step):
        bad = copy.deepcopy(mine)
        _set(bad, path, v + delta)
        d = signoff.compare(spec, bad)
        if path[-1] == "min_rail_width_um" and delta > 0:
            assert d == [], "a wider rail than the floor is allowed"
        else:
            assert d, f"{'.'.join(path)} changed by {delta:+g} was not caught"


def test_textual_values_are_compared():
    spec = signoff.load_spec()
    for path, new in [(("kit",), "nokit"), (("corners", "ss", "rc"), "nom"),
                      (("rc_rules", "max"), "rules.openrcx.sky130A.nom.calibre"),
                      (("liberty_corners",), ["tt", "ss"]), (("timing", "clock", "port"), "clk"),
                      (("devices", "logic_pmos"), "sky130_fd_pr__pfet_01v8"),
                      (("slice", "cross_layers"), ["met1"])]:
        bad = copy.deepcopy(signoff.ours())
        _set(bad, path, new)
        assert signoff.compare(spec, bad), path


def test_sdc_parser_reads_every_constraint(root):
    sdc = signoff.parse_sdc((root / "flow" / "signoff" / "plankstack.sdc").read_text())
    assert set(sdc) == {"clock", "uncertainty_ns", "input_delay_ns", "output_delay_ns", "input_transition_ns",
                        "output_load_pf", "max_transition_ns", "max_fanout"}
    assert signoff.parse_derate((root / "flow" / "signoff" / "derate.tcl").read_text()).keys() == {"late", "early"}
