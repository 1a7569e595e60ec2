"""Tests of the amplitude loop step response"""
import numpy as np
import pytest

from kainic import alc
from kainic.measure import MeasurementError

F0 = 1.9e9
STEP = 2e-12


def oscillation(amplitude, frequency=F0, stop=200e-9):
    """A tone whose amplitude and frequency are functions of time."""
    t = np.arange(0.0, stop, STEP)
    a = amplitude(t) if callable(amplitude) else np.full_like(t, amplitude)
    f = frequency(t) if callable(frequency) else np.full_like(t, frequency)
    phase = 2 * np.pi * np.cumsum(f) * STEP + 0.3
    return t, a * np.sin(phase)


def decay(start, jump, tau, settled=0.45):
    """Settled swing that jumps by jump at start and returns with tau."""
    def amplitude(t):
        rest = np.where(t >= start, jump * np.exp(-np.maximum(t - start, 0) / tau), 0.0)
        return settled + rest
    return amplitude


def test_envelope_of_a_known_tone():
    print("envelope of a 0.4 V tone")
    t, v = oscillation(0.4, stop=20e-9)
    _, peaks = alc.envelope(t, v)
    assert np.all(np.abs(peaks - 0.4) < 0.004)
    t, v = oscillation(0.8, stop=20e-9)
    _, peaks = alc.envelope(t, v)
    assert np.all(np.abs(peaks - 0.8) < 0.008)


def test_envelope_follows_a_frequency_step():
    print("envelope through a step from 1.5 to 2.4 GHz")
    t, v = oscillation(0.45, frequency=lambda t: np.where(t < 10e-9, 1.5e9, 2.4e9), stop=20e-9)
    times, peaks = alc.envelope(t, v)
    assert np.all(np.abs(peaks - 0.45) < 0.005)
    assert np.count_nonzero(times < 10e-9) == pytest.approx(30, abs=1)
    assert np.count_nonzero(times >= 10e-9) == pytest.approx(48, abs=1)


def test_step_time_of_a_ramp_in_both_directions():
    print("step time of a 5 ns ramp, rising and falling")
    t = np.arange(0.0, 200e-9, 0.1e-9)
    rising = np.interp(t, [0, 100e-9, 105e-9, 200e-9], [0.2, 0.2, 1.6, 1.6])
    falling = np.interp(t, [0, 100e-9, 105e-9, 200e-9], [1.8, 1.8, 0.0, 0.0])
    assert alc.step_time(t, rising) == pytest.approx(100.5e-9, abs=0.05e-9)
    assert alc.step_time(t, falling) == pytest.approx(100.5e-9, abs=0.05e-9)


def test_step_time_refuses_a_flat_control():
    t = np.arange(0.0, 200e-9, 0.1e-9)
    with pytest.raises(MeasurementError):
        alc.step_time(t, np.full_like(t, 0.2))


def test_overshoot_and_settling_of_a_known_decay():
    print("overshoot and settling of a 1/3 jump that decays with 10 ns")
    t, v = oscillation(decay(100e-9, 0.15, 10e-9))
    result = alc.step_response(t, v, 100e-9)
    assert result["swing"] == pytest.approx(0.45, rel=0.01)
    assert result["settled"]
    assert result["overshoot_pct"] == pytest.approx(33.3, abs=0.5)
    assert result["undershoot_pct"] == pytest.approx(0.0, abs=0.5)
    assert result["settle_s"] == pytest.approx(10e-9 * np.log(0.15 / (0.02 * 0.45)), abs=0.5e-9)


def test_settling_doubles_with_tau():
    t, v = oscillation(decay(50e-9, 0.15, 20e-9))
    result = alc.step_response(t, v, 50e-9)
    assert result["settle_s"] == pytest.approx(20e-9 * np.log(0.15 / (0.02 * 0.45)), abs=0.5e-9)


def test_a_dip_is_an_undershoot_and_no_overshoot():
    print("a dip that recovers gives undershoot and settling, no overshoot")
    t, v = oscillation(decay(100e-9, -0.09, 10e-9))
    result = alc.step_response(t, v, 100e-9)
    assert result["overshoot_pct"] == pytest.approx(0.0, abs=0.1)
    assert result["undershoot_pct"] == pytest.approx(20.0, abs=0.5)
    assert result["settle_s"] == pytest.approx(10e-9 * np.log(0.09 / (0.02 * 0.45)), abs=0.5e-9)


def test_overshoot_takes_the_larger_bump_in_either_order():
    print("two bumps of 10 and 20 %, in both orders")
    def bumps(first, second):
        def amplitude(t):
            a = np.full_like(t, 0.45)
            a[(t > 100e-9) & (t < 105e-9)] *= 1 + first
            a[(t > 110e-9) & (t < 115e-9)] *= 1 + second
            return a
        return amplitude
    for first, second in ((0.1, 0.2), (0.2, 0.1)):
        t, v = oscillation(bumps(first, second))
        result = alc.step_response(t, v, 95e-9)
        assert result["overshoot_pct"] == pytest.approx(20.0, abs=0.5)
        assert result["settle_s"] == pytest.approx(20e-9, abs=0.5e-9)


def test_a_swing_still_moving_at_the_end_gives_a_lower_bound():
    print("a swing still decaying at the end of the run")
    t, v = oscillation(decay(150e-9, 0.15, 20e-9))
    result = alc.step_response(t, v, 150e-9)
    assert not result["settled"]
    assert result["settle_s"] == pytest.approx(t[-1] - 150e-9, abs=0.5e-9)


def test_ringing_in_the_final_window_is_not_settled():
    ringing = lambda t: 0.45 * (1 + 0.05 * np.sin(2 * np.pi * t / 10e-9) * (t > 100e-9))
    t, v = oscillation(ringing)
    result = alc.step_response(t, v, 100e-9)
    assert not result["settled"]
    assert result["overshoot_pct"] == pytest.approx(5.0, abs=0.5)


def test_missing_and_garbled_inputs_fail():
    t, v = oscillation(0.45, stop=20e-9)
    with pytest.raises(MeasurementError):
        alc.envelope(t[:4], v[:4])
    with pytest.raises(MeasurementError):
        alc.envelope(t, v[:-1])
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        alc.envelope(t, broken)
    with pytest.raises(MeasurementError):
        alc.envelope(t, np.zeros_like(t) + 0.1)
    with pytest.raises(MeasurementError):
        alc.step_response(t, v, 19e-9)
