"""Figures from the bench waveforms"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kainic import measure, nic, rules, sweep  # noqa: E402
from kainic.measure import MeasurementError  # noqa: E402

MEASURE_TIME = 20e-9
ENABLE_TIME = 1.1e-9
CHIP_PERIOD = 62.5e-9
SWEEP_LINE = re.compile(r"^sweep code (\S+) frequency (\S+)\s*$", re.MULTILINE)
CHIP_RELEASE = 100e-9


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasurementError("SIGNOFF_VDD is not set")
    return float(value)


def read_sweep(path, extra=()):
    columns = measure.read_columns(path, ["time", "vd", "b3", "b2", "b1", "b0", *extra])
    code = sweep.decode([columns[name] for name in ("b3", "b2", "b1", "b0")], supply())
    return columns, code


def report_codes(label, frequencies):
    for code in range(16):
        print(f"{label} code {code:2d}: {frequencies[code] / 1e9:.4f} GHz")


def band(folder):
    print("band: reading the sweeps at vtune 0.2 V and 1.6 V")
    tunes = {}
    for name in ("low", "high"):
        columns, code = read_sweep(folder / f"band_{name}.txt")
        tunes[name], _ = sweep.sweep_frequencies(columns["time"], columns["vd"], code, MEASURE_TIME)
        report_codes(f"vtune {'0.2' if name == 'low' else '1.6'} V,", tunes[name])
    figures = rules.band_figures(tunes["low"], tunes["high"])
    if not figures["reached"]:
        print("no code reaches 1.952 GHz; the highest frequency stands for fmax")
    print("calibrated codes:", " ".join(str(code) for code in figures["codes"]))
    for name in ("fmax_ghz", "fmin_ghz", "ratio", "step_min_mhz", "step_max_mhz"):
        print(f"{name} = {figures[name]:.5g}")


def current(folder):
    print("current: reading the sweep at vtune 0.2 V")
    columns, code = read_sweep(folder / "current_low.txt", extra=("ivdd",))
    frequencies, intervals = sweep.sweep_frequencies(columns["time"], columns["vd"], code, MEASURE_TIME)
    report_codes("vtune 0.2 V,", frequencies)
    codes, reached = rules.calibrated_codes(frequencies)
    if not reached:
        print("no code reaches 1.952 GHz; the code of the highest frequency stands")
    worst = 0.0
    for value in codes:
        start, stop = intervals[value]
        average = sweep.mean_over(columns["time"], columns["ivdd"], stop - 1e-9 - MEASURE_TIME, stop - 1e-9)
        print(f"code {value}: {average * 1e3:.3f} mA")
        worst = max(worst, average)
    print(f"ivdd_ma = {worst * 1e3:.4g}")


def deck_frequencies(log_path):
    """Sweep frequencies that the deck printed as it picked its codes."""
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {log_path}: {error}") from error
    found = {}
    for match in SWEEP_LINE.finditer(text):
        try:
            found[int(match.group(1))] = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"{log_path}: garbled sweep line {match.group(0)!r}") from error
    if sorted(found) != list(range(16)):
        raise MeasurementError(f"{log_path}: sweep frequencies for codes {sorted(found)}, need 0 to 15")
    return found


def wave(folder):
    print("wave: reading the sweep and the start-up runs")
    columns, code = read_sweep(folder / "wave_sweep.txt")
    frequencies, _ = sweep.sweep_frequencies(columns["time"], columns["vd"], code, MEASURE_TIME)

    # Check the deck's own sweep against this one, then judge its choice
    printed = deck_frequencies(folder / "run.log")
    for value in range(16):
        if abs(printed[value] / frequencies[value] - 1) > 0.005:
            raise MeasurementError(f"code {value}: deck measured {printed[value]:.5g} Hz, post {frequencies[value]:.5g} Hz")
    codes, _ = rules.calibrated_codes(printed)
    expected = {(value, tune) for value in codes + [codes[-1] + 1] if value <= 15 for tune in (0.2, 1.6)}

    # Read every start-up run
    names = ["time", "vd", "codev", "tunev"] + [f"m1_{bit}" for bit in range(4)] + [f"tail_{bit}" for bit in range(4)]
    runs = {}
    for path in sorted(folder.glob("wave_run_*.txt")):
        data = measure.read_columns(path, names)
        key = (int(round(data["codev"][0])), round(float(data["tunev"][0]), 2))
        runs[key] = data
    if set(runs) != expected:
        raise MeasurementError(f"deck ran {sorted(runs)}, the calibration rule asks for {sorted(expected)}")

    # Measure each run
    swings, harmonics, starts = [], [], []
    for (value, tune), data in sorted(runs.items()):
        t, vd = data["time"], data["vd"]
        stop = t[-1]
        f0 = measure.frequency(t, vd, stop - MEASURE_TIME, stop)
        swing = measure.swing(t, vd, stop - MEASURE_TIME, stop, f0)
        hd3 = measure.hd3_dbc(t, vd, stop - MEASURE_TIME, stop, f0)
        # Take the run length for a swing that has not settled
        # It is a lower bound of t90 and fails the row, where no figure would
        # leave swing and hd3 unmeasured too.
        try:
            start = measure.settle_time(t, vd, ENABLE_TIME, stop, f0)
        except measure.NotSettledError:
            start = stop - ENABLE_TIME
            print(f"code {value}, vtune {tune} V: swing still growing at {stop * 1e9:.0f} ns, "
                  f"t90 taken as the run length, a lower bound")
        print(f"code {value:2d}, vtune {tune} V: {f0 / 1e9:.4f} GHz, swing {swing * 1e3:.0f} mV, "
              f"hd3 {hd3:.1f} dBc, t90 {start * 1e9:.1f} ns")
        swings.append(swing)
        harmonics.append(hd3)
        starts.append(start)

        # Report the smallest device voltages above the calibrated code
        if value == codes[-1] + 1:
            bit = value.bit_length() - 1
            keep = t >= stop - MEASURE_TIME
            print(f"code {value}, vtune {tune} V: smallest drain-source voltage of M1 "
                  f"{np.min(data[f'm1_{bit}'][keep]):.3f} V, of its tail {np.min(data[f'tail_{bit}'][keep]):.3f} V")
    print(f"swing_mv = {min(swings) * 1e3:.4g}")
    print(f"hd3_dbc = {max(harmonics):.4g}")
    print(f"t90_ns = {max(starts) * 1e9:.4g}")


def chip(folder):
    print("chip: reading the whole-circuit run")
    names = [f"count_{bit}" for bit in range(6, -1, -1)]
    columns, code = read_sweep(folder / "chip.txt", extra=("busy_level", "err_level", *names))
    t, vdd = columns["time"], supply()

    # Find the first decision
    # Reset holds the first trial's code 7; the first change of code after
    # the window is the decision.
    settled = t > CHIP_RELEASE + 2 * CHIP_PERIOD
    if not np.any(code[settled] == 7):
        raise MeasurementError("code 7 never held after reset release")
    moved = np.nonzero(settled & (code != 7))[0]
    if len(moved) == 0:
        raise MeasurementError("no decision before the run ended")
    decided = t[moved[0]]
    after = np.nonzero(t >= decided + 5e-9)[0]
    if len(after) == 0:
        raise MeasurementError("run ends too soon after the decision")
    sample = after[0]
    count = int(sum((columns[name][sample] > vdd / 2) << (6 - index) for index, name in enumerate(names)))
    err = int(columns["err_level"][sample] > vdd / 2)
    code_after = int(code[sample])

    # Measure the tank over the count window
    tank = measure.frequency(t, columns["vd"], decided - 9 * CHIP_PERIOD, decided - CHIP_PERIOD)
    correct, count_error = rules.first_decision(count, code_after, err, tank)
    print(f"decision at {decided * 1e9:.1f} ns: count {count}, next code {code_after}, err {err}")
    print(f"tank {tank / 1e9:.4f} GHz, {rules.expected_count(tank):.2f} counts expected")
    print(f"decision_ok = {correct}")
    print(f"count_err = {count_error:.3f}")


def nic_ac(folder):
    print("nic_ac: reading the admittance of codes 0 to 15")
    curves = {}
    for code in range(16):
        columns = measure.read_columns(folder / f"nic_{code}.txt", ["frequency", "g", "b"])
        curves[code] = (columns["frequency"], columns["g"], columns["b"])
    worst, worst_code, lowest_real = nic.flatness(curves)
    for code in range(1, 16):
        low = nic.cancellation(curves, code, nic.LOW_HZ)
        print(f"code {code:2d}: cancellation {low * 1e15:.1f} fF at {nic.LOW_HZ / 1e6:.0f} MHz")
    print(f"worst code {worst_code}, lowest Re(Y_k - Y_0) at 1.9 GHz {lowest_real * 1e3:.2f} mS")
    print(f"flat_pct = {worst:.4g}")


def nic_unit(folder):
    from kainic import unit

    print("nic_unit: reading the runs of one unit on and off")
    runs = {}
    for state in (1, 0):
        for megahertz in unit.FREQUENCIES_MHZ:
            for millivolts in unit.AMPLITUDES_MV:
                path = folder / unit.file_name(state, megahertz, millivolts)
                runs[(state, megahertz, millivolts)] = measure.read_columns(path, unit.COLUMNS)
    points, headline = unit.figures(runs)
    for (megahertz, millivolts), item in sorted(points.items()):
        suffix = f"{megahertz}mhz_{millivolts}mv"
        print(f"{megahertz} MHz, {millivolts} mV: on {item['c_on_ff']:.1f} fF, off {item['c_off_ff']:.1f} fF, "
              f"G on {item['g_on_ms']:.3f} mS, smallest Vds of M1 {item['vds_m1_v']:.3f} V "
              f"and of its tail {item['vds_tail_v']:.3f} V, {item['current_ma']:.2f} mA, "
              f"tail {item['tail_ma']:.2f} mA, smallest diode current {item['diode_min_ma']:.2f} mA")
        for name in ("step_ff", "c_on_ff", "c_off_ff", "g_on_ms"):
            print(f"{name}_{suffix} = {item[name]:.4g}")
    for name, value in headline.items():
        print(f"{name} = {value:.4g}")



def alc(folder):
    # Import here, since the function shares the module's name
    from kainic import alc as loop

    print("alc: reading the code step and the vtune step")
    figures = {}
    for step, ends in (("code", ("code0", "code7")), ("tune", ("tune_low", "tune_high"))):
        columns = measure.read_columns(folder / f"alc_{step}.txt", ["time", "vd", "control", "gate"])
        t, vd = columns["time"], columns["vd"]
        t_step = loop.step_time(t, columns["control"])

        # Measure the settled swing before and after the step
        windows = ((t_step - MEASURE_TIME, t_step), (t[-1] - MEASURE_TIME, t[-1]))
        for end, (start, stop) in zip(ends, windows):
            f0 = measure.frequency(t, vd, start, stop)
            swing = measure.swing(t, vd, start, stop, f0)
            gate = sweep.mean_over(t, columns["gate"], start, stop)
            print(f"{step} step, {end}: {f0 / 1e9:.4f} GHz, swing {swing * 1e3:.1f} mV, gate {gate:.3f} V")
            figures[f"swing_{end}_mv"] = swing * 1e3

        # Measure the envelope's response
        response = loop.step_response(t, vd, t_step)
        print(f"{step} step at {t_step * 1e9:.1f} ns: final envelope {response['swing'] * 1e3:.1f} mV, "
              f"undershoot {response['undershoot_pct']:.1f} %")
        if not response["settled"]:
            print(f"{step} step: envelope not settled at the end of the run, so the settling is the run length "
                  f"after the step, a lower bound, and the excursions are taken against the swing before the step")
        figures[f"overshoot_{step}_pct"] = response["overshoot_pct"]
        figures[f"settle_{step}_ns"] = response["settle_s"] * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


BENCHES = {"band": band, "current": current, "wave": wave, "chip": chip, "nic_ac": nic_ac,
           "nic_unit": nic_unit, "alc": alc}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](run_folder())
    except MeasurementError as error:
        print(f"post {arguments[0]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
