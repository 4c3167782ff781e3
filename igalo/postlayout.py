"""The whole regulator before and after layout (Lab 5, RC extraction and re-simulation): the specification table
at the short corner set with the schematic and the extracted netlist side by side, what the layout cost in each
figure, and the area row measured from the layout.

  python -m igalo.postlayout [--clocked a|ab] [--net full|reduced] [--report FILE]

Netlists (igalo/pex.py): `pre` the schematic; `full` Magic's RC extraction as it comes (one device per finger,
~9,600 resistors, ~5,100 capacitors); `reduced` the same with the resistor networks of VSS and of the pass
device's nets dropped and the pass device's wiring lumped into one drain and one source resistor fitted on the
full network (used for the clocked transients, which the full netlist would make ~40x slower, and for the CI
short form). The report states what the reduction changes (full vs reduced at the same benches).
Benches: igalo/reg_benches.py unchanged (quasi-static DC curves and loop gain at 0 / 2 / 20 mA; clocked run A: start-up,
t_s, ripple and Iq at no load, load step; run B: PSRR, ripple and Iq at 20 mA, line step), judged by the Lab 4
checks (labs/04_regulator/grader/checks.py: judge), limits from spec/ldo.yaml.
"""
from __future__ import annotations

import json
import math
import time
from pathlib import Path

from . import corners, env, layout, pex, spec
from . import runs as _runs      # `runs` names the clocked runs' letters below
from . import reg_benches as rb

TOP = "ldo_nmos_db"
REPORT = env.REPO / "blocks" / TOP / "docs" / "postlayout.md"


def _lab04_judge():
    import importlib.util
    path = env.LABS / "04_regulator" / "grader" / "checks.py"
    s = importlib.util.spec_from_file_location("lab04_checks", path)
    m = importlib.util.module_from_spec(s)
    s.loader.exec_module(m)
    return m.judge


def prepare(fresh: bool = False) -> dict:
    """Layout (igalo.layout), extraction and the reduced netlist; returns paths, area and times. Reuses what
    build/ holds unless fresh (`make pex` extracts anew; the reduced netlist follows a newer extraction). Not the
    GDS's date: every build rewrites it, and a new reduced netlist would void the cached clocked waveforms."""
    t = {}
    gds = env.BUILD / "layout" / TOP / f"{TOP}.gds"
    t0 = time.time()
    if fresh or not gds.exists():
        layout.build_block(TOP)
    t["t_build"] = time.time() - t0
    so = env.BUILD / "layout" / "signoff.json"      # `make layout`: DRC and LVS of the same generators
    if so.exists():
        row = next((r for r in json.loads(so.read_text()) if r["block"] == TOP), None)
        if row:
            t["signoff"] = {"drc_errors": sum(row["drc"].values()), "lvs": row["lvs"],
                            "lvs_reasons": row["lvs_reasons"], "t_drc": row["t_drc"], "t_lvs": row["t_lvs"]}
    d = pex.pex_dir(TOP)
    full, red = d / f"{TOP}_pex.spice", d / f"{TOP}_pex_red.spice"
    info = d / "pex.json"
    if fresh or not (full.exists() and info.exists()):
        pex.extract(TOP)
    x = json.loads(info.read_text())
    t["t_extract"] = x["t_extract"]
    fit_f = d / "fit.json"
    if fresh or not (red.exists() and fit_f.exists()) or red.stat().st_mtime < full.stat().st_mtime:
        t0 = time.time()
        fit = pex.reduced(full, red, corners.corner("tt"))
        fit["t_fit"] = time.time() - t0
        _runs.write_atomic(fit_f, json.dumps(fit, indent=1))
    fit = json.loads(fit_f.read_text())
    pre, pre_qs = rb.submission_netlists(env.REPO / "blocks" / TOP / "xschem", "postlayout-pre")
    out = {"pre": pre, "pre_qs": pre_qs, "full": full, "reduced": red, "fit": fit, "extract": x,
           **_area(gds), **t}
    qd = _runs.new_dir("postlayout-qs")         # the quasi-static copies: this call's own, never build/pex's
    for k in ("full", "reduced"):
        out[f"{k}_qs"] = rb.quasi_static(out[k], qd / f"{TOP}_pex_{k}_qs.spice", caps=pre)
    return out


