"""Issue 35: the brief's items (spec/brief_items.yaml) reported built or not built by igalo/manifest.py. Each kind
on planted inputs, built and not built, one term failing while the rest pass; a garbled manifest fails; the
committed manifest's items go to the ledger and are held against spec/unmet.yaml. No simulation (< 5 s)."""
import pytest
import yaml

from igalo import corners, env, manifest, unmet, verdicts as vd

SHORT = [c.name for c in corners.corner_set("short")]


def _write(tmp_path, items):
    f = tmp_path / "items.yaml"
    f.write_text(yaml.safe_dump({"items": items}))
    return f


def _one(it, ledger=None):
    (v,) = manifest.verdicts([it], ledger)
    assert v.block == "brief" and v.view == "brief" and v.corner == "all"
    return v


def test_the_committed_manifest_loads_and_its_items_are_held_against_the_list():
    items = manifest.load()
    assert {it["kind"] for it in items} == set(manifest.KINDS)
    for nn in ("01", "02", "03", "04", "05", "06", "07", "08", "09", "10"):
        assert any(it["kind"] == "lab" and it["lab"] == nn for it in items), nn
    faults = {it["id"] for it in items if it["kind"] == "fault"}
    assert {"fault.pass_quarter_width", "fault.booster_c2_removed", "fault.miller_cap_open",
            "fault.bitline_short", "fault.guard_ring_removed", "fault.sense_shield_removed"} <= faults
    vs = manifest.verdicts(items)               # the static kinds; the ledger kinds are held by `make test`'s end
    assert len(vs) == sum(len(it["parts"]) if it["kind"] == "lab" else 1 for it in items
                          if it["kind"] not in manifest.LEDGER_KINDS)
    unmet.assert_met(vs)


@pytest.mark.parametrize("garble, match", [
    (lambda t: t.replace("kind: files", "kind: filez"), "unknown kind"),
    (lambda t: t.replace("paths:", "pathz:"), "fields"),
    (lambda t: t.replace("id: a", "id: b"), "twice"),
    (lambda t: "items:\n- just text\n", "not a mapping"),
    (lambda t: "items: [\n", "cannot be read"),
    (lambda t: "rows: []\n", "no `items` list"),
])
def test_a_garbled_manifest_fails(tmp_path, garble, match):
    f = _write(tmp_path, [{"id": "a", "kind": "files", "brief": "x", "paths": ["Makefile"]},
                          {"id": "b", "kind": "files", "brief": "y", "paths": ["Makefile"]}])
    f.write_text(garble(f.read_text()))
    with pytest.raises(manifest.ManifestError, match=match):
        manifest.load(f)
    with pytest.raises(manifest.ManifestError):
        manifest.load(tmp_path / "no_such_file.yaml")


def test_files_built_only_when_every_path_matches():
    it = {"id": "f", "kind": "files", "brief": "x", "paths": ["Makefile", "spec/*.yaml"]}
    assert _one(it).passed
    it["paths"].append("spec/no_such_*.yaml")
    v = _one(it)
    assert not v.passed and "spec/no_such_*.yaml" in v.reason and "Makefile" not in v.reason


