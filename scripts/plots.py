"""Datasheet plots from a sign-off run"""
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402
from kainic import alc, measure, rules  # noqa: E402
from kainic.measure import MeasurementError  # noqa: E402

LIMITS = ROOT / "signoff/vco.limits.toml"
TYPICAL = "tt"

# Band and pass line
BAND_GHZ = (1.72, 1.92)
PASS_GHZ = rules.PASS_HZ / 1e9

# Codes and vtune points that the benches print
BAND_CODES = post.BAND_CODES["low"]
BOTH_ENDS_CODES = post.BAND_CODES["high"]
MODEL_CODES = 16
CURVE_CODES = 4
CURVE_TUNES = tuple(round(0.1 * step, 2) for step in range(19))
AGREEMENT_CODES = (0, 1, 3, 5, 7)
AGREEMENT_TUNE = 0.9
LOW_TUNE, HIGH_TUNE = 0.2, 1.6

# Figures
WIDTH_PX, HEIGHT_PX, DPI = 640, 420, 100
SIZE_LIMIT = 80_000
BEFORE_STEP_NS = 40.0
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CODE_COLOURS = plt.get_cmap("tab10").colors

# Printed lines
# The model prints nan for a code with no LC mode, so its figures may be nan
# where the transistors' figures may not.
NUMBER = r"(\d+\.\d+|nan)"
MEASURED = r"(\d+\.\d+)"
BAND_LINE = re.compile(rf"^code +(\d+): {MEASURED} GHz at vtune 0\.2 V(?:, {MEASURED} GHz at vtune 1\.6 V)?$")
CALIBRATED_LINE = re.compile(r"^calibrated codes:((?: \d+)+)$")
MODEL_HEADER = "model tuning curve (GHz) at vtune 0.2, 0.9 and 1.6 V"
MODEL_ROW = re.compile(rf"^code +(\d+): {NUMBER} {NUMBER} {NUMBER}$")
CURVE_LINE = re.compile(rf"^tuning curve of code (\d+): vtune (\d\.\d\d) V, {NUMBER} GHz$")
AGREEMENT_LINE = re.compile(rf"^code (\d+), vtune 0\.9 V: model {MEASURED} GHz, transistors {MEASURED} GHz, "
                            r"([+-]\d+\.\d\d) %$")


class RunError(ValueError):
    """A run folder that cannot give the plots."""


def corner_names(limits=LIMITS):
    """Corner names of the specification, in its order."""
    try:
        with open(limits, "rb") as handle:
            corners = [corner["name"] for corner in tomllib.load(handle)["corner"]]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read the corners of {limits}: {error}") from error
    if not corners:
        raise RunError(f"{limits} names no corner")
    return corners


def bench_file(run, bench, corner, name):
    """Path of a bench's file at one corner, which must exist."""
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise RunError(f"corner {corner} is missing from the {bench} bench: no folder {folder}")
    path = folder / name
    if not path.is_file():
        raise RunError(f"missing file {path}")
    return path


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"cannot read {path}: {error}") from error


def garbled(path, number, line):
    return RunError(f"{path}, line {number}: cannot parse '{line.strip()}'")


def read_band(path):
    """Transistor frequencies in GHz of the band bench at both vtune ends, and its calibrated codes."""
    low, high, calibrated = {}, {}, None
    for number, line in enumerate(read_lines(path), 1):
        text = line.strip()

        # Take a code of the tuning curve
        if text.startswith("code"):
            match = BAND_LINE.match(text)
            if not match:
                raise garbled(path, number, line)
            code = int(match[1])
            if code in low:
                raise RunError(f"{path}, line {number}: code {code} appears twice")
            low[code] = float(match[2])
            if match[3] is not None:
                high[code] = float(match[3])

        # Take the calibrated codes
        elif text.startswith("calibrated codes"):
            match = CALIBRATED_LINE.match(text)
            if not match or calibrated is not None:
                raise garbled(path, number, line)
            calibrated = [int(code) for code in match[1].split()]

    # Check that every code is there
    if sorted(low) != list(range(BAND_CODES)):
        raise RunError(f"{path}: tuning curve holds codes {sorted(low)}, not 0 to {BAND_CODES - 1}")
    short = [code for code in range(BOTH_ENDS_CODES) if code not in high]
    if short:
        raise RunError(f"{path}: no frequency at vtune {HIGH_TUNE} V for codes {short}")
    if calibrated is None:
        raise RunError(f"{path}: no line 'calibrated codes:'")
    return {"low": low, "high": {code: high[code] for code in range(BOTH_ENDS_CODES)}, "calibrated": calibrated}