def _area(gds: Path) -> dict:
    """The GDS's top-cell bounding box and its area, as the datasheet and the LEF read it (views.layout_info; the
    generator's own box in layout.json can differ from the drawn extent), and the output capacitance drawn in the
    block (views.drawn_output_capacitance: the area row holds the block with it)."""
    from . import views
    info = views.layout_info(gds)
    x0, y0, x1, y1 = info["bbox"]
    return {"area_m2": (x1 - x0) * (y1 - y0) * 1e-12, "bbox": info["bbox"],
            "cout_drawn": views.drawn_output_capacitance()[0]}


def quasi(qs: Path, tag: str, cl: list) -> dict:
    """Quasi-static DC curves and loop gain (0, 2, 20 mA) at each corner, in the form of reg_benches.evaluate
    (tag: a label of the caller's; every run has a folder of its own)."""
    il_lo = spec.row("load_step")["conditions"]["load"][0]
    loads = [0.0, il_lo, spec.limit("iload_max", "min")]
    res = {"dc": {}, "loop": {}}
    for c in cl:
        for part, fn in (("dc", lambda: rb.dc_curves(qs, c)),
                         ("loop", lambda: {il: rb.loop(qs, c, il) for il in loads})):
            try:
                res[part][c.name] = fn()
            except _runs.Hung:         # a hung tool is an error of the run, never a design FAIL
                raise
            except Exception as exc:   # a failed run is reported (and fails the checks), not hidden
                res[part][c.name] = {"error": str(exc)}
    return res


def _clocked_one(inc: Path, caps: Path, c, part: str) -> dict:
    try:
        r = rb.run_a(inc, c, caps=caps) if part == "a" else rb.run_b(inc, c)
        r.pop("wave", None)
        return r
    except _runs.Hung:
        raise
    except Exception as exc:
        return {"error": str(exc)}


def clocked(inc: Path, caps: Path, cl: list, runs: str, pool=None) -> dict:
    """Clocked run A (and B) at each corner, one at a time, or in the processes of `pool` (then the values are
    futures: collect()). The waveforms are cached by reg_benches, so a second call reads them back."""
    res = {}
    for part in runs:
        res[part] = {}
        for c in cl:
            res[part][c.name] = (pool.submit(_clocked_one, inc, caps, c, part) if pool is not None
                                 else _clocked_one(inc, caps, c, part))
    return res


def collect(res: dict) -> dict:
    return {p: {k: (v.result() if hasattr(v, "result") else v) for k, v in d.items()} for p, d in res.items()}


def figures(res: dict, cl: list, prep: dict | None = None) -> dict:
    """{(row, key): Figure} of the specification table (datasheets.ldo_nmos_db_figures), plus the area row
    (views.area_figure of the layout's box in `prep`: n/a while the output capacitance is not drawn)."""
    from . import views
    from .datasheets import ldo_nmos_db_figures
    figs = {(f.row, f.key): f for f in ldo_nmos_db_figures(res, cl)}
    if prep is not None:
        a = views.area_figure({"bbox": prep["bbox"]}, prep["cout_drawn"])
        figs[("area", "max")] = spec.Figure("area", "max", {c.name: a.values["layout"] for c in cl}, label=a.label)
    return figs


def _v(v: float, unit: str) -> str:
    if v is None:
        return "-"
    if isinstance(v, float) and math.isinf(v):
        return "never" if v > 0 else "-never"
    return spec._fmt(v, unit)


def table(pre: dict, post: dict, cl: list) -> str:
    """Markdown: per row and corner the schematic value, the post-layout value and the difference, then the
    post-layout worst margin and verdict."""
    head = "| row | limit | " + " | ".join(f"{c.name} pre | post | layout" for c in cl) + " | post margin | post |"
    lines = [head, "|" + "---|" * (2 + 3 * len(cl) + 2)]
    for key, f in post.items():
        row, k = key
        unit = spec.unit_of(row, k)
        lim = spec.limit(row, k)
        p = pre.get(key)
        cells = []
        for c in cl:
            a = p.values.get(c.name) if p else None
            b = f.values.get(c.name)
            d = (b - a) if (a is not None and b is not None) else None
            cells += [_v(a, unit), _v(b, unit), ("+" if d is not None and d > 0 else "") + _v(d, unit)
                      if d is not None else "-"]
        m = f.worst_margin() if f.values else None
        # a current drawn from VIN (iq) cannot be negative: such a value is a broken measurement, not a pass
        broken = row == "iq" and any(v is not None and v < 0 for v in f.values.values())
        verdict = "FAIL (negative: not a measurement)" if broken else (
            "PASS" if f.passed() else ("FAIL" if f.values else "FAIL (not measured)"))
        lines.append(f"| {row} {k} | {'<=' if f.sense() == 'max' else '>='} {_v(lim, unit)} | " + " | ".join(cells)
                     + f" | {_v(m, unit)} | {verdict} |")
    return "\n".join(lines)


