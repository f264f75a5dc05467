import numpy as np
import pytest

from enkfive.measure import (average, bits, count_bit_errors, cross, crossings, delay, extreme,
                             integral, value_at, worst)
from enkfive.waves import MeasureError

T = np.arange(9.0)
PULSE = np.array([0, 0, 1, 1, 1, 1, 0, 0, 0.0])
RAMP = T.copy()


def test_crossings_by_edge():
    v = np.array([0, 1, 1, 0, 0.0])
    assert crossings(T[:5], v, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(T[:5], v, 0.25, "fall") == pytest.approx([2.75])
    assert crossings(T[:5], v, 0.25, "either") == pytest.approx([0.25, 2.75])


def test_crossings_on_a_sample():
    assert crossings(T[:3], [0, 0.5, 1], 0.5, "either") == pytest.approx([1.0])
    assert crossings(T[:3], [0, 0.5, 0], 0.5, "either").size == 0


@pytest.mark.parametrize("t, v, edge, message", [
    (T, PULSE[:8], "rise", "8 values against 9"),
    (T, np.where(T == 3, np.nan, PULSE), "rise", "index 3 is not finite"),
    (T[::-1], PULSE, "rise", "not strictly increasing"),
    (T, PULSE, "up", "edge 'up'"),
])
def test_crossings_reject(t, v, edge, message):
    with pytest.raises(MeasureError, match=message):
        crossings(t, v, 0.5, edge, name="wl")


def test_cross_window_and_order():
    v = np.array([0, 1, 0, 1, 0.0])
    t = T[:5]
    assert cross(t, v, 0.5, "rise") == pytest.approx(0.5)
    assert cross(t, v, 0.5, "rise", which="last") == pytest.approx(2.5)
    assert cross(t, v, 0.5, "rise", after=1) == pytest.approx(2.5)
    assert cross(t, v, 0.5, "rise", before=2, which="last") == pytest.approx(0.5)
    assert cross(t, v, 0.5, "fall") == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="q: no rise crossing of 0.5 after 3"):
        cross(t, v, 0.5, "rise", after=3, name="q")
    with pytest.raises(MeasureError, match="which"):
        cross(t, v, 0.5, "rise", which="middle")


def test_delay_edges_and_levels():
    b = np.array([1, 1, 1, 0, 0, 1, 1, 1, 1.0])
    assert delay(T, PULSE, 0.5, "rise", b, 0.5, "fall") == pytest.approx(1.0)
    assert delay(T, PULSE, 0.5, "rise", b, 0.25, "fall") == pytest.approx(1.25)
    assert delay(T, PULSE, 0.5, "rise", b, 0.5, "rise") == pytest.approx(3.0)
    assert delay(T, b, 0.5, "fall", PULSE, 0.5, "fall") == pytest.approx(3.0)
    with pytest.raises(MeasureError, match="q: no rise crossing of 0.5 after 5.5"):
        delay(T, PULSE, 0.5, "fall", b, 0.5, "rise", b_name="q")


def test_delay_settle():
    a = np.array([0, 1, 1, 1, 1, 1, 1, 1, 1.0])
    b = np.array([0, 0, 1, 0, 0, 1, 1, 1, 1.0])
    assert delay(T, a, 0.5, "rise", b, 0.5, "rise") == pytest.approx(1.0)
    assert delay(T, a, 0.5, "rise", b, 0.5, "rise", before=8, settle=True) == pytest.approx(4.0)
    with pytest.raises(MeasureError, match="needs a before time"):
        delay(T, a, 0.5, "rise", b, 0.5, "rise", settle=True)
    with pytest.raises(MeasureError, match="no rise crossing"):
        delay(T, a, 0.5, "rise", b, 0.5, "rise", before=1.0, settle=True)


def test_value_at():
    assert value_at(T, 2 * RAMP, 2.25) == pytest.approx(4.5)
    for at in (-0.1, 8.5):
        with pytest.raises(MeasureError, match="bl: time .* lies outside"):
            value_at(T, RAMP, at, name="bl")


