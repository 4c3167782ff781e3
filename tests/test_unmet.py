"""Issue 17: the one list of unmet figures (spec/unmet.yaml) held both ways against a run's verdicts, and the
release that refuses while it holds a row. Planted ledgers and lists in tmp folders; no simulation (< 2 s)."""
import subprocess
import sys

import pytest
import yaml

from igalo import env, release, spec, unmet, verdicts as vd

LIM = spec.limit("load_step", "undershoot_max")


def _v(value, corner="ss_hot_vmin", figure="load_step.undershoot_max", view="extracted"):
    return vd.held("ldo_nmos_db", figure, corner, view, value, LIM, "max", "planted")


def _row(measured, corner="ss_hot_vmin", figure="load_step.undershoot_max", view="extracted"):
    return {"block": "ldo_nmos_db", "figure": figure, "corner": corner, "view": view, "measured": measured,
            "limit": LIM, "margin": "n/a" if measured == "not measured" else LIM - measured,
            "reason": "planted", "issue": 0, "attempts": []}


def _ledger(tmp_path, verdict_list):
    d = tmp_path / "ledger"
    d.mkdir(parents=True)
    (d / "1.jsonl").write_text("".join(__import__("json").dumps(vd.asdict(v)) + "\n" for v in verdict_list))
    return d


def test_the_list_is_exactly_what_fails():
    fail = _v(LIM * 1.06)
    assert unmet.check([fail, _v(LIM * 0.5, "tt")], [_row(LIM * 1.06)]) == []


def test_an_unlisted_failure_fails_ci():
    p = unmet.check([_v(LIM * 1.01)], [])
    assert len(p) == 1 and p[0].startswith("unlisted failure ldo_nmos_db/load_step.undershoot_max/ss_hot_vmin")


def test_a_listed_row_that_passes_now_must_be_removed():
    p = unmet.check([_v(LIM * 0.99)], [_row(LIM * 1.06)])
    assert len(p) == 1 and "passes now" in p[0] and "remove it" in p[0]


def test_a_listed_row_that_no_check_measures_fails_ci():
    p = unmet.check([_v(LIM * 0.5, "tt")], [_row("not measured", corner="no_such_corner")])
    assert len(p) == 1 and "no check of this run measured" in p[0]


def test_a_listed_row_with_a_stale_value_or_limit_fails_ci():
    # the run measured 70 mV, the list still says 63.7: the row must be rewritten
    p = unmet.check([_v(0.070)], [_row(0.0637)])
    assert len(p) == 1 and "more than 5 % apart" in p[0]
    assert unmet.check([_v(0.0640)], [_row(0.0637)]) == []          # inside the tolerance
    # a not-measured figure listed with a value, and a value listed as not measured
    assert "did not measure it" in unmet.check([_v(None)], [_row(0.0637)])[0]
    assert "measured 0.0637" in unmet.check([_v(0.0637)], [_row("not measured")])[0]
    bad = _row(0.0637)
    bad["limit"] = 0.05
    assert "spec/ says" in unmet.check([_v(0.0637)], [bad])[0]


def test_worst_verdict_decides_a_key_measured_twice():
    # the same figure from two checks: one failing verdict fails the key, whatever the other says
    assert unmet.check([_v(LIM * 0.5), _v(LIM * 1.1)], []) != []
    assert unmet.check([_v(LIM * 0.5), _v(LIM * 0.6)], []) == []


def test_not_measured_is_not_met_and_nan_never_passes():
    assert not _v(None).passed and not _v(float("nan")).passed
    assert not vd.from_figure(spec.Figure("dropout", "max"), "b", "schematic", "t")[0].passed
    vs = vd.from_figure(spec.Figure("dropout", "max", {"tt": 0.05}), "b", "schematic", "t",
                        corners=["tt", "ff_cold_vmax"])
    assert [(v.corner, v.passed) for v in vs] == [("tt", True), ("ff_cold_vmax", False)]


def test_just_past_and_just_inside_each_side_of_a_limit():
    hi, lo = spec.limit("dropout", "max"), spec.limit("loop", "pm_min")
    assert vd.held("b", "f", "tt", "schematic", hi * (1 - 1e-6), hi, "max", "t").passed
    assert not vd.held("b", "f", "tt", "schematic", hi * (1 + 1e-6), hi, "max", "t").passed
    assert vd.held("b", "f", "tt", "schematic", lo + 1e-6, lo, "min", "t").passed
    assert not vd.held("b", "f", "tt", "schematic", lo - 1e-6, lo, "min", "t").passed


