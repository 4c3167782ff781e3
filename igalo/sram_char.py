"""SRAM bitcell characterization (Lab 8): butterfly curves, hold and read static noise margin (largest square),
write-trip levels, data-retention voltage, at corners, over VDD and over a fixed-seed mismatch Monte Carlo.

Benches (all on the bitcell subcircuit of a macro netlist: the reference's or a student's):
  butterfly   the cell with its loop cut: every gate tied to q is driven by `qin`, every gate tied to qb by
              `qbin`; one DC sweep of qin = qbin = x gives both voltage-transfer curves, qb(x) and q(x). Hold:
              WL = 0; read: WL = VDD, BL = BLB = VDD (precharged bitlines, the worst case for a read).
  write trip  the closed cell, quasi-static ramps (80 ns, a thousand times the cell's own time constant):
              BL falls from VDD to 0 with WL = VDD (bitline write-trip: the BL level at which the cell flips), then
              WL rises from 0 to VDD with BL = 0 (word-line write-trip). Each on both sides (write 0 into q
              through BL, write 0 into qb through BLB); the figure is the worse side.
  retention   hold SNM over a falling VDD grid; the data-retention voltage is the VDD where it reaches zero
              (the butterfly's eye closes: below it the cell has one stable state and forgets).

Why the loop is cut by renaming gate nets: it works on any 6T cell whose storage nodes are named q and qb (the
interface Lab 7 fixes), needs no hand-made half cell, and keeps the student's own device sizes and mismatch draws.

Mismatch: the corner's `_mismatch` model sections; sample k uses seed base_seed + k (spec/corners.yaml),
`setseed`, `reset` (the kit draws at parse time), then the analysis. `reset` undoes `alter`, so the sweeps of
one sample follow its reset. Hold and read of a sample are the same drawn devices.

   python -m igalo.sram_char [--long] [--plots DIR]   figures against spec/sram.yaml (`characterization:`)
   python -m igalo.sram_char --datasheet [--long]      the same into blocks/sram16x16/docs (datasheet, PNGs)
"""
from __future__ import annotations

import math
import statistics
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import corners as crn, env, mc, ngspice, runs, sram

SQ2 = math.sqrt(2.0)


def cspec() -> dict:
    return sram.spec()["characterization"]


def vout_min() -> float:
    """The regulator's VOUT lower limit (spec/ldo.yaml): the lowest supply the macro sees in operation."""
    from . import spec as ldo_spec
    return ldo_spec.limit("vout", "min")


# ---------------------------------------------------------------- the cell out of a macro netlist
def cell_parts(netlist: str) -> tuple[str, str]:
    """(.param lines, bitcell subcircuit) of a macro netlist."""
    params = "\n".join(ln for ln in netlist.splitlines() if ln.lower().startswith(".param"))
    cells = [m.group(0) for m in sram._SUBCKT.finditer(netlist) if m.group(1).lower() == "bitcell"]
    if not cells:
        raise ValueError("no subcircuit bitcell in the netlist")
    return params, cells[0]


def open_loop(bitcell: str) -> str:
    """The bitcell with its loop cut: subcircuit `bitcell_open BL BLB WL VDD VSS qin qbin` in which every device
    gate on q is on qin and every gate on qb is on qbin (device lines `X... d g s b model ...`)."""
    out, gates = [], set()
    for ln in bitcell.strip().splitlines():
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt":
            tok[1] = "bitcell_open"
            tok += ["qin", "qbin"]
        elif tok and tok[0][0] in "Xx" and len(tok) > 5 and tok[2].lower() in ("q", "qb"):
            gates.add(tok[2].lower())
            tok[2] = "qin" if tok[2].lower() == "q" else "qbin"
        elif tok and tok[0].lower() == ".ends":
            tok = [".ends", "bitcell_open"]
        out.append(" ".join(tok))
    if gates != {"q", "qb"}:
        raise ValueError("the bitcell needs cross-coupled storage nodes named q and qb (gates found on: "
                         f"{', '.join(sorted(gates)) or 'neither'})")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- largest square (pure)
@dataclass
class Snm:
    snm: float                 # min of the two lobes (V); 0 when one lobe is gone (one stable state)
    lobes: tuple               # (lobe where curve A lies above, lobe where it lies below), V
    squares: list = field(default_factory=list)   # per lobe: (x0, y0, side) of the square, for plots


