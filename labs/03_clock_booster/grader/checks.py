"""Lab 3 grader: the student's clock generator (clk_gen.sch) with their booster cell (clk_booster.sch), simulated
from a VIN ramp (the oscillator must start alone) with the real switch gates on each boosted phase, at the
short corner set. Requirements: spec/ldo.yaml (hv rating, start-up) and given/inputs.yaml (with reasons).

Checks (id: physics):
  frequency   the master clock keeps the SC settling t_s = 4 (C_S/C_R) / f inside the start-up limit
  nonoverlap  P1N/P2N never high together and P1P/P2P never low together, with at least the required gap
  boost       boosted high >= the required share of VIN, and within tolerance of eq. (13) with C2 from the
              student's booster and C_par from the gate capacitance of the switches it drives (plus a load
              capacitor CL on OUT, W_CL, where the booster draws one)
  low         an inactive phase returns to ground (its switches are off)
  soa         no hv device sees more than its rating across any terminal pair at any time
  current     the clocking's average current from VIN fits its share of the Iq row
Every comparison is written so that a NaN (a figure not measured) fails. Limits: the hv rating (vgate_max) and the
start-up time from spec/ldo.yaml; the rest (nonoverlap_min, boost_min_ratio, boost_tolerance, low_max, cs_over_cr,
clock_current_max) from given/inputs.yaml, each with its reason there. igalo/clk_post.py holds the extracted
clock generator against the same limits through `limits()` below.
"""
from __future__ import annotations

import re
from pathlib import Path

import yaml

from igalo import clk_benches as cb, corners, ngspice, runs, spec
from igalo.grading import Check

HERE = Path(__file__).resolve().parent


def _param(text: str, name: str) -> float:
    m = re.search(rf"\b{name}=([0-9.]+)(u|n)?\b", text)
    if not m:
        raise ValueError(f"parameter {name} not found in the booster schematic")
    return float(m.group(1)) * {"u": 1e-6, "n": 1e-9, None: 1.0}[m.group(2)]


def _nanmin(*v: float) -> float:
    return float("nan") if any(x != x for x in v) else min(v)


def limits(req: dict) -> dict:
    """The design figures of the clocking, each against its limit: {figure: (limit, sense, unit, where the limit
    comes from)}. The clock frequency's bound follows from t_s = 4 (C_S/C_R) / f <= the start-up row."""
    t_lim = spec.limit("startup", "max")
    return {"frequency": (4 * req["cs_over_cr"] / t_lim, "min", "Hz",
                          f"4 C_S/C_R / startup.max (cs_over_cr {req['cs_over_cr']:g} in given/inputs.yaml, "
                          f"startup.max {t_lim * 1e6:g} us in spec/ldo.yaml)"),
            "nonoverlap": (req["nonoverlap_min"], "min", "s", "nonoverlap_min, given/inputs.yaml"),
            "boosted_high": (req["boost_min_ratio"], "min", "VIN", "boost_min_ratio, given/inputs.yaml"),
            "inactive_low": (req["low_max"], "max", "V", "low_max, given/inputs.yaml"),
            "vgate_max.max": (spec.limit("vgate_max", "max"), "max", "V", "vgate_max.max, spec/ldo.yaml"),
            "clock_current": (req["clock_current_max"], "max", "A", "clock_current_max, given/inputs.yaml")}


def figures(corner, r: dict) -> dict:
    """The figures of limits() from one clk_benches.run result: master clock frequency, the smaller non-overlap
    gap of the two phase pairs, the lowest boosted high level of the four phases as a share of VIN, the highest
    inactive level, the worst hv terminal-pair voltage and the average current from VIN. NaN where the bench
    gives none (a negative current is no measurement: NaN)."""
    return {"frequency": r["freq"], "nonoverlap": _nanmin(r["nonoverlap_n"], r["nonoverlap_p"]),
            "boosted_high": r["high"] / corner.vin, "inactive_low": r["low"], "vgate_max.max": r["soa_worst"][2],
            "clock_current": r["iavg"] if r["iavg"] >= 0 else float("nan")}


