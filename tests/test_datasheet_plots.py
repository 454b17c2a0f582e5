import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(script)

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"{line}\n" for line in lines))
    return path


def gain_lines(row, gains, unit="dB"):
    return [f"{row},{corner},{gain},{unit},schematic" for corner, gain in gains]


def test_lowest_level_at_each_corner_in_corner_order(tmp_path):
    lines = gain_lines("conversion_gain", [
        ("ff_cold", 11.7), ("ss_hot", 5.3), ("ss_hot", 5.1), ("tt", 10.2), ("tt", 10.4),
        ("ss_cold", 11.8), ("ff_hot", 11.2), ("ff_hot", 11.6),
    ])
    gains = script.lowest_by_corner(script.read_values(values_file(tmp_path, lines)), "conversion_gain")
    assert gains == [10.2, 11.8, 5.1, 11.2, 11.7]


def test_order_of_levels_does_not_matter(tmp_path):
    forward = gain_lines("function", [(corner, 12.0) for corner in script.CORNERS] + [("ss_hot", 4.0)])
    backward = gain_lines("function", [("ss_hot", 4.0)] + [(corner, 12.0) for corner in script.CORNERS])
    for lines in (forward, backward):
        gains = script.lowest_by_corner(script.read_values(values_file(tmp_path, lines)), "function")
        assert gains == [12.0, 12.0, 4.0, 12.0, 12.0]


def test_mismatch_samples_are_left_out(tmp_path):
    lines = gain_lines("function", [(corner, 10.0) for corner in script.CORNERS])
    lines.append('function,"tt, sigma of 8 samples",0.5,dB,schematic')
    lines.append("function,tt sample 3,-20,dB,schematic")
    gains = script.lowest_by_corner(script.read_values(values_file(tmp_path, lines)), "function")
    assert gains == [10.0] * 5


def test_missing_corner_fails(tmp_path):
    lines = gain_lines("function", [(corner, 10.0) for corner in script.CORNERS if corner != "ff_hot"])
    values = script.read_values(values_file(tmp_path, lines))
    with pytest.raises(script.PlotError, match="no figure at ff_hot"):
        script.lowest_by_corner(values, "function")
    with pytest.raises(script.PlotError, match="conversion_gain has no figure"):
        script.lowest_by_corner(values, "conversion_gain")


@pytest.mark.parametrize("field", ["", "dB", "nan", "inf", "1.2.3"])
def test_garbled_value_fails(tmp_path, field):
    lines = gain_lines("function", [("tt", field)])
    with pytest.raises(script.PlotError, match="line 2"):
        script.read_values(values_file(tmp_path, lines))


def test_missing_or_headless_file_fails(tmp_path):
    with pytest.raises(script.PlotError, match="cannot read"):
        script.read_values(tmp_path / "absent.csv")
    path = tmp_path / "headless.csv"
    path.write_text("function,tt,10.0,dB,schematic\n")
    with pytest.raises(script.PlotError, match="no row, where and value"):
        script.read_values(path)
    path.write_text("")
    with pytest.raises(script.PlotError, match="no row, where and value"):
        script.read_values(path)


def test_plot_is_written_and_small(tmp_path):
    lines = []
    for row in script.ROWS:
        lines += gain_lines(row, [(corner, 10.0 + at) for at, corner in enumerate(script.CORNERS)])
    output = tmp_path / "plots" / "conversion_gain.png"
    script.plot_gain(script.read_values(values_file(tmp_path, lines)), output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 100_000


def test_command_fails_without_a_row(tmp_path):
    lines = gain_lines("function", [(corner, 10.0) for corner in script.CORNERS])
    with pytest.raises(SystemExit, match="conversion_gain has no figure"):
        script.main([str(values_file(tmp_path, lines)), str(tmp_path), "--out", str(tmp_path)])
    assert not (tmp_path / "conversion_gain.png").exists()


def level_file(tmp_path, name, rows):
    path = tmp_path / name
    path.write_text("pin_dbm,p40_db,p50_db,p60_db,p70_db\n" + "".join(f"{row}\n" for row in rows))
    return path


def synthetic_sweep(levels, intercept=7.0, gain=3.0):
    rows = []
    for level in levels:
        tone = level + gain
        product = 3 * level + gain - 2 * intercept
        rows.append(f"{level},{product},{tone},{tone},{product}")
    return rows


def test_levels_are_read_in_columns(tmp_path):
    columns = script.read_levels(level_file(tmp_path, "sweep.csv", synthetic_sweep([-40, -39, -38])))
    assert columns["pin_dbm"] == [-40.0, -39.0, -38.0]
    assert columns["p40_db"] == [-131.0, -128.0, -125.0]
    assert columns["p50_db"] == [-37.0, -36.0, -35.0]


@pytest.mark.parametrize("rows, message", [
    (["-40,1,2,3"], "not a number"),
    (["-40,1,2,3,nan"], "not finite"),
    (["-39,1,2,3,4", "-40,1,2,3,4"], "must rise"),
])
def test_garbled_levels_fail(tmp_path, rows, message):
    with pytest.raises(script.PlotError, match=message):
        script.read_levels(level_file(tmp_path, "sweep.csv", rows))


def test_missing_level_file_fails(tmp_path):
    with pytest.raises(script.PlotError, match="cannot read"):
        script.read_levels(tmp_path / "sweep.csv")
    (tmp_path / "empty.csv").write_text("level,value\n")
    with pytest.raises(script.PlotError, match="columns"):
        script.read_levels(tmp_path / "empty.csv")


def test_sweep_plot_is_written_and_small(tmp_path):
    model = script.read_levels(level_file(tmp_path, "sweep.csv", synthetic_sweep(range(-40, 6))))
    points = script.read_levels(level_file(tmp_path, "transistor.csv", synthetic_sweep([-36, -33, -30])))
    output = tmp_path / "plots" / "level_sweep.png"
    script.plot_sweep(model, points, output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 150_000
