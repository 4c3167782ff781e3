"""Issue 6, clock generator layout (igalo/lycells.py, blocks/clk_gen/layout, blocks/clk_booster/layout): the
floorplan properties that keep the extracted clock close to the schematic, checked on the generated layout
(about 5 s: no DRC, LVS or extraction here -- `make layout` and `python -m igalo.clk_post` do those).
  - no ring-oscillator node and no booster-internal node of the boost path gets a spine (a net that leaves its
    band): each lives on one track of one channel
  - every capacitor sits over the devices (inside the block outline)"""
from igalo import layout


def test_clk_gen_nodes_stay_local(tmp_path):
    r = layout.build_block("clk_gen", tmp_path / "clk_gen")      # its own folder: build/layout is make layout's
    meta = r["meta"]
    assert not {f"r{k}" for k in range(5)} & set(meta["spines"]), meta["spines"]
    assert {f"CO{k}" for k in range(5)} <= set(meta["caps_over"])
    x0, y0, x1, y1 = meta["bbox"]
    for name, (x, y) in meta["caps_over"].items():
        assert x0 <= x <= x1 and y0 <= y <= y1, name
    import json
    bst = json.loads((r["gds"].parent / "clk_booster.layout.json").read_text())
    assert not {"n1", "phi_lift", "phi_pre"} & set(bst["spines"]), bst["spines"]
    assert set(bst["caps_over"]) == {"C1", "C2", "CL", "CD1", "CD2"}
