"""Lab 1: sizing the NMOS LDO with dynamic gate biasing, as code.

Paper: Giustolisi et al., "On-chip low drop-out voltage regulator with NMOS power transistor and dynamic biasing
technique", sections 2 and 3. Limits come from spec/ldo.yaml through
igalo.spec; design inputs from inputs.yaml beside this file (given with the lab). Every device figure (V_THN, V_DSsat, mu_n*C_ox,
C_gg) comes from an ngspice operating point of the kit's hv NMOS, never from a textbook constant.

Fill in every function marked TODO. `python sizing.py` prints your design; `make grade-01 SUBMISSION=<dir>`
grades it by simulating what you sized.
"""
from __future__ import annotations

import math
from pathlib import Path

import sympy as sp
import yaml

from igalo import corners, spec
from igalo.devices import op_point, vg_at_current  # ngspice benches of a kit device (given)

HERE = Path(__file__).resolve().parent
INPUTS_FILE = HERE / "inputs.yaml"  # the lab's given design inputs, copied beside this file


def inputs() -> dict:
    return yaml.safe_load(INPUTS_FILE.read_text())


# ---------------------------------------------------------------------------------------------------------------
# 1. Threshold with the body effect, and the shift V_B (paper eqs. 2-4)
# ---------------------------------------------------------------------------------------------------------------
def vthn_pass(corner, vout: float, vin: float) -> float:
    """V_THN of the pass device as it sits in the regulator: source at VOUT, bulk at ground (no isolated well
    for the hv NMOS), drain at VIN, gate near its working point. TODO."""
    # BEGIN SOLUTION
    p = inputs()["pass_device"]
    vsrc = vout  # the source sits at VOUT, the bulk at 0 V: V_SB = VOUT
    return op_point(corner, vg=vsrc + 1.0, vd=vsrc + (vin - vout), vs=vsrc, vb=0.0, w=p["probe_w"],
                    l=p["l"])["vth"]
    # END SOLUTION


def v_b(vout: float, vthn: float, vdsat: float, vdd: float) -> float:
    """Optimal shift across C_S, eq. (4). TODO."""
    # BEGIN SOLUTION
    return min(vout + vthn - vdsat, vdd)
    # END SOLUTION


def vgs_off(corner, vout: float, vin: float, i_off: float, w: float, l: float, ng: int) -> float:
    """The V_GS at which the whole pass device (ng fingers of w/ng) still conducts only i_off: the practical
    meaning of "off" in eq. (2) for a device millimetres wide, whose sub-threshold current at V_GS = V_THN
    is far above the bleeder current. TODO."""
    # BEGIN SOLUTION
    wf = w / ng
    return vg_at_current(corner, i_off, vd=vin, vs=vout, w=wf, l=l, m=ng) - vout
    # END SOLUTION


# ---------------------------------------------------------------------------------------------------------------
# 2. Pass device W/L from the triode equation (eqs. 5-7)
# ---------------------------------------------------------------------------------------------------------------
def kprime(ids: float, w: float, l: float, vgs: float, vth: float, vds: float) -> float:
    """mu_n*C_ox from one triode operating point, by inverting eq. (5). TODO."""
    # BEGIN SOLUTION
    return ids / ((w / l) * (vgs - vth - vds / 2.0) * vds)
    # END SOLUTION


def w_over_l(i_max: float, kp: float, vgs_max: float, vthn: float, v_do: float) -> float:
    """Aspect ratio that carries i_max with V_DS = v_do at V_GS = vgs_max: eq. (6) solved with sympy. TODO."""
    # BEGIN SOLUTION
    WL, I, K, VGS, VT, VDS = sp.symbols("WL I K VGS VT VDS", positive=True)
    eq5 = sp.Eq(I, K * WL * (VGS - VT - VDS / 2) * VDS)
    sol = sp.solve(eq5, WL)[0]
    return float(sol.subs({I: i_max, K: kp, VGS: vgs_max, VT: vthn, VDS: v_do}))
    # END SOLUTION


# ---------------------------------------------------------------------------------------------------------------
# 3. Clock booster high level (eq. 13) and the SC settling time (eq. 12)
# ---------------------------------------------------------------------------------------------------------------
def booster_high(c2: float, cpar: float, vdd: float) -> float:
    """High level of a boosted phase, eq. (13). TODO."""
    # BEGIN SOLUTION
    return (1.0 + c2 / (c2 + cpar)) * vdd
    # END SOLUTION


def settling_time(t_s: float, c_s: float, c_r: float) -> float:
    """Settling time of the voltage across C_S, eq. (12): four time constants of the SC integrator. TODO."""
    # BEGIN SOLUTION
    return 4.0 * t_s * c_s / c_r
    # END SOLUTION


def cmim(w: float, l: float) -> float:
    """Capacitance of a cap_cmim plate w x l (kit: 1.5 fF/um^2 area term at typical). Given."""
    return 1.5e-3 * w * l


