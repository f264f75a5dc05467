"""Figures of the macro benches, from the files that their decks write."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import decks, measure, stimulus
from .margins import butterfly_snm, trip_point
from .waves import MeasureError, finite, read_table, read_wrdata

Q = [f"v(q{i})" for i in range(16)]
REFERENCE = ["v(vsref)", "v(vrref)", "v(refvl1_0)", "v(refvl2_15)"]
RGND = -0.2
SOURCES = [f"v(vl{k}_{r})" for r in range(16) for k in (1, 2)]
ENTRY_AFTER = 20e-9


# word checks

def bit_errors(t, q, at, expected, vdd, band=0.1):
    """Wrong bits of Q at time at. A bit within band*vdd of vdd/2 is wrong."""
    errors = 0
    for i, signal in enumerate(q):
        level = measure.value_at(t, signal, at, name=f"q{i}")
        if abs(level - vdd / 2) <= band * vdd:
            errors += 1
        elif (level > vdd / 2) != bool(expected >> i & 1):
            errors += 1
    return errors


def read_errors(wave, reads, vdd):
    """Total wrong bits over (time, word) reads."""
    q = [wave[name] for name in Q]
    return sum(bit_errors(wave.time, q, at, word, vdd) for at, word in reads)


def settle_time(t, q, expected, vdd, start, end):
    """Time after start at which every Q bit is on its expected side of vdd/2 and stays there to end."""
    if end <= start:
        raise MeasureError(f"settle window ends at {end:g} before {start:g}")
    latest = start
    for i, signal in enumerate(q):
        want_high = bool(expected >> i & 1)
        if (measure.value_at(t, signal, end, name=f"q{i}") > vdd / 2) != want_high:
            raise MeasureError(f"q{i} is still wrong at {end:g}")
        edge = "rise" if want_high else "fall"
        times = measure.crossings(t, signal, vdd / 2, "either", name=f"q{i}")
        times = times[(times > start) & (times <= end)]
        if times.size:
            latest = max(latest, float(times[-1]))
        elif (measure.value_at(t, signal, start, name=f"q{i}") > vdd / 2) != want_high:
            raise MeasureError(f"q{i}: no {edge} after {start:g}")
    return latest - start


def switch_time(t, q, expected, vdd, start, end):
    """Time after start of the last crossing of vdd/2 by any Q bit, up to end.

    Every bit must cross at least once after start and end on its expected side, so a
    bit that never changed or a glitch through vdd/2 cannot pass for an early, good time.
    """
    if end <= start:
        raise MeasureError(f"switch window ends at {end:g} before {start:g}")
    latest = start
    for i, signal in enumerate(q):
        want_high = bool(expected >> i & 1)
        if (measure.value_at(t, signal, end, name=f"q{i}") > vdd / 2) != want_high:
            raise MeasureError(f"q{i} is still wrong at {end:g}")
        latest = max(latest, measure.cross(t, signal, vdd / 2, "either", after=start, before=end,
                                           which="last", name=f"q{i}"))
    return latest - start


def overlap_time(t, gate, wordlines, vdd, t0, t1):
    """Time in [t0, t1] with the active-low gate below 0.8 vdd while any wordline is above 0.1 vdd.

    The signals are taken as linear between samples, so the answer is exact for them.
    """
    if not t0 < t1:
        raise MeasureError(f"overlap window [{t0:g}, {t1:g}] is empty")
    if not wordlines:
        raise MeasureError("overlap: no wordlines given")
    # every sample and every threshold crossing bounds a piece with one state
    bounds = [measure.crossings(t, gate, 0.8 * vdd, "either", name="precharge gate")]
    for i, wl in enumerate(wordlines):
        bounds.append(measure.crossings(t, wl, 0.1 * vdd, "either", name=f"wordline {i}"))
    t = np.asarray(t, dtype=float)
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"overlap window [{t0:g}, {t1:g}] reaches outside the data")
    edges = np.unique(np.concatenate(bounds + [[t0, t1], t]))
    edges = edges[(edges >= t0) & (edges <= t1)]
    middle = (edges[:-1] + edges[1:]) / 2
    on = np.interp(middle, t, np.asarray(gate, dtype=float)) < 0.8 * vdd
    high = np.zeros(middle.shape, dtype=bool)
    for wl in wordlines:
        high |= np.interp(middle, t, np.asarray(wl, dtype=float)) > 0.1 * vdd
    return float(np.sum(np.diff(edges)[on & high]))


def supply_power(t, i_vdd, i_rgnd, vdd, t0, t1, rgnd=RGND):
    """Mean VDD power plus |RGND| times the magnitude of the mean RGND current, in W.

    Source currents are ngspice's, positive into the source's plus node, so a supply
    that delivers current reads negative.
    """
    p_vdd = -vdd * measure.average(t, i_vdd, t0, t1, name="i(vdd)")
    p_rgnd = abs(rgnd) * abs(measure.average(t, i_rgnd, t0, t1, name="i(vrgnd)"))
    return p_vdd + p_rgnd


def pulses(t, v, level):
    """(rise, fall) times of every complete high pulse of v."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    out = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            out.append((float(rise), float(later[0])))
    return out


