"""Lab 1 grader: the student's sizing is judged by simulating what they sized, against spec/ldo.yaml.

Checks (id: physics it stands for):
  vthn_body     V_THN of the pass device matches an ngspice operating point at V_SB = VOUT (body effect)
  vb_turnoff    with V_G at its minimum V_B + V_DSsat and VIN maximum, M_N conducts less than the bleeder
                (spec row iload_min) at every corner: the loop can hold VOUT at no load (eq. 2-4)
  dropout       at VIN minimum, gate at V_B + VIN - V_DSsat and VOUT held, the student's M_N carries the maximum
                load with V_DS within the dropout limit at every corner (eq. 5-7)
  booster       eq. (13) with the student's C_par against a transient of C2 (cap_cmim) lifting the real gate load
  settling      eq. (12) against a transient of the SC integrator built from the student's C_S, C_R and T_S,
                and the simulated t_s within the start-up budget
  area          pass device, C_S, C_R and four boosters' C2 inside the block's area limit
Tolerances are stated beside each check with the reason. Every comparison is written so that a NaN (a figure
not measured, or not a number) fails.
"""
from __future__ import annotations

import importlib.util
import math
import sys
from pathlib import Path

from igalo import corners, ngspice, runs, spec
from igalo.devices import op_point, vd_at_current
from igalo.grading import Check

VTH_TOL = 0.010      # V: two op points of the same model at the same bias agree to < 1 mV; 10 mV allows the
                     # student a different gate/drain bias at the same V_SB (V_THN moves ~ 5 mV with V_DS)
BOOST_TOL = 0.03     # relative: C_par from small-signal C_gg vs the charge a gate really takes while it rises
TS_TOL = 0.20        # relative: eq. (12) is the continuous-time limit; the sampled integrator's time constant is
                     # T_S/ln(1 + C_R/C_S) ~ T_S (C_S/C_R + 1/2), a few per cent longer, plus the 4-tau definition


def load_submission(sub: Path):
    path = Path(sub) / "sizing.py"
    if not path.exists():
        raise FileNotFoundError(f"{path} not found: the submission must contain sizing.py")
    name = f"lab01_submission_{abs(hash(str(path.resolve())))}"
    s = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(s)
    sys.modules[name] = mod
    s.loader.exec_module(mod)
    return mod


def check_vthn(d: dict) -> Check:
    vout = spec.limit("vout", "typ")
    worst, msgs, figs = 0.0, [], {}
    for c in corners.corner_set("short"):
        if c.name not in d["vthn_by_corner"]:
            return Check("vthn_body", False, f"no V_THN reported for corner {c.name}")
        sim = op_point(c, vg=vout + 1.0, vd=c.vin, vs=vout, vb=0.0, w=10e-6, l=d["l"])["vth"]
        got = d["vthn_by_corner"][c.name]
        err = got - sim
        figs[c.name] = {"student": got, "simulated": sim}
        worst = max(worst, abs(err))
        if not abs(err) <= VTH_TOL:     # a NaN (no op point, no number from the student) fails too
            msgs.append(f"{c.label()}: V_THN {got:.3f} V vs {sim:.3f} V simulated at V_SB = VOUT = {vout:g} V "
                        f"(off by {err * 1e3:+.0f} mV; the body effect raises V_THN with V_SB)")
    return Check("vthn_body", not msgs, "; ".join(msgs) or f"V_THN within {worst * 1e3:.1f} mV of the op point "
                 f"at V_SB = {vout:g} V on every corner (tolerance {VTH_TOL * 1e3:.0f} mV)", figs)


def check_turnoff(d: dict) -> Check:
    vout = spec.limit("vout", "typ")
    vin = spec.limit("vin", "max")
    i_lim = spec.limit("iload_min", "bleeder_min")
    vb = min(d["vb_target"], vin)
    vg = vb + d["vdsat_h"]
    msgs, figs, worst = [], {}, None
    for c in corners.corner_set("long"):
        i = op_point(c, vg=vg, vd=vin, vs=vout, w=d["w"] / d["ng"], l=d["l"], m=d["ng"])["ids"]
        figs[c.name] = i
        m = i_lim - i
        worst = m if worst is None else min(worst, m)
        if not i <= i_lim:
            msgs.append(f"{c.label()} at VIN {vin:g} V: M_N conducts {i * 1e6:.1f} uA at V_G,min = V_B + V_DSsat "
                        f"= {vg:.3f} V, above the {i_lim * 1e6:.0f} uA bleeder (by {-m * 1e6:.1f} uA): VOUT "
                        f"would rise at no load; V_B too high for this W")
    return Check("vb_turnoff", not msgs, "; ".join(msgs) or f"off current at V_G,min = {vg:.3f} V below "
                 f"{i_lim * 1e6:.0f} uA at every corner (worst margin {worst * 1e6:.1f} uA)", figs)


