import os
import shutil
import tomllib
from pathlib import Path

import pytest

from scripts import crossed_table, iref_table, mismatch_table, sweep_runs, systematic_table
from scripts.sweep_runs import SweepError

ROWS = [
    ({"name": "crossover", "figure": "driver.both_off_ns"}, {"name": "crossover", "figure": "driver.both_off_ns", "max": 0, "unit": "ns"}),
    ({"name": "stability", "figure": "ota_loop.phase_margin_deg"}, {"name": "stability", "figure": "ota_loop.phase_margin_deg", "min": 60, "unit": "deg"}),
    ({"name": "filter_tau_loaded", "figure": "vset_filter.tau_loaded_us"},
     {"name": "filter_tau_loaded", "figure": "vset_filter.tau_loaded_us", "min": 0.3, "max": 0.6, "unit": "us"}),
]


def write_run(root, bench, point, run_log="", post_log=None):
    folder = root / "spec" / bench / sweep_runs.folder_name(point)
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return folder


# READING THE RUNS

def test_outcomes_tell_figures_from_faults():
    text = ("driver ss_cold_1v32: go_fall_ns=0.87952, both_off_ns=0\n"
            "ota_loop ff_hot_1v08: ngspice: Timestep too small; see build/crossed/blocks/spec/ota_loop/ff_hot_1v08/run.log\n"
            "row crossover, met: 0 ns\n"
            "Not a sign-off. Schematic of bias_mirror; runs in build/crossed/blocks/spec\n")
    outcomes = sweep_runs.read_outcomes(text)
    assert outcomes[("driver", "ss_cold_1v32")] == ""
    assert outcomes[("ota_loop", "ff_hot_1v08")].startswith("ngspice: Timestep too small")
    assert len(outcomes) == 2


@pytest.mark.parametrize("text", ["", "SIGNOFF ERROR: deck of bench clock: there is no file benches/clock.sp\n"])
def test_an_empty_or_refused_sweep_fails(text):
    with pytest.raises(SweepError):
        sweep_runs.read_outcomes(text)


def test_post_figures_come_before_the_deck_and_the_last_one_counts(tmp_path):
    folder = write_run(tmp_path, "driver", "tt", "both_off_ns = 9\ntotal_min_ua = 7.5\ntotal_min_ua = 7.0\n", "both_off_ns = 0.25\n")
    assert sweep_runs.printed(folder, "both_off_ns") == 0.25
    assert sweep_runs.printed(folder, "total_min_ua") == 7.0


@pytest.mark.parametrize("log", ["phase_margin_deg = abc\n", "phase_margin_deg = nan\n", "pm_ota1_ph1 = 71\n"])
def test_a_garbled_or_missing_figure_fails(tmp_path, log):
    folder = write_run(tmp_path, "ota_loop", "tt", log)
    with pytest.raises(SweepError):
        sweep_runs.printed(folder, "phase_margin_deg")


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(SweepError):
        sweep_runs.printed(tmp_path / "spec" / "driver" / "tt", "both_off_ns")
    assert "missing" in sweep_runs.first_error(tmp_path / "spec" / "driver" / "tt")


