import json
import math
import sys

import pytest

from enkfive import crossings
from enkfive.crossings import Job, Row, Run
from enkfive.waves import MeasureError

HOLD_OUT = ("hold_snm ss_hot: level_mv=304.05, snm_mv=336.81, lobe_a_mv=336.81, lobe_b_mv=336.81\n"
            "Not a sign-off. Schematic of srcref, bitcell5t, colio; runs in /tmp/x/spec\n")
HOLD_POST = "level_mv = 304.049\nsnm_mv = 336.812\nlobe_a_mv = 336.812\nlobe_b_mv = 336.812\n"
HOLD_LOG = ("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
            "Total analysis time (seconds) = 1.5\n"
            "Total analysis time (seconds) = 3.25\n")
FAILED_OUT = ("entry ff_cold: ngspice: timestep too small; see /tmp/x/run.log\n"
              "Not a sign-off. Schematic of srcref; runs in /tmp/x/spec\n")


# signoff sim's line

def test_parse_summary_gives_the_rounded_figures():
    figures, message = crossings.parse_summary(HOLD_OUT, "hold_snm", "ss_hot", 0)
    assert figures == {"level_mv": "304.05", "snm_mv": "336.81", "lobe_a_mv": "336.81", "lobe_b_mv": "336.81"}
    assert message == ""


def test_parse_summary_gives_the_failure():
    figures, message = crossings.parse_summary(FAILED_OUT, "entry", "ff_cold", 1)
    assert figures == {}
    assert message.startswith("ngspice: timestep too small")


@pytest.mark.parametrize("stdout, rc", [
    ("", 0),
    (HOLD_OUT + HOLD_OUT, 0),
    (HOLD_OUT.replace("ss_hot", "ss_cold"), 0),
    (HOLD_OUT, 1),
    (FAILED_OUT.replace("entry ff_cold", "hold_snm ss_hot"), 0),
    ("hold_snm ss_hot: level_mv=304.05, snm_mv=nan\n", 0),
])
def test_parse_summary_rejects(stdout, rc):
    with pytest.raises(MeasureError):
        crossings.parse_summary(stdout, "hold_snm", "ss_hot", rc)


def test_netlists_names_the_views():
    assert crossings.netlists(HOLD_OUT) == "Schematic of srcref, bitcell5t, colio"
    assert crossings.netlists("") == ""


# logs

def test_log_figures_and_analysis_time():
    logged = crossings.log_figures(HOLD_LOG + HOLD_POST + "q0_end              =  1.19523e+00\n")
    assert logged["level_mv"] == [304.049]
    assert logged["q0_end"] == [1.19523]
    assert "TEMP" not in logged and "Total" not in logged
    # rusage totals are cumulative
    assert crossings.analysis_seconds(HOLD_LOG) == 3.25
    assert math.isnan(crossings.analysis_seconds(HOLD_POST))


@pytest.mark.parametrize("token, half", [("337.17", 0.005), ("0.6", 0.05), ("0", 0.5), ("1.2e-05", 5e-7),
                                         ("-3.5E+02", 5.0)])
def test_half_digit(token, half):
    assert crossings.half_digit(token) == pytest.approx(half)


def test_precise_takes_the_logged_value_that_agrees():
    logged = {"snm_mv": [336.2, 336.812], "level_mv": [304.049]}
    assert crossings.precise({"snm_mv": "336.81", "level_mv": "304.05"}, logged) == \
        {"snm_mv": 336.812, "level_mv": 304.049}


@pytest.mark.parametrize("rounded", [{"snm_mv": "336.91"}, {"level_mv": "304.05", "kick_ns": "1.2"},
                                     {"snm_mv": "-336.81"}])
def test_precise_rejects_a_figure_not_logged(rounded):
    with pytest.raises(MeasureError):
        crossings.precise(rounded, {"snm_mv": [336.812], "level_mv": [304.049]})


# run records

