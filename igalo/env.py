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


def jobs() -> int:
    """Parallel simulations: JOBS from the environment (the Makefile passes it), else every core."""
    return int(os.environ.get("JOBS") or os.cpu_count() or 1)
