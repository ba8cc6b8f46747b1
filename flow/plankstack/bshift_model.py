"""Reference model of pl_bshift8 (../shared/spec/macro.md) and its vector generator.

The model is written another way than rtl/pl_bshift8.v: the RTL shifts in three
stages of 1, 2 and 4 places; here every output bit is taken alone from the bit it
comes from (Y[i] = Dq[i - SHq] shifting left, Dq[i + SHq] shifting right, 0 where
that bit is outside D), and P is the parity of the count of ones of Y.

The state (Macro): Dq, SHq, DIRq, captured on a rising CLK edge while SLEEP = 0;
SLEEP rising (CLK at 0) forces Dq = PARK, SHq = 0, DIRq = 0 without a clock edge;
SLEEP falling keeps them until the next rising CLK edge. Y and P follow the state
(not registered). CLK is held at 0 while SLEEP = 1, so the generator never clocks
a sleeping macro (Macro.apply refuses it).

Vector files (tests/cases/bshift8/*.hex, read by tests/cases/bshift8/tb_pl_bshift8.v
with $readmemh): `//` comments, then one vector per line, six hex fields:

    OP D SH DIR Y P        e.g.  1 a5 3 0 28 1

  OP  1 clock:     D, SH, DIR applied, then one rising (and falling) CLK edge
      0 hold:      D, SH, DIR applied, no edge: the captured state must not move
      2 sleep on:  D, SH, DIR applied, then SLEEP rises (CLK at 0)
      3 sleep off: D, SH, DIR applied, then SLEEP falls (CLK at 0)
      f end:       the last line of every file (its other fields are 0)
  D   8 bits, SH 0-7, DIR 0/1: the inputs of this vector
  Y P the outputs expected after the vector's event

The testbench holds each vector 40 ns: inputs at 0, the event (CLK or SLEEP edge) at
10 ns, CLK back to 0 at 20 ns, Y and P compared at 30 ns.

Files (generate()): directed.hex (every SH and DIR for a set of D values: 00, ff, 01,
80, a5, 5a, b2, walking ones and zeros, with holds), random.hex (RANDOM_COUNT vectors
from RANDOM_SEED: clock edges and holds), sleep.hex (sleep entry and exit with CLK at
0 from several captured states, inputs moving while asleep and after SLEEP falls,
then capture resuming). Only sleep.hex depends on PARK; the committed files are at
the RTL's default PARK, read from rtl/pl_bshift8.v (rtl_park()).

Run: PYTHONPATH=flow python3 -m plankstack.bshift_model            check the committed
         vectors equal the generator's (exit 1 if not)
     PYTHONPATH=flow python3 -m plankstack.bshift_model --write    rewrite them
     (--park HEX --out DIR: the vectors at another PARK into another folder)
"""
import argparse
import random
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit, paths

RTL = paths.ROOT / "rtl" / "pl_bshift8.v"
VECTORS = paths.ROOT / "tests" / "cases" / "bshift8"
FILES = ("directed.hex", "random.hex", "sleep.hex")
WIDTH = 8

OPS = {"hold": 0x0, "clock": 0x1, "sleep_on": 0x2, "sleep_off": 0x3}
OP_NAMES = {v: k for k, v in OPS.items()}
END = 0xF

RANDOM_SEED = 8
RANDOM_COUNT = 511
# random.hex: one vector in RANDOM_HOLD_ONE_IN is a hold (inputs move, no edge)
RANDOM_HOLD_ONE_IN = 4

DIRECTED_D = (0x00, 0xFF, 0x01, 0x80, 0xA5, 0x5A, 0xB2)


# ------------------------------------------------------------------ the function
def shift(d, sh, dirn):
    """Y of macro.md, bit by bit: DIR 0 shifts towards Y[7] (Y[i] = D[i - SH]),
    DIR 1 towards Y[0] (Y[i] = D[i + SH]); zero fill."""
    if not (0 <= d < 1 << WIDTH and 0 <= sh < WIDTH and dirn in (0, 1)):
        raise ValueError(f"inputs out of range: D={d} SH={sh} DIR={dirn}")
    y = 0
    for i in range(WIDTH):
        src = i + sh if dirn else i - sh
        if 0 <= src < WIDTH and (d >> src) & 1:
            y |= 1 << i
    return y


