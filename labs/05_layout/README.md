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

## The whole regulator (`make layout`; not part of `make test`)
Every block and the whole `ldo_nmos_db` built, DRC, LVS and the layer checks; the report is
`build/layout/signoff.json`. Each check is a verdict (`igalo/verdicts.py`, view `layout`, corner `all`): per block
`drc` (the error count against 0), `lvs` (the exact match read from the .lvsdb), `guard_ring` and `sense_shield`
(the layer checks), and the regulator's area verdicts (`igalo/views.area_verdicts`, as the datasheet and the LEF
measure it): `output_cap.min`, the capacitance drawn from VOUT to VSS inside the block against the loop row's
100 pF, and `area.max`, the GDS top cell's bounding box against the area row, not measured ("output capacitance not
drawn") while that capacitance is not in the block. The command fails on a failing verdict that `spec/unmet.yaml`
does not list; `make test` holds the same verdicts of the grader's run on the reference (ea_miller's DRC, LVS and
ring, the whole regulator's ring and shield, and the area). The whole regulator is laid out as one cell: amplifier
in its ring, clock generator with four boosters, SC network, pass device (two stacked pairs of half-arrays of
98-99 fingers, each pair on a shared VIN bus) and divider (also the bleeder), the last two drawn under C_S (section
Area). The 100 pF output capacitance that the area row holds inside the block is not drawn yet (issue 38). In the
top channel the pass device's gate G and the reference VREF each run between two grounded Metal4 tracks (`SHIELD` in
ldo_nmos_db_layout.py, drawn by the router's `shield` option), and the clock phases go straight from the clock
generator's pins to the SC network's next to them. Measured on the extraction (`python -m igalo.pex coupling`, all
levels; the figures of commits 5932d12 and 9e21bdb):

