"""Lab 10 helpers (the active-filter hybrid regulator of Kose et al., "An Area Efficient On-Chip
Hybrid Voltage Regulator"; reported, not graded as a block).

  filter_ac(design, corner)   ngspice AC run of the third-order unity-gain Sallen-Key low-pass built from the kit's
                              rppd and cap_cmim, plus each element measured alone in the same deck
  ldo_figures(path)           our regulator's measured load-step figures and its layout area, read from the
                              ldo_nmos_db datasheet that `make` writes (blocks/ldo_nmos_db/docs/
                              ldo_nmos_db_datasheet.md); None where absent
  ldo_postlayout(path)        the same figures after layout (tt), from blocks/ldo_nmos_db/docs/postlayout.md
                              (`make postlayout`); None where absent
  paper_tables()              the paper's Table I and Table II as transcribed in tests/fixtures/
  md_table(header, rows)      a Markdown table
  write_report()              the Lab 10 reference's report, written to docs/lab10_hybrid_report.md with its digest
                              stamp (igalo/reports.py):   python -m igalo.hybrid report

Why the op-amp is a VCVS here: the bench checks the *filter's* response (the R-C network and the symbolic
transfer function), not an amplifier; a unity-gain voltage-controlled voltage source stands for the op-amp in
this bench only. No signed-off block of the project contains it.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import yaml

from . import env, ngspice, runs

FIXTURE = env.REPO / "tests" / "fixtures" / "kose_hybrid_tables.yaml"
LDO_SHEET = env.REPO / "blocks" / "ldo_nmos_db" / "docs" / "ldo_nmos_db_datasheet.md"
LDO_POST = env.REPO / "blocks" / "ldo_nmos_db" / "docs" / "postlayout.md"

# Kit element equations (typical section; cornerRES.lib rsh_rppd, resistors_mod.lib rppd, capacitors_mod.lib):
#   rppd:     R = RSH_RPPD * l / (w + XW) + 2 * RZ_SPEC / w      (ohm; w, l in m)
#   cap_cmim: C = CMIM_AREA * w * l + CMIM_PERIM * 2 * (w + l)   (F)
RSH_RPPD, XW, RZ_SPEC = 260.0, 0.006e-6, 35e-6
CMIM_AREA, CMIM_PERIM = 1.5e-3, 40e-12


def rppd_r(w: float, l: float) -> float:
    return RSH_RPPD * l / (w + XW) + 2.0 * RZ_SPEC / w


def cmim_c(w: float, l: float) -> float:
    return CMIM_AREA * w * l + CMIM_PERIM * 2.0 * (w + l)


def filter_deck(geom: dict, corner, f_lo: float, f_hi: float, points: int = 40) -> str:
    """geom: {'R1': (w, l), ..., 'C3': (w, l)}. Topology (the reference's sympy derivation uses the same):
    in -R1- a, C1 a-gnd; a -R2- b, C2 b-out (feedback); b -R3- c, C3 c-gnd; out = c through a unity buffer."""
    r = {k: f"w={v[0]:.4e} l={v[1]:.4e}" for k, v in geom.items()}
    meas = []
    for k in ("R1", "R2", "R3"):
        meas.append(f"VM{k} m{k} 0 DC 1\nXM{k} m{k} 0 0 rppd {r[k]}")
    for k in ("C1", "C2", "C3"):
        meas.append(f"VM{k} m{k} 0 DC 0 AC 1\nXM{k} m{k} 0 cap_cmim {r[k]}")
    return f"""* Lab 10 third-order Sallen-Key low-pass: kit rppd and cap_cmim; op-amp = unity VCVS (bench only)
{corner.lib_lines()}
.temp {corner.temp}
VIN in 0 DC 0 AC 1
XR1 in a 0 rppd {r['R1']}
XC1 a 0 cap_cmim {r['C1']}
XR2 a b 0 rppd {r['R2']}
XC2 b out cap_cmim {r['C2']}
XR3 b c 0 rppd {r['R3']}
XC3 c 0 cap_cmim {r['C3']}
* ideal unity-gain buffer standing for the op-amp (bench only; see igalo/hybrid.py)
EBUF out 0 c 0 1
{chr(10).join(meas)}
.control
op
let r1 = 1/i(VMR1)
let r2 = 1/i(VMR2)
let r3 = 1/i(VMR3)
echo IGALO R1=$&r1
echo IGALO R2=$&r2
echo IGALO R3=$&r3
ac dec {points} {f_lo:g} {f_hi:g}
wrdata lab10_ac.txt vdb(out) vp(out)
ac lin 1 1e6 1e6
let c1 = imag(i(VMC1))/(2*pi*1e6)
let c2 = imag(i(VMC2))/(2*pi*1e6)
let c3 = imag(i(VMC3))/(2*pi*1e6)
echo IGALO C1=$&c1
echo IGALO C2=$&c2
echo IGALO C3=$&c3
.endc
.end
"""


def filter_ac(geom: dict, corner, f_lo: float = 1e6, f_hi: float = 1e9, points: int = 40) -> dict:
    """Run the bench. Returns {'f': Hz, 'mag_db', 'phase_deg', 'elements': {'R1': ohm, ..., 'C3': F}}. The
    element values are each device alone at DC (rppd: 1 V across it; the supply current is negative) and at
    1 MHz (cap_cmim), at the same corner."""
    res = ngspice.run(filter_deck(geom, corner, f_lo, f_hi, points), f"lab10_sk3_{corner.name}",
                      hung_after=runs.HUNG_SHORT, expect=("R1", "C3"))
    data = np.loadtxt(res.rundir / "lab10_ac.txt")
    el = {k: abs(v) for k, v in res.values.items() if k[0] in "RC"}
    return {"f": data[:, 0], "mag_db": data[:, 1], "phase_deg": np.degrees(data[:, 3]), "elements": el,
            "rundir": res.rundir}


def f_at_db(f: np.ndarray, mag_db: np.ndarray, level_db: float) -> float:
    """First frequency where the response falls through level_db (log-linear interpolation); nan if never."""
    below = np.nonzero(mag_db < level_db)[0]
    if len(below) == 0 or below[0] == 0:
        return float("nan")
    i = below[0]
    x0, x1 = math.log10(f[i - 1]), math.log10(f[i])
    t = (level_db - mag_db[i - 1]) / (mag_db[i] - mag_db[i - 1])
    return 10 ** (x0 + t * (x1 - x0))


# ---------------------------------------------------------------------------------------------------------------
# Our regulator's measured figures
# ---------------------------------------------------------------------------------------------------------------
_NUM = r"([-+]?\d+(?:\.\d+)?)"


def _rel(path: Path) -> str:
    return str(path.relative_to(env.REPO)) if path.is_relative_to(env.REPO) else str(path)


def _cells(line: str) -> list:
    return [c.strip() for c in line.strip().strip("|").split("|")]


_PREFIX = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}
_AREA_UNIT = {"mm2": 1e-6, "mm²": 1e-6, "um2": 1e-12, "µm²": 1e-12, "µm2": 1e-12, "m2": 1.0, "m²": 1.0}


def _area(text: str) -> float | None:
    """'0.0906 mm2' -> 9.06e-8 (m^2); None when the cell holds no area."""
    m = re.match(rf"\s*{_NUM}\s*(mm2|mm²|um2|µm²|µm2|m2|m²)\b", text or "")
    return float(m.group(1)) * _AREA_UNIT[m.group(2)] if m else None


def _si(text: str) -> float | None:
    """'173.4 m' -> 0.1734, '4.083 u' -> 4.083e-6 (the postlayout table's engineering form); None otherwise."""
    m = re.match(rf"\s*{_NUM}\s*([pnuµmkM]?)\s*$", text or "")
    return float(m.group(1)) * _PREFIX[m.group(2)] if m else None


def ldo_figures(path: Path | None = None, corner: str = "tt") -> dict:
    """The load-step figures of our regulator at one corner, from the 'Clocked figures' table of the ldo_nmos_db
    datasheet (written by `make`, igalo/datasheets.ldo_nmos_db_sheet), and its area from the same file's spec
    table (the 'area' row's layout column: the layout's bounding box, igalo/views.area_figure). Keys (base SI):
    iq (no load), undershoot, settle (the longer of the two edges), area (m^2) with area_label (what the row
    says it measured, e.g. 'layout bounding box 374.6 x 241.9 um'). A figure the file does not hold is None; no
    file: every figure None. 'source' names the file read (or says it is missing)."""
    path = Path(path or LDO_SHEET)
    out = {"iq": None, "undershoot": None, "settle": None, "area": None, "area_label": None, "source": None}
    if not path.exists():
        out["source"] = f"{_rel(path)} (not written yet)"
        return out
    out["source"] = _rel(path)
    lines = path.read_text().splitlines()
    header = None
    for line in lines:
        cells = _cells(line)
        if header is None:
            if cells and cells[0] == "corner" and any(c.startswith("Iq") for c in cells):
                header = cells
            continue
        if not line.startswith("|") or set(line) <= set("|-: "):
            if not line.startswith("|"):
                break
            continue
        if not cells[0].startswith(corner + " ") and cells[0] != corner:
            continue
        row = dict(zip(header, cells))

        def pair(col_prefix, scale):
            col = next((h for h in header if h.startswith(col_prefix)), None)
            m = re.match(rf"\s*{_NUM}\s*/\s*{_NUM}", row.get(col, "") or "")
            return (float(m.group(1)) * scale, float(m.group(2)) * scale) if m else None

        def first(col_prefix, scale):     # the no-load half of 'no load / 20 mA' ('–' where run B was not made)
            col = next((h for h in header if h.startswith(col_prefix)), None)
            m = re.match(rf"\s*{_NUM}\s*/", row.get(col, "") or "")
            return float(m.group(1)) * scale if m else None

        us = pair("undershoot", 1e-3)
        st = pair("settle", 1e-9)
        out["iq"] = first("Iq", 1e-6)
        out["undershoot"] = us[0] if us else None
        out["settle"] = max(st) if st else None
        break
    # the spec table: '| figure | ... | layout | ... |' and the row 'area.max (layout bounding box W x H um)'
    header = None
    for line in lines:
        cells = _cells(line)
        if not line.startswith("|"):
            header = None
            continue
        if cells and cells[0] == "figure" and "layout" in cells:
            header = cells
            continue
        if header and cells[0].startswith("area") and len(cells) == len(header):
            out["area"] = _area(cells[header.index("layout")])
            m = re.search(r"\((.*)\)", cells[0])
            out["area_label"] = m.group(1) if m else cells[0]
            break
    return out


def ldo_postlayout(path: Path | None = None, corner: str = "tt") -> dict:
    """Our regulator's load-step figures after layout at one corner (the 'post' column of the table in
    blocks/ldo_nmos_db/docs/postlayout.md, `make postlayout`: extracted netlist, clocked run A on its reduced
    form) and the layout area the same file states. Keys as ldo_figures (settle: the load_step settle_max row,
    the longer edge; iq: no load); None where the file or a figure is missing ('never' settles: None)."""
    path = Path(path or LDO_POST)
    out = {"iq": None, "undershoot": None, "settle": None, "area": None, "area_label": None, "source": None}
    if not path.exists():
        out["source"] = f"{_rel(path)} (not written yet)"
        return out
    out["source"] = _rel(path)
    header = None
    for line in path.read_text().splitlines():
        cells = _cells(line)
        if header is None:
            if cells and cells[0] == "row" and f"{corner} pre" in cells:
                header = cells
            continue
        if not line.startswith("|"):
            break
        if set(line) <= set("|-: ") or len(cells) != len(header):
            continue
        post = cells[header.index(f"{corner} pre") + 1]
        key = {"iq max": "iq", "load_step undershoot_max": "undershoot", "load_step settle_max": "settle"}.get(cells[0])
        if key:
            v = _si(post)
            # the post-layout table marks a negative Iq as no measurement (a broken netlist or bench): so do we
            out[key] = None if (key == "iq" and v is not None and v < 0) else v
        elif cells[0].startswith("area"):
            out["area"] = _area(post)
    m = re.search(r"Layout: ([\d.]+ x [\d.]+ um)", path.read_text())
    if m and out["area"] is not None:
        out["area_label"] = f"layout bounding box {m.group(1)}"
    return out


def paper_tables() -> dict:
    return yaml.safe_load(FIXTURE.read_text())


def md_table(header: list, rows: list) -> str:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------------------------------
# The committed copy of the reference's report
# ---------------------------------------------------------------------------------------------------------------
DOCS_REPORT = env.REPO / "docs" / "lab10_hybrid_report.md"
REPORT_CMD = "python -m igalo.hybrid report"


def write_report(out: Path | None = None) -> Path:
    """Run the Lab 10 reference's report() in a folder of its own (build/runs/lab10-report-*/reference, new at
    each call: never the grader's build/grade/..., which `make grade-10` and the tests use, nor another call's)
    and write it to docs/lab10_hybrid_report.md through igalo.reports.write, which stamps the digest of its inputs
    (the reference, this module, the paper's tables, the ldo_nmos_db datasheet and postlayout.md it reads our LDO's
    figures and area from). out: another file (not stamped), for a look without touching docs/."""
    from . import grading, reports
    lab = grading.lab_dir("10")
    sub = grading.with_given(lab, grading._copy_ref(lab, runs.new_dir("lab10-report") / "reference"))
    mod = grading.load_module(sub / "hybrid_lab.py", "lab10_reference_for_docs_report")
    res = mod.report(sub / "report.md")
    body = Path(res["report"]).read_text()
    text = (f"<!-- Generated by `{REPORT_CMD}`: the Lab 10 reference's report() (labs/10_hybrid_regulator/reference/"
            f"hybrid_lab.py), our LDO's figures and area read from {_rel(LDO_SHEET)} and {_rel(LDO_POST)}. Do not "
            "edit: regenerate. -->\n" + body)
    out = Path(out) if out else DOCS_REPORT
    if out.resolve() == DOCS_REPORT.resolve():
        return reports.write(out, text)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="igalo.hybrid", description="Lab 10 helpers")
    ap.add_argument("what", choices=["report"])
    ap.add_argument("--out", type=Path, default=None, help=f"default {_rel(DOCS_REPORT)} (stamped)")
    a = ap.parse_args(argv)
    out = write_report(a.out)
    fig = ldo_figures()
    print(f"wrote {_rel(out)}; our LDO's area {fig['area']} m^2 ({fig['area_label']}) from {fig['source']}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
