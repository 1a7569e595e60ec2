"""Tests of the core capacitance reader"""
import importlib.util
from pathlib import Path

import pytest

from kainic.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("post", ROOT / "benches/post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def write(folder, name, capacitance, first=1.95e9, conductance=-1e-2):
    """One wrdata table as benches/core_c.sp writes it: frequency, C, a zero column, G."""
    lines = [f" frequency c_{name} c_{name} g_{name}"]
    for frequency in (first, first * 1.01):
        lines.append(f" {frequency:.10e} {capacitance:.10e} 0.0 {conductance:.10e}")
    (folder / f"core_c_{name}.txt").write_text("\n".join(lines) + "\n")


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def test_known_capacitances(tmp_path, capsys):
    print("core_c: 2.1 pF at vtune 0.2 V and 3.6 pF at 1.6 V")
    write(tmp_path, "top", 2.1e-12)
    write(tmp_path, "bottom", 3.6e-12)
    post.core_c(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["c_top_pf"] == pytest.approx(2.1, rel=1e-4)
    assert found["c_bottom_pf"] == pytest.approx(3.6, rel=1e-4)


def test_ends_kept_apart(tmp_path, capsys):
    print("core_c: the two vtune ends in the other order")
    write(tmp_path, "top", 3.6e-12)
    write(tmp_path, "bottom", 2.1e-12)
    post.core_c(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["c_top_pf"] == pytest.approx(3.6, rel=1e-4)
    assert found["c_bottom_pf"] == pytest.approx(2.1, rel=1e-4)


def test_swapped_sources_fail(tmp_path):
    print("core_c: negative capacitance from swapped tank sources")
    write(tmp_path, "top", -2.1e-12)
    write(tmp_path, "bottom", 3.6e-12)
    with pytest.raises(MeasurementError):
        post.core_c(tmp_path)


def test_missing_end_fails(tmp_path):
    print("core_c: no table for vtune 1.6 V")
    write(tmp_path, "top", 2.1e-12)
    with pytest.raises(MeasurementError):
        post.core_c(tmp_path)


def test_garbled_table_fails(tmp_path):
    print("core_c: a row that is not numbers")
    write(tmp_path, "top", 2.1e-12)
    (tmp_path / "core_c_bottom.txt").write_text(" frequency c_bottom c_bottom g_bottom\n 1.95e9 abc 0 0\n")
    with pytest.raises(MeasurementError):
        post.core_c(tmp_path)


def test_other_frequency_fails(tmp_path):
    print("core_c: first point away from 1.95 GHz")
    write(tmp_path, "top", 2.1e-12, first=1.0e9)
    write(tmp_path, "bottom", 3.6e-12)
    with pytest.raises(MeasurementError):
        post.core_c(tmp_path)
