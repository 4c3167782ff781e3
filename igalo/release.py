"""`make release`: the hand-over bundle into build/release/ (issue 17).

The bundle: every block's datasheet and plots, the regulator's symbol, LEF and behavioural model (Verilog-A and
its fitted parameters, with the model report), the SRAM's Liberty views and reports, the milestone-1 hand
analysis and the student copy of every lab. It is refused, with the reason printed, while spec/unmet.yaml holds a
row without its analysis and three recorded attempts that show it out of reach, with the best figure beside it
(igalo/unmet.py `release_blockers`: a figure not met is otherwise not handed over), or while a committed report
is stale (igalo/reports.py): the bundle would carry figures of another design.

  python -m igalo.release [--out DIR]
"""
from __future__ import annotations

import argparse
import shutil
import sys
from pathlib import Path

from . import env, reports, unmet

BUNDLE = ["blocks/*/docs/*", "blocks/ldo_nmos_db/xschem/ldo_nmos_db.sym", "blocks/ldo_nmos_db/views/*",
          "blocks/ldo_nmos_db/model/*", "blocks/sram16x16/lib/*.lib", "docs/milestone1.md"]


def refusal(unmet_file: Path = unmet.UNMET_FILE) -> list:
    """Why a release cannot be cut now (empty: it can)."""
    why = []
    rows = unmet.load(unmet_file)
    blockers = unmet.release_blockers(rows)
    if blockers:
        why.append(f"{len(blockers)} of {len(rows)} rows of spec/unmet.yaml are not shown out of reach "
                   f"(analysis, {unmet.RELEASE_ATTEMPTS} recorded attempts and the best figure):\n"
                   + "\n".join(f"  {'/'.join(unmet.row_key(r))}: {w}" for r, w in blockers)
                   + f"\n{unmet.table([r for r, _ in blockers])}")
    stale = reports.check()
    if stale:
        why.append("stale reports:\n" + "\n".join(f"  {r}: {w} ({c})" for r, w, c in stale))
    return why


def build(out: Path, unmet_file: Path = unmet.UNMET_FILE) -> tuple:
    """(ok, text): writes the bundle only when nothing refuses it."""
    why = refusal(unmet_file)
    if why:
        return False, "release refused:\n" + "\n".join(why)
    from . import runs, student
    files = sorted({p for pat in BUNDLE for p in env.REPO.glob(pat) if p.is_file()})

    def fill(work: Path) -> None:
        for f in files:
            dest = work / f.relative_to(env.REPO)
            dest.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(f, dest)
        student.build(work / "student")
    runs.build_dir(out, fill)            # built whole beside `out`, then put in its place: never half written
    return True, f"release written to {out} ({len(files)} files and the student copy)"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="igalo.release", description=__doc__.split("\n")[0])
    ap.add_argument("--out", type=Path, default=env.BUILD / "release")
    a = ap.parse_args(argv)
    ok, text = build(a.out)
    print(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
