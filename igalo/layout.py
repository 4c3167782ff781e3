"""DRC and LVS with the kit's KLayout decks, for any block (SRAM, regulator, ...).

  drc(gds, run_dir)                  full deck without density (density and fill apply to a finished tile);
                                     returns {rule: count} read from the result database, {} when clean
  lvs(gds, netlist, run_dir, top)    deep-mode LVS; the kit's run_lvs.py exits 0 even on a mismatch, so the
                                     verdict is read here from the .lvsdb cross-reference (every circuit pair
                                     must be `Match`) and from the log
  klayout_script(script, **vars)     run a KLayout Python generator headless with the kit's technology

Why own parsing: a wrapper that trusts the exit code would pass a layout whose netlist differs.

Every KLayout run has a folder of its own (igalo/runs.py: cwd and HOME, so ~/.klayout is never shared) and holds a
simulator slot; drc/lvs take the folder they are given (default a new one) and empty it first. A product that
others read afterwards (build/layout/<block>/) is built in a run folder and published with `publish` (files
renamed into place under a lock): a reader sees the old file or the new one, never a part.
"""
from __future__ import annotations

import os
import re
import shutil
import xml.etree.ElementTree as ET
from dataclasses import asdict, dataclass
from pathlib import Path

from . import env, runs

KLAYOUT_TECH = env.KIT / "libs.tech" / "klayout"
DRC_PY = KLAYOUT_TECH / "tech" / "drc" / "run_drc.py"
LVS_PY = KLAYOUT_TECH / "tech" / "lvs" / "run_lvs.py"


class LayoutError(RuntimeError):
    pass


def _python() -> str:
    """The Python with the klayout module (the machine sets PYTHON_EXE for the kit's runners)."""
    return os.environ.get("PYTHON_EXE") or shutil.which("python3")


def _env() -> dict:
    e = env.sim_env()
    e["KLAYOUT_PATH"] = str(KLAYOUT_TECH)
    # generators import igalo (lygen, lytech) wherever they live: a student's copy is not under blocks/
    e["IGALO_REPO"] = str(env.REPO)
    return e


def klayout_script(script: Path, hung_after: float = runs.HUNG_SHORT, **vars) -> str:
    """Run a KLayout Python script headless in a run folder of its own (its cwd and HOME); path variables are
    passed absolute, so the script writes where the caller says."""
    script = Path(script).resolve()
    args = ["klayout", "-zz"]
    for k, v in vars.items():
        args += ["-rd", f"{k}={Path(v).resolve() if isinstance(v, Path) else v}"]
    p = runs.tool(args + ["-r", str(script)], runs.new_dir(f"klayout-{script.stem}"), hung_after=hung_after,
                  env_=_env(), what=f"klayout {script.name}")
    if p.returncode != 0:
        raise LayoutError(f"{script.name} failed (exit {p.returncode}): {(p.stdout + p.stderr)[-1500:]}")
    return p.stdout