def largest_square(vin: np.ndarray, qb: np.ndarray, q: np.ndarray) -> Snm:
    """Static noise margin from the two transfer curves of a cut cell, both swept over the same input vin:
    curve A is (x, y) = (vin, qb(vin)), curve B is (q(vin), vin), in the butterfly plane x = q, y = qb.
    Rotated by 45 degrees, u = (x - y)/sqrt2, v = (x + y)/sqrt2: a square between the curves has its diagonal
    along v, so its side is the curves' v-distance at one u over sqrt2 (Seevinck's construction). The largest
    square of each lobe is the largest v-distance inside the lobe over sqrt2; the SNM is the smaller lobe. A cell
    with one stable state has no pair of lobes: SNM 0."""
    vin, qb, q = (np.asarray(a, float) for a in (vin, qb, q))
    ua, va = (vin - qb) / SQ2, (vin + qb) / SQ2
    ub, vb = (q - vin) / SQ2, (q + vin) / SQ2
    oa, ob = np.argsort(ua, kind="stable"), np.argsort(ub, kind="stable")
    ua, va, ub, vb = ua[oa], va[oa], ub[ob], vb[ob]
    lo, hi = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if hi <= lo:
        return Snm(0.0, (0.0, 0.0))
    u = np.linspace(lo, hi, 4001)
    d = np.interp(u, ua, va) - np.interp(u, ub, vb)
    # sign runs of d: a bistable cell has A above B (d > 0) on the q-low side of the metastable point and below it
    # (d < 0) on the q-high side, so its two lobes are a + run followed by a - run; a cell with one stable state
    # has no such pair (near its single crossing the signs come the other way round, - then +). A strongly
    # disturbed read butterfly can cross five times (a third, middle stable point with two small lobes): the
    # data states' lobes are then the outer ones. So: the + run with the largest square, then the - run after it
    # with the largest square (tiny runs of numerical noise near the stable points never win).
    sgn = np.where(d >= 0.0, 1.0, -1.0)      # an exact zero (the metastable point of a symmetric cell) joins +
    cuts = np.nonzero(sgn[1:] != sgn[:-1])[0] + 1
    runs = np.split(np.arange(len(u)), cuts)
    pos = [(float(d[r].max()), r) for r in runs if sgn[r[0]] > 0]
    if not pos:
        return Snm(0.0, (0.0, 0.0))
    s0, r0 = max(pos, key=lambda x: x[0])
    neg = [(float(-d[r].min()), r) for r in runs if sgn[r[0]] < 0 and r[0] > r0[-1]]
    if not neg:
        return Snm(0.0, (s0 / SQ2, 0.0))
    s1, r1 = max(neg, key=lambda x: x[0])
    k0, k1 = r0[np.argmax(d[r0])], r1[np.argmax(-d[r1])]
    s0, s1 = s0 / SQ2, s1 / SQ2
    squares = []
    for k, side in ((k0, s0), (k1, s1)):
        # the square's lower-left corner lies on the lower of the two curves (in v) at that u
        v0 = min(float(np.interp(u[k], ua, va)), float(np.interp(u[k], ub, vb)))
        squares.append(((v0 + u[k]) / SQ2, (v0 - u[k]) / SQ2, float(side)))
    return Snm(float(min(s0, s1)), (float(s0), float(s1)), squares)


def crossing_level(t: np.ndarray, drive: np.ndarray, q: np.ndarray, qb: np.ndarray, t0: float, t1: float) -> float:
    """The drive level (BL or WL voltage) at the first instant in [t0, t1] where q and qb cross (the cell flips);
    NaN when it does not flip. Linear interpolation between samples."""
    m = (t >= t0) & (t <= t1)
    tt, dd, s = t[m], drive[m], q[m] - qb[m]
    idx = np.nonzero(np.sign(s[:-1]) * np.sign(s[1:]) <= 0)[0]
    if not len(idx):
        return float("nan")
    k = idx[0]
    f = 0.0 if s[k + 1] == s[k] else s[k] / (s[k] - s[k + 1])
    return float(dd[k] + f * (dd[k + 1] - dd[k]))


def retention_voltage(vdd: np.ndarray, hold: np.ndarray) -> float:
    """The data-retention voltage on a VDD grid: scanning down from the top, the last grid point before the hold
    SNM first reaches 0 (below it the cell has one stable state). Conservative by up to one grid step: the
    largest square is 0 for every closed eye, so there is no signed value to interpolate. NaN when the SNM is
    positive down to the bottom of the grid; inf when it is not positive even at the top."""
    order = np.argsort(vdd)[::-1]
    v, s = np.asarray(vdd, float)[order], np.asarray(hold, float)[order]
    bad = np.nonzero(s <= 0.0)[0]
    if not len(bad):
        return float("nan")
    return float(v[bad[0] - 1]) if bad[0] > 0 else float("inf")


# ---------------------------------------------------------------- benches
def _sample_loop(seeds: list | None, body) -> list[str]:
    """Control lines: body(k) for every sample; with seeds each sample is `setseed`, `reset`, body."""
    out = []
    for k, sd in enumerate(seeds or [None]):
        if sd is not None:
            out += [f"setseed {sd}", "reset"]
        out += body(k)
    return out


