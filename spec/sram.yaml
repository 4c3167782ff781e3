# 16x16 SRAM macro (Lab 7; 32 words x 8 bits on a 2:1 column mux): supply per corner, bench timing, pattern set
# and limits. Graders read every limit here.
# VDD is the regulator's output domain: 1.2 V nominal, +/-10 % at the extreme corners (the slow corner gets the
# low supply, the fast corner the high one, as the LDO corners pair VIN with the device corner).
vdd: {tt: 1.20, ss_hot_vmin: 1.08, ff_cold_vmax: 1.32, ss_cold_vmin: 1.08, ff_hot_vmax: 1.32,
      sf_hot_vmin: 1.08, fs_cold_vmax: 1.32}
timing:
  t_cycle: 5.0e-9     # one access per cycle (200 MHz), the bench's cycle
  rise: 0.2           # CLK rises at 0.2 T (address, WE, D set at 0 with t_edge)
  fall: 0.7           # CLK falls at 0.7 T: 2.5 ns of word line and sensing
  sample: 0.97        # Q read at 0.97 T (the output latch holds it through precharge)
  t_edge: 50.0e-12
  t_step: 50.0e-12   # print step
  # largest internal step (ngspice otherwise caps it at t_step). Was 200 ps: Lab 8 found a cell on an idle row
  # flipping within one step during a slow CLK ramp at ff/-40 C (a wrong Newton solution, not physics); 50 ps
  # is right there and costs no run time on these benches (the clock edges already force small steps)
  t_max: 50.0e-12
  c_load: 10.0e-15    # on each Q
patterns: [zeros, ones, checker, checker_inv, march_c-]
short:               # CI form: every row, one column pair (both mux inputs, all 32 addresses, one data bit), the
  cols: 2            # short corner set (see igalo/sram.py for the reason)
  # checkerboard and its inverse read every cell as 0 and as 1 next to neighbours holding the opposite value
  # (stuck-at, read disturb, row and column decoding); March C- (320 cycles over the 32 addresses) runs in the
  # long form only: the 128 short cycles took 5-15 min per corner with two columns on a loaded machine (CI
  # grades the reference with the checkerboard alone: tests/test_lab07.py says why)
  patterns: [checker, checker_inv]
limits:
  failing_bits: {max: 0}
  t_read:  {max: 1.5e-9, note: "CLK rise to Q, 60 % of the 2.5 ns high phase: the output must settle before CLK falls"}
  t_write: {max: 1.5e-9, note: "CLK rise to the cell node crossing VDD/2, same budget"}
