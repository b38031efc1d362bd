#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES_DIR = "tests/cases/ctrl"
SOURCES = ["rtl/trimctl.sv", "model/sram64x4_model.sv"]

# name, parameter file, scenario, expected first pass (None: no code passes), cell
CASES = [
    ("first_pass_0", "first_pass_0", "plain", 0, "strong cell"),
    ("first_pass_2", "first_pass_2", "plain", 2, "weaker cell"),
    ("first_pass_3", "first_pass_3", "plain", 3, "weaker cell"),
    ("first_pass_6", "first_pass_6", "plain", 6, "much weaker cell, the guard step reaches code 7"),
    ("first_pass_7", "first_pass_7", "plain", 7, "much weaker cell, no room for the guard step"),
    ("no_pass", "no_pass", "plain", None, "weakest cell, no code passes"),
    ("weak_cell", "weak_cell", "preload", 2, "one cell hard to write to 1, checkerboard preloaded"),
    ("reset_mid_trim", "first_pass_3", "reset_mid", 3, "weaker cell, reset during code 1"),
]
RESET_CASE = "first_pass_3"

CHECKS = re.compile(r"^checks passed (\d+) failed (\d+)\s*$", re.M)
RESET = re.compile(r"^reset checks (\d+) unknown outputs (\d+)\s*$", re.M)
GUARD_CHECKS = ("code", "no_guard")
GUARD_LINE = re.compile(r"^check (\S+)\s+(pass|FAIL)\b", re.M)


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


def parse_guard_miss(text):
    """1 when the case's code or no_guard check failed, or the trim never finished; 0 otherwise."""
    verdicts = {}
    for name, verdict in GUARD_LINE.findall(text):
        verdicts.setdefault(name, []).append(verdict)
    if verdicts.get("finished") == ["FAIL"]:
        return 1
    for name in GUARD_CHECKS:
        if len(verdicts.get(name, [])) != 1:
            raise ValueError(f"expected one '{name}' check, found {len(verdicts.get(name, []))}")
    return int(any(verdicts[name] == ["FAIL"] for name in GUARD_CHECKS))


# RUNS
def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def compile_bench(work, top):
    output = work / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-I", "tb", "-o", str(output), "-s", top, f"tb/{top}.sv"] + SOURCES
    run(command, output.with_suffix(".compile.log"))
    return output


def params_of(name):
    path = f"{CASES_DIR}/{name}.params"
    if not (ROOT / path).is_file():
        raise RuntimeError(f"missing parameter file {path}")
    return path


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl").resolve()
    work.mkdir(parents=True, exist_ok=True)

    bench = compile_bench(work, "trimctl_tb")
    reset_bench = compile_bench(work, "trimctl_reset_tb")

    passed = failed = guard_misses = 0
    for name, params, scenario, first_pass, cell in CASES:
        expected = -1 if first_pass is None else first_pass
        output = run(["vvp", "-n", str(bench), f"+sram64x4_params={params_of(params)}",
                      f"+case={name}", f"+scenario={scenario}", f"+first_pass={expected}"],
                     work / f"{name}.log")
        case_passed, case_failed = parse_checks(output)
        passed += case_passed
        failed += case_failed
        guard_misses += parse_guard_miss(output)
        print(f"case {name} ({cell}, {params}.params): {case_passed} checks passed, {case_failed} failed")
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

    print(f"reset_unknown_outputs = {unknown}")
    print(f"failed_checks = {failed}")
    print(f"guard_misses = {guard_misses}")
    print(f"passed_checks = {passed}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.stderr.write(f"ctrl: {error}\n")
        sys.exit(1)