| coupling (fF) | before (0.0914 mm² layout) | now (merged clock generator, `stack` floorplan) |
|---|---|---|
| G to P1N / P2N / P2P, top level | 23.56 / 23.33 / 0.00 | 0.00 / 0.10 / 0.00 |
| G to P1N / P2N / P2P, all levels (sc_shifter's switches included) | 23.64 / 24.17 / 0.73 | 0.08 / 0.95 / 0.75 |
| H to P1N / P2N, all levels (H is tied to G by C_S; in sc_shifter H's spine was next to P1N's) | 28.13 / 0.99 | 4.97 / 1.09 |
| H to P2N, top level, stacked floorplan before H's shield | - | 9.43 -> 0.07 |
| VREF to H (side by side in the new channel before VREF's shield) | 0.03 | 23.40 -> 0.06 |

The phases P1N/P2N/P1P/P2P now run from the clock generator's pins straight down across the channel to the SC
network's (its phase spines are the outermost, next to the clock generator's pins).

## Area (spec row `area`, 0.06 mm²)
Hand count first (sizes from the schematic, `build/layout/ldo_nmos_db/ldo_nmos_db.json`):

| part | area |
|---|---|
| MIM plates, every cap_cmim (C_S 4 x 62.7² = 15,725 µm², C_R 1,260, C_VB 900, C_F 1,998, C_C 400, C_PB 400, clk_gen 469, four boosters 1,681) | 22,834 µm² = 0.0228 mm² |
| the same with the 0.6 µm Metal5 enclosure of each plate (MIM.c) | 0.0244 mm² |
| pass device as drawn now (394 fingers of 10 µm / 0.45 µm, two stacked pairs of half arrays): 91.4 x 80.0 µm | 0.0073 mm² |
| sum: the capacitors and the pass device alone | **0.0317 mm²** |

The pass device no longer adds to it: it is drawn under C_S (below). The layout's bounding box (the GDS top
cell's, `igalo/views.area_figure`) is **0.0616 mm²**, 215.59 x 285.71 µm (`blocks/ldo_nmos_db/docs/postlayout.md`,
first lines, and the datasheet's area row, generation of commit 3cb515f), with the clock generator redrawn on
branch wt-clk (0.0155 mm²: `blocks/clk_gen/docs/clk_gen_postlayout.md`; its target 0.010 mm² was missed). That box
holds no output capacitance. The area row holds the block with the loop row's 100 pF drawn inside it (issue 35),
which as cap_cmim alone would take 0.0667 mm² (`docs/milestone1.md`, section Area): until it is drawn (issue 38)
the area verdict is not measured, "output capacitance not drawn", and the box alone is already over the row by
0.0016 mm² (postlayout.md).
History (bounding boxes printed by `make layout` at commits 5932d12 and 9e21bdb; that print gave 218.3 x 286.6 µm
for the present floorplan, where the reports' GDS box gives 215.59 x 285.71 µm): 0.112 mm² (first plan), 0.0914 mm²
(one row of blocks facing the pass device and divider), then this round:

| step | bounding box |
|---|---|
| G shielded in the top channel only (floorplan as before) | 377.3 x 244.0 µm = 0.0921 mm² |
| pass device (two stacked pairs) and divider under C_S, one row of blocks, no sense-line margin above it | 377.3 x 198.0 µm = 0.0747 mm² |
| VREF shielded as well (two more tracks) | 377.3 x 199.2 µm = 0.0752 mm² |
| clock generator of wt-clk merged (182.4 x 84.9 µm): the `stack` floorplan (clock generator above SC network and amplifier, facing them) is the smaller box; H shielded too (the present floorplan) | 218.3 x 286.6 µm (GDS box: 215.59 x 285.71 µm = **0.0616 mm²**) |

Per block (bounding boxes, `make layout` at commit 9e21bdb): clk_gen 182.4 x 84.9 µm = 0.0155 mm² (its clk_booster 41.4 x 50.3 µm), sc_shifter 137.0 x 186.3 µm = 0.0255 mm² (C_S on top now, the pass device and divider under it), ea_miller 74.9 x 138.6 µm = 0.0104 mm², ldo_pass 91.4 x 80.0 µm = 0.0073 mm² (under C_S), divider R1, R20-R24 (under C_S).

**MIM over devices, decided from the deck.** The kit's full DRC deck (`run_drc.py` runs the rule tables of
`libs.tech/klayout/tech/drc/rule_decks/` and `sg13g2_maximal.drc`) has these MIM rules: MIM.a width, MIM.b space,
MIM.c Metal5 enclosure, MIM.d MIM enclosure of TopVia1, MIM.e TopMetal1 space to MIM, MIM.f / MIM.g minimum and
maximum area of one plate, MIM.h TopVia1 only over MIM, MIM.gR the recommended total per chip, and Slt.e1 (no metal
slits on MIM). None of them says anything about what lies under a MIM, and the layout with the pass device and the
divider under C_S is DRC 0 on that deck. So it is legal; whether it is wise is a circuit question, answered per
plate net from the extraction (`python -m igalo.pex coupling --net H --others VIN,VOUT,FB,...`):
- C_S's bottom plate (Metal5) is **H**, the amplifier's output, and its top plate (TopMetal1) is **G**, the pass
  device's gate; under the plates: the pass device (G, VIN, VOUT, VSS on Metal1-Metal4) and the divider (VOUT, FB,
  d1-d4) with the VOUT sense line and its VSS shield (Metal1-Metal2). No clock phase, no switch node.
- H is tied to G through C_S itself (23.6 pF), so what H sees from VIN and VOUT adds to the pass device's own
  gate-drain and gate-source capacitance (its gate is 3940 µm x 0.45 µm = 1773 µm² of thick oxide, pF). Measured
  (commit 5932d12): H-VIN 162 fF in all (62 fF before), 132 fF of it at the top level (31 fF before): the
  Metal4 straps joining the two pairs' VIN buses lie under the plate, so they are 4 µm wide at a 16 µm pitch (~25 %
  cover; 6 µm at 8 µm gave 244 fF); H-VOUT below Magic's resolution (the VOUT buses are Metal3, under the straps'
  level); H-FB 7.0 fF, the amplifier's own and unchanged (the divider under the plate adds < 1 fF to its resistor
  bodies). No clock phase under C_S: H-P1N fell from 28.1 to 5.0 fF with the reordered spines of sc_shifter.
- Why not the other way: no MIM over the clock generator or the switches (a phase under H or G is the kick this
  issue removes), and none over the amplifier (O1 is a high-impedance node; the amplifier has its own MIMs).

