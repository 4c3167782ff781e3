# sram16x16 — characterization (Lab 8)

Kept by hand. Every figure taken from a generated report carries a quote tag that `python -m igalo.reports
stamp` and the report check compare with that report's verdict (igalo/reports.py); every other simulated figure
names the run or commit that made it.

Generated figures: `sram16x16_cell_datasheet.md` (bitcell: SNM, write-trip, retention, with the plots) and
`sram16x16_liberty.md` (the macro's Liberty figures per corner); views: `../lib/sram16x16_<corner>.lib`.
Benches: `igalo/sram_char.py` (cell) and `igalo/sram_lib.py` (macro). Limits with their reasons:
`spec/sram.yaml` (`characterization:`, `liberty:`). The brief names these benches but gives no figure for
them, so every limit is ours, with its reason beside it.

Commands: `make sram-char` (cell, short form, about 1 min), `make mc` (cell Monte Carlo with 200 seeds at all
seven corners), `make sram-lib` (characterization and .lib files, about 16 min a corner, one corner at a time),
`python -m igalo.sram_lib validate` (trimmed against whole macro). CI (`tests/test_lab08.py`) runs the short
forms: the grader on the reference cell (7 corners × 5 VDD, 30-run MC at five corners), the planted faults at
tt, OpenSTA on the committed .lib files, and a re-simulation of a few .lib numbers at tt.

## Bitcell: hand analysis beside simulation (tt, 1.2 V unless named)

Cell (Lab 7): PD 0.40/0.13, PG 0.20/0.13, PU 0.15/0.13 µm. Cell ratio β = 2.0, pull-up ratio 0.75.
Square law with V_T ≈ 0.4 V, µ_p/µ_n ≈ 0.3, in units of k_PG = µ_n C_ox (W/L)_PG:

| figure | hand analysis | simulated |
|---|---|---|
| hold SNM | two ideal inverters: VDD/2 = 0.60 V; finite gain and the knees take about a fifth: ≈ 0.4 VDD = **0.48 V** | **481 mV**<!-- quote blocks/sram16x16/docs/sram16x16_cell_datasheet.md sram16x16/hold_snm/tt@1.2V/schematic --> (0.40 VDD) |
| read disturb of the stored 0 | (k_PG/2)(VDD − ΔV − V_T)² = k_PD (VDD − V_T) ΔV, k_PD = 2 k_PG: **ΔV ≈ 0.14 V** (design.md) | the read curve's low level 0.11–0.13 V (butterfly plot) |
| read SNM | the lobe between the low level ΔV and the other inverter's trip V_M ≈ 0.5 V, less the knees: ≈ (0.5 − 0.14) − 0.1 ≈ **0.26 V** | **252 mV**<!-- quote blocks/sram16x16/docs/sram16x16_cell_datasheet.md sram16x16/read_snm/tt@1.2V/schematic --> |
| bitline write-trip | PU saturated, I = 0.225/2 · (1.2 − 0.4)² = 0.072 k_PG (k_PU/k_PG = 0.75 × 0.3); PG in triode pulls q to V_M = 0.5 V: (0.8 − V_BL)(0.5 − V_BL) − (0.5 − V_BL)²/2 = 0.072 → **V_BL ≈ 0.32 V** | **351 mV**<!-- quote blocks/sram16x16/docs/sram16x16_cell_datasheet.md sram16x16/bl_trip/tt@1.2V/schematic --> |
| word-line write-trip (BL = 0) | PG saturated against the same 0.072 k_PG: ½(V_WL − 0.4)² = 0.072 → **V_WL ≈ 0.78 V** | **867 mV**<!-- quote blocks/sram16x16/docs/sram16x16_cell_datasheet.md sram16x16/wl_trip/tt@1.2V/schematic --> |
| retention voltage | a subthreshold inverter's gain at mid-supply ≈ VDD/(2 n φ_t); bistable while > 1: VDD > 2 n φ_t ≈ 2 · 1.3 · 26 mV ≈ **67 mV** (nominal devices) | **80 mV**<!-- quote blocks/sram16x16/docs/sram16x16_cell_datasheet.md sram16x16/drv/tt/schematic --> (tt; conservative by ≤ 20 mV: grid); 160 mV<!-- quote blocks/sram16x16/docs/sram16x16_cell_datasheet.md sram16x16/drv/fs_cold_vmax/schematic --> worst (fs/−40 °C; the ss/125 °C MC too, cell datasheet) |
| read-SNM sigma | σV_T = A_VT/√(WL) from the kit's mismatch file: PD 17 mV, PG 24 mV, PU 16 mV; six devices, each moving the read SNM by about 0.3 of its V_T shift (assumed sensitivity): σ ≈ 0.3 · √(2 (17² + 24² + 16²)) ≈ **14 mV** | **12–13 mV** (30 runs, 1.08 V: the cell datasheet's Monte Carlo table) |