def _deck(netlist: str, corner: crn.Corner, seeds, devices: str, control: list[str]) -> str:
    c = corner.with_mismatch() if seeds else corner
    params, cell = cell_parts(netlist)
    return "\n".join([f"* SRAM bitcell bench, corner {c.label()}{', mismatch' if seeds else ''}",
                      c.lib_lines(), params, cell, open_loop(cell), devices, f".temp {corner.temp}",
                      ".options klu", ".control", "set wr_singlescale", "set wr_vecnames"] + control
                     + ["echo IGALO done=1", "quit", ".endc", ".end"]) + "\n"


def butterfly_deck(netlist: str, corner: crn.Corner, vdds: list, seeds: list | None = None,
                   points: int = 240, modes: tuple = ("hold", "read")) -> str:
    """DC sweeps of the cut cell: for every sample, every VDD, hold and read; file bf_<sample>_<vdd>_<mode>.dat
    holds x, q, qb."""
    dev = "\n".join(["VDD vdd 0 1.2", "VBL bl 0 1.2", "VBLB blb 0 1.2", "VWL wl 0 0", "VX x 0 0",
                     "XC bl blb wl vdd 0 x x bitcell_open"])

    def body(k):
        out = []
        for j, v in enumerate(vdds):
            out += [f"alter VDD dc={v}", f"alter VBL dc={v}", f"alter VBLB dc={v}"]
            for mode, wl in (("hold", 0.0), ("read", v)):
                if mode not in modes:
                    continue
                out += [f"alter VWL dc={wl}", f"dc VX 0 {v:.6g} {v / points:.6g}",
                        f"wrdata bf_{k}_{j}_{mode}.dat v(xc.q) v(xc.qb)", "destroy all"]
        return out
    return _deck(netlist, corner, seeds, dev, _sample_loop(seeds, body))


def _load(path: Path) -> np.ndarray:
    return np.loadtxt(path, skiprows=1)


@dataclass
class Butterfly:
    corner: str
    vdd: float
    mode: str
    sample: int | None
    x: np.ndarray
    q: np.ndarray
    qb: np.ndarray
    result: Snm


def butterflies(netlist: str, corner: crn.Corner, vdds: list, seeds: list | None = None, tag: str = "bf",
                points: int = 240, modes: tuple = ("hold", "read")) -> list[Butterfly]:
    deck = butterfly_deck(netlist, corner, vdds, seeds, points, modes)
    r = ngspice.run(deck, f"{tag}-{corner.name}", expect=("done",), hung_after=runs.HUNG_LONG)
    out = []
    for k, sd in enumerate(seeds or [None]):
        for j, v in enumerate(vdds):
            for mode in modes:
                d = _load(r.rundir / f"bf_{k}_{j}_{mode}.dat")
                out.append(Butterfly(corner.name, v, mode, sd, d[:, 0], d[:, 1], d[:, 2],
                                     largest_square(d[:, 0], d[:, 2], d[:, 1])))
    return out


# write-trip waveform: four 100 ns segments; in each the swept line moves between 10 % and 90 % of the segment
SEG = 100e-9
RAMP = (0.10, 0.90)
WRITE_SEGMENTS = (("bl", "BL falls, WL high: write 0 into q"), ("blb", "BLB falls, WL high: write 0 into qb"),
                  ("wl_q", "WL rises, BL low: write 0 into q"), ("wl_qb", "WL rises, BLB low: write 0 into qb"))


def _pwl(pts) -> str:
    return "PWL(" + " ".join(f"{t * 1e9:.4f}n {v:.5g}" for t, v in pts) + ")"


def write_deck(netlist: str, corner: crn.Corner, v: float, seeds: list | None = None, step: float = 0.2e-9) -> str:
    """Transient of the closed cell (starting at q = 1) through the four write-trip segments."""
    a, b = RAMP
    e = 1e-9   # edge of the set-up steps between ramps
    T = SEG
    bl = [(0, v), (a * T, v), (b * T, 0), (0.95 * T, 0), (0.95 * T + e, v),                      # seg 1
          (2 * T + 0.02 * T, v), (2 * T + 0.02 * T + e, 0), (2.92 * T, 0), (2.92 * T + e, v)]     # seg 3
    blb = [(0, v), (T + a * T, v), (T + b * T, 0), (1.95 * T, 0), (1.95 * T + e, v),              # seg 2
           (3 * T + 0.02 * T, v), (3 * T + 0.02 * T + e, 0), (3.92 * T, 0), (3.92 * T + e, v)]    # seg 4
    wl = [(0, v), (2 * T, v), (2 * T + e, 0), (2 * T + a * T, 0), (2 * T + b * T, v), (2.9 * T, v),
          (2.9 * T + e, 0), (3 * T + a * T, 0), (3 * T + b * T, v)]
    dev = "\n".join([f"VDD vdd 0 {v}", f"VBL bl 0 {_pwl(bl)}", f"VBLB blb 0 {_pwl(blb)}", f"VWL wl 0 {_pwl(wl)}",
                     "XC bl blb wl vdd 0 bitcell", f".ic v(xc.q)={v} v(xc.qb)=0"])

    def body(k):
        return [f"tran {step:.4g} {4 * T:.6g} 0 {step:.4g}",
                f"wrdata wr_{k}.dat v(bl) v(blb) v(wl) v(xc.q) v(xc.qb)", "destroy all"]
    return _deck(netlist, corner, seeds, dev, _sample_loop(seeds, body))


