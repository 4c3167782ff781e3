"""Layout generator of ea_miller (KLayout Python, kit SG13_dev PCells through igalo/lygen.py). Lab 5 asks the
student for this file (FLOORPLAN and the guard ring); the grader builds it, runs the kit's DRC and LVS on it and
the layer check of its guard ring.

  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd json=IN.json -rd out=DIR \
      -r blocks/ea_miller/layout/ea_miller_layout.py
  (or: python -m igalo.layout build ea_miller, which writes IN.json from the schematic first)

Sizes are never written here: IN.json is the schematic's netlist with its parameters evaluated
(igalo.layout.block_inputs), so a size changed in xschem/gen_ea_miller.py moves into the layout and the LVS
reference together. This file only says where each device goes (FLOORPLAN, rows bottom to top):
  NMOS row: bias, tail, input pair M1/M2 side by side, mirror MNA/MNB, output sink M7
  PMOS row (mirrored, facing the NMOS row across one routing channel): bias mirror, cascode bias, folding
  sources and cascodes, output source M6
  C_F and the two resistors above, C_C and C_PB (mirrored) facing them across the top channel
A closed p+ guard ring on VSS surrounds the whole amplifier (ring=True): substrate current injected by the
clock and the pass device is collected before it reaches the high-impedance nodes O1 and H.
"""
import os
import sys

# the repository (igalo.lygen); IGALO_REPO when the file is a copy outside it (a student's submission)
sys.path.insert(0, os.environ.get("IGALO_REPO") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../.."))
from igalo import lygen  # noqa: E402

# BEGIN SOLUTION
FLOORPLAN = [
    ["MB", "MN0", "MNC", "MT", "M1", "M2", "MNA", "MNB", "M7"],
    ["MP0", "MP1", "MPC0", "MPA", "MPB", "MCA", "MCB", "M6"],
    ["CF", "RB", "RZ"],
    ["CC", "CPB"],
]
RING = True          # the guard ring around the amplifier
RING_GAP = 0.0       # closed
ITEM_GAP = 0.6       # um between neighbouring devices of a row
# END SOLUTION


def build(ly, cells):
    sc = cells["ea_miller"]
    b = lygen.Block(ly, "ea_miller", sc["pins"], lmax=32.0)
    devs = {d["name"]: d for d in sc["devices"]}
    b.place_rows(lygen.rows_of(b, devs, FLOORPLAN), gap=ITEM_GAP)
    b.route(ring=RING, ring_gap=RING_GAP)
    return {"ea_miller": b}


if __name__ == "__main__":
    lygen.run(build, "ea_miller")
