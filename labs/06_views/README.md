# Lab 6 — Hand-over views: symbol, LEF, a Verilog-A model, the datasheet

The regulator `ldo_nmos_db` is signed off at transistor level (Labs 4 and 5). Whoever places it in a chip, or
simulates the chip around it, needs other views of it: a symbol to draw it, a LEF to place and route it, a
behavioural model that simulates far faster than the transistor level, and a datasheet. Each
view must be made by a command from the design itself, and each must be checked against the design by a test
that can fail: a view typed by hand drifts from the block the first time the block changes.

## What the project gives you
- The symbol `blocks/ldo_nmos_db/xschem/ldo_nmos_db.sym`, written with the schematic by `gen_ldo_nmos_db.py`
  (pins VIN, VREF, VOUT, VSS and their directions).
- The layout generator (Lab 5) and `igalo/views.py`: the GDS's pins and extent read with KLayout, a Magic script
  that writes the LEF (`lef write`, after setting the macro's extent from the layout, CLASS BLOCK and each pin's
  direction and use), a LEF reader, and the checker that holds LEF, layout, symbol and schematic against each
  other. Why Magic: it reads the GDS with the kit's technology and writes the pin and obstruction geometry per
  metal itself; KLayout has no LEF writer.
- `igalo/ldo_model.py`: the transistor-level results (`blocks/ldo_nmos_db/model/transistor_results.json`,
  `make model-ref`), the fit of the model's parameters (`blocks/ldo_nmos_db/model/ldo_nmos_db_params.yaml`,
  `make model`) and the comparison: the model runs through the very benches of `igalo/reg_benches.py` that
  measured the transistor level (quasi-static DC and loop gain, clocked runs A and B).

