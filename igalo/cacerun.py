"""Run a CACE datasheet and read its results back.

CACE (PyPI `cace`) drives the xschem benches of a block: `cace <datasheet> --source schematic`. It exits 0 on
pass, 2 on a spec failure and 1 on an error; a broken bench shows only as a missing .data file, so this wrapper
also requires a value for every condition set. Results come from each parameter's simulation_summary.csv in the
run folder (build/cace/<block>/RUN_*), one row per condition set.

Jobs are capped at 4: measured on an 8-core machine, the 90-run ea_miller datasheet took 20 s with -j 4 and
213 s (1600 s of CPU) with -j 8, the same 45 s of CPU's work.
"""
from __future__ import annotations

import csv
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from . import env


class CaceError(RuntimeError):
    pass


@dataclass
class CaceResult:
    returncode: int
    rundir: Path
    rows: dict            # parameter -> list of dicts (conditions and results, floats where they parse)
    log: str

    @property
    def status(self) -> str:
        return {0: "pass", 2: "spec fail"}.get(self.returncode, "error")


def _num(s):
    try:
        return float(s)
    except (TypeError, ValueError):
        return s


def summaries(datasheet: Path) -> list:
    """The two summaries CACE writes into the block's docs/ on every run (<block>.md, <block>_schematic.md)."""
    docs = Path(datasheet).resolve().parent.parent / "docs"
    return [docs / f"{Path(datasheet).stem}.md", docs / f"{Path(datasheet).stem}_schematic.md"]


def run(datasheet: Path, params: list[str] | None = None, jobs: int | None = None,
        timeout: float = 1800.0, keep_docs: bool = True) -> CaceResult:
    """keep_docs: put back the committed summaries CACE overwrites (a test's run must not change committed,
    digest-stamped reports); `make datasheets` passes False and stamps the new ones (igalo/reports.py)."""
    datasheet = Path(datasheet).resolve()
    kept = {f: f.read_bytes() for f in summaries(datasheet) if f.exists()} if keep_docs else {}
    try:
        return _run(datasheet, params, jobs, timeout)
    finally:
        for f, data in kept.items():
            f.write_bytes(data)


def _run(datasheet: Path, params, jobs, timeout) -> CaceResult:
    block = datasheet.stem
    runpath = env.BUILD / "cace" / block
    runpath.mkdir(parents=True, exist_ok=True)
    before = set(runpath.glob("RUN_*"))
    exe = shutil.which("cace", path=str(Path(env.sys_executable()).parent)) or "cace"
    cmd = [exe, str(datasheet), "--source", "schematic", "--run-path", str(runpath), "--no-progress-bar",
           "-j", str(jobs or min(4, env.jobs())), "--max-runs", "3"]
    if params:
        cmd += ["-p", *params]
    t0 = time.time()
    proc = subprocess.run(cmd, cwd=datasheet.parent.parent, env=env.sim_env(), capture_output=True, text=True,
                          timeout=timeout)
    log = proc.stdout + proc.stderr
    new = sorted(set(runpath.glob("RUN_*")) - before, key=lambda p: p.stat().st_mtime)
    if not new:
        raise CaceError(f"{block}: CACE made no run folder (exit {proc.returncode}):\n{log[-2000:]}")
    rundir = new[-1]
    rows = {}
    for summary in sorted(rundir.glob("parameters/*/simulation_summary.csv")):
        with summary.open() as fh:
            rows[summary.parent.name] = [{k: _num(v) for k, v in r.items()} for r in csv.DictReader(fh)]
    if proc.returncode not in (0, 2):
        raise CaceError(f"{block}: CACE exit {proc.returncode} after {time.time() - t0:.0f} s; "
                        f"see {rundir}/error.log:\n{log[-2000:]}")
    for p, rs in rows.items():
        for r in rs:
            bad = [k for k, v in r.items() if k != "run" and (v in ("", "[]") or v is None)]
            if bad:
                raise CaceError(f"{block}: parameter {p} {r.get('run')} has no value for {bad}: the bench "
                                f"wrote no .data (see {rundir}/parameters/{p}/{r.get('run')})")
    return CaceResult(proc.returncode, rundir, rows, log)
