# Lab 10 — The active-filter hybrid regulator: sized, simulated and compared (reported, not graded)

The rival of our NMOS LDO: Kose et al., "An Area Efficient On-Chip Hybrid Voltage Regulator" (section II), replace a
buck converter's LC filter by a third-order Sallen-Key low-pass whose op-amp output stage supplies the load. You
derive that filter in sympy, recompute the paper's sensitivity table (section II, Table I), size the filter on
SG13G2 (rppd, cap_cmim) and the op-amp's output stage, check the filter in ngspice, and compute the paper's figures
of merit (section IV, eqs. 1–4, Table II) for the hybrid regulator and for our LDO. This lab produces a report;
`make grade-10` checks that the report is produced and that its numbers are consistent with independent computations
(it is not a block sign-off).

## What you are given
- `hybrid_lab.py`: the functions to fill in (each says `TODO` and raises `NotImplementedError`), and the given
  helpers (coefficients, pole parameters, -3 dB root, capacitor solver, response, report writer).
- `design.yaml`: the design inputs with their reasons (ripple, cut-off, resistor choices, capacitor budget,
  output-stage bias), and the Table I / Table II entries that are allowed to differ, each with its reason.
- `kose_hybrid_tables.yaml`: the paper's Table I and Table II as printed (`tests/fixtures/`, with its source).
- The harness: `igalo.hybrid` (the ngspice bench of the filter from kit devices, the kit's rppd and cap_cmim
  equations, the reader of our regulator's results), `igalo.devices.op_point`, `igalo.spec.limit`.

`python hybrid_lab.py` writes `report.md` beside it at any stage (unfinished sections say TODO).

## What you compute
1. `sk3_transfer`: H(s) of the unity-gain third-order Sallen-Key low-pass by nodal analysis:
   in –R1– a, C1 a–gnd; a –R2– b, C2 b–out (feedback); b –R3– c, C3 c–gnd; out = c. With D(s) = 1 + a1 s + a2 s² + a3 s³:
   a1 = R1C1 + C3(R1+R2+R3), a2 = C3[R1C1(R2+R3) + C2R3(R1+R2)], a3 = R1R2R3C1C2C3.
2. `sensitivities`: S_x^y = (x/y)·dy/dx for y = Q and w0 of the pole pair, the real pole p and f_-3dB. The
   coefficient sensitivities are symbolic; (p, w0, Q) follow through the Jacobian of
   a1 = 1/p + 1/(Q w0), a2 = 1/w0² + 1/(p Q w0), a3 = 1/(p w0²); f_-3dB by implicit differentiation of |D(jw)|² = 2.
3. `section_model`, `table1_sections`, `paper_ratio`: Table I as the paper reads it (next section).
4. `chebyshev_poles`, `geometry`, `size_filter`: 0.5 dB Chebyshev type I, f_-3dB = 50 MHz; every resistor triple
   of `r_choices` with the capacitors it forces (a cubic in C3), the least capacitor spread within 8 pF total and
   ≥ 100 fF each; rppd 1 µm wide with R = 260 Ω/□·l/(w + 6 nm) + 2·35 Ω·µm/w, cap_cmim squares with
   C = 1.5 fF/µm²·A + 40 aF/µm·P.
5. `size_output_stage`: the op-amp's output stage for the load (below).
6. `fom_guo`, `fom1`, `fom2`: the paper's eqs. (1), (3), (4) in the units its Table II really uses (below).

## Results (reference)

Every figure of this section is in the reference's report, `docs/lab10_hybrid_report.md` (section 2; written by
`python -m igalo.hybrid report`), unless named otherwise.

**Filter** (tt, predicted by the symbolic H with the values the geometry realises): R1 = 2.0 kΩ (1 × 7.47 µm),
R2 = 6.0 kΩ (1 × 22.945 µm), R3 = 4.0 kΩ (1 × 15.205 µm); C1 = 3.13 pF (45.6 µm square), C2 = 3.35 pF (47.2 µm),
C3 = 142 fF (9.7 µm); total 6.63 pF (the paper, section II: "less than 8 pF"), spread 23.6 (the least any resistor
triple of the list gives: a 0.5 dB Chebyshev pair has Q = 1.71, and a unity-gain Sallen-Key buys Q with the
capacitor ratio). Pair f0 = 45.8 MHz, Q = 1.706; real pole 26.8 MHz; f_-3dB = 50.00 MHz; the 80 MHz switching
fundamental is attenuated by 17.2 dB only — a third order at 50 MHz is a weak filter for an 80 MHz square wave,
which is why the paper's output ripple depends on the switching frequency.

