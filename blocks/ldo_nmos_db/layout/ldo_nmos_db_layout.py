"""Layout generator of the whole regulator ldo_nmos_db (KLayout Python, kit SG13_dev PCells, igalo/lygen.py):
the error amplifier in its guard ring (ea_miller_layout.py), clock generator and boosters (clk_gen_layout.py),
SC network (sc_shifter_layout.py), pass device (ldo_pass_layout.py) and the rppd divider R1 / R20-R24, which is
also the regulator's bleeder (gen_ldo_nmos_db.py: no separate bleeder, no on-chip decap in the block).

  klayout -zz -rd json=IN.json -rd out=DIR [-rd fault=NAME] -r blocks/ldo_nmos_db/layout/ldo_nmos_db_layout.py
  (python -m igalo.layout build ldo_nmos_db writes IN.json from the schematic first)

Floorplan (FLOORPLANS): the clock generator, the SC network and the amplifier in its ring in one row under one
routing channel (clock generator mirrored: its phase pins on its right edge, next to the SC network's), or, for a
wide and low clock generator, the clock generator in a second row facing the first (the smaller box is drawn).
The pass device (two pairs of half-arrays) and the
divider are drawn under C_S, inside the SC network's footprint: its top ~128 um hold nothing but C_S's plates
(Metal5 bottom plate on H, TopMetal1 top plate on G), and the kit's deck has no rule on what lies under a MIM
(labs/05_layout/README.md, Area: why, and what the plates couple to). Earlier plans: amplifier + divider + pass
device above clock generator + SC network (0.112 mm2), then the pass device and divider in a row of their own
facing the blocks (0.091 mm2). VIN and VOUT carry 20 mA: their pins sit on the pass device's 4 um VIN bus and on
its 3 um VOUT strap (the load point), not on a thin spine.
The pass device's gate G shares the channel with the clock phases: its track has a grounded Metal4 track on each
side (SHIELD; the extraction found 23.6 / 23.3 fF from G to P1N / P2N without them); so have H (tied to G through
C_S) and VREF (23 fF to H).
VOUT sense line: the divider's top R1 is not wired by the router; a Metal2 wire runs from the load point under the
pass device to R1, inside a closed grounded Metal2 shield band (spacing and width from the tech table), tied to
the pass device's lower substrate-tie strip (VSS) on Metal1. TEXT markers SENSE_LOAD and SENSE_DIV mark its two
ends for the layer check.

Faults (-rd fault=..., the planted-fault tests): see FAULTS.
"""
import os
import sys

