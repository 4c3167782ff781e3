"""Liberty view of the 16x16 SRAM macro from transistor-level characterization (Lab 8).

   python -m igalo.sram_lib char [--corners tt,...] [--jobs N]   characterize (results JSON into build/sram_lib)
   python -m igalo.sram_lib write                                 .lib files and docs/sram16x16_liberty.md from
                                                                  those results (digest-stamped: igalo/reports.py)
   python -m igalo.sram_lib all                                   both (`make sram-lib`: tens of minutes)

What is characterized (thresholds: delays at 50 % VDD, transitions 10-90 %; data and CLK edges for constraints
100 ps; every figure at one corner per .lib: spec/sram.yaml `liberty.corners`, VDD per corner from `vdd:`):
  clock-to-Q      CLK rise to Q (rise and fall) and Q's transition, a table over CLK transition x Q load. One
                  transient per CLK transition: read row a, read row b, the output latches preset to b's word;
                  the three measured columns carry the three loads, rows a and b hold opposite words, so every
                  Q rises and falls.
  setup / hold    of A, D, WE: the latest change before CLK rise (setup_rising) and the earliest change after CLK
                  fall (hold_falling) that still give the right operation, found by a 0.5 ns scan down from the
                  safe end and a 20 ps bisection (`constraint`). The macro has no input registers: its word
                  line and write drivers follow A, WE and D through the whole CLK-high phase, so hold is
                  measured from the falling edge (it may be negative: a row's bitlines are already split or
                  written by then). Each pin has a read and a write case (a late address
                  writes the wrong row; a late WE fall turns a read into a write, and so on: CASES); the pin's
                  figure is the worse of them. A trial passes when the read returns the stored word and, at the
                  end, both rows hold what they must (a disturbed or wrongly written row fails it).
  pin capacitance charge drawn by each input's source over a rising ramp, / VDD
  energy          read and write, per access: the supply's energy over one cycle minus leakage x cycle, all 16
                  outputs toggling / all 8 written cells flipping (worst case), on the whole macro, no Q load
  leakage         VDD x supply current at DC, CLK low, on the whole macro (every cell holding a checkerboard)

Why a trimmed netlist for timing: one transient of the whole macro (2100 PSP devices) costs about 10 s per 5 ns
cycle here, and the constraints need about 200 two-cycle trials per corner. The trimmed netlist keeps every path
the measured figures go through: the control block and the row and column decoders whole, three full data bits
(colio, colmux and both columns of 16 cells: the measured bitlines carry their real load), and on the two
accessed rows a cell in every column (the word line's real load). The other 5 bits are reduced to the
transistors whose gates hang on the control lines (precharge, equalize, write-enable, isolation, sense-enable,
column select: their gate load on PCHB, WDEN, ISO, SAE, SEL, SELB is the real one; their channels are tied to
the rail), with their accessed cells on bitlines held at VDD. What it loses: the other columns' bitline currents
in the supply (energy and leakage are therefore taken on the whole macro) and the unaccessed rows' cells in the
10 reduced columns (only their bitlines see them). The accessed addresses 0 and 31 differ in every address bit:
row 0 / column 0 of each pair against row 15 / column 1, so the column select switches between them. `validate` compares its
clock-to-Q against the whole macro.
"""
from __future__ import annotations

import json
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import corners as crn, env, ngspice, runs, sram

NAME = "sram16x16"
COLS = 16                         # physical columns
BITS = COLS // sram.MUX           # data bits (2:1 column mux: 32 words x 8 bits)
MCOLS = 3                         # measured bits of the trimmed netlist (each a colio, a colmux, both columns)
ADDR_A, ADDR_B = 0, sram.WORDS - 1   # accessed addresses: every address bit differs (row 0 / column 0 of each
                                     # pair against row 15 / column 1: the column select switches too)
X = [1, 0, 1]                     # the word of address a in the measured bits (address b holds its complement)
LIB_DIR = env.REPO / "blocks" / "sram16x16" / "lib"
OUT = env.BUILD / "sram_lib"


def lspec() -> dict:
    return sram.spec()["liberty"]


def timing() -> dict:
    return sram.spec()["timing"]


# ---------------------------------------------------------------- trimmed netlist
def load_colio(netlist: str, cell: str = "colio", ctl: tuple = ("PCHB", "SAE", "ISO", "WDEN")) -> str:
    """`<cell>_load <ctl> VDD VSS`: the devices of the netlist's colio (or colmux) whose gate is a control line,
    channels tied to the rail of their type (PMOS to VDD, NMOS to VSS): the control lines' gate load only."""
    m = [x for x in sram._SUBCKT.finditer(netlist) if x.group(1).lower() == cell]
    if not m:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    lines = [f".subckt {cell}_load {' '.join(ctl)} VDD VSS"]
    ctl = {c.lower() for c in ctl}
    for ln in m[0].group(0).splitlines():
        tok = ln.split()
        if tok and tok[0][0] in "Xx" and len(tok) > 5 and tok[2].lower() in ctl:
            rail = "VDD" if "pmos" in tok[5] else "VSS"
            lines.append(" ".join([tok[0], rail, tok[2], rail, rail] + tok[5:]))
    lines.append(f".ends {cell}_load")
    return "\n".join(lines) + "\n"


def load_cells(netlist: str) -> str:
    return load_colio(netlist) + load_colio(netlist, "colmux", ("SEL", "SELB", "PCHB"))


