"""Grader runner and planted-fault runner, shared by every lab.

  python -m igalo.grading grade NN [--submission DIR]   grade the reference (default) or a student copy
  python -m igalo.grading faults NN                      plant every fault of lab NN and require each to fail
                                                         the grader for its stated reason

A lab's grader is labs/NN_*/grader/checks.py with `run_checks(submission: Path) -> list[Check]`. Its planted
faults are labs/NN_*/faults/faults.yaml: each fault names the file it edits, the exact text it replaces (which
must occur once), the replacement, and `expect`: the check ids that must fail. A fault is caught only when
every expected check fails; other checks failing too is reported but allowed (one wrong number often breaks
two figures). Exit codes: 0 pass / all caught, 1 fail / a fault slipped through, 2 lab not built yet.

Every graded copy (the prepared reference, a planted fault) is a folder of its own (igalo/runs.py: never shared
by two grades running at once). A run the watchdog ended (runs.Hung) is an error of the run, never a FAIL of
the submission: it is let through. Times are printed only: no verdict reads them.
"""
from __future__ import annotations

import argparse
import importlib.util
import json
import shutil
import sys
import time
import traceback
from dataclasses import asdict, dataclass, field
from pathlib import Path

import yaml

from . import env, runs, verdicts


@dataclass
class Check:
    id: str
    passed: bool
    message: str
    figures: dict = field(default_factory=dict)

    def line(self) -> str:
        return f"[{'PASS' if self.passed else 'FAIL'}] {self.id}: {self.message}"


def lab_dir(nn: str) -> Path:
    hits = sorted(env.LABS.glob(f"{int(nn):02d}_*"))
    if not hits:
        raise SystemExit(f"no lab {nn} under {env.LABS}")
    return hits[0]


def lab_config(lab: Path) -> dict:
    """labs/NN_*/lab.yaml (optional): `reference` (folder of the hidden solution, relative to the lab; default
    reference/) and `files` (the files of a submission; default every file of the reference folder)."""
    f = lab / "lab.yaml"
    cfg = yaml.safe_load(f.read_text()) if f.exists() else {}
    ref = (lab / cfg.get("reference", "reference")).resolve()
    # files: paths relative to the reference folder; a submission holds them flat, by file name
    files = cfg.get("files") or sorted(p.name for p in ref.iterdir() if p.is_file()) if ref.is_dir() else []
    # carried: submission files that an earlier lab already solved (no solution region of this lab in them)
    carried = list(cfg.get("carried", []))
    given = [(lab / g).resolve() for g in cfg.get("given", [])]
    if (lab / "given").is_dir():
        given += sorted(p for p in (lab / "given").iterdir() if p.is_file())
    return {"reference": ref, "files": files + carried, "carried": carried, "given": given}


def lab_built(lab: Path) -> bool:
    return (lab / "grader" / "checks.py").exists() and lab_config(lab)["reference"].is_dir()


