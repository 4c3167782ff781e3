"""Committed reports that cannot go stale (issue 17).

Every generated report and view that is committed records, in one stamp line, a short digest of the files it was
generated from (the schematics, layout generators, spec files and bench code it depends on: REPORTS below) and a
digest of its own body. `check()` recomputes both: a report whose inputs changed since it was written is stale,
one whose body changed was edited by hand; each is named with the command that regenerates it.

  python -m igalo.reports check          every registered report fresh? (exit 1 otherwise, naming each)
  python -m igalo.reports list           the reports, their inputs' digests and commands
  python -m igalo.reports stamp FILE     stamp a hand-kept report (kind 'hand'): refused unless every figure it
                                         quotes equals the verdict it names in the generated report it quotes

A hand-kept report marks each figure it takes from a generated report with a tag right after the number:
  **481 mV**<!-- quote blocks/sram16x16/docs/sram16x16_cell_datasheet.md sram16x16/hold_snm/tt@1.2V/schematic -->
(the report and the verdict key: block/figure/corner/view of that report's verdict section). `quote_problems`
compares each printed number, to the digits printed, with the verdict's value; `stamp` refuses and `state` calls
the report stale while one differs, names a verdict the report lacks, or the report quotes nothing. Figures of a
hand report that no generated verdict holds name the run that made them in the text.

Generators write through `write(path, text)`, which stamps. CACE writes two summaries of its own per block; the
datasheet step stamps them after the run (`stamp_file`). The stamp is the file's last line:
  markdown  <!-- igalo-digest inputs=0123456789ab body=0123456789ab -->
  Liberty   /* igalo-digest inputs=... body=... */
  LEF, YAML # igalo-digest inputs=... body=...
"""
from __future__ import annotations

import argparse
import hashlib
import re
import sys
from pathlib import Path

from . import env

# --------------------------------------------------------------------------------------- inputs by subject
SPEC = ["spec/ldo.yaml", "spec/corners.yaml", "igalo/spec.py", "igalo/corners.py", "igalo/verdicts.py"]
SCH = {b: [f"blocks/{b}/xschem/*.sch", f"blocks/{b}/xschem/*.sym"]
       for b in ("ldo_pass", "ea_miller", "clk_gen", "clk_booster", "sc_shifter", "ldo_nmos_db")}
REG_SCH = [p for b in SCH for p in SCH[b]] + ["igalo/xsch.py"]
LAYOUT = ["igalo/lygen.py", "igalo/lycells.py", "igalo/lytech.py", "igalo/lypins.py", "igalo/layout.py",
          "spec/layout_tech.yaml", "blocks/*/layout/*.py"]
PEX = ["igalo/pex.py", "igalo/pexcouple.py"]
REG_BENCH = ["igalo/reg_benches.py", "igalo/ldo_benches.py", "igalo/mc.py", "labs/04_regulator/grader/checks.py"]
SRAM = ["blocks/sram16x16/netlist/*", "spec/sram.yaml", "igalo/sram.py"]
MODEL = ["blocks/ldo_nmos_db/model/*.va", "blocks/ldo_nmos_db/model/ldo_nmos_db_params.yaml",
         "blocks/ldo_nmos_db/model/transistor_results.json", "igalo/ldo_model.py"]
CACE = ["igalo/cacerun.py", "igalo/datasheets.py"]
DS = "blocks/{b}/docs/{b}_datasheet.md"

