"""Layout generator of ea_miller (KLayout Python, kit SG13_dev PCells through igalo/lygen.py).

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

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..", "..")))
from igalo import lygen  # noqa: E402

FLOORPLAN = [
    ["MB", "MN0", "MNC", "MT", "M1", "M2", "MNA", "MNB", "M7"],
    ["MP0", "MP1", "MPC0", "MPA", "MPB", "MCA", "MCB", "M6"],
    ["CF", "RB", "RZ"],
    ["CC", "CPB"],
]


def build(ly, cells, ring=True):
    sc = cells["ea_miller"]
    b = lygen.Block(ly, "ea_miller", sc["pins"], lmax=32.0)
    b.place_rows(lygen.rows_of(b, {d["name"]: d for d in sc["devices"]}, FLOORPLAN))
    b.route(ring=ring)
    return {"ea_miller": b}


if __name__ == "__main__":
    lygen.run(build, "ea_miller")
