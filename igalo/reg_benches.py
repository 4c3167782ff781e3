"""Benches of the whole regulator `ldo_nmos_db` (Lab 4), shared by the Lab 4 grader and the datasheet.

Two kinds of bench, with the reason:
- Clocked transients of the block exactly as drawn (oscillator, boosters, switches running): start-up from VIN = 0
  with C_S discharged, t_s of the voltage across C_S, clock ripple, quiescent current with clocking, load step,
  line step and PSRR. PSRR is a transient: a small tone on VIN and its amplitude at VOUT by a least-squares
  tone fit over whole periods (the single-bin DFT with the slow drift of C_S removed). At 1 MHz the tone sits next to the clock (0.99-1.34 MHz), so each PSRR run
  is made twice with the 1 MHz tone in opposite phase: the difference holds the tone's response and cancels the
  clock's own ripple, the sum holds the 10 kHz tone and the ripple.
- Quasi-static benches for DC curves, loop gain and Monte Carlo: an AC analysis of a clocked circuit has no
  meaning and the ring oscillator has no DC operating point. After start-up C_S is a battery of V_B charged
  through the SC resistor R_eq = T_S / C_R (eq. 12), so a copy of the netlist (bench side, never the block)
  holds phase 1 (S1, S2 on, S3, S4 open: C_R on V_B, off the loop) and puts V_B (the block's own VB node) in series with R_eq across
  C_S. The loop gain is then that of the running regulator above f = 1 / (2 pi R_eq C_S) ~ 13 kHz. The copy also
  breaks the wire to the pass device's gate, where the Lab 2 probe (double injection) goes: every feedback
  path (divider into FB, the amplifier's fast path FF from VOUT) crosses it.
  The clocked transients check the quasi-static DC values: VOUT and Iq there are the clocked ones.
The benches rely on the net and cell names of the interface (labs/04_regulator/README.md): H, G, VB and the
instances of ldo_pass and clk_gen.
"""
from __future__ import annotations

import hashlib
import io
import re
from pathlib import Path

import numpy as np
import yaml

from . import env, mc, ngspice, runs, spec, xsch
from .ldo_benches import double_injection, loop_measures, settle_time, ugf_pm

REG_SCH = env.REPO / "blocks" / "ldo_nmos_db" / "xschem" / "ldo_nmos_db.sch"
INPUTS = env.LABS / "01_sizing" / "given" / "inputs.yaml"
CMIM_AREA, CMIM_PERIM = 1.5e-3, 40e-12     # kit cap_cmim: F/m^2 and F/m (capacitors_mod.lib, typical)


def clock_period() -> float:
    return float(yaml.safe_load(INPUTS.read_text())["shift"]["clock_period"])


def netlist(sch: Path, tag: str) -> Path:
    """Netlist a schematic into a folder of its own (runs.new_dir): two graders with one tag never write one file.
    The clocked cache key (_digest) reads the netlist's circuit lines, never its path."""
    return xsch.netlist(sch, runs.new_dir(f"netlist-{tag}"))


