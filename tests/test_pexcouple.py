"""igalo/pexcouple.py: the coupling capacitors Magic's extresist drops are put back (issue 6, extraction).
Checked on a three-net case whose answer is known by hand (tests/cases/pexcouple): no Magic run, < 1 s."""
from pathlib import Path

import pytest

from igalo import pexcouple

CASES = Path(__file__).parent / "cases" / "pexcouple"


def _caps(path):
    out = {}
    for ln in Path(path).read_text().splitlines():
        tok = ln.split()
        if tok and tok[0][0] == "C":
            out[frozenset((tok[1], tok[2]))] = out.get(frozenset((tok[1], tok[2])), 0.0) + pexcouple.value(tok[3])
    return out


def test_lost_coupling_is_put_back_and_taken_off_the_networked_side(tmp_path):
    out = tmp_path / "restored.spice"
    st = pexcouple.restore(CASES / "rc.spice", CASES / "c.spice", out)
    c = _caps(out)
    # A-B: 2 fF restored between a node of A and B
    assert c[frozenset(("A", "B"))] == pytest.approx(2e-15)
    # A was the network: its ground capacitance goes back from 3.5 fF to its own 1 fF, in the network's proportions
    assert c[frozenset(("A.n0", "VSS"))] == pytest.approx(0.8e-15)
    assert c[frozenset(("A", "VSS"))] == pytest.approx(0.2e-15)
    # B had no network: its ground capacitance is untouched, its coupling comes back on top
    assert c[frozenset(("B", "VSS"))] == pytest.approx(4e-15)
    # A-D was kept by Magic: not added twice
    assert c[frozenset(("A", "D"))] == pytest.approx(0.5e-15)
    assert st["blk"]["pairs"] == 1 and st["blk"]["restored"] == pytest.approx(2e-15)


def test_each_nets_total_matches_the_c_only_extraction(tmp_path):
    out = tmp_path / "restored.spice"
    pexcouple.restore(CASES / "rc.spice", CASES / "c.spice", out)
    got, want = pexcouple.net_totals(out)["blk"], pexcouple.net_totals(CASES / "c.spice")["blk"]
    for net in ("A", "B", "D"):
        assert got[net] == pytest.approx(want[net]), net
    # the unrestored netlist is short of B's 2 fF: the check can fail
    assert pexcouple.net_totals(CASES / "rc.spice")["blk"]["B"] < want["B"] - 1e-15
