# Lab 1 — Sizing the NMOS LDO as code

You size the key elements of an NMOS low-dropout regulator whose pass-device gate is lifted above VIN by a
switched-capacitor level shifter (dynamic biasing), after Giustolisi et al., "On-chip low drop-out voltage
regulator with NMOS power transistor and dynamic biasing technique", sections 2 and 3 (the equation numbers below
are that paper's). Everything runs on the IHP SG13G2 kit: every device number you use comes from an ngspice
operating point of `sg13_hv_nmos`, not from a textbook constant.

## What you are given
- `sizing.py`: the functions to fill in (each says `TODO` and raises `NotImplementedError`).
- `inputs.yaml`: the design inputs decided upstream (amplifier swing V_DSsat, the share of the dropout kept for
  the layout, C_S/C_gg, clock period, booster C2 and the switch gates it drives), each with its reason.
- The harness `igalo`: `igalo.devices.op_point()` (an operating point of a kit device at a corner),
  `igalo.devices.vg_at_current()`, `igalo.corners` (named corners from cornerMOSlv/MOShv/RES/CAP) and
  `igalo.spec.limit()` (limits from the project's specification table — never type a limit yourself).

## What you compute
1. `vthn_pass`: V_THN of the pass device **where it sits**: source at VOUT, bulk at ground. Mind the body effect.
2. `v_b`: eq. (4), V_B = min(V_OUT + V_THN − V_DSsat, V_DD).
3. `kprime`, `w_over_l`: μnCox from a triode operating point (invert eq. 5), then W/L from eq. (6) with sympy,
   at VIN minimum and the worst corner.
4. `vgs_off`: eq. (2) asks that M_N be "off" at V_G,min = V_B + V_DSsat. A device millimetres wide is not off at
   V_GS = V_THN: define "off" as conducting at most half the regulator's internal bleeder current
   (`spec.limit("iload_min", "bleeder_min")`) at VIN maximum, at the leakiest corner, and choose V_B from that.
5. `booster_high`: eq. (13), (1 + C2/(C2 + C_par))·V_DD, and `cpar_of_load`: C_par from the gate capacitance
   of the switches the booster drives.
6. `settling_time`: eq. (12), t_s = 4·T_S·C_S/C_R; choose C_R so that t_s uses half the start-up budget.
7. `design()`: the whole sizing, returned as a dict (its docstring lists the keys).

## How you are graded
`make grade-01 SUBMISSION=path/to/your/folder` simulates what you sized — it does not compare your numbers with
a hidden answer (tolerances as set in `grader/checks.py`):
- V_THN against an operating point at V_SB = VOUT (±10 mV);
- your M_N at VIN minimum, gate at V_B + VIN − V_DSsat, VOUT held: V_DS at 20 mA within the dropout limit
  at every corner;
- your M_N at V_G,min and VIN maximum: off current below the bleeder at every corner;
- eq. (13) with your C_par against a transient of C2 lifting the real gate load (±3 %);
- eq. (12) against a transient of the SC integrator with your C_S, C_R, T_S (±20 %), within the start-up limit;
- the area of what you sized against the block's area limit.
Each message names the figure, the corner and the margin.
