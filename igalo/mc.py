"""Mismatch Monte Carlo with fixed seeds, split over the cores.

The kit draws mismatch parameters when the netlist is parsed (the `_mismatch` sections of cornerMOSlv/MOShv/
RES/CAP). So each sample is: `setseed S`, `reset` (re-parse, new draw), the analysis, the measurements. Sample k
uses seed base_seed + k (spec/corners.yaml), so a run is byte-for-byte repeatable and sample k is the same sample
whichever process runs it. The seeds are cut into one chunk per job; each chunk is one ngspice process.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

from . import corners as _corners
from . import env, ngspice, runs


def seeds(n: int | None = None, long: bool = False) -> list[int]:
    s = _corners.mc_settings()
    n = n if n is not None else (s["runs_long"] if long else s["runs_ci"])
    return [s["base_seed"] + k for k in range(n)]


def _chunk_deck(netlist: str, analysis: str, measures: dict, chunk: list[int]) -> str:
    body = []
    for sd in chunk:
        body.append(f"setseed {sd}\nreset\n{analysis}")
        for name, expr in measures.items():
            body.append(f"let igv = {expr}\necho IGALO s{sd}_{name}=$&igv")
        body.append("destroy all")
    return f"{netlist}\n.control\n" + "\n".join(body) + "\n.endc\n.end\n"


def run(netlist: str, analysis: str, measures: dict, seed_list: list[int], jobs: int | None = None,
        name: str = "mc", hung_after: float = runs.HUNG_SHORT) -> dict:
    """Run the mismatch Monte Carlo. `netlist` must include the corner's `_mismatch` libraries (see
    Corner.with_mismatch); `analysis` is ngspice control text (e.g. 'op'); `measures` maps a result name to an
    ngspice vector expression evaluated after the analysis. Returns {name: [value per seed, in seed order]}.
    Each chunk is one ngspice run in its own folder, holding one simulator slot (runs.slots bounds them machine-wide);
    hung_after: the watchdog of a hung chunk (runs.Hung), never a verdict."""
    jobs = max(1, min(jobs or env.jobs(), len(seed_list)))      # JOBS (the Makefile sets it), else every core
    chunks = [seed_list[k::jobs] for k in range(jobs)]

    def one(chunk):
        deck = _chunk_deck(netlist, analysis, measures, chunk)
        expect = tuple(f"s{sd}_{m}" for sd in chunk for m in measures)
        return ngspice.run(deck, f"{name}", expect=expect, hung_after=hung_after).values

    merged = {}
    with ThreadPoolExecutor(jobs) as ex:
        for vals in ex.map(one, chunks):
            merged.update(vals)
    return {m: [merged[f"s{sd}_{m}"] for sd in seed_list] for m in measures}


def main(argv=None) -> int:
    """`make mc`: the long-form Monte Carlo of every offset-sensitive figure built so far."""
    import argparse
    import statistics

    from . import corners as c
    from .devices import pair_offset_mc
    ap = argparse.ArgumentParser(prog="igalo.mc")
    ap.add_argument("--long", action="store_true", help="runs_long samples instead of runs_ci")
    a = ap.parse_args(argv)
    sl = seeds(long=a.long)
    for cn in c.corner_set("short"):
        v = pair_offset_mc(cn, sl)
        print(f"hv NMOS pair 10/2 um offset, {cn.label()}: {len(v)} runs, seeds {sl[0]}..{sl[-1]}: "
              f"mean {statistics.fmean(v) * 1e3:+.3f} mV, sigma {statistics.stdev(v) * 1e3:.3f} mV, "
              f"worst {max(v, key=abs) * 1e3:+.3f} mV")
    # the SRAM bitcell (Lab 8): hold/read SNM, write-trip and retention voltage over the same seeds
    from . import sram, sram_char
    ch = sram_char.characterize(sram.NETLIST.read_text(), long=a.long, seeds=sl, tag="mc-sram")
    print(sram_char.report(ch))
    vs = sram_char.judge(ch)
    for v in vs:
        print(f"[{'PASS' if v.passed else 'FAIL'}] SRAM bitcell {v.id}: {v.message}")
    return 0 if all(v.passed for v in vs) else 1


if __name__ == "__main__":
    import sys
    sys.exit(main())