# ---------------------------------------------------------------------------------------------------- netlist
def _subckt(text: str, name: str) -> tuple[int, int]:
    lines = text.splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.lower().startswith(f".subckt {name.lower()} "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return start, end


def _params(text: str) -> dict:
    out = {}
    for m in re.finditer(r"^\.param\s+(.*)$", text, re.M | re.I):
        for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", m.group(1)):
            out[k.upper()] = v
    return out


def _value(v: str, params: dict) -> float:
    v = params.get(v.upper(), v)
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", v.strip(), re.I)
    if not m:
        raise ValueError(f"cannot read the value {v!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1}
    return float(m.group(1)) * scale[m.group(2).lower() if m.group(2) else None]


def capacitor(net: Path, cell: str, nodes: tuple[str, str]) -> float:
    """Capacitance of the cap_cmim between two nets of a cell (sum of all found), from its w and l."""
    text = Path(net).read_text()
    s, e = _subckt(text, cell)
    body = "\n".join(text.splitlines()[s:e])
    params = _params(body)
    want = {n.lower() for n in nodes}
    total = 0.0
    for ln in body.splitlines():
        tok = ln.split()
        if len(tok) > 3 and tok[0][0] in "xX" and "cap_cmim" in [t.lower() for t in tok]:
            if {tok[1].lower(), tok[2].lower()} == want:
                kv = dict(re.findall(r"(\w+)=(\S+)", ln))
                w, l, m = _value(kv["w"], params), _value(kv["l"], params), _value(kv.get("m", "1"), params)
                total += m * (CMIM_AREA * w * l + CMIM_PERIM * 2 * (w + l))
    if total == 0:
        raise ValueError(f"no cap_cmim between {nodes} in {cell}")
    return total


def quasi_static(net: Path, out: Path, caps: Path | None = None) -> Path:
    """The bench-side quasi-static copy of the regulator netlist (see the module text): ports G and GP added
    (the SC side and the pass device's gate, for the probe), phase 1 held, SC averaged by V_B + R_eq.
    caps: the netlist C_R is read from (default net; a post-layout netlist names its plates otherwise)."""
    text = Path(net).read_text()
    lines = text.splitlines()
    s, e = _subckt(text, "ldo_nmos_db")
    c_r = capacitor(caps or net, "sc_shifter", ("crt", "crb"))
    r_eq = clock_period() / c_r
    body = []
    for ln in lines[s + 1:e]:
        tok = ln.split()
        if tok and tok[0][0] in "xX" and tok[-1].lower() == "ldo_pass":
            tok[2] = "GP"                       # the pass device's gate on its own port, G stays the SC side
            ln = " ".join(tok)
        elif tok and tok[0][0] in "xX" and tok[-1].lower() == "clk_gen":
            # phase 1 held (S1, S2 on at a boosted gate, S3, S4 off): C_R sits on V_B, no node floats
            ln = "* (bench) clk_gen removed: phase 1 held, S1/S2 on, S3/S4 open\n" \
                 "VQP1N P1N VIN 1.5\nVQP2N P2N VSS 0\nVQP2P P2P G 0\nVQP1P P1P VSS 0"
        body.append(ln)
    body.append(f"* (bench) the SC network averaged: V_B in series with R_eq = T_S/C_R = {r_eq:.4g} ohm across C_S")
    body.append("EQSC qsc H VB VSS 1")
    body.append(f"RQSC qsc G {r_eq:.6g}")
    head = lines[s] + " G GP"
    new = lines[:s] + [head] + body + lines[e:]
    return runs.write_atomic(out, "\n".join(new) + "\n")   # a reader never sees half a netlist


def bench_head(corner, vin_src: str, load: str, inc: Path, qs: bool) -> str:
    vref = spec.limit("vref", "typ")
    cl = spec.row("loop")["conditions"]["cout"]
    # tones (run B) are sources in series under VIN: VIN's current stays the regulator's input current
    vneg = "vint1" if "VT1 vint1" in vin_src else "0"
    dut = "XDUT vin vref vout 0 fbd fb ldo_nmos_db\nVi fbd fb dc 0 ac 0\nIi 0 fb dc 0 ac 0" if qs \
        else "XDUT vin vref vout 0 ldo_nmos_db"
    return f""".include {inc}
{corner.lib_lines()}
.temp {corner.temp}
VIN vin {vneg} {vin_src}
VREF vref 0 {vref}
{dut}
CL vout 0 {cl}
IL vout 0 {load}
"""


# ----------------------------------------------------------------------------------------- quasi-static benches
def dc_curves(qs: Path, corner) -> dict:
    """VOUT and V_G over load 0-20 mA at the corner's VIN, and over VIN 1.2-1.65 V at no load and 20 mA.
    Returns vout_min/vout_max over the spec's VIN and load ranges, load_reg (V/A), line_reg (V/V, worst of the
    two loads), dropout (V at 20 mA) and the curves. The curves' files stay in the run's own folder."""
    vmin, vmax = spec.limit("vin", "min"), spec.limit("vin", "max")
    il_max = spec.limit("iload_max", "min")
    vdef = corner.vin
    deck = f"""* DC curves, quasi-static, {corner.label()}
{bench_head(corner, str(vdef), "0", qs, True)}
.control
dc IL 0 {il_max} {il_max / 80}
wrdata load.txt v(vout) v(fbd) v(xdut.h) v(xdut.vb)
dc IL 0 {2 * il_max} {il_max / 40}
wrdata loadx.txt v(vout)
alter IL dc = 0
dc VIN 1.2 {vmax} 0.005
wrdata line0.txt v(vout) v(fbd)
alter IL dc = {il_max}
dc VIN 1.2 {vmax} 0.005
wrdata line20.txt v(vout) v(fbd) v(xdut.h)
echo IGALO done=1
.endc
.end
"""
    out = ngspice.run(deck, "regdc", expect=("done",), exact_op=True).rundir
    ld = np.loadtxt(out / "load.txt")
    l0 = np.loadtxt(out / "line0.txt")
    l2 = np.loadtxt(out / "line20.txt")
    il, vl = ld[:, 0], ld[:, 1]
    res = {"load": {"il": il, "vout": vl, "vg": ld[:, 3], "vh": ld[:, 5], "vb": ld[:, 7]},
           "line0": {"vin": l0[:, 0], "vout": l0[:, 1], "vg": l0[:, 3]},
           "line20": {"vin": l2[:, 0], "vout": l2[:, 1], "vg": l2[:, 3]}}
    rng = lambda d: (d[:, 0] >= vmin - 1e-9) & (d[:, 0] <= vmax + 1e-9)  # noqa: E731
    allv = np.concatenate([vl, l0[rng(l0), 1], l2[rng(l2), 1]])
    res["vout_min"], res["vout_max"] = float(allv.min()), float(allv.max())
    res["load_reg"] = float(abs(vl[0] - vl[-1]) / (il[-1] - il[0]))
    # the largest load the regulator carries with VOUT in its band at the corner's VIN (the iload_max row): the
    # load swept on to twice the row; a regulator still in band at the end of the sweep reports that bound
    lx = np.loadtxt(out / "loadx.txt")
    lo_, hi_ = spec.limit("vout", "min"), spec.limit("vout", "max")
    out_band = np.nonzero((lx[:, 1] < lo_) | (lx[:, 1] > hi_))[0]
    res["iload_in_band"] = float(lx[-1, 0] if len(out_band) == 0 else (lx[out_band[0] - 1, 0]
                                                                        if out_band[0] > 0 else 0.0))
    res["line_reg"] = float(max(np.ptp(d[rng(d), 1]) for d in (l0, l2)) / (vmax - vmin))
    # dropout: VIN falls from nominal until VOUT is 1 % below its value at VIN nominal (20 mA)
    vnom = spec.limit("vin", "typ")
    v_ref = float(np.interp(vnom, l2[:, 0], l2[:, 1]))
    below = np.nonzero(l2[:, 1] < 0.99 * v_ref)[0]
    if len(below) == 0:
        res["dropout"] = float(l2[0, 0] - l2[0, 1])   # never dropped out down to 1.2 V: report that bound
    else:
        k = below[-1]
        x0, x1, y0, y1 = l2[k, 0], l2[k + 1, 0], l2[k, 1], l2[k + 1, 1]
        vin_do = x0 + (0.99 * v_ref - y0) / (y1 - y0) * (x1 - x0)
        res["dropout"] = float(vin_do - 0.99 * v_ref)
    return res


def loop(qs: Path, corner, il: float, vin: float | None = None, bode: bool = False) -> dict:
    """Loop gain of the quasi-static regulator with the Lab 2 probe at the amplifier input. bode: also return the
    Bode curve as 'bode', the columns of ngspice's wrdata (f, |T| dB, f, phase deg)."""
    vin = corner.vin if vin is None else vin
    save = "wrdata bode.txt tdb tph" if bode else ""
    deck = f"""* loop gain of ldo_nmos_db (quasi-static), {corner.label()}, load {il:g} A
{bench_head(corner, str(vin), str(il), qs, True)}
.control
op
echo IGALO vout=$&v(vout)
echo IGALO vg=$&v(fbd)
echo IGALO vh=$&v(xdut.h)
{loop_measures(1e3)}
{save}
.endc
.end
"""
    sim = ngspice.run(deck, "regloop", expect=("vout", "a0", "ugf"), exact_op=True)
    v = sim.values
    out = {"vout": v["vout"], "vg": v["vg"], "vh": v["vh"], "a0": v["a0"], **ugf_pm(v)}
    if bode:
        out["bode"] = np.loadtxt(sim.rundir / "bode.txt")
    return out


def vout_mc(qs: Path, corner, seed_list: list, il: float = 0.0) -> list:
    c = corner.with_mismatch()
    net = f"* VOUT over mismatch, ldo_nmos_db, {c.label()}\n{bench_head(c, str(c.vin), str(il), qs, True)}"
    return mc.run(net, "op", {"vout": "v(vout)"}, seed_list, name="regvmc")["vout"]


def loop_mc(qs: Path, corner, seed_list: list, il: float = 0.0) -> dict:
    c = corner.with_mismatch()
    net = f"* loop over mismatch, ldo_nmos_db, {c.label()}\n{bench_head(c, str(c.vin), str(il), qs, True)}"
    analysis = ("op\n" + double_injection("dec 20 1e4 1e9")
                + "\nmeas ac ugf when tdb=0 cross=1\nmeas ac phu find tph when tdb=0 cross=1")
    return mc.run(net, analysis, {"ugf": "ugf", "pm": "180+phu"}, seed_list, name="regloopmc")


# --------------------------------------------------------------------------------------------- clocked benches
# Integration fallbacks, tried in order when ngspice stops with "timestep too small" (see the README: the
# clocked regulator at -40 C needs them; the figures are read only from a run that reached its end).
# 1 ns, then 0.25 ns: four times slower, and it has never stopped (README). 0.7 ns and gear at 0.5 ns, tried in
# between before, stopped as often as 1 ns at ff/-40 C (run B, both halves) and only cost the time of a failed run.
INTEGRATION = [("", "1n"), ("", "0.25n")]
T_SETTLE = 80e-6          # start-up and C_S settling before the steady-state windows
WINDOW = 10e-6            # steady-state window (ripple, Iq) before the first disturbance
SIGNALS = ("v(vout) v(xdut.g) v(xdut.h) v(xdut.vb) i(VIN) v(vin) v(xdut.p1n) v(xdut.p2n) v(xdut.p1p) "
           "v(xdut.p2p)")


class _Default:
    """The default of transient's `cache`: build/cache/reg (a sentinel, since None means never cached)."""

    def __repr__(self) -> str:
        return "DEFAULT"


DEFAULT = _Default()


def cache_dir_default() -> Path:
    return env.BUILD / "cache" / "reg"


def transient(inc: Path, corner, vin_src: str, il_src: str, t_stop: float, tag: str, *,
              cache: Path | None | _Default = DEFAULT, allow_run: bool = True) -> dict:
    """One clocked transient from VIN = 0 (uic: every node, C_S included, starts discharged). Returns arrays
    t, vout, g, h, vb, iin, vin, p1n.

    cache: the folder of the .npy cache (default build/cache/reg); None: never cached (the behavioural model's
    fitting runs, whose circuits change at every step). allow_run=False: a run that is not in the cache raises
    LookupError instead of starting (15-40 min each; `make grade-04`, `make datasheets` or `make model-ref RUN=1` fill the cache)."""
    # A clocked run costs 10-30 min: its waveform is kept in the cache under a digest of what decides it (the
    # netlist's circuit lines, the bench and the corner), so that the grader, the datasheet and the tests share
    # one run of the same circuit. Any change to the circuit or the bench gives a new digest. Each run writes its
    # waveform into its own run folder (runs.new_dir, through ngspice.run), never a shared file; the cache file
    # is written whole (temporary file and rename) and never deleted. Two identical runs started at once: the
    # second waits on the key's lock and then reads the first's cache.
    head = bench_head(corner, vin_src, il_src, inc, False)
    key = _digest(inc, head, tag, t_stop)
    cache_dir = cache_dir_default() if isinstance(cache, _Default) else (Path(cache) if cache is not None else None)
    if cache_dir is None:
        if not allow_run:
            raise LookupError(f"clocked run {tag} at {corner.name} is not cached (no cache asked for); "
                              "run it with allow_run=True")
        return _waves(_clocked_run(head, corner, t_stop, tag))
    f = cache_dir / f"{key}.npy"
    if f.exists():
        return _waves(np.load(f))
    if not allow_run:
        shown = f.relative_to(env.REPO) if f.is_relative_to(env.REPO) else f
        raise LookupError(f"clocked run {tag} at {corner.name} is not cached ({shown}); "
                          "run `make grade-04` or pass --run to start it here")
    with runs.file_lock(cache_dir / f"{key}.lock"):
        if f.exists():                          # an identical run finished while this one waited for the lock
            return _waves(np.load(f))
        d = _clocked_run(head, corner, t_stop, tag)
        _save_atomic(f, d)
    return _waves(d)


def _clocked_run(head: str, corner, t_stop: float, tag: str) -> np.ndarray:
    """The clocked transient itself, through the integration fallbacks; each attempt in its own run folder.
    Returns the wrdata columns (the waveform's text file is deleted once read: 50 MB a run)."""
    last = None
    for opts, step in INTEGRATION:
        deck = f"""* ldo_nmos_db clocked transient {tag}, {corner.label()}
{head}
{opts}
.control
tran {step} {t_stop} uic
wrdata wave.txt {SIGNALS}
echo IGALO done=1
.endc
.end
"""
        try:
            sim = ngspice.run(deck, f"reg{tag}", expect=("done",), hung_after=runs.HUNG_CLOCKED)
            break
        except ngspice.SimError as exc:
            last = exc
    else:
        raise last
    wave = sim.rundir / "wave.txt"
    d = np.loadtxt(wave)
    wave.unlink()                               # the caller or the cache holds it now; the folder is this run's
    return d


def _save_atomic(path: Path, d: np.ndarray) -> None:
    """np.save written whole (runs.write_atomic): a reader sees no file or the whole one."""
    buf = io.BytesIO()
    np.save(buf, d)
    runs.write_atomic(path, buf.getvalue())


def _digest(inc: Path, head: str, *rest) -> str:
    circuit = "\n".join(ln for ln in Path(inc).read_text().splitlines() if not ln.lstrip().startswith("*"))
    # the integration settings are not part of the key: they choose how the simulator gets through the run, and
    # a run is kept only if it reached its end
    text = "\n".join([circuit, head.replace(str(inc), "NETLIST"), SIGNALS, *map(repr, rest)])
    return hashlib.sha256(text.encode()).hexdigest()[:24]


def _waves(d: np.ndarray) -> dict:
    keys = ["vout", "g", "h", "vb", "iin", "vin", "p1n", "p2n", "p1p", "p2p"]
    out = {"t": d[:, 0]}
    for k, name in enumerate(keys):
        out[name] = d[:, 2 * k + 1]
    out["iin"] = -out["iin"]
    # vgate_max row: the highest node an hv device terminal sees (the boosted phases, the gate), against ground
    out["vmax_nodes"] = float(max(out[k].max() for k in ("g", "p1n", "p2n", "p1p", "p2p")))
    return out


def _win(w: dict, t0: float, t1: float) -> np.ndarray:
    return (w["t"] >= t0) & (w["t"] <= t1)


def _mean(w: dict, key: str, t0: float, t1: float) -> float:
    """Time average (trapezoid) of a waveform over [t0, t1]; the time steps are not uniform."""
    m = _win(w, t0, t1)
    return float(np.trapezoid(w[key][m], w["t"][m]) / (w["t"][m][-1] - w["t"][m][0]))


def ripple(w: dict, t0: float, t1: float) -> float:
    """Peak-to-peak of VOUT over the window less its straight-line trend (the last of the C_S settling)."""
    m = _win(w, t0, t1)
    t, y = w["t"][m], w["vout"][m]
    fit = np.polyval(np.polyfit(t, y, 1), t)
    return float(np.ptp(y - fit))


def clock_period_measured(w: dict, t0: float, t1: float) -> float:
    """Mean period of P1N over [t0, t1]: rising crossings of 80 % of its swing (the booster's output rises in two
    steps, precharge to VIN then the lift), crossings closer than 100 ns merged."""
    m = _win(w, t0, t1)
    t, y = w["t"][m], w["p1n"][m]
    thr = y.min() + 0.8 * (y.max() - y.min())
    idx = np.nonzero((y[:-1] < thr) & (y[1:] >= thr))[0]
    tc = [x for k, x in enumerate(t[idx]) if k == 0 or x - t[idx][k - 1] > 100e-9]
    return float((tc[-1] - tc[0]) / (len(tc) - 1)) if len(tc) > 2 else float("nan")


def startup_time(w: dict, t_end: float) -> float:
    """Time from the start of the VIN ramp until VOUT last enters its band [vout min, max] (spec row vout)."""
    lo, hi = spec.limit("vout", "min"), spec.limit("vout", "max")
    m = w["t"] <= t_end
    t, y = w["t"][m], w["vout"][m]
    out = np.nonzero((y < lo) | (y > hi))[0]
    if len(out) == 0:
        return 0.0
    return float(t[out[-1] + 1]) if out[-1] + 1 < len(t) else float("inf")


def ts_settle(w: dict, t_a: float = 15e-6, step: float = 15e-6) -> float:
    """t_s = 4 tau of V_GH = V_G - V_H settling after start-up (eq. 12 defines t_s as four time constants of the
    SC integrator). tau from three clock-averaged samples of V_GH at t_a, t_a + step, t_a + 2 step (a + b e^-t/tau:
    (y3 - y2)/(y2 - y1) = e^(-step/tau)); nan when V_GH does not settle monotonically."""
    vgh = {"t": w["t"], "v": w["g"] - w["h"]}
    y = [_mean(vgh, "v", t - 1e-6, t + 1e-6) for t in (t_a, t_a + step, t_a + 2 * step)]
    r = (y[2] - y[1]) / (y[1] - y[0]) if y[1] != y[0] else float("nan")
    return float(4 * -step / np.log(r)) if 0 < r < 1 else float("nan")


def _pwl(points: list) -> str:
    return "PWL(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


# Two clocked runs per corner (times in s), run side by side: A at no load with the load step (also the
# planted-fault tests' short form), B at 20 mA with the tones and the line step.
TA = {"ss": 50e-6, "l2": 60e-6, "up": 65e-6, "dn": 70e-6, "end": 75e-6}
# Run B: the tones start at 20 us, the PSRR window is the last whole 10 kHz period before the line step, 40-140 us.
# A start-up at 20 mA may take more than 20 us (ss/125 C/1.35 V: 23 us, the gate waits for C_S), and a window
# that holds its tail reads the start-up as a 10 kHz response (2 dB measured that way), so the window opens 20 us
# after the tones and the PSRR is withheld (nan, a failure where graded) if VOUT was still outside its band then.
TB = {"tone": 20e-6, "ls": 140e-6, "ls2": 145e-6, "end": 151e-6}
F_LOW, F_HIGH, N_HIGH, TONE = 10e3, 1e6, 50, 0.02


def fit_tones(w: dict, key: str, t0: float, t1: float, freqs: list) -> dict:
    """Least-squares fit of a + b x + c x^2 + sum(c_k cos + d_k sin)(2 pi f_k t), x = (t - t0)/(t1 - t0), over
    [t0, t1] on a 2 ns grid: the single-bin DFT made exact for a window that also holds a slow drift (C_S still
    settling) and the other tone. Returns {'mean': mean of the non-tone part, f_k: complex amplitude, 'resid'}."""
    tu = np.arange(t0, t1, 2e-9)
    y = np.interp(tu, w["t"], w[key])
    x = (tu - t0) / (t1 - t0)
    cols = [np.ones_like(tu), x, x * x]
    for f in freqs:
        cols += [np.cos(2 * np.pi * f * tu), np.sin(2 * np.pi * f * tu)]
    A = np.stack(cols, axis=1)
    coef, *_ = np.linalg.lstsq(A, y, rcond=None)
    out = {"mean": float(coef[0] + coef[1] / 2 + coef[2] / 3), "resid": (tu, y - A @ coef)}
    for k, f in enumerate(freqs):
        out[f] = complex(coef[3 + 2 * k], -coef[4 + 2 * k])
    return out


def run_a(inc: Path, corner, caps: Path | None = None, *, cache: Path | None | _Default = DEFAULT,
          allow_run: bool = True) -> dict:
    """Clocked run A, the block as drawn, from VIN = 0 (uic: C_S discharged), no load (cache, allow_run: those
    of transient):
      0-1 us     VIN 0 -> corner VIN: start-up; t_s from V_GH's settling
      50-60 us   steady state at no load: clock ripple, Iq, VOUT
      60 us      2 mA; 65 us 2 -> 20 mA in the row's edge; 70 us back to 2 mA; end 75 us"""
    c = spec.row("load_step")["conditions"]
    i_lo, i_hi = c["load"]
    tr = c["edge"]
    T = TA
    il = _pwl([(0, 0), (T["l2"], 0), (T["l2"] + tr, i_lo), (T["up"], i_lo), (T["up"] + tr, i_hi), (T["dn"], i_hi),
               (T["dn"] + tr, i_lo)])
    W = transient(inc, corner, _pwl([(0, 0), (1e-6, corner.vin)]), il, T["end"], "a", cache=cache,
                  allow_run=allow_run)
    ss0, ss1 = T["ss"], T["ss"] + WINDOW
    r = {"vin": corner.vin, "startup": startup_time(W, T["l2"]), "t_clk": clock_period_measured(W, ss0, ss1),
         "ripple_light": ripple(W, ss0, ss1), "iq_light": _mean(W, "iin", ss0, ss1),
         "vout_light": _mean(W, "vout", ss0, ss1), "vmax_nodes": W["vmax_nodes"]}
    r["ts"] = ts_settle(W)
    r["ts_eq12"] = expected_ts(caps or inc, r["t_clk"])
    band = 0.01 * spec.limit("vout", "typ")
    v0 = float(np.interp(T["up"] - 10e-9, W["t"], W["vout"]))
    v1 = float(np.interp(T["dn"] - 10e-9, W["t"], W["vout"]))
    r["undershoot"] = v0 - float(W["vout"][_win(W, T["up"], T["dn"])].min())
    r["overshoot"] = float(W["vout"][_win(W, T["dn"], T["end"])].max()) - v1
    r["settle_rise"] = settle_time(W["t"], W["vout"], T["up"], band, T["dn"])
    r["settle_fall"] = settle_time(W["t"], W["vout"], T["dn"], band, T["end"])
    r["vout_step20"] = v1                       # after 5 us at 20 mA
    r["wave"] = W
    return r


def run_b(inc: Path, corner, *, cache: Path | None | _Default = DEFAULT, allow_run: bool = True) -> dict:
    """Clocked run B, twice side by side, from VIN = 0 at 20 mA (cache, allow_run: those of transient):
      0-1 us      VIN 0 -> corner VIN: start-up at full load
      20-140 us   a 20 mV tone at 10 kHz and at 1 MHz on VIN, the 1 MHz one in opposite phase in the two runs
                  (the clock runs at ~1 MHz, so the tone cannot be told from it by frequency: the difference of
                  the runs holds the tone's response and cancels the clock's own ripple, the sum holds the rest).
                  PSRR over one whole 10 kHz period and the last 50 whole 1 MHz periods (tone fit, quadratic drift
                  removed); VOUT and Iq at 20 mA (at VIN 1.35 V the clocked dropout check); ripple in the last
                  10 us of the half-sum with the 10 kHz tone removed
      140-151 us  line step to the other end of 1.35 <-> 1.5 V in 1 us, back at 145 us (run +)"""
    from concurrent.futures import ThreadPoolExecutor
    i_hi = spec.limit("iload_max", "min")
    vin = corner.vin
    T = TB
    v2 = 1.5 if vin < 1.5 - 1e-9 else 1.35

    def one(sign):
        src = _pwl([(0, 0), (1e-6, vin), (T["ls"], vin), (T["ls"] + 1e-6, v2), (T["ls2"], v2),
                    (T["ls2"] + 1e-6, vin)])
        src += (f"\nVT1 vint1 vint2 SIN(0 {TONE} {F_LOW} {T['tone']})"
                f"\nVT2 vint2 0 SIN(0 {sign * TONE} {F_HIGH} {T['tone']})")
        return transient(inc, corner, src, str(i_hi), T["end"] if sign > 0 else T["ls"],
                         f"b{'p' if sign > 0 else 'm'}", cache=cache, allow_run=allow_run)

    with ThreadPoolExecutor(2) as ex:
        W, M = list(ex.map(one, (1, -1)))
    t1 = T["ls"] - 1e-9
    t10, t1m = t1 - 1 / F_LOW, t1 - N_HIGH / F_HIGH
    r = {"vin": vin, "startup_full": startup_time(W, T["ls"]), "vmax_nodes_b": W["vmax_nodes"]}
    fo, fi = fit_tones(W, "vout", t10, t1, [F_LOW, F_HIGH]), fit_tones(W, "vin", t10, t1, [F_LOW, F_HIGH])
    steady = r["startup_full"] <= t10
    r["psrr_10k"] = float(20 * np.log10(abs(fi[F_LOW]) / abs(fo[F_LOW]))) if steady else float("nan")
    half = {}
    for key in ("vout", "vin"):
        tu = np.arange(t1m, t1, 1e-9)
        a, b = np.interp(tu, W["t"], W[key]), np.interp(tu, M["t"], M[key])
        half[key] = ({"t": tu, "v": 0.5 * (a - b)}, {"t": tu, "v": 0.5 * (a + b)})
    go = fit_tones(half["vout"][0], "v", t1m, t1, [F_HIGH])
    gi = fit_tones(half["vin"][0], "v", t1m, t1, [F_HIGH])
    r["psrr_1M"] = float(20 * np.log10(abs(gi[F_HIGH]) / abs(go[F_HIGH]))) if steady else float("nan")
    r["t_clk_full"] = clock_period_measured(W, t1m, t1)
    r["vout_full"] = fo["mean"]
    r["iq_full"] = _mean(W, "iin", t10, t1) - i_hi
    so = fit_tones(half["vout"][1], "v", t1 - WINDOW, t1, [F_LOW])
    tu, res = so["resid"]
    r["ripple_full"] = float(np.ptp(res))
    m = _win(W, T["ls"], T["end"])
    base = float(np.interp(T["ls"] - 10e-9, W["t"], W["vout"]))
    r["line_dev"] = float(np.max(np.abs(W["vout"][m] - base)))
    r["line_vout_min"], r["line_vout_max"] = float(W["vout"][m].min()), float(W["vout"][m].max())
    r["wave"] = W
    return r


# ------------------------------------------------------------------------------------------- the whole set
def submission_netlists(sub: Path, tag: str) -> tuple[Path, Path]:
    """Netlist a submission's (or the reference's) ldo_nmos_db.sch; returns (clocked netlist, quasi-static copy)."""
    net = netlist(Path(sub) / "ldo_nmos_db.sch", tag)
    return net, quasi_static(net, net.parent / "ldo_nmos_db_qs.spice")


def expected_ts(net: Path, t_clk: float) -> float:
    """Eq. (12): t_s = 4 T_S C_S / C_R with the clock period measured and the capacitors of the netlist."""
    return 4 * t_clk * capacitor(net, "sc_shifter", ("G", "H")) / capacitor(net, "sc_shifter", ("crt", "crb"))


def evaluate(sub: Path, tag: str, corner_list: list, parts=("dc", "loop", "a", "b", "mc"),
             n_mc: int | None = None, clocked_corners: dict | None = None) -> dict:
    """Every Lab 4 figure of one design, as {part: {corner: result}}; parts choose what to run (the planted-fault
    tests run only the part their fault is caught by); clocked_corners ({'a': [names], 'b': [names]}) narrows
    the clocked runs to some corners of the list."""
    from concurrent.futures import ThreadPoolExecutor
    net, qs = submission_netlists(sub, tag)
    il_lo = spec.row("load_step")["conditions"]["load"][0]
    loads = [0.0, il_lo, spec.limit("iload_max", "min")]
    jobs = []
    for c in corner_list:
        if "dc" in parts:
            jobs.append(("dc", c.name, lambda c=c: dc_curves(qs, c)))
        if "loop" in parts:
            jobs.append(("loop", c.name, lambda c=c: {il: loop(qs, c, il) for il in loads}))
        cc = clocked_corners or {}
        if "a" in parts and c.name in cc.get("a", [c.name]):
            jobs.append(("a", c.name, lambda c=c: run_a(net, c)))
        if "b" in parts and c.name in cc.get("b", [c.name]):
            jobs.append(("b", c.name, lambda c=c: run_b(net, c)))
    # the long clocked runs first, so that the short ones fill the gaps
    jobs.sort(key=lambda j: {"b": 0, "a": 1}.get(j[0], 2))
    out: dict = {p: {} for p in parts}
    with ThreadPoolExecutor(env.jobs()) as ex:
        futs = [(p, cn, ex.submit(fn)) for p, cn, fn in jobs]
        for p, cn, f in futs:
            try:
                out[p][cn] = f.result()
            except ngspice.SimError as exc:
                out[p][cn] = {"error": str(exc)}
    if "mc" in parts:
        c = corner_list[0]
        seeds_ = mc.seeds(n_mc)
        out["mc"] = {"corner": c.name, "vout": vout_mc(qs, c, seeds_, 0.0),
                     "loop": loop_mc(qs, c, seeds_, 0.0)}
    out["netlist"] = str(net)
    return out
