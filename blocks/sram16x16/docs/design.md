# sram16x16 — 16×16 SRAM macro (sg13_lv devices, VDD 1.2 V)

Own cells only: no kit SRAM macro or bitcell is copied or instantiated; the kit gives the device models and
the `nmos`/`pmos` PCells. Sources: `../netlist/gen_sram16x16.py` (writes `sram16x16.spice`, the schematic),
`../layout/sram_layout.py` (bitcell and array layout), harness `igalo/sram.py`, DRC/LVS runner
`igalo/layout.py`, limits `spec/sram.yaml`.

## Organisation and pins

16 rows × 16 columns of cells, **32 words × 8 bits** through a **2:1 column multiplexer**: bit b of a word lives
in columns 2b and 2b+1, which share one sense amplifier, write driver and output latch (`colio`) through a
`colmux`. A0..A3 select the row (the 4→16 `rowdec`), **A4 selects the column** of every pair (A4 = 0: the even
column), through the `coldec`. Address a is row a mod 16, column select a div 16.

Why A4 and not A0 for the column: electrically any address bit would do — the select is static, set with the
rest of the address while CLK is low and the bitlines precharge, so it adds no gate to the CLK → word line →
sense path (the read-time path). A4 keeps the row decoder exactly as it was (its four inputs, its cell, its
layout, its DRC/LVS), and keeps the address map plain: the low four bits are the row, as before the mux. What
A0 would buy — consecutive addresses on one open row (a page) — needs a page mode this macro does not have.

Pins: `VDD VSS CLK WE A0..A4 D0..D7 Q0..Q7`. A cycle: A, WE, D set while CLK is low (bitlines precharged);
CLK high: word line on, then either the write drivers (WE = 1) or the sense amplifier (WE = 0). Q is held by a
set/reset latch until the next read. Bench cycle 5 ns (200 MHz), CLK high 2.5 ns (`igalo/sram.py`). Device sizes
in this file are those of `../netlist/gen_sram16x16.py`.

### Column multiplexer

- **Precharge moves to the columns.** The word line opens a cell in both columns of a pair, the selected one
  and the other (half-selected: it is read, one of its bitlines discharges). Without its own precharge, a
  column would keep that low bitline into the next access, and the cell the next word line opens there would
  see 0 V on one side with its access device on — a write. So every column keeps its own precharge and equalize (2 × PMOS 0.5 + 0.3 µm, gate PCHB) in the `colmux`. The `colio` keeps
  its precharge on the data lines DL/DLB: its sense-amplifier inputs are at VDD whatever the mux does, and
  after a write both ends of the selected pair pull up.
- **Transmission gates** (NMOS 0.5 µm ∥ PMOS 1.0 µm, L 0.13 µm) per bitline, one path for read and write. Why not
  one device type: a read starts with the bitline at VDD and moves it down by a few hundred mV before the sense
  amplifier fires; an NMOS passes nothing there (V_GS = VDD − V_BL < V_T until the bitline is ~0.6 V down, body
  effect included), a PMOS passes it well. A write must pull the bitline to ~0 V; a PMOS stops at
  |V_TP| ≈ 0.4–0.5 V, above the cell's bitline write-trip level (Lab 8, `sram16x16_cell_datasheet.md`, bl_trip:
  351 mV at tt / 1.2 V, 252 mV worst, at ss/−40 °C/1.08 V), so a PMOS-only write would fail; an NMOS goes to 0.
  Separate read (PMOS) and write (NMOS) muxes would need two data-line pairs and a second input pair on the `colio`;
  the transmission gate serves both on one pair and leaves the `colio` unchanged.
