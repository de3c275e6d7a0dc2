# ==============================================================================
# test_cputime.py - CPU time of bench runs from signoff run folders
# ==============================================================================

import os

import pytest

from tutrin import cputime
from tutrin.cputime import CpuTimeError


def deck_run(folder, wall, *analysis):
    folder.mkdir(parents=True)
    lines = ["Circuit: divider bench", "ratio_errors = 0"]
    lines += [f"Total analysis time (seconds) = {value}" for value in analysis or (1.0,)]
    (folder / "run.log.cmd").write_text("cd . && ngspice -b run.sp\n")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    start = cputime.created(folder / "run.log")
    os.utime(folder / "run.log", (start + wall, start + wall))


def command_run(folder, seconds):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"lock_pp_ps = 33.61\ncpu_s = {seconds}\n")


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "spec"
    deck_run(spec / "divider" / "tt", 137.0, 13.3542)
    deck_run(spec / "divider" / "ss", 120.5, 5.0, 11.7)
    deck_run(spec / "ring" / "ss_temp_-40", 300.25)
    command_run(spec / "loop" / "tt", 1984.0)
    deck_run(tmp_path / "faults" / "divider_zero_detect_bit" / "spec" / "divider" / "tt", 12.0)
    (spec / "table.md").write_text("| Row |\n")
    return tmp_path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_each_run_gives_its_own_figure(run):
    found = {(scope, bench, point): (seconds, source)
             for scope, bench, point, seconds, source in cputime.bench_runs(run)}
    assert found[("", "divider", "tt")] == (pytest.approx(137.0), "wall, one thread")
    assert found[("", "divider", "ss")][0] == pytest.approx(120.5)
    assert found[("", "ring", "ss_temp_-40")][0] == pytest.approx(300.25)
    assert found[("", "loop", "tt")] == (pytest.approx(1984.0), "cpu_s figure")
    assert found[("faults/divider_zero_detect_bit", "divider", "tt")][0] == pytest.approx(12.0)
    assert len(found) == 5


def test_totals_a_bench_and_the_whole_run(run):
    by_bench, whole = cputime.totals(cputime.bench_runs(run))
    assert by_bench["divider"] == pytest.approx(257.5)
    assert by_bench["divider (faults/divider_zero_detect_bit)"] == pytest.approx(12.0)
    assert by_bench["ring"] == pytest.approx(300.25)
    assert by_bench["loop"] == pytest.approx(1984.0)
    assert whole == pytest.approx(257.5 + 12.0 + 300.25 + 1984.0)


def test_the_last_cpu_s_figure_counts(tmp_path):
    folder = tmp_path / "spec" / "loop" / "ff"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("cpu_s = 150.5\nlock_pp_ps = 98.78\ncpu_s = 2077\n")
    assert cputime.run_seconds(folder) == (pytest.approx(2077.0), "cpu_s figure")


def test_command_figure_wins_over_its_ngspice_logs(tmp_path):
    folder = tmp_path / "spec" / "loop" / "ss"
    command_run(folder, 1858.0)
    (folder / "run.log").write_text("Total analysis time (seconds) = 3.0\n")
    assert cputime.run_seconds(folder) == (pytest.approx(1858.0), "cpu_s figure")


def test_report_prints_each_run_and_the_total(run, capsys):
    assert cputime.main([str(run)]) == 0
    text = capsys.readouterr().out
    assert "ring" in text and "ss_temp_-40" in text and "300.2" in text
    assert text.splitlines()[-1].split() == ["whole", "run", "2553.8"]


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_a_log_without_a_figure_fails(run, capsys):
    (run / "spec" / "divider" / "tt" / "run.log").write_text("Error: no such vector\n")
    with pytest.raises(CpuTimeError, match="no 'Total analysis time' line"):
        cputime.bench_runs(run)
    assert cputime.main([str(run)]) == 1
    assert "cputime:" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["Total analysis time (seconds) = abc\n",
                                  "Total analysis time (seconds) = nan\n",
                                  "Total analysis time (seconds) = -3\n",
                                  "Total analysis time (seconds) =\n"])
def test_a_garbled_figure_fails(tmp_path, text):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text(text)
    with pytest.raises(CpuTimeError):
        cputime.run_seconds(folder)


def test_a_command_log_without_cpu_s_fails(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("lock_pp_ps = 33.61\n")
    (folder / "run.log").write_text("Total analysis time (seconds) = 3.0\n")
    with pytest.raises(CpuTimeError, match="cpu_s"):
        cputime.run_seconds(folder)


def test_an_undecodable_log_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_bytes(b"\xff\xfe Total analysis time (seconds) = 3.0\n")
    with pytest.raises(CpuTimeError, match="unreadable"):
        cputime.run_seconds(folder)


def test_a_log_written_before_its_creation_fails(run):
    log = run / "spec" / "ring" / "ss_temp_-40" / "run.log"
    before = cputime.created(log) - 5
    os.utime(log, (before, before))
    with pytest.raises(CpuTimeError, match="before it was created"):
        cputime.bench_runs(run)


def test_creation_time_of_a_missing_file_fails(tmp_path):
    with pytest.raises(CpuTimeError, match="no creation time"):
        cputime.created(tmp_path / "run.log")


def test_a_run_folder_without_a_log_fails(run):
    (run / "spec" / "ring" / "ss_temp_-40" / "run.log").unlink()
    with pytest.raises(CpuTimeError, match="no run.log or command.log"):
        cputime.bench_runs(run)


def test_a_bench_without_runs_fails(run):
    (run / "spec" / "supply").mkdir()
    with pytest.raises(CpuTimeError, match="no runs"):
        cputime.bench_runs(run)


def test_a_folder_without_bench_runs_fails(tmp_path, capsys):
    assert cputime.main([str(tmp_path)]) == 1
    (tmp_path / "spec").mkdir()
    assert cputime.main([str(tmp_path)]) == 1


def test_a_file_system_without_creation_times_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 3.0\n")

    class Unknown:
        stdout = "0\n"
    monkeypatch.setattr(cputime.subprocess, "run", lambda *args, **kwargs: Unknown())
    with pytest.raises(CpuTimeError, match="keeps no creation time"):
        cputime.run_seconds(tmp_path)