def cpar_of_load(corner, vdd: float) -> float:
    """Gate capacitance that one booster output drives (inputs.yaml booster.load), from operating points with
    each gate at its boosted level. TODO."""
    # BEGIN SOLUTION
    cb = inputs()["booster"]
    c2 = cmim(cb["c2"]["w"], cb["c2"]["l"])
    vg = booster_high(c2, 0.0, vdd)  # first guess for the gate bias; the gate capacitance of a switch that is on
    total = 0.0
    for g in cb["load"]:
        op = op_point(corner, vg=vg, vd=g["d"], vs=g["s"], vb=g["b"], w=g["w"], l=g["l"], model=g["model"])
        total += op["cgg"]
    return total
    # END SOLUTION


# ---------------------------------------------------------------------------------------------------------------
# 4. The whole sizing
# ---------------------------------------------------------------------------------------------------------------
def design() -> dict:
    """Size the regulator's key elements. Returns a dict with (base SI units):
    vthn_min, vthn_max, vthn_by_corner, vb_target, vgs_off_by_corner, i_off, vdsat_h, kp_worst, corner_worst, wl, w, l, ng, v_do_design,
    cgg_pass, c_s, c_r, t_s, clock_period, c2, cpar, vboost_high (at VIN typical, tt). TODO."""
    # BEGIN SOLUTION
    inp = inputs()
    p, a = inp["pass_device"], inp["amplifier"]
    vout = spec.limit("vout", "typ")
    vin_min = spec.limit("vin", "min")
    vin_typ = spec.limit("vin", "typ")
    i_max = spec.limit("iload_max", "min")
    v_do = p["vdo_design_fraction"] * spec.limit("dropout", "max")
    vdsat = a["vdsat_h"]

    # V_THN with the body effect (V_SB = VOUT) at every corner; eq. (4) at VIN minimum gives V_B = VDD there.
    vths = {c.name: vthn_pass(c, vout, c.vin) for c in corners.corner_set(inp["bias"]["vb_corner_set"])}
    vthn_min, vthn_max = min(vths.values()), max(vths.values())

    # W/L at the worst corner, VIN minimum: V_GS,max = V_B + VDD - V_DSsat - VOUT (eq. 6), V_B = VDD there
    # whenever VOUT + V_THN - V_DSsat > VIN minimum (true for every corner here).
    best = None
    for c in corners.corner_set(inp["bias"]["wl_corner_set"]):
        vth = vthn_pass(c, vout, vin_min)
        vb = v_b(vout, vth, vdsat, vin_min)
        vgs_max = vb + vin_min - vdsat - vout
        op = op_point(c, vg=vout + vgs_max, vd=vout + v_do, vs=vout, w=p["probe_w"], l=p["l"])
        kp = kprime(op["ids"], p["probe_w"], p["l"], vgs_max, vth, v_do)
        wl = w_over_l(i_max, kp, vgs_max, vth, v_do)
        if best is None or wl > best["wl"]:
            best = {"wl": wl, "kp_worst": kp, "corner_worst": c.name, "vgs_max": vgs_max,
                    "cgg_unit": op["cgg"] / p["probe_w"]}
    l = p["l"]
    ng = math.ceil(best["wl"] * l / p["w_finger"])
    w = ng * p["w_finger"]
    cgg_pass = best["cgg_unit"] * w

    # eq. (3) with "off" made precise: at V_G,min = V_B + V_DSsat and VIN maximum, M_N conducts at most half the
    # internal bleeder current, at the leakiest corner; V_B = min(that, VDD) (eq. 4).
    i_off = 0.5 * spec.limit("iload_min", "bleeder_min")
    vin_max = spec.limit("vin", "max")
    voff = {c.name: vgs_off(c, vout, vin_max, i_off, w, l, ng)
            for c in corners.corner_set(inp["bias"]["vb_corner_set"])}
    vb_target = v_b(vout, min(voff.values()), vdsat, float("inf"))

    # C_S against the gate load; C_R from the settling budget (eq. 12 solved for C_R)
    c_s = inp["shift"]["cs_over_cgg"] * cgg_pass
    t_target = inp["shift"]["ts_fraction_of_startup"] * spec.limit("startup", "max")
    t_clk = inp["shift"]["clock_period"]
    c_r = 4.0 * t_clk * c_s / t_target
    t_s = settling_time(t_clk, c_s, c_r)

    cb = inp["booster"]
    c2 = cmim(cb["c2"]["w"], cb["c2"]["l"])
    tt = corners.corner("tt")
    cpar = cpar_of_load(tt, vin_typ)
    return {
        "vthn_min": vthn_min, "vthn_max": vthn_max, "vthn_by_corner": vths, "vb_target": vb_target,
        "vgs_off_by_corner": voff, "i_off": i_off,
        "vdsat_h": vdsat, "kp_worst": best["kp_worst"], "corner_worst": best["corner_worst"],
        "vgs_max": best["vgs_max"], "wl": best["wl"], "w": w, "l": l, "ng": ng, "v_do_design": v_do,
        "cgg_pass": cgg_pass, "c_s": c_s, "c_r": c_r, "t_s": t_s, "clock_period": t_clk,
        "c2": c2, "cpar": cpar, "vboost_high": booster_high(c2, cpar, vin_typ),
    }
    # END SOLUTION


if __name__ == "__main__":
    for k, v in design().items():
        print(f"{k:14s} {v}")