Where the box comes from (block boxes of `make layout` at commit 9e21bdb, which sum to its 218.3 x 286.6 µm):
width = SC network 137.0 + amplifier 74.9 + top-level spines and gaps 6.4 µm; height = SC network 186.3 + channel
15.4 (G, H and VREF with their shields, phases, VIN, VSS, FB, VOUT, divider taps) + clock generator 84.9 µm. The GDS
box's 0.0016 mm² over the row is 7.4 µm of its height (0.0016 mm² / 215.59 µm) or 5.6 µm of its width (0.0016 mm² /
285.71 µm). What still costs area: the router (one Metal3 column per terminal, one Metal4 track per net and channel,
spines left of each block), the SC network's lower row (C_R, C_VB, RTA/RTB, switches: 137 x 55 µm with its channel;
C_R and C_VB are MIMs and cannot sit under C_S), the white space beside the amplifier (139 µm tall in a 186 µm row:
75 x 47 µm) and the clock generator's height. Within reach of the box, not done in this round: the clock generator
at the same width but ~8 µm lower (its 0.010 mm² target would make it ~55 µm high: about 0.055 mm² for the
regulator, by the sums above), or the amplifier's rows split to make it ~6 µm narrower and taller (it has 47 µm of
free height in the row; FLOORPLAN of ea_miller_layout.py, the lab's solution, so the grader and faults would be
re-run). Neither meets the area row, which now holds the 100 pF as well: as MIM it alone is over the row
(`docs/milestone1.md`, section Area), so it has to be denser (MOS capacitance on the 1.2 V output) or over other
devices (issue 38).

Clock generator (issue 6, part 1): clk_gen with its four boosters measures 182.3 × 84.9 µm = 0.0155 mm², issue 6's
target 0.010 mm² missed by 55 % (`blocks/clk_gen/docs/clk_gen_postlayout.md`, first lines; was
155.9 × 174.1 µm = 0.0271 mm²), clk_booster 41.4 × 50.3 µm (was 68.3 × 53.6; block boxes of commit d3b82c2). Its
capacitors, 2,150 µm² of MIM plates, lie over its devices now; what is left is the router's cost (one Metal3 column
per terminal, a channel between every NMOS and PMOS row, each booster's spines: 8 µm of its 41 µm width) and the
white space beside the device band (112 µm wide under a 174 µm row of boosters). 0.010 mm² would take denser device
cells than lygen's (abutted inverters wired on Metal1, no channel per row pair). In the present top-level floorplan
(clock generator, SC network and amplifier side by side) the wide, low clk_gen made the regulator
401.3 × 242.2 µm = 0.0972 mm² (DRC 0, LVS match; `make layout` at commit d3b82c2): the lower row is the widest; over
the SC network and the amplifier, with its phase pins facing the SC network's, it adds height, not width -- the
`stack` floorplan of ldo_nmos_db_layout.py now does that (0.0616 mm², Area above).

## Extraction and re-simulation (`make pex`, `make postlayout`, `make postlayout-long`)
Tool: **Magic** (`extract`, `extresist`, `ext2spice`; igalo/pex.py), checked by **netgen** against the LVS
reference. klayout-pex 0.6.12 (2.5D engine, Python 3.12 venv) was tried first (recorded in commit 0ed5084): 45 s for
the amplifier alone, and the pass device (394 fingers) had not finished after 20 minutes on one core, so the whole
regulator was out of reach of CI and of a working day's iterations; Magic extracts the whole regulator, R and C,
in a minute or so (extraction time of the last generation: postlayout.md, first lines) and keeps the block
hierarchy, which the quasi-static benches need (they replace the clock generator and cut the pass
device's gate by instance). Magic and netgen are on the machine's PATH like KLayout and ngspice, so there is
nothing to install; `make pex` stops with a message where they are missing.

Flow: the GDS with the device cells flattened into their blocks -> Magic (coupling, area and fringe capacitance,
resistor networks on every net whose wiring resistance matters) -> the netlist rewritten to the schematic's port
order and net names (G, H, VB, P1N, ...), so every bench of igalo/reg_benches.py runs on it unchanged. netgen must
find the schematic in Magic's extraction (`python -m igalo.pex lvs`): the parasitics hang on the right circuit. A
Magic pitfall found on the way: a child's pin 0.2 µm off the parent's column grid sat beside a parent stub at less
than the Metal3 space; KLayout kept them apart (and its DRC would have flagged the space), Magic merged them (the
divider's taps shorted to a clock phase; commit 0ed5084). All columns, spines included, are on the grid now, and the
router refuses a terminal off it.

Capacitance from a second, C-only extraction (igalo/pexcouple.py, found this round). Magic's `extresist`
(8.3.629) mishandles coupling capacitance on every net it turns into a resistor network: it adds each coupling
capacitor's value to that net's capacitance to ground and then either drops the coupling card or, where one node
of the network keeps the net's name, keeps it as well (Magic's resis/ResReadExt.c says so in a comment; upstream
issue RTimothyEdwards/magic#550). Measured on this regulator (the layout before this round; recorded in commit
9a8269d): clk_gen kept 30 of
its 421 fF of net-to-net coupling; at the top level a boosted phase's 20.8 fF to the feedback node FB and VOUT's
72 fF to H were gone, which are exactly the paths by which the clock reaches the loop; and the boosted phase P2N
inside sc_shifter carried 127 fF in all against 64.5 fF (its 62 fF of coupling counted a second time to ground).
The netlist was therefore optimistic on clock feed-through and pessimistic on the boosted phases' load. The flow
now runs a second Magic extraction of the same GDS without resistance (about 20 s, same hierarchy and net names)
and puts its capacitance into the RC netlist (`igalo/pexcouple.restore`): every networked net's capacitance to
ground is set to the C-only value (its ground capacitors scaled in proportion, so the network keeps its
distribution), and every coupling the RC netlist lacks is added between a node of each net. Every net's total is
then the C-only extraction's (`pexcouple.net_totals` gives both; the hand estimate of a ring node, ~14 fF, Clock
generator redrawn below, agrees with the extracted ring nodes of `blocks/clk_gen/docs/clk_gen_postlayout.md`), and
the resistance is extresist's. tests/test_pexcouple.py holds each net's total after the correction against the
C-only netlist's on a three-net case in tests/cases/.