def run_checks(submission: Path) -> list[Check]:
    sub = Path(submission)
    req = yaml.safe_load((sub / "inputs.yaml").read_text())
    for f in ("clk_gen.sch", "clk_booster.sch"):
        if not (sub / f).exists():
            return [Check("runs", False, f"{sub / f} not found")]
    try:
        net = cb.netlist(sub / "clk_gen.sch", f"lab03-{abs(hash(str(sub.resolve())))}")
        w_c2 = _param((sub / "clk_booster.sch").read_text(), "W_C2")
    except runs.Hung:                 # a hung tool is an error of the run, never the submission's FAIL
        raise
    except (RuntimeError, ValueError) as exc:
        return [Check("runs", False, str(exc))]
    c2 = 1.5e-3 * w_c2 * w_c2
    # a load capacitor of the booster's own on OUT (the reference's CL) adds to C_par; a booster without one
    # is graded on its switch load alone
    try:
        w_cl = _param((sub / "clk_booster.sch").read_text(), "W_CL")
    except ValueError:
        w_cl = 0.0
    c_l = 1.5e-3 * w_cl * w_cl
    res = {}
    for c in corners.corner_set("short"):
        try:
            res[c.name] = (c, cb.run(net, c))
        except ngspice.SimError as exc:
            return [Check("simulation", False, f"{c.label()}: {exc}")]
    out = []
    t_lim = spec.limit("startup", "max")
    msgs = []
    for c, r in res.values():
        ts = 4 * req["cs_over_cr"] / r["freq"] if r["freq"] == r["freq"] else float("inf")
        if not ts <= t_lim:
            msgs.append(f"{c.label()}: clock {r['freq'] / 1e6:.3f} MHz gives t_s = 4(C_S/C_R)/f = {ts * 1e6:.0f} us "
                        f"> start-up limit {t_lim * 1e6:.0f} us")
    fr = ", ".join(f"{c.name} {r['freq'] / 1e6:.2f} MHz" for c, r in res.values())
    out.append(Check("frequency", not msgs, "; ".join(msgs) or f"master clock {fr}: t_s within {t_lim * 1e6:.0f} us",
                     {k: r["freq"] for k, (c, r) in res.items()}))
    nmin = req["nonoverlap_min"]
    msgs = []
    for c, r in res.values():
        for k, what in (("nonoverlap_n", "P1N/P2N (both high)"), ("nonoverlap_p", "P1P/P2P (both low)")):
            if not r[k] >= nmin:
                msgs.append(f"{c.label()}: {what} gap {r[k] * 1e9:.1f} ns < {nmin * 1e9:.0f} ns"
                            + (": the phases overlap" if r[k] < 0 else ": only gate delays between the phases"))
    out.append(Check("nonoverlap", not msgs, "; ".join(msgs) or "non-overlap " + ", ".join(
        f"{c.name} {min(r['nonoverlap_n'], r['nonoverlap_p']) * 1e9:.0f} ns" for c, r in res.values())
        + f" (minimum {nmin * 1e9:.0f} ns)"))
    msgs, info = [], []
    for c, r in res.values():
        cp = cb.cpar(c, r["high"]) + c_l
        pred = (1 + c2 / (c2 + cp)) * c.vin
        err = (r["high"] - pred) / pred
        info.append(f"{c.name}: {r['high']:.3f} V vs eq. (13) {pred:.3f} V ({err * 100:+.1f} %), "
                    f"{r['high'] / c.vin:.2f} VIN")
        if not r["high"] >= req["boost_min_ratio"] * c.vin:
            msgs.append(f"{c.label()}: boosted high {r['high']:.3f} V = {r['high'] / c.vin:.2f} VIN < "
                        f"{req['boost_min_ratio']} VIN: the switch gates stay below VIN + V_TH")
        if not abs(err) <= req["boost_tolerance"]:
            msgs.append(f"{c.label()}: boosted high {r['high']:.3f} V misses eq. (13) {pred:.3f} V "
                        f"(C2 {c2 * 1e15:.0f} fF, C_par {cp * 1e15:.1f} fF) by {err * 100:+.1f} %")
    out.append(Check("boost", not msgs, "; ".join(msgs) or "; ".join(info)))
    lo = req["low_max"]
    msgs = [f"{c.label()}: a phase sits at {r['low']:.3f} V when off (> {lo} V)" for c, r in res.values()
            if not r["low"] <= lo]
    out.append(Check("low", not msgs, "; ".join(msgs) or "inactive phases at "
                     + ", ".join(f"{r['low'] * 1e3:.0f} mV" for c, r in res.values())))
    vmax = spec.limit("vgate_max", "max")
    msgs, info = [], []
    for c, r in res.values():
        dev, pair, dv = r["soa_worst"]
        info.append(f"{c.name}: {dv:.2f} V ({dev} {pair})")
        if not dv <= vmax:
            msgs.append(f"{c.label()}: {dev} sees {dv:.3f} V across {pair}, above the {vmax:g} V hv rating "
                        f"by {(dv - vmax) * 1e3:.0f} mV")
    out.append(Check("soa", not msgs, "; ".join(msgs) or "worst terminal pair " + "; ".join(info)
                     + f" (rating {vmax:g} V)"))
    imax = req["clock_current_max"]
    msgs = [f"{c.label()}: clocking draws {r['iavg'] * 1e6:.1f} uA > {imax * 1e6:.0f} uA" if r["iavg"] >= 0 else
            f"{c.label()}: average current from VIN {r['iavg'] * 1e6:.1f} uA is not a measurement (VIN absorbs "
            "current: a broken bench)" for c, r in res.values() if not 0 <= r["iavg"] <= imax]
    out.append(Check("current", not msgs, "; ".join(msgs) or "clocking current "
                     + ", ".join(f"{c.name} {r['iavg'] * 1e6:.1f} uA" for c, r in res.values())
                     + f" (budget {imax * 1e6:.0f} uA)"))
    return out