The two largest-square implementations (the harness's rotated-axis difference in `igalo/sram_char.py` and the
reference's corner search in `labs/08_sram_characterization/reference/cellchar.py`) agree within 1 mV on every
simulated curve (tests/test_lab08.py compares them on the reference); the grader holds a student's against the
harness at 3 mV.

### Long form (`make mc`: 7 corners × 5 VDD, 200 fixed seeds at 1.08 V per corner; all pass; the run recorded in commit 4342fed, before the column mux, which did not change the cell)

| figure | worst corner value (limit) | worst MC mean ∓ 3σ (limit) | worst of 1400 samples |
|---|---|---|---|
| hold SNM | 387 mV, ff/125 °C 1.08 V (≥ 300) | 357 mV, ff/125 °C (≥ 250) | 361 mV |
| read SNM | 188 mV, ff/125 °C 1.08 V (≥ 150) | 149 mV, ff/125 °C (≥ 100) | 148 mV |
| BL write-trip | 252 mV, ss/−40 °C 1.08 V (≥ 150) | 174 mV, ss/−40 °C (≥ 100) | 179 mV |
| WL write-trip | 853 mV, ss/−40 °C 1.08 V (≤ 918) | 922 mV, ss/−40 °C (≤ 972) | 918 mV |
| retention voltage | 160 mV, fs/−40 °C (≤ 300) | mean 172 mV, σ 20 mV, fs/−40 °C | 220 mV: 944 mV below VOUT min |

The corners that bind here (ff/125 °C for the read, ss/−40 °C for the write) are in the short form too (CI: all
seven corners with nominal devices, 30-run MC at tt and ss/ff at both temperatures); their margins are
38–102 mV.

### Findings
- **Read stability is set by the access device, not the pull-up.** Read SNM against the access width (tt,
  1.2 V; runs recorded in commit 0115450): W_PG 0.2 µm 252 mV, 0.6 µm 165 mV, 1.2 µm 94 mV, 2.0 µm 43 mV, 3.0 µm 5 mV (cell ratio 0.13: the
  planted `strong_access` fault). A *stronger pull-up* (W_PU 1.0 µm) **raises** the read SNM (252 → 294 mV)
  — it raises the other inverter's trip point — and instead breaks the write (bitline write-trip 351 → 37 mV,
  word-line trip above VDD). The issue's planted fault "pull-up stronger than the ratio allows, read SNM
  collapses" is therefore planted twice, each with the check it really fails: `strong_access` (`read_snm`)
  and `strong_pullup` (`bl_trip`, `wl_trip`).
- **Lab 7's open item explained.** Lab 7 could not catch a weak pull-down (W/L 0.15/0.50 up to 0.15/3.00) in
  its pattern test. The read butterfly says why (runs recorded in commit 0115450): read SNM 134 mV (0.15/0.50), 112 mV (0.15/1.00), 91 mV
  (0.15/3.00) — smaller, but the eyes stay open, so a static read does not flip the cell. The hand formula of
  design.md held the other inverter's trip point at 0.5 V; with the weak pull-down in *both* inverters that
  trip point rises too, and the lobe survives. A planted read-flip fault needs a much stronger access device
  (above), not a weaker pull-down.
