"""Lab 6 (hand-over views, issue 7): symbol, LEF, Verilog-A model, their checks, and the lab's grader.

- the symbol's pins are the schematic's ports; the LEF written by Magic from the layout read back agrees with the
  layout (extent, pin layers and positions) and the symbol, and so does the committed LEF (`make views`);
- the checker finds a LEF that differs (size, a missing pin, a wrong direction): it can fail;
- the committed LEF carries its digest stamp (igalo/reports.py) as a `#` comment after END LIBRARY, and Magic's
  `lef read`, OpenROAD's `read_lef` and views.read_lef each read it;
- the model (OpenVAF, ngspice OSDI), with its fitted parameters, runs the same benches as the transistor-level
  regulator and holds each figure within its stated tolerance at the two extreme corners (the grader holds tt):
  one verdict per figure and corner (igalo/verdicts.py, view 'model'), held against spec/unmet.yaml, where a
  figure without a transistor-level reference is not measured (a FAIL); a deliberately wrong parameter fails it;
- the committed model report carries the same verdicts (all three corners) in its section;
- the committed transistor-level results (blocks/ldo_nmos_db/model/transistor_results.json, `make model-ref`)
  still describe the circuit: its quasi-static figures, re-run here, agree;
- the grader passes the reference and fails each planted fault for its stated reason; the student template is
  refused.
The clocked transistor-level runs (15-40 min each) are not run here: their figures come from the committed file.
"""
import json
import math

import pytest

from igalo import corners, env, grading, ldo_model, reports, runs, student, unmet, verdicts, views

FAULTS = {f["name"]: f for f in grading.load_faults("06")}
REF = json.loads(ldo_model.RESULTS.read_text())
PARAMS = ldo_model.load_params()


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    gds = views.build_layout(tmp_path_factory.mktemp("layout"))
    return gds, views.layout_info(gds)


def test_symbol_pins_are_the_schematic_ports():
    sym = views.symbol_pins()
    assert list(sym) == views.schematic_ports() == ["VIN", "VREF", "VOUT", "VSS"]
    assert set(views.pin_table()) == set(sym)


def test_generated_and_committed_lef_agree_with_the_layout(layout, tmp_path):
    gds, info = layout
    lef = views.write_lef(gds, tmp_path / "ldo_nmos_db.lef", info=info)
    assert views.check(lef, info) == []
    r = views.read_lef(lef)
    assert r["pins"]["VSS"]["use"] == "GROUND" and r["pins"]["VIN"]["use"] == "POWER"
    assert r["pins"]["VREF"]["direction"] == "INPUT" and r["obs"], r
    bad = views.check(views.LEF, info)
    assert bad == [], f"the committed LEF is stale (run `make views`): {bad}"


def test_lef_checker_finds_differences(layout, tmp_path):
    _, info = layout
    text = views.LEF.read_text()
    cases = {"size": text.replace("SIZE ", "SIZE 1", 1),
             "pin": text.replace("PIN VREF", "PIN VREFX").replace("END VREF", "END VREFX"),
             "direction": text.replace("DIRECTION INPUT", "DIRECTION OUTPUT", 1)}
    for what, t in cases.items():
        f = tmp_path / f"{what}.lef"
        f.write_text(t)
        bad = views.check(f, info)
        assert bad and any(what.upper() in b.upper() for b in bad), (what, bad)


