import numpy as np
import pytest

LO = 2.4e9
FLAT = ["--flat", 0.95]


@pytest.fixture(scope="module")
def time(synth):
    return synth.time_grid(140e-9, 2e-12, seed=23, start=40e-9)


def gate_difference(time):
    # lo of 0.48 V a gate with edges of about a tenth of a period
    return 0.48 * np.clip(3 * np.sin(2 * np.pi * LO * time), -1, 1)


def side_current(time, swing, sign, clip=False):
    envelope = (np.cos(2 * np.pi * 2.45e9 * time) + np.cos(2 * np.pi * 2.46e9 * time + 0.7)) / 2
    current = 1.2e-3 * (1 + sign * swing * envelope)
    if clip:
        current = np.clip(current, 0, None)
    # commutation dip to zero at every crossing, wholly off the flat top
    crossing = np.abs(gate_difference(time)) / 0.48
    return current * np.where(crossing < 0.5, 2 * crossing, 1.0)


def write(synth, folder, time, side_p, side_n, names=("time", "side_p", "side_n", "gate")):
    columns = {"time": time, "side_p": side_p, "side_n": side_n, "gate": gate_difference(time)}
    synth.write_record(folder / "headroom.txt", list(names), [columns[name] for name in names])


def expected(time, side, low):
    mean = np.trapezoid(side, time) / (time[-1] - time[0])
    return low / mean


def test_dip_without_clipping_passes(synth, post, time, tmp_path):
    side_p = side_current(time, 0.5, 1)
    side_n = side_current(time, 0.5, -1)
    write(synth, tmp_path, time, side_p, side_n)
    run = post("headroom_post.py", FLAT, tmp_path, cwd=tmp_path)
    assert run.code == 0, run.stderr
    assert run.other == []
    assert run.names() == ["quad_flat_ratio"]
    # the row as written reads the dip, which reaches zero here
    assert side_p.min() / side_p.mean() < 0.01
    assert run.value("quad_flat_ratio") == pytest.approx(expected(time, side_p, 0.6e-3), abs=0.02)


@pytest.mark.parametrize("clipped", ["side_p", "side_n"])
def test_clipped_side_fails_in_either_place(synth, post, time, tmp_path, clipped):
    sides = {"side_p": side_current(time, 0.3, 1), "side_n": side_current(time, 0.3, -1)}
    sides[clipped] = side_current(time, 1.3, 1, clip=True)
    write(synth, tmp_path, time, sides["side_p"], sides["side_n"])
    run = post("headroom_post.py", FLAT, tmp_path)
    assert run.code == 0, run.stderr
    assert run.value("quad_flat_ratio") < 0.01
    assert f"{clipped}: lowest flat-top current 0.0000" in run.stderr


def test_unequal_sides_report_the_lower(synth, post, time, tmp_path):
    for first, second in ((0.2, 0.6), (0.6, 0.2)):
        write(synth, tmp_path, time, side_current(time, first, 1), side_current(time, second, 1))
        run = post("headroom_post.py", FLAT, tmp_path)
        assert run.code == 0, run.stderr
        low = side_current(time, 0.6, 1)
        assert run.value("quad_flat_ratio") == pytest.approx(expected(time, low, 0.48e-3), abs=0.02)


def test_missing_gate_fails(synth, post, time, tmp_path):
    write(synth, tmp_path, time, side_current(time, 0.5, 1), side_current(time, 0.5, -1),
          names=("time", "side_p", "side_n"))
    run = post("headroom_post.py", FLAT, tmp_path)
    assert run.code != 0 and run.figures == []
    assert "no vector gate" in run.stderr


def test_idle_lo_fails(synth, post, time, tmp_path):
    side = side_current(time, 0.5, 1)
    synth.write_record(tmp_path / "headroom.txt", ["time", "side_p", "side_n", "gate"],
                       [time, side, side, np.zeros_like(time)])
    run = post("headroom_post.py", FLAT, tmp_path)
    assert run.code != 0 and run.figures == []
    assert "lo is not running" in run.stderr


@pytest.mark.parametrize("fraction", [0, 1.2])
def test_fraction_outside_range_fails(synth, post, time, tmp_path, fraction):
    write(synth, tmp_path, time, side_current(time, 0.5, 1), side_current(time, 0.5, -1))
    run = post("headroom_post.py", ["--flat", fraction], tmp_path)
    assert run.code != 0 and run.figures == []


def test_missing_record_fails(post, tmp_path):
    run = post("headroom_post.py", FLAT, tmp_path)
    assert run.code != 0 and run.figures == []
    assert "headroom.txt" in run.stderr
