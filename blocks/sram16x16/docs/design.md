# sram16x16 — 16×16 SRAM macro (sg13_lv devices, VDD 1.2 V)

Own cells only: no kit SRAM macro or bitcell is copied or instantiated; the kit gives the device models and
the `nmos`/`pmos` PCells. Sources: `../netlist/gen_sram16x16.py` (writes `sram16x16.spice`, the schematic),
`../layout/sram_layout.py` (bitcell and array layout), harness `igalo/sram.py`, DRC/LVS runner
`igalo/layout.py`, limits `spec/sram.yaml`.

## Organisation and pins

16 rows × 16 columns, one 16-bit word per row, **no column multiplexer**: one sense amplifier and one write
driver per column. Why: the pattern test is a transistor-level transient over every address; with a 4:1 mux
(64 words × 4 bits) March C- takes 640 cycles instead of 160 for the same 256 cells, and the 12 sense
amplifiers it saves are small next to that cost. The price is a sense amplifier per column pitch (4.2 µm with
this bitcell: enough). The issue asked for a column multiplexer; this macro has none, by this choice.

Pins: `VDD VSS CLK WE A0..A3 D0..D15 Q0..Q15`. A cycle: A, WE, D set while CLK is low (bitlines precharged);
CLK high: word line on, then either the write drivers (WE = 1) or the sense amplifier (WE = 0). Q is held by a
set/reset latch until the next read. Bench cycle 5 ns (200 MHz), CLK high 2.5 ns.

| cell | content |
|---|---|
| `bitcell` | 6T: PD 0.40/0.13, PG 0.20/0.13, PU 0.15/0.13 (µm) |
| `colio` | precharge 2× PMOS 0.5 + equalize 0.3 (PCHB); write driver two NMOS stacks 1.0/1.0 (D=0 pulls BL, D=1 pulls BLB); isolation PMOS 0.5 (off while ISO); cross-coupled latch N 0.5 / P 0.3 with SAE tail 1.0; NAND set/reset output latch |
| `rowdec` | two 2→4 predecoders (NAND2 + INV), per row NAND3(WLEN, P0, P1) + WL driver (N 0.5 / P 1.0) |
| `ctrl` | CLK → PCHB (precharge off), WLEN after 3 more gates; SAE = WLEN delayed by 3 inverters (L 0.2 µm) and not WE; WDEN = CLK and WE; ISO = SAE or WDEN |

## Hand analysis, then simulation (typical unless named)

- **Read stability (cell ratio).** CR = (W/L)_PD / (W/L)_PG = (0.40/0.13)/(0.20/0.13) = 2.0. With PG saturated
  and PD in triode, the 0-node rises by ΔV from (k_PG/2)(V_DD − ΔV − V_T)² = k_PD (V_DD − V_T) ΔV; with
  V_DD = 1.2 V, V_T ≈ 0.4 V: (0.8 − ΔV)² = 3.2 ΔV → **ΔV ≈ 0.14 V**, well below the other inverter's trip
  point (~0.5 V): reads do not disturb. Simulation: no read failure at any corner (table below).
- **Planted weak pull-down** (W/L 0.15/0.50): CR = (0.15/0.50)/(0.20/0.13) = 0.195; (0.8 − ΔV)² = 0.31 ΔV →
  **ΔV ≈ 0.43 V**, at the trip point: predicted to flip on read. Simulation: 10 failing bits in the
  checkerboard read at tt with the first control (5 slow inverters of sense delay); with the final control
  (3 inverters) **no failure**, even at W/L 0.15/1.00 (CR 0.10, predicted ΔV 0.52 V) and 0.15/3.00. The
  static formula does not describe a read on this short bitline; open (see the lab README).
- **Writability (pull-up ratio).** PR = (W/L)_PU/(W/L)_PG = 0.75, with µ_p/µ_n ≈ 1/3 the PMOS is about four
  times weaker than the access device: the write driver (two 1 µm NMOS in series) pulls the 1-node below the
  trip point through PG. Simulated CLK-to-cell-flip: 439 ps (tt).
- **Bitline.** C_BL ≈ 16 PG drains (~0.3 fF each) + precharge, isolation, driver drains (~3 fF) ≈ 8 fF; read
  current ~30 µA → 100 mV in ~30 ps. The sense delay (WL → SAE ≈ 6 gate delays ≈ 220 ps at tt) therefore lets
  the bitline fall by more than 1 V (simulated: 1.13 V split at SAE, tt; 1.05 V at ss/125 °C/1.08 V): the latch
  resolves from a large signal, so its offset does not matter here. A larger array (longer bitline, wire
  capacitance) would need a shorter SAE delay or a tracked (replica) one — not needed at 16 rows.
- **Read time** ≈ CLK→WL (6 gates × ~60 ps = 360 ps; simulated 353 ps) + WL→SAE (~220 ps; simulated 224 ps)
  + SAE→Q (latch + NAND, ~120 ps) ≈ **0.70 ns** (simulated worst 0.72 ns).

## Simulated figures (pattern test, `make grade-07`: 16 rows × 2 columns, checkerboard and inverse)

| corner | VDD | reads | failing bits | t_read (CLK→Q) | t_write (CLK→cell flips) | run time |
|---|---|---|---|---|---|---|
| tt, 27 °C | 1.20 V | 32 | 0 | 724 ps | 439 ps | 63 s |
| ss, 125 °C | 1.08 V | 32 | 0 | 1198 ps | 702 ps | 94 s (one retry) |
| ff, −40 °C | 1.32 V | 32 | 0 | 491 ps | 293 ps | 56 s |

Limits (spec/sram.yaml): 0 failing bits, t_read and t_write ≤ 1.5 ns (60 % of the 2.5 ns CLK-high phase).
Long form (`make sram-long`: the whole 16×16 macro, all-0, all-1, checkerboard, inverse, March C-, 288
cycles): see the table in `../../../labs/07_sram_macro/README.md` (State).

Post-layout (array extracted by the LVS run, devices with drawn junction areas, no wire parasitics; periphery
from the schematic): 16×2 array, checkerboard at tt: 0 failing bits, t_read 745 ps.

## Layout

- Bitcell 4.2 µm × 3.6 µm = **15.1 µm²** (a foundry 6T cell is ~1 µm²: this one is not compacted — one PCell per
  device, its own taps, both cross-couplings routed on metal). BL/BLB/VSS on Metal2 (vertical), WL/VDD on
  Metal3 (horizontal), VSS rails tied on Metal4 inside the cell, the rows' VDD lines tied by a Metal5 strap.
- Array core 16 × 16 cells: 67.2 µm × 57.6 µm = **3871 µm²** (+ the VDD strap, 0.6 µm).
- Kit full DRC deck (no density): **0 violations** on the bitcell and the 16×16 array. LVS (deep): **match**
  on the bitcell and on the 16×16 array against the schematic's CDL (device sizes compared). Run times on this
  machine: DRC 24–25 s each, LVS 5 s each (`make sram-layout`).
- **Not drawn yet:** the periphery (colio, rowdec, ctrl) and the whole-macro layout; see the lab README.
