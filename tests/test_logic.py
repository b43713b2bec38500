import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lulad import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "logic"


def stand_in(folder, case, top="lulad_seq"):
    """A project root holding the real sequencer and a stand-in bench."""
    (folder / "rtl").mkdir(exist_ok=True)
    (folder / "tb").mkdir(exist_ok=True)
    shutil.copy(ROOT / "rtl" / f"{top}.sv", folder / "rtl" / f"{top}.sv")
    shutil.copy(CASES / f"{case}.sv", folder / "tb" / f"{top}_tb.sv")
    work = folder / "work"
    work.mkdir(exist_ok=True)
    return work


def command(folder, *arguments):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "lulad.logic", *arguments], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=60)


# count parsing

def test_count_is_read():
    assert logic.failure_count("FAIL 10 ns edge 2\nfailures = 7\n", 0) == 7


def test_missing_count_fails():
    with pytest.raises(logic.BenchError, match="0 failure counts"):
        logic.failure_count("FAIL 10 ns edge 2\n", 0)


def test_second_count_fails():
    with pytest.raises(logic.BenchError, match="2 failure counts"):
        logic.failure_count("failures = 0\nfailures = 1\n", 0)


def test_count_from_failed_run_is_refused():
    with pytest.raises(logic.BenchError, match="exited with 1"):
        logic.failure_count("failures = 0\n", 1)


def test_count_must_be_whole_line():
    with pytest.raises(logic.BenchError):
        logic.failure_count("FAIL failures = 0 expected\n", 0)


# runs of stand-in benches

def test_counted_run(tmp_path):
    work = stand_in(tmp_path, "counted")
    count, log = logic.run(work, tmp_path)
    assert count == 3
    assert "stand-in check" in log
    assert (work / logic.files(logic.TOP)[2]).read_text() == log


@pytest.mark.parametrize("bench, reason", [("uncounted", "0 failure counts"), ("timed_out", "vvp exited"),
                                           ("broken", "iverilog failed")])
def test_a_run_without_its_count_fails(tmp_path, bench, reason):
    work = stand_in(tmp_path, bench)
    with pytest.raises(logic.BenchError, match=reason):
        logic.run(work, tmp_path)


def test_missing_bench_fails(tmp_path):
    work = stand_in(tmp_path, "counted")
    (tmp_path / "tb" / "lulad_seq_tb.sv").unlink()
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.run(work, tmp_path)


def test_endless_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "RUN_TIMEOUT_S", 1)
    work = stand_in(tmp_path, "endless")
    with pytest.raises(logic.BenchError, match="ran past 1 s"):
        logic.run(work, tmp_path)


# exit status of the command

def test_command_prints_count_and_exits_zero_on_failures(tmp_path):
    stand_in(tmp_path, "counted")
    run = command(tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "failures = 3\n"
    assert "FAIL 10 ns stand-in check" in run.stderr


def test_command_exits_nonzero_without_count(tmp_path):
    stand_in(tmp_path, "uncounted")
    run = command(tmp_path)
    assert run.returncode != 0
    assert "failures" not in run.stdout
    assert "0 failure counts" in run.stderr


def test_command_exits_nonzero_on_fatal(tmp_path):
    stand_in(tmp_path, "timed_out")
    run = command(tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""


# the top named on the command line

def test_named_top_takes_its_own_bench(tmp_path):
    stand_in(tmp_path, "uncounted")
    stand_in(tmp_path, "counted", top="lulad6_seq")
    run = command(tmp_path, "lulad6_seq")
    assert run.returncode == 0, run.stderr
    assert run.stdout == "failures = 3\n"


def test_default_top_is_lulad_seq(tmp_path):
    stand_in(tmp_path, "counted")
    stand_in(tmp_path, "uncounted", top="lulad6_seq")
    run = command(tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "failures = 3\n"


def test_named_top_writes_its_own_log(tmp_path):
    work = stand_in(tmp_path, "counted", top="lulad6_seq")
    count, log = logic.run(work, tmp_path, top="lulad6_seq")
    assert count == 3
    assert (work / "lulad6_seq_tb.log").read_text() == log


def test_missing_top_fails(tmp_path):
    stand_in(tmp_path, "counted")
    run = command(tmp_path, "lulad7_seq")
    assert run.returncode != 0
    assert run.stdout == ""
    assert "iverilog failed" in run.stderr


@pytest.mark.parametrize("arguments", [("lulad6_seq", "lulad_seq"), ("../lulad_seq",)])
def test_bad_arguments_fail(tmp_path, arguments):
    stand_in(tmp_path, "counted")
    run = command(tmp_path, *arguments)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "usage" in run.stderr
