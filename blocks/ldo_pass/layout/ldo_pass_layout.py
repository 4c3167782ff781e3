"""Layout generator of ldo_pass, the regulator's hv NMOS pass device (KLayout Python, kit SG13_dev nmosHV).

  klayout -zz -rd json=IN.json -rd out=DIR -r blocks/ldo_pass/layout/ldo_pass_layout.py

Sizes come from the schematic (IN.json: total W, L, fingers). Drawn as PAIRS pairs of half-arrays of fingers, each
pair mirrored about a shared drain bus, because 20 mA must not flow through a thin bar; the pairs are stacked on a
shared substrate-tie strip (two pairs: 91 x 80 um, which fits under the 127 um square of C_S, where the whole
regulator draws it; one pair was 173 x 41 um):
  VIN   drains: every drain strip widened to carry Via1 along its length, a Metal2 strap over it up to the
        shared VIN bus (Metal2 + Metal3, 4 um) between the two halves; the pairs' VIN buses joined by Metal4 straps
  VOUT  sources: every source strip down (up, in the mirrored half) into an outer VOUT bus (Metal1-3, 4 um);
        the VOUT buses are joined by a 3 um Metal3 strap on the right -- the load point of the regulator
  VG    gate fingers joined by a poly bar with contacts; a pair's gate bars meet on a Metal1 strap left, the
        pairs' straps are joined on Metal4
  VSS   p+ tie strips along both outer edges (every N+ Activ within LU.b of a tie)
Terminals (for the parent's router) rise on Metal3 at the left (VSS, VIN, VG) and along the VOUT strap.
"""
import math
import os
import sys