def write_run(tmp_path, stdout, rc=0, stopped=False, post=HOLD_POST, bench="hold_snm", corner="ss_hot"):
    job = Job("sweeps/crossings.toml", bench, corner, tmp_path / bench / corner)
    folder = job.folder / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(HOLD_LOG)
    (folder / "post.log").write_text(post)
    job.record.write_text(json.dumps({"command": " ".join(job.command), "commit": "abc1234", "rc": rc,
                                      "stopped": stopped, "wall_s": 12.5, "stdout": stdout}))
    return job


def test_read_run_of_a_good_run(tmp_path):
    run = crossings.read_run(write_run(tmp_path, HOLD_OUT))
    assert run.status == "ran"
    assert run.figures == {"level_mv": 304.049, "snm_mv": 336.812, "lobe_a_mv": 336.812, "lobe_b_mv": 336.812}
    assert run.cpu_s == 3.25 and run.wall_s == 12.5 and run.commit == "abc1234"
    assert run.netlists == "Schematic of srcref, bitcell5t, colio"
    assert "--samples 0" in run.command and "--corner ss_hot" in run.command


def test_read_run_of_a_failed_and_a_stopped_run(tmp_path):
    failed = crossings.read_run(write_run(tmp_path, FAILED_OUT, rc=1, bench="entry", corner="ff_cold"))
    assert failed.status == "failed" and "timestep too small" in failed.message and failed.figures == {}
    out = "junction ss_hot: ngspice had not finished after 30 minutes; see run.log\n"
    late = crossings.read_run(write_run(tmp_path, out, rc=1, bench="junction"))
    assert late.status == "stopped"
    ours = crossings.read_run(write_run(tmp_path, "", rc=-15, stopped=True, bench="cycles5"))
    assert ours.status == "stopped" and "make" in ours.message


def test_read_run_rejects_missing_and_garbled_records(tmp_path):
    job = write_run(tmp_path, HOLD_OUT, post="level_mv = 304.049\n")
    with pytest.raises(MeasureError):
        crossings.read_run(job)
    job.record.write_text("{not json")
    with pytest.raises(MeasureError):
        crossings.read_run(job)
    job.record.write_text(json.dumps({"rc": 0}))
    with pytest.raises(MeasureError):
        crossings.read_run(job)
    job.record.unlink()
    with pytest.raises(MeasureError):
        crossings.read_run(job)


# configurations and rows

def test_load_config_follows_includes(tmp_path):
    (tmp_path / "a.toml").write_text('kind = "models"\n[[corner]]\nname = "tt"\nvdd = 1.2\n'
                                     '[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 50\n')
    (tmp_path / "b.toml").write_text('include = "a.toml"\n[[spec]]\nname = "flat"\nfigure = "ac.ripple_db"\n'
                                     'max = 1\nstretch = true\ncorners = ["tt"]\n')
    (tmp_path / "c.toml").write_text('include = ["b.toml", "d.toml"]\npatience = 3\n')
    (tmp_path / "d.toml").write_text('[[corner]]\nname = "hot"\nvdd = 1.08\n')
    config = crossings.load_config("c.toml", root=tmp_path)
    assert [c["name"] for c in config["corner"]] == ["tt", "hot"]
    assert config["patience"] == 3 and config["kind"] == "models"
    assert crossings.corner_vdd(config, "hot") == 1.08
    found = crossings.rows(config)
    assert found["ac.gain_db"] == [Row("gain", "ac.gain_db", min=50)]
    assert found["ac.ripple_db"][0].stretch and found["ac.ripple_db"][0].corners == ("tt",)
    with pytest.raises(MeasureError):
        crossings.corner_vdd(config, "cold")


@pytest.mark.parametrize("text", ['include = "nothere.toml"\n', 'kind = \n', 'include = "a.toml"\nkind = "cells"\n'])
def test_load_config_rejects(tmp_path, text):
    (tmp_path / "a.toml").write_text('kind = "models"\n')
    (tmp_path / "c.toml").write_text(text)
    with pytest.raises(MeasureError):
        crossings.load_config("c.toml", root=tmp_path)


