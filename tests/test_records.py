from pathlib import Path

import pytest

from measure.records import MeasureError, read_record

CASES = Path(__file__).parent / "cases"


def test_reads_names_and_columns():
    record = read_record(CASES / "good.txt")
    assert record.names == ["vif", "vrf"]
    assert record.time == pytest.approx([0.0, 1e-12, 3e-12, 6e-12], abs=0)
    assert record.column("vif")[2] == 2e-3
    assert record.column("vrf")[3] == -3.5e-3


@pytest.mark.parametrize(
    "case, words",
    [
        ("missing.txt", "cannot read"),
        ("empty.txt", "empty"),
        ("blank.txt", "empty"),
        ("header_only.txt", "no data"),
        ("no_header.txt", "header"),
        ("no_time.txt", "header"),
        ("short_row.txt", "line 3 has 2 fields"),
        ("long_row.txt", "line 3 has 4 fields"),
        ("garbled.txt", "line 3"),
        ("nan.txt", "line 3"),
        ("overflow.txt", "line 3 holds a non-finite vif"),
        ("repeated_time.txt", "does not increase at line 4"),
        ("backwards.txt", "does not increase at line 4"),
        ("two_blocks.txt", "line 4"),
        ("repeated_name.txt", "repeated"),
    ],
)
def test_bad_file_fails(case, words):
    with pytest.raises(MeasureError, match=words):
        read_record(CASES / case)


def test_folder_is_not_a_record(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_record(tmp_path)


@pytest.mark.parametrize("field", ["inf", "-inf", "1_0", "0x10", "1e", "--1", "1.0.0", "1e-3,"])
def test_field_that_is_not_a_number(tmp_path, field):
    path = tmp_path / "odd.txt"
    path.write_text(f" time vif\n 0 1\n 1e-12 {field}\n 2e-12 3\n")
    with pytest.raises(MeasureError):
        read_record(path)


def test_other_scale_name(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep vout\n 0 0\n 0.5 0.25\n")
    assert read_record(path, scale="v-sweep").names == ["vout"]
    with pytest.raises(MeasureError, match="header"):
        read_record(path)


def test_missing_column():
    record = read_record(CASES / "good.txt")
    with pytest.raises(MeasureError, match="no vector vout"):
        record.column("vout")
