"""Lab 10: the active-filter hybrid regulator of Kose et al., "An Area Efficient On-Chip Hybrid Voltage Regulator",
sized on SG13G2 and compared with our NMOS LDO. Reported, not graded as a block.

  1. the third-order unity-gain Sallen-Key low-pass, H(s) by nodal analysis in sympy; the sensitivities of its
     pole pair (Q, w0), its real pole and its -3 dB frequency, and the paper's Table I recomputed
  2. a 0.5 dB Chebyshev type I at 50 MHz from rppd and cap_cmim, and the op-amp's output stage for the load
  3. the paper's figures of merit for its Table II and for our regulator (figures read from our results)

Fill in every function marked TODO. `python hybrid_lab.py` writes report.md beside this file (sections you have
not done yet say TODO); `make grade-10 SUBMISSION=<dir>` checks your numbers against independent computations
and an ngspice run of your filter built from kit devices.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import sympy as sp
import yaml

from igalo import corners, hybrid, spec
from igalo.devices import op_point

HERE = Path(__file__).resolve().parent
INPUTS_FILE = HERE / "design.yaml"               # given with the lab
PAPER_FILE = HERE / "kose_hybrid_tables.yaml"    # given with the lab: the paper's Table I and II as printed

ELEMENTS = ("R1", "R2", "R3", "C1", "C2", "C3")
s = sp.Symbol("s")
SYM = {k: sp.Symbol(k, positive=True) for k in ELEMENTS}
R1, R2, R3, C1, C2, C3 = (SYM[k] for k in ELEMENTS)


def inputs() -> dict:
    return yaml.safe_load(INPUTS_FILE.read_text())


def paper() -> dict:
    return yaml.safe_load(PAPER_FILE.read_text())


# ---------------------------------------------------------------------------------------------------------------
# 1. The filter, symbolically
# ---------------------------------------------------------------------------------------------------------------
def sk3_transfer() -> sp.Expr:
    """H(s) = V_out/V_in of the unity-gain third-order Sallen-Key low-pass, by nodal analysis:
    in -R1- a, C1 a-gnd; a -R2- b, C2 b-out (feedback); b -R3- c, C3 c-gnd; out = c (unity-gain op-amp).
    Return a sympy expression in s and the symbols of SYM. TODO."""
    # BEGIN SOLUTION
    vi, va, vb, vo = sp.symbols("v_i v_a v_b v_o")
    kcl = [(va - vi) / R1 + va * s * C1 + (va - vb) / R2,          # node a
           (vb - va) / R2 + (vb - vo) * s * C2 + (vb - vo) / R3,   # node b (C2 to the output)
           (vo - vb) / R3 + vo * s * C3]                            # node c = out
    sol = sp.solve(kcl, [va, vb, vo], dict=True)[0]
    return sp.simplify(sol[vo] / vi)
    # END SOLUTION


def denominator_coeffs(h: sp.Expr) -> tuple:
    """(a1, a2, a3) of the normalised denominator D(s) = 1 + a1 s + a2 s^2 + a3 s^3 (H(0) = 1). Given."""
    num, den = sp.fraction(sp.together(h))
    num, den = sp.Poly(sp.expand(num), s), sp.Poly(sp.expand(den), s)
    c = den.all_coeffs()[::-1]
    n0 = num.all_coeffs()[-1]
    if sp.simplify(c[0] - n0) != 0:
        raise ValueError("H(0) is not 1: not a unity-gain low-pass")
    return tuple(sp.simplify(ci / c[0]) for ci in c[1:4])


def pole_params(a1: float, a2: float, a3: float) -> dict:
    """Real pole p, pole-pair w0 and Q (rad/s) of 1 + a1 s + a2 s^2 + a3 s^3. Given."""
    r = np.roots([a3, a2, a1, 1.0])
    real = [x.real for x in r if abs(x.imag) < 1e-9 * abs(x)]
    cplx = [x for x in r if abs(x.imag) >= 1e-9 * abs(x)]
    if len(real) != 1 or len(cplx) != 2:
        raise ValueError(f"not one real pole and one complex pair: {r}")
    w0 = abs(cplx[0])
    return {"p": -real[0], "w0": w0, "q": w0 / (-2.0 * cplx[0].real)}


def f3db_of(a1: float, a2: float, a3: float) -> float:
    """-3 dB frequency (Hz) of 1/D(jw): the positive root of |D(jw)|^2 = 2, a cubic in u = w^2. Given."""
    u = np.roots([a3 ** 2, a2 ** 2 - 2 * a1 * a3, a1 ** 2 - 2 * a2, -1.0])
    u = min(x.real for x in u if abs(x.imag) < 1e-9 * abs(x) and x.real > 0)
    return math.sqrt(u) / (2 * math.pi)


def coeffs_at(values: dict) -> tuple:
    a = denominator_coeffs(sk3_transfer())
    sub = {SYM[k]: v for k, v in values.items()}
    return tuple(float(x.subs(sub)) for x in a)


def sensitivities(values: dict) -> dict:
    """Normalised sensitivities S_x^y = (x/y) dy/dx of y in {q, w0, p, f3db} to every element x, from symbolic
    derivatives, evaluated at `values` ({'R1': ohm, ..., 'C3': F}). Returns {y: {element: S}}.
    Method: S of each coefficient a_i is symbolic; a(p, w0, Q) is known, so S_theta = J^-1 S_a with J the
    log-derivative Jacobian of a with respect to (p, w0, Q); f3db by implicit differentiation of
    |D(jw)|^2 = 2. TODO."""
    # BEGIN SOLUTION
    a_sym = denominator_coeffs(sk3_transfer())
    at = {SYM[name]: val for name, val in values.items()}
    s_a = sp.Matrix([[x * sp.diff(ai, x) / ai for x in SYM.values()] for ai in a_sym])   # 3 x 6, symbolic
    P, W, Qs = sp.symbols("p w0 Q", positive=True)
    a_m = [1 / P + 1 / (Qs * W), 1 / W ** 2 + 1 / (P * Qs * W), 1 / (P * W ** 2)]
    J = sp.Matrix([[th * sp.diff(ai, th) / ai for th in (P, W, Qs)] for ai in a_m])
    pp = pole_params(*(float(x.subs(at)) for x in a_sym))
    Jn = np.array(J.subs({P: pp["p"], W: pp["w0"], Qs: pp["q"]}).evalf(), dtype=float)
    San = np.array(s_a.subs(at).evalf(), dtype=float)
    S = np.linalg.solve(Jn, San)                                   # rows: p, w0, Q
    # f3db: F(w, a) = (1 - a2 w^2)^2 + (a1 w - a3 w^3)^2 - 2 = 0; S = -(x dF/dx) / (w dF/dw)
    w = sp.Symbol("w", positive=True)
    B1, B2, B3 = sp.symbols("b1 b2 b3")
    F = (1 - B2 * w ** 2) ** 2 + (B1 * w - B3 * w ** 3) ** 2 - 2
    an = [float(x.subs(at)) for x in a_sym]
    w3 = 2 * math.pi * f3db_of(*an)
    num = {B1: an[0], B2: an[1], B3: an[2], w: w3}
    dF_dw = float(sp.diff(F, w).subs(num))
    dF_da = [float(sp.diff(F, A).subs(num)) for A in (B1, B2, B3)]
    out = {"p": {}, "w0": {}, "q": {}, "f3db": {}}
    for j, k in enumerate(ELEMENTS):
        out["p"][k], out["w0"][k], out["q"][k] = S[0, j], S[1, j], S[2, j]
        x_da_dx = [San[i, j] * an[i] for i in range(3)]            # x * da_i/dx
        out["f3db"][k] = -sum(d * g for d, g in zip(dF_da, x_da_dx)) / (w3 * dF_dw)
    return out
    # END SOLUTION


def section_model() -> dict:
    """The paper's reading of Table I: the pole pair as the Sallen-Key biquad R2, R3, C2 (feedback), C3 (ground)
    alone, and the real pole as R1, C1 alone. Returns sympy expressions {'q': Q, 'w0': w0, 'wp': 1/(R1 C1)} of the
    biquad derived by nodal analysis. TODO."""
    # BEGIN SOLUTION
    vi, vb, vo = sp.symbols("v_i v_b v_o")
    kcl = [(vb - vi) / R2 + (vb - vo) * s * C2 + (vb - vo) / R3, (vo - vb) / R3 + vo * s * C3]
    h = sp.solve(kcl, [vb, vo], dict=True)[0][vo] / vi
    db = sp.fraction(sp.together(h))[1]
    c = sp.Poly(sp.expand(db), s).all_coeffs()[::-1]
    b1, b2 = sp.simplify(c[1] / c[0]), sp.simplify(c[2] / c[0])
    return {"q": sp.simplify(sp.sqrt(b2) / b1), "w0": sp.simplify(1 / sp.sqrt(b2)), "wp": 1 / (R1 * C1)}
    # END SOLUTION


def pct_change(expr: sp.Expr, values: dict, element: str, step: float = 0.01) -> float:
    """Per cent change of expr when one element rises by `step` (the paper's +1 %). Given."""
    sub = {SYM[k]: v for k, v in values.items()}
    y0 = float(expr.subs(sub))
    y1 = float(expr.subs({**sub, SYM[element]: values[element] * (1 + step)}))
    return 100.0 * (y1 / y0 - 1.0)


def table1_sections(values: dict) -> dict:
    """Table I as the paper builds it: % change of Q (the biquad's) and of the cut-off of the section the element
    belongs to (1/(R1 C1) for R1, C1; the biquad's w0 for the others), for +1 % of each element. TODO."""
    # BEGIN SOLUTION
    m = section_model()
    q = {k: pct_change(m["q"], values, k) for k in ELEMENTS}
    fc = {k: pct_change(m["wp"] if k in ("R1", "C1") else m["w0"], values, k) for k in ELEMENTS}
    return {"q": q, "cutoff": fc}
    # END SOLUTION


def table1_whole(values: dict) -> dict:
    """Table I for the whole coupled third-order filter: % change of the pole pair's Q and of the -3 dB frequency
    for +1 % of each element, recomputed from the coefficients (not from S), to compare with S. Given."""
    base = coeffs_at(values)
    q0, f0 = pole_params(*base)["q"], f3db_of(*base)
    out = {"q": {}, "cutoff": {}}
    for k in ELEMENTS:
        a = coeffs_at({**values, k: values[k] * 1.01})
        out["q"][k] = 100 * (pole_params(*a)["q"] / q0 - 1)
        out["cutoff"][k] = 100 * (f3db_of(*a) / f0 - 1)
    return out


def paper_ratio() -> float:
    """R2/R3 that the paper's Q entry for R2 implies in the section model (sympy solve of S_Q^R2 = printed). TODO."""
    # BEGIN SOLUTION
    r = sp.Symbol("r", positive=True)
    q = section_model()["q"]
    s_r2 = sp.simplify(R2 * sp.diff(q, R2) / q).subs(R2, r * R3)
    target = sp.nsimplify(paper()["table1"]["q"]["R2"])
    return float(sp.solve(sp.Eq(sp.simplify(s_r2), target), r)[0])
    # END SOLUTION


# ---------------------------------------------------------------------------------------------------------------
# 2. Sizing: Chebyshev type I on rppd and cap_cmim; the op-amp's output stage
# ---------------------------------------------------------------------------------------------------------------
def chebyshev_poles(order: int, ripple_db: float) -> dict:
    """Poles of the normalised Chebyshev type I low-pass (ripple band edge at 1 rad/s), order 3: the real pole p
    and the pair (w0, Q). TODO."""
    # BEGIN SOLUTION
    if order != 3:
        raise ValueError("this lab sizes the third-order filter only")
    eps = math.sqrt(10 ** (ripple_db / 10) - 1)
    a = math.asinh(1 / eps) / order
    sig, wi = math.sinh(a) * math.sin(math.pi / 6), math.cosh(a) * math.cos(math.pi / 6)  # theta_1 = pi/6
    w0 = math.hypot(sig, wi)
    return {"p": math.sinh(a), "w0": w0, "q": w0 / (2 * sig)}
    # END SOLUTION


def target_coeffs(order: int, ripple_db: float, f3db: float) -> tuple:
    """(a1, a2, a3) of the Chebyshev scaled so that its -3 dB frequency is f3db. Given."""
    c = chebyshev_poles(order, ripple_db)
    p, w0, q = c["p"], c["w0"], c["q"]
    a = (1 / p + 1 / (q * w0), 1 / w0 ** 2 + 1 / (p * q * w0), 1 / (p * w0 ** 2))
    k = 2 * math.pi * f3db / (2 * math.pi * f3db_of(*a))      # frequency scale: normalised f3db -> f3db
    return (a[0] / k, a[1] / k ** 2, a[2] / k ** 3)


_CAPS = None


def caps_for(r1: float, r2: float, r3: float, a: tuple) -> list:
    """Every positive (C1, C2, C3) that gives the coefficients a with these resistors. From the symbolic
    coefficients: a1 fixes C1 given C3 (linear), a2 then fixes C2, and a3 leaves a cubic in C3. Given."""
    global _CAPS
    if _CAPS is None:
        A1, A2, A3 = sp.symbols("A1 A2 A3")
        e1, e2, e3 = denominator_coeffs(sk3_transfer())
        c1 = sp.solve(sp.Eq(e1, A1), C1)[0]
        c2 = sp.solve(sp.Eq(e2.subs(C1, c1), A2), C2)[0]
        cubic = sp.Poly(sp.numer(sp.together(e3.subs({C1: c1, C2: c2}) - A3)), C3)
        args = (R1, R2, R3, A1, A2, A3)
        _CAPS = (sp.lambdify(args, cubic.all_coeffs()), sp.lambdify((C3,) + args, c1),
                 sp.lambdify((C3,) + args, c2))
    coef, f1, f2 = _CAPS
    out = []
    for r in np.roots([float(x) for x in coef(r1, r2, r3, *a)]):
        if abs(r.imag) > 1e-6 * abs(r) or r.real <= 0:
            continue
        c3 = r.real
        c = (f1(c3, r1, r2, r3, *a), f2(c3, r1, r2, r3, *a), c3)
        if min(c) > 0:
            out.append(tuple(float(x) for x in c))
    return out


def geometry(values: dict, inp: dict) -> dict:
    """Kit geometry of each element: rppd of width rppd_w and the length that gives R; cap_cmim square of the
    side that gives C (area and perimeter terms), both on the drawing grid. Returns {'R1': (w, l), ...}. TODO."""
    # BEGIN SOLUTION
    f, g = inp["filter"], inp["filter"]["grid"]
    snap = lambda x: round(x / g) * g
    out = {}
    for k in ("R1", "R2", "R3"):
        w = f["rppd_w"]
        l = (values[k] - 2 * hybrid.RZ_SPEC / w) * (w + hybrid.XW) / hybrid.RSH_RPPD   # rppd_r() solved for l
        out[k] = (w, snap(l))
    for k in ("C1", "C2", "C3"):
        # CA x^2 + 4 CP x - C = 0
        x = (-4 * hybrid.CMIM_PERIM + math.sqrt(16 * hybrid.CMIM_PERIM ** 2 + 4 * hybrid.CMIM_AREA * values[k])) \
            / (2 * hybrid.CMIM_AREA)
        x = max(snap(x), f["cmim_min_side"])
        out[k] = (x, x)
    return out
    # END SOLUTION


def size_filter(inp: dict | None = None) -> dict:
    """The filter: resistors from r_choices and the capacitors they force, choosing the triple with the least
    capacitor spread (max C / min C) among those within the capacitor budget and above cap_min; then the
    geometry. Returns {'target': (a1, a2, a3), 'chosen': {R1..C3 as solved}, 'geom': ..., 'values': {R1..C3
    realised by the geometry}, 'spread': ..., 'cap_total': ...}. TODO."""
    # BEGIN SOLUTION
    inp = inputs() if inp is None else inp
    f = inp["filter"]
    a = target_coeffs(f["order"], f["ripple_db"], f["f3db"])
    best = None
    rc = f["r_choices"]
    for r1 in rc:
        for r2 in rc:
            for r3 in rc:
                for c in caps_for(r1, r2, r3, a):
                    if sum(c) > f["cap_total_max"] or min(c) < f["cap_min"]:
                        continue
                    key = (max(c) / min(c), sum(c))
                    if best is None or key < best[0]:
                        best = (key, dict(zip(ELEMENTS, (r1, r2, r3) + c)))
    if best is None:
        raise ValueError("no resistor triple gives capacitors inside the budget")
    chosen = best[1]
    geom = geometry(chosen, inp)
    values = {k: (hybrid.rppd_r(*geom[k]) if k[0] == "R" else hybrid.cmim_c(*geom[k])) for k in ELEMENTS}
    caps = [values[k] for k in ("C1", "C2", "C3")]
    return {"target": a, "chosen": chosen, "geom": geom, "values": values, "spread": max(caps) / min(caps),
            "cap_total": sum(caps)}
    # END SOLUTION


def response_db(values: dict, f: np.ndarray) -> np.ndarray:
    """|H(j 2 pi f)| in dB from the symbolic H at these element values. Given."""
    h = sp.lambdify(s, sk3_transfer().subs({SYM[k]: v for k, v in values.items()}), "numpy")
    return 20 * np.log10(np.abs(h(2j * np.pi * np.asarray(f))))


def size_output_stage(inp: dict | None = None) -> dict:
    """The op-amp's output stage (it carries the whole load):
      paper: hv NMOS follower at the paper's point (vin, vout, iload), gate at vin - vdsat_drive;
      ours_n: the same follower at our VIN minimum, VOUT and maximum load (spec rows): its gate is then at VOUT or
              below, so report the current one finger carries and whether any width can do it;
      ours_p: the PMOS common-source variant for our load: gate driven to vdsat_drive, V_SD = dropout limit.
    Fingers of w_finger at the worst corner: n = ceil(I / I_finger). Returns {case: {'fingers', 'i_finger',
    'w', 'area', 'feasible', 'bias': {...}}}. TODO."""
    # BEGIN SOLUTION
    inp = inputs() if inp is None else inp
    o = inp["output_stage"]
    c = corners.corner(o["worst_corner"])
    wf, l, vd = o["w_finger"], o["l"], o["vdsat_drive"]
    vin, vout = c.vin, spec.limit("vout", "typ")
    iload, vdo = spec.limit("iload_max", "min"), spec.limit("dropout", "max")
    pc = o["paper_case"]
    cases = {
        "paper": dict(model=o["model_n"], i=pc["iload"], vg=pc["vin"] - vd, vd=pc["vin"], vs=pc["vout"], vb=0.0),
        "ours_n": dict(model=o["model_n"], i=iload, vg=vin - vd, vd=vin, vs=vout, vb=0.0),
        "ours_p": dict(model=o["model_p"], i=iload, vg=vd, vd=vin - vdo, vs=vin, vb=vin),
    }
    out = {}
    for name, b in cases.items():
        i1 = abs(op_point(c, vg=b["vg"], vd=b["vd"], vs=b["vs"], vb=b["vb"], w=wf, l=l, model=b["model"])["ids"])
        n = math.ceil(b["i"] / i1) if i1 > 0 else math.inf
        feasible = n <= 10000      # above 10 000 fingers (10 cm of gate) no width is a design
        out[name] = {"fingers": n, "i_finger": i1, "w": n * wf if feasible else math.inf,
                     "area": n * wf * l if feasible else math.inf, "feasible": feasible, "corner": c.name,
                     "bias": {k: b[k] for k in ("model", "i", "vg", "vd", "vs", "vb")}}
    return out
    # END SOLUTION


# ---------------------------------------------------------------------------------------------------------------
# 3. Figures of merit (paper eqs. 1-4)
# ---------------------------------------------------------------------------------------------------------------
def fom_guo(k: float, dv: float, iq: float, di: float) -> float:
    """Eq. (1): K * dV_out * I_Q / dI_out, in V (base SI inputs). TODO."""
    # BEGIN SOLUTION
    return k * dv * iq / di
    # END SOLUTION


def fom1(k: float, dv: float, iq: float, di: float, rt: float, area: float) -> float:
    """Eq. (3) in the units that reproduce the paper's printed Table II: R_t in ns and A in mm^2 (rt in s and area
    in m^2 here). TODO."""
    # BEGIN SOLUTION
    return fom_guo(k, dv, iq, di) * (rt * 1e9) * (area * 1e6)
    # END SOLUTION


def fom2(k: float, dv: float, iq: float, di: float, rt: float, area: float, tech: float) -> float:
    """Eq. (4) as the printed Table II evaluates it: FOM1 divided by the square of the node in um (tech in m).
    TODO."""
    # BEGIN SOLUTION
    return fom1(k, dv, iq, di, rt, area) / (tech * 1e6) ** 2
    # END SOLUTION


def _hi(x) -> float | None:
    """Largest figure of a printed entry ("0.02-0.34" -> 0.34); None for N/A."""
    if x is None:
        return None
    return max(float(v) for v in str(x).split("-"))


def table2_inputs(col: dict, load_step_ma=None) -> dict | None:
    """FOM inputs of one Table II column in base SI: the largest printed I_Q and response time (the ones that
    reproduce the printed FOMs), dI_out = the maximum current (a 0 -> I_max step) unless the step is given."""
    if col.get("k") is None:
        return None
    di = (load_step_ma[1] - load_step_ma[0]) * 1e-3 if load_step_ma else col["imax_ma"] * 1e-3
    return {"k": col["k"], "dv": col["dvout_mv"] * 1e-3, "iq": _hi(col["iq_ma"]) * 1e-3, "di": di,
            "rt": _hi(col["response_ns"]) * 1e-9, "area": col["area_mm2"] * 1e-6, "tech": col["tech_nm"] * 1e-9}


def ldo_inputs(inp: dict | None = None, figures: dict | None = None) -> dict:
    """Our regulator's FOM inputs: measured figures (igalo.hybrid.ldo_figures, read from the datasheet `make`
    writes: the schematic's clocked load step and the layout's bounding-box area) where they exist, None where
    not. area_label / area_source say which area was used."""
    inp = inp or inputs()
    fig = figures if figures is not None else hybrid.ldo_figures()
    t_min = min(c["transition_ns"] for c in paper()["table2"]["columns"] if c.get("transition_ns")) * 1e-9
    ls = inp["fom"]["load_step"]
    return {"k": inp["fom"]["transition_ours"] / t_min, "dv": fig["undershoot"], "iq": fig["iq"],
            "di": ls[1] - ls[0], "rt": fig["settle"], "area": fig.get("area"),
            "tech": inp["fom"]["tech_nm_ours"] * 1e-9, "source": fig["source"],
            "area_label": fig.get("area_label"), "area_source": fig["source"] if fig.get("area") else None}


def ldo_post_inputs(inp: dict | None = None, post: dict | None = None) -> dict:
    """The same inputs after layout (igalo.hybrid.ldo_postlayout: extracted netlist at tt, its area)."""
    return ldo_inputs(inp, post if post is not None else hybrid.ldo_postlayout())


def ldo_bound_inputs(inp: dict | None = None) -> dict:
    """Our regulator at its specification limits (spec/ldo.yaml): the worst FOM it may have and still pass.
    A bound, not a measurement."""
    inp = inp or inputs()
    t_min = min(c["transition_ns"] for c in paper()["table2"]["columns"] if c.get("transition_ns")) * 1e-9
    ls = inp["fom"]["load_step"]
    return {"k": inp["fom"]["transition_ours"] / t_min, "dv": spec.limit("load_step", "undershoot_max"),
            "iq": spec.limit("iq", "max"), "di": ls[1] - ls[0], "rt": spec.limit("load_step", "settle_max"),
            "area": spec.limit("area", "max"), "tech": inp["fom"]["tech_nm_ours"] * 1e-9}


def foms(x: dict) -> dict:
    """FOM_guo, FOM1, FOM2 of one set of inputs; None where an input is missing."""
    have = lambda *ks: all(x.get(k) is not None for k in ks)
    g = fom_guo(x["k"], x["dv"], x["iq"], x["di"]) if have("k", "dv", "iq", "di") else None
    f1 = fom1(x["k"], x["dv"], x["iq"], x["di"], x["rt"], x["area"]) if have("k", "dv", "iq", "di", "rt",
                                                                              "area") else None
    f2 = fom2(x["k"], x["dv"], x["iq"], x["di"], x["rt"], x["area"], x["tech"]) if f1 is not None else None
    return {"guo": g, "fom1": f1, "fom2": f2}


def fom_table(figures: dict | None = None, post_figures: dict | None = None) -> tuple[str, dict]:
    """One Markdown table: every Table II column (printed FOMs and ours recomputed), the hybrid regulator, our LDO
    from its measured figures ("not measured yet" where a figure is missing), after layout where that was run,
    and at its spec limits."""
    inp, pap = inputs(), paper()
    nm = "not measured yet"
    fmt = lambda v, f="{:.3g}": f.format(v) if isinstance(v, (int, float)) and v is not None else (v or "N/A")
    rows, res = [], {}
    for col in pap["table2"]["columns"]:
        hyb = col["ref"] == "this work"
        x = table2_inputs(col, pap["table2"]["hybrid_load_step_ma"] if hyb else None)
        f = foms(x) if x else {"guo": None, "fom1": None, "fom2": None}
        res[col["ref"]] = {"inputs": x, "foms": f, "printed": {"fom1": col["fom1"], "fom2": col["fom2"]}}
        name = "hybrid (Kose et al.)" if hyb else col["ref"]
        rows.append([name, col["type"], col["tech_nm"], col["response_ns"] or "N/A", col["area_mm2"],
                     col["dvout_mv"] or "N/A", col["iq_ma"] or "N/A", col["k"] or "N/A", fmt(f["guo"]),
                     fmt(col["fom1"]), fmt(f["fom1"]), fmt(col["fom2"]), fmt(f["fom2"])])
    ours = ldo_inputs(inp, figures)
    f = foms(ours)
    res["ours"] = {"inputs": ours, "foms": f}
    post = ldo_post_inputs(inp, post_figures)
    fp = foms(post)
    res["ours_post"] = {"inputs": post, "foms": fp}

    def measured_row(name, x, fx, no_area):
        v = lambda key, scale, form: form.format(x[key] * scale) if x[key] is not None else nm
        return [name, "LDO+SC", inp["fom"]["tech_nm_ours"], v("rt", 1e9, "{:.0f}"),
                v("area", 1e6, "{:.4g}") if x["area"] is not None else no_area, v("dv", 1e3, "{:.1f}"),
                v("iq", 1e3, "{:.3f}"), f"{x['k']:.0f}", fmt(fx["guo"]) if fx["guo"] is not None else nm, "–",
                fmt(fx["fom1"]) if fx["fom1"] is not None else nm, "–",
                fmt(fx["fom2"]) if fx["fom2"] is not None else nm]
    rows.append(measured_row("**our LDO** (measured: schematic load step, layout area)", ours, f,
                             "not measured yet (Lab 5)"))
    if post["source"] and "not written yet" not in post["source"]:
        rows.append(measured_row("our LDO after layout (extracted, tt)", post, fp, nm))
    b = ldo_bound_inputs(inp)
    fb = foms(b)
    res["ours_bound"] = {"inputs": b, "foms": fb}
    rows.append(["our LDO at its spec limits (bound)", "LDO+SC", inp["fom"]["tech_nm_ours"],
                 f"≤ {b['rt'] * 1e9:.0f}", f"≤ {b['area'] * 1e6:.3g}", f"≤ {b['dv'] * 1e3:.0f}",
                 f"≤ {b['iq'] * 1e3:.2f}", f"{b['k']:.0f}", f"≤ {fb['guo']:.3g}", "–", f"≤ {fb['fom1']:.3g}", "–",
                 f"≤ {fb['fom2']:.3g}"])
    header = ["design", "type", "node (nm)", "R_t (ns)", "area (mm²)", "ΔV_out (mV)", "I_Q (mA)", "K",
              "FOM_guo (V)", "FOM1 printed", "FOM1 recomputed", "FOM2 printed", "FOM2 recomputed"]
    md = hybrid.md_table(header, rows)
    md += (f"\n\nOur LDO's figures come from `{ours['source']}` (corner tt; undershoot and the longer settling of "
           f"the {inp['fom']['load_step'][0] * 1e3:g} → {inp['fom']['load_step'][1] * 1e3:g} mA step, I_Q at no "
           "load: the schematic's clocked run A). FOM1 in V·ns·mm² and FOM2 in V·ns (FOM1 / T² with T in µm): the "
           "units that reproduce the printed numbers (the paper labels them V·µs·mm² and V·µs, and eq. 4 divides "
           "by T once).")
    if ours["area"] is not None:
        md += (f"\n\nArea used for our LDO: {ours['area'] * 1e6:.4g} mm², the {ours['area_label']} (the 'area' row, "
               f"layout column, of `{ours['area_source']}`; generated from the GDS by igalo/views.area_figure). It "
               "is the whole block's drawn outline, every sub-block and the routing between them, not the sum of "
               "device areas.")
    else:
        md += (f"\n\nOur LDO's area: not measured yet ({ours.get('area_label') or 'no area row with a layout value'}; "
               f"`{ours['source']}`), so no FOM that needs it is computed.")
    if post["source"] and "not written yet" not in post["source"]:
        same = post["area"] is not None and ours["area"] is not None and abs(post["area"] / ours["area"] - 1) < 1e-3
        md += (f"\n\nAfter layout: `{post['source']}` (tt, the extracted netlist's clocked run A; area "
               + (f"{post['area'] * 1e6:.4g} mm², {post['area_label']}" if post["area"] is not None else nm)
               + ("" if same or post["area"] is None or ours["area"] is None else
                  ": not the datasheet's; the two files were generated from different versions of the layout")
               + ").")
    return md, res


def term_factors(ours: dict, hyb: dict) -> dict:
    """FOM2 = K dV I_Q / dI * R_t * A / T^2: each term's factor ours / hybrid (a factor > 1 costs us); their
    product is the FOM2 ratio."""
    return {"K": ours["k"] / hyb["k"], "ΔV_out": ours["dv"] / hyb["dv"], "I_Q": ours["iq"] / hyb["iq"],
            "1/ΔI_out": hyb["di"] / ours["di"], "R_t": ours["rt"] / hyb["rt"], "area": ours["area"] / hyb["area"],
            "1/T²": (hyb["tech"] / ours["tech"]) ** 2}


def verdict(res: dict) -> str:
    """Which regulator wins on FOM2 (the paper's node-normalised figure), the factor and each term's share."""
    hyb = res["this work"]["foms"]["fom2"]
    ours = res["ours"]["foms"]["fom2"]
    if ours is not None:
        w = "the hybrid regulator" if hyb < ours else "our LDO"
        fac = term_factors(res["ours"]["inputs"], res["this work"]["inputs"])
        worst = max(fac, key=fac.get)
        text = (f"On FOM2 {w} wins: {hyb:.3g} (hybrid) vs {ours:.3g} V·ns (ours, measured), a factor "
                f"{max(ours, hyb) / min(ours, hyb):.2f}. Per term, ours / hybrid (> 1 costs us): "
                + ", ".join(f"{k} {v:.2f}" for k, v in fac.items())
                + f"; the largest is {worst}. For FOM2 to tie, our area would have to be "
                f"{res['ours']['inputs']['area'] * hyb / ours * 1e6:.3g} mm² with the other terms as they are.")
        post = res.get("ours_post", {}).get("foms", {}).get("fom2")
        if post is not None:
            text += (f" After layout (extracted, tt) our FOM2 is {post:.3g} V·ns, {post / hyb:.3g}x the hybrid's "
                     f"({'worse' if post > ours else 'better'} than the schematic's by {max(post, ours) / min(post, ours):.3g}x; "
                     "Lab 5's README says why the laid-out block's load step moved).")
        return text
    bound = res["ours_bound"]["foms"]["fom2"]
    why = [w for w, miss in (("no layout area", res["ours"]["inputs"]["area"] is None),
                             ("no clocked results", res["ours"]["foms"]["guo"] is None)) if miss]
    return (f"Our LDO's FOM2 is not measured yet ({', '.join(why)}). At its spec limits it "
            f"would be ≤ {bound:.3g} V·ns against the hybrid's {hyb:.3g}: the bound alone does not decide, the "
            f"hybrid wins unless ours is {bound / hyb:.0f}x better than its limits.")


# ---------------------------------------------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------------------------------------------
def _try(fn, *a):
    try:
        return fn(*a), None
    except NotImplementedError:
        return None, "TODO"


def report(out: Path | None = None, figures: dict | None = None) -> dict:
    """Everything above, written to report.md (beside this file unless out is given). Sections whose functions
    are still TODO say so; the report is written either way."""
    out = Path(out or HERE / "report.md")
    inp, pap = inputs(), paper()
    md = ["# Lab 10 report: the active-filter hybrid regulator on SG13G2", ""]
    res = {}
    fil, err = _try(size_filter, inp)
    res["filter"] = fil
    md += ["## 1. Table I recomputed", ""]
    if fil is None:
        md += ["TODO (size_filter)", ""]
    else:
        v = fil["values"]
        sec, e1 = _try(table1_sections, v)
        whole = table1_whole(v) if sec is not None else None
        sens, e2 = _try(sensitivities, v)
        ratio, _ = _try(paper_ratio)
        res.update(table1_sections=sec, table1_whole=whole, sensitivities=sens, paper_ratio=ratio)
        if sec is None or sens is None:
            md += ["TODO (table1_sections, sensitivities)", ""]
        else:
            hdr = ["% change for +1 %", *ELEMENTS]
            rows = [["Q, paper (Table I)", *[pap["table1"]["q"][k] for k in ELEMENTS]],
                    ["Q, per section (ours)", *[f"{sec['q'][k]:+.2f}" for k in ELEMENTS]],
                    ["Q, whole filter", *[f"{whole['q'][k]:+.2f}" for k in ELEMENTS]],
                    ["S_Q symbolic", *[f"{sens['q'][k]:+.2f}" for k in ELEMENTS]],
                    ["cut-off, paper (Table I)", *[pap["table1"]["cutoff"][k] for k in ELEMENTS]],
                    ["cut-off per section (ours)", *[f"{sec['cutoff'][k]:+.2f}" for k in ELEMENTS]],
                    ["f_-3dB, whole filter", *[f"{whole['cutoff'][k]:+.2f}" for k in ELEMENTS]],
                    ["S_f3dB symbolic", *[f"{sens['f3db'][k]:+.2f}" for k in ELEMENTS]],
                    ["S_w0 (pair) symbolic", *[f"{sens['w0'][k]:+.2f}" for k in ELEMENTS]],
                    ["S_p (real pole) symbolic", *[f"{sens['p'][k]:+.2f}" for k in ELEMENTS]]]
            md += [hybrid.md_table(hdr, rows), "",
                   f"Sums over the resistors: S_f3dB {round(sum(sens['f3db'][k] for k in ELEMENTS[:3]), 3) + 0.0:+.3f}, "
                   f"S_Q {round(sum(sens['q'][k] for k in ELEMENTS[:3]), 3) + 0.0:+.3f} (scaling every R by k scales every time "
                   f"constant by k: -1 and 0 exactly); the paper's cut-off row sums to "
                   f"{sum(pap['table1']['cutoff'][k] for k in ELEMENTS[:3]):+.1f}: it is not one frequency.",
                   "", f"R2/R3 implied by the paper's Q entry for R2 (section model): {ratio:.2f}" if ratio else "",
                   ""]
        md += ["## 2. Sizing", ""]
        fc = inp["filter"]
        rows = [[k, f"{fil['chosen'][k]:.4g}", f"{v[k]:.4g}", f"w = {fil['geom'][k][0] * 1e6:.3f} µm, "
                 f"l = {fil['geom'][k][1] * 1e6:.3f} µm", "rppd" if k[0] == "R" else "cap_cmim"] for k in ELEMENTS]
        md += [f"Chebyshev type I, order {fc['order']}, {fc['ripple_db']} dB ripple, f_-3dB = "
               f"{fc['f3db'] / 1e6:g} MHz; spread max C / min C = {fil['spread']:.1f}, total C = "
               f"{fil['cap_total'] * 1e12:.2f} pF (budget {fc['cap_total_max'] * 1e12:g} pF).", "",
               hybrid.md_table(["element", "solved", "realised (kit equation)", "geometry", "device"], rows), ""]
        a = coeffs_at(v)
        pp = pole_params(*a)
        f3 = f3db_of(*a)
        att = -response_db(v, [fc["f_switch"]])[0]
        md += [f"Predicted from the symbolic H with the realised values: f_-3dB = {f3 / 1e6:.2f} MHz, pair "
               f"f0 = {pp['w0'] / 2 / math.pi / 1e6:.2f} MHz with Q = {pp['q']:.3f}, real pole "
               f"{pp['p'] / 2 / math.pi / 1e6:.2f} MHz; the {fc['f_switch'] / 1e6:g} MHz switching fundamental "
               f"is attenuated by {att:.1f} dB.", ""]
        res["predicted"] = {"f3db": f3, **pp, "att_fsw_db": att}
        try:
            sim = hybrid.filter_ac(fil["geom"], corners.corner("tt"))
            f3s = hybrid.f_at_db(sim["f"], sim["mag_db"], -3.0103)
            pred_el = response_db(sim["elements"], sim["f"])
            m = sim["f"] <= 2 * f3
            err = float(np.max(np.abs(sim["mag_db"][m] - pred_el[m])))
            md += [f"ngspice (kit rppd and cap_cmim, tt; op-amp = unity VCVS in the bench): f_-3dB = "
                   f"{f3s / 1e6:.2f} MHz ({100 * (f3s / f3 - 1):+.2f} % from the prediction); |H| within "
                   f"{err:.3f} dB of the symbolic H evaluated with the element values measured in the same run, up "
                   f"to 2 f_-3dB.", ""]
            res["sim"] = {"f3db": f3s, "err_db": err}
        except Exception as exc:  # the report still gets written; the grader runs its own check
            md += [f"ngspice check did not run: {exc}", ""]
    out_st, e3 = _try(size_output_stage, inp)
    res["output_stage"] = out_st
    md += ["### Output stage", ""]
    if out_st is None:
        md += ["TODO (size_output_stage)", ""]
    else:
        rows = [[k, c["bias"]["model"], f"{c['bias']['i'] * 1e3:g}", f"{c['bias']['vg']:.2f} / {c['bias']['vs']:.2f}"
                 f" / {c['bias']['vd']:.2f}", f"{c['i_finger'] * 1e3:.4g}",
                 c["fingers"] if c["feasible"] else "no width does it",
                 f"{c['area'] * 1e12:.1f}" if c["feasible"] else "–"] for k, c in out_st.items()]
        md += [hybrid.md_table(["case", "device", "I (mA)", "V_G / V_S / V_D (V)", "I per 10 µm finger (mA)",
                                "fingers", "gate area (µm²)"], rows), ""]
    md += ["## 3. Figures of merit", ""]
    try:
        table, fr = fom_table(figures)
        res["fom"] = fr
        md += [table, "", verdict(fr), ""]
    except NotImplementedError:
        md += ["TODO (fom_guo, fom1, fom2)", ""]
    out.write_text("\n".join(md))
    res["report"] = out
    return res


if __name__ == "__main__":
    r = report(Path(sys.argv[1]) if len(sys.argv) > 1 else None)
    print(r["report"].read_text())
