"""Layout generator of clk_booster (KLayout Python, kit SG13_dev PCells through igalo/lygen.py and
igalo/lycells.py).

  klayout -zz -rd json=IN.json -rd out=DIR -r blocks/clk_booster/layout/clk_booster_layout.py
  (python -m igalo.layout build clk_booster writes IN.json from the schematic first)

Sizes come from the schematic's netlist (IN.json), never from this file. Floorplan: two bands of an NMOS row
facing a PMOS row across one channel, in signal order. Lower band: the input inverter, the phi_dis buffer chain,
the delay line (ID1-ID5 with CD1 and CD2 over it). Upper band: the output stage at the left -- M0, MPRE, MD0
with the boost capacitor C2 and CL over them, so OUT is one short track; its pin sits at the top edge straight
above C2's top-plate terminal (lycells.pin_up), not on a block-high spine -- then the phi_lift and phi_pre gates
and drivers, C1 over the phi_pre driver. The capacitors sit over the NMOS rows (lycells.CapsOver): no row of
their own, no long track to reach them.
Also imported by clk_gen_layout.py, which places four of these cells.
"""
import os
import sys

# the repository (igalo.lygen); IGALO_REPO when the file is a copy outside it (a student's submission)
sys.path.insert(0, os.environ.get("IGALO_REPO") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../.."))
from igalo import lycells, lygen  # noqa: E402

FLOORPLAN = [
    ["MNI0", "MNIA1", "MNIA2", "MNIA3", "MNID1", "MNID2", "MNID3", "MNID4", "MNID5"],
    ["MPI0", "MPIA1", "MPIA2", "MPIA3", "MPID1", "MPID2", "MPID3", "MPID4", "MPID5"],
    ["M0", "MPRE", "MD0", "MNANC", "MNBNC", "MNIC1", "MNIC2", "MNIB2", "MNIB1", "MNANB", "MNBNB"],
    ["MPIC2", "MPIC1", "MPANC", "MPBNC", "MPIB2", "MPIB1", "MPANB", "MPBNB"],
]
# capacitor -> (row, device it sits above): over the lower (NMOS) row of its band
CAPS = {"C2": (2, "M0"), "CL": (2, None), "C1": (2, "MNIB2"), "CD1": (0, None), "CD2": (0, None)}


def build(ly, cells):
    sc = cells["clk_booster"]
    b = lygen.Block(ly, "clk_booster", sc["pins"])
    devs = {d["name"]: d for d in sc["devices"]}
    mos = {n: d for n, d in devs.items() if n not in CAPS}
    b.place_rows(lygen.rows_of(b, mos, FLOORPLAN))
    caps = lycells.CapsOver(b)
    for name, (ri, over) in CAPS.items():
        x = b.items[over].x if over else 0.0
        caps.add(ri, devs[name], x)
    b.route(own_pins=("OUT",))
    caps.draw()
    lycells.pin_up(b, "OUT", 2)
    return {"clk_booster": b}


if __name__ == "__main__":
    lygen.run(build, "clk_booster")
