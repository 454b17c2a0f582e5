#!/usr/bin/env python3
"""Kernel run on the schematic at one corner of signoff/mobkern.limits.toml.

Prints the pre-stage's A1, A2 of each pair, A3 and Z_X, the cascade IM3 with LINEN high and low
at the linearizer bench's C/I level with its third and fifth orders apart, and the gm pair's B1, B2
and B3.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.records import MeasureError, read_record  # noqa: E402
# signoff's start-up settings, so that the kit's models read as in the benches; without them a
# deep cancellation came out with a LINEN-high IM3 1.4 times lower than the linearizer bench's
from measure.ngspice import prepare  # noqa: E402
from measure.spectrum import phasor  # noqa: E402

LIMITS = ROOT / "signoff" / "mobkern.limits.toml"
START, LENGTH = 120e-9, 200e-9
LEVEL = -33
# a second pair of two-tone runs this far above LEVEL splits the third order from the fifth
UPPER = 6

LO = """
vlop slop 0 pulse(-0.4 0.4 0 40p 40p {period/2-40p} {period})
vlon slon 0 pulse(0.4 -0.4 0 40p 40p {period/2-40p} {period})
rlop slop lop 50
rlon slon lon 50
"""

# the whole mixer, one or two tones at the pins; the common mode at the gm pair gates gives A2,
# the difference at 2.44 GHz gives A3 and the IF at 40 MHz the cascade's IM3
PRESTAGE = """kernel run, pre-stage
{header}
.include {cells}/mobkern.spice
.param period={{1/2.4g}} side={side} second={second}
vdd vdd 0 {{vdd}}
xdut vdd 0 rfp rfn lop lon ifp ifn en linen mobkern
vrfp1 srfp1 0 sin(0 {{side}} 2.45g)
vrfp2 srfp srfp1 sin(0 {{second}} 2.46g)
vrfn1 srfn1 0 sin(0 {{-side}} 2.45g)
vrfn2 srfn srfn1 sin(0 {{-second}} 2.46g)
rrfp srfp rfp 50
rrfn srfn rfn 50
{lo}
ven en 0 {{vdd}}
vlinen linen 0 {linen}
cifp ifp 0 250f
cifn ifn 0 250f
.save v(rfp) v(rfn) v(xdut.gp) v(xdut.gn) v(ifp) v(ifn) i(vdd)
.control
set num_threads=1
tran 2p {stop} 0 2p
let vrf = v(rfp) - v(rfn)
let vdiff = v(xdut.gp) - v(xdut.gn)
let vcommon = (v(xdut.gp) + v(xdut.gn))/2
let vif = v(ifp) - v(ifn)
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata {{out}} vrf vdiff vcommon vif supply
.endc
.end
"""

# operating point and a 1 A ac current into X, LO static and pins terminated
IMPEDANCE = """kernel run, node X
{header}
.include {cells}/mobkern.spice
vdd vdd 0 {{vdd}}
xdut vdd 0 rfp rfn lop lon ifp ifn en linen mobkern
rrfp rfp 0 50
rrfn rfn 0 50
vlop lop 0 -0.4
vlon lon 0 0.4
ven en 0 {{vdd}}
vlinen linen 0 {{vdd}}
iprobe 0 xdut.xpre.x dc 0 ac 1
cifp ifp 0 250f
cifn ifn 0 250f
.control
set num_threads=1
op
* the even-order pair draws the whole tank current; a drawn core has no device names to probe
let even_current = l.xdut.xpre.xld.lind#branch / 2
print even_current
{main}ac lin 1 4.9g 4.9g
let impedance_real = real(v(xdut.xpre.x))
let impedance_imag = imag(v(xdut.xpre.x))
print impedance_real impedance_imag
.endc
.end
"""

MAIN = """let main_current = @m.xdut.xpre.xcore.xm3a.msky130_fd_pr__nfet_01v8[id]
print main_current
"""

# gm pair, quad and IF load driven at the gates through 1 pF from 100 ohm
GILBERT = """kernel run, gm pair
{header}
.include {root}/cells/bias.spice
.include {root}/cells/gm_pair.spice
.include {root}/cells/quad.spice
.include {root}/cells/if_load.spice
.param period={{1/2.4g}} side={side} common={common}
vdd vdd 0 {{vdd}}
{stack}
rmain nmain 0 2k
reven neven 0 10k
rfol nfol 0 10k
rpinj vdd pinj 10k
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
tran 2p {stop} 0 2p
let vif = v(ifp) - v(ifn)
let vdiff = v(gp) - v(gn)
let vcommon = (v(gp) + v(gn))/2
set wr_singlescale
set wr_vecnames
wrdata {{out}} vif vdiff vcommon
.endc
.end
"""


# nets of the stack instances in the gm pair deck; any other port joins the net of its own name
STACK = (("xbias", "bias", {"VSS": "0", "EN": "vdd", "LINEN": "vdd"}),
         ("xgm", "gm_pair", {"VSS": "0", "INP": "gp", "INN": "gn", "OUTP": "qp", "OUTN": "qn"}),
         ("xquad", "quad", {"VSS": "0", "INP": "qp", "INN": "qn"}),
         ("xload", "if_load", {"VSS": "0"}))


def instance(label, cell, nets, folder=ROOT / "cells"):
    """Instance line of a cell, with its ports in the order of its own .subckt line."""
    path = Path(folder) / f"{cell}.spice"
    text = re.sub(r"\n\+", " ", path.read_text()) if path.exists() else ""
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise MeasureError(f"no .subckt {cell} in {folder}/{cell}.spice")
    ports = [port for port in found[1].split() if "=" not in port]
    return " ".join([label] + [nets.get(port.upper(), port.lower()) for port in ports] + [cell])


def core_cells(core, folder):
    """A copy of cells/ in which prestage_core is the one subcircuit of that name in the netlist given."""
    found = re.search(r"^\.subckt\s+prestage_core\s.*?^\.ends\b.*?$", core.read_text() if core.exists() else "",
                      re.M | re.S | re.I)
    if not found:
        raise SystemExit(f"kernels.py: no .subckt prestage_core in {core}")
    folder.mkdir(parents=True, exist_ok=True)
    for path in (ROOT / "cells").glob("*.spice"):
        (folder / path.name).write_text(path.read_text())
    (folder / "prestage_core.spice").write_text(found[0] + "\n")
    return folder


def orders(lower, upper, lower_square, upper_square):
    """Third- and fifth-order parts of a kernel read at two levels, k = k3 + k5 |u|^2."""
    if not upper_square > lower_square > 0:
        raise MeasureError("the two levels must differ and be above zero")
    fifth = (upper - lower) / (upper_square - lower_square)
    return lower - fifth * lower_square, fifth


def header(name, vdd=None, limits=LIMITS):
    """Model, temperature and supply lines of a corner in the limits file, with the supply optionally moved."""
    corners = {entry["name"]: entry for entry in tomllib.loads(Path(limits).read_text())["corner"]}
    if name not in corners:
        raise MeasureError(f"no corner {name} in {limits} (has {' '.join(corners)})")
    corner = corners[name]
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    passive = corner.get("res", "typ")
    if passive == "typ":
        lines = [f".lib {library} {corner['process']}"]
    else:
        # the kit pairs its passive corners with typical transistors only, so the
        # process section is written out with the passive files swapped in
        section = re.search(rf"^\.lib {corner['process']}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)[1]
        section = section.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        section = section.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
        lines = [re.sub(r"^\.include (\S+)", lambda match: f".include {library.parent / match[1]}", line)
                 for line in section.splitlines() if line.startswith(".")]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd'] if vdd is None else vdd}"]
    return "\n".join(lines)


def printed(text, name):
    """A value that ngspice printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} printed as {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} printed as {found[0]}")
    return value


