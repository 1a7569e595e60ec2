"""Model of frequency, tuning and phase noise"""
import numpy as np
from scipy.optimize import brentq, least_squares

from .measure import MeasurementError

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Bench inductor
# The values of bench_inductor in benches/fixture.spice: 3 nH with Q 10 at
# 1.82 GHz as series resistance, and 50 fF of pad at each end, which lie in
# series across the tank.
INDUCTANCE = 3e-9
SERIES_RESISTANCE = 2 * 1.715
PAD_CAPACITANCE = 25e-15

# Code and search range
CODES = 16
COUNTER_LIMIT_HZ = 127 * 32e6
DIVIDER_MARGIN = 1.15
FIRST_TRIAL_CODE = 7

# Frequency search
SOLVE_RANGE = (0.5e9, 6.0e9)
SOLVE_STEP = 20e6

# Describing-function grid
PHASES = np.linspace(0.0, np.pi, 257)


def nic_impedance(omega, cn, residual):
    """Differential impedance of one NIC unit that is on.

    The cross-coupled pair alone gives Z = -2/gm - 1/(j w Cn), equation 3 of
    the NIC analysis. The diodes and the followers add back 2/gm (equation
    13), and what they leave is the residual, -residual - 1/(j w Cn).
    """
    return -residual - 1.0 / (1j * omega * cn)


def follower_residual(omega, gm, gain, pole):
    """Residual of 2/gm that a follower of finite gain and bandwidth leaves.

    Below the pole it is 2 (1 - gain) / gm, a resistance, plus
    j w 2 gain / (gm pole), an inductance, which the unit's fit takes.
    """
    return 2.0 / gm * (1.0 - gain / (1 + 1j * omega / pole))


def unit_on_admittance(omega, unit):
    """Admittance of a unit that is on: the NIC and the parasitics beside it."""
    residual = unit["r_residual"] + 1j * omega * unit["l_residual"]
    return 1.0 / nic_impedance(omega, unit["cn"], residual) + unit["g_parasitic"] + 1j * omega * unit["c_parasitic"]


def unit_step(omega, unit):
    """Capacitance that one unit adds when it is switched on, at the loop's swing."""
    on = unit_on_admittance(omega, unit)
    return unit["compression"] * (on.imag / omega - unit["c_off"])


