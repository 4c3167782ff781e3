"""Layout generator of sc_shifter (KLayout Python, kit SG13_dev PCells through igalo/lygen.py).

  klayout -zz -rd json=IN.json -rd out=DIR -r blocks/sc_shifter/layout/sc_shifter_layout.py

Sizes come from the schematic's netlist (IN.json). Floorplan: two rows facing each other across one routing
channel: C_R, C_VB, the V_B divider RTA/RTB (RTB in segments no taller than C_R) and a cell of the switches below;
C_S (four MIM units in a square) above it (mirrored: its plate tabs face the channel, so the block's top ~128 um
hold nothing but C_S's plates on Metal5 / TopMetal1: meta `under_cs`, where the parent draws the pass device and
the divider, labs/05_layout/README.md, Area); the switches are sc_shifter_sw (S1-S4 with S3's NMOS half, facing S3's
PMOS half in its own n-well on G, its body). The switch cell is routed like a block; the schematic has no such
level, so the kit's LVS flattens it into sc_shifter (its `align` step).
Why: the earlier floorplan gave the four small switches a full-width row pair of their own above C_S and C_R
(148.9 x 203.9 um, 0.0304 mm2); here they sit beside C_R (labs/05_layout/README.md, area).
"""
import os
import sys

# the repository (igalo.lygen); IGALO_REPO when the file is a copy outside it (a student's submission)
sys.path.insert(0, os.environ.get("IGALO_REPO") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../.."))
from igalo import lygen  # noqa: E402

SWITCHES = [
    ["S1", "S2", "S3N", "S4"],
    ["S3P"],
]
FLOORPLAN = [["CR", "CVB", "RTB", "RTA", "XSW"], ["CS"]]
# spines nearest the rows first: G and H (tied to G through C_S) and the quiet nets, then VSS, then the clock
# phases outermost, so that the phases' pins face the clock generator on the left (short phase wires at the top
# level) and a grounded spine lies between them and G
SPINES = ["G", "H", "VB", "VIN", "VSS", "P2P", "P2N", "P1N"]


def build(ly, cells):
    sc = cells["sc_shifter"]
    devs = {d["name"]: d for d in sc["devices"]}
    inner = {n for row in SWITCHES for n in row}
    # the switch cell's pins: its nets that a device outside it or a block pin also uses
    outside = {net for d in sc["devices"] if d["name"] not in inner for net in d["nets"].values()}
    sw_nets = [net for n in sorted(inner) for net in devs[n]["nets"].values()]
    pins = sorted({n for n in sw_nets if n in outside or n in sc["pins"]})
    sw = lygen.Block(ly, "sc_shifter_sw", pins)
    sw.place_rows(lygen.rows_of(sw, {n: devs[n] for n in inner}, SWITCHES))
    sw.route()
    b = lygen.Block(ly, "sc_shifter", sc["pins"], lmax=devs["CR"]["l"])
    top = {n: d for n, d in devs.items() if n not in inner}
    top["XSW"] = {"name": "XSW", "kind": "inst", "cell": "sc_shifter_sw", "nets": {p: p for p in pins}}
    b.place_rows(lygen.rows_of(b, top, FLOORPLAN, children={"sc_shifter_sw": sw}))
    b.route(spine_order=SPINES)
    # the area under C_S's plates (block frame): nothing of this block but the plates (Metal5 on H, TopMetal1 on
    # G) above Metal4 there: the parent may draw devices under it (ldo_nmos_db: the pass device and the divider)
    cs = b.items["CS"]
    w = cs.bbox[2] - 0.6
    x0, y1 = b.to_block(cs, 0.0, 0.0)
    x1, y0 = b.to_block(cs, w, w)
    b.meta = {"under_cs": [x0, min(y0, y1), x1, max(y0, y1)]}
    return {"sc_shifter": b}


if __name__ == "__main__":
    lygen.run(build, "sc_shifter")
