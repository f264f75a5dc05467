import csv
import sys

import pytest

from enkfive.leaksweep import (LENGTHS, Cell, Point, cell_figure, check_holds, group, main,
                               parse_output, run_deck, spiceinit, worse_state)
from enkfive.waves import MeasureError

LEVELS = {1: (1.32, 0.3), 2: (0.3, 1.32), 3: (1.32, 0.0), 4: (0.0, 1.32)}
SOURCE = {1: 0.3, 2: 0.3, 3: 0.0, 4: 0.0}


def line(sweep, lengths, cell, currents=(285e-12, 282e-12, 2.4e-12, 4.7e-12, 0.1e-12), plot=None):
    v_a, v_b = LEVELS[cell]
    values = " ".join(f"{value:g}" for value in (SOURCE[cell], v_a, v_b, *currents))
    plot = plot or f"op{sweep}{''.join(lengths)}"
    return f"r4 {plot} {sweep} {' '.join(lengths)} cell {cell} {values}"


def sweep_output(skip=None):
    lines = ["Circuit: r4", "No. of Data Rows : 1"]
    for sweep in ("pullup", "nmos"):
        for length in LENGTHS:
            lengths = (f"{length:.2f}", "0.13", "0.13") if sweep == "pullup" else ("0.5", f"{length:.2f}",
                                                                                   f"{length:.2f}")
            for cell in (1, 2, 3, 4):
                if (sweep, length, cell) != skip:
                    lines.append(line(sweep, lengths, cell))
    return "\n".join(lines) + "\n"


def held(state, v_a, v_b, i_vdd=100e-12, i_source=50e-12, i_bl=10e-12):
    return Cell("op1", "pullup", 0.5, 0.13, 0.13, 1 if state == 1 else 2, 0.3, v_a, v_b,
                i_vdd, i_source, i_bl, 0.0, 0.0)


def test_cell_figure_counts_every_terminal():
    assert cell_figure(100e-12, 50e-12, 10e-12) == pytest.approx(160e-12)
    assert cell_figure(100e-12, -50e-12, -10e-12) == pytest.approx(160e-12)


@pytest.mark.parametrize("values", [(None, 1e-12, 1e-12), (1e-12, float("nan"), 1e-12), (1e-12, 1e-12, "x")])
def test_cell_figure_rejects(values):
    with pytest.raises(MeasureError):
        cell_figure(*values)


def test_worse_state_in_both_orders():
    assert worse_state({"1": 569e-12, "0": 567e-12}) == ("1", 569e-12)
    assert worse_state({"0": 567e-12, "1": 569e-12}) == ("1", 569e-12)
    assert worse_state({"1": 1448e-12, "0": 2311e-12}) == ("0", 2311e-12)


def test_point_worse_in_both_orders():
    point = group(parse_output(sweep_output()))[0]
    assert point.held_one.figure == pytest.approx(569.4e-12)

    for larger in (1, 0):
        one = held(1, 1.32, 0.3, i_vdd=300e-12 if larger == 1 else 100e-12)
        zero = held(0, 0.3, 1.32, i_vdd=300e-12 if larger == 0 else 100e-12)
        chosen = Point("pullup", 0.5, 0.13, 0.13, 0.3, one, zero).worse
        assert chosen.state == larger
        assert chosen.figure == pytest.approx(360e-12)


def test_check_holds():
    assert check_holds(held(1, 1.32, 0.3)) == pytest.approx(1.02)
    assert check_holds(held(0, 0.3, 1.32)) == pytest.approx(1.02)
    with pytest.raises(MeasureError, match="do not hold a 1"):
        check_holds(held(1, 0.3, 1.32))
    with pytest.raises(MeasureError, match="do not hold a 0"):
        check_holds(held(0, 0.74, 0.74))


def test_parse_output_reads_every_field():
    cells = parse_output(line("nmos", ("0.5", "0.20", "0.20"), 2, (6.6e-10, 6.5e-10, -2.6e-12, 2.4e-12, 1e-13)))
    assert len(cells) == 1
    cell = cells[0]
    assert (cell.sweep, cell.length_pullup, cell.length_pulldown, cell.length_access) == ("nmos", 0.5, 0.2, 0.2)
    assert cell.plot == "opnmos0.50.200.20"
    assert (cell.cell, cell.state, cell.v_source, cell.v_a, cell.v_b) == (2, 0, 0.3, 0.3, 1.32)
    assert (cell.i_vdd, cell.i_source, cell.i_bl) == (6.6e-10, 6.5e-10, -2.6e-12)
    assert cell.figure == pytest.approx(13.126e-10)
    assert cell.rail == pytest.approx(6.626e-10)


