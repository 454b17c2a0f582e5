import importlib.util
import math

import pytest

from conftest import ROOT
from measure.records import MeasureError

spec = importlib.util.spec_from_file_location("even_pair_mismatch", ROOT / "scripts" / "even_pair_mismatch.py")
script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(script)

KIT_MODEL = """* other models
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm*MC_MM_SWITCH*AGAUSS(0,1.0,1)}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l}
.ends sky130_fd_pr__nfet_01v8
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
+ swx_vth = {MC_MM_SWITCH}
.ends
"""


def fake_kit(tmp_path, text):
    folder = tmp_path / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "models_fet.spice").write_text(text)
    return tmp_path


def test_spread_known_answer():
    mean, sigma = script.spread([1.0, 3.0])
    assert mean == 2.0
    assert sigma == pytest.approx(math.sqrt(2.0))
    assert script.spread([3.0, 1.0]) == (mean, sigma)


def test_variant_switches_on_only_its_own_mismatch(tmp_path):
    body = script.variant(fake_kit(tmp_path, KIT_MODEL))
    assert body.startswith(".subckt  even_pair_nfet  d g s b")
    assert "MC_MM_SWITCH" not in body and "*1*AGAUSS" in body
    assert "pfet" not in body
    assert "sw_vth0_sky130_fd_pr__nfet_01v8" in body


@pytest.mark.parametrize("text", ["* nothing here\n", KIT_MODEL.replace("MC_MM_SWITCH", "0")])
def test_variant_refuses_a_kit_without_the_model_or_its_switch(tmp_path, text):
    with pytest.raises(MeasureError):
        script.variant(fake_kit(tmp_path, text))
