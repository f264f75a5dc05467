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


def test_rw_writes_a_distinct_word_everywhere_and_reads_it_in_another_order():
    cycles = stimulus.rw_cycles()
    first = {}
    for c in cycles:
        if c.kind == "write":
            first.setdefault(c.addr, c.data)
    assert sorted(first) == list(range(16)) and len(set(first.values())) == 16
    assert first[0] == 0x0000 and first[15] == 0xFFFF
    reads = [c.addr for c in cycles if c.kind == "read"][:16]
    assert sorted(reads) == list(range(16)) and reads != sorted(reads)
    assert all(stimulus.rw_word(a) ^ stimulus.rw_word(15 - a) == 0xFFFF for a in range(16))


def test_access_timed_reads_see_the_complement_everywhere_else():
    seen = []
    for word in stimulus.ACCESS_WORDS:
        cycles = stimulus.access_cycles(word)
        start = stimulus.access_start(word)
        words = stimulus.read_words(cycles, start)
        memory, previous = dict(start), word ^ 0xFFFF
        timed = dict(stimulus.ACCESS_TIMED)
        for index, c in enumerate(cycles):
            if c.kind == "write":
                memory[c.addr] = c.data
            elif c.kind == "read":
                if index in timed:
                    assert c.addr == timed[index] and words[index] == word
                    assert all(memory[r] == word ^ 0xFFFF for r in range(16) if r != c.addr)
                    assert previous == word ^ 0xFFFF
                    seen.append((c.addr, word))
                previous = words[index]
    assert sorted(seen) == [(0, 0), (0, 0xFFFF), (15, 0), (15, 0xFFFF)]


def test_retention_parts_hold_each_pattern_and_its_inverse():
    starts = [stimulus.retention_start(p) for p in stimulus.RETENTION_PATTERNS]
    assert all(starts[0][row] ^ starts[1][row] == 0xFFFF for row in range(16))
    cycles = stimulus.retention_cycles()
    reads = [c.addr for c in cycles if c.kind == "read"]
    assert sorted(reads) == list(range(16))
    assert any(c.sleep for c in cycles) and cycles[2].gap_ns == 1000.0


def test_standby_exit_reads_follow_the_complement():
    cycles = stimulus.standby_cycles()
    words = stimulus.read_words(cycles)
    for index, c in enumerate(cycles):
        if c.note in ("exit read", "second exit read"):
            before = max(i for i in words if i < index)
            assert words[before] == words[index] ^ 0xFFFF


def test_ic_text_sets_the_high_node():
    text = stimulus.ic_text({row: 0x0001 if row == 3 else 0 for row in range(16)}, "x")
    assert ".ic v(xdut.xslice.xcell3_a)={vdd}" in text
    assert ".ic v(xdut.xcol1.xcell3.b)={vdd}" in text
    assert ".ic v(xdut.xslice.xcell4_b)={vdd}" in text
    assert text.count(".ic") == 16 * 16 + 8
    latched = stimulus.ic_text({row: 0 for row in range(16)}, "x", q=0x0002)
    assert ".ic v(q1)={vdd}" in latched and ".ic v(q0)=0" in latched
    with pytest.raises(MeasureError):
        stimulus.ic_text({0: 0}, "x")
    with pytest.raises(MeasureError):
        stimulus.ic_text({row: 0x10000 for row in range(16)}, "x")


def test_preload_feeds_the_reads():
    cycles = [Cycle("read", 7), Cycle("write", 7, 0x1234), Cycle("read", 7)]
    assert stimulus.read_words(cycles, {7: 0xBEEF}) == {0: 0xBEEF, 2: 0x1234}


def test_grid_has_a_corner_every_spacing_in_each_window():
    text = stimulus.grid_text([(0.0, 2.0), (10.0, 11.0)], 0.5, "g")
    body = text.split("pwl(")[1].split(")")[0].split()
    times = [float(t.rstrip("n")) for t in body[0::2]]
    assert times == [0.0, 0.5, 1.0, 1.5, 2.0, 10.0, 10.5, 11.0]
    assert set(body[1::2]) == {"0", "1u"}
    assert "rgrid grid 0 1meg" in text


def test_bad_grid_fails():
    for windows, spacing in [([(0.0, 1.0)], 0.0), ([(2.0, 1.0)], 0.5), ([(0.0, 5.0), (3.0, 6.0)], 0.5)]:
        with pytest.raises(MeasureError):
            stimulus.grid_text(windows, spacing, "g")


def test_powerup_grid_covers_the_write_the_entry_and_the_exit():
    cycles = stimulus.powerup_cycles()
    edges = stimulus.schedule(cycles, first=stimulus.POWERUP_FIRST_NS)
    windows = stimulus.powerup_grid(cycles, first=stimulus.POWERUP_FIRST_NS)
    assert [a for a, _ in windows] == [edges[1] - 0.5, edges[2] - 0.5, edges[3] - 0.5]
    assert [b for _, b in windows] == [edges[1] + 8.0, edges[2] + 8.0, edges[3] + 8.0]
    assert cycles[1].kind == "write" and cycles[2].sleep and cycles[3].kind == "read"


def test_retention_grid_skips_the_hold_only():
    cycles = stimulus.retention_cycles()
    edges = stimulus.schedule(cycles)
    (a, b), (c, d) = stimulus.retention_grid(cycles)
    assert a == 0.0 and b == edges[1] + stimulus.RETENTION_SETTLE_NS
    assert c == edges[2] - stimulus.PERIOD_NS and d == edges[-1] + stimulus.PERIOD_NS
    assert c - b > 900.0


def test_ic_text_of_drawn_columns_uses_flat_names():
    text = stimulus.ic_text({row: 0x0002 if row == 3 else 0 for row in range(16)}, "x", drawn=True)
    assert ".ic v(xdut.xcol1.xcell3_a)={vdd}" in text
    assert ".ic v(xdut.xcol2.xcell3_b)={vdd}" in text
    assert "xcell3.a" not in text
    with pytest.raises(MeasureError):
        stimulus.ic_text({row: 0 for row in range(16)}, "x", q=0x0001, drawn=True)


def test_activepower_writes_flip_every_bit_then_read_back_the_checkerboard():
    cycles = stimulus.activepower_cycles()
    start = dict(stimulus.SEQUENCES["activepower"][0][1])
    writes = [c for c in cycles if c.kind == "write"]
    assert sorted(c.addr for c in writes) == list(range(16))
    for c in writes:
        assert c.data == start[c.addr] ^ 0xFFFF
        assert c.data == (0xAAAA if c.addr % 2 == 0 else 0x5555)
    words = stimulus.read_words(cycles, start)
    assert len(words) == 16
    assert all(word == (0xAAAA if cycles[i].addr % 2 == 0 else 0x5555) for i, word in words.items())
    kinds = [c.kind for c in cycles]
    assert kinds == ["idle"] + ["write"] * 16 + ["read"] * 16
    # every D bit changes into each write and into the first read, then D holds
    data = [c.data for c in cycles]
    assert all(data[i] ^ data[i - 1] == 0xFFFF for i in range(1, 18))
    assert len(set(data[17:])) == 1
