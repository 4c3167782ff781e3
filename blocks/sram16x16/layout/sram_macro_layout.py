"""KLayout generator of the whole SRAM macro sram16x<cols>: the bitcell array of sram_layout.py and the periphery
(ctrl, rowdec, coldec, per column pair one colmux and one colio) drawn from the schematic by igalo/lygen.py, whose MOS item takes the kit's
core PCells `nmos` / `pmos` for sg13_lv devices (fingers down to 0.30 um, no ThickGateOx). Run from the repository root (igalo.sram.write_macro does):

  klayout -zz -rd json=IN.json -rd out=DIR -rd cols=16 [-rd fault=short_bl0] -r sram_macro_layout.py

IN.json: the macro's subcircuits with evaluated sizes (igalo.layout.subckts of the CDL). Writes
DIR/sram16x<cols>[_fault].gds and its .layout.json (bbox, area).

Floorplan: row 0 holds ctrl, coldec, rowdec and the array core; row 1 (mirrored, facing down) a colmux and a
colio per column pair, side by side; the lygen channel between them joins bitlines, data lines, word lines and
the control nets (Metal3 stubs, Metal4 tracks: no two nets can touch by construction), the macro pins rise on
spines at the left edge.
Array core: the array with a Metal3 stub on the column grid for every BL / BLB (Metal2 rails jogged onto the
grid above the top row), one for VSS (column 0's left rail), one for VDD (the Metal5 strap, stacked down), and
one per word line (the row's Metal3 line run left to its own column, row 0 outermost, so no stub crosses a line).
Why the colio cells are not on the bitcell pitch: each is drawn by the generic row generator (~26 devices, a few
tens of um wide) instead of a hand-drawn 4.2 um slice; the channel fans the bitlines out to them. Area is the
price (see docs/design.md), correctness by construction the gain.
"""
import json as jsonlib
import os
import sys

