import math

import pytest

from enkfive.sizing import (bitline_capacitance, cell_ratio, cmim_area, cmim_capacitance,
                            decap_for_droop, fall_time, kit_cmim_density, largest_droop, main,
                            phase_one_charge, pulldown_width, ratio_in_range, read_cmim_density,
                            read_current, rgnd_droop, sense_swing, snap, worst_bitline)
from enkfive.waves import MeasureError

CORNER_CAP = """\
.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_bcs
.param cap_carea = 0.9*1.5E-15
.ENDL cap_bcs

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.ENDL cap_wcs
"""


def test_cell_ratio_of_the_cell():
    assert cell_ratio(0.30, 0.13, 0.22, 0.13) == pytest.approx(1.3636, abs=1e-4)
    assert cell_ratio(0.30, 0.26, 0.22, 0.13) == pytest.approx(0.6818, abs=1e-4)
    assert ratio_in_range(cell_ratio(0.30, 0.13, 0.22, 0.13))
    assert not ratio_in_range(cell_ratio(0.22, 0.13, 0.30, 0.13))
    assert not ratio_in_range(1.6)


def test_pulldown_width_from_ratio():
    assert pulldown_width(0.22, 1.36) == pytest.approx(0.2992)
    assert pulldown_width(0.22, 1.25, access_length=0.13, pulldown_length=0.26) == pytest.approx(0.55)
    assert snap(pulldown_width(0.22, 1.36)) == pytest.approx(0.300)


@pytest.mark.parametrize("ratio", [1.1, 1.6, 0.0, -1.3])
def test_pulldown_width_rejects_ratio(ratio):
    with pytest.raises(MeasureError):
        pulldown_width(0.22, ratio)


def test_bitline_capacitance():
    assert bitline_capacitance(0.8e-15, 6e-15) == pytest.approx(18.8e-15)
    assert bitline_capacitance(1e-15, 0, cells=4) == pytest.approx(4e-15)


def test_worst_bitline_in_both_orders():
    for shares in ({"tt": 0.71e-15, "ss_cold": 0.81e-15}, {"ss_cold": 0.81e-15, "tt": 0.71e-15}):
        case, capacitance = worst_bitline(shares, 6e-15)
        assert case == "ss_cold"
        assert capacitance == pytest.approx(18.96e-15)


def test_read_current_known_answer():
    assert read_current(25e-15, 0.36, 1e-9) == pytest.approx(9e-6)
    assert read_current(25e-15, sense_swing(1.08), 0.5e-9) == pytest.approx(16.2e-6)
    assert fall_time(25e-15, 0.324, 30e-6) == pytest.approx(0.27e-9)
    assert sense_swing(1.2) == pytest.approx(0.36)


@pytest.mark.parametrize("capacitance, swing, time", [
    (0, 0.36, 1e-9), (-25e-15, 0.36, 1e-9), (25e-15, 0.36, 0), (25e-15, 0.36, -1e-9),
    (25e-15, math.nan, 1e-9), ("25f", 0.36, 1e-9), (None, 0.36, 1e-9),
])
def test_read_current_rejects(capacitance, swing, time):
    with pytest.raises(MeasureError):
        read_current(capacitance, swing, time)


def test_sense_swing_rejects_fraction():
    with pytest.raises(MeasureError):
        sense_swing(1.2, fraction=1.0)


def test_phase_one_charge_and_droop():
    charge = phase_one_charge(25e-15, 0.36)
    assert charge == pytest.approx(144e-15)
    assert phase_one_charge(25e-15, 0.36, 48e-15, 0.2) == pytest.approx(153.6e-15)
    assert rgnd_droop(charge, 3e-12) == pytest.approx(0.048)
    assert decap_for_droop(charge, 0.048) == pytest.approx(3e-12)


