"""Pins and extent of a layout's top cell, read from the GDS (KLayout), for the hand-over views (igalo/views.py).

  klayout -zz -rd gds=X.gds -rd top=CELL -rd out=X.pins.json -rd layers=JSON -r igalo/lypins.py

layers: {"Metal3": [[30, 25], [30, 2]], ...}: each routing metal's label (text) and pin-box layers (from
spec/layout_tech.yaml, passed in by the caller). Writes {bbox: [x0, y0, x1, y1] in um, dbu, pins: {name:
[{layer, x, y, boxes: [[x0, y0, x1, y1], ...]}]}}: a label of the top cell on a metal's text layer is a pin; its
boxes are the pin-box shapes of that metal under the label.
"""
import json

import pya

import __main__

ly = pya.Layout()
ly.read(__main__.gds)
top = ly.cell(__main__.top)
layers = json.loads(__main__.layers)
pins = {}
for metal, (text_ld, pin_ld) in layers.items():
    li_t = ly.find_layer(pya.LayerInfo(*text_ld))
    li_p = ly.find_layer(pya.LayerInfo(*pin_ld))
    if li_t is None:
        continue
    boxes = [s.dbbox() for s in top.shapes(li_p).each()] if li_p is not None else []
    for s in top.shapes(li_t).each():
        if not s.is_text():
            continue
        t = s.dtext
        pt = pya.DPoint(t.x, t.y)
        under = [[b.left, b.bottom, b.right, b.top] for b in boxes if b.contains(pt)]
        pins.setdefault(t.string, []).append({"layer": metal, "x": t.x, "y": t.y, "boxes": under})
bb = top.dbbox()
with open(__main__.out, "w") as f:
    json.dump({"top": top.name, "dbu": ly.dbu, "bbox": [bb.left, bb.bottom, bb.right, bb.top], "pins": pins}, f,
              indent=1)
