"""Tests of the bench post script's log reading"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kainic.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("post", ROOT / "benches/post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def sweep_log(codes):
    lines = ["Doing analysis at TEMP = 27", "first = 1.2e-08 targ= 1.2e-08"]
    lines += [f"sweep code {code} frequency {1.9e9 + 10e6 * code:.6G}" for code in codes]
    return "\n".join(lines) + "\n"


def test_deck_frequencies_reads_every_code(tmp_path):
    print("reading the deck's sweep frequencies from its log")
    log = tmp_path / "run.log"
    log.write_text(sweep_log(range(16)))
    found = post.deck_frequencies(log)
    assert found[0] == pytest.approx(1.9e9)
    assert found[15] == pytest.approx(2.05e9)


def test_deck_frequencies_refuses_a_missing_code(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(sweep_log(range(15)))
    with pytest.raises(MeasurementError):
        post.deck_frequencies(log)


def test_deck_frequencies_refuses_a_garbled_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(sweep_log(range(16)).replace("sweep code 7 frequency", "sweep code 7 freq"))
    with pytest.raises(MeasurementError):
        post.deck_frequencies(log)


def test_deck_frequencies_refuses_a_garbled_number(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(sweep_log(range(16)).replace("sweep code 7 frequency 1.97E+09", "sweep code 7 frequency 1.97E+"))
    with pytest.raises(MeasurementError):
        post.deck_frequencies(log)


def test_deck_frequencies_refuses_a_missing_log(tmp_path):
    with pytest.raises(MeasurementError):
        post.deck_frequencies(tmp_path / "absent.log")


def test_post_refuses_an_unset_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["band"]) == 1


def test_post_refuses_an_unknown_bench():
    assert post.main(["nonsense"]) == 2


def write_sweep(path, currents, step=5e-12, dwell=40e-9):
    """A 16-code sweep at 1.90 GHz + 10 MHz per code, with a current per code."""
    t = np.arange(0, 16 * dwell, step)
    code = np.minimum((t // dwell).astype(int), 15)
    phase = 2 * np.pi * np.cumsum(1.90e9 + 10e6 * code) * step
    lines = ["time vd b3 b2 b1 b0 ivdd"]
    for index in range(len(t)):
        bits = [((code[index] >> b) & 1) * 1.8 for b in (3, 2, 1, 0)]
        lines.append(f"{t[index]:.6e} {0.3 * np.sin(phase[index]):.6e} " + " ".join(f"{b:g}" for b in bits)
                     + f" {currents[code[index]]:.6e}")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("low, high", [(7e-3, 8e-3), (8e-3, 7e-3)])
def test_current_takes_the_worse_calibrated_code(tmp_path, monkeypatch, capsys, low, high):
    print("current at codes 5 and 6, in both orders")
    currents = [5e-3] * 16
    currents[5], currents[6] = low, high
    write_sweep(tmp_path / "current_low.txt", currents)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    post.current(tmp_path)
    output = capsys.readouterr().out
    assert "ivdd_ma = 8\n" in output


def test_current_refuses_a_sweep_without_current(tmp_path, monkeypatch):
    currents = [5e-3] * 16
    write_sweep(tmp_path / "current_low.txt", currents)
    text = (tmp_path / "current_low.txt").read_text().replace("ivdd", "iother", 1)
    (tmp_path / "current_low.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasurementError):
        post.current(tmp_path)
