"""Lab 10 (hybrid regulator, reported): the grader passes the reference, fails the untouched template (which still
writes its report) and each planted fault for its reason; Table I is checked against the paper's printed values
(tests/fixtures/kose_hybrid_tables.yaml); our LDO's figures are read from a results file or reported as missing."""
import math
from pathlib import Path

import pytest

from igalo import env, grading, hybrid, reports, student, unmet, verdicts

FAULTS = grading.load_faults("10")
CASE_SHEET = env.REPO / "tests" / "cases" / "lab10_ldo_datasheet_sample.md"


@pytest.fixture(scope="module")
def ref():
    sub = grading.prepared_reference("10")
    return grading.load_module(sub / "hybrid_lab.py", "lab10_reference_for_tests")


def test_reference_passes_every_check():
    checks = grading.grade("10", quiet=True)
    assert {c.id for c in checks} == {"transfer", "sensitivity", "table1", "chebyshev", "realizable", "ngspice",
                                      "output_stage", "fom", "report"}
    # every check a verdict (grade() has put them in the run's ledger too); a failure not in spec/unmet.yaml fails
    unmet.assert_met(verdicts.from_checks(checks, "10_hybrid_regulator", "reference", "all", "grade-10"))


def test_committed_report_uses_the_layout_area_of_the_datasheet_and_postlayout():
    """docs/lab10_hybrid_report.md (python -m igalo.hybrid report) computes our FOMs on the area row of the
    committed ldo_nmos_db datasheet; that area and postlayout.md's must be the same layout's."""
    rel = str(hybrid.DOCS_REPORT.relative_to(env.REPO))
    assert reports.state(rel) == "fresh", f"{rel}: {reports.state(rel)}; regenerate with {hybrid.REPORT_CMD}"
    sheet, post = hybrid.ldo_figures(), hybrid.ldo_postlayout()
    text = hybrid.DOCS_REPORT.read_text()
    if sheet["area"] is None:
        # the area row is not measured while the 100 pF output capacitance is not drawn in the block (spec row
        # area): the report says so and computes no FOM that needs the area
        assert "output capacitance not drawn" in (sheet["area_label"] or ""), sheet
        assert "Our LDO's area: not measured" in text and "Area used for our LDO" not in text
        return
    assert post["area"] is not None, f"no area in {post['source']}"
    assert sheet["area"] == pytest.approx(post["area"], rel=1e-3), \
        (f"{sheet['source']} says {sheet['area'] * 1e6:.4g} mm2 ({sheet['area_label']}), {post['source']} "
         f"{post['area'] * 1e6:.4g} mm2 ({post['area_label']}): generated from different layouts")
    assert f"Area used for our LDO: {sheet['area'] * 1e6:.4g} mm², the {sheet['area_label']}" in text


def test_untouched_template_fails_and_still_reports(tmp_path):
    student.build(tmp_path)
    sub = tmp_path / "10_hybrid_regulator"
    checks = grading.grade("10", sub, quiet=True)
    assert not any(c.passed for c in checks)
    assert "NotImplementedError" in checks[0].message
    tpl = grading.load_module(sub / "hybrid_lab.py", "lab10_template_for_tests")
    tpl.report(tmp_path / "report.md")
    text = (tmp_path / "report.md").read_text()
    assert "TODO (size_filter)" in text and "TODO (fom_guo, fom1, fom2)" in text


@pytest.mark.parametrize("fault", FAULTS, ids=[f["name"] for f in FAULTS])
def test_planted_fault_fails_for_its_stated_reason(fault, tmp_path):
    checks = grading.run_fault("10", fault, tmp_path / fault["name"])
    failed = {c.id: c.message for c in checks if not c.passed}
    for expected in fault["expect"]:
        assert expected in failed, f"{fault['name']} did not fail {expected}: {[c.line() for c in checks]}"
    msg = " ".join(failed[e] for e in fault["expect"])
    reason = {"sensitivity_sign": "wrong sign", "fom2_divided_by_t": "fom2", "ripple_edge_as_cutoff": "f_-3dB",
              "output_stage_at_typical": "< 20 mA"}[fault["name"]]
    assert reason in msg, msg


def test_table1_against_the_paper(ref):
    """Per-section reading at the R2/R3 the paper's Q entry implies: every printed entry to its precision, with the
    paper's C2/C3 being our C3/C2 for Q (README: the paper draws no filter; our C2 is the feedback capacitor)."""
    paper = hybrid.paper_tables()["table1"]
    tol = paper["printed_precision"] / 2
    v = ref.size_filter()["values"]
    assert ref.paper_ratio() == pytest.approx(9.0, rel=1e-6)
    t = ref.table1_sections({**v, "R2": 9.0 * v["R3"]})
    swap = {"C2": "C3", "C3": "C2"}
    for k in ref.ELEMENTS:
        assert t["q"][swap.get(k, k)] == pytest.approx(paper["q"][k], abs=tol), ("q", k)
        assert t["cutoff"][k] == pytest.approx(paper["cutoff"][k], abs=tol), ("cutoff", k)
    # the whole filter's f_-3dB: scaling every R (or every C) by k scales it by 1/k, so each group sums to -1;
    # the paper's cut-off row sums to -2 per group: it is two sections' frequencies, not one
    s = ref.sensitivities(v)
    assert sum(s["f3db"][k] for k in ("R1", "R2", "R3")) == pytest.approx(-1.0, abs=1e-6)
    assert sum(s["q"][k] for k in ("C1", "C2", "C3")) == pytest.approx(0.0, abs=1e-6)
    assert sum(paper["cutoff"][k] for k in ("R1", "R2", "R3")) == pytest.approx(-2.0)


