"""One NIC unit under a large sine"""
import numpy as np

from .measure import MeasurementError

CYCLES = 10
POINTS_PER_CYCLE = 128
FREQUENCIES_MHZ = (1950, 2450)
AMPLITUDES_MV = (50, 200, 450, 600)
HEADLINE = (1950, 450)
SWITCH_ENABLE_NS = 1.0
SWITCH_DELAYS_NS = (20.0, 40.0, 62.5)
SWITCH_MILLIVOLTS = 450
COLUMNS = ["time", "v(lp)", "v(ln)", "current_p", "current_n", "current_unit",
           "vds_m1p", "vds_m1n", "v(s0p)", "v(s0n)", "current_tail"]


def file_name(state, megahertz, millivolts):
    return f"nic_unit_{state}_{megahertz}_{millivolts}.txt"


def switch_file_name(megahertz):
    return f"nic_unit_switch_{megahertz}.txt"


def delay_label(delay):
    """Name part of a delay in ns, 62.5 as 62p5."""
    return f"{delay:g}".replace(".", "p")


def last_cycles(t, frequency, cycles=CYCLES, end=None):
    """Uniform time grid over the whole cycles that end at end, or at the run's end."""
    period = 1.0 / frequency
    end = t[-1] if end is None else end
    if end > t[-1] * (1 + 1e-9):
        raise MeasurementError(f"window end {end * 1e9:.3g} ns lies past the run's {t[-1] * 1e9:.3g} ns")
    if end - t[0] < cycles * period:
        raise MeasurementError(f"run of {(end - t[0]) * 1e9:.3g} ns holds fewer than {cycles} cycles")
    count = cycles * POINTS_PER_CYCLE
    return end - cycles * period + np.arange(count) * period / POINTS_PER_CYCLE


def phasor(t, x, frequency, cycles=CYCLES, end=None):
    """Complex amplitude of the fundamental, x = Re(X exp(j w t))."""
    grid = last_cycles(t, frequency, cycles, end)
    samples = np.interp(grid, t, x)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def admittance(t, v_p, v_n, i_p, i_n, frequency, cycles=CYCLES, end=None):
    """Differential admittance from the currents into lp and ln.

    A capacitor C between lp and ln gives j w C.
    """
    voltage = phasor(t, v_p - v_n, frequency, cycles, end)
    current = phasor(t, (i_p - i_n) / 2.0, frequency, cycles, end)
    if abs(voltage) < 1e-4:
        raise MeasurementError(f"differential drive of {abs(voltage) * 1e3:.3g} mV is too small")
    return current / voltage


def run_admittance(run, frequency, end=None):
    """Differential admittance of one bench run, read from its columns."""
    return admittance(run["time"], run["v(lp)"], run["v(ln)"], run["current_p"], run["current_n"],
                      frequency, end=end)


def capacitance(value, frequency):
    """Im(Y)/omega."""
    return value.imag / (2 * np.pi * frequency)


def smallest(t, x, frequency, cycles=CYCLES):
    """Lowest value of x over the last whole cycles."""
    keep = t >= t[-1] - cycles / frequency
    if np.count_nonzero(keep) < 8:
        raise MeasurementError("fewer than 8 samples in the last cycles")
    return float(np.min(x[keep]))


def mean(t, x, frequency, cycles=CYCLES):
    """Average of x over the last whole cycles."""
    grid = last_cycles(t, frequency, cycles)
    return float(np.mean(np.interp(grid, t, x)))


def point(on, off, megahertz):
    """Figures of one drive point from the runs with the unit on and off."""
    frequency = megahertz * 1e6
    admittances = {"on": run_admittance(on, frequency), "off": run_admittance(off, frequency)}
    t = on["time"]

    # Estimate the arm currents
    # lp carries the diode current. M1 carries the same swing on top of the
    # tail's DC current, since the bleed is a DC source into the drain.
    diode = on["current_p"]
    tail = mean(t, on["current_tail"], frequency)
    return {
        "c_on_ff": capacitance(admittances["on"], frequency) * 1e15,
        "c_off_ff": capacitance(admittances["off"], frequency) * 1e15,
        "step_ff": capacitance(admittances["on"] - admittances["off"], frequency) * 1e15,
        "g_on_ms": admittances["on"].real * 1e3,
        "vds_m1_v": min(smallest(t, on["vds_m1p"], frequency), smallest(t, on["vds_m1n"], frequency)),
        "vds_tail_v": min(smallest(t, on["v(s0p)"], frequency), smallest(t, on["v(s0n)"], frequency)),
        "current_ma": mean(t, on["current_unit"] + on["current_p"] + on["current_n"], frequency) * 1e3,
        "tail_ma": tail * 1e3,
        "diode_min_ma": smallest(t, diode, frequency) * 1e3,
        "m1_min_ma": (smallest(t, diode, frequency) - mean(t, diode, frequency) + tail) * 1e3,
    }


def figures(runs):
    """Figures of every drive point and the headline ones.

    runs maps (state, megahertz, millivolts) to the columns of one run, with
    state 1 for the unit on and 0 for off. Returns a dict of points keyed by
    (megahertz, millivolts) and a dict of headline figures.
    """
    needed = [(state, megahertz, millivolts) for state in (1, 0)
              for megahertz in FREQUENCIES_MHZ for millivolts in AMPLITUDES_MV]
    missing = [key for key in needed if key not in runs]
    if missing:
        raise MeasurementError(f"no run for (state, MHz, mV) {missing}")

    # Measure each drive point
    points = {}
    for megahertz in FREQUENCIES_MHZ:
        for millivolts in AMPLITUDES_MV:
            points[(megahertz, millivolts)] = point(runs[(1, megahertz, millivolts)],
                                                    runs[(0, megahertz, millivolts)], megahertz)

    # Pick the headline and the worst figures
    headline = dict(points[HEADLINE])
    large = [points[key] for key in points if key[1] >= 450]
    headline["g_on_min_ms"] = min(item["g_on_ms"] for item in large)
    headline["c_off_max_ff"] = max(item["c_off_ff"] for item in points.values())
    headline["vds_m1_min_v"] = min(item["vds_m1_v"] for item in large)
    headline["vds_tail_min_v"] = min(item["vds_tail_v"] for item in large)
    headline["diode_lowest_ma"] = min(item["diode_min_ma"] for item in points.values())
    headline["m1_lowest_ma"] = min(item["m1_min_ma"] for item in points.values())
    return points, headline


def switch_on(switched, off, megahertz):
    """Figures of a unit switched on at SWITCH_ENABLE_NS, at each delay after it.

    switched is the run that enables the unit, off the settled run with the
    unit off at the same drive. Returns a dict keyed by delay in ns.
    """
    frequency = megahertz * 1e6
    idle = run_admittance(off, frequency)
    result = {}
    for delay in SWITCH_DELAYS_NS:
        end = (SWITCH_ENABLE_NS + delay) * 1e-9
        value = run_admittance(switched, frequency, end=end)
        result[delay] = {
            "c_on_ff": capacitance(value, frequency) * 1e15,
            "g_on_ms": value.real * 1e3,
            "step_ff": capacitance(value - idle, frequency) * 1e15,
        }
    return result
