import os
import subprocess
import sys
from pathlib import Path

import pattern_check

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "pattern_check.py"
CASES = ROOT / "tests" / "cases"


VDD = 1.2


def checks(read_errors=(), cell_errors=(), hold_errors=(), check_error=False, reads=128, high=VDD, low=0.0):
    """A complete check file; the named reads and cells land on the wrong side of VDD/2."""
    lines = [f"vdd {VDD}"]
    for index in range(reads):
        cycle, bit = 18 + index // 4, index % 4
        expected = (index // 4 + bit) % 2
        volts = high if expected else low
        if index in read_errors:
            volts = VDD * (1 - expected)
        lines.append(f"read {cycle} {index // 4} {bit} {expected} {volts}")
    for index in range(40):
        low, high = (0.0, VDD) if index in hold_errors else (0.01, 0.02)
        lines.append(f"hold {index} 5 {index % 4} {low} {high}")
    for index in range(256):
        expected = index % 2
        volts = VDD * (1 - expected) if index in cell_errors else VDD * expected
        lines.append(f"cell {index // 16} {index % 16} {expected} {volts}")
    for bit in range(4):
        volts = 0.0 if check_error and bit == 2 else VDD
        lines.append(f"check 69 37 {bit} 1 {volts}")
    return "\n".join(lines) + "\n"


def run(path):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], env=environment, capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


# KNOWN ANSWERS

def test_clean_run(tmp_path):
    path = tmp_path / "clean.txt"
    path.write_text(checks())
    result = run(path)
    assert result.returncode == 0
    assert figures(result.stdout) == {"bits_ok": 128, "disturbed_cells": 0, "q_changes_in_writes": 0,
                                      "write_read_ok": 1}


def test_planted_misses_count_exactly(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text(checks(read_errors={0, 77, 127}, cell_errors={3, 200}, hold_errors={9}, check_error=True))
    result = run(path)
    assert figures(result.stdout) == {"bits_ok": 125, "disturbed_cells": 2, "q_changes_in_writes": 1,
                                      "write_read_ok": 0}
    assert result.stdout.count("MISS") == 3


def test_threshold_is_half_the_supply():
    # ones at 0.55 VDD and zeros at 0.45 VDD all pass; a threshold at VDD or VDD/4 would lose half
    vdd, reads, holds, cells, words = pattern_check.parse(checks(high=0.55 * VDD, low=0.45 * VDD))
    assert pattern_check.score(vdd, reads, holds, cells, words)["bits_ok"] == 128
    vdd, reads, holds, cells, words = pattern_check.parse(checks(high=0.45 * VDD, low=0.55 * VDD))
    assert pattern_check.score(vdd, reads, holds, cells, words)["bits_ok"] == 0


def test_inverted_data_scores_zero(tmp_path):
    path = tmp_path / "inverted.txt"
    path.write_text(checks(read_errors=set(range(128))))
    assert figures(run(path).stdout)["bits_ok"] == 0


# BAD INPUT

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_garbled_line_fails():
    result = run(CASES / "pattern_garbled.txt")
    assert result.returncode != 0
    assert "line 3 not understood" in result.stderr


def test_short_run_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(checks(reads=127))
    result = run(path)
    assert result.returncode != 0
    assert "127 read checks" in result.stderr
