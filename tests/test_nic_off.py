"""Tests of the off-unit capacitance"""
import numpy as np
import pytest

from kainic.measure import MeasurementError
from kainic.nic import off_capacitance


def columns(capacitance, conductance=4e-5, first=1.95e9):
    return {"frequency": np.array([first, first * 1.01]), "c_off": np.array([capacitance, capacitance * 1.01]),
            "g_off": np.array([conductance, conductance])}


def test_known_capacitance():
    print("nic_off: 18 fF at 1.95 GHz")
    capacitance, conductance = off_capacitance(columns(18e-15))
    assert capacitance == pytest.approx(18e-15, rel=1e-6, abs=0)
    assert conductance == pytest.approx(4e-5, rel=1e-6, abs=0)


def test_swapped_sources_fail():
    print("nic_off: negative capacitance from swapped sources")
    with pytest.raises(MeasurementError):
        off_capacitance(columns(-18e-15))


def test_wrong_frequency_fails():
    print("nic_off: first point off 1.95 GHz")
    with pytest.raises(MeasurementError):
        off_capacitance(columns(18e-15, first=1.0e9))


def test_garbled_value_fails():
    print("nic_off: value that is not a number")
    with pytest.raises(MeasurementError):
        off_capacitance(columns(float("nan")))