def test_lab_parts_each_fail_alone(tmp_path, monkeypatch):
    """A planted lab folder: every part built, then one part at a time taken away."""
    labs = tmp_path / "labs"
    lab = labs / "42_planted"
    (lab / "reference").mkdir(parents=True)
    (lab / "grader").mkdir()
    (lab / "faults").mkdir()
    (lab / "reference" / "design.py").write_text("def f():\n    # BEGIN SOLUTION\n    return 1\n    # END SOLUTION\n")
    (lab / "grader" / "checks.py").write_text("def run_checks(sub, scope=None):\n    return []\n")
    (lab / "faults" / "faults.yaml").write_text(yaml.safe_dump({"faults": [
        {"name": "x", "why": "planted", "expect": ["c"], "file": "design.py", "find": "1", "replace": "2"}]}))
    monkeypatch.setattr(env, "LABS", labs)
    monkeypatch.setattr(env, "REPO", tmp_path)
    it = {"id": "lab.42", "kind": "lab", "brief": "x", "lab": "42", "parts": list(manifest.LAB_PARTS)}
    got = {v.figure: v for v in manifest.verdicts([it])}
    assert set(got) == {f"lab.42.{p}" for p in manifest.LAB_PARTS} and all(v.passed for v in got.values())
    breaks = {
        "template": lambda: (lab / "reference" / "design.py").write_text("def f():\n    return 1\n"),
        "grader": lambda: (lab / "grader" / "checks.py").write_text("def grade(sub):\n    return []\n"),
        "faults": lambda: (lab / "faults" / "faults.yaml").write_text(
            yaml.safe_dump({"faults": [{"name": "x", "why": "planted", "expect": []}]})),
        "reference": lambda: (lab / "reference" / "design.py").rename(lab / "design.py"),
    }
    for part, brk in breaks.items():
        keep = {p: p.read_text() for p in lab.rglob("*") if p.is_file()}
        brk()
        got = {v.figure: v for v in manifest.verdicts([it])}
        failed = {f for f, v in got.items() if not v.passed}
        expect = {f"lab.42.{part}"} | ({"lab.42.template"} if part == "reference" else set())
        assert failed == expect, (part, {f: got[f].reason for f in failed})
        for p in list(lab.rglob("*")):
            if p.is_file():
                p.unlink()
        for p, t in keep.items():
            p.write_text(t)


def test_a_fault_must_expect_every_check_the_brief_names_in_every_lab_listed():
    it = {"id": "fault.x", "kind": "fault", "brief": "x", "expect": ["dropout"],
          "in": [{"lab": "01", "name": "quarter_width"}, {"lab": "04", "name": "pass_quarter_width"}]}
    assert _one(it).passed
    it["expect"] = ["dropout", "load_step"]            # one check too many: each lab falls short of it
    v = _one(it)
    assert not v.passed and "lab 01 quarter_width" in v.reason and "lab 04 pass_quarter_width" in v.reason
    it["expect"] = ["dropout"]
    it["in"][1]["name"] = "no_such_fault"              # one lab plants it, the other does not
    v = _one(it)
    assert not v.passed and "lab 04 plants no fault no_such_fault" in v.reason and "lab 01" not in v.reason


def test_ci_scope_fails_on_a_missing_part_or_one_missing_clocked_corner(tmp_path, monkeypatch):
    labs = tmp_path / "labs"
    (labs / "42_planted" / "grader").mkdir(parents=True)
    checks = labs / "42_planted" / "grader" / "checks.py"
    monkeypatch.setattr(env, "LABS", labs)
    it = {"id": "ci.x", "kind": "ci_scope", "brief": "x", "lab": "42", "parts": ["dc", "a"], "clocked": {"a": "short"}}
    checks.write_text(f"CI_SCOPE = {{'parts': ['dc', 'a'], 'clocked': {{'a': {SHORT!r}}}}}\n")
    assert _one(it).passed
    checks.write_text(f"CI_SCOPE = {{'parts': ['dc', 'a'], 'clocked': {{'a': {SHORT[:-1]!r}}}}}\n")
    v = _one(it)
    assert not v.passed and v.reason == f"clocked run a not at {SHORT[-1]}"
    checks.write_text(f"CI_SCOPE = {{'parts': ['a'], 'clocked': {{'a': {SHORT!r}}}}}\n")
    v = _one(it)
    assert not v.passed and v.reason == "part dc not run"
    checks.write_text("SCOPE = {}\n")
    assert not _one(it).passed


