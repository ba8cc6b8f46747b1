"""Magic extraction of plankstack cells into three SPICE netlists.

From build/cells/<cell>/<cell>.mag this writes, in build/ext/<cell>/:
  <cell>.lvs.spice  devices only, for netgen
  <cell>.c.spice    devices + every coupling and substrate capacitance (cthresh 0), no R
  <cell>.pex.spice  devices + R (extresist) + C, with Magic's double-counted coupling
                    capacitance taken out (toolchain.md sec. 2, magic issue #550)

Why the correction: in Magic 8.3's R+C netlist every coupling capacitor between two
nets is written once, and the same amount is also added again into the net's
capacitance to the substrate, spread over the net's R-network nodes. Measured on
the kit's inv_4: net Y totals 1.09 fF in the C netlist and 2.09 fF in the R+C one,
the excess being exactly Y's coupling (1.00 fF). The correction scales each net's
substrate capacitors (all its R-network nodes alike) by (G - K) / G, where G is the
net's substrate C in the R+C netlist and K its coupling C as the .ext lists it (full
values: ext2spice writes a coupling below about 1 aF as 0, and several such, as a cut
layout leaves them, summed past the tolerance), so the coupling counts
once (only the nets extresist processed, listed in its .res.ext, carry the double
count; the others are left as they are). It is then checked against the C netlist,
which Magic computes independently of extresist (compare_with_c_netlist): every net
of the C netlist, a stack's inner nodes included, must be in the R+C netlist with its
total C, and with its coupling to each other net, within TOTAL_C_TOLERANCE.

A stack's inner nodes (pl_nand4_4's n1..n3, Magic's a_202_72#, a_386_72#, a_570_72#:
diffusion between two series devices, no contact, no label) are not R networks in
the flow's extraction: plain `extresist` networks the labelled nets only
(flow/magic/extract_magic.tcl), so the R+C netlist keeps them as plain nets, with
exactly the C netlist's coupling capacitors (to VGND, VPWR, Y: 0.0660, 0.0518,
0.0492 fF in all) and no substrate capacitance (their junction capacitance is in the
devices' ad/as/pd/ps), which the correction leaves alone. Nor does extresist drop the
coupling of the labelled nets it networks: every coupling pair of the raw R+C netlist
equals the C netlist's, only the substrate C is double-counted. It does drop the
coupling of a node it kills and networks under a new name: under `extresist all` the
inner nodes become a_202_72.t0 ... and all their coupling is gone from both sides,
each side's substrate C keeping the amount (totals agree, the pairs do not).
restore_coupling puts such coupling back from the .ext before the correction; in the
flow's extraction it finds nothing to restore (tests/test_lvs.py runs both).

Every netlist (and the raw R+C one kept beside them) is written in a canonical form,
so that two extractions of one layout are byte-identical and the caches keyed on a
netlist's bytes (characterise, bench) hit when nothing changed. Magic 8.3.629 writes
the capacitor cards in the order of a hash table keyed by memory addresses, which
changes from run to run; and extresist's numbering of the R-network nodes (Y.t3,
VGND.n2) depends on its internal state (a second extresist in one session numbers
them differently). canonical_netlist() sorts the R and C cards and numbers them
R0.., C0..; renames R-network nodes from the circuit (see canonical_node_names); and
keeps the .subckt line, the device cards and their order as Magic wrote them.

Run: PYTHONPATH=flow python3 -m plankstack.extract [cell ...]   (default: every cell)
"""
import argparse
import fcntl
import hashlib
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, paths, tools

MAGIC_SCRIPT = paths.ROOT / "flow" / "magic" / "extract_magic.tcl"

# Each net's total capacitance in the corrected .pex netlist must equal the .c
# netlist's within this: relative 0.2 % or 1 aF absolute, whichever is larger.
# The double count it guards against adds 25 % to 100 % on signal nets (pl_inv_4:
# Y 0.727 fF in .c, 1.363 fF uncorrected); what remains after the correction is
# the 5-digit rounding of Magic's capacitor values (at most 0.001 % on pl_inv_4).
# Both netlists come from one extraction (see flow/magic/extract_magic.tcl).
TOTAL_C_TOLERANCE = {"relative": 0.002, "absolute_fF": 0.001}

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
       "meg": 1e6, "g": 1e9, "t": 1e12, "a": 1e-18}
