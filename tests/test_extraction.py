"""Tests of the extraction with merged fingers"""
import subprocess
import sys
from pathlib import Path

import pytest

from kainic.extraction import ExtractionError, capacitance_ff, finish, parse, spice_number

ROOT = Path(__file__).resolve().parent.parent

SCHEMATIC = """\
* cell
.subckt cell a y bias vdd vss
XM1 y a mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input
XM2 mid bias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
XC1 y vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
cw_y y vss 2f
.ends cell
"""

# Two fingers of M1 share their drain, which Magic gives to one finger
FINGERS = """\
.subckt cell_flat vss y a bias vdd
X0 y a a_10_20# vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.2 ps=2 w=1 l=0.15
X1 a_10_20# a y vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0 ps=0 w=1 l=0.15
X2 a_10_20# bias vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.5 ps=5 w=4 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.3 ps=3 w=1 l=0.15
X4 y vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 y vss 1.5f
C1 a_10_20# a 0.25f
.ends
"""

MERGED = """\
.subckt cell_flat vss y a bias vdd
X0 y a a_10_20# vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.2 ps=2 w=1 l=0.15 M=2
X2 a_10_20# bias vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.5 ps=5 w=4 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.3 ps=3 w=1 l=0.15
X4 y vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 y vss 1.5f
C1 a_10_20# a 0.25f
.ends
"""


def build(merged=MERGED, fingers=FINGERS, schematic=SCHEMATIC):
    return finish(parse(merged), parse(fingers), parse(schematic, "cell"), "cell", "cell.gds")


def device_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_known_netlist():
    print("extraction: ports in schematic order, inner net named, junctions summed")
    text, notes = build()
    assert ".subckt cell a y bias vdd vss" in text
    assert text.rstrip().endswith(".ends cell")

    # Check the inner net and the merged junctions
    assert "a_10_20" not in text
    line = device_line(text, "X0")
    assert line.startswith("X0 y a mid vss sky130_fd_pr__nfet_01v8")
    assert "ad=0.2 pd=1.5 as=0.2 ps=2" in line
    assert line.endswith("M=2 mult=2")
    assert "mult" not in device_line(text, "X2")
    assert "C1 mid a 0.25f" in text
    assert notes == {"extra_labels": [], "unmatched": [], "unnamed": []}


def test_merged_device_with_its_own_mult_fails():
    print("extraction: a merged device that already carries mult is refused")
    with pytest.raises(ExtractionError, match="both M and mult"):
        build(merged=MERGED.replace("l=0.15 M=2", "l=0.15 M=2 mult=3"))


def test_missing_port_fails():
    print("extraction: a schematic port with no label must fail")
    merged = MERGED.replace(" bias vdd\n", " vdd\n", 1)
    with pytest.raises(ExtractionError, match="no port bias"):
        build(merged=merged)


def test_label_that_is_no_port_stays_inner():
    print("extraction: a label that is no port becomes an inner net")
    merged = MERGED.replace(" bias vdd\n", " bias vdd probe\n", 1)
    _, notes = build(merged=merged)
    assert notes["extra_labels"] == ["probe"]


def test_fingers_that_disagree_fail():
    print("extraction: M that the fingers do not add up to must fail")
    merged = MERGED.replace("M=2", "M=3")
    with pytest.raises(ExtractionError, match="M=3"):
        build(merged=merged)


def test_garbled_capacitor_fails():
    print("extraction: a capacitor with no value must fail")
    with pytest.raises(ExtractionError):
        parse(MERGED.replace("C0 y vss 1.5f", "C0 y vss"))
    with pytest.raises(ExtractionError):
        build(merged=MERGED.replace("1.5f", "1.5x"))


def test_missing_end_fails():
    print("extraction: a netlist cut short must fail")
    with pytest.raises(ExtractionError, match="no .ends"):
        parse(MERGED.replace(".ends\n", ""))
    with pytest.raises(ExtractionError, match="no subcircuit"):
        parse("* nothing here\n")


def test_magic_error_fails(tmp_path):
    print("extraction: Magic on a GDS without the cell must fail loudly")
    gds = tmp_path / "gds"
    gds.mkdir()
    (gds / "cell.gds").write_bytes(b"\0" * 64)
    schematics = tmp_path / "cells"
    schematics.mkdir()
    (schematics / "cell.spice").write_text(SCHEMATIC)
    result = subprocess.run([sys.executable, str(ROOT / "scripts/extract.py"), "cell", "--gds", str(gds),
                             "--schematics", str(schematics), "--output", str(tmp_path / "out"),
                             "--work", str(tmp_path / "work")], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "FAILED" in result.stderr
    assert not (tmp_path / "out/cell.spice").exists()


def test_capacitance_units():
    print("extraction: 0.49 pF, 12.5 fF and 0 read as fF, a number without its scale fails")
    assert capacitance_ff("0.49084p") == pytest.approx(490.84)
    assert capacitance_ff("12.5f") == pytest.approx(12.5)
    assert capacitance_ff("0") == 0.0
    with pytest.raises(ExtractionError):
        capacitance_ff("12.5")
    with pytest.raises(ExtractionError):
        capacitance_ff("12.5x")


def test_parameter_suffixes():
    print("extraction: 5.9356k and 2u read with their scales")
    assert spice_number("5.9356k") == pytest.approx(5935.6)
    assert spice_number("2u") == pytest.approx(2e-6)
    assert spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(ExtractionError):
        spice_number("k5")
