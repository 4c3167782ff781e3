"""Layout generator of sc_shifter (KLayout Python, kit SG13_dev PCells through igalo/lygen.py).

  klayout -zz -rd json=IN.json -rd out=DIR -r blocks/sc_shifter/layout/sc_shifter_layout.py

Sizes come from the schematic's netlist (IN.json). Floorplan: two rows facing each other across one routing
channel: C_S (four MIM units in a square) below; above it (mirrored) C_R, C_VB, the V_B divider RTA/RTB (RTB in
segments no taller than C_R) and a cell of the switches (sc_shifter_sw: S1-S4 with S3's NMOS half, facing S3's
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
FLOORPLAN = [["CS"], ["CR", "CVB", "RTB", "RTA", "XSW"]]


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
    b.route()
    return {"sc_shifter": b}


if __name__ == "__main__":
    lygen.run(build, "sc_shifter")
