# Lab 3 — Non-overlapping four-phase clock generator and clock booster

The switched-capacitor shifter of Lab 4 needs two non-overlapping phases and their complements, each lifted above
VIN so that its switches turn fully on (Giustolisi et al., "On-chip low drop-out voltage regulator with NMOS power
transistor and dynamic biasing technique", section 3.1, Figs. 4–6 and eq. 13; the figure and equation numbers below
are that paper's). You size the clocking, all on `sg13_hv_*` devices from VIN, with no ideal clock: the regulator
makes its own.

## What you are given
- `clk_gen.sch`: bias I_B = (VREF − V_GS)/R_B, a five-stage current-starved ring oscillator (cap_cmim node loads),
  the non-overlap generator of Fig. 4 (cross-coupled NORs, starved delay pairs), phase buffers, and four
  `clk_booster` instances producing P1N, P2N (for NMOS switches) and P1P, P2P (the complements, for the
  transmission gate's PMOS). Sizes are the `SIZES` parameters, set to `TODO`.
- `clk_booster.sch`: the booster of Fig. 5 with its digital section of Fig. 6: φA, a δτ-pulse φB that lifts n1
  through C1 to 2·VIN so M0 precharges C2 to VIN, then φC lifts OUT to (1 + C2/(C2 + C_par))·VIN (eq. 13).
  D0 is a diode-connected hv NMOS, and MPRE (gate on OUT) tops n1 up to the full VIN (the schematic says why).
- `inputs.yaml`: what the regulator needs from the clocking (non-overlap, boost ratio, current), with reasons.

## How you are graded (`make grade-03 SUBMISSION=dir`)
One transient per corner (typical, ss/125 °C/1.35 V, ff/−40 °C/1.65 V) from a VIN ramp, with the real switch gates
on each output: clock frequency against the SC settling budget (t_s = 4·(C_S/C_R)/f within the start-up limit); the
non-overlap of P1N/P2N and of P1P/P2P; the boosted high level (≥ 1.8·VIN, and within 5 % of eq. 13 with C2 from your
booster and C_par from the switch gates: `boost_min_ratio` and `boost_tolerance` of `inputs.yaml`); the low level;
**the safe operating area** — no hv device may see more than the 3.3 V rating (spec row vgate_max) across any
terminal pair at any instant; and the clocking current (`clock_current_max` of `inputs.yaml`).
