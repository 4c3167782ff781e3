# Lab 5 — Regulator layout: guard ring, shielded sense line, DRC and LVS

You lay out the error amplifier `ea_miller` and wire the regulator's VOUT sense line, with KLayout Python
(`klayout -zz -r`, module `pya` = `klayout.db`) and the kit's SG13_dev PCells. You never type a size: the
generators read the schematic's netlist (`python -m igalo.layout build BLOCK` writes it with every parameter
evaluated), so a size changed in a `gen_*.py` reaches layout and LVS reference together.

## What you are given
- `igalo/lygen.py`: the device cells (MOS with finger folding, a poly gate bar and its contacts; resistors in
  series segments; MIM capacitors with their plate tabs), rows with their substrate / n-well ties, and a channel
  router (vertical Metal3, horizontal Metal4) that cannot short two nets by construction.
- `spec/layout_tech.yaml` through `igalo/lytech.py`: every layer number and every design rule you use, the rule
  named by its manual ID and its value read from the kit's own rule file. A rule your code needs and the table
  lacks is an error, not a guess.
- The other blocks' generators (`blocks/*/layout/`), which your top-level generator places.

## What you draw (your submission: two files)
1. `ea_miller_layout.py`: the floorplan (`FLOORPLAN`: rows of device names, bottom to top; rows pair up face
   to face across one routing channel, so put the NMOS and PMOS that share nets in a pair) and the guard ring
   (`RING`, a closed p+ substrate-tie ring on VSS around every device). Why a ring: the clock generator and
   the pass device inject substrate current; the ring collects it before it reaches O1 and H.
2. `ldo_nmos_db_layout.py`, function `sense_line`: the shields of the VOUT sense wire. The wire runs on Metal2
   from the load point (the pass device's VOUT strap) to the divider's top resistor R1, so the loop regulates
   the voltage the load sees and not the voltage after the VIN-side IR drop; draw grounded Metal2 on both sides
   of it over its whole length, at the spacing and width of the tech table (`shield_space`, `shield_width`).

`make student` writes your copy with these regions cut. Build and look at your layout:
`python -m igalo.layout build ea_miller` (GDS in `build/layout/ea_miller/`), `make layout-png`.

## How it is graded (`make grade-05 SUBMISSION=dir`)
| check | what it proves |
|---|---|
| `drc` | ea_miller has no error on the kit's full DRC deck (density and fill excepted: they apply to a finished tile) |
| `lvs_match` | the kit's LVS (deep mode) finds the schematic in your layout; its `run_lvs.py` exits 0 even on a mismatch, so the grader reads the .lvsdb |
| `lvs_sizes` | no device paired with other sizes than the schematic's (W, L, resistor and capacitor w/l) |
| `lvs_connectivity` | no net, device or pin unpaired: shorts and opens |
| `guard_ring` | layer check (not simulation): one p+ tie polygon with a hole that holds every gate of the amplifier, on VSS |
| `sense_shield` | layer check: the band beside the sense wire covered by Metal2 on VSS from the load point to the divider |

Planted wrong layouts (`make faults-05`), each failing for its reason: M1 at half width (LVS sizes), FB shorted
to VREF by a stray strap (LVS connectivity), M7's gate left unwired (LVS connectivity), devices squeezed below
the spacing rules (DRC), ring removed, ring with a 2 um gap, shield removed (layer check).

## The whole regulator (`make layout`, about 10 minutes; not part of `make test`)
Every block and the whole `ldo_nmos_db` built, DRC, LVS and the layer checks; the report is
`build/layout/signoff.json`. The whole regulator is laid out as one cell: amplifier in its ring, clock generator
with four boosters, SC network, pass device (two half-arrays of 197 fingers on a shared VIN bus), divider (also
the bleeder; the block has no decap: the 100 pF is the load's, spec row `area`).

## State (honest)
- Done: generators for every block and the whole regulator; DRC 0 and LVS match for every block; the guard
  ring and shield layer checks; the grader and its seven faults.
- Area: the whole regulator measures about 0.11 mm² (`make layout` prints it), above the 0.06 mm² row. Where
  it goes: C_S alone is 0.016 mm² of MIM (split into four 62.7 um units: one MIM plate may not exceed 5625 um²,
  rule MIM.g), the router's spines and channels take about a third of every block, and the floorplan leaves
  white space beside the pass device. Not yet compacted.
- Not done: RC extraction (klayout-pex) and the re-simulation of the regulator benches on the extracted
  netlist; the pre/post-layout spec table does not exist yet.
