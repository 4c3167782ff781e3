"""Runs that cannot collide and limits that do not depend on the machine's load (issue 18).

- Two identical decks, and two identical clocked benches, started at once both succeed, each in its own folder.
- JOBS bounds the simulators running at once across threads, nested pools and processes.
- Tools run with HOME set to an empty, read-only folder (ngspice, xschem, KLayout, Magic).
- The watchdog's `Hung` is an error of the run: no bench or grader turns it into a design FAIL.
- No tool is started past igalo/runs.py, and no module global of another module is assigned at run time.
"""
import ast
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from igalo import corners, env, mc, ngspice, runs

REPO = env.REPO


# ------------------------------------------------------------------------------------------ one folder a run
DECK = """* identical deck, relative output
R1 a b 1k
C1 b 0 1n
V1 a 0 PULSE(0 1 0 1n 1n 5u 10u)
.control
tran 10n 20u
wrdata wave.txt v(b)
meas tran vb find v(b) at=4u
echo IGALO vb=$&vb
.endc
.end
"""


def test_two_identical_decks_at_once_run_in_two_folders_and_both_succeed():
    barrier = threading.Barrier(2)

    def one(_):
        barrier.wait()
        r = ngspice.run(DECK, "same", expect=("vb",))
        return r.rundir, r.values["vb"], np.loadtxt(r.rundir / "wave.txt")

    with ThreadPoolExecutor(2) as ex:
        (d1, v1, w1), (d2, v2, w2) = ex.map(one, range(2))
    assert d1 != d2 and d1.parent == d2.parent
    assert v1 == v2 and abs(v1 - (1 - np.exp(-4))) < 1e-3       # RC = 1 us, 4 us into the pulse
    assert np.array_equal(w1, w2)
    # and from two processes: the same deck, the same name
    code = ("import sys; from igalo import ngspice; r = ngspice.run(sys.stdin.read(), 'same', expect=('vb',)); "
            "print(r.rundir)")
    ps = [subprocess.Popen([sys.executable, "-c", code], stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True,
                           env=dict(os.environ, PYTHONPATH=str(REPO))) for _ in range(2)]
    outs = [p.communicate(DECK)[0].strip() for p in ps]
    assert all(p.returncode == 0 for p in ps) and outs[0] != outs[1]


def test_run_folders_are_never_handed_out_twice(tmp_path):
    dirs = [runs.new_dir("x", tmp_path) for _ in range(50)]
    assert len(set(dirs)) == 50 and all(d.is_dir() and not any(d.iterdir()) for d in dirs)


def test_atomic_write_leaves_the_whole_old_or_new_file(tmp_path):
    f = tmp_path / "c.npy"
    runs.write_atomic(f, b"a" * 1000)
    runs.write_atomic(f, b"b" * 10)
    assert f.read_bytes() == b"b" * 10 and [p.name for p in tmp_path.iterdir()] == ["c.npy"]


def test_two_identical_clocked_benches_at_once_both_succeed(tmp_path):
    """The clocked bench's waveform was one shared file per (tag, corner, circuit): the first run to finish
    removed it under the second. Two identical short clocked runs of the reference regulator, started together:
    without a cache both run, each in its own folder; with a cache one runs and the other waits and reads it."""
    from igalo import reg_benches as rb
    net = rb.netlist(rb.REG_SCH, "test-runs")
    c = corners.corner("tt")
    src = rb._pwl([(0, 0), (0.5e-6, c.vin)])
    barrier = threading.Barrier(2)

    def one(cache):
        barrier.wait()
        return rb.transient(net, c, src, "0", 1.5e-6, "collide", cache=cache)

    with ThreadPoolExecutor(2) as ex:
        a, b = ex.map(one, (None, None))
    assert a["t"][-1] >= 1.5e-6 * 0.999 and np.array_equal(a["vout"], b["vout"])
    cache = tmp_path / "cache"
    with ThreadPoolExecutor(2) as ex:
        c1, c2 = ex.map(one, (cache, cache))
    assert np.array_equal(c1["vout"], c2["vout"]) and np.array_equal(c1["vout"], a["vout"])
    assert len(list(cache.glob("*.npy"))) == 1 and not list(cache.glob("*.part*"))
    # a cached-only read of a run that is not there is refused, not started
    with pytest.raises(LookupError):
        rb.transient(net, c, src, "0", 1.0e-6, "collide", cache=cache, allow_run=False)


