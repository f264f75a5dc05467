import numpy as np
import pytest

from enkfive import decks, post, stimulus
from enkfive.waves import MeasureError, Waveform

VDD = 1.2


def step(t, at, rising, vdd=VDD, edge=50e-12):
    ramp = np.clip((t - at) / edge, 0, 1)
    return vdd * (ramp if rising else 1 - ramp)


def test_bit_errors_counts_wrong_and_undecided_bits():
    t = np.linspace(0, 10e-9, 101)
    q = [np.full_like(t, VDD), np.zeros_like(t), np.full_like(t, 0.6), np.zeros_like(t)]
    # expected 0b0011: bit 1 wrong, bit 2 undecided
    assert post.bit_errors(t, q, 5e-9, 0b0011, VDD) == 2
    assert post.bit_errors(t, q, 5e-9, 0b0001, VDD) == 1


def test_settle_time_takes_the_last_bit():
    t = np.linspace(0, 20e-9, 2001)
    q = [step(t, 3e-9, False), step(t, 5e-9, False), np.full_like(t, VDD)]
    assert post.settle_time(t, q, 0b100, VDD, 1e-9, 19e-9) == pytest.approx(4e-9 + 25e-12, abs=20e-12)
    # both orders of the slow bit
    q = [step(t, 5e-9, False), step(t, 3e-9, False), np.full_like(t, VDD)]
    assert post.settle_time(t, q, 0b100, VDD, 1e-9, 19e-9) == pytest.approx(4e-9 + 25e-12, abs=20e-12)


def test_settle_time_fails_when_a_bit_ends_wrong():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasureError):
        post.settle_time(t, [np.zeros_like(t)], 0b1, VDD, 1e-9, 19e-9)


def test_supply_power_signs():
    t = np.linspace(0, 1e-6, 11)
    i_vdd = np.full_like(t, -100e-6)     # VDD delivers 100 uA
    i_rgnd = np.full_like(t, 50e-6)      # RGND sinks 50 uA
    assert post.supply_power(t, i_vdd, i_rgnd, VDD, 0, 1e-6) == pytest.approx(120e-6 + 10e-6)
    assert post.supply_power(t, i_vdd, -i_rgnd, VDD, 0, 1e-6) == pytest.approx(130e-6)


def test_pulses():
    t = np.linspace(0, 10e-9, 1001)
    v = step(t, 2e-9, True) - step(t, 5e-9, True)
    (rise, fall), = post.pulses(t, v, VDD / 2)
    assert fall - rise == pytest.approx(3e-9, abs=20e-12)


def test_deviation_takes_the_worst_side():
    assert post.deviation([0.30, 0.33, 0.29], 0.30)[1] == pytest.approx(10.0)
    assert post.deviation([0.27, 0.31], 0.30)[0] == pytest.approx(0.03)
    with pytest.raises(MeasureError):
        post.deviation([0.1], 0.0)


def test_per_bit_adds_the_shared_sixteenth():
    assert post.per_bit([-3.2e-9, 1.6e-9], [-16e-9]) == pytest.approx((4.8e-9 + 1e-9) / 16)


def test_missing_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["rw"]) == 1
    assert post.main(["nobench"]) == 2


def test_garbled_wave_fails(tmp_path, monkeypatch):
    (tmp_path / "retention0.txt").write_text("time v(q0)\n0 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["retention"]) == 1


def test_switch_time_takes_the_last_crossing_of_the_last_bit():
    t = np.linspace(0, 20e-9, 4001)
    # bit 0 falls at 3 ns, bit 1 rises at 5 ns
    q = [step(t, 3e-9, False), step(t, 5e-9, True)]
    assert post.switch_time(t, q, 0b10, VDD, 1e-9, 19e-9) == pytest.approx(4e-9 + 25e-12, abs=10e-12)
    q = [step(t, 5e-9, False), step(t, 3e-9, True)]
    assert post.switch_time(t, q, 0b10, VDD, 1e-9, 19e-9) == pytest.approx(4e-9 + 25e-12, abs=10e-12)


def test_switch_time_ignores_an_early_glitch():
    t = np.linspace(0, 20e-9, 4001)
    # falls through VDD/2 at 2 ns, comes back at 3 ns, falls for good at 6 ns
    glitch = step(t, 2e-9, False) + step(t, 3e-9, True) - step(t, 6e-9, True)
    assert post.switch_time(t, [glitch], 0b0, VDD, 1e-9, 19e-9) == pytest.approx(5e-9 + 25e-12, abs=10e-12)


def test_switch_time_fails_on_a_bit_that_never_changed_or_ends_wrong():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasureError):
        post.switch_time(t, [np.zeros_like(t)], 0b0, VDD, 1e-9, 19e-9)
    with pytest.raises(MeasureError):
        post.switch_time(t, [step(t, 5e-9, True)], 0b0, VDD, 1e-9, 19e-9)


