"""A scratch copy of the tree, with one more cell: what the tests that show a new cell
folder gets every check by being there, and that a stale view is refused, work in
(tests/conftest.py scratch_tree), and what plankstack.cellcost times.

copy_tree() copies the tracked files (as a fresh clone has them) with their times and
the generator built from them (make finds it newer than its sources and does not compile
it again); add_cell() copies a cell's folder under a new name, every file renamed and the
name inside each file too, with its vectors, datasheet and datasheet history; seed()
copies the caches of this tree's build folder that are keyed on the bytes of their
inputs (a run there finds them, and simulates only what is new).
"""
import re
import shutil
import subprocess
from pathlib import Path

from . import paths

# build/ folders whose results are kept by the bytes of their inputs, and hold nothing
# that names this tree's place: a scratch tree seeded with them simulates only its new cell.
SEEDED_CACHES = ("lib", "bench", "kitchar", "leakbench", "func", "ext")


def renamed(text, old, new):
    """text with the cell name old replaced by new wherever it stands as a name (also
    inside <old>__tt_025C_1v80, the Liberty's library name), and the Liberty's
    cell_footprint (made from the name) likewise."""
    from .characterise import footprint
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


def copy_tree(dest, root=None):
    """The tracked files of root (default this tree) copied to dest with their times,
    and its built generator (make test builds it first); returns dest."""
    root = Path(root or paths.ROOT)
    dest = Path(dest)
    for rel in tracked_files(root):
        dst = dest / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / rel, dst)
    built = root / "build" / "plgen" / "plgen"
    (dest / "build" / "plgen").mkdir(parents=True, exist_ok=True)
    shutil.copy2(built, dest / "build" / "plgen" / "plgen")
    return dest


def add_cell(dest, copied, new):
    """cells/<copied>/ of the tree at dest copied as cells/<new>/ (renamed), with its
    function-check vectors, datasheet and datasheet history where it has them."""
    dest = Path(dest)
    src, dst = dest / "cells" / copied, dest / "cells" / new
    dst.mkdir()
    for f in sorted(src.iterdir()):
        (dst / renamed(f.name, copied, new)).write_text(renamed(f.read_text(), copied, new))
    for d, ext in (("tests/cases/funcsim", ".vec"), ("reports", ".md"), ("reports/changes", ".yaml")):
        f = dest / d / f"{copied}{ext}"
        if f.is_file():
            (dest / d / f"{new}{ext}").write_text(renamed(f.read_text(), copied, new))


def env(dest, home):
    """The environment a process in the tree at dest runs with: this tree's spec, its own
    HOME, the tree's flow on PYTHONPATH, and its own build folder (PLANKSTACK_BUILD left out)."""
    import os
    out = dict(os.environ, PLANKSTACK_SPEC=str(paths.SPEC), HOME=str(home), PYTHONPATH=str(Path(dest) / "flow"))
    out.pop("PLANKSTACK_BUILD", None)
    return out


def seed(dest, views=SEEDED_CACHES, build=None):
    """This tree's caches of views (build/<view>) copied into the tree at dest."""
    build = Path(build or paths.BUILD)
    for view in views:
        src = build / view
        if src.is_dir():
            shutil.copytree(src, Path(dest) / "build" / view, dirs_exist_ok=True)
