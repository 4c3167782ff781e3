"""Lab 2 grader: the student's error amplifier (ea_miller.sch) closes the regulator loop of Giustolisi et al., Fig. 2
(real pass device and rppd divider, V_B as an ideal battery in the bench) and is judged by simulation against
spec/ldo.yaml, at the short corner set (typical and two extremes) and from no external load to 20 mA.

Every check fails on a figure that is missing or not a number (a NaN compares false; each test is written so that
false fails). Checks (id: physics):
  regulation  DC VOUT inside the VOUT band at every corner and load: the loop is negative and H reaches the
              level the gate needs (at ss/125 C, VIN 1.35 V, 20 mA the amplifier must drive H near its top)
  loop_ugf    unity-gain frequency of the loop gain (double injection in the closed loop) >= the loop row
  loop_pm     phase margin >= the loop row
  load_step   2 -> 20 mA -> 2 mA: VOUT settles into ±1 % within the load-step row's time on both edges
  undershoot  the same step: VOUT's undershoot on the rising edge <= the load-step row's undershoot, at every
              corner. Held here as a necessary condition: V_B is an ideal battery in this bench, the stiffest
              gate drive the amplifier will ever have. In Lab 4 the switched-capacitor shifter couples H to the
              gate through C_S (sharing charge with the pass device's C_gg) and the clock adds its ripple, so the
              whole regulator's undershoot is at least this bench's (the reference: 0.6-0.8 mV more in Lab 4 at
              every corner). An amplifier that misses the row here cannot meet it in Lab 4; one that meets it
              here still answers for it there (milestone 1: the 60 mV needs a loop of ~6 MHz at >= 2 mA)
  offset_mc   VOUT over the 30-run fixed-seed mismatch Monte Carlo: mean ± 3 sigma inside the VOUT band
  loop_mc     UGF and phase margin over the same Monte Carlo, at the corner and load where each is lowest
              (mean - 3 sigma against the loop row)
  iq          current from VIN of amplifier and divider at no load <= the Iq row
"""
from __future__ import annotations

import statistics
from pathlib import Path

from igalo import corners, ldo_benches as lb, mc, ngspice, runs, spec
from igalo.grading import Check


def _loads():
    return [0.0, spec.row("load_step")["conditions"]["load"][0], spec.limit("iload_max", "min")]


ALL = ("regulation", "loop_ugf", "loop_pm", "load_step", "undershoot", "offset_mc", "loop_mc", "iq")
LOOP = {"regulation", "loop_ugf", "loop_pm", "loop_mc", "iq"}      # the checks that need the loop-gain runs


def run_checks(submission: Path, scope: dict | None = None) -> list[Check]:
    """scope: {'checks': [...]} runs only the benches those checks need and returns only them (a planted fault
    names the checks that catch it, so that CI runs no more than that); default every check."""
    want = set((scope or {}).get("checks", ALL))
    out = [c for c in _run(submission, want) if c.id in want or c.id not in ALL]
    return sorted(out, key=lambda c: ALL.index(c.id) if c.id in ALL else -1)