def test_overlap_time_counts_gate_on_with_a_wordline_high():
    t = np.linspace(0, 20e-9, 2001)
    # gate falls through 0.96 V at 10 ns, WL1 falls through 0.12 V at 13 ns: 3 ns
    gate = VDD - step(t, 10e-9 - 0.2 * 50e-12, True)
    wl0 = np.zeros_like(t)
    wl1 = VDD - step(t, 13e-9 - 0.9 * 50e-12, True)
    assert post.overlap_time(t, gate, [wl0, wl1], VDD, 0, 20e-9) == pytest.approx(3e-9, abs=5e-12)
    assert post.overlap_time(t, gate, [wl1, wl0], VDD, 0, 20e-9) == pytest.approx(3e-9, abs=5e-12)
    # WL low before the precharge turns on
    wl2 = VDD - step(t, 8e-9, True)
    assert post.overlap_time(t, gate, [wl2], VDD, 0, 20e-9) == 0.0
    # only the part inside the window
    assert post.overlap_time(t, gate, [wl1], VDD, 12e-9, 20e-9) == pytest.approx(1e-9, abs=5e-12)


def test_overlap_time_fails_on_bad_input():
    t = np.linspace(0, 20e-9, 11)
    with pytest.raises(MeasureError):
        post.overlap_time(t, np.zeros_like(t), [], VDD, 0, 20e-9)
    with pytest.raises(MeasureError):
        post.overlap_time(t, np.zeros(5), [np.zeros_like(t)], VDD, 0, 20e-9)
    with pytest.raises(MeasureError):
        post.overlap_time(t, np.zeros_like(t), [np.zeros_like(t)], VDD, 5e-9, 30e-9)


def _point(path, values):
    names = " ".join(post.REFERENCE)
    path.write_text(f" time {names}\n 0.0 " + " ".join("0.9" for v in values) + "\n 2e-12 " +
                    " ".join(str(v) for v in values) + "\n")
    return path


def test_standby_level_reads_vs(tmp_path):
    assert post.standby_level(_point(tmp_path / "a.txt", [0.34, 0.339, 0.341, 0.338])) == pytest.approx(0.34)


def test_standby_level_fails_on_a_row_away_from_vs(tmp_path):
    with pytest.raises(MeasureError, match="refvl2_15"):
        post.standby_level(_point(tmp_path / "b.txt", [0.34, 0.34, 0.34, 0.40]))
    with pytest.raises(MeasureError, match="refvl1_0"):
        post.standby_level(_point(tmp_path / "c.txt", [0.34, 0.34, 0.30, 0.34]))
    with pytest.raises(MeasureError):
        post.standby_level(tmp_path / "missing.txt")


def test_macro_per_bit_sums_every_block():
    currents = {"i(vdds)": -2e-9, "i(vrgs)": 1e-9, "i(vddq)": -16e-9, "i(vrgq)": 0.0, "i(vddr)": -30e-9,
                "i(vrgr)": 0.0, "i(vddx)": -60e-9, "i(vddw)": -8e-9, "i(vddp)": -1e-9, "i(vddd)": -4e-9,
                "i(vddc)": -6e-9}
    assert post.macro_per_bit(currents) == pytest.approx(128e-9 / 256)
    with pytest.raises(MeasureError):
        post.macro_per_bit({"i(vdds)": -1e-9})


def read_wave(t, q_at, expected, wl_at=2e-9, sae_fall=8e-9):
    wl = step(t, wl_at, True)
    sae = step(t, wl_at, True) - step(t, sae_fall, True)
    q = step(t, q_at, bool(expected))
    return wl, q, sae


def test_read_access_times_wordline_to_q():
    t = np.linspace(0, 10e-9, 10001)
    # WL crosses 50% at 2.025 ns, Q at 3.525 ns: 1.5 ns either way
    for expected in (0, 1):
        wl, q, sae = read_wave(t, 3.5e-9, expected)
        assert post.read_access(t, wl, q, sae, VDD, expected) == pytest.approx(1.5e-9, abs=5e-12)


