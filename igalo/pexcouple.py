"""Coupling capacitance put back into Magic's RC extraction (used by igalo/pex.py, step 2b).

Why: Magic's `extresist` (8.3.629 here) does not keep a coupling capacitor that touches a net it turns into a
resistor network. It adds the coupling value to that net's capacitance to substrate instead and drops the
coupling card (Magic's resis/ResReadExt.c says so; upstream issue RTimothyEdwards/magic#550). Measured on this
regulator: 420 fF of the clock generator's 421 fF of net-to-net coupling disappear that way, and at the top level
a clock phase's 20.8 fF to the feedback node FB and VOUT's 72 fF to H -- the paths by which the clock reaches
the loop are exactly the ones lost. A post-layout ripple figure from such a netlist is optimistic.

It can also count a coupling twice: where one node of the network keeps the net's name, the coupling card stays
and its value is added to ground as well (the same issue; measured here on the boosted phase P2N in sc_shifter:
55 fF to ground in the RC netlist against 2 fF in a C-only extraction, beside its 62 fF of kept coupling).

What this does: a second extraction of the same GDS without resistance (ext2spice, cthresh 0, same hierarchy, so
the same subcircuits and net names) gives every capacitor as Magic's capacitance rules compute it. For every net
that extresist turned into a network, its capacitance to ground is set to the C-only value (its ground cards
scaled in proportion, so the network keeps its distribution), and for each pair of nets (A, B), neither of them
ground, the coupling that the RC netlist lacks,
    C_missing = C_AB(C-only) - C_AB(RC netlist),
is added back as one capacitor between a node of A and a node of B. The capacitance of the result is the C-only
extraction's, the resistance extresist's. Anonymous nets whose names differ between the two extractions are
left as they are and counted in the returned statistics.
"""
from __future__ import annotations

import re
from pathlib import Path

from . import runs

GROUND = {"0", "VSS", "VSUBS", "GND"}
_MULT = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(tok: str) -> float:
    """A SPICE value with its unit letter (2.5f, 0.1p) in SI units."""
    m = re.match(r"([-+0-9.eE]+)([a-zA-Z]*)", tok)
    return float(m.group(1)) * _MULT.get(m.group(2)[:1].lower(), 1.0)


def cards(text: str) -> list:
    """SPICE cards with continuation lines joined."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln.rstrip())
    return out


def _net(node: str) -> str:
    """A node's net: Magic names the nodes of a network NET.tK / NET.nK, anonymous nets a_X_Y# (a_X_Y.nK)."""
    return re.sub(r"\.[nt]\d+$", "", node).rstrip("#")


def _is_ground(net: str) -> bool:
    return net in GROUND or net.split("/")[-1] in GROUND


def _subckts(cards: list) -> dict:
    """{name: [card indices inside it]} of a netlist's cards."""
    subs, cur = {}, None
    for k, c in enumerate(cards):
        tok = c.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            cur = tok[1]
            subs[cur] = []
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            subs[cur].append(k)
    return subs


def _coupling(cards: list, idx: list) -> dict:
    """{(netA, netB): C} of the C cards between two different non-ground nets."""
    out = {}
    for k in idx:
        tok = cards[k].split()
        if tok[0][0] not in "Cc" or len(tok) < 4:
            continue
        a, b = _net(tok[1]), _net(tok[2])
        if a == b or _is_ground(a) or _is_ground(b):
            continue
        key = tuple(sorted((a, b)))
        out[key] = out.get(key, 0.0) + value(tok[3])
    return out


def _ground(cards: list, idx: list) -> tuple:
    """({net: [indices of its C cards to ground]}, {net: total capacitance to ground (F)})."""
    where, tot = {}, {}
    for k in idx:
        tok = cards[k].split()
        if tok[0][0] not in "Cc" or len(tok) < 4:
            continue
        a, b = _net(tok[1]), _net(tok[2])
        if _is_ground(a) == _is_ground(b):
            continue
        n = b if _is_ground(a) else a
        where.setdefault(n, []).append(k)
        tot[n] = tot.get(n, 0.0) + value(tok[3])
    return where, tot


