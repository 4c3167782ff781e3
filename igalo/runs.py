"""Run folders, simulator slots and the hung-run watchdog: what every tool run of the lab set goes through.

Three rules (issue 18), with the reason for each:
- **One folder a run.** `new_dir(name)` makes a folder under build/runs that no other run, process or thread
  receives (mkdtemp), so two identical decks never share a log, a .spiceinit or a waveform file. A tool that
  writes into HOME (xschem's recent_files, KLayout's settings, Magic's history) has HOME pointed at its run
  folder (`tool_env`), so a run works with an empty or read-only HOME and never touches another run's files.
- **At most JOBS simulators at once**, in the whole test session and not per pool. JOBS comes from the
  environment (the Makefile passes it; `env.jobs()` otherwise counts the cores this process may use). Every
  simulator or layout tool start holds a slot: one of JOBS lock files (flock) under build/slots. The lock is
  taken by the tool start, not by the Python work around it, so nested pools (six graders, each with a
  corner pool, each corner a Monte Carlo of JOBS chunks) wait for slots instead of oversubscribing the cores,
  and a thread that holds a slot never waits for another one (no deadlock). A run that needs k cores (CACE -j k)
  takes k slots at once; a gate lock makes the waiting runs take turns, so a k-slot run is not starved.
- **No verdict depends on wall-clock time.** Runs are bounded by counts where a bound is needed (ngspice
  `max_points`: accepted time points). The watchdog below only ends a process that hangs: it is set to at
  least ten times the run's time on 2 cores, and it raises `Hung`, an error of the run and not a `SimError`,
  so no grader or bench turns it into a design FAIL.
"""
from __future__ import annotations

import contextlib
import fcntl
import os
import random
import re
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

from . import env

# Watchdog settings (seconds of wall clock), each at least ten times the longest run of its kind measured on
# 2 cores: short decks (op, dc, ac, Monte Carlo chunks, netlisting: under 2 min), long runs (CACE datasheets,
# SRAM patterns and characterization, DRC/LVS/extraction of the macro and the regulator: under 30 min) and
# the clocked regulator transients (1 ns step: 50-90 min of one core; the 0.25 ns fallback: up to 5 h).
HUNG_SHORT = 3600.0
HUNG_LONG = 6 * 3600.0
HUNG_CLOCKED = 50 * 3600.0


class Hung(RuntimeError):
    """A tool run that the watchdog ended: the machine or the tool hung. Not a design verdict: benches and
    graders let it through as an error of the run (it is deliberately not an ngspice.SimError)."""


def _safe(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_.+-]", "_", name)[:80] or "run"


def new_dir(name: str, parent: Path | None = None) -> Path:
    """A new, empty folder of one run, never handed out twice (build/runs/<name>-<random>)."""
    base = Path(parent) if parent is not None else env.BUILD / "runs"
    base.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{_safe(name)}-", dir=base))


def write_atomic(path: Path, data: bytes | str) -> Path:
    """Write a file that other processes may read at any moment: a reader sees the old file or the whole new
    one, never a part (a temporary file in the same folder, then rename)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".part", dir=path.parent)
    try:
        with os.fdopen(fd, "wb") as fh:
            fh.write(data.encode() if isinstance(data, str) else data)
        os.replace(tmp, path)
    except BaseException:
        with contextlib.suppress(FileNotFoundError):
            os.unlink(tmp)
        raise
    return path


def build_dir(out: Path, fill) -> Path:
    """A folder others may read (the student copy, the release bundle), built whole: fill(work) writes into a new
    folder beside `out`; on success it takes out's place (two renames, the old copy removed only afterwards), on
    failure it is removed and `out` stays as it was."""
    out = Path(out)
    work = new_dir(f".{out.name}-new", out.parent)
    os.chmod(work, 0o755)           # mkdtemp makes it private; the copy is handed over
    try:
        fill(work)
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        raise
    old = new_dir(f".{out.name}-old", out.parent) if out.exists() else None
    if old is not None:
        os.replace(out, old / out.name)
    os.replace(work, out)
    if old is not None:
        shutil.rmtree(old)
    return out


@contextlib.contextmanager
def file_lock(path: Path):
    """An exclusive lock on `path` (created if missing) for the block: processes and threads alike."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
    try:
        fcntl.flock(fd, fcntl.LOCK_EX)
        yield
    finally:
        fcntl.flock(fd, fcntl.LOCK_UN)
        os.close(fd)


