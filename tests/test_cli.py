import math
import sys

import pytest

from measure.cli import Parser, figure, main, run_dir
from measure.records import MeasureError


def test_figure_line(capsys):
    figure("cg_db", 14.123456789)
    figure("wakeup_us", 0.000512345)
    assert capsys.readouterr().out == "cg_db = 14.1235\nwakeup_us = 0.000512345\n"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_figure_fails(capsys, value):
    with pytest.raises(MeasureError):
        figure("iip3_dbm", value)
    assert capsys.readouterr().out == ""


def test_parser_errors_raise():
    parser = Parser(prog="post")
    parser.add_argument("--start", type=float, required=True)
    with pytest.raises(MeasureError, match="--start"):
        parser.parse_args([])


def test_run_dir(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_dir() == tmp_path
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "gone"))
    with pytest.raises(MeasureError, match="not a folder"):
        run_dir()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(MeasureError, match="not set"):
        run_dir()


def test_main_exits_with_one_line(monkeypatch, capsys):
    def body(arguments):
        raise MeasureError("first\nsecond")

    monkeypatch.setattr(sys, "argv", ["benches/example_post.py"])
    with pytest.raises(SystemExit) as stop:
        main(body)
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == "example_post.py: first second\n"
