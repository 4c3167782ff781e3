"""Layer checks of the regulator layout (KLayout Python, no simulation): the guard ring and the VOUT sense shield.

  klayout -zz -rd gds=X.gds -rd top=CELL -rd out=RESULT.json -r igalo/lycheck.py
  (python side: igalo.layout.layer_check(gds, top) runs it and reads RESULT.json)

ring    the error amplifier (cell ea_miller, or the top cell when it is ea_miller itself) must sit inside a hole
        of one closed p+ substrate-tie polygon (Activ and pSD, outside NWell): every gate of the amplifier inside
        that hole. The ring must be tied to VSS (its Metal1, through Cont, on the net labelled VSS). Removing the
        ring leaves no such polygon; a gap anywhere opens the hole, and the polygon has none.
shield  only when the layout has the TEXT markers SENSE_LOAD / SENSE_DIV (the whole regulator): the Metal2
        sense wire is the polygon under SENSE_LOAD; it must reach SENSE_DIV (one polygon) and be on net VOUT.
        The band around it from shield_space to shield_space + shield_width (tech table) must be covered by
        Metal2 that is on net VSS: a shield missing on either side, or not grounded, leaves band uncovered.
Nets are traced with a LayoutToNetlist of the metal stack and the pin labels (no devices needed).
"""
import json
import os
import sys

import pya

import __main__

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(__file__), "..")))
from igalo import lytech as T  # noqa: E402

gds, top_name, out = __main__.gds, __main__.top, __main__.out
ly = pya.Layout()
ly.read(gds)
top = ly.cell(top_name)
dbu = ly.dbu


def li(name):
    return ly.layer(*T.layer(name))


def region(name, cell=top):
    return pya.Region(cell.begin_shapes_rec(li(name)))


# ---------------------------------------------------------------- connectivity (metal stack + labels)
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, top, []))
L = {}
for n in ("Activ", "pSD", "NWell", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
          "Metal5"):
    L[n] = l2n.make_layer(li(n), n)
ptap = (L["Activ"] & L["pSD"]) - L["NWell"]
l2n.register(ptap, "ptap")
stack = [ptap, L["Cont"], L["Metal1"], L["Via1"], L["Metal2"], L["Via2"], L["Metal3"], L["Via3"], L["Metal4"],
         L["Via4"], L["Metal5"]]
for a, b in zip(stack, stack[1:]):
    l2n.connect(a, b)
for k, metal in enumerate(("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")):
    l2n.connect(L[metal])
    t = l2n.make_text_layer(li(f"{metal}.text"), f"{metal}_text")
    l2n.connect(L[metal], t)
l2n.extract_netlist()


def inner_point(poly):
    """A point inside a polygon (the centre of its first trapezoid, which is convex)."""
    trap = next(pya.Region(poly).decompose_trapezoids_to_region().each())
    return trap.bbox().center()


def net_at(layer_name, x, y):
    """Name of the net under a point (um) on a layer, '' when unnamed or nothing there."""
    layer = ptap if layer_name == "ptap" else L[layer_name]
    n = l2n.probe_net(layer, pya.DPoint(x, y))
    if n is None:
        return ""
    return (n.name or n.expanded_name() or "").upper()


results = []


def check(cid, ok, msg, **fig):
    results.append({"id": cid, "passed": bool(ok), "message": msg, "figures": fig})


# ---------------------------------------------------------------- guard ring
ea = ly.cell("ea_miller")
if ea is None:
    check("guard_ring", False, "no ea_miller cell in the layout")
