import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
CONTROL_NAMES = ("vdd_v", "clk_wlen_ns", "wlen_sae_ns", "wlen_edge_ns", "sae_edge_ns")


def case(name):
    return (CASES / name).read_text()


# NGSPICE OUTPUT
def test_control_figures():
    found = model.figures(case("fs_hot_ctrl.log"), CONTROL_NAMES)
    assert found == {"vdd_v": 1.08, "clk_wlen_ns": 0.54345, "wlen_sae_ns": 1.64375,
                     "wlen_edge_ns": 0.07398, "sae_edge_ns": 0.22423}


def test_access_figures_ignore_the_error_count():
    found = model.figures(case("fs_hot_access.log"), ("read_ns", "split_mv"))
    assert found == {"read_ns": 1.71313, "split_mv": 1050.61}


@pytest.mark.parametrize("name, names", [
    ("ctrl_garbled.log", CONTROL_NAMES),
    ("ctrl_short.log", CONTROL_NAMES),
    ("ctrl_nan.log", CONTROL_NAMES),
    ("access_failed.log", ("split_mv",)),
    ("fs_hot_ctrl.log", ("wlen_wl_ns",)),
])
def test_bad_output_fails(name, names):
    with pytest.raises(model.BenchError):
        model.figures(case(name), names)


def test_empty_output_fails():
    with pytest.raises(model.BenchError):
        model.figures("", ("read_ns",))


def test_conflicting_figure_fails():
    with pytest.raises(model.BenchError):
        model.figures("read_ns = 1.5\nread_ns = 1.6\n", ("read_ns",))


# DECKS
def test_compose_drops_listed_cells_and_writes_out_the_rest():
    netlist = CASES / "netlist.spice"
    text = model.compose(case("deck.sp"), "/corner/header.spice", netlist.read_text(), netlist, {"split_mv": 727.16})
    lines = text.splitlines()
    assert lines[0] == "Deck whose includes the model bench resolves"
    assert lines[1] == ".include /corner/header.spice"
    assert lines[2] == f".include {netlist}"
    assert lines[3] == ".param split_mv=727.16"
    assert not re.search(r"^\s*\.include\s+\S*/spice/", text, re.IGNORECASE | re.MULTILINE)
    assert "$ROOT" not in text
    assert ".subckt colcore" in text
    assert ".subckt sa " not in text and ".subckt bitcell " not in text
    assert ".param trim_code=" in text


def test_compose_missing_include_fails():
    netlist = CASES / "netlist.spice"
    with pytest.raises(model.BenchError):
        model.compose(case("deck_missing.sp"), "header.spice", netlist.read_text(), netlist)


def test_missing_deck_fails(tmp_path):
    netlist = CASES / "netlist.spice"
    runner = model.Runner(tmp_path, tmp_path / "header.spice", netlist)
    with pytest.raises(model.BenchError):
        runner.ngspice("timing", tmp_path / "timing.sp", model.TIMING_KEYS)


# PARAMETERS
def blocks(sae_one=0.41519, sae_zero=0.41735, leak_one=1.0, leak_zero=3.0):
    control = {"vdd_v": 1.08, "clk_wlen_ns": 0.54345, "wlen_sae_ns": 1.64375}
    decoder = {"wlen_wl_ns": 0.345042}
    sense = {"sae_q_one_ns": sae_one, "sae_q_zero_ns": sae_zero}
    access = {"read_ns": 1.71313, "split_mv": 1050.61}
    cell = {"leak_one_na": leak_one, "leak_zero_na": leak_zero}
    timing = {key: 0.1 + index / 100 for index, key in enumerate(model.TIMING_KEYS)}
    return control, decoder, sense, access, cell, timing


def test_block_parameters_known_answer():
    values = model.block_parameters(*blocks(), split_min_mv=198)
    assert values["sae_q_ns"] == 0.41735
    assert values["leak_cell_na"] == 2.0
    assert values["wlen_wl_ns"] == 0.345042
    assert values["split_mv"] == 1050.61
    assert values["min_cycle_ns"] == pytest.approx(0.2)