def test_committed_lef_is_stamped_and_read_by_magic_and_openroad(tmp_path):
    """The digest stamp is the LEF's last line, a comment; the readers a hand-over meets skip it."""
    text = views.LEF.read_text()
    assert reports.split(text)[1] is not None and text.rstrip().splitlines()[-1].startswith("# igalo-digest"), \
        "the committed LEF has no digest stamp: regenerate it with `make views`"
    lf = views.read_lef(views.LEF)
    tech = env.KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    assert tech.exists(), tech
    (tmp_path / "or.tcl").write_text(
        f"read_lef {tech}\nread_lef {views.LEF}\nset m [[ord::get_db] findMaster {views.BLOCK}]\n"
        "puts \"OR [expr [$m getWidth]/1000.0] [expr [$m getHeight]/1000.0] [llength [$m getMTerms]]\"\nexit\n")
    p = runs.tool(["openroad", "-no_init", "-no_splash", "-exit", tmp_path / "or.tcl"], tmp_path,
                  hung_after=runs.HUNG_SHORT, what="openroad read_lef")
    line = next((ln for ln in p.stdout.splitlines() if ln.startswith("OR ")), None)
    assert line and "ERROR" not in p.stdout + p.stderr, p.stdout[-2000:] + p.stderr[-2000:]
    w, h, n = line.split()[1:]
    assert [float(w), float(h)] == pytest.approx(lf["size"], abs=1e-3) and int(n) == len(lf["pins"]) == 4
    (tmp_path / "mg.tcl").write_text(
        f"lef read {views.LEF}\nload {views.BLOCK}\nselect top cell\nset ports {{}}\n"
        "for {set i [port first]} {$i != -1} {set i [port $i next]} {lappend ports [port $i name]}\n"
        "puts \"MAGIC [lsort $ports]\"\nquit -noprompt\n")
    p = runs.tool(["magic", "-dnull", "-noconsole", "-rcfile", views.MAGICRC, tmp_path / "mg.tcl"], tmp_path,
                  hung_after=runs.HUNG_SHORT, what="magic lef read")
    line = next((ln for ln in p.stdout.splitlines() if ln.startswith("MAGIC ")), None)
    assert line and line.split()[1:] == sorted(lf["pins"]), p.stdout[-2000:] + p.stderr[-2000:]


def _within(rows):
    return {k: ok for k, _, _, _, ok, _ in rows}


@pytest.mark.parametrize("cn", [cn for cn in REF["corners"] if cn != "tt"])
def test_model_matches_transistor_level(cn):
    """One verdict per held figure (a figure without a transistor-level reference is not measured: FAIL, and
    must be a row of spec/unmet.yaml), held against the unmet list."""
    c = corners.corner(cn)
    m = ldo_model.model_figures(ldo_model._clean(PARAMS[cn]), c, f"test-{cn}")
    rows = ldo_model.compare(m, REF["corners"][cn], c)
    assert len(ldo_model.compared(rows)) >= 14, [(r[0], r[5]) for r in rows]
    vds = ldo_model.verdicts_of({cn: rows}, "test_lab06")
    held = {r[0] for r in rows if r[4] is not None}
    assert {v.figure for v in vds} == {f"model.{k}" for k in held} and held >= set(m) - {
        k for k in m if k not in ldo_model.TOLERANCE or ldo_model.not_held(k, c)}
    unmet.assert_met(vds)


def test_committed_model_report_verdicts():
    """The model report's verdict section (the report digest test holds it to the present model, parameters and
    transistor-level results) has a verdict for every held figure at every corner of the results; held against
    the unmet list."""
    vds = ldo_model.report_verdicts()
    got = {(v.figure, v.corner) for v in vds}
    for cn, ref in REF["corners"].items():
        c = corners.corner(cn)
        want = {f"model.{k}" for k in ldo_model.TOLERANCE if not ldo_model.not_held(k, c)}
        assert want <= {f for f, cc in got if cc == cn}, (cn, sorted(want - {f for f, cc in got if cc == cn}))
        for v in vds:
            if v.corner == cn and v.figure[6:] not in ref:       # no transistor-level reference: never a pass
                assert not v.passed and not v.measured, v
    unmet.assert_met(unmet.from_report(vds, "blocks/ldo_nmos_db/docs/ldo_nmos_db_model.md"))


def test_missing_reference_is_not_measured_and_report_kinds_are_not_held():
    """No silent pass: a figure whose transistor-level reference is missing or NaN, or that the model did not give,
    is a FAIL (not measured); a 'report' kind is shown, not held (no verdict),
    and no table says they held."""
    c = corners.corner("tt")
    ref = {"vout_nl": 1.2, "dropout": float("nan"), "line_dev": 3e-3, "startup": 9e-6, "ugf_0": 5e6}
    model = {"vout_nl": 1.2002, "dropout": 0.05, "iq_full": 1e-4, "line_dev": 5e-3, "startup": 4e-6}
    rows = {r[0]: r for r in ldo_model.compare(model, ref, c)}
    assert rows["vout_nl"][4] is True
    assert rows["dropout"][4] is False and "not measured" in rows["dropout"][5]      # NaN reference
    assert rows["iq_full"][4] is False and "not measured" in rows["iq_full"][5]      # no reference at all
    assert rows["ugf_0"][4] is False and "model" in rows["ugf_0"][5]                # the model gave none
    assert rows["line_dev"][4] is None and rows["startup"][4] is None
    vds = {v.figure: v for v in ldo_model.verdicts_of({"tt": list(rows.values())}, "t")}
    assert set(vds) == {"model.vout_nl", "model.dropout", "model.iq_full", "model.ugf_0"}
    assert vds["model.vout_nl"].passed and vds["model.vout_nl"].value == pytest.approx(2e-4)
    assert all(not vds[k].passed and not vds[k].measured for k in ("model.dropout", "model.iq_full", "model.ugf_0"))
    # PSRR is held at VIN 1.35 V too (the psrr row covers the whole VIN range): 4 dB apart fails the 3 dB
    # tolerance at ss, 2 dB apart passes
    ss = corners.corner("ss_hot_vmin")
    assert ss.vin == pytest.approx(1.35)
    assert ldo_model.compare({"psrr_1M": 20.2}, {"psrr_1M": 16.2}, ss)[0][4] is False
    assert ldo_model.compare({"psrr_1M": 18.2}, {"psrr_1M": 16.2}, ss)[0][4] is True
    md = "\n".join(views.model_section({"tt": list(rows.values())}))
    assert "| line_dev:" in md and "not held" in md.split("| line_dev:")[1].splitlines()[0]
    assert "**no** at tt" in md.split("| dropout:")[1].splitlines()[0]
    assert "yes" not in md.split("| iq_full:")[1].splitlines()[0]


