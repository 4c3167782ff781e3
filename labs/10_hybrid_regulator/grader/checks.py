"""Lab 10 grader (reported, not graded as a block): the student's numbers are checked against computations the
grader makes on its own (numeric nodal analysis, finite differences, ngspice on kit devices), and the report must
be produced.

Checks (id: what it stands for):
  transfer      the symbolic H(s) equals a numeric nodal solution of the same network at the student's values
  sensitivity   every symbolic sensitivity (Q, w0, real pole, f_-3dB) equals a central finite difference of the
                grader's numeric coefficients (+-0.1 %): sign and size
  table1        the per-section Table I at the R2/R3 ratio the paper implies reproduces every printed entry to its
                printed precision; at the student's own design every entry not explained in design.yaml does too
  chebyshev     the realised values give the target -3 dB frequency (1 %) and passband ripple (0.05 dB)
  realizable    rppd and cap_cmim within the kit's minimum widths (Rppd.a, MIM.a), capacitors within the budget and
                above cap_min, and the stated values equal the kit equations of the stated geometry
  ngspice       the filter built from kit rppd and cap_cmim (op-amp: unity VCVS in the bench) follows the symbolic
                prediction: |H| within 0.3 dB up to 2 f_-3dB (element values measured in the same run) and f_-3dB
                within 2 % of the design's
  output_stage  the output devices carry the load at every corner of the short set; a case declared infeasible has
                the per-finger current the kit gives (5 %)
  fom           FOM1 and FOM2 recomputed for every Table II column with inputs reproduce the printed figures (5 %)
                except the columns explained in design.yaml; our LDO's figures come from the results file or read
                "not measured yet"
  report        report.md is written and holds Table I, the sizing and the FOM table
Every comparison is written so that a NaN fails it.
"""
from __future__ import annotations

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import yaml

from igalo import corners, hybrid
from igalo.devices import op_point
from igalo.grading import Check

EL = ("R1", "R2", "R3", "C1", "C2", "C3")
SENS_TOL = 0.02      # finite difference at +-0.1 % is exact to ~1e-6; 0.02 allows the student another f3db root
                     # tolerance, and is 5x below the smallest entry that matters (a wrong sign is >= 0.1)
PRINTED = 0.05       # half the printed precision of Table I
FOM_TOL = 0.05       # [12] reproduces within 3 % with the largest printed response time (5 us)
DB_TOL = 0.30        # rppd's distributed capacitance to substrate, absent from the lumped H, costs ~0.2 dB near
                     # the peak of the pair (measured 0.18 dB)
F3_TOL = 0.02        # kit equation vs the device's own R (0.5 % slope) and the same substrate capacitance


def load_submission(sub: Path):
    path = Path(sub) / "hybrid_lab.py"
    if not path.exists():
        raise FileNotFoundError(f"{path} not found: the submission must contain hybrid_lab.py")
    name = f"lab10_submission_{abs(hash(str(path.resolve())))}"
    s = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(s)
    sys.modules[name] = mod
    s.loader.exec_module(mod)
    return mod


# ---------------------------------------------------------------------------------------------------------------
# the grader's own numeric model of the network
# ---------------------------------------------------------------------------------------------------------------
def h_numeric(v: dict, s: complex) -> complex:
    """Nodal equations of: in -R1- a, C1 a-gnd; a -R2- b, C2 b-out; b -R3- c, C3 c-gnd; out = c."""
    g1, g2, g3 = 1 / v["R1"], 1 / v["R2"], 1 / v["R3"]
    y1, y2, y3 = s * v["C1"], s * v["C2"], s * v["C3"]
    Y = np.array([[g1 + y1 + g2, -g2, 0],
                  [-g2, g2 + y2 + g3, -(y2 + g3)],      # C2 goes to out = c
                  [0, -g3, g3 + y3]], dtype=complex)
    return np.linalg.solve(Y, np.array([g1, 0, 0], dtype=complex))[2]


