"""Tests of the NIC unit noise measurement"""
import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from kainic import noise
from kainic.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("post", ROOT / "benches/post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

PORT_SQUARED = 8.5e4
TANK_27 = noise.tank_loss_noise(noise.FREQUENCY, 27.0)
NFET = "msky130_fd_pr__nfet_01v8"
LONE_RESISTOR = """* lone resistor across the noise port
i_probe 0 a dc 0 ac 1
r_lone a 0 1.2k
.temp 26.85
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise
option sparse
noise v(a) i_probe lin 1 1.95g 1.95g 1
setplot noise1
wrdata {path} all
.endc
.end
"""


def write_run(path, currents, frequency=noise.FREQUENCY, port_squared=PORT_SQUARED):
    """A noise1 wrdata file whose devices inject the given currents in A^2/Hz.

    Resistor names take ngspice's onoise_NAME_thermal form and MOSFET names
    its onoise.NAME.id form, as the kit's devices do.
    """
    header, values = ["frequency", "frequency", "inoise_spectrum"], [frequency, frequency, 0.0]
    total = 0.0
    for device, current in currents.items():
        output = current * port_squared
        total += output
        if device.startswith("m."):
            header += [f"onoise.{device}", f"onoise.{device}.id", f"onoise.{device}.1overf"]
        else:
            header += [f"onoise_{device}", f"onoise_{device}_thermal", f"onoise_{device}_1overf"]
        values += [output, output, 0.0]
    header.append("onoise_spectrum")
    values += [total]
    values[2] = total / port_squared
    path.write_text(" ".join(header) + "\n" + " ".join(f"{value:.10e}" for value in values) + "\n")
    return path


def tank(share=1.0):
    half = share * TANK_27 / 2
    return {"r.xinductor.r_p": half, "r.xinductor.r_n": half}


def test_lone_resistor_from_ngspice(tmp_path):
    print("ngspice .noise on a lone 1.2 kohm resistor at 300 K gives 4kT/R")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    output = tmp_path / "lone.txt"
    deck = tmp_path / "lone.sp"
    deck.write_text(LONE_RESISTOR.format(path=output))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    current = noise.referred(noise.read_densities(output))
    assert list(current) == ["r_lone"]
    assert current["r_lone"] == pytest.approx(4 * noise.BOLTZMANN * 300.0 / 1200, rel=1e-3, abs=0)
    assert current["r_lone"] == pytest.approx(1.38e-23, rel=0.01, abs=0)


def test_lone_resistor_in_the_unit(tmp_path):
    print("a 1.2 kohm shunt alone is referred to 4kT/R and lands in the shunt group")
    shunt = 4 * noise.BOLTZMANN * 300.0 / 1200
    densities = noise.read_densities(write_run(tmp_path / "run.txt", {"r.xnic.xrs.rbody": shunt}))
    groups = noise.grouped(densities)
    assert groups["shunt"] == pytest.approx(1.38e-23, rel=0.01, abs=0)
    assert sum(groups.values()) == pytest.approx(groups["shunt"], rel=1e-6, abs=0)


def test_tank_loss_by_hand():
    print("4kT Re(1/Z) of 3 nH with 3.43 ohm at 1.95 GHz and 27 C")
    kelvin = 300.15
    omega = 2 * 3.141592653589793 * 1.95e9
    conductance = 3.43 / (3.43 ** 2 + (omega * 3e-9) ** 2)
    assert TANK_27 == pytest.approx(4 * 1.380649e-23 * kelvin * conductance, rel=1e-6, abs=0)
    assert TANK_27 == pytest.approx(4.17e-23, rel=0.01, abs=0)
    assert noise.tank_loss_noise(noise.FREQUENCY, 85.0) > TANK_27 > noise.tank_loss_noise(noise.FREQUENCY, -40.0)


@pytest.mark.parametrize("shunt, tail", [(3e-23, 1e-23), (1e-23, 3e-23)])
def test_shares_in_both_orders(tmp_path, shunt, tail):
    print(f"shunt {shunt:.1g} and tail {tail:.1g} A^2/Hz share the unit's noise")
    currents = tank() | {"r.xnic.xrs.rbody": shunt, f"m.xmirror.xt0p_0.{NFET}": tail}
    on = noise.read_densities(write_run(tmp_path / "on.txt", currents))
    off = noise.read_densities(write_run(tmp_path / "off.txt", tank() | {"r.xnic.xrs.rbody": shunt / 100}))
    result = noise.figures(on, off, 27.0)
    assert result["on"]["shares"]["shunt"] == pytest.approx(100 * shunt / (shunt + tail))
    assert result["on"]["shares"]["tails"] == pytest.approx(100 * tail / (shunt + tail))
    assert result["on"]["unit"] == pytest.approx(4e-23, rel=1e-6, abs=0)
    assert result["off"]["unit"] == pytest.approx(shunt / 100, rel=1e-6, abs=0)
    assert result["on"]["tank"] == pytest.approx(TANK_27, rel=1e-6, abs=0)


def test_groups_keep_close_names_apart():
    print("xm10 is a bleed, xm1 the core, a tail's gate diode the mirror")
    assert noise.group_of(noise.instance_path(f"m.xnic.xm10.{NFET}")) == "bleeds"
    assert noise.group_of(noise.instance_path(f"m.xnic.xm1.{NFET}")) == "core"
    assert noise.group_of(noise.instance_path(f"m.xmirror.xtd0_0.{NFET}")) == "mirror"
    assert noise.group_of(noise.instance_path(f"m.xmirror.xt0n_0.{NFET}")) == "tails"
    assert noise.group_of(noise.instance_path("r.xnic.xrbp.rhead")) == "followers"
    assert noise.group_of(noise.instance_path("rnbias")) == noise.BENCH_GROUP


def test_missing_file_fails(tmp_path):
    print("a missing run fails")
    with pytest.raises(MeasurementError):
        noise.read_densities(tmp_path / "absent.txt")


def test_garbled_row_fails(tmp_path):
    print("a row with a word in it, or a value short, fails")
    path = write_run(tmp_path / "run.txt", tank())
    header, row = path.read_text().splitlines()
    path.write_text(header + "\n" + row.replace(row.split()[3], "garbled", 1) + "\n")
    with pytest.raises(MeasurementError):
        noise.read_densities(path)
    path.write_text(header + "\n" + " ".join(row.split()[:-1]) + "\n")
    with pytest.raises(MeasurementError):
        noise.read_densities(path)


def test_other_frequency_fails(tmp_path):
    print("a run at another frequency fails")
    with pytest.raises(MeasurementError):
        noise.read_densities(write_run(tmp_path / "run.txt", tank(), frequency=1.9e9))


def test_lost_device_fails(tmp_path):
    print("device vectors that do not add up to onoise_spectrum fail")
    path = write_run(tmp_path / "run.txt", tank() | {"r.xnic.xrs.rbody": 1e-23})
    header, row = path.read_text().splitlines()
    names, values = header.split(), row.split()
    keep = [index for index, name in enumerate(names) if "xrs" not in name]
    path.write_text(" ".join(names[index] for index in keep) + "\n" + " ".join(values[index] for index in keep) + "\n")
    with pytest.raises(MeasurementError, match="adds to"):
        noise.referred(noise.read_densities(path))


def test_missing_spectrum_fails(tmp_path):
    print("a run without onoise_spectrum fails")
    path = write_run(tmp_path / "run.txt", tank())
    header, row = path.read_text().splitlines()
    path.write_text(header.replace("onoise_spectrum", "other_vector") + "\n" + row + "\n")
    with pytest.raises(MeasurementError):
        noise.referred(noise.read_densities(path))


def test_wrong_tank_fails(tmp_path):
    print("a tank that is not the fixture's inductor fails the referral check")
    on = noise.read_densities(write_run(tmp_path / "on.txt", tank(2.0) | {"r.xnic.xrs.rbody": 1e-23}))
    off = noise.read_densities(write_run(tmp_path / "off.txt", tank() | {"r.xnic.xrs.rbody": 1e-25}))
    with pytest.raises(MeasurementError, match="tank noise"):
        noise.figures(on, off, 27.0)


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    print("post.py nic_noise prints the unit against the tank")
    write_run(tmp_path / "nic_noise_1.txt", tank() | {"r.xnic.xrs.rbody": TANK_27 / 2, f"m.xnic.xm1.{NFET}": TANK_27})
    write_run(tmp_path / "nic_noise_0.txt", tank() | {"r.xnic.xrs.rbody": TANK_27 / 100})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert post.main(["nic_noise"]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name] = float(value)
    assert printed["unit_on_over_tank_pct"] == pytest.approx(150, rel=1e-3)
    assert printed["shunt_on_over_tank_pct"] == pytest.approx(50, rel=1e-3)
    assert printed["share_on_shunt_pct"] == pytest.approx(100 / 3, rel=1e-3)
    assert printed["unit_off_over_tank_pct"] == pytest.approx(1, rel=1e-3)


def test_post_without_temperature_fails(tmp_path, monkeypatch):
    print("post.py nic_noise without SIGNOFF_TEMP fails")
    write_run(tmp_path / "nic_noise_1.txt", tank())
    write_run(tmp_path / "nic_noise_0.txt", tank())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert post.main(["nic_noise"]) == 1
