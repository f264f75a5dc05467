"""Crossing corners and the gmin record: signoff sim runs outside CI, and their tables."""

import argparse
import json
import math
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from enkfive.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MACRO = "sweeps/crossings.toml"
SLICE = "sweeps/crossings_colslice.toml"
CROSSINGS = ("ss_hot", "ff_cold", "ff_hot_lv", "ff_hot_wcs", "ss_cold_bcs")

# longest first, so that two workers end together
BENCHES = (("cycles5", MACRO), ("entry", MACRO), ("write_margin", MACRO), ("leakage", MACRO),
           ("junction", MACRO), ("read_snm", MACRO), ("slice_read", SLICE), ("hold_snm", MACRO))

# the low-gmin configuration is written from the project's own before each run
GMIN_SOURCE = "signoff/enkfivetsram.toml"
GMIN_LOW = "build/sweeps/gmin15.toml"
GMIN_CONFIGS = (("default", "sweeps/gmin_default.toml"), ("gmin15", GMIN_LOW))
GMIN_LABELS = {"default": "gmin 1e-12", "gmin15": "gmin 1e-15"}
GMIN_BENCHES = ("entry", "hold_snm")
GMIN_CORNERS = ("tt", "ss_cold", "sf_cold")
# the figures that must move by less than this much
GMIN_BOUND_PCT = 10.0
GMIN_BOUND = ("hold_snm.level_mv", "entry.clamp_mv", "entry.vr_offset_mv", "entry.kick_ns",
              "entry.entry_dev_mv", "entry.entry_dev_pct")

# figures with no row: the bit each should read, judged as enkfive.post.bit_errors does
EXPECTED_BITS = {"cycles5.q0_end": 0, "cycles5.q15_end": 1}

LIMIT_S = 30 * 60
MAX_JOBS = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ITEM = re.compile(rf"^([A-Za-z_]\w*)=({NUMBER})$")
LOG_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
ANALYSIS = re.compile(rf"^\s*Total analysis time \(seconds\)\s*=\s*({NUMBER})\s*$")


@dataclass(frozen=True)
class Job:
    config: str
    bench: str
    corner: str
    folder: Path

    @property
    def command(self):
        return ["signoff", "sim", self.config, self.bench, "--corner", self.corner, "--samples", "0",
                "-j", "1", "--out", str(self.folder)]

    @property
    def record(self):
        return self.folder.parent / f"{self.folder.name}.json"


@dataclass
class Run:
    bench: str
    corner: str
    config: str
    status: str
    figures: dict = field(default_factory=dict)
    message: str = ""
    netlists: str = ""
    cpu_s: float = math.nan
    wall_s: float = math.nan
    command: str = ""
    commit: str = ""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str = ""
    min: float | None = None
    max: float | None = None
    stretch: bool = False
    samples: int = 0
    statistic: str = ""
    corners: tuple = ()

    @property
    def limit(self):
        parts = []
        if self.min is not None:
            parts.append(f"at least {self.min:g}")
        if self.max is not None:
            parts.append(f"at most {self.max:g}")
        text = " and ".join(parts) if parts else "reported"
        if parts and self.unit:
            text += f" {self.unit}"
        notes = []
        if self.stretch:
            notes.append("stretch")
        if self.samples:
            notes.append(f"{self.statistic or 'every one'} of {self.samples} samples, here nominal")
        if self.corners:
            notes.append(f"set at {', '.join(self.corners)}")
        return f"{self.name}, {text}" + (f" ({'; '.join(notes)})" if notes else "")

    def holds(self, value):
        """True or False against the limits, None for a reported row."""
        if self.min is None and self.max is None:
            return None
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)


# configurations

def load_config(path, root=ROOT, seen=()):
    """A configuration with its includes, each list of tables joined in include order."""
    path = Path(path)
    full = path if path.is_absolute() else root / path
    if full in seen:
        raise MeasureError(f"{path}: included twice")
    try:
        data = tomllib.loads(full.read_text())
    except OSError:
        raise MeasureError(f"{path}: cannot be read") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    includes = data.pop("include", [])
    merged = {}
    for name in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(name, root, seen + (full,)).items():
            _join(merged, key, value)
    for key, value in data.items():
        _join(merged, key, value)
    return merged


