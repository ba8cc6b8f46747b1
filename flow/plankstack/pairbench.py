"""An independent bench for the sequential figures of plankstack.pair.

Not plankstack.pair re-run: another deck around the same extractions, another sequence,
another way to decide.

- Netlist: the line is pi sections (half of each segment's capacitance at each end, where
  plankstack.pair puts all of it at the segment's far end); the elements' own
  extractions are the same (R+C for the pulser and the latch under test, C for the
  seven loads): a C-only netlist of the pulser and latch ran 7 % faster CLK to Q (tt),
  and the kit's cells' setup moved by tens of ps under an RC-shaped edge in place of the
  Liberty's linear ramp, both more than the tolerance this bench must hold to catch a
  swapped edge. (With the loads R+C too, CLK to Q of the kit latch on the line at ff moved
  by under 1 ps, at twice the time.)
- Time step: at most TMAX_PS (plankstack.pair: 20 ps).
- Stimulus: CLK and D are linear ramps with the Liberty's 20-80 % time, each on the pin
  through an ideal VCVS (the CLK source's energy read through it), on another timeline:
  CLK_GAP_NS flat after each CLK ramp (plankstack.pair: 1.5 ns), the edge under test one
  full period after the edge that writes the old value, Q watched TAIL_NS after D's
  last edge.
- Decision: no bisection and no control-language logic. Each trial prints the 50 %
  crossings of CLK (edge 2), of D (its new edge and its return) and the LAST 50 %
  crossing of Q, and Q at the end; Python decides. Setup and hold are the measured
  distances of D's crossings from CLK's; the pass criterion is plankstack.pair's (Q's
  last crossing of VDD/2 no later than 1.1 x this bench's own CLK to Q, and Q within
  10 % of VDD of the new rail at the end), taken from those numbers.
- The STA-read criterion (plankstack.pair's, seqchar's constants): setup, Q's last crossing
  of VDD/2 no later than LATCH_PUSHOUT x this bench's own transparent D -> Q (the latch
  alone, enable on VDD, transparent()) after D's crossing, nor than LATCH_PUSHOUT x its CLK
  to Q after CLK's, and Q in the LATCH_SETTLED_PCT band at the end; hold, D old through
  CLK and new from the hold on, Q's highest and lowest from edge 2 on and its end within
  the band of the old value.
- A hold figure is named by D's edge after CLK (its return), as plankstack.pair names it.
- (The capture criterion, Q within 10 % of VDD of the new rail at the end however late, is
  still decided here for a figure that has one.)
- Each figure is checked by a bracket at its tolerance: setup (and hold) figure v must
  fail at v - tol and pass at v + tol; CLK to Q within tol of this bench's own reference;
  the clock energy within its tolerance of this bench's own cycle energy.

TOLERANCE: round figures above what the undamaged figures need at every corner (the
bisection's resolution, 2-3 ps, and the netlist's and sequence's differences), tight
enough that a figure doubled or halved, setup put for hold, a rise figure for a fall
one, the larger of the two edges for the smaller, is caught wherever that moves it past
the tolerance (tests/test_pair.py counts those).

Run: PYTHONPATH=flow python3 -m plankstack.pairbench [--corner tt ...]
"""
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit, pair, tools

# The checks' tolerances: (relative, absolute ns) for times, relative for energy.
TOLERANCE = {"setup": (0.03, 0.010), "hold": (0.03, 0.010), "capture": (0.03, 0.010), "tcq": (0.02, 0.005),
             "energy": (0.05, 0.0), "sta_setup": (0.03, 0.010), "sta_hold": (0.03, 0.010)}
CLK_GAP_NS = 2.5          # CLK flat after each of its ramps
TAIL_NS = 3.0             # observed this long after the last D crossing a trial can have
TMAX_PS = 10              # largest time step (plankstack.pair: 20 ps)
RESULT = re.compile(r"^IND\s+(\S+)\s+(.*)$", re.M)


def tolerance(kind, value):
    rel, ab = TOLERANCE[kind]
    return max(rel * abs(value), ab)


