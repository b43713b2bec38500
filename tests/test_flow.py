import subprocess
from pathlib import Path

import pytest

from lulad import flow

CASES = Path(__file__).parent / "cases"


def route_log(counts, finished=True):
    lines = ["[INFO DRT-0194] Start detail routing."]
    for iteration, count in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {iteration}th optimization iteration.",
                  f"    Completing 100% with {count} violations.",
                  f"[INFO DRT-0199]   Number of violations = {count}."]
    if finished:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    lines.append("[INFO GRT-0012] Found 0 antenna violations.")
    return "\n".join(lines) + "\n"


def drc_report(count):
    entry = ("violation type: Short\n"
             "\tsrcs: net:_017_ net:_025_\n"
             "\tbbox = (32.3600, 19.8200) - (32.5000, 19.9600) on Layer met1\n")
    return entry * count


# route violations

def test_clean_route_reads_zero():
    assert flow.route_violations(route_log([24, 2, 1, 0]), "") == 0


def test_violations_left_are_counted():
    assert flow.route_violations(route_log([24, 2]), drc_report(2)) == 2


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(route_log([24, 2, 0], finished=False), "")


def test_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_report_disagreeing_with_log_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(route_log([24, 0]), drc_report(1))


def test_garbled_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(route_log([24, 0]), "Segmentation fault\n")


# slacks

def test_slacks_known_answer():
    assert flow.worst_slacks("worst slack max 6.9248\nworst slack min 0.4982\n") == (6.9248, 0.4982)


def test_negative_slack_is_read():
    assert flow.worst_slacks("worst slack max -1.5\nworst slack min 0.1\n") == (-1.5, 0.1)


@pytest.mark.parametrize("text", [
    "worst slack max 6.9248\n",
    "worst slack max INF\nworst slack min INF\n",
    "worst slack max 6.92.4\nworst slack min 0.4982\n",
    "Warning: lulad_seq.spef line 12, net _017_ not found.\nworst slack max 6.9\nworst slack min 0.5\n",
    "worst slack max 6.9\nworst slack max 6.9\nworst slack min 0.5\n",
    "",
])
def test_bad_sta_output_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


# reset test

def test_unknown_outputs_known_answer():
    assert flow.unknown_outputs("outputs at the end 010011\nunknown_outputs = 2\n") == 2


@pytest.mark.parametrize("text", ["", "unknown_outputs = x\n", "unknown_outputs = 0\nunknown_outputs = 0\n"])
def test_bad_reset_output_fails(text):
    with pytest.raises(flow.FlowError):
        flow.unknown_outputs(text)


@pytest.mark.parametrize("defines, expected", [([], 1), (["-DRESET_OFF3"], 0)])
def test_testbench_counts_each_unknown_output_once(tmp_path, defines, expected):
    image = tmp_path / "stand_in.vvp"
    subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image),
                    str(CASES / "lulad_seq_stand_in.v"), str(flow.TESTBENCH)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    assert flow.unknown_outputs(result.stdout) == expected


def test_missing_routed_design_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "RESULTS", tmp_path / "results")
    monkeypatch.setattr(flow, "LOGS", tmp_path / "logs")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main(["flow", "timing"]) == 1
    assert flow.main(["flow", "reset"]) == 1
    assert "=" not in capsys.readouterr().out