@pytest.mark.parametrize("text, message", [
    (line("pullup", ("0.13", "0.13", "0.13"), 1).replace("2.85e-10", "2.85e-1o"), "is not a number"),
    (line("pullup", ("0.13", "0.13", "0.13"), 1).replace("2.85e-10", "nan"), "not finite"),
    (line("pullup", ("0.13", "0.13", "0.13"), 1).rsplit(" ", 1)[0], "expected 16 fields"),
    (line("pullup", ("0.13", "0.13", "0.13"), 1).replace("cell 1", "cell 7"), "no cell 7"),
    (line("length", ("0.13", "0.13", "0.13"), 1), "unknown sweep"),
    ("r4 op1 pullup 0.13 0.13 0.13 cell 1 0.3 Error: &va: no such variable.", "expected 16 fields"),
])
def test_parse_output_rejects(text, message):
    with pytest.raises(MeasureError, match=message):
        parse_output(text)


def test_group_complete_sweep():
    points = group(parse_output(sweep_output()))
    assert len(points) == 20
    assert [point.length_pullup for point in points[:10:2]] == list(LENGTHS)
    assert [point.length_pulldown for point in points[10::2]] == list(LENGTHS)
    assert {point.v_source for point in points} == {0.3, 0.0}


def test_group_rejects_missing_and_repeated_cells():
    with pytest.raises(MeasureError, match="no result for the nmos sweep at 0.30 um"):
        group(parse_output(sweep_output(skip=("nmos", 0.30, 2))))
    with pytest.raises(MeasureError, match="reported twice"):
        group(parse_output(sweep_output() + line("pullup", ("0.13", "0.13", "0.13"), 1)))
    with pytest.raises(MeasureError):
        group([])


def test_group_rejects_a_stale_plot():
    stale = sweep_output().replace("oppullup0.200.130.13", "oppullup0.130.130.13")
    with pytest.raises(MeasureError, match="plot oppullup0.130.130.13 also holds another point"):
        group(parse_output(stale))


def test_run_deck_fails_on_exit_code(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.end\n")
    with pytest.raises(MeasureError, match="exited with 3"):
        run_deck(deck, tmp_path, (sys.executable, "-c", "import sys; sys.exit(3)"))
    with pytest.raises(MeasureError, match="no such deck"):
        run_deck(tmp_path / "missing.sp", tmp_path, (sys.executable, "-c", "pass"))
    with pytest.raises(MeasureError, match="cannot be run"):
        run_deck(deck, tmp_path, (str(tmp_path / "nokit-ngspice"), "-b"))


def test_spiceinit_needs_the_kit(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        spiceinit(tmp_path / "run", tmp_path / "nokit")


def fake_kit(root):
    folder = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("osdi 'psp103.osdi'\n")
    return root


def test_main_writes_csv(tmp_path, capsys):
    output = tmp_path / "output.txt"
    output.write_text(sweep_output())
    ngspice = tmp_path / "ngspice"
    ngspice.write_text(f"#!{sys.executable}\nimport sys\nsys.stdout.write(open({str(output)!r}).read())\n")
    ngspice.chmod(0o755)
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.end\n")
    folder = tmp_path / "r4"

    assert main(["--deck", str(deck), "--folder", str(folder), "--pdk-root", str(fake_kit(tmp_path / "kit")),
                 "--ngspice", str(ngspice)]) == 0
    assert (folder / ".spiceinit").read_text().endswith("set num_threads=1\n")
    with open(folder / "leakage.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 40
    assert rows[0]["figure_pa"] == "569.40"
    assert "569.4" in capsys.readouterr().out


def test_main_fails_on_garbled_output(tmp_path, capsys):
    output = tmp_path / "output.txt"
    output.write_text(sweep_output().replace("2.85e-10", "garbled", 1))
    ngspice = tmp_path / "ngspice"
    ngspice.write_text(f"#!{sys.executable}\nimport sys\nsys.stdout.write(open({str(output)!r}).read())\n")
    ngspice.chmod(0o755)
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.end\n")

    assert main(["--deck", str(deck), "--folder", str(tmp_path / "r4"),
                 "--pdk-root", str(fake_kit(tmp_path / "kit")), "--ngspice", str(ngspice)]) == 1
    assert "not a number" in capsys.readouterr().err