def coeffs_numeric(v: dict) -> np.ndarray:
    """a1..a3 of 1/H = 1 + a1 s + a2 s^2 + a3 s^3 from three evaluations of H (real least squares)."""
    tau = (v["R1"] * v["C1"] * v["R2"] * v["C2"] * v["R3"] * v["C3"]) ** (1 / 3)
    rows, rhs = [], []
    for k in (0.3, 1.0, 3.0):
        s = 1j * k / tau
        y = 1 / h_numeric(v, s) - 1
        rows += [[(s ** n).real for n in (1, 2, 3)], [(s ** n).imag for n in (1, 2, 3)]]
        rhs += [y.real, y.imag]
    scale = np.array([tau, tau ** 2, tau ** 3])
    sol = np.linalg.lstsq(np.array(rows) * scale, np.array(rhs), rcond=None)[0]
    return sol * scale


def params(a: np.ndarray) -> dict:
    r = np.roots([a[2], a[1], a[0], 1.0])
    cp = r[np.argmax(np.abs(r.imag))]
    real = r[np.argmin(np.abs(r.imag))].real
    w0 = abs(cp)
    u = np.roots([a[2] ** 2, a[1] ** 2 - 2 * a[0] * a[2], a[0] ** 2 - 2 * a[1], -1.0])
    u = min(x.real for x in u if abs(x.imag) < 1e-9 * abs(x) and x.real > 0)
    return {"p": -real, "w0": w0, "q": w0 / (-2 * cp.real), "f3db": math.sqrt(u) / (2 * math.pi)}


# ---------------------------------------------------------------------------------------------------------------
def check_transfer(mod, v: dict) -> Check:
    import sympy as sp
    h = sp.lambdify(mod.s, mod.sk3_transfer().subs({mod.SYM[k]: x for k, x in v.items()}), "numpy")
    errs = []
    for f in np.logspace(5, 9, 13):
        s = 2j * math.pi * f
        ref = h_numeric(v, s)
        errs.append(abs(complex(h(s)) - ref) / abs(ref))
    # a NaN error (a pole on the axis, an undefined symbol) is the worst, not dropped by max()
    worst = float("nan") if any(e != e for e in errs) else max(errs)
    ok = worst < 1e-6
    return Check("transfer", ok, f"symbolic H(s) vs numeric nodal solution: worst relative error {worst:.1e} over "
                 f"0.1 MHz-1 GHz (limit 1e-6)" + ("" if ok else ": the network equations differ"), {"err": worst})


def check_sensitivity(mod, v: dict) -> Check:
    got = mod.sensitivities(v)
    bad, worst = [], 0.0
    for k in EL:
        hi = params(coeffs_numeric({**v, k: v[k] * 1.001}))
        lo = params(coeffs_numeric({**v, k: v[k] / 1.001}))
        for y in ("q", "w0", "p", "f3db"):
            fd = (math.log(hi[y]) - math.log(lo[y])) / (2 * math.log(1.001))
            err = got[y][k] - fd
            worst = max(worst, abs(err))
            if not abs(err) <= SENS_TOL:
                bad.append(f"S_{k}^{y} = {got[y][k]:+.3f} vs {fd:+.3f} by finite difference"
                           + (" (wrong sign)" if got[y][k] * fd < 0 and abs(fd) > 0.05 else ""))
    return Check("sensitivity", not bad, "; ".join(bad[:6]) + (f" (+{len(bad) - 6} more)" if len(bad) > 6 else "")
                 or f"24 sensitivities within {worst:.4f} of central finite differences (tolerance {SENS_TOL})",
                 {"worst": worst})


