"""Layout generator of clk_gen (KLayout Python, kit SG13_dev PCells through igalo/lygen.py): bias, ring
oscillator, phase generator and the four clk_booster cells (clk_booster_layout.py, placed as instances).

  klayout -zz -rd json=IN.json -rd out=DIR -r blocks/clk_gen/layout/clk_gen_layout.py

Sizes come from the schematic's netlist (IN.json). Floorplan: the four boosters in two rows (the second
mirrored, facing the first across one channel), the capacitors, then the logic packed into NMOS/PMOS row pairs.
"""
import os
import sys

# the repository (igalo.lygen); IGALO_REPO when the file is a copy outside it (a student's submission)
sys.path.insert(0, os.environ.get("IGALO_REPO") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../.."))
from igalo import lygen  # noqa: E402

WIDTH = 145.0   # two boosters side by side


def build(ly, cells):
    out = lygen.generator("clk_booster").build(ly, cells)
    sc = cells["clk_gen"]
    b = lygen.Block(ly, "clk_gen", sc["pins"], lmax=14.0)   # RB in 5 segments: no taller than CPB, CNB
    devs = {d["name"]: d for d in sc["devices"]}
    b.place_rows(lygen.auto_rows(b, devs, WIDTH, order=["XB1", "XB2", "XB3", "XB4"], children=out))
    b.route()
    out["clk_gen"] = b
    return out


if __name__ == "__main__":
    lygen.run(build, "clk_gen")
