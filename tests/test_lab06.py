"""Lab 6 (hand-over views, issue 7): symbol, LEF, Verilog-A model, their checks, and the lab's grader.

- the symbol's pins are the schematic's ports; the LEF written by Magic from the layout read back agrees with the
  layout (extent, pin layers and positions) and the symbol, and so does the committed LEF (`make views`);
- the checker finds a LEF that differs (size, a missing pin, a wrong direction): it can fail;
- the model (OpenVAF, ngspice OSDI), with its fitted parameters, runs the same benches as the transistor-level
  regulator and holds each figure within its stated tolerance at the two extreme corners (the grader holds tt);
  a deliberately wrong parameter fails it;
- the committed transistor-level results (blocks/ldo_nmos_db/model/transistor_results.json, `make model-ref`)
  still describe the circuit: its quasi-static figures, re-run here, agree;
- the grader passes the reference and fails each planted fault for its stated reason; the student template is
  refused.
The clocked transistor-level runs (15-40 min each) are not run here: their figures come from the committed file.
"""
import json
import math

import pytest

from igalo import corners, grading, ldo_model, student, views

FAULTS = {f["name"]: f for f in grading.load_faults("06")}
REF = json.loads(ldo_model.RESULTS.read_text())
PARAMS = ldo_model.load_params()


@pytest.fixture(scope="module")
def layout():
    gds = views.build_layout()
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


def _within(rows):
    return {k: ok for k, _, _, _, ok, _ in rows}


@pytest.mark.parametrize("cn", [cn for cn in REF["corners"] if cn != "tt"])
def test_model_matches_transistor_level(cn):
    c = corners.corner(cn)
    m = ldo_model.model_figures(ldo_model._clean(PARAMS[cn]), c, f"test-{cn}")
    rows = ldo_model.compare(m, REF["corners"][cn], c)
    bad = [r for r in rows if not r[4]]
    assert len(ldo_model.compared(rows)) >= 14 and not bad, [(r[0], r[1], r[2], r[5]) for r in bad]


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


def test_datasheet_sections_come_from_the_results(layout, tmp_path):
    """Pins (symbol, LEF, layout), operating conditions (spec rows), the post-layout column when Lab 5's results
    exist, and the model's error per figure, as the datasheet (`make`) prints them."""
    from igalo import spec
    _, info = layout
    fig = spec.Figure("dropout", "max", {"tt": 0.04, "ss_hot_vmin": 0.07})
    area = views.area_figure(info)
    report = spec.SpecReport([fig, area])
    post = tmp_path / "postlayout.json"
    post.write_text(json.dumps({"fig_post": {"('dropout', 'max')": {"row": "dropout", "key": "max",
                                                                      "values": {"tt": 0.05, "ss_hot_vmin": 0.09}}}}))
    rows = {"tt": [("undershoot", 0.03, 0.031, 0.033, True, "+3.3 % (tol ±15 %)")]}
    md = "\n".join(views.datasheet_sections(report, info, rows, post_path=post))
    vss = info["pins"]["VSS"][0]
    assert f"| VSS | inout | GROUND | {vss['layer']} | ({vss['x']:.2f}, {vss['y']:.2f}) |" in md
    assert f"| {spec.limit('vin', 'min'):g} | {spec.limit('vin', 'typ'):g} | {spec.limit('vin', 'max'):g} |" in md
    assert "| dropout.max | 150 mV | 70 mV | 90 mV |" in md, md
    assert "undershoot" in md and "+3.3 %" in md
    assert "No post-layout results" in "\n".join(views.datasheet_sections(report, info, None,
                                                                         post_path=tmp_path / "none.json"))
    x0, y0, x1, y1 = info["bbox"]
    assert area.values["layout"] == pytest.approx((x1 - x0) * (y1 - y0) * 1e-12)
