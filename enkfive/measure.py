"""Timing, level and logic measurements on sampled waveforms."""

import math
import operator
from collections.abc import Mapping

import numpy as np

from enkfive.waves import MeasureError, _axis, _cut, _values

EDGES = ("rise", "fall", "either")


def crossings(t, v, level, edge, *, name="signal"):
    """Interpolated times where v crosses level on the given edge."""
    t, v = _signal(t, v, name)
    level = _number(level, f"{name}: level")
    if edge not in EDGES:
        raise MeasureError(f"{name}: edge {edge!r} is not one of {', '.join(EDGES)}")

    # Samples exactly on the level are skipped when pairing signs, so a signal that
    # touches the level and turns back does not cross, and one that rests on it
    # crosses at the first sample that reached it.
    offset = v - level
    off_level = np.flatnonzero(offset != 0)
    sign = np.sign(offset[off_level])
    change = np.flatnonzero(sign[1:] != sign[:-1])
    first = off_level[change]
    second = off_level[change + 1]

    # interpolated crossing times
    adjacent = second == first + 1
    fraction = offset[first] / (offset[first] - offset[second])
    times = np.where(adjacent, t[first] + fraction * (t[second] - t[first]), t[first + 1])

    # edge selection
    rising = sign[change] < 0
    if edge == "rise":
        return times[rising]
    if edge == "fall":
        return times[~rising]
    return times


def cross(t, v, level, edge, after=None, before=None, which="first", *, name="signal"):
    """Time of the first or last crossing inside [after, before]."""
    if which not in ("first", "last"):
        raise MeasureError(f"{name}: which must be 'first' or 'last', not {which!r}")
    times = crossings(t, v, level, edge, name=name)

    low = -math.inf if after is None else _number(after, f"{name}: after")
    high = math.inf if before is None else _number(before, f"{name}: before")
    if low > high:
        raise MeasureError(f"{name}: window ends at {high:g} before it starts at {low:g}")

    inside = times[(times >= low) & (times <= high)]
    if inside.size == 0:
        raise MeasureError(f"{name}: no {edge} crossing of {float(level):g} {_span(after, before)}")
    return float(inside[0] if which == "first" else inside[-1])


def delay(t, a, a_level, a_edge, b, b_level, b_edge, after=None, before=None, settle=False,
          *, a_name="a", b_name="b"):
    """Time from the first crossing of a to the first crossing of b that follows it.

    With settle, the end is the last crossing of b up to before, for outputs that
    glitch before they settle.
    """
    start = cross(t, a, a_level, a_edge, after=after, before=before, name=a_name)
    if not settle:
        return cross(t, b, b_level, b_edge, after=start, before=before, name=b_name) - start

    if before is None:
        raise MeasureError(f"{b_name}: a settled delay needs a before time")
    return cross(t, b, b_level, b_edge, after=start, before=before, which="last", name=b_name) - start


def value_at(t, v, at, *, name="signal"):
    """Linearly interpolated value of v at time at."""
    t, v = _signal(t, v, name)
    at = _number(at, f"{name}: time")
    if not t[0] <= at <= t[-1]:
        raise MeasureError(f"{name}: time {at:g} lies outside the data [{t[0]:g}, {t[-1]:g}]")
    return float(np.interp(at, t, v))


def extreme(t, v, t0, t1, kind="max", *, name="signal"):
    """(time, value) of the maximum or minimum of v in [t0, t1]."""
    if kind not in ("max", "min"):
        raise MeasureError(f"{name}: kind must be 'max' or 'min', not {kind!r}")
    t, v = _signal(t, v, name)
    time, (values,) = _cut(t, [v], t0, t1, name)
    i = int(np.argmax(values) if kind == "max" else np.argmin(values))
    return float(time[i]), float(values[i])


def integral(t, v, t0, t1, *, name="signal"):
    """Trapezoidal integral of v over [t0, t1]."""
    t, v = _signal(t, v, name)
    time, (values,) = _cut(t, [v], t0, t1, name)
    return float(np.trapezoid(values, time))


def average(t, v, t0, t1, *, name="signal"):
    """Time average of v over [t0, t1]."""
    return integral(t, v, t0, t1, name=name) / (float(t1) - float(t0))


def bits(t, signals, at, threshold, band, *, names=None):
    """Integer word whose bit i is set when signals[i] lies above threshold at time at.

    A level within band of the threshold is an undecided bit and raises, so that an
    unresolved output never counts as a correct bit.
    """
    signals = list(signals)
    if not signals:
        raise MeasureError("bits: no signals given")
    names = [f"bit {i}" for i in range(len(signals))] if names is None else list(names)
    if len(names) != len(signals):
        raise MeasureError(f"bits: {len(names)} names for {len(signals)} signals")
    threshold = _number(threshold, "bits: threshold")
    band = _number(band, "bits: band")
    if band < 0:
        raise MeasureError(f"bits: band {band:g} is negative")

    # decide each bit
    word = 0
    for i, (signal, name) in enumerate(zip(signals, names)):
        level = value_at(t, signal, at, name=name)
        if abs(level - threshold) <= band:
            raise MeasureError(f"{name}: {level:.4g} at {float(at):g} is within {band:g} of the "
                               f"threshold {threshold:g}, the bit is undecided")
        if level > threshold:
            word |= 1 << i
    return word


def worst(items, key="max"):
    """(name, value) of the largest or smallest value in a mapping of names to values."""
    if key not in ("max", "min"):
        raise MeasureError(f"worst: key must be 'max' or 'min', not {key!r}")
    if not isinstance(items, Mapping):
        raise MeasureError("worst: items must map names to values")
    if not items:
        raise MeasureError("worst: no items given")

    worst_name, worst_value = None, None
    for name, value in items.items():
        value = _number(value, f"worst: item {name!r}")
        if worst_name is None or (value > worst_value if key == "max" else value < worst_value):
            worst_name, worst_value = name, value
    return worst_name, worst_value


def count_bit_errors(expected, observed, width=16):
    """Number of bits that differ between two words of the given width."""
    width = _integer(width, "width")
    if width < 1:
        raise MeasureError(f"bit errors: width {width} is not positive")
    expected = _integer(expected, "expected word")
    observed = _integer(observed, "observed word")
    for label, word in (("expected", expected), ("observed", observed)):
        if not 0 <= word < 1 << width:
            raise MeasureError(f"bit errors: {label} word {word} does not fit in {width} bits")
    return (expected ^ observed).bit_count()


def _signal(t, v, name):
    t = _axis(t, name)
    return t, _values(v, t, name)


def _number(value, label):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{label}: {value!r} is not a number") from None
    if math.isnan(number):
        raise MeasureError(f"{label}: value is NaN")
    return number


def _integer(value, label):
    try:
        return operator.index(value)
    except TypeError:
        raise MeasureError(f"bit errors: {label} {value!r} is not an integer") from None


def _span(after, before):
    if after is None and before is None:
        return "in the whole record"
    if before is None:
        return f"after {float(after):g}"
    if after is None:
        return f"before {float(before):g}"
    return f"between {float(after):g} and {float(before):g}"
