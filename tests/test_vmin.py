import math
from pathlib import Path

import pytest

import model
import vmin

CASES = Path(__file__).resolve().parent / "cases" / "vmin"

# the eight lv lines of the kit's mismatch parameter file, typed in
KIT = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9

.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9
"""


def write_outcome(name):
    return vmin.outcome(model.figures((CASES / name).read_text(), vmin.WRITE_FIGURES))


# KIT FIGURES
def test_kit_figures_scale_with_the_root_of_the_area():
    kit = vmin.kit_mismatch(KIT)
    access = vmin.device_sigmas(kit, "nmos", 0.15e-6, 0.13e-6)
    pull_up = vmin.device_sigmas(kit, "pmos", 0.15e-6, 0.20e-6)
    assert access["vth"] == pytest.approx(0.02793, rel=1e-3)
    assert access["mobility"] == pytest.approx(0.03581, rel=1e-3)
    assert pull_up["vth"] == pytest.approx(0.01270, rel=1e-3)
    assert pull_up["mobility"] == pytest.approx(0.01905, rel=1e-3)
    assert access["width"] == 4e-9 and access["length"] == 2e-9


def test_kit_file_without_a_figure_fails():
    with pytest.raises(vmin.BenchError):
        vmin.kit_mismatch(KIT.replace(".param sg13g2_lv_pmos_dl_mm      = 2e-9\n", ""))


def test_garbled_kit_figure_fails():
    with pytest.raises(vmin.BenchError):
        vmin.kit_mismatch(KIT.replace("= 0.0039", "= 0.00x9"))


def test_device_without_area_fails():
    with pytest.raises(vmin.BenchError):
        vmin.device_sigmas(vmin.kit_mismatch(KIT), "nmos", 0.0, 0.13e-6)


# SIGMA AND SHIFTS
def test_sigma_is_the_root_sum_of_squares():
    assert vmin.combine({("a", "vth"): 3.0, ("b", "width"): -4.0}) == pytest.approx(5.0)


def test_shift_moves_each_parameter_against_its_sensitivity_by_its_share():
    sensitivities = {("access", "vth"): -3.0, ("pull_up", "width"): 4.0}
    sigmas = {("access", "vth"): 0.01, ("pull_up", "width"): 2e-9}
    offsets = vmin.shifts(sensitivities, sigmas)
    assert offsets[("access", "vth")] == pytest.approx(+3 * 3 / 5 * 0.01)
    assert offsets[("pull_up", "width")] == pytest.approx(-3 * 4 / 5 * 2e-9)
    # to first order the flip level falls by exactly 3 sigma
    drop = sum(sensitivities[key] / sigmas[key] * offsets[key] for key in offsets)
    assert drop == pytest.approx(-15.0)


def test_shift_does_not_depend_on_the_order_of_the_parameters():
    first = {("a", "vth"): 1.0, ("b", "vth"): 7.0}
    second = {("b", "vth"): 7.0, ("a", "vth"): 1.0}
    sigmas = {("a", "vth"): 0.02, ("b", "vth"): 0.01}
    assert vmin.shifts(first, sigmas) == pytest.approx(vmin.shifts(second, sigmas))


def test_mobility_becomes_a_factor():
    values = vmin.parameter_values({("access", "mobility"): -0.02, ("access", "vth"): 0.03})
    assert values[("access", "mobility")] == pytest.approx(0.98)
    assert values[("access", "vth")] == pytest.approx(0.03)


@pytest.mark.parametrize("sensitivities", [{}, {("a", "vth"): math.nan}, {("a", "vth"): 0.0}])
def test_empty_or_broken_sensitivities_fail(sensitivities):
    with pytest.raises(vmin.BenchError):
        vmin.combine(sensitivities)


def test_shift_without_a_sigma_fails():
    with pytest.raises(vmin.BenchError):
        vmin.shifts({("a", "vth"): 1.0}, {})


# NETLIST SUBSTITUTION
def zero_values():
    return {(vmin.device_name(role, side), kind): (1.0 if kind == "mobility" else 0.0)
            for role in vmin.ROLES for side in ("q", "qb") for kind in vmin.KINDS}


def test_far_cell_devices_get_their_roles():
    found = vmin.far_cell((CASES / "column.spice").read_text())
    names = {key: fields[0] for key, (fields, _) in found.items()}
    assert names == {("access", "q"): "X1", ("pull_down", "q"): "X55", ("pull_up", "q"): "X85",
                     ("pull_down", "qb"): "X94", ("access", "qb"): "X107", ("pull_up", "qb"): "X182"}


def test_substitution_replaces_only_the_far_cell():
    text = (CASES / "column.spice").read_text()
    values = zero_values()
    values[("access_qb", "vth")] = 0.076
    out = vmin.substitute(text, values, "* wrapper\n")
    lines = out.splitlines()
    assert sum("vmin_lv_nmos" in line for line in lines) == 4
    assert sum("vmin_lv_pmos" in line for line in lines) == 2
    access = next(line for line in lines if line.startswith("X107 "))
    assert access.startswith("X107 xc_x15_qb WL15 BLB VSS vmin_lv_nmos ")
    assert "w=0.15u l=0.13u pre_layout=0 vth=0.076 mobility=1 dw=0 dl=0" in access
    pull_down = next(line for line in lines if line.startswith("X94 "))
    assert "w=0.3u l=0.13u" in pull_down and "vth=0 " in pull_down
    assert "X2 xc_x14_q WL14 BL VSS sg13_lv_nmos" in out
    assert "X1 xc_x15_q xc_x15_qb VSS VSS sg13_lv_nmos w=1u" in out
    assert out.endswith("* wrapper\n")
    assert len(lines) == len(text.splitlines()) + 1


def test_sigmas_come_from_the_drawn_sizes():
    sigmas = vmin.cell_sigmas((CASES / "column.spice").read_text(), vmin.kit_mismatch(KIT))
    assert sigmas[("pull_down_qb", "vth")] == pytest.approx(0.0039 / math.sqrt(0.039), rel=1e-6)
    assert sigmas[("pull_up_q", "vth")] == pytest.approx(0.0022 / math.sqrt(0.03), rel=1e-6)
    assert len(sigmas) == 24


def test_a_missing_far_cell_device_fails():
    text = "\n".join(line for line in (CASES / "column.spice").read_text().splitlines() if not line.startswith("X85 "))
    with pytest.raises(vmin.BenchError):
        vmin.far_cell(text)


def test_an_extra_device_on_the_far_cell_fails():
    text = (CASES / "column.spice").read_text().replace(
        ".ends wcol", "X900 BL WL14 xc_x15_q VSS sg13_lv_nmos w=0.15u l=0.13u\n.ends wcol")
    with pytest.raises(vmin.BenchError):
        vmin.far_cell(text)


def test_a_far_cell_device_of_another_model_fails():
    text = (CASES / "column.spice").read_text().replace("X85 VDD xc_x15_qb xc_x15_q VDD sg13_lv_pmos",
                                                        "X85 VDD xc_x15_qb xc_x15_q VDD sg13_hv_pmos")
    with pytest.raises(vmin.BenchError):
        vmin.far_cell(text)


def test_wrapper_calls_the_kit_cards_with_the_shifts(tmp_path):
    (tmp_path / "sg13g2_moslv_parm.lib").write_text("* cards\n")
    text = vmin.wrapper_text(tmp_path)
    assert "delvto='vth' factuo='mobility'" in text
    assert "w='w+dw' l='l+dl'" in text
    assert text.count(".subckt vmin_lv_") == 2


def test_wrapper_without_the_kit_cards_fails(tmp_path):
    with pytest.raises(vmin.BenchError):
        vmin.wrapper_text(tmp_path)


def test_header_without_the_lv_section_fails():
    with pytest.raises(vmin.BenchError):
        vmin.models_folder(".lib /kit/models/cornerMOShv.lib mos_ss\n")
    assert vmin.models_folder(".lib /kit/models/cornerMOSlv.lib mos_ss\n") == Path("/kit/models")


# WRITE OUTCOME
@pytest.mark.parametrize("name, expected", [("written.log", "written"), ("cell.log", "cell"),
                                            ("timing.log", "timing"), ("late_boost.log", "timing")])
def test_outcome_of_a_write(name, expected):
    assert write_outcome(name) == expected


def test_swapped_storage_nodes_read_as_a_cell_failure():
    values = model.figures((CASES / "written.log").read_text(), vmin.WRITE_FIGURES)
    values["q_end_v"], values["qb_end_v"] = values["qb_end_v"], values["q_end_v"]
    assert vmin.outcome(values) == "cell"


@pytest.mark.parametrize("name", ["garbled.log", "truncated.log", "missing.log"])
def test_garbled_or_missing_write_log_fails(name):
    with pytest.raises((vmin.BenchError, OSError)):
        write_outcome(name)


# BISECTION
def test_vmin_bisection_finds_the_lowest_writing_supply():
    def trial(supply):
        return "written" if supply >= 0.6543 else ("cell" if supply > 0.55 else "timing")
    passing, failing, first = vmin.bisect(1.08, 0.50, 9, trial)
    assert 0.6543 <= passing < 0.6543 + 0.58 / 512 + 1e-9
    assert passing - failing == pytest.approx(0.58 / 512)
    assert first == "cell"


def test_margin_bisection_finds_the_highest_writing_reference():
    passing, failing, _ = vmin.bisect(-0.16, 0.64, 8, lambda vref: "written" if vref <= 0.2275 else "cell")
    assert 0.2275 - 0.8 / 256 < passing <= 0.2275
    assert failing - passing == pytest.approx(0.8 / 256)


def test_timing_failure_is_reported_when_it_is_the_highest_failure():
    def trial(supply):
        return "written" if supply >= 0.62 else "timing"
    assert vmin.bisect(1.08, 0.50, 9, trial)[2] == "timing"


@pytest.mark.parametrize("result", ["written", "cell"])
def test_a_bisection_that_sees_one_outcome_fails(result):
    with pytest.raises(vmin.BenchError):
        vmin.bisect(1.08, 0.50, 9, lambda supply: result)


def test_an_unknown_outcome_fails():
    with pytest.raises(vmin.BenchError):
        vmin.bisect(1.08, 0.50, 9, lambda supply: "maybe")
