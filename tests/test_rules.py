"""Tests of the calibrated-code rule"""
import pytest

from kainic import rules
from kainic.measure import MeasurementError


def linear(base_ghz, step_mhz, codes=16):
    return {code: base_ghz * 1e9 + code * step_mhz * 1e6 for code in range(codes)}


def test_rule_takes_both_codes_that_one_count_allows():
    print("c_lo and c_hi on a 50 MHz ladder")
    codes, reached = rules.calibrated_codes(linear(1.90, 50))
    assert reached and codes == [1, 2]


def test_rule_drops_c_lo_below_the_band_top():
    codes, _ = rules.calibrated_codes(linear(1.85, 60))
    assert codes == [2]


def test_rule_at_code_zero_has_no_lower_code():
    codes, reached = rules.calibrated_codes(linear(2.0, 50))
    assert reached and codes == [0]
    assert rules.steps_mhz(linear(2.0, 50), 0) == [pytest.approx(50)]


def test_rule_when_no_code_reaches_the_threshold():
    codes, reached = rules.calibrated_codes(linear(1.5, 20))
    assert not reached and codes == [15]


def test_rule_refuses_missing_codes():
    frequencies = linear(1.9, 50)
    del frequencies[4]
    with pytest.raises(MeasurementError):
        rules.calibrated_codes(frequencies)


def test_rule_refuses_a_dead_code():
    frequencies = linear(1.9, 50)
    frequencies[4] = 0.0
    with pytest.raises(MeasurementError):
        rules.calibrated_codes(frequencies)


def test_band_takes_the_worse_of_two_codes_in_either_order():
    print("band figures are the worse of c_lo and c_hi")
    low = linear(1.90, 50)
    high = {code: value / 1.25 for code, value in low.items()}
    high[1] = low[1] / 1.30
    high[2] = low[2] / 1.24
    figures = rules.band_figures(low, high)
    assert figures["codes"] == [1, 2]
    assert figures["fmax_ghz"] == pytest.approx(1.95)
    assert figures["fmin_ghz"] == pytest.approx(2.0 / 1.24)
    assert figures["ratio"] == pytest.approx(1.24)
    high[1], high[2] = low[1] / 1.24, low[2] / 1.30
    figures = rules.band_figures(low, high)
    assert figures["ratio"] == pytest.approx(1.24)
    assert figures["fmin_ghz"] == pytest.approx(1.95 / 1.24)


def test_steps_pick_smallest_and_largest_in_either_order():
    low = linear(1.90, 50)
    low[0] = low[1] - 45e6
    low[3] = low[2] + 65e6
    figures = rules.band_figures(low, {code: value / 1.25 for code, value in low.items()})
    assert figures["step_min_mhz"] == pytest.approx(45)
    assert figures["step_max_mhz"] == pytest.approx(65)
    low[0], low[3] = low[1] - 65e6, low[2] + 45e6
    figures = rules.band_figures(low, {code: value / 1.25 for code, value in low.items()})
    assert figures["step_min_mhz"] == pytest.approx(45)
    assert figures["step_max_mhz"] == pytest.approx(65)


def test_band_refuses_a_missing_high_tune_code():
    low = linear(1.90, 50)
    with pytest.raises(MeasurementError):
        rules.band_figures(low, {0: 1.5e9})


def test_expected_count_is_frequency_over_32_mhz():
    assert rules.expected_count(1.952e9) == pytest.approx(61.0)
    assert rules.expected_count(2.4e9) == pytest.approx(75.0)


def test_first_decision_pass_and_fail():
    print("first decision at code 7")
    assert rules.first_decision(75, 3, 0, 2.4e9) == (1, pytest.approx(0.0))
    assert rules.first_decision(75, 11, 0, 2.4e9)[0] == 0
    assert rules.first_decision(56, 11, 0, 1.8e9)[0] == 1
    assert rules.first_decision(56, 3, 0, 1.8e9)[0] == 0


def test_first_decision_catches_a_dead_divider():
    correct, error = rules.first_decision(0, 3, 1, 2.4e9)
    assert correct == 0 and error == pytest.approx(75.0)


