"""Benches of the regulator loop, shared by the Lab 2 grader and the ea_miller datasheet.

The "ideal regulator" of Giustolisi et al., Fig. 2: the real pass device (blocks/ldo_pass), the regulator's rppd
divider, the error amplifier under test, and V_B as an ideal battery between H and G (bench only; Lab 4 replaces
it with the switched-capacitor shifter). Load: 100 pF (the loop row's on-chip output capacitance, ideal in the bench until the block draws it: spec rows
loop and area) and a current sink.

Loop gain is measured in the closed loop by double injection at the pass device's gate (Middlebrook's combination
of a voltage and a current injection, T = (Tv*Ti - 1)/(Tv + Ti + 2)), so the DC operating point is the real one.
The gate is the one point that every feedback path crosses: the divider into FB and the amplifier's fast path
FF from VOUT both return through the pass device.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from . import corners as _corners
from . import env, mc, ngspice, runs, spec, xsch

LDO_PASS_SCH = env.REPO / "blocks" / "ldo_pass" / "xschem" / "ldo_pass.sch"
DIV_UNIT = "w=1e-6 l=15e-6"        # rppd unit of the divider: R1 = 1 unit, R2 = 5 units (VOUT = 1.2 * VREF)
VB_TARGET = 1.581                 # V_B = min(this, VIN): Lab 1 reference sizing (eq. 3-4 with the off criterion)


def netlists(amp_sch: Path, tag: str) -> str:
    """.include lines for the amplifier under test and the pass device, netlisted by xschem into a folder of
    their own (runs.new_dir): two graders with one tag never write one file."""
    out = runs.new_dir(f"netlist-{tag}")
    amp = xsch.netlist(amp_sch, out / "amp")
    pas = xsch.netlist(LDO_PASS_SCH, out / "pass")
    return f".include {amp}\n.include {pas}"


def regulator(corner, vin: float, load: str, amp_name: str = "ea_miller") -> str:
    vb = min(VB_TARGET, vin)
    vref = spec.limit("vref", "typ")
    cl = spec.row("loop")["conditions"]["cout"]
    r2 = "\n".join(f"XR2{k} r{k} r{k + 1} 0 rppd {DIV_UNIT}" for k in range(5)).replace("r0 ", "fbt ", 1)
    r2 = r2.replace("r5 0 rppd", "0 0 rppd")
    return f"""{corner.lib_lines()}
.temp {corner.temp}
VIN vin 0 {vin}
VREF vref 0 {vref}
XEA vref fbt vin vout h 0 {amp_name}
* V_B: ideal battery between H and G (bench only, Giustolisi et al. Fig. 2); probe between G (fbd) and the gate (fb)
VB fbd h {vb}
Vi fbd fb dc 0 ac 0
Ii 0 fb dc 0 ac 0
XMN vin fb vout 0 ldo_pass
XR1 vout fbt 0 rppd {DIV_UNIT}
{r2}
CL vout 0 {cl}
IL vout 0 {load}
"""


def double_injection(sweep: str) -> str:
    """Control text: a voltage then a current injection at the probe (Vi from fbd to fb, Ii into fb), combined as Middlebrook's
    T = (Tv*Ti - 1)/(Tv + Ti + 2); leaves vectors tdb (dB) and tph (deg) of the loop gain T."""
    return f"""alter @Vi[acmag]=1
alter @Ii[acmag]=0
ac {sweep}
alter @Vi[acmag]=0
alter @Ii[acmag]=1
ac {sweep}
let tv = -ac1.v(fbd)/ac1.v(fb)
let ti = -ac2.i(Vi)/(ac2.i(Vi)+1)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)"""


def loop_measures(a0_at: float) -> str:
    """Control text: the double injection, then a0 (dB at a0_at Hz), ugf and the phase there, echoed."""
    return f"""{double_injection("dec 40 100 1e9")}
