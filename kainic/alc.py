"""Amplitude loop step response"""
import numpy as np

from kainic.measure import MeasurementError


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 8:
        raise MeasurementError("time and signal must be equal 1-D arrays of 8 samples at least")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("value that is not a number")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")
    return t, v


def envelope(t, v):
    """Peak of |v| in each half cycle, stamped at the half cycle's end.

    Half cycles run between zero crossings, so the envelope follows the
    swing through a change of frequency.
    """
    t, v = _checked(t, v)

    # Find every zero crossing
    sign = np.signbit(v)
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    if len(index) < 3:
        raise MeasurementError(f"only {len(index)} zero crossings")
    fraction = v[index] / (v[index] - v[index + 1])
    crossings = t[index] + fraction * (t[index + 1] - t[index])

    # Take the peak between neighbouring crossings
    times, peaks = [], []
    for first, last, end in zip(index[:-1], index[1:], crossings[1:]):
        times.append(end)
        peaks.append(np.max(np.abs(v[first + 1:last + 1])))
    return np.array(times), np.array(peaks)


def step_time(t, control, share=0.1):
    """Time at which control has moved share of the way to its final value."""
    t, control = _checked(t, control)
    start, final = control[0], control[-1]
    change = final - start
    if abs(change) < 1e-3:
        raise MeasurementError(f"the control moves by {change:.3g} only, so there is no step")

    # Find the first sample past the threshold
    level = start + share * change
    past = np.nonzero((control - level) * np.sign(change) >= 0)[0]
    k = past[0]
    if k == 0:
        raise MeasurementError("the control starts past its threshold")
    fraction = (level - control[k - 1]) / (control[k] - control[k - 1])
    return t[k - 1] + fraction * (t[k] - t[k - 1])


def step_response(t, v, t_step, final_window=15e-9, band=0.02):
    """Settled swing, overshoot and settling of the envelope after a step.

    The settled value is the envelope's mean over the final window. The
    overshoot and undershoot are the largest excursions above and below it
    after the step, in per cent, and never negative. The settling time runs
    from the step to the end of the last half cycle outside the band.

    An envelope that drifts across the final window, or leaves the band in
    it, has not settled. Its settling time is then taken as the run's length
    after the step, a lower bound, its excursions are taken against the swing
    before the step, which is the loop's own target, and "settled" is False.
    """
    times, peaks = envelope(t, v)
    stop = times[-1]
    if t_step >= stop - final_window:
        raise MeasurementError(f"step at {t_step:.4g} s leaves less than the final window")

    # Take the settled value
    final = times > stop - final_window
    if np.count_nonzero(final) < 8:
        raise MeasurementError("fewer than 8 half cycles in the final window")
    settled = float(np.mean(peaks[final]))
    if settled <= 0.0:
        raise MeasurementError("no swing at the end of the run")

    # Check for a drift across the final window
    slope = np.polyfit(times[final], peaks[final], 1)[0]
    drifting = abs(slope) * final_window > band * settled

    # Find the last half cycle outside the band
    after = times > t_step
    outside = np.nonzero(np.abs(peaks[after] - settled) > band * settled)[0]
    last = times[after][outside[-1]] if len(outside) else t_step
    is_settled = not drifting and last <= stop - final_window
    settle = last - t_step if is_settled else stop - t_step

    # Take the swing before the step when the end has not settled
    reference = settled
    if not is_settled:
        before = (times > t_step - final_window) & (times <= t_step)
        if np.count_nonzero(before) < 8:
            raise MeasurementError("fewer than 8 half cycles before the step")
        reference = float(np.mean(peaks[before]))

    # Measure the excursions after the step
    excursion = (peaks[after] - reference) / reference * 100.0
    overshoot = max(0.0, float(np.max(excursion)))
    undershoot = max(0.0, float(-np.min(excursion)))
    return {"swing": settled, "overshoot_pct": overshoot, "undershoot_pct": undershoot,
            "settle_s": settle, "settled": is_settled}