- A strongly disturbed read butterfly crosses five times (a third, intermediate stable point with two tiny
  lobes, seen at W_PG = 1.2 µm). The SNM is taken from the outer lobes (the data states'); an earlier version of
  the harness paired adjacent lobes and reported 2 mV for a cell whose data states hold 105 mV.

## Liberty views

What the .lib holds, how it is measured and why (details in the module docstring of `igalo/sram_lib.py`):
- **clock-to-Q** (cell_rise/fall, rise/fall_transition), a 3 × 3 table over CLK transition (50, 200, 500 ps)
  × Q load (2, 10, 40 fF);
- **setup_rising and hold_falling** of A, D, WE (scalar, at 100 ps CLK and data transitions; each pin's figure
  the worse of a read and a write case, found by a 0.5 ns scan and a 20 ps bisection, rounded up to the ps).
  The macro has no input registers: the word line and the write drivers follow A, WE and D during the whole
  CLK-high phase. Hold is therefore given against the falling edge;
- **pin capacitances** of CLK, A (the larger of A0, a row-decoder input, and A4, the column select), D, WE;
  **read and write energy** per access (internal power on CLK, `when !WE` / `WE`), all 8 outputs toggling /
  all 8 written cells flipping; **leakage** (`cell_leakage_power`);
- pins: A[4:0] (A4 the column select of the 2:1 mux), D[7:0], Q[7:0], CLK, WE: 32 words × 8 bits;
- area: the whole macro as drawn (`spec/sram.yaml` `liberty.area_um2`, from `make sram-layout`).

**Why a trimmed netlist for timing, and what it keeps.** One transient of the whole macro costs about 10 s per
5 ns cycle here; the constraints take about 100 two-cycle trials per corner. The trimmed netlist keeps the
control block, the row and column decoders whole, three full data bits (colio, colmux and both columns of 16
cells: the measured bitlines carry their real load), a cell in every column on the two accessed rows (the word
line's real load), and of the other 5 bits the transistors whose gates hang on PCHB, SAE, ISO, WDEN, SEL and
SELB (the control lines' real gate load). The two accessed addresses, 0 and 31, differ in every address bit:
row 0 in the even columns against row 15 in the odd ones, so the column select switches between them.
Energy and leakage are taken on the whole macro (the other columns' bitline currents are what the trim drops).
Check (`python -m igalo.sram_lib validate`, tt, 200 ps CLK): see the table at the end.

**Leakage** is the sum of 256 × the cell's (an exact DC point of the cut cell holding its state) and the
periphery's (a 3 ns transient from initial conditions, the cells left out). Why not one DC point of the
whole macro: the symmetric cells and the output latches have metastable DC solutions, and gmin stepping found
them in spite of nodesets (3.5 min, 2.7 mW of crowbar current instead of ~13 nW).

Per-corner figures: `sram16x16_liberty.md`. OpenSTA (`sta` 3.1.0) reads each .lib without an error or warning,
links a netlist that instantiates the macro between ports and reports the clock-to-Q path to `q[0]` and the
address setup path into `A[0]` (`tests/test_lab08.py`); a .lib with one index value missing is refused.

### Liberty figures

Every figure per corner is in the table of `sram16x16_liberty.md` (generated with the .lib files; not copied here,
so it cannot drift). Clock-to-Q, the worst over the CLK transitions at 10 fF:
916 ps<!-- quote blocks/sram16x16/docs/sram16x16_liberty.md sram16x16/t_read/tt/liberty --> at tt, 1417 ps<!-- quote blocks/sram16x16/docs/sram16x16_liberty.md sram16x16/t_read/ss_hot_vmin/liberty --> at ss/125 °C and
630 ps<!-- quote blocks/sram16x16/docs/sram16x16_liberty.md sram16x16/t_read/ff_cold_vmax/liberty --> at ff/−40 °C, against the 1.5 ns of `spec/sram.yaml`.

Reading that table (after the column mux): every setup is negative — the address may still be moving some
hundreds of ps after CLK rises, because the word line opens only after the CLK→WLEN path (four gates, ~350 ps
at tt by hand); the column select is static, so A4 is no later than the row bits. D may change until shortly
before CLK falls (a bound at tt and ff: the search range ends there). What the mux changed: an address change
after the rising edge of a *read* now fails from some hundreds of ps before CLK falls at ss (the row "A hold
read") — it switches the selected column (A4 differs between the tested addresses) while the read is still
developing (before the mux this case passed over the whole range at every corner, `sram16x16_liberty.md` as
generated at commit 0115450); the write's address hold ("A hold write") is the binding one at every corner.
D's hold went from +134…+322 ps after CLK falls (commit 0115450) to a few tens of ps *before* it: the
transmission gate's RC (~10 kΩ at mid-rail, see design.md) delays a late data change on its way to the cell
until the word line has closed. Binding cases and bounds per corner: the .lib headers and `sram16x16_liberty.md`.

Hand check of clock-to-Q against Lab 7: Lab 7's short form measured 751 ps (tt, 50 ps edges, 10 fF, 16 rows ×
2 columns: one colio; recorded in commit a1b099b); the table's CLK→Q at 200 ps / 10 fF is of that order with all
16 columns' control load on the trimmed netlist, and less than before the mux (797 / 861 ps rise / fall, commit
0115450): SAE, ISO and WDEN drive 8 colio instead of 16. Energy by hand: 16 bitlines of ~8 fF swinging ~1.1 V
(both columns of a pair: the half-selected one discharges too; 16 × 8 fF × 1.2 V × 1.1 V ≈ 0.17 pJ), 8 sense
amplifiers and output latches (~20 fF each, ~0.23 pJ), control lines and decoders (~0.15 pJ): ≈ 0.55 pJ; the
table's read energy at tt is higher (the estimate leaves out crowbar current; before the mux 1.00 pJ with 16
colio, commit 0115450). Leakage: 256 cells + periphery (13.3 nW at tt before the mux, commit 0115450, with 8
colio more).

### Trimmed against whole macro

Before the mux (`python -m igalo.sram_lib validate --corners tt`, 200 ps CLK; recorded in commit 0115450) the
trimmed netlist was 0–6 ps (≤ 0.7 %) fast against the whole macro on every clock-to-Q entry. **Not re-run with
the mux**: the trim now keeps three whole bits (colio, colmux, both columns) and
the 5 reduced bits' control-line gates, SEL and SELB included, by the same rule.

## Not done / open
- The .lib's setup and hold are scalars at 100 ps CLK and data transitions (no table over transitions), one
  binding case per pin measured with all five address bits (and three data bits) switching together.
- Clock-to-Q, setup and hold on the trimmed netlist at the three corners only; the long corner set (sf, fs,
  ss/−40 °C, ff/125 °C) has cell figures (`make mc`) but no .lib.
- No min_period / min_pulse_width: the characterization runs at the bench's 5 ns cycle, 2.5 ns high, and does
  not search the shortest.
- The setup/hold searches of the current views (after the column mux, `python -m igalo.sram_lib char --seed`)
  started from the previous characterization's figures (`sram16x16_liberty.md` before the mux): each figure
  is bracketed by a passing trial at seed + 60 ps and a failing one at seed − 60 ps and bisected to 20 ps; a
  seed that does not bracket falls back to the full 0.5 ns scan; a bound is confirmed at the range's end and
  half-way. The full scan (`make sram-lib`, no seed) checks every 0.5 ns of the range for a second failing
  window; the seeded search does not, between the seed and the range's safe end.
<!-- igalo-digest inputs=8874c4decb65 body=d9686a9019b0 -->