- **Resistance, hand estimate.** R_on ≈ 1/(k′ (W/L)(V_GS − V_T)). At the start of a read (BL ≈ VDD) only the
  PMOS conducts: V_SG = 1.2 V, |V_TP| ≈ 0.45 V, k′_p ≈ 90 µA/V², W/L = 7.7 → **R ≈ 1.9 kΩ**. Near mid-rail
  both devices are weak (V_GS − V_T ≈ 0.1–0.15 V each, with the NMOS's body effect): ~10 kΩ. Near 0 V the NMOS
  carries (V_GS = 1.2 V, W/L = 3.85, k′_n ≈ 300 µA/V²): ~1.1 kΩ. Simulated (one gate, tt, 10 mV across it; runs
  of commit a1b099b):
  1.9 kΩ at 1.2 V, 2.7 kΩ at 1.0 V, 4.9 kΩ at 0.8 V, **11 kΩ at 0.6 V**, 4.7 kΩ at 0.4 V, 1.5 kΩ at 0.02 V.
- **Its effect on read time, hand estimate.** The sense amplifier sees the bitline through R·C_DL ≈ 2.5 kΩ ×
  ~5 fF (data line: the colio's precharge, equalize, driver and isolation drains, the gates' own junctions)
  ≈ 12 ps, and the cell now discharges C_BL + C_DL ≈ 8 + 5 fF instead of ~8 fF: the split at SAE falls from
  ~1.1 V to ~0.7 V at tt, still an order above any latch offset. Read time: +10–30 ps (the latch fires at the
  same instant; its inputs start ~12 ps behind and a little less apart). Write: the driver's two 1 µm NMOS
  (~0.9 kΩ) now pull the bitline through the gate as well, slowest around mid-rail (τ ≈ 11 kΩ × 8 fF ≈ 90 ps
  at the worst instant, a few tens of ps over the whole swing).
- **Column decode** (`coldec`): SELB = not A4, SEL = not SELB (N 1.0 / P 2.0 µm each), driving 16 gates of 0.5 and
  1.0 µm per line across the 8 pairs (hand estimates: ~35 fF with wiring, ~60 ps). Static, so its delay counts in
  the A setup time, not in the clock-to-Q.

| cell | content |
|---|---|
| `bitcell` | 6T: PD 0.40/0.13, PG 0.20/0.13, PU 0.15/0.13 (µm) |
| `colmux` | per column: precharge 2× PMOS 0.5 + equalize 0.3 (PCHB); transmission gate per bitline N 0.5 ∥ P 1.0 (column 0 on while SEL low, column 1 while SEL high) onto DL/DLB |
| `coldec` | two inverters (N 1.0 / P 2.0): SELB = not A4, SEL = A4 |
| `colio` | on the data lines DL/DLB: precharge 2× PMOS 0.5 + equalize 0.3 (PCHB); write driver two NMOS stacks 1.0/1.0 (D=0 pulls BL, D=1 pulls BLB); isolation PMOS 0.5 (off while ISO); cross-coupled latch N 0.5 / P 0.3 with SAE tail 1.0; NAND set/reset output latch |
| `rowdec` | two 2→4 predecoders (NAND2 + INV), per row NAND3(WLEN, P0, P1) + WL driver (N 0.5 / P 1.0) |
| `ctrl` | CLK → PCHB (precharge off), WLEN after 3 more gates; SAE = WLEN delayed by 3 inverters (L 0.2 µm) and not WE; WDEN = CLK and WE; ISO = SAE or WDEN |

## Hand analysis, then simulation (typical unless named)

- **Read stability (cell ratio).** CR = (W/L)_PD / (W/L)_PG = (0.40/0.13)/(0.20/0.13) = 2.0. With PG saturated
  and PD in triode, the 0-node rises by ΔV from (k_PG/2)(V_DD − ΔV − V_T)² = k_PD (V_DD − V_T) ΔV; with
  V_DD = 1.2 V, V_T ≈ 0.4 V: (0.8 − ΔV)² = 3.2 ΔV → **ΔV ≈ 0.14 V**, well below the other inverter's trip
  point (~0.5 V): reads do not disturb. Simulation: no read failure at any corner (table below).
- **Weak pull-down, not planted** (W/L 0.15/0.50): CR = (0.15/0.50)/(0.20/0.13) = 0.195;
  (0.8 − ΔV)² = 0.31 ΔV → ΔV ≈ 0.43 V, at the trip point, so the static formula predicts a flip on read. It does not
  happen: Lab 8's butterflies give this cell 91–134 mV of read SNM (`characterization.md`; the formula ignores that
  the 0-node's rise lowers the other inverter's input drive and that PD is the stronger device at its own Vgs), and
  every read of the pattern test is right, also at 0.15/3.00 (recorded in commit 98d0dac). An access device of W 3.0 µm
  (read SNM ~5 mV in Lab 8, `characterization.md`) still reads right in the transient (same runs): the 8 fF bitline
  falls through the cell before the 0-node reaches the trip point.
