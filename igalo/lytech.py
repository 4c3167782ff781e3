"""The one accessor of layer numbers and design rules (table: spec/layout_tech.yaml).

  layer("Metal1")   -> (8, 0)
  rule("M1.b")      -> 0.18   the kit's value of the rule with that manual ID, read from the kit's own JSON
  choice("pitch")   -> 0.60   a project number, checked against the rules it must satisfy (check())

Pure Python + PyYAML so that both the project's Python and KLayout's embedded Python (the layout generators)
import it. Why a table: a generator that keeps a private layer map or retypes rule values drifts from the kit
(and from its neighbours); here a wrong value can only be wrong in one place.
"""
from __future__ import annotations

import json
import os
import re
from functools import lru_cache
from pathlib import Path

import yaml

TABLE = Path(__file__).resolve().parent.parent / "spec" / "layout_tech.yaml"


@lru_cache(maxsize=None)
def table() -> dict:
    return yaml.safe_load(TABLE.read_text())


@lru_cache(maxsize=None)
def _kit_rules() -> dict:
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    return json.loads((kit / table()["kit_rules"]).read_text())["drc_rules"]


def layer(name: str) -> tuple:
    return tuple(table()["layers"][name])


def rule(rule_id: str) -> float:
    """Value in um of a rule named by its manual ID (it must be listed in the table's `rules`)."""
    if rule_id not in table()["rules"]:
        raise KeyError(f"rule {rule_id} is not in {TABLE.name}: add it there with what it is")
    return float(_kit_rules()[rule_id.replace(".", "_")])


def choice(name: str) -> float:
    return float(table()["choices"][name]["value"])


def grid() -> float:
    return float(table()["grid"])


def check() -> list:
    """Every choice against the rule expression it names: [(choice, value, bound)] of the violations. A choice
    is a minimum (>= its expression) unless it says `max: true` (<=)."""
    bad = []
    for name, c in table()["choices"].items():
        env = {"wire": choice("wire")}
        expr = c["rule"]
        for tok in set(re.findall(r"[A-Za-z][A-Za-z0-9]*\.[A-Za-z0-9]+", expr)):
            env[tok.replace(".", "_")] = rule(tok)
            expr = expr.replace(tok, tok.replace(".", "_"))
        bound = eval(expr, {}, env)  # noqa: S307 (the project's own table)
        ok = c["value"] <= bound + 1e-9 if c.get("max") else c["value"] + 1e-9 >= bound
        if not ok:
            bad.append((name, c["value"], bound))
    return bad
