"""Tests of the tail weighting figures"""
import numpy as np
import pytest

from kainic.measure import MeasurementError
from kainic.mirror import NAMES, tail_currents, weighting

UNIT = 2.6e-3


def columns(bit3=8.0, sign=1.0, levels=(0.3, 0.35, 0.4)):
    found = {"level": np.array(levels)}
    for name in NAMES:
        units = bit3 if name.startswith("s3") else 2 ** int(name[1])
        found[name] = sign * UNIT * units * np.array([0.99, 1.0, 1.01])
    return found


def test_exact_weighting():
    print("mirror_dc: bit 3 at eight units")
    figures = weighting(tail_currents(columns()))
    assert figures["unit_ma"] == pytest.approx(2.6)
    assert figures["weight_3_pct"] == pytest.approx(100.0)
    assert figures["side_pct"] == pytest.approx(0.0)


def test_known_error():
    print("mirror_dc: bit 3 at 8.2 units reads 102.5 %, sixteen units 200 %")
    assert weighting(tail_currents(columns(8.2)))["weight_3_pct"] == pytest.approx(102.5)
    assert weighting(tail_currents(columns(16.0)))["weight_3_pct"] == pytest.approx(200.0)


def test_swapped_ammeters_fail():
    print("mirror_dc: currents out of the tails")
    with pytest.raises(MeasurementError):
        weighting(tail_currents(columns(sign=-1.0)))


def test_missing_level_fails():
    print("mirror_dc: sweep without the 0.35 V point")
    with pytest.raises(MeasurementError):
        tail_currents(columns(levels=(0.3, 0.32, 0.4)))


def test_garbled_current_fails():
    print("mirror_dc: a current that is not a number, and a missing one")
    found = columns()
    found["s2n"][1] = float("nan")
    with pytest.raises(MeasurementError):
        tail_currents(found)
    currents = tail_currents(columns())
    del currents["s1p"]
    with pytest.raises(MeasurementError):
        weighting(currents)
