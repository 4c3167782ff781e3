"""Layout generator library for KLayout Python (klayout -zz -r, module pya = klayout.db): netlist-driven rows of
kit PCells (SG13_dev nmosHV / pmosHV / rhigh / rppd / cmim) with own contacts, taps, wells, and a channel router
that is correct by construction. Used by every blocks/<block>/layout/<block>_layout.py.

Floorplan (given by each block's generator, as rows of device or instance names, bottom to top):
  row      items side by side; an NMOS row gets a substrate tie strip under it, a PMOS row an n-well per body net
           with a well tie strip, both tied to their net like any device terminal
  item     one device (all its fingers / segments) or one instance of a child block. Every terminal of an item
           rises as a vertical Metal3 stub, on its own column, to the top of the item
  channel  above each row: horizontal Metal4 tracks (left-edge packing); a stub ends on its net's track with a
           Via3. A net that lives in more than one row, or is a pin, also has a vertical Metal3 spine left of the
           rows joining its tracks; a pin's spine rises to the block's top edge, where the pin is drawn
Why this router: vertical wires are on Metal3 only, horizontal on Metal4 only, every stub has a column of its own
and every track a y of its own, so two nets can never touch -- LVS shorts cannot arise from routing, and the
planted-fault tests show the checks still catch the shorts and opens drawn on purpose.

Devices:
  MOS      fingers of at most WF_MAX; sources (even strips) joined by a Metal1 bar below the active area, drains
           (odd strips) by a Metal2 bar across its middle, gates by a poly bar with contacts above it
  resistor segments of at most the block's lmax, side by side, joined head to head in series (the kit's LVS
           combines series segments of one width into one resistor of the summed length)
  MIM cap  bottom plate (Metal5) reached through a plate tab and Via4; top plate (TopMetal1) through a TopMetal1
           tab, TopVia1 onto a Metal5 landing pad, Via4
Rules and layers: igalo/lytech.py (spec/layout_tech.yaml) only.
"""
from __future__ import annotations

import math

import pya

from igalo import lytech as T

P = T.choice("pitch")
WIRE = T.choice("wire")
PAD = T.choice("via_pad")
C0 = 0.15            # column offset: every item has its columns at x = C0 + k * P in its own frame
WF_MAX = 10.0        # widest finger drawn
STACK_PAD = 0.40     # isolated via landing pad (Metal2..Metal4 minimum area: 0.40^2 > Mn area rule)
CUT = {1: ("Via1", T.rule("V1.a")), 2: ("Via2", T.rule("Vn.a")), 3: ("Via3", T.rule("Vn.a")),
       4: ("Via4", T.rule("Vn.a"))}
METAL = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}


def u(v: float) -> int:
    """um -> database units on the manufacturing grid."""
    g = T.grid()
    return int(round(round(v / g) * g * 1000))


def snap(v: float) -> float:
    g = T.grid()
    return round(round(v / g) * g, 4)


def col(x: float) -> float:
    """The next column at or right of x."""
    return C0 + math.ceil((x - C0) / P - 1e-9) * P


class Canvas:
    """Drawing helpers on one cell; coordinates in um."""

    def __init__(self, ly: pya.Layout, cell: pya.Cell):
        self.ly, self.cell = ly, cell

    def li(self, name: str) -> int:
        return self.ly.layer(*T.layer(name))

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        self.cell.shapes(self.li(name)).insert(pya.Box(u(x1), u(y1), u(x2), u(y2)))

    def sq(self, name, cx, cy, a):
        self.box(name, cx - a / 2, cy - a / 2, cx + a / 2, cy + a / 2)

    def text(self, name, s, x, y):
        self.cell.shapes(self.li(name)).insert(pya.Text(s, u(x), u(y)))

    def cont(self, cx, cy):
        self.sq("Cont", cx, cy, T.rule("Cnt.a"))

    def via(self, k, cx, cy, pad_lo=PAD, pad_hi=PAD):
        """Via k (between Metal k and k+1) with its landing pads."""
        name, a = CUT[k]
        self.sq(name, cx, cy, a)
        if pad_lo:
            self.sq(METAL[k], cx, cy, pad_lo)
        if pad_hi:
            self.sq(METAL[k + 1], cx, cy, pad_hi)

    def stack(self, cx, cy, lo, hi):
        """Vias from Metal lo up to Metal hi at one point; intermediate pads large enough for the area rule."""
        for k in range(lo, hi):
            self.via(k, cx, cy, pad_lo=PAD if k == lo else STACK_PAD, pad_hi=PAD if k + 1 == hi else STACK_PAD)

    def vwire(self, metal, x, y1, y2, w=WIRE):
        self.box(METAL[metal], x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)

    def hwire(self, metal, y, x1, x2, w=WIRE):
        self.box(METAL[metal], min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)

    def pin(self, metal, name, x, y, w=WIRE, h=None):
        h = h or w
        self.box(f"{METAL[metal]}.pin", x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        self.text(f"{METAL[metal]}.text", name, x, y)

    def place(self, child: pya.Cell, dx: float, dy: float, rot: int = 0):
        self.cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rot, False, u(dx), u(dy))))