@pytest.mark.parametrize("one, zero", [(0.3, 0.5), (0.5, 0.3)])
def test_slower_sense_edge_in_both_orders(one, zero):
    values = model.block_parameters(*blocks(sae_one=one, sae_zero=zero), split_min_mv=198)
    assert values["sae_q_ns"] == 0.5


def test_split_floor_from_offset_row():
    assert model.split_floor_mv() == 198


def test_split_floor_without_row_fails(tmp_path):
    configuration = tmp_path / "other.toml"
    configuration.write_text('[[spec]]\nname = "sa_delay"\nfigure = "saoffset.delay_ps"\nmax = 600\n')
    with pytest.raises(model.BenchError):
        model.split_floor_mv(configuration)


def read_back(text):
    values = {}
    for line in text.splitlines():
        line = line.split("#")[0].strip()
        if line:
            key, word = line.split()
            values[key] = float(word)
    return values


def test_parameter_text_round_trip():
    values = model.block_parameters(*blocks(), split_min_mv=198)
    text = model.parameter_text(values, "fs_hot")
    assert read_back(text) == pytest.approx(values)
    assert list(read_back(text)) == list(model.PARAMETER_KEYS)


def test_parameter_text_missing_key_fails():
    values = model.block_parameters(*blocks(), split_min_mv=198)
    del values["hold_d_ns"]
    with pytest.raises(model.BenchError):
        model.parameter_text(values, "fs_hot")


def test_parameter_text_nan_fails():
    values = model.block_parameters(*blocks(), split_min_mv=198)
    values["wlen_wl_ns"] = math.nan
    with pytest.raises(model.BenchError):
        model.parameter_text(values, "fs_hot")


# ERROR FIGURE
def test_error_known_answers():
    assert model.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert model.error_pct(1.0, 1.1) == pytest.approx(9.0909, abs=1e-4)
    assert model.error_pct(1.716058, 1.71313) == pytest.approx(0.1709, abs=1e-4)


@pytest.mark.parametrize("reference", [0.0, -1.0, math.nan])
def test_error_without_reference_fails(reference):
    with pytest.raises(model.BenchError):
        model.error_pct(1.0, reference)


# MODEL OUTPUT
def test_preload_far_word():
    lines = model.preload_text(1).splitlines()
    assert len(lines) == 64
    assert lines[60] == "1111"
    assert lines[56] == "0000"
    assert set(lines[:60] + lines[61:]) == {"0000"}
    assert model.preload_text(0).splitlines()[60] == "0000"
    assert model.preload_text(0).splitlines()[56] == "1111"


@pytest.mark.parametrize("far_value", [1, 0])
def test_model_figures_known_answer(far_value):
    read_ns, leak_ua = model.model_figures(case(f"fs_hot_model_{far_value}.log"), far_value)
    assert read_ns == pytest.approx(27.65455 - 25.938492)
    assert leak_ua == 0.43012096


@pytest.mark.parametrize("name, far_value", [
    ("fs_hot_model_1.log", 0),
    ("model_backwards.log", 1),
    ("model_x.log", 1),
    ("model_short.log", 1),
    ("model_fatal.log", 1),
])
def test_bad_model_output_fails(name, far_value):
    with pytest.raises(model.BenchError):
        model.model_figures(case(name), far_value)


# MODEL IN ICARUS
def icarus(tmp_path, top, *plusargs):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    simulation = tmp_path / "top.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(simulation), str(model.MODEL), str(top)], check=True)
    return subprocess.run(["vvp", "-n", str(simulation), *plusargs], cwd=tmp_path, capture_output=True, text=True)


@pytest.fixture(scope="module")
def checks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("check")
    result = icarus(folder, CASES / "check_top.sv", f"+sram64x4_params={CASES / 'hand.params'}",
                    f"+sram64x4_preload={CASES / 'preload.txt'}")
    assert result.returncode == 0, result.stdout + result.stderr
    return dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))


def test_model_read_time(checks):
    assert checks["read_q"] == "1010"
    assert float(checks["clk_to_q_ns"]) == pytest.approx(0.5 + 1.5 + 0.4)
    assert float(checks["wl_delay_ns"]) == pytest.approx(0.5 + 0.3)
    assert float(checks["read_time_ns"]) == pytest.approx(1.5 - 0.3 + 0.4)
    assert float(checks["leak_ua"]) == pytest.approx(256 * 5.0 / 1000)