# the repository (igalo.lygen); IGALO_REPO when the file is a copy outside it (a student's submission)
sys.path.insert(0, os.environ.get("IGALO_REPO") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../.."))
from igalo import lygen  # noqa: E402
from igalo import lytech as T  # noqa: E402

pya = lygen.pya

# drawn under C_S's plates inside the SC network's footprint (sc_shifter meta `under_cs`), left to right, bottoms
# level: the divider, then the pass device at the right edge, top-aligned (its terminals rise to the channel)
UNDER_CS = ["R24", "R23", "R22", "R21", "R20", "R1", "XMN"]
# two floorplans; the one with the smaller bounding box (estimated from the blocks' own boxes) is drawn:
#  row    clock generator, SC network, amplifier side by side (a tall, narrow clock generator); the clock
#         generator mirrored (MIRROR): its pins (spines) on its right edge, facing the SC network's phase pins
#  stack  SC network and amplifier, and above them, facing down across the channel, the clock generator (a wide,
#         low one); its phase pins (left) then sit above the SC network's (left)
FLOORPLANS = {"row": [["XCK", "XSC"] + UNDER_CS + ["XEA"]],
              "stack": [["XSC"] + UNDER_CS + ["XEA"], ["XCK"]]}
MIRROR = {"row": ["XCK"], "stack": []}


def floorplan(out):
    """'row' or 'stack' (FLOORPLANS), whichever box is smaller, from the blocks' own boxes."""
    w = {k: out[k].bbox[2] - out[k].bbox[0] for k in ("clk_gen", "sc_shifter", "ea_miller")}
    h = {k: out[k].bbox[3] - out[k].bbox[1] for k in w}
    row = (w["clk_gen"] + w["sc_shifter"] + w["ea_miller"]) * max(h.values())
    stack = max(w["sc_shifter"] + w["ea_miller"], w["clk_gen"]) * (max(h["sc_shifter"], h["ea_miller"]) +
                                                                   h["clk_gen"])
    return "row" if row <= stack else "stack"
# between grounded Metal4 tracks in the top channel: the pass device's gate G (it shares the channel with the clock
# phases: every clock edge kicked the gate through the tracks beside it), H (tied to G through C_S: a kick on H is
# one on G; 9.4 fF to P2N in the stacked floorplan) and the amplifier's reference input VREF (its track ran beside
# H for the channel's whole width: 23 fF)
SHIELD = {"G": "VSS", "H": "VSS", "VREF": "VSS"}
FAULTS = {
    "no_shield": "one side of the VOUT sense shield removed",
}


def sense_line(b, fault=""):
    """Shielded VOUT sense wire from the pass device's load point to R1 (see the module text)."""
    c = b.c
    mn, r1 = b.items["XMN"], b.items["R1"]
    lp = b.children["ldo_pass"].load_point
    xl, yl = b.to_block(mn, *lp)
    p_term = next(t for t in r1.terms if t[0] == "VOUT")
    xr, yr = b.to_block(r1, p_term[1], p_term[2])
    # the horizontal run 1.5 um below the pass device and the divider (all under C_S), right to left
    ys = min(mn.y + mn.bbox[1], min(b.items[n].y + b.items[n].bbox[1] for n in UNDER_CS)) - 1.5
    w, sp, sh = T.choice("sense_width"), T.choice("shield_space"), T.choice("shield_width")
    c.via(2, xl, yl)          # Metal3 strap -> Metal2 sense wire
    wire = pya.Region()
    for (x0, y0, x1, y1) in ((xl, yl, xl, ys), (xr, ys, xl, ys), (xr, yr, xr, ys)):
        wire.insert(pya.Box(lygen.u(min(x0, x1) - w / 2), lygen.u(min(y0, y1) - w / 2),
                            lygen.u(max(x0, x1) + w / 2), lygen.u(max(y0, y1) + w / 2)))
    a = lygen.STACK_PAD / 2      # R1's own Metal2 landing pad is part of the wire
    wire.insert(pya.Box(lygen.u(xr - a), lygen.u(yr - a), lygen.u(xr + a), lygen.u(yr + a)))
    wire.merge()
    m2 = c.li("Metal2")
    c.cell.shapes(m2).insert(wire)
    # BEGIN SOLUTION
    band = wire.sized(lygen.u(sp + sh), lygen.u(sp + sh), 2) - wire.sized(lygen.u(sp), lygen.u(sp), 2)
    if fault == "no_shield":    # cut away the shield on the upper side of the horizontal run
        band -= pya.Region(pya.Box(lygen.u(xr + 1.0), lygen.u(ys + w / 2), lygen.u(xl - 1.0), lygen.u(ys + 2.0)))
    c.cell.shapes(m2).insert(band)
    # END SOLUTION
    # ground: the band's upper side, under the pass device, up on Metal1 to the pass device's lower tie strip (VSS)
    xg, yg = mn.x + 10.0, ys + w / 2 + sp + sh / 2
    y_tie = b.to_block(mn, 0.0, b.children["ldo_pass"].tie_y)[1]
    c.via(1, xg, yg, pad_lo=0.4, pad_hi=0)
    c.box("Metal1", xg - 0.25, yg, xg + 0.25, y_tie)
    c.text("TEXT", "SENSE_LOAD", xl, yl)
    c.text("TEXT", "SENSE_DIV", xr, yr)
    return {"load": [xl, yl], "div": [xr, yr], "ys": ys}


def build(ly, cells):
    fault = lygen.var("fault", "") or ""
    if fault and fault not in FAULTS:
        raise SystemExit(f"unknown fault {fault}: {sorted(FAULTS)}")
    out = {}
    out.update(lygen.generator("ea_miller").build(ly, cells))
    out.update(lygen.generator("clk_gen").build(ly, cells))
    out.update(lygen.generator("sc_shifter").build(ly, cells))
    out.update(lygen.generator("ldo_pass").build(ly, cells))
    sc = cells["ldo_nmos_db"]
    b = lygen.Block(ly, "ldo_nmos_db", sc["pins"], lmax=16.0)
    b.children = out
    b.drop.add(("R1", "VOUT"))
    devs = {d["name"]: d for d in sc["devices"]}
    plan = floorplan(out)
    rows = lygen.rows_of(b, devs, FLOORPLANS[plan], children=out)
    for n in MIRROR[plan]:
        lygen.mirror_x(b.items[n])
    # under C_S: the region's frame is the SC network's; its bottom-left in the host's terms (dx from the host's
    # left edge, oy above the row base, where the host's bottom sits)
    host = b.items["XSC"]
    x0, y0, x1, y1 = out["sc_shifter"].meta["under_cs"]
    mn = b.items["XMN"]
    oy_mn = y1 - 1.0 - mn.h - host.bbox[1]
    dx = x0 + 1.0 - host.bbox[0]
    for n in UNDER_CS[:-1]:
        it = b.items[n]
        lygen.overlay(it, host, dx, oy_mn + 2.0)
        dx += it.w + 0.6
    if dx + mn.w + 1.0 > x1 - host.bbox[0]:
        raise ValueError("ldo_nmos_db: the divider and the pass device do not fit under C_S")
    lygen.overlay(mn, host, x1 - 1.0 - mn.w - host.bbox[0] - lygen.P, oy_mn)
    b.place_rows(rows)
    b.route(own_pins=("VIN", "VOUT"), shield=SHIELD)
    b.meta = {"sense": sense_line(b, fault), "floorplan": plan}
    # wide power pins on the pass device
    mn = b.items["XMN"]
    vb, vs = out["ldo_pass"].meta["vin_bus"], out["ldo_pass"].meta["vout_strap"]
    x, y = b.to_block(mn, vb[0] + 1.0, (vb[1] + vb[3]) / 2)
    b.c.pin(3, "VIN", x, y, w=1.0, h=1.0)
    x, y = b.to_block(mn, (vs[0] + vs[2]) / 2, (vs[1] + vs[3]) / 2)
    b.c.pin(3, "VOUT", x, y, w=1.0, h=1.0)
    out["ldo_nmos_db"] = b
    return out


if __name__ == "__main__":
    lygen.run(build, "ldo_nmos_db")