# ------------------------------------------------------------------------------------------------- JOBS
SLOW = """* a deck of about half a second, named so the test can count its processes
R1 a b 1k
C1 b 0 1n
V1 a 0 SIN(0 1 1e6)
"""


def _count(name: str) -> int:
    n = 0
    for p in Path("/proc").iterdir():
        if p.name.isdigit():
            try:
                cmd = (p / "cmdline").read_bytes().split(b"\0")
            except OSError:
                continue
            if len(cmd) > 2 and cmd[0].endswith(b"ngspice") and cmd[2] == f"{name}.cir".encode():
                n += 1
    return n


def test_jobs_bounds_the_simulators_across_nested_pools_and_processes(monkeypatch, tmp_path):
    """Three threads, each a Monte Carlo of four chunks (12 ngspice runs asked for at once), and a second process
    doing the same, all with JOBS=2: never more than two ngspice runs at once, and two are reached."""
    monkeypatch.setenv("JOBS", "2")
    monkeypatch.setenv("IGALO_SLOTS", str(tmp_path / "slots"))
    assert env.jobs() == 2
    peak, stop = [0], threading.Event()

    def watch():
        while not stop.is_set():
            peak[0] = max(peak[0], _count("jobsbound"))
            time.sleep(0.005)

    code = ("from igalo import mc; mc.run(" + repr(SLOW) + ", 'tran 1n 100u', {'x': 'v(b)[10]'}, "
            "list(range(8)), jobs=4, name='jobsbound')")
    w = threading.Thread(target=watch)
    w.start()
    other = subprocess.Popen([sys.executable, "-c", code], env=dict(os.environ, PYTHONPATH=str(REPO)))
    try:
        with ThreadPoolExecutor(3) as ex:
            res = list(ex.map(lambda k: mc.run(SLOW, "tran 1n 100u", {"x": "v(b)[10]"}, list(range(8)), jobs=4,
                                               name="jobsbound"), range(3)))
        assert other.wait() == 0
    finally:
        stop.set()
        w.join()
    assert all(len(r["x"]) == 8 for r in res)
    assert peak[0] == 2, f"{peak[0]} simulators ran at once with JOBS=2"


def test_a_simulator_run_is_one_thread():
    """ngspice 45 runs its OpenMP device evaluation on 2 threads by default whatever OMP_NUM_THREADS says: each run
    must be one thread (the spinit of runs.spice_scripts), or JOBS runs load 2 x JOBS cores."""
    deck = SLOW + ".control\ntran 1n 400u\necho IGALO nt=$num_threads\n.endc\n.end\n"
    seen, stop = [], threading.Event()

    def watch():
        while not stop.is_set():
            for p in Path("/proc").iterdir():
                try:
                    if p.name.isdigit() and (p / "cmdline").read_bytes().split(b"\0")[2:3] == [b"onethread.cir"]:
                        seen.append(int(re.search(r"Threads:\s+(\d+)", (p / "status").read_text()).group(1)))
                except (OSError, AttributeError, IndexError):
                    pass
            time.sleep(0.01)
    w = threading.Thread(target=watch)
    w.start()
    try:
        r = ngspice.run(deck, "onethread", expect=("nt",))
    finally:
        stop.set()
        w.join()
    assert r.values["nt"] == 1
    assert seen and set(seen) == {1}, f"thread counts seen: {sorted(set(seen))}"


