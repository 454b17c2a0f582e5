import importlib.util
import math
import types
from pathlib import Path

import numpy as np
import pytest

from measure.records import MeasureError
from measure.spectrum import phasor

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("kernels", ROOT / "scripts" / "kernels.py")
kernels = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kernels)


def test_third_order_from_a_cubic():
    time = np.linspace(0, 240e-9, 120001)
    first, second = 0.03 * np.exp(0.4j), 0.02 * np.exp(-1.1j)
    drive = np.real(first * np.exp(2j * np.pi * 2.45e9 * time) + second * np.exp(2j * np.pi * 2.46e9 * time))
    output = 1.5 * drive - 4.0 * drive**3
    product = phasor(time, output, 40e-9, 200e-9, 2.44e9)
    assert kernels.third_order(product, first, second) == pytest.approx(-4.0, rel=1e-3)
    assert kernels.third_order(product, second, first) != pytest.approx(-4.0, rel=0.1)


def test_third_order_needs_both_tones():
    with pytest.raises(MeasureError, match="non-zero"):
        kernels.third_order(1e-6, 0.03, 0j)


def test_printed_value():
    text = "No. of Data Rows : 1\neven_current = 7.112896e-04\nmain_current = 1.95e-03\n"
    assert kernels.printed(text, "even_current") == pytest.approx(7.112896e-4)
    assert kernels.printed(text, "main_current") == pytest.approx(1.95e-3)


@pytest.mark.parametrize("text", ["", "even_current = nan\n", "even_current = 7e-4,2\n",
                                  "even_current = 1\neven_current = 2\n"])
def test_printed_value_garbled(text):
    with pytest.raises(MeasureError):
        kernels.printed(text, "even_current")


def test_header_of_each_corner():
    typical = kernels.header("tt")
    assert typical.splitlines()[0].endswith("sky130.lib.spice tt")
    assert ".temp 27" in typical and ".param vdd=1.8" in typical
    assert ".param vdd=1.62" in kernels.header("tt", 1.62)
    cold = kernels.header("ss_cold")
    assert "parameters_fet_ss.spice" in cold and "parameters_res_high.spice" in cold
    assert "res_high__cap_high.spice" in cold and "res_nom" not in cold and "res_typical" not in cold
    assert ".temp -40" in cold and ".param vdd=1.62" in cold
    assert math.isclose(float(kernels.header("ff_hot").split("vdd=")[1]), 1.98)


def test_header_of_an_unknown_corner():
    with pytest.raises(MeasureError, match="no corner"):
        kernels.header("tt_warm")


def test_simulation_reads_the_signoff_start_up(tmp_path, monkeypatch):
    seen = {}

    def fake(command, capture_output, text, env):
        seen["init"] = (Path(env["SPICE_USERINIT_DIR"]) / ".spiceinit").read_text()
        return types.SimpleNamespace(returncode=0, stdout="done\n", stderr="")

    monkeypatch.setattr(kernels.subprocess, "run", fake)
    stdout, _ = kernels.simulate("deck\n.end\n", tmp_path, "run")
    assert stdout == "done\n"
    assert "set ngbehavior=hsa" in seen["init"] and "set num_threads=1" in seen["init"]


def test_failed_simulation_stops(tmp_path, monkeypatch):
    failed = types.SimpleNamespace(returncode=1, stdout="error\n", stderr="")
    monkeypatch.setattr(kernels.subprocess, "run", lambda *arguments, **options: failed)
    with pytest.raises(SystemExit, match="ngspice failed"):
        kernels.simulate("deck\nwrdata {out} v\n.end\n", tmp_path, "run")


def test_orders_from_two_levels():
    third, fifth = -4.0 + 1.0j, 30.0 * np.exp(2.0j)
    squares = 1e-4, 4e-4
    kernel = [third + fifth * square for square in squares]
    found = kernels.orders(*kernel, *squares)
    assert found[0] == pytest.approx(third) and found[1] == pytest.approx(fifth)


@pytest.mark.parametrize("squares", [(1e-4, 1e-4), (4e-4, 1e-4), (0.0, 1e-4)])
def test_orders_need_two_levels(squares):
    with pytest.raises(MeasureError, match="levels"):
        kernels.orders(1.0, 2.0, *squares)


def test_instance_follows_the_port_order(tmp_path):
    (tmp_path / "if_load.spice").write_text(".subckt if_load VDD VSS IFP\n+ IFN PBLEED r=1\nr1 IFP VDD 1k\n.ends\n")
    assert kernels.instance("xload", "if_load", {"VSS": "0"}, tmp_path) == "xload vdd 0 ifp ifn pbleed if_load"
    with pytest.raises(MeasureError, match="no .subckt quad"):
        kernels.instance("xquad", "quad", {}, tmp_path)


def test_instance_of_the_committed_stack():
    lines = [kernels.instance(*entry) for entry in kernels.STACK]
    assert lines[1].startswith("xgm vdd 0 gp gn qp qn ") and lines[2].startswith("xquad 0 lop lon qp qn ")


def test_core_in_place_of_the_schematic(tmp_path):
    extraction = tmp_path / "run.spice"
    extraction.write_text(".subckt bias A\n.ends\n.subckt prestage_core VDD VSS\nC0 VDD VSS 1f\n.ends\n.subckt quad B\n.ends\n")
    cells = kernels.core_cells(extraction, tmp_path / "cells")
    assert (cells / "prestage_core.spice").read_text() == ".subckt prestage_core VDD VSS\nC0 VDD VSS 1f\n.ends\n"
    assert (cells / "mobkern.spice").read_text() == (ROOT / "cells" / "mobkern.spice").read_text()
    extraction.write_text(".subckt quad B\n.ends\n")
    with pytest.raises(SystemExit, match="no .subckt prestage_core"):
        kernels.core_cells(extraction, tmp_path / "other")
