# ea_miller

- Description: Two-stage Miller error amplifier on hv devices, biased from VREF
- PDK: ihp-sg13g2

## Authorship

- Designer: Igalo
- Company: Igalo
- Created: 2026-12-16
- License: Apache 2.0
- Last modified: None

## Pins

- VIN
  + Description: Supply, the regulator input
  + Type: power
  + Direction: inout
  + Vmin: 1.35
  + Vmax: 1.65
- VREF
  + Description: Reference input (1.0 V ±1 %), also the bias source
  + Type: signal
  + Direction: input
- FB
  + Description: Feedback from the divider
  + Type: signal
  + Direction: input
- H
  + Description: Output, drives the gate through the level shifter
  + Type: signal
  + Direction: output
- VSS
  + Description: Ground
  + Type: ground
  + Direction: inout

## Default Conditions

- corner
  + Display: Corner
  + Typical: tt
- temperature
  + Display: Temperature
  + Unit: °C
  + Typical: 27
- vin
  + Display: VIN
  + Unit: V
  + Typical: 1.5
- vref
  + Display: VREF
  + Unit: V
  + Typical: 1.0
- vb
  + Display: V_B target
  + Unit: V
  + Typical: 1.581
- iload
  + Display: Load
  + Unit: A
  + Typical: 0

## Symbol

![Symbol of ea_miller](ea_miller_symbol.svg)

## Schematic

![Schematic of ea_miller](ea_miller_schematic.svg)
<!-- igalo-digest inputs=a148e73f3a55 body=40a2b48f0ed6 -->