sys.path.insert(0, os.environ.get("IGALO_REPO") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../.."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya  # noqa: E402

from igalo import lygen  # noqa: E402
from igalo.lygen import P, WIRE, Canvas, Item  # noqa: E402
import sram_layout as sl  # noqa: E402

WIDTH = {"colio": 14.0, "rowdec": 200.0, "ctrl": 40.0, "colmux": 10.0, "coldec": 8.0}   # row width of each periphery block's auto floorplan
# space between neighbouring devices' boxes in a row. Negative on purpose: each item's box carries 0.3 um of
# margin on both sides and its columns are rounded up onto the 0.6 um grid, so -0.5 still leaves every layer
# at or above its space rule (the full deck says 0 on the whole macro); -1.2 does not (the planted fault).
# The colio row sets the macro's width: 0.6 -> -0.5 took colio from 36.1 to 27.7 um (row width 28 um).
ITEM_GAP = -0.5
MOVE_UP = 1


def periphery(ly, cells, name, gap=ITEM_GAP):
    """gap: space between neighbouring devices of a row (the planted fault `squeeze_colio` makes it negative)."""
    sc = cells[name]
    b = lygen.Block(ly, name, sc["pins"])
    devs = {d["name"]: d for d in sc["devices"]}
    b.place_rows(lygen.auto_rows(b, devs, WIDTH[name]), gap=gap)
    b.route()
    return b


def core(ly, rows, cols, fault):
    """The array with its stubs (see the module text) as a row item of the macro; terms carry the macro's nets."""
    bc = sl.bitcell(ly)
    arr = sl.array(ly, bc, rows=rows, cols=cols, fault=fault)
    cell = ly.create_cell(f"sram_core{rows}x{cols}")
    c = Canvas(ly, cell)
    ox, oy = 0.45, -sl.Y0                       # BL rails on the column grid, the array's bottom at y = 0
    c.place(arr, ox, oy)
    yt = rows * sl.H_CELL                        # top of the array
    yv = yt + 1.0                                # the stubs' feet
    top = yv + 0.8
    terms = []

    def rail_to_grid(x_rail, x_grid, net, y=yv):
        c.box("Metal2", x_rail - 0.1, yt - 0.2, x_rail + 0.1, y + 0.15)
        c.box("Metal2", min(x_rail - 0.1, x_grid - 0.15), y - 0.15, max(x_rail + 0.1, x_grid + 0.15), y + 0.15)
        c.via(2, x_grid, y)
        terms.append((net, x_grid, y))

    for k in range(cols):
        x = k * sl.W_CELL + ox
        rail_to_grid(x - 0.30, x - 0.30, f"bl{k}")                  # BL on the grid already
        rail_to_grid(x + 2 * sl.XC + 0.30, x + 2 * sl.XC + 0.10, f"blb{k}")
    rail_to_grid(-0.75 + ox, -0.45, "VSS", yt + 0.4)     # lower foot: its rail stays clear of BL0's via pad
    # VDD: the Metal5 strap up and right onto the grid, stacked down to Metal3
    xs = sl.X0 - 0.6 + ox
    xg = -1.05
    c.box("Metal5", xs - 0.15, 0.0, xs + 0.15, yv + 0.15)
    c.box("Metal5", xs - 0.15, yv - 0.15, xg + 0.15, yv + 0.15)
    c.stack(xg, yv, 3, 5)
    terms.append(("VDD", xg, yv))
    # word lines: row r's Metal3 line runs left to column x_r (row 0 outermost)
    for r in range(rows):
        y = r * sl.H_CELL + 0.25
        x_r = -2.25 - (rows - 1 - r) * P
        c.box("Metal3", x_r - WIRE / 2, y - 0.15, sl.X0 + ox + 0.1, y + 0.15)
        terms.append((f"wl{r}", x_r, y))
    for net, x, y in terms:
        c.vwire(3, x, y, top - WIRE / 2)
    x0 = -2.25 - (rows - 1) * P - 0.6
    x1 = cols * sl.W_CELL + sl.X0 + ox + 0.6
    it = Item(cell, (x0, -0.4, x1, top), terms, "x", name="Xcore")
    it.inst = True
    return it


def build(ly, cells, cols, fault):
    name = f"sram16x{cols}"
    # planted faults: short_bl0 (a Metal2 bar across BL0 and BLB0, in the array) and squeeze_colio (the colio
    # devices pushed 1.2 um into each other's margins: Metal2 below its space, which the DRC must count)
    if fault not in ("", "short_bl0", "squeeze_colio"):
        raise ValueError(f"unknown layout fault {fault}")
    kids = {n: periphery(ly, cells, n, gap=-1.2 if fault == "squeeze_colio" and n == "colio" else ITEM_GAP)
            for n in ("ctrl", "rowdec", "colio", "colmux", "coldec")}
    sc = cells[name]
    top = lygen.Block(ly, name, sc["pins"])
    inst = {d["name"]: d for d in sc["devices"] if d["kind"] == "inst"}
    row0 = [kids["ctrl"].as_item(inst["Xctl"]), kids["coldec"].as_item(inst["Xcdec"]),
            kids["rowdec"].as_item(inst["Xdec"]), core(ly, 16, cols, fault if fault == "short_bl0" else "")]
    pairs = [[kids[kind].as_item(inst[f"{x}{k}"]) for kind, x in (("colmux", "Xmux"), ("colio", "Xcol"))]
             for k in range(cols // 2)]
    # the last MOVE_UP column pairs sit right of the array core in row 0 (balances the two rows' widths)
    n_up = int(os.environ.get("MOVE_UP", MOVE_UP)) if cols >= 8 else 0
    row0 += [it for pr in pairs[len(pairs) - n_up:] for it in pr]
    row1 = [it for pr in pairs[:len(pairs) - n_up] for it in pr]
    top.place_rows([row0, row1])
    top.route()
    top.meta = {"blocks": {n: [round(k.bbox[2] - k.bbox[0], 2), round(k.bbox[3] - k.bbox[1], 2)]
                           for n, k in kids.items()}}
    return top


def main():
    cfg = jsonlib.loads(open(lygen.var("json")).read())
    out = lygen.var("out")
    cols = int(lygen.var("cols", 16))
    fault = lygen.var("fault", "") or ""
    os.makedirs(out, exist_ok=True)
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    b = build(ly, cfg["cells"], cols, fault)
    opt = pya.SaveLayoutOptions()
    opt.clear_cells()
    opt.add_cell(b.cell.cell_index())
    stem = b.name + (f"_{fault}" if fault else "")
    ly.write(os.path.join(out, f"{stem}.gds"), opt)
    w, h = b.bbox[2] - b.bbox[0], b.bbox[3] - b.bbox[1]
    meta = dict(b.meta, bbox=b.bbox, area_um2=w * h)
    open(os.path.join(out, f"{stem}.layout.json"), "w").write(jsonlib.dumps(meta, indent=1))
    print(f"wrote {out}/{stem}.gds  {w:.1f} x {h:.1f} um")


if __name__ == "__main__":
    main()
