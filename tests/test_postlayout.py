"""Lab 5 post-layout check, CI short form (the long form is `make postlayout` / `make postlayout-long`).

The whole regulator's layout is extracted with Magic (R and C, igalo/pex.py); netgen must find the schematic in
that extraction (so the parasitics hang on the right circuit); the reduced post-layout netlist then runs the
quasi-static benches of igalo/reg_benches.py at the short corner set, and the Lab 4 checks hold VOUT band,
dropout, line and load regulation, loop UGF and phase margin at 0 / 2 / 20 mA against spec/ldo.yaml. The
layout's series resistance must show (dropout after layout above the schematic's at every corner), and a planted
parasitic (10 ohm more in the pass device's source wiring, 200 mV at 20 mA) must fail the dropout check.
"""
import pytest

from igalo import corners, pex, postlayout, spec, unmet
from igalo import reg_benches as rb

CL = corners.corner_set("short")
QUASI_ROWS = {"vout", "dropout", "iload_max", "loop", "line_reg", "load_reg"}


@pytest.fixture(scope="module")
def prep():
    return postlayout.prepare()


def test_extraction_holds_the_schematic(prep):
    r = pex.lvs(postlayout.TOP)
    assert r["match"], f"netgen: Magic's extraction is not the schematic ({r['report']})"


def test_post_layout_quasi_static_figures_meet_the_spec(prep):
    judge = postlayout._lab04_judge()
    post = postlayout.quasi(prep["reduced_qs"], "test-post", CL)
    checks = judge(post, CL)
    assert {c.id for c in checks} >= {"regulation", "dropout", "line_reg", "load_reg", "loop_ugf", "loop_pm"}
    # the figures these benches measure, per corner, as verdicts of the extracted view (the clocked ones come
    # from the committed postlayout.md, tests/test_reports.py)
    from igalo.datasheets import ldo_nmos_db_verdicts
    vs = [v for v in ldo_nmos_db_verdicts(post, CL, "extracted", "test_postlayout") if v.figure.split(".")[0]
          in QUASI_ROWS and "clocked" not in v.figure and "line step" not in v.figure]
    assert {v.figure.split(".")[0] for v in vs} == QUASI_ROWS and all(v.measured for v in vs)
    unmet.assert_met(vs)
    # the layout's wiring resistance is in the netlist: the dropout rises at every corner
    pre = {c.name: rb.dc_curves(prep["pre_qs"], c) for c in CL}
    for c in CL:
        assert post["dc"][c.name]["dropout"] > pre[c.name]["dropout"], c.name


def test_planted_source_resistance_fails_dropout(prep, tmp_path):
    fit = prep["fit"]
    red = prep["reduced"]
    bad = tmp_path / "planted_rs.spice"      # never beside the shared extraction in build/pex
    text = red.read_text().replace(f"RPS VOUTi VOUT {fit['rs']:.6g}", f"RPS VOUTi VOUT {fit['rs'] + 10.0:.6g}")
    assert text != red.read_text()
    bad.write_text(text)
    qs = rb.quasi_static(bad, bad.with_name("planted_rs_qs.spice"), caps=prep["pre"])
    c = corners.corner("ss_hot_vmin")
    res = {"dc": {c.name: rb.dc_curves(qs, c)}}
    checks = {ch.id: ch for ch in postlayout._lab04_judge()(res, [c])}
    assert not checks["dropout"].passed, checks["dropout"].line()
    assert res["dc"][c.name]["dropout"] > spec.limit("dropout", "max")