def test_read_access_takes_the_last_crossing():
    t = np.linspace(0, 10e-9, 10001)
    wl, q, sae = read_wave(t, 3e-9, 0)
    # a dip to 0 and back before the real fall at 5 ns
    q = step(t, 3e-9, False) + step(t, 3.5e-9, True) - step(t, 5e-9, True)
    assert post.read_access(t, wl, q, sae, VDD, 0) == pytest.approx(3e-9, abs=5e-12)


def test_read_access_fails_on_a_preset_or_wrong_q():
    t = np.linspace(0, 10e-9, 10001)
    wl, q, sae = read_wave(t, 3e-9, 1)
    # Q already at 1 when WL rises, or Q going the wrong way
    with pytest.raises(MeasureError):
        post.read_access(t, wl, np.full_like(t, VDD), sae, VDD, 1)
    with pytest.raises(MeasureError):
        post.read_access(t, wl, q, sae, VDD, 0)
    # Q late, after SAE falls
    wl, q, sae = read_wave(t, 9e-9, 1)
    with pytest.raises(MeasureError):
        post.read_access(t, wl, q, sae, VDD, 1)


def write_slice_read(folder, q_at):
    t = np.linspace(0, 10e-9, 2001)
    for bit in (0, 1):
        wl, q, sae = read_wave(t, q_at[bit], bit)
        rows = "\n".join(f"{a:.6e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(t, wl, sae, q))
        (folder / f"slice_read{bit}.txt").write_text("time v(wl0) v(sae) v(q)\n" + rows + "\n")


@pytest.mark.parametrize("q_at, read0, read1", [((3e-9, 4e-9), 1.0, 2.0), ((4e-9, 3e-9), 2.0, 1.0)])
def test_slice_read_prints_the_worse_read(tmp_path, monkeypatch, capsys, q_at, read0, read1):
    write_slice_read(tmp_path, q_at)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["slice_read"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["read0_ns"]) == pytest.approx(read0, abs=0.02)
    assert float(figures["read1_ns"]) == pytest.approx(read1, abs=0.02)
    assert float(figures["access_ns"]) == pytest.approx(2.0, abs=0.02)


def test_slice_read_fails_on_missing_or_garbled_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_slice_read(tmp_path, (3e-9, 4e-9))
    (tmp_path / "slice_read1.txt").unlink()
    assert post.main(["slice_read"]) == 1
    (tmp_path / "slice_read1.txt").write_text("time v(wl0) v(sae) v(q)\n0 0 0\n")
    assert post.main(["slice_read"]) == 1


def write_hold(folder, a_trip, b_trip, level=0.35, applied=None, step=0.001):
    """Ideal hold butterfly between level and VDD: B falls where A crosses a_trip, A where B crosses b_trip."""
    sweep = np.round(np.arange(0.0, VDD + step / 2, step), 6)
    applied = level if applied is None else applied
    for forced, node, trip in (("a", "b", a_trip), ("b", "a", b_trip)):
        out = np.where(sweep <= trip, VDD, level)
        rows = "\n".join(f"{s:.6e} {v:.6e} {applied:.6e} {level + 2e-4:.6e}" for s, v in zip(sweep, out))
        (folder / f"hold_snm_{node}.txt").write_text(f" v-sweep v(xcell.{node}) v(lev) v(vr)\n{rows}\n")


def hold_figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["hold_snm"]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# Upper-left eye: A from the level to A's trip, B from B's trip to VDD. Lower-right eye:
# A from A's trip to VDD, B from the level to B's trip.
@pytest.mark.parametrize("a_trip, b_trip, lobe_a, lobe_b", [(0.7, 0.8, 350.0, 450.0), (0.85, 0.75, 450.0, 350.0)])
def test_hold_snm_takes_the_smaller_eye(tmp_path, monkeypatch, capsys, a_trip, b_trip, lobe_a, lobe_b):
    write_hold(tmp_path, a_trip, b_trip)
    figures = hold_figures(tmp_path, monkeypatch, capsys)
    assert figures["level_mv"] == pytest.approx(350.2, abs=0.01)
    assert figures["snm_mv"] == pytest.approx(350.0, abs=2.0)
    assert figures["lobe_a_mv"] == pytest.approx(lobe_a, abs=2.0)
    assert figures["lobe_b_mv"] == pytest.approx(lobe_b, abs=2.0)


def test_hold_snm_shrinks_with_a_higher_level(tmp_path, monkeypatch, capsys):
    write_hold(tmp_path, 0.7, 0.8, level=0.5)
    figures = hold_figures(tmp_path, monkeypatch, capsys)
    assert figures["level_mv"] == pytest.approx(500.2, abs=0.01)
    assert figures["snm_mv"] == pytest.approx(200.0, abs=2.0)


def test_hold_level_rejects_sources_away_from_vr():
    assert post.hold_level([0.35, 0.35], [0.3502, 0.3498]) == pytest.approx(0.35)
    with pytest.raises(MeasureError, match="away from VR"):
        post.hold_level([0.0, 0.0], [0.35, 0.35])
    with pytest.raises(MeasureError, match="away from VR"):
        post.hold_level([0.35, 0.35], [0.35, 0.36])
    with pytest.raises(MeasureError):
        post.hold_level([0.35], [0.35, 0.35])
    with pytest.raises(MeasureError):
        post.hold_level([], [])
    with pytest.raises(MeasureError):
        post.hold_level([0.35, float("nan")], [0.35, 0.35])


def test_hold_snm_fails_on_missing_garbled_or_unapplied_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_hold(tmp_path, 0.7, 0.8)
    (tmp_path / "hold_snm_a.txt").unlink()
    assert post.main(["hold_snm"]) == 1
    # level column left out
    write_hold(tmp_path, 0.7, 0.8)
    (tmp_path / "hold_snm_a.txt").write_text(" v-sweep v(xcell.a) v(vr)\n0 1.2 0.35\n0.6 0.35 0.35\n")
    assert post.main(["hold_snm"]) == 1
    (tmp_path / "hold_snm_a.txt").write_text(" v-sweep v(xcell.a) v(lev) v(vr)\n0 1.2 0.35\n")
    assert post.main(["hold_snm"]) == 1
    # the source never set to the level
    write_hold(tmp_path, 0.7, 0.8, applied=0.0)
    assert post.main(["hold_snm"]) == 1


# entry bench

CLAMP = 0.34


def write_entry_ref(path, vs=CLAMP, vr=0.345, slp=VDD, rows=None):
    names = ["v(slp)", "v(vs)", "v(vr)"] + post.SOURCES
    end = [slp, vs, vr] + (rows or [vs] * len(post.SOURCES))
    start = [0.0] * len(names)
    path.write_text("time " + " ".join(names) + "\n0 " + " ".join(map(str, start)) + "\n2e-12 " +
                    " ".join(map(str, end)) + "\n")
    return path


def entry_wave(t, slp_at=2e-9, worst=None, kicks=((2.5e-9, 16.5e-9),), slp_rising=True):
    """SLP steps at slp_at, every source ramps from 0 towards the clamp; worst = (name, level at slp_at + 20 ns)."""
    signals = {"v(slp)": step(t, slp_at, slp_rising)}
    kick = np.zeros_like(t)
    for rise, fall in kicks:
        kick += step(t, rise, True) - step(t, fall, True)
    signals["v(kick)"] = kick
    signals["v(vs)"] = np.full_like(t, CLAMP)
    signals["v(vr)"] = np.full_like(t, CLAMP)
    # a line that reaches the clamp 25 ns after the edge, 1% short of it at 20 ns
    ramp = np.clip((t - slp_at) / 25e-9, 0, 1)
    for name in post.SOURCES:
        signals[name] = CLAMP * (0.95 + 0.05 * ramp)
    if worst:
        name, level = worst
        # linear through level at the measuring time, far off elsewhere
        at = slp_at + 25e-12 + 20e-9
        signals[name] = level + (t - at) * 5e6
    return signals


def write_entry(path, t, signals):
    names = list(signals)
    rows = "\n".join(" ".join(f"{v:.9e}" for v in row) for row in zip(t, *(signals[n] for n in names)))
    path.write_text("time " + " ".join(names) + "\n" + rows + "\n")
    return path


def test_entry_level_reads_vs_and_vr(tmp_path):
    assert post.entry_level(write_entry_ref(tmp_path / "r.txt"), VDD) == pytest.approx((0.34, 0.345))


def test_entry_level_fails_off_vs_or_out_of_standby(tmp_path):
    for index in (0, len(post.SOURCES) - 1):
        rows = [CLAMP] * len(post.SOURCES)
        rows[index] = CLAMP + 0.01
        with pytest.raises(MeasureError, match=post.SOURCES[index].replace("(", r"\(").replace(")", r"\)")):
            post.entry_level(write_entry_ref(tmp_path / "r.txt", rows=rows), VDD)
    with pytest.raises(MeasureError, match="standby"):
        post.entry_level(write_entry_ref(tmp_path / "r.txt", slp=0.0), VDD)
    with pytest.raises(MeasureError):
        post.entry_level(tmp_path / "missing.txt", VDD)


def test_entry_deviation_at_twenty_ns_after_slp():
    t = np.linspace(0, 30e-9, 3001)
    wave = Waveform(t, entry_wave(t))
    dev, pct = post.entry_deviation(wave, CLAMP, VDD)
    # 1% short of the clamp at 20 ns; at 10 ns it would read 3%, at 40 ns 0%
    assert pct == pytest.approx(1.0, abs=0.02)
    assert dev == pytest.approx(0.01 * CLAMP, abs=1e-4)


@pytest.mark.parametrize("name", [post.SOURCES[0], post.SOURCES[-1]])
@pytest.mark.parametrize("level, pct", [(CLAMP * 0.9, 10.0), (CLAMP * 1.08, 8.0)])
def test_entry_deviation_takes_the_worst_line_either_side(name, level, pct):
    t = np.linspace(0, 30e-9, 3001)
    wave = Waveform(t, entry_wave(t, worst=(name, level)))
    assert post.entry_deviation(wave, CLAMP, VDD)[1] == pytest.approx(pct, abs=0.05)


def test_entry_deviation_fails_on_a_wrong_slp():
    t = np.linspace(0, 30e-9, 3001)
    # SLP falling, or rising twice
    with pytest.raises(MeasureError):
        post.entry_deviation(Waveform(t, entry_wave(t, slp_rising=False)), CLAMP, VDD)
    signals = entry_wave(t)
    signals["v(slp)"] = step(t, 2e-9, True) - step(t, 4e-9, True) + step(t, 6e-9, True)
    with pytest.raises(MeasureError):
        post.entry_deviation(Waveform(t, signals), CLAMP, VDD)
    # measuring time past the data
    with pytest.raises(MeasureError):
        post.entry_deviation(Waveform(t, entry_wave(t, slp_at=15e-9)), CLAMP, VDD)


def run_entry(tmp_path, monkeypatch, capsys, **wave):
    t = np.linspace(0, 30e-9, 3001)
    write_entry_ref(tmp_path / "entry_ref.txt")
    write_entry(tmp_path / "entry.txt", t, entry_wave(t, **wave))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = post.main(["entry"])
    out = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in out.splitlines())


