"""Lab 8 (SRAM characterization): the largest-square SNM, write-trip and retention extraction on made-up curves
with known answers, the grader on the reference and on each planted fault, the student template refused, the
Liberty writer against OpenSTA (and a broken .lib refused), the committed .lib files accepted by OpenSTA with a
timing check through the macro, and a few of their numbers re-simulated (short form, typical corner). The
sign-off figures (the grader on the reference, OpenSTA on each .lib, the .lib's clock-to-Q against t_read, each
re-simulated number, the verdict sections of the committed cell datasheet and Liberty report) go to the run's
verdict ledger (igalo/verdicts.py), held against spec/unmet.yaml; the planted faults record nothing."""
import math

import numpy as np
import pytest

from igalo import corners, grading, reports, sram, sram_char, sram_lib, unmet, verdicts

LAB = grading.lab_dir("08")
FAULTS = grading.load_faults("08")
checks_mod = grading.load_module(LAB / "grader" / "checks.py", "lab08_checks")
ref_mod = checks_mod.load_submission(LAB / "reference")


# ---------------------------------------------------------------- extraction on known curves
def test_largest_square_of_ideal_inverters_is_half_vdd_and_of_a_monostable_pair_zero():
    cases = checks_mod.made_up_butterflies(1.2)
    ideal = sram_char.largest_square(*cases["ideal"])
    # step inverters: two squares of VDD/2; the tanh knees (3 mV wide) round two corners of each off by ~6 mV
    assert 0.58 < ideal.snm < 0.6
    assert ideal.lobes[0] == pytest.approx(ideal.lobes[1], abs=1e-3)
    assert sram_char.largest_square(*cases["monostable"]).snm == 0.0   # gain 0.5: one stable state
    skew = sram_char.largest_square(*cases["skewed"])
    assert skew.snm < max(skew.lobes) - 0.05                # the smaller lobe is the SNM
    # the reference's independent corner search agrees with the harness's rotated-axis difference
    for x, qb, q in cases.values():
        assert ref_mod.largest_square(x, qb, q) == pytest.approx(sram_char.largest_square(x, qb, q).snm, abs=3e-3)


def test_crossing_level_and_retention_voltage():
    t = np.linspace(0.0, 1.0, 1001)
    drive = 1.2 * (1 - t)                            # a ramp from 1.2 V to 0
    q = np.where(drive > 0.3, 1.2, 0.0)              # flips when the drive passes 0.3 V
    assert sram_char.crossing_level(t, drive, q, 1.2 - q, 0.0, 1.0) == pytest.approx(0.3, abs=2e-3)
    assert math.isnan(sram_char.crossing_level(t, drive, q, 1.2 - q, 0.0, 0.5))   # not within the window
    grid = np.array([0.3, 0.2, 0.1, 0.05])
    # the last grid point before the SNM first reaches 0, going down (a positive value below it does not count)
    assert sram_char.retention_voltage(grid, np.array([0.1, 0.05, 0.0, 0.01])) == pytest.approx(0.2)
    assert math.isnan(sram_char.retention_voltage(grid, np.array([0.1, 0.05, 0.02, 0.01])))
    assert sram_char.retention_voltage(grid, np.zeros(4)) == math.inf


def test_open_loop_cut_needs_storage_nodes_q_and_qb():
    params, cell = sram_char.cell_parts(sram.NETLIST.read_text())
    cut = sram_char.open_loop(cell)
    assert "qin" in cut and "qbin" in cut and " qb VSS VSS" not in cut.replace("qbin", "")
    with pytest.raises(ValueError, match="q and qb"):
        sram_char.open_loop(cell.replace(" qb ", " nb ").replace(" qb\n", " nb\n"))


# ---------------------------------------------------------------- grader
def test_student_template_is_refused(tmp_path):
    from igalo import student
    (tmp_path / "cellchar.py").write_text(student.strip((LAB / "reference" / "cellchar.py").read_text(), "cellchar.py"))
    (tmp_path / "sram16x16.spice").write_text(sram.NETLIST.read_text())
    checks = {c.id: c for c in grading.grade("08", tmp_path, quiet=True, scope={"corners": ["tt"], "mc": False})}
    assert not checks["extract"].passed and "NotImplementedError" in checks["extract"].message


def test_reference_passes_every_check():
    checks = grading.grade("08", quiet=True)
    assert {c.id for c in checks} == {"devices", "extract", "hold_snm", "read_snm", "bl_trip", "wl_trip", "drv"}
    # the same verdicts grade() recorded for the reference: a failure passes here only when spec/unmet.yaml lists it
    unmet.assert_met(verdicts.from_checks(checks, LAB.name, "reference", "all", f"grade-{LAB.name[:2]}"))
    by = {c.id: c for c in checks}
    # the Monte Carlo ran (30 fixed seeds at each spec mc corner) and the retention voltage sits under VOUT min
    assert by["read_snm"].message.count("(30 runs)") == len(sram_char.cspec()["mc_corners"])
    assert "regulator VOUT min 1.164 V" in by["drv"].message