def third_order(product, first, second):
    """Third-order kernel from the 2f1 - f2 product of tones of complex amplitude first and second."""
    cube = 0.75 * first ** 2 * second.conjugate()
    if not abs(cube) > 0:
        raise MeasureError("third-order kernel needs two tones of non-zero amplitude")
    return product / cube


def simulate(text, folder, name):
    deck = folder / f"{name}.sp"
    out = folder / f"{name}.txt"
    log = folder / f"{name}.log"
    text = text.replace("{out}", str(out))
    if deck.exists() and log.exists() and deck.read_text() == text:
        return log.read_text(), out
    log.unlink(missing_ok=True)
    deck.write_text(text)
    environment = prepare(folder)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, env=environment)
    if done.returncode != 0 or ("wrdata" in text and not out.exists()):
        raise SystemExit(f"ngspice failed on {deck}: {done.stdout[-400:]}{done.stderr[-400:]}")
    log.write_text(done.stdout)
    return done.stdout, out


def tone(record, column, frequency):
    return phasor(record.scale, record.column(column), START, LENGTH, frequency)


def angle(value):
    return math.degrees(math.atan2(value.imag, value.real))


def main():
    parser = argparse.ArgumentParser(prog="kernels.py")
    parser.add_argument("--corner", default="tt", help="corner of signoff/mobkern.limits.toml (default tt)")
    parser.add_argument("--vdd", type=float, help="supply in volts, instead of the corner's")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--prestage-only", action="store_true", help="leave out the gm pair runs")
    parser.add_argument("--keep", help="folder for the decks and records (default: a temporary one)")
    parser.add_argument("--core", help="netlist of prestage_core to run in place of the schematic, such as its extraction")
    options = parser.parse_args()
    folder = Path(options.keep or tempfile.mkdtemp(prefix="kernels"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        lines = header(options.corner, options.vdd)
    except MeasureError as error:
        raise SystemExit(f"kernels.py: {error}")
    cells = ROOT / "cells"
    if options.core:
        cells = core_cells(Path(options.core), folder / "cells")
    common = dict(header=lines, root=ROOT, cells=cells, lo=LO, stop=f"{START + LENGTH:.3g}")
    try:
        stack = "\n".join(instance(*entry) for entry in STACK)
    except MeasureError as error:
        raise SystemExit(f"kernels.py: {error}")

    # one tone at -33 dBm for A1 and A2, two at LEVEL and at LEVEL + UPPER for A3 and the cascade IM3
    levels = {"": LEVEL, "_upper": LEVEL + UPPER}
    main_probe = "" if options.core else MAIN
    decks = {"impedance": IMPEDANCE.format(main=main_probe, **common)}
    for linen, label in (("{vdd}", "high"), ("0", "low")):
        decks[f"prestage_{label}"] = PRESTAGE.format(linen=linen, side=0.01, second=0, **common)
        for suffix, level in levels.items():
            amplitude = 0.5 * math.sqrt(0.8 * 10 ** (level / 10))
            decks[f"twotone_{label}{suffix}"] = PRESTAGE.format(linen=linen, side=amplitude, second=amplitude, **common)
    side = 0.02
    if not options.prestage_only:
        decks["gilbert_twotone"] = GILBERT.format(side=side, common=0, two=1, stack=stack, **common)
        decks["gilbert_cross"] = GILBERT.format(side=side, common=0.01, two=0, stack=stack, **common)
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        runs = dict(zip(decks, pool.map(lambda name: simulate(decks[name], folder, name), decks)))
    record = {name: read_record(out) for name, (_, out) in runs.items() if name != "impedance"}

    kernels = {}
    for label in ("high", "low"):
        single, two = record[f"prestage_{label}"], record[f"twotone_{label}"]
        pins = tone(single, "vrf", 2.45e9)
        a1 = tone(single, "vdiff", 2.45e9) / pins
        # common mode at 4.9 GHz per square of the differential pin voltage (its 2w part is A^2/2)
        a2 = tone(single, "vcommon", 4.9e9) / (pins ** 2 / 2)
        first, second = tone(two, "vrf", 2.45e9), tone(two, "vrf", 2.46e9)
        a3 = third_order(tone(two, "vdiff", 2.44e9), first, second)
        cascade = third_order(tone(two, "vif", 40e6), first, second)
        back = tone(two, "vif", 50e6) / tone(two, "vdiff", 2.45e9)
        relative = tone(two, "vif", 40e6) / tone(two, "vif", 50e6)
        upper = record[f"twotone_{label}_upper"]
        relative_upper = tone(upper, "vif", 40e6) / tone(upper, "vif", 50e6)
        square = abs(first * second)
        upper_square = abs(tone(upper, "vrf", 2.45e9) * tone(upper, "vrf", 2.46e9))
        split = orders(relative / square, relative_upper / upper_square, square, upper_square)
        kernels[label] = (a1, a2, a3, cascade, back, relative, split, square)
    a1, a2_total, _, _, _, relative_high, (third_high, fifth_high), square = kernels["high"]
    _, a2_main, a3, cascade_low, back, relative_low, (third_low, fifth_low), _ = kernels["low"]
    a2_even = a2_total - a2_main
    # C and I relative to each state's own 50 MHz tone, so that the residual reads as the intercept's shift
    ratio = relative_high / relative_low - 1
    small_signal = third_high / third_low - 1
    text = runs["impedance"][0]
    impedance = complex(printed(text, "impedance_real"), printed(text, "impedance_imag"))
    rows = [("A1, pins to gm pair gates, 2.45 GHz", a1, ""),
            ("A2 of the main pair, 4.9 GHz", a2_main, "1/V"),
            ("A2 of the even-order pair, 4.9 GHz", a2_even, "1/V"),
            ("A2 net, LINEN high", a2_total, "1/V"),
            ("A3, pre-stage own, LINEN low", a3, "1/V^2"),
            ("Z_X, 4.9 GHz", impedance, "ohm"),
            (f"cascade IM3 kernel, LINEN low, {LEVEL} dBm", cascade_low, "1/V^2"),
            ("pre-stage share of it", a3 * back / cascade_low, ""),
            (f"C/I, {LEVEL} dBm", ratio, ""),
            ("C/I, third order alone", small_signal, ""),
            (f"fifth order over I, LINEN low, {LEVEL} dBm", fifth_low * square / third_low, ""),
            (f"fifth order over I, LINEN high, {LEVEL} dBm", fifth_high * square / third_low, "")]

    # B1 and B3 from two equal tones at the gates, B2 from a common-mode tone at 4.91 GHz
    if not options.prestage_only:
        two = record["gilbert_twotone"]
        gates = tone(two, "vdiff", 2.45e9)
        b1 = tone(two, "vif", 50e6) / gates
        im3 = tone(two, "vif", 40e6) / tone(two, "vif", 50e6)
        b3 = im3 * 4 / 3 / abs(gates) ** 2 * b1
        cross = record["gilbert_cross"]
        # (gm/Vov) vcm vd puts vcm*vd/2 at 4.91 - 2.45 = 2.46 GHz, which the quad takes to 60 MHz
        b2 = tone(cross, "vif", 60e6) / tone(cross, "vif", 50e6) * 2 / tone(cross, "vcommon", 4.91e9) * b1
        rows += [("B1, gm pair gates to IF, 2.45 GHz to 50 MHz", b1, ""),
                 ("B2, cross term, 4.91 GHz common mode", b2, "1/V"),
                 ("B3, third order", b3, "1/V^2")]

    residual = abs(1 + ratio)
    high = record["prestage_high"]
    inside = high.scale >= START
    supply = np.trapezoid(high.column("supply")[inside], high.scale[inside]) / (high.scale[-1] - high.scale[inside][0])
    vdd = re.search(r"vdd=(\S+)", lines)[1]
    print(f"corner {options.corner}, {vdd} V, {'core from ' + options.core if options.core else 'schematic'}")
    print(f"{'kernel':46} {'magnitude':>11} {'phase':>8}  unit")
    for name, value, unit in rows:
        print(f"{name:46} {abs(value):11.4g} {angle(value):7.1f}  {unit}")
    print(f"residual abs(1 + C/I) {residual:.4g}, linearizer gain {10 * math.log10(1 / residual):.2f} dB "
          f"at {LEVEL} dBm, third order alone {abs(1 + small_signal):.4g}")
    main_current = "not probed" if options.core else f"{1e3 * printed(text, 'main_current'):.3f} mA"
    print(f"even-order device {1e3 * printed(text, 'even_current'):.3f} mA, main device {main_current}, "
          f"supply {1e3 * supply:.2f} mA with the LO running")
    print(f"records in {folder}")


if __name__ == "__main__":
    main()