## What you write (your submission: two files)
1. `ldo_nmos_db.va`, the behavioural model (module `ldo_nmos_db_va`). The amplifier, the divider, Iq and the
   clock spur are written; you write three parts, each the physics of one block of the real regulator:
   - the pass device: an EKV-form hv NMOS, `I = ispec (F(if) − F(ir)) (1 + lam VDS)` with
     `F(x) = ln²(1 + e^(x/2))`, `if = (vp − VS)/UT`, `ir = (vp − VD)/UT`, `vp = (VG − vt0)/nslope` (source at the
     internal output `vi`, drain at VIN). It gives dropout (triode at the gate's ceiling), the output pole
     `gm/C_L` that moves with the load, and the output conductance;
   - the amplifier's output stage: H follows its target (the drive, after the given third pole `fp3`) through
     a first-order stage at `fp2` whose current is limited to `islew`. Why: the load-step undershoot is set by how fast the gate can move, not by the
     small-signal loop alone;
   - the SC level shifter: C_S as a battery charging to `vb0 + vb1·VIN` with `tau_sc` (t_s = 4 tau: Giustolisi
     et al., "On-chip low drop-out voltage regulator with NMOS power transistor and dynamic biasing technique",
     section 3, eq. 12),
     and the gate `G = H + V(C_S)` driven through `rg`. Without it the gate cannot rise above VIN.
   Use the variable names the rest of the module reads (`ip`, `ihs`, `vbt`). Write no number: every parameter
   comes from the fit. A model is for system simulation only; it never goes inside a signed-off block.
2. `pins.yaml`: each pin's LEF `use` (power, ground, signal, analog) and its role in one line. The LEF's
   DIRECTION comes from the symbol; USE is yours: a place-and-route tool ties USE POWER / GROUND pins to the
   supply grid, so a ground marked power is a short on the chip.

`make student` writes your copy with these parts cut.

## How it is graded (`make grade-06 SUBMISSION=dir`)
At the typical corner, with the project's fitted parameters, your model runs the transistor level's benches and
every figure must lie within its stated tolerance (`TOLERANCE` in `igalo/ldo_model.py`) of the committed
transistor-level figure:
- `compiles`: OpenVAF compiles your module for ngspice's OSDI;
- `model_dc`: VOUT (no load; lowest and highest over 0–20 mA and VIN 1.35–1.65 V), dropout at 20 mA, load and
  line regulation;
- `model_loop`: loop UGF and phase margin at 0, 2 and 20 mA (the probe at the gate);
- `model_step`: clocked run A: 2→20 mA undershoot and overshoot, settling, Iq, ripple, VOUT, clock period;
- `model_psrr`: clocked run B at 20 mA: PSRR at 10 kHz and 1 MHz, Iq, ripple, VOUT;
- `lef`: Magic's LEF of the regulator's layout, with your pin table, read back: extent and pin positions equal
  to the layout's, names and directions equal to the symbol's and the schematic's, USE right for each pin.

Planted wrong solutions the grader must fail (`make faults-06`): the output stage without its current limit
(undershoot far too small), the gate without C_S (no regulation at 1.2 V: VOUT and dropout), VSS marked power.

## Commands
- `make views`: the LEF from the layout into `blocks/ldo_nmos_db/views/`, read back and checked.
- `make model-ref`: the transistor-level figures at the three corners (clocked runs from `build/cache/reg`;
  `RUN=1` starts the missing ones).
- `make model`: fit the parameters and compare (`blocks/ldo_nmos_db/docs/ldo_nmos_db_model.md`).
- `make`: the regulator's datasheet `blocks/ldo_nmos_db/docs/ldo_nmos_db_datasheet.md`, generated from the measured
  results: pins, operating conditions, the spec table (brief target, our limit, typical and corner values, MC
  spread), area from the layout (the GDS top cell's bounding box, the LEF's SIZE, for the block with the loop row's
  100 pF output capacitance drawn inside it: `igalo/views.area_verdicts`; until it is drawn, issue 38, the area is
  not measured, "output capacitance not drawn", and the box without it is in the row's label), the post-layout
  values each with its verdict (read from the verdict section of `docs/postlayout.md`; the datasheet refuses to
  build without it, and a figure not measured after layout is a FAIL), the model's error per figure, and the plots.

## What is fitted and what is predicted
The model-vs-transistor report marks each figure: *fitted* (a parameter was calibrated on it: VOUT at no load, load
and line regulation, Iq, loop gain, UGF and phase margin at 0, 2 and 20 mA, undershoot, PSRR, ripple, clock) or
*pred* (the model predicts it: VOUT range, dropout, overshoot, settling). The loop fit weighs each figure by its
tolerance; where two amplifier poles cannot follow the transistor-level loop's phase above 10 MHz (at 2 mA the loop
crosses 0 dB there: the ugf_2m rows of `blocks/ldo_nmos_db/docs/ldo_nmos_db_model.md`), a third pole `fp3` is fitted
as well and kept only where it halves the fit's cost (the parameter table shows at which corners). Run B's line step
(VIN 1.35 ↔ 1.5 V in 1 µs at 20 mA) is shown beside the transistor level with its error but not held: the supply
coupling is a first-order high-pass calibrated on the two PSRR tones, which does not give the step's shape. A fitted
figure's error shows the fit closed; a predicted one's shows the model's physics is right. PSRR is held at every
corner, VIN 1.35 V included: the psrr row holds the whole VIN range (spec/ldo.yaml), although at 1.35 V and 20 mA
the regulator sits at the edge of dropout. The start-up time is shown, not held, too (the model's C_S charges as a
first-order battery, the real one in clock steps).

Each held figure at each corner is a verdict (`igalo/verdicts.py`: block `ldo_nmos_db`, figure
`model.<figure>`, view `model`; value the size of the model's error, limit its tolerance), listed in the
report's `## Verdicts` section and held by `make test` against `spec/unmet.yaml`. A figure whose
transistor-level reference is missing (a clocked run not yet in `model/transistor_results.json`) or NaN is
not measured: a FAIL, and a row of that list until `make model-ref` and `make model` bring it. A figure shown
but not held gives no verdict and every table says "not held".
