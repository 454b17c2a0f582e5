"""Fit of the behavioural model's parameters (model/mobkern.va) to measured kernels.

Every response here is the model's own, written as in the Verilog-A, so that a
kernel measured on the model with the fitted parameters returns the kernel
measured on the transistors. Phasors follow measure.spectrum: A*exp(j*phase)
of A*cos(2*pi*f*t + phase).
"""

import cmath
import math
from dataclasses import dataclass

import numpy as np

from measure.records import MeasureError

FIRST = 2.45e9
SECOND = 2.46e9
PRODUCT = 2 * FIRST - SECOND
DOUBLE = 2 * FIRST
COMMON_TONE = 4.91e9
DIFFERENCE = SECOND - FIRST
IF_TONE = 50e6
IF_PRODUCT = 40e6
IF_UPPER = 60e6

# reference frequencies and band split, as the model's defaults
RF_REFERENCE = 2.45e9
DOUBLE_REFERENCE = 4.9e9
DIFFERENCE_REFERENCE = 10e6
BAND = 200e6

# a source of 2*side*sin(w t) a tone across 100 ohm
SOURCE_RESISTANCE = 100.0


def finite(value, what):
    if not cmath.isfinite(value):
        raise MeasureError(f"{what} is not finite ({value})")
    return value


def nonzero(value, what):
    finite(value, what)
    if not abs(value) > 0:
        raise MeasureError(f"{what} reads zero")
    return value


# model responses

def pole(frequency, corner):
    return 1 / (1 + 1j * frequency / corner)


def low_band(frequency, corner=BAND):
    return pole(frequency, corner) ** 4


def high_band(frequency, corner=BAND):
    ratio = 1j * frequency / corner
    return (ratio / (1 + ratio)) ** 4


def tank(frequency, resonance, quality):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * resonance
    return s * w0 / quality / (s * s + s * w0 / quality + w0 * w0)


def quadrature(value, frequency, reference):
    """c and q of c*x + (q/w_ref)*dx/dt that give the complex gain value at frequency."""
    return value.real, value.imag * reference / frequency


def load(frequency, resistance, capacitance):
    return resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)


# shapes from small-signal data

def signed_pole(value, frequency, what):
    """Gain g and corner fp of g/(1 + jf/fp) with the value at frequency; g takes the sign that makes it lag."""
    nonzero(value, what)
    for sign in (1.0, -1.0):
        phase = cmath.phase(value / sign)
        if -math.pi / 2 < phase <= 0:
            corner = frequency / math.tan(-phase) if phase < 0 else 1e3 * frequency
            corner = min(corner, 1e3 * frequency)
            return sign * abs(value) * abs(1 + 1j * frequency / corner), corner
    raise MeasureError(f"{what} leads by {math.degrees(cmath.phase(value)):.1f} degrees, which no pole gives")


def resonator(frequencies, impedances):
    """Resonance, loaded Q and resistance of a parallel RLC fitted to impedance samples."""
    frequencies = np.asarray(frequencies, dtype=float)
    impedances = np.asarray(impedances, dtype=complex)
    if frequencies.size < 3 or frequencies.size != impedances.size:
        raise MeasureError("the tank fit needs at least three frequencies, each with one impedance")
    if not np.all(np.isfinite(impedances)) or np.any(impedances == 0):
        raise MeasureError("the tank impedance holds a zero or non-finite sample")
    admittance = 1 / impedances
    omega = 2 * np.pi * frequencies
    conductance = float(np.mean(admittance.real))
    reference = float(np.mean(omega))
    (scaled_capacitance, scaled_inverse), *_ = np.linalg.lstsq(
        np.column_stack([omega / reference, -reference / omega]), admittance.imag, rcond=None)
    capacitance, inverse_inductance = scaled_capacitance / reference, scaled_inverse * reference
    if not (conductance > 0 and capacitance > 0 and inverse_inductance > 0):
        raise MeasureError(f"the impedance samples fit no parallel RLC (G {conductance:.3g} S, "
                           f"C {capacitance:.3g} F, 1/L {inverse_inductance:.3g} 1/H)")
    resonance = math.sqrt(inverse_inductance / capacitance) / (2 * math.pi)
    quality = math.sqrt(capacitance * inverse_inductance) / conductance
    if not frequencies.min() / 2 <= resonance <= 2 * frequencies.max():
        raise MeasureError(f"the fitted resonance {resonance:.4g} Hz lies far outside the samples")
    return resonance, quality, 1 / conductance