@dataclass
class WriteTrip:
    corner: str
    vdd: float
    sample: int | None
    levels: dict               # segment -> drive level at the flip (V), NaN if it did not flip
    wave: np.ndarray | None = None

    @property
    def bl_trip(self) -> float:
        """Bitline write-trip: the worse (lower) side; NaN when either side does not flip."""
        return min(self.levels["bl"], self.levels["blb"])

    @property
    def wl_trip(self) -> float:
        """Word-line write-trip: the worse (higher) side."""
        return max(self.levels["wl_q"], self.levels["wl_qb"])


def evaluate_write(d: np.ndarray) -> dict:
    """Pure: columns time, BL, BLB, WL, q, qb -> the drive level at the flip in each segment. The segments write
    q 1->0, 0->1, 1->0, 0->1 (the cell starts at q = 1); a flip counts only inside the segment's ramp."""
    t = d[:, 0]
    drive = {"bl": d[:, 1], "blb": d[:, 2], "wl_q": d[:, 3], "wl_qb": d[:, 3]}
    out = {}
    for i, (seg, _) in enumerate(WRITE_SEGMENTS):
        t0 = i * SEG + RAMP[0] * SEG
        t1 = i * SEG + RAMP[1] * SEG
        out[seg] = crossing_level(t, drive[seg], d[:, 4], d[:, 5], t0, t1)
        # a cell that already flipped before the ramp (lost its data under WL = VDD) is no write trip at VDD
        start = np.searchsorted(t, i * SEG + 0.05 * SEG)
        want_q_high = i % 2 == 0
        if (d[start, 4] > d[start, 5]) != want_q_high:
            out[seg] = float("nan")
    return out


def write_trips(netlist: str, corner: crn.Corner, v: float, seeds: list | None = None, tag: str = "wr",
                keep_wave: bool = False) -> list[WriteTrip]:
    r = ngspice.run(write_deck(netlist, corner, v, seeds), f"{tag}-{corner.name}", expect=("done",),
                    hung_after=runs.HUNG_LONG)
    out = []
    for k, sd in enumerate(seeds or [None]):
        d = _load(r.rundir / f"wr_{k}.dat")
        out.append(WriteTrip(corner.name, v, sd, evaluate_write(d), d if keep_wave else None))
    return out


def retention_deck_vdds() -> list:
    lo, hi, step = cspec()["drv_grid"]
    return [round(x, 4) for x in np.arange(lo, hi + step / 2, step)]


def retention(netlist: str, corner: crn.Corner, seeds: list | None = None, tag: str = "drv") -> list[float]:
    """Data-retention voltage per sample (hold SNM over the drv_grid of spec/sram.yaml)."""
    grid = retention_deck_vdds()
    bfs = butterflies(netlist, corner, grid, seeds, tag=tag, points=120, modes=("hold",))
    out = []
    for sd in (seeds or [None]):
        hold = [(b.vdd, b.result.snm) for b in bfs if b.sample == sd and b.mode == "hold"]
        out.append(retention_voltage(np.array([h[0] for h in hold]), np.array([h[1] for h in hold])))
    return out


# ---------------------------------------------------------------- the whole characterization
def stats(v: list) -> dict:
    v = [x for x in v]
    if any(math.isnan(x) for x in v):
        return {"n": len(v), "mean": float("nan"), "sigma": float("nan"), "worst_low": float("nan"),
                "worst_high": float("nan")}
    return {"n": len(v), "mean": statistics.fmean(v), "sigma": statistics.stdev(v) if len(v) > 1 else 0.0,
            "worst_low": min(v), "worst_high": max(v)}


