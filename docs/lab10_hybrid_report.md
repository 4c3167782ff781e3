<!-- Generated: the Lab 10 reference's report (make grade-10 writes build/grade/10_hybrid_regulator/reference/report.md); copied here. -->
# Lab 10 report: the active-filter hybrid regulator on SG13G2

## 1. Table I recomputed

| % change for +1 % | R1 | R2 | R3 | C1 | C2 | C3 |
|---|---|---|---|---|---|---|
| Q, paper (Table I) | 0.0 | -0.4 | 0.4 | 0.0 | -0.5 | 0.5 |
| Q, per section (ours) | +0.00 | -0.10 | +0.10 | +0.00 | +0.50 | -0.50 |
| Q, whole filter | -0.09 | +0.10 | -0.01 | +0.19 | +0.28 | -0.47 |
| S_Q symbolic | -0.10 | +0.11 | -0.01 | +0.19 | +0.28 | -0.47 |
| cut-off, paper (Table I) | -1.0 | -0.5 | -0.5 | -1.0 | -0.5 | -0.5 |
| cut-off per section (ours) | -0.99 | -0.50 | -0.50 | -0.99 | -0.50 | -0.50 |
| f_-3dB, whole filter | -0.31 | -0.32 | -0.37 | -0.21 | -0.27 | -0.52 |
| S_f3dB symbolic | -0.31 | -0.32 | -0.37 | -0.21 | -0.27 | -0.52 |
| S_w0 (pair) symbolic | +0.04 | -0.49 | -0.55 | +0.07 | -0.55 | -0.53 |
| S_p (real pole) symbolic | -1.09 | -0.01 | +0.10 | -1.15 | +0.09 | +0.06 |

Sums over the resistors: S_f3dB -1.000, S_Q +0.000 (scaling every R by k scales every time constant by k: -1 and 0 exactly); the paper's cut-off row sums to -2.0: it is not one frequency.

R2/R3 implied by the paper's Q entry for R2 (section model): 9.00

## 2. Sizing

Chebyshev type I, order 3, 0.5 dB ripple, f_-3dB = 50 MHz; spread max C / min C = 23.6, total C = 6.63 pF (budget 8 pF).

| element | solved | realised (kit equation) | geometry | device |
|---|---|---|---|---|
| R1 | 2000 | 2001 | w = 1.000 µm, l = 7.470 µm | rppd |
| R2 | 6000 | 6000 | w = 1.000 µm, l = 22.945 µm | rppd |
| R3 | 4000 | 4000 | w = 1.000 µm, l = 15.205 µm | rppd |
| C1 | 3.131e-12 | 3.131e-12 | w = 45.635 µm, l = 45.635 µm | cap_cmim |
| C2 | 3.354e-12 | 3.354e-12 | w = 47.230 µm, l = 47.230 µm | cap_cmim |
| C3 | 1.423e-13 | 1.422e-13 | w = 9.685 µm, l = 9.685 µm | cap_cmim |

Predicted from the symbolic H with the realised values: f_-3dB = 50.00 MHz, pair f0 = 45.78 MHz with Q = 1.706, real pole 26.82 MHz; the 80 MHz switching fundamental is attenuated by 17.2 dB.

ngspice (kit rppd and cap_cmim, tt; op-amp = unity VCVS in the bench): f_-3dB = 49.89 MHz (-0.23 % from the prediction); |H| within 0.183 dB of the symbolic H evaluated with the element values measured in the same run, up to 2 f_-3dB.

### Output stage

| case | device | I (mA) | V_G / V_S / V_D (V) | I per 10 µm finger (mA) | fingers | gate area (µm²) |
|---|---|---|---|---|---|---|
| paper | sg13_hv_nmos | 80 | 1.65 / 0.90 / 1.80 | 0.001168 | no width does it | – |
| ours_n | sg13_hv_nmos | 20 | 1.20 / 1.20 / 1.35 | 3.614e-10 | no width does it | – |
| ours_p | sg13_hv_pmos | 20 | 0.15 / 1.35 / 1.20 | 0.05679 | 353 | 1588.5 |

