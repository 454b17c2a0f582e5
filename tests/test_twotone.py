import math

import numpy as np
import pytest

from measure.records import MeasureError, Record
from measure.twotone import Level, cancellation, conversion_gain, judge, measure_level, normalised_im3

LEVELS = (-27.0, -24.0, -21.0)
A1 = 5.0


def a3_for(iip3_dbm, synth):
    return -4.0 / 3.0 * A1 / synth.pin_amplitude(iip3_dbm) ** 2


def cubic_level(synth, time, pin_dbm, a3, seed=5):
    amplitude = synth.pin_amplitude(pin_dbm)
    drive = synth.tones(time, {50e6: amplitude, 60e6: amplitude}, seed=seed)
    vif = A1 * drive + a3 * drive**3
    vrf = synth.tones(time, {2.45e9: amplitude, 2.46e9: amplitude}, seed=seed + 1)
    record = Record(["time", "vif", "vrf"], np.column_stack([time, vif, vrf]), source=f"cubic {pin_dbm:g}")
    return measure_level(record, pin_dbm, synth.start, synth.length)


def component_level(synth, time, pin_dbm, amplitudes, extra=None):
    amplitudes = dict(amplitudes)
    amplitudes.update(extra or {})
    vif, vrf = synth.two_tone_columns(time, pin_dbm, amplitudes)
    record = Record(["time", "vif", "vrf"], np.column_stack([time, vif, vrf]), source=f"level {pin_dbm:g}")
    return measure_level(record, pin_dbm, synth.start, synth.length)


def hand_level(pin_dbm, im3_lower, im3_upper, cg_db=14.0, floor_db=-200.0):
    rf_db = 20 * math.log10(math.sqrt(0.2 * 10 ** (pin_dbm / 10)))
    output = rf_db + cg_db
    return Level(pin_dbm, rf_db, im3_lower, output, output, im3_upper, floor_db)


def test_conversion_gain_sign_and_size(synth, two_tone_time):
    time = two_tone_time
    vif = synth.tones(time, {50e6: 0.08, 150e6: 0.01})
    vrf = synth.tones(time, {2.45e9: 0.02, 2.4e9: 0.05})
    record = Record(["time", "vif", "vrf"], np.column_stack([time, vif, vrf]))
    assert conversion_gain(record, synth.start, synth.length) == pytest.approx(12.041, abs=0.03)

    loss = Record(["time", "vif", "vrf"], np.column_stack([time, vif / 16, vrf]))
    assert conversion_gain(loss, synth.start, synth.length) == pytest.approx(-12.041, abs=0.03)


def test_conversion_gain_needs_both_vectors(synth, two_tone_time):
    time = two_tone_time
    record = Record(["time", "vif"], np.column_stack([time, np.sin(time)]))
    with pytest.raises(MeasureError, match="no vector vrf"):
        conversion_gain(record, synth.start, synth.length)
    silent = Record(["time", "vif", "vrf"], np.column_stack([time, np.zeros_like(time), np.zeros_like(time)]))
    with pytest.raises(MeasureError, match="nothing to put in dB"):
        conversion_gain(silent, synth.start, synth.length)


def test_cubic_system_intercept(synth, two_tone_time):
    a3 = a3_for(-3.0, synth)
    levels = [cubic_level(synth, two_tone_time, pin, a3) for pin in LEVELS]

    for level in levels:
        exact = synth.cubic_intercept(level.pin_dbm, A1, a3)
        assert level.lower_intercept == pytest.approx(exact, abs=0.01)
        assert level.upper_intercept == pytest.approx(exact, abs=0.01)
        amplitude = synth.pin_amplitude(level.pin_dbm)
        gain = 20 * math.log10(A1 + 2.25 * a3 * amplitude**2)
        assert level.cg_db == pytest.approx(gain, abs=0.03)
        assert level.floor_margin_db > 60

    verdict = judge(levels)
    assert verdict.failures == []
    assert verdict.im3_slope == pytest.approx(3.0, abs=0.01)
    assert verdict.iip3_dbm == pytest.approx(synth.cubic_intercept(-21.0, A1, a3), abs=0.01)
    assert verdict.iip3_dbm == pytest.approx(-3.0, abs=0.3)