def _load_grader(lab: Path):
    path = lab / "grader" / "checks.py"
    spec = importlib.util.spec_from_file_location(f"igalo_grader_{lab.name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def with_given(lab: Path, sub: Path) -> Path:
    """A lab's given files (labs/NN_*/given/: design inputs, stimuli) belong beside every submission; a file the
    submission already carries is kept (a student may revise a design input and must then justify it)."""
    for f in lab_config(lab)["given"]:
        if not (sub / f.name).exists():
            shutil.copy(f, sub / f.name)
    return sub


def prepared_reference(nn: str) -> Path:
    """A runnable copy of lab NN's reference with its given files beside it, in a new folder of its own
    (build/runs/grade-NN_*-reference-*): the reference folder itself never receives copies, and two grades of the
    reference at once never share one."""
    lab = lab_dir(nn)
    return with_given(lab, _copy_ref(lab, runs.new_dir(f"grade-{lab.name}-reference")))


def load_module(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


def grade(nn: str, submission: Path | None = None, quiet: bool = False, scope: dict | None = None) -> list[Check]:
    """scope: passed to the grader's run_checks (a fault's `scope` in faults.yaml: the benches and corners that
    catch it, so that the planted-fault runs fit the CI budget); graders without one ignore it."""
    lab = lab_dir(nn)
    reference = submission is None
    if reference:
        submission = prepared_reference(nn)
    submission = with_given(lab, Path(submission).resolve())
    grader = _load_grader(lab)
    try:
        checks = grader.run_checks(submission, scope=scope) if scope else grader.run_checks(submission)
    except runs.Hung:         # the machine or a tool hung: an error of this run, not a verdict on the submission
        raise
    except Exception as exc:  # a submission that crashes is a failing submission, with the reason
        checks = [Check("runs", False, f"the submission raised {type(exc).__name__}: {exc}\n"
                        + "".join(traceback.format_exc(limit=3)))]
    if not quiet:
        for c in checks:
            print(c.line())
    if reference:   # the reference's verdicts go to this run's ledger (igalo/verdicts.py); a fault's never do
        verdicts.record(verdicts.from_checks(checks, lab.name, "reference", "ci-scope" if scope else "all",
                                             f"grade-{lab.name[:2]}"))
    return checks


def _copy_ref(lab: Path, dest: Path) -> Path:
    """The submission files of the lab's reference, copied to dest (a folder of the caller's, emptied first when
    it holds files)."""
    cfg = lab_config(lab)
    if dest.exists() and any(dest.iterdir()):
        shutil.rmtree(dest)
    dest.mkdir(parents=True, exist_ok=True)
    for name in cfg["files"]:
        shutil.copy(cfg["reference"] / name, dest / Path(name).name)
    return dest


def plant(lab: Path, fault: dict, dest: Path) -> Path:
    """Copy the reference to dest and apply one fault's text edits (`find`/`replace`, or a list under `edits`);
    each edit must match exactly once."""
    _copy_ref(lab, dest)
    target = dest / fault["file"]
    text = target.read_text()
    for e in fault.get("edits") or [{"find": fault["find"], "replace": fault["replace"]}]:
        n = text.count(e["find"])
        if n != 1:
            raise ValueError(f"fault {fault['name']}: text to replace occurs {n} times in {fault['file']}, not once")
        text = text.replace(e["find"], e["replace"])
    target.write_text(text)
    return dest


def load_faults(nn: str) -> list:
    return yaml.safe_load((lab_dir(nn) / "faults" / "faults.yaml").read_text())["faults"]


def run_fault(nn: str, fault: dict, dest: Path | None = None) -> list[Check]:
    """Plant one fault in a copy of the reference (at dest, the caller's folder; default a new folder of its own,
    build/runs/fault-NN_*-<fault>-*) and grade it."""
    lab = lab_dir(nn)
    dest = Path(dest) if dest is not None else runs.new_dir(f"fault-{lab.name}-{fault['name']}")
    return grade(nn, plant(lab, fault, dest), quiet=True, scope=fault.get("scope"))


def faults(nn: str) -> bool:
    lab = lab_dir(nn)
    planted = load_faults(nn)
    if not planted:
        # nothing planted proves nothing: `make faults-NN` must not pass on an empty list
        print(f"lab {lab.name}: no planted fault in faults/faults.yaml, so nothing shows the grader can fail")
        return False
    all_caught = True
    results = []
    for fault in planted:
        t0 = time.time()
        checks = run_fault(nn, fault)
        failed = {c.id for c in checks if not c.passed}
        expected = set(fault["expect"])
        caught = expected <= failed and bool(expected)
        all_caught &= caught
        print(f"{'CAUGHT ' if caught else 'MISSED '} {fault['name']}: {fault['why']} "
              f"({time.time() - t0:.1f} s)")
        for c in checks:
            if not c.passed:
                tag = "expected" if c.id in expected else "also"
                print(f"    {tag}: {c.line()}")
        for e in sorted(expected - failed):
            print(f"    NOT FAILED (expected): {e}")
        results.append({"fault": fault["name"], "caught": caught, "failed": sorted(failed),
                        "expect": sorted(expected)})
    runs.write_atomic(env.BUILD / "grades" / f"faults-{lab.name}.json", json.dumps(results, indent=1))
    return all_caught


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="igalo.grading")
    ap.add_argument("what", choices=["grade", "faults"])
    ap.add_argument("lab")
    ap.add_argument("--submission", type=Path)
    a = ap.parse_args(argv)
    lab = lab_dir(a.lab)
    if not lab_built(lab):
        print(f"lab {lab.name}: not built yet ({(lab / 'README.md').name} says which issue builds it); "
              "nothing to grade")
        return 2
    if a.what == "grade":
        checks = grade(a.lab, a.submission)
        runs.write_atomic(env.BUILD / "grades" / f"grade-{lab.name}.json",
                          json.dumps([asdict(c) for c in checks], indent=1, default=str))
        ok = bool(checks) and all(c.passed for c in checks)
        print(f"lab {lab.name}: {'PASS' if ok else 'FAIL'} "
              f"({sum(c.passed for c in checks)}/{len(checks)} checks)")
        return 0 if ok else 1
    return 0 if faults(a.lab) else 1


if __name__ == "__main__":
    sys.exit(main())
