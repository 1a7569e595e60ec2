"""Noise of one NIC unit at the tank"""
import numpy as np

from .measure import MeasurementError, read_table

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
FREQUENCY = 1.95e9

# Fixture inductor
# The same values as bench_inductor in benches/fixture.spice.
HALF_INDUCTANCE = 1.5e-9
HALF_RESISTANCE = 1.715

# Device groups
# A device belongs to the first group with an instance path that it lies
# under. The tails come before the rest of the mirror, and every unit device
# that no named group takes lands in unit_other.
GROUPS = (
    ("shunt", ("xnic.xrs",)),
    ("bleeds", ("xnic.xm9", "xnic.xm10")),
    ("tails", ("xmirror.xt0p_0", "xmirror.xt0n_0")),
    ("core", ("xnic.xm1", "xnic.xm2")),
    ("diodes", ("xnic.xm3", "xnic.xm4")),
    ("followers", ("xnic.xm5", "xnic.xm6", "xnic.xm7", "xnic.xm8", "xnic.xrbp", "xnic.xrbn", "xnic.xhp", "xnic.xhn")),
    ("unit_other", ("xnic",)),
    ("mirror", ("xmirror",)),
    ("tank", ("xinductor",)),
)
UNIT_GROUPS = ("shunt", "bleeds", "tails", "core", "diodes", "followers", "unit_other", "mirror")
BENCH_GROUP = "bench"
TOTAL_TOLERANCE = 1e-3


def read_densities(path, frequency=FREQUENCY):
    """Noise densities of one frequency from a wrdata file of the noise1 plot.

    The file holds a header of vector names and one row for each frequency.
    Returns a dict of every vector's value at the frequency asked for.
    """
    header, data = read_table(path, rows=1)

    # Pick the row at the frequency
    if "frequency" not in header:
        raise MeasurementError(f"{path}: no frequency column")
    column = data[:, header.index("frequency")]
    index = np.nonzero(np.isclose(column, frequency, rtol=1e-6))[0]
    if len(index) != 1:
        raise MeasurementError(f"{path}: no single row at {frequency:.4g} Hz")
    return dict(zip(header, data[index[0]]))


def split_name(name):
    """Device and source of an output noise vector, or None for another vector.

    ngspice names a device's total onoise_DEVICE (or onoise.DEVICE) and its
    sources DEVICE_thermal, DEVICE.id and the like.
    """
    for prefix in ("onoise_", "onoise."):
        if name.startswith(prefix):
            return name[len(prefix):]
    return None


def device_totals(densities):
    """Output noise of each device, checked against onoise_spectrum.

    A vector is a device's part when another device vector plus '_' or '.'
    and a plain word gives its name. The totals must add up to the output
    noise, so a part read as a device, or a device lost, fails.
    """
    if "onoise_spectrum" not in densities or "inoise_spectrum" not in densities:
        raise MeasurementError("no onoise_spectrum or inoise_spectrum vector; run .noise with set sqrnoise")
    names = {split_name(name): value for name, value in densities.items()
             if split_name(name) and name != "onoise_spectrum"}
    if not names:
        raise MeasurementError("no device noise vectors; give .noise a points-per-summary of 1")
    negative = [name for name, value in names.items() if value < 0]
    if negative:
        raise MeasurementError(f"negative noise density from {negative[:3]}")

    # Drop the parts of each device
    totals = {}
    for name, value in names.items():
        if any(separator and "." not in word and stem in names
               for stem, separator, word in (name.rpartition("_"), name.rpartition("."))):
            continue
        totals[name] = value

    # Check the sum
    output = densities["onoise_spectrum"]
    if not output > 0:
        raise MeasurementError(f"output noise {output:.4g} V^2/Hz is not positive")
    found = sum(totals.values())
    if abs(found - output) > TOTAL_TOLERANCE * output:
        raise MeasurementError(f"device noise adds to {found:.6g} V^2/Hz, not the output's {output:.6g} V^2/Hz")
    return totals


def instance_path(device):
    """Instance path of a device name, without its letter and its model element.

    m.xnic.xm1.msky130_fd_pr__nfet_01v8 gives xnic.xm1, r.xnic.xrs.rbody gives
    xnic.xrs, and a top-level rnbias stays rnbias.
    """
    parts = device.split(".")
    if len(parts) == 1:
        return device
    if len(parts[0]) != 1 or len(parts) < 3:
        raise MeasurementError(f"device name {device} has no letter, instance and element")
    return ".".join(parts[1:-1])


def group_of(path):
    for group, prefixes in GROUPS:
        if any(path == prefix or path.startswith(prefix + ".") for prefix in prefixes):
            return group
    return BENCH_GROUP


def referred(densities):
    """Noise current of each device across the port, in A^2/Hz.

    inoise_spectrum / onoise_spectrum is 1 / |Z|^2 of the port that the
    .noise input source drives, so each device's output noise times that
    ratio is its share of the equivalent differential current.
    """
    totals = device_totals(densities)
    ratio = densities["inoise_spectrum"] / densities["onoise_spectrum"]
    if not ratio > 0:
        raise MeasurementError(f"input noise {densities['inoise_spectrum']:.4g} A^2/Hz is not positive")
    return {device: value * ratio for device, value in totals.items()}


def grouped(densities):
    """Noise current of each group across the port, in A^2/Hz."""
    groups = {group: 0.0 for group, _ in GROUPS} | {BENCH_GROUP: 0.0}
    for device, value in referred(densities).items():
        groups[group_of(instance_path(device))] += value
    return groups


def tank_loss_noise(frequency, celsius, half_inductance=HALF_INDUCTANCE, half_resistance=HALF_RESISTANCE):
    """Thermal noise current of the inductor's loss across lp and ln, 4kT Re(1/Z)."""
    if not frequency > 0 or not half_inductance > 0 or not half_resistance > 0:
        raise MeasurementError("tank noise needs a positive frequency, inductance and resistance")
    kelvin = celsius + ZERO_CELSIUS
    if not kelvin > 0:
        raise MeasurementError(f"temperature {celsius} C is below absolute zero")
    impedance = 2 * (half_resistance + 2j * np.pi * frequency * half_inductance)
    return 4 * BOLTZMANN * kelvin * (1 / impedance).real


def figures(on, off, celsius, frequency=FREQUENCY, tolerance=0.02):
    """Figures of the unit on and off against the tank's loss.

    on and off are the densities of the two runs. The tank's group must match
    4kT Re(1/Z) of the fixture inductor within tolerance in both runs, which
    checks the referral to the port.
    """
    expected = tank_loss_noise(frequency, celsius)
    result = {"expected_tank": expected}
    for state, densities in (("on", on), ("off", off)):
        groups = grouped(densities)
        tank = groups["tank"]
        if abs(tank - expected) > tolerance * expected:
            raise MeasurementError(f"unit {state}: tank noise {tank:.4g} A^2/Hz, "
                                   f"4kT Re(1/Z) gives {expected:.4g} A^2/Hz")
        unit = sum(groups[group] for group in UNIT_GROUPS)
        if not unit > 0:
            raise MeasurementError(f"unit {state}: no noise from the unit")
        result[state] = {"groups": groups, "unit": unit, "tank": tank,
                         "shares": {group: 100 * groups[group] / unit for group in UNIT_GROUPS}}
    return result
