"""Model and search benches"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import drive  # noqa: E402
import post  # noqa: E402
from kainic import measure, model, rules, search, sweep, unit  # noqa: E402
from kainic.measure import MeasurementError  # noqa: E402

# Block decks
# The model's C-V table spans the tuning range and the gate swing on either
# side of it. The search needs vtune 0.2 V alone, so its table is shorter.
MODEL_TUNES_MV = {"tank": list(range(-300, 2101, 100)), "top": [200, 900, 1600]}
SEARCH_TUNES_MV = {"tank": list(range(-200, 601, 100)), "top": [200]}
AMPLITUDES_MV = (400, 500)
LOOP_AMPLITUDES_MV = (350, 450, 550)
DRIVE_HZ = 1.8e9
LOOP_WINDOW = (30e-9, 40e-9)

# Fit band of the unit
# Above about 2.5 GHz the unit's follower turns it inductive, which a single
# lag does not follow; the codes that the search visits run below that.
FIT_BAND = (0.1e9, 2.4e9)

# Transistor runs at mid-tune
# Codes 0 to 7 are the range that the search visits at a corner that
# calibrates in 0 to 3, and that the divider is sized for.
AGREEMENT_CODES = (0, 1, 3, 5, 7)
AGREEMENT_TUNE = 0.9
TYPICAL = "tt"

# Phase noise
UNITS = 15
NOISE_OFFSET = 1e6
NOISE_CARRIER = 1.8e9


def mv_list(values):
    return "( " + " ".join(str(value) for value in values) + " )"


def block_decks(folder, tunes):
    """The decks whose figures the model takes, one folder each."""
    header, netlist = drive.environment("SIGNOFF_HEADER"), drive.environment("SIGNOFF_NETLIST")
    fixture = ROOT / "benches/fixture.spice"
    corner = os.environ.get("SIGNOFF_CORNER", "")
    return [
        drive.Deck(folder / "model_tank", f"varactor branch against vtune, {corner}", [header, netlist], {},
                   "benches/model_tank.sp", f"set tunes = {mv_list(tunes['tank'])}"),
        drive.Deck(folder / "model_top", f"whole VCO across the tank at code 0, {corner}",
                   [header, netlist, ROOT / "cells/kainic_vco.spice", fixture], {},
                   "benches/model_top.sp", f"set tunes = {mv_list(tunes['top'])}"),
        drive.Deck(folder / "model_unit", f"one NIC unit on and off, {corner}", [header, netlist, fixture], {},
                   "benches/model_unit.sp", f"set amplitudes = {mv_list(AMPLITUDES_MV)}"),
        drive.Deck(folder / "model_loop", f"amplitude loop against a driven tank, {corner}",
                   [header, netlist, fixture], {}, "benches/model_loop.sp",
                   f"set amplitudes = {mv_list(LOOP_AMPLITUDES_MV)}"),
    ]


def code_sources(codes):
    """Sources that hold each code for one dwell after the warm-up at code 0."""
    edge = 0.2e-9
    times = [sweep.WARMUP + index * sweep.DWELL for index in range(len(codes))]
    lines = ["* Code steps of the model's transistor runs",
             "ven en_b 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)"]
    for bit in range(4):
        points = ["0 {vdd}"]
        level = 1
        for start, code in zip(times, codes):
            wanted = 1 - ((code >> bit) & 1)
            if wanted != level:
                points.append(f"{start:.6g} {{vdd * {level}}} {start + edge:.6g} {{vdd * {wanted}}}")
                level = wanted
        lines.append(f"vd{bit} d{bit}_b 0 pwl(" + " ".join(points) + ")")
    return "\n".join(lines) + "\n"


def steps_deck(folder, codes, tune):
    """The whole VCO on transistors, stepping through the codes at one vtune."""
    deck_folder = folder / "model_steps"
    deck_folder.mkdir(parents=True, exist_ok=True)
    sources = deck_folder / "code_steps.spice"
    sources.write_text(code_sources(codes))
    parameters = {"tune": tune, "warmup": sweep.WARMUP, "dwell": sweep.DWELL, "stop": sweep.stop_time(len(codes))}
    title = f"codes {' '.join(str(code) for code in codes)} at vtune {tune} V, {os.environ.get('SIGNOFF_CORNER', '')}"
    return drive.Deck(deck_folder, title, drive.common_includes() + [sources], parameters, "benches/band.sp")


def read_steps(folder, codes):
    """Frequency of each code of the transistor runs."""
    columns, code = post.read_sweep(Path(folder) / "model_steps/sweep.txt")
    return sweep.step_frequencies(columns["time"], columns["vd"], code, codes, sweep.MEASURE)[0]


def read_tank(folder, tunes):
    """The varactor branch's C-V table and gate ratio."""
    rows = []
    for tune in tunes:
        header, data = measure.read_table(Path(folder) / f"model_tank/tank_{tune}.txt", rows=1)
        if header != ["frequency", "c_branch", "g_branch", "ratio"]:
            raise MeasurementError(f"tank_{tune}.txt: header {header}")
        rows.append(data[0, 1:])
    rows = np.array(rows)
    if np.any(rows[:, 0] <= 0) or np.any(rows[:, 2] <= 0) or np.any(rows[:, 2] > 1):
        raise MeasurementError("the varactor branch has a capacitance or gate ratio out of range")
    return {"vtune": np.array(tunes) / 1000, "capacitance": rows[:, 0], "conductance": rows[:, 1],
            "ratio": rows[:, 2]}