def test_included_rows_add_up(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    Path("limits.toml").write_text('[[spec]]\nname = "psrr"\nfigure = "psrr.psrr_db"\nmin = 30\n')
    Path("config.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "crossover"\nfigure = "driver.both_off_ns"\nmax = 0\n')
    rows = sweep_runs.rows_by_name(sweep_runs.load_config("config.toml"))
    assert rows["psrr"]["min"] == 30 and rows["crossover"]["max"] == 0


# CROSSED CORNERS

def test_crossed_figures_of_a_known_run_and_their_misses(tmp_path):
    write_run(tmp_path, "driver", "ff_hot_1v08", "", "both_off_ns = 0.3\n")
    write_run(tmp_path, "ota_loop", "ff_hot_1v08", "pm_ota1_ph1 = 48.5\nphase_margin_deg = 48.5\n")
    write_run(tmp_path, "ota_loop", "sf_cold", "phase_margin_deg = 71.2\n")
    outcomes = {("driver", "ff_hot_1v08"): "", ("ota_loop", "ff_hot_1v08"): "", ("ota_loop", "sf_cold"): ""}
    results = {(bench, crossing): crossed_table.collect(outcomes, tmp_path, ROWS, bench, crossing) for bench, crossing in outcomes}
    assert results[("driver", "ff_hot_1v08")] == {"crossover": 0.3}
    assert results[("ota_loop", "ff_hot_1v08")] == {"stability": 48.5}
    lines = crossed_table.table(results, ROWS, ["ff_hot_1v08", "sf_cold"], ["driver", "ota_loop"])
    assert lines[0] == "| crossing | crossover (at most 0 ns) | stability (at least 60 deg) |"
    assert lines[2] == "| ff_hot_1v08 | 0.3 (miss) | 48.5 (miss) |"
    assert lines[3] == "| sf_cold | not run | 71.2 |"
    failures, misses = crossed_table.problems(results, ROWS)
    assert len(misses) == 2 and failures == []


def test_a_failed_or_silent_run_is_a_failure(tmp_path):
    outcomes = {("driver", "sf_hot"): "ngspice: Timestep too small; see run.log"}
    failed = crossed_table.collect(outcomes, tmp_path, ROWS, "driver", "sf_hot")
    silent = crossed_table.collect(outcomes, tmp_path, ROWS, "driver", "fs_hot")
    assert isinstance(failed, SweepError) and "Timestep" in str(failed)
    assert isinstance(silent, SweepError)
    failures, _ = crossed_table.problems({("driver", "sf_hot"): failed, ("driver", "fs_hot"): silent}, ROWS)
    assert len(failures) == 2


def test_a_figure_missing_from_a_run_that_ran_is_a_failure(tmp_path):
    write_run(tmp_path, "driver", "sf_hot", "go_fall_ns = 1\n", "")
    results = {("driver", "sf_hot"): crossed_table.collect({("driver", "sf_hot"): ""}, tmp_path, ROWS, "driver", "sf_hot")}
    failures, _ = crossed_table.problems(results, ROWS)
    assert "crossover has no value" in failures[0]
    assert crossed_table.table(results, ROWS, ["sf_hot"], ["driver"])[2] == "| sf_hot | no value |"


@pytest.mark.parametrize("order", [1, -1])
def test_the_chain_goes_to_the_least_margin_and_the_shortest_filter(order):
    crossings = ["ss_hot_bcs", "ff_cold_1v08", "ff_hot_wcs"][::order]
    results = {
        ("ota_loop", "ss_hot_bcs"): {"stability": 66.0}, ("ota_loop", "ff_cold_1v08"): {"stability": 61.5}, ("ota_loop", "ff_hot_wcs"): {"stability": 70.0},
        ("vset_filter", "ss_hot_bcs"): {"filter_tau_loaded": 0.40}, ("vset_filter", "ff_cold_1v08"): {"filter_tau_loaded": 0.39},
        ("vset_filter", "ff_hot_wcs"): {"filter_tau_loaded": 0.58},
    }
    assert crossed_table.worst_crossings(results, ROWS, crossings) == ["ff_cold_1v08", "ss_hot_bcs"]


def test_equal_filters_go_to_the_crossing_listed_first():
    results = {("ota_loop", name): {"stability": 70.0} for name in ("a", "b", "c")}
    results[("ota_loop", "c")] = {"stability": 65.0}
    results |= {("vset_filter", name): {"filter_tau_loaded": 0.4} for name in ("a", "b", "c")}
    assert crossed_table.worst_crossings(results, ROWS, ["c", "b", "a"]) == ["c", "b"]


def test_a_sweep_row_needs_its_sign_off_row():
    with pytest.raises(SweepError):
        crossed_table.recorded_rows({"spec": [{"name": "nonoverlap", "figure": "clock.nonoverlap_ns"}]}, {"spec": [ROWS[0][1]]})


def test_the_document_is_written_from_a_failed_sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed_table, "OUT", tmp_path)
    monkeypatch.setattr(crossed_table, "DOC", tmp_path / "crossed.md")
    (tmp_path / "blocks.log").write_text("SIGNOFF ERROR: the configuration can't be read\n")
    (tmp_path / "blocks.commit").write_text("abc1234\n")
    assert crossed_table.main(["--write-only"]) == 1
    text = (tmp_path / "crossed.md").read_text()
    assert "scripts/crossed_table.py" in text and "run failed" in text and "Not run" in text
    assert "on commit abc1234" in text
    assert "unit_array is simulated from its extracted layout" in text


def test_a_sweep_without_its_commit_cannot_be_written(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed_table, "OUT", tmp_path)
    monkeypatch.setattr(crossed_table, "DOC", tmp_path / "crossed.md")
    (tmp_path / "blocks.log").write_text("SIGNOFF ERROR: the configuration can't be read\n")
    with pytest.raises(SystemExit):
        crossed_table.main(["--write-only"])
    assert not (tmp_path / "crossed.md").exists()


def test_a_missing_sweep_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed_table, "OUT", tmp_path)
    monkeypatch.setattr(crossed_table, "DOC", tmp_path / "crossed.md")
    with pytest.raises(OSError):
        crossed_table.main(["--write-only"])


