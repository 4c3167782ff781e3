"""Layout generator of clk_gen (KLayout Python, kit SG13_dev PCells through igalo/lygen.py and igalo/lycells.py):
bias, ring oscillator, phase generator and the four clk_booster cells (clk_booster_layout.py, placed as
instances).

  klayout -zz -rd json=IN.json -rd out=DIR -r blocks/clk_gen/layout/clk_gen_layout.py

Sizes come from the schematic's netlist (IN.json). Floorplan, three bands of two rows facing across a channel:
  band 0  the ring oscillator: the squaring inverters OB2, OB1, then the five starved stages side by side in
          the order 0, 4, 1, 3, 2 (lycells.ring_order), so that every ring node joins neighbouring stages (at
          most two stage slots apart) on a short track of this band's channel, each stage's timing capacitor CO
          over its own NMOS pair; then the bias (MN0, MB, RB / MP1, MP0, with CNB and CPB over them). RB last
          in its row: the row's ThickGateOx box ends at the last MOS, and the kit's LVS finds no rhigh under it
  band 1  phase generator (CKI, the NORs N1 and N2, the starved delay cells with their capacitors over them, the
          phase buffers), in signal order
  band 2  the four boosters, XB1 XB2 below and XB3 XB4 mirrored above, their outputs facing the channel between
          them, which carries them to the pins
Why: the ring nodes and the capacitor nets of the earlier floorplan (auto_rows) lived in several bands and got
block-high spines and block-wide tracks: 89-103 fF per ring node beside a 37.5 fF timing capacitor, a clock 3.1x
slower after extraction (labs/05_layout/README.md, What the layout costs). Here no ring node leaves band 0.
"""
import os
import sys

# the repository (igalo.lygen); IGALO_REPO when the file is a copy outside it (a student's submission)
sys.path.insert(0, os.environ.get("IGALO_REPO") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../.."))
from igalo import lycells, lygen  # noqa: E402

RING = lycells.ring_order(5)
LOGIC_N = ["MNCKI", "MNAN1", "MNBN1", "MNAN2", "MNBN2",
           "MNSq1A", "MNq1A", "MNSq1B", "MNq1B", "MNB1a", "MNB1b", "MNB1c",
           "MNSq2A", "MNq2A", "MNSq2B", "MNq2B", "MNB2a", "MNB2b", "MNB2c"]
# starved stages: the starving device's drain joins the inverter device's source inside the row (lycells.Jumpers)
STARVED = [f"O{k}" for k in range(5)] + ["q1A", "q1B", "q2A", "q2B"]
FLOORPLAN = [
    ["MNOB2", "MNOB1"] + [n for k in RING for n in (f"MNSO{k}", f"MNO{k}")] + ["MN0", "MB", "RB"],
    ["MPOB2", "MPOB1"] + [n for k in RING for n in (f"MPSO{k}", f"MPO{k}")] + ["MP1", "MP0"],
    LOGIC_N,
    [n.replace("MN", "MP", 1) for n in LOGIC_N],
    ["XB1", "XB2"],
    ["XB3", "XB4"],
]
# capacitor -> (row, device it sits above)
CAPS = {**{f"CO{k}": (0, f"MNSO{k}") for k in RING}, "CNB": (0, "MN0"), "CPB": (0, None),
        "Cq1A": (2, "MNq1A"), "Cq1B": (2, "MNq1B"), "Cq2A": (2, "MNq2A"), "Cq2B": (2, "MNq2B")}
LMAX_RB = 7.0    # RB (rhigh) in segments of at most this length: about as tall as the NMOS row with CNB over it


def build(ly, cells):
    out = lygen.generator("clk_booster").build(ly, cells)
    sc = cells["clk_gen"]
    b = lygen.Block(ly, "clk_gen", sc["pins"], lmax=LMAX_RB)
    devs = {d["name"]: d for d in sc["devices"]}
    rest = {n: d for n, d in devs.items() if n not in CAPS}
    b.place_rows(lygen.rows_of(b, rest, FLOORPLAN, children=out))
    jump = lycells.Jumpers(b)
    for s in STARVED:
        jump.add(f"MNS{s}", f"MN{s}")
        jump.add(f"MPS{s}", f"MP{s}")
    caps = lycells.CapsOver(b)
    for name, (ri, over) in CAPS.items():
        caps.add(ri, devs[name], b.items[over].x if over else 0.0)
    b.route()
    caps.draw()
    jump.draw()
    out["clk_gen"] = b
    return out


if __name__ == "__main__":
    lygen.run(build, "clk_gen")