def read_model(path, agreement_needed):
    """Model frequencies in GHz: the code table, the tuning curves and the transistor points at 0.9 V."""
    lines = read_lines(path)
    headers = [index for index, line in enumerate(lines) if line.strip() == MODEL_HEADER]
    if len(headers) != 1:
        raise RunError(f"{path}: {len(headers)} lines '{MODEL_HEADER}', need one")
    table_lines = range(headers[0] + 1, headers[0] + 1 + MODEL_CODES)

    # Read the code table below the header
    table = {}
    for code, index in enumerate(table_lines):
        if index >= len(lines):
            raise RunError(f"{path}: the code table ends at code {code - 1}, need codes 0 to {MODEL_CODES - 1}")
        match = MODEL_ROW.match(lines[index].strip())
        if not match or int(match[1]) != code:
            raise garbled(path, index + 1, lines[index])
        table[code] = tuple(float(value) for value in match.group(2, 3, 4))

    # Read the tuning curves and the transistor points
    curves, agreement = {}, {}
    for index, line in enumerate(lines):
        text = line.strip()
        if index in table_lines or not (text.startswith("code") or text.startswith("tuning curve")):
            continue
        match = CURVE_LINE.match(text)
        if match:
            code, tune = int(match[1]), round(float(match[2]), 2)
            points = curves.setdefault(code, {})
            if tune in points:
                raise RunError(f"{path}, line {index + 1}: code {code} at vtune {tune} V appears twice")
            points[tune] = float(match[3])
            continue
        match = AGREEMENT_LINE.match(text)
        if match:
            code = int(match[1])
            if code in agreement:
                raise RunError(f"{path}, line {index + 1}: code {code} at vtune {AGREEMENT_TUNE} V appears twice")
            agreement[code] = (float(match[2]), float(match[3]), float(match[4]))
            continue
        raise garbled(path, index + 1, line)

    # Check that every point is there
    if sorted(curves) != list(range(CURVE_CODES)):
        raise RunError(f"{path}: tuning curves of codes {sorted(curves)}, need codes 0 to {CURVE_CODES - 1}")
    for code, points in curves.items():
        missing = [tune for tune in CURVE_TUNES if tune not in points]
        extra = [tune for tune in points if tune not in CURVE_TUNES]
        if missing or extra:
            raise RunError(f"{path}: tuning curve of code {code} lacks vtune {missing} or has extra {extra}")
    if agreement_needed and sorted(agreement) != list(AGREEMENT_CODES):
        raise RunError(f"{path}: transistor points at vtune {AGREEMENT_TUNE} V for codes {sorted(agreement)}, "
                       f"need codes {list(AGREEMENT_CODES)}")
    curves = {code: np.array([points[tune] for tune in CURVE_TUNES]) for code, points in curves.items()}
    return {"table": table, "curves": curves, "agreement": agreement}


def cycle_envelope(t, vd):
    """Peak of |vd| in each whole cycle, at the cycle's end.

    A cycle is two neighbouring half cycles of the loop's own envelope, so
    the larger of its positive and negative peaks counts.
    """
    times, peaks = alc.envelope(t, vd)
    pairs = len(peaks) // 2
    if pairs < 2:
        raise MeasurementError(f"only {pairs} whole cycles")
    ends = slice(1, 2 * pairs, 2)
    return times[ends], np.maximum(peaks[0:2 * pairs:2], peaks[ends])