def test_model_write_boundary(checks):
    assert checks["boundary_pass"] == "0100"
    assert checks["boundary_fail"] == "0x00"
    assert checks["boundary_equal"] == "0x00"
    assert checks["interpolated"] == "11x1"
    assert checks["lone_far"] == "xxxx"
    assert checks["lone_near"] == "1111"


def test_model_timing_windows(checks):
    assert checks["setup_q"] == "xxxx"
    assert checks["after_q"] == "0110"
    assert checks["hold_q"] == "xxxx"
    assert checks["setup_write"] == "xxxx"
    assert checks["untouched"] == "0000"


def test_model_off_supply(checks):
    assert checks["off_supply_q"] == "xxxx"
    assert checks["off_supply_leak"] == "nan"


def test_model_bench_top_reads(tmp_path):
    read_ns, leak_ua = model.model_read(tmp_path, CASES / "hand.params", 1.08)
    assert read_ns == pytest.approx(1.6)
    assert leak_ua == pytest.approx(1.28)


def edited_parameters(tmp_path, old, new):
    text = case("hand.params")
    assert old in text
    path = tmp_path / "edited.params"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new", [
    ("wlen_wl_ns 0.3", "wlen_wl_ns 0.3x"),
    ("wlen_wl_ns 0.3", "wlen_wl_ns"),
    ("wlen_wl_ns 0.3", "wlen_wl_time 0.3"),
    ("wlen_wl_ns 0.3", "# wlen_wl_ns 0.3"),
    ("write_margin_mv 1.08 4 95", "write_margin_mv 1.08 four 95"),
    ("weak_cell 10 2 1 9.5", "weak_cell 10 4 1 9.5"),
])
def test_bad_parameter_file_is_fatal(tmp_path, old, new):
    path = edited_parameters(tmp_path, old, new)
    result = icarus(tmp_path, CASES / "check_top.sv", f"+sram64x4_params={path}")
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_missing_parameter_file_is_fatal(tmp_path):
    result = icarus(tmp_path, CASES / "check_top.sv", f"+sram64x4_params={tmp_path / 'none.params'}")
    assert result.returncode != 0
    result = icarus(tmp_path, CASES / "check_top.sv")
    assert result.returncode != 0


# DECK PARAMETERS
UNDERDRIVE_DECK = """Deck with the underdrive's parameter
.param vref=0 trim2=0
.param ra=0
.subckt inner a b
.param ra=5
R1 a b {ra}
.ends inner
.param extra=3
V1 n 0 {ra*vdd}
.end
"""


def test_override_sets_the_top_level_definition_only():
    lines = model.override(UNDERDRIVE_DECK.splitlines(), {"ra": 1})
    assert lines[2] == ".param ra=1"
    assert lines[4] == ".param ra=5"
    assert lines[7] == ".param extra=3"
    assert lines[1] == ".param vref=0 trim2=0"


def test_override_within_a_line_of_several():
    lines = model.override(UNDERDRIVE_DECK.splitlines(), {"trim2": 1, "vref": 0.25})
    assert lines[1] == ".param vref=0.25 trim2=1"


def test_override_of_a_braced_value():
    assert model.override([".param ra={1-data} far_q=0"], {"ra": 0}) == [".param ra=0 far_q=0"]


@pytest.mark.parametrize("text", [
    "title\n.param rest=0\nV1 n 0 {ra}\n",
    "title\n.param ra=0\n.param ra=0\n",
    "title\n.subckt inner a\n.param ra=0\n.ends inner\n",
])
def test_override_needs_exactly_one_definition(text):
    with pytest.raises(model.BenchError):
        model.override(text.splitlines(), {"ra": 1})


def test_compose_overrides_a_parameter_of_an_included_file(tmp_path):
    include = tmp_path / "column.inc"
    include.write_text("* column\n.param ra=0\nVRA rapin 0 {ra*vdd}\n")
    deck = f"Deck\n.include {include}\n.control\n.endc\n.end\n"
    text = model.compose(deck, "h.spice", "", tmp_path / "n.spice", overrides={"ra": 1})
    assert ".param ra=1\n" in text
    assert ".param ra=0" not in text


