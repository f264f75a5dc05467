"""Cell, bitline and RGND decoupling sizing."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from enkfive.measure import worst
from enkfive.waves import MeasureError, finite as _finite

KIT = "ihp-sg13g2"
GRID = 0.005

RATIO_RANGE = (1.2, 1.5)
BITLINE_LIMIT = 25e-15
READ_CURRENT_BUDGET = 30e-6
DECAP_MINIMUM = 3e-12
CELLS_PER_COLUMN = 16
COLUMNS = 16
SENSE_FRACTION = 0.3
RGND = -0.2

# Plate density when the kit's model files cannot be read, in F/um^2.
CMIM_DENSITY_ASSUMED = 1.5e-15

# Schematic AC runs of bitcell5t: the bitline share is the largest over the bitline
# level at ss_cold (cap_wcs), and the source share is VL1 of a cell holding 0.
CELL_BITLINE_SHARE = 0.81e-15
CELL_SOURCE_SHARE = 3.0e-15

# Precharge, write driver and sense input of colio and sense, an estimate until they are drawn.
COLUMN_LOAD_ESTIMATE = 6e-15


# cell ratio

def cell_ratio(pulldown_width, pulldown_length, access_width, access_length):
    """beta = (W/L of N11) / (W/L of N13)."""
    pulldown = _positive(pulldown_width, "N11 width") / _positive(pulldown_length, "N11 length")
    access = _positive(access_width, "N13 width") / _positive(access_length, "N13 length")
    return pulldown / access


def ratio_in_range(ratio, low=RATIO_RANGE[0], high=RATIO_RANGE[1]):
    return low <= _positive(ratio, "cell ratio") <= high


def pulldown_width(access_width, ratio, access_length=0.13, pulldown_length=0.13):
    """N11 width that gives the target cell ratio against N13."""
    ratio = _positive(ratio, "cell ratio")
    if not ratio_in_range(ratio):
        raise MeasureError(f"cell ratio {ratio:g} lies outside {RATIO_RANGE[0]} to {RATIO_RANGE[1]}")
    access = _positive(access_width, "N13 width") / _positive(access_length, "N13 length")
    return ratio * access * _positive(pulldown_length, "N11 length")


def snap(length, grid=GRID):
    """Nearest multiple of the drawing grid."""
    steps = round(_positive(length, "length") / _positive(grid, "grid"))
    if steps < 1:
        raise MeasureError(f"length {length:g} is below one grid step of {grid:g}")
    return round(steps * grid, 6)


# bitline

def bitline_capacitance(cell_share, column_load, cells=CELLS_PER_COLUMN):
    """Cells on the bitline times their share, plus the column circuits."""
    return _count(cells, "cells") * _positive(cell_share, "cell share") + _nonnegative(column_load, "column load")


def worst_bitline(cell_shares, column_load, cells=CELLS_PER_COLUMN):
    """(case, capacitance) of the largest cell share in a mapping of cases to shares."""
    for case, share in _mapping(cell_shares, "cell shares").items():
        _positive(share, f"cell share {case!r}")
    case, share = worst(cell_shares, "max")
    return case, bitline_capacitance(share, column_load, cells)


def sense_swing(vdd, fraction=SENSE_FRACTION):
    """Bitline fall from VDD to the sense trip."""
    fraction = _positive(fraction, "sense fraction")
    if fraction >= 1:
        raise MeasureError(f"sense fraction {fraction:g} is not below 1")
    return fraction * _positive(vdd, "VDD")


def read_current(capacitance, swing, time):
    """Cell current that moves the bitline by swing within time, I = C dV / t."""
    return _positive(capacitance, "bitline capacitance") * _positive(swing, "swing") / _positive(time, "time")


def fall_time(capacitance, swing, current):
    """Time a cell current takes to move the bitline by swing."""
    return _positive(capacitance, "bitline capacitance") * _positive(swing, "swing") / _positive(current, "current")


# RGND decoupling

def phase_one_charge(bitline_capacitance, bitline_swing, source_capacitance=0.0, source_swing=0.0,
                     columns=COLUMNS):
    """Charge into RGND in read phase one, from every bitline and the row's VL1 line."""
    bitlines = _count(columns, "columns") * _positive(bitline_capacitance, "bitline capacitance") \
        * _positive(bitline_swing, "bitline swing")
    source = _nonnegative(source_capacitance, "source capacitance") * _nonnegative(source_swing, "source swing")
    return bitlines + source