def restore(rc_spice: Path, c_spice: Path, out: Path, floor: float = 1e-17) -> dict:
    """Write `out`: the RC netlist with the capacitance of the C-only extraction (see the module text): for every
    net extresist made a network, its capacitance to ground set to the C-only value (spread over its ground cards
    in proportion, so the network keeps its distribution), and every coupling the RC netlist lacks added between
    a node of each net. Returns statistics per subcircuit: restored (F of coupling added), pairs, unmapped (F of
    coupling whose nets the RC netlist does not name), ground_before / ground_after (F, networked nets)."""
    rc = cards(Path(rc_spice).read_text())
    cc = cards(Path(c_spice).read_text())
    rc_subs, c_subs = _subckts(rc), _subckts(cc)
    stats, extra = {}, {}
    for sub, idx in rc_subs.items():
        want = _coupling(cc, c_subs.get(sub, []))
        have = _coupling(rc, idx)
        _, want_gnd = _ground(cc, c_subs.get(sub, []))
        gnd_cards, have_gnd = _ground(rc, idx)
        nodes, networked = {}, set()
        for k in idx:
            tok = rc[k].split()
            if tok[0][0] in "Rr" and len(tok) >= 4:
                networked.update((_net(tok[1]), _net(tok[2])))
            for node in tok[1:3] if tok[0][0] in "RrCc" else []:
                n = _net(node)
                # prefer the node that carries the net's own name (a port, or the network's main node)
                if n not in nodes or node == n or node == n + "#":
                    nodes[n] = node
        st = {"restored": 0.0, "pairs": 0, "unmapped": 0.0, "ground_before": 0.0, "ground_after": 0.0}
        for (a, b), c in want.items():
            miss = c - have.get((a, b), 0.0)
            if miss <= floor:
                continue
            if a not in nodes or b not in nodes:
                st["unmapped"] += miss
                continue
            extra.setdefault(sub, []).append((nodes[a], nodes[b], miss))
            st["restored"] += miss
            st["pairs"] += 1
        # a networked net's capacitance to ground: extresist's (own + every coupling moved or copied onto it)
        # replaced by the C-only extraction's, in the network's proportions
        for n in sorted(networked):
            if _is_ground(n) or n not in want_gnd or have_gnd.get(n, 0.0) <= 0:
                continue
            scale = want_gnd[n] / have_gnd[n]
            st["ground_before"] += have_gnd[n]
            st["ground_after"] += want_gnd[n]
            for k in gnd_cards[n]:
                tok = rc[k].split()
                tok[3] = f"{value(tok[3]) * scale * 1e15:.6g}f"
                rc[k] = " ".join(tok)
        stats[sub] = st
    lines, cur = [], None
    for c in rc:
        tok = c.split()
        if tok and tok[0].lower() == ".subckt":
            cur = tok[1]
        if tok and tok[0].lower() == ".ends" and cur in extra:
            for j, (a, b, v) in enumerate(extra[cur]):
                lines.append(f"Ccpl{j} {a} {b} {v * 1e15:.6g}f")
            cur = None
        lines.append(c)
    runs.write_atomic(Path(out), "\n".join(lines) + "\n")   # a reader never sees half a netlist
    return stats


def net_totals(spice: Path) -> dict:
    """{subckt: {net: total capacitance (F) of every C card touching it}} (a check that restore() keeps totals)."""
    cs = cards(Path(spice).read_text())
    out = {}
    for sub, idx in _subckts(cs).items():
        d = out.setdefault(sub, {})
        for k in idx:
            tok = cs[k].split()
            if tok[0][0] in "Cc" and len(tok) >= 4:
                v = value(tok[3])
                for n in {_net(tok[1]), _net(tok[2])}:
                    d[n] = d.get(n, 0.0) + v
    return out
