"""Tests of the command-bench driver"""
import importlib.util
import stat
import sys
from pathlib import Path

import pytest

from kainic.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("drive", ROOT / "benches/drive.py")
drive = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drive)

CLEAN_LOG = """Circuit: band at tt
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 71001
Note: Simulation executed from .control section
"""


def test_clean_log_has_no_failure():
    assert drive.log_failures(CLEAN_LOG) == []


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xbench.xvco.xalc",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node lp",
    "tran simulation(s) aborted",
    "Error on line 12 :",
    "vd: no such vector.",
    "Unable to open input file deck.sp",
    "Warning from checkvalid: xbench.xvco.xnic0.xm1: vds is out of range",
])
def test_failure_lines_are_found(line):
    print("a log line that voids the run:", line)
    assert drive.log_failures(CLEAN_LOG + line + "\n") == [line.strip()]


def test_deck_text_holds_includes_parameters_and_body(tmp_path):
    deck = drive.Deck(tmp_path / "run", "sweep at vtune 0.2 V", ["/h/header.spice", "/n/cells.spice"],
                      {"tune": 0.2, "dwell": 82.5e-9}, "benches/band.sp", "set probes = ( a b )")
    lines = deck.text().splitlines()
    assert lines[0] == "* sweep at vtune 0.2 V"
    assert '.include "/h/header.spice"' in lines and '.include "/n/cells.spice"' in lines
    assert ".param tune=0.2 dwell=8.25e-08" in lines
    assert lines.index(".control") < lines.index(f'.include "{ROOT / "benches/band.sp"}"')
    assert lines[-1] == ".end"


def fake_ngspice(folder, text, code):
    """An ngspice that prints text and exits with code."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{text}'\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


def decks(folder, count):
    return [drive.Deck(folder / f"deck{index}", f"deck {index}", [], {"tune": 0.2}, "benches/band.sp")
            for index in range(count)]


def test_run_decks_passes_clean_runs(tmp_path, monkeypatch, capsys):
    print("three clean runs, two at a time")
    bin_folder = fake_ngspice(tmp_path / "bin", "No. of Data Rows : 10", 0)
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    drive.run_decks(decks(tmp_path, 3))
    output = capsys.readouterr().out
    assert output.count(" done in ") == 3
    assert (tmp_path / "deck2" / "deck.sp").exists()


@pytest.mark.parametrize("text, code", [
    ("Error: unknown subckt: vco_alc", 0),
    ("No. of Data Rows : 10", 1),
])
def test_run_decks_fails_on_a_failed_run(tmp_path, monkeypatch, text, code):
    bin_folder = fake_ngspice(tmp_path / "bin", text, code)
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    with pytest.raises(MeasurementError):
        drive.run_decks(decks(tmp_path, 2))


def test_main_refuses_an_unset_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert drive.main(["band"]) == 1


def test_main_refuses_an_unknown_bench():
    assert drive.main(["nonsense"]) == 2