def test_ldo_figures_read_from_the_datasheet_layout_and_fom(ref):
    fig = hybrid.ldo_figures(CASE_SHEET)
    assert fig["iq"] == pytest.approx(111e-6) and fig["undershoot"] == pytest.approx(33.3e-3)
    assert fig["settle"] == pytest.approx(555e-9)    # the longer of the two edges
    md, res = ref.fom_table(fig)
    k = 100e-9 / 0.1e-9
    assert res["ours"]["foms"]["guo"] == pytest.approx(k * 33.3e-3 * 111e-6 / 18e-3)
    assert res["ours"]["foms"]["fom1"] is None       # no area before Lab 5
    assert "not measured yet (Lab 5)" in md


def test_missing_results_say_not_measured(ref, tmp_path):
    fig = hybrid.ldo_figures(tmp_path / "absent.md")
    assert all(fig[k] is None for k in ("iq", "undershoot", "settle"))
    md, res = ref.fom_table(fig)
    row = next(ln for ln in md.splitlines() if ln.startswith("| **our LDO**"))
    assert row.count("not measured yet") >= 5 and res["ours"]["foms"]["guo"] is None
    hyb = res["this work"]["foms"]
    assert hyb["fom1"] == pytest.approx(0.518, rel=0.01) and hyb["fom2"] == pytest.approx(42.8, rel=0.01)
    assert math.isfinite(res["ours_bound"]["foms"]["fom2"])


SPEC_TABLE = """
## Against the specification table

| figure | brief target | our limit | tt | ss_hot_vmin | ff_cold_vmax | layout | MC mean | MC ±3σ | margin | result |
|---|---|---|---|---|---|---|---|---|---|---|
| iq.max (clocked) | ≤ 200 µA | ≤ 200 uA | 111 uA | 150 uA | 150 uA |  |  |  | 50 uA | PASS |
| area.max (layout bounding box 300.0 x 200.0 um) | ≤ 0.06 mm² | ≤ 0.0600 mm2 |  |  |  | 0.0600 mm2 |  |  | 0 mm2 | PASS |
"""

POST_TABLE = """# made-up numbers for the parser test
- Layout: 300.0 x 200.0 um = **0.0600 mm²**

| row | limit | tt pre | post | layout | ss_hot_vmin pre | post | layout | post margin | post |
|---|---|---|---|---|---|---|---|---|---|
| iq max | <= 200 u | 111 u | 77.5 u | -33.5 u | 150 u | 99 u | -51 u | 101 u | PASS |
| load_step undershoot_max | <= 60 m | 33.3 m | 44.4 m | +11.1 m | 40 m | 50 m | +10 m | 10 m | PASS |
| load_step settle_max | <= 1 u | 555 n | 1.5 u | +945 n | 600 n | never | +never | -never | FAIL |
| area max | <= 0.0600 mm2 | - | 0.0600 mm2 | - | - | 0.0600 mm2 | - | 0 mm2 | PASS |
"""


def test_layout_area_read_and_every_fom_computed(ref, tmp_path):
    """The area row of the datasheet's spec table (layout column) and the post-layout file's tt column; the FOMs
    follow eq. (3)-(4) in the printed units, and the report names the area it used."""
    sheet = tmp_path / "sheet.md"
    sheet.write_text(CASE_SHEET.read_text() + SPEC_TABLE)
    fig = hybrid.ldo_figures(sheet)
    assert fig["area"] == pytest.approx(0.06e-6) and fig["area_label"] == "layout bounding box 300.0 x 200.0 um"
    post = tmp_path / "post.md"
    post.write_text(POST_TABLE)
    pf = hybrid.ldo_postlayout(post)
    assert pf["iq"] == pytest.approx(77.5e-6) and pf["undershoot"] == pytest.approx(44.4e-3)
    assert pf["settle"] == pytest.approx(1.5e-6) and pf["area"] == pytest.approx(0.06e-6)
    assert hybrid.ldo_postlayout(post, "ss_hot_vmin")["settle"] is None          # 'never' settled
    md, res = ref.fom_table(fig, pf)
    k = 100e-9 / 0.1e-9
    guo = k * 33.3e-3 * 111e-6 / 18e-3
    assert res["ours"]["foms"]["fom1"] == pytest.approx(guo * 555 * 0.06)
    assert res["ours"]["foms"]["fom2"] == pytest.approx(guo * 555 * 0.06 / 0.13 ** 2)
    assert res["ours_post"]["foms"]["fom2"] == pytest.approx(k * 44.4e-3 * 77.5e-6 / 18e-3 * 1500 * 0.06 / 0.13 ** 2)
    assert "layout bounding box 300.0 x 200.0 um" in md and str(sheet) in md
    v = ref.verdict(res)
    fac = ref.term_factors(res["ours"]["inputs"], res["this work"]["inputs"])
    assert math.prod(fac.values()) == pytest.approx(res["ours"]["foms"]["fom2"] / res["this work"]["foms"]["fom2"])
    assert "wins" in v and "area" in v
