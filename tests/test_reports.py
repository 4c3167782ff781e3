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


def test_a_hand_report_is_stamped_only_while_its_quoted_figures_are_its_reports(tiny_repo, monkeypatch):
    """A hand report quotes a generated report's verdict: to the digits printed it matches and is stamped; one
    digit off, a verdict the report lacks, an unmeasured one, no number before the tag, or no quote at all: the
    stamp is refused and the report is not fresh."""
    from igalo import verdicts as vd
    monkeypatch.setitem(reports.REPORTS, "out/hand.md", ("hand", ["out/r.md"], "stamp it"))
    reports.write(tiny_repo / "out" / "r.md", "# r\n\n" + vd.render_section([
        vd.held("b", "snm", "tt", "schematic", 0.481469, 0.3, "min", "t"),
        vd.not_measured("b", "trip", "tt", "schematic", "t", "not run", 0.1, "min")]))
    hand = tiny_repo / "out" / "hand.md"
    tag = "<!-- quote out/r.md b/{}/tt/schematic -->"

    def try_stamp(body):
        hand.write_text(body)
        return reports.main(["stamp", str(hand)]), reports.quote_problems("out/hand.md")
    rc, bad = try_stamp(f"hold SNM **481 mV**{tag.format('snm')} (0.48 V{tag.format('snm')})\n")
    assert rc == 0 and bad == [] and reports.state("out/hand.md") == "fresh"
    for body, why in ((f"**482 mV**{tag.format('snm')}", "is 0.481469"),
                      (f"**481.0 mV**{tag.format('snm')}", "is 0.481469"),     # printed closer than it is
                      (f"**481 mV**{tag.format('hold')}", "has no verdict b/hold/tt/schematic"),
                      (f"**100 mV**{tag.format('trip')}", "is not measured"),
                      (f"SNM{tag.format('snm')}", "follows no number"),
                      ("no figure at all", "quotes no figure")):
        rc, bad = try_stamp(body + "\n")
        assert rc == 1 and len(bad) == 1 and why in bad[0], (body, bad)
    reports.stamp_file(hand)                          # stamped behind the check's back: still not fresh
    assert reports.state("out/hand.md").startswith("a quoted figure is not its report's")


def _area_verdict(report: str):
    """The area verdict of a committed report and the layout bounding box (W, H in um) that its reason states:
    the box is measured whether or not the area row is (not measured while the output capacitance is not drawn)."""
    (v,) = [v for v in reports.report_verdicts(report) if v.figure == "area.max" and v.view == "layout"]
    m = re.search(r"bounding box ([0-9.]+) x ([0-9.]+) um", v.reason)
    assert m, f"{report}: the area verdict does not state the layout's box: {v.reason}"
    return v, float(m.group(1)), float(m.group(2))


def test_datasheet_lef_postlayout_and_lab10_report_agree_on_the_area():
    """One layout behind every view: the LEF's size is the box the datasheet and postlayout.md state; a measured
    area is that box; the Lab 10 report uses the datasheet's area, or says it is not measured."""
    ds, w, h = _area_verdict("blocks/ldo_nmos_db/docs/ldo_nmos_db_datasheet.md")
    lw, lh = views.read_lef(views.LEF)["size"]
    assert (lw, lh) == pytest.approx((w, h), rel=2e-3), "LEF and datasheet come from different layouts"
    post, pw, ph = _area_verdict("blocks/ldo_nmos_db/docs/postlayout.md")
    assert (pw, ph) == pytest.approx((w, h), rel=2e-3), "postlayout.md and the datasheet: different layouts"
    assert ds.limit == post.limit == spec.limit("area", "max") and ds.measured == post.measured
    lab10 = (env.REPO / "docs" / "lab10_hybrid_report.md").read_text()
    m = re.search(r"Area used for our LDO: ([0-9.]+) mm²", lab10)
    if ds.measured:
        assert ds.value == pytest.approx(w * h * 1e-12, rel=2e-3)
        assert m, "the Lab 10 report does not say which area it used"
        assert float(m.group(1)) * 1e-6 == pytest.approx(ds.value, rel=2e-3)
    else:
        assert "output capacitance not drawn" in ds.reason
        assert not m and "Our LDO's area: not measured" in lab10
