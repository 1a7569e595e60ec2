"""Flatness of the switched NIC cancellation"""
import numpy as np

from . import admittance
from .measure import MeasurementError

LOW_HZ = 100e6
HIGH_HZ = 1.9e9


def admittance_at(frequency, conductance, susceptance, at):
    """Complex admittance at one frequency of the sweep."""
    index = np.nonzero(np.isclose(frequency, at, rtol=1e-6))[0]
    if len(index) != 1:
        raise MeasurementError(f"the sweep has no single point at {at:.4g} Hz")
    return complex(conductance[index[0]], susceptance[index[0]])


def switched(curves, code, at):
    """Admittance Y_k - Y_0 that code k switches in, at one frequency."""
    return admittance_at(*curves[code], at) - admittance_at(*curves[0], at)


def cancellation(curves, code, at):
    """Capacitance dC_k = Im(Y_k - Y_0)/omega that code k switches in."""
    return switched(curves, code, at).imag / (2 * np.pi * at)


def flatness(curves):
    """Worst flatness of the cancellation that each code switches in.

    curves maps code to (frequency, conductance, susceptance). Taking
    Y_k - Y_0 drops the fixed load of the units and the pair. Returns the
    largest 100 |dC_k(1.9 GHz) - dC_k(100 MHz)| / |dC_k(100 MHz)| over codes
    1 to 15, the code that sets it, and the most negative Re(Y_k - Y_0) at
    1.9 GHz.
    """
    if sorted(curves) != list(range(16)):
        raise MeasurementError(f"need codes 0 to 15, have {sorted(curves)}")
    worst, worst_code, lowest_real = -1.0, None, np.inf
    for code in range(1, 16):
        low = cancellation(curves, code, LOW_HZ)
        high = cancellation(curves, code, HIGH_HZ)
        if low >= 0:
            raise MeasurementError(f"code {code} adds no negative capacitance ({low:.3g} F)")
        share = 100.0 * abs(high - low) / abs(low)
        if share > worst:
            worst, worst_code = share, code
        lowest_real = min(lowest_real, switched(curves, code, HIGH_HZ).real)
    return worst, worst_code, lowest_real


def off_capacitance(columns):
    """Capacitance and conductance of one unit switched off, from the nic_off run, at 1.95 GHz."""
    return admittance.across_tank(columns, "c_off", "g_off", at=1.95e9)
