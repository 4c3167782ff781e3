# Everything the brief (../shared/refs/brief.md) asks the project to build, as items that a check reports built or
# not built (issue 35). `igalo/manifest.py` turns each item into verdicts (block `brief`, view `brief`, corner
# `all`; figure = the item's id, or id.part for a lab) in every `make test` ledger, so that spec/unmet.yaml holds
# what is not built beside what is not met, and `unmet: 0 rows` means all of it is built and met.
#
# The figures of the specification table are not items here: each is a verdict of its own check (per corner and
# view; the output capacitance drawn in the block is `ldo_nmos_db/output_cap.min/all/layout`). The items `table.*`
# hold that those verdicts exist for every row, CI corner and view.
#
# Kinds (fields beside `id`, `brief` and `kind`):
#   lab        lab: NN, parts: [template, reference, grader, faults]: one verdict per part
#                template: the submission files carry solution regions (igalo/student.py cuts them)
#                reference: the hidden reference folder holds every file of a submission
#                grader: grader/checks.py defines run_checks
#                faults: faults/faults.yaml plants at least one fault, each with name, why and expect
#   fault      in: [{lab: NN, name: N}, ...], expect: [check ids]: each named fault is planted in that lab and
#              expects (at least) these checks to fail; tests/test_labNN.py plants every listed fault in CI
#   ci_scope   lab: NN, parts: [...], clocked: {run: corner set}: the lab grader's CI_SCOPE runs these parts and
#              each clocked run at every corner of its set
#   table      block, rows, corners (a set of spec/corners.yaml), views, live (true: only verdicts measured by this
#              run count, not those read from a committed report): a verdict for every row, corner and view
#   live       blocks, figures, view: a verdict of each figure of each block measured by this run (not read from
#              a committed report)
#   ci_time    file, cores, limit_s, with: the last recorded CI run on that many cores, held against the limit;
#              not met either while an item of `with` (the CI work the brief times with it) is not built
#   files      paths: globs under the repository, each matching at least one file
#   mc         runs_ci, block, figures: spec/corners.yaml's monte_carlo runs that many fixed seeds in CI and more
#              in `make mc` (a Makefile target), and each figure has a Monte Carlo verdict (corner `mc`)
items:
  # ---- each lab: student template, hidden reference, automatic grader, planted wrong solutions
  - {id: lab.01, kind: lab, lab: "01", parts: [template, reference, grader, faults],
     brief: "1. Sizing as code (numpy/sympy)"}
  - {id: lab.02, kind: lab, lab: "02", parts: [template, reference, grader, faults],
     brief: "2. Error amplifier with Miller compensation"}
  - {id: lab.03, kind: lab, lab: "03", parts: [template, reference, grader, faults],
     brief: "3. Non-overlapping four-phase generator and clock booster"}
  - {id: lab.04, kind: lab, lab: "04", parts: [template, reference, grader, faults],
     brief: "4. Switched-capacitor dynamic bias and the full regulator"}
  - {id: lab.05, kind: lab, lab: "05", parts: [template, reference, grader, faults],
     brief: "5. Regulator layout ... KLayout DRC and LVS, then RC extraction and re-simulation"}
  - {id: lab.06, kind: lab, lab: "06", parts: [template, reference, grader, faults],
     brief: "6. Hand-over views: symbol, LEF, a Verilog-A model compiled by OpenVAF, and the datasheet"}
  - {id: lab.07, kind: lab, lab: "07", parts: [template, reference, grader, faults],
     brief: "A 16x16 SRAM macro built under ordinary logic rules"}
  - {id: lab.08, kind: lab, lab: "08", parts: [template, reference, grader, faults],
     brief: "Its butterfly and write-trip benches and its Liberty view"}
  - {id: lab.09, kind: lab, lab: "09", parts: [template, reference, grader, faults],
     brief: "A top-level bench where the macro's read and write bursts are the regulator's load, and a 100 MHz logic aggressor rides on VIN"}
  - {id: lab.10, kind: lab, lab: "10", parts: [template, reference, grader, faults],
     brief: "A further lab sizes the rival active-filter hybrid regulator"}
  # ---- the planted wrong solutions of the brief's proof, and CI's layout faults
  - {id: fault.pass_quarter_width, kind: fault, in: [{lab: "01", name: quarter_width}, {lab: "04", name: pass_quarter_width}],
     expect: [dropout], brief: "the pass device at a quarter of its width, which fails dropout at 1.35 V"}
  - {id: fault.booster_c2_removed, kind: fault, in: [{lab: "04", name: booster_c2_removed}], expect: [dropout],
     brief: "booster C2 removed, which leaves the gate stuck below VIN + V_DD and fails dropout"}
  - {id: fault.miller_cap_open, kind: fault, in: [{lab: "02", name: miller_cap_open}, {lab: "04", name: miller_cap_open}],
     expect: [loop_pm, load_step], brief: "the Miller capacitor opened, which fails phase margin and the load step"}
  - {id: fault.bitline_short, kind: fault, in: [{lab: "07", name: bitline_pair_shorted}], expect: [lvs, patterns],
     brief: "a shorted bitline pair in layout, caught by LVS and by the pattern test"}
  - {id: fault.guard_ring_removed, kind: fault, in: [{lab: "05", name: guard_ring_removed}], expect: [guard_ring],
     brief: "Removing the guard ring ... must be caught by a KLayout layer check"}
  - {id: fault.sense_shield_removed, kind: fault, in: [{lab: "05", name: sense_shield_removed}], expect: [sense_shield],
     brief: "Removing ... the shield must be caught by a KLayout layer check"}
  - {id: fault.device_missized, kind: fault, in: [{lab: "05", name: input_device_half_width}], expect: [lvs_sizes],
     brief: "CI also plants faults (a key device mis-sized ...)"}
  - {id: fault.net_shorted, kind: fault, in: [{lab: "05", name: fb_vref_shorted}], expect: [lvs_connectivity],
     brief: "CI also plants faults (... a net shorted ... in the layout ...)"}
  - {id: fault.net_opened, kind: fault, in: [{lab: "05", name: m7_gate_open}], expect: [lvs_connectivity],
     brief: "CI also plants faults (... a net ... opened in the layout ...)"}
  - {id: fault.spacing_cut, kind: fault, in: [{lab: "05", name: devices_squeezed}], expect: [drc],
     brief: "CI also plants faults (... a spacing cut)"}
  # ---- what CI runs on every landing
  - {id: ci.short_form.schematic, kind: ci_scope, lab: "04", parts: [dc, loop, a, b, mc],
     clocked: {a: short, b: short},
     brief: "ngspice runs the short form of every test bench ... at typical and at least two extreme corners"}
  - {id: ci.short_form.extracted, kind: table, block: ldo_nmos_db, live: true, views: [extracted], corners: short,
     rows: [vout, iload_max, dropout, iq, load_step, loop, psrr, clock_ripple, startup],
     brief: "... and meets its figures after parasitic extraction"}
  - {id: table.schematic, kind: table, block: ldo_nmos_db, live: false, views: [schematic], corners: short,
     rows: [vout, iload_max, dropout, iq, load_step, loop, psrr, clock_ripple, startup],
     brief: "a script holds each measured figure against the specification table at typical and at least two extreme corners"}
  - {id: table.extracted, kind: table, block: ldo_nmos_db, live: false, views: [extracted], corners: short,
     rows: [vout, iload_max, dropout, iq, load_step, loop, psrr, clock_ripple, startup],
     brief: "... and meets its figures after parasitic extraction"}
  - {id: ci.drc_lvs, kind: live, view: layout, figures: [drc, lvs],
     blocks: [ldo_pass, ea_miller, clk_gen, clk_booster, sc_shifter, ldo_nmos_db, sram16x16],
     brief: "each layout has zero errors on the kit's full DRC deck ... matches its schematic in LVS with pins and device sizes"}
  - {id: ci.time, kind: ci_time, file: spec/ci_time.yaml, cores: 2, limit_s: 3600,
     with: [ci.short_form.schematic, ci.short_form.extracted, ci.drc_lvs],
     brief: "CI ... ends within 60 minutes"}
  - {id: mc.offset_sensitive, kind: mc, runs_ci: 30, block: ldo_nmos_db,
     figures: [vout.min, vout.max, "loop.ugf_min (0 mA)", "loop.pm_min (0 mA)"],
     brief: "Monte Carlo uses 30 fixed-seed runs on the offset-sensitive figures, with more available from make mc"}
  # ---- hand-over views and the SRAM's views
  - {id: views.regulator, kind: files, brief: "6. Hand-over views: symbol, LEF, a Verilog-A model compiled by OpenVAF, and the datasheet",
     paths: [blocks/ldo_nmos_db/xschem/ldo_nmos_db.sym, blocks/ldo_nmos_db/views/ldo_nmos_db.lef,
             blocks/ldo_nmos_db/model/*.va, blocks/ldo_nmos_db/docs/ldo_nmos_db_datasheet.md]}
  - {id: views.sram_liberty, kind: files, brief: "Its butterfly and write-trip benches and its Liberty view",
     paths: [blocks/sram16x16/lib/sram16x16_*.lib, blocks/sram16x16/docs/sram16x16_cell_datasheet.md]}
  - {id: cace.datasheets, kind: files, brief: "The labs should use CACE datasheets to drive xschem benches in ngspice 45",
     paths: [blocks/ldo_pass/cace/ldo_pass.yaml, blocks/ea_miller/cace/ea_miller.yaml]}
