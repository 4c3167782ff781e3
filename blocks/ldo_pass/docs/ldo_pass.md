# ldo_pass

- Description: hv NMOS pass device of the NMOS LDO with dynamic gate biasing (394 x 10 um / 0.45 um)
- PDK: ihp-sg13g2

## Authorship

- Designer: Igalo
- Company: Igalo
- Created: 2026-12-16
- License: Apache 2.0
- Last modified: None

## Pins

- VIN
  + Description: Drain, the regulator input
  + Type: power
  + Direction: inout
  + Vmin: 1.35
  + Vmax: 1.65
- VG
  + Description: Gate, driven by the SC level shifter (up to 2 VIN - V_DSsat)
  + Type: signal
  + Direction: input
  + Vmin: 0
  + Vmax: 3.3
- VOUT
  + Description: Source, the regulated output
  + Type: signal
  + Direction: inout
- VSS
  + Description: Bulk (substrate)
  + Type: ground
  + Direction: inout

## Default Conditions

- corner
  + Display: Corner
  + Description: MOS corner of cornerMOShv.lib
  + Typical: tt
  + Enumerate: ['tt', 'ss', 'ff', 'sf', 'fs']
- temperature
  + Display: Temperature
  + Unit: °C
  + Typical: 27
  + Minimum: -40
  + Maximum: 125
- vout
  + Display: VOUT
  + Description: Regulated output held by the loop
  + Unit: V
  + Typical: 1.2
- vdsat_h
  + Display: V_DSsat(H)
  + Description: Headroom of the error amplifier's output stage (labs/01_sizing/given/inputs.yaml)
  + Unit: V
  + Typical: 0.15
- vb
  + Display: V_B
  + Description: Shift across C_S chosen in labs/01_sizing (V_B = min(this, VIN))
  + Unit: V
  + Typical: 1.581
- iload
  + Display: I_L
  + Unit: A
  + Typical: 0.02

## Symbol

![Symbol of ldo_pass](ldo_pass_symbol.svg)

## Schematic

![Schematic of ldo_pass](ldo_pass_schematic.svg)
<!-- igalo-digest inputs=ddcaab70fd97 body=fcc5eda116f0 -->