def test_entry_prints_its_figures(tmp_path, monkeypatch, capsys):
    code, figures = run_entry(tmp_path, monkeypatch, capsys, worst=(post.SOURCES[5], CLAMP * 0.93))
    assert code == 0
    assert float(figures["entry_dev_pct"]) == pytest.approx(7.0, abs=0.05)
    assert float(figures["entry_dev_mv"]) == pytest.approx(0.07 * 340, abs=0.2)
    assert float(figures["clamp_mv"]) == pytest.approx(340)
    assert float(figures["vr_offset_mv"]) == pytest.approx(5.0)
    assert float(figures["kick_ns"]) == pytest.approx(14.0, abs=0.02)


def test_entry_fails_without_one_kick_or_with_a_garbled_file(tmp_path, monkeypatch, capsys):
    assert run_entry(tmp_path, monkeypatch, capsys, kicks=())[0] == 1
    assert run_entry(tmp_path, monkeypatch, capsys, kicks=((3e-9, 5e-9), (8e-9, 9e-9)))[0] == 1
    (tmp_path / "entry.txt").write_text("time v(slp)\n0 0\n1e-9 1.2\n")
    assert post.main(["entry"]) == 1
    (tmp_path / "entry_ref.txt").unlink()
    assert post.main(["entry"]) == 1


