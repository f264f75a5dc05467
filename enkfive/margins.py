"""Inverter threshold, cell noise margin and spread statistics."""

import math

import numpy as np

from enkfive.measure import crossings
from enkfive.waves import MeasureError, _array, _axis, _values


def trip_point(vin, vout):
    """Input level of a DC sweep where the output equals the input."""
    vin = _axis(vin, "trip point", "vin")
    vout = _values(vout, vin, "trip point: vout")
    points = crossings(vin, vout - vin, 0.0, "either", name="trip point")
    if points.size != 1:
        raise MeasureError(f"trip point: vout crosses vin {points.size} times, expected once")
    return float(points[0])


def butterfly_snm(x_sweep, y_of_x, y_sweep, x_of_y):
    """Static noise margin from two inverting transfer curves in one x-y plane.

    Curve one is y_of_x over x_sweep, curve two is x_of_y over y_sweep. Returns
    (snm, lobe_a, lobe_b), where lobe_a is the largest square in the eye where curve
    one lies above and right of curve two (the upper-left eye of a bistable pair) and
    lobe_b the one in the opposite eye. Only the span between the outermost
    intersections counts, so a pair that meets once gives zeros.
    """
    x_sweep = _axis(x_sweep, "butterfly", "x_sweep")
    y_of_x = _values(y_of_x, x_sweep, "butterfly: y_of_x")
    y_sweep = _axis(y_sweep, "butterfly", "y_sweep")
    x_of_y = _values(x_of_y, y_sweep, "butterfly: x_of_y")

    # rotated frame
    u_one, w_one = _rotate(x_sweep, y_of_x)
    u_two, w_two = _rotate(x_of_y, y_sweep)
    u_two, w_two = u_two[::-1], w_two[::-1]
    for label, u in (("y_of_x", u_one), ("x_of_y", u_two)):
        if np.any(np.diff(u) <= 0):
            raise MeasureError(f"butterfly: {label} has a slope of +1 or more, it is not an inverting curve")

    # difference along the diagonal
    low = max(u_one[0], u_two[0])
    high = min(u_one[-1], u_two[-1])
    if not low < high:
        raise MeasureError("butterfly: the two curves do not overlap along the diagonal")
    u = np.unique(np.concatenate((u_one, u_two, [low, high])))
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, u_one, w_one) - np.interp(u, u_two, w_two)

    # Curves that meet at a rail would lose that intersection to rounding, so a gap
    # below a nanovolt per volt of plotted span counts as zero.
    span = np.ptp(np.concatenate((x_sweep, y_of_x, y_sweep, x_of_y)))
    gap[np.abs(gap) <= 1e-9 * span] = 0.0

    # outermost intersections
    touching = u[gap == 0]
    sign = np.sign(gap)
    change = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    crossing = u[change] + gap[change] / (gap[change] - gap[change + 1]) * (u[change + 1] - u[change])
    intersections = np.concatenate((touching, crossing))
    if intersections.size == 0:
        raise MeasureError("butterfly: the two curves do not intersect within their sweeps")

    # largest square per eye
    between = (u > intersections.min()) & (u < intersections.max())
    lobe_a = _largest(gap[between & (gap > 0)])
    lobe_b = _largest(-gap[between & (gap < 0)])
    return min(lobe_a, lobe_b), lobe_a, lobe_b


def mean_minus_3sigma(values):
    """Sample mean less three sample standard deviations."""
    data = _array(values, "mean minus 3 sigma")
    if data.size < 2:
        raise MeasureError(f"mean minus 3 sigma: needs at least two values, got {data.size}")
    return float(data.mean() - 3.0 * data.std(ddof=1))


def _rotate(x, y):
    return (x - y) / math.sqrt(2.0), (x + y) / math.sqrt(2.0)


def _largest(diagonals):
    if diagonals.size == 0:
        return 0.0
    return float(diagonals.max() / math.sqrt(2.0))