def test_compose_without_the_parameter_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.compose("Deck\nV1 a 0 1\n.end\n", "h.spice", "", tmp_path / "n.spice", overrides={"ra": 1})


# READ FIGURES WITH RA HIGH
def test_underdrive_parameters_known_answer():
    values = model.underdrive_parameters({"read_ns": 1.9, "split_mv": 610.5, "sae_ns": 1.12},
                                         {"sae_q_one_ns": 0.48, "sae_q_zero_ns": 0.51})
    assert values == {"wl_sae_ra_ns": 1.12, "sae_q_ra_ns": 0.51, "split_ra_mv": 610.5}


@pytest.mark.parametrize("one, zero", [(0.3, 0.5), (0.5, 0.3)])
def test_underdrive_slower_sense_edge_in_both_orders(one, zero):
    values = model.underdrive_parameters({"split_mv": 600.0, "sae_ns": 1.0},
                                         {"sae_q_one_ns": one, "sae_q_zero_ns": zero})
    assert values["sae_q_ra_ns"] == 0.5


def test_parameter_text_with_underdrive_round_trip():
    values = model.block_parameters(*blocks(), split_min_mv=198)
    values.update({"wl_sae_ra_ns": 1.12, "sae_q_ra_ns": 0.51, "split_ra_mv": 610.5})
    text = model.parameter_text(values, "slow")
    assert read_back(text) == pytest.approx(values)
    assert list(read_back(text))[-3:] == list(model.UNDERDRIVE_KEYS)


def test_parameter_text_without_underdrive_is_unchanged():
    values = model.block_parameters(*blocks(), split_min_mv=198)
    assert list(read_back(model.parameter_text(values, "slow"))) == list(model.PARAMETER_KEYS)


def test_parameter_text_with_part_of_the_underdrive_fails():
    values = model.block_parameters(*blocks(), split_min_mv=198)
    values.update({"wl_sae_ra_ns": 1.12, "split_ra_mv": 610.5})
    with pytest.raises(model.BenchError):
        model.parameter_text(values, "slow")


def test_margin_text_known_answer():
    lines = model.margin_text([10.0 * code - 20 for code in range(8)], 1.08).splitlines()
    assert len(lines) == 8
    assert lines[0] == "write_margin_ra_mv 1.08 0 -20"
    assert lines[7] == "write_margin_ra_mv 1.08 7 50"


def test_margin_text_short_fails():
    with pytest.raises(model.BenchError):
        model.margin_text([1.0] * 7, 1.08)


class FakeRunner:
    def __init__(self):
        self.calls = []

    def ngspice(self, name, deck, names, parameters=None, settings=None, header=None, overrides=None):
        self.calls.append((name, deck, settings, overrides))
        return {"flip_level_mv": 100.0 + settings["code"]}


def test_underdrive_margins_run_the_write_deck_with_ra_high():
    runner = FakeRunner()
    with model.ThreadPoolExecutor(2) as pool:
        margins = model.underdrive_margins(runner, pool)
    assert margins == [100.0 + code for code in range(8)]
    assert all(deck == model.WRITE_DECK and overrides == {"ra": 1} for _, deck, _, overrides in runner.calls)
    assert runner.calls[3][2] == {"code": 3, "low": -0.08, "high": 0.32, "steps": 7}


# MODES IN ICARUS
MODES_EXPECTED = {
    "ra_read_q": "1010", "low_read_q": "0000",
    "low_code5": "1111", "ra_code5": "xxxx", "ra_code6": "1111", "ra_code4": "xxxx",
    "low_code4": "1111", "low_code6": "xxxx",
    "stuck_read": "0010", "stuck_neighbour": "1101",
    "spare_unwritten": "00x0", "repaired_read": "0000", "repaired_after_write": "0000",
    "repaired_after_idle": "0000", "unmatched_read": "0010",
    "matched_then": "0000", "next_edge_q": "0000", "unmatched_after": "0010",
    "array_read": "0000", "spare_read": "1000",
    "reden_unknown": "xxxx", "ra_unknown": "xxxx", "before_move": "1010", "moved_in_access": "xxxx",
}


