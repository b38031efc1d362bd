from pathlib import Path

import pytest

import model
import trim

HEADER = """* slow
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_bcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1
.temp -40
.param vdd=1.08
"""

# margins of the drawn column at slow, wcode bench of the extracted column
MARGINS = [227.5, 236.9, 249.4, 261.9, 271.3, 283.8, 293.1, 302.5]


def test_mismatch_header_switches_every_corner_section_and_sets_the_seed():
    text = trim.mismatch_header(HEADER, 17)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerCAP.lib cap_bcs_mismatch" in text
    assert "cornerDIO.lib dio_ss\n" in text
    assert ".option seed=17" in text
    assert "seed=1\n" not in text


def test_mismatch_header_without_a_section_fails():
    with pytest.raises(trim.BenchError):
        trim.mismatch_header(HEADER.replace(".lib /kit/models/cornerHBT.lib hbt_wcs\n", ""), 3)


def test_mismatch_header_twice_fails():
    with pytest.raises(trim.BenchError):
        trim.mismatch_header(trim.mismatch_header(HEADER, 2), 3)


def test_compose_inserts_settings_at_the_marker(tmp_path):
    template = "title\n.control\n* BENCH SETTINGS\necho $code\n.endc\n"
    text = model.compose(template, tmp_path / "h.spice", "", tmp_path / "n.spice", settings={"code": 3, "mode": 1})
    assert "* BENCH SETTINGS\nset code = 3\nset mode = 1\necho $code" in text


def test_compose_without_the_marker_fails(tmp_path):
    with pytest.raises(trim.BenchError):
        model.compose("title\n.control\n.endc\n", tmp_path / "h", "", tmp_path / "n", settings={"code": 3})


def test_production_code_is_read_from_its_param_line(tmp_path):
    path = tmp_path / "code.inc"
    path.write_text("* code\n.param trim_code=6\n.param trim2={floor(trim_code/4)}\n")
    assert trim.production_code(path) == 6
    path.write_text("* code\n.param trim_code = x\n")
    with pytest.raises(trim.BenchError):
        trim.production_code(path)


def test_write_keys_of_the_parameter_file():
    text = trim.write_text(MARGINS, 17.4, 1.08, 191.0)
    assert "write_sigma_mv 17.4\n" in text
    assert "vref_mv 191\n" in text
    assert "write_margin_mv 1.08 0 227.5\n" in text
    assert "write_margin_mv 1.08 7 302.5\n" in text


def test_guard_step_of_the_drawn_column():
    # four codes add 43.8 mV from code 0, five add at least 53.1 mV from every code
    assert trim.guard_step(MARGINS) == 5


def test_guard_step_with_doubled_steps_halves():
    doubled = [MARGINS[0] + 2 * (margin - MARGINS[0]) for margin in MARGINS]
    assert trim.guard_step(doubled) == 3


def test_guard_step_out_of_range_fails():
    with pytest.raises(trim.BenchError):
        trim.guard_step([200.0 + code for code in range(8)])


def test_sigma_of_a_known_set():
    levels = [100.0, 110.0] * 15
    assert trim.sigma(levels) == pytest.approx(5.085, abs=0.001)
    with pytest.raises(trim.BenchError):
        trim.sigma(levels[:29])


# WITH RA HIGH
CTRL_CASES = Path(__file__).resolve().parent / "cases" / "ctrl"


def test_underdrive_keys_of_the_parameter_file():
    text = trim.underdrive_text([55.6 + 22 * code for code in range(8)], 19.2, 1.08)
    assert "write_sigma_ra_mv 19.2\n" in text
    assert "write_margin_ra_mv 1.08 0 55.6\n" in text
    assert "write_margin_ra_mv 1.08 7 209.6\n" in text
    assert "vref_mv" not in text and "write_margin_mv" not in text


def test_underdrive_keys_short_fails():
    with pytest.raises(trim.BenchError):
        trim.underdrive_text([55.6] * 7, 19.2, 1.08)


def test_sample_window_about_the_nominal_level():
    assert trim.sample_window(55.6) == pytest.approx((-0.0444, 0.1556))
    assert trim.sample_window(-20.0) == pytest.approx((-0.12, 0.08))


def test_pick_in_each_mode_on_one_die(tmp_path):
    parameters = CTRL_CASES / "underdrive.params"
    low = trim.pick(tmp_path / "low", parameters, 5)
    high = trim.pick(tmp_path / "high", parameters, 5, underdrive=True)
    assert low == {"picked_code": 5, "first_pass": 0, "no_guard": 0, "no_pass": 0}
    assert high == {"picked_code": 7, "first_pass": 2, "no_guard": 0, "no_pass": 0}


def test_pick_with_ra_high_without_its_figures_fails(tmp_path):
    with pytest.raises(trim.BenchError):
        trim.pick(tmp_path, CTRL_CASES / "first_pass_0.params", 5, underdrive=True)