def check_table1(mod, v: dict, inp: dict, pap: dict) -> Check:
    t1 = pap["table1"]
    ratio = mod.paper_ratio()
    own_ratio = (0.5 - t1["q"]["R2"]) / (0.5 + t1["q"]["R2"])  # S_Q^R2 = 1/2 - R2/(R2+R3) of the biquad
    msgs = []
    if not abs(ratio - own_ratio) <= 0.01 * own_ratio:
        msgs.append(f"R2/R3 implied by the paper is {own_ratio:.2f}, not {ratio:.2f}")
    # at the paper's ratio; the paper's C2 is our C3 for Q (design.yaml table1_explained: labels)
    pv = {**v, "R2": ratio * v["R3"]}
    t = mod.table1_sections(pv)
    swap = {"C2": "C3", "C3": "C2"}
    for row in ("q", "cutoff"):
        for k in EL:
            ours = t[row][swap.get(k, k) if row == "q" else k]
            if not abs(ours - t1[row][k]) <= PRINTED:
                msgs.append(f"paper point: {row} {k} {ours:+.2f} % vs printed {t1[row][k]:+.1f} %")
    t = mod.table1_sections(v)
    expl = inp.get("table1_explained", {})
    for row in ("q", "cutoff"):
        for k in EL:
            if f"{row}.{k}" in expl:
                continue
            if not abs(t[row][k] - t1[row][k]) <= PRINTED:
                msgs.append(f"own design: {row} {k} {t[row][k]:+.2f} % vs printed {t1[row][k]:+.1f} % and not "
                            "explained in design.yaml")
    return Check("table1", not msgs, "; ".join(msgs) or f"Table I reproduced to ±{PRINTED} % at R2/R3 = "
                 f"{ratio:.2f} (paper's C2/C3 = our C3/C2 for Q); own design differs only where design.yaml "
                 f"explains ({', '.join(expl)})")


def check_chebyshev(v: dict, inp: dict) -> Check:
    f = inp["filter"]
    p = params(coeffs_numeric(v))
    fr = np.linspace(1e3, p["f3db"], 4000)
    mag = 20 * np.log10(np.abs([h_numeric(v, 2j * math.pi * x) for x in fr]))
    peaks = [i for i in range(1, len(mag) - 1) if mag[i] >= mag[i - 1] and mag[i] >= mag[i + 1]]
    last = peaks[-1] if peaks else 0
    ripple = float(mag[: last + 1].max() - mag[: last + 1].min())
    msgs = []
    if not abs(p["f3db"] / f["f3db"] - 1) <= 0.01:
        msgs.append(f"f_-3dB {p['f3db'] / 1e6:.2f} MHz vs {f['f3db'] / 1e6:g} MHz target "
                    f"({100 * (p['f3db'] / f['f3db'] - 1):+.1f} %)")
    if not abs(ripple - f["ripple_db"]) <= 0.05:
        msgs.append(f"passband ripple {ripple:.3f} dB vs {f['ripple_db']} dB")
    return Check("chebyshev", not msgs, "; ".join(msgs) or f"f_-3dB {p['f3db'] / 1e6:.2f} MHz, ripple "
                 f"{ripple:.3f} dB, Q {p['q']:.3f}", {"f3db": p["f3db"], "ripple": ripple})


def check_realizable(d: dict, inp: dict) -> Check:
    f = inp["filter"]
    msgs = []
    for k in EL:
        w, l = d["geom"][k]
        if k[0] == "R":
            if w < 0.5e-6 - 1e-12 or l < 0.5e-6 - 1e-12:
                msgs.append(f"{k}: rppd {w * 1e6:.2f} x {l * 1e6:.2f} um below 0.50 um (Rppd.a)")
            val = hybrid.rppd_r(w, l)
        else:
            if min(w, l) < f["cmim_min_side"] - 1e-12:
                msgs.append(f"{k}: cap_cmim side {min(w, l) * 1e6:.2f} um below MIM.a")
            val = hybrid.cmim_c(w, l)
        if not abs(val / d["values"][k] - 1) <= 0.005:
            msgs.append(f"{k}: geometry gives {val:.4g}, stated {d['values'][k]:.4g}")
    caps = [d["values"][k] for k in ("C1", "C2", "C3")]
    if not sum(caps) <= f["cap_total_max"]:
        msgs.append(f"total C {sum(caps) * 1e12:.2f} pF > {f['cap_total_max'] * 1e12:g} pF")
    if not min(caps) >= f["cap_min"] * 0.99:
        msgs.append(f"smallest C {min(caps) * 1e15:.0f} fF < {f['cap_min'] * 1e15:.0f} fF")
    return Check("realizable", not msgs, "; ".join(msgs) or f"kit geometries valid, total C "
                 f"{sum(caps) * 1e12:.2f} pF, smallest {min(caps) * 1e15:.0f} fF")


