"""Layout generator of the whole regulator ldo_nmos_db (KLayout Python, kit SG13_dev PCells, igalo/lygen.py):
the error amplifier in its guard ring (ea_miller_layout.py), clock generator and boosters (clk_gen_layout.py),
SC network (sc_shifter_layout.py), pass device (ldo_pass_layout.py) and the rppd divider R1 / R20-R24, which is
also the regulator's bleeder (gen_ldo_nmos_db.py: no separate bleeder, no on-chip decap in the block).

  klayout -zz -rd json=IN.json -rd out=DIR [-rd fault=NAME] -r blocks/ldo_nmos_db/layout/ldo_nmos_db_layout.py
  (python -m igalo.layout build ldo_nmos_db writes IN.json from the schematic first)

Floorplan: clock generator, SC network and amplifier (in its ring) side by side in the lower row, the tall
blocks of about one height; the divider and the pass device in the upper row (mirrored), facing them across one
routing channel. (The earlier plan, amplifier + divider + pass device above clock generator + SC network, left
the 97 um under the 41 um pass device empty: 0.112 mm2 against 0.091 mm2 now.) VIN and VOUT carry 20 mA: their pins sit on the pass
device's 4 um VIN bus and on its 3 um VOUT strap (the load point), not on a thin spine.
VOUT sense line: the divider's top R1 is not wired by the router; a Metal2 wire runs from the load point over
the top of the row to R1, inside a closed grounded Metal2 shield band (spacing and width from the tech table),
tied to the VSS spine on Metal4. TEXT markers SENSE_LOAD and SENSE_DIV mark its two ends for the layer check.

Faults (-rd fault=..., the planted-fault tests): see FAULTS.
"""
import os
import sys

# the repository (igalo.lygen); IGALO_REPO when the file is a copy outside it (a student's submission)
sys.path.insert(0, os.environ.get("IGALO_REPO") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../.."))
from igalo import lygen  # noqa: E402
from igalo import lytech as T  # noqa: E402

pya = lygen.pya

FLOORPLAN = [["XCK", "XSC", "XEA"], ["R1", "R20", "R21", "R22", "R23", "R24", "XMN"]]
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
    row = b.rows[1]
    ys = row["y"] + row["height"] + 1.5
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
    # ground: the band's upper side above R1's drop, stacked to Metal4, over to the VSS spine
    xg, yg = xr, ys + w / 2 + sp + sh / 2
    c.stack(xg, yg, 2, 4)
    xv = b.spine_x["VSS"]
    c.hwire(4, yg, xv, xg)
    c.via(3, xv, yg)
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
    b.place_rows(lygen.rows_of(b, devs, FLOORPLAN, children=out))
    b.route(own_pins=("VIN", "VOUT"), top_margin=4.0)
    b.meta = {"sense": sense_line(b, fault)}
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
