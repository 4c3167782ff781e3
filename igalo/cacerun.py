"""Run a CACE datasheet and read its results back.

CACE (PyPI `cace`) drives the xschem benches of a block: `cace <datasheet> --source schematic`. It exits 0 on
pass, 2 on a spec failure and 1 on an error; a broken bench shows only as a missing .data file, so this wrapper
also requires a value for every condition set. Results come from each parameter's simulation_summary.csv in the
run folder (build/runs/cace-<block>-*/RUN_*: a run-path of its own, so that two CACE runs of one block never
read each other's RUN_ folder), one row per condition set. CACE starts its own ngspice runs, -j of them at once:
the run holds that many of the session's JOBS simulator slots (igalo/runs.py) while it runs.

Jobs are capped at 4: measured on an 8-core machine, the 90-run ea_miller datasheet took 20 s with -j 4 and
213 s (1600 s of CPU) with -j 8, the same 45 s of CPU's work.
"""
from __future__ import annotations

import csv
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from . import env, runs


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
        hung_after: float = runs.HUNG_LONG, keep_docs: bool = True) -> CaceResult:
    """keep_docs: put back the committed summaries CACE overwrites (a test's run must not change committed,
    digest-stamped reports); `make datasheets` passes False and stamps the new ones (igalo/reports.py)."""
    datasheet = Path(datasheet).resolve()
    # CACE writes its summaries into the block's own docs/: two runs of one block take turns, so that one
    # never keeps (and puts back) the other's summaries
    with runs.file_lock(env.BUILD / "locks" / f"cace-{datasheet.stem}"):
        kept = {f: f.read_bytes() for f in summaries(datasheet) if f.exists()} if keep_docs else {}
        try:
            return _run(datasheet, params, jobs, hung_after)
        finally:
            for f, data in kept.items():
                f.write_bytes(data)


def _run(datasheet: Path, params, jobs, hung_after) -> CaceResult:
    block = datasheet.stem
    runpath = runs.new_dir(f"cace-{block}")
    exe = shutil.which("cace", path=str(Path(env.sys_executable()).parent)) or "cace"
    j = max(1, min(jobs or 4, env.jobs()))
    cmd = [exe, str(datasheet), "--source", "schematic", "--run-path", str(runpath), "--no-progress-bar",
           "-j", str(j), "--max-runs", "3"]
    if params:
        cmd += ["-p", *params]
    t0 = time.time()        # for the message only
    proc = runs.tool(cmd, datasheet.parent.parent, hung_after=hung_after, n_slots=j, home=runpath,
                     what=f"CACE {block}")
    log = proc.stdout + proc.stderr
    new = sorted(runpath.glob("RUN_*"))
    if len(new) != 1:
        raise CaceError(f"{block}: CACE made {len(new)} run folders in {runpath}, not one (exit {proc.returncode}):"
                        f"\n{log[-2000:]}")
    rundir = new[0]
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
