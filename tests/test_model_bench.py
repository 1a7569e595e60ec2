"""Tests of the model bench's readers"""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from kainic.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def write_loop(folder, balance_mv, tail=0.9, stop=40e-9):
    """Loop runs whose detector sits at a fixed offset from its replica."""
    (folder / "model_loop").mkdir(parents=True, exist_ok=True)
    t = np.linspace(0, stop, 401)
    for amplitude, offset in zip(bench.LOOP_AMPLITUDES_MV, balance_mv):
        columns = np.column_stack([t, np.full_like(t, 0.5 + offset * 1e-3), np.full_like(t, 0.5), np.full_like(t, tail)])
        np.savetxt(folder / f"model_loop/loop_{amplitude}.txt", columns, header="time peak replica tail", comments="")


def test_loop_balances_where_the_detector_meets_its_replica(tmp_path):
    print("detector 20 mV low at 350 mV and 30 mV high at 450 mV: balance at 390 mV")
    write_loop(tmp_path, [-20.0, 30.0, 80.0])
    found = bench.read_loop(tmp_path)
    assert found["swing"] == pytest.approx(0.390, abs=1e-6)
    assert found["detector_gain"] == pytest.approx(0.5, rel=1e-6, abs=0)


def test_loop_refuses_a_balance_outside_the_runs(tmp_path):
    write_loop(tmp_path, [10.0, 30.0, 80.0])
    with pytest.raises(MeasurementError, match="balances outside"):
        bench.read_loop(tmp_path)


def test_loop_refuses_a_detector_that_falls_with_the_swing(tmp_path):
    write_loop(tmp_path, [30.0, -10.0, -20.0])
    with pytest.raises(MeasurementError, match="does not rise"):
        bench.read_loop(tmp_path)


def test_loop_refuses_a_short_or_missing_run(tmp_path):
    write_loop(tmp_path, [-20.0, 30.0, 80.0], stop=20e-9)
    with pytest.raises(MeasurementError):
        bench.read_loop(tmp_path)
    (tmp_path / "model_loop/loop_450.txt").unlink()
    with pytest.raises(MeasurementError):
        bench.read_loop(tmp_path)


def test_code_sources_step_each_bit_at_its_code():
    print("codes 0, 1, 3, 5, 7: d0 low from the second dwell on, d2 from the fourth")
    text = bench.code_sources((0, 1, 3, 5, 7))
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    start = [bench.sweep.WARMUP + index * bench.sweep.DWELL for index in range(5)]
    assert f"{start[1]:.6g} {{vdd * 1}}" in lines["vd0"]
    assert lines["vd0"].count("{vdd * 0}") == 1
    assert f"{start[2]:.6g} {{vdd * 1}}" in lines["vd1"]
    assert f"{start[3]:.6g} {{vdd * 1}}" in lines["vd2"]
    assert "{vdd * 0}" not in lines["vd3"]


def test_tank_table_refuses_a_garbled_header(tmp_path):
    folder = tmp_path / "model_tank"
    folder.mkdir()
    for tune in (0, 100):
        np.savetxt(folder / f"tank_{tune}.txt", [[1.8e9, 1.4e-12, 1e-5, 0.8]], header="frequency c g ratio",
                   comments="")
    with pytest.raises(MeasurementError, match="header"):
        bench.read_tank(tmp_path, [0, 100])
