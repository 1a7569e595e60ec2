"""Icarus test of the search logic against a dead, a slow and a normal fdiv"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PERIOD_PS = 62500
RESULT = re.compile(r"RESULT scenario=(\w+) code=(\d+) err=(\d+) count=(\d+) busy=(\d+) time_ps=(\d+)")
CODE = re.compile(r"CODE time_ps=(\d+) code=(\d+)")

# Reference edges after release at which the code may change: the first
# trial's code 7 at edge 2, then a decision every 10 cycles, the last at 42.
CODE_EDGES = (2, 12, 22, 32, 42)


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    image = tmp_path_factory.mktemp("icarus") / "vco_cal_tb"
    print("compiling vco_cal with Icarus")
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    str(ROOT / "rtl/vco_cal.sv"), str(ROOT / "tests/vco_cal_tb.sv")],
                   check=True)
    return image


def edge_of(time_ps):
    """Reference edge after release on which a change at time_ps landed."""
    return -(-time_ps // PERIOD_PS)


def run(testbench, *arguments):
    print("running", " ".join(arguments))
    result = subprocess.run(["vvp", "-n", str(testbench), *arguments],
                            capture_output=True, text=True, timeout=120, check=True)
    assert "FAIL" not in result.stdout, result.stdout
    assert "busy is high during reset" in result.stdout
    assert "code is 0 during reset" in result.stdout
    match = RESULT.search(result.stdout)
    assert match, result.stdout
    code, err, count, busy, time_ps = (int(value) for value in match.groups()[1:])
    assert busy == 0
    assert edge_of(time_ps) == 42
    changes = [(int(time), int(value)) for time, value in CODE.findall(result.stdout)]
    return code, err, count, changes


def check_sequence(changes):
    """The first trial at edge 2 with code 7, and every later change on a decision edge."""
    assert changes, "the code never changed after release"
    assert changes[0][1] == 7 and edge_of(changes[0][0]) == 2, changes
    edges = [edge_of(time) for time, _ in changes]
    assert edges[:4] == [2, 12, 22, 32], changes
    assert set(edges) <= set(CODE_EDGES), changes


def test_dead_divider_ends_low_with_err(testbench):
    code, err, count, changes = run(testbench, "+scenario=dead")
    assert (code, err, count) == (0, 1, 0)
    check_sequence(changes)
    assert [value for _, value in changes[:4]] == [7, 3, 1, 0]


def test_slow_vco_ends_low_with_err(testbench):
    code, err, count, changes = run(testbench, "+scenario=slow")
    assert code == 0 and err == 1 and count < 48
    check_sequence(changes)


@pytest.mark.parametrize("base, step, codes", [
    (1900, 50, (1, 2)),
    (1800, 60, (3,)),
    (2000, 50, (0,)),
    (1400, 40, (14,)),
])
def test_normal_vco_finds_the_smallest_passing_code(testbench, base, step, codes):
    code, err, count, changes = run(testbench, "+scenario=normal", f"+base_mhz={base}", f"+step_mhz={step}")
    assert err == 0 and code in codes
    check_sequence(changes)


def test_first_trial_climbs_on_a_slow_band(testbench):
    print("a band that fails at code 7 moves the second trial to code 11")
    _, _, _, changes = run(testbench, "+scenario=normal", "+base_mhz=1400", "+step_mhz=40")
    assert [value for _, value in changes[:2]] == [7, 11]


def test_vco_that_never_passes_sets_err(testbench):
    code, err, _, changes = run(testbench, "+scenario=normal", "+base_mhz=1600", "+step_mhz=20")
    assert code == 15 and err == 1
    check_sequence(changes)
