"""Run ngspice decks the way the kit expects.

Why a wrapper: the kit's devices are OSDI (PSP103) models that load only through the kit's .spiceinit, which
ngspice reads from the deck's own folder. So each run gets its own folder, the .spiceinit is copied beside the
deck, PDK is forced, and the run has a timeout. A deck that fails to converge, a missing model or a missing
measurement raises SimError with the lines of the log that say why, instead of silently returning nothing.

Results are written by the deck's control block with `echo` lines of the form `IGALO name=value`, or with
`wrdata`; `run()` returns the IGALO values as floats.
"""
from __future__ import annotations

import hashlib
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import env

NGSPICE = shutil.which("ngspice") or "ngspice"

_ERROR_PATTERNS = [
    (re.compile(r"unknown model type|Unable to find definition of model|could not find .*\.lib|"
                r"Could not find include file|unknown subckt", re.I), "model or library missing"),
    (re.compile(r"timestep too small|singular matrix|no convergence|gmin stepping failed|"
                r"source stepping failed", re.I), "did not converge"),
    (re.compile(r"measure .* failed|meas.*failed|out of interval", re.I), "a measurement failed"),
]


class SimError(RuntimeError):
    """A deck that could not produce its results; the message says why."""


@dataclass
class SimResult:
    values: dict
    log: str
    rundir: Path


def _classify(log: str) -> str:
    reasons = []
    for pat, why in _ERROR_PATTERNS:
        hits = [ln.strip() for ln in log.splitlines() if pat.search(ln)]
        if hits:
            reasons.append(f"{why}: {hits[0][:160]}")
    return "; ".join(reasons) or "no IGALO results printed (see log)"


def run(deck: str, name: str = "deck", rundir: Path | None = None, timeout: float = 300.0,
        expect: tuple[str, ...] = (), exact_op: bool = False) -> SimResult:
    """Write `deck` to its own run folder with the kit's .spiceinit and run ngspice in batch mode.

    expect: names that must appear as `IGALO name=value` lines; a missing one is a SimError.
    exact_op: when gmin and source stepping fail ngspice falls back to a "transient op", a pseudo-transient that
    may stop short of the DC solution; benches that need the true DC point refuse it."""
    env.check_kit()
    if rundir is None:
        digest = hashlib.sha1(deck.encode()).hexdigest()[:12]
        rundir = env.BUILD / "runs" / f"{name}-{digest}"
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    shutil.copy(env.SPICEINIT, rundir / ".spiceinit")
    (rundir / f"{name}.cir").write_text(deck)
    try:
        proc = subprocess.run([NGSPICE, "-b", f"{name}.cir"], cwd=rundir, env=env.sim_env(),
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"{name}: ngspice did not finish within {timeout:.0f} s (run folder {rundir})") from exc
    log = proc.stdout + proc.stderr
    (rundir / f"{name}.log").write_text(log)
    values = {}
    for m in re.finditer(r"^IGALO\s+(\S+?)\s*=\s*(\S+)", log, re.M):
        try:
            values[m.group(1)] = float(m.group(2))
        except ValueError:
            values[m.group(1)] = float("nan")
    missing = [k for k in expect if k not in values or values[k] != values[k]]
    if proc.returncode != 0 or missing:
        raise SimError(f"{name}: {_classify(log)}"
                       + (f"; missing results {missing}" if missing else "")
                       + f" (exit {proc.returncode}, log {rundir / (name + '.log')})")
    if exact_op and "Transient op started" in log:
        raise SimError(f"{name}: no true DC operating point (gmin and source stepping failed, ngspice fell back "
                       f"to a transient op) (log {rundir / (name + '.log')})")
    return SimResult(values, log, rundir)