def test_row_limits_and_judgement():
    low = Row("margin", "b.margin_mv", unit="mV", min=50, samples=40, statistic="3sigma")
    high = Row("leak", "b.leak_pa", unit="pA", max=400, corners=("ff_hot",))
    stretch = Row("leak_stretch", "b.leak_pa", unit="pA", max=150, stretch=True)
    told = Row("junction", "b.fwd_ua", unit="uA")
    assert (low.holds(50), low.holds(49.9), high.holds(400), high.holds(400.1)) == (True, False, True, False)
    assert told.holds(1e9) is None
    assert low.limit == "margin, at least 50 mV (3sigma of 40 samples, here nominal)"
    assert high.limit == "leak, at most 400 pA (set at ff_hot)"
    assert told.limit == "junction, reported"
    assert crossings.judge("b.leak_pa", 120, [high, stretch]) == ""
    assert crossings.judge("b.leak_pa", 200, [high, stretch]) == "leak_stretch stretch missed"
    assert crossings.judge("b.leak_pa", 450, [high, stretch]) == "**missed**, leak_stretch stretch missed"
    assert crossings.judge("b.margin_mv", -10, [low]) == "**missed**"


def test_judge_reads_the_q_bits():
    assert crossings.judge("cycles5.q0_end", 0.01, [], vdd=1.2) == ""
    assert crossings.judge("cycles5.q0_end", 1.19, [], vdd=1.2) == "**reads 1**"
    assert crossings.judge("cycles5.q15_end", 0.65, [], vdd=1.2) == "**reads nothing**"
    assert crossings.judge("cycles5.q15_end", 1.07, [], vdd=1.08) == ""
    with pytest.raises(MeasureError):
        crossings.judge("cycles5.q15_end", 1.07, [])


# tables

def ran(bench, corner, config="sweeps/crossings.toml", cpu=2.0, **figures):
    return Run(bench, corner, config, "ran", figures=figures, cpu_s=cpu, commit="abc1234")


def test_number():
    assert [crossings.number(v) for v in (0, 336.812, 2.3581, 0.021549, 1234.56, -29.31)] == \
        ["0", "336.8", "2.358", "0.0215", "1235", "-29.31"]


def test_crossing_tables():
    rows = {"sweeps/crossings.toml": {"leakage.leak_pa_per_bit": [Row("standby_leakage", "leakage.leak_pa_per_bit",
                                                                      unit="pA", max=400)]}}
    runs = [ran("leakage", "ss_hot", leak_pa_per_bit=120.0, vs_mv=300.0),
            ran("leakage", "ff_cold", leak_pa_per_bit=20.0, vs_mv=350.0),
            Run("leakage", "ff_hot_lv", "sweeps/crossings.toml", "failed", message="ngspice: singular matrix"),
            ran("leakage", "ff_hot_wcs", leak_pa_per_bit=450.0, vs_mv=320.0)]
    text = crossings.crossing_tables(runs, rows, {})
    lines = text.splitlines()
    assert lines[0] == "### leakage"
    assert lines[2] == "| Figure | Row | ss_hot | ff_cold | ff_hot_lv | ff_hot_wcs |"
    assert "| leak_pa_per_bit | standby_leakage, at most 400 pA | 120.0 | 20.00 | failed | 450.0 **missed** |" in lines
    assert "| vs_mv | no row | 300.0 | 350.0 | failed | 320.0 |" in lines
    assert "ff_hot_lv failed: ngspice: singular matrix" in lines


def test_change_pct():
    assert crossings.change_pct(100.0, 105.0) == pytest.approx(5.0)
    assert crossings.change_pct(-20.0, -22.0) == pytest.approx(-10.0)
    assert crossings.change_pct(0.0, 0.0) == 0.0
    assert crossings.change_pct(0.0, 1.0) == math.inf