meas ac a0 find tdb at={a0_at:g}
echo IGALO a0=$&a0
let ugf = -1
let phu = 0
meas ac ugf when tdb=0 cross=1
meas ac phu find tph when tdb=0 cross=1
echo IGALO ugf=$&ugf
echo IGALO phu=$&phu"""


def ugf_pm(v: dict) -> dict:
    """ugf and phase margin from the echoed values; nan when the gain never crosses 0 dB."""
    ugf = v["ugf"] if v["ugf"] > 0 else float("nan")
    return {"ugf": ugf, "pm": 180.0 + v["phu"] if ugf == ugf else float("nan")}


def loop(includes: str, corner, il: float, vin: float | None = None, bode: bool = False) -> dict:
    """DC point and loop gain at one load. Returns vout, vh, iq (current from VIN less the load), a0 (dB),
    ugf (Hz), pm (deg); ugf/pm are nan when the gain never crosses 0 dB. bode: also the Bode curve as 'bode', the
    columns of ngspice's wrdata (f, |T| dB, f, phase deg)."""
    vin = corner.vin if vin is None else vin
    save = "wrdata bode.txt tdb tph" if bode else ""
    deck = f"""* loop gain of the ideal regulator, {corner.label()}, load {il:g} A
{includes}
{regulator(corner, vin, f"{il}")}
.control
op
let iin = -i(VIN)
echo IGALO vout=$&v(vout)
echo IGALO vh=$&v(h)
echo IGALO iin=$&iin
{loop_measures(100.0)}
{save}
.endc
.end
"""
    sim = ngspice.run(deck, "loop", expect=("vout", "a0", "ugf"))
    v = sim.values
    out = {"vout": v["vout"], "vh": v["vh"], "iq": v["iin"] - il, "a0": v["a0"], **ugf_pm(v)}
    if bode:
        out["bode"] = np.loadtxt(sim.rundir / "bode.txt")
    return out


def settle_time(t: np.ndarray, y: np.ndarray, t0: float, band: float, t_end: float) -> float:
    # settling: the last instant after t0 at which |y - y_final| exceeds the band; y_final = mean of the last 5 %.
    # NaN when the window holds no final segment or a sample is not a number: never 'settled at once' by default
    win = (t >= t0) & (t <= t_end)
    tw, yw = t[win], y[win]
    tail = yw[tw >= t_end - 0.05 * (t_end - t0)]
    if not len(tail) or not np.all(np.isfinite(yw)):
        return float("nan")
    yf = float(np.mean(tail))
    out = np.nonzero(np.abs(yw - yf) > band)[0]
    return float(tw[out[-1]] - t0) if len(out) else 0.0


def _complete(t: np.ndarray, t_end: float, what: str, wave: Path) -> None:
    """A transient that stopped short of its end (ngspice goes on with the control script after a failed tran)
    is an error, not a shorter waveform whose figures look fine."""
    if not len(t) or t[-1] < t_end * (1 - 1e-6):
        raise ngspice.SimError(f"{what}: the transient stopped at {t[-1] if len(t) else 0:.4g} s of {t_end:g} s "
                               f"(waveform {wave})")


def load_step(includes: str, corner, vin: float | None = None) -> dict:
    """Load step low -> high -> low with the spec's edge time. Returns undershoot, overshoot (V) and settling
    times (s) of both edges to within the band ±1 % of VOUT (spec row load_step), and 'wave', the waveform's
    file in the run's own folder (columns t, VOUT, t, FB, t, H)."""
    vin = corner.vin if vin is None else vin
    c = spec.row("load_step")["conditions"]
    i_lo, i_hi = c["load"]
    tr = c["edge"]
    t1, t2, t_end = 2e-6, 6e-6, 10e-6
    deck = f"""* load step {i_lo}->{i_hi} A in {tr} s, {corner.label()}
{includes}
{regulator(corner, vin, f"PULSE({i_lo} {i_hi} {t1} {tr} {tr} {t2 - t1 - tr} 1)")}
.control
tran 1n {t_end}
wrdata step.txt v(vout) v(fb) v(h)
echo IGALO done=1
.endc
.end
"""
    out = ngspice.run(deck, "step", expect=("done",), hung_after=runs.HUNG_SHORT).rundir / "step.txt"
    d = np.atleast_2d(np.loadtxt(out))
    t, y = d[:, 0], d[:, 1]
    _complete(t, t_end, f"load step {corner.label()}", out)
    band = 0.01 * spec.limit("vout", "typ")
    v0 = float(np.interp(t1 - 10e-9, t, y))
    v1 = float(np.interp(t2 - 10e-9, t, y))
    seg1, seg2 = (t >= t1) & (t < t2), t >= t2
    return {"v_before": v0, "undershoot": v0 - float(y[seg1].min()), "overshoot": float(y[seg2].max()) - v1,
            "settle_rise": settle_time(t, y, t1, band, t2), "settle_fall": settle_time(t, y, t2, band, t_end),
            "wave": str(out)}