def fit_unit(frequency, admittance_on, tolerance=0.02):
    """NIC parameters from the small-signal admittance of one unit that is on.

    The low-frequency conductance is the bleeds' and the shunt's, the
    low-frequency capacitance is Cn less the parasitic, the conductance's rise
    with frequency is the residual resistance, and the curvature of both is
    Cn and the follower's lag. Fails on a fit that leaves more than the
    tolerance of the admittance unexplained.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance_on = np.asarray(admittance_on, dtype=complex)
    if frequency.size < 6 or not np.all(np.isfinite(admittance_on)):
        raise MeasurementError("the unit's admittance needs six or more finite points")
    omega = 2 * np.pi * frequency
    scale = np.abs(admittance_on)

    # Fit Cn in logarithms, so it stays positive
    def unpack(x):
        return {"cn": np.exp(x[0]), "r_residual": x[1], "l_residual": x[2] * 1e-9,
                "c_parasitic": x[3] * 1e-15, "g_parasitic": x[4] * 1e-3}

    def residual(x):
        error = (unit_on_admittance(omega, unpack(x)) - admittance_on) / scale
        return np.concatenate((error.real, error.imag))

    low = admittance_on[0].imag / omega[0]
    start = [np.log(max(-low, 20e-15) + 50e-15), 50.0, 1.0, 50.0, admittance_on[0].real * 1e3]
    bounds = ([np.log(10e-15), -2e3, -100.0, -500.0, -50.0], [np.log(2e-12), 2e3, 100.0, 1000.0, 50.0])
    result = least_squares(residual, start, bounds=bounds, x_scale="jac", max_nfev=4000)
    unit = unpack(result.x)
    worst = float(np.max(np.abs(residual(result.x))))
    if worst > tolerance:
        raise MeasurementError(f"the NIC equations leave {100 * worst:.1f} % of the unit's admittance unexplained")
    unit["fit_error"] = worst
    return unit


def describing_capacitance(tunes, capacitance, ratio, tune, swing):
    """Large-signal capacitance of the varactor branch at one vtune.

    The gates swing by (swing / 2) times the branch's divider ratio about their
    DC level of 0 V, which moves each varactor along its C-V curve as a change
    of vtune would. The fundamental charge over a cycle then gives
    C = (2 / pi) * integral of C(vtune + a cos t) sin^2 t over 0 to pi.
    """
    tunes = np.asarray(tunes, dtype=float)
    if np.any(np.diff(tunes) <= 0):
        raise MeasurementError("the C-V table's vtune values must rise")
    amplitude = 0.5 * swing * float(np.interp(tune, tunes, ratio))
    points = tune + amplitude * np.cos(PHASES)
    if points.min() < tunes[0] or points.max() > tunes[-1]:
        raise MeasurementError(f"vtune {tune:.3g} V with {amplitude:.3g} V of gate swing leaves the C-V table "
                               f"({tunes[0]:.3g} to {tunes[-1]:.3g} V)")
    values = np.interp(points, tunes, capacitance)
    return float(2.0 / np.pi * np.trapezoid(values * np.sin(PHASES) ** 2, PHASES))


class Model:
    """Frequency of the VCO from its block figures at one corner.

    parameters holds:
      tank: vtune, capacitance and gate ratio of the varactor branch (C-V table)
      fixed: vtune, frequency and capacitance of the rest of the tank at code 0
      unit: the fitted NIC unit with its off capacitance and compression
      swing: the loop's differential peak swing in V
    """

    def __init__(self, parameters):
        self.tank = parameters["tank"]
        self.fixed = parameters["fixed"]
        self.unit = parameters["unit"]
        self.swing = parameters["swing"]
        if not self.swing > 0:
            raise MeasurementError(f"swing {self.swing} V is not positive")

    def fixed_capacitance(self, tune, frequency):
        """Capacitance of the pair, the off units, the loads and the wiring."""
        tunes, frequencies, table = self.fixed["vtune"], self.fixed["frequency"], self.fixed["capacitance"]
        along_frequency = [np.interp(frequency, frequencies, row) for row in table]
        return float(np.interp(tune, tunes, along_frequency))

    def varactor_capacitance(self, tune):
        return describing_capacitance(self.tank["vtune"], self.tank["capacitance"], self.tank["ratio"],
                                      tune, self.swing)

    def capacitance(self, code, tune, frequency):
        """Capacitance across the tank at a code, vtune and frequency."""
        omega = 2 * np.pi * frequency
        return (self.fixed_capacitance(tune, frequency) + self.varactor_capacitance(tune)
                + PAD_CAPACITANCE + code * unit_step(omega, self.unit))

    def frequency(self, code, tune):
        """Oscillation frequency, or nan where the tank has no LC resonance.

        With the inductor's loss in series, w^2 = 1 / (L C) - (R / L)^2. The
        units' capacitance depends on frequency, so the lowest frequency that
        solves it is found on a grid and then by bisection.
        """
        def mismatch(frequency):
            total = self.capacitance(code, tune, frequency)
            if not total > 0:
                return float("nan")
            square = 1.0 / (INDUCTANCE * total) - (SERIES_RESISTANCE / INDUCTANCE) ** 2
            if not square > 0:
                return float("nan")
            return np.sqrt(square) / (2 * np.pi) - frequency

        grid = np.arange(SOLVE_RANGE[0], SOLVE_RANGE[1], SOLVE_STEP)
        values = [mismatch(frequency) for frequency in grid]
        for index in range(len(grid) - 1):
            if values[index] > 0 >= values[index + 1]:
                return float(brentq(mismatch, grid[index], grid[index + 1], xtol=1.0))
        return float("nan")

    def tuning_slope(self, code, tune, step=0.02):
        """df/dvtune in Hz/V, by a central difference."""
        return (self.frequency(code, tune + step) - self.frequency(code, tune - step)) / (2 * step)

    def swing_slope(self, code, tune, step=0.01):
        """df/dswing in Hz/V, through the varactor's large-signal capacitance."""
        saved = self.swing
        try:
            self.swing = saved + step
            high = self.frequency(code, tune)
            self.swing = saved - step
            low = self.frequency(code, tune)
        finally:
            self.swing = saved
        return (high - low) / (2 * step)

    def tune_for(self, code, target, low=0.0, high=1.8):
        """vtune at which the code runs at the target frequency, by bisection."""
        f_low, f_high = self.frequency(code, low) - target, self.frequency(code, high) - target
        if not f_low * f_high < 0:
            raise MeasurementError(f"code {code} does not reach {target / 1e9:.3g} GHz for vtune {low} to {high} V")
        for _ in range(60):
            middle = 0.5 * (low + high)
            value = self.frequency(code, middle) - target
            if value * f_low > 0:
                low, f_low = middle, value
            else:
                high = middle
        return 0.5 * (low + high)