def shunt(frequencies, impedances, what):
    """Resistance and capacitance of a parallel RC fitted to impedance samples."""
    frequencies = np.asarray(frequencies, dtype=float)
    impedances = np.asarray(impedances, dtype=complex)
    if frequencies.size < 1 or frequencies.size != impedances.size:
        raise MeasureError(f"the {what} fit needs at least one frequency, each with one impedance")
    if not np.all(np.isfinite(impedances)) or np.any(impedances == 0):
        raise MeasureError(f"the {what} holds a zero or non-finite sample")
    admittance = 1 / impedances
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.mean(admittance.imag / (2 * np.pi * frequencies)))
    if not conductance > 0:
        raise MeasureError(f"the {what} has a conductance of {conductance:.3g} S")
    return 1 / conductance, max(capacitance, 0.0)


# kernels from the phasors of a run

@dataclass(frozen=True)
class PrestageRun:
    """Phasors of one two-tone run of the whole mixer at the pins and gm pair gates."""
    first: complex
    second: complex
    gate_first: complex
    gate_product: complex
    common_double: complex
    common_difference: complex


@dataclass(frozen=True)
class PrestageKernels:
    a1: complex
    a3: complex
    a2: complex
    a2_low: complex


def prestage_kernels(run):
    first = nonzero(run.first, "the pin voltage at 2.45 GHz")
    second = nonzero(run.second, "the pin voltage at 2.46 GHz")
    for name in ("gate_first", "gate_product", "common_double", "common_difference"):
        finite(getattr(run, name), name.replace("_", " "))
    return PrestageKernels(
        a1=run.gate_first / first,
        a3=run.gate_product / (0.75 * first ** 2 * second.conjugate()),
        a2=run.common_double / (first ** 2 / 2),
        a2_low=run.common_difference / (second * first.conjugate()),
    )


def input_impedance(pins, side):
    """Differential pin impedance from the pin phasor and each side's source amplitude."""
    source = -2j * side
    nonzero(pins, "the pin voltage")
    if not side > 0:
        raise MeasureError(f"source amplitude {side!r} must be positive")
    return SOURCE_RESISTANCE * pins / (source - pins)


@dataclass(frozen=True)
class GilbertRun:
    """IF and gate phasors of the gm pair, quad and load runs."""
    gate_first: complex
    gate_second: complex
    if_tone: complex
    if_product: complex
    cross_gate: complex
    cross_common: complex
    cross_tone: complex
    cross_upper: complex
    low_gate: complex
    low_common: complex
    low_tone: complex
    low_upper: complex


# parameter sets

def fit_prestage(high, low, impedance, resonance, quality, rcm=10e3):
    """Pre-stage parameters from the LINEN-high and LINEN-low kernels, the pin impedance and the tank."""
    a1, corner = signed_pole(low.a1, FIRST, "A1")
    pole_first, pole_second = pole(FIRST, corner), pole(SECOND, corner)
    cube = pole_first ** 2 * pole_second.conjugate()
    a3 = quadrature(low.a3 / cube, PRODUCT, RF_REFERENCE)
    a3_even = quadrature((high.a3 - low.a3) / cube, PRODUCT, RF_REFERENCE)
    main = quadrature(low.a2 / high_band(DOUBLE), DOUBLE, DOUBLE_REFERENCE)
    even = quadrature((high.a2 - low.a2) / (high_band(DOUBLE) * tank(DOUBLE, resonance, quality)),
                      DOUBLE, DOUBLE_REFERENCE)
    main_low = quadrature(low.a2_low / low_band(DIFFERENCE), DIFFERENCE, DIFFERENCE_REFERENCE)
    even_low = quadrature((high.a2_low - low.a2_low) / low_band(DIFFERENCE), DIFFERENCE, DIFFERENCE_REFERENCE)
    admittance = 1 / nonzero(impedance, "the pin impedance") - 1 / (2 * rcm)
    if not admittance.real > 0:
        raise MeasureError(f"the pin impedance {impedance:.4g} ohm leaves no conductance for the model")
    return {
        "rin": 1 / admittance.real, "cin": max(admittance.imag / (2 * math.pi * FIRST), 0.0), "rcm": rcm,
        "a1": a1, "fp": corner, "a3c": a3[0], "a3q": a3[1], "a3ec": a3_even[0], "a3eq": a3_even[1],
        "a2mc": main[0], "a2mq": main[1], "a2ec": even[0], "a2eq": even[1],
        "ftank": resonance, "qtank": quality,
        "a2mlc": main_low[0], "a2mlq": main_low[1], "a2elc": even_low[0], "a2elq": even_low[1],
    }