else:
    if top.name == "ea_miller":
        trans = [pya.ICplxTrans()]
    else:
        trans = [it.trans() * it.inst_trans() for it in top.begin_instances_rec()
                 if it.inst_cell().name == "ea_miller"]
    gates_local = pya.Region(ea.begin_shapes_rec(li("GatPoly"))) & pya.Region(ea.begin_shapes_rec(li("Activ")))
    ptap_flat = ((region("Activ") & region("pSD")) - region("NWell")).merged()
    found = []
    for tr in trans:
        gates = gates_local.transformed(tr)
        if gates.is_empty():
            continue
        ok_ring = None
        for poly in ptap_flat.each():
            for h in range(poly.holes()):
                hole = pya.Region(pya.Polygon(list(poly.each_point_hole(h))))
                if (gates - hole).is_empty():
                    ok_ring = poly
                    break
            if ok_ring:
                break
        found.append(ok_ring)
    if not found:
        check("guard_ring", False, "the amplifier has no devices in this layout")
    elif not all(found):
        check("guard_ring", False, "no closed p+ ring around the error amplifier's devices: the ring is missing "
              "or has a gap (no tie polygon has a hole holding every gate of ea_miller)")
    else:
        names = set()
        for poly in found:
            c = inner_point(poly)
            # the tie's net: through its own diffusion or the Metal1 over it (either is the ring's net)
            names.add(net_at("ptap", c.x * dbu, c.y * dbu) or net_at("Metal1", c.x * dbu, c.y * dbu))
        tied = names == {"VSS"}
        check("guard_ring", tied, ("closed p+ ring around every device of ea_miller, tied to VSS" if tied else
                                   f"ring closed but on net(s) {sorted(names)}, not VSS"),
              rings=len(found))

# ---------------------------------------------------------------- sense shield
texts = {}
for s in top.begin_shapes_rec(li("TEXT")):
    if s.shape().is_text():
        t = s.shape().text
        texts[t.string] = s.trans() * pya.Point(t.x, t.y)
if "SENSE_LOAD" in texts or "SENSE_DIV" in texts:
    m2 = region("Metal2").merged()
    pl, pd = texts.get("SENSE_LOAD"), texts.get("SENSE_DIV")
    if pl is None or pd is None:
        check("sense_shield", False, "a sense-line end marker is missing (SENSE_LOAD and SENSE_DIV both needed)")
    else:
        probe = pya.Region(pya.Box(pl.x - 5, pl.y - 5, pl.x + 5, pl.y + 5))
        wire = m2.interacting(probe)
        reach = not (wire & pya.Region(pya.Box(pd.x - 5, pd.y - 5, pd.x + 5, pd.y + 5))).is_empty()
        wnet = net_at("Metal2", pl.x * dbu, pl.y * dbu)
        sp, sh = T.choice("shield_space"), T.choice("shield_width")
        d0, d1 = int(round(sp / dbu)), int(round((sp + sh) / dbu))
        band = wire.sized(d1, d1, 2) - wire.sized(d0, d0, 2)
        uncovered = band - m2
        shields = (m2 - wire).interacting(band)
        shield_nets = set()
        for poly in shields.each():
            # probe a point of the shield itself: the middle of one of its pieces inside the band
            piece = next((pp for pp in (pya.Region(poly) & band).each()), poly)
            pt = inner_point(piece)
            shield_nets.add(net_at("Metal2", pt.x * dbu, pt.y * dbu))
        length = wire.perimeter() * dbu / 2
        msgs = []
        if wire.is_empty():
            msgs.append("no Metal2 sense wire at SENSE_LOAD")
        if not reach:
            msgs.append("the sense wire does not reach the divider (SENSE_DIV): open")
        if wnet != "VOUT":
            msgs.append(f"the sense wire is on net {wnet or '(unnamed)'}, not VOUT")
        if not uncovered.is_empty():
            msgs.append(f"shield missing along {uncovered.area() * dbu * dbu / sh:.1f} um of the sense wire "
                        f"(band {sp}-{sp + sh} um from it not covered by Metal2)")
        if shields.is_empty() or shield_nets != {"VSS"}:
            msgs.append(f"shield net(s) {sorted(shield_nets) or 'none'}, not VSS only")
        check("sense_shield", not msgs, "; ".join(msgs) or
              f"VOUT sense wire, load point to divider, shielded on both sides by Metal2 on VSS "
              f"(wire perimeter/2 {length:.0f} um)", wire_length_um=length)

with open(out, "w") as f:
    json.dump(results, f, indent=1)
for r in results:
    print(("PASS " if r["passed"] else "FAIL ") + r["id"] + ": " + r["message"])
