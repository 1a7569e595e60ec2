"""Tests of the bench post script on synthetic waveforms"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kainic.measure import MeasurementError
from printout import figures

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("post", ROOT / "benches/post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

VDD = 1.8


def bit_columns(code):
    return [((code >> bit) & 1) * VDD for bit in (3, 2, 1, 0)]


def write_sweep(folder, tune_name, frequencies, currents, dwell=22e-9, step=10e-12, codes=8):
    """A sweep of codes 0 to codes - 1 as benches/band.sp writes it."""
    t = np.arange(0, codes * dwell, step)
    code = np.minimum((t // dwell).astype(int), codes - 1)
    phase = 2 * np.pi * np.cumsum([frequencies[value] for value in code]) * step
    columns = [t, 0.4 * np.sin(phase), *np.array([bit_columns(value) for value in code]).T,
               np.array([currents[value] for value in code])]
    path = post.sweep_path(folder, tune_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), header="time vd b3 b2 b1 b0 ivdd", comments="")
    return path


def ladder(base_ghz, step_mhz, divide=1.0):
    return [(base_ghz * 1e9 + code * step_mhz * 1e6) / divide for code in range(8)]


SCHEMATIC_CORE = """\
.subckt vco_core lp ln vtune iref en d3 d2 d1 d0 ptail nbias vdd vss
xpair lp ln ptail vss vco_pair
xnic0 lp ln s0p s0n f0 h0 gb vdd vss vco_nic
.ends vco_core
"""

FLAT_CORE = """\
* vco_core, extracted by the project
.subckt vco_core lp ln vtune iref en d3 d2 d1 d0 ptail nbias vdd vss
X208 w_1 xnic0_dp s0p s0p sky130_fd_pr__nfet_01v8 w=8 l=0.2 M=8
C1 xnic0_dp vss 1.5f
.ends
"""


@pytest.fixture
def supply(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC_CORE)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def test_band_prints_curve_codes_and_figures(tmp_path, supply, capsys):
    print("band on a 50 MHz ladder with a ratio of 1.25")
    write_sweep(tmp_path, "low", ladder(1.93, 50), [5e-3] * 8, codes=post.BAND_CODES["low"])
    write_sweep(tmp_path, "high", ladder(1.93, 50, 1.25), [5e-3] * 8, codes=post.BAND_CODES["high"])
    post.band(tmp_path)
    output = capsys.readouterr().out
    found = figures(output)
    assert "calibrated codes: 0 1" in output
    assert "code  1: 1.9800 GHz at vtune 0.2 V, 1.5840 GHz at vtune 1.6 V" in output
    assert "code  2: 2.0300 GHz at vtune 0.2 V\n" in output
    assert found["fmax_ghz"] == pytest.approx(1.93, rel=1e-3)
    assert found["fmin_ghz"] == pytest.approx(1.584, rel=1e-3)
    assert found["ratio"] == pytest.approx(1.25, rel=1e-3)
    assert found["step_min_mhz"] == pytest.approx(50, rel=2e-2)
    assert found["step_max_mhz"] == pytest.approx(50, rel=2e-2)
    assert found["rising"] == 1


def test_band_reports_where_the_frequency_falls(tmp_path, supply, capsys):
    low = ladder(1.93, 50)
    low[2] = low[1] - 20e6
    write_sweep(tmp_path, "low", low, [5e-3] * 8, codes=post.BAND_CODES["low"])
    write_sweep(tmp_path, "high", ladder(1.93, 50, 1.25), [5e-3] * 8, codes=post.BAND_CODES["high"])
    post.band(tmp_path)
    output = capsys.readouterr().out
    assert figures(output)["rising"] == 0
    assert "vtune 0.2 V: the frequency first falls at code 2" in output
    assert figures(output)["step_min_mhz"] == pytest.approx(-20, rel=2e-2)


def test_band_prints_the_highest_frequency_when_no_code_passes(tmp_path, supply, capsys):
    print("no code passes, and the 1.6 V deck stops at code 3, so the bench fails after the printout")
    write_sweep(tmp_path, "low", ladder(1.70, 20), [5e-3] * 8, codes=post.BAND_CODES["low"])
    write_sweep(tmp_path, "high", ladder(1.70, 20, 1.25), [5e-3] * 8, codes=post.BAND_CODES["high"])
    with pytest.raises(MeasurementError, match="code 2"):
        post.band(tmp_path)
    output = capsys.readouterr().out
    assert "no swept code reaches 1.952 GHz; code 2, the highest at 1.7400 GHz" in output


def test_band_refuses_a_high_sweep_of_eight_codes(tmp_path, supply):
    write_sweep(tmp_path, "low", ladder(1.93, 50), [5e-3] * 8, codes=post.BAND_CODES["low"])
    write_sweep(tmp_path, "high", ladder(1.93, 50, 1.25), [5e-3] * 8)
    with pytest.raises(MeasurementError, match="need codes 0, 1$"):
        post.band(tmp_path)


def test_band_refuses_c_hi_at_the_top_of_the_sweep(tmp_path, supply):
    write_sweep(tmp_path, "low", ladder(1.86, 50), [5e-3] * 8, codes=post.BAND_CODES["low"])
    write_sweep(tmp_path, "high", ladder(1.86, 50, 1.25), [5e-3] * 8, codes=post.BAND_CODES["high"])
    with pytest.raises(MeasurementError, match="code 3"):
        post.band(tmp_path)


def test_band_refuses_a_missing_sweep(tmp_path, supply):
    write_sweep(tmp_path, "low", ladder(1.93, 50), [5e-3] * 8, codes=post.BAND_CODES["low"])
    with pytest.raises(MeasurementError):
        post.band(tmp_path)


@pytest.mark.parametrize("low_currents, high_currents, worst", [
    ({0: 7e-3, 1: 8e-3}, {0: 6e-3, 1: 6e-3}, 8.0),
    ({0: 7e-3, 1: 6e-3}, {0: 9e-3, 1: 6e-3}, 9.0),
    ({0: 6e-3, 1: 6e-3}, {0: 6e-3, 1: 8.5e-3}, 8.5),
])
def test_current_takes_the_worst_code_and_end(tmp_path, supply, capsys, low_currents, high_currents, worst):
    print("current at codes 0 and 1 at both vtune ends, worst of four")
    for name, chosen in (("low", low_currents), ("high", high_currents)):
        currents = [5e-3] * 8
        for code, value in chosen.items():
            currents[code] = value
        write_sweep(tmp_path, name, ladder(1.93, 50, 1.0 if name == "low" else 1.25), currents,
                    codes=post.SHORT_CODES)
    post.current(tmp_path)
    assert figures(capsys.readouterr().out)["ivdd_ma"] == pytest.approx(worst, rel=1e-6)


def test_current_refuses_a_sweep_without_current(tmp_path, supply):
    write_sweep(tmp_path, "low", ladder(1.93, 50), [5e-3] * 8, codes=post.SHORT_CODES)
    path = write_sweep(tmp_path, "high", ladder(1.93, 50, 1.25), [5e-3] * 8, codes=post.SHORT_CODES)
    path.write_text(path.read_text().replace("ivdd", "iother", 1))
    with pytest.raises(MeasurementError):
        post.current(tmp_path)


def test_current_refuses_a_negative_current(tmp_path, supply):
    write_sweep(tmp_path, "low", ladder(1.93, 50), [-5e-3] * 8, codes=post.SHORT_CODES)
    write_sweep(tmp_path, "high", ladder(1.93, 50, 1.25), [-5e-3] * 8, codes=post.SHORT_CODES)
    with pytest.raises(MeasurementError):
        post.current(tmp_path)


def write_startup(folder, code, tune_name, swing=0.5, tau=5e-9, gate_offset=0.0, drains=None, sources=None,
                  stop=100e-9, step=10e-12, f0=2.0e9):
    """One start-up run as benches/wave.sp writes it."""
    t = np.arange(0, stop + step / 2, step)
    envelope = swing * (1 - np.exp(-np.maximum(t - post.ENABLE_TIME, 0) / tau))
    carrier = np.sin(2 * np.pi * f0 * t)
    roles = {"vd": envelope * (carrier + 0.01 * np.sin(2 * np.pi * 3 * f0 * t))}
    for bit in range(4):
        roles[f"m1_drain_{bit}"] = (drains or {}).get(bit, 1.0) + 0.1 * carrier
        roles[f"m1_source_{bit}"] = np.full_like(t, (sources or {}).get(bit, 0.4))
    roles["gate_p"] = gate_offset + 0.3 * carrier
    roles["gate_n"] = gate_offset - 0.3 * carrier
    roles["tune"] = np.full_like(t, post.TUNES[tune_name])
    roles["supply"] = np.full_like(t, VDD)
    nodes = post.run_probes()
    names = ["time", "vd", "b3", "b2", "b1", "b0", *nodes.values()]
    columns = [t, roles["vd"], *[np.full_like(t, level) for level in bit_columns(code)],
               *[roles[role] for role in nodes]]
    path = Path(folder) / post.startup_folder(code, tune_name) / "startup.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
    return path


def wave_case(folder):
    """Codes 0 and 1 calibrate, so the runs are codes 0, 1 and 2 at both ends."""
    write_sweep(folder, "low", ladder(1.93, 50), [5e-3] * 8, codes=post.SHORT_CODES)
    for code in (0, 1, 2):
        for name in post.TUNES:
            write_startup(folder, code, name)


def test_wave_figures_of_known_runs(tmp_path, supply, capsys):
    print("wave on six known start-up runs")
    wave_case(tmp_path)
    write_startup(tmp_path, 2, "high", swing=0.42, tau=8e-9, drains={0: 0.2, 1: 0.55}, sources={0: 0.1, 1: 0.4})
    write_startup(tmp_path, 1, "high", gate_offset=-0.05)
    post.wave(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["swing_mv"] == pytest.approx(420, rel=2e-3)
    assert found["hd3_dbc"] == pytest.approx(-40, abs=0.3)
    assert found["t90_ns"] == pytest.approx(8 * np.log(10), abs=1.0)
    assert found["varactor_oxide_v"] == pytest.approx(VDD + 0.35, abs=2e-3)
    assert found["m1_vds_v"] == pytest.approx(0.05, abs=2e-3)
    assert found["tail_vds_v"] == pytest.approx(0.4, abs=1e-6)
    assert not {"first", "last"} & set(found)


def test_wave_takes_device_voltages_from_the_code_above_only(tmp_path, supply, capsys):
    wave_case(tmp_path)
    write_startup(tmp_path, 1, "low", drains={0: 0.45}, sources={0: 0.1})
    write_startup(tmp_path, 2, "low", drains={1: 0.8}, sources={1: 0.2})
    post.wave(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["m1_vds_v"] == pytest.approx(0.5, abs=2e-3)
    assert found["tail_vds_v"] == pytest.approx(0.2, abs=1e-6)


def test_wave_refuses_a_missing_run(tmp_path, supply):
    wave_case(tmp_path)
    (tmp_path / post.startup_folder(2, "high") / "startup.txt").unlink()
    with pytest.raises(MeasurementError):
        post.wave(tmp_path)


def test_wave_refuses_a_run_the_rule_did_not_ask_for(tmp_path, supply):
    wave_case(tmp_path)
    write_startup(tmp_path, 3, "low")
    with pytest.raises(MeasurementError):
        post.wave(tmp_path)


def test_wave_refuses_a_short_run(tmp_path, supply):
    wave_case(tmp_path)
    write_startup(tmp_path, 1, "low", stop=60e-9)
    with pytest.raises(MeasurementError):
        post.wave(tmp_path)


def test_startup_codes_are_the_calibrated_codes_and_the_code_above(tmp_path, supply):
    write_sweep(tmp_path, "low", ladder(1.93, 50), [5e-3] * 8, codes=post.SHORT_CODES)
    assert post.startup_codes(tmp_path) == [0, 1, 2]
    write_sweep(tmp_path, "low", ladder(2.00, 50), [5e-3] * 8, codes=post.SHORT_CODES)
    assert post.startup_codes(tmp_path) == [0, 1]


def test_short_sweep_without_a_passing_code_fails(tmp_path, supply):
    print("codes 0 and 1 below 61 counts: the calibrated code may lie above the deck")
    write_sweep(tmp_path, "low", ladder(1.80, 30), [5e-3] * 8, codes=post.SHORT_CODES)
    with pytest.raises(MeasurementError, match="sweeps no further"):
        post.startup_codes(tmp_path)


def write_chip(folder, codes, tank_hz=2.4e9, count=75, err=0, step=20e-12, stop=920e-9):
    """A whole-circuit run: codes is a list of (from time, code)."""
    t = np.arange(0, stop, step)
    code = np.zeros(len(t), dtype=int)
    for start, value in codes:
        code[t >= start] = value
    decided = t >= codes[-1][0]
    count_bits = [np.where(decided, ((count >> bit) & 1) * VDD, 0.0) for bit in range(6, -1, -1)]
    columns = [t, 0.4 * np.sin(2 * np.pi * tank_hz * t), *np.array([bit_columns(value) for value in code]).T,
               np.full_like(t, VDD), np.where(decided, err * VDD, 0.0), *count_bits]
    names = "time vd b3 b2 b1 b0 busy_level err_level " + " ".join(f"count_{bit}" for bit in range(6, -1, -1))
    np.savetxt(Path(folder) / "chip.txt", np.column_stack(columns), header=names, comments="")


def test_chip_judges_the_first_trial_after_reset(tmp_path, supply, capsys):
    print("chip: code 0 in reset, code 7 from 208 ns, code 3 at 833 ns")
    write_chip(tmp_path, [(0.0, 0), (208e-9, 7), (833e-9, 3)])
    post.chip(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["decision_ok"] == 1
    assert found["count_err"] == pytest.approx(0.0, abs=0.05)


def test_chip_catches_a_wrong_decision(tmp_path, supply, capsys):
    write_chip(tmp_path, [(0.0, 0), (208e-9, 7), (833e-9, 11)])
    post.chip(tmp_path)
    assert figures(capsys.readouterr().out)["decision_ok"] == 0


def test_chip_catches_a_count_off_by_two(tmp_path, supply, capsys):
    write_chip(tmp_path, [(0.0, 0), (208e-9, 7), (833e-9, 3)], count=77)
    post.chip(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["decision_ok"] == 0 and found["count_err"] == pytest.approx(2.0, abs=0.05)


def test_chip_refuses_a_reset_code_other_than_0(tmp_path, supply):
    write_chip(tmp_path, [(0.0, 7), (833e-9, 3)])
    with pytest.raises(MeasurementError):
        post.chip(tmp_path)


def test_chip_refuses_a_run_without_a_decision(tmp_path, supply):
    write_chip(tmp_path, [(0.0, 0), (208e-9, 7)])
    with pytest.raises(MeasurementError):
        post.chip(tmp_path)


def test_post_refuses_an_unset_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["band"]) == 1


def test_post_refuses_an_unknown_bench():
    assert post.main(["nonsense"]) == 2


def test_schematic_and_flat_cores_told_apart():
    print("probes: a schematic core keeps instances, a flat extraction does not")
    assert post.core_is_flat(SCHEMATIC_CORE) is False
    assert post.core_is_flat(FLAT_CORE) is True
    assert post.probes(False)["m1_drain_0"] == "xbench.xvco.xcore.xnic0.dp"
    assert post.probes(True)["m1_drain_0"] == "xbench.xvco.xcore.xnic0_dp"
    assert post.probes(True)["gate_n"] == "xbench.xvco.xcore.xtank_gn"


@pytest.mark.parametrize("text", ["", FLAT_CORE + FLAT_CORE, FLAT_CORE.replace(".ends", "")])
def test_netlist_without_one_core_fails(text):
    print("probes: a netlist with no vco_core, two, or one without .ends must fail")
    with pytest.raises(MeasurementError):
        post.core_is_flat(text)


def test_wave_on_the_flat_core(tmp_path, supply, monkeypatch, capsys):
    print("wave on runs probed in the core's flat extraction")
    (tmp_path / "cells.spice").write_text(FLAT_CORE)
    wave_case(tmp_path)
    post.wave(tmp_path)
    assert figures(capsys.readouterr().out)["swing_mv"] == pytest.approx(500, rel=2e-3)