- **Writability (pull-up ratio).** PR = (W/L)_PU/(W/L)_PG = 0.75, with µ_p/µ_n ≈ 1/3 the PMOS is about four times
  weaker than the access device: the write driver (two 1 µm NMOS in series) pulls the 1-node below the trip point
  through PG. Simulated CLK-to-cell-flip: 439 ps (tt; before the mux, commit 7cfef93; with it: the table below).
  Where the 1-node settles with BL at 0: PU in triode against PG saturated, k_PU
  (V_DD − |V_TP|)(V_DD − V) = (k_PG/2)(V_DD − V_T)², k_PU ≈ PR/3 · k_PG: PR 0.75 gives
  V_DD − V = 0.32/(0.25 · 0.8) = 1.6 V > V_DD, so the node is pulled to ground (write succeeds).
- **Planted strong pull-up** (`strong_pullup`, W_PU 1.00 µm, PR = 5): k_PU ≈ 1.7 k_PG,
  V_DD − V = 0.32/(1.7 · 0.8) = 0.24 V: the node stays near 0.96 V, far above the ~0.5 V trip point, so no write
  flips the cell. Simulation (tt, 16 × 2, checkerboard and inverse; recorded in commit 98d0dac): 32 of 64 read bits
  wrong — a write never changes a cell, so half the reads find the other value — and no written node crosses VDD/2
  (no t_write); `make faults-07` catches it.
- **Bitline.** C_BL ≈ 16 PG drains (~0.3 fF each) + precharge, isolation, driver drains (~3 fF) ≈ 8 fF (before the
  mux; now the precharge and the gate's junctions on the bitline and the colio's drains on the data line behind
  it, ≈ 8 + 5 fF); read current ~30 µA → 100 mV in ~30–45 ps. The sense delay (WL → SAE ≈ 6 gate delays ≈ 220 ps at
  tt) therefore lets the bitline fall by more than 1 V (simulated before the mux, recorded in commit 7cfef93: 1.13 V
  split at SAE, tt; 1.05 V at ss/125 °C/1.08 V; with it ~0.7 V estimated, see Column multiplexer): the latch
  resolves from a large signal, so its offset does not matter here. A larger array (longer bitline, wire
  capacitance) would need a shorter SAE delay or a tracked (replica) one — not needed at 16 rows.
- **Read time** ≈ CLK→WL (6 gates × ~60 ps = 360 ps; simulated 353 ps) + WL→SAE (~220 ps; simulated 224 ps)
  + SAE→Q (latch + NAND, ~120 ps) ≈ **0.70 ns** (simulated worst 0.72 ns; the simulated figures: recorded in commit
  7cfef93, before the mux).

## Simulated figures (pattern test, `make grade-07`: 16 rows × 2 columns — one column pair, all 32 addresses — checkerboard and inverse)

Runs of `tests/test_lab07.py` at commit 4c8db08; the last column: the pattern test of commit 7cfef93, before the mux.

