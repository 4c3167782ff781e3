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
     limit: 0.002, margin: n/a, issue: 17,
     reason: "no transistor-level run B at ff/-40 C in model/transistor_results.json (make model-ref RUN=1, then make model)"}
  - {block: ldo_nmos_db, figure: model.iq_full, corner: ff_cold_vmax, view: model, measured: not measured,
     limit: 0.05, margin: n/a, issue: 17,
     reason: "no transistor-level run B at ff/-40 C in model/transistor_results.json (make model-ref RUN=1, then make model)"}
  - {block: ldo_nmos_db, figure: model.psrr_10k, corner: ff_cold_vmax, view: model, measured: not measured,
     limit: 3.0, margin: n/a, issue: 17,
     reason: "no transistor-level run B at ff/-40 C in model/transistor_results.json (make model-ref RUN=1, then make model)"}
  - {block: ldo_nmos_db, figure: model.psrr_1M, corner: ff_cold_vmax, view: model, measured: not measured,
     limit: 3.0, margin: n/a, issue: 17,
     reason: "no transistor-level run B at ff/-40 C in model/transistor_results.json (make model-ref RUN=1, then make model)"}
  - {block: ldo_nmos_db, figure: model.ripple_full, corner: ff_cold_vmax, view: model, measured: not measured,
     limit: 0.25, margin: n/a, issue: 17,
     reason: "no transistor-level run B at ff/-40 C in model/transistor_results.json (make model-ref RUN=1, then make model)"}
