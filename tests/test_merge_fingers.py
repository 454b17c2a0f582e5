import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "scripts" / "merge_fingers.py")
script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(script)

NFET = "sky130_fd_pr__nfet_01v8"
EXTRACTED = f"""* core, extracted by Magic
.subckt core A B G VSS
X0 A G B VSS {NFET} ad=0.2 pd=2 as=0.4 ps=3
+ w=2 l=0.15
X1 B G A VSS {NFET} ad=0.6 pd=4 as=0.3 ps=2 w=2 l=0.15
X2 A G B VSS {NFET} ad=0.1 pd=1 as=0.5 ps=5 w=2 l=0.25
C0 A VSS 1.5f
C1 A B 0.25f
.ends core
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_instance():
    text, fingers, count = script.merge(EXTRACTED)
    assert (fingers, count) == (3, 2)
    merged, other = instances(text)
    assert merged[1:6] == ["A", "G", "B", "VSS", NFET]
    assert "m=2" in merged and "mult=2" in merged and "l=0.15" in merged
    # the flipped finger's drain area counts on the same side as the first one's
    assert "ad=0.25" in merged and "as=0.5" in merged and "pd=2" in merged and "ps=3.5" in merged
    assert "m=1" in other and "l=0.25" in other


def test_capacitors_are_kept_whole():
    text, _, _ = script.merge(EXTRACTED)
    assert "C0 A VSS 1.5f" in text and "C1 A B 0.25f" in text
    assert text.splitlines()[1] == ".subckt core A B G VSS"
    assert text.rstrip().endswith(".ends core")


@pytest.mark.parametrize("broken, message", [
    (EXTRACTED.replace("C1 A B 0.25f", "R1 A B 10"), "does not handle"),
    (EXTRACTED.replace(" w=2 l=0.15 ", " l=0.15 ", 1).replace("+ w=2 l=0.15", "+ l=0.15"), "no w"),
    (EXTRACTED.replace("ad=0.6", "ad=big"), "not a number"),
    (EXTRACTED.replace(".ends core", ""), "not one .subckt"),
    (EXTRACTED.replace("l=0.25", "l=0.25 m=2"), "m or nf"),
])
def test_garbled_netlists_fail(broken, message):
    with pytest.raises(script.MergeError, match=message):
        script.merge(broken)