def _kind_wave(write_ua, read_ua):
    """Supply current of the active power bench: write_ua through the write run, read_ua through the read run."""
    cycles = stimulus.activepower_cycles()
    edges = [e * 1e-9 for e in stimulus.schedule(cycles)]
    t = np.linspace(0, edges[-1] + 20e-9, 20001)
    i_vdd = np.zeros_like(t)
    for edge, cycle in zip(edges, cycles):
        inside = (t >= edge) & (t < edge + 20e-9)
        i_vdd[inside] = -{"write": write_ua, "read": read_ua, "idle": 0.0}[cycle.kind] * 1e-6
    return cycles, Waveform(t, {"i(vdd)": i_vdd, "i(vrgnd)": np.full_like(t, 5e-6)})


@pytest.mark.parametrize("write_ua, read_ua", [(100.0, 50.0), (50.0, 100.0)])
def test_kind_power_averages_its_own_run(write_ua, read_ua):
    cycles, wave = _kind_wave(write_ua, read_ua)
    assert post.kind_power(wave, cycles, "write", VDD) == pytest.approx(write_ua * 1e-6 * VDD + 1e-6, rel=2e-3)
    assert post.kind_power(wave, cycles, "read", VDD) == pytest.approx(read_ua * 1e-6 * VDD + 1e-6, rel=2e-3)


