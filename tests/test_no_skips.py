"""Issue 17: nothing in the test suite is skipped, expected to fail or bypassed; a missing input is a failure."""
import re

from igalo import env

# spelled in pieces so that this file does not match itself
MARKS = re.compile(r"pytest\.(?:mark\.)?(?:" + "skip" + r"(?:if)?|" + "x" + r"fail)\b|" + "importor" + "skip")


def test_no_skip_or_xfail_in_the_tests():
    hits = [f"{p.name}:{k + 1}: {ln.strip()}" for p in sorted((env.REPO / "tests").rglob("*.py"))
            for k, ln in enumerate(p.read_text().splitlines()) if MARKS.search(ln)]
    assert not hits, hits


def test_the_pattern_finds_a_planted_skip():
    assert MARKS.search("@pytest.mark." + "skip" + "if(True, reason='x')")
    assert MARKS.search("pytest." + "x" + "fail('later')")
    assert not MARKS.search("np.loadtxt(f, skiprows=1)")