## 3. Figures of merit

| design | type | node (nm) | R_t (ns) | area (mm²) | ΔV_out (mV) | I_Q (mA) | K | FOM_guo (V) | FOM1 printed | FOM1 recomputed | FOM2 printed | FOM2 recomputed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| [15] | Buck | 80 | 87 | 12.6 | 100 | N/A | N/A | N/A | N/A | N/A | N/A | N/A |
| [20] | LDO | 500 | 150000 | 1.0 | 300 | 10-750 | N/A | N/A | N/A | N/A | N/A | N/A |
| [11] | LDO | 90 | 0.054 | 0.098 | 90 | 6 | 1 | 0.0054 | 0.029 | 2.86e-05 | 3.6 | 0.00353 |
| [9] | LDO | 350 | 270 | 0.264 | 54 | 0.02-0.34 | 1000 | 0.0918 | 6.54 | 6.54 | 53.4 | 53.4 |
| [10] | LDO | 350 | 300 | 0.045 | 180 | 0.095 | 1500 | 0.513 | 6.93 | 6.93 | 56.5 | 56.5 |
| [12] | LDO | 90 | 3000-5000 | 0.019 | 114 | 0.008 | 1000 | 0.00912 | 0.893 | 0.866 | 110 | 107 |
| [13] | SC | 45 | 120-1200 | 0.16 | N/A | N/A | N/A | N/A | N/A | N/A | N/A | N/A |
| [14] | SC | 32 | N/A | 0.374 | N/A | N/A | N/A | N/A | N/A | N/A | N/A | N/A |
| hybrid (seed 001) | Hybrid | 110 | 72-192 | 0.015 | 44 | 0.38 | 700 | 0.18 | 0.518 | 0.519 | 42.8 | 42.9 |
| **our LDO** (measured: schematic load step, layout area) | LDO+SC | 130 | 223 | 0.0906 | 32.5 | 0.125 | 1000 | 0.226 | – | 4.56 | – | 270 |
| our LDO after layout (extracted, tt) | LDO+SC | 130 | 236 | 0.0626 | 41.6 | not measured yet | 1000 | not measured yet | – | not measured yet | – | not measured yet |
| our LDO at its spec limits (bound) | LDO+SC | 130 | ≤ 1000 | ≤ 0.06 | ≤ 60 | ≤ 0.20 | 1000 | ≤ 0.667 | – | ≤ 40 | – | ≤ 2.37e+03 |

Our LDO's figures come from `blocks/ldo_nmos_db/docs/ldo_nmos_db_datasheet.md` (corner tt; undershoot and the longer settling of the 2 → 20 mA step, I_Q at no load: the schematic's clocked run A). FOM1 in V·ns·mm² and FOM2 in V·ns (FOM1 / T² with T in µm): the units that reproduce the printed numbers (the paper labels them V·µs·mm² and V·µs, and eq. 4 divides by T once).

Area used for our LDO: 0.0906 mm², the layout bounding box 374.6 x 241.9 um (the 'area' row, layout column, of `blocks/ldo_nmos_db/docs/ldo_nmos_db_datasheet.md`; generated from the GDS by igalo/views.area_figure). It is the whole block's drawn outline, every sub-block and the routing between them, not the sum of device areas; the 100 pF output capacitor is the load's and is not in it.

After layout: `blocks/ldo_nmos_db/docs/postlayout.md` (tt, the extracted netlist's clocked run A; area 0.0626 mm², layout bounding box 218.3 x 286.6 um: not the datasheet's; the two files were generated from different versions of the layout).

On FOM2 the hybrid regulator wins: 42.9 (hybrid) vs 270 V·ns (ours, measured), a factor 6.30. Per term, ours / hybrid (> 1 costs us): K 1.43, ΔV_out 0.74, I_Q 0.33, 1/ΔI_out 3.61, R_t 1.16, area 6.04, 1/T² 0.72; the largest is area. For FOM2 to tie, our area would have to be 0.0144 mm² with the other terms as they are.
