"""Lab 3 grader: passes the reference clocking, fails each planted fault for its reason; the SOA checker
fails on a device over its rating."""
import numpy as np
import pytest

from igalo import grading, soa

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
    assert all(c.passed for c in checks), [c.line() for c in checks if not c.passed]


@pytest.mark.parametrize("fault", FAULTS, ids=[f["name"] for f in FAULTS])
def test_planted_fault_fails_for_its_stated_reason(fault, tmp_path):
    checks = grading.run_fault("03", fault, tmp_path / fault["name"])
    failed = {c.id: c.message for c in checks if not c.passed}
    for expected in fault["expect"]:
        assert expected in failed, f"{fault['name']} did not fail {expected}: {[c.line() for c in checks]}"