def test_sweeps_simulate_what_the_sign_off_simulates():
    sign_off = tomllib.loads(Path("signoff/ranked_vset.toml").read_text())
    benches = {bench["name"]: bench for bench in sign_off["bench"]}
    # The set-point bench holds no unit array, so the mismatch sweep needs no [[cell]] for it, and the
    # offset bench holds only the OTA and its bias.
    shared = {"sweeps/crossed.toml": ["library", "spice", "cell"], "sweeps/mismatch.toml": ["library", "spice"],
              "sweeps/ota_offset.toml": ["spice"], "sweeps/iref.toml": ["library", "spice", "cell"]}
    for path, keys in shared.items():
        sweep = tomllib.loads(Path(path).read_text())
        for key in keys:
            assert sweep.get(key) == sign_off.get(key), f"{path}: {key}"
        for bench in sweep["bench"]:
            if bench["name"] in benches:
                assert bench == benches[bench["name"]], f"{path}: {bench['name']}"
    crossed_table.recorded_rows(sweep_runs.load_config(crossed_table.CONFIG), sweep_runs.load_config(crossed_table.SIGN_OFF))
    iref_table.judged_rows(sweep_runs.load_config(iref_table.CONFIG), sweep_runs.load_config(iref_table.SIGN_OFF))
    limits = tomllib.loads(Path("signoff/ranked_vset.limits.toml").read_text())
    assert sweep_runs.load_config(iref_table.CONFIG)["corner"] == limits["corner"]


# SET-POINT UNDER MISMATCH

FUNCTION = {"name": "function", "figure": "step.vset_track_mv", "max": 5, "unit": "mV"}


def write_sample(root, sample, offset, corner="tt", level=4, drift=0.01, ota1=0.3, ota2=-0.2):
    log = f"vset_offset_mv = {offset}\nvset_drift_mv = {drift}\nota1_input_mv = {ota1}\nota2_input_mv = {ota2}\n"
    return write_run(root, "setpoint", mismatch_table.sample_point(corner, level, sample), log)


def write_point(corner, level, offsets, commit="abc1234"):
    out = mismatch_table.runs_folder(corner, level)
    for sample, offset in enumerate(offsets, 1):
        write_sample(out, sample, offset, corner, level)
    Path(f"{out}.log").write_text(f"setpoint {systematic_table.point(corner, level)} mismatch: vset_offset_mv=0.1..0.2(sigma 0.05)\n")
    if commit:
        Path(f"{out}.commit").write_text(commit + "\n")
    return out


def write_systematic(root, monkeypatch, offsets):
    """Runs of make systematic at 0.1 mV, but for the offsets given by (corner, level)."""
    out = root / "systematic" / "runs"
    monkeypatch.setattr(systematic_table, "OUT", out)
    corners = [corner["name"] for corner in sweep_runs.load_config(systematic_table.CONFIG)["corner"]]
    for corner in corners:
        for level in systematic_table.LEVELS:
            write_level(out, corner, level, offsets.get((corner, level), 0.1))
    Path(f"{out}.log").write_text(printed_levels(corners))
    return out


@pytest.fixture
def mismatch_files(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch_table, "RUNS", tmp_path / "mismatch")
    monkeypatch.setattr(mismatch_table, "DOC", tmp_path / "mismatch.md")
    monkeypatch.setattr(mismatch_table, "SAMPLES", 3)
    return tmp_path


