"""Layout generator of clk_gen (KLayout Python, kit SG13_dev PCells through igalo/lygen.py and igalo/lycells.py):
bias, ring oscillator, phase generator and the four clk_booster cells (clk_booster_layout.py, placed as
instances).

  klayout -zz -rd json=IN.json -rd out=DIR -r blocks/clk_gen/layout/clk_gen_layout.py

Sizes come from the schematic's netlist (IN.json). Floorplan, two bands:
  band 0  an NMOS row facing a PMOS row across one channel, left to right: the ring oscillator, its five
          starved stages side by side in the order 2, 3, 1, 4, 0 (lycells.ring_order reversed) so that every ring
          node joins neighbouring stages (at most two stage slots apart) on a short track, each stage's timing
          capacitor CO over its own NMOS pair; the squaring inverters OB1, OB2 right of stage 0 (r0 stays short,
          and the master clock ck leaves towards the phase generator without crossing the ring); the phase generator
          (CKI, the NORs, the starved delay cells with their capacitors over them, the phase buffers); the bias
          (MN0, MB / MP1, MP0, with CNB and CPB over them). Starving device and inverter device are joined
          inside the row (lycells.Jumpers), not through the channel
  band 1  the four boosters in one row facing up, and the bias resistor RB beside them (in the device row it
          would sit under that row's ThickGateOx box, where the kit's LVS finds no rhigh, and make the row
          twice as tall); each boosted phase leaves its booster's pin straight up to the block's top edge, where
          it is clk_gen's pin (P1N, P2N, P1P, P2P above XB1..XB4)
Why: the ring nodes and the capacitor nets of the earlier floorplan (auto_rows) lived in several bands and got
block-high spines and block-wide tracks: 89-103 fF per ring node beside a 37.5 fF timing capacitor, a clock 3.1x
slower after extraction (labs/05_layout/README.md, What the layout costs); and each boosted phase ran from its
booster to a spine at the block's left edge and up (14-35 fF in the extraction of the first compact version).
Here no ring node leaves band 0 and no phase has a route of its own in clk_gen.
"""
import os
import sys

# the repository (igalo.lygen); IGALO_REPO when the file is a copy outside it (a student's submission)
sys.path.insert(0, os.environ.get("IGALO_REPO") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../.."))
from igalo import lycells, lygen  # noqa: E402

RING = lycells.ring_order(5)[::-1]     # 2, 3, 1, 4, 0: stage 0 next to OB1, which it shares r0 with
LOGIC_N = ["MNCKI", "MNAN1", "MNBN1", "MNAN2", "MNBN2",
           "MNSq1A", "MNq1A", "MNSq1B", "MNq1B", "MNB1a", "MNB1b", "MNB1c",
           "MNSq2A", "MNq2A", "MNSq2B", "MNq2B", "MNB2a", "MNB2b", "MNB2c"]
# starved stages: the starving device's drain joins the inverter device's source inside the row (lycells.Jumpers)
STARVED = [f"O{k}" for k in range(5)] + ["q1A", "q1B", "q2A", "q2B"]
FLOORPLAN = [
    [n for k in RING for n in (f"MNSO{k}", f"MNO{k}")] + ["MNOB1", "MNOB2"] + LOGIC_N + ["MN0", "MB"],
    [n for k in RING for n in (f"MPSO{k}", f"MPO{k}")] + ["MPOB1", "MPOB2"]
    + [n.replace("MN", "MP", 1) for n in LOGIC_N] + ["MP1", "MP0"],
    ["XB1", "XB2", "XB3", "XB4", "RB"],
]
# the boosted phases: each clk_gen pin straight above its booster's output (own pins, no spine and no track)
OUTS = {"XB1": "P1N", "XB2": "P2N", "XB3": "P1P", "XB4": "P2P"}
# capacitor -> (row, device it sits above)
CAPS = {**{f"CO{k}": (0, f"MNSO{k}") for k in RING}, "CNB": (0, "MN0"), "CPB": (0, None),
        "Cq1A": (0, "MNq1A"), "Cq1B": (0, "MNq1B"), "Cq2A": (0, "MNq2A"), "Cq2B": (0, "MNq2B")}
LMAX_RB = 36.0   # RB (rhigh) in two segments beside the boosters, no taller than they are: in the device row it
                 # made the NMOS row twice as tall, and every ring-node stub as much longer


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
    b.route(own_pins=tuple(OUTS.values()))
    caps.draw()
    jump.draw()
    for inst, pin in OUTS.items():
        it = b.items[inst]
        x, y = out["clk_booster"].pin_x["OUT"]
        xb, yb = b.to_block(it, x, y)
        # Metal3 from the booster's pin straight up through the last channel (its column carries no other
        # stub: the booster's OUT spine is the only terminal on it) to the block's top edge
        y_top = b.top + 0.5        # where the spines put the other pins: the block's top edge
        b.c.vwire(3, xb, yb, y_top)
        b.c.pin(3, pin, xb, y_top)
        b.pin_x[pin] = (xb, y_top)
    out["clk_gen"] = b
    return out


if __name__ == "__main__":
    lygen.run(build, "clk_gen")
