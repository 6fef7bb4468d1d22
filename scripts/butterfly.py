#!/usr/bin/env python3
# ----------------------------------------------------------------------
# butterfly.py   largest-square SNM of a forced-node butterfly
# ----------------------------------------------------------------------

import numpy as np


class ButterflyError(Exception):
    pass


def _along_diagonals(x, y, tolerance):
    """x as a function of c = y - x, for a curve along which c is monotonic."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise ButterflyError("a curve needs at least three points of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ButterflyError("a curve holds a value that is not finite")
    c = y - x
    # Simulated curves wobble by solver noise, so a small step back is allowed
    trend = np.sign(c[-1] - c[0]) * c
    if trend[-1] == trend[0] or np.max(np.maximum.accumulate(trend) - trend) > tolerance:
        raise ButterflyError("y - x must change monotonically along a curve")
    order = np.argsort(c, kind="stable")
    return c[order], x[order]


def largest_squares(q_in, qb_out, qb_in, q_out, points=4001, tolerance=0.005):
    """Sides of the largest squares in the two lobes of a butterfly.

    The first curve is the inverter driving qb, swept at q; the second is the
    inverter driving q, swept at qb. Returns (lobe holding q low, lobe holding
    q high). A lobe that does not exist gives zero or less. Each curve may
    step back along its diagonal by up to tolerance volts.
    """
    c_first, x_first = _along_diagonals(q_in, qb_out, tolerance)
    c_second, x_second = _along_diagonals(q_out, qb_in, tolerance)
    low, high = max(c_first[0], c_second[0]), min(c_first[-1], c_second[-1])
    if low >= high:
        raise ButterflyError("the two curves share no diagonal")
    c = np.linspace(low, high, points)
    # Opposite corners of a square lie on one diagonal, so its side is the
    # x distance between the curves there. The sign tells the lobes apart.
    side = np.interp(c, c_second, x_second) - np.interp(c, c_first, x_first)
    return float(np.max(-side)), float(np.max(side))