Two post-layout netlists (build/pex/ldo_nmos_db/, never committed):
- `full`: as extracted (one device per finger; device, resistor and capacitor counts of the last generation:
  postlayout.md, first lines). The quasi-static benches took ~40 s per run on it (0.6 s on the schematic; runs of
  commit 0ed5084).
- `reduced`: the resistor networks of VSS (it carries microamps) and of the pass device's four nets dropped, and
  the pass device's wiring put back as one drain resistor rd and one source resistor rs fitted on the full network
  (same gate voltage for 20 mA in saturation, same current at 50 mV in triode; the fit's figures: postlayout.md,
  first lines). Used for the clocked transients (the full netlist would multiply their 15-30 minutes by ~40: run
  times of commit 0ed5084) and the CI short form.

Results: `blocks/ldo_nmos_db/docs/postlayout.md` (generated: pre, post and what the layout cost, per figure and
corner, and the area row from the layout). CI short form: tests/test_postlayout.py (netgen check; reduced
netlist, quasi-static figures at tt and the two extreme corners against the spec; the dropout must rise after
layout; a planted 10 ohm in the pass device's source wiring must fail the dropout check).

## What the layout costs (details and every number: blocks/ldo_nmos_db/docs/postlayout.md)
The figures of this section up to "Clock generator redrawn" are those of the 0.0914 mm² layout (before the pass
device went under C_S, before G's shield and the merged clock generator). **The present layout** (0.0616 mm²,
extraction with the C-only capacitance put back, see Extraction; `python -m igalo.postlayout --net full --clocked a
--jobs 3`): pre -> post of every figure at each corner is in the generated report
blocks/ldo_nmos_db/docs/postlayout.md. The figures below are those of its generation at commit 4112a40, the last
one with clocked run A at all three corners (later generations ran it at tt and ss/125 °C/1.35 V only: the
ff/−40 °C rows are in `spec/unmet.yaml`), pre -> post at tt / ss 125 °C 1.35 V / ff −40 °C 1.65 V:
- clocked run A: start-up 9.4 -> 13.7 / 13.6 -> 21.9 / 5.2 -> 7.5 µs; ripple at no load 0.77 -> 4.25 / 0.88 ->
  4.35 / 0.40 -> 4.21 mV p-p (limit 5: margin 0.65 mV); load-step undershoot 32.5 -> 41.6 / 46.2 -> **63.7** /
  23.8 -> 30.9 mV (limit 60: **fails at ss by 3.7 mV**), settling 223 -> 236 / 356 -> 716 / 161 -> 174 ns; highest
  boosted node 2.94 -> 2.80 / 2.66 -> 2.50 / 3.17 -> 3.08 V; t_s 71.6 / 94.5 / 56.1 µs against eq. 12's 65.5 /
  68.6 / 52.2 µs. The compact clock generator and the shielded G brought start-up, ripple and settling back inside
  the table; the undershoot at ss is what is left, with the boosted phases 0.16 V lower than the schematic's.
- **Iq on the reduced netlist is not a measurement**: the run's mean VIN current is negative (VIN absorbs 5.4 to
  6.5 mA at no load, same generation), which no working circuit does. The Lab 4 judge now fails a negative Iq with
  that reason (it used to pass it against the limit). Suspects, not yet separated: the pass device's lumped wiring
  (the fit of rd and rs ended on the bound rd = 0 with the lumped gate voltage 34 mV under the full network's,
  2.209 against 2.243 V at 20 mA, postlayout.md, first lines: the stacked pass device's network is not two
  resistors), and `pex.reduce`, which keeps the VSS network inside ldo_pass because VSS is listed both for every
  cell and for ldo_pass (its rank equals the list's length, so the net never wins its component).
- quasi-static, full netlist (postlayout.md, table; the same in the generations of commits 4112a40 and 3cb515f):
  dropout +9 to +11 mV (52.8 / 73.9 / 39.1 mV; was +19 to +21 on the 0.0914 mm² layout), phase margin −7.3 to
  −7.7° (worst 55.0°), UGF worst 3.69 MHz, VOUT within +0.7 mV.

Before (the 0.0914 mm² layout; postlayout.md as generated at commit 35479bf, and the runs recorded in commit f423b1e):
Quasi-static benches, full extracted netlist, worst of tt / ss 125 °C 1.35 V / ff −40 °C 1.65 V:
- dropout +19 to +21 mV (43 -> 63 mV at tt, 65 -> 83 mV at ss): the pass device's wiring, fitted as 0.69 ohm on
  the VIN side and 0.49 ohm on the VOUT side (20 mA x 1.2 ohm = 24 mV); still 67 mV inside the row.
- loop: phase margin −8° (worst 54.4°, 4.4° above the row), UGF −25 % (worst 3.5 MHz). Putting one block back to
  its schematic at a time (reduced netlist, tt, no load: 56.5° as extracted) gives back 2.8° for the pass device,
  1.5° for the amplifier, 1.2° for the SC network, 0.1° for the top-level wiring, nothing for the clock generator.
- VOUT +1.6 to +2.0 mV; line and load regulation unchanged within 0.3 mV/A.

Clocked run A (reduced netlist) **fails after layout** at all three corners (ripple, load-step settling; at tt and
ss also undershoot, at ss start-up):

| tt | schematic | extracted |
|---|---|---|
| clock period | 1.00 µs | 3.09 µs |
| highest boosted node | 2.94 V | 2.50 V |
| t_s (V_GH settling) | 52 µs | 261 µs |
| start-up | 9.4 µs | 49 µs |
| ripple at no load (50-60 µs) | 0.77 mV | 29 mV (VOUT still settling) |
| load step undershoot | 32 mV | 173 mV |
| VOUT after 5 µs at 20 mA | 1.2000 V | 0.992 V |

At ss/125 °C/1.35 V the extracted regulator has not started by 60 µs (VOUT 1.008 V, boosted node 2.27 V); at
ff/−40 °C/1.65 V it starts (26 µs) and the undershoot passes (33 mV) but ripple (10.9 mV) and settling (4.1 µs)
fail. Iq falls after layout (125 -> 71 µA at tt), most likely because the clock switches three times less often.
Cause, from the extraction: each ring-oscillator node of clk_gen carries 89-103 fF of routing beside its 37.5 fF
timing capacitor (the ring nets live in the logic rows and in the capacitor row, so each gets a block-high spine and
block-wide tracks), which makes the clock 3.1x slower; each booster output carries 41 fF of its own wiring beside
the 218 fF boost capacitor C2, plus its pin route through clk_gen and the top level (P1N 29 fF, P2N 54 fF), so the
boosted phases lose 0.3-0.8 V. With a 3x slower clock and weaker switches, C_S charges 5x slower and the bench's
disturbances (from 50 µs) hit a regulator that has not settled. Swapping confirmed it (recorded in commit c15b5fa): the
extracted regulator with only the clock generator and its boosters put back to their schematics (tt, run A) has the
clock back (0.95 µs), the boosted node at 2.94 V, start-up 12 µs, t_s 53.5 µs, undershoot 37 mV and VOUT 1.2022 V at
20 mA -- but ripple (7.6 mV p-p) and load-step settling (4.1 / 4.8 µs) still fail: the rest of the layout also
costs, most likely the gate net G running beside the phase wires at the top level (23.6 fF to P1N and 23.3 fF to P2N
in the extraction: every clock edge kicks the pass device's gate), which wants a grounded shield like the sense
line's or another track order. Tried and not adopted: the MIM capacitors of clk_gen and the boosters in the NMOS
rows (no spines for their nets): the ring period came back to 1.64 µs only, the boosted level stayed at 2.48 V, and
clk_gen grew from 0.0276 to 0.039 mm². What it needs (follow-up): the ring oscillator and each booster laid out as
compact local cells (abutted stages, no block-level routing of internal nets), and C2 / CO sized against the
extracted wiring; then the clocked runs again (`make postlayout-long`).

**Clock generator redrawn (issue 6, part 1).** clk_gen and clk_booster are compact blocks now
(`blocks/clk_gen/layout`, `blocks/clk_booster/layout`, helpers in `igalo/lycells.py`): every MIM capacitor sits over
the NMOS row of its own devices instead of in a row of its own (the kit's deck has no rule against MIM over devices:
its section 6.11 checks MIM.c, MIM.d and the total area only), so a ring node or a booster output is one short track
in one channel, with no spine; the ring stages stand in the order 2, 3, 1, 4, 0, so each node joins stages at most
two slots apart; each starving device joins its inverter inside the row; each booster's OUT pin is straight above
C2's terminal and each clk_gen phase pin straight above its booster (P1N, P2N, P1P, P2P on the top edge: 0.7-0.9 fF
of route in clk_gen, against 14-35 fF with the pins on spines at the left edge). (Layout figures of this paragraph:
commit d3b82c2.) Hand estimate of a ring node first: five Metal3 stubs of 8-11 µm (43 µm) and a Metal4 track of
~10 µm; with Magic's coefficients for the kit (ihp-sg13g2-extract.tech: Metal3 12.0 aF/µm² and 31.4 aF/µm of edge to
substrate, Metal4 8.9 and 29.1; sidewall to a neighbour 0.3 µm away 37.7/(0.3 − 0.045) = 148 aF/µm on Metal3, 163 on
Metal4): to substrate 43 × (0.3·12.0 + 2·31.4) + 10 × (0.3·8.9 + 2·29.1) aF = 3.5 fF, plus ~1 fF at the devices;
coupling, half of every stub beside a neighbour and the track between two, 43 × 148 + 10 × 2 × 163 aF = 9.6 fF;
about 14 fF in all. Extracted (Magic, per net, before extresist; the `.ext` column of
`blocks/clk_gen/docs/clk_gen_postlayout.md`): r0..r4 = 19.0 / 13.7 / 16.8 / 12.7 / 14.8 fF (was 89-103 fF; target
15 fF: r1, r3, r4 meet it, r2 misses by 1.8 fF, r0 by 4.0 fF -- r0 also drives the squaring inverter OB1); booster
OUT 21.5 fF, of which 7.5 fF couple it to C2's own bottom plate phi_lift (in parallel with C2: it lifts OUT with
C2), so 14.0 fF load the boost (target 15 fF). Magic's extresist adds capacitance beside these figures on every net
it gives a resistor network (a lone 12 × 12 µm MIM plate: bottom plate 2.1 fF to substrate without extresist,
12.5 fF with it), and igalo/pex.py writes its netlists with extresist: there the same nodes carry 21-33 fF (ring)
and 38.7 fF (OUT). (Since then igalo/pex.py takes every net's capacitance from a C-only extraction, see Extraction:
that was extresist counting coupling a second time to ground, not a property of the layout.) Block level, the Lab
3 bench on that extresist netlist (`python -m igalo.clk_post`, recorded in commit d3b82c2; the present figures, on the
netlist with the C-only capacitance: `blocks/clk_gen/docs/clk_gen_postlayout.md`), schematic -> extracted:

