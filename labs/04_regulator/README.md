# Lab 4 — Switched-capacitor dynamic bias and the whole regulator

You close the regulator: the switched-capacitor level shifter of Giustolisi et al., "On-chip low drop-out voltage
regulator with NMOS power transistor and dynamic biasing technique" (section 3, Fig. 3; the figure and equation
numbers below are that paper's), between the error amplifier's output H and the pass device's gate G, and the top
cell `ldo_nmos_db` that holds everything — error amplifier (Lab 2), clock generator and boosters (Lab 3), SC shifter
(this lab), hv NMOS pass device (Lab 1), rppd divider. No ideal element inside: the only inputs are VIN, VREF
(1.0 V ± 1 %, spec row vref), VOUT and VSS.

## What you are given
- `ldo_nmos_db.sch`, `sc_shifter.sch`: the topology, every size a `TODO` parameter of its `SIZES` block.
- `ea_miller.sch`, `clk_gen.sch`, `clk_booster.sch`, `ldo_pass.sch`: your earlier labs' cells (put your own
  in their place); they are graded again here, inside the regulator.
- The symbols of all six. Do not change their pins.

Interface the benches rely on (keep these names): in `ldo_nmos_db`, nets `G` (gate side of C_S), `H` (amplifier
output), `VB` (the V_B source), `FB` (divider tap), `P1N P2N P1P P2P` (boosted phases); the instances of
`ldo_pass` and `clk_gen`; in `sc_shifter`, C_R between `crt` and `crb` and C_S between `G` and `H`.

## The circuit
- **SC integrator** (section 3, eqs. 8–12): in phase 1, S1 and S2 charge C_R to V_B; in phase 2, S3 and S4 put C_R
  across C_S, which settles to V_B in t_s = 4·T_S·C_S/C_R. After that C_S is a battery: G = H + V_B.
- **Switches**: S1, S2, S4 are NMOS with gates on boosted phases (P1N, P2N ≈ 2·VIN). S3 meets the gate node, the
  highest node in the circuit (up to 2.34 V at ss/125 °C, 20 mA): an NMOS there would need its gate at
  V_G + V_TH(body) ≈ 2.9–3.1 V, above the 2.62 V that the booster gives at VIN 1.35 V (operating points and booster
  level of the runs recorded in commit 292fb9c). So S3 is a transmission gate whose PMOS half (gate P2P) does the work in
  steady state, with its n-well on G, the highest node of S3 in both phases (C_R's top plate sits at V_B < V_G in
  phase 1): no junction of S3 is ever forward biased.
- **V_B source**: eq. (4) asks V_B = min(V_OUT + V_THN − V_DSsat, VIN). Lab 1 found the first term ≥ 1.58 V over the
  corners (`docs/milestone1.md`, Sizing: V_B target 1.581 V), so below VIN = 1.58 V eq. (4) is VIN itself. A rhigh
  divider V_B = 0.96·VIN meets it within 4 % and gives 1.584 V at VIN 1.65 V; a replica of the pass device
  (VOUT + V_GS) cannot, its drain would need to be above VIN.
- **Minimum load**: the divider current (~45-57 µA over the corners as recorded in commit 1baeb46, rppd 1 µm × 15 µm
  units) is the bleeder the no-load loop needs (spec row iload_min).
- **100 pF**: the loop row's on-chip output capacitance. The area row holds it inside the block, drawn from kit
  devices (as MIM alone it would be above the area limit: `docs/milestone1.md`, section Area); until it is drawn
  (issue 38) the benches put it at VOUT beside the block, and the area row is not met.

## Hand analysis to start from
- C_gg of the pass device ≈ 5.9 pF (Lab 1: `docs/milestone1.md`, Sizing); C_S = 4·C_gg keeps H → G at
  C_S/(C_S + C_gg) = 0.8.
