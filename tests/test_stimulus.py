import pytest

from enkfive import stimulus
from enkfive.stimulus import Cycle
from enkfive.waves import MeasureError


def test_edges_follow_period_and_gap():
    cycles = [Cycle("idle"), Cycle("write", 1, 5), Cycle("read", 1, gap_ns=100.0)]
    assert stimulus.schedule(cycles) == [10.0, 30.0, 150.0]


def test_reads_follow_the_last_write():
    cycles = [Cycle("write", 3, 0x1234), Cycle("write", 3, 0x00FF), Cycle("read", 3), Cycle("idle")]
    reads = stimulus.expected_reads(cycles)
    assert reads == [(69.5, 3, 0x00FF)]


def test_sleep_masks_a_write():
    cycles = [Cycle("write", 2, 0xAAAA), Cycle("write", 2, 0x5555, sleep=True), Cycle("read", 2)]
    assert stimulus.expected_reads(cycles)[0][2] == 0xAAAA


def test_pins_change_half_a_period_before_the_edge():
    waves, edges = stimulus.waveforms([Cycle("idle"), Cycle("write", 0, 1)])
    d0 = waves["D0"]
    assert d0[0] == (0.0, 0)
    assert d0[-1] == pytest.approx((edges[1] - 10 + 0.05, 1))
    cen = waves["CEN"]
    assert cen[0] == (0.0, 1) and cen[-1][1] == 0


def test_rw_sequence_toggles_every_address_bit():
    cycles = stimulus.rw_cycles()
    words = {(c.addr, c.data) for c in cycles if c.kind == "write"}
    assert {(0, 0x0001), (15, 0xFFFE), (5, 0xAAAA), (10, 0x5555)} <= words
    assert 0 ^ 15 == 15 and 5 ^ 10 == 15


def test_bad_cycles_fail():
    with pytest.raises(MeasureError):
        stimulus.schedule([])
    with pytest.raises(MeasureError):
        Cycle("erase").levels()
    with pytest.raises(MeasureError):
        Cycle("write", 16, 0).levels()
    with pytest.raises(MeasureError):
        stimulus.expected_reads([Cycle("read", 4)])
    with pytest.raises(MeasureError):
        stimulus.waveforms([Cycle()], reset=20.0)


def test_expect_file_round_trip(tmp_path):
    cycles = [Cycle("write", 3, 0xBEEF), Cycle("read", 3), Cycle("idle")]
    path = tmp_path / "x.expect"
    path.write_text(stimulus.expect_text(cycles))
    assert stimulus.read_expect(path) == [(pytest.approx(49.5e-9), 0xBEEF)]


def test_garbled_expect_fails(tmp_path):
    path = tmp_path / "bad.expect"
    path.write_text("12.0 three 0x10\n")
    with pytest.raises(MeasureError):
        stimulus.read_expect(path)
    with pytest.raises(MeasureError):
        stimulus.read_expect(tmp_path / "missing.expect")


def test_committed_stimulus_matches_generator(tmp_path):
    stimulus.main(["--out", str(tmp_path)])
    for made in tmp_path.iterdir():
        committed = stimulus.Path("benches/stim") / made.name
        assert committed.read_text() == made.read_text(), made.name
