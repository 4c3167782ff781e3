"""Benches of the clock generator and boosters (Lab 3), shared by the grader and the clk_gen datasheet.

One transient per corner: VIN ramps from 0 (the oscillator must start by itself), the four boosted outputs
drive the gates of the SC switches they will drive in Lab 4 (labs/01_sizing/given/inputs.yaml, booster.load),
and every node that a hv device touches is saved for the safe-operating-area check. The figures are read
from the waveforms: frequency, non-overlap of the phase pairs, boosted high and low levels, 10-90 % edges,
average current from VIN, and the worst terminal-pair voltage of any device.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import yaml

from . import env, ngspice, runs, soa, xsch
from .devices import op_point

LOAD_FILE = env.LABS / "01_sizing" / "given" / "inputs.yaml"
OUTS = ("P1N", "P2N", "P1P", "P2P")
INTEGRATION = [("", "1n"), (".option method=gear", "1n"), ("", "0.5n")]


def switch_load() -> list:
    return yaml.safe_load(LOAD_FILE.read_text())["booster"]["load"]


def cpar(corner, v_gate: float) -> float:
    """C_par of one booster output: the small-signal C_gg of the switch gates it drives, at the gate's level."""
    return sum(op_point(corner, vg=v_gate, vd=g["d"], vs=g["s"], vb=g["b"], w=g["w"], l=g["l"],
                        model=g["model"])["cgg"] for g in switch_load())


def netlist(sch: Path, tag: str) -> Path:
    """Netlist a schematic into a folder of its own (runs.new_dir): two graders with one tag never write one file."""
    return xsch.netlist(sch, runs.new_dir(f"netlist-{tag}"))


def crossings(t, y, thr, rising=True):
    a, b = y[:-1], y[1:]
    idx = np.nonzero((a < thr) & (b >= thr))[0] if rising else np.nonzero((a >= thr) & (b < thr))[0]
    return t[idx] + (thr - a[idx]) / (b[idx] - a[idx]) * (t[idx + 1] - t[idx])


def gaps(t, fall_a, rise_b):
    """For each falling edge of A, the time to the next rising edge of B."""
    out = []
    for tf in fall_a:
        nxt = rise_b[rise_b > tf]
        if len(nxt):
            out.append(nxt[0] - tf)
    return np.array(out)


def run(net: Path, corner, vin: float | None = None, t_stop: float = 10e-6, t_meas: float = 4e-6,
        wave: Path | None = None) -> dict:
    """The clocked bench at one corner. The waveform stays in the run's own folder (result 'wave'); wave: a path
    that also receives a copy of it (written whole: temporary file and rename)."""
    vin = corner.vin if vin is None else vin
    devs = soa.devices(net, "x1", ["vref", "vin", "0", "p1n", "p2n", "p1p", "p2p"])
    save = ["p1n", "p2n", "p1p", "p2p", "x1.ck", "vin"] + [n for n in soa.nodes_of(devs)
                                                          if n not in ("p1n", "p2n", "p1p", "p2p", "vin")]
    load = []
    for o in ("p1n", "p2n", "p1p", "p2p"):
        for k, g in enumerate(switch_load()):
            load.append(f"XL{o}{k} l{o}{k}d {o} l{o}{k}s l{o}{k}b {g['model']} w={g['w']} l={g['l']}\n"
                        f"VL{o}{k}d l{o}{k}d 0 {g['d']}\nVL{o}{k}s l{o}{k}s 0 {g['s']}\nVL{o}{k}b l{o}{k}b 0 {g['b']}")
    deck = f"""* clock generator and boosters, {corner.label()}
.include {net}
{corner.lib_lines()}
.temp {corner.temp}
VIN vin 0 PWL(0 0 1u {vin})
VREF vref 0 1.0
X1 vref vin 0 p1n p2n p1p p2p clk_gen
{chr(10).join(load)}
{{method}}
.control
tran {{step}} {t_stop} uic
let iin = -i(VIN)
meas tran iavg avg iin from={t_meas} to={t_stop}
echo IGALO iavg=$&iavg
wrdata wave.txt {' '.join(f'v({n})' for n in save)}
.endc
.end
"""
    # integration settings tried in order: a start-up with the ring oscillator and the boosters sometimes stops on
    # "timestep too small" at the bias node with one method and runs with another (seen at ff/-40 C)
    for k, (method, step) in enumerate(INTEGRATION):
        try:
            sim = ngspice.run(deck.replace("{method}", method).replace("{step}", step), "clk", expect=("iavg",),
                              hung_after=runs.HUNG_SHORT)
            r = sim.values
            break
        except ngspice.SimError as exc:
            if "did not converge" not in str(exc) or k == len(INTEGRATION) - 1:
                raise
    src = sim.rundir / "wave.txt"
    if wave is not None:
        wave = runs.write_atomic(Path(wave), src.read_bytes())
    else:
        wave = src
    d = np.atleast_2d(np.loadtxt(src))
    t = d[:, 0]
    # ngspice goes on with the control script after a failed tran: a waveform that stops short is an error, not a
    # shorter run whose figures look fine
    if not len(t) or t[-1] < t_stop * (1 - 1e-6):
        raise ngspice.SimError(f"clock bench {corner.label()}: the transient stopped at "
                               f"{t[-1] if len(t) else 0:.4g} s of {t_stop:g} s (waveform {wave})")
    col = {n: d[:, 2 * k + 1] for k, n in enumerate(save)}
    m = t >= t_meas
    thr = vin / 2
    ck_up = crossings(t[m], col["x1.ck"][m], thr)
    freq = (len(ck_up) - 1) / (ck_up[-1] - ck_up[0]) if len(ck_up) > 2 else float("nan")
    e = {o: (crossings(t[m], col[o.lower()][m], thr, True), crossings(t[m], col[o.lower()][m], thr, False))
         for o in OUTS}
    # N phases: both active high, must never be high together; P phases: active low, never low together
    g_n = np.concatenate([gaps(t, e["P1N"][1], e["P2N"][0]), gaps(t, e["P2N"][1], e["P1N"][0])])
    g_p = np.concatenate([gaps(t, e["P1P"][0], e["P2P"][1]), gaps(t, e["P2P"][0], e["P1P"][1])])
    res = {"freq": freq, "iavg": r["iavg"], "nonoverlap_n": float(g_n.min()) if len(g_n) else float("nan"),
           "nonoverlap_p": float(g_p.min()) if len(g_p) else float("nan"), "wave": str(wave)}
    for o in OUTS:
        y = col[o.lower()][m]
        hi, lo = float(np.percentile(y, 99)), float(np.percentile(y, 1))
        res[f"high_{o}"], res[f"low_{o}"] = hi, lo
        r10, r90 = lo + 0.1 * (hi - lo), lo + 0.9 * (hi - lo)
        up10, up90 = crossings(t[m], y, r10), crossings(t[m], y, r90)
        dn90, dn10 = crossings(t[m], y, r90, False), crossings(t[m], y, r10, False)
        res[f"rise_{o}"] = float(np.median([b - a for a in up10 for b in up90[up90 > a][:1]])) if len(up10) else float("nan")
        res[f"fall_{o}"] = float(np.median([b - a for a in dn90 for b in dn10[dn10 > a][:1]])) if len(dn90) else float("nan")
    res["high"] = min(res[f"high_{o}"] for o in OUTS)
    res["low"] = max(res[f"low_{o}"] for o in OUTS)
    worst = soa.check(devs, d, save)
    res["soa_worst"] = worst[0]
    return res
