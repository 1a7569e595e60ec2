"""Tests of the search harness"""
import math

import pytest

from kainic import search
from kainic.measure import MeasurementError
from kainic.search import SimulationError

FINISH = "/work/benches/logic/search_tb.sv:49: $finish called at 2875000000 (1fs)"
GOOD = "SEARCH code=5 err=0 count=61 busy=0 cycles=42 time_ps=2624000.000"


def ladder(first_passing):
    """A rising table whose first code at or above 61 counts is first_passing.

    Codes below it run at 53 to 58 counts and codes from it at 62.5 counts
    and up, so that no trial lies within one count of a threshold.
    """
    return [1.70e9 + 10e6 * code if code < first_passing else 2.00e9 + 50e6 * (code - first_passing)
            for code in range(search.CODES)]


# Exhaustive sweep

def test_exhaustive_finds_the_first_passing_code():
    print("code 5 is the first at or above 1.952 GHz")
    assert search.exhaustive_code(ladder(5)) == 5


def test_exhaustive_takes_the_threshold_itself_as_passing():
    table = [1.90e9] * 16
    table[9] = 1.952e9
    table[4] = 1.951e9
    assert search.exhaustive_code(table) == 9


def test_exhaustive_gives_15_when_no_code_passes():
    assert search.exhaustive_code([1.60e9 + 20e6 * code for code in range(16)]) == 15


def test_exhaustive_gives_0_when_code_0_passes():
    assert search.exhaustive_code(ladder(0)) == 0


def test_exhaustive_on_a_falling_table_takes_the_smallest_code():
    table = [1.80e9] * 16
    table[3] = 2.0e9
    table[12] = 2.1e9
    assert search.exhaustive_code(table) == 3
    assert search.exhaustive_code(table[::-1]) == 3


@pytest.mark.parametrize("table", [[2e9] * 15, [2e9] * 17, [2e9] * 15 + [math.nan], [2e9] * 15 + [-1.0]])
def test_exhaustive_refuses_a_bad_table(table):
    with pytest.raises(MeasurementError):
        search.exhaustive_code(table)


# Rule walked in Python

def test_rule_on_a_rising_table_matches_the_sweep():
    assert search.search_outcomes(ladder(5)) == [(5, 0)]


def test_rule_follows_the_codes_it_visits():
    print("codes 4 to 7 dip below code 3, so the search ends on 8")
    table = [1.80e9, 1.85e9, 1.90e9, 2.00e9] + [1.88e9] * 4 + [2.05e9 + 50e6 * k for k in range(8)]
    assert search.search_outcomes(table) == [(8, 0)]
    assert search.exhaustive_code(table) == 3


def test_rule_takes_a_dead_vco_as_passing_with_err():
    assert search.search_outcomes([0.0] * 16) == [(0, 1)]
    assert search.search_outcomes([1.60e9 + 20e6 * code for code in range(16)]) == [(15, 1)]


def test_rule_lets_a_count_near_the_threshold_go_either_way():
    table = ladder(8)
    table[7] = 1.94e9
    assert search.search_outcomes(table) == [(7, 0), (8, 0)]
    table[7] = 1.92e9
    assert search.search_outcomes(table) == [(8, 0)]


# Tables in CSV

def test_model_table_reads_every_corner():
    print("the model's table, read back against its own rows at vtune 0.2 V")
    path = search.ROOT / "tests/cases/model_frequencies.csv"
    tables = search.read_tables(path)
    assert sorted(tables) == ["ff_hot", "ss_cold", "tt"]
    rows = [line.split(",") for line in path.read_text().splitlines()[2:]]
    for corner, code in (("tt", 0), ("ff_hot", 2), ("ss_cold", 15)):
        value = next(float(row[3]) for row in rows if row[0] == corner and row[1] == "0.2" and int(row[2]) == code)
        assert tables[corner][code] == round(value * 1e9)