def gmin_config(root=ROOT, source=GMIN_SOURCE, target=GMIN_LOW):
    """Write the project's configuration with gmin at 1e-15 and the sweeps' patience."""
    lines = (root / source).read_text().splitlines()
    hits = [i for i, line in enumerate(lines) if re.fullmatch(r'options = "[^"]*"', line)]
    if len(hits) != 1:
        raise MeasureError(f"{source}: {len(hits)} options lines, expected 1")
    lines[hits[0]] = lines[hits[0]][:-1] + ' gmin=1e-15"'
    text = f"# generated by python3 -m enkfive.crossings from {source}, gmin at 1e-15\npatience = 3\n"
    full = root / target
    full.parent.mkdir(parents=True, exist_ok=True)
    full.write_text(text + "\n".join(lines) + "\n")
    return full


def _join(merged, key, value):
    if isinstance(value, list) and isinstance(merged.get(key), list):
        merged[key] = merged[key] + value
    elif key in merged and merged[key] != value:
        raise MeasureError(f"{key} is set twice")
    else:
        merged[key] = value


def rows(config):
    """Rows of a loaded configuration by figure."""
    out = {}
    for spec in config.get("spec", []):
        try:
            row = Row(name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""), min=spec.get("min"),
                      max=spec.get("max"), stretch=spec.get("stretch", False), samples=spec.get("samples", 0),
                      statistic=spec.get("statistic", ""), corners=tuple(spec.get("corners", ())))
        except KeyError as error:
            raise MeasureError(f"a row has no {error.args[0]}") from None
        out.setdefault(row.figure, []).append(row)
    return out


def corner_vdd(config, name):
    for corner in config.get("corner", []):
        if corner.get("name") == name:
            return float(corner["vdd"])
    raise MeasureError(f"no corner {name}")


# run output

def parse_summary(stdout, bench, corner, rc):
    """(figures, message) of signoff sim's line for one bench at one corner.

    A run that printed its figures gives them rounded, a failed one its message. The
    line must agree with the exit code.
    """
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):].strip() for line in stdout.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise MeasureError(f"{bench} at {corner}: {len(lines)} result lines")
    items = [ITEM.match(item.strip()) for item in lines[0].split(",")]
    if all(items):
        if rc != 0:
            raise MeasureError(f"{bench} at {corner}: figures printed, but signoff exited with {rc}")
        return {item.group(1): item.group(2) for item in items}, ""
    if rc == 0:
        raise MeasureError(f"{bench} at {corner}: exit 0, but no figures in {lines[0]!r}")
    return {}, lines[0]


def netlists(stdout):
    for line in stdout.splitlines():
        if line.startswith("Not a sign-off."):
            return line.removeprefix("Not a sign-off.").split("; runs in")[0].strip()
    return ""


def log_figures(text):
    """Every 'name = number' line of a run's logs, name to the list of values."""
    out = {}
    for line in text.splitlines():
        match = LOG_LINE.match(line)
        if match:
            out.setdefault(match.group(1), []).append(float(match.group(2)))
    return out


def analysis_seconds(text):
    """ngspice's total analysis time, which each rusage prints so far."""
    times = [float(match.group(1)) for match in map(ANALYSIS.match, text.splitlines()) if match]
    return max(times) if times else math.nan


def half_digit(token):
    """Half a unit in the last digit that token shows."""
    mantissa, _, exponent = token.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return 0.5 * 10.0 ** (int(exponent or 0) - decimals)


def precise(rounded, logged):
    """Full values from the logs for each rounded figure; each must agree to its printed digits."""
    out = {}
    for name, token in rounded.items():
        value = float(token)
        tolerance = half_digit(token) * 1.001 + 1e-12 * abs(value)
        matches = [v for v in logged.get(name, []) if abs(v - value) <= tolerance]
        if not matches:
            raise MeasureError(f"{name} = {token} is not in the run's logs")
        out[name] = matches[0]
    return out


def read_run(job):
    """The run of one job, from its record and its folder."""
    try:
        record = json.loads(job.record.read_text())
    except OSError:
        raise MeasureError(f"{job.record}: cannot be read") from None
    except json.JSONDecodeError:
        raise MeasureError(f"{job.record}: not a run record") from None
    try:
        rc, stdout, stopped = record["rc"], record["stdout"], record["stopped"]
        run = Run(job.bench, job.corner, job.config, "ran", wall_s=float(record["wall_s"]),
                  command=record["command"], commit=record["commit"], netlists=netlists(stdout))
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"{job.record}: not a run record") from None
    folder = job.folder / "spec" / job.bench / job.corner
    run_log = _text(folder / "run.log")
    run.cpu_s = analysis_seconds(run_log)
    if stopped:
        run.status, run.message = "stopped", f"stopped by make after {record['wall_s'] / 60:.0f} minutes"
        return run
    rounded, message = parse_summary(stdout, job.bench, job.corner, rc)
    if message:
        run.status = "stopped" if "had not finished" in message else "failed"
        run.message = message
        return run
    logged = log_figures(run_log + "\n" + _text(folder / "post.log"))
    run.figures = precise(rounded, logged)
    return run


