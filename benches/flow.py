#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RUN = "ihp-sg13g2/trimctl/base"
CORNERS = ("slow", "fast")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

VIOLATIONS = re.compile(r"Number of violations = (\d+)")
SECTION = re.compile(r"^== corner (\S+) path_delay (max|min)\s*$")
SLACK = re.compile(r"\s(-?\d+\.\d+)\s+\((MET|VIOLATED)\)\s*$")


# LOG PARSING
def parse_route_violations(text):
    """Violations left after the last iteration of detailed routing."""
    if "Complete detail routing" not in text:
        raise ValueError("detailed routing did not complete")
    found = VIOLATIONS.findall(text)
    if not found:
        raise ValueError("no violation count in the routing log")
    return int(found[-1])


def parse_slacks(text):
    """Worst slack of each (corner, max|min) section of report_checks -format end."""
    sections = {}
    current = None
    ended = False
    for line in text.splitlines():
        header = SECTION.match(line)
        if header:
            current = (header.group(1), header.group(2))
            if current in sections:
                raise ValueError(f"section {current} twice")
            sections[current] = []
            continue
        if line.strip() == "== end":
            ended = True
            current = None
            continue
        if "(MET)" not in line and "(VIOLATED)" not in line:
            continue
        slack = SLACK.search(line)
        if not slack or current is None:
            raise ValueError(f"unread slack line: {line.strip()}")
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise ValueError(f"slack and verdict disagree: {line.strip()}")
        sections[current].append(value)
    if not ended:
        raise ValueError("the timing report ends early")
    worst = {}
    for corner in CORNERS:
        for path in ("max", "min"):
            values = sections.get((corner, path))
            if not values:
                raise ValueError(f"no slack for corner {corner}, {path} paths")
            worst[(corner, path)] = min(values)
    return worst


def worst_over_corners(worst, path):
    return min(worst[(corner, path)] for corner in CORNERS)


# RUNS
def run(command, log, env=None):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write((result.stdout + result.stderr)[-4000:])
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RuntimeError("FLOW_HOME is not set")
    logs = Path(os.environ.get("SIGNOFF_DIR") or WORK).resolve()
    logs.mkdir(parents=True, exist_ok=True)

    run(["sh", "flow/run.sh"], logs / "make.log")
    results = WORK / "results" / RUN

    violations = parse_route_violations((WORK / "logs" / RUN / "5_2_route.log").read_text())

    env = dict(os.environ)
    env["TRIMCTL_RESULTS"] = str(results)
    for corner in CORNERS:
        env[f"TRIMCTL_{corner.upper()}_LIB"] = f"{flow_home}/platforms/ihp-sg13g2/lib/{LIBERTY[corner]}"
    report = run(["openroad", "-no_init", "-no_splash", "-exit", "flow/slack.tcl"], logs / "slack.log", env)
    worst = parse_slacks(report)

    for corner in CORNERS:
        print(f"corner {corner}: setup slack {worst[(corner, 'max')]:.3f} ns, "
              f"hold slack {worst[(corner, 'min')]:.3f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst_over_corners(worst, 'max'):.3f}")
    print(f"hold_slack_ns = {worst_over_corners(worst, 'min'):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.stderr.write(f"flow: {error}\n")
        sys.exit(1)
