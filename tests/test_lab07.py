"""Lab 7 (16x16 SRAM macro, 32 words x 8 bits on a 2:1 column mux): the pattern generator and its evaluation
on made-up waveforms (a wrong bit is reported with its address, bit, row and column), the device check, the
grader on the reference (short form: 16 rows x 2 columns -- one column pair, all 32 addresses --, checkerboard
and inverse, three corners) and each planted fault failing for its stated reason; the layout (DRC, LVS, the
pattern test on the extracted macro, whether the extraction carries wire R/C) and the committed long-form
report. Every sign-off figure of the reference goes to the run's verdict ledger (igalo/verdicts.py) and is held
against spec/unmet.yaml (igalo/unmet.py); the planted faults record nothing (they must fail)."""
import dataclasses

import numpy as np
import pytest

from igalo import corners, grading, layout, sram, unmet, verdicts

LAB = grading.lab_dir("07")
FAULTS = grading.load_faults("07")
checks_mod = grading.load_module(LAB / "grader" / "checks.py", "lab07_checks")


def test_march_c_minus_has_ten_operations_per_address_and_reads_what_it_wrote():
    ops = sram.patterns(4, which=("march_c-",))
    assert len(ops) == 10 * sram.WORDS == 320 and {o.addr for o in ops} == set(range(32))
    state = {}
    for o in ops:
        if o.kind == "w":
            state[o.addr] = o.word
        else:
            assert state[o.addr] == o.word


def test_address_map_and_checkerboard_are_physical():
    """A4 selects the column of a pair (A4 = 0: even column), A0..A3 the row; the checkerboard is one in the
    cells of the array (every cell differs from its four neighbours), whatever the words look like."""
    assert sram.cell_of(0, 0) == (0, 0) and sram.cell_of(16, 0) == (0, 1) and sram.cell_of(31, 3) == (15, 7)
    for which in ("checker", "checker_inv"):
        cells = {}
        for o in sram.patterns(16, which=(which,)):
            if o.kind == "w":
                for b in range(8):
                    cells[sram.cell_of(o.addr, b)] = (o.word >> b) & 1
        assert len(cells) == 256
        assert all(cells[(r, c)] != cells[(r + 1, c)] and cells[(r, c)] != cells[(r, c + 1)]
                   for r in range(15) for c in range(15))


def test_evaluate_reports_failing_address_and_bit():
    timing = {"t_cycle": 1.0, "rise": 0.2, "fall": 0.7, "sample": 0.97, "t_edge": 0.0}
    ops = [sram.Op("r", 5, 0b01, "x"), sram.Op("r", 6, 0b10, "x")]
    t = np.linspace(0, 2, 201)
    q0 = np.where(t < 1.0, 1.2, 0.0)            # bit 0: right in cycle 0 (1), right in cycle 1 (0)
    q1 = np.where(t < 0.5, 0.0, 0.0)            # bit 1: stuck at 0, so cycle 1 (expects 1) fails
    clk = np.zeros_like(t)
    res = sram.evaluate(np.column_stack([t, clk, q0, q1]), ["time", "v(clk)", "v(q0)", "v(q1)"], ops, 4, timing,
                        1.2, "made-up")
    assert res.fails == [("x", 1, 6, 1, 1, 0)]
    assert "address 6 bit 1 (row 6, column 2) expected 1 read 0" in sram.report(res)


def test_device_check_refuses_ideal_elements_and_hv_devices():
    good = ".subckt a x y\nXM1 x y 0 0 sg13_lv_nmos w={W} l={L}\n.ends a\n"
    assert checks_mod._device_check(good).passed
    assert not checks_mod._device_check(good.replace(".ends", "R1 x y 1k\n.ends")).passed
    assert not checks_mod._device_check(good.replace("sg13_lv_nmos", "sg13_hv_nmos")).passed


def test_student_template_is_refused_until_sized(tmp_path):
    from igalo import student
    (tmp_path / "sram16x16.spice").write_text(student.strip(sram.NETLIST.read_text(), "sram16x16.spice"))
    checks = grading.grade("07", tmp_path, quiet=True)
    assert [c.id for c in checks] == ["runs"] and not checks[0].passed and "TODO" in checks[0].message