def test_kind_power_fails_without_one_run_of_the_kind():
    cycles, wave = _kind_wave(100.0, 50.0)
    broken = cycles[:5] + [stimulus.Cycle("read", 0)] + cycles[5:]
    with pytest.raises(MeasureError):
        post.kind_power(wave, broken, "write", VDD)
    with pytest.raises(MeasureError):
        post.kind_power(wave, [c for c in cycles if c.kind != "read"], "read", VDD)


def test_activepower_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["activepower"]) == 1
    (tmp_path / "activepower.txt").write_text("time v(q0) i(vdd)\n0 1.2 x\n")
    assert post.main(["activepower"]) == 1


# D hold time

PS = 1e-12
GRID = [(-100 + 25 * k) * PS for k in range(32)]


def test_hold_time_takes_the_first_hold_above_the_last_miss():
    assert post.hold_time(GRID, [r > 300 * PS for r in GRID]) == pytest.approx(325 * PS)
    assert post.hold_time(GRID, [r > 0 for r in GRID]) == pytest.approx(25 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_hold_time_ignores_order_and_holds_below_a_miss(order):
    held = [r > 200 * PS or r == 50 * PS for r in GRID]
    assert post.hold_time(GRID[::order], held[::order]) == pytest.approx(225 * PS)


def test_hold_time_fails_on_a_short_grid_or_bad_input():
    for held in ([True] * 32, [r < 600 * PS for r in GRID]):
        with pytest.raises(MeasureError):
            post.hold_time(GRID, held)
    with pytest.raises(MeasureError):
        post.hold_time(GRID, [True] * 31)
    with pytest.raises(MeasureError):
        post.hold_time([], [])


def dhold_wave(t, hold_ps):
    """CLK edges of the bench, each D bit released at its delay, DR holding where it came late enough."""
    signals = {"v(clk)": sum(step(t, e * 1e-9, True) - step(t, (e + 10) * 1e-9, True) for e in decks.DHOLD_EDGES_NS)}
    registers = {}
    for bit in range(16):
        late = [decks.dhold_offsets_ps(c)[bit] * PS for c in (0, 1)]
        second, third = (e * 1e-9 for e in decks.DHOLD_EDGES_NS[1:])
        signals[f"v(d{bit})"] = step(t, 20e-9, True) - step(t, second + late[0], True) + step(t, third + late[1], True)
        # DR takes D 0.3 ns after each edge, the new value where D left before hold_ps
        second_word = 1 if late[0] > hold_ps * PS else 0
        third_word = 0 if late[1] > hold_ps * PS else 1
        registers[f"v(dr{bit})"] = second_word * step(t, second + 0.3e-9, True) + \
            (third_word - second_word) * step(t, third + 0.3e-9, True)
    return signals | registers


def test_dhold_prints_the_hold_time(tmp_path, monkeypatch, capsys):
    t = np.linspace(0, 60e-9, 60001)
    write_entry(tmp_path / "dhold.txt", t, dhold_wave(t, 260))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["dhold"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # first grid point above 260 ps
    assert float(figures["hold_ns"]) == pytest.approx(0.275, abs=0.002)


def test_dhold_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["dhold"]) == 1
    (tmp_path / "dhold.txt").write_text("time v(clk) v(d0)\n0 0 x\n")
    assert post.main(["dhold"]) == 1