def test_jobs_defaults_to_the_cores_this_process_may_use(monkeypatch):
    monkeypatch.delenv("JOBS", raising=False)
    assert env.jobs() == len(os.sched_getaffinity(0))
    out = subprocess.run(["taskset", "-c", str(min(os.sched_getaffinity(0))), sys.executable, "-c", "from igalo import env; print(env.jobs())"],
                         capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(REPO)))
    assert out.stdout.strip() == "1", out.stderr
    monkeypatch.setenv("JOBS", "0")
    with pytest.raises(ValueError):
        env.jobs()


def test_make_test_passes_the_cores_down_as_jobs():
    """`make test` runs pytest with JOBS = the cores it may use (2 under `taskset -c 0,1`). The Makefile exports
    OMP_NUM_THREADS=1, and GNU nproc returns that when it is set: JOBS was 1 on every machine until issue 18."""
    def jobs_of(*pre):
        out = subprocess.run([*pre, "make", "-n", "-C", str(REPO), "test"], capture_output=True, text=True,
                             env={k: v for k, v in os.environ.items() if k != "JOBS"})
        m = re.findall(r"\bJOBS=(\d+)", out.stdout)
        assert m, out.stdout + out.stderr
        return int(m[0])
    assert jobs_of() == len(os.sched_getaffinity(0))
    two = sorted(os.sched_getaffinity(0))[:2]
    assert jobs_of("taskset", "-c", ",".join(map(str, two))) == len(two)


# ------------------------------------------------------------------------------------------------- HOME
def test_tools_run_with_an_empty_read_only_home(monkeypatch, tmp_path):
    """ngspice, xschem, KLayout and Magic as the lab set starts them, with HOME empty and not writable: each
    finds what it needs in its run folder and leaves HOME as it was."""
    home = tmp_path / "home"
    home.mkdir()
    home.chmod(0o555)
    monkeypatch.setenv("HOME", str(home))
    try:
        r = ngspice.run(DECK, "home", expect=("vb",))
        assert r.values["vb"] > 0.9
        from igalo import xsch
        sp = xsch.netlist(REPO / "blocks" / "ldo_pass" / "xschem" / "ldo_pass.sch", runs.new_dir("home-xschem"))
        assert ".subckt ldo_pass" in sp.read_text().lower()
        d = runs.new_dir("home-klayout")
        (d / "mk.py").write_text("import pya\nly = pya.Layout()\nly.dbu = 0.001\nc = ly.create_cell('box')\n"
                                 "c.shapes(ly.layer(8, 0)).insert(pya.Box(0, 0, 1000, 1000))\n"
                                 "ly.write('box.gds')\n")
        p = runs.tool(["klayout", "-zz", "-r", "mk.py"], d)
        assert p.returncode == 0 and (d / "box.gds").exists(), p.stdout + p.stderr
        m = runs.new_dir("home-magic")
        (m / "x.tcl").write_text(f"gds read {d / 'box.gds'}\nload box\nputs \"IGALO bbox=[box values]\"\nquit -noprompt\n")
        rc = env.KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
        p = runs.tool(["magic", "-dnull", "-noconsole", "-rcfile", rc, "x.tcl"], m)
        assert "IGALO bbox=" in p.stdout, p.stdout[-800:] + p.stderr[-800:]
    finally:
        home.chmod(0o755)
    assert not any(home.iterdir())


# --------------------------------------------------------------------------------------------- watchdog
def test_a_hung_run_is_an_error_of_the_run_not_a_design_fail(tmp_path, monkeypatch):
    with pytest.raises(runs.Hung, match="hung, ended by the watchdog") as e:
        runs.tool(["sleep", "30"], tmp_path, hung_after=0.5)
    assert not isinstance(e.value, ngspice.SimError)
    # a grader that meets a hung run lets it through instead of grading the submission FAIL
    from igalo import grading
    lab = grading.lab_dir("01")
    mod = grading._load_grader(lab)

    def hung(*a, **k):
        raise runs.Hung("sleep: hung, ended by the watchdog (test)")
    monkeypatch.setattr(mod, "run_checks", hung)
    monkeypatch.setattr(grading, "_load_grader", lambda lab: mod)
    with pytest.raises(runs.Hung):
        grading.grade("01", quiet=True)


