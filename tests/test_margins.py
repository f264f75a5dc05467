import numpy as np
import pytest

from enkfive.margins import butterfly_snm, mean_minus_3sigma, trip_point
from enkfive.waves import MeasureError

# Ideal inverters on a 1 V plane. Curve one falls from y = 1 to 0 as x goes from 0.4
# to 0.5, curve two falls from x = 1 to 0 as y goes from 0.5 to 0.6. The upper-left
# eye holds a square of side 0.4 from (0, 0.6) to (0.4, 1), the lower-right eye one of
# side 0.5 from (0.5, 0) to (1, 0.5).
X_SWEEP = [0.0, 0.4, 0.5, 1.0]
Y_OF_X = [1.0, 1.0, 0.0, 0.0]
Y_SWEEP = [0.0, 0.5, 0.6, 1.0]
X_OF_Y = [1.0, 1.0, 0.0, 0.0]

# tails wider than either eye
TAILED = ([-0.8] + X_SWEEP + [1.8], [1.0] + Y_OF_X + [0.0],
          [-0.8] + Y_SWEEP + [1.8], [1.0] + X_OF_Y + [0.0])

# one crossing near (0.105, 0.974)
MONOSTABLE = ([0.0, 0.4, 0.5, 1.0], [1.0, 0.9, 0.0, 0.0], [0.0, 1.0], [0.3, 0.1])


@pytest.mark.parametrize("curves", [(X_SWEEP, Y_OF_X, Y_SWEEP, X_OF_Y), TAILED])
def test_butterfly_unequal_lobes(curves):
    assert butterfly_snm(*curves) == pytest.approx((0.4, 0.4, 0.5))


def test_butterfly_touch_between_samples():
    # Curve two ends at (0.15, 1) on the flat top of curve one, between two of its
    # samples, where the interpolated gap rounds to a few ulps instead of zero. The
    # upper-left square then runs from (0.15, 0.6) to the slope of curve one.
    side = (0.44 - 0.15) / 1.1
    curves = (X_SWEEP, Y_OF_X, Y_SWEEP, [1.0, 1.0, 0.15, 0.15])
    assert butterfly_snm(*curves) == pytest.approx((side, side, 0.5))


def test_butterfly_swapped_curves_swap_lobes():
    assert butterfly_snm(Y_SWEEP, X_OF_Y, X_SWEEP, Y_OF_X) == pytest.approx((0.4, 0.5, 0.4))
    assert butterfly_snm(*TAILED[2:], *TAILED[:2]) == pytest.approx((0.4, 0.5, 0.4))


def test_butterfly_monostable():
    assert butterfly_snm(*MONOSTABLE) == (0.0, 0.0, 0.0)
    assert butterfly_snm(*MONOSTABLE[2:], *MONOSTABLE[:2]) == (0.0, 0.0, 0.0)


@pytest.mark.parametrize("curves, message", [
    (([0.0, 0.5, 0.4, 1.0], Y_OF_X, Y_SWEEP, X_OF_Y), "x_sweep is not strictly increasing"),
    ((X_SWEEP, Y_OF_X, [], []), "y_sweep needs at least two points"),
    ((X_SWEEP, Y_OF_X[:3], Y_SWEEP, X_OF_Y), "y_of_x: 3 values against 4"),
    ((X_SWEEP, [0.0, 0.0, 1.0, 1.0], Y_SWEEP, X_OF_Y), "not an inverting curve"),
    ((X_SWEEP, Y_OF_X, [0.0, 1.0], [2.0, 1.5]), "do not intersect"),
])
def test_butterfly_rejects(curves, message):
    with pytest.raises(MeasureError, match=message):
        butterfly_snm(*curves)


def test_trip_point():
    vin = np.linspace(0.0, 1.2, 13)
    vout = np.clip(1.2 - 6.0 * (vin - 0.5), 0.0, 1.2)
    assert trip_point(vin, vout) == pytest.approx(0.6)
    assert trip_point(vin, np.clip(1.2 - 6.0 * (vin - 0.3), 0.0, 1.2)) == pytest.approx(3.0 / 7.0)


@pytest.mark.parametrize("vin, vout, message", [
    ([0.0, 0.6, 1.2], [0.1, 0.7, 1.3], "0 times"),
    ([0.0, 0.4, 0.8, 1.2], [0.2, 0.6, 0.6, 1.4], "2 times"),
    ([0.0, 0.8, 0.4, 1.2], [1.2, 1.2, 0.0, 0.0], "vin is not strictly increasing"),
])
def test_trip_point_rejects(vin, vout, message):
    with pytest.raises(MeasureError, match=message):
        trip_point(vin, vout)


def test_mean_minus_3sigma():
    assert mean_minus_3sigma([1.0, 3.0]) == pytest.approx(2.0 - 3.0 * np.sqrt(2.0))
    assert mean_minus_3sigma([5.0, 1.0, 3.0]) == pytest.approx(3.0 - 3.0 * 2.0)
    for values in ([1.0], [1.0, float("nan")]):
        with pytest.raises(MeasureError):
            mean_minus_3sigma(values)