@dataclass
class Characterization:
    corners: dict = field(default_factory=dict)   # (figure, corner, vdd) -> value
    mc: dict = field(default_factory=dict)        # (figure, corner, vdd) -> list of samples
    drv: dict = field(default_factory=dict)       # corner -> DRV (nominal devices)
    drv_mc: dict = field(default_factory=dict)    # corner -> list of DRV samples
    curves: list = field(default_factory=list)    # Butterfly objects kept for plots
    waves: list = field(default_factory=list)     # WriteTrip with waveforms kept for plots


def characterize(netlist: str, long: bool = False, seeds: list | None = None, tag: str = "cell",
                 corner_names: list | None = None, mc_on: bool = True) -> Characterization:
    """Every bitcell figure of spec/sram.yaml `characterization:`: corners x VDD grid (nominal devices) and the
    mismatch Monte Carlo (short: spec mc_corners at the lowest VDD; long: every corner of the set)."""
    cs = cspec()
    names = corner_names or (cs["corners_long"] if long else cs["corners"])
    vdds = list(cs["vdd"])
    ch = Characterization()
    for n in names:
        c = crn.corner(n)
        for b in butterflies(netlist, c, vdds, tag=f"{tag}-bf"):
            ch.corners[(f"{b.mode}_snm", n, b.vdd)] = b.result.snm
            ch.curves.append(b)
        for v in vdds:
            w = write_trips(netlist, c, v, tag=f"{tag}-wr", keep_wave=(v == vdds[0]))[0]
            ch.corners[("bl_trip", n, v)] = w.bl_trip
            ch.corners[("wl_trip", n, v)] = w.wl_trip
            if w.wave is not None:
                ch.waves.append(w)
        ch.drv[n] = retention(netlist, c, tag=f"{tag}-drv")[0]
    if not mc_on:
        return ch
    sl = seeds or mc.seeds(long=long)
    v_mc = min(vdds)
    for n in (names if long else cs["mc_corners"]):
        c = crn.corner(n)
        bfs = butterflies(netlist, c, [v_mc], sl, tag=f"{tag}-bfmc")
        for mode in ("hold", "read"):
            ch.mc[(f"{mode}_snm", n, v_mc)] = [b.result.snm for b in bfs if b.mode == mode]
        ch.curves += [b for b in bfs if n == "tt"]
        ws = write_trips(netlist, c, v_mc, sl, tag=f"{tag}-wrmc")
        ch.mc[("bl_trip", n, v_mc)] = [w.bl_trip for w in ws]
        ch.mc[("wl_trip", n, v_mc)] = [w.wl_trip for w in ws]
        ch.drv_mc[n] = retention(netlist, c, sl, tag=f"{tag}-drvmc")
    return ch


# ---------------------------------------------------------------- limits (spec/sram.yaml)
@dataclass
class Verdict:
    id: str
    passed: bool
    message: str
    figures: dict


def _fmt_mv(x: float) -> str:
    return "n/a" if math.isnan(x) else f"{x * 1e3:.0f} mV"


def judge(ch: Characterization) -> list[Verdict]:
    """Hold each figure against its limit (spec/sram.yaml characterization.limits): every corner and VDD, and the
    Monte Carlo at mean - 3 sigma for a lower bound, mean + 3 sigma for an upper bound (the worst sample is
    reported beside it). wl_trip's limits are fractions of VDD."""
    lim = cspec()["limits"]
    out = []
    for fig in ("hold_snm", "read_snm", "bl_trip", "wl_trip"):
        L = lim[fig]
        upper = fig == "wl_trip"
        bound = (lambda v: L["max_frac"] * v) if upper else (lambda v: L["min"])
        # margin: positive when the value meets its bound
        margin = (lambda x, b: b - x) if upper else (lambda x, b: x - b)
        rel = "<=" if upper else ">="
        vals = {k: x for k, x in ch.corners.items() if k[0] == fig}
        bad = [f"{c} at {v:g} V: {_fmt_mv(x)} (limit {rel} {_fmt_mv(bound(v))})"
               for (_, c, v), x in sorted(vals.items()) if math.isnan(x) or margin(x, bound(v)) < 0]
        worst = min(vals.items(), key=lambda kv: -math.inf if math.isnan(kv[1]) else margin(kv[1], bound(kv[0][2])))
        msgs = [f"worst {_fmt_mv(worst[1])} at {worst[0][1]} {worst[0][2]:g} V (limit {rel} "
                f"{_fmt_mv(bound(worst[0][2]))}) over {len(vals)} corner/VDD points"]
        for (f, c, v), xs in sorted(ch.mc.items()):
            if f != fig:
                continue
            s = stats(xs)
            edge = s["mean"] + 3 * s["sigma"] if upper else s["mean"] - 3 * s["sigma"]
            b = L["mc_max_frac"] * v if upper else L["mc_min"]
            m = (f"MC {c} {v:g} V ({s['n']} runs): mean {_fmt_mv(s['mean'])}, sigma {_fmt_mv(s['sigma'])}, "
                 f"mean{'+' if upper else '-'}3sigma {_fmt_mv(edge)} (limit {rel} {_fmt_mv(b)}), worst sample "
                 f"{_fmt_mv(s['worst_high'] if upper else s['worst_low'])}")
            msgs.append(m)
            if math.isnan(edge) or margin(edge, b) < 0:
                bad.append(m)
        figs = {f"{c}@{v:g}": x for (_, c, v), x in vals.items()}
        out.append(Verdict(fig, not bad and bool(vals), "; ".join(bad) if bad else "; ".join(msgs), figs))
    # data retention: nominal devices and the Monte Carlo's worst sample against the limit; margin to VOUT min
    L = lim["drv"]
    vals = dict(ch.drv)
    for c, xs in ch.drv_mc.items():
        vals[f"{c} MC worst"] = max(xs) if not any(math.isnan(x) for x in xs) else float("nan")
    bad = [f"{c}: {_fmt_mv(x)} (limit <= {_fmt_mv(L['max'])})" for c, x in vals.items()
           if math.isnan(x) or x > L["max"]]
    worst = max(vals.values()) if vals else float("nan")
    msg = (f"worst {_fmt_mv(worst)} (limit <= {_fmt_mv(L['max'])}); regulator VOUT min {vout_min():g} V "
           f"(spec/ldo.yaml) is {_fmt_mv(vout_min() - worst)} above it")
    out.append(Verdict("drv", not bad and bool(vals), "; ".join(bad) if bad else msg, vals))
    return out