| corner | clock period | non-overlap | boosted high (lowest phase) | worst hv terminal pair (3.3 V) |
|---|---|---|---|---|
| tt | 0.952 -> 1.564 µs (+64 %) | 186 -> 380 ns | 2.795 -> 2.629 V (−5.9 %) = 1.75 VIN | 2.93 -> 2.65 V |
| ss 125 °C 1.35 V | 1.007 -> 1.618 µs (+61 %) | 184 -> 376 ns | 2.527 -> 2.386 V (−5.6 %) = 1.77 VIN | 2.64 -> 2.39 V |
| ff −40 °C 1.65 V | 0.747 -> 1.265 µs (+69 %) | 157 -> 315 ns | 3.052 -> 2.857 V (−6.4 %) = 1.73 VIN | 3.18 -> 2.89 V |

(before: 1.00 -> 3.09 µs and 2.94 -> 2.50 V in the whole regulator at tt). On Magic's extraction without extresist
the change is about 60 % of that: tt 1.312 µs (+38 %), 2.699 V (−3.4 %) = 1.80 VIN; ss 1.373 µs (+36 %), 2.449 V
(−3.1 %); ff 1.046 µs (+40 %), 2.941 V (−3.6 %) (the report's `C only` column). The extracted clock still meets Lab
3's frequency check (t_s = 4 (C_S/C_R)/f = 78 µs at tt, 81 µs at ss, inside the 100 µs start-up), the non-overlap
and the safe operating area; the boosted level missed Lab 3's 1.8 VIN by 0.03-0.07 VIN on that netlist, before the
top level's route to the SC switches is added. On the present netlist the report's verdicts hold it (in the
generation of commit 3cb515f the lowest phase at ff/−40 °C/1.65 V reaches 1.78 VIN, the one verdict not met, and tt
sits at the limit: "Verdicts in brief"). Layout alone does not close that within these sizes. Proposed at commit
d3b82c2 (not made: the schematic-level results depend on the sizes): W_C2 12 -> 13.5 µm and no CL, whose 18 fF floor
under C_par is now the booster's own wiring (the 3.3 V check at ff to be rerun): with C_par as extracted (C2
(1 − k)/k = 71 fF at tt for k = 2.629/1.5 − 1, 53 fF without CL), C2/(C2 + C_par) = 273/(273 + 53) = 0.84, 1.84 VIN;
and, if the clock should keep its schematic period, CO 5 -> about 4 µm square (37.5 -> 24 fF beside ~15 fF of
wiring).