@pytest.mark.parametrize("function, args", [
    (rgnd_droop, (144e-15, 0)), (rgnd_droop, (144e-15, -3e-12)), (decap_for_droop, (144e-15, 0)),
    (phase_one_charge, (0, 0.36)), (phase_one_charge, (25e-15, 0.36, -1e-15, 0.2)),
    (phase_one_charge, (25e-15, 0.36, 0, 0, 0)), (bitline_capacitance, (0.8e-15, -1e-15)),
    (cell_ratio, (0.30, 0, 0.22, 0.13)),
])
def test_sizing_rejects(function, args):
    with pytest.raises(MeasureError):
        function(*args)


def test_largest_droop_in_both_orders():
    small, large = ("trip", 139.2e-15), ("full", 617.6e-15)
    for charges in (dict([small, large]), dict([large, small])):
        case, droop = largest_droop(charges, 3e-12)
        assert case == "full"
        assert droop == pytest.approx(0.20587, abs=1e-4)
    with pytest.raises(MeasureError):
        largest_droop({}, 3e-12)


def test_cmim_density_from_corner_file(tmp_path):
    path = tmp_path / "cornerCAP.lib"
    path.write_text(CORNER_CAP)
    assert read_cmim_density(path) == pytest.approx(1.5e-15)
    assert read_cmim_density(path, "cap_bcs") == pytest.approx(1.35e-15)
    assert read_cmim_density(path, "cap_wcs") == pytest.approx(1.65e-15)
    path.write_text(CORNER_CAP.replace("0.9*1.5E-15", "0.9 * 1.5E-15"))
    assert read_cmim_density(path, "cap_bcs") == pytest.approx(1.35e-15)


def test_cmim_density_picks_the_lowest_corner(tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    (folder / "cornerCAP.lib").write_text(CORNER_CAP)
    for corners in (("cap_typ", "cap_bcs", "cap_wcs"), ("cap_wcs", "cap_bcs", "cap_typ")):
        corner, density, _ = kit_cmim_density(tmp_path, corners)
        assert corner == "cap_bcs"
        assert density == pytest.approx(1.35e-15)


def test_cmim_density_assumed_without_kit(tmp_path):
    corner, density, source = kit_cmim_density(tmp_path / "nokit")
    assert density == pytest.approx(1.5e-15)
    assert source.startswith("assumed")


@pytest.mark.parametrize("text, corner, message", [
    (CORNER_CAP.replace("0.9*1.5E-15", "0.9*x"), "cap_bcs", "not a product"),
    (CORNER_CAP.replace("1.1*1.5E-15", "-1.5E-15"), "cap_wcs", "not positive"),
    (CORNER_CAP, "cap_worst", "no section"),
    (CORNER_CAP.replace(".param cap_carea = 1.5E-15\n", ""), "cap_typ", "no cap_carea"),
])
def test_cmim_density_rejects(tmp_path, text, corner, message):
    path = tmp_path / "cornerCAP.lib"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_cmim_density(path, corner)


def test_cmim_density_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        read_cmim_density(tmp_path / "cornerCAP.lib")


def test_cmim_area_and_plate():
    assert cmim_area(3e-12, 1.5e-15) == pytest.approx(2000)
    assert cmim_capacitance(10, 10, 1.5e-15) == pytest.approx(150e-15)
    assert cmim_capacitance(10, 10, 1.5e-15, 40e-18) == pytest.approx(151.6e-15)
    with pytest.raises(MeasureError):
        cmim_area(3e-12, 0)
    with pytest.raises(MeasureError):
        cmim_area(-3e-12, 1.5e-15)


def test_command_line(capsys):
    assert main(["--pdk-root", "/nokit"]) == 0
    out = capsys.readouterr().out
    assert "0.300/0.13" in out
    assert "assumed" in out
    assert "FAIL" not in out


def test_command_line_fails_a_bad_ratio(capsys):
    assert main(["--ratio", "2.0", "--pdk-root", "/nokit"]) == 1
    assert "outside" in capsys.readouterr().err


def test_command_line_fails_a_short_phase(capsys):
    assert main(["--phase-one", "0.2e-9", "--pdk-root", "/nokit"]) == 1
    line = next(line for line in capsys.readouterr().out.splitlines() if "read current" in line)
    assert "40.5 uA" in line
    assert line.endswith("FAIL")
