"""The one list of figures not yet met (spec/unmet.yaml, issue 17), and its enforcement.

  python -m igalo.unmet --ledger DIR     hold a test run's verdicts (igalo/verdicts.py) against the list, print
                                         what is wrong, then the list itself (always the last output); exit 1 on
                                         any problem
  python -m igalo.unmet                  print the list only

A row names one (block, figure, corner, view) that is not met or not built, with the measured value (SI units,
or `not measured`), the limit from spec/, the margin, one line of reason, the issue that will close it (or
`none`), and `attempts`: what was tried for it, each {what, figure, commit} (an empty list where nothing was
tried yet). A row may also carry `analysis` (why it is out of reach) and `best` (the best figure reached).
The items of the brief that are not built (spec/brief_items.yaml, igalo/manifest.py) are rows too: the manifest's
verdicts join the run's ledger before the list is held against it. The list is enforced both ways; `check`
returns one problem for each of:
  - a check failed and its (block, figure, corner, view) is not in the list       (an unlisted failure)
  - a listed row passes now                                                       (remove the row)
  - a listed row names a figure that no check of this run measured or reported    (a row nobody holds)
  - a listed row's measured value or limit is not what the run measured / spec/ says   (a stale row)
`make release` refuses while the list holds a row, unless that row carries its analysis and at least
RELEASE_ATTEMPTS recorded attempts with the best figure (`release_blockers`).
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import yaml

from . import env, verdicts as vd

UNMET_FILE = env.SPEC_DIR / "unmet.yaml"
FIELDS = ("block", "figure", "corner", "view", "measured", "limit", "margin", "reason", "issue", "attempts")
OPTIONAL = ("analysis", "best")
ATTEMPT_FIELDS = ("what", "figure", "commit")
# a row may stand at a release only with its analysis and this many recorded attempts (the best figure beside it)
RELEASE_ATTEMPTS = 3
# a listed value may drift this much between runs (solver tolerance, a rerun on another machine) before the row
# must be rewritten; a real design change moves a figure by more
REL_TOL = 0.05


def load(path: Path = UNMET_FILE) -> list:
    data = yaml.safe_load(Path(path).read_text()) or {}
    rows = data.get("rows") or []
    seen = set()
    for k, r in enumerate(rows):
        missing = [f for f in FIELDS if f not in r]
        if missing:
            raise ValueError(f"{path}: row {k + 1} lacks {', '.join(missing)}")
        if r["view"] not in vd.VIEWS:
            raise ValueError(f"{path}: row {k + 1} view {r['view']!r} is not one of {vd.VIEWS}")
        if not str(r["reason"]).strip():
            raise ValueError(f"{path}: row {k + 1} has no reason")
        extra = set(r) - set(FIELDS) - set(OPTIONAL)
        if extra:
            raise ValueError(f"{path}: row {k + 1} has unknown fields {sorted(extra)}")
        if not isinstance(r["attempts"], list):
            raise ValueError(f"{path}: row {k + 1} attempts is not a list")
        for a in r["attempts"]:
            if not isinstance(a, dict) or set(a) != set(ATTEMPT_FIELDS) or not all(str(a[f]).strip() for f in a):
                raise ValueError(f"{path}: row {k + 1} attempt {a!r} is not {{{', '.join(ATTEMPT_FIELDS)}}}")
        for f in ("measured", "limit", "margin"):   # YAML 1.1 reads '1e-06' (no dot) as a string: a number here
            if isinstance(r[f], str) and r[f] not in ("not measured", "n/a"):
                try:
                    r[f] = float(r[f])
                except ValueError as exc:
                    raise ValueError(f"{path}: row {k + 1} {f} {r[f]!r} is neither a number nor "
                                     f"'not measured' / 'n/a'") from exc
        key = row_key(r)
        if key in seen:
            raise ValueError(f"{path}: row {vd.key_str(key)} listed twice")
        seen.add(key)
    return rows


def release_blockers(rows: list) -> list:
    """The rows that keep a release from being cut: every row, unless it carries its analysis (why it is out of
    reach), at least RELEASE_ATTEMPTS recorded attempts and the best figure reached (`best`)."""
    out = []
    for r in rows:
        n = len(r["attempts"])
        why = []
        if not str(r.get("analysis", "")).strip():
            why.append("no analysis")
        if n < RELEASE_ATTEMPTS:
            why.append(f"{n} of {RELEASE_ATTEMPTS} attempts recorded")
        if r.get("best") in (None, ""):
            why.append("no best figure")
        if why:
            out.append((r, "; ".join(why)))
    return out


def from_report(verdicts: list, report: str) -> list:
    """Verdicts read from a committed report, marked so (igalo/manifest.py REPORT_CHECK): they hold a row like any
    verdict, but do not count as measured by this run for the manifest's `live` items."""
    import dataclasses
    from .manifest import REPORT_CHECK
    return [v if v.check.startswith(REPORT_CHECK) else
            dataclasses.replace(v, check=f"{REPORT_CHECK}{report}: {v.check}") for v in verdicts]


def row_key(r: dict) -> tuple:
    return (str(r["block"]), str(r["figure"]), str(r["corner"]), str(r["view"]))


def _measured(r: dict):
    m = r["measured"]
    return None if m in (None, "not measured") else float(m)


def by_key(verdicts: list) -> dict:
    out: dict = {}
    for v in verdicts:
        out.setdefault(v.key(), []).append(v)
    return out


