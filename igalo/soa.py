"""Safe operating area: no hv device may see more than its rating across any terminal pair during a bench.

The xschem netlist of the block is flattened here (its .subckt hierarchy, kit devices at the leaves) so each
device's four terminals are known by the node names ngspice gives them (x1.xb1.n1). A bench saves those nodes;
`check()` returns the worst pair per device, and the grader fails loudly on any excess.
"""
from __future__ import annotations

import re
from itertools import combinations
from pathlib import Path

import numpy as np

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
TERMS = ("d", "g", "s", "b")


def parse(spice: str) -> dict:
    subs, cur = {}, None
    for raw in spice.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            parts = line.split()
            cur = parts[1].lower()
            subs[cur] = {"pins": [p.lower() for p in parts[2:] if "=" not in p], "inst": []}
        elif low.startswith(".ends"):
            cur = None
        elif cur and low.startswith("x"):
            toks = [t for t in line.split() if "=" not in t]
            subs[cur]["inst"].append((toks[0].lower(), [t.lower() for t in toks[1:-1]], toks[-1].lower()))
    return subs


def flatten(subs: dict, top: str, inst: str, nodes: list) -> list:
    """[(device path, model, {terminal: node})] for the MOS devices under instance `inst` of subckt `top`."""
    out = []
    cell = subs[top]
    m = dict(zip(cell["pins"], nodes))

    def node(n):
        if n in ("0", "gnd"):
            return "0"
        return m.get(n, f"{inst}.{n}")
    for name, nets, model in cell["inst"]:
        mapped = [node(n) for n in nets]
        if model in MOS:
            out.append((f"{inst}.{name}", model, dict(zip(TERMS, mapped))))
        elif model in subs:
            out += flatten(subs, model, f"{inst}.{name}", mapped)
    return out


def devices(netlist: Path, inst: str, nodes: list) -> list:
    subs = parse(Path(netlist).read_text())
    top = next(iter(subs))
    return flatten(subs, top, inst, [n.lower() for n in nodes])


def check(devs: list, wave: np.ndarray, names: list) -> list:
    """wave: columns as written by ngspice wrdata for `names` (time, value pairs). Returns
    [(device, pair, max |dV|)] sorted worst first."""
    col = {n: wave[:, 2 * k + 1] for k, n in enumerate(names)}
    col["0"] = np.zeros(len(wave))
    res = []
    for path, model, t in devs:
        best = (0.0, "")
        for a, b in combinations(TERMS, 2):
            dv = float(np.max(np.abs(col[t[a]] - col[t[b]])))
            if dv > best[0]:
                best = (dv, f"{a.upper()}{b.upper()}")
        res.append((path, best[1], best[0]))
    return sorted(res, key=lambda r: -r[2])


def nodes_of(devs: list) -> list:
    return sorted({n for _, _, t in devs for n in t.values() if n != "0"})


def safe(name: str) -> str:
    return re.sub(r"[^a-z0-9_.]", "_", name)
