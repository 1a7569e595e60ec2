"""Calibration rule of the search logic, applied to measured frequencies"""
from .measure import MeasurementError

REFERENCE_HZ = 16e6
WINDOW_CYCLES = 8
DIVIDE = 16
PASS_COUNT = 61
DEAD_COUNT = 48
BAND_TOP_HZ = 1.92e9
FIRST_TRIAL_CODE = 7

# One count of the window is 32 MHz at the VCO
COUNT_HZ = REFERENCE_HZ * DIVIDE / WINDOW_CYCLES
PASS_HZ = PASS_COUNT * COUNT_HZ


def _checked(frequencies):
    """A sweep of codes 0 to N, each with a positive frequency."""
    codes = sorted(frequencies)
    if len(codes) < 2 or codes != list(range(len(codes))):
        raise MeasurementError(f"need frequencies of codes 0 to N without a gap, have {codes}")
    for code, value in frequencies.items():
        if not value > 0:
            raise MeasurementError(f"code {code} has frequency {value}")
    return frequencies


def calibrated_codes(frequencies):
    """Codes the search may return, given frequencies at vtune 0.2 V.

    frequencies maps each swept code, 0 to N, to its frequency. c_hi is the
    smallest code at or above 61 counts, and c_lo is the code below it when
    that code is still above the band top, since one count of quantisation
    lets the logic pass it. When no swept code reaches 61 counts, the code of
    the highest frequency stands alone and reached is False.
    """
    _checked(frequencies)
    swept = sorted(frequencies)
    passing = [code for code in swept if frequencies[code] >= PASS_HZ]
    if not passing:
        best = max(swept, key=lambda code: frequencies[code])
        return [best], False
    high = passing[0]
    codes = [high]
    if high >= 1 and frequencies[high - 1] > BAND_TOP_HZ:
        codes.insert(0, high - 1)
    return codes, True


def steps_mhz(frequencies, code):
    """NIC steps per LSB between code and each swept neighbour, in MHz.

    A step is signed in the direction of a rising code, so a code that lowers
    the frequency gives a negative step.
    """
    _checked(frequencies)
    if code not in frequencies:
        raise MeasurementError(f"code {code} is not in the sweep of codes 0 to {max(frequencies)}")
    steps = []
    if code - 1 in frequencies:
        steps.append((frequencies[code] - frequencies[code - 1]) / 1e6)
    if code + 1 in frequencies:
        steps.append((frequencies[code + 1] - frequencies[code]) / 1e6)
    return steps


def rising(frequencies):
    """Whether the frequency rises with the code over the whole sweep.

    Returns (1, None) for a sweep that rises at every code, else (0, code)
    with the first code whose frequency lies below that of the code before.
    """
    _checked(frequencies)
    for code in sorted(frequencies)[1:]:
        if frequencies[code] < frequencies[code - 1]:
            return 0, code
    return 1, None


def band_figures(low_tune, high_tune):
    """Band rows, each the worse over the calibrated codes.

    low_tune and high_tune map code to frequency at vtune 0.2 V and 1.6 V.
    The step above c_hi is part of the rows, so c_hi + 1 must be swept.
    """
    codes, reached = calibrated_codes(low_tune)
    last = max(low_tune)
    if reached and codes[-1] + 1 > last:
        raise MeasurementError(f"c_hi is code {codes[-1]}, and code {codes[-1] + 1} above it "
                               f"is outside the sweep of codes 0 to {last}")
    for code in codes:
        if code not in high_tune or not high_tune[code] > 0:
            raise MeasurementError(f"no frequency at vtune 1.6 V for code {code}")
    steps = [step for code in codes for step in steps_mhz(low_tune, code)]
    return {
        "codes": codes,
        "reached": reached,
        "fmax_ghz": min(low_tune[code] for code in codes) / 1e9,
        "fmin_ghz": max(high_tune[code] for code in codes) / 1e9,
        "ratio": min(low_tune[code] / high_tune[code] for code in codes),
        "step_min_mhz": min(steps),
        "step_max_mhz": max(steps),
    }


def expected_count(frequency_hz):
    """Counts of fdiv in one window for a VCO frequency."""
    return frequency_hz / COUNT_HZ


def first_decision(count, code_after, err, tank_hz):
    """Judge the logic's first trial (code 7) against the tank frequency.

    The decision is correct only when err is low, the count lies within one
    of the tank frequency over 32 MHz, and the next code is the one that the
    search takes after that count: 3 on a pass and 11 on a fail. A count
    within one of the pass threshold may go either way.
    """
    expected = expected_count(tank_hz)
    count_error = abs(count - expected)
    if code_after not in (3, 11):
        return 0, count_error
    passed = code_after == 3
    if abs(expected - PASS_COUNT) < 1.0:
        right_way = True
    else:
        right_way = passed == (expected >= PASS_COUNT)
    correct = (not err) and count_error <= 1.0 and right_way and expected >= DEAD_COUNT
    return int(correct), count_error