# the repository (igalo.lygen); IGALO_REPO when the file is a copy outside it (a student's submission)
sys.path.insert(0, os.environ.get("IGALO_REPO") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../.."))
from igalo import lygen  # noqa: E402
from igalo import lytech as T  # noqa: E402

BUS = 4.0       # width of the VIN and VOUT buses (um)
PAIRS = 2       # pairs of half-arrays stacked (on a shared tie strip): 2 make it 95 x 80 um, to fit under C_S
VSTRAP, VSTRAP_GAP = 4.0, 12.0  # Metal4 straps joining the pairs' VIN buses (width, gap; um): ~25 % of the width
# under C_S, whose Metal5 plate (H) couples to what lies under it (labs/05_layout/README.md, Area)


class Pass:
    """Block-like: cell, bbox, pin_x (for as_item), bus geometry in meta."""

    def __init__(self, ly, d, name="ldo_pass"):
        self.name = name
        self.cell = ly.create_cell(name)
        c = self.c = lygen.Canvas(ly, self.cell)
        nf_total = d["ng"] * d["m"]
        w_total = d["w"] * d["m"]
        wf = lygen.snap(w_total / nf_total)
        if wf > 10.0 + 1e-9:
            raise ValueError(f"{name}: fingers of {wf} um; the generator draws at most 10 um")
        n = 2 * PAIRS
        parts = [nf_total // n + (1 if i < nf_total % n else 0) for i in range(n)]
        P, C0 = lygen.P, lygen.C0
        ym = wf + 0.18 + 0.36 + 0.66 + BUS / 2        # mirror axis of a pair: centre of its VIN bus
        strip_w = 0.30
        y_lo = -1.0 - BUS - 1.4                       # a pair's outer tie strips: y_lo .. y_lo + 0.6 and mirrored
        pitch_y = lygen.snap(2 * ym - 2 * y_lo - 0.6)  # pairs stacked on a shared tie strip
        width = 0.0
        gate_y = []
        x_ends = []
        for k, nf in enumerate(parts):
            pc = ly.create_cell("nmosHV", "SG13_dev", {"w": f"{wf * nf:.4f}u", "l": f"{d['l']:.4f}u",
                                                       "ng": str(nf)})
            sub = ly.create_cell(f"{name}_half{k}")
            s = lygen.Canvas(ly, sub)
            s.place(pc, 0, 0)
            m1 = sorted((b.bbox() for b in pc.shapes(ly.layer(*T.layer("Metal1"))).each()), key=lambda b: b.left)
            strips = [(b.left / 1000, b.right / 1000) for b in m1]
            pb = sorted((b.bbox() for b in pc.shapes(ly.layer(*T.layer("GatPoly"))).each()), key=lambda b: b.left)
            x_end = strips[-1][1]
            x_ends.append(x_end)
            width = max(width, x_end)
            # sources (even strips) into the outer VOUT bus below
            for a, b in strips[0::2]:
                s.box("Metal1", a, -1.0, b, 0.01)
            yb0, yb1 = -1.0 - BUS, -1.0
            for layer in ("Metal1", "Metal2", "Metal3"):
                s.box(layer, -0.5, yb0, x_end + 3.5, yb1)
            self._via_array(s, 1, -0.3, yb0 + 0.3, x_end + 3.3, yb1 - 0.3)
            self._via_array(s, 2, -0.3, yb0 + 0.3, x_end + 3.3, yb1 - 0.3)
            # drains (odd strips): widened, Via1 along, Metal2 strap up to the VIN bus
            yv0, yv1 = ym - BUS / 2, ym
            for a, b in strips[1::2]:
                cx = (a + b) / 2
                s.box("Metal1", cx - strip_w / 2, 0, cx + strip_w / 2, wf)
                s.box("Metal2", cx - strip_w / 2, 0.2, cx + strip_w / 2, yv1)
                for j in range(int((wf - 0.4) / 0.5) + 1):
                    s.sq("Via1", cx, 0.3 + j * 0.5, T.rule("V1.a"))
            # gate bar
            yg0 = pb[0].top / 1000
            s.box("GatPoly", pb[0].left / 1000, yg0, pb[-1].right / 1000, yg0 + 0.36)
            for b in pb:
                s.cont((b.left + b.right) / 2000, yg0 + 0.18)
            s.box("Metal1", -1.3, yg0 + 0.05, pb[-1].right / 1000, yg0 + 0.31)
            gate_y.append(yg0 + 0.18)
            # VIN bus (half of it: the two halves overlap on the axis)
            for layer in ("Metal2", "Metal3"):
                s.box(layer, -2.55, yv0, x_end + 0.5, yv1)
            self._via_array(s, 2, -2.35, yv0 + 0.3, x_end + 0.3, yv1 - 0.1)
            # p+ tie strip beyond the VOUT bus
            yt0, yt1 = yb0 - 1.4, yb0 - 0.8
            s.box("Activ", -3.9, yt0, x_end + 1.0, yt1)
            s.box("pSD", -4.0, yt0 - 0.1, x_end + 1.1, yt1 + 0.1)
            s.box("Metal1", -3.9, yt0 + 0.05, x_end + 1.0, yt1 - 0.05)
            for j in range(int((x_end + 4.6) / 0.6)):
                s.cont(-3.6 + j * 0.6, (yt0 + yt1) / 2)
            s.box("ThickGateOx", -4.4, yt0 - 0.5, x_end + 4.0, yv1)
            oy = (k // 2) * pitch_y
            if k % 2 == 0:
                c.place(sub, 0, oy)
            else:   # mirrored about the pair's VIN bus axis
                self.cell.insert(lygen.pya.CellInstArray(sub.cell_index(),
                                                         lygen.pya.Trans(lygen.pya.Trans.M0, 0,
                                                                         lygen.u(oy + 2 * ym))))
        self.ym = ym
        y_hi = (PAIRS - 1) * pitch_y + 2 * ym - y_lo
        # each pair's gate bars joined on Metal1 at the left; the pairs' gates joined on Metal4 (x_vg)
        x_vss, x_vin, x_vg = C0 - 6 * P, C0 - 4 * P, C0 - 2 * P
        g_up = []
        for p in range(PAIRS):
            oy = p * pitch_y
            g0, g1 = oy + gate_y[2 * p], oy + 2 * ym - gate_y[2 * p + 1]
            c.box("Metal1", -1.3, g0 - 0.13, -0.8, g1 + 0.13)
            g_up.append(g1)
        if PAIRS > 1:
            for g in g_up:
                c.stack(x_vg, g, 1, 4)
            c.vwire(4, x_vg, g_up[0], g_up[-1])
            # the pairs' VIN buses joined by Metal4 straps across the pairs (Via3 arrays on each bus's Metal3)
            xe = min(x_ends)
            k0 = 0
            xs = -0.2
            while xs + VSTRAP <= xe + 0.3:
                c.box("Metal4", xs, ym - BUS / 2, xs + VSTRAP, (PAIRS - 1) * pitch_y + ym + BUS / 2)
                for p in range(PAIRS):
                    self._via_array(c, 3, xs + 0.2, p * pitch_y + ym - BUS / 2 + 0.3, xs + VSTRAP - 0.45,
                                    p * pitch_y + ym + BUS / 2 - 0.5)
                xs += VSTRAP + VSTRAP_GAP
                k0 += 1
        # VOUT strap on the right joining every VOUT bus (Metal3, 3 um): the load point
        xs0 = math.ceil((width + 0.8) / P) * P + C0 - 0.15
        self.vout_x = (xs0, xs0 + 3.0)
        y_top_bus = (PAIRS - 1) * pitch_y + 2 * ym + 1.0 + BUS
        c.box("Metal3", xs0, -7.0, xs0 + 3.0, y_top_bus)
        self.load_point = (xs0 + 1.5, -6.6)     # below the tie strip: no Metal2 of the device near it
        self.tie_y = y_lo + 0.3                 # the lowest tie strip's centre line (Metal1 on VSS)
        # terminals: VSS (left, every tie strip), VIN (left end of the top VIN bus), VG (top gate bar), VOUT
        top = y_hi + 1.0
        ty = [(y_lo + y_lo + 0.6) / 2] + [p * pitch_y + (2 * ym - y_lo) - 0.3 for p in range(PAIRS)]
        for y in ty:
            c.stack(x_vss, y, 1, 3)
        c.vwire(3, x_vss, ty[0], top - 0.15)
        g1 = g_up[-1]
        c.stack(x_vg, g1, 1, 3)
        c.vwire(3, x_vg, g1, top - 0.15)
        ymt = (PAIRS - 1) * pitch_y + ym
        c.vwire(3, x_vin, ymt - BUS / 2 + 0.2, top - 0.15)
        x_vout = xs0 + 1.35     # on the parent's column grid (C0 + k P), inside the 3 um strap
        c.vwire(3, x_vout, y_top_bus - 0.5, top - 0.15)
        self.terms = [(d["nets"]["B"], x_vss, ty[0]), (d["nets"]["D"], x_vin, ymt),
                      (d["nets"]["G"], x_vg, g1), (d["nets"]["S"], x_vout, y_top_bus - 0.5)]
        self.bbox = (-4.5, -7.6, xs0 + 3.5, top)
        self.meta = {"vin_bus": [-2.55, ymt - BUS / 2, width + 0.5, ymt + BUS / 2],
                     "vout_strap": [xs0, -7.0, xs0 + 3.0, y_top_bus]}
        self.pin_x = {}
        self.ring_box = None

    @staticmethod
    def _via_array(s, k, x0, y0, x1, y1, pitch=0.6):
        name = {1: "Via1", 2: "Via2", 3: "Via3"}[k]
        a = T.rule("V1.a") if k == 1 else T.rule("Vn.a")
        nx, ny = int((x1 - x0) / pitch), int((y1 - y0) / pitch)
        for i in range(nx + 1):
            for j in range(ny + 1):
                s.sq(name, x0 + i * pitch + a / 2, y0 + j * pitch + a / 2, a)

    def as_item(self, d):
        nets = d["nets"]
        terms = [({"VSS": nets["VSS"], "VIN": nets["VIN"], "VG": nets["VG"], "VOUT": nets["VOUT"]}[
            {0: "VSS", 1: "VIN", 2: "VG", 3: "VOUT"}[k]], x, y) for k, (_, x, y) in enumerate(self.terms)]
        return lygen.Item(self.cell, self.bbox, terms, "x", name=d["name"])

    def pins(self):
        """Stand-alone cell: pins drawn on the buses and at the tops of the terminal stubs."""
        c = self.c
        vb = self.meta["vin_bus"]
        c.pin(3, "VIN", vb[0] + 1.0, (vb[1] + vb[3]) / 2, w=1.0, h=1.0)
        vs = self.meta["vout_strap"]
        c.pin(3, "VOUT", (vs[0] + vs[2]) / 2, (vs[1] + vs[3]) / 2, w=1.0, h=1.0)
        for net, x, _ in self.terms:
            if net in ("VSS", "VG"):
                c.pin(3, net, x, self.bbox[3] - 0.3)


def build(ly, cells):
    sc = cells["ldo_pass"]
    (d,) = sc["devices"]
    p = Pass(ly, d)
    p.pins()
    return {"ldo_pass": p}


if __name__ == "__main__":
    lygen.run(build, "ldo_pass")
