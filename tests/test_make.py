import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TARGETS = sorted(set(re.findall(r"^([a-z][a-z-]*):", (ROOT / "Makefile").read_text(), re.M)))


def dry_run(target):
    result = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"make -n {target} failed: {result.stderr}")
    return result.stdout.splitlines()


def first(lines, pattern):
    return next((number for number, line in enumerate(lines) if re.search(pattern, line)), None)


RUNS = {target: dry_run(target) for target in TARGETS}
SIMULATING = [target for target, lines in RUNS.items() if first(lines, r"\bsignoff (sim|run)\b") is not None]


# SIMULATING TARGETS BUILD THE LAYOUT
# signoff stops on a drawn cell whose GDS is missing, so every target that simulates must draw it first.
@pytest.mark.parametrize("target", SIMULATING)
def test_simulation_follows_the_layout(target):
    lines = RUNS[target]
    drawn = first(lines, r"layout/wcol\.py")
    assert drawn is not None and drawn < first(lines, r"\bsignoff (sim|run)\b"), \
        f"make {target} simulates before it draws the write column"


def test_main_targets_simulate():
    assert {"pattern", "test", "corners", "benchmark", "crossings"} <= set(SIMULATING)
