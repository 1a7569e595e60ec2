"""Tests of the datasheet plots"""
import importlib.util
import math
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts/plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

BAND = CASES / "plots_band_tt.log"
MODEL_TT = CASES / "plots_model_tt.log"
MODEL_SS = CASES / "plots_model_ss_cold.log"
CORNERS = ("tt", "ss_cold", "ff_hot")
STEP_S = 120e-9
EDGE_S = 5e-9


def edited(tmp_path, case, old, new, count=1):
    """A copy of a case file with one piece of text replaced."""
    text = case.read_text()
    assert old in text, f"{old!r} is not in {case.name}"
    path = tmp_path / case.name
    path.write_text(text.replace(old, new, count))
    return path


def without(tmp_path, case, line):
    """A copy of a case file less one whole line."""
    lines = case.read_text().splitlines(keepends=True)
    kept = [text for text in lines if text.rstrip("\n") != line]
    assert len(kept) == len(lines) - 1, f"{line!r} is not once in {case.name}"
    path = tmp_path / case.name
    path.write_text("".join(kept))
    return path


def tone(before=0.45, after=0.40, positive=1.0, negative=1.0, step=10e-12):
    """Columns of the alc bench's vtune step: a tone whose swing and frequency move at the step.

    positive and negative scale the two halves of each cycle, so that one
    half can peak higher than the other.
    """
    t = np.arange(0.0, 220e-9 + step / 2, step)
    control = np.interp(t, [0.0, STEP_S, STEP_S + EDGE_S, 1.0], [0.2, 0.2, 1.6, 1.6])
    frequency = np.where(t < STEP_S, 2.0e9, 1.42e9)
    amplitude = np.where(t < STEP_S, before, after)
    phase = 2 * np.pi * np.cumsum(frequency) * step + 0.4
    wave = np.sin(phase)
    vd = amplitude * wave * np.where(wave > 0, positive, negative)
    gate = np.full_like(t, 0.86)
    return np.column_stack([t, vd, control, gate])


def write_tune(path, columns, header="time vd control gate"):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, columns, fmt="%.10e", header=header, comments="")
    return path


def make_run(folder, corners=CORNERS):
    """A run folder with the three benches' files at each corner."""
    for corner in corners:
        band = folder / "spec/band" / corner
        band.mkdir(parents=True)
        shutil.copy(BAND, band / "command.log")
        model = folder / "spec/model" / corner
        model.mkdir(parents=True)
        shutil.copy(MODEL_TT if corner == "tt" else MODEL_SS, model / "command.log")
        write_tune(folder / "spec/alc" / corner / "alc_tune.txt", tone(step=20e-12))
    return folder


def png_size(path):
    """Width and height from a PNG's header."""
    data = Path(path).read_bytes()[:24]
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# Band bench printout

def test_band_excerpt_gives_its_frequencies():
    print("band excerpt at tt: codes 0 to 2 at vtune 0.2 V, codes 0 and 1 at 1.6 V")
    band = plots.read_band(BAND)
    assert band["low"][0] == 2.0355 and band["high"][0] == 1.4237
    assert band["low"][1] == 2.0899 and band["high"][1] == 1.4439
    assert band["low"][2] == 2.1434
    assert sorted(band["high"]) == list(range(plots.BOTH_ENDS_CODES))
    assert band["calibrated"] == [0]


def test_band_reads_two_calibrated_codes(tmp_path):
    path = edited(tmp_path, BAND, "calibrated codes: 0", "calibrated codes: 1 2")
    assert plots.read_band(path)["calibrated"] == [1, 2]


def test_band_ignores_a_second_part_above_the_high_deck(tmp_path):
    print("an older sweep at vtune 1.6 V ran code 2 as well")
    path = edited(tmp_path, BAND, "code  2: 2.1434 GHz at vtune 0.2 V",
                  "code  2: 2.1434 GHz at vtune 0.2 V, 1.4056 GHz at vtune 1.6 V")
    band = plots.read_band(path)
    assert band["low"][2] == 2.1434 and 2 not in band["high"]


