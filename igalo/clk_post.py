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
     port order; step 2b there, igalo/pexcouple.py, puts back the couplings extresist drops and sets each
     networked net's capacitance to the C-only extraction's, so the netlist's capacitance is Magic's own)
  3. per net: Magic's own capacitance of the net (its .ext: to substrate plus every coupling to another net),
     before extresist -- the physical wiring figure; and the sum of the C cards on the net's nodes in the final
     netlist, which the benches see. The two agree since step 2b (before it, extresist's copies of couplings onto
     ground made the netlist figure 1.6-1.9 times the .ext one, and the boosted levels 1.73-1.77 VIN)
  4. the Lab 3 bench on the schematic netlist and on the extracted one (the resistor networks of VSS and VIN
     dropped, their capacitance kept: COLLAPSE), per corner: period, non-overlap, boosted high levels, and the
     safe-operating-area check over every device of the extracted netlist
  5. the same bench on Magic's extraction without extresist (capacitance only, extract_c): the same
     capacitances without the wiring resistance, to show what the resistance adds (skip with --no-c-only)
  6. the verdicts (igalo/verdicts.py): the Lab 3 design figures -- clock frequency, non-overlap, boosted high level
     as a share of VIN, inactive level, hv terminal pair, clock current -- per corner, held against the limits the
     Lab 3 grader holds (its `limits()`: the hv rating and start-up from spec/ldo.yaml, the rest from
     labs/03_clock_booster/given/inputs.yaml), view `schematic` for the schematic and `extracted` for the RC
     extraction of step 4; the C-only runs of step 5 are a diagnostic beside them, not held
Each bench result is cached under a digest of its netlist (bench_one): a rerun only simulates what changed. The
benches run `--jobs` at a time (default: JOBS, else every core), each ngspice run in its own folder, and every
run holds a simulator slot (igalo/runs.py), so JOBS bounds them with whatever else runs.

