"""The clock generator after layout, at block level (issue 6): Magic's RC extraction of clk_gen (with its four
boosters) run on the Lab 3 bench (igalo/clk_benches.py) beside the schematic, and the wiring capacitance of
every node the layout was drawn for.

  python -m igalo.clk_post [--corners tt,ss_hot_vmin,ff_cold_vmax] [--report FILE] [--no-c-only] [--caps-only]

Steps:
  1. the layout (igalo.layout.build_block), then a copy of its GDS with a Metal3 label on one pad of every
     internal net of clk_gen and clk_booster (the generators record the pads: layout.json `probes`), so that the
     extracted nets carry the schematic's names (r0..r4, ck, n1, ...) -- the signed-off GDS itself has labels on
     its pins only
  2. igalo.pex.extract on that copy (flattened device cells, Magic extract + extresist + ext2spice, schematic
     port order)
  3. per net: Magic's own capacitance of the net (its .ext: to substrate plus every coupling to another net),
     before extresist -- the physical wiring figure; and the sum of the C cards on the net's nodes in the final
     netlist, which the benches see. extresist adds capacitance on the nodes of a resistor network beside the
     .ext figure (a lone 12 x 12 um MIM plate: its bottom plate 2.1 fF to substrate in the .ext, 12.5 fF after
     extresist), so the netlist figure is the pessimistic one
  4. the Lab 3 bench on the schematic netlist and on the extracted one (the resistor networks of VSS and VIN
     dropped, their capacitance kept: COLLAPSE), per corner: period, non-overlap, boosted high levels, and the
     safe-operating-area check over every device of the extracted netlist
  5. the same bench on Magic's extraction without extresist (capacitance only, extract_c): the figures with the
     .ext capacitances, beside those with the netlist's (skip with --no-c-only)
Each bench result is cached under a digest of its netlist (bench_one): a rerun only simulates what changed.

Output: build/clk_post/ and the report blocks/clk_gen/docs/clk_gen_postlayout.md (generated).
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import time
from pathlib import Path

from . import clk_benches as cb, corners, env, layout, pex, spec

BLOCK = "clk_gen"
REPORT = env.REPO / "blocks" / BLOCK / "docs" / f"{BLOCK}_postlayout.md"
OUT = env.BUILD / "clk_post"
RING = [f"r{k}" for k in range(5)]
BOOSTER_NETS = ["OUT", "n1", "phi_lift", "phi_pre", "phi_dis"]
TARGET = 15e-15          # issue 6: wiring of a ring node and of a booster output
COLLAPSE = ["VSS", "VIN"]

_LABEL = """
import json, sys
import klayout.db as pya
src, dst, metas = sys.argv[1], sys.argv[2], json.loads(sys.argv[3])
ly = pya.Layout()
ly.read(src)
li = ly.layer(30, 25)   # Metal3 text (spec/layout_tech.yaml)
for cell, probes in metas.items():
    c = ly.cell(cell)
    have = {s.text_string for s in c.shapes(li).each() if s.is_text()}
    for net, (x, y) in probes.items():
        if net not in have:
            c.shapes(li).insert(pya.Text(net, int(round(x * 1000)), int(round(y * 1000))))
