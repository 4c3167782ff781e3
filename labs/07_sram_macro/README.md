# Lab 7 — A 16×16 SRAM macro of your own, tested at transistor level

The regulator of Labs 1–4 supplies a 16×16 SRAM. Here you size that SRAM: sg13_lv devices at VDD = 1.2 V,
cells of your own (no kit SRAM macro or kit bitcell), written and read back at transistor level with the
patterns that find the usual memory faults.

## What you are given
- `sram16x16.spice`: the macro's netlist — leaf cells `bitcell` (6T), `colmux` (per column precharge and
  equalize, a transmission gate per bitline onto the data lines), `coldec` (column select from A4), `colio`
  (data-line precharge, write driver, latch sense amplifier with isolation, output latch), `rowdec` (4→16
  decoder, word-line drivers), `ctrl` (precharge / word line / sense enable / write enable sequencing) and the
  top `sram16x16`. Every size is a `.param` set to `TODO`. The pin order of the leaf cells is the interface
  the grader assembles its arrays from: keep it (see `igalo/sram.py`).
- 16 × 16 cells are 32 words × 8 bits: a 2:1 column multiplexer puts columns 2b and 2b+1 on data bit b;
  A0..A3 select the row, A4 the column of each pair. Why A4, why transmission gates, and what the mux costs
  and saves: `blocks/sram16x16/docs/design.md`.

## What you do
1. Hand analysis first: the cell ratio that keeps a read from flipping the cell, the pull-up ratio that lets
   the driver write it through the mux, the transmission gate's resistance at the start of a read and near
   0 V, the bitline split at sense-enable. Write the numbers down.
2. Size the cells (`.param` lines), then simulate: `make grade-07 SUBMISSION=your_folder`.

## How you are graded (`make grade-07 SUBMISSION=dir`)
- `devices`: only sg13_lv_nmos / sg13_lv_pmos inside the macro (no ideal element, no hv device).
- `patterns`: the checkerboard (a physical one: every cell differs from its four neighbours) and its inverse
  are written to every one of the 32 addresses and read back, on all 16 rows and one column pair (the short
  form: the bitline load, the row and column decoders are those of the macro), at typical, ss/125 °C/1.08 V
  and ff/−40 °C/1.32 V. Every wrong bit is reported with its pattern, address, bit, row and column.
- `t_read` (CLK rise to Q) and `t_write` (CLK rise to the written cell's node crossing VDD/2) within the
  limits of `spec/sram.yaml` at every corner.
The long form (`make sram-long`) runs all-0, all-1, checkerboard, inverse and March C- over the 32
addresses (576 cycles per corner).

## State (issue 8) — what is done and what is not
Done and tested (`tests/test_lab07.py`, `make grade-07`, `make faults-07`, `make sram-layout`):
- Transistor-level schematic of every part, the 2:1 column multiplexer and its column decoder included
  (generated SPICE, `blocks/sram16x16/netlist/`); pattern test over the 32 addresses at three corners, grader.
- Layout of the whole macro: bitcell and 16×16 array (hand-placed PCells) and the periphery — `ctrl`,
  `coldec`, `rowdec`, 8 × (`colmux`, `colio`) — generated from the schematic by `igalo/lygen.py` with the kit's
  core PCells (`blocks/sram16x16/layout/sram_macro_layout.py`). Kit full DRC deck (no density) **0
  violations** and LVS **exact** (pins, devices, sizes) on the bitcell, the array and the whole 16×16 macro,
  319.7 × 152.8 µm = 0.0488 mm² (`make sram-layout` at commit a1b099b; times in `blocks/sram16x16/docs/design.md`).
  GDS only in `build/`.
- Pattern test on the netlist extracted from the whole macro's layout (every device and connection as drawn;
  no wire parasitics): CI on the 16 × 2 macro at tt; the whole 16 × 16 macro at three corners, 0 failing bits,
  t_read 792 / 1259 / 520 ps at tt / ss / ff (recorded in commit ab18b09: `blocks/sram16x16/docs/design.md`).
- Planted faults: BL0 shorted to BLB0 in the layout — LVS fails, and the pattern test on the extracted macro
  fails in column 0 only (addresses 0–15, A4 = 0; column 1 reads right through the same mux and sense
  amplifier); the colio devices squeezed into each other — DRC counts Metal2 space violations;
  `strong_pullup` in `faults/faults.yaml` (pull-up W 1.00 µm: no write flips the cell) — the pattern test
  reports the failing addresses and bits and finds no write time (`make faults-07`). Why the weak pull-down
  and the strong access device are not planted: measured, in `faults/faults.yaml`.
Not done:
- No RC extraction of the macro (the extracted netlist carries device junctions, not wire R and C: CI
  checks the extracted netlist for wire resistors and capacitors and reports `wire_rc` as not measured).
- CI grades the reference on the short form with the checkerboard alone (16 rows × 2 columns — one column
  pair, all 32 addresses —, 64 cycles a corner, as many as before the mux; `make grade-07` adds the inverse),
  the extracted 16 × 2 macro at tt only. The long form is `make sram-long` (schematic) and
  `python -m igalo.sram long --extracted` after `make sram-layout` (the extracted whole macro).

Long form (`make sram-long`: all-0, all-1, checkerboard, inverse and March C- over the 32 addresses, 576 cycles per
corner): **not run on the macro with the column mux yet** (`blocks/sram16x16/docs/sram16x16_long.md`: every corner
and view not measured; rows of `spec/unmet.yaml`, issue 27). What ran: the short form at three corners
(16 rows × 2 columns, checkerboard and inverse over all 32 addresses: 0 failing bits, table in
`blocks/sram16x16/docs/design.md`), and March C- alone over the 32 addresses on 16 rows × 2 columns at tt
(`python -m igalo.sram long --cols 2 --patterns march_c- --corners tt`, run recorded in commit 3d757dd: 320 cycles,
160 reads, 0 failing bits, t_read 746 ps, t_write 447 ps, limit 1500 ps, 475 s). All-0, all-1 and March C- at ss and
ff, and the whole 16 × 16 macro: not run. Before the mux the whole 16 × 16 macro passed the long form at three
corners (recorded in commit 3336ae9: 0 failing bits; t_read 811 / 1306 / 536 ps at tt / ss / ff, 23–46 min per corner);
with the mux the same run is 576 cycles instead of 288. `python -m igalo.sram long` writes what it ran into
`blocks/sram16x16/docs/sram16x16_long.md` (one verdict per corner and view; a corner not run is not measured); CI
reads that report's verdicts.