def read_top(folder, tank, tunes):
    """The fixed capacitance: the whole VCO at code 0 less the varactor branch."""
    table, frequencies = [], None
    for tune in tunes:
        header, data = measure.read_table(Path(folder) / f"model_top/top_{tune}.txt")
        if header != ["frequency", "g", "b"]:
            raise MeasurementError(f"top_{tune}.txt: header {header}")
        if frequencies is None:
            frequencies = data[:, 0]
        elif not np.allclose(frequencies, data[:, 0]):
            raise MeasurementError(f"top_{tune}.txt: another frequency grid")
        branch = np.interp(tune / 1000, tank["vtune"], tank["capacitance"])
        table.append(data[:, 2] / (2 * np.pi * data[:, 0]) - branch)
    return {"vtune": np.array(tunes) / 1000, "frequency": frequencies, "capacitance": np.array(table)}


def read_unit(folder, swing):
    """The unit's NIC parameters, its off capacitance and its compression at the swing."""
    runs = {}
    for state in (1, 0):
        header, data = measure.read_table(Path(folder) / f"model_unit/unit_ac_{state}.txt")
        if header != ["frequency", "g", "b"]:
            raise MeasurementError(f"unit_ac_{state}.txt: header {header}")
        runs[state] = (data[:, 0], data[:, 1] + 1j * data[:, 2])
    frequency, on = runs[1]
    _, off = runs[0]
    keep = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    fitted = model.fit_unit(frequency[keep], on[keep])
    omega = 2 * np.pi * DRIVE_HZ
    fitted["c_off"] = float(np.interp(DRIVE_HZ, frequency, off.imag) / omega)
    fitted["compression"] = 1.0
    small = model.unit_step(omega, fitted)

    # Compare the large-signal step with the small-signal one
    steps = []
    for amplitude in AMPLITUDES_MV:
        values = {}
        for state in (1, 0):
            run = measure.read_columns(Path(folder) / f"model_unit/unit_tran_{state}_{amplitude}.txt",
                                       ["time", "v(lp)", "v(ln)", "current_p", "current_n"])
            values[state] = unit.capacitance(unit.run_admittance(run, DRIVE_HZ), DRIVE_HZ)
        steps.append(values[1] - values[0])
    # Take the ratio at the loop's swing, on the line through both amplitudes
    ratios = np.array(steps) / small
    low, high = AMPLITUDES_MV
    fitted["compression"] = float(ratios[0] + (ratios[1] - ratios[0]) * (swing * 1e3 - low) / (high - low))
    fitted["large_steps"] = dict(zip(AMPLITUDES_MV, steps))
    fitted["small_step"] = small
    return fitted


