from pathlib import Path

import pytest

import timing_table

CASE = Path(__file__).resolve().parent / "cases" / "timing_table" / "values.csv"


def cell(text, figure, column):
    """The cell of one figure row, by column index past the name."""
    for line in text.splitlines():
        parts = [part.strip() for part in line.strip("|").split("|")]
        if parts[0] == figure:
            return parts[1 + column]
    raise KeyError(figure)


def test_known_answer():
    values = timing_table.read_values(CASE.read_text())
    assert values[("timing_hold_wen", "fast", 300.0)] == pytest.approx(0.028)
    assert values[("timing_setup_cen", "slow", 100.0)] == pytest.approx(0.001)
    text, missing = timing_table.table(values, ["slow", "fast"], [100.0, 300.0])
    assert missing == 0
    assert cell(text, "setup CEN", 0) == "0.001"
    assert cell(text, "hold D", 3) == "0.032"


def test_columns_follow_the_order_asked():
    values = timing_table.read_values(CASE.read_text())
    forward, _ = timing_table.table(values, ["slow", "fast"], [100.0, 300.0])
    backward, _ = timing_table.table(values, ["fast", "slow"], [300.0, 100.0])
    assert cell(forward, "hold A", 0) == "0.006"
    assert cell(backward, "hold A", 0) == "0.030"
    assert cell(backward, "hold A", 3) == "0.006"


def test_setup_and_hold_are_not_swapped():
    values = timing_table.read_values(CASE.read_text())
    text, _ = timing_table.table(values, ["slow"], [300.0])
    assert cell(text, "setup WEN", 0) == "0.011"
    assert cell(text, "hold WEN", 0) == "0.012"


def test_missing_figure_is_a_failure(tmp_path):
    lines = [line for line in CASE.read_text().splitlines() if not line.startswith("timing_hold_d,fast clk_edge=300p")]
    values = timing_table.read_values("\n".join(lines))
    text, missing = timing_table.table(values, ["slow", "fast"], [100.0, 300.0])
    assert missing == 1
    assert cell(text, "hold D", 3) == "failed"
    source = tmp_path / "values.csv"
    source.write_text("\n".join(lines) + "\n")
    out = tmp_path / "table.md"
    assert timing_table.main(["x", str(source), "slow,fast", "100p,300p", str(out)]) == 1
    assert "failed" in out.read_text()


def test_unread_value_is_a_failure():
    text = "row,where,value,unit,netlist\ntiming_setup_cen,slow clk_edge=100p,nan?,ns,schematic\n"
    values = timing_table.read_values(text)
    _, missing = timing_table.table(values, ["slow"], [100.0])
    assert missing == 8


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        timing_table.read_values("")
    with pytest.raises(ValueError):
        timing_table.read_values("name,corner\ntiming_setup_cen,slow\n")
    with pytest.raises(ValueError):
        timing_table.read_values("row,where,value\ntiming_setup_cen,slow,0.1\n")


def test_negative_zero_reads_as_zero():
    text = "row,where,value,unit,netlist\ntiming_setup_cen,fast clk_edge=100p,-0,ns,schematic\n"
    table, _ = timing_table.table(timing_table.read_values(text), ["fast"], [100.0])
    assert cell(table, "setup CEN", 0) == "0.000"
