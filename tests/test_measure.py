"""Tests of the waveform measurements"""
import numpy as np
import pytest

from kainic import measure
from kainic.measure import MeasurementError

F0 = 1.9e9


def tone(amplitude=0.4, third=0.0, f0=F0, stop=40e-9, step=2e-12, phase=0.3):
    t = np.arange(0.0, stop, step)
    v = amplitude * np.sin(2 * np.pi * f0 * t + phase)
    v += third * np.sin(2 * np.pi * 3 * f0 * t)
    return t, v


def test_frequency_of_a_known_tone():
    print("frequency of a 1.9 GHz tone")
    t, v = tone()
    assert measure.frequency(t, v, 5e-9, 35e-9) == pytest.approx(F0, rel=1e-4)


def test_frequency_tells_half_and_double():
    t, v = tone(f0=F0 / 2)
    assert measure.frequency(t, v, 5e-9, 35e-9) == pytest.approx(F0 / 2, rel=1e-4)
    t, v = tone(f0=2 * F0)
    assert measure.frequency(t, v, 5e-9, 35e-9) == pytest.approx(2 * F0, rel=1e-4)


def test_frequency_on_uneven_time_steps():
    t = np.sort(np.random.default_rng(7).uniform(0, 40e-9, 30000))
    v = 0.3 * np.sin(2 * np.pi * F0 * t)
    assert measure.frequency(t, v, 2e-9, 38e-9) == pytest.approx(F0, rel=1e-4)


def test_frequency_refuses_a_flat_line():
    t = np.arange(0, 40e-9, 2e-12)
    with pytest.raises(MeasurementError):
        measure.frequency(t, np.zeros_like(t), 5e-9, 35e-9)


def test_swing_is_the_peak_not_peak_to_peak():
    print("swing of a 0.4 V peak tone")
    t, v = tone(amplitude=0.4)
    assert measure.swing(t, v, 10e-9, 40e-9, F0) == pytest.approx(0.4, rel=1e-3)
    t, v = tone(amplitude=0.8)
    assert measure.swing(t, v, 10e-9, 40e-9, F0) == pytest.approx(0.8, rel=1e-3)


def test_hd3_of_a_known_third():
    print("hd3 of a tone with a third harmonic 26 dB down")
    t, v = tone(amplitude=0.5, third=0.025)
    assert measure.hd3_dbc(t, v, 10e-9, 40e-9, F0) == pytest.approx(-26.02, abs=0.1)
    t, v = tone(amplitude=0.5, third=0.05)
    assert measure.hd3_dbc(t, v, 10e-9, 40e-9, F0) == pytest.approx(-20.0, abs=0.1)


def test_hd3_sign_is_negative_for_a_small_harmonic():
    t, v = tone(amplitude=0.5, third=0.005)
    assert measure.hd3_dbc(t, v, 10e-9, 40e-9, F0) < -39


def test_settle_time_of_a_known_envelope():
    print("settle time of an exponential start-up")
    t = np.arange(0, 80e-9, 2e-12)
    tau = 5e-9
    envelope = 0.5 * (1 - np.exp(-np.maximum(t - 10e-9, 0) / tau))
    v = envelope * np.sin(2 * np.pi * F0 * t)
    expected = tau * np.log(10)
    assert measure.settle_time(t, v, 10e-9, 80e-9, F0) == pytest.approx(expected, abs=1e-9)


def test_settle_time_doubles_with_tau():
    t = np.arange(0, 120e-9, 2e-12)
    slow = 0.5 * (1 - np.exp(-np.maximum(t - 10e-9, 0) / 10e-9))
    v = slow * np.sin(2 * np.pi * F0 * t)
    assert measure.settle_time(t, v, 10e-9, 120e-9, F0) == pytest.approx(10e-9 * np.log(10), abs=1e-9)


def test_settle_time_refuses_a_growing_tail():
    t = np.arange(0, 60e-9, 2e-12)
    v = (t / 60e-9) ** 4 * np.sin(2 * np.pi * F0 * t)
    with pytest.raises(measure.NotSettledError):
        measure.settle_time(t, v, 0.0, 60e-9, F0)


def test_settle_time_refuses_a_dead_run_as_unmeasurable():
    t = np.arange(0, 6e-9, 2e-12)
    v = 0.4 * np.sin(2 * np.pi * F0 * t)
    with pytest.raises(MeasurementError) as caught:
        measure.settle_time(t, v, 0.0, 6e-9, F0)
    assert not isinstance(caught.value, measure.NotSettledError)


