"""Run ngspice decks the way the kit expects.

Why a wrapper: the kit's devices are OSDI (PSP103) models that load only through the kit's .spiceinit, which
ngspice reads from the deck's own folder. So each run gets its own folder, the .spiceinit is copied beside the
deck, PDK is forced. Every run has a folder of its own (igalo/runs.py: never shared, even by two identical decks),
holds one of the JOBS simulator slots while ngspice runs, and is bounded by counts, not by seconds: `max_points`
stops a transient after that many accepted time points (ngspice's `stop after`), a SimError that names the bound.
A watchdog ends only a hung process (runs.Hung, an error of the run, never a design verdict). A deck that fails
to converge, a missing model or a missing measurement raises SimError with the lines of the log that say why,
instead of silently returning nothing.

Results are written by the deck's control block with `echo` lines of the form `IGALO name=value`, or with
`wrdata`; `run()` returns the IGALO values as floats.
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import env, runs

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


def run(deck: str, name: str = "deck", rundir: Path | None = None, hung_after: float = runs.HUNG_SHORT,
        expect: tuple[str, ...] = (), exact_op: bool = False, max_points: int | None = None) -> SimResult:
    """Write `deck` to its own run folder with the kit's .spiceinit and run ngspice in batch mode.

    rundir: a folder the caller made for this run alone (runs.new_dir); default a new one under build/runs.
    Files the deck writes with a relative name (wrdata x.txt) land in it: SimResult.rundir.
    expect: names that must appear as `IGALO name=value` lines; a missing one is a SimError.
    exact_op: when gmin and source stepping fail ngspice falls back to a "transient op", a pseudo-transient that
    may stop short of the DC solution; benches that need the true DC point refuse it.
    max_points: the count bound of a transient (accepted time points over the whole control block); a run that
    reaches it is stopped and is a SimError."""
    env.check_kit()
    rundir = Path(rundir) if rundir is not None else runs.new_dir(name)
    rundir.mkdir(parents=True, exist_ok=True)
    shutil.copy(env.SPICEINIT, rundir / ".spiceinit")
    if max_points is not None:
        if ".control" not in deck:
            raise ValueError(f"{name}: max_points needs a .control block to put the bound in")
        deck = deck.replace(".control", f".control\nstop after {int(max_points)}", 1)
    (rundir / f"{name}.cir").write_text(deck)
    proc = runs.tool([NGSPICE, "-b", f"{name}.cir"], rundir, hung_after=hung_after, what=f"ngspice {name}")
    log = proc.stdout + proc.stderr
    (rundir / f"{name}.log").write_text(log)
    if max_points is not None and re.search(r"condition met: stop\s+after", log):
        raise SimError(f"{name}: stopped at its count bound of {int(max_points)} time points (max_points); the "
                       f"run needs more (log {rundir / (name + '.log')})")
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
