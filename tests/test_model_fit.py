import cmath
import dataclasses
import math

import numpy as np
import pytest

from measure import model_fit
from measure.records import MeasureError, Record
from measure.spectrum import phasor

START, LENGTH = 120e-9, 200e-9


def cosine(time, value, frequency):
    return np.real(value * np.exp(2j * np.pi * frequency * time))


def test_signed_pole_returns_gain_and_corner():
    for gain, corner in ((-1.3, 2.2e9), (0.8, 5e9)):
        value = gain / (1 + 1j * 2.45e9 / corner)
        found_gain, found_corner = model_fit.signed_pole(value, 2.45e9, "A1")
        assert found_gain == pytest.approx(gain, rel=1e-9)
        assert found_corner == pytest.approx(corner, rel=1e-9)


def test_signed_pole_refuses_a_lead_and_zero():
    with pytest.raises(MeasureError, match="leads"):
        model_fit.signed_pole(cmath.rect(1.0, math.radians(40)), 2.45e9, "A1")
    with pytest.raises(MeasureError, match="zero"):
        model_fit.signed_pole(0j, 2.45e9, "A1")


def test_resonator_returns_the_tank():
    resistance, resonance, quality = 400.0, 5.35e9, 3.5
    frequencies = np.linspace(3.5e9, 6.5e9, 31)
    ratio = frequencies / resonance - resonance / frequencies
    impedances = resistance / (1 + 1j * quality * ratio)
    found = model_fit.resonator(frequencies, impedances)
    assert found == pytest.approx((resonance, quality, resistance), rel=1e-6)


def test_resonator_refuses_a_capacitor_alone_and_garbage():
    frequencies = np.linspace(3.5e9, 6.5e9, 31)
    with pytest.raises(MeasureError, match="no parallel RLC|far outside"):
        model_fit.resonator(frequencies, 1 / (1e-3 + 2j * np.pi * frequencies * 1e-12))
    bad = np.full(31, 100.0 + 0j)
    bad[3] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        model_fit.resonator(frequencies, bad)
    with pytest.raises(MeasureError, match="three"):
        model_fit.resonator(frequencies[:2], bad[:2])


def test_shunt_returns_r_and_c():
    frequencies = np.linspace(10e6, 310e6, 31)
    impedances = 600 / (1 + 2j * np.pi * frequencies * 600 * 1.5e-12)
    assert model_fit.shunt(frequencies, impedances, "load") == pytest.approx((600, 1.5e-12), rel=1e-9)
    with pytest.raises(MeasureError, match="conductance"):
        model_fit.shunt(frequencies, -impedances, "load")


def synthetic_prestage(a1, a3, a2, a2_low, first=0.01, second=0.012j):
    """A record of pins and gates whose kernels are the ones given."""
    time = np.arange(0, START + LENGTH + 2e-12, 1e-12)
    f1, f2 = model_fit.FIRST, model_fit.SECOND
    vrf = cosine(time, first, f1) + cosine(time, second, f2)
    vdiff = (cosine(time, a1 * first, f1) + cosine(time, a1 * 0.9 * second, f2)
             + cosine(time, 0.75 * a3 * first ** 2 * second.conjugate(), model_fit.PRODUCT))
    vcommon = (cosine(time, a2 * first ** 2 / 2, model_fit.DOUBLE)
               + cosine(time, a2_low * second * first.conjugate(), model_fit.DIFFERENCE))
    return Record(["time", "vrf", "vdiff", "vcommon"], np.column_stack([time, vrf, vdiff, vcommon]), "synthetic")


def run_of(record):
    def tone(column, frequency):
        return phasor(record.scale, record.column(column), START, LENGTH, frequency)
    return model_fit.PrestageRun(
        first=tone("vrf", model_fit.FIRST), second=tone("vrf", model_fit.SECOND),
        gate_first=tone("vdiff", model_fit.FIRST), gate_product=tone("vdiff", model_fit.PRODUCT),
        common_double=tone("vcommon", model_fit.DOUBLE), common_difference=tone("vcommon", model_fit.DIFFERENCE))


