"""The line each committed report's generator writes to name the run that made its
figures:

    Run: `make update-reports` at commit 0123456789ab; inputs sha256 0123456789abcdef (12 files: ...).

The command is the make target that writes the committed copy. The commit is the tree's
HEAD where every input file is as committed there; where one is not (a tree with
uncommitted changes) the line says so instead, and where the tree has no git history
(a scratch copy) it says that. The digest is of the input files the figures are made
from, the committed sources and the kit's files, each by its name (a repository path,
or a kit path from $PDK_ROOT) and its bytes; never of a build output, which CI makes
again. The regeneration tests compare figures without this line; stale() fails a report
whose line is missing or whose inputs differ from today's.
"""
import os
import re
import subprocess
from pathlib import Path

from . import paths, runcache

LINE = re.compile(r"^Run: `(?P<cmd>[^`]+)` (?P<where>at commit (?P<commit>[0-9a-f]{12})|on a tree with "
                  r"uncommitted changes|on a tree without git history); inputs sha256 (?P<digest>[0-9a-f]{16}) "
                  r"\((?P<n>\d+) files: (?P<what>[^)]*)\)\.$", re.M)


def name_of(path):
    """A file's name in the digest: its path in the repository, or in the kit's root."""
    path = Path(path).resolve()
    if path.is_relative_to(paths.ROOT):
        return str(path.relative_to(paths.ROOT))
    root = os.environ.get("PDK_ROOT")
    if root and path.is_relative_to(Path(root).resolve()):
        return "$PDK_ROOT/" + str(path.relative_to(Path(root).resolve()))
    spec = paths.SPEC.parent.resolve()
    if path.is_relative_to(spec):
        return "spec/" + str(path.relative_to(spec))
    raise ValueError(f"{path}: an input of a report is in the repository, the spec or the kit")


def digest(files):
    """sha256 (16 hex digits) of the files, each labelled by name_of() (plankstack.runcache's
    Inputs: label, length and bytes), in name order; a missing file stops it."""
    h = runcache.Inputs("report inputs")
    for name, path in sorted((name_of(f), Path(f)) for f in files):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: an input of a report is missing")
        h.file(name, path)
    return h.hexdigest()[:16]


def _git(*args):
    return subprocess.run(["git", *args], cwd=paths.ROOT, capture_output=True, text=True)


def commit_of(files):
    """(HEAD's 12 hex digits, or None, and why not): the commit where each of the
    repository's files among files is as committed."""
    head = _git("rev-parse", "--verify", "HEAD")
    if head.returncode or not (paths.ROOT / ".git").exists():
        return None, "on a tree without git history"
    mine = [str(Path(f).resolve().relative_to(paths.ROOT)) for f in files
            if Path(f).resolve().is_relative_to(paths.ROOT)]
    st = _git("status", "--porcelain", "--", *mine) if mine else None
    if st is not None and (st.returncode or st.stdout.strip()):
        return None, "on a tree with uncommitted changes"
    return head.stdout.strip()[:12], None


def run_line(cmd, files, what):
    """The line: cmd, the commit (or why none), the digest of files and what they are."""
    files = list(files)
    commit, why = commit_of(files)
    where = f"at commit {commit}" if commit else why
    return f"Run: `{cmd}` {where}; inputs sha256 {digest(files)} ({len(files)} files: {what})."


def read(text):
    """The run line's fields {cmd, commit, digest, n, what}; a text without one stops it."""
    found = [m.groupdict() for m in LINE.finditer(text)]
    if not found:
        raise ValueError("no run line (`Run: ...`) naming the run that made the figures")
    if len(found) > 1:
        raise ValueError(f"{len(found)} run lines")
    return found[0]


def without(text):
    """The text without its run line (what the regeneration tests compare)."""
    return LINE.sub("", text)


def stale(text, cmd, files):
    """Why a committed report does not name today's run: no run line, another command,
    or inputs whose digest or count differ from today's files ([] when it does)."""
    try:
        got = read(text)
    except ValueError as e:
        return [str(e)]
    files = list(files)
    bad = []
    if got["cmd"] != cmd:
        bad.append(f"made by `{got['cmd']}`, not `{cmd}`")
    now = digest(files)
    if got["digest"] != now or int(got["n"]) != len(files):
        bad.append(f"its inputs (sha256 {got['digest']}, {got['n']} files) are not today's "
                   f"(sha256 {now}, {len(files)} files): run `{cmd}`")
    return bad