def test_first_decision_catches_a_count_off_by_two():
    correct, error = rules.first_decision(73, 3, 0, 2.4e9)
    assert correct == 0 and error == pytest.approx(2.0)
    correct, error = rules.first_decision(77, 3, 0, 2.4e9)
    assert correct == 0 and error == pytest.approx(2.0)


def test_first_decision_at_the_threshold_goes_either_way():
    assert rules.first_decision(60, 11, 0, 1.94e9)[0] == 1
    assert rules.first_decision(61, 3, 0, 1.94e9)[0] == 1


def test_steps_keep_their_sign():
    print("a code that lowers the frequency gives a negative step")
    falling = linear(2.0, -15)
    assert rules.steps_mhz(falling, 3) == [pytest.approx(-15), pytest.approx(-15)]
    figures = rules.band_figures(linear(1.90, 50), {code: 1.5e9 for code in range(16)})
    assert figures["step_min_mhz"] == pytest.approx(50)


def sweep_of_eight(base_ghz, step_mhz):
    return linear(base_ghz, step_mhz, codes=8)


def test_rule_on_codes_0_to_7():
    print("c_lo and c_hi from a sweep of codes 0 to 7")
    codes, reached = rules.calibrated_codes(sweep_of_eight(1.90, 50))
    assert reached and codes == [1, 2]
    figures = rules.band_figures(sweep_of_eight(1.90, 50), {code: 1.5e9 for code in range(8)})
    assert figures["step_min_mhz"] == pytest.approx(50)


def test_band_takes_c_hi_6_when_code_7_is_swept():
    low = sweep_of_eight(1.66, 50)
    figures = rules.band_figures(low, {code: value / 1.25 for code, value in low.items()})
    assert figures["codes"] == [6]
    assert figures["fmax_ghz"] == pytest.approx(1.96)


def test_band_refuses_c_hi_at_the_top_of_the_sweep():
    print("c_hi = 7 needs code 8, which the sweep of codes 0 to 7 lacks")
    low = sweep_of_eight(1.61, 50)
    assert rules.calibrated_codes(low)[0] == [7]
    with pytest.raises(MeasurementError, match="code 8"):
        rules.band_figures(low, {code: value / 1.25 for code, value in low.items()})


def test_band_without_a_passing_code_takes_the_highest():
    low = sweep_of_eight(1.70, 20)
    figures = rules.band_figures(low, {code: value / 1.25 for code, value in low.items()})
    assert figures["codes"] == [7] and not figures["reached"]
    assert figures["fmax_ghz"] == pytest.approx(1.84)
    assert figures["step_min_mhz"] == pytest.approx(20)
    assert figures["step_max_mhz"] == pytest.approx(20)


def test_rule_refuses_a_gap_in_the_sweep():
    frequencies = sweep_of_eight(1.9, 50)
    del frequencies[3]
    with pytest.raises(MeasurementError):
        rules.calibrated_codes(frequencies)
    with pytest.raises(MeasurementError):
        rules.calibrated_codes({0: 2.0e9})


def test_steps_refuse_a_code_outside_the_sweep():
    with pytest.raises(MeasurementError):
        rules.steps_mhz(sweep_of_eight(1.9, 50), 8)


def test_rising_sweep():
    print("a sweep that rises at every code")
    assert rules.rising(sweep_of_eight(1.9, 50)) == (1, None)


def test_rising_names_the_first_fall_in_either_order():
    print("the first code whose frequency falls")
    frequencies = sweep_of_eight(1.9, 50)
    frequencies[4] = frequencies[3] - 30e6
    assert rules.rising(frequencies) == (0, 4)
    frequencies[2] = frequencies[1] - 1e6
    assert rules.rising(frequencies) == (0, 2)
    frequencies = sweep_of_eight(1.9, 50)
    frequencies[6] = frequencies[5] - 1e6
    assert rules.rising(frequencies) == (0, 6)


def test_rising_catches_a_sweep_that_falls_throughout():
    assert rules.rising(sweep_of_eight(2.0, -10)) == (0, 1)


def test_rising_refuses_a_dead_code():
    frequencies = sweep_of_eight(1.9, 50)
    frequencies[5] = float("nan")
    with pytest.raises(MeasurementError):
        rules.rising(frequencies)
