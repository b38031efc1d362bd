import pytest

import trim_low
from model import BenchError


def test_uncertainty_of_three_sigma_from_thirty_samples():
    # 3 sigma / sqrt(2 (n - 1)), about 13% of 3 sigma
    assert trim_low.uncertainty(17.4, 30) == pytest.approx(6.854, abs=0.001)
    assert trim_low.uncertainty(17.4, 30) / (3 * 17.4) == pytest.approx(0.1313, abs=1e-4)


def test_uncertainty_needs_a_spread_and_samples():
    with pytest.raises(BenchError):
        trim_low.uncertainty(0.0, 30)
    with pytest.raises(BenchError):
        trim_low.uncertainty(10.0, 1)


def test_agreement_on_either_side_of_the_model():
    # the model's figure is 40 - 3 x 10 = 10 mV, its uncertainty 30 / sqrt(58) = 3.94 mV
    assert trim_low.agreement(12.0, 40.0, 10.0, 30) == pytest.approx(0.508, abs=0.001)
    assert trim_low.agreement(8.0, 40.0, 10.0, 30) == pytest.approx(0.508, abs=0.001)
    assert trim_low.agreement(18.0, 40.0, 10.0, 30) > 2
    # a sign slip (margin plus 3 sigma) lands far off
    assert trim_low.agreement(70.0, 40.0, 10.0, 30) > 10


def test_middle_supply_lies_between_the_vmins():
    assert trim_low.middle_supply(0.7039, 0.6767) == pytest.approx(0.6903)


def test_middle_supply_with_the_vmins_swapped_fails():
    with pytest.raises(BenchError):
        trim_low.middle_supply(0.6767, 0.7039)
    with pytest.raises(BenchError):
        trim_low.middle_supply(0.70, 0.70)


def test_complete_leaves_out_the_samples_without_an_access():
    assert trim_low.complete([10.0, None, 20.0, None]) == [10.0, 20.0]


def test_complete_needs_two_samples():
    with pytest.raises(BenchError):
        trim_low.complete([None, 12.0, None])


def test_sensitivity_known_answer_and_sign():
    assert trim_low.sensitivity(14.0, 6.0, 2) == pytest.approx(2.0)
    assert trim_low.sensitivity(6.0, 14.0, 2) == pytest.approx(-2.0)
    assert trim_low.sensitivity(14.0, 6.0, 1) == pytest.approx(4.0)


def test_sensitivity_missing_or_bad_input_fails():
    with pytest.raises(BenchError):
        trim_low.sensitivity(None, 6.0)
    with pytest.raises(BenchError):
        trim_low.sensitivity(5.0, float("nan"))
    with pytest.raises(BenchError):
        trim_low.sensitivity(5.0, 4.0, 0)