def check_dropout(d: dict) -> Check:
    vout = spec.limit("vout", "typ")
    vin = spec.limit("vin", "min")
    i_max = spec.limit("iload_max", "min")
    lim = spec.limit("dropout", "max")
    vb = min(d["vb_target"], vin)
    vg = vb + vin - d["vdsat_h"]
    msgs, figs, worst = [], {}, None
    for c in corners.corner_set("long"):
        vd = vd_at_current(c, i_max, vg=vg, vs=vout, w=d["w"] / d["ng"], l=d["l"], m=d["ng"], vd_max=vout + 1.0)
        vdo = vd - vout if vd == vd else float("inf")
        figs[c.name] = vdo
        worst = (lim - vdo) if worst is None else min(worst, lim - vdo)
        if not vdo <= lim:
            got = f"{vdo * 1e3:.0f} mV" if math.isfinite(vdo) else "more than 1 V"
            msgs.append(f"{c.name} ({c.mos}/{c.temp:g}C) at VIN {vin:g} V: M_N needs V_DS = {got} to carry "
                        f"{i_max * 1e3:g} mA with V_G = {vg:.2f} V, above the {lim * 1e3:.0f} mV dropout limit "
                        f"(W = {d['w'] * 1e6:.0f} um too narrow)")
    return Check("dropout", not msgs, "; ".join(msgs) or f"V_DS at {i_max * 1e3:g} mA <= {lim * 1e3:.0f} mV on "
                 f"every corner at VIN {vin:g} V (worst margin {worst * 1e3:.1f} mV)", figs)


def boost_bench(d: dict, corner, vdd: float) -> float:
    """Transient: C2 precharged to VDD, bottom plate lifted 0 -> VDD, top plate loaded by the real switch gates.
    The precharge switch and the clock are ideal: this is a bench, not the booster block."""
    import yaml
    inp = yaml.safe_load(Path(d["_inputs_file"]).read_text())["booster"]
    side = math.sqrt(d["c2"] / 1.5e-3)
    load = []
    for k, g in enumerate(inp["load"]):
        load.append(f"XL{k} ld{k} out ls{k} lb{k} {g['model']} w={g['w']} l={g['l']} ng=1\n"
                    f"VLD{k} ld{k} 0 {g['d']}\nVLS{k} ls{k} 0 {g['s']}\nVLB{k} lb{k} 0 {g['b']}")
    deck = f"""* booster level bench
{corner.lib_lines()}
.temp {corner.temp}
VDD vdd 0 {vdd}
VPRE pre 0 PULSE(1 0 1u 1n 1n 10u 20u)
VBOT bot 0 PULSE(0 {vdd} 1.5u 2n 2n 10u 20u)
SPRE vdd out pre 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=50 roff=1e14
XC2 out bot cap_cmim w={side:.4e} l={side:.4e}
{chr(10).join(load)}
.control
tran 1n 3u
meas tran vhi avg v(out) from=2.5u to=2.9u
echo IGALO vhi=$&vhi
.endc
.end
"""
    return ngspice.run(deck, "boost", expect=("vhi",)).values["vhi"]


def check_booster(d: dict, mod) -> Check:
    vdd = spec.limit("vin", "typ")
    c = corners.corner("tt")
    sim = boost_bench(d, c, vdd)
    pred = mod.booster_high(d["c2"], d["cpar"], vdd)
    err = (pred - sim) / sim
    ok = abs(err) <= BOOST_TOL
    msg = (f"eq. (13) gives {pred:.3f} V with C2 = {d['c2'] * 1e15:.1f} fF, C_par = {d['cpar'] * 1e15:.2f} fF; "
           f"the transient lifts the gate load to {sim:.3f} V at {c.label()} ({err * 100:+.1f} %, tolerance "
           f"{BOOST_TOL * 100:.0f} %)")
    if not ok:
        msg += ": the predicted boosted level misses the simulation; is C_par in the charge sharing?"
    return Check("booster", ok, msg, {"predicted": pred, "simulated": sim})