def _run(submission: Path, want: set) -> list[Check]:
    sch = Path(submission) / "ea_miller.sch"
    if not sch.exists():
        return [Check("runs", False, f"{sch} not found: the submission must contain ea_miller.sch")]
    try:
        inc = lb.netlists(sch, f"lab02-{abs(hash(str(sch.resolve())))}")
    except runs.Hung:                 # a hung tool is an error of the run, never the submission's FAIL
        raise
    except RuntimeError as exc:
        return [Check("runs", False, str(exc))]
    out = []
    lo, hi = spec.limit("vout", "min"), spec.limit("vout", "max")
    ugf_min, pm_min = spec.limit("loop", "ugf_min"), spec.limit("loop", "pm_min")
    reg, ugf, pm, figs = [], [], [], {}
    try:
        for c in (corners.corner_set("short") if want & LOOP else []):
            for il in _loads():
                r = lb.loop(inc, c, il)
                figs[f"{c.name}/{il * 1e3:g}mA"] = r
                where = f"{c.label()}, {il * 1e3:g} mA"
                if not lo <= r["vout"] <= hi:
                    if r["vh"] < 0.1 or r["vh"] > c.vin - 0.1:
                        hint = (f" (H stuck at {r['vh']:.2f} V, a rail: is the feedback negative? FB must drive "
                                "the diode side of the mirror)")
                    elif r["vout"] < lo:
                        hint = f" (H at {r['vh']:.2f} V cannot rise further: output stage out of headroom)"
                    else:
                        hint = f" (H at {r['vh']:.2f} V: systematic offset)"
                    reg.append(f"{where}: VOUT {r['vout']:.4f} V outside {lo:g}-{hi:g} V{hint}")
                if r["ugf"] != r["ugf"]:
                    ugf.append(f"{where}: the loop gain never crosses 0 dB (DC {r['a0']:.1f} dB): no loop to speak of")
                elif r["ugf"] < ugf_min:
                    ugf.append(f"{where}: UGF {r['ugf'] / 1e6:.2f} MHz < {ugf_min / 1e6:g} MHz "
                               f"(by {(ugf_min - r['ugf']) / 1e6:.2f} MHz)")
                if r["pm"] != r["pm"]:
                    pm.append(f"{where}: no phase margin (no 0 dB crossing)")
                elif r["pm"] < pm_min:
                    pm.append(f"{where}: phase margin {r['pm']:.1f}° < {pm_min:g}° at UGF "
                              f"{r['ugf'] / 1e6:.2f} MHz")
    except ngspice.SimError as exc:
        return [Check("simulation", False, str(exc))]
    if want & LOOP:
        out += _loop_checks(inc, figs, reg, ugf, pm, lo, hi, ugf_min, pm_min)
    if want & {"load_step", "undershoot"}:
        out += _step_checks(inc)
    if "offset_mc" in want:
        out.append(_offset_check(inc, lo, hi))
    return out


def _loop_checks(inc, figs, reg, ugf, pm, lo, hi, ugf_min, pm_min) -> list[Check]:
    out = []
    vals = list(figs.values())
    out.append(Check("regulation", not reg, "; ".join(reg) or
                     f"VOUT {min(v['vout'] for v in vals):.4f}-{max(v['vout'] for v in vals):.4f} V inside "
                     f"{lo:g}-{hi:g} V at every corner and load", figs))
    worst_u = min((v["ugf"] for v in vals), key=lambda x: x if x == x else -1)
    worst_p = min((v["pm"] for v in vals), key=lambda x: x if x == x else -1)
    out.append(Check("loop_ugf", not ugf, "; ".join(ugf) or
                     f"UGF >= {worst_u / 1e6:.2f} MHz everywhere (limit {ugf_min / 1e6:g} MHz, margin "
                     f"{(worst_u - ugf_min) / 1e6:.2f} MHz)"))
    out.append(Check("loop_pm", not pm, "; ".join(pm) or
                     f"phase margin >= {worst_p:.1f}° everywhere (limit {pm_min:g}°, margin {worst_p - pm_min:.1f}°)"))

    out += _loop_mc_iq(inc, figs, ugf_min, pm_min)
    return out


def _step_checks(inc) -> list[Check]:
    out = []
    t_lim = spec.limit("load_step", "settle_max")
    u_lim = spec.limit("load_step", "undershoot_max")
    st, us, notes, unotes = [], [], [], []
    for c in corners.corner_set("short"):
        try:
            r = lb.load_step(inc, c)
        except ngspice.SimError as exc:
            st.append(f"{c.label()}: {exc}")
            us.append(f"{c.label()}: no load step ({exc})")
            continue
        notes.append(f"{c.name}: settles in {r['settle_rise'] * 1e9:.0f}/{r['settle_fall'] * 1e9:.0f} ns")
        for edge in ("rise", "fall"):
            if not r[f"settle_{edge}"] <= t_lim:
                st.append(f"{c.label()}: VOUT not inside ±1 % {r['settle_' + edge] * 1e9:.0f} ns after the load "
                          f"{'rises' if edge == 'rise' else 'falls'} (limit {t_lim * 1e9:.0f} ns): ringing or "
                          "slow recovery")
        u = r["undershoot"]
        unotes.append(f"{c.name}: {u * 1e3:.1f} mV (margin {(u_lim - u) * 1e3:+.1f} mV)")
        if not u <= u_lim:
            us.append(f"{c.label()}: undershoot {u * 1e3:.1f} mV > {u_lim * 1e3:.0f} mV (by {(u - u_lim) * 1e3:.1f} "
                      "mV) with an ideal V_B: the amplifier does not lift H fast enough during the edge (M6's "
                      "current into the gate capacitance, the fast path CF), and Lab 4's shifter only adds to it")
    out.append(Check("load_step", not st, "; ".join(st) or "; ".join(notes) + f" (limit {t_lim * 1e9:.0f} ns)"))
    out.append(Check("undershoot", not us, "; ".join(us) or "undershoot 2 -> 20 mA with an ideal V_B "
                     + "; ".join(unotes) + f" (limit {u_lim * 1e3:.0f} mV; necessary here, held again in Lab 4)"))
    return out


