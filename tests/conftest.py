import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cells_built():
    """The generator built and every cell drawn into build/cells (idempotent)."""
    r = subprocess.run(["make", "-s", "cells"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return ROOT / "build" / "cells"


# --------------------------------------------------------------------------------------
# A scratch copy of the tree with one more cell: COPIED_CELL's folder copied under the
# name NEW_CELL (every file renamed, the name inside each file too), its vectors, its
# datasheet and its datasheet's history (reports/changes) likewise. Tests that show a
# new cell folder gets every check by being there, and that a stale view is refused,
# work in it, never in the real tree.
NEW_CELL = "pl_newcell_4"
COPIED_CELL = "pl_inv_4"


def renamed(text, old=COPIED_CELL, new=NEW_CELL):
    """text with the cell name old replaced by new wherever it stands as a name (also
    inside pl_inv_4__tt_025C_1v80, the Liberty's library name), and the Liberty's
    cell_footprint (made from the name) likewise."""
    from plankstack.characterise import footprint
    text = re.sub(rf"(?<![A-Za-z0-9]){re.escape(old)}(?![A-Za-z0-9])", new, text)
    return re.sub(rf'(cell_footprint\s*:\s*"){re.escape(footprint(old))}"', rf'\g<1>{footprint(new)}"', text)


def tracked_files(root):
    """The files of the tree as a fresh clone has them."""
    if (root / ".git").exists():
        out = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, check=True).stdout
        return [Path(p) for p in out.decode().split("\0") if p and (root / p).is_file()]
    skip = {"build", "__pycache__", ".pytest_cache"}
    return [p.relative_to(root) for p in root.rglob("*")
            if p.is_file() and not skip & set(p.relative_to(root).parts)]


@dataclass
class Scratch:
    root: Path
    env: dict

    def run(self, cmd, **kw):
        return subprocess.run(cmd, cwd=self.root, env=self.env, capture_output=True, text=True, **kw)


@pytest.fixture(scope="session")
def scratch_tree(tmp_path_factory):
    from plankstack import paths
    base = tmp_path_factory.mktemp("scratch")
    root = base / "main"
    for rel in tracked_files(ROOT):
        dst = root / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / rel, dst)
    src, dst = root / "cells" / COPIED_CELL, root / "cells" / NEW_CELL
    dst.mkdir()
    for f in sorted(src.iterdir()):
        (dst / renamed(f.name)).write_text(renamed(f.read_text()))
    for d, ext in (("tests/cases/funcsim", ".vec"), ("reports", ".md"), ("reports/changes", ".yaml")):
        f = root / d / f"{COPIED_CELL}{ext}"
        if f.is_file():
            (root / d / f"{NEW_CELL}{ext}").write_text(renamed(f.read_text()))
    home = base / "home"
    home.mkdir()
    env = dict(os.environ, PLANKSTACK_SPEC=str(paths.SPEC), HOME=str(home), PYTHONPATH=str(root / "flow"))
    env.pop("PLANKSTACK_BUILD", None)
    s = Scratch(root, env)
    r = s.run(["make", "-s", "cells"])
    assert r.returncode == 0, r.stdout + r.stderr
    assert NEW_CELL in r.stdout
    return s
