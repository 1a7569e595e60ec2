"""Binary weighting of the NIC tails"""
import numpy as np

from .measure import MeasurementError

BITS = range(4)
SIDES = ("p", "n")
NAMES = [f"s{bit}{side}" for bit in BITS for side in SIDES]
LEVEL = 0.35             # tail drain level of the figures, V
UNIT_RANGE = (0.2e-3, 20e-3)  # a unit tail current outside this is a broken deck


def tail_currents(columns, level=LEVEL):
    """Current into each tail drain at one point of the drain-level sweep."""
    levels = np.atleast_1d(columns["level"])
    index = np.nonzero(np.isclose(levels, level, atol=1e-6))[0]
    if len(index) != 1:
        raise MeasurementError(f"mirror_dc: the sweep has no single point at {level} V")
    currents = {}
    for name in NAMES:
        value = float(np.atleast_1d(columns[name])[index[0]])
        if not np.isfinite(value):
            raise MeasurementError(f"mirror_dc: {name} is not a number")
        currents[name] = value
    return currents


def weighting(currents):
    """Figures of the tails' binary weighting.

    Each bit b should carry 2^b times bit 0 on each side. A current that is
    not positive means a swapped ammeter or a dead tail, and fails.
    """
    for name in NAMES:
        if name not in currents:
            raise MeasurementError(f"mirror_dc: no current for {name}")
        if currents[name] <= 0:
            raise MeasurementError(f"mirror_dc: {name} carries {currents[name]:.3g} A, not into the tail")
    unit = (currents["s0p"] + currents["s0n"]) / 2
    if not UNIT_RANGE[0] <= unit <= UNIT_RANGE[1]:
        raise MeasurementError(f"mirror_dc: unit tail current {unit:.3g} A is out of {UNIT_RANGE}")

    # Each bit against bit 0, and each side against the other
    figures = {"unit_ma": unit * 1e3}
    for bit in BITS:
        pair = currents[f"s{bit}p"] + currents[f"s{bit}n"]
        if bit:
            figures[f"weight_{bit}_pct"] = 100.0 * pair / (2 ** bit * 2 * unit)
    figures["side_pct"] = max(100.0 * abs(currents[f"s{bit}p"] / currents[f"s{bit}n"] - 1) for bit in BITS)
    return figures