def parity(y):
    """P = XOR of Y: 1 when Y holds an odd count of ones."""
    ones = 0
    for i in range(WIDTH):
        if (y >> i) & 1:
            ones += 1
    return ones % 2


def rtl_park(path=RTL):
    """The default PARK of rtl/pl_bshift8.v (`parameter [7:0] PARK = 8'hB2`)."""
    m = re.search(r"parameter\s*\[7:0\]\s*PARK\s*=\s*8'[hH]([0-9A-Fa-f]{1,2})\b", Path(path).read_text())
    if not m:
        raise ValueError(f"{path}: no `parameter [7:0] PARK = 8'h..`")
    return int(m.group(1), 16)


# ------------------------------------------------------------------ the state
@dataclass(frozen=True)
class Vector:
    op: int
    d: int
    sh: int
    dir: int
    y: int
    p: int

    def line(self):
        return f"{self.op:x} {self.d:02x} {self.sh:x} {self.dir:x} {self.y:02x} {self.p:x}"


class Macro:
    """The captured state and SLEEP; apply() one vector's inputs and event, returning
    the Vector with the Y and P expected after it."""

    def __init__(self, park):
        if not 0 <= park < 1 << WIDTH:
            raise ValueError(f"PARK {park} is not 8 bits")
        self.park = park
        self.state = None          # (Dq, SHq, DIRq); None: unknown (nothing captured yet)
        self.sleep = 0

    def apply(self, op, d, sh, dirn):
        if op == OPS["clock"]:
            if self.sleep:
                raise ValueError("a clock edge while SLEEP = 1 (CLK is held at 0 asleep)")
            self.state = (d, sh, dirn)
        elif op == OPS["sleep_on"]:
            if self.sleep:
                raise ValueError("SLEEP rises while it is 1")
            self.sleep = 1
            self.state = (self.park, 0, 0)
        elif op == OPS["sleep_off"]:
            if not self.sleep:
                raise ValueError("SLEEP falls while it is 0")
            self.sleep = 0
        elif op != OPS["hold"]:
            raise ValueError(f"unknown op {op}")
        if self.state is None:
            raise ValueError("outputs unknown: the first vector must be a clock edge or sleep on")
        y = shift(*self.state)
        return Vector(op, d, sh, dirn, y, parity(y))


def run_model(steps, park):
    """[(op name, D, SH, DIR)] -> [Vector] from a fresh Macro."""
    m = Macro(park)
    return [m.apply(OPS[op], d, sh, dirn) for op, d, sh, dirn in steps]


# ------------------------------------------------------------------ the vectors
def directed_d():
    """DIRECTED_D, then walking ones and walking zeros, each once."""
    out = list(DIRECTED_D)
    for i in range(WIDTH):
        for v in (1 << i, 0xFF ^ (1 << i)):
            if v not in out:
                out.append(v)
    return out


def directed_steps():
    """For each D of directed_d(): every DIR and SH captured, then a hold whose inputs
    all differ from the captured ones."""
    steps = []
    for d in directed_d():
        for dirn in (0, 1):
            for sh in range(WIDTH):
                steps.append(("clock", d, sh, dirn))
        steps.append(("hold", d ^ 0xFF, 0, 0))
    return steps


def random_steps(seed=RANDOM_SEED, count=RANDOM_COUNT):
    """count vectors from random.Random(seed) (getrandbits only, stable across Python
    versions): a clock edge, or one in RANDOM_HOLD_ONE_IN a hold; the first a clock."""
    rng = random.Random(seed)
    steps = []
    for k in range(count):
        hold = k > 0 and rng.getrandbits(16) % RANDOM_HOLD_ONE_IN == 0
        steps.append(("hold" if hold else "clock", rng.getrandbits(8), rng.getrandbits(3), rng.getrandbits(1)))
    return steps