Output: the layout, the labelled GDS, the extraction and the netlists in run folders of their own (build/runs/,
igalo/runs.py: never shared by two runs); build/clk_post/ holds only the bench cache (res-*.json, each written
whole: runs.write_atomic) and clk_post.json; the report blocks/clk_gen/docs/clk_gen_postlayout.md (generated, with
its digest stamp: igalo/reports.py).
"""
from __future__ import annotations

import json
import re
import time
from pathlib import Path

from concurrent.futures import ThreadPoolExecutor

import yaml

from . import clk_benches as cb, corners, env, grading, layout, ngspice, pex, reports, runs, spec, verdicts as vd

BLOCK = "clk_gen"
REPORT = env.REPO / "blocks" / BLOCK / "docs" / f"{BLOCK}_postlayout.md"
OUT = env.BUILD / "clk_post"        # the bench cache and clk_post.json; every run has a folder of its own
LAB3 = env.LABS / "03_clock_booster"
CHECK = "clk_post"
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
    """Step 1: the GDS with every recorded probe labelled (Metal3 text) in its cell, written beside gds (a run
    folder of the caller's, where the labelling runs)."""
    metas = {}
    for c in cells:
        meta = json.loads((gds.parent / f"{c}.layout.json").read_text())
        metas[c] = meta.get("probes", {})
    out = gds.parent / f"{gds.stem}_probes.gds"
    script = gds.parent / "label.py"
    script.write_text(_LABEL)
    p = runs.tool([layout._python(), str(script), str(gds), str(out), json.dumps(metas)], gds.parent,
                  hung_after=runs.HUNG_SHORT, what="labelling the probes (klayout.db)")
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
    """Steps 1-3: {netlist, caps: {cell: {net: (ext F, netlist F)}}, area, t (shown only), run folders}."""
    t0 = time.time()
    run = runs.new_dir("clk_post")               # this run's netlists
    r = layout.build_block(BLOCK, out_dir=runs.new_dir("clk_post-layout"))
    cells = [c for c in json.loads(r["json"].read_text())["cells"]]
    gds = labeled(r["gds"], cells)
    x = pex.extract(BLOCK, gds=gds)
    xdir = Path(x["run_dir"])                    # this extraction's own files (build/pex/ is the published copy)
    net = top_first(Path(x["run_netlist"]), BLOCK, run / f"{BLOCK}_pex.spice")
    text = net.read_text()
    mdir = xdir / "magic"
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
    red = run / f"{BLOCK}_pex_red.spice"
    red.write_text(pex.reduce(text, {"*": COLLAPSE}))
    # OUT's coupling to phi_lift (C2's own bottom plate: the edges of its top plate) adds to C2, not to C_par
    out_lift = ext_pair(mdir / "clk_booster.ext", "OUT", "phi_lift")
    meta = r["meta"]
    return {"netlist": net, "reduced": red, "caps": caps, "out_lift": out_lift, "bbox": meta["bbox"],
            "area_um2": meta["area_um2"], "t": time.time() - t0, "pex": x, "run_dir": run, "flat": xdir /
            f"{BLOCK}_blocks.gds", "layout_json": r["json"]}


def extract_c(x: dict) -> Path:
    """The same cells (of extract()'s result x) extracted with capacitance only, no extresist: Magic's plain
    parasitic extraction, whose node capacitances are the .ext figures; the benches' reduced netlist form. A
    comparison netlist: the extracted one without its wiring resistance (step 5). In a run folder of its own."""
    run = runs.new_dir("clk_post-magic_c")
    tcl = run / "c.tcl"
    tcl.write_text("\n".join([f"gds read {Path(x['flat']).resolve()}", f"load {BLOCK}", "select top cell",
                              "extract all", "ext2spice lvs", "ext2spice cthresh 0",
                              f"ext2spice -o {BLOCK}_c.spice", "quit -noprompt"]) + "\n")
    p = runs.tool(["magic", "-dnull", "-noconsole", "-rcfile", str(pex.MAGICRC), str(tcl)], run,
                  hung_after=runs.HUNG_LONG, env_=layout._env(), what=f"magic C-only extraction of {BLOCK}")
    (run / "c.log").write_text(p.stdout + p.stderr)
    raw = run / f"{BLOCK}_c.spice"
    if not raw.exists():
        raise layout.LayoutError(f"Magic wrote no {raw.name}; log {run}")
    cells = json.loads(Path(x["layout_json"]).read_text())["cells"]
    form = run / f"{BLOCK}_c_form.spice"
    pex.schematic_form(raw, cells, BLOCK, form)
    return top_first(form, BLOCK, run / f"{BLOCK}_pex_c.spice")


def bench_one(net: Path, tag: str, c) -> dict:
    """The Lab 3 bench on one netlist at one corner; the result is kept in build/clk_post/res-TAG-CORNER.json under
    a digest of the netlist, the corner and the bench, and reused while they are unchanged (a run on the
    extracted netlist takes about 5 minutes). The cache file is written whole (runs.write_atomic); the waveform
    goes to a run folder of its own. t_run: shown only, no verdict reads it."""
    import hashlib
    key = hashlib.sha1((Path(net).read_text() + repr(c) + Path(cb.__file__).read_text()).encode()).hexdigest()
    f = OUT / f"res-{tag}-{c.name}.json"
    if f.exists():
        old = json.loads(f.read_text())
        if old.get("digest") == key:
            return old["res"]
    t0 = time.time()
    res = cb.run(net, c, wave=runs.new_dir(f"clk_post-{tag}-{c.name}") / "wave.txt")
    res["t_run"] = time.time() - t0
    runs.write_atomic(f, json.dumps({"digest": key, "res": res}, indent=1, default=str))
    return res


def bench(net: Path, tag: str, cl: list) -> dict:
    """Step 4 on one netlist: {corner: clk_benches.run result}."""
    return {c.name: bench_one(net, tag, c) for c in cl}


def bench_all(jobs_: list, n: int) -> list:
    """Several (net, tag, corner) bench runs, n at a time (threads, each waiting on its own ngspice process in its
    own run folder): [result] in the order given."""
    def one(j):
        try:
            return bench_one(*j)
        except ngspice.SimError as exc:     # a failed run: its figures are 'not measured', with the error
            return {"error": " ".join(str(exc).split())[:300]}
    with ThreadPoolExecutor(max(1, n)) as ex:
        return list(ex.map(one, jobs_))


def lab3_grader():
    """The Lab 3 grader module: its `limits()` and `figures()` are what this report holds the clock generator to."""
    return grading.load_module(LAB3 / "grader" / "checks.py", "igalo_clk_post_lab03_grader")


def lab3_inputs() -> dict:
    return yaml.safe_load((LAB3 / "given" / "inputs.yaml").read_text())


def verdicts(res: dict, cl: list, view: str, check: str | None = None) -> list:
    """Step 6: the Lab 3 figures of one netlist's bench results ({corner: result}) against the Lab 3 limits, one
    verdict per figure and corner; a corner without a result is 'not measured' for every figure."""
    g = lab3_grader()
    lim = g.limits(lab3_inputs())
    CHECK_ = check or CHECK
    out = []
    for c in cl:
        r = res.get(c.name)
        if r is None or "error" in r:
            why = f"bench run failed: {r['error']}" if r else "no bench result at this corner"
            out += [vd.not_measured(BLOCK, f, c.name, view, CHECK_, why, v, sense)
                    for f, (v, sense, _u, _src) in lim.items()]
            continue
        figs = g.figures(c, r)
        for f, (v, sense, unit, src) in lim.items():
            why = f"{unit}; limit: {src}"
            if f == "boosted_high":
                why = (f"lowest of P1N/P2N/P1P/P2P {r['high']:.3f} V at VIN {c.vin:g} V, as a share of VIN; limit: "
                       f"{src}")
            elif f == "vgate_max.max":
                why = f"V; {r['soa_worst'][0]} {r['soa_worst'][1]}; limit: {src}"
            out.append(vd.held(BLOCK, f, c.name, view, figs[f], v, sense, CHECK_, why))
    return out


FIGS = [("period", "clock period", "us", lambda r: 1e6 / r["freq"]),
        ("nonoverlap", "non-overlap (min of N, P pairs)", "ns",
         lambda r: 1e9 * min(r["nonoverlap_n"], r["nonoverlap_p"]))] + \
       [(f"high_{o}", f"boosted high {o}", "V", (lambda o: lambda r: r[f"high_{o}"])(o)) for o in cb.OUTS] + \
       [("low", "highest inactive level", "mV", lambda r: 1e3 * r["low"]),
        ("iavg", "average current from VIN", "uA", lambda r: 1e6 * r["iavg"]),
        ("soa", "worst hv terminal pair", "V", lambda r: r["soa_worst"][2])]


def report(x: dict, pre: dict, post: dict, cl: list, postc: dict | None = None, verdict_list: list | None = None) -> str:
    vmax = spec.limit("vgate_max", "max")
    bb = x["bbox"]
    w, h = bb[2] - bb[0], bb[3] - bb[1]
    lines = ["# clk_gen after layout (block level)", "",
             "Generated by `python -m igalo.clk_post` (igalo/clk_post.py says how): Magic's RC extraction of clk_gen "
             "with its four boosters, on the Lab 3 bench (igalo/clk_benches.py: VIN ramp, the real switch gates on "
             "every boosted phase) beside the schematic.", "",
             f"Layout: {w:.1f} x {h:.1f} um = {x['area_um2'] * 1e-6:.4f} mm2 (target of issue 6: 0.010 mm2; "
             f"{(x['area_um2'] * 1e-6 - 0.010) / 0.010 * 100:+.0f} %; a layout target, not a spec row: the "
             "regulator's area row holds the whole block). Extraction "
             f"{x['t']:.0f} s ({x['pex']['devices']} devices, {x['pex']['R']} R, {x['pex']['C']} C).", "",
             "## Wiring capacitance per node", "",
             "`.ext`: Magic's capacitance of the net (to substrate plus couplings to other nets), before extresist; "
             "`netlist`: the C cards on the net's nodes in the netlist the bench runs (the RC extraction, whose "
             "capacitance igalo/pexcouple.py sets to Magic's C-only figures: the two columns agree, where "
             "extresist alone counted couplings twice). Target: 15 fF (issue 6's layout target for "
             "the wiring, not a spec row: shown, not held; the boost it costs is held below).", "",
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
              "the `netlist` column above, with the wiring resistance; `C only`: Magic's extraction without "
              "extresist, the same capacitances without the resistance, to show what the resistance adds: a "
              "diagnostic, not held (the verdicts below hold the `extracted` column, the RC one).", "",
              "| corner | figure | schematic | extracted | change | C only | change |", "|---|---|---|---|---|---|---|"]
    ok = lambda r: r is not None and "error" not in r
    for c in cl:
        if not (ok(pre.get(c.name)) and ok(post.get(c.name))):
            errs = "; ".join(f"{t}: {r[c.name].get('error', 'not run') if r.get(c.name) else 'not run'}"
                             for t, r in (("schematic", pre), ("extracted", post)) if not ok(r.get(c.name)))
            lines.append(f"| {c.name} | every figure | run failed or not run ({errs.replace('|', '/')}) "
                         "| | | | |")
            continue
        for _k, name, unit, f in FIGS:
            a, b = f(pre[c.name]), f(post[c.name])
            ch = f"{(b - a) / a * 100:+.1f} %" if a else "-"
            if postc and ok(postc.get(c.name)):
                d = f(postc[c.name])
                cc = f"{d:.3g} {unit} | " + (f"{(d - a) / a * 100:+.1f} %" if a else "-")
            else:
                cc = "not run | -"
            lines.append(f"| {c.name} | {name} | {a:.3g} {unit} | {b:.3g} {unit} | {ch} | {cc} |")
    lines += ["", f"Safe operating area, extracted: worst terminal pair "
              + "; ".join(f"{c.name} {post[c.name]['soa_worst'][2]:.3f} V ({post[c.name]['soa_worst'][0]} "
                          f"{post[c.name]['soa_worst'][1]})" if ok(post.get(c.name)) else f"{c.name} not run"
                          for c in cl)
              + f" against the {vmax:g} V hv rating."]
    if verdict_list:
        fails = [v for v in verdict_list if not v.passed]
        lines += ["", "## Verdicts in brief", "",
                  f"{len(verdict_list)} verdicts (the Lab 3 figures per corner, schematic and extracted), "
                  f"{len(fails)} not met"
                  + (": " + "; ".join(f"{v.figure} {v.corner} {v.view} "
                                      + (f"{v.value:.6g} against {'>=' if v.sense == 'min' else '<='} {v.limit:.6g}"
                                         if v.measured else "not measured") for v in fails) if fails else "")
                  + ". Boosted high as a share of VIN; frequency in Hz, times in s, levels in V, current in A."]
        edge = [v for v in verdict_list if v.margin() is not None and abs(v.margin()) <= 1e-3 * abs(v.limit)]
        if edge:
            lines += ["", "At the limit (within 0.1 %): " + "; ".join(
                f"{v.figure} {v.corner} {v.view} {v.value:.6g} ({'PASS' if v.passed else 'FAIL'})" for v in edge)
                + ". Magic's extresist does not give the same network twice for the same layout (the resistor "
                "count of the extraction above varies by a few from run to run), so such a verdict may turn on a "
                "rerun: read it as at the limit, not as met."]
        lines += ["", vd.render_section(verdict_list).rstrip("\n")]
    return "\n".join(lines) + "\n"


def run(cl: list | None = None, report_file: Path | None = REPORT, c_only: bool = True,
        jobs: int | None = None) -> dict:
    cl = cl or corners.corner_set("short")
    if report_file and Path(report_file).resolve() == REPORT.resolve() and (
            [c.name for c in cl] != [c.name for c in corners.corner_set("short")] or not c_only):
        raise SystemExit(f"{REPORT.relative_to(env.REPO)} holds the whole short corner set and the C-only runs: "
                         "give --report FILE for a partial run")
    x = extract()
    pre_net = cb.netlist(env.REPO / "blocks" / BLOCK / "xschem" / f"{BLOCK}.sch", "clk-post-pre")
    nets = [(pre_net, "pre"), (x["reduced"], "post")] + ([(extract_c(x), "postc")] if c_only else [])
    # the extracted runs (the long ones) first, so that two at a time keep both busy to the end
    order = sorted([(n, t, c) for n, t in nets for c in cl], key=lambda j: j[1] == "pre")
    got = dict(zip([(t, c.name) for _n, t, c in order], bench_all(order, jobs or env.jobs())))
    res = {t: {c.name: got[(t, c.name)] for c in cl} for _n, t in nets}
    pre, post, postc = res["pre"], res["post"], res.get("postc")
    vl = verdicts(pre, cl, "schematic") + verdicts(post, cl, "extracted")
    text = report(x, pre, post, cl, postc, vl)
    if report_file:
        rf = Path(report_file)
        if rf.resolve() == REPORT.resolve():
            reports.write(rf, text)         # the committed report: stamped with its inputs' digest
        else:
            runs.write_atomic(rf, text)
    runs.write_atomic(OUT / "clk_post.json", json.dumps({"pre": pre, "post": post, "postc": postc,
                                                         "caps": x["caps"]}, indent=1, default=str))
    return {"x": x, "pre": pre, "post": post, "postc": postc, "report": text, "verdicts": vl}


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="igalo.clk_post", description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="")
    ap.add_argument("--report", default=str(REPORT))
    ap.add_argument("--caps-only", action="store_true", help="extraction and node capacitances, no benches")
    ap.add_argument("--no-c-only", action="store_true", help="skip the runs on the C-only extraction")
    ap.add_argument("--jobs", type=int, default=0, help="bench runs at a time (default: JOBS, else every core)")
    a = ap.parse_args(argv)
    if a.caps_only:
        x = extract()
        for cell, d in x["caps"].items():
            for n, (e, v) in d.items():
                print(f"{cell:12s} {n:10s} ext {e * 1e15:7.2f} fF  netlist {v * 1e15:7.2f} fF")
        return 0
    cl = [corners.corner(c) for c in a.corners.split(",")] if a.corners else None
    r = run(cl, Path(a.report), c_only=not a.no_c_only, jobs=a.jobs or None)
    print(r["report"])
    fails = [v for v in r["verdicts"] if not v.passed]
    for v in fails:
        print(f"NOT MET {vd.key_str(v.key())}: "
              + (f"{v.value:.4g} against {v.sense} {v.limit:.4g}" if v.measured else "not measured"))
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