characterization:    # Lab 8: the bitcell's static benches (igalo/sram_char.py) and the macro's Liberty view (igalo/sram_lib.py)
  # corners x VDD for the cell benches. VDD runs from the regulator's VOUT lower limit (1.164 V, spec/ldo.yaml)
  # upwards to the macro's highest supply, with 1.08 V added below it: Lab 7 times the slow corner at 1.08 V
  # (VDD -10 %), so the cell is shown to hold there too. The sf/fs corners are the ones that move the cell's
  # ratios (weak n / strong p: hardest write; strong n / weak p: highest retention voltage). All seven corners
  # in CI too (a few seconds each with nominal devices): the long MC found the read binding at ff/125 C and the
  # write at ss/-40 C, which the short set of the regulator does not hold.
  corners: [tt, ss_hot_vmin, ff_cold_vmax, ss_cold_vmin, ff_hot_vmax, sf_hot_vmin, fs_cold_vmax]
  corners_long: [tt, ss_hot_vmin, ff_cold_vmax, ss_cold_vmin, ff_hot_vmax, sf_hot_vmin, fs_cold_vmax]
  vdd: [1.08, 1.164, 1.2, 1.236, 1.32]
  # mismatch Monte Carlo (seeds: spec/corners.yaml monte_carlo) at the lowest VDD of the list, where every
  # margin is smallest; CI: these corners; `make mc`: every corner of corners_long with runs_long samples
  mc_corners: [tt, ss_hot_vmin, ff_cold_vmax, ss_cold_vmin, ff_hot_vmax]   # the last two bind (long MC)
  drv_grid: [0.04, 0.30, 0.02]     # hold-SNM VDD grid for the retention voltage (V: from, to, step)
  limits:
    # None of these figures has a target in the brief (it asks for the benches, not for numbers), so each
    # `brief` says so and each limit gives its reason. Corner limits hold at every corner and VDD of the lists
    # above; MC limits hold for mean - 3 sigma (lower bounds) or mean + 3 sigma (upper bounds) of the samples.
    hold_snm:
      brief: "none (butterfly bench asked for, no figure)"
      min: 0.30
      mc_min: 0.25
      reason: >-
        A quarter of VDD (0.27-0.33 V over the VDD list). Hand analysis: a cell of two ideal inverters has
        VDD/2 (0.54-0.66 V); finite gain loses about a fifth (SNM ~ 0.4 VDD ~ 0.43 V at 1.08 V). What the
        cell must reject while holding is supply and ground bounce from the 100 MHz aggressor (tens of mV)
        and coupling from the bitlines: 0.30 V keeps 0.1 V more than half the ideal figure's loss.
    read_snm:
      brief: "none (butterfly bench asked for, no figure)"
      min: 0.15
      mc_min: 0.10
      reason: >-
        Hand analysis (cell ratio 2, design.md): the 0-node rises by dV ~ 0.14 V during a read and the other
        inverter trips near 0.5 V, so the read lobe is of order (0.5 - 0.14)/sqrt2 ~ 0.25 V. 0.15 V at the
        corners; mean - 3 sigma >= 0.10 V over the mismatch MC (30 runs cannot see the 256-cell tail: the long
        MC of `make mc` checks the same bound with 200). A cell ratio below about 0.5 collapses it.
    bl_trip:
      brief: "none (write-trip bench asked for, no figure)"
      min: 0.15
      mc_min: 0.10
      reason: >-
        The bitline level at which the cell flips, worse side. The write driver pulls BL towards 0 V through two
        1 um NMOS in series and leaves tens of mV; 0.15 V (12 % of VDD) at the corners and 0.10 V at mean -
        3 sigma keep the flip well above that. A pull-up PMOS strong against the access device pushes it to 0.
    wl_trip:
      brief: "none (write-trip bench asked for, no figure)"
      max_frac: 0.85
      mc_max_frac: 0.90
      reason: >-
        The word-line level at which the cell flips (BL = 0), worse side, as a fraction of VDD: the word line
        rises to VDD, so 0.85 VDD leaves 0.16-0.20 V of overdrive at the corners, 0.9 VDD at mean + 3 sigma.
    drv:
      brief: "none (the issue asks for the retention voltage beside the regulator's VOUT lower limit)"
      max: 0.30
      reason: >-
        Data-retention voltage: the lowest VDD of drv_grid (20 mV steps, so conservative by up to 20 mV) above
        which the hold SNM stays positive. Hand analysis: a subthreshold inverter
        pair is bistable while its gain exceeds 1, down to a few n kT/q (~0.1 V); mismatch and a skewed corner
        raise it. 0.30 V (nominal devices at every corner, and the worst MC sample) leaves more than 0.85 V to the
        regulator's VOUT lower limit of 1.164 V (spec/ldo.yaml), which the report prints beside it.
liberty:             # Lab 8: the macro's Liberty view (igalo/sram_lib.py, `make sram-lib`)
  corners: [tt, ss_hot_vmin, ff_cold_vmax]   # one .lib each, VDD from `vdd:` above
  clk_slews: [0.05e-9, 0.2e-9, 0.5e-9]      # CLK transition (10-90 %) index of the clock-to-Q tables
  loads: [2.0e-15, 10.0e-15, 40.0e-15]       # Q load index (one measured column each)
  clk_slew: 0.1e-9                            # CLK and data transitions of the setup/hold trials
  data_slew: 0.1e-9
  constraint_load: 10.0e-15
  # largest internal step of the characterization transients. Lab 7's 200 ps let a cell on an idle row flip
  # within one 90-160 ps step during a slow (500 ps) CLK ramp at ff/-40 C (word line off, bitlines at VDD: a
  # wrong Newton solution of a bistable node, not physics); with 50 ps the same deck is right and no slower
  t_max: 50.0e-12
  area_um2: 48836.0  # the whole macro as drawn, 319.7 x 152.8 um (make sram-layout; the array alone is 3871)
