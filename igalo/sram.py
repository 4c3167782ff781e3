"""SRAM macro harness: array assembly from leaf cells, the write-and-read pattern test, timing figures.

Used by blocks/sram16x16 (the reference generator writes its top cell with `top()`), by the Lab 7 grader and by
tests/test_lab07.py. Leaf-cell interface (pin order), shared by every submission:
  bitcell BL BLB WL VDD VSS | colio BL BLB D Q PCHB SAE ISO WDEN VDD VSS |
  colmux BL0 BLB0 BL1 BLB1 DL DLB SEL SELB PCHB VDD VSS | coldec A4 SEL SELB VDD VSS |
  rowdec A0 A1 A2 A3 WLEN WL0..WL15 VDD VSS | ctrl CLK WE PCHB WLEN SAE ISO WDEN VDD VSS
Organisation: a 2:1 column multiplexer (MUX = 2): bit b of a word lives in physical columns 2b (A4 = 0) and
2b+1 (A4 = 1), which share one colio through a colmux; A0..A3 select the row. An array of `cols` physical columns
has cols/2 data bits and 32 addresses: address a is row a % 16, column select a // 16.
Macro pins: VDD VSS CLK WE A0..A4 D0..D(n-1) Q0..Q(n-1), n = cols/2. A cycle: A, WE, D set while CLK is low
(precharge); CLK high: word line, then either write drivers (WE=1) or the sense amplifier (WE=0); Q holds until
the next read.

Why a trimmed array exists: one transistor-level transient of the full 16x16 macro (about 2000 PSP devices,
576 cycles with the 2:1 mux) takes tens of minutes per corner, too long for CI. The short form keeps all 16 rows
(the bitline load and the decoder are those of the macro: the read and write paths are the same) and `cols`
columns (2: one column pair, one data bit, both mux inputs, every one of the 32 addresses); it loses the word
line's load of the other columns, so its word-line delay is optimistic.
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
import yaml

from . import corners as crn, env, ngspice, runs

ROWS = 16
MUX = 2                 # physical columns per data bit (2:1 column multiplexer)
WORDS = ROWS * MUX      # 32 addresses
ABITS = 5               # A0..A3 row, A4 column select


def bits(cols: int) -> int:
    """Data bits of an array of `cols` physical columns."""
    if cols % MUX:
        raise ValueError(f"{cols} columns: the 2:1 mux needs column pairs")
    return cols // MUX


def cell_of(addr: int, bit: int) -> tuple[int, int]:
    """(row, physical column) of bit `bit` of address `addr`."""
    return addr % ROWS, MUX * bit + addr // ROWS


@lru_cache(maxsize=None)
def spec() -> dict:
    return yaml.safe_load((env.SPEC_DIR / "sram.yaml").read_text())


def vdd(corner: crn.Corner) -> float:
    return float(spec()["vdd"][corner.name])


# ---------------------------------------------------------------- assembly
def _periphery(cols: int, name: str, rows: int, net=lambda n: n) -> list[str]:
    """Top pins, control, row and column decoders, per bit a colmux and a colio (net: renames bitline nets)."""
    nb = bits(cols)
    a = " ".join(f"A{i}" for i in range(ABITS))
    d = " ".join(f"D{b}" for b in range(nb))
    q = " ".join(f"Q{b}" for b in range(nb))
    wl = " ".join(f"wl{r}" for r in range(rows))
    lines = [f".subckt {name} VDD VSS CLK WE {a} {d} {q}",
             "Xctl CLK WE pchb wlen sae iso wden VDD VSS ctrl",
             f"Xdec {' '.join(f'A{i}' for i in range(4))} wlen {wl} VDD VSS rowdec",
             "Xcdec A4 sel selb VDD VSS coldec"]
    for b in range(nb):
        c0, c1 = MUX * b, MUX * b + 1
        lines.append(f"Xmux{b} {net(f'bl{c0}')} {net(f'blb{c0}')} {net(f'bl{c1}')} {net(f'blb{c1}')} dl{b} dlb{b} "
                     "sel selb pchb VDD VSS colmux")
        lines.append(f"Xcol{b} dl{b} dlb{b} D{b} Q{b} pchb sae iso wden VDD VSS colio")
    return lines


def top(cols: int, name: str, rows: int = ROWS) -> str:
    """The array top cell from the leaf cells: control, row and column decoders, per column pair a colmux and a
    colio, rows x cols bitcells."""
    lines = _periphery(cols, name, rows)
    for r in range(rows):
        for c in range(cols):
            lines.append(f"Xr{r}c{c} bl{c} blb{c} wl{r} VDD VSS bitcell")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


@dataclass
class Extracted:
    """An array netlist extracted from the layout (LVS), converted for ngspice: `text` holds its subcircuits,
    `pins` the array cell's pin names in order (a short merges two names into one pin, `BL0|BLB0`)."""
    name: str
    text: str
    pins: list