@pytest.mark.parametrize("fault", FAULTS, ids=[f["name"] for f in FAULTS])
def test_planted_fault_fails_for_its_stated_reason(fault, tmp_path):
    checks = grading.run_fault("08", fault, tmp_path / fault["name"])
    failed = {c.id: c for c in checks if not c.passed}
    for expected in fault["expect"]:
        assert expected in failed, f"{fault['name']} did not fail {expected}: {[c.line() for c in checks]}"
    if fault["name"] == "strong_access":
        # the read SNM collapses at typical and nominal VDD; the hold SNM (word line off) does not care
        assert failed["read_snm"].figures["tt@1.2"] < 0.02 and "hold_snm" not in failed
    if fault["name"] == "strong_pullup":
        assert failed["bl_trip"].figures["tt@1.2"] < 0.1 and "read_snm" not in failed


# ---------------------------------------------------------------- Liberty
def _made_up_results():
    ls = sram_lib.lspec()
    c2q = {f"{s:.4g}": {f"{l:.4g}": {"cell_rise": 0.7e-9 + s + 1e4 * l, "cell_fall": 0.75e-9 + s,
                                      "rise_transition": 0.1e-9 + 1e4 * l, "fall_transition": 0.1e-9}
                        for l in ls["loads"]} for s in ls["clk_slews"]}
    return {"corner": "tt", "vdd": 1.2, "temp": 27, "mos": "tt", "slews": ls["clk_slews"], "loads": ls["loads"],
            "c2q": c2q, "caps": {"a0": 6e-15, "we": 4e-15, "d0": 3e-15, "clk": 2e-15}, "leakage": 1.3e-8,
            "energy": {"read": 1.0e-12, "write": 1.2e-12},
            "constraints": {k: (0.1e-9 if "setup" in k else -0.2e-9) for k in sram_lib.CASES}}


def test_liberty_writer_round_trip_and_opensta_refuses_a_broken_table(tmp_path):
    res = _made_up_results()
    text = sram_lib.liberty(res)
    n = sram_lib.lib_numbers(text)
    assert n["leakage"] == pytest.approx(1.3e-8) and n["clk_cap"] == pytest.approx(2e-15)
    assert n["cell_rise"][1][2] == pytest.approx(res["c2q"]["2e-10"]["4e-14"]["cell_rise"], rel=1e-3)
    assert n["A_setup_rising"] == pytest.approx(0.1e-9) and n["D_hold_falling"] == pytest.approx(-0.2e-9)
    good = tmp_path / "good.lib"
    good.write_text(text)
    r = sram_lib.sta_check(good, tmp_path / "sta_good")
    assert r["ok"], r["log"]
    bad = tmp_path / "bad.lib"      # one index value missing: every table row is one column too long
    bad.write_text(text.replace('index_2 ("0.0020, 0.0100, 0.0400")', 'index_2 ("0.0020, 0.0100")'))
    assert bad.read_text() != text
    assert not sram_lib.sta_check(bad, tmp_path / "sta_bad")["ok"]


def _index(axis, value):
    """Position of `value` in a .lib index axis (read back from text, so compared to 1e-6 relative)."""
    return next(k for k, x in enumerate(axis) if math.isclose(x, value, rel_tol=1e-6))


@pytest.mark.parametrize("corner", sram_lib.lspec()["corners"])
def test_committed_lib_is_accepted_by_opensta_with_a_timing_check_through_the_macro(corner, tmp_path):
    """OpenSTA reads the committed .lib (digest stamp included) and its clock-to-Q at the check's CLK transition
    and load (both index points) and the address setup slack (period - input delay - setup) are the table's
    (verdict liberty_read); the table's clock-to-Q at the spec load against t_read (verdict t_read, view
    liberty)."""
    lib = sram_lib.lib_file(corner)
    assert lib.exists(), f"{lib} missing: make sram-lib"
    r = sram_lib.sta_check(lib, tmp_path)
    n = sram_lib.lib_numbers(lib.read_text())
    unmet.assert_met([sram_lib.read_verdict(r, corner, "test_lab08 OpenSTA", n),
                      sram_lib.c2q_verdict(n, corner, "test_lab08 .lib")])


