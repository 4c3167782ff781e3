"""The brief's items, each reported built or not built to the verdict ledger (issue 35).

spec/brief_items.yaml lists everything the brief asks the project to build: each lab's template, reference, grader
and faults, each planted fault of the brief with the checks it must fail, CI's short form at three corners, DRC and
LVS of every layout in CI, CI's 60 minutes, the Monte Carlo, the hand-over views. Each item becomes one verdict
(a lab: one per part): block `brief`, view `brief`, corner `all`, figure = the item's id. A verdict that fails is
held against spec/unmet.yaml like any figure, so the one list holds what is not built beside what is not met.

  python -m igalo.manifest           every item that needs no test run, with its verdict (exit 1 on a garbled
                                     manifest)

`verdicts(items, ledger)` is what `python -m igalo.unmet --ledger DIR` calls at the end of `make test`: the kinds
`table` and `live` read that run's ledger (a verdict read from a committed report is marked so, REPORT_CHECK, and
does not count as measured by the run). A manifest that does not parse, an unknown kind or field, an item without
its fields: a ManifestError, never an item skipped.
"""
from __future__ import annotations

import ast
import sys
from pathlib import Path

import yaml

from . import corners, env, verdicts as vd

ITEMS_FILE = env.SPEC_DIR / "brief_items.yaml"
BLOCK, VIEW, CORNER = "brief", "brief", "all"
# a verdict whose check starts so was read from a committed report (reports.report_verdicts and friends), not
# measured by this run
REPORT_CHECK = "report "
LAB_PARTS = ("template", "reference", "grader", "faults")
KINDS = {          # kind -> the fields it needs beside id, brief and kind
    "lab": ("lab", "parts"),
    "fault": ("in", "expect"),
    "ci_scope": ("lab", "parts", "clocked"),
    "table": ("block", "rows", "corners", "views", "live"),
    "live": ("blocks", "figures", "view"),
    "ci_time": ("file", "cores", "limit_s", "with"),
    "files": ("paths",),
    "mc": ("runs_ci", "block", "figures"),
}
LEDGER_KINDS = ("table", "live", "mc", "ci_time")


class ManifestError(ValueError):
    pass


def load(path: Path = ITEMS_FILE) -> list:
    """The items, each checked for its kind's fields (no more, no fewer); ids unique."""
    try:
        data = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as exc:
        raise ManifestError(f"{path}: cannot be read: {exc}") from exc
    if not isinstance(data, dict) or not isinstance(data.get("items"), list) or not data["items"]:
        raise ManifestError(f"{path}: no `items` list")
    seen = set()
    for k, it in enumerate(data["items"]):
        where = f"{path}: item {k + 1}"
        if not isinstance(it, dict):
            raise ManifestError(f"{where} is not a mapping")
        for f in ("id", "kind", "brief"):
            if not str(it.get(f, "")).strip():
                raise ManifestError(f"{where} has no {f}")
        if it["kind"] not in KINDS:
            raise ManifestError(f"{where} ({it['id']}): unknown kind {it['kind']!r} (one of {', '.join(KINDS)})")
        want = set(KINDS[it["kind"]]) | {"id", "kind", "brief"}
        if set(it) != want:
            raise ManifestError(f"{where} ({it['id']}): fields {sorted(set(it) ^ want)} are "
                                f"{'missing' if want - set(it) else 'not of its kind'}")
        if it["id"] in seen:
            raise ManifestError(f"{where}: id {it['id']} twice")
        seen.add(it["id"])
        if it["kind"] == "lab" and not set(it["parts"]) <= set(LAB_PARTS):
            raise ManifestError(f"{where} ({it['id']}): parts are {LAB_PARTS}")
    return data["items"]


def _v(fig: str, ok: bool, reason: str, value=None, limit=None, sense: str = "") -> vd.Verdict:
    return vd.Verdict(BLOCK, fig, CORNER, VIEW, bool(ok), value, limit, sense, "igalo.manifest",
                      " ".join(reason.split())[:400])