def rgnd_droop(charge, capacitance):
    """RGND step when the charge lands on the decoupling alone, dV = Q / C."""
    return _positive(charge, "charge") / _positive(capacitance, "decoupling capacitance")


def decap_for_droop(charge, droop):
    """Decoupling that keeps the RGND step at droop."""
    return _positive(charge, "charge") / _positive(droop, "droop")


def largest_droop(charges, capacitance):
    """(case, droop) of the largest charge in a mapping of cases to charges."""
    droops = {case: rgnd_droop(charge, capacitance)
              for case, charge in _mapping(charges, "charges").items()}
    return worst(droops, "max")


# cap_cmim

def read_cmim_density(path, corner="cap_typ"):
    """cap_carea of one corner section of the kit's cornerCAP.lib, in F/um^2."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    section = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl", text,
                        re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if section is None:
        raise MeasureError(f"{path}: no section {corner}")
    match = re.search(r"^\.param\s+cap_carea\s*=\s*(.+?)\s*$", section.group(1),
                      re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise MeasureError(f"{path}: section {corner} sets no cap_carea")

    # The corners scale the typical value, for example 0.9*1.5E-15.
    density = 1.0
    for factor in match.group(1).split("*"):
        try:
            density *= float(factor.strip())
        except ValueError:
            raise MeasureError(f"{path}: cap_carea of {corner} is {match.group(1)!r}, "
                               "not a product of numbers") from None
    return _positive(density, f"{path}: cap_carea of {corner}")


def kit_cmim_density(pdk_root, corners=("cap_typ", "cap_bcs", "cap_wcs")):
    """(corner, density, source) of the lowest plate density over the corners.

    Falls back to CMIM_DENSITY_ASSUMED when the kit's file is absent, and says so.
    """
    path = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"
    if not path.is_file():
        return "cap_typ", CMIM_DENSITY_ASSUMED, f"assumed, {path} not found"
    densities = {corner: read_cmim_density(path, corner) for corner in corners}
    corner, density = worst(densities, "min")
    return corner, density, str(path)


def cmim_area(capacitance, density):
    """Plate area in um^2 for a capacitance, perimeter neglected."""
    return _positive(capacitance, "capacitance") / _positive(density, "cmim density")


def cmim_capacitance(width, length, density, perimeter_density=0.0):
    """Capacitance of one plate of width by length um, with its edge."""
    width = _positive(width, "plate width")
    length = _positive(length, "plate length")
    edge = 2.0 * (width + length) * _nonnegative(perimeter_density, "perimeter density")
    return width * length * _positive(density, "cmim density") + edge


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--access-width", type=float, default=0.22, help="N13 width, um")
    parser.add_argument("--access-length", type=float, default=0.13, help="N13 length, um")
    parser.add_argument("--pulldown-length", type=float, default=0.13, help="N11 length, um")
    parser.add_argument("--ratio", type=float, default=1.36, help="target cell ratio")
    parser.add_argument("--column-load", type=float, default=COLUMN_LOAD_ESTIMATE, help="F")
    parser.add_argument("--phase-one", type=float, default=0.5e-9, help="t_p1, s")
    parser.add_argument("--decap", type=float, default=3.5e-12, help="RGND decoupling, F")
    parser.add_argument("--droop", type=float, default=0.04, help="RGND droop target, V")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)

    try:
        lines, passed = report(args)
    except MeasureError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


def report(args):
    vdd_slow, vdd_fast = 1.08, 1.32

    # sizes
    width = snap(pulldown_width(args.access_width, args.ratio, args.access_length, args.pulldown_length))
    ratio = cell_ratio(width, args.pulldown_length, args.access_width, args.access_length)

    # bitline and read current at ss_cold
    bitline = bitline_capacitance(CELL_BITLINE_SHARE, args.column_load)
    swing = sense_swing(vdd_slow)
    needed = read_current(BITLINE_LIMIT, swing, args.phase_one)
    shortest = fall_time(BITLINE_LIMIT, swing, READ_CURRENT_BUDGET)

    # RGND charge, to the sense trip at ss_cold and all the way to RGND at ff_hot
    source = CELLS_PER_COLUMN * CELL_SOURCE_SHARE
    charges = {
        "ss_cold, bitlines to the sense trip": phase_one_charge(BITLINE_LIMIT, swing, source, -RGND),
        "ff_hot, bitlines to RGND": phase_one_charge(BITLINE_LIMIT, vdd_fast - RGND, source, -RGND),
    }
    decap = _positive(args.decap, "decoupling capacitance")
    case, droop = largest_droop(charges, decap)
    trip_charge = charges["ss_cold, bitlines to the sense trip"]
    trip_droop = rgnd_droop(trip_charge, decap)

    # plate area at the lowest density
    corner, density, source_file = kit_cmim_density(args.pdk_root)
    area = cmim_area(decap, density)

    checks = [
        ("cell ratio N11/N13", f"{ratio:.3f}", f"{RATIO_RANGE[0]} to {RATIO_RANGE[1]}", ratio_in_range(ratio)),
        ("bitline capacitance", f"{bitline * 1e15:.1f} fF", f"<= {BITLINE_LIMIT * 1e15:.0f} fF",
         bitline <= BITLINE_LIMIT),
        (f"read current for t_p1 {args.phase_one * 1e9:.2f} ns", f"{needed * 1e6:.1f} uA",
         f"<= {READ_CURRENT_BUDGET * 1e6:.0f} uA budget", needed <= READ_CURRENT_BUDGET),
        ("RGND decoupling", f"{decap * 1e12:.2f} pF", f">= {DECAP_MINIMUM * 1e12:.0f} pF",
         decap >= DECAP_MINIMUM),
        ("RGND droop, trip case", f"{trip_droop * 1e3:.1f} mV", f"<= {args.droop * 1e3:.0f} mV target",
         trip_droop <= args.droop),
    ]

    lines = [
        "Cell sizes, W/L in um",
        "  P11 P12  0.15/0.50",
        f"  N11 N12  {width:.3f}/{args.pulldown_length:.2f}  (ratio {args.ratio} on the {GRID} um grid)",
        f"  N13      {args.access_width:.3f}/{args.access_length:.2f}",
        "",
        "Bitline, ss_cold",
        f"  {CELLS_PER_COLUMN} cells x {CELL_BITLINE_SHARE * 1e15:.2f} fF + column {args.column_load * 1e15:.1f} fF (estimate)"
        f" = {bitline * 1e15:.1f} fF",
        f"  sense swing {swing:.3f} V, 30 uA moves {BITLINE_LIMIT * 1e15:.0f} fF through it in "
        f"{shortest * 1e9:.3f} ns",
        "",
        f"RGND charge of one read phase one, {BITLINE_LIMIT * 1e15:.0f} fF bitlines, VL1 {source * 1e15:.0f} fF",
    ]
    for name, charge in charges.items():
        lines.append(f"  {name:<36} {charge * 1e15:6.1f} fC, {rgnd_droop(charge, decap) * 1e3:5.1f} mV "
                     f"on {decap * 1e12:.2f} pF")
    lines += [
        f"  largest step {droop * 1e3:.1f} mV ({case}), before the 50 ohm feed recharges",
        f"  {decap_for_droop(trip_charge, args.droop) * 1e12:.2f} pF holds the trip case to "
        f"{args.droop * 1e3:.0f} mV",
        "",
        f"cap_cmim at {density * 1e15:.3f} fF/um^2 ({corner}, {source_file})",
        f"  {decap * 1e12:.2f} pF needs {area:.0f} um^2, a square of {math.sqrt(area):.1f} um",
        "",
        "Checks",
    ]
    for name, value, limit, passed in checks:
        lines.append(f"  {name:<34} {value:>10}  {limit:<22} {'pass' if passed else 'FAIL'}")
    return lines, all(passed for *_, passed in checks)


def _positive(value, label):
    number = _finite(value, label)
    if number <= 0:
        raise MeasureError(f"{label}: {number:g} is not positive")
    return number


def _nonnegative(value, label):
    number = _finite(value, label)
    if number < 0:
        raise MeasureError(f"{label}: {number:g} is negative")
    return number


def _count(value, label):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise MeasureError(f"{label}: {value!r} is not a positive whole number")
    return value


def _mapping(items, label):
    if not isinstance(items, dict) or not items:
        raise MeasureError(f"{label}: expected a non-empty mapping of cases to values")
    return items


if __name__ == "__main__":
    sys.exit(main())
