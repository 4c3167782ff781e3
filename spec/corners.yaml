# Named corners and corner sets. Each corner pairs one section of each kit corner file
# (cornerMOSlv.lib, cornerMOShv.lib, cornerRES.lib, cornerCAP.lib) with a temperature and an input voltage.
# The short set runs in CI; the long set runs from `make` targets (see README).
corners:
  tt:            {mos: tt, res: typ, cap: typ, temp: 27,  vin: 1.50, note: "typical"}
  ss_hot_vmin:   {mos: ss, res: wcs, cap: wcs, temp: 125, vin: 1.35, note: "slow devices, hot, lowest input"}
  ff_cold_vmax:  {mos: ff, res: bcs, cap: bcs, temp: -40, vin: 1.65, note: "fast devices, cold, highest input"}
  ss_cold_vmin:  {mos: ss, res: wcs, cap: wcs, temp: -40, vin: 1.35, note: "slow devices, cold, lowest input"}
  ff_hot_vmax:   {mos: ff, res: bcs, cap: bcs, temp: 125, vin: 1.65, note: "fast devices, hot, highest input"}
  sf_hot_vmin:   {mos: sf, res: typ, cap: typ, temp: 125, vin: 1.35, note: "slow n / fast p, hot, lowest input"}
  fs_cold_vmax:  {mos: fs, res: typ, cap: typ, temp: -40, vin: 1.65, note: "fast n / slow p, cold, highest input"}
sets:
  short: [tt, ss_hot_vmin, ff_cold_vmax]
  long:  [tt, ss_hot_vmin, ff_cold_vmax, ss_cold_vmin, ff_hot_vmax, sf_hot_vmin, fs_cold_vmax]
monte_carlo:
  # Fixed seeds: run k uses seed base_seed + k. CI runs `runs_ci`; `make mc` runs `runs_long`.
  base_seed: 1000
  runs_ci: 30
  runs_long: 200
