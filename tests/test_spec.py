"""The specification table: every brief row present, the brief's figure verbatim beside our limit, revisions with
reasons, and a checker that can fail."""
import re

import pytest

from igalo import env, spec

BRIEF = env.REPO.parent / "shared" / "refs" / "brief.md"


def brief_table() -> dict:
    rows = {}
    for line in BRIEF.read_text().splitlines():
        m = re.match(r"^\| (.+?) \| (.+?) \|$", line)
        if m and m.group(1) not in ("Figure", "---"):
            rows[m.group(1)] = m.group(2)
    return rows


BRIEF_NAMES = {"vin": "VIN", "vout": "VOUT", "iload_max": "Maximum load", "dropout": "Dropout at 20 mA",
               "iq": "Quiescent current, clocking included", "load_step": "Load step 2→20 mA in 100 ns",
               "loop": "Loop", "psrr": "PSRR", "clock_ripple": "Clock ripple on VOUT", "startup": "Start-up",
               "area": "Area"}


def test_brief_table_has_eleven_rows_and_each_is_in_the_spec_verbatim():
    # the brief comes with the checkout (../shared beside it, as the README says): without it this is a failure
    assert BRIEF.exists(), f"{BRIEF} not found: clone with ../shared beside the checkout"
    table = brief_table()
    assert len(table) == 11, table
    assert set(BRIEF_NAMES.values()) == set(table)
    for rid, name in BRIEF_NAMES.items():
        assert spec.row(rid)["brief"] == table[name], f"row {rid}: brief figure not verbatim"


def test_all_eleven_brief_rows_present_and_marked():
    ids = [r["id"] for r in spec.load()["rows"] if r["source"] == "brief"]
    assert sorted(ids) == sorted(spec.BRIEF_ROWS) and len(ids) == 11


def test_brief_figure_printed_beside_our_limit():
    text = spec.spec_table_markdown()
    for r in spec.load()["rows"]:
        line = next(ln for ln in text.splitlines() if ln.startswith(f"| {r['id']} |"))
        cells = [c.strip() for c in line.strip("|").split("|")]
        assert cells[2] == r["brief"]                       # brief target ...
        assert cells[3].split(",")[0].split()[0] in r["limit"]  # ... and our limit right beside it


def test_added_rows_a_datasheet_needs():
    for rid in ("line_reg", "load_reg", "iload_min", "vref", "temp"):
        assert spec.row(rid)["source"] == "added"
    assert spec.limit("vin", "max") > spec.limit("vin", "min")


def test_every_revision_has_a_written_reason_and_the_table_is_frozen():
    assert spec.load()["milestone1"]["frozen"] is True
    for r in spec.load()["rows"]:
        if "revised" in r:
            assert len(str(r["revised"]).split()) >= 10, r["id"]
        for k in ("figure", "brief", "limit", "unit", "conditions"):
            assert k in r, (r["id"], k)


def test_checker_passes_and_fails_on_the_limit():
    lim = spec.limit("dropout", "max")
    good = spec.Figure("dropout", "max", values={"tt": lim * 0.5, "ss": lim * 0.9})
    bad = spec.Figure("dropout", "max", values={"tt": lim * 0.5, "ss": lim * 1.01})
    assert good.passed() and not bad.passed()
    rep = spec.SpecReport([good, bad])
    assert not rep.ok and rep.failures() == [bad]
    table = rep.table()
    assert "FAIL" in table and "PASS" in table and spec.row("dropout")["brief"] in table


def test_checker_counts_monte_carlo_3sigma_and_min_limits():
    lim = spec.limit("loop", "pm_min")
    f = spec.Figure("loop", "pm_min", values={"tt": lim + 10}, mc=[lim + 10, lim + 11, lim - 3, lim + 12])
    assert not f.passed()          # mean - 3 sigma falls below the minimum
    assert spec.Figure("loop", "pm_min", values={"tt": lim + 1}).passed()