def test_wrong_model_parameter_fails():
    """The comparison can fail: the amplifier's dominant pole 5x too low gives a no-load loop far slower than the
    transistor level's (at 20 mA the fast path carries the crossover)."""
    c = corners.corner("tt")
    p = dict(ldo_model._clean(PARAMS["tt"]))
    p["fp1"] /= 5
    rows = ldo_model.compare(ldo_model.model_figures(p, c, "test-wrong", parts=("qs",)), REF["corners"]["tt"], c)
    ok = _within(rows)
    assert not ok["ugf_0"], rows
    assert ok["vout_nl"] and ok["dropout"]        # the DC figures do not depend on it


def test_results_cover_the_short_corner_set():
    assert set(REF["corners"]) == set(PARAMS) == {c.name for c in corners.corner_set("short")}


@pytest.mark.parametrize("cn", sorted(REF["corners"]))
def test_committed_transistor_results_still_describe_the_circuit(cn):
    c = corners.corner(cn)
    _, qs = ldo_model.reference_netlists()
    now = ldo_model.qs_figures(qs, c, "check")
    rows = [r for r in ldo_model.compare(now, REF["corners"][cn], c) if r[0] in now]
    bad = [r for r in rows if not r[4]]
    assert len(rows) >= 12 and not bad, ("transistor_results.json is stale: run `make model-ref` and `make model`",
                                         [(r[0], r[1], r[2], r[5]) for r in bad])


def test_reference_passes():
    checks = grading.grade("06")
    assert checks and all(c.passed for c in checks), [c.line() for c in checks if not c.passed]
    assert {c.id for c in checks} == {"compiles", "model_dc", "model_loop", "model_step", "model_psrr", "lef"}


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_planted_fault_fails_for_its_reason(name):
    fault = FAULTS[name]
    checks = grading.run_fault("06", fault)
    failed = {c.id for c in checks if not c.passed}
    assert set(fault["expect"]) <= failed, (name, [c.line() for c in checks])
    msg = " ".join(c.message for c in checks if not c.passed)
    if name == "no_slew_limit":
        assert "undershoot" in msg
    if name == "gate_without_cs":
        assert "vout" in msg or "dropout" in msg
    if name == "vss_as_power":
        assert "VSS" in msg and "ground" in msg.lower()


def test_student_template_is_refused(tmp_path):
    lab = grading.lab_dir("06")
    cfg = grading.lab_config(lab)
    for name in cfg["files"]:
        f = cfg["reference"] / name
        (tmp_path / f.name).write_text(student.strip(f.read_text(), str(f)))
    checks = grading.grade("06", tmp_path, quiet=True, scope={"checks": ["dc", "lef"]})
    failed = {c.id for c in checks if not c.passed}
    assert {"model_dc", "lef"} <= failed, [c.line() for c in checks]


def test_tolerances_are_stated_for_every_compared_figure():
    for k, (kind, tol, role, text) in ldo_model.TOLERANCE.items():
        assert kind in ("abs", "rel", "db", "deg", "report") and role in ("fitted", "pred") and text
        assert kind == "report" or (tol > 0 and not math.isnan(tol))
        assert kind != "report" or "not held" in text, k        # a figure only shown says why, and that it is