ly.write(dst)
"""


def labeled(gds: Path, cells: list) -> Path:
    """Step 1: the GDS with every recorded probe labelled (Metal3 text) in its cell."""
    metas = {}
    for c in cells:
        meta = json.loads((gds.parent / f"{c}.layout.json").read_text())
        metas[c] = meta.get("probes", {})
    out = gds.parent / f"{gds.stem}_probes.gds"
    script = gds.parent / "label.py"
    script.write_text(_LABEL)
    p = subprocess.run([layout._python(), str(script), str(gds), str(out), json.dumps(metas)],
                       capture_output=True, text=True)
    if p.returncode != 0 or not out.exists():
        raise layout.LayoutError(f"labelling failed: {p.stderr[-800:]}")
    return out


def top_first(net: Path, top: str, out: Path) -> Path:
    """The netlist with the top subcircuit first (igalo.soa takes the first .subckt as the bench's DUT)."""
    text = net.read_text()
    body = pex.subckt_text(text, top)
    rest = text.replace(body, "")
    head = [ln for ln in rest.splitlines() if ln.startswith("*") or ln.startswith(".option")]
    tail = [ln for ln in rest.splitlines() if not (ln.startswith("*") or ln.startswith(".option"))]
    out.write_text("\n".join(head + [body] + tail) + "\n")
    return out


def ext_caps(ext: Path) -> dict:
    """{net: F} of one cell from Magic's .ext: the net's capacitance to substrate (node line) plus every coupling
    capacitance to another net (cap lines). Units in the file: aF."""
    caps: dict = {}
    for ln in ext.read_text().splitlines():
        if ln.startswith("node "):
            m = re.match(r'node "([^"]+)" \S+ (\S+)', ln)
            caps[m.group(1)] = caps.get(m.group(1), 0.0) + float(m.group(2)) * 1e-18
        elif ln.startswith("cap "):
            m = re.match(r'cap "([^"]+)" "([^"]+)" (\S+)', ln)
            a, b, v = m.group(1), m.group(2), float(m.group(3)) * 1e-18
            if a != b:
                caps[a] = caps.get(a, 0.0) + v
                caps[b] = caps.get(b, 0.0) + v
    return caps


def ext_pair(ext: Path, a: str, b: str) -> float:
    """The coupling capacitance (F) between nets a and b of one cell in Magic's .ext."""
    tot = 0.0
    for ln in ext.read_text().splitlines():
        m = re.match(r'cap "([^"]+)" "([^"]+)" (\S+)', ln)
        if m and {m.group(1), m.group(2)} == {a, b}:
            tot += float(m.group(3)) * 1e-18
    return tot


def netlist_caps(text: str, cell: str) -> dict:
    """{net: F}: every C card of the cell on a node of the net (extresist nodes NET.nK / NET.tK belong to NET),
    couplings between two nodes of one net left out."""
    caps: dict = {}
    for ln in pex.subckt_text(text, cell).splitlines():
        tok = ln.split()
        if not tok or tok[0][0] not in "Cc":
            continue
        a, b = pex._base(tok[1]), pex._base(tok[2])
        v = _si(tok[3])
        if a != b:
            caps[a] = caps.get(a, 0.0) + v
            caps[b] = caps.get(b, 0.0) + v
    return caps


def _si(tok: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnu]?)", tok)
    return float(m.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}[m.group(2)]


def extract() -> dict:
    """Steps 1-3: {netlist, caps: {cell: {net: (ext F, netlist F)}}, area, t_extract}."""
    t0 = time.time()
    r = layout.build_block(BLOCK)
    cells = [c for c in json.loads(r["json"].read_text())["cells"]]
    gds = labeled(r["gds"], cells)
    x = pex.extract(BLOCK, gds=gds)
    OUT.mkdir(parents=True, exist_ok=True)
    net = top_first(Path(x["netlist"]), BLOCK, OUT / f"{BLOCK}_pex.spice")
    text = net.read_text()
    mdir = pex.pex_dir(BLOCK) / "magic"
    caps = {}
    for c in cells:
        e = ext_caps(mdir / f"{c}.ext")
        n = netlist_caps(text, c)
        caps[c] = {k: (e.get(k, float("nan")), n.get(k, float("nan"))) for k in sorted(set(e) | set(n))
                   if not k.startswith("a_") and not k.startswith("w_")}
    # the bench's netlist: the resistor networks of VSS and VIN dropped (their capacitance stays, summed on the
    # net), as the whole regulator's reduced netlist drops VSS's (igalo/pex.py, COLLAPSE): the supplies carry
    # the logic's switching current through a few ohms of wiring (millivolts), and their ~1,500 resistors
    # slow the transient several times
    red = OUT / f"{BLOCK}_pex_red.spice"
    red.write_text(pex.reduce(text, {"*": COLLAPSE}))
    # OUT's coupling to phi_lift (C2's own bottom plate: the edges of its top plate) adds to C2, not to C_par
    out_lift = ext_pair(mdir / "clk_booster.ext", "OUT", "phi_lift")
    meta = r["meta"]
    return {"netlist": net, "reduced": red, "caps": caps, "out_lift": out_lift, "bbox": meta["bbox"], "area_um2": meta["area_um2"],
            "t": time.time() - t0, "pex": x}