def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time vd\n0 0.1\n1e-12 0.2\n2e-12 0.3\n")
    data = measure.read_columns(path, ["time", "vd"])
    assert list(data["vd"]) == [0.1, 0.2, 0.3]


@pytest.mark.parametrize("text", [
    "time vd\n0 0.1\n1e-12 nope\n",
    "time vd\n0 0.1\n1e-12\n",
    "time vx\n0 0.1\n1e-12 0.2\n",
    "time vd\n0 0.1\n0 0.2\n",
    "",
])
def test_read_columns_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_columns(path, ["time", "vd"])


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_columns(tmp_path / "absent.txt", ["time"])


def test_sweep_finds_each_code_and_its_frequency():
    print("sweep of codes 0 to 7, 20 MHz apart")
    from kainic import sweep
    dwell, step = 20e-9, 2e-12
    t = np.arange(0, 8 * dwell, step)
    code = np.minimum((t // dwell).astype(int), 7)
    f = 1.8e9 + 20e6 * code
    phase = 2 * np.pi * np.cumsum(f) * step
    bits = [((code >> b) & 1) * 1.8 for b in (3, 2, 1, 0)]
    decoded = sweep.decode(bits, 1.8)
    assert np.array_equal(decoded, code)
    result, _ = sweep.sweep_frequencies(t, np.sin(phase), decoded, 10e-9)
    assert sorted(result) == list(range(8))
    for value in (0, 3, 7):
        assert result[value] == pytest.approx(1.8e9 + 20e6 * value, rel=2e-4)


def test_sweep_of_16_codes_when_asked():
    from kainic import sweep
    dwell, step = 20e-9, 2e-12
    t = np.arange(0, 16 * dwell, step)
    code = np.minimum((t // dwell).astype(int), 15)
    phase = 2 * np.pi * np.cumsum(1.8e9 + 20e6 * code) * step
    result, _ = sweep.sweep_frequencies(t, np.sin(phase), code, 10e-9, count=16)
    assert result[15] == pytest.approx(2.1e9, rel=2e-4)
    with pytest.raises(MeasurementError):
        sweep.sweep_frequencies(t, np.sin(phase), code, 10e-9)


def test_stepped_codes_in_any_order():
    print("codes 0, 1, 3, 5, 7 stepped in turn, each 20 MHz per code above 1.8 GHz")
    from kainic import sweep
    dwell, step = 20e-9, 2e-12
    steps = (0, 1, 3, 5, 7)
    t = np.arange(0, len(steps) * dwell, step)
    code = np.array(steps)[np.minimum((t // dwell).astype(int), len(steps) - 1)]
    phase = 2 * np.pi * np.cumsum(1.8e9 + 20e6 * code) * step
    result, _ = sweep.step_frequencies(t, np.sin(phase), code, steps, 10e-9)
    assert sorted(result) == list(steps)
    assert result[5] == pytest.approx(1.9e9, rel=2e-4)
    assert result[1] == pytest.approx(1.82e9, rel=2e-4)
    with pytest.raises(MeasurementError, match="need"):
        sweep.step_frequencies(t, np.sin(phase), code, (0, 1, 2, 5, 7), 10e-9)


def test_sweep_refuses_a_missing_code():
    from kainic import sweep
    t = np.arange(0, 160e-9, 2e-12)
    code = np.minimum((t // 20e-9).astype(int), 6)
    with pytest.raises(MeasurementError):
        sweep.sweep_frequencies(t, np.sin(2e10 * t), code, 10e-9)


def test_sweep_timing_leaves_the_loop_one_reference_cycle():
    from kainic import sweep
    assert sweep.DWELL == pytest.approx(62.5e-9 + sweep.MEASURE, rel=1e-6, abs=0)


def test_short_sweep_stops_after_its_last_code():
    from kainic import sweep
    assert sweep.stop_time(4) == pytest.approx(50e-9 + 4 * 82.5e-9, rel=1e-6, abs=0)
    for codes in (0, 17):
        with pytest.raises(MeasurementError):
            sweep.stop_time(codes)


def test_mean_over_a_known_current():
    from kainic import sweep
    t = np.linspace(0, 10e-9, 1001)
    y = 5e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * t)
    assert sweep.mean_over(t, y, 0, 10e-9) == pytest.approx(5e-3, rel=1e-3)


def nic_curves(cancel_low, cancel_high, fixed=150e-15, real_high=0.0):
    from kainic import nic
    frequency = np.linspace(nic.LOW_HZ, nic.HIGH_HZ, 19)
    curves = {}
    for code in range(16):
        cap = fixed + code * np.interp(frequency, [nic.LOW_HZ, nic.HIGH_HZ], [cancel_low, cancel_high])
        conductance = code * np.interp(frequency, [nic.LOW_HZ, nic.HIGH_HZ], [0.0, real_high])
        curves[code] = (frequency, conductance, 2 * np.pi * frequency * cap)
    return curves


def test_nic_flatness_of_a_known_cancellation():
    print("nic flatness of a cancellation that falls by 10 %")
    from kainic import nic
    worst, code, real = nic.flatness(nic_curves(-100e-15, -90e-15, real_high=-0.5e-3))
    assert worst == pytest.approx(10.0, rel=1e-6)
    assert real == pytest.approx(-7.5e-3)


def test_nic_cancellation_of_a_known_code():
    print("nic cancellation of code 3 at both ends of the sweep")
    from kainic import nic
    curves = nic_curves(-100e-15, -90e-15)
    assert nic.cancellation(curves, 3, nic.LOW_HZ) == pytest.approx(-300e-15, rel=1e-6, abs=0)
    assert nic.cancellation(curves, 3, nic.HIGH_HZ) == pytest.approx(-270e-15, rel=1e-6, abs=0)


def test_nic_flatness_counts_a_rise_as_well_as_a_fall():
    from kainic import nic
    worst, _, _ = nic.flatness(nic_curves(-100e-15, -120e-15))
    assert worst == pytest.approx(20.0, rel=1e-6)


def test_nic_flatness_picks_the_worst_code_in_either_order():
    from kainic import nic
    for bad in (1, 15):
        curves = nic_curves(-100e-15, -95e-15)
        frequency, conductance, susceptance = curves[bad]
        curves[bad] = (frequency, conductance, susceptance - 2 * np.pi * frequency * np.where(frequency > 1e9, 30e-15 * bad, 0.0))
        worst, code, _ = nic.flatness(curves)
        assert code == bad and worst > 5.0


def test_nic_flatness_refuses_a_positive_cancellation():
    from kainic import nic
    with pytest.raises(MeasurementError):
        nic.flatness(nic_curves(+100e-15, +100e-15))


def test_nic_flatness_refuses_a_missing_point():
    from kainic import nic
    curves = nic_curves(-100e-15, -90e-15)
    frequency, conductance, susceptance = curves[3]
    curves[3] = (frequency[:-1], conductance[:-1], susceptance[:-1])
    with pytest.raises(MeasurementError):
        nic.flatness(curves)


def varactor(gate_offset=0.0, gate_swing=0.3, well=1.9, channel=0.2, stop=20e-9, step=2e-12):
    t = np.arange(0.0, stop, step)
    gate = gate_offset + gate_swing * np.sin(2 * np.pi * F0 * t)
    return t, gate, np.full_like(t, well), np.full_like(t, channel)


def test_oxide_voltage_against_the_well():
    print("varactor oxide: gate at 0 V with 0.3 V of swing, well at 1.9 V")
    t, gate, well, channel = varactor()
    assert measure.largest_oxide_voltage(t, gate, well, channel, 2e-9, 18e-9) == pytest.approx(2.2, abs=2e-3)
    t, gate, well, channel = varactor(gate_offset=0.1)
    assert measure.largest_oxide_voltage(t, gate, well, channel, 2e-9, 18e-9) == pytest.approx(2.1, abs=2e-3)


def test_oxide_voltage_takes_the_larger_side_in_either_order():
    t, gate, well, channel = varactor(well=0.5, channel=1.6)
    assert measure.largest_oxide_voltage(t, gate, well, channel, 2e-9, 18e-9) == pytest.approx(1.9, abs=2e-3)
    t, gate, well, channel = varactor(well=1.6, channel=0.5)
    assert measure.largest_oxide_voltage(t, gate, well, channel, 2e-9, 18e-9) == pytest.approx(1.9, abs=2e-3)


def test_oxide_voltage_with_the_gate_above_the_well():
    t, gate, well, channel = varactor(gate_offset=2.0, well=0.0, channel=0.0)
    assert measure.largest_oxide_voltage(t, gate, well, channel, 2e-9, 18e-9) == pytest.approx(2.3, abs=2e-3)


def test_oxide_voltage_refuses_a_window_outside_the_run():
    t, gate, well, channel = varactor()
    with pytest.raises(MeasurementError):
        measure.largest_oxide_voltage(t, gate, well, channel, 30e-9, 40e-9)
