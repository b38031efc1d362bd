#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = "tests/cases/ctrl"
SOURCES = ["rtl/trimctl.sv", "model/sram64x4_model.sv"]
GUARD = 5

# name, parameter file, guard, scenario, expected first pass (None: no code passes), cell
CASES = [
    ("first_pass_0", "first_pass_0", GUARD, "plain", 0, "strong cell"),
    ("first_pass_2", "first_pass_2", GUARD, "plain", 2, "weaker cell, guard just fits"),
    ("first_pass_3", "first_pass_3", GUARD, "plain", 3, "weaker cell, no full guard"),
    ("first_pass_7", "first_pass_7", GUARD, "plain", 7, "much weaker cell"),
    ("no_pass", "no_pass", GUARD, "plain", None, "weakest cell, no code passes"),
    ("weak_cell", "weak_cell", GUARD, "preload", 2, "one cell hard to write to 1, checkerboard preloaded"),
    ("reset_mid_trim", "first_pass_3", GUARD, "reset_mid", 3, "weaker cell, reset during code 1"),
    ("guard_2", "first_pass_3", 2, "plain", 3, "weaker cell, guard of two codes"),
]
RESET_CASE = "first_pass_3"

# The modes' cases: name, parameter file, RA, REDEN, REDCOL as (bit, way), expected first pass
# (None: no code passes), the column (bit, way) that fails its read-back at the last code tried
# (None: it reads back clean), die
MODE_CASES = [
    ("repair_no_defect", "first_pass_2", 0, 1, (2, 1), 2, None, "weaker cell, no defect, repair on"),
    ("defect_repaired", "defect_column", 0, 1, (2, 1), 2, None, "the same die with bit 2, way 1 stuck at 0, repaired"),
    ("defect_unrepaired", "defect_column", 0, 0, (0, 0), None, (2, 1), "the same defect, repair off"),
    ("defect_other_column", "defect_column", 0, 1, (2, 2), None, (2, 1), "the same defect, another column repaired"),
    ("underdrive_low", "underdrive", 0, 0, (0, 0), 0, None, "strong cell with its RA-high figures, RA low"),
    ("underdrive_high", "underdrive", 1, 0, (0, 0), 2, None, "the same die with RA high, code 0 fails"),
]

CHECKS = re.compile(r"^checks passed (\d+) failed (\d+)\s*$", re.M)
RESET = re.compile(r"^reset checks (\d+) unknown outputs (\d+)\s*$", re.M)


# LOG PARSING
def parse_checks(text):
    """(passed, failed) from the one summary line of a bench log."""
    found = CHECKS.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one check summary, found {len(found)}")
    passed, failed = (int(value) for value in found[0])
    return passed, failed


def parse_reset(text):
    """(checks, unknown outputs) from the reset test's log; a test that checked nothing fails."""
    found = RESET.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one reset summary, found {len(found)}")
    checks, unknown = (int(value) for value in found[0])
    if checks == 0:
        raise ValueError("the reset test checked no output")
    return checks, unknown


# RUNS
def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def compile_bench(work, top, guard=None):
    output = work / f"{top}{'' if guard is None else f'_g{guard}'}.vvp"
    command = ["iverilog", "-g2012", "-I", "tb", "-o", str(output), "-s", top]
    if guard is not None:
        command += ["-P", f"{top}.G={guard}"]
    command += [f"tb/{top}.sv"] + SOURCES
    run(command, output.with_suffix(".compile.log"))
    return output


def pin_args(ra, reden, redcol):
    bit, way = redcol
    if ra not in (0, 1) or reden not in (0, 1) or not (0 <= bit <= 3 and 0 <= way <= 3):
        raise ValueError(f"pins out of range: RA {ra}, REDEN {reden}, REDCOL {redcol}")
    return [f"+ra={ra}", f"+reden={reden}", f"+redcol={bit * 4 + way}"]


def column_arg(column):
    if column is None:
        return "+column=-1"
    bit, way = column
    if not (0 <= bit <= 3 and 0 <= way <= 3):
        raise ValueError(f"column out of range: {column}")
    return f"+column={bit * 4 + way}"


def params_of(name):
    path = f"{CASES_DIR}/{name}.params"
    if not (ROOT / path).is_file():
        raise RuntimeError(f"missing parameter file {path}")
    return path


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl").resolve()
    work.mkdir(parents=True, exist_ok=True)

    benches = {}
    for guard in sorted({case[2] for case in CASES}):
        benches[guard] = compile_bench(work, "trimctl_tb", guard)
    reset_bench = compile_bench(work, "trimctl_reset_tb")

    passed = failed = 0
    for name, params, guard, scenario, first_pass, cell in CASES:
        expected = -1 if first_pass is None else first_pass
        output = run(["vvp", "-n", str(benches[guard]), f"+sram64x4_params={params_of(params)}",
                      f"+case={name}", f"+scenario={scenario}", f"+first_pass={expected}",
                      *pin_args(0, 0, (0, 0))],
                     work / f"{name}.log")
        case_passed, case_failed = parse_checks(output)
        passed += case_passed
        failed += case_failed
        print(f"case {name} ({cell}, {params}.params, guard {guard}): "
              f"{case_passed} checks passed, {case_failed} failed")
        for line in output.splitlines():
            if " FAIL " in line or line.startswith("monitor:"):
                print("  " + line)

    output = run(["vvp", "-n", str(reset_bench), f"+sram64x4_params={params_of(RESET_CASE)}"],
                 work / "reset.log")
    reset_checks, unknown = parse_reset(output)
    case_passed, case_failed = parse_checks(output)
    passed += case_passed
    failed += case_failed
    print(f"reset test ({RESET_CASE}.params): {reset_checks} output samples, "
          f"{case_passed} checks passed, {case_failed} failed")
    for line in output.splitlines():
        if " FAIL " in line or line.startswith("unknown output"):
            print("  " + line)

    # MODES
    mode_passed = mode_failed = 0
    for name, params, ra, reden, redcol, first_pass, column, die in MODE_CASES:
        expected = -1 if first_pass is None else first_pass
        output = run(["vvp", "-n", str(benches[GUARD]), f"+sram64x4_params={params_of(params)}",
                      f"+case={name}", "+scenario=plain", f"+first_pass={expected}",
                      *pin_args(ra, reden, redcol), column_arg(column)],
                     work / f"{name}.log")
        case_passed, case_failed = parse_checks(output)
        mode_passed += case_passed
        mode_failed += case_failed
        print(f"case {name} ({die}, {params}.params, RA {ra}, REDEN {reden}, REDCOL bit {redcol[0]} way {redcol[1]}): "
              f"{case_passed} checks passed, {case_failed} failed")
        for line in output.splitlines():
            if " FAIL " in line or line.startswith("monitor:"):
                print("  " + line)

    print(f"reset_unknown_outputs = {unknown}")
    print(f"failed_checks = {failed}")
    print(f"passed_checks = {passed}")
    print(f"mode_failed_checks = {mode_failed}")
    print(f"mode_passed_checks = {mode_passed}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.stderr.write(f"ctrl: {error}\n")
        sys.exit(1)