def test_a_sample_is_named_as_signoff_names_it():
    assert mismatch_table.sample_point("ff_hot", 0, 3) == "ff_hot level=0.0 sample 3"
    assert sweep_runs.folder_name(mismatch_table.sample_point("ff_hot", 0, 3)) == "ff_hot_level_0.0_sample_3"
    assert str(mismatch_table.runs_folder("ff_hot", 0)) == "build/mismatch/ff_hot_level0"
    outcomes = sweep_runs.read_outcomes("setpoint ff_hot level=0.0 mismatch: vset_offset_mv=-1..2(sigma 1.1)\n")
    assert outcomes == {("setpoint", "ff_hot level=0.0"): ""}


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_sample_is_the_largest_magnitude(order):
    assert mismatch_table.worst([1.5, -3.2][::order]) == -3.2
    assert mismatch_table.worst([3.2, -1.5][::order]) == 3.2


@pytest.mark.parametrize("first, second", [(-2.5, 1.75), (1.75, -2.5), (2.5, -1.75), (-1.75, 2.5)])
def test_the_second_point_has_the_largest_systematic_error(tmp_path, monkeypatch, first, second):
    write_systematic(tmp_path, monkeypatch, {("ss_cold", 0): first, ("ff_hot", 8): second})
    point, offset = mismatch_table.largest_systematic()
    assert abs(offset) == 2.5
    assert (point, offset) == ((("ss_cold", 0), first) if abs(first) > abs(second) else (("ff_hot", 8), second))


def test_mismatch_figures_of_known_samples(tmp_path):
    for sample, offset in ((1, 1.0), (2, -2.0), (3, 4.0)):
        write_sample(tmp_path, sample, offset)
    values, failed, doubt = mismatch_table.collect("setpoint tt level=4.0 mismatch: vset_offset_mv=-2..4(sigma 3.06)\n", tmp_path, "tt", 4, 3)
    assert failed == {} and doubt == ""
    text = "\n".join(mismatch_table.section("tt", 4, values, failed, FUNCTION, 3))
    assert "| vset_offset_mv | 1 | 3 | 4 | at most 5 mV in magnitude |" in text
    assert "3 of 3 samples ran and 0 of them miss the function row. The worst set-point error is 4 mV, which meets the function row." in text


def test_a_mismatch_miss_is_marked(tmp_path):
    write_sample(tmp_path, 1, 0.5, "ss_hot", 8)
    write_sample(tmp_path, 2, -6.25, "ss_hot", 8)
    values, failed, doubt = mismatch_table.collect("setpoint ss_hot level=8.0 mismatch: vset_offset_mv=-6.25..0.5(sigma 4.77)\n", tmp_path, "ss_hot", 8, 2)
    text = "\n".join(mismatch_table.section("ss_hot", 8, values, failed, FUNCTION, 2))
    assert "| 1 | 0.5 |" in text and "| 2 | -6.25 (miss) |" in text
    assert "1 of them miss the function row. The worst set-point error is -6.25 mV, which misses the function row." in text


def test_a_failed_sample_is_written_as_a_failure(tmp_path):
    write_sample(tmp_path, 1, 0.5)
    write_run(tmp_path, "setpoint", mismatch_table.sample_point("tt", 4, 2), "doAnalyses: TRAN:  Timestep too small\n")
    write_sample(tmp_path, 3, 0.7)
    values, failed, doubt = mismatch_table.collect("setpoint tt level=4.0 mismatch: 1 of 3 runs failed: ngspice: Timestep too small; see x\n",
                                                   tmp_path, "tt", 4, 3)
    assert sorted(values) == [1, 3] and list(failed) == [2]
    text = "\n".join(mismatch_table.section("tt", 4, values, failed, FUNCTION, 3))
    assert "| 2 | run failed |" in text and "- sample 2: doAnalyses" in text


@pytest.mark.parametrize("log", ["vset_offset_mv = x\n", ""])
def test_a_garbled_or_missing_sample_figure_fails(tmp_path, log):
    write_sample(tmp_path, 1, 0.5)
    write_run(tmp_path, "setpoint", mismatch_table.sample_point("tt", 4, 2), log)
    values, failed, doubt = mismatch_table.collect("setpoint tt level=4.0 mismatch: vset_offset_mv=0.5\n", tmp_path, "tt", 4, 2)
    assert list(values) == [1] and list(failed) == [2]