def _offset_check(inc, lo, hi) -> Check:
    try:
        v = lb.offset_mc(inc, corners.corner("tt"), mc.seeds())
        m, s = statistics.fmean(v), statistics.stdev(v)
        ok = lo <= m - 3 * s and m + 3 * s <= hi
        return Check("offset_mc", ok, f"VOUT over {len(v)} mismatch runs: mean {m:.4f} V, sigma "
                     f"{s * 1e3:.2f} mV, ±3σ {m - 3 * s:.4f}-{m + 3 * s:.4f} V vs band {lo:g}-{hi:g} V"
                     + ("" if ok else ": offset too large (input pair or mirror too small?)"),
                     {"mean": m, "sigma": s})
    except ngspice.SimError as exc:
        return Check("offset_mc", False, str(exc))


def _loop_mc_iq(inc, figs, ugf_min, pm_min) -> list[Check]:
    out = []
    msgs, info = [], []
    by_ugf = min(figs.items(), key=lambda kv: kv[1]["ugf"] if kv[1]["ugf"] == kv[1]["ugf"] else -1)[0]
    by_pm = min(figs.items(), key=lambda kv: kv[1]["pm"] if kv[1]["pm"] == kv[1]["pm"] else -1e9)[0]
    for key, fig, lim, unit, scale in (("ugf", by_ugf, ugf_min, "MHz", 1e-6), ("pm", by_pm, pm_min, "°", 1.0)):
        cname, load = fig.split("/")
        try:
            r = lb.loop_mc(inc, corners.corner(cname), mc.seeds(), il=float(load[:-2]) * 1e-3)[key]
        except ngspice.SimError as exc:
            msgs.append(f"{key} Monte Carlo at {fig}: {exc}")
            continue
        m, s = statistics.fmean(r), statistics.stdev(r)
        info.append(f"{key} at {fig}: mean {m * scale:.2f} {unit}, sigma {s * scale:.2f}, "
                    f"mean-3σ {(m - 3 * s) * scale:.2f} {unit} (limit {lim * scale:g})")
        if not m - 3 * s >= lim:
            msgs.append(f"{key} over {len(r)} mismatch runs at {fig}: mean-3σ {(m - 3 * s) * scale:.2f} {unit} "
                        f"< {lim * scale:g} {unit}")
    out.append(Check("loop_mc", not msgs, "; ".join(msgs) or "; ".join(info)))

    iq_lim = spec.limit("iq", "max")
    iqs = {k: f["iq"] for k, f in figs.items() if k.endswith("/0mA")}
    # a NaN or negative current from VIN is no measurement (VIN absorbing current means a broken bench)
    bad = [f"{k}: {v * 1e6:.1f} uA is not a measurement" for k, v in iqs.items() if not v >= 0] + \
          [f"{k}: {v * 1e6:.1f} uA > {iq_lim * 1e6:.0f} uA" for k, v in iqs.items() if v >= 0 and not v <= iq_lim]
    if not iqs:
        bad.append("no no-load operating point was simulated")
    worst = max(iqs.values()) if iqs else float("nan")
    out.append(Check("iq", not bad, "; ".join(bad) or f"current from VIN at no load (amplifier + divider) up to "
                     f"{worst * 1e6:.1f} uA, limit {iq_lim * 1e6:.0f} uA (margin {(iq_lim - worst) * 1e6:.1f} uA; "
                     "clocking still has to fit in Lab 4)", iqs))
    return out