def from_extracted(cir: str, name: str) -> Extracted:
    """KLayout's extracted netlist -> ngspice: devices `M$k d g s b model ...` become kit subcircuit calls
    `XMk ...` (the kit's devices are subcircuits), `rfmode` (not a model parameter) is dropped, `$` and `\\$`
    in names become `n`. Parasitic-free: connectivity and device sizes as drawn."""
    lines, out = [], []
    for ln in cir.splitlines():       # join continuation lines
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        elif ln.strip() and not ln.startswith("*"):
            lines.append(ln.strip())
    pins = None
    for ln in lines:
        ln = ln.replace("\\$", "n").replace("$", "n")
        ln = re.sub(r"\s+rfmode=\S+", "", ln)
        tok = ln.split()
        if tok[0].upper() == ".SUBCKT" and tok[1] == name:
            pins = tok[2:]
        if tok[0].startswith("Mn") or (tok[0][0] in "Mm" and tok[5].startswith("sg13")):
            ln = "X" + ln
        out.append(ln.replace("|", "_"))
    if pins is None:
        raise ValueError(f"no subcircuit {name} in the extracted netlist")
    # the extracted cells get an `ext_` prefix: the schematic's leaf cells (same names, other pin order) stay
    subs = {ln.split()[1] for ln in out if ln.upper().startswith(".SUBCKT")}
    ren = []
    for ln in out:
        tok = ln.split()
        if tok[0].upper() in (".SUBCKT", ".ENDS") and len(tok) > 1 and tok[1] in subs:
            tok[1] = "ext_" + tok[1]
        elif tok[0][0] in "Xx" and tok[-1] in subs:
            tok[-1] = "ext_" + tok[-1]
        ren.append(" ".join(tok))
    return Extracted("ext_" + name, "\n".join(ren) + "\n", pins)


def top_extracted(cols: int, name: str, arr: Extracted, rows: int = ROWS) -> str:
    """top() with the extracted array in place of the schematic bitcells. Nets merged in the layout (a pin
    `BL0|BLB0`) are one net here too: every name of a merged pin is renamed to the first."""
    alias = {}
    for p in arr.pins:
        names = p.split("|")
        for n in names:
            alias[n.lower()] = names[0].lower()
    net = lambda n: alias.get(n.lower(), n.lower())
    lines = _periphery(cols, name, rows, net)
    lines.append("Xarr " + " ".join(net(p.split("|")[0]) for p in arr.pins) + f" {arr.name}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


_SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", re.S | re.M | re.I)


def leaves(netlist: str, top_name: str = "sram16x16") -> str:
    """A submission's netlist without its top cell (the bench assembles its own)."""
    out = [m for m in _SUBCKT.finditer(netlist) if m.group(1).lower() == top_name]
    if not out:
        raise ValueError(f"no subcircuit {top_name} in the netlist")
    return netlist.replace(out[0].group(0), "")


def params(netlist: str) -> dict:
    """.param values of a netlist (numbers with SPICE suffixes) -> floats."""
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
    out = {}
    for line in netlist.splitlines():
        if line.lower().startswith(".param"):
            for k, v in re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+[a-zA-Z]?)", line):
                m = re.match(r"([0-9.eE+-]*[0-9.])([a-zA-Z]?)$", v)
                if m:
                    out[k.upper()] = float(m.group(1)) * mult[m.group(2).lower()]
    return out


def cdl(netlist: str) -> str:
    """The netlist for LVS: parameters substituted by numbers, kit devices as M cards with sizes in um."""
    p = params(netlist)
    out = []
    for line in netlist.splitlines():
        if line.lower().startswith((".param", "*")) or not line.strip():
            continue
        m = re.match(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+w=\{(\w+)\}\s+l=\{(\w+)\}", line,
                     re.I)
        if m:
            w, l = p[m.group(7).upper()] * 1e6, p[m.group(8).upper()] * 1e6
            line = f"M{m.group(1)} {m.group(2)} {m.group(3)} {m.group(4)} {m.group(5)} {m.group(6)} " \
                   f"w={w:.3f}u l={l:.3f}u ng=1 m=1"
        out.append(line)
    return "\n".join(out) + "\n"


def array_subckt(rows: int = ROWS, cols: int = 16) -> str:
    """The bitcell array alone (the layout's sram_array cell), for LVS."""
    pins = " ".join([f"BL{c}" for c in range(cols)] + [f"BLB{c}" for c in range(cols)]
                    + [f"WL{r}" for r in range(rows)] + ["VDD", "VSS"])
    lines = [f".subckt sram_array{rows}x{cols} {pins}"]
    lines += [f"Xr{r}c{c} BL{c} BLB{c} WL{r} VDD VSS bitcell" for r in range(rows) for c in range(cols)]
    return "\n".join(lines + [".ends"]) + "\n"


# ---------------------------------------------------------------- patterns
@dataclass
class Op:
    kind: str          # 'w' or 'r'
    addr: int
    word: int          # written word, or the expected word of a read
    element: str       # pattern element, for the report