# ----------------------------------------------------------------------------------------- static kinds
def _lab(it: dict) -> list:
    from . import grading, student
    hits = sorted(env.LABS.glob(f"{it['lab']}_*"))
    if not hits:
        return [_v(f"{it['id']}.{p}", False, f"no folder labs/{it['lab']}_*") for p in it["parts"]]
    lab = hits[0]
    cfg = grading.lab_config(lab)
    ref, files = cfg["reference"], cfg["files"]
    out = []
    for part in it["parts"]:
        fig = f"{it['id']}.{part}"
        if part == "reference":
            missing = [f for f in files if not (ref / f).is_file()]
            where = ref.relative_to(env.REPO)
            why = (f"no folder {where}" if not ref.is_dir() else f"missing {', '.join(missing)}" if missing else
                   "no submission files" if not files else "")
            out.append(_v(fig, not why, f"no hidden reference: {why}" if why else
                          f"{len(files)} submission files in {where}"))
        elif part == "template":
            regions = 0
            for f in files:
                p = ref / f
                if p.is_file():
                    regions += sum(1 for ln in p.read_text().splitlines() if student.BEGIN.match(ln))
            out.append(_v(fig, regions > 0, f"{regions} solution regions cut from the reference by igalo/student.py"
                          if regions else "no solution region in a reference file: no student template"))
        elif part == "grader":
            g = lab / "grader" / "checks.py"
            ok = g.is_file() and any(isinstance(n, ast.FunctionDef) and n.name == "run_checks"
                                     for n in ast.parse(g.read_text()).body)
            out.append(_v(fig, ok, "grader/checks.py defines run_checks" if ok else
                          "no grader/checks.py with run_checks"))
        else:
            out.append(_faults_part(fig, lab))
    return out


def _faults_part(fig: str, lab: Path) -> vd.Verdict:
    f = lab / "faults" / "faults.yaml"
    if not f.is_file():
        return _v(fig, False, "no faults/faults.yaml: no planted wrong solution")
    try:
        faults = (yaml.safe_load(f.read_text()) or {}).get("faults") or []
    except yaml.YAMLError as exc:
        return _v(fig, False, f"faults.yaml does not parse: {exc}")
    bad = [str(x.get("name", k)) for k, x in enumerate(faults)
           if not (isinstance(x, dict) and x.get("name") and x.get("why") and x.get("expect"))]
    ok = bool(faults) and not bad
    return _v(fig, ok, f"{len(faults)} planted faults" if ok else
              ("no planted fault" if not faults else f"faults without name, why or expect: {', '.join(bad)}"))


def _lab_faults(nn: str) -> dict:
    """{name: fault} of lab NN (grading.load_faults); a lab without a folder or a faults file plants none."""
    from . import grading
    if not any(env.LABS.glob(f"{nn}_*")):
        return {}
    try:
        return {x["name"]: x for x in grading.load_faults(nn)}
    except FileNotFoundError:
        return {}


def _fault(it: dict) -> list:
    bad, good = [], []
    for w in it["in"]:
        fl = _lab_faults(w["lab"]).get(w["name"])
        if fl is None:
            bad.append(f"lab {w['lab']} plants no fault {w['name']}")
            continue
        short = sorted(set(it["expect"]) - set(fl.get("expect") or []))
        if short:
            bad.append(f"lab {w['lab']} {w['name']} expects {sorted(fl.get('expect') or [])}, not {short}")
        else:
            good.append(f"lab {w['lab']} {w['name']}")
    return [_v(it["id"], not bad, "; ".join(bad) if bad else f"planted, expecting {it['expect']}: "
               + ", ".join(good))]


def _ci_scope(it: dict) -> list:
    from . import grading
    mod = grading.load_module(grading.lab_dir(it["lab"]) / "grader" / "checks.py", f"manifest_lab{it['lab']}")
    scope = getattr(mod, "CI_SCOPE", None)
    if not isinstance(scope, dict):
        return [_v(it["id"], False, f"lab {it['lab']}'s grader has no CI_SCOPE")]
    miss = [f"part {p} not run" for p in it["parts"] if p not in scope.get("parts", [])]
    for run, cset in it["clocked"].items():
        have = set((scope.get("clocked") or {}).get(run) or [])
        want = [c.name for c in corners.corner_set(cset)]
        lost = [c for c in want if c not in have]
        if lost:
            miss.append(f"clocked run {run} not at {', '.join(lost)}")
    return [_v(it["id"], not miss, "; ".join(miss) if miss else f"CI_SCOPE runs {it['parts']} and every "
               f"clocked run at its corners")]


