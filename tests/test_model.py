"""Tests of the model's equations"""
import numpy as np
import pytest

from kainic import model
from kainic.measure import MeasurementError

UNIT = {"cn": 180e-15, "r_residual": 150.0, "l_residual": 10e-9, "c_parasitic": 75e-15, "g_parasitic": 0.7e-3}


def flat_model(tank_pf=1.5, fixed_pf=0.5, step_ff=-100.0, swing=0.45, slope_pf=0.0):
    """A model with a C-V line, a fixed part flat in frequency and a unit of known step."""
    tunes = np.linspace(-0.5, 2.5, 31)
    # With no residual the unit is -Cn alone
    unit = {"cn": -step_ff * 1e-15, "r_residual": 0.0, "l_residual": 0.0, "c_parasitic": 0.0, "g_parasitic": 0.0,
            "c_off": 0.0, "compression": 1.0}
    parameters = {
        "tank": {"vtune": tunes, "capacitance": (tank_pf + slope_pf * tunes) * 1e-12, "ratio": np.full(31, 0.8)},
        "fixed": {"vtune": np.array([0.2, 1.6]), "frequency": np.array([1e9, 3e9]),
                  "capacitance": np.full((2, 2), fixed_pf * 1e-12)},
        "unit": unit,
        "swing": swing,
    }
    return model.Model(parameters)


def test_plain_nic_follows_equation_3():
    print("with no follower the impedance is -2/gm - 1/(j w Cn)")
    omega = 2 * np.pi * 1.9e9
    residual = model.follower_residual(omega, 20e-3, 0.0, 2 * np.pi * 20e9)
    z = model.nic_impedance(omega, 150e-15, residual)
    assert z == pytest.approx(-2 / 20e-3 - 1 / (1j * omega * 150e-15), rel=1e-6, abs=0)


def test_plain_nic_admittance_follows_equations_4_and_5():
    omega, gm, cn = 2 * np.pi * 1e9, 10e-3, 1e-12
    y = 1 / model.nic_impedance(omega, cn, 2 / gm)
    denominator = 4 * omega ** 2 * cn ** 2 + gm ** 2
    assert y.real == pytest.approx(-2 * omega ** 2 * cn ** 2 * gm / denominator, rel=1e-9, abs=0)
    assert y.imag == pytest.approx(-omega * cn * gm ** 2 / denominator, rel=1e-9, abs=0)


def test_full_cancellation_leaves_minus_cn():
    print("equation 13: the diodes and followers cancel 2/gm, so Y = -j w Cn")
    omega = 2 * np.pi * 1.9e9
    z = model.nic_impedance(omega, 150e-15, model.follower_residual(omega, 20e-3, 1.0, 2 * np.pi * 1e15))
    assert (1 / z).imag / omega == pytest.approx(-150e-15, rel=1e-6, abs=0)
    assert abs((1 / z).real) < 1e-9


def test_follower_lag_makes_the_conductance_negative():
    omega = 2 * np.pi * 2e9
    residual = model.follower_residual(omega, 20e-3, 1.0, 2 * np.pi * 5e9)
    slow = 1 / model.nic_impedance(omega, 150e-15, residual)
    assert slow.real < 0
    print("below the pole the lag is an inductance of 2 gain / (gm pole)")
    low = model.follower_residual(2 * np.pi * 1e6, 20e-3, 0.9, 2 * np.pi * 5e9)
    assert low.imag / (2 * np.pi * 1e6) == pytest.approx(2 * 0.9 / (20e-3 * 2 * np.pi * 5e9), rel=1e-3, abs=0)
    assert low.real == pytest.approx(2 * 0.1 / 20e-3, rel=1e-3, abs=0)


def test_fit_recovers_a_known_unit():
    print("fit the NIC equations to a unit of known parameters")
    frequency = np.geomspace(0.1e9, 2.4e9, 25)
    admittance = model.unit_on_admittance(2 * np.pi * frequency, UNIT)
    fitted = model.fit_unit(frequency, admittance)
    assert fitted["fit_error"] < 1e-3
    for name in UNIT:
        assert fitted[name] == pytest.approx(UNIT[name], rel=0.05, abs=0)
    check = model.unit_on_admittance(2 * np.pi * frequency, fitted)
    assert np.allclose(check, admittance, rtol=1e-3)


