"""Layout generator of sc_shifter (KLayout Python, kit SG13_dev PCells through igalo/lygen.py).

  klayout -zz -rd json=IN.json -rd out=DIR -r blocks/sc_shifter/layout/sc_shifter_layout.py

Sizes come from the schematic's netlist (IN.json). Floorplan (rows bottom to top): C_S with the V_B divider
beside it (RTB folded to C_S's height), then C_R and C_VB, then the NMOS switches S1-S4 and S3's NMOS half,
then S3's PMOS half in its own n-well on G (its body).
"""
import os
import sys

# the repository (igalo.lygen); IGALO_REPO when the file is a copy outside it (a student's submission)
sys.path.insert(0, os.environ.get("IGALO_REPO") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../.."))
from igalo import lygen  # noqa: E402

FLOORPLAN = [
    ["CS", "RTB", "RTA"],
    ["CR", "CVB"],
    ["S1", "S2", "S3N", "S4"],
    ["S3P"],
]


def build(ly, cells):
    sc = cells["sc_shifter"]
    devs = {d["name"]: d for d in sc["devices"]}
    cs = next(d for d in sc["devices"] if d["name"] == "CS")
    b = lygen.Block(ly, "sc_shifter", sc["pins"], lmax=cs["l"])
    b.place_rows(lygen.rows_of(b, devs, FLOORPLAN))
    b.route()
    return {"sc_shifter": b}


if __name__ == "__main__":
    lygen.run(build, "sc_shifter")
