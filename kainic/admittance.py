"""Differential admittance of a leaf across the tank"""
import numpy as np

from .measure import MeasurementError

FREQUENCY = 1.9e9


def across_tank(columns, capacitance, conductance, at=FREQUENCY):
    """Capacitance and conductance between lp and ln at one frequency of an AC run.

    columns holds the frequency and the named C = Im(Y)/omega and G = Re(Y)
    of Y = i/v between lp and ln. The figure is the first point, which must
    be at the given frequency. A capacitance that is not positive means
    swapped tank sources or a broken deck, so it fails.
    """
    frequency = np.atleast_1d(columns["frequency"])
    c_values = np.atleast_1d(columns[capacitance])
    g_values = np.atleast_1d(columns[conductance])
    if frequency.size < 1 or abs(frequency[0] - at) > 1e6:
        raise MeasurementError(f"{capacitance}: the first point is not at {at / 1e9:.3g} GHz")
    if not np.all(np.isfinite(c_values)) or not np.all(np.isfinite(g_values)):
        raise MeasurementError(f"{capacitance}: a point is not finite")
    if c_values[0] <= 0:
        raise MeasurementError(f"{capacitance}: capacitance {c_values[0]:.3g} F is not positive")
    return float(c_values[0]), float(g_values[0])
