"""Lab 4 grader: the whole regulator ldo_nmos_db (error amplifier, SC level shifter, clocking, pass device,
divider) judged by simulation against spec/ldo.yaml at the short corner set (typical and two extremes), with
the benches of igalo/reg_benches.py (clocked transients; quasi-static DC, AC and Monte Carlo, reasons there).

Checks (id: physics):
  regulation    VOUT inside its band over 0-20 mA and VIN 1.35-1.65 V (quasi-static DC) and in every clocked
                steady state (no load and 20 mA)
  dropout       VIN - VOUT where VOUT has fallen 1 % at 20 mA (quasi-static DC sweep of VIN) <= the dropout row,
                and, clocked, VOUT at 20 mA and VIN 1.35 V still within 1 % (the gate really reaches VIN + V_B)
  line_reg      dVOUT/dVIN over 1.35-1.65 V at no load and 20 mA
  load_reg      dVOUT/dI over 0-20 mA
  iq            current from VIN less the load, clocking included (clocked), at no load and 20 mA
  loop_ugf      loop gain (double injection at the pass device's gate, quasi-static) at 0, 2, 20 mA
  loop_pm       phase margin of the same
  load_step     2 -> 20 mA in the row's edge and back (clocked): undershoot and settling to ±1 %
  line_step     VIN 1.35 <-> 1.5 V in 1 us at 20 mA (clocked): VOUT stays inside its band
  psrr          tone on VIN, single-bin DFT at VOUT (clocked), at every corner where run B ran (VIN 1.35 V too)
  clock_ripple  VOUT peak to peak in steady state at no load and 20 mA (clocked, tones removed)
  startup       VIN 0 -> VIN with C_S discharged, to VOUT inside its band, at no load and 20 mA
  t_s           settling of V_GH after start-up against eq. (12) 4 T_S C_S / C_R (within a factor 2)
  vgate_max     the highest boosted node and the gate, against the hv rating
  offset_mc     VOUT over the fixed-seed mismatch Monte Carlo: mean ± 3 sigma inside the band (typical corner)
  loop_mc       UGF and phase margin at no load over the same Monte Carlo: mean - 3 sigma against the loop row
"""
from __future__ import annotations

import math
import statistics
from pathlib import Path

from igalo import corners, reg_benches as rb, runs, spec
from igalo.grading import Check

PARTS = ("dc", "loop", "a", "b", "mc")
# The CI short form (tests/test_lab04.py): every quasi-static bench and the Monte Carlo at the three corners, and
# the clocked run A (start-up, t_s, ripple and Iq at no load, load step) at typical and ss/125 C/1.35 V. Clocked
# run B (20 mA: PSRR, ripple, Iq, line step) and the clocked runs at ff/-40 C need 1 ns steps, fall back at random
# instants ("timestep too small", README) and would take CI past its budget: `make grade-04` runs them.
CI_SCOPE = {"parts": list(PARTS), "clocked": {"a": ["tt", "ss_hot_vmin"], "b": []}}
# The datasheet shows both clocked runs at all three corners (an hour or more on two cores from nothing; the
# waveforms are cached, so after `make grade-04` it costs nothing more).
DATASHEET_CLOCKED = {"a": ["tt", "ss_hot_vmin", "ff_cold_vmax"], "b": ["tt", "ss_hot_vmin", "ff_cold_vmax"]}


def _err(res: dict, part: str) -> list:
    return [f"{cn}: {r['error']}" for cn, r in res.get(part, {}).items() if isinstance(r, dict) and "error" in r]


def _ok(res: dict, part: str) -> dict:
    return {cn: r for cn, r in res.get(part, {}).items() if not (isinstance(r, dict) and "error" in r)}