# report -> (kind, inputs, command). kind: 'gen' (written by its command), 'hand' (kept by hand; stamped only
# while every figure it quotes equals the verdict it names: quote_problems)
REPORTS = {
    "docs/milestone1.md": ("gen", SPEC + ["analysis/milestone1.py", "labs/01_sizing/reference/*",
                                          "labs/01_sizing/given/*", "igalo/devices.py", "igalo/mc.py"],
                           "make datasheets (python -m igalo.datasheets --only milestone1)"),
    DS.format(b="ldo_pass"): ("gen", SPEC + CACE + SCH["ldo_pass"] + ["blocks/ldo_pass/cace/**/*"],
                              "make datasheets"),
    "blocks/ldo_pass/docs/ldo_pass.md": ("gen", SPEC + CACE + SCH["ldo_pass"] + ["blocks/ldo_pass/cace/**/*"],
                                         "make datasheets"),
    "blocks/ldo_pass/docs/ldo_pass_schematic.md": ("gen", SPEC + CACE + SCH["ldo_pass"]
                                                   + ["blocks/ldo_pass/cace/**/*"], "make datasheets"),
    DS.format(b="ea_miller"): ("gen", SPEC + CACE + SCH["ea_miller"] + SCH["ldo_pass"]
                               + ["blocks/ea_miller/cace/**/*", "igalo/ldo_benches.py", "igalo/mc.py"],
                               "make datasheets"),
    "blocks/ea_miller/docs/ea_miller.md": ("gen", SPEC + CACE + SCH["ea_miller"] + SCH["ldo_pass"]
                                           + ["blocks/ea_miller/cace/**/*"], "make datasheets"),
    "blocks/ea_miller/docs/ea_miller_schematic.md": ("gen", SPEC + CACE + SCH["ea_miller"] + SCH["ldo_pass"]
                                                     + ["blocks/ea_miller/cace/**/*"], "make datasheets"),
    DS.format(b="clk_gen"): ("gen", SPEC + SCH["clk_gen"] + SCH["clk_booster"]
                             + ["igalo/clk_benches.py", "igalo/soa.py", "igalo/datasheets.py", "igalo/clk_post.py",
                                "labs/03_clock_booster/grader/checks.py", "labs/03_clock_booster/given/inputs.yaml"],
                             "make datasheets (python -m igalo.datasheets --only clk_gen)"),
    DS.format(b="ldo_nmos_db"): ("gen", SPEC + REG_SCH + REG_BENCH + LAYOUT + MODEL
                                 + ["igalo/datasheets.py", "igalo/views.py", "blocks/ldo_nmos_db/views/*",
                                    "blocks/ldo_nmos_db/docs/postlayout.md"], "make datasheets"),
    "blocks/ldo_nmos_db/docs/postlayout.md": ("gen", SPEC + REG_SCH + REG_BENCH + LAYOUT + PEX
                                              + ["igalo/postlayout.py", "igalo/datasheets.py"],
                                              "make postlayout-long (python -m igalo.postlayout --clocked a)"),
    "blocks/clk_gen/docs/clk_gen_postlayout.md": ("gen", SPEC + SCH["clk_gen"] + SCH["clk_booster"] + LAYOUT
                                                  + PEX + ["igalo/clk_post.py", "igalo/clk_benches.py",
                                                           "igalo/soa.py", "labs/03_clock_booster/grader/checks.py",
                                                           "labs/03_clock_booster/given/inputs.yaml",
                                                           "labs/01_sizing/given/inputs.yaml"],
                                                  "python -m igalo.clk_post"),
    "blocks/ldo_nmos_db/views/ldo_nmos_db.lef": ("gen", LAYOUT + REG_SCH + ["igalo/views.py", "blocks/ldo_nmos_db/views/pins.yaml",
                                                                  "blocks/ldo_nmos_db/xschem/ldo_nmos_db.sym"],
                                                 "make views"),
    "blocks/ldo_nmos_db/docs/ldo_nmos_db_model.md": ("gen", SPEC + REG_SCH + REG_BENCH[:3] + MODEL,
                                                     "make model (make model-compare: the comparison only)"),
    "blocks/sram16x16/docs/sram16x16_cell_datasheet.md": ("gen", SPEC + SRAM + ["igalo/sram_char.py", "igalo/mc.py",
                                                                                "labs/08_sram_characterization/reference/*"],
                                                          "make sram-char"),
    **{r: ("gen", SPEC + SRAM + ["igalo/sram_lib.py", "igalo/sram_char.py"],
           "python -m igalo.sram_lib write (from build/sram_lib results; make sram-lib characterizes anew)")
       for r in ("blocks/sram16x16/docs/sram16x16_liberty.md", "blocks/sram16x16/lib/sram16x16_tt.lib",
                 "blocks/sram16x16/lib/sram16x16_ss_hot_vmin.lib", "blocks/sram16x16/lib/sram16x16_ff_cold_vmax.lib")},
    "blocks/sram16x16/docs/characterization.md": ("hand", ["blocks/sram16x16/docs/sram16x16_cell_datasheet.md",
                                                           "blocks/sram16x16/docs/sram16x16_liberty.md"],
                                                  "correct what quote_problems names, then python -m igalo.reports "
                                                  "stamp FILE"),
    "docs/lab10_hybrid_report.md": ("gen", SPEC + ["igalo/hybrid.py", "igalo/devices.py",
                                                   "labs/10_hybrid_regulator/reference/*",
                                                   "labs/10_hybrid_regulator/given/*",
                                                   "tests/fixtures/kose_hybrid_tables.yaml",
                                                   DS.format(b="ldo_nmos_db"), "blocks/ldo_nmos_db/docs/postlayout.md"],
                                    "python -m igalo.hybrid report"),
    "blocks/sram16x16/docs/sram16x16_long.md": ("gen", SPEC + SRAM, "make sram-long; without simulating: "
                                                "python -m igalo.sram long-report (stale rows become not measured)"),
}