## State (honest)
- Done: generators for every block and the whole regulator; DRC 0 and LVS exact (no unpaired pin or net left)
  for every block; the guard ring and shield layer checks; the grader and its seven faults; RC extraction and the
  pre/post-layout table.
- Area: **not met**. The row holds the block with its 100 pF output capacitance, not drawn yet (issue 38); the box
  without it is 0.0616 mm² (215.59 x 285.71 µm, postlayout.md, first lines; it was 0.0914 mm² before this round:
  History, Area), over the 0.06 mm² row by 0.0016 mm² already (see Area: the pass device and divider under C_S, the
  merged clock generator above the SC network); the row is not changed.
- G and H (tied to G by C_S) no longer run beside a clock phase at the top level: G to the phases 1.8 fF in all
  (48.5 fF before), H to the phases 7.1 fF (30.2 fF before, most of it inside sc_shifter; `python -m igalo.pex
  coupling`, commit d7f82ba). Every block and the whole regulator DRC 0 on the full deck (no density), LVS exact,
  ring and shield layer checks pass, Lab 5's grader and its seven faults pass (`make layout`, `make grade-05`,
  `make faults-05` at commit d7f82ba; the regulator's DRC and LVS of the last generation: postlayout.md).
- Post-layout (present layout, extraction with the C-only capacitance; postlayout.md, table and checks, generation
  of commit 3cb515f): quasi-static figures meet the table at three corners; clocked run A meets start-up, ripple
  (4.35 mV worst) and settling but **fails the load-step undershoot at ss/125 °C/1.35 V (63.7 mV, limit 60)**, and
  its Iq is not a measurement (negative on the reduced netlist: What the layout costs). Run B (PSRR, 20 mA ripple,
  line step) was not re-run on the extracted netlist.
- Clock generator (issue 6, part 1): clk_gen and clk_booster redrawn compact (DRC 0, LVS match, the whole regulator
  DRC 0 / LVS match with them); at block level after extraction the clock meets Lab 3's checks but the boosted
  level at ff/−40 °C/1.65 V: 1.78 VIN against 1.8 VIN (`blocks/clk_gen/docs/clk_gen_postlayout.md`, Verdicts in
  brief, generation of commit 3cb515f; see What the layout costs: a size change is proposed, not made).
