"""Lab 3 grader: passes the reference clocking, fails each planted fault for its reason; the SOA checker
fails on a device over its rating."""
import math

import numpy as np
import pytest

from igalo import clk_post, corners, env, grading, reports, soa, unmet, verdicts

LAB = grading.lab_dir("03")
FAULTS = grading.load_faults("03")


def test_soa_check_finds_the_worst_pair_and_can_fail():
    net = """.subckt top a b c
XM1 a b c 0 sg13_hv_nmos w=1u l=0.45u
XS1 b c sub
.ends
.subckt sub p q
XM2 p q q 0 sg13_hv_pmos w=1u l=0.4u
.ends
"""
    subs = soa.parse(net)
    devs = soa.flatten(subs, "top", "x1", ["na", "nb", "nc"])
    assert [d[0] for d in devs] == ["x1.xm1", "x1.xs1.xm2"]
    assert devs[1][2] == {"d": "nb", "g": "nc", "s": "nc", "b": "0"}
    t = np.linspace(0, 1, 5)
    wave = np.column_stack([t, [0, 1, 3.5, 1, 0], t, [0] * 5, t, [0] * 5])
    worst = soa.check(devs, wave, ["na", "nb", "nc"])
    assert worst[0][0] == "x1.xm1" and worst[0][2] == pytest.approx(3.5) and worst[0][2] > 3.3


def test_reference_passes_every_check():
    checks = grading.grade("03", quiet=True)
    assert {c.id for c in checks} == {"frequency", "nonoverlap", "boost", "low", "soa", "current"}
    # every check a verdict (grade() has put them in the run's ledger too); a failure not in spec/unmet.yaml fails
    unmet.assert_met(verdicts.from_checks(checks, LAB.name, "reference", "all", "grade-03"))


def _bench_result(corner, lim: dict, share: float) -> dict:
    """A clk_benches.run result whose every figure sits `share` of the way from its limit on the good side
    (share < 0: on the bad side); no simulation, no measured number."""
    f = lambda k: lim[k][0] * (1 + share) if lim[k][1] == "min" else lim[k][0] * (1 - share)
    return {"freq": f("frequency"), "nonoverlap_n": f("nonoverlap"), "nonoverlap_p": f("nonoverlap") * 2,
            "high": f("boosted_high") * corner.vin, "low": f("inactive_low"), "soa_worst": ("x1.xm1", "DB",
                                                                                            f("vgate_max.max")),
            "iavg": f("clock_current")}


def test_clk_post_verdicts_hold_every_lab3_figure_and_fail_what_misses():
    """igalo/clk_post.py holds the clock generator to the Lab 3 grader's limits at every corner: a figure on the
    good side passes, one on the bad side fails, a corner whose run failed is 'not measured' for every figure."""
    cl = corners.corner_set("short")
    lim = clk_post.lab3_grader().limits(clk_post.lab3_inputs())
    assert lim["boosted_high"][:2] == (1.8, "min")          # the share of VIN the switches need (given/inputs.yaml)
    good = {c.name: _bench_result(c, lim, 0.05) for c in cl}
    bad = {c.name: _bench_result(c, lim, -0.05) for c in cl}
    bad[cl[0].name] = {"error": "ngspice: timestep too small"}
    v_good = clk_post.verdicts(good, cl, "schematic")
    v_bad = clk_post.verdicts(bad, cl, "extracted")
    assert len(v_good) == len(v_bad) == len(lim) * len(cl)
    assert all(v.passed and v.measured for v in v_good)
    assert not any(v.passed for v in v_bad)
    assert all(not v.measured for v in v_bad if v.corner == cl[0].name)
    assert all(v.measured for v in v_bad if v.corner != cl[0].name)
    nan = dict(good[cl[1].name], high=math.nan, iavg=-1e-6)        # no level; a negative current is no measurement
    v_nan = {v.figure: v for v in clk_post.verdicts({cl[1].name: nan}, [cl[1]], "extracted")}
    assert not v_nan["boosted_high"].passed and not v_nan["boosted_high"].measured
    assert not v_nan["clock_current"].passed and not v_nan["clock_current"].measured


def test_clk_gen_postlayout_report_holds_the_present_limits_at_every_corner():
    """The committed report's verdict section: every Lab 3 figure at every corner of the short set, schematic and
    extracted, against the limits the grader holds today; its failures must be listed in spec/unmet.yaml
    (recorded in this run's ledger, so that a listed row that passes again is caught)."""
    rep = clk_post.REPORT
    assert reports.state(str(rep.relative_to(env.REPO))) == "fresh", \
        f"{rep.name} is not fresh; regenerate with python -m igalo.clk_post"
    got = verdicts.parse_section(rep.read_text(), rep.name)
    lim = clk_post.lab3_grader().limits(clk_post.lab3_inputs())
    keys = {(v.figure, v.corner, v.view) for v in got}
    want = {(f, c.name, view) for f in lim for c in corners.corner_set("short") for view in ("schematic", "extracted")}
    assert want <= keys, sorted(want - keys)
    for v in got:
        assert v.block == "clk_gen" and v.limit == pytest.approx(lim[v.figure][0]) and v.sense == lim[v.figure][1]
    unmet.assert_met(got)


@pytest.mark.parametrize("fault", FAULTS, ids=[f["name"] for f in FAULTS])
def test_planted_fault_fails_for_its_stated_reason(fault, tmp_path):
    checks = grading.run_fault("03", fault, tmp_path / fault["name"])
    failed = {c.id: c.message for c in checks if not c.passed}
    for expected in fault["expect"]:
        assert expected in failed, f"{fault['name']} did not fail {expected}: {[c.line() for c in checks]}"
