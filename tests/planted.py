"""Planted faults as patches (tests/patches/*.patch): each is a unified diff, headed by
lines that say it is a deliberate test bug and what it plants, that a test applies with
`git apply` to a scratch copy of the product's source, never to the tree itself. A patch
that does not apply, or lacks its heading, stops the test that asked for it."""
import os
import shutil
import subprocess
from pathlib import Path

from conftest import ROOT
from plankstack import tools

PATCHES = ROOT / "tests" / "patches"
HEADING = "Deliberate test bug"


def patch_path(name):
    path = PATCHES / f"{name}.patch"
    text = path.read_text()            # a missing patch stops the test (FileNotFoundError)
    if not text.startswith(HEADING):
        raise AssertionError(f"{path}: its first line must say '{HEADING}...'")
    if "\ndiff --git a/" not in text:
        raise AssertionError(f"{path}: no 'diff --git' section")
    return path


def files_of(name):
    """The tree's files the patch changes (their paths from the tree's root)."""
    return sorted({line.split()[2][2:] for line in patch_path(name).read_text().splitlines()
                   if line.startswith("diff --git a/")})


def apply(name, root):
    """Apply tests/patches/<name>.patch to the copy of the tree's files at root, and
    check that each file it names changed. (git apply run inside a repository, as a
    scratch folder under build/ is, skips the paths outside its folder without a word:
    the search for a repository stops above root.)"""
    path = patch_path(name)
    root = Path(root).resolve()
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(root.parent))
    r = subprocess.run(["git", "apply", "--whitespace=nowarn", str(path)], cwd=root, capture_output=True,
                       text=True, env=env)
    if r.returncode:
        raise AssertionError(f"{path.name} does not apply to {root}: {r.stderr.strip()}")
    for f in files_of(name):
        if (root / f).read_bytes() == (ROOT / f).read_bytes():
            raise AssertionError(f"{path.name}: {f} unchanged in {root}")


def patched_copy(name, folders, dest):
    """dest/<folder> a copy of each of the tree's folders, then the patch applied: dest."""
    dest = Path(dest)
    for folder in folders:
        target = dest / folder
        if target.exists():
            shutil.rmtree(target)
        shutil.copytree(ROOT / folder, target)
    apply(name, dest)
    return dest


def build_plgen(src, build, targets):
    """cmake configure and build of the plgen source at src into build (the flags make's
    plgen target uses), only the targets named; build."""
    for cmd in (["cmake", "-S", str(src), "-B", str(build), "-DCMAKE_BUILD_TYPE=Release", "-Wno-dev"],
                ["cmake", "--build", str(build), "-j", str(tools.jobs()), "--target", *targets]):
        r = subprocess.run(cmd, capture_output=True, text=True)
        if r.returncode:
            raise AssertionError(f"{' '.join(cmd)} failed:\n{(r.stdout + r.stderr)[-3000:]}")
    return Path(build)