def figure_verdicts(ch: Characterization, view: str = "schematic", check: str = "make sram-char") -> list:
    """Every figure of a characterization against its spec/sram.yaml limit, one verdict each (igalo/verdicts.py,
    block sram16x16): corner and VDD points (corner `<corner>@<VDD>V`, limits `min` / `max_frac` x VDD), the
    Monte Carlo at mean - 3 sigma / mean + 3 sigma (corner `mc_<corner>@<VDD>V`, limits `mc_min` /
    `mc_max_frac` x VDD), the retention voltage with nominal devices per corner and the Monte Carlo's worst
    sample (`mc_<corner>`). NaN (the bench saw no flip, or no SNM) is not measured: a FAIL, as in `judge`."""
    from . import verdicts as vd
    lim = cspec()["limits"]
    out = []
    for (fig, c, v), x in sorted(ch.corners.items(), key=lambda kv: (kv[0][0], cspec()["corners_long"].index(
            kv[0][1]) if kv[0][1] in cspec()["corners_long"] else 99, kv[0][2])):
        L = lim[fig]
        upper = fig == "wl_trip"
        out.append(vd.held(sram.BLOCK, fig, f"{c}@{v:g}V", view, x, L["max_frac"] * v if upper else L["min"],
                           "max" if upper else "min", check, f"nominal devices, VDD {v:g} V"))
    for (fig, c, v), xs in sorted(ch.mc.items()):
        L = lim[fig]
        upper = fig == "wl_trip"
        s = stats(xs)
        edge = s["mean"] + 3 * s["sigma"] if upper else s["mean"] - 3 * s["sigma"]
        out.append(vd.held(sram.BLOCK, fig, f"mc_{c}@{v:g}V", view, edge,
                           L["mc_max_frac"] * v if upper else L["mc_min"], "max" if upper else "min", check,
                           f"mismatch MC, {s['n']} runs: mean {'+' if upper else '-'} 3 sigma (worst sample "
                           f"{_fmt_mv(s['worst_high'] if upper else s['worst_low'])})"))
    L = lim["drv"]
    for c, x in ch.drv.items():
        out.append(vd.held(sram.BLOCK, "drv", c, view, x, L["max"], "max", check,
                           "nominal devices; NaN: hold SNM positive down to the grid's bottom"
                           if math.isnan(x) else "nominal devices, conservative by one grid step"))
    for c, xs in ch.drv_mc.items():
        worst = max(xs) if xs and not any(math.isnan(x) for x in xs) else float("nan")
        out.append(vd.held(sram.BLOCK, "drv", f"mc_{c}", view, worst, L["max"], "max", check,
                           f"worst of {len(xs)} mismatch MC samples"))
    return out