def test_failures_that_the_logs_do_not_show_fail_the_sweep(tmp_path):
    write_sample(tmp_path, 1, 0.5)
    write_sample(tmp_path, 2, 0.6)
    values, failed, doubt = mismatch_table.collect("setpoint tt level=4.0 mismatch: 1 of 2 runs failed: the measure x found nothing\n",
                                                   tmp_path, "tt", 4, 2)
    assert len(values) == 2 and failed == {} and "do not show" in doubt
    with pytest.raises(SweepError):
        mismatch_table.collect("Not a sign-off.\n", tmp_path, "tt", 4, 2)
    with pytest.raises(SweepError):
        mismatch_table.collect("setpoint tt mismatch: vset_offset_mv=0.5\n", tmp_path, "tt", 4, 2)


def test_the_fit_recovers_known_gains():
    inputs = [(1.0, 0.5), (-0.8, 0.2), (0.3, -1.1), (2.0, 0.9), (-1.5, -0.4)]
    values = {sample: {"ota1_input_mv": one, "ota2_input_mv": two, "vset_offset_mv": 4.5 * one - 2.0 * two + 0.3}
              for sample, (one, two) in enumerate(inputs, 1)}
    fit = mismatch_table.contributions(values)
    assert fit["gain1"] == pytest.approx(4.5) and fit["gain2"] == pytest.approx(-2.0) and fit["constant"] == pytest.approx(0.3)
    assert fit["rest"] == pytest.approx(0, abs=1e-9)
    assert mismatch_table.contributions(dict(list(values.items())[:3])) is None


def test_the_document_judges_both_points(mismatch_files, monkeypatch):
    write_systematic(mismatch_files, monkeypatch, {("ff_hot", 0): 3.5, ("ss_hot", 8): -2.35})
    write_point("tt", 4, (1.0, -2.0, 4.0), "abc1234")
    write_point("ff_hot", 0, (0.5, -6.25, 2.0), "def5678 with uncommitted changes")
    assert mismatch_table.main(["--write-only"]) == 0
    text = (mismatch_files / "mismatch.md").read_text()
    assert "samples at tt at level 4 and ff_hot at level 0" in text
    assert "The second point is ff_hot at level 0, the corner and level with the largest systematic error in the runs of the last make systematic (3.5 mV" in text
    typical, worst = text.split("\n## ff_hot at level 0\n")
    assert "\n## tt at level 4\n" in typical and "\n### Result\n" in typical and "\n### Result\n" in worst
    assert "--corner tt --samples 3 --at level=4 on commit abc1234, runs in" in typical
    assert "--corner ff_hot --samples 3 --at level=0 on commit def5678 with uncommitted changes, runs in" in worst
    assert "| vset_offset_mv | 1 | 3 | 4 | at most 5 mV in magnitude |" in typical
    assert "| vset_offset_mv | -1.25 | 4.39 | -6.25 | at most 5 mV in magnitude |" in worst
    assert all(line in typical for line in ("| 1 | 1 |", "| 2 | -2 |", "| 3 | 4 |"))
    assert all(line in worst for line in ("| 1 | 0.5 |", "| 2 | -6.25 (miss) |", "| 3 | 2 |"))
    assert "0 of them miss" in typical and "1 of them miss" in worst and text.count("(miss)") == 1


def test_a_failed_sample_fails_the_sweep(mismatch_files, monkeypatch):
    write_systematic(mismatch_files, monkeypatch, {("ss_cold", 8): -1.2})
    write_point("tt", 4, (1.0, -2.0, 4.0))
    out = write_point("ss_cold", 8, (0.5, 0.6))
    write_run(out, "setpoint", mismatch_table.sample_point("ss_cold", 8, 3), "doAnalyses: TRAN:  Timestep too small\n")
    assert mismatch_table.main(["--write-only"]) == 1
    worst = (mismatch_files / "mismatch.md").read_text().split("\n## ss_cold at level 8\n")[1]
    assert "| 3 | run failed |" in worst and "- sample 3: doAnalyses" in worst and "2 of 3 samples ran" in worst


def test_tt_level_4_alone_when_it_is_the_worst(mismatch_files, monkeypatch):
    write_systematic(mismatch_files, monkeypatch, {("tt", 4): -3.0, ("ff_hot", 0): 2.5})
    write_point("tt", 4, (1.0, -2.0, 4.0))
    assert mismatch_table.main(["--write-only"]) == 0
    text = (mismatch_files / "mismatch.md").read_text()
    assert "is -3 mV, at tt at level 4 itself, so no second point is run." in text
    assert text.count("\n## ") == 1 and "\n## tt at level 4\n" in text


