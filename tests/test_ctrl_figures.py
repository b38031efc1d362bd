import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import ctrl
import flow

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ctrl"


def slack_report(sections):
    """A report_checks -format end log with one endpoint per (corner, path) section."""
    lines = []
    for (corner, path), slack in sections:
        verdict = "VIOLATED" if slack < 0 else "MET"
        lines += [f"== corner {corner} path_delay {path}", f"{path}_delay group clk", "",
                  "Endpoint                               Delay   Delay   Slack",
                  "------------------------------------------------------------",
                  f"state$_DFF_PN0_/D (sg13g2_dfrbpq_1)   20.00   {20 - slack:.2f}   {slack:.2f} ({verdict})", ""]
    return "\n".join(lines + ["== end"]) + "\n"


# CONTROLLER BENCH LOGS

def test_bench_log_known_answer():
    assert ctrl.parse_checks((CASES / "bench_first_pass_3.log").read_text()) == (9, 0)


def test_reset_log_known_answer():
    text = (CASES / "bench_reset.log").read_text()
    assert ctrl.parse_reset(text) == (11375, 0)
    assert ctrl.parse_checks(text) == (6, 0)


def test_failed_checks_are_read():
    assert ctrl.parse_checks("check code FAIL\nchecks passed 7 failed 2\n") == (7, 2)
    assert ctrl.parse_reset("reset checks 40 unknown outputs 3\n") == (40, 3)


@pytest.mark.parametrize("text", ["", "checks passed 9\n", "checks passed nine failed 0\n",
                                  "checks passed 9 failed 0\nchecks passed 9 failed 0\n",
                                  "FATAL: no +sram64x4_params\n"])
def test_bench_log_garbled_or_missing(text):
    with pytest.raises(ValueError):
        ctrl.parse_checks(text)


@pytest.mark.parametrize("text", ["", "reset checks 0 unknown outputs 0\n", "reset checks 12 unknown outputs\n"])
def test_reset_log_garbled_missing_or_empty(text):
    with pytest.raises(ValueError):
        ctrl.parse_reset(text)


def test_guard_miss_known_answer():
    assert ctrl.parse_guard_miss((CASES / "bench_first_pass_3.log").read_text()) == 0


@pytest.mark.parametrize("failing", ["code", "no_guard"])
def test_guard_miss_from_either_check(failing):
    lines = {"code": "check code           pass  got 4, expected 4",
             "no_guard": "check no_guard       pass  got 0, expected 0"}
    lines[failing] = lines[failing].replace(" pass ", " FAIL ")
    for order in (("code", "no_guard"), ("no_guard", "code")):
        text = "check finished       pass  done\n" + "\n".join(lines[name] for name in order) + "\n"
        assert ctrl.parse_guard_miss(text) == 1


def test_guard_miss_when_the_trim_never_finished():
    assert ctrl.parse_guard_miss("check finished       FAIL  done within the longest trim\n") == 1


@pytest.mark.parametrize("damage", ["no_code", "no_flag", "twice", "garbled", "empty"])
def test_guard_miss_garbled_or_missing(damage):
    text = (CASES / "bench_first_pass_3.log").read_text()
    if damage == "no_code":
        text = text.replace("check code ", "check cod ")
    elif damage == "no_flag":
        text = text.replace("check no_guard ", "")
    elif damage == "twice":
        text += "check code           pass  got 4, expected 4\n"
    elif damage == "garbled":
        text = text.replace("check code           pass", "check code           maybe")
    elif damage == "empty":
        text = ""
    with pytest.raises(ValueError):
        ctrl.parse_guard_miss(text)


# ROUTING LOG

def test_route_log_known_answer():
    assert flow.parse_route_violations((CASES / "flow_route.log").read_text()) == 0


def test_route_log_takes_the_last_iteration():
    text = ("[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 7.\n"
            "[INFO DRT-0198] Complete detail routing.\n")
    assert flow.parse_route_violations(text) == 7


@pytest.mark.parametrize("text", ["", "[INFO DRT-0198] Complete detail routing.\n",
                                  "[INFO DRT-0199]   Number of violations = 0.\n"])
def test_route_log_missing_or_unfinished(text):
    with pytest.raises(ValueError):
        flow.parse_route_violations(text)


# SLACK REPORT

def test_slack_report_known_answer():
    worst = flow.parse_slacks((CASES / "flow_slack.log").read_text())
    assert worst == {("slow", "max"): 14.43, ("slow", "min"): 0.28, ("fast", "max"): 14.78, ("fast", "min"): 0.12}
    assert flow.worst_over_corners(worst, "max") == 14.43
    assert flow.worst_over_corners(worst, "min") == 0.12


@pytest.mark.parametrize("slow, fast", [(1.5, 3.0), (3.0, 1.5)])
def test_worst_corner_in_both_orders(slow, fast):
    for order in (("slow", "fast"), ("fast", "slow")):
        value = {"slow": slow, "fast": fast}
        sections = [((corner, path), value[corner] / (1 if path == "max" else 10))
                    for corner in order for path in ("max", "min")]
        worst = flow.parse_slacks(slack_report(sections))
        assert flow.worst_over_corners(worst, "max") == 1.5
        assert flow.worst_over_corners(worst, "min") == 0.15


def test_worst_group_within_a_section():
    text = (CASES / "flow_slack.log").read_text()
    text = text.replace("15.03 (MET)", "-0.40 (VIOLATED)")
    assert flow.worst_over_corners(flow.parse_slacks(text), "max") == -0.40


def test_negative_slack_keeps_its_sign():
    sections = [(("slow", "max"), 2.0), (("slow", "min"), -0.05), (("fast", "max"), 2.0), (("fast", "min"), 0.1)]
    worst = flow.parse_slacks(slack_report(sections))
    assert flow.worst_over_corners(worst, "min") == -0.05


@pytest.mark.parametrize("damage", ["no_end", "no_fast_min", "garbled_number", "verdict_sign", "empty", "twice"])
def test_slack_report_garbled_or_missing(damage):
    text = (CASES / "flow_slack.log").read_text()
    if damage == "no_end":
        text = text.replace("== end", "")
    elif damage == "no_fast_min":
        text = text[:text.index("== corner fast path_delay min")] + "== end\n"
    elif damage == "garbled_number":
        text = text.replace("0.12 (MET)", "0.1x (MET)")
    elif damage == "verdict_sign":
        text = text.replace("0.12 (MET)", "-0.12 (MET)")
    elif damage == "empty":
        text = ""
    elif damage == "twice":
        text = text.replace("== end\n", "") + text
    with pytest.raises(ValueError):
        flow.parse_slacks(text)


# BENCH SCRIPT

def copy_project(tmp_path):
    for part in ("benches", "rtl", "tb", "model", "tests/cases/ctrl"):
        shutil.copytree(ROOT / part, tmp_path / part)
    return tmp_path


def run_ctrl(root):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, str(root / "benches" / "ctrl.py")], cwd=root, env=environment,
                          capture_output=True, text=True)


def test_ctrl_fails_when_compile_fails(tmp_path):
    root = copy_project(tmp_path)
    source = root / "rtl" / "trimctl.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    result = run_ctrl(root)
    assert result.returncode != 0
    assert "iverilog exited" in result.stderr
    assert "failed_checks" not in result.stdout


def test_ctrl_fails_when_a_case_file_is_missing(tmp_path):
    root = copy_project(tmp_path)
    (root / "tests" / "cases" / "ctrl" / "no_pass.params").unlink()
    result = run_ctrl(root)
    assert result.returncode != 0
    assert "missing parameter file" in result.stderr
    assert "failed_checks" not in result.stdout
