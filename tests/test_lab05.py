"""Lab 5 (layout): the tech table's choices against the kit's rules, the LVS-reason reader, the grader on the
reference generators (ea_miller DRC + LVS + guard ring; whole regulator sense shield) and every planted layout
fault failing for its stated reason: LVS for the mis-sized device (a size error, not a connectivity one), the
short and the open (connectivity, not size); DRC for the squeezed spacing; the layer check for the removed
ring, the ring with a gap and the removed shield."""
import pytest

from igalo import grading, layout, lytech

FAULTS = {f["name"]: f for f in grading.load_faults("05")}


def test_tech_choices_meet_the_kit_rules():
    assert lytech.check() == []
    assert lytech.rule("M1.b") > 0 and lytech.layer("Metal3") == (30, 0)
    with pytest.raises(KeyError):
        lytech.rule("Not.a")     # a rule must be named in the table before a generator may use it


def test_lvsdb_reasons_tell_size_from_connectivity():
    xref = "\nZ(\n X(a A X\n  Z(\n   N(1 1 1)\n   N(2 2 0)\n   P(1 1 1)\n   D(1 1 W)\n   D(2 () 0)\n  )\n )\n)\n"
    assert layout.lvsdb_reasons(xref) == {"size": 1, "net": 1, "device": 1, "pin": 0}
    # a child circuit the kit calls a match (status 1) with a schematic pin the layout's child lost
    child = "\nZ(\n X(b B 1\n  Z(\n   N(1 1 1)\n   P(1 1 1)\n   P(() 5 1)\n  )\n )\n)\n"
    assert layout.lvsdb_reasons(child) == {"size": 0, "net": 0, "device": 0, "pin": 1}


def test_reference_passes():
    checks = grading.grade("05")
    assert checks and all(c.passed for c in checks), [c.line() for c in checks if not c.passed]
    assert {c.id for c in checks} >= {"drc", "lvs_match", "lvs_sizes", "lvs_connectivity", "guard_ring",
                                      "sense_shield"}


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_planted_fault_fails_for_its_reason(name):
    fault = FAULTS[name]
    checks = grading.run_fault("05", fault)
    failed = {c.id for c in checks if not c.passed}
    assert set(fault["expect"]) <= failed, (name, [c.line() for c in checks])
    if name == "input_device_half_width":
        assert "lvs_sizes" in failed
    if name in ("fb_vref_shorted", "m7_gate_open"):
        assert "lvs_sizes" not in failed and "lvs_connectivity" in failed