def read_swing(path):
    """Swing envelope after the vtune step of the alc bench, times in ns and swing in mV."""
    try:
        columns = measure.read_columns(path, ["time", "vd", "control", "gate"])
    except MeasurementError as error:
        raise RunError(str(error)) from error
    t, vd = columns["time"], columns["vd"]

    # Find the step and keep the cycles around it
    try:
        step = alc.step_time(t, columns["control"])
        keep = t >= step - BEFORE_STEP_NS * 1e-9
        times, peaks = cycle_envelope(t[keep], vd[keep])
    except MeasurementError as error:
        raise RunError(f"{path}: {error}") from error
    return {"time_ns": times * 1e9, "swing_mv": peaks * 1e3, "step_ns": step * 1e9, "samples": len(t)}


def plural(noun, codes):
    return f"{noun}{'s' if len(codes) > 1 else ''} {' '.join(str(code) for code in codes)}"


def read_run(run, corners):
    """Every input of the plots, corner by corner."""
    run = Path(run)
    found = {"band": {}, "model": {}, "swing": {}}
    for corner in corners:
        path = bench_file(run, "band", corner, "command.log")
        band = found["band"][corner] = read_band(path)
        print(f"read {path.relative_to(run)}: codes 0 to {BAND_CODES - 1} at vtune {LOW_TUNE} V, "
              f"codes 0 to {BOTH_ENDS_CODES - 1} at {HIGH_TUNE} V, "
              f"calibrated {plural('code', band['calibrated'])}", flush=True)

        path = bench_file(run, "model", corner, "command.log")
        model = found["model"][corner] = read_model(path, corner == TYPICAL)
        without = [code for code, values in model["table"].items() if np.isnan(values[0])]
        print(f"read {path.relative_to(run)}: {MODEL_CODES} codes at vtune 0.2, 0.9 and 1.6 V"
              + (f" (no LC mode at 0.2 V for {plural('code', without)})" if without else "")
              + f", tuning curves of codes 0 to {CURVE_CODES - 1}"
              + (f", {len(model['agreement'])} transistor points at {AGREEMENT_TUNE} V" if model["agreement"] else ""),
              flush=True)

        path = bench_file(run, "alc", corner, "alc_tune.txt")
        swing = found["swing"][corner] = read_swing(path)
        print(f"read {path.relative_to(run)}: {swing['samples']} samples, vtune step at {swing['step_ns']:.1f} ns, "
              f"envelope {swing['swing_mv'][0]:.0f} mV {BEFORE_STEP_NS:.0f} ns before it and "
              f"{swing['swing_mv'][-1]:.0f} mV at the end", flush=True)
    return found


def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI,
                                sharey=True, squeeze=False)
    return figure, axes[0]


def save(figure, path):
    """Write a figure and check its size."""
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    print(f"wrote {path} ({WIDTH_PX} x {HEIGHT_PX} px, {size / 1000:.0f} kB)", flush=True)
    if size > SIZE_LIMIT:
        raise RunError(f"{path} is {size / 1000:.0f} kB, over the {SIZE_LIMIT / 1000:.0f} kB of a datasheet figure")