def test_prestage_kernels_come_back_from_a_synthetic_record():
    known = dict(a1=cmath.rect(1.2, 2.3), a3=cmath.rect(3.1, -0.3), a2=cmath.rect(2.8, -1.0),
                 a2_low=cmath.rect(0.2, 0.7))
    found = model_fit.prestage_kernels(run_of(synthetic_prestage(**known)))
    for name, value in known.items():
        assert getattr(found, name) == pytest.approx(value, rel=1e-3), name


def test_prestage_kernels_refuse_a_silent_pin():
    run = model_fit.PrestageRun(0j, 0.01, 0.01, 0.0, 0.0, 0.0)
    with pytest.raises(MeasureError, match="2.45 GHz reads zero"):
        model_fit.prestage_kernels(run)


def forward_prestage(parameters):
    """Kernels of the model's pre-stage, written out from model/mobkern.va."""
    def first_order(frequency, corner):
        return 1 / (1 + 1j * frequency / corner)

    def high(frequency):
        s = 1j * frequency / 200e6
        return (s / (1 + s)) ** 4

    f1, f2, product, double, difference = 2.45e9, 2.46e9, 2.44e9, 4.9e9, 10e6
    p1, p2 = first_order(f1, parameters["fp"]), first_order(f2, parameters["fp"])
    s, w0, q = 2j * math.pi * double, 2 * math.pi * parameters["ftank"], parameters["qtank"]
    tank = s * w0 / q / (s * s + s * w0 / q + w0 * w0)
    low = first_order(difference, 200e6) ** 4
    main = (parameters["a2mc"] + 1j * parameters["a2mq"]) * high(double)
    even = (parameters["a2ec"] + 1j * parameters["a2eq"]) * high(double) * tank
    return {
        "a1": parameters["a1"] * p1,
        "a3": (parameters["a3c"] + 1j * parameters["a3q"] * product / 2.45e9) * p1 ** 2 * p2.conjugate(),
        "a2_high": main + even, "a2_low": main,
        "low_high": (parameters["a2mlc"] + parameters["a2elc"] + 1j * (parameters["a2mlq"] + parameters["a2elq"])) * low,
        "low_low": (parameters["a2mlc"] + 1j * parameters["a2mlq"]) * low,
    }


def test_fit_prestage_round_trip():
    high = model_fit.PrestageKernels(cmath.rect(1.217, math.radians(132)), cmath.rect(3.09, math.radians(-17)),
                                     cmath.rect(2.77, math.radians(-58)), cmath.rect(0.21, math.radians(40)))
    low = model_fit.PrestageKernels(high.a1, high.a3, cmath.rect(0.33, math.radians(55)),
                                    cmath.rect(0.18, math.radians(25)))
    parameters = model_fit.fit_prestage(high, low, 80 - 30j, 5.35e9, 3.5)
    assert parameters["a1"] < 0
    kernels = forward_prestage(parameters)
    assert kernels["a1"] == pytest.approx(high.a1, rel=1e-9)
    assert kernels["a3"] == pytest.approx(low.a3, rel=1e-9)
    assert kernels["a2_high"] == pytest.approx(high.a2, rel=1e-9)
    assert kernels["a2_low"] == pytest.approx(low.a2, rel=1e-9)
    assert kernels["low_high"] == pytest.approx(high.a2_low, rel=1e-9)
    assert kernels["low_low"] == pytest.approx(low.a2_low, rel=1e-9)
    admittance = 1 / parameters["rin"] + 2j * math.pi * 2.45e9 * parameters["cin"] + 1 / (2 * parameters["rcm"])
    assert 1 / admittance == pytest.approx(80 - 30j, rel=1e-9)


def test_input_impedance_of_a_matched_load():
    # 100 ohm across the pins halves the source
    assert model_fit.input_impedance(-1j * 0.01, 0.01) == pytest.approx(100, rel=1e-12)
    with pytest.raises(MeasureError):
        model_fit.input_impedance(0j, 0.01)