def extract_c() -> Path:
    """The same cells (after extract()) extracted with capacitance only, no extresist: Magic's plain parasitic
    extraction, whose node capacitances are the .ext figures; the benches' reduced netlist form. A comparison
    netlist: how much of the change after layout comes from the capacitance extresist adds (step 3)."""
    d = pex.pex_dir(BLOCK)
    run = d / "magic_c"
    run.mkdir(parents=True, exist_ok=True)
    for f in run.glob("*.ext"):
        f.unlink()
    tcl = run / "c.tcl"
    tcl.write_text("\n".join([f"gds read {d / f'{BLOCK}_blocks.gds'}", f"load {BLOCK}", "select top cell",
                              "extract all", "ext2spice lvs", "ext2spice cthresh 0",
                              f"ext2spice -o {BLOCK}_c.spice", "quit -noprompt"]) + "\n")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(pex.MAGICRC), str(tcl)], cwd=run,
                       env=layout._env(), capture_output=True, text=True, timeout=1800)
    (run / "c.log").write_text(p.stdout + p.stderr)
    raw = run / f"{BLOCK}_c.spice"
    if not raw.exists():
        raise layout.LayoutError(f"Magic wrote no {raw.name}; log {run}")
    cells = json.loads((env.BUILD / "layout" / BLOCK / f"{BLOCK}.json").read_text())["cells"]
    form = run / f"{BLOCK}_c_form.spice"
    pex.schematic_form(raw, cells, BLOCK, form)
    out = top_first(form, BLOCK, OUT / f"{BLOCK}_pex_c.spice")
    return out


def bench_one(net: Path, tag: str, c) -> dict:
    """The Lab 3 bench on one netlist at one corner; the result is kept in build/clk_post/res-TAG-CORNER.json under
    a digest of the netlist, the corner and the bench, and reused while they are unchanged (a run on the
    extracted netlist takes about 5 minutes)."""
    import hashlib
    OUT.mkdir(parents=True, exist_ok=True)
    key = hashlib.sha1((Path(net).read_text() + repr(c) + Path(cb.__file__).read_text()).encode()).hexdigest()
    f = OUT / f"res-{tag}-{c.name}.json"
    if f.exists():
        old = json.loads(f.read_text())
        if old.get("digest") == key:
            return old["res"]
    t0 = time.time()
    res = cb.run(net, c, wave=OUT / f"wave-{tag}-{c.name}.txt")
    res["t_run"] = time.time() - t0
    f.write_text(json.dumps({"digest": key, "res": res}, indent=1, default=str))
    return res


def bench(net: Path, tag: str, cl: list) -> dict:
    """Step 4 on one netlist: {corner: clk_benches.run result}."""
    return {c.name: bench_one(net, tag, c) for c in cl}


FIGS = [("period", "clock period", "us", lambda r: 1e6 / r["freq"]),
        ("nonoverlap", "non-overlap (min of N, P pairs)", "ns",
         lambda r: 1e9 * min(r["nonoverlap_n"], r["nonoverlap_p"]))] + \
       [(f"high_{o}", f"boosted high {o}", "V", (lambda o: lambda r: r[f"high_{o}"])(o)) for o in cb.OUTS] + \
       [("low", "highest inactive level", "mV", lambda r: 1e3 * r["low"]),
        ("iavg", "average current from VIN", "uA", lambda r: 1e6 * r["iavg"]),
        ("soa", "worst hv terminal pair", "V", lambda r: r["soa_worst"][2])]