def wire_pi(corner):
    """The line as pi sections: each segment's R between its ends, half its C at each."""
    w = pair.wire_model(pair.corner_settings(corner)["rc"])
    L = pair.segment_um()
    r, c = w["ohm_per_um"] * L, w["f_per_um"] * L
    out = [f"* pulse line as pi sections: {pair.LINE_SLICES} x {L} um met2"]
    prev = "p0"
    for k in range(1, pair.LINE_SLICES + 1):
        out += [f"ra{k} {prev} p{k} {r:.9g}", f"cb{k}a {prev} 0 {c / 2:.9g}", f"cb{k}b p{k} 0 {c / 2:.9g}"]
        prev = f"p{k}"
    return out


def elements(corner):
    return pair.elements(corner, wire=wire_pi)


@dataclass
class Trial:
    tag: str
    new: bool                 # D's new value is 1
    setup: float = None       # ns, D's 50 % this far before CLK's (None: the reference's early edge)
    hold: float = None        # ns, D back this far after CLK's (None: D stays)
    energy_level: int = None  # an energy trial: D held at this level
    capture: bool = False     # the capture criterion: Q at the new value at the end, however late
    sta: bool = False         # the STA-read criterion (seqchar's): setup (setup given) or hold (hold given,
                              # D old through CLK and new from the hold on)


def plan_times(d_slew, clk_slew):
    """(t_clk: CLK edge 2's 50 %, (edge 1 start, fall 1 start, edge 2 start, fall 2 start)) ns."""
    rc, rd = pair.ramp_ns(clk_slew), pair.ramp_ns(d_slew)
    s1 = 0.1
    f1 = s1 + rc + CLK_GAP_NS
    s2 = f1 + rc + CLK_GAP_NS + rd
    f2 = s2 + rc + CLK_GAP_NS
    return s2 + rc / 2, (s1, f1, s2, f2)


def early_setup(d_slew, clk_slew):
    """The reference's setup: D's ramp ends CLK_GAP_NS / 2 before CLK's starts."""
    return pair.ramp_ns(d_slew) / 2 + pair.ramp_ns(clk_slew) / 2 + CLK_GAP_NS / 2


def _ramp_pwl(points, ramp, vdd):
    """A PWL: [(ramp start ns, level 0|1)], starting at points[0]'s level."""
    out = [f"0 {vdd * points[0][1]:.9g}"]
    for t, lv in points[1:]:
        prev = out[-1].split()[1]
        out += [f"{t * 1e-9:.9g} {prev}", f"{(t + ramp) * 1e-9:.9g} {vdd * lv:.9g}"]
    return " ".join(out)


