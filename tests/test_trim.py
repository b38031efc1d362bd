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


def test_sigma_of_a_known_set():
    levels = [100.0, 110.0] * 15
    assert trim.sigma(levels) == pytest.approx(5.085, abs=0.001)
    with pytest.raises(trim.BenchError):
        trim.sigma(levels[:29])
