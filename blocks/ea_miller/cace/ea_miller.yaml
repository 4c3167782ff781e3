# CACE datasheet of ea_miller, the regulator's two-stage Miller error amplifier (labs/02_error_amplifier).
# The bench closes the loop of the paper's Fig. 2 around it; limits are the spec table's loop and Iq rows
# (tests/test_datasheets.py fails if they drift). Every MOS corner over the temperature range, VIN min and max,
# at no external load, 2 mA and 20 mA.
name: ea_miller
description: Two-stage Miller error amplifier on hv devices, biased from VREF
PDK: ihp-sg13g2
cace_format: 5.2

authorship:
  designer: Igalo
  company: Igalo
  creation_date: 2026-12-16
  license: Apache 2.0

paths:
  root: ..
  schematic: xschem
  netlist: build/netlist
  runs: build/runs
  documentation: docs

pins:
  VIN:
    description: Supply, the regulator input
    type: power
    direction: inout
    Vmin: 1.35
    Vmax: 1.65
  VREF:
    description: Reference input (1.0 V ±1 %), also the bias source
    type: signal
    direction: input
  FB:
    description: Feedback from the divider
    type: signal
    direction: input
  H:
    description: Output, drives the gate through the level shifter
    type: signal
    direction: output
  VSS:
    description: Ground
    type: ground
    direction: inout

default_conditions:
  corner:
    display: Corner
    typical: tt
  temperature:
    display: Temperature
    unit: °C
    typical: 27
  vin:
    display: VIN
    unit: V
    typical: 1.5
  vref:
    display: VREF
    unit: V
    typical: 1.0
  vb:
    display: V_B target
    unit: V
    typical: 1.581
  iload:
    display: Load
    unit: A
    typical: 0

parameters:
  loop:
    display: Regulator loop gain
    description: UGF and phase margin of the closed loop (double injection), with Iq and VOUT
    spec:
      ugf:
        display: Unity-gain frequency
        unit: Hz
        minimum:
          value: 1.0e+6
      pm:
        display: Phase margin
        unit: °
        minimum:
          value: 50.0
      iq:
        display: Current from VIN less the load
        unit: A
        maximum:
          value: 200.0e-6
      vout:
        display: VOUT
        unit: V
        minimum:
          value: 1.164
        maximum:
          value: 1.236
    tool:
      ngspice:
        template: ea_miller_tb-loopgain.sch
        format: ascii
        suffix: .data
        variables: [ugf, pm, iq, vout]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]
      vin:
        enumerate: [1.35, 1.65]
      iload:
        enumerate: [0, 0.002, 0.02]
