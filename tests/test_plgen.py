"""The generator and its stick format (scope keys stick_format and router): plgen's own
unit tests (refusal goldens in plgen/test/cases, the stack features, the router's
shortest paths, detour, layer change, unroutable net, rip-up, determinism, congested
case) run as part of the suite, and the stick format's taper is checked here from the
source's own numbers, independently of the generator's code: every device of the cell
summary has the width the source's param gives it, at the committed alpha and at another
one given on plgen's command line."""
import re
import shutil
import subprocess

import pytest

from plankstack import paths, tools

NAND = "pl_nand4_4"


def _run(exe, *args):
    return subprocess.run([str(paths.BUILD / "plgen" / exe), *map(str, args)], capture_output=True, text=True)


def test_plgen_unit_tests_pass(cells_built):
    r = _run("plgen_unit", paths.RULES, paths.ROOT / "plgen" / "test")
    assert r.returncode == 0 and r.stdout.strip().endswith("ok"), r.stdout + r.stderr


def test_router_unit_tests_pass(cells_built):
    r = _run("router_unit", paths.RULES)
    assert r.returncode == 0 and r.stdout.strip().endswith("ok"), r.stdout + r.stderr


def _source_numbers(text):
    """alpha, the n strip's w, its sequence and taper's net, read from the stick text."""
    alpha = float(re.search(r"^param alpha (\S+)", text, re.M).group(1))
    m = re.search(r"^strip n \S+ (.*?):(.*)$", text, re.M)
    keys = dict(kv.split("=") for kv in m.group(1).split())
    seq = m.group(2).split("#")[0].split()
    return alpha, float(keys["w"]), seq, keys["from"]


def _expected(alpha, w, seq, frm):
    """{gate: width um}: w * alpha^i, i = gates between the gate and the taper's net."""
    terms = [t.lstrip("~") for t in seq[0::2]]
    gates = seq[1::2]
    at = [k for k, t in enumerate(terms) if t == frm]
    out = {}
    for g, name in enumerate(gates):
        i = min(t - g - 1 if t > g else g - t for t in at)
        out[name] = round(w * alpha ** i / 0.005) * 0.005
    return out


def _nmos_widths(summary):
    return {d["g"]: float(d["w_um"]) for d in summary["devices"] if d["model"].endswith("nfet_01v8")}


def test_taper_widths_follow_the_source(cells_built):
    text = (paths.cell_src(NAND) / f"{NAND}.stk").read_text()
    got = _nmos_widths(tools.cell_summary(NAND))
    want = _expected(*_source_numbers(text))
    assert set(got) == set(want) == {"A", "B", "C", "D"}
    for g in want:
        assert got[g] == pytest.approx(want[g], abs=1e-9), (g, got, want)
    # the widest next to VGND, the narrowest next to the output: alpha > 1 tapers it
    assert got["A"] > got["B"] > got["C"] > got["D"]


@pytest.mark.parametrize("alpha", ["1.1", "1.0"])
def test_param_regenerates_at_another_alpha(cells_built, tmp_path, alpha):
    src = tmp_path / NAND
    src.mkdir()
    shutil.copy(paths.cell_src(NAND) / f"{NAND}.stk", src)
    out = tmp_path / "out"
    out.mkdir()
    r = _run("plgen", "--rules", paths.RULES, "--stick", src / f"{NAND}.stk", "--out", out, "--param", f"alpha={alpha}")
    assert r.returncode == 0, r.stderr
    got = _nmos_widths(tools.cell_summary(NAND, path=out / f"{NAND}.cell.yaml"))
    a, w, seq, frm = _source_numbers((src / f"{NAND}.stk").read_text())
    want = _expected(float(alpha), w, seq, frm)
    assert got == pytest.approx(want, abs=1e-9)
    assert got != pytest.approx(_expected(a, w, seq, frm), abs=1e-9)


def test_param_the_source_does_not_declare_is_refused(cells_built, tmp_path):
    src = tmp_path / NAND
    src.mkdir()
    shutil.copy(paths.cell_src(NAND) / f"{NAND}.stk", src)
    out = tmp_path / "out"
    out.mkdir()
    r = _run("plgen", "--rules", paths.RULES, "--stick", src / f"{NAND}.stk", "--out", out, "--param", "beta=1.1")
    assert r.returncode == 1 and "declares no param beta" in r.stderr, r.stderr
    assert not any(out.iterdir())