def test_cubic_system_compressed(synth, two_tone_time):
    a3 = a3_for(-12.0, synth)
    levels = [cubic_level(synth, two_tone_time, pin, a3) for pin in LEVELS]
    verdict = judge(levels)
    assert verdict.im3_slope == pytest.approx(3.0, abs=0.01)
    assert verdict.iip3_dbm is None
    assert len(verdict.failures) == 1 and verdict.failures[0].startswith("compression")


@pytest.mark.parametrize("drop, stands", [(0.49, True), (0.51, False), (-0.8, True)])
@pytest.mark.parametrize("order", [1, -1])
def test_compression_gate(drop, stands, order):
    levels = [
        hand_level(-27, -80, -80, cg_db=14.0),
        hand_level(-24, -71, -71, cg_db=13.9),
        hand_level(-21, -62, -62, cg_db=14.0 - drop),
    ][::order]
    verdict = judge(levels)
    assert (verdict.iip3_dbm is not None) == stands
    assert all(failure.startswith("compression") for failure in verdict.failures)


def pole(frequency):
    return 1 / math.sqrt(1 + (frequency / 130e6) ** 2)


@pytest.mark.parametrize("upper_drop_db", [0.0, 3.0])
@pytest.mark.parametrize("worse", ["lower", "upper"])
def test_sidebands_pair_with_their_neighbours(synth, two_tone_time, upper_drop_db, worse):
    fundamental, product = 0.1, 1e-4
    upper_scale = 10 ** (-upper_drop_db / 20)
    lower_im3 = product * (2.0 if worse == "lower" else 1.0)
    upper_im3 = product * (2.0 if worse == "upper" else 1.0)
    amplitudes = {
        40e6: lower_im3 * pole(40e6),
        50e6: fundamental * pole(50e6),
        60e6: fundamental * pole(60e6) * upper_scale,
        70e6: upper_im3 * pole(70e6) * upper_scale,
    }
    level = component_level(synth, two_tone_time, -24.0, amplitudes)

    def intercept(tone, im3):
        return -24.0 + 10 * math.log10(amplitudes[tone] / amplitudes[im3])

    assert level.lower_intercept == pytest.approx(intercept(50e6, 40e6), abs=0.005)
    assert level.upper_intercept == pytest.approx(intercept(60e6, 70e6), abs=0.005)

    levels = [level]
    for pin in (-27.0, -21.0):
        shift = pin + 24.0
        scaled = {f: a * 10 ** ((shift if f in (50e6, 60e6) else 3 * shift) / 20) for f, a in amplitudes.items()}
        levels.append(component_level(synth, two_tone_time, pin, scaled))
    verdict = judge(levels)
    expected = min(intercept(50e6, 40e6), intercept(60e6, 70e6))
    assert verdict.iip3_dbm == pytest.approx(expected, abs=0.005)
    assert verdict.im3_slope == pytest.approx(3.0, abs=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_intercept_over_levels(order):
    levels = [hand_level(-27, -80, -80), hand_level(-24, -70.6, -71), hand_level(-21, -62, -61.4)][::order]
    verdict = judge(levels)
    assert verdict.iip3_dbm == pytest.approx(hand_level(-21, -62, -61.4).upper_intercept, abs=1e-12)
    assert verdict.iip3_dbm == pytest.approx(2.7, abs=0.01)


ORDERS = [(0, 1, 2), (2, 1, 0), (1, 2, 0), (2, 0, 1)]


def notch_levels(synth, time, order):
    below = {-27.0: 4.4, -24.0: 14.0, -21.0: 4.4}
    levels = []
    for pin in (LEVELS[index] for index in order):
        fundamental = A1 * synth.pin_amplitude(pin)
        line = fundamental * 10 ** ((3 * pin - 3 * (-3.0)) / 20 - (pin - (-3.0)) / 20)
        product = line * 10 ** (-below[pin] / 20)
        amplitudes = {40e6: product, 50e6: fundamental, 60e6: fundamental, 70e6: product}
        levels.append(component_level(synth, time, pin, amplitudes))
    return levels


@pytest.mark.parametrize("order", ORDERS)
def test_notch_fails_the_step_slopes(synth, two_tone_time, order):
    levels = notch_levels(synth, two_tone_time, order)
    verdict = judge(levels)

    slopes = sorted(step.slope for step in verdict.steps)
    assert slopes == pytest.approx([-0.2, -0.2, 6.2, 6.2], abs=0.01)
    assert abs(verdict.im3_slope - 3.0) == pytest.approx(3.2, abs=0.01)
    assert verdict.iip3_dbm is None
    assert sum(failure.startswith("slope") for failure in verdict.failures) == 4

    ordered = sorted(levels, key=lambda level: level.pin_dbm)
    fitted = np.polyfit([level.pin_dbm for level in ordered], [level.p40 for level in ordered], 1)[0]
    assert fitted == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize(
    "lower, upper, worst",
    [
        ((-80, -71, -60.8), (-80, -71.6, -62.6), 3.4),
        ((-80, -71.6, -62.6), (-80, -71, -60.8), 3.4),
        ((-80, -72.35, -63.35), (-80, -71, -62), 2.55),
        ((-80, -71, -62), (-80, -72.35, -63.35), 2.55),
    ],
)
@pytest.mark.parametrize("order", ORDERS)
def test_worst_step_whichever_comes_first(lower, upper, worst, order):
    levels = [hand_level(pin, low, up) for pin, low, up in zip(LEVELS, lower, upper)]
    levels = [levels[index] for index in order]
    verdict = judge(levels)
    assert verdict.im3_slope == pytest.approx(worst, abs=1e-9)
    assert verdict.iip3_dbm is not None


def test_step_outside_the_range_withholds():
    levels = [hand_level(-27, -80, -80), hand_level(-24, -71, -71), hand_level(-21, -61.4, -62)]
    verdict = judge(levels)
    assert verdict.im3_slope == pytest.approx(3.2, abs=1e-9)
    assert verdict.iip3_dbm is not None
    levels[2] = hand_level(-21, -60.2, -62)
    verdict = judge(levels)
    assert verdict.im3_slope == pytest.approx(3.6, abs=1e-9)
    assert verdict.iip3_dbm is None
    assert verdict.failures == ["slope: lower IM3 rises 3.600 dB/dB from -24 to -21 dBm"]


def test_im3_at_the_floor(synth, two_tone_time):
    rng = np.random.default_rng(17)
    levels = []
    for pin in LEVELS:
        a3 = a3_for(40.0, synth)
        amplitude = synth.pin_amplitude(pin)
        drive = synth.tones(two_tone_time, {50e6: amplitude, 60e6: amplitude})
        vif = A1 * drive + a3 * drive**3 + 1e-6 * rng.standard_normal(len(two_tone_time))
        vrf = synth.tones(two_tone_time, {2.45e9: amplitude, 2.46e9: amplitude})
        record = Record(["time", "vif", "vrf"], np.column_stack([two_tone_time, vif, vrf]))
        levels.append(measure_level(record, pin, synth.start, synth.length))

    assert min(level.floor_margin_db for level in levels) < 20
    verdict = judge(levels)
    assert verdict.iip3_dbm is None
    assert any(failure.startswith("floor") for failure in verdict.failures)


@pytest.mark.parametrize("spur_db, stands", [(25.0, True), (15.0, False)])
@pytest.mark.parametrize("smaller", ["lower", "upper"])
def test_floor_margin_from_the_smaller_product(synth, two_tone_time, spur_db, stands, smaller):
    levels = []
    for pin in LEVELS:
        fundamental = 0.1 * 10 ** ((pin + 24) / 20)
        product = 1e-4 * 10 ** (3 * (pin + 24) / 20)
        lower = product / (2.0 if smaller == "lower" else 1.0)
        upper = product / (2.0 if smaller == "upper" else 1.0)
        amplitudes = {40e6: lower, 50e6: fundamental, 60e6: fundamental, 70e6: upper}
        spur = {115e6: min(lower, upper) * 10 ** (-spur_db / 20)} if pin == -24.0 else {}
        levels.append(component_level(synth, two_tone_time, pin, amplitudes, spur))

    assert levels[1].floor_margin_db == pytest.approx(spur_db, abs=0.01)
    verdict = judge(levels)
    assert (verdict.iip3_dbm is not None) == stands
    if not stands:
        assert len(verdict.failures) == 1
        assert verdict.failures[0].startswith("floor: the smallest IM3 at -24 dBm")


def test_floor_ignores_products_on_the_grid(synth, two_tone_time):
    amplitudes = {40e6: 1e-4, 50e6: 0.1, 60e6: 0.1, 70e6: 1e-4, 100e6: 0.05, 110e6: 1e-3, 2.4e9: 0.01}
    level = component_level(synth, two_tone_time, -24.0, amplitudes)
    assert level.floor_margin_db > 40


def test_judge_needs_three_distinct_levels():
    with pytest.raises(MeasureError, match="three levels"):
        judge([hand_level(-27, -80, -80), hand_level(-24, -71, -71)])
    with pytest.raises(MeasureError, match="repeat"):
        judge([hand_level(-27, -80, -80), hand_level(-24, -71, -71), hand_level(-24, -71, -71)])


def phased_record(synth, time, im3, phases, delay=0.0, tone=0.05):
    """IM3 of a given complex size relative to the tones, behind a path delay."""
    first, second = phases
    wave = np.zeros_like(time)
    parts = {50e6: (tone, first), 60e6: (tone, second),
             40e6: (abs(im3) * tone, 2 * first - second + np.angle(im3)),
             70e6: (abs(im3) * tone, 2 * second - first + np.angle(im3))}
    for frequency, (size, phase) in parts.items():
        wave += size * np.cos(2 * np.pi * frequency * (time - delay) + phase)
    vrf = synth.tones(time, {2.45e9: 0.01, 2.46e9: 0.01})
    return Record(["time", "vif", "vrf"], np.column_stack([time, wave, vrf]), source="phased")


def test_normalised_im3_is_the_ratio_to_the_tones(synth, two_tone_time):
    im3 = 2e-3 * np.exp(1j * np.radians(40))
    record = phased_record(synth, two_tone_time, im3, (0.3, 1.9), delay=0.7e-9)
    found = normalised_im3(record, synth.start, synth.length)
    assert found["lower"] == pytest.approx(im3, rel=1e-3)
    assert found["upper"] == pytest.approx(im3, rel=1e-3)


@pytest.mark.parametrize("size, angle", [(0.8, 170.0), (1.1, -175.0), (0.27, 171.0)])
def test_cancelling_vector_known_answer(synth, two_tone_time, size, angle):
    without = 1e-3 * np.exp(1j * np.radians(25))
    ratio = size * np.exp(1j * np.radians(angle))
    low = phased_record(synth, two_tone_time, without, (0.4, 2.2), delay=0.2e-9)
    high = phased_record(synth, two_tone_time, without * (1 + ratio), (1.3, -0.8), delay=0.9e-9)
    for found in cancellation(high, low, -30.0, synth.start, synth.length):
        assert found.magnitude == pytest.approx(size, rel=2e-3)
        assert found.angle_deg == pytest.approx(angle, abs=0.2)
        assert found.residual == pytest.approx(abs(1 + ratio), rel=2e-3)


def test_cancelling_vector_takes_the_states_in_order(synth, two_tone_time):
    without = 1e-3
    low = phased_record(synth, two_tone_time, without, (0.4, 2.2))
    high = phased_record(synth, two_tone_time, 0.5 * without, (0.4, 2.2))
    forward = cancellation(high, low, -30.0, synth.start, synth.length)[0]
    backward = cancellation(low, high, -30.0, synth.start, synth.length)[0]
    assert forward.ratio == pytest.approx(-0.5, abs=1e-3)
    assert backward.ratio == pytest.approx(1.0, abs=1e-3)


def test_cancelling_vector_needs_the_tones(synth, two_tone_time):
    low = phased_record(synth, two_tone_time, 1e-3, (0.4, 2.2))
    silent = phased_record(synth, two_tone_time, 1e-3, (0.4, 2.2), tone=0.0)
    with pytest.raises(MeasureError, match="reads zero"):
        cancellation(silent, low, -30.0, synth.start, synth.length)
    no_if = Record(["time", "vrf"], np.column_stack([two_tone_time, np.zeros_like(two_tone_time)]), source="no vif")
    with pytest.raises(MeasureError):
        cancellation(no_if, low, -30.0, synth.start, synth.length)

