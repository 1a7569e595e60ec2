"""Tests of the model frequency table generator"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_table  # noqa: E402
import plots  # noqa: E402
from kainic import search  # noqa: E402


def known_table(base):
    return {code: (base + 0.05 * code, base - 0.1 + 0.04 * code, base - 0.6 + 0.02 * code) for code in range(16)}


def test_table_reads_back_as_the_logic_bench_reads_it(tmp_path):
    print("two corners at three vtune values, read back at vtune 0.2 V")
    path = tmp_path / "table.csv"
    path.write_text(model_table.table_text({"tt": known_table(2.0), "ss_cold": known_table(1.98)}, "run X"))
    assert path.read_text().startswith("# Written by scripts/model_table.py from run X")
    tables = search.read_tables(path)
    assert tables["tt"][3] == round(2.15e9)
    assert tables["ss_cold"][0] == round(1.98e9)
    assert search.read_tables(path, vtune=1.6)["tt"][1] == round(1.42e9)


def test_table_refuses_a_code_without_an_lc_mode():
    table = known_table(2.0)
    table[15] = (float("nan"), 2.5, 1.7)
    with pytest.raises(plots.RunError, match="code 15"):
        model_table.table_text({"tt": table}, "run X")


def test_missing_run_fails(tmp_path, capsys):
    assert model_table.main([str(tmp_path / "nothing"), "run X", str(tmp_path / "out.csv")]) == 1
    assert "missing" in capsys.readouterr().err