def limited_gate(parameters, amplitude, vdmax, points=256):
    """Fundamental at the model's gates for a tone of the given amplitude at the pins, LINEN high."""
    angle = 2 * np.pi * np.arange(points) / points
    state = amplitude * pole(FIRST, parameters["fp"])
    pole_state = np.real(state * np.exp(1j * angle))
    rate = np.real(1j * FIRST / RF_REFERENCE * (0.75 * abs(state) ** 2 * state * np.exp(1j * angle)
                                                + 0.75 * state ** 3 * np.exp(3j * angle)))
    cube = parameters["a3c"] + parameters["a3ec"] + parameters["a1"] ** 3 / (3 * vdmax ** 2)
    quadrature_part = parameters["a3q"] + parameters["a3eq"]
    inner = parameters["a1"] * pole_state + cube * pole_state ** 3 + quadrature_part * rate
    return abs(2 * np.mean(vdmax * np.tanh(inner / vdmax) * np.exp(-1j * angle)))


def limit_prestage(parameters, amplitude, gate, low=0.05, high=20.0):
    """Pre-stage parameters with the gate swing limit vdmax that gives the measured large-signal gate tone.

    The model's gates follow vdmax*tanh(vd/vdmax). Its cube, a1^3/(3*vdmax^2), is
    added back into A3 so that the small-signal kernels are those fitted.
    """
    finite(amplitude, "the pin tone of the large-signal run")
    finite(gate, "the gate tone of the large-signal run")
    if not (amplitude > 0 and abs(gate) > 0):
        raise MeasureError("the large-signal run reads no tone at the pins or the gates")
    target = abs(gate)
    if limited_gate(parameters, amplitude, low) >= target or limited_gate(parameters, amplitude, high) <= target:
        raise MeasureError(f"no gate limit between {low} and {high} V gives the measured {target:.4g} V "
                           f"at {amplitude:.4g} V on the pins")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if limited_gate(parameters, amplitude, middle) < target:
            low = middle
        else:
            high = middle
    vdmax = math.sqrt(low * high)
    limited = dict(parameters, vdmax=vdmax)
    limited["a3c"] = parameters["a3c"] + parameters["a1"] ** 3 / (3 * vdmax ** 2)
    return limited


@dataclass(frozen=True)
class GilbertKernels:
    """B1 from the gates to the IF, and B3 and both bands of B2 relative to it."""
    b1: complex
    third: complex
    high: complex
    low: complex


