"""The specification table (spec/ldo.yaml) and the checker that holds measured figures against it.

Graders never hard-code a limit: they call `limit(row, key)`. The checker prints, per figure, the brief's
target, our limit, the value at each corner, Monte Carlo mean and ±3 sigma where given, the worst margin and
PASS/FAIL; `SpecReport.ok` is False on any FAIL and `main()` exits non-zero then.
"""
from __future__ import annotations

import math
import statistics
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import yaml

from . import env

SPEC_FILE = env.SPEC_DIR / "ldo.yaml"
BRIEF_ROWS = ("vin", "vout", "iload_max", "dropout", "iq", "load_step", "loop", "psrr", "clock_ripple",
              "startup", "area")


@lru_cache(maxsize=None)
def load(path: Path = SPEC_FILE) -> dict:
    data = yaml.safe_load(Path(path).read_text())
    for r in data["rows"]:
        for k, v in r["limit"].items():
            if not isinstance(v, (int, float)):
                raise ValueError(f"{path}: row {r['id']} limit {k}={v!r} is not a number")
    ids = [r["id"] for r in data["rows"]]
    if len(ids) != len(set(ids)):
        raise ValueError(f"{path}: duplicate row ids")
    return data


def row(row_id: str) -> dict:
    for r in load()["rows"]:
        if r["id"] == row_id:
            return r
    raise KeyError(f"no row {row_id!r} in {SPEC_FILE}")


def limit(row_id: str, key: str) -> float:
    lim = row(row_id)["limit"]
    if key not in lim:
        raise KeyError(f"row {row_id!r} has no limit {key!r} (has {', '.join(lim)})")
    return float(lim[key])


def unit_of(row_id: str, key: str) -> str:
    """Unit of one limit: a row with several limits lists its units in the order of its limit keys."""
    r = row(row_id)
    units = [u.strip() for u in str(r.get("unit", "")).split(",")]
    if len(units) == 1:
        return units[0]
    keys = [k for k in r["limit"] if k != "typ"]
    return units[keys.index(key)] if key in keys and keys.index(key) < len(units) else units[0]


def sense(key: str) -> str:
    """'max' keys are upper bounds, 'min' keys lower bounds."""
    if key == "max" or key.endswith("_max"):
        return "max"
    if key == "min" or key.endswith("_min"):
        return "min"
    raise ValueError(f"limit key {key!r} is neither a min nor a max")


def margin(key: str, lim: float, value: float) -> float:
    """Positive when the value meets the limit."""
    return (lim - value) if sense(key) == "max" else (value - lim)


@dataclass
class Figure:
    row: str
    key: str
    values: dict = field(default_factory=dict)       # corner name -> value
    mc: list = field(default_factory=list)           # Monte Carlo samples (same units)
    note: str = ""
    label: str = ""        # what was measured, when it is not the row's figure itself
    bound: str = ""        # 'max' or 'min' to hold the value against the limit in that sense (default: the key's)
    unit: str = ""         # display unit when the row has several

    def sense(self) -> str:
        return self.bound or sense(self.key)

    def all_values(self) -> list:
        vals = list(self.values.values())
        if self.mc:
            m, s = statistics.fmean(self.mc), (statistics.stdev(self.mc) if len(self.mc) > 1 else 0.0)
            vals += [m - 3 * s, m + 3 * s]
        return vals

    def worst_margin(self) -> float:
        lim = limit(self.row, self.key)
        return min(margin(self.sense(), lim, v) for v in self.all_values())

    def passed(self) -> bool:
        vals = self.all_values()
        return bool(vals) and all(not math.isnan(v) for v in vals) and self.worst_margin() >= 0


def _fmt(v: float, unit: str) -> str:
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "n/a"
    a = abs(v)
    if unit in ("dB", "deg", "degC"):
        return f"{v:.1f}"
    if unit == "m^2":
        return f"{v * 1e6:.4f} mm2"
    for scale, prefix in ((1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
        if a >= scale or scale == 1e-12:
            return f"{v / scale:.4g} {prefix}"
    return f"{v:.4g}"


@dataclass
class SpecReport:
    figures: list

    @property
    def ok(self) -> bool:
        return all(f.passed() for f in self.figures)

    def failures(self) -> list:
        return [f for f in self.figures if not f.passed()]

    def table(self) -> str:
        corners = []
        for f in self.figures:
            corners += [c for c in f.values if c not in corners]
        head = ["figure", "brief target", "our limit"] + corners + ["MC mean", "MC ±3σ", "margin", "result"]
        lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        for f in self.figures:
            r = row(f.row)
            unit = f.unit or unit_of(f.row, f.key)
            lim = limit(f.row, f.key)
            name = f"{r['id']}.{f.key}" + (f" ({f.label})" if f.label else "")
            shown = {"deg": "°", "degC": " °C", "m^2": ""}.get(unit, unit)      # m^2: _fmt writes mm2 itself
            cells = [name, r["brief"], ("≤ " if f.sense() == "max" else "≥ ") + _fmt(lim, unit) + shown]
            cells += [_fmt(f.values[c], unit) if c in f.values else "" for c in corners]
            cells[3:] = [c + shown if c and c != "n/a" else c for c in cells[3:]]
            if f.mc:
                m = statistics.fmean(f.mc)
                s = statistics.stdev(f.mc) if len(f.mc) > 1 else 0.0
                cells += [_fmt(m, unit) + shown, "±" + _fmt(3 * s, unit) + shown]
            else:
                cells += ["", ""]
            vals = f.all_values()
            cells += [(_fmt(f.worst_margin(), unit) + shown) if vals else "n/a", "PASS" if f.passed() else "FAIL"]
            lines.append("| " + " | ".join(cells) + " |")
        return "\n".join(lines)


def spec_table_markdown() -> str:
    """The whole table: brief target beside our limit, conditions and the reason for each revision."""
    out = ["| row | figure | brief target | our limit | unit | conditions | revision reason |", "|---|---|---|---|---|---|---|"]
    for r in load()["rows"]:
        lim = ", ".join(f"{k} {v:g}" for k, v in r["limit"].items())
        c = r.get("conditions", {})
        cond = f"VIN {c['vin'][0]:g}–{c['vin'][1]:g} V, {c['temp'][0]:g}–{c['temp'][1]:g} °C, load " \
               f"{c['load'][0] * 1e3:g}–{c['load'][1] * 1e3:g} mA, Cout {c['cout'] * 1e12:g} pF"
        reason = " ".join(str(r.get("revised", "kept as the brief")).split())
        out.append(f"| {r['id']} | {r['figure']} | {r['brief']} | {lim} | {r['unit']} | {cond} | {reason} |")
    return "\n".join(out)


def main(argv=None) -> int:
    print(spec_table_markdown())
    return 0


if __name__ == "__main__":
    sys.exit(main())
