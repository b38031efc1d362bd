import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# GDS CASES
# The cases are drawn by their generator into a scratch folder once a test run, so no GDS is committed.
@pytest.fixture(scope="session")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([sys.executable, str(CASES / "gen_rule_cases.py"), str(folder)], check=True)
    return folder


def figures(script, case):
    result = subprocess.run([sys.executable, str(ROOT / "rules" / script), str(case)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def fails(script, case):
    result = subprocess.run([sys.executable, str(ROOT / "rules" / script), str(case)],
                            capture_output=True, text=True)
    return result.returncode != 0 and result.stderr.startswith("error:")


# LU.B
@pytest.mark.parametrize("case, worst, violations", [
    ("lub_pass", 14.0, 0),
    ("lub_fail", 30.0, 1),
    ("lub_near_far", 26.0, 1),
    ("lub_far_near", 26.0, 1),
    ("lub_in_well", 14.0, 0),
    ("lub_diagonal", 22.627, 1),
])
def test_lub_known_answers(gds, case, worst, violations):
    result = figures("lub.py", gds / f"{case}.gds")
    assert result["lub_worst_um"] == pytest.approx(worst, abs=0.08)
    assert result["lub_violations"] == violations


def test_lub_needs_a_tie(gds):
    assert fails("lub.py", gds / "lub_no_tie.gds")


# WIDE-LINE SPACE
@pytest.mark.parametrize("case, margin, violations", [
    ("space_pass", 0.06, 0),
    ("space_fail", -0.12, 1),
    ("space_short_run", 1.0, 0),
    ("space_narrow", 1.0, 0),
    ("space_metal1", -0.04, 1),
    ("space_wide_first", -0.04, 2),
    ("space_wide_last", -0.04, 2),
    ("space_topmetal2", -1.0, 1),
])
def test_space_known_answers(gds, case, margin, violations):
    result = figures("widespace.py", gds / f"{case}.gds")
    assert result["space_margin_um"] == pytest.approx(margin, abs=1e-3)
    assert result["space_violations"] == violations


# BROKEN INPUT
@pytest.mark.parametrize("script", ["lub.py", "widespace.py"])
def test_missing_file_fails(script, tmp_path):
    assert fails(script, tmp_path / "absent.gds")


@pytest.mark.parametrize("script", ["lub.py", "widespace.py"])
def test_garbled_file_fails(script, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(40)))
    assert fails(script, garbled)


@pytest.mark.parametrize("script", ["lub.py", "widespace.py"])
def test_truncated_file_fails(gds, script, tmp_path):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes((gds / "space_fail.gds").read_bytes()[:150])
    assert fails(script, truncated)


def test_empty_layout_fails(gds):
    assert fails("widespace.py", gds / "lub_pass.gds")


def test_no_gds_committed():
    assert not list(CASES.rglob("*.gds"))


# NETLIST CROSS-CHECK
def run_with_netlist(gds, script, netlist):
    return subprocess.run([sys.executable, str(ROOT / "rules" / script), str(gds / "labelled.gds"),
                           "--netlist", str(netlist)], capture_output=True, text=True)


def test_netlist_with_the_labelled_ports(gds):
    result = run_with_netlist(gds, "lub.py", CASES / "labelled_match.sp")
    assert result.returncode == 0, result.stderr
    assert "lub_worst_um = 14" in result.stdout


@pytest.mark.parametrize("script", ["lub.py", "widespace.py"])
def test_netlist_with_other_ports_fails(gds, script):
    result = run_with_netlist(gds, script, CASES / "labelled_mismatch.sp")
    assert result.returncode == 1 and "differ" in result.stderr


@pytest.mark.parametrize("script", ["lub.py", "widespace.py"])
def test_missing_netlist_fails(gds, script, tmp_path):
    result = run_with_netlist(gds, script, tmp_path / "absent.sp")
    assert result.returncode == 1 and "no such netlist" in result.stderr