def test_assert_met_allows_listed_rows_only(tmp_path, monkeypatch):
    monkeypatch.delenv(vd.LEDGER_ENV, raising=False)
    f = tmp_path / "unmet.yaml"
    f.write_text(yaml.safe_dump({"rows": [_row(LIM * 1.06)]}))
    unmet.assert_met([_v(LIM * 1.06), _v(LIM * 0.5, "tt")], f)
    with pytest.raises(AssertionError, match="ldo_nmos_db/load_step.undershoot_max/tt"):
        unmet.assert_met([_v(LIM * 1.2, "tt")], f)
    with pytest.raises(AssertionError, match="no verdicts"):
        unmet.assert_met([], f)


def test_report_section_round_trip_and_hand_edits_are_refused():
    vs = [_v(0.05, "tt"), _v(None, "ff_cold_vmax"), vd.Verdict("b", "lvs", "all", "layout", True, check="lvs")]
    back = vd.parse_section("# r\n\n" + vd.render_section(vs))
    assert [(v.key(), v.passed, v.value) for v in back] == [(v.key(), v.passed, v.value) for v in vs]
    edited = vd.render_section([_v(0.07, "tt")]).replace("| FAIL |", "| PASS |")
    with pytest.raises(ValueError, match="says PASS"):
        vd.parse_section(edited)
    with pytest.raises(ValueError, match="no '## Verdicts' section"):
        vd.parse_section("# a report without verdicts\n")


def _manifest(tmp_path, paths=("Makefile",)):
    """A manifest of one `files` item (built while every path exists)."""
    m = tmp_path / "items.yaml"
    m.write_text(yaml.safe_dump({"items": [{"id": "files.planted", "kind": "files", "brief": "planted",
                                            "paths": list(paths)}]}))
    return m


def _cmd(led, lst, man):
    return subprocess.run([sys.executable, "-m", "igalo.unmet", "--ledger", str(led), "--list", str(lst),
                           "--manifest", str(man)], capture_output=True, text=True, cwd=env.REPO)


def test_the_command_prints_problems_then_the_list_last(tmp_path):
    led = _ledger(tmp_path, [_v(LIM * 1.2)])
    lst = tmp_path / "unmet.yaml"
    lst.write_text(yaml.safe_dump({"rows": [_row("not measured", corner="tt", view="schematic")]}))
    r = _cmd(led, lst, _manifest(tmp_path))
    assert r.returncode == 1
    out = r.stdout.strip().splitlines()
    assert any("unlisted failure" in ln for ln in out) and any("no check of this run" in ln for ln in out)
    assert out[-4].startswith("unmet: 1 rows") and out[-1].startswith("| ldo_nmos_db | load_step.undershoot_max")
    empty = tmp_path / "empty.yaml"
    empty.write_text("rows: []\n")
    r = _cmd(_ledger(tmp_path / "x", [_v(0.01)]), empty, _manifest(tmp_path))
    assert r.returncode == 0 and r.stdout.strip().splitlines()[-1] == "unmet: 0 rows"


def test_an_item_of_the_brief_not_built_is_a_row_and_fails_ci_when_taken_off_the_list(tmp_path):
    """The manifest's verdicts join the ledger at the end of the run: an item whose file does not exist is not
    built; listed, the run passes; taken off the list, the run fails naming it; a garbled manifest fails."""
    led = _ledger(tmp_path, [_v(0.01)])
    man = _manifest(tmp_path, paths=("Makefile", "labs/no_such_lab/grader/checks.py"))
    row = {"block": "brief", "figure": "files.planted", "corner": "all", "view": "brief", "measured": "not measured",
           "limit": None, "margin": "n/a", "reason": "planted: not built", "issue": 0, "attempts": []}
    lst = tmp_path / "unmet.yaml"
    lst.write_text(yaml.safe_dump({"rows": [row]}))
    r = _cmd(led, lst, man)
    assert r.returncode == 0, r.stdout
    assert r.stdout.strip().splitlines()[-1].startswith("| brief | files.planted | all | brief |")
    lst.write_text("rows: []\n")
    r = _cmd(led, lst, man)
    assert r.returncode == 1 and "unlisted failure brief/files.planted/all/brief" in r.stdout
    assert "labs/no_such_lab/grader/checks.py" in r.stdout
    man.write_text(man.read_text().replace("kind: files", "kind: filez"))
    r = _cmd(led, lst, man)
    assert r.returncode == 1 and "manifest cannot be read" in r.stdout and "unknown kind" in r.stdout


