import math

import pytest

LEVELS = [-27.0, -24.0, -21.0]
WINDOW = ["--start", "20e-9", "--length", "200e-9"]
A1 = 5.0


def expected_names():
    names = ["cg_db"] * 3
    for index in range(3):
        names += [f"iip3_lower_dbm_{index}", f"iip3_upper_dbm_{index}", f"floor_margin_db_{index}"]
    return names + ["im3_slope"]


@pytest.mark.parametrize("order", [1, -1])
def test_intercept_of_a_cubic_system(synth, post, two_tone_time, tmp_path, order):
    powers = LEVELS[::order]
    a3 = synth.write_levels(two_tone_time, tmp_path, "level", powers, -3.0)
    run = post("twotone_post.py", ["--levels", *powers, *WINDOW], tmp_path, cwd=tmp_path)

    assert run.code == 0, run.stderr
    assert run.other == []
    assert run.names() == expected_names() + ["iip3_dbm"]
    gains = [20 * math.log10(A1 + 2.25 * a3 * synth.pin_amplitude(pin) ** 2) for pin in powers]
    assert run.values("cg_db") == pytest.approx(gains, abs=0.03)
    assert run.value("im3_slope") == pytest.approx(3.0, abs=0.01)
    assert run.value("iip3_dbm") == pytest.approx(synth.cubic_intercept(-21.0, A1, a3), abs=0.01)
    assert run.value(f"iip3_lower_dbm_{powers.index(-27.0)}") == pytest.approx(
        synth.cubic_intercept(-27.0, A1, a3), abs=0.01
    )


def test_compressed_levels_give_no_intercept(synth, post, two_tone_time, tmp_path):
    synth.write_levels(two_tone_time, tmp_path, "level", LEVELS, -12.0)
    run = post("twotone_post.py", ["--levels", *LEVELS, *WINDOW], tmp_path)
    assert run.code == 0, run.stderr
    assert run.names() == expected_names()
    assert "iip3_dbm withheld, compression" in run.stderr


def test_missing_level_fails(synth, post, two_tone_time, tmp_path):
    synth.write_levels(two_tone_time, tmp_path, "level", LEVELS[:2], -3.0)
    run = post("twotone_post.py", ["--levels", *LEVELS, *WINDOW], tmp_path)
    assert run.code != 0 and run.figures == []
    assert "level2.txt" in run.stderr and len(run.stderr.strip().splitlines()) == 1


def test_empty_level_fails(synth, post, two_tone_time, tmp_path):
    synth.write_levels(two_tone_time, tmp_path, "level", LEVELS, -3.0)
    (tmp_path / "level1.txt").write_text("")
    run = post("twotone_post.py", ["--levels", *LEVELS, *WINDOW], tmp_path)
    assert run.code != 0 and run.figures == []
    assert "level1.txt: empty" in run.stderr


def test_too_few_levels_fail(synth, post, two_tone_time, tmp_path):
    synth.write_levels(two_tone_time, tmp_path, "level", LEVELS, -3.0)
    run = post("twotone_post.py", ["--levels", -27, -24, *WINDOW], tmp_path)
    assert run.code != 0 and run.figures == []
    assert "three levels" in run.stderr
