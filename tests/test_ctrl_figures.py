import os
import re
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


# MODES

def test_pin_arguments_known_answer():
    assert ctrl.pin_args(1, 0, (2, 1)) == ["+ra=1", "+reden=0", "+redcol=9"]
    assert ctrl.pin_args(0, 1, (3, 3)) == ["+ra=0", "+reden=1", "+redcol=15"]
    assert ctrl.column_arg((2, 1)) == "+column=9"
    assert ctrl.column_arg(None) == "+column=-1"


@pytest.mark.parametrize("ra, reden, redcol", [(2, 0, (0, 0)), (0, 1, (4, 0)), (0, 1, (0, -1))])
def test_pins_out_of_range_fail(ra, reden, redcol):
    with pytest.raises(ValueError):
        ctrl.pin_args(ra, reden, redcol)


def test_column_out_of_range_fails():
    with pytest.raises(ValueError):
        ctrl.column_arg((1, 4))


def figure_lines(path):
    return [line for line in path.read_text().splitlines() if line and not line.startswith("#")]


def test_defect_die_is_the_plain_die_with_one_stuck_column():
    plain = figure_lines(CASES / "first_pass_2.params")
    defect = figure_lines(CASES / "defect_column.params")
    assert defect[:-1] == plain
    assert defect[-1] == "stuck_column 2 1 0"


def test_defect_cases_name_the_stuck_column():
    cases = {case[0]: case for case in ctrl.MODE_CASES}
    assert cases["defect_repaired"][4] == (2, 1) and cases["defect_repaired"][3] == 1
    assert cases["defect_repaired"][5] == cases["repair_no_defect"][5] == 2
    assert cases["defect_unrepaired"][3] == 0 and cases["defect_unrepaired"][6] == (2, 1)
    assert cases["underdrive_high"][2] == 1 and cases["underdrive_high"][5] >= 1


def mode_figures(stdout):
    found = dict(re.findall(r"^(\w+) = (\d+)$", stdout, re.MULTILINE))
    return {name: int(value) for name, value in found.items()}


# The patches below are deliberate test bugs in a copy of the model, each of which a mode case
# must catch while the existing cases stay clean.
@pytest.mark.parametrize("old, new", [
    ("    return reden === 1'b1 && !$isunknown(redcol) && !$isunknown(address) && address[1:0] == redcol[1:0];",
     "    return 1'b0;"),
    ("      word[redcol[3:2]] = spare[address[5:2]];", "      word = word;"),
    ("      if (margin_code[index] != code || margin_ra[index] != underdrive)", "      if (margin_code[index] != code)"),
    ("        word[stuck_bit[index]] = stuck_value[index] == 1;", "        word = word;"),
])
def test_mode_cases_catch_a_planted_model_bug(tmp_path, old, new):
    root = copy_project(tmp_path)
    source = root / "model" / "sram64x4_model.sv"
    text = source.read_text()
    assert text.count(old) == 1
    source.write_text(text.replace(old, new))
    result = run_ctrl(root)
    assert result.returncode == 0, result.stderr
    found = mode_figures(result.stdout)
    assert found["mode_failed_checks"] > 0
    assert found["failed_checks"] == 0