def read_loop(folder):
    """The loop's swing: where the peak detector meets its replica."""
    balance, tails = [], []
    for amplitude in LOOP_AMPLITUDES_MV:
        columns = measure.read_columns(Path(folder) / f"model_loop/loop_{amplitude}.txt",
                                       ["time", "peak", "replica", "tail"])
        if columns["time"][-1] < LOOP_WINDOW[1] * (1 - 1e-3):
            raise MeasurementError(f"loop_{amplitude}.txt ends before {LOOP_WINDOW[1] * 1e9:.0f} ns")
        t = columns["time"]
        balance.append(sweep.mean_over(t, columns["peak"] - columns["replica"], *LOOP_WINDOW))
        tails.append(sweep.mean_over(t, columns["tail"], *LOOP_WINDOW))
    balance = np.array(balance)
    amplitudes = np.array(LOOP_AMPLITUDES_MV) / 1000
    if np.any(np.diff(balance) <= 0):
        raise MeasurementError(f"the detector does not rise with the swing: {np.round(balance * 1e3, 1)} mV")
    if not balance[0] < 0 < balance[-1]:
        raise MeasurementError(f"the detector balances outside {LOOP_AMPLITUDES_MV[0]} to "
                               f"{LOOP_AMPLITUDES_MV[-1]} mV: {np.round(balance * 1e3, 1)} mV")
    swing = float(np.interp(0.0, balance, amplitudes))
    index = int(np.searchsorted(balance, 0.0))
    gain = float((balance[index] - balance[index - 1]) / (amplitudes[index] - amplitudes[index - 1]))
    return {"swing": swing, "detector_gain": gain, "balance": dict(zip(LOOP_AMPLITUDES_MV, balance)),
            "tail": dict(zip(LOOP_AMPLITUDES_MV, tails))}


def build(folder, tunes):
    """The model at this corner from its block decks."""
    tank = read_tank(folder, tunes["tank"])
    loop = read_loop(folder)
    parameters = {"tank": tank, "fixed": read_top(folder, tank, tunes["top"]), "unit": read_unit(folder, loop["swing"]),
                  "swing": loop["swing"]}
    return model.Model(parameters), loop


def report_parameters(vco, loop, tunes):
    unit_figures = vco.unit
    print(f"loop: detector balance " + ", ".join(f"{value * 1e3:+.1f} mV at {amplitude} mV"
                                                  for amplitude, value in loop["balance"].items()))
    print(f"swing = {vco.swing * 1e3:.4g}")
    print(f"unit: Cn {unit_figures['cn'] * 1e15:.1f} fF, residual {unit_figures['r_residual']:.1f} ohm "
          f"and {unit_figures['l_residual'] * 1e9:.2f} nH, parasitic {unit_figures['c_parasitic'] * 1e15:.1f} fF "
          f"and {unit_figures['g_parasitic'] * 1e3:.3f} mS, fit within {unit_figures['fit_error'] * 100:.2f} % "
          f"from {FIT_BAND[0] / 1e9:.1f} to {FIT_BAND[1] / 1e9:.1f} GHz")
    print(f"unit: off {unit_figures['c_off'] * 1e15:.1f} fF, step at {DRIVE_HZ / 1e9:.1f} GHz "
          f"{unit_figures['small_step'] * 1e15:.1f} fF small-signal, "
          + ", ".join(f"{value * 1e15:.1f} fF at {amplitude} mV" for amplitude, value in unit_figures["large_steps"].items()))
    print(f"unit_step_ff = {unit_figures['small_step'] * unit_figures['compression'] * 1e15:.4g}")
    print(f"compression = {unit_figures['compression']:.4g}")
    for tune in (value / 1000 for value in tunes["top"]):
        print(f"vtune {tune} V: varactor branch {np.interp(tune, vco.tank['vtune'], vco.tank['capacitance']) * 1e12:.4f} pF "
              f"small-signal, {vco.varactor_capacitance(tune) * 1e12:.4f} pF at the swing; "
              f"fixed {vco.fixed_capacitance(tune, DRIVE_HZ) * 1e12:.4f} pF at {DRIVE_HZ / 1e9:.1f} GHz")