def offset_mc(includes: str, corner, seed_list: list, il: float = 0.0) -> list:
    """VOUT at one load over fixed-seed mismatch samples (amplifier, pass device and divider all mismatched)."""
    c = corner.with_mismatch()
    net = f"* VOUT over mismatch, {corner.label()}\n{includes}\n{regulator(c, c.vin, f'{il}')}"
    return mc.run(net, "op", {"vout": "v(vout)"}, seed_list, jobs=env.jobs(), name="vmc")["vout"]


def amp_open_loop(includes: str, corner, c_load: float, vin: float | None = None, h_dc: float = 0.6,
                  amp_name: str = "ea_miller") -> dict:
    """The amplifier alone: open-loop gain from FB to H with H loaded by c_load (the pass device's C_gg).
    DC point: a bench servo (ideal VCVS through a 1 GH inductor) holds H at h_dc; AC: the inductor is open and a
    1 F capacitor couples the test source into FB. Returns a0 (dB), ugf (Hz), pm (deg) of v(h)/v(ac)."""
    vin = corner.vin if vin is None else vin
    deck = f"""* ea open loop, {corner.label()}
{includes}
{corner.lib_lines()}
.temp {corner.temp}
VIN vin 0 {vin}
VREF vref 0 {spec.limit("vref", "typ")}
XEA vref fb vin ff h 0 {amp_name}
* FF (the fast-path input, VOUT in the regulator) held at the nominal VOUT, AC ground
VFF ff 0 {spec.limit("vout", "typ")}
CH h 0 {c_load}
VHS hs 0 {h_dc}
ESRV fbdc vref h hs 1
LDC fbdc fb 1e9
CAC fb ac 1
VAC ac 0 dc 0 ac 1
.control
op
ac dec 40 1 1e9
let g = db(v(h)/v(ac))
let ph = 180/pi*cph(-v(h)/v(ac))
meas ac a0 find g at=1
meas ac ugf when g=0 cross=1
meas ac phu find ph when g=0 cross=1
echo IGALO a0=$&a0
echo IGALO ugf=$&ugf
echo IGALO phu=$&phu
.endc
.end
"""
    v = ngspice.run(deck, "eaol", expect=("a0", "ugf")).values
    return {"a0": v["a0"], "ugf": v["ugf"], "pm": 180.0 + v["phu"]}


def loop_mc(includes: str, corner, seed_list: list, il: float = 0.0) -> dict:
    """UGF and phase margin of the closed loop over fixed-seed mismatch samples (same double injection)."""
    c = corner.with_mismatch()
    net = f"* loop gain over mismatch, {corner.label()}\n{includes}\n{regulator(c, c.vin, f'{il}')}"
    analysis = ("op\n" + double_injection("dec 20 1e4 1e9")
                + "\nmeas ac ugf when tdb=0 cross=1\nmeas ac phu find tph when tdb=0 cross=1")
    r = mc.run(net, analysis, {"ugf": "ugf", "pm": "180+phu"}, seed_list, jobs=env.jobs(), name="loopmc")
    return r