| corner | VDD | reads | failing bits | t_read (CLK→Q) | t_write (CLK→cell flips) | run time | before the mux (16 addresses × 2 bits) |
|---|---|---|---|---|---|---|---|
| tt, 27 °C | 1.20 V | 64 | 0 | 751 ps | 455 ps | 945 s | 724 / 439 ps |
| ss, 125 °C | 1.08 V | 64 | 0 | 1205 ps | 717 ps | 931 s | 1198 / 702 ps |
| ff, −40 °C | 1.32 V | 64 | 0 | 499 ps | 301 ps | 740 s | 491 / 293 ps |

Limits: t_read and t_write ≤ 1500 ps: margins 749 / 295 / 1001 ps (read) and 1045 / 783 / 1199 ps (write) at
tt / ss / ff. Run times from `tests/test_lab07.py` on a machine shared with other jobs (load average ~20 on 8
cores; ss ran in 309 s at a load of ~15): they are not the bench's own. CI grades the reference
with the checkerboard alone (see tests/test_lab07.py for why).
The mux costs 7–27 ps of read time and 8–16 ps of write time, as the hand estimate (+10–30 ps) said.
Limits (spec/sram.yaml): 0 failing bits, t_read and t_write ≤ 1.5 ns (60 % of the 2.5 ns CLK-high phase).
Long form (`make sram-long`: all-0, all-1, checkerboard, inverse, March C- over the 32 addresses, 576
cycles): `sram16x16_long.md` and `../../../labs/07_sram_macro/README.md` (State).

Post-layout (the whole macro extracted by the LVS run: connectivity and drawn device sizes with junction
areas, **no wire parasitics**): see the table under Layout.

## Layout

- Bitcell 4.2 µm × 3.6 µm = **15.1 µm²** (`make sram-layout`, commit 7cfef93; not compacted — one PCell per
  device, its own taps, both cross-couplings routed on metal). BL/BLB/VSS on Metal2 (vertical), WL/VDD on
  Metal3 (horizontal), VSS rails tied on Metal4 inside the cell, the rows' VDD lines tied by a Metal5 strap.
- Array core 16 × 16 cells: 67.2 µm × 57.6 µm = **3871 µm²** (+ the VDD strap, 0.6 µm).
- Periphery (`../layout/sram_macro_layout.py`): `ctrl`, `coldec`, `rowdec`, `colmux` and `colio` drawn from the
  schematic's subcircuits by `igalo/lygen.py` (netlist-driven rows of the kit's `nmos`/`pmos` PCells, Metal3 stubs
  and Metal4 channel tracks, so two nets cannot touch by construction), with a core-device variant of its MOS item
  (fingers down to 0.30 µm, no ThickGateOx). Sizes (`make sram-layout` at commits 98d0dac and c3852f8): ctrl
  34.9 × 40.5 µm, coldec 12.1 × 18.0 µm, rowdec 130.9 × 55.9 µm, colmux 17.5 × 54.8 µm and colio 21.1 × 54.6 µm
  (each × 8).
- Macro `sram16x16`: row 0 ctrl, coldec, rowdec, the array (its bitlines jogged onto the 0.6 µm routing grid above
  the top row, each word line run left to a column of its own) and the last column pair's colmux and colio; row
  1 the other 7 colmux + colio pairs facing it across one routing channel; pins on Metal3 at the top edge. Why one
  pair in row 0: row 1 with all 8 pairs is 308 µm wide against row 0's 258 µm; moving one pair up balances them
  (0 pairs: 344.3 µm wide, 1: 319.7 µm, 2: 360.5 µm; `make sram-layout` at commit c3852f8).
  **319.7 µm × 152.8 µm = 0.0488 mm²** (same run) — the array is 7.9 % of it: the periphery, drawn by a generic
  generator and not on the column pitch, is the cost of correctness by construction (a hand-drawn pitch-matched
  colio, ~8.4 × 30 µm, would bring the macro near 0.015 mm², by hand estimate).
