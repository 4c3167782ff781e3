# CACE datasheet of ldo_pass, the hv NMOS pass device M_N of the regulator (sized in labs/01_sizing).
# Limits are the project's (spec/ldo.yaml rows dropout and iload_min); tests/test_datasheets.py fails if they drift.
# Conditions sweep every MOS corner of cornerMOShv.lib over the temperature range at the VIN that matters.
name: ldo_pass
description: hv NMOS pass device of the NMOS LDO with dynamic gate biasing (394 x 10 um / 0.45 um)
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
    description: Drain, the regulator input
    type: power
    direction: inout
    Vmin: 1.35
    Vmax: 1.65
  VG:
    description: Gate, driven by the SC level shifter (up to 2 VIN - V_DSsat)
    type: signal
    direction: input
    Vmin: 0
    Vmax: 3.3
  VOUT:
    description: Source, the regulated output
    type: signal
    direction: inout
  VSS:
    description: Bulk (substrate)
    type: ground
    direction: inout

default_conditions:
  corner:
    display: Corner
    description: MOS corner of cornerMOShv.lib
    typical: tt
    enumerate: [tt, ss, ff, sf, fs]
  temperature:
    display: Temperature
    unit: °C
    typical: 27
    minimum: -40
    maximum: 125
  vout:
    display: VOUT
    description: Regulated output held by the loop
    unit: V
    typical: 1.2
  vdsat_h:
    display: V_DSsat(H)
    description: Headroom of the error amplifier's output stage (labs/01_sizing/given/inputs.yaml)
    unit: V
    typical: 0.15
  vb:
    display: V_B
    description: Shift across C_S chosen in labs/01_sizing (V_B = min(this, VIN))
    unit: V
    typical: 1.581
  iload:
    display: I_L
    unit: A
    typical: 0.02

parameters:
  dropout:
    display: Dropout at 20 mA
    description: V_DS at which M_N carries 20 mA with the gate at 2 VIN - V_DSsat and VIN at its minimum
    unit: V
    spec:
      vdo:
        display: Dropout
        unit: V
        maximum:
          value: 0.150
    tool:
      ngspice:
        template: ldo_pass_tb-dropout.sch
        format: ascii
        suffix: .data
        variables: [vdo]
    conditions:
      vin:
        display: VIN
        unit: V
        typical: 1.35
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        minimum: -40
        typical: 27
        maximum: 125

  off_current:
    display: Off current at V_G,min
    description: Drain current with the gate at V_B + V_DSsat and VIN at its maximum; must stay below the bleeder
    unit: A
    spec:
      ioff:
        display: Off current
        unit: A
        maximum:
          value: 40.0e-6
    tool:
      ngspice:
        template: ldo_pass_tb-off.sch
        format: ascii
        suffix: .data
        variables: [ioff]
    conditions:
      vin:
        display: VIN
        unit: V
        typical: 1.65
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        minimum: -40
        typical: 27
        maximum: 125
