"""One place for every sign-off verdict (issue 17).

A verdict is one (block, figure, corner, view) with its measured value, the limit it was held against (from
spec/), and PASS or FAIL. A figure that was not measured is a verdict too: FAIL, value None ("not measured").
Every sign-off check reports here: the spec checker's figures (`from_figure`), a grader run on a reference
(`from_checks`), DRC / LVS / layer checks, pattern tests, model tolerances, Liberty checks, and the figures of
the committed reports (each report carries its verdicts in a section that `parse_section` reads back; the report
digest test, igalo/reports.py, makes sure that section belongs to the present design).

The ledger of one test run is a folder (IGALO_VERDICTS, made anew by `make test`); each process appends to a
file of its own (<pid>.jsonl), so no two processes ever write one file. `igalo.unmet` reads the folder at the end
and holds it against spec/unmet.yaml. Outside a test run (IGALO_VERDICTS unset) recording does nothing: the
verdicts are still returned to the caller.

Views: `schematic` (simulated from the reference schematic), `layout` (DRC, LVS, layer checks, area),
`extracted` (re-simulated after parasitic extraction), `model` (the behavioural model against the transistor
level), `reference` (a lab's grader on its hidden reference), `liberty` (a .lib view), `brief` (an item of the
brief built or not built: spec/brief_items.yaml, igalo/manifest.py).
"""
from __future__ import annotations

import json
import math
import os
import statistics
import threading
from dataclasses import asdict, dataclass  # noqa: F401 (asdict: the ledger format)
from pathlib import Path

VIEWS = ("schematic", "layout", "extracted", "model", "reference", "liberty", "brief")
LEDGER_ENV = "IGALO_VERDICTS"
_LOCK = threading.Lock()


@dataclass(frozen=True)
class Verdict:
    block: str
    figure: str
    corner: str
    view: str
    passed: bool
    value: float | None = None       # SI units; None: not measured, or not a number (see reason)
    limit: float | None = None       # the limit held against, read from spec/
    sense: str = ""                  # 'max' (value <= limit), 'min' (value >= limit) or '' (a pass/fail check)
    check: str = ""                  # the check that produced it
    reason: str = ""                 # one line: why it failed, or what was measured

    def __post_init__(self):
        if self.view not in VIEWS:
            raise ValueError(f"verdict view {self.view!r} is not one of {VIEWS}")
        for k in ("block", "figure", "corner"):
            v = getattr(self, k)
            if not v or "|" in v or v != v.strip():
                raise ValueError(f"verdict {k} {v!r}: empty, padded or holding '|'")
        if self.passed and self.value is not None and isinstance(self.value, float) and math.isnan(self.value):
            raise ValueError(f"{self.key()}: a NaN value cannot pass")

    def key(self) -> tuple:
        return (self.block, self.figure, self.corner, self.view)

    @property
    def measured(self) -> bool:
        return self.value is not None and not (isinstance(self.value, float) and math.isnan(self.value))

    def margin(self) -> float | None:
        if not self.measured or self.limit is None or not self.sense:
            return None
        return (self.limit - self.value) if self.sense == "max" else (self.value - self.limit)


def key_str(key: tuple) -> str:
    return "/".join(key)


# ------------------------------------------------------------------------------------------------- makers
def held(block: str, figure: str, corner: str, view: str, value, limit: float, sense: str, check: str,
         reason: str = "") -> Verdict:
    """A measured number against a limit; None or NaN is 'not measured' and fails."""
    if sense not in ("max", "min"):
        raise ValueError(f"sense {sense!r}")
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return Verdict(block, figure, corner, view, False, None, float(limit), sense, check,
                       reason or "not measured")
    value = float(value)
    ok = value <= limit if sense == "max" else value >= limit
    return Verdict(block, figure, corner, view, bool(ok), value, float(limit), sense, check, reason)


def not_measured(block: str, figure: str, corner: str, view: str, check: str, reason: str,
                 limit: float | None = None, sense: str = "") -> Verdict:
    return Verdict(block, figure, corner, view, False, None, limit, sense, check, reason)


