"""Generate the student copy of every built lab from its reference (nbgrader style).

Solution regions in reference files are fenced by lines `# BEGIN SOLUTION` and `# END SOLUTION`; each region is
replaced by `raise NotImplementedError(...)` at the same indentation. Unbalanced or nested markers are an error.
The copy holds the lab README, the given files and the stripped reference: never the grader, the faults or any
solution text.   python -m igalo.student --out build/student
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
from pathlib import Path

from . import env, grading, runs

BEGIN = re.compile(r"^(\s*)(?:[#*]|//) BEGIN SOLUTION\s*$")   # // : Verilog-A (Lab 6)
END = re.compile(r"^\s*(?:[#*]|//) END SOLUTION\s*$")
PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.I)


class MarkerError(ValueError):
    pass


def strip(text: str, name: str = "<text>") -> str:
    """Python regions become `raise NotImplementedError`; SPICE/xschem regions keep each `.param` name with the
    value TODO (the deck then stops on an undefined TODO until the student sizes it)."""
    spice = not name.endswith(".py")
    out, inside, indent = [], False, ""
    for n, line in enumerate(text.splitlines(keepends=True), 1):
        b, e = BEGIN.match(line), END.match(line)
        if b:
            if inside:
                raise MarkerError(f"{name}:{n}: BEGIN SOLUTION inside a solution region")
            inside, indent = True, b.group(1)
            if name.endswith((".va", ".yaml")):        # Lab 6: Verilog-A and YAML keep their comment style
                out.append(f"{indent}{'//' if name.endswith('.va') else '#'} TODO: your part here\n")
            else:
                out.append(f"{indent}* TODO: give every parameter a value\n" if spice
                           else f'{indent}raise NotImplementedError("your code here")\n')
        elif e:
            if not inside:
                raise MarkerError(f"{name}:{n}: END SOLUTION without BEGIN")
            inside = False
        elif not inside:
            out.append(line)
        elif spice and PARAM.match(line):
            names = [kv.split("=")[0] for kv in PARAM.match(line).group(1).split()]
            out.append(".param " + " ".join(f"{k}=TODO" for k in names) + "\n")
    if inside:
        raise MarkerError(f"{name}: BEGIN SOLUTION never closed")
    return "".join(out)


def build(out: Path) -> list[Path]:
    """The student copy of every lab into `out`, built whole beside it and then put in its place
    (runs.build_dir): a reader never sees a half-written copy, and two builds never write one folder."""
    out = runs.build_dir(out, _build_into)
    return [out / lab.name for lab in sorted(p for p in env.LABS.iterdir() if p.is_dir())]


def _build_into(out: Path) -> list[Path]:
    made = []
    for lab in sorted(p for p in env.LABS.iterdir() if p.is_dir()):
        dest = out / lab.name
        dest.mkdir(parents=True)
        shutil.copy(lab / "README.md", dest / "README.md")
        for f in grading.lab_config(lab)["given"]:
            shutil.copy(f, dest / f.name)
        if grading.lab_built(lab):
            cfg = grading.lab_config(lab)
            for name in cfg["files"]:
                f = cfg["reference"] / name
                if f.suffix in (".py", ".sp", ".spice", ".sch", ".tcl", ".va", ".yaml"):
                    (dest / f.name).write_text(strip(f.read_text(), str(f)))
                else:
                    shutil.copy(f, dest / f.name)
        made.append(dest)
    return made


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="igalo.student")
    ap.add_argument("--out", type=Path, default=env.BUILD / "student")
    a = ap.parse_args(argv)
    for d in build(a.out):
        print(f"student copy: {d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
