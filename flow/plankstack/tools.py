"""What the flows share: running an external tool (Magic, netgen, KLayout, OpenROAD,
OpenSTA) in a run folder.

Every tool runs with a fresh temporary HOME (KLayout creates ~/.klayout, yosys
~/.local/state: toolchain.md says always) and closed stdin (a batch tool waiting for
input would hang the flow); its stdout + stderr are returned and, when the caller
names a log, kept there next to its inputs."""
import os
import subprocess
import tempfile
from pathlib import Path

from . import kit


def run(cmd, cwd, log=None, env=None):
    """Run cmd (a list; Paths allowed) in the folder cwd with a fresh temporary HOME and
    env's variables added to this process's environment. log: file (relative to cwd
    unless absolute) that gets stdout + stderr. Returns the CompletedProcess (text)."""
    full = dict(os.environ, **(env or {}))
    with tempfile.TemporaryDirectory(prefix="plk_home_") as home:
        full["HOME"] = home
        proc = subprocess.run([str(c) for c in cmd], cwd=cwd, env=full, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL)
    if log is not None:
        Path(cwd, log).write_text(proc.stdout + proc.stderr)
    return proc


def magic_cmd(script):
    """Magic in batch with the kit's magicrc on the Tcl script."""
    return ["magic", "-dnull", "-noconsole", "-rcfile", kit.magicrc(), script]


def magic(script, cwd, log=None, env=None):
    """run() of magic_cmd(script); cwd is the run folder Magic finds cells in first."""
    return run(magic_cmd(script), cwd, log, env)