def test_lib_verdicts_on_a_made_up_library(tmp_path):
    """The Liberty verdicts can fail: OpenSTA refusing a broken table, a clock-to-Q beyond t_read, a re-simulated
    number off the table, a figure the re-simulation did not produce."""
    res = _made_up_results()
    text = sram_lib.liberty(res)
    n = sram_lib.lib_numbers(text)
    good = tmp_path / "good.lib"
    good.write_text(text)
    assert sram_lib.read_verdict(sram_lib.sta_check(good, tmp_path / "g"), "tt", "made-up", n).passed
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace('index_2 ("0.0020, 0.0100, 0.0400")', 'index_2 ("0.0020, 0.0100")'))
    v = sram_lib.read_verdict(sram_lib.sta_check(bad, tmp_path / "b"), "tt", "made-up")
    assert not v.passed and "refused" in v.reason
    assert sram_lib.c2q_verdict(n, "tt", "made-up").passed                  # worst 1.3 ns (0.5 ns CLK, 10 fF)
    slow = dict(n, cell_fall=[[x + 1e-9 for x in row] for row in n["cell_fall"]])
    v = sram_lib.c2q_verdict(slow, "tt", "made-up")
    assert not v.passed and v.value > sram.limit("t_read")
    short = {"c2q": {k: {l: dict(x) for l, x in row.items()} for k, row in res["c2q"].items() if k == "2e-10"},
             "caps": dict(res["caps"]), "leakage": res["leakage"]}
    assert all(v.passed for v in sram_lib.compare_verdicts(n, short, "tt", "made-up"))
    short["c2q"]["2e-10"]["1e-14"]["cell_rise"] += 20e-12
    del short["caps"]["clk"]
    failed = {v.figure for v in sram_lib.compare_verdicts(n, short, "tt", "made-up") if not v.passed}
    assert failed == {"cell_rise_10fF", "clk_cap"}


def test_committed_tt_lib_matches_a_short_resimulation():
    """Short form at tt: clock-to-Q at the middle CLK transition and every load, the CLK pin capacitance and the
    leakage re-simulated, and the address setup time re-checked: a trial at the .lib's value passes, one 30 ps
    earlier fails. One verdict per compared figure (view liberty)."""
    net = sram.NETLIST.read_text()
    c = corners.corner("tt")
    n = sram_lib.lib_numbers(sram_lib.lib_file("tt").read_text())
    short = sram_lib.characterize(net, c, short=True, tag="test-lib")
    vs = sram_lib.compare_verdicts(n, short, "tt", "test_lab08 re-simulation")
    binding = n["binding"]["A_setup_rising"]
    at = sram_lib.trial(net, c, binding, n["A_setup_rising"], tag="test-lib")
    early = sram_lib.trial(net, c, binding, n["A_setup_rising"] - 30e-12, tag="test-lib")
    vs.append(verdicts.Verdict(sram.BLOCK, "A_setup_rising", "tt", "liberty", at[0] and not early[0],
                               n["A_setup_rising"], None, "", "test_lab08 re-simulation",
                               f"{binding} at the .lib's {n['A_setup_rising'] * 1e12:.0f} ps: "
                               f"{'passes' if at[0] else 'fails (' + at[1] + ')'}; 30 ps earlier: "
                               f"{'fails' if not early[0] else 'passes too (the figure is not the edge)'}"))
    assert len(vs) == 4 * len(n["loads"]) + 3
    unmet.assert_met(vs)


@pytest.mark.parametrize("report", ["sram16x16_cell_datasheet.md", "sram16x16_liberty.md"])
def test_committed_report_verdicts(report):
    """The verdict section of a committed SRAM report (every figure it holds against a spec limit) into the
    ledger; the report must be fresh (its inputs unchanged since it was written: igalo/reports.py), else its
    figures are not those of the present design."""
    path = sram_char.DOCS / report
    rel = f"blocks/sram16x16/docs/{report}"
    state = reports.state(rel)
    assert state == "fresh", f"{rel}: {state}; regenerate with {reports.REPORTS[rel][2]}"
    vs = verdicts.parse_section(path.read_text(), rel)
    assert all(v.block == sram.BLOCK for v in vs)
    unmet.assert_met(unmet.from_report(vs, rel))


def test_a_setup_figure_is_the_rounded_value_that_passes_a_trial_of_its_own(monkeypatch):
    """Within a few ps of the edge pass/fail is not monotone (tt, A setup of a read: -265.625 ps passed, -265 ps
    failed, -262 ps passed): the bisection's passing end, rounded up to the ps for the .lib, must itself pass.
    A planted trial with that shape: edge at -262 ps and a passing sliver around -265.625 ps."""
    def planted(net, corner, case, x, tag="lib"):
        ps = x * 1e12
        return (ps >= -262.0 or -265.7 < ps < -265.5), ""
    monkeypatch.setattr(sram_lib, "trial", planted)
    got = sram_lib.constraint("", corners.corner("tt"), "A_setup_read", -2.4e-9, 1e-9)
    ps = got * 1e12
    assert abs(ps - round(ps)) < 1e-6, "the figure is whole ps, as the .lib holds it"
    assert planted("", None, "", got)[0], f"{ps:.3f} ps fails its own trial"
    assert -262 <= ps <= -262 + 20, "within the bisection's tolerance of the edge, on its passing side"