def run(net: str = "full", runs: str = "", cl: list | None = None, fresh: bool = False,
        clocked_corners: list | None = None, jobs: int = 1) -> dict:
    """jobs > 1: the clocked runs in that many processes, started before the quasi-static benches."""
    import concurrent.futures as cf
    cl = cl or corners.corner_set("short")
    t0 = time.time()
    P = prepare(fresh)
    out = {"prep": {k: (str(v) if isinstance(v, Path) else v) for k, v in P.items()}}
    t1 = time.time()
    pool = cf.ProcessPoolExecutor(max_workers=jobs) if runs and jobs > 1 else None
    ccl = [c for c in cl if not clocked_corners or c.name in clocked_corners]
    if pool is not None:      # the long runs first (post-layout ones first: the schematic's are often cached)
        c_post = clocked(P["reduced"], P["pre"], ccl, runs, pool)
        c_pre = clocked(P["pre"], P["pre"], ccl, runs, pool)
    res_pre = quasi(P["pre_qs"], "postlayout-pre", cl)
    res_post = quasi(P[f"{net}_qs"], f"postlayout-{net}", cl)
    t2 = time.time()
    if runs:
        if pool is not None:
            res_pre.update(collect(c_pre))
            res_post.update(collect(c_post))
            pool.shutdown()
        else:
            res_pre.update(clocked(P["pre"], P["pre"], ccl, runs))
            res_post.update(clocked(P["reduced"], P["pre"], ccl, runs))
    t3 = time.time()
    judge = _lab04_judge()
    out.update({"net": net, "runs": runs, "corners": [c.name for c in cl], "pre": res_pre, "post": res_post,
                "clocked_corners": [c.name for c in cl if not clocked_corners or c.name in clocked_corners],
                "checks_pre": [(c.id, c.passed, c.message) for c in judge(res_pre, cl)],
                "checks_post": [(c.id, c.passed, c.message) for c in judge(res_post, cl)],
                "t_prepare": t1 - t0, "t_quasi": t2 - t1, "t_clocked": (t3 - t1) if pool is not None else (t3 - t2),
                "jobs": jobs if pool is not None else 1})
    out["fig_pre"] = figures(res_pre, cl)
    out["fig_post"] = figures(res_post, cl, P)
    return out


