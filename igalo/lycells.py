"""Compact-cell helpers on top of igalo/lygen.py (KLayout Python): MIM capacitors drawn over a row of devices
instead of beside it, and the ring order that keeps every node of a ring oscillator local.

Why: in a lygen block every capacitor is an item of its own, in a row of its own or beside the devices, so its
nets need long tracks (or block-high spines) to reach the transistors that drive them, and the capacitor rows
take as much area as the devices. Metal5 (bottom plate) and TopMetal1 (top plate) are free above a lygen row,
whose wiring stays on Metal1-Metal4, and the kit's deck has no rule against MIM over devices (SG13G2 layout rules
rev 0.4, section 6.11: MIM.c, MIM.d and the total-area recommendation only). So here a capacitor sits over the
lower row of a band, right above the devices it belongs to, and joins the router like a device terminal:

  cap over row   plate (MIM, Metal5 bottom, TopMetal1 top: the kit's cmim PCell) with its lower edge just above
                 the row's tie strip; bottom plate: Via4 in the plate's Metal5 margin below the MIM; top plate: a
                 TopMetal1 tab down out of the plate, TopVia1 onto a Metal5 pad, Via4 beside it. Both terminals
                 drop to Metal3 (a via stack) on free columns of the row and are handed to the router as extra
                 terminals (Block.extra_terms), whose Metal3 stubs rise to the nets' tracks in the band's channel.
  free column    a column of the row grid (x = C0 + k P) that no device terminal and no tie of that row uses (a
                 lygen device keeps its Metal3 on its terminal columns only)

Rules: igalo/lytech.py (spec/layout_tech.yaml) only.

  caps = lycells.CapsOver(block)
  caps.add(row_index, device, x_hint)      before Block.route(); row_index: a lower (even) row, no instances
  block.route(...)
  caps.draw()                              after: places the plates, grows block.bbox over them, and records
                                           block.meta['probes']: a Metal3 pad on every net of the block's own
                                           devices (igalo/clk_post.py labels them to name the extracted nets)
"""
from __future__ import annotations

import math

from igalo import lygen
from igalo import lytech as T

P, C0 = lygen.P, lygen.C0
GAP = 2.0            # plate to plate (MIM edges): TopMetal1 plates (MIM + 0.02) need TM1.b = 1.64 between them
Y0 = 1.8             # MIM lower edge above the row's bottom (row frame): the terminals fall inside the row
Y_BOT = -0.3         # bottom-plate Via4: in the 0.6 um Metal5 margin below the MIM (Mim.c)
Y_TOP = -1.5         # top-plate Via4 on the TopVia1 pad (cap frame)


def ring_order(n: int) -> list:
    """Stage order along a row for an n-stage ring: 0, n-1, 1, n-2, 2, ... Every node (stage k to stage k+1,
    the last back to the first) then spans at most two stage slots; in plain order the closing node spans all."""
    out, lo, hi = [], 0, n - 1
    while lo <= hi:
        out.append(lo)
        if hi != lo:
            out.append(hi)
        lo, hi = lo + 1, hi - 1
    return out