def standby_level(path, window=0.02):
    """DC level of the standby node VS, the last point of the reference array's short run.

    The rows' sources and the replica VR must sit within window (V) of VS, or the
    reference is not a standby array at rest.
    """
    wave = read_wrdata(path, REFERENCE)
    point = {name: float(wave[name][-1]) for name in REFERENCE}
    level = point["v(vsref)"]
    for name in REFERENCE[1:]:
        if abs(point[name] - level) > window:
            raise MeasureError(f"{path}: {name} is {1e3 * point[name]:.1f} mV against VS at {1e3 * level:.1f} mV")
    return level


def hold_level(applied, found, window=1e-3):
    """Source level of the hold butterfly, in V.

    applied is the cell's source over the sweep points, found the replica VR at the
    same points. Both must agree within window (V) everywhere, or the cell was not
    held at the standby level that the replica settled to.
    """
    applied = np.asarray(applied, dtype=float)
    found = np.asarray(found, dtype=float)
    if applied.size == 0 or applied.shape != found.shape:
        raise MeasureError(f"hold level: {applied.size} applied points against {found.size} found")
    if not (np.all(np.isfinite(applied)) and np.all(np.isfinite(found))):
        raise MeasureError("hold level: a point is not finite")
    worst = float(np.max(np.abs(applied - found)))
    if worst > window:
        raise MeasureError(f"hold level: the sources are {1e3 * worst:.1f} mV away from VR")
    return float(np.mean(found))


def deviation(levels, clamp):
    """Largest |level - clamp| in V and in % of the clamp."""
    if clamp <= 0:
        raise MeasureError(f"clamp {clamp:g} V is not positive")
    worst = max(abs(level - clamp) for level in levels)
    return worst, 100 * worst / clamp


BLOCKS = {"slice": ["i(vdds)", "i(vrgs)"], "shared": ["i(vddq)", "i(vrgq)"], "rows": ["i(vddr)", "i(vrgr)"],
          "columns": ["i(vddx)"], "wordline": ["i(vddw)"], "decoder": ["i(vddp)"], "delay": ["i(vddd)"],
          "controller": ["i(vddc)"]}


def macro_per_bit(currents):
    """Every block's supply current, summed in magnitude, over the macro's 256 bits."""
    names = [name for group in BLOCKS.values() for name in group]
    missing = [name for name in names if name not in currents]
    if missing:
        raise MeasureError(f"macro current: no {', '.join(missing)}")
    return sum(abs(currents[name]) for name in names) / 256


