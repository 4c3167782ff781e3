"""KLayout generator of the SRAM bitcell and the 16x16 bitcell array (SG13_dev PCells `nmos`/`pmos`, own taps,
contacts and vias). Run from the repository root:

  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=build/sram/layout -r \
      blocks/sram16x16/layout/sram_layout.py

writes OUT/bitcell.gds and OUT/sram_array16x16.gds (build/ only: GDS is never committed); `-rd cols=2` draws
a 16x2 array (the CI form), `-rd fault=short_bl0` plants a BL0-BLB0 short (file name suffix _short_bl0).

Bitcell (4.2 um x 3.6 um, not compacted: ordinary logic rules, one PCell per device, every cell with its own
taps so that it can be checked alone):
  devices   left half PG1 / PD1 / PU1 stacked bottom to top, their inner diffusion the storage node q (a vertical
            Metal1 strip); the right half is the mirror image (node qb)
  gates     PD and PU of one half share a poly bridge with a poly contact in the gap between them; qb reaches the
            left gate pad on Metal2, q the right pad on Metal3 (the two cross-couplings on different layers)
  lines     BL, BLB and two VSS rails vertical on Metal2 (the VSS rails tied by a Metal4 strap in the cell); WL
            and VDD horizontal on Metal3; PG gates to WL through poly pads below the cell's diffusion
  taps      a p+ substrate tap on each VSS rail, an n+ well tap above each PMOS (in one NWell)
Array: the cell on a 4.2 um x 3.6 um grid (no mirroring); the VDD lines of every row tied by a Metal5 strap at
the left edge. Rules used are those of the kit's full deck (checked by igalo/layout.py, not assumed here).
"""
import os

import pya

DBU = 0.001
W_CELL, H_CELL = 4.2, 3.6
XC = 1.0           # mirror axis of the bitcell
X0, Y0 = -1.1, -0.62   # lower-left corner of the cell boundary

L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0),
     "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0),
     "Via4": (66, 0), "Metal5": (67, 0)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2)}
TXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}


def snap(v):
    return int(round(v / 0.005)) * 5   # nm, on the 5 nm grid


class Cell:
    def __init__(self, ly, name):
        self.ly, self.c = ly, ly.create_cell(name)

    def layer(self, key):
        return self.ly.layer(*key)

    def box(self, lay, x1, y1, x2, y2, mirror=False):
        if mirror:
            x1, x2 = 2 * XC - x2, 2 * XC - x1
        self.c.shapes(self.layer(L[lay])).insert(pya.Box(snap(x1), snap(y1), snap(x2), snap(y2)))

    def both(self, lay, x1, y1, x2, y2):
        self.box(lay, x1, y1, x2, y2)
        self.box(lay, x1, y1, x2, y2, mirror=True)

    def pin(self, lay, name, x1, y1, x2, y2):
        self.c.shapes(self.layer(PIN[lay])).insert(pya.Box(snap(x1), snap(y1), snap(x2), snap(y2)))
        self.c.shapes(self.layer(TXT[lay])).insert(pya.Text(name, snap((x1 + x2) / 2), snap((y1 + y2) / 2)))

    def device(self, kind, w, x, y, mirror=False):
        pc = self.ly.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": "0.13u", "ng": "1"})
        if mirror:   # reflect about the cell's axis x = XC
            t = pya.Trans(pya.Trans.M90, snap(2 * XC - x), snap(y))
        else:
            t = pya.Trans(snap(x), snap(y))
        self.c.insert(pya.CellInstArray(pc.cell_index(), t))

    def via1(self, cx, cy, mirror=False):
        self.box("Via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095, mirror)

    def via2(self, cx, cy, mirror=False):
        self.box("Via2", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095, mirror)

    def via3(self, cx, cy, mirror=False):
        self.box("Via3", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095, mirror)

    def cont(self, cx, cy, mirror=False):
        self.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08, mirror)