class Item:
    """A placed unit: a cell, its bounding box in its own frame (x0, y0, x1, y1), its terminals
    [(net, x, y)] (stubs rise from (x, y) to the top y1 on Metal3), and its kind for the row ('n', 'p', 'x')."""

    def __init__(self, cell, bbox, terms, kind, body=None, name=""):
        self.cell, self.bbox, self.terms, self.kind, self.body, self.name = cell, bbox, terms, kind, body, name
        self.inst = False          # an instance of a child block (its terms are the child's pins)
        self.x = self.y = 0.0      # placement offset (a multiple of P in x)
        self.oy = 0.0              # its bottom's height above the row's base (an overlay item; else 0)
        self.host = None           # overlay: (host item, dx) -- drawn inside the host's footprint, see overlay()

    @property
    def w(self):
        return self.bbox[2] - self.bbox[0]

    @property
    def h(self):
        return self.bbox[3] - self.bbox[1]


# ---------------------------------------------------------------------------------------------- devices
def fingers(w_total: float, w_unit: float) -> tuple:
    """(finger width, number of fingers) for a MOS of total width w_total: the fewest fingers of at most WF_MAX
    (not narrower than the schematic's unit finger w_unit) whose width is on the grid. The kit's LVS compares
    the summed width of parallel fingers with the schematic's w * m, so the folding is free to choose."""
    for nf in range(max(1, math.ceil(w_total / WF_MAX - 1e-9)), 100000):
        wf = w_total / nf
        if abs(snap(wf) - wf) < 1e-6 and (wf <= WF_MAX or wf <= w_unit + 1e-9):
            return snap(wf), nf
    raise ValueError(w_total)


def mos_item(ly, d: dict, tag: str = "") -> Item:
    """d: parsed schematic device (kind nmos/pmos, w, l in um, m, ng, nets D G S B; model sg13_hv_* or
    sg13_lv_*: PCells nmosHV/pmosHV, or nmos/pmos for the core devices of the SRAM, which get no ThickGateOx)."""
    lv = "_lv_" in d.get("model", "")
    wf, nf = fingers(d["w"] * d["m"], d["w"] / d["ng"])
    pcell = d["kind"] if lv else ("nmosHV" if d["kind"] == "nmos" else "pmosHV")
    pc = ly.create_cell(pcell, "SG13_dev", {"w": f"{wf * nf:.4f}u", "l": f"{d['l']:.4f}u", "ng": str(nf)})
    cell = ly.create_cell(f"{d['name']}{tag}_dev")
    c = Canvas(ly, cell)
    c.place(pc, 0, 0)
    # one box per shape (the core pmos PCell draws some of its Metal1 and GatPoly twice)
    uniq = lambda layer: sorted({(b.left, b.bottom, b.right, b.top) for b in
                                 (s.bbox() for s in pc.shapes(ly.layer(*T.layer(layer))).each())})
    strips = [(b[0] / 1000, b[2] / 1000) for b in uniq("Metal1")]
    pb = uniq("GatPoly")
    polys = [(b[0] / 1000, b[2] / 1000) for b in pb]
    assert len(strips) == nf + 1 and len(polys) == nf, (d["name"], len(strips), len(polys))
    x_s, x_g, x_d = C0, C0 + P, C0 + 2 * P
    # gate: poly bar above the active area, one contact over each finger, Metal1 on top. Below 0.45 um the
    # drain bar runs low (y 0.08) to keep its Metal2 space to the gate's via stack; 0.30 um is the floor
    if wf < (0.30 if lv else 0.45):
        raise ValueError(f"{d['name']}: finger {wf} um: the gate pad and the drain bar need >= 0.45 um "
                         "(0.30 um for core devices)")
    yg0 = pb[0][3] / 1000                   # the fingers' end caps
    yg1 = yg0 + 0.36
    # the bar reaches left of the first finger when the gate is too short to enclose its contact (Cnt.d)
    short = max(0.0, (T.rule("Cnt.a") + 2 * T.rule("Cnt.d") - (polys[0][1] - polys[0][0])) / 2)
    xa, xb = snap(polys[0][0] - math.ceil(short / T.grid() - 1e-9) * T.grid()), max(polys[-1][1], x_g + PAD / 2)
    c.box("GatPoly", xa, yg0, xb, yg1)
    for p0, p1 in polys:
        c.cont((p0 + p1) / 2, (yg0 + yg1) / 2)
    c.box("Metal1", xa, yg0 + 0.05, xb, yg1 - 0.05)
    ygc = (yg0 + yg1) / 2
    c.stack(x_g, ygc, 1, 3)
    # sources: even strips down to a Metal1 bar
    ys0, ys1 = -0.60, -0.30
    s_strips = strips[0::2]
    for a, b in s_strips:
        c.box("Metal1", a, ys0, b, 0.0 + 0.01)
    c.box("Metal1", min(s_strips[0][0], x_s - PAD / 2), ys0, s_strips[-1][1], ys1)
    ysc = (ys0 + ys1) / 2
    c.stack(x_s, ysc, 1, 3)
    # drains: odd strips, Via1 at mid-height, Metal2 bar to the drain column
    ym = wf / 2 if wf >= 0.45 else 0.08
    d_strips = strips[1::2]
    for a, b in d_strips:
        c.via(1, (a + b) / 2, ym)
    xs = [(a + b) / 2 for a, b in d_strips]
    c.hwire(2, ym, min(xs + [x_d]), max(xs + [x_d]))
    c.via(2, x_d, ym)
    top = yg1 + 0.2
    terms = [(d["nets"]["S"], x_s, ysc), (d["nets"]["G"], x_g, ygc), (d["nets"]["D"], x_d, ym)]
    for net, x, y in terms:
        c.vwire(3, x, y, top - WIRE / 2)
    x1 = max(strips[-1][1], x_d + PAD / 2, xb) + 0.3
    bbox = (-0.3, ys0, x1, top)
    it = Item(cell, bbox, terms, "n" if d["kind"] == "nmos" else "p", body=d["nets"]["B"], name=d["name"])
    it.thick = not lv
    return it


