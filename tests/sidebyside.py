"""A test module's fixed list of independent runs (subprocesses, simulator sessions),
side by side: every run the module's selected tests will ask for goes to a pool of
plankstack.tools.jobs() threads at once, and each test waits for its own run's result
and asserts on it, one test per case as before.

Under pytest-xdist the module's tests may be spread over several workers (the worker
cannot tell the distribution: its options say `no`): the first worker to ask runs the
whole list in its pool, under a lock in the test run's shared temporary folder, and
keeps the results there (JSON) for the other workers of the same run, so no run is
made twice and none is reused by another test run."""
import fcntl
import json
import os
from concurrent.futures import ThreadPoolExecutor

from plankstack import tools


def selected_params(request):
    """(test name, its parameters) of each selected test of the requesting module in
    this session (after -k, -m and the CI stage's selection)."""
    out = []
    for item in request.session.items:
        if item.module is request.module and hasattr(item, "callspec"):
            out.append((item.originalname, dict(item.callspec.params)))
    return out


class RunFailed(RuntimeError):
    """A run of the list raised; its test fails with the words."""


class SideBySide:
    """fn(case) of every case in a pool of tools.jobs() threads, all submitted at once;
    result() and results() wait for theirs. Results must be JSON values (lists, not
    sets or tuples: a shared result comes back through JSON)."""

    def __init__(self, fn, cases):
        self.fn, self.cases = fn, list(cases)
        self.pool = ThreadPoolExecutor(max_workers=tools.jobs())
        self.futures = {c: self.pool.submit(fn, c) for c in self.cases}

    def results(self, cases):
        return {c: self.futures[c].result() for c in cases}

    def result(self, case):
        return self.results([case])[case]

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


class Shared:
    """The results of a SideBySide made once per test run for every pytest-xdist worker:
    the first to ask computes the whole list under the lock and writes it to
    <folder>/<name>.json; the others wait on the lock and read it."""

    def __init__(self, fn, cases, folder, name):
        self.fn, self.cases = fn, list(cases)
        self.file = folder / f"{name}.json"
        self.lock = folder / f"{name}.lock"
        self.data = None

    def _load(self):
        with open(self.lock, "a") as lk:
            fcntl.flock(lk, fcntl.LOCK_EX)
            if not self.file.is_file():
                runs = SideBySide(self._caught, self.cases)
                try:
                    got = runs.results(self.cases)
                finally:
                    runs.close()
                tools.write_atomic(self.file, json.dumps([[json.dumps(c), got[c]] for c in self.cases]))
            self.data = {_key(json.loads(k)): v for k, v in json.loads(self.file.read_text())}

    def _caught(self, case):
        try:
            return {"ok": self.fn(case)}
        except Exception as e:          # the test of this case fails with it, not the others
            return {"error": f"{type(e).__name__}: {e}"}

    def results(self, cases):
        if self.data is None:
            self._load()
        out = {}
        for c in cases:
            got = self.data[_key(c)]
            if "error" in got:
                raise RunFailed(got["error"])
            out[c] = got["ok"]
        return out

    def result(self, case):
        return self.results([case])[case]

    def close(self):
        pass


def _key(case):
    """A case (a string or a tuple of strings) as it comes back from JSON."""
    return tuple(case) if isinstance(case, (list, tuple)) else case


def side_by_side(request, tmp_path_factory, name, fn, cases):
    """The runs of a module's fixed list (see the module doc): a SideBySide in this
    process, or under pytest-xdist a Shared one of the test run. name: the module's
    (unique in the run)."""
    if not os.environ.get("PYTEST_XDIST_WORKER"):
        return SideBySide(fn, cases)
    # each worker's basetemp is <the run's basetemp>/popen-<worker>
    return Shared(fn, cases, tmp_path_factory.getbasetemp().parent, name)
