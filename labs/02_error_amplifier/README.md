# Lab 2 — Error amplifier with Miller compensation, and the loop gain measured in the closed loop

You size the two-stage error amplifier `ea_miller` of the NMOS LDO. It runs from the 1.35–1.65 V input, so every
device is `sg13_hv_nmos`/`sg13_hv_pmos`; its bias comes from the reference input (no ideal current source).

## What you are given
- `ea_miller.sch`: the topology (open it in xschem): bias I_B = (VREF − V_GS)/R_B (rhigh) mirrored to a tail,
  the folding current sources and the second stage's pull-up; a cascode gate bias PC = VIN − V_SG of a narrow
  PMOS diode; NMOS input pair folded by PMOS sources and cascodes into an NMOS mirror (output O1); NMOS
  common-source second stage driving H with a PMOS current source above it; Miller capacitor `cap_cmim` with an
  `rppd` nulling resistor from H to O1; a fast-path capacitor CF from the FF pin (VOUT in the regulator) to O1.
  Every size is a parameter of the `SIZES` block, set to `TODO`.
- Why folded with an NMOS output stage: in the NMOS LDO, G = H + V_B and the follower copies G to VOUT, so any
  VIN on H reaches VOUT divided only by the loop gain. O1 and H hang from NMOS devices to ground and see VIN only
  through current sources, so H is ground-referred (Lab 4's PSRR row). A PMOS common-source output with its gate
  on a PMOS-mirror node follows VIN above the dominant pole (Lab 4's quasi-static PSRR bench, tt, 20 mA, in the
  recorded in commit 1baeb46: 39 dB at 10 kHz, 3 dB at 1 MHz).
- `ea_miller.sym`: the symbol the benches instantiate (pins VREF, FB, VIN, FF, H, VSS). Do not change the pins.

## The bench it is graded in (the paper's "ideal regulator", Fig. 2)
The paper: Giustolisi et al., "On-chip low drop-out voltage regulator with NMOS power transistor and dynamic
biasing technique", section 2, Fig. 2 (V_B an ideal battery).
VIN → the real pass device `ldo_pass` (394 × 10 µm / 0.45 µm from Lab 1: `docs/milestone1.md`, Sizing) → VOUT
with 100 pF and a load; an `rppd` divider (1 : 5 units, VOUT = 1.2·VREF, VREF = 1.0 V: spec row vref) feeds FB;
H drives the gate through an ideal battery V_B = min(1.581 V, VIN) (V_B target from `docs/milestone1.md`,
Sizing) — in Lab 4 the switched-capacitor shifter replaces it.
The loop gain is measured **inside the closed loop** by double injection at the pass device's gate (a voltage and
a current injection; T = (Tv·Ti − 1)/(Tv + Ti + 2)), so the DC operating point is the real one. The gate is the
one point both feedback paths cross (the divider into FB, and CF from VOUT through FF): a probe at FB would miss
the fast path.

## Hand analysis to start from
- f_u ≈ β·gm1/(2π·C_C) with β = 5/6; the follower passes gm/(gm + gds) of it (about 0.7 at VIN = 1.35 V, 20 mA:
  gm and gds from `docs/milestone1.md`, table "Pass device over load").
- Non-dominant poles: H (gm7 over the pass device's C_gg, several pF) and VOUT (gm_pass/100 pF, only ~1.5–2.5 MHz at
  no load where only the divider's current flows: docs/milestone1.md, section Loop). Keep f_u near 1–3 MHz over the
  corners.
- The RHP zero gm7/C_C: the nulling resistor R_Z ≳ 1/gm7 moves it into the left half plane.
- H must reach about 1 V at VIN = 1.35 V, 20 mA, ss/125 °C (H = VOUT + V_GS − V_B, V_GS from the same table):
  mind the second stage's headroom.
- Why CF: from 2 mA the pass device's V_GS grows like n·V_T·ln(I) — most of its 0.14–0.23 V rise
  (`docs/milestone1.md`, section Load step) comes in the first ~30 ns of the 100 ns edge (ln(I/2 mA) with I rising
  linearly from 2 to 20 mA: 57 % of ln 10 by 30 ns), faster than any 1–3 MHz Miller loop. A step ΔV at VOUT
  pulls O1 down by ~ΔV·CF/(CF + CC); M7 lets go of H and the PMOS source M6 lifts it, class A: the slew I_M6/C_G (C_G: the pass
  device's gate, several pF) sets the undershoot, so M6's current is the Iq you spend on the load step. CF leaves
  the DC point alone.

## How you are graded (`make grade-02 SUBMISSION=dir`)
At typical, ss/125 °C/1.35 V and ff/−40 °C/1.65 V, at no load, 2 mA and 20 mA: VOUT in its ±3 % band; UGF and phase
margin against the loop row of the spec; load step 2→20→2 mA in 100 ns settling within 1 µs, and its undershoot
within the load-step row's 60 mV (V_B is an ideal battery here, the stiffest gate drive you will ever have: Lab 4's
switched-capacitor shifter and clock ripple only add to the undershoot, so missing it here means missing it there;
Lab 4 holds it again on the whole regulator); VOUT over 30 fixed-seed mismatch runs inside the band at ±3σ;
current from VIN within the Iq row. A figure that is not measured (a run that failed, a NaN) fails its check.
Messages name the corner, the load and the margin.