**ngspice** (`igalo.hybrid.filter_ac`): the filter built from kit rppd and cap_cmim; the op-amp is an ideal
unity-gain VCVS *in this bench only*, because the check is of the filter's response, not of an amplifier. At tt,
f_-3dB = 49.9 MHz (−0.2 % from the prediction) and |H| stays within 0.2 dB of the symbolic H evaluated with each
element's value measured alone in the same run (the residue is the rppd's distributed capacitance to substrate,
which the lumped H ignores). Over the kit's resistor and capacitor corners f_-3dB moves to 40.6 MHz (ss/125 °C: rppd
and MIM wcs) and 61.8 MHz (ff/−40 °C: bcs; `igalo.hybrid.filter_ac` at those corners, figures of commit 5f6d8af, not
in the report): ±20 %, which an on-chip active filter has to tolerate or trim; the paper does not discuss it.

**Output stage** (worst corner ss/125 °C, 10 µm × 0.45 µm hv fingers; bias in the table of the report):
- the paper's NMOS follower at its own point (1.8 V → 0.9 V, 80 mA, section IV; gate at 1.65 V) carries 1.2 µA a
  finger on SG13G2: the hv NMOS's threshold with 0.9 V of source-bulk bias leaves no overdrive. No width does it.
- the same follower for our regulator (1.35 V → 1.2 V, 20 mA, gate at VIN − 0.15 V = VOUT) is off. This is the
  whole point of our LDO's SC level shifter: an NMOS output needs its gate above VIN.
- the PMOS common-source variant the paper names for low dropout (gate pulled to 0.15 V, V_SD = 150 mV dropout):
  **353 fingers (3.53 mm, 1589 µm² of gate)** carry 20 mA at every corner of the short set (the grader checks).

## Table I recomputed, and why entries differ

The "paper" rows are Kose et al.'s Table I as printed; the others are the report's, `docs/lab10_hybrid_report.md`,
section 1.

| % change for +1 % | R1 | R2 | R3 | C1 | C2 | C3 |
|---|---|---|---|---|---|---|
| Q, paper | 0 | −0.4 | 0.4 | 0 | −0.5 | 0.5 |
| Q, per section, our design | 0.00 | −0.10 | +0.10 | 0.00 | +0.50 | −0.50 |
| Q, per section, R2 = 9·R3 (and the paper's C2/C3 = our C3/C2) | 0.00 | −0.40 | +0.40 | 0.00 | −0.50 | +0.50 |
| Q, whole coupled filter (our design) | −0.09 | +0.10 | −0.01 | +0.19 | +0.28 | −0.47 |
| cut-off, paper | −1 | −0.5 | −0.5 | −1 | −0.5 | −0.5 |
| cut-off per section (our design) | −0.99 | −0.50 | −0.50 | −0.99 | −0.50 | −0.50 |
| f_-3dB, whole coupled filter (our design) | −0.31 | −0.32 | −0.37 | −0.21 | −0.27 | −0.52 |

(The "whole filter" rows are the exact change for +1 %; the symbolic sensitivities agree to ±0.01, and the grader
compares them with finite differences.)

- **The paper's table is a per-section table.** Its cut-off row sums to −2 over the resistors; for any single
  frequency of the filter the sum must be −1 (scaling every R by k scales every time constant by k). So the row
  mixes two frequencies: 1/(R1C1) for R1 and C1 and the biquad's w0 for the others, and its Q row (zeros for R1 and
  C1) treats the pole pair as the biquad R2–R3–C2–C3 alone. In the one-op-amp third-order filter the sections
  load each other: R1 and C1 move Q by −0.09 % and +0.19 %, and f_-3dB moves by −0.2 to −0.5 % for every element.
- **Q for R2, R3 (±0.4)**: in the biquad S_Q^R2 = 1/2 − R2/(R2+R3); the printed −0.4 means R2 = 9·R3. The paper
  gives no element values; our sizing chose R2/R3 = 1.5 (least capacitor spread), hence ±0.10.
- **Q for C2, C3 (sign)**: with C2 the feedback capacitor, S_Q^C2 = +1/2 and S_Q^C3 = −1/2. The printed signs are
  the opposite: the paper (which draws no filter) must call the grounded capacitor C2. With that relabelling and
  R2 = 9·R3, every printed entry is reproduced to its one decimal (`tests/test_lab10.py`).

## Figures of merit

FOM_guo = K·ΔV_out·I_Q/ΔI_out (V), FOM1 = FOM_guo·R_t·A, FOM2 = FOM1/T², with K = (the test's load-edge time) / (the
shortest one among the compared, 0.1 ns: Table II). Recomputing Table II showed two things the paper does not say:
- the printed FOM1 and FOM2 use **R_t in ns** (not µs as labelled) and **FOM2 divides by T² with T in µm**
  (eq. 4 divides by T once); with those units [9], [10] and the hybrid are reproduced to 0.3 % and [12] to 3 %
  (with the 5 µs end of its 3–5 µs range; printed against recomputed: `docs/lab10_hybrid_report.md`, section 3);