def test_reference_passes_every_check():
    # CI time: the column mux doubled the short form's cycles (32 addresses of one bit instead of 16 of two:
    # checkerboard + inverse 128 cycles a corner). CI grades the reference with the checkerboard alone (64
    # cycles, every address, every cell written and read once, as many cycles as before the mux); `make
    # grade-07` and a student's grading run both patterns (spec short.patterns), which the reference passes at
    # the three corners (blocks/sram16x16/docs/design.md).
    checks = grading.grade("07", quiet=True, scope={"patterns": ["checker"]})
    assert {c.id for c in checks} == {"devices", "patterns", "t_read", "t_write"}, [c.line() for c in checks]
    # per corner: failing bits (pattern_short), t_read, t_write against spec/sram.yaml, and the device check
    names = [c.name for c in corners.corner_set("short")]
    vs = sram.grader_verdicts(checks, names, "schematic", "test_lab07 grade-07",
                              f"16 rows x {sram.spec()['short']['cols']} columns, checker")
    assert {(v.figure, v.corner) for v in vs} >= {(f, c) for f in ("pattern_short", "t_read", "t_write")
                                                  for c in names}
    unmet.assert_met(vs)


# an empty fault list is a failure (a parametrization over nothing would be skipped)
@pytest.mark.parametrize("fault", FAULTS or [None], ids=[f["name"] for f in FAULTS] or ["no-fault"])
def test_planted_fault_fails_for_its_stated_reason(fault, tmp_path):
    assert fault, ("labs/07_sram_macro/faults/faults.yaml plants no netlist fault: the grader's failing side is "
                   "untested")
    checks = grading.run_fault("07", fault, tmp_path / fault["name"])
    failed = {c.id: c.message for c in checks if not c.passed}
    for expected in fault["expect"]:
        assert expected in failed, f"{fault['name']} did not fail {expected}: {[c.line() for c in checks]}"
    if "patterns" in fault["expect"]:     # the report names the failing address and bit
        assert "address" in failed["patterns"] and "bit" in failed["patterns"]


# ---------------------------------------------------------------- layout (block sram16x16)
CI_FORM = "sram16x2 (CI form: every row, the periphery of the 16x16, one column pair)"


@pytest.fixture(scope="module")
def lay(tmp_path_factory):
    """The bitcell; the whole macro in its CI form sram16x2 (every row, the periphery of the 16x16 -- ctrl,
    rowdec, coldec, one colmux and colio -- with one column pair); and the same macro with the planted BL0-BLB0
    short. In a folder of this test session's own (never shared with another session running at once); the
    DRC and LVS runs below each take a new folder in it."""
    out = tmp_path_factory.mktemp("lab07_layout")
    ref = sram.write_layout(out / "ref", cols=2)
    macro = sram.write_macro(out / "macro", cols=2)
    bad = sram.write_macro(out / "macro_short", cols=2, fault="short_bl0")
    return out, ref, macro, bad


@pytest.fixture(scope="module")
def macro_lvs(lay):
    """LVS of the CI-form macro against the reference schematic (its extraction feeds the tests below)."""
    out, _, macro, _ = lay
    return layout.lvs(macro["gds"], macro["cdl"], out / "lvs_macro", macro["top"])


def test_bitcell_lvs_matches_and_fails_on_a_wrong_device_size(lay):
    out, ref, _, _ = lay
    r = layout.lvs(ref["bitcell"], ref["cdl"], out / "lvs_bitcell", "bitcell")
    unmet.assert_met([dataclasses.replace(layout.lvs_verdict(sram.BLOCK, r, "test_lab07 bitcell LVS"),
                                          figure="lvs_bitcell")])
    wrong = out / "wrong.cdl"     # the schematic with the pull-down 0.40 -> 0.42 um: LVS compares sizes
    wrong.write_text(ref["cdl"].read_text().replace("MMPD1 q qb VSS VSS sg13_lv_nmos w=0.400u",
                                                    "MMPD1 q qb VSS VSS sg13_lv_nmos w=0.420u"))
    assert wrong.read_text() != ref["cdl"].read_text()
    r = layout.lvs(ref["bitcell"], wrong, out / "lvs_bitcell_wrong", "bitcell")
    assert not r.match, r.summary()