def test_watchdogs_are_at_least_ten_times_the_runs_time():
    # the longest runs measured on 2 cores (seconds): short decks 120, long runs 1800, clocked 5 h at 0.25 ns
    assert runs.HUNG_SHORT >= 10 * 120 and runs.HUNG_LONG >= 10 * 1800 and runs.HUNG_CLOCKED >= 10 * 5 * 3600


# ------------------------------------------------------------------------------------------ code rules
def _sources():
    return sorted(list((REPO / "igalo").glob("*.py")) + list((REPO / "labs").glob("*/grader/*.py")))


def test_every_tool_starts_through_runs_and_no_run_has_a_wall_clock_limit():
    bad = []
    for f in _sources():
        if f.name == "runs.py":
            continue
        for k, ln in enumerate(f.read_text().splitlines(), 1):
            code = ln.split("#")[0]
            if re.search(r"subprocess\.(run|Popen|call|check_call|check_output)\(|os\.system\(", code):
                bad.append(f"{f.relative_to(REPO)}:{k}: a tool started past igalo/runs.py")
            if re.search(r"\btimeout\s*=", code):
                bad.append(f"{f.relative_to(REPO)}:{k}: a wall-clock timeout")
    assert not bad, "\n".join(bad)


def test_no_module_global_is_swapped_at_run_time():
    """A module's attribute assigned from another module (rb.env = ..., rb.transient = ...) changes every thread's
    runs at once; benches take parameters instead."""
    bad = []
    for f in _sources():
        tree = ast.parse(f.read_text())
        mods = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom):
                mods |= {a.asname or a.name for a in node.names if node.level or node.module in ("igalo",)}
            elif isinstance(node, ast.Import):
                mods |= {a.asname or a.name.split(".")[0] for a in node.names}
        for node in ast.walk(tree):
            targets = node.targets if isinstance(node, ast.Assign) else \
                [node.target] if isinstance(node, (ast.AugAssign, ast.AnnAssign)) else []
            for t in targets:
                if isinstance(t, ast.Attribute) and isinstance(t.value, ast.Name) and t.value.id in mods:
                    bad.append(f"{f.relative_to(REPO)}:{node.lineno}: {t.value.id}.{t.attr} assigned")
    assert not bad, "\n".join(bad)


# ------------------------------------------------------------------------------------------------ CI tools
def test_ci_stops_with_a_clear_message_when_a_tool_is_missing(tmp_path):
    """.ci/run checks every tool the tests call before it starts them; a tool with no Debian package (Magic)
    that is missing stops it with the tool's name, and with every tool present the checks pass."""
    import shutil
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for f in Path("/usr/bin").iterdir():           # the system's commands (Magic is not among them)
        (bin_ / f.name).symlink_to(f)
    (bin_ / "python3").unlink()
    (bin_ / "python3").symlink_to(sys.executable)
    for t in ("ngspice", "xschem", "klayout", "netgen", "openvaf", "sta", "openroad", "taskset", "make"):
        if not (bin_ / t).exists():
            (bin_ / t).symlink_to(shutil.which(t))
    assert not (bin_ / "magic").exists()
    e = dict(os.environ, PATH=str(bin_), CI_CHECK_ONLY="1", HOME=str(tmp_path))
    p = subprocess.run(["bash", str(REPO / ".ci" / "run")], capture_output=True, text=True, env=e)
    assert p.returncode == 2 and "magic (Debian package: -)" in p.stderr, p.stdout + p.stderr
    (bin_ / "magic").symlink_to(shutil.which("magic"))
    p = subprocess.run(["bash", str(REPO / ".ci" / "run")], capture_output=True, text=True, env=e)
    assert p.returncode == 0 and "ci: magic 8.3" in p.stdout, p.stdout + p.stderr