def slot_dir() -> Path:
    """The slots of this session: IGALO_SLOTS (`make test` gives each test run a folder of its own, which every
    process of the run inherits), else build/slots/jobs-<JOBS> (runs started by hand with one JOBS share it)."""
    return Path(os.environ.get("IGALO_SLOTS") or env.BUILD / "slots" / f"jobs-{env.jobs()}")


@contextlib.contextmanager
def slots(n: int = 1):
    """Hold n of the JOBS simulator slots for the block (n is capped at JOBS)."""
    total = env.jobs()
    n = max(1, min(int(n), total))
    d = slot_dir()
    d.mkdir(parents=True, exist_ok=True)
    rnd = random.Random(os.getpid() * 1000003 + id(object()))
    held: list[int] = []
    with file_lock(d / "gate"):
        while True:
            for k in range(total):
                fd = os.open(d / f"slot-{k}", os.O_RDWR | os.O_CREAT, 0o644)
                try:
                    fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    os.close(fd)
                    continue
                held.append(fd)
                if len(held) == n:
                    break
            if len(held) == n:
                break
            time.sleep(0.02 + 0.08 * rnd.random())   # polling a lock file; the wait itself decides nothing
    try:
        yield
    finally:
        for fd in held:
            fcntl.flock(fd, fcntl.LOCK_UN)
            os.close(fd)


def spice_scripts() -> Path:
    """A folder with ngspice's own spinit plus `set num_threads=1`, for SPICE_SCRIPTS. Why: ngspice 45 built with
    OpenMP runs its device evaluation on num_threads threads, 2 by default whatever OMP_NUM_THREADS says
    (measured: every run had two busy threads; a clocked regulator deck took 37.9 s of wall and 43.8 s of CPU
    with two threads, 23.6 s and 19.5 s with one, on a loaded machine). Every ngspice started through tool_env,
    CACE's included, reads this spinit, so a run is one thread and JOBS runs are JOBS cores."""
    src_dir = os.environ.get("SPICE_SCRIPTS") or str(
        Path(shutil.which("ngspice") or "/usr/local/bin/ngspice").resolve().parent.parent / "share" / "ngspice" / "scripts")
    src = Path(src_dir) / "spinit"
    text = (src.read_text() if src.exists() else "") + (
        "\n* igalo (igalo/runs.py): one thread a run; ngspice's OpenMP default is 2 whatever OMP_NUM_THREADS says\n"
        "set num_threads=1\n")
    d = env.BUILD / "ngspice-scripts"
    f = d / "spinit"
    if not f.exists() or f.read_text() != text:
        write_atomic(f, text)
    return d


def tool_env(home: Path, base: dict | None = None) -> dict:
    """The environment of a tool run: the kit forced (env.sim_env), one thread (OMP_NUM_THREADS, and ngspice's own
    num_threads through SPICE_SCRIPTS), HOME in the run folder."""
    e = dict(base) if base is not None else env.sim_env()
    e["HOME"] = str(home)
    e["OMP_NUM_THREADS"] = "1"
    e["SPICE_SCRIPTS"] = str(spice_scripts())
    return e


def tool(cmd: list, cwd: Path, *, hung_after: float = HUNG_SHORT, n_slots: int = 1, env_: dict | None = None,
         home: Path | None = None, what: str | None = None, **kw) -> subprocess.CompletedProcess:
    """Run one tool (simulator, layout tool, netlister) in its own folder `cwd`, holding n_slots simulator
    slots, with HOME pointed at `home` (default: cwd). The watchdog ends a hung run with `Hung`."""
    cwd = Path(cwd)
    e = tool_env(Path(home or cwd), env_)
    kw.setdefault("capture_output", True)
    kw.setdefault("text", True)
    with slots(n_slots):
        try:
            return subprocess.run([str(c) for c in cmd], cwd=cwd, env=e, timeout=hung_after, **kw)
        except subprocess.TimeoutExpired as exc:
            raise Hung(f"{what or Path(str(cmd[0])).name}: hung, ended by the watchdog after {hung_after:.0f} s "
                       f"of wall clock (ten times its time on 2 cores); an error of the run, not a design "
                       f"verdict (run folder {cwd})") from exc
