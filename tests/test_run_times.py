import os

from measure import run_times


def make_run(folder, start, end, marker="run.log.cmd", log="run.log"):
    """A run folder whose command line was written at start and whose log at end."""
    folder.mkdir(parents=True)
    marker = folder / marker
    log = folder / log
    marker.write_text("ngspice -b run.sp\n")
    log.write_text("x = 1\n")
    os.utime(marker, (start, start))
    os.utime(log, (end, end))


def test_runs_summed_by_bench(tmp_path):
    print("two levels runs, one fault run of startup and one run of a command bench")
    make_run(tmp_path / "spec/levels/tt_iph_0_sample_1", 100, 110)
    make_run(tmp_path / "spec/levels/tt_iph_0_sample_2", 100, 112.5)
    make_run(tmp_path / "faults/no_startup/run/spec/startup/tt", 200, 230)
    make_run(tmp_path / "spec/model/tt", 300, 420, "command.log.cmd", "command.log")
    times = run_times.bench_times([tmp_path])
    assert times["levels"] == (2, 22.5)
    assert times["startup (faults)"] == (1, 30)
    assert times["model"] == (1, 120)
    assert len(times) == 3


def test_last_file_ends_a_run(tmp_path):
    print("a file written after the log ends the run")
    folder = tmp_path / "spec/pam4/tt"
    make_run(folder, 100, 150)
    (folder / "pam4.txt").write_text("0 0\n")
    os.utime(folder / "pam4.txt", (180, 180))
    assert run_times.run_seconds(folder) == 80


def test_other_folders_skipped(tmp_path):
    print("a fault's own log and an extraction log are no bench runs")
    make_run(tmp_path / "faults/no_startup", 0, 500)
    make_run(tmp_path / "cells/bvd_core", 0, 60)
    assert run_times.bench_times([tmp_path]) == {}


def test_table_shows_budgets(tmp_path):
    print("a bench without a budget says so, and the totals add up")
    lines = run_times.table({"levels": (210, 2100.0), "ac": (5, 60.0)}, {"levels": 40})
    assert lines[1].split() == ["ac", "5", "1.0", "none"]
    assert lines[2].split() == ["levels", "210", "35.0", "40"]
    assert lines[-1].split() == ["total", "215", "36.0", "40"]


def test_rest_of_the_ci(tmp_path):
    print("the CI's CPU time beyond the benches gets its own line and makes the total")
    lines = run_times.table({"levels": (210, 2100.0)}, {"levels": 40, run_times.OTHER: 10}, cpu_minutes=45.0)
    assert lines[-2].split()[-2:] == ["10.0", "10"]
    assert lines[-1].split() == ["total", "210", "45.0", "50"]


def test_missing_folder_fails(tmp_path):
    print("a missing folder or one without runs must fail")
    assert run_times.main([str(tmp_path / "absent")]) == 1
    assert run_times.main([str(tmp_path)]) == 1