def report(x: dict, pre: dict, post: dict, cl: list, postc: dict | None = None) -> str:
    vmax = spec.limit("vgate_max", "max")
    bb = x["bbox"]
    w, h = bb[2] - bb[0], bb[3] - bb[1]
    lines = ["# clk_gen after layout (block level)", "",
             "Generated by `python -m igalo.clk_post` (igalo/clk_post.py says how): Magic's RC extraction of clk_gen "
             "with its four boosters, on the Lab 3 bench (igalo/clk_benches.py: VIN ramp, the real switch gates on "
             "every boosted phase) beside the schematic.", "",
             f"Layout: {w:.1f} x {h:.1f} um = {x['area_um2'] * 1e-6:.4f} mm2 (target of issue 6: 0.010 mm2; "
             f"{(x['area_um2'] * 1e-6 - 0.010) / 0.010 * 100:+.0f} %). Extraction {x['t']:.0f} s "
             f"({x['pex']['devices']} devices, {x['pex']['R']} R, {x['pex']['C']} C).", "",
             "## Wiring capacitance per node", "",
             "`.ext`: Magic's capacitance of the net (to substrate plus couplings to other nets), before extresist; "
             "`netlist`: the C cards on the net's nodes in the netlist the bench runs (extresist adds capacitance "
             "on resistor-network nodes: the pessimistic figure). Target: 15 fF.", "",
             "| cell | net | what | .ext (fF) | netlist (fF) | target margin (netlist) |", "|---|---|---|---|---|---|"]
    what = {**{r: "ring node (CO 37.5 fF beside it)" for r in RING}, "ck": "master clock",
            "OUT": "booster output (C2 ~216 fF)", "n1": "M0 gate (C1)", "phi_lift": "C2 bottom plate (driven)",
            "phi_pre": "C1 bottom plate (driven)", "phi_dis": "M0 source (driven)",
            "P1N": "clk_gen pin route", "P2N": "clk_gen pin route", "P1P": "clk_gen pin route",
            "P2P": "clk_gen pin route"}
    rows = [("clk_gen", n) for n in RING + ["ck", "P1N", "P2N", "P1P", "P2P"]] + \
           [("clk_booster", n) for n in BOOSTER_NETS]
    for cell, n in rows:
        e, v = x["caps"].get(cell, {}).get(n, (float("nan"), float("nan")))
        tgt = f"{(TARGET - v) * 1e15:+.1f} fF" if n in RING + ["OUT"] else "-"
        lines.append(f"| {cell} | {n} | {what.get(n, '')} | {e * 1e15:.1f} | {v * 1e15:.1f} | {tgt} |")
    e_out = x["caps"].get("clk_booster", {}).get("OUT", (float("nan"),))[0]
    lines += ["", f"Of OUT's {e_out * 1e15:.1f} fF (.ext), {x['out_lift'] * 1e15:.1f} fF couple it to phi_lift, C2's "
              "own bottom plate (the edges of the top plate over the bottom plate's margin): in parallel with C2, it "
              "lifts OUT with C2. The wiring that loads the boost (C_par) is the rest: "
              f"{(e_out - x['out_lift']) * 1e15:.1f} fF ({(TARGET - e_out + x['out_lift']) * 1e15:+.1f} fF to the "
              "15 fF target)."]
    lines += ["", "## Lab 3 figures, schematic and extracted", "",
              "`extracted`: the netlist of steps 2-3 (VSS and VIN networks dropped), the one whose capacitances are "
              "the `netlist` column above; `C only`: Magic's extraction without extresist (its capacitances are the "
              "`.ext` column), to show how much of the change the capacitance extresist adds accounts for.", "",
              "| corner | figure | schematic | extracted | change | C only | change |", "|---|---|---|---|---|---|---|"]
    for c in cl:
        for _k, name, unit, f in FIGS:
            a, b = f(pre[c.name]), f(post[c.name])
            ch = f"{(b - a) / a * 100:+.1f} %" if a else "-"
            if postc and c.name in postc:
                d = f(postc[c.name])
                cc = f"{d:.3g} {unit} | " + (f"{(d - a) / a * 100:+.1f} %" if a else "-")
            else:
                cc = "not run | -"
            lines.append(f"| {c.name} | {name} | {a:.3g} {unit} | {b:.3g} {unit} | {ch} | {cc} |")
    lines += ["", f"Safe operating area, extracted: worst terminal pair "
              + "; ".join(f"{c.name} {post[c.name]['soa_worst'][2]:.3f} V ({post[c.name]['soa_worst'][0]} "
                          f"{post[c.name]['soa_worst'][1]})" for c in cl)
              + f" against the {vmax:g} V hv rating."]
    return "\n".join(lines) + "\n"


def run(cl: list | None = None, report_file: Path | None = REPORT, c_only: bool = True) -> dict:
    cl = cl or corners.corner_set("short")
    x = extract()
    pre_net = cb.netlist(env.REPO / "blocks" / BLOCK / "xschem" / f"{BLOCK}.sch", "clk-post-pre")
    pre = bench(pre_net, "pre", cl)
    post = bench(x["reduced"], "post", cl)
    postc = bench(extract_c(), "postc", cl) if c_only else None
    text = report(x, pre, post, cl, postc)
    if report_file:
        Path(report_file).write_text(text)
    (OUT / "clk_post.json").write_text(json.dumps({"pre": pre, "post": post, "postc": postc,
                                                   "caps": x["caps"]}, indent=1, default=str))
    return {"x": x, "pre": pre, "post": post, "postc": postc, "report": text}


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="igalo.clk_post", description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="")
    ap.add_argument("--report", default=str(REPORT))
    ap.add_argument("--caps-only", action="store_true", help="extraction and node capacitances, no benches")
    ap.add_argument("--no-c-only", action="store_true", help="skip the runs on the C-only extraction")
    a = ap.parse_args(argv)
    if a.caps_only:
        x = extract()
        for cell, d in x["caps"].items():
            for n, (e, v) in d.items():
                print(f"{cell:12s} {n:10s} ext {e * 1e15:7.2f} fF  netlist {v * 1e15:7.2f} fF")
        return 0
    cl = [corners.corner(c) for c in a.corners.split(",")] if a.corners else None
    r = run(cl, Path(a.report), c_only=not a.no_c_only)
    print(r["report"])
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