def read_access(t, wl, q, sae, vdd, expected):
    """Time from WL's 50% rise to Q's last crossing of vdd/2 towards expected, while SAE is high.

    Q must start on the other side when WL crosses and end on the expected side when SAE
    falls, so a latch that was never set to the complement cannot pass for a fast read.
    """
    t_wl = measure.cross(t, wl, vdd / 2, "rise", name="wl")
    t_end = measure.cross(t, sae, vdd / 2, "fall", after=t_wl, name="sae")
    want_high = bool(expected)
    if (measure.value_at(t, q, t_wl, name="q") > vdd / 2) == want_high:
        raise MeasureError(f"q is already {int(want_high)} when the wordline rises")
    if (measure.value_at(t, q, t_end, name="q") > vdd / 2) != want_high:
        raise MeasureError(f"q is not {int(want_high)} when SAE falls")
    edge = "rise" if want_high else "fall"
    return measure.cross(t, q, vdd / 2, edge, after=t_wl, before=t_end, which="last", name="q") - t_wl


def per_bit(currents, shares=(), bits=16):
    """(sum of |own currents| + sum of |shared currents| / 16) / bits."""
    total = sum(abs(i) for i in currents) + sum(abs(i) for i in shares) / 16
    return total / bits


# bench scripts

def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def _vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def _ns(seconds):
    return seconds * 1e9