def _text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError:
        return ""


# running

def commit(root=ROOT):
    def git(*args):
        return subprocess.run(["git", *args], cwd=root, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    return head + (" with changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def run_job(job, limit=LIMIT_S, root=ROOT, head=""):
    """Run one job's signoff sim, stopped after limit seconds, and write its record."""
    job.folder.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    # a session of its own, so that a stop ends signoff and its ngspice together
    process = subprocess.Popen(job.command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, start_new_session=True)
    stopped = False
    try:
        stdout, _ = process.communicate(timeout=limit)
    except subprocess.TimeoutExpired:
        stopped = True
        os.killpg(process.pid, signal.SIGTERM)
        try:
            stdout, _ = process.communicate(timeout=30)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            stdout, _ = process.communicate()
    record = {"command": " ".join(job.command), "commit": head, "rc": process.returncode, "stopped": stopped,
              "wall_s": time.monotonic() - start, "stdout": stdout}
    job.record.write_text(json.dumps(record, indent=1) + "\n")
    state = "stopped" if stopped else f"exit {process.returncode}"
    print(f"{job.bench} {job.corner} ({job.config}): {state} after {record['wall_s']:.0f} s", flush=True)
    return record


def run_all(jobs, workers=MAX_JOBS, limit=LIMIT_S):
    if not 1 <= workers <= MAX_JOBS:
        raise MeasureError(f"at most {MAX_JOBS} runs at a time, not {workers}")
    head = commit()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda job: run_job(job, limit, head=head), jobs))


def crossing_jobs(folder, benches=None, corners=CROSSINGS):
    return [Job(config, bench, corner, Path(folder) / bench / corner)
            for bench, config in BENCHES if not benches or bench in benches for corner in corners]


def gmin_jobs(folder, benches=None):
    return [Job(config, bench, corner, Path(folder) / label / bench / corner)
            for bench in GMIN_BENCHES if not benches or bench in benches
            for corner in GMIN_CORNERS for label, config in GMIN_CONFIGS]


# tables

def number(value):
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}"


def bit_read(level, vdd):
    """The bit a Q level reads as, or None within 10% of VDD of the middle."""
    if abs(level - vdd / 2) <= 0.1 * vdd:
        return None
    return int(level > vdd / 2)


def judge(figure, value, figure_rows, vdd=None):
    """The marks of one figure against its rows: '' when every binding row holds."""
    marks = []
    for row in figure_rows:
        holds = row.holds(value)
        if holds is False:
            marks.append(f"{row.name} stretch missed" if row.stretch else "**missed**")
    if figure in EXPECTED_BITS:
        if vdd is None:
            raise MeasureError(f"{figure}: no supply to judge the bit by")
        bit = bit_read(value, vdd)
        if bit != EXPECTED_BITS[figure]:
            marks.append(f"**reads {'nothing' if bit is None else bit}**")
    return ", ".join(dict.fromkeys(marks))


def crossing_tables(runs, config_rows, vdds):
    """Markdown, one table per bench: figures down, crossing corners across."""
    out = []
    for bench in dict.fromkeys(run.bench for run in runs):
        mine = {run.corner: run for run in runs if run.bench == bench}
        corners = list(mine)
        figure_rows = config_rows[mine[corners[0]].config]
        names = list(dict.fromkeys(name for run in mine.values() for name in run.figures))
        out += [f"### {bench}", "", "| Figure | Row | " + " | ".join(corners) + " |",
                "|---|---|" + "---|" * len(corners)]
        for name in names:
            figure = f"{bench}.{name}"
            found = figure_rows.get(figure, [])
            if found:
                label = "; ".join(row.limit for row in found)
            elif figure in EXPECTED_BITS:
                label = f"no row; Q should read {EXPECTED_BITS[figure]}"
            else:
                label = "no row"
            cells = []
            for corner in corners:
                run = mine[corner]
                if run.status != "ran":
                    cells.append(run.status)
                elif name not in run.figures:
                    cells.append("not printed")
                else:
                    value = run.figures[name]
                    mark = judge(figure, value, found, vdds.get(corner))
                    cells.append(number(value) + (f" {mark}" if mark else ""))
            out.append(f"| {name} | {label} | " + " | ".join(cells) + " |")
        cpu = [number(mine[c].cpu_s) if math.isfinite(mine[c].cpu_s) else "none" for c in corners]
        out.append("| ngspice analysis (s) | | " + " | ".join(cpu) + " |")
        out.append("")
        for corner in corners:
            run = mine[corner]
            if run.status != "ran":
                out.append(f"{corner} {run.status}: {run.message}")
                out.append("")
    return "\n".join(out)


