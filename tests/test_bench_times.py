import os
import shutil
from pathlib import Path

import pytest

from scripts import bench_times

CASES = Path(__file__).resolve().parent / "cases" / "bench_times"
STARTED = 1_700_000_000


def copy_with_times(name, tmp_path, seconds):
    """A copy of a case folder whose logs were last written seconds[bench] after its other files."""
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    for path in folder.rglob("*"):
        if path.is_file():
            os.utime(path, (STARTED, STARTED))
    for log in folder.glob("spec/*/*/*.log"):
        done = STARTED + seconds[log.parent.parent.name]
        os.utime(log, (done, done))
    return folder


def rows(output):
    found = {}
    for line in output.splitlines()[1:-1]:
        bench, point, cpu, wall = line.split()
        found[bench, point] = (cpu, wall)
    return found


# KNOWN ANSWERS
def test_each_run_prints_its_own_cpu_and_wall_minutes(tmp_path, capsys):
    folder = copy_with_times("complete", tmp_path, {"osc": 270, "settle": 1200, "block_divider": 60})
    bench_times.main([str(folder)])
    output = capsys.readouterr().out
    assert rows(output) == {("block_divider", "tt"): ("0.7", "1.0"), ("osc", "tt_temp_125"): ("4.4", "4.5"),
                            ("settle", "ff"): ("31.2", "20.0")}
    assert output.splitlines()[-1].split() == ["total", "36.3"]


def test_cpu_minutes_come_from_the_figure_not_other_cpu_lines():
    assert bench_times.cpu_minutes(CASES / "complete/spec/osc/tt_temp_125/command.log") == 4.4
    assert bench_times.cpu_minutes(CASES / "complete/spec/block_divider/tt/run.log") == 0.73


def test_the_last_figure_counts(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("cpu_minutes = 2.0\ncpu_minutes = 5.5\n")
    assert bench_times.cpu_minutes(log) == 5.5
    log.write_text("cpu_minutes = 5.5\ncpu_minutes = 2.0\n")
    assert bench_times.cpu_minutes(log) == 2.0


# MISSING AND GARBLED LOGS
def test_a_run_without_a_cpu_line_fails_and_names_it(tmp_path, capsys):
    folder = copy_with_times("missing", tmp_path, {"osc": 60, "tdc": 120})
    with pytest.raises(SystemExit) as stopped:
        bench_times.main([str(folder)])
    assert "tdc/tt/command.log: no cpu_minutes line" in str(stopped.value.code)
    assert "osc" not in str(stopped.value.code)
    assert rows(capsys.readouterr().out)[("tdc", "tt")] == ("none", "2.0")


def test_a_garbled_cpu_figure_fails():
    with pytest.raises(bench_times.TimesError, match="not a number"):
        bench_times.cpu_minutes(CASES / "garbled/spec/logic/tt/command.log")


@pytest.mark.parametrize("value", ["-1.0", "nan", "inf"])
def test_a_cpu_figure_that_is_no_time_fails(tmp_path, value):
    log = tmp_path / "command.log"
    log.write_text(f"cpu_minutes = {value}\n")
    with pytest.raises(bench_times.TimesError):
        bench_times.cpu_minutes(log)


def test_a_cpu_figure_inside_a_line_does_not_count(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("value :  2.93e-03cpu_minutes = 0.16\n")
    with pytest.raises(bench_times.TimesError, match="no cpu_minutes line"):
        bench_times.cpu_minutes(log)


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(SystemExit, match="no bench runs"):
        bench_times.main([str(tmp_path)])