def im3_curve(levels, third, fifth):
    """Tone and IM3 in dB of a cubic and quintic system, IM3 at 3:1 plus a fifth-order term."""
    amplitude = 10 ** (np.asarray(levels) / 20)
    tone = 20 * np.log10(amplitude)
    product = 20 * np.log10(np.abs(third * amplitude ** 3 + fifth * amplitude ** 5))
    return tone, product


def test_sweep_finds_a_notch_and_the_intercept():
    levels = np.arange(-40.0, 6.0, 1.0)
    # IM3 cancels where 10^(L/10) = 1e-2, at -20 dBm
    tone, product = im3_curve(levels, 1.0, -1e2 * (1 + 0.02j))
    found = model_fit.sweep(levels, tone, product)
    assert found.notch_dbm == -20
    assert found.notch_db > 20
    # the 3:1 line 0 + 3L meets the 1:1 line L at 0 dBm; the fifth order bends the lowest levels by under 0.1 dB
    assert found.intercept_dbm == pytest.approx(0.0, abs=0.1)


def test_sweep_without_a_notch_reads_zero():
    levels = np.arange(-40.0, 6.0, 1.0)
    tone, product = im3_curve(levels, 1.0, 1e3)
    found = model_fit.sweep(levels, tone, product)
    assert found.notch_db == 0.0 and found.notch_dbm is None


def test_sweep_takes_the_deeper_of_two_notches_in_either_order():
    levels = np.arange(-40.0, 0.0, 1.0)
    tone = levels.copy()
    line = 3 * levels
    for first, second in ((8.0, 14.0), (14.0, 8.0)):
        product = line.copy()
        product[10] -= first
        product[25] -= second
        found = model_fit.sweep(levels, tone, product)
        assert found.notch_db == pytest.approx(max(first, second))
        assert found.notch_dbm == (levels[10] if first > second else levels[25])


def test_sweep_ignores_a_null_in_compression():
    levels = np.arange(-40.0, 6.0, 1.0)
    tone = levels - np.where(levels > -5, 3.0, 0.0)
    product = 3 * levels
    product[42] -= 20
    assert model_fit.sweep(levels, tone, product).notch_db == 0.0


def test_sweep_refuses_garbled_input():
    levels = np.arange(-40.0, 6.0, 1.0)
    tone, product = im3_curve(levels, 1.0, 0.0)
    with pytest.raises(MeasureError, match="rise"):
        model_fit.sweep(levels[::-1], tone, product)
    product[5] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        model_fit.sweep(levels, tone, product)
    with pytest.raises(MeasureError, match="at least"):
        model_fit.sweep(levels[:3], tone[:3], product[:3])


def synthetic_gilbert(b1, b3, b2_high, b2_low, conversion=cmath.rect(0.64, -0.4), resistance=600.0, capacitance=0.7e-12):
    """Phasors of a pair with i = b1*v + b3*v^3 + b2*vc*v, a quad of the given conversion and an RC load."""
    def impedance(frequency):
        return model_fit.load(frequency, resistance, capacitance)

    first, second = cmath.rect(0.02, 0.3), cmath.rect(0.02, -0.5)
    cross_gate, common = cmath.rect(0.015, 0.9), cmath.rect(0.01, -1.2)
    low_gate, low_common = cmath.rect(0.016, -0.2), cmath.rect(0.01, 0.4)
    return model_fit.GilbertRun(
        gate_first=first, gate_second=second,
        if_tone=conversion * b1 * first * impedance(50e6),
        if_product=conversion * 0.75 * b3 * first ** 2 * second.conjugate() * impedance(40e6),
        cross_gate=cross_gate, cross_common=common,
        cross_tone=conversion * b1 * cross_gate * impedance(50e6),
        cross_upper=conversion * b2_high * common * cross_gate.conjugate() / 2 * impedance(60e6),
        low_gate=low_gate, low_common=low_common,
        low_tone=conversion * b1 * low_gate * impedance(50e6),
        low_upper=conversion * b2_low * low_common * low_gate / 2 * impedance(60e6))