def test_gmin_tables():
    default, low = "sweeps/gmin_default.toml", crossings.GMIN_LOW
    runs = [ran("hold_snm", "tt", default, level_mv=337.172, snm_mv=375.5),
            ran("hold_snm", "tt", low, level_mv=337.172, snm_mv=375.6),
            ran("entry", "ss_cold", default, clamp_mv=300.0, entry_dev_pct=4.0),
            ran("entry", "ss_cold", low, clamp_mv=315.0, entry_dev_pct=4.5),
            Run("entry", "sf_cold", low, "failed", message="ngspice: timestep too small")]
    lines = crossings.gmin_tables(runs).splitlines()
    assert "| tt | level_mv | 337.2 | 337.2 | +0.00% |" in lines
    assert "| ss_cold | clamp_mv | 300.0 | 315.0 | +5.00% |" in lines
    assert "| ss_cold | entry_dev_pct | 4.000 | 4.500 | +12.50% **over 10%** |" in lines
    assert "sf_cold: not run" in lines
    assert "sf_cold at gmin 1e-15 failed: ngspice: timestep too small" in lines
    with pytest.raises(MeasureError):
        crossings.gmin_tables([ran("entry", "tt", "signoff/enkfivetsram.toml", clamp_mv=1.0)])


# running

class Sleeper(Job):
    @property
    def command(self):
        return [sys.executable, "-c", "import time; print('entry tt: clamp_mv=1', flush=True); time.sleep(30)"]


def test_run_job_stops_a_long_run(tmp_path):
    job = Sleeper("sweeps/crossings.toml", "entry", "tt", tmp_path / "entry" / "tt")
    record = crossings.run_job(job, limit=1, root=tmp_path)
    assert record["stopped"] and record["wall_s"] < 20
    assert json.loads(job.record.read_text())["stopped"]
    assert crossings.read_run(job).status == "stopped"


def test_run_all_keeps_to_two_runs():
    with pytest.raises(MeasureError):
        crossings.run_all([], workers=3)


def test_plans():
    jobs = crossings.crossing_jobs("out")
    assert len(jobs) == 8 * 5 and len(set(job.folder for job in jobs)) == 40
    assert {job.corner for job in jobs} == set(crossings.CROSSINGS)
    assert [job.config for job in jobs if job.bench == "slice_read"] == [crossings.SLICE] * 5
    jobs = crossings.gmin_jobs("out", ["entry"])
    assert len(jobs) == 6 and {job.bench for job in jobs} == {"entry"}


# the sweeps' configurations

def test_crossing_corners_are_new_and_complete():
    config = crossings.load_config(crossings.MACRO)
    names = [corner["name"] for corner in config["corner"]]
    assert len(names) == len(set(names))
    assert set(crossings.CROSSINGS) <= set(names)
    for corner in config["corner"]:
        assert corner["params"] == {"rgnd": -0.2}
    slice_names = [corner["name"] for corner in crossings.load_config(crossings.SLICE)["corner"]]
    assert set(crossings.CROSSINGS) <= set(slice_names)


def test_gmin_configuration_differs_only_in_gmin(tmp_path):
    for name in ("signoff/enkfivetsram.toml", "signoff/enkfivetsram.limits.toml", "sweeps/gmin_default.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text((crossings.ROOT / name).read_text())
    crossings.gmin_config(root=tmp_path)
    project = crossings.load_config("signoff/enkfivetsram.toml", root=tmp_path)
    default = crossings.load_config("sweeps/gmin_default.toml", root=tmp_path)
    low = crossings.load_config(crossings.GMIN_LOW, root=tmp_path)
    assert default.pop("patience") == 3 and low.pop("patience") == 3
    assert low["spice"].pop("options") == project["spice"].pop("options") + " gmin=1e-15"
    default["spice"].pop("options")
    assert low == project == default


def test_gmin_configuration_needs_one_options_line(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/enkfivetsram.toml").write_text('[spice]\n')
    with pytest.raises(MeasureError):
        crossings.gmin_config(root=tmp_path)
    (tmp_path / "signoff/enkfivetsram.toml").write_text('[spice]\noptions = "a"\noptions = "b"\n')
    with pytest.raises(MeasureError):
        crossings.gmin_config(root=tmp_path)


def test_plan_at_other_corners():
    jobs = crossings.crossing_jobs("out", ["entry"], ("fs_hot", "ff_hot"))
    assert [job.corner for job in jobs] == ["fs_hot", "ff_hot"]
    assert jobs[0].folder.as_posix() == "out/entry/fs_hot"
