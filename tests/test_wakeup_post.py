import math

import numpy as np
import pytest

EDGE = 20e-9
LO_PERIOD = 1 / 2.4e9


def arguments(tail=100e-9):
    return ["--edge", EDGE, "--average", 2 * LO_PERIOD, "--tail", tail, "--relative", 0.02, "--absolute", 0.01]


@pytest.fixture(scope="module")
def time(synth):
    return synth.time_grid(1.2e-6, 25e-12, seed=31)


def write_wakeup(synth, time, folder, names):
    settle = np.clip(time - EDGE, 0, None)
    ripple = np.sin(2 * np.pi * time / LO_PERIOD)
    columns = {
        "ivdd": -4e-3 * (1 - np.exp(-settle / 50e-9)) + 2e-4 * ripple,
        "vifcm": 1.2 + 0.3 * np.exp(-settle / 80e-9) + 0.02 * ripple,
        "ibias": 50e-6 * (1 - np.exp(-settle / 20e-9)),
    }
    synth.write_record(folder / "wakeup.txt", ["time", *names], [time, *(columns[name] for name in names)])


@pytest.mark.parametrize("names", [["ivdd", "vifcm", "ibias"], ["ibias", "vifcm", "ivdd"]])
def test_wakeup_time(synth, post, time, tmp_path, names):
    write_wakeup(synth, time, tmp_path, names)
    run = post("wakeup_post.py", arguments(), tmp_path, cwd=tmp_path)
    assert run.code == 0, run.stderr
    assert run.other == []
    assert run.names() == ["wakeup_us"]
    assert run.value("wakeup_us") == pytest.approx(80e-3 * math.log(30), abs=1e-3)
    assert "slowest column vifcm" in run.stderr


def test_short_record_fails(synth, post, time, tmp_path):
    write_wakeup(synth, time, tmp_path, ["ivdd", "vifcm"])
    run = post("wakeup_post.py", arguments(tail=1.19e-6), tmp_path)
    assert run.code != 0 and run.figures == []
    assert "too short" in run.stderr and len(run.stderr.strip().splitlines()) == 1


def test_unsettled_column_fails(synth, post, time, tmp_path):
    drift = 1e-3 * (1 + 3 * time / 1e-6)
    synth.write_record(tmp_path / "wakeup.txt", ["time", "ivdd"], [time, drift])
    run = post("wakeup_post.py", arguments(), tmp_path)
    assert run.code != 0 and run.figures == []
    assert "ivdd never settles" in run.stderr


def test_missing_record_fails(post, tmp_path):
    run = post("wakeup_post.py", arguments(), tmp_path)
    assert run.code != 0 and run.figures == []
    assert "wakeup.txt" in run.stderr


def test_missing_option_fails(synth, post, time, tmp_path):
    write_wakeup(synth, time, tmp_path, ["ivdd"])
    run = post("wakeup_post.py", arguments()[:-2], tmp_path)
    assert run.code != 0 and run.figures == []
    assert "--absolute" in run.stderr and len(run.stderr.strip().splitlines()) == 1
