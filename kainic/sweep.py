"""Code sweeps stepped inside one transient"""
import numpy as np

from .measure import MeasurementError, frequency

# Sweep timing
# Each code dwells for the amplitude loop to settle (one reference cycle)
# and then for the measurement. The decks take these values from here.
WARMUP = 50e-9
SETTLE = 62.5e-9
MEASURE = 20e-9
DWELL = SETTLE + MEASURE
CODES = 8


def stop_time(codes):
    """End of a sweep over codes 0 to codes - 1."""
    if not 1 <= codes <= 16:
        raise MeasurementError(f"a sweep covers 1 to 16 codes, not {codes}")
    return WARMUP + codes * DWELL


def decode(bits, vdd):
    """Code from the d3..d0 pin voltages, MSB first."""
    if len(bits) != 4:
        raise MeasurementError(f"need four code bits, have {len(bits)}")
    high = [np.asarray(bit) > vdd / 2 for bit in bits]
    return sum(level.astype(int) << (3 - index) for index, level in enumerate(high))


def code_intervals(t, code, shortest):
    """Start and stop of each code's stretch; every code once, each long enough."""
    change = np.nonzero(np.diff(code))[0]
    starts = np.concatenate(([0], change + 1))
    stops = np.concatenate((change, [len(code) - 1]))
    intervals = {}
    for start, stop in zip(starts, stops):
        value = int(code[start])
        if t[stop] - t[start] < shortest:
            continue
        if value in intervals:
            raise MeasurementError(f"code {value} appears twice in the sweep")
        intervals[value] = (t[start], t[stop])
    return intervals


def sweep_frequencies(t, vd, code, measure_time, count=CODES, guard=1e-9):
    """Frequency of each of codes 0 to count - 1 over the last measure_time of its stretch."""
    return step_frequencies(t, vd, code, list(range(count)), measure_time, guard)


def step_frequencies(t, vd, code, codes, measure_time, guard=1e-9):
    """Frequency of each of the stepped codes over the last measure_time of its stretch."""
    intervals = code_intervals(t, code, measure_time + guard)
    if sorted(intervals) != sorted(codes):
        wanted = ", ".join(str(value) for value in sorted(codes))
        raise MeasurementError(f"sweep holds codes {sorted(intervals)}, need codes {wanted}")
    result = {}
    for value, (start, stop) in intervals.items():
        result[value] = frequency(t, vd, stop - guard - measure_time, stop - guard)
    return result, intervals


def mean_over(t, y, start, stop):
    """Time average of y between start and stop."""
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 8:
        raise MeasurementError("too few samples to average")
    return np.trapezoid(y[keep], t[keep]) / (t[keep][-1] - t[keep][0])