def trimmed_top(name: str = "sram_trim") -> str:
    """The trimmed macro: pins VDD VSS CLK WE A0..A4 D0..D2 Q0..Q2 (see the module doc)."""
    lines = sram._periphery(sram.MUX * MCOLS, name, sram.ROWS)
    for c in range(sram.MUX * MCOLS):
        lines += [f"Xr{r}c{c} bl{c} blb{c} wl{r} VDD VSS bitcell" for r in range(sram.ROWS)]
    rows = sorted({sram.cell_of(a, 0)[0] for a in (ADDR_A, ADDR_B)})
    for b in range(MCOLS, BITS):
        lines.append(f"Xld{b} pchb sae iso wden VDD VSS colio_load")
        lines.append(f"Xlm{b} sel selb pchb VDD VSS colmux_load")
        lines += [f"Xr{r}c{c} VDD VDD wl{r} VDD VSS bitcell" for r in rows for c in (2 * b, 2 * b + 1)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- stimulus
@dataclass
class Level:
    """A digital input: value v0 until each (t, v) change (times of the 50 % crossing), edges of `edge` 0-100 %."""
    v0: int
    changes: list

    def pwl(self, vdd: float, edge: float) -> str:
        pts, cur = [(0.0, self.v0 * vdd)], self.v0
        for t, v in sorted(self.changes):
            if v == cur:
                continue
            pts += [(t - edge / 2, cur * vdd), (t + edge / 2, v * vdd)]
            cur = v
        return "PWL(" + " ".join(f"{t * 1e12:.2f}p {y:.5g}" for t, y in pts) + ")"


def clk_times(k: int, t_clk_edge: float) -> tuple[float, float]:
    """50 % crossings of CLK rise and fall in cycle k."""
    tm = timing()
    T = tm["t_cycle"]
    return k * T + tm["rise"] * T + t_clk_edge / 2, k * T + tm["fall"] * T + t_clk_edge / 2


def clk_pwl(cycles, vdd: float, edge: float) -> str:
    """CLK pulses in the given cycles (CLK stays low in the others)."""
    tm = timing()
    T = tm["t_cycle"]
    pts = [(0.0, 0.0)]
    for k in cycles:
        pts += [(k * T + tm["rise"] * T, 0.0), (k * T + tm["rise"] * T + edge, vdd),
                (k * T + tm["fall"] * T, vdd), (k * T + tm["fall"] * T + edge, 0.0)]
    return "PWL(" + " ".join(f"{t * 1e12:.2f}p {y:.5g}" for t, y in pts) + ")"


def edge_of(slew: float) -> float:
    """0-100 % ramp time of a linear edge whose 10-90 % transition is `slew`."""
    return slew / 0.8


def _addr(addr: int) -> list[int]:
    return [(addr >> i) & 1 for i in range(sram.ABITS)]


def _ic(words: dict, nbits: int, vdd: float) -> list[str]:
    """.ic lines: words {address: [bit per data bit]}; every other cell of the simulated columns a fixed
    pattern."""
    out = []
    rng = np.random.default_rng(7)
    given = {sram.cell_of(a, k): bits[k] for a, bits in words.items() for k in range(nbits)}
    for r in range(sram.ROWS):
        for c in range(sram.MUX * nbits):
            rnd = int(rng.integers(0, 2))
            b = given.get((r, c), rnd)
            out.append(f".ic v(xm.xr{r}c{c}.q)={vdd * b:.4g} v(xm.xr{r}c{c}.qb)={vdd * (1 - b):.4g}")
    return out


def deck(netlist: str, corner: crn.Corner, cycles: list, clk_edge: float, a: list[Level], we: Level,
         d: list[Level], rows: dict, loads: list[float], probes: list[str], full: bool = False,
         t_stop: float | None = None, q_init: list | None = None) -> str:
    """A transient of the trimmed (or whole) macro: CLK pulses in `cycles`, the inputs as Levels, cells of `rows`
    (and every other cell of the simulated columns) and the output latches (q_init) set at t = 0."""
    v = sram.vdd(corner)
    tm = timing()
    cols = BITS if full else MCOLS
    body = sram.leaves(netlist) + (sram.top(COLS, "sram_full") if full else load_cells(netlist) + trimmed_top())
    e_data = edge_of(lspec()["data_slew"])
    lines = [f"* {NAME} characterization, corner {corner.label()}, {'whole macro' if full else 'trimmed'}",
             corner.lib_lines(), body, f"VDD vdd 0 {v}",
             f"Xm vdd 0 clk we {' '.join(f'a{i}' for i in range(sram.ABITS))} "
             f"{' '.join(f'd{c}' for c in range(cols))} {' '.join(f'q{c}' for c in range(cols))} "
             f"{'sram_full' if full else 'sram_trim'}",
             f"VCLK clk 0 {clk_pwl(cycles, v, clk_edge)}",
             f"VWE we 0 {we.pwl(v, e_data)}"]
    lines += [f"VA{i} a{i} 0 {a[i].pwl(v, e_data)}" for i in range(sram.ABITS)]
    for c in range(cols):
        lines.append(f"VD{c} d{c} 0 {d[c % len(d)].pwl(v, e_data)}")
        if loads[c % len(loads)] > 0:
            lines.append(f"CQ{c} q{c} 0 {loads[c % len(loads)]:.4g}")
    lines += _ic(rows, cols, v)
    if q_init is not None:
        lines += [f".ic v(q{c})={v * q_init[c % len(q_init)]:.4g} v(xm.xcol{c}.qn)={v * (1 - q_init[c % len(q_init)]):.4g}"
                  for c in range(cols)]
    stop = t_stop or (max(cycles) + 1) * tm["t_cycle"]
    lines += [f".temp {corner.temp}", ".options klu method=gear", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {tm['t_step']} {stop * 1e9:.4f}n 0 {lspec()['t_max']}",
              f"wrdata char.dat {' '.join(probes)}", "echo IGALO done=1", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(dk: str, name: str, hung_after: float = runs.HUNG_LONG) -> tuple[np.ndarray, dict]:
    r = ngspice.run(dk, name=name, hung_after=hung_after, expect=("done",))
    f = r.rundir / "char.dat"
    names = f.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(f, skiprows=1)
    return data, {n.lower(): k for k, n in enumerate(names)}, r


def _cross(t, y, level, t0, t1, rising=None):
    """First crossing of `level` in [t0, t1] (optionally only rising / falling), linear interpolation."""
    i0, i1 = np.searchsorted(t, t0), min(np.searchsorted(t, t1), len(t) - 1)
    for k in range(i0, i1):
        a, b = y[k] - level, y[k + 1] - level
        if a == b or a * b > 0 or (a == 0 and k > i0):
            continue
        if rising is True and not b > a or rising is False and not b < a:
            continue
        return t[k] + (t[k + 1] - t[k]) * a / (a - b)
    return None


# ---------------------------------------------------------------- clock to Q
def clk_to_q(netlist: str, corner: crn.Corner, slew: float, loads: list[float], tag: str = "lib",
             full: bool = False) -> dict:
    """One transient: read a, read b, the output latches preset to b's word (so every Q switches in both cycles).
    Returns per load (one measured column each): cell_rise, cell_fall, rise_transition, fall_transition (s).
    full: the whole macro instead of the trimmed netlist (every column holds the pattern, the loads repeat)."""
    v = sram.vdd(corner)
    e = edge_of(slew)
    assert len(loads) == MCOLS, "one load per measured column"
    word = [X[c % MCOLS] for c in range(BITS if full else MCOLS)]
    rows = {ADDR_A: word, ADDR_B: [1 - b for b in word]}
    seq = [ADDR_A, ADDR_B]
    T = timing()["t_cycle"]
    a = [Level(_addr(seq[0])[i], [(k * T, _addr(r)[i]) for k, r in enumerate(seq)]) for i in range(sram.ABITS)]
    dk = deck(netlist, corner, [0, 1], e, a, Level(0, []), [Level(0, [])], rows, loads,
              ["v(clk)"] + [f"v(q{c})" for c in range(MCOLS)], q_init=[1 - b for b in X], full=full)
    data, col, _ = simulate(dk, f"{tag}-c2q{'full' if full else ''}-{corner.name}")
    t = data[:, 0]
    out = {}
    for c in range(MCOLS):
        y = data[:, col[f"v(q{c})"]]
        res = {}
        for k in (0, 1):
            tr, _ = clk_times(k, e)
            t50 = _cross(t, y, v / 2, tr - 0.2e-9, (k + 1) * T)
            if t50 is None:
                raise ngspice.SimError(f"{corner.name}: Q{c} did not switch in cycle {k} (slew {slew:g})")
            rising = y[np.searchsorted(t, t50) + 1] > v / 2
            lo = _cross(t, y, 0.1 * v, tr - 0.2e-9, (k + 1) * T, rising)
            hi = _cross(t, y, 0.9 * v, tr - 0.2e-9, (k + 1) * T, rising)
            kind = "rise" if rising else "fall"
            res[f"cell_{kind}"] = t50 - tr
            res[f"{kind}_transition"] = abs(hi - lo)
        out[loads[c]] = res
    return out


# ---------------------------------------------------------------- setup and hold
# case: (moving pin, constraint, operation of the cycle under test: "r" reads row a, "w" writes ~X into row a)
CASES = {
    "A_setup_read":   ("A", "setup", "r"),   # A b -> a late: the read shows row b
    "A_setup_write":  ("A", "setup", "w"),   # A b -> a late: row b is written
    "A_hold_read":    ("A", "hold", "r"),    # A a -> b early: row b opens on bitlines that are not precharged
    "A_hold_write":   ("A", "hold", "w"),    # A a -> b early: row b is written, row a not completely
    "WE_setup_write": ("WE", "setup", "w"),  # WE 0 -> 1 late: the write is too short
    "WE_setup_read":  ("WE", "setup", "r"),  # WE 1 -> 0 late: the read writes D into row a
    "WE_hold_write":  ("WE", "hold", "w"),   # WE 1 -> 0 early: the write is cut short
    "WE_hold_read":   ("WE", "hold", "r"),   # WE 0 -> 1 early: the read ends as a write of D
    "D_setup":        ("D", "setup", "w"),   # D X -> ~X late: row a keeps X
    "D_hold":         ("D", "hold", "w"),    # D ~X -> X early: row a gets X back
}


def trial(netlist: str, corner: crn.Corner, case: str, offset: float, tag: str = "lib") -> tuple[bool, str]:
    """One trial: CLK pulses in cycle 1 only (cycle 0 idle, bitlines precharged, output latches preset to the
    complement of what the read must return); the moving pin changes at t_rise(1) - offset (setup) or
    t_fall(1) + offset (hold); every other input is set half-way between cycle 0's CLK fall time and cycle 1's
    rise. Rows at the start: a = X, and b = ~X for a read (a read of the wrong row shows on Q) or b = X for a
    write of ~X into a (a write into the wrong row shows in b). (passed, what was wrong)."""
    pin, kind, op = CASES[case]
    v = sram.vdd(corner)
    T = timing()["t_cycle"]
    t_set = (timing()["fall"] + 1.0) / 2 * T
    tr1, tf1 = clk_times(1, edge_of(lspec()["clk_slew"]))
    t_move = tr1 - offset if kind == "setup" else tf1 + offset
    nx = [1 - b for b in X]
    rows = {ADDR_A: X, ADDR_B: nx if op == "r" else X}
    want = {ADDR_A: nx if op == "w" else X, ADDR_B: rows[ADDR_B]}
    we_op = 1 if op == "w" else 0
    addr_a, addr_b = _addr(ADDR_A), _addr(ADDR_B)
    # defaults: the address of row a, WE for the operation, D = ~X (what a write puts, what a stray write puts)
    a_lv = [Level(addr_a[i], []) for i in range(sram.ABITS)]
    we = Level(we_op, [])
    d = [Level(nx[c], []) for c in range(MCOLS)]
    if pin == "A":
        a_lv = [Level(addr_b[i], [(t_move, addr_a[i])]) if kind == "setup" else
                Level(addr_a[i], [(t_move, addr_b[i])]) for i in range(sram.ABITS)]
    elif pin == "WE":
        we = Level(1 - we_op, [(t_move, we_op)]) if kind == "setup" else Level(we_op, [(t_move, 1 - we_op)])
    else:
        d = [Level(X[c], [(t_move, nx[c])]) if kind == "setup" else Level(nx[c], [(t_move, X[c])])
             for c in range(MCOLS)]
    probes = [f"v(q{c})" for c in range(MCOLS)] + ["v(xm.xr{}c{}.q)".format(*sram.cell_of(a, b))
                                                   for a in (ADDR_A, ADDR_B) for b in range(MCOLS)]
    t_stop = 2 * T + 0.15 * T                  # after the latest hold change, before a next cycle would start
    dk = deck(netlist, corner, [1], edge_of(lspec()["clk_slew"]), a_lv, we, d, rows,
              [lspec()["constraint_load"]], probes, t_stop=t_stop, q_init=nx)
    data, col, _ = simulate(dk, f"{tag}-trial-{corner.name}")
    return judge_trial(data, col, v, op, want, T + timing()["sample"] * T)


def judge_trial(data: np.ndarray, col: dict, v: float, op: str, want: dict, t_sample: float) -> tuple[bool, str]:
    """Pure: the rows' cells at the end against `want`, and for a read Q at t_sample against row a's word."""
    t, end = data[:, 0], data[-1]
    why = []
    for a, bits in want.items():
        for k, b in enumerate(bits):
            if (end[col["v(xm.xr{}c{}.q)".format(*sram.cell_of(a, k))]] > v / 2) != bool(b):
                why.append(f"address {a} bit {k}")
    if op == "r":
        i = min(int(np.searchsorted(t, t_sample)), len(t) - 1)
        for c, b in enumerate(want[ADDR_A]):
            if (data[i, col[f"v(q{c})"]] > v / 2) != bool(b):
                why.append(f"Q{c}")
    return not why, ", ".join(why)


def previous_constraints(doc: Path | None = None) -> dict:
    """{corner: {case: offset (s)}} from the committed table of the last characterization
    (docs/sram16x16_liberty.md): the seeds of `constraint(guess=...)`."""
    doc = doc or DOC
    out: dict = {}
    if not Path(doc).exists():
        return out
    corners = None
    for ln in Path(doc).read_text().splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if cells and cells[0] == "figure":
            corners = cells[1:]
            continue
        if corners is None or not cells or "(" not in cells[0]:
            continue
        case = cells[0].split("(")[0].strip().replace(" ", "_")
        if case not in CASES:
            continue
        for c, v in zip(corners, cells[1:]):
            m = re.match(r"([-\d.]+) ps", v)
            if m:
                out.setdefault(c, {})[case] = float(m.group(1)) * 1e-12
    return out


def constraint(netlist: str, corner: crn.Corner, case: str, lo: float, hi: float, tol: float = 20e-12,
               step: float = 0.5e-9, tag: str = "lib", guess: float | None = None, window: float = 60e-12) -> float:
    """The smallest offset (s) in [lo, hi] from which every larger offset passes (setup: time before CLK rise;
    hold: time after CLK fall). Pass/fail need not be monotone (an early address change can open the next row
    on bitlines that the read has already pulled apart, and that may fail at one offset and pass at another):
    so a scan down from hi in `step`s finds the first failure, then bisection narrows [fail, pass] to `tol`.
    Raises if hi itself fails; returns lo when no scanned offset fails (the figure is then a bound).
    guess (a seed: the last characterization's figure): a trial at guess + window must pass and one at
    guess - window fail, and bisection narrows that bracket (6 trials instead of ~14); a seed at lo (a bound)
    is confirmed by trials at lo and half-way. A seed that does not bracket falls back to the scan."""
    ok, why = trial(netlist, corner, case, hi, tag)
    if not ok:
        raise ngspice.SimError(f"{corner.name} {case}: fails even at offset {hi * 1e9:.2f} ns ({why})")

    def bisect(good: float, bad: float) -> float:
        """Narrow [bad, good] (good passes, bad fails) to tol; the passing end as the .lib will hold it."""
        while good - bad > tol:
            mid = 0.5 * (good + bad)
            if trial(netlist, corner, case, mid, tag)[0]:
                good = mid
            else:
                bad = mid
        return written(good)

    def written(good: float) -> float:
        """`write` rounds a figure up to the next ps; that rounded figure must pass a trial of its own. Within a few
        ps of the edge pass/fail is not monotone (tt, A setup of a read: -265.625 ps passes, -265 ps fails, -262 ps
        passes), so a rounded figure that fails moves toward safety by tol until one passes."""
        v = math.ceil(good * 1e12 - 1e-6) * 1e-12
        while not trial(netlist, corner, case, v, tag)[0]:
            if v >= hi:
                raise ngspice.SimError(f"{corner.name} {case}: no passing offset up to {hi * 1e9:.2f} ns")
            v = min(hi, math.ceil((v + tol) * 1e12 - 1e-6) * 1e-12)
        return v

    if guess is not None:
        if guess <= lo + 1e-15:
            if trial(netlist, corner, case, lo, tag)[0] and trial(netlist, corner, case, 0.5 * (lo + hi), tag)[0]:
                return lo
        else:
            g_hi, g_lo = min(hi, guess + window), max(lo, guess - window)
            if trial(netlist, corner, case, g_hi, tag)[0] and not trial(netlist, corner, case, g_lo, tag)[0]:
                return bisect(g_hi, g_lo)
    good, bad = hi, None
    for x in np.arange(hi - step, lo - step / 2, -step):
        x = max(float(x), lo)
        if trial(netlist, corner, case, x, tag)[0]:
            good = x
        else:
            bad = x
            break
    if bad is None:
        return lo
    return bisect(good, bad)


# ---------------------------------------------------------------- pin capacitance, energy, leakage
def pin_caps(netlist: str, corner: crn.Corner, tag: str = "lib") -> dict:
    """Charge into each input over a 100 ps rising ramp (macro idle, CLK low; CLK last) / VDD, in F."""
    v = sram.vdd(corner)
    starts = {"a0": 1e-9, "a4": 1.7e-9, "we": 2.4e-9, "d0": 3.1e-9, "clk": 4e-9}
    win = 0.6e-9
    e = edge_of(lspec()["data_slew"])
    zero = Level(0, [])
    a = [Level(0, [(starts["a0"], 1)])] + [zero] * (sram.ABITS - 2) + [Level(0, [(starts["a4"], 1)])]
    dk = deck(netlist, corner, [], e, a, Level(0, [(starts["we"], 1)]), [Level(0, [(starts["d0"], 1)]), zero, zero],
              {ADDR_A: X, ADDR_B: [1 - b for b in X]}, [0.0], ["i(va0)", "i(va4)", "i(vwe)", "i(vd0)", "i(vclk)"],
              t_stop=5e-9)
    # CLK: its own source rises at starts["clk"] (override the cycle clock: one rising ramp only)
    dk = re.sub(r"^VCLK clk 0 .*$", f"VCLK clk 0 {Level(0, [(starts['clk'], 1)]).pwl(v, e)}", dk, flags=re.M)
    dk = dk.replace(f"tran {timing()['t_step']}", "tran 5p")
    data, col, _ = simulate(dk, f"{tag}-cap-{corner.name}")
    t = data[:, 0]
    out = {}
    for pin, t0 in starts.items():
        m = (t >= t0 - e) & (t <= t0 - e + win)
        out[pin] = float(-np.trapezoid(data[m, col[f"i(v{pin})"]], t[m]) / v)
    return out


def cell_leakage(netlist: str, corner: crn.Corner, tag: str = "lib") -> float:
    """Leakage of one bitcell holding q = 0 in hold (WL = 0, bitlines at VDD, their current counted): the cut
    cell of igalo.sram_char with its inputs at the stored state, an exact DC point (a closed symmetric cell has a
    metastable DC solution too)."""
    from . import sram_char
    v = sram.vdd(corner)
    params, cell = sram_char.cell_parts(netlist)
    dk = "\n".join([f"* bitcell leakage, corner {corner.label()}", corner.lib_lines(), params, cell,
                    sram_char.open_loop(cell), f"VDD vdd 0 {v}", f"VBL bl 0 {v}", f"VBLB blb 0 {v}", "VWL wl 0 0",
                    "VQ x 0 0", f"VQB y 0 {v}", "XC bl blb wl vdd 0 x y bitcell_open", f".temp {corner.temp}",
                    ".control", "op", f"let p = -(i(VDD) + i(VBL) + i(VBLB)) * {v}", "echo IGALO p=$&p", ".endc",
                    ".end"]) + "\n"
    return ngspice.run(dk, f"{tag}-cellleak-{corner.name}", expect=("p",)).values["p"]


def leakage(netlist: str, corner: crn.Corner, tag: str = "lib") -> dict:
    """Macro leakage, CLK low: 256 x the bitcell's (cell_leakage) + the periphery's. The periphery (control,
    decoder, 16 columns, the cells left out) is a transient from initial conditions (the output latches set, 3
    ns, the current averaged over the last 1 ns), not an `op`: the output latches are bistable and the DC solver
    (gmin stepping) settles them at their metastable point, with crowbar current. Why not the whole macro at
    once: the same problem with 256 cells, and 3.5 min for one op that still came out metastable (2.7 mW)."""
    v = sram.vdd(corner)
    empty = re.sub(r"(?ms)^(\.subckt\s+bitcell\b[^\n]*\n).*?^(\.ends\b)", r"\1\2", sram.leaves(netlist))
    lines = [f"* {NAME} periphery leakage, corner {corner.label()}", corner.lib_lines(), empty,
             sram.top(COLS, "sram_full"), f"VDD vdd 0 {v}",
             f"Xm vdd 0 0 0 {' '.join(['0'] * sram.ABITS)} {' '.join(['0'] * BITS)} "
             f"{' '.join(f'q{c}' for c in range(BITS))} sram_full"]
    lines += [f".ic v(q{c})={v * (c % 2):.4g} v(xm.xcol{c}.qn)={v * (1 - c % 2):.4g}" for c in range(BITS)]
    lines += [f".temp {corner.temp}", ".options klu method=gear", ".control", "tran 10p 3n",
              "meas tran ileak avg i(VDD) from=2n to=3n", f"let pleak = -ileak * {v}",
              "echo IGALO pleak=$&pleak", "quit", ".endc", ".end"]
    r = ngspice.run("\n".join(lines) + "\n", name=f"{tag}-leak-{corner.name}", expect=("pleak",),
                    hung_after=runs.HUNG_LONG)
    cells = sram.ROWS * COLS * cell_leakage(netlist, corner, tag)
    return {"total": cells + r.values["pleak"], "cells": cells, "periphery": r.values["pleak"]}


def energy(netlist: str, corner: crn.Corner, p_leak: float, tag: str = "lib") -> dict:
    """Whole macro, three cycles: read b, read a (all 8 Q toggle), write ~a into a (all 8 cells flip).
    E = integral of VDD x I(VDD) over the cycle - leakage x cycle (J)."""
    v = sram.vdd(corner)
    T = timing()["t_cycle"]
    e = edge_of(lspec()["clk_slew"])
    xw = [c % 2 for c in range(BITS)]
    nx = [1 - b for b in xw]
    seq = [ADDR_B, ADDR_A, ADDR_A]
    a = [Level(_addr(seq[0])[i], [(k * T, _addr(r)[i]) for k, r in enumerate(seq)]) for i in range(sram.ABITS)]
    we = Level(0, [(2 * T, 1)])
    d = [Level(nx[c], []) for c in range(BITS)]
    rows = {ADDR_A: xw, ADDR_B: nx}
    dk = deck(netlist, corner, [0, 1, 2], e, a, we, d, rows, [0.0], ["i(vdd)"] + [f"v(q{c})" for c in range(2)], full=True)
    data, col, _ = simulate(dk, f"{tag}-energy-{corner.name}")
    t = data[:, 0]
    out = {}
    for k, name in ((1, "read"), (2, "write")):
        m = (t >= k * T) & (t <= (k + 1) * T)
        out[name] = float(-np.trapezoid(data[m, col["i(vdd)"]], t[m]) * v - p_leak * T)
    return out


# ---------------------------------------------------------------- the whole characterization
def constraint_ranges() -> dict:
    """Bisection ranges (s): setup offsets from the previous CLK fall to the next one; hold offsets from just after
    the CLK rise to just before the end of the cycle."""
    tm = timing()
    T = tm["t_cycle"]
    high = (tm["fall"] - tm["rise"]) * T
    return {"setup": (-high + 0.1e-9, T - high - 0.5e-9), "hold": (-high + 0.3e-9, 1.4e-9)}


def characterize(netlist: str, corner: crn.Corner, short: bool = False, tag: str = "lib",
                 cases: list | None = None, seeds: dict | None = None) -> dict:
    """Every figure of one corner's .lib. short: one CLK transition (the middle), no constraints, no energy.
    seeds: {case: offset} to start each constraint search from (see `constraint`)."""
    ls = lspec()
    t0 = time.time()
    res = {"corner": corner.name, "vdd": sram.vdd(corner), "temp": corner.temp, "mos": corner.mos,
           "slews": ls["clk_slews"], "loads": ls["loads"], "c2q": {}, "constraints": {}}
    slews = [ls["clk_slews"][len(ls["clk_slews"]) // 2]] if short else ls["clk_slews"]
    for s in slews:
        res["c2q"][f"{s:.4g}"] = {f"{k:.4g}": v for k, v in clk_to_q(netlist, corner, s, ls["loads"], tag).items()}
    res["caps"] = pin_caps(netlist, corner, tag)
    res["leakage"] = leakage(netlist, corner, tag)["total"]
    if not short:
        rng = constraint_ranges()
        for case in (cases or CASES):
            lo, hi = rng[CASES[case][1]]
            res["constraints"][case] = constraint(netlist, corner, case, lo, hi, tag=tag,
                                                  guess=(seeds or {}).get(case))
            if res["constraints"][case] == lo:      # no scanned offset failed: the figure is a bound
                res.setdefault("at_range_edge", []).append(case)
            print(f"  {corner.name} {case}: {res['constraints'][case] * 1e12:.0f} ps", flush=True)
        res["energy"] = energy(netlist, corner, res["leakage"], tag)
    res["runtime"] = time.time() - t0
    return res


def validate(netlist: str, corner: crn.Corner, tag: str = "lib") -> dict:
    """Clock-to-Q of the trimmed netlist against the whole macro (same bench, middle slew, the loads)."""
    ls = lspec()
    s = ls["clk_slews"][len(ls["clk_slews"]) // 2]
    return {"trimmed": clk_to_q(netlist, corner, s, ls["loads"], tag),
            "whole": clk_to_q(netlist, corner, s, ls["loads"], tag, full=True)}


# ---------------------------------------------------------------- Liberty writer (pure)
def _vals(rows: list[list[float]], scale: float) -> str:
    return ", \\\n".join('"' + ", ".join(f"{x * scale:.4f}" for x in r) + '"' for r in rows)


def liberty(res: dict, name: str = NAME) -> str:
    """Liberty text of one corner from its results (units: ns, pF, V, uA, nW, fJ)."""
    ls = lspec()
    slews, loads = res["slews"], res["loads"]
    lib = f"{name}_{res['corner']}"

    def table(key):
        return [[res["c2q"][f"{s:.4g}"][f"{l:.4g}"][key] for l in loads] for s in slews]

    cons = res["constraints"]

    def binding(pin, kind):
        return max((k for k in cons if k.startswith(pin + "_") and f"_{kind}" in k), key=lambda k: cons[k])

    def worst(pin, kind):
        # rounded up to the next ps: the bisection's passing end lies at or below it
        return math.ceil(cons[binding(pin, kind)] * 1e12 - 1e-6) * 1e-12

    bind = " ".join(f"{p}_{t}={binding(p, k)}" for p in ("A", "D", "WE")
                    for k, t in (("setup", "setup_rising"), ("hold", "hold_falling")))
    edge = ", ".join(res.get("at_range_edge", [])) or "none"

    def ctiming(pin):
        out = []
        for kind, ttype in (("setup", "setup_rising"), ("hold", "hold_falling")):
            v = worst(pin, kind) * 1e9
            out.append(f"""      timing () {{
        related_pin : "CLK" ;
        timing_type : {ttype} ;
        rise_constraint (scalar) {{ values ("{v:.4f}") ; }}
        fall_constraint (scalar) {{ values ("{v:.4f}") ; }}
      }}""")
        return "\n".join(out)

    caps = res["caps"]
    e = res["energy"]
    idx1 = ", ".join(f"{s * 1e9:.4f}" for s in slews)
    idx2 = ", ".join(f"{l * 1e12:.4f}" for l in loads)
    c2q = "\n".join(f"""        {k} (c2q) {{
          values ( \\
{_vals(table(k), 1e9)} ) ;
        }}""" for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"))
    return f"""/* {name}: 32 words x 8 bits SRAM macro, 16 x 16 cells on a 2:1 column mux (Igalo, IHP SG13G2 sg13_lv
   devices), corner {res['corner']} ({res['mos']}, {res['temp']:g} C, VDD {res['vdd']:g} V). Generated by igalo/sram_lib.py from ngspice
   characterization: do not edit. Clock-to-Q, setup and hold on the trimmed netlist (see igalo/sram_lib.py),
   leakage and energy on the whole macro. Constraints at {ls['clk_slew'] * 1e12:.0f} ps CLK and
   {ls['data_slew'] * 1e12:.0f} ps data transitions. The macro has no input registers: A, D and WE must be stable
   from the setup time before CLK rises until the hold time after CLK falls. Energies: all 8 outputs toggling
   (read), all 8 cells flipping (write), internal only (no output load).
   binding cases: {bind}
   cases that pass over the whole search range (their figure is a bound): {edge} */
library ({lib}) {{
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  slew_upper_threshold_pct_rise : 90 ;
  slew_lower_threshold_pct_rise : 10 ;
  slew_upper_threshold_pct_fall : 90 ;
  slew_lower_threshold_pct_fall : 10 ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  nom_process : 1 ;
  nom_temperature : {res['temp']:g} ;
  nom_voltage : {res['vdd']:g} ;
  operating_conditions ({res['corner']}) {{
    process : 1 ;
    temperature : {res['temp']:g} ;
    voltage : {res['vdd']:g} ;
  }}
  default_operating_conditions : {res['corner']} ;
  lu_table_template (c2q) {{
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("{idx1}") ;
    index_2 ("{idx2}") ;
  }}
  type (bus8) {{
    base_type : array ;
    data_type : bit ;
    bit_width : 8 ;
    bit_from : 7 ;
    bit_to : 0 ;
    downto : true ;
  }}
  type (bus5) {{
    base_type : array ;
    data_type : bit ;
    bit_width : 5 ;
    bit_from : 4 ;
    bit_to : 0 ;
    downto : true ;
  }}
  cell ({name}) {{
    area : {ls['area_um2']:.1f} ;
    is_macro_cell : true ;
    dont_touch : true ;
    dont_use : true ;
    interface_timing : true ;
    cell_leakage_power : {res['leakage'] * 1e9:.4f} ;
    pg_pin (VDD) {{
      voltage_name : VDD ;
      pg_type : primary_power ;
    }}
    pg_pin (VSS) {{
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }}
    pin (CLK) {{
      direction : input ;
      clock : true ;
      capacitance : {caps['clk'] * 1e12:.5f} ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      internal_power () {{
        when : "!WE" ;
        rise_power (scalar) {{ values ("{e['read'] * 1e15:.2f}") ; }}
        fall_power (scalar) {{ values ("0.0") ; }}
      }}
      internal_power () {{
        when : "WE" ;
        rise_power (scalar) {{ values ("{e['write'] * 1e15:.2f}") ; }}
        fall_power (scalar) {{ values ("0.0") ; }}
      }}
    }}
    pin (WE) {{
      direction : input ;
      capacitance : {caps['we'] * 1e12:.5f} ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
{ctiming("WE")}
    }}
    bus (A) {{
      bus_type : bus5 ;
      direction : input ;
      capacitance : {max(caps['a0'], caps.get('a4', 0.0)) * 1e12:.5f} ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
{ctiming("A")}
    }}
    bus (D) {{
      bus_type : bus8 ;
      direction : input ;
      capacitance : {caps['d0'] * 1e12:.5f} ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
{ctiming("D")}
    }}
    bus (Q) {{
      bus_type : bus8 ;
      direction : output ;
      max_capacitance : {max(loads) * 1e12:.4f} ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {{
        related_pin : "CLK" ;
        timing_type : rising_edge ;
{c2q}
      }}
    }}
  }}
}}
"""


# ---------------------------------------------------------------- reading a .lib back (for the tests)
def lib_numbers(text: str) -> dict:
    """A few numbers of a .lib written by liberty(): leakage (W), CLK capacitance (F), the c2q tables (s),
    the read/write energies (J), setup/hold per pin (s), the case that binds each (`binding`)."""
    out = {"binding": dict(re.findall(r"(\w+_(?:setup_rising|hold_falling))=(\w+)", text.split("*/")[0])),
           "leakage": float(re.search(r"cell_leakage_power : ([\d.eE+-]+)", text).group(1)) * 1e-9}
    out["clk_cap"] = float(re.search(r"pin \(CLK\).*?capacitance : ([\d.]+)", text, re.S).group(1)) * 1e-12
    idx = re.search(r'lu_table_template \(c2q\).*?index_1 \("([^"]+)"\).*?index_2 \("([^"]+)"\)', text, re.S)
    out["slews"] = [float(x) * 1e-9 for x in idx.group(1).split(",")]
    out["loads"] = [float(x) * 1e-12 for x in idx.group(2).split(",")]
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        m = re.search(rf"{k} \(c2q\) {{\s*values \( \\\s*(.*?)\) ;", text, re.S)
        rows = re.findall(r'"([^"]+)"', m.group(1))
        out[k] = [[float(x) * 1e-9 for x in r.split(",")] for r in rows]
    for w in ("!WE", "WE"):
        m = re.search(rf'when : "{re.escape(w)}" ;\s*rise_power \(scalar\) {{ values \("([\d.eE+-]+)"', text)
        out["read_energy" if w == "!WE" else "write_energy"] = float(m.group(1)) * 1e-15
    for pin in ("A", "D", "WE"):
        blk = re.search(rf"(?:bus|pin) \({pin}\) {{(.*?)\n    }}", text, re.S).group(1)
        for ttype in ("setup_rising", "hold_falling"):
            m = re.search(rf"timing_type : {ttype} ;\s*rise_constraint \(scalar\) {{ values \(\"([-\d.]+)\"", blk)
            out[f"{pin}_{ttype}"] = float(m.group(1)) * 1e-9
    return out


# ---------------------------------------------------------------- OpenSTA
STA_PERIOD = 5.0e-9            # the characterization cycle (spec timing.t_cycle), CLK high half of it
STA_IN_DELAY = 1.0e-9
STA_SLEW = 0.2e-9              # the middle CLK transition index: the table value comes out unchanged
STA_LOAD = 10.0e-15            # the middle load index
TOP_V = """module sram_top (clk, we, a, d, q);
  input clk, we;
  input [4:0] a;
  input [7:0] d;
  output [7:0] q;
  sram16x16 u_mem (.CLK(clk), .WE(we), .A(a), .D(d), .Q(q));
endmodule
"""


def sta_check(lib: Path, out: Path | None = None) -> dict:
    """OpenSTA reads the .lib (read_liberty), links a netlist that instantiates the macro between ports and
    reports the clock-to-Q path to q[0] and the address setup path into A[0]. ok: no error or warning, both
    paths found. Returns ok, log, q_rise (s), a_setup_slack (s). out: the run's folder (the caller's, its own;
    default a new one): OpenSTA's cwd and HOME."""
    out = Path(out) if out is not None else runs.new_dir(f"sta-{Path(lib).stem}")
    out.mkdir(parents=True, exist_ok=True)
    (out / "sram_top.v").write_text(TOP_V)
    tcl = f"""read_liberty {Path(lib).resolve()}
read_verilog sram_top.v
link_design sram_top
create_clock -name clk -period {STA_PERIOD * 1e9:g} [get_ports clk]
set_clock_transition {STA_SLEW * 1e9:g} [get_clocks clk]
set_input_transition 0.1 [get_ports {{a[*] d[*] we}}]
set_input_delay {STA_IN_DELAY * 1e9:g} -clock clk [get_ports {{a[*] d[*] we}}]
set_output_delay 0.5 -clock clk [get_ports {{q[*]}}]
set_load {STA_LOAD * 1e12:g} [get_ports {{q[*]}}]
puts "IGALO_Q"
report_checks -path_delay max -rise_to [get_ports {{q[0]}}] -digits 4
puts "IGALO_A"
report_checks -path_delay max -to [get_pins {{u_mem/A[0]}}] -digits 4
puts "IGALO_HOLD"
report_checks -path_delay min -to [get_pins {{u_mem/A[0]}}] -digits 4
"""
    (out / "check.tcl").write_text(tcl)
    p = runs.tool(["sta", "-no_init", "-exit", "check.tcl"], out, hung_after=runs.HUNG_SHORT, what="OpenSTA")
    log = p.stdout + p.stderr
    (out / "sta.log").write_text(log)
    res = {"ok": p.returncode == 0 and not re.search(r"^(Error|Warning)", log, re.M), "log": log}
    sec = dict(zip(("q", "a", "hold"), re.split(r"IGALO_Q|IGALO_A|IGALO_HOLD", log)[1:]))
    m = re.search(r"([-\d.]+)\s+data arrival time", sec.get("q", ""))
    res["q_rise"] = float(m.group(1)) * 1e-9 if m else float("nan")
    m = re.search(r"([-\d.]+)\s+slack", sec.get("a", ""))
    res["a_setup_slack"] = float(m.group(1)) * 1e-9 if m else float("nan")
    res["ok"] &= not math.isnan(res["q_rise"]) and not math.isnan(res["a_setup_slack"]) and "slack" in \
        sec.get("hold", "")
    return res


# ---------------------------------------------------------------- command line
def results_file(corner: str) -> Path:
    return OUT / f"{NAME}_{corner}.json"


def lib_file(corner: str) -> Path:
    return LIB_DIR / f"{NAME}_{corner}.lib"


def summary(results: list[dict]) -> str:
    """Markdown table of the characterized figures of every corner (blocks/sram16x16/docs/sram16x16_liberty.md)."""
    ls = lspec()
    mid_s, mid_l = f"{ls['clk_slews'][1]:.4g}", f"{ls['loads'][1]:.4g}"
    cols = [r["corner"] for r in results]
    rows = [("VDD, temperature", lambda r: f"{r['vdd']:g} V, {r['temp']:g} °C"),
            (f"CLK→Q rise / fall ({ls['clk_slews'][1] * 1e12:.0f} ps CLK, {ls['loads'][1] * 1e15:.0f} fF)",
             lambda r: f"{r['c2q'][mid_s][mid_l]['cell_rise'] * 1e12:.0f} / "
                       f"{r['c2q'][mid_s][mid_l]['cell_fall'] * 1e12:.0f} ps"),
            ("Q transition rise / fall (same point)",
             lambda r: f"{r['c2q'][mid_s][mid_l]['rise_transition'] * 1e12:.0f} / "
                       f"{r['c2q'][mid_s][mid_l]['fall_transition'] * 1e12:.0f} ps")]
    for case in CASES:
        rows.append((f"{case.replace('_', ' ')} ({'before CLK rise' if 'setup' in case else 'after CLK fall'})",
                     lambda r, c=case: f"{r['constraints'][c] * 1e12:.0f} ps"
                     + (" (bound)" if c in r.get("at_range_edge", []) else "")))
    rows += [("pin capacitance CLK / A0 / A4 / D / WE", lambda r: " / ".join(
                 f"{r['caps'][p] * 1e15:.2f}" for p in ("clk", "a0", "a4", "d0", "we")) + " fF"),
             ("read / write energy per access", lambda r: f"{r['energy']['read'] * 1e15:.0f} / "
                                                          f"{r['energy']['write'] * 1e15:.0f} fJ"),
             ("leakage", lambda r: f"{r['leakage'] * 1e9:.1f} nW"),
             ("characterization run time", lambda r: f"{r['runtime'] / 60:.0f} min")]
    md = ["# sram16x16 Liberty views: characterized figures", "",
          "Generated by `python -m igalo.sram_lib write` (`make sram-lib`) from the ngspice characterization "
          "results; the `.lib` files are `../lib/sram16x16_<corner>.lib`. Setup is the latest change before CLK "
          "rises, hold the earliest change after CLK falls, that still give the right operation (negative: the "
          "pin may change after the rising edge / before the falling edge); each pin's .lib figure is the worse "
          "of its read and write case. `(bound)`: the trial passed over the whole search range, so the figure is "
          "a bound, not the edge.", "",
          "| figure | " + " | ".join(cols) + " |", "|---|" + "---|" * len(cols)]
    md += [f"| {name} | " + " | ".join(f(r) for r in results) + " |" for name, f in rows]
    return "\n".join(md) + "\n"


def c2q_verdict(n: dict, corner: str, check: str) -> "object":
    """Clock-to-Q of a .lib (numbers read back by lib_numbers) against spec/sram.yaml t_read: the worse of
    cell_rise and cell_fall at the load of the limit's definition (timing.c_load), worst over the table's CLK
    transitions (figure t_read, view liberty). A table without that load is not measured."""
    from . import verdicts as vd
    c_load, lim = timing()["c_load"], sram.limit("t_read")
    j = next((k for k, x in enumerate(n["loads"]) if math.isclose(x, c_load, rel_tol=1e-6)), None)
    if j is None:
        return vd.not_measured(sram.BLOCK, "t_read", corner, "liberty", check,
                               f"no {c_load * 1e15:g} fF column in the c2q tables", lim, "max")
    worst = max(n[k][i][j] for k in ("cell_rise", "cell_fall") for i in range(len(n["slews"])))
    return vd.held(sram.BLOCK, "t_read", corner, "liberty", worst, lim, "max", check,
                   f"CLK to Q (rise and fall) at {c_load * 1e15:g} fF, worst over CLK transitions "
                   + ", ".join(f"{x * 1e12:.0f}" for x in n["slews"]) + " ps")


def read_verdict(chk: dict, corner: str, check: str, lib_n: dict | None = None) -> "object":
    """OpenSTA on a .lib (`sta_check`) as a verdict (figure liberty_read, view liberty): it reads the file with no
    error or warning, links the macro and times both paths; with the .lib's numbers (`lib_n`), its clock-to-Q at
    the check's point and its address setup slack must be the table's (within 2 ps)."""
    from . import verdicts as vd
    ok, why = bool(chk["ok"]), []
    if not chk["ok"]:
        err = [ln for ln in chk["log"].splitlines() if ln.startswith(("Error", "Warning"))]
        why.append("OpenSTA refused it: " + ("; ".join(err[:3]) or "no paths reported"))
    if lib_n is not None and chk["ok"]:
        i = next((k for k, x in enumerate(lib_n["slews"]) if math.isclose(x, STA_SLEW, rel_tol=1e-6)), None)
        j = next((k for k, x in enumerate(lib_n["loads"]) if math.isclose(x, STA_LOAD, rel_tol=1e-6)), None)
        if i is None or j is None:
            ok = False
            why.append(f"the c2q table has no {STA_SLEW * 1e12:g} ps / {STA_LOAD * 1e15:g} fF index point to hold "
                       "OpenSTA's clock-to-Q against")
        else:
            want_q = lib_n["cell_rise"][i][j]
            want_s = STA_PERIOD - STA_IN_DELAY - lib_n["A_setup_rising"]
            for name, got, want in (("CLK->Q[0] rise", chk["q_rise"], want_q),
                                    ("A setup slack", chk["a_setup_slack"], want_s)):
                if not abs(got - want) <= 2e-12:
                    ok = False
                    why.append(f"{name} {got * 1e12:.1f} ps, the table says {want * 1e12:.1f} ps")
    msg = "; ".join(why) or (f"OpenSTA reads it and times through the macro: CLK->Q[0] rise "
                             f"{chk['q_rise'] * 1e12:.0f} ps, A setup slack {chk['a_setup_slack'] * 1e12:.0f} ps")
    return vd.Verdict(sram.BLOCK, "liberty_read", corner, "liberty", ok, None, None, "", check, msg)


def compare_verdicts(n: dict, short: dict, corner: str, check: str, rel: float = 0.01, abs_s: float = 2e-12,
                     rel_pin: float = 0.01, rel_leak: float = 0.02) -> list:
    """A committed .lib's numbers (lib_numbers) against a short re-simulation of the present netlist
    (characterize(short=True)): one pass/fail verdict per compared figure (view liberty; value: the
    re-simulated figure, SI): clock-to-Q and Q transition at the middle CLK transition and every load (within
    1 % or 2 ps: solver tolerance, the same deck), the CLK pin capacitance (1 %) and the leakage (2 %)."""
    from . import verdicts as vd
    out = []
    mid = lspec()["clk_slews"][len(lspec()["clk_slews"]) // 2]
    i = next(k for k, x in enumerate(n["slews"]) if math.isclose(x, mid, rel_tol=1e-6))
    for j, load in enumerate(n["loads"]):
        got = short["c2q"].get(f"{mid:.4g}", {}).get(f"{load:.4g}", {})
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            x, want = got.get(k), n[k][i][j]
            ok = x is not None and bool(abs(x - want) <= max(rel * abs(want), abs_s))
            out.append(vd.Verdict(sram.BLOCK, f"{k}_{load * 1e15:g}fF", corner, "liberty", ok,
                                  None if x is None else float(x), None, "", check,
                                  f"re-simulated {'nothing' if x is None else f'{x * 1e12:.1f} ps'}, the .lib "
                                  f"{want * 1e12:.1f} ps (CLK transition {mid * 1e12:.0f} ps; within "
                                  f"{rel * 100:g} % or {abs_s * 1e12:g} ps)"))
    for fig, x, want, tol, unit, sc in (("clk_cap", short["caps"].get("clk"), n["clk_cap"], rel_pin, "fF", 1e15),
                                        ("leakage", short.get("leakage"), n["leakage"], rel_leak, "nW", 1e9)):
        ok = x is not None and bool(abs(x - want) <= tol * abs(want))
        out.append(vd.Verdict(sram.BLOCK, fig, corner, "liberty", ok, None if x is None else float(x), None, "", check,
                              f"re-simulated {'nothing' if x is None else f'{x * sc:.3f} {unit}'}, the .lib "
                              f"{want * sc:.3f} {unit} (within {tol * 100:g} %)"))
    return out


def liberty_verdicts(results: list, checks: dict, check: str = "make sram-lib") -> list:
    """The verdicts of the Liberty report: per corner, OpenSTA reading the written .lib (liberty_read) and the
    clock-to-Q against t_read (c2q_verdict)."""
    out = []
    for r in results:
        c = r["corner"]
        n = lib_numbers(lib_file(c).read_text())
        out += [read_verdict(checks[c], c, check, n), c2q_verdict(n, c, check)]
    return out


def write(names: list | None = None) -> bool:
    """The .lib files and the report (docs/sram16x16_liberty.md, with its verdict section) from the results
    JSON of `char` (build/sram_lib), each written with its digest stamp (igalo/reports.py); OpenSTA reads every
    .lib as written. True when every verdict passes."""
    from . import reports, verdicts as vd
    names = names or lspec()["corners"]
    missing = [str(results_file(n)) for n in names if not results_file(n).exists()]
    if missing:
        raise SystemExit(f"no characterization results {', '.join(missing)}: run `python -m igalo.sram_lib char` "
                         "(or `all`) first")
    LIB_DIR.mkdir(parents=True, exist_ok=True)
    results = [json.loads(results_file(n).read_text()) for n in names]
    checks = {}
    for n, r in zip(names, results):
        reports.write(lib_file(n), liberty(r))
        print(f"wrote {lib_file(n)}")
        checks[n] = chk = sta_check(lib_file(n), runs.new_dir(f"sta-{n}"))
        print(f"  OpenSTA: {'accepted' if chk['ok'] else 'REFUSED'}; CLK->Q[0] rise {chk['q_rise'] * 1e12:.0f} ps, "
              f"A setup slack {chk['a_setup_slack'] * 1e9:.3f} ns")
        if not chk["ok"]:
            print(chk["log"])
    vs = liberty_verdicts(results, checks)
    doc = reports.write(DOC, summary(results) + "\n" + vd.render_section(vs))
    print(f"wrote {doc}")
    for v in vs:
        print(f"[{'PASS' if v.passed else 'FAIL'}] {v.figure} {v.corner}: {v.reason}")
    return all(v.passed for v in vs)


DOC = env.REPO / "blocks" / "sram16x16" / "docs" / "sram16x16_liberty.md"


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="igalo.sram_lib")
    ap.add_argument("what", choices=["char", "write", "all", "validate"])
    ap.add_argument("--corners", help="comma-separated (default: spec/sram.yaml liberty.corners)")
    ap.add_argument("--jobs", type=int, default=1, help="corners in parallel (the machine has 2 cores)")
    ap.add_argument("--seed", action="store_true",
                    help="char: start each setup/hold search from the last characterization's figure "
                         "(docs/sram16x16_liberty.md; a seed that does not bracket falls back to the full scan)")
    a = ap.parse_args(argv)
    names = a.corners.split(",") if a.corners else lspec()["corners"]
    net = sram.NETLIST.read_text()
    OUT.mkdir(parents=True, exist_ok=True)
    if a.what == "validate":
        for n in names:
            r = validate(net, crn.corner(n))
            print(n, json.dumps(r, indent=1))
        return 0
    if a.what in ("char", "all"):
        seeds = previous_constraints() if a.seed else {}

        def one(n):
            r = characterize(net, crn.corner(n), tag="sram-lib", seeds=seeds.get(n))
            r["seeded"] = bool(seeds.get(n))
            runs.write_atomic(results_file(n), json.dumps(r, indent=1))      # read by `write`: whole or not at all
            print(f"{n}: characterized in {r['runtime']:.0f} s -> {results_file(n)}", flush=True)
        with ThreadPoolExecutor(max(1, a.jobs)) as ex:
            list(ex.map(one, names))
    if a.what in ("write", "all"):
        return 0 if write(names) else 1
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