- **[11] cannot be reproduced** from its printed inputs: K = 1 and R_t = 0.054 ns give FOM1 = 2.86·10⁻⁵ against the
  printed 0.029, about a thousand times less (same table, row [11]).

The generated table (in `report.md`; the reference's report is `docs/lab10_hybrid_report.md`, written by
`python -m igalo.hybrid report`) holds every Table II
column, the hybrid regulator, **our LDO from its measured figures**, our LDO after layout (where `make postlayout`
has run) and our LDO at its specification limits (a bound, labelled as such). Our figures are read from the
ldo_nmos_db datasheet that `make` writes (`blocks/ldo_nmos_db/docs/ldo_nmos_db_datasheet.md`): from its "Clocked
figures", corner tt, I_Q at no load, the undershoot and the longer settling of the 2 → 20 mA step in 100 ns (so
K = 1000), all from the schematic; from its specification table, the `area` row's layout column, **the bounding box
of the whole laid-out block with the loop row's 100 pF output capacitance inside it** (every sub-block and the
routing between them, measured on the GDS by `igalo/views.area_figure`). The report prints that area with the box's
size and the file it came from. Until the 100 pF is drawn in the block (issue 38) that column is n/a ("output
capacitance not drawn"): our area reads "not measured yet", FOM1 and FOM2 of our LDO are not computed, and the
report gives their bound at the specification limits instead. The after-layout row reads the tt post-layout column of
`blocks/ldo_nmos_db/docs/postlayout.md` (the extracted netlist's load step). A figure or file that is missing reads
"not measured yet", and a FOM that needs it is not computed.

**Which wins.** The report (end of section 3) says which regulator wins on FOM2, by what factor, each term's ratio
ours / hybrid (a ratio above 1 costs us), and the area at which FOM2 would tie if every other term stayed as
measured. In its generation of commit 3cb515f (our area then the 0.0616 mm² box, without the 100 pF) the hybrid
regulator won on FOM1 and FOM2, and the tie area was 0.0144 mm², far below the 0.06 mm² the specification allows, so
no layout that meets the area limit changes the verdict. The terms that cost us are the area (the whole block
against the hybrid's 0.015 mm², Kose et al., Table II: 0.06/0.015 = 4× even at our limit), ΔI_out (our 18 mA step
against its 5 → 70 mA one, 65/18 = 3.6×, because FOM_guo divides by it), and K (our 100 ns edge against its 70 ns
one, Table II: 100/70 = 1.4×). Our settling (the datasheet's, tt) is of the same order as its 72–192 ns (Table II),
although the specification asks only ≥ 1 MHz unity gain at no load: the loop's unity-gain frequency rises with the
load current (the loop rows of `blocks/ldo_nmos_db/docs/ldo_nmos_db_model.md`). The terms in our favour are I_Q
(below the hybrid's 0.38 mA, Table II), the undershoot and the older node's larger T². The after-layout row is far
worse than the schematic row for as long as the extracted block misses the load-step limits (Lab 5's README, "What
the layout costs"); the comparison with the hybrid is then not close. What the FOMs leave out is where ours is
stronger: our regulator is *regulated* (an undershoot of ≤ 60 mV with its 100 pF output capacitance, and DC load
regulation from a high-gain loop), while the hybrid's ΔV_out = 44 mV is a DC shift of 0.67 mV/mA that stays (Kose et
al., section IV, Figs. 7 and 8); and the hybrid needs a switching signal, a ring oscillator and a filter whose
cut-off moves ±20 % over the kit's corners (above). Both are linear regulators in efficiency (V_OUT/V_IN).

## How it is checked
`make grade-10 [SUBMISSION=dir]` runs your `hybrid_lab.py`, writes the report and checks (ids as printed;
tolerances as set in `grader/checks.py`):
`transfer` (H against a numeric nodal solution), `sensitivity` (against central finite differences: sign and size),
`table1` (the paper's entries at the ratio they imply; your own design only where `design.yaml` explains),
`chebyshev` (f_-3dB within 1 %, ripple within 0.05 dB), `realizable` (Rppd.a, MIM.a, budget, values match the
geometry), `ngspice` (the kit-device filter within 0.3 dB of the prediction, f_-3dB within 2 % at tt),
`output_stage` (the sized devices carry the load at every corner of the short set), `fom` (the printed FOMs
reproduced within 5 %, our figures taken from the results file), `report`. `make faults-10` plants four wrong
solutions (flipped sensitivity sign, FOM2 divided by T, the ripple edge taken for the cut-off, the output stage
sized at typical) and requires each to fail its check.