def _empty(run_dir: Path) -> Path:
    """The run folder, created, or emptied when it holds files of an earlier run (the folder itself stays: a
    folder from runs.new_dir keeps its name, which no other run receives)."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        for p in run_dir.iterdir():
            if p.is_dir() and not p.is_symlink():
                shutil.rmtree(p)
            else:
                p.unlink()
    run_dir.mkdir(parents=True, exist_ok=True)
    return run_dir


def publish(src: Path, dest: Path, lock: str | None = None) -> Path:
    """Put the files of a finished run folder `src` into the product folder `dest` (kept fixed: others read it),
    each renamed into place (same file system: build/), under the lock build/locks/<lock> (default: the folder's
    name) so that two publishers of one product take turns and a reader holding that lock sees one whole
    publication. Files of dest that src lacks stay; nothing is removed while another process may read it."""
    src, dest = Path(src), Path(dest)
    name = re.sub(r"[^A-Za-z0-9_.+-]", "_", lock or f"{dest.parent.name}-{dest.name}")
    with runs.file_lock(env.BUILD / "locks" / name):
        for f in sorted(p for p in src.rglob("*") if p.is_file()):
            to = dest / f.relative_to(src)
            to.parent.mkdir(parents=True, exist_ok=True)
            try:
                os.replace(f, to)
            except OSError:          # another file system (IGALO_BUILD elsewhere): a copy renamed into place
                runs.write_atomic(to, f.read_bytes())
    return dest


def lyrdb_counts(path: Path) -> dict:
    """{rule name: number of markers} of a KLayout report database."""
    root = ET.parse(path).getroot()
    counts: dict = {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def drc(gds: Path, run_dir: Path | None = None, topcell: str | None = None, hung_after: float = runs.HUNG_LONG,
        run_mode: str | None = None) -> dict:
    """run_mode: the deck's engine, `deep` (its default) or `flat` (same rules; on the SRAM macro, a regular
    array of small cells, flat takes 23 s where deep takes 140 s). run_dir: a folder of this run alone (default a
    new one, runs.new_dir); what it holds is removed first. hung_after: the watchdog (runs.HUNG_SHORT for a
    block's DRC, the default HUNG_LONG for a macro)."""
    run_dir = Path(run_dir) if run_dir is not None else runs.new_dir(f"drc-{Path(gds).stem}")
    cmd = [_python(), str(DRC_PY), f"--path={Path(gds).resolve()}", f"--run_dir={run_dir.resolve()}", "--no_density"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    if run_mode:
        cmd.append(f"--run_mode={run_mode}")
    for attempt in range(2):
        _empty(run_dir)
        p = runs.tool(cmd, run_dir, hung_after=hung_after, env_=_env(), what=f"DRC of {Path(gds).name}")
        (run_dir / "drc.log").write_text(p.stdout + p.stderr)
        # KLayout 0.30.8 has been seen to die with SIGSEGV while freeing its deep shape store after a deck has
        # finished (klayout_crash.log: db::DeepShapeStore destructor); the kit's script then exits 1 with
        # "exit status 11". That run is repeated once, from scratch; any other failure is reported as it is.
        if p.returncode == 0 or "exit status 11" not in p.stdout + p.stderr:
            break
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise LayoutError(f"DRC wrote no report (exit {p.returncode}); log {run_dir / 'drc.log'}")
    counts: dict = {}
    for db in dbs:
        for k, v in lyrdb_counts(db).items():
            counts[k] = counts.get(k, 0) + v
    if p.returncode != 0 and not counts:
        raise LayoutError(f"DRC exited {p.returncode} with no markers; log {run_dir / 'drc.log'}")
    return counts


@dataclass
class LvsResult:
    match: bool
    circuits: dict          # layout/schematic circuit pair -> status from the cross-reference
    log_verdict: str
    run_dir: Path
    reasons: dict = None    # why not: {"size": devices paired with other sizes, "net": nets unpaired or
                            # mismatched, "device": devices unpaired, "pin": pins unpaired}

    @property
    def kinds(self) -> set:
        return {k for k, v in (self.reasons or {}).items() if v}

    def summary(self) -> str:
        bad = {k: v for k, v in self.circuits.items() if v != "Match"}
        why = {k: v for k, v in (self.reasons or {}).items() if v}
        return ("LVS match" if self.match else "LVS MISMATCH") + (f": {bad}" if bad else "") + \
            (f" {why}" if why else "") + \
            f" (log: {self.log_verdict or 'no verdict line'}; {self.run_dir})"


def lvsdb_circuits(text: str) -> dict:
    """Circuit pairs of the .lvsdb cross-reference (its last `Z(` section, short format): lines
    ` X(LAYOUT SCHEMATIC STATUS` where STATUS 1 is a match (0 no match, X mismatch, W warning, S skipped);
    long-format files say `xref(` / `circuit(A B match`."""
    out = {}
    if "\nZ(" in text:
        xref = text.rsplit("\nZ(", 1)[1]
        for m in re.finditer(r"^ X\((\S+)\s+(\S+)\s+(\w+)", xref, re.M):
            out[f"{m.group(1)}/{m.group(2)}"] = "Match" if m.group(3) in ("1", "match") else m.group(3)
    elif "xref(" in text:
        xref = text.split("xref(", 1)[1]
        for m in re.finditer(r"\bcircuit\((\S+)\s+(\S+)\s+(\w+)", xref):
            out[f"{m.group(1)}/{m.group(2)}"] = "Match" if m.group(3) == "match" else m.group(3)
    return out


def lvsdb_reasons(text: str) -> dict:
    """Counts of the cross-reference's unmatched entries, by kind: a device paired but with other parameters
    (status W: a size error), a device/net/pin left unpaired or mismatched (status 0 or X, or `()` on one side:
    connectivity; a pin with `()` on one side counts even under status 1). Short format of the .lvsdb (N nets,
    P pins, D devices, X circuits)."""
    out = {"size": 0, "net": 0, "device": 0, "pin": 0}
    if "\nZ(" not in text:
        return out
    xref = text.rsplit("\nZ(", 1)[1]
    kind = {"N": "net", "P": "pin", "D": "device"}
    for m in re.finditer(r"^\s+([NPD])\((\S+)\s+(\S+)\s+(\w+)\)", xref, re.M):
        t, a, b, st = m.groups()
        if t == "D" and st == "W":
            out["size"] += 1
        elif st not in ("1", "W") or "(" in a or "(" in b:
            # `()` on one side is unpaired even where the status says 1: KLayout calls a circuit a match with
            # a pin of the schematic that the extracted child lost (its net reached by no parent shape)
            out[kind[t]] += 1
    return out


def lvs(gds: Path, netlist: Path, run_dir: Path | None, topcell: str,
        hung_after: float = runs.HUNG_LONG) -> LvsResult:
    """run_dir: a folder of this run alone (None: a new one, runs.new_dir); what it holds is removed first."""
    run_dir = _empty(run_dir if run_dir is not None else runs.new_dir(f"lvs-{topcell}"))
    cmd = [_python(), str(LVS_PY), f"--layout={Path(gds).resolve()}", f"--netlist={Path(netlist).resolve()}",
           f"--run_dir={run_dir.resolve()}", "--run_mode=deep", f"--topcell={topcell}"]
    p = runs.tool(cmd, run_dir, hung_after=hung_after, env_=_env(), what=f"LVS of {Path(gds).name}")
    log = p.stdout + p.stderr
    (run_dir / "lvs.log").write_text(log)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise LayoutError(f"LVS wrote no .lvsdb (exit {p.returncode}); log {run_dir / 'lvs.log'}")
    text = dbs[0].read_text()
    circuits = lvsdb_circuits(text)
    verdict = next((re.sub(r"\s*\|\s*", " ", ln.split("Outcome", 1)[1]).strip() for ln in log.splitlines()
                    if "Comparison mode:" in ln), "")
    ok = bool(circuits) and all(v == "Match" for v in circuits.values()) and verdict.startswith("Comparison mode: PASS")
    return LvsResult(ok, circuits, verdict, run_dir, lvsdb_reasons(text))


# ---------------------------------------------------------------- schematic netlist -> layout inputs
# The layout generators never copy a size: they read the schematic's netlist (xschem, parameters evaluated here),
# so a size changed in gen_*.py reaches the layout and the LVS reference together.
KINDS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "rhigh": "rhigh", "rppd": "rppd", "cap_cmim": "cmim",
         "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}   # lv: the SRAM macro (Lab 7)
TERMS = {"nmos": ("D", "G", "S", "B"), "pmos": ("D", "G", "S", "B"), "rhigh": ("P", "M", "B"),
         "rppd": ("P", "M", "B"), "cmim": ("top", "bot")}
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def _value(tok: str, params: dict) -> float:
    tok = tok.strip("{}'\"")
    if tok.upper() in params:
        return params[tok.upper()]
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(meg|[fpnumk]?)", tok, re.I)
    if not m:
        raise ValueError(f"cannot evaluate {tok!r} (parameters: {sorted(params)})")
    return float(m.group(1)) * (1e6 if m.group(2).lower() == "meg" else _SUFFIX[m.group(2).lower()])


def subckts(text: str) -> dict:
    """Every .subckt of an xschem netlist: {name: {pins, devices}}; a device is {name, kind, model, nets (by
    terminal), w, l (um), m, ng} or an instance {name, kind: 'inst', cell, nets (by the child's pins)}.
    Parameters are those of the subckt's own .param lines (xschem writes the SIZES block inside it)."""
    out, cur, body = {}, None, []
    lines = []
    for ln in text.splitlines():   # join continuation lines
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        s = ln.strip()
        if s.lower().startswith(".subckt"):
            tok = s.split()
            cur, body = tok[1], []
            out[cur] = {"pins": tok[2:], "raw": body}
        elif s.lower().startswith(".ends"):
            cur = None
        elif cur and s and not s.startswith("*"):
            body.append(s)
    for name, sc in out.items():
        params = {}
        for s in sc["raw"]:
            if s.lower().startswith(".param"):
                for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", s[6:]):
                    params[k.upper()] = _value(v, params)
        devs = []
        for s in sc.pop("raw"):
            if s[0] in ".":
                continue
            tok = s.split()
            pos = [t for t in tok[1:] if "=" not in t]
            kv = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
            model = pos[-1]
            if model in KINDS:
                kind = KINDS[model]
                d = {"name": tok[0][1:], "kind": kind, "model": model,
                     "nets": dict(zip(TERMS[kind], pos[:-1])),
                     "w": round(_value(kv["w"], params) * 1e6, 4), "l": round(_value(kv["l"], params) * 1e6, 4),
                     "m": int(round(_value(kv.get("m", "1"), params))), "ng": int(round(_value(kv.get("ng", "1"), params)))}
            elif model in out:
                d = {"name": tok[0], "kind": "inst", "cell": model,
                     "nets": dict(zip(out[model]["pins"], pos[:-1]))}
            else:
                raise ValueError(f"{name}: device {tok[0]} of unknown model {model}")
            devs.append(d)
        sc["devices"] = devs
    return out


def cdl(cells: dict, order: list | None = None) -> str:
    """The LVS reference (CDL) of parsed subcircuits, children before parents, sizes in um."""
    lines = []
    for name in order or list(cells)[::-1]:
        sc = cells[name]
        lines.append(f".SUBCKT {name} {' '.join(sc['pins'])}")
        for d in sc["devices"]:
            n = d["nets"]
            if d["kind"] in ("nmos", "pmos"):
                lines.append(f"M{d['name']} {n['D']} {n['G']} {n['S']} {n['B']} {d['model']} w={d['w']:g}u "
                             f"l={d['l']:g}u ng={d['ng']} m={d['m']}")
            elif d["kind"] in ("rhigh", "rppd"):
                lines.append(f"R{d['name']} {n['P']} {n['M']} {n['B']} {d['model']} w={d['w']:g}u l={d['l']:g}u "
                             f"m={d['m']} b=0")
            elif d["kind"] == "cmim":
                lines.append(f"C{d['name']} {n['top']} {n['bot']} cap_cmim w={d['w']:g}u l={d['l']:g}u m={d['m']}")
            else:
                lines.append(f"{d['name']} {' '.join(n[p] for p in cells[d['cell']]['pins'])} {d['cell']}")
        lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def block_inputs(block: str, out_dir: Path) -> dict:
    """Netlist blocks/<block>/xschem/<block>.sch and write the layout generator's input (<block>.json: every
    subcircuit with evaluated sizes) and the LVS reference (<block>.cdl) into out_dir."""
    import json
    from . import xsch
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    spice = xsch.netlist(env.REPO / "blocks" / block / "xschem" / f"{block}.sch", out_dir / "netlist")
    cells = subckts(spice.read_text())
    js = out_dir / f"{block}.json"
    js.write_text(json.dumps({"top": block, "cells": cells}, indent=1))
    c = out_dir / f"{block}.cdl"
    c.write_text(cdl(cells))
    return {"json": js, "cdl": c, "cells": cells}


def layout_dir(block: str) -> Path:
    """The product folder of `make layout` for a block (build/layout/<block>/): read by later steps (extraction,
    the post-layout benches); written only through `publish`."""
    return env.BUILD / "layout" / block


def build_block(block: str, out_dir: Path | None = None, gen_dir: Path | None = None, **vars) -> dict:
    """Schematic -> generator input -> GDS: {gds, cdl, json, meta}. gen_dir: a folder of generators
    (<block>_layout.py, a student's) used before blocks/*/layout/ for this block and its children.
    out_dir: a folder of the caller's (its own); default the product folder build/layout/<block>/, built in a run
    folder and published there (`publish`: each file renamed into place under the block's lock)."""
    import json
    if out_dir is None:
        dest = layout_dir(block)
        with runs.file_lock(env.BUILD / "locks" / f"layout-{block}"):    # one build of the product at a time
            r = build_block(block, runs.new_dir(f"layout-{block}"), gen_dir, **vars)
            publish(r["gds"].parent, dest, f"publish-layout-{block}")
        return {"gds": dest / f"{block}.gds", "cdl": dest / f"{block}.cdl", "json": dest / f"{block}.json",
                "meta": r["meta"]}
    out_dir = Path(out_dir).resolve()
    inp = block_inputs(block, out_dir)
    gen = env.REPO / "blocks" / block / "layout" / f"{block}_layout.py"
    if gen_dir:
        vars["gen_dir"] = Path(gen_dir).resolve()
        if (Path(gen_dir) / gen.name).exists():
            gen = Path(gen_dir).resolve() / gen.name
    klayout_script(gen, json=inp["json"], out=out_dir, **vars)
    return {"gds": out_dir / f"{block}.gds", "cdl": inp["cdl"], "json": inp["json"],
            "meta": json.loads((out_dir / f"{block}.layout.json").read_text())}


def layer_check(gds: Path, top: str, out: Path | None = None) -> list:
    """The guard-ring and sense-shield layer checks (igalo/lycheck.py): [{id, passed, message, figures}].
    out: the result file (default in a run folder of its own, never beside a GDS others may read)."""
    import json
    out = Path(out) if out is not None else runs.new_dir(f"lycheck-{top}") / f"{top}.layercheck.json"
    if out.exists():
        out.unlink()
    klayout_script(env.REPO / "igalo" / "lycheck.py", gds=gds, top=top, out=out)
    return json.loads(out.read_text())


# ---------------------------------------------------------------- verdicts (igalo/verdicts.py, issue 17)
# Every layout sign-off check of a block is one verdict, view 'layout', corner 'all' (a layout has no corner).
# DRC: the error count held against 0 (spec/layout_tech.yaml signoff drc_errors_max; there is no spec/ldo.yaml row
# for it); LVS: the exact match read from the .lvsdb (every circuit pair Match, nothing unpaired, no size
# difference) and the log's verdict; the layer checks (igalo/lycheck.py) pass or fail as they say. The area of the
# regulator is igalo/views.area_verdicts (the functions the datasheet and the LEF measure it with).
def drc_verdict(block: str, counts: dict, check: str) -> "verdicts.Verdict":
    from . import lytech, verdicts
    n = sum(counts.values())
    lim = float(lytech.table()["signoff"]["drc_errors_max"])
    rules = ", ".join(f"{k} {v}" for k, v in sorted(counts.items())[:8]) + (" ..." if len(counts) > 8 else "")
    return verdicts.Verdict(block, "drc", "all", "layout", n <= lim, float(n), lim, "max", check,
                            f"kit DRC, full deck without density: {n} error(s)" + (f" ({rules})" if counts else ""))


def lvs_verdict(block: str, result: "LvsResult", check: str) -> "verdicts.Verdict":
    from . import verdicts
    ok = bool(result.match) and not any((result.reasons or {}).values())
    return verdicts.Verdict(block, "lvs", "all", "layout", ok, None, None, "", check,
                            " ".join(result.summary().split())[:300])


def lvs_verdict_of_checks(block: str, checks: list, check: str) -> "verdicts.Verdict":
    """The LVS verdict from a Lab 5 grader's three LVS checks (lvs_match, lvs_sizes, lvs_connectivity): exact
    only when all three pass; a missing one is a failure."""
    from . import verdicts
    by = {c.id: c for c in checks}
    need = ("lvs_match", "lvs_sizes", "lvs_connectivity")
    missing = [k for k in need if k not in by]
    ok = not missing and all(by[k].passed for k in need)
    why = "; ".join(f"{k} {'PASS' if by[k].passed else 'FAIL'}: {by[k].message}" for k in need if k in by)
    return verdicts.Verdict(block, "lvs", "all", "layout", ok, None, None, "", check,
                            " ".join(((f"not run: {', '.join(missing)}; " if missing else "") + why).split())[:300])


def layer_verdicts(block: str, results: list, check: str, want=("guard_ring", "sense_shield")) -> list:
    """Verdicts of igalo/lycheck.py's results for a block: one per figure of `want`; a figure the check did not
    report is a failure (not measured)."""
    from . import verdicts
    by = {r["id"]: r for r in results}
    out = []
    for fid in want:
        r = by.get(fid)
        if r is None:
            out.append(verdicts.not_measured(block, fid, "all", "layout", check,
                                             f"the layer check reported no {fid} for {block}"))
        else:
            out.append(verdicts.Verdict(block, fid, "all", "layout", bool(r["passed"]), None, None, "", check,
                                        " ".join(str(r["message"]).split())[:300]))
    return out


# ---------------------------------------------------------------- command line (make layout, make layout-png)
BLOCKS = ["clk_booster", "clk_gen", "ea_miller", "sc_shifter", "ldo_pass", "ldo_nmos_db"]
LAYER_CHECKS = {"ea_miller": ("guard_ring",), "ldo_nmos_db": ("guard_ring", "sense_shield")}


def signoff(blocks: list | None = None) -> list:
    """Build, DRC, LVS and layer-check every block (the whole regulator last): rows of a report, with times (shown
    only: no verdict reads them)."""
    import time
    rows = []
    for b in blocks or BLOCKS:
        t0 = time.time()
        r = build_block(b)
        t1 = time.time()
        counts = drc(r["gds"], runs.new_dir(f"drc-{b}"))
        t2 = time.time()
        lv = lvs(r["gds"], r["cdl"], runs.new_dir(f"lvs-{b}"), b)
        t3 = time.time()
        lc = layer_check(r["gds"], b) if b in LAYER_CHECKS else []
        # the extent as the datasheet and the LEF measure it: the GDS top cell's bounding box (igalo/views.py)
        from . import views
        info = views.layout_info(r["gds"], b)
        bb = info["bbox"]
        vds = [drc_verdict(b, counts, "make layout"), lvs_verdict(b, lv, "make layout")]
        vds += layer_verdicts(b, lc, "make layout", LAYER_CHECKS[b]) if b in LAYER_CHECKS else []
        if b == views.BLOCK:
            vds += views.area_verdicts(info, "make layout")
        rows.append({"block": b, "w_um": bb[2] - bb[0], "h_um": bb[3] - bb[1],
                     "area_mm2": (bb[2] - bb[0]) * (bb[3] - bb[1]) * 1e-6,
                     "drc": counts, "lvs": lv.match, "lvs_reasons": lv.reasons, "layer": lc,
                     "verdicts": [asdict(v) for v in vds],
                     "t_build": t1 - t0, "t_drc": t2 - t1, "t_lvs": t3 - t2})
        print(f"{b}: {rows[-1]['w_um']:.2f} x {rows[-1]['h_um']:.2f} um = {rows[-1]['area_mm2']:.5f} mm2, "
              f"DRC {sum(counts.values())} errors ({t2 - t1:.0f} s), {lv.summary()} ({t3 - t2:.0f} s)"
              + "".join(f"; {c['id']} {'PASS' if c['passed'] else 'FAIL'}" for c in lc))
        for v in vds:
            print(f"  {'PASS' if v.passed else 'FAIL'} {'/'.join(v.key())}"
                  + ("" if v.value is None else f" = {v.value:.6g}")
                  + ("" if v.limit is None else f" (limit {v.sense} {v.limit:.6g})"))
    return rows


def main(argv=None) -> int:
    import argparse
    import json
    ap = argparse.ArgumentParser(prog="igalo.layout", description="layout generators, DRC, LVS, layer checks")
    ap.add_argument("what", choices=["build", "signoff", "png"])
    ap.add_argument("blocks", nargs="*")
    a = ap.parse_args(argv)
    if a.what == "build":
        for b in a.blocks or BLOCKS:
            print(b, build_block(b)["gds"])
        return 0
    if a.what == "png":   # small PNGs of each layout for the docs (committed; GDS never is)
        for b in a.blocks or BLOCKS:
            r = build_block(b)
            png = env.REPO / "blocks" / b / "docs" / f"{b}_layout.png"
            png.parent.mkdir(parents=True, exist_ok=True)
            tmp = runs.new_dir(f"png-{b}") / png.name
            klayout_script(env.REPO / "igalo" / "lyrender.py", gds=r["gds"], png=tmp, width=700)
            runs.write_atomic(png, tmp.read_bytes())      # whole or not at all
            print(png)
        return 0
    rows = signoff(a.blocks or None)
    out = runs.write_atomic(env.BUILD / "layout" / "signoff.json", json.dumps(rows, indent=1, default=str))
    # the verdicts, held against the unmet list (spec/unmet.yaml): a listed failure (the area) does not fail this
    # command, an unlisted one does; they go to the test run's ledger when run inside one (IGALO_VERDICTS)
    from . import unmet, verdicts
    vds = [verdicts.Verdict(**v) for r in rows for v in r["verdicts"]]
    try:
        unmet.assert_met(vds)
        ok = True
    except AssertionError as exc:
        print(exc)
        ok = False
    listed = [v for v in vds if not v.passed]
    print(f"layout sign-off: {'PASS' if ok else 'FAIL'} ({out})"
          + (f"; failing and listed in spec/unmet.yaml: {', '.join('/'.join(v.key()) for v in listed)}"
             if ok and listed else ""))
    return 0 if ok else 1


if __name__ == "__main__":
    import sys
    sys.exit(main())