@pytest.mark.parametrize("fault", ["no log", "no runs", "failed level", "failed print"])
def test_without_all_the_systematic_runs_no_sweep_starts(mismatch_files, monkeypatch, fault):
    out = write_systematic(mismatch_files, monkeypatch, {("ff_hot", 0): 3.5})
    if fault == "no log":
        Path(f"{out}.log").unlink()
    elif fault == "no runs":
        shutil.rmtree(out)
    elif fault == "failed level":
        (out / "spec" / "setpoint" / "ss_cold_level_4.0" / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\nvset_offset_mv = 9\n")
    else:
        Path(f"{out}.log").write_text(printed_levels(["tt", "ss_cold", "ss_hot", "ff_cold"]) + "setpoint ff_hot level=8.0: ngspice failed\n")
    fake_signoff(mismatch_files, monkeypatch, f"touch {mismatch_files}/ran\n")
    with pytest.raises(SystemExit, match="make systematic" if fault == "no log" else "systematic runs"):
        mismatch_table.main([])
    assert not (mismatch_files / "ran").exists()


@pytest.mark.parametrize("missing", ["commit", "log"])
def test_runs_without_their_commit_or_log_fail(mismatch_files, monkeypatch, missing):
    write_systematic(mismatch_files, monkeypatch, {("ff_hot", 0): 3.5})
    write_point("tt", 4, (1.0, -2.0, 4.0))
    out = write_point("ff_hot", 0, (0.5, 0.6, 0.7), commit="")
    if missing == "log":
        Path(f"{out}.commit").write_text("abc1234\n")
        Path(f"{out}.log").unlink()
    with pytest.raises(SystemExit, match=f"ff_hot_level0.{missing}"):
        mismatch_table.main(["--write-only"])


def test_each_point_is_its_own_sweep(mismatch_files, monkeypatch):
    monkeypatch.setattr(mismatch_table, "SAMPLES", 30)
    monkeypatch.setattr(sweep_runs, "source_commit", lambda: "abc1234")
    write_systematic(mismatch_files, monkeypatch, {("ff_hot", 0): 3.5})
    fake_signoff(mismatch_files, monkeypatch, 'echo "$@"\n')
    assert mismatch_table.main([]) == 1
    for corner, level in (("tt", 4), ("ff_hot", 0)):
        out = mismatch_table.runs_folder(corner, level)
        assert Path(f"{out}.log").read_text() == f"sim sweeps/mismatch.toml setpoint -j 2 --out {out} --corner {corner} --samples 30 --at level={level}\n"
        assert sweep_runs.commit_of(out) == "abc1234"
    text = (mismatch_files / "mismatch.md").read_text()
    assert "The sweep failed: the sweep printed nothing for setpoint at ff_hot level=0.0" in text


def test_mismatch_runs_at_the_systematic_corners():
    corners = tomllib.loads(Path("sweeps/mismatch.toml").read_text())["corner"]
    assert corners == tomllib.loads(Path("sweeps/systematic.toml").read_text())["corner"]


def fake_signoff(tmp_path, monkeypatch, script):
    program = tmp_path / "bin" / "signoff"
    program.parent.mkdir()
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}:{os.environ['PATH']}")


def test_a_sweep_keeps_what_signoff_printed(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, 'echo "driver tt: both_off_ns=0"\necho "$@" >&2\n')
    out = tmp_path / "build" / "blocks"
    text = sweep_runs.sweep("sweeps/crossed.toml", ["driver"], out, 2, corners=["tt", "sf_hot"])
    assert "driver tt: both_off_ns=0" in text and "--corner tt,sf_hot" in text and "-j 2" in text and "--at" not in text
    assert (tmp_path / "build" / "blocks.log").read_text() == text


def test_a_sweep_names_the_commit_it_simulates(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, 'echo "driver tt: both_off_ns=0"\n')
    monkeypatch.setattr(sweep_runs, "source_commit", lambda: "abc1234 with uncommitted changes")
    out = tmp_path / "build" / "blocks"
    sweep_runs.sweep("sweeps/crossed.toml", ["driver"], out, 2)
    assert sweep_runs.commit_of(out) == "abc1234 with uncommitted changes"
    assert "on commit abc1234 with uncommitted changes, runs in" in " ".join(sweep_runs.opening("s.py", "t", "c", out, "abc1234 with uncommitted changes"))


