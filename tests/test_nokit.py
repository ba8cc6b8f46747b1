"""Given a kit it does not know (or none), every entry point stops with 'nokit'."""
import os
import re
import subprocess

import pytest

from conftest import ROOT


def _env(**kw):
    e = dict(os.environ)
    e.update(kw)
    return e


BAD_KITS = [{"PDK": "sky130B"}, {"PDK": "gf180mcuD"}, {"PDK_ROOT": "/nonexistent-kit-root"}]


def _make_targets():
    text = (ROOT / "Makefile").read_text()
    phony = re.search(r"^\.PHONY:(.*?)(?<!\\)\n", text, re.S | re.M).group(1).replace("\\", " ").split()
    views = re.search(r"^VIEWS\s*:=\s*(.*)$", text, re.M).group(1).split()
    targets = []
    for t in phony:
        targets += views if t == "$(VIEWS)" else [t]
    assert "drc" in targets and "lib" in targets
    return [t for t in targets if t not in ("clean", "deps")]


def _python_entry_points():
    mods = []
    for p in sorted((ROOT / "flow" / "plankstack").glob("*.py")):
        if "__main__" in p.read_text():
            mods.append(p.stem)
    return mods


@pytest.mark.parametrize("target", _make_targets())
@pytest.mark.parametrize("bad", BAD_KITS, ids=lambda b: "-".join(f"{k}={v}" for k, v in b.items()))
def test_make_target_says_nokit(target, bad):
    r = subprocess.run(["make", "-s", target], cwd=ROOT, env=_env(**bad), capture_output=True, text=True)
    assert r.returncode != 0
    assert "nokit" in r.stdout + r.stderr


@pytest.mark.parametrize("mod", _python_entry_points())
@pytest.mark.parametrize("bad", BAD_KITS, ids=lambda b: "-".join(f"{k}={v}" for k, v in b.items()))
def test_python_entry_point_says_nokit(mod, bad):
    env = _env(PYTHONPATH=str(ROOT / "flow"), **bad)
    r = subprocess.run(["python3", "-m", f"plankstack.{mod}"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert "nokit" in r.stdout + r.stderr


def test_plgen_says_nokit(cells_built):
    r = subprocess.run([str(ROOT / "build" / "plgen" / "plgen"), "--rules", str(ROOT / "rules" / "sky130_slice.yaml"),
                        "--stick", str(ROOT / "cells" / "pl_inv_4" / "pl_inv_4.stk"), "--out", "/tmp"],
                       env=_env(PDK="sky130B"), capture_output=True, text=True)
    assert r.returncode != 0 and "nokit" in r.stderr


def test_known_kit_passes():
    r = subprocess.run(["python3", "-m", "plankstack.kit"], cwd=ROOT, env=_env(PYTHONPATH=str(ROOT / "flow")),
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