def gilbert_kernels(run, resistance, capacitance):
    """Kernels of the gm pair, quad and load; the IF pole is taken out of each IF ratio."""
    impedance = {frequency: load(frequency, resistance, capacitance)
                 for frequency in (IF_PRODUCT, IF_TONE, IF_UPPER)}
    nonzero(run.if_tone, "the IF at 50 MHz of the two-tone run")
    nonzero(run.cross_tone, "the IF at 50 MHz of the common-mode run")
    nonzero(run.low_tone, "the IF at 50 MHz of the low common-mode run")
    first = nonzero(run.gate_first, "the gate voltage at 2.45 GHz")
    second = nonzero(run.gate_second, "the gate voltage at 2.46 GHz")
    cross_gate = nonzero(run.cross_gate, "the gate voltage of the common-mode run")
    common = nonzero(run.cross_common, "the common mode at 4.91 GHz")
    low_common = nonzero(run.low_common, "the common mode at 10 MHz")
    finite(run.if_product, "the IF at 40 MHz")
    return GilbertKernels(
        b1=run.if_tone / first,
        third=(run.if_product / run.if_tone) * first * impedance[IF_TONE] / (
            0.75 * first ** 2 * second.conjugate() * impedance[IF_PRODUCT]),
        high=(run.cross_upper / run.cross_tone) * cross_gate * impedance[IF_TONE] * 2 / (
            common * cross_gate.conjugate() * impedance[IF_UPPER]),
        low=(run.low_upper / run.low_tone) * impedance[IF_TONE] * 2 / (low_common * impedance[IF_UPPER]),
    )


def fit_gilbert(kernels, b1, imax):
    """gm pair parameters for a B1 of b1 (A/V) and a tail current imax (A).

    B3 and B2 scale with B1 through the model's bands. The model limits the pair's
    current as imax*tanh(i/imax), whose own cube -b1^3/(3*imax^2) is added back into
    B3 so that the small-signal kernels stay those measured.
    """
    if not (math.isfinite(b1) and b1 > 0 and math.isfinite(imax) and imax > 0):
        raise MeasureError(f"B1 {b1!r} A/V and tail current {imax!r} A must be finite and positive")
    b3 = quadrature(b1 * kernels.third, PRODUCT, RF_REFERENCE)
    b3 = (b3[0] + b1 ** 3 / (3 * imax ** 2), b3[1])
    b2h = quadrature(b1 * kernels.high / high_band(COMMON_TONE), COMMON_TONE, DOUBLE_REFERENCE)
    b2l = quadrature(b1 * kernels.low / low_band(DIFFERENCE), DIFFERENCE, DIFFERENCE_REFERENCE)
    return {"b1": b1, "b3c": b3[0], "b3q": b3[1], "b2hc": b2h[0], "b2hq": b2h[1], "b2lc": b2l[0], "b2lq": b2l[1],
            "imax": imax}


# level sweep

@dataclass(frozen=True)
class Sweep:
    intercept_dbm: float
    notch_db: float
    notch_dbm: float | None


def sweep(levels, tone_db, product_db, lowest=3, compression_db=1.0):
    """Intercept of the 3:1 line through the lowest levels and the deepest notch below it.

    A notch is a level where IM3 is lower than at both neighbours. It counts only
    where the fundamental lies within compression_db of its own 1:1 line, so
    that the nulls of an overdriven stage are not taken for the cancellation's.
    """
    levels = np.asarray(levels, dtype=float)
    tone_db = np.asarray(tone_db, dtype=float)
    product_db = np.asarray(product_db, dtype=float)
    if not (levels.size == tone_db.size == product_db.size) or levels.size < lowest + 2:
        raise MeasureError(f"the sweep needs at least {lowest + 2} levels, each with a tone and an IM3")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(tone_db)) and np.all(np.isfinite(product_db))):
        raise MeasureError("the sweep holds a non-finite level, tone or IM3")
    if not np.all(np.diff(levels) > 0):
        raise MeasureError("the sweep's levels must rise")

    tone_line = float(np.mean(tone_db[:lowest] - levels[:lowest]))
    product_line = float(np.mean(product_db[:lowest] - 3 * levels[:lowest]))
    intercept = (tone_line - product_line) / 2
    below = tone_line + levels - tone_db
    depth, where = 0.0, None
    for index in range(1, levels.size - 1):
        local = product_db[index] < product_db[index - 1] and product_db[index] <= product_db[index + 1]
        if local and below[index] <= compression_db:
            found = product_line + 3 * levels[index] - product_db[index]
            if found > depth:
                depth, where = float(found), float(levels[index])
    return Sweep(intercept, depth, where)