def deck(el, corner, d_slew, clk_slew, trials):
    s = pair.corner_settings(corner)
    vdd = float(s["vdd"])
    tcl, (s1, f1, s2, f2) = plan_times(d_slew, clk_slew)
    rc, rd = pair.ramp_ns(clk_slew), pair.ramp_ns(d_slew)
    clk = _ramp_pwl([(0, 0), (s1, 1), (f1, 0), (s2, 1), (f2, 0)], rc, vdd)
    lines = [f"* plankstack.pairbench: {el.label} at {corner} (independent bench)",
             pair.lib_line(corner),
             *[f'.include "{Path(x).resolve()}"' for x in el.netlists], f".temp {s['temp_c']}", "", el.body, "",
             f"vvdd vdd 0 {vdd:.9g}", "vgnd vss 0 0",
             f"vclks clks 0 pwl({clk})", "eclk clk 0 clks 0 1",
             "vds ds 0 pwl(0 0 1e-9 0)", "ed d 0 ds 0 1",
             f"xdut clk d q vdd vss dut_{el.name}", f"cq q 0 {pair.q_load_pf() * 1e-12:.9g}", "",
             ".control", "set numdgt=12", f"option noinit {tools.TRANSIENT_SOLVER}", "save clk d q vvdd#branch eclk#branch"]
    vh = vdd / 2
    for t in trials:
        lv0, lv1 = (0, 1) if t.new else (1, 0)
        if t.energy_level is not None:
            start = s2 - 0.05
            stop = start + (s2 - s1)
            lines += [f"alter @vds[pwl] = [ 0 {vdd * t.energy_level:.9g} 1e-9 {vdd * t.energy_level:.9g} ]",
                      f"tran 10p {stop * 1e-9 + 5e-12:.9g} 0 {TMAX_PS}p",
                      f"let pw = -{vdd:.9g} * i(vvdd) - v(clk) * i(eclk)",
                      f"meas tran e integ pw from={start * 1e-9:.9g} to={stop * 1e-9:.9g}",
                      f"echo IND {t.tag} $&e", "destroy all"]
            continue
        if t.sta and t.hold is not None:
            # D old through CLK, new from the hold on (one D edge)
            on = tcl + t.hold - rd / 2
            pts, last_d = [(0, lv0), (on, lv1)], on
        else:
            setup = t.setup if t.setup is not None else early_setup(d_slew, clk_slew)
            on = tcl - setup - rd / 2
            pts = [(0, lv0), (on, lv1)]
            last_d = on
        if t.hold is not None and not t.sta:
            off = max(tcl + t.hold - rd / 2, on + rd)
            pts.append((off, lv0))
            last_d = off
        tend = max(last_d, tcl) + rd + TAIL_NS
        lines += [f"alter @vds[pwl] = [ {_ramp_pwl(pts, rd, vdd)} ]",
                  f"tran 10p {tend * 1e-9 + 5e-12:.9g} 0 {TMAX_PS}p",
                  "let tck = -1", "let tdn = -1", "let tdb = -1", "let tql = -1",
                  f"meas tran tck when v(clk)={vh:.9g} rise=2",
                  f"meas tran tdn when v(d)={vh:.9g} cross=1",
                  *( [f"meas tran tdb when v(d)={vh:.9g} cross=2"] if t.hold is not None else []),
                  f"meas tran tql when v(q)={vh:.9g} cross=last",
                  f"meas tran qend find v(q) at={tend * 1e-9:.9g}",
                  f"meas tran qhi max v(q) from={s2 * 1e-9:.9g} to={tend * 1e-9:.9g}",
                  f"meas tran qlo min v(q) from={s2 * 1e-9:.9g} to={tend * 1e-9:.9g}",
                  f"echo IND {t.tag} $&tck $&tdn $&tdb $&tql $&qend $&qhi $&qlo", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Outcome:
    tag: str
    at: float          # the trial's setup (setup rows) or hold (hold rows), as asked, ns
    setup: float       # measured, ns
    hold: float        # measured, ns (None: D stays)
    tcq: float         # Q's last crossing after CLK, ns (None: Q never crossed)
    qend: float
    passed: bool
    qhi: float = None  # Q's highest and lowest from CLK's edge 2 on
    qlo: float = None


def outcomes(el, corner, d_slew, clk_slew, trials, folder, name=None):
    """Run the trials (one session in folder; cached on the deck and netlists) and decide
    each."""
    vdd = float(pair.corner_settings(corner)["vdd"])
    text = deck(el, corner, d_slew, clk_slew, trials)
    name = name or f"ind_{pair.point_tag(pair.Point(d_slew, clk_slew))}"
    raw = run_deck(text, el.netlists, folder, name)
    dq_ref = transparent(el, corner, d_slew, folder) if any(t.sta for t in trials) else {}
    out, ref = {}, {}
    for t in trials:
        if t.energy_level is not None:
            out[t.tag] = float(raw[t.tag][0]) * 1e15
            continue
        tck, tdn, tdb, tql, qend, qhi, qlo = (float(x) for x in raw[t.tag])
        tcq = (tql - tck) * 1e9 if tql > 0 else None
        at = t.setup if t.setup is not None else t.hold
        if t.sta and t.hold is not None:
            # the STA-read hold: D's one crossing is the hold's; Q's extremes from edge 2 on
            o = Outcome(t.tag, at, None, (tdn - tck) * 1e9, tcq, qend, False, qhi, qlo)
            if abs(o.hold - t.hold) > 0.001:
                raise RuntimeError(f"pairbench {t.tag}: D {o.hold:.4f} ns after CLK's, asked {t.hold:.4f}")
            out[t.tag] = o
            continue
        o = Outcome(t.tag, at, (tck - tdn) * 1e9, (tdb - tck) * 1e9 if t.hold is not None else None, tcq, qend,
                    False, qhi, qlo)
        # the D crossings as asked (a trial that did not place D where it meant is no evidence)
        if t.setup is not None and abs(o.setup - t.setup) > 0.001:
            raise RuntimeError(f"pairbench {t.tag}: D's crossing {o.setup:.4f} ns before CLK's, asked {t.setup:.4f}")
        if t.hold is not None and t.hold > -o.setup and abs(o.hold - t.hold) > 0.001:
            raise RuntimeError(f"pairbench {t.tag}: D back {o.hold:.4f} ns after CLK's, asked {t.hold:.4f}")
        out[t.tag] = o
    for t in trials:
        if t.energy_level is None and t.setup is None and t.hold is None:
            ref[t.new] = out[t.tag]
    for t in trials:
        if t.energy_level is not None or (t.setup is None and t.hold is None):
            continue
        o, r = out[t.tag], ref[t.new]
        rail = vdd if t.new else 0.0
        band = pair.LATCH_SETTLED_PCT / 100 * vdd
        if t.sta and t.hold is not None:
            # Q never leaves the old value by more than the band (seqchar's hold criterion)
            old = vdd - rail
            o.passed = max(abs(o.qhi - old), abs(o.qlo - old), abs(o.qend - old)) <= band
            continue
        if t.sta:
            # Q's last crossing of VDD/2 by LATCH_PUSHOUT x the transparent D -> Q after D's
            # crossing, no earlier than LATCH_PUSHOUT x this bench's CLK to Q; settled in the band
            dq = dq_ref[t.new]
            due = max(-o.setup + pair.LATCH_PUSHOUT * dq, pair.LATCH_PUSHOUT * r.tcq)
            o.passed = (o.tcq is not None and o.tcq <= due and abs(o.qend - rail) <= band)
            continue
        settled = o.tcq is not None and abs(o.qend - rail) <= pair.SETTLED * vdd
        o.passed = settled if t.capture else (settled and r.tcq is not None and o.tcq <= (1 + pair.PUSHOUT) * r.tcq)
    for new, r in ref.items():
        rail = vdd if new else 0.0
        r.passed = r.tcq is not None and abs(r.qend - rail) <= pair.SETTLED * vdd
    return out


def transparent(el, corner, d_slew, folder):
    """{True: D rising, False: D falling}: this bench's own D -> Q of the element's latch
    under test held transparent (enable on VDD, D through an ideal VCVS, one pulse of D
    CLK_GAP_NS long each way, Q at the pair's load), ns, from the measured crossings."""
    cell = next(c for c, k in el.cells if k == pair.LINE_SLICES)
    netlist = el.netlists[1]
    s = pair.corner_settings(corner)
    vdd = float(s["vdd"])
    rd = pair.ramp_ns(d_slew)
    en, d, q = (pair.pin_of(cell, cell != pair.LATCH, r) for r in ("clock", "d", "q"))
    up, dn = 0.2, 0.2 + rd + CLK_GAP_NS
    end = dn + rd + CLK_GAP_NS
    text = "\n".join([
        f"* plankstack.pairbench: {cell} transparent at {corner} (independent D -> Q)", pair.lib_line(corner),
        f'.include "{Path(netlist).resolve()}"', f".temp {s['temp_c']}",
        pair._instance("xt", cell, netlist, {en: "vdd", d: "d", q: "q"}),
        f"vvdd vdd 0 {vdd:.9g}", "vgnd vss 0 0", f"vds ds 0 pwl({_ramp_pwl([(0, 0), (up, 1), (dn, 0)], rd, vdd)})",
        "ed d 0 ds 0 1", f"cq q 0 {pair.q_load_pf() * 1e-12:.9g}", ".control", "set numdgt=12", f"option noinit {tools.TRANSIENT_SOLVER}",
        f"tran 10p {end * 1e-9:.9g} 0 {TMAX_PS}p",
        *[f"meas tran {v} when v({w})={vdd / 2:.9g} cross={k}" for v, w, k in
          (("d1", "d", 1), ("d2", "d", 2), ("q1", "q", 1), ("q2", "q", 2))],
        "echo IND dq $&d1 $&d2 $&q1 $&q2", ".endc", ".end", ""])
    d1, d2, q1, q2 = (float(x) for x in run_deck(text, [netlist], folder, f"transparent_d{d_slew:g}")["dq"])
    return {True: (q1 - d1) * 1e9, False: (q2 - d2) * 1e9}


def run_deck(text, netlists, folder, name):
    """{tag: [words]} of the deck's IND lines, cached beside it (pair.cached(): keyed on
    the deck's and netlists' bytes, computed under the folder's lock, written atomically)."""
    folder = Path(folder)

    def compute():
        log = tools.ngspice(text, folder, name)
        results = {m.group(1): m.group(2).split() for m in RESULT.finditer(log)}
        if not results:
            raise RuntimeError(f"pairbench: ngspice printed no results; see {folder / (name + '.log')}:\n{log[-2000:]}")
        return results
    return pair.cached(folder, name, pair.fingerprint(text, netlists), compute)


# ------------------------------------------------------------------ the checks
def figure_rows(fig):
    """[(key, kind, edge, value, hold for a boundary point)] of one point's figures."""
    rows = []
    for edge in ("rise", "fall"):
        e = fig[edge]
        rows += [(f"tcq_{edge}", "tcq", edge, e["tcq"], None), (f"setup_{edge}", "setup", edge, e["setup"], None),
                 (f"hold_{edge}", "hold", edge, e["hold"], None)]
        if "capture" in e:
            rows.append((f"capture_{edge}", "capture", edge, e["capture"], None))
        for k in ("sta_setup", "sta_hold"):
            if k in e:
                rows.append((f"{k}_{edge}", k, edge, e[k], None))
    if "boundary" in fig:
        b = fig["boundary"]
        for k, (h, s, _) in enumerate(b["pairs"]):
            rows.append((f"boundary{k}", "setup", b["edge"], s, h))
    if "energy" in fig:
        rows.append(("energy", "energy", None, sum(fig["energy"]) / 2, None))
    return rows


def trials_for(rows):
    """The trials that check rows: a reference per edge, each setup/hold at v -/+ tol."""
    trials = [Trial("ref_rise", True), Trial("ref_fall", False)]
    for key, kind, edge, v, h in rows:
        new = edge == "rise"
        if kind in ("setup", "hold", "capture", "sta_setup", "sta_hold"):
            tol = tolerance(kind, v)
            for side, dv in (("lo", -tol), ("hi", +tol)):
                if kind == "hold":
                    # named by D's return: the trial whose D first moves the other way
                    trials.append(Trial(f"{key}_{side}", not new, setup=None, hold=v + dv))
                elif kind == "sta_hold":
                    trials.append(Trial(f"{key}_{side}", new, setup=None, hold=v + dv, sta=True))
                elif kind == "sta_setup":
                    trials.append(Trial(f"{key}_{side}", new, setup=v + dv, sta=True))
                else:
                    trials.append(Trial(f"{key}_{side}", new, setup=v + dv, hold=h, capture=kind == "capture"))
        elif kind == "energy":
            trials += [Trial("energy0", False, energy_level=0), Trial("energy1", True, energy_level=1)]
    # each trial once (a damaged copy may ask for the same trial as another row)
    seen, out = set(), []
    for t in trials:
        if t.tag not in seen:
            seen.add(t.tag)
            out.append(t)
    return out


def problems(fig, ind):
    """Every figure of one point (pair.figures' shape) against the bench's outcomes ind
    (from check_trials): a list of what disagrees (empty: all agree)."""
    bad = []
    for key, kind, edge, v, h in figure_rows(fig):
        if kind == "tcq":
            r = ind[f"ref_{edge}"]
            if r.tcq is None or not r.passed:
                bad.append(f"{key}: the independent reference did not switch Q")
            elif abs(r.tcq - v) > tolerance("tcq", v):
                bad.append(f"{key}: {v:.4f} ns, the independent bench {r.tcq:.4f} ns")
        elif kind == "energy":
            e = (ind["energy0"] + ind["energy1"]) / 2
            if abs(e - v) > tolerance("energy", v):
                bad.append(f"{key}: {v:.4g} fJ, the independent bench {e:.4g} fJ")
        else:
            tol = tolerance(kind, v)
            known = [o for tag, o in ind.items() if tag.startswith(f"{key}_") and isinstance(o, Outcome)]
            if not known:
                bad.append(f"{key}: not checked by the independent bench")
                continue
            lo, hi = decided(known, v - tol), decided(known, v + tol)
            if lo is not False:
                bad.append(f"{key}: {kind} {v:.4f} ns - tolerance "
                           + ("passes" if lo else "is not shown to fail") + " in the independent bench")
            if hi is not True:
                bad.append(f"{key}: {kind} {v:.4f} ns + tolerance "
                           + ("fails" if hi is False else "is not shown to pass") + " in the independent bench")
    return bad


def decided(known, at):
    """Pass (True), fail (False) or not decided (None) of a trial at `at` from the trials
    run (known Outcomes of one figure): a setup or hold at or below one that failed fails,
    at or above one that passed passes (the criterion is monotonic in each: D earlier, or
    back later, never makes it worse). A report figure is checked at its own v -/+ tol,
    where the bench ran; a damaged copy's figure is decided wherever the bench's trials
    decide it, and a figure they do not decide is not shown right."""
    if any(not o.passed and o.at >= at for o in known):
        return False
    if any(o.passed and o.at <= at for o in known):
        return True
    return None


def check_trials(el, corner, fig, extra_rows=(), new=None, folder=None):
    """The outcomes of every trial that checks fig (and extra rows, e.g. damaged copies'),
    or of those whose D moves to 1 first (new True: the reference of D rising, the setup
    of D rising and the hold of D falling, named by D's return) or to 0 first (new False),
    one session in folder (default: check_folder())."""
    rows = figure_rows(fig) + list(extra_rows)
    trials = [t for t in trials_for(rows) if new is None or t.new == new]
    return outcomes(el, corner, fig["d_slew"], fig["clk_slew"], trials,
                    folder or check_folder(el.name, corner, fig, new))


def check_folder(name, corner, fig, new=None):
    """build/pair/independent/<element>/<corner>/<point>[_rise|_fall]: one run folder per
    session of this bench (a session per point, or per D edge)."""
    part = pair.point_tag(pair.Point(fig["d_slew"], fig["clk_slew"]))
    if new is not None:
        part += "_rise" if new else "_fall"
    return pair.run_folder("independent", name, corner, part)


# seconds of this bench's session at the datasheet point, about (pair.schedule()'s weights,
# the longest first): 55-59 s for the pair (the STA-read and boundary trials too), 40-47 s
# for the kit latch on the line, 8-9 s for the flop (make pair, cores 5-6)
SESSION_S = {"pair": 57, "pulsed_dlxtp": 43, "dfxtp": 8}


def check_jobs(key, name, corner, split=False, fig_key=None):
    """pair.schedule() jobs of the check of one point of element name at corner (its
    figures the result of job fig_key, default key[1:]): a session per D edge (split) or
    one, and key: their outcomes merged."""
    fig_key = fig_key or key[1:]
    news = (True, False) if split else (None,)
    weight = SESSION_S[name]

    def one(figs, new):
        fig = next(iter(figs.values()))
        el = next(e for e in elements(corner) if e.name == name)
        return check_trials(el, corner, fig, new=new)
    jobs = {(*key, str(new)): (weight // len(news), lambda figs, new=new: one(figs, new), (fig_key,),
                               f"independent {name} {corner}" + ("" if new is None else f" D to {int(new)} first"))
            for new in news}

    def merge(*parts):
        out = {}
        for p in parts:
            out.update(p)
        return out
    jobs[key] = (0, merge, tuple((*key, str(new)) for new in news))
    return jobs


def check(name, corner, fig, split=False):
    """The outcomes of every trial that checks fig (one point of element name at corner):
    one session, or one per D edge side by side (split)."""
    jobs = check_jobs(("ind", name, corner), name, corner, split, fig_key="fig")
    jobs["fig"] = (0, lambda: {"pt": fig}, ())
    return pair.schedule(jobs, "pairbench")[("ind", name, corner)]


def check_all(figs):
    """{(element, corner): the outcomes of the trials that check its datasheet point} for
    pair.run()'s figures, a session per element and corner, the heaviest first."""
    jobs = {}
    for name in figs:
        for corner in figs[name]:
            jobs[("fig", name, corner)] = (0, lambda f=figs[name][corner]: f, ())
            jobs.update(check_jobs(("ind", name, corner), name, corner, fig_key=("fig", name, corner)))
    res = pair.schedule(jobs, "pairbench")
    return {(name, corner): res[("ind", name, corner)] for name in figs for corner in figs[name]}


def main(argv=None):
    kit.check()
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", action="append")
    args = ap.parse_args(argv)
    corners = args.corner or pair.conventions()["liberty_corners"]
    figs = pair.run(corners)
    ok = True
    for (name, corner), ind in check_all(figs).items():
        bad = problems(next(iter(figs[name][corner].values())), ind)
        print(f"pairbench {name} {corner}: {'agrees' if not bad else 'DISAGREES'}")
        for b in bad:
            print(f"    {b}")
        ok &= not bad
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