def test_extreme_picks_the_larger_peak_in_either_order():
    first = np.array([0, 1.0, 0, 0, 1.5, 0, 0, 0, 0])
    second = np.array([0, 1.5, 0, 0, 1.0, 0, 0, 0, 0])
    assert extreme(T, first, 0, 8) == pytest.approx((4, 1.5))
    assert extreme(T, second, 0, 8) == pytest.approx((1, 1.5))
    assert extreme(T, -first, 0, 8, "min") == pytest.approx((4, -1.5))
    assert extreme(T, -second, 0, 8, "min") == pytest.approx((1, -1.5))


def test_extreme_window_ends():
    assert extreme(T, RAMP, 0.25, 2.5, "max") == pytest.approx((2.5, 2.5))
    assert extreme(T, RAMP, 0.25, 2.5, "min") == pytest.approx((0.25, 0.25))
    with pytest.raises(MeasureError, match="outside"):
        extreme(T, RAMP, 1, 9)
    with pytest.raises(MeasureError, match="kind"):
        extreme(T, RAMP, 1, 2, "peak")


def test_integral_and_average():
    assert integral(T, RAMP, 0, 2) == pytest.approx(2.0)
    assert integral(T, RAMP, 0.5, 1.5) == pytest.approx(1.0)
    assert integral(T, np.full(9, 2.0), 1, 3) == pytest.approx(4.0)
    assert average(T, RAMP, 0, 2) == pytest.approx(1.0)
    assert average(T, RAMP, 1, 3.5) == pytest.approx(2.25)
    with pytest.raises(MeasureError, match="empty"):
        average(T, RAMP, 2, 2)


def test_bits_order_and_undecided():
    high, low = np.full(9, 1.2), np.zeros(9)
    assert bits(T, [high, high, low, low], 4, 0.6, 0.1) == 0b0011
    assert bits(T, [low, low, high, high], 4, 0.6, 0.1) == 0b1100
    undecided = np.full(9, 0.65)
    with pytest.raises(MeasureError, match="q2: 0.65 at 4 is within 0.1 .* undecided"):
        bits(T, [high, low, undecided], 4, 0.6, 0.1, names=["q0", "q1", "q2"])
    with pytest.raises(MeasureError, match="no signals"):
        bits(T, [], 4, 0.6, 0.1)
    with pytest.raises(MeasureError, match="negative"):
        bits(T, [high], 4, 0.6, -0.1)


def test_worst_in_either_order():
    assert worst({"a": 1.0, "b": 3.0, "c": 2.0}) == ("b", 3.0)
    assert worst({"c": 2.0, "b": 3.0, "a": 1.0}) == ("b", 3.0)
    assert worst({"a": 1.0, "b": 3.0, "c": -2.0}, "min") == ("c", -2.0)
    assert worst({"c": -2.0, "b": 3.0, "a": 1.0}, "min") == ("c", -2.0)
    with pytest.raises(MeasureError, match="no items"):
        worst({})
    with pytest.raises(MeasureError, match="item 'b'.*NaN"):
        worst({"a": 1.0, "b": float("nan")})


@pytest.mark.parametrize("expected, observed, width, errors", [
    (0x00FF, 0x00F0, 16, 4),
    (0x8000, 0x0001, 16, 2),
    (0x0000, 0xFFFF, 16, 16),
    (0x1234, 0x1234, 16, 0),
    (0x0F, 0x0E, 4, 1),
])
def test_count_bit_errors(expected, observed, width, errors):
    assert count_bit_errors(expected, observed, width) == errors


@pytest.mark.parametrize("expected, observed, width", [
    (0x10000, 0, 16), (-1, 0, 16), (0x10, 0, 4), (1.0, 1, 16), (1, 1, 0),
])
def test_count_bit_errors_rejects(expected, observed, width):
    with pytest.raises(MeasureError):
        count_bit_errors(expected, observed, width)
