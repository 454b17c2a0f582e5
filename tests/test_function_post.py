import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
WINDOW = ["--start", "20e-9", "--length", "200e-9"]


def write_function(synth, time, folder, if_peak, rf_peak):
    vif = synth.tones(time, {50e6: if_peak, 100e6: 0.1 * if_peak, 2.4e9: 0.01})
    vrf = synth.tones(time, {2.45e9: rf_peak, 4.9e9: 0.1 * rf_peak})
    synth.write_record(folder / "function.txt", ["time", "vif", "vrf"], [time, vif, vrf])


@pytest.fixture(scope="module")
def time(synth):
    return synth.time_grid(230e-9, 5e-12, seed=2)


@pytest.mark.parametrize("if_peak, expected", [(0.1, 13.979), (0.005, -12.041)])
def test_conversion_gain(synth, post, time, tmp_path, if_peak, expected):
    write_function(synth, time, tmp_path, if_peak, 0.02)
    run = post("function_post.py", WINDOW, tmp_path, cwd=tmp_path)
    assert run.code == 0, run.stderr
    assert run.other == []
    assert run.names() == ["cg_db"]
    assert run.value("cg_db") == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("case", ["empty.txt", "garbled.txt", "no_header.txt", "short_row.txt", "backwards.txt"])
def test_bad_record_fails(post, tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "function.txt")
    run = post("function_post.py", WINDOW, tmp_path)
    assert run.code != 0
    assert run.figures == []
    assert len(run.stderr.strip().splitlines()) == 1


def test_missing_record_fails(post, tmp_path):
    run = post("function_post.py", WINDOW, tmp_path)
    assert run.code != 0 and run.figures == []
    assert "function.txt" in run.stderr and len(run.stderr.strip().splitlines()) == 1


def test_window_outside_the_record_fails(synth, post, time, tmp_path):
    write_function(synth, time, tmp_path, 0.1, 0.02)
    run = post("function_post.py", ["--start", "40e-9", "--length", "200e-9"], tmp_path)
    assert run.code != 0 and run.figures == []
    assert "outside" in run.stderr


def test_off_grid_window_fails(synth, post, time, tmp_path):
    write_function(synth, time, tmp_path, 0.1, 0.02)
    run = post("function_post.py", ["--start", "20e-9", "--length", "190e-9"], tmp_path)
    assert run.code != 0 and run.figures == []
    assert "off the grid" in run.stderr


@pytest.mark.parametrize("arguments", [[], ["--start", "20e-9"], ["--start", "x", "--length", "2e-7"]])
def test_bad_arguments_fail(post, tmp_path, arguments):
    run = post("function_post.py", arguments, tmp_path)
    assert run.code != 0 and run.figures == []
    assert len(run.stderr.strip().splitlines()) == 1


def test_needs_the_run_folder(post):
    run = post("function_post.py", WINDOW, None)
    assert run.code != 0 and "SIGNOFF_DIR" in run.stderr
