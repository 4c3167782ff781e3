"""Lab 8 grader: the student's bitcell (sram16x16.spice, carried from Lab 7) through the butterfly, write-trip and
retention benches of igalo/sram_char.py, and the student's extraction functions (cellchar.py) against the
harness's on the same curves. Limits: spec/sram.yaml `characterization.limits`.

Checks (id: physics):
  devices    only sg13_lv_nmos / sg13_lv_pmos inside the macro (Lab 7's check)
  extract    the student's largest_square, trip_level and retention_voltage agree with the harness (EXTRACT_TOL)
             on the student's own simulated curves and on made-up curves: ideal inverters (SNM = VDD/2 minus
             the finite-gain loss), a pair of gain 0.5 (one stable state: SNM 0), a skewed pair
  hold_snm   hold static noise margin at every corner and VDD, and mean - 3 sigma of the mismatch MC
  read_snm   the same with the word line on and the bitlines at VDD: falls when the access device is strong
             against the pull-down (cell ratio), the read flips the cell
  bl_trip    the bitline level at which a write flips the cell: falls to 0 when the pull-up PMOS is strong
             against the access device (pull-up ratio), the driver cannot write
  wl_trip    the word-line level at which a write flips the cell, as a fraction of VDD
  drv        data-retention voltage (nominal devices at each corner, worst MC sample), printed beside the
             regulator's VOUT lower limit (spec/ldo.yaml)

CI runs the short form (spec corners, the 30-run MC at spec mc_corners); a fault's `scope` narrows it
({corners: [...], mc: false}) to what catches it.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from igalo import grading, ngspice, runs, sram_char
from igalo.grading import Check

EXTRACT_TOL = 3e-3   # V: the harness (rotated-axis difference, 4001 points) and an independent corner search
                     # (400 x 1201 grid) agree within 1 mV on the reference's curves; 3 mV is the grids' resolution
                     # with a margin, far below any limit's margin


def load_submission(sub: Path):
    path = Path(sub) / "cellchar.py"
    if not path.exists():
        raise FileNotFoundError(f"{path} not found: the submission must contain cellchar.py")
    return grading.load_module(path, f"lab08_submission_{abs(hash(str(path.resolve())))}")


def made_up_butterflies(vdd: float = 1.2) -> dict:
    """Curves with known character: name -> (vin, qb, q)."""
    vin = np.linspace(0.0, vdd, 241)
    inv = lambda x, vm, gain: vdd / 2 * (1 - np.tanh(gain * (x - vm) / vdd * 2))
    lin = lambda x, gain: np.clip(vdd / 2 - gain * (x - vdd / 2), 0, vdd)
    return {"ideal": (vin, inv(vin, vdd / 2, 200.0), inv(vin, vdd / 2, 200.0)),
            "monostable": (vin, lin(vin, 0.5), lin(vin, 0.5)),
            "skewed": (vin, inv(vin, 0.45 * vdd, 8.0), inv(vin, 0.6 * vdd, 8.0))}


def check_extract(mod, ch: sram_char.Characterization) -> Check:
    msgs, figs = [], {}

    def cmp(name, got, want):
        figs[name] = {"student": got, "harness": want}
        if math.isnan(want) != math.isnan(got) or (math.isfinite(want) and not abs(got - want) <= EXTRACT_TOL) \
                or (math.isinf(want) and got != want):
            msgs.append(f"{name}: {got!r} V, harness {want:.4f} V (tolerance {EXTRACT_TOL * 1e3:.0f} mV)")

    for name, (x, qb, q) in made_up_butterflies().items():
        cmp(f"largest_square {name}", float(mod.largest_square(x, qb, q)), sram_char.largest_square(x, qb, q).snm)
    for b in [b for b in ch.curves if b.sample is None and b.corner == "tt"][:4]:
        cmp(f"largest_square tt {b.mode} {b.vdd:g} V", float(mod.largest_square(b.x, b.qb, b.q)), b.result.snm)
    for w in ch.waves[:2]:
        d = w.wave
        for i, (seg, _) in enumerate(sram_char.WRITE_SEGMENTS[:3:2]):
            k = 2 * i
            t0, t1 = (k + sram_char.RAMP[0]) * sram_char.SEG, (k + sram_char.RAMP[1]) * sram_char.SEG
            col = 1 if seg == "bl" else 3
            cmp(f"trip_level {w.corner} {seg}", float(mod.trip_level(d[:, 0], d[:, col], d[:, 4], d[:, 5], t0, t1)),
                sram_char.crossing_level(d[:, 0], d[:, col], d[:, 4], d[:, 5], t0, t1))
    t = np.linspace(0, 1, 101)
    cmp("trip_level no flip", float(mod.trip_level(t, 1 - t, 0 * t + 1, 0 * t, 0.1, 0.9)), float("nan"))
    grid = np.arange(0.04, 0.305, 0.02)
    for name, hold in (("crossing", np.clip(grid - 0.113, 0.0, None)), ("positive", grid + 0.01),
                       ("reopens", np.where(np.abs(grid - 0.1) < 0.015, 0.0, grid - 0.05)), ("never", 0 * grid)):
        cmp(f"retention_voltage {name}", float(mod.retention_voltage(grid, hold)),
            sram_char.retention_voltage(grid, hold))
    return Check("extract", not msgs, "; ".join(msgs) or
                 f"largest_square, trip_level, retention_voltage agree with the harness on {len(figs)} cases "
                 f"(within {EXTRACT_TOL * 1e3:.0f} mV)", figs)


def run_checks(submission: Path, scope: dict | None = None) -> list[Check]:
    sub = Path(submission)
    f = sub / "sram16x16.spice"
    if not f.exists():
        return [Check("runs", False, f"{f} not found")]
    net = f.read_text()
    if re.search(r"=\s*TODO", net):
        return [Check("runs", False, "sizes still TODO in sram16x16.spice (carry your Lab 7 netlist)")]
    lab07 = grading.load_module(grading.lab_dir("07") / "grader" / "checks.py", "lab07_checks_for_08")
    out = [lab07._device_check(net)]
    scope = scope or {}
    try:
        ch = sram_char.characterize(net, corner_names=scope.get("corners"), mc_on=scope.get("mc", True),
                                    tag=f"lab08-{abs(hash(str(sub.resolve()))) % 10**8}")
    except (ngspice.SimError, ValueError) as exc:
        return out + [Check("simulation", False, str(exc))]
    print(sram_char.report(ch))
    try:
        mod = load_submission(sub)
        out.append(check_extract(mod, ch))
    except runs.Hung:            # a hung run is an error of the run, never a FAIL of the submission
        raise
    except Exception as exc:     # a student function that raises fails `extract`, with the reason
        out.append(Check("extract", False, f"cellchar.py raised {type(exc).__name__}: {exc}"))
    for v in sram_char.judge(ch):
        out.append(Check(v.id, v.passed, v.message, v.figures))
    return out
