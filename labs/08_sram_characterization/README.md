# Lab 8 — Characterizing the SRAM: noise margins, write-trip, retention, and a Liberty view

Lab 7 showed that your 16×16 macro writes and reads. This lab asks *by how much*: how much noise the cell
rejects while it holds and while it is read, how hard a write has to pull, how low the supply may sag before
the cell forgets, and how the macro looks to a timing tool. The benches are given (`igalo/sram_char.py`,
`igalo/sram_lib.py`); you write the code that turns their raw curves into figures, and your Lab 7 cell is
held against `spec/sram.yaml`.

## What you are given
- `sram16x16.spice`: the reference macro netlist, with its sizes cut. **Put your own Lab 7 netlist in its
  place.** The benches take its `bitcell` subcircuit (storage nodes must be named `q` and `qb`).
- `cellchar.py`: three functions to write (`largest_square`, `trip_level`, `retention_voltage`); their
  docstrings say what each returns.

## The benches (read them before you write anything)
- **Butterfly.** The cell's loop is cut: every gate on `q` is driven by `qin`, every gate on `qb` by `qbin`,
  and one DC sweep of both gives the two voltage-transfer curves. Hold: WL = 0. Read: WL = VDD and both
  bitlines at VDD (precharged: the worst case for a read). Drawn in the plane x = q, y = qb they form the
  butterfly; the static noise margin (SNM) is the side of the largest square that fits in the *smaller* of its
  two eyes.
- **Write-trip.** The closed cell, quasi-static ramps: BL falls from VDD with WL = VDD — the BL level at which
  the cell flips; then WL rises with BL = 0 — the WL level at which it flips. Both sides; the worse counts.
- **Retention.** Hold SNM over a falling VDD grid; the data-retention voltage (DRV) is where it reaches zero.
- **Corners and Monte Carlo.** tt, ss and ff at both −40 °C and 125 °C, sf/125 °C, fs/−40 °C, each at VDD from 1.08 V up
  to 1.32 V (the regulator's VOUT lower limit is 1.164 V, spec row vout); a 30-run fixed-seed mismatch Monte Carlo
  (the kit's `_mismatch` sections) at the lowest VDD; `make mc` runs `runs_long` seeds (`spec/corners.yaml`).

## What you do
1. **Hand analysis first.** From your Lab 7 sizes: the cell ratio β = (W/L)_PD/(W/L)_PG and the read
   disturbance ΔV on the stored 0; the pull-up ratio and the BL level at which the driver wins; an estimate of
   the read SNM. Write the numbers down: you will put them beside the simulation.
2. Write `largest_square`. Hint: in coordinates rotated by 45°, a square between two falling curves has its
   diagonal along the rotated axis. A cell with one stable state has no eyes (SNM 0) — make sure your code
   does not find "eyes" between two curves that cross only once. Test it on curves whose answer you know
   (two ideal inverters: VDD/2).
3. Write `trip_level` and `retention_voltage`.
4. `make grade-08 SUBMISSION=your_folder`. Then look at the butterflies (`make sram-char` draws the
   reference's into `blocks/sram16x16/docs/`) and compare them with your hand analysis.
5. Liberty: read `igalo/sram_lib.py` and one of `blocks/sram16x16/lib/*.lib`. Why are the hold times given
   against the *falling* clock edge? Why is clock-to-Q characterized on a trimmed netlist, and what does the
   trim keep? Load the .lib in OpenSTA (`sta`, `read_liberty`) and time a path through the macro.

## How you are graded (`make grade-08 SUBMISSION=dir`)
- `devices`: only sg13_lv_nmos / sg13_lv_pmos inside the macro.
- `extract`: your three functions agree with the harness (within 3 mV, `EXTRACT_TOL` of `grader/checks.py`) on your
  own cell's simulated curves and on made-up ones (ideal inverters, a pair with one stable state, a skewed pair).
- `hold_snm`, `read_snm`, `bl_trip`, `wl_trip`, `drv`: your cell at every corner and VDD and over the
  Monte Carlo (mean − 3σ, or mean + 3σ for the word-line trip) against `spec/sram.yaml`
  (`characterization.limits`: each limit with its reason; the brief sets no number for these).

Planted wrong solutions the grader must fail (`make faults-08`): an access device so strong against the pull-down
(cell ratio (0.40/0.13)/(3.0/0.13) = 0.13) that the read butterfly's eyes close (`read_snm`); a pull-up PMOS so
strong that the write driver cannot flip the cell (`bl_trip`, `wl_trip` — note that the *read* SNM improves); an SNM
that takes the larger eye instead of the smaller (`extract`).

## State (issue 9)
See `blocks/sram16x16/docs/characterization.md` for the reference's figures, the hand analysis beside them, the
Liberty views and what is not done.
