import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import snm

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "snm.py"
CASES = ROOT / "tests" / "cases"



def case(name):
    return str(CASES / f"snm_{name}.dat")


def run(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# KNOWN ANSWERS
# Each curve is flat at 1 V, falls linearly to 0 V over 0.2 V of input and
# stays there. Curves switching at 0.4 to 0.6 V on both sides leave a square
# of 0.4 V in each lobe. Against one switching at 0.3 to 0.5 V the lobes are
# 5/12 V and 19/60 V.

def test_symmetric_butterfly():
    q_high, q_low = snm.lobes(snm.read_curve(case("late")), snm.read_curve(case("late")))
    assert q_high == pytest.approx(0.4, abs=1e-9)
    assert q_low == pytest.approx(0.4, abs=1e-9)


def test_unequal_lobes():
    late, early = snm.read_curve(case("late")), snm.read_curve(case("early"))
    assert snm.lobes(late, early) == pytest.approx((5 / 12, 19 / 60), abs=1e-9)
    assert snm.lobes(early, late) == pytest.approx((19 / 60, 5 / 12), abs=1e-9)


@pytest.mark.parametrize("left, right", [("late", "early"), ("early", "late")])
def test_smaller_lobe_printed(left, right):
    result = run(case(left), case(right))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["snm_mv = 316.67"]


def test_reads_run_folder(tmp_path):
    shutil.copy(case("late"), tmp_path / "snm_left.dat")
    shutil.copy(case("early"), tmp_path / "snm_right.dat")
    result = run(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "snm_mv = 316.67"


def test_tails_are_not_lobes():
    # Outputs swing only from 0.1 to 0.9 V, so beyond each stable point the
    # curves part again by up to 0.1 V of square. The Q-low lobe is 0.02 V.
    rails, early = snm.read_curve(case("rails")), snm.read_curve(case("rails_early"))
    assert snm.lobes(rails, early) == pytest.approx((0.37, 0.02), abs=1e-9)
    assert snm.lobes(early, rails) == pytest.approx((0.02, 0.37), abs=1e-9)


def test_closed_lobe_is_zero():
    # low outputs held at 0.2 V and the right half switching far too early
    result = run(case("lifted"), case("lifted_early"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "snm_mv = 0.00"
    assert "one state" in result.stderr


# BAD INPUT

@pytest.mark.parametrize("left, right, message", [
    ("late", "missing", "snm_missing.dat: no such file"),
    ("empty", "late", "snm_empty.dat: no data"),
    ("late", "garbled", "snm_garbled.dat:9: expected two numbers"),
    ("short", "late", "only 5 points"),
    ("late", "bump", "output rises from 0 to 0.2 V"),
    ("late", "stuck", "never cross"),
    ("late", "halfway", "leaves the other's sweep range"),
    ("halfway", "late", "leaves the other's sweep range"),
])
def test_bad_input_fails(left, right, message):
    result = run(case(left), case(right))
    assert result.returncode != 0
    assert message in result.stderr
    assert "snm_mv" not in result.stdout


def test_no_run_folder():
    result = run()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