def report(out: dict, cl: list) -> str:
    P = out["prep"]
    fit, x = P["fit"], P["extract"]
    bb = P["bbox"]
    area = P["area_m2"]
    lim = spec.limit("area", "max")
    need = spec.row("loop")["conditions"]["cout"]
    drawn = P["cout_drawn"] >= need * (1 - 1e-9)
    txt = [f"# {TOP}: specification table before and after layout (generated)",
           "",
           "Generated by `python -m igalo.postlayout` (`make postlayout`; the CI short form is "
           "tests/test_postlayout.py). Do not edit by hand.",
           "",
           f"- Layout: {bb[2] - bb[0]:.1f} x {bb[3] - bb[1]:.1f} um = **{area * 1e12 / 1e6:.4f} mm²** "
           f"(limit {lim * 1e6:.3f} mm² for the block with its {need * 1e12:.0f} pF output capacitance; drawn "
           f"in it: {P['cout_drawn'] * 1e12:.0f} pF, so the area row is "
           + (f"held: {'PASS' if area <= lim else 'FAIL'}" if drawn else
              f"not measured: output capacitance not drawn; the block without it is over the limit by "
              f"{max(0.0, area - lim) * 1e6:.4f} mm²") + ")." + (
               f" `make layout`: DRC {P['signoff']['drc_errors']} errors ({P['signoff']['t_drc']:.0f} s), LVS "
               f"{'exact' if P['signoff']['lvs'] and not any(P['signoff']['lvs_reasons'].values()) else 'NOT exact'}"
               f" ({P['signoff']['t_lvs']:.0f} s)." if P.get("signoff") else ""),
           f"- Extraction: Magic, R and C ({x['devices']} devices, {x['R']} resistors, {x['C']} capacitors) "
           f"in {x['t_extract']:.0f} s; netgen finds the schematic in it (tests/test_postlayout.py); quasi-static "
           f"benches on the **{out['net']}** netlist.",
           f"- Reduced netlist (clocked runs): pass device wiring lumped as rd = {fit['rd']:.3f} ohm (VIN side) and "
           f"rs = {fit['rs']:.3f} ohm (VOUT side), fitted at tt (gate voltage for 20 mA {fit['vg_full']:.4f} V full vs "
           f"{fit['vg_lump']:.4f} V lumped; triode current at VDS 50 mV {fit['i_tri_full'] * 1e3:.3f} vs "
           f"{fit['i_tri_lump'] * 1e3:.3f} mA).",
           f"- Clocked runs: {', '.join(out['runs']) or 'none'}"
           + (f" at {', '.join(out['clocked_corners'])}" if out["runs"] else "")
           + " (pre: schematic; post: reduced netlist). Run A: start-up, t_s, ripple and Iq at no load, load step; "
           "run B (PSRR, 20 mA ripple and Iq, line step) "
           + ("included." if "b" in out["runs"] else "not run after layout."),
           "",
           "`layout` = post - pre. Margins and verdicts are the post-layout ones. Why each figure moved, and what the "
           "clocked failures come from: labs/05_layout/README.md, section 'What the layout costs'.",
           "",
           table(out["fig_pre"], out["fig_post"], cl),
           "",
           "## Checks (Lab 4 grader's judge) on the post-layout results",
           ""]
    for cid, ok, msg in out["checks_post"]:
        txt.append(f"- {'PASS' if ok else 'FAIL'} {cid}: {msg}")
    txt += ["", f"Run times: prepare {out['t_prepare']:.0f} s, quasi-static {out['t_quasi']:.0f} s, clocked "
            f"{out['t_clocked']:.0f} s" + (f" ({out['jobs']} processes, beside the quasi-static benches)."
                                            if out.get("jobs", 1) > 1 else "."), "", verdict_section(out, cl)]
    return "\n".join(txt) + "\n"


def verdict_section(out: dict, cl: list) -> str:
    """Every figure of the table after layout as a verdict (view 'extracted'; the area as the layout's): a figure
    whose run was not made here (run B unless --clocked ab) is 'not measured', and fails."""
    from . import verdicts, views
    from .datasheets import ldo_nmos_db_verdicts
    P = out["prep"]
    return verdicts.render_section(ldo_nmos_db_verdicts(out["post"], cl, "extracted", "postlayout",
                                                        area=views.area_verdicts({"bbox": P["bbox"]}, "postlayout",
                                                                                 P["cout_drawn"])))


def _jsonable(o):
    if isinstance(o, dict):
        return {str(k): _jsonable(v) for k, v in o.items()}
    if isinstance(o, (list, tuple)):
        return [_jsonable(v) for v in o]
    if isinstance(o, spec.Figure):
        return {"row": o.row, "key": o.key, "values": o.values}
    if hasattr(o, "tolist"):
        return None           # curves stay out of the json
    if isinstance(o, float) and math.isnan(o):
        return None
    return o


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="igalo.postlayout", description=__doc__.split("\n")[0])
    ap.add_argument("--net", choices=["full", "reduced"], default="full")
    ap.add_argument("--clocked", default="", help="'a', 'b' or 'ab': clocked runs (long)")
    ap.add_argument("--corners", default="short")
    ap.add_argument("--clocked-corners", default="", help="comma list: the clocked runs at these corners only")
    ap.add_argument("--fresh", action="store_true")
    ap.add_argument("--jobs", type=int, default=1, help="clocked runs in this many processes (each 15-40 min)")
    ap.add_argument("--report", default=str(REPORT))
    a = ap.parse_args(argv)
    cl = corners.corner_set(a.corners)
    out = run(a.net, a.clocked, cl, a.fresh, [x for x in a.clocked_corners.split(",") if x], a.jobs)
    _runs.write_atomic(env.BUILD / "pex" / "postlayout.json", json.dumps(_jsonable(out), indent=1))
    text = report(out, cl)
    if Path(a.report).resolve() == REPORT.resolve():
        from . import reports
        reports.write(REPORT, text)
    else:
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        Path(a.report).write_text(text)
    print(text)
    return 0 if all(ok for _, ok, _ in out["checks_post"]) else 1


if __name__ == "__main__":
    import sys
    sys.exit(main())