def test_macro_drc_clean_on_the_full_deck_and_a_spacing_cut_is_counted(lay):
    out, _, macro, _ = lay
    d = layout.drc(macro["gds"], out / "drc_macro", run_mode="flat")
    unmet.assert_met([layout.drc_verdict(sram.BLOCK, d, f"test_lab07 DRC of {CI_FORM}")])
    squeezed = sram.write_macro(out / "macro_squeeze", cols=2, fault="squeeze_colio")
    d = layout.drc(squeezed["gds"], out / "drc_macro_squeeze", run_mode="flat")
    assert d and any(k.endswith(".b") for k in d), d     # X.b: the space rules of the deck (M2.b: Metal2)


def test_macro_lvs_matches_and_the_extracted_macro_reads_every_address(lay, macro_lvs):
    """LVS exact (pins, devices, sizes) on the whole macro (CI form); the pattern test on its extracted netlist
    (tt, checkerboard, every address) reads every address right within the read-time limit (extracted cells have
    no named node: no write time)."""
    _, _, macro, _ = lay
    vs = [layout.lvs_verdict(sram.BLOCK, macro_lvs, f"test_lab07 LVS of {CI_FORM}")]
    if vs[0].passed:
        ext = sram.extracted_array(macro_lvs.run_dir, macro["top"])
        assert sorted(ext.pins) == sorted(sram.top(2, "x").split("\n")[0].split()[2:])    # every pin, no merge
        r = sram.run(sram.NETLIST.read_text(), corners.corner("tt"), 2, which=("checker",), tag="lab07-ext",
                     macro=ext)
        assert r.reads == 32, sram.report(r)
        vs += sram.result_verdicts(r, "pattern_short", "extracted", "test_lab07 extracted pattern test",
                                   f"{CI_FORM} as extracted, checker", times=("t_read",))
    else:        # no exact extraction to simulate
        vs.append(verdicts.not_measured(sram.BLOCK, "pattern_short", "tt", "extracted", "test_lab07",
                                        "LVS does not match: the extracted macro was not simulated",
                                        sram.limit("failing_bits"), "max"))
    unmet.assert_met(vs)


def test_extracted_macro_carries_wire_resistance_and_capacitance(macro_lvs):
    """The netlist the LVS run extracted (the one the pattern test above simulates): an RC extraction adds wire
    resistors and capacitors to it. While it holds the devices (with their junctions) only, the macro's wire
    R/C is not measured: a FAIL, listed in spec/unmet.yaml (labs/07_sram_macro/README.md, Not done)."""
    cir = sorted(macro_lvs.run_dir.glob("*_extracted.cir"))
    assert cir, f"no extracted netlist in {macro_lvs.run_dir}: {macro_lvs.summary()}"
    n = sram.wire_parasitics(cir[0].read_text())
    assert n["devices"] > 0, n
    unmet.assert_met([sram.wire_rc_verdict(cir[0], "test_lab07 extracted netlist", f"{CI_FORM}, KLayout LVS")])


def test_wire_parasitics_counts_rc_cards_that_are_no_kit_device():
    cir = ("* made up\n.SUBCKT a x y VDD VSS\nM$1 x y VSS VSS sg13_lv_nmos L=0.13U W=0.4U\n"
           "R$1 x n1 1200 rppd L=2U W=0.5U\n.ENDS a\n")
    assert sram.wire_parasitics(cir) == {"devices": 1, "kit_rc": 1, "wire_r": 0, "wire_c": 0}
    rc = cir.replace(".ENDS", "R1 y n2 12.5\nC1 n2 VSS 1.3e-16\nCc1 x\n+ y 2f\n.ENDS")
    assert sram.wire_parasitics(rc) == {"devices": 1, "kit_rc": 1, "wire_r": 1, "wire_c": 2}