- **What the mux bought, measured.** Without it (the previous revision of this macro, `make sram-layout` at commit
  98d0dac): 16 colio, 382.7 × 155.6 µm = 0.0595 mm². With it: 8 colio + 8 colmux + coldec, 0.0488 mm², **−10,700 µm²
  (−18 %)**. The hand count said ~9,200 µm² (8 colio of 21.1 × 54.6 µm); the colmux costs back 8 × 17.5 µm of row
  width (it is as tall as a colio, its width set by its 11 pins' spines more than by its 14 devices), and the
  balance of the two rows gains more than that. Its cost: t_read +27 ps and t_write +16 ps at tt (short form, table
  above), twice the pattern-test cycles for the same 256 cells (32 addresses), a fifth address pin. On the whole
  macro the read is faster with the mux, not slower: the Liberty characterization (trimmed netlist with all
  16 columns' control load, tt, 200 ps CLK, 10 fF) gives CLK→Q 773 / 842 ps (rise / fall; `sram16x16_liberty.md`)
  against 797 / 861 ps before (the characterization before the mux, as commit c3852f8 reports it) — SAE, ISO and
  WDEN now drive 8 colio instead of 16, and their edges gain more than the gate's RC costs (the 16 × 2 short form
  has one colio either way, so it shows only the cost).
- ![sram16x16 layout](sram16x16_layout.png) (bottom: ctrl, coldec, rowdec, the array, one colmux + colio; top:
  the other 7 pairs; between them the Metal4 channel; `python -m igalo.layout png` style render of
  `build/sram/layout/sram16x16.gds`)
- Kit full DRC deck (no density; `--run_mode=flat`, the same rules as deep mode, 35 s instead of ~140 s in the runs
  of commit 98d0dac):
  **0 violations** on the bitcell, the 16×16 array and the whole 16×16 macro. LVS (deep): **match** on each
  against the schematic's CDL (pins, devices, sizes; no unpaired net, pin or device). `make sram-layout` at commit
  c3852f8, under a load average of ~18 on 8 cores: bitcell DRC 43 s / LVS 17 s, array 89 s / 15 s, macro
  99 s / 41 s, macro GDS written in 8 s (5 min 26 s in all).
- One generator fix the mux needed (`igalo/lygen.py`): BLB13's stub from the array and the colmux pin it goes to
  landed on one column, facing each other across the channel — a Metal4 track of no length, its via pad alone
  (0.09 µm²) below the Metal area rule Mn.d (0.144 µm², one M4.d violation in the DRC run recorded in commit a1b099b). Such a
  track is now lengthened on both sides to the area rule; a track of any length other than zero was already above
  it, so no other block changes.
- Pattern test on the **macro extracted** from this layout
  (`python -m igalo.sram long --extracted --patterns checker,checker_inv` after `make sram-layout`; extracted cells
  have no named nodes, so no write time). With the column mux: the 16 × 2 macro (one column pair, all 32 addresses,
  checkerboard) reads every address right at tt (`tests/test_lab07.py`). The whole 16 × 16 macro extracted, with the
  mux (checkerboard and inverse over the 32 addresses, 128 cycles a corner, 14.6-15.0 min each, three corners in
  parallel; recorded in commit ab18b09): **0 failing bits at tt / ss / ff, t_read 792 / 1259 / 520 ps** (limit 1500 ps;
  margins 708 / 241 / 980 ps). Before the mux the whole extracted macro (64 cycles; recorded in commit 9598400) read
  0 failing bits at tt / ss / ff, t_read 810 / 1277 / 535 ps (limit 1500 ps), within 1–29 ps of the schematic:
  without wire parasitics the extracted netlist adds only the drawn junction areas.
- Planted layout faults (tests/test_lab07.py, on the 16 × 2 macro): BL0 shorted to BLB0 (Metal2 bar above the
  array) — LVS fails and the pattern test on the extracted macro fails in column 0 only (addresses with A4 = 0;
  column 1 reads right through the same colmux and colio); the colio devices pushed 1.2 µm into each other's
  margins (`squeeze_colio`) — DRC counts Metal2 space violations (M2.b).
