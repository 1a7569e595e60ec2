"""Tests of the logic bench"""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from kainic import search
from kainic.measure import MeasurementError
from kainic.search import SimulationError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

FINISH = "/work/benches/logic/logic_tb.sv:279: $finish called at 9562500000 (1fs)"
PRINTOUT = """FAIL case=tt check=count last count 0 fits no path to code 0
CASE name=tt code=0 err=0 count=0 time_ns=2624.000 allowed=0/0
CASE name=slow code=15 err=1 count=59 time_ns=2624.000 allowed=15/1
FAIL case=dip check=code code 3, allowed 8/0
FAIL case=dip check=done_edge done rose on edge 43, expected 42
CASE name=dip code=3 err=0 count=62 time_ns=2686.500 allowed=7/0,8/0
LOGIC cases=3 failures=3
""" + FINISH
NAMES = ["tt", "slow", "dip"]

RESET_PRINTOUT = """UNKNOWN scenario=off phase=reset bit=busy time_ns=2.100
UNKNOWN scenario=off phase=release bit=count[6] time_ns=344.100
RESET scenarios=3 samples=3186 unknown=2
""" + FINISH


# Printout of the self-checking bench

def test_printout_gives_the_failure_count_and_end_states():
    failures, results = logic.parse_logic(PRINTOUT, NAMES)
    assert failures == 3
    assert results["slow"] == (15, 1, 59, 2624.0, [(15, 1)])
    assert results["dip"][4] == [(7, 0), (8, 0)]


def test_printout_of_a_clean_run_gives_zero():
    clean = "\n".join(line for line in PRINTOUT.splitlines() if not line.startswith("FAIL"))
    failures, _ = logic.parse_logic(clean.replace("failures=3", "failures=0"), NAMES)
    assert failures == 0


def test_printout_with_a_timed_out_case():
    text = PRINTOUT.replace("CASE name=slow code=15 err=1 count=59 time_ns=2624.000 allowed=15/1",
                            "FAIL case=slow check=timeout done never rose within 80 edges\nCASE name=slow timeout")
    failures, results = logic.parse_logic(text.replace("failures=3", "failures=4"), NAMES)
    assert failures == 4 and results["slow"] is None


@pytest.mark.parametrize("change", [
    ("LOGIC cases=3 failures=3\n", ""),
    ("LOGIC cases=3 failures=3", "LOGIC cases=3 failures=three"),
    ("LOGIC cases=3 failures=3", "LOGIC cases=3 failures=2"),
    ("LOGIC cases=3 failures=3", "LOGIC cases=4 failures=3"),
    ("LOGIC cases=3 failures=3", "LOGIC cases=3 failures=3\nLOGIC cases=3 failures=3"),
    ("CASE name=slow code=15", "CASE name=slow code=x"),
    ("CASE name=slow code=15 err=1 count=59 time_ns=2624.000 allowed=15/1\n", ""),
    ("FAIL case=dip check=code", "FAIL case=other check=code"),
    ("FAIL case=tt check=count", "FAIL tt count"),
    (FINISH, "WARNING: table.hex: Too many words in the file"),
    (FINISH, "FATAL: logic_tb.sv:270: ERROR case list cases.txt has a garbled line"),
])
def test_printout_refuses_a_garbled_or_missing_line(change):
    old, new = change
    assert old in PRINTOUT
    with pytest.raises(SimulationError):
        logic.parse_logic(PRINTOUT.replace(old, new), NAMES)


def test_printout_refuses_an_empty_run():
    with pytest.raises(SimulationError):
        logic.parse_logic("", NAMES)


# Printout of the reset test

def test_reset_printout_gives_the_unknown_count():
    assert logic.parse_reset(RESET_PRINTOUT) == 2


@pytest.mark.parametrize("change", [
    ("RESET scenarios=3 samples=3186 unknown=2\n", ""),
    ("unknown=2", "unknown=1"),
    ("unknown=2", "unknown=two"),
    ("samples=3186", "samples=0"),
    ("bit=busy", "bit=busy extra"),
    (FINISH, "ERROR scenario off never reached done"),
])
def test_reset_printout_refuses_a_garbled_or_missing_line(change):
    old, new = change
    with pytest.raises(SimulationError):
        logic.parse_reset(RESET_PRINTOUT.replace(old, new))