def _print(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def _expect(name):
    return stimulus.read_expect(Path("benches/stim") / f"{name}.expect")


def _edges(cycles):
    return [edge * 1e-9 for edge in stimulus.schedule(cycles)]


def rw():
    vdd = _vdd()
    rows = range(16)
    names = Q + ["i(vdd)", "i(vrgnd)"] + [f"v(xdut.wph{g})" for g in range(4)] + [f"v(xdut.wl{r})" for r in rows] + \
        [f"v(xdut.vl1_{r})" for r in rows]
    wave = read_wrdata(_folder() / "rw.txt", names)
    t = wave.time
    cycles = stimulus.rw_cycles()
    edges = _edges(cycles)

    _print("errors", read_errors(wave, _expect("rw"), vdd))

    # access cycles only
    period = stimulus.PERIOD_NS * 1e-9
    first = next(i for i, c in enumerate(cycles) if c.kind != "idle")
    last = max(i for i, c in enumerate(cycles) if c.kind != "idle")
    power = supply_power(t, wave["i(vdd)"], wave["i(vrgnd)"], vdd, edges[first], edges[last] + period)
    _print("power_uw", power * 1e6)

    # lowest VL1 of the written row in write phase one, from WL at 90% (access on) to the fall of its group's WPH
    lowest = math.inf
    phases = [pulses(t, wave[f"v(xdut.wph{g})"], vdd / 2) for g in range(4)]
    for index, cycle in enumerate(cycles):
        if cycle.kind != "write":
            continue
        inside = [p for p in phases[cycle.addr // 4] if edges[index] <= p[0] < edges[index] + period]
        if len(inside) != 1:
            raise MeasureError(f"write cycle {index}: {len(inside)} WPH pulses")
        start, stop = inside[0]
        wl = measure.cross(t, wave[f"v(xdut.wl{cycle.addr})"], 0.9 * vdd, "rise", after=edges[index],
                           name=f"wl{cycle.addr}")
        if wl >= stop:
            raise MeasureError(f"write cycle {index}: WL rises after phase one ends")
        _, low = measure.extreme(t, wave[f"v(xdut.vl1_{cycle.addr})"], wl, stop, "min")
        lowest = min(lowest, low)
    _print("vl1_w1_min_v", lowest)


def kind_power(wave, cycles, kind, vdd):
    """Mean supply power over the run of cycles of one kind, in W."""
    edges = _edges(cycles)
    index = [i for i, c in enumerate(cycles) if c.kind == kind]
    if not index:
        raise MeasureError(f"no {kind} cycles")
    if index != list(range(index[0], index[-1] + 1)):
        raise MeasureError(f"the {kind} cycles are not one run")
    period = stimulus.PERIOD_NS * 1e-9
    return supply_power(wave.time, wave["i(vdd)"], wave["i(vrgnd)"], vdd, edges[index[0]], edges[index[-1]] + period)


def activepower():
    vdd = _vdd()
    wave = read_wrdata(_folder() / "activepower.txt", Q + ["i(vdd)", "i(vrgnd)"])
    cycles = stimulus.activepower_cycles()
    _print("errors", read_errors(wave, _expect("activepower"), vdd))
    _print("write_power_uw", kind_power(wave, cycles, "write", vdd) * 1e6)
    _print("read_power_uw", kind_power(wave, cycles, "read", vdd) * 1e6)


def retention():
    vdd = _vdd()
    errors = 0
    for part in range(len(stimulus.RETENTION_PATTERNS)):
        name = stimulus.part_name("retention", part)
        wave = read_wrdata(_folder() / f"{name}.txt", Q)
        errors += read_errors(wave, _expect(name), vdd)
    _print("errors", errors)


def access():
    vdd = _vdd()
    wordlines = [f"v(xdut.wl{r})" for r in range(16)]
    # the deck names the precharge gate net once, in its let line
    names = Q + ["v(xdut.wlen)", "v(xdut.rph)", "precharge_gate"] + wordlines + \
        ["v(xdut.vl1_0)", "v(xdut.vl1_15)", "v(rgnd)"]
    period = stimulus.PERIOD_NS * 1e-9
    errors, times, overlap = 0, {}, 0.0
    phase_one, phase_two, top = -math.inf, -math.inf, -math.inf
    for part, word in enumerate(stimulus.ACCESS_WORDS):
        name = stimulus.part_name("access", part)
        wave = read_wrdata(_folder() / f"{name}.txt", names)
        t = wave.time
        q = [wave[n] for n in Q]
        cycles = stimulus.access_cycles(word)
        edges = _edges(cycles)
        errors += read_errors(wave, _expect(name), vdd)

        # WLEN rise to the last crossing of the last bit, before Q is sampled
        for index, row in stimulus.ACCESS_TIMED:
            wlen = measure.cross(t, wave["v(xdut.wlen)"], vdd / 2, "rise", after=edges[index],
                                 before=edges[index] + period, name="wlen")
            label = f"read{1 if word else 0}_{'near' if row == 0 else 'far'}"
            times[label] = switch_time(t, q, word, vdd, wlen, edges[index] + period - 0.5e-9)

            # rows reading 0x0000: VL1 from WL rise to the end of phase one, and in phase two
            if word == 0:
                wl = measure.cross(t, wave[f"v(xdut.wl{row})"], vdd / 2, "rise", after=edges[index], name=f"wl{row}")
                wl_fall = measure.cross(t, wave[f"v(xdut.wl{row})"], vdd / 2, "fall", after=wl, name=f"wl{row}")
                rph_fall = measure.cross(t, wave["v(xdut.rph)"], vdd / 2, "fall", after=edges[index], name="rph")
                vl1 = wave[f"v(xdut.vl1_{row})"]
                phase_one = max(phase_one, measure.extreme(t, vl1, wl, rph_fall, "max")[1])
                phase_two = max(phase_two, measure.extreme(t, vl1, rph_fall, wl_fall, "max")[1])

        # RGND rise and precharge overlap over every read cycle
        for index, cycle in enumerate(cycles):
            if cycle.kind != "read":
                continue
            end = edges[index] + period
            top = max(top, measure.extreme(t, wave["v(rgnd)"], edges[index], end, "max")[1])
            # writes drive 1 through the precharge devices, so only reads count
            overlap = max(overlap, overlap_time(t, wave["precharge_gate"], [wave[n] for n in wordlines],
                                               vdd, edges[index], end))

    _print("errors", errors)
    for label, value in times.items():
        _print(f"{label}_ns", _ns(value))
    _print("read0_ns", _ns(max(times["read0_near"], times["read0_far"])))
    _print("read1_ns", _ns(max(times["read1_near"], times["read1_far"])))
    _print("access_ns", _ns(max(times.values())))
    _print("vl1_p1_peak_mv", 1e3 * phase_one)
    _print("vl1_p2_peak_mv", 1e3 * phase_two)
    _print("rgnd_peak_mv", 1e3 * (top - RGND))
    _print("precharge_wl_overlap_ns", _ns(overlap))


def standby():
    vdd = _vdd()
    folder = _folder()
    clamp = standby_level(folder / "standby_ref.txt")
    _print("clamp_mv", 1e3 * clamp)

    sources = [f"v(xdut.vl{k}_{r})" for r in range(16) for k in (1, 2)]
    names = Q + ["v(xdut.kick)", "v(xdut.wlen)", "v(xdut.vr)"] + sources + ["v(xdut.wl3)", "v(xdut.wl12)"]
    wave = read_wrdata(folder / "standby.txt", names)
    t = wave.time
    cycles = stimulus.standby_cycles()
    edges = _edges(cycles)
    period = stimulus.PERIOD_NS * 1e-9
    at = {cycle.note: index for index, cycle in enumerate(cycles) if cycle.note}

    # the two entries
    worst_mv, worst_pct = 0.0, 0.0
    for label, index in (("entry", at["entry, masked write"]), ("entry2", at["second entry"])):
        levels = [measure.value_at(t, wave[name], edges[index] + 20e-9, name=name) for name in sources]
        dev, pct = deviation(levels, clamp)
        _print(f"{label}_dev_mv", 1e3 * dev)
        _print(f"{label}_dev_pct", pct)
        worst_mv, worst_pct = max(worst_mv, 1e3 * dev), max(worst_pct, pct)
    _print("entry_dev_mv", worst_mv)
    _print("entry_dev_pct", worst_pct)
    entry, exit_read = at["entry, masked write"], at["exit read"]
    _print("vr_mv", 1e3 * measure.value_at(t, wave["v(xdut.vr)"], edges[entry], name="vr"))

    # kick: one pulse per entry, never with WLEN
    kicks = pulses(t, wave["v(xdut.kick)"], vdd / 2)
    if len(kicks) != 2:
        raise MeasureError(f"{len(kicks)} kick pulses, expected 2")
    _print("kick_ns", _ns(min(fall - rise for rise, fall in kicks)))
    overlap = 0.0
    for start, stop in pulses(t, wave["v(xdut.wlen)"], vdd / 2):
        for rise, fall in kicks:
            overlap += max(0.0, min(stop, fall) - max(start, rise))
    _print("kick_wlen_overlap_ns", _ns(overlap))

    # masked access in the entry cycle: no wordline, old data kept
    _, wl_top = measure.extreme(t, wave["v(xdut.wl3)"], edges[entry], edges[exit_read] - 1e-9, "max")
    _print("entry_wl_max_v", wl_top)
    _print("errors", read_errors(wave, _expect("standby"), vdd))
    q = [wave[name] for name in Q]
    check = at["masked write check"]
    _print("masked_write_errors", bit_errors(t, q, edges[check + 1] - 0.5e-9, 0x0F0F, vdd))

    # exit reads: exit edge to the last crossing of the last bit, each bit changes
    words = stimulus.read_words(cycles)
    exits, vl2_top = [], -math.inf
    for note in ("exit read", "second exit read"):
        index = at[note]
        cycle = cycles[index]
        exits.append(switch_time(t, q, words[index], vdd, edges[index], edges[index] + period - 0.5e-9))
        wl = measure.cross(t, wave[f"v(xdut.wl{cycle.addr})"], vdd / 2, "rise", after=edges[index],
                           before=edges[index] + period, name=f"wl{cycle.addr}")
        vl2_top = max(vl2_top, measure.value_at(t, wave[f"v(xdut.vl2_{cycle.addr})"], wl, name="vl2"))
    _print("exit_read_ns", _ns(max(exits)))
    _print("vl2_exit_wl_mv", 1e3 * vl2_top)


def powerup():
    vdd = _vdd()
    folder = _folder()
    clamp = standby_level(folder / "powerup_ref.txt")
    wordlines = [f"v(xdut.wl{r})" for r in range(16)]
    sources = [f"v(xdut.vl{k}_{r})" for r in range(16) for k in (1, 2)]
    wave = read_wrdata(folder / "powerup.txt", Q + ["v(xdut.vr)"] + wordlines + sources)
    t = wave.time

    # at rest just before the reset is released
    at = (stimulus.POWERUP_RESET_NS - 10.0) * 1e-9
    faults = sum(measure.value_at(t, wave[name], at, name=name) > 0.1 * vdd for name in wordlines)
    faults += sum(abs(measure.value_at(t, wave[name], at, name=name)) > 0.05 for name in sources)
    _print("faults", faults)

    # first standby entry after the ramp
    edges = [e * 1e-9 for e in stimulus.schedule(stimulus.powerup_cycles(), first=stimulus.POWERUP_FIRST_NS)]
    entry = edges[2] + 20e-9
    levels = [measure.value_at(t, wave[name], entry, name=name) for name in sources]
    dev, pct = deviation(levels, clamp)
    _print("clamp_mv", 1e3 * clamp)
    _print("vr_mv", 1e3 * measure.value_at(t, wave["v(xdut.vr)"], edges[2], name="vr"))
    _print("entry_dev_mv", 1e3 * dev)
    _print("entry_dev_pct", pct)
    _print("errors", read_errors(wave, _expect("powerup"), vdd))


def entry_level(path, vdd, window=0.005):
    """DC standby level VS and the replica VR, at the last point of the entry bench's reference run.

    SLP must be high, and every row's sources within window (V) of VS, since each row
    is tied to VS in standby.
    """
    wave = read_wrdata(path, ["v(slp)", "v(vs)", "v(vr)"] + SOURCES)
    point = {name: float(wave[name][-1]) for name in wave.names}
    if point["v(slp)"] < 0.9 * vdd:
        raise MeasureError(f"{path}: SLP is {point['v(slp)']:.3f} V, the reference is not in standby")
    level = point["v(vs)"]
    for name in SOURCES:
        if abs(point[name] - level) > window:
            raise MeasureError(f"{path}: {name} is {1e3 * point[name]:.1f} mV against VS at {1e3 * level:.1f} mV")
    return level, point["v(vr)"]


def entry_deviation(wave, clamp, vdd, after=ENTRY_AFTER):
    """Worst |VL - clamp| of any row, after (s) past SLP's one rise, in V and in % of the clamp."""
    t = wave.time
    slp = wave["v(slp)"]
    if slp[0] > 0.1 * vdd:
        raise MeasureError(f"SLP starts at {slp[0]:.3f} V, not in active mode")
    rises = measure.crossings(t, slp, vdd / 2, "rise", name="slp")
    if len(rises) != 1 or measure.crossings(t, slp, vdd / 2, "fall", name="slp").size:
        raise MeasureError("SLP must rise once and stay high")
    at = float(rises[0]) + after
    levels = [measure.value_at(t, wave[name], at, name=name) for name in SOURCES]
    return deviation(levels, clamp)


def entry():
    vdd = _vdd()
    folder = _folder()
    clamp, replica = entry_level(folder / "entry_ref.txt", vdd)
    wave = read_wrdata(folder / "entry.txt", ["v(slp)", "v(kick)", "v(vs)", "v(vr)"] + SOURCES)
    kicks = pulses(wave.time, wave["v(kick)"], vdd / 2)
    if len(kicks) != 1:
        raise MeasureError(f"{len(kicks)} kick pulses, expected 1")
    dev, pct = entry_deviation(wave, clamp, vdd)
    _print("clamp_mv", 1e3 * clamp)
    _print("vr_offset_mv", 1e3 * (replica - clamp))
    _print("kick_ns", _ns(kicks[0][1] - kicks[0][0]))
    _print("entry_dev_mv", 1e3 * dev)
    _print("entry_dev_pct", pct)


def leakage():
    vdd = _vdd()
    cells = [f"v(xslice.xcell{r}_{n})" for r in range(16) for n in "ab"]
    currents = [name for group in BLOCKS.values() for name in group]
    nodes = ["v(vl1_0)", "v(vl2_0)", "v(vl1_8)", "v(vs)", "v(vr)", "v(vdg)"]
    wave = read_wrdata(_folder() / "leakage.txt", currents + nodes + cells)
    point = {name: float(wave[name][-1]) for name in wave.names}

    # every slice cell must hold its state
    for r in range(16):
        a, b = point[f"v(xslice.xcell{r}_a)"], point[f"v(xslice.xcell{r}_b)"]
        if abs(a - b) < 0.5 * vdd:
            raise MeasureError(f"slice cell {r} lost its state: A {a:.3f} V, B {b:.3f} V")
    for name in currents:
        _print(name.replace("i(v", "i_").rstrip(")") + "_pa", abs(point[name]) * 1e12)
    for block, group in BLOCKS.items():
        _print(f"{block}_pa_per_bit", sum(abs(point[name]) for name in group) / 256 * 1e12)
    for name in nodes:
        _print(name[2:-1] + "_mv", 1e3 * point[name])
    figure = per_bit([point["i(vdds)"], point["i(vrgs)"]], [point["i(vddq)"], point["i(vrgq)"]])
    _print("leak_pa_per_bit", figure * 1e12)
    _print("macro_pa_per_bit", macro_per_bit(point) * 1e12)


def write_margin():
    vdd = _vdd()
    folder = _folder()
    held = read_wrdata(folder / "write_margin_held.txt", ["v(xcellh.a)", "v(wph0)", "v(wlen)", "v(wl)"])
    t = held.time
    wlen = measure.cross(t, held["v(wlen)"], vdd / 2, "rise", name="wlen")
    end = measure.cross(t, held["v(wph0)"], vdd / 2, "fall", after=wlen, name="wph0")
    level = measure.value_at(t, held["v(xcellh.a)"], end, name="a")

    trip_table = read_table(folder / "write_margin_trip.txt", ["v(xcellh.b)"])
    trip = trip_point(trip_table.sweep, trip_table["v(xcellh.b)"])
    _print("t_w1_ns", _ns(end - wlen))
    _print("a_end_mv", 1e3 * level)
    _print("trip_mv", 1e3 * trip)
    _print("margin_mv", 1e3 * (level - trip))

    # opposite node free: every cell must end at 1
    names = [f"v(xcell{c}.{n})" for c in range(16) for n in "ab"]
    free = read_wrdata(folder / "write_margin_free.txt", names)
    at = free.time[-1]
    failures = sum(measure.value_at(free.time, free[f"v(xcell{c}.a)"], at) <
                   measure.value_at(free.time, free[f"v(xcell{c}.b)"], at) + 0.5 * vdd for c in range(16))
    _print("flip_failures", failures)


def read_snm():
    folder = _folder()
    b_side = read_table(folder / "read_snm_b.txt", ["v(xcell0.b)", "v(vl1)"])
    a_side = read_table(folder / "read_snm_a.txt", ["v(xcell0.a)", "v(vl1)"])
    snm, lobe_a, lobe_b = butterfly_snm(b_side.sweep, b_side["v(xcell0.b)"], a_side.sweep, a_side["v(xcell0.a)"])
    _print("snm_mv", 1e3 * snm)
    _print("lobe_a_mv", 1e3 * lobe_a)
    _print("lobe_b_mv", 1e3 * lobe_b)
    _print("vl1_mv", 1e3 * float(np.max(b_side["v(vl1)"])))


def hold_snm():
    folder = _folder()
    b_side = read_table(folder / "hold_snm_b.txt", ["v(xcell.b)", "v(lev)", "v(vr)"])
    a_side = read_table(folder / "hold_snm_a.txt", ["v(xcell.a)", "v(lev)", "v(vr)"])
    level = hold_level(np.concatenate((b_side["v(lev)"], a_side["v(lev)"])),
                       np.concatenate((b_side["v(vr)"], a_side["v(vr)"])))
    snm, lobe_a, lobe_b = butterfly_snm(b_side.sweep, b_side["v(xcell.b)"], a_side.sweep, a_side["v(xcell.a)"])
    _print("level_mv", 1e3 * level)
    _print("snm_mv", 1e3 * snm)
    _print("lobe_a_mv", 1e3 * lobe_a)
    _print("lobe_b_mv", 1e3 * lobe_b)


def junction():
    vdd = _vdd()
    wave = read_wrdata(_folder() / "junction.txt", ["i(vsub)", "v(vl1)", "v(vl2)", "v(rph)", "v(wph0)"])
    t = wave.time
    worst = 0.0
    for name, phase in (("read", "v(rph)"), ("write", "v(wph0)")):
        rise, fall = pulses(t, wave[phase], vdd / 2)[0]
        # the second half of the phase, after the source has settled at RGND
        current = measure.average(t, wave["i(vsub)"], (rise + fall) / 2, fall, name="i(vsub)")
        _print(f"{name}_fwd_ua", abs(current) * 1e6)
        worst = max(worst, abs(current))
    _print("row_fwd_ua", worst * 1e6)


def slice_read():
    vdd = _vdd()
    times = []
    for bit in (0, 1):
        wave = read_wrdata(_folder() / f"slice_read{bit}.txt", ["v(wl0)", "v(sae)", "v(q)"])
        times.append(read_access(wave.time, wave["v(wl0)"], wave["v(q)"], wave["v(sae)"], vdd, bit))
        _print(f"read{bit}_ns", _ns(times[-1]))
    _print("access_ns", _ns(max(times)))


def hold_time(releases, held):
    """Least release delay of D after CLK from which every bit held its old value.

    releases are the measured delays of each bit and cycle, held whether DR kept the
    value from before the edge. The grid must show a miss below a run of holds.
    """
    if len(releases) != len(held) or not releases:
        raise MeasureError(f"{len(releases)} release times against {len(held)} results")
    pairs = sorted(zip(releases, held))
    if not pairs[-1][1]:
        raise MeasureError(f"D released {pairs[-1][0] * 1e12:.0f} ps after CLK still missed, the grid is too short")
    misses = [release for release, ok in pairs if not ok]
    if not misses:
        raise MeasureError(f"D released {pairs[0][0] * 1e12:.0f} ps after CLK still held, the grid starts too late")
    return min(release for release, ok in pairs if release > max(misses))


def dhold():
    vdd = _vdd()
    names = ["v(clk)"] + [f"v(d{i})" for i in range(16)] + [f"v(dr{i})" for i in range(16)]
    wave = read_wrdata(_folder() / "dhold.txt", names)
    t = wave.time
    releases = []
    held = []
    for cycle, (edge, before) in enumerate(zip(decks.DHOLD_EDGES_NS[1:], (1, 0))):
        start = edge * 1e-9 - 1e-9
        clk = measure.cross(t, wave["v(clk)"], vdd / 2, "rise", after=start, name="clk")
        sample = clk + decks.DHOLD_SAMPLE_NS * 1e-9
        for bit in range(16):
            d = wave[f"v(d{bit})"]
            release = measure.cross(t, d, vdd / 2, "fall" if before else "rise", after=start,
                                    name=f"d{bit}") - clk
            q = measure.value_at(t, wave[f"v(dr{bit})"], sample, name=f"dr{bit}")
            releases.append(release)
            held.append(q > 0.8 * vdd if before else q < 0.2 * vdd)
    _print("hold_ns", _ns(hold_time(releases, held)))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"rw": rw, "activepower": activepower, "retention": retention, "access": access, "standby": standby, "powerup": powerup,
               "leakage": leakage, "write_margin": write_margin, "read_snm": read_snm, "hold_snm": hold_snm,
               "junction": junction, "slice_read": slice_read, "entry": entry, "dhold": dhold}
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m enkfive.post {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        benches[argv[0]]()
    except MeasureError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
