# 16x16 SRAM macro (Lab 7): supply per corner, bench timing, pattern set and limits. Graders read every limit here.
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
  t_max: 200.0e-12   # largest internal step (ngspice otherwise caps it at t_step: 17000 points for 64 cycles)
  c_load: 10.0e-15    # on each Q
patterns: [zeros, ones, checker, checker_inv, march_c-]
short:               # CI form: every row, two columns, the short corner set (see igalo/sram.py for the reason)
  cols: 2
  # checkerboard and its inverse read every cell as 0 and as 1 next to neighbours holding the opposite value
  # (stuck-at, read disturb, row decoding); March C- (160 cycles) runs in the long form only: 64 cycles take
  # about 1 min per corner with two columns
  patterns: [checker, checker_inv]
limits:
  failing_bits: {max: 0}
  t_read:  {max: 1.5e-9, note: "CLK rise to Q, 60 % of the 2.5 ns high phase: the output must settle before CLK falls"}
  t_write: {max: 1.5e-9, note: "CLK rise to the cell node crossing VDD/2, same budget"}