def bitcell(ly):
    cell = Cell(ly, "bitcell")
    b = cell.both
    for m in (False, True):
        cell.device("nmos", 0.2, 0.0, 0.0, m)      # PG: diffusion 0..0.87 x, 0..0.30 y
        cell.device("nmos", 0.4, 0.06, 0.79, m)    # PD: 0.06..0.87 x, 0.79..1.19 y
        cell.device("pmos", 0.15, 0.0, 1.85, m)    # PU: 0..0.87 x, 1.85..2.15 y
    # storage node strips (inner diffusion of the three devices)
    b("Metal1", 0.64, 0.02, 0.80, 2.13)
    # PD/PU gate bridge and its contact pad in the gap
    b("GatPoly", 0.37, 1.30, 0.53, 1.775)
    b("GatPoly", 0.10, 1.38, 0.40, 1.68)
    cell.cont(0.25, 1.53), cell.cont(0.25, 1.53, True)
    b("Metal1", 0.07, 1.39, 0.40, 1.67)
    # cross-coupling 1 (left gate pad <- qb) on Metal2
    cell.via1(0.25, 1.53)
    cell.box("Metal1", 1.16, 1.38, 1.40, 1.68)        # patch on the qb strip
    cell.via1(1.28, 1.53)
    cell.box("Metal2", 0.10, 1.43, 1.425, 1.63)
    # cross-coupling 2 (right gate pad <- q) on Metal3: q strip at y 0.54, over and up to the right pad
    cell.box("Metal1", 0.575, 0.42, 0.865, 0.66)
    cell.via1(0.72, 0.54), cell.via2(0.72, 0.54)
    cell.box("Metal2", 0.575, 0.30, 0.865, 0.80)
    cell.box("Metal3", 0.575, 0.44, 1.85, 0.64)
    cell.box("Metal3", 1.65, 0.44, 1.85, 1.675)
    cell.via1(1.75, 1.53), cell.via2(1.75, 1.53)
    cell.box("Metal2", 1.65, 1.18, 1.85, 1.93)
    # word line: PG gate extended down to a poly pad, stacked to Metal3
    b("GatPoly", 0.37, -0.22, 0.50, 0.0)
    b("GatPoly", 0.28, -0.52, 0.58, -0.22)
    cell.cont(0.43, -0.37), cell.cont(0.43, -0.37, True)
    b("Metal1", 0.23, -0.49, 0.63, -0.26)
    for m in (False, True):
        cell.via1(0.43, -0.37, m), cell.via2(0.43, -0.37, m)
    b("Metal2", 0.23, -0.50, 0.63, -0.13)
    cell.box("Metal3", X0, -0.52, X0 + W_CELL, -0.22)
    # bitline: PG outer diffusion -> Metal1 stub -> BL rail (Metal2)
    b("Metal1", -0.445, 0.02, 0.23, 0.28)
    for m in (False, True):
        cell.via1(-0.30, 0.15, m)
    b("Metal2", -0.40, Y0, -0.20, Y0 + H_CELL)
    # ground: PD outer diffusion -> Metal1 stub -> VSS rail, substrate tap under the stub, rails tied on Metal4
    b("Metal1", -0.90, 0.85, 0.29, 1.13)
    b("Activ", -0.95, 0.80, -0.60, 1.18)
    b("pSD", X0, 0.72, -0.52, 1.26)
    for m in (False, True):
        cell.cont(-0.775, 0.99, m)
        cell.via1(-0.75, 0.99, m), cell.via2(-0.75, 0.99, m), cell.via3(-0.75, 0.99, m)
    b("Metal2", -0.85, Y0, -0.65, Y0 + H_CELL)
    b("Metal3", -0.85, 0.895, -0.65, 1.085)
    b("Metal3", -0.95, 0.805, -0.55, 1.175)
    cell.box("Metal4", X0, 0.89, X0 + W_CELL, 1.09)
    # supply: PU outer diffusion up to an n+ well tap, stacked to the VDD line (Metal3)
    b("Metal1", 0.07, 2.13, 0.23, 2.55)
    b("Activ", 0.0, 2.49, 0.30, 2.91)
    cell.cont(0.15, 2.70), cell.cont(0.15, 2.70, True)
    b("Metal1", 0.02, 2.55, 0.28, 2.85)
    for m in (False, True):
        cell.via1(0.15, 2.70, m), cell.via2(0.15, 2.70, m)
    b("Metal2", 0.02, 2.515, 0.42, 2.885)
    cell.box("Metal3", X0, 2.555, X0 + W_CELL, 2.845)
    cell.box("NWell", -0.31, 1.54, 2 * XC + 0.31, 3.21)
    # pins
    cell.pin("Metal2", "BL", -0.40, 2.0, -0.20, 2.4)
    cell.pin("Metal2", "BLB", 2 * XC + 0.20, 2.0, 2 * XC + 0.40, 2.4)
    cell.pin("Metal2", "VSS", -0.85, 2.0, -0.65, 2.4)
    cell.pin("Metal3", "WL", X0 + 0.1, -0.52, X0 + 0.5, -0.22)
    cell.pin("Metal3", "VDD", X0 + 0.1, 2.555, X0 + 0.5, 2.845)
    return cell.c


