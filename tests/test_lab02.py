"""Lab 2 grader: passes the reference amplifier, fails the untouched template and each planted fault for its reason;
the double-injection loop-gain formula is checked on a loop whose gain is known."""
import pytest

from igalo import grading, ngspice, student, unmet, verdicts

LAB = grading.lab_dir("02")
FAULTS = grading.load_faults("02")


def test_double_injection_recovers_a_known_loop_gain():
    # E1 gain -10 driving Rin through Ro: the loaded loop gain is 10*Rin/(Rin+Ro) = 7.5, whatever the break point
    deck = """* known loop
E1 o 0 x 0 -10
Ro o y 1k
Vi y x dc 0 ac 0
Ii 0 x dc 0 ac 0
Rin x 0 3k
.control
alter @Vi[acmag]=1
ac lin 1 1k 1k
alter @Vi[acmag]=0
alter @Ii[acmag]=1
ac lin 1 1k 1k
let tv = -ac1.v(y)/ac1.v(x)
let ti = -ac2.i(Vi)/(ac2.i(Vi)+1)
let t = real((tv*ti - 1)/(tv + ti + 2))
echo IGALO t=$&t
.endc
.end
"""
    assert ngspice.run(deck, "toyloop", expect=("t",)).values["t"] == pytest.approx(7.5, rel=1e-6)


def test_reference_passes_every_check():
    checks = grading.grade("02", quiet=True)
    assert {c.id for c in checks} == {"regulation", "loop_ugf", "loop_pm", "load_step", "undershoot", "offset_mc",
                                      "loop_mc", "iq"}
    # every check a verdict (grade() has put them in the run's ledger too); a failure not in spec/unmet.yaml fails
    unmet.assert_met(verdicts.from_checks(checks, LAB.name, "reference", "all", "grade-02"))


def test_untouched_template_fails_on_its_todo_sizes(tmp_path):
    student.build(tmp_path)
    sch = (tmp_path / "02_error_amplifier" / "ea_miller.sch").read_text()
    assert "W_IN=TODO" in sch and "W_IN=10u" not in sch
    checks = grading.grade("02", tmp_path / "02_error_amplifier", quiet=True)
    assert checks and not any(c.passed for c in checks)


@pytest.mark.parametrize("fault", FAULTS, ids=[f["name"] for f in FAULTS])
def test_planted_fault_fails_for_its_stated_reason(fault, tmp_path):
    checks = grading.run_fault("02", fault, tmp_path / fault["name"])
    failed = {c.id: c.message for c in checks if not c.passed}
    for expected in fault["expect"]:
        assert expected in failed, f"{fault['name']} did not fail {expected}: {[c.line() for c in checks]}"