# the reports that hold figures against limits: each carries a verdicts section (igalo/verdicts.py), which CI reads
# into its ledger once the report is known to be fresh (their figures come from runs too long for CI)
WITH_VERDICTS = (DS.format(b="ldo_pass"), DS.format(b="ea_miller"), DS.format(b="clk_gen"),
                 DS.format(b="ldo_nmos_db"), "blocks/ldo_nmos_db/docs/postlayout.md",
                 "blocks/clk_gen/docs/clk_gen_postlayout.md", "blocks/ldo_nmos_db/docs/ldo_nmos_db_model.md",
                 "blocks/sram16x16/docs/sram16x16_cell_datasheet.md", "blocks/sram16x16/docs/sram16x16_liberty.md")

_STAMP = re.compile(r"^(?:<!--|/\*|#) igalo-digest inputs=([0-9a-f]{12}) body=([0-9a-f]{12})(?: -->| \*/)?$")


class StaleReport(RuntimeError):
    pass


QUOTE = re.compile(r"<!-- quote (\S+) (\S+) -->")
_PRINTED = re.compile(r"([-−]?\d+(?:\.\d+)?)\s*(mV|V|ps|ns|µs|us|s|pJ|fJ|nW|µW|uW|mW|fF|pF|dB|mA|µA|uA|A|%)?\**\s*$")
_SCALE = {"mV": 1e-3, "V": 1.0, "ps": 1e-12, "ns": 1e-9, "µs": 1e-6, "us": 1e-6, "s": 1.0, "pJ": 1e-12,
          "fJ": 1e-15, "nW": 1e-9, "µW": 1e-6, "uW": 1e-6, "mW": 1e-3, "fF": 1e-15, "pF": 1e-12, "dB": 1.0,
          "mA": 1e-3, "µA": 1e-6, "uA": 1e-6, "A": 1.0, "%": 1e-2, None: 1.0}


def quotes(text: str) -> list:
    """[(printed, value in SI, tolerance: half the last printed digit, report, key)] of every quote tag; a tag
    with no number right before it is an error."""
    out = []
    for m in QUOTE.finditer(text):
        before = text[max(0, m.start() - 40):m.start()]
        n = _PRINTED.search(before)
        if not n:
            raise ValueError(f"quote tag {m.group(0)!r} follows no number with a unit: ...{before!r}")
        digits = n.group(1).replace("−", "-")
        dec = len(digits.split(".")[1]) if "." in digits else 0
        scale = _SCALE[n.group(2)]
        out.append((n.group(0).strip("* "), float(digits) * scale, 0.5 * 10 ** -dec * scale, m.group(1),
                    m.group(2)))
    return out


def quote_problems(report: str) -> list:
    """Why the figures a hand report quotes are not those of the reports it names (empty: every one matches)."""
    from . import verdicts
    try:
        qs = quotes((env.REPO / report).read_text())
    except ValueError as exc:
        return [str(exc)]
    if not qs:
        return [f"{report} quotes no figure (a hand report marks each figure it takes from a generated one)"]
    out, cache = [], {}
    for printed, val, tol, src, key in qs:
        if src not in cache:
            try:
                cache[src] = {verdicts.key_str(v.key()): v for v in
                              verdicts.parse_section((env.REPO / src).read_text(), src)}
            except (OSError, ValueError) as exc:
                cache[src] = exc
        got = cache[src]
        if isinstance(got, Exception):
            out.append(f"{printed}: {src} cannot be read: {got}")
        elif key not in got:
            out.append(f"{printed}: {src} has no verdict {key}")
        elif not got[key].measured:
            out.append(f"{printed}: {key} is not measured in {src}")
        elif abs(got[key].value - val) > tol * (1 + 1e-9):
            out.append(f"{printed}: {key} is {got[key].value:.6g} in {src}")
    return out


def _rel(path) -> str:
    p = Path(path).resolve()
    return str(p.relative_to(env.REPO)) if p.is_relative_to(env.REPO) else str(path)


