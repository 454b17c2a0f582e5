#!/usr/bin/env python3
"""Kernel run at tt: pre-stage A1 and A2 of each pair at 4.9 GHz, and the gm pair's B1, B2 and B3.

Runs ngspice on the schematic with the PDK's typical models and prints one table.
"""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.records import read_record  # noqa: E402
from measure.spectrum import phasor  # noqa: E402

MODELS = ".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt"
START, LENGTH = 40e-9, 200e-9

LO = """
vlop slop 0 pulse(-0.4 0.4 0 40p 40p {period/2-40p} {period})
vlon slon 0 pulse(0.4 -0.4 0 40p 40p {period/2-40p} {period})
rlop slop lop 50
rlon slon lon 50
"""

# the whole mixer, one tone at the pins; the common mode at the gm pair gates gives A2
PRESTAGE = """kernel run, pre-stage
{models}
.include {root}/cells/mobkern.spice
.param vdd=1.8 period={{1/2.4g}} side=0.01
vdd vdd 0 {{vdd}}
xdut vdd 0 rfp rfn lop lon ifp ifn en linen mobkern
vrfp srfp 0 sin(0 {{side}} 2.45g)
vrfn srfn 0 sin(0 {{-side}} 2.45g)
rrfp srfp rfp 50
rrfn srfn rfn 50
{lo}
ven en 0 {{vdd}}
vlinen linen 0 {linen}
cifp ifp 0 250f
cifn ifn 0 250f
.save v(rfp) v(rfn) v(xdut.gp) v(xdut.gn)
.control
set num_threads=1
tran 1p {stop} 0 1p
let vrf = v(rfp) - v(rfn)
let vdiff = v(xdut.gp) - v(xdut.gn)
let vcommon = (v(xdut.gp) + v(xdut.gn))/2
set wr_singlescale
set wr_vecnames
wrdata {{out}} vrf vdiff vcommon
.endc
.end
"""

# gm pair, quad and IF load driven at the gates through 1 pF from 100 ohm
GILBERT = """kernel run, gm pair
{models}
.include {root}/cells/bias.spice
.include {root}/cells/gm_pair.spice
.include {root}/cells/quad.spice
.include {root}/cells/if_load.spice
.param vdd=1.8 period={{1/2.4g}} side={side} common={common}
vdd vdd 0 {{vdd}}
xbias vdd 0 vdd vdd nmain neven nfol ntail ngate pinj pbleed lobias bias
rmain nmain 0 2k
reven neven 0 10k
rfol nfol 0 10k
rpinj vdd pinj 10k
xgm vdd 0 gp gn qp qn ntail ngate pbleed gm_pair
xquad 0 lop lon qp qn ifp ifn lobias quad
xload vdd 0 ifp ifn if_load
vcm scm 0 sin(0 {{common}} 4.91g)
vdp sdp scm sin(0 {{side}} 2.45g)
vdq sdq sdp sin(0 {{side*two}} 2.46g)
vdn sdn scm sin(0 {{-side}} 2.45g)
vdm sdm sdn sin(0 {{-side*two}} 2.46g)
.param two={two}
rgp sdq dp 50
rgn sdm dn 50
ccp dp gp 1p
ccn dn gn 1p
{lo}
cifp ifp 0 250f
cifn ifn 0 250f
.save v(ifp) v(ifn) v(gp) v(gn)
.control
set num_threads=1
tran 1p {stop} 0 1p
let vif = v(ifp) - v(ifn)
let vdiff = v(gp) - v(gn)
let vcommon = (v(gp) + v(gn))/2
set wr_singlescale
set wr_vecnames
wrdata {{out}} vif vdiff vcommon
.endc
.end
"""


def simulate(text, folder, name):
    deck = folder / f"{name}.sp"
    out = folder / f"{name}.txt"
    if deck.exists() and out.exists() and deck.read_text() == text.replace("{out}", str(out)):
        return read_record(out)
    deck.write_text(text.replace("{out}", str(out)))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    if done.returncode != 0 or not out.exists():
        raise SystemExit(f"ngspice failed on {deck}: {done.stdout[-400:]}{done.stderr[-400:]}")
    return read_record(out)


def tone(record, column, frequency):
    return phasor(record.scale, record.column(column), START, LENGTH, frequency)


def main():
    parser = argparse.ArgumentParser(prog="kernels.py")
    parser.add_argument("--keep", help="folder for the decks and records (default: a temporary one)")
    options = parser.parse_args()
    folder = Path(options.keep or tempfile.mkdtemp(prefix="kernels"))
    folder.mkdir(parents=True, exist_ok=True)
    models = MODELS.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk"))
    stop = f"{START + LENGTH:.3g}"
    common = dict(models=models, root=ROOT, lo=LO, stop=stop)

    rows = []
    kernels = {}
    for linen, label in (("{vdd}", "high"), ("0", "low")):
        record = simulate(PRESTAGE.format(linen=linen, **common), folder, f"prestage_{label}")
        pins = tone(record, "vrf", 2.45e9)
        a1 = tone(record, "vdiff", 2.45e9) / pins
        # common mode at 4.9 GHz per square of the differential pin voltage (its 2w part is A^2/2)
        a2 = tone(record, "vcommon", 4.9e9) / (pins ** 2 / 2)
        kernels[label] = (a1, a2)
    a1, a2_total = kernels["high"]
    a2_main = kernels["low"][1]
    a2_even = a2_total - a2_main
    rows += [("A1, pins to gm pair gates, 2.45 GHz", a1, ""),
             ("A2 of the main pair, 4.9 GHz", a2_main, "1/V"),
             ("A2 of the even-order pair, 4.9 GHz", a2_even, "1/V"),
             ("A2 net, LINEN high", a2_total, "1/V")]

    # B1 and B3 from two equal tones at the gates, B2 from a common-mode tone at 4.91 GHz
    side = 0.02
    two = simulate(GILBERT.format(side=side, common=0, two=1, **common), folder, "gilbert_twotone")
    gates = tone(two, "vdiff", 2.45e9)
    b1 = tone(two, "vif", 50e6) / gates
    im3 = tone(two, "vif", 40e6) / tone(two, "vif", 50e6)
    b3 = im3 * 4 / 3 / abs(gates) ** 2 * b1
    cross = simulate(GILBERT.format(side=side, common=0.01, two=0, **common), folder, "gilbert_cross")
    # (gm/Vov) vcm vd puts vcm*vd/2 at 4.91 - 2.45 = 2.46 GHz, which the quad takes to 60 MHz
    b2 = tone(cross, "vif", 60e6) / tone(cross, "vif", 50e6) * 2 / tone(cross, "vcommon", 4.91e9) * b1
    rows += [("B1, gm pair gates to IF, 2.45 GHz to 50 MHz", b1, ""),
             ("B2, cross term, 4.91 GHz common mode", b2, "1/V"),
             ("B3, third order", b3, "1/V^2")]

    print(f"{'kernel':46} {'magnitude':>11} {'phase':>8}  unit")
    for name, value, unit in rows:
        print(f"{name:46} {abs(value):11.4g} {math.degrees(math.atan2(value.imag, value.real)):7.1f}  {unit}")
    print(f"records in {folder}")


if __name__ == "__main__":
    main()