@pytest.mark.parametrize("old, new", [
    ("2.0899 GHz at vtune 0.2 V", "2.08x9 GHz at vtune 0.2 V"),
    ("code  1: 2.0899 GHz at vtune 0.2 V,", "code  1: 2.0899 GHz at vtune 0.2V,"),
    ("code  2: 2.1434 GHz", "code  2: nan GHz"),
    ("calibrated codes: 0", "calibrated codes: zero"),
    ("code  2: 2.1434 GHz at vtune 0.2 V", "code  2: 2.1434 GHz at vtune 0.2 V, GHz at vtune 1.6 V"),
])
def test_band_refuses_a_garbled_line(tmp_path, old, new):
    with pytest.raises(plots.RunError, match="cannot parse"):
        plots.read_band(edited(tmp_path, BAND, old, new))


@pytest.mark.parametrize("line, message", [
    ("code  2: 2.1434 GHz at vtune 0.2 V", "not 0 to 2"),
    ("calibrated codes: 0", "calibrated codes"),
])
def test_band_refuses_a_missing_line(tmp_path, line, message):
    with pytest.raises(plots.RunError, match=message):
        plots.read_band(without(tmp_path, BAND, line))


def test_band_refuses_a_missing_high_end(tmp_path):
    path = edited(tmp_path, BAND, "code  1: 2.0899 GHz at vtune 0.2 V, 1.4439 GHz at vtune 1.6 V",
                  "code  1: 2.0899 GHz at vtune 0.2 V")
    with pytest.raises(plots.RunError, match=r"1\.6 V for codes \[1\]"):
        plots.read_band(path)


def test_band_refuses_a_repeated_code(tmp_path):
    path = edited(tmp_path, BAND, "code  2: 2.1434 GHz", "code  1: 2.1434 GHz")
    with pytest.raises(plots.RunError, match="twice"):
        plots.read_band(path)


# Model bench printout

def test_model_excerpt_gives_its_frequencies():
    print("model excerpt at tt: code table, tuning curves and five transistor points")
    model = plots.read_model(MODEL_TT, agreement_needed=True)
    assert model["table"][0] == (2.0355, 1.6499, 1.4237)
    assert model["table"][11] == (3.6532, 2.2309, 1.7489)
    assert math.isnan(model["table"][15][0]) and model["table"][15][1:] == (2.8225, 1.9939)
    assert len(model["curves"][2]) == len(plots.CURVE_TUNES)
    assert model["curves"][2][plots.CURVE_TUNES.index(0.9)] == 1.7111
    assert model["curves"][0][0] == 2.0565
    assert model["agreement"][5] == (1.8283, 1.8556, -1.47)
    assert sorted(model["agreement"]) == [0, 1, 3, 5, 7]


def test_model_at_another_corner_needs_no_transistor_points():
    model = plots.read_model(MODEL_SS, agreement_needed=False)
    assert model["agreement"] == {}
    assert model["table"][0][0] == 2.0195
    with pytest.raises(plots.RunError, match="transistor points"):
        plots.read_model(MODEL_SS, agreement_needed=True)


@pytest.mark.parametrize("old, new", [
    ("code  4: 2.3077 1.7852 1.5079", "code  4: 2.3077 1.7852"),
    ("code  4: 2.3077 1.7852 1.5079", "code  5: 2.3077 1.7852 1.5079"),
    ("tuning curve of code 2: vtune 0.90 V, 1.7111 GHz", "tuning curve of code 2: vtune 0.9 V, 1.7111 GHz"),
    ("tuning curve of code 1: vtune 0.50 V", "tuning curve of code 1: vtune 0.5O V"),
    ("transistors 1.8556 GHz, -1.47 %", "transistors 1.8556 GHz, -1.47%"),
    ("code  9: 3.0199", "code  9: 3,0199"),
])
def test_model_refuses_a_garbled_line(tmp_path, old, new):
    with pytest.raises(plots.RunError, match="cannot parse"):
        plots.read_model(edited(tmp_path, MODEL_TT, old, new), agreement_needed=True)


@pytest.mark.parametrize("line, message", [
    ("model tuning curve (GHz) at vtune 0.2, 0.9 and 1.6 V", "need one"),
    ("code 12: nan 2.3387 1.7995", "cannot parse"),
    ("tuning curve of code 3: vtune 1.20 V, 1.5562 GHz", r"lacks vtune \[1\.2\]"),
    ("code 7, vtune 0.9 V: model 1.9303 GHz, transistors 1.9144 GHz, +0.83 %", "transistor points"),
])
def test_model_refuses_a_missing_line(tmp_path, line, message):
    with pytest.raises(plots.RunError, match=message):
        plots.read_model(without(tmp_path, MODEL_TT, line), agreement_needed=True)


