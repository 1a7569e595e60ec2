"""Tests of the bench post script's log reading"""
import importlib.util
from pathlib import Path

import pytest

from kainic.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("post", ROOT / "benches/post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def sweep_log(codes):
    lines = ["Doing analysis at TEMP = 27", "first = 1.2e-08 targ= 1.2e-08"]
    lines += [f"sweep code {code} frequency {1.9e9 + 10e6 * code:.6G}" for code in codes]
    return "\n".join(lines) + "\n"


def test_deck_frequencies_reads_every_code(tmp_path):
    print("reading the deck's sweep frequencies from its log")
    log = tmp_path / "run.log"
    log.write_text(sweep_log(range(16)))
    found = post.deck_frequencies(log)
    assert found[0] == pytest.approx(1.9e9)
    assert found[15] == pytest.approx(2.05e9)


def test_deck_frequencies_refuses_a_missing_code(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(sweep_log(range(15)))
    with pytest.raises(MeasurementError):
        post.deck_frequencies(log)


def test_deck_frequencies_refuses_a_garbled_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(sweep_log(range(16)).replace("sweep code 7 frequency", "sweep code 7 freq"))
    with pytest.raises(MeasurementError):
        post.deck_frequencies(log)


def test_deck_frequencies_refuses_a_garbled_number(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(sweep_log(range(16)).replace("sweep code 7 frequency 1.97E+09", "sweep code 7 frequency 1.97E+"))
    with pytest.raises(MeasurementError):
        post.deck_frequencies(log)


def test_deck_frequencies_refuses_a_missing_log(tmp_path):
    with pytest.raises(MeasurementError):
        post.deck_frequencies(tmp_path / "absent.log")


def test_post_refuses_an_unset_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["band"]) == 1


def test_post_refuses_an_unknown_bench():
    assert post.main(["nonsense"]) == 2
