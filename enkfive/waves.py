"""Waveforms and sweep tables read from ngspice wrdata files."""

import math
from collections.abc import Mapping
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def finite(value, label):
    """value as a finite float, or MeasureError naming label."""
    if isinstance(value, bool):
        raise MeasureError(f"{label}: {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{label}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{label}: {value!r} is not finite")
    return number


class _Columns:
    def __init__(self, axis, signals, source, axis_name):
        self.source = str(source)
        if not isinstance(signals, Mapping):
            raise MeasureError(f"{self.source}: signals must map names to arrays")
        self._axis = _axis(axis, self.source, axis_name)
        self._signals = {}
        for name, values in signals.items():
            self._signals[name] = _values(values, self._axis, f"{self.source}: {name}")

    @property
    def names(self):
        return tuple(self._signals)

    def __contains__(self, name):
        return name in self._signals

    def __getitem__(self, name):
        try:
            return self._signals[name]
        except KeyError:
            have = ", ".join(self._signals)
            raise MeasureError(f"{self.source}: no signal {name!r}, it holds {have}") from None


class Waveform(_Columns):
    """Time axis and named signals of one transient run."""

    def __init__(self, time, signals, source="waveform"):
        super().__init__(time, signals, source, "time")

    @property
    def time(self):
        return self._axis

    def window(self, t0, t1):
        """Cut to [t0, t1], with the end points interpolated."""
        names = list(self._signals)
        columns = [self._signals[name] for name in names]
        time, columns = _cut(self._axis, columns, t0, t1, self.source)
        return Waveform(time, dict(zip(names, columns)), self.source)


class Table(_Columns):
    """Sweep variable and named results of one DC sweep."""

    def __init__(self, sweep, signals, source="table"):
        super().__init__(sweep, signals, source, "sweep")

    @property
    def sweep(self):
        return self._axis


def read_wrdata(path, names):
    """Read a transient wrdata file written with wr_singlescale."""
    path, names = _inputs(path, names)
    scale, data, lines, header = _read_columns(path, names)
    if header is not None and header[0].lower() != "time":
        raise MeasureError(f"{path}: scale column is {header[0]!r}, not 'time', "
                           "read a sweep with read_table")

    # ngspice can repeat the last point at a breakpoint, so a row whose time equals
    # the time before it is dropped.
    keep = np.concatenate(([True], np.diff(scale) != 0))
    scale, data, lines = scale[keep], data[keep], lines[keep]

    _check_rising(path, "time", scale, lines)
    return Waveform(scale, dict(zip(names, data.T)), path)


def read_table(path, names):
    """Read a DC sweep wrdata file whose first column is the swept variable."""
    path, names = _inputs(path, names)
    scale, data, lines, _ = _read_columns(path, names)
    _check_rising(path, "sweep", scale, lines)
    return Table(scale, dict(zip(names, data.T)), path)


def read_point(path, names):
    """Read the one row of an operating point written by wrdata, as a dict of floats."""
    path, names = _inputs(path, names)
    _, data, _, _ = _read_columns(path, names)
    if data.shape[0] != 1:
        raise MeasureError(f"{path}: an operating point has one row, found {data.shape[0]}")
    return {name: float(value) for name, value in zip(names, data[0])}


def _inputs(path, names):
    try:
        path = Path(path)
    except TypeError:
        raise MeasureError(f"{path!r} is not a file path") from None
    if isinstance(names, str):
        raise MeasureError(f"{path}: signal names must be a list, not the string {names!r}")
    names = list(names)
    if not names or not all(isinstance(name, str) and name for name in names):
        raise MeasureError(f"{path}: signal names must be a non-empty list of non-empty strings")
    if len({name.lower() for name in names}) != len(names):
        raise MeasureError(f"{path}: signal names repeat in {names}")
    return path, names


def _read_columns(path, names):
    # text rows
    try:
        text = path.read_text(encoding="ascii", errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    numbered = enumerate(text.splitlines(), 1)
    rows = [(number, line.split()) for number, line in numbered if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: file is empty")

    # optional header
    width = len(names) + 1
    header = None
    if not _is_number(rows[0][1][0]):
        header = rows.pop(0)[1]
        _check_header(path, header, names)
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    # columns and numbers
    for number, fields in rows:
        if len(fields) != width:
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, "
                               f"expected {width}{_pair_hint(fields, names)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        _raise_bad_field(path, rows)
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        field = rows[row][1][column]
        raise MeasureError(f"{path}: line {rows[row][0]} column {column + 1} holds {field!r}, "
                           "not a finite number")

    lines = np.array([number for number, _ in rows])
    return data[:, 0], data[:, 1:], lines, header


def _check_header(path, header, names):
    if len(header) != len(names) + 1:
        raise MeasureError(f"{path}: header has {len(header)} columns, "
                           f"expected {len(names) + 1}{_pair_hint(header, names)}")
    written = [field.lower() for field in header[1:]]
    if written != [name.lower() for name in names]:
        raise MeasureError(f"{path}: header names {header[1:]} disagree with the expected {names}")


def _raise_bad_field(path, rows):
    for number, fields in rows:
        for column, field in enumerate(fields, 1):
            if not _is_number(field):
                raise MeasureError(f"{path}: line {number} column {column} holds {field!r}, not a number")
    raise MeasureError(f"{path}: data rows do not convert to numbers")


def _pair_hint(fields, names):
    if len(names) > 1 and len(fields) == 2 * len(names):
        return ", which looks like scale and value pairs written without set wr_singlescale"
    return ""


def _check_rising(path, what, scale, lines):
    step = np.diff(scale)
    if np.any(step <= 0):
        i = int(np.argmax(step <= 0))
        raise MeasureError(f"{path}: {what} is not strictly increasing at line {lines[i + 1]} "
                           f"({scale[i]:g} then {scale[i + 1]:g})")


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _array(values, label):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{label}: values are not numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{label}: expected a one-dimensional array, got shape {array.shape}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{label}: value at index {bad[0]} is not finite")
    return array


def _axis(values, label, what="time"):
    axis = _array(values, f"{label}: {what}")
    if axis.size < 2:
        raise MeasureError(f"{label}: {what} needs at least two points, got {axis.size}")
    step = np.diff(axis)
    if np.any(step <= 0):
        i = int(np.argmax(step <= 0))
        raise MeasureError(f"{label}: {what} is not strictly increasing at index {i + 1} "
                           f"({axis[i]:g} then {axis[i + 1]:g})")
    return axis


def _values(values, axis, label):
    array = _array(values, label)
    if array.shape != axis.shape:
        raise MeasureError(f"{label}: {array.size} values against {axis.size} axis points")
    return array


def _cut(axis, columns, t0, t1, label):
    try:
        t0, t1 = float(t0), float(t1)
    except (TypeError, ValueError):
        raise MeasureError(f"{label}: window bounds {t0!r}, {t1!r} are not numbers") from None
    if not t0 < t1:
        raise MeasureError(f"{label}: window [{t0:g}, {t1:g}] is empty")
    if t0 < axis[0] or t1 > axis[-1]:
        raise MeasureError(f"{label}: window [{t0:g}, {t1:g}] reaches outside the data "
                           f"[{axis[0]:g}, {axis[-1]:g}]")

    inner = (axis > t0) & (axis < t1)
    cut_axis = np.concatenate(([t0], axis[inner], [t1]))
    cut_columns = []
    for column in columns:
        ends = np.interp([t0, t1], axis, column)
        cut_columns.append(np.concatenate(([ends[0]], column[inner], [ends[1]])))
    return cut_axis, cut_columns
