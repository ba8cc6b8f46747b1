"""Where things live in the repository and in the (ignored) build tree."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RULES = ROOT / "rules" / "sky130_slice.yaml"
CELLS = ROOT / "cells"
SIGNOFF = ROOT / "flow" / "signoff"
BUILD = Path(os.environ.get("PLANKSTACK_BUILD", ROOT / "build"))
PLGEN = BUILD / "plgen" / "plgen"
SPEC = Path(os.environ.get("PLANKSTACK_SPEC", ROOT.parent / "shared" / "spec" / "signoff.yaml"))
# every row, cell and fault of the request, one key each, beside the sign-off spec
SCOPE = SPEC.parent / "scope.yaml"


def cell_src(cell):
    return CELLS / cell


def run_dir(view, name=""):
    """One run folder per view (and per worker, via name)."""
    d = BUILD / view / name if name else BUILD / view
    d.mkdir(parents=True, exist_ok=True)
    return d


def cell_names():
    return sorted(p.name for p in CELLS.iterdir() if (p / f"{p.name}.stk").is_file())
