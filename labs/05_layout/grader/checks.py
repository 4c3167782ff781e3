"""Lab 5 grader: the student's layout generators, built with the kit's PCells from the schematic's sizes and
judged by the same sign-off the project's layouts get (limits: spec/layout_tech.yaml, section signoff).

Checks (id: what it proves):
  drc               ea_miller on the kit's full KLayout DRC deck (density and fill excepted): no error
  lvs_match         ea_miller extracted from the layout equals the schematic (kit LVS, deep mode); the kit's
                    run_lvs.py exits 0 on a mismatch, so the verdict is read from the .lvsdb and the log
  lvs_sizes         no device paired with other sizes (W, L, w/l of resistors and capacitors compared)
  lvs_connectivity  no net, device or pin left unpaired: shorts and opens
  guard_ring        layer check: a closed p+ ring on VSS around every device of the amplifier, in the block and in
                    the whole regulator
  sense_shield      layer check on the whole regulator: the VOUT sense wire from the load point to the divider
                    has grounded Metal2 shields on both sides over its whole length
The whole regulator's DRC, LVS and extraction are `make layout` (minutes; not part of this grader).
scope (planted faults): {checks: [...]} runs only the named steps (drc, lvs, ring, shield).
"""
from __future__ import annotations

from pathlib import Path

from igalo import layout, lytech, runs
from igalo.grading import Check


def run_checks(submission: Path, scope: dict | None = None) -> list[Check]:
    sub = Path(submission)
    want = set((scope or {}).get("checks") or ["drc", "lvs", "ring", "shield"])
    for f in ("ea_miller_layout.py", "ldo_nmos_db_layout.py"):
        if not (sub / f).exists():
            return [Check("runs", False, f"{sub / f} not found")]
    so = lytech.table()["signoff"]
    out_dir = runs.new_dir("grade05")     # this grade's layouts and DRC/LVS runs: never shared with another grade
    checks = []
    try:
        ea = layout.build_block("ea_miller", out_dir / "ea_miller", gen_dir=sub)
    except layout.LayoutError as exc:
        return [Check("runs", False, f"ea_miller_layout.py does not build: {exc}")]
    if "drc" in want:
        counts = layout.drc(ea["gds"], out_dir / "ea_miller" / "drc", hung_after=runs.HUNG_SHORT)
        n = sum(counts.values())
        checks.append(Check("drc", n <= so["drc_errors_max"],
                            f"ea_miller: {n} DRC errors (limit {so['drc_errors_max']})" +
                            (f": {dict(sorted(counts.items()))}" if counts else ", full deck without density"),
                            counts))
    if "lvs" in want:
        r = layout.lvs(ea["gds"], ea["cdl"], out_dir / "ea_miller" / "lvs", "ea_miller", hung_after=runs.HUNG_SHORT)
        why = r.reasons or {}
        checks.append(Check("lvs_match", r.match, f"ea_miller: {r.summary()}"))
        checks.append(Check("lvs_sizes", why.get("size", 0) <= so["lvs_size_errors_max"],
                            f"{why.get('size', 0)} device(s) paired with other sizes than the schematic's", why))
        conn = why.get("net", 0) + why.get("device", 0) + why.get("pin", 0)
        checks.append(Check("lvs_connectivity", conn <= so["lvs_connectivity_errors_max"] and
                            (r.match or why.get("size", 0) > 0),
                            f"{why.get('net', 0)} net(s), {why.get('device', 0)} device(s), {why.get('pin', 0)} "
                            "pin(s) unpaired or mismatched", why))
    if "ring" in want:
        res = layout.layer_check(ea["gds"], "ea_miller", out_dir / "ea_miller" / "layercheck.json")
        ring = [c for c in res if c["id"] == "guard_ring"]
        checks.append(Check("guard_ring", bool(ring) and all(c["passed"] for c in ring),
                            "ea_miller: " + "; ".join(c["message"] for c in ring)))
    if "shield" in want:
        try:
            top = layout.build_block("ldo_nmos_db", out_dir / "ldo_nmos_db", gen_dir=sub)
        except layout.LayoutError as exc:
            return checks + [Check("sense_shield", False, f"ldo_nmos_db_layout.py does not build: {exc}")]
        res = {c["id"]: c for c in layout.layer_check(top["gds"], "ldo_nmos_db",
                                                      out_dir / "ldo_nmos_db" / "layercheck.json")}
        sh = res.get("sense_shield")
        checks.append(Check("sense_shield", bool(sh and sh["passed"]),
                            sh["message"] if sh else "no sense line markers (SENSE_LOAD / SENSE_DIV) in the layout"))
        if "ring" in want:
            g = res.get("guard_ring")
            checks.append(Check("guard_ring_top", bool(g and g["passed"]),
                                "whole regulator: " + (g["message"] if g else "no ring check")))
    return checks