def report_curves(vco):
    """Print the tuning curves, slopes and steps of the model."""
    print("model tuning curve (GHz) at vtune 0.2, 0.9 and 1.6 V")
    for code in range(model.CODES):
        values = [vco.frequency(code, tune) for tune in (0.2, 0.9, 1.6)]
        print(f"code {code:2d}: " + " ".join(f"{value / 1e9:.4f}" for value in values))
    for code in range(4):
        for tune in np.arange(0.0, 1.801, 0.1):
            print(f"tuning curve of code {code}: vtune {tune:.2f} V, {vco.frequency(code, tune) / 1e9:.4f} GHz")
    slope = vco.tuning_slope(0, AGREEMENT_TUNE)
    step = vco.frequency(1, 0.2) - vco.frequency(0, 0.2)
    print(f"kvco_mhz_per_v = {slope / 1e6:.4g}")
    print(f"step_mhz = {step / 1e6:.4g}")


def agreement_figures(vco, folder):
    measured = read_steps(folder, AGREEMENT_CODES)
    predicted = {code: vco.frequency(code, AGREEMENT_TUNE) for code in AGREEMENT_CODES}
    errors, worst = model.agreement(predicted, measured)
    for code in AGREEMENT_CODES:
        print(f"code {code}, vtune {AGREEMENT_TUNE} V: model {predicted[code] / 1e9:.4f} GHz, "
              f"transistors {measured[code] / 1e9:.4f} GHz, {errors[code]:+.2f} %")
    print(f"freq_err_pct = {worst:.4g}")


def noise_decks(folder, code, tune, tail):
    header, netlist = drive.environment("SIGNOFF_HEADER"), drive.environment("SIGNOFF_NETLIST")
    includes = [header, netlist, ROOT / "benches/fixture.spice"]
    return [
        drive.Deck(folder / "model_noise", f"tank and pair noise at vtune {tune:.3f} V", includes,
                   {"tune": tune, "tail": tail}, "benches/model_noise.sp"),
        drive.Deck(folder / "model_loop_noise", "unit and loop detector noise", includes, {},
                   "benches/model_loop_noise.sp"),
    ]


def density(path, name):
    """One noise density, the single row of a wrdata file."""
    header, data = measure.read_table(path, rows=1)
    if name not in header:
        raise MeasurementError(f"{path}: no {name} in {header}")
    value = float(data[0, header.index(name)])
    if not value > 0:
        raise MeasurementError(f"{path}: {name} = {value:.4g} is not positive")
    return value