class CapsOver:
    """Capacitors over the lower rows of a lygen Block (module text)."""

    def __init__(self, block: lygen.Block):
        self.b = block
        self.caps = []      # {d, row, x0 (MIM left, block x), xt, xb}
        self.used = {}      # row index -> set of used columns (k of x = C0 + k P)
        self.probes = {}    # net -> [x, y] of a Metal3 pad on it (block frame), after draw()
        block.caps_over = self

    def _cols(self, ri: int) -> set:
        if ri not in self.used:
            r = self.b.rows[ri]
            if any(it.inst for it in r["items"]):
                raise ValueError(f"{self.b.name}: row {ri} holds instances: no capacitor over it")
            ks = set()
            for it in r["items"]:
                for _n, x, _y in it.terms:
                    ks.add(round((lygen.snap(it.x + x) - C0) / P))
            for sg in r["segs"]:
                ks.add(round((sg["x0"] + C0 - C0) / P))
            ks |= getattr(self.b, "busy_cols", {}).get(ri, set())     # lycells.Jumpers (add them first)
            self.used[ri] = ks
        return self.used[ri]

    def add(self, ri: int, d: dict, x_hint: float):
        """Capacitor d over row ri (an even row: the lower row of its band), MIM left edge at or right of
        x_hint (block x, um) and right of the row's last capacitor, on the first place where the top-plate tab
        and the bottom-plate via find free columns."""
        if ri % 2:
            raise ValueError("a capacitor sits over the lower (even) row of a band")
        used = self._cols(ri)
        w = d["w"]
        tab = T.rule("TM1.a")
        # the PCell's TopMetal1 plate is inset from the MIM edge by a size-dependent amount: the tab stays within
        # the plate's TopMetal1 in x (a tab reaching past its edge leaves a sliver narrower than TM1.a) and
        # reaches 1 um into it
        pc = self.b.ly.create_cell("cmim", "SG13_dev", {"w": f"{w}u", "l": f"{d['l']}u"})
        tm = pc.bbox_per_layer(self.b.ly.layer(*T.layer("TopMetal1")))
        inset = (tm.left / 1000, tm.bottom / 1000)
        prev = [c for c in self.caps if c["row"] == ri]
        x_min = max([x_hint] + [c["x0"] + c["d"]["w"] + GAP for c in prev])
        # plate positions from x_min in half-pitch steps: the tab on a free column within the plate's TopMetal1
        # (no sliver beside it), the bottom plate's via on another free column within the plate's Metal5
        nets = d["nets"]
        for n in range(800):
            x0 = lygen.snap(x_min + n * P / 2)
            kt = [k for k in range(math.ceil((x0 + inset[0] + tab / 2 - C0) / P - 1e-9),
                                   math.floor((x0 + w - inset[0] - tab / 2 - C0) / P + 1e-9) + 1) if k not in used]
            kb = [j for j in range(math.ceil((x0 - 0.35 - C0) / P - 1e-9), math.floor((x0 + w + 0.35 - C0) / P) + 1)
                  if j not in used]
            for k in kt:
                jb = [j for j in kb if j != k]
                if jb:
                    j = jb[0]
                    used.update({k, j})
                    self.caps.append({"d": d, "row": ri, "x0": x0, "xt": C0 + k * P, "xb": C0 + j * P, "pc": pc,
                                      "inset": inset})
                    self.b.extra_terms.append((nets["top"], C0 + k * P, Y0 + Y_TOP, ri // 2))
                    self.b.extra_terms.append((nets["bot"], C0 + j * P, Y0 + Y_BOT, ri // 2))
                    return self.caps[-1]
        raise RuntimeError(f"{self.b.name}: no free columns for {d['name']} over row {ri}")

    def draw(self):
        """After Block.route(): the plates, tabs and via stacks in the block; block.bbox grown over them."""
        b, c, ly = self.b, self.b.c, self.b.ly
        tab, tv = T.rule("TM1.a"), T.rule("TV1.a")
        x0s, y0s, x1s, y1s = [b.bbox[0]], [b.bbox[1]], [b.bbox[2]], [b.bbox[3]]
        for cp in self.caps:
            d, r = cp["d"], b.rows[cp["row"]]
            w, l = d["w"], d["l"]
            xm, ym = cp["x0"], r["y"] + Y0          # MIM lower-left corner in the block
            c.place(cp["pc"], xm, ym)
            # bottom plate: Via4 (and the stack down to Metal3) in the Metal5 margin below the MIM
            c.stack(cp["xb"], ym + Y_BOT, 3, 5)
            # top plate: TopMetal1 tab down out of the plate, TopVia1 onto a Metal5 pad clear of the bottom plate
            xt = cp["xt"]
            y_pad_hi = ym - T.rule("Mim.c") - 0.5
            y_tv = ym + Y_TOP - 0.8
            y_pad_lo = y_tv - tv / 2 - 0.3
            c.box("Metal5", xt - 0.65, y_pad_lo, xt + 0.65, y_pad_hi)
            c.sq("TopVia1", xt, y_tv, tv)
            y_tab_lo = y_tv - tv / 2 - T.rule("TV1.d")
            c.box("TopMetal1", xt - tab / 2, y_tab_lo, xt + tab / 2, ym + cp["inset"][1] + 1.0)
            c.stack(xt, ym + Y_TOP, 3, 5)
            # probe points (Metal3 pads of the terminals) for the post-layout checks: a label there names the net
            for net, x, y in ((d["nets"]["top"], xt, ym + Y_TOP), (d["nets"]["bot"], cp["xb"], ym + Y_BOT)):
                self.probes.setdefault(net, [x, y])
            x0s.append(xm - 0.6)
            x1s.append(xm + w + 0.6)
            y0s.append(y_tab_lo)
            y1s.append(ym + l + 0.6)
        b.bbox = (min(x0s), min(y0s), max(x1s), max(y1s))
        # and one terminal of every other net of the block's own devices (not of child instances)
        for it in b.items.values():
            if it.inst:
                continue
            for net, x, y in it.terms:
                if net not in self.probes:
                    self.probes[net] = list(b.to_block(it, x, y))
        b.meta = dict(getattr(b, "meta", {}), probes=self.probes, spines=sorted(getattr(b, "spine_x", {})),
                      caps_over={cp["d"]["name"]: [cp["x0"], b.rows[cp["row"]]["y"] + Y0] for cp in self.caps})
        return self


class Jumpers:
    """Nets joined inside a row instead of through the channel: the drain of one device to the source of its
    right-hand neighbour (a starving device and the inverter device it feeds: net O_ns / O_ps), by a Metal3 L
    from the drain's pad down (or, in a mirrored row, up) to the source's level and across. The drain is the
    left device's rightmost column and the source the right device's leftmost, so no other Metal3 lies between.
    Why: through the channel each such net adds two stubs beside the ring nodes' stubs and a track among them
    (2-3 fF of coupling on each ring node in the extraction)."""

    def __init__(self, block: lygen.Block):
        self.b = block
        self.pairs = []

    def add(self, left: str, right: str):
        b = self.b
        a, c = b.items[left], b.items[right]
        net = a.terms[2][0]
        if c.terms[0][0] != net:
            raise ValueError(f"{left} drain {net} is not {right}'s source {c.terms[0][0]}")
        row = [r for r in b.rows if a in r["items"]]
        if not row or c not in row[0]["items"] or row[0]["items"].index(c) != row[0]["items"].index(a) + 1:
            raise ValueError(f"{left}, {right}: not neighbours in one row")
        b.drop.update({(left, net), (right, net)})
        self.pairs.append((a, c))
        # the columns the jumper crosses are no free columns for a capacitor's stub (CapsOver)
        ri = b.rows.index(row[0])
        ka = round((lygen.snap(a.x + a.terms[2][1]) - C0) / P)
        kc = round((lygen.snap(c.x + c.terms[0][1]) - C0) / P)
        if not hasattr(b, "busy_cols"):
            b.busy_cols = {}
        b.busy_cols.setdefault(ri, set()).update(range(ka, kc + 1))

    def draw(self):
        for a, c in self.pairs:
            _n, xd, yd = a.terms[2]
            _n, xs, ys = c.terms[0]
            x0, y0 = self.b.to_block(a, xd, yd)
            x1, y1 = self.b.to_block(c, xs, ys)
            self.b.c.vwire(3, x0, y0, y1)
            self.b.c.hwire(3, y1, x0, x1)
        return self


def pin_up(block: lygen.Block, net: str, row: int):
    """After Block.route(own_pins=(net, ...)): the pin of `net` drawn at the block's top edge straight above
    one of the net's terminals in row `row` (the lower row of the top band; a device terminal or a terminal of a
    capacitor over the row, lycells.CapsOver): a Metal3 wire from the terminal's
    pad up through the channel and the upper row to the top edge. The column chosen carries no terminal of the
    upper row and no other terminal of the band (so no other Metal3 lies on it above the terminal) and no
    tie. Why: a pin on a spine runs block-high beside the other spines and joins its net by a track from the
    block's left edge; here the pin is the net's own terminal column."""
    b = block
    bands = [b.rows[k:k + 2] for k in range(0, len(b.rows), 2)]
    band = next(bd for bd in bands if bd[0] is b.rows[row])
    taken = {}
    for r in band:
        for it in r["items"]:
            for n, x, _y in it.terms:
                taken.setdefault(round((lygen.snap(it.x + x) - C0) / P), set()).add(n)
        for sg in r["segs"]:
            taken.setdefault(round((sg["x0"] + C0 - C0) / P), set()).add(sg["body"])
    for n, x, _y, bi in b.extra_terms:
        if bi == bands.index(band):
            taken.setdefault(round((x - C0) / P), set()).add(n)
    cands = [b.to_block(it, x, y) for it in b.rows[row]["items"] for n, x, y in it.terms
             if n == net and (it.name, net) not in b.drop]
    cands += [(x, b.rows[row]["y"] + y) for n, x, y, bi in b.extra_terms if n == net and bi == bands.index(band)]
    for xb, yb in cands:
        k = round((xb - C0) / P)
        if taken.get(k) == {net}:
            y_top = b.top + 0.5
            b.c.vwire(3, xb, yb, y_top)
            b.c.pin(3, net, xb, y_top)
            b.pin_x[net] = (xb, y_top)
            return xb
    raise RuntimeError(f"{b.name}: no terminal column of {net} in row {row} free up to the top edge")
