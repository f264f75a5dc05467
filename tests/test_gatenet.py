from pathlib import Path

import pytest

from enkfive.gatenet import main

CASES = Path(__file__).parent / "cases" / "gatenet"
CELLS = CASES / "cells.spice"


def convert(tmp_path, name, cells=CELLS):
    output = tmp_path / "out.spice"
    code = main([str(CASES / name), "--cells", str(cells), "-o", str(output)])
    return code, output


def lines(output):
    return [line for line in output.read_text().splitlines() if line and not line.startswith("*")]


def test_reordered_cell(tmp_path):
    code, output = convert(tmp_path, "known.v")
    assert code == 0
    text = lines(output)
    assert text[0] == ".subckt gated CLK EN GCLK VDD VSS"
    assert "X_1_ n_0_ VDD VSS sg13g2_tielo" in text
    assert "Xgate GCLK CLK EN n_0_ VDD VSS sg13g2_slgcp_1" in text
    assert ".subckt sg13g2_slgcp_1 GCLK CLK GATE SCE" in text
    assert "+ VDD VSS" in text
    assert not any(line.startswith(".subckt sg13g2_inv_1") for line in text)


def test_constant(tmp_path):
    code, output = convert(tmp_path, "constant.v")
    assert code == 0
    text = lines(output)
    assert "Xgate GCLK CLK VDD VSS VDD VSS sg13g2_slgcp_1" in text
    assert "Xinverter Y VDD VDD VSS sg13g2_inv_1" in text


def test_bus(tmp_path):
    code, output = convert(tmp_path, "bus.v")
    assert code == 0
    text = lines(output)
    assert text[0] == ".subckt invert A0 A1 Y0 Y1 VDD VSS"
    assert "Xbit_0_ Y0 A0 VDD VSS sg13g2_inv_1" in text
    assert "Xbit_1_ Y1 A1 VDD VSS sg13g2_inv_1" in text


@pytest.mark.parametrize("name, message", [
    ("unknown_cell.v", "cell sg13g2_nand9_1 of instance gate is not in the cell library"),
    ("missing_pin.v", "pin Z of instance gate is not a port of the SPICE subcircuit sg13g2_inv_1"),
    ("garbled.v", "garbled.v:4: cannot read '%% ;"),
    ("missing_comma.v", "missing_comma.v:4: expected ',' but found '.'"),
    ("parameter_bus.v", "bus range or index 'WIDTH' is not a plain integer"),
    ("shorted_ports.v", "ports Y, Z are one net"),
    ("absent.v", "absent.v does not exist"),
])
def test_failure(tmp_path, capsys, name, message):
    code, output = convert(tmp_path, name)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_missing_cell_library(tmp_path, capsys):
    code, _ = convert(tmp_path, "known.v", cells=CASES / "absent.spice")
    assert code == 1
    assert "absent.spice does not exist" in capsys.readouterr().err