def judge(res: dict, corner_list: list) -> list[Check]:
    """Checks from the results of reg_benches.evaluate (shared with the datasheet)."""
    out = []
    lo, hi = spec.limit("vout", "min"), spec.limit("vout", "max")
    label = {c.name: c.label() for c in corner_list}
    cmap = {c.name: c for c in corner_list}
    for part in ("dc", "loop", "a", "b"):
        if part in res and _err(res, part):
            out.append(Check(f"sim_{part}", False, "simulation failed: " + "; ".join(_err(res, part))))
    dc, lp = _ok(res, "dc"), _ok(res, "loop")
    L = _ok(res, "a")                           # clocked run A: no load, start-up, load step
    F = _ok(res, "b")                           # clocked run B: 20 mA, tones, line step
    if dc or L or F:
        bad = []
        for cn, r in dc.items():
            if not (lo <= r["vout_min"] and r["vout_max"] <= hi):
                bad.append(f"{label[cn]}: DC VOUT {r['vout_min']:.4f}-{r['vout_max']:.4f} V outside {lo}-{hi} V")
        for cn, r in L.items():
            if not lo <= r["vout_light"] <= hi:
                bad.append(f"{label[cn]}: clocked VOUT at no load {r['vout_light']:.4f} V outside the band")
        for cn, r in F.items():
            if not lo <= r["vout_full"] <= hi:  # noqa: SIM102
                bad.append(f"{label[cn]}: clocked VOUT at 20 mA {r['vout_full']:.4f} V outside the band "
                           f"(is the gate reaching VIN + V_B?)")
        vals = [v for r in dc.values() for v in (r["vout_min"], r["vout_max"])] + \
            [r["vout_light"] for r in L.values()] + [r["vout_full"] for r in F.values()]
        out.append(Check("regulation", not bad, "; ".join(bad) or
                         f"VOUT {min(vals):.4f}-{max(vals):.4f} V inside {lo}-{hi} V (DC and clocked)"))
    if dc or L:
        import numpy as np
        lim = spec.limit("dropout", "max")
        bad = [f"{label[cn]}: dropout {r['dropout'] * 1e3:.0f} mV > {lim * 1e3:.0f} mV at 20 mA (by "
               f"{(r['dropout'] - lim) * 1e3:.0f} mV: the pass device is too narrow or its gate too low)"
               for cn, r in dc.items() if not r["dropout"] <= lim]
        for cn in sorted(set(L) | set(F)):
            if cmap[cn].vin <= spec.limit("vin", "min") + 1e-9:
                v_nom = float(np.interp(spec.limit("vin", "typ"), dc[cn]["line20"]["vin"],
                                        dc[cn]["line20"]["vout"])) if cn in dc else spec.limit("vout", "typ")
                v20 = F[cn]["vout_full"] if cn in F else L[cn]["vout_step20"]
                if v20 < 0.99 * v_nom:
                    bad.append(f"{label[cn]}: clocked VOUT at 20 mA {v20:.4f} V, "
                               f"{(1 - v20 / v_nom) * 100:.1f} % below its value at nominal VIN "
                               f"({v_nom:.4f} V): the gate does not reach VIN + V_B (boosted phases, SC shifter)")
        worst = max([r["dropout"] for r in dc.values()] or [float("nan")])
        out.append(Check("dropout", not bad, "; ".join(bad) or
                         f"dropout <= {worst * 1e3:.0f} mV (limit {lim * 1e3:.0f} mV, margin "
                         f"{(lim - worst) * 1e3:.0f} mV); clocked VOUT at VIN 1.35 V, 20 mA within 1 %"))
    if dc:
        for key, row, unit in (("line_reg", "line_reg", "mV/V"), ("load_reg", "load_reg", "mV/mA")):
            lim = spec.limit(row, "max")
            worst = max(r[key] for r in dc.values())
            bad = [f"{label[cn]}: {r[key] * 1e3:.2f} {unit} > {lim * 1e3:.2f} {unit}"
                   for cn, r in dc.items() if r[key] > lim]
            out.append(Check(key, not bad, "; ".join(bad) or
                             f"<= {worst * 1e3:.2f} {unit} (limit {lim * 1e3:.2f})"))
    if lp:
        ugf_min, pm_min = spec.limit("loop", "ugf_min"), spec.limit("loop", "pm_min")
        bu, bp = [], []
        for cn, d in lp.items():
            for il, r in d.items():
                w = f"{label[cn]}, {il * 1e3:g} mA"
                if not r["ugf"] >= ugf_min:
                    bu.append(f"{w}: UGF {r['ugf'] / 1e6:.2f} MHz < {ugf_min / 1e6:g} MHz")
                if not r["pm"] >= pm_min:
                    bp.append(f"{w}: phase margin {r['pm']:.1f}° < {pm_min:g}° at {r['ugf'] / 1e6:.2f} MHz "
                              f"(the loop rings: is the Miller capacitor in place?)")
        allr = [r for d in lp.values() for r in d.values()]
        wu = min((r["ugf"] for r in allr), key=lambda x: x if x == x else -1)
        wp = min((r["pm"] for r in allr), key=lambda x: x if x == x else -1)
        out.append(Check("loop_ugf", not bu, "; ".join(bu) or f"UGF >= {wu / 1e6:.2f} MHz (limit "
                         f"{ugf_min / 1e6:g}, margin {(wu - ugf_min) / 1e6:.2f} MHz)"))
        out.append(Check("loop_pm", not bp, "; ".join(bp) or f"phase margin >= {wp:.1f}° (limit {pm_min:g}°, "
                         f"margin {wp - pm_min:.1f}°)"))
    if L or F:
        lim = spec.limit("iq", "max")
        vals = {f"{cn} no load": r["iq_light"] for cn, r in L.items()}
        vals.update({f"{cn} 20 mA": r["iq_full"] for cn, r in F.items()})
        bad = [f"{k}: Iq {v * 1e6:.0f} uA > {lim * 1e6:.0f} uA" for k, v in vals.items() if not v <= lim]
        # a regulator draws current from VIN: a negative average means VIN absorbs power, which no passive load
        # and no working circuit can make -- the netlist or the bench is broken, and no limit is met by it
        bad += [f"{k}: Iq {v * 1e6:.0f} uA is negative (VIN absorbs current: netlist or bench broken)"
                for k, v in vals.items() if v < 0]
        out.append(Check("iq", not bad, "; ".join(bad) or f"Iq <= {max(vals.values()) * 1e6:.0f} uA with clocking "
                         f"(limit {lim * 1e6:.0f}, margin {(lim - max(vals.values())) * 1e6:.0f} uA)"))
        lim = spec.limit("clock_ripple", "max")
        vals = {f"{cn} no load": r["ripple_light"] for cn, r in L.items()}
        vals.update({f"{cn} 20 mA": r["ripple_full"] for cn, r in F.items()})
        bad = [f"{k}: ripple {v * 1e3:.2f} mV p-p > {lim * 1e3:g} mV" for k, v in vals.items() if not v <= lim]
        out.append(Check("clock_ripple", not bad, "; ".join(bad) or
                         f"ripple <= {max(vals.values()) * 1e3:.2f} mV p-p (limit {lim * 1e3:g} mV)"))
        lim = spec.limit("startup", "max")
        vals = {f"{cn} no load": r["startup"] for cn, r in L.items()}
        vals.update({f"{cn} 20 mA": r["startup_full"] for cn, r in F.items()})
        bad = [f"{k}: VOUT not in its band after {v * 1e6:.1f} us (limit {lim * 1e6:g} us)"
               for k, v in vals.items() if not v <= lim]
        out.append(Check("startup", not bad, "; ".join(bad) or
                         f"start-up <= {max(vals.values()) * 1e6:.1f} us (limit {lim * 1e6:g} us)"))
        vmax = spec.limit("vgate_max", "max")
        vals = {cn: max([r["vmax_nodes"]] + ([F[cn]["vmax_nodes_b"]] if cn in F else [])) for cn, r in L.items()}
        vals.update({cn: r["vmax_nodes_b"] for cn, r in F.items() if cn not in vals})
        bad = [f"{label[cn]}: a boosted node or the gate reaches {v:.3f} V > {vmax} V" for cn, v in vals.items()
               if not v <= vmax]
        out.append(Check("vgate_max", not bad, "; ".join(bad) or
                         f"highest boosted node {max(vals.values()):.3f} V (rating {vmax} V)"))
    if L:
        umax, smax = spec.limit("load_step", "undershoot_max"), spec.limit("load_step", "settle_max")
        bad = []
        for cn, r in L.items():
            if not r["undershoot"] <= umax:
                bad.append(f"{label[cn]}: undershoot {r['undershoot'] * 1e3:.1f} mV > {umax * 1e3:g} mV (by "
                           f"{(r['undershoot'] - umax) * 1e3:.1f} mV: the gate does not follow the edge)")
            for k in ("settle_rise", "settle_fall"):
                if not r[k] <= smax:
                    bad.append(f"{label[cn]}: {k.split('_')[1]} edge settles in {r[k] * 1e6:.2f} us > "
                               f"{smax * 1e6:g} us")
        out.append(Check("load_step", not bad, "; ".join(bad) or
                         f"undershoot <= {max(r['undershoot'] for r in L.values()) * 1e3:.1f} mV (limit "
                         f"{umax * 1e3:g}), settled <= "
                         f"{max(max(r['settle_rise'], r['settle_fall']) for r in L.values()) * 1e6:.2f} us"))
        bad = []
        for cn, r in L.items():
            ratio = r["ts"] / r["ts_eq12"]
            if not 0.5 <= ratio <= 2.0:  # nan (no monotonic settling) fails too
                bad.append(f"{label[cn]}: t_s {r['ts'] * 1e6:.1f} us is {ratio:.2f} x eq. (12) "
                           f"{r['ts_eq12'] * 1e6:.1f} us (C_S/C_R or the clock is not what it should be)")
        out.append(Check("t_s", not bad, "; ".join(bad) or ", ".join(
            f"{cn}: {r['ts'] * 1e6:.1f} us vs eq. 12 {r['ts_eq12'] * 1e6:.1f} us" for cn, r in L.items())))
    if F:
        bad = [f"{label[cn]}: VOUT {r['line_vout_min']:.4f}-{r['line_vout_max']:.4f} V leaves its band "
               f"during the line step" for cn, r in F.items()
               if not (lo <= r["line_vout_min"] and r["line_vout_max"] <= hi)]
        out.append(Check("line_step", not bad, "; ".join(bad) or "VOUT deviation <= "
                         f"{max(r['line_dev'] for r in F.values()) * 1e3:.1f} mV, inside its band"))
        l10, l1m = spec.limit("psrr", "at_10k_min"), spec.limit("psrr", "at_1M_min")
        graded = F                    # the psrr row holds the whole VIN range: every corner where run B ran
        bad = []
        for cn, r in graded.items():
            if math.isnan(r["psrr_10k"]):
                bad.append(f"{label[cn]}: PSRR not measurable: VOUT still outside its band "
                           f"{r['startup_full'] * 1e6:.1f} us after start, when the tone window opens")
                continue
            if not r["psrr_10k"] >= l10:
                bad.append(f"{label[cn]}: PSRR at 10 kHz {r['psrr_10k']:.1f} dB < {l10:g} dB")
            if not r["psrr_1M"] >= l1m:
                bad.append(f"{label[cn]}: PSRR at 1 MHz {r['psrr_1M']:.1f} dB < {l1m:g} dB")
        txt = ", ".join(f"{cn}: {r['psrr_10k']:.1f} / {r['psrr_1M']:.1f} dB" for cn, r in F.items())
        out.append(Check("psrr", bool(graded) and not bad, "; ".join(bad) or
                         f"PSRR 10 kHz / 1 MHz: {txt}"))
    m = res.get("mc")
    if m:
        v = m["vout"]
        mu, sd = statistics.fmean(v), statistics.stdev(v)
        ok = lo <= mu - 3 * sd and mu + 3 * sd <= hi
        out.append(Check("offset_mc", ok, f"VOUT {mu:.4f} V ± 3 x {sd * 1e3:.2f} mV = {mu - 3 * sd:.4f}-"
                         f"{mu + 3 * sd:.4f} V over {len(v)} seeds ({m['corner']}), band {lo}-{hi} V"))
        u, p = m["loop"]["ugf"], m["loop"]["pm"]
        ul = statistics.fmean(u) - 3 * statistics.stdev(u)
        pl = statistics.fmean(p) - 3 * statistics.stdev(p)
        ok = ul >= spec.limit("loop", "ugf_min") and pl >= spec.limit("loop", "pm_min") and \
            not any(math.isnan(x) for x in u + p)
        out.append(Check("loop_mc", ok, f"no load, {len(u)} seeds: UGF mean-3σ {ul / 1e6:.2f} MHz, phase margin "
                         f"mean-3σ {pl:.1f}°"))
    return out


def run_checks(submission: Path, scope: dict | None = None) -> list[Check]:
    """scope (tests only): {'parts': [...], 'corners': [...], 'clocked': {'a': [...], 'b': [...]}} runs a subset of
    the benches (CI_SCOPE, or a planted fault's scope)."""
    sub = Path(submission)
    if not (sub / "ldo_nmos_db.sch").exists():
        return [Check("runs", False, f"{sub / 'ldo_nmos_db.sch'} not found")]
    scope = scope or {}
    cl = [corners.corner(n) for n in scope.get("corners", [])] or corners.corner_set("short")
    parts = tuple(scope.get("parts", PARTS))
    tag = f"lab04-{abs(hash(str(sub.resolve())))}"
    try:
        res = rb.evaluate(sub, tag, cl, parts, clocked_corners=scope.get("clocked"))
    except runs.Hung:                 # a hung tool is an error of the run, never the submission's FAIL
        raise
    except RuntimeError as exc:
        return [Check("runs", False, str(exc))]
    return judge(res, cl)