def test_macro_lvs_and_extracted_pattern_test_catch_the_shorted_bitlines(lay):
    """The BL0-BLB0 short fails LVS and fails the extracted pattern test in column 0 only (addresses 0..15,
    A4 = 0): column 1 reads right through the same mux and sense amplifier (nothing recorded: a planted fault)."""
    out, _, _, bad = lay
    short = layout.lvs(bad["gds"], bad["cdl"], out / "lvs_macro_short", bad["top"])
    assert not short.match, "LVS missed the BL0-BLB0 short"
    # rows 0-3 in both columns of the pair (16 cycles instead of 64: the short needs no more to show)
    r = sram.run(sram.NETLIST.read_text(), corners.corner("tt"), 2, which=("checker",), tag="lab07-ext-short",
                 addrs=(0, 1, 2, 3, 16, 17, 18, 19), macro=sram.extracted_array(short.run_dir, bad["top"]))
    assert r.reads == 8 and r.fails, sram.report(r)
    assert {sram.cell_of(f[2], f[3])[1] for f in r.fails} == {0}, sram.report(r)   # column 0 only


# ---------------------------------------------------------------- long form (the committed report)
def test_long_form_report_verdicts():
    """The committed long-form report (blocks/sram16x16/docs/sram16x16_long.md, `make sram-long`, and
    `python -m igalo.sram long --extracted` after `make sram-layout`): its verdicts, and 'not measured' for every
    corner of the short set and view (schematic, extracted whole macro) that it lacks, for all of them while no
    such report exists or while it is stale."""
    vs = sram.long_report_verdicts()
    keys = {v.key() for v in vs}
    for c in corners.corner_set("short"):
        for view in sram.LONG_VIEWS:
            assert (sram.BLOCK, "pattern_long", c.name, view) in keys
    unmet.assert_met(unmet.from_report(vs, "blocks/sram16x16/docs/sram16x16_long.md"))


def _made_up_result(corner, fails=(), t_read=0.8e-9, t_write=0.45e-9, reads=288):
    return sram.Result(corner, 1.2, list(fails), t_read, t_write, 100, 50, 1234.0, reads)


def test_long_report_round_trip_and_missing_corners_are_not_measured(tmp_path):
    """The long-form report's text from made-up runs: its verdict section reads back as written; the corners
    and views not run are not measured; a run that read nothing or saw no edge is not measured; no report: every
    corner and view not measured."""
    ok = sram.result_verdicts(_made_up_result("tt"), "pattern_long", "schematic", "made-up", "made-up run")
    bad = sram.result_verdicts(_made_up_result("ss_hot_vmin", fails=[("M1 up(r0,w1)", 40, 5, 3, 0, 1)],
                                               t_read=float("nan")), "pattern_long", "schematic", "made-up", "x")
    assert [v.figure for v in ok] == ["pattern_long", "t_read_long", "t_write_long"] and all(v.passed for v in ok)
    assert not bad[0].passed and bad[0].value == 1 and "address 5 bit 3" in bad[0].reason
    assert not bad[1].passed and not bad[1].measured                        # t_read NaN: not measured
    none = sram.result_verdicts(_made_up_result("ff_cold_vmax", reads=0), "pattern_long", "schematic", "m", "m")
    assert not none[0].passed and not none[0].measured
    rows = {p.key(): p for p in sram.long_placeholders()}
    rows.update({v.key(): v for v in ok + bad})
    back = verdicts.parse_section(sram.long_report(list(rows.values())))
    assert sorted(v.key() for v in back) == sorted(rows)
    got = {v.key(): v for v in back}
    assert got[("sram16x16", "pattern_long", "tt", "schematic")].passed
    assert not got[("sram16x16", "pattern_long", "ff_cold_vmax", "schematic")].measured
    assert not got[("sram16x16", "pattern_long", "tt", "extracted")].measured
    assert got[("sram16x16", "t_read_long", "tt", "schematic")].value == pytest.approx(0.8e-9)
    nothing = sram.long_report_verdicts(tmp_path / "none.md")
    assert len(nothing) == 6 and not any(v.passed or v.measured for v in nothing)
    assert all("no long-form report" in v.reason for v in nothing)