# Cases

def test_cases_scale_stop_and_relax_the_model():
    tables = search.read_tables(ROOT / "tests/cases/model_frequencies.csv")
    own = search.read_tables(ROOT / "tests/cases/logic_tables.csv")
    cases = {name: (table, edge, cycles) for name, table, edge, cycles in logic.build_cases(tables, own)}
    assert cases["tt"][0] == tables["tt"]
    assert cases["vtune_low_tt"][0][0] == pytest.approx(tables["tt"][0] * 1.08)
    assert cases["vtune_high_ff_hot"][0][15] == pytest.approx(tables["ff_hot"][15] * 0.85)
    assert cases["dead"][0] == [0.0] * 16
    assert cases["relaxing_ss_cold"][0][5] == tables["ss_cold"][5]
    assert cases["relaxing_ss_cold"][0][6:] == [1.2e9] * 10
    assert cases["reset_window_tt"][1:] == (17, 3)
    assert "threshold_first" in cases and "threshold_last" in cases


def test_threshold_cases_sit_on_60_counts():
    print("a code at exactly 60 counts in each threshold case, met by the search")
    own = search.read_tables(ROOT / "tests/cases/logic_tables.csv")
    for name, code in (("threshold_first", 7), ("threshold_last", 4)):
        assert own[name][code] / search.COUNT_HZ == 60.0
        assert search.search_outcomes(own[name]) == [(code + 1, 0)]


@pytest.mark.parametrize("name", ["dead", "two words"])
def test_cases_refuse_a_clashing_or_spaced_name(name):
    tables = search.read_tables(ROOT / "tests/cases/model_frequencies.csv")
    with pytest.raises(MeasurementError):
        logic.build_cases(tables, {name: [2e9] * 16})


def test_cases_need_every_corner():
    tables = search.read_tables(ROOT / "tests/cases/model_frequencies.csv")
    del tables["ss_cold"]
    with pytest.raises(MeasurementError):
        logic.build_cases(tables, {})


# Benches under Icarus

def test_reset_test_counts_unknown_bits(tmp_path):
    print("a stand-in with busy undriven and count unknown after release")
    assert logic.run_reset(tmp_path, ROOT / "tests/cases/vco_cal_stuck.sv") == 27


def test_logic_bench_counts_each_mismatch(tmp_path):
    print("a stand-in that always ends on code 0 with err low and a count of 0")
    own = search.read_tables(ROOT / "tests/cases/logic_tables.csv")
    tables = search.read_tables(ROOT / "tests/cases/model_frequencies.csv")
    cases = [("tt", tables["tt"], 0, 0), ("threshold_first", own["threshold_first"], 0, 0),
             ("dead", [0.0] * 16, 0, 0)]
    failures, results = logic.run_logic(cases, tmp_path, ROOT / "tests/cases/vco_cal_fixed.sv")
    assert failures == 3
    text = (tmp_path / "logic_tb.log").read_text()
    assert "case=tt check=count" in text
    assert "case=threshold_first check=code" in text
    assert "case=dead check=err" in text


def test_clean_logic_passes_every_case(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], capture_output=True, text=True,
                            env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path),
                                 "SIGNOFF_CORNER": "tt"}, timeout=120)
    print(result.stdout[-400:])
    assert result.returncode == 0, result.stderr
    assert "failures = 0" in result.stdout.splitlines()
    assert "reset_unknown = 0" in result.stdout.splitlines()


def test_missing_simulator_fails_the_bench(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], capture_output=True, text=True,
                            env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path / "run")}, timeout=120)
    assert result.returncode != 0
    assert "Icarus" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_signoff_folder_fails_the_bench():
    result = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], capture_output=True, text=True,
                            env={"PATH": os.environ["PATH"]}, timeout=120)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def test_compile_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError):
        search.compile_bench([search.RTL], tmp_path / "image.vvp")