def array(ly, bc, rows=16, cols=16, fault=""):
    """fault="short_bl0": a planted Metal2 bar shorting BL0 to BLB0 above the top row (the LVS and the pattern
    test on the extracted netlist must both catch it)."""
    a = Cell(ly, f"sram_array{rows}x{cols}")
    a.c.insert(pya.CellInstArray(bc.cell_index(), pya.Trans(0, 0), pya.Vector(snap(W_CELL), 0),
                                 pya.Vector(0, snap(H_CELL)), cols, rows))
    # VDD lines of all rows tied on a Metal5 strap left of the array (stack Metal3 -> Metal5 on each line)
    xs = X0 - 0.6
    for r in range(rows):
        y = 2.70 + r * H_CELL
        a.box("Metal3", xs - 0.2, y - 0.145, X0, y + 0.145)
        a.box("Via3", xs - 0.095, y - 0.095, xs + 0.095, y + 0.095)
        a.box("Metal4", xs - 0.195, y - 0.195, xs + 0.195, y + 0.195)
        a.box("Via4", xs - 0.095, y - 0.095, xs + 0.095, y + 0.095)
    a.box("Metal5", xs - 0.15, Y0, xs + 0.15, Y0 + rows * H_CELL)
    a.pin("Metal5", "VDD", xs - 0.15, Y0 + 0.2, xs + 0.15, Y0 + 1.0)
    for c in range(cols):
        x = c * W_CELL
        a.pin("Metal2", f"BL{c}", x - 0.40, Y0 + rows * H_CELL - 0.6, x - 0.20, Y0 + rows * H_CELL - 0.2)
        a.pin("Metal2", f"BLB{c}", x + 2 * XC + 0.20, Y0 + rows * H_CELL - 0.6, x + 2 * XC + 0.40,
              Y0 + rows * H_CELL - 0.2)
    a.pin("Metal2", "VSS", -0.85, Y0 + rows * H_CELL - 0.6, -0.65, Y0 + rows * H_CELL - 0.2)
    if fault == "short_bl0":
        top = Y0 + rows * H_CELL
        a.box("Metal2", -0.40, top - 0.1, -0.20, top + 0.5)
        a.box("Metal2", 2 * XC + 0.20, top - 0.1, 2 * XC + 0.40, top + 0.5)
        a.box("Metal2", -0.40, top + 0.3, 2 * XC + 0.40, top + 0.5)
    elif fault:
        raise ValueError(f"unknown layout fault {fault}")
    for r in range(rows):
        y = r * H_CELL
        a.pin("Metal3", f"WL{r}", X0 + 0.6, y - 0.52, X0 + 1.0, y - 0.22)
    return a.c


def main():
    out = os.environ.get("out") or globals().get("out") or "build/sram/layout"
    os.makedirs(out, exist_ok=True)
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = DBU
    bc = bitcell(ly)
    cols = int(globals().get("cols") or 16)
    fault = globals().get("fault") or ""
    arr = array(ly, bc, cols=cols, fault=fault)
    for top in (bc, arr):
        opt = pya.SaveLayoutOptions()
        opt.clear_cells()
        opt.add_cell(top.cell_index())
        f = os.path.join(out, f"{top.name}{'_' + fault if fault and top is arr else ''}.gds")
        ly.write(f, opt)
        print(f"wrote {f}")


if __name__ == "__main__":   # imported by sram_macro_layout.py for bitcell() and array()
    main()
