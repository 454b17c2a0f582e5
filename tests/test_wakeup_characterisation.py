import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from measure.records import MeasureError, Record

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("wakeup_characterisation", ROOT / "scripts" / "wakeup_characterisation.py")
characterisation = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characterisation)
Line = characterisation.Line

EDGE = 50e-9
LO_PERIOD = 1 / 2.4e9
AVERAGE = 2 * LO_PERIOD
TAIL = 100e-9
STOP = 1.5e-6
BANDS = dict(average=AVERAGE, tail=TAIL, relative=0.02, absolute=0.01)


@pytest.fixture(scope="module")
def time(synth):
    return synth.time_grid(STOP, 20e-12, seed=29)


def after(time):
    return np.clip(time - EDGE, 0.0, None)


def ripple(time, peak):
    return peak * np.sin(2 * np.pi * time / LO_PERIOD + 0.7) * (time > EDGE)


def record(time, columns):
    return Record(["time", *columns], np.column_stack([time, *columns.values()]), source="synthetic")


def by_name(lines):
    return {line.name: line for line in lines}


def test_known_delays(time):
    columns = {
        "i_line": 50e-6 * (1 - np.exp(-after(time) / 30e-9)) + ripple(time, 5e-6),
        "i_sink": -2e-3 * (1 - np.exp(-after(time) / 10e-9)) + ripple(time, 1e-4),
        "v_common": 1.36 - 0.3 * np.exp(-after(time) / 20e-9) + ripple(time, 0.02),
    }
    lines = by_name(characterisation.settle_lines(record(time, columns), EDGE, **BANDS))
    assert lines["i_line"].delay == pytest.approx(30e-9 * math.log(50), rel=0.02)
    assert lines["i_sink"].delay == pytest.approx(10e-9 * math.log(50), rel=0.02)
    assert lines["v_common"].delay == pytest.approx(20e-9 * math.log(30), rel=0.02)
    assert lines["i_sink"].final == pytest.approx(-2e-3, rel=1e-3)
    assert lines["i_sink"].band == pytest.approx(4e-5, rel=1e-3)
    assert lines["v_common"].band == 0.01


def test_drift_and_late_entry_are_not_settled(time):
    columns = {
        "i_line": 50e-6 * (1 - np.exp(-after(time) / 30e-9)),
        "v_drifting": 1e6 * time,
        # enters its band 17.5 ns into the stretch that sets its final value
        "v_late": 1 + 0.5e6 * np.clip(1.45e-6 - time, 0.0, None),
    }
    lines = by_name(characterisation.settle_lines(record(time, columns), EDGE, **BANDS))
    assert lines["i_line"].delay == pytest.approx(30e-9 * math.log(50), rel=0.02)
    assert lines["v_drifting"].delay is None
    assert lines["v_late"].delay is None


def test_short_powerdown_is_timed_from_the_second_rise(time):
    second = characterisation.edge_of("short_powerdown", EDGE)
    assert second == pytest.approx(720e-9)
    assert characterisation.edge_of("lo_running", EDGE) == EDGE
    assert characterisation.edge_of("lo_stopped", EDGE) == EDGE
    with pytest.raises(MeasureError, match="unknown case"):
        characterisation.edge_of("lo_slow", EDGE)

    first = 40e-6 * (1 - np.exp(-after(time) / 10e-9)) * (time < 520e-9)
    again = 40e-6 * (1 - np.exp(-np.clip(time - second, 0.0, None) / 25e-9))
    data = record(time, {"i_line": np.where(time < second, first, again)})
    line = characterisation.settle_lines(data, second, **BANDS)[0]
    assert line.delay == pytest.approx(25e-9 * math.log(50), rel=0.02)


def test_cut_records_fail(time):
    rising = 50e-6 * (1 - np.exp(-after(time) / 30e-9))
    characterisation.check_complete(record(time, {"i_line": rising}), STOP)
    keep = time <= 1.1e-6
    with pytest.raises(MeasureError, match="the deck stops at 1.5e-06 s"):
        characterisation.check_complete(record(time[keep], {"i_line": rising[keep]}), STOP)


def test_garbled_records_fail(time):
    rising = 50e-6 * (1 - np.exp(-after(time) / 30e-9))
    with pytest.raises(MeasureError, match="too short"):
        characterisation.settle_lines(record(time, {"i_line": rising}), EDGE, **dict(BANDS, tail=STOP))
    with pytest.raises(MeasureError, match="neither a current"):
        characterisation.settle_lines(record(time, {"i_line": rising, "line": rising}), EDGE, **BANDS)
    with pytest.raises(MeasureError, match="no column leaves"):
        characterisation.settle_lines(record(time, {"i_flat": np.full_like(time, 1e-3)}), EDGE, **BANDS)
    with pytest.raises(MeasureError, match="must be positive"):
        characterisation.settle_lines(record(time, {"i_line": rising}), EDGE, **dict(BANDS, relative=-0.02))


def test_slowest_in_both_orders():
    early, late, missed = Line("i_a", 1.0, 0.02, 10e-9), Line("i_b", 1.0, 0.02, 30e-9), Line("v_c", 1.0, 0.01, None)
    assert characterisation.slowest([early, late]) is late
    assert characterisation.slowest([late, early]) is late
    assert characterisation.slowest([missed, late]) is missed
    assert characterisation.slowest([late, missed]) is missed
    with pytest.raises(MeasureError):
        characterisation.slowest([])


