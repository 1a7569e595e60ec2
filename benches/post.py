"""Figures from the bench waveforms"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kainic import admittance, measure, mirror, nic, noise, rules, sweep, unit  # noqa: E402
from kainic.measure import MeasurementError  # noqa: E402

MEASURE_TIME = sweep.MEASURE
ENABLE_TIME = 1.1e-9
STARTUP_TIME = 100e-9
CHIP_PERIOD = 62.5e-9
CHIP_RELEASE = 100e-9
TUNES = {"low": 0.2, "high": 1.6}
SWEEP_FOLDERS = {"low": "sweep_low", "high": "sweep_high"}

# Codes of each sweep
# The rows read only the calibrated codes and the code above them, and every
# corner calibrates at code 0, so the decks stop at code 1, and the band
# bench's deck at vtune 0.2 V, which also gives the steps, at code 2. A
# calibrated code above a deck's last code fails the bench; raise these
# counts when the band moves.
SHORT_CODES = 2
BAND_CODES = {"low": SHORT_CODES + 1, "high": SHORT_CODES}

# Inner nodes of the wave bench
# Every probe below the top's ports is named here and nowhere else. When the
# units and the tank move into another level of the top, change CORE.
CORE = "xbench.xvco.xcore"
UNIT_OF_BIT = {0: "xnic0", 1: "xnic1", 2: "xnic3", 3: "xnic7"}


def core_is_flat(netlist):
    """Whether the netlist's vco_core is a flat extraction rather than the schematic's instances."""
    lines = [line.split() for line in netlist.lower().splitlines()]
    starts = [index for index, words in enumerate(lines) if words[:2] == [".subckt", "vco_core"]]
    if len(starts) != 1:
        raise MeasurementError(f"the netlist holds {len(starts)} definitions of vco_core, not one")
    body = []
    for words in lines[starts[0] + 1:]:
        if words[:1] == [".ends"]:
            break
        body.append(words)
    else:
        raise MeasurementError("vco_core has no .ends")
    return not any(words[0].startswith("x") and words[-1] == "vco_nic" for words in body if words)


def probes(flat):
    """Probed inner nodes by role; the core's flat extraction names them with '_' for '.'."""
    join = "_" if flat else "."
    return {
        **{f"m1_drain_{bit}": f"{CORE}.{unit}{join}dp" for bit, unit in UNIT_OF_BIT.items()},
        **{f"m1_source_{bit}": f"{CORE}.s{bit}p" for bit in UNIT_OF_BIT},
        "gate_p": f"{CORE}.xtank{join}gp",
        "gate_n": f"{CORE}.xtank{join}gn",
        "tune": "xbench.vtune",
        "supply": "vdd",
    }


