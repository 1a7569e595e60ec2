"""Tests of the one-unit NIC measurement"""
import numpy as np
import pytest

from kainic import unit
from kainic.measure import MeasurementError

STEP = 3e-12
STOP = 8e-9


def run(megahertz, millivolts, capacitance=0.0, conductance=0.0, vds_low=(0.3, 0.3), tail_low=(0.2, 0.2)):
    """Columns of a run across an ideal C and G between lp and ln."""
    t = np.arange(0.0, STOP, STEP)
    omega = 2 * np.pi * megahertz * 1e6
    half = millivolts * 0.5e-3
    v_p = 1.8 + half * np.sin(omega * t)
    v_n = 1.8 - half * np.sin(omega * t)
    differential = 2 * half * np.sin(omega * t)
    slope = 2 * half * omega * np.cos(omega * t)
    current = conductance * differential + capacitance * slope
    wave = np.sin(omega * t)
    return {
        "time": t, "v(lp)": v_p, "v(ln)": v_n,
        "current_p": 1e-3 + current, "current_n": 1e-3 - current,
        "current_unit": np.full_like(t, 1e-3),
        "vds_m1p": vds_low[0] + 0.2 * (1 + wave), "vds_m1n": vds_low[1] + 0.2 * (1 - wave),
        "v(s0p)": tail_low[0] + 0.1 * (1 - wave), "v(s0n)": tail_low[1] + 0.1 * (1 + wave),
        "current_tail": np.full_like(t, 2e-3),
    }


def switch_run(megahertz, before, after, change_ns, conductance=0.0):
    """Run whose capacitance changes from before to after at change_ns."""
    t = np.arange(0.0, 64e-9, STEP)
    omega = 2 * np.pi * megahertz * 1e6
    half = unit.SWITCH_MILLIVOLTS * 0.5e-3
    differential = 2 * half * np.sin(omega * t)
    slope = 2 * half * omega * np.cos(omega * t)
    capacitance = np.where(t < change_ns * 1e-9, before, after)
    current = conductance * differential + capacitance * slope
    return {"time": t, "v(lp)": 1.8 + differential / 2, "v(ln)": 1.8 - differential / 2,
            "current_p": current, "current_n": -current}


def every_run(on, off=None):
    """Runs at every point with one on and one off admittance."""
    off = off or {"capacitance": 15e-15}
    runs = {}
    for megahertz in unit.FREQUENCIES_MHZ:
        for millivolts in unit.AMPLITUDES_MV:
            runs[(1, megahertz, millivolts)] = run(megahertz, millivolts, **on)
            runs[(0, megahertz, millivolts)] = run(megahertz, millivolts, **off)
    return runs


def test_capacitance_of_a_known_capacitor():
    print("a 100 fF capacitor and a 0.5 mS conductance at 1.95 GHz")
    data = run(1950, 450, capacitance=100e-15, conductance=0.5e-3)
    value = unit.admittance(data["time"], data["v(lp)"], data["v(ln)"], data["current_p"], data["current_n"], 1.95e9)
    assert unit.capacitance(value, 1.95e9) == pytest.approx(100e-15, rel=0.01, abs=0)
    assert value.real == pytest.approx(0.5e-3, rel=0.01)


def test_negative_capacitance_keeps_its_sign():
    print("a -120 fF unit and a -0.3 mS conductance")
    data = run(2450, 600, capacitance=-120e-15, conductance=-0.3e-3)
    value = unit.admittance(data["time"], data["v(lp)"], data["v(ln)"], data["current_p"], data["current_n"], 2.45e9)
    assert unit.capacitance(value, 2.45e9) == pytest.approx(-120e-15, rel=0.01, abs=0)
    assert value.real == pytest.approx(-0.3e-3, rel=0.01)


def test_figures_give_step_and_current():
    print("step of a -100 fF unit against +15 fF off")
    points, headline = unit.figures(every_run({"capacitance": -100e-15, "conductance": -0.2e-3}))
    assert headline["step_ff"] == pytest.approx(-115, abs=1)
    assert headline["c_on_ff"] == pytest.approx(-100, abs=1)
    assert headline["c_off_ff"] == pytest.approx(15, abs=0.5)
    assert headline["g_on_ms"] == pytest.approx(-0.2, abs=0.01)
    assert headline["current_ma"] == pytest.approx(3.0, rel=0.01)
    assert headline["tail_ma"] == pytest.approx(2.0, rel=0.01)
    swing = 0.45 * 2 * np.pi * 1.95e9 * 100e-15 * 1e3
    assert headline["diode_min_ma"] == pytest.approx(1.0 - swing, abs=0.01)
    assert headline["m1_min_ma"] == pytest.approx(2.0 - swing, abs=0.01)
    largest = 0.6 * 2 * np.pi * 2.45e9 * 100e-15 * 1e3
    assert headline["diode_lowest_ma"] == pytest.approx(1.0 - largest, abs=0.01)
    assert len(points) == len(unit.FREQUENCIES_MHZ) * len(unit.AMPLITUDES_MV)


