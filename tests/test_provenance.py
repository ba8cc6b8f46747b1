"""The run line of the committed reports (plankstack.provenance), on planted files: the
digest follows every byte and name of the inputs, the commit is named only where the
inputs are as committed, and a report without the line, made by another command or of
other inputs, is stale; the line is what the regeneration tests leave out."""
import pytest

from plankstack import paths, provenance


@pytest.fixture
def inputs(tmp_path, monkeypatch):
    """Two input files in a scratch root standing for the repository."""
    monkeypatch.setattr(paths, "ROOT", tmp_path)
    (tmp_path / "cells").mkdir()
    a, b = tmp_path / "cells" / "a.lib", tmp_path / "rules.yaml"
    a.write_text("cell a\n")
    b.write_text("grid 5\n")
    return [a, b]


def test_line_round_trip_and_staleness(inputs):
    line = provenance.run_line("make update-x", inputs, "a cell and the rules")
    assert line.startswith("Run: `make update-x` on a tree without git history; inputs sha256 ")
    got = provenance.read(f"# title\n\n{line}\n\nfigures\n")
    assert got["cmd"] == "make update-x" and got["n"] == "2" and got["what"] == "a cell and the rules"
    text = f"# title\n\n{line}\n\n| x | 1 |\n"
    assert provenance.stale(text, "make update-x", inputs) == []
    assert provenance.without(text) == "# title\n\n\n\n| x | 1 |\n"
    # each term of the verdict: the line, the command, the inputs' bytes, their count
    assert provenance.stale(provenance.without(text), "make update-x", inputs)
    assert provenance.stale(text, "make update-y", inputs)
    inputs[0].write_text("cell a \n")
    assert any("not today's" in m for m in provenance.stale(text, "make update-x", inputs))
    inputs[0].write_text("cell a\n")
    assert provenance.stale(text, "make update-x", inputs[:1])
    assert provenance.stale(text + line + "\n", "make update-x", inputs) == ["2 run lines"]


def test_digest_follows_names_and_bytes(inputs, tmp_path):
    d = provenance.digest(inputs)
    assert d == provenance.digest(list(reversed(inputs)))         # order does not matter
    moved = tmp_path / "cells" / "b.lib"
    moved.write_text(inputs[0].read_text())
    assert provenance.digest([moved, inputs[1]]) != d              # the same bytes, another name
    with pytest.raises(FileNotFoundError):
        provenance.digest([tmp_path / "none.lib"])
    with pytest.raises(ValueError, match="in the repository, the spec or the kit"):
        provenance.digest(["/elsewhere/x.lib"])


def test_commit_named_only_where_the_inputs_are_committed(inputs, tmp_path):
    import subprocess
    env = {"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
           "GIT_COMMITTER_EMAIL": "t@t", "PATH": "/usr/bin:/bin"}
    for cmd in (["init", "-q"], ["add", "."], ["commit", "-q", "-m", "x"]):
        subprocess.run(["git", *cmd], cwd=tmp_path, check=True, env=env)
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=tmp_path, capture_output=True, text=True).stdout
    assert provenance.run_line("make u", inputs, "x").startswith(f"Run: `make u` at commit {head[:12]}; ")
    inputs[1].write_text("grid 10\n")
    assert " on a tree with uncommitted changes; " in provenance.run_line("make u", inputs, "x")