def test_ci_time_holds_the_last_run_on_that_many_cores_and_the_ci_it_names(tmp_path, monkeypatch):
    monkeypatch.setattr(env, "REPO", tmp_path)
    (tmp_path / "built.txt").write_text("x")
    part = {"id": "ci.part", "kind": "files", "brief": "x", "paths": ["built.txt"]}
    it = {"id": "ci.time", "kind": "ci_time", "brief": "x", "file": "t.yaml", "cores": 2, "limit_s": 3600,
          "with": ["ci.part"]}

    def verdict():
        vs = {v.figure: v for v in manifest.verdicts([part, it], [])}
        assert manifest.verdicts([part, it]) == [vs["ci.part"]]   # no ledger: held at the end of make test only
        return vs["ci.time"]
    v = verdict()
    assert not v.passed and not v.measured                      # no record: not measured

    def runs(*rows):
        (tmp_path / "t.yaml").write_text(yaml.safe_dump({"runs": [
            {"commit": c, "cores": n, "wall_s": s, "result": "1 passed", "how": "h", "where": "w"}
            for c, n, s in rows]}))
    runs(("a", 2, 3601.0), ("b", 8, 100.0))                    # the 8-core run is not the 2-core figure
    v = verdict()
    assert not v.passed and v.value == 3601.0 and "a," in v.reason
    runs(("a", 2, 3601.0), ("b", 2, 3599.0))                   # the last run decides, just inside
    v = verdict()
    assert v.passed and v.value == 3599.0
    runs(("b", 2, 3599.0), ("a", 2, 3601.0))                   # the same two in the other order: just past
    assert not verdict().passed
    runs(("a", 2, 3601.0), ("b", 2, 3599.0))
    (tmp_path / "built.txt").unlink()                           # in time, but the CI it times lacks an item
    v = verdict()
    assert not v.passed and v.value == 3599.0 and v.reason.startswith("that CI lacks ci.part")


def _lv(block, figure, corner, view, check="live check"):
    return vd.Verdict(block, figure, corner, view, True, 1.0, 2.0, "max", check)


def test_table_needs_every_row_corner_and_view_and_live_ignores_reports():
    rows = ["dropout", "iq"]
    it = {"id": "t", "kind": "table", "brief": "x", "block": "b", "rows": rows, "corners": "short",
          "views": ["schematic", "extracted"], "live": True}
    full = [_lv("b", f"{r}.max (x)", c, vw) for r in rows for c in SHORT for vw in it["views"]]
    assert _one(it, full).passed
    v = _one(it, full[1:])                                       # one row at one corner in one view missing
    assert not v.passed and v.reason.endswith(f"dropout@{SHORT[0]}/schematic")
    reported = unmet.from_report(full[:1], "blocks/x.md") + full[1:]
    assert not _one(it, reported).passed                         # read from a report: not measured by this run
    it["live"] = False
    assert _one(it, reported).passed
    assert not _one(it, []).passed
    assert not _one(dict(it, block="other"), full).passed


def test_live_needs_each_figure_of_each_block_from_this_run():
    it = {"id": "l", "kind": "live", "brief": "x", "blocks": ["a", "b"], "figures": ["drc", "lvs"], "view": "layout"}
    full = [_lv(b, f, "all", "layout") for b in ("a", "b") for f in ("drc", "lvs")]
    assert _one(it, full).passed
    v = _one(it, full[:-1])
    assert not v.passed and v.reason == "not run in CI: b lvs"
    v = _one(it, unmet.from_report(full[:1], "r.md") + full[1:])
    assert not v.passed and v.reason == "not run in CI: a drc"
    assert not _one(it, [_lv("a", "drc", "all", "schematic")] + full[1:]).passed


def test_mc_needs_the_seed_count_and_a_verdict_of_each_figure():
    mc = corners.mc_settings()
    it = {"id": "m", "kind": "mc", "brief": "x", "runs_ci": mc["runs_ci"], "block": "b", "figures": ["vout.min", "loop.pm_min"]}
    full = [_lv("b", "vout.min", "mc", "schematic"), _lv("b", "loop.pm_min", "mc", "schematic")]
    assert _one(it, full).passed
    v = _one(it, full[:1])
    assert not v.passed and v.reason == "no Monte Carlo verdict of loop.pm_min"
    v = _one(dict(it, runs_ci=mc["runs_ci"] + 1), full)
    assert not v.passed and "runs_ci" in v.reason
    assert not _one(it, [_lv("b", "vout.min", "tt", "schematic"), full[1]]).passed


def test_ledger_kinds_wait_for_a_ledger():
    it = {"id": "l", "kind": "live", "brief": "x", "blocks": ["a"], "figures": ["drc"], "view": "layout"}
    assert manifest.verdicts([it]) == []                         # python -m igalo.manifest: left to make test
    assert not manifest.verdicts([it], [])[0].passed             # an empty run: not built
