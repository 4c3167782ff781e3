"""Lab 8: turn the bitcell benches' raw curves into figures. Three functions, each called by the grader on
curves it simulated (igalo/sram_char.py draws them) and on made-up curves whose answer is known.

  largest_square(vin, qb, q)       static noise margin of a butterfly, V
  trip_level(t, drive, q, qb, t0, t1)   the drive level (BL or WL, V) at which the cell flips, or NaN
  retention_voltage(vdd, hold)     the data-retention voltage from hold SNM over a VDD grid, V (NaN: below it)

The butterfly of a cell with its loop cut: both inverters see the same swept input vin; qb(vin) is the first
inverter's output and q(vin) the second's. Drawn in the plane x = q, y = qb: curve A is (vin, qb(vin)),
curve B is (q(vin), vin).
"""
import numpy as np


def _upper_left_lobe(vin, qb, q):
    """Side of the largest square in the lobe above-left of the metastable point, or 0 when there is none."""
    # BEGIN SOLUTION
    f = lambda x: np.interp(x, vin, qb)       # curve A: y = f(x)
    g = lambda y: np.interp(y, vin, q)        # curve B: x = g(y)
    xs = np.linspace(vin[0], vin[-1], 2001)
    right_of_b = xs - g(f(xs))                # > 0 where A's point lies right of B
    idx = np.nonzero(np.diff(np.sign(right_of_b)) != 0)[0]
    if not len(idx):
        return 0.0
    xm = xs[idx[len(idx) // 2]]               # the middle crossing: the metastable point
    ym = f(xm)
    # the lobe lies in x <= xm, y >= ym (both curves fall monotonically from the metastable point); a square's
    # lower-left corner sits on B, its upper-right corner must stay under A
    y0 = np.linspace(ym, vin[-1], 400)[:, None]
    x0 = g(y0)
    s = np.linspace(0.0, vin[-1] - vin[0], 1201)[None, :]
    fits = (f(x0 + s) >= y0 + s) & (x0 + s <= xm)
    # the largest s of each corner for which every smaller s fits (the fitting s form one run from 0)
    run = np.cumprod(fits, axis=1)
    best = (run * s).max(axis=1)
    return float(best.max())
    # END SOLUTION


def largest_square(vin, qb, q):
    """Static noise margin: the side of the largest square that fits in each of the butterfly's two lobes,
    the smaller of the two (V). A cell with one stable state has no pair of lobes: 0."""
    vin, qb, q = (np.asarray(a, dtype=float) for a in (vin, qb, q))
    # BEGIN SOLUTION
    # the lower-right lobe is the upper-left lobe of the butterfly mirrored about y = x (A and B swap)
    return min(_upper_left_lobe(vin, qb, q), _upper_left_lobe(vin, q, qb))
    # END SOLUTION


def trip_level(t, drive, q, qb, t0, t1):
    """The value of `drive` (a bitline or word line ramp) at the first instant in [t0, t1] where q and qb cross,
    linearly interpolated between samples; NaN when they do not cross."""
    t, drive, q, qb = (np.asarray(a, dtype=float) for a in (t, drive, q, qb))
    # BEGIN SOLUTION
    k = np.nonzero((t >= t0) & (t <= t1))[0]
    diff = q[k] - qb[k]
    flips = np.nonzero(diff[:-1] * diff[1:] <= 0)[0]
    if not len(flips):
        return float("nan")
    i = k[flips[0]]
    w = 0.0 if diff[flips[0]] == diff[flips[0] + 1] else diff[flips[0]] / (diff[flips[0]] - diff[flips[0] + 1])
    return float(drive[i] + w * (drive[i + 1] - drive[i]))
    # END SOLUTION


def retention_voltage(vdd, hold):
    """The data-retention voltage on a VDD grid: going down from the highest VDD, the last grid point before the
    hold SNM first reaches 0. NaN when the SNM is positive down to the bottom of the grid; inf when it is not
    positive even at the top."""
    vdd, hold = np.asarray(vdd, dtype=float), np.asarray(hold, dtype=float)
    # BEGIN SOLUTION
    holds = sorted(zip(vdd, hold), reverse=True)
    for k, (v, snm) in enumerate(holds):
        if snm <= 0.0:
            return float(holds[k - 1][0]) if k else float("inf")
    return float("nan")
    # END SOLUTION
