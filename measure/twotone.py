import math
from dataclasses import dataclass, field
from pathlib import Path

from measure.cli import figure, note
from measure.records import MeasureError, read_record
from measure.spectrum import Spectrum

RF_TONE = 2.45e9
IF_TONE = 50e6
LOWER_IM3 = 40e6
UPPER_TONE = 60e6
UPPER_IM3 = 70e6
FLOOR_LOW = 5e6
FLOOR_HIGH = 195e6

COMPRESSION_DB = 0.5
FLOOR_MARGIN_DB = 20.0
SLOPE_LOW = 2.5
SLOPE_HIGH = 3.5
SLOPE_IDEAL = 3.0


def decibels(amplitude, what):
    if not amplitude > 0:
        raise MeasureError(f"{what} reads {amplitude:g} V, so there is nothing to put in dB")
    return 20.0 * math.log10(amplitude)


def rf_amplitude(record, start, length):
    spectrum = Spectrum(record.time, record.column("vrf"), start, length, RF_TONE, record.source)
    return spectrum.amplitude(RF_TONE)


def conversion_gain(record, start, length):
    spectrum = Spectrum(record.time, record.column("vif"), start, length, IF_TONE, record.source)
    output = decibels(spectrum.amplitude(IF_TONE), f"{record.source}: vif at 50 MHz")
    drive = decibels(rf_amplitude(record, start, length), f"{record.source}: vrf at 2.45 GHz")
    return output - drive


@dataclass(frozen=True)
class Level:
    pin_dbm: float
    rf_db: float
    p40: float
    p50: float
    p60: float
    p70: float
    floor_db: float
    source: str = "record"

    @property
    def cg_db(self):
        return self.p50 - self.rf_db

    # the IF pole makes the sidebands unequal, so each IM3 pairs with its own neighbour
    @property
    def lower_intercept(self):
        return self.pin_dbm + (self.p50 - self.p40) / 2.0

    @property
    def upper_intercept(self):
        return self.pin_dbm + (self.p60 - self.p70) / 2.0

    @property
    def floor_margin_db(self):
        return min(self.p40, self.p70) - self.floor_db


def measure_level(record, pin_dbm, start, length):
    spectrum = Spectrum(record.time, record.column("vif"), start, length, FLOOR_HIGH, record.source)
    name = record.source
    floor = spectrum.floor(FLOOR_LOW, FLOOR_HIGH)
    return Level(
        pin_dbm=float(pin_dbm),
        rf_db=decibels(rf_amplitude(record, start, length), f"{name}: vrf at 2.45 GHz"),
        p40=decibels(spectrum.amplitude(LOWER_IM3), f"{name}: vif at 40 MHz"),
        p50=decibels(spectrum.amplitude(IF_TONE), f"{name}: vif at 50 MHz"),
        p60=decibels(spectrum.amplitude(UPPER_TONE), f"{name}: vif at 60 MHz"),
        p70=decibels(spectrum.amplitude(UPPER_IM3), f"{name}: vif at 70 MHz"),
        floor_db=20.0 * math.log10(floor) if floor > 0 else -math.inf,
        source=name,
    )


@dataclass(frozen=True)
class Step:
    sideband: str
    low_dbm: float
    high_dbm: float
    slope: float


@dataclass
class Verdict:
    levels: list
    steps: list
    im3_slope: float
    intercept: float
    failures: list = field(default_factory=list)

    @property
    def iip3_dbm(self):
        return None if self.failures else self.intercept


def im3_steps(levels):
    ordered = sorted(levels, key=lambda level: level.pin_dbm)
    steps = []
    for sideband, product in (("lower", "p40"), ("upper", "p70")):
        for low, high in zip(ordered, ordered[1:]):
            rise = getattr(high, product) - getattr(low, product)
            steps.append(Step(sideband, low.pin_dbm, high.pin_dbm, rise / (high.pin_dbm - low.pin_dbm)))
    return steps