def run_probes():
    """Probes for the netlist of this run, which signoff names in SIGNOFF_NETLIST."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise MeasurementError("SIGNOFF_NETLIST is not set")
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    return probes(core_is_flat(text))


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def corner_value(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasurementError(f"{name} is not set")
    return float(value)


def temperature():
    return corner_value("SIGNOFF_TEMP")


def supply():
    return corner_value("SIGNOFF_VDD")


def read_sweep(path, extra=()):
    columns = measure.read_columns(path, ["time", "vd", "b3", "b2", "b1", "b0", *extra])
    code = sweep.decode([columns[name] for name in ("b3", "b2", "b1", "b0")], supply())
    return columns, code


def sweep_path(folder, tune_name):
    return Path(folder) / SWEEP_FOLDERS[tune_name] / "sweep.txt"


def startup_folder(code, tune_name):
    return f"startup_{code}_{tune_name}"


def sweep_of(folder, tune_name, count, extra=()):
    """Frequencies, stretches and columns of the code sweep at one vtune end."""
    columns, code = read_sweep(sweep_path(folder, tune_name), extra)
    frequencies, intervals = sweep.sweep_frequencies(columns["time"], columns["vd"], code, MEASURE_TIME, count)
    return frequencies, intervals, columns


def short_sweep_codes(frequencies):
    """Calibrated codes from a sweep that stops short of code 7.

    Such a sweep cannot tell a code above its last from no code at all, so a
    sweep in which no code reaches 61 counts fails.
    """
    codes, reached = rules.calibrated_codes(frequencies)
    if not reached:
        raise MeasurementError(f"no code of 0 to {max(frequencies)} reaches {rules.PASS_HZ / 1e9:.3f} GHz "
                               f"at vtune {TUNES['low']} V; this deck sweeps no further")
    return codes


def report_curve(curves):
    """Print the frequency of each swept code at each vtune end that swept it."""
    print("tuning curve")
    for code in sorted(set().union(*curves.values())):
        print(f"code {code:2d}: " + ", ".join(f"{curves[name][code] / 1e9:.4f} GHz at vtune {TUNES[name]} V"
                                         for name in curves if code in curves[name]))


def report_rising(tune_name, frequencies):
    """Print whether the frequency rises with the code; 1 if it does, else 0."""
    rises, fall = rules.rising(frequencies)
    if rises:
        print(f"vtune {TUNES[tune_name]} V: the frequency rises with the code at every swept code")
    else:
        print(f"vtune {TUNES[tune_name]} V: the frequency first falls at code {fall}, "
              f"from {frequencies[fall - 1] / 1e9:.4f} to {frequencies[fall] / 1e9:.4f} GHz")
    return rises


def report_codes(codes, reached, frequencies):
    if not reached:
        print(f"no swept code reaches 1.952 GHz; code {codes[0]}, the highest at "
              f"{frequencies[codes[0]] / 1e9:.4f} GHz, stands for the calibrated code")
    print("calibrated codes:", " ".join(str(code) for code in codes))


def band(folder):
    print("band: reading the code sweeps at vtune 0.2 V and 1.6 V")
    curves = {name: sweep_of(folder, name, BAND_CODES[name])[0] for name in TUNES}
    report_curve(curves)
    rises = report_rising("low", curves["low"])
    report_rising("high", curves["high"])
    report_codes(*rules.calibrated_codes(curves["low"]), curves["low"])
    figures = rules.band_figures(curves["low"], curves["high"])
    for name in ("fmax_ghz", "fmin_ghz", "ratio", "step_min_mhz", "step_max_mhz"):
        print(f"{name} = {figures[name]:.5g}")
    print(f"rising = {rises}")


def current(folder):
    print("current: reading the code sweeps at vtune 0.2 V and 1.6 V")
    sweeps = {name: sweep_of(folder, name, SHORT_CODES, extra=("ivdd",)) for name in TUNES}
    low = sweeps["low"][0]
    codes = short_sweep_codes(low)
    report_codes(codes, True, low)

    # Average the supply current of each calibrated code at both ends
    worst = None
    for name, (_, intervals, columns) in sweeps.items():
        for code in codes:
            start, stop = intervals[code]
            average = sweep.mean_over(columns["time"], columns["ivdd"], stop - 1e-9 - MEASURE_TIME, stop - 1e-9)
            if not average > 0:
                raise MeasurementError(f"code {code}, vtune {TUNES[name]} V: supply current {average:.4g} A is not positive")
            print(f"code {code}, vtune {TUNES[name]} V: {average * 1e3:.3f} mA")
            worst = average if worst is None else max(worst, average)
    print(f"ivdd_ma = {worst * 1e3:.4g}")


def with_code_above(codes):
    """The calibrated codes and the code above them, up to code 15."""
    return [code for code in codes + [codes[-1] + 1] if code <= 15]


def startup_codes(folder):
    """Codes that the wave bench starts from enable."""
    frequencies = sweep_of(folder, "low", SHORT_CODES)[0]
    report_curve({"low": frequencies})
    report_rising("low", frequencies)
    codes = short_sweep_codes(frequencies)
    report_codes(codes, True, frequencies)
    return with_code_above(codes)


def read_startup(path):
    """One start-up run: its columns, the code on the pins, and vtune at the tank."""
    roles = run_probes()
    names = ["time", "vd", "b3", "b2", "b1", "b0", *roles.values()]
    data = measure.read_columns(path, names)
    if data["time"][-1] < STARTUP_TIME * (1 - 1e-3):
        raise MeasurementError(f"{path}: run ends at {data['time'][-1] * 1e9:.1f} ns, not {STARTUP_TIME * 1e9:.0f} ns")
    code = sweep.decode([data[name] for name in ("b3", "b2", "b1", "b0")], supply())
    if np.any(code != code[-1]):
        raise MeasurementError(f"{path}: the code changes during the run")
    columns = {"time": data["time"], "vd": data["vd"]} | {role: data[node] for role, node in roles.items()}
    return columns, int(code[-1]), round(float(np.mean(columns["tune"])), 1)


def wave(folder):
    print("wave: reading the start-up runs")
    codes = short_sweep_codes(sweep_of(folder, "low", SHORT_CODES)[0])
    above = codes[-1] + 1
    expected = {(code, tune) for code in with_code_above(codes) for tune in TUNES.values()}

    # Read every start-up run
    runs = {}
    for path in sorted(Path(folder).glob("startup_*/startup.txt")):
        columns, code, tune = read_startup(path)
        if (code, tune) in runs:
            raise MeasurementError(f"two runs at code {code}, vtune {tune} V")
        runs[(code, tune)] = columns
    if set(runs) != expected:
        raise MeasurementError(f"runs at {sorted(runs)}, the calibration rule asks for {sorted(expected)}")

    # Measure each run
    swings, harmonics, starts, oxides, m1_margins, tail_margins = [], [], [], [], [], []
    for (code, tune), data in sorted(runs.items()):
        t, vd = data["time"], data["vd"]
        stop = t[-1]
        start = stop - MEASURE_TIME
        f0 = measure.frequency(t, vd, start, stop)
        swing = measure.swing(t, vd, start, stop, f0)
        hd3 = measure.hd3_dbc(t, vd, start, stop, f0)
        # Take the run length for a swing that has not settled
        # It is a lower bound of t90 and fails the row, where no figure would
        # leave swing and hd3 unmeasured too.
        try:
            settled = measure.settle_time(t, vd, ENABLE_TIME, stop, f0)
        except measure.NotSettledError:
            settled = stop - ENABLE_TIME
            print(f"code {code}, vtune {tune} V: swing still growing at {stop * 1e9:.0f} ns, "
                  f"t90 taken as the run length, a lower bound")
        oxide = max(measure.largest_oxide_voltage(t, data[gate], data["supply"], data["tune"], start, stop)
                    for gate in ("gate_p", "gate_n"))
        print(f"code {code:2d}, vtune {tune} V: {f0 / 1e9:.4f} GHz, swing {swing * 1e3:.0f} mV, "
              f"hd3 {hd3:.1f} dBc, t90 {settled * 1e9:.1f} ns, varactor oxide {oxide:.3f} V")
        swings.append(swing)
        harmonics.append(hd3)
        starts.append(settled)
        oxides.append(oxide)

        # Report the smallest device voltages above the calibrated code
        if code == above:
            keep = t >= start
            for bit in (bit for bit in range(4) if code >> bit & 1):
                source = data[f"m1_source_{bit}"][keep]
                m1 = float(np.min(data[f"m1_drain_{bit}"][keep] - source))
                tail = float(np.min(source))
                print(f"code {code}, vtune {tune} V, bit {bit}: smallest drain-source voltage "
                      f"of M1 {m1:.3f} V, of its tail {tail:.3f} V")
                m1_margins.append(m1)
                tail_margins.append(tail)
    print(f"swing_mv = {min(swings) * 1e3:.4g}")
    print(f"hd3_dbc = {max(harmonics):.4g}")
    print(f"t90_ns = {max(starts) * 1e9:.4g}")
    print(f"varactor_oxide_v = {max(oxides):.4g}")
    if m1_margins:
        print(f"m1_vds_v = {min(m1_margins):.4g}")
        print(f"tail_vds_v = {min(tail_margins):.4g}")


def chip(folder):
    print("chip: reading the whole-circuit run")
    names = [f"count_{bit}" for bit in range(6, -1, -1)]
    columns, code = read_sweep(folder / "chip.txt", extra=("busy_level", "err_level", *names))
    t, vdd = columns["time"], supply()

    # Find the first trial and its decision
    # The code is 0 from enable until the first trial sets code 7 after reset
    # release; the first change of code after that trial is the decision.
    waiting = (t > ENABLE_TIME) & (t < CHIP_RELEASE)
    if not np.any(waiting) or np.any(code[waiting] != 0):
        raise MeasurementError("the code is not 0 between enable and reset release")
    trial = np.nonzero((t > CHIP_RELEASE) & (code == rules.FIRST_TRIAL_CODE))[0]
    if len(trial) == 0:
        raise MeasurementError(f"the first trial, code {rules.FIRST_TRIAL_CODE}, never started after reset release")
    started = t[trial[0]]
    moved = np.nonzero((t > started) & (code != rules.FIRST_TRIAL_CODE))[0]
    if len(moved) == 0:
        raise MeasurementError("no decision before the run ended")
    decided = t[moved[0]]
    print(f"first trial from {started * 1e9:.1f} ns, {(started - CHIP_RELEASE) / CHIP_PERIOD:.2f} reference cycles "
          f"after reset release, for {(decided - started) / CHIP_PERIOD:.2f} cycles")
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


def nic_off(folder):
    print("nic_off: reading the unit switched off at 1.95 GHz")
    columns = measure.read_columns(folder / "nic_off.txt", ["frequency", "c_off", "g_off"])
    capacitance, conductance = nic.off_capacitance(columns)
    print(f"conductance across the tank {conductance * 1e6:.2f} uS")
    print(f"c_off_ff = {capacitance * 1e15:.4g}")


def mirror_dc(folder):
    print("mirror_dc: reading the tail currents with every bit on")
    columns = measure.read_columns(folder / "mirror_dc.txt", ["level", *mirror.NAMES])
    currents = mirror.tail_currents(columns)
    for name, value in currents.items():
        print(f"{name}: {value * 1e3:.4f} mA at {mirror.LEVEL} V")
    for name, value in mirror.weighting(currents).items():
        print(f"{name} = {value:.5g}")


def pair_ac(folder):
    print(f"pair_ac: reading the pair at its bias, across the tank at {admittance.FREQUENCY / 1e9:.2f} GHz")
    columns = measure.read_columns(folder / "pair_ac.txt", ["frequency", "c_pair", "g_pair"])
    capacitance, conductance = admittance.across_tank(columns, "c_pair", "g_pair")
    print(f"conductance across the tank {conductance * 1e3:.3f} mS")
    print(f"c_pair_ff = {capacitance * 1e15:.4g}")
    print(f"g_negative_ms = {-conductance * 1e3:.4g}")


def tank_ac(folder):
    print(f"tank_ac: reading the tank at vtune 0.2 V and 1.6 V, {admittance.FREQUENCY / 1e9:.2f} GHz")
    figures = {}
    for end, tune in (("low", 0.2), ("high", 1.6)):
        columns = measure.read_columns(folder / f"tank_{end}.txt", ["frequency", "c_tank", "g_tank"])
        capacitance, conductance = admittance.across_tank(columns, "c_tank", "g_tank")
        quality = 2 * np.pi * admittance.FREQUENCY * capacitance / conductance if conductance > 0 else float("inf")
        print(f"vtune {tune} V: {capacitance * 1e12:.4f} pF, {conductance * 1e6:.2f} uS, Q {quality:.0f}")
        figures[end] = capacitance
    print(f"ratio of the two ends {figures['high'] / figures['low']:.4f}")
    print(f"c_low_pf = {figures['low'] * 1e12:.4g}")
    print(f"c_high_pf = {figures['high'] * 1e12:.4g}")


def core_c(folder):
    print("core_c: reading the core's capacitance at code 0, 1.95 GHz")
    figures = {}
    for name, tune in (("top", "0.2"), ("bottom", "1.6")):
        columns = measure.read_columns(folder / f"core_c_{name}.txt", ["frequency", f"c_{name}", f"g_{name}"])
        capacitance, conductance = admittance.across_tank(columns, f"c_{name}", f"g_{name}", at=1.95e9)
        print(f"vtune {tune} V: {capacitance * 1e12:.4f} pF, {conductance * 1e3:.2f} mS with the pair on nbias")
        figures[name] = capacitance
    print(f"small-signal ratio sqrt(C at 1.6 V / C at 0.2 V) {np.sqrt(figures['bottom'] / figures['top']):.4f}")
    print(f"c_top_pf = {figures['top'] * 1e12:.5g}")
    print(f"c_bottom_pf = {figures['bottom'] * 1e12:.5g}")


def nic_unit(folder):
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

    # Follow the unit after it is switched on
    # The oscillator sees the unit while its bias still settles, so these
    # figures, not the settled ones, predict a code step.
    print(f"nic_unit: reading the switch-on runs at {unit.SWITCH_MILLIVOLTS} mV")
    for megahertz in unit.FREQUENCIES_MHZ:
        switched = measure.read_columns(folder / unit.switch_file_name(megahertz), unit.COLUMNS)
        settling = unit.switch_on(switched, runs[(0, megahertz, unit.SWITCH_MILLIVOLTS)], megahertz)
        for delay, item in settling.items():
            print(f"{megahertz} MHz, {delay:g} ns after switch-on: on {item['c_on_ff']:.1f} fF, "
                  f"step {item['step_ff']:.1f} fF, G on {item['g_on_ms']:.3f} mS")
            suffix = f"{megahertz}mhz_{unit.delay_label(delay)}ns"
            for name in ("step_ff", "g_on_ms"):
                print(f"switch_{name}_{suffix} = {item[name]:.4g}")


def nic_noise(folder):
    print(f"nic_noise: reading the .noise runs of one unit on and off at {noise.FREQUENCY / 1e9:.2f} GHz")
    runs = {state: noise.read_densities(folder / f"nic_noise_{number}.txt")
            for state, number in (("on", 1), ("off", 0))}
    celsius = temperature()
    result = noise.figures(runs["on"], runs["off"], celsius)
    tank = result["on"]["tank"]
    print(f"tank loss: {tank:.4g} A^2/Hz ({tank ** 0.5 * 1e12:.3f} pA/rtHz), "
          f"4kT Re(1/Z) of the fixture inductor at {celsius:g} C gives {result['expected_tank']:.4g} A^2/Hz")

    # Print each group against the unit and the tank
    for state in ("on", "off"):
        item = result[state]
        print(f"unit {state}: {item['unit']:.4g} A^2/Hz ({item['unit'] ** 0.5 * 1e12:.3f} pA/rtHz), "
              f"{100 * item['unit'] / tank:.2f} % of the tank loss ({item['unit'] / tank:.3g} times)")
        for group in noise.UNIT_GROUPS:
            density = item["groups"][group]
            print(f"  {group:10s} {density:10.4g} A^2/Hz  {item['shares'][group]:6.2f} % of the unit  "
                  f"{100 * density / tank:8.3f} % of the tank loss")
        print(f"  {noise.BENCH_GROUP:10s} {item['groups'][noise.BENCH_GROUP]:10.4g} A^2/Hz, bench parts")

    # Print the figures
    print(f"tank_loss_pa = {tank ** 0.5 * 1e12:.4g}")
    for state in ("on", "off"):
        item = result[state]
        print(f"unit_{state}_pa = {item['unit'] ** 0.5 * 1e12:.4g}")
        print(f"unit_{state}_over_tank_pct = {100 * item['unit'] / tank:.4g}")
        print(f"shunt_{state}_over_tank_pct = {100 * item['groups']['shunt'] / tank:.4g}")
        for group in noise.UNIT_GROUPS:
            print(f"share_{state}_{group}_pct = {round(item['shares'][group], 3):.4g}")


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


BENCHES = {"band": band, "current": current, "wave": wave, "chip": chip, "nic_ac": nic_ac, "nic_off": nic_off,
           "core_c": core_c,
           "mirror_dc": mirror_dc, "nic_unit": nic_unit, "nic_noise": nic_noise, "alc": alc, "pair_ac": pair_ac,
           "tank_ac": tank_ac}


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