def test_gilbert_kernels_come_back_from_a_synthetic_pair():
    b1, b3, b2_high, b2_low = 0.012, cmath.rect(0.09, 2.8), cmath.rect(0.05, -0.7), cmath.rect(0.02, 1.9)
    found = model_fit.gilbert_kernels(synthetic_gilbert(b1, b3, b2_high, b2_low), 600.0, 0.7e-12)
    assert found.third == pytest.approx(b3 / b1, rel=1e-9)
    assert found.high == pytest.approx(b2_high / b1, rel=1e-9)
    assert found.low == pytest.approx(b2_low / b1, rel=1e-9)


def test_gilbert_kernels_refuse_a_silent_if():
    run = synthetic_gilbert(0.012, 0.09, 0.05, 0.02)
    with pytest.raises(MeasureError, match="50 MHz"):
        model_fit.gilbert_kernels(dataclasses.replace(run, if_tone=0j), 600.0, 0.7e-12)
    with pytest.raises(MeasureError, match="not finite"):
        model_fit.gilbert_kernels(dataclasses.replace(run, if_product=complex("nan")), 600.0, 0.7e-12)


def test_fit_gilbert_round_trip_with_the_current_limit():
    kernels = model_fit.GilbertKernels(b1=0.3 + 0.1j, third=cmath.rect(7.5, 2.8), high=cmath.rect(4.2, -0.7),
                                       low=cmath.rect(1.6, 1.9))
    b1, imax = 0.012, 3e-3
    parameters = model_fit.fit_gilbert(kernels, b1, imax)
    third = parameters["b3c"] - b1 ** 3 / (3 * imax ** 2) + 1j * parameters["b3q"] * model_fit.PRODUCT / 2.45e9
    high = (parameters["b2hc"] + 1j * parameters["b2hq"] * 4.91e9 / 4.9e9) * model_fit.high_band(4.91e9)
    low = (parameters["b2lc"] + 1j * parameters["b2lq"] * 10e6 / 10e6) * model_fit.low_band(10e6)
    assert third == pytest.approx(b1 * kernels.third, rel=1e-9)
    assert high == pytest.approx(b1 * kernels.high, rel=1e-9)
    assert low == pytest.approx(b1 * kernels.low, rel=1e-9)
    assert parameters["imax"] == imax
    for bad in ((0.0, imax), (b1, 0.0), (b1, float("nan"))):
        with pytest.raises(MeasureError, match="finite and positive"):
            model_fit.fit_gilbert(kernels, *bad)


def test_limit_prestage_returns_the_swing_that_made_the_tone():
    parameters = {"a1": -1.3, "fp": 2.5e9, "a3c": 1.1, "a3q": 2.9, "a3ec": 0.4, "a3eq": -0.8}
    for swing in (0.35, 0.9):
        gate = model_fit.limited_gate(parameters, 0.76, swing) * cmath.exp(0.7j)
        limited = model_fit.limit_prestage(parameters, 0.76, gate)
        assert limited["vdmax"] == pytest.approx(swing, rel=1e-6)
        assert limited["a3c"] == pytest.approx(1.1 + (-1.3) ** 3 / (3 * swing ** 2), rel=1e-6)
        assert limited["a3q"] == parameters["a3q"]
    # a square wave of 0.35 V carries 4/pi times that at its fundamental
    assert model_fit.limited_gate({**parameters, "a3c": 0, "a3q": 0, "a3ec": 0, "a3eq": 0}, 100.0, 0.35) == \
        pytest.approx(4 / math.pi * 0.35, rel=2e-3)


def test_limit_prestage_refuses_an_unlimited_or_silent_run():
    parameters = {"a1": -1.3, "fp": 2.5e9, "a3c": 0.0, "a3q": 0.0, "a3ec": 0.0, "a3eq": 0.0}
    with pytest.raises(MeasureError, match="no gate limit"):
        model_fit.limit_prestage(parameters, 0.5, 2.0)
    with pytest.raises(MeasureError, match="no tone"):
        model_fit.limit_prestage(parameters, 0.5, 0j)
    with pytest.raises(MeasureError, match="not finite"):
        model_fit.limit_prestage(parameters, float("nan"), 0.3)