def input_files(report: str) -> list:
    """The files behind one report (globs resolved, sorted; the report itself never counts)."""
    kind, pats, _ = REPORTS[report]
    files = set()
    for pat in pats:
        hits = [p for p in env.REPO.glob(pat) if p.is_file() and "__pycache__" not in p.parts]
        if not hits:
            raise FileNotFoundError(f"{report}: input {pat!r} matches no file")
        files.update(hits)
    return sorted(f for f in files if _rel(f) != report)


def inputs_digest(report: str) -> str:
    h = hashlib.sha256()
    for f in input_files(report):
        h.update(_rel(f).encode() + b"\0" + f.read_bytes().replace(b"\r\n", b"\n") + b"\0")
    return h.hexdigest()[:12]


def _body_digest(body: str) -> str:
    return hashlib.sha256(body.encode()).hexdigest()[:12]


def _stamp_line(report: str, inputs: str, body: str) -> str:
    s = f"igalo-digest inputs={inputs} body={body}"
    if report.endswith(".md"):
        return f"<!-- {s} -->"
    if report.endswith(".lib"):
        return f"/* {s} */"
    return f"# {s}"


def split(text: str) -> tuple:
    """(body, (inputs, body digest) or None)."""
    lines = text.rstrip("\n").split("\n")
    m = _STAMP.match(lines[-1]) if lines else None
    if not m:
        return text, None
    return "\n".join(lines[:-1]) + "\n", (m.group(1), m.group(2))


def stamped(report: str, text: str) -> str:
    body, _ = split(text)
    body = body if body.endswith("\n") else body + "\n"
    return body + _stamp_line(report, inputs_digest(report), _body_digest(body)) + "\n"


def write(path, text: str) -> Path:
    """Write a registered report with its stamp."""
    path = Path(path)
    rel = _rel(path)
    if rel not in REPORTS:
        raise KeyError(f"{rel} is not a registered report (igalo/reports.py REPORTS)")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(stamped(rel, text))
    return path


def stamp_file(path) -> Path:
    path = Path(path)
    return write(path, path.read_text())


def state(report: str) -> str:
    """'fresh', or why not."""
    path = env.REPO / report
    if not path.exists():
        return "missing"
    body, st = split(path.read_text())
    if st is None:
        return "no digest stamp"
    if _body_digest(body) != st[1]:
        return "edited after it was generated (body digest differs)"
    now = inputs_digest(report)
    if now != st[0]:
        return f"stale: its inputs changed (stamped {st[0]}, now {now})"
    if REPORTS[report][0] == "hand":
        bad = quote_problems(report)
        if bad:
            return "a quoted figure is not its report's: " + "; ".join(bad)
    return "fresh"


def check(reports=None) -> list:
    """[(report, why, command)] of every report that is not fresh."""
    out = []
    for rep in reports or REPORTS:
        s = state(rep)
        if s != "fresh":
            out.append((rep, s, REPORTS[rep][2]))
    return out


def report_verdicts(report: str) -> list:
    """The verdicts a committed report holds (its section; an error if it has none), marked as read from a report
    (unmet.from_report): they were measured when the report was generated, not by this run."""
    from . import unmet, verdicts
    return unmet.from_report(verdicts.parse_section((env.REPO / report).read_text(), report), report)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="igalo.reports", description=__doc__.split("\n")[0])
    ap.add_argument("what", choices=["check", "list", "stamp"])
    ap.add_argument("files", nargs="*")
    a = ap.parse_args(argv)
    if a.what == "list":
        for rep, (kind, _, cmd) in REPORTS.items():
            print(f"{rep}: {kind}, inputs {inputs_digest(rep)} ({len(input_files(rep))} files), {state(rep)}; {cmd}")
        return 0
    if a.what == "stamp":
        for f in a.files:
            rel = _rel(f)
            if REPORTS.get(rel, ("",))[0] != "hand":
                print(f"{rel}: only a hand-kept report is stamped by hand; regenerate the others")
                return 1
            bad = quote_problems(rel)
            if bad:
                print(f"{rel}: not stamped, its quoted figures are not those of the reports it names:\n  "
                      + "\n  ".join(bad))
                return 1
            stamp_file(env.REPO / rel)
            print(f"stamped {rel}")
        return 0
    bad = check()
    for rep, why, cmd in bad:
        print(f"STALE {rep}: {why}; regenerate with: {cmd}")
    print(f"{len(REPORTS) - len(bad)} of {len(REPORTS)} reports fresh")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