def sc_bench(c_s: float, c_r: float, t_clk: float, v_b: float, corner, t_stop: float) -> float:
    """Transient of the SC integrator of Giustolisi et al., Fig. 3, with H grounded: phi1 charges C_R to V_B, phi2 shares it
    with C_S. Switches and phases are ideal (bench only). Returns the time V(C_S) reaches (1 - e^-4) V_B."""
    s_s, s_r = math.sqrt(c_s / 1.5e-3), math.sqrt(c_r / 1.5e-3)
    hi = t_clk / 2 - 0.1 * t_clk
    deck = f"""* SC integrator settling bench
{corner.lib_lines()}
.temp {corner.temp}
VB vb 0 {v_b}
VP1 p1 0 PULSE(0 1 {0.05 * t_clk:.4e} 1n 1n {hi:.4e} {t_clk:.4e})
VP2 p2 0 PULSE(0 1 {0.55 * t_clk:.4e} 1n 1n {hi:.4e} {t_clk:.4e})
.model swi sw vt=0.5 vh=0.1 ron=100 roff=1e14
S1 vb rt p1 0 swi
S2 rb 0 p1 0 swi
S3 rt g p2 0 swi
S4 rb 0 p2 0 swi
XCR rt rb cap_cmim w={s_r:.4e} l={s_r:.4e}
XCS g 0 cap_cmim w={s_s:.4e} l={s_s:.4e}
.ic v(g)=0 v(rt)=0 v(rb)=0
.control
tran {t_clk / 50:.4e} {t_stop:.4e} uic
meas tran vfin find v(g) at={t_stop * 0.999:.4e}
meas tran tset when v(g)={(1 - math.exp(-4)) * v_b:.6f} rise=1
echo IGALO vfin=$&vfin
echo IGALO tset=$&tset
.endc
.end
"""
    return ngspice.run(deck, "sc", expect=("tset",), hung_after=runs.HUNG_SHORT).values["tset"]


def check_settling(d: dict, mod) -> Check:
    t_lim = spec.limit("startup", "max")
    c = corners.corner("tt")
    pred = mod.settling_time(d["clock_period"], d["c_s"], d["c_r"])
    t_stop = 3 * max(t_lim, 4 * d["clock_period"] * d["c_s"] / d["c_r"])
    sim = sc_bench(d["c_s"], d["c_r"], d["clock_period"], 1.0, c, t_stop)
    err = (pred - sim) / sim
    msgs = []
    if not abs(err) <= TS_TOL:
        msgs.append(f"t_s predicted {pred * 1e6:.3g} us, simulated {sim * 1e6:.3g} us with C_S = "
                    f"{d['c_s'] * 1e12:.2f} pF, C_R = {d['c_r'] * 1e12:.3f} pF, T_S = {d['clock_period'] * 1e6:g} us "
                    f"({err * 100:+.0f} %, tolerance {TS_TOL * 100:.0f} %): check C_S/C_R in eq. (12)")
    if not sim <= t_lim:
        msgs.append(f"simulated t_s {sim * 1e6:.1f} us exceeds the {t_lim * 1e6:.0f} us start-up limit")
    return Check("settling", not msgs, "; ".join(msgs) or f"t_s predicted {pred * 1e6:.2f} us, simulated "
                 f"{sim * 1e6:.2f} us ({err * 100:+.1f} %), within the {t_lim * 1e6:.0f} us start-up limit",
                 {"predicted": pred, "simulated": sim})


def check_area(d: dict) -> Check:
    lim = spec.limit("area", "max")
    # pass device: each finger W x (L + 2 x 0.5 um S/D contact pitch); capacitors at 1.5 fF/um^2 plus a 1 um rim
    a_pass = d["w"] * (d["l"] + 1.0e-6)
    a_cap = sum((math.sqrt(cv / 1.5e-3) + 2e-6) ** 2 for cv in (d["c_s"], d["c_r"])) \
        + 4 * (math.sqrt(d["c2"] / 1.5e-3) + 2e-6) ** 2
    total = a_pass + a_cap
    ok = total <= 0.5 * lim
    return Check("area", ok, f"pass device {a_pass * 1e12:.0f} um2 + capacitors {a_cap * 1e12:.0f} um2 = "
                 f"{total * 1e6:.4f} mm2; these may use at most half the {lim * 1e6:.2f} mm2 block limit, the "
                 f"amplifier, clocking and routing take the rest" + ("" if ok else ": too large"),
                 {"area": total})


def run_checks(submission: Path) -> list[Check]:
    mod = load_submission(submission)
    d = mod.design()
    d["_inputs_file"] = str(mod.INPUTS_FILE)
    missing = [k for k in ("vthn_by_corner", "vb_target", "vdsat_h", "w", "l", "ng", "c_s", "c_r",
                           "clock_period", "c2", "cpar") if k not in d]
    if missing:
        return [Check("runs", False, f"design() did not return {missing}")]
    out = []
    for fn in (lambda: check_vthn(d), lambda: check_turnoff(d), lambda: check_dropout(d),
               lambda: check_booster(d, mod), lambda: check_settling(d, mod), lambda: check_area(d)):
        try:
            out.append(fn())
        except ngspice.SimError as exc:
            out.append(Check("simulation", False, str(exc)))
    return out
