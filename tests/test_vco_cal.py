"""Icarus test of the search logic against a dead, a slow and a normal fdiv"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATTERN = re.compile(r"RESULT scenario=(\w+) code=(\d+) err=(\d+) count=(\d+) busy=(\d+) time_ns=(\d+)")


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


def run(testbench, *arguments):
    print("running", " ".join(arguments))
    result = subprocess.run(["vvp", "-n", str(testbench), *arguments],
                            capture_output=True, text=True, timeout=120, check=True)
    assert "FAIL" not in result.stdout, result.stdout
    assert "busy is high during reset" in result.stdout
    match = PATTERN.search(result.stdout)
    assert match, result.stdout
    code, err, count, busy, time_ns = (int(value) for value in match.groups()[1:])
    assert busy == 0
    assert time_ns <= 3000
    return code, err, count


def test_dead_divider_ends_low_with_err(testbench):
    code, err, count = run(testbench, "+scenario=dead")
    assert (code, err, count) == (0, 1, 0)


def test_slow_vco_ends_low_with_err(testbench):
    code, err, count = run(testbench, "+scenario=slow")
    assert code == 0 and err == 1 and count < 48


@pytest.mark.parametrize("base, step, codes", [
    (1900, 50, (1, 2)),
    (1800, 60, (3,)),
    (2000, 50, (0,)),
    (1400, 40, (14,)),
])
def test_normal_vco_finds_the_smallest_passing_code(testbench, base, step, codes):
    code, err, count = run(testbench, "+scenario=normal", f"+base_mhz={base}", f"+step_mhz={step}")
    assert err == 0 and code in codes


def test_vco_that_never_passes_sets_err(testbench):
    code, err, _ = run(testbench, "+scenario=normal", "+base_mhz=1600", "+step_mhz=20")
    assert code == 15 and err == 1