# ---------------------------------------------------------------- plots
def plot_butterflies(ch: Characterization, path: Path, vdd: float | None = None) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    vdd = vdd or min(cspec()["vdd"])
    fig, axs = plt.subplots(1, 2, figsize=(8, 4), dpi=72)
    for ax, mode in zip(axs, ("hold", "read")):
        for b in ch.curves:
            if b.mode == mode and b.vdd == vdd and b.sample is not None:
                ax.plot(b.x, b.qb, color="0.8", lw=0.5)
                ax.plot(b.q, b.x, color="0.8", lw=0.5)
        for b in ch.curves:
            if b.mode == mode and b.vdd == vdd and b.sample is None:
                line, = ax.plot(b.x, b.qb, lw=1.2, label=f"{b.corner}: {b.result.snm * 1e3:.0f} mV")
                ax.plot(b.q, b.x, lw=1.2, color=line.get_color())
                if b.corner == "tt":
                    for x0, y0, s in b.result.squares:
                        ax.add_patch(plt.Rectangle((x0, y0), s, s, fill=False, ls="--", color="k", lw=0.8))
        ax.set_title(f"{mode} butterfly, VDD {vdd:g} V (grey: tt mismatch MC)", fontsize=9)
        ax.set_xlabel("q (V)")
        ax.set_ylabel("qb (V)")
        ax.set_aspect("equal")
        ax.legend(fontsize=7, loc="lower left")
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return path