def test_worst_corner_in_both_orders():
    rows = [("tt", "lo_running", "i_a", 90e-9), ("ss_cold", "lo_running", "v_b", 230e-9),
            ("ff_hot", "lo_stopped", "v_b", 400e-9)]
    assert characterisation.worst_corner(rows, "lo_running")[0] == "ss_cold"
    assert characterisation.worst_corner(rows[::-1], "lo_running")[0] == "ss_cold"
    missed = rows + [("ff_cold", "lo_running", "v_c", None)]
    assert characterisation.worst_corner(missed, "lo_running")[0] == "ff_cold"
    assert characterisation.worst_corner(missed[::-1], "lo_running")[0] == "ff_cold"
    with pytest.raises(MeasureError):
        characterisation.worst_corner(rows, "short_powerdown")


def test_read_settling(tmp_path):
    path = tmp_path / "settling.csv"
    path.write_text("corner,case,line,time_ns,final,band\n"
                    "tt,lo_running,i_main_line,84.5,0.0004,8e-06\n"
                    "ss_hot,lo_stopped,v_if_common,not settled,1.2,0.01\n")
    rows = characterisation.read_settling(path)
    assert rows[0] == ("tt", "lo_running", "i_main_line", pytest.approx(84.5e-9))
    assert rows[1] == ("ss_hot", "lo_stopped", "v_if_common", None)

    for text, message in (("tt,lo_running,i_main_line,84.5 ns,0,0\n", "gives the time"),
                          ("tt,lo_running,i_main_line,-3,0,0\n", "gives the time"),
                          ("tt,lo_running,i_main_line,,0,0\n", "gives the time"),
                          ("tt,lo_late,i_main_line,84.5,0,0\n", "not a corner, case and line"),
                          ("", "no rows")):
        path.write_text("corner,case,line,time_ns,final,band\n" + text)
        with pytest.raises(MeasureError, match=message):
            characterisation.read_settling(path)
    path.write_text("corner,case,line,ns\ntt,lo_running,i_main_line,84.5\n")
    with pytest.raises(MeasureError, match="lacks the columns time_ns"):
        characterisation.read_settling(path)
    with pytest.raises(MeasureError, match="cannot read"):
        characterisation.read_settling(tmp_path / "absent.csv")


def test_corner_names():
    names = characterisation.corner_names((ROOT / "signoff" / "mobkern.limits.toml").read_text())
    assert set(characterisation.CORNERS) <= set(names)
    with pytest.raises(MeasureError, match="no named corners"):
        characterisation.corner_names('kind = "models"\n')


def test_decks_from_the_wakeup_bench():
    made = characterisation.decks((ROOT / "benches" / "wakeup.sp").read_text())
    stopped, short = made["lo_stopped"], made["short_powerdown"]
    assert "vlop slop 0 0\n" in stopped and "vlon slon 0 0\n" in stopped and "pulse(" not in stopped
    assert "ven sen 0 pwl(0 0 20n 0 21n {vdd} 520n {vdd} 521n 0 720n 0 721n {vdd})\n" in short
    assert "tran 5p 1900n 0 5p\n" in short and short.count("from=1800n to=1900n") == 2
    assert "pulse(-0.4 0.4" in short
    assert "tran 5p 1.2u 0 5p\n" in stopped and characterisation.STOPS["lo_stopped"] == pytest.approx(1.2e-6)
    assert characterisation.STOPS["short_powerdown"] == pytest.approx(1.9e-6)
    for text in made.values():
        assert "wrdata wakeup.txt" in text and text.splitlines()[0].startswith("mobkern wake-up")


def test_decks_need_the_bench_lines():
    text = (ROOT / "benches" / "wakeup.sp").read_text()
    with pytest.raises(MeasureError, match="ven sen"):
        characterisation.decks(text.replace("ven sen 0 pwl(0 0 20n 0 21n {vdd})", "ven sen 0 {vdd}"))
    with pytest.raises(MeasureError, match="vlop"):
        characterisation.decks(text.replace("vlop slop 0 pulse", "vlop slop 0 sin"))


def test_post_settings():
    settings = characterisation.post_settings((ROOT / "signoff" / "mobkern.toml").read_text())
    assert settings["relative"] == 0.02 and settings["absolute"] == 0.01
    assert settings["edge"] == pytest.approx(20e-9) and settings["tail"] == pytest.approx(100e-9)
    with pytest.raises(MeasureError, match="one wakeup bench"):
        characterisation.post_settings('[[bench]]\nname = "wakeup"\ndeck = "benches/wakeup.sp"\n')
    with pytest.raises(MeasureError, match="lacks"):
        characterisation.post_settings(
            '[[bench]]\nname = "wakeup"\npost = "python3 benches/wakeup_post.py --edge 20e-9 --average 1e-9"\n')


def test_waveforms_are_normalised(time, tmp_path):
    columns = {"i_line": 50e-6 * (1 - np.exp(-after(time) / 30e-9)), "v_common": 1.36 - 0.3 * np.exp(-after(time) / 20e-9)}
    data = record(time, columns)
    lines = characterisation.settle_lines(data, EDGE, **BANDS)
    path = tmp_path / "waves.csv"
    characterisation.waveforms(data, EDGE, AVERAGE, lines, path)
    waves = np.genfromtxt(path, delimiter=",", names=True)
    assert waves["time_ns"][0] == pytest.approx(-10, abs=0.01)
    assert waves["i_line"][0] == pytest.approx(0, abs=1e-6)
    assert waves["i_line"][-1] == pytest.approx(1, abs=1e-4)
    assert waves["v_common"][0] == pytest.approx(1.06 / 1.36, rel=1e-3)