def sweep_flags(frequencies):
    """Flags of the exhaustive sweep at vtune 0.2 V, one a code.

    A code is flagged 'no LC mode' where the tank has no resonance, 'above the
    counter' past 127 counts, and 'above the divider' past the first trial's
    frequency plus 15 %, the margin to which the divider is sized.
    """
    if len(frequencies) != CODES:
        raise MeasurementError(f"need {CODES} frequencies, have {len(frequencies)}")
    first = frequencies[FIRST_TRIAL_CODE]
    flags = []
    for value in frequencies:
        if not np.isfinite(value):
            flags.append("no LC mode")
        elif value > COUNTER_LIMIT_HZ:
            flags.append("above the counter")
        elif np.isfinite(first) and value > DIVIDER_MARGIN * first:
            flags.append("above the divider")
        else:
            flags.append("")
    return flags


def agreement(model_hz, transistor_hz):
    """Largest error of the model against the transistors, in % of the transistors' frequency."""
    if set(model_hz) != set(transistor_hz) or not model_hz:
        raise MeasurementError(f"model codes {sorted(model_hz)} and transistor codes {sorted(transistor_hz)} differ")
    errors = {}
    for code, measured in transistor_hz.items():
        if not measured > 0 or not np.isfinite(model_hz[code]):
            raise MeasurementError(f"code {code}: model {model_hz[code]} Hz against transistors {measured} Hz")
        errors[code] = 100.0 * (model_hz[code] - measured) / measured
    return errors, max(abs(value) for value in errors.values())


def phase_noise_dbc(current_density, capacitance, swing, offset):
    """Phase noise of an LC tank from the current noise across it.

    Near resonance the tank's impedance is 1 / (2 C dw), and half of the
    noise power is phase modulation, so L(dw) = i^2 / (4 C^2 dw^2 V^2) for a
    differential peak swing V and a single-sided density i^2 in A^2/Hz.
    """
    if not current_density > 0 or not capacitance > 0 or not swing > 0 or not offset > 0:
        raise MeasurementError("phase noise needs a positive density, capacitance, swing and offset")
    omega = 2 * np.pi * offset
    return float(10 * np.log10(current_density / (4 * capacitance ** 2 * omega ** 2 * swing ** 2)))


def frequency_noise_dbc(frequency_density, offset):
    """Phase noise from a frequency-noise density S_f in Hz^2/Hz: L = S_f / (2 f^2)."""
    if not frequency_density > 0 or not offset > 0:
        raise MeasurementError("frequency noise needs a positive density and offset")
    return float(10 * np.log10(frequency_density / (2 * offset ** 2)))


def add_dbc(*values):
    """Sum of phase-noise contributions given in dBc/Hz."""
    return float(10 * np.log10(sum(10 ** (value / 10) for value in values)))


def inductor_noise(frequency, celsius):
    """Loss noise of the bench inductor across the tank: 4kT Re(1 / (R + j w L))."""
    omega = 2 * np.pi * frequency
    conductance = SERIES_RESISTANCE / (SERIES_RESISTANCE ** 2 + (omega * INDUCTANCE) ** 2)
    return thermal_density(conductance, celsius)


def thermal_density(conductance, celsius):
    """4kTG, the current noise of a conductance, in A^2/Hz."""
    return 4 * BOLTZMANN * (celsius + ZERO_CELSIUS) * conductance
