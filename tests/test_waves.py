import re
from pathlib import Path

import numpy as np
import pytest

from enkfive.waves import MeasureError, Waveform, read_table, read_wrdata

CASES = Path(__file__).parent / "cases" / "waves"
NAMES = ["v(in)", "v(out)"]
TIME = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]


@pytest.mark.parametrize("file", ["ramp_header.txt", "ramp_plain.txt", "breakpoint_repeat.txt"])
def test_read_singlescale(file):
    wave = read_wrdata(CASES / file, NAMES)
    assert wave.names == ("v(in)", "v(out)")
    assert wave.time == pytest.approx(TIME, abs=1e-21)
    assert wave["v(in)"] == pytest.approx([0.0, 0.3, 0.6, 0.9, 1.2])
    assert wave["v(out)"] == pytest.approx([1.2, 1.2, 0.6, 0.0, 0.0])


def test_header_names_ignore_case():
    wave = read_wrdata(CASES / "ramp_header.txt", ["V(IN)", "V(OUT)"])
    assert wave["V(OUT)"][2] == pytest.approx(0.6)


@pytest.mark.parametrize("file, names, message", [
    ("absent.txt", NAMES, "no such file"),
    ("empty.txt", NAMES, "file is empty"),
    ("header_only.txt", NAMES, "no data rows"),
    ("short_row.txt", NAMES, "line 4 has 2 columns, expected 3"),
    ("bad_number.txt", NAMES, "line 3 column 3 holds '1.2000#000e+00'"),
    ("not_finite.txt", NAMES, "line 3 column 2 holds 'nan', not a finite number"),
    ("backwards.txt", NAMES, "time is not strictly increasing at line 4"),
    ("wrong_header.txt", NAMES, "disagree"),
    ("ramp_header.txt", ["v(in)"], "header has 3 columns, expected 2"),
    ("ramp_plain.txt", ["v(in)", "v(out)", "v(x)"], "line 1 has 3 columns, expected 4"),
    ("pairs.txt", NAMES, "wr_singlescale"),
    ("dc_sweep.txt", ["v(out)"], "scale column is 'v-sweep'"),
    ("ramp_plain.txt", ["v(in)", "V(IN)"], "repeat"),
    ("ramp_plain.txt", "v(in)", "must be a list"),
])
def test_read_rejects(file, names, message):
    with pytest.raises(MeasureError, match=re.escape(message)) as caught:
        read_wrdata(CASES / file, names)
    assert file in str(caught.value)


def test_window_interpolates_ends():
    part = read_wrdata(CASES / "ramp_header.txt", NAMES).window(0.5e-9, 2.5e-9)
    assert part.time == pytest.approx([0.5e-9, 1e-9, 2e-9, 2.5e-9], abs=1e-21)
    assert part["v(in)"] == pytest.approx([0.15, 0.3, 0.6, 0.75])
    assert part["v(out)"] == pytest.approx([1.2, 1.2, 0.6, 0.3])


@pytest.mark.parametrize("t0, t1", [(-1e-9, 2e-9), (1e-9, 5e-9), (2e-9, 1e-9), (2e-9, 2e-9)])
def test_window_rejects(t0, t1):
    with pytest.raises(MeasureError, match="window"):
        read_wrdata(CASES / "ramp_header.txt", NAMES).window(t0, t1)


def test_missing_signal():
    wave = Waveform(TIME, {"q": np.zeros(5)}, "bench")
    with pytest.raises(MeasureError, match="bench: no signal 'qb'"):
        wave["qb"]
    with pytest.raises(MeasureError, match="4 values against 5"):
        Waveform(TIME, {"q": np.zeros(4)}, "bench")


def test_read_table():
    table = read_table(CASES / "dc_sweep.txt", ["v(out)"])
    assert table.sweep == pytest.approx([0.0, 0.4, 0.8, 1.2])
    assert table["v(out)"] == pytest.approx([1.2, 1.2, 0.0, 0.0])


@pytest.mark.parametrize("file, message", [
    ("dc_descending.txt", "sweep is not strictly increasing at line 3"),
    ("short_row.txt", "header has 3 columns, expected 2"),
    ("empty.txt", "file is empty"),
])
def test_read_table_rejects(file, message):
    with pytest.raises(MeasureError, match=message):
        read_table(CASES / file, ["v(out)"])