_NODE_SUFFIX = re.compile(r"\.[tn]\d+$")


def si_value(text):
    """'0.36198f' -> 3.6198e-16; '212.081' -> 212.081; '1e+06u' -> 1.0."""
    m = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    num, unit = float(m.group(1)), m.group(2).lower()
    if unit.startswith("meg"):
        return num * 1e6
    return num * _SI.get(unit[:1], 1.0) if unit else num


def net_of(node):
    """Magic's R-network node 'Y.t3' / 'VGND.n2' belongs to net 'Y' / 'VGND'. A net
    Magic named itself ('a_202_72#', no label) loses its '#' when extresist makes it an
    R network ('a_202_72.t0'): the net is 'a_202_72' either way."""
    return _NODE_SUFFIX.sub("", node).rstrip("#")


def join_continuations(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


@dataclass
class Netlist:
    name: str
    pins: list
    devices: list = field(default_factory=list)    # (inst, [nodes], model, {param: value})
    resistors: list = field(default_factory=list)  # (inst, a, b, ohms)
    capacitors: list = field(default_factory=list)  # (inst, a, b, farads)


def parse_subckt(text, cell=None):
    """Parse the one .subckt (named cell if given) of a Magic-written netlist."""
    net = None
    for line in join_continuations(text):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            if cell is None or tok[1] == cell:
                net = Netlist(tok[1], tok[2:])
            continue
        if net is None:
            continue
        if key == ".ends":
            return net
        if key[0] == "x":
            params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            plain = [t for t in tok[1:] if "=" not in t]
            net.devices.append((tok[0], plain[:-1], plain[-1], params))
        elif key[0] == "r":
            net.resistors.append((tok[0], tok[1], tok[2], si_value(tok[3])))
        elif key[0] == "c":
            net.capacitors.append((tok[0], tok[1], tok[2], si_value(tok[3])))
        elif key[0] in "mdq":
            net.devices.append((tok[0], tok[1:-1], tok[-1], {}))
    raise ValueError(f"no complete .subckt {cell or ''} in netlist")


def net_total_capacitance(netlist):
    """Total capacitance on each net (sum over every capacitor with one end on it
    and the other end on another net), in farads."""
    totals = {}
    for _, a, b, c in netlist.capacitors:
        na, nb = net_of(a), net_of(b)
        if na == nb:
            continue
        totals[na] = totals.get(na, 0.0) + c
        totals[nb] = totals.get(nb, 0.0) + c
    return totals


def substrate_of(ext_text):
    m = re.search(r'^substrate\s+"([^"]+)"', ext_text, re.M)
    if not m:
        raise ValueError("no substrate line in the .ext file")
    return net_of(m.group(1))     # as every net is named here: an unlabelled 'w_n38_n48#' is 'w_n38_n48'


def processed_nets(res_ext_text):
    """Nets that extresist wrote out (its .res.ext 'rnode' lines). Only these carry
    the double count; a net it leaves alone (e.g. an unlabelled net in a row of
    cells) keeps the plain capacitors of the .ext."""
    return {net_of(m.group(1)) for m in re.finditer(r'^rnode\s+"([^"]+)"', res_ext_text, re.M)}


def coupling_factors(netlist, substrate, processed=None, coupling_of=None):
    """(G - K) / G for every net with substrate capacitance that extresist processed
    (all nets if processed is None); see the module doc. K is the net's coupling as
    the netlist writes it, or coupling_of[net] where given (the .ext's full values:
    ext2spice writes a coupling below about 1 aF as 0, while Magic's double count
    added its full value to the substrate C)."""
    ground, coupling = {}, {}
    for _, a, b, c in netlist.capacitors:
        na, nb = net_of(a), net_of(b)
        if na == nb:
            continue
        if nb == substrate or na == substrate:
            other = na if nb == substrate else nb
            ground[other] = ground.get(other, 0.0) + c
        else:
            coupling[na] = coupling.get(na, 0.0) + c
            coupling[nb] = coupling.get(nb, 0.0) + c
    factors = {}
    for n, g in ground.items():
        if processed is not None and n not in processed:
            continue
        k = coupling_of.get(n, 0.0) if coupling_of is not None else coupling.get(n, 0.0)
        # Magic writes 5 significant digits: a net whose substrate C is all double count
        # (g = k) may come out a rounding step below
        if g - k < -TOTAL_C_TOLERANCE["absolute_fF"] * 1e-15:
            raise ValueError(f"net {n}: coupling {k * 1e15:.5f} fF exceeds its substrate C "
                             f"{g * 1e15:.5f} fF; Magic's R+C netlist is not the double-counted "
                             f"form this correction assumes")
        factors[n] = max(g - k, 0.0) / g if g > 0 else 1.0
    return factors


RESTORE_MIN_F = 5e-21      # half of Magic's last written digit (0.00001 fF): a deficit below it is rounding


def killed_nets(res_ext_text):
    """Nets whose node extresist replaced by an R network under a new name: its
    'killnode' lines (an unlabelled node such as a stack's inner a_202_72#, networked
    as a_202_72.t0 ...)."""
    return {net_of(m.group(1)) for m in re.finditer(r'^killnode\s+"([^"]+)"', res_ext_text, re.M)}


def ext_couplings(ext_text):
    """Coupling capacitance between each pair of nets of a Magic .ext file ('cap' lines,
    attofarads times the file's capacitance scale) {(net, net) in name order: F}."""
    m = re.search(r"^scale\s+\S+\s+(\S+)", ext_text, re.M)
    cscale = float(m.group(1)) if m else 1.0
    pairs = {}
    for a, b, v in re.findall(r'^cap\s+"([^"]+)"\s+"([^"]+)"\s+(\S+)', ext_text, re.M):
        na, nb = net_of(a), net_of(b)
        if na != nb:
            key = tuple(sorted((na, nb)))
            pairs[key] = pairs.get(key, 0.0) + float(v) * cscale * 1e-18
    return pairs


def restore_coupling(rc_text, cell, ext_text, res_ext_text, substrate):
    """The R+C netlist text with the coupling capacitance extresist dropped put back,
    and the list of what was restored [(net, net, F)].

    What extresist drops: the coupling capacitors of a net whose node it kills and
    replaces by an R network under a new name ('killnode' in the .res.ext: an
    unlabelled node, e.g. a stack's inner node a_202_72#, under `extresist all` or once
    such a node is networked). They go on both sides, while each side's substrate C
    keeps the amount, as for every coupling (magic issue #550): each net's total C
    still agrees with the C netlist, but coupling to a switching neighbour has become
    capacitance to ground. How it is restored: for each pair of nets with a killed net
    in it, the coupling the extraction's own .ext lists ('cap' lines) and the R+C
    netlist lacks (by more than RESTORE_MIN_F, a rounding step) is added as one
    capacitor between the two nets, at each net's node of largest substrate C (its R
    network's bulk; the plain net node where the net has one). correct_coupling, run
    after this, counts it in K and takes it out of both nets' substrate C, where Magic
    had left it. Nothing else is restored: coupling missing between nets extresist did
    not kill is a fault for compare_with_c_netlist to report. With plain `extresist`
    (our script) no node of the library's cells is killed (the stack nodes stay plain
    nets with their coupling; the labelled nets keep theirs) and the text comes back
    unchanged."""
    killed = killed_nets(res_ext_text)
    if not killed:
        return rc_text, []
    rc = parse_subckt(rc_text, cell)
    have, want = capacitance_pairs(rc), ext_couplings(ext_text)
    nodes, ground = {}, {}
    for _, terms, _, _ in rc.devices:
        for n in terms:
            nodes.setdefault(net_of(n), set()).add(n)
    for _, a, b, c in rc.resistors + rc.capacitors:
        for n in (a, b):
            nodes.setdefault(net_of(n), set()).add(n)
    for _, a, b, c in rc.capacitors:
        na, nb = net_of(a), net_of(b)
        if (na == substrate) != (nb == substrate):
            node = b if na == substrate else a
            ground[node] = ground.get(node, 0.0) + c

    def anchor(net):
        cands = nodes[net]
        plain = [n for n in cands if not _NODE_SUFFIX.search(n)]
        if plain:
            return sorted(plain)[0]
        return max(sorted(cands, key=_natural), key=lambda n: ground.get(n, 0.0))

    restored, cards = [], []
    for (a, b), v in sorted(want.items()):
        if substrate in (a, b) or not ({a, b} & killed) or a not in nodes or b not in nodes:
            continue
        missing = v - have.get((a, b), 0.0)
        if missing <= RESTORE_MIN_F:
            continue
        restored.append((a, b, missing))
        cards.append(f"Crestored{len(cards)} {anchor(a)} {anchor(b)} {missing * 1e15:.6g}f")
    if not cards:
        return rc_text, []
    out, in_cell = [], False
    for line in join_continuations(rc_text):
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            in_cell = tok[1] == cell
        if in_cell and tok and tok[0].lower() == ".ends":
            out.append(f"* plankstack.extract: coupling of killed nets restored ({len(cards)} pairs)")
            out += cards
            in_cell = False
        out.append(line)
    return "\n".join(out) + "\n", restored


def correct_coupling(rc_text, cell, substrate, processed=None, coupling_of=None):
    """Rewrite the R+C netlist with each net's substrate capacitors scaled so
    that its coupling capacitance counts once (coupling_of: see coupling_factors)."""
    netlist = parse_subckt(rc_text, cell)
    factors = coupling_factors(netlist, substrate, processed, coupling_of)
    out = [f"* {cell}: Magic R+C extraction (extresist), coupling capacitance counted once",
           f"* (plankstack.extract: substrate C of each net scaled by (G-K)/G, substrate node {substrate})"]
    in_cell = False
    for line in join_continuations(rc_text):
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            in_cell = tok[1] == cell
        if in_cell and tok and tok[0][0] in "cC" and len(tok) >= 4:
            na, nb = net_of(tok[1]), net_of(tok[2])
            if (na == substrate) != (nb == substrate):
                other = nb if na == substrate else na
                value = si_value(tok[3]) * factors.get(other, 1.0)
                line = f"{tok[0]} {tok[1]} {tok[2]} {value * 1e15:.6g}f"
        out.append(line)
    return "\n".join(out) + "\n"


def compare_totals(pex_totals, c_totals, tolerance=TOTAL_C_TOLERANCE, nets=()):
    """Return a list of messages, one per net whose totals disagree (empty: agree).
    Every net of nets is compared too (one that carries no capacitor in either netlist
    has 0 in both), as is every net of either totals; a net absent from one side
    counts 0 there."""
    bad = []
    for n in sorted(set(pex_totals) | set(c_totals) | set(nets)):
        p, c = pex_totals.get(n, 0.0), c_totals.get(n, 0.0)
        limit = max(tolerance["relative"] * abs(c), tolerance["absolute_fF"] * 1e-15)
        if abs(p - c) > limit:
            bad.append(f"net {n}: total C {p * 1e15:.5f} fF in .pex vs {c * 1e15:.5f} fF in .c "
                       f"(|diff| {abs(p - c) * 1e15:.5f} fF > {limit * 1e15:.5f} fF)")
    return bad


def circuit_nets(netlist):
    """Every net of a netlist: its pins, every device terminal and every R and C end,
    R-network nodes folded into their net (net_of). A stack's inner nodes (diffusion
    between two series devices, no pin, often no capacitor of their own) are nets here
    through their device terminals."""
    nets = set(netlist.pins)
    for _, nodes, _, _ in netlist.devices:
        nets.update(net_of(n) for n in nodes)
    for _, a, b, _ in netlist.resistors + netlist.capacitors:
        nets.update((net_of(a), net_of(b)))
    return nets


def capacitance_pairs(netlist):
    """Capacitance between each pair of nets {(net, net) in name order: F}, R-network
    nodes folded into their net; the pair with the substrate net is the net's
    capacitance to the substrate."""
    pairs = {}
    for _, a, b, c in netlist.capacitors:
        na, nb = net_of(a), net_of(b)
        if na == nb:
            continue
        key = tuple(sorted((na, nb)))
        pairs[key] = pairs.get(key, 0.0) + c
    return pairs


def compare_with_c_netlist(pex, c, substrate, tolerance=TOTAL_C_TOLERANCE):
    """Every difference of an R+C netlist (parsed, as corrected) from the C netlist of
    the same extraction (substrate: its substrate net, substrate_of the .ext), as
    messages (empty: agree). Covered explicitly, every net of
    the C netlist (circuit_nets: pins, device terminals, capacitor ends; a stack's
    inner nodes included):
    - it is a net of the R+C netlist (a net missing there fails), and the R+C netlist
      has no net the C netlist lacks;
    - its total capacitance agrees within tolerance (a net that lost its coupling, or
      any C, fails; one that gained some likewise);
    - so does its coupling to every other net (substrate excepted): a coupling dropped
      where each side's substrate C kept the amount, or moved from one neighbour to
      another, fails even where the totals do not show it. (A net's C to the
      substrate is its total less its coupling, both held here. Its own comparison
      would hold the rounding of Magic's written values to the 1 aF floor of a single
      pair: ext2spice writes couplings below about 1 aF as 0, in both netlists, while
      the double count, and so the correction, is of the full values.)"""
    nets_c, nets_p = circuit_nets(c), circuit_nets(pex)
    bad = [f"net {n} of the C netlist is missing from the R+C netlist" for n in sorted(nets_c - nets_p)]
    bad += [f"net {n} of the R+C netlist is not in the C netlist" for n in sorted(nets_p - nets_c)]
    bad += compare_totals(net_total_capacitance(pex), net_total_capacitance(c), tolerance, nets_c)
    pp, pc = capacitance_pairs(pex), capacitance_pairs(c)
    for key in sorted(set(pp) | set(pc)):
        if substrate in key:
            continue
        p, v = pp.get(key, 0.0), pc.get(key, 0.0)
        limit = max(tolerance["relative"] * abs(v), tolerance["absolute_fF"] * 1e-15)
        if abs(p - v) > limit:
            bad.append(f"nets {key[0]}-{key[1]}: C {p * 1e15:.5f} fF in .pex vs {v * 1e15:.5f} fF in .c "
                       f"(|diff| {abs(p - v) * 1e15:.5f} fF > {limit * 1e15:.5f} fF)")
    return bad


def _natural(name):
    """Sort key of a node name with its numbers compared as numbers (VPWR.n2 < VPWR.n10)."""
    return tuple(int(p) if i % 2 else p for i, p in enumerate(re.split(r"(\d+)", name)))


def _card_kind(tok):
    """'R' or 'C' for a resistor or capacitor card of Magic's (name a b value ...);
    None for anything else (devices, comments, control lines)."""
    if len(tok) >= 4 and tok[0][:1] in ("r", "R", "c", "C"):
        try:
            si_value(tok[3])
        except ValueError:
            return None     # a model name, not a value: a device card
        return tok[0][0].upper()
    return None


def _is_device(tok, kind):
    """A device card (X, M, D, Q ...: name, nodes, model, params)."""
    return kind is None and len(tok) >= 3 and tok[0][:1].isalpha()


def canonical_node_names(devices, elements):
    """Canonical names for Magic's R-network nodes ('<net>.t<k>' device terminals,
    '<net>.n<k>' inner nodes), from the circuit alone, never from the numbers Magic
    gave them. devices: the device cards' node lists, in card order; elements:
    (kind, a, b, value) of every R and C card. Returns {old name: new name}.

    A node's colour starts from what does not depend on Magic's numbering: a plain
    net name is itself; a suffixed node is its net, its letter, and the device
    terminals (card index, terminal index) it is on. Colours are then refined by the
    multiset of (element kind, value, neighbour's colour) until they stop splitting
    (colour refinement). Nodes still alike are told apart one at a time (the lowest
    old name of the first such class gets a colour of its own, then the refinement
    runs again) until every suffixed node has its own colour; in a tree (extresist's
    networks mostly are) nodes left alike are symmetric, so which one goes first does
    not change the netlist written. Within each net and letter the nodes are
    numbered in colour order."""
    nodes = set()
    anchors = {}
    for i, terms in enumerate(devices):
        for j, n in enumerate(terms):
            nodes.add(n)
            anchors.setdefault(n, []).append((i, j))
    adj = {}
    for kind, a, b, value in elements:
        nodes.update((a, b))
        adj.setdefault(a, []).append((kind, value, b))
        adj.setdefault(b, []).append((kind, value, a))
    suffixed = sorted((n for n in nodes if _NODE_SUFFIX.search(n)), key=_natural)
    if not suffixed:
        return {}

    def initial(n):
        m = _NODE_SUFFIX.search(n)
        if not m:
            return (0, _natural(n))
        return (1, _natural(n[:m.start()]), m.group(0)[1], tuple(sorted(anchors.get(n, ()))))

    def ranks(sig):
        order = {s: r for r, s in enumerate(sorted(set(sig.values())))}
        return {n: order[s] for n, s in sig.items()}

    def refine(colour):
        while True:
            sig = {n: (colour[n], tuple(sorted((k, v, colour[m]) for k, v, m in adj.get(n, ()))))
                   for n in nodes}
            new = ranks(sig)
            if len(set(new.values())) == len(set(colour.values())):
                return new
            colour = new

    colour = refine(ranks({n: initial(n) for n in nodes}))
    while True:
        classes = {}
        for n in suffixed:
            classes.setdefault(colour[n], []).append(n)
        tied = [members for c, members in sorted(classes.items()) if len(members) > 1]
        if not tied:
            break
        chosen = tied[0][0]     # lowest old name of the first tied class
        colour = refine(ranks({n: (colour[n], n != chosen) for n in nodes}))
    groups = {}
    for n in suffixed:
        m = _NODE_SUFFIX.search(n)
        groups.setdefault((n[:m.start()], m.group(0)[1]), []).append(n)
    names = {}
    for (net, letter), members in groups.items():
        for k, n in enumerate(sorted(members, key=lambda x: colour[x])):
            names[n] = f"{net}.{letter}{k}"
    return names


def _canonical_block(lines):
    """Canonical form of the cards of one .subckt body (or of the lines outside any)."""
    toks = [line.split() for line in lines]
    kinds = [_card_kind(t) for t in toks]
    devices = []
    for t, k in zip(toks, kinds):
        if _is_device(t, k):
            plain = [x for x in t[1:] if "=" not in x]
            devices.append(plain[:-1])
    elements = [(k, t[1], t[2], si_value(t[3])) for t, k in zip(toks, kinds) if k]
    names = canonical_node_names(devices, elements)
    ren = lambda n: names.get(n, n)    # noqa: E731
    out = []
    for line, t, k in zip(lines, toks, kinds):
        if names and _is_device(t, k):
            plain = [i for i, x in enumerate(t) if i > 0 and "=" not in x][:-1]
            t = [ren(x) if i in plain else x for i, x in enumerate(t)]
            line = " ".join(t)
        out.append(line)
    cards = {"R": [], "C": []}
    for t, k in zip(toks, kinds):
        if k:
            a, b = sorted((ren(t[1]), ren(t[2])), key=_natural)
            cards[k].append(((_natural(a), _natural(b)), si_value(t[3]), t[3], t[4:], t[0][0], a, b))
    for k in cards:
        cards[k].sort(key=lambda c: c[:4])
    slots = {"R": iter(cards["R"]), "C": iter(cards["C"])}
    count = {"R": 0, "C": 0}
    for i, k in enumerate(kinds):
        if k:
            _, _, value, rest, letter, a, b = next(slots[k])
            out[i] = " ".join([f"{letter}{count[k]}", a, b, value] + rest)
            count[k] += 1
    return out


def canonical_netlist(text):
    """A Magic-written SPICE netlist in canonical form: in each .subckt the R and C
    cards sorted (by their node pair, each pair in name order, then value) and numbered
    R0.., C0.. in the places Magic wrote them; R-network nodes renamed by
    canonical_node_names; the .subckt line, comments, the device cards and their order
    kept (continuation lines joined). The circuit is unchanged: the same devices on
    the same nodes, the same resistors and capacitors between the same nodes. Two
    netlists that differ only in card order, node order within R/C cards or Magic's
    numbering of R-network nodes come out byte-identical; applied twice, the same."""
    lines = join_continuations(text)
    out, block = [], []
    for line in lines:
        tok = line.split()
        key = tok[0].lower() if tok else ""
        if key in (".subckt", ".ends"):
            out += _canonical_block(block)
            block = []
            out.append(line)
        else:
            block.append(line)
    out += _canonical_block(block)
    return "\n".join(out) + "\n"


def canonicalise_file(path):
    """Rewrite a netlist file in canonical_netlist form (only if that changes it)."""
    path = Path(path)
    text = path.read_text()
    canon = canonical_netlist(text)
    if canon != text:
        path.write_text(canon)


@dataclass
class Extraction:
    cell: str
    folder: Path
    lvs: Path
    c: Path
    pex: Path
    rc_raw: Path


def outputs(cell, folder=None):
    folder = Path(folder) if folder else paths.BUILD / "ext" / cell
    return Extraction(cell, folder, folder / f"{cell}.lvs.spice", folder / f"{cell}.c.spice",
                      folder / f"{cell}.pex.spice", folder / f"{cell}.rc.spice")


def source_mag(cell):
    return paths.BUILD / "cells" / cell / f"{cell}.mag"


def _stale(targets, sources):
    if not all(t.is_file() for t in targets):
        return True
    oldest = min(t.stat().st_mtime for t in targets)
    return any(s.stat().st_mtime > oldest for s in sources)


def input_fingerprint(cell, mag):
    """sha256 of everything the extraction of a flat cell reads: the cell's name and
    its .mag, the Magic script, this module and plankstack.tools (which runs Magic),
    and the kit's Magic set-up (every file beside its magicrc: the magicrc, the tech
    file, the Tcl start-up). None for a .mag that places other cells (their .mag files
    would be inputs too). The Magic program itself is not in it, as no tool program is
    in the flows' other caches."""
    mag_bytes = Path(mag).read_bytes()
    if re.search(rb"^use ", mag_bytes, re.M):
        return None
    h = hashlib.sha256()

    def add(label, data):
        h.update(f"{label} {len(data)}\n".encode())
        h.update(data)
    add("cell", cell.encode())
    add("mag", mag_bytes)
    for label, path in (("script", MAGIC_SCRIPT), ("extract", Path(__file__)),
                        ("tools", Path(tools.__file__))):
        add(label, path.read_bytes())
    for path in sorted(p for p in kit.magicrc().parent.iterdir() if p.is_file()):
        add(f"kit/{path.name}", path.read_bytes())
    return h.hexdigest()


def run_magic(cell, mag, folder):
    """Run flow/magic/extract_magic.tcl on mag in folder; return the log text."""
    mag = Path(mag).resolve()
    proc = tools.magic(MAGIC_SCRIPT, folder, f"{cell}.extract.log",
                       {"TOP": cell, "MAG": str(mag.with_suffix(""))})
    log = proc.stdout + proc.stderr
    if proc.returncode != 0 or f"EXTRACT_DONE {cell}" not in log:
        raise RuntimeError(f"magic extraction of {cell} failed (rc {proc.returncode}); "
                           f"see {folder / (cell + '.extract.log')}:\n{log[-1500:]}")
    return log


def extract(cell, mag=None, folder=None, force=False):
    """Extract cell (from mag, default build/cells/<cell>/<cell>.mag) into folder
    (default build/ext/<cell>/). Returns an Extraction.

    A flat .mag is extracted again unless every input is byte-identical to the last
    extraction's (input_fingerprint, kept in <cell>.inputs beside the outputs): the
    outputs, which Magic would write again byte for byte, are then kept, their times
    brought up to now if an input is newer. `make cells` rewrites every .mag, so
    without this each `make` ran Magic again for nothing. Without that record (or for
    a .mag that places other cells) it is extracted again whenever the .mag, the
    Magic script, this module or plankstack.tools (which runs Magic) is newer than
    an output. force: extract in any case. The library's own .mag (mag None) must be
    fresh (tools.require_fresh_cell)."""
    kit.check()
    if mag is None:
        tools.require_fresh_cell(cell)
    mag = Path(mag) if mag else source_mag(cell)
    if not mag.is_file():
        raise FileNotFoundError(f"{mag} missing: run plgen (make cells) first")
    out = outputs(cell, folder)
    out.folder.mkdir(parents=True, exist_ok=True)
    sources = [mag, MAGIC_SCRIPT, Path(__file__), Path(tools.__file__)]
    targets = [out.lvs, out.c, out.pex, out.rc_raw]
    stamp = out.folder / f"{cell}.inputs"
    # parallel test workers may ask for the same cell: one extracts, the others wait
    with open(out.folder / ".extract.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        fp = input_fingerprint(cell, mag)
        if not force and fp is not None and stamp.is_file() and all(t.is_file() for t in targets):
            redo = stamp.read_text().strip() != fp
            if not redo and _stale(targets, sources):
                for t in targets:
                    os.utime(t)
        else:
            redo = force or _stale(targets, sources)
        if redo:
            stamp.unlink(missing_ok=True)
            _extract_into(cell, mag, out)
            if fp is not None:
                stamp.write_text(fp + "\n")
    return out


def corrected_pex(cell, folder, rc_text=None, c_text=None):
    """The corrected R+C netlist of the extraction in folder (Magic's .ext, .res.ext,
    .c and raw .rc netlists of cell, or the given texts in their place): coupling
    that extresist dropped with the nodes it killed restored (restore_coupling), the
    double count taken out (correct_coupling, each net's K its coupling in the .ext,
    at full precision), canonical. Returns (text, restored pairs, differences from the
    C netlist (compare_with_c_netlist; empty: agrees))."""
    folder = Path(folder)
    substrate = substrate_of((folder / f"{cell}.ext").read_text())
    res_ext = folder / f"{cell}.res.ext"
    if not res_ext.is_file():
        raise RuntimeError(f"{cell}: extresist wrote no {res_ext.name}; cannot tell which nets "
                           f"carry the double-counted coupling")
    res_text = res_ext.read_text()
    processed = processed_nets(res_text)
    rc_text = rc_text if rc_text is not None else (folder / f"{cell}.rc.spice").read_text()
    c_net = parse_subckt(c_text if c_text is not None else (folder / f"{cell}.c.spice").read_text(), cell)
    ext_text = (folder / f"{cell}.ext").read_text()
    text, restored = restore_coupling(rc_text, cell, ext_text, res_text, substrate)
    coupling_of = {}
    for (a, b), v in ext_couplings(ext_text).items():
        if substrate not in (a, b):
            coupling_of[a] = coupling_of.get(a, 0.0) + v
            coupling_of[b] = coupling_of.get(b, 0.0) + v
    pex_text = canonical_netlist(correct_coupling(text, cell, substrate, processed, coupling_of))
    return pex_text, restored, compare_with_c_netlist(parse_subckt(pex_text, cell), c_net, substrate)


def _extract_into(cell, mag, out):
    for p in (out.lvs, out.c, out.pex, out.rc_raw):
        p.unlink(missing_ok=True)
    run_magic(cell, mag, out.folder)
    # canonical before anything reads them (the .pex, written last, marks them done)
    for p in (out.lvs, out.c, out.rc_raw):
        canonicalise_file(p)
    pex_text, _, bad = corrected_pex(cell, out.folder)
    if bad:
        raise RuntimeError(f"{cell}: corrected R+C netlist disagrees with the C netlist:\n  "
                           + "\n  ".join(bad))
    out.pex.write_text(pex_text)


def main(argv=None):
    kit.check()
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--force", action="store_true")
    args = ap.parse_args(argv)
    cells = args.cells or tools.fresh_cells()
    progress = tools.Progress("ext", len(cells))
    for cell in cells:
        with progress.step(cell):
            out = extract(cell, force=args.force)
        print(f"ext {cell}: {out.lvs.relative_to(paths.ROOT) if out.lvs.is_relative_to(paths.ROOT) else out.lvs}"
              f" .c .pex")
    return 0


if __name__ == "__main__":
    sys.exit(main())