def _ci_time(it: dict, done: dict) -> list:
    """The last recorded run on `cores` cores against limit_s; it fails too while an item of `with` (what CI must
    hold within that time) is not built, since a CI without it is not the CI the brief times."""
    f = env.REPO / it["file"]
    if not f.is_file():
        return [_v(it["id"], False, f"no {it['file']}: no recorded CI run", None, float(it["limit_s"]), "max")]
    rows = (yaml.safe_load(f.read_text()) or {}).get("runs") or []
    mine = [r for r in rows if int(r.get("cores", 0)) == int(it["cores"])]
    if not mine:
        return [_v(it["id"], False, f"no CI run on {it['cores']} cores recorded in {it['file']}", None,
                   float(it["limit_s"]), "max")]
    r = mine[-1]
    v = vd.held(BLOCK, it["id"], CORNER, VIEW, float(r["wall_s"]), float(it["limit_s"]), "max", "igalo.manifest",
                f"last run on {it['cores']} cores: {r['commit']}, {r['result']} ({r['how']}; {r['where']})")
    lacking = [w for w in it["with"] if not (w in done and done[w].passed)]
    if lacking:
        import dataclasses
        v = dataclasses.replace(v, passed=False, reason=f"that CI lacks {', '.join(lacking)} (not built); "
                                + v.reason)
    return [v]


def _files(it: dict) -> list:
    miss = [p for p in it["paths"] if not any(q.is_file() for q in env.REPO.glob(p))]
    return [_v(it["id"], not miss, f"missing: {', '.join(miss)}" if miss else f"{len(it['paths'])} paths present")]


# ----------------------------------------------------------------------------------------- ledger kinds
def _live(v: vd.Verdict) -> bool:
    return not v.check.startswith(REPORT_CHECK)


def _table(it: dict, got: list) -> list:
    names = [c.name for c in corners.corner_set(it["corners"])]
    have = {(v.figure.split(".")[0], v.corner, v.view) for v in got
            if v.block == it["block"] and (_live(v) or not it["live"])}
    miss = [f"{r}@{c}/{vw}" for vw in it["views"] for r in it["rows"] for c in names if (r, c, vw) not in have]
    what = "measured by this run" if it["live"] else "reported"
    return [_v(it["id"], not miss, f"no verdict {what} for {len(miss)} of "
               f"{len(it['rows']) * len(names) * len(it['views'])} row/corner/view: {', '.join(miss)}" if miss else
               f"every row at {', '.join(names)} {what}")]


def _live_kind(it: dict, got: list) -> list:
    have = {(v.block, v.figure) for v in got if v.view == it["view"] and _live(v)}
    miss = [f"{b} {f}" for b in it["blocks"] for f in it["figures"] if (b, f) not in have]
    return [_v(it["id"], not miss, f"not run in CI: {', '.join(miss)}" if miss else
               f"{', '.join(it['figures'])} of every block run in CI")]


def _mc(it: dict, got: list) -> list:
    mc = corners.mc_settings()
    why = []
    if int(mc.get("runs_ci", 0)) != int(it["runs_ci"]):
        why.append(f"spec/corners.yaml runs_ci is {mc.get('runs_ci')}, not {it['runs_ci']}")
    if not int(mc.get("runs_long", 0)) > int(it["runs_ci"]):
        why.append("no longer run for `make mc`")
    mk = (env.REPO / "Makefile").read_text()
    if "\nmc:" not in mk:
        why.append("no `mc` target in the Makefile")
    have = {v.figure for v in got if v.block == it["block"] and v.corner == "mc"}
    why += [f"no Monte Carlo verdict of {f}" for f in it["figures"] if f not in have]
    return [_v(it["id"], not why, "; ".join(why) or f"{it['runs_ci']} fixed seeds in CI, {mc['runs_long']} in "
               f"`make mc`; {len(it['figures'])} figures held over them")]


STATIC = {"lab": _lab, "fault": _fault, "ci_scope": _ci_scope, "files": _files}
LEDGER = {"table": _table, "live": _live_kind, "mc": _mc}     # and ci_time, last (it reads the others)


def verdicts(items: list | None = None, ledger: list | None = None) -> list:
    """One verdict per item (per part for a lab). `ledger`: the run's verdicts, for the ledger kinds; None leaves
    those items out (python -m igalo.manifest), [] reports them as not measured by any check."""
    items = load() if items is None else items
    out = []
    for it in items:
        if it["kind"] in STATIC:
            out += STATIC[it["kind"]](it)
        elif ledger is not None and it["kind"] != "ci_time":
            out += LEDGER[it["kind"]](it, ledger)
    done = {v.figure: v for v in out}
    for it in items:                 # last: a CI time holds only with the items it names built
        if it["kind"] == "ci_time" and ledger is not None:
            out += _ci_time(it, done)
    return out


def main(argv=None) -> int:
    items = load()
    for v in verdicts(items):
        print(f"{'built    ' if v.passed else 'NOT BUILT'} {v.figure}: {v.reason}")
    print(f"({sum(1 for it in items if it['kind'] in LEDGER_KINDS)} items read a test run's ledger: "
          f"`make test` holds them)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
