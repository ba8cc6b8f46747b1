"""The sign-off values the flows use (flow/signoff/) and their comparison with the
spec's signoff.yaml. compare() lists every difference; the tests require none."""
import re
import sys

import yaml

from . import paths


def corners():
    """flow/signoff/corners.yaml (characterise.conventions: parsed once per content, a
    fresh copy each call)."""
    from . import characterise
    return characterise.conventions()


def rules():
    with open(paths.RULES) as f:
        return yaml.safe_load(f)


def parse_sdc(text):
    """The constraint values of plankstack.sdc, by spec key."""
    out = {}
    def one(pat, key, conv=float):
        m = re.search(pat, text, re.M)
        if m:
            out[key] = conv(m.group(1))
    m = re.search(r"^create_clock\s+-name\s+(\S+)\s+-period\s+(\S+)\s+\[get_ports(?:\s+-quiet)?\s+(\S+)\]", text, re.M)
    if m:
        out["clock"] = {"name": m.group(1), "period_ns": float(m.group(2)), "port": m.group(3)}
    one(r"^set_clock_uncertainty\s+(\S+)", "uncertainty_ns")
    one(r"^set_input_delay\s+(\S+)", "input_delay_ns")
    one(r"^set_output_delay\s+(\S+)", "output_delay_ns")
    one(r"^set_input_transition\s+(\S+)", "input_transition_ns")
    one(r"^set_load\s+(\S+)", "output_load_pf")
    one(r"^set_max_transition\s+(\S+)", "max_transition_ns")
    one(r"^set_max_fanout\s+(\S+)", "max_fanout", int)
    return out


def parse_derate(text):
    out = {}
    for kind in ("late", "early"):
        m = re.search(rf"^set_timing_derate\s+-{kind}\s+(\S+)\s*$", text, re.M)
        if m:
            out[kind] = float(m.group(1))
    return out


def ours():
    """Everything the flows use that the spec also states, in the spec's shape."""
    c = corners()
    r = rules()
    sdc = parse_sdc((paths.SIGNOFF / "plankstack.sdc").read_text())
    timing = dict(sdc)
    clock = timing.pop("clock", {})
    timing["clock"] = {"name": clock.get("name"), "port": clock.get("port"), "period_ns": clock.get("period_ns"),
                       "uncertainty_ns": timing.pop("uncertainty_ns", None)}
    timing["derate"] = parse_derate((paths.SIGNOFF / "derate.tcl").read_text())
    return {
        "kit": c["kit"],
        "devices": {"logic_nmos": r["devices"]["logic_nmos"], "logic_pmos": r["devices"]["logic_pmos"],
                    "clock_pmos": r["devices"]["clock_pmos"], "min_length_um": r["rules"]["poly.1a"]},
        "corners": c["corners"],
        "function_corners": c["function_corners"],
        "liberty_corners": c["liberty_corners"],
        "leakage_corners": c["leakage_corners"],
        "headline_corner": c["headline_corner"],
        "rc_rules": c["rc_rules"],
        "liberty": c["liberty"],
        "timing": timing,
        "tolerances": c.get("tolerances"),
        "slice": {"bit_pitch_um": r["slice"]["bit_pitch_um"], "column_grid_um": r["slice"]["column_grid_um"],
                  "min_rail_width_um": r["slice"]["rails"]["met1_width_um"],
                  "data_layers": r["layers"]["data"], "cross_layers": r["layers"]["cross"]},
    }


def compare(spec, mine, path=""):
    """Differences between the spec and ours, as 'path: spec X, ours Y' lines.
    min_rail_width is a floor: ours may be wider, never narrower."""
    diffs = []
    if isinstance(spec, dict):
        if not isinstance(mine, dict):
            return [f"{path}: spec {spec!r}, ours {mine!r}"]
        for k, v in spec.items():
            diffs += compare(v, mine.get(k), f"{path}.{k}" if path else k)
        return diffs
    if path.endswith("min_rail_width_um"):
        if mine is None or float(mine) < float(spec):
            diffs.append(f"{path}: spec at least {spec}, ours {mine}")
        return diffs
    if isinstance(spec, bool) or isinstance(spec, str) or isinstance(spec, list):
        if spec != mine:
            diffs.append(f"{path}: spec {spec!r}, ours {mine!r}")
        return diffs
    if isinstance(spec, (int, float)):
        if mine is None or isinstance(mine, (str, list, dict)) or float(mine) != float(spec):
            diffs.append(f"{path}: spec {spec!r}, ours {mine!r}")
        return diffs
    if spec != mine:
        diffs.append(f"{path}: spec {spec!r}, ours {mine!r}")
    return diffs


def load_spec(path=None):
    with open(path or paths.SPEC) as f:
        return yaml.safe_load(f)


def main():
    from . import kit
    kit.check()
    d = compare(load_spec(), ours())
    for line in d:
        print(line)
    print(f"signoff: {len(d)} difference(s) from {paths.SPEC.name}")
    return 1 if d else 0


if __name__ == "__main__":
    sys.exit(main())