@pytest.mark.parametrize("content", [None, "", "\n"])
def test_runs_without_their_commit_fail(tmp_path, content):
    if content is not None:
        (tmp_path / "runs.commit").write_text(content)
    with pytest.raises(sweep_runs.SweepError):
        sweep_runs.commit_of(tmp_path / "runs")


def test_a_sweep_passes_its_points_on(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, 'echo "$@"\n')
    text = sweep_runs.sweep("sweeps/systematic.toml", ["setpoint"], tmp_path / "runs", 3, at="level=0,4,8")
    assert "--at level=0,4,8" in text


# SYSTEMATIC SET-POINT

def write_level(root, corner, level, offset, drift=0.02):
    log = f"vset_offset_mv = {offset}\nvset_drift_mv = {drift}\nota1_input_mv = 0.08\nota2_input_mv = 0.09\n"
    return write_run(root, "setpoint", systematic_table.point(corner, level), log)


def printed_levels(corners):
    return "".join(f"setpoint {systematic_table.point(corner, level)}: vset_offset_mv=0.1\n"
                   for corner in corners for level in systematic_table.LEVELS)


def test_a_point_with_a_parameter_is_read_whole():
    assert systematic_table.point("tt", 4) == "tt level=4.0"
    outcomes = sweep_runs.read_outcomes("setpoint tt level=4.0: vset_offset_mv=0.1\nsetpoint ss_hot level=8.0: ngspice failed\n")
    assert outcomes == {("setpoint", "tt level=4.0"): "", ("setpoint", "ss_hot level=8.0"): "ngspice failed"}


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_level_is_the_largest_magnitude(tmp_path, order):
    offsets = [0.25, -0.75, 0.5][::order]
    for level, offset in zip(systematic_table.LEVELS, offsets):
        write_level(tmp_path, "tt", level, offset)
    values, failed = systematic_table.collect(printed_levels(["tt"]), tmp_path, ["tt"])
    assert failed == {}
    found = systematic_table.worst(values)
    assert values[found]["vset_offset_mv"] == -0.75
    text = systematic_table.document(values, failed, ["tt"])
    assert "The largest error is -0.75 mV" in text and "within the 1 mV" in text


def test_a_level_outside_the_budget_is_marked(tmp_path):
    for level, offset in zip(systematic_table.LEVELS, (0.2, 1.5, -0.3)):
        write_level(tmp_path, "ss_hot", level, offset)
    values, failed = systematic_table.collect(printed_levels(["ss_hot"]), tmp_path, ["ss_hot"])
    text = systematic_table.document(values, failed, ["ss_hot"])
    assert "1.5 (drift 0.02) (outside)" in text and "outside the 1 mV" in text


@pytest.mark.parametrize("log", ["vset_offset_mv = x\n", "", "Error: no such vector\nvset_offset_mv = 0.1\n"])
def test_a_garbled_missing_or_failed_level_fails(tmp_path, log):
    write_level(tmp_path, "tt", 0, 0.1)
    write_level(tmp_path, "tt", 4, 0.2)
    write_run(tmp_path, "setpoint", systematic_table.point("tt", 8), log)
    values, failed = systematic_table.collect(printed_levels(["tt"]), tmp_path, ["tt"])
    assert sorted(values) == [("tt", 0), ("tt", 4)] and list(failed) == [("tt", 8)]
    assert "| tt | 0.1 (drift 0.02) | 0.2 (drift 0.02) | run failed |" in systematic_table.document(values, failed, ["tt"])


def test_a_level_that_the_sweep_never_printed_fails(tmp_path):
    for level in systematic_table.LEVELS:
        write_level(tmp_path, "tt", level, 0.1)
    values, failed = systematic_table.collect("setpoint tt level=0.0: vset_offset_mv=0.1\n", tmp_path, ["tt"])
    assert list(values) == [("tt", 0)] and len(failed) == 2
    with pytest.raises(SweepError):
        systematic_table.collect("", tmp_path, ["tt"])


# CAPACITANCE ON THE IREF PIN

PSRR = {"name": "psrr", "figure": "psrr.psrr_db", "min": 30, "unit": "dB"}
IREF_ROWS = [(PSRR, 0.0), ({**PSRR, "name": "psrr_iref_1pf", "at": {"c_iref_pf": 1}}, 1.0)]