def _tried(n, analysis="why it is out of reach", best=0.0637):
    r = _row(0.0637)
    r["attempts"] = [{"what": f"attempt {k}", "figure": 0.07 - k * 1e-3, "commit": f"abc{k}"} for k in range(n)]
    if analysis is not None:
        r["analysis"] = analysis
    if best is not None:
        r["best"] = best
    return r


def test_release_is_refused_while_the_list_holds_a_row(tmp_path):
    lst = tmp_path / "unmet.yaml"
    lst.write_text(yaml.safe_dump({"rows": [_row(0.0637)]}))
    ok, text = release.build(tmp_path / "release", lst)
    assert not ok and "release refused" in text and "load_step.undershoot_max" in text
    assert "0 of 3 attempts recorded" in text and "no analysis" in text
    assert not (tmp_path / "release").exists()


def test_a_row_stands_at_a_release_only_with_analysis_three_attempts_and_the_best_figure(tmp_path):
    """Two attempts, no analysis or no best figure: refused for that reason; three attempts with analysis and
    best: the list no longer refuses (the stale-report check is separate)."""
    lst = tmp_path / "unmet.yaml"
    for row, why in ((_tried(2), "2 of 3 attempts recorded"), (_tried(3, analysis=None), "no analysis"),
                     (_tried(3, best=None), "no best figure")):
        lst.write_text(yaml.safe_dump({"rows": [row]}))
        blocked = release.refusal(lst)
        assert blocked and why in blocked[0] and "spec/unmet.yaml" in blocked[0]
        assert unmet.release_blockers(unmet.load(lst))[0][1].count(";") == 0       # just that one reason
    lst.write_text(yaml.safe_dump({"rows": [_tried(3)]}))
    assert unmet.release_blockers(unmet.load(lst)) == []
    assert not any("spec/unmet.yaml" in w for w in release.refusal(lst))


def test_attempts_are_required_and_well_formed(tmp_path):
    f = tmp_path / "unmet.yaml"
    r = _row(0.0637)
    del r["attempts"]
    f.write_text(yaml.safe_dump({"rows": [r]}))
    with pytest.raises(ValueError, match="lacks attempts"):
        unmet.load(f)
    r = _tried(1)
    r["attempts"][0].pop("commit")
    f.write_text(yaml.safe_dump({"rows": [r]}))
    with pytest.raises(ValueError, match="is not {what, figure, commit}"):
        unmet.load(f)
    r = _tried(1)
    r["tried"] = "x"
    f.write_text(yaml.safe_dump({"rows": [r]}))
    with pytest.raises(ValueError, match="unknown fields"):
        unmet.load(f)


def test_verdicts_read_from_a_report_are_marked_and_hold_rows_as_before():
    from igalo import manifest
    vs = unmet.from_report([_v(LIM * 1.06)], "blocks/x.md")
    assert vs[0].check.startswith(manifest.REPORT_CHECK) and vs[0].key() == _v(0).key()
    assert unmet.from_report(vs, "blocks/x.md") == vs                 # marked once
    assert unmet.check(vs, [_row(LIM * 1.06)]) == []


def test_the_committed_list_is_well_formed_and_its_limits_are_the_specs():
    rows = unmet.load()
    for r in rows:
        fig = r["figure"].split(" ")[0]          # 'iq.max (20 mA)': row iq, limit key max
        if "." in fig and fig.split(".")[0] in {x["id"] for x in spec.load()["rows"]}:
            row, key = fig.split(".", 1)
            assert r["limit"] == pytest.approx(spec.limit(row, key), rel=1e-12), fig


def test_a_number_yaml_reads_as_text_is_a_number_and_text_is_refused(tmp_path):
    f = tmp_path / "unmet.yaml"
    f.write_text("rows:\n  - {block: b, figure: load_step.settle_max, corner: tt, view: schematic, measured: 2e-06,"
                 " limit: 1e-06, margin: -1e-06, issue: 0, attempts: [], reason: r}\n")
    (r,) = unmet.load(f)
    assert r["limit"] == 1e-06 and r["measured"] == 2e-06          # YAML 1.1 gives '1e-06' as a string
    f.write_text(f.read_text().replace("measured: 2e-06", "measured: about two"))
    with pytest.raises(ValueError, match="neither a number"):
        unmet.load(f)
