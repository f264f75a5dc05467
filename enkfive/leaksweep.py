"""Standby leakage of one bitcell5t against channel length at ff_hot."""

import argparse
import csv
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from enkfive.measure import worst
from enkfive.waves import MeasureError, finite as _finite

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "sweeps" / "r4_leakage.sp"
FOLDER = ROOT / "build" / "r4"
KIT = "ihp-sg13g2"

VDD = 1.32
LENGTHS = (0.13, 0.20, 0.30, 0.40, 0.50)
SWEEPS = ("pullup", "nmos")

# Cells 1 and 3 of the deck hold 1 (node A high), cells 2 and 4 hold 0.
STATE_OF_CELL = {1: 1, 2: 0, 3: 1, 4: 0}


@dataclass(frozen=True)
class Cell:
    plot: str
    sweep: str
    length_pullup: float
    length_pulldown: float
    length_access: float
    cell: int
    v_source: float
    v_a: float
    v_b: float
    i_vdd: float
    i_source: float
    i_bl: float
    i_wl: float
    i_vss: float

    @property
    def state(self):
        return STATE_OF_CELL[self.cell]

    @property
    def figure(self):
        return cell_figure(self.i_vdd, self.i_source, self.i_bl)

    @property
    def rail(self):
        return abs(self.i_vdd) + abs(self.i_bl)


@dataclass(frozen=True)
class Point:
    sweep: str
    length_pullup: float
    length_pulldown: float
    length_access: float
    v_source: float
    held_one: Cell
    held_zero: Cell

    @property
    def worse(self):
        state, _ = worse_state({"1": self.held_one.figure, "0": self.held_zero.figure})
        return self.held_one if state == "1" else self.held_zero

    @property
    def rail(self):
        return max(self.held_one.rail, self.held_zero.rail)


def cell_figure(i_vdd, i_source, i_bl):
    """Per-bit leakage, every terminal counted by magnitude so that none cancels."""
    total = 0.0
    for label, value in (("I(VDD)", i_vdd), ("I(sources)", i_source), ("I(BL)", i_bl)):
        total += abs(_finite(value, label))
    return total


def worse_state(figures):
    """(state, figure) of the state with the larger leakage."""
    return worst(figures, "max")


def check_holds(cell, vdd=VDD):
    """Raise unless node A and node B show the state that the cell was set to."""
    high, low = (cell.v_a, cell.v_b) if cell.state == 1 else (cell.v_b, cell.v_a)
    if high - low < 0.5 * vdd:
        raise MeasureError(f"{_label(cell)}: A at {cell.v_a:.3f} V and B at {cell.v_b:.3f} V "
                           f"do not hold a {cell.state}")
    return high - low


def parse_output(text):
    """Cells from the r4 lines that the deck echoes, one per line."""
    cells = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "r4":
            continue

        # r4 PLOT SWEEP LP LN LA cell N VSRC VA VB IVDD ISRC IBL IWL IVSS
        if len(fields) != 16 or fields[6] != "cell":
            raise MeasureError(f"ngspice output line {number}: expected 16 fields with 'cell' "
                               f"seventh, got {line.strip()!r}")
        plot, sweep = fields[1:3]
        if sweep not in SWEEPS:
            raise MeasureError(f"ngspice output line {number}: unknown sweep {sweep!r}")
        try:
            cell_number = int(fields[7])
        except ValueError:
            raise MeasureError(f"ngspice output line {number}: cell {fields[7]!r} is not a number") from None
        if cell_number not in STATE_OF_CELL:
            raise MeasureError(f"ngspice output line {number}: no cell {cell_number} in the deck")
        numbers = [_finite(value, f"ngspice output line {number}") for value in fields[3:6] + fields[8:]]
        cells.append(Cell(plot, sweep, *numbers[:3], cell_number, *numbers[3:]))
    return cells


def group(cells):
    """Points of the sweep, both states of each, with every expected point present."""
    by_key = {}
    plots = {}
    for cell in cells:
        lengths = (cell.sweep, cell.length_pullup, cell.length_pulldown, cell.length_access)
        if plots.setdefault(cell.plot, lengths) != lengths:
            raise MeasureError(f"{_label(cell)}: plot {cell.plot} also holds another point, "
                               "an operating point failed")
        key = (cell.sweep, cell.length_pullup, cell.length_pulldown, cell.length_access,
               round(cell.v_source, 6), cell.state)
        if key in by_key:
            raise MeasureError(f"{_label(cell)}: reported twice")
        by_key[key] = cell

    # every expected point
    points = []
    sources = sorted({key[4] for key in by_key}, reverse=True)
    if len(sources) != 2:
        raise MeasureError(f"ngspice output: expected two source levels, found {sources}")
    for sweep in SWEEPS:
        for length in LENGTHS:
            lengths = (length, 0.13, 0.13) if sweep == "pullup" else (0.5, length, length)
            for source in sources:
                pair = [by_key.get((sweep, *lengths, source, state)) for state in (1, 0)]
                if None in pair:
                    raise MeasureError(f"ngspice output: no result for the {sweep} sweep at "
                                       f"{length:.2f} um, sources at {source:.2f} V")
                points.append(Point(sweep, *lengths, source, *pair))

    if len(by_key) != 2 * len(points):
        raise MeasureError(f"ngspice output: {len(by_key) - 2 * len(points)} cells outside the sweep")
    return points