def check_ngspice(mod, d: dict) -> Check:
    v = d["values"]
    f3 = params(coeffs_numeric(v))["f3db"]
    msgs, figs = [], {}
    for c in corners.corner_set("short"):
        sim = hybrid.filter_ac(d["geom"], c)
        f3s = hybrid.f_at_db(sim["f"], sim["mag_db"], -3.0103)
        pred = mod.response_db(sim["elements"], sim["f"])
        m = sim["f"] <= 2 * f3
        err = float(np.max(np.abs(sim["mag_db"][m] - pred[m])))
        figs[c.name] = {"f3db": f3s, "err_db": err}
        if not err <= DB_TOL:
            msgs.append(f"{c.name}: |H| differs from the symbolic prediction by {err:.2f} dB (limit {DB_TOL} dB)")
        if c.name == "tt" and not abs(f3s / f3 - 1) <= F3_TOL:
            msgs.append(f"tt: f_-3dB {f3s / 1e6:.2f} MHz vs {f3 / 1e6:.2f} MHz designed ({100 * (f3s / f3 - 1):+.1f} "
                        f"%, limit {100 * F3_TOL:g} %)")
    spread = ", ".join(f"{k} {x['f3db'] / 1e6:.1f} MHz" for k, x in figs.items())
    return Check("ngspice", not msgs, "; ".join(msgs) or f"kit filter follows the symbolic H within "
                 f"{max(x['err_db'] for x in figs.values()):.2f} dB; f_-3dB {spread} (designed {f3 / 1e6:.2f})",
                 figs)


def check_output_stage(mod, inp: dict) -> Check:
    o = inp["output_stage"]
    st = mod.size_output_stage(inp)
    msgs, n_ok = [], 0
    wc = corners.corner(o["worst_corner"])
    for name, c in st.items():
        b = c["bias"]
        if not c["feasible"]:
            i1 = abs(op_point(wc, vg=b["vg"], vd=b["vd"], vs=b["vs"], vb=b["vb"], w=o["w_finger"], l=o["l"],
                              model=b["model"])["ids"])
            if not abs(c["i_finger"] - i1) <= 0.05 * i1 + 1e-12 or not b["i"] / max(i1, 1e-30) > 10000:
                msgs.append(f"{name}: declared infeasible with {c['i_finger'] * 1e3:.3g} mA per finger; the kit gives "
                            f"{i1 * 1e3:.3g} mA")
            continue
        n_ok += 1
        for cc in corners.corner_set("short"):
            # the bias follows the corner's VIN where the case is ours (gate/drain/source/bulk move with VIN)
            dv = cc.vin - wc.vin if name.startswith("ours") else 0.0
            shift = {"ours_p": dict(vg=b["vg"], vd=b["vd"] + dv, vs=b["vs"] + dv, vb=b["vb"] + dv),
                     "ours_n": dict(vg=b["vg"] + dv, vd=b["vd"] + dv, vs=b["vs"], vb=b["vb"])}.get(
                name, dict(vg=b["vg"], vd=b["vd"], vs=b["vs"], vb=b["vb"]))
            i = abs(op_point(cc, w=o["w_finger"], l=o["l"], model=b["model"], m=c["fingers"], **shift)["ids"])
            if not i >= b["i"]:
                msgs.append(f"{name} at {cc.label()}: {c['fingers']} fingers carry {i * 1e3:.1f} mA < "
                            f"{b['i'] * 1e3:g} mA (by {(b['i'] - i) * 1e3:.1f} mA)")
    if n_ok == 0:
        msgs.append("no output stage sized for the load")
    return Check("output_stage", not msgs, "; ".join(msgs) or ", ".join(
        f"{k}: {c['fingers']} fingers" if c["feasible"] else f"{k}: infeasible ({c['i_finger'] * 1e6:.3g} uA/finger)"
        for k, c in st.items()))


