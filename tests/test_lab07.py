"""Lab 7 (16x16 SRAM macro, 32 words x 8 bits on a 2:1 column mux): the pattern generator and its evaluation
on made-up waveforms (a wrong bit is reported with its address, bit, row and column), the device check, the
grader on the reference (short form: 16 rows x 2 columns -- one column pair, all 32 addresses --, checkerboard
and inverse, three corners) and each planted fault failing for its stated reason."""
import numpy as np
import pytest

from igalo import grading, sram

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
    assert {c.id for c in checks} == {"devices", "patterns", "t_read", "t_write"}
    assert all(c.passed for c in checks), [c.line() for c in checks if not c.passed]


@pytest.mark.skipif(not FAULTS, reason="no netlist fault caught yet (see labs/07_sram_macro/faults/faults.yaml)")
@pytest.mark.parametrize("fault", FAULTS or [{"name": "none"}], ids=[f["name"] for f in FAULTS] or ["none"])
def test_planted_fault_fails_for_its_stated_reason(fault, tmp_path):
    checks = grading.run_fault("07", fault, tmp_path / fault["name"])
    failed = {c.id: c.message for c in checks if not c.passed}
    for expected in fault["expect"]:
        assert expected in failed, f"{fault['name']} did not fail {expected}: {[c.line() for c in checks]}"
    if "patterns" in fault["expect"]:     # the report names the failing address and bit
        assert "address" in failed["patterns"] and "bit" in failed["patterns"]


# ---------------------------------------------------------------- layout (block sram16x16)
from igalo import corners, env, layout  # noqa: E402


@pytest.fixture(scope="module")
def lay():
    """The bitcell; the whole macro in its CI form sram16x2 (every row, the periphery of the 16x16 -- ctrl,
    rowdec, coldec, one colmux and colio -- with one column pair); and the same macro with the planted BL0-BLB0
    short."""
    out = env.BUILD / "tests" / "lab07_layout"
    ref = sram.write_layout(out / "ref", cols=2)
    macro = sram.write_macro(out / "macro", cols=2)
    bad = sram.write_macro(out / "macro_short", cols=2, fault="short_bl0")
    return out, ref, macro, bad


def test_bitcell_lvs_matches_and_fails_on_a_wrong_device_size(lay):
    out, ref, _, _ = lay
    r = layout.lvs(ref["bitcell"], ref["cdl"], out / "lvs_bitcell", "bitcell")
    assert r.match, r.summary()
    wrong = out / "wrong.cdl"     # the schematic with the pull-down 0.40 -> 0.42 um: LVS compares sizes
    wrong.write_text(ref["cdl"].read_text().replace("MMPD1 q qb VSS VSS sg13_lv_nmos w=0.400u",
                                                    "MMPD1 q qb VSS VSS sg13_lv_nmos w=0.420u"))
    assert wrong.read_text() != ref["cdl"].read_text()
    r = layout.lvs(ref["bitcell"], wrong, out / "lvs_bitcell_wrong", "bitcell")
    assert not r.match, r.summary()


def test_macro_drc_clean_on_the_full_deck_and_a_spacing_cut_is_counted(lay):
    out, _, macro, _ = lay
    assert layout.drc(macro["gds"], out / "drc_macro", run_mode="flat") == {}
    squeezed = sram.write_macro(out / "macro_squeeze", cols=2, fault="squeeze_colio")
    d = layout.drc(squeezed["gds"], out / "drc_macro_squeeze", run_mode="flat")
    assert d and any(k.endswith(".b") for k in d), d     # X.b: the space rules of the deck (M2.b: Metal2)


def test_macro_lvs_and_extracted_pattern_test_catch_the_shorted_bitlines(lay):
    """LVS exact (pins, devices, sizes) on the whole macro; the pattern test on its extracted netlist reads every
    address right; the BL0-BLB0 short fails LVS and fails the extracted pattern test in column 0 only (addresses
    0..15, A4 = 0): column 1 reads right through the same mux and sense amplifier."""
    out, _, macro, bad = lay
    net = sram.NETLIST.read_text()
    tt = corners.corner("tt")
    good = layout.lvs(macro["gds"], macro["cdl"], out / "lvs_macro", macro["top"])
    assert good.match and not any(good.reasons.values()), good.summary()
    ext = sram.extracted_array(good.run_dir, macro["top"])
    assert sorted(ext.pins) == sorted(sram.top(2, "x").split("\n")[0].split()[2:])     # every pin, no merge
    r = sram.run(net, tt, 2, which=("checker",), tag="lab07-ext", macro=ext)
    assert r.reads == 32 and not r.fails, sram.report(r)
    short = layout.lvs(bad["gds"], bad["cdl"], out / "lvs_macro_short", bad["top"])
    assert not short.match, "LVS missed the BL0-BLB0 short"
    # rows 0-3 in both columns of the pair (16 cycles instead of 64: the short needs no more to show)
    r = sram.run(net, tt, 2, which=("checker",), tag="lab07-ext-short", addrs=(0, 1, 2, 3, 16, 17, 18, 19),
                 macro=sram.extracted_array(short.run_dir, bad["top"]))
    assert r.reads == 8 and r.fails, sram.report(r)
    assert {sram.cell_of(f[2], f[3])[1] for f in r.fails} == {0}, sram.report(r)   # column 0 only