def judge(levels):
    levels = list(levels)
    if len(levels) < 3:
        raise MeasureError(f"the IM3 slope needs at least three levels, got {len(levels)}")
    powers = [level.pin_dbm for level in levels]
    if len(set(powers)) != len(powers):
        raise MeasureError(f"levels repeat: {' '.join(f'{p:g}' for p in powers)} dBm")

    steps = im3_steps(levels)
    worst = max(steps, key=lambda step: abs(step.slope - SLOPE_IDEAL))
    intercept = min(min(level.lower_intercept, level.upper_intercept) for level in levels)
    failures = []

    # compression
    bottom = min(levels, key=lambda level: level.pin_dbm)
    top = max(levels, key=lambda level: level.pin_dbm)
    drop = bottom.cg_db - top.cg_db
    if drop > COMPRESSION_DB:
        failures.append(
            f"compression: cg_db at {top.pin_dbm:g} dBm lies {drop:.3f} dB below "
            f"its value at {bottom.pin_dbm:g} dBm"
        )

    # floor
    for level in sorted(levels, key=lambda level: level.pin_dbm):
        if not level.floor_margin_db >= FLOOR_MARGIN_DB:
            failures.append(
                f"floor: the smallest IM3 at {level.pin_dbm:g} dBm lies "
                f"{level.floor_margin_db:.2f} dB above the floor of {level.source}"
            )

    # step slopes
    for step in steps:
        if not SLOPE_LOW <= step.slope <= SLOPE_HIGH:
            failures.append(
                f"slope: {step.sideband} IM3 rises {step.slope:.3f} dB/dB "
                f"from {step.low_dbm:g} to {step.high_dbm:g} dBm"
            )

    return Verdict(levels, steps, worst.slope, intercept, failures)


def measure_set(folder, stem, powers, start, length):
    levels = []
    for index, pin_dbm in enumerate(powers):
        record = read_record(Path(folder) / f"{stem}{index}.txt")
        levels.append(measure_level(record, pin_dbm, start, length))
    return judge(levels)


def report(verdict, prefix="", intercept="iip3_dbm"):
    for index, level in enumerate(verdict.levels):
        figure(f"{prefix}cg_db_{index}" if prefix else "cg_db", level.cg_db)
    for index, level in enumerate(verdict.levels):
        figure(f"{prefix}iip3_lower_dbm_{index}", level.lower_intercept)
        figure(f"{prefix}iip3_upper_dbm_{index}", level.upper_intercept)
        if math.isfinite(level.floor_margin_db):
            figure(f"{prefix}floor_margin_db_{index}", level.floor_margin_db)
        else:
            note(f"{level.source}: the floor reads exactly zero")
    label = prefix.replace("_", " ")
    for step in verdict.steps:
        note(f"{label}{step.sideband} IM3 step {step.low_dbm:g} to {step.high_dbm:g} dBm: {step.slope:.4f} dB/dB")
    figure(f"{prefix}im3_slope", verdict.im3_slope)

    if verdict.failures:
        for failure in verdict.failures:
            note(f"{intercept} withheld, {failure}")
    else:
        figure(intercept, verdict.iip3_dbm)


# cancelling vector

def normalised_im3(record, start, length):
    """Each sideband's IM3 over the cube of its tones, (3/4)(a3/a1)A^2 for a cubic system.

    The products of the phasors cancel the window's phase and the path delay, so
    records of two states can be compared directly.
    """
    spectrum = Spectrum(record.time, record.column("vif"), start, length, FLOOR_HIGH, record.source)
    lower, tone, upper_tone, upper = (spectrum.phasor(f) for f in (LOWER_IM3, IF_TONE, UPPER_TONE, UPPER_IM3))
    for frequency, value in ((IF_TONE, tone), (UPPER_TONE, upper_tone)):
        if not abs(value) > 0:
            raise MeasureError(f"{record.source}: vif at {frequency / 1e6:g} MHz reads zero")
    return {"lower": lower * upper_tone / tone**2, "upper": upper * tone / upper_tone**2}


@dataclass(frozen=True)
class Cancellation:
    sideband: str
    pin_dbm: float
    ratio: complex

    @property
    def magnitude(self):
        return abs(self.ratio)

    @property
    def angle_deg(self):
        return math.degrees(math.atan2(self.ratio.imag, self.ratio.real))

    @property
    def residual(self):
        return abs(1 + self.ratio)


def cancellation(high, low, pin_dbm, start, length):
    """C/I of each sideband: the LINEN-high IM3 less the LINEN-low one, over the LINEN-low one."""
    with_linearizer = normalised_im3(high, start, length)
    without = normalised_im3(low, start, length)
    found = []
    for sideband in ("lower", "upper"):
        if not abs(without[sideband]) > 0:
            raise MeasureError(f"{low.source}: the {sideband} IM3 reads zero")
        ratio = with_linearizer[sideband] / without[sideband] - 1
        found.append(Cancellation(sideband, float(pin_dbm), complex(ratio)))
    return found

