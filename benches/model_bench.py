"""Model bench: kernels of the transistors at one corner, the model fitted to them, and the two compared."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import model_fit  # noqa: E402
from measure.cli import Parser, figure, main, note, run_dir  # noqa: E402
from measure.ngspice import prepare  # noqa: E402
from measure.records import MeasureError, read_record  # noqa: E402
from measure.spectrum import phasor  # noqa: E402
from measure.twotone import measure_level  # noqa: E402

START, LENGTH = 120e-9, 200e-9
# transistor levels beside the model sweep at tt, with the kernel level
POINTS = (-36, -30, -20)
STOP = "320n"
STOP_SECONDS = 320e-9
OSDI = ROOT / "build" / "model" / "mobkern.osdi"
UPPER_CELLS = ("tank_inductor", "prestage", "mobkern")
# the model's own runs resolve IM3 some 95 dB under the tone at -40 dBm. The trapezoidal
# rule rings on the derivative states above -18 dBm and stalls, so they run on gear, and an
# abstol under 1e-12 A stalls gear at the LO edges near -4 dBm without changing any tone.
MODEL_OPTIONS = ".options reltol=1e-6 abstol=1e-12 vntol=1e-10 method=gear"

LO = """vlop slop 0 pulse(-0.4 0.4 0 40p 40p {period/2-40p} {period})
vlon slon 0 pulse(0.4 -0.4 0 40p 40p {period/2-40p} {period})
rlop slop lop 50
rlon slon lon 50"""

# the twotone bench's sources and loads, with the gm pair gates saved
MIXER = """model bench, whole mixer
@HEADER@
.param period={1/2.4g} pin=@PIN@
.param side={0.5*sqrt(0.8*pwr(10, pin/10))} second=@SECOND@
vdd vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn en linen mobkern
vrfp1 srfp1 0 sin(0 {side} 2.45g)
vrfp2 srfp srfp1 sin(0 {second*side} 2.46g)
vrfn1 srfn1 0 sin(0 {-side} 2.45g)
vrfn2 srfn srfn1 sin(0 {-second*side} 2.46g)
rrfp srfp rfp 50
rrfn srfn rfn 50
@LO@
ven sen 0 {vdd}
vlinen slinen 0 @LINEN@
ren sen en 1k
rlinen slinen linen 1k
cifp ifp 0 250f
cifn ifn 0 250f
.save v(rfp) v(rfn) v(xdut.gp) v(xdut.gn) v(ifp) v(ifn) i(vdd)
.control
@LOAD@
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUN@
.endc
.end
"""

ONE_LEVEL = """tran 2p @STOP@ 0 2p
let vrf = v(rfp) - v(rfn)
let vdiff = v(xdut.gp) - v(xdut.gn)
let vcommon = (v(xdut.gp) + v(xdut.gn))/2
let vif = v(ifp) - v(ifn)
let supply = -i(vdd)
wrdata @OUT@ vrf vdiff vcommon vif supply"""

LEVELS = """set index = @FIRST@
foreach level @LEVELS@
  alterparam pin = $level
  reset
  tran @STEP@ @STOP@ 0 @STEP@
  let vrf = v(rfp) - v(rfn)
  let vif = v(ifp) - v(ifn)
  wrdata sweep{$index}.txt vif vrf
  destroy all
  let next = $index + 1
  set index = "$&next"