def change_pct(before, after):
    if before == after:
        return 0.0
    if before == 0:
        return math.inf
    return 100 * (after - before) / abs(before)


def gmin_tables(runs):
    """Markdown, one table per bench: each figure at the default gmin and at 1e-15, with the change."""
    out = []
    by = {(run.bench, run.corner, _label(run.config)): run for run in runs}
    first, second = (label for label, _ in GMIN_CONFIGS)
    for bench in GMIN_BENCHES:
        corners = [c for c in GMIN_CORNERS if (bench, c, first) in by or (bench, c, second) in by]
        if not corners:
            continue
        out += [f"### {bench}", "", f"| Corner | Figure | {GMIN_LABELS[first]} | {GMIN_LABELS[second]} | Change |",
                "|---|---|---|---|---|"]
        notes = []
        for corner in corners:
            pair = [by.get((bench, corner, label)) for label in (first, second)]
            for run in pair:
                if run is None:
                    notes.append(f"{corner}: not run")
                elif run.status != "ran":
                    notes.append(f"{corner} at {GMIN_LABELS[_label(run.config)]} {run.status}: {run.message}")
            names = list(dict.fromkeys(name for run in pair if run for name in run.figures))
            for name in names:
                values = [run.figures.get(name) if run else None for run in pair]
                cells = [number(v) if v is not None else "none" for v in values]
                if None in values:
                    change = "none"
                else:
                    pct = change_pct(*values)
                    change = f"{pct:+.2f}%" if math.isfinite(pct) else "from 0"
                    if f"{bench}.{name}" in GMIN_BOUND and not abs(pct) < GMIN_BOUND_PCT:
                        change += " **over 10%**"
                out.append(f"| {corner} | {name} | {cells[0]} | {cells[1]} | {change} |")
        cpu = []
        for corner in corners:
            seconds = [by[(bench, corner, label)].cpu_s if (bench, corner, label) in by else math.nan
                       for label in (first, second)]
            cpu.append(f"{corner} {' and '.join(number(s) if math.isfinite(s) else 'none' for s in seconds)}")
        out += ["", f"ngspice analysis time (s), {first} and {second}: {'; '.join(cpu)}.", ""]
        out += [note + "\n" for note in notes]
    return "\n".join(out)


def _label(config):
    for label, path in GMIN_CONFIGS:
        if path == config:
            return label
    raise MeasureError(f"{config} is not a gmin configuration")


def header(runs):
    commits = sorted({run.commit for run in runs})
    seconds = [run.cpu_s for run in runs if math.isfinite(run.cpu_s)]
    return (f"Runs of commit {', '.join(commits)}, one signoff sim each, nominal. "
            f"{len(runs)} runs, {sum(seconds):.0f} s of ngspice analysis.\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=("run", "table"))
    parser.add_argument("plan", choices=("crossings", "gmin"))
    parser.add_argument("--out", type=Path)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--corner", action="append", help="these corners in place of the crossings")
    parser.add_argument("-j", "--jobs", type=int, default=MAX_JOBS)
    args = parser.parse_args(argv)
    folder = args.out or ROOT / "build" / args.plan
    if args.plan == "crossings":
        jobs = crossing_jobs(folder, args.bench, tuple(args.corner or CROSSINGS))
    elif args.corner:
        parser.error("the gmin record has its own corners")
    else:
        jobs = gmin_jobs(folder, args.bench)
    try:
        if args.plan == "gmin":
            gmin_config()
        if args.action == "run":
            run_all(jobs, args.jobs)
        runs = [read_run(job) for job in jobs]
        if args.plan == "crossings":
            loaded = {config: load_config(config) for config in {MACRO, SLICE}}
            config_rows = {config: rows(data) for config, data in loaded.items()}
            vdds = {job.corner: corner_vdd(loaded[MACRO], job.corner) for job in jobs}
            text = header(runs) + "\n" + crossing_tables(runs, config_rows, vdds)
        else:
            text = header(runs) + "\n" + gmin_tables(runs)
    except MeasureError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    (folder / "tables.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