def plot_snm_histogram(ch: Characterization, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    lim = cspec()["limits"]
    fig, axs = plt.subplots(1, 2, figsize=(8, 3.2), dpi=72)
    for ax, mode in zip(axs, ("hold", "read")):
        sets = [(c, v, np.array(xs) * 1e3) for (f, c, v), xs in sorted(ch.mc.items()) if f == f"{mode}_snm"]
        allx = np.concatenate([x for *_, x in sets])
        bins = np.linspace(allx.min() - 5, allx.max() + 5, 25)
        for c, v, x in sets:
            ax.hist(x, bins=bins, alpha=0.5, label=f"{c} {v:g} V ({len(x)} runs)")
        ax.axvline(lim[f"{mode}_snm"]["mc_min"] * 1e3, color="r", ls="--", lw=1, label="MC limit (mean-3σ)")
        ax.set_xlabel(f"{mode} SNM (mV)")
        ax.set_ylabel("samples")
        ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return path


def plot_write_trip(ch: Characterization, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 2, figsize=(8, 3.2), dpi=72)
    for w in ch.waves:
        d = w.wave
        t = d[:, 0]
        m = (t >= RAMP[0] * SEG) & (t <= RAMP[1] * SEG)
        line, = axs[0].plot(d[m, 1], d[m, 4], lw=1, label=f"{w.corner}: trip {w.levels['bl'] * 1e3:.0f} mV")
        axs[0].plot(d[m, 1], d[m, 5], lw=1, ls="--", color=line.get_color())
        m = (t >= 2 * SEG + RAMP[0] * SEG) & (t <= 2 * SEG + RAMP[1] * SEG)
        line, = axs[1].plot(d[m, 3], d[m, 4], lw=1, label=f"{w.corner}: trip {w.levels['wl_q'] * 1e3:.0f} mV")
        axs[1].plot(d[m, 3], d[m, 5], lw=1, ls="--", color=line.get_color())
    axs[0].set_xlabel("BL (V), WL = VDD")
    axs[0].invert_xaxis()
    axs[1].set_xlabel("WL (V), BL = 0")
    for ax in axs:
        ax.set_ylabel("q (solid), qb (dashed) (V)")
        ax.legend(fontsize=7)
        ax.grid(alpha=0.3)
    axs[0].set_title(f"bitline write-trip, VDD {ch.waves[0].vdd:g} V", fontsize=9)
    axs[1].set_title("word-line write-trip", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return path


# ---------------------------------------------------------------- command line
def report(ch: Characterization) -> str:
    lines = ["| corner | VDD | hold SNM | read SNM | BL write-trip | WL write-trip |", "|---|---|---|---|---|---|"]
    keys = sorted({(c, v) for (_, c, v) in ch.corners}, key=lambda k: (cspec()["corners_long"].index(k[0]), k[1]))
    for c, v in keys:
        g = lambda f: _fmt_mv(ch.corners.get((f, c, v), float("nan")))
        lines.append(f"| {c} | {v:g} V | {g('hold_snm')} | {g('read_snm')} | {g('bl_trip')} | {g('wl_trip')} |")
    lines += ["", "| Monte Carlo | runs | mean | sigma | worst sample |", "|---|---|---|---|---|"]
    for (f, c, v), xs in sorted(ch.mc.items()):
        s = stats(xs)
        w = s["worst_high"] if f == "wl_trip" else s["worst_low"]
        lines.append(f"| {f} {c} {v:g} V | {s['n']} | {_fmt_mv(s['mean'])} | {_fmt_mv(s['sigma'])} | {_fmt_mv(w)} |")
    lines += ["", "| data retention | DRV |", "|---|---|"]
    lines += [f"| {c} (nominal devices) | {_fmt_mv(x)} |" for c, x in ch.drv.items()]
    for c, xs in ch.drv_mc.items():
        s = stats(xs)
        lines.append(f"| {c} MC ({s['n']} runs): mean / sigma / worst | {_fmt_mv(s['mean'])} / "
                     f"{_fmt_mv(s['sigma'])} / {_fmt_mv(s['worst_high'])} |")
    return "\n".join(lines)


DOCS = env.REPO / "blocks" / "sram16x16" / "docs"


def datasheet(docs: Path = DOCS, long: bool = False) -> bool:
    """The bitcell's datasheet (blocks/sram16x16/docs/sram16x16_cell_datasheet.md) and its three plots, from a
    fresh characterization of the reference netlist, written with its digest stamp (igalo/reports.py) and the
    verdict of every figure against its limit (`figure_verdicts`); True when every figure meets its limit."""
    from . import reports, verdicts as vd
    ch = characterize(sram.NETLIST.read_text(), long=long, tag="sram-cell" + ("-long" if long else ""))
    vs = judge(ch)
    docs.mkdir(parents=True, exist_ok=True)
    plot_butterflies(ch, docs / "sram_butterfly.png")
    plot_snm_histogram(ch, docs / "sram_snm_hist.png")
    plot_write_trip(ch, docs / "sram_write_trip.png")
    lim = cspec()["limits"]
    md = ["# sram16x16 bitcell: static noise margins, write-trip, data retention", "",
          "Generated by `python -m igalo.sram_char --datasheet` (`make sram-char`; `make` runs it too) from the "
          "reference netlist `../netlist/sram16x16.spice`; benches and definitions in `igalo/sram_char.py`, "
          "limits and their reasons in `spec/sram.yaml` (`characterization:`). "
          + ("Long form: every corner, " if long else "Short form: ")
          + f"Monte Carlo {len(next(iter(ch.mc.values()), []))} runs per corner, fixed seeds "
          f"{mc.seeds(long=long)[0]}..{mc.seeds(long=long)[-1]}.", "",
          "| check | limit (brief: none) | result |", "|---|---|---|"]
    for v in vs:
        L = lim[v.id]
        bound = (f"≤ {L['max_frac']:g}·VDD (MC mean+3σ ≤ {L['mc_max_frac']:g}·VDD)" if v.id == "wl_trip" else
                 f"≤ {L['max'] * 1e3:.0f} mV" if v.id == "drv" else
                 f"≥ {L['min'] * 1e3:.0f} mV (MC mean−3σ ≥ {L['mc_min'] * 1e3:.0f} mV)")
        md.append(f"| {v.id} | {bound} | {'PASS' if v.passed else 'FAIL'}: {v.message} |")
    md += ["", report(ch), "",
           f"Regulator VOUT lower limit (spec/ldo.yaml): {vout_min():g} V; the worst retention voltage above sits "
           f"{(vout_min() - max([x for x in ch.drv.values()] + [max(x) for x in ch.drv_mc.values()])) * 1e3:.0f} mV "
           "below it.", "",
           "![butterflies](sram_butterfly.png)", "", "![SNM histogram](sram_snm_hist.png)", "",
           "![write trip](sram_write_trip.png)", ""]
    fv = figure_verdicts(ch)
    md += [vd.render_section(fv)]
    reports.write(docs / "sram16x16_cell_datasheet.md", "\n".join(md))
    return all(v.passed for v in vs) and all(v.passed for v in fv)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="igalo.sram_char")
    ap.add_argument("--long", action="store_true", help="every corner and runs_long Monte Carlo samples")
    ap.add_argument("--plots", type=Path, help="write the butterfly, SNM histogram and write-trip PNGs here")
    ap.add_argument("--datasheet", action="store_true", help="write the cell datasheet and plots into " + str(DOCS))
    a = ap.parse_args(argv)
    if a.datasheet:
        ok = datasheet(long=a.long)
        print((DOCS / "sram16x16_cell_datasheet.md").read_text())
        return 0 if ok else 1
    ch = characterize(sram.NETLIST.read_text(), long=a.long, tag="sram-cell" + ("-long" if a.long else ""))
    print(report(ch))
    vs = judge(ch)
    for v in vs:
        print(f"[{'PASS' if v.passed else 'FAIL'}] {v.id}: {v.message}")
    if a.plots:
        a.plots.mkdir(parents=True, exist_ok=True)
        for p in (plot_butterflies(ch, a.plots / "sram_butterfly.png"),
                  plot_snm_histogram(ch, a.plots / "sram_snm_hist.png"),
                  plot_write_trip(ch, a.plots / "sram_write_trip.png")):
            print(f"plot: {p}")
    return 0 if all(v.passed for v in vs) else 1


if __name__ == "__main__":
    import sys
    sys.exit(main())
