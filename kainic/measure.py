"""Waveform measurements"""
import numpy as np


class MeasurementError(ValueError):
    """A waveform that cannot give the figure asked for."""


class NotSettledError(MeasurementError):
    """A swing still growing at the end of its run."""


def read_table(path, rows=2):
    """Header and rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header:
        raise MeasurementError(f"{path}: no header")

    # Parse every row
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled row: {error}") from error
    if data.shape[1] != len(header) or len(data) < rows:
        raise MeasurementError(f"{path}: expected {len(header)} columns and {rows} rows at least")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value that is not a number")
    return header, data


def read_columns(path, names):
    """Named columns of a wrdata file whose first column is time."""
    header, data = read_table(path)

    # Check the header
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {missing} in header {header}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name: data[:, header.index(name)] for name in names}


def window(t, v, start, stop):
    """Samples of v with start <= t <= stop."""
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 8:
        raise MeasurementError(f"fewer than 8 samples between {start:.4g} and {stop:.4g} s")
    return t[keep], v[keep]


def rising_crossings(t, v, level=0.0):
    """Times at which v rises through level, linearly interpolated."""
    below = v[:-1] < level
    above = v[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, start, stop, cycles_min=8):
    """Mean frequency over whole cycles between start and stop."""
    tw, vw = window(t, v, start, stop)
    crossings = rising_crossings(tw, vw - np.mean(vw))
    if len(crossings) < cycles_min + 1:
        raise MeasurementError(f"only {len(crossings)} rising crossings, need {cycles_min + 1}")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def _uniform_cycles(t, v, start, stop, f0, points_per_cycle=64):
    """Resample a whole number of cycles onto a uniform grid."""
    tw, vw = window(t, v, start, stop)
    cycles = int(np.floor((tw[-1] - tw[0]) * f0))
    if cycles < 4:
        raise MeasurementError(f"only {cycles} whole cycles in the window")
    count = cycles * points_per_cycle
    grid = tw[-1] - cycles / f0 + np.arange(count) / (points_per_cycle * f0)
    return np.interp(grid, tw, vw), cycles


def harmonic_amplitudes(t, v, start, stop, f0, orders=(1, 3)):
    """Peak amplitudes of the given harmonics of f0."""
    samples, cycles = _uniform_cycles(t, v, start, stop, f0)
    spectrum = np.fft.rfft(samples) * 2.0 / len(samples)
    return {order: abs(spectrum[order * cycles]) for order in orders}


def swing(t, v, start, stop, f0):
    """Differential peak swing, the amplitude of the fundamental."""
    return harmonic_amplitudes(t, v, start, stop, f0, orders=(1,))[1]


def hd3_dbc(t, v, start, stop, f0):
    """Third harmonic against the fundamental."""
    amplitude = harmonic_amplitudes(t, v, start, stop, f0)
    if amplitude[1] <= 0.0:
        raise MeasurementError("no fundamental")
    return 20.0 * np.log10(max(amplitude[3], 1e-30) / amplitude[1])


def envelope(t, v, start, stop, f0):
    """Peak of |v| in each cycle, at the cycle's end time."""
    tw, vw = window(t, v, start, stop)
    edges = np.arange(tw[0], tw[-1], 1.0 / f0)
    times, peaks = [], []
    for left, right in zip(edges[:-1], edges[1:]):
        part = vw[(tw >= left) & (tw < right)]
        if len(part):
            times.append(right)
            peaks.append(np.max(np.abs(part)))
    return np.array(times), np.array(peaks)


def settle_time(t, v, t_enable, stop, f0, share=0.9, final_cycles=10):
    """Time from t_enable until the envelope stays above share of its final value."""
    times, peaks = envelope(t, v, t_enable, stop, f0)
    if len(peaks) < final_cycles + 2:
        raise MeasurementError("too few cycles after enable")
    final = np.mean(peaks[-final_cycles:])
    low = np.nonzero(peaks < share * final)[0]
    if len(low) == 0:
        return times[0] - t_enable
    if low[-1] >= len(peaks) - final_cycles:
        raise NotSettledError("swing still below its share in the final cycles")
    return times[low[-1] + 1] - t_enable


def largest_oxide_voltage(t, gate, well, channel, start, stop):
    """Largest gate-oxide voltage of a MOS varactor between start and stop.

    The oxide sees the gate against the well and against the channel, whose
    potential the source and drain set, so the figure is the larger of
    |gate - well| and |gate - channel| over the window.
    """
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 8:
        raise MeasurementError(f"fewer than 8 samples between {start:.4g} and {stop:.4g} s")
    gate, well, channel = (np.asarray(values)[keep] for values in (gate, well, channel))
    return float(max(np.max(np.abs(gate - well)), np.max(np.abs(gate - channel))))