end"""

# gm pair, quad and IF load driven at the gates through coupling capacitors
GILBERT = """model bench, gm pair
@HEADER@
.param period={1/2.4g}
vdd vdd 0 {vdd}
@STACK@
vcm scm 0 sin(0 @COMMON@ @COMMON_FREQUENCY@)
vdp sdp scm sin(0 0.02 2.45g)
vdq sdq sdp sin(0 @SECOND@ 2.46g)
vdn sdn scm sin(0 -0.02 2.45g)
vdm sdm sdn sin(0 -@SECOND@ 2.46g)
rgp sdq dp 50
rgn sdm dn 50
ccp dp gp @COUPLING@
ccn dn gn @COUPLING@
@LO@
cifp ifp 0 250f
cifn ifn 0 250f
.save v(ifp) v(ifn) v(gp) v(gn) @SAVE@
.control
@LOAD@
set num_threads=1
tran 2p @STOP@ 0 2p
let vif = v(ifp) - v(ifn)
let vdiff = v(gp) - v(gn)
let vcommon = (v(gp) + v(gn))/2
let tail = @TAIL@
set wr_singlescale
set wr_vecnames
wrdata @OUT@ vif vdiff vcommon tail
.endc
.end
"""

TRANSISTOR_STACK = """xbias vdd 0 vdd vdd nmain neven nfol ntail ngate pinj pbleed lobias bias
xgm vdd 0 gp gn qp qn ntail ngate pbleed gm_pair
xquad 0 lop lon qp qn ifp ifn lobias quad
xload vdd 0 ifp ifn pbleed if_load
rmain nmain 0 2k
reven neven 0 10k
rfol nfol 0 10k
rpinj vdd pinj 10k"""

# the tail mirror's drain current bounds the current that the pair can steer
TAIL = "@m.xgm.xmt.msky130_fd_pr__nfet_01v8[id]"

MODEL_STACK = """ngilbert vdd 0 gp gn lop lon ifp ifn vdd mobkern_gilbert_fit
nload vdd 0 ifp ifn vdd mobkern_ifload_fit"""

# small signal at the tank node or across the IF pins, LO held in one state
IMPEDANCE = """model bench, impedance
@HEADER@
vdd vdd 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn en linen mobkern
rrfp rfp 0 50
rrfn rfn 0 50
vlop slop 0 -0.4
vlon slon 0 0.4
rlop slop lop 50
rlon slon lon 50
ven en 0 {vdd}
vlinen linen 0 {vdd}
itank 0 xdut.xpre.x dc 0 ac @TANK@
iif ifn ifp dc 0 ac @IF@
.control
set num_threads=1
op
ac lin 31 @LOW@ @HIGH@
let real_part = real(@NODE@)
let imaginary_part = imag(@NODE@)
set wr_singlescale
set wr_vecnames
wrdata @OUT@ real_part imaginary_part
.endc
.end
"""


def fill(template, **values):
    for name, value in values.items():
        template = template.replace(f"@{name.upper()}@", str(value))
    left = re.search(r"@(?!OUT@)[A-Z_]+@", template)
    if left:
        raise MeasureError(f"deck template left {left[0]} unfilled")
    return template


def strip_includes(text):
    return "\n".join(line for line in text.splitlines() if not re.match(r"\s*\.include\b", line, re.I))


def transistor_netlist(folder, netlist):
    """The leaf cells as signoff gives them, and the levels above them from cells/."""
    text = [f".include {netlist}"]
    for cell in UPPER_CELLS:
        text.append(strip_includes((ROOT / "cells" / f"{cell}.spice").read_text()))
    path = folder / "transistors.spice"
    path.write_text("\n".join(text) + "\n")
    return path


def model_netlist(folder, name, parameters):
    cards = []
    for module, values in parameters.items():
        body = " ".join(f"{key}={value:.10g}" for key, value in values.items())
        cards.append(f".model mobkern_{module}_fit mobkern_{module} {body}")
    path = folder / f"{name}.spice"
    path.write_text((ROOT / "model" / "mobkern.spice").read_text() + "\n".join(cards) + "\n")
    return path


def simulate(folder, name, text, strict=True):
    """Runs one deck. A lenient run leaves its records to be judged level by level."""
    deck = folder / f"{name}.sp"
    out = folder / f"{name}.txt"
    text = text.replace("@OUT@", str(out))
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder,
                          env=prepare(folder))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = re.search(r"^(error|.*\berror:)", log, re.M | re.I)
    if strict and (done.returncode != 0 or failed):
        raise MeasureError(f"ngspice failed on {deck.name} ({failed[0] if failed else done.returncode}), see {name}.log")
    return out


def run_all(folder, decks, jobs, lenient=()):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = pool.map(lambda name: simulate(folder, name, decks[name], name not in lenient), decks)
        return dict(zip(decks, found))


def reaches_stop(path):
    try:
        record = read_record(single_times(path))
    except MeasureError:
        return False
    return record.scale[-1] >= STOP_SECONDS * (1 - 1e-6)


def single_times(path):
    """The record with the repeated time points that gear writes at breakpoints dropped, the later kept."""
    lines = path.read_text().splitlines() if path.exists() else []
    kept = lines[:1]
    for line in lines[1:]:
        if len(kept) > 1 and line.split()[:1] == kept[-1].split()[:1]:
            kept[-1] = line
        else:
            kept.append(line)
    cleaned = path.with_suffix(".single.txt")
    cleaned.write_text("\n".join(kept) + "\n")
    return cleaned


def side(level):
    return 0.5 * math.sqrt(0.8 * 10 ** (level / 10))


def mixer_decks(prefix, header, load, level):
    run = fill(ONE_LEVEL, stop=STOP, out="@OUT@")
    return {f"{prefix}_mixer_{state}": fill(MIXER, header=header, pin=level, second=1, lo=LO, linen=linen,
                                             load=load, run=run)
            for state, linen in (("high", "{vdd}"), ("low", "0"))}


def gilbert_decks(prefix, header, load, stack, tail=None):
    runs = {"two": ("0", "4.91g", "0.02", "1p"), "high": ("0.01", "4.91g", "0", "1p"),
            "low": ("0.01", "10meg", "0", "100p")}
    return {f"{prefix}_gilbert_{name}": fill(GILBERT, header=header, stack=stack, common=common,
                                             common_frequency=frequency, second=second, coupling=coupling,
                                             lo=LO, load=load, stop=STOP, out="@OUT@",
                                             save=tail or "", tail=tail or "0*vif")
            for name, (common, frequency, second, coupling) in runs.items()}


def tone(record, column, frequency):
    return phasor(record.scale, record.column(column), START, LENGTH, frequency)


def prestage_run(record):
    return model_fit.PrestageRun(
        first=tone(record, "vrf", model_fit.FIRST), second=tone(record, "vrf", model_fit.SECOND),
        gate_first=tone(record, "vdiff", model_fit.FIRST), gate_product=tone(record, "vdiff", model_fit.PRODUCT),
        common_double=tone(record, "vcommon", model_fit.DOUBLE),
        common_difference=tone(record, "vcommon", model_fit.DIFFERENCE))


def gilbert_run(records, prefix):
    two, high, low = (records[f"{prefix}_gilbert_{name}"] for name in ("two", "high", "low"))
    return model_fit.GilbertRun(
        gate_first=tone(two, "vdiff", model_fit.FIRST), gate_second=tone(two, "vdiff", model_fit.SECOND),
        if_tone=tone(two, "vif", model_fit.IF_TONE), if_product=tone(two, "vif", model_fit.IF_PRODUCT),
        cross_gate=tone(high, "vdiff", model_fit.FIRST), cross_common=tone(high, "vcommon", model_fit.COMMON_TONE),
        cross_tone=tone(high, "vif", model_fit.IF_TONE), cross_upper=tone(high, "vif", model_fit.IF_UPPER),
        low_gate=tone(low, "vdiff", model_fit.FIRST), low_common=tone(low, "vcommon", model_fit.DIFFERENCE),
        low_tone=tone(low, "vif", model_fit.IF_TONE), low_upper=tone(low, "vif", model_fit.IF_UPPER))


def impedance_samples(path):
    record = read_record(path, scale="frequency")
    return record.scale, record.column("real_part") + 1j * record.column("imaginary_part")


def average(record, column):
    inside = record.scale >= START
    values, times = record.column(column)[inside], record.scale[inside]
    return float(((values[1:] + values[:-1]) / 2 * (times[1:] - times[:-1])).sum() / (times[-1] - times[0]))


def write_levels(path, levels):
    with open(path, "w") as table:
        table.write("pin_dbm,p40_db,p50_db,p60_db,p70_db\n")
        for level in levels:
            table.write(f"{level.pin_dbm:g},{level.p40:.4f},{level.p50:.4f},{level.p60:.4f},{level.p70:.4f}\n")


def worst_intercept(level):
    return min(level.lower_intercept, level.upper_intercept)


def compare(name, model, transistors):
    note(f"{name}: model {abs(model):.4g} at {math.degrees(math.atan2(model.imag, model.real)):.1f} deg, "
         f"transistors {abs(transistors):.4g} at {math.degrees(math.atan2(transistors.imag, transistors.real)):.1f} deg")


def body(arguments):
    parser = Parser(prog="model_bench.py")
    parser.add_argument("--level", type=float, default=-33, help="available power a tone of the kernel runs (dBm)")
    parser.add_argument("--sweep", type=float, nargs=3, default=(-40, 5, 1), metavar=("FROM", "TO", "STEP"),
                        help="model level sweep a tone (dBm), at tt")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    options = parser.parse_args(arguments)

    folder = run_dir()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    header_path, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (corner and header_path and netlist):
        raise MeasureError("SIGNOFF_CORNER, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing; make model builds it")
    header = Path(header_path).read_text()
    load = f"pre_osdi {OSDI}"

    # tank and IF load first, because a tank far from its place stops the fit in seconds
    transistors = transistor_netlist(folder, netlist)
    circuit = f"{header}\n.include {transistors}"
    impedances = run_all(folder, {
        "transistor_tank": fill(IMPEDANCE, header=circuit, tank=1, **{"if": 0}, low="3.5g", high="6.5g",
                                node="v(xdut.xpre.x)", out="@OUT@"),
        "transistor_load": fill(IMPEDANCE, header=circuit, tank=0, **{"if": 1}, low="10meg", high="310meg",
                                node="v(ifp)-v(ifn)", out="@OUT@")}, options.jobs)
    resonance, quality, _ = model_fit.resonator(*impedance_samples(impedances["transistor_tank"]))
    resistance, capacitance = model_fit.shunt(*impedance_samples(impedances["transistor_load"]), "IF load")

    # transient runs of the transistors
    decks = mixer_decks("transistor", circuit, "", options.level)
    decks.update(gilbert_decks("transistor", circuit, "", TRANSISTOR_STACK, TAIL))
    decks["transistor_mixer_large"] = fill(MIXER, header=circuit, pin=options.sweep[1], second=0, lo=LO,
                                           linen="{vdd}", load="", run=fill(ONE_LEVEL, stop=STOP, out="@OUT@"))
    if corner == "tt":
        for level in POINTS:
            decks[f"transistor_point_{level:g}"] = fill(MIXER, header=circuit, pin=level, second=1, lo=LO,
                                                       linen="{vdd}", load="", run=fill(ONE_LEVEL, stop=STOP, out="@OUT@"))
    paths = run_all(folder, decks, options.jobs)
    records = {name: read_record(path) for name, path in paths.items()}

    # fit
    high = model_fit.prestage_kernels(prestage_run(records["transistor_mixer_high"]))
    low = model_fit.prestage_kernels(prestage_run(records["transistor_mixer_low"]))
    pins = tone(records["transistor_mixer_high"], "vrf", model_fit.FIRST)
    impedance = model_fit.input_impedance(pins, side(options.level))
    large = records["transistor_mixer_large"]
    prestage = model_fit.limit_prestage(model_fit.fit_prestage(high, low, impedance, resonance, quality),
                                        abs(tone(large, "vrf", model_fit.FIRST)), tone(large, "vdiff", model_fit.FIRST))
    gilbert_data = model_fit.gilbert_kernels(gilbert_run(records, "transistor"), resistance, capacitance)
    supply = average(records["transistor_mixer_high"], "supply")
    ifload = {"rl": resistance, "cl": capacitance, "idd": supply}

    # B1 scale from one run of the model's gm pair at unit b1
    unit = {"prestage": prestage, "gilbert": {"b1": 1e-3}, "ifload": ifload}
    stack = f"{MODEL_OPTIONS}\n{header}\n.include {model_netlist(folder, 'model_unit', unit)}"
    unit_run = read_record(simulate(folder, "unit_gilbert_two", gilbert_decks("unit", stack, load, MODEL_STACK)["unit_gilbert_two"]))
    unit_b1 = tone(unit_run, "vif", model_fit.IF_TONE) / tone(unit_run, "vdiff", model_fit.FIRST)
    tail = average(records["transistor_gilbert_two"], "tail")
    gilbert = model_fit.fit_gilbert(gilbert_data, 1e-3 * abs(gilbert_data.b1) / abs(unit_b1), tail)
    fitted = {"prestage": prestage, "gilbert": gilbert, "ifload": ifload}
    parameters = model_netlist(folder, f"model_{corner}", fitted)
    note(f"parameters in {parameters}")
    note(f"tank {resonance / 1e9:.3f} GHz, Q {quality:.2f}; IF load {resistance:.1f} ohm, {capacitance * 1e15:.1f} fF; "
         f"gate limit {prestage['vdmax']:.3f} V; pins {abs(impedance):.1f} ohm; supply {supply * 1e3:.2f} mA; tail {tail * 1e3:.3f} mA")

    # model runs
    circuit = f"{MODEL_OPTIONS}\n{header}\n.include {parameters}"
    decks = mixer_decks("model", circuit, load, options.level)
    decks.update(gilbert_decks("model", circuit, load, MODEL_STACK))
    if corner == "tt":
        first, last, step = options.sweep
        count = int(round((last - first) / step)) + 1
        levels = [first + index * step for index in range(count)]
        # the levels shared out over the jobs, each in one ngspice process
        for job in range(options.jobs):
            size = -(-count // options.jobs)
            share = levels[job * size:(job + 1) * size]
            if not share:
                continue
            first_index = levels.index(share[0])
            sweep = fill(LEVELS, first=first_index, levels=" ".join(f"{level:g}" for level in share), stop=STOP,
                         step="2p")
            decks[f"model_sweep_{job}"] = fill(MIXER, header=circuit, pin=share[0], second=1, lo=LO, linen="{vdd}",
                                               load=load, run=sweep)
    sweeps = [name for name in decks if name.startswith("model_sweep")]
    paths.update(run_all(folder, decks, options.jobs, lenient=sweeps))
    for name in decks:
        if name not in sweeps:
            records[name] = read_record(paths[name])

    # gear can stall at an LO edge at some levels; such a level runs again alone at 1 ps
    if corner == "tt":
        for index, level in enumerate(levels):
            if reaches_stop(folder / f"sweep{index}.txt"):
                continue
            note(f"model sweep: the run at {level:g} dBm stopped short at a 2 ps step and runs again at 1 ps")
            again = fill(LEVELS, first=index, levels=f"{level:g}", stop=STOP, step="1p")
            simulate(folder, f"model_sweep_again_{index}",
                     fill(MIXER, header=circuit, pin=level, second=1, lo=LO, linen="{vdd}", load=load, run=again))
            if not reaches_stop(folder / f"sweep{index}.txt"):
                raise MeasureError(f"the model sweep at {level:g} dBm stops short of {STOP} at a 1 ps step too")

    # kernels of the model against the transistors'
    for state, kernels in (("high", high), ("low", low)):
        model = model_fit.prestage_kernels(prestage_run(records[f"model_mixer_{state}"]))
        for name in ("a1", "a3", "a2", "a2_low"):
            compare(f"{name} LINEN {state}", getattr(model, name), getattr(kernels, name))
    model_gilbert = model_fit.gilbert_kernels(gilbert_run(records, "model"), resistance, capacitance)
    for name, label in (("b1", "B1"), ("third", "B3 over B1"), ("high", "B2 over B1, 4.91 GHz"),
                        ("low", "B2 over B1, 10 MHz")):
        compare(label, getattr(model_gilbert, name), getattr(gilbert_data, name))

    # conversion gain at every corner
    levels_found = {}
    for kind in ("transistor", "model"):
        levels_found[kind] = measure_level(records[f"{kind}_mixer_high"], options.level, START, LENGTH)
    cg = {kind: level.cg_db for kind, level in levels_found.items()}
    note(f"conversion gain at {options.level:g} dBm: model {cg['model']:.3f} dB, transistors {cg['transistor']:.3f} dB")
    figure("cg_model_db", cg["model"])
    figure("cg_transistor_db", cg["transistor"])
    figure("cg_error_db", abs(cg["model"] - cg["transistor"]))

    if corner != "tt":
        return

    # intercepts and the level sweep at tt
    intercepts = {kind: worst_intercept(level) for kind, level in levels_found.items()}
    note(f"IIP3 at {options.level:g} dBm: model {intercepts['model']:.2f} dBm, transistors {intercepts['transistor']:.2f} dBm")
    figure("iip3_error_db", abs(intercepts["model"] - intercepts["transistor"]))
    swept = [measure_level(read_record(single_times(folder / f"sweep{index}.txt")), level, START, LENGTH)
             for index, level in enumerate(levels)]
    lower = model_fit.sweep(levels, [level.p50 for level in swept], [level.p40 for level in swept])
    upper = model_fit.sweep(levels, [level.p60 for level in swept], [level.p70 for level in swept])
    write_levels(folder / "sweep.csv", swept)
    points = [measure_level(records[f"transistor_point_{level:g}"], level, START, LENGTH) for level in POINTS]
    write_levels(folder / "transistor.csv", sorted(points + [levels_found["transistor"]], key=lambda level: level.pin_dbm))
    for name, found in (("lower", lower), ("upper", upper)):
        where = "no notch" if found.notch_dbm is None else f"notch {found.notch_db:.2f} dB at {found.notch_dbm:g} dBm"
        note(f"model sweep, {name} sideband: IIP3 {found.intercept_dbm:.2f} dBm, {where}")
    figure("notch_db", min(lower.notch_db, upper.notch_db))
    figure("iip3_dbm", min(lower.intercept_dbm, upper.intercept_dbm))


if __name__ == "__main__":
    main(body)
