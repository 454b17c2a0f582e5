import pytest

HIGH = [-27.0, -24.0, -21.0]
LOW = [-30.0, -27.0, -24.0]
WINDOW = ["--start", "20e-9", "--length", "200e-9"]
A1 = 5.0


def arguments():
    return ["--high-levels", *HIGH, "--low-levels", *LOW, *WINDOW]


def test_gain_is_high_over_low(synth, post, two_tone_time, tmp_path):
    high = synth.write_levels(two_tone_time, tmp_path, "high", HIGH, 6.0)
    low = synth.write_levels(two_tone_time, tmp_path, "low", LOW, -3.0)
    run = post("linearizer_post.py", arguments(), tmp_path, cwd=tmp_path)

    assert run.code == 0, run.stderr
    assert run.other == []
    iip3_high = synth.cubic_intercept(-21.0, A1, high)
    iip3_low = synth.cubic_intercept(-24.0, A1, low)
    assert run.value("iip3_high_dbm") == pytest.approx(iip3_high, abs=0.01)
    assert run.value("iip3_low_dbm") == pytest.approx(iip3_low, abs=0.01)
    assert run.value("iip3_gain_db") == pytest.approx(iip3_high - iip3_low, abs=0.02)
    assert run.value("iip3_gain_db") == pytest.approx(9.0, abs=0.3)
    assert run.value("high_im3_slope") == pytest.approx(3.0, abs=0.01)
    assert "cg_db" not in run.names() and "iip3_dbm" not in run.names()

    # both states are real cubics, so C/I is real and negative: the IM3 over the
    # compressed fundamental of each, at the shared level of -27 dBm
    square = synth.pin_amplitude(-27.0) ** 2
    def normalised(a3):
        return a3 * square / (A1 + 2.25 * a3 * square)
    expected = normalised(high) / normalised(low) - 1
    assert run.value("ci_lower") == pytest.approx(abs(expected), rel=2e-3)
    assert run.value("ci_upper") == pytest.approx(abs(expected), rel=2e-3)
    assert abs(abs(run.value("ci_lower_deg")) - 180.0) < 0.5
    assert run.value("residual_lower") == pytest.approx(1 + expected, rel=2e-3)


def test_no_shared_level_leaves_out_the_cancelling_vector(synth, post, two_tone_time, tmp_path):
    synth.write_levels(two_tone_time, tmp_path, "high", HIGH, 6.0)
    synth.write_levels(two_tone_time, tmp_path, "low", [-36.0, -33.0, -30.0], -3.0)
    run = post("linearizer_post.py", ["--high-levels", *HIGH, "--low-levels", -36, -33, -30, *WINDOW], tmp_path)

    assert run.code == 0, run.stderr
    assert "ci_lower" not in run.names() and "residual_upper" not in run.names()
    assert "no level is shared" in run.stderr
    assert "iip3_gain_db" in run.names()


@pytest.mark.parametrize("compressed", ["high", "low"])
def test_gain_needs_both_intercepts(synth, post, two_tone_time, tmp_path, compressed):
    synth.write_levels(two_tone_time, tmp_path, "high", HIGH, -12.0 if compressed == "high" else 6.0)
    synth.write_levels(two_tone_time, tmp_path, "low", LOW, -15.0 if compressed == "low" else -3.0)
    run = post("linearizer_post.py", arguments(), tmp_path)

    assert run.code == 0, run.stderr
    kept = "low" if compressed == "high" else "high"
    assert f"iip3_{kept}_dbm" in run.names()
    assert f"iip3_{compressed}_dbm" not in run.names()
    assert "iip3_gain_db" not in run.names()
    assert f"iip3_{compressed}_dbm withheld, compression" in run.stderr


def test_missing_low_set_fails(synth, post, two_tone_time, tmp_path):
    synth.write_levels(two_tone_time, tmp_path, "high", HIGH, 6.0)
    run = post("linearizer_post.py", arguments(), tmp_path)
    assert run.code != 0 and run.figures == []
    assert "low0.txt" in run.stderr
