"""Paths and environment. Every simulation sees PDK=ihp-sg13g2, whatever the caller's shell says
(the machine's shell starts with PDK=sky130A, and the kit's .spiceinit then loads the wrong OSDI files)."""
import os
from pathlib import Path

PDK = "ihp-sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / PDK
NGSPICE_MODELS = KIT / "libs.tech" / "ngspice" / "models"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
XSCHEMRC = KIT / "libs.tech" / "xschem" / "xschemrc"

REPO = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("IGALO_BUILD", REPO / "build"))
SPEC_DIR = REPO / "spec"
LABS = REPO / "labs"


def sim_env() -> dict:
    """Environment for every tool run: the caller's, with the kit forced."""
    env = dict(os.environ)
    env["PDK"] = PDK
    env["PDK_ROOT"] = str(PDK_ROOT)
    # ngspice is built with OpenMP: parallel runs each spawning a thread per core oversubscribe the machine
    # (measured: CACE -j 8 took 50 s with it, 3.5 s with one thread per run)
    env["OMP_NUM_THREADS"] = "1"
    return env


def check_kit() -> None:
    missing = [p for p in (SPICEINIT, NGSPICE_MODELS / "cornerMOShv.lib") if not p.exists()]
    if missing:
        raise FileNotFoundError(
            f"IHP SG13G2 kit not found under PDK_ROOT={PDK_ROOT}: missing {', '.join(map(str, missing))}")


def sys_executable() -> str:
    import sys
    return sys.executable


def cores() -> int:
    """The cores this process may run on (its CPU affinity: `taskset -c 0,1` gives 2 on any machine)."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:      # not Linux
        return os.cpu_count() or 1


def jobs() -> int:
    """Simulators that may run at once in the whole session (igalo/runs.py holds every run to it): JOBS from the
    environment (the Makefile passes it), else the cores this process may use."""
    j = os.environ.get("JOBS", "").strip()
    if j:
        if not j.isdigit() or int(j) < 1:
            raise ValueError(f"JOBS={j!r}: a positive whole number of simulators")
        return int(j)
    return cores()