def sleep_steps(park):
    """Sleep entry and exit, CLK at 0 throughout: from each captured state below, SLEEP
    rises (Y, P show PARK, SH 0, DIR 0 without an edge), inputs move while asleep
    (nothing may change), SLEEP falls (the parked state stays), inputs move again
    (still parked), then a clock edge captures again and a hold follows. The inputs
    while asleep include the captured state's own and ~PARK with every SH and DIR.
    Then twice into sleep without a clock edge between, and sleep from a parked state."""
    captured = [(0xFF, 7, 1), (0xA5, 3, 0), (0x01, 5, 0), (0x80, 1, 1), (park, 2, 1),
                (park ^ 0xFF, 0, 0), (0x5A, 4, 1), (0x00, 6, 0)]
    steps = []
    for n, (d, sh, dirn) in enumerate(captured):
        other = (d ^ 0xFF, (sh + 3) % WIDTH, 1 - dirn)
        steps.append(("clock", d, sh, dirn))
        steps.append(("hold", *other))
        steps.append(("sleep_on", *other))
        steps.append(("hold", d, sh, dirn))                       # the inputs of the last capture
        steps.append(("hold", park ^ 0xFF, (n + 1) % WIDTH or 1, n % 2))
        steps.append(("hold", 0xFF if n % 2 else 0x00, WIDTH - 1, 1 - n % 2))
        steps.append(("sleep_off", *other))
        steps.append(("hold", d, sh, dirn))
        steps.append(("hold", park ^ 0x5A, 7 - n % WIDTH, n % 2))
        nxt = captured[(n + 1) % len(captured)]
        steps.append(("clock", nxt[0] ^ 0x3C, (nxt[1] + 1) % WIDTH, nxt[2]))
        steps.append(("hold", *other))
    # every SH and DIR on the inputs while asleep (none captured)
    steps.append(("clock", 0xC3, 5, 1))
    steps.append(("sleep_on", 0xC3, 5, 1))
    for dirn in (0, 1):
        for sh in range(WIDTH):
            steps.append(("hold", park ^ 0xFF, sh, dirn))
    steps.append(("sleep_off", 0x3C, 2, 0))
    # sleep twice with no clock edge between, then capture of PARK itself
    steps.append(("sleep_on", 0x3C, 2, 0))
    steps.append(("hold", 0x77, 6, 1))
    steps.append(("sleep_off", 0x77, 6, 1))
    steps.append(("clock", park, 0, 0))
    steps.append(("clock", 0xE7, 3, 1))
    return steps


def header(name, what, park=None):
    lines = [f"// {name}: vectors of pl_bshift8 ({what}).",
             "// Written by plankstack.bshift_model (make update-rtl-vectors); do not edit:",
             "// tests/test_rtl.py holds this file to what the generator writes.",
             "// One vector per line: OP D SH DIR Y P (hex; OP 1 clock edge, 0 hold,",
             "// 2 sleep on, 3 sleep off, f end); see flow/plankstack/bshift_model.py."]
    if park is not None:
        lines.append(f"// PARK = {park:02x}")
    return lines


def file_text(lines, vectors):
    return "\n".join(lines + [v.line() for v in vectors] + [f"{END:x} 00 0 0 00 0"]) + "\n"


def generate(park=None):
    """{file name: text} of the three vector files, sleep.hex at PARK park (default:
    the RTL's)."""
    park = rtl_park() if park is None else park
    return {
        "directed.hex": file_text(header("directed.hex", "every SH and DIR for "
                                         f"{len(directed_d())} values of D, with holds"),
                                  run_model(directed_steps(), park)),
        "random.hex": file_text(header("random.hex", f"{RANDOM_COUNT} vectors, seed {RANDOM_SEED}: "
                                       f"clock edges, one in {RANDOM_HOLD_ONE_IN} a hold"),
                                run_model(random_steps(), park)),
        "sleep.hex": file_text(header("sleep.hex", "sleep entry and exit with CLK at 0", park),
                               run_model(sleep_steps(park), park)),
    }


def write(folder=VECTORS, park=None):
    """Write generate(park) into folder; the names of the files that changed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    changed = []
    for name, text in generate(park).items():
        path = folder / name
        if not path.is_file() or path.read_text() != text:
            path.write_text(text)
            changed.append(name)
    return changed


def stale(folder=VECTORS, park=None):
    """The files of folder that are missing or differ from generate(park)."""
    return [name for name, text in generate(park).items()
            if not (Path(folder) / name).is_file() or (Path(folder) / name).read_text() != text]


# ------------------------------------------------------------------ reading and coverage
def read_vectors(path):
    """[(line number, Vector)] of a vector file, up to its end line (required)."""
    out = []
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        tok = line.split()
        if len(tok) != 6:
            raise ValueError(f"{path}:{n}: '{raw}' is not six hex fields")
        op, d, sh, dirn, y, p = (int(t, 16) for t in tok)
        if op == END:
            return out
        if op not in OP_NAMES:
            raise ValueError(f"{path}:{n}: unknown op {op:x}")
        out.append((n, Vector(op, d, sh, dirn, y, p)))
    raise ValueError(f"{path}: no end line ({END:x} ...)")


def check_expected(vectors, park):
    """The vectors' own Y and P against the model from a fresh Macro: [problem]."""
    m, bad = Macro(park), []
    for k, v in enumerate(vectors):
        want = m.apply(v.op, v.d, v.sh, v.dir)
        if (want.y, want.p) != (v.y, v.p):
            bad.append(f"vector {k}: Y P {v.y:02x} {v.p} where the model gives {want.y:02x} {want.p}")
    return bad


