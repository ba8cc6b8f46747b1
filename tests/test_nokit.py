"""Given a kit it does not know, or none, every entry point stops with a message that
says 'nokit' and a non-zero exit: every make target, every `python3 -m plankstack.*`
tool and plgen. Unknown here means: PDK_ROOT unset, PDK_ROOT empty, PDK_ROOT pointing
at a folder that holds another kit (the made-up `nokit`) with PDK naming it or not, and
PDK_ROOT pointing at no folder at all."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from sidebyside import selected_params, side_by_side

UNSET = None
OTHER_ROOT = "<a PDK_ROOT holding only the kit nokit>"
BAD_KITS = {
    "PDK_ROOT-unset": {"PDK_ROOT": UNSET, "PDK": UNSET},
    "PDK_ROOT-empty": {"PDK_ROOT": "", "PDK": UNSET},
    "PDK=nokit": {"PDK_ROOT": OTHER_ROOT, "PDK": "nokit"},
    "PDK_ROOT-holds-only-nokit": {"PDK_ROOT": OTHER_ROOT, "PDK": UNSET},
    "PDK_ROOT-missing": {"PDK_ROOT": "/nonexistent-kit-root", "PDK": UNSET},
}


@pytest.fixture(scope="session")
def other_root(tmp_path_factory):
    """A kit root with one made-up kit, nokit, laid out as sky130A is."""
    root = tmp_path_factory.mktemp("pdk")
    magic = root / "nokit" / "libs.tech" / "magic"
    magic.mkdir(parents=True)
    (magic / "nokit.tech").write_text("tech\n  format 35\n  nokit\nend\n")
    return root


def _env(bad, other_root, **kw):
    e = dict(os.environ)
    for k, v in bad.items():
        if v is UNSET:
            e.pop(k, None)
        else:
            e[k] = str(other_root) if v == OTHER_ROOT else v
    e.update(kw)
    return e


def _make_targets():
    text = (ROOT / "Makefile").read_text()
    phony = re.search(r"^\.PHONY:(.*?)(?<!\\)\n", text, re.S | re.M).group(1).replace("\\", " ").split()
    views = re.search(r"^VIEWS\s*:=\s*(.*)$", text, re.M).group(1).split()
    targets = []
    for t in phony:
        targets += views if t == "$(VIEWS)" else [t]
    assert "drc" in targets and "lib" in targets and "cells" in targets
    return [t for t in targets if t not in ("clean", "deps")]


def _python_entry_points():
    mods = []
    for p in sorted((ROOT / "flow" / "plankstack").glob("*.py")):
        if "__main__" in p.read_text():
            mods.append(p.stem)
    return mods


def test_the_lists_are_complete():
    assert {"all", "cells", "test", "lib", "bench", "block", "sta", "reports"} <= set(_make_targets())
    assert {"kit", "gds", "drc", "characterise", "bench", "datasheet", "kitrules"} <= set(_python_entry_points())


# The runs the parametrized tests below check, one a case, made side by side
# (tests/sidebyside.py); each test asserts on its own run as before.
RUN_OF_TEST = {"test_make_target_says_nokit": ("make", "target"),
               "test_python_entry_point_says_nokit": ("python", "mod"),
               "test_plgen_says_nokit_and_writes_nothing": ("plgen", "args"),
               "test_router_tools_say_nokit_and_write_nothing": ("router", "tool")}


@pytest.fixture(scope="module")
def runs(request, other_root, tmp_path_factory):
    """{(kind, name, bad): [returncode, stdout, stderr, the folder given it to write
    into or None]} of every run the selected tests check."""
    cases = [(RUN_OF_TEST[name][0], params[RUN_OF_TEST[name][1]], params["bad"])
             for name, params in selected_params(request) if name in RUN_OF_TEST]
    if any(kind in ("plgen", "router") for kind, _, _ in cases):
        request.getfixturevalue("cells_built")     # the binaries built before any runs
    folders = {c: tmp_path_factory.mktemp(f"{c[0]}-{c[1]}-{c[2]}") for c in cases if c[0] in ("plgen", "router")}

    def run(case):
        kind, name, bad = case
        env = _env(BAD_KITS[bad], other_root)
        out = folders.get(case)
        if kind == "make":
            cmd, cwd = ["make", "-s", name], ROOT
        elif kind == "python":
            env["PYTHONPATH"] = str(ROOT / "flow")
            cmd, cwd = ["python3", "-m", f"plankstack.{name}"], ROOT
        elif kind == "plgen":
            cmd = [str(ROOT / "build" / "plgen" / "plgen"), "--rules", str(ROOT / "rules" / "sky130_slice.yaml")]
            cmd += (["--stick", str(ROOT / "cells" / "pl_inv_4" / "pl_inv_4.stk"), "--out", str(out)]
                    if name == "stick" else ["--site-lef", str(out / "site.lef")])
            cwd = None
        else:
            cmd = [str(ROOT / "build" / "plgen" / name), str(ROOT / "rules" / "sky130_slice.yaml")]
            cmd += [str(out)] if name == "route_case" else ["1"]
            cwd = None
        r = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True)
        return [r.returncode, r.stdout, r.stderr, str(out) if out else None]

    pool = side_by_side(request, tmp_path_factory, "test_nokit", run, cases)
    yield pool
    pool.close()


@pytest.mark.parametrize("target", _make_targets())
@pytest.mark.parametrize("bad", list(BAD_KITS), ids=list(BAD_KITS))
def test_make_target_says_nokit(target, bad, runs):
    rc, out, err, _ = runs.result(("make", target, bad))
    assert rc != 0
    assert "nokit" in out + err


@pytest.mark.parametrize("mod", _python_entry_points())
@pytest.mark.parametrize("bad", list(BAD_KITS), ids=list(BAD_KITS))
def test_python_entry_point_says_nokit(mod, bad, runs):
    rc, out, err, _ = runs.result(("python", mod, bad))
    assert rc != 0
    assert "nokit" in out + err


@pytest.mark.parametrize("args", ["stick", "site-lef"])
@pytest.mark.parametrize("bad", list(BAD_KITS), ids=list(BAD_KITS))
def test_plgen_says_nokit_and_writes_nothing(cells_built, bad, args, runs):
    rc, out, err, folder = runs.result(("plgen", args, bad))
    assert rc != 0 and "nokit" in err
    assert list(Path(folder).iterdir()) == []


def test_known_kit_passes(cells_built, tmp_path):
    r = subprocess.run(["python3", "-m", "plankstack.kit"], cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT / "flow")),
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run([str(ROOT / "build" / "plgen" / "plgen"), "--rules", str(ROOT / "rules" / "sky130_slice.yaml"),
                        "--stick", str(ROOT / "cells" / "pl_inv_4" / "pl_inv_4.stk"), "--out", str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == ["pl_inv_4.cell.yaml", "pl_inv_4.lef", "pl_inv_4.mag"]


@pytest.mark.parametrize("tool", ["route_bench", "route_case"])
@pytest.mark.parametrize("bad", list(BAD_KITS), ids=list(BAD_KITS))
def test_router_tools_say_nokit_and_write_nothing(cells_built, tool, bad, runs):
    """The router's benchmark and its test tool stop like plgen (exit 3, nokit)."""
    rc, out, err, folder = runs.result(("router", tool, bad))
    assert rc == 3 and "nokit" in err, out + err
    assert list(Path(folder).iterdir()) == []
