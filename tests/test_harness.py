"""The shared harness: ngspice runs with the kit, clear errors, corners, fixed-seed Monte Carlo."""
import statistics

import pytest

from igalo import corners, mc, ngspice
from igalo.devices import op_point


def test_corner_sets_name_the_four_kit_corner_files():
    short = corners.corner_set("short")
    assert [c.name for c in short] == ["tt", "ss_hot_vmin", "ff_cold_vmax"]
    files = {f for f, _ in short[1].libs()}
    assert {"cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib"} <= files
    assert ("cornerMOShv.lib", "mos_ss") in short[1].libs()
    assert all(s.endswith("_mismatch") for f, s in short[0].with_mismatch().libs() if f != "cornerDIO.lib")


def test_op_point_sees_the_body_effect():
    c = corners.corner("tt")
    v0 = op_point(c, vg=1.5, vd=1.5, vs=0.0)["vth"]
    v12 = op_point(c, vg=2.7, vd=2.7, vs=1.2)["vth"]
    assert 0.1 < v12 - v0 < 0.4


def test_slow_corner_is_slower():
    tt = op_point(corners.corner("tt"), vg=1.5, vd=1.5, vs=0)["ids"]
    ss = op_point(corners.corner("ss_cold_vmin"), vg=1.5, vd=1.5, vs=0)["ids"]
    assert ss < tt


def test_missing_model_is_a_clear_error():
    deck = "* bad\nX1 a 0 no_such_device_model\nV1 a 0 1\n.control\nop\necho IGALO x=1\n.endc\n.end\n"
    with pytest.raises(ngspice.SimError):
        ngspice.run(deck, "bad", expect=("x",))


def test_missing_result_is_an_error():
    deck = "* ok deck, no result\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.SimError, match="missing results"):
        ngspice.run(deck, "nores", expect=("x",))


def test_a_run_past_its_count_bound_is_an_error_and_one_inside_it_passes():
    """Runs are bounded by counts, not seconds (issue 18): a transient needs about tstop/tmax accepted points;
    with a bound under that it is stopped and is a SimError that names the bound, with a bound above it runs
    whatever the machine's load."""
    deck = ("* bounded\nR1 a b 1k\nC1 b 0 1n\nV1 a 0 SIN(0 1 1e6)\n.control\ntran 1n 20u\n"
            "let npts = length(time)\necho IGALO n=$&npts\n.endc\n.end\n")
    ok = ngspice.run(deck, "bounded", expect=("n",), max_points=100000)
    n = int(ok.values["n"])
    assert 20000 <= n < 100000                    # 20 us at a 1 ns maximum step: at least 20 000 points
    with pytest.raises(ngspice.SimError, match=r"count bound of 5000 time points") as e:
        ngspice.run(deck, "bounded", expect=("n",), max_points=5000)
    assert "did not finish" not in str(e.value)
    # just inside and just past the run's own count
    ngspice.run(deck, "bounded", expect=("n",), max_points=n + 1)
    with pytest.raises(ngspice.SimError, match="count bound"):
        ngspice.run(deck, "bounded", expect=("n",), max_points=n - 1)


def test_monte_carlo_is_repeatable_whatever_the_split_and_has_spread():
    from igalo.devices import pair_offset_mc
    s = mc.seeds(12)
    a = pair_offset_mc(corners.corner("tt"), s)
    # sample k belongs to seed k, whichever process and chunk runs it
    b = pair_offset_mc(corners.corner("tt"), s[:6]) + pair_offset_mc(corners.corner("tt"), s[6:])
    assert a == b
    assert pair_offset_mc(corners.corner("tt"), s[::-1]) == a[::-1]
    assert statistics.stdev(a) > 0.5e-3      # the mismatch sections really draw


def test_ci_runs_thirty_seeds():
    assert len(mc.seeds()) == 30 and len(mc.seeds(long=True)) > 30


def test_faults_runner_refuses_an_empty_fault_list(monkeypatch):
    # a lab with nothing planted has not shown that its grader can fail: `make faults-NN` must not pass
    from igalo import grading
    monkeypatch.setattr(grading, "load_faults", lambda nn: [])
    assert grading.faults("01") is False


def test_a_transient_that_stops_short_is_an_error_not_a_quick_settling():
    """ngspice goes on with the control script after a failed tran: the load-step bench must not read the
    shorter waveform as 'settled at once' (a silent pass of the settling and undershoot checks)."""
    import math
    from pathlib import Path

    import numpy as np

    from igalo import ldo_benches as lb
    t = np.linspace(0.0, 10e-6, 1001)
    y = 1.2 - 0.05 * np.exp(-np.clip(t - 2e-6, 0, None) / 100e-9) * (t >= 2e-6)
    st = lb.settle_time(t, y, 2e-6, 0.012, 6e-6)
    assert 0 < st < 1e-6                                     # a real settling: 100 ns x ln(0.05/0.012)
    assert st == pytest.approx(100e-9 * math.log(0.05 / 0.012), rel=0.05)
    short = t <= 4e-6
    assert math.isnan(lb.settle_time(t[short], y[short], 2e-6, 0.012, 6e-6))
    y_nan = y.copy()
    y_nan[300] = float("nan")
    assert math.isnan(lb.settle_time(t, y_nan, 2e-6, 0.012, 6e-6))
    lb._complete(t, 10e-6, "full", Path("w.txt"))           # reaches its end: no error
    with pytest.raises(ngspice.SimError, match="stopped at"):
        lb._complete(t[short], 10e-6, "short", Path("w.txt"))