def patterns(cols: int, rows: int = ROWS, which: tuple = ("zeros", "ones", "checker", "checker_inv", "march_c-"),
             addrs: tuple | None = None) -> list[Op]:
    """Over every address (rows x MUX words of cols/MUX bits): all-0, all-1, a physical checkerboard (cell (row r,
    column p) holds 1 when r + p is even: with bit b in column 2b + s, every bit of the word of row r, select s
    is (r + s + 1) % 2) and its inverse, each written to every address and then read from every address
    (checker_rr: read twice, for reads that destroy the cell after sensing); March C- word-wise with background
    0 over addresses 0..31: up(w0) up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) up(r0) (it detects stuck-at,
    transition and most coupling faults between addresses). addrs: only these addresses, in this order (a fault
    test that needs a few; None: every address)."""
    nb = bits(cols)
    words = list(addrs) if addrs is not None else list(range(rows * MUX))
    ones = (1 << nb) - 1
    chk = lambda a: ones if (a % rows + a // rows) % 2 == 0 else 0
    bg = {"zeros": lambda a: 0, "ones": lambda a: ones, "checker": chk, "checker_inv": lambda a: chk(a) ^ ones}
    ops: list[Op] = []
    for w in which:
        if w in bg:
            ops += [Op("w", a, bg[w](a), w) for a in words]
            ops += [Op("r", a, bg[w](a), w) for a in words]
        elif w == "checker_rr":   # checkerboard read twice: a cell that a read flips after the sense amplifier
            ops += [Op("w", a, chk(a), w) for a in words]     # latched fails the second read
            ops += [Op("r", a, chk(a), w + f" read {k + 1}") for k in range(2) for a in words]
        elif w == "march_c-":
            up, down = words, words[::-1]
            ops += [Op("w", a, 0, "M0 up(w0)") for a in up]
            for name, order, rv, wv in (("M1 up(r0,w1)", up, 0, ones), ("M2 up(r1,w0)", up, ones, 0),
                                        ("M3 down(r0,w1)", down, 0, ones), ("M4 down(r1,w0)", down, ones, 0)):
                for a in order:
                    ops += [Op("r", a, rv, name), Op("w", a, wv, name)]
            ops += [Op("r", a, 0, "M5 up(r0)") for a in up]
        else:
            raise ValueError(f"unknown pattern {w}")
    return ops


# ---------------------------------------------------------------- bench
def _pwl(points: list[tuple[float, float]]) -> str:
    # times in ps with 0.1 ps resolution: %.4e lost 10 ps at 250 ns and 100 ps beyond 1 us
    return " ".join(f"{t * 1e12:.1f}p {v:.4g}" for t, v in points)


def _levels(values: list[float], t_cycle: float, t_edge: float, t0: float = 0.0) -> str:
    """PWL of a level that takes values[k] at the start of cycle k (edge t_edge)."""
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = t0 + k * t_cycle
            pts += [(t, values[k - 1]), (t + t_edge, values[k])]
    return _pwl(pts)


def bench(netlist: str, corner: crn.Corner, cols: int, ops: list[Op], timing: dict, init_seed: int = 1,
          probe_cols: tuple = (), extra: tuple = (), solver: str = "klu", t_max: float | None = None,
          array: Extracted | None = None, macro: Extracted | None = None) -> str:
    """One transient of the whole pattern sequence. CLK rises at rise*T into each cycle and falls at fall*T.
    array: the extracted bitcell array inside the schematic periphery; macro: the whole extracted macro (its
    pins joined to the bench by name, in whatever order the extraction wrote them)."""
    v = vdd(corner)
    T, te = timing["t_cycle"], timing["t_edge"]
    name = f"sram16x{cols}"
    nb = bits(cols)
    n = len(ops)
    if macro is not None:
        bench_net = {"VDD": "vdd", "VSS": "0", "CLK": "clk", "WE": "we"}
        nets = [bench_net.get(p.upper(), p.lower()) for p in macro.pins]
        if any("|" in p for p in macro.pins):      # two pins merged by a short: both bench nets on one node
            raise ValueError(f"merged macro pins {[p for p in macro.pins if '|' in p]}")
        body, dut = macro.text, f"Xm {' '.join(nets)} {macro.name}"
    else:
        body = leaves(netlist) + (top(cols, name) if array is None else array.text + top_extracted(cols, name, array))
        dut = (f"Xm vdd 0 clk we {' '.join(f'a{i}' for i in range(ABITS))} "
               f"{' '.join(f'd{b}' for b in range(nb))} {' '.join(f'q{b}' for b in range(nb))} {name}")
    lines = [f"* SRAM pattern test, {cols} columns, {n} cycles, corner {corner.label()}",
             corner.lib_lines(), body, f"VDD vdd 0 {v}", dut]
    clk = [(0.0, 0.0)]
    for k in range(n):
        t = k * T
        clk += [(t + timing["rise"] * T, 0), (t + timing["rise"] * T + te, v),
                (t + timing["fall"] * T, v), (t + timing["fall"] * T + te, 0)]
    lines.append(f"VCLK clk 0 PWL({_pwl(clk)})")
    lines.append(f"VWE we 0 PWL({_levels([v if o.kind == 'w' else 0.0 for o in ops], T, te)})")
    for i in range(ABITS):
        lines.append(f"VA{i} a{i} 0 PWL({_levels([v * ((o.addr >> i) & 1) for o in ops], T, te)})")
    # data inputs: the written word on write cycles, held otherwise (no needless edges)
    words, last = [], 0
    for o in ops:
        last = o.word if o.kind == "w" else last
        words.append(last)
    for b in range(nb):
        lines.append(f"VD{b} d{b} 0 PWL({_levels([v * ((w >> b) & 1) for w in words], T, te)})")
        lines.append(f"CQ{b} q{b} 0 {timing['c_load']}")
    # power-up state of the cells: a fixed pseudo-random pattern (a symmetric cell has no DC state of its own)
    rng = np.random.default_rng(init_seed)
    ic = []
    for r in range(ROWS if array is None and macro is None else 0):     # extracted cells have no named nodes: ngspice solves
        for c in range(cols):                          # the power-up state itself
            b = int(rng.integers(0, 2))
            ic.append(f"v(xm.xr{r}c{c}.q)={v * b:.3g} v(xm.xr{r}c{c}.qb)={v * (1 - b):.3g}")
    lines += [f".ic {x}" for x in ic]
    probes = ["v(clk)"] + [f"v(q{b})" for b in range(nb)]
    for c in probe_cols:
        probes += [f"v(xm.xr{r}c{c}.q)" for r in range(ROWS)]
    probes += list(extra)
    lines += [f".temp {corner.temp}", # KLU: half the run time of the default sparse solver on this deck (matrix factor 10x faster);
              # gear: with trapezoidal integration ngspice stopped at ff/-40 C ("timestep too small" at the
              # control's clock inverter); run() retries with smaller steps if a run still stops early
              f".options {solver} method=gear",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {timing['t_step']} {n * T * 1e9:.3f}n 0 {t_max or timing['t_max']}",
              f"wrdata sram.dat {' '.join(probes)}",
              "echo IGALO done=1", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Result:
    corner: str
    vdd: float
    fails: list = field(default_factory=list)     # (element, op index, addr, bit, expected, got)
    t_read: float = float("nan")                   # worst CLK-rise to Q (50 %) over reads that changed Q
    t_write: float = float("nan")                  # worst CLK-rise to cell node q (50 %) over flipping writes
    n_read_edges: int = 0
    n_write_edges: int = 0
    runtime: float = 0.0
    reads: int = 0


def _cross(t, y, level, t_from, t_to):
    """First crossing of `level` in [t_from, t_to] (linear interpolation), or None."""
    i0, i1 = np.searchsorted(t, t_from), np.searchsorted(t, t_to)
    s = np.sign(y[i0:i1] - level)
    idx = np.nonzero(np.diff(s) != 0)[0]
    if not len(idx):
        return None
    k = i0 + idx[0]
    return t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def evaluate(data: np.ndarray, names: list[str], ops: list[Op], cols: int, timing: dict, v: float,
             corner: str) -> Result:
    """Pure post-processing: sample Q at sample*T of every read (logic 1 when above VDD/2), compare with the
    expected word; t_read = t(Q crosses VDD/2) - t(CLK crosses VDD/2), worst over reads that changed Q;
    t_write = same for the probed cell nodes q over writes that flipped them. cols: physical columns (bits =
    cols / MUX); a failing bit is reported with its address, bit, and (in `cell_of`) its row and column."""
    T = timing["t_cycle"]
    nb = bits(cols)
    t = data[:, 0]
    col = {n.lower(): k for k, n in enumerate(names)}
    res = Result(corner, v)
    for k, o in enumerate(ops):
        t0 = k * T
        t_clk = t0 + timing["rise"] * T + timing["t_edge"] / 2
        if o.kind == "r":
            res.reads += 1
            ts = t0 + timing["sample"] * T
            i = min(np.searchsorted(t, ts), len(t) - 1)
            for c in range(nb):
                got = int(data[i, col[f"v(q{c})"]] > v / 2)
                exp = (o.word >> c) & 1
                if got != exp:
                    res.fails.append((o.element, k, o.addr, c, exp, got))
                y = data[:, col[f"v(q{c})"]]
                tc = _cross(t, y, v / 2, t_clk, t0 + T)
                if tc is not None:
                    res.t_read = np.nanmax([res.t_read, tc - t_clk])
                    res.n_read_edges += 1
        else:
            for b in range(nb):
                r, c = cell_of(o.addr, b)
                key = f"v(xm.xr{r}c{c}.q)"
                if key in col:
                    tc = _cross(t, data[:, col[key]], v / 2, t_clk, t0 + T)
                    if tc is not None:
                        res.t_write = np.nanmax([res.t_write, tc - t_clk])
                        res.n_write_edges += 1
    return res


def run(netlist: str, corner: crn.Corner, cols: int, which: tuple | None = None, tag: str = "sram",
        probe_cols: tuple | None = None, hung_after: float = runs.HUNG_LONG, array: Extracted | None = None,
        macro: Extracted | None = None, addrs: tuple | None = None) -> Result:
    timing = spec()["timing"]
    ops = patterns(cols, which=tuple(which or spec()["patterns"]), addrs=addrs)
    ext = array is not None or macro is not None      # extracted cells have no named nodes to probe
    # both mux inputs of the first and the last bit
    probe_cols = (0, 1, cols - 2, cols - 1) if probe_cols is None and not ext else (probe_cols or ())
    t0 = time.time()
    t_stop = len(ops) * timing["t_cycle"]
    # "timestep too small" struck at random instants (ss/125 C, 251.9 ns, the control's clock inverter, with KLU
    # and with the sparse solver); the same deck ran through with a smaller maximum step: retry with it
    for solver, t_max in (("klu", None), ("klu", timing["t_max"] / 2), ("sparse", timing["t_max"] / 4)):
        deck = bench(netlist, corner, cols, ops, timing, probe_cols=tuple(sorted(set(probe_cols))), solver=solver,
                     t_max=t_max, array=array, macro=macro)
        r = ngspice.run(deck, name=f"{tag}-{corner.name}", hung_after=hung_after, expect=("done",))
        f = r.rundir / "sram.dat"
        names = f.read_text().split("\n", 1)[0].split()
        data = np.loadtxt(f, skiprows=1)
        if data[-1, 0] >= 0.999 * t_stop:
            break
    else:
        why = [ln for ln in r.log.splitlines() if "too small" in ln.lower()]
        raise ngspice.SimError(f"{tag} {corner.name}: the transient stopped at {data[-1, 0] * 1e9:.1f} ns of "
                               f"{t_stop * 1e9:.1f} ns ({why[0] if why else 'see log'}; {r.rundir})")
    res = evaluate(data, names, ops, cols, timing, vdd(corner), corner.name)
    res.runtime = time.time() - t0          # shown in reports only: no verdict reads it
    return res


def report(res: Result, limit: int = 20) -> str:
    head = (f"{res.corner} (VDD {res.vdd:g} V): {res.reads} reads, {len(res.fails)} failing bits; "
            f"t_read {res.t_read * 1e12:.0f} ps, t_write {res.t_write * 1e12:.0f} ps, run {res.runtime:.0f} s")
    rows = [f"  {e} op {k}: address {a} bit {b} (row {cell_of(a, b)[0]}, column {cell_of(a, b)[1]}) expected {x} "
            f"read {g}" for e, k, a, b, x, g in res.fails[:limit]]
    if len(res.fails) > limit:
        rows.append(f"  ... {len(res.fails) - limit} more")
    return "\n".join([head] + rows)


# ---------------------------------------------------------------- verdicts (igalo/verdicts.py, issue 17)
BLOCK = "sram16x16"


def limit(key: str) -> float:
    """A pattern-test limit of spec/sram.yaml `limits:` (failing_bits, t_read, t_write: upper bounds)."""
    return float(spec()["limits"][key]["max"])


def _fails_line(fails: list, n: int = 4) -> str:
    out = "; ".join(f"address {a} bit {b} (row {cell_of(a, b)[0]}, column {cell_of(a, b)[1]}, {e}) expected {x} "
                    f"read {g}" for e, k, a, b, x, g in fails[:n])
    return out + (f"; {len(fails) - n} more" if len(fails) > n else "")


def result_verdicts(res: Result, figure: str, view: str, check: str, form: str,
                    times: tuple = ("t_read", "t_write")) -> list:
    """The verdicts of one pattern-test run (block sram16x16, corner res.corner): failing bits against
    spec limits.failing_bits (a run that read nothing is not measured), and each of `times` (figure named after
    `figure`: pattern_short -> t_read, pattern_long -> t_read_long) against its spec limit (NaN, no edge seen:
    not measured)."""
    from . import verdicts as vd
    n = len(res.fails)
    out = [vd.held(BLOCK, figure, res.corner, view, n if res.reads else None, limit("failing_bits"), "max", check,
                   f"{form}: {res.reads} reads at VDD {res.vdd:g} V, {n} failing bits"
                   + (f" ({_fails_line(res.fails)})" if n else "") + f", run {res.runtime:.0f} s"
                   if res.reads else f"{form}: no read evaluated")]
    for t in times:
        edges = res.n_read_edges if t == "t_read" else res.n_write_edges
        name = t if figure == "pattern_short" else figure.replace("pattern", t, 1)
        out.append(vd.held(BLOCK, name, res.corner, view, getattr(res, t), limit(t), "max", check,
                           f"{form}: worst of {edges} {'Q' if t == 't_read' else 'cell-node'} edges"))
    return out


def grader_verdicts(checks: list, corners: list, view: str, check: str, form: str) -> list:
    """The Lab 7 grader's checks (devices, patterns, t_read, t_write with per-corner figures) as verdicts of the
    block: devices (corner all), and per corner pattern_short (failing bits), t_read, t_write against spec
    limits; a corner without a figure (the simulation stopped) is not measured."""
    from . import verdicts as vd
    by = {c.id: c for c in checks}
    sim = by.get("simulation") or by.get("runs")
    why = " ".join(str(sim.message).split())[:200] if sim else "no figure at this corner"
    dev = by.get("devices")
    out = [vd.Verdict(BLOCK, "devices", "all", view, bool(dev and dev.passed), None, None, "", check,
                      dev.message if dev else "the device check did not run")]
    for c in corners:
        for cid, fig in (("patterns", "pattern_short"), ("t_read", "t_read"), ("t_write", "t_write")):
            lim = limit("failing_bits" if cid == "patterns" else cid)
            val = by[cid].figures.get(c) if cid in by else None
            if val is None:
                out.append(vd.not_measured(BLOCK, fig, c, view, check, f"{form}: {why}", lim, "max"))
                continue
            reason = (f"{form}: {val} failing bits" if cid == "patterns" else
                      f"{form}: worst CLK rise to {'Q' if cid == 't_read' else 'the written cell node'} at VDD/2") + \
                (f" ({' '.join(str(by[cid].message).split())[:160]})" if cid == "patterns" and val else "")
            out.append(vd.held(BLOCK, fig, c, view, val, lim, "max", check, reason))
    return out


# kit resistor and capacitor devices (as KLayout's LVS extracts them); every other R or C card is a parasitic
_KIT_RC = re.compile(r"^(rsil|rppd|rhigh|rparasitic|cap_cmim|cap_rfcmim|sg13_\w+)$", re.I)


def wire_parasitics(cir: str) -> dict:
    """Element cards of an extracted SPICE netlist: transistors (M cards, or X cards of kit MOS devices), kit
    R/C devices, and wire parasitics (R and C cards that are no kit device: what an RC extraction adds)."""
    lines = []
    for ln in cir.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        elif ln.strip() and not ln.lstrip().startswith(("*", ".")):
            lines.append(ln.strip())
    n = {"devices": 0, "kit_rc": 0, "wire_r": 0, "wire_c": 0}
    for ln in lines:
        tok = ln.split()
        kind = tok[0][0].upper()
        words = [t for t in tok[3:] if "=" not in t]
        if kind == "M" or (kind == "X" and any(t.lower().startswith("sg13_") and "mos" in t.lower() for t in words)):
            n["devices"] += 1
        elif kind in "RC":
            model = [t for t in words if not re.match(r"^[-+]?[\d.]", t)]
            if model and _KIT_RC.match(model[0]):
                n["kit_rc"] += 1
            else:
                n["wire_r" if kind == "R" else "wire_c"] += 1
    return n


def wire_rc_verdict(cir_path: Path, check: str, what: str) -> "object":
    """Does the macro's extracted netlist carry wire resistors or capacitors (an RC extraction)? PASS with
    their number when it does; while it holds devices (and their junctions) only, the wire R/C of the macro is
    not measured (FAIL). Block sram16x16, figure wire_rc, corner all, view extracted."""
    from . import verdicts as vd
    cir_path = Path(cir_path)
    n = wire_parasitics(cir_path.read_text())
    key = (BLOCK, "wire_rc", "all", "extracted")
    if not n["devices"]:
        return vd.not_measured(*key, check, f"{what} ({cir_path.name}): no device in it, not an extracted netlist")
    if n["wire_r"] + n["wire_c"]:
        return vd.Verdict(*key, True, float(n["wire_r"] + n["wire_c"]), None, "", check,
                          f"{what}: {n['wire_r']} wire resistors and {n['wire_c']} wire capacitors beside "
                          f"{n['devices']} transistor cards")
    return vd.not_measured(*key, check, f"{what} ({cir_path.name}): {n['devices']} transistor cards (junctions in "
                           "their models), no wire resistor or capacitor: the macro has no RC extraction yet")


# ---------------------------------------------------------------- long form: the committed report
LONG_REPORT = env.REPO / "blocks" / "sram16x16" / "docs" / "sram16x16_long.md"
LONG_VIEWS = ("schematic", "extracted")
LONG_CHECK = "make sram-long"


def long_figure(which: tuple, cols: int) -> str:
    """pattern_long: every pattern of spec/sram.yaml (March C- included) on the whole 16x16 macro; any other
    pattern set or width is named by it (pattern_march_c-_cols2: March C- alone on one column pair)."""
    full = tuple(which) == tuple(spec()["patterns"])
    base = "pattern_long" if full else "pattern_" + "+".join(which)
    return base if cols == 16 else f"{base}_cols{cols}"


def long_placeholders(reason: str | None = None) -> list:
    """'not measured' for the long form (figure pattern_long) at every corner of the short set, schematic and
    extracted whole macro (reason: why; default: not run)."""
    from . import verdicts as vd
    return [vd.not_measured(BLOCK, "pattern_long", c.name, view, LONG_CHECK, reason or _not_run(view),
                            limit("failing_bits"), "max")
            for view in LONG_VIEWS for c in crn.corner_set("short")]


def _not_run(view: str) -> str:
    return ("not run on the present design (python -m igalo.sram long" +
            (" --extracted after make sram-layout" if view == "extracted" else "") +
            ": every pattern with March C- over the 32 addresses on the whole 16x16 macro)")


def long_report_verdicts(path: Path = LONG_REPORT) -> list:
    """For CI: the verdicts of the committed long-form report; 'not measured' for every pattern_long corner and
    view the report lacks, for all of them while no report exists, and for every row of a report whose inputs
    changed since it was written (igalo/reports.py: its figures are not those of the present design)."""
    from . import reports, verdicts as vd
    path = Path(path)
    got: dict = {}
    if path.exists():
        st = reports.state(reports._rel(path)) if reports._rel(path) in reports.REPORTS else "not registered"
        rows = vd.parse_section(path.read_text(), str(path))
        if st == "fresh":
            got = {v.key(): v for v in rows}
        else:
            got = {v.key(): vd.not_measured(*v.key(), v.check, f"{path.name} is not fresh ({st}): make sram-long",
                                            v.limit, v.sense) for v in rows}
    out = dict(got)
    for p in long_placeholders():
        if p.key() not in out:
            why = f"no long-form report ({path.name})" if not path.exists() else f"not in {path.name}"
            out[p.key()] = vd.not_measured(*p.key(), p.check, f"{why}: {p.reason}", p.limit, p.sense)
    return list(out.values())


def long_report(vs: list) -> str:
    """The long-form report's text (without its stamp): what ran, a line per row, the verdict section."""
    from . import verdicts as vd
    order = {c.name: k for k, c in enumerate(crn.corner_set("long"))}
    vs = sorted(vs, key=lambda v: (v.view != "schematic", v.view, not v.figure.startswith("pattern"), v.figure,
                                   order.get(v.corner, 99), v.corner))
    lim = spec()["limits"]
    n_fail = [v for v in vs if not v.passed and v.measured]
    n_nm = [v for v in vs if not v.measured]
    md = ["# sram16x16: long-form pattern test (Lab 7)", "",
          "Written by `python -m igalo.sram long` (`make sram-long`; with `--extracted`, after `make sram-layout`, "
          "the whole macro as the LVS run extracted it: connectivity and drawn device sizes with their junctions, "
          "no wire R or C). The long form (figure `pattern_long`) writes and reads back all-0, all-1, the "
          "checkerboard, its inverse and March C- over the 32 addresses (576 cycles) on the whole 16 × 16 macro "
          "with its 2:1 column mux, at the short corner set; other pattern sets or widths are rows of their own "
          "(`pattern_march_c-_cols2`: March C- alone on one column pair). Limits (`spec/sram.yaml`): "
          f"failing bits ≤ {lim['failing_bits']['max']}, t_read ≤ {lim['t_read']['max'] * 1e12:.0f} ps, "
          f"t_write ≤ {lim['t_write']['max'] * 1e12:.0f} ps (the extracted cells have no named node: no t_write). "
          "A run rewrites its own rows and keeps the others while this report is fresh (its inputs unchanged, "
          "`igalo/reports.py`); a corner not run is `not measured`, which is a FAIL.", "",
          f"{len(vs) - len(n_fail) - len(n_nm)} rows pass, {len(n_fail)} fail, {len(n_nm)} not measured"
          + (": " + ", ".join(f"{v.figure} {v.corner} {v.view}" for v in n_fail + n_nm) if n_fail or n_nm else "")
          + "."]
    return "\n".join(md) + "\n\n" + vd.render_section(vs)


def write_long_report(new: list, path: Path = LONG_REPORT) -> Path:
    """Merge a run's verdicts into the committed report: the placeholders, the rows of the report as it stands
    (only while it is fresh: rows of an older design are dropped), this run's rows over both."""
    from . import reports, verdicts as vd
    path = Path(path)
    rows = {p.key(): p for p in long_placeholders()}
    if path.exists() and reports.state(reports._rel(path)) == "fresh":
        rows.update({v.key(): v for v in vd.parse_section(path.read_text(), str(path))})
    rows.update({v.key(): v for v in new})
    return reports.write(path, long_report(list(rows.values())))


# ---------------------------------------------------------------- layout flow and command line
LAYOUT_SCRIPT = env.REPO / "blocks" / "sram16x16" / "layout" / "sram_layout.py"
NETLIST = env.REPO / "blocks" / "sram16x16" / "netlist" / "sram16x16.spice"


def write_layout(out: Path, cols: int = 16, fault: str = "") -> dict:
    """GDS of the bitcell and the rows x cols array (build/ only), and the CDL they are compared with
    (the reference schematic's, whatever fault the layout carries)."""
    from . import layout
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    layout.klayout_script(LAYOUT_SCRIPT, out=out, cols=cols, **({"fault": fault} if fault else {}))
    arr = f"sram_array{ROWS}x{cols}"
    cdl_file = out / f"{arr}.cdl"
    cdl_file.write_text(cdl(NETLIST.read_text()) + array_subckt(cols=cols))
    return {"bitcell": out / "bitcell.gds", arr: out / (arr + (f"_{fault}" if fault else "") + ".gds"),
            "cdl": cdl_file, "array": arr}


MACRO_SCRIPT = env.REPO / "blocks" / "sram16x16" / "layout" / "sram_macro_layout.py"


def write_macro(out: Path, cols: int = 16, fault: str = "") -> dict:
    """GDS of the whole macro sram16x<cols> (array and periphery, build/ only) and the CDL it is compared with
    (the reference schematic's top(cols) with its leaf cells, whatever fault the layout carries)."""
    import json
    from . import layout
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    name = f"sram16x{cols}"
    text = cdl(leaves(NETLIST.read_text()) + top(cols, name))
    (out / f"{name}.cdl").write_text(text)
    js = out / f"{name}.json"
    js.write_text(json.dumps({"top": name, "cells": layout.subckts(text)}))
    layout.klayout_script(MACRO_SCRIPT, json=js, out=out, cols=cols, **({"fault": fault} if fault else {}))
    stem = name + (f"_{fault}" if fault else "")
    return {"gds": out / f"{stem}.gds", "cdl": out / f"{name}.cdl", "top": name,
            "meta": json.loads((out / f"{stem}.layout.json").read_text())}


def extracted_array(lvs_run_dir: Path, array_name: str) -> Extracted:
    """The array (or whole macro) netlist the LVS run extracted from the layout, ready for the pattern test."""
    cir = next(Path(lvs_run_dir).glob("*_extracted.cir"))
    return from_extracted(cir.read_text(), array_name)


def main(argv=None) -> int:
    """python -m igalo.sram layout   GDS, DRC (full deck, no density) and LVS of the bitcell, the array and the
                                     whole 16x16 macro (array and periphery)
       python -m igalo.sram long [--extracted] [--patterns P,..] [--corners C,..] [--cols N]   the whole 16x16
                                     macro (or 16 x N, N even), every pattern, the short corner set (--extracted:
                                     the whole macro as extracted by `layout`; connectivity and drawn device
                                     sizes, no wire parasitics). Each corner's verdicts go into the committed
                                     blocks/sram16x16/docs/sram16x16_long.md (igalo/reports.py stamps it)
       python -m igalo.sram long-report   rewrite that report without simulating: its rows stay while it is fresh;
                                     after one of its inputs changed, every row is 'not measured' again"""
    import argparse
    import json
    from . import layout
    ap = argparse.ArgumentParser(prog="igalo.sram")
    ap.add_argument("what", choices=["layout", "long", "long-report"])
    ap.add_argument("--extracted", action="store_true", help="long: the macro from the layout's LVS extraction")
    ap.add_argument("--patterns", default="", help="long: comma-separated patterns (default: all of spec/sram.yaml)")
    ap.add_argument("--corners", default="", help="long: comma-separated corners (default: the short set)")
    ap.add_argument("--cols", type=int, default=16, help="long: physical columns (default 16: the whole macro)")
    ap.add_argument("--jobs", type=int, default=1, help="long: corners in parallel")
    ap.add_argument("--no-report", dest="report", action="store_false",
                    help=f"long: do not merge the verdicts into {LONG_REPORT.name} (committed)")
    a = ap.parse_args(argv)
    ok = True
    out = env.BUILD / "sram" / "layout"     # the product of `layout` (read by `long --extracted`): published whole
    if a.what == "long-report":
        print(f"wrote {write_long_report([])}")
        return 0
    if a.what == "layout":
        # built, checked and extracted in run folders of this run's own; then published into build/sram/layout
        # (each file renamed into place under a lock: a reader sees the old file or the new one, never a part)
        work = runs.new_dir("sram-layout")
        files = write_layout(work)
        t0 = time.time()
        mac = write_macro(work, cols=16)
        files["sram16x16"] = mac["gds"]
        rows = {"build_macro_s": time.time() - t0, "macro": mac["meta"]}      # times: shown only
        pub = work / "publish"
        for cell in ("bitcell", "sram_array16x16", "sram16x16"):
            cdl_file = mac["cdl"] if cell == "sram16x16" else files["cdl"]
            t0 = time.time()
            d = layout.drc(files[cell], runs.new_dir(f"drc-{cell}"), run_mode="flat")   # same deck, 6x faster here
            t1 = time.time()
            r = layout.lvs(files[cell], cdl_file, runs.new_dir(f"lvs-{cell}"), cell)
            t2 = time.time()
            for f in r.run_dir.glob("*_extracted.cir"):     # the extracted netlist `long --extracted` simulates
                (pub / f"lvs_{cell}").mkdir(parents=True, exist_ok=True)
                (pub / f"lvs_{cell}" / f.name).write_bytes(f.read_bytes())
            print(f"{cell}: DRC {'clean' if not d else d} ({t1 - t0:.0f} s); {r.summary()} ({t2 - t1:.0f} s)",
                  flush=True)
            rows[cell] = {"drc": d, "lvs": r.match, "reasons": r.reasons, "t_drc_s": t1 - t0, "t_lvs_s": t2 - t1}
            ok &= not d and r.match and not any(r.reasons.values())
        bb = mac["meta"]["bbox"]
        print(f"sram16x16 macro: {bb[2] - bb[0]:.1f} x {bb[3] - bb[1]:.1f} um = {mac['meta']['area_um2'] * 1e-6:.4f} mm2")
        for f in work.iterdir():
            if f.is_file():
                (pub / f.name).write_bytes(f.read_bytes())
        (pub / "signoff.json").write_text(json.dumps(rows, indent=1, default=str))
        layout.publish(pub, out, "publish-sram-layout")
        print(f"published into {out}")
    else:
        import threading
        from . import verdicts as vd
        net = NETLIST.read_text()
        mac = None
        if a.extracted:
            lvs_dir = out / "lvs_sram16x16"
            if not list(lvs_dir.glob("*_extracted.cir")):
                raise SystemExit(f"no extracted macro in {lvs_dir}: run `make sram-layout` first")
            if a.cols != 16:
                raise SystemExit("--extracted runs the whole macro as laid out: --cols 16")
            mac = extracted_array(lvs_dir, "sram16x16")
        which = tuple(a.patterns.split(",")) if a.patterns else tuple(spec()["patterns"])
        cs = [crn.corner(c) for c in a.corners.split(",")] if a.corners else crn.corner_set("short")
        view = "extracted" if mac else "schematic"
        fig = long_figure(which, a.cols)
        check = "python -m igalo.sram long" + (" --extracted" if mac else "")
        form = (f"16 rows x {a.cols} columns{' as extracted' if mac else ''}, {'+'.join(which)} "
                f"({len(patterns(a.cols, which=which))} cycles)")
        lock = threading.Lock()
        from concurrent.futures import ThreadPoolExecutor

        def one(c):
            try:
                r = run(net, c, a.cols, which=which, tag=f"sram-long{a.cols}" + ("-ext" if mac else ""),
                        macro=mac)
                print(report(r, limit=1000), flush=True)
                vs = result_verdicts(r, fig, view, check, form, times=("t_read",) if mac else ("t_read", "t_write"))
            except (ngspice.SimError, ValueError, OSError) as exc:
                print(f"{c.name}: {exc}", flush=True)
                vs = [vd.not_measured(BLOCK, fig, c.name, view, check,
                                      f"{form}: the simulation stopped ({' '.join(str(exc).split())[:200]})",
                                      limit("failing_bits"), "max")]
            with lock:       # the report after every corner: a run stopped later keeps what finished
                if a.report:
                    print(f"wrote {write_long_report(vs)}", flush=True)
            return vs
        with ThreadPoolExecutor(max(1, a.jobs)) as ex:
            for vs in ex.map(one, cs):
                ok &= all(v.passed for v in vs)
    return 0 if ok else 1


if __name__ == "__main__":
    import sys
    sys.exit(main())