def write_csv(tmp_path, body):
    path = tmp_path / "table.csv"
    path.write_text("# test table\ncorner,vtune,code,frequency_ghz\n" + body)
    return path


def rows(name="tt", codes=range(16), vtune=0.2):
    return "".join(f"{name},{vtune},{code},{2.0 + 0.01 * code}\n" for code in codes)


def test_csv_skips_other_vtune_values(tmp_path):
    tables = search.read_tables(write_csv(tmp_path, rows() + rows(vtune=1.6)))
    assert list(tables) == ["tt"] and tables["tt"][15] == 2.15e9


@pytest.mark.parametrize("body", [
    rows(codes=range(15)),
    rows() + "tt,0.2,3,2.1\n",
    rows().replace("2.05", "two"),
    rows().replace("tt,0.2,7,", "tt,0.2,7"),
    rows().replace("2.05", "nan"),
    rows(vtune=1.6),
    "",
])
def test_csv_refuses_a_garbled_table(tmp_path, body):
    with pytest.raises(MeasurementError):
        search.read_tables(write_csv(tmp_path, body))


def test_csv_refuses_a_missing_file_or_header(tmp_path):
    with pytest.raises(MeasurementError):
        search.read_tables(tmp_path / "absent.csv")
    path = tmp_path / "bare.csv"
    path.write_text(rows())
    with pytest.raises(MeasurementError):
        search.read_tables(path)


# Printout of the search bench

def test_printout_gives_time_code_and_err():
    result = search.parse_search(f"{GOOD}\n{FINISH}\n")
    assert result == (pytest.approx(2.624), 5, 0)


@pytest.mark.parametrize("text", [
    FINISH,
    "",
    GOOD.replace("code=5", "code=x"),
    GOOD.replace("time_ps=2624000.000", "time_ps="),
    GOOD + "\n" + GOOD,
    "SEARCH timeout edges=80\n" + FINISH,
    "WARNING: table.hex: Too many words in the file\n" + GOOD,
    "ERROR: table.hex: Unable to open\n" + GOOD,
    GOOD + "\nsomething else\n",
])
def test_printout_refuses_missing_or_garbled_lines(text):
    with pytest.raises(SimulationError):
        search.parse_search(text)


# vco_cal under Icarus

@pytest.mark.parametrize("first, code, err", [(5, 5, 0), (0, 0, 0), (12, 12, 0)])
def test_search_finds_the_known_code(tmp_path, first, code, err):
    result = search.run_search(ladder(first), tmp_path)
    assert (result.code, result.err) == (code, err)
    print(f"search time {result.time_us:.4f} us")
    assert result.time_us == pytest.approx(41 * 0.0625 + 0.0615, abs=1e-6)


def test_search_with_no_passing_code_ends_on_15_with_err(tmp_path):
    result = search.run_search([1.60e9 + 20e6 * code for code in range(16)], tmp_path)
    assert (result.code, result.err) == (15, 1)


def test_search_on_a_falling_table_follows_the_rule(tmp_path):
    table = [1.80e9, 1.85e9, 1.90e9, 2.00e9] + [1.88e9] * 4 + [2.05e9 + 50e6 * k for k in range(8)]
    result = search.run_search(table, tmp_path)
    assert [(result.code, result.err)] == search.search_outcomes(table)


def test_search_refuses_a_missing_table_file(tmp_path):
    with pytest.raises(SimulationError):
        search.run_table(tmp_path / "absent.hex", tmp_path)


@pytest.mark.parametrize("text", [
    "hello\n",
    "".join(f"{2_000_000_000:016x}\n" for _ in range(8)),
    "".join(f"{2_000_000_000:016x}\n" for _ in range(17)),
    "".join(f"{2_000_000_000:016x}\n" for _ in range(15)) + "2.0e9\n",
])
def test_search_refuses_a_garbled_table_file(tmp_path, text):
    path = tmp_path / "table.hex"
    path.write_text(text)
    with pytest.raises(SimulationError):
        search.run_table(path, tmp_path)