def worst(vs: list):
    """The verdict that decides a key: a failing one (the worst margin first), else any passing one."""
    fails = [v for v in vs if not v.passed]
    if not fails:
        return vs[0]
    return min(fails, key=lambda v: (v.measured, v.margin() if v.margin() is not None else -math.inf))


def check(verdicts: list, rows: list) -> list:
    """Problems (strings) of a run's verdicts against the list; empty when the list is exactly what fails."""
    got = by_key(verdicts)
    listed = {row_key(r): r for r in rows}
    problems = []
    for key, vs in sorted(got.items()):
        w = worst(vs)
        if not w.passed and key not in listed:
            problems.append(f"unlisted failure {vd.key_str(key)}: {_shown(w)} ({w.check}: {w.reason}); fix it, or "
                            f"add the row to {UNMET_FILE.name} with its reason")
    for key, r in listed.items():
        if key not in got:
            problems.append(f"listed row {vd.key_str(key)} names a figure that no check of this run measured or "
                            f"reported: correct the row or remove it")
            continue
        w = worst(got[key])
        if w.passed:
            problems.append(f"listed row {vd.key_str(key)} passes now ({_shown(w)}): remove it from "
                            f"{UNMET_FILE.name}")
            continue
        m = _measured(r)
        if (m is None) != (not w.measured):
            problems.append(f"listed row {vd.key_str(key)} says measured {r['measured']!r}, the run "
                            f"{'measured ' + _num(w.value) if w.measured else 'did not measure it'}: rewrite the row")
        elif m is not None and abs(m - w.value) > REL_TOL * max(abs(w.value), abs(m)):
            problems.append(f"listed row {vd.key_str(key)} says measured {m:.6g}, the run measured {w.value:.6g} "
                            f"(more than {REL_TOL * 100:g} % apart): rewrite the row")
        if w.limit is not None and (r["limit"] is None or not math.isclose(float(r["limit"]), w.limit,
                                                                             rel_tol=1e-9)):
            problems.append(f"listed row {vd.key_str(key)} says limit {r['limit']!r}, spec/ says {w.limit:.6g}")
    return problems


def _num(v) -> str:
    return "not measured" if v is None else f"{v:.6g}"


def _shown(v: vd.Verdict) -> str:
    if not v.measured:
        return "not measured" if v.sense or v.limit is not None else "FAIL"
    lim = "" if v.limit is None else f" against {'<=' if v.sense == 'max' else '>='} {v.limit:.6g}"
    return f"{v.value:.6g}{lim}"


def table(rows: list) -> str:
    if not rows:
        return "unmet: 0 rows"
    lines = [f"unmet: {len(rows)} rows (spec/unmet.yaml; no release while it holds one without its analysis and "
             f"{RELEASE_ATTEMPTS} recorded attempts)",
             "| block | figure | corner | view | measured | limit | margin | issue | attempts | reason |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r['block']} | {r['figure']} | {r['corner']} | {r['view']} | {_num(_measured(r))} | "
                     f"{'' if r['limit'] is None else r['limit']} | "
                     f"{'' if r['margin'] in (None, 'n/a') else r['margin']} | {r['issue']} | "
                     f"{len(r['attempts'])} | {r['reason']} |")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="igalo.unmet", description=__doc__.split("\n")[0])
    ap.add_argument("--ledger", type=Path, help="a test run's verdict folder (IGALO_VERDICTS)")
    ap.add_argument("--list", type=Path, default=UNMET_FILE)
    ap.add_argument("--manifest", type=Path, default=None, help="the brief's items (default spec/brief_items.yaml)")
    a = ap.parse_args(argv)
    rows = load(a.list)
    rc = 0
    if a.ledger is not None:
        from . import manifest
        got = vd.read_ledger(a.ledger) if a.ledger.is_dir() else []
        problems = [] if got else [f"no verdicts in {a.ledger}: the checks did not report"]
        try:                     # the brief's items, built or not, held like any figure (a garbled manifest fails)
            items = manifest.load(a.manifest or manifest.ITEMS_FILE)
            got = got + manifest.verdicts(items, ledger=got) if got else got
        except (manifest.ManifestError, OSError, KeyError, TypeError) as exc:
            problems.append(f"the brief's manifest cannot be read: {exc}")
        problems += check(got, rows) if got else []
        n_fail = sum(not worst(vs).passed for vs in by_key(got).values())
        print(f"\nsign-off verdicts: {len(by_key(got))} figures, {n_fail} not met, {len(rows)} listed")
        for p in problems:
            print(f"UNMET-LIST PROBLEM: {p}")
        rc = 1 if problems else 0
    print(table(rows))
    return rc


if __name__ == "__main__":
    sys.exit(main())


def assert_met(verdicts: list, path: Path = UNMET_FILE) -> list:
    """For tests: record the verdicts in this run's ledger and raise AssertionError naming every failing one that
    spec/unmet.yaml does not list (a listed failure is allowed here; the run's end holds the list both ways)."""
    verdicts = vd.record(verdicts)
    if not verdicts:
        raise AssertionError("no verdicts: the check reported nothing")
    listed = {row_key(r) for r in load(path)}
    bad = [v for v in verdicts if not v.passed and v.key() not in listed]
    if bad:
        raise AssertionError("failing and not in spec/unmet.yaml: " + "; ".join(
            f"{vd.key_str(v.key())} = {_shown(v)} ({v.check}: {v.reason})" for v in bad))
    return verdicts
