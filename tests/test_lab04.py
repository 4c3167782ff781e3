"""Lab 4 grader: passes the reference regulator, fails the untouched template and each planted fault for its
stated reason; the benches' own tools (tone fit, quasi-static copy) are checked on inputs whose answer is known.
The reference and the four faults are graded side by side in one fixture so that the clocked transients share
the machine's cores."""
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from igalo import grading, reg_benches as rb, student, unmet, verdicts

FAULTS = grading.load_faults("04")


CHECKS = grading.load_module(grading.lab_dir("04") / "grader" / "checks.py", "lab04_checks")


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    root = tmp_path_factory.mktemp("lab04")
    with ThreadPoolExecutor(1 + len(FAULTS)) as ex:
        ref = ex.submit(grading.grade, "04", None, True, CHECKS.CI_SCOPE)
        faults = {f["name"]: ex.submit(grading.run_fault, "04", f, root / f["name"]) for f in FAULTS}
        return {"reference": ref.result(), **{k: v.result() for k, v in faults.items()}}


def test_tone_fit_recovers_known_tones_under_drift_and_a_clock():
    # 10 kHz and 1 MHz tones of known amplitude and phase, a slow exponential drift, a 1.05 MHz square "clock"
    t = np.arange(0, 120e-6, 1e-9)
    y = (1.2 + 1e-4 * np.exp(-t / 40e-6) + 2e-4 * np.cos(2 * np.pi * 1e4 * t + 0.3)
         + 1e-3 * np.cos(2 * np.pi * 1e6 * t - 1.1) + 2e-4 * np.sign(np.sin(2 * np.pi * 1.05e6 * t)))
    w = {"t": t, "v": y}
    f10 = rb.fit_tones(w, "v", 20e-6, 120e-6, [1e4, 1e6])
    f1m = rb.fit_tones(w, "v", 70e-6, 120e-6, [1e4, 1e6])
    # 5 % is 0.4 dB of PSRR; the exponential drift is what the quadratic term leaves
    assert abs(f10[1e4]) == pytest.approx(2e-4, rel=0.05)
    assert np.angle(f10[1e4]) == pytest.approx(0.3, abs=0.03)
    assert abs(f1m[1e6]) == pytest.approx(1e-3, rel=0.03)


def test_quasi_static_copy_breaks_the_loop_at_the_gate_and_averages_the_sc_network():
    net = rb.netlist(rb.REG_SCH, "test-qs")
    qs = rb.quasi_static(net, net.parent / "qs.spice").read_text()
    head = next(ln for ln in qs.splitlines() if ln.lower().startswith(".subckt ldo_nmos_db "))
    assert head.split()[-2:] == ["G", "GP"]
    assert any(ln.split()[:3] == ["XXMN", "VIN", "GP"] or (ln.split()[-1] == "ldo_pass" and ln.split()[2] == "GP")
               for ln in qs.splitlines())
    c_r = rb.capacitor(net, "sc_shifter", ("crt", "crb"))
    r_eq = float(next(ln for ln in qs.splitlines() if ln.startswith("RQSC")).split()[-1])
    assert r_eq == pytest.approx(rb.clock_period() / c_r, rel=1e-4)
    assert "clk_gen" not in [ln.split()[-1] for ln in qs.splitlines() if ln.startswith("XXCK") or ln.startswith("XCK")]


def test_reference_passes_every_check_of_the_ci_short_form(graded):
    checks = graded["reference"]
    # run B's figures (psrr, line_step) are not in the CI short form (grader CI_SCOPE)
    assert {c.id for c in checks} >= {"regulation", "dropout", "line_reg", "load_reg", "iq", "loop_ugf", "loop_pm",
                                      "load_step", "clock_ripple", "startup", "t_s", "vgate_max", "offset_mc",
                                      "loop_mc"}
    # a failing check passes here only when spec/unmet.yaml lists it (and the run's end holds the list)
    unmet.assert_met(verdicts.from_checks(checks, "04_regulator", "reference", "ci-scope", "grade-04"))


@pytest.mark.parametrize("fault", FAULTS, ids=[f["name"] for f in FAULTS])
def test_planted_fault_fails_for_its_stated_reason(fault, graded):
    checks = graded[fault["name"]]
    failed = {c.id: c.message for c in checks if not c.passed}
    for expected in fault["expect"]:
        assert expected in failed, f"{fault['name']} did not fail {expected}: {[c.line() for c in checks]}"
    # the scope ran only the benches that catch the fault, and they produced figures (not a crash)
    assert "runs" not in failed, failed.get("runs")


def test_untouched_template_fails(tmp_path):
    student.build(tmp_path)
    sub = tmp_path / "04_regulator"
    assert "L_TB=TODO" in (sub / "sc_shifter.sch").read_text()
    checks = grading.grade("04", sub, quiet=True, scope={"parts": ["dc", "loop"], "corners": ["tt"]})
    assert checks and not any(c.passed for c in checks)


def test_clocked_run_cache_key_follows_the_circuit_not_its_path(tmp_path):
    # the cache (reg_benches.transient) may share a run only between identical circuits and benches
    from igalo import corners
    net = rb.netlist(rb.REG_SCH, "test-digest")
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text(net.read_text())
    b.write_text("** sch_path: elsewhere\n" + net.read_text())
    c = corners.corner("tt")
    key = lambda p, corner=c, vin="1.5": rb._digest(p, rb.bench_head(corner, vin, "0", p, False), "a", 75e-6)  # noqa: E731
    assert key(a) == key(b)
    assert key(a) != key(a, vin="1.35") and key(a) != key(a, corner=corners.corner("ff_cold_vmax"))
    b.write_text(net.read_text().replace("W_C2=12u", "W_C2=11u"))
    assert "W_C2=11u" in b.read_text() and key(a) != key(b)