def test_figures_pick_the_lower_side_in_both_orders():
    print("smallest drain-source voltage on either side")
    for m1, tail in (((0.25, 0.15), (0.2, 0.1)), ((0.15, 0.25), (0.1, 0.2))):
        _, headline = unit.figures(every_run({"capacitance": -100e-15, "vds_low": m1, "tail_low": tail}))
        assert headline["vds_m1_v"] == pytest.approx(0.15, abs=0.005)
        assert headline["vds_tail_v"] == pytest.approx(0.1, abs=0.005)


def test_worst_conductance_in_both_orders():
    print("most negative Re(Y) of the large-swing points")
    for first, second in ((-0.1e-3, -0.6e-3), (-0.6e-3, -0.1e-3)):
        runs = every_run({"capacitance": -100e-15})
        runs[(1, 1950, 450)] = run(1950, 450, capacitance=-100e-15, conductance=first)
        runs[(1, 2450, 600)] = run(2450, 600, capacitance=-100e-15, conductance=second)
        _, headline = unit.figures(runs)
        assert headline["g_on_min_ms"] == pytest.approx(-0.6, abs=0.01)


def test_missing_run_fails():
    runs = every_run({"capacitance": -100e-15})
    del runs[(0, 2450, 200)]
    with pytest.raises(MeasurementError):
        unit.figures(runs)


def test_short_run_fails():
    data = run(1950, 450, capacitance=-100e-15)
    keep = data["time"] < 2e-9
    short = {name: values[keep] for name, values in data.items()}
    with pytest.raises(MeasurementError):
        unit.admittance(short["time"], short["v(lp)"], short["v(ln)"], short["current_p"], short["current_n"], 1.95e9)


def test_missing_drive_fails():
    data = run(1950, 0, capacitance=-100e-15)
    with pytest.raises(MeasurementError):
        unit.admittance(data["time"], data["v(lp)"], data["v(ln)"], data["current_p"], data["current_n"], 1.95e9)


def test_post_refuses_a_garbled_file(tmp_path):
    print("a garbled run file stops the post script")
    import importlib.util
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    spec = importlib.util.spec_from_file_location("post", root / "benches/post.py")
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    for (state, megahertz, millivolts), data in every_run({"capacitance": -100e-15}).items():
        names = unit.COLUMNS
        rows = np.column_stack([data[name] for name in names])
        text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows)
        (tmp_path / unit.file_name(state, megahertz, millivolts)).write_text(text + "\n")
    for megahertz in unit.FREQUENCIES_MHZ:
        data = dict(switch_run(megahertz, 40e-15, -110e-15, 30))
        for name in unit.COLUMNS[5:]:
            data[name] = np.zeros_like(data["time"])
        rows = np.column_stack([data[name] for name in unit.COLUMNS])
        text = " ".join(unit.COLUMNS) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows)
        (tmp_path / unit.switch_file_name(megahertz)).write_text(text + "\n")
    post.nic_unit(tmp_path)
    switched = tmp_path / unit.switch_file_name(2450)
    text = switched.read_text()
    switched.unlink()
    with pytest.raises(MeasurementError):
        post.nic_unit(tmp_path)
    switched.write_text(text)
    broken = tmp_path / unit.file_name(1, 1950, 450)
    broken.write_text(broken.read_text().replace("e-", "e-x", 1))
    with pytest.raises(MeasurementError):
        post.nic_unit(tmp_path)


def test_switch_on_follows_the_settling():
    print("a unit that cancels +40 fF until 30 ns and -110 fF after")
    for megahertz in unit.FREQUENCIES_MHZ:
        switched = switch_run(megahertz, 40e-15, -110e-15, 30, conductance=-0.8e-3)
        off = run(megahertz, unit.SWITCH_MILLIVOLTS, capacitance=15e-15)
        settling = unit.switch_on(switched, off, megahertz)
        assert settling[20.0]["c_on_ff"] == pytest.approx(40, abs=1)
        assert settling[20.0]["step_ff"] == pytest.approx(25, abs=1)
        assert settling[62.5]["c_on_ff"] == pytest.approx(-110, abs=1)
        assert settling[62.5]["step_ff"] == pytest.approx(-125, abs=1)
        assert settling[62.5]["g_on_ms"] == pytest.approx(-0.8, abs=0.01)


def test_switch_on_past_the_run_fails():
    print("a switch-on run shorter than its last delay")
    switched = switch_run(1950, 40e-15, -110e-15, 30)
    keep = switched["time"] < 50e-9
    short = {name: values[keep] for name, values in switched.items()}
    off = run(1950, unit.SWITCH_MILLIVOLTS, capacitance=15e-15)
    with pytest.raises(MeasurementError):
        unit.switch_on(short, off, 1950)


def test_delay_label():
    assert unit.delay_label(62.5) == "62p5"
    assert unit.delay_label(20.0) == "20"