def test_model_refuses_a_missing_curve(tmp_path):
    text = MODEL_TT.read_text().splitlines(keepends=True)
    path = tmp_path / "model.log"
    path.write_text("".join(line for line in text if not line.startswith("tuning curve of code 3:")))
    with pytest.raises(plots.RunError, match=r"codes \[0, 1, 2\]"):
        plots.read_model(path, agreement_needed=True)


# Swing envelope of the alc bench

@pytest.mark.parametrize("positive, negative", [(1.0, 0.6), (0.6, 1.0)])
def test_envelope_takes_the_larger_half_of_each_cycle(positive, negative):
    print(f"halves scaled {positive} and {negative}: the envelope follows the larger")
    columns = tone(before=0.5, after=0.5, positive=positive, negative=negative)
    times, peaks = plots.cycle_envelope(columns[:, 0], columns[:, 1])
    middle = (times > 20e-9) & (times < 110e-9)
    assert np.all(np.abs(peaks[middle] - 0.5) < 0.002)
    spacing = np.median(np.diff(times[middle]))
    assert spacing == pytest.approx(0.5e-9, rel=0.01)


def test_swing_of_a_known_step(tmp_path):
    print("450 mV at 2 GHz, then 400 mV at 1.42 GHz after a 5 ns vtune edge at 120 ns")
    swing = plots.read_swing(write_tune(tmp_path / "alc_tune.txt", tone()))
    assert swing["step_ns"] == pytest.approx(120.5, abs=0.02)
    assert swing["time_ns"][0] >= 80.0 and swing["time_ns"][0] < 81.5
    assert swing["swing_mv"][0] == pytest.approx(450, abs=1.5)
    assert swing["swing_mv"][-1] == pytest.approx(400, abs=1.5)


@pytest.mark.parametrize("damage", ["text", "header", "nan"])
def test_swing_refuses_a_garbled_file(tmp_path, damage):
    path = write_tune(tmp_path / "alc_tune.txt", tone(step=20e-12),
                      header="time vd control" if damage == "header" else "time vd control gate")
    if damage != "header":
        lines = path.read_text().splitlines()
        lines[500] = "1.0e-08 0.3 abc 0.8" if damage == "text" else "1.0e-08 nan 0.2 0.8"
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.RunError, match="alc_tune.txt"):
        plots.read_swing(path)


def test_swing_refuses_a_run_without_a_step(tmp_path):
    columns = tone(step=20e-12)
    columns[:, 2] = 0.2
    with pytest.raises(plots.RunError, match="no step"):
        plots.read_swing(write_tune(tmp_path / "alc_tune.txt", columns))


# Run folder

def test_corners_come_from_the_limits():
    assert plots.corner_names() == list(CORNERS)


def test_limits_without_corners_fail(tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text('kind = "models"\n')
    with pytest.raises(plots.RunError, match="corners"):
        plots.corner_names(limits)


def test_missing_corner_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run", corners=("tt", "ss_cold"))
    assert plots.main([str(run), str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "corner ff_hot" in error and "band" in error
    assert not (tmp_path / "out/tuning_curves.png").exists()


@pytest.mark.parametrize("missing", ["spec/model/ss_cold/command.log", "spec/alc/ff_hot/alc_tune.txt"])
def test_missing_file_fails(tmp_path, capsys, missing):
    run = make_run(tmp_path / "run")
    (run / missing).unlink()
    assert plots.main([str(run), str(tmp_path / "out")]) == 1
    assert f"missing file {run / missing}" in capsys.readouterr().err


def test_folder_that_is_no_run_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path), str(tmp_path / "out")]) == 1
    assert "not a sign-off run folder" in capsys.readouterr().err


def test_writes_the_three_plots(tmp_path, capsys):
    print("three corners of synthetic inputs into three PNGs")
    run = make_run(tmp_path / "run")
    out = tmp_path / "out"
    capsys.readouterr()
    assert plots.main([str(run), str(out)]) == 0
    printed = capsys.readouterr().out
    assert printed.splitlines()[0] == f"plots: figures from the run folder {run.resolve()}"
    for name in ("tuning_curves.png", "frequency_code.png", "swing_step.png"):
        path = out / name
        assert path.stat().st_size < plots.SIZE_LIMIT
        assert png_size(path) == (640, 420)
        assert f"wrote {path}" in printed
