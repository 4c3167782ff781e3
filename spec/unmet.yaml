# Figures not yet met and items of the brief not yet built: the one list (issues 17, 35). One row per (block,
# figure, corner, view) that a sign-off check fails or did not measure, or that the brief's manifest
# (spec/brief_items.yaml, view `brief`) reports not built. measured / limit / margin in SI units (`not measured`
# where no value exists); limit as spec/ says (model rows: the model's tolerance, igalo/ldo_model.py); reason: one
# line; issue: the open issue that closes it (`none` where no issue does yet); attempts: what was tried for it,
# each {what, figure, commit}; analysis and best: why it is out of reach and the best figure reached. `make test`
# holds every run's verdicts against this list both ways (igalo/unmet.py) and prints it last; `make release`
# refuses while it holds a row without its analysis, three recorded attempts and the best figure.
rows:
  - {block: ldo_nmos_db, figure: area.max, corner: all, view: layout, measured: not measured, limit: 6.0e-08,
     margin: n/a, issue: 38,
     attempts: [{what: "clock generator, SC network and amplifier in one row facing divider and pass device (box without the output capacitance)", figure: 9.14e-08, commit: 2fc2004},
                {what: "pass device and divider drawn under C_S (MIM over devices), clock generator mirrored (box without the output capacitance)", figure: 7.62e-08, commit: 4c10791},
                {what: "merged clock generator in a stack floorplan (box without the output capacitance; 6.16e-08 from the GDS box since 6c7a9e2)", figure: 6.26e-08, commit: 9e21bdb}],
     reason: "output capacitance not drawn: the area row holds the block with its 100 pF, and the block draws none of it; without it the GDS box is 215.59 x 285.71 um = 0.0616 mm2"}
  - {block: ldo_nmos_db, figure: output_cap.min, corner: all, view: layout, measured: 0.0, limit: 1.0e-10,
     margin: -1.0e-10, issue: 38, attempts: [],
     reason: "the loop row's 100 pF on-chip output capacitance is not drawn in the block (no cap_cmim or MOS capacitor from VOUT to VSS in ldo_nmos_db); every bench adds an ideal 100 pF"}
  - {block: ldo_nmos_db, figure: model.vout_full, corner: ff_cold_vmax, view: model, measured: not measured,
     limit: 0.002, margin: n/a, issue: 19, attempts: [],
     reason: "no transistor-level run B at ff/-40 C in model/transistor_results.json (make model-ref RUN=1, then make model)"}
  - {block: ldo_nmos_db, figure: model.iq_full, corner: ff_cold_vmax, view: model, measured: not measured,
     limit: 0.05, margin: n/a, issue: 19, attempts: [],
     reason: "no transistor-level run B at ff/-40 C in model/transistor_results.json (make model-ref RUN=1, then make model)"}
  - {block: ldo_nmos_db, figure: model.psrr_10k, corner: ff_cold_vmax, view: model, measured: not measured,
     limit: 3.0, margin: n/a, issue: 19, attempts: [],
     reason: "no transistor-level run B at ff/-40 C in model/transistor_results.json (make model-ref RUN=1, then make model)"}
  - {block: ldo_nmos_db, figure: model.psrr_1M, corner: ff_cold_vmax, view: model, measured: not measured,
     limit: 3.0, margin: n/a, issue: 19, attempts: [],
     reason: "no transistor-level run B at ff/-40 C in model/transistor_results.json (make model-ref RUN=1, then make model)"}
  - {block: ldo_nmos_db, figure: model.ripple_full, corner: ff_cold_vmax, view: model, measured: not measured,
     limit: 0.25, margin: n/a, issue: 19, attempts: [],
     reason: "no transistor-level run B at ff/-40 C in model/transistor_results.json (make model-ref RUN=1, then make model)"}
  - {block: clk_gen, figure: boosted_high, corner: ff_cold_vmax, view: extracted, measured: 1.78118, limit: 1.8,
     margin: -0.01882, issue: 21,
     attempts: [{what: "clk_gen and clk_booster redrawn compact: MIM over the NMOS rows, booster OUT 14.0 fF (lowest boosted phase over the corners)", figure: 1.73, commit: d3b82c2}],
     reason: "booster outputs carry their extracted wiring: the lowest boosted phase reaches 1.78 VIN at ff/-40 C (schematic 1.85); C2 or the driver to be resized (eq. 13)"}
  - {block: sram16x16, figure: wire_rc, corner: all, view: extracted, measured: not measured, limit: null, margin: n/a,
     issue: 27, attempts: [], reason: "the macro's extraction carries device junctions only: no wire resistance or capacitance (Magic R/C extraction not set up)"}
  - {block: sram16x16, figure: pattern_long, corner: tt, view: schematic, measured: not measured, limit: 0, margin: n/a,
     issue: 27, attempts: [], reason: "the long form with the column mux (all patterns, March C- over 32 addresses) has no committed run (make sram-long)"}
  - {block: sram16x16, figure: pattern_long, corner: ss_hot_vmin, view: schematic, measured: not measured, limit: 0,
     margin: n/a, issue: 27, attempts: [], reason: "the long form with the column mux has never run at ss (make sram-long)"}
  - {block: sram16x16, figure: pattern_long, corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 0,
     margin: n/a, issue: 27, attempts: [], reason: "the long form with the column mux has never run at ff (make sram-long)"}
  - {block: sram16x16, figure: pattern_long, corner: tt, view: extracted, measured: not measured, limit: 0, margin: n/a,
     issue: 27, attempts: [], reason: "the long form on the whole extracted macro with the mux has no committed run (make sram-long after make sram-layout)"}
  - {block: sram16x16, figure: pattern_long, corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 0,
     margin: n/a, issue: 27, attempts: [], reason: "the long form on the whole extracted macro has never run at ss"}
  - {block: sram16x16, figure: pattern_long, corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 0,
     margin: n/a, issue: 27, attempts: [], reason: "the long form on the whole extracted macro has never run at ff"}
  - {block: ldo_nmos_db, figure: "vout.min (no load, clocked)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 1.164, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run A at ff/-40 C stops at 1 ns ('timestep too small'); its 0.25 ns fallback needs over 3 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.max (no load, clocked)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 1.236, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run A at ff/-40 C stops at 1 ns ('timestep too small'); its 0.25 ns fallback needs over 3 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.min (20 mA, clocked)", corner: tt, view: schematic, measured: not measured, limit: 1.164, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.min (20 mA, clocked)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 1.164, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.max (20 mA, clocked)", corner: tt, view: schematic, measured: not measured, limit: 1.236, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.max (20 mA, clocked)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 1.236, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.min (line step)", corner: tt, view: schematic, measured: not measured, limit: 1.164, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.min (line step)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 1.164, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.max (line step)", corner: tt, view: schematic, measured: not measured, limit: 1.236, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.max (line step)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 1.236, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "iq.max (no load)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 0.0002, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run A at ff/-40 C stops at 1 ns ('timestep too small'); its 0.25 ns fallback needs over 3 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "iq.max (20 mA)", corner: tt, view: schematic, measured: not measured, limit: 0.0002, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "iq.max (20 mA)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 0.0002, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "load_step.undershoot_max", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 0.06, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run A at ff/-40 C stops at 1 ns ('timestep too small'); its 0.25 ns fallback needs over 3 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "load_step.settle_max (rise)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 1e-06, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run A at ff/-40 C stops at 1 ns ('timestep too small'); its 0.25 ns fallback needs over 3 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "load_step.settle_max (fall)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 1e-06, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run A at ff/-40 C stops at 1 ns ('timestep too small'); its 0.25 ns fallback needs over 3 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "psrr.at_1M_min", corner: ss_hot_vmin, view: schematic, measured: 16.2162, limit: 20, margin: -3.7838, issue: 39, attempts: [],
     reason: "held since issue 35 at VIN 1.35 V (the psrr row's whole range): at 20 mA the pass device is in triode, the follower rejects 9-15 dB (docs/milestone1.md, section PSRR) and the loop adds too little at 1 MHz"}
  - {block: ldo_nmos_db, figure: "psrr.at_10k_min", corner: tt, view: schematic, measured: not measured, limit: 40, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "psrr.at_10k_min", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 40, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "psrr.at_1M_min", corner: tt, view: schematic, measured: not measured, limit: 20, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "psrr.at_1M_min", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 20, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "clock_ripple.max (no load)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 0.005, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run A at ff/-40 C stops at 1 ns ('timestep too small'); its 0.25 ns fallback needs over 3 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "clock_ripple.max (20 mA)", corner: tt, view: schematic, measured: not measured, limit: 0.005, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "clock_ripple.max (20 mA)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 0.005, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "startup.max (no load)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 0.0001, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run A at ff/-40 C stops at 1 ns ('timestep too small'); its 0.25 ns fallback needs over 3 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "startup.max (20 mA)", corner: tt, view: schematic, measured: not measured, limit: 0.0001, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "startup.max (20 mA)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 0.0001, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "vgate_max.max (run A)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 3.3, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run A at ff/-40 C stops at 1 ns ('timestep too small'); its 0.25 ns fallback needs over 3 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "vgate_max.max (run B)", corner: tt, view: schematic, measured: not measured, limit: 3.3, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "vgate_max.max (run B)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 3.3, margin: n/a, issue: 19, attempts: [],
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.min (no load, clocked)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 1.164, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run A at ff/-40 C not run: it needs the 0.25 ns step (issue 19), over 3 h of CPU here"}
  - {block: ldo_nmos_db, figure: "vout.max (no load, clocked)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 1.236, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run A at ff/-40 C not run: it needs the 0.25 ns step (issue 19), over 3 h of CPU here"}
  - {block: ldo_nmos_db, figure: "vout.min (20 mA, clocked)", corner: tt, view: extracted, measured: not measured, limit: 1.164, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.min (20 mA, clocked)", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 1.164, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.min (20 mA, clocked)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 1.164, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.max (20 mA, clocked)", corner: tt, view: extracted, measured: not measured, limit: 1.236, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.max (20 mA, clocked)", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 1.236, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.max (20 mA, clocked)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 1.236, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.min (line step)", corner: tt, view: extracted, measured: not measured, limit: 1.164, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.min (line step)", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 1.164, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.min (line step)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 1.164, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.max (line step)", corner: tt, view: extracted, measured: not measured, limit: 1.236, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.max (line step)", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 1.236, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.max (line step)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 1.236, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "iq.max (no load)", corner: tt, view: extracted, measured: not measured, limit: 0.0002, margin: n/a, issue: 20, attempts: [],
     reason: "reduced post-layout netlist: RPD VIN VINi 0 (the pass-device drain fit stopped at its bound) turns I(VIN) into round-off: not a measurement"}
  - {block: ldo_nmos_db, figure: "iq.max (no load)", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 0.0002, margin: n/a, issue: 20, attempts: [],
     reason: "reduced post-layout netlist: RPD VIN VINi 0 (the pass-device drain fit stopped at its bound) turns I(VIN) into round-off: not a measurement"}
  - {block: ldo_nmos_db, figure: "iq.max (no load)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 0.0002, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run A at ff/-40 C not run: it needs the 0.25 ns step (issue 19), over 3 h of CPU here"}
  - {block: ldo_nmos_db, figure: "iq.max (20 mA)", corner: tt, view: extracted, measured: not measured, limit: 0.0002, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "iq.max (20 mA)", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 0.0002, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "iq.max (20 mA)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 0.0002, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "load_step.undershoot_max", corner: ss_hot_vmin, view: extracted, measured: 0.0637005, limit: 0.06, margin: -0.0037005, issue: 21,
     attempts: [{what: "clock generator redrawn compact, G / H / VREF shielded in the top channel, C-only extraction (postlayout.md)", figure: 0.0637, commit: 4112a40}],
     reason: "after extraction the boosted phases are lower (clk_gen 1.78-1.81 VIN) and the gate follows the 2 -> 20 mA edge more slowly"}
  - {block: ldo_nmos_db, figure: "load_step.undershoot_max", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 0.06, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run A at ff/-40 C not run: it needs the 0.25 ns step (issue 19), over 3 h of CPU here"}
  - {block: ldo_nmos_db, figure: "load_step.settle_max (rise)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 1e-06, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run A at ff/-40 C not run: it needs the 0.25 ns step (issue 19), over 3 h of CPU here"}
  - {block: ldo_nmos_db, figure: "load_step.settle_max (fall)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 1e-06, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run A at ff/-40 C not run: it needs the 0.25 ns step (issue 19), over 3 h of CPU here"}
  - {block: ldo_nmos_db, figure: "psrr.at_10k_min", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 40, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist; held at VIN 1.35 V since issue 35"}
  - {block: ldo_nmos_db, figure: "psrr.at_1M_min", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 20, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist; held at VIN 1.35 V since issue 35"}
  - {block: ldo_nmos_db, figure: "psrr.at_10k_min", corner: tt, view: extracted, measured: not measured, limit: 40, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "psrr.at_10k_min", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 40, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "psrr.at_1M_min", corner: tt, view: extracted, measured: not measured, limit: 20, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "psrr.at_1M_min", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 20, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "clock_ripple.max (no load)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 0.005, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run A at ff/-40 C not run: it needs the 0.25 ns step (issue 19), over 3 h of CPU here"}
  - {block: ldo_nmos_db, figure: "clock_ripple.max (20 mA)", corner: tt, view: extracted, measured: not measured, limit: 0.005, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "clock_ripple.max (20 mA)", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 0.005, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "clock_ripple.max (20 mA)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 0.005, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "startup.max (no load)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 0.0001, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run A at ff/-40 C not run: it needs the 0.25 ns step (issue 19), over 3 h of CPU here"}
  - {block: ldo_nmos_db, figure: "startup.max (20 mA)", corner: tt, view: extracted, measured: not measured, limit: 0.0001, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "startup.max (20 mA)", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 0.0001, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "startup.max (20 mA)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 0.0001, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vgate_max.max (run A)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 3.3, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run A at ff/-40 C not run: it needs the 0.25 ns step (issue 19), over 3 h of CPU here"}
  - {block: ldo_nmos_db, figure: "vgate_max.max (run B)", corner: tt, view: extracted, measured: not measured, limit: 3.3, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vgate_max.max (run B)", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 3.3, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vgate_max.max (run B)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 3.3, margin: n/a, issue: 20, attempts: [],
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  # ---- items of the brief not built (spec/brief_items.yaml, igalo/manifest.py; issue 35)
  - {block: brief, figure: lab.09.reference, corner: all, view: brief, measured: not measured, limit: null, margin: n/a,
     issue: 29, attempts: [],
     reason: "the Lab 9 top-level bench (the SRAM's read and write bursts as the regulator's load, a 100 MHz logic aggressor on VIN) is not built: no hidden reference"}
  - {block: brief, figure: lab.09.template, corner: all, view: brief, measured: not measured, limit: null, margin: n/a,
     issue: 30, attempts: [], reason: "Lab 9 has no student template (no reference to cut it from)"}
  - {block: brief, figure: lab.09.grader, corner: all, view: brief, measured: not measured, limit: null, margin: n/a,
     issue: 30, attempts: [], reason: "Lab 9 has no grader"}
  - {block: brief, figure: lab.09.faults, corner: all, view: brief, measured: not measured, limit: null, margin: n/a,
     issue: 30, attempts: [], reason: "Lab 9 has no planted wrong solution"}
  - {block: brief, figure: fault.miller_cap_open, corner: all, view: brief, measured: not measured, limit: null,
     margin: n/a, issue: none, attempts: [],
     analysis: "CF (VOUT to O1) is Miller compensation too, around the second stage and the follower: with CC alone opened the loop still follows the 100 ns edge, so no design that keeps CF can fail the load step on this fault; a design without CF would be weaker to make a fault show",
     reason: "the brief's 'Miller capacitor opened' fails phase margin only: Lab 2's bench with CC opened (grading.run_fault('02', miller_cap_open) without its scope, at c6a3578) gave PM 15.5-16.5 deg at no load but undershoot 29.1 / 41.2 / 21.6 mV and settling 103 / 106 / 101 ns at tt / ss / ff, inside 60 mV and 1 us; miller_network_open (CC and CF opened) fails both and stands beside it"}
  - {block: brief, figure: fault.bitline_short, corner: all, view: brief, measured: not measured, limit: null, margin: n/a,
     issue: 37, attempts: [],
     reason: "the shorted bitline pair is drawn by a switch in the layout generator (fault=short_bl0, tests/test_lab07.py), not planted as a patch on a copy in labs/07_sram_macro/faults"}
  - {block: brief, figure: ci.short_form.schematic, corner: all, view: brief, measured: not measured, limit: null,
     margin: n/a, issue: 42, attempts: [],
     reason: "CI's Lab 4 short form (CI_SCOPE) runs clocked run A at tt and ss only and clocked run B (PSRR, line step, 20 mA ripple, Iq and start-up) at no corner"}
  - {block: brief, figure: ci.short_form.extracted, corner: all, view: brief, measured: not measured, limit: null,
     margin: n/a, issue: 42, attempts: [],
     reason: "CI re-simulates the extraction on the quasi-static benches only (tests/test_postlayout.py): iq, load_step, psrr, clock_ripple and startup come from the committed postlayout.md, not from a run of CI"}
  - {block: brief, figure: ci.drc_lvs, corner: all, view: brief, measured: not measured, limit: null, margin: n/a,
     issue: 23, attempts: [],
     reason: "CI runs the kit's DRC and LVS on ea_miller and a 16 x 2 SRAM only; ldo_pass, clk_gen, clk_booster, sc_shifter and the whole regulator are signed off by make layout alone"}
  - {block: brief, figure: ci.time, corner: all, view: brief, measured: 2579, limit: 3600, margin: n/a, issue: 23,
     attempts: [{what: "JOBS from nproc without OMP_NUM_THREADS, every ngspice run on one thread (issue 18)", figure: 3992, commit: 3cb515f}],
     reason: "the last recorded clean-clone CI on 2 cores (0fcc72f, taskset -c 0,1, spec/ci_time.yaml) took 42 min 59 s, but without the short form of both clocked runs at three corners (schematic and extracted) and DRC/LVS of every layout: the brief times CI with all of it"}
