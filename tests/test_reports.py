"""Issue 17: committed reports cannot go stale. Every generated report and view carries the digest of what it was
generated from (igalo/reports.py); this test recomputes them, reads the verdicts of the reports whose figures
come from runs too long for CI into the run's ledger, and checks that the regulator's area is one number in the
datasheet, the LEF and the Lab 10 report. A planted stale report and a planted hand edit must be caught."""
import re

import pytest

from igalo import env, reports, spec, unmet, views


def test_every_committed_report_is_fresh():
    bad = reports.check()
    assert not bad, "stale reports:\n" + "\n".join(f"  {r}: {why}; regenerate with: {cmd}" for r, why, cmd in bad)


def test_every_generated_report_in_the_tree_is_registered():
    """A generated report that nobody registered would escape the digest check: every file that says it was
    generated, under docs/ and blocks/*/docs, must be in reports.REPORTS."""
    found = set()
    for p in list(env.REPO.glob("docs/*.md")) + list(env.REPO.glob("blocks/*/docs/*.md")):
        head = p.read_text()[:600].lower()
        if "generated" in head or "cace summary" in head or p.name.endswith("_datasheet.md"):
            found.add(str(p.relative_to(env.REPO)))
    found |= {str(p.relative_to(env.REPO)) for p in env.REPO.glob("blocks/*/lib/*.lib")}
    found |= {str(p.relative_to(env.REPO)) for p in env.REPO.glob("blocks/*/views/*.lef")}
    assert found - set(reports.REPORTS) == set()


@pytest.mark.parametrize("report", reports.WITH_VERDICTS)
def test_report_verdicts_go_to_the_ledger(report):
    """The figures of a fresh report are verdicts of this run: a failing one must be in spec/unmet.yaml."""
    assert reports.state(report) == "fresh", f"{report}: {reports.state(report)} ({reports.REPORTS[report][2]})"
    unmet.assert_met(reports.report_verdicts(report))


@pytest.fixture
def tiny_repo(tmp_path, monkeypatch):
    (tmp_path / "src").mkdir()
    (tmp_path / "src" / "bench.py").write_text("GAIN = 10\n")
    monkeypatch.setattr(env, "REPO", tmp_path)
    monkeypatch.setattr(reports, "REPORTS", {"out/r.md": ("gen", ["src/*.py"], "make r"),
                                             "out/r.lib": ("gen", ["src/*.py"], "make lib")})
    return tmp_path


def test_a_planted_stale_report_and_a_hand_edit_are_caught(tiny_repo):
    reports.write(tiny_repo / "out" / "r.md", "# r\n\ngain 10\n")
    assert reports.check(["out/r.md"]) == []
    (tiny_repo / "src" / "bench.py").write_text("GAIN = 20\n")          # the bench changed after the report
    (rep, why, cmd), = reports.check(["out/r.md"])
    assert rep == "out/r.md" and why.startswith("stale: its inputs changed") and cmd == "make r"
    reports.write(tiny_repo / "out" / "r.md", "# r\n\ngain 20\n")
    assert reports.check(["out/r.md"]) == []
    p = tiny_repo / "out" / "r.md"
    p.write_text(p.read_text().replace("gain 20", "gain 25"))          # a hand edit of a generated figure
    assert "edited after it was generated" in reports.check(["out/r.md"])[0][1]
    p.write_text("# r\n\ngain 20\n")                                      # the stamp removed
    assert reports.check(["out/r.md"])[0][1] == "no digest stamp"
    reports.write(tiny_repo / "out" / "r.lib", "library (x) {\n}\n")
    assert (tiny_repo / "out" / "r.lib").read_text().splitlines()[-1].startswith("/* igalo-digest inputs=")
    with pytest.raises(KeyError, match="not a registered report"):
        reports.write(tiny_repo / "out" / "other.md", "x")


def _datasheet_area() -> float:
    vs = reports.report_verdicts("blocks/ldo_nmos_db/docs/ldo_nmos_db_datasheet.md")
    (v,) = [v for v in vs if v.figure == "area.max" and v.view == "layout"]
    assert v.measured, v.reason
    return v.value


def test_datasheet_lef_and_lab10_report_agree_on_the_area():
    a_ds = _datasheet_area()
    w, h = views.read_lef(views.LEF)["size"]
    assert w * h * 1e-12 == pytest.approx(a_ds, rel=2e-3), "LEF and datasheet come from different layouts"
    m = re.search(r"Area used for our LDO: ([0-9.]+) mm²", (env.REPO / "docs" / "lab10_hybrid_report.md").read_text())
    assert m, "the Lab 10 report does not say which area it used"
    assert float(m.group(1)) * 1e-6 == pytest.approx(a_ds, rel=2e-3)
    post = reports.report_verdicts("blocks/ldo_nmos_db/docs/postlayout.md")
    (p,) = [v for v in post if v.figure == "area.max"]
    assert p.value == pytest.approx(a_ds, rel=2e-3), "postlayout.md and the datasheet: different layouts"
    assert p.limit == spec.limit("area", "max")
