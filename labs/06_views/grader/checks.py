"""Lab 6 grader: the regulator's hand-over views, judged against the transistor-level regulator and its layout.

Checks (id: what it proves):
  compiles      OpenVAF compiles the student's ldo_nmos_db.va (the module ldo_nmos_db_va) for ngspice's OSDI
  model_dc      with the project's fitted parameters (at the typical corner), the model's VOUT (no load, and its
                range over 0-20 mA and VIN 1.35-1.65 V), dropout at 20 mA, load and line regulation are each within
                their tolerance (igalo/ldo_model.py: TOLERANCE) of the transistor-level figures
                (blocks/ldo_nmos_db/model/transistor_results.json)
  model_loop    loop UGF and phase margin at 0, 2 and 20 mA (the Lab 2 probe at the gate, quasi-static)
  model_step    clocked run A on the model: load step 2 -> 20 mA undershoot and overshoot, settling; Iq and
                clock ripple at no load
  model_psrr    clocked run B on the model: PSRR at 10 kHz and 1 MHz, Iq, ripple and VOUT at 20 mA (at the typical
                corner; at the first corner whose transistor-level run B is in the results while the typical one's
                is not: see corner_of; PSRR is held at every corner, VIN 1.35 V included)
  lef           the LEF Magic writes from the regulator's layout with the student's pins.yaml agrees with the
                layout (extent, pin layers and positions), the symbol (names, directions) and the schematic
                (ports), and each pin's USE is the right one (VIN and VOUT power, VSS ground, VREF analog)
scope (planted faults): {checks: [...]} runs only the named groups (dc, loop, step, psrr, lef).
"""
from __future__ import annotations

import json
from pathlib import Path

from igalo import corners, ldo_model, runs, views
from igalo.grading import Check

CORNER = "tt"       # the lab's grading corner; tests/test_lab06.py holds the model at the other two


def corner_of(group: str, results: dict) -> str:
    """The corner a group is graded at: the typical one; run B's group, while the typical corner's run B is not
    in the committed results yet (make model-ref), at the first corner of the short set that has it."""
    if GROUPS[group][0] != "b" or "iq_full" in results[CORNER]:
        return CORNER
    return next((c.name for c in corners.corner_set("short") if "iq_full" in results.get(c.name, {})), CORNER)
GROUPS = {"model_dc": ("qs", ["vout_nl", "vout_min", "vout_max", "dropout", "load_reg", "line_reg"]),
          "model_loop": ("qs", ["ugf_0", "ugf_2m", "ugf_20m", "pm_0", "pm_2m", "pm_20m"]),
          "model_step": ("a", ["undershoot", "overshoot", "settle_rise", "settle_fall", "iq_light", "ripple_light",
                               "vout_light", "t_clk"]),
          "model_psrr": ("b", ["psrr_10k", "psrr_1M", "iq_full", "ripple_full", "vout_full"])}
USES = {"VIN": "POWER", "VOUT": "POWER", "VSS": "GROUND", "VREF": "ANALOG"}


def run_checks(submission: Path, scope: dict | None = None) -> list[Check]:
    sub = Path(submission)
    want = set((scope or {}).get("checks") or ["dc", "loop", "step", "psrr", "lef"])
    checks = []
    va, pins = sub / "ldo_nmos_db.va", sub / "pins.yaml"
    for f in (va, pins):
        if not f.exists():
            return [Check("runs", False, f"{f} not found")]
    tag = f"grade06-{abs(hash(str(sub.resolve()))) % 10**8}"
    groups = [g for g in GROUPS if g.split("_")[1] in want]
    if groups:
        try:
            ldo_model.compile_model(va)
            checks.append(Check("compiles", True, "openvaf compiled ldo_nmos_db.va"))
        except runs.Hung:       # a hung run is an error of the run, never a FAIL of the submission
            raise
        except RuntimeError as exc:
            return checks + [Check("compiles", False, str(exc)[-600:])]
        results = json.loads(ldo_model.RESULTS.read_text())["corners"]
        params = ldo_model.load_params()
        by_corner = {}
        for g in groups:
            by_corner.setdefault(corner_of(g, results), []).append(g)
        rows_of = {}
        for cn, gs in by_corner.items():
            c = corners.corner(cn)
            parts = tuple(sorted({GROUPS[g][0] for g in gs}))
            try:
                model = ldo_model.model_figures(ldo_model._clean(params[cn]), c, tag, parts=parts, va=va)
            except runs.Hung:
                raise
            except Exception as exc:   # a model that does not simulate fails every group it was asked for
                checks += [Check(g, False, f"the model does not simulate: {type(exc).__name__}: {str(exc)[:400]}")
                           for g in gs]
                continue
            rows_of.update({g: ({r[0]: r for r in ldo_model.compare(model, results[cn], c)}, c) for g in gs})
        for g in groups:
            if g not in rows_of:
                continue
            rows, c = rows_of[g]
            keys = GROUPS[g][1]
            # a figure of the group is held at the grading corner (ok True); out of tolerance, not measured on
            # either side (no error: ldo_model.compare) or shown only (ok None) all fail the group
            missing = [k for k in keys if k not in rows or rows[k][3] != rows[k][3]]
            bad = [f"{k}: transistor {rows[k][1]:.4g}, model {rows[k][2]:.4g}, {rows[k][5]}" for k in keys
                   if k in rows and k not in missing and rows[k][4] is not True]
            checks.append(Check(g, not bad and not missing,
                                "; ".join(bad + [f"{k}: not measured" + (f" ({rows[k][5]})" if k in rows else "")
                                                 for k in missing]) or
                                f"{len(keys)} figures within tolerance of the transistor level at {c.label()}: " +
                                ", ".join(f"{k} {rows[k][5].split(' (tol')[0]}" for k in keys),
                                {k: rows[k][2] for k in keys if k in rows}))
    if "lef" in want:
        work = runs.new_dir("grade06-lef")      # this grade's layout and LEF: never shared with another grade
        gds = views.build_layout(work / "layout")
        info = views.layout_info(gds)
        lef = work / "ldo_nmos_db.lef"
        try:
            views.write_lef(gds, lef, pins=pins, info=info)
            bad = views.check(lef, info, pins=pins)
            table = views.pin_table(pins)
            bad += [f"{n}: use {str(table.get(n, {}).get('use')).upper()}, a {u.lower()} pin"
                    for n, u in USES.items() if str(table.get(n, {}).get("use", "")).upper() != u]
        except runs.Hung:
            raise
        except (RuntimeError, ValueError, KeyError, AttributeError) as exc:
            bad = [f"no LEF: {type(exc).__name__}: {exc}"]
        checks.append(Check("lef", not bad, "; ".join(bad) or
                            f"LEF agrees with the layout ({info['bbox'][2] - info['bbox'][0]:.2f} x "
                            f"{info['bbox'][3] - info['bbox'][1]:.2f} um, pins "
                            f"{', '.join(sorted(info['pins']))}), the symbol and the schematic"))
    return checks