def res_item(ly, d: dict, lmax: float, tag: str = "") -> Item:
    """Resistor in series segments of at most lmax, vertical, heads joined alternately top and bottom."""
    n = max(1, math.ceil(d["l"] / lmax - 1e-9))
    segs = [snap(d["l"] / n)] * (n - 1)
    segs.append(snap(d["l"] - sum(segs)))
    model = "rhigh" if d["kind"] == "rhigh" else "rppd"
    w = d["w"]
    pitch = math.ceil((w + 1.0) / P - 1e-9) * P
    cell = ly.create_cell(f"{d['name']}{tag}_dev")
    c = Canvas(ly, cell)
    heads = []
    for k, ls in enumerate(segs):
        pc = ly.create_cell(model, "SG13_dev", {"w": f"{w}u", "l": f"{ls}u", "m": "1", "b": "0"})
        c.place(pc, k * pitch, 0)
        m1 = sorted((s.bbox() for s in pc.shapes(ly.layer(*T.layer("Metal1"))).each()), key=lambda b: b.bottom)
        heads.append([(k * pitch + b.left / 1000, b.bottom / 1000, k * pitch + b.right / 1000, b.top / 1000)
                      for b in m1])
    for k in range(n - 1):   # join segment k to k+1: at the top after even k, at the bottom after odd k
        j = 1 if k % 2 == 0 else 0
        a, b = heads[k][j], heads[k + 1][j]
        c.box("Metal1", a[0], a[1], b[2], a[3])
    top = max(h[1][3] for h in heads) + 0.6
    p_head = heads[0][0]
    m_head = heads[-1][1] if n % 2 == 1 else heads[-1][0]
    terms = []
    for k, (net, hd) in enumerate(((d["nets"]["P"], p_head), (d["nets"]["M"], m_head))):
        # an odd number of segments puts M above P: its stub takes the next column (both rise to the top)
        x = col(hd[0] + 0.05) + (P if k == 1 and n % 2 == 1 else 0.0)
        y = (hd[1] + hd[3]) / 2
        c.box("Metal1", min(hd[0], x - PAD / 2), hd[1], max(hd[2], x + PAD / 2), hd[3])
        c.stack(x, y, 1, 3)
        c.vwire(3, x, y, top - WIRE / 2)
        terms.append((net, x, y))
    bbox = (-0.6, min(h[0][1] for h in heads) - 0.4, (n - 1) * pitch + w + 0.6, top)
    return Item(cell, bbox, terms, "x", body=d["nets"]["B"], name=d["name"])