- C_S/C_R = 12.5 and T_S = 1 µs give t_s ≈ 50 µs, half the start-up limit.
- The load step: V_GS of the pass device must rise 0.14–0.23 V from 2 to 20 mA (`docs/milestone1.md`, section
  Load step), most of it in the first 30 ns of the edge (it is log-like at 2 mA: Lab 2's README); the amplifier's
  fast path CF (Lab 2) supplies it.
- PSRR: G = H + V_CS and the follower copies G to VOUT, so VOUT/VIN ≈ (a_H + a_B)/(1 + T) with a_H what VIN puts on
  H and a_B what it puts on V_CS (V_B = 0.96·VIN, low-passed by C_S through T_S/C_R: C_R/(2π·T_S·C_S) ≈ 13 kHz).
  With a ground-referred H (a_H ≈ 0) the loop gain alone sets it: T(10 kHz) ≈ 55 dB, T(1 MHz) ≈ 15 dB plus the
  follower's own gm/gds (hand estimate written with commit 1baeb46). Measured on the quasi-static copy (AC, 20 mA,
  VIN 1.5 V, tt; recorded in commit 1baeb46): the earlier amplifier with a PMOS common-source output (a_H ≈ 1 above its
  dominant pole) gave 39 dB at 10 kHz and 3 dB at 1 MHz; the same amplifier on an ideal supply 57 / 33 dB; the
  folded amplifier with an NMOS output 56 / 33 dB (Lab 2). Filtering V_B instead changed nothing (39.5 / 2.7 dB):
  the path through the amplifier was the whole problem.
  The psrr row holds VIN 1.35 V too, and there at 20 mA the pass device is in triode: the follower alone rejects
  9–15 dB over the corners (`docs/milestone1.md`, section PSRR), so 20 dB at 1 MHz rests on the loop and on the
  gate drive's own rejection of VIN.

## The benches (igalo/reg_benches.py) and why two kinds
- **Clocked transients** of the block as drawn: start-up from VIN = 0 with C_S discharged (at no load and at 20 mA),
  t_s of V_GH against eq. (12), clock ripple, Iq with clocking, load step 2→20→2 mA in 100 ns, line step 1.35↔1.5 V
  in 1 µs, PSRR from a 20 mV tone on VIN at 10 kHz and 1 MHz (a least-squares fit of the tones over whole periods —
  the single-bin DFT with the slow drift of C_S removed). The clock runs at ~1 MHz itself (T_clk in the datasheet's
  Clocked figures), so the 1 MHz run is made twice with the tone in opposite phase: the difference holds the tone,
  the clock cancels. The fit window is the last whole 10 kHz period before the line step (40–140 µs), opening 20 µs
  after the tones start: at ss/125 °C/1.35 V the start-up at 20 mA took 23 µs as recorded in commit 2a798f6 (the
  gate waits for C_S; the present figure: the datasheet's Clocked figures), and a window holding that tail read the
  start-up as a 10 kHz response (2 dB, where 27–48 dB was measured past it, same runs). If VOUT is still outside its
  band when the window opens, the PSRR is not measured and the check fails with that reason.
- **Quasi-static** copies for the DC sweeps, the loop gain and the Monte Carlo: an AC analysis of a clocked circuit
  means nothing and the ring oscillator has no DC point. The copy (made by the bench, never by the block) holds
  phase 1 and replaces the SC network by its average: V_B through R_eq = T_S/C_R across C_S. The loop gain is
  measured by double injection at the pass device's gate — the one point both feedback paths cross.
- CACE does not carry these: they need internal nodes of a clocked block, a DFT over whole periods and a netlist
  transformation; they are plain ngspice driven from Python (README, "Where CACE falls short").

## How you are graded (`make grade-04 SUBMISSION=dir`)
At typical, ss/125 °C/1.35 V and ff/−40 °C/1.65 V: regulation, dropout (DC and clocked at 1.35 V, 20 mA), line and
load regulation, Iq with clocking, UGF and phase margin at 0/2/20 mA, load step, line step, PSRR (at every corner
where run B ran, VIN 1.35 V included: the psrr row holds the whole VIN range), clock ripple, start-up, t_s against
eq. (12), the highest boosted node against the 3.3 V rating, and VOUT, UGF and phase margin over the 30-run
fixed-seed mismatch Monte Carlo. Every limit comes from spec/ldo.yaml; every message names the figure, the corner
and the margin. The reference itself misses the psrr row at 1 MHz at ss/125 °C/1.35 V (the datasheet's Clocked
figures): a row of `spec/unmet.yaml` until issue 39 closes it; `docs/milestone1.md`, section PSRR, says why that
point is hard.

`make grade-04` runs all of it (the clocked runs at ff/−40 °C stop at 1 ns and need the 0.25 ns fallback: over 3 h
of CPU for run A there, by the reason its rows give in `spec/unmet.yaml`). CI runs the short form (`CI_SCOPE` in the
grader): every quasi-static bench and the Monte Carlo at the three corners, and clocked run A (start-up, t_s, ripple
and Iq at no load, load step) at typical and ss/125 °C/1.35 V. Run B (20 mA: PSRR, ripple, Iq, line step) runs in
`make` (the datasheet: its Clocked figures show which corners ran in the last generation) and in `make grade-04`.
