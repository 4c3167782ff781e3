"""Lab 6 / issue 7: the regulator's hand-over views other than the model (igalo/ldo_model.py): pins of the
symbol, the schematic and the layout, the LEF written from the layout by Magic, and their agreement.

  python -m igalo.views lef [--gds X.gds]   layout (generated into a run folder unless given) -> Magic
                                            `lef write` -> blocks/ldo_nmos_db/views/ldo_nmos_db.lef (written
                                            through igalo/reports.py: its last line is the digest stamp, a `#`
                                            comment), then the check
  python -m igalo.views check [--lef X]     read the LEF back and hold it against the layout, the symbol and the
                                            schematic; exit 1 on any difference

Why Magic and not an own writer: Magic reads the GDS with the kit's tech file and writes the pin geometry and the
obstructions per metal layer itself; what it cannot know is set before `lef write`: the macro's extent (the
layout's own bounding box from KLayout, as FIXED_BBOX: Magic's box covers only the layers it reads), the class
BLOCK, and each pin's direction (from the symbol) and use (views/pins.yaml).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import yaml

from . import env, lytech, runs

BLOCK = "ldo_nmos_db"
BLOCK_DIR = env.REPO / "blocks" / BLOCK
SYM = BLOCK_DIR / "xschem" / f"{BLOCK}.sym"
SCH = BLOCK_DIR / "xschem" / f"{BLOCK}.sch"
PINS = BLOCK_DIR / "views" / "pins.yaml"
LEF = BLOCK_DIR / "views" / f"{BLOCK}.lef"
MAGICRC = env.KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
LEF_DIRECTION = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
MAGIC_CLASS = {"in": "input", "out": "output", "inout": "inout"}
GRID = 0.005          # um: the layout grid; LEF numbers are compared to it


# ------------------------------------------------------------------------------------------------ sources
def pin_table(path: Path = PINS) -> dict:
    return yaml.safe_load(Path(path).read_text()).get("pins") or {}


def symbol_pins(sym: Path = SYM) -> dict:
    """{name: dir} of an xschem symbol's pins (B 5 boxes), in the symbol's order."""
    out = {}
    for m in re.finditer(r"^B 5 [^{]*\{([^}]*)\}", Path(sym).read_text(), re.M):
        attrs = dict(re.findall(r"(\w+)=(\S+)", m.group(1)))
        out[attrs["name"]] = attrs.get("dir", "inout")
    return out


def schematic_ports(sch: Path = SCH) -> list:
    """Port names of the schematic (ipin/opin/iopin labels)."""
    return re.findall(r"^C \{devices/i?o?pin\.sym\}.*\blab=(\S+?)\}", Path(sch).read_text(), re.M)


def layout_info(gds: Path, top: str = BLOCK) -> dict:
    """Top cell extent and pins from the GDS (igalo/lypins.py in KLayout)."""
    from .layout import klayout_script
    t = lytech.table()["layers"]
    metals = [k for k in t if "." not in k and f"{k}.text" in t]
    layers = {m: [t[f"{m}.text"], t.get(f"{m}.pin", t[f"{m}.text"])] for m in metals}
    out = runs.new_dir(f"lypins-{top}") / f"{top}.pins.json"     # never beside a GDS that others may read
    klayout_script(env.REPO / "igalo" / "lypins.py", gds=gds, top=top, out=out, layers=json.dumps(layers))
    return json.loads(out.read_text())


def build_layout(out_dir: Path | None = None) -> Path:
    """The regulator's GDS from its generator, into out_dir (the caller's) or a new run folder (about 5 s; never
    committed)."""
    from .layout import build_block
    return build_block(BLOCK, Path(out_dir) if out_dir is not None else runs.new_dir("views-layout"))["gds"]


# ------------------------------------------------------------------------------------------------ LEF
def magic_script(gds: Path, top: str, bbox: list, pins: dict, out: Path) -> str:
    sym = symbol_pins()
    pins = {n: r for n, r in pins.items() if n in sym}     # (a pin the symbol lacks is the checker's to report)
    lines = [f"gds read {gds}", f"load {top}", "select top cell",
             "# the layout's own extent (KLayout), not Magic's: Magic's box covers only the layers it reads",
             "box values " + " ".join(f"{v:.4f}um" for v in bbox),
             "property FIXED_BBOX [box values]", "property LEFclass BLOCK"]
    for name, row in pins.items():
        lines += [f"port {name} class {MAGIC_CLASS[sym[name]]}", f"port {name} use {row['use']}"]
    lines += [f"lef write {out} -hide", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def write_lef(gds: Path, out: Path = LEF, top: str = BLOCK, pins: Path = PINS, info: dict | None = None) -> Path:
    info = info or layout_info(gds, top)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    work = runs.new_dir(f"lef-{top}")            # Magic's folder: its cwd and HOME, this run's alone
    tmp = work / f"{top}.lef"
    script = work / "lef.tcl"
    script.write_text(magic_script(Path(gds).resolve(), top, info["bbox"], pin_table(pins), tmp))
    p = runs.tool(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], work,
                  hung_after=runs.HUNG_SHORT, what="magic lef write")
    if not tmp.exists():
        raise RuntimeError(f"magic wrote no LEF (exit {p.returncode}): {(p.stdout + p.stderr)[-1500:]}")
    # Magic's header carries no date. The committed LEF goes through igalo/reports.py: its last line is the digest
    # stamp, a LEF comment (`# igalo-digest ...` after END LIBRARY), which read_lef, Magic's `lef read` and
    # OpenROAD's `read_lef` skip (tests/test_lab06.py reads it back with each)
    from . import reports
    if out.resolve() == LEF.resolve():
        reports.write(out, tmp.read_text())
    else:
        runs.write_atomic(out, tmp.read_text())
    return out


def read_lef(path: Path) -> dict:
    """A small LEF reader: {macro, class, origin, size, pins: {name: {direction, use, ports: [(layer, rect)]}},
    obs: {layer: [rect]}}. Comments (`#` to the end of a line: the digest stamp) are dropped first."""
    text = re.sub(r"#[^\n]*", "", Path(path).read_text())
    m = re.search(r"^MACRO (\S+)(.*?)^END \1", text, re.M | re.S)
    if not m:
        raise ValueError(f"{path}: no MACRO")
    body = m.group(2)
    out = {"macro": m.group(1), "class": (re.search(r"^\s*CLASS (\w+)", body, re.M) or [None, None])[1],
           "origin": [float(x) for x in re.search(r"ORIGIN ([-\d.]+) ([-\d.]+)", body).groups()],
           "size": [float(x) for x in re.search(r"SIZE ([-\d.]+) BY ([-\d.]+)", body).groups()], "pins": {},
           "obs": {}}
    for pm in re.finditer(r"^\s*PIN (\S+)(.*?)^\s*END \1", body, re.M | re.S):
        pb = pm.group(2)
        ports, layer = [], None
        for ln in pb.splitlines():
            t = ln.split()
            if t[:1] == ["LAYER"]:
                layer = t[1]
            elif t[:1] == ["RECT"]:
                ports.append((layer, [float(v) for v in t[1:5]]))
        d = re.search(r"DIRECTION (\w+)", pb)
        u = re.search(r"USE (\w+)", pb)
        out["pins"][pm.group(1)] = {"direction": d.group(1) if d else None, "use": u.group(1) if u else None,
                                    "ports": ports}
    om = re.search(r"^\s*OBS(.*?)^\s*END\s*$", body, re.M | re.S)
    if om:
        layer = None
        for ln in om.group(1).splitlines():
            t = ln.split()
            if t[:1] == ["LAYER"]:
                layer = t[1]
            elif t[:1] == ["RECT"]:
                out["obs"].setdefault(layer, []).append([float(v) for v in t[1:5]])
    return out


def check(lef: Path, info: dict, pins: Path = PINS) -> list:
    """Differences between a LEF and the layout (extent, pins, layers, positions), the symbol (names,
    directions), the schematic (port names) and the pin table (use). [] when they agree."""
    lf = read_lef(lef)
    bad = []
    sym, table, ports = symbol_pins(), pin_table(pins), schematic_ports()
    names = {"LEF": set(lf["pins"]), "layout": set(info["pins"]), "symbol": set(sym), "schematic": set(ports),
             "pins.yaml": set(table)}
    ref = names["symbol"]
    for k, v in names.items():
        if v != ref:
            bad.append(f"pin names of the {k} {sorted(v)} differ from the symbol's {sorted(ref)}")
    if lf["macro"] != info["top"]:
        bad.append(f"LEF macro {lf['macro']} is not the layout's top cell {info['top']}")
    if lf["class"] != "BLOCK":
        bad.append(f"LEF class {lf['class']}, not BLOCK")
    x0, y0, x1, y1 = info["bbox"]
    want = {"origin": [-x0, -y0], "size": [x1 - x0, y1 - y0]}
    for k, v in want.items():
        if any(abs(a - b) > GRID / 2 for a, b in zip(lf[k], v)):
            bad.append(f"LEF {k.upper()} {lf[k]} differs from the layout's {[round(a, 3) for a in v]} "
                       f"(bounding box {info['bbox']})")
    for name in sorted(ref & set(lf["pins"]) & set(info["pins"])):
        p = lf["pins"][name]
        if p["direction"] != LEF_DIRECTION[sym[name]]:
            bad.append(f"{name}: LEF DIRECTION {p['direction']}, the symbol says {sym[name]} "
                       f"({LEF_DIRECTION[sym[name]]})")
        use = table.get(name, {}).get("use", "").upper()
        if p["use"] != use:
            bad.append(f"{name}: LEF USE {p['use']}, pins.yaml says {use}")
        for lab in info["pins"][name]:
            hit = [r for layer, r in p["ports"] if layer == lab["layer"] and
                   r[0] - GRID / 2 <= lab["x"] <= r[2] + GRID / 2 and r[1] - GRID / 2 <= lab["y"] <= r[3] + GRID / 2]
            if not hit:
                bad.append(f"{name}: no LEF port rectangle on {lab['layer']} holds the layout's pin at "
                           f"({lab['x']:.3f}, {lab['y']:.3f})")
            for bx in lab["boxes"]:     # the layout's pin box must lie inside a LEF port rectangle
                if not any(layer == lab["layer"] and r[0] - GRID / 2 <= bx[0] and bx[2] <= r[2] + GRID / 2 and
                           r[1] - GRID / 2 <= bx[1] and bx[3] <= r[3] + GRID / 2 for layer, r in p["ports"]):
                    bad.append(f"{name}: the layout's pin box {bx} on {lab['layer']} is not inside its LEF port")
        for layer, r in p["ports"]:
            if not (x0 - GRID / 2 <= r[0] and r[2] <= x1 + GRID / 2 and y0 - GRID / 2 <= r[1] and
                    r[3] <= y1 + GRID / 2):
                bad.append(f"{name}: LEF port {r} on {layer} reaches outside the macro")
    return bad


def lef_summary(lef: Path = LEF) -> dict:
    lf = read_lef(lef)
    return {"size_um": lf["size"], "pins": {n: (p["direction"], p["use"], sorted({l for l, _ in p["ports"]}))
                                            for n, p in lf["pins"].items()}}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="igalo.views")
    ap.add_argument("what", choices=["lef", "check"])
    ap.add_argument("--gds", type=Path)
    ap.add_argument("--lef", type=Path, default=LEF)
    a = ap.parse_args(argv)
    gds = a.gds or build_layout()
    if a.what == "lef":
        write_lef(gds, a.lef)
        print(f"wrote {a.lef}")
    bad = check(a.lef, layout_info(gds))
    for b in bad:
        print("MISMATCH", b)
    print(f"{a.lef}: {'agrees with the layout, the symbol and the schematic' if not bad else 'FAIL'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())


# ------------------------------------------------------------------------------------------------ datasheet
POSTLAYOUT = BLOCK_DIR / "docs" / "postlayout.md"
POSTLAYOUT_CMD = "make postlayout-long (python -m igalo.postlayout --clocked a)"


# cap_cmim's plate capacitance, the kit's nominal density (the figure every sizing of this project uses for it)
CMIM_F_PER_M2 = 1.5e-3


def _spice_value(text: str, params: dict) -> float:
    """A SPICE number ('20u', '1.5e-6', or a .param name) in SI units."""
    t = params.get(text, text).strip().lower()
    m = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumk])?", t)
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(m.group(1)) * scale[m.group(2)]


def output_capacitance(spice: str, top: str = BLOCK, out_net: str = "VOUT", gnd: str = "VSS") -> tuple:
    """(farads, [device names]): the output capacitance drawn inside the block, read from its netlist (xschem's
    SPICE of the schematic, which LVS holds the layout to): every cap_cmim of the top cell with one plate on the
    output and the other on ground, plate area times CMIM_F_PER_M2. A MOS capacitor is not counted yet (the block
    has none; the issue that draws the 100 pF adds its count with the device). A netlist without the top cell is
    an error, never zero."""
    m = re.search(rf"^\.subckt\s+{top}\b(.*?)^\.ends", spice, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .subckt {top} in the netlist")
    body = m.group(1)
    params = {}
    for ln in re.findall(r"^\.param\s+(.*)$", body, re.M | re.I):
        params.update({k: v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", ln)})
    total, names = 0.0, []
    for ln in body.splitlines():
        tok = ln.split()
        if len(tok) < 4 or not tok[0].upper().startswith("X") or tok[3] != "cap_cmim":
            continue
        if {tok[1], tok[2]} != {out_net, gnd}:
            continue
        kv = dict(re.findall(r"(\w+)=(\S+)", ln))
        total += CMIM_F_PER_M2 * _spice_value(kv["w"], params) * _spice_value(kv["l"], params) * \
            _spice_value(kv.get("m", "1"), params)
        names.append(tok[0])
    return total, names


def drawn_output_capacitance() -> tuple:
    """output_capacitance() of the reference schematic, netlisted by xschem in a run folder of its own."""
    from . import xsch
    spice = xsch.netlist(SCH, runs.new_dir(f"xschem-cout-{BLOCK}"))
    return output_capacitance(spice.read_text())


def area_figure(info: dict | None = None, cout: float | None = None):
    """The area row: the layout's bounding box (the GDS is generated when none is given), for the block that holds
    the loop row's on-chip output capacitance. `cout`: the output capacitance drawn inside the block (None: read
    from the schematic). Below the loop row's capacitance the figure is n/a and the label says why: the row's
    block is not yet what was measured."""
    from . import spec
    info = info or layout_info(build_layout())
    x0, y0, x1, y1 = info["bbox"]
    box = (x1 - x0) * (y1 - y0) * 1e-12
    label = f"layout bounding box {x1 - x0:.2f} x {y1 - y0:.2f} um"
    cout = drawn_output_capacitance()[0] if cout is None else cout
    need = spec.row("loop")["conditions"]["cout"]
    if cout < need * (1 - 1e-9):
        return spec.Figure("area", "max", {"layout": float("nan")},
                           label=f"output capacitance not drawn ({cout * 1e12:.0f} of {need * 1e12:.0f} pF in the "
                                 f"block); without it the {label} = {box * 1e12 / 1e6:.4f} mm2")
    return spec.Figure("area", "max", {"layout": box}, label=label)


def area_verdicts(info: dict | None = None, check: str = "views.area_verdicts", cout: float | None = None) -> list:
    """The regulator's area as sign-off verdicts (view 'layout', corner 'all'): `output_cap.min`, the capacitance
    drawn from VOUT to VSS inside the block held against the loop row's 100 pF, and `area.max`, the value of
    area_figure (the datasheet's and the LEF's extent: the GDS top cell's bounding box) held against the area row
    of spec/ldo.yaml: 'not measured', with today's bounding box in its reason, while the capacitance is not
    drawn."""
    from . import spec, verdicts
    cout = drawn_output_capacitance()[0] if cout is None else cout
    need = spec.row("loop")["conditions"]["cout"]
    f = area_figure(info, cout)
    cap = verdicts.held(BLOCK, "output_cap.min", "all", "layout", cout, need, "min", check,
                        "cap_cmim from VOUT to VSS in the block's netlist")
    return [cap, verdicts.held(BLOCK, "area.max", "all", "layout", f.values["layout"], spec.limit("area", "max"),
                               "max", check, f.label)]


def postlayout_verdicts(path: Path | None = None) -> dict:
    """{(row, key): {corner: Verdict}} of the regulator after layout: the verdict section (igalo/verdicts.py) of the
    committed, digest-checked blocks/ldo_nmos_db/docs/postlayout.md (rows: block ldo_nmos_db, figure '<row>.<key>',
    one per corner, view 'extracted'). A report that is missing, has no such section or no such row is an error
    naming the command that writes it: the datasheet never prints a post-layout column it cannot back."""
    from . import verdicts
    path = Path(path or POSTLAYOUT)
    if not path.exists():
        raise FileNotFoundError(f"{path} does not exist: the datasheet's post-layout column reads its verdict "
                                f"section; write it with `{POSTLAYOUT_CMD}`")
    try:
        got = verdicts.parse_section(path.read_text(), str(path))
    except ValueError as exc:
        raise ValueError(f"{exc}: the datasheet's post-layout column reads that section; regenerate the report "
                         f"with `{POSTLAYOUT_CMD}`") from exc
    lists: dict = {}
    for v in got:      # figures '<row>.<key>' or '<row>.<key> (condition)': one verdict per corner, the worst
        if v.block != BLOCK or v.view not in ("extracted", "layout"):
            continue
        row, dot, key = v.figure.partition(".")
        key = key.split(" (")[0]
        if not dot or not key:
            raise ValueError(f"{path}: verdict figure {v.figure!r} is not '<row>.<key>'")
        lists.setdefault((row, key), {}).setdefault(v.corner, []).append(v)
    from .unmet import worst
    out = {rk: {cn: worst(vs) for cn, vs in d.items()} for rk, d in lists.items()}
    if not out:
        raise ValueError(f"{path}: its verdict section holds no {BLOCK} row of view 'extracted'; regenerate it with "
                         f"`{POSTLAYOUT_CMD}`")
    return out


def postlayout_section(report, post: dict, source: str = "docs/postlayout.md") -> list:
    """The datasheet's 'Post-layout values' rows: per figure of the table, the worst value over the corners on the
    schematic (this datasheet's runs) and on the extracted layout (`post`: postlayout_verdicts), each with its
    verdict against our limit. A figure without an extracted value at some corner is not measured there: FAIL."""
    from . import spec, verdicts
    md = ["## Post-layout values", "",
          f"Worst value over the corners, schematic (this datasheet's runs) against extracted layout (the verdict "
          f"section of `{source}`, `{POSTLAYOUT_CMD}`), each with its verdict against our limit. A figure not "
          "measured after layout at a corner is a FAIL there (it is a row of `spec/unmet.yaml`).", "",
          "| figure | our limit | schematic | verdict | post-layout | verdict |", "|---|---|---|---|---|---|"]
    for f in report.figures:
        unit = f.unit or spec.unit_of(f.row, f.key)
        sense = f.sense()
        pick = max if sense == "max" else min
        lim = spec.limit(f.row, f.key)
        sfx = {"deg": "°", "degC": " °C", "m^2": ""}.get(unit, unit)     # as spec.SpecReport: _fmt writes mm2 itself

        def fmt(v):
            return spec._fmt(v, unit) + sfx
        if f.row == "area":            # a figure of the layout itself: no schematic value
            pre, pre_v = "– (measured on the layout)", "–"
        elif f.values:
            vs = [verdicts.held(BLOCK, f"{f.row}.{f.key}", cn, "schematic", v, lim, sense, "datasheet")
                  for cn, v in f.values.items()]
            measured = [v.value for v in vs if v.measured]
            bad = [v.corner for v in vs if not v.passed]
            pre = fmt(pick(measured)) if measured else "not measured"
            pre_v = "PASS" if not bad else f"**FAIL** at {', '.join(bad)}"
        else:
            pre, pre_v = "not measured", "**FAIL**"
        pv = post.get((f.row, f.key))
        if not pv:
            post_s, post_v = "not measured", f"**FAIL**: no extracted value in {source}"
        else:
            measured = [v.value for v in pv.values() if v.measured]
            bad = [v for v in pv.values() if not v.passed]
            post_s = fmt(pick(measured)) if measured else "not measured"
            unmeasured = [v.corner for v in pv.values() if not v.measured]
            if unmeasured and measured:
                post_s += f" (not measured at {', '.join(unmeasured)})"
            post_v = "PASS" if not bad else "**FAIL** at " + ", ".join(
                f"{v.corner}" + ("" if v.measured else f" ({v.reason.split(';')[0][:120]})") for v in bad)
        md.append(f"| {f.row}.{f.key} | {fmt(lim)} | {pre} | {pre_v} | {post_s} | {post_v} |")
    md.append("")
    return md


def model_section(model_rows: dict) -> list:
    """The datasheet's model rows: per figure, the largest model-vs-transistor error over the corners and whether
    its tolerance held; a figure whose transistor-level reference is missing at a corner is not measured there
    (not held: FAIL); a figure the model only shows (a 'report' kind) says so."""
    from .ldo_model import TOLERANCE
    md = ["## Behavioural model (system simulation only)", "",
          "`model/ldo_nmos_db.va` (OpenVAF → ngspice OSDI), parameters fitted by `make model`; largest "
          "model-vs-transistor error per figure over the corners, same benches (detail and verdicts: "
          "`docs/ldo_nmos_db_model.md`).", "", "| figure | kind | largest error | tolerance held |",
          "|---|---|---|---|"]
    for key in TOLERANCE:
        rr = [(cn, r) for cn, rows in model_rows.items() for r in rows if r[0] == key]
        if not rr:
            continue
        measured = [(cn, r) for cn, r in rr if r[3] == r[3]]
        measured = [(cn, r) for cn, r in measured if r[4] is not None] or measured     # the held ones first
        worst = max(measured, key=lambda cr: abs(cr[1][3]))[1][5] if measured else "not measured"
        held = [(cn, r) for cn, r in rr if r[4] is not None]
        shown = [cn for cn, r in rr if r[4] is None]
        fails = [cn for cn, r in held if not r[4]]
        if not held:
            verdict = "not held: shown only"
        elif fails:
            unmeas = [cn for cn, r in held if not r[4] and r[1] != r[1]]
            verdict = (f"**no** at {', '.join(fails)}" +
                       (f" (no transistor-level reference at {', '.join(unmeas)}: not measured)" if unmeas else ""))
        else:
            verdict = "yes"
        if held and shown:
            verdict += f"; shown, not held, at {', '.join(shown)}"
        md.append(f"| {key}: {TOLERANCE[key][3]} | {TOLERANCE[key][2]} | {worst} | {verdict} |")
    md.append("")
    return md


def datasheet_sections(report, info: dict | None = None, model_rows: dict | None = None,
                       post_path: Path | None = None) -> list:
    """Markdown sections of the regulator's datasheet that the Lab 4 sheet lacks: pins (symbol, LEF, layout),
    operating conditions (spec rows), the post-layout column with its verdicts (from the committed
    docs/postlayout.md's verdict section, or post_path: an error when it has none), the behavioural model's error
    per figure."""
    from . import spec
    info = info or layout_info(build_layout())
    sym, table = symbol_pins(), pin_table()
    lef = read_lef(LEF) if LEF.exists() else {"pins": {}, "size": [float("nan")] * 2}
    md = ["## Pins", "",
          f"From the symbol (`xschem/{BLOCK}.sym`), the LEF (`views/{BLOCK}.lef`, `make views`: "
          f"{lef['size'][0]:.2f} × {lef['size'][1]:.2f} µm) and the layout.", "",
          "| pin | direction | LEF use | layer | position (µm) | role |", "|---|---|---|---|---|---|"]
    for name, d in sym.items():
        lab = (info["pins"].get(name) or [{}])[0]
        pos = f"({lab['x']:.2f}, {lab['y']:.2f})" if lab else "–"
        md.append(f"| {name} | {d} | {lef['pins'].get(name, {}).get('use') or '–'} | {lab.get('layer', '–')} | "
                  f"{pos} | {table.get(name, {}).get('role', '')} |")
    md += ["", "## Operating conditions", "", "From `spec/ldo.yaml` (the table's own rows).", "",
           "| condition | min | typ | max | unit | brief |", "|---|---|---|---|---|---|"]
    for rid in ("vin", "vref", "temp", "iload_max"):
        r = spec.row(rid)
        lim = r["limit"]
        cell = lambda k: f"{lim[k]:g}" if k in lim else "–"  # noqa: E731
        md.append(f"| {r['figure']} | {cell('min')} | {cell('typ')} | {cell('max')} | {r['unit']} | {r['brief']} |")
    c = spec.row("loop")["conditions"]
    md += [f"| On-chip output capacitance (part of the block held to the area row; an ideal capacitor in the benches "
           f"until the block draws it) | {c['cout'] * 1e12:g} "
           f"| | | pF | {spec.row('loop')['brief']} |",
           f"| Minimum load (the internal divider is the bleeder, ≥ {spec.limit('iload_min', 'bleeder_min') * 1e6:g} µA) "
           f"| {spec.limit('iload_min', 'min'):g} | | | A | {spec.row('iload_min')['brief']} |", ""]
    post_path = Path(post_path or POSTLAYOUT)
    src = (str(post_path.relative_to(BLOCK_DIR)) if post_path.resolve().is_relative_to(BLOCK_DIR.resolve())
           else post_path.name)
    md += postlayout_section(report, postlayout_verdicts(post_path), src)
    if model_rows:
        md += model_section(model_rows)
    return md