def phase_noise(vco, loop, folder):
    """Phase noise at 1 MHz from 1.8 GHz at the calibrated code, an estimate from .noise."""
    codes, _ = rules.calibrated_codes({code: vco.frequency(code, 0.2) for code in range(8)})
    code = codes[-1]
    tune = vco.tune_for(code, NOISE_CARRIER)
    tail = float(np.interp(vco.swing * 1e3, LOOP_AMPLITUDES_MV, list(loop["tail"].values())))
    drive.run_decks(noise_decks(folder, code, tune, tail))
    tank_pair = density(folder / "model_noise/tank_noise.txt", "inoise_total")
    unit_on = density(folder / "model_loop_noise/unit_noise_1.txt", "unit_inoise")
    unit_off = density(folder / "model_loop_noise/unit_noise_0.txt", "unit_inoise")
    detector = density(folder / "model_loop_noise/loop_noise.txt", "loop_onoise_total")

    # Add the units on at the code, and the rest off, to the tank and the pair
    # The off run holds the unit's inductor, whose loss is taken out.
    unit_share = unit_on - unit_off
    off_share = unit_off - model.inductor_noise(NOISE_CARRIER, post.temperature())
    if not unit_share > 0 or not off_share > 0:
        raise MeasurementError(f"a unit adds {unit_share:.4g} A^2/Hz on and {off_share:.4g} A^2/Hz off, "
                               f"not both positive")
    total = tank_pair + code * unit_share + (UNITS - code) * off_share
    capacitance = vco.capacitance(code, tune, NOISE_CARRIER)
    tank_dbc = model.phase_noise_dbc(total, capacitance, vco.swing, NOISE_OFFSET)

    # Carry the loop's noise through the swing to the varactor
    slope = vco.swing_slope(code, tune)
    swing_noise = detector / loop["detector_gain"] ** 2
    loop_dbc = model.frequency_noise_dbc(slope ** 2 * swing_noise, NOISE_OFFSET)
    print(f"phase noise at code {code}, vtune {tune:.3f} V, {NOISE_CARRIER / 1e9:.1f} GHz, an estimate from .noise")
    print(f"  tank and pair {tank_pair:.4g} A^2/Hz, one unit on {unit_share:.4g} A^2/Hz ({code} on), "
          f"one unit off {off_share:.4g} A^2/Hz ({UNITS - code} off),"
          f" total {total:.4g} A^2/Hz")
    print(f"  across {capacitance * 1e12:.3f} pF at {vco.swing * 1e3:.0f} mV: {tank_dbc:.1f} dBc/Hz")
    print(f"  loop detector {detector ** 0.5 * 1e9:.2f} nV/rtHz, {swing_noise ** 0.5 * 1e9:.2f} nV/rtHz of swing, "
          f"{slope / 1e6:.1f} MHz/V through the varactor: {loop_dbc:.1f} dBc/Hz")
    print(f"pn_1mhz_dbc = {model.add_dbc(tank_dbc, loop_dbc):.4g}")


def run_model(folder):
    corner = drive.environment("SIGNOFF_CORNER")
    decks = block_decks(folder, MODEL_TUNES_MV)
    if corner == TYPICAL:
        decks.insert(0, steps_deck(folder, AGREEMENT_CODES, AGREEMENT_TUNE))
    else:
        print(f"model: transistor runs at {TYPICAL} only, where model_agreement is judged")
    drive.run_decks(decks)
    vco, loop = build(folder, MODEL_TUNES_MV)
    report_parameters(vco, loop, MODEL_TUNES_MV)
    report_curves(vco)
    if corner == TYPICAL:
        agreement_figures(vco, folder)
    phase_noise(vco, loop, folder)


def run_search(folder):
    drive.run_decks(block_decks(folder, SEARCH_TUNES_MV))
    vco, loop = build(folder, SEARCH_TUNES_MV)
    report_parameters(vco, loop, SEARCH_TUNES_MV)

    # Sweep every code at vtune 0.2 V
    frequencies = [vco.frequency(code, 0.2) for code in range(model.CODES)]
    flags = model.sweep_flags(frequencies)
    print("exhaustive sweep of the model at vtune 0.2 V")
    for code, (value, flag) in enumerate(zip(frequencies, flags)):
        print(f"code {code:2d}: {value / 1e9:.4f} GHz, {rules.expected_count(value):.2f} counts"
              + (f", {flag}" if flag else ""))
    flagged = [code for code, flag in enumerate(flags) if flag]
    print(f"codes flagged: {' '.join(str(code) for code in flagged) or 'none'}")
    usable = [value if np.isfinite(value) else 0.0 for value in frequencies]
    answer = search.exhaustive_code(usable)

    # Run the logic against the model's frequencies
    elapsed, code, err = search.run_search(usable, folder / "search")
    print(f"vco_cal ends on code {code} (err {err}) {elapsed:.3f} us after reset release; the sweep gives code {answer}")
    print(f"time_us = {elapsed:.4g}")
    print(f"code_err = {abs(code - answer)}")


COMMANDS = {"model": run_model, "search": run_search}


def main(arguments):
    return drive.dispatch(COMMANDS, arguments, "model.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
