"""CACE datasheets: limits equal the spec table's, the schematic matches the Lab 1 sizing, CACE runs and passes."""
import re

import pytest
import yaml

from igalo import cacerun, env, grading, spec, unmet, verdicts

BLOCK = env.REPO / "blocks" / "ldo_pass"


def test_datasheet_limits_are_the_spec_tables():
    ds = yaml.safe_load((BLOCK / "cace" / "ldo_pass.yaml").read_text())
    assert ds["cace_format"] == 5.2
    assert ds["parameters"]["dropout"]["spec"]["vdo"]["maximum"]["value"] == spec.limit("dropout", "max")
    assert ds["parameters"]["off_current"]["spec"]["ioff"]["maximum"]["value"] == \
        spec.limit("iload_min", "bleeder_min")


@pytest.fixture(scope="module")
def reference_design():
    ref = grading.prepared_reference("01")
    return grading.load_module(ref / "sizing.py", "lab01_ref_for_datasheet").design()


def test_schematic_is_the_lab1_sizing(reference_design):
    sch = (BLOCK / "xschem" / "ldo_pass.sch").read_text()
    w = float(re.search(r"^w=([\d.]+)u$", sch, re.M).group(1)) * 1e-6
    ng = int(re.search(r"^ng=(\d+)$", sch, re.M).group(1))
    l = float(re.search(r"^l=([\d.]+)u$", sch, re.M).group(1)) * 1e-6
    assert ng == reference_design["ng"]
    assert w == pytest.approx(reference_design["w"]) and l == pytest.approx(reference_design["l"])
    ds = yaml.safe_load((BLOCK / "cace" / "ldo_pass.yaml").read_text())
    assert ds["default_conditions"]["vb"]["typical"] == pytest.approx(reference_design["vb_target"], abs=0.005)
    from igalo import ldo_benches
    assert ldo_benches.VB_TARGET == pytest.approx(reference_design["vb_target"], abs=0.005)


def test_cace_runs_the_benches_and_the_pass_device_meets_its_rows():
    res = cacerun.run(BLOCK / "cace" / "ldo_pass.yaml")
    assert res.returncode == 0, res.log[-1500:]
    assert len(res.rows["dropout"]) == 15 and len(res.rows["off_current"]) == 15
    assert max(r["vdo"] for r in res.rows["dropout"]) > 0.02  # a real dropout was measured, not a zero
    from igalo import datasheets
    unmet.assert_met([v for f in datasheets.figures_from_cace("ldo_pass", res)
                      for v in verdicts.from_figure(f, "ldo_pass", "schematic", "CACE ldo_pass")])


def test_cace_reports_a_spec_failure_for_a_quarter_width_pass_device(tmp_path):
    import shutil
    blk = tmp_path / "ldo_pass"
    shutil.copytree(BLOCK, blk, ignore=shutil.ignore_patterns("build", "docs"))
    sch = blk / "xschem" / "ldo_pass.sch"
    sch.write_text(sch.read_text().replace("w=3940u\nng=394", "w=990u\nng=99"))
    res = cacerun.run(blk / "cace" / "ldo_pass.yaml", params=["dropout"])
    assert res.status == "spec fail"
    assert max(r["vdo"] for r in res.rows["dropout"]) > spec.limit("dropout", "max")


EA = env.REPO / "blocks" / "ea_miller"


def test_ea_miller_datasheet_limits_are_the_spec_tables():
    ds = yaml.safe_load((EA / "cace" / "ea_miller.yaml").read_text())
    sp = ds["parameters"]["loop"]["spec"]
    assert sp["ugf"]["minimum"]["value"] == spec.limit("loop", "ugf_min")
    assert sp["pm"]["minimum"]["value"] == spec.limit("loop", "pm_min")
    assert sp["iq"]["maximum"]["value"] == spec.limit("iq", "max")
    assert sp["vout"]["minimum"]["value"] == spec.limit("vout", "min")
    assert sp["vout"]["maximum"]["value"] == spec.limit("vout", "max")
    assert ds["default_conditions"]["vref"]["typical"] == spec.limit("vref", "typ")


def test_ea_miller_bench_uses_the_ldo_pass_device_and_the_harness_divider():
    from igalo import ldo_benches
    tb = (EA / "cace" / "templates" / "ea_miller_tb-loopgain.sch").read_text()
    sch = (BLOCK / "xschem" / "ldo_pass.sch").read_text()
    w = re.search(r"^w=(\S+)$", sch, re.M).group(1)
    ng = re.search(r"^ng=(\S+)$", sch, re.M).group(1)
    assert f"sg13_hv_nmos w={w} l=0.45u ng={ng}" in tb
    assert tb.count(f"rppd {ldo_benches.DIV_UNIT}") == 6
    ds = yaml.safe_load((EA / "cace" / "ea_miller.yaml").read_text())
    assert ds["default_conditions"]["vb"]["typical"] == ldo_benches.VB_TARGET


def test_cace_runs_the_loop_gain_bench_over_corners():
    res = cacerun.run(EA / "cace" / "ea_miller.yaml")
    assert res.returncode == 0, res.log[-1500:]
    rows = res.rows["loop"]
    assert len(rows) == 90
    from igalo import datasheets
    unmet.assert_met([v for f in datasheets.figures_from_cace("ea_miller", res)
                      for v in verdicts.from_figure(f, "ea_miller", "schematic", "CACE ea_miller")])
