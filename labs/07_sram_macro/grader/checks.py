"""Lab 7 grader: the student's 16x16 SRAM netlist (sram16x16.spice: leaf cells and top; 32 words x 8 bits on a
2:1 column mux, A4 the column select), written and read back at transistor level with the patterns of
spec/sram.yaml at the short corner set. Limits: spec/sram.yaml.

Checks (id: physics):
  devices   only the kit's sg13_lv_nmos / sg13_lv_pmos inside the macro (no ideal element, no hv device)
  patterns  every read returns what was written (a failing read lists its pattern element, address, bit, row
            and column): stuck cells, a decoder that selects the wrong row or column, a write that does not
            flip the cell, a cell that flips when read (cell ratio too low), a sense amplifier that resolves the
            wrong way
  t_read    CLK rise to Q at VDD/2, worst over the reads that changed Q, within the limit at every corner
  t_write   CLK rise to the written cell's node at VDD/2, worst over the writes that flipped it

CI (short form): all 16 rows, spec short.cols columns (one column pair: every address), spec short.patterns
(see igalo/sram.py for why); with IGALO_SRAM_LONG=1 the whole 16x16 macro with every pattern (March C- included).
"""
from __future__ import annotations

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from igalo import corners, env, ngspice, sram
from igalo.grading import Check

ALLOWED = {"sg13_lv_nmos", "sg13_lv_pmos"}


def _device_check(net: str) -> Check:
    bad = []
    for line in net.splitlines():
        s = line.strip()
        if not s or s[0] in "*." or s.startswith("+"):
            continue
        tok = s.split()
        if s[0].upper() == "X":
            model = [t for t in tok if "=" not in t][-1]
            if model.startswith("sg13") and model not in ALLOWED:
                bad.append(f"{tok[0]} ({model})")
        else:
            bad.append(f"{tok[0]} (an ideal element)")
    return Check("devices", not bad, ("; ".join(bad[:10]) + " inside the macro") if bad
                 else "only sg13_lv_nmos / sg13_lv_pmos inside the macro")


def run_checks(submission: Path, scope: dict | None = None) -> list[Check]:
    sub = Path(submission)
    f = sub / "sram16x16.spice"
    if not f.exists():
        return [Check("runs", False, f"{f} not found")]
    net = f.read_text()
    if re.search(r"=\s*TODO", net):
        return [Check("runs", False, "sizes still TODO in sram16x16.spice")]
    sp = sram.spec()
    long = os.environ.get("IGALO_SRAM_LONG") == "1"
    cols = 16 if long else sp["short"]["cols"]
    which = tuple((scope or {}).get("patterns") or (sp["patterns"] if long else sp["short"]["patterns"]))
    cs = [corners.corner(c) for c in (scope or {}).get("corners", [])] or corners.corner_set("short")
    out = [_device_check(net)]
    tag = f"lab07-{abs(hash(str(sub.resolve()))) % 10**8}"

    addrs = (scope or {}).get("addresses")     # a planted fault's scope may name a few addresses

    def one(c):
        return sram.run(net, c, cols, which=which, tag=tag, addrs=tuple(addrs) if addrs else None)

    try:
        with ThreadPoolExecutor(max(1, min(env.jobs(), len(cs)))) as ex:
            res = list(ex.map(one, cs))
    except (ngspice.SimError, ValueError) as exc:
        return out + [Check("simulation", False, str(exc))]
    for r in res:
        print(sram.report(r))
    fails = [r for r in res if r.fails]
    form = (f"{cols} columns x 16 rows ({len(addrs) if addrs else sram.WORDS} addresses x {sram.bits(cols)} bits), "
            f"{'+'.join(which)}")
    out.append(Check("patterns", not fails, "; ".join(sram.report(r, limit=8) for r in fails) if fails else
                     f"{form}: every read correct at " + ", ".join(f"{r.corner} ({r.reads} reads)" for r in res),
                     {r.corner: len(r.fails) for r in res}))
    for key, what in (("t_read", "read (CLK to Q)"), ("t_write", "write (CLK to cell node)")):
        lim = sp["limits"][key]["max"]
        msgs = [f"{r.corner}: {what} {getattr(r, key) * 1e12:.0f} ps > {lim * 1e12:.0f} ps" for r in res
                if not getattr(r, key) <= lim]
        out.append(Check(key, not msgs, "; ".join(msgs) or f"{what} " + ", ".join(
            f"{r.corner} {getattr(r, key) * 1e12:.0f} ps" for r in res) + f" (limit {lim * 1e12:.0f} ps)",
            {r.corner: getattr(r, key) for r in res}))
    return out