def test_empty_or_nan_figure_never_passes():
    assert not spec.Figure("dropout", "max").passed()
    assert not spec.Figure("dropout", "max", values={"tt": float("nan")}).passed()


def test_unknown_limit_is_an_error():
    with pytest.raises(KeyError):
        spec.limit("dropout", "min")


# ---------------------------------------------------------------- issue 35: the table as the brief wrote it
def test_no_brief_row_is_narrowed_in_its_conditions():
    """A brief row holds over the whole VIN and temperature range (dropout is defined at 1.35 V by its own text);
    none carries a revision but vin's added maximum; PSRR and area hold as written."""
    nominal = spec.load()["defaults"]["conditions"]
    for r in spec.load()["rows"]:
        if r["source"] != "brief":
            continue
        assert "revised" not in r or r["id"] == "vin", r["id"]
        c = r["conditions"]
        assert c["temp"] == nominal["temp"], r["id"]
        if r["id"] not in ("dropout",):
            assert c["vin"] == nominal["vin"], r["id"]
    assert spec.row("psrr")["conditions"]["vin"][0] == spec.limit("vin", "min")
    assert "output capacitance" in spec.row("area")["figure"]


def _b_run(psrr_10k, psrr_1m, vin=1.35):
    """A planted clocked run B result (every key the verdicts and the Lab 4 judge read), all else passing."""
    return {"vin": vin, "vout_full": 1.2, "line_vout_min": 1.19, "line_vout_max": 1.21, "line_dev": 0.01,
            "iq_full": 1e-4, "psrr_10k": psrr_10k, "psrr_1M": psrr_1m, "ripple_full": 1e-3, "startup_full": 5e-5,
            "vmax_nodes_b": 3.0}


@pytest.mark.parametrize("p10k, p1m, fails", [
    (40.0 + 0.01, 20.0 + 0.01, set()),
    (40.0 + 0.01, 20.0 - 0.01, {"psrr.at_1M_min"}),
    (40.0 - 0.01, 20.0 + 0.01, {"psrr.at_10k_min"}),
])
def test_psrr_is_held_at_ss_hot_and_vin_1v35_just_past_and_just_inside_each_limit(p10k, p1m, fails):
    """The psrr row at ss/125 C/1.35 V: a planted run B result 0.01 dB past either limit fails that figure only (in
    the datasheet's verdicts and in the Lab 4 grader), 0.01 dB inside passes; the other corners pass."""
    from igalo import corners, grading
    from igalo.datasheets import ldo_nmos_db_verdicts
    cl = corners.corner_set("short")
    ss = corners.corner("ss_hot_vmin")
    assert ss.vin == pytest.approx(1.35) and ss.temp == 125 and ss.mos == "ss"
    assert spec.limit("psrr", "at_10k_min") == 40.0 and spec.limit("psrr", "at_1M_min") == 20.0
    res = {"b": {c.name: _b_run(50.0, 30.0, c.vin) for c in cl}}
    res["b"][ss.name] = _b_run(p10k, p1m)
    vs = {(v.figure, v.corner): v for v in ldo_nmos_db_verdicts(res, cl, "schematic", "t")
          if v.figure.startswith("psrr")}
    assert set(vs) == {(f, c.name) for f in ("psrr.at_10k_min", "psrr.at_1M_min") for c in cl}
    assert {f for (f, c), v in vs.items() if not v.passed} == fails
    assert all(v.passed for (f, c), v in vs.items() if c != ss.name)
    judge = grading.load_module(grading.lab_dir("04") / "grader" / "checks.py", "lab04_psrr_test").judge
    psrr = next(c for c in judge(res, cl) if c.id == "psrr")
    assert psrr.passed == (not fails), psrr.line()
    if fails:
        assert ss.label() in psrr.message and ("1 MHz" if "psrr.at_1M_min" in fails else "10 kHz") in psrr.message
