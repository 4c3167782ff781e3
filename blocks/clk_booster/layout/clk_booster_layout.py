"""Layout generator of clk_booster (KLayout Python, kit SG13_dev PCells through igalo/lygen.py).

  klayout -zz -rd json=IN.json -rd out=DIR -r blocks/clk_booster/layout/clk_booster_layout.py
  (python -m igalo.layout build clk_booster writes IN.json from the schematic first)

Sizes come from the schematic's netlist (IN.json), never from this file. Floorplan: the four capacitors in one
row (C2, the boost capacitor, next to M0 and the output), the NMOS of the logic in one row, the PMOS in one.
Also imported by clk_gen_layout.py, which places four of these cells.
"""
import os
import sys

# the repository (igalo.lygen); IGALO_REPO when the file is a copy outside it (a student's submission)
sys.path.insert(0, os.environ.get("IGALO_REPO") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../.."))
from igalo import lygen  # noqa: E402

WIDTH = 70.0     # row width target (um): one NMOS and one PMOS row


def build(ly, cells):
    sc = cells["clk_booster"]
    b = lygen.Block(ly, "clk_booster", sc["pins"], lmax=30.0)
    devs = {d["name"]: d for d in sc["devices"]}
    b.place_rows(lygen.auto_rows(b, devs, WIDTH, order=["C2", "C1", "CD1", "CD2", "M0", "MPRE", "MD0"]))
    b.route()
    return {"clk_booster": b}


if __name__ == "__main__":
    lygen.run(build, "clk_booster")