def cap_item(ly, d: dict, tag: str = "") -> Item:
    """m > 1: the units in a square grid on one Metal5 bottom plate and under one TopMetal1 top plate (the kit's
    LVS adds parallel units of one w and l into m)."""
    w, l = d["w"], d["l"]
    pc = ly.create_cell("cmim", "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})
    cell = ly.create_cell(f"{d['name']}{tag}_dev")
    c = Canvas(ly, cell)
    m = d.get("m", 1)
    nc = math.ceil(math.sqrt(m) - 1e-9)
    nr = math.ceil(m / nc - 1e-9)
    gap = 2.0
    for k in range(m):
        c.place(pc, (k % nc) * (w + gap), (k // nc) * (l + gap))
    if m > 1:
        W, L = nc * w + (nc - 1) * gap, nr * l + (nr - 1) * gap
        c.box("Metal5", -0.6, -0.6, W + 0.6, L + 0.6)
        c.box("TopMetal1", -0.02, -0.02, W + 0.02, L + 0.02)
        w, l = W, L
    xb, xt = C0, C0 + 3 * P
    # bottom plate: Metal5 tab above the plate, Via4 down
    c.box("Metal5", xb - 0.4, l, xb + 0.4, l + 2.0)
    yb = l + 1.6
    c.stack(xb, yb, 3, 5)
    # top plate: TopMetal1 tab, TopVia1 onto a Metal5 landing pad, Via4 down
    tw = T.rule("TM1.a")
    c.box("TopMetal1", xt - tw / 2, l - 1.0, xt + tw / 2, l + 4.75)
    c.box("Metal5", xt - 0.65, l + 2.9, xt + 0.65, l + 4.6)
    c.sq("TopVia1", xt, l + 4.1, T.rule("TV1.a"))
    yt = l + 3.3
    c.stack(xt, yt, 3, 5)
    top = l + 5.2
    terms = [(d["nets"]["bot"], xb, yb), (d["nets"]["top"], xt, yt)]
    for net, x, y in terms:
        c.vwire(3, x, y, top - WIRE / 2)
    return Item(cell, (-0.6, -0.6, w + 0.6, top), terms, "x", name=d["name"])


# ---------------------------------------------------------------------------------------------- block
class Block:
    """A block cell built from rows of items and routed. pins: the block's pin names (its subckt's pins)."""

    def __init__(self, ly, name, pins, lmax=40.0):
        self.ly, self.name, self.pins = ly, name, list(pins)
        self.cell = ly.create_cell(name)
        self.c = Canvas(ly, self.cell)
        self.rows: list = []
        self.lmax = lmax
        self.items: dict = {}
        self.pin_x: dict = {}
        self.bbox = None
        self.extra_terms: list = []   # (net, x, y, band) added by a block generator
        self.drop: set = set()         # (device, net) terminals the block generator wires itself

    def item(self, d: dict, children: dict | None = None) -> Item:
        k = d["kind"]
        if k in ("nmos", "pmos"):
            it = mos_item(self.ly, d, f"_{self.name}")
        elif k in ("rhigh", "rppd"):
            it = res_item(self.ly, d, self.lmax, f"_{self.name}")
        elif k == "cmim":
            it = cap_item(self.ly, d, f"_{self.name}")
        elif k == "inst":
            it = children[d["cell"]].as_item(d)
        else:
            raise ValueError(k)
        if k == "nmos" and d["nets"]["B"] != "VSS":
            raise ValueError(f"{d['name']}: NMOS body {d['nets']['B']} -- SG13G2 has only the common substrate")
        self.items[d["name"]] = it
        return it

    # -------------------------------------------------------------- placement
    def place_rows(self, rows: list, gap: float = 0.6):
        """rows: lists of Items, bottom to top. Returns the row records (placed later in y by route())."""
        for items in rows:
            kinds = {it.kind for it in items}
            kind = "p" if "p" in kinds else ("n" if "n" in kinds else "x")
            if kind == "p" and "n" in kinds:
                raise ValueError("a row holds either NMOS or PMOS devices")
            x = 0.0
            segs = []       # PMOS rows: one n-well per body net; NMOS rows: one tie strip
            cur = None
            for it in items:
                if it.host is not None:       # an overlay: x from its host, no room of its own in the row
                    host, dx = it.host
                    it.x = host.x + math.ceil(dx / P - 1e-9) * P
                    continue
                body = it.body if kind == "p" and it.kind == "p" else None
                if kind in ("n", "p") and (cur is None or (kind == "p" and body != cur["body"])):
                    if cur is not None:
                        x += T.choice("well_gap") + 2 * T.rule("NW.c1")
                    x = math.ceil(x / P - 1e-9) * P
                    cur = {"body": body if kind == "p" else "VSS", "x0": x, "items": []}
                    segs.append(cur)
                    x += 2 * P          # the tie strip's own column
                it.x = math.ceil((x - it.bbox[0]) / P - 1e-9) * P   # keeps the item's columns on the grid
                x = it.x + it.bbox[2] + gap
                if cur is not None:
                    cur["items"].append(it)
            for s in segs:
                s["x1"] = max(it.x + it.bbox[2] for it in s["items"]) if s["items"] else s["x0"] + 2 * P
            self.rows.append({"items": items, "kind": kind, "segs": segs, "width": x})

    # -------------------------------------------------------------- routing
    def route(self, ring: bool = False, ring_net: str = "VSS", own_pins: tuple = (), top_margin: float = 0.0,
              ring_gap: float = 0.0, shield: dict | None = None, spine_order: list | None = None):
        """own_pins: pins the block generator draws itself (wide power pins): no spine to the top edge for them.
        top_margin: free space (um) kept above the last row, below the pins (for a block's own wiring).
        ring_gap: an opening (um) in the ring's top side (0: closed; the planted-fault tests open it).
        shield: {net: ground net}: in every channel the net's track is alone on its track and has a track of the
        ground net on each side, drawn over the net's whole run and tied to the ground net's spine (the pass
        device's gate G beside the clock phases). spine_order: nets whose spines come first (nearest the rows),
        in this order; the rest as before (pins first, by name)."""
        self.own_pins = set(own_pins)
        self.ring_gap = ring_gap
        self.shield = dict(shield or {})
        self.spine_order = list(spine_order or [])
        self._route(ring, ring_net, top_margin)
        return self

    def _route(self, ring, ring_net, top_margin):
        """Rows are paired into bands: row 2k faces up, row 2k+1 (mirrored) faces down, and both reach the
        channel between them. Within a channel, a column used by a stub from below (net a) and one from above
        (net b) needs track(a) below track(b): tracks are filled bottom up by left-edge among the nets whose
        lower neighbours are placed; a cycle is broken by shifting the upper row one column."""
        tap_h = T.choice("tap_h")
        tie_gap = 1.0
        for k, r in enumerate(self.rows):
            r["flip"] = k % 2 == 1
            r["ybase"] = 0.0 if r["kind"] == "x" else tap_h + tie_gap + 0.2
            r["height"] = r["ybase"] + max((it.oy + it.h for it in r["items"]), default=1.0)
        bands = [self.rows[k:k + 2] for k in range(0, len(self.rows), 2)]

        def terms_of(r, shift=0.0):
            ts = []
            for it in r["items"]:
                for net, x, y in it.terms:
                    if (it.name, net) in self.drop:
                        continue
                    ts.append((net, snap(it.x + shift + x), r["ybase"] + it.oy + (y - it.bbox[1])))
            for sg in r["segs"]:
                ts.append((sg["body"], snap(sg["x0"] + shift + C0), tap_h / 2))
            return ts

        # nets per band decide the spines
        band_nets = []
        for bd in bands:
            ns = set()
            for r in bd:
                ns |= {t[0] for t in terms_of(r)}
            band_nets.append(ns)
        for net, _x, _y, bi in self.extra_terms:
            band_nets[bi].add(net)
        count = {}
        for ns in band_nets:
            for n in ns:
                count[n] = count.get(n, 0) + 1
        for p in self.pins:
            if p not in count:
                raise ValueError(f"{self.name}: pin {p} has no device")
        own = set(self.own_pins)
        glob = [n for n in sorted(count, key=lambda n: (n not in self.pins, n))
                if count[n] > 1 or (n in self.pins and n not in own)]
        for g in self.shield.values():
            if g not in glob:
                glob.append(g)
        if ring and ring_net not in glob:
            glob.append(ring_net)
        first = [n for n in self.spine_order if n in glob]
        glob = first + [n for n in glob if n not in first]
        # spines on the column grid too (x = C0 + k P): a child's pins are its spines' tops, and the parent's
        # channel joins them with its own stubs, which must never sit closer than one pitch to another column
        spine = {n: snap(-3 * P - P * (k + 1) + C0) for k, n in enumerate(glob)}
        off = [(n, x) for bd in bands for r in bd for n, x, _ in terms_of(r)
               if abs((x - C0) / P - round((x - C0) / P)) > 1e-6]
        off += [(n, x) for n, x, _y, _b in self.extra_terms if abs((x - C0) / P - round((x - C0) / P)) > 1e-6]
        if off:
            raise ValueError(f"{self.name}: terminals off the column grid C0 + k*{P}: {off[:6]}")

        chans = []
        for bi, bd in enumerate(bands):
            for shift_k in range(0, 12):
                shift = shift_k * P
                lo = terms_of(bd[0])
                hi = terms_of(bd[1], shift) if len(bd) > 1 else []
                extra = [(n, x, y) for n, x, y, b in self.extra_terms if b == bi]
                ch = self._channel(lo + extra, hi, spine)
                if ch is not None:
                    self._shield_tracks(ch, spine)
                    break
            else:
                raise RuntimeError(f"{self.name}: channel {bi}: vertical constraint cycle not broken")
            if len(bd) > 1 and shift:
                for it in bd[1]["items"]:
                    it.x += shift
                for sg in bd[1]["segs"]:
                    sg["x0"] += shift
                    sg["x1"] += shift
            ch["lo"], ch["hi"] = lo + extra, hi
            chans.append(ch)
        # y placement: band = lower row, gap, channel, gap, upper row
        y = 6.0 if ring else 0.0
        rg = T.choice("row_gap")
        for bd, ch in zip(bands, chans):
            bd[0]["y"] = y
            ch["y0"] = y + bd[0]["height"] + rg
            y = ch["y0"] + ch["n"] * P + rg
            if len(bd) > 1:
                bd[1]["y"] = y
                y += bd[1]["height"]
            y += rg + T.rule("TGO.e")    # bands apart by more than the thick-oxide merge distance
        self.rows_top = y
        top = y + top_margin
        c = self.c
        xmax = 0.0
        for r in self.rows:
            for it in r["items"]:
                mx = getattr(it, "mx", False)    # mirrored in x (mirror_x): drawn x -> 2 C0 - x
                if r["flip"]:   # mirror about the x axis: the item's top lands on the row's bottom
                    it.y = self._ry(r, r["ybase"] + it.oy) + it.bbox[1]
                    t = pya.Trans(pya.Trans.R180, u(it.x + 2 * C0), u(it.y)) if mx else \
                        pya.Trans(pya.Trans.M0, u(it.x), u(it.y))
                    self.cell.insert(pya.CellInstArray(it.cell.cell_index(), t))
                else:
                    it.y = self._ry(r, r["ybase"] + it.oy) - it.bbox[1]
                    if mx:
                        self.cell.insert(pya.CellInstArray(it.cell.cell_index(), pya.Trans(
                            pya.Trans.M90, u(it.x + 2 * C0), u(it.y))))
                    else:
                        c.place(it.cell, it.x, it.y)
                xmax = max(xmax, it.x + it.bbox[2])
            for sg in r["segs"]:
                self._tie(sg, r, r["kind"])
            hv = [it for it in r["items"] if it.kind in ("n", "p") and getattr(it, "thick", True)]
            if hv:
                x0 = min(sg["x0"] for sg in r["segs"]) - 0.5
                x1 = max(it.x + it.bbox[2] for it in hv) + 0.5
                self._rbox(r, "ThickGateOx", x0, -0.5, x1, r["height"] + 0.3)
        ytr = {}
        for bd, ch in zip(bands, chans):
            for n, k in ch["assign"].items():
                yt = ch["y0"] + (k + 0.5) * P
                ytr.setdefault(n, []).append(yt)
                a, b = ch["iv"][n]
                # two stubs of one net facing each other on one column: a track of no length, its via pad
                # alone below the area rule; lengthened on both sides (a neighbour on the track lies a pitch
                # away, so the space left is P - WIRE - the extension = Mn.b at the most)
                short = T.rule("Mn.d") / WIRE - WIRE - (b - a)
                if short > 0:
                    a, b = a - short / 2, b + short / 2
                c.hwire(4, yt, a, b)
            for g, k, a, b in ch.get("shields", []):     # grounded tracks beside a shielded net, to g's spine
                yt = ch["y0"] + (k + 0.5) * P
                ytr.setdefault(g, []).append(yt)
                c.hwire(4, yt, a, b)
            for r, ts in ((bd[0], ch["lo"]), (bd[1] if len(bd) > 1 else None, ch["hi"])):
                inst = set() if r is None else {(n, snap(it.x + x)) for it in r["items"] if it.inst
                                                 for n, x, _ in it.terms}
                for net, x, yrel in ts:
                    if net not in ch["assign"]:
                        if (net, x) in inst:
                            # a child's pin whose net goes nowhere else here (an unused output): a parent pad
                            # on it all the same, so the child's netlist keeps the pin and LVS pairs it (a pin
                            # reached by no parent shape drops out of the extracted child: an unpaired pin)
                            c.sq("Metal3", x, self._ry(r, yrel), PAD)
                        continue
                    yt = ch["y0"] + (ch["assign"][net] + 0.5) * P
                    c.vwire(3, x, self._ry(r, yrel) if r is not None else yrel, yt)
                    c.via(3, x, yt)
        ring_box = None
        if ring:
            x0 = min(spine.values(), default=0) - 3.0
            ring_box = (x0 - 0.6, 1.0, xmax + 4.0, top + 1.0)
        for n, x in spine.items():
            ys = ytr.get(n, [])
            y_lo = min(ys) if ys else top
            is_pin = n in self.pins and n not in self.own_pins
            y_hi = top + (7.0 if ring else 0.5) if is_pin else max(ys)
            if ring and n == ring_net:
                y_lo = ring_box[1] + 0.3
                c.stack(x, y_lo, 1, 3)
            c.vwire(3, x, y_lo, y_hi)
            for yt in ys:
                c.via(3, x, yt)
            if is_pin:
                c.pin(3, n, x, y_hi)
                self.pin_x[n] = (x, y_hi)
            self.spine_x = spine
        if ring:
            self._ring(ring_box)
            top = ring_box[3] + 7.0
        xl = min(spine.values(), default=0) - 1.0 - (4.0 if ring else 0)
        self.bbox = (xl, -0.5 if not ring else 0.0, xmax + (5.0 if ring else 1.0), top + 0.5)
        self.ring_box = ring_box
        self.top = top

    def _shield_tracks(self, ch, spine):
        """Give each shielded net of the channel a track of its own with a ground track below and above it (the
        other tracks move up; their order, hence the vertical constraints, is kept). A shield runs from its ground
        spine to one pitch past the shielded net's last column."""
        ch["shields"] = []
        for n, g in self.shield.items():
            if n not in ch["assign"]:
                continue
            k = ch["assign"][n]
            others = [m for m, t in ch["assign"].items() if t == k and m != n]
            # the shielded net alone on its track: its track-mates go to a new track just above the upper shield
            up = 3 if others else 2
            new = {m: (t if t < k else (k + 3 if t == k else t + up)) for m, t in ch["assign"].items()}
            new[n] = k + 1
            ch["assign"] = new
            for s in ch["shields"]:
                if s[1] >= k:
                    s[1] += up
            a, b = ch["iv"][n]
            ch["shields"] += [[g, k, spine[g], b + P], [g, k + 2, spine[g], b + P]]
            ch["n"] += up
        ch["shields"] = [tuple(s) for s in ch["shields"]]

    def _channel(self, lo, hi, spine):
        """Track assignment of one channel, or None when its vertical constraints form a cycle."""
        iv, nterm = {}, {}
        for net, x, _ in lo + hi:
            a, b = iv.get(net, (x, x))
            iv[net] = (min(a, x), max(b, x))
            nterm[net] = nterm.get(net, 0) + 1
        for n in list(iv):
            if n in spine:
                iv[n] = (spine[n], iv[n][1])
            elif nterm[n] < 2:
                del iv[n]      # a lone terminal of a local net: nothing to join
        up = {x: n for n, x, _ in lo}
        below = {n: set() for n in iv}     # nets that must lie on a lower track
        for n, x, _ in hi:
            m = up.get(x)
            if m is not None and m != n and n in iv and m in iv:
                below[n].add(m)
        assign, done, t = {}, set(), 0
        left = set(iv)
        while left:
            ready = sorted((n for n in left if below[n] <= done), key=lambda n: (iv[n][0], n))
            if not ready:
                return None
            end = None
            placed = []
            for n in ready:
                a, b = iv[n]
                if end is None or a >= end + P:
                    assign[n] = t
                    placed.append(n)
                    end = b
            done |= set(placed)
            left -= set(placed)
            t += 1
        return {"assign": assign, "n": t, "iv": iv}

    def to_block(self, it: Item, x: float, y: float) -> tuple:
        """A point of a placed item's own frame in the block frame (mirrored rows included)."""
        flip = any(it in r["items"] and r["flip"] for r in self.rows)
        if getattr(it, "mx", False):
            x = 2 * C0 - x
        return (it.x + x, it.y - y) if flip else (it.x + x, it.y + y)

    def _ry(self, r, y):
        """Row-frame y (ties at 0, devices from ybase up) -> block y; a mirrored row reads from its top."""
        return r["y"] + r["height"] - y if r.get("flip") else r["y"] + y

    def _rbox(self, r, layer, x0, y0, x1, y1):
        self.c.box(layer, x0, self._ry(r, y0), x1, self._ry(r, y1))

    def _tie(self, s, r, kind):
        """Tie strip of a row segment (row frame: along the bottom): p+ substrate tie (NMOS rows) or n+ well tie
        with the n-well over the segment (PMOS rows); Metal1 over it, its stub column at the segment's left."""
        c = self.c
        tap_h = T.choice("tap_h")
        x0, x1 = s["x0"], s["x1"]
        self._rbox(r, "Activ", x0, 0, x1, tap_h)
        self._rbox(r, "Metal1", x0, 0.05, x1, tap_h - 0.05)
        nx = int((x1 - x0 - 0.3) / 0.6)
        for k in range(nx + 1):
            c.cont(x0 + 0.3 + k * 0.6, self._ry(r, tap_h / 2))
        c.stack(x0 + C0, self._ry(r, tap_h / 2), 1, 3)
        if kind == "n":
            self._rbox(r, "pSD", x0 - 0.1, -0.1, x1 + 0.1, tap_h + 0.1)
        else:
            e = T.rule("NW.c1")
            self._rbox(r, "NWell", x0 - e, -e, x1 + e, r["height"] + 0.1)
            # one pSD over the PMOS devices (their own pSD boxes would leave notches between neighbours)
            items = s["items"]
            if items:
                ya = r["ybase"] + 0.15
                self._rbox(r, "pSD", items[0].x - 0.2, ya, x1 + 0.05, r["height"] - 0.1)

    def _ring(self, b):
        """Closed p+ substrate ring (Activ, pSD, contacts, Metal1) inside box b, 0.6 um wide."""
        c = self.c
        x0, y0, x1, y1 = b
        w = 0.6
        sides = [(x0, y0, x1, y0 + w), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]
        if self.ring_gap > 0:
            xm = (x0 + x1) / 2
            sides += [(x0, y1 - w, xm - self.ring_gap / 2, y1), (xm + self.ring_gap / 2, y1 - w, x1, y1)]
        else:
            sides.append((x0, y1 - w, x1, y1))
        for (a0, b0, a1, b1) in sides:
            c.box("Activ", a0, b0, a1, b1)
            c.box("Metal1", a0 + 0.05, b0 + 0.05, a1 - 0.05, b1 - 0.05)
            c.box("pSD", a0 - 0.1, b0 - 0.1, a1 + 0.1, b1 + 0.1)
        for k in range(int((x1 - x0 - 0.6) / 0.6)):
            xc = x0 + 0.3 + (k + 0.5) * 0.6
            c.cont(xc, y0 + w / 2)
            if not (self.ring_gap > 0 and abs(xc - (x0 + x1) / 2) < self.ring_gap / 2 + 0.3):
                c.cont(xc, y1 - w / 2)
        for k in range(int((y1 - y0 - 0.6) / 0.6)):
            c.cont(x0 + w / 2, y0 + 0.3 + (k + 0.5) * 0.6)
            c.cont(x1 - w / 2, y0 + 0.3 + (k + 0.5) * 0.6)

    # -------------------------------------------------------------- as a child
    def as_item(self, d: dict) -> Item:
        terms = [(d["nets"][p], x, y) for p, (x, y) in self.pin_x.items()]
        it = Item(self.cell, self.bbox, terms, "x", name=d["name"])
        it.inst = True
        return it


# ---------------------------------------------------------------------------------------------- driver
def run(build, top: str):
    """Entry of a block generator under `klayout -zz -rd json=IN -rd out=DIR -r blocks/<b>/layout/<b>_layout.py`:
    build(ly, cells) returns {cell name: Block} (children included); every block is written to DIR/<name>.gds
    with its children, and DIR/<name>.pins.json records the pins (for the checks)."""
    import json
    import os
    cfg = json.loads(open(_var("json")).read())
    out = _var("out")
    os.makedirs(out, exist_ok=True)
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    blocks = build(ly, cfg["cells"])
    for name, b in blocks.items():
        opt = pya.SaveLayoutOptions()
        opt.clear_cells()
        opt.add_cell(b.cell.cell_index())
        ly.write(os.path.join(out, f"{name}.gds"), opt)
        meta = {"bbox": b.bbox, "pins": b.pin_x, "ring": b.ring_box,
                "area_um2": (b.bbox[2] - b.bbox[0]) * (b.bbox[3] - b.bbox[1])}
        meta.update(getattr(b, "meta", {}))
        open(os.path.join(out, f"{name}.layout.json"), "w").write(json.dumps(meta, indent=1))
        print(f"wrote {out}/{name}.gds  {b.bbox[2] - b.bbox[0]:.1f} x {b.bbox[3] - b.bbox[1]:.1f} um")


def _var(name):
    """A -rd variable of the klayout command line (KLayout puts them into the script's globals)."""
    import __main__
    v = getattr(__main__, name, None)
    if v is None:
        raise SystemExit(f"missing -rd {name}=...")
    return v


def var(name, default=None):
    import __main__
    return getattr(__main__, name, default)


def auto_rows(block: Block, devs: dict, width: float, order: list | None = None, children=None) -> list:
    """A floorplan packed automatically: passives and instances (tallest first), then NMOS, then PMOS rows, each
    filled left to right in netlist order up to `width` um. `order` may name devices to put first."""
    names = list(order or []) + [n for n in devs if n not in (order or [])]
    items = [block.item(devs[n], children) for n in names]
    groups = [sorted([i for i in items if i.kind == "x"], key=lambda i: -i.h),
              [i for i in items if i.kind == "n"], [i for i in items if i.kind == "p"]]
    packed = []
    for g in groups:
        rows, row, w = [], [], 0.0
        for it in g:
            if row and w + it.w > width:
                rows.append(row)
                row, w = [], 0.0
            row.append(it)
            w += it.w + 1.2
        if row:
            rows.append(row)
        packed.append(rows)
    xs, ns, ps = packed
    # NMOS and PMOS rows face each other across one channel (bands pair row 2k with row 2k+1)
    mos = []
    for k in range(max(len(ns), len(ps))):
        mos += ns[k:k + 1] + ps[k:k + 1]
    if len(xs) % 2 == 1 and mos:
        return mos + xs
    return xs + mos


def mirror_x(item: Item) -> Item:
    """The item mirrored left to right (a child block whose pins should face its right neighbour: the clock
    generator's phases towards the SC network). Drawn x becomes 2 C0 - x, which keeps the column grid."""
    x0, y0, x1, y1 = item.bbox
    item.bbox = (2 * C0 - x1, y0, 2 * C0 - x0, y1)
    item.terms = [(n, snap(2 * C0 - x), y) for n, x, y in item.terms]
    item.mx = True
    return item


def overlay(item: Item, host: Item, dx: float, oy: float):
    """Draw item inside host's footprint (host placed earlier in the same row): its left edge dx right of the
    host's left edge (rounded up to the column grid), its bottom oy above the row's base. The caller owns the
    claim that the two do not interact: only the host's MIM plates (Metal5, TopMetal1) lie over that area, and
    the item's terminals rise through it on Metal3 to the channel (ldo_nmos_db: the pass device and the divider
    under C_S). Its terms join the row's channel like any item's."""
    item.host = (host, dx + host.bbox[0] - item.bbox[0])
    item.oy = oy
    return item


def join(block: Block, net_a: str, net_b: str):
    """A Metal4 strap across the spines of two nets above the rows (what a stray strap drawn by hand does: the
    planted short of the layout tests)."""
    y = (block.ring_box[3] + 3.0) if block.ring_box else block.top - 0.2
    xa, xb = block.spine_x[net_a], block.spine_x[net_b]
    block.c.hwire(4, y, xa, xb)
    block.c.via(3, xa, y)
    block.c.via(3, xb, y)


def generator(block: str):
    """The layout generator module of another block (blocks/<block>/layout/<block>_layout.py), for its build()."""
    import importlib.util
    import os
    here = os.path.dirname(os.path.abspath(__file__))
    path = os.path.join(here, "..", "blocks", block, "layout", f"{block}_layout.py")
    own = var("gen_dir")
    if own and os.path.exists(os.path.join(own, f"{block}_layout.py")):
        path = os.path.join(own, f"{block}_layout.py")
    spec = importlib.util.spec_from_file_location(f"{block}_layout", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def rows_of(block: Block, devs: dict, floorplan: list, children: dict | None = None) -> list:
    """The floorplan's rows as Items; every device of the schematic must appear exactly once."""
    names = [n for row in floorplan for n in row]
    missing = sorted(set(devs) - set(names))
    extra = sorted(set(names) - set(devs))
    dup = sorted({n for n in names if names.count(n) > 1})
    if missing or extra or dup:
        raise ValueError(f"{block.name} floorplan: missing {missing}, not in the schematic {extra}, twice {dup}")
    return [[block.item(devs[n], children) for n in row] for row in floorplan]
