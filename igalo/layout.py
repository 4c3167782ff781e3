"""DRC and LVS with the kit's KLayout decks, for any block (SRAM, regulator, ...).

  drc(gds, run_dir)                  full deck without density (density and fill apply to a finished tile);
                                     returns {rule: count} read from the result database, {} when clean
  lvs(gds, netlist, run_dir, top)    deep-mode LVS; the kit's run_lvs.py exits 0 even on a mismatch, so the
                                     verdict is read here from the .lvsdb cross-reference (every circuit pair
                                     must be `Match`) and from the log
  klayout_script(script, **vars)     run a KLayout Python generator headless with the kit's technology

Why own parsing: a wrapper that trusts the exit code would pass a layout whose netlist differs.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

from . import env

KLAYOUT_TECH = env.KIT / "libs.tech" / "klayout"
DRC_PY = KLAYOUT_TECH / "tech" / "drc" / "run_drc.py"
LVS_PY = KLAYOUT_TECH / "tech" / "lvs" / "run_lvs.py"


class LayoutError(RuntimeError):
    pass


def _python() -> str:
    """The Python with the klayout module (the machine sets PYTHON_EXE for the kit's runners)."""
    return os.environ.get("PYTHON_EXE") or shutil.which("python3")


def _env() -> dict:
    e = env.sim_env()
    e["KLAYOUT_PATH"] = str(KLAYOUT_TECH)
    return e


def klayout_script(script: Path, timeout: float = 600, **vars) -> str:
    args = ["klayout", "-zz"]
    for k, v in vars.items():
        args += ["-rd", f"{k}={v}"]
    p = subprocess.run(args + ["-r", str(script)], env=_env(), capture_output=True, text=True, timeout=timeout,
                       cwd=env.REPO)
    if p.returncode != 0:
        raise LayoutError(f"{script.name} failed (exit {p.returncode}): {(p.stdout + p.stderr)[-1500:]}")
    return p.stdout


def lyrdb_counts(path: Path) -> dict:
    """{rule name: number of markers} of a KLayout report database."""
    root = ET.parse(path).getroot()
    counts: dict = {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def drc(gds: Path, run_dir: Path, topcell: str | None = None, timeout: float = 1800) -> dict:
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [_python(), str(DRC_PY), f"--path={gds}", f"--run_dir={run_dir}", "--no_density"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    p = subprocess.run(cmd, env=_env(), capture_output=True, text=True, timeout=timeout)
    (run_dir / "drc.log").write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise LayoutError(f"DRC wrote no report (exit {p.returncode}); log {run_dir / 'drc.log'}")
    counts: dict = {}
    for db in dbs:
        for k, v in lyrdb_counts(db).items():
            counts[k] = counts.get(k, 0) + v
    if p.returncode != 0 and not counts:
        raise LayoutError(f"DRC exited {p.returncode} with no markers; log {run_dir / 'drc.log'}")
    return counts


@dataclass
class LvsResult:
    match: bool
    circuits: dict          # layout/schematic circuit pair -> status from the cross-reference
    log_verdict: str
    run_dir: Path

    def summary(self) -> str:
        bad = {k: v for k, v in self.circuits.items() if v != "Match"}
        return ("LVS match" if self.match else "LVS MISMATCH") + (f": {bad}" if bad else "") + \
            f" (log: {self.log_verdict or 'no verdict line'}; {self.run_dir})"


def lvsdb_circuits(text: str) -> dict:
    """Circuit pairs of the .lvsdb cross-reference (its last `Z(` section, short format): lines
    ` X(LAYOUT SCHEMATIC STATUS` where STATUS 1 is a match (0 no match, X mismatch, W warning, S skipped);
    long-format files say `xref(` / `circuit(A B match`."""
    out = {}
    if "\nZ(" in text:
        xref = text.rsplit("\nZ(", 1)[1]
        for m in re.finditer(r"^ X\((\S+)\s+(\S+)\s+(\w+)", xref, re.M):
            out[f"{m.group(1)}/{m.group(2)}"] = "Match" if m.group(3) in ("1", "match") else m.group(3)
    elif "xref(" in text:
        xref = text.split("xref(", 1)[1]
        for m in re.finditer(r"\bcircuit\((\S+)\s+(\S+)\s+(\w+)", xref):
            out[f"{m.group(1)}/{m.group(2)}"] = "Match" if m.group(3) == "match" else m.group(3)
    return out


def lvs(gds: Path, netlist: Path, run_dir: Path, topcell: str, timeout: float = 1800) -> LvsResult:
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [_python(), str(LVS_PY), f"--layout={gds}", f"--netlist={netlist}", f"--run_dir={run_dir}",
           "--run_mode=deep", f"--topcell={topcell}"]
    p = subprocess.run(cmd, env=_env(), capture_output=True, text=True, timeout=timeout)
    log = p.stdout + p.stderr
    (run_dir / "lvs.log").write_text(log)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise LayoutError(f"LVS wrote no .lvsdb (exit {p.returncode}); log {run_dir / 'lvs.log'}")
    circuits = lvsdb_circuits(dbs[0].read_text())
    verdict = next((re.sub(r"\s*\|\s*", " ", ln.split("Outcome", 1)[1]).strip() for ln in log.splitlines()
                    if "Comparison mode:" in ln), "")
    ok = bool(circuits) and all(v == "Match" for v in circuits.values()) and verdict.startswith("Comparison mode: PASS")
    return LvsResult(ok, circuits, verdict, run_dir)
