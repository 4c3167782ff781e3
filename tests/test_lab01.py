"""Lab 1 grader: passes the reference, fails the untouched template, and fails each planted fault for its reason."""
import sys

import pytest

from igalo import grading, runs, student, unmet, verdicts

LAB = grading.lab_dir("01")
FAULTS = grading.load_faults("01")


def test_reference_passes_every_check():
    checks = grading.grade("01", quiet=True)
    ids = {c.id for c in checks}
    assert {"vthn_body", "vb_turnoff", "dropout", "booster", "settling", "area"} <= ids
    # every check a verdict (grade() has put them in the run's ledger too); a failure not in spec/unmet.yaml fails
    unmet.assert_met(verdicts.from_checks(checks, LAB.name, "reference", "all", "grade-01"))


def test_untouched_template_fails(tmp_path):
    student.build(tmp_path)
    checks = grading.grade("01", tmp_path / "01_sizing", quiet=True)
    assert not any(c.passed for c in checks)
    assert "NotImplementedError" in checks[0].message


@pytest.mark.parametrize("fault", FAULTS, ids=[f["name"] for f in FAULTS])
def test_planted_fault_fails_for_its_stated_reason(fault, tmp_path):
    checks = grading.run_fault("01", fault, tmp_path / fault["name"])
    failed = {c.id: c.message for c in checks if not c.passed}
    for expected in fault["expect"]:
        assert expected in failed, f"{fault['name']} did not fail {expected}: {[c.line() for c in checks]}"
    # the message names the physics: which figure, by how much
    msg = " ".join(failed[e] for e in fault["expect"])
    assert any(w in msg for w in ("mV", "uA", "%", "V "))


def test_plant_refuses_an_edit_that_does_not_match_once(tmp_path):
    with pytest.raises(ValueError, match="occurs 0 times"):
        grading.plant(LAB, {"name": "x", "file": "sizing.py", "find": "no such text", "replace": ""}, tmp_path / "x")


def test_unbuilt_lab_exits_2():
    # the grader's command line in a run folder of its own (HOME there too); it exits before any simulator starts
    r = runs.tool([sys.executable, "-m", "igalo.grading", "grade", "09"], cwd=runs.new_dir("grade-09"),
                  hung_after=runs.HUNG_SHORT)
    assert r.returncode == 2 and "not built yet" in r.stdout