def plot_tuning_curves(found, corners, path):
    figure, axes = new_figure(len(corners))
    tunes = np.array(CURVE_TUNES)
    for axis, corner in zip(axes, corners):
        axis.axhspan(*BAND_GHZ, color="0.9", zorder=0)

        # Draw the model's curves and the band bench's points
        band = found["band"][corner]
        for code, values in found["model"][corner]["curves"].items():
            colour = CODE_COLOURS[code]
            axis.plot(tunes, values, color=colour, linewidth=1.2, label=f"code {code}")
            ends = [(tune, values_at[code]) for tune, values_at in ((LOW_TUNE, band["low"]), (HIGH_TUNE, band["high"]))
                    if code in values_at]
            axis.plot([tune for tune, _ in ends], [value for _, value in ends], "o", color=colour, markersize=4)

        # Mark the model bench's transistor points
        for code, (_, transistors, _) in sorted(found["model"][corner]["agreement"].items()):
            axis.plot(AGREEMENT_TUNE, transistors, "D", color=CODE_COLOURS[code], markersize=4,
                      markeredgecolor="black", markeredgewidth=0.5)
            if code >= CURVE_CODES:
                axis.annotate(str(code), (AGREEMENT_TUNE, transistors), xytext=(4, 0), textcoords="offset points",
                              fontsize=7, va="center")
        axis.set_title(corner, fontsize=9)
        axis.set_xlim(0.0, 1.8)
        axis.set_xlabel("vtune (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Frequency (GHz)", fontsize=8)

    # Name lines and markers once
    handles = [plt.Line2D([], [], color=CODE_COLOURS[code], label=f"code {code}") for code in range(CURVE_CODES)]
    handles += [plt.Line2D([], [], marker="o", color="0.3", linestyle="", markersize=4, label="transistors, band bench"),
                plt.Line2D([], [], marker="D", color="0.3", linestyle="", markersize=4, markeredgecolor="black",
                           label=f"transistors at {AGREEMENT_TUNE} V, model bench"),
                plt.Rectangle((0, 0), 1, 1, color="0.9", label="band 1.72 to 1.92 GHz")]
    figure.legend(handles=handles, loc="lower center", ncol=4, fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.12, 1, 1))
    save(figure, path)


def plot_frequency_code(found, corners, path):
    figure, axes = new_figure()
    axis = axes[0]
    axis.axhline(PASS_GHZ, color="0.4", linestyle="--", linewidth=1, label=f"pass line {PASS_GHZ:.3f} GHz")
    for corner in corners:
        colour = CORNER_COLOURS.get(corner, "black")

        # Draw the model's codes, leaving gaps where it has no LC mode
        table = found["model"][corner]["table"]
        codes = sorted(table)
        axis.plot(codes, [table[code][0] for code in codes], color=colour, linewidth=1.2, marker=".",
                  markersize=4, label=f"{corner}, model")

        # Draw the band bench's sweep
        low = found["band"][corner]["low"]
        axis.plot(sorted(low), [low[code] for code in sorted(low)], color=colour, linestyle="", marker="o",
                  markersize=5, markerfacecolor="none", label=f"{corner}, transistors")
    axis.set_xlabel("Code", fontsize=8)
    axis.set_ylabel(f"Frequency at vtune {LOW_TUNE} V (GHz)", fontsize=8)
    axis.set_xticks(range(MODEL_CODES))
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()
    save(figure, path)


def plot_swing_step(found, corners, path):
    figure, axes = new_figure()
    axis = axes[0]
    for corner in corners:
        colour = CORNER_COLOURS.get(corner, "black")
        swing = found["swing"][corner]
        axis.plot(swing["time_ns"], swing["swing_mv"], color=colour, linewidth=1.0, label=corner)
        axis.axvline(swing["step_ns"], color=colour, linestyle=":", linewidth=1)
    first = min(swing["step_ns"] for swing in found["swing"].values())
    axis.annotate(f"vtune {LOW_TUNE} to {HIGH_TUNE} V", (first, 1.0), xycoords=("data", "axes fraction"),
                  xytext=(-4, -10), textcoords="offset points", ha="right", fontsize=7)
    axis.set_xlabel("Time (ns)", fontsize=8)
    axis.set_ylabel("Differential swing envelope (mV)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    save(figure, path)


PLOTS = {"tuning_curves.png": plot_tuning_curves, "frequency_code.png": plot_frequency_code,
         "swing_step.png": plot_swing_step}


def main(arguments):
    if len(arguments) != 2:
        print("usage: plots.py RUN OUT", file=sys.stderr)
        return 2
    run, out = Path(arguments[0]).resolve(), Path(arguments[1])
    print(f"plots: figures from the run folder {run}", flush=True)
    try:
        if not (run / "spec").is_dir():
            raise RunError(f"missing folder {run / 'spec'}: {run} is not a sign-off run folder")
        corners = corner_names()
        print(f"plots: corners {', '.join(corners)}", flush=True)
        found = read_run(run, corners)
        out.mkdir(parents=True, exist_ok=True)
        for name, plot in PLOTS.items():
            plot(found, corners, out / name)
    except RunError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    print(f"plots: {len(PLOTS)} figures in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