def write_psrr(root, corner, pf, psrr_db, tones=(380.0, 686.0)):
    log = f"psrr_db = {psrr_db}\nvset_1p5mhz_uv = {tones[0]}\nvset_0p5mhz_uv = {tones[1]}\n"
    return write_run(root, "psrr", iref_table.point(corner, pf), post_log=log)


def printed_psrr(points):
    return "".join(f"psrr {iref_table.point(corner, pf)}: psrr_db=37\n" for corner, pf in points)


def test_a_capacitance_is_named_as_signoff_names_it():
    assert iref_table.point("ss_hot", 1) == "ss_hot c_iref_pf=1.0"
    assert sweep_runs.folder_name(iref_table.point("tt", 0)) == "tt_c_iref_pf_0.0"


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_rejection_is_found_in_either_order(tmp_path, order):
    corners = ["tt", "ss_hot"][::order]
    for corner, value in zip(corners, (41.5, 33.25)):
        write_psrr(tmp_path, corner, 1.0, value)
    values, failed = iref_table.collect(printed_psrr([(corner, 1.0) for corner in corners]), tmp_path, corners, [1.0])
    assert failed == {}
    assert iref_table.least(values, 1.0) == (corners[1], 33.25)
    assert iref_table.least(values, 0.0) is None


def test_known_figures_and_a_miss_are_written(tmp_path):
    points = [("tt", 0.0), ("tt", 1.0)]
    write_psrr(tmp_path, "tt", 0.0, 37.25, (380.3, 686.1))
    write_psrr(tmp_path, "tt", 1.0, 28.5, (940.0, 1925.0))
    values, failed = iref_table.collect(printed_psrr(points), tmp_path, ["tt"], [0.0, 1.0])
    text = iref_table.document(IREF_ROWS, ["tt"], values, failed, {("tt", 3.0): values[("tt", 1.0)]}, "abc1234")
    assert "| tt | 37.25 (380, 686) | 28.50 (940, 1925) (miss) |" in text
    assert "the least rejection is 37.25 dB at tt, which meets the row (at least 30 dB)" in text
    assert "the least rejection is 28.50 dB at tt, which misses the row (at least 30 dB)" in text
    assert "psrr_db is 28.50 (940, 1925), which misses the psrr row" in text
    assert "on commit abc1234" in text


@pytest.mark.parametrize("log", ["psrr_db = x\n", "", "psrr_db = 37\n"])
def test_a_garbled_or_missing_psrr_figure_fails(tmp_path, log):
    write_run(tmp_path, "psrr", iref_table.point("tt", 1.0), post_log=log)
    values, failed = iref_table.collect(printed_psrr([("tt", 1.0)]), tmp_path, ["tt"], [1.0])
    assert values == {} and list(failed) == [("tt", 1.0)]
    assert "| tt | run failed |" in iref_table.document(IREF_ROWS[1:], ["tt"], values, failed, {})


def test_a_failed_or_unprinted_psrr_run_fails(tmp_path):
    write_psrr(tmp_path, "tt", 1.0, 40)
    write_run(tmp_path, "psrr", iref_table.point("ff_hot", 1.0), run_log="Error: timestep too small\n", post_log="psrr_db = 40\n")
    values, failed = iref_table.collect(printed_psrr([("ff_hot", 1.0)]), tmp_path, ["tt", "ff_hot"], [1.0])
    assert values == {} and sorted(failed) == [("ff_hot", 1.0), ("tt", 1.0)]
    with pytest.raises(SweepError):
        iref_table.collect("", tmp_path, ["tt"], [1.0])


@pytest.mark.parametrize("row", [{**PSRR, "min": 29.5}, {**PSRR, "figure": "ripple.vset_ripple_mv"}, {k: v for k, v in PSRR.items() if k != "min"}])
def test_an_eased_or_other_row_cannot_stand_for_psrr(row):
    with pytest.raises(SweepError):
        iref_table.judged_rows({"spec": [{**row, "at": {"c_iref_pf": 1}}]}, {"spec": [PSRR]})


def test_a_row_without_its_capacitance_fails():
    with pytest.raises(SweepError):
        iref_table.judged_rows({"spec": [PSRR]}, {"spec": [PSRR]})
    assert iref_table.judged_rows({"spec": [IREF_ROWS[1][0]]}, {"spec": [PSRR]}) == [(IREF_ROWS[1][0], 1.0)]