def spiceinit(folder, pdk_root):
    """Kit .spiceinit with one thread, written into the run folder."""
    source = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = source.read_text()
    except OSError:
        raise MeasureError(f"{source}: kit .spiceinit not found, check PDK_ROOT") from None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")


def run_deck(deck, folder, command=("ngspice", "-b")):
    """Run the deck in folder and return its standard output."""
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such deck")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([*command, str(deck)], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"{command[0]} cannot be run ({error.strerror})") from None
    (Path(folder) / f"{deck.stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise MeasureError(f"ngspice exited with {result.returncode} on {deck.name}: " + " | ".join(tail))
    return result.stdout


def write_csv(path, points):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sweep", "length_pullup_um", "length_pulldown_um", "length_access_um",
                         "v_source", "state", "v_a", "v_b", "i_vdd_pa", "i_source_pa", "i_bl_pa",
                         "i_wl_pa", "i_vss_pa", "figure_pa", "worse"])
        for point in points:
            for cell in (point.held_one, point.held_zero):
                writer.writerow([
                    point.sweep, f"{point.length_pullup:.2f}", f"{point.length_pulldown:.2f}",
                    f"{point.length_access:.2f}", f"{point.v_source:.2f}", cell.state,
                    f"{cell.v_a:.4f}", f"{cell.v_b:.4f}",
                    *(f"{value * 1e12:.2f}" for value in (cell.i_vdd, cell.i_source, cell.i_bl,
                                                           cell.i_wl, cell.i_vss, cell.figure)),
                    int(cell is point.worse),
                ])


def table(points):
    head = ("sweep", "P L", "N L", "VL", "1: I(VDD)", "I(VL)", "I(BL)", "0: I(VDD)", "I(VL)",
            "I(BL)", "figure", "state", "rail")
    units = ("", "um", "um", "V", "pA", "pA", "pA", "pA", "pA", "pA", "pA", "", "pA")
    widths = (7, 5, 5, 5, 10, 8, 7, 10, 8, 7, 8, 6, 8)
    rows = [head, units]
    for point in points:
        one, zero = point.held_one, point.held_zero
        rows.append((point.sweep, f"{point.length_pullup:.2f}", f"{point.length_pulldown:.2f}",
                     f"{point.v_source:.2f}", *(_pa(value) for value in (one.i_vdd, one.i_source, one.i_bl)),
                     *(_pa(value) for value in (zero.i_vdd, zero.i_source, zero.i_bl)),
                     _pa(point.worse.figure), str(point.worse.state), _pa(point.rail)))
    lines = []
    for row in rows:
        cells = [row[0].ljust(widths[0])]
        cells += [field.rjust(width) for field, width in zip(row[1:], widths[1:])]
        lines.append("".join(cells))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        spiceinit(args.folder, args.pdk_root)
        before = os.times()
        text = run_deck(args.deck, args.folder, (args.ngspice, "-b"))
        after = os.times()
        cpu = after.children_user - before.children_user + after.children_system - before.children_system

        cells = parse_output(text)
        for cell in cells:
            check_holds(cell)
        points = group(cells)
    except MeasureError as error:
        print(f"leaksweep: {error}", file=sys.stderr)
        return 1

    write_csv(args.folder / "leakage.csv", points)
    print(table(points))
    print(f"\nff_hot, {VDD} V, 85 C, schematic devices. figure = I(VDD) + |I(sources)| + |I(BL)| "
          "of the worse state, rail = I(VDD) + |I(BL)|")
    print(f"ngspice CPU {cpu:.2f} s, written {args.folder / 'leakage.csv'}")
    return 0


def _label(cell):
    return (f"{cell.sweep} sweep, P {cell.length_pullup:.2f} N {cell.length_pulldown:.2f} um, "
            f"sources at {cell.v_source:.2f} V, cell {cell.cell}")


def _pa(current):
    return f"{current * 1e12:.1f}"


if __name__ == "__main__":
    sys.exit(main())