def test_fit_refuses_an_admittance_that_is_no_nic():
    frequency = np.geomspace(0.1e9, 2.4e9, 25)
    resistor = 1e-3 / (1 + (frequency / 1e9) ** 2) + 0j
    with pytest.raises(MeasurementError):
        model.fit_unit(frequency, resistor)


def test_fit_refuses_too_few_points():
    frequency = np.array([1e9, 2e9])
    with pytest.raises(MeasurementError):
        model.fit_unit(frequency, model.unit_on_admittance(2 * np.pi * frequency, UNIT))


def test_describing_capacitance_of_a_line_is_the_capacitance_at_bias():
    tunes = np.linspace(-1, 3, 81)
    line = (1.0 + 0.5 * tunes) * 1e-12
    value = model.describing_capacitance(tunes, line, np.ones(81), 0.9, 0.4)
    assert value == pytest.approx(1.45e-12, rel=1e-4, abs=0)


def test_describing_capacitance_of_a_parabola_adds_a_quarter_of_its_curvature():
    print("C = C0 + C2 v^2 gives C0 + C2 a^2 / 4 at a gate amplitude a")
    tunes = np.linspace(-1, 3, 4001)
    parabola = (1.0 + 2.0 * (tunes - 0.9) ** 2) * 1e-12
    swing, ratio = 0.8, 0.5
    amplitude = 0.5 * swing * ratio
    value = model.describing_capacitance(tunes, parabola, np.full(4001, ratio), 0.9, swing)
    assert value == pytest.approx((1.0 + 2.0 * amplitude ** 2 / 4) * 1e-12, rel=1e-4, abs=0)


def test_describing_capacitance_refuses_a_swing_past_the_table():
    tunes = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        model.describing_capacitance(tunes, np.ones(11) * 1e-12, np.ones(11), 0.1, 0.6)


def test_lc_frequency_with_the_inductor_loss():
    vco = flat_model(tank_pf=1.5, fixed_pf=0.5 - model.PAD_CAPACITANCE * 1e12)
    total = 2.0e-12
    expected = np.sqrt(1 / (model.INDUCTANCE * total) - (model.SERIES_RESISTANCE / model.INDUCTANCE) ** 2) / 2 / np.pi
    assert vco.frequency(0, 0.9) == pytest.approx(expected, rel=1e-6, abs=0)
    assert vco.frequency(0, 0.9) == pytest.approx(2.0466e9, rel=1e-3, abs=0)


def test_each_code_takes_one_step_of_capacitance():
    vco = flat_model(step_ff=-100.0)
    assert vco.capacitance(3, 0.9, 2e9) == pytest.approx(vco.capacitance(0, 0.9, 2e9) - 300e-15, rel=1e-4, abs=0)
    assert vco.frequency(3, 0.9) > vco.frequency(2, 0.9) > vco.frequency(0, 0.9)


def test_code_past_the_fixed_capacitance_has_no_lc_mode():
    vco = flat_model(tank_pf=0.5, fixed_pf=0.2, step_ff=-100.0)
    assert np.isnan(vco.frequency(15, 0.9))


def test_tuning_slope_sign_follows_the_varactor():
    rising_c = flat_model(slope_pf=0.5)
    assert rising_c.tuning_slope(0, 0.9) < 0
    falling_c = flat_model(slope_pf=-0.3)
    assert falling_c.tuning_slope(0, 0.9) > 0


def test_tune_for_finds_the_vtune_of_a_frequency():
    vco = flat_model(slope_pf=0.5)
    target = vco.frequency(1, 0.7)
    assert vco.tune_for(1, target) == pytest.approx(0.7, abs=1e-4)


