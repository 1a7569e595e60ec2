"""Tests of the pair and tank admittance across the tank"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kainic.admittance import across_tank
from kainic.measure import MeasurementError
from printout import figures

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("post", ROOT / "benches/post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def write_run(path, capacitance_name, conductance_name, capacitance, conductance, first=1.9e9):
    """An AC run as wrdata writes it, three points from the first frequency."""
    frequency = np.array([first, first + 0.05e9, first + 0.1e9])
    table = np.column_stack([frequency, np.full(3, capacitance), np.full(3, conductance)])
    np.savetxt(path, table, header=f"frequency {capacitance_name} {conductance_name}", comments="")


def test_known_admittance():
    print("admittance: 148 fF and -10.5 mS at 1.9 GHz")
    columns = {"frequency": np.array([1.9e9, 1.95e9]), "c": np.array([148e-15, 148e-15]),
               "g": np.array([-10.5e-3, -10.5e-3])}
    capacitance, conductance = across_tank(columns, "c", "g")
    assert capacitance == pytest.approx(148e-15, rel=1e-6, abs=0)
    assert conductance == pytest.approx(-10.5e-3, rel=1e-6, abs=0)


def test_swapped_sources_fail():
    print("admittance: negative capacitance from swapped tank sources")
    columns = {"frequency": np.array([1.9e9]), "c": np.array([-148e-15]), "g": np.array([10.5e-3])}
    with pytest.raises(MeasurementError):
        across_tank(columns, "c", "g")


def test_wrong_frequency_fails():
    print("admittance: first point off 1.9 GHz")
    columns = {"frequency": np.array([1.95e9]), "c": np.array([148e-15]), "g": np.array([-10.5e-3])}
    with pytest.raises(MeasurementError):
        across_tank(columns, "c", "g")


def test_pair_figures(tmp_path, capsys):
    print("pair_ac: figures from a known run")
    write_run(tmp_path / "pair_ac.txt", "c_pair", "g_pair", 148.7e-15, -10.5e-3)
    post.pair_ac(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["c_pair_ff"] == pytest.approx(148.7, rel=1e-3)
    assert found["g_negative_ms"] == pytest.approx(10.5, rel=1e-3)


def test_tank_figures(tmp_path, capsys):
    print("tank_ac: figures from known runs at both vtune ends")
    write_run(tmp_path / "tank_low.txt", "c_tank", "g_tank", 1.73e-12, 2.4e-4)
    write_run(tmp_path / "tank_high.txt", "c_tank", "g_tank", 3.25e-12, 3.7e-5)
    post.tank_ac(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["c_low_pf"] == pytest.approx(1.73, rel=1e-3)
    assert found["c_high_pf"] == pytest.approx(3.25, rel=1e-3)


def test_missing_run_fails(tmp_path):
    print("tank_ac: the run at vtune 1.6 V is missing")
    write_run(tmp_path / "tank_low.txt", "c_tank", "g_tank", 1.73e-12, 2.4e-4)
    with pytest.raises(MeasurementError):
        post.tank_ac(tmp_path)


def test_garbled_run_fails(tmp_path):
    print("pair_ac: a value that is not a number")
    path = tmp_path / "pair_ac.txt"
    path.write_text("frequency c_pair g_pair\n1.9e9 nan -1e-2\n1.95e9 1e-13 -1e-2\n")
    with pytest.raises(MeasurementError):
        post.pair_ac(tmp_path)


@pytest.mark.parametrize("top, bottom", [(2.1e-12, 3.6e-12), (3.6e-12, 2.1e-12)])
def test_core_figures(tmp_path, capsys, top, bottom):
    print(f"core_c: {top * 1e12:.1f} pF at vtune 0.2 V and {bottom * 1e12:.1f} pF at 1.6 V, kept apart")
    write_run(tmp_path / "core_c_top.txt", "c_top", "g_top", top, -1e-2, first=1.95e9)
    write_run(tmp_path / "core_c_bottom.txt", "c_bottom", "g_bottom", bottom, -1e-2, first=1.95e9)
    post.core_c(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["c_top_pf"] == pytest.approx(top * 1e12, rel=1e-4)
    assert found["c_bottom_pf"] == pytest.approx(bottom * 1e12, rel=1e-4)


@pytest.mark.parametrize("case", ["swapped", "missing", "garbled", "frequency"])
def test_core_bad_runs_fail(tmp_path, case):
    print(f"core_c: a {case} run must fail")
    top = -2.1e-12 if case == "swapped" else 2.1e-12
    write_run(tmp_path / "core_c_top.txt", "c_top", "g_top", top, -1e-2,
              first=1.0e9 if case == "frequency" else 1.95e9)
    if case == "garbled":
        (tmp_path / "core_c_bottom.txt").write_text("frequency c_bottom g_bottom\n1.95e9 abc 0\n2.0e9 1e-12 0\n")
    elif case != "missing":
        write_run(tmp_path / "core_c_bottom.txt", "c_bottom", "g_bottom", 3.6e-12, -1e-2, first=1.95e9)
    with pytest.raises(MeasurementError):
        post.core_c(tmp_path)