def coverage(files, park):
    """What the vector files ({name: [Vector]}) fail to cover (empty: they cover):
    every SH with each DIR captured, each captured shift both with Y not 0; Y[7] and
    every other bit of Y at 1 with P at 0 and at 1; holds whose inputs differ from the
    state; and the sleep protocol: SLEEP rising from a state that is not parked with SH
    not 0, inputs moving while asleep (other D, SH and DIR than the parked state), SLEEP
    falling, inputs moving after it with no edge, then a clock edge capturing a state
    that is not the parked one."""
    problems = []
    caps, ys, ps = set(), set(), set()
    moved_hold = False
    sleep_from_shifted = moved_asleep = moved_after_wake = resumed = False
    for vectors in files.values():
        m = Macro(park)
        phase = None      # None, 'asleep', 'woken' (asleep, then SLEEP fell, no edge yet)
        for v in vectors:
            before = m.state
            if v.op == OPS["sleep_on"] and before is not None and before[1] != 0 and shift(*before) != park:
                sleep_from_shifted = True
            m.apply(v.op, v.d, v.sh, v.dir)
            if v.op == OPS["clock"]:
                caps.add((v.sh, v.dir, v.y != 0))
                if phase == "woken" and (v.d, v.sh, v.dir) != (park, 0, 0) and v.y != park:
                    resumed = True
                phase = None
            elif v.op == OPS["sleep_on"]:
                phase = "asleep"
            elif v.op == OPS["sleep_off"]:
                phase = "woken"
            elif v.op == OPS["hold"]:
                if (v.d, v.sh, v.dir) != m.state:
                    moved_hold = True
                if phase == "asleep" and v.d != park and v.sh != 0 and v.dir != 0:
                    moved_asleep = True
                if phase == "woken" and v.d != park and v.sh != 0:
                    moved_after_wake = True
            ys.add(v.y)
            ps.add((v.p, v.y >> 7))
    for sh in range(WIDTH):
        for dirn in (0, 1):
            if (sh, dirn, True) not in caps:
                problems.append(f"SH={sh} DIR={dirn} never captured with Y not 0")
    for i in range(WIDTH):
        if not any((y >> i) & 1 for y in ys):
            problems.append(f"Y[{i}] never 1")
    for p in (0, 1):
        if (p, 1) not in ps:
            problems.append(f"P never {p} with Y[7] at 1")
    for ok, what in ((moved_hold, "a hold with inputs other than the captured state"),
                     (sleep_from_shifted, "SLEEP rising from a shifted state (SH not 0, Y not PARK)"),
                     (moved_asleep, "inputs moving while asleep (D not PARK, SH not 0, DIR 1)"),
                     (moved_after_wake, "inputs moving after SLEEP falls, before a clock edge"),
                     (resumed, "a clock edge after sleep capturing a state other than the parked one")):
        if not ok:
            problems.append(f"no {what}")
    return problems


# ------------------------------------------------------------------ entry point
def main(argv=None):
    kit.check()
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--write", action="store_true", help="rewrite the vector files from the generator")
    ap.add_argument("--park", type=lambda s: int(s, 16), default=None,
                    help="PARK in hex (default: the RTL's, from rtl/pl_bshift8.v)")
    ap.add_argument("--out", type=Path, default=VECTORS, help="the folder of the vector files")
    args = ap.parse_args(argv)
    if args.write:
        changed = write(args.out, args.park)
        for name in FILES:
            print(f"vectors {name}: {'rewritten' if name in changed else 'unchanged'}")
        return 0
    bad = stale(args.out, args.park)
    for name in FILES:
        print(f"vectors {name}: {'differs from the generator (make update-rtl-vectors)' if name in bad else 'current'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
