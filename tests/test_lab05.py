"""Lab 5 (layout): the tech table's choices against the kit's rules, the LVS-reason reader, the grader on the
reference generators (ea_miller DRC + LVS + guard ring; whole regulator sense shield and ring), their sign-off
verdicts and the regulator's area held against spec/unmet.yaml (igalo/unmet.py), and every planted layout
fault failing for its stated reason: LVS for the mis-sized device (a size error, not a connectivity one), the
short and the open (connectivity, not size); DRC for the squeezed spacing; the layer check for the removed
ring, the ring with a gap and the removed shield."""
from pathlib import Path

import pytest

from igalo import grading, layout, lytech, spec, unmet, verdicts, views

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


def layout_verdicts(checks: list) -> list:
    """The sign-off verdicts (igalo/verdicts.py, view 'layout') of the grader's checks on the reference: ea_miller's
    DRC count, LVS (exact: the three LVS checks) and guard ring; the whole regulator's guard ring and sense shield.
    A check the grader did not report is a failure (not measured)."""
    by = {c.id: c for c in checks}
    out = []
    if "drc" in by:
        out.append(layout.drc_verdict("ea_miller", by["drc"].figures or {}, "grade-05"))
        assert (out[-1].value == 0) == by["drc"].passed, (out[-1], by["drc"].line())
    else:
        out.append(verdicts.not_measured("ea_miller", "drc", "all", "layout", "grade-05", "the grader ran no DRC",
                                         0.0, "max"))
    out.append(layout.lvs_verdict_of_checks("ea_miller", checks, "grade-05"))
    for block, figure, cid in (("ea_miller", "guard_ring", "guard_ring"), ("ldo_nmos_db", "guard_ring", "guard_ring_top"),
                               ("ldo_nmos_db", "sense_shield", "sense_shield")):
        c = by.get(cid)
        out.append(verdicts.Verdict(block, figure, "all", "layout", c.passed, None, None, "", "grade-05", c.message)
                   if c else verdicts.not_measured(block, figure, "all", "layout", "grade-05",
                                                   f"the grader reported no {cid} check"))
    return out


def test_reference_passes(tmp_path):
    """The grader on the reference generators; its sign-off figures, and the regulator's area measured as the
    datasheet and the LEF measure it (igalo/views.area_verdicts), held against spec/unmet.yaml."""
    checks = grading.grade("05")
    assert {c.id for c in checks} >= {"drc", "lvs_match", "lvs_sizes", "lvs_connectivity", "guard_ring",
                                      "sense_shield", "guard_ring_top"}, [c.line() for c in checks]
    info = views.layout_info(views.build_layout(tmp_path / "layout"))
    vds = layout_verdicts(checks) + views.area_verdicts(info, "test_lab05")
    assert len(vds) == 7
    unmet.assert_met(vds)
    # every grader check is a verdict above or one of the LVS three behind the lvs verdict: none passes unseen
    lvs = next(v for v in vds if v.figure == "lvs")
    assert lvs.passed == all(c.passed for c in checks if c.id.startswith("lvs_")), lvs


def test_layout_verdicts_fail_where_the_checks_fail():
    """The verdict makers cannot pass a failing layout: a DRC count above 0, an LVS check that failed or did not
    run, a layer check missing or failing, an area above the limit; no grader check, no pass."""
    from igalo.grading import Check
    ok = [Check("drc", True, "0 errors", {}), Check("lvs_match", True, "match"), Check("lvs_sizes", True, "0"),
          Check("lvs_connectivity", True, "0"), Check("guard_ring", True, "ring"),
          Check("guard_ring_top", True, "ring"), Check("sense_shield", True, "shield")]
    assert all(v.passed for v in layout_verdicts(ok))
    bad = [Check("drc", False, "3 errors", {"M1.b": 2, "Act.a": 1}), Check("lvs_match", True, "match"),
           Check("lvs_sizes", False, "1 size"), Check("guard_ring_top", False, "gap")]
    got = {(v.block, v.figure): v for v in layout_verdicts(bad)}
    assert got[("ea_miller", "drc")].value == 3.0 and not got[("ea_miller", "drc")].passed
    assert not got[("ea_miller", "lvs")].passed and "lvs_connectivity" in got[("ea_miller", "lvs")].reason
    assert not got[("ea_miller", "guard_ring")].passed and not got[("ea_miller", "guard_ring")].measured
    assert not got[("ldo_nmos_db", "guard_ring")].passed and not got[("ldo_nmos_db", "sense_shield")].passed
    lv = layout.LvsResult(True, {"a/a": "Match"}, "Comparison mode: PASS", Path("lvs"),
                          {"size": 0, "net": 0, "device": 0, "pin": 1})
    assert not layout.lvs_verdict("ea_miller", lv, "t").passed          # a lost pin under a 'match' fails
    assert not layout.layer_verdicts("ldo_nmos_db", [{"id": "guard_ring", "passed": True, "message": "ok"}], "t")[1].passed



def test_area_is_held_on_the_block_with_its_output_capacitance():
    """The area row holds the block with the loop row's 100 pF inside it: a box 0.1 % over the limit fails and
    0.1 % under passes, when the capacitance is drawn; with 0.1 % less capacitance than the loop row's the area is
    not measured (and fails) however small the box, and the capacitance verdict fails."""
    lim, need = spec.limit("area", "max"), spec.row("loop")["conditions"]["cout"]
    over, under = ((lim * k) ** 0.5 * 1e6 for k in (1.001, 0.999))
    box = {"bbox": [0.0, 0.0, over, over]}
    cap, area = views.area_verdicts(box, "t", cout=need)
    assert cap.passed and not area.passed and area.value == pytest.approx(lim * 1.001)
    cap, area = views.area_verdicts({"bbox": [0.0, 0.0, under, under]}, "t", cout=need)
    assert cap.passed and area.passed
    cap, area = views.area_verdicts({"bbox": [0.0, 0.0, under, under]}, "t", cout=need * 0.999)
    assert not cap.passed and cap.value == pytest.approx(need * 0.999)
    assert not area.passed and not area.measured and "output capacitance not drawn" in area.reason


def test_output_capacitance_is_read_from_the_netlist():
    """Only cap_cmim plates between VOUT and VSS in the block's own cell count; a netlist without the cell is an
    error, not zero."""
    net = """.subckt ldo_nmos_db VIN VREF VOUT VSS
XC1 VOUT VSS cap_cmim w=W_C l=100u m=2
XC2 VSS VOUT cap_cmim w=10u l=10u m=1
XC3 VOUT VIN cap_cmim w=100u l=100u m=1
XM1 VOUT VIN VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
.param W_C=200u
.ends
.subckt other VOUT VSS
XC9 VOUT VSS cap_cmim w=1000u l=1000u m=1
.ends
"""
    c, names = views.output_capacitance(net)
    assert c == pytest.approx(1.5e-3 * (2 * 200e-6 * 100e-6 + 10e-6 * 10e-6)) and names == ["XC1", "XC2"]
    with pytest.raises(ValueError):
        views.output_capacitance(".subckt other A B\n.ends\n")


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