def from_figure(fig, block: str, view: str, check: str, corners: list | None = None) -> list:
    """The verdicts of one spec.Figure: one per corner value, one for the Monte Carlo (mean ± 3 sigma, the worse
    side, corner 'mc'), and 'not measured' for every corner of `corners` that has no value."""
    from . import spec
    lim = spec.limit(fig.row, fig.key)
    sense = fig.sense()
    name = f"{fig.row}.{fig.key}"
    out = [held(block, name, cn, view, v, lim, sense, check, fig.label) for cn, v in fig.values.items()]
    for cn in corners or []:
        if cn not in fig.values:
            out.append(not_measured(block, name, cn, view, check, "not measured at this corner", lim, sense))
    if fig.mc:
        m = statistics.fmean(fig.mc)
        s = statistics.stdev(fig.mc) if len(fig.mc) > 1 else 0.0
        worst = m + 3 * s if sense == "max" else m - 3 * s
        out.append(held(block, name, "mc", view, worst, lim, sense, check,
                        f"mean {'+' if sense == 'max' else '-'} 3 sigma over {len(fig.mc)} seeds"))
    if not out:
        out.append(not_measured(block, name, "all", view, check, "no value at any corner", lim, sense))
    return out


def from_checks(checks: list, block: str, view: str, corner: str, check: str) -> list:
    """Grader checks (igalo.grading.Check): one verdict each, figure = the check's id."""
    return [Verdict(block, c.id, corner, view, bool(c.passed), None, None, "", check,
                    " ".join(str(c.message).split())[:300]) for c in checks]


# ------------------------------------------------------------------------------------------------- ledger
def ledger_dir() -> Path | None:
    d = os.environ.get(LEDGER_ENV)
    return Path(d) if d else None


def record(verdicts: list) -> list:
    """Append to this run's ledger (no-op outside a test run); returns the verdicts."""
    verdicts = list(verdicts)
    d = ledger_dir()
    if d is None or not verdicts:
        return verdicts
    d.mkdir(parents=True, exist_ok=True)
    with _LOCK, open(d / f"{os.getpid()}.jsonl", "a") as fh:
        for v in verdicts:
            fh.write(json.dumps(asdict(v)) + "\n")
    return verdicts


def read_ledger(d: Path) -> list:
    out = []
    for f in sorted(Path(d).glob("*.jsonl")):
        for ln in f.read_text().splitlines():
            if ln.strip():
                out.append(Verdict(**json.loads(ln)))
    return out


# ------------------------------------------------------------------------------- the section of a report
SECTION = "## Verdicts"
_HEAD = "| block | figure | corner | view | value | limit | sense | verdict | check | reason |"


def _value_cell(v: Verdict) -> str:
    """The value column: the number; 'not measured' where a held figure has none; empty for a pass/fail check."""
    if v.value is not None:
        return f"{v.value:.6g}"
    return "not measured" if (v.sense or not v.passed) else ""


def render_section(verdicts: list) -> str:
    """The report's verdict section: every figure it measured (or did not), machine-read by CI (values in SI)."""
    lines = [SECTION, "", "Read by CI (`igalo/verdicts.py`): every figure of this report, values and limits in SI "
             "units; a figure that was not measured is a FAIL.", "", _HEAD, "|" + "---|" * 10]
    for v in verdicts:
        lines.append(f"| {v.block} | {v.figure} | {v.corner} | {v.view} | {_value_cell(v)} | "
                     f"{'' if v.limit is None else f'{v.limit:.6g}'} | {v.sense} | {'PASS' if v.passed else 'FAIL'} "
                     f"| {v.check} | {v.reason.replace('|', '/')} |")
    return "\n".join(lines) + "\n"


def parse_section(text: str, where: str = "report") -> list:
    """The verdicts of a report's section; a report without one, or a malformed row, is an error."""
    if SECTION not in text:
        raise ValueError(f"{where}: no '{SECTION}' section")
    body = text.split(SECTION, 1)[1]
    lines = body.splitlines()
    try:
        start = lines.index(_HEAD) + 2
    except ValueError as exc:
        raise ValueError(f"{where}: verdict section without its header") from exc
    out = []
    for ln in lines[start:]:
        if not ln.startswith("|"):
            break
        c = [x.strip() for x in ln.strip().strip("|").split("|")]
        if len(c) != 10 or c[7] not in ("PASS", "FAIL"):
            raise ValueError(f"{where}: malformed verdict row {ln!r}")
        val = None if c[4] in ("not measured", "") else float(c[4])
        v = Verdict(c[0], c[1], c[2], c[3], c[7] == "PASS", val, float(c[5]) if c[5] else None, c[6], c[8], c[9])
        if v.margin() is not None and (v.margin() >= 0) != v.passed:
            raise ValueError(f"{where}: {key_str(v.key())} says {c[7]} but {c[4]} against {c[6]} {c[5]} "
                             f"does not")
        if v.passed and not v.measured and v.sense:
            raise ValueError(f"{where}: {key_str(v.key())} passes without a value")
        out.append(v)
    if not out:
        raise ValueError(f"{where}: verdict section is empty")
    return out