def modes(tmp_path, parameters):
    result = icarus(tmp_path, CASES / "modes_top.sv", f"+sram64x4_params={parameters}",
                    f"+sram64x4_preload={CASES / 'preload.txt'}")
    return result, dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))


@pytest.fixture(scope="module")
def mode_checks(tmp_path_factory):
    result, found = modes(tmp_path_factory.mktemp("modes"), CASES / "modes.params")
    assert result.returncode == 0, result.stdout + result.stderr
    return found


def test_model_read_timing_with_ra_high(mode_checks):
    assert float(mode_checks["ra_clk_to_q_ns"]) == pytest.approx(0.5 + 1.5 + 0.6)
    assert float(mode_checks["ra_wl_delay_ns"]) == pytest.approx(0.5 + 1.5 - 1.1)
    assert float(mode_checks["ra_read_time_ns"]) == pytest.approx(1.1 + 0.6)
    assert float(mode_checks["low_read_time_ns"]) == pytest.approx(1.5 - 0.3 + 0.4)


@pytest.mark.parametrize("name", list(MODES_EXPECTED))
def test_model_modes(mode_checks, name):
    assert mode_checks[name] == MODES_EXPECTED[name]


def edited_modes(tmp_path, old, new):
    text = case("modes.params")
    assert old in text
    path = tmp_path / "edited.params"
    path.write_text(text.replace(old, new))
    return path


def test_split_below_the_floor_with_ra_high_reads_unknown(tmp_path):
    result, found = modes(tmp_path, edited_modes(tmp_path, "split_ra_mv 400", "split_ra_mv 150"))
    assert result.returncode == 0
    assert found["ra_read_q"] == "xxxx"
    assert found["low_read_q"] == "0000"


def test_no_write_sigma_with_ra_high_writes_unknown(tmp_path):
    result, found = modes(tmp_path, edited_modes(tmp_path, "write_sigma_ra_mv 12\n", ""))
    assert result.returncode == 0
    assert found["ra_code6"] == "xxxx"
    assert found["low_code5"] == "1111"


@pytest.mark.parametrize("key", ["wl_sae_ra_ns 1.1", "sae_q_ra_ns 0.6", "split_ra_mv 400"])
def test_access_with_ra_high_without_its_read_figure_is_fatal(tmp_path, key):
    result, _ = modes(tmp_path, edited_modes(tmp_path, key + "\n", ""))
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert key.split()[0] in result.stdout + result.stderr


@pytest.mark.parametrize("old, new", [
    ("stuck_column 1 2 1", "stuck_column 1 2"),
    ("stuck_column 1 2 1", "stuck_column 4 2 1"),
    ("stuck_column 1 2 1", "stuck_column 1 4 1"),
    ("stuck_column 1 2 1", "stuck_column 1 2 2"),
    ("stuck_column 1 2 1", "stuck_column 1 2 1\nstuck_column 1 2 0"),
    ("write_margin_ra_mv 1.08 6 100", "write_margin_ra_mv 1.08 6 1x0"),
    ("write_margin_ra_mv 1.08 6 100", "write_margin_ra_mv 1.08 8 100"),
    ("write_sigma_ra_mv 12", "write_sigma_ra_mv twelve"),
    ("split_ra_mv 400", "split_ra_mv 400\nsplit_ra_mv 410"),
])
def test_bad_mode_parameter_is_fatal(tmp_path, old, new):
    result, _ = modes(tmp_path, edited_modes(tmp_path, old, new))
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_model_bench_top_reads_with_ra_high(tmp_path):
    read_ns, leak_ua = model.model_read(tmp_path, CASES / "modes.params", 1.08, underdrive=True)
    assert read_ns == pytest.approx(1.7)
    assert leak_ua == pytest.approx(1.28)
    assert model.model_read(tmp_path, CASES / "modes.params", 1.08)[0] == pytest.approx(1.6)


def test_model_bench_top_with_ra_high_needs_its_figures(tmp_path):
    with pytest.raises(model.BenchError):
        model.model_read(tmp_path, CASES / "hand.params", 1.08, underdrive=True)
