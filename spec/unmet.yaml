# Figures not yet met: the one list (issue 17). One row per (block, figure, corner, view) that a sign-off check
# fails or did not measure. measured / limit / margin in SI units (`not measured` where no value exists); limit
# as spec/ says (model rows: the model's tolerance, igalo/ldo_model.py); reason: one line; issue: the open issue
# that closes it. `make test` holds every run's verdicts against this list both ways (igalo/unmet.py) and prints
# it last; `make release` refuses while it holds a row.
rows:
  - {block: ldo_nmos_db, figure: area.max, corner: all, view: layout, measured: 6.15962e-08, limit: 6.0e-08,
     margin: -1.59622e-09, issue: 22,
     reason: "GDS bounding box 215.59 x 285.71 um: the router's Metal3/Metal4 channels and the clock generator's height over the MIM plates and pass device (0.0317 mm2)"}
  - {block: ldo_nmos_db, figure: model.vout_full, corner: ff_cold_vmax, view: model, measured: not measured,
     limit: 0.002, margin: n/a, issue: 19,
     reason: "no transistor-level run B at ff/-40 C in model/transistor_results.json (make model-ref RUN=1, then make model)"}
  - {block: ldo_nmos_db, figure: model.iq_full, corner: ff_cold_vmax, view: model, measured: not measured,
     limit: 0.05, margin: n/a, issue: 19,
     reason: "no transistor-level run B at ff/-40 C in model/transistor_results.json (make model-ref RUN=1, then make model)"}
  - {block: ldo_nmos_db, figure: model.psrr_10k, corner: ff_cold_vmax, view: model, measured: not measured,
     limit: 3.0, margin: n/a, issue: 19,
     reason: "no transistor-level run B at ff/-40 C in model/transistor_results.json (make model-ref RUN=1, then make model)"}
  - {block: ldo_nmos_db, figure: model.psrr_1M, corner: ff_cold_vmax, view: model, measured: not measured,
     limit: 3.0, margin: n/a, issue: 19,
     reason: "no transistor-level run B at ff/-40 C in model/transistor_results.json (make model-ref RUN=1, then make model)"}
  - {block: ldo_nmos_db, figure: model.ripple_full, corner: ff_cold_vmax, view: model, measured: not measured,
     limit: 0.25, margin: n/a, issue: 19,
     reason: "no transistor-level run B at ff/-40 C in model/transistor_results.json (make model-ref RUN=1, then make model)"}
  - {block: clk_gen, figure: boosted_high, corner: ff_cold_vmax, view: extracted, measured: 1.78118, limit: 1.8,
     margin: -0.01882, issue: 21,
     reason: "booster outputs carry their extracted wiring: the lowest boosted phase reaches 1.78 VIN at ff/-40 C (schematic 1.85); C2 or the driver to be resized (eq. 13)"}
  - {block: sram16x16, figure: wire_rc, corner: all, view: extracted, measured: not measured, limit: null, margin: n/a,
     issue: 27, reason: "the macro's extraction carries device junctions only: no wire resistance or capacitance (Magic R/C extraction not set up)"}
  - {block: sram16x16, figure: pattern_long, corner: tt, view: schematic, measured: not measured, limit: 0, margin: n/a,
     issue: 27, reason: "the long form with the column mux (all patterns, March C- over 32 addresses) has no committed run (make sram-long)"}
  - {block: sram16x16, figure: pattern_long, corner: ss_hot_vmin, view: schematic, measured: not measured, limit: 0,
     margin: n/a, issue: 27, reason: "the long form with the column mux has never run at ss (make sram-long)"}
  - {block: sram16x16, figure: pattern_long, corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 0,
     margin: n/a, issue: 27, reason: "the long form with the column mux has never run at ff (make sram-long)"}
  - {block: sram16x16, figure: pattern_long, corner: tt, view: extracted, measured: not measured, limit: 0, margin: n/a,
     issue: 27, reason: "the long form on the whole extracted macro with the mux has no committed run (make sram-long after make sram-layout)"}
  - {block: sram16x16, figure: pattern_long, corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 0,
     margin: n/a, issue: 27, reason: "the long form on the whole extracted macro has never run at ss"}
  - {block: sram16x16, figure: pattern_long, corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 0,
     margin: n/a, issue: 27, reason: "the long form on the whole extracted macro has never run at ff"}
  - {block: ldo_nmos_db, figure: "vout.min (no load, clocked)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 1.164, margin: n/a, issue: 19,
     reason: "clocked run A at ff/-40 C stops at 1 ns ('timestep too small'); its 0.25 ns fallback needs over 3 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.max (no load, clocked)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 1.236, margin: n/a, issue: 19,
     reason: "clocked run A at ff/-40 C stops at 1 ns ('timestep too small'); its 0.25 ns fallback needs over 3 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.min (20 mA, clocked)", corner: tt, view: schematic, measured: not measured, limit: 1.164, margin: n/a, issue: 19,
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.min (20 mA, clocked)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 1.164, margin: n/a, issue: 19,
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.max (20 mA, clocked)", corner: tt, view: schematic, measured: not measured, limit: 1.236, margin: n/a, issue: 19,
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.max (20 mA, clocked)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 1.236, margin: n/a, issue: 19,
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.min (line step)", corner: tt, view: schematic, measured: not measured, limit: 1.164, margin: n/a, issue: 19,
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.min (line step)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 1.164, margin: n/a, issue: 19,
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.max (line step)", corner: tt, view: schematic, measured: not measured, limit: 1.236, margin: n/a, issue: 19,
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.max (line step)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 1.236, margin: n/a, issue: 19,
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "iq.max (no load)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 0.0002, margin: n/a, issue: 19,
     reason: "clocked run A at ff/-40 C stops at 1 ns ('timestep too small'); its 0.25 ns fallback needs over 3 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "iq.max (20 mA)", corner: tt, view: schematic, measured: not measured, limit: 0.0002, margin: n/a, issue: 19,
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "iq.max (20 mA)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 0.0002, margin: n/a, issue: 19,
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "load_step.undershoot_max", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 0.06, margin: n/a, issue: 19,
     reason: "clocked run A at ff/-40 C stops at 1 ns ('timestep too small'); its 0.25 ns fallback needs over 3 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "load_step.settle_max (rise)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 1e-06, margin: n/a, issue: 19,
     reason: "clocked run A at ff/-40 C stops at 1 ns ('timestep too small'); its 0.25 ns fallback needs over 3 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "load_step.settle_max (fall)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 1e-06, margin: n/a, issue: 19,
     reason: "clocked run A at ff/-40 C stops at 1 ns ('timestep too small'); its 0.25 ns fallback needs over 3 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "psrr.at_10k_min", corner: tt, view: schematic, measured: not measured, limit: 40, margin: n/a, issue: 19,
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "psrr.at_10k_min", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 40, margin: n/a, issue: 19,
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "psrr.at_1M_min", corner: tt, view: schematic, measured: not measured, limit: 20, margin: n/a, issue: 19,
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "psrr.at_1M_min", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 20, margin: n/a, issue: 19,
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "clock_ripple.max (no load)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 0.005, margin: n/a, issue: 19,
     reason: "clocked run A at ff/-40 C stops at 1 ns ('timestep too small'); its 0.25 ns fallback needs over 3 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "clock_ripple.max (20 mA)", corner: tt, view: schematic, measured: not measured, limit: 0.005, margin: n/a, issue: 19,
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "clock_ripple.max (20 mA)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 0.005, margin: n/a, issue: 19,
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "startup.max (no load)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 0.0001, margin: n/a, issue: 19,
     reason: "clocked run A at ff/-40 C stops at 1 ns ('timestep too small'); its 0.25 ns fallback needs over 3 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "startup.max (20 mA)", corner: tt, view: schematic, measured: not measured, limit: 0.0001, margin: n/a, issue: 19,
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "startup.max (20 mA)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 0.0001, margin: n/a, issue: 19,
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "vgate_max.max (run A)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 3.3, margin: n/a, issue: 19,
     reason: "clocked run A at ff/-40 C stops at 1 ns ('timestep too small'); its 0.25 ns fallback needs over 3 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "vgate_max.max (run B)", corner: tt, view: schematic, measured: not measured, limit: 3.3, margin: n/a, issue: 19,
     reason: "clocked run B at tt: one half stopped at 1 ns ('timestep too small'); the 0.25 ns fallback needs over 5 h of CPU here: not run in this generation"}
  - {block: ldo_nmos_db, figure: "vgate_max.max (run B)", corner: ff_cold_vmax, view: schematic, measured: not measured, limit: 3.3, margin: n/a, issue: 19,
     reason: "clocked run B at ff/-40 C needs the 0.25 ns step in both halves (over 5 h of CPU here): not run in this generation"}
  - {block: ldo_nmos_db, figure: "vout.min (no load, clocked)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 1.164, margin: n/a, issue: 20,
     reason: "post-layout clocked run A at ff/-40 C not run: it needs the 0.25 ns step (issue 19), over 3 h of CPU here"}
  - {block: ldo_nmos_db, figure: "vout.max (no load, clocked)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 1.236, margin: n/a, issue: 20,
     reason: "post-layout clocked run A at ff/-40 C not run: it needs the 0.25 ns step (issue 19), over 3 h of CPU here"}
  - {block: ldo_nmos_db, figure: "vout.min (20 mA, clocked)", corner: tt, view: extracted, measured: not measured, limit: 1.164, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.min (20 mA, clocked)", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 1.164, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.min (20 mA, clocked)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 1.164, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.max (20 mA, clocked)", corner: tt, view: extracted, measured: not measured, limit: 1.236, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.max (20 mA, clocked)", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 1.236, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.max (20 mA, clocked)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 1.236, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.min (line step)", corner: tt, view: extracted, measured: not measured, limit: 1.164, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.min (line step)", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 1.164, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.min (line step)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 1.164, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.max (line step)", corner: tt, view: extracted, measured: not measured, limit: 1.236, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.max (line step)", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 1.236, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vout.max (line step)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 1.236, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "iq.max (no load)", corner: tt, view: extracted, measured: not measured, limit: 0.0002, margin: n/a, issue: 20,
     reason: "reduced post-layout netlist: RPD VIN VINi 0 (the pass-device drain fit stopped at its bound) turns I(VIN) into round-off: not a measurement"}
  - {block: ldo_nmos_db, figure: "iq.max (no load)", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 0.0002, margin: n/a, issue: 20,
     reason: "reduced post-layout netlist: RPD VIN VINi 0 (the pass-device drain fit stopped at its bound) turns I(VIN) into round-off: not a measurement"}
  - {block: ldo_nmos_db, figure: "iq.max (no load)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 0.0002, margin: n/a, issue: 20,
     reason: "post-layout clocked run A at ff/-40 C not run: it needs the 0.25 ns step (issue 19), over 3 h of CPU here"}
  - {block: ldo_nmos_db, figure: "iq.max (20 mA)", corner: tt, view: extracted, measured: not measured, limit: 0.0002, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "iq.max (20 mA)", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 0.0002, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "iq.max (20 mA)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 0.0002, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "load_step.undershoot_max", corner: ss_hot_vmin, view: extracted, measured: 0.0636828, limit: 0.06, margin: -0.0036828, issue: 21,
     reason: "after extraction the boosted phases are lower (clk_gen 1.78-1.81 VIN) and the gate follows the 2 -> 20 mA edge more slowly"}
  - {block: ldo_nmos_db, figure: "load_step.undershoot_max", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 0.06, margin: n/a, issue: 20,
     reason: "post-layout clocked run A at ff/-40 C not run: it needs the 0.25 ns step (issue 19), over 3 h of CPU here"}
  - {block: ldo_nmos_db, figure: "load_step.settle_max (rise)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 1e-06, margin: n/a, issue: 20,
     reason: "post-layout clocked run A at ff/-40 C not run: it needs the 0.25 ns step (issue 19), over 3 h of CPU here"}
  - {block: ldo_nmos_db, figure: "load_step.settle_max (fall)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 1e-06, margin: n/a, issue: 20,
     reason: "post-layout clocked run A at ff/-40 C not run: it needs the 0.25 ns step (issue 19), over 3 h of CPU here"}
  - {block: ldo_nmos_db, figure: "psrr.at_10k_min", corner: tt, view: extracted, measured: not measured, limit: 40, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "psrr.at_10k_min", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 40, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "psrr.at_1M_min", corner: tt, view: extracted, measured: not measured, limit: 20, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "psrr.at_1M_min", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 20, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "clock_ripple.max (no load)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 0.005, margin: n/a, issue: 20,
     reason: "post-layout clocked run A at ff/-40 C not run: it needs the 0.25 ns step (issue 19), over 3 h of CPU here"}
  - {block: ldo_nmos_db, figure: "clock_ripple.max (20 mA)", corner: tt, view: extracted, measured: not measured, limit: 0.005, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "clock_ripple.max (20 mA)", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 0.005, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "clock_ripple.max (20 mA)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 0.005, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "startup.max (no load)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 0.0001, margin: n/a, issue: 20,
     reason: "post-layout clocked run A at ff/-40 C not run: it needs the 0.25 ns step (issue 19), over 3 h of CPU here"}
  - {block: ldo_nmos_db, figure: "startup.max (20 mA)", corner: tt, view: extracted, measured: not measured, limit: 0.0001, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "startup.max (20 mA)", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 0.0001, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "startup.max (20 mA)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 0.0001, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vgate_max.max (run A)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 3.3, margin: n/a, issue: 20,
     reason: "post-layout clocked run A at ff/-40 C not run: it needs the 0.25 ns step (issue 19), over 3 h of CPU here"}
  - {block: ldo_nmos_db, figure: "vgate_max.max (run B)", corner: tt, view: extracted, measured: not measured, limit: 3.3, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vgate_max.max (run B)", corner: ss_hot_vmin, view: extracted, measured: not measured, limit: 3.3, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
  - {block: ldo_nmos_db, figure: "vgate_max.max (run B)", corner: ff_cold_vmax, view: extracted, measured: not measured, limit: 3.3, margin: n/a, issue: 20,
     reason: "post-layout clocked run B (20 mA: PSRR, ripple, Iq, line step) never run on the extracted netlist"}