def test_datasheet_sections_come_from_the_results(layout, tmp_path):
    """Pins (symbol, LEF, layout), operating conditions (spec rows), the post-layout column read from the verdict
    section of the post-layout report (each value with its verdict; a figure not measured after layout, or at a
    corner, is a FAIL), and the model's error per figure, as the datasheet (`make`) prints them. A post-layout
    report without its verdict section is an error that names the command, never an empty column."""
    from igalo import spec
    _, info = layout
    lim = spec.limit("dropout", "max")
    fig = spec.Figure("dropout", "max", {"tt": 0.04, "ss_hot_vmin": 0.07})
    stp = spec.Figure("load_step", "undershoot_max", {"tt": 0.03})
    ugf = spec.Figure("loop", "ugf_min", {"tt": 5e6})
    area = views.area_figure(info, cout=spec.row("loop")["conditions"]["cout"])    # as if the 100 pF were drawn
    assert area.values["layout"] > 0
    assert views.area_figure(info, cout=0.0).values["layout"] != views.area_figure(info, cout=0.0).values["layout"]
    report = spec.SpecReport([fig, stp, ugf, area])
    post = tmp_path / "postlayout.md"
    V = verdicts
    ulim = spec.limit("load_step", "undershoot_max")
    section = V.render_section([
        V.held("ldo_nmos_db", "dropout.max", "tt", "extracted", 0.05, lim, "max", "postlayout"),
        V.held("ldo_nmos_db", "dropout.max", "ss_hot_vmin", "extracted", 0.09, lim, "max", "postlayout"),
        V.held("ldo_nmos_db", "load_step.undershoot_max", "tt", "extracted", ulim * 1.1, ulim, "max", "postlayout"),
        V.not_measured("ldo_nmos_db", "load_step.undershoot_max", "ss_hot_vmin", "extracted", "postlayout",
                       "clocked run not cached", ulim, "max"),
        V.held("ldo_nmos_db", "area.max", "tt", "extracted", area.values["layout"], spec.limit("area", "max"), "max",
               "postlayout"),
        V.held("other_block", "loop.ugf_min", "tt", "extracted", 1e9, 1e6, "min", "x"),        # not ours: ignored
        V.held("ldo_nmos_db", "loop.ugf_min", "tt", "schematic", 1e9, 1e6, "min", "x")])       # not extracted
    post.write_text("# post-layout\n\n" + section)
    rows = {"tt": [("undershoot", 0.03, 0.031, 0.033, True, "+3.3 % (tol ±15 %)")]}
    md = "\n".join(views.datasheet_sections(report, info, rows, post_path=post))
    vss = info["pins"]["VSS"][0]
    assert f"| VSS | inout | GROUND | {vss['layer']} | ({vss['x']:.2f}, {vss['y']:.2f}) |" in md
    assert f"| {spec.limit('vin', 'min'):g} | {spec.limit('vin', 'typ'):g} | {spec.limit('vin', 'max'):g} |" in md
    assert "| dropout.max | 150 mV | 70 mV | PASS | 90 mV | PASS |" in md, md
    line = next(ln for ln in md.splitlines() if ln.startswith("| load_step.undershoot_max |"))
    assert "| PASS |" in line and "**FAIL** at tt, ss_hot_vmin (clocked run not cached)" in line, line
    line = next(ln for ln in md.splitlines() if ln.startswith("| loop.ugf_min |"))
    assert line.endswith("| not measured | **FAIL**: no extracted value in postlayout.md |"), line
    line = next(ln for ln in md.splitlines() if ln.startswith("| area.max |"))
    assert "**FAIL** at tt" in line if area.values["layout"] > spec.limit("area", "max") else "| PASS |" in line
    assert "undershoot" in md and "+3.3 %" in md
    for bad, why in (("# post-layout\n\nno section\n", "no '## Verdicts' section"),
                     ("# post-layout\n\n" + V.render_section([V.held("x", "dropout.max", "tt", "extracted", 0.05,
                                                                      lim, "max", "p")]), "no ldo_nmos_db row")):
        post.write_text(bad)
        with pytest.raises(ValueError, match=why) as exc:
            views.datasheet_sections(report, info, None, post_path=post)
        assert "make postlayout" in str(exc.value)
    with pytest.raises(FileNotFoundError, match="make postlayout"):
        views.datasheet_sections(report, info, None, post_path=tmp_path / "none.md")
    x0, y0, x1, y1 = info["bbox"]
    assert area.values["layout"] == pytest.approx((x1 - x0) * (y1 - y0) * 1e-12)