def check_fom(mod, inp: dict, pap: dict) -> Check:
    _, res = mod.fom_table()
    expl = inp.get("table2_explained", {})
    msgs, n = [], 0
    for col in pap["table2"]["columns"]:
        if col.get("fom1") is None or col["ref"] in expl:
            continue
        r = res[col["ref"]]["foms"]
        for key in ("fom1", "fom2"):
            n += 1
            got, want = r[key], col[key]
            if got is None or not abs(got / want - 1) <= FOM_TOL:
                msgs.append(f"{col['ref']} {key}: {got if got is None else f'{got:.4g}'} vs printed {want} "
                            f"({'missing' if got is None else f'{100 * (got / want - 1):+.1f} %'})")
    ld = hybrid.ldo_figures()
    ours = res["ours"]["inputs"]
    for k in ("iq", "dv", "rt", "area"):
        src = {"iq": "iq", "dv": "undershoot", "rt": "settle", "area": "area"}[k]
        if ours[k] != ld[src]:
            msgs.append(f"our LDO's {k} {ours[k]} is not the results file's {ld[src]} ({ld['source']})")
    f = res["ours"]["foms"]
    if ld["area"] is not None and None not in (ld["iq"], ld["undershoot"], ld["settle"]) and f["fom2"] is None:
        msgs.append(f"our LDO's FOM2 not computed although {ld['source']} holds every input (area {ld['area']})")
    return Check("fom", not msgs, "; ".join(msgs) or f"{n} printed FOMs reproduced within {100 * FOM_TOL:g} % "
                 f"(explained: {', '.join(expl) or 'none'}); our LDO read from {ld['source']}")


def check_report(mod, sub: Path) -> Check:
    out = sub / "report.md"
    mod.report(out)
    if not out.exists():
        return Check("report", False, "report.md was not written")
    text = out.read_text()
    need = ["Table I", "cut-off, paper", "cap_cmim", "FOM2", "hybrid (Kose et al.)", "our LDO"]
    miss = [w for w in need if w not in text] + (["TODO"] if "TODO" in text else [])
    ld = hybrid.ldo_figures()
    if any(ld[k] is None for k in ("iq", "undershoot", "settle", "area")) and "not measured yet" not in text:
        miss.append("'not measured yet' for the missing LDO figures")
    if ld["area"] is not None and not (ld["area_label"] in text and ld["source"] in text):
        miss.append(f"which area our LDO's FOMs used ('{ld['area_label']}' from {ld['source']})")
    return Check("report", not miss, f"report.md lacks: {', '.join(miss)}" if miss else
                 f"report written: {out} ({len(text.splitlines())} lines)")


ALL = ("transfer", "sensitivity", "table1", "chebyshev", "realizable", "ngspice", "output_stage", "fom", "report")


def run_checks(sub: Path, scope: dict | None = None) -> list[Check]:
    """scope: {'checks': [...]} runs only those (planted faults name the checks that catch them)."""
    sub = Path(sub)
    mod = load_submission(sub)
    inp = yaml.safe_load((sub / "design.yaml").read_text())
    pap = yaml.safe_load((sub / "kose_hybrid_tables.yaml").read_text())
    want = set((scope or {}).get("checks", ALL))
    d = mod.size_filter(inp)
    v = d["values"]
    jobs = {"transfer": lambda: check_transfer(mod, v), "sensitivity": lambda: check_sensitivity(mod, v),
            "table1": lambda: check_table1(mod, v, inp, pap), "chebyshev": lambda: check_chebyshev(v, inp),
            "realizable": lambda: check_realizable(d, inp), "ngspice": lambda: check_ngspice(mod, d),
            "output_stage": lambda: check_output_stage(mod, inp), "fom": lambda: check_fom(mod, inp, pap),
            "report": lambda: check_report(mod, sub)}
    out = []
    for k in ALL:
        if k in want:
            try:
                out.append(jobs[k]())
            except NotImplementedError as exc:
                out.append(Check(k, False, f"NotImplementedError: {exc} (a TODO is not done)"))
    return out