def test_tune_for_refuses_an_unreachable_frequency():
    vco = flat_model(slope_pf=0.5)
    with pytest.raises(MeasurementError):
        vco.tune_for(0, 10e9)


def test_model_refuses_a_swing_that_is_not_positive():
    with pytest.raises(MeasurementError):
        flat_model(swing=0.0)


@pytest.mark.parametrize("model_hz, transistor_hz, worst", [
    ({0: 1.01e9, 1: 2.0e9}, {0: 1.0e9, 1: 2.04e9}, 1.9607843),
    ({0: 1.0e9, 1: 2.04e9}, {0: 1.01e9, 1: 2.0e9}, 2.0),
])
def test_agreement_takes_the_worst_code_in_either_order(model_hz, transistor_hz, worst):
    errors, found = model.agreement(model_hz, transistor_hz)
    assert found == pytest.approx(worst, rel=1e-6, abs=0)
    assert errors[0] * errors[1] < 0


def test_agreement_keeps_the_sign_of_each_error():
    errors, _ = model.agreement({0: 0.98e9}, {0: 1.0e9})
    assert errors[0] == pytest.approx(-2.0, rel=1e-6, abs=0)


def test_agreement_refuses_codes_that_differ_or_a_missing_frequency():
    with pytest.raises(MeasurementError):
        model.agreement({0: 1e9}, {1: 1e9})
    with pytest.raises(MeasurementError):
        model.agreement({0: float("nan")}, {0: 1e9})


def test_phase_noise_of_a_known_tank():
    print("Leeson's tank: 4kT/R across 2.3 pF at 0.45 V, 1 MHz away")
    density = 4 * model.BOLTZMANN * 300 / 300
    value = model.phase_noise_dbc(density, 2.3e-12, 0.45, 1e6)
    expected = 10 * np.log10(density / (4 * (2.3e-12) ** 2 * (2 * np.pi * 1e6) ** 2 * 0.45 ** 2))
    assert value == pytest.approx(expected, rel=1e-6, abs=0)
    assert value == pytest.approx(-124.86, abs=0.05)
    assert model.phase_noise_dbc(2 * density, 2.3e-12, 0.45, 1e6) == pytest.approx(value + 3.01, abs=0.01)


def test_frequency_noise_and_sums():
    assert model.frequency_noise_dbc(2.0, 1.0) == pytest.approx(0.0, rel=1e-6, abs=0)
    assert model.add_dbc(-120.0, -120.0) == pytest.approx(-116.99, abs=0.01)
    with pytest.raises(MeasurementError):
        model.phase_noise_dbc(0.0, 2e-12, 0.4, 1e6)


def test_sweep_flags_name_each_kind_of_code():
    frequencies = [2.0e9 + 60e6 * code for code in range(16)]
    frequencies[15] = float("nan")
    frequencies[14] = 4.2e9
    flags = model.sweep_flags(frequencies)
    assert flags[0] == "" and flags[7] == ""
    assert flags[15] == "no LC mode"
    assert flags[14] == "above the counter"
    first = frequencies[7]
    assert [code for code, flag in enumerate(flags) if flag == "above the divider"] == \
        [code for code in range(14) if frequencies[code] > 1.15 * first]


def test_sweep_flags_refuse_a_short_sweep():
    with pytest.raises(MeasurementError):
        model.sweep_flags([2e9] * 8)


def test_inductor_noise_of_the_bench_inductor():
    print("3 nH with 3.43 ohm at 1.8 GHz and 27 C: 4kT R / (R^2 + (w L)^2)")
    omega = 2 * np.pi * 1.8e9
    conductance = 3.43 / (3.43 ** 2 + (omega * 3e-9) ** 2)
    expected = 4 * 1.380649e-23 * 300.15 * conductance
    assert model.inductor_noise(1.8e9, 27) == pytest.approx(expected, rel=1e-3, abs=0)
    assert model.inductor_noise(1.8e9, 27) == pytest.approx(4.89e-23, rel=0.01, abs=0)
    assert model.inductor_noise(1.8e9, 127) > model.inductor_noise(1.8e9, -40)
